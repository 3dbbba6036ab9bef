# ----------------------------------------------------------------------
# rebar/bias/saturation.py  VDS - VDSAT of the block's held devices
# ----------------------------------------------------------------------

import argparse
import math
import re
import sys
import textwrap
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from rebar.bias import benches, ngspice
from rebar.bias.block import B1, B1_TOPPED, SINK_VOLTS, SOURCE_VOLTS
from rebar.bias.corners import CornerError, crossings, main_corners
from rebar.bias.publish import head, section

ROOT    = Path(__file__).resolve().parents[2]
NETLIST = ROOT / "cells" / "rebar_bias.spice"
REPORT  = ROOT / "doc" / "reports" / "saturation.rst"
RUNS    = ROOT / "build" / "saturation"
COMMAND = "python -m rebar.bias.saturation"
TOP     = "rebar_bias"

MARGIN       = 0.050       # V of VDS - VDSAT that every held device keeps
B1_TARGET    = B1_TOPPED   # A in b1 for the second condition
TOP_UP_RUNS  = 3           # ops at most after the own-current op to settle the top-up
TOP_UP_BOUND = 1e-9        # A between b1 and its target after them
AGREEMENT    = 1e-3        # V between a device's vds and its nodes' difference

KIT_MOS      = {"sg13_hv_nmos": 1, "sg13_hv_pmos": -1, "sg13_lv_nmos": 1, "sg13_lv_pmos": -1}
KIT_PASSIVES = ("rppd", "rsil", "rhigh")
STARTUP      = "bias_startup_"
GROUNDS      = ("0", "gnd")

OWN, TOPPED = "own", "b1_100ua"
CONDITIONS  = {OWN: "own currents", TOPPED: "b1 at 100 uA"}


class SaturationError(RuntimeError):
    """A netlist, bench or run from which no margin can be had."""


# ----------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------

@dataclass(frozen=True)
class Device:
    path: str        # under the block's instance, e.g. xsink.xmca1
    model: str
    drain: str
    gate: str
    source: str
    bulk: str
    size: tuple      # the instance's parameters as written
    cell: str        # cell of the block's own instance that holds it

    @property
    def polarity(self):
        return KIT_MOS[self.model]

    @property
    def dummy(self):
        return self.gate == self.source

    @property
    def startup(self):
        return self.cell.startswith(STARTUP)

    @property
    def held(self):
        return not (self.dummy or self.startup)

    def parameter(self, dut, name):
        return f"@n.{dut}.{self.path}.n{self.model}[{name}]"


def logical_lines(path):
    lines = []
    for raw in Path(path).read_text().splitlines():
        text = raw.strip()
        if not text or text.startswith("*"):
            continue
        if text.startswith("+"):
            if not lines:
                raise SaturationError(f"{path}: a continuation line opens the file")
            lines[-1] += " " + text[1:].strip()
        else:
            lines.append(text)
    return lines


def read_cells(path, cells=None):
    """Pins and body lines of every .subckt of a netlist and its includes, by name."""
    path = Path(path)
    if not path.is_file():
        raise SaturationError(f"{path}: no such netlist")
    cells = {} if cells is None else cells
    body = None
    for line in logical_lines(path):
        words = line.lower().split()
        if words[0] == ".include":
            included = path.parent / line.split(None, 1)[1].strip().strip("'\"")
            read_cells(included, cells)
        elif words[0] == ".subckt":
            if body is not None or len(words) < 2:
                raise SaturationError(f"{path}: cannot read '{line}'")
            if words[1] in cells:
                raise SaturationError(f"{path}: {words[1]} is defined twice")
            body = []
            cells[words[1]] = ([word for word in words[2:] if "=" not in word], body)
        elif words[0] == ".ends":
            body = None
        elif body is not None:
            body.append(words)
    if body is not None:
        raise SaturationError(f"{path}: a .subckt has no .ends")
    return cells


