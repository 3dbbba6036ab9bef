# ----------------------------------------------------------------------
# rebar/checks/rules.py  own LU.b and wide-metal spacing scripts
# ----------------------------------------------------------------------

import math
from dataclasses import dataclass

import klayout.db as db

from rebar import tech
from rebar.checks.gds import CheckError, Verdict, layer_of, open_cell

LU_B       = "lu_b"
WIDE_METAL = "wide_metal"

# Coordinates are int32 in klayout.db, so a magnified region must keep
# clear of this bound.
COORD_LIMIT = 2**31 - 1


# ----------------------------------------------------------------------
# Layers
# ----------------------------------------------------------------------

def _open(spec, gds, names):
    """The cell's Gds, once every layer name is known to the layer map."""
    for name in names:
        layer_of(name)
    return open_cell(gds, spec.name)


def _region(gds, name, check, required=False):
    """Merged flat region of a layer, empty where the file lacks an optional layer."""
    layer, datatype = layer_of(name)
    region = gds.region(name, required=False)
    if required and region.is_empty():
        raise CheckError(f"{gds.path}: layer {name} ({layer}/{datatype}) holds no shapes, "
                         f"and {check} cannot run without it")
    return region


def _in_dbu(gds, value_um, what):
    """A rule value in whole database units, which every limit must be."""
    dbu_nm = gds.dbu_nm
    value_nm = tech.um_to_nm(value_um)
    if value_nm % dbu_nm:
        raise CheckError(f"{gds.path}: {what} of {value_um} um is no whole number of "
                         f"database units of {dbu_nm} nm")
    return value_nm // dbu_nm


def _um(gds, value_dbu, places=3):
    return round(value_dbu * gds.layout.dbu, places)


def _um2(gds, area_dbu2):
    return round(area_dbu2 * gds.layout.dbu ** 2, 4)


def _count(number, word):
    return f"{number} {word}" if number == 1 else f"{number} {word}s"


def _where(gds, point):
    x, y = point
    return f"({_um(gds, x)}, {_um(gds, y)}) um"


# ----------------------------------------------------------------------
# Euclidean growth
# ----------------------------------------------------------------------

# Distances are measured in regions magnified by 100, and the growth is a
# Minkowski sum with a 2048-gon drawn around the circle of the radius,
# its vertices pushed out by one magnified unit so that rounding them to
# the grid never cuts into the circle. The grown shape therefore holds
# every point within the radius, and at 20 um with a 1 nm database unit
# it reaches at most 0.05 nm beyond it: 20 um x (1 / cos(pi / 2048) - 1)
# is 0.024 nm, plus the unit and its rounding.
MAGNIFICATION = 100
CIRCLE_SIDES  = 2048


def _counterclockwise(points):
    """Points of a convex polygon counterclockwise, from the lowest, leftmost one."""
    twice_area = sum(a[0] * b[1] - b[0] * a[1] for a, b in zip(points, points[1:] + points[:1]))
    if twice_area < 0:
        points = points[::-1]
    start = min(range(len(points)), key=lambda k: (points[k][1], points[k][0]))
    return points[start:] + points[:start]


def _convex_sum(first, second):
    """Minkowski sum of two convex polygons given as point lists, by merging their edges."""
    a = _counterclockwise(first)
    b = _counterclockwise(second)
    n, m = len(a), len(b)
    a = a + a[:2]
    b = b + b[:2]
    i = j = 0
    points = []
    while i < n or j < m:
        points.append(db.Point(a[i][0] + b[j][0], a[i][1] + b[j][1]))
        cross = ((a[i + 1][0] - a[i][0]) * (b[j + 1][1] - b[j][1])
                 - (a[i + 1][1] - a[i][1]) * (b[j + 1][0] - b[j][0]))
        if cross >= 0 and i < n:
            i += 1
        if cross <= 0 and j < m:
            j += 1
    return db.Polygon(points)


