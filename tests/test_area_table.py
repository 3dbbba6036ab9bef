# ----------------------------------------------------------------------
# tests/test_area_table.py  datasheet area tables against the run
# ----------------------------------------------------------------------

import json
from pathlib import Path

import pytest

from rebar.checks import area_table
from rebar.checks.area_table import (
    TABLES,
    AreaTableError,
    begin_marker,
    differences,
    end_marker,
    fill,
    layout_text,
    read_areas,
    rows,
)
from rebar.checks.kit_area import KitAreaError
from rebar.spec import Spec

ROOT = Path(__file__).resolve().parents[1]
GRID, BIAS = TABLES

GRID_CASES = """\
[[case]]
name    = "mirror"
kind    = "simple_mirror"
device  = "sg13_hv_nmos"
w       = 2.0
l       = 1.0
fingers = 2
ratio   = [1, 4]

[[case]]
name    = "ring"
kind    = "guard_ring"
device  = "sg13_hv_pmos"
w       = 5.0
l       = 3.0
"""

BIAS_CASES = """\
[[case]]
name    = "diode"
kind    = "unit_array"
device  = "sg13_hv_pmos"
w       = 5.27
l       = 4.0
ratio   = [1]

[[case]]
name    = "core_rppd"
kind    = "unit_array"
device  = "rppd"
w       = 2.0
l       = 13.685
ratio   = [2]
"""

AREAS = {"mirror": 131.1693, "ring": 44.1584, "diode": 69.8152, "core_rppd": 199.652}
KIT = {"mirror": 9.864, "ring": None}

DOC = f"""\
4. Grid of cases

The grid cases are listed below.

{begin_marker(GRID)}
{end_marker(GRID)}

The bias cells are listed below.

{begin_marker(BIAS)}
{end_marker(BIAS)}

5. Layout checks
"""


def report(path, figures, name="primitives"):
    path.write_text(json.dumps({"name": name, "verdict": "OPEN", "figures": figures}))
    return path


def figures(areas=AREAS):
    found = {f"{cell}.area_um2": value for cell, value in areas.items()}
    found["mirror.wiring_fF"] = 25.6
    return found


@pytest.fixture
def project(tmp_path, monkeypatch):
    """Cases, a report and a document with empty tables; the kit devices faked."""
    cases = tmp_path / "cases"
    cases.mkdir()
    (cases / "grid.toml").write_text(GRID_CASES)
    (cases / "bias.toml").write_text(BIAS_CASES)
    report(tmp_path / "report.json", figures())
    (tmp_path / "doc.rst").write_text(DOC)
    monkeypatch.setattr(area_table, "kit_um2", lambda spec, root=".": KIT[spec.name])
    return tmp_path


def run(project, *options, report_name="report.json"):
    return area_table.main(["--report", str(project / report_name), "--doc",
                            str(project / "doc.rst"), "--cases", str(project / "cases"),
                            *options])


# ----------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------

def test_areas_are_read_by_cell(tmp_path):
    assert read_areas(report(tmp_path / "report.json", figures())) == AREAS


def test_missing_report_fails(tmp_path):
    with pytest.raises(AreaTableError, match="is missing; run signoff run signoff/primitives"):
        read_areas(tmp_path / "report.json")


@pytest.mark.parametrize("text", ["", "{", "\x00garbled", "[]"], ids=["empty", "cut", "binary", "list"])
def test_garbled_report_fails(tmp_path, text):
    path = tmp_path / "report.json"
    path.write_text(text)
    with pytest.raises(AreaTableError):
        read_areas(path)


def test_report_of_another_run_fails(tmp_path):
    with pytest.raises(AreaTableError, match="a report of 'rebar_bias', not of primitives"):
        read_areas(report(tmp_path / "report.json", figures(), name="rebar_bias"))


def test_report_without_figures_fails(tmp_path):
    path = tmp_path / "report.json"
    path.write_text(json.dumps({"name": "primitives"}))
    with pytest.raises(AreaTableError, match="holds no figures"):
        read_areas(path)


@pytest.mark.parametrize("value", ["71.4", True, None, 0, -1.0, float("nan"), float("inf")],
                         ids=["text", "bool", "none", "zero", "negative", "nan", "inf"])
