# ----------------------------------------------------------------------
# rebar/checks/kit_area.py  cell area against the kit's own single device
# ----------------------------------------------------------------------

import argparse
import math
import shutil
import subprocess
import sys
from dataclasses import dataclass
from fractions import Fraction
from pathlib import Path

from rebar.build import MAGIC_COMPLAINTS, BuildError, load_cases, magic_rc
from rebar.checks.gds import CheckError, load
from rebar.spec import MOS_DEVICES, RESISTORS

KIT_FOLDER    = Path("build") / "kit_area"
MAGIC_SECONDS = 120
NO_DEVICE     = "no device"


class KitAreaError(RuntimeError):
    pass


# ----------------------------------------------------------------------
# Bounding-box areas
# ----------------------------------------------------------------------

@dataclass(frozen=True)
class Area:
    """Bounding box of a layout's top cell in database units."""

    width:  int
    height: int
    dbu:    float

    @property
    def dbu2(self):
        return self.width * self.height

    @property
    def um2(self):
        return self.dbu2 * self.dbu * self.dbu


def read_top(path):
    """Layout and its one top cell, with the checks' reading of a GDS file."""
    try:
        gds = load(path)
    except CheckError as error:
        raise KitAreaError(str(error)) from error
    return gds.layout, gds.top


def bbox_area(path):
    """Area of the top cell's bounding box, in integer database units."""
    layout, top = read_top(path)
    box = top.bbox()
    if box.empty() or box.width() == 0 or box.height() == 0:
        raise KitAreaError(f"{path}: the top cell holds no shapes, so the layout is empty")
    return Area(box.width(), box.height(), layout.dbu)


def area_ratio(ours, kit):
    """Our area over the kit's, so a larger cell of ours gives more than 1."""
    # Exact in integers when both files share a database unit.
    if math.isclose(ours.dbu, kit.dbu, rel_tol=1e-12):
        return float(Fraction(ours.dbu2, kit.dbu2))
    return ours.um2 / kit.um2


def significant(value, digits=3):
    """A positive number to digits significant figures, never in exponent form."""
    decimals = digits - 1 - math.floor(math.log10(value))
    rounded = round(value, decimals)
    decimals = digits - 1 - math.floor(math.log10(rounded))
    return f"{round(value, decimals):.{max(decimals, 0)}f}"


# ----------------------------------------------------------------------
# Kit device parameters
# ----------------------------------------------------------------------

def kit_parameters(spec):
    """SPICE-style parameters of the kit generator for one spec, or None."""
    if spec.kind == "guard_ring":
        return None

    # The MOS convert procedure takes w as the total width and divides it
    # by nf, because the draw procedure draws every finger w wide.
    if spec.device in MOS_DEVICES:
        return {"w": _um(spec.w_nm * spec.fingers), "l": _um(spec.l_nm), "nf": str(spec.fingers)}
    if spec.device in RESISTORS:
        return {"w": _um(spec.w_nm), "l": _um(spec.l_nm), "b": "0"}
    raise KitAreaError(f"{spec.name}: no kit generator is known for {spec.device}")


def expected_parameters(spec):
    """Parameters the kit's check procedure must hand to its draw procedure."""
    if spec.device in MOS_DEVICES:
        return {"w": spec.w_nm, "l": spec.l_nm, "nf": spec.fingers}
    return {"w": spec.w_nm, "l": spec.l_nm}


def _um(nm):
    return f"{nm / 1000:.3f}"


# ----------------------------------------------------------------------
# Kit device in Magic
# ----------------------------------------------------------------------

def kit_cell(spec):
    return f"{spec.name}_kit"


def kit_tcl(spec):
    device = spec.device
    cell = kit_cell(spec)
    parameters = " ".join(f"{key} {value}" for key, value in kit_parameters(spec).items())
    echoed = " ".join(f"{key} [dict get $parameters {key}]" for key in expected_parameters(spec))
    return f"""\
# ----------------------------------------------------------------------
# build/kit_area/{spec.name}/{cell}.tcl  kit {device} for area reference
# ----------------------------------------------------------------------

if {{[catch {{

    # setup
    drc off
    snap internal
    gds contacts yes

    # parameters as the kit's gencell takes them from a netlist
    set parameters [sg13g2::{device}_convert {{{parameters}}}]
    set parameters [dict merge [sg13g2::{device}_defaults] $parameters]
    set parameters [sg13g2::{device}_check $parameters]
    puts "KIT_AREA PARAMETERS {echoed}"

    # draw and stream out
    load {cell} -silent
    box values 0 0 0 0
    sg13g2::{device}_draw $parameters
    select clear
    save {cell}
    gds write {{{cell}.gds}}

}} problem]}} {{
    puts "KIT_AREA FAILED: $problem"
}} else {{
    puts "KIT_AREA DONE"
}}
quit -noprompt
"""


def check_parameters(spec, line, log):
    """Refuse a run whose kit check changed w, l or nf."""
    words = line.split()[2:]
    drawn = dict(zip(words[::2], words[1::2]))
    for key, wanted in expected_parameters(spec).items():
        value = drawn.get(key)
        try:
            got = int(value) if key == "nf" else round(float(value) * 1000)
        except (TypeError, ValueError):
            got = None
        if got != wanted:
            raise KitAreaError(f"{spec.name}: the kit drew {key} = {value}, not {wanted} "
                               f"({'fingers' if key == 'nf' else 'nm'}); see {log}")


