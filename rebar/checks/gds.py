# ----------------------------------------------------------------------
# rebar/checks/gds.py  reading built GDS for the layout checks
# ----------------------------------------------------------------------

from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from rebar import tech

# Magic writes a port label as text on the metal's datatype 25.
LABEL_DATATYPE = 25


class CheckError(RuntimeError):
    """A check that cannot run, which is never a pass."""


@dataclass
class Verdict:
    """Outcome of one check on one cell; failed while any problem is listed."""
    check: str
    cell: str
    problems: list = field(default_factory=list)
    figures: dict = field(default_factory=dict)

    @property
    def passed(self):
        return not self.problems

    def line(self):
        if self.passed:
            return f"PASS  {self.check:<14} {self.cell}"
        return f"FAIL  {self.check:<14} {self.cell}: " + "; ".join(self.problems)


@dataclass
class Gds:
    """Top cell of one GDS file, read flat by layer name."""
    path: Path
    layout: db.Layout
    top: db.Cell

    @property
    def dbu_nm(self):
        """Nanometres in one database unit, as an exact int where possible."""
        value = self.layout.dbu * 1000
        if abs(value - round(value)) > 1e-9:
            raise CheckError(f"{self.path}: database unit of {self.layout.dbu} um "
                             "is no whole number of nm")
        return round(value)

    def has(self, name):
        layer, datatype = layer_of(name)
        return self.layout.find_layer(layer, datatype) is not None

    def index(self, name):
        layer, datatype = layer_of(name)
        found = self.layout.find_layer(layer, datatype)
        if found is None:
            raise CheckError(f"{self.path}: layer {name} ({layer}/{datatype}) is missing")
        return found

    def region(self, name, required=True):
        """Merged flat region of a layer; an empty region where not required."""
        if not required and not self.has(name):
            return db.Region()
        region = db.Region(self.top.begin_shapes_rec(self.index(name)))
        region.merged_semantics = True
        return region.merged()

    def labels(self, name):
        """Port labels on a metal layer as (text, point) pairs."""
        layer, _ = layer_of(name)
        found = self.layout.find_layer(layer, LABEL_DATATYPE)
        if found is None:
            return []
        texts = []
        for item in self.top.begin_shapes_rec(found):
            shape = item.shape()
            if shape.is_text():
                text = shape.text.transformed(item.trans())
                texts.append((text.string, text.x, text.y))
        return texts


def layer_of(name):
    """GDS layer and datatype of a layer name of the kit."""
    # Read at call time, so a layer map patched in a test is seen.
    if name not in tech.GDS:
        raise CheckError(f"layer map rebar.tech.GDS has no layer {name}")
    return tech.GDS[name]


def open_cell(gds, name):
    """A loaded Gds, from a path or a Gds, whose top cell is the named cell."""
    if isinstance(gds, (str, Path)):
        gds = load(gds)
    elif not isinstance(gds, Gds):
        raise CheckError(f"{gds!r} is neither a GDS path nor a loaded Gds")
    if gds.top.name != name:
        raise CheckError(f"{gds.path}: top cell {gds.top.name} is not the cell {name}")
    return gds


# Magic writes the contact arrays of cells it read as cells of their own,
# and leaves some of them unreferenced beside a block's top cell.
CONTACT_CELL = "$$"


def load(path, top=None):
    """Read a GDS file with exactly one top cell, or the named one beside contact arrays."""
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"{path}: no such GDS file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise CheckError(f"{path}: unreadable GDS ({error})") from error
    tops = layout.top_cells()
    if top is None:
        if len(tops) != 1:
            raise CheckError(f"{path}: {len(tops)} top cells, one is expected")
        cell = tops[0]
    else:
        names = [cell.name for cell in tops]
        if top not in names:
            raise CheckError(f"{path}: no top cell {top}, only {', '.join(names) or 'none'}")
        others = [name for name in names if name != top and not name.startswith(CONTACT_CELL)]
        if others:
            raise CheckError(f"{path}: top cells {', '.join(others)} beside {top}")
        cell = layout.cell(top)
    if cell.bbox().empty():
        raise CheckError(f"{path}: the top cell {cell.name} is empty")
    return Gds(path, layout, cell)
