# ----------------------------------------------------------------------
# tests/test_symbol_pins.py  symbol pin order netlisted by xschem
# ----------------------------------------------------------------------

import stat
from pathlib import Path

import pytest

from rebar.build import load_cases
from rebar.checks import symbol_pins
from rebar.checks.symbol_pins import PinError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
CELLS_DIR = ROOT / "cells"
CELLS = [spec.name for spec in load_cases(CASES)]

CASCODE = "nmos_cascode_1x2"
PORTS = ("in", "out1", "cas", "s", "b")


# ----------------------------------------------------------------------
# The committed symbols, one xschem run for all
# ----------------------------------------------------------------------

@pytest.fixture(scope="module")
def netlisted(tmp_path_factory):
    """{cell: (pins, ports, message)}, or the PinError of the one run."""
    try:
        results = symbol_pins.check_folder(CELLS_DIR, CELLS, tmp_path_factory.mktemp("symbol-pins"))
    except PinError as error:
        return error
    return {cell: (pins, ports, message) for cell, pins, ports, message in results}


def results_of(netlisted):
    if isinstance(netlisted, PinError):
        pytest.fail(f"the symbols of {CELLS_DIR} could not be netlisted and read: {netlisted}")
    return netlisted


def test_every_case_is_netlisted(netlisted):
    assert CASCODE in CELLS and "bias_pmos_mirror" in CELLS
    assert list(results_of(netlisted)) == CELLS


@pytest.mark.parametrize("cell", CELLS)
def test_symbol_pins_follow_the_subckt(netlisted, cell):
    pins, ports, message = results_of(netlisted)[cell]
    if message is not None:
        pytest.fail(message)
    assert pins == ports and pins


# ----------------------------------------------------------------------
# Comparison
# ----------------------------------------------------------------------

def test_compare_passes_the_port_order():
    assert symbol_pins.compare(CASCODE, PORTS, PORTS) is None


def test_compare_fails_two_swapped_pins():
    message = symbol_pins.compare(CASCODE, ("in", "cas", "out1", "s", "b"), PORTS)
    assert message is not None
    assert "pin order differs" in message
    assert "in cas out1 s b" in message and "in out1 cas s b" in message


def test_compare_fails_a_missing_pin():
    message = symbol_pins.compare(CASCODE, ("in", "out1", "s", "b"), PORTS)
    assert message is not None and "lacks cas" in message


def test_compare_fails_an_extra_pin():
    message = symbol_pins.compare(CASCODE, PORTS + ("x",), PORTS)
    assert message is not None and "extra x" in message


def test_compare_fails_a_pin_listed_twice():
    message = symbol_pins.compare(CASCODE, ("in", "out1", "cas", "s", "s", "b"), PORTS)
    assert message is not None and "s twice" in message


# ----------------------------------------------------------------------
# Parsing the netlist
# ----------------------------------------------------------------------

def netlist(*lines):
    return "\n".join(["** sch_path: /tmp/symbol_pins.sch", "**.subckt symbol_pins", *lines,
                      "**.ends", ".include /tmp/symbols/nmos_cascode_1x2.spice", ".end"]) + "\n"


def test_parse_reads_an_instance_line():
    line = "x3 n3_in n3_out1 n3_cas n3_s n3_b nmos_cascode_1x2"
    assert symbol_pins.parse_instance(line, 3, CASCODE) == PORTS


@pytest.mark.parametrize("line", [
    "this line is garbled",
    "x0",
    "x1 n0_in n0_out1 n0_cas n0_s n0_b nmos_cascode_1x2",
    "x0 n0_in n0_out1 n0_cas n0_s n0_b",
    "x0 n0_in n0_out1 n0_cas n0_s n0_b nmos_cascode_1x4",
    "x0 n0_in n0_out1 net1 n0_s n0_b nmos_cascode_1x2",
    "x0 n0_in n0_out1 n1_cas n0_s n0_b nmos_cascode_1x2",
    "x0 n0_in n0_out1 n0_ n0_s n0_b nmos_cascode_1x2",
    "x0 n0_in n0_out1 n0_cas n0_s n0_b nmos_cascode_1x2 m=2",
])
def test_parse_refuses_a_garbled_line(line):
    with pytest.raises(PinError, match="cannot parse"):
        symbol_pins.parse_instance(line, 0, CASCODE)


