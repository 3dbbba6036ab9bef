# ----------------------------------------------------------------------
# tests/test_resistor_size.py  rppd and rsil w and l in the extracted netlist
# ----------------------------------------------------------------------

import os
import shutil
import subprocess
import sys
from decimal import Decimal
from pathlib import Path

import pytest

from rebar.build import load_cases
from rebar.checks.gds import CheckError
from rebar.checks.resistor_size import check_resistor_size, length_um
from rebar.spec import RESISTORS, Spec

ROOT = Path(__file__).resolve().parents[1]
GRID = ROOT / "tests" / "cases" / "grid.toml"
FAULT = ROOT / "tests" / "faults" / "end_dummies_dropped.patch"

# Two odd counts split each unit of l 4 um into two of 2 um in series.
ARRAY = Spec(name="rppd_array_1x1", kind="unit_array", device="rppd",
             w=1.0, l=4.0, ratio=(1, 1))
MOS   = Spec(name="rppd_array_1x1", kind="simple_mirror", device="sg13_hv_nmos",
             w=2.0, l=1.0, fingers=2, ratio=(1, 1))

# Rows of D A B B A D as signoff extract writes them: four units in two
# series groups, then the two dummies with their heads joined.
HEADS = [
    ("net_1_9_2", "a1"),
    ("net_1_9_2", "b1"),
    ("net_3_8_2", "b2"),
    ("net_3_8_2", "a2"),
    ("net_9_5_n0_43", "net_9_5_n0_43"),
    ("net_0_n0_43", "net_0_n0_43"),
]


def netlist(sizes=None, heads=HEADS, extra=(), cell="rppd_array_1x1", model="rppd"):
    """Extracted netlist text, with X<k> sized by sizes[k] = (w, l) where given."""
    sizes = sizes or {}
    lines = [f"* {cell}, extracted by Magic", f".subckt {cell} a1 b1 a2 b2"]
    for number, (one, two) in enumerate(heads):
        w, l = sizes.get(number, ("1u", "2u"))
        lines.append(f"X{number} {one} {two} untied_substrate {model} l={l} w={w}")
    lines += list(extra)
    lines += ["Cw0 a1 a2 4.458e-17",
              "Cw1 a1 b1 5.15466e-15",
              "Rfloat0 net_0_0 0 1e15",
              "Rsubstrate untied_substrate 0 1m",
              f".ends {cell}"]
    return "\n".join(lines) + "\n"


def check(tmp_path, text, spec=ARRAY):
    path = tmp_path / f"{spec.name}.spice"
    path.write_text(text)
    return check_resistor_size(spec, path)


# ----------------------------------------------------------------------
# Sizes
# ----------------------------------------------------------------------

def test_drawn_sizes_pass(tmp_path):
    verdict = check(tmp_path, netlist())
    assert verdict.passed, verdict.line()
    assert verdict.figures == {"units_found": 4, "dummies_found": 2,
                               "worst_w_pct": 0.0, "worst_l_pct": 0.0,
                               "group1_squares": 4.0, "group1_squares_pct": 0.0,
                               "group2_squares": 4.0, "group2_squares_pct": 0.0}


def test_l_halved_fails(tmp_path):
    verdict = check(tmp_path, netlist({2: ("1u", "1u")}))
    assert verdict.problems == [
        "l off the drawn unit's 2 um by more than 1 % on 1 of 6 rppd, worst X2 at 1 um (-50.00 %)",
        "group 2 has 3 squares in series, 1 units of 4/1 um make 4 (-25.00 %)"]


def test_w_halved_fails(tmp_path):
    verdict = check(tmp_path, netlist({4: ("0.5u", "2u")}))
    assert verdict.problems == [
        "w off the drawn unit's 1 um by more than 1 % on 1 of 6 rppd, worst X4 at 0.5 um (-50.00 %)"]


def test_every_l_halved_fails(tmp_path):
    verdict = check(tmp_path, netlist({k: ("1u", "1u") for k in range(6)}))
    assert verdict.problems == [
        "l off the drawn unit's 2 um by more than 1 % on 6 of 6 rppd, worst X0 at 1 um (-50.00 %)",
        "group 1 has 2 squares in series, 1 units of 4/1 um make 4 (-50.00 %)",
        "group 2 has 2 squares in series, 1 units of 4/1 um make 4 (-50.00 %)"]


