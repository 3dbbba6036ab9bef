# ----------------------------------------------------------------------
# tests/test_ring.py  guard ring closure check
# ----------------------------------------------------------------------

import shutil
import subprocess
from pathlib import Path

import klayout.db as db
import pytest

from rebar.build import load_cases
from rebar.checks.gds import CheckError, load
from rebar.checks.ring import check_ring_closure, has_ring
from rebar.spec import Spec
from rebar.tech import GDS

ROOT  = Path(__file__).resolve().parents[1]
GRID  = ROOT / "tests" / "cases" / "grid.toml"
FAULT = ROOT / "tests" / "faults" / "ring_segment_deleted.patch"

NMOS  = Spec(name="ring_nmos", kind="simple_mirror", device="sg13_hv_nmos",
             w=2.0, l=1.0, fingers=2, ratio=(1, 1), ring=True)
PMOS  = Spec(name="ring_pmos", kind="diff_pair", device="sg13_hv_pmos",
             w=3.0, l=1.0, fingers=2, ratio=(1, 1), ring=True)
RPPD  = Spec(name="ring_rppd", kind="unit_array", device="rppd",
             w=1.0, l=2.0, ratio=(1, 1), ring=True)
ALONE = Spec(name="ring_alone", kind="guard_ring", device="sg13_hv_nmos", w=5.0, l=3.0)
PLAIN = Spec(name="ring_plain", kind="simple_mirror", device="sg13_hv_nmos",
             w=2.0, l=1.0, fingers=2, ratio=(1, 1))

# ----------------------------------------------------------------------
# Drawn test rings, in nm
# ----------------------------------------------------------------------

# hole of 10 um by 6 um, sides 360 nm wide
HOLE_X, HOLE_Y, SIDE = 10000, 6000, 360

SIDES = {
    "bottom": (-SIDE, -SIDE, HOLE_X + SIDE, 0),
    "top":    (-SIDE, HOLE_Y, HOLE_X + SIDE, HOLE_Y + SIDE),
    "left":   (-SIDE, 0, 0, HOLE_Y),
    "right":  (HOLE_X, 0, HOLE_X + SIDE, HOLE_Y),
}

MOS_DEVICES = {
    "Activ":   [(2000, 2000, 4000, 4000), (6000, 2000, 8000, 4000)],
    "GatPoly": [(2800, 1800, 3200, 4200), (6800, 1800, 7200, 4200)],
}


def ring(skip=(), right=None):
    """The four sides, without those named in skip, the right one replaced if given."""
    sides = dict(SIDES)
    if right is not None:
        sides["right"] = right
    return [box for name, box in sides.items() if name not in skip]


def nmos_shapes(**changes):
    shapes = {"Activ": ring() + MOS_DEVICES["Activ"], "GatPoly": list(MOS_DEVICES["GatPoly"]),
              "pSD": ring(), "Metal1": ring()}
    shapes.update(changes)
    return shapes


def write_gds(path, shapes, top):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(top)
    for name, boxes in shapes.items():
        index = layout.layer(*GDS[name])
        for box in boxes:
            cell.shapes(index).insert(db.Box(*box))
    layout.write(str(path))
    return path


def check(tmp_path, spec, shapes, top=None):
    path = write_gds(tmp_path / f"{spec.name}.gds", shapes, top or spec.name)
    return check_ring_closure(spec, path)


# ----------------------------------------------------------------------
# Closed rings
# ----------------------------------------------------------------------

def test_closed_p_ring_around_nmos_passes(tmp_path):
    verdict = check(tmp_path, NMOS, nmos_shapes())
    assert verdict.passed, verdict.line()
    assert verdict.line() == "PASS  ring_closure   ring_nmos"
    assert verdict.figures["tap_polygons"] == 1 and verdict.figures["tap_holes"] == 1
    assert verdict.figures["device_activ"] == 2