def devices_of(cells, top=TOP):
    """Every kit MOS device under the top cell, its nets named at the top cell."""
    if top not in cells:
        raise SaturationError(f"the netlist defines no subcircuit {top}")
    found = []

    def expand(name, prefix, nets, cell, chain):
        for words in cells[name][1]:
            letter = words[0][0]
            if letter == "m":
                raise SaturationError(f"{name}: {words[0]} is a MOS outside the kit's subcircuits")
            if letter != "x":
                continue
            head = []
            for word in words[1:]:
                if "=" in word:
                    break
                head.append(word)
            if len(head) < 2:
                raise SaturationError(f"{name}: cannot read instance {words[0]}")
            model, nodes = head[-1], head[:-1]
            params = tuple(words[len(head) + 1:])
            mapped = [node if node in GROUNDS else nets.get(node, prefix + node) for node in nodes]
            path = prefix + words[0]
            if model in cells:
                pins = cells[model][0]
                if model in chain or len(pins) != len(nodes):
                    raise SaturationError(f"{name}: {words[0]} does not fit cell {model}")
                expand(model, path + ".", dict(zip(pins, mapped)), cell or model,
                       chain + (model,))
            elif model in KIT_MOS:
                if len(nodes) != 4:
                    raise SaturationError(f"{name}: {words[0]} has {len(nodes)} nodes, not 4")
                found.append(Device(path, model, *mapped, params, cell or name))
            elif model not in KIT_PASSIVES:
                raise SaturationError(f"{name}: {words[0]} calls {model}, which is neither "
                                      f"a cell of the netlist nor a device of the kit")

    expand(top, "", {pin: pin for pin in cells[top][0]}, None, (top,))
    if not found:
        raise SaturationError(f"{top} holds no kit MOS device")
    return found


def read_devices(path=NETLIST):
    """(pins of the block, its kit MOS devices) from its netlist."""
    cells = read_cells(path)
    devices = devices_of(cells)
    return cells[TOP][0], devices


@dataclass(frozen=True)
class Row:
    """Parallel units of one device: same cell, size and four nets."""
    devices: tuple

    @property
    def first(self):
        return self.devices[0]

    @property
    def label(self):
        return self.first.path


def natural(text):
    return [int(part) if part.isdigit() else part for part in re.split(r"(\d+)", text)]


def rows_of(devices):
    groups = {}
    for device in sorted(devices, key=lambda device: natural(device.path)):
        parent = device.path.rpartition(".")[0]
        key = (parent, device.model, device.drain, device.gate, device.source, device.bulk,
               device.size)
        groups.setdefault(key, []).append(device)
    return [Row(tuple(units)) for units in groups.values()]


# ----------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------

@dataclass(frozen=True)
class Bench:
    dut: str
    nodes: dict      # net of the block's pins -> node of the bench


DUT_LINE  = re.compile(rf"^(x\S*)\s+(.*?)\s+{TOP}\s*$", re.IGNORECASE | re.MULTILINE)
# The dc bench draws b1_in's top-up from ground with iin, so a positive
# value adds current into the b1 mirror's input.
TOP_UP_LINE = re.compile(r"^iin\s+(?:gnd|0)\s+b1_in\s+0\s*$", re.IGNORECASE | re.MULTILINE)


def b1_current():
    return B1.current


def bench_of(text, pins):
    found = DUT_LINE.findall(text)
    if len(found) != 1:
        raise SaturationError(f"the dc bench has {len(found)} instances of {TOP}, "
                              f"where one is expected")
    dut, nodes = found[0][0].lower(), found[0][1].lower().split()
    if len(nodes) != len(pins):
        raise SaturationError(f"the dc bench's {dut} has {len(nodes)} nodes for "
                              f"{len(pins)} pins of {TOP}")
    return Bench(dut, dict(zip(pins, nodes)))


def node_of(bench, net):
    node = bench.nodes.get(net, f"{bench.dut}.{net}")
    return None if node in GROUNDS else node


def nets_of(devices):
    nets = set()
    for device in devices:
        nets.update((device.drain, device.gate, device.source))
    return sorted(nets, key=natural)


def names_of(devices, nets):
    names = ["b1_current"]
    names += [f"v{number}" for number in range(len(nets))]
    for number in range(len(devices)):
        names += [f"d{number}_vds", f"d{number}_vdsat"]
    return names


def deck(corner, devices, nets, top_up, pins):
    """The dc bench at a corner, b1_in topped up, printing every figure of the devices."""
    text = benches.deck("dc", corner)
    bench = bench_of(text, pins)
    text, count = TOP_UP_LINE.subn(f"iin GND b1_in {top_up:.9e}", text)
    if count != 1:
        raise SaturationError("the dc bench has no line 'iin GND b1_in 0' to top up b1")

    commands = ["op", f"let b1_current = {b1_current()}", "print b1_current"]
    for number, net in enumerate(nets):
        node = node_of(bench, net)
        commands += [f"let v{number} = " + (f"v({node})" if node else "0"), f"print v{number}"]
    for number, device in enumerate(devices):
        commands += [f"let d{number}_vds = {device.parameter(bench.dut, 'vds')}",
                     f"let d{number}_vdsat = {device.parameter(bench.dut, 'vdss')}",
                     f"print d{number}_vds d{number}_vdsat"]
    return benches.with_control(text, commands)


