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
gates. Two resistive-feedback baseband amplifiers give the I and Q outputs, and at reset a
successive-approximation search trims the offset of each output through a current DAC, from the
decision of a preamplified clocked comparator.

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
| LOHOLD | in | VDDL | high holds the LO static by unbalancing the lo_buffer input by 0.33 to 0.5 V; a MOS gate, no DC current |
| IP, IN, QP, QN | out | VCC | baseband outputs, each to drive 0.5 pF |
| CALCLK | in | VDDL | 50 MHz calibration clock |
| RSTN | in | VDDL | reset, active low; the offset search starts when it rises |
| CALDONE | out | VDDL | high once both searches have ended |
| VCC, VDDL, VSS | supply | | 3.0 to 3.6 V, 1.08 to 1.32 V, ground |

The trim found at reset holds only at the LO frequency that was running during the search, because
the offset from the LO window widths scales with the LO frequency. RSTN must therefore be pulsed,
with the antenna port idle and the new clock settled, after every change of LO frequency.

## 3 Results

The figures below come from the schematic (no layout is drawn yet). They are the worst over the
three corners from one `make test` run on a clean clone, whose report is
build/signoff/divqn/report.json and spec/table.md beside it. That run ended SIGNOFF OPEN, and the
rows not met stand in signoff/pending.

| Row | Limit | Worst figure | Where |
|---|---|---|---|
| gain_5g | at least 12 dB | 14.72 dB | lo5g, fast_hot |
| gain_10g | at least 12 dB | 13.53 dB | lo10g, slow_cold |
| blocker_loss | at most 1 dB | 0.35 dB | lo8g, fast_hot |
| s11 | at most -7 dB | -10.63 dB | lo8g, slow_cold |
| irr | at least 30 dB | 60.1 dB | lo10g, tt |
| power | at most 260 mW | 217.9 mW | lo10g, tt |
| vce_max | at most 1.5 V | 1.38 V | lo10g, slow_cold |
| vce_max_blocker | at most 1.5 V | 1.38 V | lo8g, slow_cold |
| function_tt, function | at most 10 deg | 0.17 deg | lo8g, slow_cold |
| calibration | at most 6 mV | 2.41 mV at tt; no value in 3 of 6 seeds at slow_cold and fast_hot | cal, three seeds, mismatch |
| bba_pm_dm | at least 45 deg | 81.1 deg | bba_loop, fast_hot |
| bba_pm_cm | at least 45 deg | 82.3 deg | bba_loop, fast_hot |
| nf (stretch) | at most 10 dB | 23.3 dB, an estimate | noise, fast_hot |
| cal_ripple (project row) | at most 1 mV | 2.47 mV | ripple5g, fast_hot |

The model, model_mc, logic and flow rows are not built yet. The calibration search ended 0.31 us
after the release of RSTN in every seed that ran.

## 4 Use

Two commands are provided.

| Command | What it does |
|---|---|
| `make` | builds the calibration logic and simulates the receiver at typical, printing the figures of lo8g, lo5g and lo10g |
| `make test` | the CI job: builds everything, runs the project's tests, runs `signoff run` on signoff/divqn.toml and prints signoff/pending |

`make block BLOCK=divider CORNER=slow_cold` runs one block testbench of benches/blocks at one corner.

The project needs ngspice 45 with the d_cosim model and Icarus Verilog (ivlng), the IHP SG13G2 kit
under $PDK_ROOT, Python 3 with numpy and pytest, and `signoff`, the sign-off command of this
workplace. Only SIGNOFF PASS, the last line of `signoff run`, is signed off. The whole `make test`
run took 1491 s (25 minutes) of wall time on 8 cores, and the CI log prints the figure of each run.

## 5 Files

The source tree is laid out as below.

| Path | Contents |
|---|---|
| circuits/ | one SPICE subcircuit per block, core.sp (retimer and mixer) and receiver.sp (the IP) |
| rtl/cal_sar.sv | offset search logic |
| benches/ | sign-off decks, tone.py (tone analysis of the RF decks), blocks/ (block testbenches) |
| tools/ | the V_CE probe generator of the RF decks and the corner files of the block testbenches |
| signoff/ | configuration, the locked limits and the pending list |
| tests/ | tests of the measurement code and the planted faults |
| doc/ | design notes and the design review table |
