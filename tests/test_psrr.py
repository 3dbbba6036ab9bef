# ----------------------------------------------------------------------
# tests/test_psrr.py  psrr bench against a supply sine and by hand
# ----------------------------------------------------------------------

import math
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from rebar.bias import benches, estimates, ngspice
from rebar.bias.block import BRANCHES
from rebar.bias.corners import typical

ROOT    = Path(__file__).resolve().parents[1]
PSRR    = (ROOT / "xschem" / "bench_psrr.spice").read_text()
FIGURES = [f"{branch.name}_db" for branch in BRANCHES]
SUPPLY  = "vsupply vdd GND {vdd} ac 1"

# supply sine of the transient
SINE_VOLTS = 0.01
SINE_HZ    = 1e6
SINE_START = 8e-6           # s, after the core has taken up the sine
SINE_CYCLES = 4
SINE_STEP  = 5e-9           # s, largest time step

SINE_SPREAD_DB = 1.0
HAND_SPREAD_DB = 20 * math.log10(2)

def sine_deck(text):
    """The psrr bench with a 10 mV sine on the supply in place of its ac drive.

    Each branch's figure is its current's part at the sine's frequency, from
    its products with a sine and a cosine over whole cycles.
    """
    if text.count(SUPPLY) != 1 or len(benches.CONTROL.findall(text)) != 1:
        raise ValueError("the bench holds no single ac supply and .control block")
    text = text.replace(SUPPLY, f"vsupply vdd GND sin({{vdd}} {SINE_VOLTS:g} {SINE_HZ:g})")
    stop = SINE_START + SINE_CYCLES / SINE_HZ
    span = f"from={SINE_START:g} to={stop:g}"
    lines = ["option method=gear",
             f"tran 1e-9 {stop:g} 0 {SINE_STEP:g}", f"let phase = 2 * pi * {SINE_HZ:g} * time"]
    for branch in BRANCHES:
        name = branch.name
        lines += [f"let {name}_i = {branch.current}",
                  f"meas tran {name}_mean avg {name}_i {span}",
                  f"let {name}_sin = ({name}_i - {name}_mean) * sin(phase)",
                  f"let {name}_cos = ({name}_i - {name}_mean) * cos(phase)",
                  f"meas tran {name}_in integ {name}_sin {span}",
                  f"meas tran {name}_quad integ {name}_cos {span}",
                  f"let {name}_db = -20 * log10(2 * sqrt({name}_in ^ 2 + {name}_quad ^ 2) "
                  f"* {SINE_HZ:g} / {SINE_CYCLES} / {SINE_VOLTS:g} / {name}_mean)",
                  f"print {name}_db"]
    return benches.with_control(text, lines)


def agrees(bench_db, other_db, spread_db):
    for value in (bench_db, other_db):
        if isinstance(value, bool) or not isinstance(value, (int, float)) \
                or not math.isfinite(value):
            raise ValueError(f"{value!r} is no finite figure in dB")
    return abs(bench_db - other_db) <= spread_db


def stack_db(op, devices, name):
    """Hand psrr of a source branch from its own cascoded pmos stack.

    1 V on vdd falls across the stack, whose admittance is 1 / R_out and the
    cascodes' drain junctions, which sit on vdd through their bulk.
    """
    cascodes, _ = estimates.branch_devices(devices, name)
    rout = estimates.rout_estimates(op, devices)[f"{name}_mohm"] * 1e6
    junction = estimates.total(op, cascodes, "cjd")
    current = abs(estimates.total(op, cascodes, "ids"))
    admittance = math.hypot(1 / rout, 2 * math.pi * SINE_HZ * junction)
    return -20 * math.log10(admittance / current)


# ----------------------------------------------------------------------
# Decks and comparisons
# ----------------------------------------------------------------------

