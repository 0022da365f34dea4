.. ==========================================================================
.. datasheet.rst
.. Datasheet of the divqn receiver front end
.. ==========================================================================

=======================
divqn datasheet
=======================

1. Description
==============

divqn is a 5 to 10 GHz quadrature mixer-first receiver front end for a direct-conversion radio
without SAW filters, on IHP SG13G2. The antenna drives the common emitter of four npn13G2 devices.
Each device conducts for a quarter of the LO period, selected by a 25% pulse on its base, so the RF
current is steered into four baseband paths. Each collector is fed back to its own base through
R_FB and the LO reaches the base through C_LO, so the baseband impedance is translated up to the RF
port. The port matches 50 ohm in band, while an out-of-band blocker sees a low impedance and is
absorbed by the tail.

The LO is made on chip from a clock at twice its frequency by a buffer, an ECL divide-by-2 and four
series-gated ECL AND gates, whose current grows with absolute temperature, as v_T does, to hold the
drive at the quad's bases on a hot die. Two resistive-feedback baseband amplifiers give the I and Q
outputs. At reset a successive-approximation search trims the offset of each output through an 8-bit
current DAC, from the decision of a preamplified clocked comparator. The circuits are SPICE netlists
on the kit's npn13G2, rppd and cap_cmim devices, and the search logic is SystemVerilog.

2. Block diagram
================

The blocks and their connections are shown below.

::

    CLKP/CLKN (2 fLO) --> lo_buffer --CK,CKB--+--> divider --M,MB,S,SB--+
    LOHOLD ------------------^                |                         v
                                              +-----------------> retimer: 4 AND gates --P0..P270--+
    RF (50 ohm) --------------------------------------------------> mixer: C_LO, R_FB, quad, BB <---+
                                                                    |BI+ BI-        |BQ+ BQ-
                                         trim_dac I --> bba I <-----+     bba Q <---+ <-- trim_dac Q
                                              ^          |IP IN            |QP QN          ^
                                              |     comparator I     comparator Q          |
                                              +---- cal_sar (SystemVerilog, VDDL, CALCLK) -+

3. Ports
========

The ports of the receiver cell (circuits/receiver.sp) are listed below.

==============  =========  ======  ===========================================================
Port            Direction  Domain  Function
==============  =========  ======  ===========================================================
RF              in         VCC     Antenna port, 50 ohm, AC-coupled on chip through 5.2 pF
CLKP, CLKN      in         VCC     Clock at 2 fLO (10 to 20 GHz), 100 ohm differential, AC-coupled
LOHOLD          in         VDDL    High holds the LO static and presets the divider (S low).
                                   Raised only while the clock at CLKP and CLKN is stopped
IP, IN, QP, QN  out        VCC     Baseband outputs, each rated to drive 0.5 pF
CALCLK          in         VDDL    Calibration clock, 50 MHz
RSTN            in         VDDL    Reset, active low, and the offset search starts when it rises
CALDONE         out        VDDL    High once both offset searches have ended
VCC             supply             Bipolar supply
VDDL            supply             Logic and comparator latch supply
VSS             supply             Ground
==============  =========  ======  ===========================================================

LOHOLD drives MOS gates only and draws no DC current. When high, it unbalances the lo_buffer input
by 0.33 to 0.45 V over the corners (held operating point of the lo_buffer block testbench, design
notes, section 1) and presets the divider, so that with the clock stopped the divider keeps one
state and the retimer is static. LOHOLD is raised only while the clock at CLKP and CLKN is
stopped, because with the clock running the retimer keeps pulsing and an lo_buffer input follower
exceeds the 1.5 V V_CE limit at the slow corners.

4. Operating conditions
=======================

The receiver operates over the ranges below.

=================  ==================================================
Quantity           Range
=================  ==================================================
VCC                3.0 to 3.6 V
VDDL               1.08 to 1.32 V
Temperature        -40 to 85 C
LO frequency       5 to 10 GHz (clock at CLKP, CLKN from 10 to 20 GHz)
Clock input level  0 dBm differential sine from two 50 ohm halves
=================  ==================================================

