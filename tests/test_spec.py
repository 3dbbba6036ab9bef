# ----------------------------------------------------------------------
# tests/test_spec.py  spec validation limits and errors
# ----------------------------------------------------------------------

import dataclasses
import math

import pytest

from rebar.spec import (
    DEVICES,
    KINDS,
    KIT,
    LETTERS,
    MATCHED_KINDS,
    Spec,
    SpecError,
)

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