@pytest.mark.parametrize("w, l", [("1u", "2.01u"), ("1.005u", "2u")], ids=["l", "w"])
def test_half_percent_long_passes(tmp_path, w, l):
    assert check(tmp_path, netlist({1: (w, l)})).passed


# Just inside and just past 1 %, long and short, for both sizes.
LIMITS = [
    ("l", "2.0198u", True), ("l", "2.02u", True), ("l", "2.0202u", False),
    ("l", "1.9802u", True), ("l", "1.98u", True), ("l", "1.9798u", False),
    ("w", "1.0099u", True), ("w", "1.01u", True), ("w", "1.0101u", False),
    ("w", "0.9901u", True), ("w", "0.99u", True), ("w", "0.9899u", False),
]


@pytest.mark.parametrize("key, value, passes", LIMITS,
                         ids=[f"{key}={value}" for key, value, _ in LIMITS])
def test_one_percent_limit(tmp_path, key, value, passes):
    sizes = {3: (value, "2u") if key == "w" else ("1u", value)}
    verdict = check(tmp_path, netlist(sizes))
    assert verdict.passed is passes, verdict.line()
    if not passes:
        assert verdict.problems[0].startswith(f"{key} off the drawn unit's")


@pytest.mark.parametrize("first, second, worst", [
    ("2.04u", "1.9u", "X3 at 1.9 um (-5.00 %)"),
    ("1.9u", "2.04u", "X0 at 1.9 um (-5.00 %)"),
    ("2.1u", "1.96u", "X0 at 2.1 um (+5.00 %)"),
    ("1.96u", "2.1u", "X3 at 2.1 um (+5.00 %)"),
])
def test_worst_l_is_named_in_either_order(tmp_path, first, second, worst):
    verdict = check(tmp_path, netlist({0: ("1u", first), 3: ("1u", second)}))
    assert verdict.problems[0] == \
        f"l off the drawn unit's 2 um by more than 1 % on 2 of 6 rppd, worst {worst}"
    assert abs(verdict.figures["worst_l_pct"]) == 5.0


@pytest.mark.parametrize("first, second, worst", [
    ("1.02u", "0.97u", "X5 at 0.97 um (-3.00 %)"),
    ("0.97u", "1.02u", "X1 at 0.97 um (-3.00 %)"),
])
def test_worst_w_is_named_in_either_order(tmp_path, first, second, worst):
    verdict = check(tmp_path, netlist({1: (first, "2u"), 5: (second, "2u")}))
    assert verdict.problems[0] == \
        f"w off the drawn unit's 1 um by more than 1 % on 2 of 6 rppd, worst {worst}"
    assert verdict.figures["worst_w_pct"] == -3.0


@pytest.mark.parametrize("text, um", [("2u", "2"), ("2000n", "2"), ("2e-06", "2"), ("2E-6", "2"),
                                      ("0.002m", "2"), ("2.5U", "2.5"), ("2q", None), ("", None),
                                      ("u", None), ("2 u", None)])
def test_lengths(text, um):
    value = length_um(text)
    assert (value is None) if um is None else (value == type(value)(um))


@pytest.mark.parametrize("text, um", [
    ("2e-18T", "2"), ("2e-15G", "2"), ("2e-12meg", "2"), ("2e-12MEG", "2"), ("2e-9k", "2"),
    ("1mil", "25.4"), ("2e-3M", "2"), ("2000N", "2"), ("2e6p", "2"), ("2e9F", "2"),
])
def test_every_suffix(text, um):
    assert length_um(text) == Decimal(um)


@pytest.mark.parametrize("text", ["2um", "2mm", "2megx", "2e", "1.2.3", "--2u", "2e1000", "nan"])
def test_garbled_lengths(text):
    assert length_um(text) is None


@pytest.mark.parametrize("w", ["1uu", "1e", "one"])
def test_garbled_width_fails(tmp_path, w):
    with pytest.raises(CheckError, match=f"w={w} is no length"):
        check(tmp_path, netlist({3: (w, "2u")}))


