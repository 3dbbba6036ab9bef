# ----------------------------------------------------------------------
# tests/test_estimates.py  f3dB and R_out estimates from the op
# ----------------------------------------------------------------------

import math
from pathlib import Path

import pytest

from rebar.bias import benches, estimates, ngspice
from rebar.bias.estimates import EstimateError, Loop, Mos, OpPoint

ROOT  = Path(__file__).resolve().parents[1]
FAULT = ROOT / "tests" / "faults" / "ac_swapped.patch"
AC    = (ROOT / "xschem" / "bench_ac.spice").read_text()


def paths(devices):
    return [device.path for device in devices]


# ----------------------------------------------------------------------
# Devices read from the cells
# ----------------------------------------------------------------------

def test_b1_mirror_and_its_feed():
    mirror = estimates.b1_mirror(estimates.block_devices())
    assert paths(mirror.input_cascodes) == ["xb1.xmca1", "xb1.xmca2"]
    assert paths(mirror.inputs) == ["xb1.xma1", "xb1.xma2"]
    assert paths(mirror.outputs) == ["xb1.xmb1", "xb1.xmb2"]
    assert paths(mirror.output_cascodes) == ["xb1.xmcb1", "xb1.xmcb2"]
    assert len(mirror.feeds) == 20
    assert all(device.model == "sg13_hv_pmos" and device.path.startswith("xpmos.xmcg")
               for device in mirror.feeds)


@pytest.mark.parametrize("branch, cascodes, bottoms", [
    ("b2", "xsink.xmcb", "xsink.xmb"),
    ("b4", "xsink.xmce", "xsink.xme"),
    ("b5", "xpmos.xmch", "xpmos.xmh"),
    ("b6", "xpmos.xmci", "xpmos.xmi"),
])
def test_branch_devices(branch, cascodes, bottoms):
    found = estimates.branch_devices(estimates.block_devices(), branch)
    assert paths(found[0]) == [f"{cascodes}{k}" for k in range(1, 5)]
    assert paths(found[1]) == [f"{bottoms}{k}" for k in range(1, 5)]


def test_op_devices_hold_every_b1_device_and_no_other_branch():
    chosen = paths(estimates.op_devices(estimates.block_devices()))
    assert [path for path in chosen if path.startswith("xb1.")] == [
        "xb1.xma1", "xb1.xma2", "xb1.xmb1", "xb1.xmb2",
        "xb1.xmca1", "xb1.xmca2", "xb1.xmcb1", "xb1.xmcb2"]
    assert len(chosen) == 8 + 20 + 5 * 8
    assert not any(path.startswith(("xsink.xmf", "xsink.xmcf", "xpmos.xmj", "xcore."))
                   for path in chosen)


def test_missing_block_netlist_fails(tmp_path):
    with pytest.raises(EstimateError, match="no block netlist"):
        estimates.block_devices(tmp_path / "rebar_bias.spice")


def test_missing_cell_fails(tmp_path):
    with pytest.raises(EstimateError, match="no SPICE file"):
        estimates.block_devices(cells=tmp_path)


def test_unread_block_line_fails(tmp_path):
    text = estimates.BLOCK.read_text().replace("xr rtop", "rr rtop")
    (tmp_path / "rebar_bias.spice").write_text(text)
    with pytest.raises(EstimateError, match="cannot read"):
        estimates.block_devices(tmp_path / "rebar_bias.spice")


def test_mirror_without_its_input_cascode_fails():
    devices = [device for device in estimates.block_devices()
               if not device.path.startswith("xb1.xmca")]
    with pytest.raises(EstimateError, match="no cascode on b1_in"):
        estimates.b1_mirror(devices)


# ----------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------

def test_op_run_of_a_bench_without_its_cell_include_fails(tmp_path):
    bench = tmp_path / "bench_ac.spice"
    bench.write_text(AC.replace(".include ../cells/rebar_bias.spice", ""))
    with pytest.raises(EstimateError, match="0 cell include lines"):
        estimates.run_op(tmp_path / "op", bench)


