# ----------------------------------------------------------------------
# tests/test_spec.py  spec validation limits and errors
# ----------------------------------------------------------------------

import dataclasses
import math
from pathlib import Path

import klayout.db as kdb
import pytest

from rebar.build import load_cases, write_views
from rebar.spec import (
    DEVICES,
    KINDS,
    KIT,
    LETTERS,
    MATCHED_KINDS,
    MAX_EXTENT_NM,
    MAX_VIEW_DEVICES,
    VIEW_LIMIT_BYTES,
    Spec,
    SpecError,
)

ROOT = Path(__file__).resolve().parents[1]

BASE = {
    "name":   "mirror_n",
    "kind":   "simple_mirror",
    "device": "sg13_hv_nmos",
    "w":      1.0,
    "l":      1.0,
}


def make(**changes):
    return Spec(**{**BASE, **changes})


def refused(field, **changes):
    with pytest.raises(SpecError) as caught:
        make(**changes)
    assert caught.value.field == field
    return caught.value


# -- constants ---------------------------------------------------------

def test_constants():
    assert KIT == "ihp-sg13g2"
    assert KINDS == ("simple_mirror", "cascode_mirror", "diff_pair",
                     "unit_array", "guard_ring")
    assert DEVICES == ("sg13_hv_nmos", "sg13_hv_pmos", "rppd", "rsil")
    assert set(MATCHED_KINDS) == {"simple_mirror", "cascode_mirror", "diff_pair"}
    assert "D" not in LETTERS
    assert len(LETTERS) == 25 and LETTERS[:3] == "ABC"


def test_defaults_and_field_order():
    spec = make()
    names = [field.name for field in dataclasses.fields(Spec)]
    assert names == ["name", "kind", "device", "w", "l", "fingers", "ratio",
                     "pattern", "dummies", "ring", "kit"]
    assert spec.fingers == 1
    assert spec.ratio == (1, 1)
    assert spec.pattern == "common_centroid"
    assert spec.dummies == 1
    assert spec.ring is False
    assert spec.kit == KIT


def test_frozen():
    spec = make()
    with pytest.raises(dataclasses.FrozenInstanceError):
        spec.w = 2.0


# -- error message -----------------------------------------------------

def test_message_names_field_value_and_rule():
    error = refused("l", l=0.445)
    text = str(error)
    assert text.startswith("l = 0.445")
    assert "0.45 um" in text and "sg13_hv_nmos" in text
    assert error.value == 0.445
    assert error.rule in text
    assert isinstance(error, ValueError)


def test_long_value_cut_short():
    row = "D " + "A B B A " * 1000 + "D"
    text = str(refused("pattern", pattern=row, ratio=(1, 2)))
    assert text.startswith("pattern = 'D A B B A")
    assert f"... ({len(repr(row))} characters): " in text
    assert len(text) < 250


def test_error_attributes():
    error = SpecError("dummies", 0, "dummies under 1 for a matched kind")
    assert (error.field, error.value, error.rule) == (
        "dummies", 0, "dummies under 1 for a matched kind")
    assert str(error) == "dummies = 0: dummies under 1 for a matched kind"


# -- kit, kind and device ----------------------------------------------

def test_kit_refused():
    refused("kit", kit="nokit")
    refused("kit", kit=None)


@pytest.mark.parametrize("kind", ["current_mirror", "", None, "Simple_mirror"])
def test_unknown_kind(kind):
    refused("kind", kind=kind)


@pytest.mark.parametrize("device", ["sg13_lv_nmos", "nmos", "", None])
def test_unknown_device(device):
    refused("device", device=device)


@pytest.mark.parametrize("kind", ["simple_mirror", "cascode_mirror", "diff_pair",
                                  "guard_ring"])
def test_rppd_refused_outside_unit_array(kind):
    refused("device", kind=kind, device="rppd", w=1.0, l=1.0)


@pytest.mark.parametrize("kind", KINDS)
@pytest.mark.parametrize("device", ["sg13_hv_nmos", "sg13_hv_pmos"])
def test_mos_taken_by_every_kind(kind, device):
    assert make(kind=kind, device=device, w=2.0).device == device


def test_rppd_unit_array():
    assert make(kind="unit_array", device="rppd", ratio=(1, 4)).device == "rppd"


# -- name --------------------------------------------------------------

@pytest.mark.parametrize("name", ["", "Mirror", "1mirror", "_mirror", "mirror-n",
                                  "mirror n", "mirror\n", None, 5])