class Growth:
    """Euclidean growth of one region by whole database units."""

    def __init__(self, region):
        self.transform = db.ICplxTrans(MAGNIFICATION)
        pieces = region.transformed(self.transform).decompose_convex_to_region()
        self.pieces = [[(point.x, point.y) for point in piece.each_point_hull()]
                       for piece in pieces.each()]

    def magnified(self, region):
        return region.transformed(self.transform)

    def disk(self, radius_dbu):
        reach = radius_dbu * MAGNIFICATION / math.cos(math.pi / CIRCLE_SIDES) + 1
        return [(round(reach * math.cos(2 * math.pi * k / CIRCLE_SIDES)),
                 round(reach * math.sin(2 * math.pi * k / CIRCLE_SIDES)))
                for k in range(CIRCLE_SIDES)]

    def grown(self, radius_dbu):
        disk = self.disk(radius_dbu)
        grown = db.Region()
        for piece in self.pieces:
            grown.insert(_convex_sum(piece, disk))
        return grown.merged()


def _farthest(activ, ties, limit_dbu):
    """Leftover beyond the limit, and the least whole radius in dbu that covers activ.

    Also gives the centre of what is left just short of that radius,
    which marks the farthest point.
    """
    bounds = activ.bbox() + ties.bbox()
    anchor = next(next(ties.each()).each_point_hull())
    corners = (bounds.p1, bounds.p2, db.Point(bounds.left, bounds.top),
               db.Point(bounds.right, bounds.bottom))
    upper = max(math.ceil(corner.distance(anchor)) for corner in corners)
    largest_coordinate = max(abs(bounds.left), abs(bounds.right),
                             abs(bounds.bottom), abs(bounds.top))
    if (largest_coordinate + 2 * upper) * MAGNIFICATION >= COORD_LIMIT:
        raise CheckError(f"cell of {bounds} dbu is too large for the magnified growth")

    growth = Growth(ties)
    target = growth.magnified(activ)
    leftover = target - growth.grown(limit_dbu)

    # bisection on the radius over the part still uncovered
    if leftover.is_empty():
        low, high, rest = 0, limit_dbu, target
    else:
        low, high, rest = limit_dbu, upper, leftover
        if not (rest - growth.grown(high)).is_empty():
            raise CheckError(f"growth by {upper} dbu does not cover the cell's N+ Activ")
    marker = rest
    while high - low > 1:
        middle = (low + high) // 2
        left = rest - growth.grown(middle)
        if left.is_empty():
            high = middle
        else:
            low, rest, marker = middle, left, left

    box = marker.bbox()
    centre = ((box.left + box.right) / (2 * MAGNIFICATION),
              (box.bottom + box.top) / (2 * MAGNIFICATION))
    leftover_area = leftover.area() / MAGNIFICATION ** 2
    return leftover, leftover_area, high, centre


# ----------------------------------------------------------------------
# LU.b
# ----------------------------------------------------------------------

# The kit's deck (ihp-sg13g2.drc, 7_2_latchup.drc) derives
#   pwell    = extent.not(PWell:block).not(NWell).not(digisub_gap)
#   nactiv   = Activ.not(pSD.join(nSD:block))
#   ptap     = Activ.and(pSD).and(pwell)
#   nact_fet = nactiv.and(pwell)
# and flags nact_fet.not_interacting(ptap grown by 40 octagonal steps of
# 0.5 um). The check below keeps these layers but measures every point:
# what is left of the N+ Activ after the Euclidean growth fails, so a
# strip that reaches into the grown tie still fails at its far end, and
# no corner of the growth reaches past 20 um.
# nSD:block and DigiSub are left out, because rebar.tech.GDS names
# neither and the project draws neither. Without nSD:block, blocked
# Activ counts as N+ Activ, so it can only add to what is measured. The
# DigiSub gap of the deck is 1 nm wide.
# N+ Activ includes the channel under GatPoly, and a tie needs no Cont,
# as in the deck.
LU_B_LAYERS = ("Activ", "pSD", "NWell", "PWell:block")


