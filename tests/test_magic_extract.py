# ----------------------------------------------------------------------
# tests/test_magic_extract.py  hierarchical Magic extraction of grid cells
# ----------------------------------------------------------------------

import os
import shutil
import subprocess
from collections import Counter
from pathlib import Path

import pytest

from rebar.build import MAGIC_RC, find_case
from rebar.pattern import placement
from rebar.spec import MOS_DEVICES

ROOT     = Path(__file__).resolve().parents[1]
GRID     = ROOT / "tests" / "cases" / "grid.toml"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))

MODELS = ("sg13_hv_nmos", "sg13_hv_pmos", "rppd", "rsil")
CELLS  = ["nmos_mirror_1x4", "pmos_mirror_1x1", "pmos_cascode_1x1", "rppd_array_1x4", "rsil_array_1x2"]


# ----------------------------------------------------------------------
# Netlist reader and device count
# ----------------------------------------------------------------------

class NetlistError(ValueError):
    pass


def read_netlist(text):
    """Subcircuits of a hierarchical SPICE netlist.

    Returns {name: (devices, instances)}, where devices counts the X lines
    of each model in MODELS and instances lists the subcircuits placed.
    """
    lines = []
    for number, raw in enumerate(text.splitlines(), start=1):
        line = raw.strip()
        if line.startswith("+"):
            if not lines:
                raise NetlistError(f"line {number}: continuation with no line before it")
            lines[-1] = (lines[-1][0], f"{lines[-1][1]} {line[1:]}")
        else:
            lines.append((number, line))

    subcircuits = {}
    current = None
    for number, line in lines:
        if not line or line.startswith("*"):
            continue
        words = line.split()
        keyword = words[0].lower()

        if keyword == ".subckt":
            if current is not None:
                raise NetlistError(f"line {number}: .subckt inside {current}")
            if len(words) < 2 or words[1] in subcircuits:
                raise NetlistError(f"line {number}: no name or a repeated one in {line!r}")
            current = words[1]
            subcircuits[current] = (Counter(), [])
        elif keyword == ".ends":
            if current is None:
                raise NetlistError(f"line {number}: .ends outside a subcircuit")
            current = None
        elif keyword.startswith("x"):
            if current is None:
                raise NetlistError(f"line {number}: {words[0]} lies outside a subcircuit")
            names = [word for word in words[1:] if "=" not in word]
            if not names:
                raise NetlistError(f"line {number}: {words[0]} names no model or subcircuit")
            devices, instances = subcircuits[current]
            if names[-1] in MODELS:
                devices[names[-1]] += 1
            else:
                instances.append(names[-1])
        else:
            raise NetlistError(f"line {number}: cannot read {line!r}")

    if current is not None:
        raise NetlistError(f"subcircuit {current} has no .ends")
    return subcircuits


def count_devices(subcircuits, top):
    """Devices of each model under top, a subcircuit counted once per instance."""
    def walk(name, trail):
        if name not in subcircuits:
            where = f" in {trail[-1]}" if trail else ""
            raise NetlistError(f"subcircuit {name}{where} is not defined")
        if name in trail:
            raise NetlistError(f"subcircuit {name} contains itself")
        devices, instances = subcircuits[name]
        total = Counter(devices)
        for child in instances:
            total.update(walk(child, trail + (name,)))
        return total

    return walk(top, ())


def devices_per_unit(spec):
    """Magic splits a MOS unit at its shared strips into one device per gate
    stripe (fingers), and a resistor unit is one device."""
    return spec.drawn_unit()[2] if spec.device in MOS_DEVICES else 1


def expected_devices(spec):
    """Devices that the spec places, by model.

    placement(spec) is the row of units with its dummies, every one of
    them drawn. A cascode mirror stacks two such rows, and every unit
    extracts as devices_per_unit(spec) devices.
    """
    rows = 2 if spec.kind == "cascode_mirror" else 1
    return Counter({spec.device: rows * len(placement(spec)) * devices_per_unit(spec)})


# ----------------------------------------------------------------------
# Magic run on a copy of the built cells
# ----------------------------------------------------------------------

