# ----------------------------------------------------------------------
# rebar/bias/benches.py  the block's testbenches and checks of their figures
# ----------------------------------------------------------------------

import math
import re
import shutil
from pathlib import Path

from rebar.bias import ngspice
from rebar.bias.block import B1, B1_TOPPED, BRANCHES
from rebar.bias.characterise import FIT_IC
from rebar.build import BuildError, load_cases, write_views
from rebar.spec import SpecError

ROOT   = Path(__file__).resolve().parents[2]
XSCHEM = ROOT / "xschem"
CELLS  = ROOT / "cells"


# b1 top-up of the ac bench
B1_TARGET_UA  = B1_TOPPED * 1e6
B1_BOUND_UA   = 0.01
TOPUP_SOURCE  = "iin"
TOPUP_STEPS   = 4

# branch currents of the rout bench against ratio times iref
ROUT_BRANCHES = tuple(branch for branch in BRANCHES if branch.in_rout_row)
BRANCH_SPREAD = 0.03

# beta R^2 iref of the dc bench, as printed, before it is divided by its value at tt
PRODUCT = "beta_r2_iref_raw"

# Over the last tenth of a forced release iref may move by 0.1 % of its final
# value. Even with a time constant as long as the release itself, that leaves
# the final current within about 1 % of the settled one.
RELEASE_TAIL = 1e-3

CONTROL = re.compile(r"^\.control\s*$.*?^\.endc\s*$", re.MULTILINE | re.DOTALL | re.IGNORECASE)


class BenchError(RuntimeError):
    """A testbench that is missing or does not hold the lines it must."""


def _replace_one(text, pattern, new, what, path):
    text, count = re.subn(pattern, lambda match: new, text, flags=re.M)
    if count != 1:
        raise BenchError(f"{path}: {count} {what} lines, where exactly one is expected")
    return text


def deck(name, corner, bench=None, cells=CELLS, monitor=None):
    """The text of a committed bench, set to a corner, that runs in any folder.

    The bench's own tt model sections and supply are replaced by the
    corner's, its temperature is added, and its cell include is made
    absolute, into cells or a copy of them. monitor replaces the dc bench's
    monitor card (monitor_param).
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
    if monitor is not None:
        text = _replace_one(text, r"^\.param mon_w=.*$", monitor, "monitor", path)
    return text


def run(name, corner, folder, figures, bench=None, cells=CELLS):
    """Named figures of one bench at one corner, in its own run folder."""
    return ngspice.run(deck(name, corner, bench, cells), Path(folder), figures)


def cells_from(cases, folder):
    """A cells folder holding the views of a case file's text and the committed block netlist."""
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    path = folder / "cases.toml"
    path.write_text(cases)
    try:
        for spec in load_cases(path):
            write_views(spec, folder)
    except (BuildError, SpecError) as error:
        raise BenchError(f"the bias cells cannot be written: {error}") from None
    block = CELLS / "rebar_bias.spice"
    if not block.is_file():
        raise BenchError(f"{block}: no block netlist; run make block-views")
    shutil.copy(block, folder)
    return folder


def with_control(deck, commands):
    """A deck with its one .control block replaced by commands, on one thread."""
    found = len(CONTROL.findall(deck))
    if found != 1:
        raise BenchError(f"the bench has {found} .control blocks, where one is expected")
    body = "\n".join([".control", "set num_threads=1", *commands, ".endc"])
    return CONTROL.sub(lambda _: body, deck)


# ----------------------------------------------------------------------
# Monitor and product of the dc bench
# ----------------------------------------------------------------------

def monitor_param(core):
    """The dc bench's .param card of its M1 unit and fit window, from the sizing's core."""
    unit = core["devices"]["M1"]
    low, high = (bound / core["ic1"] for bound in FIT_IC)
    return (f".param mon_w={unit['w']:g}u mon_l={unit['l']:g}u mon_ng={unit['fingers']} "
            f"mon_lo_per_iref={low:.6g} mon_hi_per_iref={high:.6g}")


