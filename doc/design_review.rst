.. ==========================================================================
.. design_review.rst
.. Review findings of the receiver plan and their cover
.. ==========================================================================

==================================
divqn design review findings
==================================

1. Scope
========

The plan was reviewed against the specification by working concrete cases through it at the worst
corner, with real loads. Each finding below states the failing case, its severity, the fix taken
into the design and the test or run that covers it. No limit of the specification was eased.

2. Findings on the plan
=======================

The findings DR1 to DR11 are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 28 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Cover
   * - DR1
     - A pair driven through an emitter follower has 2 V_BE across its OFF device (1.72 V at tt,
       1.86 V at -40 C), and the DAC switches see about 2 V.
     - Blocks the specification
     - Pairs returning to VCC take CML levels from collectors or are cascoded. The lo_buffer pair
       and the DAC outputs are cascoded with bases that track VCC. 1.3 V static budget.
     - vce_max and vce_max_blocker at every corner; V_CE tables in the design notes
   * - DR2
     - The AC-coupled clock cannot be held static. With CK equal to CKB both latches are half
       transparent and the divider rings, so a static-LO run needs picosecond steps for 0.4 us.
     - Blocks the specification
     - LOHOLD unbalances the lo_buffer input by at least 0.3 V after the coupling capacitors
       (0.33 to 0.45 V over the corners, held operating point of the lo_buffer block testbench).
     - cal bench, which prints lo_toggles (0 in every corner and seed) and takes 1.1 to 1.4 min of
       CPU a seed
   * - DR3
     - The static-LO offset is not the running offset. A code found with the LO static leaves 30 to
       90 mV once the LO runs.
     - Blocks the specification
     - The product calibrates with the clock running. The model adds the offset of an LO-running
       bench for each mismatch sample, and its SAR acts on the sum. DAC range plus or minus 200 mV.
     - offset_i and offset_q through model_mc with the untrimmed rows: -2.34 to 0.76 mV and -2.27
       to 0.45 mV at 3 sigma, untrimmed up to 97 mV (30 samples, tt)
   * - DR4
     - The symmetric schematic has no offset, so any DAC of the right polarity passes.
     - Costs a row
     - Three fixed mismatch seeds at every corner, with the untrimmed offset printed beside the
       residual.
     - calibration row (cal bench, samples = 3)
   * - DR5
     - The S11 budget left out the baseband reactance at +100 MHz, harmonic loss, overlap and the
       coupling capacitor. With 2 pF coupling and 300 fF at the port S11 is -6.2 dB.
     - Costs a row
     - Port shunt 150 fF with tail and wiring, coupling 5 pF or more, baseband pole 400 MHz or above.
     - s11 row at every corner on the extracted core, -9.29 dB at worst on the redrawn core (lo8g,
       slow_cold; -10.07 dB on the first drawing)
   * - DR6
     - The port shows 13 to 21 ohm at 9 GHz, so each baseband node carries 70 to 100 mV at 1 GHz under
       the -5 dBm blocker and an undegenerated bba compresses.
     - Costs a row
     - bba gain 12 dB, feedback pole 300 to 400 MHz, degenerated input pair with 200 mV
       differential compression at 1 GHz.
     - blocker_loss at every corner; lo8g prints the bba swing at 1 GHz
   * - DR7
     - Four RF runs at three corners, a whole-receiver run per model_mc sample and the faults came
       to about 265 CPU minutes against 240.
     - Blocks CI
     - 5 ns settle and one 10 ns window per RF run; model_mc on block runs; one short analog row.
     - CI wall time and each bench's CPU time in the README and the design notes
   * - DR8
     - C_LO is open at DC, so at any operating point all four quad devices conduct. RF gain is zero
       in .ac and .noise, and the bba sees about 30 ohm.
     - Minor for nf, hides bba_pm rows
     - The noise bench lifts one base with a source in series with its R_FB, once per phase.
       bba_loop reports the worse of the static-LO source and one path on.
     - nf (stretch), bba_pm_dm, bba_pm_cm
   * - DR9
     - The resistor-referenced 12 mA tail falls to about 9.4 mA at slow_cold, and a 0 dBm blocker
       then cuts the ON device off.
     - Minor
     - 12 mA kept for the binding row; the 0 dBm row stays a stretch figure.
     - blocker_loss at slow_cold, 0.44 dB on the redrawn core; blocker_0dbm on the model, 1.27 to
       1.47 dB (stretch, unmet)
   * - DR10
     - With one 10% instance per DAC bit the 30-sample 3 sigma residual has a median near 10 mV.
     - Costs a row
     - Weights from rppd degeneration of 0.4 V or more, or from unit cells.
     - offset_i and offset_q, with every code that the search tries measured on the sample's own
       DAC and bba: -2.34 to 0.76 mV and -2.27 to 0.45 mV at 3 sigma over 30 samples
   * - DR11
     - Four follower sinks swinging about 70 fF by 0.6 V in 10 ps need about 28 mA, not 20 mA.
     - Minor
     - Retimer budget 28 mA, total 228 mW.
     - power row at tt