def test_bad_name(name):
    refused("name", name=name)


def test_name_length():
    assert make(name="m" * 60).name == "m" * 60
    refused("name", name="m" * 61)


# -- w and l on the grid -----------------------------------------------

@pytest.mark.parametrize("field", ["w", "l"])
@pytest.mark.parametrize("value", [0, 0.0, -1.0, -0.45, 0.4525, 1.002, 1.0004,
                                   "1.0", None, True, math.nan, math.inf, [1.0]])
def test_bad_dimension(field, value):
    refused(field, **{field: value})


def test_on_grid_values_kept():
    spec = make(w=0.445, l=2, fingers=2)
    assert spec.w == 0.445 and spec.l == 2.0
    assert isinstance(spec.l, float)
    assert (spec.w_nm, spec.l_nm) == (445, 2000)


# -- length limits -----------------------------------------------------

def test_nmos_length_limit():
    refused("l", device="sg13_hv_nmos", l=0.445)
    assert make(device="sg13_hv_nmos", l=0.45).l == 0.45


def test_pmos_length_limit():
    refused("l", device="sg13_hv_pmos", l=0.395)
    assert make(device="sg13_hv_pmos", l=0.40).l == 0.40


def test_length_limit_follows_device():
    assert make(device="sg13_hv_pmos", l=0.4).l == 0.4
    refused("l", device="sg13_hv_nmos", l=0.4)


# -- finger width ------------------------------------------------------

@pytest.mark.parametrize("device", ["sg13_hv_nmos", "sg13_hv_pmos"])
def test_activ_width_limit(device):
    assert "minimum width" in refused("w", device=device, w=0.145).rule
    assert "row generator" in refused("w", device=device, w=0.15).rule


@pytest.mark.parametrize("device", ["sg13_hv_nmos", "sg13_hv_pmos"])
def test_narrow_finger_step(device):
    assert "multiple of 10 nm" in refused("w", device=device, w=0.295).rule
    assert "multiple of 10 nm" in refused("w", device=device, w=0.155).rule
    assert "row generator" in refused("w", device=device, w=0.29).rule
    assert make(device=device, w=0.3, fingers=2).w == 0.3
    assert make(device=device, w=0.305, fingers=2).w == 0.305


@pytest.mark.parametrize("device", ["sg13_hv_nmos", "sg13_hv_pmos"])
@pytest.mark.parametrize("kind", ["unit_array", "simple_mirror", "diff_pair"])
def test_narrow_finger_is_refused_until_drawn(device, kind):
    error = refused("w", device=device, kind=kind, w=0.29, ratio=(1,) if kind == "unit_array" else (1, 1))
    assert "0.29" in str(error) and "0.3 um" in error.rule and "row generator" in error.rule


# -- rppd sizes --------------------------------------------------------

def rppd(**changes):
    return make(**{"kind": "unit_array", "device": "rppd", "ratio": (1,), **changes})


def test_rppd_width_limit():
    with pytest.raises(SpecError) as caught:
        rppd(w=0.495)
    assert caught.value.field == "w"
    assert rppd(w=0.5).w == 0.5


def test_rppd_length_limit():
    with pytest.raises(SpecError) as caught:
        rppd(l=0.495)
    assert caught.value.field == "l"
    assert rppd(l=0.5).l == 0.5



# -- fingers -----------------------------------------------------------

@pytest.mark.parametrize("fingers", [0, -1, True, 1.0, "2", None])
def test_bad_fingers(fingers):
    refused("fingers", fingers=fingers)


@pytest.mark.parametrize("fingers", [1, 4])
def test_good_fingers(fingers):
    assert make(fingers=fingers).fingers == fingers


# -- ratio -------------------------------------------------------------

@pytest.mark.parametrize("ratio", [(1, 0), (0, 1), (1, -1), (), (1.0, 1),
                                   (True, 1), "1,1", None, (1,) * 26])
def test_bad_ratio(ratio):
    refused("ratio", ratio=ratio, kind="unit_array", dummies=1)


def test_list_ratio_becomes_tuple():
    spec = make(ratio=[1, 4])
    assert spec.ratio == (1, 4)
    assert isinstance(spec.ratio, tuple)
    hash(spec)


@pytest.mark.parametrize("kind", MATCHED_KINDS)
def test_matched_kinds_need_two_devices(kind):
    refused("ratio", kind=kind, ratio=(1,))


