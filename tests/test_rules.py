# ----------------------------------------------------------------------
# tests/test_rules.py  own LU.b and wide-metal spacing scripts
# ----------------------------------------------------------------------

import math
from pathlib import Path
from types import MappingProxyType

import klayout.db as db
import pytest

from rebar import tech
from rebar.build import load_cases
from rebar.checks.gds import CheckError
from rebar.checks.rules import (
    CIRCLE_SIDES,
    MAGNIFICATION,
    WIDE_RULES,
    Growth,
    check_lu_b,
    check_wide_metal,
)
from rebar.spec import Spec

ROOT = Path(__file__).resolve().parents[1]
GRID = ROOT / "tests" / "cases" / "grid.toml"

CELL = Spec(name="rules_cell", kind="guard_ring", device="sg13_hv_nmos", w=5.0, l=3.0)


def write_gds(path, shapes, top=CELL.name):
    """Boxes in nm by layer name, in one top cell."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(top)
    for name, boxes in shapes.items():
        index = layout.layer(*tech.GDS[name])
        for box in boxes:
            cell.shapes(index).insert(db.Box(*box))
    layout.write(str(path))
    return path


def lu_b(tmp_path, shapes):
    return check_lu_b(CELL, write_gds(tmp_path / "lu_b.gds", shapes))


def wide(tmp_path, shapes):
    return check_wide_metal(CELL, write_gds(tmp_path / "wide.gds", shapes))


def without(name):
    return MappingProxyType({key: value for key, value in tech.GDS.items() if key != name})


# ----------------------------------------------------------------------
# LU.b drawings, in nm
# ----------------------------------------------------------------------

# tie of 1 um square, Activ under pSD
TIE = (0, 0, 1000, 1000)


def tie_and(n_activ, tie=TIE, **more):
    shapes = {"Activ": [tie, *n_activ], "pSD": [tie]}
    shapes.update(more)
    return shapes


def strip(far_end):
    """N+ strip from 4 um beside the tie to far_end nm beyond its right edge."""
    return (5000, 200, TIE[2] + far_end, 800)


def island(far_x, far_y, size=1000):
    """N+ island whose far corner is (far_x, far_y) from the tie's top right corner."""
    x, y = TIE[2] + far_x, TIE[3] + far_y
    return (x - size, y - size, x, y)


# ----------------------------------------------------------------------
# LU.b limits
# ----------------------------------------------------------------------

@pytest.mark.parametrize("far_end, passes", [(19950, True), (20000, True), (20050, False)])
def test_strip_reaching_into_the_grown_tie_is_measured_at_its_far_end(tmp_path, far_end,
                                                                        passes):
    verdict = lu_b(tmp_path, tie_and([strip(far_end)]))
    assert verdict.passed is passes, verdict.line()
    assert verdict.figures["largest_distance_um"] == far_end / 1000


def test_strip_past_the_limit_names_the_leftover(tmp_path):
    verdict = lu_b(tmp_path, tie_and([strip(20050)]))
    # 50 nm of a 600 nm strip lies beyond 20 um
    assert verdict.figures["leftover_um2"] == 0.03
    assert verdict.problems == [
        "LU.b: 0.03 um2 of N+ Activ in 1 piece lies beyond 20.0 um of a pSD substrate tie, "
        "farthest 20.05 um near (21.05, 0.5) um"]


# 3-4-5 triangles put the far corner on the grid at 19.95, 20.00 and
# 20.05 um from the tie corner. A Manhattan growth would fail all three
# and a square one pass all three.
@pytest.mark.parametrize("far, passes", [((11970, 15960), True), ((12000, 16000), True),
                                         ((12030, 16040), False)],
                         ids=["19.95", "20.00", "20.05"])
def test_diagonal_island_from_a_tie_corner(tmp_path, far, passes):
    verdict = lu_b(tmp_path, tie_and([island(*far)]))
    assert verdict.passed is passes, verdict.line()
    assert verdict.figures["largest_distance_um"] == math.hypot(*far) / 1000