def test_sine_deck_drives_the_supply_and_keeps_the_outputs_held():
    deck = sine_deck(PSRR)
    assert "vsupply vdd GND sin({vdd} 0.01 1e+06)" in deck and SUPPLY not in deck
    assert "ac lin" not in deck and deck.count(".control") == 1
    assert "vb5 b5 GND 2.1" in deck and "vb2 b2 GND 1.2" in deck


@pytest.mark.parametrize("old, new", [(SUPPLY, "vsupply vdd GND {vdd}"),
                                      (".endc", "* endc")])
def test_sine_deck_of_a_garbled_bench_fails(old, new):
    with pytest.raises(ValueError, match="no single ac supply"):
        sine_deck(PSRR.replace(old, new))


@pytest.mark.parametrize("bench, other, spread, wanted", [
    (30.0, 31.01, SINE_SPREAD_DB, False), (30.0, 30.99, SINE_SPREAD_DB, True),
    (31.01, 30.0, SINE_SPREAD_DB, False), (30.99, 30.0, SINE_SPREAD_DB, True),
    (30.0, 36.03, HAND_SPREAD_DB, False), (30.0, 36.01, HAND_SPREAD_DB, True),
    (36.03, 30.0, HAND_SPREAD_DB, False), (36.01, 30.0, HAND_SPREAD_DB, True)])
def test_agreement_limits(bench, other, spread, wanted):
    assert agrees(bench, other, spread) is wanted


@pytest.mark.parametrize("bench, other", [(None, 30.0), (30.0, "30"), (float("nan"), 30.0),
                                          (30.0, float("inf")), (True, 30.0)])
def test_agreement_refuses_a_bad_figure(bench, other):
    with pytest.raises(ValueError, match="no finite figure"):
        agrees(bench, other, SINE_SPREAD_DB)


# ----------------------------------------------------------------------
# Runs at tt
# ----------------------------------------------------------------------

def run(text, folder):
    path = folder.with_suffix(".spice")
    path.write_text(text)
    try:
        return benches.run("psrr", typical(), folder, FIGURES, path)
    except ngspice.SimError as error:
        return error


@pytest.fixture(scope="module")
def tt(tmp_path_factory):
    """The committed bench, the sine, a bench with b2's current reversed, and the op."""
    folder = tmp_path_factory.mktemp("psrr")
    reversed_b2 = PSRR.replace("let b2_dc = -i(vb2)", "let b2_dc = i(vb2)")
    assert reversed_b2 != PSRR
    decks = {"committed": PSRR, "sine": sine_deck(PSRR), "reversed": reversed_b2}
    with ThreadPoolExecutor(max_workers=3) as pool:
        futures = {name: pool.submit(run, text, folder / name) for name, text in decks.items()}
        found = {name: future.result() for name, future in futures.items()}
    found["op"] = estimates.run_op(folder / "op")
    return found


def figures_of(tt, name):
    found = tt[name]
    if isinstance(found, Exception):
        pytest.fail(f"the {name} deck failed: {found}")
    return found


def test_sine_agrees_with_the_ac_figure_at_every_branch(tt):
    bench, sine = figures_of(tt, "committed"), figures_of(tt, "sine")
    pairs = {name: (bench[name], sine[name]) for name in FIGURES}
    assert all(agrees(bench[name], sine[name], SINE_SPREAD_DB) for name in FIGURES), pairs


def test_reversed_op_current_voids_the_run(tt):
    assert isinstance(tt["reversed"], ngspice.SimError)
    assert "log10" in str(tt["reversed"])


@pytest.mark.xfail(strict=True, reason="b5's own pmos stack gives 44.2 dB at tt against the "
                   "bench's 31.9 dB, because vgp lags vdd by 2.5 mV per V at 1 MHz and every "
                   "pmos copy turns that into current")
def test_stack_estimate_within_a_factor_of_two(tt):
    hand = stack_db(tt["op"], estimates.block_devices(), "b5")
    assert agrees(figures_of(tt, "committed")["b5_db"], hand, HAND_SPREAD_DB), hand
