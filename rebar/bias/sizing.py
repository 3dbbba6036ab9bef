# ----------------------------------------------------------------------
# rebar/bias/sizing.py  core study, choice and the sizing table
# ----------------------------------------------------------------------

import json
import math
import sys
from dataclasses import dataclass, replace
from enum import Enum
from pathlib import Path

from rebar.bias import benches, ngspice
from rebar.bias.characterise import FIT_IC, TableError, load_table, resistor_entry
from rebar.bias.core import (
    NMOS,
    PMOS,
    Choices,
    Resistor,
    SizingError,
    deck,
    figures,
    hand_iref,
    nodesets,
    on_grid,
    series_bodies,
    size_core,
)
from rebar.bias.corners import (
    crossings,
    main_corners,
    spec_rows,
    supply_range,
)
from rebar.bias.corners import typical as typical_corner
from rebar.bias.block import (
    BRANCHES,
    PMOS_OUTPUTS,
    SINK_OUTPUTS,
    BlockChoices,
    block_sizes,
    fet_entry,
    size_block,
)
from rebar.bias.model import mos, secant_beta
from rebar.bias.predict import Models, predict
from rebar.bias.publish import check_arguments
from rebar.bias.report import Section, percent, report

ROOT       = Path(__file__).resolve().parents[2]
SIZES      = ROOT / "rebar" / "bias" / "sizes.json"
REPORT     = ROOT / "doc" / "reports" / "sizing.rst"
CASES      = ROOT / "tests" / "cases" / "bias.toml"
LIMITS     = ROOT / "signoff" / "rebar_bias.limits.toml"
RUNS       = ROOT / "build" / "bias"

IREF       = 10e-6
ROW1       = (7.0, 13.0)          # uA
MARGIN     = 0.05                 # at both ends of row 1
LEVELS     = (0.3, 1.0, 4.0, 16.0, 50.0)
K          = 4
CENTRINGS  = 3                    # runs to centre R
SHARES     = (0.0, 0.33, 0.45, 0.5, 0.525, 0.6, 0.7)   # of R in rsil, at typ 27 C


# ----------------------------------------------------------------------
# Table points
# ----------------------------------------------------------------------

def resistor_point(table, kind, res, temp, width):
    return resistor_entry(table, kind, f"{res}_{temp:g}", width)


def resistance(table, resistor, res, temp):
    return sum(resistance_parts(table, resistor, res, temp))


def resistance_parts(table, resistor, res, temp):
    """(rppd, rsil) resistance of R at one point, from the figures of their drawn widths."""
    rppd = resistor_point(table, "rppd", res, temp, resistor.w)
    rsil = resistor_point(table, "rsil", res, temp, resistor.rsil_w) if resistor.has_rsil else None
    return resistor.parts(rppd, rsil)


# ----------------------------------------------------------------------
# Figures of one design
# ----------------------------------------------------------------------

@dataclass(frozen=True)
class Result:
    corner: str
    predicted_ua: float
    simulated_ua: float
    drift: object            # beta R^2 iref over its tt value, minus 1, or None
    product: float           # beta R^2 iref, beta of one M1 unit, in A/V^2 Ohm^2 uA


def unit_squares(core):
    """Squares of one unit of M1, the device whose beta the dc bench measures."""
    m1 = core.m1
    return m1.w * m1.fingers / m1.l


def window_margin(values, window=ROW1):
    """Least relative margin of the values inside the window; negative outside."""
    low, high = window
    margins = [min(value / low - 1, 1 - value / high) for value in values]
    return min(margins)


def worst(values, key=abs):
    """The value of the greatest magnitude, the first of equals."""
    return max(values, key=key)


def spread(values):
    return max(values) / min(values)


