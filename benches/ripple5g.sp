ripple5g: LO ripple at the comparator inputs with the LO running at 5 GHz, antenna idle
* ==========================================================================
* ripple5g.sp
* LO ripple reaching the comparators at a 5 GHz LO
* ==========================================================================

.include ../circuits/receiver.sp

* stimulus
.param flo   = 5g
.param clock = 0.4472        ; 0 dBm differential from two 50 ohm halves, peak EMF per side

vcc     vcc    0 {vdd}
vdl     vddl   0 {vddl}
vlohold lohold 0 0
vcalclk calclk 0 0
vrstn   rstn   0 0

vclkp   clkp_s 0 sin(0 {clock} {2*flo})
vclkn   clkn_s 0 sin(0 {-clock} {2*flo})
rclkp   clkp_s clkp 50
rclkn   clkn_s clkn 50

* antenna idle
rsource rf 0 50

xdut rf clkp clkn lohold ip in qp qn calclk rstn caldone vcc vddl 0 receiver

* KLU runs the whole receiver about half again as fast as the default solver
.option klu

* loads
cl_ip   ip      0 0.5p
cl_in   in      0 0.5p
cl_qp   qp      0 0.5p
cl_qn   qn      0 0.5p
cl_done caldone 0 10f

.save v(ip) v(in) v(qp) v(qn)
.save v(xdut.xcomp_i.filter_p) v(xdut.xcomp_i.filter_n) v(xdut.xcomp_q.filter_p) v(xdut.xcomp_q.filter_n)

.control
set num_threads=1
tran 1p 7n 0 1p

* The latch samples the filtered input at any phase of the LO, so half the
* peak-to-peak differential ripple in the last 2 ns is the error it can take.
let comp_i = v(xdut.xcomp_i.filter_p) - v(xdut.xcomp_i.filter_n)
let comp_q = v(xdut.xcomp_q.filter_p) - v(xdut.xcomp_q.filter_n)
let bba_i  = v(ip) - v(in)
let bba_q  = v(qp) - v(qn)
meas tran ripple_i pp comp_i from=5n to=7n
meas tran ripple_q pp comp_q from=5n to=7n
meas tran bba_ripple_i pp bba_i from=5n to=7n
meas tran bba_ripple_q pp bba_q from=5n to=7n
let pair = vector(2)
let pair[0] = ripple_i
let pair[1] = ripple_q
let ripple_mv = 500 * vecmax(pair)
let pair[0] = bba_ripple_i
let pair[1] = bba_ripple_q
let bba_ripple_mv = 500 * vecmax(pair)
print ripple_mv bba_ripple_mv
.endc

.end
