.. ==========================================================================
.. design_notes.rst
.. Levels, V_CE, run times and design failures of the first cut
.. ==========================================================================

==========================
divqn design notes
==========================

1. Signal levels
================

The bipolar part stacks at most three junctions between VCC and ground, so every level is chosen
from the supply down. The levels at tt (VCC = 3.3 V) are given in the table below. All of them
track VCC.

.. list-table::
   :header-rows: 1

   * - Net
     - High level
     - Swing
     - Set by
   * - CK, CKB
     - VCC - 0.9 V
     - 0.38 V single-ended, sine-like
     - lo_buffer output followers
   * - M, MB, S, SB
     - VCC - 0.2 V
     - 0.35 V
     - divider loads under a shared 44 ohm top resistor
   * - P0 to P270
     - VCC - 0.9 V
     - 0.49 V at the driver, 0.44 V at the quad base
     - retimer gates (170 ohm, 3.2 mA) and followers
   * - BI+, BI-, BQ+, BQ-
     - VCC - 0.95 V (DC)
     - tens of mV
     - 3 mA average per path in 320 ohm, in parallel with the bba input
   * - IP, IN, QP, QN
     - 0.77 VCC (DC)
     - up to 0.4 V differential under the blocker
     - bba output common-mode loop

Current sinks take a base bias of V_BE + a (VCC - V_BE) from a degenerated diode, with a between
0.21 and 0.4 for each block. The degeneration voltage then grows with VCC, which holds the sink under
1.3 V at fast_hot and leaves it headroom at slow_cold. Followers of the lo_buffer use plain rppd
sinks. The LOHOLD input switches an sg13_lv nmos at the foot of a stack whose two HBT cascodes sit at
0.6 VCC and VCC - 0.6 V, because no single device may stand the 3 V between the lo_buffer input and
ground. A 50 kohm bleed holds the nmos drain near 1.2 V when it is off.

2. Static V_CE
==============

The largest static V_CE of each block is listed below. It was read from the operating point of the
whole receiver (schematic, circuits/receiver.sp with all seven cells) at each corner, once with LOHOLD
low and once with LOHOLD high. The budget is 1.3 V static and the limit 1.5 V at any instant.

.. list-table::
   :header-rows: 1

   * - Block
     - tt, LOHOLD low / high
     - slow_cold, low / high
     - fast_hot, low / high
   * - lo_buffer
     - 1.10 / 1.27 V
     - 1.12 / 1.27 V
     - 1.25 / 1.29 V
   * - divider
     - 0.85 / 0.92 V
     - 0.90 / 0.97 V
     - 1.02 / 1.17 V
   * - retimer and mixer
     - 1.08 / 1.18 V
     - 1.10 / 1.20 V
     - 1.07 / 1.23 V
   * - bba
     - 1.03 V
     - 1.20 V
     - 1.14 V
   * - trim_dac
     - 1.01 V
     - 1.10 V
     - 1.20 V
   * - comparator
     - 0.82 V
     - 0.90 V
     - 0.76 V

The device classes inside each block were read from the block testbenches in benches/blocks at the
three corners. The largest values are the lo_buffer output followers (1.29 V at fast_hot with
LOHOLD high), the divider clock pair (0.99 V at
slow_cold), the bba CMFB sense pair (1.20 V at slow_cold), the trim_dac output cascodes (1.27 V at
fast_hot with the outputs 0.7 V under VCC) and the comparator input pair (1.14 V at slow_cold). The
largest V_CE at any instant in the whole-receiver RF runs of the last `make test` was 1.38 V (lo10g
and lo8g, slow_cold), against 1.29 V before the hold-stack cascode bias was lowered. The device
that takes it has not been read out yet.

3. Run times
============

Each bench's CPU time on one thread of this machine is listed below, from single runs at tt made
with `signoff sim` while designing. The RF runs exceed the 4 minute aim (section 4, item 8).

.. list-table::
   :header-rows: 1

   * - Bench
     - CPU at tt
     - Note
   * - lo10g
     - 7.7 min
     - 15 ns at 1 ps, KLU, 409 HBTs
   * - lo8g
     - 13.7 min
     - 30 ns at 1 ps, blocker on from 15 ns
   * - lo5g
     - not timed alone
     - 15 ns at 1 ps, as lo10g
   * - cal
     - 1.9 min a seed
     - 420 ns, LOHOLD high, three seeds
   * - ripple5g
     - 2.8 min
     - 7 ns at 1 ps
   * - bba_loop
     - 5 s
     - AC, two source states
   * - noise
     - 10 s
     - four frozen states

4. Design failures
==================

The failures met in this first cut are listed below with their cause and fix.

1. The retimer gate could not swing more than about 0.4 V, because the divider outputs sat at VCC
   and the upper devices of the gates saturated. A shared 44 ohm resistor above each divider latch
   drops its outputs 0.2 V, and the gates now swing 0.55 V, which raised the mixer gain from 1.4 to
   2.7 dB at an 8 GHz LO.
2. The first lo_buffer had its LOHOLD node loaded through a shared bias divider, so the hold current
   pulled both inputs down and the input followers reached 1.67 V. The divider was stiffened, the
   follower collectors were dropped 0.6 V, and a 30 kohm keep-alive holds the OFF cascode's V_BE.
