* ==========================================================================
* rf_bench.inc
* Supplies, clock, antenna source and loads of the RF benches
* ==========================================================================

.include ../circuits/receiver.sp

* stimulus levels
.include tone_level.inc
.param clock = 0.4472        ; 0 dBm differential from two 50 ohm halves, peak EMF per side

* supplies and idle logic
vcc     vcc    0 {vdd}
vdl     vddl   0 {vddl}
vlohold lohold 0 0
vcalclk calclk 0 0
vrstn   rstn   0 0

* clock at twice the LO
vclkp   clkp_s 0 sin(0 {clock} {2*flo})
vclkn   clkn_s 0 sin(0 {-clock} {2*flo})
rclkp   clkp_s clkp 50
rclkn   clkn_s clkn 50

* antenna, driven at rf_s by each bench
rsource rf_s   rf_p   50
vprobe  rf_p   rf     0

xdut rf clkp clkn lohold ip in qp qn calclk rstn caldone vcc vddl 0 receiver

* KLU runs the whole receiver about half again as fast as the default solver
.option klu

* loads
cl_ip   ip      0 0.5p
cl_in   in      0 0.5p
cl_qp   qp      0 0.5p
cl_qn   qn      0 0.5p
cl_done caldone 0 10f

.save v(ip) v(in) v(qp) v(qn) v(rf) v(vcc) v(vddl) i(vcc) i(vdl) i(vprobe)