def evaluate(core, corners, table, choices, folder, typical=None):
    """Hand and simulated iref, and the drift, at every corner.

    The drift is taken against the beta R^2 iref of the tt corner, which is
    one of the corners or given as typical; without either it is left out.
    """
    jobs = []
    for corner in corners:
        nmos = mos(table, NMOS, corner.process, corner.temp, choices.l_core)
        pmos = mos(table, PMOS, corner.process, corner.temp, choices.l_pmos)
        guesses = nodesets(core, nmos, pmos, corner.vdd)
        jobs.append((deck(core, corner, guesses), folder / corner.name, figures()))
    runs = ngspice.run_all(jobs, ngspice.workers())

    rows = []
    for corner, run in zip(corners, runs):
        nmos = mos(table, NMOS, corner.process, corner.temp, choices.l_core)
        ohms = resistance(table, core.resistor, corner.res, corner.temp)
        predicted = hand_iref(core, nmos, ohms) * 1e6
        beta = secant_beta(nmos, unit_squares(core), run["iref_ua"] * 1e-6, core.notes["ic1"],
                           FIT_IC)
        product = beta * ohms ** 2 * run["iref_ua"]
        rows.append((corner.name, predicted, run["iref_ua"], product))

    if typical is None:
        typical = next((row[3] for row in rows if row[0] == "tt"), None)
    return [Result(name, predicted, simulated,
                   None if typical is None else product / typical - 1, product)
            for name, predicted, simulated, product in rows]


def centred(core, table, choices, folder, corners, centre=None):
    """R scaled so that the corners' least and greatest iref straddle the centre.

    The centre is the geometric middle of the window, unless given. Each
    run rescales R by the ratio of the simulated middle to the centre,
    which in weak inversion is the exact correction.
    """
    centre = centre or math.sqrt(ROW1[0] * ROW1[1])
    for attempt in range(CENTRINGS):
        results = evaluate(core, corners, table, choices, folder / f"centre{attempt}")
        values = [result.simulated_ua for result in results]
        middle = math.sqrt(min(values) * max(values))
        core = rescaled(core, middle / centre)
    return core, evaluate(core, corners, table, choices, folder / "centred")


def rescaled(core, factor):
    """The core with its rppd bodies lengthened by a factor, heads kept."""
    resistor = core.resistor
    length = on_grid(resistor.l * factor)
    return replace(core, resistor=replace(resistor, l=length))


# ----------------------------------------------------------------------
# Study
# ----------------------------------------------------------------------

class Centring(Enum):
    """Corners whose least and greatest iref R is centred on."""
    MAIN      = "the five corners"
    CROSSINGS = "the crossings"
    ALL       = "the five corners and the crossings"


DRIFT_STEP  = 0.001               # the report's 0.1 %
MARGIN_STEP = 0.001


@dataclass(frozen=True)
class Design:
    core: object
    main: list
    crossing: list
    share: object = None     # of R in rsil at typ 27 C, where the share sweep made it
    centred_on: Centring = Centring.MAIN

    @property
    def margin(self):
        return window_margin([result.simulated_ua for result in self.main])

    @property
    def least_margin(self):
        """Least margin to row 1 over the five corners and the sixteen crossings."""
        return window_margin([result.simulated_ua for result in self.main + self.crossing])

    @property
    def drift(self):
        return abs(worst([result.drift for result in self.main]))

    @property
    def drift_steps(self):
        """The drift in steps of the report's resolution, as the choices compare it."""
        return round(self.drift / DRIFT_STEP)

    @property
    def crossing_miss(self):
        """Largest relative distance of a crossing iref outside row 1, zero if all inside."""
        return max(0.0, -window_margin([result.simulated_ua for result in self.crossing]))


def choose(designs, margin=MARGIN):
    """Row 1 with the margin first, then the least drift, then the least crossing miss.

    Drifts are compared at the report's resolution of 0.1 %, so that a
    difference the report cannot show does not overrule the crossings.
    """
    eligible = [design for design in designs if design.margin >= margin]
    if not eligible:
        raise SizingError(f"no design meets row 1 at the five corners with {percent(margin)} "
                          f"margin")
    return min(eligible, key=lambda design: (design.drift_steps, design.crossing_miss))


def study(table, levels=LEVELS, k=K, choices=Choices(), folder=RUNS):
    """One centred design for each inversion level of M1."""
    return [design_at(table, level, k, choices, folder) for level in levels]


