# ----------------------------------------------------------------------
# xschem/bias_benches_sch.py  types out the testbenches of the block
# ----------------------------------------------------------------------

import argparse
import json
import sys
from pathlib import Path

from rebar.bias.benches import PRODUCT, b1_topup_commands, monitor_param
from rebar.bias.block import BRANCHES, FORCED_VOLTS, RAMP_US, VGN_RELEASES, ZERO_STATE
from rebar.bias.characterise import VDS_FIT
from rebar.views.sheet import XSCHEM_VERSION, Sheet, code, pin_places

ROOT  = Path(__file__).resolve().parents[1]
CELLS = ROOT / "cells"
SIZES = ROOT / "rebar" / "bias" / "sizes.json"
RULER = "* " + "-" * 70
ROW   = 300

# pin places of the kit's MOS symbol and of the devices library resistor
KIT_MOS  = {"d": (20, -30), "g": (-20, 0), "s": (20, 30), "b": (20, 0)}
RESISTOR = {"P": (0, -30), "M": (0, 30)}

# gate sweep of the beta monitor, wide enough for its fit range at every corner
MONITOR_SWEEP = (0.4, 1.8, 0.005)

BENCHES = ("dc", "ac", "rout", "supply", "startup", "psrr", "settle")

# supply of the startup bench: DC for its op, a ramp from vfrom in its transients
RAMP_RUN_US    = 30
FORCED_RUN_US  = 20
# print step of every transient, which ngspice also takes as its largest
# step; on the extracted netlist at tt, 50 ns moved t90 by 0.2 % from 20 ns
# and took a quarter of the time, where 100 ns moved it by 2.6 %
STARTUP_STEP_NS = 50
STARTUP_SUPPLY = f"dc \\{{vrun\\}} pwl(0 \\{{vfrom\\}} {RAMP_US:g}u \\{{vrun\\}})"

# The supply ramp runs twice: with every output held at its voltage from
# t = 0, and with every output rising from 0 with the supply, as an output
# on the block's own supply does. hold is 1 for the first and 0 for the second.
RAMPS = (("ramp", 1), ("ramp_rising", 0))

# A ramp or release that kept no figure counts as never started.
UNSET_T90   = "1e30"
UNSET_FINAL = "-1e30"

# bench resistor from the start-up's sense node to vss, open and then shorted
SENSE_OPEN     = "1T"
SENSE_SHORT    = "1"
SENSE_SHORT_MV = 0.1        # sense must fall under this, or the resistor missed the node

# The waveform files carry no folder, so every run writes its own into the
# folder it runs in, which signoff and the project's runner give each run.
STARTUP_WAVES = ["v(vdd)", "i(vref)", *(f"v(xdut.{node})" for node, _ in ZERO_STATE)]
AC_WAVES      = ["i(vb1)", "norm"]

# settle bench, one window for each branch in turn
SETTLE_START   = 1e-6       # s, first step
SETTLE_WINDOW  = 3e-6       # s, from one step to the next
SETTLE_GAP     = 50e-9      # s, from a window's end to the next step
SETTLE_EDGE    = 1e-9       # s
SETTLE_STEP    = 1.0        # V, toward the other rail
SETTLE_CEILING = 2e-9       # s, largest time step
SETTLE_BAND    = 0.01
SETTLE_HOLD    = 1e-6       # s, flat end of each window
SETTLE_FLAT    = 1e-3       # largest relative move inside the hold


# ----------------------------------------------------------------------
# Sheet of every bench
# ----------------------------------------------------------------------

