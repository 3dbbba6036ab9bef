# ----------------------------------------------------------------------
# rebar/bias/publish.py  text and commands of the generated reports
# ----------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

RULER = "-" * 76


# ----------------------------------------------------------------------
# Report text
# ----------------------------------------------------------------------

def head(path, description, origin, title):
    """Banner, origin line and title of a generated report."""
    rule = ".. " + "-" * 70
    return [rule, f".. {path}  {description}", rule, f".. {origin}", "",
            "=" * len(title), title, "=" * len(title)]


def section(number, title):
    return ["", RULER, f"{number}. {title}", RULER, ""]


def table(header, rows, widths=None):
    """An RST list-table; cells are text."""
    lines = [".. list-table::", "   :header-rows: 1"]
    if widths:
        lines.append(f"   :widths: {' '.join(str(width) for width in widths)}")
    lines.append("")
    for row in [header, *rows]:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return lines + [""]


# ----------------------------------------------------------------------
# Commands
# ----------------------------------------------------------------------

def check_arguments(prog, help_text, argv=None):
    """Arguments of a generator whose only option is --check."""
    parser = argparse.ArgumentParser(prog=prog)
    parser.add_argument("--check", action="store_true", help=help_text)
    return parser.parse_args(argv)


def publish(name, out, make, errors, missed_text):
    """Write the report that make() returns and print each of its misses.

    make() gives the text and the misses, and missed_text turns one miss
    into its line. A run that raises one of errors writes nothing and
    returns 1.
    """
    try:
        text, missed = make()
    except errors as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 1
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    for miss in missed:
        print(missed_text(*miss))
    return 0
