# ----------------------------------------------------------------------
# rebar/bias/mc.py  mismatch report of the branch ratios
# ----------------------------------------------------------------------

import argparse
import json
import math
import re
import sys
import textwrap
import tomllib
from pathlib import Path

from rebar.bias import values
from rebar.bias.block import BRANCHES
from rebar.bias.publish import head, publish, section as _section, table as _table
from rebar.bias.report import Section

ROOT     = Path(__file__).resolve().parents[2]
LIMITS   = ROOT / "signoff" / "rebar_bias.limits.toml"
SIZES    = ROOT / "rebar" / "bias" / "sizes.json"
REPORT   = ROOT / "doc" / "reports" / "mc.rst"
SAMPLES  = 300
TYPICAL  = "tt"
FIGURE   = re.compile(r"^dc\.(b\d+)_ratio$")
TITLE    = "Mismatch of the bias generator's branch ratios"


class McError(ValueError):
    """A values table, prediction or limit that does not hold every branch."""


# ----------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------

def sigma_rows(path=LIMITS):
    """{branch: row} of the sigma rows of the locked table, and their sample count."""
    try:
        specs = tomllib.loads(Path(path).read_text())["spec"]
    except (OSError, KeyError, tomllib.TOMLDecodeError) as error:
        raise McError(f"{path}: the block's rows cannot be read ({error})") from None
    rows = {}
    for spec in specs:
        match = FIGURE.match(spec.get("figure", ""))
        if match and spec.get("statistic") == "sigma":
            rows[match.group(1)] = spec
    missing = [branch.name for branch in BRANCHES if branch.name not in rows]
    if missing:
        raise McError(f"{path}: no sigma row for {', '.join(missing)}")
    counts = {rows[branch.name].get("samples") for branch in BRANCHES}
    if len(counts) != 1 or None in counts:
        raise McError(f"{path}: the sigma rows do not share one sample count")
    return {branch.name: rows[branch.name] for branch in BRANCHES}, counts.pop()


def read_sigmas(path, samples, rows):
    """{branch: sigma} of one signoff sim run of a number of samples."""
    try:
        table = values.read_values(path, "mc")
    except values.ValuesError as error:
        raise McError(str(error)) from None
    where = f"{TYPICAL}, sigma of {samples} samples"
    found = {}
    for branch, row in rows.items():
        name = row["name"]
        if (name, where) not in table:
            taken = [place for row_name, place in table if row_name == name]
            if taken:
                raise McError(f"{path}: {name} is taken at '{taken[0]}', not '{where}'")
            continue
        value = table[(name, where)]
        if value < 0:
            raise McError(f"{path}: cannot read {name} = {value:g}")
        found[branch] = value
    missing = [branch for branch in rows if branch not in found]
    if missing:
        raise McError(f"{path}: the run holds no sigma of {', '.join(missing)}")
    return found


def read_predicted(path=SIZES):
    """{branch: sigma} that the sizing predicts, from sizes.json."""
    path = Path(path)
    try:
        table = json.loads(path.read_text())["predicted"]["sigma"]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise McError(f"{path}: no predicted sigmas ({error}); "
                      f"run python -m rebar.bias.sizing") from None
    found = {}
    for branch in BRANCHES:
        value = table.get(branch.name)
        if value is None:
            raise McError(f"{path}: no predicted sigma of {branch.name}")
        if isinstance(value, bool) or not isinstance(value, (int, float)) \
                or not math.isfinite(value) or value <= 0:
            raise McError(f"{path}: cannot read the predicted sigma of {branch.name}, {value!r}")
        found[branch.name] = float(value)
    return found


# ----------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------

def departure(measured, predicted):
    return measured / predicted - 1


def largest(values):
    """The branch of the greatest value, the first of equals."""
    return max(values, key=values.get)


def furthest(measured, predicted):
    """The branch whose measured sigma departs most from the prediction, the first of equals."""
    return max(measured, key=lambda branch: abs(departure(measured[branch], predicted[branch])))


def misses(columns, rows):
    """(branch, samples, sigma) of every sigma over its row's max."""
    return [(branch, samples, values[branch])
            for samples, values in columns
            for branch in rows if values[branch] > rows[branch]["max"]]


# ----------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------

def _pct(value):
    return f"{value * 100:.3f}"


def _paragraph(text):
    return textwrap.wrap(text, 74) + [""]