3. A held clock turned off the cascode of the lo_buffer's OFF side completely, and its emitter
   floated up until the pair device under it stood 1.68 V. The keep-alive current above fixed it.
4. The -5 dBm blocker at 9 GHz cost 2.8 dB of gain at tt (3.2 dB at slow_cold) with a 1.0 pF
   baseband capacitor. Both the quad and the bba compressed on the 300 mV of 1 GHz residue at the
   baseband nodes. C_BB was raised to 2.6 pF, which cut the residue to 160 mV and the loss to
   0.3 dB, while S11 stayed near -10.8 dB.
5. The SAR took one bit per clock cycle and quit after 150 ns. The input bridge had a band between
   its two thresholds, so each clock edge passed through x, which Verilog counts as a second rising
   edge. The bridge now has a single threshold.
6. The I and Q gains differed by 4% in the RF runs (IRR 33 dB at 10 GHz). d_cosim drives its
   outputs low for the first nanosecond, so the trim DACs started at code 0 and were still settling
   in the measurement window. The SAR now sends the MSBs inverted and inverting cells restore them,
   so the power-up word is mid-scale. IRR at 10 GHz is now 67 dB.
7. The held divider started on the unstable balance of its latches in the cal bench, and the first
   CALCLK edge made it resolve, which counted as two LO edges. Neither .nodeset (ignored) nor .ic
   (no operating point at slow_cold) served, so the cal bench counts LO edges from the release of
   RSTN, after the divider has settled.
8. The RF runs take 7.7 to 13 minutes of CPU against an aim of 4. The trim DACs and comparators
   hold 320 of the 409 HBTs and all of the PSP MOS devices, and although they are static in the RF
   runs, each of them is evaluated at every 1 ps step. A run of the RF path alone took 1.2 minutes,
   and the trim DACs alone added 3 minutes. Tighter tolerances cost more: reltol of 1e-4 took 13
   minutes for lo10g and changed the gain by 0.02 dB, so the default is kept, and KLU took the run
   from 8.5 to 5.6 minutes with the same figures. Not fixed yet.
9. The lo8g deck first ran its blocker case as a second transient after reset, and d_cosim could not
   load the logic again ('mismatched co-simulator input counts'). The blocker now starts at 15 ns in
   one 30 ns run.
10. The first noise bench drove all of the tail through the one frozen path, which pushed the bba
    out of its range, and its 5 pF coupling capacitor blocked the source at 100 MHz. Noiseless DC
    sources now restore the running-average currents, and a bench capacitor stands in for the
    coupling capacitor. The estimate is still 22.5 dB at tt against the 10 dB stretch row, and the
    frozen-switch method itself is not yet checked against a known case.
11. LO ripple at the comparator inputs is 1.0 to 2.5 mV at a 5 GHz LO (ripple5g, all corners), against the
    project's own 1 mV row. The bba output carries 25 mV of ripple and the 40 MHz input filter
    should leave 0.2 mV, so part of the ripple reaches the filter node by another path. Not fixed
    yet.
12. The LOHOLD switch was first a saturated npn13G2, and at slow_cold the solver stalled on it
    ('timestep too small') in two of three calibration runs, with and without self-heating. An
    sg13_lv nmos now switches the hold current, since LOHOLD is a VDDL-level input.
13. With the receiver held, the cal bench stalls ('timestep too small') near the first CALCLK edge
    at slow_cold and fast_hot in some seeds, each time on a weakly conducting lo_buffer device (the
    OFF cascode, a hold-stack device or an input follower). The stack cascode bias was lowered to
    VCC - 0.8 V so no hold device saturates, and the default solver replaced KLU in this bench. One
    fast_hot seed then ran with 100 ps steps at most, and slow_cold still stalled. Not fixed yet.

5. Block figures
================

The figures below come from the block testbenches in benches/blocks (schematic), run at each corner
with `make block BLOCK=name CORNER=corner`.

.. list-table::
   :header-rows: 1

   * - Block
     - tt
     - slow_cold
     - fast_hot
   * - divider, current and swing at 20 GHz clock
     - 9.1 mA, 0.35 V
     - 7.1 mA, 0.30 V
     - 11.6 mA, 0.40 V
   * - bba, gain at 100 MHz and -3 dB frequency
     - 11.65 dB, 345 MHz
     - 11.55 dB, 289 MHz
     - 11.74 dB, 420 MHz
   * - bba, input 1 dB compression at 1 GHz
     - 360 mV
     - 346 mV
     - 367 mV
   * - trim_dac, full scale and DNL
     - +-50 uA, 0.01 LSB
     - +-38 uA, 0.11 LSB
     - +-64 uA, 0.03 LSB
   * - comparator, delay after the falling edge
     - 0.98 ns
     - 1.38 ns
     - 0.80 ns

The bba -3 dB frequency leaves the plan's 300 to 400 MHz at slow_cold and fast_hot, following the
rppd and cap_cmim corners. The comparator offset was 0.60 mV rms over six fixed seeds at tt, and the
trim_dac DNL at the major carry 0.22 LSB rms over ten seeds. The divider bench has a perfectly
symmetric clock, so its quadrature error reads 0; about 0.2 degrees follow from each mV of clock
duty error. The comparator's MOS nodes overshoot VDDL by 0.14 to 0.21 V at the reset edge, and
its input range was run from VCC - 0.7 V to VCC - 1.4 V only.
