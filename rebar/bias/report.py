# ----------------------------------------------------------------------
# rebar/bias/report.py  sizing report of the bias generator
# ----------------------------------------------------------------------

import math
from enum import IntEnum

from rebar.bias.block import B1, B1_TOPPED, BRANCHES, RAMP_US
from rebar.bias.characterise import (
    ASPECT,
    EARLY_IC,
    FIT_IC,
    RES_WIDTHS,
    RESISTORS,
    VDS_EARLY,
    VDS_FIT,
    resistor_entry,
)
from rebar.bias.core import NMOS, PMOS, Choices
from rebar.bias.corners import crossings, main_corners
from rebar.bias.publish import head, section, table as _table


class Section(IntEnum):
    DESIGN           = 1
    CHARACTERISATION = 2
    TRADE            = 3
    CHOSEN           = 4
    ATTEMPTS         = 5
    SHARES           = 6
    BLOCK            = 7
    PREDICTED        = 8
    HEADROOM         = 9
    STARTUP          = 10
    SIMULATED        = 11


TITLES = {
    Section.DESIGN:           "Design",
    Section.CHARACTERISATION: "Characterisation",
    Section.TRADE:            "Inversion level against row 1 and the drift",
    Section.CHOSEN:           "Chosen core",
    Section.ATTEMPTS:         "Attempts at the crossings",
    Section.SHARES:           "Share of rsil in R",
    Section.BLOCK:            "Rest of the block",
    Section.PREDICTED:        "Predicted rows",
    Section.HEADROOM:         "Headroom",
    Section.STARTUP:          "Start-up",
    Section.SIMULATED:        "Simulated at tt",
}


def _section(number):
    return section(int(number), TITLES[number])


def percent(fraction):
    """A fraction as the report writes a limit, 0.05 as 5 %."""
    return f"{fraction * 100:g} %"


def _pct(value):
    return "" if value is None else f"{value * 100:+.1f}"


def characterisation(table):
    lines = _section(Section.CHARACTERISATION)
    low_ic, high_ic = FIT_IC
    lines += [
        f"Single devices of W/L {ASPECT:g} were swept at VDS {VDS_FIT:g} V with the bulk on the",
        "source, at the nine process and temperature points below. VT and beta",
        "per square come from a straight line through sqrt(2 ID) against VGS over",
        f"the points where the inversion coefficient lies between {low_ic:g} and {high_ic:g}, n",
        "from the peak of gm/ID in weak inversion, and the specific current of",
        f"one square from 2 n^2 beta UT^2. VA' is ID / (gds L) at VDS {VDS_EARLY:g} V and an",
        f"inversion coefficient of {EARLY_IC:g}. The figures below are those of L 2 um, the",
        "length of the core, and the table holds L 1 and 4 um as well.",
        "",
    ]
    for device, label in ((NMOS, "sg13_hv_nmos"), (PMOS, "sg13_hv_pmos")):
        rows = []
        for key, point in table["mos"][device].items():
            figures = point["l_um"]["2"]
            rows.append([key, f"{figures['vt']:.4f}", f"{figures['beta_sq'] * 1e6:.2f}",
                         f"{figures['n']:.3f}", f"{figures['ispec_sq'] * 1e9:.1f}",
                         f"{figures['gm_id']['1']:.2f}", f"{figures['va_per_um']:.1f}"])
        note = ", as magnitudes" if device == PMOS else ""
        lines += [f"The {label} figures at L 2 um are listed below{note}.", ""]
        lines += _table(["Point", "VT (V)", "beta (uA/V^2)", "n", "I_spec (nA)",
                         "gm/ID at IC 1 (1/V)", "VA' (V/um)"], rows)

    # resistors
    columns = [(kind, width) for kind in RESISTORS for width in RES_WIDTHS[kind]]
    digits = {"rppd": 2, "rsil": 3}
    header = ["Point"]
    for kind, width in columns:
        header += [f"{kind} {width:g} um Rsh (Ohm/sq)", f"{kind} {width:g} um head (Ohm um)"]
    rows = []
    for key in table["rppd"]:
        row = [key]
        for kind, width in columns:
            figures = resistor_entry(table, kind, key, width)
            row += [f"{figures['rsh']:.{digits[kind]}f}", f"{figures['rhead_w']:.{digits[kind]}f}"]
        rows.append(row)
    lines += ["The resistors were measured as bodies of 5, 10 and 20 um length at",
              "10 uA, rppd at 2 um width and rsil at 0.5 um, the width of an rsil",
              "piece in the core, and at 2 um. The sheet resistance is the slope per",
              "drawn square and the head resistance half the intercept, given here",
              "times the drawn width. The kit widens every body by a fixed amount,",
              "so the sheet resistance per drawn square of rsil is lower at 0.5 um.", ""]
    lines += _table(header, rows)
    return lines


