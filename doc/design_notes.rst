.. ==========================================================================
.. design_notes.rst
.. Levels, V_CE, mismatch, layout, run times and design failures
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
     - retimer gates (170 ohm, 2.9 mA) and followers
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
1.3 V at fast_hot and leaves it headroom at slow_cold. The retimer's gate tails are the exception.
Their bases sit on a shunt reference at one V_BE plus 6.4 times the Delta V_BE of an 8:1 pair
(xq_ptat against xq_ptat_diode), so the gate current and the pulse swing grow with absolute
temperature, as v_T does, and hardly move with VCC. The tail resistors see the voltages below (DC
operating point of the retimer alone, schematic).

.. list-table::
   :header-rows: 1

   * - Process, temperature, VCC
     - Across the tail resistor
     - Gate current
   * - ss, -40 C, 3.0 V (slow_cold)
     - 0.469 V
     - 2.1 mA
   * - ss, -40 C, 3.6 V
     - 0.502 V
     - 2.3 mA
   * - tt, 27 C, 3.3 V
     - 0.588 V
     - 2.9 mA
   * - ss, 85 C, 3.0 V
     - 0.656 V
     - 3.0 mA
   * - ff, 85 C, 3.6 V (fast_hot)
     - 0.694 V
     - 3.8 mA

Followers of the lo_buffer use plain rppd sinks. The LOHOLD input switches an sg13_lv nmos at the
foot of a stack whose two HBT cascodes take their bases from a string resting on a diode, at 0.44
and 0.68 of VCC - V_BE above it, because no single device may stand the 3 V between the lo_buffer
input and ground. The hold step at the inputs is then 0.39 V at tt, 0.33 V at slow_cold and 0.45 V
at fast_hot (held operating point of the lo_buffer block testbench). A 50 kohm bleed holds the nmos
drain near 1.2 V when it is off.

With the clock held, CK is high and the divider's slave latch holds. LOHOLD also closes a preset
path on S, a copy of the slave's own stack (a device on the slave top, one on CK, a sink on the
divider bias and a 10 um nmos switch), which sinks about one more tail current from S than the
latch can regenerate against. The held divider therefore has one state, S low, and M follows it.
A matching path on SB and two dummies on M and MB carry the same 20 uA keep-alive, so the running
divider stays symmetric. Held, the slave's ON hold device and the preset device sit in saturation
(V_CE 0.20 to 0.46 V), which only the calibration sees.

2. Static V_CE
==============

The largest static V_CE of each device class is listed below, from the block testbenches in
benches/blocks (schematic) at each corner, with LOHOLD low and held for the LO chain. The budget is
1.3 V static and the limit 1.5 V at any instant.

.. list-table::
   :header-rows: 1

   * - Class
     - tt, low / held
     - slow_cold, low / held
     - fast_hot, low / held
   * - lo_buffer hold-stack upper cascodes (xqh2p, xqh2n)
     - 1.11 / 1.08 V
     - 1.12 / 1.10 V
     - 1.11 / 1.08 V
   * - lo_buffer hold-stack lower devices (xqh1p, xqh1n)
     - 0.60 / 0.60 V
     - 0.51 / 0.51 V
     - 0.69 / 0.69 V
   * - lo_buffer input followers
     - 0.71 / 1.16 V
     - 0.81 / 1.18 V
     - 0.62 / 1.15 V
   * - lo_buffer pair and cascodes
     - 1.01 / 1.17 V
     - 1.04 / 1.17 V
     - 0.98 / 1.16 V
   * - lo_buffer output followers
     - 1.10 / 1.27 V
     - 1.12 / 1.27 V
     - 1.08 / 1.29 V
   * - divider data, hold and clock pairs
     - 0.85 / 1.11 V
     - 0.90 / 1.11 V
     - 0.80 / 1.11 V
   * - divider sinks and preset sink
     - 0.76 / 0.89 V
     - 0.47 / 0.58 V
     - 1.02 / 1.18 V
   * - divider preset and dummy devices
     - 0.90 / 0.91 V
     - 0.95 / 0.98 V
     - 0.85 / 0.86 V
   * - retimer and mixer (receiver operating point, first cut)
     - 1.08 / 1.18 V
     - 1.10 / 1.20 V
     - 1.07 / 1.23 V
   * - bba
     - 0.92 V
     - 1.20 V
     - 1.12 V
   * - trim_dac output pair, outputs at VCC - 0.7 V
     - 0.97 V
     - 0.93 V
     - 1.02 V
   * - comparator
     - 1.10 V
     - 1.14 V
     - 1.06 V

The largest V_CE at any instant in the whole-receiver runs on the extracted core is taken by
xdut.xlo_buffer.xqh2n, the upper cascode of the hold stack on the idle input, whose collector is
the clock input node and carries the clock swing while LOHOLD is low: 1.328 V at tt and 1.343 V at
slow_cold, and at fast_hot the retimer's P0 driver takes 1.320 V (lo10g, printed as vce_worst, in
the clean-clone run of revision 1b6e2bb). On a cold die at 3.6 V (row vce_max_cold_hv) xqh2n stands
1.441 V with typical devices, 1.454 V with slow and 1.427 V with fast ones, 0.046 V under the
limit, and on a hot die at 3.0 V a retimer driver takes the most, 1.29 to 1.30 V. The same
device took the first cut's 1.38 V at slow_cold: lo10g on the first-cut netlist, rerun with the
probe include that names the worst device, gives 1.385 V on xqh2n there. Its emitter sits one V_BE
under the upper hold bias, which now rests on a diode and stands higher.

3. Running offset and skews with mismatch
=========================================

offset10g runs the lo_buffer, the divider, the extracted core, both bbas and the comparators that
load them with mismatch, at a 10 GHz LO with the antenna idle, for 8.2 ns. The running offset is the
mean of each bba output over 40 whole LO periods from 4 ns, by which time the baseband has settled
(it is flat to 0.1 mV from 2 ns on). The window edges are the mid-swing crossings at the four quad
bases, averaged over the same periods. A second set of baseband paths and bbas of the same sample
gives the I and Q transimpedance at 100 MHz in an AC run, since at any operating point the quad
conducts as four diodes and would shunt the core's own baseband nodes. The table below summarises
`make offset10g` (30 fixed seeds at tt) on the redrawn core, extracted.

.. list-table::
   :header-rows: 1

   * - Figure
     - Mean
     - Sigma
     - Range over 30 seeds
   * - running offset I
     - 7.4 mV
     - 26.7 mV
     - -57.0 to 57.0 mV
   * - running offset Q
     - -3.5 mV
     - 28.1 mV
     - -48.1 to 42.8 mV
   * - window widths P0, P90, P180, P270
     - 26.65 to 27.11 ps
     - 1.06 to 1.16 ps
     - 23.7 to 29.7 ps
   * - rise of P90, P180, P270 after P0
     - 25.3, 50.0, 75.2 ps
     - 1.03, 0.57, 1.09 ps
     - 23.1 to 77.9 ps
   * - I and Q baseband gain ratio at 100 MHz
     - 0.01 dB
     - 0.038 dB
     - -0.07 to 0.07 dB
   * - I and Q baseband phase difference at 100 MHz
     - 0.00 deg
     - 0.089 deg
     - -0.19 to 0.17 deg
   * - LO ripple at the comparator filter nodes
     - 0.013 mV
     - 0.0002 mV
     - 0.012 to 0.013 mV

The untrimmed running offset reaches 87.7 mV on I and 87.8 mV on Q at 3 sigma about the mean.
On the first drawing it reached 97 mV on I, and the same 30 seeds with the first drawing's LVS
schematic in place of its layout gave 101 mV on I and 113 mV on Q, whose worst seed read -138 mV.
The trim DAC spans about +-200 mV at the bba output at tt, 1.77 times the largest of these
figures, so the DAC was not resized; the plan asks for at least 1.5 times. Its span follows VDDL
and falls to about +-165 mV at slow_cold, where no 30-seed run has been made.

