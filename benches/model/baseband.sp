model baseband: one path's baseband load, feedback divider and bba gain
* ==========================================================================
* baseband.sp
* Baseband network of the model, AC
* ==========================================================================

.include @HEADER@
.include @NETLIST@
.include @ROOT@/circuits/mixer.sp

vcc     vcc    0 {vdd}

* At any operating point the quad conducts as four diodes and shunts the
* core's baseband nodes, so the run takes the paths from the mixer's
* schematic with each quad device's base tied to its emitter, off as for
* three quarters of every LO period.
xpath0   0 bip base0 base0 vcc 0 mixer_path
xpath180 0 bin base2 base2 vcc 0 mixer_path
xfb0     bip base0 0 mixer_feedback
xfb180   bin base2 0 mixer_feedback
xbba     bip bin ip in sip sin vcc 0 bba
cw_bip   bip  0 20f
cw_bin   bin  0 20f
cw_sip   sip  0 20f
cw_sin   sin  0 20f
cl_ip    ip   0 0.5p
cl_in    in   0 0.5p

* differential current into the pair, and a current into one base
ipair    bip  bin  dc 0 ac 1
ibase    0    base0 dc 0 ac 0

.control
set num_threads=1
op
print v(bip) v(base0)
ac lin 1 100meg 100meg
let z = (v(bin) - v(bip)) / 2
let a = (v(ip) - v(in)) / (v(bip) - v(bin))
let h = v(base0) / v(bip)
let z_bb_re = real(z)
let z_bb_im = imag(z)
let bba_re = real(a)
let bba_im = imag(a)
let fb_re = real(h)
let fb_im = imag(h)
print z_bb_re z_bb_im bba_re bba_im fb_re fb_im
ac lin 1 1g 1g
let z = (v(bin) - v(bip)) / 2
let h = v(base0) / v(bip)
let z_bb1g_re = real(z)
let z_bb1g_im = imag(z)
let fb1g_re = real(h)
let fb1g_im = imag(h)
print z_bb1g_re z_bb1g_im fb1g_re fb1g_im
alter ipair acmag=0
alter ibase acmag=1
ac lin 1 @FRF@ @FRF@
let zb = v(base0)
let z_base_re = real(zb)
let z_base_im = imag(zb)
print z_base_re z_base_im
.endc

.end
