# ----------------------------------------------------------------------
# tests/test_mismatch.py  mirror mismatch equation against Monte Carlo
# ----------------------------------------------------------------------

import math

import numpy as np
import pytest

from rebar.bias import mismatch, ngspice
from rebar.bias.characterise import load_table
from rebar.bias.core import NMOS, PMOS, Fet
from rebar.bias.mismatch import (
    MismatchError,
    Outcome,
    chain_sigma,
    coefficients,
    failures,
    pair_sigma,
    read_ratios,
)
from rebar.bias.model import Mos

LIBRARY = """* mismatch parameters of a made-up kit
.param sg13g2_hv_nmos_delvto_mm  = 0.01
.param sg13g2_hv_nmos_factuo_mm  = 0.02
.param sg13g2_hv_nmos_dw_mm      = 5n
.param sg13g2_hv_nmos_dl_mm      = 4e-9
.param sg13g2_hv_nmos_spare      = sg13g2_hv_nmos_dl_mm * 2
"""

FACTUO = ".param sg13g2_hv_nmos_factuo_mm  = 0.02"


def library(tmp_path, text=LIBRARY):
    path = tmp_path / "mismatch.lib"
    path.write_text(text)
    return path


# ----------------------------------------------------------------------
# Coefficient reader
# ----------------------------------------------------------------------

@pytest.mark.parametrize("device", [NMOS, PMOS])
def test_kit_coefficients_are_read(device):
    found = coefficients(device)
    assert all(math.isfinite(value) and value > 0
               for value in (found.delvto, found.factuo, found.dw, found.dl))


def test_library_values_and_suffixes_are_read(tmp_path):
    found = coefficients(NMOS, library(tmp_path))
    assert (found.delvto, found.factuo) == (0.01, 0.02)
    assert found.dw == pytest.approx(5e-9) and found.dl == pytest.approx(4e-9)


@pytest.mark.parametrize("line", [
    ".param sg13g2_hv_nmos_factuo_mm  = 0.0x2",
    ".param sg13g2_hv_nmos_factuo_mm  = -0.02",
    ".param sg13g2_hv_nmos_factuo_mm  = 0",
    ".param sg13g2_hv_nmos_factuo_mm  0.02",
    ".param sg13g2_hv_nmos_factuo_mm  = 0.02 0.03",
])
def test_garbled_parameter_fails_naming_it(tmp_path, line):
    path = library(tmp_path, LIBRARY.replace(FACTUO, line))
    with pytest.raises(MismatchError, match="sg13g2_hv_nmos_factuo_mm is garbled"):
        coefficients(NMOS, path)


def test_missing_parameter_fails_naming_it(tmp_path):
    path = library(tmp_path, LIBRARY.replace(FACTUO, ""))
    with pytest.raises(MismatchError, match="sg13g2_hv_nmos_factuo_mm is missing"):
        coefficients(NMOS, path)


def test_parameter_set_twice_fails(tmp_path):
    path = library(tmp_path, LIBRARY + FACTUO + "\n")
    with pytest.raises(MismatchError, match="sg13g2_hv_nmos_factuo_mm is set on lines 3, 7"):
        coefficients(NMOS, path)


def test_missing_library_fails(tmp_path, monkeypatch):
    with pytest.raises(MismatchError, match="no such mismatch library"):
        coefficients(NMOS, tmp_path / "none.lib")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(MismatchError, match="no such mismatch library"):
        coefficients(NMOS)


def test_unknown_device_fails():
    with pytest.raises(MismatchError, match="nokit_nmos: no mismatch parameters"):
        coefficients("nokit_nmos")


# ----------------------------------------------------------------------
# Equation
# ----------------------------------------------------------------------

def test_pair_sigma_against_hand_calculation(tmp_path):
    # unit of two 5 um fingers at l 1 um, so W = 10 um, WL = 10 um^2, at IC 0.75
    model = Mos(vt=0.5, beta_sq=1e-4, n=1.25, temp_c=27)
    current = 0.75 * model.ispec_sq * 10
    # UT = 25.8649 mV at 27 C, gm/ID = 1 / (1.25 UT (0.5 + sqrt(0.25 + 0.75))) = 20.6199 / V
    vt = (20.6199 * 0.01) ** 2 / 10
    beta = 0.02 ** 2 / 10
    width = (5e-9 / 10e-6) ** 2
    length = (4e-9 / 1e-6) ** 2
    hand = math.sqrt((1 / 1 + 1 / 2) * (vt + beta + width + length))
    assert hand == pytest.approx(0.080387, rel=1e-4)

    found = pair_sigma(NMOS, Fet(5.0, 1.0, 2), 1, 2, current, model, library(tmp_path))
    assert found == pytest.approx(hand, rel=1e-5)