def circuit(sheet, b1_ac, supply="\\{vdd\\}", outputs=None):
    """The block fed from {vdd}, iref read at vss_ref, every output held.

    outputs gives the value of a branch's source, its held voltage if None.
    """
    pins = pin_places(CELLS / "rebar_bias.sym")
    nets = {pin: pin for pin in pins}
    nets["vss"] = "GND"
    sheet.place("rebar_bias.sym", 0, 0, "name=xdut", pins, nets)
    sheet.place("vsource.sym", -600, ROW, f'name=vsupply value="{supply}" savecurrent=false',
                Sheet.TWO_PINS, {"p": "vdd", "m": "GND"})
    sheet.place("vsource.sym", -450, ROW, "name=vref value=0 savecurrent=false",
                Sheet.TWO_PINS, {"p": "vss_ref", "m": "GND"})
    value = "0 ac 1" if b1_ac else "0"
    sheet.place("isource.sym", -300, ROW, f'name=iin value="{value}"', Sheet.TWO_PINS,
                {"p": "GND", "m": "b1_in"})
    for index, branch in enumerate(BRANCHES):
        value = outputs(branch) if outputs else f"{branch.held_at:g}"
        sheet.place("vsource.sym", 150 * index, 2 * ROW,
                    f"name=v{branch.name} value={value} savecurrent=false",
                    Sheet.TWO_PINS, {"p": branch.name, "m": "GND"})


def monitor(sheet):
    """A unit of M1 beside the block, whose beta the dc bench measures."""
    sheet.place("sg13g2_pr/sg13_hv_nmos.sym", -600, 2 * ROW,
                "name=mon model=sg13_hv_nmos spiceprefix=X w=\\{mon_w\\} l=\\{mon_l\\} "
                "ng=\\{mon_ng\\} m=1", KIT_MOS,
                {"d": "mon_d", "g": "mon_g", "s": "GND", "b": "GND"})
    sheet.place("vsource.sym", -750, 2 * ROW, f"name=vmon_d value={VDS_FIT:g} savecurrent=false",
                Sheet.TWO_PINS, {"p": "mon_d", "m": "GND"})
    sheet.place("vsource.sym", -900, 2 * ROW, "name=vmon_g value=0 savecurrent=false",
                Sheet.TWO_PINS, {"p": "mon_g", "m": "GND"})


def monitor_cards():
    """Size and fit window of the monitor, the dc bench's only sizing figures.

    They stand on one .param card, which the sizing replaces to run the bench
    on sizes that it has not written yet.
    """
    core = json.loads(SIZES.read_text())["core"]
    return [monitor_param(core),
            ".csparam mon_lo_per_iref={mon_lo_per_iref}",
            ".csparam mon_hi_per_iref={mon_hi_per_iref}"]


def dc_commands():
    lines = ["op", "let iref = i(vref)", "let iref_ua = iref * 1e6", "print iref_ua"]
    for branch in BRANCHES:
        lines += [f"let {branch.name}_ratio = {branch.current} / ({branch.ratio} * iref)",
                  f"print {branch.name}_ratio"]
    return lines + interface_commands()


def interface_commands():
    """beta R^2 iref, beta of one M1 unit and R of the core at their own corner.

    beta is the square of the slope of sqrt(2 ID) of the monitor between the
    currents at which M1 sits at the ends of the characterisation's fit range
    at tt, so the range follows iref over the corners. The bench prints the
    product as it is, and Python divides it by its value at tt.
    """
    start, stop, step = MONITOR_SWEEP
    return ["let r_core = v(xdut.rtop) / iref",
            "set opplot = $curplot",
            f"dc vmon_g {start:g} {stop:g} {step:g}",
            "let mon_id = -i(vmon_d)",
            "let mon_lo = mon_lo_per_iref * {$opplot}.iref",
            "let mon_hi = mon_hi_per_iref * {$opplot}.iref",
            "meas dc mon_vgs_lo when mon_id=$&mon_lo",
            "meas dc mon_vgs_hi when mon_id=$&mon_hi",
            "let beta = ((sqrt(2 * mon_hi) - sqrt(2 * mon_lo)) / (mon_vgs_hi - mon_vgs_lo)) ^ 2",
            f"let {PRODUCT} = beta * {{$opplot}}.r_core ^ 2 * {{$opplot}}.iref",
            f"print {PRODUCT}"]


