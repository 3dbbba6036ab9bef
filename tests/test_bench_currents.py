# ----------------------------------------------------------------------
# tests/test_bench_currents.py  b1 top-up and rout branch currents
# ----------------------------------------------------------------------

import math
import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from rebar.bias import benches, ngspice
from rebar.bias.benches import BenchError
from rebar.bias.corners import crossings, main_corners, typical

ROOT    = Path(__file__).resolve().parents[1]
AC      = (ROOT / "xschem" / "bench_ac.spice").read_text()
WORKERS = 3

AC_FIGURES   = ["b1_ua", "b1_topup_ua", "f3db_mhz"]
ROUT_FIGURES = [f"{branch.name}_{unit}" for branch in benches.ROUT_BRANCHES
                for unit in ("mohm", "ua")]


# ----------------------------------------------------------------------
# Deck lines
# ----------------------------------------------------------------------

def control_lines(text):
    return benches.CONTROL.search(text).group(0).splitlines()


def test_topup_stands_just_before_the_ac_analysis():
    lines = control_lines(AC)
    topup = benches.b1_topup_commands()
    start = lines.index(topup[0])
    assert lines[start:start + len(topup)] == topup
    assert lines[start + len(topup)].startswith("ac ")


def test_topup_runs_a_fixed_count_of_steps():
    topup = benches.b1_topup_commands()
    assert f"repeat {benches.TOPUP_STEPS}" in topup
    assert not any(line.startswith(("while", "dowhile", "goto")) for line in topup)


def test_ac_drive_and_topup_share_the_source_on_b1_in():
    assert AC.count(f"\n{benches.TOPUP_SOURCE} GND b1_in 0 ac 1\n") == 1


# ----------------------------------------------------------------------
# b1 against its target
# ----------------------------------------------------------------------

@pytest.mark.parametrize("b1_ua, on", [(100.0, True), (100.0099, True), (100.0101, False),
                                       (99.9901, True), (99.9899, False)])
def test_b1_just_past_its_bound(b1_ua, on):
    assert benches.b1_on_target(b1_ua) is on


@pytest.mark.parametrize("figure", [None, "100", float("nan"), float("inf"), True])
def test_b1_figure_that_is_no_number_fails(figure):
    with pytest.raises(BenchError, match="b1_ua"):
        benches.b1_on_target(figure)


@pytest.mark.parametrize("topups", [{"hot": -3.0, "cold": 5.0}, {"cold": 5.0, "hot": -3.0}])
def test_topup_extremes_in_either_order(topups):
    assert benches.topup_extremes(topups) == (("hot", -3.0), ("cold", 5.0))


def test_topup_extremes_of_equals_take_the_first():
    assert benches.topup_extremes({"ss": 2.0, "ff": 2.0}) == (("ss", 2.0), ("ss", 2.0))


@pytest.mark.parametrize("topups, message", [
    ({}, "no top-ups"), ({"ss": 2.0, "ff": "many"}, "at ff"), ({"ss": math.nan}, "at ss")])
def test_topup_extremes_refuse_an_empty_or_garbled_table(topups, message):
    with pytest.raises(BenchError, match=message):
        benches.topup_extremes(topups)


# ----------------------------------------------------------------------
# Branch currents against ratio times iref
# ----------------------------------------------------------------------

def branch_currents(**changes):
    table = {f"{branch.name}_ua": 20.0 for branch in benches.ROUT_BRANCHES}
    table.update(changes)
    return table


@pytest.mark.parametrize("value, missed", [(20.59, False), (20.61, True),
                                           (19.41, False), (19.39, True)])
def test_branch_current_just_past_its_spread(value, missed):
    found = benches.branch_current_misses(branch_currents(b4_ua=value), 10.0)
    assert found == (["b4_ua"] if missed else [])


def test_branch_current_misses_keep_branch_order():
    found = benches.branch_current_misses(branch_currents(b6_ua=25.0, b2_ua=15.0), 10.0)
    assert found == ["b2_ua", "b6_ua"]