def test_op_deck_replaces_the_control_block():
    devices = estimates.block_devices()[:2]
    deck, names = estimates.op_deck(AC, devices)
    assert "meas ac" not in deck and deck.count(".control") == 1
    assert "\n".join(benches.b1_topup_commands()) in deck
    assert "let xcore_xma1_gm = @n.xdut.xcore.xma1.nsg13_hv_nmos[gm]" in deck
    assert len(names) == 2 * len(estimates.PARAMETERS)
    assert names["xcore_xma1_gm"] == ("xcore.xma1", "gm")


def test_op_deck_without_a_control_block_fails():
    text = AC.replace(".control", "* control").replace(".endc", "* endc")
    with pytest.raises(EstimateError, match="0 .control blocks"):
        estimates.op_deck(text, estimates.block_devices()[:1])


# ----------------------------------------------------------------------
# Op values
# ----------------------------------------------------------------------

NAMES = {"xb1_xma1_gm": ("xb1.xma1", "gm"), "xb1_xma1_gds": ("xb1.xma1", "gds")}


def test_op_point_sorts_devices():
    point = estimates.op_point({"xb1_xma1_gm": 3e-4, "xb1_xma1_gds": 2e-6}, NAMES)
    assert point == OpPoint({"xb1.xma1": {"gm": 3e-4, "gds": 2e-6}})


@pytest.mark.parametrize("found, message", [
    ({"xb1_xma1_gm": 3e-4}, "printed no xb1_xma1_gds"),
    ({"xb1_xma1_gm": float("nan"), "xb1_xma1_gds": 2e-6}, "no finite number"),
    ({"xb1_xma1_gm": float("inf"), "xb1_xma1_gds": 2e-6}, "no finite number"),
])
def test_op_point_refuses_a_missing_or_bad_figure(found, message):
    with pytest.raises(EstimateError, match=message):
        estimates.op_point(found, NAMES)


def fake_ngspice(folder, script):
    """An ngspice on PATH that prints what script makes of deck.sp."""
    folder.mkdir()
    tool = folder / "ngspice"
    tool.write_text("#!/bin/sh\n" + script + "\n")
    tool.chmod(0o755)
    return folder


PRINTED = r"sed -n 's/^print \(.*\)$/\1 = 1e-06/p' deck.sp"


@pytest.mark.parametrize("script, error, message", [
    (PRINTED + " | sed 's/^xb1_xma1_gm = .*/xb1_xma1_gm = 3.8e-4x/'",
     ngspice.SimError, "xb1_xma1_gm = 3.8e-4x is no number"),
    (PRINTED + " | sed '/^xb1_xmb2_cgg =/d'",
     ngspice.SimError, "printed no value for xb1_xmb2_cgg"),
    (PRINTED + " | sed 's/^xb1_xma1_gm = .*/xb1_xma1_gm = nan/'",
     EstimateError, "xb1_xma1_gm = nan is no finite number"),
])
def test_garbled_or_missing_op_line_fails(tmp_path, monkeypatch, script, error, message):
    tools = fake_ngspice(tmp_path / "bin", script)
    monkeypatch.setenv("PATH", f"{tools}:{Path('/usr/bin')}:{Path('/bin')}")
    with pytest.raises(error, match=message):
        estimates.run_op(tmp_path / "op")


def test_fake_op_lines_that_read_well_pass(tmp_path, monkeypatch):
    tools = fake_ngspice(tmp_path / "bin", PRINTED)
    monkeypatch.setenv("PATH", f"{tools}:{Path('/usr/bin')}:{Path('/bin')}")
    point = estimates.run_op(tmp_path / "op")
    assert point.devices["xb1.xma1"]["gm"] == 1e-6


# ----------------------------------------------------------------------
# Estimates from made-up op values
# ----------------------------------------------------------------------

def unit(path, drain, gate, source):
    return Mos(path, "sg13_hv_nmos", drain, gate, source, "vss")


BRANCH = [unit(f"xsink.xmcb{k}", "b2", "vcs", "xsink.x1") for k in (1, 2, 3, 4)] + \
         [unit(f"xsink.xmb{k}", "xsink.x1", "sink_in", "vss") for k in (1, 2, 3, 4)]


def branch_op(gm=1e-4, gmb=0.25e-4, gds=1e-7, bottom_gds=1e-7):
    devices = {f"xsink.xmcb{k}": {"gm": gm, "gmb": gmb, "gds": gds} for k in (1, 2, 3, 4)}
    devices.update({f"xsink.xmb{k}": {"gm": gm, "gmb": gmb, "gds": bottom_gds}
                    for k in (1, 2, 3, 4)})
    return OpPoint(devices)


