# ----------------------------------------------------------------------
# rebar/bias/block.py  copy tree, branches and start-up of the bias
# ----------------------------------------------------------------------

from dataclasses import dataclass

from rebar.bias.core import Fet, SizingError, fet_for, on_grid, solve
from rebar.bias.model import interpolation

# ----------------------------------------------------------------------
# Branches
# ----------------------------------------------------------------------

SINK_VOLTS   = 1.2
SOURCE_VOLTS = 2.1


@dataclass(frozen=True)
class Branch:
    name: str
    ratio: int
    sense: str          # "sink" or "source"
    in_rout_row: bool   # held to the output-resistance row

    @property
    def held_at(self):
        return SINK_VOLTS if self.sense == "sink" else SOURCE_VOLTS

    @property
    def current(self):
        """Current out of the block into the bench's source vNAME, positive for its sense."""
        sign = "-" if self.sense == "sink" else ""
        return f"{sign}i(v{self.name})"


BRANCHES = (
    Branch("b1", 10, "sink",   False),
    Branch("b2", 2,  "sink",   True),
    Branch("b3", 2,  "sink",   True),
    Branch("b4", 2,  "sink",   True),
    Branch("b5", 2,  "source", True),
    Branch("b6", 2,  "source", True),
    Branch("b7", 1,  "sink",   False),
    Branch("b8", 1,  "source", False),
)
RATIOS = {branch.name: branch.ratio for branch in BRANCHES}
B1     = next(branch for branch in BRANCHES if branch.name == "b1")

# pmos bank after its diode M3
# The order must stay that of the mirror cell's outputs out1 to out9 in INSTANCES.
PMOS_OUTPUTS = (("M4", 1), ("M5", 1), ("MPS", 1), ("MPBS", 1), ("MPB1", RATIOS["b1"]),
                ("MPB5", RATIOS["b5"]), ("MPB6", RATIOS["b6"]), ("MPB8", RATIOS["b8"]),
                ("MPBB", 1))
SINK_OUTPUTS = (("MNB2", RATIOS["b2"]), ("MNB3", RATIOS["b3"]), ("MNB4", RATIOS["b4"]),
                ("MNB7", RATIOS["b7"]))

# pins in subcircuit order
PINS = (("vdd", "inout"), ("vss", "inout"), ("vss_ref", "inout"), ("b1_in", "in"),
        ("b1", "out"), ("b2", "out"), ("b3", "out"), ("b4", "out"), ("b5", "out"),
        ("b6", "out"), ("b7", "out"), ("b8", "out"))

# cells and their port nets
# Every cascode mirror brings its mid nodes out as x0 to xN, and the block
# names each of them, pmos_mid0 for x0 of xpmos and so on.
INSTANCES = (
    ("xcore",  "bias_core_pair",     dict(d1="n1", g1="vgn", s1="vss", d2="n2", g2="vgn",
                                          s2="rtop", d3="nb", g3="vgn", s3="vss", b="vss")),
    ("xcas",   "bias_core_cascodes", dict(d1="vgn", g1="vcn", s1="n1", d2="vgp", g2="vcn",
                                          s2="n2", d3="vcp", g3="vcn", s3="nb", b="vss")),
    ("xr",     "bias_core_rppd",     dict(a1="rtop", b1="rmid", b="vss")),
    ("xrsil",  "bias_core_rsil",     dict(a1="rmid", b1="vss_ref", b="vss")),
    ("xpmos",  "bias_pmos_mirror",   dict(**{"in": "vgp"}, out1="vgn", out2="vcn",
                                          out3="sink_in", out4="vcs", out5="b1_in", out6="b5",
                                          out7="b6", out8="b8", out9="vcb", cas="vcp", s="vdd",
                                          b="vdd",
                                          **{f"x{k}": f"pmos_mid{k}"
                                             for k in range(len(PMOS_OUTPUTS) + 1)})),
    ("xsink",  "bias_sink_mirror",   dict(**{"in": "sink_in"}, out1="b2", out2="b3", out3="b4",
                                          out4="b7", cas="vcs", s="vss", b="vss",
                                          **{f"x{k}": f"sink_mid{k}"
                                             for k in range(len(SINK_OUTPUTS) + 1)})),
    ("xb1",    "bias_b1_mirror",     dict(**{"in": "b1_in"}, out1="b1", cas="vcb", s="vss",
                                          b="vss", x0="b1_mid0", x1="b1_mid1")),
    ("xvcn",   "bias_diode_vcn",     dict(d1="vcn", g1="vcn", s1="vss", b="vss")),
    ("xvcs",   "bias_diode_vcs",     dict(d1="vcs", g1="vcs", s1="vss", b="vss")),
    ("xvcb",   "bias_diode_vcb",     dict(d1="vcb", g1="vcb", s1="vss", b="vss")),
    ("xvcp",   "bias_diode_vcp",     dict(d1="vcp", g1="vcp", s1="vdd", b="vdd")),
    ("xsense", "bias_startup_sense", dict(d1="sense", g1="vcn", s1="vss", b="vss")),
    ("xpull",  "bias_startup_pull",  dict(d1="vgp", g1="sense", s1="vss", d2="vcp", g2="sense",
                                          s2="vss", b="vss")),
    ("xload",  "bias_startup_load",  dict(d1="sense", g1="vss", s1="vdd", b="vdd")),
)


