# ----------------------------------------------------------------------
# rebar/bias/core.py  constant-gm core, hand iref and its deck
# ----------------------------------------------------------------------

import math
from dataclasses import dataclass, field, replace

from rebar.bias.model import interpolation, inverse
from rebar.tech import GRID_NM

GRID_UM = GRID_NM / 1000


class SizingError(ValueError):
    """A design the hand equations cannot size or that the kit cannot draw."""


# ----------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------

def on_grid(value_um, step=GRID_UM):
    """A length rounded to the layout grid, never to zero."""
    return max(step, round(value_um / step) * step)


@dataclass(frozen=True)
class Fet:
    """One MOS device as drawn: fingers of w on a gate of l, in units."""
    w: float
    l: float
    fingers: int = 1
    units: int = 1

    @property
    def width(self):
        return self.w * self.fingers * self.units

    @property
    def squares(self):
        return self.width / self.l

    def netlist(self, name, drain, gate, source, bulk, model):
        """Instance lines, one per unit, since no m= is put on an instance."""
        return [f"x{name}_{unit} {drain} {gate} {source} {bulk} {model} "
                f"w={self.w * self.fingers:.4f}u l={self.l:.4f}u ng={self.fingers}"
                for unit in range(1, self.units + 1)]


def fet_for(squares, l, finger_most=10.0, finger_least=0.3):
    """A device of about the given squares at length l, in fingers of at most finger_most."""
    width = squares * l
    fingers = max(1, math.ceil(width / finger_most - 1e-9))
    # Fingers are put on twice the grid, so that a unit split in two stays on it.
    w = on_grid(width / fingers, 2 * GRID_UM)
    if w < finger_least:
        raise SizingError(f"{squares:.3g} squares at l {l} um need a finger of {w} um, "
                          f"under the {finger_least} um the rows draw")
    return Fet(w, l, fingers)


@dataclass(frozen=True)
class Resistor:
    """R of the core: rppd bodies of w by l in units, then rsil bodies in series.

    The rsil group is rsil_units bodies of rsil_w by rsil_l; without units
    R is rppd alone. Every body of either group carries two heads.
    """
    w: float
    l: float
    units: int
    rsil_w: float = 0.0
    rsil_l: float = 0.0
    rsil_units: int = 0

    @property
    def squares(self):
        return self.units * self.l / self.w

    @property
    def has_rsil(self):
        return self.rsil_units > 0

    def netlist(self, top, bottom, bulk):
        """Instance lines, one per body, since no m= is put on an instance.

        The rppd bodies run from top, the rsil bodies to bottom, joined at
        rmid where R has both.
        """
        joint = "rmid" if self.has_rsil and self.units else bottom
        lines = _chain("xr", "r", top, joint, bulk, "rppd", self.w, self.l, self.units)
        if self.has_rsil:
            start = joint if self.units else top
            lines += _chain("xrsil", "s", start, bottom, bulk, "rsil", self.rsil_w, self.rsil_l,
                            self.rsil_units)
        return lines

    def resistance(self, rppd, rsil=None):
        """Resistance at one point from the figures of rppd at w and rsil at rsil_w."""
        return sum(self.parts(rppd, rsil))

    def parts(self, rppd, rsil=None):
        """(rppd, rsil) resistance at one point, two heads on every body."""
        rppd_part = self.units * (rppd["rsh"] * self.l / self.w + 2 * rppd["rhead"])
        rsil_part = 0.0
        if self.has_rsil:
            if rsil is None:
                raise SizingError("an rsil group needs the rsil figures of the table")
            rsil_part = self.rsil_units * (rsil["rsh"] * self.rsil_l / self.rsil_w
                                           + 2 * rsil["rhead"])
        return rppd_part, rsil_part


def _chain(prefix, inner, top, bottom, bulk, model, w, l, units):
    """units bodies in series from top to bottom, inner nets named inner1, inner2, ..."""
    nets = [top] + [f"{inner}{k}" for k in range(1, units)] + [bottom]
    return [f"{prefix}{k} {nets[k - 1]} {nets[k]} {bulk} {model} w={w:.4f}u l={l:.4f}u b=0"
            for k in range(1, units + 1)]


def series_bodies(target, figures, w, longest, shortest=GRID_UM):
    """(units, body length) of equal bodies of width w in series that make target Ohm.

    figures are the sheet and head figures of the kind at w; the fewest
    units whose bodies are no longer than longest are taken.
    """
    per_square = figures["rsh"] / w
    units = 1
    while True:
        body = (target / units - 2 * figures["rhead"]) / per_square
        if body < shortest:
            raise SizingError(f"R of {target:.4g} Ohm is under the heads of {units} bodies "
                              f"{w:g} um wide, or leaves a body under {shortest:g} um")
        if body <= longest:
            return units, on_grid(body)
        units += 1


# ----------------------------------------------------------------------
# Core
# ----------------------------------------------------------------------

