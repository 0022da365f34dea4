<!-- ========================================================================
     README.md
     divqn receiver front end, overview and results
     ======================================================================== -->

# divqn

divqn is a 5 to 10 GHz quadrature mixer-first receiver front end for a direct-conversion radio
without SAW filters, on IHP SG13G2. The antenna drives the common emitter of four npn13G2 devices,
each switched on for a quarter of the LO period by a 25% pulse on its base, so the RF current is
steered into four baseband paths. Each collector feeds back to its own base through R_FB, and the LO
reaches the base through C_LO, so the baseband impedance is translated up to the RF port. The LO is
made on chip from a clock at twice its frequency by a buffer, an ECL divide-by-2 and four ECL AND
gates, whose current grows with absolute temperature, as v_T does, to hold the quad's drive on a
hot die. Two resistive-feedback baseband amplifiers give the I and Q outputs, and at reset a
successive-approximation search trims the offset of each output through a current DAC, from the
decision of a preamplified clocked comparator. The datasheet, doc/datasheet.rst, gives every row at
every corner and the main curves, and the design notes (doc/design_notes.rst) keep the records
behind it.

## 1 Block diagram

The blocks and their connections are shown below.

```
 CLKP/CLKN (2 fLO) --> lo_buffer --CK,CKB--+--> divider --M,MB,S,SB--+
 LOHOLD ------------------^                |                         v
                                           +-----------------> retimer: 4 AND gates --P0..P270--+
 RF (50 ohm) --------------------------------------------------> mixer: C_LO, R_FB, quad, BB <---+
                                                                 |BI+ BI-        |BQ+ BQ-
                                      trim_dac I --> bba I <-----+     bba Q <---+ <-- trim_dac Q
                                           ^          |IP IN            |QP QN          ^
                                           |     comparator I     comparator Q          |
                                           +---- cal_sar (SystemVerilog, VDDL, CALCLK) -+
```

## 2 Ports

The ports of circuits/receiver.sp are listed below.

| Port | Direction | Domain | Function |
|---|---|---|---|
| RF | in | VCC | antenna port, 50 ohm, AC-coupled through 5.2 pF |
| CLKP, CLKN | in | VCC | clock at 2 fLO (10 to 20 GHz), 100 ohm differential, AC-coupled |
| LOHOLD | in | VDDL | high holds the LO static. It unbalances the lo_buffer input by 0.33 to 0.45 V (held operating point of the lo_buffer block testbench) and presets the divider (S low). It is raised only while the clock at CLKP and CLKN is stopped, because with the clock running the retimer keeps pulsing and an lo_buffer input follower exceeds the 1.5 V V_CE limit at the slow corners. It drives MOS gates only and draws no DC current |
| IP, IN, QP, QN | out | VCC | baseband outputs, each to drive 0.5 pF |
| CALCLK | in | VDDL | 50 MHz calibration clock |
| RSTN | in | VDDL | reset, active low; the offset search starts when it rises |
| CALDONE | out | VDDL | high once both searches have ended |
| VCC, VDDL, VSS | supply | | 3.0 to 3.6 V, 1.08 to 1.32 V, ground |

The trim found at reset holds only at the LO frequency that was running during the search, because
the offset from the LO window widths scales with the LO frequency. It is also found at the supply
voltages and die temperature of the search and is not tracked. RSTN must therefore be pulsed again,
with the antenna port idle, after every change of VCC, VDDL or die temperature, and after every
change of LO frequency once the new clock has settled.

## 3 Results

The core (retimer and mixer) is drawn and extracted, and every RF row runs on the extracted core
with the other blocks as schematics. Every wire and via array that carries DC stays within the
kit's current limits, as far as the layout script's tables see, and no RF or LO path adds more than
1 ohm of series resistance (doc/design_notes.rst, section 4). The script also checks the shapes it
has written: every via cut lies inside both its metals by the kit's least enclosure, and the
TopMetal2 straps keep the kit's 5 um beside a line wider than 5 um, two rules that the kit's DRC
deck does not flag as `signoff run` applies it (datasheet, section 9). The retimer's gate tails
take their base from a Delta V_BE shunt reference, so the LO drive grows with absolute temperature
and the gain holds on a hot die at the lowest supplies. The RF benches integrate with the
trapezoidal rule at 1 ps, at which halving the step moves no RF figure by more than 0.011 dB. The
table below gives the worst figure over the corners of each row, from the clean-clone run of
`.ci/run` (`make test`) on revision 349d788, beside revision 1b6e2bb's, whose core had 90 TopVia1
cuts off Metal5 and its VSS straps 3 um nearer the VCC straps. Power is a typical-corner row, and
the rows ending in _hot and _cold_hv run each process at 85 C, 3.0 V and 1.08 V, or at -40 C,
3.6 V and 1.32 V.