On the first drawing the window edges spread twice as far as on its schematic, through its clock
load (81 fF on each of CK and CKB with 43 fF between them). The redrawn core's spread is 1.19
times its schematic's, summed over the edges (section 4.4). On the first drawing a first estimate
of the image rejection took each path's window from its base's own mid-swing crossings and gave
17.6 dB for the worst of the 30 seeds. The quad steers its current by the difference of
neighbouring bases, not by each base's level, and the model's windows (section 9) gave 26.9 dB
for the worst of the same 30 seeds, which meets irr_model.

4. Drawn core
=============

layout/core.py draws the retimer and the mixer as one cell of 297 by 242 um (71 807 um2), placing
the kit's npn13G2, rppd and cmim PCells and its own straight wires and via arrays. It takes every
PCell's size from circuits/retimer.sp and circuits/mixer.sp. The four quad devices sit in a 2 by 2
square with P0 and P180 on one diagonal, all four placed unmirrored. Each path's wiring (C_LO,
R_FB, the base, collector and emitter plates) is drawn once and placed by translation between the
rows and by mirroring between the columns. The tail sink is split in two halves joined at their
emitters, one under each half of the star. Between them runs the spine: CK and CKB rise on Metal5
from the south edge to a root at the centre and split there into bars up (Metal4) and down
(Metal2), two bars a phase in each half so that every gate's clock tracks run away from the
spine. M, MB, S and SB run beside them and change side at the centre, since the lower gates take
their data from the other side to the upper ones. VSS shields lie between the clock bars and the
data lines in the spine, and between the data and clock tracks and between the two clock tracks
of each gate. The star joins the quad rows through two TopMetal1 links beside the spine and a
bridge across it, and the RF feed reaches it on TopMetal1 from the coupling capacitor at the west
edge. A ptap ring surrounds the quad, the tail and the C_LOs. The AND gates keep one quadrant each,
mirrored about both axes, with the clock pair nearest the spine and the driver over its C_LO. The
supplies come in on TopMetal2 straps at both side edges and TopMetal1 rails over each pair of
gates. The straps are 6 um wide for three TopVia2 cuts at each rail, and the VSS strap stands 5 um
outside the VCC strap, the kit's space beside a TopMetal2 line wider than 5 um over a run of more
than 50 um. Each TopVia1 pad of the star has Metal5 under its whole area, so that every cut lands
on both metals; the script stops on any cut of any via level that its metals do not enclose by the
kit's least enclosure, and on a TopMetal2 pair closer than that space, both measured on the shapes
it has written (datasheet, section 9). `signoff run signoff/core.toml` reports zero DRC errors and an LVS match (90 devices,
13 ports). doc/core_layout.png shows the whole cell and doc/core_centre.png its centre.

4.1 Current density
-------------------

The extraction takes capacitance only, so the script computes the current density itself. It holds
each DC current, the largest at any sign-off corner, against the kit's average limits (Metal1 1
mA/um, Metal2 to Metal5 2 mA/um, TopMetal1 15 mA/um, a Via1 to Via4 cut 0.4 mA, TopVia1 1.4 mA),
which its LEF gives without a temperature and which are held at 85 C unchanged. The currents are
averages over 2 ns of a transient of the core's schematic with the LO chain at fast_hot: the tail
14.9 mA (7.45 mA a half), each quad path 3.73 mA and each driver 4.22 mA. The gate tails (3.80 mA,
half of it in each clock branch and a quarter in each data branch, averaged over the LO period) and
the bias references (1.34 mA in the retimer's shunt reference feed, 0.71 mA in the mixer tail's)
come from DC operating points, and the core's 48.9 mA from VCC is the transient's 47.2 mA raised by
those. The script stops with an error on any wire or via array over its limit; a test applies a
patch that narrows the tail's collector stack and checks that error. Every resistor that carries DC
is wide enough for its current on one row of Via1 cuts at its head, so the gate's loads are 4 to 5
um wide and R_BB 5 um, with the same resistance as before. The table below gives, for each DC net,
the element closest to its limit (`make core-layout` writes the full list to build/core/tables.txt).

.. list-table::
   :header-rows: 1

   * - Net
     - Element
     - Size
     - Current
     - Limit
   * - star (emitter)
     - tail half collector, Via1
     - 66 cuts
     - 7.45 mA
     - 26.40 mA
   * - tail emitter
     - tail emitter plate, Metal3
     - 4.00 um
     - 7.45 mA
     - 8.00 mA
   * - quad collector (bip)
     - quad collector plate, Metal2
     - 2.25 um
     - 3.73 mA
     - 4.50 mA
   * - gate tail
     - xq_clock emitter riser, Metal2
     - 2.20 um
     - 3.80 mA
     - 4.40 mA
   * - gate, upper pair
     - gate track, Metal3
     - 1.10 um
     - 1.90 mA
     - 2.20 mA
   * - gate, balance
     - gate track, Metal3
     - 1.10 um
     - 1.90 mA
     - 2.20 mA
   * - gate, nand
     - xq_data collector to track, Via2
     - 3 cuts
     - 0.95 mA
     - 1.20 mA
   * - gate output
     - xq_data_bar collector riser, Metal2
     - 1.60 um
     - 2.85 mA
     - 3.20 mA
   * - driver collector
     - xq_driver collector riser, Metal2
     - 2.40 um
     - 4.22 mA
     - 4.80 mA
   * - driver emitter (P)
     - xq_driver emitter riser, Metal2
     - 2.40 um
     - 4.22 mA
     - 4.80 mA
   * - VCC and VSS, gate loads
     - xr_collector and xr_driver heads, Via1
     - 12 cuts
     - 4.22 mA
     - 4.80 mA
   * - VCC and VSS rails
     - TopMetal1 over each pair of gates
     - 3.00 um
     - 24.37 mA
     - 45.0 mA
   * - VCC and VSS straps
     - TopMetal2 at each side edge
     - 6.00 um
     - 23.6 mA
     - 96.0 mA
   * - VSS, tail return
     - band return east of the ring, Metal3 and Metal4
     - 3.00 um
     - 9.95 mA
     - 12.0 mA
   * - mixer tail's reference
     - each bias resistor's head, Via1
     - 2 cuts
     - 0.71 mA
     - 0.80 mA
   * - retimer's shunt reference (sink_bias)
     - xr_sink_feed riser, Metal2
     - 0.80 um
     - 1.34 mA
     - 1.60 mA

Every other element of these nets, and the gate's other tracks and risers, is further under its
limit; build/core/tables.txt lists 213 of them. The first drawing carried the tail's 12 mA
through two Via1 cuts (0.8 mA) and 0.4 um lines.

4.2 Series resistance
---------------------

