# ----------------------------------------------------------------------
# rebar/layout/resistor.py  rppd and rsil units in KLayout, and their rows
# ----------------------------------------------------------------------

from dataclasses import dataclass
from pathlib import Path

from rebar.layout.geometry import (
    CONT,
    CONT_SPACE,
    RES_M1_END,
    RES_UNIT_GAP,
    RING_CLEAR,
    ROW_CLEAR,
    SEGMENT_GAP,
    TIE_ACTIV,
    TIE_CLEAR,
    TIE_CONT_IN,
    TRACK,
    TRACK_OVERHANG,
    TRACK_PITCH,
    grid_down,
)
from rebar.layout.mos import draw_ring, via_cut
from rebar.layout.tcl import Cell, GdsCell, Rect, UnitError
from rebar.tech import GDS, GRID_NM, MAGIC, nm

# ----------------------------------------------------------------------
# Layers of a unit
# ----------------------------------------------------------------------

# PolyRes and HeatRes are the markers the kit's resistor PCells draw over
# the body. The kit's LVS deck and signoff find a resistor body by PolyRes,
# and an rsil body also by RES.
UNIT_LAYERS = {
    "rppd": {name: GDS[name] for name in
             ("GatPoly", "PolyRes", "HeatRes", "SalBlock", "pSD", "EXTBlock", "Cont", "Metal1")},
    "rsil": {name: GDS[name] for name in
             ("GatPoly", "PolyRes", "RES", "HeatRes", "EXTBlock", "Cont", "Metal1")},
}

# ----------------------------------------------------------------------
# Geometry in nm
# ----------------------------------------------------------------------

POLY_CONT    = nm("Cnt.d")     # GatPoly beyond every Cont of a head
SAL_SIDE     = nm("Sal.c")     # SalBlock beyond the rppd body sides
M1_CONT_SIDE = nm("M1.c1")

# Cont of a head to the end of the body: SalBlock to Cont for rppd, a
# minimum and a maximum, and RES to Cont for rsil.
BODY_CONT = {
    "rppd": nm("Rppd.c"),
    "rsil": nm("Rsil.b"),
}

# outline beyond all GatPoly: pSD and EXTBlock of rppd (Rppd.d is equal),
# EXTBlock alone of rsil
DROP_OVERLAP = 10    # dummy drop into the head metal above and the tie below

OUTLINE = {
    "rppd": nm("Rppd.b"),
    "rsil": nm("Rsil.e"),
}


# ----------------------------------------------------------------------
# Unit resistor
# ----------------------------------------------------------------------