| Row | Limit | 1b6e2bb, worst | 349d788, worst | Where (349d788) |
|---|---|---|---|---|
| gain_5g | at least 12 dB | 14.62 dB | 14.62 dB | lo5g, slow_cold |
| gain_10g | at least 12 dB | 13.13 dB | 13.14 dB | lo10g, slow_cold |
| gain_5g_hot | at least 12 dB | 14.59 dB | 14.59 dB | lo5g, ss at 85 C, 3.0 V |
| gain_10g_hot | at least 12 dB | 13.16 dB | 13.16 dB | lo10g, ss at 85 C, 3.0 V |
| blocker_loss | at most 1 dB | 0.35 dB | 0.35 dB | lo8g, slow_cold |
| blocker_loss_hot | at most 1 dB | 0.40 dB | 0.42 dB | lo8g, ff at 85 C, 3.0 V |
| s11 | at most -7 dB | -9.31 dB | -9.30 dB | lo8g, slow_cold |
| s11_hot | at most -7 dB | -9.24 dB | -9.22 dB | lo8g, ss at 85 C, 3.0 V |
| irr | at least 30 dB | 42.0 dB | 41.9 dB | lo10g, tt |
| power | at most 260 mW | 223.3 mW | 223.3 mW | lo10g, tt |
| vce_max | at most 1.5 V | 1.343 V | 1.343 V | lo10g, slow_cold, xlo_buffer.xqh2n |
| vce_max_blocker | at most 1.5 V | 1.343 V | 1.343 V | lo8g, slow_cold, xlo_buffer.xqh2n |
| vce_max_cold_hv | at most 1.5 V | 1.454 V | 1.454 V | lo10g, ss at -40 C, 3.6 V, xlo_buffer.xqh2n |
| function_tt, function | at most 10 deg | 0.15 deg, 0.68 deg | 0.19 deg, 0.61 deg | lo8g, tt and slow_cold |
| core_irr | at least 30 dB | 67.1 dB | 65.2 dB | core10g, slow_cold (signoff/core.toml) |
| calibration | at most 6 mV | 2.74 mV | 2.79 mV | cal, fast_hot, seed 2 of 3 |
| cal_ripple (project row) | at most 1 mV | 0.36 mV | 0.36 mV | ripple5g, fast_hot |
| bba_pm_dm, bba_pm_cm | at least 45 deg | 81.1, 82.3 deg | 81.1, 82.3 deg | bba_loop, fast_hot, holds no core |
| nf (stretch) | at most 10 dB | 22.6 to 24.7 dB, an estimate | 22.6 to 24.7 dB, an estimate | noise, fast_hot worst (23.8 dB at tt), mixer schematic |

The model's rows come from the model and model_mc benches, whose parameters and transistor
reference are simulated on the extracted core at the same corner, and the logic's rows from its
own benches (model at the three corners, model_mc at 30 samples at tt, logic and flow), from the
same two clean-clone runs. The model's transistor reference (chain8g) still integrates with gear
at 1 ps.

| Row | Limit | 1b6e2bb | 349d788 | Where (349d788) |
|---|---|---|---|---|
| model_gain | at most 1 dB | 0.99 dB (model 13.08 dB, transistors 14.08 dB) | 0.99 dB (model 13.08 dB, transistors 14.07 dB) | model, fast_hot; 0.08 and 0.00 dB at tt and slow_cold |
| irr_model | at least 25 dB | 30.6 dB, worst of 30 samples | 30.8 dB, worst of 30 samples | model_mc, tt, sample 12 |
| offset_i, offset_q | within 6 mV at 3 sigma | -2.58 to 0.99 mV, -2.28 to 0.57 mV | -2.55 to 0.93 mV, -2.40 to 1.00 mV | model_mc, tt |
| untrimmed_i, untrimmed_q (reported) |  | -89.2 to 98.5 mV, -88.8 to 89.4 mV at 3 sigma | -90.1 to 98.5 mV, -89.8 to 92.8 mV at 3 sigma | model_mc, tt |
| blocker_0dbm (stretch) | at most 1 dB | 1.26 to 1.47 dB | 1.26 to 1.47 dB | model |
| cal_time | at most 5 us | 0.36 us | 0.36 us | logic |
| logic_bench, logic_reset | no failure, no unknown output | 0, 0 | 0, 0 | logic |
| flow_routed | no violation | 0 | 0 | flow |
| slack_slow, slack_fast | at least 0 ns | 0.372 ns, 0.128 ns (hold) | 0.372 ns, 0.128 ns (hold) | flow |

