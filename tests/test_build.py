# ----------------------------------------------------------------------
# tests/test_build.py  case loading, Magic runs and view sizes
# ----------------------------------------------------------------------

import subprocess
import sys
import tomllib
from fractions import Fraction
from pathlib import Path

import pytest

from rebar.build import BuildError, find_case, load_cases, run_magic, write_tcl, write_views
from rebar.spec import LETTERS, RESISTORS, VIEW_LIMIT_BYTES as LIMIT
from rebar.views.spice import read_subckt

ROOT = Path(__file__).resolve().parents[1]
GRID = ROOT / "tests" / "cases" / "grid.toml"
BIAS = ROOT / "tests" / "cases" / "bias.toml"


def grid():
    return load_cases(GRID)


# ----------------------------------------------------------------------
# Cases
# ----------------------------------------------------------------------

def test_grid_has_the_required_cases():
    specs = grid()
    assert len(specs) >= 6
    mirrors = {(s.device, s.ratio) for s in specs if s.kind == "simple_mirror"}
    assert {("sg13_hv_nmos", (1, 1)), ("sg13_hv_nmos", (1, 4)),
            ("sg13_hv_pmos", (1, 1)), ("sg13_hv_pmos", (1, 2))} <= mirrors
    pairs = {(s.w, s.l) for s in specs if s.kind == "diff_pair" and s.device == "sg13_hv_nmos"}
    assert len(pairs) >= 2


def test_signoff_lists_every_case():
    config = tomllib.loads((ROOT / "signoff" / "primitives.toml").read_text())
    cases = load_cases(ROOT / "tests" / "cases")
    assert sorted(config["library"]["cells"]) == sorted(spec.name for spec in cases)


def test_bad_case_writes_nothing(tmp_path):
    cases = tmp_path / "cases.toml"
    cases.write_text('[[case]]\nname = "bad"\nkind = "simple_mirror"\n'
                     'device = "sg13_hv_nmos"\nw = 2.0\nl = 0.445\n')
    with pytest.raises(BuildError, match="l = 0.445"):
        for spec in load_cases(cases):
            write_tcl(spec, tmp_path)
    assert sorted(p.name for p in tmp_path.rglob("*")) == ["cases.toml"]


@pytest.mark.parametrize("text, message", [
    ("", "no \\[\\[case\\]\\]"),
    ("[[case]\nname = 1", "cases.toml"),
    ('[[case]]\nname = "a"\nkind = "simple_mirror"\ndevice = "sg13_hv_nmos"\nw = 1.0\nl = 1.0\n'
     '[[case]]\nname = "a"\nkind = "simple_mirror"\ndevice = "sg13_hv_nmos"\nw = 1.0\nl = 1.0\n',
     "used twice"),
])
def test_garbled_case_file_fails(tmp_path, text, message):
    cases = tmp_path / "cases.toml"
    cases.write_text(text)
    with pytest.raises(BuildError, match=message):
        load_cases(cases)


def test_missing_case_file_and_name_fail(tmp_path):
    with pytest.raises(BuildError, match="no such case file"):
        load_cases(tmp_path / "none.toml")
    with pytest.raises(BuildError, match="no case named"):
        find_case(GRID, "nokit_cell")