def trade(designs, tracked, window):
    lines = _section(Section.TRADE)
    ratios, floor = tracked
    spread = max(ratios.values()) / min(ratios.values())
    low, high = window
    allowed = f"{high:g}/{low:g} = {high / low:.3f}"
    first = designs[0].core
    lines += [
        "A current that held beta R^2 iref exactly would follow 1 / (beta R^2),",
        "whose values at the five corners over tt are listed below, with beta of",
        "M1 and R of the chosen core from the table.",
        "",
    ]
    lines += _table(["Corner", "1 / (beta R^2) over tt"],
                    [[name, f"{value:.3f}"] for name, value in ratios.items()])
    verdict = (f"fits inside row 1's {allowed}, so row 1 alone sets no floor on the drift"
               if floor == 0 else
               f"exceeds row 1's {allowed}, so row 1 leaves at least {floor:.1%} of drift")
    lines += [f"Its spread of {spread:.3f} {verdict}.", ""]
    lines += [
        f"Each design below sizes M1 for its inversion coefficient at {first.iref * 1e6:g} uA and",
        f"tt, K = {first.k}, sets R from the hand equation and then scales the rppd",
        "bodies until the least and greatest iref of the five corners straddle",
        f"{math.sqrt(low * high):.2f} uA, the geometric middle of row 1. The hand iref is the EKV law",
        "of M1 and M2 with the table's figures at each corner, the simulated",
        "iref that of the core alone (both cascodes, their bias branches and no",
        "start-up, started by .nodeset) in ngspice, and the drift the change of",
        "beta R^2 iref from tt, with R from the table and beta as the dc bench",
        "defines it, the squared slope of sqrt(2 ID) of one unit of M1 between",
        "the currents where M1 sits at inversion coefficients 10 and 50 at tt,",
        "scaled with the corner's iref, here from the table's EKV law of M1.",
        "",
    ]
    rows = _figures("Corner", main_corners(), designs, lambda design: design.main)
    rows.append(["row 1 margin"] + [f"{design.margin * 100:.1f} %" for design in designs])
    rows.append(["worst drift"] + [f"{design.drift * 100:.1f} %" for design in designs])
    lines += ["The five corners are listed below, iref in uA.", ""]
    lines += _table(rows[0], rows[1:])

    rows = _figures("Crossing", crossings(), designs, lambda design: design.crossing)
    rows.append(["max over min"] + [f"{spread_of(design.crossing):.3f}" for design in designs])
    rows.append(["miss"] + [f"{design.crossing_miss * 100:.1f} %" for design in designs])
    lines += ["The sixteen crossings are listed below, iref in uA. The window of",
              f"row 1 allows a max over min of {allowed}.", ""]
    lines += _table(rows[0], rows[1:])
    return lines


def _figures(label, corners, designs, results_of):
    """Header and a row a corner of hand iref, simulated iref and drift of each design."""
    rows = [[label] + [f"{design.core.level} hand / sim / drift" for design in designs]]
    for index, corner in enumerate(corners):
        row = [corner.name]
        for design in designs:
            result = results_of(design)[index]
            row.append(f"{result.predicted_ua:.2f} / {result.simulated_ua:.2f} / "
                       f"{_pct(result.drift)} %")
        rows.append(row)
    return rows


def spread_of(results):
    values = [result.simulated_ua for result in results]
    return max(values) / min(values)


