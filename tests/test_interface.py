# ----------------------------------------------------------------------
# tests/test_interface.py  beta R^2 iref of the dc bench against the table
# ----------------------------------------------------------------------

import json
import re

import pytest

from rebar.bias import benches, interface
from rebar.bias.characterise import FIT_IC, load_table
from rebar.bias.core import from_sizes
from rebar.bias.corners import main_corners
from rebar.bias.sizing import CASES, SIZES, resistance

FIGURES = ["iref_ua", benches.PRODUCT]


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    folder = tmp_path_factory.mktemp("interface")
    corners = {corner.name: corner for corner in main_corners()}
    found = {name: benches.run("dc", corners[name], folder / name, FIGURES)
             for name in ("tt", "hot")}
    for run in found.values():
        run["over_tt"] = interface.bench_ratio(run[benches.PRODUCT],
                                               found["tt"][benches.PRODUCT])
    return found


@pytest.fixture(scope="module")
def hand(runs):
    corners = {corner.name: corner for corner in main_corners()}
    core = from_sizes(json.loads(SIZES.read_text())["core"])
    return interface.hand_ratio(load_table(), core, corners["hot"], corners["tt"],
                                runs["hot"]["iref_ua"], runs["tt"]["iref_ua"])


# ----------------------------------------------------------------------
# Bench against the table
# ----------------------------------------------------------------------

def test_typical_corner_equals_the_record(runs):
    assert runs["tt"]["over_tt"] == 1
    assert runs["tt"][benches.PRODUCT] == pytest.approx(interface.read(), rel=1e-5)


def test_bench_prints_the_product_as_it_is():
    deck = benches.XSCHEM.joinpath("bench_dc.spice").read_text()
    assert re.findall(r"^print (beta_r2\w*)$", deck, re.M) == [benches.PRODUCT]
    assert not re.search(rf"^let {benches.PRODUCT} = .*/", deck, re.M)


@pytest.mark.xfail(strict=True, reason="listed in signoff/pending as rebar:test:interface:hot_drift")
def test_hot_drift_agrees_with_the_table(runs, hand):
    interface.compare(runs["hot"]["over_tt"], hand)


def test_drift_twice_as_large_is_caught(runs, hand):
    doubled = 1 + 2 * (runs["hot"]["over_tt"] - 1)
    with pytest.raises(interface.InterfaceError, match="apart"):
        interface.compare(doubled, hand)


def test_r_in_place_of_r_squared_is_caught(runs, hand):
    corners = {corner.name: corner for corner in main_corners()}
    core = from_sizes(json.loads(SIZES.read_text())["core"])
    table = load_table()
    ratio = (resistance(table, core.resistor, "typ", corners["hot"].temp)
             / resistance(table, core.resistor, "typ", corners["tt"].temp))
    with pytest.raises(interface.InterfaceError, match="apart"):
        interface.compare(runs["hot"]["over_tt"] / ratio, hand)


def test_inverted_figure_is_caught(runs, hand):
    with pytest.raises(interface.InterfaceError, match="apart"):
        interface.compare(1 / runs["hot"]["over_tt"], hand)


# ----------------------------------------------------------------------
# Comparison limits and inputs
# ----------------------------------------------------------------------

@pytest.mark.parametrize("bench", [1.0 + interface.TOLERANCE * 0.99,
                                   1.0 - interface.TOLERANCE * 0.99])
def test_inside_the_tolerance_passes(bench):
    interface.compare(bench, 1.0)


@pytest.mark.parametrize("bench", [1.0 + interface.TOLERANCE * 1.01,
                                   1.0 - interface.TOLERANCE * 1.01])
def test_just_past_the_tolerance_fails(bench):
    with pytest.raises(interface.InterfaceError, match="apart"):
        interface.compare(bench, 1.0)


@pytest.mark.parametrize("bench, hand", [(None, 1.0), (1.0, float("nan")), (-1.0, 1.0),
                                         ("1.0", 1.0)])
def test_missing_or_garbled_product_fails(bench, hand):
    with pytest.raises(interface.InterfaceError, match="not a positive number"):
        interface.compare(bench, hand)


@pytest.mark.parametrize("text", ["", "{", '{"beta_r2_iref_raw": -0.1}',
                                  '{"beta_r2_iref_raw": "0.1"}', '{"other": 0.1}'])
def test_garbled_record_fails(tmp_path, text):
    path = tmp_path / "interface.json"
    path.write_text(text)
    with pytest.raises(interface.InterfaceError):
        interface.read(path)


def test_missing_record_fails(tmp_path):
    with pytest.raises(interface.InterfaceError, match="no typical product"):
        interface.read(tmp_path / "interface.json")


@pytest.mark.parametrize("product, typical", [(0.12, 0.0), (None, 0.1), (0.1, float("nan")),
                                               (-0.1, 0.1), ("0.1", 0.1)])
def test_missing_or_garbled_bench_product_fails(product, typical):
    with pytest.raises(interface.InterfaceError):
        interface.bench_ratio(product, typical)


def test_bench_ratio_is_over_tt():
    assert interface.bench_ratio(0.0952, 0.1) == pytest.approx(0.952)
    assert interface.bench_ratio(0.1, 0.0952) == pytest.approx(1 / 0.952)


def test_monitor_card_is_replaced_once(tmp_path):
    core = json.loads(SIZES.read_text())["core"]
    card = benches.monitor_param(core)
    assert card in benches.XSCHEM.joinpath("bench_dc.spice").read_text()
    moved = dict(core, ic1=2 * core["ic1"])
    deck = benches.deck("dc", main_corners()[0], monitor=benches.monitor_param(moved))
    assert card not in deck and deck.count(".param mon_w=") == 1
    assert f"mon_lo_per_iref={FIT_IC[0] / moved['ic1']:.6g}" in deck
    with pytest.raises(benches.BenchError, match="0 monitor lines"):
        benches.deck("ac", main_corners()[0], monitor=card)


def test_bias_cells_written_from_the_cases_equal_the_committed_ones(tmp_path):
    cells = benches.cells_from(CASES.read_text(), tmp_path / "cells")
    written = sorted(path.name for path in cells.glob("bias_*.spice"))
    assert written and written == sorted(path.name for path in benches.CELLS.glob("bias_*.spice"))
    for name in written + ["rebar_bias.spice"]:
        assert (cells / name).read_text() == (benches.CELLS / name).read_text(), name


@pytest.mark.parametrize("cases", ["", "[[case]\n", '[[case]]\nname = "bias_x"\nkind = "nokind"\n'])
def test_missing_or_garbled_cases_fail(tmp_path, cases):
    with pytest.raises(benches.BenchError, match="cannot be written"):
        benches.cells_from(cases, tmp_path / "cells")


def test_bench_without_a_cell_include_fails(tmp_path):
    bench = tmp_path / "bench_dc.spice"
    bench.write_text(benches.XSCHEM.joinpath("bench_dc.spice").read_text()
                     .replace(".include ../cells/rebar_bias.spice", ""))
    with pytest.raises(benches.BenchError, match="0 cell include lines"):
        benches.deck("dc", main_corners()[0], bench)