def test_missing_or_garbled_branch_current_fails():
    short = branch_currents()
    del short["b5_ua"]
    with pytest.raises(BenchError, match="printed no b5_ua"):
        benches.branch_current_misses(short, 10.0)
    with pytest.raises(BenchError, match="b3_ua"):
        benches.branch_current_misses(branch_currents(b3_ua="20"), 10.0)


@pytest.mark.parametrize("iref_ua, message", [(math.nan, "no finite number"),
                                              (None, "no finite number"),
                                              (0.0, "not positive"), (-10.0, "not positive")])
def test_bad_iref_fails(iref_ua, message):
    with pytest.raises(BenchError, match=message):
        benches.branch_current_misses(branch_currents(), iref_ua)


# ----------------------------------------------------------------------
# ac bench at the corners and crossings
# ----------------------------------------------------------------------

def run_ac(corner, folder, bench=None):
    try:
        return benches.run("ac", corner, folder, AC_FIGURES, bench)
    except ngspice.SimError as error:
        return error


def figures_of(runs, name):
    found = runs[name]
    if isinstance(found, Exception):
        pytest.fail(f"the ac bench failed at {name}: {found}")
    return found


@pytest.fixture(scope="module")
def ac_runs(tmp_path_factory):
    """The committed ac bench at the five corners and at every crossing."""
    folder = tmp_path_factory.mktemp("ac")
    corners = main_corners() + crossings()
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        futures = {corner.name: pool.submit(run_ac, corner, folder / corner.name)
                   for corner in corners}
        return {name: future.result() for name, future in futures.items()}


@pytest.mark.parametrize("corner", [corner.name for corner in main_corners()])
def test_b1_at_target_at_every_corner(ac_runs, corner):
    found = figures_of(ac_runs, corner)
    assert benches.b1_on_target(found["b1_ua"]), found


def test_topup_draws_out_where_b1_carries_most_and_adds_where_least(ac_runs):
    topups = {corner.name: figures_of(ac_runs, corner.name)["b1_topup_ua"]
              for corner in crossings()}
    (most, drawn), (least, added) = benches.topup_extremes(topups)
    assert drawn < 0 < added, topups
    for name in (most, least):
        assert benches.b1_on_target(figures_of(ac_runs, name)["b1_ua"]), name


def test_b1_at_target_at_every_crossing(ac_runs):
    missed = {corner.name: figures_of(ac_runs, corner.name)["b1_ua"] for corner in crossings()
              if not benches.b1_on_target(figures_of(ac_runs, corner.name)["b1_ua"])}
    assert missed == {}


# ----------------------------------------------------------------------
# Planted decks
# ----------------------------------------------------------------------

def planted_run(folder, old, new, count):
    assert AC.count(old) == count
    path = folder / "bench_ac.spice"
    path.write_text(AC.replace(old, new))
    return run_ac(typical(), folder / "run", path)


def test_ac_bench_without_its_b1_in_source_fails(tmp_path):
    found = planted_run(tmp_path, "iin GND b1_in 0 ac 1\n", "", 1)
    assert isinstance(found, ngspice.SimError)
    assert re.search(r"b1 carries [0-9.]+ uA after the top-up and misses 100 uA", str(found))
    assert "no such device or model name iin" in (tmp_path / "run" / "deck.log").read_text()


def test_topup_that_falls_short_fails(tmp_path):
    # Half of each step leaves a sixteenth of the miss after four steps.
    found = planted_run(tmp_path, "alter iin dc = topup\n", "alter iin dc = topup / 2\n", 2)
    assert isinstance(found, ngspice.SimError)
    assert "misses 100 uA by over 0.01 uA" in str(found)


# ----------------------------------------------------------------------
# rout bench currents at tt
# ----------------------------------------------------------------------

def test_rout_currents_are_ratio_times_iref_of_the_dc_bench(tmp_path):
    corner = typical()
    with ThreadPoolExecutor(max_workers=2) as pool:
        rout = pool.submit(benches.run, "rout", corner, tmp_path / "rout", ROUT_FIGURES)
        dc = pool.submit(benches.run, "dc", corner, tmp_path / "dc", ["iref_ua"])
        rout, iref_ua = rout.result(), dc.result()["iref_ua"]
    assert benches.branch_current_misses(rout, iref_ua) == [], (rout, iref_ua)
