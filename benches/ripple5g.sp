ripple5g: LO ripple at the comparator inputs with the LO running at 5 GHz, antenna idle
* ==========================================================================
* ripple5g.sp
* LO ripple reaching the comparators at a 5 GHz LO
* ==========================================================================

.include rf_bench.inc

.param flo = 5g

* antenna idle
vidle   rf_s   0 0

.save v(xdut.xcomp_i.filter_p) v(xdut.xcomp_i.filter_n) v(xdut.xcomp_q.filter_p) v(xdut.xcomp_q.filter_n)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1p 7n 0 1p
let filter_ip = v(xdut.xcomp_i.filter_p)
let filter_in = v(xdut.xcomp_i.filter_n)
let filter_qp = v(xdut.xcomp_q.filter_p)
let filter_qn = v(xdut.xcomp_q.filter_n)
wrdata ripple.dat filter_ip filter_in filter_qp filter_qn ip in qp qn
.endc

.end
