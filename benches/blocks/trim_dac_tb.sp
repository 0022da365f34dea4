* trim_dac block testbench
* ==========================================================================
* trim_dac_tb.sp
* Static transfer, compliance and V_CE of trim_dac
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
* continuous path through the carries and seldom needs gmin stepping. Figures
* use the integer codes only.
.func bitof(count, weight) {floor(count/weight) - 2*floor(count/(2*weight))}
.func bitramp(count, weight) {bitof(floor(count), weight) + (bitof(floor(count) + 1, weight) - bitof(floor(count), weight))*min(max(2*(count - floor(count)) - 0.5, 0), 1)}

vcode code 0 0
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
let vce_cascode_high_v = 0

* full code sweep, eight points per code
dc vcode 0 255 0.125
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
  let ipos[index] = fine_pos[8*index]
  let ineg[index] = fine_neg[8*index]
  let icc[index]  = fine_cc[8*index]
  let idd[index]  = fine_dd[8*index]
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
let isum_spread_na   = (vecmax(isum) - vecmin(isum))*1e9
let lsb_ua           = lsb*1e6
let lsb_mv_at_4k     = lsb*4e3*1e3
let dnl_max_lsb      = vecmax(abs(dnl))
let dnl_carry_lsb    = dnl[127]
let dnl_carry64_lsb  = dnl[63]
let dnl_carry16_lsb  = dnl[15]
let inl_max_lsb      = vecmax(abs(inl))
let step_min_lsb     = vecmin(step)/lsb
let icc_ua           = vecmax(icc)*1e6
let ilogic_ua        = vecmax(idd)*1e6
let supply_total_ua  = icc_ua + isum_ua
print idiff_code0_ua idiff_code127_ua idiff_code128_ua idiff_code255_ua
print isum_ua isum_spread_na lsb_ua lsb_mv_at_4k
print dnl_max_lsb dnl_carry_lsb dnl_carry64_lsb dnl_carry16_lsb inl_max_lsb step_min_lsb
print icc_ua ilogic_ua supply_total_ua

* static V_CE over every code
define larger(first, second) (first gt second)*first + (first le second)*second
let vce_cascode_v = larger(vecmax(v(outp) - v(xdac.midp)), vecmax(v(outn) - v(xdac.midn)))
let vce_switch_v = 0
let vce_switch_v = larger(vce_switch_v, larger(vecmax(v(xdac.midp) - v(xdac.ep7)), vecmax(v(xdac.midn) - v(xdac.en7))))
let vce_switch_v = larger(vce_switch_v, larger(vecmax(v(xdac.midp) - v(xdac.ep6)), vecmax(v(xdac.midn) - v(xdac.en6))))
let vce_switch_v = larger(vce_switch_v, larger(vecmax(v(xdac.midp) - v(xdac.ep5)), vecmax(v(xdac.midn) - v(xdac.en5))))
let vce_switch_v = larger(vce_switch_v, larger(vecmax(v(xdac.midp) - v(xdac.ep4)), vecmax(v(xdac.midn) - v(xdac.en4))))
let vce_fine_v = vecmax(v(xdac.midn) - v(xdac.edump))
let vce_fine_v = larger(vce_fine_v, larger(vecmax(v(xdac.midp) - v(xdac.ep3)), vecmax(v(xdac.midn) - v(xdac.en3))))
let vce_fine_v = larger(vce_fine_v, larger(vecmax(v(xdac.midp) - v(xdac.ep2)), vecmax(v(xdac.midn) - v(xdac.en2))))
let vce_fine_v = larger(vce_fine_v, larger(vecmax(v(xdac.midp) - v(xdac.ep1)), vecmax(v(xdac.midn) - v(xdac.en1))))
let vce_fine_v = larger(vce_fine_v, larger(vecmax(v(xdac.midp) - v(xdac.ep0)), vecmax(v(xdac.midn) - v(xdac.en0))))
let vce_ref_v = vecmax(v(xdac.vbias) - v(xdac.eref))
let vce_keepalive_v = larger(vecmax(v(xdac.midp) - v(xdac.eref)), vecmax(v(xdac.midn) - v(xdac.eref)))
let vce_max_v = larger(larger(vce_cascode_v, vce_switch_v), larger(larger(vce_fine_v, vce_ref_v), vce_keepalive_v))
let vbc_cascode_v = larger(vecmax(v(xdac.vcasc) - v(outp)), vecmax(v(xdac.vcasc) - v(outn)))
let vbc_switch_v = larger(vecmax(v(xdac.vbias) - v(xdac.midp)), vecmax(v(xdac.vbias) - v(xdac.midn)))
let vds_switch_v = 0
let vds_switch_v = larger(vds_switch_v, larger(vecmax(v(xdac.ep7) - v(xdac.deg7)), vecmax(v(xdac.en7) - v(xdac.deg7))))
let vds_switch_v = larger(vds_switch_v, larger(vecmax(v(xdac.ep6) - v(xdac.deg6)), vecmax(v(xdac.en6) - v(xdac.deg6))))
let vds_switch_v = larger(vds_switch_v, larger(vecmax(v(xdac.ep5) - v(xdac.deg5)), vecmax(v(xdac.en5) - v(xdac.deg5))))
let vds_switch_v = larger(vds_switch_v, larger(vecmax(v(xdac.ep4) - v(xdac.deg4)), vecmax(v(xdac.en4) - v(xdac.deg4))))
let vds_switch_v = larger(vds_switch_v, larger(vecmax(v(xdac.ep3) - v(xdac.degf)), vecmax(v(xdac.en3) - v(xdac.degf))))
let vds_switch_v = larger(vds_switch_v, larger(vecmax(v(xdac.ep2) - v(xdac.degf)), vecmax(v(xdac.en2) - v(xdac.degf))))
let vds_switch_v = larger(vds_switch_v, larger(vecmax(v(xdac.ep1) - v(xdac.degf)), vecmax(v(xdac.en1) - v(xdac.degf))))
let vds_switch_v = larger(vds_switch_v, larger(vecmax(v(xdac.ep0) - v(xdac.degf)), vecmax(v(xdac.en0) - v(xdac.degf))))
let degeneration_v = vecmin(v(xdac.deg4))
print vce_cascode_v vce_switch_v vce_fine_v vce_ref_v vce_keepalive_v vce_max_v
print vbc_cascode_v vbc_switch_v vds_switch_v degeneration_v
let const.out_level = v(outp)[0]

* compliance, outputs moved together by 0.3 V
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
let const.vce_cascode_high_v = v(outn) - v(xdac.midn)
destroy $curplot
alter vcode dc = 255
op
let const.ipos_up = -i(voutp)
let worst = v(outp) - v(xdac.midp)
let const.vce_cascode_high_v = larger(const.vce_cascode_high_v, worst)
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
* cascode V_CE with the outputs at VCC - 0.7 V, above the summing-node range
print vce_cascode_high_v
.endc
.end
