# ----------------------------------------------------------------------
# tests/test_rppd_resistance.py  rppd groups of the extracted netlist in ngspice
# ----------------------------------------------------------------------

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
EXTRACTED = ROOT / "build" / "extracted"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
SPICEINIT = KIT / "libs.tech" / "ngspice" / ".spiceinit"
RESISTOR_LIB = KIT / "libs.tech" / "ngspice" / "models" / "cornerRES.lib"
TOLERANCE = 0.01
SECONDS = 120

_FIGURE = re.compile(r"^(r_\w+) = ([-+0-9.eE]+)$", re.M)


def deck(cell, ports, groups, unit):
    """1 V across each group of the extracted cell and across one lone unit."""
    nets = {port: "0" for port in ports}
    for number in range(1, groups + 1):
        nets[f"a{number}"] = f"top{number}"
    w, l = unit
    lines = [
        f"* {cell} group resistance",
        f".lib {RESISTOR_LIB} res_typ",
        f".include {EXTRACTED / (cell + '.spice')}",
        f"xcell {' '.join(nets[port] for port in ports)} {cell}",
        f"xunit unit 0 0 rppd w={w}u l={l}u b=0",
        "vunit unit 0 1",
    ]
    lines += [f"v{number} top{number} 0 1" for number in range(1, groups + 1)]
    lines += [".control", "op"]
    for number in range(1, groups + 1):
        lines += [f"let r_{number} = -1/i(v{number})", f"print r_{number}"]
    lines += ["let r_unit = -1/i(vunit)", "print r_unit", ".endc", ".end", ""]
    return "\n".join(lines)


def resistances(folder, text):
    """Figures printed by one ngspice run; any error or missing figure fails."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    shutil.copy(SPICEINIT, folder / ".spiceinit")
    (folder / "group.sp").write_text(text)
    environment = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(KIT.parent))
    result = subprocess.run(["ngspice", "-b", "group.sp"], cwd=folder, env=environment,
                            stdin=subprocess.DEVNULL, capture_output=True, text=True,
                            timeout=SECONDS)
    output = result.stdout + result.stderr
    if result.returncode != 0 or re.search(r"^\s*Error", output, re.M | re.I):
        raise RuntimeError(f"ngspice failed (exit {result.returncode}):\n{output[-2000:]}")
    figures = {name: float(value) for name, value in _FIGURE.findall(output)}
    if not figures:
        raise RuntimeError(f"ngspice printed no figure:\n{output[-2000:]}")
    return figures


def extracted(cell):
    path = EXTRACTED / f"{cell}.spice"
    if not path.is_file():
        pytest.fail(f"{path} is missing; run make checks, which extracts every rppd cell")
    ports = re.search(rf"^\.subckt {cell} (.*)$", path.read_text(), re.M)
    assert ports, f"{path} has no .subckt line for {cell}"
    return ports.group(1).split()


def test_rppd_1x8_group_a_is_one_unit(tmp_path):
    ports = extracted("rppd_array_1x8")
    figures = resistances(tmp_path, deck("rppd_array_1x8", ports, 2, (2, 10)))
    unit = figures["r_unit"]
    assert 1000 < unit < 2000, figures
    assert abs(figures["r_1"] / unit - 1) < TOLERANCE, figures
    assert abs(figures["r_2"] / (8 * unit) - 1) < TOLERANCE, figures


@pytest.mark.parametrize("cell, groups, unit, counts", [
    ("rppd_array_1x1", 2, (1, 2), (1, 1)),
    ("rppd_array_1x3", 2, (1, 3), (1, 3)),
])
def test_split_groups_keep_their_resistance(tmp_path, cell, groups, unit, counts):
    # Half units add two heads each, so the group reads a little above the
    # whole unit but well under twice it.
    ports = extracted(cell)
    figures = resistances(tmp_path, deck(cell, ports, groups, unit))
    for number, count in enumerate(counts, start=1):
        ratio = figures[f"r_{number}"] / (count * figures["r_unit"])
        assert 1.0 < ratio < 1.2, (number, ratio, figures)


def test_deck_with_a_missing_cell_fails(tmp_path):
    text = deck("nokit_cell", ["a1", "b1", "b"], 1, (2, 10))
    with pytest.raises(RuntimeError, match="ngspice"):
        resistances(tmp_path, text)
