# ----------------------------------------------------------------------
# rebar/views/spice.py  SPICE subcircuit writer and reader
# ----------------------------------------------------------------------

import re
from dataclasses import dataclass
from decimal import Decimal
from pathlib import Path

RULER = "* " + "-" * 70

# Terminals follow the kit's subcircuits: sg13_hv_nmos and sg13_hv_pmos
# are (d g s b), rppd and rsil are (1 2 bn), two heads and then the bulk.
TERMINALS = {
    "sg13_hv_nmos": ("d", "g", "s", "b"),
    "sg13_hv_pmos": ("d", "g", "s", "b"),
    "rppd":         ("1", "2", "bn"),
    "rsil":         ("1", "2", "bn"),
}

LENGTH_KEYS = frozenset({"w", "l"})
COUNT_KEYS = {
    "sg13_hv_nmos": frozenset({"ng"}),
    "sg13_hv_pmos": frozenset({"ng"}),
    "rppd":         frozenset({"b"}),
    "rsil":         frozenset({"b"}),
}

# SPICE scale suffixes, matched without regard to case
SCALE = {
    "t":   Decimal("1e12"),
    "g":   Decimal("1e9"),
    "meg": Decimal("1e6"),
    "k":   Decimal("1e3"),
    "mil": Decimal("25.4e-6"),
    "m":   Decimal("1e-3"),
    "u":   Decimal("1e-6"),
    "n":   Decimal("1e-9"),
    "p":   Decimal("1e-12"),
    "f":   Decimal("1e-15"),
}
UM = SCALE["u"]

_NAME = re.compile(r"[a-z0-9_]+\Z")
_DEVICE_NAME = re.compile(r"[A-Za-z0-9_]+\Z")
_CELL = re.compile(r"[A-Za-z][A-Za-z0-9_]*\Z")
_NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d{1,3})?)(meg|mil|[tgkmunpf])?", re.I)
_COUNT = re.compile(r"\d+\Z")


# ----------------------------------------------------------------------
# Device record
# ----------------------------------------------------------------------

@dataclass(frozen=True)
class Device:
    name: str
    model: str
    nets: tuple
    params: tuple = ()

    def __post_init__(self):
        if not isinstance(self.name, str) or not _DEVICE_NAME.match(self.name):
            raise ValueError(f"device name {self.name!r} must be letters, digits or _")
        if self.model not in TERMINALS:
            raise ValueError(f"device {self.name}: unknown model {self.model!r}")

        nets = tuple(self.nets)
        terminals = TERMINALS[self.model]
        if len(nets) != len(terminals):
            raise ValueError(f"device {self.name}: {self.model} takes {len(terminals)} nets "
                             f"({' '.join(terminals)}), got {len(nets)}")
        for net in nets:
            _check_name(net, f"device {self.name} net")
        object.__setattr__(self, "nets", nets)

        counts = COUNT_KEYS[self.model]
        params = []
        seen = set()
        for pair in self.params:
            key, value = pair
            if key in seen:
                raise ValueError(f"device {self.name}: parameter {key} given twice")
            seen.add(key)
            if key == "m":
                raise ValueError(f"device {self.name}: m= is not written, repeat the instance instead")
            if key in LENGTH_KEYS:
                if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0:
                    raise ValueError(f"device {self.name}: {key}={value!r} must be a positive length in um")
                value = float(format_length(value)[:-1])
            elif key in counts:
                if isinstance(value, bool) or not isinstance(value, int) or value < (0 if key == "b" else 1):
                    raise ValueError(f"device {self.name}: {key}={value!r} must be a whole count")
            else:
                raise ValueError(f"device {self.name}: parameter {key!r} is not known for {self.model}")
            params.append((key, value))
        object.__setattr__(self, "params", tuple(params))


def _check_name(name, what):
    if not isinstance(name, str) or not _NAME.match(name):
        raise ValueError(f"{what} {name!r} must be lower case letters, digits or _")


# ----------------------------------------------------------------------
# Number formatting
# ----------------------------------------------------------------------

def format_length(value_um):
    # Round to the picometre so that float noise such as 0.44999999999999996
    # is written as 0.45u, and refuse anything that is not that close.
    text = f"{value_um:.6f}".rstrip("0").rstrip(".")
    if abs(float(text) - value_um) > 1e-9:
        raise ValueError(f"length {value_um!r} um has no exact short decimal")
    return text + "u"


def parse_number(text, need_suffix=False):
    """Value of a SPICE number as a Decimal, its scale suffix applied."""
    found = _NUMBER.fullmatch(text) if isinstance(text, str) else None
    if found is None:
        raise ValueError(f"{text!r} is no SPICE number")
    suffix = (found.group(2) or "").lower()
    if need_suffix and not suffix:
        raise ValueError(f"{text!r} has no scale suffix")
    return Decimal(found.group(1)) * SCALE.get(suffix, 1)


def parse_length(text):
    # The writer puts a suffix on every length, so a bare number, which
    # SPICE reads as metres, is refused as a hand edit.
    try:
        return float(parse_number(text, need_suffix=True) / UM)
    except ValueError as error:
        raise ValueError(f"length {text!r} must be a number with a scale suffix: {error}") from None


