# ==========================================================================
# quadrature.py
# I/Q balance and image rejection from the four windows
# ==========================================================================
"""Each path mixes down with its window's c_1 (chapter 3.3). I is path 0 minus
path 180 and Q is path 90 minus path 270, each through its own baseband gain.
With r = G_Q / (-j G_I), the image rejection is |1 + r|^2 / |1 - r|^2, which
is (1 + 2 g cos phi + g^2) / (1 - 2 g cos phi + g^2) for a gain ratio g and a
phase error phi."""

import math

import numpy as np


def balance(first, baseband_ratio_db=0.0, baseband_phase_deg=0.0):
    """Q over I, rotated by the ideal quadrature, as a complex ratio."""
    first = np.asarray(first)
    if first.shape != (4,):
        raise ValueError("expected the c_1 of four windows")
    i_path = first[0] - first[2]
    q_path = (first[1] - first[3]) * 10 ** (baseband_ratio_db / 20) * np.exp(1j * math.radians(baseband_phase_deg))
    ratio = q_path / (i_path * np.exp(-1j * math.pi / 2))
    # the sideband the receiver keeps is the one where Q leads or lags by 90
    return ratio if abs(1 + ratio) >= abs(1 - ratio) else -ratio


def irr_db(first, baseband_ratio_db=0.0, baseband_phase_deg=0.0):
    ratio = balance(first, baseband_ratio_db, baseband_phase_deg)
    image = abs(1 - ratio) ** 2
    return 10 * math.log10(abs(1 + ratio) ** 2 / max(image, 1e-30))


def gain_phase_irr_db(gain_ratio, phase_error_deg):
    """The closed form, for a known answer."""
    cosine = math.cos(math.radians(phase_error_deg))
    wanted = 1 + 2 * gain_ratio * cosine + gain_ratio ** 2
    image = 1 - 2 * gain_ratio * cosine + gain_ratio ** 2
    return 10 * math.log10(wanted / max(image, 1e-30))