@pytest.mark.parametrize("left, right", [(15000, 20050), (20050, 15000)])
def test_farthest_of_two_islands_is_reported_either_way(tmp_path, left, right):
    shapes = tie_and([(-left, 300, -left + 500, 700), (1000 + right - 500, 300, 1000 + right, 700)])
    verdict = lu_b(tmp_path, shapes)
    assert verdict.figures["largest_distance_um"] == 20.05
    assert len(verdict.problems) == 1 and "farthest 20.05 um" in verdict.problems[0]


@pytest.mark.parametrize("left, right", [(12000, 19000), (19000, 12000)])
def test_farthest_of_two_passing_islands_is_reported_either_way(tmp_path, left, right):
    shapes = tie_and([(-left, 300, -left + 500, 700), (1000 + right - 500, 300, 1000 + right, 700)])
    verdict = lu_b(tmp_path, shapes)
    assert verdict.passed, verdict.line()
    assert verdict.figures["largest_distance_um"] == 19.0


def test_nearest_of_two_ties_counts(tmp_path):
    # a strip from one tie to 10 um short of another, 29 um from the first
    far_tie = (40000, 0, 41000, 1000)
    shapes = {"Activ": [TIE, far_tie, (1000, 0, 30000, 1000)], "pSD": [TIE, far_tie]}
    verdict = lu_b(tmp_path, shapes)
    assert verdict.passed, verdict.line()
    assert verdict.figures["largest_distance_um"] == 19.5


def test_hole_of_a_tie_ring_is_measured_inside(tmp_path):
    ring = [(-500, -500, 30500, 0), (-500, 20000, 30500, 20500),
            (-500, 0, 0, 20000), (30000, 0, 30500, 20000)]
    shapes = {"Activ": ring + [(1000, 1000, 29000, 19000)], "pSD": ring}
    verdict = lu_b(tmp_path, shapes)
    assert verdict.passed, verdict.line()
    assert verdict.figures["largest_distance_um"] == 10.0


# ----------------------------------------------------------------------
# LU.b layers
# ----------------------------------------------------------------------

def test_cell_without_n_activ_outside_nwell_passes_and_says_so(tmp_path):
    shapes = {"Activ": [(0, 0, 1000, 1000), (50000, 0, 51000, 1000)],
              "NWell": [(49000, -1000, 52000, 2000)], "pSD": [(0, 0, 1000, 1000)]}
    verdict = lu_b(tmp_path, shapes)
    assert verdict.passed, verdict.line()
    assert verdict.figures["largest_distance_um"] == "no N+ Activ outside NWell"
    assert verdict.figures["n_activ_um2"] == 0


def test_n_activ_without_any_tie_fails(tmp_path):
    verdict = lu_b(tmp_path, {"Activ": [(0, 0, 2000, 1000)]})
    assert verdict.problems == ["N+ Activ outside NWell (2.0 um2) and no pSD substrate tie "
                                "in the cell"]


def test_p_activ_in_nwell_is_no_substrate_tie(tmp_path):
    shapes = {"Activ": [(0, 0, 1000, 1000), (3000, 0, 4000, 1000)], "pSD": [(0, 0, 1000, 1000)],
              "NWell": [(-1000, -1000, 2000, 2000)]}
    verdict = lu_b(tmp_path, shapes)
    assert not verdict.passed
    assert "no pSD substrate tie" in verdict.problems[0]


def test_activ_under_pwell_block_is_left_out(tmp_path):
    shapes = tie_and([(30000, 0, 31000, 1000)], **{"PWell:block": [(29000, -1000, 32000, 2000)]})
    verdict = lu_b(tmp_path, shapes)
    assert verdict.passed, verdict.line()
    assert verdict.figures["largest_distance_um"] == "no N+ Activ outside NWell"


