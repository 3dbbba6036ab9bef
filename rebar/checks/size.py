# ----------------------------------------------------------------------
# rebar/checks/size.py  drawn device sizes against the spec
# ----------------------------------------------------------------------

from fractions import Fraction

from rebar.checks.gds import CheckError, Verdict, open_cell
from rebar.checks.units import find, spec_families, spec_units
from rebar.spec import MOS_DEVICES

CHECK = "device_size"


def _families(found):
    grouped = {}
    for unit in found.units:
        if unit.role is not None and not unit.dummy:
            grouped.setdefault(unit.role.family, []).append(unit)
    return grouped


def _mos(spec, found, verdict):
    """Gate W summed over each device's stripes, and every stripe's L."""
    dbu = found.dbu_nm
    for unit in found.units:
        for length in unit.gate_lengths:
            if length * dbu != spec.l_nm:
                verdict.problems.append(f"unit at {found.where(unit)} has a gate "
                                        f"{length * dbu} nm long, the spec's l is {spec.l_nm} nm")
                break

    families = _families(found)
    for family in spec_families(spec):
        drawn = sum(sum(unit.gate_widths) for unit in families.get(family, [])) * dbu
        wanted = spec_units(spec, family) * spec.fingers * spec.w_nm
        verdict.figures[f"{family}.w_nm"] = drawn
        verdict.figures[f"{family}.w_nm_expected"] = wanted
        if drawn != wanted:
            verdict.problems.append(f"{family} has {drawn} nm of gate width in all, "
                                    f"{spec_units(spec, family)} units of {spec.fingers} "
                                    f"fingers of {spec.w_nm} nm make {wanted}")


def _resistor(spec, found, verdict):
    """Body width of every unit, and the series squares of each group."""
    dbu = found.dbu_nm
    for unit in found.units:
        width = unit.gate_widths[0] * dbu
        if width != spec.w_nm:
            verdict.problems.append(f"{spec.device} body at {found.where(unit)} is {width} nm wide, "
                                    f"the spec's w is {spec.w_nm} nm")

    families = _families(found)
    for family in spec_families(spec):
        drawn = sum((Fraction(unit.gate_lengths[0], unit.gate_widths[0])
                     for unit in families.get(family, [])), Fraction(0))
        wanted = spec_units(spec, family) * Fraction(spec.l_nm, spec.w_nm)
        verdict.figures[f"{family}.squares"] = str(drawn)
        verdict.figures[f"{family}.squares_expected"] = str(wanted)
        if drawn != wanted:
            verdict.problems.append(f"group {family[-1]} has {drawn} squares in series, "
                                    f"{spec_units(spec, family)} units of {spec.l_nm}/"
                                    f"{spec.w_nm} make {wanted}")


def check_device_size(spec, gds):
    """Every device's drawn size equals the spec's, however its units are split."""
    if spec.kind == "guard_ring":
        raise CheckError(f"{spec.name} is a guard_ring, which holds no device")
    gds = open_cell(gds, spec.name)
    found = find(spec, gds)
    verdict = Verdict(CHECK, spec.name)
    verdict.problems += found.all_problems()
    if not any(unit.role is not None for unit in found.units):
        verdict.problems.append("no device unit found")
    if spec.device in MOS_DEVICES:
        _mos(spec, found, verdict)
    else:
        _resistor(spec, found, verdict)
    return verdict
