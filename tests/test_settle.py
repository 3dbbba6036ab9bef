# ----------------------------------------------------------------------
# tests/test_settle.py  settle bench: step sense, window and fault
# ----------------------------------------------------------------------

import math
import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from rebar.bias import benches, ngspice
from rebar.bias.block import BRANCHES
from rebar.bias.corners import typical

ROOT    = Path(__file__).resolve().parents[1]
FAULT   = ROOT / "tests" / "faults" / "settle_reversed.patch"
SETTLE  = (ROOT / "xschem" / "bench_settle.spice").read_text()
FIGURES = [f"{branch.name}_ns" for branch in BRANCHES]

STEP_VOLTS = 1.0
# Halving the step ceiling from 2 ns to 1 ns moves b1's figure at tt by
# 0.16 ns, so a change of the figure is only counted above three times that.
FIGURE_CHANGE_NS = 0.5

_PWL = re.compile(r"^v(b\d) b\d GND pwl\(0 (\S+) (\S+) (\S+) (\S+) (\S+)\)$", re.M)


# ----------------------------------------------------------------------
# Steps of the deck
# ----------------------------------------------------------------------

def steps(text):
    """{branch: (held volts, step time, moved volts)} of the deck's output sources."""
    found = {}
    for match in _PWL.finditer(text):
        name = match.group(1)
        try:
            held, time, again, edge, moved = (float(field) for field in match.group(2, 3, 4, 5, 6))
        except ValueError:
            raise ValueError(f"{name}: cannot read {match.group(0)!r}") from None
        if held != again or edge <= time:
            raise ValueError(f"{name}: {match.group(0)!r} is no single step")
        if name in found:
            raise ValueError(f"{name} has two sources")
        found[name] = (held, time, moved)
    missing = [branch.name for branch in BRANCHES if branch.name not in found]
    if missing:
        raise ValueError(f"no stepped source of {', '.join(missing)}")
    return found


def wrong_steps(text):
    """Branches whose step does not go 1 V from its held voltage toward the other rail."""
    wrong = []
    for branch in BRANCHES:
        held, _, moved = steps(text)[branch.name]
        volts = branch.held_at
        toward = 1 if branch.sense == "sink" else -1
        if not (math.isclose(held, volts, abs_tol=1e-9)
                and math.isclose(moved - held, toward * STEP_VOLTS, abs_tol=1e-9)):
            wrong.append(branch.name)
    return wrong


def patched(folder, planted):
    copy = planted(folder, FAULT, "xschem/bench_settle.spice") / "xschem" / "bench_settle.spice"
    assert copy.read_text() != SETTLE
    return copy


def window_cut(text, name, after):
    """The deck with a branch's window ending a time after its step."""
    _, time, _ = steps(text)[name]
    end = re.search(rf"^meas tran {name}_end find {name}_i at=(\S+)$", text, re.M)
    hold = re.search(rf"^meas tran {name}_tail max {name}_dev from=(\S+) to=", text, re.M)
    assert end and hold, f"the deck holds no end or hold measure of {name}"
    new_end = time + after
    new_hold = new_end - (float(end[1]) - float(hold[1]))
    lines = []
    for line in text.splitlines():
        if line.startswith(f"meas tran {name}_"):
            line = line.replace(f"at={end[1]}", f"at={new_end:g}")
            line = line.replace(f"to={end[1]}", f"to={new_end:g}")
            line = line.replace(f"from={hold[1]}", f"from={new_hold:g}")
        lines.append(line)
    cut = "\n".join(lines) + "\n"
    assert cut.count(f"{new_end:g}") == 3, "the window's end is not on three measures"
    return cut


def held_flat(text, name):
    """The deck with a branch's source held, so that it never steps."""
    held, _, _ = steps(text)[name]
    flat, count = re.subn(rf"^v{name} {name} GND pwl\(.*\)$", f"v{name} {name} GND {held:g}",
                          text, flags=re.M)
    assert count == 1
    return flat


def test_committed_steps_go_one_volt_toward_the_other_rail():
    assert wrong_steps(SETTLE) == []