On a hot die at 3.0 V the 10 GHz gain now holds 13.2 dB with slow devices, where the tails that
followed VCC - V_BE left 10.7 dB. The transistors gained about 0.2 dB at fast_hot from the larger
hot drive, which the model does not follow, so model_gain stands 0.01 dB inside its limit there. The calibration bench, with the clock stopped and LOHOLD high, ends 0.36 us after
the release of RSTN. The four planted faults each fail their row. The datasheet, doc/datasheet.rst, gives every
row at every corner; the open items are in signoff/pending, and the whole sign-off of both
configurations, `make test`, is what CI runs.

## 4 Use

Two commands are provided.

| Command | What it does |
|---|---|
| `make` | builds the calibration logic and the core's layout, and simulates the receiver at typical with lo8g, lo5g and lo10g side by side |
| `make test` | the CI job: builds everything, runs the project's tests, runs `signoff run` on signoff/divqn.toml and signoff/core.toml side by side and prints signoff/pending |

Longer records are make targets outside CI, and their results are kept in the design notes.

| Target | What it does |
|---|---|
| `make model` | the model bench at tt (parameters from transistor decks, model against transistors, blocker sweep) |
| `make model_mc` | model_mc at 30 mismatch samples at tt, with a table of the offsets before and after calibration |
| `make offset10g` | the running-offset bench at 30 mismatch samples at tt, with its statistics |
| `make offset10g-schematic` | the same 30 samples with the core's LVS schematic in place of its layout, for the window-edge spread |
| `make sweep` | conversion gain and S11 against LO frequency, 5 to 10 GHz, whole receiver at tt on the extracted core |
| `make datasheet` | the datasheet's results table from the last `signoff run`, then its curves |
| `make logic`, `make flow` | the logic bench in Icarus; the logic through the stock OpenROAD flow |
| `make block BLOCK=divider CORNER=slow_cold` | one block testbench of benches/blocks at one corner, also at the crossed corners of tools/block_corner.py |
| `make probes` | regenerates the V_CE probe include after a circuit changes |

The project needs ngspice 45 with the d_cosim model and Icarus Verilog (ivlng), the IHP SG13G2 kit
under $PDK_ROOT, KLayout with its Python module ($PYTHON_EXE), Magic and Netgen, OpenROAD, OpenSTA
and Yosys with the stock OpenROAD flow scripts at $FLOW_HOME, Python 3 with numpy, matplotlib,
docutils and pytest, and `signoff`, the sign-off command of this workplace. Only SIGNOFF PASS, the
last line of `signoff run`, is signed off. The whole `.ci/run` on a clean clone with an empty
environment and HOME took 1178 s of wall time on 8 cores (revision 349d788), with no other work on
the machine, and both signoff/divqn.toml and signoff/core.toml ended SIGNOFF PASS. Of that, the
project's 242 tests took 36 s, the receiver's rows 892 s and its three planted faults 246 s, with
the core's whole sign-off beside them (DRC 114 s, core_irr 188 s, its fault 149 s); the run used
132 CPU-min in all. signoff shares its jobs evenly among the faults, so the receiver's sign-off
runs with 16 jobs on the 8 cores, which gives the comparator fault's rerun of model_mc at 30
samples five jobs instead of two. The same rows and faults took 2777 s on revision 1b6e2bb (rows
2084 s, faults 621 s); no run here measured what else that machine was doing, so the 30-minute
aim is met by this run and not shown to hold on a loaded machine.

## 5 Files

The source tree is laid out as below.

| Path | Contents |
|---|---|
| circuits/ | one SPICE subcircuit per block, core.sp (retimer and mixer) and receiver.sp (the IP) |
| layout/core.py | the core's layout script (klayout.db); it writes build/core/core.gds, its tables of current density and series resistance (build/core/tables.txt) and the raw pictures that tools/core_pictures.py labels into doc/core_layout.png and doc/core_centre.png |
| rtl/cal_sar.sv | offset search logic with its RSTN synchroniser |
| model/ | the receiver model: windows, gain and impedance, quadrature, compression, offset search, noise |
| benches/ | sign-off decks, their shared stimulus (rf_bench.inc), tone level (tone_level.inc, generated by tone.py --level) and generated V_CE probes (vce_probes.inc), the post scripts tone.py, ripple.py, offset.py and core10g.py, the command benches model_bench.py, model_mc.py and logic.py (with logic_tb.sv), the model's decks (model/), the LO sweep (sweep/), offset10g on the core's schematic (offset10g_schematic/), the noise method's known case (noise_check/) and blocks/ (block testbenches) |
| flow/ | the logic's stock OpenROAD flow: configuration, constraints, hooks and flow.py |
| tools/ | the V_CE probe generator, the corner files of the block testbenches, the mismatch statistics, the datasheet's table and curves, the labelled layout pictures, and the error class for a missing or garbled input (bad_input.py) |
| signoff/ | configuration, the locked limits and the pending list |
| tests/ | tests of the measurement code, the model, the logic bench and the flow's report readers, and the planted faults |
| doc/ | datasheet, design notes and the design review table |