def report(long, short, predicted, rows, ci_samples, command, ci_command):
    missed = misses([(SAMPLES, long), (ci_samples, short)], rows)
    marked = {(branch, samples) for branch, samples, _ in missed}
    limit_text = " and ".join(f"{value * 100:g} %"
                              for value in sorted({row["max"] for row in rows.values()}))
    names = [row["name"] for row in rows.values()]

    lines = head("doc/reports/mc.rst", "mismatch of the bias generator's branch ratios",
                 f"generated by rebar.bias.mc from the runs of {command} and of "
                 f"{ci_command}; do not edit by hand, run make mc", TITLE)

    lines += _section(1, "Design")
    lines += _paragraph(
        "The dc bench (xschem/bench_dc.spice) holds every branch output of the block's "
        "schematic on a fixed voltage and takes each branch current over its design "
        "ratio times iref at the operating point. Under --samples, signoff runs the "
        f"bench once per sample at the {TYPICAL} corner with the kit's mismatch sections "
        "of the corner libraries (mos_tt_mismatch, res_typ_mismatch), and sample k is "
        "drawn with seed k. The sigma of a ratio is the sample standard deviation over "
        f"the samples. The {SAMPLES} samples take seeds 1 to {SAMPLES}, so the "
        f"{ci_samples}-sample run of the sign-off rows repeats the first {ci_samples} "
        "of them.")
    lines += _paragraph("The two runs are listed below.")
    lines += _table(["Samples", "Command"], [[SAMPLES, f"``{command}``"],
                                             [ci_samples, f"``{ci_command}``"]])
    lines += _paragraph(
        "The prediction is that of the sizing, from the kit's mismatch coefficients "
        f"along each branch's chain of mirrors (doc/reports/sizing.rst, Section "
        f"{Section.PREDICTED}), as "
        "rebar/bias/sizes.json records it. The limit is that of the rows "
        f"{names[0]} to {names[-1]} of signoff/rebar_bias.limits.toml, which signoff "
        f"judges on {ci_samples} samples.")

    lines += _section(2, "Sigmas")
    lines += _paragraph(
        "The sigma of each branch ratio is listed below in percent. The departure is "
        f"that of the {SAMPLES}-sample sigma from the prediction, and a sigma over its "
        "limit is marked with an asterisk.")
    table = []
    for branch in rows:
        cells = [f"{_pct(values[branch])}{' *' if (branch, samples) in marked else ''}"
                 for samples, values in ((SAMPLES, long), (ci_samples, short))]
        table.append([branch, *cells, _pct(predicted[branch]),
                      f"{departure(long[branch], predicted[branch]) * 100:+.1f}",
                      f"{rows[branch]['max'] * 100:g}"])
    lines += _table(["Branch", f"{SAMPLES} samples (%)", f"{ci_samples} samples (%)",
                     "Predicted (%)", "Departure (%)", "Limit (%)"], table)

    top_long, top_short = largest(long), largest(short)
    far = furthest(long, predicted)
    lines += _paragraph(
        f"The largest sigma at {SAMPLES} samples is that of {top_long}, "
        f"{_pct(long[top_long])} %, and at {ci_samples} samples that of {top_short}, "
        f"{_pct(short[top_short])} %. The {SAMPLES}-sample sigmas depart from the "
        f"prediction by at most {abs(departure(long[far], predicted[far])) * 100:.1f} % "
        f"({far}). An estimate of sigma from n samples spreads by about "
        f"1/sqrt(2(n-1)), {100 / math.sqrt(2 * (SAMPLES - 1)):.1f} % at {SAMPLES} "
        f"samples and {100 / math.sqrt(2 * (ci_samples - 1)):.1f} % at {ci_samples}.")

    lines += _section(3, "Misses")
    if missed:
        lines += _paragraph(f"The sigmas below are over the limit of {limit_text}.")
        lines += _table(["Branch", "Samples", "Sigma (%)"],
                        [[branch, samples, _pct(value)] for branch, samples, value in missed])
    else:
        lines += _paragraph(f"No sigma is over the limit of {limit_text} at either "
                            "sample count.")
    return "\n".join(lines).rstrip("\n") + "\n", missed


# ----------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m rebar.bias.mc")
    parser.add_argument("values", help=f"values.csv of the {SAMPLES}-sample run")
    parser.add_argument("ci_values", help="values.csv of the run of the sign-off rows' samples")
    parser.add_argument("--command", required=True)
    parser.add_argument("--ci-command", required=True)
    parser.add_argument("--out", default=str(REPORT))
    args = parser.parse_args(argv)

    def written():
        rows, ci_samples = sigma_rows()
        long = read_sigmas(args.values, SAMPLES, rows)
        short = read_sigmas(args.ci_values, ci_samples, rows)
        return report(long, short, read_predicted(), rows, ci_samples, args.command,
                      args.ci_command)

    return publish("mc", args.out, written, McError,
                   lambda branch, samples, value:
                   f"missed sigma of {branch} at {samples} samples: {_pct(value)} %")


if __name__ == "__main__":
    sys.exit(main())
