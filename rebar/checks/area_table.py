# ----------------------------------------------------------------------
# rebar/checks/area_table.py  datasheet area tables from the sign-off run
# ----------------------------------------------------------------------

import argparse
import difflib
import json
import math
import sys
from dataclasses import dataclass
from pathlib import Path

from rebar.build import BuildError, load_cases
from rebar.checks.kit_area import (
    NO_DEVICE,
    KitAreaError,
    bbox_area,
    check_gates,
    draw_kit_device,
    kit_parameters,
    significant,
)
from rebar.spec import PATTERNS, RESISTORS

COMMAND = "python -m rebar.checks.area_table"
RUN     = "signoff run signoff/primitives.toml"
CONFIG  = "primitives"
REPORT  = Path("build") / "signoff" / CONFIG / "report.json"
DOC     = Path("doc") / "primitives.rst"
CASES   = Path("tests") / "cases"


class AreaTableError(RuntimeError):
    pass


@dataclass(frozen=True)
class Table:
    name:   str
    cases:  str
    kit:    bool
    total:  bool
    widths: tuple


TABLES = (
    Table("grid", "grid.toml", kit=True,  total=False, widths=(28, 14, 7, 16, 7, 16, 7, 5)),
    Table("bias", "bias.toml", kit=False, total=True,  widths=(26, 14, 7, 16, 14, 14, 9)),
)


def begin_marker(table):
    return f".. area table {table.name}, written by {COMMAND} from {RUN}"


def end_marker(table):
    return f".. end of area table {table.name}"


# ----------------------------------------------------------------------
# Run figures
# ----------------------------------------------------------------------

def read_areas(path):
    """area_um2 of every cell in a sign-off report, keyed by cell."""
    path = Path(path)
    if not path.is_file():
        raise AreaTableError(f"{path} is missing; run {RUN} first")
    try:
        report = json.loads(path.read_text())
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise AreaTableError(f"{path}: unreadable report ({error})") from error

    if not isinstance(report, dict) or report.get("name") != CONFIG:
        name = report.get("name") if isinstance(report, dict) else None
        raise AreaTableError(f"{path}: a report of {name!r}, not of {CONFIG}")
    figures = report.get("figures")
    if not isinstance(figures, dict):
        raise AreaTableError(f"{path}: the report holds no figures")

    areas = {}
    for key, value in figures.items():
        cell, _, figure = key.rpartition(".")
        if figure != "area_um2":
            continue
        if (isinstance(value, bool) or not isinstance(value, (int, float))
                or not math.isfinite(value) or value <= 0):
            raise AreaTableError(f"{path}: {key} = {value!r} is no area")
        areas[cell] = float(value)
    return areas


def area_of(areas, spec):
    if spec.name not in areas:
        raise AreaTableError(f"{RUN} gave no {spec.name}.area_um2")
    return areas[spec.name]


# ----------------------------------------------------------------------
# Kit device
# ----------------------------------------------------------------------

def kit_um2(spec, root="."):
    """Bounding-box area of the kit's own device for a spec, or None for a guard ring."""
    if kit_parameters(spec) is None:
        return None
    try:
        gds = draw_kit_device(spec, root)
        check_gates(spec, gds)
        return bbox_area(gds).um2
    except KitAreaError as error:
        raise AreaTableError(str(error)) from error


# ----------------------------------------------------------------------
# Columns from the spec
# ----------------------------------------------------------------------

DEVICE_NAMES = {"sg13_hv_nmos": "nmos", "sg13_hv_pmos": "pmos", "rppd": "rppd", "rsil": "rsil"}
TAP_NAMES    = {"sg13_hv_nmos": "p+ tap", "sg13_hv_pmos": "n+ tap"}


def _um(nm):
    return f"{nm / 1000:g}"


def device_text(spec):
    if spec.kind == "guard_ring":
        return TAP_NAMES[spec.device]
    return DEVICE_NAMES[spec.device]


def size_text(spec):
    if spec.kind == "guard_ring":
        return f"opening {_um(spec.w_nm)} x {_um(spec.l_nm)}"
    if spec.device in RESISTORS:
        return f"{_um(spec.w_nm)} / {_um(spec.l_nm)}"
    return f"{_um(spec.w_nm)} x {spec.fingers} / {_um(spec.l_nm)}"


def ratio_text(spec):
    if spec.kind == "guard_ring":
        return ""
    return ":".join(str(count) for count in spec.ratio)


def layout_text(spec):
    """Split units, pattern, dummies and ring, where they differ from the plain row."""
    notes = []

    # split units
    if spec.split > 1:
        _, _, fingers = spec.drawn_unit()
        share = "half" if spec.split == 2 else f"1/{spec.split}"
        if spec.device in RESISTORS:
            notes.append(f"{share}-length units")
        elif fingers < spec.fingers:
            notes.append(f"{share} units")
        else:
            notes.append(f"{share}-width units")

    # pattern and dummies
    if spec.pattern == "interdigitated":
        notes.append("interdigitated")
    elif spec.pattern not in PATTERNS:
        notes.append(f"row {spec.pattern}")
    if spec.kind != "guard_ring":
        if spec.dummies == 0:
            notes.append("no dummies")
        elif spec.dummies > 1:
            notes.append(f"{spec.dummies} dummies an end")

    # ring
    if spec.ring:
        notes.append("n+ ring in NWell" if spec.device == "sg13_hv_pmos" else "p+ ring")
    return ", ".join(notes)


# ----------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------

def header(table):
    names = ["Cell", "Kind", "Device", "W x fingers / L (um)", "Ratio", "Layout", "Area (um2)"]
    return names + ["Over kit"] if table.kit else names


