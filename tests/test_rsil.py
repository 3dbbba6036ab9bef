# ----------------------------------------------------------------------
# tests/test_rsil.py  rsil units, their spec limits, views and resistance
# ----------------------------------------------------------------------

import os
import re
from pathlib import Path

import klayout.db as kdb
import pytest

from rebar.bias import ngspice
from rebar.build import write_tcl, write_views
from rebar.checks.resistor_size import check_resistor_size
from rebar.checks.size import check_device_size
from rebar.layout.resistor import UNIT_LAYERS
from rebar.spec import Spec, SpecError
from rebar.tech import GDS, nm
from rebar.views.spice import read_subckt

ROOT = Path(__file__).resolve().parents[1]
EXTRACTED = ROOT / "build" / "extracted"
MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"

SINGLE = Spec(name="rsil_single", kind="unit_array", device="rsil",
              w=0.5, l=20.0, ratio=(1,), dummies=0)
ARRAY  = Spec(name="rsil_array_1x2", kind="unit_array", device="rsil",
              w=0.5, l=10.0, ratio=(1, 2))
SPLIT  = Spec(name="rsil_array_1x1_ring", kind="unit_array", device="rsil",
              w=1.0, l=4.0, ratio=(1, 1), ring=True)

SPECS = [SINGLE, ARRAY, SPLIT]

# rppd layers that an rsil unit must never carry
FOREIGN = ("pSD", "nSD", "SalBlock")


def unit_regions(spec, root):
    write_tcl(spec, root)
    layout = kdb.Layout()
    layout.read(str(Path(root) / "build" / "gds" / f"{spec.name}_unit.gds"))
    cell = layout.cell(f"{spec.name}_unit")
    assert cell is not None

    def region(name):
        index = layout.find_layer(*GDS[name])
        if index is None:
            return kdb.Region()
        return kdb.Region(cell.begin_shapes_rec(index)).merged()

    return region


# ----------------------------------------------------------------------
# Unit GDS
# ----------------------------------------------------------------------

@pytest.mark.parametrize("spec", SPECS, ids=lambda spec: spec.name)
def test_markers_cover_the_body_only(spec, tmp_path):
    region = unit_regions(spec, tmp_path)
    body = region("RES")
    assert body.count() == 1
    w_nm, l_nm, _ = spec.drawn_unit()
    assert (body.bbox().width(), body.bbox().height()) == (w_nm, l_nm)
    for marker in ("PolyRes", "HeatRes"):
        assert (region(marker) ^ body).is_empty(), marker
    assert (body - region("GatPoly")).is_empty(), "Rsil.c"
    assert region("GatPoly").count() == 1


@pytest.mark.parametrize("spec", SPECS, ids=lambda spec: spec.name)
def test_unit_keeps_the_rsil_rules(spec, tmp_path):
    region = unit_regions(spec, tmp_path)
    poly = region("GatPoly")
    assert (poly.sized(nm("Rsil.e")) - region("EXTBlock")).is_empty(), "Rsil.e"
    for name in FOREIGN:
        assert region(name).is_empty(), f"an rsil unit carries {name}"

    contacts = region("Cont")
    res = region("RES").bbox()
    assert contacts.count() >= 2
    for contact in contacts.each():
        box = contact.bbox()
        gap = min(abs(box.bottom - res.top), abs(res.bottom - box.top))
        assert gap == nm("Rsil.b"), "Rsil.b, RES to Cont"
        assert (kdb.Region(box) - poly.sized(-nm("Cnt.d"))).is_empty(), "Cnt.d"
    assert (contacts - region("Metal1")).is_empty()


def test_unit_layer_table_has_no_rppd_marker():
    assert set(UNIT_LAYERS["rsil"]) == {"GatPoly", "PolyRes", "RES", "HeatRes", "EXTBlock",
                                        "Cont", "Metal1"}


# ----------------------------------------------------------------------
# Spec limits
# ----------------------------------------------------------------------

@pytest.mark.parametrize("field, value, rule", [("w", 0.495, "Rsil.a"), ("l", 0.495, "Rsil.f")])
def test_below_the_minimum_is_refused(field, value, rule):
    with pytest.raises(SpecError) as caught:
        Spec(**{**SINGLE.__dict__, field: value})
    assert caught.value.field == field
    assert f"{nm(rule) / 1000:g} um for rsil" in str(caught.value)


def test_the_minimum_body_is_accepted():
    spec = Spec(**{**SINGLE.__dict__, "w": 0.5, "l": 0.5})
    assert (spec.w_nm, spec.l_nm) == (500, 500)