The clock level is the one that every RF testbench applies (benches/rf_bench.inc). The rows of
section 5 are judged at the three sign-off corners of signoff/divqn.limits.toml, listed below, with
these exceptions. power, function_tt, cal_time and the logic's rows are judged at tt alone,
offset_i, offset_q, irr_model and the untrimmed offsets at 30 mismatch samples at tt, and
calibration at three mismatch seeds at each sign-off corner. gain_5g_hot,
gain_10g_hot, blocker_loss_hot and s11_hot are judged with each of the three processes on a hot die
at the lowest supplies (85 C, VCC 3.0 V, VDDL 1.08 V), and vce_max_cold_hv with each on a cold die
at the highest (-40 C, VCC 3.6 V, VDDL 1.32 V). The drawn core is judged at the three sign-off
corners in signoff/core.limits.toml.

==========  =======  ========================  =====  ======  ===========
Corner      Process  Resistor, capacitor, HBT  VCC    VDDL    Temperature
==========  =======  ========================  =====  ======  ===========
tt          tt       typical                   3.3 V  1.2 V   27 C
slow_cold   ss       wcs                       3.0 V  1.08 V  -40 C
fast_hot    ff       bcs                       3.6 V  1.32 V  85 C
==========  =======  ========================  =====  ======  ===========

The other crossed corners, such as typical MOS with the wcs resistor, capacitor and HBT models,
are not sign-off corners. They are run as block testbenches only (section 10).

5. Electrical characteristics
=============================

The table below is generated by tools/datasheet_table.py from the values that the CI's
`signoff run` on signoff/divqn.toml and on signoff/core.toml leaves in
build/signoff/divqn/spec/values.csv and build/signoff/core/spec/values.csv. The values in this
revision come from the clean-clone CI run (`.ci/run` with an empty HOME) on revision 349d788, with
the redrawn core and the retimer's shunt reference, in which both configurations ended SIGNOFF
PASS. The RF benches integrate with the trapezoidal rule at 1 ps (design notes, section 7).

Every row of the specification is listed, including the rows that have no value yet, which read
"not measured". Minimum and maximum are taken over every corner and mismatch sample of the row.
Typical is the tt figure, or for a mismatch row the mean of its samples at tt. For a row judged at
3 sigma, minimum and maximum are the mean less and plus three sigma, which is what the limit
bounds. A row is "met" when every value lies within its limit, and "partly measured" when a corner
or sample that the row names has no value. Stretch rows gate nothing.

A row with conditions of its own, such as a hot die at the lowest supplies, is judged at every
corner with those conditions moved, and its conditions column says them, as in "(at 85 C, VCC
3.0 V, VDDL 1.08 V)". Its typical is the tt figure at those conditions, and it is partly measured
when a corner lacks a value at any of them.

