#!/usr/bin/env python3
# ==========================================================================
# mc_summary.py
# Statistics of a bench run at many mismatch samples
# ==========================================================================
"""Reads the figures that each sample folder's run.log and post.log print as
'name = value', and prints the mean, sigma, mean +- 3 sigma and range of each."""

import math
import re
import sys
from pathlib import Path

FIGURE = re.compile(r"^([a-z][a-z0-9_]*) = (\S+)\s*$")


class BadRecord(Exception):
    pass


def sample_figures(folder):
    found = {}
    for name in ("run.log", "post.log"):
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


def main(argv):
    if len(argv) != 3:
        print("usage: mc_summary.py BENCH_FOLDER SAMPLES", file=sys.stderr)
        return 2
    try:
        names, samples = collect(argv[1], int(argv[2]))
    except (BadRecord, ValueError) as error:
        print(f"error: mc_summary.py: {error}", file=sys.stderr)
        return 1
    print(f"{'figure':24s} {'mean':>10s} {'sigma':>10s} {'-3 sigma':>10s} {'+3 sigma':>10s} {'min':>10s} {'max':>10s}")
    for name in names:
        row = statistics([figures[name] for figures in samples])
        print(f"{name:24s} " + " ".join(f"{value:10.4g}" for value in row))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
