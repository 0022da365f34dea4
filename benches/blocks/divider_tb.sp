divider_tb
* ==========================================================================
* divider_tb.sp
* Divider block test at 10 and 20 GHz clock
* ==========================================================================

.include corner.spice
.include ../../circuits/divider.sp

.param fclock = 20g
.param swing  = 0.32
.param skew   = 0

.options reltol=1e-4 method=gear noinit

* --------------------------------------------------------------------------
* Supplies
* --------------------------------------------------------------------------

vdut        vcc          0            {vdd}
vbench      vcc_bench    0            {vdd}
vlohold     lohold       0            0

* --------------------------------------------------------------------------
* Clock, 50 ohm sine into emitter followers
* --------------------------------------------------------------------------

* The follower bases peak at VCC, so CK and CKB peak one V_BE below it and
* track temperature the way the lo_buffer output followers do.
vclock_p    source_p     0            sin({vdd - swing/2 + skew/2} { swing/2} {fclock})
vclock_n    source_n     0            sin({vdd - swing/2 - skew/2} {-swing/2} {fclock})
rsource_p   source_p     base_p       50
rsource_n   source_n     base_n       50

xq_follow_p vcc_bench    base_p       ck           0  npn13G2 Nx=2
xq_follow_n vcc_bench    base_n       ckb          0  npn13G2 Nx=2
xr_follow_p ck           0            0  rppd  w=2u l=5.35u
xr_follow_n ckb          0            0  rppd  w=2u l=5.35u

* retimer clock pairs and wire
cload_ck    ck           0            40f
cload_ckb   ckb          0            40f

* --------------------------------------------------------------------------
* Device under test
* --------------------------------------------------------------------------

xdiv        ck ckb lohold m mb s sb vcc 0 divider

* --------------------------------------------------------------------------
* Retimer upper pairs, two bases on each output
* --------------------------------------------------------------------------

cwire_m     m            0            20f
cwire_mb    mb           0            20f
cwire_s     s            0            20f
cwire_sb    sb           0            20f

xq_load_1p  load_col_1p  m            load_tail_1  0  npn13G2 Nx=2
xq_load_1n  load_col_1n  mb           load_tail_1  0  npn13G2 Nx=2
xq_load_2p  load_col_2p  mb           load_tail_2  0  npn13G2 Nx=2
xq_load_2n  load_col_2n  m            load_tail_2  0  npn13G2 Nx=2
xq_load_3p  load_col_3p  s            load_tail_3  0  npn13G2 Nx=2
xq_load_3n  load_col_3n  sb           load_tail_3  0  npn13G2 Nx=2
xq_load_4p  load_col_4p  sb           load_tail_4  0  npn13G2 Nx=2
xq_load_4n  load_col_4n  s            load_tail_4  0  npn13G2 Nx=2

rload_1p    vcc_bench    load_col_1p  100
rload_1n    vcc_bench    load_col_1n  100
rload_2p    vcc_bench    load_col_2p  100
rload_2n    vcc_bench    load_col_2n  100
rload_3p    vcc_bench    load_col_3p  100
rload_3n    vcc_bench    load_col_3n  100
rload_4p    vcc_bench    load_col_4p  100
rload_4n    vcc_bench    load_col_4n  100

xr_tail_1   load_tail_1  0            0  rppd  w=2u l=6.0u
xr_tail_2   load_tail_2  0            0  rppd  w=2u l=6.0u
xr_tail_3   load_tail_3  0            0  rppd  w=2u l=6.0u
xr_tail_4   load_tail_4  0            0  rppd  w=2u l=6.0u

.control
set num_threads=1
save v(ck) v(ckb) v(m) v(mb) v(s) v(sb) i(vdut)
+ v(xdiv.master_data) v(xdiv.master_hold) v(xdiv.master_tail) v(xdiv.master_sink)
+ v(xdiv.slave_data) v(xdiv.slave_hold) v(xdiv.slave_tail) v(xdiv.slave_sink)
+ v(xdiv.bias) v(xdiv.bias_sink) v(vcc)
+ v(xdiv.preset_top) v(xdiv.preset_tail) v(xdiv.preset_sink) v(xdiv.dummy_top) v(xdiv.dummy_tail) v(xdiv.dummy_sink)

* Each run starts from the operating point, where CK equals CKB and both
* latches sit balanced, so division must start by itself. The first point
* of each run is that operating point and gives the static figures.
set ok_10g = 0
set ok_20g = 0
foreach fnow 10e9 20e9
  alterparam fclock = $fnow
  reset
  tran 1p 15n 0 1p

* ------------------------------------------------------------------------
* Division and quadrature
* ------------------------------------------------------------------------

  let md = v(m) - v(mb)
  let sd = v(s) - v(sb)
  let cd = v(ck) - v(ckb)
  let mabs = abs(md)
  let period = 2 / $fnow

* guards, in case a measure fails
  let tm_a = -1
  let tm_b = 0
  let ts_a = -1
  let ts_b = 0
  let tm_rise = 0
  let ts_rise = 0
  let tm_fall = 0
  let ts_fall = 0
  let tclock = -1
  let m_pp = 0
  let s_pp = 0
  let clock_pp = 0
  let clock_top = 0
  let supply_avg = 0
  let t_start = 15e-9

  meas tran tm_a when md=0 rise=1  td=5n
  meas tran tm_b when md=0 rise=11 td=5n
  meas tran ts_a when sd=0 rise=1  td=5n
  meas tran ts_b when sd=0 rise=11 td=5n
  meas tran m_pp pp md from=5n to=15n
  meas tran s_pp pp sd from=5n to=15n
  meas tran clock_pp pp v(ck) from=5n to=15n
  meas tran clock_top max v(ck) from=5n to=15n
  meas tran supply_avg avg i(vdut) from=5n to=15n
  meas tran t_start when mabs=0.2 rise=1

