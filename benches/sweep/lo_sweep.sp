lo_sweep: whole receiver at one LO frequency of the datasheet sweep
* ==========================================================================
* lo_sweep.sp
* Receiver at one LO frequency of the sweep
* ==========================================================================

.include ../rf_bench.inc

.param flo = 8g

vtone   rf_s    0 sin(0 {tone} {flo+100meg})

* The LO frequency travels with the waveforms, so that each point of the
* sweep is analysed at the frequency it was simulated at.
vflo    flo_ghz 0 {flo*1e-9}
.save v(flo_ghz)

* integrated and held to ground as lo5g, lo8g and lo10g are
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
wrdata tone.dat ip in qp qn rf irf vcc ivcc vddl ivddl flo_ghz
.endc

.end