The script adds up each signal path's resistance from its wire lengths and widths and its cut
counts, at 110 mohm/sq on Metal1, 88 mohm/sq on Metal2 to Metal5, 18 mohm/sq on TopMetal1,
9 ohm a Via1 to Via4 cut and 2.2 ohm a TopVia1 cut (typical values of the kit's extraction rules),
and stops with an error on a path over 1 ohm. A current spread along a device's strip or bar is
counted at a third of the strip's resistance. The four paths of each kind are mirror images or
translations of each other, so one is listed for each, except the RF path, which reaches the
right-hand quad devices through the bridge as well.

.. list-table::
   :header-rows: 1

   * - Path
     - Series resistance
     - First drawing
     - Largest terms
   * - RF port to the left-hand quad devices
     - 0.850 ohm
     - about 27 ohm
     - TopMetal1 feed 0.290, TopVia1 0.110, Via2 to Via4 over the emitter strip 0.306
   * - RF port to the right-hand quad devices
     - 0.941 ohm
     - about 27 ohm
     - the same, and the bridge across the spine 0.091
   * - P0 driver emitter to C_LO
     - 0.565 ohm
     - about 65 ohm with the next path
     - Via2 on the emitter 0.188, TopVia1 0.122, Via3 and Via4 0.172
   * - P0 C_LO to base
     - 0.755 ohm
     - (with the path above)
     - Via2 to Via4 of the C_LO stack 0.396, Metal2 along the device 0.148

4.3 Extracted wiring
--------------------

The extracted capacitance of the main nets is listed below for the first drawing and the redrawn
core (extraction of `signoff run signoff/core.toml --only drawn`, summed over each net's
capacitors), beside the schematic's estimates.

.. list-table::
   :header-rows: 1

   * - Net
     - First drawing
     - Redrawn
     - Schematic estimate
   * - P0, P90, P180, P270
     - 7.9 fF each
     - 13.8 to 14.2 fF
     - 20 fF
   * - BIP, BIN, BQP, BQN
     - 36 to 37 fF
     - 45.5 to 52.7 fF
     - 15 fF in the core, 20 fF between blocks
   * - quad bases
     - 6.5 fF
     - 11.7 to 12.4 fF
     - 5 fF
   * - emitter star
     - 64.6 fF
     - 80.1 fF
     - 40 fF
   * - CK, CKB
     - 81 fF each, 43 fF of it between them
     - 36.0 and 36.3 fF, 5.7 fF between them
     - 20 fF in the retimer
   * - M, MB, S, SB
     - 61 to 63 fF
     - 45.1 to 47.7 fF
     - 20 fF between blocks

The wide plates and via arrays cost capacitance where a path needs no DC: the base, the P wire
and above all the emitter star. core10g on the core's schematic at tt, with capacitors added one
kind at a time, lost 0.75 dB of tone at the baseband nodes for 47 fF more on the star, 0.07 dB
for 6 fF more on each P wire and 0.01 dB for 14 fF more on each baseband node, so the star
dominates at 10 GHz (about 0.016 dB a fF). The redraw therefore keeps the collector and base plates
0.78 um off the emitter strip, takes the emitter's Metal3 to Metal5 over the strip alone, with
Metal5 beyond it only under the TopVia1 pad where the link meets the row, and keeps the tail's
emitter plate 1.2 um under its collector stack (0.4 um under the Metal5 of the star's TopVia1 pad
over the tail). That took the star from 111 to 119 fF, in the
first redrawn versions, to 80.1 fF, against 64.6 fF on the first drawing, whose 27 ohm in
series with the port and 65 ohm with each C_LO the extraction does not show. On the redrawn core
of revision 349d788, with the retimer's shunt reference, core10g gives 3.91 mV of tone on I at tt
and 72.0, 65.2 and 72.6 dB of image rejection at tt, slow_cold and fast_hot (`signoff run
signoff/core.toml` in its clean-clone run); the first redrawn core, before the shunt reference,
gave 3.82 mV against the first drawing's 3.93 mV.

4.4 Clock and matching
----------------------

CK and CKB now load 36 fF each with 5.7 fF between them, against 81 fF and 43 fF on the first
drawing. The net charge from the data pairs onto the clock nets, which was 2.3 fF from M and MB
and 1.2 fF from S and SB, is now at most 0.4 fF from any pair. Within every gate the clock track
and the clock-bar track reach their bases over equal lengths: the script measures each leg from
its spine bar to its base (17.7 and 27.7 um) and extends the shorter track by the difference. No
clock line crosses the tail, whose halves sit clear of the spine; only the star's TopMetal1 links
run over them.

The window edges of offset10g at 30 fixed seeds are listed below, on the first drawing, on the
redrawn core and on the redrawn core's LVS schematic (`make offset10g`, `make
offset10g-schematic`, tt).

.. list-table::
   :header-rows: 1

   * - Edge
     - First drawing, sigma
     - Redrawn core, mean and sigma
     - Its LVS schematic, mean and sigma
     - Ratio of the sigmas
   * - width of P0
     - 1.60 to 1.90 ps (the four widths)
     - 27.11 ps, 1.07 ps
     - 26.24 ps, 0.90 ps
     - 1.19
   * - width of P90
     -
     - 26.65 ps, 1.15 ps
     - 25.86 ps, 0.97 ps
     - 1.19
   * - width of P180
     -
     - 27.09 ps, 1.06 ps
     - 26.13 ps, 1.08 ps
     - 0.99
   * - width of P270
     -
     - 26.67 ps, 1.16 ps
     - 25.87 ps, 0.87 ps
     - 1.33
   * - rise of P90 after P0
     - 1.67 ps
     - 25.25 ps, 1.03 ps
     - 25.19 ps, 0.85 ps
     - 1.21
   * - rise of P180 after P0
     - 0.60 ps
     - 50.04 ps, 0.57 ps
     - 50.01 ps, 0.45 ps
     - 1.28
   * - rise of P270 after P0
     - 1.79 ps
     - 75.17 ps, 1.09 ps
     - 75.14 ps, 0.86 ps
     - 1.27

Summed over these seven edges the redrawn core's sigmas are 1.19 times its schematic's, within the
1.2 aimed at, but four edges exceed it, the worst being the width of P270 at 1.33 times. The
first drawing's were about twice its schematic's. The remaining spread comes from the clock's
own wiring, 36 fF on each phase that the schematic does not have, which slows the clock edges at
the gates' lower pairs, so that their offsets turn into more time. Two earlier versions of the
redraw, with the same shields but the clock pair at the far end of each gate (clock legs of 57 and
67 um), gave widths of 1.15 to 1.35 ps and then, with the clock pair moved next to the spine,
1.07 to 1.17 ps. The running offset on the redrawn core reaches 87.7 mV on I and 87.8 mV on Q at 3 sigma
about the mean, against 97 mV on I on the first drawing, so the trim DAC's +-200 mV keeps its
margin. Each extracted sample took
about 2.5 min of CPU and each schematic one about 1.2 min, four at a time.

4.5 Layout fault
----------------

Sensitivity runs on an earlier revision of the extracted core at tt set the planted layout fault.
One R_BB drawn a third too long moved the I gain by only 0.05 dB (image rejection 48.9 to 39.8 dB),
because the baseband node follows the sampled RF voltage, and 20 fF more on the P0 wire gave
43.1 dB. No plausible slip of a resistor or a wire pulls the row under 30 dB, so the planted fault
is a wrong connection: the data inputs of the P270 gate swapped in the script's phase table. DRC
stays clean, LVS fails, and core_irr falls to 0 dB at every corner (`signoff run signoff/core.toml`
on the redrawn core).

5. Crossed corners
==================

Each block's shortest bench was run once outside sign-off at the crossed corners of
tools/block_corner.py: slow_cold_hv (ss, -40 C, 3.6 V, 1.32 V), fast_hot_lv (ff, 85 C, 3.0 V,
1.08 V), and typical MOS with the resistor, capacitor and HBT corners at wcs (tt_wcs) and at bcs
(tt_bcs). The table below gives the main figures.

.. list-table::
   :header-rows: 1

   * - Block and bench
     - slow_cold_hv
     - fast_hot_lv
     - tt_wcs
     - tt_bcs
   * - lo_buffer with divider (lo_buffer_tb): CK swing, held S, V_CE held / running peak
     - 0.418 V, low, 1.38 / 1.45 V
     - 0.343 V, low, 1.17 / 1.21 V
     - 0.362 V, low, 1.28 / 1.34 V
     - 0.400 V, low, 1.27 / 1.31 V
   * - divider (divider_tb, 20 GHz clock): swing, current, V_CE peak
     - 0.375 V, 9.29 mA, 1.05 V
     - 0.312 V, 9.06 mA, 0.92 V
     - 0.323 V, 8.11 mA, 0.97 V
     - 0.361 V, 10.40 mA, 0.97 V
   * - extracted core (core10g): image rejection, I tone at the core nodes
     - 65.8 dB, 4.09 mV
     - 72.7 dB, 3.61 mV
     - 71.6 dB, 3.76 mV
     - 55.2 dB, 4.00 mV
   * - bba (bba_tb): gain, -3 dB frequency, input 1 dB compression
     - 11.63 dB, 293 MHz, 423 mV
     - 11.63 dB, 412 MHz, 308 mV
     - 11.49 dB, 284 MHz, 398 mV
     - 11.77 dB, 427 MHz, 333 mV
   * - trim_dac (trim_dac_tb): full scale, DNL at the carry, V_CE
     - +-52 uA, -0.05 LSB, 1.16 V
     - +-48 uA, -0.07 LSB, 0.79 V
     - +-45 uA, -0.06 LSB, 0.98 V
     - +-56 uA, -0.05 LSB, 0.97 V
   * - comparator (comparator_tb): decisions, delay, V_CE, highest MOS node
     - correct, 0.84 ns, 1.11 V, 1.55 V
     - correct, 1.10 ns, 1.10 V, 1.21 V
     - correct, 1.00 ns, 1.10 V, 1.38 V
     - correct, 0.96 ns, 1.10 V, 1.38 V

Every block works at every crossed corner. Two figures leave their budget at slow_cold_hv, where
the bipolar supply is high and V_BE is largest. The held CKB output follower of the lo_buffer
stands 1.38 V static against the 1.3 V budget, and the upper hold-stack cascode peaks at 1.45 V
with the clock running, under the 1.5 V limit by 0.05 V. Both stand in signoff/pending with their
figures. The bba's feedback pole leaves the planned 300 to 400 MHz at tt_wcs and tt_bcs, as it
does at the locked extremes, following the rppd and cap_cmim corners. The comparator's latch nodes
overshoot VDDL to 1.55 V at its reset edge at slow_cold_hv.

6. Run times
============

Each bench's CPU time on one thread is listed below, from single runs at tt made with `signoff sim`
while designing. The machine was shared by several runs, which moves these times by up to 30%, so
only runs made side by side were compared for a design choice.

.. list-table::
   :header-rows: 1

   * - Bench
     - CPU at tt
     - Note
   * - lo10g
     - 2.0 to 3.3 min
     - 15 ns at 1 ps, KLU, 283 HBTs, extracted core (first cut 7.7 min)
   * - lo8g
     - 5.5 min
     - 30 ns at 1 ps, blocker on from 15 ns, extracted core, under full load (first cut 13.7 min)
   * - lo5g
     - as lo10g
     - 15 ns at 1 ps
   * - all nine RF runs
     - 29.2 min in all
     - lo5g, lo8g and lo10g at three corners, extracted core, four at a time
   * - cal
     - 1.1 to 1.4 min a seed
     - 520 ns, LOHOLD high, three seeds
   * - ripple5g
     - 2.1 min
     - 7 ns at 1 ps, at fast_hot
   * - offset10g
     - 2.5 min a seed
     - 8.2 ns transient and two AC points, redrawn core (1.5 min on the first drawing, 1.2 min on
       the redrawn core's schematic), 30 seeds in about 20 min of wall time on four cores
   * - core10g
     - 0.7 to 0.9 min
     - 15 ns at 1 ps, extracted core with the schematic LO chain and both bbas
   * - bba_loop
     - 5 s
     - AC, two source states
   * - noise
     - 10 s
     - four frozen states
   * - model
     - 1 min a corner
     - chain8g (15 ns at an 8 GHz LO, no DAC or comparator), device, baseband AC, bba decks
   * - model_mc
     - about 3 min a sample
     - offset10g (94% of it), the DAC codes the search tries, comparator DC sweeps, 30 samples;
       3 samples in 530 s on the first drawing
   * - logic
     - 4 s
     - Icarus, every case at six release phases
   * - flow
     - 2 min on 2 cores
     - stock OpenROAD flow and one STA run a corner

The whole `.ci/run` on a clean clone, both configurations side by side with their planted faults,
took 604 s of wall time on 8 cores before the model, 729 s with the drawn core (the first cut's took
1491 s), and 1598 s with the model, model_mc, the logic bench and the flow (revision 45ecd9b, both
configurations SIGNOFF PASS). The last run, on revision 21698b6, took 1713 s with the same figures,
its receiver rows 844 s and its three faults 841 s. The
comparator fault reruns model_mc at 30 samples on the two jobs that signoff gives each fault, about
13 minutes. The core's whole sign-off (DRC, LVS, extraction, core_irr and its fault) ran beside
them in 223 to 277 s. A quiet run of revision e882feb took 2547 s: 1242 s of receiver rows and
1271 s of faults, with the machine mostly idle in the second phase.

With the redrawn core the receiver's sign-off runs with 16 jobs, so that signoff's even share
among the three faults gives the comparator fault five jobs. The clean-clone run of revision
8544325 took 2288 s (a second, on 8bb1890, 2352 s with the same figures): about 90 s to install,
build and run the 213 tests, 1523 s of receiver rows
and 676 s of faults, with the core's sign-off beside them (DRC 91 s, core_irr 472 s, its fault
384 s). The rows are bounded by the three lo8g runs (30 ns each), which took 22 to 24 min of wall
time among the 16 jobs, and the faults by the comparator fault's 30 model_mc samples; that run
missed the 30-minute aim, which sharing cores alone could not have met on the machine of the
time: the rows took about 166 CPU-min (1242 s on 8 cores in the quiet run) and the fault's 30
samples at about 2.5 min of CPU each at least 9 min more, about 31 min even if packed perfectly. Within model_mc the comparator sweep and
the first trim deck run side by side on the free cores (spice_run.together), but 94% of a sample
is its one offset10g transient.

The rows on a hot die at 3.0 V and on a cold die at 3.6 V add twelve RF runs (lo5g, lo8g and
lo10g at three processes on a hot die, lo10g at three on a cold one) to the nine of the sign-off
corners. The clean-clone run of revision 1b6e2bb took 2777 s: about 70 s to build and run the 239
tests, 2084 s of receiver rows and 621 s of faults, with the core's sign-off beside them (DRC
251 s, core_irr 427 s, its fault 354 s). The trapezoidal rule at 1 ps seems to cost about what
gear at 1 ps did: lo10g at ss, 85 C, 3.0 V took 263 s with it on the core's schematic and 270 s
with gear on the extracted core, single runs that were not made side by side. The clean-clone run
of revision 349d788, the same rows and faults with no other work on the machine, took 1178 s:
36 s for the 242 tests, 892 s of receiver rows and 246 s of faults, with the core's sign-off beside
them (DRC 114 s, core_irr 188 s, its fault 149 s), and 132 CPU-min in all.

7. Design failures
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
   (no operating point at slow_cold) served, so the first cut counted LO edges only from the
   release of RSTN. The divider's LOHOLD preset (item 13) removed the cause, and edges are counted
   from t = 0 again.
8. The RF runs took 7.7 to 13 minutes of CPU against an aim of 4. The trim DACs and comparators
   held 320 of the 409 HBTs and all of the PSP MOS devices, and although they are static in the RF
   runs, each of them was evaluated at every 1 ps step. Tighter tolerances cost more (reltol of
   1e-4 took 13 minutes for lo10g and changed the gain by 0.02 dB), and KLU took the run from 8.5
   to 5.6 minutes with the same figures. A 2 ps step cut lo8g from 10.2 to 6.6 minutes at tt but
   moved its gain by 0.09 dB, more than the 0.05 dB allowed, so the step stays at 1 ps. The new trim
   DAC (item 19) brought each RF run under 6 minutes.
9. The lo8g deck first ran its blocker case as a second transient after reset, and d_cosim could not
   load the logic again ('mismatched co-simulator input counts'). The blocker now starts at 15 ns in
   one 30 ns run.
10. The first noise bench drove all of the tail through the one frozen path, which pushed the bba
    out of its range, and its 5 pF coupling capacitor blocked the source at 100 MHz. Noiseless DC
    sources now restore the running-average currents, and a bench capacitor stands in for the
    coupling capacitor. The estimate is still 22.5 dB at tt against the 10 dB stretch row, and the
    frozen-switch method itself is not yet checked against a known case.
11. LO ripple at the comparator inputs read 1.0 to 2.5 mV at a 5 GHz LO (ripple5g, all corners),
    against the project's own 1 mV row. The bench took the peak-to-peak from 5 to 7 ns, while the
    comparator's input filter (time constant 4 ns) was still settling from the step that the LO's
    start puts on the baseband, so the slope was read as ripple. The ripple is now the LO-harmonic
    content over 20 whole periods, fitted together with a cubic trend (benches/ripple.py). It reads
    0.08 to 0.37 mV over the corners, which is the 14 to 46 mV of bba ripple divided by the filter's
    attenuation at 5 GHz, so no other path reaches the filter node.
12. The LOHOLD switch was first a saturated npn13G2, and at slow_cold the solver stalled on it
    ('timestep too small') in two of three calibration runs, with and without self-heating. An
    sg13_lv nmos now switches the hold current, since LOHOLD is a VDDL-level input.
13. With the receiver held, the cal bench stalled ('timestep too small') near the first CALCLK edge
    at slow_cold and fast_hot in some seeds, each time on a weakly conducting lo_buffer device. The
    held divider sat on the balance of its slave latch, and the first disturbance tipped it. The
    LOHOLD preset of the divider (section 1) gives the held slave one state, and all nine cal runs
    now finish with no LO edge counted from t = 0.
14. The first divider preset steered the slave hold tail with a device whose base came from an
    inverter, a two-HBT stack and a 5 kohm pull-up. It held correctly, but gmin and source stepping
    failed in most fast_hot seeds, because the stepping formed the latch's second state before the
    force node settled and then ran into a fold. The preset now takes its drive from stiff nodes
    only (the LOHOLD gate, the slave top, CK and the sink bias), so it is present from the first
    stepping point.
15. .ic on the divider outputs made the slow_cold operating point fail for every design tried,
    the first cut included, and .nodeset did not help. The cal bench uses neither.
16. An nmos in series with the slave's sink degeneration, to open the slave tail when held, cut the
    running tail by about 110 ohm of channel at 1.0 to 1.2 V of gate drive, and the divider stopped
    dividing at slow_cold. Wider switches failed the held operating point at fast_hot. The slave
    tail is left as it was, and the preset has its own 10 um switch.
17. The upper hold-stack cascode was forward biased (V_BC +0.18 V) when held at fast_hot, because
    the hold current followed 0.6 VCC - V_BE. The bias string now rests on a diode, and V_BC is
    +0.006 to +0.08 V.
18. Image rejection at 10 GHz fell from 60 to 53 dB with the preset in place. Its 20 uA keep-alive
    lowered the S and SB common mode by about 3 mV against M and MB. The M and MB dummies now carry
    the same 20 uA, and lo10g gives 64 to 68 dB.
19. The first trim DAC held 69 HBTs and 50 MOS devices, which the RF runs evaluated at every 1 ps
    step although they are static there. It is now an R-2R ladder of 25 kohm rppd units, driven leg
    by leg from wide inverters, whose voltage one degenerated HBT pair turns into the differential
    trim current. The code steps rest on the ladder alone, and the pair's mismatch moves only the
    offset and the full scale. lo10g fell from 289 to 198 s of CPU and lo8g from 428 to 267 s, run
    side by side on copies of one deck.
20. The ladder driven straight from the logic buffers (about 1.3 kohm) pulled the major carry by
    -0.44 LSB, and inverters of 20/8 um still gave -0.28 LSB. Each leg has its own 80/32 um
    inverter of about 100 ohm, and the carry is -0.06 LSB.
21. Ladder units of 250 kohm settled with a time constant near 100 ns through their body
    capacitance, and a 127 to 128 step was still 1.6 LSB off after 290 ns, against 30 ns per SAR
    trial. Units of 25 kohm settle to 0.01 LSB within 20 ns.
22. With self-heating on in the DAC's output pair, the held receiver's operating point failed at one
    mismatch seed. The pair devices take at most 65 uW each and warm by under 0.8 K, so self-heating
    is switched off there (full scale moves by 0.1%). The comparator's 80 input instances take
    about 0.03 K each and have it off too. Halving the comparator's second stage raised its offset
    from 0.60 to 0.69 mV over six seeds and was undone.
23. The first core layout had 68 Metal2 and Metal3 notch errors, where 0.3 um wires joined 0.4 um
    via pads less than 0.21 um apart on the same net. Wires are now as wide as the pads, and vias
    of one net stand 0.6 um apart.
24. The first extracted core showed 5.1 mV of running offset on I at tt, where the schematic shows
    none. The data stems ran beside the clock pair, so S and M took about 8 fF more clock coupling
    than SB and MB. The data pairs now keep 2 um from the clock pair, CK-to-S coupling is 2.8 fF,
    and the offset 1.8 mV.
25. Regenerating the V_CE probe include was left out after the DAC's inner nodes changed, and the
    RF decks stopped with 'RHS invalid' on the removed nodes. A test now regenerates the include
    and compares it with the committed one, and checks that its flat cells are the drawn ones.
26. The model's gain first fell 1.30 dB below the transistors at tt, with R_in of the mixer cutoff
    (eq. 3.4) taken as 1 / g_m measured at DC (6.9 ohm, with the extrinsic resistances). C_pi
    charges through the junction, so R_in is now v_T / I_C (2.2 ohm) and the error is 0.17 to
    0.66 dB; R_SW keeps the measured g_m.
27. Eq. 3.20 as printed put the quad's B1dB near -20 dBm, against the transistors' 0.4 dB loss at
    -5 dBm. The inversion gives (1 + g_m R_degen) to the fifth power in a_3, and a test now checks
    the coefficient against a numerical inversion.
28. The bba's compression as a cubic law went negative under a 0 dBm blocker at slow_cold, and the
    model printed an infinite loss. The bba is now a tanh limiter fitted to its 1 dB point.
29. model_mc first built each DAC from single-bit steps about mid-scale. The output pair's
    nonlinearity made the major carry read 1.7 LSB wide in one seed, and the search settled
    3.1 mV off. The trim runs now measure every code that the search tries; the bit steps only
    guide it, and a search that still meets an unmeasured code after four rounds fails the run.
    Stepping through all 256 codes gave the same codes and took 19 s a sample against 1 s.
30. The I and Q comparator offsets came out equal when each ran alone in a deck under one instance
    name, since the draw follows the name. Both comparators, and both DACs, now run in one deck
    under their receiver names.
31. The model's first noise factor took r_pi from the DC slope (base shot noise a third too low),
    referred the bba to the corner's temperature instead of 290 K, and left the trim DAC off the
    bba's summing nodes. All three were mended after the frozen-switch check of section 11.
32. The quad's cubic first used the terminal g_m, whose extrinsic resistance made a_3 / a_1 twenty
    times too large, and the model lost 1.7 dB under a -5 dBm blocker against the transistors'
    0.4 dB. The cubic now takes the junction's g_m with the extrinsic resistance in R_degen.
33. The model bench's first cell list left out the trim DAC, which its bba noise deck places on the
    summing nodes. Runs while designing used a copy of the configuration that listed every cell,
    so only the clean-clone CI run showed it ('unknown subckt', model_gain not measured). The
    list now holds the DAC, and trial runs of command benches use signoff/divqn.toml itself.
34. .ci/run first failed before the sign-off on a clean machine: the system Python refused pip
    (externally managed), and bash in an empty environment keeps PATH without exporting it, so
    Python's subprocesses found neither ngspice nor iverilog. CI now exports PATH and installs the
    distribution's Python packages where pip may not write.
35. The redrawn core's first build failed DRC with thousands of errors: via cuts centred at free
    positions fell off the 5 nm grid, and the new resistor lengths (2.381 um and the like) put the
    kit's PCells off it too. Cut arrays now start on the grid, PCells are placed on it, and the
    resistor lengths are multiples of 5 nm.
36. Arrays of more than 3 by 3 cuts with 0.29 um between columns and 0.22 um between rows failed
    the kit's V2.b1, since the deck counts every neighbour within 0.311 um. Such arrays now keep
    0.32 um in one direction, or 0.29 um in both, whichever holds more cuts.
37. The gate's loads sat outside the span of their Metal3 tracks, so LVS found the nand and driver
    collector nets open. Each track now runs under every riser that lands on it, loads included.
38. The two halves of the tail sink, each with its own emitter resistor, were mirror images that
    the extraction could not tell apart: it kept no schematic name for their devices or emitter
    nets, and the V_CE probes of the RF runs failed on the missing nodes. The halves are now
    joined at their emitters under the spine, so the shared emitter keeps its name, and the model
    bench takes the tail current as the sum of the quad's emitter currents.
39. In the first redrawn version the gate's clock tracks ran 2 um apart over 55 um and beside the
    data tracks, and the spine's clock bars ran 1.2 um from the data lines: 10 fF between CK and
    CKB and 2 fF of unequal charge from the data. VSS shields in the channels and the spine, and
    the clock pair moved next to the spine, brought this to 5.7 fF and at most 0.4 fF.
40. The first redrawn versions cost 0.46 to 0.56 dB of tone at the core's baseband nodes against
    the first drawing (core10g, tt), which core10g on the schematic with added capacitors traced
    to the emitter star: 111 to 119 fF against 64.6 fF, from Metal4 and Metal5 plates over the
    quad devices and collector and base plates 0.24 um from the emitter strip. With the plates
    moved off the strip the star is 80.1 fF (section 4.3).
41. The first deck that make offset10g-schematic wrote under build/ kept offset10g's ../circuits
    includes, which signoff could not find from there; the sed that renames the base probes now
    rewrites the includes too.
42. The layout script's first cut arrays applied the Via1 to Via4 array rule to TopVia1 too, which
    has no such rule, and held the star's junctions to 15 cuts instead of 20 (0.147 against
    0.110 ohm); the rule now applies to Via1 to Via4 only.
43. On a hot die at the lowest supplies the receiver missed gain_10g: lo10g at ss, 85 C, 3.0 V
    gave 10.68 dB on the redrawn core (revision e1df58c, extracted, gear at 1 ps). The retimer's
    tails took V_BE + 0.28 (VCC - V_BE), so their current hardly grew with temperature and fell
    with VCC, and the quad's base drive shrank from 17 v_T at -40 C to 10 v_T at 85 C. On a deck
    like core10g run outside the project's benches (LO chain, extracted core and both bbas), 25%
    more lo_buffer or divider current moved the gain by 0.1 dB, whereas 25% more gate current gave
    1.3 dB. The tails now take their base from a Delta V_BE shunt reference (section 1), which
    gave 13.1 dB at ss, 85 C, 3.0 V on that deck with the reference patched into the extracted
    netlist. Its first version put the shunt device's collector on the bias line, where it stood
    1.46 V at ss, -40 C, 3.6 V, and a diode above it now takes one V_BE.
44. The RF rows were integrated with gear at 1 ps, which reads the gain low at 10 GHz: lo10g at
    tt on the core's schematic gave 14.457 dB with gear at 1 ps against 14.529 dB with the
    trapezoidal rule at 0.5 ps. The trapezoidal rule at 1 ps gave 14.518 dB there, and halving its
    step moved no RF figure by more than 0.011 dB in lo10g at tt and at ss, 85 C, 3.0 V (14.249
    against 14.257 dB) and lo8g at tt (gain 14.843 against 14.847 dB, blocker loss 0.240 against
    0.246 dB, S11 -11.991 against -11.988 dB), all on the core's schematic (the last two with the
    shunt reference's first version). lo5g, lo8g, lo10g and the LO sweep now use the trapezoidal
    rule at 1 ps, at the same CPU time.
45. The first clean-clone run with the shunt reference's diode (revision b9255ee) found no
    operating point for lo5g, lo8g and lo10g at ff, 85 C, 3.0 V. Gmin and source stepping both
    failed, with singular-matrix warnings on the mixer bases and on nodes of the retimer and the
    lo_buffer, and the same deck without the diode had converged. A 10 or 20 kohm resistor around
    the diode converged or not by chance, so the fault lay in the whole receiver's operating point
    rather than in the reference. The RF decks now set rshunt to 1e12 ohm (1 pS from every node to
    ground), with which every variant tried converged.
46. The core broke two kit rules that the sign-off DRC passed (datasheet, section 9). The star's
    TopVia1 pads were stacks that skipped their Metal5 plate, so 58 of their cuts crossed the
    edge of the Metal5 below and 32 missed it (TV1.c), and the 6 um VCC and VSS TopMetal2 straps
    stood 2 um apart over 138 um (TM2.bR asks for 5 um). The pads now draw their Metal5, the VSS
    straps stand 5 um outside VCC, and the layout script checks cut enclosure and the wide-line
    space on its written shapes.

8. Block figures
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
     - 9.17 mA, 0.34 V
     - 7.13 mA, 0.29 V
     - 11.75 mA, 0.40 V
   * - lo_buffer, CK swing and held state
     - 0.38 V, S low
     - 0.32 V, S low
     - 0.45 V, S low
   * - bba, gain at 100 MHz and -3 dB frequency
     - 11.65 dB, 345 MHz
     - 11.55 dB, 289 MHz
     - 11.74 dB, 420 MHz
   * - bba, input 1 dB compression at 1 GHz
     - 360 mV
     - 346 mV
     - 367 mV
   * - trim_dac, full scale and LSB at the bba output
     - -50.7 / +49.3 uA, 1.57 mV
     - -42.1 / +40.9 uA, 1.30 mV
     - -61.3 / +59.8 uA, 1.90 mV
   * - trim_dac, DNL at the major carry and INL
     - -0.06, 1.36 LSB
     - -0.07, 1.54 LSB
     - -0.06, 1.24 LSB
   * - comparator, delay after the falling edge
     - 0.98 ns
     - 1.38 ns
     - 0.80 ns

The bba -3 dB frequency leaves the plan's 300 to 400 MHz at slow_cold and fast_hot, following the
rppd and cap_cmim corners. The comparator offset is 0.60 mV rms over six fixed seeds at tt (worst
1.00 mV). The trim_dac DNL at the major carry is 0.11 LSB rms over ten seeds at tt (worst 0.27
LSB), and each step settles to within 0.2 LSB in 20 ns. Its full scale follows VDDL. The divider
bench has a perfectly symmetric clock, so its quadrature error reads 0; about 0.2 degrees follow
from each mV of clock duty error. The comparator's MOS nodes overshoot VDDL by 0.14 to 0.23 V at
the reset edge, and its input range was run from VCC - 0.7 V to VCC - 1.4 V only.

9. Model
========

model/ holds the LTI model of the dissertation on HBT N-path receivers (chapters 3.3 and 3.4) with
the baseband amplifier, the comparator and the trim DAC, one module per quantity. The command bench
model (benches/model_bench.py) takes every parameter from its own decks at the corner that signoff
sets, in benches/model/, and prints the model's figures beside the transistors'. The records of
this section were made on the first drawing of the core (clean-clone run of revision 21698b6
unless a run is named). With the retimer's shunt reference (clean-clone run of revision 1b6e2bb)
model_gain reads 0.08, 0.01 and 0.99 dB at tt, slow_cold and fast_hot, irr_model 30.6 dB at the
worst of 30 samples, offset_i -2.58 to 0.99 mV and offset_q -2.28 to 0.57 mV at 3 sigma, and
blocker_0dbm 1.26 to 1.47 dB; the model's star capacitance follows the extraction (79 fF there,
80.1 fF on revision 349d788) and its tail current is the sum of the quad's emitter currents. On
revision 349d788 (clean-clone run) model_gain reads 0.08, 0.00 and 0.99 dB, irr_model 30.8 dB and
the offsets -2.55 to 0.93 mV (I) and -2.40 to 1.00 mV (Q). At fast_hot the transistors gained 0.2 dB
from the larger hot drive (chain8g, 14.08 against 13.86 dB before the reference), while the
model's gain stayed at 13.08 dB, so model_gain stands 0.01 dB inside its limit there. No run has
yet traced which of the model's terms misses the drive. chain8g still integrates with gear at 1 ps, which reads the
transistors' gain a few hundredths of a dB low at 8 GHz (section 7, item 44).

.. list-table::
   :header-rows: 1

   * - Parameter
     - Deck
     - tt
     - slow_cold
     - fast_hot
   * - tail current (ON device current)
     - chain8g: lo_buffer, divider, extracted core, two bbas, 8 GHz LO, tone
     - 11.69 mA
     - 9.25 mA
     - 14.87 mA
   * - g_m and beta at the ON current
     - device: the quad device as drawn, DC sweep to the tail current
     - 0.144 S, 484
     - 0.119 S, 563
     - 0.181 S, 566
   * - f_T at the ON current, C of an OFF device
     - device_ac
     - 329 GHz, 15.0 fF
     - 313 GHz, 17.7 fF
     - 344 GHz, 12.4 fF
   * - LO swing and edge time at the bases
     - chain8g, bases over the last 5 ns
     - 400 mV, 17.0 ps
     - 341 mV, 18.4 ps
     - 473 mV, 15.8 ps
   * - baseband load, feedback divider, bba gain at 100 MHz
     - baseband: schematic mixer paths with the quad device off, bba, AC
     - 222 ohm, 0.991, 3.84
     - 234 ohm, 0.987, 3.80
     - 209 ohm, 0.994, 3.81
   * - bba 1 dB point at 1 GHz, input noise at 100 MHz
     - bba_1db (ten drives in one transient), bba_noise
     - 358 mV, 7.5 nV/rtHz
     - 353 mV, 6.9 nV/rtHz
     - 356 mV, 7.8 nV/rtHz

The quad's windows come from the simulated base voltages through the steering law of chapter 3.2.1
(eq. 3.1) extended to four devices, f_n = exp(v_n / v_T) / sum exp(v_k / v_T), so that the same
windows mix down and, since the common emitter follows the highest base, mix up. gamma is N ``|c_1|^2``
of those windows (0.202 at every corner, against 2 / pi^2 for ideal windows). The overlap loss of
chapter 3.3.3 is the average of I_tail f_n (1 - f_n) / v_T, a shunt on each path (260 to 366 ohm).
For triangular edges this equals g_m tau / (Psi T), the exact integral of eq. 3.9, which is half the
bound of eq. 3.10; a test checks the two against each other. The port impedance is R_SW (eq. 3.2)
in series with the gamma-scaled baseband load returned through the feedback divider (eq. 3.3), in
parallel with the harmonic shunt Z_sh (eq. 3.6).

The inversion of V_in = v_T ln(I / I_S) + R_degen I gives a_3 with (1 + g_m R_degen) to the fifth
power. Eq. 3.20 prints the third power, which at g_m R_degen = 23 puts B1dB near -20 dBm, against
the 0.4 dB that the transistors lose at -5 dBm; the model uses the fifth power, and a test checks
it against a numerical inversion. The bba is taken as a tanh limiter fitted to its 1 dB point, so
that the cross-compression of a large blocker stays positive.

model_gain was met on the second of two recorded attempts. The table below gives both, from
`signoff sim signoff/divqn.toml model --corner tt,slow_cold,fast_hot` on the extracted core.

.. list-table::
   :header-rows: 1

   * - Attempt
     - R_in of the mixer cutoff (eq. 3.4)
     - Model gain at tt
     - Transistors at tt
     - gain_error_db
   * - 1
     - 1 / g_m measured at DC (6.9 ohm, with the extrinsic emitter and base resistance)
     - 12.73 dB, S11 -9.5 dB
     - 14.03 dB, S11 -10.2 dB
     - 1.30 dB at tt
   * - 2
     - v_T / I_C (2.2 ohm), the junction through which C_pi charges; R_SW keeps the measured g_m
     - 13.37 dB, S11 -10.2 dB
     - 14.03 dB, S11 -10.2 dB
     - 0.66, 0.17, 0.26 dB at tt, slow_cold, fast_hot

The model stays below the transistors at tt and fast_hot and above them at slow_cold. Its S11 is
within 0.05 dB of the transistors' at tt and fast_hot and 1.8 dB better at slow_cold. Under a
-5 dBm blocker 1 GHz out the model loses 0.42 to 0.53 dB over the corners, where the transistors
(lo8g) lose 0.31 to 0.39 dB, and under 0 dBm it loses 1.29 to 1.58 dB against the 1 dB of the
stretch row blocker_0dbm. The quad's exponential is that of its junction (g_m = I_C / v_T), and the
extrinsic part of the measured 1 / g_m degenerates it like the source.

The model's image rejection uses the steering windows and the baseband skews of offset10g. With
these windows an error in any one crossing time moves only the I and Q gains to first order, and
the retimer fires P0 and P180 (and P90 and P270) from edges of the same clock, half an LO period
apart, so the window model gives no phase error. lo10g run at four mismatch seeds with the bases
saved (outside sign-off) gave 44.5, 35.9, 41.8 and 31.2 dB, with phase errors of 0.7 to 2.3
degrees, against 46.8, 53.4, 37.0 and 40.9 dB from the model's windows of the same runs. A window
edge taken at each base's own mid-swing (the first estimate of section 3) was 2 to 11 dB lower
than the transistors.

The worst seed (4) was taken apart by resetting the mismatch draws of one block at a time with
alter before the transient, which keeps every other draw in place (switching a draw off with
mm_ok=0 shifts the draws of all later instances). Its findings are listed below.

* The baseband outputs still drift between 5 and 15 ns, and the drift leaks into the 100 MHz
  phasor. Run to 45 ns, the same seed settles at 1.54 degrees (33.5 dB) against 2.25 degrees in
  the 5 to 15 ns window. Without mismatch the drift moves the phase by only 0.02 degrees, so the
  irr row (no mismatch) is not affected.
* Without mismatch the settled phase error is 0.27 degrees.
* Of the remaining 1.27 degrees, the LO chain's mismatch carries about 0.5 and the retimer's about
  0.6. The quad devices, the tail, R_FB, C_LO, R_BB, C_BB and the bbas move it by 0.2 degrees or
  less.
* The error is already in the quad collector currents at 100 MHz (1.84 degrees against 0.43
  without mismatch); the baseband network and the bba add 0.1 to 0.25 degrees.
* The I windows are 1.37% of a period wider than the Q windows, from the clock's duty error and
  the retimer's gates.

Unequal I and Q windows give the I and Q paths unequal admittances through the RF port, where the
baseband voltages are mixed up to every LO harmonic and return, and the I and Q poles then differ.
A first estimate of this path gives about 0.5 degrees for a 1.37% width difference, against the
1.27 degrees seen, so the mechanism is not confirmed. The model keeps one baseband load for all four
paths; carrying each path's admittance from its own window harmonics is the change that would
include it. Until then the model is 2 to 17 dB optimistic at three of four seeds and irr_model
judges the model as the specification defines it; the transistors met 30 dB at all four seeds.

model_mc runs, for each mismatch sample, offset10g (running offsets, ripple at the comparator filter
nodes, base voltages, baseband AC), the I and Q trim DACs with their bbas at mid-scale, at each bit
flipped and then at every code that the searches try, and a DC sweep of both comparators'
preamplifiers, all under their receiver instance names so that each
takes its own draw. The model's SAR, the same sequence as rtl/cal_sar.sv, searches the sum of the
running offset, the DAC's output at each code, the ripple at both signs and the comparator's
threshold. The table below gives the model_mc record of the clean-clone CI run (`.ci/run`, 30
samples at tt, extracted core), in mV at the bba outputs unless marked.

.. list-table::
   :header-rows: 1

   * - Figure
     - Mean
     - Sigma
     - Range over 30 samples
   * - running offset I, Q
     - 16.6, 1.7
     - 26.7, 25.6
     - -35.8 to 74.5, -61.9 to 51.5
   * - untrimmed offset I, Q (DAC at mid-scale)
     - 16.4, 1.7
     - 26.8, 26.8
     - -43.8 to 74.2, -60.6 to 59.8
   * - comparator threshold I, Q
     - -0.06, -0.01
     - 0.32, 0.30
     - -0.68 to 0.70
   * - DAC LSB (bit 0 about mid-scale); MSB step
     - 1.52; 194.2
     - 0.005; 0.6
     - 1.51 to 1.53; 192.8 to 195.7
   * - LO ripple at the filter nodes
     - 0.013
     - 0.0002
     - 0.013 to 0.014
   * - offset after calibration I, Q
     - -0.79, -0.91
     - 0.52, 0.45
     - -2.09 to -0.05, -1.81 to 0.07
   * - image rejection (dB)
     - 40.3
     - 8.8
     - 26.9 to 58.1

offset_i reads -2.34 to 0.76 mV and offset_q -2.27 to 0.45 mV at 3 sigma about the mean, against
+-6 mV. The residual sits below the comparator's threshold by up to one LSB, since the search keeps
a trial bit when the comparator reads low. The comparator's offset is that of its preamplifier, 0.3
mV sigma with 40 instances a side, about half the 0.57 mV that a 10% area draw per instance gives.
The planted fault comparator_pair_m draws each side as one instance with m=40; the same 30 samples
then give comparator thresholds of 1.6 mV sigma and offset_i of -6.69 to 3.44 mV at 3 sigma, so the
fault is caught by 0.7 mV, and offset_q of -5.46 to 4.80 mV.

10. Calibration logic
=====================

RSTN is asynchronous to CALCLK. cal_sar clears its search at once when RSTN falls and releases it
through two flip-flops on CALCLK, so the search leaves reset on the second edge after RSTN rises and
its first trial starts a whole cycle later. The first decision falls on the fourth edge after the
release, and CALDONE rises 0.34 to 0.36 us after RSTN, depending on its phase to CALCLK.

The logic bench (benches/logic_tb.sv, run in Icarus by benches/logic.py) drives cal_sar from a
model of the trim DAC and the clocked comparator, with the DAC's output reaching the comparator
12 ns late, so a decision taken at the wrong strobe would act on the previous code. Each case below
runs at six phases of the RSTN release, and the expected code is computed without the RTL.

.. list-table::
   :header-rows: 1

   * - Case
     - Expected code
   * - offsets of both signs, large and near zero
     - the last code whose comparator input reads low, by a scan of all 256 codes
   * - offsets beyond +-200 mV in both directions
     - 0 or 255
   * - comparator offsets of about 3 mV
     - as above, with the comparator's threshold
   * - bit-weight errors of 0.3 to 3 %, with and without comparator offset
     - as above
   * - two top bits 2.5 and 3 % short, so that the DAC folds back at its major carries
     - the bit-by-bit rule of a binary search
   * - a second reset after a finished search, and a reset during a search
     - the code of the new search

The bench also checks that the codes hold after CALDONE, that the outputs take their reset state as
soon as RSTN falls, before any clock edge, and that no output bit is X or Z at any clock edge. It
gives failures 0, cal_time_us 0.36 and unknown_outputs 0. The search settles on the low side of the
comparator's threshold, so the residual lies between -1 LSB and 0 about it (-0.76 mV on average at
tt). A test runs the model's SAR (model/offset.py) against rtl/cal_sar.sv in Icarus on ten decision
tables, five of them random, and the two agree.

On transistors the cal bench now runs to 520 ns, measures CALDONE first and averages the residual
over 30 ns starting 40 ns after it; a missing CALDONE ends the run with no figures. At tt CALDONE
came 0.351 us after the release, and the residuals of the nine runs (three corners, three seeds) are
those of the first cut to five digits, 2.64 mV at worst (slow_cold), since only CALDONE moved.

The logic goes through the stock OpenROAD flow of the kit by flow/flow.py (CORNERS = slow fast, 5%
early and late derate, CALCLK 20 ns). The die is 118.4 um square, with 124 standard cells (28
flip-flops, 5 clock buffers) at 33% utilisation. Detailed routing ends with 0 violations after five
passes. The slack is taken by OpenROAD's STA once per corner on 6_final.odb with the flow's own
parasitics and only that corner's Liberty loaded.

.. list-table::
   :header-rows: 1

   * - Corner
     - Setup
     - Hold
   * - slow (1.08 V, 125 C)
     - 4.911 ns
     - 0.372 ns
   * - fast (1.32 V, -40 C)
     - 5.429 ns
     - 0.128 ns

The clock tree names its buffers after the clock port in_vec[0], and the SPEF reader could not find
those bracketed names, which left the clock pins without parasitics. The post-CTS step renames only
those buffers, since renaming every bracketed instance made the extractor write names that the SPEF
reader rejects. A whole flow run takes about 2 minutes on 2 cores.

11. Noise
=========

The nf stretch row is an estimate from .noise with one switch frozen on at a time, each state
weighted by its duty of 1/4. The noise bench runs the mixer's schematic, and signoff labels its
figure so; it gives 23.8 dB at tt. With one switch frozen the path is a time-invariant circuit, so
the method was checked on such a circuit alone: the quad device at 11.7 mA with its base lifted,
R_FB as the kit's rppd, a 50 ohm source and a noiseless load (benches/noise_check). There the noise
factor is

F = T/T0 (1 + (R_FB + r_b + r_e) / R_S) + 2 q I_B Z_b^2 / (4 k T0 R_S) + 2 q I_C Z_c^2 / (4 k T0 R_S)

with Z_b = (beta R_FB' - r_pi) / (beta + 1), Z_c = (r_pi + R_FB') / (beta + 1) and R_FB' = R_FB +
r_b, the form of eq. 3.16 with gamma = 1 and no load term. By hand it gives 32.08 (15.06 dB) and
.noise 32.27 (15.09 dB), each term within 2%; the rest is the model's parasitic base resistance.

The four frozen states are alike, so the estimate equals one state, and every source of the ON
path counts with gamma = 1, where eq. 3.16 scales R_FB by gamma, base shot noise by gamma^2 and the
load through R_L. No duty weight can turn one into the other. The five largest contributions to
the estimate at tt (P0 frozen, output v(ip, in) at 100 MHz, F = 239.5) are listed below, under
the devices' present names.

.. list-table::
   :header-rows: 1

   * - Device
     - Share
     - What it is
   * - xbba_i.xfeedback.xrinp
     - 11.9 %
     - 960 ohm input resistor of the I bba, from the ON collector
   * - xbba_i.xfeedback.xrinn
     - 10.9 %
     - 960 ohm input resistor of the I bba, from the OFF path P180
   * - xfeedback0.xr_feedback
     - 8.9 %
     - R_FB of the ON path
   * - xdac_i.xr_lift_p
     - 7.0 %
     - 66 kohm base-lift resistor of the I trim DAC's output pair
   * - xdac_i.xr_lift_n
     - 6.7 %
     - the same, other side

By block the bba gives 43.6 %, the trim DAC 30.1 %, the tail 9.7 %, R_FB 8.9 %, the quad device
4.5 % and R_BB 2.8 %. The model's noise factor (eq. 3.16 with the bba's input noise, the trim DAC
on its summing nodes) is 24.9 dB at tt on the first drawing (24.6 dB on the redrawn core), 1.1 dB
above the estimate. Both are led by the baseband.
Term by term they differ by more than 3 dB: the estimate counts R_FB 7 dB and base shot noise about
14 dB higher through gamma = 1, and it takes the tail's noise at 100 MHz in full, which the running
mixer converts only near the LO and its odd harmonics (there the 600 fF base capacitor holds it to
about the source's own noise); the model puts less signal on the bba input than the frozen path
(0.56 against 0.75 of the EMF), so its bba term is larger. A receiver that meets the 10 dB row
needs a baseband whose input resistance is the match itself and a trim DAC without the lift
resistors' noise, besides a smaller R_FB.


12. LO sweep
============

`make sweep` runs the whole receiver at tt on the extracted core with the tone 100 MHz above an LO
of 5 to 10 GHz, one run a frequency (benches/sweep, outside sign-off), with the trapezoidal rule at
1 ps as the RF benches. The table gives the sweep of revision 226f4e6; every point ran and none
failed. Each point took about 5 min of wall time, three at a time.

.. list-table::
   :header-rows: 1

   * - LO
     - Conversion gain
     - S11
   * - 5 GHz
     - 14.76 dB
     - -9.92 dB
   * - 6 GHz
     - 14.49 dB
     - -9.88 dB
   * - 7 GHz
     - 14.25 dB
     - -9.67 dB
   * - 8 GHz
     - 13.98 dB
     - -9.49 dB
   * - 9 GHz
     - 13.73 dB
     - -9.24 dB
   * - 10 GHz
     - 13.49 dB
     - -9.07 dB

The gain falls by 0.25 dB a GHz. No run has yet split that slope into its causes.
