# ----------------------------------------------------------------------
# tests/test_spec_trial.py  bad case files at the command line
# ----------------------------------------------------------------------

import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

GOOD = {
    "name":    '"trial"',
    "kind":    '"simple_mirror"',
    "device":  '"sg13_hv_nmos"',
    "w":       "2.0",
    "l":       "1.0",
    "fingers": "2",
    "ratio":   "[1, 4]",
}


def case(**changes):
    """One [[case]] table, GOOD with fields changed, or left out where None."""
    fields = {**GOOD, **changes}
    return "[[case]]\n" + "".join(f"{key} = {value}\n" for key, value in fields.items()
                                  if value is not None)


# ----------------------------------------------------------------------
# Trial cases
# ----------------------------------------------------------------------

# Each entry is (id, file text, words the message must hold).
TRIAL = [
    # sizes
    ("w_off_grid",      case(w="1.002"),                   ["w = 1.002", "5 nm grid"]),
    ("l_under_kit",     case(l="0.445"),                   ["l = 0.445", "0.45 um", "sg13_hv_nmos"]),
    ("w_narrow",        case(w="0.29"),                    ["w = 0.29", "0.3 um", "row generator"]),
    ("fingers_zero",    case(fingers="0"),                 ["fingers = 0", "at least 1"]),
    ("dummies_zero",    case(dummies="0"),                 ["dummies = 0", "matched kind"]),
    ("unsplit_units",   case(ratio="[1, 1]", fingers="3", w="0.5"),
                                                           ["w = 0.5", "fingers in multiples of 2"]),

    # new bounds
    ("w_past_extent",   case(w="1e6"),                     ["w = 1000000.0", "1000 um"]),
    ("row_past_extent", case(ratio="[1, 500]"),            ["ratio = (1, 500)", "503 units", "1000 um"]),
    ("view_devices",    case(kind='"unit_array"', ratio="[401]", l="0.45", fingers="1",
                             dummies="0"),                 ["ratio = (401,)", "401 devices", "400"]),

    # types
    ("w_text",          case(w='"2.0"'),                   ["w = '2.0'", "number"]),
    ("fingers_float",   case(fingers="2.0"),               ["fingers = 2.0", "int"]),
    ("ratio_text",      case(ratio='"1,4"'),               ["ratio = '1,4'", "tuple"]),
    ("ratio_bool",      case(ratio="[true, 4]"),           ["ratio = (True, 4)", "no int"]),
    ("ring_text",       case(ring='"yes"'),                ["ring = 'yes'", "bool"]),
    ("w_date",          case(w="1979-05-27"),              ["w = datetime.date(1979, 5, 27)", "number"]),

    # names
    ("name_upper",      case(name='"Trial"'),              ["name = 'Trial'", "lower-case"]),
    ("name_path",       case(name='"../trial"'),           ["name = '../trial'", "lower-case"]),
    ("name_long",       case(name='"' + "t" * 61 + '"'),   ["name = 'ttt", "60 characters"]),
    ("kind_unknown",    case(kind='"current_mirror"'),     ["kind = 'current_mirror'", "unknown kind"]),
    ("device_unknown",  case(device='"sg13_lv_nmos"'),     ["device = 'sg13_lv_nmos'", "unknown device"]),
    ("name_twice",      case() + case(),                   ["trial is used twice"]),

    # missing and unknown fields
    ("l_missing",       case(l=None),                      ["l = None", "missing"]),
    ("name_missing",    case(name=None),                   ["name = None", "missing"]),
    ("key_unknown",     case(colour='"red"'),              ["colour = 'red'", "unknown key"]),

    # TOML syntax
    ("header_open",     "[[case]\n" + case()[9:],          ["line 1"]),
    ("key_twice",       case() + 'w = 3.0\n',              ["line 9", "overwrite"]),
    ("case_not_array",  "case = 5\n",                      ["case must be an array of tables"]),

    # kit
    ("kit_nokit",       case(kit='"nokit"'),               ["kit = 'nokit'", "ihp-sg13g2"]),
]


def test_trial_size():
    assert len(TRIAL) == 28
    assert len({name for name, _, _ in TRIAL}) == len(TRIAL)


def run(folder, *words):
    env = {**os.environ, "PYTHONPATH": str(ROOT)}
    return subprocess.run([sys.executable, "-m", "rebar", *words], cwd=folder, env=env,
                          capture_output=True, text=True, timeout=120)


# ----------------------------------------------------------------------
# Every case refused, nothing written
# ----------------------------------------------------------------------

@pytest.mark.parametrize("text, words", [(text, words) for _, text, words in TRIAL],
                         ids=[name for name, _, _ in TRIAL])
@pytest.mark.parametrize("command", ["tcl", "views"])
def test_bad_case_is_refused_and_writes_nothing(tmp_path, command, text, words):
    (tmp_path / "cases.toml").write_text(text)
    arguments = ["trial"] if command == "tcl" else ["--out", "views"]
    done = run(tmp_path, command, "cases.toml", *arguments)

    assert done.returncode == 1, done.stdout + done.stderr
    assert done.stdout == ""
    lines = done.stderr.splitlines()
    assert len(lines) == 1 and lines[0].startswith("rebar: cases.toml: "), done.stderr
    for word in words:
        assert word in lines[0], f"{word!r} is missing from: {lines[0]}"
    assert sorted(path.name for path in tmp_path.rglob("*")) == ["cases.toml"]


def test_undecodable_file_is_refused(tmp_path):
    (tmp_path / "cases.toml").write_bytes(b"\xff\xfe[[case]]\n")
    done = run(tmp_path, "views", "cases.toml", "--out", "views")
    assert done.returncode == 1
    assert done.stderr.startswith("rebar: cases.toml: not UTF-8 text")
    assert "Traceback" not in done.stderr
    assert sorted(path.name for path in tmp_path.rglob("*")) == ["cases.toml"]


def test_unknown_second_cell_writes_no_first(tmp_path):
    (tmp_path / "cases.toml").write_text(case())
    done = run(tmp_path, "tcl", "cases.toml", "trial", "nosuch")
    assert done.returncode == 1
    assert done.stderr == "rebar: cases.toml: no case named nosuch\n"
    assert sorted(path.name for path in tmp_path.rglob("*")) == ["cases.toml"]


def test_good_case_is_written(tmp_path):
    (tmp_path / "cases.toml").write_text(case())
    done = run(tmp_path, "views", "cases.toml", "--out", "views")
    assert done.returncode == 0, done.stderr
    assert sorted(path.name for path in (tmp_path / "views").iterdir()) == \
        ["trial.spice", "trial.sym"]