@pytest.mark.parametrize("sides", [(1, 4), (4, 1)])
def test_pair_sigma_in_either_order(tmp_path, sides):
    model = Mos(vt=0.5, beta_sq=1e-4, n=1.25, temp_c=27)
    kit = library(tmp_path)
    single = pair_sigma(NMOS, Fet(5.0, 1.0, 2), 1, 1, 1e-6, model, kit)
    found = pair_sigma(NMOS, Fet(5.0, 1.0, 2), *sides, 1e-6, model, kit)
    assert found == pytest.approx(single * math.sqrt(1.25 / 2))


def test_four_times_the_fingers_leaves_the_length_term(tmp_path):
    model = Mos(vt=0.5, beta_sq=1e-4, n=1.25, temp_c=27)
    kit = library(tmp_path)
    small = mismatch.pair_terms(NMOS, Fet(5.0, 1.0, 2), 1, 1, 1e-6, model, kit)
    large = mismatch.pair_terms(NMOS, Fet(5.0, 1.0, 8), 1, 1, 4e-6, model, kit)
    assert large["vt"] == pytest.approx(small["vt"] / 4)
    assert large["beta"] == pytest.approx(small["beta"] / 4)
    assert large["w"] == pytest.approx(small["w"] / 16)
    assert large["l"] == pytest.approx(small["l"])


@pytest.mark.parametrize("sides, current", [((0, 1), 1e-6), ((1, 0), 1e-6), ((1, 1), 0.0)])
def test_empty_side_or_no_current_fails(tmp_path, sides, current):
    model = Mos(vt=0.5, beta_sq=1e-4, n=1.25, temp_c=27)
    with pytest.raises(MismatchError):
        pair_sigma(NMOS, Fet(5.0, 1.0, 2), *sides, current, model, library(tmp_path))


@pytest.mark.parametrize("pairs", [[0.003, 0.004], [0.004, 0.003]])
def test_chain_variances_add_in_either_order(pairs):
    assert chain_sigma(pairs) == pytest.approx(0.005)


@pytest.mark.parametrize("pairs", [[], [0.003, -0.004], [0.003, float("nan")], [0.003, "0.004"]])
def test_empty_or_garbled_chain_fails(pairs):
    with pytest.raises(MismatchError):
        chain_sigma(pairs)


# ----------------------------------------------------------------------
# Comparison
# ----------------------------------------------------------------------

@pytest.mark.parametrize("measured, missed", [
    (1.1499, False), (1.1501, True), (0.8501, False), (0.8499, True),
])
def test_fifteen_percent_just_inside_and_just_past(measured, missed):
    assert bool(failures([Outcome("M3", 1.0, measured)])) == missed


@pytest.mark.parametrize("order", [1, -1])
def test_every_miss_is_named_in_either_order(order):
    outcomes = [Outcome("inside", 0.010, 0.011), Outcome("past", 0.010, 0.012)][::order]
    found = failures(outcomes)
    assert len(found) == 1 and found[0].startswith("past:")


# ----------------------------------------------------------------------
# Ratio file
# ----------------------------------------------------------------------

RATIOS = " sample_index    ratio\n 0.0  1.01\n 1.0  0.99\n 2.0  1.00\n"


@pytest.mark.parametrize("text, message", [
    (RATIOS.replace("0.99", "0.9x9"), "ratios.dat:3 is garbled"),
    (RATIOS.replace(" 1.0  0.99", " 1.0"), "ratios.dat:3 is not sample 1"),
    (RATIOS.replace(" 1.0  0.99", " 4.0  0.99"), "ratios.dat:3 is not sample 1"),
    (RATIOS.replace("0.99", "-0.99"), "ratios.dat:3 is not sample 1"),
    (RATIOS.replace("ratio\n", "iout\n"), "header"),
    ("", "header"),
    (RATIOS.rsplit(" 2.0", 1)[0], "holds 2 samples of 3"),
])
def test_garbled_ratio_file_fails_naming_the_deck(tmp_path, text, message):
    path = tmp_path / "ratios.dat"
    path.write_text(text)
    with pytest.raises(MismatchError, match=f"mismatch M3: .*{message}"):
        read_ratios(path, "mismatch M3", 3)


