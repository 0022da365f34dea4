lo_buffer_tb
* ==========================================================================
* lo_buffer_tb.sp
* LO buffer and divider, running and then held
* ==========================================================================

.include corner.spice
.include ../../circuits/lo_buffer.sp
.include ../../circuits/divider.sp

.param fclock = 20g
.param clock  = 0.4472       ; 0 dBm differential from two 50 ohm halves, peak EMF per side
.param thold  = 4n           ; clock stops and LOHOLD rises
.param tstop  = 4n

.options reltol=1e-4 method=gear noinit

* --------------------------------------------------------------------------
* Supplies
* --------------------------------------------------------------------------

vdut        vcc          0            {vdd}
vbench      vcc_bench    0            {vdd}
vlohold     lohold       0            pwl(0 0 {thold} 0 {thold+100p} {vddl})

* --------------------------------------------------------------------------
* Clock, 50 ohm halves
* --------------------------------------------------------------------------

* The clock stops at a zero crossing, so the coupling capacitors keep no step.
bclock_p    source_p     0            v = clock * sin(2 * pi * fclock * time) * (time < tstop ? 1 : 0)
bclock_n    source_n     0            v = -clock * sin(2 * pi * fclock * time) * (time < tstop ? 1 : 0)
rsource_p   source_p     clkp         50
rsource_n   source_n     clkn         50

* --------------------------------------------------------------------------
* Devices under test
* --------------------------------------------------------------------------

xlo         clkp clkn lohold ck ckb vcc 0        lo_buffer
xdiv        ck ckb lohold m mb s sb vcc 0        divider

* retimer clock pairs and wire
cload_ck    ck           0            40f
cload_ckb   ckb          0            40f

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
save v(ck) v(ckb) v(m) v(mb) v(s) v(sb) v(vcc) i(vdut)
+ v(xlo.inp) v(xlo.inn) v(xlo.hup) v(xlo.hun) v(xlo.hmp) v(xlo.hmn) v(xlo.vdiode)
+ v(xlo.cf) v(xlo.fp) v(xlo.fn) v(xlo.cp) v(xlo.cn) v(xlo.tail) v(xlo.stail)
+ v(xlo.ckc) v(xlo.ckbc) v(xlo.bsink) v(xlo.sref)
+ v(xdiv.master_data) v(xdiv.master_hold) v(xdiv.master_tail) v(xdiv.master_sink)
+ v(xdiv.slave_data) v(xdiv.slave_hold) v(xdiv.slave_tail) v(xdiv.slave_sink)
+ v(xdiv.bias) v(xdiv.bias_sink)
+ v(xdiv.preset_top) v(xdiv.preset_tail) v(xdiv.preset_sink)
+ v(xdiv.dummy_top) v(xdiv.dummy_tail) v(xdiv.dummy_sink)

* The clock stops at two instants one clock period apart, so the divider is
* caught in opposite states. A defined hold ends in the same state from both.
set held_states = ""
foreach tnow 4e-9 4.05e-9
  alterparam thold = $tnow
  alterparam tstop = $tnow
  reset
  tran 1p 10n 0 1p

* ------------------------------------------------------------------------
* Running: clock swing and division
* ------------------------------------------------------------------------

  let md = v(m) - v(mb)
  let sd = v(s) - v(sb)
  let cd = v(ck) - v(ckb)
  let period = 1e-10
  let tm_a = -1
  let tm_b = 0
  let ts_a = -1
  let ts_b = 0
  let ck_pp = 0
  let m_pp = 0
  let supply_avg = 0
  meas tran ck_pp pp v(ck) from=2n to=3.9n
  meas tran m_pp pp md from=2n to=3.9n
  meas tran tm_a when md=0 rise=1 td=2n
  meas tran tm_b when md=0 rise=11 td=2n
  meas tran ts_a when sd=0 rise=1 td=2n
  meas tran ts_b when sd=0 rise=11 td=2n
  meas tran supply_avg avg i(vdut) from=2n to=3.9n
  let period_m = (tm_b - tm_a) / 10
  let period_s = (ts_b - ts_a) / 10
  let divide_ok = 1
  if abs(period_m / period - 1) > 0.01 | abs(period_s / period - 1) > 0.01 | m_pp < 0.4
    let divide_ok = 0
  end
  let ck_swing_v = ck_pp
  let running_ma = -1000 * supply_avg