def copy_cell(name, folder, root=ROOT):
    """Copy a built .mag and every cell it uses to folder/build/mag."""
    source = root / "build" / "mag"
    target = folder / "build" / "mag"
    target.mkdir(parents=True, exist_ok=True)
    waiting = [name]
    while waiting:
        cell = waiting.pop()
        path = source / f"{cell}.mag"
        if not path.is_file():
            pytest.fail(f"{path} is missing; build the grid with make cells")
        shutil.copyfile(path, target / path.name)
        for line in path.read_text().splitlines():
            words = line.split()
            if words[:1] == ["use"] and not (target / f"{words[1]}.mag").exists():
                waiting.append(words[1])


def extract(name, folder, root=ROOT):
    """Netlist text and log of extract all and ext2spice, hierarchy on."""
    copy_cell(name, folder, root)
    magic = shutil.which("magic")
    if magic is None:
        pytest.fail("magic is not on PATH, so the cells cannot be extracted")
    rc = PDK_ROOT / MAGIC_RC
    if not rc.is_file():
        pytest.fail(f"the kit's magicrc is missing at {rc}")

    # The cell is loaded by its path, so the .ext files land beside the
    # .mag files, where ext2spice reads them. Loaded by name along the
    # search path, ext2spice wrote no netlist and printed nothing.
    script = folder / "extract.tcl"
    script.write_text("\n".join([
        "if {[catch {",
        f"    load build/mag/{name}",
        "    extract all",
        "    ext2spice lvs",
        "    ext2spice hierarchy on",
        f"    ext2spice -o {name}.spice",
        "} problem]} {",
        '    puts "EXTRACT FAILED: $problem"',
        "} else {",
        '    puts "EXTRACT DONE"',
        "}",
        "quit -noprompt",
        "",
    ]))
    env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(PDK_ROOT))
    done = subprocess.run([magic, "-dnull", "-noconsole", "-rcfile", str(rc), str(script)],
                          cwd=folder, env=env, stdin=subprocess.DEVNULL, stdout=subprocess.PIPE,
                          stderr=subprocess.STDOUT, text=True, timeout=300)
    if done.returncode != 0:
        pytest.fail(f"Magic exited {done.returncode} on {name}:\n{done.stdout}")
    if "EXTRACT DONE" not in done.stdout:
        pytest.fail(f"Magic did not finish the extraction of {name}:\n{done.stdout}")
    spice = folder / f"{name}.spice"
    if not spice.is_file() or spice.stat().st_size == 0:
        pytest.fail(f"ext2spice wrote no {spice.name}:\n{done.stdout}")
    return spice.read_text(), done.stdout


# ----------------------------------------------------------------------
# Grid cells
# ----------------------------------------------------------------------

@pytest.mark.parametrize("name", CELLS)
def test_hierarchical_extraction_finds_every_placed_device(name, tmp_path):
    spec = find_case(GRID, name)
    text, log = extract(name, tmp_path)
    subcircuits = read_netlist(text)

    unit = f"{name}_unit"
    assert unit in subcircuits, f"no subcircuit {unit} in the netlist:\n{text}\n{log}"
    assert subcircuits[unit][0] == Counter({spec.device: devices_per_unit(spec)}), \
        f"{unit} alone does not extract its devices:\n{text}\n{log}"
    assert count_devices(subcircuits, name) == expected_devices(spec), f"{text}\n{log}"


# ----------------------------------------------------------------------
# Reader and counter on hand-made netlists
# ----------------------------------------------------------------------

HAND_MADE = """\
* two units and a resistor
.subckt unit d g s b
X0 d g s b sg13_hv_pmos w=1u l=1u
X1 d g s b sg13_hv_pmos
+ w=1u l=1u
.ends

.subckt pair a c b
XL a a c b unit
XR c a c b unit
XS a c 0 rppd l=4u w=1u
.ends
"""


def test_subcircuit_used_twice_counts_twice():
    subcircuits = read_netlist(HAND_MADE)
    assert subcircuits["unit"][0] == Counter({"sg13_hv_pmos": 2})
    assert count_devices(subcircuits, "pair") == Counter({"sg13_hv_pmos": 4, "rppd": 1})


