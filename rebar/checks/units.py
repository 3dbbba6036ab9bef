# ----------------------------------------------------------------------
# rebar/checks/units.py  unit devices found in a built GDS
# ----------------------------------------------------------------------

from dataclasses import dataclass, field

import klayout.db as db

from rebar.checks.gds import CheckError, open_cell
from rebar.kinds import kind_of
from rebar.spec import DUMMY, LETTERS, MOS_DEVICES, RESISTORS

# ----------------------------------------------------------------------
# Layers
# ----------------------------------------------------------------------

MOS_LAYERS = ("Activ", "GatPoly", "ThickGateOx", "Cont", "Metal1")
RESISTOR_LAYERS = {
    "rppd": ("GatPoly", "SalBlock", "pSD", "Cont", "Metal1"),
    "rsil": ("GatPoly", "PolyRes", "RES", "Cont", "Metal1"),
}
WIRING      = ("Via1", "Metal2", "Via2", "Metal3")
LABELLED    = ("Metal1", "Metal2", "Metal3")

# conductors joined by each cut layer
LINKS = (
    ("diffusion", "Cont"),
    ("poly",      "Cont"),
    ("Cont",      "Metal1"),
    ("Metal1",    "Via1"),
    ("Via1",      "Metal2"),
    ("Metal2",    "Via2"),
    ("Via2",      "Metal3"),
)


# ----------------------------------------------------------------------
# Records
# ----------------------------------------------------------------------

@dataclass(frozen=True)
class Role:
    """Spec devices that share one family and one set of nets.

    MOS nets are (gate, source, drain), resistor nets the two heads.
    """
    family: str
    names: tuple
    nets: tuple

    @property
    def letter(self):
        return self.family[-1]

    @property
    def prefix(self):
        return self.family[:-1]

    @property
    def label(self):
        """The family for MOS, the device names for resistors, whose units differ by nets."""
        return self.family if len(self.nets) == 3 else "+".join(self.names)

    def orientations(self):
        if len(self.nets) == 3:
            gate, source, drain = self.nets
            return ((gate, source, drain), (gate, drain, source))
        first, second = self.nets
        return ((first, second), (second, first))


@dataclass
class Unit:
    """One unit device: a MOS Activ island with its gates, or one resistor body.

    Moments are sums of area times doubled centre, so they stay integers.
    slots holds net ids, (gate, even strips, odd strips) for MOS and the
    two heads for a resistor, or None where the unit has no clean terminals.
    """
    device: str
    box: db.Box
    stripes: int
    area: int
    moment_x: int
    moment_y: int
    gate_widths: tuple = ()
    gate_lengths: tuple = ()
    slots: tuple = None
    role: Role = None
    dummy: bool = False
    problem: str = ""

    @property
    def token(self):
        if self.dummy:
            return DUMMY
        if self.role is not None:
            return self.role.letter
        return "?"

    @property
    def family(self):
        if self.dummy:
            return DUMMY
        if self.role is not None:
            return self.role.family
        return None


@dataclass
class Found:
    """Units of one cell with their devices, and what stood in the way."""
    cell: str
    dbu_nm: int
    units: list
    roles: list
    names: dict
    problems: list = field(default_factory=list)

    def where(self, unit):
        return f"({unit.box.left * self.dbu_nm}, {unit.box.bottom * self.dbu_nm}) nm"

    def unit_problems(self):
        return [f"unit at {self.where(unit)} {unit.problem}"
                for unit in self.units if unit.problem]

    def all_problems(self):
        return self.problems + self.unit_problems()

    def rows(self):
        """Units grouped into rows by overlapping height, each from left to right."""
        ordered = sorted(self.units, key=lambda unit: (unit.box.bottom, unit.box.left))
        rows = []
        top = None
        for unit in ordered:
            if rows and unit.box.bottom < top:
                rows[-1].append(unit)
                top = max(top, unit.box.top)
            else:
                rows.append([unit])
                top = unit.box.top
        return [sorted(row, key=lambda unit: unit.box.left + unit.box.right) for row in rows]


# ----------------------------------------------------------------------
# Spec side
# ----------------------------------------------------------------------

def family_of(name):
    return name.rstrip("0123456789")


def roles_of(spec):
    """Roles of the spec's devices, in the order of devices(spec)."""
    grouped = {}
    for device in kind_of(spec).devices(spec):
        if device.model in MOS_DEVICES:
            drain, gate, source, _ = device.nets
            nets = (gate, source, drain)
        else:
            nets = tuple(device.nets[:2])
        grouped.setdefault((family_of(device.name), nets), []).append(device.name)
    return [Role(family, tuple(names), nets) for (family, nets), names in grouped.items()]


# Expected counts come from the spec's fields alone, never from placement()
# or the kinds, because a fault in the drawing code would move both sides.
ROW_PREFIXES = {
    "cascode_mirror": ("M", "MC"),
    "guard_ring":     (),
}


def row_prefixes(spec):
    """Device name prefix of each row that the spec places."""
    if spec.device in RESISTORS:
        return ("R",)
    return ROW_PREFIXES.get(spec.kind, ("M",))