def ac_commands():
    # A 1 TOhm shunt on every node holds the inner nodes of the resistor
    # chain, on which the top-up ops otherwise end in a pivot warning at ss.
    return ["option rshunt=1e12",
            *b1_topup_commands(),
            "ac dec 40 1e3 1e10",
            "let gain = mag(i(vb1))",
            "let norm = gain / gain[0]",
            "meas ac f3db_hz when norm = 0.7071 fall = 1",
            "let f3db_mhz = f3db_hz / 1e6",
            "print f3db_mhz",
            f"write bench_ac.raw {' '.join(AC_WAVES)}"]


def rout_commands():
    lines = []
    for branch in BRANCHES:
        if not branch.in_rout_row:
            continue
        volts = branch.held_at
        lines += [f"dc v{branch.name} {volts - 0.1:g} {volts + 0.1:g} 0.1",
                  f"let {branch.name}_mohm = 0.2 / abs(i(v{branch.name})[2] - "
                  f"i(v{branch.name})[0]) / 1e6",
                  f"print {branch.name}_mohm",
                  # the middle point of the sweep is the held voltage
                  f"let {branch.name}_ua = {branch.current}[1] * 1e6",
                  f"print {branch.name}_ua"]
    return lines


def supply_commands():
    lines = ["dc vsupply 3.0 3.6 0.6", "let iref = i(vref)",
             "let iref_pct = 100 * (iref[1] / iref[0] - 1)", "print iref_pct"]
    for branch in BRANCHES:
        lines += [f"let out_{branch.name} = {branch.current}",
                  f"let {branch.name}_pct = 100 * (out_{branch.name}[1] / out_{branch.name}[0] - 1)",
                  f"print {branch.name}_pct"]
    return lines


def release_tags():
    """Tag of every forced release, and its supply and vgn as .ic sets them."""
    tags = []
    for volts in FORCED_VOLTS:
        for suffix, vgn in VGN_RELEASES:
            tag = f"{volts:.1f}".replace(".", "v") + suffix
            held = {"vss": 0.0, "vdd": volts}.get(vgn, vgn)
            tags.append((tag, volts, f"{held:g}"))
    return tags


