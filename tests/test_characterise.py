# ----------------------------------------------------------------------
# tests/test_characterise.py  device figures for the bias sizing
# ----------------------------------------------------------------------

import copy
import json
import math
import os
import re
import shutil
from pathlib import Path

import numpy as np
import pytest

from rebar.bias import characterise as ch
from rebar.bias.ngspice import SimError, run

MODELS       = (Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech"
                / "ngspice" / "models")
RESISTOR_LIB = MODELS / "resistors_mod.lib"
CORNER_RES   = MODELS / "cornerRES.lib"
MOS_CARDS    = MODELS / "sg13g2_moshv_parm.lib"
EPSILON_0    = 8.8541878128e-12

COLD, ROOM, HOT = ch.Point("tt", -40), ch.Point("tt", 27), ch.Point("tt", 125)
NMOS, PMOS = "sg13_hv_nmos", "sg13_hv_pmos"


# ----------------------------------------------------------------------
# Real decks, run once
# ----------------------------------------------------------------------

@pytest.fixture(scope="session")
def fresh(tmp_path_factory):
    """Typical corner at three temperatures, both devices at L 2 and 4 um."""
    runs = tmp_path_factory.mktemp("characterise")
    sections = [ch.Point("typ", temp) for temp in (-40, 27, 125)]
    table = ch.characterise(runs, points=[COLD, ROOM, HOT], lengths=(2, 4), sections=sections)
    return runs, table


def record(fresh, device, point, length):
    runs, _ = fresh
    return ch.mos_figures(device, point, length, ch.mos_folder(runs, device, point, length))


def entry(fresh, device, point, length):
    return fresh[1]["mos"][device][point.key]["l_um"][f"{length:g}"]


def body(fresh, kind, key, width):
    return fresh[1][kind][key]["w_um"][f"{width:g}"]


def simulate(tmp_path, name, deck, figures):
    return run(deck, tmp_path / name, figures)


def op_deck(device, w, l, vgs, vds):
    """Two copies of one device at one bias, ac on the gate of xg and on the drain of xd."""
    sign = ch.DEVICES[device]
    return f"""* op {device} W {w} um L {l} um
.lib cornerMOShv.lib mos_tt
.temp 27
.options reltol=1e-6 abstol=1e-16
xg dg gg sg 0 {device} w={w}u l={l}u ng=1
vdg dg 0 dc {sign * vds} ac 0
vgg gg 0 dc {sign * vgs} ac 1
vsg sg 0 0
xd dd gd sd 0 {device} w={w}u l={l}u ng=1
vdd dd 0 dc {sign * vds} ac 1
vgd gd 0 dc {sign * vgs} ac 0
vsd sd 0 0
.control
set num_threads=1
set numdgt=12
op
let id = {sign} * i(vsg)
print id
ac lin 1 1 1
let gm = mag(i(vsg))
let gds = mag(i(vsd))
print gm
print gds
.endc
.end
"""


def ac_deck(device, w, l, vgs):
    """cgg in saturation on xg and cdb of the off device xd, by 1 MHz ac sources."""
    sign = ch.DEVICES[device]
    return f"""* ac {device} W {w} um L {l} um
.lib cornerMOShv.lib mos_tt
.temp 27
.options reltol=1e-6 abstol=1e-16
xg dg gg 0 0 {device} w={w}u l={l}u ng=1
vdg dg 0 dc {sign * 1.2}
vgg gg 0 dc {sign * vgs} ac 1
xd dd 0 0 bd {device} w={w}u l={l}u ng=1
vdd dd 0 dc {sign * 1.0} ac 1
vbd bd 0 0
.control
set num_threads=1
set numdgt=12
op
let id = {-sign} * i(vdg)
let cjd = @n.xd.n{device}[cjd]
print id
print cjd
ac lin 1 1e6 1e6
let cgg = imag(-i(vgg)) / (2 * pi * 1e6)
let cdb = imag(i(vbd)) / (2 * pi * 1e6)
print cgg
print cdb
.endc
.end
"""