def test_rout_is_gm2_ro2_ro1_of_the_summed_units(monkeypatch):
    monkeypatch.setattr(estimates, "ROUT_BRANCHES", ("b2",))
    found = estimates.rout_estimates(branch_op(bottom_gds=2e-7), BRANCH)
    # (4e-4 + 1e-4) S * 2.5 MOhm * 1.25 MOhm
    assert found == {"b2_mohm": pytest.approx(1.5625e3, rel=1e-12)}


def test_rout_without_a_device_fails(monkeypatch):
    monkeypatch.setattr(estimates, "ROUT_BRANCHES", ("b2",))
    op = branch_op()
    del op.devices["xsink.xmb3"]
    with pytest.raises(EstimateError, match="no op values of xsink.xmb3"):
        estimates.rout_estimates(op, BRANCH)


def test_rout_without_a_parameter_fails(monkeypatch):
    monkeypatch.setattr(estimates, "ROUT_BRANCHES", ("b2",))
    op = branch_op()
    del op.devices["xsink.xmcb2"]["gds"]
    with pytest.raises(EstimateError, match="no gds of xsink.xmcb2"):
        estimates.rout_estimates(op, BRANCH)


def test_rout_of_a_branch_without_devices_fails():
    with pytest.raises(EstimateError, match="no device has its drain on b2"):
        estimates.rout_estimates(branch_op(), BRANCH[4:])


LOOP = Loop(gm_in=1e-3, gm_out=1e-3, c_in=1e-12, gm_cascode_in=1e-3, c_node_in=0.5e-12,
            gm_cascode_out=1e-3, c_node_out=0.5e-12)


def test_two_node_f3db_of_a_butterworth_loop():
    # Equal cascode time constants cancel the output pole against the loop's
    # zero, which leaves gm / (gm + s C_in + s^2 C_in tau) with Q = 0.707,
    # whose f3dB is its natural frequency.
    tau = LOOP.c_node_in / LOOP.gm_cascode_in
    natural = math.sqrt(LOOP.gm_in / (LOOP.c_in * tau)) / (2 * math.pi) / 1e6
    assert estimates.f3db_two_node(LOOP) == pytest.approx(natural, rel=1e-6)
    assert estimates.f3db_simple(LOOP) == pytest.approx(natural / math.sqrt(2), rel=1e-12)


def test_two_node_f3db_falls_to_the_simple_one_without_the_nodes():
    loop = Loop(gm_in=1e-3, gm_out=2e-3, c_in=1e-12, gm_cascode_in=1e-3, c_node_in=1e-24,
                gm_cascode_out=1e-3, c_node_out=1e-24)
    assert estimates.f3db_two_node(loop) == pytest.approx(estimates.f3db_simple(loop), rel=1e-6)


def test_two_node_f3db_beyond_the_sweep_fails():
    with pytest.raises(ValueError, match="stays above 0.707"):
        estimates.f3db_two_node(LOOP, high=1e6)


def test_node_capacitance_refuses_a_bulk_on_the_node():
    device = Mos("xb1.xma1", "sg13_hv_nmos", "x0", "b1_in", "vss", "b1_in")
    op = OpPoint({"xb1.xma1": {"cgg": 1e-13}})
    with pytest.raises(EstimateError, match="bulk on b1_in"):
        estimates.node_capacitance(op, [device], "b1_in")


# ----------------------------------------------------------------------
# Comparisons
# ----------------------------------------------------------------------

@pytest.mark.parametrize("estimate, agrees", [
    (125.01, False), (124.99, True), (100.0, True), (75.01, True), (74.99, False)])
def test_f3db_limits(estimate, agrees):
    assert estimates.f3db_agrees(estimate, 100.0) is agrees


@pytest.mark.parametrize("estimate, agrees", [
    (150.01, False), (149.99, True), (100.0, True), (100 / 1.4999, True), (100 / 1.5001, False)])
def test_rout_limits(estimate, agrees):
    assert estimates.rout_agrees(estimate, 100.0) is agrees


