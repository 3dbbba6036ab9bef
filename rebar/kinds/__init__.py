# ----------------------------------------------------------------------
# rebar/kinds/__init__.py  registry of the drawn kinds
# ----------------------------------------------------------------------

from rebar.kinds import cascode_mirror, diff_pair, guard_ring, simple_mirror, unit_array
from rebar.spec import RESISTORS, SpecError

KINDS = {
    "simple_mirror":  simple_mirror,
    "cascode_mirror": cascode_mirror,
    "diff_pair":      diff_pair,
    "unit_array":     unit_array,
    "guard_ring":     guard_ring,
}


def kind_of(spec):
    """Module that draws a spec's kind."""
    if spec.kind not in KINDS:
        raise SpecError("kind", spec.kind, "this kind has no generator yet")
    if spec.device in RESISTORS:
        from rebar.kinds import resistor_array
        return resistor_array
    return KINDS[spec.kind]