def test_closed_n_ring_in_nwell_around_pmos_passes(tmp_path):
    shapes = {"NWell": [(-2000, -2000, HOLE_X + 2000, HOLE_Y + 2000)],
              "Activ": ring() + MOS_DEVICES["Activ"], "GatPoly": MOS_DEVICES["GatPoly"],
              "pSD": [(1500, 1500, 8500, 4500)], "Metal1": ring()}
    verdict = check(tmp_path, PMOS, shapes)
    assert verdict.passed, verdict.line()


def test_closed_ring_around_rppd_bodies_passes(tmp_path):
    shapes = {"Activ": ring(), "pSD": ring() + [(1000, 500, 9000, 5500)], "Metal1": ring(),
              "GatPoly": [(2000, 1000, 3000, 5000), (6000, 1000, 7000, 5000)],
              "SalBlock": [(1800, 2000, 3200, 4000), (5800, 2000, 7200, 4000)]}
    verdict = check(tmp_path, RPPD, shapes)
    assert verdict.passed, verdict.line()
    assert verdict.figures["resistor_bodies"] == 2


def test_standalone_guard_ring_needs_no_gate_layer(tmp_path):
    verdict = check(tmp_path, ALONE, {"Activ": ring(), "pSD": ring(), "Metal1": ring()})
    assert verdict.passed, verdict.line()


def test_abutting_sides_pass(tmp_path):
    # just inside the gap limit: the right side meets the bottom one at 0 nm
    shapes = nmos_shapes(Activ=ring(right=(HOLE_X, 0, HOLE_X + SIDE, HOLE_Y))
                         + MOS_DEVICES["Activ"])
    assert check(tmp_path, NMOS, shapes).passed


def test_checks_a_loaded_gds_too(tmp_path):
    path = write_gds(tmp_path / "ring_nmos.gds", nmos_shapes(), "ring_nmos")
    assert check_ring_closure(NMOS, load(path)).passed


# ----------------------------------------------------------------------
# Open rings
# ----------------------------------------------------------------------

def test_missing_segment_fails(tmp_path):
    shapes = nmos_shapes(Activ=ring(skip=["right"]) + MOS_DEVICES["Activ"],
                         Metal1=ring(skip=["right"]))
    verdict = check(tmp_path, NMOS, shapes)
    assert not verdict.passed
    assert verdict.problems == ["ring tap Activ is not closed: 1 polygon with 0 holes",
                                "ring Metal1 is not closed: 1 polygon with 0 holes"]
    assert "FAIL  ring_closure   ring_nmos: ring tap Activ is not closed" in verdict.line()


@pytest.mark.parametrize("gap", [5, 1])
def test_gap_in_tap_activ_fails(tmp_path, gap):
    shapes = nmos_shapes(Activ=ring(right=(HOLE_X, gap, HOLE_X + SIDE, HOLE_Y))
                         + MOS_DEVICES["Activ"])
    verdict = check(tmp_path, NMOS, shapes)
    assert verdict.problems == ["ring tap Activ is not closed: 1 polygon with 0 holes"]


def test_gap_in_metal1_fails(tmp_path):
    shapes = nmos_shapes(Metal1=ring(right=(HOLE_X, 5, HOLE_X + SIDE, HOLE_Y)))
    verdict = check(tmp_path, NMOS, shapes)
    assert verdict.problems == ["ring Metal1 is not closed: 1 polygon with 0 holes"]


def test_metal1_with_a_side_missing_fails(tmp_path):
    verdict = check(tmp_path, NMOS, nmos_shapes(Metal1=ring(skip=["left"])))
    assert verdict.problems == ["ring Metal1 is not closed: 1 polygon with 0 holes"]


def test_no_metal1_over_the_tap_fails(tmp_path):
    verdict = check(tmp_path, NMOS, nmos_shapes(Metal1=[(2000, 4500, 8000, 4800)]))
    assert verdict.problems == ["ring Metal1 is not closed: 0 polygons with 0 holes"]


def test_two_segments_missing_fail(tmp_path):
    shapes = nmos_shapes(Activ=ring(skip=["left", "right"]) + MOS_DEVICES["Activ"])
    verdict = check(tmp_path, NMOS, shapes)
    assert "ring tap Activ is not closed: 2 polygons with 0 holes" in verdict.problems