@pytest.mark.parametrize("estimate, bench", [
    (None, 100.0), (100.0, None), ("100", 100.0), (float("nan"), 100.0), (100.0, 0.0),
    (-100.0, 100.0), (True, 100.0)])
def test_comparison_refuses_a_bad_figure(estimate, bench):
    with pytest.raises(EstimateError):
        estimates.f3db_agrees(estimate, bench)
    with pytest.raises(EstimateError):
        estimates.rout_agrees(estimate, bench)


def rout_table(**changes):
    table = {name: 800.0 for name in estimates.ROUT_FIGURES}
    table.update(changes)
    return table


def test_rout_misses_name_each_branch_out_of_the_factor():
    found = estimates.rout_misses(rout_table(b3_mohm=1201.0, b5_mohm=533.0), rout_table())
    assert found == ["b3_mohm", "b5_mohm"]
    assert estimates.rout_misses(rout_table(b3_mohm=1199.0, b5_mohm=534.0), rout_table()) == []


@pytest.mark.parametrize("side", ["estimates", "bench"])
def test_rout_misses_refuse_a_missing_figure(side):
    short = rout_table()
    del short["b4_mohm"]
    tables = (short, rout_table()) if side == "estimates" else (rout_table(), short)
    with pytest.raises(EstimateError, match=f"the {side} hold no b4_mohm"):
        estimates.rout_misses(*tables)


# ----------------------------------------------------------------------
# Op and benches at tt
# ----------------------------------------------------------------------

@pytest.fixture(scope="module")
def tt(tmp_path_factory):
    """Op point, ac figures and rout figures of the block at tt, one run each."""
    folder = tmp_path_factory.mktemp("estimates")
    op = estimates.run_op(folder / "op")
    ac = estimates.run_bench("ac", folder / "ac", ["f3db_mhz", "b1_topup_ua"])
    rout = estimates.run_bench("rout", folder / "rout", estimates.ROUT_FIGURES)
    devices = estimates.block_devices()
    return {"op": op, "devices": devices, "loop": estimates.b1_loop(op, devices),
            "f3db": ac["f3db_mhz"], "topup": ac["b1_topup_ua"] * 1e-6, "rout": rout}


def test_op_currents_meet_at_b1_in(tt):
    mirror = estimates.b1_mirror(tt["devices"])
    into = estimates.total(tt["op"], mirror.feeds, "ids")
    out = estimates.total(tt["op"], mirror.input_cascodes, "ids")
    assert into > 50e-6 and out == pytest.approx(into + tt["topup"], rel=1e-4)


def test_op_is_taken_with_b1_at_its_target(tt):
    mirror = estimates.b1_mirror(tt["devices"])
    out = estimates.total(tt["op"], mirror.output_cascodes, "ids")
    assert out == pytest.approx(benches.B1_TARGET_UA * 1e-6, rel=1e-3)


@pytest.mark.xfail(strict=True, reason="gm / (2 pi C_in) at b1_in gives 65.1 MHz against "
                   "91.2 MHz from the ac bench at tt on the block's schematic (ratio 0.71), "
                   "because the input cascode's source node makes the diode loop second order")
def test_simple_f3db_within_25_percent(tt):
    assert estimates.f3db_agrees(estimates.f3db_simple(tt["loop"]), tt["f3db"])


def test_two_node_f3db_within_25_percent(tt):
    assert estimates.f3db_agrees(estimates.f3db_two_node(tt["loop"]), tt["f3db"])


def test_rout_within_factor_at_every_branch(tt):
    found = estimates.rout_estimates(tt["op"], tt["devices"])
    figures = {name: (round(found[name], 1), tt["rout"][name]) for name in found}
    assert estimates.rout_misses(found, tt["rout"]) == [], figures


def test_swapped_ac_drive_fails_the_comparison(tt, tmp_path, planted):
    copy = planted(tmp_path, FAULT, "xschem/bench_ac.spice") / "xschem" / "bench_ac.spice"
    assert copy.read_text() != AC

    try:
        figure = estimates.run_bench("ac", tmp_path / "ac", ["f3db_mhz"], copy)["f3db_mhz"]
    except ngspice.SimError as error:
        assert "f3db" in str(error)
    else:
        assert not estimates.f3db_agrees(estimates.f3db_two_node(tt["loop"]), figure)
