# ----------------------------------------------------------------------
# tests/test_block_schematic.py  block netlist against the sizing table
# ----------------------------------------------------------------------

import json
import re
from pathlib import Path

import pytest

from rebar.bias import block, sizing
from rebar.spec import LETTERS
from rebar.views.spice import read_subckt

ROOT = Path(__file__).resolve().parents[1]
CELLS = ROOT / "cells"


def block_netlist():
    text = (CELLS / "rebar_bias.spice").read_text()
    header = re.search(r"^\.subckt rebar_bias (.*)$", text, re.M)
    assert header, "cells/rebar_bias.spice holds no .subckt rebar_bias"
    body = text[header.end():text.index("\n.ends")].replace("\n+", " ")
    calls = []
    for line in body.splitlines():
        if line.startswith("x"):
            words = line.split()
            calls.append((words[0], words[-1], words[1:-1]))
    return header.group(1).split(), calls


def test_block_pins_follow_the_pin_table():
    pins, _ = block_netlist()
    assert pins == [name for name, _ in block.PINS]


def test_block_calls_every_cell_on_its_nets():
    _, calls = block_netlist()
    assert len(calls) == len(block.INSTANCES)
    for (name, cell, nets), (called, called_cell, called_nets) in zip(block.INSTANCES, calls):
        _, ports, _ = read_subckt(CELLS / f"{cell}.spice")
        wanted = [nets[port] for port in ports]
        assert (called, called_cell, called_nets) == (name, cell, wanted)


@pytest.mark.parametrize("cell", [entry for entry in sizing.CELLS], ids=lambda entry: entry[0])
def test_every_device_of_the_netlist_has_its_sized_width(cell):
    name, _, _, source, ratio = cell
    sizes = json.loads((ROOT / "rebar" / "bias" / "sizes.json").read_text())
    devices = {**sizes["core"]["devices"], **sizes["block"]["devices"]}
    unit = devices[source]
    _, _, found = read_subckt(CELLS / f"{name}.spice")
    totals = {}
    for device in found:
        params = dict(device.params)
        assert params["l"] == pytest.approx(unit["l"])
        letter = device.name.rstrip("0123456789")[-1]
        totals[letter] = totals.get(letter, 0) + params["w"]
    counts = ratio(sizes["core"]["k"])
    rows = 2 if cell[1] == "cascode_mirror" else 1
    for index, count in enumerate(counts):
        wanted = rows * count * unit["fingers"] * unit["w"]
        assert totals[LETTERS[index]] == pytest.approx(wanted), (name, LETTERS[index])
