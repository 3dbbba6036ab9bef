# ----------------------------------------------------------------------
# rebar/bias/report.py  sizing report of the bias generator
# ----------------------------------------------------------------------

from rebar.bias.core import NMOS, PMOS
from rebar.bias.corners import crossings, main_corners

RULER = "-" * 76


def _section(number, title):
    return ["", RULER, f"{number}. {title}", RULER, ""]


def _table(header, rows, widths=None):
    """An RST list-table; cells are text."""
    lines = [".. list-table::", "   :header-rows: 1"]
    if widths:
        lines.append(f"   :widths: {' '.join(str(width) for width in widths)}")
    lines.append("")
    for row in [header, *rows]:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return lines + [""]


def _pct(value):
    return "" if value is None else f"{value * 100:+.1f}"


def characterisation(table):
    lines = _section(2, "Characterisation")
    lines += [
        "Single devices of W/L 5 were swept at VDS 1.65 V with the bulk on the",
        "source, at the nine process and temperature points below. VT and beta",
        "per square come from a straight line through sqrt(2 ID) against VGS over",
        "the points where the inversion coefficient lies between 10 and 50, n",
        "from the peak of gm/ID in weak inversion, and the specific current of",
        "one square from 2 n^2 beta UT^2. VA' is ID / (gds L) at VDS 1.2 V and an",
        "inversion coefficient of 10. The figures below are those of L 2 um, the",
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

    rows = []
    for key, rppd in table["rppd"].items():
        rsil = table["rsil"][key]
        rows.append([key, f"{rppd['rsh']:.2f}", f"{rppd['rhead_w']:.2f}",
                     f"{rsil['rsh']:.3f}", f"{rsil['rhead_w']:.3f}"])
    lines += ["The resistors were measured as bodies of 2 um width and 5, 10 and",
              "20 um length at 10 uA, so the sheet resistance is the slope and the",
              "head resistance half the intercept, given here times the width.", ""]
    lines += _table(["Point", "rppd Rsh (Ohm/sq)", "rppd head (Ohm um)", "rsil Rsh (Ohm/sq)",
                     "rsil head (Ohm um)"], rows)
    return lines


def trade(designs, tracked):
    lines = _section(3, "Inversion level against row 1 and the drift")
    ratios, floor = tracked
    spread = max(ratios.values()) / min(ratios.values())
    lines += [
        "A current that held beta R^2 iref exactly would follow 1 / (beta R^2),",
        "whose values at the five corners over tt are listed below, with beta of",
        "M1 and R of the chosen core from the table.",
        "",
    ]
    lines += _table(["Corner", "1 / (beta R^2) over tt"],
                    [[name, f"{value:.3f}"] for name, value in ratios.items()])
    verdict = ("fits inside row 1's 13/7 = 1.857, so row 1 alone sets no floor on the drift"
               if floor == 0 else
               f"exceeds row 1's 13/7 = 1.857, so row 1 leaves at least {floor:.1%} of drift")
    lines += [f"Its spread of {spread:.3f} {verdict}.", ""]
    lines += [
        "Each design below sizes M1 for its inversion coefficient at 10 uA and",
        "tt, K = 4, sets R from the hand equation and then scales the rppd",
        "bodies until the least and greatest iref of the five corners straddle",
        "9.54 uA, the geometric middle of row 1. The hand iref is the EKV law",
        "of M1 and M2 with the table's figures at each corner, the simulated",
        "iref that of the core alone (both cascodes, their bias branches and no",
        "start-up, started by .nodeset) in ngspice, and the drift the change of",
        "beta R^2 iref from tt, with beta of M1 and R taken from the table at",
        "each corner.",
        "",
    ]
    header = ["Corner"] + [f"{design.core.level} hand / sim / drift" for design in designs]
    rows = []
    for index, corner in enumerate(main_corners()):
        row = [corner.name]
        for design in designs:
            result = design.main[index]
            row.append(f"{result.predicted_ua:.2f} / {result.simulated_ua:.2f} / "
                       f"{_pct(result.drift)} %")
        rows.append(row)
    rows.append(["row 1 margin"] + [f"{design.margin * 100:.1f} %" for design in designs])
    rows.append(["worst drift"] + [f"{design.drift * 100:.1f} %" for design in designs])
    lines += ["The five corners are listed below, iref in uA.", ""]
    lines += _table(header, rows)

    header = ["Crossing"] + [f"{design.core.level} hand / sim / drift" for design in designs]
    rows = []
    for index, corner in enumerate(crossings()):
        row = [corner.name]
        for design in designs:
            result = design.crossing[index]
            row.append(f"{result.predicted_ua:.2f} / {result.simulated_ua:.2f} / "
                       f"{_pct(result.drift)} %")
        rows.append(row)
    rows.append(["max over min"] + [f"{spread_of(design.crossing):.3f}" for design in designs])
    rows.append(["miss"] + [f"{design.crossing_miss * 100:.1f} %" for design in designs])
    lines += ["The sixteen crossings are listed below, iref in uA. The window of",
              "row 1 allows a max over min of 13/7 = 1.857.", ""]
    lines += _table(header, rows)
    return lines


def spread_of(results):
    values = [result.simulated_ua for result in results]
    return max(values) / min(values)


def attempts(chosen, tried):
    lines = _section(5, "Attempts at the crossings")
    lines += [f"Each attempt below starts from the design chosen in Section 4 and is",
              "judged by the same rules: row 1 at the five corners with 5 % margin,",
              "then the least drift, then the least crossing miss.", ""]
    rows = [["chosen design", "as Section 4", f"{chosen.margin * 100:.1f} %",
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
    lines = _section(4, "Chosen core")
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
    resistor = sizes["R"]
    rows.append(["R", "rppd", f"{resistor['w']:g}", f"{resistor['l']:g}", "",
                 str(resistor["units"])])
    lines += _table(["Device", "Kind", "W (um)", "L (um)", "Fingers", "Units"], rows)
    return lines


def misses(final, found):
    lines = _section(6, "Crossings that miss row 1")
    if not found:
        return lines + ["Every crossing meets row 1.", ""]
    lines += ["The crossings below still miss row 1 with the chosen core. Each is",
              "listed in signoff/pending under rebar:sizing:iref with its figures.", ""]
    rows = [[corner, f"{predicted:.2f}", f"{simulated:.2f}"] for corner, predicted, simulated in found]
    return lines + _table(["Crossing", "Hand iref (uA)", "Simulated iref (uA)"], rows)


def report(table, designs, chosen, tried, final, reason, sizes, found, tracked):
    lines = [
        ".. " + "-" * 70,
        ".. doc/reports/sizing.rst  sizing report of the bias generator",
        ".. " + "-" * 70,
        ".. generated by rebar.bias.sizing; do not edit by hand, run python -m rebar.bias.sizing",
        "",
        "=================================",
        "Sizing of the bias generator core",
        "=================================",
    ]
    lines += _section(1, "Design")
    core = final.core
    lines += [
        f"The core is a cascoded constant-gm reference. M1 is an nmos diode and",
        f"M2 its copy of K = {core.k} units with the rppd R under its source, and a",
        "cascoded pmos mirror closes the loop, with its diode on the M2 side. Both",
        "sides are cascoded, and the cascode gates vcn and vcp are set by diodes",
        "fed from a third pmos output and an nmos copy of M1. The chosen core",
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
    lines += trade(designs, tracked)
    lines += chosen_design(final, reason, sizes)
    lines += attempts(chosen, tried)
    lines += misses(final, found)
    return "\n".join(lines) + "\n"