def draw_kit_device(spec, root=".", magic="magic"):
    """Draw one kit device for spec in build/kit_area/CASE/ and return its GDS."""
    if kit_parameters(spec) is None:
        raise KitAreaError(f"{spec.name}: a {spec.kind} has no device to draw")
    executable = shutil.which(magic)
    if executable is None:
        raise KitAreaError(f"{magic} is not on PATH, so the kit's {spec.device} "
                           f"for {spec.name} cannot be drawn")
    try:
        rc = magic_rc()
    except BuildError as error:
        raise KitAreaError(str(error)) from error

    folder = Path(root) / KIT_FOLDER / spec.name
    folder.mkdir(parents=True, exist_ok=True)
    cell = kit_cell(spec)
    tcl = folder / f"{cell}.tcl"
    gds = folder / f"{cell}.gds"
    log = folder / f"{cell}.magic.log"
    for stale in (gds, folder / f"{cell}.mag", log):
        stale.unlink(missing_ok=True)
    tcl.write_text(kit_tcl(spec))

    command = [executable, "-dnull", "-noconsole", "-rcfile", str(rc), str(tcl.resolve())]
    try:
        result = subprocess.run(command, cwd=folder, stdin=subprocess.DEVNULL,
                                stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                text=True, timeout=MAGIC_SECONDS)
    except subprocess.TimeoutExpired as error:
        raise KitAreaError(f"Magic did not draw the kit device of {spec.name} "
                           f"in {MAGIC_SECONDS} s") from error
    log.write_text(result.stdout)

    if result.returncode != 0:
        raise KitAreaError(f"Magic exited {result.returncode} on the kit device of "
                           f"{spec.name}; see {log}")
    parameters = None
    for line in result.stdout.splitlines():
        if line.startswith("KIT_AREA FAILED"):
            raise KitAreaError(f"Magic stopped on the kit device of {spec.name}: "
                               f"{line[16:].strip()}; see {log}")
        if line.startswith(MAGIC_COMPLAINTS):
            raise KitAreaError(f"Magic complained on the kit device of {spec.name}: "
                               f"{line.strip()}; see {log}")
        if line.startswith("KIT_AREA PARAMETERS"):
            parameters = line
    if "KIT_AREA DONE" not in result.stdout or parameters is None:
        raise KitAreaError(f"Magic did not reach the end of {tcl}; see {log}")
    check_parameters(spec, parameters, log)
    if not gds.is_file() or gds.stat().st_size == 0:
        raise KitAreaError(f"Magic wrote no {gds} for {spec.name}; see {log}")
    return gds


def gates(path):
    """Channel rectangles (GatPoly over Activ) of a GDS as (L, W) in nm."""
    try:
        gds = load(path)
        nm = gds.dbu_nm
        channels = (gds.region("Activ") & gds.region("GatPoly")).merged()
    except CheckError as error:
        raise KitAreaError(str(error)) from error
    boxes = [polygon.bbox() for polygon in channels.each()]
    return sorted((box.width() * nm, box.height() * nm) for box in boxes)


def check_gates(spec, path):
    """Refuse a kit MOS device whose fingers differ from the spec's."""
    if spec.device not in MOS_DEVICES:
        return
    wanted = [(spec.l_nm, spec.w_nm)] * spec.fingers
    found = gates(path)
    if found != wanted:
        raise KitAreaError(f"{path}: the kit device has channels {found} as (L, W) in nm, "
                           f"not {spec.fingers} of {wanted[0]}")


# ----------------------------------------------------------------------
# Measurement
# ----------------------------------------------------------------------

@dataclass(frozen=True)
class Row:
    name:   str
    kind:   str
    device: str
    ours:   Area
    kit:    Area | None

    @property
    def ratio(self):
        return None if self.kit is None else area_ratio(self.ours, self.kit)

    def cells(self):
        if self.kit is None:
            return [self.name, self.kind, self.device, f"{self.ours.um2:.3f}", NO_DEVICE, NO_DEVICE]
        return [self.name, self.kind, self.device, f"{self.ours.um2:.3f}",
                f"{self.kit.um2:.3f}", significant(self.ratio)]


def measure(spec, root=".", magic="magic"):
    ours = bbox_area(Path(root) / "build" / "gds" / f"{spec.name}.gds")
    if kit_parameters(spec) is None:
        return Row(spec.name, spec.kind, spec.device, ours, None)
    gds = draw_kit_device(spec, root, magic)
    check_gates(spec, gds)
    return Row(spec.name, spec.kind, spec.device, ours, bbox_area(gds))


# ----------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------

HEADER = ["case", "kind", "device", "ours_um2", "kit_um2", "ratio"]


def table(lines):
    widths = [max(len(line[column]) for line in lines) for column in range(len(HEADER))]
    text = []
    for line in lines:
        left = [cell.ljust(width) for cell, width in zip(line[:3], widths[:3])]
        right = [cell.rjust(width) for cell, width in zip(line[3:], widths[3:])]
        text.append("  ".join(left + right).rstrip())
    return "\n".join(text)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m rebar.checks.kit_area",
                                     description="bounding-box area of each case "
                                                 "against one kit device of its W, L and fingers")
    parser.add_argument("cases")
    parser.add_argument("--root", default=".", help="project folder holding build/gds")
    args = parser.parse_args(argv)

    try:
        specs = load_cases(args.cases)
    except BuildError as error:
        print(f"rebar.checks.kit_area: {error}", file=sys.stderr)
        return 1

    # A case that cannot be measured keeps its row, marked failed.
    lines = [HEADER]
    failures = 0
    for spec in specs:
        try:
            lines.append(measure(spec, args.root).cells())
        except KitAreaError as error:
            failures += 1
            lines.append([spec.name, spec.kind, spec.device, "failed", "failed", "failed"])
            print(f"rebar.checks.kit_area: {error}", file=sys.stderr)

    print(table(lines))
    if failures:
        print(f"rebar.checks.kit_area: {failures} of {len(specs)} cases could not be measured",
              file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