3. Findings of the second review
================================

Three further cases were found by reading the plan. Each was checked with the shortest run that
shows it, where the part exists.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 28 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Cover
   * - DR12
     - With the LO running at 5 GHz the 25% tail windows leave about 66 mV of LO ripple at the bba
       output. The latch samples it at every strobe, and with CALCLK locked to the LO every strobe
       sees the same phase, so the search trims to the ripple instead of to zero.
     - Costs a row
     - A 40 MHz RC low-pass ahead of each comparator preamplifier, with the strobe 30 ns after each
       trial code. The model is to add the sampled ripple from a 5 GHz LO-running bench to its
       decisions.
     - cal_ripple row of the project (ripple5g, read as LO-harmonic content, see DR16), 0.08 to
       0.37 mV over the corners on the schematic core and 0.08 to 0.36 mV on the extracted core.
       The model's part is covered by model_mc (DR17).
   * - DR13
     - The LO-running offset bench of the plan holds only mixer and bba, so the window-width error
       from retimer mismatch (about 0.5 ps at 1 sigma, 170 mV at 3 sigma at the output) is missed
       and real parts can run out of DAC range.
     - Costs a row
     - The LO-running offset bench must hold lo_buffer, divider and retimer with mismatch. The DAC
       range is set from its result, and the model's SAR clips at that range.
     - offset10g holds lo_buffer, divider, the extracted core, the bbas and the comparators with
       mismatch; 30 seeds at tt give 97 mV at 3 sigma against the DAC's span of about +-200 mV,
       and model_mc's search stays inside the codes 79 to 167
   * - DR14
     - The trim holds only at the LO frequency used at reset. The window-width offset scales with
       the LO frequency, so codes found at 5 GHz leave about 29 mV at 10 GHz.
     - Minor, a usage rule
     - The port table and the datasheet state that RSTN must be pulsed, with the antenna port idle
       and the new clock settled, after every change of LO frequency.
     - README port table (read, no run needed)

4. Findings of the third review
===============================

