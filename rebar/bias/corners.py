# ----------------------------------------------------------------------
# rebar/bias/corners.py  corners of the locked specification tables
# ----------------------------------------------------------------------

import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
CORNERS = ROOT / "signoff" / "rebar_bias.limits.toml"
CROSSINGS = ROOT / "signoff" / "rebar_bias_crossings.limits.toml"

PROCESSES = ("tt", "ss", "ff", "sf", "fs")
RESISTORS = ("typ", "bcs", "wcs")


class CornerError(ValueError):
    """A corner table that cannot be read."""


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    res: str
    vdd: float
    temp: float

    def libraries(self):
        """The kit's model sections of this corner, as ngspice .lib lines."""
        return [f".lib cornerMOShv.lib mos_{self.process}",
                f".lib cornerRES.lib res_{self.res}"]


def read_corners(path):
    """Every [[corner]] of a limits file, in file order."""
    path = Path(path)
    if not path.is_file():
        raise CornerError(f"{path}: no such limits file")
    try:
        tables = tomllib.loads(path.read_text()).get("corner")
    except tomllib.TOMLDecodeError as error:
        raise CornerError(f"{path}: {error}") from error
    if not tables:
        raise CornerError(f"{path}: holds no [[corner]]")

    corners = []
    for table in tables:
        try:
            corner = Corner(table["name"], table["process"], table["res"],
                            float(table["vdd"]), float(table["temp"]))
        except (KeyError, TypeError, ValueError) as error:
            raise CornerError(f"{path}: corner {table.get('name', '?')}: {error!r}") from error
        if corner.process not in PROCESSES or corner.res not in RESISTORS:
            raise CornerError(f"{path}: corner {corner.name} names process {corner.process} "
                              f"and res {corner.res}, which the kit's libraries lack")
        corners.append(corner)
    return corners


def spec_rows(path, error=CornerError):
    """Every [[spec]] of a limits file by name; a missing or garbled file raises error."""
    try:
        specs = tomllib.loads(Path(path).read_text())["spec"]
        return {spec["name"]: spec for spec in specs}
    except (OSError, KeyError, TypeError, tomllib.TOMLDecodeError) as failure:
        raise error(f"{path}: the rows cannot be read ({failure!r})") from None


def main_corners():
    """The five corners of the block's table."""
    return read_corners(CORNERS)


def typical(path=CORNERS):
    """The typical corner of the block's table."""
    found = [corner for corner in read_corners(path) if corner.name == "tt"]
    if len(found) != 1:
        raise CornerError(f"{path}: {len(found)} corners named tt, where one is expected")
    return found[0]


def crossings():
    """The crossings of the ranges, without the typical corner they repeat."""
    return [corner for corner in read_corners(CROSSINGS) if corner.name != "tt"]


def supply_range():
    """Least and greatest supply of the crossings, the range the line rows span."""
    supplies = sorted({corner.vdd for corner in crossings()})
    if len(supplies) < 2:
        raise CornerError(f"{CROSSINGS}: the crossings give no supply range")
    return supplies[0], supplies[-1]
