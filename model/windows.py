# ==========================================================================
# windows.py
# Current steering windows of the quad from its bases
# ==========================================================================
"""The quad's windows, read from the four base voltages.

The device with the highest base takes the tail, and two devices share it by
the exponential of their base difference (the dissertation on HBT N-path
receivers, chapter 3.2.1, eq. 3.1). With four devices each takes
f_n = exp(v_n / v_T) / sum_k exp(v_k / v_T), and the emitter follows the
largest base with dV_x / dv_n = f_n, so the same f_n mixes down and up.
"""

import math

import numpy as np

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
PHASES = 4


def thermal_voltage(celsius):
    return BOLTZMANN * (celsius + 273.15) / CHARGE


def steering(bases, vt):
    """f_n(t) for bases v_n(t), eq. 3.1 extended to N devices."""
    bases = np.asarray(bases, dtype=float)
    if bases.ndim != 2 or bases.shape[0] != PHASES:
        raise ValueError(f"expected {PHASES} base waveforms")
    top = bases.max(axis=0)
    weights = np.exp((bases - top) / vt)
    return weights / weights.sum(axis=0)


def span_of(time):
    """Length covered by an even grid that leaves out its end point."""
    time = np.asarray(time, dtype=float)
    step = time[1] - time[0]
    if not np.allclose(np.diff(time), step, rtol=1e-6, atol=0):
        raise ValueError("the time grid is not even")
    return step * len(time)


def harmonic(time, values, frequency, order=1):
    """Complex Fourier coefficient c_k over an even grid of whole periods, end point left out."""
    time = np.asarray(time, dtype=float)
    periods = span_of(time) * frequency
    if round(periods) < 1 or abs(periods - round(periods)) > 1e-3:
        raise ValueError(f"{span_of(time):.4g} s does not hold whole periods of {frequency:.4g} Hz")
    kernel = np.exp(-2j * math.pi * order * frequency * time)
    return complex(np.mean(np.asarray(values) * kernel))


def coefficients(time, fractions, frequency):
    """c_1 of each path's window."""
    return np.array([harmonic(time, fraction, frequency) for fraction in fractions])


def ideal_coefficient(duty=1 / PHASES):
    """|c_1| of a rectangular window, sin(pi d) / pi."""
    return math.sin(math.pi * duty) / math.pi


def gamma(first):
    """Sampling factor gamma = N |c_1|^2, 0.2026 for four ideal windows (chapter 3.3.1)."""
    return PHASES * float(np.mean(np.abs(first) ** 2))


def overlap_conductance(time, fractions, tail_amps, vt):
    """Baseband conductance by which overlap returns each path's voltage (chapter 3.3.3).

    A base that rises by dv takes dI_n = (I_tail / v_T) f_n (1 - f_n) dv more
    current while it shares the tail. For the quadrature pattern of a wanted
    tone the neighbours' terms cancel, so the average of I_tail f_n (1 - f_n)
    / v_T over the period is the shunt conductance on each path."""
    span_of(time)
    share = [np.mean(f * (1 - f)) for f in fractions]
    return tail_amps * float(np.mean(share)) / vt


def triangle_overlap_conductance(gm, swing, edge_s, period_s, vt):
    """The same for triangular edges of slope V_LO / tau, eq. 3.9 integrated over both transitions.

    The integral gives Q_n = (g_m tau / 2 Psi)(2 V_n - V_n-1 - V_n+1), half the
    bound of eq. 3.10, so 1 / R_OL = g_m tau / (Psi T) on each path."""
    psi = swing / vt
    return gm * edge_s / (psi * period_s)


def lo_swing(bases):
    """V_LO, the mean peak-to-peak swing of the bases."""
    return float(np.mean([np.ptp(values) for values in bases]))


def edge_time(time, bases):
    """tau, the time a base would take to cross its whole swing at its steepest rising slope."""
    times = []
    for values in bases:
        slope = np.gradient(values, time)
        times.append(np.ptp(values) / slope.max())
    return float(np.mean(times))