def test_diff_pair_ratio():
    refused("ratio", kind="diff_pair", ratio=(1, 2))
    refused("ratio", kind="diff_pair", ratio=(2, 1))
    refused("ratio", kind="diff_pair", ratio=(1, 1, 1))
    assert make(kind="diff_pair", ratio=(2, 2)).ratio == (2, 2)


def test_single_group_array():
    spec = make(kind="unit_array", ratio=(1,), dummies=0)
    assert spec.ratio == (1,)
    assert not spec.matched


# -- dummies -----------------------------------------------------------

def test_dummies_for_matched_kinds():
    error = refused("dummies", kind="simple_mirror", dummies=0)
    assert "dummies under 1 for a matched kind" in str(error)
    assert make(kind="simple_mirror", dummies=1).dummies == 1


def test_multi_group_array_is_matched():
    refused("dummies", kind="unit_array", ratio=(1, 4), dummies=0)
    assert make(kind="unit_array", ratio=(1, 4), dummies=1).matched


@pytest.mark.parametrize("dummies", [-1, True, 1.0, "1", None])
def test_bad_dummies(dummies):
    refused("dummies", kind="unit_array", ratio=(1,), dummies=dummies)


# -- pattern -----------------------------------------------------------

@pytest.mark.parametrize("pattern", ["common_centroid", "interdigitated"])
def test_named_patterns(pattern):
    assert make(pattern=pattern).pattern == pattern


def test_explicit_row_accepted():
    assert make(pattern="D A B B A D").pattern == "D A B B A D"
    assert make(ratio=(1, 2), pattern="D B A B B A B D").ratio == (1, 2)
    assert make(pattern="D A B B A A B B A D", fingers=4).ratio == (1, 1)
    assert make(pattern="D D A B B A D D", dummies=2).dummies == 2


@pytest.mark.parametrize("pattern, ratio", [
    ("D A A B B D",     (1, 1)),
    ("D B B A A D",     (1, 1)),
    ("D A B A B D",     (1, 1)),
    ("D A B B B A D",   (1, 1)),
    ("D A A B B A A D", (1, 1)),
    ("D A B B A D",     (1, 2)),
    ("D A B B A D",     (2, 2, 2)),
    ("D A C C A D",     (1, 1)),
    ("D A B D",         (1, 1)),
    ("A B B A",         (1, 1)),
    ("D A B B A",       (1, 1)),
    ("D D D D",         (1, 1)),
    ("d a b b a d",     (1, 1)),
    ("DABBAD",          (1, 1)),
    ("",                (1, 1)),
    ("mirrored",        (1, 1)),
])
def test_explicit_row_refused(pattern, ratio):
    refused("pattern", pattern=pattern, ratio=ratio, kind="unit_array")


def test_explicit_row_counts_follow_ratio():
    error = refused("pattern", pattern="D A B B B A D")
    assert "ratio" in error.rule


def test_explicit_row_needs_all_end_dummies():
    refused("pattern", pattern="D A B B A D", dummies=2)
    refused("pattern", pattern="D D A B B A D", dummies=2)
    refused("pattern", pattern="D A B B A D D", dummies=2)


@pytest.mark.parametrize("pattern", [None, 5, ("D", "A", "B", "B", "A", "D")])
def test_pattern_not_text(pattern):
    refused("pattern", pattern=pattern)


# -- ring --------------------------------------------------------------

@pytest.mark.parametrize("ring", [1, 0, "yes", None])
def test_bad_ring(ring):
    refused("ring", ring=ring)


def test_ring_flag():
    assert make(ring=True).ring is True


# -- from_dict ---------------------------------------------------------

def test_from_dict():
    table = {**BASE, "ratio": [1, 4], "pattern": "common_centroid", "ring": True}
    spec = Spec.from_dict(table)
    assert spec == make(ratio=(1, 4), ring=True)


def test_from_dict_unknown_key():
    with pytest.raises(SpecError) as caught:
        Spec.from_dict({**BASE, "colour": "red"})
    assert caught.value.field == "colour"
    assert "colour" in str(caught.value)


def test_from_dict_missing_key():
    table = dict(BASE)
    del table["l"]
    with pytest.raises(SpecError) as caught:
        Spec.from_dict(table)
    assert caught.value.field == "l"