def test_fingers_refused():
    with pytest.raises(SpecError, match="an rsil unit is one straight body"):
        Spec(**{**SINGLE.__dict__, "fingers": 2})


def test_split_below_the_minimum_is_refused():
    # Two odd counts halve every unit, and 0.5 um of l cannot be halved.
    with pytest.raises(SpecError, match="l/2 must be at least 0.5 um"):
        Spec(name="rsil_split", kind="unit_array", device="rsil", w=0.5, l=0.5, ratio=(1, 1))


# ----------------------------------------------------------------------
# SPICE view
# ----------------------------------------------------------------------

def test_subcircuit_names_the_rsil_model(tmp_path):
    spice, _ = write_views(ARRAY, tmp_path)
    cell, ports, devices = read_subckt(spice)
    assert ports == ("a1", "b1", "a2", "b2", "b")
    assert {device.model for device in devices} == {"rsil"}
    assert len(devices) == 3
    assert all(dict(device.params) == {"w": 0.5, "l": 10.0, "b": 0} for device in devices)


# ----------------------------------------------------------------------
# Built cells
# ----------------------------------------------------------------------

def test_l_halved_in_the_gds_fails_the_size_check(built, tmp_path):
    halved = Spec(**{**SINGLE.__dict__, "l": SINGLE.l / 2})
    verdict = check_device_size(halved, built("gds", "rsil_single.gds"))
    assert not verdict.passed
    assert any("squares in series" in problem for problem in verdict.problems)


def test_l_halved_in_the_extracted_netlist_fails(tmp_path):
    source = EXTRACTED / "rsil_single.spice"
    if not source.is_file():
        pytest.fail(f"{source} is missing; run make checks, which extracts every resistor cell")
    text = re.sub(r"\bl=20u\b", "l=10u", source.read_text())
    assert text != source.read_text()
    path = tmp_path / "rsil_single.spice"
    path.write_text(text)
    verdict = check_resistor_size(SINGLE, path)
    assert not verdict.passed
    assert verdict.problems[0].startswith("l off the drawn unit's 20 um")


# ----------------------------------------------------------------------
# Resistance against the kit's model parameters
# ----------------------------------------------------------------------

def kit_parameter(path, name):
    """A plain number the kit's model file gives a name, the first that it gives."""
    found = re.search(rf"\b{name}\s*=\s*([0-9.eE+-]+)", path.read_text())
    if found is None:
        pytest.fail(f"{path} gives no {name}")
    return float(found.group(1))


def hand_resistance(w_um, l_um):
    """Sheet times squares on the subcircuit's effective width, plus two heads."""
    sheet = kit_parameter(MODELS / "cornerRES.lib", "rsh_rsil")
    head_ohm_m = kit_parameter(MODELS / "resistors_mod.lib", "rzspec")
    return sheet * l_um / (w_um + 0.01) + 2 * head_ohm_m / (w_um * 1e-6)


def extracted_resistance(folder):
    source = EXTRACTED / "rsil_single.spice"
    if not source.is_file():
        pytest.fail(f"{source} is missing; run make checks, which extracts every resistor cell")
    ports = re.search(r"^\.subckt rsil_single (.*)$", source.read_text(), re.M)
    assert ports, f"{source} has no .subckt line for rsil_single"
    nets = {"a1": "top", "b1": "0", "b": "0"}
    deck = "\n".join([
        "* rsil_single extracted resistance",
        f".lib {MODELS / 'cornerRES.lib'} res_typ",
        f".include {source}",
        f"xcell {' '.join(nets[port] for port in ports.group(1).split())} rsil_single",
        "vtop top 0 1",
        ".control", "op", "let r_cell = -1/i(vtop)", "print r_cell", ".endc", ".end", ""])
    return ngspice.run(deck, folder / "run", ["r_cell"])["r_cell"]


def test_hand_resistance_of_the_kit_parameters():
    # 7.0 ohm per square over 20 / 0.51 squares, and 4.5 ohm um / 0.5 um a head
    assert hand_resistance(0.5, 20.0) == pytest.approx(7.0 * 20 / 0.51 + 2 * 9.0)


def test_extracted_body_against_the_hand_figure(tmp_path):
    measured = extracted_resistance(tmp_path)
    hand = hand_resistance(SINGLE.w, SINGLE.l)
    assert abs(measured / hand - 1) < 0.05, (measured, hand)


def test_hand_figure_would_catch_a_halved_body(tmp_path):
    measured = extracted_resistance(tmp_path)
    assert abs(measured / hand_resistance(SINGLE.w, SINGLE.l / 2) - 1) > 0.05