The source follows the netlist column that signoff writes. "layout" is shown as extracted layout,
and means that every cell was simulated from its extracted layout. "schematic" means that at least
one cell was simulated from its schematic; where the bench also holds the drawn core, found from
its cell list or from a core instance in its deck and includes, the source reads "extracted core,
other cells schematic". "configured" is shown as own netlist and marks a bench that brings its own
netlist (the baseband amplifier loop, the logic bench and the logic's flow). Rows of the model and
model_mc benches are marked model, with the source of their transistor decks.

.. include:: datasheet_rows.rst

6. Typical performance curves
=============================

The curves below are drawn by tools/datasheet_plots.py from the tables of the named runs.

.. figure:: sweep_gain_s11.png

   Conversion gain and in-band S11 against LO frequency, 5 to 10 GHz in 1 GHz steps. Transistors,
   whole receiver at tt with the core extracted and a -40 dBm tone, from `make sweep` on revision
   226f4e6 (the sweep deck has since set rshunt only, as the RF benches do).

.. figure:: blocker_loss.png

   Loss of conversion gain against blocker power, blocker 1 GHz above an 8 GHz LO. Receiver model
   at tt with parameters from the extracted core, from the model bench at tt in the clean-clone CI
   run of revision 349d788 (as `make model` runs it).

.. figure:: offset_histogram.png

   I and Q offsets before and after calibration. Receiver model with mismatch, 30 samples at tt,
   from the model_mc bench in the clean-clone CI run of revision 349d788 (the samples that `make
   model_mc` runs).

7. Calibration
==============

The offset search runs once after every reset. RSTN is asynchronous to CALCLK, so the logic
releases its reset through a two-stage synchroniser, and the search leaves reset on the second
CALCLK edge after RSTN rises. Both trim DACs start at mid-scale. The I and Q searches then run in
parallel, MSB first, with two CALCLK cycles for each of the 8 bits. A trial code is applied in the
first cycle, the comparator is strobed on the falling edge of the second, and its decision sets or
clears the bit. After the last bit the codes are held and CALDONE rises. With a 50 MHz CALCLK this
is 0.34 to 0.36 us after RSTN rises, depending on its phase to CALCLK. The logic bench's figure is
the row cal_time in section 5.

RSTN must rise with the antenna port idle, the clock running at the LO frequency of use and
LOHOLD low, because the offset to cancel is the one with the LO running. The offset follows the LO
window widths and scales with the LO frequency, so the trim holds for one LO frequency only. The
trim is also found at the supply voltages and die temperature of the search and is not tracked.
RSTN must be pulsed again, with the antenna idle, after every change of VCC, VDDL or die
temperature, and after every change of LO frequency once the new clock has settled. The comparator
input filters need about 20 ns to settle after the clock starts.

With the clock at CLKP and CLKN stopped, LOHOLD high holds the LO static (section 3). The
whole-receiver calibration bench on transistors (cal, row calibration) runs with LOHOLD high and
the clock pins idle, so that it needs no picosecond time steps. The offset that the running LO adds
is taken by the model from the offset10g bench, and the model's search acts on the sum (rows
offset_i and offset_q).

8. Layout
=========

The core, the retimer with the mixer, is drawn by layout/core.py as one cell of 297 by 242 um. The
script places the kit's npn13G2, rppd and cmim PCells at the sizes of the circuit files and draws
its own straight wires and via arrays. The four quad devices sit unmirrored in a 2 by 2 square,
with P0 and P180 on one diagonal and P90 and P270 on the other, so the I pair and the Q pair share
one centre, and a ptap ring surrounds them with the tail sink and the C_LOs. The tail sink is split
in two halves joined at their emitters, one on each side of the clock spine. CK and CKB rise from
the south edge to a root at the centre and split up and down to the four gates, with VSS shields
between the clock phases and between clock and data, and equal clock legs in every gate. The
retimer's shunt reference and the mixer tail's reference sit in a band at the east edge. Every wire
and via array that the script's tables list is within the kit's average current limits at the
currents of fast_hot, and no RF or LO signal path adds more than 1 ohm by those tables. The script
prints both tables and stops with an error on a net over its limit (design notes, section 4). The
tables are kept from the script's own list of what it draws, and signoff/pending names a defect
they miss, the mixer reference diode's collector stub. On the shapes it has written, the script
also stops on a via cut that its metals do not enclose by the kit's least enclosure, and on a
TopMetal2 line wider than 5 um that runs beside another for more than 50 um closer than 5 um
(section 9). `signoff run signoff/core.toml` reports zero DRC errors and an LVS match. The other
blocks are not drawn.

.. figure:: core_layout.png

   The drawn core, written by layout/core.py and tools/core_pictures.py (`make core-layout`)
   beside build/core/core.gds.

.. figure:: core_centre.png

   The centre of the core: the quad devices, the tail halves under the star links, the C_LOs,
   the spine and the ptap ring.

9. Verification
===============

The receiver is signed off by `signoff run` on two configurations, which are listed below.

