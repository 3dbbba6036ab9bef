# ----------------------------------------------------------------------
# rebar/bias/mismatch.py  mirror mismatch from the kit's coefficients
# ----------------------------------------------------------------------

import argparse
import json
import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from rebar.bias import ngspice
from rebar.bias.characterise import TableError, load_table, read_rows
from rebar.bias.core import NMOS, PMOS, Fet
from rebar.bias.corners import typical
from rebar.bias.model import mos
from rebar.views.spice import parse_number

ROOT      = Path(__file__).resolve().parents[2]
DECKS     = Path(__file__).resolve().parent / "mismatch"
SIZES     = Path(__file__).resolve().parent / "sizes.json"
RUNS      = ROOT / "build" / "mismatch"
KIT_LIB   = "libs.tech/ngspice/models/sg13g2_moshv_mismatch.lib"

SAMPLES   = 300
SEED      = 1
TYPICAL   = typical()
PROCESS   = TYPICAL.process
TEMP      = TYPICAL.temp
SUPPLY    = TYPICAL.vdd
TOLERANCE = 0.15              # a 300-sample sigma alone spreads by about 4 %
WORKERS   = 3
CURRENT   = 10e-6             # per unit, the core's iref

# kit parameter of each coefficient, after the device prefix
PARAMETERS = {
    "delvto": "delvto_mm",    # V um
    "factuo": "factuo_mm",    # um
    "dw":     "dw_mm",        # m
    "dl":     "dl_mm",        # m
}
PREFIXES = {NMOS: "sg13g2_hv_nmos", PMOS: "sg13g2_hv_pmos"}
POLARITY = {NMOS: 1, PMOS: -1}


class MismatchError(RuntimeError):
    """A coefficient, a bench or a Monte Carlo result that cannot be used."""


# ----------------------------------------------------------------------
# Kit coefficients
# ----------------------------------------------------------------------

@dataclass(frozen=True)
class Coefficients:
    delvto: float
    factuo: float
    dw: float
    dl: float


def kit_lib():
    root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    return root / ngspice.KIT / KIT_LIB


def coefficients(device, path=None):
    """The four mismatch parameters of a device, read from the kit's .param lines.

    A parameter that is missing, given twice, or not a positive SPICE
    number fails, naming the parameter and the file.
    """
    if device not in PREFIXES:
        raise MismatchError(f"{device}: no mismatch parameters for this device; "
                            f"known are {', '.join(PREFIXES)}")
    path = Path(path) if path is not None else kit_lib()
    if not path.is_file():
        raise MismatchError(f"{path}: no such mismatch library")
    lines = path.read_text(errors="replace").splitlines()

    values = {}
    for field, suffix in PARAMETERS.items():
        name = f"{PREFIXES[device]}_{suffix}"
        mention = re.compile(rf"^\s*\.param\s+{name}\b", re.IGNORECASE)
        strict = re.compile(rf"^\s*\.param\s+{name}\s*=\s*(\S+)\s*$", re.IGNORECASE)
        found = [(number, line) for number, line in enumerate(lines, start=1)
                 if mention.match(line)]
        if not found:
            raise MismatchError(f"{path}: {name} is missing")
        if len(found) > 1:
            raise MismatchError(f"{path}: {name} is set on lines "
                                f"{', '.join(str(number) for number, _ in found)}")
        number, line = found[0]
        match = strict.match(line)
        try:
            value = float(parse_number(match.group(1))) if match else None
        except ValueError:
            value = None
        if value is None or not math.isfinite(value) or value <= 0:
            raise MismatchError(f"{path}:{number}: {name} is garbled, '{line.strip()}'")
        values[field] = value
    return Coefficients(**values)


# ----------------------------------------------------------------------
# Equation
# ----------------------------------------------------------------------

def unit_terms(unit, gm_id, coefficients):
    """Variance of one unit's current at a fixed gate voltage, term by term.

    The kit draws delvto and factuo for each instance with a sigma of the
    coefficient over sqrt(m l w) in um, where w is the instance's whole
    width (every finger), so the area is that of the unit. It also draws
    the drawn w and l of each instance with an absolute sigma, which does
    not shrink with area. The current goes as factuo W/L at a VT shifted by
    delvto, so dI/I = dfactuo + dW/W - dL/L - (gm/ID) dVT.
    """
    width = unit.w * unit.fingers
    area = width * unit.l
    return {
        "vt":   (gm_id * coefficients.delvto) ** 2 / area,
        "beta": coefficients.factuo ** 2 / area,
        "w":    (coefficients.dw / (width * 1e-6)) ** 2,
        "l":    (coefficients.dl / (unit.l * 1e-6)) ** 2,
    }