def test_missing_ratio_file_fails_naming_the_deck(tmp_path):
    with pytest.raises(MismatchError, match="mismatch M3: wrote no ratios.dat"):
        read_ratios(tmp_path / "ratios.dat", "mismatch M3", 3)


def test_ratio_file_is_read(tmp_path):
    path = tmp_path / "ratios.dat"
    path.write_text(RATIOS)
    assert list(read_ratios(path, "mismatch M3", 3)) == [1.01, 0.99, 1.00]


# ----------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------

def test_every_unit_is_its_own_instance():
    bench = mismatch.Bench("M3", PMOS, Fet(8.02, 2.0, 3), 10e-6, n_in=2, n_out=3)
    deck = mismatch.mirror_deck(bench, samples=5)
    instances = [line for line in deck.splitlines() if line.startswith("xm")]
    assert [line.split()[0] for line in instances] == \
        ["xmin_1", "xmin_2", "xmout_1", "xmout_2", "xmout_3"]
    assert all("w=24.0600u l=2.0000u ng=3" in line for line in instances)
    assert "iin d 0 2e-05" in deck and "i(vsense) / 3e-05" in deck
    assert deck.splitlines()[0] == "* mismatch M3 sg13_hv_pmos 2:3 at tt 27 C"


def test_missing_deck_template_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(mismatch, "DECKS", tmp_path)
    with pytest.raises(MismatchError, match="no such deck template"):
        mismatch.mirror_deck(mismatch.benches()[0])


def test_failing_deck_is_named(tmp_path):
    with pytest.raises(ngspice.SimError, match="mismatch M3 sg13_hv_pmos 1:1 at nokit 27 C"):
        mismatch.monte_carlo(mismatch.benches()[:1], tmp_path, samples=3, process="nokit")


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(ngspice.SimError, match="not on PATH"):
        mismatch.monte_carlo(mismatch.benches()[:1], tmp_path, samples=3)


# ----------------------------------------------------------------------
# Monte Carlo against the equation
# ----------------------------------------------------------------------

@pytest.fixture(scope="module")
def sized(tmp_path_factory):
    """M3 and M1 of the sizing, 300 samples each at the fixed seed."""
    benches = mismatch.benches()[:2]
    assert [bench.name for bench in benches] == ["M3", "M1"]
    ratios = mismatch.monte_carlo(benches, tmp_path_factory.mktemp("mismatch"))
    table = load_table()
    return {bench.name: (found, mismatch.predicted(bench, table))
            for bench, found in zip(benches, ratios)}


@pytest.mark.parametrize("name", ["M3", "M1"])
def test_monte_carlo_within_fifteen_percent(sized, name):
    ratios, predicted = sized[name]
    outcome = Outcome(name, predicted, mismatch.relative_sigma(ratios))
    assert failures([outcome]) == []


@pytest.mark.parametrize("name", ["M3", "M1"])
def test_every_sample_is_drawn_anew(sized, name):
    ratios, _ = sized[name]
    assert len(ratios) == 300 and len(np.unique(ratios)) == 300


@pytest.mark.parametrize("name", ["M3", "M1"])
def test_mirror_has_no_offset(sized, name):
    # the mean of 300 samples lies within four of its standard errors of one
    ratios, _ = sized[name]
    assert abs(np.mean(ratios) - 1) < 4 * np.std(ratios, ddof=1) / math.sqrt(len(ratios))


def test_same_seed_repeats_and_another_differs(sized, tmp_path):
    first = mismatch.benches()[:1]
    again = mismatch.monte_carlo(first, tmp_path / "again", samples=5)[0]
    other = mismatch.monte_carlo(first, tmp_path / "other", samples=5, seed=2)[0]
    assert list(again) == list(sized["M3"][0][:5])
    assert not np.any(other == again)