# ----------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------

@dataclass(frozen=True)
class Figure:
    vds: float
    vdsat: float

    @property
    def margin(self):
        return self.vds - self.vdsat


def figure_of(polarity, vds, vdsat, drain, source, name="device"):
    """VDS and VDSAT of a device in its own sense, from its reported figures and nodes.

    The kit's PSP instances report a pmos's vds and vdss as positive, so
    the sense of VDS comes from the nodes, and the reported vds must agree
    with them in size.
    """
    across = polarity * (drain - source)
    if abs(abs(vds) - abs(across)) > AGREEMENT:
        raise SaturationError(f"{name}: vds {vds:.4f} V against {across:.4f} V between "
                              f"its drain and source")
    return Figure(across, abs(vdsat))


@dataclass(frozen=True)
class Run:
    b1: float
    volts: dict      # net -> V
    figures: dict    # device path -> Figure


def run_of(found, devices, nets, title="run"):
    """The b1 current, node voltages and device figures of one run's printed values."""
    missing = [name for name in names_of(devices, nets) if name not in found]
    if missing:
        raise SaturationError(f"{title}: no value for {', '.join(missing[:5])}")
    bad = [name for name, value in found.items() if not math.isfinite(value)]
    if bad:
        raise SaturationError(f"{title}: {', '.join(bad[:5])} is not a finite number")

    volts = {net: found[f"v{number}"] for number, net in enumerate(nets)}
    figures = {}
    for number, device in enumerate(devices):
        vds, vdsat = found[f"d{number}_vds"], found[f"d{number}_vdsat"]
        figures[device.path] = figure_of(device.polarity, vds, vdsat, volts[device.drain],
                                         volts[device.source], f"{title}: {device.path}")
    return Run(found["b1_current"], volts, figures)


def top_up(own, measure, runs=TOP_UP_RUNS, target=B1_TARGET, bound=TOP_UP_BOUND):
    """(top-up, run) that brings b1 to its target, from the own-current run.

    measure(top_up) returns a Run. Each step is a secant on the last two
    runs, the first with a unit gain, and the last run must land within
    bound of the target.
    """
    points = [(0.0, own.b1)]
    gain = 1.0
    run = own
    for _ in range(runs):
        if abs(points[-1][1] - target) <= bound:
            break
        if len(points) > 1:
            (before, was), (after, now) = points[-2:]
            if now == was:
                raise SaturationError(f"b1 does not follow the top-up at b1_in "
                                      f"({now * 1e6:.4f} uA at {after * 1e6:.4f} uA)")
            gain = (now - was) / (after - before)
        value = points[-1][0] + (target - points[-1][1]) / gain
        run = measure(value)
        points.append((value, run.b1))
    value, current = points[-1]
    if abs(current - target) > bound:
        raise SaturationError(f"b1 carries {current * 1e6:.4f} uA after {runs} top-up runs, "
                              f"more than {bound * 1e9:.0f} nA from {target * 1e6:.0f} uA")
    return value, run


# ----------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------

def corners_of():
    """(corners, crossings), the typical corner not repeated."""
    mains, crossed = main_corners(), crossings()
    names = [corner.name for corner in mains + crossed]
    if len(set(names)) != len(names):
        raise SaturationError("the corner tables repeat a point name")
    return mains, crossed


@dataclass(frozen=True)
class Point:
    corner: object
    own: Run
    top_up: float
    topped: Run


def run_point(corner, devices, pins, folder):
    nets = nets_of(devices)

    def measure(value, label):
        title = f"{corner.name} {label}"
        text = deck(corner, devices, nets, value, pins)
        text = f"* saturation {title}\n" + text
        found = ngspice.run(text, folder / label, names_of(devices, nets))
        return run_of(found, devices, nets, title)

    own = measure(0.0, OWN)
    steps = iter(range(1, TOP_UP_RUNS + 1))
    value, topped = top_up(own, lambda value: measure(value, f"{TOPPED}_{next(steps)}"))
    return Point(corner, own, value, topped)


def run_all(devices, pins, corners, workers, folder=RUNS):
    with ThreadPoolExecutor(max_workers=max(1, workers)) as pool:
        futures = [pool.submit(run_point, corner, devices, pins, folder / corner.name)
                   for corner in corners]
        try:
            return [future.result() for future in futures]
        except BaseException:
            for future in futures:
                future.cancel()
            raise