def test_garbled_area_fails(tmp_path, value):
    path = report(tmp_path / "report.json", {"mirror.area_um2": value})
    with pytest.raises(AreaTableError, match="mirror.area_um2 = .* is no area"):
        read_areas(path)


def test_cell_without_an_area_fails(project):
    report(project / "report.json", figures({"mirror": 131.1693, "ring": 44.1584}))
    with pytest.raises(AreaTableError, match="gave no diode.area_um2"):
        area_table.generate(read_areas(project / "report.json"), project / "cases")
    assert run(project) == 1
    assert (project / "doc.rst").read_text() == DOC


def test_kit_device_that_cannot_be_drawn_fails(monkeypatch):
    def broken(spec, root=".", magic="magic"):
        raise KitAreaError("magic is not on PATH")
    monkeypatch.setattr(area_table, "draw_kit_device", broken)
    spec = Spec(name="mirror", kind="simple_mirror", device="sg13_hv_nmos", w=2.0, l=1.0)
    with pytest.raises(AreaTableError, match="magic is not on PATH"):
        area_table.kit_um2(spec)
    ring = Spec(name="ring", kind="guard_ring", device="sg13_hv_nmos", w=5.0, l=3.0)
    assert area_table.kit_um2(ring) is None


# ----------------------------------------------------------------------
# Rows
# ----------------------------------------------------------------------

def specs_of(project, name):
    return area_table.load_cases(project / "cases" / f"{name}.toml")


def test_grid_rows(project):
    assert rows(GRID, specs_of(project, "grid"), AREAS, KIT) == [
        ["mirror", "simple_mirror", "nmos", "2 x 2 / 1", "1:4", "", "131.17", "13.3"],
        ["ring", "guard_ring", "n+ tap", "opening 5 x 3", "", "", "44.16", "no device"],
    ]


def test_bias_rows_end_with_the_unrounded_total(project):
    areas = dict(AREAS, diode=1.004, core_rppd=1.004)
    assert rows(BIAS, specs_of(project, "bias"), areas, {}) == [
        ["diode", "unit_array", "pmos", "5.27 x 1 / 4", "1", "", "1.00"],
        ["core_rppd", "unit_array", "rppd", "2 / 13.685", "2", "", "1.00"],
        ["all cells", "", "", "", "", "", "2.01"],
    ]


@pytest.mark.parametrize("area, shown", [(71.4149, "71.41"), (71.4151, "71.42")])
def test_area_is_shown_to_two_decimals(project, area, shown):
    body = rows(GRID, specs_of(project, "grid"), dict(AREAS, mirror=area), KIT)
    assert body[0][6] == shown


NMOS = dict(kind="diff_pair", device="sg13_hv_nmos", l=1.0, ratio=(1, 1))


@pytest.mark.parametrize("spec, text", [
    (Spec(name="a", w=2.0, fingers=2, **NMOS), "half units"),
    (Spec(name="a", w=1.5, fingers=1, **NMOS), "half-width units"),
    (Spec(name="a", w=2.0, fingers=4, pattern="interdigitated", **NMOS), "interdigitated"),
    (Spec(name="a", w=2.0, fingers=2, dummies=2, **NMOS), "half units, 2 dummies an end"),
    (Spec(name="a", w=2.0, fingers=2, pattern="D A B B A D", **NMOS),
     "half units, row D A B B A D"),
    (Spec(name="a", kind="simple_mirror", device="sg13_hv_nmos", w=2.0, l=1.0, fingers=2,
          ratio=(1, 2)), ""),
    (Spec(name="a", kind="diff_pair", device="sg13_hv_pmos", w=3.0, l=1.0, fingers=2,
          ratio=(1, 1), ring=True), "half units, n+ ring in NWell"),
    (Spec(name="a", kind="unit_array", device="rppd", w=1.0, l=2.0, ratio=(1, 1), ring=True),
     "half-length units, p+ ring"),
    (Spec(name="a", kind="unit_array", device="sg13_hv_nmos", w=2.0, l=0.5, fingers=2,
          ratio=(1,), dummies=0), "no dummies"),
    (Spec(name="a", kind="guard_ring", device="sg13_hv_nmos", w=5.0, l=3.0), ""),
], ids=["half", "half_width", "interdigitated", "two_dummies", "explicit", "plain",
        "pmos_ring", "rppd_ring", "no_dummies", "guard_ring"])