The first cut was read as netlists and waveforms, and the plan for the drawn core, the model and
the logic was read against the specification. The findings DR15 to DR22 are listed in the table
below.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 28 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Cover
   * - DR15
     - Three of nine cal runs stopped ('timestep too small') near 10.2 ns on a weakly conducting
       lo_buffer device, when the first CALCLK edge tipped the held divider off the balance at
       which the operating point had left it.
     - Blocks the specification
     - LOHOLD also switches a preset path in the divider that sinks about one tail current from S,
       so the held slave latch has one state. The lo_buffer's hold bias rests on a diode, and every
       held lo_buffer device keeps a forward bias and at least 15 uA, save the pair's OFF device.
     - calibration at every corner and seed, 0.48 to 2.64 mV with no LO edge counted from t = 0
       (clean-clone run, extracted core); the SAR fault's catch
   * - DR16
     - ripple5g read the comparator filter's settling (time constant 4 ns) as ripple: 2.47 mV in
       the 5 to 7 ns window at fast_hot against 0.39 mV once settled.
     - Costs a row
     - The ripple is the LO-harmonic content over whole periods, fitted together with a cubic
       trend (benches/ripple.py, with tests of a known ripple on a known slope).
     - cal_ripple (ripple5g); 0.37 mV at fast_hot on the schematic core, 0.36 mV on the extracted
       core
   * - DR17
     - The model was to add the ripple at the comparator to each decision, but no LO-running bench
       held a comparator.
     - Costs a row
     - The comparators load the bba in offset10g, which prints the LO ripple at each filter node.
     - model_mc at 30 samples, which adds each sample's ripple to every decision at both signs
       and keeps the worse residual (offset_i, offset_q)
   * - DR18
     - The quad device's g_m at the operating point is a quarter of its g_m in its window, which
       puts the model's gain 0.54 dB low.
     - Costs a row
     - The model takes g_m and beta at the ON current.
     - model_gain at every corner: 0.12, 0.05 and 0.77 dB at tt, slow_cold and fast_hot on the
       redrawn core (0.66, 0.17 and 0.26 dB on the first drawing)
       (model bench, extracted core)
   * - DR19
     - The two-stage reset synchroniser moves CALDONE by two CALCLK cycles, past the cal bench's
       residual window.
     - Costs a row
     - The cal bench runs to about 520 ns and averages from 40 ns after CALDONE, every measure
       guarded.
     - calibration at every corner and seed: CALDONE 0.351 us after the release, residuals
       unchanged (2.64 mV at worst)
   * - DR20
     - A longer P wire moves one edge by about 0.07 ps per fF, so no drawable slip of it pulls
       core_irr under 30 dB.
     - Costs the layout fault
     - Sensitivity runs on the extracted core confirmed it (20 fF more on P0 gave 43.1 dB) and showed
       that one R_BB a third too long moves the I gain by only 0.05 dB, since the baseband node
       follows the sampled RF voltage. The planted slip is a swapped data pair of the P270 gate in
       the layout script, which DRC passes and core_irr and LVS fail.
     - layout fault of signoff/core.toml at every corner
   * - DR21
     - The CI budget summed to 264 CPU minutes, and the SAR fault reran nine cal transients.
     - Misses the 30 minute aim
     - RF runs at most 6 min of CPU each; offset10g about 8 ns; the SAR fault aims at the logic
       bench, which takes 4 s.
     - CPU time of each bench and the CI wall time, in the design notes and the README
   * - DR22
     - The frozen-switch noise estimate is 21.4 to 23.3 dB, led by the bba input resistors, the
       tail sink and the ON path's R_FB.
     - Minor (stretch row)
     - The model prints its noise factor term by term beside the estimate; a noise redesign is
       later work.
     - nf (stretch), 23.8 dB at tt on the mixer's schematic; the model's noise factor, 24.6 dB
       at tt on the redrawn core (24.9 dB on the first drawing), printed term by term; the method
       checked on a known case (design notes, section 11)

5. Findings on the built receiver
=================================