def row_count(spec):
    return len(row_prefixes(spec))


def row_dummies(spec):
    """Dummies in one row: spec.dummies at either end, or those of an explicit row."""
    return spec.row_units()[1]


def spec_families(spec):
    return [prefix + letter for prefix in row_prefixes(spec)
            for letter in LETTERS[:len(spec.ratio)]]


def spec_units(spec, family):
    """Units of the ratio that a device family stands for, before any split."""
    return spec.ratio[LETTERS.index(family[-1])]


def expected_units(spec):
    """Drawn units of each family and the dummies of every row."""
    counts = {family: spec_units(spec, family) * spec.split for family in spec_families(spec)}
    counts[DUMMY] = row_dummies(spec) * row_count(spec)
    return counts


# ----------------------------------------------------------------------
# Geometry helpers
# ----------------------------------------------------------------------

def inner_point(polygon):
    """A point strictly inside a polygon, for probing its net."""
    for piece in polygon.decompose_trapezoids():
        point = piece.bbox().center()
        if polygon.inside(point) and not _on_edge(polygon, point):
            return point
    raise CheckError(f"no inner point found in the shape at {polygon.bbox()}")


def _on_edge(polygon, point):
    return any(edge.contains(point) for edge in polygon.each_edge())


def moments(polygons, what):
    """Area and doubled-centre moments of Manhattan polygons, all integers."""
    area = moment_x = moment_y = 0
    for polygon in polygons:
        for piece in polygon.decompose_trapezoids():
            if not piece.is_box():
                raise CheckError(f"{what} at {polygon.bbox()} is not Manhattan, "
                                 "so its centroid is not exact")
            box = piece.bbox()
            size = box.width() * box.height()
            area += size
            moment_x += size * (box.left + box.right)
            moment_y += size * (box.bottom + box.top)
    return area, moment_x, moment_y


# ----------------------------------------------------------------------
# Nets
# ----------------------------------------------------------------------

class Nets:
    """Flat connectivity of a cell through its conductors and cuts."""

    def __init__(self, gds, regions):
        self.regions = regions
        self.extractor = db.LayoutToNetlist(gds.top.name, gds.layout.dbu)
        for name, region in regions.items():
            self.extractor.register(region, name)
            if name in ("diffusion", "poly") or name.startswith("Metal"):
                self.extractor.connect(region)
        for lower, upper in LINKS:
            self.extractor.connect(regions[lower], regions[upper])
        self.extractor.extract_netlist()

    def at(self, layer, point):
        """Net id under a point of a layer, or None."""
        net = self.extractor.probe_net(self.regions[layer], point)
        return None if net is None else net.cluster_id

    def of(self, layer, polygon):
        return self.at(layer, inner_point(polygon))


def _labelled_nets(gds, nets, problems):
    """Net ids named by the port labels; a net with two names carries both."""
    texts = {}
    for layer in LABELLED:
        for text, x, y in gds.labels(layer):
            net = nets.at(layer, db.Point(x, y))
            if net is None:
                problems.append(f"label {text} at ({x * gds.dbu_nm}, {y * gds.dbu_nm}) nm "
                                f"lies on no {layer}")
                continue
            texts.setdefault(net, set()).add(text)
    return {net: "+".join(sorted(names)) for net, names in texts.items()}


# ----------------------------------------------------------------------
# Finding units
# ----------------------------------------------------------------------

def _mos_units(gds, activ, nets, problems):
    gates = gds.region("GatPoly") & activ
    thick = gds.region("ThickGateOx")
    for stray in gates.not_inside(thick).each():
        problems.append(f"gate at {_where(gds, stray.bbox())} is not inside ThickGateOx")
    gates = gates.inside(thick)
    gate_poly = gds.region("GatPoly")

    found = []
    for island in activ.each():
        stripes = gates.interacting(db.Region(island))
        if stripes.is_empty():
            continue
        area, moment_x, moment_y = moments(stripes.each(), "gate")
        boxes = [stripe.bbox() for stripe in stripes.each()]
        unit = Unit("mos", island.bbox(), stripes.count(), area, moment_x, moment_y,
                    tuple(box.height() for box in boxes), tuple(box.width() for box in boxes))

        gate_nets = {nets.of("poly", stripe) for stripe in stripes.each()}
        strips = sorted((db.Region(island) - gate_poly).each(),
                        key=lambda strip: (strip.bbox().center().x, strip.bbox().center().y))
        strip_nets = [nets.of("diffusion", strip) for strip in strips]
        even = set(strip_nets[0::2])
        odd = set(strip_nets[1::2])

        if len(gate_nets) != 1:
            unit.problem = f"has its gate stripes on {len(gate_nets)} nets"
        elif len(strips) < 2:
            unit.problem = f"has {len(strips)} source/drain strips"
        elif len(even) != 1 or len(odd) != 1:
            unit.problem = "has its source/drain strips on more than two nets"
        else:
            unit.slots = (gate_nets.pop(), even.pop(), odd.pop())
        found.append(unit)
    return found


