comparator_tb
* ==========================================================================
* comparator_tb.sp
* Comparator block test with offset seeds
* ==========================================================================

.include corner.spice
.include ../../circuits/comparator.sp

.param common_drop = 1.0
.param step        = 2m

.options reltol=1e-4 method=gear noinit

* --------------------------------------------------------------------------
* Supplies
* --------------------------------------------------------------------------

vdut_vcc    vcc          0            {vdd}
vdut_vddl   vddl         0            {vddl}

* --------------------------------------------------------------------------
* CALCLK through 50 ohm, falling edges at 10.1 ns and every 20 ns after
* --------------------------------------------------------------------------

vclock      clock_source 0            pulse({vddl} 0 10n 200p 200p 9.8n 20n)
rclock      clock_source clk          50

* --------------------------------------------------------------------------
* Inputs at the common mode, +step, then -step after 51 ns, +step after 91 ns
* --------------------------------------------------------------------------

* Each step lands just after a falling edge, so the next strobe, 19 ns
* later, sees the input settled through the 4 ns input filter and the
* output must change at that strobe.
vinput_p    inp          0            pwl(0 {vdd - common_drop + step/2} 51n {vdd - common_drop + step/2}
+                                         51.2n {vdd - common_drop - step/2} 91n {vdd - common_drop - step/2}
+                                         91.2n {vdd - common_drop + step/2})
vinput_n    inn          0            pwl(0 {vdd - common_drop - step/2} 51n {vdd - common_drop - step/2}
+                                         51.2n {vdd - common_drop + step/2} 91n {vdd - common_drop + step/2}
+                                         91.2n {vdd - common_drop - step/2})

* --------------------------------------------------------------------------
* Device under test
* --------------------------------------------------------------------------

xdut        inp inn clk out vcc vddl 0  comparator

cload_out   out          0            10f

.control
set num_threads=1
save v(clk) v(out) v(vcc) v(vddl) v(inp) v(inn) i(vdut_vcc) i(vdut_vddl)
+ v(xdut.tail_first) v(xdut.pair_p) v(xdut.pair_n) v(xdut.first_p) v(xdut.first_n)
+ v(xdut.tail_second) v(xdut.second_p) v(xdut.second_n)
+ v(xdut.latch_p) v(xdut.latch_n) v(xdut.clock_bar) v(xdut.sense_tail)
+ v(xdut.sense_p) v(xdut.sense_n) v(xdut.decide_p) v(xdut.decide_n)
+ v(xdut.set) v(xdut.clear) v(xdut.hold) v(xdut.hold_bar) v(xdut.hold_middle) v(xdut.hold_bar_middle)

* --------------------------------------------------------------------------
* Decisions over the input common mode, VCC - 0.7 V to VCC - 1.4 V
* --------------------------------------------------------------------------

* The run at VCC - 1.0 V comes last, so its vectors give the supply
* figures. Decisions, delay and V_CE are the worst over the three runs,
* kept in variables since each run makes a new plot.
set decision_ok = 1
set delay_worst = 0
set vce_input_worst = 0
set vce_cascode_worst = 0
set vce_second_worst = 0
set vce_peak_worst = 0
set mos_worst = 0

foreach drop 0.7 1.4 1.0
  alterparam common_drop = $drop
  reset
  tran 20p 131n

  let half = v(vddl)[0] / 2

* guards, in case a measure fails
  let out_plus = -1
  let out_minus = -1
  let out_plus_again = -1
  let clock_fall = 0
  let out_fall = 1
  let clock_rise = 0
  let out_rise = 1

  meas tran out_plus       find v(out) at=69.9n
  meas tran out_minus      find v(out) at=89.9n
  meas tran out_plus_again find v(out) at=129.9n
  meas tran clock_fall     when v(clk)=$&half fall=1 td=69n
  meas tran out_fall       when v(out)=$&half fall=1 td=69n
  meas tran clock_rise     when v(clk)=$&half fall=1 td=109n
  meas tran out_rise       when v(out)=$&half rise=1 td=109n

  let ok = 1
  if out_plus < half | out_plus_again < half | out_minus > half | out_minus < 0
    let ok = 0
    set decision_ok = 0
  end
  let delay_fall_ns = 1e9 * (out_fall - clock_fall)
  let delay_rise_ns = 1e9 * (out_rise - clock_rise)
  let delay_ns = (delay_fall_ns + delay_rise_ns + abs(delay_fall_ns - delay_rise_ns)) / 2
  if delay_fall_ns < 0 | delay_rise_ns < 0
    let delay_ns = 99
  end