@dataclass(frozen=True)
class ResistorUnit:
    """One straight rppd or rsil body of w by l nm, its lower end at y = 0."""

    w: int
    l: int
    device: str = "rppd"

    def __post_init__(self):
        if self.device not in UNIT_LAYERS:
            raise ValueError(f"{self.device} is no resistor device, one of "
                             f"{', '.join(UNIT_LAYERS)}")
        for value in (self.w, self.l):
            if value % GRID_NM:
                raise ValueError(f"{value} nm is off the {GRID_NM} nm layout grid")

    @property
    def body_cont(self):
        return BODY_CONT[self.device]

    @property
    def head(self):
        return self.body_cont + CONT + POLY_CONT

    @property
    def body(self):
        return Rect(0, 0, self.w, self.l)

    @property
    def poly(self):
        return Rect(0, -self.head, self.w, self.l + self.head)

    @property
    def outline(self):
        poly = self.poly
        grow = OUTLINE[self.device]
        return Rect(poly.x0 - grow, poly.y0 - grow, poly.x1 + grow, poly.y1 + grow)

    def contacts_x(self):
        """Left edges of the square contacts of one head, centred on the body."""
        room = self.w - 2 * POLY_CONT
        count = max(1, (room + CONT_SPACE) // (CONT + CONT_SPACE))
        used = count * CONT + (count - 1) * CONT_SPACE
        start = POLY_CONT + grid_down((room - used) // 2)
        return [start + index * (CONT + CONT_SPACE) for index in range(count)]

    def head_metal(self, side):
        """Metal1 over the contacts of the bottom or the top head."""
        gap = self.body_cont
        if side == "bottom":
            y0 = -gap - CONT - RES_M1_END
            y1 = -gap + RES_M1_END
        else:
            y0 = self.l + gap - RES_M1_END
            y1 = self.l + gap + CONT + RES_M1_END
        xs = self.contacts_x()
        return Rect(xs[0] - M1_CONT_SIDE, y0, xs[-1] + CONT + M1_CONT_SIDE, y1)

    def shapes(self):
        """Rectangles of every layer, keyed by the layer names of UNIT_LAYERS."""
        body = self.body
        shapes = {
            "GatPoly":  [self.poly],
            "PolyRes":  [body],
            "HeatRes":  [body],
            "EXTBlock": [self.outline],
            "Cont":     [],
            "Metal1":   [self.head_metal("bottom"), self.head_metal("top")],
        }
        if self.device == "rppd":
            shapes["SalBlock"] = [Rect(-SAL_SIDE, 0, self.w + SAL_SIDE, self.l)]
            shapes["pSD"] = [self.outline]
        else:
            shapes["RES"] = [body]

        gap = self.body_cont
        for x in self.contacts_x():
            shapes["Cont"].append(Rect(x, -gap - CONT, x + CONT, -gap))
            shapes["Cont"].append(Rect(x, self.l + gap, x + CONT, self.l + gap + CONT))
        return shapes

    def write_gds(self, name, path):
        """Write the unit as the one cell of a GDS file in 1 nm units."""
        what = f"the {self.device} unit {name}"
        try:
            import klayout.db as kdb
        except ImportError as error:
            raise UnitError(f"KLayout's Python module klayout.db cannot be imported ({error}), "
                            f"so {what} cannot be drawn") from None

        layout = kdb.Layout()
        layout.dbu = 0.001
        cell = layout.create_cell(name)
        layers = UNIT_LAYERS[self.device]
        for layer, rects in self.shapes().items():
            index = layout.layer(*layers[layer])
            for rect in rects:
                cell.shapes(index).insert(kdb.Box(rect.x0, rect.y0, rect.x1, rect.y1))

        # No timestamps, so a unit written again keeps the byte offsets
        # (GDS_START, GDS_END) that Magic stored in the unit's .mag.
        options = kdb.SaveLayoutOptions()
        options.format = "GDS2"
        options.gds2_write_timestamps = False
        path = Path(path)
        try:
            path.parent.mkdir(parents=True, exist_ok=True)
            layout.write(str(path), options)
        except (OSError, RuntimeError) as error:
            raise UnitError(f"{what} cannot be written to {path}: {error}") from None
        if not path.is_file() or path.stat().st_size == 0:
            raise UnitError(f"KLayout wrote no {self.device} unit {name} to {path}")
        return path


# ----------------------------------------------------------------------
# Row of units
# ----------------------------------------------------------------------

@dataclass(frozen=True)
class Wire:
    """A net on the Metal2 tracks of one side, joining heads of the units at xs."""

    net: str
    side: str
    xs: tuple
    port: bool


def chains(tokens, ends):
    """Net of each head, as {position: {side: net}}, for the series chains.

    ends maps a unit letter to its (first, last) port names. The first
    unit of a group is entered at its bottom head, and the links between
    its units alternate between the top and the bottom side.
    """
    heads = {}
    for letter, (first, last) in ends.items():
        places = [position for position, token in enumerate(tokens) if token == letter]
        if not places:
            raise ValueError(f"no unit of group {letter} in the row {' '.join(tokens)}")
        side = "bottom"
        net = first
        for number, position in enumerate(places, start=1):
            other = "top" if side == "bottom" else "bottom"
            heads[position] = {side: net}
            net = last if number == len(places) else f"{first}_{number}"
            heads[position][other] = net
            side = other
    return heads


def wires(ends, heads):
    """Wires of both sides, the links between units first, then the ports."""
    found = {}
    for position in sorted(heads):
        for side, net in heads[position].items():
            found.setdefault((net, side), []).append(position)
    order = [name for pair in ends.values() for name in pair]
    listed = [Wire(net, side, tuple(places), net in order) for (net, side), places in found.items()]
    return sorted(listed, key=lambda wire: (wire.port, order.index(wire.net) if wire.port else 0,
                                            wire.side, wire.xs))


def draw_array(name, unit, tokens, ends, gds_path, bulk, ring=False):
    """Row of resistor units with series links and port tracks on Metal2.

    Dummies (D) have their heads joined by a Metal1 strap over the body,
    which runs down to the substrate tie. The tie runs under the lowest
    track, or as a closed ring around the row, and carries the bulk label.
    """
    unit_name = f"{name}_unit"
    cells = {unit_name: GdsCell(unit_name, gds_path, unit.outline,
                                lambda path: unit.write_gds(unit_name, path))}
    top_cell = Cell(name)
    pitch = unit.w + RES_UNIT_GAP
    row_end = len(tokens) * pitch - RES_UNIT_GAP
    x_left = -TRACK_OVERHANG
    x_right = row_end + TRACK_OVERHANG
    heads = chains(tokens, ends)

    def stub_x(position):
        center = position * pitch + grid_down(unit.w // 2)
        return center - TRACK // 2, center - TRACK // 2 + TRACK

    # tracks of each side, links nearest the row and ports outside them
    levels = {"bottom": [], "top": []}
    placed = []
    for wire in wires(ends, heads):
        if wire.port:
            x0, x1 = x_left, x_right
        else:
            x0, x1 = stub_x(min(wire.xs))[0], stub_x(max(wire.xs))[1]
        reach = levels[wire.side]
        index = next((k for k, end in enumerate(reach) if end + SEGMENT_GAP <= x0), len(reach))
        if index == len(reach):
            reach.append(x1)
        else:
            reach[index] = x1
        placed.append((wire, index, x0, x1))

    outline = unit.outline

    def track(side, index):
        if side == "bottom":
            y1 = outline.y0 - ROW_CLEAR - index * TRACK_PITCH
            return y1 - TRACK, y1
        y0 = outline.y1 + ROW_CLEAR + index * TRACK_PITCH
        return y0, y0 + TRACK

    # units and dummy straps
    for position, token in enumerate(tokens):
        top_cell.place(unit_name, f"{token}{position}", position * pitch, 0)
        if token == "D":
            x0, x1 = stub_x(position)
            low, high = unit.head_metal("bottom"), unit.head_metal("top")
            top_cell.paint("metal1", Rect(x0, low.y0, x1, high.y1))

    # tracks, stubs and vias
    for wire, index, x0, x1 in placed:
        y0, y1 = track(wire.side, index)
        top_cell.paint("metal2", Rect(x0, y0, x1, y1))
        for position in wire.xs:
            sx0, sx1 = stub_x(position)
            head = unit.head_metal(wire.side)
            if wire.side == "bottom":
                top_cell.paint("metal1", Rect(sx0, y0, sx1, head.y1))
            else:
                top_cell.paint("metal1", Rect(sx0, head.y0, sx1, y1))
            top_cell.paint("via1", via_cut(Rect(sx0, y0, sx1, y1)))

    # port labels
    for wire, index, x0, x1 in placed:
        if wire.port:
            y0, y1 = track(wire.side, index)
            top_cell.label(wire.net, "metal2", Rect(x_left, y0, x_left + TRACK, y1))

    # substrate tie, a strip or a closed ring
    if ring:
        cells[name] = top_cell
        content = top_cell.bbox(cells)
        hole = draw_ring(top_cell, unit.device,
                         Rect(content.x0 - RING_CLEAR, content.y0 - RING_CLEAR,
                              content.x1 + RING_CLEAR, content.y1 + RING_CLEAR), bulk)
        tie_y = hole.y0 - DROP_OVERLAP
    else:
        lowest = track("bottom", max(len(levels["bottom"]) - 1, 0))[0]
        tie_top = lowest - TIE_CLEAR
        tie = Rect(x_left, tie_top - TIE_ACTIV, x_right, tie_top)
        top_cell.paint(MAGIC[unit.device]["tap"], tie)
        cut = Rect(tie.x0 + TIE_CONT_IN, tie.y0 + TIE_CONT_IN, tie.x1 - TIE_CONT_IN,
                   tie.y1 - TIE_CONT_IN)
        top_cell.paint(MAGIC[unit.device]["tap_contact"], cut)
        metal = Rect(cut.x0 - M1_CONT_SIDE, cut.y0, cut.x1 + M1_CONT_SIDE, cut.y1)
        top_cell.paint("metal1", metal)
        top_cell.label(bulk, "metal1", Rect(metal.x0, metal.y0, metal.x0 + CONT, metal.y1))
        tie_y = metal.y0

    # Dummies go to the tie, because a dummy whose joined heads float leaves
    # a node that only capacitors touch, on which ngspice's op fails over to
    # gmin stepping after extraction.
    low = unit.head_metal("bottom")
    for position, token in enumerate(tokens):
        if token == "D":
            x0, x1 = stub_x(position)
            top_cell.paint("metal1", Rect(x0, tie_y, x1, low.y0 + DROP_OVERLAP))

    cells[name] = top_cell
    return cells
