# ----------------------------------------------------------------------
# tests/test_crossings.py  crossings report from a values table
# ----------------------------------------------------------------------

import pytest

from locked import CROSSINGS, bound
from rebar.bias.crossings import BENCHES, CrossingsError, limits, read_values, report

CORNERS = ["tt", "slow"]


def table(tmp_path, values, header="row,where,value,unit,netlist"):
    path = tmp_path / "values.csv"
    lines = [header] + [f"{row},{where},{value},u,schematic" for (row, where), value in
                        values.items()]
    path.write_text("\n".join(lines) + "\n")
    return path


def full(iref_slow=9.0):
    values = {}
    for _, _, names in BENCHES:
        for name in names:
            for corner in CORNERS:
                values[(name, corner)] = {"iref": 10.0, "f3db": 100.0, "startup_time": 6.0,
                                          "startup_forced": 9.0}.get(name, 1.0)
                if name.startswith("rout"):
                    values[(name, corner)] = 500.0
    values[("iref", "slow")] = iref_slow
    return values


@pytest.mark.parametrize("side, step, missed", [("min", -0.01, True), ("min", 0.0, False),
                                                ("max", 0.0, False), ("max", 0.01, True)])
def test_a_figure_just_past_its_row_is_marked(tmp_path, side, step, missed):
    iref = bound("iref", side, CROSSINGS) + step
    text, found = report(read_values(table(tmp_path, full(iref))), CORNERS, limits(), "run")
    assert bool(found) is missed
    assert (f"{iref:.4g} *" in text) is missed


def test_a_missing_figure_fails(tmp_path):
    values = full()
    del values[("rout_b5", "slow")]
    with pytest.raises(CrossingsError, match="no rout_b5 at slow"):
        report(read_values(table(tmp_path, values)), CORNERS, limits(), "run")


def test_missing_and_garbled_tables_fail(tmp_path):
    with pytest.raises(CrossingsError, match="no values table"):
        read_values(tmp_path / "none.csv")
    with pytest.raises(CrossingsError, match="not a values table"):
        read_values(table(tmp_path, {}, header="a,b"))
    with pytest.raises(CrossingsError, match="cannot read"):
        read_values(table(tmp_path, {("iref", "tt"): "many"}))


@pytest.mark.parametrize("row, side, step, missed", [("startup_forced", "min", -0.01, True),
                                                      ("startup_forced", "min", 0.0, False),
                                                      ("startup_time", "max", 0.0, False),
                                                      ("startup_time", "max", 0.01, True)])
def test_a_startup_figure_just_past_its_row_is_marked(tmp_path, row, side, step, missed):
    value = bound(row, side, CROSSINGS) + step
    values = full()
    values[(row, "slow")] = value
    _, found = report(read_values(table(tmp_path, values)), CORNERS, limits(), "run")
    assert found == ([(row, "slow", value)] if missed else [])


def test_a_figure_given_twice_fails(tmp_path):
    path = table(tmp_path, full())
    path.write_text(path.read_text() + "iref,slow,9.0,u,schematic\n")
    with pytest.raises(CrossingsError, match="iref is given twice at slow"):
        read_values(path)
