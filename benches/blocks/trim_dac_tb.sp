* trim_dac block testbench
* ==========================================================================
* trim_dac_tb.sp
* Static transfer, compliance, V_CE and matching of trim_dac
* ==========================================================================

.include corner.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../../circuits/trim_dac.sp

* --------------------------------------------------------------------------
* Supplies and loads
* --------------------------------------------------------------------------

vsupply   vcc   0 {vdd}
vlogic    vddl  0 {vddl}

* summing nodes held at VCC - 1.0 V
voutp     outp  0 {vdd-1.0}
voutn     outn  0 {vdd-1.0}

* --------------------------------------------------------------------------
* Bit drivers
* --------------------------------------------------------------------------

* The swept source vcode holds the code. Between two integer codes each bit
* level ramps over the middle half of the step, so that the sweep follows a
* continuous path through the carries. Figures use the integer codes only.
.func bitof(count, weight) {floor(count/weight) - 2*floor(count/(2*weight))}
.func bitramp(count, weight) {bitof(floor(count), weight) + (bitof(floor(count) + 1, weight) - bitof(floor(count), weight))*min(max(2*(count - floor(count)) - 0.5, 0), 1)}

* The DC value serves the sweeps. The steps of the transient are the major
* carry and both full-scale swings, each held 30 ns as a SAR trial is.
vcode code 0 dc 0 pwl(0 127 10n 127 10.2n 128 40n 128 40.2n 0 70n 0 70.2n 255 100n 255)
bd7  d7 0 v = {vddl}*bitramp(v(code), 128)
bd6  d6 0 v = {vddl}*bitramp(v(code), 64)
bd5  d5 0 v = {vddl}*bitramp(v(code), 32)
bd4  d4 0 v = {vddl}*bitramp(v(code), 16)
bd3  d3 0 v = {vddl}*bitramp(v(code), 8)
bd2  d2 0 v = {vddl}*bitramp(v(code), 4)
bd1  d1 0 v = {vddl}*bitramp(v(code), 2)
bd0  d0 0 v = {vddl}*bitramp(v(code), 1)

xbuf7 b7 d7 vddl 0 sg13g2_buf_1
xbuf6 b6 d6 vddl 0 sg13g2_buf_1
xbuf5 b5 d5 vddl 0 sg13g2_buf_1
xbuf4 b4 d4 vddl 0 sg13g2_buf_1
xbuf3 b3 d3 vddl 0 sg13g2_buf_1
xbuf2 b2 d2 vddl 0 sg13g2_buf_1
xbuf1 b1 d1 vddl 0 sg13g2_buf_1
xbuf0 b0 d0 vddl 0 sg13g2_buf_1

* --------------------------------------------------------------------------
* Device under test
* --------------------------------------------------------------------------

xdac b7 b6 b5 b4 b3 b2 b1 b0 outp outn vcc vddl 0 trim_dac

.control
set num_threads=1
option reltol=1e-4 method=gear

setplot const
let out_level = 0
let ipos_full = 0
let ipos_up   = 0
let ipos_down = 0
let ineg_zero = 0
let ineg_up   = 0
let ineg_down = 0
let vce_high_v = 0
let supply_level = 0
let lsb_level = 1
let settle_error_lsb = 99

* --------------------------------------------------------------------------
* Transfer over every code, four points per code
* --------------------------------------------------------------------------

dc vcode 0 255 0.25
let fine_pos = -i(voutp)
let fine_neg = -i(voutn)
let fine_cc  = -i(vsupply)
let fine_dd  = -i(vlogic)
let ipos  = vector(256)
let ineg  = vector(256)
let icc   = vector(256)
let idd   = vector(256)
let codes = vector(256)
let index = 0
while index < 256
  let ipos[index] = fine_pos[4*index]
  let ineg[index] = fine_neg[4*index]
  let icc[index]  = fine_cc[4*index]
  let idd[index]  = fine_dd[4*index]
  let index = index + 1