def _rppd_bodies(gds, activ, problems):
    blocked = gds.region("GatPoly") & gds.region("SalBlock")
    implant = gds.region("pSD")

    bodies = blocked.inside(implant).not_overlapping(activ)
    for stray in (blocked - bodies).each():
        problems.append(f"GatPoly under SalBlock at {_where(gds, stray.bbox())} "
                        "is no rppd body (outside pSD or over Activ)")
    return bodies


def _rsil_bodies(gds, activ, problems):
    marked = gds.region("GatPoly") & gds.region("PolyRes") & gds.region("RES")
    implants = (gds.region("pSD", required=False) + gds.region("nSD", required=False)
                + gds.region("SalBlock", required=False))

    bodies = marked.not_overlapping(implants).not_overlapping(activ)
    for stray in (marked - bodies).each():
        problems.append(f"GatPoly under PolyRes and RES at {_where(gds, stray.bbox())} "
                        "is no rsil body (under pSD, nSD or SalBlock, or over Activ)")
    return bodies


RESISTOR_BODIES = {"rppd": _rppd_bodies, "rsil": _rsil_bodies}


def _resistor_units(gds, device, activ, nets, problems):
    found = []
    for body in RESISTOR_BODIES[device](gds, activ, problems).each():
        area, moment_x, moment_y = moments([body], f"{device} body")
        box = body.bbox()
        unit = Unit(device, box, 0, area, moment_x, moment_y, (box.width(),), (box.height(),))
        heads = list(nets.regions["poly"].interacting(db.Region(body)).each())
        if len(heads) != 2:
            unit.problem = f"has {len(heads)} heads, an {device} has 2"
        else:
            unit.slots = tuple(nets.of("poly", head) for head in heads)
        found.append(unit)
    return found


def _where(gds, box):
    return f"({box.left * gds.dbu_nm}, {box.bottom * gds.dbu_nm}) nm"


# ----------------------------------------------------------------------
# Assigning units to devices
# ----------------------------------------------------------------------

def _fit(slots, nets, names, owners):
    """New names that make slots carry nets, or None where they cannot."""
    given = {}
    for slot, net in zip(slots, nets):
        known = names.get(slot, given.get(slot))
        if known is not None:
            if known != net:
                return None
            continue
        if net in owners or net in given.values():
            return None
        given[slot] = net
    return given


def _fits(unit, roles, names, owners):
    """Roles that the unit can take, each with the namings that allow it."""
    fits = {}
    for role in roles:
        for nets in role.orientations():
            given = _fit(unit.slots, nets, names, owners)
            if given is not None:
                fits.setdefault(role, []).append(given)
    return fits


def _propagate(units, roles, names):
    """Name unlabelled nets from units whose labelled nets fit one role only."""
    owners = set(names.values())
    changed = True
    while changed:
        changed = False
        for unit in units:
            if unit.slots is None or len(set(unit.slots)) == 1:
                continue
            fits = _fits(unit, roles, names, owners)
            if len(fits) != 1:
                continue
            namings = next(iter(fits.values()))
            if any(naming != namings[0] for naming in namings) or not namings[0]:
                continue
            names.update(namings[0])
            owners.update(namings[0].values())
            changed = True


def _classify(units, roles, names):
    owners = set(names.values())
    for unit in units:
        if unit.slots is None:
            continue
        if len(set(unit.slots)) == 1:
            unit.dummy = True
            continue
        fits = _fits(unit, roles, names, owners)
        if len(fits) == 1:
            unit.role = next(iter(fits))
            continue
        shown = ", ".join(names.get(slot, "unnamed") for slot in unit.slots)
        if fits:
            unit.problem = (f"fits {' and '.join(role.label for role in fits)} alike "
                            f"(nets {shown})")
        else:
            unit.problem = f"matches no device of the spec (nets {shown})"


# ----------------------------------------------------------------------
# Entry
# ----------------------------------------------------------------------

def find(spec, gds):
    """Units of the spec's device in a cell, each assigned to a device or a dummy."""
    gds = open_cell(gds, spec.name)

    mos = spec.device in MOS_DEVICES
    for name in MOS_LAYERS if mos else RESISTOR_LAYERS[spec.device]:
        gds.index(name)

    # conductors, with resistor bodies cut out of the poly
    activ = gds.region("Activ", required=mos)
    bodies = gds.region("SalBlock", required=False) + gds.region("RES", required=False)
    regions = {
        "diffusion": activ - gds.region("GatPoly"),
        "poly":      gds.region("GatPoly") - bodies,
        "Cont":      gds.region("Cont"),
        "Metal1":    gds.region("Metal1"),
    }
    for name in WIRING:
        regions[name] = gds.region(name, required=False)
    nets = Nets(gds, regions)

    problems = []
    names = _labelled_nets(gds, nets, problems)
    if mos:
        units = _mos_units(gds, activ, nets, problems)
    else:
        units = _resistor_units(gds, spec.device, activ, nets, problems)

    roles = roles_of(spec)
    _propagate(units, roles, names)
    _classify(units, roles, names)
    return Found(gds.top.name, gds.dbu_nm, units, roles, names, problems)