def lu_b_regions(gds):
    """N+ Activ and pSD substrate ties outside NWell and PWell:block."""
    activ = _region(gds, "Activ", LU_B, required=True)
    psd = _region(gds, "pSD", LU_B)
    in_pwell = activ - _region(gds, "NWell", LU_B) - _region(gds, "PWell:block", LU_B)
    return (in_pwell - psd).merged(), (in_pwell & psd).merged()


def check_lu_b(spec, gds):
    """Every point of N+ Activ outside NWell within 20 um of a pSD substrate tie.

    gds is a loaded Gds or the path of the cell's GDS file.
    """
    gds = _open(spec, gds, LU_B_LAYERS)
    limit = tech.rule("LU.b")
    limit_dbu = _in_dbu(gds, limit.value, "LU.b")
    activ, ties = lu_b_regions(gds)

    verdict = Verdict(LU_B, spec.name, figures={
        "applicable":  "yes",
        "limit_um":    limit.value,
        "n_activ_um2": _um2(gds, activ.area()),
        "tie_um2":     _um2(gds, ties.area()),
    })

    if activ.is_empty():
        verdict.figures["largest_distance_um"] = "no N+ Activ outside NWell"
        return verdict
    if ties.is_empty():
        verdict.figures["largest_distance_um"] = "no pSD substrate tie"
        verdict.problems.append(f"N+ Activ outside NWell ({verdict.figures['n_activ_um2']} um2) "
                                "and no pSD substrate tie in the cell")
        return verdict

    leftover, leftover_area, farthest, marker = _farthest(activ, ties, limit_dbu)
    verdict.figures["largest_distance_um"] = _um(gds, farthest)
    verdict.figures["leftover_um2"] = _um2(gds, leftover_area)
    if not leftover.is_empty():
        verdict.problems.append(
            f"LU.b: {verdict.figures['leftover_um2']} um2 of N+ Activ in "
            f"{_count(leftover.merged().count(), 'piece')} lies beyond {limit.value} um of a pSD "
            f"substrate tie, farthest {_um(gds, farthest)} um near {_where(gds, marker)}")
    return verdict


# ----------------------------------------------------------------------
# Wide-metal spacing
# ----------------------------------------------------------------------

@dataclass(frozen=True)
class WideRule:
    name: str
    layer: str
    space: float
    width: float
    run: float


def _space(name):
    return tech.rule(name).value


# Spaces of M1.e to M5.f come from rebar.tech. The width and run
# qualifiers, and TM2.bR, which rebar.tech does not hold, follow the
# layout rules sections 5.16, 5.17 and 5.25 as the kit's deck numbers
# them (sg13g2_tech_default.json: M1_e_w, M1_e_cr and so on). Both
# qualifiers are strict, so a line exactly as wide as the qualifier is
# not wide and a run exactly as long is not checked. The deck leaves
# inductor (IND) areas out of TM2.bR; rebar.tech.GDS has no IND, so
# TopMetal2 is checked everywhere.
def wide_rules():
    rules = [WideRule("M1.e", "Metal1", _space("M1.e"), 0.30, 1.0),
             WideRule("M1.f", "Metal1", _space("M1.f"), 10.0, 10.0)]
    for n in range(2, 6):
        rules += [WideRule(f"M{n}.e", f"Metal{n}", _space(f"M{n}.e"), 0.39, 1.0),
                  WideRule(f"M{n}.f", f"Metal{n}", _space(f"M{n}.f"), 10.0, 10.0)]
    rules.append(WideRule("TM2.bR", "TopMetal2", 5.0, 5.0, 50.0))
    return tuple(rules)


WIDE_RULES = wide_rules()
WIDE_LAYERS = tuple(dict.fromkeys(rule.layer for rule in WIDE_RULES))

# Regions are doubled so that half of any whole width in dbu is a whole
# sizing step.
SCALE = 2


def _wide_parts(metal, width):
    half = width // 2
    return metal.sized(-half).sized(half).merged()


