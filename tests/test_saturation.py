# ----------------------------------------------------------------------
# tests/test_saturation.py  saturation margins of the bias generator
# ----------------------------------------------------------------------

import json

import pytest

from rebar.bias import benches, ngspice, saturation
from rebar.bias.corners import typical
from rebar.bias.model import interpolation, mos
from rebar.bias.saturation import (
    B1_TARGET,
    OWN,
    TOP_UP_BOUND,
    TOPPED,
    Device,
    Row,
    Run,
    SaturationError,
)

ROOT = saturation.ROOT

CELL = """* cell
.subckt unit_cell d g s b
XMA1 d g s b sg13_hv_nmos w=2u l=1u ng=1
XMD1 s s s b sg13_hv_nmos w=2u l=1u ng=1
XMP1 g g d b sg13_hv_pmos w=2u l=1u ng=1
XR1 d s b rppd w=2u l=5u b=0
.ends unit_cell
"""

TOP = """** top
.subckt rebar_bias vdd vss out
xa out mid vss vss unit_cell
xb mid vdd vss vdd {second}
.ends
.include cell.spice
"""


def netlist(tmp_path, second="unit_cell", cell=CELL):
    (tmp_path / "cell.spice").write_text(cell)
    path = tmp_path / "top.spice"
    path.write_text(TOP.format(second=second))
    return path


def device(path="xa.xma1", model="sg13_hv_nmos", nets=("d", "g", "s", "b")):
    return Device(path, model, *nets, (), "cell")


# ----------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------

def test_devices_are_read_through_the_cells_with_their_nets(tmp_path):
    pins, devices = saturation.read_devices(netlist(tmp_path))
    assert pins == ["vdd", "vss", "out"]
    found = {found.path: (found.drain, found.gate, found.source, found.bulk) for found in devices}
    assert found == {"xa.xma1": ("out", "mid", "vss", "vss"),
                     "xa.xmd1": ("vss", "vss", "vss", "vss"),
                     "xa.xmp1": ("mid", "mid", "out", "vss"),
                     "xb.xma1": ("mid", "vdd", "vss", "vdd"),
                     "xb.xmd1": ("vss", "vss", "vss", "vdd"),
                     "xb.xmp1": ("vdd", "vdd", "mid", "vdd")}
    assert [found.path for found in devices if found.dummy] == ["xa.xmd1", "xb.xmd1"]


def test_a_startup_cell_is_left_out(tmp_path):
    cell = CELL + CELL.replace("unit_cell", "bias_startup_pull")
    _, devices = saturation.read_devices(netlist(tmp_path, "bias_startup_pull", cell))
    assert [found.path for found in devices if found.startup] == \
        ["xb.xma1", "xb.xmd1", "xb.xmp1"]
    assert [found.path for found in devices if found.held] == ["xa.xma1", "xa.xmp1"]


def test_the_block_leaves_out_its_startup_and_dummies_alone():
    _, devices = saturation.read_devices()
    left = {found.path.split(".")[0] for found in devices if not found.held and not found.dummy}
    assert left == {"xsense", "xpull", "xload"}
    assert len([found for found in devices if found.held]) > 100


@pytest.mark.parametrize("second, message", [("nocell", "neither a cell"),
                                             ("unit_cell extra=1", "does not fit")])
def test_an_unknown_or_misfit_cell_fails(tmp_path, second, message):
    text = TOP.format(second=second)
    if "extra" in second:
        text = text.replace("xb mid vdd vss vdd", "xb mid vdd vss")
    netlist(tmp_path)
    (tmp_path / "top.spice").write_text(text)
    with pytest.raises(SaturationError, match=message):
        saturation.read_devices(tmp_path / "top.spice")


def test_a_missing_netlist_or_include_fails(tmp_path):
    with pytest.raises(SaturationError, match="no such netlist"):
        saturation.read_devices(tmp_path / "none.spice")
    (tmp_path / "top.spice").write_text(TOP.format(second="unit_cell"))
    with pytest.raises(SaturationError, match="no such netlist"):
        saturation.read_devices(tmp_path / "top.spice")


def test_parallel_units_share_a_row():
    units = [device("xa.xma2"), device("xa.xma1"), device("xa.xmb1", nets=("e", "g", "s", "b"))]
    rows = saturation.rows_of(units)
    assert [[unit.path for unit in row.devices] for row in rows] == \
        [["xa.xma1", "xa.xma2"], ["xa.xmb1"]]


# ----------------------------------------------------------------------
# Margins
# ----------------------------------------------------------------------

def test_pmos_margin_comes_from_its_nodes_in_either_sign():
    for vds, vdsat in ((0.34, 0.19), (-0.34, -0.19)):
        figure = saturation.figure_of(-1, vds, vdsat, drain=2.96, source=3.3)
        assert figure.margin == pytest.approx(0.15)
    reversed_pmos = saturation.figure_of(-1, 0.34, 0.19, drain=3.64, source=3.3)
    assert reversed_pmos.margin == pytest.approx(-0.53)
    as_nmos = saturation.figure_of(1, 0.34, 0.19, drain=2.96, source=3.3)
    assert as_nmos.margin == pytest.approx(-0.53)


