lo10g: whole receiver at a 10 GHz LO
* ==========================================================================
* lo10g.sp
* Receiver at a 10 GHz LO
* ==========================================================================

.include ../circuits/receiver.sp

* stimulus
.param flo      = 10g
.param tone     = 6.325m     ; -40 dBm available from 50 ohm, peak EMF
.param clock    = 0.4472     ; 0 dBm differential from two 50 ohm halves, peak EMF per side

vcc     vcc    0 {vdd}
vdl     vddl   0 {vddl}
vlohold lohold 0 0
vcalclk calclk 0 0
vrstn   rstn   0 0

vclkp   clkp_s 0 sin(0 {clock} {2*flo})
vclkn   clkn_s 0 sin(0 {-clock} {2*flo})
rclkp   clkp_s clkp 50
rclkn   clkn_s clkn 50

vtone   rf_s   0      sin(0 {tone} {flo+100meg})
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
* vce probes begin (control)
* vce probes end
.endc

.end
