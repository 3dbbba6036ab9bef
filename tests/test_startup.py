# ----------------------------------------------------------------------
# tests/test_startup.py  startup bench, its faults and its hand figures
# ----------------------------------------------------------------------

import math
import re
import shutil
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from locked import bound
from rebar.bias import benches, estimates, ngspice
from rebar.bias.block import RAMP_US, STARTUP_PULLS
from rebar.bias.corners import main_corners

ROOT       = Path(__file__).resolve().parents[1]
FAULTS     = ROOT / "tests" / "faults"
STARTUP    = ROOT / "xschem" / "bench_startup.spice"
CORNERS    = {corner.name: corner for corner in main_corners()}
T90_MAX    = bound("startup_time", "max")
FORCED_MIN = bound("startup_forced", "min")
LEAK       = 1.0           # % of iref, the start-up's current in the working state
OFF_CHANGE = "startup_off_change_pct"
IC_VOLTS   = 1e-3          # V, first point of a forced node against its .ic value

# forced releases, {tag: (supply, vgn)}: at each supply that the
# specification names, vgn at vss as in the rest of the zero state, at the
# supply and at 1.2 V
SUPPLIES   = {"3v0": 3.0, "3v3": 3.3, "3v6": 3.6}
RELEASES   = {tag: held for supply, volts in SUPPLIES.items()
              for tag, held in ((supply, (volts, 0.0)), (f"{supply}_vgn_vdd", (volts, volts)),
                                (f"{supply}_vgn_1v2", (volts, 1.2)))}
RAMPS      = ("ramp", "ramp_rising")


def patched_cells(folder, patch, planted):
    """A copy of cells/ with a deliberate test bug applied."""
    return planted(folder, patch, "cells") / "cells"


def void_run(name, folder, figures, cells):
    """Figures that a void run of the startup bench still printed."""
    with pytest.raises(ngspice.SimError) as raised:
        benches.run("startup", CORNERS[name], folder, figures, cells=cells)
    log = (folder / "deck.log").read_text()
    return str(raised.value), log, ngspice.read_figures(log, figures, name, folder)


def forced_nodes():
    """{node: value} of the committed bench's .ic line, vic where the node sits at vdd."""
    held = re.findall(r"^\.ic (.*)$", STARTUP.read_text(), re.M)
    assert len(held) == 1, held
    return dict(re.findall(r"v\(xdut\.([\w.]+)\)=(\S+)", held[0]))


def first_point(tag, node):
    return f"first_{tag}_{node.replace('.', '_')}"


def release_figures():
    names = [f"{figure}_{tag}_ua" for tag in RELEASES for figure in ("final", "tail")]
    return names + [first_point(tag, node) for tag in RELEASES for node in forced_nodes()]


# ----------------------------------------------------------------------
# The bench on the block
# ----------------------------------------------------------------------

@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    return tmp_path_factory.mktemp("startup")


@pytest.fixture(scope="module")
def clean(runs):
    """The startup bench at tt and hot, each in a folder of runs."""
    figures = ["t90_us", *(f"t90_{part}_us" for part in RAMPS), "forced_min_ua", OFF_CHANGE,
               *release_figures()]
    jobs = [(benches.deck("startup", CORNERS[name]), runs / name, figures)
            for name in ("tt", "hot")]
    return dict(zip(("tt", "hot"), ngspice.run_all(jobs, min(2, ngspice.workers()))))


def test_clean_block_meets_row_5_at_tt(clean):
    assert clean["tt"]["t90_us"] <= T90_MAX
    assert clean["tt"]["forced_min_ua"] >= FORCED_MIN


def test_forced_release_reaches_the_started_current(clean, tmp_path):
    started = benches.run("dc", CORNERS["tt"], tmp_path / "dc", ["iref_ua"])["iref_ua"]
    assert clean["tt"]["final_3v3_ua"] == pytest.approx(started, rel=1e-3)


def test_bench_holds_twelve_nodes_at_a_rail_or_vgn_at_its_own():
    assert len(forced_nodes()) == 12
    assert set(forced_nodes().values()) == {"0", "{vic}", "{vgnic}"}
    assert forced_nodes()["vgn"] == "{vgnic}"


def held_value(tag, value):
    """The value that a forced node with an .ic value is held at in a release."""
    volts, vgn = RELEASES[tag]
    if value == "{vic}":
        return volts
    if value == "{vgnic}":
        return vgn
    return float(value)


@pytest.mark.parametrize("name", ["tt", "hot"])
def test_every_forced_node_starts_at_its_ic_value(clean, name):
    compared = 0
    for tag in RELEASES:
        for node, value in forced_nodes().items():
            printed = clean[name][first_point(tag, node)]
            assert printed == pytest.approx(held_value(tag, value), abs=IC_VOLTS), (tag, node)
            compared += 1
    assert compared == 108


