# ----------------------------------------------------------------------
# rebar/bias/estimates.py  f3dB and R_out from the block's op
# ----------------------------------------------------------------------

import argparse
import json
import math
import sys
from dataclasses import dataclass
from pathlib import Path

from rebar.bias import benches, ngspice
from rebar.bias.block import BRANCHES, BlockChoices, block_sizes, size_block
from rebar.bias.characterise import load_table
from rebar.bias.core import from_sizes
from rebar.bias.corners import typical
from rebar.bias.predict import Loop, f3db_simple, f3db_two_node, startup
from rebar.bias.sizing import SIZES, models_at
from rebar.views.spice import read_subckt, statements

ROOT       = Path(__file__).resolve().parents[2]
CELLS      = ROOT / "cells"
BLOCK      = CELLS / "rebar_bias.spice"

DUT        = "xdut"
INPUT      = "b1_in"
OUTPUT     = "b1"
PARAMETERS = ("ids", "gm", "gds", "gmb", "cgg", "cdd", "css", "cjd", "cjs")

F3DB_SPREAD    = 0.25   # either way, of the bench's figure
ROUT_FACTOR    = 1.5    # either way, of the bench's figure
STARTUP_FACTOR = 2.0    # either way, of the bench's figure

ROUT_BRANCHES = tuple(branch.name for branch in BRANCHES if branch.in_rout_row)
ROUT_FIGURES  = tuple(f"{name}_mohm" for name in ROUT_BRANCHES)


class EstimateError(ValueError):
    """A netlist, deck or op point that an estimate cannot be made from."""


# ----------------------------------------------------------------------
# Block devices
# ----------------------------------------------------------------------

@dataclass(frozen=True)
class Mos:
    path: str           # instance path below the bench's dut, xb1.xma1
    model: str
    drain: str
    gate: str
    source: str
    bulk: str

    def terminals_on(self, net):
        return [name for name, on in (("d", self.drain), ("g", self.gate), ("s", self.source),
                                      ("b", self.bulk)) if on == net]


def read_block(path=BLOCK):
    """Pins of the block's subcircuit and (instance, cell, nets) of its instances."""
    path = Path(path)
    if not path.is_file():
        raise EstimateError(f"no block netlist at {path}")
    try:
        lines = statements(path.read_text(), str(path))
    except ValueError as error:
        raise EstimateError(str(error)) from None

    pins = None
    instances = []
    for number, line in lines:
        fields = line.split()
        keyword = fields[0].lower()
        if keyword == ".subckt" and len(fields) > 1 and fields[1] == "rebar_bias":
            pins = tuple(net.lower() for net in fields[2:])
        elif keyword == ".ends" and pins is not None:
            return pins, instances
        elif pins is not None and keyword.startswith("x") and len(fields) > 2:
            instances.append((keyword, fields[-1], tuple(net.lower() for net in fields[1:-1])))
        elif pins is not None:
            raise EstimateError(f"{path}:{number}: cannot read {line!r}")
    raise EstimateError(f"{path}: no complete .subckt rebar_bias")


def flat_devices(path=BLOCK, cells=CELLS):
    """(instance path, model, nets) of every device of the block, nets named
    as in the block, so b1_mid0 is the source of b1's input cascode."""
    found = []
    for instance, cell, nets in read_block(path)[1]:
        try:
            name, ports, inner = read_subckt(Path(cells) / f"{cell}.spice")
        except ValueError as error:
            raise EstimateError(str(error)) from None
        if name != cell or len(ports) != len(nets):
            raise EstimateError(f"{instance}: cell {cell} has ports {' '.join(ports)}, "
                                f"the block gives {len(nets)} nets")
        outside = dict(zip(ports, nets))
        for device in inner:
            mapped = tuple(outside.get(net, f"{instance}.{net}") for net in device.nets)
            found.append((f"{instance}.x{device.name.lower()}", device.model, mapped))
    return found


def block_devices(path=BLOCK, cells=CELLS):
    """Every MOS device of the block."""
    return [Mos(name, model, *nets) for name, model, nets in flat_devices(path, cells)
            if model in ("sg13_hv_nmos", "sg13_hv_pmos")]


