noise_check known_case: one frozen ON path, only R_S, R_FB and the quad device noisy
* ==========================================================================
* known_case.sp
* Frozen-switch noise of one path, against its known answer
* ==========================================================================

.include header.spice

* Bias of the P0 path in the noise bench at tt: the whole tail through the
* device, its collector at the bench's baseband level, its base lifted
* 0.35 V by a source in series with R_FB.
.param itail = 11.7m
.param vbb   = 2.36
.param lift  = 0.35
.param rload = 240

vsource rf_s 0 dc 0 ac 1
rsource rf_s rf 50
cblock  rf   emit 1

* path
xq      bb   base   emit 0 npn13G2 Nx=6
xrfb    bb   lifted 0 rppd w=1u l=3.62u
vlift   base lifted {lift}

* ideal bias and noiseless load
* The feed source carries the whole DC current, so the load carries none
* and the collector sits at vbb whatever rload is.
isink   emit 0  {itail}
ifeed   0    bb {itail}
rload   bb   level {rload} noisy=0
vlevel  level 0 {vbb}

.control
set num_threads=1

* operating point
op
let ic_a     = @q.xq.qnpn13g2[ic]
let ib_a     = @q.xq.qnpn13g2[ib]
let gm_s     = @q.xq.qnpn13g2[gm]
let gpi_s    = @q.xq.qnpn13g2[gpi]
let gx_s     = @q.xq.qnpn13g2[gx]
let rbx_ohm  = @xq:npn13g2_nx_vbic[rbx]
let re_ohm   = @xq:npn13g2_nx_vbic[re]
let flicker_coefficient = @xq:npn13g2_nx_vbic[kfn]
let flicker_current_exponent = @xq:npn13g2_nx_vbic[afn]
let flicker_frequency_exponent = @xq:npn13g2_nx_vbic[bfn]
let rfb_ohm  = (v(bb) - v(lifted)) / (-i(vlift))
print ic_a ib_a gm_s gpi_s gx_s rbx_ohm re_ohm rfb_ohm
print flicker_coefficient flicker_current_exponent flicker_frequency_exponent

* noise, contributions at the output
noise v(bb) vsource lin 1 100meg 100meg 1
let noise_frequency = frequency
let input_noise     = inoise_spectrum
let output_noise    = onoise_spectrum
let source_noise    = onoise_rsource
let feedback_noise  = onoise_n.xrfb.nr1
let device_noise    = onoise_q.xq.qnpn13g2
let base_shot_noise = onoise_q.xq.qnpn13g2_ib
let collector_shot_noise = onoise_q.xq.qnpn13g2_ic
let base_flicker_noise   = onoise_q.xq.qnpn13g2_1overfbe
let base_outer_noise     = onoise_q.xq.qnpn13g2_rb
let base_inner_noise     = onoise_q.xq.qnpn13g2_rbi
let emitter_noise        = onoise_q.xq.qnpn13g2_re
print noise_frequency input_noise output_noise source_noise feedback_noise device_noise
print base_shot_noise collector_shot_noise base_flicker_noise base_outer_noise base_inner_noise emitter_noise

* same path into a four times larger load
alterparam rload = 960
reset
noise v(bb) vsource lin 1 100meg 100meg
let input_noise_large_load = inoise_spectrum
print input_noise_large_load
.endc

.end