def pair_terms(device, unit, n_in, n_out, current_per_unit, mos, kit=None):
    """Variance of Iout/Iin of a mirror of unit devices, term by term.

    Every unit must be an instance of its own, as core.Fet.netlist writes
    them. The kit's m= would share one w and l draw among its m copies, so
    the w and l terms would then not fall with the count.
    """
    for count in (n_in, n_out):
        if not isinstance(count, int) or count < 1:
            raise MismatchError(f"a mirror side of {count!r} units is no positive count")
    if not current_per_unit > 0:
        raise MismatchError(f"a unit current of {current_per_unit!r} A is not positive")
    gm_id = mos.gm_id(current_per_unit, unit.w * unit.fingers / unit.l)
    scale = 1 / n_in + 1 / n_out
    terms = unit_terms(unit, gm_id, coefficients(device, kit))
    return {name: scale * variance for name, variance in terms.items()}


def pair_sigma(device, unit, n_in, n_out, current_per_unit, mos, kit=None):
    """Relative sigma of Iout/Iin of a mirror of n_in and n_out unit devices.

    sigma^2 = (1/n_in + 1/n_out) [((gm/ID)^2 A_VT^2 + A_beta^2) / (W L)
    + (dW/W)^2 + (dL/L)^2], with W the unit's whole width in um and gm/ID
    from the hand model at the unit's inversion coefficient.
    """
    return math.sqrt(sum(pair_terms(device, unit, n_in, n_out, current_per_unit,
                                    mos, kit).values()))


def chain_sigma(pairs):
    """Relative sigma of a chain of independent mirrors, whose variances add."""
    sigmas = list(pairs)
    if not sigmas:
        raise MismatchError("a chain of no mirrors has no sigma")
    for sigma in sigmas:
        if not (isinstance(sigma, (int, float)) and math.isfinite(sigma) and sigma >= 0):
            raise MismatchError(f"a pair sigma of {sigma!r} is no finite non-negative number")
    return math.sqrt(sum(sigma ** 2 for sigma in sigmas))


# ----------------------------------------------------------------------
# Benches
# ----------------------------------------------------------------------

@dataclass(frozen=True)
class Bench:
    name: str
    device: str
    unit: Fet
    current: float                # per unit
    n_in: int = 1
    n_out: int = 1


def sized_unit(name, sizes=SIZES):
    """One unit of a core device of the sizing table, as w, fingers and l."""
    path = Path(sizes)
    if not path.is_file():
        raise MismatchError(f"{path}: no such sizing table")
    try:
        entry = json.loads(path.read_text())["core"]["devices"][name]
        return entry["device"], Fet(entry["w"], entry["l"], entry["fingers"])
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise MismatchError(f"{path}: no usable entry for {name}, {error!r}") from None


def benches(sizes=SIZES):
    """M3 and M1 at 10 uA each, and M3 with four times the fingers at 40 uA.

    The larger unit keeps M3's inversion level, so only the area moves.
    """
    pmos_device, pmos_unit = sized_unit("M3", sizes)
    nmos_device, nmos_unit = sized_unit("M1", sizes)
    large = Fet(pmos_unit.w, pmos_unit.l, 4 * pmos_unit.fingers)
    return [Bench("M3", pmos_device, pmos_unit, CURRENT),
            Bench("M1", nmos_device, nmos_unit, CURRENT),
            Bench("M3x4", pmos_device, large, 4 * CURRENT)]


def predicted(bench, table, process=PROCESS, temp=TEMP, kit=None):
    model = mos(table, bench.device, process, temp, bench.unit.l)
    return pair_sigma(bench.device, bench.unit, bench.n_in, bench.n_out, bench.current,
                      model, kit)


# ----------------------------------------------------------------------
# Monte Carlo
# ----------------------------------------------------------------------

def mirror_deck(bench, samples=SAMPLES, seed=SEED, process=PROCESS, temp=TEMP):
    if bench.device not in POLARITY:
        raise MismatchError(f"{bench.name}: no deck for device {bench.device}")
    if not isinstance(samples, int) or samples < 2:
        raise MismatchError(f"{bench.name}: {samples!r} samples give no sigma")
    template = DECKS / "mirror.sp"
    if not template.is_file():
        raise MismatchError(f"{template}: no such deck template")

    rail = "0" if POLARITY[bench.device] > 0 else "vdd"
    side_in = Fet(bench.unit.w, bench.unit.l, bench.unit.fingers, bench.n_in)
    side_out = Fet(bench.unit.w, bench.unit.l, bench.unit.fingers, bench.n_out)
    netlist = (side_in.netlist("min", "d", "d", rail, rail, bench.device)
               + side_out.netlist("mout", "out", "d", rail, rail, bench.device))
    if POLARITY[bench.device] > 0:
        source, sense = ("vdd", "d"), ("held", "out")
    else:
        source, sense = ("d", "0"), ("out", "held")

    return template.read_text().format(
        name=bench.name, device=bench.device, n_in=bench.n_in, n_out=bench.n_out,
        process=process, temp=f"{temp:g}", supply=f"{SUPPLY:g}",
        source_from=source[0], source_to=source[1],
        input_current=f"{bench.current * bench.n_in:.6g}",
        output_current=f"{bench.current * bench.n_out:.6g}",
        sense_plus=sense[0], sense_minus=sense[1],
        netlist="\n".join(netlist), seed=seed, samples=samples)