def typical_points(table, choices):
    point = typical_corner()
    nmos = mos(table, NMOS, point.process, point.temp, choices.l_core)
    pmos = mos(table, PMOS, point.process, point.temp, choices.l_pmos)
    rppd = resistor_point(table, "rppd", point.res, point.temp, choices.rppd_w)
    return point, nmos, pmos, rppd


def design_at(table, level, k, choices, folder, name=None):
    typical, nmos, pmos, rppd = typical_points(table, choices)
    name = name or f"ic{level:g}"
    core = size_core(IREF, level, k, nmos, pmos, rppd, choices, typical.vdd, name)
    return finished(core, table, choices, folder / name)


def finished(core, table, choices, folder, centre_on=Centring.MAIN):
    """A core centred on the five corners or on the crossings, and run at both."""
    if centre_on is Centring.MAIN:
        core, main = centred(core, table, choices, folder, main_corners())
    elif centre_on is Centring.CROSSINGS:
        core, _ = centred(core, table, choices, folder, crossings())
        main = evaluate(core, main_corners(), table, choices, folder / "main")
    else:
        raise SizingError(f"a core is centred on the five corners or on the crossings, "
                          f"not on {centre_on}")
    typical = next(result.product for result in main if result.corner == "tt")
    crossing = evaluate(core, crossings(), table, choices, folder / "crossings", typical)
    return Design(core, main, crossing, centred_on=centre_on)


# ----------------------------------------------------------------------
# Attempts at the crossings
# ----------------------------------------------------------------------

@dataclass(frozen=True)
class Attempt:
    name: str
    change: str
    design: object
    kept: bool
    reason: str


def attempts(chosen, table, choices=Choices(), folder=RUNS):
    """The three attempts at the crossings, each judged by the rules of the choice."""
    judged = []
    level = chosen.core.notes["ic1"]

    # 1. centring on the crossings
    moved = finished(chosen.core, table, choices, folder / "attempt_centre", Centring.CROSSINGS)
    judged.append(_judged("centring", "R centred on the crossings' least and greatest iref",
                          moved, chosen))

    # 2. inversion level and K
    for k in (2, 8):
        other = design_at(table, level, k, choices, folder / "attempt_k", f"k{k}")
        judged.append(_judged(f"K = {k}", f"K of {k} at the chosen inversion level", other,
                              chosen))

    # 3. one rppd body, then rsil
    resistor = chosen.core.resistor
    long_body = replace(resistor, l=on_grid(resistor.l * resistor.units), units=1)
    core = replace(chosen.core, resistor=long_body)
    judged.append(_judged("one rppd body", "R as one body, the least head resistance",
                          finished(core, table, choices, folder / "attempt_body"), chosen))

    rsil = resistor_point(table, "rsil", "typ", 27, RSIL_W)
    rppd = resistor_point(table, "rppd", "typ", 27, resistor.w)
    total = resistor.resistance(rppd)
    rsil_l = on_grid((total / 3 - 2 * rsil["rhead"]) * RSIL_W / rsil["rsh"])
    kept_rppd = replace(resistor, l=on_grid(resistor.l * 2 / 3))
    core = replace(chosen.core, resistor=replace(kept_rppd, rsil_w=RSIL_W, rsil_l=rsil_l,
                                                 rsil_units=1))
    for centre_on in (Centring.MAIN, Centring.CROSSINGS):
        folder_name = f"attempt_rsil_{centre_on.name.lower()}"
        design = finished(core, table, choices, folder / folder_name, centre_on)
        where = centre_on.value
        judged.append(_judged(f"rsil, centred on {where}",
                              f"a third of R in rsil ({RSIL_W:g} um wide), centred on {where}",
                              design, chosen))
    return judged


RSIL_W = Choices().rsil_w


def _judged(name, change, design, chosen):
    """Kept only where the rules of the choice rank it above the chosen design."""
    if design.margin < MARGIN:
        return Attempt(name, change, design, False,
                       f"row 1 margin {design.margin:.1%} at the five corners, "
                       f"under {percent(MARGIN)}")
    if choose([chosen, design]) is chosen:
        if design.drift_steps > chosen.drift_steps:
            reason = f"drift {design.drift:.1%} over the chosen {chosen.drift:.1%}"
        else:
            reason = (f"crossing miss {design.crossing_miss:.1%} over the chosen "
                      f"{chosen.crossing_miss:.1%}")
        return Attempt(name, change, design, False, reason)
    if design.core.resistor.has_rsil:
        return Attempt(name, change, design, True,
                       f"ranks above the chosen design; the share sweep of Section "
                       f"{Section.SHARES} sets the rsil part of R")
    return Attempt(name, change, design, True, "ranks above the chosen design")


