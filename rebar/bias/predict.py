# ----------------------------------------------------------------------
# rebar/bias/predict.py  hand figures of every row of the block
# ----------------------------------------------------------------------

import math
from dataclasses import dataclass

from rebar.bias.block import (
    B1,
    B1_TOPPED,
    BRANCHES,
    PMOS_OUTPUTS,
    SINK_VOLTS,
    SOURCE_VOLTS,
    headroom,
)
from rebar.bias.core import NMOS, PMOS
from rebar.bias.corners import supply_range
from rebar.bias.mismatch import chain_sigma, pair_sigma
from rebar.bias.model import interpolation

STEP_SETTLE = math.log(100)      # time constants to 1 %
HALF_POWER  = math.sqrt(0.5)
PSRR_HZ     = 1e6


@dataclass(frozen=True)
class Models:
    """Mos models and table figures of one corner."""
    core: object        # nmos at the core's L
    cascode: object     # nmos at the core cascode's L
    sink: object        # nmos at the sink unit's L
    bias: object        # nmos at the bias diodes' L
    pmos: object        # pmos at the pmos unit's L
    figures: dict       # table figures by (device, L)
    resistance: float   # Ohm, the core's R

    def lookup(self):
        return {"core": self.core, "cascode": self.cascode, "sink": self.sink,
                "bias": self.bias, "pmos": self.pmos}

    def va(self, device, l):
        return self.figures[(device, l)]["va_per_um"]

    def cgg(self, device, l):
        return self.figures[(device, l)]["cgg_per_um2"]

    def cdb(self, device, l):
        return self.figures[(device, l)]["cdb_per_um"]


# ----------------------------------------------------------------------
# Output resistance and capacitance
# ----------------------------------------------------------------------

def rout(current, unit, units, model, va_per_um, model_cascode=None, va_cascode=None):
    """gm2 ro2 ro1 of a cascoded output of a number of units at a current."""
    model_cascode = model_cascode or model
    va_cascode = va_cascode or va_per_um
    squares = unit.squares * units
    gm = model_cascode.gm_id(current, squares) * current
    return gm * (va_cascode * unit.l / current) * (va_per_um * unit.l / current)


def sink_rout(block, models, current, units):
    unit = block.sink
    return rout(current, unit, units, models.sink, models.va(NMOS, unit.l))


def source_rout(block, models, current, units):
    unit = block.core.pmos
    return rout(current, unit, units, models.pmos, models.va(PMOS, unit.l))


def drain_cap(fet, units, models, device):
    return models.cdb(device, fet.l) * fet.width * units


def feed_units(branch):
    """pmos units that carry a branch's current out of the bank.

    A source branch and b1 have feeds of their own, and the other sinks
    share one unit into the sink diode.
    """
    return branch.ratio if branch.sense == "source" or branch is B1 else 1


# ----------------------------------------------------------------------
# Rows
# ----------------------------------------------------------------------

def sigmas(block, models, iref):
    """Relative sigma of every branch ratio along its whole chain."""
    core = block.core
    pmos, sink, b1 = core.pmos, block.sink, block.b1
    found = {}
    for branch in BRANCHES:
        copy = pair_sigma(PMOS, pmos, 1, feed_units(branch), iref, models.pmos)
        if branch.sense == "source":
            found[branch.name] = chain_sigma([copy])
        elif branch is B1:
            found[branch.name] = chain_sigma([copy, pair_sigma(NMOS, b1, 1, 1, B1.ratio * iref,
                                                               models.core)])
        else:
            found[branch.name] = chain_sigma([copy, pair_sigma(NMOS, sink, 1, branch.ratio,
                                                               iref, models.sink)])
    return found


def ratios(block, models, iref, vdd):
    """Systematic ratio of every branch from the drain voltages its cascodes leave.

    Each step of a chain moves by (V_out - V_in) / (I R_out), with the
    copy's output voltage against that of the device it copies.
    """
    core = block.core
    vgp = vdd - models.pmos.vgs(iref, core.pmos.squares)
    vgs_sink = models.sink.vgs(iref, block.sink.squares)
    b1_current = B1.ratio * iref
    vgs_b1 = models.core.vgs(b1_current, block.b1.squares)

    def source_step(units, v_out):
        return (vgp - v_out) / (units * iref * source_rout(block, models, units * iref, units))

    def sink_step(units, v_in):
        return (SINK_VOLTS - v_in) / (units * iref * sink_rout(block, models, units * iref,
                                                               units))

    found = {}
    for branch in BRANCHES:
        if branch.sense == "source":
            error = source_step(branch.ratio, SOURCE_VOLTS)
        elif branch is B1:
            b1_rout = rout(b1_current, block.b1, 1, models.core, models.va(NMOS, block.b1.l))
            error = source_step(B1.ratio, vgs_b1) + (SINK_VOLTS - vgs_b1) / (b1_current * b1_rout)
        else:
            error = source_step(1, vgs_sink) + sink_step(branch.ratio, vgs_sink)
        found[branch.name] = 1 + error
    return found


