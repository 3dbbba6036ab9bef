# ----------------------------------------------------------------------
# rebar/bias/crossings.py  crossings report from a signoff sim run
# ----------------------------------------------------------------------

import argparse
import sys
import textwrap
from pathlib import Path

from rebar.bias import values
from rebar.bias.block import BRANCHES, FORCED_VOLTS, RAMP_US, VGN_RELEASES
from rebar.bias.corners import CornerError, read_corners, spec_rows
from rebar.bias.publish import head, publish, section, table

ROOT     = Path(__file__).resolve().parents[2]
LIMITS   = ROOT / "signoff" / "rebar_bias_crossings.limits.toml"
REPORT   = ROOT / "doc" / "reports" / "crossings.rst"
TITLE    = "Bias generator at the crossings"

# ----------------------------------------------------------------------
# Benches and columns
# ----------------------------------------------------------------------

ROUT_ROWS = [f"rout_{branch.name}" for branch in BRANCHES if branch.in_rout_row]
LINE_ROWS = ["line_iref"] + [f"line_{branch.name}" for branch in BRANCHES]

BENCHES = (
    ("dc",      "Reference current",  ["iref"]),
    ("ac",      "Bandwidth of b1",    ["f3db"]),
    ("rout",    "Output resistance",  ROUT_ROWS),
    ("supply",  "Supply sensitivity", LINE_ROWS),
    ("startup", "Start-up",           ["startup_time", "startup_forced"]),
)

LABELS = {
    "iref":           "iref",
    "f3db":           "f3dB",
    "startup_time":   "t90",
    "startup_forced": "iref after release",
}
PREFIXES = ("rout_", "line_")

def in_words(items):
    """Items joined as a list in a sentence."""
    items = list(items)
    return items[0] if len(items) == 1 else ", ".join(items[:-1]) + " and " + items[-1]


def vgn_words(vgn):
    """Where a release holds vgn, in words."""
    return {"vss": "at vss", "vdd": "at the supply"}.get(vgn) or f"at {vgn:g} V"

# what a bench's figures are, where the row's name does not say it
NOTES = {
    "startup": f"t90 is the later of two {RAMP_US:g} us supply ramps, one with every output "
               "held at its voltage from the start and one with every output rising from 0 "
               "with the supply, and iref after release is the least final iref of "
               f"{len(FORCED_VOLTS) * len(VGN_RELEASES)} releases of the held zero state, at "
               f"{in_words(f'{volts:.1f}' for volts in FORCED_VOLTS)} V, each with vgn "
               f"{in_words(vgn_words(vgn) for _, vgn in VGN_RELEASES)}.",
}

FORMATS = {
    "uA":   ".2f",
    "MHz":  ".1f",
    "MOhm": ".0f",
    "%":    ".3f",
    "us":   ".2f",
}


class CrossingsError(ValueError):
    """A values table that does not hold every row at every crossing."""


def read_values(path):
    """{(row, corner): value} of the rows a signoff run measured on the schematic."""
    try:
        return values.read_values(path, "crossings")
    except values.ValuesError as error:
        raise CrossingsError(str(error)) from None


def limits(path=None):
    return spec_rows(path or LIMITS, CrossingsError)


def paragraph(text):
    return textwrap.wrap(text, 72) + [""]


def inside(value, entry):
    low, high = entry.get("min"), entry.get("max")
    return (low is None or value >= low) and (high is None or value <= high)


def bound(entry):
    """The limit of a row in words, with its unit."""
    low, high, unit = entry.get("min"), entry.get("max"), entry["unit"]
    if low is not None and high is not None:
        return f"between {low:g} and {high:g} {unit}"
    if low is None and high is None:
        raise CrossingsError(f"row {entry['name']} has neither a min nor a max")
    return f"at least {low:g} {unit}" if high is None else f"at most {high:g} {unit}"


def limits_sentence(names, rows):
    """One sentence giving the limit of every column of a table."""
    bounds = [bound(rows[name]) for name in names]
    if len(set(bounds)) == 1:
        return f"Each figure must be {bounds[0]}."
    parts = [f"{text} for {label(name)}" for name, text in zip(names, bounds)]
    return "The limits are " + ", ".join(parts[:-1]) + " and " + parts[-1] + "."


def label(name):
    """Short name of a row in a column header."""
    if name in LABELS:
        return LABELS[name]
    for prefix in PREFIXES:
        if name.startswith(prefix):
            return name[len(prefix):]
    raise CrossingsError(f"row {name} has no short name in the report")


def column(name, rows):
    """Header of a row's column and the format of its figures, from the row's unit."""
    if name not in rows:
        raise CrossingsError(f"the crossings table has no row {name}")
    unit = rows[name].get("unit")
    if unit not in FORMATS:
        raise CrossingsError(f"row {name} is in {unit!r}, which the report has no format for")
    return f"{label(name)} ({unit})", FORMATS[unit]


# ----------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------

def report(values, corners, rows, command):
    runs = ("The dc, ac, rout, supply and startup testbenches feed every binding row of "
            f"the crossings table. They ran on the block's schematic at the {len(corners)} "
            "corners of that table, one run folder and one thread each, with the command "
            "below.")
    lines = head("doc/reports/crossings.rst", "the bias generator at the crossings",
                 f"generated by rebar.bias.crossings from the run of {command}; "
                 f"do not edit by hand, run make crossings", TITLE)
    lines += section(1, "Runs") + paragraph(runs) + [f"``{command}``", ""]
    lines += paragraph(
        "The benches run on the block's schematic, and no run at the crossings is "
        "made on the extracted netlist yet. A figure outside its row is marked with "
        "an asterisk.")

    missed = []
    for number, (bench, title, names) in enumerate(BENCHES, start=2):
        columns = [column(name, rows) for name in names]
        body = []
        for corner in corners:
            cells = [corner]
            for name, (_, form) in zip(names, columns):
                key = (name, corner)
                if key not in values:
                    raise CrossingsError(f"the run holds no {name} at {corner}")
                value = values[key]
                mark = "" if inside(value, rows[name]) else " *"
                if mark:
                    missed.append((name, corner, value))
                cells.append(f"{value:{form}}{mark}")
            body.append(cells)
        lines += section(number, title)
        note = f" {NOTES[bench]}" if bench in NOTES else ""
        lines += paragraph(f"The figures of the {bench} bench are listed below.{note} "
                           f"{limits_sentence(names, rows)}")
        lines += table(["Corner"] + [label for label, _ in columns], body)

    lines += section(len(BENCHES) + 2, "Misses")
    if missed:
        lines += paragraph("The figures below miss their rows, and each is listed in "
                           "signoff/pending.")
        lines += table(["Row", "Corner", "Figure", "Unit"],
                       [[name, corner, f"{value:.4g}", rows[name]["unit"]]
                        for name, corner, value in missed])
    else:
        lines += ["Every figure meets its row.", ""]
    return "\n".join(lines).rstrip("\n") + "\n", missed


# ----------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m rebar.bias.crossings")
    parser.add_argument("values")
    parser.add_argument("--command", required=True)
    parser.add_argument("--out", default=str(REPORT))
    args = parser.parse_args(argv)

    def written():
        corners = [corner.name for corner in read_corners(LIMITS)]
        return report(read_values(args.values), corners, limits(), args.command)

    return publish("crossings", args.out, written, (CrossingsError, CornerError, OSError),
                   lambda name, corner, value: f"missed {name} at {corner}: {value:.4g}")


if __name__ == "__main__":
    sys.exit(main())
