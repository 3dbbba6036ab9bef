# ----------------------------------------------------------------------
# tests/locked.py  bounds of the locked specification tables
# ----------------------------------------------------------------------

import tomllib
from pathlib import Path

SIGNOFF   = Path(__file__).resolve().parents[1] / "signoff"
BLOCK     = SIGNOFF / "rebar_bias.limits.toml"
CROSSINGS = SIGNOFF / "rebar_bias_crossings.limits.toml"


def bound(row, side, table=BLOCK):
    """The min or max of one named row of a locked table."""
    rows = [spec for spec in tomllib.loads(Path(table).read_text()).get("spec", [])
            if spec.get("name") == row]
    if len(rows) != 1 or side not in rows[0]:
        raise LookupError(f"{table}: no single row {row} with a {side}")
    value = rows[0][side]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise LookupError(f"{table}: row {row} has {side} = {value!r}, not a number")
    return float(value)
