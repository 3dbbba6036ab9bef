# ----------------------------------------------------------------------
# xschem/rebar_bias_sch.py  types out the block schematic and symbol
# ----------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

from rebar.bias.block import INSTANCES, PINS
from rebar.views.sheet import XSCHEM_VERSION, Sheet, component, pin_places
from rebar.views.symbol import write_symbol

ROOT   = Path(__file__).resolve().parents[1]
CELLS  = ROOT / "cells"
RULER  = "* " + "-" * 70
PITCH  = 700
ROWS   = 4

PIN_SYMBOLS = {"in": "ipin.sym", "out": "opin.sym", "inout": "iopin.sym"}


def schematic_text():
    sheet = Sheet()
    for index, (name, cell, nets) in enumerate(INSTANCES):
        symbol = CELLS / f"{cell}.sym"
        if not symbol.is_file():
            sys.exit(f"rebar_bias_sch: {symbol} is missing; run make update-views")
        places = pin_places(symbol)
        missing = sorted(set(places) - set(nets))
        if missing:
            sys.exit(f"rebar_bias_sch: {name} leaves ports {', '.join(missing)} of {cell} open")
        x, y = PITCH * (index % ROWS), PITCH * (index // ROWS)
        sheet.place(f"{cell}.sym", x, y, f"name={name}", places, nets)

    # block pins, in the order of the subcircuit
    pins = []
    for number, (pin, direction) in enumerate(PINS):
        pins.append(component(PIN_SYMBOLS[direction], -400, 40 * number,
                              f"name=p_{pin} lab={pin}"))

    head = [f"v {{xschem version={XSCHEM_VERSION} file_version=1.2",
            RULER, "* xschem/rebar_bias.sch  bias generator, typed out by xschem/rebar_bias_sch.py",
            RULER, "}", "G {}", "K {}", "V {}", "S {}", "E {}"]
    return "\n".join(head + pins + sheet.records) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="xschem/rebar_bias_sch.py")
    parser.add_argument("out", nargs="?", default=str(ROOT / "xschem" / "rebar_bias.sch"))
    parser.add_argument("--symbol", default=str(CELLS / "rebar_bias.sym"))
    args = parser.parse_args(argv)
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    Path(args.out).write_text(schematic_text())
    write_symbol(args.symbol, "rebar_bias", PINS, "constant-gm bias generator")
    return 0


if __name__ == "__main__":
    sys.exit(main())
