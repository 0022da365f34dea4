cal: whole receiver calibration at reset, LO held, antenna idle
* ==========================================================================
* cal.sp
* Start-up offset calibration with the LO held
* ==========================================================================

.include ../circuits/receiver.sp

* stimulus
.param trelease = 40n        ; RSTN rises here, as the control block assumes
.param tperiod  = 20n        ; 50 MHz CALCLK

vcc     vcc    0 {vdd}
vdl     vddl   0 {vddl}
vlohold lohold 0 {vddl}

* clock pins idle through their 50 ohm source
rclkp   clkp   0 50
rclkn   clkn   0 50

* antenna idle
rsource rf     0 50

vcalclk calclk_s 0 pulse(0 {vddl} {tperiod/2} 200p 200p {tperiod/2-200p} {tperiod})
rcalclk calclk_s calclk 50
vrstn   rstn_s   0 pwl(0 0 {trelease} 0 {trelease+200p} {vddl})
rrstn   rstn_s   rstn 50

xdut rf clkp clkn lohold ip in qp qn calclk rstn caldone vcc vddl 0 receiver

* The default solver is kept here, because with KLU the held receiver stalled
* ('timestep too small') near the first CALCLK edge at slow_cold more often.

* loads
cl_ip   ip      0 0.5p
cl_in   in      0 0.5p
cl_qp   qp      0 0.5p
cl_qn   qn      0 0.5p
cl_done caldone 0 10f

.save v(ip) v(in) v(qp) v(qn) v(caldone) v(rstn)
.save v(xdut.m) v(xdut.mb) v(xdut.s) v(xdut.sb)

.control
set num_threads=1
tran 100p 520n 0 1n

* A failed measure keeps the value it had, so each one starts from a
* sentinel that no voltage or time can reach, and the run stops without
* figures if one is left.
let trelease = 40n
let tstop    = 520n
let sentinel = 1e9

* search time
let tdone = sentinel
meas tran tdone when v(caldone)=0.5 rise=1
if tdone >= sentinel
  echo "cal: CALDONE never rose"
  quit 1
end
let done_us = (tdone - trelease) * 1e6

* offsets before the search
let offset_i = v(ip) - v(in)
let offset_q = v(qp) - v(qn)
let untrimmed_i = sentinel
let untrimmed_q = sentinel
meas tran untrimmed_i avg offset_i from=20n to=40n
meas tran untrimmed_q avg offset_q from=20n to=40n
if untrimmed_i >= sentinel
  echo "cal: untrimmed I offset not measured"
  quit 1
end
if untrimmed_q >= sentinel
  echo "cal: untrimmed Q offset not measured"
  quit 1
end

* residual window after CALDONE
* The last code settles through the DAC, the bba and the comparator filter
* within 20 ns, so the average starts 40 ns after CALDONE and lasts 30 ns.
let window_start = tdone + 40n
let window_stop  = window_start + 30n
if window_stop > tstop
  echo "cal: CALDONE at $&tdone leaves no residual window"
  quit 1
end
let residual_i = sentinel
let residual_q = sentinel
meas tran residual_i avg offset_i from=$&window_start to=$&window_stop
meas tran residual_q avg offset_q from=$&window_start to=$&window_stop
if residual_i >= sentinel
  echo "cal: residual I offset not measured"
  quit 1
end
if residual_q >= sentinel
  echo "cal: residual Q offset not measured"
  quit 1
end

let pair = vector(2)
let pair[0] = abs(untrimmed_i)
let pair[1] = abs(untrimmed_q)
let untrimmed_mv = 1000 * vecmax(pair)
let pair[0] = abs(residual_i)
let pair[1] = abs(residual_q)
let residual_mv = 1000 * vecmax(pair)

* LO edges over the whole run, which must stay 0
* A latch that starts within 50 mV of its balance counts as one edge, since
* noise would then choose its state.
let dm = v(xdut.m) - v(xdut.mb)
let ds = v(xdut.s) - v(xdut.sb)
let count = length(dm)
let k = 1
let lo_toggles = 0
if abs(dm[0]) < 0.05
  let lo_toggles = lo_toggles + 1
end
if abs(ds[0]) < 0.05
  let lo_toggles = lo_toggles + 1
end
while k < count
  if dm[k] * dm[k-1] < 0
    let lo_toggles = lo_toggles + 1
  end
  if ds[k] * ds[k-1] < 0
    let lo_toggles = lo_toggles + 1
  end
  let k = k + 1
end

print untrimmed_mv residual_mv done_us lo_toggles
.endc

.end