The drawn core was traced net by net through its GDS and extracted netlist, the model was checked
against the worked examples of the dissertation, and lo10g was run with mismatch on the extracted
core. The plan for the redrawn core, image rejection with mismatch, the low-noise receiver and the
drawn blocks was then read against the specification. The findings DR23 to DR32 are listed in the
table below with DR45 and DR46, which came from reading the datasheet against the specification's
supply and temperature ranges. DR23 to DR25 are covered by the redrawn core, DR26 to DR32 by later
steps of the plan, DR45 by the datasheet and DR46 by rows on a hot die. DR33 to DR44 belong to later
steps and are not listed yet.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 28 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Cover
   * - DR23
     - The 12 mA tail current enters the emitter star through two Via1 cuts, a 0.44 um Metal1 bar
       and two 0.4 um Metal2 lines, about 6 mA on each side. That is 7 to 15 times the kit's DC
       current density limits (1 mA/um on Metal1, 2 mA/um on Metal2, 0.4 mA a Via1 cut). No run
       sees it, because the extraction gives capacitance only.
     - Reliability of the drawn core
     - Every wire and via array of the redrawn core carries its DC current within the kit's limits
       at 85 C. layout/core.py prints the width or cut count of each high-current net beside its
       current and stops with an error on a net over its limit.
     - Current density table of layout/core.py (`make core-layout`), kept in the design notes,
       section 4.1. Closest to its limit: the tail's emitter plate, 7.45 mA on 4.0 um of Metal3
       against 8.0 mA; every gate branch keeps a tenth in hand. A test narrows the tail's
       collector stack on a copy of the script and sees the error.
   * - DR24
     - Single Via2, Via3 and Via4 cuts join the RF coupling capacitor to the star. With the 84 um
       Metal5 feed they add about 27 ohm in series with the 50 ohm port. Single cuts in each P
       stack and base put about 65 ohm in series with C_LO. The extraction takes no resistance, so
       s11, the gain and the noise read better than the silicon will.
     - Can cost s11, the gain rows and nf on silicon
     - Via arrays on the RF feed, the C_LO plates, the P stacks and the bases, so that no path adds
       more than 1 ohm. layout/core.py computes the series resistance of each path from its cut
       counts and wire lengths and prints it.
     - Series resistance table of layout/core.py, kept in the design notes, section 4.2. Largest
       path: 0.941 ohm, the RF port to the right-hand quad devices; C_LO to base 0.755 ohm and
       driver to C_LO 0.565 ohm. s11 and the gain rows run on the redrawn core in CI.
   * - DR25
     - In offset10g at 30 seeds the window widths spread with sigmas of 1.60 to 1.90 ps on the
       extracted core, against 0.45 to 1.08 ps for widths and rises on its schematic core. CK and
       CKB load 81 fF each, 43 fF of it between them at a 0.4 um gap. The clock tracks run beside
       the data tracks and pick up unequal charge (2.3 fF net from M and MB, 1.2 fF from S and SB).
       Each gate's clk leg is 64 um long and its clkb leg 75 um, the clock bars cross the tail
       (0.95 fF net onto its emitter), and the four quad devices are drawn in four orientations.
     - Costs image rejection with mismatch
     - CK and CKB are spaced apart or shielded, no clock track runs beside a data track, the clk
       and clkb legs are equal, nothing crosses the tail, and the quad devices share one
       orientation with mirrored wiring inside a symmetric ptap ring.
     - offset10g at 30 seeds on the redrawn core and on its schematic (`make offset10g`, `make
       offset10g-schematic`), design notes section 4.4. CK and CKB now load 36 fF each with
       5.7 fF between them. Edge sigmas 0.57 to 1.16 ps on the redrawn core against 0.45 to
       1.08 ps on its schematic, 1.19 times summed over the edges; the width of P270 reaches 1.33
       times and stands in signoff/pending.
   * - DR26
     - The model's windows tile the period, so an error in one crossing moves only the I and Q
       gains to first order and the model has no phase error. lo10g with mismatch shows 0.7 to
       2.3 degrees, carried by the LO chain's and the retimer's mismatch into the quad collector
       currents. At 30 fixed seeds, run for 35 ns and read from 25 ns, lo10g gave 25.6 to 54.4 dB
       (median 38.8 dB). Seed 12 settles at 4.4 degrees and 0.62 dB of gain imbalance (25.6 dB),
       and seven seeds are under 35 dB. The model's baseband skews come from a second set of paths
       whose mismatch draws are not those of the sample. irr_model (26.9 dB) therefore does not
       bound the receiver's image rejection, which falls under 30 dB at one seed of 30.
     - Costs a row
     - The model carries the admittance of each path from its own window harmonics and takes the
       skews from the receiver's own instances. A make target runs lo10g with mismatch at 30 seeds
       long enough to settle. For any seed under 30 dB the mismatch source is named and the
       matching improved.
     - Not yet run. The model against lo10g with mismatch, seed by seed at 30 seeds, in the design
       notes, and irr_model.
   * - DR27
     - A baseband input pair without degeneration, biased at the baseband node's DC
       (VCC - 0.95 V) with a gain-4 load, drops only 80 to 124 mV on its loads. Its V_CE is then
       1.80 V at slow_cold with 3.0 V and 1.60 V at fast_hot with 3.6 V.
     - Blocks the specification
     - The pair is cascoded, with a cascode base that tracks VCC.
     - Not yet run. vce_max at every corner and the V_CE table of the design notes.
   * - DR28
     - A shunt-feedback input with R_in = R_F / (1 + A) near 1 kohm sits beside the baseband
       node's 30 to 320 ohm, so the loop gain stays under R_s / R_in (0.03 to 0.3). The amplifier
       then runs open loop, its gain follows g_m R_L over temperature (-1.5 to +2.2 dB), and its
       pair takes the 140 to 200 mV differential residue of the -5 dBm blocker directly, 10 to
       18 dB of compression. bba_pm_dm would then measure nothing.
     - Blocks the specification
     - The input keeps a 1 dB compression point of at least 200 mV differential at 1 GHz, either
       as a virtual ground whose R_in is well under the node's resistance or as a degenerated
       pair. Its noise is charged to the budget.
     - Not yet run. blocker_loss at every corner, the 1 dB point of the bba block testbench,
       bba_pm_dm and bba_pm_cm.
   * - DR29
     - With R_FB cut to 150 ohm and R_BB left as it is, the terms of F are 6.7 for R_BB, 1.4 to
       1.8 for the quad, 1.9 for the bba and 0.6 for the tail, so F is 14.8 to 17.3 (11.7 to
       12.4 dB) on the frozen estimate. The source, R_BB and R_FB alone give 10.4 to 11.1 dB. The
       R_BB term comes from the OFF path's node and is set by its 3 mA across a 0.95 V drop.
     - Costs the stretch row nf
     - The budget is set term by term on the frozen estimate, with the R_BB term at most 3 through
       a quieter DC feed and R_FB at most 100 ohm. A row that this analysis and three recorded
       attempts show out of reach stays printed with its best figure.
     - Not yet run. nf at every corner with its terms printed beside the model's.
   * - DR30
     - A trim DAC filtered below 10 MHz has a time constant of at least 16 ns, so it reaches 72%
       of a step in the search's 20 ns settle cycle. The 64 LSB trial is 27 mV short at the
       strobe, and settling to half an LSB takes about 80 ns. model_mc uses static DAC levels and
       cannot show it.
     - Blocks the specification
     - The settle count is set in rtl/cal_sar.sv and its logic bench, with the CPU time of the cal
       transient budgeted, or the trim is injected after the gain, where it needs no noise filter.
     - Not yet run. calibration at every corner and seed, logic_bench and cal_time.
   * - DR31
     - The present 218.6 mW, with 10 to 14 mA more for the baseband and a 16 mA tail, comes to 265
       to 278 mW at tt against the 260 mW limit. Under the 0 dBm blocker at fast_hot a 16 mA tail
       also drives the Nx=6 quad devices past their ikf of 13.5 mA.
     - Blocks the specification
     - The design aims at 255 mW or less at tt, taking current from the retimer drivers where
       their load allows. blocker_0dbm is judged in the default mode together with the power row.
       A tail above ikf takes larger quad devices, whose OFF junctions count against the port's
       150 fF.
     - Not yet run. power, blocker_0dbm and s11.
   * - DR32
     - A 1.33 pF C_LO seen through R_FB adds 0.8 to 1.3 pF to each baseband node at 100 MHz,
       against 0.2 pF now. The baseband pole moves from 237 MHz to 170 to 195 MHz, which costs 0.3
       to 0.6 dB at the tone.
     - Costs gain margin
     - C_LO is counted as part of C_BB when the baseband pole is set.
     - Not yet run. gain_5g and gain_10g at every corner.
   * - DR45
     - Held with the clock running, xlo_buffer.xqfp reaches 1.511 V at slow_cold. A tt trim
       leaves 13.9 mV at -40 C. model_mc halves the comparator's 0.58 mV sigma.
     - Minor
     - Stated in the datasheet
     - Transistor runs, not a committed bench
   * - DR46
     - At ss, 85 C, 3.0 V lo10g gave 10.7 dB against 12 dB. The retimer tails followed VCC - V_BE,
       so the quad's base drive fell to 10 v_T.
     - Costs a row
     - Tails from a Delta V_BE shunt reference
     - The four rows on a hot die at 3.0 V
