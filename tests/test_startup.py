# ----------------------------------------------------------------------
# tests/test_startup.py  startup bench, its faults and its hand figures
# ----------------------------------------------------------------------

import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from rebar.bias import benches, estimates, ngspice
from rebar.bias.block import RAMP_US
from rebar.bias.corners import main_corners

ROOT    = Path(__file__).resolve().parents[1]
FAULTS  = ROOT / "tests" / "faults"
CORNERS = {corner.name: corner for corner in main_corners()}
ROW5    = {"t90_us": 15.0, "forced_min_ua": 7.0}
LEAK    = 1.0            # % of iref, the start-up's current in the working state


def patched_cells(folder, patch, planted):
    """A copy of cells/ with a deliberate test bug applied."""
    return planted(folder, patch, "cells") / "cells"


def void_run(name, folder, figures, cells):
    """Figures that a void run of the startup bench still printed."""
    with pytest.raises(ngspice.SimError) as raised:
        benches.run("startup", CORNERS[name], folder, figures, cells=cells)
    log = (folder / "deck.log").read_text()
    return str(raised.value), log, ngspice.read_figures(log, figures, name, folder)


# ----------------------------------------------------------------------
# The bench on the block
# ----------------------------------------------------------------------

@pytest.fixture(scope="module")
def clean(tmp_path_factory):
    """The startup bench at tt and hot."""
    folder = tmp_path_factory.mktemp("startup")
    figures = ["t90_us", "forced_min_ua", "final_3v3_ua", "startup_leak_pct"]
    jobs = [(benches.deck("startup", CORNERS[name]), folder / name, figures)
            for name in ("tt", "hot")]
    return dict(zip(("tt", "hot"), ngspice.run_all(jobs, min(2, ngspice.workers()))))


def test_clean_block_meets_row_5_at_tt(clean):
    assert clean["tt"]["t90_us"] <= ROW5["t90_us"]
    assert clean["tt"]["forced_min_ua"] >= ROW5["forced_min_ua"]


def test_forced_release_reaches_the_started_current(clean, tmp_path):
    started = benches.run("dc", CORNERS["tt"], tmp_path / "dc", ["iref_ua"])["iref_ua"]
    assert clean["tt"]["final_3v3_ua"] == pytest.approx(started, rel=1e-3)


def leak_deck(corner):
    """The bench's op alone, with its start-up current."""
    deck = benches.deck("startup", corner)
    lines = deck.splitlines()
    start = lines.index(".control")
    ramp = next(number for number, line in enumerate(lines) if line.startswith("tran "))
    return benches.with_control(deck, lines[start + 1:ramp])


def test_startup_current_in_the_working_state_at_every_corner(tmp_path):
    jobs = [(leak_deck(corner), tmp_path / corner.name, ["startup_leak_pct"])
            for corner in CORNERS.values()]
    for corner, found in zip(CORNERS, ngspice.run_all(jobs, ngspice.workers())):
        assert 0 <= found["startup_leak_pct"] < LEAK, corner


def test_bench_prints_every_forced_node_at_the_first_point():
    deck = (ROOT / "xschem" / "bench_startup.spice").read_text()
    held = re.search(r"^\.ic (.*)$", deck, re.M).group(1)
    nodes = re.findall(r"v\(xdut\.([\w.]+)\)=", held)
    assert len(nodes) == 12
    for tag in ("3v0", "3v3", "3v6"):
        for node in nodes:
            assert f"v(xdut.{node})[0]" in deck, (tag, node)


def test_missing_forced_node_voids_the_run(tmp_path):
    deck = benches.deck("startup", CORNERS["tt"])
    deck = deck.replace("v(xdut.sense)[0]", "v(xdut.no_such_node)[0]")
    with pytest.raises(ngspice.SimError):
        ngspice.run(deck, tmp_path / "run", ["forced_min_ua"])


# ----------------------------------------------------------------------
# Start-up opened, a rehearsal of the layout fault on the schematic
# ----------------------------------------------------------------------

