# ----------------------------------------------------------------------
# tests/test_layout.py  floorplan, routes and rule scripts of the block
# ----------------------------------------------------------------------

import klayout.db as db
import pytest

from rebar.bias import layout
from rebar.bias.block import INSTANCES, PINS
from rebar.bias.layout import (
    CELL_GAP,
    ORDER,
    RAILS,
    TRUNK_END,
    TRUNK_PITCH,
    LayoutError,
    Placed,
    Tap,
    cell_views,
    labels,
    place,
    port_access,
    trunks,
)
from rebar.checks.block import check_block
from rebar.checks.gds import CheckError, load
from rebar.layout.tcl import Rect
from rebar.spec import VIEW_LIMIT_BYTES


@pytest.fixture(scope="module")
def views():
    return cell_views()


# ----------------------------------------------------------------------
# Placement
# ----------------------------------------------------------------------

def test_every_instance_is_placed_once_without_overlap(views):
    placed = place(views)
    assert sorted(item.instance for item in placed) == sorted(name for name, _, _ in INSTANCES)
    for lower, upper in zip(placed, placed[1:]):
        assert upper.box.y0 - lower.box.y1 == CELL_GAP
    assert {item.box.x0 for item in placed} == {0}


def test_an_order_without_an_instance_fails(views):
    with pytest.raises(LayoutError, match="leaves out \\['xb1'\\]"):
        place(views, ORDER[1:])


def test_an_order_with_a_stranger_fails(views):
    with pytest.raises(LayoutError, match="names \\['xnokit'\\]"):
        place(views, ORDER + ("xnokit",))


# ----------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------

def placed_with(ports):
    return [Placed("xvcn", "bias_diode_vcn", 0, 0, Rect(0, 0, 1000, 1000), ports)]


def test_a_port_the_block_does_not_join_fails():
    ports = (("d1", "metal2", Rect(0, 0, 290, 290)), ("g1", "metal2", Rect(0, 500, 290, 790)),
             ("s1", "metal2", Rect(0, 1000, 290, 1290)), ("x9", "metal2", Rect(0, 1500, 290, 1790)))
    with pytest.raises(LayoutError, match="xvcn: the cell labels"):
        port_access(placed_with(ports))


def test_a_port_on_another_layer_fails():
    ports = (("d1", "metal2", Rect(0, 0, 290, 290)), ("g1", "metal2", Rect(0, 500, 290, 790)),
             ("s1", "metal2", Rect(0, 1000, 290, 1290)), ("b", "metal3", Rect(0, 1500, 290, 1790)))
    with pytest.raises(LayoutError, match="port b is labelled on metal3"):
        port_access(placed_with(ports))


def test_every_port_leaves_one_tap(views):
    placed = place(views)
    _, taps = port_access(placed)
    assert len(taps) == sum(len(item.ports) for item in placed)
    nets = {net for _, _, wiring in INSTANCES for net in wiring.values()}
    assert {tap.net for tap in taps} == nets


# ----------------------------------------------------------------------
# Trunks
# ----------------------------------------------------------------------

def rails():
    return [Tap("vdd", -100, 0), Tap("vss", -100, 0)]


CLEAR = 2 * TRUNK_END + TRUNK_PITCH


@pytest.mark.parametrize("gap, shared", [(CLEAR, True), (CLEAR - 5, False)])
def test_two_nets_share_a_track_only_when_their_trunks_stay_apart(gap, shared):
    taps = [Tap("a", -100, 0), Tap("a", -100, 1000), Tap("b", -100, 1000 + gap),
            Tap("b", -100, 3000 + gap)] + rails()
    _, places = trunks(taps)
    assert (places["a"] == places["b"]) is shared


@pytest.mark.parametrize("reverse", [False, True])
def test_overlapping_nets_take_two_tracks_in_either_order(reverse):
    taps = [Tap("a", -100, 0), Tap("a", -100, 5000), Tap("b", -100, 2000), Tap("b", -100, 9000)]
    taps = (taps[::-1] if reverse else taps) + rails()
    _, places = trunks(taps)
    assert places["a"] != places["b"]
    assert abs(places["a"] - places["b"]) == TRUNK_PITCH


def test_rails_lie_outside_every_trunk(views):
    _, taps = port_access(place(views))
    _, places = trunks(taps)
    inner = min(x for net, x in places.items() if net not in RAILS)
    assert all(places[rail] < inner for rail in RAILS)


def test_a_missing_rail_fails():
    with pytest.raises(LayoutError, match="rail vss"):
        trunks([Tap("a", -100, 0), Tap("vdd", -100, 0)])


def test_a_missing_pin_fails():
    spans = {pin: (0, 1000) for pin, _ in PINS if pin != "b8"}
    places = {net: -5000 for net in spans}
    with pytest.raises(LayoutError, match="pins \\['b8'\\]"):
        labels(spans, places)


def test_every_pin_is_a_port_in_the_order_of_the_subcircuit(views):
    _, taps = port_access(place(views))
    spans, places = trunks(taps)
    found = {net: port for net, _, port in labels(spans, places)}
    assert [net for net, port in sorted(((n, p) for n, p in found.items() if p),
                                        key=lambda item: item[1])] == [pin for pin, _ in PINS]
    assert found["vgp"] is None and found["sense"] is None


def test_committed_script_equals_a_fresh_one():
    for path, text in layout.outputs().items():
        assert path.read_text() == text, f"{path} is stale; run python -m rebar.bias.layout"


# ----------------------------------------------------------------------
# Rule scripts on the built block
# ----------------------------------------------------------------------

def test_the_built_block_passes_both_rule_scripts(built):
    verdicts = check_block(built("gds", "rebar_bias.gds", target="block"), "rebar_bias")
    assert [verdict.check for verdict in verdicts] == ["lu_b", "wide_metal"]
    assert all(verdict.passed for verdict in verdicts), [v.line() for v in verdicts]


def test_a_block_without_its_cell_fails(built):
    with pytest.raises(CheckError, match="no top cell nokit"):
        load(built("gds", "rebar_bias.gds", target="block"), top="nokit")


def test_a_stray_top_cell_fails(tmp_path):
    layout_ = db.Layout()
    for name in ("rebar_bias", "stray"):
        cell = layout_.create_cell(name)
        cell.shapes(layout_.layer(8, 0)).insert(db.Box(0, 0, 1000, 1000))
    path = tmp_path / "block.gds"
    layout_.write(str(path))
    with pytest.raises(CheckError, match="top cells stray beside rebar_bias"):
        load(path, top="rebar_bias")


def test_a_missing_block_fails(tmp_path):
    with pytest.raises(CheckError, match="no such GDS file"):
        load(tmp_path / "nokit.gds", top="rebar_bias")


# ----------------------------------------------------------------------
# View sizes
# ----------------------------------------------------------------------

@pytest.mark.parametrize("folder, suffix", [
    ("mag", "mag"), ("tcl", "tcl"),
    pytest.param("gds", "gds", marks=pytest.mark.xfail(
        strict=True, reason="listed in signoff/pending as rebar:views:size:rebar_bias")),
])
def test_every_view_of_the_block_is_under_50_kb(folder, suffix, built):
    path = built(folder, f"rebar_bias.{suffix}", target="block")
    assert path.stat().st_size < VIEW_LIMIT_BYTES, f"{path} is {path.stat().st_size} bytes"