def attempts(chosen, tried, rppd_core, margin):
    lines = _section(Section.ATTEMPTS)
    lines += [f"Each attempt below starts from the design that Section {Section.TRADE} chose,",
              f"'{chosen.core.level}' with K = {chosen.core.k}, and is judged by the same rules:",
              f"row 1 at the five corners with {percent(margin)} margin, then the least drift, then",
              "the least crossing miss. The attempts are the record of the pure-rppd",
              "core. The best of them with R in rppd alone,",
              f"'{rppd_core.core.level}' with K = {rppd_core.core.k}, gives the devices, the level and K",
              f"of the share sweep of Section {Section.SHARES}. The last two attempts, a third of R",
              f"in one rsil piece at K = {chosen.core.k}, are taken up by that sweep.", ""]
    rows = [["chosen design", f"as Section {Section.TRADE}", f"{chosen.margin * 100:.1f} %",
             f"{chosen.drift * 100:.1f} %", f"{spread_of(chosen.crossing):.3f}",
             f"{chosen.crossing_miss * 100:.1f} %", "", ""]]
    for attempt in tried:
        design = attempt.design
        rows.append([attempt.name, attempt.change, f"{design.margin * 100:.1f} %",
                     f"{design.drift * 100:.1f} %", f"{spread_of(design.crossing):.3f}",
                     f"{design.crossing_miss * 100:.1f} %", "kept" if attempt.kept else "dropped",
                     attempt.reason])
    lines += _table(["Attempt", "Change", "Row 1 margin", "Worst drift", "Crossing max/min",
                     "Crossing miss", "Verdict", "Reason"], rows)
    return lines


def chosen_design(final, reason, sizes):
    lines = _section(Section.CHOSEN)
    lines += [reason, ""]
    lines += ["The drift of beta R^2 iref from tt at every corner is the interface",
              "figure that the multiplier's predistortion (the analog systems",
              "chapter, Eq. 8.6-48) has to absorb. It is listed below with the",
              "hand and simulated iref.", ""]
    rows = [[result.corner, f"{result.predicted_ua:.2f}", f"{result.simulated_ua:.2f}",
             f"{_pct(result.drift)} %"] for result in final.main + final.crossing]
    lines += _table(["Corner", "Hand iref (uA)", "Simulated iref (uA)", "Drift"], rows)

    lines += ["The devices of the core are listed below. W is the width of one",
              "finger, and every device is drawn in units of its fingers.", ""]
    rows = []
    for name, fet in sizes["devices"].items():
        rows.append([name, fet["device"], f"{fet['w']:g}", f"{fet['l']:g}", str(fet["fingers"]),
                     str(fet["units"])])
    for part, entry in sizes["R"].items():
        rows.append([f"R, {part} part", entry["device"], f"{entry['w']:g}", f"{entry['l']:g}",
                     "", str(entry["units"])])
    lines += _table(["Device", "Kind", "W (um)", "L (um)", "Fingers", "Units"], rows)
    return lines


def _sheet_change(table, kind, width):
    """Mean temperature coefficient of the sheet from -40 to 125 C at typ, and wcs over typ."""
    def sheet(point):
        return resistor_entry(table, kind, point, width)["rsh"]
    slope = (sheet("typ_125") - sheet("typ_-40")) / (sheet("typ_27") * 165)
    return slope, sheet("wcs_27") / sheet("typ_27") - 1


