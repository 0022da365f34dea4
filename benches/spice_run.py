# ==========================================================================
# spice_run.py
# ngspice runs of the model's command benches
# ==========================================================================
"""Decks of a command bench are templates under benches/model/. Each run
fills in the header and netlist that signoff wrote for the corner, runs
ngspice in the bench's folder and reads what the deck printed. Runs that do
not depend on each other go side by side on the cores that are free."""

import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import tone

ROOT = Path(__file__).resolve().parent.parent
TEMPLATES = ROOT / "benches" / "model"
FIGURE = re.compile(r"^\s*([a-z_][a-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")
TIME_LIMIT_S = 1800
MOST_RUNS = "SPICE_JOBS"


class SimulationFailed(Exception):
    pass


def setting():
    """Header, netlist and folder from signoff's environment; all three must be there."""
    missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR") if not os.environ.get(name)]
    if missing:
        raise SimulationFailed("not run by signoff: " + ", ".join(missing) + " unset")
    return Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"]), Path(os.environ["SIGNOFF_DIR"])


def render(template, folder, name, **fields):
    """Writes template with each @FIELD@ replaced; a field left unfilled is an error."""
    text = (TEMPLATES / template).read_text()
    for key, value in fields.items():
        text = text.replace(f"@{key.upper()}@", str(value))
    left = re.findall(r"@[A-Z_]+@", text)
    if left:
        raise SimulationFailed(f"{template}: {', '.join(sorted(set(left)))} not filled")
    deck = Path(folder) / name
    deck.write_text(text)
    return deck


def run(deck):
    """Runs one deck in its folder and returns the figures it printed.

    A non-zero exit, a time-out, an ngspice error or a printed value that is
    not a number makes the run fail."""
    deck = Path(deck)
    log = deck.with_suffix(".log")
    try:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, capture_output=True, text=True,
                              timeout=TIME_LIMIT_S, env=os.environ | {"OMP_NUM_THREADS": "1"})
    except subprocess.TimeoutExpired:
        raise SimulationFailed(f"{deck.name}: no result after {TIME_LIMIT_S} s") from None
    log.write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise SimulationFailed(f"{deck.name}: ngspice exited with {done.returncode}, see {log}")
    for line in (done.stdout + done.stderr).splitlines():
        lowered = line.lower()
        if lowered.startswith("error") or "simulation interrupted" in lowered or "timestep too small" in lowered:
            raise SimulationFailed(f"{deck.name}: {line.strip()}")
    return parse(done.stdout)


def free_cores():
    """Cores this process may run on less the load average, at least 1, and at most $SPICE_JOBS when it is set."""
    count = max(1, len(os.sched_getaffinity(0)) - round(os.getloadavg()[0]))
    most = os.environ.get(MOST_RUNS, "").strip()
    if not most:
        return count
    if not most.isdigit() or int(most) < 1:
        raise SimulationFailed(f"{MOST_RUNS}={most!r} is not a whole number of runs")
    return min(count, int(most))


def together(*tasks, workers=None):
    """The results of tasks, functions of no argument that run decks, in the order given.

    The tasks run side by side on up to workers threads (default: the free
    cores), and each ngspice run keeps to one thread. Every task is let end,
    and then the first to have failed, in the order given, raises its error,
    so neither a result nor an error depends on how the runs were spread."""
    count = min(len(tasks), workers or free_cores())
    if count <= 1:
        return [task() for task in tasks]
    with ThreadPoolExecutor(count) as pool:
        futures = [pool.submit(task) for task in tasks]
    return [future.result() for future in futures]


def parse(text):
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


def need(figures, *names):
    """The named figures, each of which the deck must have printed."""
    missing = [name for name in names if name not in figures]
    if missing:
        raise SimulationFailed("the deck printed no " + ", ".join(missing))
    return [figures[name] for name in names]


def read_table(path, first, rows_at_least=10):
    """A wrdata table whose first column is first; a missing or garbled one fails the run."""
    try:
        return tone.read_columns(path, first, rows_at_least)
    except tone.BadInput as error:
        raise SimulationFailed(str(error)) from None


def report(program, compute, errors=()):
    """Prints the figures of compute(header, netlist, folder), one 'name = value' a line.

    The exit code is 1, with the reason on stderr, when a simulation or a
    reading of its results fails."""
    try:
        printed = compute(*setting())
    except (SimulationFailed, ValueError, KeyError, *errors) as error:
        print(f"error: {program}: {error}", file=sys.stderr)
        return 1
    for name, value in printed.items():
        print(f"{name} = {value:.6g}")
    return 0