# Nodes of the zero-current state and the rail each is forced to. Every one
# is a net of the block, so the bench reaches it after extraction too.
# pmos_mid0 to pmos_mid2 sit under the cascodes of M3, M4 and M5.
ZERO_STATE = (
    ("vgn", "vss"), ("vcn", "vss"), ("n1", "vss"), ("n2", "vss"), ("nb", "vss"),
    ("rtop", "vss"), ("vgp", "vdd"), ("vcp", "vdd"), ("pmos_mid0", "vdd"),
    ("pmos_mid1", "vdd"), ("pmos_mid2", "vdd"), ("sense", "vdd"),
)

# startup bench
RAMP_US = 10.0
# supplies of the forced releases, as the specification names them
FORCED_VOLTS = (3.0, 3.3, 3.6)
# vgn of the forced releases, the rest of the zero state as ZERO_STATE holds
# it: at vss, at the supply ("vdd") and at 1.2 V. A release's tag is its
# supply's with the suffix.
VGN_RELEASES = (("", "vss"), ("_vgn_vdd", "vdd"), ("_vgn_1v2", 1.2))
STARTUP_PULLS = ("xpull.xma1", "xpull.xma2", "xpull.xmb1", "xpull.xmb2")


# ----------------------------------------------------------------------
# Block devices
# ----------------------------------------------------------------------

@dataclass(frozen=True)
class BlockChoices:
    """Own choices of the block beyond the core."""
    sink_ic: float = 10.0         # strong inversion for matching
    sink_l: float = 8.0
    # Both margins were set from make saturation, because the hand headroom
    # reads the mirror units low and the input cascodes high.
    sink_margin: float = 0.035    # V above VDS,sat of a sink unit at tt
    b1_ic: float = 3.0            # wider window for 100 uA at every corner
    b1_l: float = 2.0
    b1_margin: float = 0.065      # V above VDS,sat of a b1 unit at tt
    bias_l: float = 4.0           # MBS and MBB
    # MSN mirrors MBN, the diode on vcn, at this share of its squares and at
    # its L, so it pulls the sense node down once the pmos copy into MBN
    # carries the load's current over this share.
    sense_share: float = 0.25
    pull_w: float = 0.6           # one finger each
    # At L 4 um the block's extracted wiring (about 1 pF on vgp) held t90 to
    # 21 us at ss, so the pull devices are short.
    pull_l: float = 1.0
    load_w: float = 0.3           # MSL, gate on vss
    load_current: float = 0.5e-6  # at tt, well under the sense device's pull


@dataclass(frozen=True)
class Block:
    core: object
    sink: Fet          # one sink unit at iref, also the unit of its cascode
    bias_s: Fet        # MBS, the diode that sets vcs
    b1: Fet            # one side of the wide-band mirror at b1's ratio times iref
    bias_b1: Fet       # MBB, the diode that sets vcb
    sense: Fet         # MSN, gate on vcn
    pull: Fet          # MST1 on vgp and MST2 on vcp
    load: Fet          # MSL, pmos, gate on vss
    vcs: float         # at the point the block was sized
    vcb: float
    sink_margin: float # V above VDS,sat of a sink unit at tt
    b1_margin: float   # V above VDS,sat of a b1 unit at tt
    vdd: float         # supply the block was sized at