def startup_commands():
    """Start-up share of iref, t90 on two supply ramps, then the zero state
    held and released at each supply with vgn at each of its values.

    The start-up's working current is read as the fall of iref when rsense
    shorts the sense node to vss, which turns the start-up off, because a
    device parameter is lost when signoff renumbers an extracted netlist.
    t90_us is the later of the two ramps' t90. The zero state is held by the
    .ic lines, which ngspice keeps only for the op at the start of each
    transient, so every transient releases it. Each forced node is printed
    at the first point, so a name that the netlist lacks is an error and
    voids the run, and the change of iref over the last tenth of each
    release is printed beside its final value.
    """
    waves = " ".join(STARTUP_WAVES)
    lines = ["op", "let iref = i(vref)",
             "set opplot = $curplot",
             f"alter rsense = {SENSE_SHORT}",
             "op",
             f"let startup_off_change_pct = 100 * ({{$opplot}}.iref - i(vref)) / {{$opplot}}.iref",
             "print startup_off_change_pct",
             # A top-level card on a node name that the block lacks makes a
             # node of its own, so the short is checked on the node that .ic holds.
             "let sense_short_mv = v(xdut.sense) * 1e3",
             f"if abs(sense_short_mv) > {SENSE_SHORT_MV:g}",
             f"echo Error: rsense leaves the sense node above {SENSE_SHORT_MV:g} mV",
             "end",
             f"alter rsense = {SENSE_OPEN}"]
    for index, (part, hold) in enumerate(RAMPS):
        # the deck's own hold is the first ramp's
        if index:
            lines += [f"alterparam hold={hold}", "reset"]
        lines += [f"tran {STARTUP_STEP_NS}n {RAMP_RUN_US}u",
                  "let iref_t = i(vref)",
                  "let target = 0.9 * {$opplot}.iref",
                  f"meas tran t90_{part}_s when iref_t=$&target rise=1",
                  f"let t90_{part}_us = t90_{part}_s * 1e6",
                  f"print t90_{part}_us",
                  f'set kept_{part} = "$&t90_{part}_us"',
                  f"write bench_startup_{part}.raw {waves}"]
    lines += [*kept_vector("ramps", [f"$kept_{part}" for part, _ in RAMPS], UNSET_T90),
              "let t90_us = vecmax(ramps)",
              "print t90_us",
              # the releases run with the deck's own hold
              f"alterparam hold={RAMPS[0][1]}"]
    kept = []
    for tag, volts, vgn in release_tags():
        lines += [f"alterparam vic={volts:g}", f"alterparam vrun={volts:g}",
                  f"alterparam vfrom={volts:g}", f"alterparam vgnic={vgn}", "reset",
                  f"tran {STARTUP_STEP_NS}n {FORCED_RUN_US}u",
                  "let iref_t = i(vref)",
                  f"let final_{tag}_ua = iref_t[length(iref_t) - 1] * 1e6",
                  f"print final_{tag}_ua",
                  f'set kept_{tag} = "$&final_{tag}_ua"',
                  f"meas tran iref_pp_{tag} pp iref_t from={0.9 * FORCED_RUN_US:g}u "
                  f"to={FORCED_RUN_US:g}u",
                  f"let tail_{tag}_ua = iref_pp_{tag} * 1e6",
                  f"print tail_{tag}_ua"]
        kept.append(f"$kept_{tag}")
        for node, _ in ZERO_STATE:
            name = f"first_{tag}_{node.replace('.', '_')}"
            lines += [f"let {name} = v(xdut.{node})[0]", f"print {name}"]
        lines.append(f"write bench_startup_{tag}.raw {waves}")
    return lines + [*kept_vector("finals", kept, UNSET_FINAL),
                    "let forced_min_ua = vecmin(finals)",
                    "print forced_min_ua"]


def kept_vector(name, kept, unset):
    """A vector of kept figures, one element each, every element unset first.

    compose ... values would read a negative figure after a positive one as
    a difference of the two, so each element is set on its own. An element
    whose figure was never kept stays at unset, a value that fails the row.
    """
    return [f"let {name} = vector({len(kept)}) * 0 + {unset}",
            *(f"let {name}[{index}] = {value}" for index, value in enumerate(kept))]


def startup_cards():
    """Parameters of the startup supply, the outputs and the zero state that .ic holds."""
    held = " ".join(f"v(xdut.{node})={startup_ic(node, rail)}" for node, rail in ZERO_STATE)
    return [f".param vrun={{vdd}} vfrom=0 vic=0 vgnic=0 hold={RAMPS[0][1]}", f".ic {held}"]


def startup_ic(node, rail):
    if node == "vgn":
        return "{vgnic}"
    return "0" if rail == "vss" else "{vic}"


def startup_output(branch):
    """A branch's source: held from t = 0 with hold at 1, rising with the supply at 0."""
    volts = branch.held_at
    return (f'"dc {volts:g} pwl(0 \\{{{volts:g}*hold\\}} {RAMP_US:g}u {volts:g})"')


def psrr_commands():
    lines = ["op"]
    for branch in BRANCHES:
        lines.append(f"let {branch.name}_dc = {branch.current}")
    lines += ["set opplot = $curplot", "ac lin 1 1e6 1e6"]
    for branch in BRANCHES:
        lines += [f"let {branch.name}_db = -20 * log10(mag(i(v{branch.name})) / "
                  f"{{$opplot}}.{branch.name}_dc)",
                  f"print {branch.name}_db"]
    return lines


def settle_window(index):
    """Step and end of the window of the branch at an index of BRANCHES."""
    start = SETTLE_START + index * SETTLE_WINDOW
    return start, start + SETTLE_WINDOW - SETTLE_GAP