# ----------------------------------------------------------------------
# Least margins
# ----------------------------------------------------------------------

@dataclass(frozen=True)
class Least:
    row: Row
    margin: float
    point: str
    condition: str


def least(row, entries):
    """Least margin of a row's units over (point, condition, {path: margin}) entries."""
    worst = None
    for point, condition, margins in entries:
        for device in row.devices:
            if device.path not in margins:
                raise SaturationError(f"{point} {condition}: no figure of {device.path}")
            value = margins[device.path]
            if worst is None or value < worst.margin:
                worst = Least(row, value, point, condition)
    if worst is None:
        raise SaturationError(f"no run holds {row.label}")
    return worst


def entries_of(results):
    found = []
    for point in results:
        for condition, run in ((OWN, point.own), (TOPPED, point.topped)):
            found.append((point.corner.name, condition,
                          {path: figure.margin for path, figure in run.figures.items()}))
    return found


def ranking(rows, entries):
    """Least margin of every row, the worst first."""
    return sorted((least(row, entries) for row in rows),
                  key=lambda item: (item.margin, natural(item.row.label)))


def under(ranked, limit=MARGIN):
    return [item for item in ranked if item.margin < limit]


def verdict(ranked, points_count):
    short = under(ranked)
    if not short:
        return (f"saturation: verdict: every held device keeps {MARGIN * 1e3:.0f} mV "
                f"at {points_count} points and both currents")
    worst = short[0]
    return (f"saturation: verdict: {len(short)} of {len(ranked)} device rows under "
            f"{MARGIN * 1e3:.0f} mV, the worst {worst.row.label} at {worst.margin * 1e3:.1f} mV "
            f"({worst.point}, {CONDITIONS[worst.condition]})")


# ----------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------

def paragraph(text):
    """Wrapped lines of a paragraph, no inline literal broken across them."""
    words = re.sub(r"``.*?``", lambda match: match.group(0).replace(" ", "\0"),
                   " ".join(text.split()))
    return [line.replace("\0", " ") for line in textwrap.wrap(words, 72)] + [""]