def test_other_units_pass(tmp_path):
    assert check(tmp_path, netlist({0: ("1000n", "2e-06"), 1: ("0.001m", "2000n")})).passed


def test_continuation_line_is_read(tmp_path):
    text = netlist().replace("X0 net_1_9_2 a1 untied_substrate rppd l=2u w=1u",
                             "X0 net_1_9_2 a1 untied_substrate rppd\n+ l=1u w=1u")
    assert "worst X0 at 1 um" in check(tmp_path, text).problems[0]


# ----------------------------------------------------------------------
# Counts
# ----------------------------------------------------------------------

def test_missing_unit_fails(tmp_path):
    verdict = check(tmp_path, netlist(heads=HEADS[1:]))
    assert verdict.problems == ["3 rppd units with two head nets found, the spec asks for 4",
                                "group 1: the chain from a1 stops at a1 short of b1"]


def test_missing_dummy_fails(tmp_path):
    verdict = check(tmp_path, netlist(heads=HEADS[:5]))
    assert verdict.problems == ["1 rppd dummies with joined heads found, the spec asks for 2"]


def test_row_without_its_dummies_fails(tmp_path):
    verdict = check(tmp_path, netlist(heads=HEADS[:4]))
    assert verdict.problems == ["0 rppd dummies with joined heads found, the spec asks for 2"]


# An explicit row may place more dummies than spec.dummies asks for at each end.
EXPLICIT = Spec(name="rppd_array_1x1", kind="unit_array", device="rppd",
                w=1.0, l=4.0, ratio=(1, 1), pattern="D D A B B A D D")
DUMMIES = [("net_7_n0_43", "net_7_n0_43"), ("net_8_n0_43", "net_8_n0_43")]


def test_explicit_row_counts_its_own_dummies(tmp_path):
    assert check(tmp_path, netlist(heads=HEADS + DUMMIES), EXPLICIT).passed
    verdict = check(tmp_path, netlist(), EXPLICIT)
    assert verdict.problems == ["2 rppd dummies with joined heads found, the spec asks for 4"]


def test_dummy_with_heads_apart_fails(tmp_path):
    heads = HEADS[:4] + [("net_9_5_n0_43", "net_9_5_0")] + HEADS[5:]
    verdict = check(tmp_path, netlist(heads=heads))
    assert verdict.problems == ["5 rppd units with two head nets found, the spec asks for 4",
                                "1 rppd dummies with joined heads found, the spec asks for 2"]


def test_multiplier_counts_its_devices(tmp_path):
    # The count is right, but the chain of group 1 has lost its a1 head.
    text = netlist(heads=HEADS[1:]).replace("rppd l=2u w=1u\n", "rppd l=2u w=1u m=2\n", 1)
    verdict = check(tmp_path, text)
    assert verdict.figures["units_found"] == 4
    assert verdict.problems == ["group 1: the chain from a1 stops at a1 short of b1"]


def test_multiplied_rppd_on_a_chain_fails(tmp_path):
    text = netlist().replace("rppd l=2u w=1u\n", "rppd l=2u w=1u m=2\n", 1)
    verdict = check(tmp_path, text)
    assert "group 1: X0 on the chain from a1 has m=2" in verdict.problems


def test_group_of_parallel_units_fails(tmp_path):
    heads = [("a1", "b1"), ("a1", "b1")] + HEADS[2:]
    verdict = check(tmp_path, netlist(heads=heads))
    assert verdict.problems == ["group 1: the chain from a1 forks at a1 into X0, X1"]


def test_group_with_a_unit_too_many_fails(tmp_path):
    heads = [("net_1_9_2", "a1"), ("net_1_9_2", "net_x"), ("net_x", "b1")] + HEADS[2:]
    verdict = check(tmp_path, netlist(heads=heads))
    assert "group 1 has 6 squares in series, 1 units of 4/1 um make 4 (+50.00 %)" \
        in verdict.problems


# Bodies inside 1 % each, whose series squares fall just inside or past 1 %.
SQUARES = [
    ("0.996u", "2.008u", True), ("0.99u", "2.02u", False),
    ("1.004u", "1.992u", True), ("1.01u", "1.98u", False),
]


