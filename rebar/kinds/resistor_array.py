# ----------------------------------------------------------------------
# rebar/kinds/resistor_array.py  series rppd or rsil groups in one row
# ----------------------------------------------------------------------

from rebar.layout.resistor import ResistorUnit, chains, draw_array
from rebar.pattern import placement
from rebar.spec import DUMMY, LETTERS, RESISTORS, SpecError
from rebar.views.spice import Device

# Magic extracts every rppd and rsil with a substrate terminal, which LVS
# compares, so that terminal is the bulk port on the cell's substrate tie.
BULK = "b"


def _check(spec):
    if spec.device not in RESISTORS:
        raise SpecError("device", spec.device,
                        f"a resistor array draws only {' or '.join(RESISTORS)}")


def groups(spec):
    return range(1, len(spec.ratio) + 1)


def ends(spec):
    return {LETTERS[k - 1]: (f"a{k}", f"b{k}") for k in groups(spec)}


def ports(spec):
    names = []
    for k in groups(spec):
        names += [(f"a{k}", "inout"), (f"b{k}", "inout")]
    return names + [(BULK, "inout")]


def devices(spec):
    """One resistor per placed unit, in series from aK to bK in row order."""
    _check(spec)
    tokens = placement(spec)
    heads = chains(tokens, ends(spec))
    w_nm, l_nm, _ = spec.drawn_unit()
    params = (("w", w_nm / 1000), ("l", l_nm / 1000), ("b", 0))

    found = []
    counters = {}
    for position, token in enumerate(tokens):
        if token == DUMMY:
            continue
        counters[token] = counters.get(token, 0) + 1
        found.append(Device(f"R{token}{counters[token]}", spec.device,
                            (heads[position]["bottom"], heads[position]["top"], BULK), params))
    return sorted(found, key=lambda device: (LETTERS.index(device.name[1]), int(device.name[2:])))


def layout(spec):
    _check(spec)
    w_nm, l_nm, _ = spec.drawn_unit()
    unit = ResistorUnit(w_nm, l_nm, spec.device)
    gds = f"build/gds/{spec.name}_unit.gds"
    return draw_array(spec.name, unit, placement(spec), ends(spec), gds, BULK, ring=spec.ring)
