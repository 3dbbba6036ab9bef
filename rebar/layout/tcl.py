# ----------------------------------------------------------------------
# rebar/layout/tcl.py  Magic Tcl writer in integer nanometres
# ----------------------------------------------------------------------

from collections.abc import Callable
from dataclasses import dataclass, field

from rebar.tech import GRID_NM


def um(value_nm):
    """Nanometres as a Magic length in microns."""
    if value_nm % GRID_NM:
        raise ValueError(f"{value_nm} nm is off the {GRID_NM} nm layout grid")
    return f"{value_nm / 1000:.3f}um"


@dataclass(frozen=True)
class Rect:
    x0: int
    y0: int
    x1: int
    y1: int

    def __post_init__(self):
        if self.x1 <= self.x0 or self.y1 <= self.y0:
            raise ValueError(f"empty rectangle {self}")

    def moved(self, dx, dy):
        return Rect(self.x0 + dx, self.y0 + dy, self.x1 + dx, self.y1 + dy)

    @property
    def width(self):
        return self.x1 - self.x0

    @property
    def height(self):
        return self.y1 - self.y0


@dataclass
class Cell:
    name: str
    shapes: list = field(default_factory=list)
    labels: list = field(default_factory=list)
    instances: list = field(default_factory=list)

    def paint(self, layer, rect):
        self.shapes.append((layer, rect))

    def label(self, text, layer, rect):
        self.labels.append((text, layer, rect))

    def place(self, child, instance, x, y):
        self.instances.append((child, instance, x, y))

    def bbox(self, cells):
        boxes = [rect for _, rect in self.shapes]
        for child, _, x, y in self.instances:
            inner = cells[child].bbox(cells)
            boxes.append(inner.moved(x, y))
        return Rect(min(b.x0 for b in boxes), min(b.y0 for b in boxes),
                    max(b.x1 for b in boxes), max(b.y1 for b in boxes))


class UnitError(RuntimeError):
    """A unit cell that could not be drawn outside Magic."""


@dataclass(frozen=True)
class GdsCell:
    """Cell drawn outside Magic, read by Magic from a GDS file of its own.

    path is relative to the project root, and write(full_path) draws the
    file. box is the cell's extent, so parents can size themselves.
    """

    name: str
    path: str
    box: Rect
    write: Callable = field(compare=False, repr=False)

    def bbox(self, cells):
        return self.box


def box_line(rect):
    return f"box {um(rect.x0)} {um(rect.y0)} {um(rect.x1)} {um(rect.y1)}"


def script(cells, top, mag_dir, gds_path, banner):
    """Tcl that draws every cell, children first, and writes .mag and GDS."""
    lines = [
        "",
        "# setup",
        "drc off",
        "snap internal",
        "gds contacts yes",
    ]

    # Magic keeps the path of a read-only cell's GDS as given and opens it
    # along its search path at gds write, so the units are read from the
    # project root by a relative path, and the root joins the search path.
    external = [cell for cell in cells.values() if isinstance(cell, GdsCell)]
    if external:
        lines += ["", "# read-only units", "addpath [pwd]", "gds readonly true"]
        lines += [f"gds read {{{cell.path}}}" for cell in external]
        lines += ["gds readonly false"]

    lines.append(f"cd {{{mag_dir}}}")

    for cell in cells.values():
        if isinstance(cell, GdsCell):
            lines += ["", f"# cell {cell.name}, read only", f"load {cell.name}", f"save {cell.name}"]
            continue
        lines += ["", f"# cell {cell.name}", f"load {cell.name} -silent"]
        for layer, rect in cell.shapes:
            lines += [box_line(rect), f"paint {layer}"]
        for child, instance, x, y in cell.instances:
            lines += [f"getcell {child} child 0 0 parent {um(x)} {um(y)}", f"identify {instance}"]
        for index, (text, layer, rect) in enumerate(cell.labels, start=1):
            lines += [box_line(rect), f"label {text} c {layer}", f"port {text} make {index}"]
        lines += ["select clear", f"save {cell.name}"]

    lines += [
        "",
        "# stream out",
        f"load {top}",
        f"gds write {{{gds_path}}}",
    ]

    return wrapped(banner, lines)


def wrapped(banner, lines):
    """A Magic script of lines that reports how it ended and quits."""
    # A Tcl error must not leave a half-drawn cell that looks finished.
    body = "\n".join("    " + line if line else "" for line in lines)
    return (f"{banner}\n\nif {{[catch {{\n{body}\n}} problem]}} {{\n"
            f"    puts \"REBAR FAILED: $problem\"\n}} else {{\n    puts \"REBAR DONE\"\n}}\n"
            "quit -noprompt\n")
