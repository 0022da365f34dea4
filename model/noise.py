# ==========================================================================
# noise.py
# Noise factor of the mixer-first receiver, term by term
# ==========================================================================
"""Eq. 3.16 of the dissertation on HBT N-path receivers (chapter 3.4.3), with
the bba's input noise added.

    F = 1 + gamma R_FB / R_S                         feedback resistor
          + gamma^2 R_FB^2 / (2 r_pi R_S)            base shot noise
          + (r_pi + gamma R_FB)^2 / (r_pi R_S beta)  collector shot noise
          + (r_pi + gamma R_FB + beta R_S)^2 / (beta^2 R_L R_S)   baseband load

R_L is the gamma-scaled baseband load in parallel with the losses. The bba
term is its input noise density, with the trim DAC on its summing nodes, over
the source's 4 k T0 R_S at T0 = 290 K, referred to the source through the
model's gain from the source EMF to the bba input. The collector term is kept
as eq. 3.16 prints it; for an ideal device it is twice what 2 q I_C gives,
and it is below 0.2 here.
"""

import math

from model import gain

BOLTZMANN = 1.380649e-23
REFERENCE_KELVIN = 290.0


def terms(gamma, r_fb, r_pi, beta, r_load, source_ohms=gain.SOURCE_OHMS):
    gr = gamma * r_fb
    return {
        "feedback": gr / source_ohms,
        "base_shot": gr ** 2 / (2 * r_pi * source_ohms),
        "collector_shot": (r_pi + gr) ** 2 / (r_pi * source_ohms * beta),
        "baseband_load": (r_pi + gr + beta * source_ohms) ** 2 / (beta ** 2 * r_load * source_ohms),
    }


def bba_term(input_density, gain_to_input, source_ohms=gain.SOURCE_OHMS):
    """input_density in V/sqrt(Hz) at the bba's differential input; gain_to_input is V_in,diff / V_EMF."""
    return input_density ** 2 / (4 * BOLTZMANN * REFERENCE_KELVIN * source_ohms * abs(gain_to_input) ** 2)


def receiver_terms(mixer, solved, r_fb, bba_density):
    """The terms of eq. 3.16 and the bba's, for the mixer as gain.solve found it.

    R_L is the real part of the port's impedance past R_SW. The bba's input
    noise density bba_density is referred to the source through the solved
    gain from the source EMF to the bba input."""
    # r_pi of the junction, beta v_T / I_C: base shot noise is 2 q I_B of the
    # intrinsic device, whatever the extrinsic resistance does to the DC slope
    r_pi = mixer.beta * mixer.vt / mixer.tail_amps
    found = terms(solved["gamma"], r_fb, r_pi, mixer.beta, solved["port"].real, mixer.source_ohms)
    found["bba"] = bba_term(bba_density, solved["bba_input_per_emf"], mixer.source_ohms)
    return found


def figure_db(contributions):
    return 10 * math.log10(1 + sum(contributions.values()))