def test_instance_pins_joins_continuations():
    text = netlist("x0 n0_in n0_out1 n0_cas", "+ n0_s n0_b", "+ nmos_cascode_1x2")
    assert symbol_pins.instance_pins(text, [CASCODE]) == {CASCODE: PORTS}


def test_instance_pins_reads_swapped_pins_as_they_are():
    text = netlist("x0 n0_in n0_cas n0_out1 n0_s n0_b nmos_cascode_1x2")
    pins = symbol_pins.instance_pins(text, [CASCODE])[CASCODE]
    assert "pin order differs" in symbol_pins.compare(CASCODE, pins, PORTS)


def test_instance_pins_fails_a_missing_instance():
    text = netlist("x0 n0_in n0_out1 n0_cas n0_s n0_b nmos_cascode_1x2")
    with pytest.raises(PinError, match="instance x1 of pmos_cascode_1x1 is missing"):
        symbol_pins.instance_pins(text, [CASCODE, "pmos_cascode_1x1"])


def test_instance_pins_fails_an_instance_twice_or_unplaced():
    line = "x0 n0_in n0_out1 n0_cas n0_s n0_b nmos_cascode_1x2"
    with pytest.raises(PinError, match="2 times"):
        symbol_pins.instance_pins(netlist(line, line), [CASCODE])
    with pytest.raises(PinError, match="not placed: x1"):
        symbol_pins.instance_pins(netlist(line, "x1 n1_tie nmos_guard_ring"), [CASCODE])


def test_instance_pins_fails_an_empty_netlist():
    for text in ("", "\n\n", "** sch_path: /tmp/a.sch\n* nothing\n"):
        with pytest.raises(PinError, match="no statement"):
            symbol_pins.instance_pins(text, [CASCODE])
    with pytest.raises(PinError, match="continuation"):
        symbol_pins.instance_pins("+ n0_s\n", [CASCODE])


def test_an_include_that_xschem_could_read_is_refused(tmp_path):
    spice = tmp_path / f"{CASCODE}.spice"
    spice.write_text((CELLS_DIR / f"{CASCODE}.spice").read_text())
    text = netlist("x0 n0_in n0_out1 n0_cas n0_s n0_b nmos_cascode_1x2")
    assert symbol_pins.readable_includes(text) == []
    assert symbol_pins.readable_includes(text + f".include {spice}\n") == [str(spice)]


# ----------------------------------------------------------------------
# Running xschem
# ----------------------------------------------------------------------

def fake_xschem(folder, body):
    """An xschem on PATH that runs body with $out and $name of -o and -N set."""
    folder.mkdir()
    script = folder / "xschem"
    script.write_text("#!/bin/sh\nout=\nname=\nwhile [ $# -gt 0 ]; do\n"
                      "  case \"$1\" in -o) out=$2; shift;; -N) name=$2; shift;; esac\n"
                      "  shift\ndone\n" + body + "\n")
    script.chmod(script.stat().st_mode | stat.S_IXUSR)
    return folder


def a_schematic(tmp_path):
    schematic = tmp_path / "one.sch"
    schematic.write_text(symbol_pins.schematic_text([CELLS_DIR / f"{CASCODE}.sym"]))
    return schematic


def test_missing_xschem_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    with pytest.raises(PinError, match="xschem is not on PATH"):
        symbol_pins.run_xschem(a_schematic(tmp_path), tmp_path / "work", CELLS_DIR)


