lo8g: whole receiver at an 8 GHz LO, then with a -5 dBm blocker at 9 GHz
* ==========================================================================
* lo8g.sp
* Receiver at an 8 GHz LO, with a blocker
* ==========================================================================

.include rf_bench.inc

.param flo      = 8g
.param blocker  = 0.3557     ; -5 dBm available, from 15 ns on
.param fblocker = 9g

vtone   tone_s 0      sin(0 {tone} {flo+100meg})
vblock  rf_s   tone_s sin(0 {blocker} {fblocker} 15n)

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
tran 1p 30n 0 1p
let irf   = i(vprobe)
let ivcc  = i(vcc)
let ivddl = i(vdl)
wrdata tone.dat ip in qp qn rf irf vcc ivcc vddl ivddl
.endc

.include vce_probes.inc

.end