def shares(table, sweep, found, choices=Choices()):
    """The share sweep of rsil in R, the chosen R and the crossings that still miss."""
    lines = _section(Section.SHARES)
    core = sweep.base.core
    best, parts, margin = sweep.chosen, sweep.parts, sweep.margin
    low, high = sweep.window
    centre = math.sqrt(low * high)
    rppd_tc, rppd_wcs = _sheet_change(table, "rppd", choices.rppd_w)
    rsil_tc, rsil_wcs = _sheet_change(table, "rsil", choices.rsil_w)
    lines += [
        "The sheet of rsil rises by "
        f"{rsil_tc * 1e6:.0f} ppm/K from -40 to 125 C and that of rppd by",
        f"{rppd_tc * 1e6:.0f} ppm/K (Section {Section.CHARACTERISATION}), so a part of R in rsil lets R rise at hot,",
        "where beta of M1 falls, and fall at cold. The kit's resistor corners",
        f"move both kinds one way, wcs by {rppd_wcs * 100:+.0f} % for rppd and {rsil_wcs * 100:+.0f} % for rsil",
        "at 27 C, so rsil does not narrow the spread of the resistor corners.",
        f"Each design below keeps the devices of the pure-rppd core of Section {Section.ATTEMPTS},",
        f"'{core.level}', with M1 at an inversion coefficient of {core.notes['ic1']:.2f} and",
        f"K = {core.k}, and puts the given share of R at typ 27 C in rsil,",
        f"{choices.rsil_w:g} um wide in equal bodies of at most {choices.rsil_unit_most:g} um, and the rest in rppd,",
        f"{choices.rppd_w:g} um wide in equal bodies of at most {choices.rppd_unit_most:g} um, with the two heads",
        "of every body counted. R is then scaled, both parts",
        "together so that the share holds, until the geometric middle of the",
        "least and greatest simulated iref over the five corners and the sixteen",
        f"crossings sits within 0.1 % of sqrt({low:g} x {high:g}) = {centre:.2f} uA. The first step takes",
        "iref as 1 / R, and each later one the slope of ln iref against ln R of",
        "the last two runs. The share with the widest least margin to row 1",
        f"over the 21 points is chosen, at least {percent(margin)}, then the one with the least",
        "drift, both compared at the report's 0.1 %. The drift is that of",
        f"Sections {Section.TRADE} to {Section.ATTEMPTS}, beta R^2 iref over the five corners with the dc",
        "bench's beta from the table's law of M1 and R from the table.",
        "",
        "Every figure of this section was made by ``python -m rebar.bias.sizing``,",
        "the core alone in ngspice at every point, under build/bias/shares.",
        "The shares are listed below with R at typ 27 C, the max over min of",
        "iref over the sixteen crossings, the least margin to row 1 over all 21",
        "points and the worst drift over the five corners.",
        "",
    ]
    rows = []
    for design in sweep.designs:
        verdict = ("chosen" if design is best else
                   f"under {percent(margin)} margin" if design.least_margin < margin else "")
        rows.append([f"{design.share:g}", f"{parts[design.share][2]:.0f}",
                     f"{spread_of(design.crossing):.3f}",
                     f"{design.least_margin * 100:+.1f} %", f"{design.drift * 100:.1f} %",
                     verdict])
    lines += _table(["rsil share of R", "R at typ 27 C (Ohm)", "Crossings max/min",
                     "Least margin, 21 points", "Worst drift, five corners", "Verdict"], rows)

    rppd_ohm, rsil_ohm, total = parts[best.share]
    resistor = best.core.resistor
    lines += [f"A share of {best.share:g} gives the widest least margin,",
              f"{best.least_margin * 100:.1f} %, so R is {total:.0f} Ohm at typ 27 C in the two parts",
              "listed below, each a row of equal bodies in series with the two heads",
              "of every body in its resistance.", ""]
    rows = [["rppd", f"{resistor.w:g}", f"{resistor.l:g}", str(resistor.units),
             f"{rppd_ohm:.1f}", f"{rppd_ohm / total:.3f}"]]
    if resistor.has_rsil:
        rows.append(["rsil", f"{resistor.rsil_w:g}", f"{resistor.rsil_l:g}",
                     str(resistor.rsil_units), f"{rsil_ohm:.1f}", f"{rsil_ohm / total:.3f}"])
    rows.append(["R", "", "", "", f"{total:.1f}", "1.000"])
    lines += _table(["Part", "W (um)", "L (um)", "Units", "At typ 27 C (Ohm)",
                     "Share of R"], rows)

    if not found:
        return lines + ["Every crossing meets row 1 with the chosen core.", ""]
    lines += ["The crossings below still miss row 1 with the chosen core. Each is",
              "listed in signoff/pending under rebar:sizing:iref with its figures.", ""]
    rows = [[corner, f"{predicted:.2f}", f"{simulated:.2f}"] for corner, predicted, simulated in found]
    return lines + _table(["Crossing", "Hand iref (uA)", "Simulated iref (uA)"], rows)


