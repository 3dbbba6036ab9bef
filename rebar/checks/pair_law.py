# ----------------------------------------------------------------------
# rebar/checks/pair_law.py  differential pair against the square law
# ----------------------------------------------------------------------

import argparse
import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from rebar.build import BuildError, load_cases

# Each device of the pair follows ID = (beta/2)(VGS - VT)^2, and ID1 + ID2 = ISS.
# Solving for ID1 - ID2 gives Eq. 8.6-42 of the analog systems chapter, Section 8.6,
#     ID1 - ID2 = beta V1 sqrt(ISS/beta - V1^2/4),
# whose slope at V1 = 0 is sqrt(beta ISS). The range of Eq. 8.6-45 ends at
# |V1| = 0.3 sqrt(ISS/beta), which is 0.3 ISS over that slope.
RANGE = 0.3

DATA_FILE = "pair.data"
GRID      = Path("tests") / "cases"
KIND      = "diff_pair"
DIFF      = "diff_"
TOTAL     = "sum_"

FIT_DEGREE   = 7
FIT_POINTS   = 21
FIT_PASSES   = 20
TAIL_SPREAD  = 0.01
SINE_SAMPLES = 1024
HARMONICS    = 10


class LawError(RuntimeError):
    """Data that gives no figure, which is never a pass."""


@dataclass(frozen=True)
class Transfer:
    """One case's DC sweep: V1, ID1 - ID2 and ID1 + ID2, in V and A."""
    v1: np.ndarray
    diff: np.ndarray
    total: np.ndarray


@dataclass(frozen=True)
class Figures:
    iss: float
    beta: float
    range_end: float
    law_err_pct: float
    thd_pct: float

    @property
    def overdrive(self):
        """sqrt(ISS/beta), which is 2 ID / gm of each device at V1 = 0."""
        return math.sqrt(self.iss / self.beta)


# ----------------------------------------------------------------------
# Square law
# ----------------------------------------------------------------------

def law(v1, beta, iss):
    """ID1 - ID2 of Eq. 8.6-42."""
    v1 = np.asarray(v1, dtype=float)
    return beta * v1 * np.sqrt(iss / beta - v1 * v1 / 4)


def range_end(beta, iss):
    return RANGE * math.sqrt(iss / beta)


def _check_reach(v1, end):
    if v1[0] > -end or v1[-1] < end:
        raise LawError(f"the sweep runs from {v1[0]:.4g} V to {v1[-1]:.4g} V "
                       f"and does not reach the range end of +-{end:.4g} V")


def _first_slope(v1, diff):
    below = np.flatnonzero(v1 < 0)
    above = np.flatnonzero(v1 > 0)
    if not below.size or not above.size:
        raise LawError("the sweep does not cross V1 = 0")
    left, right = below[-1], above[0]
    return (diff[right] - diff[left]) / (v1[right] - v1[left])


def fit_slope(v1, diff, iss):
    """d(ID1 - ID2)/dV1 at V1 = 0, in A/V.

    A polynomial is fitted through the points within the range end, and the
    range end follows from the slope, so the two are iterated until the points
    taken no longer change. A difference quotient of the two points next to 0
    would carry the solver's noise straight into beta.
    """
    slope, taken = _first_slope(v1, diff), None
    for _ in range(FIT_PASSES):
        if not slope > 0:
            raise LawError(f"ID1 - ID2 does not rise through V1 = 0 (slope {slope:.4g} A/V)")
        inside = np.abs(v1) <= RANGE * iss / slope
        if taken is not None and np.array_equal(inside, taken):
            return slope
        if np.count_nonzero(inside) < FIT_POINTS:
            raise LawError(f"only {np.count_nonzero(inside)} swept points lie within the range end "
                           f"of +-{RANGE * iss / slope:.4g} V, and the fit needs {FIT_POINTS}")
        fit = np.polynomial.Polynomial.fit(v1[inside], diff[inside], FIT_DEGREE)
        slope, taken = float(fit.deriv()(0.0)), inside
    raise LawError(f"the slope at V1 = 0 does not settle in {FIT_PASSES} passes")


def fit_beta(v1, diff, iss):
    """beta from the slope at V1 = 0, which is sqrt(beta ISS), in A/V^2."""
    return fit_slope(v1, diff, iss) ** 2 / iss


def law_error_pct(v1, diff, beta, iss):
    """Largest |ID1 - ID2 - law| for |V1| up to the range end, in percent of the law there."""
    end = range_end(beta, iss)
    _check_reach(v1, end)
    inside = np.abs(v1) <= end
    points = np.concatenate([v1[inside], [-end, end]])
    measured = np.concatenate([diff[inside], np.interp([-end, end], v1, diff)])
    deviation = np.abs(measured - law(points, beta, iss))
    return 100 * float(deviation.max()) / float(law(end, beta, iss))


