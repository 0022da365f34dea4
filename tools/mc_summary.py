#!/usr/bin/env python3
# ==========================================================================
# mc_summary.py
# Statistics of a bench run at many mismatch samples
# ==========================================================================
"""Reads the figures that each sample folder's run.log and post.log (or, for a
command bench, command.log) print as 'name = value', and prints the mean,
sigma, mean +- 3 sigma and range of each. With --csv it also writes the
named figures of every sample as a table."""

import math
import re
import sys
from pathlib import Path

FIGURE = re.compile(r"^([a-z][a-z0-9_]*) = (\S+)\s*$")


class BadRecord(Exception):
    pass


def sample_figures(folder):
    found = {}
    logs = ("command.log",) if (folder / "command.log").is_file() else ("run.log", "post.log")
    for name in logs:
        path = folder / name
        if not path.is_file():
            raise BadRecord(f"{path}: no such file")
        for line in path.read_text().split("\n"):
            match = FIGURE.match(line.strip())
            if not match:
                continue
            try:
                value = float(match[2])
            except ValueError:
                raise BadRecord(f"{path}: {match[1]} is not a number: {match[2]}") from None
            if not math.isfinite(value):
                raise BadRecord(f"{path}: {match[1]} is {match[2]}")
            found[match[1]] = value
    return found


def collect(bench_folder, expected):
    folders = sorted(Path(bench_folder).glob("*_sample_*"), key=lambda path: int(path.name.rsplit("_", 1)[1]))
    if len(folders) != expected:
        raise BadRecord(f"{bench_folder}: {len(folders)} sample folders, not {expected}")
    samples = [sample_figures(folder) for folder in folders]
    names = sorted(samples[0])
    for folder, figures in zip(folders, samples):
        if sorted(figures) != names:
            raise BadRecord(f"{folder}: prints {len(figures)} figures, the first sample {len(names)}")
    return names, samples


def statistics(values):
    count = len(values)
    mean = sum(values) / count
    sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / (count - 1))
    return mean, sigma, mean - 3 * sigma, mean + 3 * sigma, min(values), max(values)


def write_table(path, names, samples):
    missing = [name for name in names if name not in samples[0]]
    if missing:
        raise BadRecord("no figure " + ", ".join(missing))
    with open(path, "w") as table:
        table.write(",".join(["sample"] + names) + "\n")
        for number, figures in enumerate(samples, 1):
            table.write(",".join([str(number)] + [f"{figures[name]:.6g}" for name in names]) + "\n")


def main(argv):
    if len(argv) not in (3, 6) or (len(argv) == 6 and argv[3] != "--csv"):
        print("usage: mc_summary.py BENCH_FOLDER SAMPLES [--csv FILE NAME,NAME,...]", file=sys.stderr)
        return 2
    try:
        names, samples = collect(argv[1], int(argv[2]))
        if len(argv) == 6:
            write_table(argv[4], argv[5].split(","), samples)
    except (BadRecord, ValueError, OSError) as error:
        print(f"error: mc_summary.py: {error}", file=sys.stderr)
        return 1
    print(f"{'figure':24s} {'mean':>10s} {'sigma':>10s} {'-3 sigma':>10s} {'+3 sigma':>10s} {'min':>10s} {'max':>10s}")
    for name in names:
        row = statistics([figures[name] for figures in samples])
        print(f"{name:24s} " + " ".join(f"{value:10.4g}" for value in row))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
