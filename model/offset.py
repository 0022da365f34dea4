# ==========================================================================
# offset.py
# Trim search of the baseband offset, as in rtl/cal_sar.sv
# ==========================================================================
"""The SAR of rtl/cal_sar.sv, decision for decision.

The code starts at mid-scale with the MSB as the trial bit. At each strobe a
high comparator (output too high) clears the trial bit, and either way the
next bit is set. After the LSB's decision the code holds. The DAC steps come
from the trim_dac run of the same sample, so the search clips at the DAC's
range by itself.
"""

BITS = 8
MID = 1 << (BITS - 1)


def search(decide):
    """Final code and the codes tried, for a comparator decide(code) -> bool."""
    code, trial, tried = MID, MID, []
    while trial:
        tried.append(code)
        if decide(code):
            code = (code & ~trial) | (trial >> 1)
        else:
            code = code | (trial >> 1)
        trial >>= 1
    return code, tried


def dac_volts(code, mid_volts, steps):
    """DAC output referred to the bba output, from the mid-code value and each bit's step.

    steps[b] is the change when bit b is set against its mid-code state, so
    the MSB's step is taken downward from mid-scale."""
    total = mid_volts
    for bit in range(BITS):
        set_now = (code >> bit) & 1
        set_mid = (MID >> bit) & 1
        total += (set_now - set_mid) * steps[bit]
    return total


def calibrate(running, comparator, ripple, mid_volts, steps):
    """Residual after the search, worst of the ripple caught at either sign.

    The comparator decides high when its input exceeds its own offset. The
    strobe meets the LO ripple at one fixed phase, unknown here, so the search
    runs with the ripple added at both signs and the larger residual counts."""
    worst = None
    for sign in (1, -1):
        def decide(code):
            return running + dac_volts(code, mid_volts, steps) + sign * ripple > comparator
        code, _ = search(decide)
        residual = running + dac_volts(code, mid_volts, steps)
        if worst is None or abs(residual) > abs(worst[0]):
            worst = (residual, code)
    return worst