def test_channel_under_gatpoly_counts_as_n_activ(tmp_path):
    # far end of the Activ, under the gate, at 20.05 um
    shapes = tie_and([strip(20050)], GatPoly=[(TIE[2] + 19500, 0, TIE[2] + 20050, 1000)])
    assert not lu_b(tmp_path, shapes).passed


# ----------------------------------------------------------------------
# LU.b growth
# ----------------------------------------------------------------------

def test_growth_holds_the_circle_and_stays_within_a_tenth_of_a_nm():
    radius = 20000 * MAGNIFICATION
    points = Growth(db.Region()).disk(20000)
    assert len(points) == CIRCLE_SIDES
    reach = max(math.hypot(x, y) for x, y in points)
    inner = min(abs(ax * by - ay * bx) / math.hypot(bx - ax, by - ay)
                for (ax, ay), (bx, by) in zip(points, points[1:] + points[:1]))
    assert inner >= radius
    assert reach - radius < 0.1 * MAGNIFICATION


# ----------------------------------------------------------------------
# LU.b inputs that cannot be checked
# ----------------------------------------------------------------------

def test_lu_b_without_a_gds_fails(tmp_path):
    with pytest.raises(CheckError, match="no such GDS file"):
        check_lu_b(CELL, tmp_path / "absent.gds")


def test_lu_b_on_a_garbled_gds_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58not a stream")
    with pytest.raises(CheckError):
        check_lu_b(CELL, path)


def test_lu_b_without_activ_fails(tmp_path):
    with pytest.raises(CheckError, match="Activ"):
        lu_b(tmp_path, {"Metal1": [(0, 0, 1000, 1000)]})


@pytest.mark.parametrize("name", ["Activ", "pSD", "NWell", "PWell:block"])
def test_lu_b_without_its_layer_in_the_layer_map_fails(tmp_path, monkeypatch, name):
    path = write_gds(tmp_path / "lu_b.gds", tie_and([strip(10000)]))
    monkeypatch.setattr(tech, "GDS", without(name))
    with pytest.raises(CheckError, match=f"layer map rebar.tech.GDS has no layer {name}"):
        check_lu_b(CELL, path)


def test_lu_b_on_another_top_cell_fails(tmp_path):
    path = write_gds(tmp_path / "lu_b.gds", tie_and([strip(10000)]), top="other")
    with pytest.raises(CheckError, match="is not the cell"):
        check_lu_b(CELL, path)


# ----------------------------------------------------------------------
# Wide-metal drawings, in nm
# ----------------------------------------------------------------------

# rule, layer, space, width and run qualifiers, width of the neighbour
RULES = [(rule.name, rule.layer, tech.um_to_nm(rule.space), tech.um_to_nm(rule.width),
          tech.um_to_nm(rule.run)) for rule in WIDE_RULES]
NEIGHBOUR = {"Metal1": 160, "TopMetal2": 2000}


def line_pair(layer, width, run, space):
    """A line of width over run + 2 um, and a neighbour above it over run."""
    neighbour = NEIGHBOUR.get(layer, 200)
    return {layer: [(0, 0, run + 2000, width),
                    (1000, width + space, 1000 + run, width + space + neighbour)]}


def rule_ids(case):
    return case[0]


def violations(verdict, rule):
    return [problem for problem in verdict.problems if problem.startswith(f"{rule}:")]


# ----------------------------------------------------------------------
# Wide-metal limits
# ----------------------------------------------------------------------

def test_wide_rules_cover_every_layer():
    assert [(rule.name, rule.space, rule.width, rule.run) for rule in WIDE_RULES] == [
        ("M1.e", 0.22, 0.30, 1.0), ("M1.f", 0.60, 10.0, 10.0),
        ("M2.e", 0.24, 0.39, 1.0), ("M2.f", 0.60, 10.0, 10.0),
        ("M3.e", 0.24, 0.39, 1.0), ("M3.f", 0.60, 10.0, 10.0),
        ("M4.e", 0.24, 0.39, 1.0), ("M4.f", 0.60, 10.0, 10.0),
        ("M5.e", 0.24, 0.39, 1.0), ("M5.f", 0.60, 10.0, 10.0),
        ("TM2.bR", 5.0, 5.0, 50.0)]