def on_net(devices, net, terminal):
    return [device for device in devices if terminal in device.terminals_on(net)]


def one_source(cascodes, what):
    sources = {device.source for device in cascodes}
    if len(sources) != 1:
        raise EstimateError(f"{what}: cascodes on {len(sources)} source nets, one expected")
    return sources.pop()


@dataclass(frozen=True)
class Mirror:
    """Devices of b1's cascoded mirror and the pmos devices that feed it."""
    input_cascodes: tuple
    inputs: tuple
    outputs: tuple
    output_cascodes: tuple
    feeds: tuple


def b1_mirror(devices):
    on_input = on_net(devices, INPUT, "d")
    gated = on_net(devices, INPUT, "g")
    if not gated:
        raise EstimateError(f"no device has its gate on {INPUT}")
    loop_drains = {device.drain for device in gated}
    input_cascodes = [device for device in on_input if device.source in loop_drains]
    if not input_cascodes:
        raise EstimateError(f"no cascode on {INPUT} feeds a device gated by {INPUT}")
    node = one_source(input_cascodes, "b1 input")
    inputs = [device for device in gated if device.drain == node]
    outputs = [device for device in gated if device.drain != node]
    output_cascodes = [device for device in on_net(devices, OUTPUT, "d")
                       if device.source in {output.drain for output in outputs}]
    if not outputs or not output_cascodes:
        raise EstimateError(f"no cascoded output of the mirror on {INPUT} reaches {OUTPUT}")
    one_source(output_cascodes, "b1 output")
    feeds = [device for device in on_input if device not in input_cascodes]
    return Mirror(tuple(input_cascodes), tuple(inputs), tuple(outputs),
                  tuple(output_cascodes), tuple(feeds))


def branch_devices(devices, branch):
    """(output cascodes, bottom devices under them) of one branch."""
    cascodes = on_net(devices, branch, "d")
    if not cascodes:
        raise EstimateError(f"no device has its drain on {branch}")
    node = one_source(cascodes, branch)
    bottoms = on_net(devices, node, "d")
    if not bottoms:
        raise EstimateError(f"{branch}: no device under its cascodes on {node}")
    return tuple(cascodes), tuple(bottoms)


def op_devices(devices):
    """Devices whose op values the estimates read, in netlist order."""
    mirror = b1_mirror(devices)
    instance = mirror.inputs[0].path.split(".")[0]
    wanted = {device.path for device in devices if device.path.split(".")[0] == instance}
    for group in (mirror.input_cascodes, mirror.inputs, mirror.outputs,
                  mirror.output_cascodes, mirror.feeds):
        wanted.update(device.path for device in group)
    for branch in ROUT_BRANCHES:
        for group in branch_devices(devices, branch):
            wanted.update(device.path for device in group)
    return [device for device in devices if device.path in wanted]


# ----------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------

@dataclass(frozen=True)
class OpPoint:
    devices: dict       # {device path: {parameter: value}}


def figure_name(path, parameter):
    return f"{path.replace('.', '_')}_{parameter}"


def op_deck(deck, devices):
    """The ac bench with its .control block replaced by b1's top-up and prints of each device.

    The top-up ends on the op at which the ac bench runs its analysis, with
    b1 at its target. Returns the deck and {figure name: (device path,
    parameter)}.
    """
    names = {}
    body = benches.b1_topup_commands()
    for device in devices:
        for parameter in PARAMETERS:
            names[figure_name(device.path, parameter)] = (device.path, parameter)
            body.append(f"let {figure_name(device.path, parameter)} = "
                        f"@n.{DUT}.{device.path}.n{device.model}[{parameter}]")
    if len(names) != len(devices) * len(PARAMETERS):
        raise EstimateError("two figures of the op share one name")
    body += [f"print {name}" for name in names]
    try:
        return benches.with_control(deck, body), names
    except benches.BenchError as error:
        raise EstimateError(str(error)) from None


def op_point(found, names):
    """The op point from the printed figures."""
    devices = {}
    for name, (where, parameter) in names.items():
        if name not in found:
            raise EstimateError(f"the op printed no {name}")
        value = found[name]
        if isinstance(value, bool) or not isinstance(value, (int, float)) \
                or not math.isfinite(value):
            raise EstimateError(f"{name} = {value!r} is no finite number")
        devices.setdefault(where, {})[parameter] = float(value)
    return OpPoint(devices)


