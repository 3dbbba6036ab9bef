# ----------------------------------------------------------------------
# rebar/checks/block.py  own rule scripts on a block's top cell
# ----------------------------------------------------------------------

import argparse
import sys
from pathlib import Path
from types import SimpleNamespace

import klayout.db as db

from rebar.checks.gds import CheckError, Gds
from rebar.checks.rules import check_lu_b, check_wide_metal

# Magic writes the contact arrays of read cells as cells of their own, and
# leaves some of them unreferenced, so a block's GDS has more than one top.
CONTACT_CELL = "$$"


def open_block(path, name):
    """The named cell of a block's GDS, whose other top cells may only be contact arrays."""
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"{path}: no such GDS file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise CheckError(f"{path}: unreadable GDS ({error})") from error
    tops = [cell.name for cell in layout.top_cells()]
    if name not in tops:
        raise CheckError(f"{path}: no top cell {name}, only {', '.join(tops) or 'none'}")
    others = [top for top in tops if top != name and not top.startswith(CONTACT_CELL)]
    if others:
        raise CheckError(f"{path}: top cells {', '.join(others)} beside {name}")
    cell = layout.cell(name)
    if cell.bbox().empty():
        raise CheckError(f"{path}: the top cell {name} is empty")
    return Gds(path, layout, cell)


def check_block(path, name):
    """Verdicts of the LU.b and wide-metal scripts on the block's top cell."""
    gds = open_block(path, name)
    spec = SimpleNamespace(name=name)
    return [check(spec, gds) for check in (check_lu_b, check_wide_metal)]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m rebar.checks.block")
    parser.add_argument("gds")
    parser.add_argument("cell")
    args = parser.parse_args(argv)
    try:
        verdicts = check_block(args.gds, args.cell)
    except CheckError as error:
        print(f"rebar.checks.block: {error}", file=sys.stderr)
        return 1
    for verdict in verdicts:
        print(verdict.line())
    return 0 if all(verdict.passed for verdict in verdicts) else 1


if __name__ == "__main__":
    sys.exit(main())
