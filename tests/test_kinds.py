# ----------------------------------------------------------------------
# tests/test_kinds.py  cascode mirror, unit array and guard ring
# ----------------------------------------------------------------------

from pathlib import Path

import pytest

from rebar.build import BuildError, load_cases, write_tcl, write_views
from rebar.cli import main
from rebar.kinds import kind_of
from rebar.spec import LETTERS, MIN_RING_OPENING_NM, Spec, SpecError
from rebar.views.spice import read_subckt

ROOT = Path(__file__).resolve().parents[1]
GRID = ROOT / "tests" / "cases" / "grid.toml"


def spec(**fields):
    base = {"name": "trial", "kind": "unit_array", "device": "sg13_hv_nmos",
            "w": 2.0, "l": 1.0, "fingers": 2, "ratio": (1, 1)}
    return Spec(**{**base, **fields})


def refuses_and_writes_nothing(tmp_path, text, field):
    cases = tmp_path / "cases.toml"
    cases.write_text("[[case]]\n" + text)
    with pytest.raises(BuildError) as caught:
        for case in load_cases(cases):
            write_tcl(case, tmp_path)
            write_views(case, tmp_path / "views")
    assert f"{field} = " in str(caught.value)
    assert sorted(p.name for p in tmp_path.rglob("*")) == ["cases.toml"]


# ----------------------------------------------------------------------
# Spec limits of the new kinds
# ----------------------------------------------------------------------

@pytest.mark.parametrize("device", ["sg13_hv_nmos", "sg13_hv_pmos"])
def test_ring_opening_limit(device):
    width, height = MIN_RING_OPENING_NM[device]
    ring = dict(kind="guard_ring", device=device)
    assert spec(**ring, w=width / 1000, l=height / 1000).w == width / 1000
    with pytest.raises(SpecError) as caught:
        spec(**ring, w=(width - 5) / 1000, l=height / 1000)
    assert caught.value.field == "w"
    with pytest.raises(SpecError) as caught:
        spec(**ring, w=width / 1000, l=(height - 5) / 1000)
    assert caught.value.field == "l"


def test_ring_with_nothing_to_wrap_writes_nothing(tmp_path):
    refuses_and_writes_nothing(
        tmp_path, 'name = "empty_ring"\nkind = "guard_ring"\ndevice = "sg13_hv_nmos"\n'
                  'w = 1.545\nl = 3.0\n', "w")


def test_ring_on_a_ring_refused():
    with pytest.raises(SpecError) as caught:
        spec(kind="guard_ring", w=5.0, l=3.0, ring=True)
    assert caught.value.field == "ring"


@pytest.mark.parametrize("device", ["rppd", "rsil"])
@pytest.mark.parametrize("field", ["w", "l"])
def test_resistor_unit_limit_writes_nothing(tmp_path, field, device):
    sizes = {"w": 1.0, "l": 2.0, field: 0.495}
    refuses_and_writes_nothing(
        tmp_path, f'name = "short_{device}"\nkind = "unit_array"\ndevice = "{device}"\n'
                  f'w = {sizes["w"]}\nl = {sizes["l"]}\nratio = [1, 1]\n', field)


def test_group_count_limit(tmp_path):
    assert len(spec(ratio=(1,) * len(LETTERS)).ratio) == len(LETTERS)
    ratio = ", ".join(["1"] * (len(LETTERS) + 1))
    refuses_and_writes_nothing(
        tmp_path, f'name = "wide_array"\nkind = "unit_array"\ndevice = "sg13_hv_nmos"\n'
                  f'w = 1.0\nl = 1.0\nratio = [{ratio}]\n', "ratio")


# ----------------------------------------------------------------------
# Ports and devices
# ----------------------------------------------------------------------

def port_names(case):
    return [name for name, _ in kind_of(case).ports(case)]


def test_cascode_mirror_ports_and_topology():
    case = spec(kind="cascode_mirror", ratio=(1, 2))
    assert port_names(case) == ["in", "out1", "cas", "x0", "x1", "s", "b"]
    devices = kind_of(case).devices(case)
    mirror = {d.nets for d in devices if d.name.startswith("MA")}
    cascode = {d.nets for d in devices if d.name.startswith("MCA")}
    assert mirror == {("x0", "in", "s", "b")}
    assert cascode == {("in", "cas", "x0", "b")}
    outputs = {d.nets for d in devices if d.name.startswith("MCB")}
    assert outputs == {("out1", "cas", "x1", "b")}


def test_cascode_mirror_labels_its_mid_nodes_like_its_other_ports():
    case = spec(kind="cascode_mirror", ratio=(1, 2), name="cascode")
    top = kind_of(case).layout(case)["cascode"]
    labels = {text: (layer, rect) for text, layer, rect in top.labels}
    assert set(port_names(case)) == set(labels)
    left = labels["in"][1].x0
    for net in ("x0", "x1"):
        layer, rect = labels[net]
        assert layer == "metal2" and rect.x0 == left, net
        tracks = [shape for painted, shape in top.shapes if painted == "metal2"
                  and shape.x0 <= left and shape.y0 <= rect.y0 and shape.y1 >= rect.y1]
        assert tracks, net


def test_cascode_units_follow_the_row():
    case = spec(kind="cascode_mirror", ratio=(1, 2))
    devices = kind_of(case).devices(case)
    assert sum(d.name.startswith("MA") for d in devices) == 1
    assert sum(d.name.startswith("MB") for d in devices) == 2
    assert sum(d.name.startswith("MC") for d in devices) == 3