def settle_source(branch):
    start, _ = settle_window(BRANCHES.index(branch))
    volts = branch.held_at
    moved = volts + SETTLE_STEP if branch.sense == "sink" else volts - SETTLE_STEP
    return f'"pwl(0 {volts:g} {start:g} {volts:g} {start + SETTLE_EDGE:g} {moved:g})"'


def settle_commands():
    """Settling of each branch in its own window, in ns.

    The band is 1 % of the current at the end of the window, and the figure
    runs from the step to the last crossing of the band. A branch that never
    leaves the band, or still moves at the end of its window, voids the run.
    """
    stop, _ = settle_window(len(BRANCHES))
    # Trapezoidal integration leaves the current of a stepped source ringing
    # from one time point to the next for microseconds, so gear is used.
    lines = ["option method=gear", f"tran {SETTLE_EDGE:g} {stop:g} 0 {SETTLE_CEILING:g}"]
    for index, branch in enumerate(BRANCHES):
        name = branch.name
        start, end = settle_window(index)
        lines += [f"let {name}_i = {branch.current}",
                  f"meas tran {name}_end find {name}_i at={end:g}",
                  f"let {name}_dev = abs({name}_i - {name}_end) / abs({name}_end)",
                  f"meas tran {name}_tail max {name}_dev from={end - SETTLE_HOLD:g} to={end:g}",
                  f"meas tran {name}_last when {name}_dev={SETTLE_BAND:g} cross=LAST "
                  f"from={start:g} to={end:g}",
                  f"let {name}_ns = ({name}_last - {start:g}) * 1e9",
                  f"print {name}_ns",
                  f"if {name}_tail > {SETTLE_FLAT:g}",
                  f"echo Error: {name} moves by over {100 * SETTLE_FLAT:g} percent in the last "
                  f"{SETTLE_HOLD * 1e9:g} ns of its window",
                  "end"]
    return lines


COMMANDS = {"dc": dc_commands, "ac": ac_commands, "rout": rout_commands,
            "supply": supply_commands, "startup": startup_commands, "psrr": psrr_commands,
            "settle": settle_commands}

# circuit() arguments beyond the ac drive of b1
CIRCUITS = {"startup": {"supply": STARTUP_SUPPLY, "outputs": startup_output},
            "psrr":    {"supply": "\\{vdd\\} ac 1"},
            "settle":  {"outputs": settle_source}}


def schematic_text(bench):
    sheet = Sheet()
    circuit(sheet, bench == "ac", **CIRCUITS.get(bench, {}))
    cards = []
    if bench == "dc":
        monitor(sheet)
        cards = monitor_cards()
    if bench == "startup":
        sheet.place("res.sym", -300, 2 * ROW, f"name=rsense value={SENSE_OPEN}", RESISTOR,
                    {"P": "xdut.sense", "M": "GND"})
        cards = startup_cards()
    control = "\n".join([".lib cornerMOShv.lib mos_tt", ".lib cornerRES.lib res_typ",
                         ".param vdd=3.3", *cards, ".control", "set num_threads=1",
                         *COMMANDS[bench](), ".endc"])
    banner = "\n".join([RULER, f"* xschem/bench_{bench}.spice  netlisted by xschem from "
                        f"xschem/bench_{bench}.sch",
                        RULER])
    head = [f"v {{xschem version={XSCHEM_VERSION} file_version=1.2",
            RULER, f"* xschem/bench_{bench}.sch  {bench} testbench of the bias generator, typed out "
            "by xschem/bias_benches_sch.py", RULER, "}",
            "G {}", "K {}", "V {}", "S {}", "E {}"]
    tail = [code(-600, -600, "banner", banner, header=True),
            code(-600, 900, "commands", control)]
    return "\n".join(head + sheet.records + tail) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="xschem/bias_benches_sch.py")
    parser.add_argument("bench", choices=BENCHES)
    parser.add_argument("out")
    args = parser.parse_args(argv)
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    Path(args.out).write_text(schematic_text(args.bench))
    return 0


if __name__ == "__main__":
    sys.exit(main())
