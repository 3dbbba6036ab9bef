# ----------------------------------------------------------------------
# tests/test_sizing.py  core of the bias generator, its choice and its table
# ----------------------------------------------------------------------

import json
import math
from pathlib import Path

import pytest

from locked import bound
from rebar import tech
from rebar.bias import block, core, ngspice, report, sizing
from rebar.bias.characterise import TableError, load_table
from rebar.bias.corners import Corner, main_corners
from rebar.bias.sizing import (
    Design,
    Result,
    choose,
    choose_share,
    crossing_misses,
    window_margin,
    worst,
)
from rebar.build import load_cases

ROOT = Path(__file__).resolve().parents[1]
SIZES = ROOT / "rebar" / "bias" / "sizes.json"
TABLE = ROOT / "rebar" / "bias" / "characterisation" / "table.json"
IREF_MIN, IREF_MAX = bound("iref", "min"), bound("iref", "max")


def committed():
    return core.from_sizes(json.loads(SIZES.read_text())["core"])


def results(values, drifts=None):
    drifts = drifts or [0.0] * len(values)
    return [Result(f"c{index}", value, value, drift, 1.0)
            for index, (value, drift) in enumerate(zip(values, drifts))]


def design(main, drifts=None, crossing=(10.0,), share=None):
    return Design(None, results(main, drifts), results(list(crossing)), share)


def hand_ohms(table, entry, point):
    """R of a sizing table's R by hand: sheet times squares plus two heads a body, each part."""
    total = 0.0
    for part in entry.values():
        figures = table[part["device"]][point]["w_um"][f"{part['w']:g}"]
        total += part["units"] * (figures["rsh"] * part["l"] / part["w"] + 2 * figures["rhead"])
    return total


# ----------------------------------------------------------------------
# Picks of a worst, least or greatest
# ----------------------------------------------------------------------

@pytest.mark.parametrize("values", [[7.5, 12.5], [12.5, 7.5]])
def test_least_margin_in_either_order(values):
    assert window_margin(values) == pytest.approx(1 - 12.5 / IREF_MAX)


def test_margin_outside_the_window_is_negative():
    assert window_margin([6.93, 10.0]) == pytest.approx(6.93 / IREF_MIN - 1)
    assert window_margin([10.0, 13.13]) == pytest.approx(1 - 13.13 / IREF_MAX)


@pytest.mark.parametrize("values, expected", [([-0.08, 0.05], -0.08), ([0.05, -0.08], -0.08),
                                              ([0.08, -0.05], 0.08), ([-0.05, 0.08], 0.08)])
def test_worst_drift_in_either_order(values, expected):
    assert worst(values) == expected


def test_margin_just_inside_and_just_past_five_percent():
    # a low corner at 7.3535 uA is 5.05 % above 7 uA, one at 7.3465 uA 4.95 %
    inside = design([7.3535, 10.0])
    past = design([7.3465, 10.0])
    assert choose([past, inside]) is inside
    with pytest.raises(core.SizingError, match="5 % margin"):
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


@pytest.mark.parametrize("order", [0, 1])
def test_share_choice_takes_the_widest_least_margin_in_either_order(order):
    # least margins over all points: 8 % (a crossing at 7.56 uA) against 6 %
    # (a crossing at 12.22 uA); the narrower one drifts less and still loses
    wide = design([9.0, 10.0], [0.0, 0.07], crossing=[7.56, 11.0], share=0.5)
    narrow = design([9.0, 10.0], [0.0, 0.03], crossing=[8.0, 12.22], share=0.6)
    assert wide.least_margin == pytest.approx(0.08)
    assert narrow.least_margin == pytest.approx(0.06)
    pair = [wide, narrow] if order == 0 else [narrow, wide]
    assert choose_share(pair) is wide


@pytest.mark.parametrize("order", [0, 1])
def test_share_choice_leaves_equal_margins_to_the_drift_in_either_order(order):
    steady = design([9.0, 10.0], [0.0, 0.048], crossing=[7.56, 11.0], share=0.5)
    drifting = design([9.0, 10.0], [0.0, -0.061], crossing=[7.5603, 11.0], share=0.525)
    pair = [steady, drifting] if order == 0 else [drifting, steady]
    assert choose_share(pair) is steady