@pytest.mark.parametrize("name", ["tt", "hot"])
def test_every_release_reaches_the_started_current(clean, name):
    started = clean[name]["final_3v3_ua"]
    for tag in RELEASES:
        assert clean[name][f"final_{tag}_ua"] == pytest.approx(started, rel=0.01), tag


@pytest.mark.parametrize("name", ["tt", "hot"])
def test_ramp_with_rising_outputs_meets_row_5(clean, name):
    assert clean[name]["t90_ramp_rising_us"] <= T90_MAX
    latest = max(clean[name][f"t90_{part}_us"] for part in RAMPS)
    assert clean[name]["t90_us"] == pytest.approx(latest, rel=1e-5)


@pytest.mark.parametrize("name", ["tt", "hot"])
def test_every_release_has_settled(clean, name):
    assert benches.unsettled_releases(clean[name], list(RELEASES)) == []


def test_waveforms_are_written_into_each_run_folder(clean, runs):
    for name in clean:
        for part in (*RAMPS, *RELEASES):
            wave = runs / name / f"bench_startup_{part}.raw"
            assert wave.is_file() and b"i(vref)" in wave.read_bytes()[:4000], wave


def test_release_cut_short_is_unsettled(tmp_path):
    # 2 us leaves iref still moving by about 0.8 % in the last tenth at tt
    deck = benches.deck("startup", CORNERS["tt"])
    assert deck.count("tran 50n 20u") == 9 and deck.count("from=18u to=20u") == 9
    cut = deck.replace("tran 50n 20u", "tran 10n 2u").replace("from=18u to=20u",
                                                               "from=1.8u to=2u")
    found = ngspice.run(cut, tmp_path / "run", release_figures())
    assert benches.unsettled_releases(found, list(RELEASES)) == list(RELEASES)


def test_missing_forced_node_voids_the_run(tmp_path):
    deck = benches.deck("startup", CORNERS["tt"])
    deck = deck.replace("v(xdut.sense)[0]", "v(xdut.no_such_node)[0]")
    with pytest.raises(ngspice.SimError):
        ngspice.run(deck, tmp_path / "run", ["forced_min_ua"])


def test_forced_nodes_are_nets_of_the_block():
    text = (benches.CELLS / "rebar_bias.spice").read_text()
    nets = set(text.split())
    assert [node for node in forced_nodes() if node not in nets] == []


def test_block_without_a_forced_net_voids_the_run(tmp_path):
    cells = tmp_path / "cells"
    shutil.copytree(benches.CELLS, cells)
    block = cells / "rebar_bias.spice"
    assert block.read_text().count(" pmos_mid0 ") == 1
    block.write_text(block.read_text().replace(" pmos_mid0 ", " net_mid0 "))
    with pytest.raises(ngspice.SimError):
        benches.run("startup", CORNERS["tt"], tmp_path / "run", ["forced_min_ua"], cells=cells)
    assert "non-existent node - xdut.pmos_mid0" in (tmp_path / "run" / "deck.log").read_text()


# ----------------------------------------------------------------------
# Start-up share of iref
# ----------------------------------------------------------------------

def op_commands(deck):
    """The bench's commands ahead of its first transient."""
    lines = deck.splitlines()
    start = lines.index(".control")
    ramp = next(number for number, line in enumerate(lines) if line.startswith("tran "))
    return lines[start + 1:ramp]


def leak_deck(corner, cells=benches.CELLS, device_current=False):
    """The bench's op part alone, with the start-up share of iref.

    device_current adds the pull-down devices' own current in percent of
    iref, read from the schematic before the sense node is shorted.
    """
    deck = benches.deck("startup", corner, cells=cells)
    commands = op_commands(deck)
    if device_current:
        read = commands.index("let iref = i(vref)") + 1
        total = " + ".join(f"@n.xdut.{device}.nsg13_hv_nmos[ids]" for device in STARTUP_PULLS)
        commands[read:read] = [f"let pull_pct = 100 * ({total}) / iref", "print pull_pct"]
    return benches.with_control(deck, commands)


def within_leak(change):
    return abs(change) < LEAK


# In the working block the start-up's current sits far under ngspice's
# tolerance, so the figure is only an upper bound on it, and either sign passes.
def test_startup_share_in_the_working_state_at_every_corner(tmp_path):
    jobs = [(leak_deck(corner), tmp_path / corner.name, [OFF_CHANGE]) for corner in CORNERS.values()]
    for corner, found in zip(CORNERS, ngspice.run_all(jobs, ngspice.workers())):
        assert within_leak(found[OFF_CHANGE]), corner


