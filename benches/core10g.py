#!/usr/bin/env python3
# ==========================================================================
# core10g.py
# Image rejection at the drawn core's baseband nodes
# ==========================================================================

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import tone  # noqa: E402

NODES = ("bip", "bin", "bqp", "bqn")
FLOOR_V = 10e-6


def image_rejection_db(i_out, q_out):
    """Wanted over image sideband from the I and Q phasors; one silent path leaves them equal."""
    small, large = sorted([abs(i_out), abs(q_out)])
    if large < FLOOR_V:
        raise tone.BadInput(f"no tone at the baseband nodes (I {abs(i_out):.3g} V, Q {abs(q_out):.3g} V)")
    if small < FLOOR_V:
        return 0.0
    return tone.irr_db(i_out, q_out)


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
        found["quadrature_error_deg"] = tone.quadrature_error_deg(i_out, q_out)
    return found


def main():
    return tone.report("core10g.py", figures)


if __name__ == "__main__":
    sys.exit(main())
