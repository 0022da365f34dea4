bba_tb
* ==========================================================================
* bba_tb.sp
* Block test of the baseband amplifier
* ==========================================================================

.include corner.spice
.include ../../circuits/bba.sp

* --------------------------------------------------------------------------
* Test cell
* --------------------------------------------------------------------------
* Each cell is one bba driven from 30 ohm at the mixer DC, as with the LO
* static, by a differential sine of vpk per side. The trim DAC sits at mid
* scale and each output carries 0.5 pF with its wiring.

.param vmix = {vdd - 0.75}

.subckt drive_cell vcc vpk=0
vsp    srcp   0      dc {vmix} ac 0.5      sin({vmix} {vpk}  1g)
vsn    srcn   0      dc {vmix} ac 0.5 180  sin({vmix} {-vpk} 1g)
rsp    srcp   inp    30
rsn    srcn   inn    30
idacp  sump   0      25u
idacn  sumn   0      25u
cdacp  sump   0      20f
cdacn  sumn   0      20f
xbba   inp inn outp outn sump sumn vcc 0 bba
cloadp outp   0      0.52p
cloadn outn   0      0.52p
.ends drive_cell

* --------------------------------------------------------------------------
* Mixer node in the one-path-on state
* --------------------------------------------------------------------------
* R_BB || C_BB to VCC with the ON collector as a DC sink sets each node to
* the mixer DC without the bba. The shift of that node is the bba's doing.

.param rbb = 320
.param ibb = {0.75 / rbb}

.subckt mixer_cell vcc rail
rbbp   rail   inp    {rbb}
rbbn   rail   inn    {rbb}
cbbp   rail   inp    1.2p
cbbn   rail   inn    1.2p
ibbp   inp    0      {ibb}
ibbn   inn    0      {ibb}
idacp  sump   0      25u
idacn  sumn   0      25u
xbba   inp inn outp outn sump sumn vcc 0 bba
cloadp outp   0      0.52p
cloadn outn   0      0.52p
.ends mixer_cell

vcc  vcc  0 {vdd}
vccm vccm 0 {vdd}
vbb  vbb  0 {vdd}

xmix vccm vbb mixer_cell
x0   vcc  drive_cell vpk=0.005
x1   vcc  drive_cell vpk=0.05
x2   vcc  drive_cell vpk=0.075
x3   vcc  drive_cell vpk=0.1
x4   vcc  drive_cell vpk=0.125
x5   vcc  drive_cell vpk=0.15
x6   vcc  drive_cell vpk=0.2
x7   vcc  drive_cell vpk=0.25

.control
set num_threads=1

* --------------------------------------------------------------------------
* Operating point
* --------------------------------------------------------------------------

op
let idd_ma = -1000 * i(vccm)
let vout_cm_v = (v(xmix.outp) + v(xmix.outn)) / 2
let shift_p = v(xmix.inp) - (v(vccm) - 0.75)
let shift_n = v(xmix.inn) - (v(vccm) - 0.75)
let dc_shift_mv = 1000 * shift_p
if abs(shift_n) > abs(shift_p)
  let dc_shift_mv = 1000 * shift_n
end

* every HBT class, collector minus emitter
* Parallel input devices and the two diodes share their nodes.
let vce = vector(11)
let vce[0]  = v(xmix.xbba.xcore.nd)
let vce[1]  = v(xmix.xbba.xcore.c1a) - v(xmix.xbba.xcore.e1a)
let vce[2]  = v(xmix.xbba.xcore.c1b) - v(xmix.xbba.xcore.e1b)
let vce[3]  = v(xmix.xbba.xcore.tail1) - v(xmix.xbba.xcore.es1)
let vce[4]  = v(xmix.outn) - v(xmix.xbba.xcore.tail2)
let vce[5]  = v(xmix.outp) - v(xmix.xbba.xcore.tail2)
let vce[6]  = v(xmix.xbba.xcore.tail2) - v(xmix.xbba.xcore.et)
let vce[7]  = v(xmix.xbba.xcmfb.ctlb) - v(xmix.xbba.xcmfb.ee)
let vce[8]  = v(xmix.xbba.ctl) - v(xmix.xbba.xcmfb.ee)
let vce[9]  = v(xmix.xbba.ctl) - v(xmix.xbba.xcmfb.ed)
let vce[10] = v(xmix.xbba.xcmfb.ctlb) - v(xmix.xbba.xcmfb.edb)
let vce_max_v = maximum(vce)
echo "idd_ma = $&idd_ma"
echo "vout_cm_v = $&vout_cm_v"
echo "vce_max_v = $&vce_max_v"
echo "dc_shift_mv = $&dc_shift_mv"

* --------------------------------------------------------------------------
* Gain and bandwidth
* --------------------------------------------------------------------------