def cascode_diode(model, unit, current, margin, bias_model, iref, length):
    """The diode at iref whose gate holds a cascoded unit margin above its VDS,sat.

    Returns the diode and its gate voltage.
    """
    held = model.vdsat(current, unit.squares) + margin
    gate = model.vgs(current, unit.squares, vs=held)
    level = interpolation((gate - bias_model.vt) / (bias_model.n * bias_model.ut))
    return fet_for(bias_model.squares_for(iref, level), length), gate


def size_block(core, nmos, nmos_sink, nmos_bias, pmos, vdd, choices=BlockChoices()):
    """The rest of the block around a sized core, at the tt point of the table.

    nmos is the model at the core's L, nmos_sink at the sink unit's and
    nmos_bias at MBS's, and vdd the supply of that point. The sinks sit on
    vcs, set by MBS from a pmos copy so that a sink unit sits sink_margin
    above its VDS,sat. b1 runs at its ratio times iref on a cascode bias of
    its own, vcb, set by MBB from another pmos copy, because no single vcs
    keeps both mirrors saturated at every corner.
    """
    iref = core.iref
    sink = fet_for(nmos_sink.squares_for(iref, choices.sink_ic), choices.sink_l)
    bias_s, vcs = cascode_diode(nmos_sink, sink, iref, choices.sink_margin, nmos_bias, iref,
                                choices.bias_l)

    b1_current = B1.ratio * iref
    b1 = fet_for(nmos.squares_for(b1_current, choices.b1_ic), choices.b1_l)
    bias_b1, vcb = cascode_diode(nmos, b1, b1_current, choices.b1_margin, nmos_bias, iref,
                                 choices.bias_l)
    sense = fet_for(core.bias_n.squares * choices.sense_share, core.bias_n.l)
    pull = Fet(choices.pull_w, choices.pull_l)

    # start-up load, gate on vss
    drive = vdd - pmos.vt
    length = choices.load_w * pmos.beta_sq / 2 * drive ** 2 / choices.load_current
    load = Fet(choices.load_w, on_grid(length))
    if load.l > 100:
        raise SizingError(f"the start-up load needs l {load.l:.1f} um")
    return Block(core, sink, bias_s, b1, bias_b1, sense, pull, load, vcs, vcb,
                 choices.sink_margin, choices.b1_margin, vdd)


def fet_entry(fet, device):
    return {"device": device, "w": round(fet.w, 4), "l": round(fet.l, 4),
            "fingers": fet.fingers, "units": fet.units}


def block_sizes(block):
    """Every device of the block beyond the core, for sizes.json."""
    core = block.core
    devices = {}
    for name, units in PMOS_OUTPUTS[2:]:
        copy = Fet(core.pmos.w, core.pmos.l, core.pmos.fingers, units)
        devices[name] = fet_entry(copy, "sg13_hv_pmos")
        devices[name + "C"] = fet_entry(copy, "sg13_hv_pmos")
    sink = block.sink
    devices["MNS"] = fet_entry(sink, "sg13_hv_nmos")
    devices["MNSC"] = fet_entry(sink, "sg13_hv_nmos")
    for name, units in SINK_OUTPUTS:
        copy = Fet(sink.w, sink.l, sink.fingers, units)
        devices[name] = fet_entry(copy, "sg13_hv_nmos")
        devices[name + "C"] = fet_entry(copy, "sg13_hv_nmos")
    devices["MBS"] = fet_entry(block.bias_s, "sg13_hv_nmos")
    devices["MBB"] = fet_entry(block.bias_b1, "sg13_hv_nmos")
    for name in ("MNB1I", "MNB1IC", "MNB1", "MNB1C"):
        devices[name] = fet_entry(block.b1, "sg13_hv_nmos")
    devices["MSN"] = fet_entry(block.sense, "sg13_hv_nmos")
    devices["MST1"] = fet_entry(block.pull, "sg13_hv_nmos")
    devices["MST2"] = fet_entry(block.pull, "sg13_hv_nmos")
    devices["MSL"] = fet_entry(block.load, "sg13_hv_pmos")
    return devices


# ----------------------------------------------------------------------
# Hand figures
# ----------------------------------------------------------------------

