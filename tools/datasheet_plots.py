#!/usr/bin/env python3
# ==========================================================================
# datasheet_plots.py
# Datasheet curves of the receiver as small PNGs
# ==========================================================================

import argparse
import csv
import math
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from bad_input import BadInput  # noqa: E402

GAIN_MIN_DB = 12.0
S11_MAX_DB = -7.0
LOSS_MAX_DB = 1.0
OFFSET_LIMIT_MV = 6.0

SIZE_INCHES = (6.0, 4.0)
DOTS_PER_INCH = 100
MOST_BYTES = 60_000

SWEEP_COLUMNS = ["lo_ghz", "gain_db", "s11_db", "status"]
BLOCKER_COLUMNS = ["blocker_dbm", "loss_db"]
OFFSET_COLUMNS = ["sample", "untrimmed_i_mv", "untrimmed_q_mv", "offset_i_mv", "offset_q_mv"]


# --------------------------------------------------------------------------
# Tables
# --------------------------------------------------------------------------

def read_table(path, columns):
    path = Path(path)
    if not path.is_file():
        raise BadInput(f"{path}: no such file")
    with path.open(newline="") as handle:
        rows = list(csv.reader(handle))
    if not rows or rows[0] != columns:
        raise BadInput(f"{path}: the header is not {','.join(columns)}")
    table = []
    for number, row in enumerate(rows[1:], 2):
        if not row:
            continue
        if len(row) != len(columns):
            raise BadInput(f"{path}:{number}: {len(row)} fields, not {len(columns)}")
        table.append(dict(zip(columns, row)))
    if not table:
        raise BadInput(f"{path}: no rows")
    return table


def number(path, row, name):
    text = row[name].strip()
    try:
        value = float(text)
    except ValueError:
        raise BadInput(f"{path}: {name} is not a number: {text!r}") from None
    if not math.isfinite(value):
        raise BadInput(f"{path}: {name} is {text}")
    return value


def numbers(path, table, names):
    return {name: [number(path, row, name) for row in table] for name in names}


def read_sweep(path):
    """Points that ran, as (lo_ghz, gain_db, s11_db), and the LO frequencies of those that failed."""
    ran, failed = [], []
    for row in read_table(path, SWEEP_COLUMNS):
        lo_ghz = number(path, row, "lo_ghz")
        status = row["status"].strip()
        if status == "ok":
            ran.append((lo_ghz, number(path, row, "gain_db"), number(path, row, "s11_db")))
        elif status.startswith("failed"):
            failed.append(lo_ghz)
        else:
            raise BadInput(f"{path}: status is neither ok nor failed: {status!r}")
    return sorted(ran), sorted(failed)


# --------------------------------------------------------------------------
# Figures
# --------------------------------------------------------------------------

def new_figure(rows=1, columns=1, **options):
    figure, axes = plt.subplots(rows, columns, figsize=SIZE_INCHES, dpi=DOTS_PER_INCH, **options)
    return figure, axes


def save(figure, path, source):
    figure.text(0.01, 0.01, source, fontsize=7, color="0.35")
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=DOTS_PER_INCH)
    plt.close(figure)
    size = path.stat().st_size
    if size > MOST_BYTES:
        raise BadInput(f"{path}: {size} bytes, more than {MOST_BYTES}")


def plot_sweep(source, target):
    ran, failed = read_sweep(source)
    figure, (gain_axes, s11_axes) = new_figure(2, 1, sharex=True)
    lo_ghz = [point[0] for point in ran]

    gain_axes.plot(lo_ghz, [point[1] for point in ran], "o-", color="tab:blue", label="conversion gain")
    gain_axes.axhline(GAIN_MIN_DB, color="tab:red", linestyle="--", linewidth=1, label=f"limit {GAIN_MIN_DB:g} dB min")
    gain_axes.set_ylabel("gain (dB)")

    s11_axes.plot(lo_ghz, [point[2] for point in ran], "o-", color="tab:green", label="S11")
    s11_axes.axhline(S11_MAX_DB, color="tab:red", linestyle="--", linewidth=1, label=f"limit {S11_MAX_DB:g} dB max")
    s11_axes.set_ylabel("S11 (dB)")
    s11_axes.set_xlabel("LO frequency (GHz)")

    # failed points sit on the lower edge, since they have no figure
    for axes in (gain_axes, s11_axes):
        if failed:
            axes.plot(failed, [0] * len(failed), "x", color="tab:red", markersize=9, mew=2,
                      transform=axes.get_xaxis_transform(), clip_on=False, label="failed point")
        axes.grid(True, linewidth=0.4)
        axes.legend(fontsize=7, loc="best")
    gain_axes.set_title("Conversion gain and in-band S11 against LO frequency", fontsize=10)
    save(figure, target, f"{source}: make sweep, whole receiver at tt, extracted core, -40 dBm tone")


