# ----------------------------------------------------------------------
# tests/test_size.py  drawn device sizes against the spec
# ----------------------------------------------------------------------

import dataclasses
from pathlib import Path

import pytest

from rebar.build import load_cases, run_magic, write_tcl
from rebar.checks.gds import CheckError
from rebar.checks.size import check_device_size
from rebar.spec import Spec

ROOT = Path(__file__).resolve().parents[1]
GRID = ROOT / "tests" / "cases" / "grid.toml"

PAIR = Spec(name="pair", kind="diff_pair", device="sg13_hv_nmos", w=1.0, l=1.0,
            fingers=2, ratio=(1, 1))
ARRAY = Spec(name="array", kind="unit_array", device="rppd", w=1.0, l=2.0, ratio=(1, 1))


def drawn(tmp_path, spec):
    """GDS of a spec drawn by the generator and Magic in a folder of its own."""
    write_tcl(spec, tmp_path)
    _, gds = run_magic(spec.name, tmp_path)
    return gds


# ----------------------------------------------------------------------
# Grid
# ----------------------------------------------------------------------

@pytest.mark.parametrize("spec", [spec for spec in load_cases(GRID) if spec.kind != "guard_ring"],
                         ids=lambda spec: spec.name)
def test_grid_case_has_the_spec_sizes(spec, built):
    verdict = check_device_size(spec, built("gds", f"{spec.name}.gds"))
    assert verdict.passed, verdict.line()


# ----------------------------------------------------------------------
# MOS
# ----------------------------------------------------------------------

def test_half_units_pass(tmp_path):
    verdict = check_device_size(PAIR, drawn(tmp_path, PAIR))
    assert verdict.passed, verdict.line()
    assert verdict.figures["MA.w_nm"] == verdict.figures["MA.w_nm_expected"] == 2000


def test_device_drawn_with_twice_its_w_fails(tmp_path):
    # Units of two full fingers, as the row drew before it split units.
    gds = drawn(tmp_path, dataclasses.replace(PAIR, fingers=4))
    verdict = check_device_size(PAIR, gds)
    assert not verdict.passed
    assert verdict.figures["MA.w_nm"] == 4000 and verdict.figures["MB.w_nm"] == 4000
    assert verdict.figures["MA.w_nm_expected"] == 2000


@pytest.mark.parametrize("drawn_w, spec_w", [(1.0, 1.005), (1.005, 1.0)])
def test_width_one_grid_step_off_fails_either_way(tmp_path, drawn_w, spec_w):
    gds = drawn(tmp_path, dataclasses.replace(PAIR, w=drawn_w))
    verdict = check_device_size(dataclasses.replace(PAIR, w=spec_w), gds)
    assert not verdict.passed
    assert any("gate width" in problem for problem in verdict.problems)


@pytest.mark.parametrize("drawn_l, spec_l", [(1.0, 1.005), (1.005, 1.0)])
def test_length_one_grid_step_off_fails_either_way(tmp_path, drawn_l, spec_l):
    gds = drawn(tmp_path, dataclasses.replace(PAIR, l=drawn_l))
    verdict = check_device_size(dataclasses.replace(PAIR, l=spec_l), gds)
    assert not verdict.passed
    assert any("long, the spec's l" in problem for problem in verdict.problems)
    assert verdict.figures["MA.w_nm"] == verdict.figures["MA.w_nm_expected"]


# ----------------------------------------------------------------------
# rppd
# ----------------------------------------------------------------------

def test_rppd_half_lengths_pass(tmp_path):
    verdict = check_device_size(ARRAY, drawn(tmp_path, ARRAY))
    assert verdict.passed, verdict.line()
    assert verdict.figures["RA.squares"] == verdict.figures["RA.squares_expected"] == "2"


def test_rppd_group_of_twice_its_squares_fails(tmp_path):
    gds = drawn(tmp_path, dataclasses.replace(ARRAY, l=4.0))
    verdict = check_device_size(ARRAY, gds)
    assert not verdict.passed
    assert verdict.figures["RA.squares"] == "4"


def test_rppd_of_the_right_squares_but_wrong_width_fails(tmp_path):
    gds = drawn(tmp_path, ARRAY)
    verdict = check_device_size(dataclasses.replace(ARRAY, w=2.0, l=4.0), gds)
    assert not verdict.passed
    assert verdict.figures["RA.squares"] == verdict.figures["RA.squares_expected"]
    assert any("wide, the spec's w" in problem for problem in verdict.problems)


# ----------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------

def test_missing_gds_fails(tmp_path):
    with pytest.raises(CheckError, match="no such GDS"):
        check_device_size(PAIR, tmp_path / "pair.gds")


def test_guard_ring_has_no_size():
    ring = Spec(name="ring", kind="guard_ring", device="sg13_hv_nmos", w=5.0, l=3.0)
    with pytest.raises(CheckError, match="no device"):
        check_device_size(ring, "unused.gds")


def test_cell_of_another_spec_finds_no_device(tmp_path):
    gds = drawn(tmp_path, dataclasses.replace(PAIR, kind="simple_mirror"))
    verdict = check_device_size(PAIR, gds)
    assert not verdict.passed