@dataclass(frozen=True)
class Core:
    """The cascoded core and the two branches that bias its cascodes.

    M1 is the nmos diode, M2 its K-unit copy with R under its source, M3
    the pmos diode on the M2 side and M4 its copy into M1. Both sides are
    cascoded (M1C to M4C), each diode closed at its cascode's drain. M5, a
    third pmos output, feeds the nmos diode MBN that sets vcn, and M6, an
    nmos copy of M1 with its cascode M6C, pulls the pmos diode MBP that
    sets vcp.
    """
    iref: float
    k: int
    m1: Fet
    pmos: Fet
    cascode_n: Fet
    bias_n: Fet
    bias_p: Fet
    resistor: Resistor
    level: str = ""
    notes: dict = field(default_factory=dict, compare=False)

    @property
    def m2(self):
        return replace(self.m1, units=self.k)


NMOS = "sg13_hv_nmos"
PMOS = "sg13_hv_pmos"


def solve(function, low, high, steps=200):
    """Root of an increasing function between low and high by bisection in log space."""
    if not function(low) < 0 < function(high):
        raise SizingError(f"no root between {low:.3g} and {high:.3g}")
    for _ in range(steps):
        middle = math.sqrt(low * high)
        if function(middle) < 0:
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


def hand_iref(core, nmos, resistance):
    """Current of the core from the characterised gm/ID of M1 and the resistance.

    M1 carries I in its squares and M2 the same I in K times as many, so
    their gates differ by the integral of dI / gm from I / K to I. M2's bulk
    is on the substrate and its source at I R, which the gate sees n times,
    so I R = (1 / n) * integral of d ln IC / (gm/ID). With the EKV gm/ID
    this is UT (v(IC1) - v(IC1 / K)), and with the table's gm/ID it
    follows the device into strong inversion.
    """
    squares = core.m1.squares

    def excess(current):
        return current * resistance - gate_step(nmos, current, squares, core.k) / nmos.n

    return solve(excess, 1e-12, 1e-2)


def gate_step(model, current, squares, k, steps=200):
    """Gate voltage of a device at current over that at current / k."""
    span = math.log(k)
    total = 0.0
    for index in range(steps):
        level = current * math.exp(-span * (index + 0.5) / steps)
        total += 1 / model.gm_id(level, squares)
    return total * span / steps


def resistance_for(current, ic1, k, ut):
    """R that sets the current with M1 at ic1."""
    return ut * (inverse(ic1) - inverse(ic1 / k)) / current


# ----------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------

PROBES = ("vgn", "vgp", "vcn", "vcp", "n1", "n2", "p3", "p4", "rtop", "nb", "pb")
BULKS  = {NMOS: "0", PMOS: "vdd"}


def instances(rows):
    """Instance lines of (fet, name, model, drain, gate, source) rows, bulk on the model's rail."""
    lines = []
    for fet, name, model, drain, gate, source in rows:
        lines += fet.netlist(name, drain, gate, source, BULKS[model], model)
    return lines


def deck(core, corner, guesses, title=None):
    """ngspice deck of the core alone at one corner, printing iref and its nodes."""
    m1, m2, pmos, cas = core.m1, core.m2, core.pmos, core.cascode_n
    lines = [f"* {title or 'core alone'} at {corner.name}"]
    lines += corner.libraries()
    lines += [f".temp {corner.temp:g}", f".param vsupply={corner.vdd:g}"]
    # Tolerances are tight so that the op does not depend on the first guess.
    lines += [".options reltol=1e-6 abstol=1e-15 vntol=1e-9", ""]
    lines += ["vdd vdd 0 {vsupply}", "vref vss_ref 0 0", ""]

    # pmos mirror, diode on the M2 side
    lines += instances([
        (pmos, "m3",  PMOS, "p3",  "vgp", "vdd"),
        (pmos, "m3c", PMOS, "vgp", "vcp", "p3"),
        (pmos, "m4",  PMOS, "p4",  "vgp", "vdd"),
        (pmos, "m4c", PMOS, "vgn", "vcp", "p4"),
    ])

    # nmos pair, diode on the M1 side
    lines += instances([
        (cas,  "m1c", NMOS, "vgn", "vcn", "n1"),
        (m1,   "m1",  NMOS, "n1",  "vgn", "0"),
        (cas,  "m2c", NMOS, "vgp", "vcn", "n2"),
        (m2,   "m2",  NMOS, "n2",  "vgn", "rtop"),
    ])
    lines += core.resistor.netlist("rtop", "vss_ref", "0")

    # cascode bias branches
    lines += instances([
        (pmos,        "m5",  PMOS, "pb",  "vgp", "vdd"),
        (pmos,        "m5c", PMOS, "vcn", "vcp", "pb"),
        (core.bias_n, "mbn", NMOS, "vcn", "vcn", "0"),
        (m1,          "m6",  NMOS, "nb",  "vgn", "0"),
        (cas,         "m6c", NMOS, "vcp", "vcn", "nb"),
        (core.bias_p, "mbp", PMOS, "vcp", "vcp", "vdd"),
    ])

    lines += ["", ".nodeset " + " ".join(f"v({node})={value:.4f}"
                                          for node, value in sorted(guesses.items()))]
    lines += ["", ".control", "set num_threads=1", "op",
              "let iref_ua = i(vref) * 1e6", "print iref_ua"]
    lines += [f"let v_{node} = v({node})" for node in PROBES]
    lines += [f"print v_{node}" for node in PROBES]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def figures():
    return ["iref_ua"] + [f"v_{node}" for node in PROBES]


