# ----------------------------------------------------------------------
# tests/test_sizing.py  core of the bias generator, its choice and its table
# ----------------------------------------------------------------------

import json
from pathlib import Path

import pytest

from rebar.bias import block, core, ngspice, sizing
from rebar.bias.characterise import TableError, load_table
from rebar.bias.corners import Corner, main_corners
from rebar.bias.sizing import Design, Result, choose, crossing_misses, window_margin, worst
from rebar.build import load_cases

ROOT = Path(__file__).resolve().parents[1]
SIZES = ROOT / "rebar" / "bias" / "sizes.json"
TABLE = ROOT / "rebar" / "bias" / "characterisation" / "table.json"


def committed():
    return core.from_sizes(json.loads(SIZES.read_text())["core"])


def results(values, drifts=None):
    drifts = drifts or [0.0] * len(values)
    return [Result(f"c{index}", value, value, drift, 1.0)
            for index, (value, drift) in enumerate(zip(values, drifts))]


def design(main, drifts=None, crossing=(10.0,)):
    return Design(None, results(main, drifts), results(list(crossing)))


# ----------------------------------------------------------------------
# Picks of a worst, least or greatest
# ----------------------------------------------------------------------

@pytest.mark.parametrize("values", [[7.5, 12.5], [12.5, 7.5]])
def test_least_margin_in_either_order(values):
    assert window_margin(values) == pytest.approx(1 - 12.5 / 13)


def test_margin_outside_the_window_is_negative():
    assert window_margin([6.93, 10.0]) == pytest.approx(6.93 / 7 - 1)
    assert window_margin([10.0, 13.13]) == pytest.approx(1 - 13.13 / 13)


@pytest.mark.parametrize("values, expected", [([-0.08, 0.05], -0.08), ([0.05, -0.08], -0.08),
                                              ([0.08, -0.05], 0.08), ([-0.05, 0.08], 0.08)])
def test_worst_drift_in_either_order(values, expected):
    assert worst(values) == expected


def test_margin_just_inside_and_just_past_five_percent():
    # a low corner at 7.3535 uA is 5.05 % above 7 uA, one at 7.3465 uA 4.95 %
    inside = design([7.3535, 10.0])
    past = design([7.3465, 10.0])
    assert choose([past, inside]) is inside
    with pytest.raises(core.SizingError, match="5% margin"):
        choose([past])


@pytest.mark.parametrize("order", [0, 1])
def test_least_drift_wins_in_either_order(order):
    low = design([9.0, 10.0], [0.0, 0.061])
    high = design([9.0, 10.0], [0.0, -0.072])
    pair = [low, high] if order == 0 else [high, low]
    assert choose(pair) is low


@pytest.mark.parametrize("order", [0, 1])
def test_equal_drift_leaves_it_to_the_crossings_in_either_order(order):
    near = design([9.0, 10.0], [0.0, 0.0641], crossing=[6.9, 13.2])
    far = design([9.0, 10.0], [0.0, 0.0640], crossing=[6.5, 13.9])
    pair = [near, far] if order == 0 else [far, near]
    assert choose(pair) is near


@pytest.mark.parametrize("crossing, miss", [([6.3, 10.0], 0.1), ([10.0, 6.3], 0.1),
                                            ([14.3, 10.0], 0.1), ([6.93, 13.13], 0.01),
                                            ([7.0, 13.0], 0.0)])
def test_crossing_miss_takes_the_worst_side(crossing, miss):
    assert design([9.0], crossing=crossing).crossing_miss == pytest.approx(miss)


def test_crossing_misses_list_only_those_outside():
    found = crossing_misses(design([9.0], crossing=[6.99, 7.0, 13.0, 13.01]))
    assert [name for name, _, _ in found] == ["c0", "c3"]


# ----------------------------------------------------------------------
# The committed core against hand figures
# ----------------------------------------------------------------------

@pytest.fixture(scope="module")
def run(tmp_path_factory):
    table = load_table()
    wanted = [corner for corner in main_corners() if corner.name in ("tt", "cold", "hot")]
    found = sizing.evaluate(committed(), wanted, table, core.Choices(),
                            tmp_path_factory.mktemp("core"))
    return table, {result.corner: result for result in found}


def test_hand_iref_meets_the_core_alone_at_tt(run):
    _, found = run
    typical = found["tt"]
    assert abs(typical.predicted_ua / typical.simulated_ua - 1) < 0.10
    assert 7 < typical.simulated_ua < 13


