# ----------------------------------------------------------------------
# tests/test_pair_law.py  beta fit, law error and THD of the pair
# ----------------------------------------------------------------------

import math
import os
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np
import pytest

from rebar.checks import pair_law
from rebar.checks.pair_law import DATA_FILE, DIFF, RANGE, TOTAL, LawError

ROOT      = Path(__file__).resolve().parents[1]
GRID      = ROOT / "tests" / "cases" / "grid.toml"
LIMITS    = ROOT / "signoff" / "primitives.limits.toml"
DECK      = ROOT / "xschem" / "pair.spice"
PDK_ROOT  = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
SPICEINIT = PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"

BETA  = 400e-6
ISS   = 40e-6
VT    = 0.5
SWEEP = ("-0.3", "0.3", "1m")

# range end A, and a = A sqrt(beta/ISS)
A_NORM     = RANGE
END        = RANGE * math.sqrt(ISS / BETA)
LAW_AT_END = BETA * END * math.sqrt(ISS / BETA - END ** 2 / 4)


def limit(row):
    rows = tomllib.loads(LIMITS.read_text())["spec"]
    return next(entry["max"] for entry in rows if entry["name"] == row)


# ----------------------------------------------------------------------
# Behavioural pairs
# ----------------------------------------------------------------------

def readout(name):
    """Drain rail and the 0 V sources that read ID1 and ID2, as in the bench."""
    return [f"Vdr_{name} dr_{name} 0 3",
            f"Vid1_{name} dr_{name} d1_{name} 0",
            f"Vid2_{name} dr_{name} d2_{name} 0"]


def device_pair(name, beta=BETA, iss=ISS, vt=VT):
    """Two square-law devices, ID = beta/2 (VGS - VT)^2, on an ideal tail."""
    def drain(gate):
        return f"{beta / 2}*pow(max(v({gate}_{name},s_{name})-{vt},0),2)"

    return readout(name) + [
        f"Vcm_{name} cm_{name} 0 1.5",
        f"Eg1_{name} g1_{name} cm_{name} in 0 0.5",
        f"Eg2_{name} g2_{name} cm_{name} in 0 -0.5",
        f"B1_{name} d1_{name} s_{name} I = {drain('g1')}",
        f"B2_{name} d2_{name} s_{name} I = {drain('g2')}",
        f"Iss_{name} s_{name} 0 {iss}",
    ]


def transfer_pair(name, beta=BETA, iss=ISS, square=0.0, cube=0.0):
    """ID1 - ID2 of Eq. 8.6-42 plus square V1^2 + cube V1^3, split about ISS/2."""
    law = f"{beta}*v(in)*sqrt({iss / beta}-v(in)*v(in)/4)"
    extra = f"{square}*v(in)*v(in)+{cube}*v(in)*v(in)*v(in)"
    return readout(name) + [
        f"B1_{name} d1_{name} 0 I = {iss / 2}+0.5*({law}+{extra})",
        f"B2_{name} d2_{name} 0 I = {iss / 2}-0.5*({law}+{extra})",
    ]


def ngspice():
    found = shutil.which("ngspice")
    if found is None:
        pytest.fail("ngspice is not on PATH, so the behavioural pairs cannot be swept")
    return found


def sweep(folder, pairs, limits=SWEEP):
    """Run one deck of the given pairs in folder and return its data file."""
    if not SPICEINIT.is_file():
        pytest.fail(f"the kit's .spiceinit is missing at {SPICEINIT}")
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(SPICEINIT, folder / ".spiceinit")

    vectors, lets = [], []
    for name in pairs:
        one, two = f"i(vid1_{name})", f"i(vid2_{name})"
        lets += [f"let {DIFF}{name} = {one} - {two}", f"let {TOTAL}{name} = {one} + {two}"]
        vectors += [DIFF + name, TOTAL + name]
    lines = ["* behavioural pairs", "V1 in 0 0"]
    for body in pairs.values():
        lines += body
    lines += [".control", "set num_threads=1", "dc V1 " + " ".join(limits), *lets,
              "set wr_singlescale", "set wr_vecnames", "option numdgt=12",
              f"wrdata {DATA_FILE} " + " ".join(vectors), ".endc", ".end"]
    deck = folder / "pairs.spice"
    deck.write_text("\n".join(lines) + "\n")

    env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(PDK_ROOT), OMP_NUM_THREADS="1")
    result = subprocess.run([ngspice(), "-b", deck.name], cwd=folder, env=env,
                            capture_output=True, text=True, timeout=120)
    log = result.stdout + result.stderr
    assert result.returncode == 0, log
    assert not re.search(r"(?m)^\s*(Error|error:)", log), log
    data = folder / DATA_FILE
    assert data.is_file(), log
    return data