def source_of(model, current, squares, gate):
    """Source above the bulk at which a device carries a current with its gate at gate."""
    def excess(vs):
        return model.vgs(current, squares, vs=vs) - gate
    if excess(1e-6) > 0:
        return 0.0
    return solve(excess, 1e-6, 3.0)


def headroom(block, models, iref, vdd, drop, b1_current=None):
    """VDS minus VDS,sat of every held device, in V, at one corner.

    models holds the Mos of "core" (nmos at the core's L), "sink" (nmos at
    the sink unit's L), "bias" (nmos at MBS's L), "cascode" (nmos at the
    core cascode's L) and "pmos" (at the pmos unit's L) at that corner.
    iref is the corner's current and drop the voltage on R. b1 carries its
    ratio times iref unless b1_current is given.
    """
    core = block.core
    nmos, sink_model, pmos = models["core"], models["sink"], models["pmos"]
    cascode_model, bias_model = models["cascode"], models["bias"]

    vcn = bias_model.vgs(iref, core.bias_n.squares)
    vcs = bias_model.vgs(iref, block.bias_s.squares)
    vcb = bias_model.vgs(iref, block.bias_b1.squares)
    vsg_bias = pmos.vgs(iref, core.bias_p.squares)
    vcp = vdd - vsg_bias
    vgn = nmos.vgs(iref, core.m1.squares)
    vgp = vdd - pmos.vgs(iref, core.pmos.squares)

    m1_sat = nmos.vdsat(iref, core.m1.squares)
    m2_sat = nmos.vdsat(iref, core.m2.squares)
    core_held = source_of(cascode_model, iref, core.cascode_n.squares, vcn)
    core_sat = cascode_model.vdsat(iref, core.cascode_n.squares)
    sink_held = source_of(sink_model, iref, block.sink.squares, vcs)
    sink_sat = sink_model.vdsat(iref, block.sink.squares)
    vgs_sink = sink_model.vgs(iref, block.sink.squares)
    b1_current = B1.ratio * iref if b1_current is None else b1_current
    b1_held = source_of(nmos, b1_current, block.b1.squares, vcb)
    b1_sat = nmos.vdsat(b1_current, block.b1.squares)
    vgs_b1 = nmos.vgs(b1_current, block.b1.squares)
    vsd_copy = source_of(pmos, iref, core.pmos.squares, vsg_bias)
    p_sat = pmos.vdsat(iref, core.pmos.squares)
    top = vdd - vsd_copy        # drain of every pmos copy, source of its cascode

    def pmos_cascode(gate):
        return top - gate - p_sat

    return [
        ("M1",                                      core_held - m1_sat),
        ("M2",                                      core_held - drop - m2_sat),
        ("M1C",                                     vgn - core_held - core_sat),
        ("M2C",                                     vgp - core_held - core_sat),
        ("M6C",                                     vcp - core_held - core_sat),
        ("M3 and every pmos copy",                  vsd_copy - p_sat),
        ("M3C",                                     pmos_cascode(vgp)),
        ("M4C",                                     pmos_cascode(vgn)),
        ("M5C",                                     pmos_cascode(vcn)),
        ("MPBSC",                                   pmos_cascode(vcs)),
        ("MPBBC",                                   pmos_cascode(vcb)),
        ("MNS and every sink unit",                 sink_held - sink_sat),
        ("MNSC",                                    vgs_sink - sink_held - sink_sat),
        ("MPSC",                                    pmos_cascode(vgs_sink)),
        ("MNB1I and MNB1",                          b1_held - b1_sat),
        ("MNB1IC",                                  vgs_b1 - b1_held - b1_sat),
        ("MPB1C",                                   pmos_cascode(vgs_b1)),
        (f"MNB1C at {SINK_VOLTS:g} V",              SINK_VOLTS - b1_held - b1_sat),
        (f"sink cascodes at {SINK_VOLTS:g} V",      SINK_VOLTS - sink_held - sink_sat),
        (f"source cascodes at {SOURCE_VOLTS:g} V",  pmos_cascode(SOURCE_VOLTS)),
    ]


B1_TOPPED = 100e-6            # A, b1 as the ac bench sets it


def drain_error(vds_in, vds_out, va_per_um, l):
    """dI/I between a diode at vds_in and its copy at vds_out, dVDS / (VA' L)."""
    return (vds_out - vds_in) / (va_per_um * l)
