# ----------------------------------------------------------------------
# rebar/kinds/cascode_mirror.py  1:N cascode mirror in two rows
# ----------------------------------------------------------------------

from rebar.kinds.common import dummy, mos_devices, mos_rows
from rebar.kinds.simple_mirror import outputs
from rebar.layout.mos import Terminals
from rebar.spec import DUMMY, LETTERS


# The mid nodes are ports, so that a bench can force or probe them by name
# after the block is extracted and flattened.
def ports(spec):
    return [("in", "in")] + [(name, "out") for name in outputs(spec)] + [("cas", "in")] \
        + [(name, "inout") for name in middles(spec).values()] \
        + [("s", "inout"), ("b", "inout")]


def drains(spec):
    """Output net of each device letter, the input branch first."""
    return {LETTERS[k]: name for k, name in enumerate(["in"] + outputs(spec))}


def middles(spec):
    """Net between each mirror device and its cascode."""
    return {letter: f"x{k}" for k, letter in enumerate(drains(spec))}


def mirror_terminals(spec):
    nets = {letter: Terminals(middles(spec)[letter], "in", "s") for letter in drains(spec)}
    nets[DUMMY] = dummy("s")
    return nets


def cascode_terminals(spec):
    nets = {letter: Terminals(drain, "cas", middles(spec)[letter])
            for letter, drain in drains(spec).items()}
    nets[DUMMY] = dummy("s")
    return nets


def devices(spec):
    return mos_devices(spec, mirror_terminals(spec)) \
        + mos_devices(spec, cascode_terminals(spec), prefix="MC")


def layout(spec):
    middle = list(middles(spec).values())
    return mos_rows(spec, [
        (mirror_terminals(spec), ["s"] + middle, ["in"]),
        (cascode_terminals(spec), middle + ["in"] + outputs(spec) + ["s"], ["cas"]),
    ])
