# ----------------------------------------------------------------------
# xschem/pair_sch.py  types out the pair testbench xschem/pair.sch
# ----------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

from rebar.build import BuildError, load_cases
from rebar.checks.pair_law import DATA_FILE, DIFF, KIND, TOTAL
from rebar.views.sheet import XSCHEM_VERSION, Sheet, code, pin_places

ROOT           = Path(__file__).resolve().parents[1]
GRID           = ROOT / "tests" / "cases"
CELLS          = ROOT / "cells"
RULER          = "* " + "-" * 70

# Bias of each pair case: tail current, gate common mode and drain voltage.
# I_SS sets 2 ID/gm = sqrt(I_SS/beta) near 300 mV at tt (inversion coefficient
# 14 to 19) and stays below the current at which the fitted beta peaks at any
# corner. The 0.45 um pair runs at 27.5 uA, 247 mV at tt, an inversion
# coefficient near 10.
BIAS = {
    # case                              I_SS    V_CM    V_D
    "nmos_pair_w4_l1":                ("75u",  "1.65", "2.5"),
    "nmos_pair_w1p5_l0p45":           ("27.5u", "1.65", "2.5"),
    "nmos_pair_w2_l2_interdigitated": ("30u",  "1.65", "2.5"),
    "pmos_pair_w3_l1":                ("15u",  "1.65", "0.8"),
    "pmos_pair_w3_l1_ring":           ("15u",  "1.65", "0.8"),
    "pmos_pair_w2_f3":                ("15u",  "1.65", "0.8"),
}

SWEEP_V = ("-0.5", "0.5", "1m")
PITCH   = 1000
ROW     = 300


# ----------------------------------------------------------------------
# Cases and symbols
# ----------------------------------------------------------------------

def pair_cases(grid):
    """(name, device) of every diff_pair case, in file order."""
    try:
        cases = [(spec.name, spec.device) for spec in load_cases(grid) if spec.kind == KIND]
    except BuildError as error:
        sys.exit(f"pair_sch: {error}")
    if not cases:
        sys.exit(f"pair_sch: {grid} holds no {KIND} case")
    missing = [name for name, _ in cases if name not in BIAS]
    if missing:
        sys.exit(f"pair_sch: no bias for {', '.join(missing)}")
    return cases


# ----------------------------------------------------------------------
# Testbench
# ----------------------------------------------------------------------

def pair_columns(sheet, cases):
    for index, (case, device) in enumerate(cases):
        iss, common_mode, drain = BIAS[case]
        x = PITCH * index
        net = {part: f"{case}_{part}" for part in ("g1", "g2", "d1", "d2", "s", "cm", "dr")}
        nmos = device == "sg13_hv_nmos"

        # cell through its own symbol
        pins = pin_places(CELLS / f"{case}.sym")
        sheet.place(f"{case}.sym", x, 0, f"name=x{index + 1}", pins,
                    {"g1": net["g1"], "g2": net["g2"], "d1": net["d1"], "d2": net["d2"],
                     "s": net["s"], "b": "GND" if nmos else "vdd"})

        # gates at V_CM +- V1/2; a pmos pair takes V1 the other way round so that ID1 - ID2 rises with V1
        half = 0.5 if nmos else -0.5
        for column, gate, gain in ((0, "g1", half), (1, "g2", -half)):
            sheet.place("vcvs.sym", x - 300 + 150 * column, ROW, f"name=E{gate}_{case} value={gain:g}",
                        Sheet.VCVS, {"p": net[gate], "m": net["cm"], "cp": "in", "cm": "GND"})
        sheet.place("vsource.sym", x, ROW, f"name=Vcm_{case} value={common_mode} savecurrent=false",
                    Sheet.TWO_PINS, {"p": net["cm"], "m": "GND"})

        # drains held through 0 V sources that read ID1 and ID2
        sheet.place("vsource.sym", x + 150, ROW, f"name=Vd_{case} value={drain} savecurrent=false",
                    Sheet.TWO_PINS, {"p": net["dr"], "m": "GND"})
        for column, drain_net in ((0, "d1"), (1, "d2")):
            ends = {"plus": net["dr"], "minus": net[drain_net]} if nmos else {"plus": net[drain_net], "minus": net["dr"]}
            sheet.place("ammeter.sym", x + 300 + 150 * column, ROW,
                        f"name=Vi{drain_net}_{case} savecurrent=false", Sheet.AMMETER, ends)

        # ideal tail
        ends = {"p": net["s"], "m": "GND"} if nmos else {"p": "vdd", "m": net["s"]}
        sheet.place("isource.sym", x + 600, ROW, f"name=Iss_{case} value={iss}", Sheet.TWO_PINS, ends)


def control(cases):
    lines = [".lib cornerMOShv.lib mos_tt", ".param vdd=3.3", ".control", "set num_threads=1",
             "dc V1 " + " ".join(SWEEP_V)]
    vectors = []
    for case, _ in cases:
        one, two = f"i(vid1_{case})", f"i(vid2_{case})"
        lines += [f"let {DIFF}{case} = {one} - {two}", f"let {TOTAL}{case} = {one} + {two}"]
        vectors += [DIFF + case, TOTAL + case]
    lines += ["set wr_singlescale", "set wr_vecnames", "option numdgt=12",
              f"wrdata {DATA_FILE} " + " ".join(vectors), ".endc"]
    return "\n".join(lines)


def schematic_text(cases):
    sheet = Sheet()
    sheet.place("vsource.sym", -600, 0, "name=V1 value=0 savecurrent=false", Sheet.TWO_PINS,
                {"p": "in", "m": "GND"})
    sheet.place("vsource.sym", -600, ROW, "name=Vdd value=\\{vdd\\} savecurrent=false", Sheet.TWO_PINS,
                {"p": "vdd", "m": "GND"})
    pair_columns(sheet, cases)

    banner = "\n".join([RULER, "* xschem/pair.spice  netlisted by xschem from xschem/pair.sch", RULER])
    head = [f"v {{xschem version={XSCHEM_VERSION} file_version=1.2",
            RULER, "* xschem/pair.sch  pair testbench, typed out by xschem/pair_sch.py", RULER, "}",
            "G {}", "K {}", "V {}", "S {}", "E {}"]
    tail = [code(-600, -600, "banner", banner, header=True),
            code(-600, 600, "commands", control(cases))]
    return "\n".join(head + sheet.records + tail) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="xschem/pair_sch.py")
    parser.add_argument("out", nargs="?", default=str(ROOT / "xschem" / "pair.sch"))
    parser.add_argument("--grid", default=str(GRID))
    args = parser.parse_args(argv)
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    Path(args.out).write_text(schematic_text(pair_cases(args.grid)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