def test_layout_column(spec, text):
    assert layout_text(spec) == text


# ----------------------------------------------------------------------
# Document
# ----------------------------------------------------------------------

def test_write_then_check_passes(project, capsys):
    assert run(project) == 0
    text = (project / "doc.rst").read_text()
    assert text.startswith("4. Grid of cases\n\nThe grid cases are listed below.\n\n")
    assert text.endswith(f"{end_marker(BIAS)}\n\n5. Layout checks\n")
    assert "   * - mirror\n     - simple_mirror\n" in text
    assert "   * - all cells\n" in text

    assert run(project, "--check") == 0
    assert "equal signoff run signoff/primitives.toml" in capsys.readouterr().out
    assert run(project) == 0
    assert (project / "doc.rst").read_text() == text


def test_changed_area_fails_the_check(project, capsys):
    assert run(project) == 0
    report(project / "report.json", figures(dict(AREAS, mirror=131.1751)))
    assert run(project, "--check") == 1
    err = capsys.readouterr().err
    assert "area table grid: mirror Area (um2) is 131.17 in" in err
    assert "131.18 in the run" in err
    assert "area table bias: all cells" not in err


def test_changed_kit_ratio_fails_the_check(project, capsys, monkeypatch):
    assert run(project) == 0
    monkeypatch.setattr(area_table, "kit_um2",
                        lambda spec, root=".": {"mirror": 9.5, "ring": None}[spec.name])
    assert run(project, "--check") == 1
    assert "mirror Over kit is 13.3 in" in capsys.readouterr().err


def test_extra_and_missing_rows_fail_the_check(project, capsys):
    assert run(project) == 0
    doc = project / "doc.rst"
    text = doc.read_text()
    doc.write_text(text.replace("   * - mirror\n", "   * - mirror_old\n"))
    assert run(project, "--check") == 1
    err = capsys.readouterr().err
    assert "area table grid: mirror is missing" in err
    assert "area table grid: mirror_old is no case of grid.toml" in err


def test_changed_widths_fail_the_check(project, capsys):
    assert run(project) == 0
    doc = project / "doc.rst"
    doc.write_text(doc.read_text().replace(":widths: 28 14", ":widths: 30 12", 1))
    assert run(project, "--check") == 1
    assert "area table grid differs" in capsys.readouterr().err


def test_empty_tables_fail_the_check(project):
    assert run(project, "--check") == 1
    assert (project / "doc.rst").read_text() == DOC


@pytest.mark.parametrize("text, message", [
    (DOC.replace(end_marker(GRID) + "\n", ""), "1 begin and 0 end markers of area table grid"),
    (DOC.replace(begin_marker(BIAS), begin_marker(GRID)), "2 begin and 1 end markers"),
    (f"{end_marker(GRID)}\n{begin_marker(GRID)}\n{begin_marker(BIAS)}\n{end_marker(BIAS)}\n",
     "stands before its begin marker"),
], ids=["no_end", "twice", "reversed"])
def test_broken_markers_fail(project, text, message, capsys):
    (project / "doc.rst").write_text(text)
    assert run(project) == 1
    assert message in capsys.readouterr().err
    assert (project / "doc.rst").read_text() == text


def test_missing_document_and_report_fail(project, capsys):
    assert run(project, report_name="none.json") == 1
    assert "none.json is missing" in capsys.readouterr().err
    (project / "doc.rst").unlink()
    assert run(project, "--check") == 1
    assert "doc.rst is missing" in capsys.readouterr().err


def test_fill_leaves_the_text_around_the_tables(project):
    generated = {GRID: ["grid line"], BIAS: ["bias line"]}
    text = fill(DOC, generated, "doc.rst")
    assert text == DOC.replace(f"{begin_marker(GRID)}\n",
                               f"{begin_marker(GRID)}\n\ngrid line\n\n").replace(
        f"{begin_marker(BIAS)}\n", f"{begin_marker(BIAS)}\n\nbias line\n\n")
    assert differences(text, generated, "doc.rst") == []


def test_datasheet_holds_both_markers():
    text = (ROOT / "doc" / "primitives.rst").read_text().split("\n")
    for table in TABLES:
        assert text.count(begin_marker(table)) == 1
        assert text.count(end_marker(table)) == 1