@dataclass(frozen=True)
class Loop:
    """Small-signal figures of b1's mirror, in S and F."""
    gm_in: float            # input devices
    gm_out: float           # output devices
    c_in: float             # on b1_in
    gm_cascode_in: float    # gm + gmb of the input cascodes
    c_node_in: float        # on the input cascodes' source
    gm_cascode_out: float
    c_node_out: float


def f3db_simple(loop):
    """gm / (2 pi C_in) of the input node alone, in MHz."""
    return loop.gm_in / (2 * math.pi * loop.c_in) / 1e6


def gain_two_node(loop, hertz):
    """|i(b1) / i(b1_in)| with the input cascode's source in the diode loop and
    the output cascode's source in the path to b1.

    A cascode's source is loaded by gm + gmb of the cascode, because its
    bulk stays on vss while the source moves.
    """
    s = 2j * math.pi * hertz
    admittance = s * loop.c_in + loop.gm_in / (1 + s * loop.c_node_in / loop.gm_cascode_in)
    output = loop.gm_out / (1 + s * loop.c_node_out / loop.gm_cascode_out)
    return abs(output / admittance)


def f3db_two_node(loop, low=1e3, high=1e11, steps_per_decade=200):
    """First frequency, in MHz, at which the two-node gain falls to 0.707 of
    its value at low."""
    reference = gain_two_node(loop, low)
    decades = math.log10(high / low)
    previous = low
    for step in range(1, int(decades * steps_per_decade) + 1):
        hertz = low * 10 ** (step / steps_per_decade)
        if gain_two_node(loop, hertz) < HALF_POWER * reference:
            below, above = previous, hertz
            for _ in range(60):
                middle = math.sqrt(below * above)
                if gain_two_node(loop, middle) < HALF_POWER * reference:
                    above = middle
                else:
                    below = middle
            return math.sqrt(below * above) / 1e6
        previous = hertz
    raise ValueError(f"the two-node gain stays above 0.707 up to {high:.3g} Hz")


def bandwidth(block, models, current=B1_TOPPED):
    """f3dB of b1 in MHz at a current in b1, the ac bench's 100 uA unless given.

    C_in holds both gates, the input cascode's drain junction and the output
    of the pmos units that feed it. The input cascode's source node (its
    gate to source and the diode's drain junction) sits inside the diode's
    loop and the output cascode's in the path to b1, both driven by n gm of
    their cascode, whose bulk stays on vss.
    """
    b1 = block.b1
    gm = models.core.gm_id(current, b1.squares) * current
    gate = models.cgg(NMOS, b1.l) * b1.width * b1.l
    junction = drain_cap(b1, 1, models, NMOS)
    source = drain_cap(block.core.pmos, feed_units(B1), models, PMOS)
    node = 2 / 3 * gate + junction
    cascode = models.core.n * gm
    loop = Loop(gm_in=gm, gm_out=gm, c_in=2 * gate + junction + source,
                gm_cascode_in=cascode, c_node_in=node, gm_cascode_out=cascode,
                c_node_out=node)
    return f3db_two_node(loop)


def output_resistances(block, models, iref):
    """R_out in MOhm of the branches that row 4 holds."""
    found = {}
    for branch in BRANCHES:
        if not branch.in_rout_row:
            continue
        current = branch.ratio * iref
        if branch.sense == "sink":
            value = sink_rout(block, models, current, branch.ratio)
        else:
            value = source_rout(block, models, current, branch.ratio)
        found[branch.name] = value / 1e6
    return found


def supply(block, models, iref, iref_pct):
    """Change of every branch in % over the supply range of the crossings.

    iref moves by iref_pct. Every pmos copy whose drain is held against
    vss, a sink diode, b1's input or a source output, sees the full step
    across its cascoded stack, while M3's drain follows vdd.
    """
    least, greatest = supply_range()
    supply_step = greatest - least
    found = {}
    for branch in BRANCHES:
        units = feed_units(branch)
        current = units * iref
        step = supply_step / (current * source_rout(block, models, current, units))
        found[branch.name] = iref_pct + 100 * step
    return found


def psrr(block, models, iref):
    """Branch current over its change for 1 V on vdd at 1 MHz, in dB.

    The change enters through the pmos stack that feeds the branch: its
    output admittance, 1 / R_out and the cascode's drain junction. A sink
    branch copies the change of its feed by its ratio.
    """
    omega = 2 * math.pi * PSRR_HZ
    found = {}
    for branch in BRANCHES:
        units = feed_units(branch)
        current = units * iref
        resistance = source_rout(block, models, current, units)
        capacitance = drain_cap(block.core.pmos, units, models, PMOS)
        admittance = math.hypot(1 / resistance, omega * capacitance)
        change = admittance * (branch.ratio / units if branch.sense == "sink" else 1)
        found[branch.name] = 20 * math.log10(branch.ratio * iref / change)
    return found