def numeric(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def table(header, rows):
    """A simple table, its columns of figures right aligned."""
    columns = list(zip(*([header] + rows)))
    widths = [max(len(cell) for cell in column) for column in columns]
    right = [all(numeric(cell) for cell in column[1:]) for column in columns]
    rule = "  ".join("=" * width for width in widths)

    def line(cells):
        return "  ".join(cell.rjust(width) if flush else cell.ljust(width)
                         for cell, width, flush in zip(cells, widths, right)).rstrip()

    return [rule, line(header), rule] + [line(cells) for cells in rows] + [rule, ""]


def nets_text(device):
    return f"{device.drain} {device.gate} {device.source}"


def report(devices, ranked, results, counts, command=COMMAND):
    """Text of the report; counts holds the numbers of corners and of crossings."""
    held = [device for device in devices if device.held]
    left = [device for device in devices if not device.held]
    main_count, cross_count = counts
    limit = f"{MARGIN * 1e3:.0f} mV"
    lines = head("doc/reports/saturation.rst", "saturation margins of the bias generator",
                 f"generated by rebar.bias.saturation from cells/rebar_bias.spice; "
                 f"do not edit by hand, run {command}",
                 "Saturation margins of the bias generator")

    lines += section(1, "Runs")
    lines += paragraph(f"""
        The block's schematic netlist ran an op in ngspice inside the dc bench,
        with vdd and every branch held as that bench holds them (sinks at {SINK_VOLTS:g} V,
        sources at {SOURCE_VOLTS:g} V), at the {main_count} corners of the block's table and the
        {cross_count} crossings, one run folder and one thread each. Every point ran
        at the branches' own currents and again with b1 at 100 uA. The margin of a
        device is VDS - VDSAT, where VDS is taken between its drain and source nodes
        in the sense of its type and VDSAT is the saturation voltage (vdss) that the
        kit's PSP instance reports. The vds that the instance reports must agree with
        the nodes within {AGREEMENT * 1e3:.0f} mV. Every held device must keep at least
        {limit} at every point and at both currents.""")
    lines += paragraph(f"""
        Every figure of this report was made by ``{command}``. A device under {limit}
        is a finding, listed in section 5, and does not fail the command, which
        fails only when a run gives no figure. ``{command} --check`` fails when
        this report differs from a fresh run.""")

    lines += section(2, "Devices")
    lines += paragraph(f"""
        The netlist holds {len(devices)} kit MOS devices, of which {len(held)} are held.
        A device whose gate is on its source net is a dummy, and every device of a
        cell named {STARTUP}* belongs to the start-up, which is out of saturation in
        the working state by design. Neither is held. Parallel units of one device,
        on the same four nets and of the same size, share a row of the margin table.""")
    if left:
        lines += paragraph("The devices left out are listed below, with their drain, "
                           "gate and source nets.")
        lines += table(["Device", "Model", "Nets", "Reason"],
                       [[device.path, device.model, nets_text(device),
                         "dummy" if device.dummy else "start-up"] for device in left])
    else:
        lines += paragraph("No device is left out.")

    lines += section(3, "Top-up of b1")
    lines += paragraph(f"""
        For the second current the dc bench's iin, which feeds b1_in from ground, is
        set by at most {TOP_UP_RUNS} ops after the one at the branches' own currents, each a
        secant step on the two runs before it, the first with a gain of one. b1 must
        then lie within {TOP_UP_BOUND * 1e9:.0f} nA of 100 uA. The currents at each
        point are listed below.""")
    lines += table(["Point", "b1 own (uA)", "Top-up (uA)", "b1 topped (uA)"],
                   [[point.corner.name, f"{point.own.b1 * 1e6:.3f}", f"{point.top_up * 1e6:.3f}",
                     f"{point.topped.b1 * 1e6:.3f}"] for point in results])

    lines += section(4, "Margins")
    lines += paragraph("""
        The least margin of every row over both currents and every point is listed
        below, the worst first, with the row's drain, gate and source nets. Where two
        runs give the same least margin, the row names the first point in the order
        of section 3, and the own currents before b1 at 100 uA.""")
    lines += table(["Device", "Units", "Model", "Nets", "Least (mV)", "Point", "Current"],
                   [[item.row.label, str(len(item.row.devices)), item.row.first.model,
                     nets_text(item.row.first), f"{item.margin * 1e3:.1f}", item.point,
                     CONDITIONS[item.condition]] for item in ranked])

    lines += section(5, f"Devices under {limit}")
    short = under(ranked)
    if short:
        lines += paragraph(f"The rows below keep less than {limit} at their worst point.")
        lines += table(["Device", "Least (mV)", "Point", "Current"],
                       [[item.row.label, f"{item.margin * 1e3:.1f}", item.point,
                         CONDITIONS[item.condition]] for item in short])
    else:
        lines += paragraph(f"Every held device keeps {limit} at every point and current.")
    text = "\n".join(lines).rstrip() + "\n"
    return re.sub(r"\n{3,}", "\n\n", text)


def printed(ranked):
    lines = [f"{'device':<16} {'units':>5} {'least mV':>9}  {'point':<18} current"]
    for item in ranked:
        lines.append(f"{item.row.label:<16} {len(item.row.devices):>5} "
                     f"{item.margin * 1e3:>9.1f}  {item.point:<18} {CONDITIONS[item.condition]}")
    return "\n".join(lines)


# ----------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------

def shown(path):
    path = Path(path).resolve()
    return path.relative_to(ROOT) if path.is_relative_to(ROOT) else path


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND)
    parser.add_argument("--check", action="store_true",
                        help="compare a fresh run with the committed report")
    parser.add_argument("--workers", type=int, default=ngspice.workers())
    parser.add_argument("--out", type=Path, default=REPORT)
    args = parser.parse_args(argv)
    try:
        pins, devices = read_devices()
        held = [device for device in devices if device.held]
        mains, crossed = corners_of()
        corners = mains + crossed
        results = run_all(held, pins, corners, args.workers)
        ranked = ranking(rows_of(held), entries_of(results))
        text = report(devices, ranked, results, (len(mains), len(crossed)))
    except (SaturationError, ngspice.SimError, benches.BenchError, CornerError,
            OSError) as error:
        print(f"saturation: {error}", file=sys.stderr)
        print("saturation: verdict: no verdict, the run failed")
        return 1

    print(printed(ranked))
    short = under(ranked)
    if short:
        print(f"under {MARGIN * 1e3:.0f} mV: " + ", ".join(item.row.label for item in short))
    if args.check:
        if not args.out.is_file() or args.out.read_text() != text:
            print(f"saturation: {shown(args.out)} differs from a fresh run", file=sys.stderr)
            print(verdict(ranked, len(corners)))
            return 1
        print(f"saturation: {shown(args.out)} equals a fresh run")
    else:
        args.out.parent.mkdir(parents=True, exist_ok=True)
        args.out.write_text(text)
        print(shown(args.out))
    print(verdict(ranked, len(corners)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