def test_unit_array_ports_and_groups():
    case = spec(ratio=(1, 4))
    assert port_names(case) == ["d1", "g1", "s1", "d2", "g2", "s2", "b"]
    nets = {d.nets for d in kind_of(case).devices(case)}
    assert nets == {("d1", "g1", "s1", "b"), ("d2", "g2", "s2", "b")}


def test_single_device_is_one_group():
    case = spec(ratio=(1,), dummies=0)
    assert port_names(case) == ["d1", "g1", "s1", "b"]
    assert len(kind_of(case).devices(case)) == 1


def test_guard_ring_port():
    case = spec(kind="guard_ring", w=5.0, l=3.0)
    assert port_names(case) == ["tie"]
    assert kind_of(case).devices(case) == []


def test_ring_keeps_the_ports_of_the_kind():
    plain = spec(kind="diff_pair", ratio=(1, 1))
    ringed = spec(kind="diff_pair", ratio=(1, 1), ring=True)
    assert port_names(plain) == port_names(ringed)


def test_ring_replaces_the_tie_strip():
    ringed = write_tcl(spec(kind="simple_mirror", ring=True, name="ringed"), ROOT / "build" / "kinds")
    plain = write_tcl(spec(kind="simple_mirror", name="plain"), ROOT / "build" / "kinds")
    assert ringed.read_text().count("paint hvpsubdiff\n") == 4
    assert plain.read_text().count("paint hvpsubdiff\n") == 1


# ----------------------------------------------------------------------
# Views of the grid's new kinds
# ----------------------------------------------------------------------

SECTION_PORTS = {
    "cascode_mirror": lambda case: ["in"] + [f"out{k}" for k in range(1, len(case.ratio))]
                                   + ["cas"] + [f"x{k}" for k in range(len(case.ratio))]
                                   + ["s", "b"],
    "unit_array":     lambda case: [f"{p}{k}" for k in range(1, len(case.ratio) + 1)
                                    for p in ("d", "g", "s")] + ["b"],
}


def new_cases():
    return [case for case in load_cases(GRID)
            if case.kind in ("cascode_mirror", "unit_array") or case.ring]


@pytest.mark.parametrize("case", new_cases(), ids=lambda case: case.name)
def test_committed_port_list(case):
    _, ports, _ = read_subckt(ROOT / "cells" / f"{case.name}.spice")
    if case.device in ("rppd", "rsil"):
        expected = [f"{p}{k}" for k in range(1, len(case.ratio) + 1) for p in ("a", "b")] + ["b"]
    elif case.kind in SECTION_PORTS:
        expected = SECTION_PORTS[case.kind](case)
    else:
        expected = port_names(spec(kind=case.kind, ratio=case.ratio))
    assert list(ports) == expected


def test_grid_holds_the_new_cases():
    cases = load_cases(GRID)
    kinds = {(c.kind, c.device) for c in cases}
    assert {("cascode_mirror", "sg13_hv_nmos"), ("cascode_mirror", "sg13_hv_pmos")} <= kinds
    assert any(c.kind == "unit_array" and c.ratio == (1, 4) and c.device == "sg13_hv_nmos"
               for c in cases)
    singles = {c.device for c in cases if c.kind == "unit_array" and c.ratio == (1,)}
    assert singles == {"sg13_hv_nmos", "sg13_hv_pmos", "rppd", "rsil"}
    rppd = {c.ratio for c in cases if c.device == "rppd"}
    assert {(1, 1), (1, 4)} <= rppd
    rings = {c.device for c in cases if c.ring}
    assert {"sg13_hv_nmos", "sg13_hv_pmos"} <= rings
    assert len(cases) < 40


# ----------------------------------------------------------------------
# Refused specs at the command line
# ----------------------------------------------------------------------

NARROW = ('name = "narrow"\nkind = "simple_mirror"\ndevice = "sg13_hv_nmos"\n'
          'w = 0.29\nl = 1.0\nfingers = 2\nratio = [1, 4]\n')
UNSPLIT_MOS = ('name = "unsplit"\nkind = "diff_pair"\ndevice = "sg13_hv_pmos"\n'
               'w = 0.5\nl = 1.0\nfingers = 3\nratio = [1, 1]\n')
UNSPLIT_RPPD = ('name = "unsplit"\nkind = "unit_array"\ndevice = "rppd"\n'
                'w = 1.0\nl = 0.995\nratio = [1, 3]\n')


@pytest.mark.parametrize("text, field, value, limit, way_out", [
    (NARROW,       "w", "0.29",  "0.3 um", "w of at least 0.3 um"),
    (UNSPLIT_MOS,  "w", "0.5",   "0.3 um", "fingers in multiples of 2"),
    (UNSPLIT_RPPD, "l", "0.995", "0.5 um", "l of at least 1 um"),
])
@pytest.mark.parametrize("command", ["tcl", "views"])
def test_refused_spec_stops_each_command_and_writes_nothing(tmp_path, monkeypatch, capsys,
                                                            text, field, value, limit,
                                                            way_out, command):
    (tmp_path / "cases.toml").write_text("[[case]]\n" + text)
    monkeypatch.chdir(tmp_path)
    words = [command, "cases.toml"] + (["narrow" if "narrow" in text else "unsplit"]
                                       if command == "tcl" else ["--out", "views"])
    assert main(words) == 1
    message = capsys.readouterr().err
    assert f"{field} = {value}" in message and limit in message and way_out in message
    assert "Traceback" not in message
    assert sorted(p.name for p in tmp_path.rglob("*")) == ["cases.toml"]