def post(capsys, data, *cases):
    """Exit code and {figure: [values]} of the post, run on one data file."""
    argv = ["--data", str(data)] + [word for case in cases for word in ("--case", case)]
    code = pair_law.main(argv)
    out, err = capsys.readouterr()
    values = {}
    for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", out):
        values.setdefault(name, []).append(float(value))
    return code, values, out + err


@pytest.fixture(scope="module")
def ideal(tmp_path_factory):
    """One sweep of a square-law device pair, read back by the post's reader."""
    data = sweep(tmp_path_factory.mktemp("ideal"), {"ideal": device_pair("ideal")})
    return data, pair_law.read_data(data)["ideal"]


# ----------------------------------------------------------------------
# Hand calculation on the ideal pair
# ----------------------------------------------------------------------

def thd_series_pct(a):
    """THD of Eq. 8.6-42 for V1 = A sin(wt), a = A sqrt(beta/ISS), to a^4.

    With x = V1 sqrt(beta/ISS), ID1 - ID2 = sqrt(beta ISS) V1 (1 - x^2/8 - x^4/128 - ...).
    sin^3 = (3 sin - sin 3)/4 and sin^5 = (10 sin - 5 sin 3 + sin 5)/16 give
    H1 = 1 - 3a^2/32 - 5a^4/1024, H3 = a^2/32 + 5a^4/2048 and H5 = a^4/2048.
    """
    first = 1 - 3 * a ** 2 / 32 - 5 * a ** 4 / 1024
    third = a ** 2 / 32 + 5 * a ** 4 / 2048
    fifth = a ** 4 / 2048
    return 100 * math.hypot(third, fifth) / first


def test_tail_current_is_iss(ideal):
    _, transfer = ideal
    assert pair_law.tail_current(transfer) == pytest.approx(ISS, rel=1e-6)


def test_beta_fit_returns_the_device_beta(ideal):
    _, transfer = ideal
    slope = pair_law.fit_slope(transfer.v1, transfer.diff, ISS)
    assert slope == pytest.approx(math.sqrt(BETA * ISS), rel=1e-4)
    assert pair_law.fit_beta(transfer.v1, transfer.diff, ISS) == pytest.approx(BETA, rel=1e-4)


def test_ideal_pair_follows_the_law(ideal):
    _, transfer = ideal
    assert pair_law.law_error_pct(transfer.v1, transfer.diff, BETA, ISS) < 0.005


def test_thd_against_the_series(ideal):
    _, transfer = ideal
    found = pair_law.thd_pct(transfer.v1, transfer.diff, END)
    leading = 100 * END ** 2 * BETA / (32 * ISS)
    assert leading == pytest.approx(100 * A_NORM ** 2 / 32)
    assert found == pytest.approx(thd_series_pct(A_NORM), rel=2e-3)
    assert found == pytest.approx(leading, rel=0.03)


def test_thd_scales_with_the_square_of_the_peak(ideal):
    _, transfer = ideal
    half = pair_law.thd_pct(transfer.v1, transfer.diff, END / 2)
    assert half == pytest.approx(thd_series_pct(A_NORM / 2), rel=5e-3)


def test_post_prints_both_figures_after_the_case(capsys, ideal):
    data, _ = ideal
    code, values, out = post(capsys, data, "ideal")
    assert code == 0, out
    lines = out.splitlines()
    assert lines[0].startswith("ideal: ")
    assert lines[1].startswith("law_err_pct = ") and lines[2].startswith("thd_pct = ")
    assert values["law_err_pct"][0] < 0.005
    assert values["thd_pct"][0] == pytest.approx(thd_series_pct(A_NORM), rel=2e-3)


# ----------------------------------------------------------------------
# Cubic term against the law row's limit
# ----------------------------------------------------------------------

@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("share_pct, passes", [(1.05, False), (0.95, True)])
def test_cubic_term_against_the_limit(tmp_path, capsys, share_pct, passes, sign):
    cube = sign * share_pct / 100 * LAW_AT_END / END ** 3
    data = sweep(tmp_path, {"cubic": transfer_pair("cubic", cube=cube)})
    transfer = pair_law.read_data(data)["cubic"]
    assert pair_law.fit_beta(transfer.v1, transfer.diff, ISS) == pytest.approx(BETA, rel=1e-4)

    code, values, out = post(capsys, data, "cubic")
    assert code == 0, out
    law_err = values["law_err_pct"][0]
    assert law_err == pytest.approx(share_pct, rel=1e-3)
    assert (law_err <= limit("pair_law")) is passes