@pytest.mark.parametrize("case", RULES, ids=rule_ids)
def test_space_at_the_value_passes(tmp_path, case):
    rule, layer, space, width, run = case
    verdict = wide(tmp_path, line_pair(layer, width + 5, run + 5, space))
    assert verdict.passed, verdict.line()
    assert verdict.figures[f"{rule}.wide_parts"] == 1
    assert verdict.figures[f"{rule}.least_space_um"] == space / 1000


@pytest.mark.parametrize("case", RULES, ids=rule_ids)
def test_space_5_nm_under_fails(tmp_path, case):
    rule, layer, space, width, run = case
    verdict = wide(tmp_path, line_pair(layer, width + 5, run + 5, space - 5))
    assert len(verdict.problems) == 1, verdict.line()
    assert violations(verdict, rule), verdict.line()
    assert verdict.figures[f"{rule}.violations"] == 1
    assert f"least {(space - 5) / 1000:g} um" in verdict.problems[0]


@pytest.mark.parametrize("case", RULES, ids=rule_ids)
def test_line_exactly_as_wide_as_the_qualifier_is_not_wide(tmp_path, case):
    rule, layer, space, width, run = case
    verdict = wide(tmp_path, line_pair(layer, width, run + 5, space - 5))
    assert not violations(verdict, rule), verdict.line()
    assert verdict.figures[f"{rule}.wide_parts"] == 0


@pytest.mark.parametrize("case", RULES, ids=rule_ids)
def test_line_5_nm_wider_than_the_qualifier_is_wide(tmp_path, case):
    rule, layer, space, width, run = case
    verdict = wide(tmp_path, line_pair(layer, width + 5, run + 5, space - 5))
    assert violations(verdict, rule), verdict.line()


@pytest.mark.parametrize("case", RULES, ids=rule_ids)
def test_run_exactly_at_the_qualifier_is_not_checked(tmp_path, case):
    rule, layer, space, width, run = case
    verdict = wide(tmp_path, line_pair(layer, width + 5, run, space - 5))
    assert verdict.passed, verdict.line()
    assert verdict.figures[f"{rule}.wide_parts"] == 1


@pytest.mark.parametrize("case", RULES, ids=rule_ids)
def test_run_5_nm_above_the_qualifier_is_checked(tmp_path, case):
    rule, layer, space, width, run = case
    verdict = wide(tmp_path, line_pair(layer, width + 5, run + 5, space - 5))
    assert violations(verdict, rule), verdict.line()


@pytest.mark.parametrize("spaces", [(200, 210), (210, 200)])
def test_least_of_two_spaces_is_reported_either_way(tmp_path, spaces):
    below, above = spaces
    shapes = {"Metal1": [(0, 0, 5000, 400),
                         (1000, 400 + above, 4000, 560 + above),
                         (1000, -below - 160, 4000, -below)]}
    verdict = wide(tmp_path, shapes)
    assert verdict.figures["M1.e.violations"] == 2
    assert verdict.figures["M1.e.least_space_um"] == 0.2
    assert "least 0.2 um" in verdict.problems[0]


@pytest.mark.parametrize("spaces", [(230, 300), (300, 230)])
def test_least_of_two_passing_spaces_is_reported_either_way(tmp_path, spaces):
    below, above = spaces
    shapes = {"Metal1": [(0, 0, 5000, 400),
                         (1000, 400 + above, 4000, 560 + above),
                         (1000, -below - 160, 4000, -below)]}
    verdict = wide(tmp_path, shapes)
    assert verdict.passed, verdict.line()
    assert verdict.figures["M1.e.least_space_um"] == 0.23