def report(table, designs, chosen, tried, final, reason, sizes, found, tracked, prediction,
           block_sizes, limits, simulated, sweep):
    lines = head("doc/reports/sizing.rst", "sizing report of the bias generator",
                 "generated by rebar.bias.sizing; do not edit by hand, run python -m rebar.bias.sizing",
                 "Sizing of the bias generator core")
    lines += _section(Section.DESIGN)
    core = final.core
    lines += [
        f"The core is a cascoded constant-gm reference. M1 is an nmos diode and",
        f"M2 its copy of K = {core.k} units with R, rppd and rsil in series, under its",
        "source, and a cascoded pmos mirror closes the loop, with its diode on",
        "the M2 side. Both sides are cascoded, and the cascode gates vcn and vcp",
        "are set by diodes fed from a third pmos output and an nmos copy of M1.",
        (f"A share of {final.share:g} of R at typ 27 C is rsil. The chosen core"
         if final.core.resistor.has_rsil else "R is rppd alone. The chosen core"),
        f"runs M1 at an inversion coefficient of {core.notes['ic1']:.2f} at tt and",
        f"gives {final.main[0].simulated_ua:.2f} uA at tt, and beta R^2 iref drifts by",
        f"{final.drift * 100:.1f} % at worst over the five corners.",
        "",
        "Every figure of this report was made by ``python -m rebar.bias.sizing``,",
        "which reads only rebar/bias/characterisation/table.json, written by",
        "``python -m rebar.bias.characterise`` from the decks beside it. The",
        "simulations ran in ngspice with the kit's models, one run folder and",
        "one thread each, under build/bias.",
    ]
    lines += characterisation(table)
    lines += trade(designs, tracked, sweep.window)
    lines += chosen_design(final, reason, sizes)
    lines += attempts(chosen, tried, sweep.base, sweep.margin)
    lines += shares(table, sweep, found)
    lines += block_sections(prediction, block_sizes, limits)
    lines += simulated_section(prediction, final, simulated)
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------
# Rest of the block
# ----------------------------------------------------------------------

def _limit(entry):
    low, high = entry.get("min"), entry.get("max")
    if low is not None and high is not None:
        return f"{low:g} to {high:g}"
    return f"at least {low:g}" if low is not None else f"at most {high:g}"


def _margin(value, entry):
    """Relative distance inside the limit; negative where it is missed."""
    found = []
    if entry.get("min") is not None:
        found.append((value - entry["min"]) / abs(entry["min"]))
    if entry.get("max") is not None:
        found.append((entry["max"] - value) / abs(entry["max"]))
    return min(found)


def predicted_rows(prediction, limits):
    """(row, corner, figure) of every row the hand figures reach."""
    rows = prediction.rows
    found = []
    for corner in prediction.corners:
        found.append(("iref", corner, rows["iref_ua"][corner]))
        found.append(("f3db", corner, rows["f3db_mhz"][corner]))
        for branch, value in rows["rout_mohm"][corner].items():
            found.append((f"rout_{branch}", corner, value))
        current, charge, time, leak = prediction.startup[corner]
        found.append(("startup_time", corner, RAMP_US + time * 1e6))
        found.append(("startup_forced", corner, rows["iref_ua"][corner]))
        found.append(("line_iref", corner, _iref_pct(prediction, corner)))
        for branch, value in rows["supply_pct"][corner].items():
            if branch != "iref":
                found.append((f"line_{branch}", corner, value))
        for branch, value in rows["psrr_db"][corner].items():
            found.append((f"psrr_{branch}", corner, value))
        for branch, value in rows["settle_ns"][corner].items():
            found.append((f"settle_{branch}", corner, value))
    for branch, value in prediction.tt["ratio"].items():
        found.append((f"ratio_{branch}", "tt", value))
    for branch, value in prediction.tt["sigma"].items():
        found.append((f"sigma_{branch}", "tt", value))
    return [(row, corner, value) for row, corner, value in found if row in limits]


def _iref_pct(prediction, corner):
    return prediction.rows["supply_pct"][corner]["iref"]