@pytest.mark.parametrize("change, passes", [(0.999, True), (1.0, False), (1.001, False),
                                            (-0.999, True), (-1.001, False), (0.0, True)])
def test_startup_share_just_past_the_bound(change, passes):
    assert within_leak(change) is passes


def test_leaking_startup_share_against_its_device_current(tmp_path, planted):
    cells = patched_cells(tmp_path, FAULTS / "startup_leak.patch", planted)
    found = ngspice.run(leak_deck(CORNERS["tt"], cells, device_current=True), tmp_path / "run",
                        [OFF_CHANGE, "pull_pct"])
    assert found["pull_pct"] > LEAK and not within_leak(found[OFF_CHANGE])
    assert estimates.startup_agrees(found[OFF_CHANGE], found["pull_pct"])


def short_deck(sense_ua):
    """The bench's op part on a stand-in block whose sense node takes a
    current, so the shorted node sits at sense_ua times 1 Ohm."""
    lines = ["* sense short", ".subckt stand_in vdd vss_ref", "rcore vdd vss_ref 100k",
             f"isense 0 sense {sense_ua}u", "rload sense 0 1meg", ".ends",
             "xdut vdd vss_ref stand_in", "vsupply vdd 0 1", "vref vss_ref 0 0",
             "rsense xdut.sense 0 1T", ".control", ".endc", ".end"]
    return benches.with_control("\n".join(lines) + "\n", op_commands(STARTUP.read_text()))


def test_short_just_inside_its_bound_passes(tmp_path):
    assert ngspice.run(short_deck(99), tmp_path / "run", [OFF_CHANGE])[OFF_CHANGE] == 0


def test_short_that_leaves_the_sense_node_up_voids_the_run(tmp_path):
    with pytest.raises(ngspice.SimError, match="sense node above"):
        ngspice.run(short_deck(101), tmp_path / "run", [OFF_CHANGE])


def test_short_on_a_node_the_block_lacks_voids_the_run(tmp_path):
    deck = leak_deck(CORNERS["tt"])
    assert deck.count("rsense xdut.sense ") == 1
    deck = deck.replace("rsense xdut.sense ", "rsense xdut.no_such_node ")
    with pytest.raises(ngspice.SimError, match="sense node above"):
        ngspice.run(deck, tmp_path / "run", [OFF_CHANGE])


def test_bench_without_its_short_voids_the_run(tmp_path):
    deck = "\n".join(line for line in leak_deck(CORNERS["tt"]).splitlines()
                     if not line.startswith("rsense "))
    with pytest.raises(ngspice.SimError):
        ngspice.run(deck + "\n", tmp_path / "run", [OFF_CHANGE])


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
    assert found["forced_min_ua"] < FORCED_MIN


@pytest.mark.parametrize("name", ["tt", "ss", "cold"])
def test_opened_startup_never_reaches_t90(opened, name):
    error, log, _ = opened[name]
    assert "t90" in error
    assert re.search(r"meas tran t90_ramp_s .* failed", log)
    assert not re.search(r"^t90_ramp_us\s*=", log, re.M)
    printed = ngspice.read_figures(log, ["t90_us"], name, Path("."))["t90_us"]
    assert printed > T90_MAX


def test_sense_on_vgn_keeps_a_zero_state(tmp_path, planted):
    # The start-up as it sensed before: vgn high with the cascodes off reads as a running core.
    cells = patched_cells(tmp_path, FAULTS / "startup_sense_vgn.patch", planted)
    figures = ["forced_min_ua", "final_3v3_ua", "final_3v3_vgn_vdd_ua", "final_3v3_vgn_1v2_ua"]
    found = benches.run("startup", CORNERS["tt"], tmp_path / "run", figures, cells=cells)
    assert found["final_3v3_ua"] >= FORCED_MIN
    assert found["final_3v3_vgn_vdd_ua"] < 1.0 and found["final_3v3_vgn_1v2_ua"] < 1.0
    assert found["forced_min_ua"] < FORCED_MIN


def kept_figure(tmp_path, vector, figure, kept):
    """A figure of the committed bench's own lines, from figures kept as it keeps them."""
    lines = STARTUP.read_text().splitlines()
    start = next(number for number, line in enumerate(lines)
                 if line.startswith(f"let {vector} ="))
    stop = lines.index(f"print {figure}")
    sets = [f'set kept_{tag} = "{value}"' for tag, value in kept.items()]
    deck = ["* kept figures", "r1 1 0 1", "v1 1 0 1", ".control", "op", *sets,
            *lines[start:stop + 1], ".endc", ".end"]
    return ngspice.run("\n".join(deck) + "\n", tmp_path / "run", [figure])[figure]


