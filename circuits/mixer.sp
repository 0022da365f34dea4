* ==========================================================================
* mixer.sp
* HBT four-path current-steering mixer core
* ==========================================================================

* One path. The base returns to its own collector through the feedback
* resistor, which stays outside this cell so that the noise bench can lift one
* base at a time.
.subckt mixer_path lo baseband base emitter vcc vss
xq_switch      baseband base emitter vss npn13G2 Nx=6       ; 12 mA peak in its window, below ikf
xc_lo          lo       base     cap_cmim w=11.5u l=11.5u   ; 200 fF against about 30 fF at the base
xr_baseband    vcc      baseband vss rppd w=5u l=5.875u     ; 320 ohm, 240 ohm with the bba's 1 kohm input; 5 um holds the DC on one row of cuts
xc_baseband    vcc      baseband cap_cmim w=42u l=42u       ; 2.6 pF, pole near 260 MHz keeps the 1 GHz blocker residue off the bba
cw_base        base     vss      5f
cw_collector   baseband vss      15f
.ends mixer_path

.subckt mixer_feedback baseband base vss
xr_feedback    baseband base vss rppd w=1u l=3.62u          ; 1 kohm, high-pass with C_LO near 700 MHz
.ends mixer_feedback

* The sink is split in two halves, one on each side of the clock spine in the
* layout, joined at their emitters so that they act as one sink of 80 ohm.
.subckt mixer_tail emitter vcc vss
xr_reference          vcc               reference         vss rppd w=1u l=10u    ; reference about 0.5 mA
xq_reference          reference         reference         reference_emitter vss npn13G2 Nx=1
xr_reference_emitter  reference_emitter vss               vss rppd w=1u l=6.6u   ; V_RE tracks VCC, so the sink keeps V_CE at fast_hot
xr_bias               reference         tail_base         vss rppd w=1u l=10u    ; isolates the tail base from the reference
xc_bias               vss               tail_base         cap_cmim w=20u l=20u   ; 600 fF, quiet tail base
xq_tail_left          emitter           tail_base         tail_emitter vss npn13G2 Nx=5   ; 6 mA each, 12 mA in all below ikf
xr_tail_left          tail_emitter      vss               vss rppd w=10u l=5.465u          ; 149 ohm, twice the 1/24 of the reference degeneration; 10 um holds 24 cuts
xq_tail_right         emitter           tail_base         tail_emitter vss npn13G2 Nx=5
xr_tail_right         tail_emitter      vss               vss rppd w=10u l=5.465u
.ends mixer_tail

.subckt mixer_input rf emitter vss
xc_rf          emitter  rf       cap_cmim w=56u l=56u       ; 5.2 pF, coupling pole far below 5 GHz; its top plate faces the star
cw_star        emitter  vss      40f                        ; common-emitter star and pad route
.ends mixer_input

.subckt mixer rf p0 p90 p180 p270 bip bin bqp bqn vcc vss

* RF coupling
xinput         rf       emitter  vss mixer_input

* paths, P0 to I+, P90 to Q+, P180 to I-, P270 to Q-
xpath0         p0       bip      base0 emitter vcc vss mixer_path
xpath90        p90      bqp      base1 emitter vcc vss mixer_path
xpath180       p180     bin      base2 emitter vcc vss mixer_path
xpath270       p270     bqn      base3 emitter vcc vss mixer_path
xfeedback0     bip      base0    vss mixer_feedback
xfeedback90    bqp      base1    vss mixer_feedback
xfeedback180   bin      base2    vss mixer_feedback
xfeedback270   bqn      base3    vss mixer_feedback

* tail sink
xtail          emitter  vcc      vss mixer_tail

.ends mixer
