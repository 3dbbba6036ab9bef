# ----------------------------------------------------------------------
# tests/test_bias_runner.py  own ngspice runs and the corner tables
# ----------------------------------------------------------------------

import pytest

from rebar.bias import ngspice
from rebar.bias.corners import (
    CORNERS,
    CornerError,
    crossings,
    main_corners,
    read_corners,
    spec_rows,
    typical,
)

RESISTOR = """* divider {title}
v1 a 0 1
r1 a b 1k
r2 b 0 {lower}
.control
op
{prints}
.endc
.end
"""


def divider(title="deck", lower="1k", prints="print v(b)"):
    return RESISTOR.format(title=title, lower=lower, prints=prints)


# ----------------------------------------------------------------------
# Runner
# ----------------------------------------------------------------------

def test_figure_is_read(tmp_path):
    found = ngspice.run(divider(prints="let half = v(b)\nprint half"), tmp_path / "run", ["half"])
    assert found == {"half": pytest.approx(0.5)}


def test_second_run_in_the_same_folder_starts_clean(tmp_path):
    ngspice.run(divider(prints="let half = v(b)\nprint half"), tmp_path / "run", ["half"])
    found = ngspice.run(divider(lower="3k", prints="let half = v(b)\nprint half"),
                        tmp_path / "run", ["half"])
    assert found["half"] == pytest.approx(0.75)


def test_missing_figure_names_the_deck(tmp_path):
    with pytest.raises(ngspice.SimError, match="divider lone: printed no value for half"):
        ngspice.run(divider("lone"), tmp_path / "run", ["half"])


def test_figure_printed_twice_fails(tmp_path):
    prints = "let half = v(b)\nprint half\nprint half"
    with pytest.raises(ngspice.SimError, match="printed twice"):
        ngspice.run(divider(prints=prints), tmp_path / "run", ["half"])


def test_ngspice_error_fails(tmp_path):
    deck = divider("broken").replace("r2 b 0 1k", "r2 b 0 1k\n.lib nokit.lib mos_tt")
    with pytest.raises(ngspice.SimError, match="divider broken"):
        ngspice.run(deck, tmp_path / "run", ["half"])


def test_singular_matrix_warning_that_stepping_solves_passes(tmp_path):
    deck = divider("floating").replace("r2 b 0 1k", "r2 b 0 1k\nc1 b x 1p\nc2 x 0 1p")
    found = ngspice.run(deck.replace("print v(b)", "let half = v(b)\nprint half"),
                        tmp_path / "run", ["half"])
    assert "Warning: singular matrix" in (tmp_path / "run" / "deck.log").read_text()
    assert found["half"] == pytest.approx(0.5, rel=1e-3)


def test_singular_matrix_that_stays_fails(tmp_path):
    deck = divider("shorted").replace("r2 b 0 1k", "r2 b 0 1k\nv2 a 0 2")
    with pytest.raises(ngspice.SimError, match="divider shorted"):
        ngspice.run(deck.replace("print v(b)", "let half = v(b)\nprint half"),
                    tmp_path / "run", ["half"])


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(ngspice.SimError, match="not on PATH"):
        ngspice.run(divider(), tmp_path / "run", [])


def test_missing_kit_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(ngspice.SimError, match=".spiceinit is missing"):
        ngspice.run(divider(), tmp_path / "run", [])


def test_jobs_come_back_in_order(tmp_path):
    jobs = [(divider(f"d{k}", f"{k}k", "let part = v(b)\nprint part"), tmp_path / f"run{k}",
             ["part"]) for k in (1, 3, 9)]
    found = [result["part"] for result in ngspice.run_all(jobs, 3)]
    assert found == [pytest.approx(0.5), pytest.approx(0.75), pytest.approx(0.9)]


# ----------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------

def test_locked_corners():
    assert [corner.name for corner in main_corners()] == ["tt", "ss", "ff", "cold", "hot"]
    cold = main_corners()[3]
    assert (cold.process, cold.res, cold.temp, cold.vdd) == ("tt", "typ", -40.0, 3.3)
    crossed = crossings()
    assert len(crossed) == 16 and "tt" not in [corner.name for corner in crossed]
    assert {corner.vdd for corner in crossed} == {3.0, 3.6}


@pytest.mark.parametrize("text, message", [
    ("", "holds no"),
    ("[[corner]\n", "corner"),
    ('[[corner]]\nname = "x"\nprocess = "tt"\nres = "typ"\nvdd = 3.3\n', "temp"),
    ('[[corner]]\nname = "x"\nprocess = "nokit"\nres = "typ"\nvdd = 3.3\ntemp = 27\n', "nokit"),
])
def test_garbled_corner_table_fails(tmp_path, text, message):
    path = tmp_path / "limits.toml"
    path.write_text(text)
    with pytest.raises(CornerError, match=message):
        read_corners(path)


CORNER = '[[corner]]\nname = "{}"\nprocess = "tt"\nres = "typ"\nvdd = 3.3\ntemp = 27\n'


def test_typical_corner_is_tt():
    assert typical().name == "tt" and typical() == main_corners()[0]


@pytest.mark.parametrize("names, count", [(["ss"], 0), (["tt", "tt"], 2)])
def test_table_without_one_tt_fails(tmp_path, names, count):
    path = tmp_path / "limits.toml"
    path.write_text("".join(CORNER.format(name) for name in names))
    with pytest.raises(CornerError, match=f"{count} corners named tt"):
        typical(path)


def test_missing_corner_table_fails(tmp_path):
    with pytest.raises(CornerError, match="no such"):
        read_corners(tmp_path / "none.toml")


def test_run_folder_holds_the_kit_init_with_one_thread(tmp_path):
    ngspice.run(divider(prints="let half = v(b)\nprint half"), tmp_path / "run", ["half"])
    init = (tmp_path / "run" / ".spiceinit").read_text()
    assert "osdi" in init and init.rstrip().endswith("set num_threads=1")


# ----------------------------------------------------------------------
# Hand model
# ----------------------------------------------------------------------

def test_gm_id_follows_the_sweep_between_its_points():
    from rebar.bias.model import Mos
    model = Mos(0.6, 1e-4, 1.4, 27, ((1.0, 20.0), (10.0, 10.0)))
    squares = 1.0
    at = lambda ic: model.gm_id(ic * model.ispec_sq * squares, squares)
    assert at(1.0) == pytest.approx(20.0)
    assert at(10.0) == pytest.approx(10.0)
    assert at(10 ** 0.5) == pytest.approx(15.0)
    # outside the sweep the EKV law stands in
    assert at(100.0) == pytest.approx(1 / (1.4 * model.ut * (0.5 + (100.25) ** 0.5)))


def test_rows_of_the_locked_table_by_name():
    rows = spec_rows(CORNERS)
    assert (rows["iref"]["min"], rows["iref"]["max"], rows["iref"]["unit"]) == (7, 13, "uA")


@pytest.mark.parametrize("text", ["", "[[spec]\n", '[[spec]]\nfigure = "dc.iref_ua"\n'])
def test_garbled_rows_fail_with_the_given_error(tmp_path, text):
    path = tmp_path / "limits.toml"
    path.write_text(text)
    with pytest.raises(KeyError, match="cannot be read"):
        spec_rows(path, KeyError)
    with pytest.raises(CornerError, match="cannot be read"):
        spec_rows(tmp_path / "none.toml")
