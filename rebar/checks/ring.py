# ----------------------------------------------------------------------
# rebar/checks/ring.py  guard ring closure on the built GDS
# ----------------------------------------------------------------------

import klayout.db as db

from rebar.checks.gds import CheckError, Verdict, open_cell

CHECK = "ring_closure"

# layer that marks a resistor body on its GatPoly
BODY_MARKERS = {"rppd": "SalBlock", "rsil": "RES"}


def has_ring(spec):
    """Whether a spec draws a tap ring that the closure check must see."""
    return spec.ring or spec.kind == "guard_ring"


def _count(number, word):
    return f"{number} {word}" if number == 1 else f"{number} {word}s"


def _shape(region):
    """Polygons and holes of a merged region."""
    polygons = list(region.each())
    return len(polygons), sum(polygon.holes() for polygon in polygons)


def _not_closed(what, polygons, holes):
    return (f"{what} is not closed: {_count(polygons, 'polygon')} "
            f"with {_count(holes, 'hole')}")


# ----------------------------------------------------------------------
# Check
# ----------------------------------------------------------------------

def check_ring_closure(spec, gds):
    """Closed tap ring, its closed Metal1, and every device in its hole.

    gds is a loaded Gds or the path of the cell's GDS file.
    """
    if not has_ring(spec):
        raise CheckError(f"{spec.name} has no ring to check (ring = false, kind {spec.kind})")
    gds = open_cell(gds, spec.name)

    # layers
    holds_devices = spec.kind != "guard_ring"
    marker = BODY_MARKERS.get(spec.device)
    activ = gds.region("Activ")
    metal = gds.region("Metal1")
    gate = gds.region("GatPoly", required=holds_devices)
    body_marker = gds.region(marker or "SalBlock", required=marker is not None)

    # Activ that carries no gate is tap, whatever its implant or well.
    tap = activ.not_interacting(gate)
    device_activ = activ.interacting(gate)
    bodies = gate & body_marker
    ring_metal = metal.overlapping(tap)

    tap_polygons, tap_holes = _shape(tap)
    metal_polygons, metal_holes = _shape(ring_metal)
    verdict = Verdict(CHECK, spec.name, figures={
        "tap_polygons":   tap_polygons,
        "tap_holes":      tap_holes,
        "metal_polygons": metal_polygons,
        "metal_holes":    metal_holes,
        "device_activ":   device_activ.count(),
        "resistor_bodies": bodies.count(),
    })

    # closure
    closed = tap_polygons == 1 and tap_holes == 1
    if not closed:
        verdict.problems.append(_not_closed("ring tap Activ", tap_polygons, tap_holes))
    if metal_polygons != 1 or metal_holes != 1:
        verdict.problems.append(_not_closed("ring Metal1", metal_polygons, metal_holes))

    # devices in the hole
    if holds_devices:
        found = device_activ.count() if marker is None else bodies.count()
        if found == 0:
            what = f"{spec.device} body (GatPoly and {marker})" if marker else "device Activ"
            verdict.problems.append(f"no {what} found in the cell")

    # Devices are placed against the hole only when the ring is closed,
    # because an open ring has no hole to hold them and already fails.
    if closed:
        ring = next(iter(tap.each()))
        hole = db.Region(db.Polygon(list(ring.each_point_hole(0))))
        outside_activ = device_activ.not_inside(hole).count()
        outside_bodies = bodies.not_inside(hole).count()
        verdict.figures["outside_hole"] = outside_activ + outside_bodies
        if outside_activ:
            verdict.problems.append(f"device Activ outside the ring's hole: "
                                    f"{outside_activ} of {device_activ.count()}")
        if outside_bodies:
            verdict.problems.append(f"resistor bodies outside the ring's hole: "
                                    f"{outside_bodies} of {bodies.count()}")

    return verdict