def test_a_vds_that_disagrees_with_the_nodes_fails():
    saturation.figure_of(1, 0.3009, 0.2, drain=0.3, source=0.0)
    with pytest.raises(SaturationError, match="between its drain and source"):
        saturation.figure_of(1, 0.3011, 0.2, drain=0.3, source=0.0)


@pytest.mark.parametrize("value, short", [(0.0499, True), (0.050, False), (0.0501, False)])
def test_a_margin_just_past_50_mv_is_a_finding(value, short):
    row = Row((device(),))
    ranked = saturation.ranking([row], [("tt", OWN, {"xa.xma1": value})])
    assert bool(saturation.under(ranked)) is short
    assert ("under 50 mV" in saturation.verdict(ranked, 1)) is short


@pytest.mark.parametrize("order", [1, -1])
def test_the_least_margin_is_picked_in_either_order(order):
    row = Row((device("xa.xma1"), device("xa.xma2")))
    entries = [("tt", OWN, {"xa.xma1": 0.30, "xa.xma2": 0.25}),
               ("ff", TOPPED, {"xa.xma1": 0.12, "xa.xma2": 0.20}),
               ("ss", OWN, {"xa.xma1": 0.40, "xa.xma2": 0.18})][::order]
    worst = saturation.least(row, entries)
    assert (worst.margin, worst.point, worst.condition) == (0.12, "ff", TOPPED)


@pytest.mark.parametrize("order", [1, -1])
def test_rows_are_ranked_worst_first_in_either_order(order):
    rows = [Row((device("xa.xma1"),)), Row((device("xb.xma1"),))][::order]
    entries = [("tt", OWN, {"xa.xma1": 0.08, "xb.xma1": 0.03})]
    ranked = saturation.ranking(rows, entries)
    assert [item.row.label for item in ranked] == ["xb.xma1", "xa.xma1"]
    assert [item.row.label for item in saturation.under(ranked)] == ["xb.xma1"]


def test_a_row_without_a_figure_fails():
    with pytest.raises(SaturationError, match="no figure of xa.xma2"):
        saturation.least(Row((device("xa.xma1"), device("xa.xma2"))),
                         [("tt", OWN, {"xa.xma1": 0.1})])


def found_for(devices, nets, volts=0.5):
    found = {"b1_current": B1_TARGET}
    found.update({f"v{number}": volts for number in range(len(nets))})
    for number in range(len(devices)):
        found[f"d{number}_vds"] = 0.0
        found[f"d{number}_vdsat"] = 0.1
    return found


@pytest.mark.parametrize("name, value, message", [("d1_vdsat", None, "no value for d1_vdsat"),
                                                  ("d0_vds", float("nan"), "not a finite")])
def test_a_missing_or_broken_device_figure_fails(name, value, message):
    devices = [device("xa.xma1"), device("xa.xma2")]
    nets = saturation.nets_of(devices)
    found = found_for(devices, nets)
    assert saturation.run_of(found, devices, nets).figures["xa.xma2"].margin == -0.1
    if value is None:
        del found[name]
    else:
        found[name] = value
    with pytest.raises(SaturationError, match=message):
        saturation.run_of(found, devices, nets)


# ----------------------------------------------------------------------
# Top-up
# ----------------------------------------------------------------------

def top_up_with(currents):
    queue = list(currents)
    asked = []

    def measure(value):
        asked.append(value)
        return Run(queue.pop(0), {}, {})

    return measure, asked


@pytest.mark.parametrize("miss, fails", [(1.01, True), (0.99, False), (-0.99, False),
                                         (-1.01, True)])
def test_a_top_up_just_past_its_bound_fails(miss, fails):
    measure, asked = top_up_with([99e-6, 99.9e-6, B1_TARGET + miss * TOP_UP_BOUND])
    own = Run(91e-6, {}, {})
    if fails:
        with pytest.raises(SaturationError, match="after 3 top-up runs"):
            saturation.top_up(own, measure)
    else:
        value, run = saturation.top_up(own, measure)
        assert run.b1 == B1_TARGET + miss * TOP_UP_BOUND
        assert value == asked[-1]
    assert len(asked) == 3
    assert asked[0] == pytest.approx(9e-6)


def test_the_top_up_follows_a_mirror_of_another_gain():
    def measure(value):
        return Run(91e-6 + 0.98 * value + 1e3 * value ** 2, {}, {})
    value, run = saturation.top_up(Run(91e-6, {}, {}), measure)
    assert run.b1 == pytest.approx(B1_TARGET, abs=TOP_UP_BOUND)


def test_a_b1_that_does_not_follow_the_top_up_fails():
    measure, _ = top_up_with([91e-6] * 3)
    with pytest.raises(SaturationError, match="does not follow"):
        saturation.top_up(Run(91e-6, {}, {}), measure)


