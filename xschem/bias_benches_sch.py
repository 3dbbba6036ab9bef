# ----------------------------------------------------------------------
# xschem/bias_benches_sch.py  types out the testbenches of the block
# ----------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

from rebar.bias.block import BRANCHES, SINK_VOLTS, SOURCE_VOLTS
from rebar.views.sheet import XSCHEM_VERSION, Sheet, code, pin_places

ROOT  = Path(__file__).resolve().parents[1]
CELLS = ROOT / "cells"
RULER = "* " + "-" * 70
ROW   = 300

BENCHES = ("dc", "ac", "rout", "supply")


# ----------------------------------------------------------------------
# Sheet of every bench
# ----------------------------------------------------------------------

def held(branch):
    return SINK_VOLTS if branch.sense == "sink" else SOURCE_VOLTS


def circuit(sheet, b1_ac):
    """The block fed from {vdd}, iref read at vss_ref, every output held."""
    pins = pin_places(CELLS / "rebar_bias.sym")
    nets = {pin: pin for pin in pins}
    nets["vss"] = "GND"
    sheet.place("rebar_bias.sym", 0, 0, "name=xdut", pins, nets)
    sheet.place("vsource.sym", -600, ROW, "name=vsupply value=\\{vdd\\} savecurrent=false",
                Sheet.TWO_PINS, {"p": "vdd", "m": "GND"})
    sheet.place("vsource.sym", -450, ROW, "name=vref value=0 savecurrent=false",
                Sheet.TWO_PINS, {"p": "vss_ref", "m": "GND"})
    value = "0 ac 1" if b1_ac else "0"
    sheet.place("isource.sym", -300, ROW, f'name=iin value="{value}"', Sheet.TWO_PINS,
                {"p": "GND", "m": "b1_in"})
    for index, branch in enumerate(BRANCHES):
        sheet.place("vsource.sym", 150 * index, 2 * ROW,
                    f"name=v{branch.name} value={held(branch):g} savecurrent=false",
                    Sheet.TWO_PINS, {"p": branch.name, "m": "GND"})


def current(branch):
    """Current out of the block at a branch, positive for its sense."""
    sign = "-" if branch.sense == "sink" else ""
    return f"{sign}i(v{branch.name})"


def dc_commands():
    lines = ["op", "let iref = i(vref)", "let iref_ua = iref * 1e6", "print iref_ua"]
    for branch in BRANCHES:
        lines += [f"let {branch.name}_ratio = {current(branch)} / ({branch.ratio} * iref)",
                  f"print {branch.name}_ratio"]
    return lines


def ac_commands():
    return ["ac dec 40 1e3 1e10",
            "let gain = mag(i(vb1))",
            "let norm = gain / gain[0]",
            "meas ac f3db_hz when norm = 0.7071 fall = 1",
            "let f3db_mhz = f3db_hz / 1e6",
            "print f3db_mhz"]


def rout_commands():
    lines = []
    for branch in BRANCHES:
        if not branch.row4:
            continue
        volts = held(branch)
        lines += [f"dc v{branch.name} {volts - 0.1:g} {volts + 0.1:g} 0.1",
                  f"let {branch.name}_mohm = 0.2 / abs(i(v{branch.name})[2] - "
                  f"i(v{branch.name})[0]) / 1e6",
                  f"print {branch.name}_mohm"]
    return lines


def supply_commands():
    lines = ["dc vsupply 3.0 3.6 0.6", "let iref = i(vref)",
             "let iref_pct = 100 * (iref[1] / iref[0] - 1)", "print iref_pct"]
    for branch in BRANCHES:
        lines += [f"let out_{branch.name} = {current(branch)}",
                  f"let {branch.name}_pct = 100 * (out_{branch.name}[1] / out_{branch.name}[0] - 1)",
                  f"print {branch.name}_pct"]
    return lines


COMMANDS = {"dc": dc_commands, "ac": ac_commands, "rout": rout_commands,
            "supply": supply_commands}


def schematic_text(bench):
    sheet = Sheet()
    circuit(sheet, bench == "ac")
    control = "\n".join([".lib cornerMOShv.lib mos_tt", ".lib cornerRES.lib res_typ",
                         ".param vdd=3.3", ".control", "set num_threads=1",
                         *COMMANDS[bench](), ".endc"])
    banner = "\n".join([RULER, f"* xschem/{bench}.spice  netlisted by xschem from xschem/{bench}.sch",
                        RULER])
    head = [f"v {{xschem version={XSCHEM_VERSION} file_version=1.2",
            RULER, f"* xschem/{bench}.sch  {bench} testbench of the bias generator, typed out "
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
