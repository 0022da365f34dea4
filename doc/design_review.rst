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
       (0.33 to 0.50 V over the corners).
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
     - s11 row at every corner (schematic now, extracted core later)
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
     - blocker_loss at slow_cold, 0.39 dB; blocker_0dbm on the model, 1.29 to 1.58 dB (stretch,
       unmet)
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
     - cal_ripple row of the project (ripple5g, 0.08 to 0.37 mV over the corners once read as
       LO-harmonic content, see DR16); model part pending
   * - DR13
     - The LO-running offset bench of the plan holds only mixer and bba, so the window-width error
       from retimer mismatch (about 0.5 ps at 1 sigma, 170 mV at 3 sigma at the output) is missed
       and real parts can run out of DAC range.
     - Costs a row
     - The LO-running offset bench must hold lo_buffer, divider and retimer with mismatch. The DAC
       range is set from its result, and the model's SAR clips at that range.
     - offset10g holds lo_buffer, divider, the extracted core, the bbas and the comparators with
       mismatch; 30 seeds at tt give 97 mV at 3 sigma against the DAC's +-192 mV, and model_mc's
       search stays inside the codes 79 to 167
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
     - calibration at every corner and seed, 0.5 to 2.6 mV with no LO edge counted from t = 0
       (schematic runs); the SAR fault's catch
   * - DR16
     - ripple5g read the comparator filter's settling (time constant 4 ns) as ripple: 2.47 mV in
       the 5 to 7 ns window at fast_hot against 0.39 mV once settled.
     - Costs a row
     - The ripple is the LO-harmonic content over whole periods, fitted together with a cubic
       trend (benches/ripple.py, with tests of a known ripple on a known slope).
     - cal_ripple (ripple5g); 0.37 mV at fast_hot, schematic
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
     - model_gain at every corner: 0.66, 0.17 and 0.26 dB at tt, slow_cold and fast_hot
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
     - nf (stretch), 23.8 dB at tt on the mixer's schematic; the model's noise factor, 24.9 dB
       at tt, printed term by term; the method checked on a known case (design notes, section 11)