def final(chosen, tried):
    """The pure-rppd core: the chosen design, or a kept rppd attempt ranked above it.

    The attempts are the record of the pure-rppd core, whose level and K
    the share sweep takes; an attempt with an rsil piece is one point of
    that sweep, which sizes the rsil part of R itself.
    """
    kept = [attempt.design for attempt in tried
            if attempt.kept and not attempt.design.core.resistor.has_rsil]
    return choose([chosen, *kept])


# ----------------------------------------------------------------------
# Share of rsil in R
# ----------------------------------------------------------------------

CENTRE_TOLERANCE = 1e-3           # of ln(middle / centre), about 0.1 % of the centre
CENTRINGS_MOST = 8


def with_share(core, table, share, total, choices=Choices()):
    """The core with an R of total Ohm at typ 27 C, the share of it in rsil.

    Each part is drawn in equal bodies of its kind's width, rppd no longer
    than rppd_unit_most and rsil no longer than rsil_unit_most, every body
    with its two heads.
    """
    if not 0 <= share < 1:
        raise SizingError(f"an rsil share of {share:g} leaves no rppd part")
    point = typical_corner()
    rppd = resistor_point(table, "rppd", point.res, point.temp, choices.rppd_w)
    units, body = series_bodies(total * (1 - share), rppd, choices.rppd_w,
                                choices.rppd_unit_most)
    resistor = Resistor(choices.rppd_w, body, units)
    if share > 0:
        rsil = resistor_point(table, "rsil", point.res, point.temp, choices.rsil_w)
        rsil_units, rsil_body = series_bodies(total * share, rsil, choices.rsil_w,
                                              choices.rsil_unit_most)
        resistor = replace(resistor, rsil_w=choices.rsil_w, rsil_l=rsil_body,
                           rsil_units=rsil_units)
    return replace(core, resistor=resistor)


def share_of(table, resistor, point=None):
    """The rsil share of R at a point of the table, typ 27 C unless given."""
    point = point or typical_corner()
    rppd, rsil = resistance_parts(table, resistor, point.res, point.temp)
    return rsil / (rppd + rsil)


def share_design(base, table, share, choices=Choices(), folder=RUNS):
    """A core with the share of R in rsil, R centred on the 21 points.

    R is scaled, both parts together, until the geometric middle of the
    least and greatest simulated iref over the five corners and the
    sixteen crossings sits on sqrt(7 * 13) uA. The first step takes iref
    as 1 / R, the weak-inversion law, and each later one the slope of
    ln iref against ln R between the last two runs.
    """
    point = typical_corner()
    mains, crosses = main_corners(), crossings()
    centre = math.sqrt(ROW1[0] * ROW1[1])
    total = resistance(table, base.resistor, point.res, point.temp)
    runs = []
    for attempt in range(CENTRINGS_MOST):
        core = with_share(base, table, share, total, choices)
        drawn = resistance(table, core.resistor, point.res, point.temp)
        results = evaluate(core, mains + crosses, table, choices, folder / f"centre{attempt}")
        values = [result.simulated_ua for result in results]
        offset = math.log(math.sqrt(min(values) * max(values)) / centre)
        runs.append((abs(offset), attempt, core, results))
        if abs(offset) < CENTRE_TOLERANCE:
            break
        # Only a clearly falling slope is taken, so that two noisy runs cannot send R
        # the wrong way.
        slope = -1.0
        if len(runs) > 1 and math.log(drawn / previous[0]) != 0:
            measured = (offset - previous[1]) / math.log(drawn / previous[0])
            slope = measured if measured < -0.2 else slope
        previous = (drawn, offset)
        total = drawn * math.exp(-offset / slope)
    miss, _, core, results = min(runs, key=lambda run: run[:2])
    if miss >= CENTRE_TOLERANCE:
        raise SizingError(f"R with {share:g} of it in rsil did not centre iref within "
                          f"{CENTRINGS_MOST} runs, {miss:.2%} off at best")
    level = f"{base.level}, rsil {share:g}" if share else base.level
    return Design(replace(core, level=level), results[:len(mains)], results[len(mains):],
                  share, Centring.ALL)