def test_xschem_exiting_non_zero_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(fake_xschem(tmp_path / "bin", "echo broken >&2; exit 3")))
    with pytest.raises(PinError, match="exited with 3 .*broken"):
        symbol_pins.run_xschem(a_schematic(tmp_path), tmp_path / "work", CELLS_DIR)


def test_xschem_writing_nothing_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(fake_xschem(tmp_path / "bin", "exit 0")))
    with pytest.raises(PinError, match="wrote no netlist"):
        symbol_pins.run_xschem(a_schematic(tmp_path), tmp_path / "work", CELLS_DIR)


def test_xschem_writing_an_empty_netlist_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(fake_xschem(tmp_path / "bin", ': > "$out/$name"')))
    with pytest.raises(PinError, match="empty netlist"):
        symbol_pins.run_xschem(a_schematic(tmp_path), tmp_path / "work", CELLS_DIR)


def test_schematic_wires_every_pin_to_its_own_net():
    text = symbol_pins.schematic_text([CELLS_DIR / f"{CASCODE}.sym", CELLS_DIR / "nmos_guard_ring.sym"])
    assert "{name=x0}" in text and "{name=x1}" in text
    for pin in PORTS:
        assert f"lab=n0_{pin}}}" in text
    assert "lab=n1_tie}" in text


def test_symbol_without_pins_fails(tmp_path):
    path = tmp_path / "bare.sym"
    path.write_text("v {xschem version=3.4.7 file_version=1.2}\nG {}\nK {type=subcircuit}\n")
    with pytest.raises(PinError, match="no pin boxes"):
        symbol_pins.symbol_pins(path)
    with pytest.raises(PinError, match="no symbol"):
        symbol_pins.symbol_pins(tmp_path / "none.sym")


# ----------------------------------------------------------------------
# The command on a folder with one symbol in side order
# ----------------------------------------------------------------------

def side_order(text):
    """The committed cascode symbol with its cas pin records moved before out1."""
    lines = text.splitlines()
    start = {name: next(index for index, line in enumerate(lines)
                        if line.startswith("B 5 ") and f"{{name={name} " in line) - 1
             for name in ("out1", "cas")}
    out1 = lines[start["out1"]:start["out1"] + 3]
    cas = lines[start["cas"]:start["cas"] + 3]
    assert start["cas"] == start["out1"] + 3 and cas[2].startswith("T {cas}")
    lines[start["out1"]:start["out1"] + 6] = cas + out1
    return "\n".join(lines) + "\n"


def test_command_fails_a_symbol_in_side_order(tmp_path, capsys):
    folder = tmp_path / "cells"
    folder.mkdir()
    for path in CELLS_DIR.iterdir():
        if path.suffix in (".sym", ".spice"):
            (folder / path.name).write_bytes(path.read_bytes())
    symbol = folder / f"{CASCODE}.sym"
    symbol.write_text(side_order(symbol.read_text()))

    assert symbol_pins.main([str(folder), "--cases", str(CASES)]) == 1
    out = capsys.readouterr().out
    assert (f"FAIL  {CASCODE}: pin order differs: instance pins in cas out1 x0 x1 s b "
            f"against .subckt {CASCODE} in out1 cas x0 x1 s b") in out
    assert f"pin order differs from the .subckt line in 1 of {len(CELLS)} cells: {CASCODE}" in out


def test_command_passes_the_committed_symbols(capsys):
    assert symbol_pins.main([str(CELLS_DIR), "--cases", str(CASES)]) == 0
    out = capsys.readouterr().out
    assert out.count("pass  ") == len(CELLS)
    assert "pin order differs" not in out


def test_command_fails_when_xschem_is_missing(monkeypatch, capsys):
    monkeypatch.setenv("PATH", "")
    assert symbol_pins.main([str(CELLS_DIR), "--cases", str(CASES)]) == 1
    assert "xschem is not on PATH" in capsys.readouterr().err