# ----------------------------------------------------------------------
# Largest deviation on either side
# ----------------------------------------------------------------------

@pytest.mark.parametrize("sign", [1, -1])
def test_largest_side_is_picked(tmp_path, capsys, sign):
    # 0.3 % even and 0.5 % odd at the range end: 0.8 % on one side, 0.2 % on the other
    square = 0.003 * LAW_AT_END / END ** 2
    cube = sign * 0.005 * LAW_AT_END / END ** 3
    data = sweep(tmp_path, {"uneven": transfer_pair("uneven", square=square, cube=cube)})

    transfer = pair_law.read_data(data)["uneven"]
    inside = np.abs(transfer.v1) <= END
    deviation = transfer.diff - pair_law.law(transfer.v1, BETA, ISS)
    high, low = deviation[inside & (transfer.v1 > 0)], deviation[inside & (transfer.v1 < 0)]
    larger, smaller = (high, low) if sign > 0 else (low, high)
    assert np.abs(larger).max() > 3 * np.abs(smaller).max()

    code, values, out = post(capsys, data, "uneven")
    assert code == 0, out
    assert values["law_err_pct"][0] == pytest.approx(0.8, rel=2e-3)


def test_largest_deviation_on_arrays():
    v1 = np.linspace(-2 * END, 2 * END, 801)
    law = pair_law.law(v1, BETA, ISS)
    for sign in (1, -1):
        bump = np.where(sign * v1 > 0, 0.006, 0.002) * LAW_AT_END * (v1 / END) ** 4
        assert pair_law.law_error_pct(v1, law + bump, BETA, ISS) == pytest.approx(0.6, rel=1e-6)


# ----------------------------------------------------------------------
# Data that gives no figure
# ----------------------------------------------------------------------

@pytest.mark.parametrize("limits", [("-0.06", "0.06", "1m"), ("-0.3", "0.06", "1m"), ("-0.06", "0.3", "1m")])
def test_sweep_short_of_the_range_end_fails(tmp_path, capsys, limits):
    assert float(limits[1]) < END or -float(limits[0]) < END
    data = sweep(tmp_path, {"short": transfer_pair("short")}, limits)
    code, values, out = post(capsys, data, "short")
    assert code != 0
    assert "does not reach the range end" in out
    assert "law_err_pct" not in values


def test_coarse_sweep_fails(tmp_path, capsys):
    data = sweep(tmp_path, {"coarse": transfer_pair("coarse")}, ("-0.3", "0.3", "20m"))
    code, _, out = post(capsys, data, "coarse")
    assert code != 0
    assert "swept points lie within the range end" in out


def test_missing_data_file_fails(tmp_path, capsys):
    code, values, out = post(capsys, tmp_path / DATA_FILE, "ideal")
    assert code != 0
    assert "no such data file" in out
    assert not values


def garble(text, how):
    lines = text.splitlines()
    if how == "word":
        words = lines[200].split()
        words[1] = "1.2.3e-05"
        lines[200] = " ".join(words)
    elif how == "short_row":
        lines[300] = " ".join(lines[300].split()[:-1])
    elif how == "truncated":
        lines = lines[:1]
    elif how == "empty":
        lines = []
    elif how == "nan":
        words = lines[250].split()
        words[1] = "nan"
        lines[250] = " ".join(words)
    elif how == "unsorted":
        lines[100], lines[101] = lines[101], lines[100]
    elif how == "renamed":
        lines[0] = lines[0].replace(DIFF + "ideal", DIFF + "other")
    elif how == "tail":
        words = lines[400].split()
        words[2] = f"{2 * ISS:.12e}"
        lines[400] = " ".join(words)
    elif how == "sense":
        for number in range(1, len(lines)):
            words = lines[number].split()
            words[1] = f"{-float(words[1]):.12e}"
            lines[number] = " ".join(words)
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("how, says", [
    ("word",      "a number is garbled"),
    ("short_row", "2 numbers under 3 column names"),
    ("truncated", "holds no swept points"),
    ("empty",     "holds no swept points"),
    ("nan",       "a value is not finite"),
    ("unsorted",  "does not rise from point to point"),
    ("renamed",   "no columns diff_ideal and sum_ideal"),
    ("tail",      "an ideal tail holds it constant"),
    ("sense",     "does not rise through V1 = 0"),
])
def test_garbled_data_file_fails(tmp_path, capsys, ideal, how, says):
    data, _ = ideal
    broken = tmp_path / DATA_FILE
    broken.write_text(garble(data.read_text(), how))
    code, values, out = post(capsys, broken, "ideal")
    assert code != 0, out
    assert says in out
    assert "law_err_pct" not in values


