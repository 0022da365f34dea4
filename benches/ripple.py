#!/usr/bin/env python3
# ==========================================================================
# ripple.py
# LO ripple at the comparator inputs, as harmonic content
# ==========================================================================
"""Reads ripple.dat from an LO-running bench and prints the LO ripple at the
comparator filter nodes and the bba outputs as 'name = value'."""

import math
import sys
from pathlib import Path

import numpy as np

import tone
from tone import BadInput

HARMONICS = 8
TREND_DEGREE = 3
POINTS_PER_PERIOD = 64
PHASE_POINTS = 720

BENCHES = {
    "ripple5g": {"flo": 5e9, "start": 3e-9, "periods": 20},
    "offset10g": {"flo": 10e9, "start": 4e-9, "periods": 40},
}

PAIRS = {
    "ripple_i_mv": ("filter_ip", "filter_in"),
    "ripple_q_mv": ("filter_qp", "filter_qn"),
    "bba_ripple_i_mv": ("ip", "in"),
    "bba_ripple_q_mv": ("qp", "qn"),
}


# --------------------------------------------------------------------------
# Harmonic fit
# --------------------------------------------------------------------------

def periodic_part(time, values, frequency, harmonics=HARMONICS, degree=TREND_DEGREE):
    """One period of the content at frequency and its harmonics.

    The trend is fitted together with the harmonics, so a filter that is still
    settling, or any slow drift, is not read as ripple."""
    span = time[-1] - time[0]
    scaled = 2 * (time - time[0]) / span - 1
    columns = [scaled ** power for power in range(degree + 1)]
    for harmonic in range(1, harmonics + 1):
        angle = 2 * math.pi * harmonic * frequency * (time - time[0])
        columns += [np.cos(angle), np.sin(angle)]
    basis = np.column_stack(columns)
    weights, *_ = np.linalg.lstsq(basis, values, rcond=None)
    phase = 2 * math.pi * np.arange(PHASE_POINTS) / PHASE_POINTS
    wave = np.zeros(PHASE_POINTS)
    for harmonic in range(1, harmonics + 1):
        cosine, sine = weights[degree + 2 * harmonic - 1], weights[degree + 2 * harmonic]
        wave += cosine * np.cos(harmonic * phase) + sine * np.sin(harmonic * phase)
    return wave


def ripple(time, values, frequency):
    """Half the peak-to-peak of the periodic part."""
    wave = periodic_part(time, values, frequency)
    return 0.5 * (wave.max() - wave.min())


def uniform(waves, start, stop, frequency):
    """Waveforms resampled on an even grid over whole periods."""
    time = waves["time"]
    if time[0] > start + 1e-15 or time[-1] < stop - 1e-15:
        raise BadInput(f"the run covers {time[0]:.3g} to {time[-1]:.3g} s, not {start:.3g} to {stop:.3g} s")
    count = int(round((stop - start) * frequency)) * POINTS_PER_PERIOD
    grid = start + (stop - start) * np.arange(count) / count
    return grid, {name: np.interp(grid, time, values) for name, values in waves.items() if name != "time"}


# --------------------------------------------------------------------------
# Benches
# --------------------------------------------------------------------------

def figures(bench, folder):
    if bench not in BENCHES:
        raise BadInput(f"unknown bench {bench}")
    setting = BENCHES[bench]
    frequency = setting["flo"]
    start = setting["start"]
    stop = start + setting["periods"] / frequency
    whole = tone.read_waves(Path(folder) / "ripple.dat")
    grid, waves = uniform(whole, start, stop, frequency)
    found = {}
    for name, (plus, minus) in PAIRS.items():
        difference = tone.column(waves, plus) - tone.column(waves, minus)
        found[name] = 1e3 * ripple(grid, difference, frequency)
    found["ripple_mv"] = max(found["ripple_i_mv"], found["ripple_q_mv"])
    found["bba_ripple_mv"] = max(found["bba_ripple_i_mv"], found["bba_ripple_q_mv"])
    return found


def main(argv):
    if len(argv) != 2:
        print("usage: ripple.py BENCH   (reads ripple.dat in $SIGNOFF_DIR or the current folder)", file=sys.stderr)
        return 2
    return tone.report("ripple.py", lambda folder: figures(argv[1], folder))


if __name__ == "__main__":
    sys.exit(main(sys.argv))
