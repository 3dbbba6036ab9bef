# ----------------------------------------------------------------------
# tests/test_pattern.py  placement rows, centroids and end dummies
# ----------------------------------------------------------------------

from fractions import Fraction

import pytest

from rebar.pattern import (
    centroids_coincide,
    check_row,
    common_centroid,
    interdigitated,
    placement,
    unit_counts,
)
from rebar.spec import LETTERS, Spec, SpecError

RATIOS = [(1, 1), (1, 2), (1, 4), (2, 2), (1, 2, 2), (3, 5), (1, 3), (1, 8), (3, 4), (1, 1, 1)]


def row(text):
    return tuple(text.split())


def mean_positions(units):
    """Centroid of each device by plain averaging, apart from the code under test."""
    positions = {}
    for position, letter in enumerate(units):
        if letter != "D":
            positions.setdefault(letter, []).append(position)
    return {letter: Fraction(sum(found), len(found)) for letter, found in positions.items()}


# -- common centroid ---------------------------------------------------

@pytest.mark.parametrize("dummies", [1, 2])
@pytest.mark.parametrize("ratio", RATIOS)
def test_common_centroid_rows(ratio, dummies):
    units = common_centroid(ratio, dummies)

    assert centroids_coincide(units)
    check_row(units, dummies)

    means = mean_positions(units)
    assert len(set(means.values())) == 1
    assert set(means) == set(LETTERS[:len(ratio)])

    assert units[:dummies] == ("D",) * dummies
    assert units[-dummies:] == ("D",) * dummies
    assert units[dummies] != "D" and units[-dummies - 1] != "D"
    assert units == units[::-1]

    # every device split in two only when two or more counts are odd
    scale = 2 if sum(count % 2 for count in ratio) >= 2 else 1
    counts = unit_counts(units)
    assert counts == {LETTERS[k]: scale * count for k, count in enumerate(ratio)}


@pytest.mark.parametrize("ratio, text", [
    ((1, 1), "D A B B A D"),
    ((1, 2), "D B A B D"),
    ((2, 1), "D A B A D"),
    ((1, 4), "D B B A B B D"),
    ((4, 1), "D A A B A A D"),
    ((2, 2), "D A B B A D"),
    ((1, 3), "D B A B B B B A B D"),
    ((1, 2, 2), "D B C A C B D"),
])
def test_common_centroid_exact(ratio, text):
    assert common_centroid(ratio, 1) == row(text)


def test_common_centroid_two_dummies():
    assert common_centroid((1, 1), 2) == row("D D A B B A D D")


def test_common_centroid_single_group():
    assert common_centroid((1,), 1) == row("D A D")
    assert common_centroid((3,), 2) == row("D D A A A D D")
    assert common_centroid((2,), 0) == row("A A")


def test_common_centroid_list_ratio():
    assert common_centroid([1, 2], 1) == row("D B A B D")


@pytest.mark.parametrize("ratio", [(1, 0), (), (1.5, 1), None, "1 1"])
def test_common_centroid_bad_ratio(ratio):
    with pytest.raises(SpecError) as caught:
        common_centroid(ratio, 1)
    assert caught.value.field == "ratio"


@pytest.mark.parametrize("dummies", [-1, 1.0, None, True])
def test_common_centroid_bad_dummies(dummies):
    with pytest.raises(SpecError) as caught:
        common_centroid((1, 1), dummies)
    assert caught.value.field == "dummies"


# -- interdigitated ----------------------------------------------------

def test_interdigitated_pair():
    assert interdigitated((1, 1), 1) == row("D A B D")


def test_interdigitated_weighting_both_orders():
    assert interdigitated((1, 2), 1) == row("D B A B D")
    assert interdigitated((2, 1), 1) == row("D A B A D")


@pytest.mark.parametrize("ratio", RATIOS)
def test_interdigitated_counts(ratio):
    units = interdigitated(ratio, 2)
    assert units[:2] == ("D", "D") and units[-2:] == ("D", "D")
    assert unit_counts(units) == {LETTERS[k]: count for k, count in enumerate(ratio)}


def test_interdigitated_bad_input():
    with pytest.raises(SpecError):
        interdigitated((0, 1), 1)
    with pytest.raises(SpecError):
        interdigitated((1, 1), -1)


# -- check_row ---------------------------------------------------------

def test_check_row_accepts():
    check_row("D A B B A D", 1)
    check_row(row("D D A B B A D D"), 2)
    check_row("A B B A", 0)


@pytest.mark.parametrize("text", ["A B B A D", "D A B B A", "A B B A"])
def test_check_row_device_at_an_end(text):
    with pytest.raises(SpecError) as caught:
        check_row(text, 1)
    assert caught.value.field == "pattern"


def test_check_row_too_few_end_dummies():
    with pytest.raises(SpecError):
        check_row("D A B B A D", 2)
    with pytest.raises(SpecError):
        check_row("D D A B B A D", 2)


@pytest.mark.parametrize("text", ["D A A B B D", "D B B A A D", "D A B D",
                                  "D A B B D A D"])
def test_check_row_asymmetric(text):
    with pytest.raises(SpecError) as caught:
        check_row(text, 1)
    assert "centroid" in caught.value.rule


@pytest.mark.parametrize("units", ["", "D D D", "D a B D", "D AB D", None, 5,
                                   ("D", 1, "D")])
def test_check_row_garbled(units):
    with pytest.raises(SpecError):
        check_row(units, 1)


# -- centroids ---------------------------------------------------------

def test_centroids_both_orders():
    assert centroids_coincide("A B") is False
    assert centroids_coincide("B A") is False
    assert centroids_coincide("B A A B") is True
    assert centroids_coincide("A B B A") is True


def test_centroids_one_unit_moved():
    assert centroids_coincide("D A B B A D")
    assert not centroids_coincide("D A B B D A")


def test_centroids_three_devices():
    assert centroids_coincide("C B A B C C B A B C")
    assert not centroids_coincide("C B A B C C B A C B")


def test_centroids_need_units():
    assert centroids_coincide("D A D") is True
    assert centroids_coincide("D D") is False


# -- unit counts -------------------------------------------------------

def test_unit_counts():
    assert unit_counts("D B A B B A B D") == {"A": 2, "B": 4}
    assert unit_counts(row("D C A D")) == {"A": 1, "C": 1}
    assert unit_counts("D D") == {}


@pytest.mark.parametrize("units", ["", "D x D", None])
def test_unit_counts_garbled(units):
    with pytest.raises(SpecError):
        unit_counts(units)


# -- placement ---------------------------------------------------------

def spec(**changes):
    fields = {"name": "pair", "kind": "simple_mirror", "device": "sg13_hv_nmos",
              "w": 1.0, "l": 1.0, **changes}
    return Spec(**fields)


def test_placement_named():
    assert placement(spec(ratio=(1, 2))) == row("D B A B D")
    assert placement(spec(pattern="interdigitated")) == row("D A B D")


def test_placement_explicit():
    assert placement(spec(pattern="D A B B A D")) == row("D A B B A D")


def test_placement_core_pair():
    units = placement(spec(kind="unit_array", ratio=(1, 4)))
    assert units == row("D B B A B B D")


def test_placement_needs_spec():
    with pytest.raises(SpecError):
        placement({"pattern": "D A B B A D"})