def card_parameter(model, name):
    """Leading number of a PSP parameter, which the tt section scales by 1."""
    text = MOS_CARDS.read_text()
    card = re.search(rf"^\.model {model} .*?(?=^\.model|\Z)", text, re.M | re.S)
    assert card, f"{MOS_CARDS} has no .model {model}"
    value = re.search(rf"\b{name}\s*=\s*'?\s*([-+0-9.eE]+)", card.group(0))
    assert value, f"{model} in {MOS_CARDS} has no {name}"
    return float(value.group(1))


def model_parameter(model, name):
    text = RESISTOR_LIB.read_text()
    card = re.search(rf"^\.model {model} .*?(?=^\.ends)", text, re.M | re.S)
    assert card, f"{RESISTOR_LIB} has no .model {model}"
    value = re.search(rf"^\+{name}=(\S+)", card.group(0), re.M)
    assert value, f"{model} in {RESISTOR_LIB} has no {name}"
    return float(value.group(1))


def subcircuit_parameter(subcircuit, name):
    """Text of one parameter line of a subcircuit in resistors_mod.lib."""
    text = RESISTOR_LIB.read_text()
    found = re.search(rf"^\.subckt {subcircuit} .*?^\.ends {subcircuit}\b", text, re.M | re.S)
    assert found, f"{RESISTOR_LIB} has no .subckt {subcircuit}"
    value = re.search(rf"^\+{name}=(\S+)", found.group(0), re.M)
    assert value, f"{subcircuit} in {RESISTOR_LIB} has no {name}"
    return value.group(1)


def section_parameter(section, name):
    text = CORNER_RES.read_text()
    found = re.search(rf"^\.LIB {section}\s.*?^\.ENDL {section}\b", text, re.M | re.S)
    assert found, f"{CORNER_RES} has no section {section}"
    value = re.search(rf"^\s*\.param\s+{name}\s*=\s*(\S+)", found.group(0), re.M)
    assert value, f"{section} in {CORNER_RES} has no {name}"
    return float(value.group(1))


# ----------------------------------------------------------------------
# Comparisons with a second simulation or a hand calculation
# ----------------------------------------------------------------------

def test_square_law_predicts_another_aspect(fresh, tmp_path):
    # W/L 10 here, against the W/L 5 device that was fitted
    figures = record(fresh, NMOS, ROOM, 2)
    vgs = sum(figures.vgs_fit) / 2
    predicted = figures.beta_sq / 2 * 10 * (vgs - figures.vt) ** 2
    measured = simulate(tmp_path, "law", op_deck(NMOS, 20, 2, vgs, ch.VDS_FIT), ["id"])["id"]
    assert abs(measured / predicted - 1) < 0.03, (vgs, predicted, measured)


@pytest.mark.parametrize("device", [NMOS, PMOS])
def test_slope_factor_against_one_decade(fresh, tmp_path, device):
    figures = record(fresh, device, ROOM, 2)
    span = figures.n * ROOM.ut * math.log(10)
    currents = [simulate(tmp_path, f"decade{side}",
                         op_deck(device, 10, 2, figures.vgs_peak + side * span / 2, ch.VDS_FIT),
                         ["id"])["id"] for side in (-1, 1)]
    assert 8 < currents[1] / currents[0] < 12, currents
    swing = span / (ROOM.ut * math.log(currents[1] / currents[0]))
    assert abs(swing / figures.n - 1) < 0.05, (swing, figures.n)


def test_gm_over_id_against_small_signal(fresh, tmp_path):
    figures = record(fresh, NMOS, ROOM, 2)
    runs, _ = fresh
    vgs, current = ch.read_sweep(ch.mos_folder(runs, NMOS, ROOM, 2) / "saturation.dat", "sweep")
    ispec = figures.ispec_sq * ch.ASPECT
    gate = ch.at_inversion(current, vgs, ispec, [10])["10"]
    result = simulate(tmp_path, "gm", op_deck(NMOS, 10, 2, gate, ch.VDS_FIT), ["id", "gm"])
    assert abs(result["id"] / (10 * ispec) - 1) < 1e-3, result
    assert abs(result["gm"] / result["id"] / figures.gm_id["10"] - 1) < 0.01, result