def block_sections(prediction, block_sizes, limits):
    lines = _section(Section.BLOCK)
    b1_feed = f"{B1.ratio} times iref"
    topped = f"{B1_TOPPED * 1e6:g} uA"
    block = prediction.block
    lines += [
        "Every pmos copy is a unit of M3 under vcp, in one cascode mirror with",
        "M3 as its diode: M4 and M5 of the core, the feeds of the sink diode, of",
        "the diode MBS that sets vcs and of b1, the source branches b5, b6 and",
        "b8, and the feed of the diode MBB that sets vcb. The sinks b2, b3, b4",
        "and b7 copy the diode MNS, fed by a pmos copy, never M1, in a cascode",
        "mirror of units in strong inversion for matching, their cascodes on",
        f"vcs. b1 is a one-to-one cascode mirror at {b1_feed} whose input",
        f"b1_in is fed by {B1.ratio} pmos units and takes the signal current, its",
        "cascodes on vcb. The cascodes of b1 and of the sinks hold both sides of",
        "each mirror at one drain voltage. b1 has a cascode bias of its own,",
        f"because one vcs cannot keep the sink mirror and b1 at {topped} saturated",
        "at every corner. The start-up senses the core's current: MSN mirrors",
        "MBN, the diode on vcn that a pmos copy feeds, against the long pmos MSL",
        "whose gate is on vss. While that copy carries less than MSL's current",
        "over MSN's share of MBN, the sense node stays high and turns on MST1,",
        "which draws current out of vgp, and MST2, which pulls vcp low. vgn is",
        "no sign of current, because it stays high when the core's cascodes",
        "are off.",
        "",
        "Each cascode diode is sized at tt so that its mirror unit sits a margin",
        "above VDS,sat, and each margin is the one, in steps of 5 mV, whose least",
        "hand headroom over the five corners and sixteen crossings is greatest,",
        f"with b1 at {b1_feed} and at {topped}. The sinks sit "
        f"{block.sink_margin * 1000:.0f} mV and b1",
        f"{block.b1_margin * 1000:.0f} mV above VDS,sat at tt, vcs at "
        f"{block.vcs:.3f} V and vcb at {block.vcb:.3f} V. The devices beyond the",
        "core are listed below.",
        "",
    ]
    rows = [[name, fet["device"], f"{fet['w']:g}", f"{fet['l']:g}", str(fet["fingers"]),
             str(fet["units"])] for name, fet in block_sizes["devices"].items()]
    lines += _table(["Device", "Kind", "W (um)", "L (um)", "Fingers", "Units"], rows)

    lines += _section(Section.PREDICTED)
    lines += [
        "Every row that a hand figure reaches is listed below at each corner with",
        "its margin, negative where it is missed. iref is the core alone in",
        "ngspice and iref_pct its change from 3.0 to 3.6 V there. Each branch",
        "adds to that the step across its pmos stack over the stack's R_out.",
        "The ratios are the drain-voltage errors that the cascodes leave, the",
        "sigmas the kit's mismatch along each branch's chain, f3dB the -3 dB",
        f"point of b1's input node at {topped} in b1, as the ac bench sets it, with",
        "the cascodes' source nodes in its loop,",
        "R_out gm2 ro2 ro1, psrr the feed stack's admittance at",
        "1 MHz, settle 4.6 time constants of the cascode's source node, and",
        f"t90 the {RAMP_US:g} us ramp plus the time the start-up current takes to",
        "move the charge of the gates on vgp and vcp. forced_min_ua is iref",
        "itself, assuming the start-up releases the zero state.",
        "",
    ]
    found = predicted_rows(prediction, limits)
    table_rows = []
    for row, corner, value in found:
        entry = limits[row]
        margin = _margin(value, entry)
        mark = " (stretch)" if entry.get("stretch") else ""
        table_rows.append([row + mark, corner, f"{value:.4g}", _limit(entry),
                           f"{margin * 100:+.1f} %"])
    lines += _table(["Row", "Corner", "Figure", "Limit", "Margin"], table_rows)

    lines += _section(Section.HEADROOM)
    lines += ["VDS minus VDS,sat of every held device at 3.0 V is listed below by",
              "hand, in V, at the slow cold and the fast hot crossing, with the iref",
              "that the core alone gives there. The least simulated margin of every",
              "device of the block's schematic, at every corner and crossing and at",
              "both currents of b1, is listed with where it occurs in",
              "doc/reports/saturation.rst (``python -m rebar.bias.saturation``), and",
              f"the margins of the cascode diodes in Section {Section.BLOCK} were set from it.", ""]
    names = list(prediction.headroom)
    devices = [device for device, _ in prediction.headroom[names[0]]]
    rows = []
    for index, device in enumerate(devices):
        rows.append([device] + [f"{prediction.headroom[name][index][1]:+.3f}" for name in names])
    lines += _table(["Device"] + names, rows)

    lines += _section(Section.STARTUP)
    after_ramp = limits["startup_time"]["max"] - RAMP_US
    lines += ["The start-up current with the sense node at vdd, the charge of the",
              "gates on vgp and vcp from vdd to their working values, the time it",
              "takes, and the current of the pull-down devices in the working state",
              f"are listed below. The current times {after_ramp:g} us must cover the charge.", ""]
    rows = []
    for corner, (current, charge, time, leak) in prediction.startup.items():
        rows.append([corner, f"{current * 1e6:.2f}", f"{charge * 1e12:.2f}",
                     f"{time * 1e6:.3f}", f"{current * (after_ramp / 1e6) / charge:.1f}",
                     f"{leak * 1e9:.3g}"])
    lines += _table(["Corner", "Current (uA)", "Charge (pC)", "Time (us)",
                     f"Current x {after_ramp:g} us over charge", "Working leak (nA)"], rows)
    return lines


