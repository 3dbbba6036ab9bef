# ----------------------------------------------------------------------
# tests/test_matching.py  fingers, unit counts, centroids, end dummies
# ----------------------------------------------------------------------

import os
import subprocess
import sys
from fractions import Fraction
from pathlib import Path

import klayout.db as db
import pytest

from rebar.build import load_cases
from rebar.checks.gds import CheckError, load
from rebar.checks.matching import (
    CHECKS,
    check_all,
    check_centroid,
    check_end_dummies,
    check_finger_count,
    check_unit_count,
    not_applicable,
)
from rebar.checks.units import expected_units, find, roles_of, row_count, row_prefixes
from rebar.kinds import cascode_mirror, diff_pair, kind_of, resistor_array, simple_mirror
from rebar.layout.mos import Terminals
from rebar.layout.resistor import chains
from rebar.pattern import placement
from rebar.spec import DUMMY, Spec
from rebar.tech import GDS

ROOT = Path(__file__).resolve().parents[1]
GRID = ROOT / "tests" / "cases" / "grid.toml"
BIAS = ROOT / "tests" / "cases" / "bias.toml"
FAULT = ROOT / "tests" / "faults" / "end_dummies_dropped.patch"

PAIR    = Spec(name="pair", kind="diff_pair", device="sg13_hv_nmos", w=1.0, l=0.5,
               fingers=2, ratio=(1, 1))
# Two odd counts split every unit, so eight fingers draw units of four.
PAIR_4F = Spec(name="pair", kind="diff_pair", device="sg13_hv_nmos", w=1.0, l=0.5,
               fingers=8, ratio=(1, 1))
PAIR_2D = Spec(name="pair", kind="diff_pair", device="sg13_hv_nmos", w=1.0, l=0.5,
               fingers=2, ratio=(1, 1), dummies=2)
CASCODE = Spec(name="cascode", kind="cascode_mirror", device="sg13_hv_nmos", w=1.0, l=0.5,
               fingers=2, ratio=(1, 1))
RPPD    = Spec(name="array", kind="unit_array", device="rppd", w=1.0, l=2.0, ratio=(1, 1))
RSIL    = Spec(name="array", kind="unit_array", device="rsil", w=1.0, l=2.0, ratio=(1, 1))
MIRROR  = Spec(name="mirror", kind="simple_mirror", device="sg13_hv_nmos", w=1.0, l=0.5,
               fingers=2, ratio=(1, 4))


# ----------------------------------------------------------------------
# Drawing
# ----------------------------------------------------------------------

# Unit geometry in nm. A 405 nm gap and a 1005 nm finger put the row
# centre on a half grid point in x and in y.
WIDTH      = 1005
LENGTH     = 500
MOS_GAP    = 405
BODY       = (1000, 2000)
RPPD_GAP   = 905
HEAD       = 430
TRACK      = 290
PITCH      = 600
ROW_STEP   = 20000


