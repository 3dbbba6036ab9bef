# ----------------------------------------------------------------------
# rebar/kinds/common.py  devices and rows shared by MOS kinds
# ----------------------------------------------------------------------

from rebar.layout.mos import Row, Terminals, Unit, draw_rows
from rebar.pattern import placement
from rebar.spec import DUMMY, LETTERS
from rebar.views.spice import Device


def unit_of(spec):
    return Unit(spec.device, *spec.drawn_unit())


def mos_devices(spec, terminals, prefix="M"):
    """One instance per placed unit, dummies left out."""
    w_nm, l_nm, fingers = spec.drawn_unit()
    params = (("w", w_nm * fingers / 1000), ("l", l_nm / 1000), ("ng", fingers))
    devices = []
    counters = {}
    for token in placement(spec):
        if token == DUMMY:
            continue
        counters[token] = counters.get(token, 0) + 1
        nets = terminals[token]
        devices.append(Device(
            name=f"{prefix}{token}{counters[token]}",
            model=spec.device,
            nets=(nets.drain, nets.gate, nets.source, "b"),
            params=params,
        ))
    letter = len(prefix)
    return sorted(devices, key=lambda device: (LETTERS.index(device.name[letter]), device.name))


def mos_row(spec, terminals, bottom, top):
    """Cells of a matched row, keyed by cell name, children first."""
    return mos_rows(spec, [(terminals, bottom, top)])


def mos_rows(spec, rows):
    """Cells of rows stacked upwards, each row given as (terminals, bottom, top)."""
    tokens = placement(spec)
    return draw_rows(spec.name, unit_of(spec),
                     [Row(tokens, terminals, tuple(bottom), tuple(top))
                      for terminals, bottom, top in rows],
                     ring=spec.ring)


def dummy(source):
    return Terminals(source, source, source)
