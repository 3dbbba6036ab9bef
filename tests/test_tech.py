# ----------------------------------------------------------------------
# tests/test_tech.py  rule values and layer names against the PDK
# ----------------------------------------------------------------------

import os
import re
from pathlib import Path

import pytest

from rebar import tech
from rebar.build import load_cases, tcl_text

ROOT = Path(__file__).resolve().parents[1]
GRID = ROOT / "tests" / "cases" / "grid.toml"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
MAGIC_TECH = KIT / "libs.tech/magic/ihp-sg13g2.tech"
RULE_TABLE = KIT / "libs.tech/klayout/tech/drc/docs/main_rules.md"
RULE_DECK = KIT / "libs.tech/klayout/tech/drc/rule_decks/sg13g2_maximal.drc"
LAYER_PROPERTIES = KIT / "libs.tech/klayout/tech/sg13g2.lyp"


def read_kit_file(path):
    if not path.is_file():
        pytest.fail(f"PDK file {path} is missing, so the check cannot run")
    return path.read_text(encoding="utf-8", errors="replace")


# ----------------------------------------------------------------------
# Kit file parsers
# ----------------------------------------------------------------------

def magic_type_names(text):
    match = re.search(r"^types\s*\n(.*?)^end\s*$", text, re.S | re.M)
    if not match:
        raise ValueError("no types section in the Magic tech file")
    names = set()
    for line in match.group(1).splitlines():
        line = line.strip()
        if not line or line.startswith("#"):
            continue
        fields = line.lstrip("-").split()
        if len(fields) != 2:
            raise ValueError(f"cannot parse Magic type line {line!r}")
        names.update(fields[1].split(","))
    return names


def missing_magic_names(mapping, names):
    """Layer names of a device map, or of a map of device maps, that the kit lacks."""
    values = []
    for value in mapping.values():
        values += list(value.values()) if hasattr(value, "values") else [value]
    return sorted(value for value in values if value not in names)


def table_rules(text):
    rules = {}
    for line in text.splitlines():
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) < 3:
            continue
        name, description, value = cells[0], cells[1], cells[2]
        section = re.match(r"(\d+(?:\.\d+)*)\.\s", description)
        if section and re.fullmatch(r"\d+(\.\d+)?", value):
            rules[name] = (section.group(1), float(value))
    return rules


def deck_rules(text):
    found = re.findall(r'output\("([^"]+)",\s*"[^"]*=\s*([0-9.]+)"\)', text)
    return {name: float(value) for name, value in found}


def layer_sources(text):
    sources = {}
    for block in re.findall(r"<properties>(.*?)</properties>", text, re.S):
        name = re.search(r"<name>(.*?)</name>", block)
        source = re.search(r"<source>(\d+)/(\d+)", block)
        if name and source:
            sources[name.group(1)] = (int(source.group(1)), int(source.group(2)))
    return sources


# ----------------------------------------------------------------------
# Magic names
# ----------------------------------------------------------------------

def test_every_magic_name_is_a_type_of_the_kit():
    names = magic_type_names(read_kit_file(MAGIC_TECH))
    assert "hvnmos" in names and "hvnfet" in names
    assert missing_magic_names(tech.MAGIC, names) == []


def test_magic_check_catches_a_wrong_name():
    names = magic_type_names(read_kit_file(MAGIC_TECH))
    wrong = dict(tech.MAGIC, sg13_hv_nmos=dict(tech.MAGIC["sg13_hv_nmos"], gate="hvnfett"),
                 rppd=dict(tech.MAGIC["rppd"], tap="nokit_tap"))
    assert missing_magic_names(wrong, names) == ["hvnfett", "nokit_tap"]


def test_magic_parser_refuses_a_file_without_types():
    with pytest.raises(ValueError):
        magic_type_names("tech\n  format 35\nend\n")


def test_magic_roles_cover_the_hv_devices():
    expected = {("sg13_hv_nmos", "gate"): "hvnfet", ("sg13_hv_pmos", "gate"): "hvpfet",
                ("sg13_hv_nmos", "tap_contact"): "hvpsubdiffcont",
                ("sg13_hv_pmos", "tap_contact"): "hvnsubdiffcont",
                ("sg13_hv_pmos", "well"): "nwell", ("rppd", "tap"): "psubdiff"}
    for (device, role), name in expected.items():
        assert tech.MAGIC[device][role] == name


def test_every_painted_layer_is_a_type_of_the_kit():
    names = magic_type_names(read_kit_file(MAGIC_TECH))
    painted = set()
    for spec in load_cases(GRID):
        painted |= set(re.findall(r"^\s*paint (\S+)$", tcl_text(spec), re.M))
    assert {"metal1", "metal2", "via1", "hvnfet", "hvpfet", "psubdiff"} <= painted
    assert sorted(painted - names) == []


