model device_ac: transit frequency at the ON current and the OFF device's capacitance
* ==========================================================================
* device_ac.sp
* Quad device at its ON and OFF bias, AC
* ==========================================================================

.include @HEADER@

vcol    c    0 @VCE@
vbase   b    0 @VON@ ac 1
vemit   e    0 0 ac 0
xq      c b e 0 npn13G2 @DEVICE@

.control
set num_threads=1
ac lin 1 20g 20g
let h21 = i(vcol) / i(vbase)
let ft_hz = abs(h21) * 20e9
print ft_hz
alter vbase dc=@VOFF@
alter vbase acmag=0
alter vemit acmag=1
ac lin 1 @FRF@ @FRF@
let c_off = imag(-i(vemit)) / (2 * pi * @FRF@)
print c_off
.endc

.end