class Sketch:
    """Flat top cell in 1 nm units with Metal2 tracks joined by net."""

    def __init__(self, name, labelled, omit=()):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.labelled = set(labelled)
        self.omit = set(omit)
        self.stubs = []
        self.tracks = {}
        self.right = 0

    def box(self, layer, x0, y0, x1, y1):
        if layer not in self.omit:
            self.top.shapes(self.layout.layer(*GDS[layer])).insert(db.Box(x0, y0, x1, y1))
        self.right = max(self.right, x1)

    def text(self, layer, text, x, y):
        self.top.shapes(self.layout.layer(GDS[layer][0], 25)).insert(db.Text(text, x, y))

    def track(self, row, side, net, base):
        """Lower edge of a net's track on one side of a row."""
        key = (row, side, net)
        if key not in self.tracks:
            count = sum(1 for other in self.tracks if other[:2] == (row, side))
            if side == "bottom":
                self.tracks[key] = base - 1000 - count * PITCH - TRACK
            else:
                self.tracks[key] = base + 1000 + count * PITCH
        return self.tracks[key]

    def stub(self, row, side, net, x, y, base):
        """Metal1 from y to the net's track, 160 nm wide from x."""
        low = self.track(row, side, net, base)
        y0, y1 = (low, y) if side == "bottom" else (y, low + TRACK)
        self.box("Metal1", x, y0, x + 160, y1)
        self.stubs.append((net, x, low, y0, y1))

    def save(self, path, shift=(0, 0)):
        nets = {}
        for key, low in self.tracks.items():
            nets.setdefault(key[2], []).append(low)
        joined = [net for net, lows in nets.items() if len(lows) > 1]
        start = self.right + 1000
        end = start + len(joined) * PITCH

        for net, x, low, y0, y1 in self.stubs:
            self.box("Via1", x - 20, low + 45, x + 180, low + 245)
        for low in self.tracks.values():
            self.box("Metal2", -1000, low, end, low + TRACK)
        for number, net in enumerate(joined):
            x = start + number * PITCH
            lows = nets[net]
            self.box("Metal1", x, min(lows), x + TRACK, max(lows) + TRACK)
            for low in lows:
                self.box("Via1", x + 45, low + 45, x + 245, low + 245)

        labelled = set()
        for net, x, low, y0, y1 in self.stubs:
            if net in self.labelled and net not in labelled:
                self.text("Metal1", net, x + 80, (y0 + y1) // 2)
                labelled.add(net)

        self.top.transform(db.Trans(*shift))
        self.layout.write(str(path))
        return path


def mos_unit(sketch, row, x, base, nets, fingers):
    """Activ island with gate stripes, strips strapped down, gates strapped up."""
    drain, gate, source = nets.drain, nets.gate, nets.source
    width = 680 + fingers * LENGTH + (fingers - 1) * 380
    sketch.box("Activ", x, base, x + width, base + WIDTH)
    sketch.box("ThickGateOx", x - 400, base - 600, x + width + 400, base + WIDTH + 700)
    for index in range(fingers):
        left = x + 340 + index * (LENGTH + 380)
        sketch.box("GatPoly", left, base - 180, left + LENGTH, base + WIDTH + 420)
        contact = left + (LENGTH - 160) // 2
        sketch.box("Cont", contact, base + WIDTH + 200, contact + 160, base + WIDTH + 360)
        sketch.stub(row, "top", gate, contact, base + WIDTH + 150, base + WIDTH)
    for index in range(fingers + 1):
        left = x + 70 + index * (LENGTH + 380)
        sketch.box("Cont", left, base + 70, left + 160, base + WIDTH - 70)
        sketch.box("Metal1", left, base + 20, left + 160, base + WIDTH - 20)
        sketch.stub(row, "bottom", drain if index % 2 else source, left, base + 100, base)


def draw_mos(path, spec, rows=None, fingers=None, moves=None, labelled=None, omit=(),
             shift=(0, 0)):
    """Rows of (tokens, terminals) as a flat cell; fingers and moves by (row, position)."""
    if rows is None:
        rows = [(placement(spec), diff_pair.terminals(spec))]
    if labelled is None:
        labelled = [name for name, _ in kind_of(spec).ports(spec)]
    fingers = fingers or {}
    moves = moves or {}
    sketch = Sketch(spec.name, labelled, omit)
    drawn = spec.drawn_unit()[2]
    widest = max([drawn, *fingers.values()])
    pitch = 680 + widest * LENGTH + (widest - 1) * 380 + MOS_GAP
    for number, (tokens, terminals) in enumerate(rows):
        if isinstance(tokens, str):
            tokens = tokens.split()
        for position, token in enumerate(tokens):
            dx, dy = moves.get((number, position), (0, 0))
            count = fingers.get((number, position), fingers.get("all", drawn))
            mos_unit(sketch, number, position * pitch + dx, number * ROW_STEP + dy,
                     terminals[token], count)
    return sketch.save(path, shift)


def rppd_unit(sketch, x, heads, dy=0, device="rppd"):
    """One rppd or rsil body, its heads strapped together for a dummy."""
    w, l = BODY
    sketch.box("GatPoly", x, dy - HEAD, x + w, dy + l + HEAD)
    if device == "rppd":
        sketch.box("SalBlock", x - 200, dy, x + w + 200, dy + l)
        sketch.box("pSD", x - 180, dy - HEAD - 180, x + w + 180, dy + l + HEAD + 180)
        gap = 200
    else:
        sketch.box("PolyRes", x, dy, x + w, dy + l)
        sketch.box("RES", x, dy, x + w, dy + l)
        sketch.box("EXTBlock", x - 180, dy - HEAD - 180, x + w + 180, dy + l + HEAD + 180)
        gap = 120
    contact = x + (w - 160) // 2
    for low in (dy - gap - 160, dy + l + gap):
        sketch.box("Cont", contact, low, contact + 160, low + 160)
        sketch.box("Metal1", contact - 50, low - 70, contact + 210, low + 230)
    if heads is None:
        sketch.box("Metal1", contact, dy - 430, contact + 160, dy + l + 430)
        return
    sketch.stub(0, "bottom", heads["bottom"], contact, dy - 300, -HEAD)
    sketch.stub(0, "top", heads["top"], contact, dy + l + 300, l + HEAD)


def draw_rppd(path, spec, tokens=None, moves=None, labelled=None, omit=(), shift=(0, 0),
              device=None):
    tokens = tokens.split() if isinstance(tokens, str) else list(tokens or placement(spec))
    ends = resistor_array.ends(spec)
    heads = chains(tokens, ends)
    if labelled is None:
        labelled = [name for name, _ in resistor_array.ports(spec)]
    moves = moves or {}
    sketch = Sketch(spec.name, labelled, omit)
    for position, token in enumerate(tokens):
        dx, dy = moves.get(position, (0, 0))
        rppd_unit(sketch, position * (BODY[0] + RPPD_GAP) + dx,
                  None if token == DUMMY else heads[position], dy, device or spec.device)
    return sketch.save(path, shift)


def draw_cascode(path, spec, lower=None, upper=None, join=True, labelled=None, **options):
    tokens = placement(spec)
    mirror = cascode_mirror.mirror_terminals(spec)
    if not join:
        # Lower drains on y nets of their own leave the rows unjoined.
        mirror = {token: Terminals(nets.drain.replace("x", "y"), nets.gate, nets.source)
                  for token, nets in mirror.items()}
    rows = [(lower or tokens, mirror),
            (upper or tokens, cascode_mirror.cascode_terminals(spec))]
    if labelled is None:
        labelled = [name for name, _ in cascode_mirror.ports(spec)]
    return draw_mos(path, spec, rows=rows, labelled=labelled, **options)


def without_middles(spec):
    """Port names of a cascode mirror but its mid nodes x0 to xN."""
    middles = set(cascode_mirror.middles(spec).values())
    return [name for name, _ in cascode_mirror.ports(spec) if name not in middles]


def verdicts(spec, path):
    return {verdict.check: verdict for verdict in check_all(spec, path)}


def failed(spec, path):
    return sorted(check for check, verdict in verdicts(spec, path).items() if not verdict.passed)


# ----------------------------------------------------------------------
# Finding units
# ----------------------------------------------------------------------

def test_symmetric_pair_passes_every_check(tmp_path):
    path = draw_mos(tmp_path / "pair.gds", PAIR)
    assert failed(PAIR, path) == []
    found = find(PAIR, path)
    assert [" ".join(unit.token for unit in row) for row in found.rows()] == ["D A B B A D"]


def test_centroid_on_a_half_grid_point_passes(tmp_path):
    verdict = check_centroid(PAIR, draw_mos(tmp_path / "pair.gds", PAIR))
    assert verdict.passed, verdict.problems
    assert verdict.figures["MA.x_nm"] == verdict.figures["MB.x_nm"]
    assert verdict.figures["MA.x_nm"].endswith("/2")
    assert verdict.figures["MA.y_nm"] == "1005/2"
    assert verdict.figures["M.x_spread_nm"] == "0"


def test_cascode_labels_its_middle_nets(tmp_path):
    path = draw_cascode(tmp_path / "cascode.gds", CASCODE)
    assert failed(CASCODE, path) == []
    assert {"x0", "x1"} <= {text for text, _, _ in load(path).labels("Metal1")}
    assert {"x0", "x1"} <= set(find(CASCODE, path).names.values())


def test_cascode_names_its_middle_nets_left_unlabelled(tmp_path):
    path = draw_cascode(tmp_path / "cascode.gds", CASCODE, labelled=without_middles(CASCODE))
    assert failed(CASCODE, path) == []
    found = find(CASCODE, path)
    assert {"x0", "x1"} <= set(found.names.values())
    assert "x0" not in {text for text, _, _ in load(path).labels("Metal1")}
    rows = [" ".join(unit.token for unit in row) for row in found.rows()]
    assert rows == ["D A B B A D", "D A B B A D"]
    assert {unit.family for unit in found.rows()[1]} == {"MCA", "MCB", DUMMY}


def test_cascode_rows_left_apart_match_no_device(tmp_path):
    verdict = check_unit_count(CASCODE, draw_cascode(tmp_path / "cascode.gds", CASCODE,
                                                     join=False))
    assert not verdict.passed
    assert any("matches no device" in problem for problem in verdict.problems)


def test_rppd_array_names_its_series_links(tmp_path):
    path = draw_rppd(tmp_path / "array.gds", RPPD)
    assert failed(RPPD, path) == []
    found = find(RPPD, path)
    assert {"a1_1", "a2_1"} <= set(found.names.values())
    assert [unit.token for unit in found.rows()[0]] == list(placement(RPPD))


def test_rsil_array_names_its_series_links(tmp_path):
    path = draw_rppd(tmp_path / "array.gds", RSIL)
    assert failed(RSIL, path) == []
    found = find(RSIL, path)
    assert {unit.device for unit in found.units} == {"rsil"}
    assert [unit.token for unit in found.rows()[0]] == list(placement(RSIL))


def test_rsil_cell_drawn_as_rppd_fails(tmp_path):
    path = draw_rppd(tmp_path / "array.gds", RSIL, device="rppd")
    with pytest.raises(CheckError, match="layer PolyRes .* is missing"):
        check_unit_count(RSIL, path)


def test_rsil_cell_with_no_body_counts_zero_and_fails(tmp_path):
    # The markers are there, away from any GatPoly, so the finder runs and
    # finds no rsil body at all.
    path = draw_rppd(tmp_path / "array.gds", RSIL, device="rppd")
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    for name in ("PolyRes", "RES"):
        top.shapes(layout.layer(*GDS[name])).insert(db.Box(-5000, -5000, -4000, -4000))
    layout.write(str(path))
    assert find(RSIL, path).units == []
    verdict = check_unit_count(RSIL, path)
    assert not verdict.passed


def test_rsil_body_under_salblock_is_no_unit(tmp_path):
    sketch_path = draw_rppd(tmp_path / "array.gds", RSIL)
    layout = db.Layout()
    layout.read(str(sketch_path))
    top = layout.top_cell()
    box = top.bbox()
    top.shapes(layout.layer(*GDS["SalBlock"])).insert(
        db.Box(box.left, box.bottom, box.left + 2000, box.top))
    layout.write(str(sketch_path))
    found = find(RSIL, sketch_path)
    assert len(found.units) == len(placement(RSIL)) - 1
    assert any("is no rsil body" in problem for problem in found.problems)
    assert not check_unit_count(RSIL, sketch_path).passed


def test_unit_of_a_foreign_net_is_no_dummy(tmp_path):
    terminals = dict(diff_pair.terminals(PAIR))
    terminals["X"] = Terminals("d3", "g1", "s")
    path = draw_mos(tmp_path / "pair.gds", PAIR, rows=[("D A B X B A D".split(), terminals)],
                    labelled=["g1", "g2", "d1", "d2", "d3", "s"])
    verdict = check_unit_count(PAIR, path)
    assert not verdict.passed
    assert any("matches no device" in problem for problem in verdict.problems)
    assert verdict.figures["D.units"] == 2


def test_unit_with_its_drain_on_the_source_matches_no_device(tmp_path):
    terminals = dict(diff_pair.terminals(PAIR))
    terminals["A"] = Terminals("s", "g1", "s")
    path = draw_mos(tmp_path / "pair.gds", PAIR, rows=[(placement(PAIR), terminals)])
    assert check_unit_count(PAIR, path).passed is False


def test_cascode_without_its_upper_row_leaves_units_alike(tmp_path):
    rows = [(placement(CASCODE), cascode_mirror.mirror_terminals(CASCODE))]
    path = draw_mos(tmp_path / "cascode.gds", CASCODE, rows=rows,
                    labelled=without_middles(CASCODE))
    verdict = check_unit_count(CASCODE, path)
    assert not verdict.passed
    assert any("fits MA and MB alike" in problem for problem in verdict.problems)


def test_cascode_without_its_upper_row_misses_its_cascodes(tmp_path):
    rows = [(placement(CASCODE), cascode_mirror.mirror_terminals(CASCODE))]
    path = draw_mos(tmp_path / "cascode.gds", CASCODE, rows=rows,
                    labelled=[name for name, _ in cascode_mirror.ports(CASCODE)])
    verdict = check_unit_count(CASCODE, path)
    assert not verdict.passed
    assert "MCA units: 0 found, the spec places 2" in verdict.problems
    assert verdict.figures["MA.units"] == verdict.figures["MA.units_expected"]


def test_label_on_no_metal_is_a_problem(tmp_path):
    path = draw_mos(tmp_path / "pair.gds", PAIR)
    layout = db.Layout()
    layout.read(str(path))
    layout.top_cell().shapes(layout.layer(GDS["Metal2"][0], 25)).insert(db.Text("g1", 0, 90000))
    layout.write(str(path))
    verdict = check_unit_count(PAIR, path)
    assert verdict.problems == ["label g1 at (0, 90000) nm lies on no Metal2"]


def test_gate_outside_thick_oxide_is_a_problem(tmp_path):
    path = draw_mos(tmp_path / "pair.gds", PAIR)
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    top.shapes(layout.layer(*GDS["Activ"])).insert(db.Box(0, 40000, 2000, 41000))
    top.shapes(layout.layer(*GDS["GatPoly"])).insert(db.Box(700, 39800, 1200, 41200))
    layout.write(str(path))
    verdict = check_unit_count(PAIR, path)
    assert any("not inside ThickGateOx" in problem for problem in verdict.problems)


# ----------------------------------------------------------------------
# Finger count
# ----------------------------------------------------------------------

def test_four_fingers_drawn_with_four_pass(tmp_path):
    assert check_finger_count(PAIR_4F, draw_mos(tmp_path / "pair.gds", PAIR_4F)).passed


def test_four_fingers_drawn_with_three_fail(tmp_path):
    path = draw_mos(tmp_path / "pair.gds", PAIR_4F, fingers={"all": 3})
    verdict = check_finger_count(PAIR_4F, path)
    assert not verdict.passed
    assert verdict.figures["MA.stripes"] == 6
    assert verdict.figures["MA.stripes_expected"] == 8
    assert any("3 gate stripes, a drawn unit has 4" in problem for problem in verdict.problems)


@pytest.mark.parametrize("position", [1, 2, 3, 4])
@pytest.mark.parametrize("count", [3, 5])
def test_one_unit_off_by_one_finger_fails(tmp_path, position, count):
    path = draw_mos(tmp_path / "pair.gds", PAIR_4F, fingers={(0, position): count})
    verdict = check_finger_count(PAIR_4F, path)
    assert not verdict.passed
    assert any(f"has {count} gate stripes" in problem for problem in verdict.problems)


@pytest.mark.parametrize("fewer, more", [(1, 4), (4, 1)])
def test_least_and_most_stripes_in_either_order(tmp_path, fewer, more):
    path = draw_mos(tmp_path / "pair.gds", PAIR_4F, fingers={(0, fewer): 3, (0, more): 5})
    verdict = check_finger_count(PAIR_4F, path)
    assert verdict.figures["unit_stripes_least"] == 3
    assert verdict.figures["unit_stripes_most"] == 5
    assert len([problem for problem in verdict.problems if "gate stripes, a drawn unit" in problem]) == 2


def test_dummy_with_too_few_fingers_fails(tmp_path):
    path = draw_mos(tmp_path / "pair.gds", PAIR_4F, fingers={(0, 0): 3})
    verdict = check_finger_count(PAIR_4F, path)
    assert not verdict.passed
    assert verdict.figures["D.stripes"] == 7


# ----------------------------------------------------------------------
# Unit count
# ----------------------------------------------------------------------

@pytest.mark.parametrize("row, label, drawn", [
    ("D A B A D",     "MB", 1),
    ("D B A B D",     "MA", 1),
    ("D A B B B A D", "MB", 3),
    ("D A A B B A D", "MA", 3),
    ("D A B B A",     DUMMY, 1),
    ("D D A B B A D", DUMMY, 3),
])
def test_one_unit_short_or_over_fails(tmp_path, row, label, drawn):
    path = draw_mos(tmp_path / "pair.gds", PAIR, rows=[(row, diff_pair.terminals(PAIR))])
    verdict = check_unit_count(PAIR, path)
    assert not verdict.passed
    assert verdict.figures[f"{label}.units"] == drawn
    assert verdict.figures[f"{label}.units_expected"] == 2


def test_cell_with_no_units_fails_every_check(tmp_path):
    sketch = Sketch("pair", ["s"])
    sketch.box("Activ", 0, -3000, 5000, -2640)
    sketch.box("ThickGateOx", -400, -3400, 5400, -2200)
    sketch.box("GatPoly", 0, 0, 500, 500)
    sketch.box("Cont", 100, -2900, 260, -2740)
    sketch.box("Metal1", 50, -2900, 4950, -2740)
    sketch.text("Metal1", "s", 100, -2820)
    path = sketch.save(tmp_path / "pair.gds")

    results = verdicts(PAIR, path)
    assert sorted(check for check, verdict in results.items() if not verdict.passed) \
        == sorted(CHECKS)
    assert "no units found" in results["unit_count"].problems
    assert results["unit_count"].figures["units"] == 0


def test_row_without_its_end_dummies_fails(tmp_path):
    path = draw_mos(tmp_path / "pair.gds", PAIR, rows=[("A B B A", diff_pair.terminals(PAIR))])
    verdict = check_unit_count(PAIR, path)
    assert verdict.problems == ["dummy units: 0 found, the spec places 2"]


def test_device_missing_from_the_row_fails(tmp_path):
    path = draw_mos(tmp_path / "pair.gds", PAIR, rows=[("D A A D", diff_pair.terminals(PAIR))])
    verdict = check_unit_count(PAIR, path)
    assert "MB units: 0 found, the spec places 2" in verdict.problems


# ----------------------------------------------------------------------
# Expected counts from the spec
# ----------------------------------------------------------------------

EXPLICIT = Spec(name="pair", kind="diff_pair", device="sg13_hv_nmos", w=1.0, l=0.5,
                fingers=2, ratio=(1, 1), pattern="D D A B B A D D")
INTERDIGITATED = Spec(name="pair", kind="diff_pair", device="sg13_hv_nmos", w=1.0, l=0.5,
                      fingers=2, ratio=(1, 1), pattern="interdigitated", dummies=3)
RPPD_1X3 = Spec(name="array", kind="unit_array", device="rppd", w=1.0, l=2.0, ratio=(1, 3))
SINGLE = Spec(name="single", kind="unit_array", device="sg13_hv_nmos", w=2.0, l=0.5,
              ratio=(1,), dummies=0)
RING = Spec(name="ring", kind="guard_ring", device="sg13_hv_nmos", w=5.0, l=3.0)


@pytest.mark.parametrize("spec, wanted", [
    (PAIR,           {"MA": 2, "MB": 2, DUMMY: 2}),
    (PAIR_2D,        {"MA": 2, "MB": 2, DUMMY: 4}),
    (MIRROR,         {"MA": 1, "MB": 4, DUMMY: 2}),
    (CASCODE,        {"MA": 2, "MB": 2, "MCA": 2, "MCB": 2, DUMMY: 4}),
    (EXPLICIT,       {"MA": 2, "MB": 2, DUMMY: 4}),
    (INTERDIGITATED, {"MA": 1, "MB": 1, DUMMY: 6}),
    (RPPD_1X3,       {"RA": 2, "RB": 6, DUMMY: 2}),
    (SINGLE,         {"MA": 1, DUMMY: 0}),
    (RING,           {DUMMY: 0}),
], ids=["pair", "two_dummies", "mirror", "cascode", "explicit", "interdigitated",
        "rppd", "single", "ring"])
def test_expected_units_follow_the_spec(spec, wanted):
    assert expected_units(spec) == wanted


CASES = [spec for spec in load_cases(GRID) + load_cases(BIAS) if spec.kind != "guard_ring"]


@pytest.mark.parametrize("spec", CASES, ids=lambda spec: spec.name)
def test_row_prefixes_name_the_devices(spec):
    assert sorted(row_prefixes(spec)) == sorted({role.prefix for role in roles_of(spec)})


# ----------------------------------------------------------------------
# Centroid
# ----------------------------------------------------------------------

@pytest.mark.parametrize("position", [1, 2, 3, 4])
@pytest.mark.parametrize("move", [(10, 0), (-10, 0), (1, 0), (-1, 0), (0, 10), (0, -1)])
def test_one_unit_moved_fails_the_centroid(tmp_path, position, move):
    path = draw_mos(tmp_path / "pair.gds", PAIR, moves={(0, position): move})
    results = verdicts(PAIR, path)
    assert not results["centroid"].passed
    assert [check for check, verdict in results.items() if not verdict.passed] == ["centroid"]
    axis = "x" if move[0] else "y"
    shift = abs(move[0] or move[1])
    assert results["centroid"].figures[f"M.{axis}_spread_nm"] == str(Fraction(shift, 2))


@pytest.mark.parametrize("position", [1, 2, 4, 5])
@pytest.mark.parametrize("move", [(10, 0), (-10, 0), (0, 10)])
def test_one_unit_of_a_four_unit_device_moved_by_10_nm_fails(tmp_path, position, move):
    # D B B A B B D: one of four B units moved by 10 nm moves their centroid by 2.5 nm.
    rows = [(placement(MIRROR), simple_mirror.terminals(MIRROR))]
    path = draw_mos(tmp_path / "mirror.gds", MIRROR, rows=rows, moves={(0, position): move})
    results = verdicts(MIRROR, path)
    assert [check for check, verdict in results.items() if not verdict.passed] == ["centroid"]
    axis = "x" if move[0] else "y"
    assert results["centroid"].figures[f"M.{axis}_spread_nm"] == "5/2"


def test_four_unit_device_in_place_passes(tmp_path):
    rows = [(placement(MIRROR), simple_mirror.terminals(MIRROR))]
    path = draw_mos(tmp_path / "mirror.gds", MIRROR, rows=rows)
    assert failed(MIRROR, path) == []


@pytest.mark.parametrize("moved, still", [("MA", "MB"), ("MB", "MA")])
def test_centroid_names_both_devices_in_either_order(tmp_path, moved, still):
    position = 1 if moved == "MA" else 2
    path = draw_mos(tmp_path / "pair.gds", PAIR, moves={(0, position): (-10, 0)})
    problem = check_centroid(PAIR, path).problems[0]
    assert problem.index(moved) < problem.index(still)


def test_a_a_b_b_fails_for_mos(tmp_path):
    path = draw_mos(tmp_path / "pair.gds", PAIR,
                    rows=[("D A A B B D", diff_pair.terminals(PAIR))])
    assert failed(PAIR, path) == ["centroid"]


def test_a_a_b_b_fails_for_rppd(tmp_path):
    path = draw_rppd(tmp_path / "array.gds", RPPD, "D A A B B D")
    assert failed(RPPD, path) == ["centroid"]


def test_a_a_b_b_fails_for_rsil(tmp_path):
    path = draw_rppd(tmp_path / "array.gds", RSIL, "D A A B B D")
    assert failed(RSIL, path) == ["centroid"]


def test_rsil_unit_moved_by_10_nm_fails(tmp_path):
    path = draw_rppd(tmp_path / "array.gds", RSIL, moves={2: (10, 0)})
    assert failed(RSIL, path) == ["centroid"]


@pytest.mark.parametrize("position", [1, 2, 3, 4])
def test_rppd_unit_moved_by_10_nm_fails(tmp_path, position):
    path = draw_rppd(tmp_path / "array.gds", RPPD, moves={position: (10, 0)})
    assert failed(RPPD, path) == ["centroid"]


def test_cascode_upper_row_moved_apart_fails(tmp_path):
    path = draw_cascode(tmp_path / "cascode.gds", CASCODE, moves={(1, 4): (10, 0)})
    verdict = check_centroid(CASCODE, path)
    assert not verdict.passed
    assert verdict.figures["M.x_spread_nm"] == "0"
    assert verdict.figures["MC.x_spread_nm"] == "5"


@pytest.mark.parametrize("draw, spec, options", [
    (draw_mos,  PAIR, {}),
    (draw_mos,  PAIR, {"moves": {(0, 1): (10, 0)}}),
    (draw_mos,  PAIR, {"rows": [("D A A B B D", diff_pair.terminals(PAIR))]}),
    (draw_mos,  PAIR, {"rows": [("D A B B D A", diff_pair.terminals(PAIR))]}),
    (draw_rppd, RPPD, {}),
    (draw_rppd, RPPD, {"tokens": "D A A B B D"}),
])
@pytest.mark.parametrize("shift", [(5, 0), (0, 5), (-5, 5)])
def test_moving_the_cell_by_5_nm_changes_no_verdict(tmp_path, draw, spec, options, shift):
    before = verdicts(spec, draw(tmp_path / "before.gds", spec, **options))
    after = verdicts(spec, draw(tmp_path / "after.gds", spec, shift=shift, **options))
    assert {check: verdict.passed for check, verdict in before.items()} \
        == {check: verdict.passed for check, verdict in after.items()}
    assert {check: len(verdict.problems) for check, verdict in before.items()} \
        == {check: len(verdict.problems) for check, verdict in after.items()}


# ----------------------------------------------------------------------
# End dummies
# ----------------------------------------------------------------------

@pytest.mark.parametrize("row, end", [("A D B B D A", "begins"), ("D A B B D A", "ends"),
                                      ("A D B B A D", "begins")])
def test_row_ending_in_a_fails(tmp_path, row, end):
    path = draw_mos(tmp_path / "pair.gds", PAIR, rows=[(row, diff_pair.terminals(PAIR))])
    verdict = check_end_dummies(PAIR, path)
    assert not verdict.passed
    assert any(f"{end} with 0 dummies" in problem for problem in verdict.problems)
    assert check_unit_count(PAIR, path).passed


def test_rppd_row_ending_in_a_fails(tmp_path):
    verdict = check_end_dummies(RPPD, draw_rppd(tmp_path / "array.gds", RPPD, "A D B B D A"))
    assert not verdict.passed
    assert verdict.figures["row1"] == "A D B B D A"


@pytest.mark.parametrize("row, passed", [
    ("D D A B B A D D", True),
    ("D A B B A D D",   False),
    ("D D A B B A D",   False),
])
def test_two_dummies_an_end(tmp_path, row, passed):
    path = draw_mos(tmp_path / "pair.gds", PAIR_2D, rows=[(row, diff_pair.terminals(PAIR_2D))])
    assert check_end_dummies(PAIR_2D, path).passed is passed


@pytest.mark.parametrize("row", [0, 1])
def test_cascode_row_without_its_dummy_fails(tmp_path, row):
    rows = {"lower": None, "upper": None}
    rows["lower" if row == 0 else "upper"] = "A B B A D".split()
    path = draw_cascode(tmp_path / "cascode.gds", CASCODE, **rows)
    verdict = check_end_dummies(CASCODE, path)
    assert not verdict.passed
    assert any(f"row {row + 1} " in problem and "begins with 0" in problem
               for problem in verdict.problems)


# ----------------------------------------------------------------------
# Inputs that stop a check
# ----------------------------------------------------------------------

@pytest.mark.parametrize("check", list(CHECKS.values()))
def test_missing_gds_fails(tmp_path, check):
    with pytest.raises(CheckError, match="no such GDS file"):
        check(PAIR, tmp_path / "pair.gds")


@pytest.mark.parametrize("check", list(CHECKS.values()))
def test_garbled_gds_fails(tmp_path, check):
    path = tmp_path / "pair.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58" + b"not a stream" * 8)
    with pytest.raises(CheckError, match="unreadable GDS|top cells|empty"):
        check(PAIR, path)