@pytest.mark.parametrize("w, l, passes", SQUARES, ids=[f"{w}x{l}" for w, l, _ in SQUARES])
def test_series_squares_limit(tmp_path, w, l, passes):
    verdict = check(tmp_path, netlist({0: (w, l), 1: (w, l)}))
    assert verdict.passed is passes, verdict.line()
    if not passes:
        assert verdict.problems[0].startswith("group 1 has")


# ----------------------------------------------------------------------
# rsil
# ----------------------------------------------------------------------

RSIL = Spec(name="rppd_array_1x1", kind="unit_array", device="rsil", w=1.0, l=4.0, ratio=(1, 1))


def test_rsil_drawn_sizes_pass(tmp_path):
    verdict = check(tmp_path, netlist(model="rsil"), RSIL)
    assert verdict.passed, verdict.line()
    assert verdict.figures["units_found"] == 4


def test_rsil_l_halved_fails(tmp_path):
    verdict = check(tmp_path, netlist({2: ("1u", "1u")}, model="rsil"), RSIL)
    assert verdict.problems == [
        "l off the drawn unit's 2 um by more than 1 % on 1 of 6 rsil, worst X2 at 1 um (-50.00 %)",
        "group 2 has 3 squares in series, 1 units of 4/1 um make 4 (-25.00 %)"]


def test_rsil_cell_of_rppd_bodies_fails(tmp_path):
    verdict = check(tmp_path, netlist(), RSIL)
    assert verdict.problems[:2] == ["6 rppd found in an rsil cell",
                                    f"no rsil in the extracted netlist {tmp_path / RSIL.name}.spice"]
    assert verdict.figures["units_found"] == 0


def test_rppd_cell_of_rsil_bodies_fails(tmp_path):
    verdict = check(tmp_path, netlist(model="rsil"))
    assert verdict.problems[0] == "6 rsil found in an rppd cell"


def test_no_rppd_fails(tmp_path):
    verdict = check(tmp_path, netlist(heads=[]))
    assert not verdict.passed
    assert verdict.problems[0].startswith("no rppd in the extracted netlist")


def test_single_unit_without_dummies_passes(tmp_path):
    spec = Spec(name="rppd_single", kind="unit_array", device="rppd",
                w=0.5, l=1.0, ratio=(1,), dummies=0)
    text = ("* rppd_single, extracted by Magic\n.subckt rppd_single a1 b1\n"
            "X0 b1 a1 untied_substrate rppd l=1u w=0.5u\n"
            "Rsubstrate untied_substrate 0 1m\n.ends rppd_single\n")
    assert check(tmp_path, text, spec).passed


# ----------------------------------------------------------------------
# Inputs that stop the check
# ----------------------------------------------------------------------

def test_missing_netlist_fails(tmp_path):
    with pytest.raises(CheckError, match="no such extracted netlist"):
        check_resistor_size(ARRAY, tmp_path / "rppd_array_1x1.spice")


@pytest.mark.parametrize("line, message", [
    ("X6 a b untied_substrate rppd l=2q w=1u", "l=2q is no length"),
    ("X6 a b untied_substrate rppd l= w=1u", "l= is no length"),
    ("X6 a b untied_substrate rppd l=-2u w=1u", "l=-2u is no length"),
    ("X6 a b rppd l=2u w=1u", "three nets"),
    ("X6 a b untied_substrate rppd l=2u w=1u l=2u", "garbled or repeated"),
    ("X6 a b untied_substrate rppd l=2u w=1u stray", "garbled or repeated"),
    ("X6 a rppd b untied_substrate l=2u w=1u", "must be the model"),
    ("R6 a b rppd l=2u w=1u", "must be the model of an X instance"),
    ("X6 a b untied_substrate rppd l=2u w=1u m=1.5", "m=1.5 is no whole count"),
])
def test_unparsed_rppd_line_fails(tmp_path, line, message):
    with pytest.raises(CheckError, match=f"unparsed rppd line .*{message}"):
        check(tmp_path, netlist(extra=[line]))


@pytest.mark.parametrize("line, key", [("X6 a b untied_substrate rppd l=2u", "w"),
                                       ("X6 a b untied_substrate rppd w=1u", "l")])
