model comparator_offset: input offsets of the I and Q comparators' preamplifiers
* ==========================================================================
* comparator_offset.sp
* Comparator preamplifiers balance against a DC input sweep
* ==========================================================================

.include @HEADER@
.include @NETLIST@

vcc     vcc    0 {vdd}
vdl     vddl   0 {vddl}
vclk    clk    0 0

* inputs about the bba output level, the difference swept; both
* comparators keep their names in the receiver, and so their own draws
vlevel  level  0 @VCM@
vdiff   inp    level 0
einn    inn    level inp level -1
xcomp_i inp inn clk out_i vcc vddl 0 comparator
xcomp_q inp inn clk out_q vcc vddl 0 comparator
cl_outi out_i  0 10f
cl_outq out_q  0 10f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc vdiff -0.03 0.03 0.05m
let balance_i = v(xcomp_i.second_p) - v(xcomp_i.second_n)
let balance_q = v(xcomp_q.second_p) - v(xcomp_q.second_n)
wrdata comparator.dat balance_i balance_q
.endc

.end
