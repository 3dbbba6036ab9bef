# ----------------------------------------------------------------------
# rebar/layout/mos.py  hv MOS units and matched rows
# ----------------------------------------------------------------------

from dataclasses import dataclass

from rebar.layout.geometry import (
    BULK_REACH,
    CONT,
    CONT_ACTIV,
    CONT_GATE,
    CONT_POLY,
    ENDCAP,
    JUMPER_CLEAR,
    M1_END,
    MOS_UNIT_GAP,
    NWELL_ENCLOSE,
    PAD,
    POLYCONT_ACT,
    PWELL_ENCLOSE,
    RING_CLEAR,
    RING_CUT_GAP,
    ROW_GAP,
    STRAP,
    TIE_ACTIV,
    TIE_CLEAR,
    TIE_CONT_IN,
    TRACK,
    TRACK_CLEAR,
    TRACK_OVERHANG,
    TRACK_PITCH,
    UNIT_NWELL,
    VIA,
    grid_down,
)
from rebar.layout.tcl import Cell, Rect
from rebar.tech import CONTACTED_ACTIV_NM, MAGIC


# ----------------------------------------------------------------------
# Unit device
# ----------------------------------------------------------------------

@dataclass(frozen=True)
class Unit:
    device: str
    w: int
    l: int
    fingers: int

    @property
    def strip_pitch(self):
        return self.l + 2 * CONT_GATE + CONT

    @property
    def width(self):
        return 2 * (CONT_ACTIV + CONT + CONT_GATE) + self.fingers * self.l \
            + (self.fingers - 1) * (2 * CONT_GATE + CONT)

    def strip_x(self, index):
        return CONT_ACTIV + index * self.strip_pitch

    def gate_x(self, index):
        return CONT_ACTIV + CONT + CONT_GATE + index * self.strip_pitch

    @property
    def strap(self):
        return Rect(CONT_ACTIV, self.w + POLYCONT_ACT,
                    self.width - CONT_ACTIV, self.w + POLYCONT_ACT + STRAP)

    def strip_is_drain(self, index):
        return index % 2 == 1

    def draw(self, name):
        layers = MAGIC[self.device]
        cell = Cell(name)
        w, l = self.w, self.l

        # A pmos unit carries its own NWell, so Magic finds the bulk when it
        # extracts the unit alone. The row's NWell overlaps it and merges.
        if layers["well"] == "nwell":
            cell.paint(layers["well"], Rect(-UNIT_NWELL, -UNIT_NWELL,
                                            self.width + UNIT_NWELL, w + UNIT_NWELL))

        cell.paint(layers["diff"], Rect(0, 0, self.width, w))

        for index in range(self.fingers):
            x = self.gate_x(index)
            cell.paint("poly", Rect(x, -ENDCAP, x + l, w + POLYCONT_ACT + CONT + CONT_POLY))
            cell.paint(layers["gate"], Rect(x, 0, x + l, w))
            offset = grid_down((l - CONT) // 2)
            cell.paint("polycont", Rect(x + offset, w + POLYCONT_ACT,
                                        x + offset + CONT, w + POLYCONT_ACT + CONT))

        for index in range(self.fingers + 1):
            x = self.strip_x(index)
            cell.paint(layers["diff_contact"], Rect(x, CONT_ACTIV, x + CONT, w - CONT_ACTIV))
            cell.paint("metal1", Rect(x, CONT_ACTIV - M1_END, x + CONT, w - CONT_ACTIV + M1_END))

        cell.paint("metal1", self.strap)
        return cell


# ----------------------------------------------------------------------
# Matched rows
# ----------------------------------------------------------------------

@dataclass(frozen=True)
class Terminals:
    drain: str
    gate: str
    source: str


@dataclass(frozen=True)
class Row:
    """Units of one row and the nets of its Metal2 tracks.

    terminals maps a token letter to its Terminals. Drains and sources run
    on the tracks below the row, gates on those above it.
    """
    tokens: tuple
    terminals: dict
    bottom: tuple
    top: tuple

    def bottom_track(self, net, origin):
        y1 = origin - ENDCAP - TRACK_CLEAR - self.bottom.index(net) * TRACK_PITCH
        return y1 - TRACK, y1

    def top_track(self, net, origin, unit):
        y0 = origin + unit.strap.y0 + self.top.index(net) * TRACK_PITCH
        return y0, y0 + TRACK

    def below(self):
        return ENDCAP + TRACK_CLEAR + (len(self.bottom) - 1) * TRACK_PITCH + TRACK

    def above(self, unit):
        return unit.strap.y0 + max(len(self.top) - 1, 0) * TRACK_PITCH + TRACK


def draw_row(name, unit, tokens, terminals, bottom, top, bulk="b", ring=False):
    """One matched row; see draw_rows."""
    return draw_rows(name, unit, [Row(tuple(tokens), terminals, tuple(bottom), tuple(top))],
                     bulk, ring)


def draw_rows(name, unit, rows, bulk="b", ring=False):
    """Rows of units stacked upwards, with their tracks joined by net.

    A net on two tracks of one row is joined by a Metal1 jumper at the right
    end, and a net on tracks of several rows by a Metal3 jumper. A dummy has
    every terminal on one net, so its gate is strapped to its own first
    source strip. A bulk net on a track is tied to the substrate or well tie,
    which is a strip under the lowest row or, with ring, a closed tap ring.
    Every net is labelled as a port, the bulk on its tie and every other net
    at the left end of its first track.
    """
    if unit.w < CONTACTED_ACTIV_NM:
        raise ValueError(f"finger width {unit.w} nm is under {CONTACTED_ACTIV_NM} nm, "
                         "the narrowest finger this generator contacts")
    layers = MAGIC[unit.device]
    cells = {}
    unit_name = f"{name}_unit"
    cells[unit_name] = unit.draw(unit_name)
    top_cell = Cell(name)
    w = unit.w

    # row origins
    origins = [0]
    for lower, upper in zip(rows, rows[1:]):
        origins.append(origins[-1] + lower.above(unit) + ROW_GAP + upper.below())

    # tracks of each net
    tracks = {}
    for number, (row, origin) in enumerate(zip(rows, origins)):
        for net in row.bottom:
            tracks.setdefault(net, []).append((number, row.bottom_track(net, origin)))
        for net in row.top:
            tracks.setdefault(net, []).append((number, row.top_track(net, origin, unit)))
    joined = [net for net, spans in tracks.items() if len(spans) > 1]

    pitch = unit.width + MOS_UNIT_GAP
    row_end = max(len(row.tokens) for row in rows) * pitch - MOS_UNIT_GAP
    jumper_x = [row_end + JUMPER_CLEAR + k * TRACK_PITCH for k in range(len(joined))]
    x_left = -TRACK_OVERHANG
    x_right = (jumper_x[-1] + PAD if joined else row_end) + TRACK_OVERHANG

    # units
    for number, (row, origin) in enumerate(zip(rows, origins)):
        for position, token in enumerate(row.tokens):
            x = position * pitch
            instance = f"{token}{position}" if len(rows) == 1 else f"{token}{number}_{position}"
            top_cell.place(unit_name, instance, x, origin)
            nets = row.terminals[token]

            for index in range(unit.fingers + 1):
                net = nets.drain if unit.strip_is_drain(index) else nets.source
                sx = x + unit.strip_x(index)
                y0, y1 = row.bottom_track(net, origin)
                center = sx + CONT // 2
                pad = Rect(center - PAD // 2, y0, center - PAD // 2 + PAD, y1)
                top_cell.paint("metal1", Rect(sx, y0, sx + CONT, origin + CONT_ACTIV))
                top_cell.paint("metal1", pad)
                top_cell.paint("via1", via_cut(pad))

            if nets.gate == nets.source:
                sx = x + unit.strip_x(0)
                top_cell.paint("metal1", Rect(sx, origin + w - CONT_ACTIV,
                                              sx + CONT, origin + unit.strap.y0 + CONT))
            else:
                y0, y1 = row.top_track(nets.gate, origin, unit)
                center = x + grid_down(unit.width // 2)
                pad = Rect(center - PAD // 2, y0, center - PAD // 2 + PAD, y1)
                top_cell.paint("metal1", Rect(pad.x0, origin + unit.strap.y0, pad.x1, y1))
                top_cell.paint("via1", via_cut(pad))

    # tracks, each net labelled once
    bulk_x = x_left - BULK_REACH
    for net, spans in tracks.items():
        start = bulk_x if net == bulk else x_left
        for number, (y0, y1) in spans:
            top_cell.paint("metal2", Rect(start, y0, x_right, y1))
        number, (y0, y1) = spans[0]
        if net != bulk:
            top_cell.label(net, "metal2", Rect(x_left, y0, x_left + TRACK, y1))

    # jumpers
    for net, x in zip(joined, jumper_x):
        spans = tracks[net]
        low = min(y0 for _, (y0, _) in spans)
        high = max(y1 for _, (_, y1) in spans)
        one_row = len({number for number, _ in spans}) == 1
        top_cell.paint("metal1" if one_row else "metal3", Rect(x, low, x + PAD, high))
        for _, (y0, y1) in spans:
            top_cell.paint("via1" if one_row else "via2", via_cut(Rect(x, y0, x + PAD, y1)))

    # substrate or well tie
    if ring:
        content = drawn_extent(top_cell, cells)
        inner = Rect(content.x0 - RING_CLEAR, content.y0 - RING_CLEAR,
                     content.x1 + RING_CLEAR, content.y1 + RING_CLEAR)
        metal = draw_ring(top_cell, unit.device, inner, bulk)
        if bulk in tracks:
            for _, (y0, y1) in tracks[bulk]:
                top_cell.paint("metal1", Rect(metal.x0, y0, bulk_x + PAD, y1))
                top_cell.paint("via1", via_cut(Rect(bulk_x, y0, bulk_x + PAD, y1)))
    else:
        lowest = min(y0 for spans in tracks.values() for _, (y0, _) in spans)
        tie_top = lowest - TIE_CLEAR
        tie_left = bulk_x if bulk in tracks else x_left
        tie = Rect(tie_left, tie_top - TIE_ACTIV, x_right, tie_top)
        top_cell.paint(layers["tap"], tie)
        cut = Rect(tie.x0 + TIE_CONT_IN, tie.y0 + TIE_CONT_IN,
                   tie.x1 - TIE_CONT_IN, tie.y1 - TIE_CONT_IN)
        top_cell.paint(layers["tap_contact"], cut)
        metal = Rect(cut.x0 - M1_END, cut.y0, cut.x1 + M1_END, cut.y1)
        top_cell.paint("metal1", metal)
        top_cell.label(bulk, "metal1", Rect(metal.x0, metal.y0, metal.x0 + CONT, metal.y1))
        if bulk in tracks:
            for _, (y0, y1) in tracks[bulk]:
                top_cell.paint("metal1", Rect(bulk_x, metal.y0, bulk_x + PAD, y1))
                top_cell.paint("via1", via_cut(Rect(bulk_x, y0, bulk_x + PAD, y1)))

    cells[name] = top_cell
    add_well(top_cell, cells, unit.device)
    return cells


# ----------------------------------------------------------------------
# Tap ring and wells
# ----------------------------------------------------------------------

def draw_ring(cell, device, inner, label):
    """Closed tap ring around inner, the edge of its hole; returns its Metal1 hole.

    The ring carries the label when one is given.
    """
    layers = MAGIC[device]
    t = TIE_ACTIV
    outer = Rect(inner.x0 - t, inner.y0 - t, inner.x1 + t, inner.y1 + t)
    sides = [
        Rect(outer.x0, outer.y0, outer.x1, inner.y0),
        Rect(outer.x0, inner.y1, outer.x1, outer.y1),
        Rect(outer.x0, inner.y0, inner.x0, inner.y1),
        Rect(inner.x1, inner.y0, outer.x1, inner.y1),
    ]
    for side in sides:
        cell.paint(layers["tap"], side)

    # Cut areas of the sides stay apart, so Magic's cut arrays keep Cnt.b.
    inset = TIE_CONT_IN
    bottom = Rect(outer.x0 + inset, outer.y0 + inset, outer.x1 - inset, inner.y0 - inset)
    top = Rect(outer.x0 + inset, inner.y1 + inset, outer.x1 - inset, outer.y1 - inset)
    left = Rect(outer.x0 + inset, inner.y0 + RING_CUT_GAP, inner.x0 - inset, inner.y1 - RING_CUT_GAP)
    right = Rect(inner.x1 + inset, inner.y0 + RING_CUT_GAP, outer.x1 - inset, inner.y1 - RING_CUT_GAP)
    for cut in (bottom, top, left, right):
        cell.paint(layers["tap_contact"], cut)

    cell.paint("metal1", Rect(bottom.x0 - M1_END, bottom.y0, bottom.x1 + M1_END, bottom.y1))
    cell.paint("metal1", Rect(top.x0 - M1_END, top.y0, top.x1 + M1_END, top.y1))
    cell.paint("metal1", Rect(left.x0, bottom.y1, left.x1, top.y0))
    cell.paint("metal1", Rect(right.x0, bottom.y1, right.x1, top.y0))
    if label:
        cell.label(label, "metal1", Rect(bottom.x0, bottom.y0, bottom.x0 + CONT, bottom.y1))
    return Rect(left.x1, bottom.y1, right.x0, top.y0)


def drawn_extent(cell, cells):
    """Extent of a cell and its children without their wells, so the NWell
    of a pmos unit widens neither the well of its row nor a ring."""
    wells = {layers["well"] for layers in MAGIC.values()}
    boxes = [rect for layer, rect in cell.shapes if layer not in wells]
    for child, _, x, y in cell.instances:
        boxes.append(drawn_extent(cells[child], cells).moved(x, y))
    return Rect(min(b.x0 for b in boxes), min(b.y0 for b in boxes),
                max(b.x1 for b in boxes), max(b.y1 for b in boxes))


def add_well(cell, cells, device):
    """NWell or PWell under every shape of the cell, drawn first."""
    box = drawn_extent(cell, cells)
    if MAGIC[device]["well"] == "nwell":
        margin = NWELL_ENCLOSE
    else:
        margin = PWELL_ENCLOSE
    cell.shapes.insert(0, (MAGIC[device]["well"], Rect(box.x0 - margin, box.y0 - margin,
                                                        box.x1 + margin, box.y1 + margin)))


def via_cut(pad):
    x0 = pad.x0 + (pad.width - VIA) // 2
    y0 = pad.y0 + (pad.height - VIA) // 2
    x0 = grid_down(x0)
    y0 = grid_down(y0)
    return Rect(x0, y0, x0 + VIA, y0 + VIA)
