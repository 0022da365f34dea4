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

The figures below come from the schematic (no layout is drawn yet), in single `signoff sim` runs at
tt made while designing. The whole set at all three corners comes from `make test`, whose report is
build/signoff/divqn/report.json, and rows not met stand in signoff/pending.

| Row | Limit | Figure at tt | Run |
|---|---|---|---|
| gain_10g | at least 12 dB | 13.6 dB | lo10g, tt, schematic |
| irr | at least 30 dB | 67.3 dB | lo10g, tt, schematic |
| power | at most 260 mW | 217.9 mW | lo10g, tt, schematic |
| vce_max | at most 1.5 V | 1.28 V | lo10g, tt, schematic |
| calibration | at most 6 mV | 0.51 to 1.42 mV over three seeds | cal, tt, schematic, mismatch |
| bba_pm_dm | at least 45 deg | 81.8 deg | bba_loop, tt, schematic |
| bba_pm_cm | at least 45 deg | 83.0 deg | bba_loop, tt, schematic |
| nf (stretch) | at most 10 dB | 22.5 dB, an estimate | noise, tt, schematic |
| cal_ripple (own row) | at most 1 mV | 1.6 mV | ripple5g, tt, schematic |

A first check of the RF path alone (lo_buffer, divider, core and both bba, without DAC, comparator
and logic) gave 13.8 to 15.1 dB of gain and -10.7 to -12.6 dB of S11 over the three corners and LO
frequencies, and 0.3 dB of loss under the -5 dBm blocker at tt.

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
run took about 30 minutes of wall time on 8 cores; the CI log prints the measured figure.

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