def thd_pct(v1, diff, peak):
    """THD of ID1 - ID2 for V1 = peak sin(wt), read off the DC transfer, in percent.

    Harmonics 2 to HARMONICS are summed. Between swept points the transfer is
    taken as straight, so the sweep step must be small against the peak. Note
    that Eq. 8.6-42 itself gives 0.286 % at the range end, above the 0.2 % that
    the chapter states for it.
    """
    _check_reach(v1, peak)
    phase = 2 * np.pi * np.arange(SINE_SAMPLES) / SINE_SAMPLES
    wave = np.interp(peak * np.sin(phase), v1, diff)
    amplitudes = np.abs(np.fft.rfft(wave))[1:HARMONICS + 1]
    return 100 * float(np.sqrt(np.sum(amplitudes[1:] ** 2)) / amplitudes[0])


# ----------------------------------------------------------------------
# Data file
# ----------------------------------------------------------------------

def read_data(path):
    """{case: Transfer} from a data file that wrdata wrote with one scale and vector names."""
    path = Path(path)
    if not path.is_file():
        raise LawError(f"{path}: no such data file")
    lines = [line.split() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if len(lines) < 2:
        raise LawError(f"{path}: holds no swept points")

    names = [name.lower() for name in lines[0]]
    if len(set(names)) != len(names):
        raise LawError(f"{path}: a column name is repeated in '{' '.join(lines[0])}'")
    rows = []
    for number, words in enumerate(lines[1:], start=2):
        if len(words) != len(names):
            raise LawError(f"{path}:{number}: {len(words)} numbers under {len(names)} column names")
        try:
            row = [float(word) for word in words]
        except ValueError:
            raise LawError(f"{path}:{number}: a number is garbled in '{' '.join(words)}'") from None
        if not all(map(math.isfinite, row)):
            raise LawError(f"{path}:{number}: a value is not finite")
        rows.append(row)

    table = np.array(rows)
    v1 = table[:, 0]
    if np.any(np.diff(v1) <= 0):
        raise LawError(f"{path}: the swept V1 in column '{lines[0][0]}' does not rise from point to point")
    columns = dict(zip(names[1:], table[:, 1:].T))
    cases = {name[len(DIFF):] for name in columns if name.startswith(DIFF)}
    return {case: Transfer(v1, columns[DIFF + case], columns[TOTAL + case])
            for case in sorted(cases) if TOTAL + case in columns}


def tail_current(transfer):
    """ISS as ID1 + ID2 at V1 = 0, which the ideal tail holds over the whole sweep."""
    iss = float(np.interp(0.0, transfer.v1, transfer.total))
    if not iss > 0:
        raise LawError(f"ID1 + ID2 is {iss:.4g} A at V1 = 0, so no tail current flows")
    spread = float(np.max(np.abs(transfer.total - iss))) / iss
    if spread > TAIL_SPREAD:
        raise LawError(f"ID1 + ID2 moves by {100 * spread:.3g} % over the sweep, "
                       f"and an ideal tail holds it constant")
    return iss


def figures(transfer):
    iss = tail_current(transfer)
    beta = fit_beta(transfer.v1, transfer.diff, iss)
    end = range_end(beta, iss)
    return Figures(iss, beta, end,
                   law_error_pct(transfer.v1, transfer.diff, beta, iss),
                   thd_pct(transfer.v1, transfer.diff, end))


def pair_cases(grid):
    """Names of the diff_pair cases of a grid, in file order."""
    try:
        names = [spec.name for spec in load_cases(grid) if spec.kind == KIND]
    except BuildError as error:
        raise LawError(str(error)) from error
    if not names:
        raise LawError(f"{grid}: holds no {KIND} case")
    return names


# ----------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m rebar.checks.pair_law",
                                     description="law_err_pct and thd_pct of each pair case")
    parser.add_argument("--data", help=f"data file of the sweep (default: $SIGNOFF_DIR/{DATA_FILE})")
    parser.add_argument("--grid", default=str(GRID), help="case file that names the pair cases")
    parser.add_argument("--case", action="append", dest="cases",
                        help="a case to report, in place of the grid's pair cases")
    args = parser.parse_args(argv)

    try:
        if args.data is None:
            if not os.environ.get("SIGNOFF_DIR"):
                raise LawError("give --data, or run as a post where SIGNOFF_DIR is set")
            args.data = Path(os.environ["SIGNOFF_DIR"]) / DATA_FILE
        cases = args.cases or pair_cases(args.grid)
        transfers = read_data(args.data)
    except LawError as error:
        print(f"pair_law: {error}", file=sys.stderr)
        return 1

    failed = 0
    for case in cases:
        try:
            if case not in transfers:
                raise LawError(f"{args.data}: no columns {DIFF}{case} and {TOTAL}{case}")
            found = figures(transfers[case])
        except LawError as error:
            print(f"pair_law: {case}: {error}", file=sys.stderr)
            failed += 1
            continue
        print(f"{case}: I_SS {found.iss * 1e6:.4g} uA, beta {found.beta * 1e6:.4g} uA/V^2, "
              f"sqrt(I_SS/beta) {found.overdrive * 1e3:.4g} mV, range end {found.range_end * 1e3:.4g} mV")
        print(f"law_err_pct = {found.law_err_pct:.6g}")
        print(f"thd_pct = {found.thd_pct:.6g}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
