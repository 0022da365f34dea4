model device: the quad device at the ON current
* ==========================================================================
* device.sp
* Quad device at the tail current, DC and AC
* ==========================================================================

.include @HEADER@

* the quad device as drawn, its collector at the running baseband level
vcol    c    0 @VCE@
vbase   b    0 0.9 ac 0
vemit   e    0 0 ac 0
xq      c b e 0 npn13G2 @DEVICE@

* the feedback resistor as drawn
vfb     f    0 1
xrfb    f    0 0 rppd @RFB@

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let r_fb = 1 / abs(i(vfb))
print r_fb
dc vbase 0.70 1.05 0.5m
let ic = -i(vcol)
let ib = -i(vbase)
wrdata device_dc.dat ic ib
.endc

.end