def plot_blocker(source, target):
    table = numbers(source, read_table(source, BLOCKER_COLUMNS), BLOCKER_COLUMNS)
    points = sorted(zip(table["blocker_dbm"], table["loss_db"]))
    figure, axes = new_figure()
    axes.plot([point[0] for point in points], [point[1] for point in points], "o-", color="tab:blue", label="gain loss")
    axes.axhline(LOSS_MAX_DB, color="tab:red", linestyle="--", linewidth=1, label=f"limit {LOSS_MAX_DB:g} dB max")
    axes.set_xlabel("blocker power (dBm)")
    axes.set_ylabel("gain loss (dB)")
    axes.set_title("Gain loss under a blocker 1 GHz above an 8 GHz LO", fontsize=10)
    axes.grid(True, linewidth=0.4)
    axes.legend(fontsize=7, loc="best")
    save(figure, target, f"{source}: receiver model")


def plot_offsets(source, target):
    table = numbers(source, read_table(source, OFFSET_COLUMNS), OFFSET_COLUMNS)
    figure, (before, after) = new_figure(1, 2)
    panels = ((before, "untrimmed", "before calibration"), (after, "offset", "after calibration"))
    for axes, prefix, title in panels:
        i_values, q_values = table[f"{prefix}_i_mv"], table[f"{prefix}_q_mv"]
        axes.hist([i_values, q_values], bins=12, color=["tab:blue", "tab:orange"], label=["I", "Q"])
        for limit in (-OFFSET_LIMIT_MV, OFFSET_LIMIT_MV):
            axes.axvline(limit, color="tab:red", linestyle="--", linewidth=1)
        axes.set_title(title, fontsize=10)
        axes.set_xlabel("offset (mV)")
        axes.grid(True, linewidth=0.4)
    before.set_ylabel("samples")
    after.plot([], [], color="tab:red", linestyle="--", linewidth=1, label=f"limit +-{OFFSET_LIMIT_MV:g} mV")
    after.legend(fontsize=7, loc="best")
    save(figure, target, f"{source}: receiver model with mismatch, {len(table['sample'])} samples")


PLOTS = {
    "sweep": (plot_sweep, "build/sweep/lo_sweep.csv", "sweep_gain_s11.png"),
    "blocker": (plot_blocker, "build/model/blocker_sweep.csv", "blocker_loss.png"),
    "offsets": (plot_offsets, "build/model_mc/offsets.csv", "offset_histogram.png"),
}


# --------------------------------------------------------------------------
# Command line
# --------------------------------------------------------------------------

def main(argv):
    parser = argparse.ArgumentParser(prog="datasheet_plots.py")
    for name, (_, default, _) in PLOTS.items():
        parser.add_argument(f"--{name}", default=default, metavar="CSV", help=f"default {default}")
    parser.add_argument("--out", default="doc", help="folder of the PNGs, default doc")
    parser.add_argument("--only", action="append", choices=sorted(PLOTS), help="draw this plot alone; may be repeated")
    options = parser.parse_args(argv[1:])

    failed = 0
    for name in options.only or list(PLOTS):
        draw, _, file_name = PLOTS[name]
        target = Path(options.out) / file_name
        try:
            draw(getattr(options, name), target)
        except BadInput as error:
            print(f"error: datasheet_plots.py: {error}", file=sys.stderr)
            failed += 1
            continue
        print(f"{target}: {target.stat().st_size} bytes")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
