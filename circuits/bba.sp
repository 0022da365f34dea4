* ==========================================================================
* bba.sp
* Fully differential baseband amplifier, gain 4
* ==========================================================================

* The amplifier is built from three subcircuits so that the loop benches can
* cut both loops at the core outputs with the same devices.

* --------------------------------------------------------------------------
* Core: degenerated input pair, output pair with Miller compensation
* --------------------------------------------------------------------------

.subckt bba_core sump sumn outp outn ctl vcc vss

* tail bias
* The divider sits on a diode, so the sink emitter follows about a third
* of VCC - V_BE. That keeps the input-pair sink inside 0.5 to 1.3 V of V_CE
* while the input common mode moves with VCC from 2.25 V to 2.85 V.
xrb1     vcc    nb     vss rppd w=0.5u l=64.35u         ; 33k, 50 uA divider
xrb2     nb     nd     vss rppd w=0.5u l=33.02u         ; 17k, tap at 0.34 of VCC - V_BE
xqbd     nd     nd     vss    vss npn13G2 Nx=1          ; V_BE reference at 50 uA

* input pair
xq1a1    c1a    sump   e1a    vss npn13G2 Nx=1          ; 0.2 mA each, two instances average the area draw
xq1a2    c1a    sump   e1a    vss npn13G2 Nx=1          ; 0.2 mA
xq1b1    c1b    sumn   e1b    vss npn13G2 Nx=1          ; 0.2 mA
xq1b2    c1b    sumn   e1b    vss npn13G2 Nx=1          ; 0.2 mA
xre1a    e1a    tail1  vss rppd w=4u l=2.05u            ; 150 ohm, linear range for the 1 GHz blocker residue
xre1b    e1b    tail1  vss rppd w=4u l=2.05u            ; 150 ohm
xrl1a    vcc    c1a    vss rppd w=1u l=6.54u            ; 1.75k, 0.7 V drop sets the output pair base
xrl1b    vcc    c1b    vss rppd w=1u l=6.54u            ; 1.75k
xqs1     tail1  nb     es1    vss npn13G2 Nx=1          ; 0.8 mA sink
xrs1     es1    vss    vss rppd w=2u l=6.99u            ; 935 ohm, 0.75 V degeneration

* output pair
* Outputs come straight from the collectors, so the output common mode can
* sit at the mixer DC and little DC current flows in the feedback resistors.
xq2a     outn   c1a    tail2  vss npn13G2 Nx=4          ; 1 mA each, Nx=4 keeps gm up (Nx=1 is near its knee)
xq2b     outp   c1b    tail2  vss npn13G2 Nx=4          ; 1 mA
xrl2a    vcc    outn   vss rppd w=4u l=11.36u           ; 750 ohm, 0.75 V drop at 1 mA
xrl2b    vcc    outp   vss rppd w=4u l=11.36u           ; 750 ohm
xcca     outn   c1a        cap_cmim w=8.12u l=8.12u     ; 100 fF Miller, loop crossover near 3 GHz
xccb     outp   c1b        cap_cmim w=8.12u l=8.12u     ; 100 fF
xqt      tail2  ctl    et     vss npn13G2 Nx=2          ; 2 mA sink, set by the CMFB
xrt      et     vss    vss rppd w=4u l=6.71u            ; 450 ohm, 0.9 V degeneration

* wire
cw_c1a   c1a    vss 3f
cw_c1b   c1b    vss 3f
cw_tail1 tail1  vss 3f
cw_tail2 tail2  vss 3f
cw_nb    nb     vss 2f
cw_outp  outp   vss 20f
cw_outn  outn   vss 20f

.ends bba_core

* --------------------------------------------------------------------------
* Common-mode feedback
* --------------------------------------------------------------------------

.subckt bba_cmfb outp outn ctl vcc vss

