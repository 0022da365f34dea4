# ==========================================================================
# spice_run.py
# ngspice runs of the model's command benches
# ==========================================================================
"""Decks of a command bench are templates under benches/model/. Each run
fills in the header and netlist that signoff wrote for the corner, runs
ngspice in the bench's folder and reads what the deck printed."""

import os
import re
import subprocess
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
TEMPLATES = ROOT / "benches" / "model"
FIGURE = re.compile(r"^\s*([a-z_][a-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")
TIME_LIMIT_S = 1800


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
                              timeout=TIME_LIMIT_S)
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
    """wrdata with wr_singlescale and wr_vecnames: a header of names starting with first, then numbers."""
    path = Path(path)
    if not path.is_file():
        raise SimulationFailed(f"{path}: no such file")
    lines = [line for line in path.read_text().split("\n") if line.strip()]
    names = [name.lower() for name in lines[0].split()] if lines else []
    if not names or names[0] != first:
        raise SimulationFailed(f"{path}: the first column is not {first}")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        try:
            row = [float(word) for word in line.split()]
        except ValueError:
            raise SimulationFailed(f"{path}:{number}: not a row of numbers") from None
        if len(row) != len(names):
            raise SimulationFailed(f"{path}:{number}: {len(row)} columns, not {len(names)}")
        rows.append(row)
    if len(rows) < rows_at_least:
        raise SimulationFailed(f"{path}: only {len(rows)} rows")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise SimulationFailed(f"{path}: a value is not finite")
    return {name: data[:, column] for column, name in enumerate(names)}
