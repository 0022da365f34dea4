lo5g: whole receiver at a 5 GHz LO
* ==========================================================================
* lo5g.sp
* Receiver at a 5 GHz LO
* ==========================================================================

.include rf_bench.inc

.param flo = 5g

vtone   rf_s   0      sin(0 {tone} {flo+100meg})

* The trapezoidal rule at 1 ps has converged on the tone (halving the step
* moves a figure by 0.011 dB at most), where gear at 1 ps reads the gain low.
* One pS from every node to ground lets the whole receiver's operating point
* converge, which without it failed at ff, 85 C and 3.0 V.
.control
set num_threads=1
option method=trap
option rshunt=1e12
set wr_singlescale
set wr_vecnames
tran 1p 15n 0 1p
let irf   = i(vprobe)
let ivcc  = i(vcc)
let ivddl = i(vdl)
wrdata tone.dat ip in qp qn rf irf vcc ivcc vddl ivddl
.endc

.include vce_probes.inc

.end