* output common-mode sense
* The divider scales the output common mode by 0.647, so the error pair
* has tail headroom at 3.0 V. The capacitors across the upper resistors
* cancel the pole of the sense node.
xrsp     outp   cms    vss rppd w=0.5u l=38.89u         ; 20k, light output load
xrsn     outn   cms    vss rppd w=0.5u l=38.89u         ; 20k
xrsg     cms    vss    vss rppd w=0.5u l=35.62u         ; 18.33k, ratio 0.647
xcsp     outp   cms        cap_cmim w=6.29u l=6.29u     ; 60 fF, sense feedforward
xcsn     outn   cms        cap_cmim w=6.29u l=6.29u     ; 60 fF

* reference, half of VCC
* Output common mode settles at 0.773 VCC, within 0.1 V of the mixer DC
* from 3.0 V to 3.6 V.
xrr1     vcc    ref    vss rppd w=0.5u l=58.47u         ; 30k
xrr2     ref    vss    vss rppd w=0.5u l=58.47u         ; 30k

* error pair
xqe1     ctlb   cms    ee     vss npn13G2 Nx=2          ; 0.2 mA
xqe2     ctl    ref    ee     vss npn13G2 Nx=2          ; 0.2 mA
xree     ee     vss    vss rppd w=1u l=7.90u            ; 2.1k, 0.4 mA tail

* loads
* Each collector feeds a resistor and degenerated diode near 1.75 V. The
* ctl side mirrors into the output-pair sink at a ratio of about 40, so a
* rising output common mode raises the tail current.
xrtop    vcc    ctl    vss rppd w=1u l=23.40u           ; 6.08k
xqd      ctl    ctl    ed     vss npn13G2 Nx=1          ; 50 uA diode
xrd      ed     vss    vss rppd w=0.5u l=38.50u         ; 19.8k, 44 times the sink degeneration
xrtopb   vcc    ctlb   vss rppd w=1u l=23.40u           ; 6.08k, matches the ctl side
xqdb     ctlb   ctlb   edb    vss npn13G2 Nx=1          ; 50 uA, keeps xqe1 V_CE near xqe2
xrdb     edb    vss    vss rppd w=0.5u l=38.50u         ; 19.8k

* wire
cw_cms   cms    vss 3f
cw_ref   ref    vss 2f
cw_ee    ee     vss 2f
cw_ctl   ctl    vss 5f
cw_ctlb  ctlb   vss 2f

.ends bba_cmfb

* --------------------------------------------------------------------------
* Feedback network
* --------------------------------------------------------------------------

* Each input drives the summing node of the opposite output, since the
* core inverts, so V(outp) - V(outn) = +4 (V(inp) - V(inn)). R_F runs from
* each output to its own summing node, and current sunk from sump raises
* outp by I * R_F.

.subckt bba_feedback inp inn sump sumn outp outn vss

xrinp    inp    sumn   vss rppd w=2u l=7.18u            ; 960 ohm, about 1k to the mixer and gain 4 with loop gain 24
xrinn    inn    sump   vss rppd w=2u l=7.18u            ; 960 ohm
xrfp     outp   sump   vss rppd w=2u l=30.78u           ; R_F 4k
xrfn     outn   sumn   vss rppd w=2u l=30.78u           ; R_F 4k
xcfp     outp   sump       cap_cmim w=7.70u l=7.70u     ; 90 fF, closed-loop corner 345 MHz
xcfn     outn   sumn       cap_cmim w=7.70u l=7.70u     ; 90 fF

* wire
cw_inp   inp    vss 20f
cw_inn   inn    vss 20f
cw_sump  sump   vss 20f
cw_sumn  sumn   vss 20f

.ends bba_feedback

* --------------------------------------------------------------------------
* Amplifier
* --------------------------------------------------------------------------

.subckt bba inp inn outp outn sump sumn vcc vss
xcore     sump sumn outp outn ctl vcc vss bba_core
xcmfb     outp outn ctl vcc vss bba_cmfb
xfeedback inp inn sump sumn outp outn vss bba_feedback
.ends bba
