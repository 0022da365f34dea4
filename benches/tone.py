#!/usr/bin/env python3
# ==========================================================================
# tone.py
# Tone analysis of the RF benches' waveforms
# ==========================================================================
"""Reads the waveforms an RF bench wrote with wrdata and prints its figures as 'name = value'."""

import math
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tools"))
from bad_input import BadInput  # noqa: E402
from model.gain import SOURCE_OHMS  # noqa: E402

TONE_DBM = -40.0
LEVEL_INCLUDE = ROOT / "benches" / "tone_level.inc"
OFFSET_HZ = 100e6
SETTLE_S = 5e-9
WINDOW_S = 10e-9
BLOCKER_ON_S = 15e-9
SMALL_V = 1e-3

BENCHES = {
    "lo5g": {"flo": 5e9, "blocker": False},
    "lo8g": {"flo": 8e9, "blocker": True},
    "lo10g": {"flo": 10e9, "blocker": False},
    "sweep": {"flo": None, "blocker": False},
}


# --------------------------------------------------------------------------
# Waveforms
# --------------------------------------------------------------------------

def read_columns(path, first, rows_at_least):
    """wrdata with wr_singlescale and wr_vecnames: a header of names starting with first, then rows of numbers."""
    path = Path(path)
    if not path.is_file():
        raise BadInput(f"{path}: no such file")
    lines = path.read_text().split("\n")
    names = lines[0].split()
    if not names or names[0].lower() != first:
        raise BadInput(f"{path}: the first line does not name the columns, starting with {first}")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        if not line.strip():
            continue
        try:
            row = [float(word) for word in line.split()]
        except ValueError:
            raise BadInput(f"{path}:{number}: not a row of numbers") from None
        if len(row) != len(names):
            raise BadInput(f"{path}:{number}: {len(row)} columns, not {len(names)}")
        rows.append(row)
    if len(rows) < rows_at_least:
        raise BadInput(f"{path}: only {len(rows)} rows")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise BadInput(f"{path}: a value is not finite")
    return {name.lower(): data[:, column] for column, name in enumerate(names)}


def read_waves(path):
    waves = read_columns(path, "time", 100)
    if np.any(np.diff(waves["time"]) < 0):
        raise BadInput(f"{path}: time runs backwards")
    return waves


def window(waves, start=SETTLE_S, length=WINDOW_S):
    """The part of each waveform inside the window, with points interpolated at both ends."""
    time = waves["time"]
    stop = start + length
    if time[0] > start + 1e-15 or time[-1] < stop - 1e-15:
        raise BadInput(f"the run covers {time[0]:.3g} to {time[-1]:.3g} s, not the window {start:.3g} to {stop:.3g} s")
    inside = (time > start) & (time < stop)
    edges = np.array([start, stop])
    cut = {}
    for name, values in waves.items():
        ends = np.interp(edges, time, values)
        cut[name] = np.concatenate(([ends[0]], values[inside], [ends[1]]))
    return cut


def phasor(time, values, frequency):
    """Complex amplitude at frequency over the whole span, which must hold whole periods."""
    span = time[-1] - time[0]
    periods = span * frequency
    if abs(periods - round(periods)) > 1e-3 or round(periods) < 1:
        raise BadInput(f"{span:.4g} s does not hold whole periods of {frequency:.4g} Hz")
    kernel = np.exp(-2j * math.pi * frequency * time)
    return 2.0 * np.trapezoid(values * kernel, time) / span


def column(waves, name):
    if name not in waves:
        raise BadInput(f"no column {name}")
    return waves[name]


def simulated_flo(waves):
    """The LO frequency in Hz that the sweep deck writes beside its waveforms."""
    values = column(waves, "flo_ghz")
    if values[0] <= 0 or np.ptp(values) > 1e-6 * values[0]:
        raise BadInput(f"flo_ghz is not one positive value: {values.min():.6g} to {values.max():.6g}")
    return values[0] * 1e9


# --------------------------------------------------------------------------
# Figures
# --------------------------------------------------------------------------

def source_emf(dbm=TONE_DBM):
    """Peak EMF of the antenna source that delivers dbm into a matched load."""
    watts = 10 ** (dbm / 10) * 1e-3
    return math.sqrt(8 * SOURCE_OHMS * watts)


def available_volts():
    """Peak voltage that the source delivers into a matched load."""
    return source_emf() / 2


def baseband(waves, frequency=OFFSET_HZ):
    time = waves["time"]
    i_out = phasor(time, column(waves, "ip") - column(waves, "in"), frequency)
    q_out = phasor(time, column(waves, "qp") - column(waves, "qn"), frequency)
    return i_out, q_out


def gain_db(i_out):
    return 20 * math.log10(abs(i_out) / available_volts())


