# ----------------------------------------------------------------------
# rebar/bias/ngspice.py  own decks run in ngspice, one folder each
# ----------------------------------------------------------------------

import os
import re
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

KIT = "ihp-sg13g2"
SPICEINIT = f"{KIT}/libs.tech/ngspice/.spiceinit"
RUN_MINUTES = 10

_FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")
# A singular matrix that ngspice reports as a warning is one that its gmin or
# source stepping went on to solve; one it cannot solve ends in an error line.
_FAILURE = re.compile(r"^\s*(error|fatal)|\berror:|could not find|no such|not found|"
                      r"^(?!\s*warning: singular matrix).*singular matrix|"
                      r"timestep too small|simulation\(s\) aborted",
                      re.IGNORECASE)


class SimError(RuntimeError):
    """A deck that failed, or printed no value it was asked for."""


def kit_root():
    root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    if not (root / SPICEINIT).is_file():
        raise SimError(f"the kit's .spiceinit is missing at {root / SPICEINIT}")
    return root


def run(deck, folder, figures):
    """Run one deck in a new folder and return the named figures it printed.

    deck is the deck's text, whose title line names it. Every name in
    figures must be printed once as "name = number"; anything else fails.
    """
    title = deck.splitlines()[0].lstrip("* ").strip() if deck.strip() else "untitled deck"
    executable = shutil.which("ngspice")
    if executable is None:
        raise SimError(f"{title}: ngspice is not on PATH")
    root = kit_root()
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    # ngspice starts a second thread for the OSDI models whatever OMP says,
    # so the kit's .spiceinit is copied with a line that holds it to one.
    kit_init = (root / SPICEINIT).read_text()
    (folder / ".spiceinit").write_text(kit_init + "\nset num_threads=1\n")
    (folder / "deck.sp").write_text(deck)

    environment = dict(os.environ, PDK=KIT, PDK_ROOT=str(root), OMP_NUM_THREADS="1")
    try:
        result = subprocess.run([executable, "-b", "deck.sp"], cwd=folder, env=environment,
                                stdin=subprocess.DEVNULL, capture_output=True, text=True,
                                timeout=RUN_MINUTES * 60)
    except subprocess.TimeoutExpired:
        raise SimError(f"{title}: ngspice did not finish in {RUN_MINUTES} minutes "
                       f"(deck in {folder})") from None
    log = result.stdout + result.stderr
    (folder / "deck.log").write_text(log)

    if result.returncode != 0:
        raise SimError(f"{title}: ngspice exited with {result.returncode}; see {folder}/deck.log")
    for line in log.splitlines():
        if _FAILURE.search(line):
            raise SimError(f"{title}: ngspice said '{line.strip()}'; see {folder}/deck.log")

    return read_figures(log, figures, title, folder)


def read_figures(log, figures, title, folder):
    """Every named figure of a log, printed once as "name = number"."""
    found = {}
    for line in log.splitlines():
        match = _FIGURE.match(line)
        if not match or match.group(1) not in figures:
            continue
        name, text = match.groups()
        if name in found:
            raise SimError(f"{title}: {name} is printed twice; see {folder}/deck.log")
        try:
            found[name] = float(text)
        except ValueError:
            raise SimError(f"{title}: {name} = {text} is no number; "
                           f"see {folder}/deck.log") from None
    missing = [name for name in figures if name not in found]
    if missing:
        raise SimError(f"{title}: printed no value for {', '.join(missing)}; "
                       f"see {folder}/deck.log")
    return found


def run_all(jobs, workers):
    """Run (deck, folder, figures) jobs on a number of workers, results in job order."""
    with ThreadPoolExecutor(max_workers=max(1, workers)) as pool:
        futures = [pool.submit(run, *job) for job in jobs]
        return [future.result() for future in futures]


def workers():
    """One ngspice run for each core the process may use."""
    return max(1, len(os.sched_getaffinity(0)))
