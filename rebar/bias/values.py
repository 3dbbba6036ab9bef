# ----------------------------------------------------------------------
# rebar/bias/values.py  values table of a signoff sim run
# ----------------------------------------------------------------------

import csv
import math
from pathlib import Path


class ValuesError(ValueError):
    """A values table that cannot be read whole."""


def read_values(path, target):
    """{(row, where): value} of a signoff values.csv; target is the make target that writes it."""
    path = Path(path)
    if not path.is_file():
        raise ValuesError(f"{path}: no values table; run make {target}")
    found = {}
    with path.open() as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise ValuesError(f"{path}: not a values table of signoff")
        for record in reader:
            key = (record["row"], record["where"])
            try:
                value = float(record["value"])
            except (TypeError, ValueError):
                value = math.nan
            if not math.isfinite(value):
                raise ValuesError(f"{path}: cannot read {key[0]} = {record['value']} at {key[1]}")
            if key in found:
                raise ValuesError(f"{path}: {key[0]} is given twice at {key[1]}")
            found[key] = value
    return found