def run_op(folder, bench=None, block=BLOCK, cells=CELLS):
    """Op values of every device the estimates read, from the ac bench at tt with b1 topped up."""
    devices = op_devices(block_devices(block, cells))
    try:
        deck, names = op_deck(benches.deck("ac", typical(), bench), devices)
    except benches.BenchError as error:
        raise EstimateError(str(error)) from None
    return op_point(ngspice.run(deck, folder, list(names)), names)


def run_bench(name, folder, figures, bench=None):
    try:
        return benches.run(name, typical(), folder, list(figures), bench)
    except benches.BenchError as error:
        raise EstimateError(str(error)) from None


# ----------------------------------------------------------------------
# Estimates
# ----------------------------------------------------------------------

def value(op, device, parameter):
    if device.path not in op.devices:
        raise EstimateError(f"no op values of {device.path}")
    if parameter not in op.devices[device.path]:
        raise EstimateError(f"no {parameter} of {device.path}")
    return op.devices[device.path][parameter]


def total(op, devices, *parameters):
    return sum(value(op, device, parameter) for device in devices for parameter in parameters)


def node_capacitance(op, devices, net):
    """Sum over every device terminal on a net, gates by cgg, drains and sources
    by their intrinsic and junction parts."""
    found = 0.0
    for device in devices:
        for terminal in device.terminals_on(net):
            if terminal == "g":
                found += value(op, device, "cgg")
            elif terminal == "d":
                found += value(op, device, "cdd") + value(op, device, "cjd")
            elif terminal == "s":
                found += value(op, device, "css") + value(op, device, "cjs")
            else:
                raise EstimateError(f"{device.path} has its bulk on {net}")
    if not found > 0:
        raise EstimateError(f"capacitance on {net} is {found}")
    return found


def positive(amount, what):
    if not amount > 0:
        raise EstimateError(f"{what} is {amount}, not positive")
    return amount


def b1_loop(op, devices):
    mirror = b1_mirror(devices)
    node_in = mirror.input_cascodes[0].source
    node_out = mirror.output_cascodes[0].source
    return Loop(
        gm_in=positive(total(op, mirror.inputs, "gm"), "gm of b1's inputs"),
        gm_out=positive(total(op, mirror.outputs, "gm"), "gm of b1's outputs"),
        c_in=node_capacitance(op, devices, INPUT),
        gm_cascode_in=positive(total(op, mirror.input_cascodes, "gm", "gmb"),
                               "gm of b1's input cascodes"),
        c_node_in=node_capacitance(op, devices, node_in),
        gm_cascode_out=positive(total(op, mirror.output_cascodes, "gm", "gmb"),
                                "gm of b1's output cascodes"),
        c_node_out=node_capacitance(op, devices, node_out))


def rout_estimates(op, devices):
    """gm2 ro2 ro1 of each branch of the rout bench, in MOhm.

    gm2 is gm + gmb of the cascodes, whose bulk stays on its rail while
    their source moves.
    """
    found = {}
    for branch in ROUT_BRANCHES:
        cascodes, bottoms = branch_devices(devices, branch)
        gm = positive(total(op, cascodes, "gm", "gmb"), f"gm of {branch}'s cascodes")
        ro_cascode = 1 / positive(total(op, cascodes, "gds"), f"gds of {branch}'s cascodes")
        ro_bottom = 1 / positive(total(op, bottoms, "gds"), f"gds of {branch}'s bottom devices")
        found[f"{branch}_mohm"] = gm * ro_cascode * ro_bottom / 1e6
    return found


# ----------------------------------------------------------------------
# Comparisons
# ----------------------------------------------------------------------

def ratio(estimate, bench, what):
    for figure, side in ((estimate, "estimate"), (bench, "bench")):
        if isinstance(figure, bool) or not isinstance(figure, (int, float)):
            raise EstimateError(f"{what}: the {side} figure {figure!r} is no number")
        if not math.isfinite(figure) or figure <= 0:
            raise EstimateError(f"{what}: the {side} figure {figure!r} is not positive")
    return estimate / bench