def test_share_under_five_percent_margin_is_refused():
    # a main corner inside by 20 % does not hide a crossing 4.9 % from 13 uA
    under = design([9.0, 10.0], crossing=[8.0, 12.363], share=0.45)
    inside = design([9.0, 10.0], [0.0, 0.09], crossing=[8.0, 12.337], share=0.6)
    assert under.margin > 0.05 and under.least_margin < 0.05
    assert choose_share([under, inside]) is inside
    with pytest.raises(core.SizingError, match="5 % margin"):
        choose_share([under])


def test_crossing_misses_list_only_those_outside():
    found = crossing_misses(design([9.0], crossing=[IREF_MIN - 0.01, IREF_MIN, IREF_MAX,
                                                    IREF_MAX + 0.01]))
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
    assert IREF_MIN < typical.simulated_ua < IREF_MAX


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

    m1 = sizes["devices"]["M1"]
    squares = m1["w"] * m1["fingers"] / m1["l"]

    def gate(entry, kelvin, current):
        # EKV law of the table's entry, written out apart from rebar.bias.model
        thermal = 1.380649e-23 * kelvin / 1.602176634e-19
        spec = 2 * entry["n"] ** 2 * entry["beta_sq"] * thermal ** 2 * squares
        return entry["vt"] + 2 * entry["n"] * thermal * math.log(
            math.exp(math.sqrt(current / spec)) - 1)

    def product(point, res_point, current):
        entry = table["mos"]["sg13_hv_nmos"][point]["l_um"]["2"]
        kelvin = float(point.split("_")[1]) + 273.15
        low, high = (level / sizes["ic1"] * current * 1e-6 for level in (10, 50))
        beta = ((math.sqrt(2 * high) - math.sqrt(2 * low))
                / (gate(entry, kelvin, high) - gate(entry, kelvin, low))) ** 2
        return beta * hand_ohms(table, resistor, res_point) ** 2 * current

    hand = product("tt_125", "typ_125", found["hot"].simulated_ua) \
        / product("tt_27", "typ_27", found["tt"].simulated_ua) - 1
    assert found["hot"].drift == pytest.approx(hand, rel=1e-9, abs=1e-12)
    assert found["hot"].drift < 0


def ekv_iref(ohms, ispec, k, ut):
    """iref of the core by the EKV law: I R = UT (v(IC1) - v(IC1 / K)), v = 2 ln(e^sqrt(IC) - 1).

    It runs from the weak-inversion I R = UT ln K to the strong-inversion
    I R = 2 UT sqrt(IC1) (1 - 1 / sqrt(K)).
    """
    def v(ic):
        return 2 * math.log(math.expm1(math.sqrt(ic)))

    low, high = 1e-9, 1e-3
    for _ in range(200):
        current = math.sqrt(low * high)
        if current * ohms < ut * (v(current / ispec) - v(current / ispec / k)):
            low = current
        else:
            high = current
    return current


def test_composite_core_at_hot_against_the_inversion_law(run):
    # the committed core's R of both parts by hand at typ 125 C, M1's specific
    # current from the table, and iref by the EKV law; the law of M1 at an
    # inversion coefficient near 10 reads the core about 17 % low at hot
    _, found = run
    table = json.loads(TABLE.read_text())
    sizes = json.loads(SIZES.read_text())["core"]
    assert set(sizes["R"]) == {"rppd", "rsil"}
    m1 = sizes["devices"]["M1"]
    squares = m1["w"] * m1["fingers"] * m1["units"] / m1["l"]
    ispec = table["mos"]["sg13_hv_nmos"]["tt_125"]["l_um"]["2"]["ispec_sq"] * squares
    ut = 1.380649e-23 * (125 + 273.15) / 1.602176634e-19
    simulated = found["hot"].simulated_ua * 1e-6

    ohms = hand_ohms(table, sizes["R"], "typ_125")
    assert abs(ekv_iref(ohms, ispec, sizes["k"], ut) / simulated - 1) < 0.25
    # R without its rsil part, or twice R, falls outside the same bound
    rppd_only = hand_ohms(table, {"rppd": sizes["R"]["rppd"]}, "typ_125")
    for wrong in (rppd_only, 2 * ohms):
        assert abs(ekv_iref(wrong, ispec, sizes["k"], ut) / simulated - 1) > 0.25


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