@pytest.mark.parametrize("check", list(CHECKS.values()))
@pytest.mark.parametrize("layer", ["ThickGateOx", "GatPoly", "Cont"])
def test_missing_mos_layer_fails(tmp_path, check, layer):
    path = draw_mos(tmp_path / "pair.gds", PAIR, omit={layer})
    with pytest.raises(CheckError, match=f"layer {layer} .* is missing"):
        check(PAIR, path)


@pytest.mark.parametrize("check", [check_unit_count, check_centroid, check_end_dummies])
@pytest.mark.parametrize("layer", ["SalBlock", "pSD"])
def test_missing_rppd_layer_fails(tmp_path, check, layer):
    path = draw_rppd(tmp_path / "array.gds", RPPD, omit={layer})
    with pytest.raises(CheckError, match=f"layer {layer} .* is missing"):
        check(RPPD, path)


def test_other_cell_fails(tmp_path):
    path = draw_mos(tmp_path / "pair.gds", PAIR)
    other = Spec(name="other", kind="diff_pair", device="sg13_hv_nmos", w=1.0, l=0.5,
                 fingers=2, ratio=(1, 1))
    with pytest.raises(CheckError, match="is not the cell other"):
        check_unit_count(other, path)


def test_not_applicable_checks_say_why(tmp_path):
    interdigitated = Spec(name="pair", kind="diff_pair", device="sg13_hv_nmos", w=1.0, l=0.5,
                          fingers=2, ratio=(1, 1), pattern="interdigitated")
    path = draw_mos(tmp_path / "pair.gds", interdigitated)
    verdict = check_centroid(interdigitated, path)
    assert verdict.figures["applicable"] == "no"
    assert "interdigitated" in verdict.figures["reason"]
    assert check_end_dummies(interdigitated, path).figures["applicable"] == "yes"

    rppd = check_finger_count(RPPD, draw_rppd(tmp_path / "array.gds", RPPD))
    assert rppd.figures == {"applicable": "no", "reason": "an rppd unit has no gate stripes"}