# ----------------------------------------------------------------------
# Rule values
# ----------------------------------------------------------------------

@pytest.mark.parametrize("name, value", [
    ("Act.b", 0.21), ("Cnt.a", 0.16), ("Cnt.c", 0.07), ("M1.b", 0.18), ("M3.b", 0.21),
    ("V2.c", 0.005), ("Gat.a3", 0.45), ("Gat.a4", 0.40), ("TGO.f", 0.86),
    ("Rppd.a", 0.50), ("Rppd.d", 0.18), ("LU.b", 20.0), ("NW.b1", 1.80),
    ("Rsil.a", 0.50), ("Rsil.b", 0.12), ("Rsil.e", 0.18), ("Rsil.f", 0.50),
])
def test_rule_values(name, value):
    assert tech.RULES[name].value == value


def test_every_rule_matches_the_kit_table_or_deck():
    table = table_rules(read_kit_file(RULE_TABLE))
    deck = deck_rules(read_kit_file(RULE_DECK))
    assert len(table) > 100 and len(deck) > 100

    unmatched = []
    for name, entry in tech.RULES.items():
        if name in table:
            section, value = table[name]
            assert entry.value == value, name
            assert entry.section.split(".")[:len(section.split("."))] == section.split("."), name
        elif name in deck:
            assert entry.value == deck[name], name
        else:
            unmatched.append(name)
    assert unmatched == []


def test_rule_sections_are_present():
    sections = {entry.section for entry in tech.RULES.values()}
    for section in ("5.1", "5.5", "5.7", "5.8", "5.10", "5.11", "5.14", "5.15",
                    "5.16", "5.17", "5.19", "5.20", "6.3", "7.2.2"):
        assert section in sections
    for name in ("M2.a", "M5.i", "V2.b1", "V4.c1", "LU.a", "LU.d1"):
        assert name in tech.RULES


def test_rules_cannot_be_changed():
    with pytest.raises(TypeError):
        tech.RULES["Act.b"] = tech.Rule(0.1, "5.5", "changed")
    with pytest.raises(AttributeError):
        tech.RULES["Act.b"].value = 0.1


def test_unknown_rule_raises_key_error():
    with pytest.raises(KeyError):
        tech.RULES["nokit.a"]
    with pytest.raises(KeyError):
        tech.rule("Act.z")
    with pytest.raises(KeyError):
        tech.nm("nokit.a")


# ----------------------------------------------------------------------
# Nanometre values
# ----------------------------------------------------------------------

def test_nm_of_rules():
    assert tech.nm("Act.b") == 210
    assert tech.nm("Gat.a3") == 450
    assert tech.nm("V2.c") == 5
    assert tech.nm("M1.c") == 0
    assert tech.nm("LU.b") == 20000


def test_nm_rounds_and_never_truncates():
    assert int(1.005 * 1000) == 1004
    assert tech.um_to_nm(1.005) == 1005
    assert int(0.57 * 1000) == 570 and tech.um_to_nm(0.57) == 570
    assert tech.um_to_nm(0.0025) == 3
    assert tech.um_to_nm(0.0024999) == 2
    assert tech.um_to_nm(0.0035001) == 4
    assert tech.um_to_nm(20) == 20000


def test_nm_refuses_an_area_rule():
    assert tech.RULES["Act.d"].unit == "um2"
    with pytest.raises(ValueError):
        tech.nm("Act.d")


def test_length_rules_sit_on_the_grid():
    assert tech.GRID_NM == 5
    off_grid = [name for name, entry in tech.RULES.items()
                if entry.unit == "um" and tech.nm(name) % tech.GRID_NM]
    assert off_grid == []


# ----------------------------------------------------------------------
# GDS layers
# ----------------------------------------------------------------------

def test_gds_layers_match_the_kit_layer_properties():
    sources = layer_sources(read_kit_file(LAYER_PROPERTIES))
    assert tech.GDS["EXTBlock"] == (111, 0)
    for name, pair in tech.GDS.items():
        key = "PWell.block" if name == "PWell:block" else f"{name}.drawing"
        assert sources.get(key) == pair, name


def test_gds_covers_the_layers_in_use():
    expected = ["Activ", "GatPoly", "Cont", "NWell", "pSD", "nSD", "ThickGateOx",
                "SalBlock", "EXTBlock", "PWell:block", "TopMetal1", "TopMetal2",
                "PolyRes", "HeatRes", "RES"]
    expected += [f"Metal{n}" for n in range(1, 6)] + [f"Via{n}" for n in range(1, 5)]
    assert sorted(tech.GDS) == sorted(expected)