end
let idiff = ipos - ineg
let isum  = ipos + ineg
let lsb   = (idiff[255] - idiff[0])/255
let step  = idiff[1,255] - idiff[0,254]
let dnl   = step/lsb - 1
let inl   = (idiff - idiff[0] - codes*lsb)/lsb
let idiff_code0_ua   = idiff[0]*1e6
let idiff_code127_ua = idiff[127]*1e6
let idiff_code128_ua = idiff[128]*1e6
let idiff_code255_ua = idiff[255]*1e6
let isum_ua          = mean(isum)*1e6
let isum_spread_ua   = (vecmax(isum) - vecmin(isum))*1e6
let lsb_ua           = lsb*1e6
let lsb_mv_at_4k     = lsb*4e3*1e3
let dnl_max_lsb      = vecmax(abs(dnl))
let dnl_carry_lsb    = dnl[127]
let dnl_carry64_lsb  = dnl[63]
let dnl_carry16_lsb  = dnl[15]
let inl_max_lsb      = vecmax(abs(inl))
let step_min_lsb     = vecmin(step)/lsb
let icc_ua           = vecmax(icc)*1e6
let ilogic_ua        = vecmax(abs(idd))*1e6
print idiff_code0_ua idiff_code127_ua idiff_code128_ua idiff_code255_ua
print isum_ua isum_spread_ua lsb_ua lsb_mv_at_4k
print dnl_max_lsb dnl_carry_lsb dnl_carry64_lsb dnl_carry16_lsb inl_max_lsb step_min_lsb
print icc_ua ilogic_ua

* --------------------------------------------------------------------------
* Static V_CE and least device current over every code
* --------------------------------------------------------------------------

define larger(first, second) (first gt second)*first + (first le second)*second
define smaller(first, second) (first lt second)*first + (first ge second)*second
let vce_max_v = larger(vecmax(v(outp) - v(xdac.emitter_p)), vecmax(v(outn) - v(xdac.emitter_n)))
let vce_min_v = smaller(vecmin(v(outp) - v(xdac.emitter_p)), vecmin(v(outn) - v(xdac.emitter_n)))
let vbc_max_v = larger(vecmax(v(xdac.base_p) - v(outp)), vecmax(v(xdac.base_n) - v(outn)))
let ipair_min_ua = smaller(vecmin(fine_pos), vecmin(fine_neg))*1e6
let base_p_v = v(xdac.base_p)[512]
let tail_v = v(xdac.tail)[512]
print vce_max_v vce_min_v vbc_max_v ipair_min_ua base_p_v tail_v
let const.out_level = v(outp)[0]
let const.supply_level = v(vcc)[0]
let const.lsb_level = lsb

* --------------------------------------------------------------------------
* Compliance, outputs moved together by 0.3 V
* --------------------------------------------------------------------------

setplot const
let out_high  = out_level + 0.3
let out_low   = out_level - 0.3
alter vcode dc = 255
op
let const.ipos_full = -i(voutp)
destroy $curplot
alter vcode dc = 0
op
let const.ineg_zero = -i(voutn)
destroy $curplot
alter voutp dc = $&out_high
alter voutn dc = $&out_high
op
let const.ineg_up = -i(voutn)
let const.vce_high_v = v(outn) - v(xdac.emitter_n)
destroy $curplot
alter vcode dc = 255
op
let const.ipos_up = -i(voutp)
let worst = v(outp) - v(xdac.emitter_p)
let const.vce_high_v = larger(const.vce_high_v, worst)
destroy $curplot
alter voutp dc = $&out_low
alter voutn dc = $&out_low
op
let const.ipos_down = -i(voutp)
destroy $curplot
alter vcode dc = 0
op
let const.ineg_down = -i(voutn)
destroy $curplot
setplot const
let compliance_p_up_na   = (ipos_up - ipos_full)*1e9
let compliance_p_down_na = (ipos_down - ipos_full)*1e9
let compliance_n_up_na   = (ineg_up - ineg_zero)*1e9
let compliance_n_down_na = (ineg_down - ineg_zero)*1e9
print compliance_p_up_na compliance_p_down_na compliance_n_up_na compliance_n_down_na
* pair V_CE with the outputs at VCC - 0.7 V, above the summing-node range
print vce_high_v

* --------------------------------------------------------------------------
* Settling, 20 ns after each step against its settled level
* --------------------------------------------------------------------------

alter voutp dc = $&out_level
alter voutn dc = $&out_level
tran 50p 100n
let idiff_t = i(voutn) - i(voutp)
meas tran carry_early  find idiff_t at=30.2n
meas tran carry_final  find idiff_t at=39.9n
meas tran zero_early   find idiff_t at=60.2n
meas tran zero_final   find idiff_t at=69.9n
meas tran full_early   find idiff_t at=90.2n
meas tran full_final   find idiff_t at=99.9n
let settle = vector(3)
let settle[0] = abs(carry_early - carry_final)
let settle[1] = abs(zero_early - zero_final)
let settle[2] = abs(full_early - full_final)
let const.settle_error_lsb = vecmax(settle)/const.lsb_level
destroy $curplot
setplot const
print settle_error_lsb