def test_cross_bar_making_two_holes_fails(tmp_path):
    bar = (5000, 0, 5360, HOLE_Y)
    shapes = nmos_shapes(Activ=ring() + [bar] + MOS_DEVICES["Activ"])
    verdict = check(tmp_path, NMOS, shapes)
    assert verdict.problems == ["ring tap Activ is not closed: 1 polygon with 2 holes"]


def test_stray_tap_outside_the_ring_fails(tmp_path):
    shapes = nmos_shapes(Activ=ring() + [(12000, 0, 13000, 1000)] + MOS_DEVICES["Activ"])
    verdict = check(tmp_path, NMOS, shapes)
    assert verdict.problems == ["ring tap Activ is not closed: 2 polygons with 1 hole"]


# ----------------------------------------------------------------------
# Devices and the hole
# ----------------------------------------------------------------------

@pytest.mark.parametrize("x0", [-4000, HOLE_X + 2000], ids=["left", "right"])
def test_device_activ_outside_the_hole_fails(tmp_path, x0):
    shapes = nmos_shapes(Activ=ring() + MOS_DEVICES["Activ"] + [(x0, 2000, x0 + 2000, 4000)],
                         GatPoly=MOS_DEVICES["GatPoly"] + [(x0 + 800, 1800, x0 + 1200, 4200)])
    verdict = check(tmp_path, NMOS, shapes)
    assert verdict.problems == ["device Activ outside the ring's hole: 1 of 3"]


def test_device_activ_5nm_from_the_ring_passes(tmp_path):
    shapes = nmos_shapes(Activ=ring() + [(5, 2000, 2000, 4000)],
                         GatPoly=[(800, 1800, 1200, 4200)])
    assert check(tmp_path, NMOS, shapes).passed


def test_device_activ_touching_the_ring_fails(tmp_path):
    # The device's Activ merges with the ring, so the ring carries a gate.
    shapes = nmos_shapes(Activ=ring() + [(0, 2000, 2000, 4000)],
                         GatPoly=[(800, 1800, 1200, 4200)])
    verdict = check(tmp_path, NMOS, shapes)
    assert "ring tap Activ is not closed: 0 polygons with 0 holes" in verdict.problems


def rppd_shapes(bodies):
    return {"Activ": ring(), "Metal1": ring(), "GatPoly": list(bodies),
            "SalBlock": [(x0, y0 + 500, x1, y1 - 500) for x0, y0, x1, y1 in bodies]}


def test_rppd_body_5nm_from_the_ring_passes(tmp_path):
    verdict = check(tmp_path, RPPD, rppd_shapes([(5, 1000, 1005, 5000)]))
    assert verdict.passed, verdict.line()


def test_rppd_body_5nm_into_the_ring_fails(tmp_path):
    # GatPoly over the tap makes the ring a gate, so no tap is left.
    verdict = check(tmp_path, RPPD, rppd_shapes([(-5, 1000, 995, 5000)]))
    assert "ring tap Activ is not closed: 0 polygons with 0 holes" in verdict.problems


@pytest.mark.parametrize("order", ["inside_first", "outside_first"])
def test_rppd_body_outside_the_hole_fails(tmp_path, order):
    inside, outside = (2000, 1000, 3000, 5000), (HOLE_X + 1000, 1000, HOLE_X + 2000, 5000)
    bodies = [inside, outside] if order == "inside_first" else [outside, inside]
    verdict = check(tmp_path, RPPD, rppd_shapes(bodies))
    assert verdict.problems == ["resistor bodies outside the ring's hole: 1 of 2"]


def test_ringed_cell_without_devices_fails(tmp_path):
    shapes = nmos_shapes(Activ=ring(), GatPoly=[(2000, 2000, 3000, 3000)])
    verdict = check(tmp_path, NMOS, shapes)
    assert verdict.problems == ["no device Activ found in the cell"]