def f3db_agrees(estimate, bench):
    return abs(ratio(estimate, bench, "f3db") - 1) <= F3DB_SPREAD


def rout_agrees(estimate, bench, what="rout"):
    found = ratio(estimate, bench, what)
    return 1 / ROUT_FACTOR <= found <= ROUT_FACTOR


def rout_misses(estimates, bench):
    """Figures of the rout bench that their estimate misses by more than the factor."""
    misses = []
    for name in ROUT_FIGURES:
        for table, side in ((estimates, "estimates"), (bench, "bench")):
            if name not in table:
                raise EstimateError(f"the {side} hold no {name}")
        if not rout_agrees(estimates[name], bench[name], name):
            misses.append(name)
    return misses


# ----------------------------------------------------------------------
# Start-up
# ----------------------------------------------------------------------

def hand_startup(corners, iref_ua):
    """C dV / I of the start-up in us at each corner, with the block resized
    from sizes.json at tt exactly as the sizing sizes it."""
    table = load_table()
    sizes = json.loads(SIZES.read_text())
    core = from_sizes(sizes["core"])
    point = typical()
    models = models_at(table, core, point)
    block = size_block(core, models.core, models.sink, models.bias, models.pmos, point.vdd,
                       BlockChoices())
    if block_sizes(block) != sizes["block"]["devices"]:
        raise EstimateError("the block resized from sizes.json differs from its devices there")
    found = {}
    for corner in corners:
        if corner.name not in iref_ua:
            raise EstimateError(f"no iref at {corner.name}")
        _, _, time = startup(block, models_at(table, core, corner), corner.vdd,
                             iref_ua[corner.name] * 1e-6)
        found[corner.name] = time * 1e6
    return found


def weakest(times):
    """The corner whose start-up takes longest, the first of equals."""
    if not times:
        raise EstimateError("no start-up times to choose from")
    return max(times, key=lambda name: times[name])


def startup_agrees(measured, hand):
    found = ratio(measured, hand, "start-up")
    return 1 / STARTUP_FACTOR <= found <= STARTUP_FACTOR


def release_deck(corner, cells=CELLS):
    """The startup bench holding the zero state at the corner's supply and
    releasing it, to time iref to 90 % of the started op."""
    volts = f"{corner.vdd:g}"
    commands = [
        f"alterparam vic={volts}", f"alterparam vrun={volts}", f"alterparam vfrom={volts}",
        "reset", "op", "let started = i(vref)", "set opplot = $curplot",
        "tran 2n 5u", "let iref_t = i(vref)", "let target = 0.9 * {$opplot}.started",
        "meas tran release_s when iref_t=$&target rise=1",
        "let release_us = release_s * 1e6", "print release_us"]
    try:
        return benches.with_control(benches.deck("startup", corner, cells=cells), commands)
    except benches.BenchError as error:
        raise EstimateError(str(error)) from None


# ----------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m rebar.bias.estimates")
    parser.add_argument("folder", help="new folder for the runs, emptied first")
    args = parser.parse_args(argv)
    folder = Path(args.folder)
    try:
        devices = block_devices()
        op = run_op(folder / "op")
        f3db = run_bench("ac", folder / "ac", ["f3db_mhz"])["f3db_mhz"]
        rout = run_bench("rout", folder / "rout", ROUT_FIGURES)
        loop = b1_loop(op, devices)
        estimated = rout_estimates(op, devices)
    except (EstimateError, ngspice.SimError, OSError) as error:
        print(f"estimates: {error}", file=sys.stderr)
        return 1

    rows = [("f3db_mhz simple", f3db_simple(loop), f3db),
            ("f3db_mhz two-node", f3db_two_node(loop), f3db)]
    rows += [(name, estimated[name], rout[name]) for name in ROUT_FIGURES]
    print(f"{'figure':<20}{'estimate':>12}{'bench':>12}{'ratio':>8}  agrees")
    for name, estimate, bench in rows:
        agrees = f3db_agrees(estimate, bench) if name.startswith("f3db") else \
            rout_agrees(estimate, bench, name)
        print(f"{name:<20}{estimate:>12.4g}{bench:>12.4g}{estimate / bench:>8.3f}  "
              f"{'yes' if agrees else 'no'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