* ------------------------------------------------------------------------
* Held: state and edges after the hold has settled
* ------------------------------------------------------------------------

  let m_held = 0
  let s_held = 0
  let ck_held = 0
  let held_ma = 0
  meas tran m_held avg md from=9n to=10n
  meas tran s_held avg sd from=9n to=10n
  meas tran ck_held avg cd from=9n to=10n
  meas tran held_ma avg i(vdut) from=9n to=10n
  let held_ma = -1000 * held_ma
  let t_look = $tnow + 2e-9
  let late_edges = 0
  let count = length(md)
  let moment = time
  let k = 1
  while k < count
    if moment[k] > t_look
      if md[k] * md[k-1] < 0
        let late_edges = late_edges + 1
      end
      if sd[k] * sd[k-1] < 0
        let late_edges = late_edges + 1
      end
    end
    let k = k + 1
  end

* ------------------------------------------------------------------------
* V_CE by device class, max(a, b) = (a + b + |a - b|) / 2
* ------------------------------------------------------------------------

* lo_buffer
  let a = v(xlo.inp) - v(xlo.hup)
  let b = v(xlo.inn) - v(xlo.hun)
  let lb_hold_upper = (a + b + abs(a - b)) / 2
  let a = v(xlo.hup) - v(xlo.hmp)
  let b = v(xlo.hun) - v(xlo.hmn)
  let lb_hold_lower = (a + b + abs(a - b)) / 2
  let a = v(xlo.cf) - v(xlo.fp)
  let b = v(xlo.cf) - v(xlo.fn)
  let lb_input_follower = (a + b + abs(a - b)) / 2
  let a = v(xlo.cp) - v(xlo.tail)
  let b = v(xlo.cn) - v(xlo.tail)
  let lb_pair = (a + b + abs(a - b)) / 2
  let a = v(xlo.ckc) - v(xlo.cp)
  let b = v(xlo.ckbc) - v(xlo.cn)
  let lb_cascode = (a + b + abs(a - b)) / 2
  let lb_tail = v(xlo.tail) - v(xlo.stail)
  let a = v(vcc) - v(ck)
  let b = v(vcc) - v(ckb)
  let lb_output_follower = (a + b + abs(a - b)) / 2

