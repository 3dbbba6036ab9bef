# ----------------------------------------------------------------------
# tests/test_rppd.py  rppd units, their arrays and views
# ----------------------------------------------------------------------

import shutil
import subprocess
import sys
from collections import Counter
from pathlib import Path

import klayout.db as kdb
import pytest

from rebar.build import BuildError, magic_rc, run_magic, write_tcl, write_views
from rebar.kinds import resistor_array
from rebar.layout.resistor import UNIT_LAYERS, ResistorUnit
from rebar.pattern import placement
from rebar.spec import DUMMY, LETTERS, Spec, SpecError
from rebar.tech import nm
from rebar.views.spice import read_subckt

ARRAY_1X4 = Spec(name="rppd_array_1x4", kind="unit_array", device="rppd",
                 w=1.0, l=4.0, fingers=1, ratio=(1, 4), dummies=1)
SINGLE    = Spec(name="rppd_single", kind="unit_array", device="rppd",
                 w=0.5, l=1.0, ratio=(1,), dummies=0)
ODD_WIDTH = Spec(name="rppd_odd", kind="unit_array", device="rppd",
                 w=5.005, l=10.005, ratio=(2, 3), pattern="interdigitated")

SPECS = [ARRAY_1X4, SINGLE, ODD_WIDTH]


def unit_gds(spec, root):
    return Path(root) / "build" / "gds" / f"{spec.name}_unit.gds"


def read_unit(spec, root):
    write_tcl(spec, root)
    layout = kdb.Layout()
    layout.read(str(unit_gds(spec, root)))
    cell = layout.cell(f"{spec.name}_unit")
    assert cell is not None, f"no cell {spec.name}_unit in the unit GDS"

    def region(name):
        index = layout.find_layer(*UNIT_LAYERS["rppd"][name])
        if index is None:
            return kdb.Region()
        return kdb.Region(cell.begin_shapes_rec(index)).merged()

    return layout, region


def run_tcl(text, folder):
    """Run a Magic script in folder with the kit's magicrc, returning its log."""
    magic = shutil.which("magic")
    if magic is None:
        pytest.fail("magic is not on PATH, so the read-only units cannot be checked")
    script = folder / "check.tcl"
    script.write_text(text + "quit -noprompt\n")
    done = subprocess.run([magic, "-dnull", "-noconsole", "-rcfile", str(magic_rc()), str(script)],
                          cwd=folder, stdin=subprocess.DEVNULL, stdout=subprocess.PIPE,
                          stderr=subprocess.STDOUT, text=True, timeout=300)
    return done.stdout


# ----------------------------------------------------------------------
# Unit GDS
# ----------------------------------------------------------------------

@pytest.mark.parametrize("spec", SPECS, ids=lambda spec: spec.name)
def test_unit_holds_every_layer(spec, tmp_path):
    layout, region = read_unit(spec, tmp_path)
    for name, (layer, datatype) in UNIT_LAYERS["rppd"].items():
        assert not region(name).is_empty(), f"{name} ({layer}/{datatype}) is missing"
    assert not region("EXTBlock").is_empty()
    assert layout.dbu == pytest.approx(0.001)


@pytest.mark.parametrize("spec", SPECS, ids=lambda spec: spec.name)
def test_body_size_measured_in_the_gds(spec, tmp_path):
    _, region = read_unit(spec, tmp_path)
    body = region("GatPoly") & region("SalBlock") & region("pSD") & region("EXTBlock")
    assert body.count() == 1
    box = body.bbox()
    assert (box.width(), box.height()) == (spec.w_nm, spec.l_nm)
    assert region("PolyRes").bbox() == box
    assert (region("PolyRes") ^ body).is_empty()


@pytest.mark.parametrize("spec", SPECS, ids=lambda spec: spec.name)
def test_unit_keeps_the_rppd_rules(spec, tmp_path):
    _, region = read_unit(spec, tmp_path)
    poly = region("GatPoly")
    grown = poly.sized(nm("Rppd.d"))
    assert (grown - region("EXTBlock")).is_empty(), "Rppd.d"
    assert (poly.sized(nm("Rppd.b")) - region("pSD")).is_empty(), "Rppd.b"

    salblock = region("SalBlock")
    contacts = region("Cont")
    assert contacts.count() >= 2
    for contact in contacts.each():
        box = contact.bbox()
        assert box.width() == box.height() == nm("Cnt.a"), "square contacts only (bar 0)"
        assert (kdb.Region(box) - poly.sized(-nm("Cnt.d"))).is_empty(), "Cnt.d"
        gap = min(abs(box.bottom - salblock.bbox().top), abs(salblock.bbox().bottom - box.top))
        assert gap == nm("Rppd.c"), "Rppd.c, SalBlock to Cont"
    assert (contacts - region("Metal1")).is_empty()


def test_unit_is_written_byte_for_byte_again(tmp_path):
    first = ResistorUnit(1000, 2000).write_gds("same", tmp_path / "one.gds").read_bytes()
    again = ResistorUnit(1000, 2000).write_gds("same", tmp_path / "two.gds").read_bytes()
    assert first == again


def test_off_grid_unit_refused():
    with pytest.raises(ValueError, match="5 nm"):
        ResistorUnit(1002, 2000)


# ----------------------------------------------------------------------
# Failures of the unit step
# ----------------------------------------------------------------------

def test_missing_klayout_fails_clearly(tmp_path, monkeypatch):
    monkeypatch.setitem(sys.modules, "klayout.db", None)
    with pytest.raises(BuildError, match="klayout.db cannot be imported.*rppd unit rppd_single_unit"):
        write_tcl(SINGLE, tmp_path)
    assert not (tmp_path / "build" / "tcl" / "rppd_single.tcl").exists()


