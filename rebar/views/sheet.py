# ----------------------------------------------------------------------
# rebar/views/sheet.py  xschem schematic records typed out by scripts
# ----------------------------------------------------------------------

import re

from rebar.views.symbol import XSCHEM_VERSION


def pin_places(symbol):
    """{pin: (x, y)} of an xschem symbol, at the centre of each pin box."""
    places = {}
    for match in re.finditer(r"^B 5 (\S+) (\S+) (\S+) (\S+) \{name=(\w+)", symbol.read_text(), re.M):
        x1, y1, x2, y2 = (float(value) for value in match.group(1, 2, 3, 4))
        places[match.group(5)] = ((x1 + x2) / 2, (y1 + y2) / 2)
    return places


def component(symbol, x, y, attributes):
    return f"C {{{symbol}}} {x:g} {y:g} 0 0 {{{attributes}}}"


def label(x, y, net, number):
    if net == "GND":
        return component("gnd.sym", x, y, f"name=l{number} lab=GND")
    return component("lab_pin.sym", x, y, f"name=p{number} lab={net}")


class Sheet:
    """Components with a label on every pin, numbered as they are added."""

    # pin places of the devices library symbols used here
    TWO_PINS = {"p": (0, -30), "m": (0, 30)}
    AMMETER  = {"plus": (0, -30), "minus": (0, 30)}
    VCVS     = {"p": (0, -30), "m": (0, 30), "cp": (-40, -20), "cm": (-40, 20)}

    def __init__(self):
        self.records = []
        self.labels = 0

    def place(self, symbol, x, y, attributes, pins, nets):
        self.records.append(component(symbol, x, y, attributes))
        for pin, net in nets.items():
            self.labels += 1
            dx, dy = pins[pin]
            self.records.append(label(x + dx, y + dy, net, self.labels))


def code(x, y, name, text, header=False):
    escaped = text.replace("\\", "\\\\").replace("{", "\\{").replace("}", "\\}").replace('"', '\\"')
    place = " place=header" * header
    return component("code_shown.sym", x, y, f'name={name} only_toplevel=false{place} value="{escaped}"')
