# ----------------------------------------------------------------------
# tests/test_extracted_size.py  device totals in signoff's extracted netlists
# ----------------------------------------------------------------------

from decimal import Decimal
from pathlib import Path

import pytest

from rebar.build import load_cases
from rebar.checks.units import roles_of, spec_units
from rebar.spec import MOS_DEVICES
from rebar.views.spice import UM, parse_number

ROOT = Path(__file__).resolve().parents[1]
GRID = ROOT / "tests" / "cases" / "grid.toml"

MOS_CASES = [spec for spec in load_cases(GRID) if spec.device in MOS_DEVICES
             and spec.kind != "guard_ring"]


def mos_devices(text, model):
    """(drain, gate, source, w nm, l nm) of every X line of the model."""
    found = []
    for number, line in enumerate(text.splitlines(), start=1):
        words = line.split()
        if not words or words[0][0] not in "xX":
            continue
        positional = [word for word in words if "=" not in word]
        params = dict(word.lower().split("=", 1) for word in words if "=" in word)
        if positional[-1] != model:
            raise ValueError(f"line {number}: {line!r} is no {model}")
        if len(positional) != 6 or "w" not in params or "l" not in params:
            raise ValueError(f"line {number}: cannot parse {line!r}")
        w_nm = parse_number(params["w"]) / UM * 1000
        l_nm = parse_number(params["l"]) / UM * 1000
        found.append((*positional[1:4], w_nm, l_nm))
    if not found:
        raise ValueError(f"no {model} in the netlist")
    return found


def totals(spec, devices):
    """Gate width of each device family, dummies and strays apart."""
    sums = {}
    for drain, gate, source, w_nm, _ in devices:
        if drain == gate == source:
            continue
        owners = [role.family for role in roles_of(spec)
                  if role.nets[0] == gate and {drain, source} == set(role.nets[1:])]
        key = owners[0] if len(owners) == 1 else f"unassigned {drain} {gate} {source}"
        sums[key] = sums.get(key, Decimal(0)) + w_nm
    return sums


@pytest.mark.parametrize("spec", MOS_CASES, ids=lambda spec: spec.name)
def test_extracted_device_width_equals_the_spec(spec, built):
    path = built("extracted", f"{spec.name}.spice", target="checks")
    devices = mos_devices(path.read_text(), spec.device)
    assert {l_nm for *_, l_nm in devices} == {Decimal(spec.l_nm)}

    expected = {role.family: Decimal(spec_units(spec, role.family) * spec.fingers * spec.w_nm)
                for role in roles_of(spec)}
    assert totals(spec, devices) == expected


# ----------------------------------------------------------------------
# Reader
# ----------------------------------------------------------------------

PAIR = next(spec for spec in MOS_CASES if spec.name == "nmos_pair_w4_l1")
LINES = ("X0 d1 g1 s b sg13_hv_nmos w=2u l=1u\n"
         "X1 s g1 d1 b sg13_hv_nmos w=2u l=1u\n"
         "X2 d2 g2 s b sg13_hv_nmos w=4u l=1u\n"
         "X3 s s s b sg13_hv_nmos w=4u l=1u\n"
         "Cw0 d1 s 1e-15\n")


def test_totals_add_both_orientations_and_drop_dummies():
    found = totals(PAIR, mos_devices(LINES, "sg13_hv_nmos"))
    assert found == {"MA": Decimal(4000), "MB": Decimal(4000)}


def test_device_on_foreign_nets_is_unassigned():
    text = LINES.replace("X2 d2 g2 s", "X2 d2 g1 s")
    assert "unassigned d2 g1 s" in totals(PAIR, mos_devices(text, "sg13_hv_nmos"))


@pytest.mark.parametrize("text", [
    "X0 d1 g1 s b sg13_hv_nmos w=2u\n",
    "X0 d1 g1 s sg13_hv_nmos w=2u l=1u\n",
    "X0 d1 g1 s b sg13_hv_nmos w=2q l=1u\n",
    "X0 d1 g1 s b sg13_hv_pmos w=2u l=1u\n",
    "Cw0 d1 s 1e-15\n",
])
def test_garbled_netlist_fails(text):
    with pytest.raises(ValueError):
        mos_devices(text, "sg13_hv_nmos")