def test_missing_size_fails(tmp_path, line, key):
    with pytest.raises(CheckError, match=f"rppd X6 has no {key}"):
        check(tmp_path, netlist(extra=[line]))


@pytest.mark.parametrize("text", ["", "\x00\x01garbled\x02\n" * 4, "X0 a b c rppd l=2u w=1u\n"],
                         ids=["empty", "garbled", "no subckt"])
def test_garbled_netlist_fails(tmp_path, text):
    with pytest.raises(CheckError, match="0 subcircuits"):
        check(tmp_path, text)


def test_netlist_of_another_cell_fails(tmp_path):
    with pytest.raises(CheckError, match="is not the cell rppd_array_1x1"):
        check(tmp_path, netlist(cell="rppd_array_1x4"))


def test_mos_spec_cannot_be_checked(tmp_path):
    with pytest.raises(CheckError, match="not a resistor one"):
        check(tmp_path, netlist(), MOS)


# ----------------------------------------------------------------------
# Grid, on signoff's own extraction
# ----------------------------------------------------------------------

RESISTOR_CASES = [spec for spec in load_cases(GRID) if spec.device in RESISTORS]


@pytest.fixture(scope="session")
def extracted(built):
    """Extract every resistor grid cell once, into build/extracted."""
    for spec in RESISTOR_CASES:
        built("mag", f"{spec.name}.mag")
    tool = shutil.which("signoff")
    if tool is None:
        pytest.fail("signoff is not on PATH, so the resistor cells cannot be extracted")
    env = dict(os.environ, PDK="ihp-sg13g2")
    env.setdefault("PDK_ROOT", "/opt/pdk")
    done = subprocess.run([tool, "extract", "signoff/primitives.toml",
                           *[spec.name for spec in RESISTOR_CASES]],
                          cwd=ROOT, env=env, capture_output=True, text=True, timeout=600)
    if done.returncode != 0:
        pytest.fail(f"signoff extract failed:\n{done.stdout}{done.stderr}")
    return ROOT / "build" / "extracted"


def test_grid_has_resistor_cases():
    assert [spec.name for spec in RESISTOR_CASES] == [
        "rppd_array_1x1", "rppd_array_1x4", "rppd_single", "rppd_array_1x1_ring",
        "rsil_single", "rsil_array_1x2", "rsil_array_1x1_ring",
        "rppd_array_1x3", "rppd_array_1x8"]


@pytest.mark.parametrize("spec", RESISTOR_CASES, ids=lambda spec: spec.name)
def test_grid_resistor_sizes(spec, extracted):
    verdict = check_resistor_size(spec, extracted / f"{spec.name}.spice")
    assert verdict.passed, verdict.line()


# ----------------------------------------------------------------------
# Planted fault
# ----------------------------------------------------------------------

def test_dropped_end_dummies_fail_the_resistor_size(tmp_path, planted):
    tool = shutil.which("signoff")
    if tool is None:
        pytest.fail("signoff is not on PATH, so the planted cell cannot be extracted")
    folder = planted(tmp_path, FAULT, "rebar", "tests/cases", "cells", "signoff")
    env = dict(os.environ, PYTHONPATH=str(folder), PDK="ihp-sg13g2")
    env.setdefault("PDK_ROOT", "/opt/pdk")

    def run(*command):
        return subprocess.run(command, cwd=folder, env=env, capture_output=True, text=True,
                              timeout=600)

    # build and extract the short row
    cell = "rppd_array_1x1"
    for step in ((sys.executable, "-m", "rebar", "tcl", "tests/cases/grid.toml", cell),
                 (sys.executable, "-m", "rebar", "magic", cell),
                 (tool, "extract", "signoff/primitives.toml", cell)):
        done = run(*step)
        assert done.returncode == 0, done.stdout + done.stderr

    done = run(sys.executable, "-m", "rebar.checks", "resistor_size", "tests/cases/grid.toml", cell)
    assert done.returncode == 1, done.stdout + done.stderr
    assert (f"FAIL  resistor_size  {cell}: 0 rppd dummies with joined heads found, "
            "the spec asks for 2") in done.stdout, done.stdout