@pytest.mark.parametrize("device", [NMOS, PMOS])
def test_early_voltage_against_small_signal(fresh, tmp_path, device):
    figures = record(fresh, device, ROOM, 4)
    result = simulate(tmp_path, "early", op_deck(device, 20, 4, figures.vgs_early, ch.VDS_EARLY),
                      ["id", "gds"])
    assert abs(result["id"] / (result["gds"] * 4) / figures.va_per_um - 1) < 0.01, result


def test_specific_current_by_hand(fresh):
    # UT at 125 C is 8.617e-5 V/K times 398.15 K, or 34.31 mV.
    figures = entry(fresh, NMOS, HOT, 2)
    by_hand = 2 * figures["n"] ** 2 * figures["beta_sq"] * 0.03431 ** 2
    assert abs(figures["ispec_sq"] / by_hand - 1) < 1e-3


@pytest.mark.parametrize("kind, width, voltage", [("rppd", 2, 0.01), ("rsil", 2, 0.001),
                                                  ("rsil", 0.5, 0.001)])
def test_resistor_fit_predicts_another_length(fresh, tmp_path, kind, width, voltage):
    figures = body(fresh, kind, "typ_27", width)
    deck = f"""* {kind} body of {width:g} by 7 um
.lib cornerRES.lib res_typ
.temp 27
.options reltol=1e-6 abstol=1e-16
xr1 a 0 0 {kind} w={width:g}u l=7u b=0
v1 a 0 {voltage}
.control
set num_threads=1
set numdgt=12
op
let r = -{voltage} / i(v1)
print r
.endc
.end
"""
    measured = simulate(tmp_path, kind, deck, ["r"])["r"]
    predicted = figures["rsh"] * 7 / width + 2 * figures["rhead"]
    assert abs(measured / predicted - 1) < 0.01, (measured, predicted)


@pytest.mark.parametrize("kind, rsh, rzspec, widening", [
    ("rppd", 260.0, 35e-6, 0.012),
    ("rsil", 7.0, 4.5e-6, 0.02),
])
def test_resistor_figures_by_hand(fresh, kind, rsh, rzspec, widening):
    # cornerRES.lib res_typ gives rsh, and resistors_mod.lib widens the body
    # twice (weff in the subcircuit and xw in the model) and gives rzspec / w
    # for each head.
    figures = body(fresh, kind, "typ_27", 2)
    assert abs(figures["rsh"] / (rsh * 2 / (2 + widening)) - 1) < 1e-3, figures
    assert abs(figures["rhead"] / (rzspec / 2e-6) - 1) < 1e-3, figures
    assert figures["rhead_w"] == pytest.approx(2 * figures["rhead"])


def test_rsil_at_the_core_width_by_hand(fresh):
    # The body of subckt rsil is drawn w wide, and NR1 takes W = weff of the
    # subckt, which rmod_rsil widens again by its xw. Its rsh is rsh_rsil of
    # section res_typ, and rc = rz = rzspec / w is each head (postsim = 0).
    # tc1 and tc1rc do not enter at 27 C, the model's tnom.
    width = 0.5
    weff = re.fullmatch(r"w\+([0-9.eE+-]+)", subcircuit_parameter("rsil", "weff"))
    assert weff, subcircuit_parameter("rsil", "weff")
    widening = float(weff.group(1)) * 1e6 + model_parameter("rmod_rsil", "xw")
    rsh = section_parameter("res_typ", "rsh_rsil")
    rhead = float(subcircuit_parameter("rsil", "rzspec")) / (width * 1e-6)

    figures = body(fresh, "rsil", "typ_27", width)
    assert abs(figures["rsh"] / (rsh * width / (width + widening)) - 1) < 1e-3, figures
    assert abs(figures["rhead"] / rhead - 1) < 1e-3, (figures, rhead)
    assert figures["rhead_w"] == pytest.approx(width * figures["rhead"])