@dataclass(frozen=True)
class Sweep:
    """Designs of each share of R in rsil, the chosen one and what they started from."""
    designs: list
    chosen: object
    base: object              # the pure-rppd design whose devices, level and K they keep
    parts: dict               # share: (rppd, rsil, total) Ohm at typ 27 C
    window: tuple = ROW1
    margin: float = MARGIN


def share_sweep(base, table, shares=SHARES, choices=Choices(), folder=RUNS):
    """One centred design for each share of R in rsil, at the level and K of base."""
    return [share_design(base, table, share, choices, folder / f"share_{share:g}")
            for share in shares]


def sweep_of(base, table, folder=RUNS, shares=SHARES):
    """The share sweep from a pure-rppd design and the share it chooses."""
    designs = share_sweep(base.core, table, shares, folder=folder)
    point = typical_corner()
    parts = {}
    for design in designs:
        rppd, rsil = resistance_parts(table, design.core.resistor, point.res, point.temp)
        parts[design.share] = (rppd, rsil, rppd + rsil)
    return Sweep(designs, choose_share(designs), base, parts)


def choose_share(designs, margin=MARGIN):
    """The widest least margin over the 21 points, then the least drift.

    Both are compared at the report's resolution of 0.1 %; of equals the
    first is taken.
    """
    eligible = [design for design in designs if design.least_margin >= margin]
    if not eligible:
        raise SizingError(f"no share of rsil meets row 1 at the five corners and the "
                          f"crossings with {percent(margin)} margin")
    return min(eligible, key=lambda design: (-round(design.least_margin / MARGIN_STEP),
                                             design.drift_steps))


def tracking(table, core, choices=Choices()):
    """1 / (beta R^2) at each of the five corners over its tt value, and the drift floor.

    The floor is the least worst drift that row 1's window leaves to a
    current that must stay inside it: none where the spread fits.
    """
    values = {}
    for corner in main_corners():
        beta = mos(table, NMOS, corner.process, corner.temp, choices.l_core).beta_sq
        ohms = resistance(table, core.resistor, corner.res, corner.temp)
        values[corner.name] = 1 / (beta * ohms ** 2)
    typical = values["tt"]
    ratios = {name: value / typical for name, value in values.items()}
    return ratios, drift_floor(spread(list(ratios.values())))


def drift_floor(tracked_spread, window=ROW1):
    """Least worst drift that squeezes a spread into the window, split evenly."""
    excess = tracked_spread / (window[1] / window[0])
    return max(0.0, (excess - 1) / (excess + 1))


def crossing_misses(design):
    """(corner, predicted uA, simulated uA) of every crossing outside row 1."""
    low, high = ROW1
    return [(result.corner, result.predicted_ua, result.simulated_ua)
            for result in design.crossing if not low <= result.simulated_ua <= high]


# ----------------------------------------------------------------------
# Sizing table and cases
# ----------------------------------------------------------------------

GENERATED = ("generated by rebar.bias.sizing from rebar/bias/characterisation/table.json; "
             "do not edit by hand, run python -m rebar.bias.sizing")


def core_sizes(design):
    core = design.core
    devices = {
        "M1":  fet_entry(core.m1, NMOS),
        "M2":  fet_entry(core.m2, NMOS),
        "M1C": fet_entry(core.cascode_n, NMOS),
        "M2C": fet_entry(core.cascode_n, NMOS),
        "M3":  fet_entry(core.pmos, PMOS),
        "M3C": fet_entry(core.pmos, PMOS),
        "M4":  fet_entry(core.pmos, PMOS),
        "M4C": fet_entry(core.pmos, PMOS),
        "M5":  fet_entry(core.pmos, PMOS),
        "M5C": fet_entry(core.pmos, PMOS),
        "M6":  fet_entry(core.m1, NMOS),
        "M6C": fet_entry(core.cascode_n, NMOS),
        "MBN": fet_entry(core.bias_n, NMOS),
        "MBP": fet_entry(core.bias_p, PMOS),
    }
    return {
        "level":   core.level,
        "ic1":     round(core.notes["ic1"], 4),
        "iref_ua": round(core.iref * 1e6, 4),
        "k":       core.k,
        "devices": devices,
        "R":       resistor_sizes(core.resistor),
    }