* M must follow a rising CK edge within a quarter of its own period
  let t_look = tm_a - period / 2
  meas tran tclock when cd=0 rise=1 td=$&t_look

  let t_look = 10n
  meas tran tm_rise when md=0 rise=1 td=$&t_look
  meas tran tm_fall when md=0 fall=1 td=$&t_look
  meas tran ts_rise when sd=0 rise=1 td=$&tm_rise
  meas tran ts_fall when sd=0 fall=1 td=$&tm_fall

  let period_m = (tm_b - tm_a) / 10
  let period_s = (ts_b - ts_a) / 10
  let clock_to_m = tm_a - tclock
  let ok = 1
  if abs(period_m / period - 1) > 0.01
    let ok = 0
  end
  if abs(period_s / period - 1) > 0.01
    let ok = 0
  end
  if m_pp < 0.4 | s_pp < 0.4
    let ok = 0
  end
  if tclock < 0 | clock_to_m > period / 4
    let ok = 0
  end

  let error_rise = 360 * (ts_rise - tm_rise) / period - 90
  let error_fall = 360 * (ts_fall - tm_fall) / period - 90
  let quadrature_error_deg = (error_rise + error_fall) / 2
  let supply_ma = -1000 * supply_avg
  let startup_ns = 1e9 * t_start
  let clock_to_m_ps = 1e12 * clock_to_m
  let output_swing_v = m_pp / 2
  let clock_swing_v = clock_pp
  let clock_high_v = vecmax(v(vcc)) - clock_top

* ------------------------------------------------------------------------
* V_CE by device class, max(a, b) = (a + b + |a - b|) / 2
* ------------------------------------------------------------------------

  let a = v(mb) - v(xdiv.master_data)
  let b = v(m)  - v(xdiv.master_data)
  let c = v(sb) - v(xdiv.slave_data)
  let d = v(s)  - v(xdiv.slave_data)
  let a = (a + b + abs(a - b)) / 2
  let c = (c + d + abs(c - d)) / 2
  let vce_data = (a + c + abs(a - c)) / 2

  let a = v(mb) - v(xdiv.master_hold)
  let b = v(m)  - v(xdiv.master_hold)
  let c = v(sb) - v(xdiv.slave_hold)
  let d = v(s)  - v(xdiv.slave_hold)
  let a = (a + b + abs(a - b)) / 2
  let c = (c + d + abs(c - d)) / 2
  let vce_hold = (a + c + abs(a - c)) / 2

  let a = v(xdiv.master_data) - v(xdiv.master_tail)
  let b = v(xdiv.master_hold) - v(xdiv.master_tail)
  let c = v(xdiv.slave_data)  - v(xdiv.slave_tail)
  let d = v(xdiv.slave_hold)  - v(xdiv.slave_tail)
  let a = (a + b + abs(a - b)) / 2
  let c = (c + d + abs(c - d)) / 2
  let vce_clock = (a + c + abs(a - c)) / 2

  let a = v(xdiv.master_tail) - v(xdiv.master_sink)
  let c = v(xdiv.slave_tail)  - v(xdiv.slave_sink)
  let vce_sink = (a + c + abs(a - c)) / 2

  let vce_bias = v(xdiv.bias) - v(xdiv.bias_sink)

* preset and dummy paths, three devices each
  let a = v(s)  - v(xdiv.preset_top)
  let b = v(sb) - v(xdiv.dummy_top)
  let c = v(xdiv.preset_top) - v(xdiv.preset_tail)
  let d = v(xdiv.dummy_top)  - v(xdiv.dummy_tail)
  let a = (a + b + abs(a - b)) / 2
  let c = (c + d + abs(c - d)) / 2
  let a = (a + c + abs(a - c)) / 2
  let b = v(xdiv.preset_tail) - v(xdiv.preset_sink)
  let d = v(xdiv.dummy_tail)  - v(xdiv.dummy_sink)
  let b = (b + d + abs(b - d)) / 2
  let vce_stack = (a + b + abs(a - b)) / 2

  let a = (vce_data + vce_hold + abs(vce_data - vce_hold)) / 2
  let c = (vce_clock + vce_sink + abs(vce_clock - vce_sink)) / 2
  let a = (a + c + abs(a - c)) / 2
  let c = (vce_bias + vce_stack + abs(vce_bias - vce_stack)) / 2
  let vce_all = (a + c + abs(a - c)) / 2

  let vce_data_static_v  = vce_data[0]
  let vce_hold_static_v  = vce_hold[0]
  let vce_clock_static_v = vce_clock[0]
  let vce_sink_static_v  = vce_sink[0]
  let vce_bias_static_v  = vce_bias[0]
  let vce_stack_static_v = vce_stack[0]
  let vce_static_max_v   = vce_all[0]
  let vce_peak_v         = vecmax(vce_all)

  echo "clock $fnow Hz"
  print ok period_m period_s clock_to_m_ps startup_ns output_swing_v clock_swing_v clock_high_v
  print error_rise error_fall quadrature_error_deg supply_ma
  print vce_data_static_v vce_hold_static_v vce_clock_static_v vce_sink_static_v vce_bias_static_v vce_stack_static_v
  print vce_static_max_v vce_peak_v

  if $fnow < 15e9
    set ok_10g = "$&ok"
  else
    set ok_20g = "$&ok"
  end
end

* --------------------------------------------------------------------------
* Figures
* --------------------------------------------------------------------------

echo "figures from the run at 20 GHz clock"
echo "divide_ok_10g = $ok_10g"
echo "divide_ok_20g = $ok_20g"
print quadrature_error_deg supply_ma vce_static_max_v vce_peak_v
.endc

.end