def title(deck):
    return deck.splitlines()[0].lstrip("* ").strip()


def sample_fault(index, row):
    if len(row) == 2 and all(map(math.isfinite, row)) and row[0] == index and row[1] > 0:
        return None
    return f"sample {index} and a positive ratio"


def read_ratios(path, deck_title, samples):
    """Iout/Iin over its design ratio for every sample; a short or garbled file fails."""
    path = Path(path)
    rows = read_rows(path, deck_title, MismatchError, ["sample_index", "ratio"], sample_fault)
    ratios = [row[1] for row in rows]
    if len(ratios) != samples:
        raise MismatchError(f"{deck_title}: {path.name} holds {len(ratios)} samples "
                            f"of {samples}")
    return np.array(ratios)


def monte_carlo(mirrors, folder, samples=SAMPLES, seed=SEED, process=PROCESS, temp=TEMP,
                workers=WORKERS):
    """Sample ratios of each bench, one run folder and one ngspice thread each."""
    decks = [mirror_deck(bench, samples, seed, process, temp) for bench in mirrors]
    jobs = [(deck, Path(folder) / bench.name, ["samples_done"])
            for bench, deck in zip(mirrors, decks)]
    printed = ngspice.run_all(jobs, min(workers, WORKERS))
    found = []
    for (deck, run_folder, _), figures in zip(jobs, printed):
        if figures["samples_done"] != samples:
            raise MismatchError(f"{title(deck)}: ran {figures['samples_done']:g} samples "
                                f"of {samples}")
        found.append(read_ratios(run_folder / "ratios.dat", title(deck), samples))
    return found


# ----------------------------------------------------------------------
# Comparison
# ----------------------------------------------------------------------

@dataclass(frozen=True)
class Outcome:
    name: str
    predicted: float
    measured: float

    @property
    def miss(self):
        return self.measured / self.predicted - 1


def relative_sigma(ratios):
    return float(np.std(ratios, ddof=1) / np.mean(ratios))


def failures(outcomes, tolerance=TOLERANCE):
    """Every outcome whose measured sigma is off the equation by more than the tolerance."""
    return [f"{outcome.name}: Monte Carlo {outcome.measured:.4g}, equation "
            f"{outcome.predicted:.4g}, {outcome.miss:+.1%} off, past {tolerance:.0%}"
            for outcome in outcomes if not abs(outcome.miss) <= tolerance]


# ----------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m rebar.bias.mismatch",
        description="Mirror mismatch of the core's units, equation against ngspice Monte Carlo.")
    parser.add_argument("--samples", type=int, default=SAMPLES)
    parser.add_argument("--seed", type=int, default=SEED)
    parser.add_argument("--runs", type=Path, default=RUNS)
    args = parser.parse_args(argv)

    try:
        table = load_table()
        mirrors = benches()
        ratios = monte_carlo(mirrors, args.runs, args.samples, args.seed)
        rows = [Outcome(bench.name, predicted(bench, table), relative_sigma(found))
                for bench, found in zip(mirrors, ratios)]
    except (MismatchError, TableError, ngspice.SimError) as error:
        print(f"mismatch: {error}", file=sys.stderr)
        return 1

    print(f"{args.samples} samples, seed {args.seed}, {PROCESS} {TEMP:g} C")
    print(f"{'bench':<6} {'device':<13} {'W um':>7} {'L um':>5} {'I uA':>5} "
          f"{'IC':>6} {'gm/ID':>6} {'equation':>9} {'MC':>8} {'miss':>7}")
    for bench, row in zip(mirrors, rows):
        model = mos(table, bench.device, PROCESS, TEMP, bench.unit.l)
        width = bench.unit.w * bench.unit.fingers
        squares = width / bench.unit.l
        print(f"{bench.name:<6} {bench.device:<13} {width:>7.2f} {bench.unit.l:>5g} "
              f"{bench.current * 1e6:>5g} {model.ic(bench.current, squares):>6.3g} "
              f"{model.gm_id(bench.current, squares):>6.3g} {row.predicted:>9.3%} "
              f"{row.measured:>8.3%} {row.miss:>+7.1%}")

    # The area run is held to the equation through the ratio of its sigma
    # to M3's, in which the hand model's gm/ID error largely cancels.
    small, _, large = rows
    area = Outcome(f"{large.name}/{small.name}", large.predicted / small.predicted,
                   large.measured / small.measured)
    print(f"{area.name} sigma ratio: Monte Carlo {area.measured:.3f}, "
          f"equation {area.predicted:.3f}, {area.miss:+.1%}")

    missed = failures([rows[0], rows[1], area])
    for line in missed:
        print(f"mismatch: {line}", file=sys.stderr)
    return 1 if missed else 0


if __name__ == "__main__":
    sys.exit(main())
