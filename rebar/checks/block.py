# ----------------------------------------------------------------------
# rebar/checks/block.py  own rule scripts on a block's top cell
# ----------------------------------------------------------------------

import argparse
import sys
from types import SimpleNamespace

from rebar.checks.gds import CheckError, load
from rebar.checks.rules import check_lu_b, check_wide_metal


def check_block(path, name):
    """Verdicts of the LU.b and wide-metal scripts on the block's top cell."""
    gds = load(path, top=name)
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
