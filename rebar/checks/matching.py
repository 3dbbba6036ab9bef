# ----------------------------------------------------------------------
# rebar/checks/matching.py  fingers, unit counts, centroids, end dummies
# ----------------------------------------------------------------------

from fractions import Fraction
from functools import cmp_to_key

from rebar.checks.gds import Verdict, open_cell
from rebar.checks.units import expected_units, find, row_count
from rebar.spec import DUMMY, MOS_DEVICES


# ----------------------------------------------------------------------
# Applicability
# ----------------------------------------------------------------------

def not_applicable(check, spec):
    """Why a check makes no claim on a spec, or None where it does."""
    if spec.kind == "guard_ring":
        return "a guard_ring holds no device"
    if check == "finger_count" and spec.device not in MOS_DEVICES:
        return f"an {spec.device} unit has no gate stripes"
    if check in ("centroid", "end_dummies") and not spec.matched:
        return f"a {spec.kind} of one group is not matched"
    if check == "centroid" and spec.pattern == "interdigitated":
        return "an interdigitated row makes no centroid claim"
    return None


def _run(check, spec, gds, found=None):
    """Verdict of one check, finding the units unless they are given."""
    gds = open_cell(gds, spec.name)
    verdict = Verdict(check, spec.name)
    reason = not_applicable(check, spec)
    if reason:
        verdict.figures.update(applicable="no", reason=reason)
        return verdict
    verdict.figures["applicable"] = "yes"
    if found is None:
        found = find(spec, gds)
    verdict.problems += found.all_problems()
    MEASURES[check](spec, found, verdict)
    return verdict


def _families(found):
    """Units of each family, the dummies under D."""
    grouped = {}
    for unit in found.units:
        if unit.family is not None:
            grouped.setdefault(unit.family, []).append(unit)
    return grouped


# ----------------------------------------------------------------------
# Finger count
# ----------------------------------------------------------------------

def _finger_count(spec, found, verdict):
    """Every MOS unit has the drawn unit's gate stripes, and every device its total.

    A split unit carries a share of the spec's fingers, or all of them at a
    share of the width, so the drawn unit's fingers come from the spec.
    """
    _, _, fingers = spec.drawn_unit()
    verdict.figures["fingers"] = spec.fingers
    verdict.figures["unit_fingers"] = fingers

    for unit in found.units:
        if unit.stripes != fingers:
            owner = unit.family or "unassigned"
            verdict.problems.append(f"unit at {found.where(unit)} ({owner}) has "
                                    f"{unit.stripes} gate stripes, a drawn unit has {fingers}")

    if found.units:
        stripes = [unit.stripes for unit in found.units]
        verdict.figures["unit_stripes_least"] = min(stripes)
        verdict.figures["unit_stripes_most"] = max(stripes)

    families = _families(found)
    for family, units in expected_units(spec).items():
        drawn = sum(unit.stripes for unit in families.get(family, []))
        wanted = units * fingers
        verdict.figures[f"{family}.stripes"] = drawn
        verdict.figures[f"{family}.stripes_expected"] = wanted
        if drawn != wanted:
            verdict.problems.append(f"{_named(family)} units have {drawn} gate stripes in all, "
                                    f"{units} units of {fingers} fingers make {wanted}")


# ----------------------------------------------------------------------
# Unit count
# ----------------------------------------------------------------------

def _unit_count(spec, found, verdict):
    """Units found for every device and for the dummies equal what the spec asks for."""
    counts = {}
    for unit in found.units:
        if unit.family is not None:
            counts[unit.family] = counts.get(unit.family, 0) + 1

    expected = expected_units(spec)
    for label, wanted in expected.items():
        drawn = counts.get(label, 0)
        verdict.figures[f"{label}.units"] = drawn
        verdict.figures[f"{label}.units_expected"] = wanted
        if drawn != wanted:
            verdict.problems.append(f"{_named(label)} units: {drawn} found, "
                                    f"the spec places {wanted}")

    verdict.figures["units"] = len(found.units)
    verdict.figures["units_expected"] = sum(expected.values())
    if not found.units:
        verdict.problems.append("no units found")


# ----------------------------------------------------------------------
# Centroid
# ----------------------------------------------------------------------

