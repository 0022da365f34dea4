#!/usr/bin/env python3
# ==========================================================================
# sweep_table.py
# Table of the LO sweep from its run folders
# ==========================================================================

import csv
import math
import re
import sys
from pathlib import Path

BENCH = "lo_sweep"
CORNER = "tt"
COLUMNS = ["lo_ghz", "gain_db", "s11_db", "status"]
AT_POINT = re.compile(r"^([0-9]+(\.[0-9]+)?)g$")
FIGURE = re.compile(r"^([a-z][a-z0-9_]*) = (\S+)\s*$")
ERROR = re.compile(r"\berror\b|\babort", re.IGNORECASE)


class PointFailed(Exception):
    pass


def first_error(path):
    if not path.is_file():
        return None
    for line in path.read_text(errors="replace").split("\n"):
        if ERROR.search(line):
            return f"{path.name}: {line.strip()}"
    return None


def printed_figures(path):
    found = {}
    for line in path.read_text(errors="replace").split("\n"):
        match = FIGURE.match(line.strip())
        if match:
            try:
                found[match[1]] = float(match[2])
            except ValueError:
                raise PointFailed(f"{path.name}: {match[1]} is not a number: {match[2]}") from None
    return found


def point(folder, lo_ghz):
    """gain_db and s11_db of one run folder; PointFailed says why the point has none."""
    if not folder.is_dir():
        raise PointFailed(f"no run folder {folder.name}")
    run_log, post_log = folder / "run.log", folder / "post.log"
    if not run_log.is_file():
        raise PointFailed("no run.log")

    # ngspice's errors void the run even when tone.py found figures in what it wrote
    error = first_error(run_log)
    if error:
        raise PointFailed(error)
    if not post_log.is_file():
        raise PointFailed("no post.log: tone.py did not run")
    found = printed_figures(post_log)
    missing = [name for name in ("flo_ghz", "gain_db", "s11_db") if name not in found]
    if missing:
        raise PointFailed(first_error(post_log) or f"post.log prints no {', '.join(missing)}")

    for name in ("gain_db", "s11_db"):
        if not math.isfinite(found[name]):
            raise PointFailed(f"{name} is {found[name]}")
    if abs(found["flo_ghz"] - lo_ghz) > 1e-6 * lo_ghz:
        raise PointFailed(f"simulated at {found['flo_ghz']:g} GHz, not {lo_ghz:g} GHz")
    return found["gain_db"], found["s11_db"]


def rows(out_folder, points):
    """One row for each value of signoff sim's --at flo=..., such as 10g, whose folder is tt_flo_10g."""
    table = []
    for text in points:
        lo_ghz = float(AT_POINT.match(text)[1])
        folder = Path(out_folder) / "spec" / BENCH / f"{CORNER}_flo_{text}"
        try:
            gain, s11 = point(folder, lo_ghz)
        except PointFailed as reason:
            table.append([f"{lo_ghz:g}", "", "", f"failed: {reason}"])
            continue
        table.append([f"{lo_ghz:g}", f"{gain:.3f}", f"{s11:.3f}", "ok"])
    return table


def main(argv):
    if len(argv) != 4:
        print("usage: sweep_table.py OUT_FOLDER CSV 5g,6g,...   (signoff sim's --out and --at flo=)", file=sys.stderr)
        return 2
    points = argv[3].split(",")
    if not all(AT_POINT.match(text) for text in points):
        print(f"error: sweep_table.py: not a list of LO frequencies in GHz such as 5g,6g: {argv[3]}", file=sys.stderr)
        return 2
    table = rows(argv[1], points)
    target = Path(argv[2])
    target.parent.mkdir(parents=True, exist_ok=True)
    with target.open("w", newline="") as handle:
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(COLUMNS)
        writer.writerows(table)

    failed = [row for row in table if row[3] != "ok"]
    for row in failed:
        print(f"error: sweep_table.py: {row[0]} GHz {row[3]}", file=sys.stderr)
    print(f"{target}: {len(table) - len(failed)} of {len(table)} points")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
