# ==========================================================================
# offset.py
# Trim search of the baseband offset, as in rtl/cal_sar.sv
# ==========================================================================
"""The SAR of rtl/cal_sar.sv, decision for decision.

The code starts at mid-scale with the MSB as the trial bit. At each strobe a
high comparator (output too high) clears the trial bit, and either way the
next bit is set. After the LSB's decision the code holds. The DAC's output
at every code comes from the trim_dac run of the same sample, so the search
meets the DAC's own steps and clips at its range by itself.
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
    """DAC output of an ideal superposition of bit steps about mid-scale.

    steps[b] is the change when bit b is set against its mid-code state, so
    the MSB's step is taken downward from mid-scale."""
    total = mid_volts
    for bit in range(BITS):
        set_now = (code >> bit) & 1
        set_mid = (MID >> bit) & 1
        total += (set_now - set_mid) * steps[bit]
    return total


def calibrate(running, comparator, ripple, transfer):
    """Residual after the search, worst of the ripple caught at either sign.

    transfer[code] is the DAC's part of the output at each code. The
    comparator decides high when its input exceeds its own offset. The strobe
    meets the LO ripple at one fixed phase, unknown here, so the search runs
    with the ripple added at both signs and the larger residual counts."""
    if len(transfer) != 1 << BITS:
        raise ValueError(f"the DAC transfer has {len(transfer)} codes, not {1 << BITS}")
    worst = None
    for sign in (1, -1):
        def decide(code):
            return running + transfer[code] + sign * ripple > comparator
        code, _ = search(decide)
        residual = running + transfer[code]
        if worst is None or abs(residual) > abs(worst[0]):
            worst = (residual, code)
    return worst
