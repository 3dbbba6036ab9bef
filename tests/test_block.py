# ----------------------------------------------------------------------
# tests/test_block.py  hand figures of the block against single runs
# ----------------------------------------------------------------------

import json
from pathlib import Path

import pytest

from rebar.bias import block, core, ngspice, predict, sizing
from rebar.bias.characterise import load_table
from rebar.bias.corners import main_corners
from rebar.bias.report import _margin

ROOT = Path(__file__).resolve().parents[1]
SIZES = ROOT / "rebar" / "bias" / "sizes.json"
NMOS, PMOS = core.NMOS, core.PMOS


@pytest.fixture(scope="module")
def design():
    sizes = json.loads(SIZES.read_text())
    table = load_table()
    the_core = core.from_sizes(sizes["core"])
    typical = main_corners()[0]
    models = sizing.models_at(table, the_core, typical)
    sized = block.size_block(the_core, models.core, models.sink, models.bias, models.pmos,
                             typical.vdd)
    return table, sized, models, typical, sizes


def fet_lines(name, fet, drain, gate, source, bulk, model):
    return fet.netlist(name, drain, gate, source, bulk, model)


# ----------------------------------------------------------------------
# Drain-voltage error of b1 at L 1.5 um
# ----------------------------------------------------------------------

@pytest.mark.xfail(strict=True, reason="listed in signoff/pending as rebar:test:block:b1_drain_term")
def test_b1_drain_term_against_a_mirror_at_l_1p5(design, tmp_path):
    table, sized, models, typical, _ = design
    length = 1.5
    mirror = core.fet_for(sized.b1.squares, length)
    current = block.B1.ratio * sized.core.iref
    lines = [f"* b1 mirror at L {length} um", *typical.libraries(), ".temp 27",
             ".options reltol=1e-6 abstol=1e-15",
             f"iin 0 din {current}",
             *fet_lines("min", mirror, "din", "din", "0", "0", NMOS),
             *fet_lines("mout", mirror, "dout", "din", "0", "0", NMOS),
             f"vout dout 0 {block.SINK_VOLTS}",
             ".control", "op", f"let ratio = -i(vout) / {current}", "print ratio",
             "let vin = v(din)", "print vin", ".endc", ".end", ""]
    found = ngspice.run("\n".join(lines), tmp_path / "mirror", ["ratio", "vin"])

    point = table["mos"][NMOS]["tt_27"]["l_um"]
    va = (point["1"]["va_per_um"] + point["2"]["va_per_um"]) / 2
    hand = block.drain_error(found["vin"], block.SINK_VOLTS, va, length)
    simulated = found["ratio"] - 1
    assert simulated > 0 and hand > 0
    assert 0.7 < hand / simulated < 1.3, (hand, simulated)


# ----------------------------------------------------------------------
# Output resistance of a 20 uA sink
# ----------------------------------------------------------------------

@pytest.mark.xfail(strict=True, reason="listed in signoff/pending as rebar:test:block:sink_rout")
def test_sink_rout_against_one_cascode_at_20_ua(design, tmp_path):
    _, sized, models, typical, sizes = design
    unit = sized.sink
    two = core.Fet(unit.w, unit.l, unit.fingers, 2)
    current = 2 * sized.core.iref
    lines = [f"* cascoded sink at {current * 1e6:g} uA", *typical.libraries(), ".temp 27",
             ".options reltol=1e-6 abstol=1e-15",
             f"iin 0 gate {sized.core.iref}",
             *fet_lines("mdiode", unit, "gate", "gate", "0", "0", NMOS),
             *fet_lines("mout", two, "x", "gate", "0", "0", NMOS),
             *fet_lines("mcas", two, "out", "cas", "x", "0", NMOS),
             f"vcas cas 0 {sizes['block']['vcs_v']}",
             f"vout out 0 {block.SINK_VOLTS}",
             ".control", "dc vout 1.1 1.3 0.1",
             "let rout_mohm = 0.2 / (i(vout)[0] - i(vout)[2]) / 1e6", "print rout_mohm",
             ".endc", ".end", ""]
    found = ngspice.run("\n".join(lines), tmp_path / "rout", ["rout_mohm"])
    hand = predict.sink_rout(sized, models, current, 2) / 1e6
    assert found["rout_mohm"] > 0
    assert 1 / 1.5 < hand / found["rout_mohm"] < 1.5, (hand, found["rout_mohm"])


# ----------------------------------------------------------------------
# Margins
# ----------------------------------------------------------------------

@pytest.mark.parametrize("entry, value, margin", [
    ({"min": 7, "max": 13}, 7.7, 0.1), ({"min": 7, "max": 13}, 11.7, 0.1),
    ({"min": 5}, 4.5, -0.1), ({"max": 1000}, 1100, -0.1),
    ({"min": -2, "max": 2}, 1.0, 0.5), ({"min": -2, "max": 2}, -1.0, 0.5),
])
def test_margin_takes_the_nearer_limit_either_side(entry, value, margin):
    assert _margin(value, entry) == pytest.approx(margin)


# ----------------------------------------------------------------------
# Branch table
# ----------------------------------------------------------------------

def test_copies_follow_the_branch_table():
    ratios = {branch.name: branch.ratio for branch in block.BRANCHES}
    assert block.B1.name == "b1" and block.B1.ratio == ratios["b1"] == 10
    outputs = dict(block.PMOS_OUTPUTS)
    assert (outputs["MPB1"], outputs["MPB5"], outputs["MPB6"], outputs["MPB8"]) == \
        (ratios["b1"], ratios["b5"], ratios["b6"], ratios["b8"])
    assert dict(block.SINK_OUTPUTS) == {f"MN{name.upper()}": ratios[name]
                                        for name in ("b2", "b3", "b4", "b7")}


@pytest.mark.parametrize("name, units", [("b1", 10), ("b2", 1), ("b7", 1), ("b5", 2),
                                         ("b8", 1)])
def test_feed_of_each_branch(name, units):
    branch = next(branch for branch in block.BRANCHES if branch.name == name)
    assert predict.feed_units(branch) == units


def test_headroom_names_the_held_voltages(design):
    _, sized, models, typical, _ = design
    iref = sized.core.iref
    rows = dict(block.headroom(sized, models.lookup(), iref, typical.vdd,
                               iref * models.resistance))
    assert f"MNB1C at {block.SINK_VOLTS:g} V" in rows
    assert f"source cascodes at {block.SOURCE_VOLTS:g} V" in rows
    assert len(rows) == 20


def test_block_is_sized_at_the_supply_it_is_given(design):
    _, sized, models, typical, _ = design
    lower = block.size_block(sized.core, models.core, models.sink, models.bias, models.pmos,
                             typical.vdd - 0.3)
    assert sized.vdd == typical.vdd and lower.vdd == typical.vdd - 0.3
    assert lower.load.l < sized.load.l


def test_start_up_covers_its_charge_in_5_us_at_every_corner():
    report = (ROOT / "doc" / "reports" / "sizing.rst").read_text()
    section = report[report.index("10. Start-up"):]
    import re
    covers = [float(value) for value in
              re.findall(r"   \* - \S+\n(?:     - \S+\n){3}     - (\S+)\n", section)]
    assert len(covers) == 7 and min(covers) > 1