def test_one_instance_fewer_or_more_changes_the_count():
    fewer = HAND_MADE.replace("XR c a c b unit\n", "")
    more = HAND_MADE.replace("XR c a c b unit\n", "XR c a c b unit\nXT c a c b unit\n")
    assert count_devices(read_netlist(fewer), "pair")["sg13_hv_pmos"] == 2
    assert count_devices(read_netlist(more), "pair")["sg13_hv_pmos"] == 6


def test_missing_subcircuit_fails():
    text = HAND_MADE.replace("XR c a c b unit", "XR c a c b half_unit")
    with pytest.raises(NetlistError, match="half_unit in pair is not defined"):
        count_devices(read_netlist(text), "pair")


def test_missing_top_fails():
    with pytest.raises(NetlistError, match="quad is not defined"):
        count_devices(read_netlist(HAND_MADE), "quad")
    with pytest.raises(NetlistError, match="pair is not defined"):
        count_devices(read_netlist(""), "pair")


@pytest.mark.parametrize("text, message", [
    (HAND_MADE + "C0 a c 1f\n", "cannot read"),
    (HAND_MADE.replace("X0 d g s b", "M0 d g s b"), "cannot read"),
    (HAND_MADE.replace(".ends\n\n", "\n", 1), "inside unit"),
    (HAND_MADE.rstrip().removesuffix(".ends"), "pair has no .ends"),
    (".ends\n", "outside a subcircuit"),
    ("X0 d g s b sg13_hv_pmos w=1u l=1u\n", "outside a subcircuit"),
    ("+ w=1u\n", "continuation"),
    (HAND_MADE + ".subckt unit d\n.ends\n", "repeated"),
])
def test_garbled_netlist_fails(text, message):
    with pytest.raises(NetlistError, match=message):
        read_netlist(text)


# ----------------------------------------------------------------------
# Magic run failures
# ----------------------------------------------------------------------

def fake_root(folder):
    """Root with one built cell that uses nothing."""
    mag = folder / "root" / "build" / "mag"
    mag.mkdir(parents=True)
    (mag / "lone.mag").write_text("magic\ntech ihp-sg13g2\n<< end >>\n")
    return folder / "root"


def fake_magic(folder, body, monkeypatch):
    tools = folder / "tools"
    tools.mkdir()
    script = tools / "magic"
    script.write_text(f"#!/bin/sh\n{body}\n")
    script.chmod(0o755)
    monkeypatch.setenv("PATH", str(tools))


def test_unbuilt_cell_fails_naming_make_cells(tmp_path):
    with pytest.raises(pytest.fail.Exception, match="make cells"):
        extract("nmos_mirror_1x4", tmp_path / "work", root=tmp_path)


def test_unbuilt_unit_fails_naming_make_cells(tmp_path):
    root = fake_root(tmp_path)
    (root / "build" / "mag" / "lone.mag").write_text("magic\nuse lone_unit  A0\n<< end >>\n")
    with pytest.raises(pytest.fail.Exception, match="lone_unit.mag is missing.*make cells"):
        extract("lone", tmp_path / "work", root=root)


def test_magic_missing_from_path_fails(tmp_path, monkeypatch):
    root = fake_root(tmp_path)
    monkeypatch.setenv("PATH", str(tmp_path / "nothing"))
    with pytest.raises(pytest.fail.Exception, match="magic is not on PATH"):
        extract("lone", tmp_path / "work", root=root)


def test_magic_exit_code_fails(tmp_path, monkeypatch):
    root = fake_root(tmp_path)
    fake_magic(tmp_path, 'echo "EXTRACT DONE"; exit 3', monkeypatch)
    with pytest.raises(pytest.fail.Exception, match="Magic exited 3"):
        extract("lone", tmp_path / "work", root=root)


def test_magic_stopped_by_an_error_fails(tmp_path, monkeypatch):
    root = fake_root(tmp_path)
    fake_magic(tmp_path, 'echo "EXTRACT FAILED: no such cell"', monkeypatch)
    with pytest.raises(pytest.fail.Exception, match="did not finish"):
        extract("lone", tmp_path / "work", root=root)


def test_magic_without_netlist_fails(tmp_path, monkeypatch):
    root = fake_root(tmp_path)
    fake_magic(tmp_path, 'echo "EXTRACT DONE"', monkeypatch)
    with pytest.raises(pytest.fail.Exception, match="wrote no lone.spice"):
        extract("lone", tmp_path / "work", root=root)