@pytest.mark.parametrize("table", [None, "name = 'x'", [("name", "x")]])
def test_from_dict_not_a_table(table):
    with pytest.raises(SpecError):
        Spec.from_dict(table)


def test_from_dict_checks_values():
    with pytest.raises(SpecError) as caught:
        Spec.from_dict({**BASE, "kit": "nokit"})
    assert caught.value.field == "kit"


# -- split units ---------------------------------------------------------

@pytest.mark.parametrize("changes, split, unit", [
    (dict(ratio=(1, 4), fingers=2),                    1, (1000, 1000, 2)),
    (dict(ratio=(1, 2), fingers=1),                    1, (1000, 1000, 1)),
    (dict(ratio=(1, 1), fingers=2),                    2, (1000, 1000, 1)),
    (dict(ratio=(1, 3), fingers=3, w=3.0),             2, (1500, 1000, 3)),
    (dict(ratio=(1, 1, 1), fingers=4),                 2, (1000, 1000, 2)),
    (dict(ratio=(1, 1), pattern="interdigitated"),     1, (1000, 1000, 1)),
    (dict(ratio=(1, 1), pattern="D A B B A D", fingers=2), 2, (1000, 1000, 1)),
    (dict(ratio=(1, 1), pattern="D A B B A A B B A D", fingers=4), 4, (1000, 1000, 1)),
])
def test_drawn_unit_keeps_the_device_size(changes, split, unit):
    spec = make(**changes)
    assert spec.split == split
    assert spec.drawn_unit() == unit
    w_nm, l_nm, fingers = unit
    assert split * w_nm * fingers == spec.w_nm * spec.fingers


def test_half_finger_width_at_the_generator_limit():
    assert make(ratio=(1, 1), fingers=1, w=0.6).drawn_unit() == (300, 1000, 1)
    error = refused("w", ratio=(1, 1), fingers=1, w=0.59)
    assert "0.3 um" in error.rule and "fingers in multiples of 2" in error.rule
    assert "interdigitated" in error.rule
    refused("w", ratio=(1, 1), fingers=1, w=0.605)


def test_half_rppd_length_at_the_kit_limit():
    spec = make(kind="unit_array", device="rppd", ratio=(1, 1), l=1.0)
    assert spec.drawn_unit() == (1000, 500, 1)
    error = refused("l", kind="unit_array", device="rppd", ratio=(1, 1), l=0.99)
    assert "0.5 um" in error.rule and "l of at least 1 um" in error.rule
    refused("l", kind="unit_array", device="rppd", ratio=(1, 3), l=1.005)


def test_one_odd_count_is_never_split():
    assert make(kind="unit_array", device="rppd", ratio=(1, 8), l=0.5).drawn_unit() \
        == (1000, 500, 1)
    assert make(ratio=(3, 4), fingers=1, w=0.3).split == 1


def test_unknown_pattern_lists_the_pattern_names():
    error = refused("pattern", pattern="spiral")
    assert "common_centroid" in error.rule and "interdigitated" in error.rule


# -- upper bounds --------------------------------------------------------

def single(**changes):
    return make(**{"kind": "unit_array", "ratio": (1,), "dummies": 0, **changes})


def test_bound_values():
    assert MAX_EXTENT_NM == 1_000_000
    assert MAX_VIEW_DEVICES == 400
    assert VIEW_LIMIT_BYTES == 51_200


@pytest.mark.parametrize("field", ["w", "l"])
@pytest.mark.parametrize("device", ["rppd", "rsil"])
def test_resistor_dimension_bound(field, device):
    assert single(device=device, **{field: 1000}).l > 0
    error = refused(field, device=device, kind="unit_array", ratio=(1,), dummies=0,
                    **{field: 1000.005})
    assert "1000.005" in str(error) and "1000 um" in error.rule


@pytest.mark.parametrize("value", [1e6, 1e308])
def test_far_past_the_bound(value):
    assert "1000 um" in refused("w", w=value).rule
    assert "1000 um" in refused("l", l=value).rule


def test_finger_width_bound():
    assert single(w=1000).w == 1000
    refused("w", kind="unit_array", ratio=(1,), dummies=0, w=1000.005)


def test_two_rows_of_a_cascode_mirror():
    assert make(kind="cascode_mirror", fingers=2, w=500).w == 500
    error = refused("w", kind="cascode_mirror", fingers=2, w=500.005)
    assert "2 stacked rows" in error.rule and "1000.01 um" in error.rule


