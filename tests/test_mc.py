# ----------------------------------------------------------------------
# tests/test_mc.py  mismatch report from values tables
# ----------------------------------------------------------------------

import json
import math
import re

import pytest

from locked import bound
from rebar.bias import mc
from rebar.bias.mc import (
    McError,
    departure,
    furthest,
    largest,
    read_predicted,
    read_sigmas,
    report,
    sigma_rows,
)
from rebar.bias.mismatch import TOLERANCE

BRANCHES  = [f"b{k}" for k in range(1, 9)]
ROWS, CI_SAMPLES = sigma_rows()
HEADER    = "row,where,value,unit,netlist"
SIGMA_MAX = bound("sigma_b3", "max")


def sigmas(value=0.006, **changed):
    return {**{branch: value for branch in BRANCHES}, **changed}


def table(tmp_path, values, samples, name="values.csv", header=HEADER):
    path = tmp_path / name
    lines = [header, "iref,tt,9.1,uA,schematic"]
    lines += [f'sigma_{branch},"tt, sigma of {samples} samples",{value},1,schematic'
              for branch, value in values.items()]
    path.write_text("\n".join(lines) + "\n")
    return path


def written(tmp_path, long, short, predicted=None):
    return report(read_sigmas(table(tmp_path, long, mc.SAMPLES, "long.csv"), mc.SAMPLES, ROWS),
                  read_sigmas(table(tmp_path, short, CI_SAMPLES, "short.csv"), CI_SAMPLES, ROWS),
                  predicted or sigmas(), ROWS, CI_SAMPLES, "long run", "short run")


def test_the_locked_rows_hold_every_branch_at_one_percent():
    assert list(ROWS) == BRANCHES
    assert CI_SAMPLES == 30
    assert {row["max"] for row in ROWS.values()} == {bound(f"sigma_{branch}", "max")
                                                      for branch in BRANCHES} == {SIGMA_MAX}


# ----------------------------------------------------------------------
# Misses
# ----------------------------------------------------------------------

@pytest.mark.parametrize("column", ["long", "short"])
@pytest.mark.parametrize("share, missed", [(1.001, True), (1.0, False), (0.999, False)])
def test_a_sigma_just_past_one_percent_is_a_miss(tmp_path, column, share, missed):
    value = share * SIGMA_MAX
    long = sigmas(b3=value) if column == "long" else sigmas()
    short = sigmas(b3=value) if column == "short" else sigmas()
    text, found = written(tmp_path, long, short)
    samples = mc.SAMPLES if column == "long" else CI_SAMPLES
    assert found == ([("b3", samples, value)] if missed else [])
    assert (f"{value * 100:.3f} *" in text) is missed
    assert ("No sigma is over the limit" in text) is not missed


def test_a_miss_in_both_columns_is_listed_twice(tmp_path):
    _, found = written(tmp_path, sigmas(b7=0.0123), sigmas(b7=0.0131))
    assert found == [("b7", mc.SAMPLES, 0.0123), ("b7", CI_SAMPLES, 0.0131)]


# ----------------------------------------------------------------------
# Picks of the largest and furthest
# ----------------------------------------------------------------------

@pytest.mark.parametrize("values, expected", [({"b1": 0.005, "b2": 0.007}, "b2"),
                                              ({"b1": 0.007, "b2": 0.005}, "b1"),
                                              ({"b1": 0.006, "b2": 0.006}, "b1")])
def test_largest_sigma_in_either_order(values, expected):
    assert largest(values) == expected


@pytest.mark.parametrize("measured, expected", [({"b1": 0.0105, "b2": 0.0092}, "b2"),
                                                ({"b1": 0.0092, "b2": 0.0105}, "b1"),
                                                ({"b1": 0.0108, "b2": 0.0095}, "b1"),
                                                ({"b1": 0.0095, "b2": 0.0108}, "b2")])
def test_furthest_departure_in_either_order_and_sign(measured, expected):
    assert furthest(measured, {"b1": 0.01, "b2": 0.01}) == expected


@pytest.mark.parametrize("order", [0, 1])
def test_report_names_the_largest_sigma_of_each_column(tmp_path, order):
    long = sigmas(b2=0.0071, b6=0.0068) if order == 0 else sigmas(b2=0.0068, b6=0.0071)
    short = sigmas(b4=0.0052, b8=0.0077) if order == 0 else sigmas(b4=0.0077, b8=0.0052)
    text, _ = written(tmp_path, long, short)
    top_long, top_short = ("b2", "b8") if order == 0 else ("b6", "b4")
    assert f"300 samples is that of {top_long}, 0.710 %" in text
    assert f"at 30 samples that of {top_short}, 0.770 %" in text.replace("\n", " ")


# ----------------------------------------------------------------------
# Missing and garbled inputs
# ----------------------------------------------------------------------

@pytest.mark.parametrize("samples", [mc.SAMPLES, 30])
def test_a_missing_branch_fails(tmp_path, samples):
    values = sigmas()
    del values["b5"]
    with pytest.raises(McError, match="no sigma of b5"):
        read_sigmas(table(tmp_path, values, samples), samples, ROWS)


@pytest.mark.parametrize("value", ["many", "", "nan", "-0.001"])
def test_a_garbled_sigma_fails(tmp_path, value):
    with pytest.raises(McError, match="cannot read sigma_b2"):
        read_sigmas(table(tmp_path, sigmas(b2=value), 300), 300, ROWS)