def _overlap(first, second):
    """Parallel run of two Manhattan edges, 0 where they are not parallel."""
    if first.dy() == 0 and second.dy() == 0:
        low = max(min(first.x1, first.x2), min(second.x1, second.x2))
        high = min(max(first.x1, first.x2), max(second.x1, second.x2))
    elif first.dx() == 0 and second.dx() == 0:
        low = max(min(first.y1, first.y2), min(second.y1, second.y2))
        high = min(max(first.y1, first.y2), max(second.y1, second.y2))
    else:
        return 0
    return max(high - low, 0)


# The kit's deck checks metal.sep(wide parts) with shielding, and an edge
# of a wide line then shields itself where it lies in both inputs, so two
# wide lines closer than the rule pass there. The check below therefore
# takes every space and notch of the whole layer, shielded as usual, and
# keeps a pair where the part of one of its edges on the outline of a
# wide part runs beside the other edge for more than the run qualifier.
def _spaces(metal, wide_edges, space, run):
    """Edge pairs closer than space beside a wide outline over a run above run."""
    found = []
    pairs = metal.space_check(space, False, db.Region.Euclidian, None, run + 1, None, True)
    for pair in pairs.each():
        for near, far in ((pair.first, pair.second), (pair.second, pair.first)):
            pieces = db.Edges([near]) & wide_edges
            if any(_overlap(piece, far) > run for piece in pieces.each()):
                found.append(pair)
                break
    return found


def check_wide_metal(spec, gds):
    """Spaces beside wide lines on Metal1 to Metal5 and TopMetal2.

    gds is a loaded Gds or the path of the cell's GDS file.
    """
    gds = _open(spec, gds, WIDE_LAYERS)
    scale = db.ICplxTrans(SCALE)
    metals = {name: _region(gds, name, WIDE_METAL) for name in WIDE_LAYERS}
    present = [name for name in WIDE_LAYERS if not metals[name].is_empty()]
    if not present:
        raise CheckError(f"{gds.path}: none of {', '.join(WIDE_LAYERS)} holds shapes, "
                         f"so {WIDE_METAL} has nothing to measure")
    for name in present:
        if not metals[name].non_rectilinear().is_empty():
            raise CheckError(f"{gds.path}: {name} has edges off 0 and 90 degrees, "
                             f"which {WIDE_METAL} does not measure")

    verdict = Verdict(WIDE_METAL, spec.name, figures={
        "applicable": "yes",
        "layers":     " ".join(present),
    })

    for rule in WIDE_RULES:
        if rule.layer not in present:
            continue
        metal = metals[rule.layer].transformed(scale)
        width = SCALE * _in_dbu(gds, rule.width, f"{rule.name} width")
        run = SCALE * _in_dbu(gds, rule.run, f"{rule.name} run")
        space = SCALE * _in_dbu(gds, rule.space, f"{rule.name} space")
        wide = _wide_parts(metal, width)
        wide_edges = wide.edges() & metal.edges()
        verdict.figures[f"{rule.name}.wide_parts"] = wide.count()

        # the least space within twice the rule, for the figure only
        nearby = _spaces(metal, wide_edges, 2 * space, run)
        if nearby:
            least = min(pair.distance() for pair in nearby)
            verdict.figures[f"{rule.name}.least_space_um"] = _um(gds, least / SCALE, 4)
        else:
            verdict.figures[f"{rule.name}.least_space_um"] = f"none under {2 * rule.space:g}"

        errors = _spaces(metal, wide_edges, space, run)
        verdict.figures[f"{rule.name}.violations"] = len(errors)
        if errors:
            worst = min(errors, key=lambda pair: (pair.distance(), pair.bbox().left,
                                                  pair.bbox().bottom))
            box = worst.bbox()
            centre = ((box.left + box.right) / (2 * SCALE), (box.bottom + box.top) / (2 * SCALE))
            verdict.problems.append(
                f"{rule.name}: {_count(len(errors), 'space')} under {rule.space:g} um on "
                f"{rule.layer} beside lines wider than {rule.width:g} um over a run above {rule.run:g} um, "
                f"least {_um(gds, worst.distance() / SCALE, 4)} um near {_where(gds, centre)}")
    return verdict
