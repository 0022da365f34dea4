lo8g: whole receiver at an 8 GHz LO, then with a -5 dBm blocker at 9 GHz
* ==========================================================================
* lo8g.sp
* Receiver at an 8 GHz LO, with a blocker
* ==========================================================================

.include ../circuits/receiver.sp

* stimulus
.param flo      = 8g
.param tone     = 6.325m     ; -40 dBm available from 50 ohm, peak EMF
.param clock    = 0.4472     ; 0 dBm differential from two 50 ohm halves, peak EMF per side
.param blocker  = 0
.param fblocker = 9g

vcc     vcc    0 {vdd}
vdl     vddl   0 {vddl}
vlohold lohold 0 0
vcalclk calclk 0 0
vrstn   rstn   0 0

vclkp   clkp_s 0 sin(0 {clock} {2*flo})
vclkn   clkn_s 0 sin(0 {-clock} {2*flo})
rclkp   clkp_s clkp 50
rclkn   clkn_s clkn 50

vtone   tone_s 0      sin(0 {tone} {flo+100meg})
vblock  rf_s   tone_s sin(0 {blocker} {fblocker})
rsource rf_s   rf_p   50
vprobe  rf_p   rf     0

xdut rf clkp clkn lohold ip in qp qn calclk rstn caldone vcc vddl 0 receiver

* loads
cl_ip   ip      0 0.5p
cl_in   in      0 0.5p
cl_qp   qp      0 0.5p
cl_qn   qn      0 0.5p
cl_done caldone 0 10f

.save v(ip) v(in) v(qp) v(qn) v(rf) v(vcc) v(vddl) i(vcc) i(vdl) i(vprobe)
* vce probes begin
* vce probes end

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1p 15n 0 1p
let irf   = i(vprobe)
let ivcc  = i(vcc)
let ivddl = i(vdl)
wrdata tone.dat ip in qp qn rf irf vcc ivcc vddl ivddl

* blocker run
alterparam blocker = 0.3557
reset
tran 1p 15n 0 1p
wrdata blocker.dat ip in qp qn
* vce probes begin (control)
* vce probes end
.endc

.end