# One finger at l spans l + 2 Cnt.f + 2 Cnt.a + 2 Cnt.c, that is l + 0.68 um.
def test_one_finger_bound():
    assert single(l=999.32).l == 999.32
    error = refused("l", kind="unit_array", ratio=(1,), dummies=0, l=999.325)
    assert "one finger" in error.rule


# A unit of n fingers at l 1 um spans 1.38 n + 0.30 um: 999.42 um at 724.
def test_fingers_bound():
    assert single(fingers=724).fingers == 724
    error = refused("fingers", kind="unit_array", ratio=(1,), dummies=0, fingers=725)
    assert "1000.8 um" in error.rule


# Units of 2 fingers at l 1 um are 3.06 um long and 0.21 um apart, so n of
# them span 3.27 n - 0.21 um: 997.14 um at 305 and 1000.41 um at 306.
def test_row_length_bound():
    assert single(fingers=2, ratio=(305,)).ratio == (305,)
    error = refused("ratio", kind="unit_array", dummies=0, fingers=2, ratio=(306,))
    assert "306 units" in error.rule and "1000.41 um" in error.rule


def test_dummies_count_toward_the_row():
    assert single(fingers=2, ratio=(1,), dummies=152).dummies == 152
    error = refused("dummies", kind="unit_array", fingers=2, ratio=(1,), dummies=153)
    assert "306 dummies" in error.rule


# Each unit of an explicit row is one share of the device, so fingers
# are given as twice the row's units to keep 2 drawn fingers a unit.
def test_explicit_row_counts_toward_the_row():
    row = " ".join(["D"] + ["A", "B", "B", "A"] * 75 + ["D"])
    assert make(fingers=300, pattern=row).unit_length_nm() == 3060
    longer = " ".join(["D"] + ["A", "B", "B", "A"] * 76 + ["D"])
    assert "306 units" in refused("pattern", fingers=304, pattern=longer).rule


def test_long_ratio_of_the_grid_mirror():
    error = refused("ratio", w=2.0, l=1.0, fingers=2, ratio=(1, 500))
    assert str(error).startswith("ratio = (1, 500): a row of 503 units")
    assert "1000 um" in error.rule


def test_view_device_bound():
    assert single(l=0.45, ratio=(400,)).view_devices() == 400
    error = refused("ratio", kind="unit_array", dummies=0, l=0.45, ratio=(401,))
    assert "401 devices" in error.rule and "400" in error.rule


def test_cascode_mirror_writes_two_devices_a_unit():
    assert make(kind="cascode_mirror", fingers=2, l=0.45, ratio=(100, 100)).view_devices() == 400
    error = refused("ratio", kind="cascode_mirror", fingers=2, l=0.45, ratio=(100, 101))
    assert "402 devices" in error.rule


# Long names, 25 groups and wide fingers make the longest device lines.
@pytest.mark.parametrize("changes", [
    dict(kind="cascode_mirror", device="sg13_hv_pmos", ratio=(8,) * 25, w=499.995, l=3.905),
    dict(kind="unit_array", ratio=(16,) * 25, w=999.995, l=0.455),
    dict(kind="unit_array", device="rsil", ratio=(16,) * 25, w=0.505, l=999.995),
], ids=["cascode", "array", "rsil"])
def test_view_at_the_device_bound_is_under_the_view_limit(tmp_path, changes):
    spec = make(**{"name": "v" * 60, "fingers": 1, "dummies": 1, **changes})
    assert spec.view_devices() == MAX_VIEW_DEVICES
    for path in write_views(spec, tmp_path):
        assert path.stat().st_size < VIEW_LIMIT_BYTES, f"{path.name} is {path.stat().st_size} bytes"
    lines = (tmp_path / f"{spec.name}.spice").read_text().splitlines()
    assert max(len(line) for line in lines if line.startswith("X")) < 100


# The row length is a lower bound of the drawn cell. If it were not, a spec
# inside the bound could still draw a cell past it.
@pytest.mark.parametrize("case", [case for case in load_cases(ROOT / "tests" / "cases")
                                  if case.kind != "guard_ring"], ids=lambda case: case.name)
def test_row_length_under_the_drawn_width(case, built):
    layout = kdb.Layout()
    layout.read(str(built("gds", f"{case.name}.gds")))
    drawn_nm = round(layout.cell(case.name).dbbox().width() * 1000)
    assert case.row_length_nm() <= drawn_nm