====================  ========  =================================================================
Configuration         Kind      Contents
====================  ========  =================================================================
signoff/divqn.toml    models    Locked rows of the specification and the project row cal_ripple, on
                                lo_buffer, divider, core (extracted), bba, trim_dac and comparator
signoff/core.toml     analog    The drawn core alone, with DRC, LVS, extraction and core_irr
====================  ========  =================================================================

Each configuration also holds planted faults that a named row must catch. CI runs `make test`,
which builds the calibration logic and the core's layout, runs the project's tests, runs both
configurations side by side and prints signoff/pending. Only SIGNOFF PASS, the last line of
`signoff run`, is signed off. SIGNOFF OPEN means that everything that failed is on the pending
list, and no release is cut while a binding row stands there.

The kit's DRC deck, which `signoff run` applies to the drawn core, does not flag two of the kit's
rules there. Its TV1.c is an enclosed check, which passes a TopVia1 cut that crosses or misses
Metal5, and its TM2.bR, the 5 um space beside a TopMetal2 line wider than 5 um over a run of more
than 50 um, finds no pair where two 6 um straps stand 2 um apart for 138 um. Both gave 0 errors
on the core of revision fb2c936, on which the layout script's present checks find 90 such cuts and
the two pairs. Those checks therefore stand in for the two rules: every cut of every via level is
tested against the kit's least enclosure on all sides (V1.c, Vn.c, Mn.c, TV1.c, TV1.d, TV2.c,
TV2.d), and the TopMetal2 wide-line space is measured on the written shapes. The wider enclosure
on two opposite sides of a Via1 to Via4 cut is left to the kit's deck.

Records too long for CI use `make` targets outside sign-off. These are the LO sweep of section 6,
the 30-sample running-offset run on the extracted core and on its schematic (`make offset10g`,
`make offset10g-schematic`) and the block testbenches at the crossed corners (`make block`).

10. Limitations
===============

The open items are those of signoff/pending, which CI prints after every run. A binding row that
is unmet or not yet measured stands there, and reads so in section 5. The known items at this
revision are the following.

* The noise figure is an estimate from .noise with the switches frozen and scaled by duty. The
  noise bench on the mixer's schematic gives 23.8 dB at tt against the 10 dB of the stretch row
  nf. The model's noise factor (nf_model_db of the model bench) gives 23.5 to 25.5 dB over the
  corners. Both are led by the baseband amplifier's input resistors and the trim DAC.
* Under a 0 dBm blocker 1 GHz out the model loses 1.27 to 1.47 dB of gain against the 1 dB of
  the stretch row blocker_0dbm. Under the -5 dBm blocker of the binding rows the transistors lose
  at most 0.42 dB (blocker_loss_hot, fast devices at 85 C and 3.0 V, revision 349d788).
* At the crossed corner ss, -40 C, 3.6 V (slow_cold_hv), the lo_buffer testbench on the schematic
  (`make block BLOCK=lo_buffer CORNER=slow_cold_hv`) shows the held CKB output follower at
  1.38 V static against the 1.3 V design budget. The hold-stack cascode peaks at 1.45 V with the
  clock running, 0.05 V under the 1.5 V limit. This corner is outside sign-off.
* The image rejection with mismatch (irr_model) and the calibrated offsets (offset_i, offset_q)
  are model figures, with parameters from transistor benches at tt. The model takes the I and Q
  windows from the simulated quad bases and the baseband skews from an AC run, and it has no
  phase error from the windows. At four mismatch samples on transistors the image rejection at
  10 GHz was 31.2 to 44.5 dB, and the model was 2 to 17 dB higher at three of them. The
  comparator thresholds of model_mc (0.30 to 0.32 mV sigma) spread about half as far as the
  0.57 mV that a 10% area draw on each of the preamplifier's 40 instances a side gives (design
  notes, section 9), so offset_i and offset_q are optimistic by the comparator's share.
* Only the core is drawn. The LO buffer, divider, baseband amplifiers, trim DACs and comparators
  are simulated from their schematics with estimated wire loads.
* The trim is valid only at the LO frequency, supply voltages and temperature of the search
  (section 7).
