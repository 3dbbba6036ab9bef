# ----------------------------------------------------------------------
# tests/test_interface.py  beta R^2 iref of the dc bench against the table
# ----------------------------------------------------------------------

import json

import pytest

from rebar.bias import benches, interface
from rebar.bias.characterise import load_table
from rebar.bias.core import from_sizes
from rebar.bias.corners import main_corners
from rebar.bias.sizing import SIZES, resistance

FIGURES = ["iref_ua", "beta_r2_iref", "beta_r2_iref_raw"]


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    folder = tmp_path_factory.mktemp("interface")
    corners = {corner.name: corner for corner in main_corners()}
    return {name: benches.run("dc", corners[name], folder / name, FIGURES)
            for name in ("tt", "hot")}


@pytest.fixture(scope="module")
def hand(runs):
    corners = {corner.name: corner for corner in main_corners()}
    core = from_sizes(json.loads(SIZES.read_text())["core"])
    return interface.hand_ratio(load_table(), core, corners["hot"], corners["tt"],
                                runs["hot"]["iref_ua"], runs["tt"]["iref_ua"])


# ----------------------------------------------------------------------
# Bench against the table
# ----------------------------------------------------------------------

def test_typical_corner_reads_one(runs):
    assert runs["tt"]["beta_r2_iref"] == pytest.approx(1, abs=1e-5)
    assert runs["tt"]["beta_r2_iref_raw"] == pytest.approx(interface.read(), rel=1e-5)


@pytest.mark.xfail(strict=True, reason="listed in signoff/pending as rebar:test:interface:hot_drift")
def test_hot_drift_agrees_with_the_table(runs, hand):
    interface.compare(runs["hot"]["beta_r2_iref"], hand)


def test_drift_twice_as_large_is_caught(runs, hand):
    doubled = 1 + 2 * (runs["hot"]["beta_r2_iref"] - 1)
    with pytest.raises(interface.InterfaceError, match="apart"):
        interface.compare(doubled, hand)


def test_r_in_place_of_r_squared_is_caught(runs, hand):
    corners = {corner.name: corner for corner in main_corners()}
    core = from_sizes(json.loads(SIZES.read_text())["core"])
    table = load_table()
    ratio = (resistance(table, core.resistor, "typ", corners["hot"].temp)
             / resistance(table, core.resistor, "typ", corners["tt"].temp))
    with pytest.raises(interface.InterfaceError, match="apart"):
        interface.compare(runs["hot"]["beta_r2_iref"] / ratio, hand)


def test_inverted_figure_is_caught(runs, hand):
    with pytest.raises(interface.InterfaceError, match="apart"):
        interface.compare(1 / runs["hot"]["beta_r2_iref"], hand)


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


def test_bench_without_a_cell_include_fails(tmp_path):
    bench = tmp_path / "bench_dc.spice"
    bench.write_text(benches.XSCHEM.joinpath("bench_dc.spice").read_text()
                     .replace(".include ../cells/rebar_bias.spice", ""))
    with pytest.raises(benches.BenchError, match="0 cell include lines"):
        benches.deck("dc", main_corners()[0], bench)