@pytest.mark.parametrize("device", [NMOS, PMOS])
def test_beta_falls_with_temperature(fresh, device):
    betas = [entry(fresh, device, point, 2)["beta_sq"] for point in (COLD, ROOM, HOT)]
    assert betas[0] > betas[1] > betas[2], betas


@pytest.mark.parametrize("kind, model", [("rppd", "res_rppd"), ("rsil", "rmod_rsil")])
def test_sheet_resistance_follows_tc1(fresh, kind, model):
    # tc1 of res_rppd is +170e-6 and of rmod_rsil +3100e-6, so both rise when hot.
    tc1 = model_parameter(model, "tc1")
    for width in ch.RES_WIDTHS[kind]:
        hot, room = (body(fresh, kind, key, width)["rsh"] for key in ("typ_125", "typ_27"))
        change = hot - room
        assert math.copysign(1, change) == math.copysign(1, tc1), (width, change, tc1)


@pytest.mark.parametrize("device", [NMOS, PMOS])
def test_capacitances_against_a_wider_device(fresh, tmp_path, device):
    # W 20 um L 2 um, so W/L 10 for cgg and twice the width for cdb
    figures = record(fresh, device, ROOM, 2)
    table = entry(fresh, device, ROOM, 2)
    result = simulate(tmp_path, "ac", ac_deck(device, 20, 2, figures.vgs_cgg),
                      ["id", "cjd", "cgg", "cdb"])
    assert abs(result["id"] / (10 * figures.ispec_sq * 10) - 1) < 0.02, result
    assert abs(result["cgg"] / (table["cgg_per_um2"] * 40) - 1) < 0.1, result
    assert abs(result["cdb"] / (2 * table["cdb_per_um"] * 10) - 1) < 0.1, result
    assert abs(result["cjd"] / result["cdb"] - 1) < 0.05, result


@pytest.mark.parametrize("device", [NMOS, PMOS])
def test_gate_capacitance_by_hand(fresh, device):
    # toxo and lov of sg13g2_hv_*_psp in sg13g2_moshv_parm.lib, epsroxo 3.9
    model = f"sg13g2_{device.removeprefix('sg13_')}_psp"
    cox = 3.9 * EPSILON_0 / card_parameter(model, "toxo") * 1e-12
    overlap = card_parameter(model, "lov") * 1e6
    by_hand = cox * (2 / 3 * 10 * 2 + 2 * overlap * 10)
    ratio = entry(fresh, device, ROOM, 2)["cgg_per_um2"] * 20 / by_hand
    assert 1 / 1.5 < ratio < 1.5, (ratio, by_hand)


def test_committed_table_matches_these_decks(fresh):
    committed = ch.load_table()
    table = fresh[1]
    subset = {"mos": {device: {point: {"l_um": {length: committed["mos"][device][point]["l_um"][length]
                                                for length in lengths["l_um"]}}
                               for point, lengths in points.items()}
                      for device, points in table["mos"].items()}}
    for kind in ch.RESISTORS:
        subset[kind] = {point: committed[kind][point] for point in table[kind]}
    assert ch.compare({group: table[group] for group in subset}, subset) == []


# ----------------------------------------------------------------------
# Failing decks
# ----------------------------------------------------------------------

def test_wrong_library_section_names_the_deck(tmp_path):
    with pytest.raises(SimError, match="mos sg13_hv_nmos nokit_27 L 2 um: ngspice exited"):
        ch.characterise(tmp_path, devices=(NMOS,), lengths=(2,), points=[ch.Point("nokit", 27)],
                        kinds=())


def edited_decks(tmp_path, monkeypatch, name, old, new):
    folder = tmp_path / "decks"
    shutil.copytree(ch.DECKS, folder)
    text = (folder / name).read_text()
    assert old in text
    (folder / name).write_text(text.replace(old, new))
    monkeypatch.setattr(ch, "DECKS", folder)