def over_typical(product, typical):
    """A printed beta R^2 iref over the one printed at tt."""
    for value, what in ((product, PRODUCT), (typical, f"{PRODUCT} at tt")):
        if not _figure(value, what) > 0:
            raise BenchError(f"{what} = {value!r} is not positive")
    return product / typical


# ----------------------------------------------------------------------
# b1 top-up
# ----------------------------------------------------------------------

def b1_topup_commands():
    """Control lines that bring b1 to its target with DC from the source on b1_in.

    The source adds current into b1_in, or draws it out where b1 carries
    more than the target on its own. Every step takes the mirror as one to
    one, so the miss shrinks by the mirror's gain error at each step. The
    last op stays the current plot, for the analyses that follow.
    """
    target = B1_TARGET_UA * 1e-6
    return ["let topup = 0",
            f"repeat {TOPUP_STEPS}",
            f"alter {TOPUP_SOURCE} dc = topup",
            "op",
            f"let topup = topup + {target:g} - ({B1.current})",
            "end",
            f"alter {TOPUP_SOURCE} dc = topup",
            "op",
            f"let b1_ua = {B1.current} * 1e6",
            "let b1_topup_ua = topup * 1e6",
            f"if abs(b1_ua - {B1_TARGET_UA:g}) > {B1_BOUND_UA:g}",
            # An echoed error line voids the run in signoff and in the own
            # runner, so a miss never gives an f3dB at another current.
            f"echo Error: b1 carries $&b1_ua uA after the top-up and misses "
            f"{B1_TARGET_UA:g} uA by over {B1_BOUND_UA:g} uA",
            "end",
            "print b1_ua",
            "print b1_topup_ua"]


def _figure(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise BenchError(f"{what} = {value!r} is no finite number")
    return float(value)


def b1_on_target(b1_ua, bound=B1_BOUND_UA):
    """Whether b1's printed current lies within the bound of its target."""
    return abs(_figure(b1_ua, "b1_ua") - B1_TARGET_UA) <= bound


def topup_extremes(topups):
    """(corner, top-up) of the least and of the greatest top-up, the first of equals."""
    if not topups:
        raise BenchError("no top-ups to choose from")
    for corner, value in topups.items():
        _figure(value, f"b1_topup_ua at {corner}")
    least = min(topups, key=lambda corner: topups[corner])
    greatest = max(topups, key=lambda corner: topups[corner])
    return (least, topups[least]), (greatest, topups[greatest])


# ----------------------------------------------------------------------
# Branch currents of the rout bench
# ----------------------------------------------------------------------

def branch_current_misses(rout, iref_ua, spread=BRANCH_SPREAD):
    """Branches of the rout bench whose printed current is off ratio times iref by over spread."""
    reference = _figure(iref_ua, "iref_ua")
    if reference <= 0:
        raise BenchError(f"iref_ua = {reference!r} is not positive")
    misses = []
    for branch in ROUT_BRANCHES:
        name = f"{branch.name}_ua"
        if name not in rout:
            raise BenchError(f"the rout bench printed no {name}")
        share = _figure(rout[name], name) / (branch.ratio * reference)
        if abs(share - 1) > spread:
            misses.append(name)
    return misses


# ----------------------------------------------------------------------
# Forced releases of the startup bench
# ----------------------------------------------------------------------

def unsettled_releases(found, tags, bound=RELEASE_TAIL):
    """Releases whose iref moves by over bound of its final value in the last tenth."""
    if not tags:
        raise BenchError("no releases to check")
    misses = []
    for tag in tags:
        final, tail = (_figure(found.get(f"{figure}_{tag}_ua"), f"{figure}_{tag}_ua")
                       for figure in ("final", "tail"))
        if final <= 0 or tail < 0:
            raise BenchError(f"the release at {tag} ends at {final:g} uA and moves by "
                             f"{tail:g} uA, which no settled release gives")
        if tail > bound * final:
            misses.append(tag)
    return misses
