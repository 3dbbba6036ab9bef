# ----------------------------------------------------------------------
# tests/test_rppd_resistance.py  rppd groups of the extracted netlist in ngspice
# ----------------------------------------------------------------------

import os
import re
from pathlib import Path

import pytest

from rebar.bias import ngspice

ROOT = Path(__file__).resolve().parents[1]
EXTRACTED = ROOT / "build" / "extracted"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
RESISTOR_LIB = KIT / "libs.tech" / "ngspice" / "models" / "cornerRES.lib"
TOLERANCE = 0.01


def deck(cell, ports, groups, unit):
    """1 V across each group of the extracted cell and across one lone unit."""
    nets = {port: "0" for port in ports}
    for number in range(1, groups + 1):
        nets[f"a{number}"] = f"top{number}"
    w, l = unit
    lines = [
        f"* {cell} group resistance",
        f".lib {RESISTOR_LIB} res_typ",
        # dummies with joined heads float at DC
        ".option rshunt=1e12",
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
    """Figures of one ngspice run; any error or missing figure fails."""
    names = re.findall(r"^print (r_\w+)$", text, re.M)
    return ngspice.run(text, folder / "run", names)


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
    with pytest.raises(ngspice.SimError, match="rppd_array|nokit_cell"):
        resistances(tmp_path, text)