* ------------------------------------------------------------------------
* V_CE by device class, max(a, b) = (a + b + |a - b|) / 2
* ------------------------------------------------------------------------

  let a = v(xdut.pair_p) - v(xdut.tail_first)
  let b = v(xdut.pair_n) - v(xdut.tail_first)
  let vce_input = (a + b + abs(a - b)) / 2
  let a = v(xdut.first_n) - v(xdut.pair_p)
  let b = v(xdut.first_p) - v(xdut.pair_n)
  let vce_cascode = (a + b + abs(a - b)) / 2
  let a = v(xdut.second_n) - v(xdut.tail_second)
  let b = v(xdut.second_p) - v(xdut.tail_second)
  let vce_second = (a + b + abs(a - b)) / 2
  let a = (vce_input + vce_cascode + abs(vce_input - vce_cascode)) / 2
  let vce_all = (a + vce_second + abs(a - vce_second)) / 2

  let vce_input_static_v   = vce_input[0]
  let vce_cascode_static_v = vce_cascode[0]
  let vce_second_static_v  = vce_second[0]
  let vce_peak_v           = vecmax(vce_all)

* ------------------------------------------------------------------------
* MOS terminal bound, highest minus lowest node on any MOS
* ------------------------------------------------------------------------

* Every MOS terminal is one of these nodes, vddl or vss, so the spread of
* the set bounds the voltage across any terminal pair.
  let top = v(vddl)
  let bottom = 0 * v(vddl)
  foreach node clk xdut.clock_bar xdut.latch_p xdut.latch_n xdut.sense_tail xdut.sense_p xdut.sense_n xdut.decide_p xdut.decide_n xdut.set xdut.clear xdut.hold xdut.hold_bar xdut.hold_middle xdut.hold_bar_middle out
    let top = (top + v($node) + abs(top - v($node))) / 2
    let bottom = (bottom + v($node) - abs(bottom - v($node))) / 2
  end
  let mos_bound_v = vecmax(top - bottom)

  let input_common_v = v(vcc)[0] - $drop
  echo "input common mode VCC - $drop V"
  print input_common_v ok out_plus out_minus out_plus_again delay_fall_ns delay_rise_ns
  print vce_input_static_v vce_cascode_static_v vce_second_static_v vce_peak_v mos_bound_v

* worst cases into variables
  let worst = $delay_worst
  let worst = (worst + delay_ns + abs(worst - delay_ns)) / 2
  set delay_worst = "$&worst"
  let worst = $vce_input_worst
  let worst = (worst + vce_input_static_v + abs(worst - vce_input_static_v)) / 2
  set vce_input_worst = "$&worst"
  let worst = $vce_cascode_worst
  let worst = (worst + vce_cascode_static_v + abs(worst - vce_cascode_static_v)) / 2
  set vce_cascode_worst = "$&worst"
  let worst = $vce_second_worst
  let worst = (worst + vce_second_static_v + abs(worst - vce_second_static_v)) / 2
  set vce_second_worst = "$&worst"
  let worst = $vce_peak_worst
  let worst = (worst + vce_peak_v + abs(worst - vce_peak_v)) / 2
  set vce_peak_worst = "$&worst"
  let worst = $mos_worst
  let worst = (worst + mos_bound_v + abs(worst - mos_bound_v)) / 2
  set mos_worst = "$&worst"
end

* --------------------------------------------------------------------------
* Figures, levels and supply currents at VCC - 1.0 V
* --------------------------------------------------------------------------