def quadrature_error_deg(i_out, q_out):
    if abs(i_out) < SMALL_V or abs(q_out) < SMALL_V:
        return 180.0
    angle = math.degrees(math.atan2((q_out / i_out).imag, (q_out / i_out).real))
    return abs(abs(angle) - 90.0)


def irr_db(i_out, q_out):
    ratio = abs(q_out) / abs(i_out)
    error = math.radians(quadrature_error_deg(i_out, q_out))
    wanted = 1 + ratio ** 2 + 2 * ratio * math.cos(error)
    image = 1 + ratio ** 2 - 2 * ratio * math.cos(error)
    return 10 * math.log10(wanted / max(image, 1e-30))


def s11_db(waves, frequency):
    """Port voltage over the current into the port, both at the tone."""
    time = waves["time"]
    volts = phasor(time, column(waves, "rf"), frequency)
    amps = phasor(time, column(waves, "irf"), frequency)
    if abs(amps) == 0:
        raise BadInput("no current at the tone")
    impedance = volts / amps
    return 20 * math.log10(abs((impedance - SOURCE_OHMS) / (impedance + SOURCE_OHMS)))


def power_mw(waves):
    """Average of the power drawn from VCC and VDDL; ngspice's source current is negative when it delivers."""
    time = waves["time"]
    watts = -(column(waves, "vcc") * column(waves, "ivcc") + column(waves, "vddl") * column(waves, "ivddl"))
    return 1e3 * np.trapezoid(watts, time) / (time[-1] - time[0])


# --------------------------------------------------------------------------
# Tone level of the decks
# --------------------------------------------------------------------------

def level_include(dbm=TONE_DBM):
    """The decks' tone parameter, the source EMF for dbm.

    The EMF is written to four digits, which moves a deck's gain by less than
    0.001 dB against the exact level that gain_db divides by."""
    return "\n".join([
        "* " + "=" * 74,
        f"* {LEVEL_INCLUDE.name}",
        "* Antenna tone level of the decks, written by tone.py --level",
        "* " + "=" * 74,
        "",
        f".param tone = {1e3 * source_emf(dbm):.4g}m  ; {dbm:g} dBm available from {SOURCE_OHMS:g} ohm, peak EMF",
        ""])


# --------------------------------------------------------------------------
# Benches
# --------------------------------------------------------------------------

def figures(bench, folder):
    if bench not in BENCHES:
        raise BadInput(f"unknown bench {bench}")
    setting, folder = BENCHES[bench], Path(folder)
    whole = read_waves(folder / "tone.dat")
    flo = setting["flo"] or simulated_flo(whole)
    waves = window(whole)
    i_out, q_out = baseband(waves)
    found = {"gain_db": gain_db(i_out), "quadrature_error_deg": quadrature_error_deg(i_out, q_out),
             "i_amplitude_mv": 1e3 * abs(i_out), "q_amplitude_mv": 1e3 * abs(q_out)}
    if bench == "sweep":
        found["flo_ghz"] = flo / 1e9
        found["s11_db"] = s11_db(waves, flo + OFFSET_HZ)
    if bench == "lo10g":
        found["irr_db"] = irr_db(i_out, q_out)
        found["power_mw"] = power_mw(waves)
    if bench == "lo8g":
        found["s11_db"] = s11_db(waves, flo + OFFSET_HZ)
        blocked = window(whole, BLOCKER_ON_S + SETTLE_S)
        i_blocked, _ = baseband(blocked)
        found["gain_blocker_db"] = gain_db(i_blocked)
        found["gain_loss_db"] = found["gain_db"] - found["gain_blocker_db"]
        swing, _ = baseband(blocked, 1e9)
        found["bba_swing_1g_mv"] = 1e3 * abs(swing)
    return found


def report(program, compute):
    """Prints the figures that compute finds in $SIGNOFF_DIR (or here), one 'name = value' a line.

    The exit code is 1, with the reason on stderr, when an input is missing or garbled."""
    try:
        found = compute(os.environ.get("SIGNOFF_DIR", "."))
    except BadInput as error:
        print(f"error: {program}: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


def main(argv):
    if len(argv) != 2:
        print("usage: tone.py BENCH   (reads tone.dat and the other files in $SIGNOFF_DIR or the current folder)\n"
              f"       tone.py --level (writes {LEVEL_INCLUDE.relative_to(ROOT)} from TONE_DBM)", file=sys.stderr)
        return 2
    if argv[1] == "--level":
        LEVEL_INCLUDE.write_text(level_include())
        return 0
    return report("tone.py", lambda folder: figures(argv[1], folder))


if __name__ == "__main__":
    sys.exit(main(sys.argv))
