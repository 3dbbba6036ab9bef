# ----------------------------------------------------------------------
# rebar/bias/benches.py  the block's committed testbenches at a corner
# ----------------------------------------------------------------------

import re
from pathlib import Path

from rebar.bias import ngspice

ROOT   = Path(__file__).resolve().parents[2]
XSCHEM = ROOT / "xschem"
CELLS  = ROOT / "cells"


CONTROL = re.compile(r"^\.control\s*$.*?^\.endc\s*$", re.MULTILINE | re.DOTALL | re.IGNORECASE)


class BenchError(RuntimeError):
    """A testbench that is missing or does not hold the lines it must."""


def _replace_one(text, pattern, new, what, path):
    text, count = re.subn(pattern, lambda match: new, text, flags=re.M)
    if count != 1:
        raise BenchError(f"{path}: {count} {what} lines, where exactly one is expected")
    return text


def deck(name, corner, bench=None, cells=CELLS):
    """The text of a committed bench, set to a corner, that runs in any folder.

    The bench's own tt model sections and supply are replaced by the
    corner's, its temperature is added, and its cell include is made
    absolute, into cells or a copy of them.
    """
    path = Path(bench) if bench else XSCHEM / f"bench_{name}.spice"
    if not path.is_file():
        raise BenchError(f"{path}: no such testbench; run make block-views")
    text = path.read_text()
    mos, res = corner.libraries()
    text = _replace_one(text, r"^\.lib cornerMOShv\.lib mos_\w+$", mos, "MOS model", path)
    text = _replace_one(text, r"^\.lib cornerRES\.lib res_\w+$", res, "resistor model", path)
    text = _replace_one(text, r"^\.param vdd=\S+$",
                        f".param vdd={corner.vdd:g}\n.temp {corner.temp:g}", "supply", path)
    text = _replace_one(text, r"^\.include \.\./cells/rebar_bias\.spice$",
                        f".include {Path(cells).resolve()}/rebar_bias.spice", "cell include", path)
    return text


def run(name, corner, folder, figures, bench=None, cells=CELLS):
    """Named figures of one bench at one corner, in its own run folder."""
    return ngspice.run(deck(name, corner, bench, cells), Path(folder), figures)


def with_control(deck, commands):
    """A deck with its one .control block replaced by commands, on one thread."""
    found = len(CONTROL.findall(deck))
    if found != 1:
        raise BenchError(f"the bench has {found} .control blocks, where one is expected")
    body = "\n".join([".control", "set num_threads=1", *commands, ".endc"])
    return CONTROL.sub(lambda _: body, deck)
