# ----------------------------------------------------------------------
# tests/test_kit_area.py  bbox areas, ratio sense and kit device runs
# ----------------------------------------------------------------------

import shutil
from pathlib import Path

import klayout.db as db
import pytest

from rebar.build import find_case
from rebar.checks.kit_area import (KitAreaError, area_ratio, bbox_area, check_gates, check_parameters,
                                   draw_kit_device, gates, kit_parameters, main, significant)
from rebar.spec import Spec

ROOT = Path(__file__).resolve().parents[1]
GRID = ROOT / "tests" / "cases" / "grid.toml"


def write_gds(path, boxes, dbu=0.001):
    layout = db.Layout()
    layout.dbu = dbu
    top = layout.create_cell("top")
    layer = layout.layer(1, 0)
    for box in boxes:
        top.shapes(layer).insert(db.Box(*box))
    path.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(path))
    return path


# ----------------------------------------------------------------------
# Bounding-box areas
# ----------------------------------------------------------------------

def test_bbox_area_of_two_rectangles(tmp_path):
    # (0, 0; 1, 2) and (3, 0.5; 4.5, 3) in um span 4.5 um by 3 um.
    path = write_gds(tmp_path / "two.gds", [(0, 0, 1000, 2000), (3000, 500, 4500, 3000)])
    area = bbox_area(path)
    assert (area.width, area.height) == (4500, 3000)
    assert area.dbu2 == 13_500_000
    assert area.um2 == pytest.approx(13.5, abs=1e-12)


def test_ratio_is_ours_over_kit(tmp_path):
    big = bbox_area(write_gds(tmp_path / "big.gds", [(0, 0, 4000, 2000)]))
    small = bbox_area(write_gds(tmp_path / "small.gds", [(0, 0, 1000, 2000)]))
    assert area_ratio(big, small) == 4.0
    assert area_ratio(small, big) == 0.25
    assert area_ratio(big, small) * area_ratio(small, big) == 1.0


def test_ratio_across_database_units(tmp_path):
    fine = bbox_area(write_gds(tmp_path / "fine.gds", [(0, 0, 2000, 2000)], dbu=0.001))
    coarse = bbox_area(write_gds(tmp_path / "coarse.gds", [(0, 0, 200, 100)], dbu=0.005))
    assert area_ratio(fine, coarse) == pytest.approx(4.0 / 0.5)


@pytest.mark.parametrize("value, text", [
    (11.5498, "11.5"), (9.5624, "9.56"), (1188.0 / 59.466, "20.0"),
    (2.0617, "2.06"), (9.9961, "10.0"), (1234.5, "1230"), (0.012345, "0.0123"),
])
def test_ratio_has_three_significant_figures(value, text):
    assert significant(value) == text


def test_missing_gds_fails(tmp_path):
    with pytest.raises(KitAreaError, match="no such GDS file"):
        bbox_area(tmp_path / "none.gds")


def test_garbled_gds_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58not a stream at all" * 7)
    with pytest.raises(KitAreaError, match="unreadable GDS"):
        bbox_area(path)


def test_empty_gds_fails(tmp_path):
    path = write_gds(tmp_path / "empty.gds", [])
    with pytest.raises(KitAreaError, match="is empty"):
        bbox_area(path)


# ----------------------------------------------------------------------
# Kit parameters
# ----------------------------------------------------------------------

def test_mos_width_goes_to_the_kit_as_total():
    spec = find_case(GRID, "nmos_pair_w2_l2_interdigitated")
    assert kit_parameters(spec) == {"w": "8.000", "l": "2.000", "nf": "4"}


def test_rppd_and_ring_parameters():
    rppd = Spec("res_single", "unit_array", "rppd", 1.0, 5.0, ratio=(1,), dummies=0)
    assert kit_parameters(rppd) == {"w": "1.000", "l": "5.000", "b": "0"}
    assert kit_parameters(find_case(GRID, "nmos_guard_ring")) is None


