# ----------------------------------------------------------------------
# rebar/checks/__main__.py  layout checks over the cases of a grid
# ----------------------------------------------------------------------

import argparse
import sys
from importlib import import_module
from pathlib import Path

from rebar.build import BuildError, load_cases
from rebar.checks.gds import CheckError, Verdict
from rebar.spec import MOS_DEVICES, RESISTORS, SpecError

PENDING = Path("signoff") / "pending"
PREFIX  = "rebar:check:"


# ----------------------------------------------------------------------
# Checks and where they apply
# ----------------------------------------------------------------------

def _check(module, name):
    """A check whose module is imported only when it runs."""
    def run(spec, gds, extracted):
        return getattr(import_module(f"rebar.checks.{module}"), f"check_{name}")(spec, gds)
    return run


def _resistor_size(spec, gds, extracted):
    from rebar.checks.resistor_size import check_resistor_size
    return check_resistor_size(spec, extracted / f"{spec.name}.spice")


def has_devices(spec):
    return spec.kind != "guard_ring"


CHECKS = {
    "finger_count": (lambda spec: has_devices(spec) and spec.device in MOS_DEVICES,
                     _check("matching", "finger_count")),
    "unit_count":   (has_devices, _check("matching", "unit_count")),
    "centroid":     (has_devices, _check("matching", "centroid")),
    "end_dummies":  (lambda spec: spec.matched, _check("matching", "end_dummies")),
    "device_size":  (has_devices, _check("size", "device_size")),
    "ring_closure": (lambda spec: spec.ring or spec.kind == "guard_ring",
                     _check("ring", "ring_closure")),
    "resistor_size": (lambda spec: spec.device in RESISTORS, _resistor_size),
    "lu_b":         (lambda spec: True, _check("rules", "lu_b")),
    "wide_metal":   (lambda spec: True, _check("rules", "wide_metal")),
}


def run_checks(specs, names, gds_dir, extracted):
    """Verdicts of the named checks on every spec they apply to."""
    verdicts = []
    for spec in specs:
        gds = gds_dir / f"{spec.name}.gds"
        for name in names:
            applies, run = CHECKS[name]
            if not applies(spec):
                continue
            try:
                verdict = run(spec, gds, extracted)
            except CheckError as error:
                verdict = Verdict(name, spec.name, [f"cannot run: {error}"])
            verdicts.append(verdict)
    return verdicts


# ----------------------------------------------------------------------
# Listed misses
# ----------------------------------------------------------------------

def listed_misses(path):
    """Cells listed as known misses, keyed by (check, cell)."""
    if not path.is_file():
        raise CheckError(f"{path} is missing")
    listed = {}
    for line in path.read_text().splitlines():
        if not line.startswith(PREFIX):
            continue
        key, _, reason = line.partition(" ")
        parts = key[len(PREFIX):].split(":")
        if len(parts) == 2:
            listed[tuple(parts)] = reason.strip()
    return listed


def judge(verdicts, listed):
    """Lines to print and whether the run fails.

    A failure listed in the pending file is printed as open and does not
    fail the run; a listed row whose check now passes does.
    """
    lines = []
    failed = False
    for verdict in verdicts:
        key = (verdict.check, verdict.cell)
        applies = verdict.figures.get("applicable") != "no"
        if verdict.passed and key in listed:
            lines.append(f"STALE {verdict.check:<14} {verdict.cell}: passes, so its "
                         f"row {PREFIX}{verdict.check}:{verdict.cell} must be removed")
            failed = True
        elif verdict.passed and not applies:
            reason = verdict.figures.get("reason", "no reason given")
            lines.append(f"N/A   {verdict.check:<14} {verdict.cell}: {reason}")
        elif verdict.passed:
            lines.append(verdict.line())
        elif key in listed:
            lines.append(verdict.line().replace("FAIL ", "OPEN ", 1) + f" [listed: {listed[key]}]")
        else:
            lines.append(verdict.line())
            failed = True
    return lines, failed


# ----------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m rebar.checks")
    parser.add_argument("check", choices=["all", *CHECKS])
    parser.add_argument("cases")
    parser.add_argument("cells", nargs="*")
    parser.add_argument("--gds", default="build/gds")
    parser.add_argument("--extracted", default="build/extracted")
    parser.add_argument("--pending", default=str(PENDING))
    args = parser.parse_args(argv)

    try:
        specs = load_cases(args.cases)
        if args.cells:
            known = {spec.name: spec for spec in specs}
            missing = [name for name in args.cells if name not in known]
            if missing:
                raise BuildError(f"{args.cases}: no case named {', '.join(missing)}")
            specs = [known[name] for name in args.cells]
        names = list(CHECKS) if args.check == "all" else [args.check]
        verdicts = run_checks(specs, names, Path(args.gds), Path(args.extracted))
        if not verdicts:
            raise CheckError(f"no {args.check} check applies to the cells given")
        lines, failed = judge(verdicts, listed_misses(Path(args.pending)))
    except (BuildError, SpecError, CheckError) as error:
        print(f"rebar.checks: {error}", file=sys.stderr)
        return 1

    print("\n".join(lines))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