def resistor_sizes(resistor):
    """R of sizes.json: an entry per part, rppd first, then rsil where R has it."""
    parts = {"rppd": {"device": "rppd", "w": round(resistor.w, 4), "l": round(resistor.l, 4),
                      "units": resistor.units}}
    if resistor.has_rsil:
        parts["rsil"] = {"device": "rsil", "w": round(resistor.rsil_w, 4),
                         "l": round(resistor.rsil_l, 4), "units": resistor.rsil_units}
    return parts


def sizes_text(sizes):
    return json.dumps({"generated": GENERATED, **sizes}, indent=2) + "\n"


# cell, kind, device, source entry, ratio at K
CELLS = (
    ("bias_core_pair",     "unit_array",     NMOS, "M1",    lambda k: [1, k, 1]),
    ("bias_core_cascodes", "unit_array",     NMOS, "M1C",   lambda k: [1, 1, 1]),
    ("bias_pmos_mirror",   "cascode_mirror", PMOS, "M3",
     lambda k: [1] + [units for _, units in PMOS_OUTPUTS]),
    ("bias_sink_mirror",   "cascode_mirror", NMOS, "MNS",
     lambda k: [1] + [units for _, units in SINK_OUTPUTS]),
    ("bias_b1_mirror",     "cascode_mirror", NMOS, "MNB1I", lambda k: [1, 1]),
    ("bias_diode_vcn",     "unit_array",     NMOS, "MBN",   lambda k: [1]),
    ("bias_diode_vcs",     "unit_array",     NMOS, "MBS",   lambda k: [1]),
    ("bias_diode_vcb",     "unit_array",     NMOS, "MBB",   lambda k: [1]),
    ("bias_diode_vcp",     "unit_array",     PMOS, "MBP",   lambda k: [1]),
    ("bias_startup_sense", "unit_array",     NMOS, "MSN",   lambda k: [1]),
    ("bias_startup_pull",  "unit_array",     NMOS, "MST1",  lambda k: [1, 1]),
    ("bias_startup_load",  "unit_array",     PMOS, "MSL",   lambda k: [1]),
)


def cases_text(sizes):
    lines = ["# " + "-" * 70,
             "# tests/cases/bias.toml  cells of the bias generator",
             "# " + "-" * 70,
             f"# {GENERATED}", ""]
    devices = {**sizes["core"]["devices"], **sizes["block"]["devices"]}
    for name, kind, device, source, ratio in CELLS:
        fet = devices[source]
        counts = ratio(sizes["core"]["k"])
        lines += ["[[case]]", f'name    = "{name}"', f'kind    = "{kind}"',
                  f'device  = "{device}"', f"w       = {fet['w']:g}", f"l       = {fet['l']:g}",
                  f"fingers = {fet['fingers']}", f"ratio   = {counts}"]
        if counts == [1]:
            lines.append("dummies = 0")
        if kind == "cascode_mirror":
            # Two rows of tall units reach past 20 um from a tie strip (LU.b), so a ring is drawn.
            lines.append("ring    = true")
        lines.append("")

    # R in its parts
    for part, entry in sizes["core"]["R"].items():
        lines += ["[[case]]", f'name    = "bias_core_{part}"', 'kind    = "unit_array"',
                  f'device  = "{entry["device"]}"', f"w       = {entry['w']:g}",
                  f"l       = {entry['l']:g}", f"ratio   = [{entry['units']}]", ""]
    return "\n".join(lines)


# ----------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------