# ----------------------------------------------------------------------
# Simulated at tt
# ----------------------------------------------------------------------

def _bench(name):
    return f"xschem/bench_{name}.spice"


def simulated_section(prediction, final, simulated):
    """Predicted and simulated figures at tt, side by side."""
    rows = prediction.rows
    pairs = [("iref (uA)", rows["iref_ua"]["tt"], simulated["iref_ua"], _bench("dc"))]
    for branch, value in prediction.tt["ratio"].items():
        pairs.append((f"{branch} ratio", value, simulated[f"{branch}_ratio"], _bench("dc")))
    pairs.append(("b1 f3dB (MHz)", rows["f3db_mhz"]["tt"], simulated["f3db_mhz"], _bench("ac")))
    ratios = {branch.name: branch.ratio for branch in BRANCHES}
    for branch, value in rows["rout_mohm"]["tt"].items():
        pairs.append((f"{branch} R_out (MOhm)", value, simulated[f"{branch}_mohm"],
                      _bench("rout")))
        pairs.append((f"{branch} current in the rout bench (uA)",
                      ratios[branch] * rows["iref_ua"]["tt"], simulated[f"{branch}_ua"],
                      _bench("rout")))
    for branch, value in rows["supply_pct"]["tt"].items():
        pairs.append((f"{branch} change, 3.0 to 3.6 V (%)", value, simulated[f"{branch}_pct"],
                      _bench("supply")))
    pairs.append(("beta R^2 iref drift, five corners (%)", final.drift * 100,
                  simulated["drift"] * 100, _bench("dc") + " at the five corners"))

    lines = _section(Section.SIMULATED)
    lines += [
        f"The figures predicted in Section {Section.PREDICTED} are set beside the block's",
        "schematic (cells/rebar_bias.spice) in its own testbenches below.",
        "``python -m rebar.bias.sizing`` runs each committed bench at tt under",
        "build/bias/block on the block's committed netlist with its cells written",
        "from the new sizes, and the dc bench at the other four corners as well",
        "for the drift, whose predicted figure is the core alone's with the",
        "bench's beta from the table's law of M1 and R from the table.",
        "``signoff sim signoff/rebar_bias.toml BENCH --schematic --corner tt``",
        "prints the same figures. Both drifts are the greatest",
        "change of beta R^2 iref from tt over the five corners, in magnitude.",
        "Each R_out is taken at its branch's own current at its held voltage,",
        "which the rout bench prints beside it, against ratio times the core's",
        "iref.",
        "",
    ]
    table = [[name, f"{predicted:.5g}", f"{value:.5g}", bench]
             for name, predicted, value, bench in pairs]
    return lines + _table(["Figure", "Predicted", "Simulated", "Bench"], table)