* --------------------------------------------------------------------------
* Major-carry DNL over fixed seeds
* --------------------------------------------------------------------------

* The seeds rebuild the bench on the kit's typical mismatch sections, so
* they run only with the typical supply. The kit's file names go through
* variables, since circbyline lowercases literal text.
set carry_count = 0
set carry_square = 0
set carry_worst = 0
if abs(supply_level - 3.3) < 1m
  setcs models  = "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models"
  setcs lib_mos = "cornerMOSlv.lib"
  setcs lib_hbt = "cornerHBT.lib"
  setcs lib_res = "cornerRES.lib"
  setcs lib_cap = "cornerCAP.lib"
  setcs cells   = "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
  setcs block   = "$inputdir/../../circuits/trim_dac.sp"
  foreach seed 1 2 3 4 5 6 7 8 9 10
    circbyline trim_dac carry seed $seed
    circbyline .option seed=$seed
    circbyline .lib $models/$lib_mos mos_tt_mismatch
    circbyline .lib $models/$lib_hbt hbt_typ_mismatch
    circbyline .lib $models/$lib_res res_typ_mismatch
    circbyline .lib $models/$lib_cap cap_typ
    circbyline .include $cells
    circbyline .include $block
    circbyline .temp 27
    circbyline vsupply vcc 0 3.3
    circbyline vlogic vddl 0 1.2
    circbyline voutp outp 0 2.3
    circbyline voutn outn 0 2.3
    circbyline vd7 d7 0 0
    circbyline vd6 d6 0 0
    circbyline vd5 d5 0 0
    circbyline vd4 d4 0 0
    circbyline vd3 d3 0 0
    circbyline vd2 d2 0 0
    circbyline vd1 d1 0 0
    circbyline vd0 d0 0 0
    circbyline xbuf7 b7 d7 vddl 0 sg13g2_buf_1
    circbyline xbuf6 b6 d6 vddl 0 sg13g2_buf_1
    circbyline xbuf5 b5 d5 vddl 0 sg13g2_buf_1
    circbyline xbuf4 b4 d4 vddl 0 sg13g2_buf_1
    circbyline xbuf3 b3 d3 vddl 0 sg13g2_buf_1
    circbyline xbuf2 b2 d2 vddl 0 sg13g2_buf_1
    circbyline xbuf1 b1 d1 vddl 0 sg13g2_buf_1
    circbyline xbuf0 b0 d0 vddl 0 sg13g2_buf_1
    circbyline xdac b7 b6 b5 b4 b3 b2 b1 b0 outp outn vcc vddl 0 trim_dac
    circbyline .options reltol=1e-4 method=gear
    circbyline .end
    let idiff_at = vector(4)
    let slot = 0
    foreach code 0 127 128 255
      let code_left = $code
      foreach bit 7 6 5 4 3 2 1 0
        let weight = 2^$bit
        let level = 1.2*(floor(code_left/weight) - 2*floor(code_left/(2*weight)))
        alter vd$bit dc = $&level
      end
      op
      let level = -i(voutp) + i(voutn)
      destroy
      let idiff_at[slot] = level
      let slot = slot + 1
    end
    let lsb = (idiff_at[3] - idiff_at[0])/255
    let carry_lsb = (idiff_at[2] - idiff_at[1])/lsb - 1
    let offset_lsb = idiff_at[2]/lsb
    echo "seed $seed dnl_carry_lsb = $&carry_lsb offset_lsb = $&offset_lsb"
    let total = $carry_count + 1
    set carry_count = "$&total"
    let total = $carry_square + carry_lsb*carry_lsb
    set carry_square = "$&total"
    let total = $carry_worst
    let total = (total + abs(carry_lsb) + abs(total - abs(carry_lsb)))/2
    set carry_worst = "$&total"
    remcirc
  end
  let dnl_carry_rms_lsb = sqrt($carry_square/$carry_count)
  echo "major-carry DNL from $carry_count seeds with the typical mismatch sections"
  echo "dnl_carry_rms_lsb = $&dnl_carry_rms_lsb"
  echo "dnl_carry_worst_lsb = $carry_worst"
end
.endc
.end
