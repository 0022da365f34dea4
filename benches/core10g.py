#!/usr/bin/env python3
# ==========================================================================
# core10g.py
# Image rejection at the drawn core's baseband nodes
# ==========================================================================

import cmath
import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import tone  # noqa: E402

NODES = ("bip", "bin", "bqp", "bqn")
FLOOR_V = 10e-6


def quadrature_error_deg(i_out, q_out):
    return abs(abs(math.degrees(cmath.phase(q_out / i_out))) - 90.0)


def image_rejection_db(i_out, q_out):
    """Wanted over image sideband from the I and Q phasors; one silent path leaves them equal."""
    small, large = sorted([abs(i_out), abs(q_out)])
    if large < FLOOR_V:
        raise tone.BadInput(f"no tone at the baseband nodes (I {abs(i_out):.3g} V, Q {abs(q_out):.3g} V)")
    if small < FLOOR_V:
        return 0.0
    ratio = small / large
    error = math.radians(quadrature_error_deg(i_out, q_out))
    wanted = 1 + ratio ** 2 + 2 * ratio * math.cos(error)
    image = 1 + ratio ** 2 - 2 * ratio * math.cos(error)
    return 10 * math.log10(wanted / max(image, 1e-30))


def figures(folder):
    waves = tone.window(tone.read_waves(Path(folder) / "core.dat"))
    for name in NODES:
        tone.column(waves, name)
    time = waves["time"]
    i_out = tone.phasor(time, waves["bip"] - waves["bin"], tone.OFFSET_HZ)
    q_out = tone.phasor(time, waves["bqp"] - waves["bqn"], tone.OFFSET_HZ)
    found = {"irr_db": image_rejection_db(i_out, q_out),
             "i_amplitude_mv": 1e3 * abs(i_out),
             "q_amplitude_mv": 1e3 * abs(q_out)}
    if min(abs(i_out), abs(q_out)) >= FLOOR_V:
        found["quadrature_error_deg"] = quadrature_error_deg(i_out, q_out)
    return found


def main():
    try:
        found = figures(os.environ.get("SIGNOFF_DIR", "."))
    except tone.BadInput as error:
        print(f"error: core10g.py: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