def test_not_applicable_check_still_needs_its_gds(tmp_path):
    with pytest.raises(CheckError):
        check_finger_count(RPPD, tmp_path / "array.gds")


# ----------------------------------------------------------------------
# Grid cases
# ----------------------------------------------------------------------

@pytest.mark.parametrize("spec", load_cases(GRID), ids=lambda spec: spec.name)
def test_grid_case(spec, built):
    path = built("gds", f"{spec.name}.gds")
    results = check_all(spec, path)
    assert [verdict.check for verdict in results] == list(CHECKS)
    for verdict in results:
        reason = not_applicable(verdict.check, spec)
        if reason:
            assert verdict.figures == {"applicable": "no", "reason": reason}
        else:
            assert verdict.passed, verdict.line()

    if spec.kind != "guard_ring":
        found = find(spec, path)
        rows = [tuple(unit.token for unit in row) for row in found.rows()]
        assert rows == [placement(spec)] * row_count(spec)


# ----------------------------------------------------------------------
# Planted fault
# ----------------------------------------------------------------------

def run_copy(folder, *command):
    env = dict(os.environ, PYTHONPATH=str(folder), PDK="ihp-sg13g2")
    env.setdefault("PDK_ROOT", "/opt/pdk")
    return subprocess.run([sys.executable, *command], cwd=folder, env=env,
                          capture_output=True, text=True, timeout=600)


def test_dropped_end_dummies_fail_the_unit_count(tmp_path, planted):
    folder = planted(tmp_path, FAULT, "rebar", "tests/cases", "signoff/pending")
    cells = ["nmos_mirror_1x1", "rppd_array_1x1"]
    for cell in cells:
        for step in (["-m", "rebar", "tcl", "tests/cases/grid.toml", cell],
                     ["-m", "rebar", "magic", cell]):
            done = run_copy(folder, *step)
            assert done.returncode == 0, done.stdout + done.stderr

    done = run_copy(folder, "-m", "rebar.checks", "unit_count", "tests/cases/grid.toml", *cells)
    assert done.returncode == 1, done.stdout + done.stderr
    for cell in cells:
        assert f"FAIL  unit_count     {cell}: dummy units: 0 found, the spec places 2" \
            in done.stdout, done.stdout