@pytest.mark.xfail(strict=True, reason="listed in signoff/pending as "
                   "rebar:test:sizing:cold_over_hot")
def test_hand_cold_over_hot_meets_the_core_alone(run):
    _, found = run
    hand = found["cold"].predicted_ua / found["hot"].predicted_ua
    simulated = found["cold"].simulated_ua / found["hot"].simulated_ua
    assert abs(hand / simulated - 1) < 0.05


def test_drift_at_hot_against_a_hand_product(run):
    _, found = run
    table = json.loads(TABLE.read_text())
    sizes = json.loads(SIZES.read_text())["core"]
    resistor = sizes["R"]

    def product(point, res_point, current):
        beta = table["mos"]["sg13_hv_nmos"][point]["l_um"]["2"]["beta_sq"]
        rppd = table["rppd"][res_point]["w_um"][f"{resistor['w']:g}"]
        ohms = resistor["units"] * (rppd["rsh"] * resistor["l"] / resistor["w"]
                                    + 2 * rppd["rhead"])
        return beta * ohms ** 2 * current

    hand = product("tt_125", "typ_125", found["hot"].simulated_ua) \
        / product("tt_27", "typ_27", found["tt"].simulated_ua) - 1
    assert found["hot"].drift == pytest.approx(hand, rel=1e-9, abs=1e-12)
    assert found["hot"].drift < 0


def test_failing_core_deck_names_the_deck(tmp_path):
    broken = Corner("tt", "tt", "typ", 3.3, 27)
    table = load_table()

    class Nokit(Corner):
        def libraries(self):
            return [".lib cornerMOShv.lib mos_nokit", ".lib cornerRES.lib res_typ"]

    nokit = Nokit(*vars(broken).values())
    with pytest.raises(ngspice.SimError, match="core alone at tt"):
        sizing.evaluate(committed(), [nokit], table, core.Choices(), tmp_path)


def test_missing_table_stops_the_sizing(tmp_path, monkeypatch, capsys):
    missing = tmp_path / "table.json"
    monkeypatch.setattr(sizing, "load_table", lambda: load_table(missing))
    assert sizing.main([]) == 1
    assert "table.json" in capsys.readouterr().err


# ----------------------------------------------------------------------
# Resistor figures of the drawn widths
# ----------------------------------------------------------------------

RSIL_PIECE = core.Resistor(2.0, 10.0, 2, rsil_w=sizing.RSIL_W, rsil_l=4.0)


def test_rsil_piece_takes_the_figures_of_its_width():
    table = load_table()
    rppd = table["rppd"]["wcs_125"]["w_um"]["2"]
    rsil = table["rsil"]["wcs_125"]["w_um"]["0.5"]
    wide = table["rsil"]["wcs_125"]["w_um"]["2"]
    assert rsil["rhead"] > 3 * wide["rhead"]
    by_hand = 2 * (rppd["rsh"] * 10 / 2 + 2 * rppd["rhead"]) \
        + rsil["rsh"] * 4 / 0.5 + 2 * rsil["rhead"]
    found = sizing.resistance(table, RSIL_PIECE, "wcs", 125)
    assert found == pytest.approx(by_hand, rel=1e-12)


@pytest.mark.parametrize("path, missing", [
    (("rsil", "typ_27", "w_um", "0.5"), "rsil/typ_27/w_um/0.5"),
    (("rsil", "typ_27"), "rsil/typ_27"),
    (("rsil",), "rsil"),
    (("rsil", "typ_27", "w_um", "0.5", "rhead"), "rsil/typ_27/w_um/0.5/rhead"),
])
def test_missing_rsil_figure_stops_the_resistance(path, missing):
    table = load_table()
    node = table
    for key in path[:-1]:
        node = node[key]
    del node[path[-1]]
    assert sizing.resistance(table, core.Resistor(2.0, 10.0, 2), "typ", 27) > 0
    with pytest.raises(TableError, match=f"lacks {missing};"):
        sizing.resistance(table, RSIL_PIECE, "typ", 27)


@pytest.mark.parametrize("value", ["9.0", 0.0, -9.0, float("nan"), None])
def test_garbled_rsil_figure_stops_the_resistance(value):
    table = load_table()
    table["rsil"]["typ_27"]["w_um"]["0.5"]["rsh"] = value
    with pytest.raises(TableError, match="rsil/typ_27/w_um/0.5/rsh \\(not a finite positive"):
        sizing.resistance(table, RSIL_PIECE, "typ", 27)


