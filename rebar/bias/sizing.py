# ----------------------------------------------------------------------
# rebar/bias/sizing.py  core study, choice and the sizing table
# ----------------------------------------------------------------------

import argparse
import json
import math
import sys
from dataclasses import asdict, dataclass, replace
from pathlib import Path

from rebar.bias import ngspice
from rebar.bias.characterise import load_table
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
    size_core,
)
from rebar.bias.corners import crossings, main_corners
from rebar.bias.model import Mos

ROOT       = Path(__file__).resolve().parents[2]
SIZES      = ROOT / "rebar" / "bias" / "sizes.json"
REPORT     = ROOT / "doc" / "reports" / "sizing.rst"
RUNS       = ROOT / "build" / "bias"

IREF       = 10e-6
ROW1       = (7.0, 13.0)          # uA, the specification's window
MARGIN     = 0.05                 # wanted at both ends of row 1 at the five corners
LEVELS     = (0.3, 1.0, 4.0, 16.0, 50.0)
K          = 4
CENTRINGS  = 3                    # runs that move R to the centre of the window


# ----------------------------------------------------------------------
# Table points
# ----------------------------------------------------------------------

def mos(table, device, process, temp, l):
    point = table["mos"][device][f"{process}_{temp:g}"]["l_um"][f"{l:g}"]
    return Mos(point["vt"], point["beta_sq"], point["n"], temp)


def resistor_point(table, kind, res, temp):
    return table[kind][f"{res}_{temp:g}"]


def resistance(table, resistor, res, temp):
    rsil = resistor_point(table, "rsil", res, temp) if resistor.rsil_l else None
    return resistor.resistance(resistor_point(table, "rppd", res, temp), rsil)


# ----------------------------------------------------------------------
# Figures of one design
# ----------------------------------------------------------------------

@dataclass(frozen=True)
class Result:
    corner: str
    predicted_ua: float
    simulated_ua: float
    drift: float             # beta R^2 iref over its typical value, minus 1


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


def evaluate(core, corners, table, choices, folder):
    """Hand and simulated iref, and the drift, at every corner."""
    jobs = []
    for corner in corners:
        nmos = mos(table, NMOS, corner.process, corner.temp, choices.l_core)
        pmos = mos(table, PMOS, corner.process, corner.temp, choices.l_pmos)
        moved = replace(core, notes=_nodesets_at(core, nmos, pmos, corner.vdd))
        jobs.append((deck(moved, corner, nodesets(moved)), folder / corner.name, figures()))
    runs = ngspice.run_all(jobs, ngspice.workers())

    rows = []
    for corner, run in zip(corners, runs):
        nmos = mos(table, NMOS, corner.process, corner.temp, choices.l_core)
        ohms = resistance(table, core.resistor, corner.res, corner.temp)
        predicted = hand_iref(core, nmos, ohms) * 1e6
        product = nmos.beta_sq * ohms ** 2 * run["iref_ua"]
        rows.append((corner.name, predicted, run["iref_ua"], product))

    typical = next((row for row in rows if row[0] == "tt"), None)
    if typical is None:
        raise SizingError("the drift is taken against the tt corner, which is missing")
    return [Result(name, predicted, simulated, product / typical[3] - 1)
            for name, predicted, simulated, product in rows]


def _nodesets_at(core, nmos, pmos, vdd):
    notes = dict(core.notes)
    notes["vgn"] = nmos.vgs(core.iref, core.m1.squares)
    notes["vgp"] = vdd - pmos.vgs(core.iref, core.pmos.squares)
    notes["vcp"] = vdd - (core.notes["held_p"] + pmos.vgs(core.iref, core.pmos.squares))
    return notes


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

@dataclass(frozen=True)
class Design:
    core: object
    main: list
    crossing: list

    @property
    def margin(self):
        return window_margin([result.simulated_ua for result in self.main])

    @property
    def drift(self):
        return abs(worst([result.drift for result in self.main]))

    @property
    def crossing_miss(self):
        """Largest relative distance of a crossing iref outside row 1, zero if all inside."""
        return max(0.0, -window_margin([result.simulated_ua for result in self.crossing]))


def choose(designs, margin=MARGIN):
    """Row 1 with the margin first, then the least drift, then the least crossing miss."""
    eligible = [design for design in designs if design.margin >= margin]
    if not eligible:
        raise SizingError(f"no design meets row 1 at the five corners with {margin:.0%} margin")
    return min(eligible, key=lambda design: (design.drift, design.crossing_miss))


def study(table, levels=LEVELS, k=K, choices=Choices(), folder=RUNS):
    mains = main_corners()
    crosses = crossings()
    typical = next(corner for corner in mains if corner.name == "tt")
    nmos = mos(table, NMOS, typical.process, typical.temp, choices.l_core)
    pmos = mos(table, PMOS, typical.process, typical.temp, choices.l_pmos)
    rppd = resistor_point(table, "rppd", typical.res, typical.temp)

    designs = []
    for level in levels:
        name = f"ic{level:g}"
        core = size_core(IREF, level, k, nmos, pmos, rppd, choices, typical.vdd, name)
        core, main = centred(core, table, choices, folder / name, mains)
        crossing = evaluate(core, crosses, table, choices, folder / name / "crossings")
        designs.append(Design(core, main, crossing))
    return designs


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m rebar.bias.sizing")
    parser.parse_args(argv)
    try:
        table = load_table()
        designs = study(table)
        chosen = choose(designs)
    except (SizingError, ngspice.SimError) as error:
        print(f"sizing: {error}", file=sys.stderr)
        return 1
    for design in designs:
        print(design.core.level, f"margin {design.margin:+.3f}", f"drift {design.drift:.3f}",
              f"crossing miss {design.crossing_miss:.3f}",
              [round(result.simulated_ua, 2) for result in design.main])
    print("chosen", chosen.core.level)
    return 0


if __name__ == "__main__":
    sys.exit(main())