def test_steps_are_staggered_in_branch_order():
    times = [steps(SETTLE)[branch.name][1] for branch in BRANCHES]
    assert times == sorted(times) and len(set(times)) == len(times)


def test_reversed_fault_is_a_wrong_step(tmp_path, planted):
    assert wrong_steps(patched(tmp_path, planted).read_text()) == ["b2"]


@pytest.mark.parametrize("held, moved, wrong", [
    ("1.2", "2.200000002", ["b2"]), ("1.2", "2.2000000005", []), ("1.2", "2.199999998", ["b2"]),
    ("1.2", "0.2", ["b2"]), ("1.200000002", "2.200000002", ["b2"])])
def test_step_of_another_size_or_start_is_wrong(held, moved, wrong):
    text = SETTLE.replace("vb2 b2 GND pwl(0 1.2 4e-06 1.2 4.001e-06 2.2)",
                          f"vb2 b2 GND pwl(0 {held} 4e-06 {held} 4.001e-06 {moved})")
    assert text != SETTLE
    assert wrong_steps(text) == wrong


@pytest.mark.parametrize("old, new, message", [
    ("vb3 b3 GND pwl(0 1.2 7e-06 1.2 7.001e-06 2.2)", "vb3 b3 GND 1.2", "no stepped source of b3"),
    ("4.001e-06 2.2)", "4.001e-06x 2.2)", "cannot read"),
    ("4.001e-06 2.2)", "3.9e-06 2.2)", "no single step"),
])
def test_garbled_step_fails(old, new, message):
    assert SETTLE.count(old) == 1
    with pytest.raises(ValueError, match=message):
        wrong_steps(SETTLE.replace(old, new))


# ----------------------------------------------------------------------
# Runs at tt
# ----------------------------------------------------------------------

def run(text, folder):
    path = folder.with_suffix(".spice")
    path.write_text(text)
    try:
        return benches.run("settle", typical(), folder, FIGURES, path)
    except ngspice.SimError as error:
        return error


@pytest.fixture(scope="module")
def runs(tmp_path_factory, planted):
    """The committed deck, the fault, a cut window and a flat branch, three at a time."""
    folder = tmp_path_factory.mktemp("settle")
    decks = {"committed": SETTLE,
             "reversed": patched(folder / "fault", planted).read_text(),
             "cut": window_cut(SETTLE, "b2", 2e-9),
             "flat": held_flat(SETTLE, "b2")}
    with ThreadPoolExecutor(max_workers=3) as pool:
        futures = {name: pool.submit(run, text, folder / name) for name, text in decks.items()}
        return {name: future.result() for name, future in futures.items()}


def figures_of(runs, name):
    found = runs[name]
    if isinstance(found, Exception):
        pytest.fail(f"the {name} deck failed: {found}")
    return found


def test_committed_figures_are_positive_and_inside_their_windows(runs):
    found = figures_of(runs, "committed")
    for name in FIGURES:
        assert 0 < found[name] < 3000, (name, found[name])


def test_reversed_step_still_runs(runs):
    found = figures_of(runs, "reversed")
    assert all(0 < found[name] < 3000 for name in FIGURES), found


@pytest.mark.xfail(strict=True, reason="the figure is set by the 1 ns edge and the drain "
                   "charge it moves: reversed, b2 gives 3.55 ns against 3.47 ns at tt on "
                   "the block's schematic")
def test_reversed_step_moves_the_figure(runs):
    change = figures_of(runs, "reversed")["b2_ns"] - figures_of(runs, "committed")["b2_ns"]
    assert abs(change) > FIGURE_CHANGE_NS


def test_window_that_ends_before_the_current_settles_fails(runs):
    assert isinstance(runs["cut"], ngspice.SimError)
    assert "b2 moves by over" in str(runs["cut"])


def test_branch_that_never_leaves_the_band_fails(runs):
    assert isinstance(runs["flat"], ngspice.SimError)
    assert "b2_last" in str(runs["flat"])