def test_missing_and_foreign_tables_fail(tmp_path):
    with pytest.raises(McError, match="no values table"):
        read_sigmas(tmp_path / "none.csv", 300, ROWS)
    with pytest.raises(McError, match="not a values table"):
        read_sigmas(table(tmp_path, sigmas(), 300, header="a,b"), 300, ROWS)


def test_a_table_of_the_other_run_fails(tmp_path):
    with pytest.raises(McError, match="not 'tt, sigma of 300 samples'"):
        read_sigmas(table(tmp_path, sigmas(), 30), 300, ROWS)


def test_a_sigma_given_twice_fails(tmp_path):
    path = table(tmp_path, sigmas(), 300)
    path.write_text(path.read_text() + 'sigma_b1,"tt, sigma of 300 samples",0.006,1,schematic\n')
    with pytest.raises(McError, match="sigma_b1 is given twice"):
        read_sigmas(path, 300, ROWS)


def predicted_file(tmp_path, sigma):
    path = tmp_path / "sizes.json"
    path.write_text(json.dumps({"core": {}, "predicted": {"sigma": sigma}}))
    return path


@pytest.mark.parametrize("sigma, message", [({"b1": 0.007}, "no predicted sigma of b2"),
                                            (sigmas(b4="0.005"), "sigma of b4, '0.005'"),
                                            (sigmas(b4=0), "sigma of b4, 0"),
                                            (sigmas(b4=True), "sigma of b4, True"),
                                            (sigmas(b4=math.nan), "sigma of b4, nan")])
def test_a_missing_or_garbled_prediction_fails(tmp_path, sigma, message):
    with pytest.raises(McError, match=re.escape(message)):
        read_predicted(predicted_file(tmp_path, sigma))


def test_a_sizing_table_without_predictions_fails(tmp_path):
    with pytest.raises(McError, match="no predicted sigmas"):
        read_predicted(tmp_path / "none.json")
    path = tmp_path / "sizes.json"
    path.write_text(json.dumps({"core": {}}))
    with pytest.raises(McError, match="no predicted sigmas"):
        read_predicted(path)


def test_limits_without_a_branch_or_with_two_sample_counts_fail(tmp_path):
    text = mc.LIMITS.read_text()
    path = tmp_path / "limits.toml"
    path.write_text(text.replace('figure = "dc.b6_ratio"\nmax    = 0.01',
                                 'figure = "dc.b6_mean"\nmax    = 0.01'))
    with pytest.raises(McError, match="no sigma row for b6"):
        sigma_rows(path)
    start = text.index('name   = "sigma_b8"')
    path.write_text(text[:start] + text[start:].replace("samples   = 30", "samples   = 31", 1))
    with pytest.raises(McError, match="one sample count"):
        sigma_rows(path)


# ----------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------

def test_command_line_writes_the_report_and_prints_a_miss(tmp_path, capsys):
    long = table(tmp_path, sigmas(b1=0.0102), mc.SAMPLES, "long.csv")
    short = table(tmp_path, sigmas(), CI_SAMPLES, "short.csv")
    out = tmp_path / "mc.rst"
    assert mc.main([str(long), str(short), "--command", "a", "--ci-command", "b",
                    "--out", str(out)]) == 0
    assert "missed sigma of b1 at 300 samples: 1.020 %" in capsys.readouterr().out
    assert out.read_text().startswith(".. ---")


def test_command_line_fails_on_a_missing_table(tmp_path, capsys):
    short = table(tmp_path, sigmas(), CI_SAMPLES, "short.csv")
    out = tmp_path / "mc.rst"
    assert mc.main([str(tmp_path / "none.csv"), str(short), "--command", "a",
                    "--ci-command", "b", "--out", str(out)]) == 1
    assert "no values table" in capsys.readouterr().err
    assert not out.exists()


# ----------------------------------------------------------------------
# Committed report against the sizing's prediction
# ----------------------------------------------------------------------

def committed():
    """{branch: (300-sample, 30-sample, predicted)} in percent, from doc/reports/mc.rst."""
    text = mc.REPORT.read_text()
    found = {branch: tuple(float(value) for value in values) for branch, *values in
             re.findall(r"   \* - (b\d+)\n     - ([\d.]+)(?: \*)?\n     - ([\d.]+)(?: \*)?\n"
                        r"     - ([\d.]+)\n", text)}
    assert list(found) == BRANCHES, "the committed report lacks a branch; run make mc"
    return found


def test_committed_report_is_generated_from_both_runs():
    text = mc.REPORT.read_text()
    assert "generated by rebar.bias.mc" in text
    assert "--samples 300 --schematic" in text and "--samples 30 --schematic" in text


def test_committed_report_holds_the_sizing_prediction():
    predicted = json.loads(mc.SIZES.read_text())["predicted"]["sigma"]
    for branch, (_, _, shown) in committed().items():
        assert shown == pytest.approx(predicted[branch] * 100, abs=5e-4)


def test_committed_300_sample_sigmas_agree_with_the_prediction():
    predicted = json.loads(mc.SIZES.read_text())["predicted"]["sigma"]
    for branch, (measured, _, _) in committed().items():
        assert abs(departure(measured / 100, predicted[branch])) <= TOLERANCE, branch


@pytest.mark.parametrize("factor", [2, 0.5])
def test_a_factor_of_two_falls_outside_the_tolerance(factor):
    predicted = json.loads(mc.SIZES.read_text())["predicted"]["sigma"]
    for branch, (measured, _, _) in committed().items():
        assert abs(departure(factor * measured / 100, predicted[branch])) > TOLERANCE, branch
