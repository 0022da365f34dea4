offset10g: running offset with mismatch, LO 10 GHz, antenna idle
* ==========================================================================
* offset10g.sp
* Running offset and skews with mismatch at 10 GHz
* ==========================================================================

.include ../circuits/lo_buffer.sp
.include ../circuits/divider.sp
.include ../circuits/core.sp
.include ../circuits/bba.sp
.include ../circuits/comparator.sp

* stimulus
.param flo   = 10g
.param clock = 0.4472        ; 0 dBm differential from two 50 ohm halves, peak EMF per side

vcc     vcc    0 {vdd}
vdl     vddl   0 {vddl}
vlohold lohold 0 0
vcalclk calclk 0 0

vclkp   clkp_s 0 sin(0 {clock} {2*flo})
vclkn   clkn_s 0 sin(0 {-clock} {2*flo})
rclkp   clkp_s clkp 50
rclkn   clkn_s clkn 50

* antenna idle
rsource rf     0 50

* LO chain, core, baseband and comparators as in the receiver
xlo_buffer clkp clkn lohold ck ckb vcc 0 lo_buffer
xdivider   ck ckb lohold m mb s sb vcc 0 divider
xcore      ck ckb m mb s sb rf bip bin bqp bqn vcc 0 core
xbba_i     bip bin ip in sip sin vcc 0 bba
xbba_q     bqp bqn qp qn sqp sqn vcc 0 bba
xcomp_i    ip in calclk comp_i vcc vddl 0 comparator
xcomp_q    qp qn calclk comp_q vcc vddl 0 comparator

* wires
cw_ck      ck   0 30f
cw_ckb     ckb  0 30f
cw_m       m    0 20f
cw_mb      mb   0 20f
cw_s       s    0 20f
cw_sb      sb   0 20f
cw_bip     bip  0 20f
cw_bin     bin  0 20f
cw_bqp     bqp  0 20f
cw_bqn     bqn  0 20f

* loads
cl_ip      ip   0 0.5p
cl_in      in   0 0.5p
cl_qp      qp   0 0.5p
cl_qn      qn   0 0.5p

* --------------------------------------------------------------------------
* Baseband network for the AC run
* --------------------------------------------------------------------------

* At any operating point the quad conducts as four diodes and shunts the
* core's own baseband nodes, so the AC run drives a second set of paths and
* amplifiers of the same sample. Each path's quad device has its base tied to
* its emitter and stays off, as three quarters of every LO period.
xbb_i0     0 acip acb0 acb0 vcc 0 mixer_path
xbb_i180   0 acin acb2 acb2 vcc 0 mixer_path
xbb_q90    0 acqp acb1 acb1 vcc 0 mixer_path
xbb_q270   0 acqn acb3 acb3 vcc 0 mixer_path
xfb_i0     acip acb0 0 mixer_feedback
xfb_i180   acin acb2 0 mixer_feedback
xfb_q90    acqp acb1 0 mixer_feedback
xfb_q270   acqn acb3 0 mixer_feedback
xbba_ac_i  acip acin acop acon acsip acsin vcc 0 bba
xbba_ac_q  acqp acqn acoqp acoqn acsqp acsqn vcc 0 bba
cl_acop    acop  0 0.5p
cl_acon    acon  0 0.5p
cl_acoqp   acoqp 0 0.5p
cl_acoqn   acoqn 0 0.5p

* test currents, zero in the transient
iac_i      acip acin dc 0 ac 0
iac_q      acqp acqn dc 0 ac 0

* KLU runs the LO chain about half again as fast as the default solver
.option klu

.save v(ip) v(in) v(qp) v(qn) v(bip) v(acop) v(acon) v(acoqp) v(acoqn)
.save v(xcomp_i.filter_p) v(xcomp_i.filter_n) v(xcomp_q.filter_p) v(xcomp_q.filter_n)
.save v(xcore.xmixer_base0) v(xcore.xmixer_base1) v(xcore.xmixer_base2) v(xcore.xmixer_base3)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1p 8.2n 0 1p
let filter_ip = v(xcomp_i.filter_p)
let filter_in = v(xcomp_i.filter_n)
let filter_qp = v(xcomp_q.filter_p)
let filter_qn = v(xcomp_q.filter_n)
let base0   = v(xcore.xmixer_base0)
let base90  = v(xcore.xmixer_base1)
let base180 = v(xcore.xmixer_base2)
let base270 = v(xcore.xmixer_base3)
wrdata offset.dat ip in qp qn bip filter_ip filter_in filter_qp filter_qn base0 base90 base180 base270

* baseband gain and phase at 100 MHz
alter iac_i acmag = 1
ac lin 1 100meg 100meg
let gain_i_ohm = mag(v(acop) - v(acon))
let phase_i_deg = 180 / pi * cph(v(acop) - v(acon))
alter iac_i acmag = 0
alter iac_q acmag = 1
ac lin 1 100meg 100meg
let gain_q_ohm = mag(v(acoqp) - v(acoqn))
let phase_q_deg = 180 / pi * cph(v(acoqp) - v(acoqn))

* the I run is the first ac plot
let gain_i_ohm = ac1.gain_i_ohm
let phase_i_deg = ac1.phase_i_deg
let bb_gain_ratio_db = 20 * log10(gain_q_ohm / gain_i_ohm)
let bb_phase_diff_deg = phase_q_deg - phase_i_deg
print gain_i_ohm phase_i_deg gain_q_ohm phase_q_deg bb_gain_ratio_db bb_phase_diff_deg
.endc

.end
