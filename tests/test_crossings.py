# ----------------------------------------------------------------------
# tests/test_crossings.py  crossings report from a values table
# ----------------------------------------------------------------------

import re

import pytest

from locked import CROSSINGS, bound
from rebar.bias import crossings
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
    assert (f"{iref:.2f} *" in text) is missed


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


# ----------------------------------------------------------------------
# Columns
# ----------------------------------------------------------------------

def columns(text):
    """{header: [cells]} of every list-table of a report, headers in order."""
    found = {}
    for block in text.split(".. list-table::")[1:]:
        rows = re.findall(r"   \* - (.*)\n((?:     - .*\n)*)", block)
        header = [rows[0][0]] + re.findall(r"     - (.*)", rows[0][1])
        for first, rest in rows[1:]:
            for name, cell in zip(header, [first] + re.findall(r"     - (.*)", rest)):
                found.setdefault(name, []).append(cell)
    return found


def test_every_header_carries_the_unit_of_its_row(tmp_path):
    text, _ = report(read_values(table(tmp_path, full())), CORNERS, limits(), "run")
    headers = set(columns(text))
    rows = limits()
    for _, _, names in BENCHES:
        for name in names:
            assert any(header.endswith(f"({rows[name]['unit']})") for header in headers), name
    assert "iref (uA)" in headers and "b5 (MOhm)" in headers and "t90 (us)" in headers
    assert not any("_" in header for header in headers)


def test_one_number_format_in_a_column(tmp_path):
    values = full()
    values[("rout_b5", "tt")] = 15720.4
    values[("iref", "tt")] = 12.0
    text, _ = report(read_values(table(tmp_path, values)), CORNERS, limits(), "run")
    table_columns = columns(text)
    assert table_columns["b5 (MOhm)"] == ["15720", "500"]
    assert table_columns["iref (uA)"] == ["12.00", "9.00"]
    assert table_columns["b1 (%)"] == ["1.000", "1.000"]


def test_limits_are_stated_once_for_each_table(tmp_path):
    text, _ = report(read_values(table(tmp_path, full())), CORNERS, limits(), "run")
    flat = " ".join(text.split())
    assert "Each figure must be between 7 and 13 uA." in flat
    assert "The limits are at most 15 us for t90 and at least 7 uA for iref after release." \
        in flat


@pytest.mark.parametrize("change, message", [
    (lambda rows: rows["f3db"].update(unit="furlong"), "no format"),
    (lambda rows: rows.pop("rout_b2"), "no row rout_b2"),
    (lambda rows: rows["iref"].pop("unit"), "no format"),
    (lambda rows: rows["f3db"].pop("min"), "neither a min nor a max"),
])
def test_a_row_the_report_cannot_show_fails(tmp_path, change, message):
    rows = limits()
    change(rows)
    with pytest.raises(CrossingsError, match=message):
        report(read_values(table(tmp_path, full())), CORNERS, rows, "run")


def test_a_row_without_a_short_name_fails():
    with pytest.raises(CrossingsError, match="no short name"):
        crossings.label("psrr_b1")


def test_garbled_limits_fail(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text("[[spec]\nname = ")
    with pytest.raises(CrossingsError, match="cannot be read"):
        limits(path)
    with pytest.raises(CrossingsError, match="cannot be read"):
        limits(tmp_path / "none.toml")


# ----------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------

def test_command_line_writes_the_report_and_prints_a_miss(tmp_path, monkeypatch, capsys):
    limits_file = tmp_path / "limits.toml"
    text = crossings.LIMITS.read_text()
    start = text.index("[[spec]]")
    corners = "".join(f'[[corner]]\nname = "{name}"\nprocess = "tt"\nres = "typ"\n'
                      f"vdd = 3.3\ntemp = 27\n\n" for name in CORNERS)
    limits_file.write_text(corners + text[start:])
    monkeypatch.setattr(crossings, "LIMITS", limits_file)
    out = tmp_path / "crossings.rst"
    values = table(tmp_path, full(iref_slow=13.5))
    assert crossings.main([str(values), "--command", "run", "--out", str(out)]) == 0
    assert "missed iref at slow: 13.5" in capsys.readouterr().out
    assert "13.50 *" in out.read_text()

    out.unlink()
    assert crossings.main([str(tmp_path / "none.csv"), "--command", "run",
                           "--out", str(out)]) == 1
    assert "no values table" in capsys.readouterr().err
    assert not out.exists()


@pytest.mark.parametrize("items, words", [(["3.0"], "3.0"), (["3.0", "3.6"], "3.0 and 3.6"),
                                          (["3.0", "3.3", "3.6"], "3.0, 3.3 and 3.6")])
def test_list_in_words(items, words):
    assert crossings.in_words(items) == words


def test_startup_note_names_every_release_of_the_bench():
    note = crossings.NOTES["startup"]
    assert "9 releases" in note and "at 3.0, 3.3 and 3.6 V" in note
    assert "vgn at vss, at the supply and at 1.2 V" in note