def test_a_b1_already_at_its_target_needs_no_top_up():
    measure, asked = top_up_with([])
    value, run = saturation.top_up(Run(B1_TARGET, {}, {}), measure)
    assert (value, asked) == (0.0, [])


# ----------------------------------------------------------------------
# Decks and runs
# ----------------------------------------------------------------------

def held_devices():
    pins, devices = saturation.read_devices()
    return pins, [found for found in devices if found.held]


def test_the_deck_tops_up_b1_and_reads_the_kit_instances():
    pins, devices = held_devices()
    nets = saturation.nets_of(devices)
    text = saturation.deck(typical(), devices, nets, -3.5e-6, pins)
    assert "\niin GND b1_in -3.500000000e-06\n" in text
    assert "@n.xdut.xsink.xmca1.nsg13_hv_nmos[vdss]" in text
    assert "@n.xdut.xpmos.xma1.nsg13_hv_pmos[vds]" in text
    assert "let b1_current = -i(vb1)" in text
    assert "xpull" not in text.split(".control")[1]


def test_a_bench_without_its_top_up_source_fails(monkeypatch):
    pins, devices = held_devices()
    real = benches.deck
    monkeypatch.setattr(benches, "deck", lambda name, corner: real(name, corner).replace(
        "iin GND b1_in 0", "iin GND b1 0"))
    with pytest.raises(SaturationError, match="to top up b1"):
        saturation.deck(typical(), devices, saturation.nets_of(devices), 0.0, pins)


def fake_ngspice(tmp_path, monkeypatch, log):
    folder = tmp_path / "bin"
    folder.mkdir()
    (folder / "log.txt").write_text(log)
    script = folder / "ngspice"
    script.write_text(f"#!/bin/sh\ncat '{folder / 'log.txt'}'\n")
    script.chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}:/usr/bin:/bin")


def whole_log(devices, nets):
    found = found_for(devices, nets, volts=0.0)
    return "\n".join(f"{name} = {value:e}" for name, value in found.items()) + "\n"


@pytest.mark.parametrize("change, message", [
    (("d2_vds = 0.000000e+00", "d2_vds = 0.00.0e+00"), "is no number"),
    (("d2_vdsat = 1.000000e-01", "d2_vdsat = "), "printed no value"),
    (("b1_current", "Error: no such device or model name\nb1_current"), "ngspice said"),
    (("b1_current", "op simulation(s) aborted\nb1_current"), "ngspice said"),
])
def test_a_garbled_or_failed_ngspice_run_fails(tmp_path, monkeypatch, change, message):
    pins, devices = held_devices()
    log = whole_log(devices, saturation.nets_of(devices))
    assert change[0] in log
    fake_ngspice(tmp_path, monkeypatch, log.replace(*change, 1))
    with pytest.raises(ngspice.SimError, match=message):
        saturation.run_point(typical(), devices, pins, tmp_path / "runs")


def test_a_whole_fake_log_gives_a_point(tmp_path, monkeypatch):
    pins, devices = held_devices()
    fake_ngspice(tmp_path, monkeypatch, whole_log(devices, saturation.nets_of(devices)))
    point = saturation.run_point(typical(), devices, pins, tmp_path / "runs")
    assert point.top_up == 0.0
    assert point.own.figures["xsink.xmca1"].margin == -0.1


def test_the_command_fails_without_ngspice(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PATH", str(tmp_path))
    out = tmp_path / "report.rst"
    assert saturation.main(["--out", str(out), "--workers", "1"]) == 1
    assert "no verdict" in capsys.readouterr().out
    assert not out.exists()


# ----------------------------------------------------------------------
# Hand check
# ----------------------------------------------------------------------

def test_vdsat_of_a_sink_unit_at_tt_is_near_the_ekv_figure(tmp_path):
    """The sink unit's VDSAT against the table's EKV law at the op's own VGS."""
    pins, devices = held_devices()
    nets = saturation.nets_of(devices)
    corner = typical()
    text = saturation.deck(corner, devices, nets, 0.0, pins)
    found = ngspice.run(text, tmp_path / "hand", saturation.names_of(devices, nets))
    run = saturation.run_of(found, devices, nets)

    unit = next(found for found in devices if found.path == "xsink.xma1")
    table = json.loads((ROOT / "rebar" / "bias" / "characterisation" / "table.json").read_text())
    length = float(dict(param.split("=") for param in unit.size)["l"].rstrip("u"))
    model = mos(table, unit.model, corner.process, corner.temp, length)
    vgs = run.volts[unit.gate] - run.volts[unit.source]
    ic = interpolation((vgs - model.vt) / (model.n * model.ut))
    ekv = model.ut * (2 * (ic + 0.25) ** 0.5 + 3)

    vdsat = run.figures[unit.path].vdsat
    assert 1 / 1.5 < vdsat / ekv < 1.5
    assert all(figure.vds > 0 for figure in run.figures.values())