class _Centroid:
    """Area and doubled-centre moments of one family, all in database units."""

    def __init__(self, family, units):
        self.family = family
        self.area = sum(unit.area for unit in units)
        self.moment_x = sum(unit.moment_x for unit in units)
        self.moment_y = sum(unit.moment_y for unit in units)

    def moment(self, axis):
        return self.moment_x if axis == "x" else self.moment_y

    def nm(self, axis, dbu_nm):
        return Fraction(self.moment(axis) * dbu_nm, 2 * self.area)


def _compare(axis, first, second):
    # Cross-multiplied, so no division or rounding enters the comparison.
    left = first.moment(axis) * second.area
    right = second.moment(axis) * first.area
    return (left > right) - (left < right)


def _order(axis):
    return cmp_to_key(lambda first, second: _compare(axis, first, second))


def _centroid(spec, found, verdict):
    """Area-weighted centroids of the devices of each row coincide exactly."""
    families = _families(found)

    sets = {}
    for role in found.roles:
        sets.setdefault(role.prefix, [])
        if role.family not in sets[role.prefix]:
            sets[role.prefix].append(role.family)

    for prefix, members in sets.items():
        centroids = []
        for family in members:
            units = families.get(family, [])
            if not units:
                verdict.problems.append(f"no {family} unit found, so it has no centroid")
                continue
            centroid = _Centroid(family, units)
            centroids.append(centroid)
            for axis in ("x", "y"):
                verdict.figures[f"{family}.{axis}_nm"] = str(centroid.nm(axis, found.dbu_nm))

        if len(centroids) < 2:
            continue
        for axis in ("x", "y"):
            least = min(centroids, key=_order(axis))
            most = max(centroids, key=_order(axis))
            spread = most.nm(axis, found.dbu_nm) - least.nm(axis, found.dbu_nm)
            verdict.figures[f"{prefix}.{axis}_spread_nm"] = str(spread)
            if _compare(axis, least, most):
                verdict.problems.append(
                    f"{axis} centroids differ by {spread} nm: {least.family} at "
                    f"{least.nm(axis, found.dbu_nm)} nm, {most.family} at "
                    f"{most.nm(axis, found.dbu_nm)} nm")


# ----------------------------------------------------------------------
# End dummies
# ----------------------------------------------------------------------

def _end_dummies(spec, found, verdict):
    """Every matched row begins and ends with at least spec.dummies dummies."""
    verdict.figures["dummies"] = spec.dummies

    rows = found.rows()
    wanted = row_count(spec)
    verdict.figures["rows"] = len(rows)
    verdict.figures["rows_expected"] = wanted
    if not rows:
        verdict.problems.append("no units found, so there is no row")
    elif len(rows) != wanted:
        verdict.problems.append(f"{len(rows)} rows found, the spec places {wanted}")

    for number, row in enumerate(rows, start=1):
        tokens = [unit.token for unit in row]
        left = _leading(tokens)
        right = _leading(tokens[::-1])
        verdict.figures[f"row{number}"] = " ".join(tokens)
        verdict.figures[f"row{number}.left"] = left
        verdict.figures[f"row{number}.right"] = right
        for end, count in (("begins", left), ("ends", right)):
            if count < spec.dummies:
                verdict.problems.append(f"row {number} ({' '.join(tokens)}) {end} with "
                                        f"{count} dummies, the spec asks for {spec.dummies}")


def _leading(tokens):
    count = 0
    while count < len(tokens) and tokens[count] == DUMMY:
        count += 1
    return count


# ----------------------------------------------------------------------
# Checks
# ----------------------------------------------------------------------

MEASURES = {
    "finger_count": _finger_count,
    "unit_count":   _unit_count,
    "centroid":     _centroid,
    "end_dummies":  _end_dummies,
}


def check_finger_count(spec, gds):
    return _run("finger_count", spec, gds)


def check_unit_count(spec, gds):
    return _run("unit_count", spec, gds)


def check_centroid(spec, gds):
    return _run("centroid", spec, gds)


def check_end_dummies(spec, gds):
    return _run("end_dummies", spec, gds)


CHECKS = {
    "finger_count": check_finger_count,
    "unit_count":   check_unit_count,
    "centroid":     check_centroid,
    "end_dummies":  check_end_dummies,
}


def check_all(spec, gds):
    """Verdicts of every matching check on one cell, the units found once."""
    gds = open_cell(gds, spec.name)
    applicable = [check for check in MEASURES if not not_applicable(check, spec)]
    found = find(spec, gds) if applicable else None
    return [_run(check, spec, gds, found) for check in MEASURES]


def _named(label):
    return "dummy" if label == DUMMY else label