@pytest.fixture(scope="module")
def opened(tmp_path_factory, planted):
    """The startup bench with the start-up opened, at tt, ss and cold."""
    folder = tmp_path_factory.mktemp("opened")
    cells = patched_cells(folder, FAULTS / "startup_open.patch", planted)
    names = ("tt", "ss", "cold")
    with ThreadPoolExecutor(max_workers=min(len(names), ngspice.workers())) as pool:
        runs = pool.map(lambda name: void_run(name, folder / name, ["forced_min_ua"], cells),
                        names)
        return dict(zip(names, runs))


@pytest.mark.parametrize("name", ["tt", "ss", "cold"])
def test_opened_startup_holds_the_zero_state(opened, name):
    _, _, found = opened[name]
    assert found["forced_min_ua"] < 1.0
    assert found["forced_min_ua"] < ROW5["forced_min_ua"]


@pytest.mark.parametrize("name", ["tt", "ss", "cold"])
def test_opened_startup_never_reaches_t90(opened, name):
    error, log, _ = opened[name]
    assert "t90" in error
    assert re.search(r"meas tran t90_s .* failed", log)
    assert not re.search(r"^t90_us\s*=", log, re.M)


@pytest.mark.xfail(strict=True, reason="with the pull-down devices ten times longer the bench "
                   "still gives t90 9.91 us at tt and 11.04 us at hot, under the 15 us, because "
                   "the core starts on the ramp before the supply is up")
def test_tenth_startup_current_fails_t90(tmp_path, planted):
    cells = patched_cells(tmp_path, FAULTS / "startup_tenth.patch", planted)
    try:
        found = benches.run("startup", CORNERS["tt"], tmp_path / "run", ["t90_us"], cells=cells)
    except ngspice.SimError:
        return
    assert found["t90_us"] > ROW5["t90_us"]


# ----------------------------------------------------------------------
# Hand figures at the weakest corner
# ----------------------------------------------------------------------

@pytest.fixture(scope="module")
def hand(clean):
    iref = {name: clean[name]["final_3v3_ua"] for name in clean}
    corners = [CORNERS[name] for name in clean]
    return estimates.hand_startup(corners, iref)


def test_weakest_corner_is_hot(hand):
    assert estimates.weakest(hand) == "hot"


def test_t90_against_ramp_and_charge_over_current(clean, hand):
    name = estimates.weakest(hand)
    assert estimates.startup_agrees(clean[name]["t90_us"], RAMP_US + hand[name])


@pytest.mark.xfail(strict=True, reason="listed in signoff/pending as rebar:test:startup:release_hand")
def test_release_against_charge_over_current(tmp_path, hand):
    name = estimates.weakest(hand)
    found = ngspice.run(estimates.release_deck(CORNERS[name]), tmp_path / "run", ["release_us"])
    assert estimates.startup_agrees(found["release_us"], hand[name])


# ----------------------------------------------------------------------
# Comparison limits and inputs
# ----------------------------------------------------------------------

@pytest.mark.parametrize("measured, agrees", [
    (2.001, False), (1.999, True), (1.0, True), (0.5001, True), (0.4999, False)])
def test_startup_factor_limits(measured, agrees):
    assert estimates.startup_agrees(measured, 1.0) is agrees


@pytest.mark.parametrize("measured, hand", [(None, 1.0), (1.0, float("nan")), (0.0, 1.0),
                                            ("1", 1.0)])
def test_startup_comparison_refuses_a_bad_figure(measured, hand):
    with pytest.raises(estimates.EstimateError):
        estimates.startup_agrees(measured, hand)


@pytest.mark.parametrize("times, expected", [({"tt": 0.5, "hot": 0.8}, "hot"),
                                             ({"hot": 0.8, "tt": 0.5}, "hot"),
                                             ({"tt": 0.9, "hot": 0.8}, "tt")])
def test_weakest_picks_the_longest_in_either_order(times, expected):
    assert estimates.weakest(times) == expected


def test_weakest_of_nothing_fails():
    with pytest.raises(estimates.EstimateError):
        estimates.weakest({})


def test_hand_startup_without_an_iref_fails():
    with pytest.raises(estimates.EstimateError, match="no iref at hot"):
        estimates.hand_startup([CORNERS["hot"]], {"tt": 9.1})