def reason_for(designs, chosen, final, tried, sweep):
    margin = percent(MARGIN)
    eligible = [design.core.level for design in designs if design.margin >= MARGIN]
    text = (f"Of the levels studied, {', '.join(eligible)} meet row 1 at the five corners "
            f"with {margin} margin at both ends. Among them {chosen.core.level} has the "
            f"least drift at the report's resolution, {chosen.drift:.1%}, and the least "
            f"crossing miss of those equal in drift, {chosen.crossing_miss:.1%}.")
    if final is not chosen:
        attempt = next(attempt for attempt in tried if attempt.design is final)
        text += (f" The attempt '{attempt.name}' of Section {Section.ATTEMPTS} "
                 f"({attempt.change}) ranks above it by the same rules, with a drift of "
                 f"{final.drift:.1%} and a crossing miss of {final.crossing_miss:.1%}, so "
                 f"it is the pure-rppd core.")
    best = sweep.chosen
    passing = [design for design in sweep.designs if design.least_margin >= MARGIN]
    text += (f" With its devices, M1 at an inversion coefficient of "
             f"{final.core.notes['ic1']:.2f} and K = {final.core.k}, Section "
             f"{Section.SHARES} sweeps the share of R in rsil with R centred on the five "
             f"corners and the sixteen crossings together. {len(passing)} of the "
             f"{len(sweep.designs)} shares meet row 1 at all 21 points with {margin} "
             f"margin, and a share of {best.share:g} has the widest least margin, "
             f"{best.least_margin:.1%}, with a drift of {best.drift:.1%}, so it is the "
             f"chosen core.")
    return text


def limits(path=LIMITS):
    """Rows of the block's locked table, by name."""
    return spec_rows(path, SizingError)


def models_at(table, core, corner, choices=Choices(), block_choices=BlockChoices()):
    point = f"{corner.process}_{corner.temp:g}"
    figures = {(device, float(length)): entry
               for device in (NMOS, PMOS)
               for length, entry in table["mos"][device][point]["l_um"].items()}
    return Models(
        core=mos(table, NMOS, corner.process, corner.temp, choices.l_core),
        cascode=mos(table, NMOS, corner.process, corner.temp, choices.l_cascode),
        sink=mos(table, NMOS, corner.process, corner.temp, block_choices.sink_l),
        bias=mos(table, NMOS, corner.process, corner.temp, block_choices.bias_l),
        pmos=mos(table, PMOS, corner.process, corner.temp, choices.l_pmos),
        figures=figures,
        resistance=resistance(table, core.resistor, corner.res, corner.temp))


def block_prediction(final, table, folder, choices=Choices(), block_choices=BlockChoices()):
    """The block sized around the final core, and its hand figures."""
    mains = main_corners()
    typical = mains[0]
    models = models_at(table, final.core, typical, choices, block_choices)

    block = size_block(final.core, models.core, models.sink, models.bias, models.pmos,
                       typical.vdd, block_choices)

    # core alone at both ends of the supply range
    least, greatest = supply_range()
    low = [replace(corner, vdd=least) for corner in mains]
    high = [replace(corner, vdd=greatest) for corner in mains]
    at_low = evaluate(final.core, low, table, choices, folder / "supply_low")
    at_high = evaluate(final.core, high, table, choices, folder / "supply_high")
    supply_pct = {corner.name: 100 * (up.simulated_ua / down.simulated_ua - 1)
                  for corner, down, up in zip(mains, at_low, at_high)}

    crosses = crossings()
    wanted = ("ss_rwcs_m40_3v0", "ff_rbcs_p125_3v0")
    headroom_corners = [(corner, result) for corner, result in zip(crosses, final.crossing)
                        if corner.name in wanted]
    return predict(final, block,
                   lambda corner: models_at(table, final.core, corner, choices, block_choices),
                   supply_pct, mains, headroom_corners)


BENCH_FIGURES = {
    "dc":     ["iref_ua", *[f"{branch.name}_ratio" for branch in BRANCHES], benches.PRODUCT],
    "ac":     ["f3db_mhz"],
    "rout":   [f"{branch.name}_{unit}" for branch in BRANCHES if branch.in_rout_row
               for unit in ("mohm", "ua")],
    "supply": ["iref_pct", *[f"{branch.name}_pct" for branch in BRANCHES]],
}