def test_rppd_ring_without_bodies_fails(tmp_path):
    shapes = rppd_shapes([(2000, 1000, 3000, 5000)])
    shapes["SalBlock"] = [(12000, 0, 13000, 1000)]
    verdict = check(tmp_path, RPPD, shapes)
    assert verdict.problems == ["no rppd body (GatPoly and SalBlock) found in the cell"]


# ----------------------------------------------------------------------
# Inputs that stop the check
# ----------------------------------------------------------------------

def test_missing_gds_fails(tmp_path):
    with pytest.raises(CheckError, match="no such GDS file"):
        check_ring_closure(NMOS, tmp_path / "ring_nmos.gds")


@pytest.mark.parametrize("content", [b"", b"not a GDS stream at all" * 8],
                         ids=["empty", "garbled"])
def test_garbled_gds_fails(tmp_path, content):
    path = tmp_path / "ring_nmos.gds"
    path.write_bytes(content)
    with pytest.raises(CheckError):
        check_ring_closure(NMOS, path)


def test_truncated_gds_fails(tmp_path):
    path = write_gds(tmp_path / "ring_nmos.gds", nmos_shapes(), "ring_nmos")
    path.write_bytes(path.read_bytes()[:200])
    with pytest.raises(CheckError):
        check_ring_closure(NMOS, path)


@pytest.mark.parametrize("spec, layer", [(NMOS, "Activ"), (NMOS, "Metal1"), (NMOS, "GatPoly"),
                                         (RPPD, "SalBlock"), (ALONE, "Metal1")],
                         ids=lambda value: getattr(value, "name", value))
def test_missing_layer_fails(tmp_path, spec, layer):
    shapes = nmos_shapes() if spec is NMOS else rppd_shapes([(2000, 1000, 3000, 5000)])
    if spec is ALONE:
        shapes = {"Activ": ring(), "Metal1": ring()}
    del shapes[layer]
    with pytest.raises(CheckError, match=f"layer {layer} "):
        check(tmp_path, spec, shapes)


def test_other_top_cell_fails(tmp_path):
    with pytest.raises(CheckError, match="is not the cell ring_nmos"):
        check(tmp_path, NMOS, nmos_shapes(), top="ring_other")


def test_spec_without_a_ring_cannot_be_checked(tmp_path):
    with pytest.raises(CheckError, match="has no ring"):
        check(tmp_path, PLAIN, nmos_shapes())


def test_has_ring():
    assert [has_ring(spec) for spec in (NMOS, PMOS, RPPD, ALONE, PLAIN)] \
        == [True, True, True, True, False]


# ----------------------------------------------------------------------
# Planted fault and grid
# ----------------------------------------------------------------------

def test_fault_patch_says_what_it_is_and_applies(tmp_path):
    text = FAULT.read_text()
    assert text.splitlines()[0].startswith("Deliberate test bug")
    tool = shutil.which("patch")
    if tool is None:
        pytest.fail("patch is not on PATH, so the planted fault cannot be tried")
    (tmp_path / "rebar" / "layout").mkdir(parents=True)
    shutil.copy(ROOT / "rebar" / "layout" / "mos.py", tmp_path / "rebar" / "layout" / "mos.py")
    done = subprocess.run([tool, "-p1", "--dry-run", "-i", str(FAULT)], cwd=tmp_path,
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr


RINGED = [spec for spec in load_cases(GRID) if has_ring(spec)]


def test_grid_has_ringed_cases():
    assert [spec.name for spec in RINGED] == [
        "nmos_mirror_1x1_ring", "pmos_pair_w3_l1_ring", "nmos_guard_ring",
        "pmos_guard_ring", "rppd_array_1x1_ring", "rsil_array_1x1_ring"]


@pytest.mark.parametrize("spec", RINGED, ids=lambda spec: spec.name)
def test_grid_ring_is_closed(spec, built):
    verdict = check_ring_closure(spec, built("gds", f"{spec.name}.gds"))
    assert verdict.passed, verdict.line()