def test_rsil_width_missing_from_the_table_stops_the_sizing(tmp_path, monkeypatch, capsys):
    table = json.loads(TABLE.read_text())
    del table["rsil"]["bcs_125"]["w_um"]["0.5"]
    path = tmp_path / "table.json"
    path.write_text(json.dumps(table))
    monkeypatch.setattr(sizing, "load_table", lambda: load_table(path))
    assert sizing.main([]) == 1
    assert "lacks rsil/bcs_125/w_um/0.5" in capsys.readouterr().err


# ----------------------------------------------------------------------
# Sizing table and cells
# ----------------------------------------------------------------------

def test_cells_follow_the_sizing_table():
    sizes = json.loads(SIZES.read_text())
    devices = {**sizes["core"]["devices"], **sizes["block"]["devices"]}
    cells = {spec.name: spec for spec in load_cases(ROOT / "tests" / "cases" / "bias.toml")}
    for name, kind, device, source, ratio in sizing.CELLS:
        fet = devices[source]
        spec = cells[name]
        assert (spec.kind, spec.device) == (kind, device)
        assert (spec.w, spec.l, spec.fingers) == (fet["w"], fet["l"], fet["fingers"])
        assert list(spec.ratio) == ratio(sizes["core"]["k"])
    resistor = cells["bias_core_rppd"]
    wanted = sizes["core"]["R"]
    assert (resistor.w, resistor.l, resistor.ratio) == (wanted["w"], wanted["l"],
                                                       (wanted["units"],))
    assert len(cells) == len(sizing.CELLS) + 1


def test_every_copy_is_a_unit_of_its_mirror():
    sizes = json.loads(SIZES.read_text())
    devices = {**sizes["core"]["devices"], **sizes["block"]["devices"]}
    pmos = devices["M3"]
    for name, units in block.PMOS_OUTPUTS:
        entry = devices[name]
        assert {key: entry[key] for key in ("w", "l", "fingers")} == \
            {key: pmos[key] for key in ("w", "l", "fingers")}
        assert entry["units"] == units
    sink = devices["MNS"]
    for name, units in block.SINK_OUTPUTS:
        assert (devices[name]["w"], devices[name]["units"]) == (sink["w"], units)


def test_sizing_table_is_marked_as_generated():
    text = json.loads(SIZES.read_text())
    assert text["generated"].startswith("generated by rebar.bias.sizing")
    assert "generated by rebar.bias.sizing" in (ROOT / "tests" / "cases" / "bias.toml").read_text()


def test_pair_of_the_core_is_m1_with_k_units_of_m2():
    sizes = json.loads(SIZES.read_text())["core"]
    m1, m2 = sizes["devices"]["M1"], sizes["devices"]["M2"]
    assert m2["units"] == sizes["k"] * m1["units"]
    assert {key: m1[key] for key in ("w", "l", "fingers")} == \
        {key: m2[key] for key in ("w", "l", "fingers")}


def test_every_predicted_crossing_miss_is_pending():
    import re
    report = (ROOT / "doc" / "reports" / "sizing.rst").read_text()
    section = report[report.index("6. Crossings that miss row 1"):report.index("7. Rest of the block")]
    missed = {corner: (hand, simulated) for corner, hand, simulated in
              re.findall(r"   \* - (\S+)\n     - ([\d.]+)\n     - ([\d.]+)", section)}
    pending = {}
    for line in (ROOT / "signoff" / "pending").read_text().splitlines():
        found = re.match(r"rebar:sizing:iref:(\S+)\s+hand ([\d.]+) uA, core alone ([\d.]+) uA", line)
        if found:
            pending[found.group(1)] = found.group(2, 3)
    assert missed and pending == missed


@pytest.mark.parametrize("tracked, floor", [(2.03, 0.04447), (13 / 7, 0.0), (1.537, 0.0),
                                            (1.87, 0.00345)])
def test_drift_floor_of_a_tracking_spread(tracked, floor):
    # (2.03 / 1.857 - 1) / (2.03 / 1.857 + 1) = 4.45 %, the floor of a spread of 2.03
    assert sizing.drift_floor(tracked) == pytest.approx(floor, abs=5e-5)