def test_resistor_deck_that_prints_nothing_names_the_deck(tmp_path, monkeypatch):
    edited_decks(tmp_path, monkeypatch, "resistor.sp", "print r", "")
    with pytest.raises(SimError, match="resistor rppd typ_27 W 2 um L 5 um: printed no value for r"):
        ch.characterise(tmp_path / "runs", devices=(), kinds=("rppd",),
                        sections=[ch.Point("typ", 27)])


def test_mos_deck_that_writes_no_sweep_names_the_deck(tmp_path, monkeypatch):
    edited_decks(tmp_path, monkeypatch, "mos.sp", "wrdata early.dat i(vs)", "")
    with pytest.raises(ch.CharacteriseError, match="mos sg13_hv_pmos tt_27 L 1 um: wrote no early.dat"):
        ch.characterise(tmp_path / "runs", devices=(PMOS,), lengths=(1,), points=[ROOM], kinds=())


def test_caps_deck_that_fails_names_the_deck(tmp_path, monkeypatch):
    edited_decks(tmp_path, monkeypatch, "caps.sp", ".lib cornerMOShv.lib mos_{process}", "")
    with pytest.raises(SimError, match="caps sg13_hv_nmos tt_27 L 2 um: ngspice"):
        ch.characterise(tmp_path / "runs", devices=(NMOS,), lengths=(2,), points=[ROOM], kinds=())


def test_caps_deck_that_prints_no_capacitance_names_the_deck(tmp_path, monkeypatch):
    edited_decks(tmp_path, monkeypatch, "caps.sp", "print cdb", "")
    with pytest.raises(SimError, match="caps sg13_hv_pmos tt_27 L 2 um: printed no value for cdb"):
        ch.characterise(tmp_path / "runs", devices=(PMOS,), lengths=(2,), points=[ROOM], kinds=())


def test_capacitances_per_area_and_width():
    found = ch.capacitances("deck", 2, {"cgg": 60e-15, "cdb": 3e-15})
    assert found == pytest.approx({"cgg_per_um2": 3e-15, "cdb_per_um": 0.3e-15}, rel=1e-9, abs=0)


@pytest.mark.parametrize("name", ["cgg", "cdb"])
@pytest.mark.parametrize("value, fails", [(1e-30, False), (0.0, True), (-1e-30, True),
                                          (float("nan"), True)])
def test_capacitance_must_be_positive(name, value, fails):
    printed = {"cgg": 60e-15, "cdb": 3e-15, name: value}
    if fails:
        with pytest.raises(ch.CharacteriseError, match=f"deck: {name} is .* not positive"):
            ch.capacitances("deck", 2, printed)
    else:
        assert ch.capacitances("deck", 2, printed)