let out_high_v = out_plus_again
let out_low_v = out_minus
meas tran icc_average avg i(vdut_vcc) from=110.1n to=130.1n
meas tran iddl_average avg i(vdut_vddl) from=110.1n to=130.1n
let icc_ma = -1000 * icc_average
let iddl_ma = -1000 * iddl_average
let input_step = v(inp)[0] - v(inn)[0]
let first_gain = (v(xdut.first_p)[0] - v(xdut.first_n)[0]) / input_step
let latch_gain = (v(xdut.latch_p)[0] - v(xdut.latch_n)[0]) / input_step

echo "figures from the runs at VCC - 0.7, 1.4 and 1.0 V input common mode"
echo "decision_ok = $decision_ok"
echo "delay_ns = $delay_worst"
echo "vce_input_static_v = $vce_input_worst"
echo "vce_cascode_static_v = $vce_cascode_worst"
echo "vce_second_static_v = $vce_second_worst"
echo "vce_peak_v = $vce_peak_worst"
echo "mos_terminal_v = $mos_worst"
print out_high_v out_low_v icc_ma iddl_ma first_gain latch_gain

* --------------------------------------------------------------------------
* Offset over fixed seeds
* --------------------------------------------------------------------------

* The offset runs rebuild the comparator on the kit's typical mismatch
* sections, so they run only with the typical supply. Each seed gets a
* binary search of the input step, ten strobes over +-5 mV. The kit's file
* names go through variables, since circbyline lowercases literal text.
set offset_count = 0
set offset_sum = 0
set offset_square = 0
set offset_worst = 0
if abs(v(vcc)[0] - 3.3) < 1m
  setcs models  = "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models"
  setcs lib_mos = "cornerMOSlv.lib"
  setcs lib_hbt = "cornerHBT.lib"
  setcs lib_res = "cornerRES.lib"
  setcs lib_cap = "cornerCAP.lib"
  setcs block   = "$inputdir/../../circuits/comparator.sp"
  foreach seed 1 2 3 4 5 6
    circbyline comparator offset seed $seed
    circbyline .option seed=$seed
    circbyline .lib $models/$lib_mos mos_tt_mismatch
    circbyline .lib $models/$lib_hbt hbt_typ_mismatch
    circbyline .lib $models/$lib_res res_typ_mismatch
    circbyline .lib $models/$lib_cap cap_typ
    circbyline .include $block
    circbyline .temp 27
    circbyline vdut_vcc vcc 0 3.3
    circbyline vdut_vddl vddl 0 1.2
    circbyline vclock clock_source 0 pulse(1.2 0 10n 200p 200p 9.8n 20n)
    circbyline rclock clock_source clk 50
    circbyline vinput_p inp 0 2.3
    circbyline vinput_n inn 0 2.3
    circbyline xdut inp inn clk out vcc vddl 0 comparator
    circbyline cload_out out 0 10f
    circbyline .options reltol=1e-4 method=gear noinit
    circbyline .end
    save v(out)
    set low = -5e-3
    set high = 5e-3
    repeat 10
      let trial = ($low + $high) / 2
      set trial = "$&trial"
      let level = 2.3 + trial
      alter vinput_p dc = $&level
      tran 50p 19.9n
      let last = v(out)[length(v(out)) - 1]
      if last > 0.6
        set high = "$trial"
      else
        set low = "$trial"
      end
      destroy
    end
    let offset_mv = 500 * ($low + $high)
    echo "seed $seed offset_mv = $&offset_mv"
    let total = $offset_count + 1
    set offset_count = "$&total"
    let total = $offset_sum + offset_mv
    set offset_sum = "$&total"
    let total = $offset_square + offset_mv * offset_mv
    set offset_square = "$&total"
    let total = $offset_worst
    let total = (total + abs(offset_mv) + abs(total - abs(offset_mv))) / 2
    set offset_worst = "$&total"
    remcirc
  end
  let offset_mean_mv = $offset_sum / $offset_count
  let offset_rms_mv = sqrt($offset_square / $offset_count)
  echo "offset from $offset_count seeds with the typical mismatch sections"
  echo "offset_mean_mv = $&offset_mean_mv"
  echo "offset_rms_mv = $&offset_rms_mv"
  echo "offset_worst_mv = $offset_worst"
end
.endc

.end
