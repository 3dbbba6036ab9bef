# ----------------------------------------------------------------------
# rebar/checks/resistor_size.py  rppd and rsil w and l in the extracted netlist
# ----------------------------------------------------------------------

import re
from dataclasses import dataclass
from decimal import Decimal
from pathlib import Path

from rebar.checks.gds import CheckError, Verdict
from rebar.checks.units import row_dummies
from rebar.spec import RESISTORS
from rebar.views.spice import UM, parse_number, statements

CHECK = "resistor_size"
TOLERANCE_PCT = Decimal(1)

_COUNT = re.compile(r"\d+")


@dataclass(frozen=True)
class Resistor:
    name: str
    heads: tuple
    w: Decimal
    l: Decimal
    m: int

    @property
    def is_dummy(self):
        return self.heads[0] == self.heads[1]


# ----------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------

def length_um(text):
    """A SPICE length as Decimal um, or None when it does not parse."""
    try:
        return parse_number(text) / UM
    except ValueError:
        return None


def _parse_resistor(path, number, line, model):
    words = line.split()
    split = next((k for k, word in enumerate(words) if "=" in word), len(words))
    positional, settings = words[:split], words[split:]
    where = f"{path}:{number}: unparsed {model} line '{line}'"
    if not positional or words[0][0] not in "xX" or positional[-1].lower() != model:
        raise CheckError(f"{where}, {model} must be the model of an X instance")
    if len(positional) != 5:
        raise CheckError(f"{where}, an {model} takes three nets (1 2 bn)")

    params = {}
    for word in settings:
        key, _, value = word.partition("=")
        key = key.lower()
        if "=" not in word or not key or key in params:
            raise CheckError(f"{where}, parameter '{word}' is garbled or repeated")
        params[key] = value

    values = {}
    for key in ("w", "l"):
        if key not in params:
            raise CheckError(f"{path}:{number}: {model} {words[0]} has no {key}")
        values[key] = length_um(params[key])
        if values[key] is None or values[key] <= 0:
            raise CheckError(f"{where}, {key}={params[key]} is no length")

    multiplier = params.get("m", "1")
    if not _COUNT.fullmatch(multiplier) or int(multiplier) < 1:
        raise CheckError(f"{where}, m={multiplier} is no whole count")

    return Resistor(words[0], tuple(positional[1:3]), values["w"], values["l"], int(multiplier))


def read_resistors(path, cell, model):
    """Every resistor of one model in the flat subcircuit cell of an extracted netlist."""
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"{path}: no such extracted netlist (run signoff extract first)")
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise CheckError(f"{path}: unreadable netlist ({error})") from error

    subckts = []
    found = []
    try:
        lines = statements(text, str(path))
    except ValueError as error:
        raise CheckError(str(error)) from error
    for number, line in lines:
        words = line.split()
        if words[0].lower() == ".subckt":
            if len(words) < 2:
                raise CheckError(f"{path}:{number}: .subckt without a name")
            subckts.append(words[1])
        elif line.startswith("."):
            continue
        elif any(word.partition("=")[0].lower() == model for word in words):
            found.append(_parse_resistor(path, number, line, model))

    if len(subckts) != 1:
        raise CheckError(f"{path}: {len(subckts)} subcircuits, one flat .subckt is expected")
    if subckts[0].lower() != cell.lower():
        raise CheckError(f"{path}: subcircuit {subckts[0]} is not the cell {cell}")
    return found


# ----------------------------------------------------------------------
# Check
# ----------------------------------------------------------------------

def _deviation_pct(measured, nominal):
    return (measured - nominal) * 100 / nominal


def _um(value):
    return f"{value.normalize():f}"


