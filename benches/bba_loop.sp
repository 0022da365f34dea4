bba_loop
* ==========================================================================
* bba_loop.sp
* Differential and common-mode loop gain of bba
* ==========================================================================

.include ../circuits/bba.sp

* --------------------------------------------------------------------------
* Loop cell
* --------------------------------------------------------------------------
* Both loops are cut at the core outputs, between bba_core on one side and
* the feedback network, CMFB sense and load on the other. Each cell carries
* one unit injection, a series voltage (vdm, vcm) or a shunt current
* (idm, icm) on the core side of the cut.

.subckt loop_cell vcc rsrc=30 csrc=1a vtop=0 isrc=0 vdm=0 vcm=0 idm=0 icm=0

* mixer baseband nodes
rsrcp  inp    topp   {rsrc}
rsrcn  inn    topn   {rsrc}
csrcp  inp    vcc    {csrc}
csrcn  inn    vcc    {csrc}
vtopp  topp   0      {vtop}
vtopn  topn   0      {vtop}
isrcp  inp    0      {isrc}
isrcn  inn    0      {isrc}

* trim DAC at mid scale
idacp  sump   0      25u
idacn  sumn   0      25u
cdacp  sump   0      20f
cdacn  sumn   0      20f

* amplifier, cut at the core outputs
xcore  sump sumn ap an ctl vcc 0 bba_core
xcmfb  bp bn ctl vcc 0 bba_cmfb
xfb    inp inn sump sumn bp bn 0 bba_feedback

* comparator input and output wiring
cloadp bp     0      0.52p
cloadn bn     0      0.52p

* injection
vinjp  bp     ap     dc 0 ac {(vcm + vdm) / 2}
vinjn  bn     an     dc 0 ac {(vcm - vdm) / 2}
iinjp  0      ap     dc 0 ac {(icm + idm) / 2}
iinjn  0      an     dc 0 ac {(icm - idm) / 2}

.ends loop_cell

* --------------------------------------------------------------------------
* Source states
* --------------------------------------------------------------------------
* With the LO static, all four quad devices conduct as diodes and each
* input sees about 30 ohm to the mixer DC. With one path on, each input
* sees R_BB || C_BB to VCC, and the ON collector is a DC sink.

.param vmix  = {vdd - 0.75}
.param rbb   = 320
.param cbb   = 1.2p
.param ibb   = {0.75 / rbb}

vcc vcc 0 {vdd}

xsdv vcc loop_cell rsrc=30    vtop={vmix} vdm=1
xsdi vcc loop_cell rsrc=30    vtop={vmix} idm=1
xscv vcc loop_cell rsrc=30    vtop={vmix} vcm=1
xsci vcc loop_cell rsrc=30    vtop={vmix} icm=1
xpdv vcc loop_cell rsrc={rbb} csrc={cbb} vtop={vdd} isrc={ibb} vdm=1
xpdi vcc loop_cell rsrc={rbb} csrc={cbb} vtop={vdd} isrc={ibb} idm=1
xpcv vcc loop_cell rsrc={rbb} csrc={cbb} vtop={vdd} isrc={ibb} vcm=1
xpci vcc loop_cell rsrc={rbb} csrc={cbb} vtop={vdd} isrc={ibb} icm=1

.control
set num_threads=1
ac dec 40 1meg 100g

* --------------------------------------------------------------------------
* Loop gains
* --------------------------------------------------------------------------
* Middlebrook's two injections: Tv = -v(core side) / v(load side),
* Ti = -i(from core) / i(into load side), and 1/(1+T) = 1/(1+Tv) + 1/(1+Ti).

let tv_sd = -(v(xsdv.ap) - v(xsdv.an)) / (v(xsdv.bp) - v(xsdv.bn))
let ib_sd = -(i(v.xsdi.vinjp) - i(v.xsdi.vinjn))
let ti_sd = (1 - ib_sd) / ib_sd
let tv_sc = -(v(xscv.ap) + v(xscv.an)) / (v(xscv.bp) + v(xscv.bn))
let ib_sc = -(i(v.xsci.vinjp) + i(v.xsci.vinjn))
let ti_sc = (1 - ib_sc) / ib_sc
let tv_pd = -(v(xpdv.ap) - v(xpdv.an)) / (v(xpdv.bp) - v(xpdv.bn))
let ib_pd = -(i(v.xpdi.vinjp) - i(v.xpdi.vinjn))
let ti_pd = (1 - ib_pd) / ib_pd
let tv_pc = -(v(xpcv.ap) + v(xpcv.an)) / (v(xpcv.bp) + v(xpcv.bn))
let ib_pc = -(i(v.xpci.vinjp) + i(v.xpci.vinjn))
let ti_pc = (1 - ib_pc) / ib_pc

let t_sd = (tv_sd * ti_sd - 1) / (tv_sd + ti_sd + 2)
let t_sc = (tv_sc * ti_sc - 1) / (tv_sc + ti_sc + 2)
let t_pd = (tv_pd * ti_pd - 1) / (tv_pd + ti_pd + 2)
let t_pc = (tv_pc * ti_pc - 1) / (tv_pc + ti_pc + 2)

* --------------------------------------------------------------------------
* Phase margin
* --------------------------------------------------------------------------
* Every crossing of |T| = 1 counts, with the phase interpolated between
* sweep points, and the smallest margin of both source states is printed.
* A loop that never reaches unity gain prints -180, so that its row fails.

let npts = length(frequency)
let pm_dm_deg = 1000
let pm_cm_deg = 1000
let nloop = 0
foreach name t_sd t_pd t_sc t_pc
  let tmag = mag($name)
  let tph = 180 / pi * cph($name)
  let pm = 1000
  let k = 1
  while k < npts
    let m0 = tmag[k - 1]
    let m1 = tmag[k]
    if (m0 - 1) * (m1 - 1) <= 0
      if abs(m0 - m1) > 0
        let x = log10(m0) / (log10(m0) - log10(m1))
        let phx = tph[k - 1] + x * (tph[k] - tph[k - 1])
        let pmx = 180 + phx
        let pmx = pmx - 360 * floor((pmx + 180) / 360)
        if pmx < pm
          let pm = pmx
        end
      end
    end
    let k = k + 1
  end
  if pm > 999
    let pm = -180
  end
  if nloop < 2
    if pm < pm_dm_deg
      let pm_dm_deg = pm
    end
  else
    if pm < pm_cm_deg
      let pm_cm_deg = pm
    end
  end
  let nloop = nloop + 1
end

echo "pm_dm_deg = $&pm_dm_deg"
echo "pm_cm_deg = $&pm_cm_deg"
.endc

.end
