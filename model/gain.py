# ==========================================================================
# gain.py
# Conversion gain and input impedance of the mixer-first receiver
# ==========================================================================
"""The single-transistor equivalent with gamma-scaled impedances.

Sections cited are those of the dissertation on HBT N-path receivers. Every
impedance is complex and taken at the frequency where it acts: baseband
impedances at the tone's offset, the base network at the RF tone.
"""

import math
from dataclasses import dataclass

import numpy as np

from model import windows

# antenna source of the specification and of every RF bench
SOURCE_OHMS = 50.0


def parallel(*impedances):
    return 1 / sum(1 / complex(z) for z in impedances)


def switch_resistance(gm, beta, gamma, base_rf):
    """R_SW = 1 / g_m + (gamma Z_FB || gamma Z_AC) / (beta + 1), eq. 3.2.

    base_rf is Z_FB || Z_AC, the base network of one path at the RF tone."""
    return 1 / gm + gamma * complex(base_rf) / (beta + 1)


def input_capacitance(collector_amps, vt, ft_hz, off_farads, wire_farads, phases=windows.PHASES):
    """C_in = I_C / (v_T omega_T) + (N - 1) C_off, eq. 3.5, with the emitter star's wiring added."""
    return collector_amps / (vt * 2 * math.pi * ft_hz) + (phases - 1) * off_farads + wire_farads


def mixer_cutoff(r_in, c_in):
    """omega_m = 1 / (R_in C_in), eq. 3.4."""
    return 1 / (r_in * c_in)


def harmonic_shunt(flo_hz, omega_m, rho, source_ohms, phases=windows.PHASES):
    """Z_sh, eq. 3.6: the power re-upconverted to the LO harmonics and lost in the source and C_in."""
    sinc2 = (math.sin(math.pi / phases) / (math.pi / phases)) ** 2
    return rho * sinc2 / (1 - sinc2) * (1 + 1 / (phases * 2 * math.pi * flo_hz / omega_m + rho)) * source_ohms


@dataclass
class Mixer:
    """Parameters of one corner, each from a transistor run at that corner."""
    gm: float               # quad device at the ON current, S
    beta: float             # at the ON current
    ft_hz: float            # at the ON current
    tail_amps: float        # the tail, which the ON device carries
    off_farads: float       # emitter capacitance of one OFF device
    wire_farads: float      # extracted capacitance of the emitter star
    first: np.ndarray       # c_1 of the four windows
    overlap_siemens: float  # overlap conductance on each path
    baseband: complex       # one path's baseband load, core and bba input, at the offset
    feedback: complex       # base over collector voltage at the offset
    base_rf: complex        # Z_FB || Z_AC at the RF tone
    bba: complex            # bba differential gain at the offset
    vt: float
    source_ohms: float = SOURCE_OHMS


def network(mixer, rsw, shunt, baseband, feedback):
    """The RF port and one path's baseband, eq. 3.3, at one baseband offset.

    The port sees R_SW in series with the path's baseband load, gamma-scaled
    and returned to the base through the feedback divider, in parallel with
    Z_sh. The part of the port current that reaches the baseband element sets
    the path's voltage through c_1. baseband and feedback are the path's load
    and divider at the offset; path is its voltage per volt of source EMF."""
    gamma = windows.gamma(mixer.first)
    coefficient = float(np.mean(np.abs(mixer.first)))
    load = parallel(baseband, 1 / mixer.overlap_siemens)
    virtual = gamma * load * feedback
    port = parallel(virtual, shunt)
    z_in = rsw + port
    current = 1 / (mixer.source_ohms + z_in)
    reaching = current * port / virtual
    path = coefficient * reaching * load
    return {"load": load, "port": port, "z_in": z_in, "path": path}


def solve(mixer, flo_hz):
    """Input impedance and conversion gain at one LO frequency, the bba amplifying the I pair."""
    gamma = windows.gamma(mixer.first)
    rsw = switch_resistance(mixer.gm, mixer.beta, gamma, mixer.base_rf)
    rho = rsw.real / mixer.source_ohms
    c_in = input_capacitance(mixer.tail_amps, mixer.vt, mixer.ft_hz, mixer.off_farads, mixer.wire_farads)
    # R_in of eq. 3.4 is the junction's own 1 / g_m = v_T / I_C, through which
    # C_pi charges; the extrinsic emitter resistance in the measured g_m stays in R_SW.
    omega_m = mixer_cutoff(mixer.vt / mixer.tail_amps, c_in)
    shunt = harmonic_shunt(flo_hz, omega_m, rho, mixer.source_ohms)
    solved = network(mixer, rsw, shunt, mixer.baseband, mixer.feedback)
    z_in, path = solved["z_in"], solved["path"]
    output = mixer.bba * 2 * path
    gain = abs(output) / 0.5
    return {
        "gamma": gamma,
        "rsw_ohm": rsw.real,
        "rho": rho,
        "c_in_ff": 1e15 * c_in,
        "fm_ghz": omega_m / (2 * math.pi * 1e9),
        "zsh_ohm": shunt,
        "rol_ohm": 1 / mixer.overlap_siemens,
        "z_in": z_in,
        "port": solved["port"],
        "s11_db": 20 * math.log10(abs((z_in - mixer.source_ohms) / (z_in + mixer.source_ohms))),
        "gain_db": 20 * math.log10(gain),
        "bba_input_per_emf": 2 * path,
    }