RSIL_PIECE = core.Resistor(2.0, 10.0, 2, rsil_w=sizing.RSIL_W, rsil_l=4.0, rsil_units=1)
COMPOSITE = core.Resistor(2.0, 13.685, 2, rsil_w=0.5, rsil_l=36.945, rsil_units=7)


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


def test_composite_resistance_against_a_hand_sum():
    # wcs at -40 C: 2 rppd bodies of 2 x 13.685 um and 7 rsil bodies of
    # 0.5 x 36.945 um, each body its sheet times its squares plus two heads
    table = load_table()
    rppd = table["rppd"]["wcs_-40"]["w_um"]["2"]
    rsil = table["rsil"]["wcs_-40"]["w_um"]["0.5"]
    rppd_part = 2 * (rppd["rsh"] * 13.685 / 2 + 2 * rppd["rhead"])
    rsil_part = 7 * (rsil["rsh"] * 36.945 / 0.5 + 2 * rsil["rhead"])
    assert sizing.resistance_parts(table, COMPOSITE, "wcs", -40) == \
        pytest.approx((rppd_part, rsil_part), rel=1e-12)
    assert sizing.resistance(table, COMPOSITE, "wcs", -40) == \
        pytest.approx(rppd_part + rsil_part, rel=1e-12)
    # the fourteen rsil heads, a few per cent of the rsil part, are counted
    assert 14 * rsil["rhead"] > 0.02 * rsil_part
    without_heads = rppd_part + 7 * rsil["rsh"] * 36.945 / 0.5
    assert sizing.resistance(table, COMPOSITE, "wcs", -40) - without_heads == \
        pytest.approx(14 * rsil["rhead"], rel=1e-9)


@pytest.mark.parametrize("key", ["rsh", "rhead"])
def test_missing_rsil_figure_stops_the_composite(key):
    table = load_table()
    del table["rsil"]["wcs_125"]["w_um"]["0.5"][key]
    assert sizing.resistance(table, COMPOSITE, "typ", 27) > 0
    with pytest.raises(TableError, match=f"lacks rsil/wcs_125/w_um/0.5/{key};"):
        sizing.resistance(table, COMPOSITE, "wcs", 125)


def test_composite_without_rsil_figures_is_refused():
    rppd = {"rsh": 258.0, "rhead": 17.5}
    assert COMPOSITE.resistance(rppd, {"rsh": 6.7, "rhead": 9.0}) > 0
    with pytest.raises(core.SizingError, match="rsil figures"):
        COMPOSITE.resistance(rppd)


def test_composite_netlist_has_an_instance_per_body():
    lines = COMPOSITE.netlist("rtop", "vss_ref", "0")
    assert len(lines) == 2 + 7
    assert not any(" m=" in line for line in lines)
    assert lines[0].startswith("xr1 rtop r1 0 rppd w=2.0000u l=13.6850u")
    assert lines[1].startswith("xr2 r1 rmid 0 rppd")
    assert lines[2].startswith("xrsil1 rmid s1 0 rsil w=0.5000u l=36.9450u")
    assert lines[-1].startswith("xrsil7 s6 vss_ref 0 rsil")
    # a pure-rppd R keeps its chain from top to bottom
    assert core.Resistor(2.0, 18.485, 3).netlist("rtop", "vss_ref", "0") == [
        "xr1 rtop r1 0 rppd w=2.0000u l=18.4850u b=0",
        "xr2 r1 r2 0 rppd w=2.0000u l=18.4850u b=0",
        "xr3 r2 vss_ref 0 rppd w=2.0000u l=18.4850u b=0"]


def test_sizing_table_round_trips_the_composite():
    entry = sizing.resistor_sizes(COMPOSITE)
    assert entry == {"rppd": {"device": "rppd", "w": 2.0, "l": 13.685, "units": 2},
                     "rsil": {"device": "rsil", "w": 0.5, "l": 36.945, "units": 7}}
    assert core.resistor_from(entry) == COMPOSITE
    pure = core.Resistor(2.0, 18.485, 3)
    assert set(sizing.resistor_sizes(pure)) == {"rppd"}
    assert core.resistor_from(sizing.resistor_sizes(pure)) == pure


