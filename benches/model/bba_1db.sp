model bba_1db: the bba's compression at 1 GHz
* ==========================================================================
* bba_1db.sp
* bba single-tone compression at 1 GHz
* ==========================================================================

.include @HEADER@
.include @NETLIST@

vcc     vcc    0 {vdd}

* One bba a drive level, each fed differentially about the running baseband
* level, so that a single transient gives every point of the curve.
@STAGES@

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 2p 8n 0 2p
wrdata bba_1db.dat @OUTPUTS@
.endc

.end
