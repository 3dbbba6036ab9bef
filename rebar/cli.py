# ----------------------------------------------------------------------
# rebar/cli.py  command line for make
# ----------------------------------------------------------------------

import argparse
import sys

from rebar.build import BuildError, find_case, load_cases, run_magic, write_tcl, write_views
from rebar.spec import SpecError


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m rebar")
    commands = parser.add_subparsers(dest="command", required=True)

    names = commands.add_parser("cells", help="print the cell names of a case file")
    names.add_argument("cases")
    names.add_argument("--device", help="only the cases of this device")

    tcl = commands.add_parser("tcl", help="write build/tcl/CELL.tcl and the unit GDS it reads")
    tcl.add_argument("cases")
    tcl.add_argument("cells", nargs="+")

    magic = commands.add_parser("magic", help="draw build/mag/CELL.mag and build/gds/CELL.gds")
    magic.add_argument("cells", nargs="+")

    views = commands.add_parser("views", help="write the SPICE and symbol views")
    views.add_argument("cases")
    views.add_argument("--out", default="build/views")

    args = parser.parse_args(argv)
    try:
        if args.command == "cells":
            print("\n".join(spec.name for spec in load_cases(args.cases)
                             if args.device in (None, spec.device)))
        elif args.command == "tcl":
            specs = [find_case(args.cases, name) for name in args.cells]
            for spec in specs:
                print(write_tcl(spec))
        elif args.command == "magic":
            for name in args.cells:
                for path in run_magic(name):
                    print(path)
        elif args.command == "views":
            for spec in load_cases(args.cases):
                for path in write_views(spec, args.out):
                    print(path)
    except (BuildError, SpecError) as error:
        print(f"rebar: {error}", file=sys.stderr)
        return 1
    return 0