# ----------------------------------------------------------------------
# Writer
# ----------------------------------------------------------------------

def subckt_text(cell, ports, devices, description):
    if not isinstance(cell, str) or not _CELL.match(cell):
        raise ValueError(f"cell name {cell!r} must be letters, digits or _")
    if not isinstance(description, str) or "\n" in description or not description.strip():
        raise ValueError("description must be one non-empty line")

    ports = tuple(ports)
    for port in ports:
        _check_name(port, "port")
    if len(set(ports)) != len(ports):
        raise ValueError(f"cell {cell}: a port is listed twice in {ports}")
    if not ports:
        raise ValueError(f"cell {cell}: no ports")

    devices = tuple(devices)
    names = [device.name.lower() for device in devices]
    if len(set(names)) != len(names):
        raise ValueError(f"cell {cell}: two devices share a name")

    lines = [
        RULER,
        f"* cells/{cell}.spice  generated by rebar from the spec",
        RULER,
        "",
        f"* {description.strip()}",
        f".subckt {cell} {' '.join(ports)}",
    ]
    for device in devices:
        fields = [f"X{device.name}", *device.nets, device.model]
        for key, value in device.params:
            text = format_length(value) if key in LENGTH_KEYS else str(value)
            fields.append(f"{key}={text}")
        lines.append(" ".join(fields))
    lines.append(f".ends {cell}")
    return "\n".join(lines) + "\n"


def write_subckt(path, cell, ports, devices, description):
    text = subckt_text(cell, ports, devices, description)
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


# ----------------------------------------------------------------------
# Reader
# ----------------------------------------------------------------------

def statements(text, where="text"):
    """Lines as (first line number, text), + continuations joined, comments dropped."""
    joined = []
    for number, raw in enumerate(text.splitlines(), start=1):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not joined:
                raise ValueError(f"{where}:{number}: continuation with nothing before it")
            joined[-1] = (joined[-1][0], joined[-1][1] + " " + line[1:].strip())
            continue
        joined.append((number, line))
    return joined


def read_subckt(source):
    if isinstance(source, Path) or (isinstance(source, str) and "\n" not in source):
        path = Path(source)
        if not path.is_file():
            raise ValueError(f"no SPICE file at {path}")
        text = path.read_text()
        where = str(path)
    elif isinstance(source, str):
        text = source
        where = "text"
    else:
        raise ValueError(f"cannot read a subcircuit from {type(source).__name__}")

    cell = None
    ports = None
    devices = []
    ended = False
    for number, line in statements(text, where):
        fields = line.split()
        keyword = fields[0].lower()

        if ended:
            raise ValueError(f"{where}:{number}: text after .ends: {line!r}")

        if keyword == ".subckt":
            if cell is not None:
                raise ValueError(f"{where}:{number}: second .subckt in one file")
            if len(fields) < 3 or any("=" in field for field in fields):
                raise ValueError(f"{where}:{number}: cannot parse {line!r}")
            cell = fields[1]
            ports = tuple(field.lower() for field in fields[2:])
            for port in ports:
                _check_name(port, f"{where}:{number}: port")
            continue

        if keyword == ".ends":
            if cell is None:
                raise ValueError(f"{where}:{number}: .ends before .subckt")
            if len(fields) > 2 or (len(fields) == 2 and fields[1] != cell):
                raise ValueError(f"{where}:{number}: {line!r} does not close {cell}")
            ended = True
            continue

        if cell is None:
            raise ValueError(f"{where}:{number}: {line!r} is outside a .subckt")
        devices.append(_parse_device(line, f"{where}:{number}"))

    if cell is None:
        raise ValueError(f"{where}: no .subckt line")
    if not ended:
        raise ValueError(f"{where}: .subckt {cell} has no .ends")
    return cell, ports, tuple(devices)


def _parse_device(line, where):
    fields = line.split()
    if fields[0][:1] not in ("X", "x") or len(fields[0]) < 2:
        raise ValueError(f"{where}: cannot parse {line!r}, only X instances are read")

    positional = []
    params = []
    for field in fields[1:]:
        if "=" in field:
            key, _, value = field.partition("=")
            params.append((key.lower(), value))
        elif params:
            raise ValueError(f"{where}: cannot parse {line!r}, net after parameters")
        else:
            positional.append(field.lower())
    if len(positional) < 2:
        raise ValueError(f"{where}: cannot parse {line!r}")

    model = positional[-1]
    if model not in TERMINALS:
        raise ValueError(f"{where}: unknown model {model!r} in {line!r}")

    values = []
    for key, text in params:
        if not key or not text:
            raise ValueError(f"{where}: cannot parse parameter {key}={text} in {line!r}")
        if key in LENGTH_KEYS:
            try:
                values.append((key, parse_length(text)))
            except ValueError as error:
                raise ValueError(f"{where}: {key}: {error}") from None
        elif _COUNT.match(text):
            values.append((key, int(text)))
        else:
            raise ValueError(f"{where}: {key}={text} must be a whole count")

    try:
        return Device(fields[0][1:], model, tuple(positional[:-1]), tuple(values))
    except ValueError as error:
        raise ValueError(f"{where}: {error}") from None