def sweep_file(path, rows):
    lines = [" v-sweep i(vs)"] + [f" {vgs:.8e} {current:.8e}" for vgs, current in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


def full_sweep():
    vgs = np.linspace(0, ch.VGS_STOP, round(ch.VGS_STOP / ch.VGS_STEP) + 1)
    return list(zip(vgs, 1e-12 + vgs ** 2))


def test_sweep_file_reads_whole(tmp_path):
    vgs, current = ch.read_sweep(sweep_file(tmp_path / "s.dat", full_sweep()), "deck")
    assert len(vgs) == len(current) == 1651


def test_short_sweep_file_fails(tmp_path):
    with pytest.raises(ch.CharacteriseError, match="deck: s.dat holds 1650 points of 1651"):
        ch.read_sweep(sweep_file(tmp_path / "s.dat", full_sweep()[:-1]), "deck")


def test_garbled_sweep_file_fails(tmp_path):
    path = sweep_file(tmp_path / "s.dat", full_sweep())
    path.write_text(path.read_text().replace("e-12", "e-1x", 1))
    with pytest.raises(ch.CharacteriseError, match="deck: s.dat:2 is garbled"):
        ch.read_sweep(path, "deck")


def test_missing_sweep_file_fails(tmp_path):
    with pytest.raises(ch.CharacteriseError, match="deck: wrote no s.dat"):
        ch.read_sweep(tmp_path / "s.dat", "deck")


# ----------------------------------------------------------------------
# Helpers on synthetic data
# ----------------------------------------------------------------------

@pytest.mark.parametrize("where", [3, 16])
def test_peak_early_and_late(where):
    values = np.zeros(20)
    values[where] = 2.0
    values[19 - where] = 1.0
    assert ch.peak(values) == where


@pytest.mark.parametrize("where", [0, 19])
def test_peak_at_an_end_fails(where):
    values = np.arange(20.0) if where == 19 else -np.arange(20.0)
    with pytest.raises(ch.CharacteriseError, match="peak is not resolved"):
        ch.peak(values)


def test_slope_factor_of_an_exponential_with_a_floor():
    # A leakage floor at low VGS and a square-law bend at high VGS leave one
    # peak of gm/ID, just under 1 / (n UT) of the exponential.
    ut, n = 0.025, 1.4
    vgs = np.linspace(0, 1.5, 1501)
    current = 1e-13 + 1e-15 * np.exp(vgs / (n * ut)) / (1 + np.exp((vgs - 0.6) / (2 * n * ut)))
    found, gate = ch.slope_factor(vgs, current, ut)
    assert n < found < 1.02 * n
    assert 0.1 < gate < 0.6


def square_law(vt=0.6, beta=1e-4, aspect=5):
    vgs = np.arange(0, 3.3 + 1e-9, 0.002)
    return vgs, 1e-15 * (1 + vgs) + beta / 2 * aspect * np.clip(vgs - vt, 0, None) ** 2


def test_fit_recovers_a_square_law():
    vgs, current = square_law()
    law = ch.fit_square_law(vgs, current, 5, 1.4, 0.025)
    assert law.vt == pytest.approx(0.6, rel=1e-6)
    assert law.beta_sq == pytest.approx(1e-4, rel=1e-6)
    ispec = 2 * 1.4 ** 2 * 1e-4 * 0.025 ** 2 * 5
    for gate, level in zip((law.vgs_low, law.vgs_high), ch.FIT_IC):
        assert gate == pytest.approx(0.6 + math.sqrt(2 * level * ispec / (1e-4 * 5)), abs=0.002)


def test_fit_fails_on_a_sweep_that_stays_below_the_range():
    vgs, current = square_law()
    with pytest.raises(ch.CharacteriseError, match="0 points lie between"):
        ch.fit_square_law(vgs, np.minimum(current, 1e-7), 5, 1.4, 0.025)


def test_range_takes_points_just_inside_its_limits():
    current = np.geomspace(1e-6, 1e-4, 21)
    low, high = current[5], current[12]
    assert list(ch.pick_range(current, low * (1 - 1e-9), high * (1 + 1e-9))) == list(range(5, 13))


def test_range_drops_points_just_past_its_limits():
    current = np.geomspace(1e-6, 1e-4, 21)
    low, high = current[5], current[12]
    assert list(ch.pick_range(current, low * (1 + 1e-9), high * (1 - 1e-9))) == list(range(6, 12))


def test_range_with_no_point_fails():
    current = np.geomspace(1e-6, 1e-4, 21)
    with pytest.raises(ch.CharacteriseError, match="0 points lie between"):
        ch.pick_range(current, current[5] * 1.01, current[6] * 0.99)


def test_values_at_inversion_are_linear_in_log_ic():
    current = np.geomspace(1e-9, 1e-3, 61)
    values = np.log(current)
    found = ch.at_inversion(current, values, 1e-6, [0.1, 3, 100])
    for level, value in zip((0.1, 3, 100), found.values()):
        assert value == pytest.approx(math.log(level * 1e-6), rel=1e-9)
    with pytest.raises(ch.CharacteriseError, match="does not reach IC = 2000"):
        ch.at_inversion(current, values, 1e-6, [2000])


def test_early_voltage_of_a_lambda_model():
    # ID = I (1 + VDS / VA) gives ID / gds = VA + VDS, here 20 + 1.2 V over 2 um.
    vgs, current = square_law()
    low, middle, high = (current * (1 + vds / 20) for vds in (1.19, 1.2, 1.21))
    ispec = 2 * 1.4 ** 2 * 1e-4 * 0.025 ** 2 * 5
    va, gate = ch.early_voltage(vgs, low, middle, high, ispec, 2)
    assert va == pytest.approx(21.2 / 2, rel=1e-6)
    with pytest.raises(ch.CharacteriseError, match="not positive"):
        ch.early_voltage(vgs, high, middle, low, ispec, 2)


def test_resistor_fit_by_hand():
    lengths = (5, 10, 20)
    resistances = [260 * length / 2 + 2 * 17.5 for length in lengths]
    figures = ch.resistor_figures(lengths, resistances, 2)
    assert figures == pytest.approx({"rsh": 260, "rhead": 17.5, "rhead_w": 35})
    with pytest.raises(ch.CharacteriseError, match="straight line"):
        ch.resistor_figures(lengths, [resistances[0], resistances[1] * 1.01, resistances[2]], 2)
    with pytest.raises(ch.CharacteriseError, match="does not rise"):
        ch.resistor_figures(lengths, [400 - 10 * length for length in lengths], 2)
    with pytest.raises(ch.CharacteriseError, match="different lengths"):
        ch.resistor_figures((5, 5), resistances[:2], 2)
    with pytest.raises(ch.CharacteriseError, match="heads come to -1 Ohm, not positive"):
        ch.resistor_figures(lengths, [260 * length / 2 - 1 for length in lengths], 2)


# ----------------------------------------------------------------------
# Table
# ----------------------------------------------------------------------

@pytest.fixture
def committed(tmp_path):
    path = tmp_path / "table.json"
    shutil.copy(ch.DEFAULT, path)
    return path


def test_committed_table_loads():
    table = ch.load_table()
    assert next(iter(table)) == "generated"
    assert "generated by rebar.bias.characterise" in table["generated"]


def test_missing_table_fails(tmp_path):
    with pytest.raises(ch.TableError, match="no such characterisation table"):
        ch.load_table(tmp_path / "table.json")


def test_garbled_table_fails(committed):
    committed.write_text(committed.read_text()[:-20])
    with pytest.raises(ch.TableError, match="garbled JSON"):
        ch.load_table(committed)


@pytest.mark.parametrize("path", [
    ("mos", "sg13_hv_pmos"),
    ("mos", "sg13_hv_nmos", "ss_125"),
    ("mos", "sg13_hv_nmos", "ff_-40", "l_um", "4"),
    ("mos", "sg13_hv_pmos", "tt_27", "l_um", "1", "n"),
    ("mos", "sg13_hv_pmos", "tt_27", "l_um", "1", "gm_id", "0.3"),
    ("mos", "sg13_hv_nmos", "ss_125", "l_um", "4", "cgg_per_um2"),
    ("mos", "sg13_hv_pmos", "ff_-40", "l_um", "1", "cdb_per_um"),
    ("rppd", "bcs_-40"),
    ("rppd", "typ_27", "w_um", "2"),
    ("rsil",),
    ("rsil", "typ_27"),
    ("rsil", "typ_27", "w_um"),
    ("rsil", "typ_27", "w_um", "0.5"),
    ("rsil", "wcs_125", "w_um", "0.5", "rsh"),
    ("rsil", "wcs_125", "w_um", "2", "rhead"),
    ("rsil", "bcs_-40", "w_um", "0.5", "rhead_w"),
])
def test_incomplete_table_fails(committed, path):
    table = json.loads(committed.read_text())
    node = table
    for key in path[:-1]:
        node = node[key]
    del node[path[-1]]
    committed.write_text(json.dumps(table))
    with pytest.raises(ch.TableError, match=re.escape("lacks " + "/".join(path))):
        ch.load_table(committed)


def test_figure_that_is_no_number_fails(committed):
    table = json.loads(committed.read_text())
    table["mos"]["sg13_hv_nmos"]["tt_27"]["l_um"]["2"]["vt"] = "0.62"
    committed.write_text(json.dumps(table))
    with pytest.raises(ch.TableError, match=re.escape("tt_27/l_um/2/vt (not a finite number)")):
        ch.load_table(committed)


GARBLED = ["9.0", None, True, [9.0], {"rhead": 9.0}, 0, 0.0, -9.0, float("nan"), float("inf")]


@pytest.mark.parametrize("value", GARBLED, ids=repr)
@pytest.mark.parametrize("where", [("rsil", "typ_27", "0.5", "rhead"),
                                   ("rsil", "wcs_125", "2", "rsh"),
                                   ("rppd", "typ_27", "2", "rsh")], ids="/".join)
def test_resistor_figure_that_is_no_positive_number_fails(committed, value, where):
    kind, key, width, name = where
    table = json.loads(committed.read_text())
    table[kind][key]["w_um"][width][name] = value
    committed.write_text(json.dumps(table))
    wanted = f"{kind}/{key}/w_um/{width}/{name} (not a finite positive number)"
    with pytest.raises(ch.TableError, match=re.escape(wanted)):
        ch.load_table(committed)
    with pytest.raises(ch.TableError, match=re.escape(wanted)):
        ch.resistor_entry(table, kind, key, float(width))


@pytest.mark.parametrize("kind, key, width, missing", [
    ("rsil", "typ_27", 1, "rsil/typ_27/w_um/1"),
    ("rsil", "typ_33", 0.5, "rsil/typ_33"),
    ("rppd", "typ_27", 0.5, "rppd/typ_27/w_um/0.5"),
    ("rhigh", "typ_27", 0.5, "rhigh"),
])
def test_resistor_entry_of_no_such_width_or_point_fails(kind, key, width, missing):
    with pytest.raises(ch.TableError, match=f"lacks {re.escape(missing)};"):
        ch.resistor_entry(ch.load_table(), kind, key, width)


@pytest.mark.parametrize("widths", [("0.5", "2"), ("2", "0.5")])
def test_resistor_entry_takes_its_own_width_of_unequal_ones(widths):
    figures = {"0.5": {"rsh": 6.7, "rhead": 9.0, "rhead_w": 4.5},
               "2":   {"rsh": 6.9, "rhead": 2.25, "rhead_w": 4.5}}
    table = {"rsil": {"typ_27": {"w_um": {width: figures[width] for width in widths}}}}
    assert ch.resistor_entry(table, "rsil", "typ_27", 0.5) == figures["0.5"]
    assert ch.resistor_entry(table, "rsil", "typ_27", 2.0) == figures["2"]


def test_committed_table_records_the_widths():
    table = ch.load_table()
    assert table["conditions"]["res_widths_um"] == {"rppd": [2], "rsil": [0.5, 2]}
    for kind, widths in ch.RES_WIDTHS.items():
        for key in table[kind]:
            assert list(table[kind][key]["w_um"]) == [f"{width:g}" for width in widths]


@pytest.mark.parametrize("factor, differs", [(1 + 1.5e-6, True), (1 + 0.5e-6, False),
                                             (1 - 1.5e-6, True), (1 - 0.5e-6, False)])
def test_check_holds_the_table_to_the_decks(committed, monkeypatch, capsys, factor, differs):
    fresh = ch.load_table(committed)
    table = copy.deepcopy(fresh)
    table["mos"]["sg13_hv_nmos"]["tt_27"]["l_um"]["2"]["vt"] *= factor
    committed.write_text(json.dumps(table))
    monkeypatch.setattr(ch, "characterise", lambda *args, **kwargs: fresh)
    assert ch.main(["--check", "--table", str(committed)]) == (1 if differs else 0)
    reported = capsys.readouterr().err
    assert ("mos/sg13_hv_nmos/tt_27/l_um/2/vt" in reported) == differs
    assert len(ch.compare(fresh, table)) == (1 if differs else 0)