ac dec 50 1meg 10g
let gain = (v(x0.outp) - v(x0.outn)) / (v(x0.inp) - v(x0.inn))
let gmag = mag(gain)
let npts = length(frequency)
let fr = real(frequency)
let k = 0
let gain_db = 0
let f3db_mhz = -1
while k < npts - 1
  if fr[k] <= 100e6
    if fr[k + 1] > 100e6
      let x = (log10(100e6) - log10(fr[k])) / (log10(fr[k + 1]) - log10(fr[k]))
      let gain_db = db(gmag[k]) + x * (db(gmag[k + 1]) - db(gmag[k]))
    end
  end
  if f3db_mhz < 0
    if gmag[k + 1] < gmag[0] / sqrt(2)
      let x = (db(gmag[k]) - db(gmag[0]) + 3.0103) / (db(gmag[k]) - db(gmag[k + 1]))
      let f3db_mhz = 1e-6 * 10^(log10(fr[k]) + x * (log10(fr[k + 1]) - log10(fr[k])))
    end
  end
  let k = k + 1
end
echo "gain_db = $&gain_db"
echo "f3db_mhz = $&f3db_mhz"

* --------------------------------------------------------------------------
* Compression at 1 GHz
* --------------------------------------------------------------------------
* The fundamental of each cell's differential input and output is taken
* over five cycles after 7 ns of settling. The 1 dB point is interpolated
* between drive levels, so it is an estimate from a swept transient.

tran 1p 12n 7n 2p
linearize
let tt = time - time[0]
let sn = sin(2 * pi * 1e9 * tt)
let cs = cos(2 * pi * 1e9 * tt)
let amp_in = vector(8)
let amp_out = vector(8)
let vi = v(x0.inp) - v(x0.inn)
let vo = v(x0.outp) - v(x0.outn)
let amp_in[0] = 2 * sqrt(mean(vi * sn)^2 + mean(vi * cs)^2)
let amp_out[0] = 2 * sqrt(mean(vo * sn)^2 + mean(vo * cs)^2)
let vi = v(x1.inp) - v(x1.inn)
let vo = v(x1.outp) - v(x1.outn)
let amp_in[1] = 2 * sqrt(mean(vi * sn)^2 + mean(vi * cs)^2)
let amp_out[1] = 2 * sqrt(mean(vo * sn)^2 + mean(vo * cs)^2)
let vi = v(x2.inp) - v(x2.inn)
let vo = v(x2.outp) - v(x2.outn)
let amp_in[2] = 2 * sqrt(mean(vi * sn)^2 + mean(vi * cs)^2)
let amp_out[2] = 2 * sqrt(mean(vo * sn)^2 + mean(vo * cs)^2)
let vi = v(x3.inp) - v(x3.inn)
let vo = v(x3.outp) - v(x3.outn)
let amp_in[3] = 2 * sqrt(mean(vi * sn)^2 + mean(vi * cs)^2)
let amp_out[3] = 2 * sqrt(mean(vo * sn)^2 + mean(vo * cs)^2)
let vi = v(x4.inp) - v(x4.inn)
let vo = v(x4.outp) - v(x4.outn)
let amp_in[4] = 2 * sqrt(mean(vi * sn)^2 + mean(vi * cs)^2)
let amp_out[4] = 2 * sqrt(mean(vo * sn)^2 + mean(vo * cs)^2)
let vi = v(x5.inp) - v(x5.inn)
let vo = v(x5.outp) - v(x5.outn)
let amp_in[5] = 2 * sqrt(mean(vi * sn)^2 + mean(vi * cs)^2)
let amp_out[5] = 2 * sqrt(mean(vo * sn)^2 + mean(vo * cs)^2)
let vi = v(x6.inp) - v(x6.inn)
let vo = v(x6.outp) - v(x6.outn)
let amp_in[6] = 2 * sqrt(mean(vi * sn)^2 + mean(vi * cs)^2)
let amp_out[6] = 2 * sqrt(mean(vo * sn)^2 + mean(vo * cs)^2)
let vi = v(x7.inp) - v(x7.inn)
let vo = v(x7.outp) - v(x7.outn)
let amp_in[7] = 2 * sqrt(mean(vi * sn)^2 + mean(vi * cs)^2)
let amp_out[7] = 2 * sqrt(mean(vo * sn)^2 + mean(vo * cs)^2)
let comp_db = db(amp_out / amp_in) - db(amp_out[0] / amp_in[0])
let icp1db_mv = -1
let k = 1
while k < 8
  if icp1db_mv < 0
    if comp_db[k] <= -1
      let x = (-1 - comp_db[k - 1]) / (comp_db[k] - comp_db[k - 1])
      let icp1db_mv = 1000 * (amp_in[k - 1] + x * (amp_in[k] - amp_in[k - 1]))
    end
  end
  let k = k + 1
end
if icp1db_mv < 0
  echo "note: no 1 dB compression up to the largest drive"
  let icp1db_mv = 1000 * amp_in[7]
end

echo "icp1db_mv = $&icp1db_mv"
.endc

.end