def rows(table, specs, areas, kit_areas):
    """Rows of one table; kit_areas maps a cell to its kit device's um2, or None."""
    found = []
    for spec in specs:
        area = area_of(areas, spec)
        row = [spec.name, spec.kind, device_text(spec), size_text(spec), ratio_text(spec),
               layout_text(spec), f"{area:.2f}"]
        if table.kit:
            kit = kit_areas[spec.name]
            row.append(NO_DEVICE if kit is None else significant(area / kit))
        found.append(row)

    if table.total:
        total = sum(area_of(areas, spec) for spec in specs)
        found.append(["all cells", "", "", "", "", "", f"{total:.2f}"])
    return found


def list_table(table, body):
    lines = [".. list-table::", "   :header-rows: 1",
             f"   :widths: {' '.join(str(width) for width in table.widths)}", ""]
    for row in [header(table), *body]:
        lines.append(f"   * - {row[0]}".rstrip())
        lines += [f"     - {cell}".rstrip() for cell in row[1:]]
    return lines


def parse_rows(lines):
    """Rows of a list-table as written by list_table, header included."""
    found = []
    for line in lines:
        if line.startswith("   * -"):
            found.append([line[6:].strip()])
        elif line.startswith("     -") and found:
            found[-1].append(line[6:].strip())
    return found


# ----------------------------------------------------------------------
# Document
# ----------------------------------------------------------------------

def span(lines, table, path):
    """Indices of the begin and end markers of one table."""
    begins = [index for index, line in enumerate(lines) if line == begin_marker(table)]
    ends = [index for index, line in enumerate(lines) if line == end_marker(table)]
    if len(begins) != 1 or len(ends) != 1:
        raise AreaTableError(f"{path}: {len(begins)} begin and {len(ends)} end markers of "
                             f"area table {table.name}, one of each is needed")
    if ends[0] < begins[0]:
        raise AreaTableError(f"{path}: the end marker of area table {table.name} "
                             "stands before its begin marker")
    return begins[0], ends[0]


def fill(text, generated, path):
    """The document with each table's lines between its markers replaced."""
    lines = text.split("\n")
    for table, body in generated.items():
        begin, end = span(lines, table, path)
        lines[begin + 1:end] = ["", *body, ""]
    return "\n".join(lines)


def differences(text, generated, path):
    """Lines that say where the document's tables differ from the run."""
    lines = text.split("\n")
    found = []
    for table, body in generated.items():
        begin, end = span(lines, table, path)
        found += _table_differences(table, lines[begin + 1:end], ["", *body, ""], path)
    return found


def _table_differences(table, held_lines, fresh_lines, path):
    held, fresh = parse_rows(held_lines), parse_rows(fresh_lines)
    held_by_cell = {row[0]: row for row in held[1:]}
    fresh_by_cell = {row[0]: row for row in fresh[1:]}
    prefix = f"area table {table.name}:"

    found = []
    if held[:1] != fresh[:1]:
        found.append(f"{prefix} header {held[:1]} against {fresh[:1]}")
    for cell, row in fresh_by_cell.items():
        if cell not in held_by_cell:
            found.append(f"{prefix} {cell} is missing")
            continue
        old_row = held_by_cell[cell]
        if len(old_row) != len(row):
            found.append(f"{prefix} {cell} has {len(old_row)} columns, not {len(row)}")
            continue
        for name, old, new in zip(header(table), old_row, row):
            if old != new:
                found.append(f"{prefix} {cell} {name} is {old or 'empty'} in {path}, "
                             f"{new or 'empty'} in the run")
    for cell in held_by_cell:
        if cell not in fresh_by_cell:
            found.append(f"{prefix} {cell} is no case of {table.cases}")

    # anything else, such as the widths or the order of the rows
    if not found and held_lines != fresh_lines:
        diff = difflib.unified_diff(held_lines, fresh_lines, lineterm="", n=0)
        found.append(f"area table {table.name} differs:\n" + "\n".join(list(diff)[2:]))
    return found


def generate(areas, cases, root="."):
    """Lines of every table, keyed by table."""
    generated = {}
    for table in TABLES:
        try:
            specs = load_cases(Path(cases) / table.cases)
        except BuildError as error:
            raise AreaTableError(str(error)) from error
        for spec in specs:
            area_of(areas, spec)
        kit_areas = {spec.name: kit_um2(spec, root) for spec in specs} if table.kit else {}
        generated[table] = list_table(table, rows(table, specs, areas, kit_areas))
    return generated


# ----------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND)
    parser.add_argument("--check", action="store_true",
                        help="compare the tables of the document with the run")
    parser.add_argument("--report", type=Path, default=REPORT)
    parser.add_argument("--doc", type=Path, default=DOC)
    parser.add_argument("--cases", type=Path, default=CASES)
    parser.add_argument("--root", default=".", help="project folder for the kit devices")
    args = parser.parse_args(argv)

    try:
        if not args.doc.is_file():
            raise AreaTableError(f"{args.doc} is missing")
        text = args.doc.read_text()
        generated = generate(read_areas(args.report), args.cases, args.root)
        written = fill(text, generated, args.doc)
        found = differences(text, generated, args.doc) if args.check else []
    except (AreaTableError, OSError, UnicodeDecodeError) as error:
        print(f"area_table: {error}", file=sys.stderr)
        return 1

    if not args.check:
        args.doc.write_text(written)
        print(f"area_table: {len(generated)} area tables written to {args.doc}")
        return 0
    if found or written != text:
        for line in found or [f"{args.doc} differs from the run outside the table rows"]:
            print(f"area_table: {line}", file=sys.stderr)
        print(f"area_table: run {COMMAND} after {RUN} to renew them", file=sys.stderr)
        return 1
    print(f"area_table: the area tables of {args.doc} equal {RUN}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