def test_missing_case_fails_and_others_still_print(tmp_path, capsys):
    data = sweep(tmp_path, {"present": transfer_pair("present")})
    code, values, out = post(capsys, data, "present", "absent")
    assert code != 0
    assert "absent" in out and "no columns" in out
    assert len(values["law_err_pct"]) == 1


def test_post_reads_the_run_folder(tmp_path, capsys, monkeypatch):
    data = sweep(tmp_path, {"run": transfer_pair("run")})
    monkeypatch.setenv("SIGNOFF_DIR", str(data.parent))
    assert pair_law.main(["--case", "run"]) == 0
    assert "law_err_pct = " in capsys.readouterr().out

    monkeypatch.delenv("SIGNOFF_DIR")
    assert pair_law.main(["--case", "run"]) != 0
    assert "SIGNOFF_DIR" in capsys.readouterr().err


def test_post_exit_code_reaches_the_shell(tmp_path):
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    result = subprocess.run([sys.executable, "-m", "rebar.checks.pair_law"], cwd=ROOT, env=env,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert "no such data file" in result.stderr


# ----------------------------------------------------------------------
# The bench and the grid
# ----------------------------------------------------------------------

def test_pair_cases_of_the_grid():
    cases = pair_law.pair_cases(GRID)
    assert cases == ["nmos_pair_w4_l1", "nmos_pair_w1p5_l0p45", "nmos_pair_w2_l2_interdigitated",
                     "pmos_pair_w3_l1", "pmos_pair_w3_l1_ring", "pmos_pair_w2_f3"]


def test_bench_writes_every_grid_pair():
    text = DECK.read_text().replace("\n+", " ")
    written = re.search(rf"(?m)^wrdata {re.escape(DATA_FILE)} (.*)$", text)
    assert written, f"{DECK} writes no {DATA_FILE}"
    columns = written.group(1).split()
    for case in pair_law.pair_cases(GRID):
        assert DIFF + case in columns and TOTAL + case in columns
        assert re.search(rf"(?m)^x\d+ .* {case}$", text), f"{DECK} does not instantiate {case}"


def test_grid_without_pairs_fails(tmp_path):
    grid = tmp_path / "grid.toml"
    grid.write_text('[[case]]\nname = "nmos_mirror_1x1"\nkind = "simple_mirror"\n'
                    'device = "sg13_hv_nmos"\nw = 2.0\nl = 1.0\n')
    with pytest.raises(LawError, match="holds no diff_pair case"):
        pair_law.pair_cases(grid)


# The pair cases come from rebar.build.load_cases, so a case the build
# would refuse is refused here too.
@pytest.mark.parametrize("text, says", [
    ('[[case]]\nname = "nmos_mirror_1x1"\nkind = "simple_mirror"\n', "device = None: missing"),
    ('[[case]]\nname = "pair"\nkind = "diff_pair"\ndevice = "sg13_hv_nmos"\nw = 2.0\nl = 0.445\n',
     "l = 0.445"),
    ("[[case]\nname = 1", "grid.toml"),
    ("", "holds no \\[\\[case\\]\\]"),
])
def test_bad_grid_fails(tmp_path, text, says):
    grid = tmp_path / "grid.toml"
    grid.write_text(text)
    with pytest.raises(LawError, match=says):
        pair_law.pair_cases(grid)


def test_missing_grid_fails(tmp_path):
    with pytest.raises(LawError, match="no such case file"):
        pair_law.pair_cases(tmp_path / "none.toml")


@pytest.mark.parametrize("text, says", [
    ('[[case]]\nname = "pair"\nkind = "diff_pair"\n', "device = None: missing"),
    ('[[case]]\nname = "nmos_mirror_1x1"\nkind = "simple_mirror"\n'
     'device = "sg13_hv_nmos"\nw = 2.0\nl = 1.0\n', "holds no diff_pair case"),
])
def test_schematic_script_refuses_a_bad_grid(tmp_path, text, says):
    grid = tmp_path / "grid.toml"
    grid.write_text(text)
    out = tmp_path / "pair.sch"
    result = subprocess.run([sys.executable, str(ROOT / "xschem" / "pair_sch.py"), str(out),
                             "--grid", str(grid)], cwd=ROOT, capture_output=True, text=True,
                            timeout=60)
    assert result.returncode != 0
    assert says in result.stderr
    assert not out.exists()