def test_unwritable_unit_fails_clearly(tmp_path):
    (tmp_path / "build").write_text("a file where the build folder belongs\n")
    with pytest.raises(BuildError, match="rppd unit rppd_single_unit cannot be written to"):
        write_tcl(SINGLE, tmp_path)


def test_unit_on_a_folder_fails_clearly(tmp_path):
    unit_gds(SINGLE, tmp_path).mkdir(parents=True)
    with pytest.raises(BuildError, match="cannot be written to .*rppd_single_unit.gds"):
        write_tcl(SINGLE, tmp_path)


def test_fingers_refused_in_the_spec():
    with pytest.raises(SpecError) as caught:
        Spec(**{**SINGLE.__dict__, "fingers": 2})
    assert caught.value.field == "fingers"


def test_ring_replaces_the_tie_strip(tmp_path):
    ringed = write_tcl(Spec(**{**SINGLE.__dict__, "ring": True}), tmp_path).read_text()
    plain = write_tcl(SINGLE, tmp_path).read_text()
    assert ringed.count("paint psubdiff\n") == 4
    assert plain.count("paint psubdiff\n") == 1


# ----------------------------------------------------------------------
# SPICE view
# ----------------------------------------------------------------------

def test_subcircuit_ports_and_sizes(tmp_path):
    spice, _ = write_views(ARRAY_1X4, tmp_path)
    cell, ports, devices = read_subckt(spice)
    assert cell == "rppd_array_1x4"
    assert ports == ("a1", "b1", "a2", "b2", "b")
    assert len(devices) == sum(token != DUMMY for token in placement(ARRAY_1X4))
    for device in devices:
        assert device.model == "rppd"
        assert dict(device.params) == {"w": 1.0, "l": 4.0, "b": 0}
        assert device.nets[2] == "b"


@pytest.mark.parametrize("spec", SPECS, ids=lambda spec: spec.name)
def test_each_group_is_one_series_chain(spec):
    devices = resistor_array.devices(spec)
    tokens = placement(spec)
    for k, letter in enumerate(LETTERS[:len(spec.ratio)], start=1):
        group = [device for device in devices if device.name[1] == letter]
        assert len(group) == tokens.count(letter)
        uses = Counter(net for device in group for net in device.nets[:2])
        assert uses.pop(f"a{k}") == 1 and uses.pop(f"b{k}") == 1
        assert set(uses.values()) <= {2}
        assert len(uses) == len(group) - 1


def test_single_has_one_pair_of_ports(tmp_path):
    spice, _ = write_views(SINGLE, tmp_path)
    _, ports, devices = read_subckt(spice)
    assert ports == ("a1", "b1", "b")
    assert [device.nets for device in devices] == [("a1", "b1", "b")]


# ----------------------------------------------------------------------
# Magic read-in and paths
# ----------------------------------------------------------------------

def test_tcl_reads_units_read_only_by_relative_path(tmp_path):
    text = write_tcl(ARRAY_1X4, tmp_path).read_text()
    assert "gds readonly true\n" in text
    assert "gds read {build/gds/rppd_array_1x4_unit.gds}" in text
    assert text.index("gds read") < text.index("cd {build/mag}")
    assert str(tmp_path) not in text


def test_mag_keeps_a_root_relative_gds_path(tmp_path):
    write_tcl(SINGLE, tmp_path)
    run_magic(SINGLE.name, tmp_path)
    unit = (tmp_path / "build" / "mag" / "rppd_single_unit.mag").read_text()
    assert "string GDS_FILE build/gds/rppd_single_unit.gds\n" in unit
    assert str(tmp_path) not in unit
    assert "use rppd_single_unit" in (tmp_path / "build" / "mag" / "rppd_single.mag").read_text()


def test_copy_of_the_tree_writes_its_own_units(tmp_path):
    original = tmp_path / "original"
    write_tcl(SINGLE, original)
    run_magic(SINGLE.name, original)
    copy = tmp_path / "copy"
    shutil.copytree(original, copy)
    shutil.rmtree(original)

    # Loaded from a folder of its own, as signoff does, with the copy's
    # folders on Magic's search path.
    folder = copy / "build" / "check"
    folder.mkdir()
    log = run_tcl(f"drc off\naddpath {{{copy / 'build' / 'mag'}}}\naddpath {{{copy}}}\n"
                  f"load {{{copy / 'build' / 'mag' / 'rppd_single'}}}\nselect top cell\nexpand\n"
                  "gds write out.gds\nputs CHECK_DONE\n", folder)
    assert "CHECK_DONE" in log
    assert "Calma output error" not in log, log
    assert "from build/gds/rppd_single_unit.gds" in log

    layout = kdb.Layout()
    layout.read(str(folder / "out.gds"))
    cell = layout.cell("rppd_single")
    extblock = kdb.Region(cell.begin_shapes_rec(layout.layer(*UNIT_LAYERS["rppd"]["EXTBlock"])))
    body = kdb.Region(cell.begin_shapes_rec(layout.layer(*UNIT_LAYERS["rppd"]["PolyRes"])))
    assert not extblock.is_empty()
    assert (body.bbox().width(), body.bbox().height()) == (SINGLE.w_nm, SINGLE.l_nm)


def test_mos_tcl_reads_no_gds(tmp_path):
    spec = Spec(name="plain_mirror", kind="simple_mirror", device="sg13_hv_nmos", w=2.0, l=1.0)
    assert "gds read" not in write_tcl(spec, tmp_path).read_text()
    assert not (tmp_path / "build" / "gds").exists()