def settle(block, models, iref):
    """Settling of a branch in ns after a step of its output: the cascode's
    source node, the device's drain junction and the cascode's gate, moved by
    the cascode's gm, to 1 %."""
    found = {}
    for branch in BRANCHES:
        current = branch.ratio * iref
        if branch.sense == "source":
            unit, model, device = block.core.pmos, models.pmos, PMOS
        elif branch is B1:
            unit, model, device = block.b1, models.core, NMOS
        else:
            unit, model, device = block.sink, models.sink, NMOS
        units = 1 if branch is B1 else branch.ratio
        squares = unit.squares * units
        gm = model.gm_id(current, squares) * current
        node = 2 * models.cdb(device, unit.l) * unit.width * units \
            + 2 / 3 * models.cgg(device, unit.l) * unit.width * unit.l * units
        found[branch.name] = STEP_SETTLE * node / gm * 1e9
    return found


def startup(block, models, vdd, iref):
    """Start-up current, the charge it must move and the time it takes.

    The pull-down devices see the sense node at vdd. The charge is that of
    every gate on vgp and vcp, taken from vdd to their working values.
    """
    core = block.core
    pmos = models.pmos
    pull = block.pull
    current_per = _strong(models.bias, vdd, pull.squares)
    copies = 1 + sum(units for _, units in PMOS_OUTPUTS)
    gate = models.cgg(PMOS, core.pmos.l) * core.pmos.width * core.pmos.l
    swing_gp = pmos.vgs(iref, core.pmos.squares)
    swing_cp = pmos.vgs(iref, core.bias_p.squares)
    charge = copies * gate * (swing_gp + swing_cp)
    return current_per, charge, charge / current_per


def _strong(model, vgs, squares):
    """Saturation current from the EKV interpolation at a gate drive."""
    return model.ispec_sq * squares * interpolation((vgs - model.vt) / (model.n * model.ut))


def startup_leak(block, models, iref):
    """Current of the pull-down devices in the working state.

    The load current pulls the sense node up against MSN in its linear
    region at vcn, which sets the pull-down devices' gate. vcn is MBN's gate
    at iref, and MSN has MBN's L. The load is taken at the supply the block
    was sized at, also at a 3.0 V crossing.
    """
    load = block.load
    pmos = models.pmos
    load_current = pmos.beta_sq / 2 * (block.vdd - pmos.vt) ** 2 * load.squares
    vcn = models.bias.vgs(iref, block.core.bias_n.squares)
    drive = vcn - models.bias.vt
    if drive <= 0:
        return float("inf"), load_current
    conductance = models.bias.beta_sq * block.sense.squares * drive
    sense = load_current / conductance
    leak = 2 * _strong(models.bias, sense, block.pull.squares)
    return leak, load_current


# ----------------------------------------------------------------------
# Every row at every corner
# ----------------------------------------------------------------------

@dataclass(frozen=True)
class Prediction:
    block: object
    corners: list            # names of the five corners
    rows: dict               # row name -> {corner: figure}
    tt: dict                 # figures held at tt only (ratios, sigmas)
    headroom: dict           # corner name -> [(device, margin)]
    startup: dict            # corner name -> (current A, charge C, time s, leak A)


def predict(final, block, models_at, supply_pct, corners, headroom_corners):
    """Hand figures of the block at each corner.

    models_at(corner) gives the corner's Models, supply_pct the simulated
    change of iref from 3.0 to 3.6 V at each corner, corners the five
    corners with final.main in their order, headroom_corners the crossings
    at 3.0 V with their iref from final.crossing.
    """
    rows = {name: {} for name in ("f3db_mhz", "rout_mohm", "supply_pct", "psrr_db",
                                  "settle_ns", "iref_ua")}
    start = {}
    for corner, result in zip(corners, final.main):
        models = models_at(corner)
        iref = result.simulated_ua * 1e-6
        rows["iref_ua"][corner.name] = result.simulated_ua
        rows["f3db_mhz"][corner.name] = bandwidth(block, models)
        rows["rout_mohm"][corner.name] = output_resistances(block, models, iref)
        rows["supply_pct"][corner.name] = {"iref": supply_pct[corner.name],
                                           **supply(block, models, iref,
                                                    supply_pct[corner.name])}
        rows["psrr_db"][corner.name] = psrr(block, models, iref)
        rows["settle_ns"][corner.name] = settle(block, models, iref)
        current, charge, time = startup(block, models, corner.vdd, iref)
        leak, _ = startup_leak(block, models, iref)
        start[corner.name] = (current, charge, time, leak)

    typical = models_at(corners[0])
    iref_tt = final.main[0].simulated_ua * 1e-6
    tt = {"ratio": ratios(block, typical, iref_tt, corners[0].vdd),
          "sigma": sigmas(block, typical, iref_tt)}

    margins = {}
    for corner, result in headroom_corners:
        models = models_at(corner)
        iref = result.simulated_ua * 1e-6
        drop = iref * models.resistance
        margins[corner.name] = headroom(block, models.lookup(), iref, corner.vdd, drop)
        current, charge, time = startup(block, models, corner.vdd, iref)
        leak, _ = startup_leak(block, models, iref)
        start[corner.name] = (current, charge, time, leak)
    return Prediction(block, [corner.name for corner in corners], rows, tt, margins, start)