def series_squares(found, first, last):
    """Squares of the series chain of resistors from net first to net last.

    Returns (squares, problem); a chain that forks, stops short or runs in
    parallel gives no squares and says why.
    """
    links = [body for body in found if not body.is_dummy]
    squares = Decimal(0)
    net = first
    used = set()
    while net != last:
        onward = [body for body in links if net in body.heads and body.name not in used]
        if not onward:
            return None, f"the chain from {first} stops at {net} short of {last}"
        if len(onward) > 1:
            names = ", ".join(body.name for body in onward)
            return None, f"the chain from {first} forks at {net} into {names}"
        body = onward[0]
        if body.m != 1:
            return None, f"{body.name} on the chain from {first} has m={body.m}"
        used.add(body.name)
        squares += body.l / body.w
        net = body.heads[1] if body.heads[0] == net else body.heads[0]
    return squares, None


def check_resistor_size(spec, extracted):
    """Every rppd or rsil body, the series squares of every group, and their count.

    extracted is the netlist that signoff extract writes for the cell. A
    split unit is a share of the spec's length, so each body is held to the
    drawn unit and each group's squares to the spec.
    """
    if spec.device not in RESISTORS:
        raise CheckError(f"{spec.name} is a {spec.device} cell, not a resistor one")
    model = spec.device
    found = read_resistors(extracted, spec.name, model)
    others = {other: len(read_resistors(extracted, spec.name, other))
              for other in RESISTORS if other != model}

    # signoff extract keeps every dummy as a resistor whose heads share one
    # net, so dummies are counted apart from the units of the groups.
    units_wanted = sum(spec.ratio) * spec.split
    dummies_wanted = row_dummies(spec)
    units_found = sum(body.m for body in found if not body.is_dummy)
    dummies_found = sum(body.m for body in found if body.is_dummy)

    verdict = Verdict(CHECK, spec.name, figures={
        "units_found":   units_found,
        "dummies_found": dummies_found,
    })
    for other, count in others.items():
        if count:
            verdict.problems.append(f"{count} {other} found in an {model} cell")
    if not found:
        verdict.problems.append(f"no {model} in the extracted netlist {extracted}")
        return verdict

    if units_found != units_wanted:
        verdict.problems.append(f"{units_found} {model} units with two head nets found, "
                                f"the spec asks for {units_wanted}")
    if dummies_found != dummies_wanted:
        verdict.problems.append(f"{dummies_found} {model} dummies with joined heads found, "
                                f"the spec asks for {dummies_wanted}")

    # sizes of every body, the worst one named
    w_nm, l_nm, _ = spec.drawn_unit()
    for key, nominal_nm in (("w", w_nm), ("l", l_nm)):
        nominal = Decimal(nominal_nm) / 1000
        deviations = [(_deviation_pct(getattr(body, key), nominal), body) for body in found]
        worst_pct, worst = max(deviations, key=lambda pair: abs(pair[0]))
        verdict.figures[f"worst_{key}_pct"] = float(worst_pct)
        off = sum(1 for pct, _ in deviations if abs(pct) > TOLERANCE_PCT)
        if off:
            verdict.problems.append(
                f"{key} off the drawn unit's {_um(nominal)} um by more than {TOLERANCE_PCT} % "
                f"on {off} of {len(found)} {model}, worst {worst.name} at "
                f"{_um(getattr(worst, key))} um ({worst_pct:+.2f} %)")

    # series squares of each group
    for number, count in enumerate(spec.ratio, start=1):
        wanted = Decimal(count * spec.l_nm) / Decimal(spec.w_nm)
        squares, problem = series_squares(found, f"a{number}", f"b{number}")
        if problem:
            verdict.problems.append(f"group {number}: {problem}")
            continue
        pct = _deviation_pct(squares, wanted)
        verdict.figures[f"group{number}_squares"] = float(squares)
        verdict.figures[f"group{number}_squares_pct"] = float(pct)
        if abs(pct) > TOLERANCE_PCT:
            verdict.problems.append(
                f"group {number} has {float(squares):g} squares in series, {count} units of "
                f"{_um(Decimal(spec.l_nm) / 1000)}/{_um(Decimal(spec.w_nm) / 1000)} um make "
                f"{float(wanted):g} ({pct:+.2f} %)")

    return verdict