def test_kit_check_that_changes_a_parameter_fails(tmp_path):
    spec = find_case(GRID, "nmos_pair_w4_l1")
    check_parameters(spec, "KIT_AREA PARAMETERS w 4.0 l 1.0 nf 2", tmp_path / "log")
    with pytest.raises(KitAreaError, match="drew w = 8.0, not 4000"):
        check_parameters(spec, "KIT_AREA PARAMETERS w 8.0 l 1.0 nf 2", tmp_path / "log")
    with pytest.raises(KitAreaError, match="drew nf = 1"):
        check_parameters(spec, "KIT_AREA PARAMETERS w 4.0 l 1.0 nf 1", tmp_path / "log")


def test_kit_device_with_other_fingers_fails(tmp_path):
    # One channel of W 8 um where the spec asks for two of 4 um.
    path = write_gds(tmp_path / "wide.gds", [(0, 0, 3000, 8000)])
    layout = db.Layout()
    layout.read(str(path))
    layout.top_cell().shapes(layout.layer(5, 0)).insert(db.Box(1000, -500, 2000, 8500))
    layout.write(str(path))
    assert gates(path) == [(1000, 8000)]
    with pytest.raises(KitAreaError, match="not 2 of"):
        check_gates(find_case(GRID, "nmos_pair_w4_l1"), path)


def test_gates_without_gatpoly_fail(tmp_path):
    path = write_gds(tmp_path / "bare.gds", [(0, 0, 4000, 1000)])
    with pytest.raises(KitAreaError, match="layer GatPoly"):
        gates(path)


# ----------------------------------------------------------------------
# Command line without Magic
# ----------------------------------------------------------------------

RING_CASE = """\
[[case]]
name   = "nmos_guard_ring"
kind   = "guard_ring"
device = "sg13_hv_nmos"
w      = 5.0
l      = 3.0
"""

SINGLE_CASE = """\
[[case]]
name    = "nmos_single"
kind    = "unit_array"
device  = "sg13_hv_nmos"
w       = 2.0
l       = 0.5
fingers = 2
ratio   = [1]
dummies = 0
"""


def test_guard_ring_reports_no_device(tmp_path, capsys):
    cases = tmp_path / "cases.toml"
    cases.write_text(RING_CASE)
    write_gds(tmp_path / "build" / "gds" / "nmos_guard_ring.gds", [(0, 0, 6000, 4000)])
    assert main([str(cases), "--root", str(tmp_path)]) == 0
    row = capsys.readouterr().out.splitlines()[1].split("  ")
    cells = [cell.strip() for cell in row if cell.strip()]
    assert cells == ["nmos_guard_ring", "guard_ring", "sg13_hv_nmos", "24.000",
                     "no device", "no device"]


def test_missing_cell_gds_fails_the_command(tmp_path, capsys):
    cases = tmp_path / "cases.toml"
    cases.write_text(RING_CASE)
    assert main([str(cases), "--root", str(tmp_path)]) != 0
    captured = capsys.readouterr()
    assert "no such GDS file" in captured.err
    assert "nmos_guard_ring" in captured.out and "failed" in captured.out
    assert " 0.000" not in captured.out


# ----------------------------------------------------------------------
# Magic runs
# ----------------------------------------------------------------------

def test_missing_magic_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(KitAreaError, match="magic is not on PATH"):
        draw_kit_device(find_case(GRID, "nmos_pair_w4_l1"), tmp_path)


def test_missing_magic_fails_the_command(tmp_path, monkeypatch, capsys):
    cases = tmp_path / "cases.toml"
    cases.write_text(SINGLE_CASE)
    write_gds(tmp_path / "build" / "gds" / "nmos_single.gds", [(0, 0, 1000, 1000)])
    monkeypatch.setenv("PATH", str(tmp_path))
    assert main([str(cases), "--root", str(tmp_path)]) != 0
    assert "not on PATH" in capsys.readouterr().err


def test_kit_device_has_the_spec_fingers(tmp_path):
    # One real run of the kit generator, well under a second.
    assert shutil.which("magic"), "magic must be on PATH for the kit generator run"
    spec = find_case(GRID, "nmos_pair_w4_l1")
    gds = draw_kit_device(spec, tmp_path)
    assert gds == tmp_path / "build" / "kit_area" / spec.name / f"{spec.name}_kit.gds"
    assert gates(gds) == [(1000, 4000), (1000, 4000)]
    assert bbox_area(gds).dbu2 > 0