def simulated(folder, sizes=None):
    """The block's benches at tt, and the dc bench at the other corners.

    The benches run on the committed block netlist. With sizes, its bias
    cells and the dc bench's monitor are written from them into the folder,
    so the figures follow the sizes about to be written, not the last
    make block-views.
    """
    mains = main_corners()
    cells, monitor = benches.CELLS, None
    if sizes is not None:
        cells = benches.cells_from(cases_text(sizes), folder / "cells")
        monitor = benches.monitor_param(sizes["core"])

    def deck(name, corner):
        return benches.deck(name, corner, cells=cells, monitor=monitor if name == "dc" else None)

    jobs = [(deck(name, mains[0]), folder / name, figures)
            for name, figures in BENCH_FIGURES.items()]
    jobs += [(deck("dc", corner), folder / f"dc_{corner.name}", [benches.PRODUCT])
             for corner in mains[1:]]
    runs = ngspice.run_all(jobs, ngspice.workers())
    found = {}
    for run in runs[:len(BENCH_FIGURES)]:
        found.update(run)

    typical = found[benches.PRODUCT]
    products = [typical] + [run[benches.PRODUCT] for run in runs[len(BENCH_FIGURES):]]
    found["drift"] = abs(worst([benches.over_typical(product, typical) - 1
                                for product in products]))
    return found


def outputs(table, folder=RUNS):
    """Texts of sizes.json, bias.toml and the report, and the crossing misses."""
    designs = study(table, folder=folder)
    chosen = choose(designs)
    tried = attempts(chosen, table, folder=folder)
    rppd_core = final(chosen, tried)

    # kept attempt on the crossings
    if rppd_core is not chosen and rppd_core.centred_on is Centring.MAIN:
        moved = finished(rppd_core.core, table, Choices(), folder / "final_centre",
                         Centring.CROSSINGS)
        moved = replace(moved, core=replace(moved.core, level=rppd_core.core.level + ", centred"))
        if choose([rppd_core, moved]) is moved:
            tried = tried + [Attempt("centring the kept attempt",
                                     "the kept attempt, its R centred on the crossings",
                                     moved, True, "ranks above the kept attempt")]
            rppd_core = moved

    sweep = sweep_of(rppd_core, table, folder / "shares")
    best = sweep.chosen
    prediction = block_prediction(best, table, folder)
    sizes = {"core": core_sizes(best),
             "block": {"vcs_v": round(prediction.block.vcs, 4),
                       "vcb_v": round(prediction.block.vcb, 4),
                       "devices": block_sizes(prediction.block)},
             "predicted": {"sigma": {branch: round(value, 6)
                                     for branch, value in prediction.tt["sigma"].items()}}}
    misses = crossing_misses(best)
    text = report(table, designs, chosen, tried, best,
                  reason_for(designs, chosen, rppd_core, tried, sweep),
                  sizes["core"], misses, tracking(table, best.core), prediction,
                  sizes["block"], limits(), simulated(folder / "block", sizes), sweep)
    return {SIZES: sizes_text(sizes), CASES: cases_text(sizes), REPORT: text}, misses


def main(argv=None):
    args = check_arguments("python -m rebar.bias.sizing",
                           "compare a fresh run with the committed files", argv)
    try:
        texts, misses = outputs(load_table())
    except (SizingError, TableError, ngspice.SimError, benches.BenchError) as error:
        print(f"sizing: {error}", file=sys.stderr)
        return 1

    if args.check:
        stale = [path for path, text in texts.items()
                 if not path.is_file() or path.read_text() != text]
        for path in stale:
            print(f"sizing: {path.relative_to(ROOT)} differs from a fresh run", file=sys.stderr)
        if stale:
            return 1
        print(f"sizing: {len(texts)} files equal a fresh run")
    else:
        for path, text in texts.items():
            path.parent.mkdir(parents=True, exist_ok=True)
            path.write_text(text)
            print(path.relative_to(ROOT))
    for corner, predicted, simulated in misses:
        print(f"crossing miss {corner}: hand {predicted:.2f} uA, simulated {simulated:.2f} uA")
    return 0


if __name__ == "__main__":
    sys.exit(main())
