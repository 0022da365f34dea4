* ==========================================================================
* mixer.sp
* HBT four-path current-steering mixer core
* ==========================================================================

* One path. The base returns to its own collector through the feedback
* resistor, which stays outside this cell so that the noise bench can lift one
* base at a time.
.subckt mixer_path lo bb base emit vcc vss
xq     bb    base  emit  vss npn13G2 Nx=6        ; 12 mA peak in its window, below ikf
xclo   lo    base  cap_cmim w=11.5u l=11.5u      ; 200 fF against about 30 fF at the base
xrbb   vcc   bb    vss rppd w=2u l=2.2u          ; 320 ohm, 240 ohm with the bba's 1 kohm input
xcbb   vcc   bb    cap_cmim w=42u l=42u          ; 2.6 pF, pole near 260 MHz keeps the 1 GHz blocker residue off the bba
cw_b   base  vss   5f
cw_c   bb    vss   15f
.ends mixer_path

.subckt mixer_feedback bb base vss
xrfb   bb    base  vss rppd w=1u l=3.62u         ; 1 kohm, high-pass with C_LO near 700 MHz
.ends mixer_feedback

.subckt mixer_tail emit vcc vss
xrref  vcc   bref  vss rppd w=1u l=10u           ; reference about 0.5 mA
xqref  bref  bref  eref  vss npn13G2 Nx=1
xreref eref  vss   vss rppd w=1u l=6.6u          ; V_RE tracks VCC, so the sink keeps V_CE at fast_hot
xrbias bref  btail vss rppd w=1u l=10u           ; isolates the tail base from the reference
xcbias btail vss   cap_cmim w=20u l=20u          ; 600 fF, quiet tail base
xqtail emit  btail etail vss npn13G2 Nx=10       ; 12 mA tail, Nx 10 keeps it below ikf
xretail etail vss  vss rppd w=10u l=2.6u         ; 80 ohm, 1/24 of the reference degeneration
.ends mixer_tail

.subckt mixer_input rf emit vss
xcrf   rf    emit  cap_cmim w=56u l=56u          ; 5.2 pF, coupling pole far below 5 GHz
cw_rf  emit  vss   40f                           ; common-emitter star and pad route
.ends mixer_input

.subckt mixer rf p0 p90 p180 p270 bip bin bqp bqn vcc vss

* RF coupling
xinput   rf   emit vss mixer_input

* paths, P0 to I+, P90 to Q+, P180 to I-, P270 to Q-
xpath0   p0   bip base0 emit vcc vss mixer_path
xpath90  p90  bqp base1 emit vcc vss mixer_path
xpath180 p180 bin base2 emit vcc vss mixer_path
xpath270 p270 bqn base3 emit vcc vss mixer_path
xfb0     bip  base0 vss mixer_feedback
xfb90    bqp  base1 vss mixer_feedback
xfb180   bin  base2 vss mixer_feedback
xfb270   bqn  base3 vss mixer_feedback

* tail sink
xtail    emit vcc vss mixer_tail

.ends mixer