@pytest.mark.parametrize("space, passes", [(220, True), (215, False)])
def test_notch_beside_a_wide_arm_of_the_same_polygon_counts(tmp_path, space, passes):
    # a U of one polygon: a wide arm below, a narrow arm above, joined at the left
    shapes = {"Metal1": [(0, 0, 5000, 400), (0, 400 + space, 5000, 560 + space),
                         (0, 0, 160, 560 + space)]}
    verdict = wide(tmp_path, shapes)
    assert verdict.passed is passes, verdict.line()


@pytest.mark.parametrize("length, passes", [(1000, True), (1005, False)])
def test_run_is_taken_along_the_wide_part_only(tmp_path, length, passes):
    # a wide part narrowing to 200 nm, its bottom edge straight on, and a
    # neighbour below the whole line
    shapes = {"Metal1": [(0, 0, length, 400), (length, 0, 5000, 200),
                         (0, -375, 5000, -215)]}
    verdict = wide(tmp_path, shapes)
    assert verdict.passed is passes, verdict.line()


def test_neighbour_on_another_layer_is_not_a_space(tmp_path):
    shapes = {"Metal1": [(0, 0, 5000, 400)], "Metal2": [(1000, 500, 4000, 700)]}
    assert wide(tmp_path, shapes).passed


def test_two_wide_lines_are_checked_against_each_other(tmp_path):
    # the kit's run_drc.py (table metaln) passes this pair under M2.e
    shapes = {"Metal2": [(0, 0, 5000, 400), (0, 635, 5000, 1035)]}
    verdict = wide(tmp_path, shapes)
    assert verdict.figures["M2.e.wide_parts"] == 2
    assert violations(verdict, "M2.e"), verdict.line()


# ----------------------------------------------------------------------
# Wide-metal inputs that cannot be checked
# ----------------------------------------------------------------------

def test_wide_metal_without_a_gds_fails(tmp_path):
    with pytest.raises(CheckError, match="no such GDS file"):
        check_wide_metal(CELL, tmp_path / "absent.gds")


def test_wide_metal_on_a_garbled_gds_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"garbled")
    with pytest.raises(CheckError):
        check_wide_metal(CELL, path)


def test_wide_metal_without_any_metal_fails(tmp_path):
    with pytest.raises(CheckError, match="nothing to measure"):
        wide(tmp_path, {"Activ": [(0, 0, 1000, 1000)]})


def test_wide_metal_with_a_45_degree_edge_fails(tmp_path):
    path = tmp_path / "wide.gds"
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(CELL.name)
    points = [db.Point(*point) for point in ((0, 0), (5000, 0), (5000, 400), (400, 400))]
    cell.shapes(layout.layer(*tech.GDS["Metal1"])).insert(db.Polygon(points))
    layout.write(str(path))
    with pytest.raises(CheckError, match="off 0 and 90 degrees"):
        check_wide_metal(CELL, path)


@pytest.mark.parametrize("name", ["Metal1", "Metal3", "TopMetal2"])
def test_wide_metal_without_its_layer_in_the_layer_map_fails(tmp_path, monkeypatch, name):
    path = write_gds(tmp_path / "wide.gds", {"Metal1": [(0, 0, 5000, 400)]})
    monkeypatch.setattr(tech, "GDS", without(name))
    with pytest.raises(CheckError, match=f"layer map rebar.tech.GDS has no layer {name}"):
        check_wide_metal(CELL, path)


# ----------------------------------------------------------------------
# Grid cases
# ----------------------------------------------------------------------

@pytest.mark.parametrize("spec", load_cases(GRID), ids=lambda spec: spec.name)
@pytest.mark.parametrize("check", [check_lu_b, check_wide_metal], ids=["lu_b", "wide_metal"])
def test_grid_case(check, spec, built):
    verdict = check(spec, built("gds", f"{spec.name}.gds"))
    assert verdict.passed, verdict.line()