# ----------------------------------------------------------------------
# Sizing
# ----------------------------------------------------------------------

@dataclass(frozen=True)
class Choices:
    """Own choices of the core that the hand equations do not set."""
    l_core: float = 2.0           # M1, M2 and M6
    l_pmos: float = 4.0           # every pmos copy of M3 and its cascode
    ic_pmos: float = 10.0
    l_cascode: float = 1.0        # M1C, M2C, M6C
    ic_cascode: float = 1.0
    l_bias: float = 4.0           # MBN and MBP
    margin: float = 0.10          # V above VDS,sat of every held device
    rppd_w: float = 2.0
    rppd_unit_most: float = 20.0  # longest rppd body
    rsil_w: float = 0.5           # the least rsil width (Rsil.a)
    rsil_unit_most: float = 40.0  # longest rsil body, one short row


def size_core(iref, ic1, k, nmos, pmos, rppd, choices, vdd, level=""):
    """Core sized by hand at one point (process, res, temperature) of the table.

    nmos and pmos are Mos models, rppd the sheet and head figures there and
    vdd the supply of that point.
    """
    ut = nmos.ut
    m1 = fet_for(nmos.squares_for(iref, ic1), choices.l_core)
    ic1 = nmos.ic(iref, m1.squares)

    # R in equal bodies
    target = resistance_for(iref, ic1, k, ut)
    units, body = series_bodies(target, rppd, choices.rppd_w, choices.rppd_unit_most)
    resistor = Resistor(choices.rppd_w, body, units)

    pmos_fet = fet_for(pmos.squares_for(iref, choices.ic_pmos), choices.l_pmos)
    cascode = fet_for(nmos.squares_for(iref, choices.ic_cascode), choices.l_cascode)

    # vcn and MBN
    drop = iref * resistor.resistance(rppd)
    held_n = drop + nmos.vdsat(iref, m1.squares * k) + choices.margin
    vcn = nmos.vgs(iref, cascode.squares, vs=held_n)
    bias_n = fet_for(nmos.squares_for(iref, _ic_at(nmos, vcn)), choices.l_bias)

    # vcp and MBP
    held_p = pmos.vdsat(iref, pmos_fet.squares) + choices.margin
    vsg_bias = pmos.vgs(iref, pmos_fet.squares, vs=held_p)
    bias_p = fet_for(pmos.squares_for(iref, _ic_at(pmos, vsg_bias)), choices.l_bias)

    notes = {"ic1": ic1, "r_target": target, "drop": drop, "held_n": held_n, "vcn": vcn,
             "held_p": held_p, "vcp": vdd - vsg_bias,
             "vgn": nmos.vgs(iref, m1.squares),
             "vgp": vdd - pmos.vgs(iref, pmos_fet.squares)}
    return Core(iref, k, m1, pmos_fet, cascode, bias_n, bias_p, resistor, level, notes)


def _ic_at(model, vgs):
    """Inversion coefficient of a grounded-source diode at a gate voltage."""
    return interpolation((vgs - model.vt) / (model.n * model.ut))


def nodesets(core, nmos, pmos, vdd):
    """First guesses of the gate nodes from the hand model at one corner."""
    current = core.iref
    return {
        "vgn": nmos.vgs(current, core.m1.squares),
        "vgp": vdd - pmos.vgs(current, core.pmos.squares),
        "vcn": nmos.vgs(current, core.bias_n.squares),
        "vcp": vdd - pmos.vgs(current, core.bias_p.squares),
    }


def from_sizes(sizes):
    """The core of a sizing table's core part."""
    devices = sizes["devices"]

    def fet(name):
        entry = devices[name]
        return Fet(entry["w"], entry["l"], entry["fingers"], entry["units"])

    return Core(sizes["iref_ua"] * 1e-6, sizes["k"], fet("M1"), fet("M3"), fet("M1C"),
                fet("MBN"), fet("MBP"), resistor_from(sizes["R"]), sizes["level"],
                {"ic1": sizes["ic1"]})


def resistor_from(entry):
    """The Resistor of a sizing table's R: an rppd part and, if any, an rsil part."""
    try:
        rppd = entry["rppd"]
        rsil = entry.get("rsil")
        if rppd["device"] != "rppd" or (rsil is not None and rsil["device"] != "rsil"):
            raise SizingError(f"R's parts name the devices {rppd['device']} and "
                              f"{rsil and rsil['device']}, where rppd and rsil are expected")
        resistor = Resistor(rppd["w"], rppd["l"], rppd["units"])
        if rsil is not None:
            resistor = replace(resistor, rsil_w=rsil["w"], rsil_l=rsil["l"],
                               rsil_units=rsil["units"])
        return resistor
    except (KeyError, TypeError) as error:
        raise SizingError(f"the sizing table's R has no usable rppd and rsil parts "
                          f"({error!r})") from None