def least_of_finals(tmp_path, finals):
    return kept_figure(tmp_path, "finals", "forced_min_ua", finals)


@pytest.mark.parametrize("low_first", [True, False])
def test_forced_min_takes_a_negative_final_in_either_order(tmp_path, low_first):
    finals = {tag: 9.2171 for tag in RELEASES}
    low = "3v0" if low_first else "3v6_vgn_1v2"
    finals[low] = -1.67524e-05
    assert least_of_finals(tmp_path, finals) == pytest.approx(-1.67524e-05, rel=1e-4)


def test_forced_min_with_a_final_missing_voids_the_run(tmp_path):
    finals = {tag: 9.2171 for tag in RELEASES if tag != "3v3_vgn_vdd"}
    with pytest.raises(ngspice.SimError):
        least_of_finals(tmp_path, finals)
    # and the figure that a reader of the log alone would take fails the row
    log = (tmp_path / "run" / "deck.log").read_text()
    printed = ngspice.read_figures(log, ["forced_min_ua"], "log", tmp_path)["forced_min_ua"]
    assert printed < FORCED_MIN


@pytest.mark.parametrize("times", [(4.6, 15.4), (15.4, 4.6)])
def test_t90_is_the_later_ramp_in_either_order(tmp_path, times):
    kept = dict(zip(RAMPS, times))
    assert kept_figure(tmp_path, "ramps", "t90_us", kept) == pytest.approx(15.4, rel=1e-6)


def test_t90_with_a_ramp_missing_voids_the_run(tmp_path):
    with pytest.raises(ngspice.SimError):
        kept_figure(tmp_path, "ramps", "t90_us", {"ramp": 4.6})
    log = (tmp_path / "run" / "deck.log").read_text()
    printed = ngspice.read_figures(log, ["t90_us"], "log", tmp_path)["t90_us"]
    assert printed > T90_MAX


@pytest.fixture
def tenth_cells(tmp_path, planted):
    # Applied in a fixture, so that a patch that no longer applies is an
    # error of the setup and never counts as the expected failure.
    return patched_cells(tmp_path, FAULTS / "startup_tenth.patch", planted)


@pytest.mark.xfail(strict=True, reason="listed in signoff/pending as "
                   "rebar:test:startup:tenth_current")
def test_tenth_startup_current_fails_t90(tmp_path, tenth_cells):
    cells = tenth_cells
    try:
        found = benches.run("startup", CORNERS["tt"], tmp_path / "run", ["t90_us"], cells=cells)
    except ngspice.SimError:
        return
    assert found["t90_us"] > T90_MAX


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


def release(final=9.2, tail=0.0, **changed):
    found = {f"{figure}_{tag}_ua": value for tag in RELEASES
             for figure, value in (("final", final), ("tail", tail))}
    return {**found, **changed}


@pytest.mark.parametrize("share, unsettled", [(0.999, []), (1.0, []), (1.001, ["3v3"])])
def test_release_tail_just_past_the_bound(share, unsettled):
    found = release(tail_3v3_ua=share * benches.RELEASE_TAIL * 9.2)
    assert benches.unsettled_releases(found, list(RELEASES)) == unsettled


def test_release_tails_listed_in_release_order():
    moving = 2 * benches.RELEASE_TAIL * 9.2
    found = release(tail_3v6_ua=moving, tail_3v0_ua=moving)
    assert benches.unsettled_releases(found, list(RELEASES)) == ["3v0", "3v6"]


@pytest.mark.parametrize("changed, message", [
    ({"tail_3v0_ua": None}, "no finite number"), ({"final_3v6_ua": math.nan}, "no finite number"),
    ({"tail_3v3_ua": "0.001"}, "no finite number"), ({"final_3v0_ua": 0.0}, "no settled"),
    ({"tail_3v3_ua": -1e-6}, "no settled")])
def test_release_tail_refuses_a_bad_figure(changed, message):
    found = release(**changed)
    with pytest.raises(benches.BenchError, match=message):
        benches.unsettled_releases(found, list(RELEASES))


def test_release_tail_missing_figure_fails():
    found = release()
    del found["tail_3v6_ua"]
    with pytest.raises(benches.BenchError, match="tail_3v6_ua"):
        benches.unsettled_releases(found, list(RELEASES))


def test_release_tail_without_releases_fails():
    with pytest.raises(benches.BenchError, match="no releases"):
        benches.unsettled_releases(release(), [])