@pytest.mark.parametrize("share", [0.0, 0.33, 0.5, 0.7])
def test_share_holds_at_typ_27_in_bodies_of_the_limits(share):
    table = load_table()
    base = committed()
    found = sizing.with_share(base, table, share, 7200.0).resistor
    choices = core.Choices()
    assert sizing.resistance(table, found, "typ", 27) == pytest.approx(7200.0, rel=2e-3)
    assert sizing.share_of(table, found) == pytest.approx(share, abs=2e-3)
    assert found.l <= choices.rppd_unit_most and found.w == choices.rppd_w
    if share:
        assert found.rsil_l <= choices.rsil_unit_most and found.rsil_w == 0.5
    else:
        assert not found.has_rsil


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
    parts = sizes["core"]["R"]
    assert set(parts) == {"rppd", "rsil"}
    for part, wanted in parts.items():
        resistor = cells[f"bias_core_{part}"]
        assert (resistor.kind, resistor.device) == ("unit_array", wanted["device"])
        assert (resistor.w, resistor.l, resistor.ratio) == (wanted["w"], wanted["l"],
                                                           (wanted["units"],))
        # a dummy at each end, as the rppd case has
        assert resistor.dummies == cells["bias_core_rppd"].dummies
    assert (parts["rsil"]["w"], parts["rsil"]["device"]) == (0.5, "rsil")
    assert len(cells) == len(sizing.CELLS) + len(parts)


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
    section = report[report.index("6. Share of rsil in R"):report.index("7. Rest of the block")]
    pending = {}
    for line in (ROOT / "signoff" / "pending").read_text().splitlines():
        if line.startswith("rebar:sizing:iref"):
            found = re.match(r"rebar:sizing:iref:(\S+)\s+hand ([\d.]+) uA, core alone "
                             r"([\d.]+) uA", line)
            assert found, line
            pending[found.group(1)] = found.group(2, 3)
    if "Every crossing meets row 1 with the chosen core." in section:
        assert pending == {}
        return
    table = section[section.index("still miss row 1"):]
    missed = {corner: (hand, simulated) for corner, hand, simulated in
              re.findall(r"   \* - (\S+)\n     - ([\d.]+)\n     - ([\d.]+)", table)}
    assert missed and pending == missed


@pytest.mark.parametrize("tracked, floor", [(2.03, 0.04447), (13 / 7, 0.0), (1.537, 0.0),
                                            (1.87, 0.00345)])
def test_drift_floor_of_a_tracking_spread(tracked, floor):
    # (2.03 / 1.857 - 1) / (2.03 / 1.857 + 1) = 4.45 %, the floor of a spread of 2.03
    assert sizing.drift_floor(tracked) == pytest.approx(floor, abs=5e-5)


# ----------------------------------------------------------------------
# Report numbers and the grid
# ----------------------------------------------------------------------

def test_sections_of_the_report_follow_their_numbers():
    text = (ROOT / "doc" / "reports" / "sizing.rst").read_text()
    for number, title in report.TITLES.items():
        assert f"\n{int(number)}. {title}\n" in text, title
    assert report.percent(sizing.MARGIN) == "5 %"


@pytest.mark.parametrize("drift, steps", [(0.0641, 64), (0.0649, 65), (-0.0649, 65)])
def test_drift_is_compared_in_steps_of_the_report(drift, steps):
    assert design([9.0, 10.0], [0.0, drift]).drift_steps == steps


def test_a_core_is_centred_on_the_corners_or_on_the_crossings(tmp_path):
    with pytest.raises(core.SizingError, match="five corners or on the crossings"):
        sizing.finished(None, None, None, tmp_path, sizing.Centring.ALL)


def test_grid_is_the_layout_grid():
    assert core.GRID_UM * 1000 == tech.GRID_NM
    assert core.on_grid(1.0024) == pytest.approx(1.0) and core.on_grid(0.001) == core.GRID_UM