* divider
  let a = v(mb) - v(xdiv.master_data)
  let b = v(m)  - v(xdiv.master_data)
  let c = v(sb) - v(xdiv.slave_data)
  let d = v(s)  - v(xdiv.slave_data)
  let a = (a + b + abs(a - b)) / 2
  let c = (c + d + abs(c - d)) / 2
  let dv_data = (a + c + abs(a - c)) / 2
  let a = v(mb) - v(xdiv.master_hold)
  let b = v(m)  - v(xdiv.master_hold)
  let c = v(sb) - v(xdiv.slave_hold)
  let d = v(s)  - v(xdiv.slave_hold)
  let a = (a + b + abs(a - b)) / 2
  let c = (c + d + abs(c - d)) / 2
  let dv_hold = (a + c + abs(a - c)) / 2
  let a = v(xdiv.master_data) - v(xdiv.master_tail)
  let b = v(xdiv.master_hold) - v(xdiv.master_tail)
  let c = v(xdiv.slave_data)  - v(xdiv.slave_tail)
  let d = v(xdiv.slave_hold)  - v(xdiv.slave_tail)
  let a = (a + b + abs(a - b)) / 2
  let c = (c + d + abs(c - d)) / 2
  let dv_clock = (a + c + abs(a - c)) / 2
  let a = v(xdiv.master_tail) - v(xdiv.master_sink)
  let c = v(xdiv.slave_tail)  - v(xdiv.slave_sink)
  let dv_sink = (a + c + abs(a - c)) / 2
  let a = v(s)  - v(xdiv.preset_top)
  let c = v(sb) - v(xdiv.dummy_top)
  let dv_preset = (a + c + abs(a - c)) / 2
  let a = v(xdiv.preset_top) - v(xdiv.preset_tail)
  let c = v(xdiv.dummy_top)  - v(xdiv.dummy_tail)
  let dv_preset_clock = (a + c + abs(a - c)) / 2
  let a = v(xdiv.preset_tail) - v(xdiv.preset_sink)
  let c = v(xdiv.dummy_tail)  - v(xdiv.dummy_sink)
  let dv_preset_sink = (a + c + abs(a - c)) / 2

  let a = (lb_hold_upper + lb_hold_lower + abs(lb_hold_upper - lb_hold_lower)) / 2
  let b = (lb_input_follower + lb_pair + abs(lb_input_follower - lb_pair)) / 2
  let c = (lb_cascode + lb_tail + abs(lb_cascode - lb_tail)) / 2
  let a = (a + b + abs(a - b)) / 2
  let c = (c + lb_output_follower + abs(c - lb_output_follower)) / 2
  let lb_all = (a + c + abs(a - c)) / 2
  let a = (dv_data + dv_hold + abs(dv_data - dv_hold)) / 2
  let b = (dv_clock + dv_sink + abs(dv_clock - dv_sink)) / 2
  let c = (dv_preset + dv_preset_clock + abs(dv_preset - dv_preset_clock)) / 2
  let c = (c + dv_preset_sink + abs(c - dv_preset_sink)) / 2
  let a = (a + b + abs(a - b)) / 2
  let dv_all = (a + c + abs(a - c)) / 2

* static with LOHOLD low (first point), held (last point), largest while running
  let last = length(time) - 1
  let a = lb_all[last]
  let b = dv_all[last]
  let vce_held_v = (a + b + abs(a - b)) / 2
  let peak = (lb_all + dv_all + abs(lb_all - dv_all)) / 2
  let vce_running_peak_v = 0
  meas tran vce_running_peak_v max peak from=1n to=$tnow
  let a = lb_all[0]
  let b = dv_all[0]
  let vce_static_v = (a + b + abs(a - b)) / 2

  echo "clock stops at $tnow s"
  print divide_ok period_m period_s ck_swing_v running_ma
  print m_held s_held ck_held held_ma late_edges
  print vce_static_v vce_held_v vce_running_peak_v
  echo "V_CE by class, LOHOLD low static / held"
  print lb_hold_upper[0] lb_hold_upper[last] lb_hold_lower[0] lb_hold_lower[last]
  print lb_input_follower[0] lb_input_follower[last] lb_pair[0] lb_pair[last]
  print lb_cascode[0] lb_cascode[last] lb_tail[0] lb_tail[last]
  print lb_output_follower[0] lb_output_follower[last]
  print dv_data[0] dv_data[last] dv_hold[0] dv_hold[last]
  print dv_clock[0] dv_clock[last] dv_sink[0] dv_sink[last]
  print dv_preset[0] dv_preset[last] dv_preset_clock[0] dv_preset_clock[last]
  print dv_preset_sink[0] dv_preset_sink[last]

  if s_held < -0.1 & m_held > 0.1 & late_edges = 0
    set held_states = "$held_states low"
  else
    set held_states = "$held_states undefined"
  end
end

* --------------------------------------------------------------------------
* Figures
* --------------------------------------------------------------------------

echo "held S from both stops:$held_states"
print divide_ok ck_swing_v m_held s_held vce_static_v vce_held_v vce_running_peak_v
.endc

.end
