#!/usr/bin/env python3
# ==========================================================================
# offset.py
# Running offset, window edges and ripple of offset10g
# ==========================================================================
"""Reads offset.dat from offset10g and prints its figures as 'name = value'."""

import math
import sys
from pathlib import Path

import numpy as np

import ripple
import tone
from tone import BadInput

FLO = 10e9
START_S = 4e-9
PERIODS = 40
PHASES = (0, 90, 180, 270)
SMALL_SWING = 0.05


# --------------------------------------------------------------------------
# Window edges
# --------------------------------------------------------------------------

def crossings(time, values, level, rising):
    """Times at which values cross level, upward or downward, by linear interpolation."""
    above = values > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    index = index[above[index + 1] == rising]
    fraction = (level - values[index]) / (values[index + 1] - values[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def edge_phase(times, period, origin):
    """Mean edge time within one period after origin, averaged on the circle."""
    if len(times) == 0:
        raise BadInput("no edge in the window")
    angle = 2 * math.pi * (times - origin) / period
    mean = math.atan2(np.mean(np.sin(angle)), np.mean(np.cos(angle)))
    return (mean % (2 * math.pi)) * period / (2 * math.pi)


def window_edges(time, bases, frequency):
    """Rise of each base after the rise of the first, from an eighth of a period before it, and its fall."""
    period = 1 / frequency
    edges = {}
    for phase, values in zip(PHASES, bases):
        swing = values.max() - values.min()
        if swing < SMALL_SWING:
            raise BadInput(f"base {phase} swings only {1e3 * swing:.1f} mV")
        level = values.min() + swing / 2
        edges[phase] = (crossings(time, values, level, True), crossings(time, values, level, False))
    origin = edge_phase(edges[0][0], period, time[0]) + time[0]
    found = {}
    for phase, (rises, falls) in edges.items():
        rise = (edge_phase(rises, period, origin - period / 8) - period / 8)
        width = (edge_phase(falls, period, origin) - edge_phase(rises, period, origin)) % period
        found[phase] = (rise, rise + width, width)
    return found


# --------------------------------------------------------------------------
# Bench
# --------------------------------------------------------------------------

def figures(folder):
    whole = tone.read_waves(Path(folder) / "offset.dat")
    stop = START_S + PERIODS / FLO
    grid, waves = ripple.uniform(whole, START_S, stop, FLO)
    column = tone.column
    found = {
        "offset_i_mv": 1e3 * np.mean(column(waves, "ip") - column(waves, "in")),
        "offset_q_mv": 1e3 * np.mean(column(waves, "qp") - column(waves, "qn")),
    }
    bases = [column(waves, f"base{phase}") for phase in PHASES]
    for phase, (rise, fall, width) in window_edges(grid, bases, FLO).items():
        found[f"rise_{phase}_ps"] = 1e12 * rise
        found[f"fall_{phase}_ps"] = 1e12 * fall
        found[f"width_{phase}_ps"] = 1e12 * width
    found["ripple_i_mv"] = 1e3 * ripple.ripple(grid, column(waves, "filter_ip") - column(waves, "filter_in"), FLO)
    found["ripple_q_mv"] = 1e3 * ripple.ripple(grid, column(waves, "filter_qp") - column(waves, "filter_qn"), FLO)
    return found


def main(argv):
    if len(argv) != 1:
        print("usage: offset.py   (reads offset.dat in $SIGNOFF_DIR or the current folder)", file=sys.stderr)
        return 2
    return tone.report("offset.py", figures)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