# The Makefile lists the cells with the system python3 before the virtual
# environment exists, so this command must need only the standard library.
def test_cell_list_needs_only_the_standard_library():
    probe = ("import sys\n"
             "before = set(sys.modules)\n"
             "from rebar.cli import main\n"
             f"main(['cells', {str(GRID)!r}])\n"
             "print(' '.join(sorted({name.split('.')[0] for name in set(sys.modules) - before})))\n")
    result = subprocess.run([sys.executable, "-c", probe], cwd=ROOT, capture_output=True,
                            text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    *names, imported = result.stdout.splitlines()
    assert names == [spec.name for spec in grid()]
    outside = set(imported.split()) - set(sys.stdlib_module_names) - {"rebar"}
    assert not outside, f"python -m rebar cells imports {sorted(outside)}"


def test_make_stops_on_a_bad_case_file(tmp_path):
    cases = tmp_path / "cases.toml"
    cases.write_text("[[case]\nname = 1")
    result = subprocess.run(["make", "-n", "cells", f"CASES={cases}"], cwd=ROOT,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert "the cell list is unknown" in result.stderr


# ----------------------------------------------------------------------
# Magic runs
# ----------------------------------------------------------------------

def test_missing_magic_fails(tmp_path, monkeypatch):
    write_tcl(grid()[0], tmp_path)
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(BuildError, match="not on PATH"):
        run_magic(grid()[0].name, tmp_path)


def test_magic_run_that_writes_no_mag_fails(tmp_path):
    tcl = tmp_path / "build" / "tcl" / "empty.tcl"
    tcl.parent.mkdir(parents=True)
    tcl.write_text('puts "REBAR DONE"\nquit -noprompt\n')
    with pytest.raises(BuildError, match="wrote no"):
        run_magic("empty", tmp_path)


def test_magic_error_stops_the_build(tmp_path):
    spec = grid()[0]
    path = write_tcl(spec, tmp_path)
    path.write_text(path.read_text().replace("paint metal2", "paint nolayer", 1))
    with pytest.raises(BuildError, match="stopped"):
        run_magic(spec.name, tmp_path)


def test_magic_draws_a_cell(tmp_path):
    spec = find_case(GRID, "nmos_pair_w1p5_l0p45")
    write_tcl(spec, tmp_path)
    mag, gds = run_magic(spec.name, tmp_path)
    assert "use nmos_pair_w1p5_l0p45_unit" in mag.read_text()
    assert gds.stat().st_size > 0


# ----------------------------------------------------------------------
# Views
# ----------------------------------------------------------------------

@pytest.mark.parametrize("spec", grid(), ids=lambda spec: spec.name)
def test_spice_view_has_the_spec_sizes(spec):
    cell, ports, devices = read_subckt(ROOT / "cells" / f"{spec.name}.spice")
    assert cell == spec.name
    if spec.kind == "guard_ring":
        assert (list(ports), list(devices)) == (["tie"], [])
        return
    assert devices

    # totals of each device, whatever its units are split into
    totals = {}
    for device in devices:
        params = dict(device.params)
        assert device.model == spec.device
        family = device.name.rstrip("0123456789")
        if spec.device in RESISTORS:
            assert params["w"] == pytest.approx(spec.w, abs=1e-9)
            assert params["b"] == 0
            totals[family] = totals.get(family, 0) + Fraction(round(params["l"] * 1000),
                                                              round(params["w"] * 1000))
        else:
            assert params["l"] == pytest.approx(spec.l, abs=1e-9)
            assert params["w"] == pytest.approx(params["ng"] * spec.drawn_unit()[0] / 1000)
            totals[family] = totals.get(family, 0) + round(params["w"] * 1000)

    for family, total in totals.items():
        units = spec.ratio[LETTERS.index(family[-1])]
        if spec.device in RESISTORS:
            assert total == units * Fraction(spec.l_nm, spec.w_nm), family
        else:
            assert total == units * spec.fingers * spec.w_nm, family


@pytest.mark.parametrize("spec", grid() + load_cases(BIAS), ids=lambda spec: spec.name)
def test_committed_views_equal_fresh_ones(spec, tmp_path):
    for fresh in write_views(spec, tmp_path):
        committed = ROOT / "cells" / fresh.name
        assert committed.read_text() == fresh.read_text(), f"{committed} is stale"


# The largest case of each kind, which takes in the largest of the grid, is
# found in the test body, so that collection never reads build/.
@pytest.mark.parametrize("kind", sorted({spec.kind for spec in grid()}))
def test_every_view_of_the_largest_case_is_under_50_kb(kind, built):
    sizes = {spec.name: built("gds", f"{spec.name}.gds").stat().st_size
             for spec in grid() if spec.kind == kind}
    largest = max(sizes, key=sizes.get)
    files = [
        built("tcl", f"{largest}.tcl"),
        built("gds", f"{largest}.gds"),
        built("mag", f"{largest}.mag"),
        *sorted((ROOT / "build" / "mag").glob(f"{largest}_*.mag")),
        ROOT / "cells" / f"{largest}.spice",
        ROOT / "cells" / f"{largest}.sym",
    ]
    for path in files:
        assert path.stat().st_size < LIMIT, f"{path} is {path.stat().st_size} bytes"


# The pmos mirror of the bias, 21 units of six fingers in each of two rows,
# writes its layout views flat above the unit cells.
OVER_LIMIT = {"bias_pmos_mirror"}


@pytest.mark.parametrize("name", [
    pytest.param(spec.name, marks=pytest.mark.xfail(
        strict=True, reason="listed in signoff/pending as rebar:views:size:bias_pmos_mirror"))
    if spec.name in OVER_LIMIT else spec.name
    for spec in load_cases(BIAS)])
def test_every_layout_view_of_the_bias_cells_is_under_50_kb(name, built):
    files = [built("tcl", f"{name}.tcl"), built("gds", f"{name}.gds"), built("mag", f"{name}.mag"),
             *sorted((ROOT / "build" / "mag").glob(f"{name}_*.mag"))]
    for path in files:
        assert path.stat().st_size < LIMIT, f"{path} is {path.stat().st_size} bytes"


def test_every_committed_file_is_under_50_kb():
    for path in (ROOT / "cells").iterdir():
        assert path.stat().st_size < LIMIT, path


def test_missing_build_names_the_make_target(built):
    with pytest.raises(pytest.fail.Exception, match="build/gds/nokit.gds is missing; run make cells"):
        built("gds", "nokit.gds")


def test_case_folder_reads_every_file_in_name_order(tmp_path):
    case = 'name = "{}"\nkind = "unit_array"\ndevice = "sg13_hv_nmos"\nw = 1.0\nl = 1.0\nratio = [1]\n'
    (tmp_path / "b.toml").write_text("[[case]]\n" + case.format("second"))
    (tmp_path / "a.toml").write_text("[[case]]\n" + case.format("first"))
    assert [spec.name for spec in load_cases(tmp_path)] == ["first", "second"]
    (tmp_path / "c.toml").write_text("[[case]]\n" + case.format("first"))
    with pytest.raises(BuildError, match="first is used twice"):
        load_cases(tmp_path)


def test_empty_case_folder_fails(tmp_path):
    with pytest.raises(BuildError, match="holds no case file"):
        load_cases(tmp_path)
