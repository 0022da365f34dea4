noise: DSB noise figure estimate with one mixer path frozen on at a time
* ==========================================================================
* noise.sp
* Frozen-switch noise figure estimate of mixer and bba
* ==========================================================================

.include ../circuits/mixer.sp
.include ../circuits/bba.sp
.include ../circuits/trim_dac.sp
.include sg13g2_stdcell.spice

* ngspice has no periodic noise analysis. Each phase in turn is frozen on by
* lifting its base 0.35 V above its collector with a source in series with its
* feedback resistor, .noise gives that state's noise factor at 100 MHz, and
* each state lasts a quarter of the LO period, so the estimate is the mean of
* the four noise factors. It is an estimate, not a periodic noise result.
* The four states are alike, so the mean is one frozen state: the ON path's
* R_FB and base noise count in full (gamma = 1 in eq. 3.16 of the dissertation
* on HBT N-path receivers), and so does the tail's noise at 100 MHz, which the
* running mixer does not convert to the differential output.
* Frozen, the ON path would carry the whole tail through its load and drive
* the bba out of its range, so noiseless DC sources move three quarters of the
* tail out of the ON load and a quarter into each other load, as the running
* LO averages them. The tail current is read from a first operating point.
.param lift0   = 0.35
.param lift90  = 0
.param lift180 = 0
.param lift270 = 0

vcc     vcc  0 {vdd}
vsource rf_s 0 dc 0 ac 1
rsource rf_s rf 50

* LO drivers frozen: follower outputs, about 20 ohm to AC ground
vdrive  drive 0 {vdd-1.2}
rdrv0   p0   drive 20
rdrv90  p90  drive 20
rdrv180 p180 drive 20
rdrv270 p270 drive 20

* quad, built from the mixer's own parts with one lift source per path
* At 100 MHz the 5 pF coupling capacitor would block the source, although at
* the RF it is transparent, so a bench capacitor of 1 F stands in for it.
cblock   rf   emit 1
xpath0   p0   bip base0 emit vcc 0 mixer_path
xpath90  p90  bqp base1 emit vcc 0 mixer_path
xpath180 p180 bin base2 emit vcc 0 mixer_path
xpath270 p270 bqn base3 emit vcc 0 mixer_path
xfb0     bip  lift0n   0 mixer_feedback
xfb90    bqp  lift90n  0 mixer_feedback
xfb180   bin  lift180n 0 mixer_feedback
xfb270   bqn  lift270n 0 mixer_feedback
vlift0   base0 lift0n   {lift0}
vlift90  base1 lift90n  {lift90}
vlift180 base2 lift180n {lift180}
vlift270 base3 lift270n {lift270}
vtail    emit emit_tail 0
xtail    emit_tail vcc 0 mixer_tail

* running-average DC at the baseband nodes
.param itail = 0
idc0     vcc bip dc {(lift0   > 0 ? 0.75 : -0.25) * itail}
idc90    vcc bqp dc {(lift90  > 0 ? 0.75 : -0.25) * itail}
idc180   vcc bin dc {(lift180 > 0 ? 0.75 : -0.25) * itail}
idc270   vcc bqn dc {(lift270 > 0 ? 0.75 : -0.25) * itail}

* baseband
xbba_i   bip bin ip in sip sin vcc 0 bba
xbba_q   bqp bqn qp qn sqp sqn vcc 0 bba
cl_ip    ip 0 0.5p
cl_in    in 0 0.5p
cl_qp    qp 0 0.5p
cl_qn    qn 0 0.5p

* trim DACs held at mid code through the logic's buffers
vdl      vddl 0 {vddl}
vhigh    code_high 0 {vddl}
vlow     code_low  0 0
xbuf_hi  bit_high code_high vddl 0 sg13g2_buf_1
xbuf_lo  bit_low  code_low  vddl 0 sg13g2_buf_1
xdac_i   bit_high bit_low bit_low bit_low bit_low bit_low bit_low bit_low sip sin vcc vddl 0 trim_dac
xdac_q   bit_high bit_low bit_low bit_low bit_low bit_low bit_low bit_low sqp sqn vcc vddl 0 trim_dac

.control
set num_threads=1
let kt4r = 4 * 1.380649e-23 * 290 * 50
let factor = vector(4)

op
let itail_op = i(vtail)
alterparam itail = $&itail_op
reset
noise v(ip,in) vsource lin 1 100meg 100meg
let factor[0] = inoise_spectrum^2 / kt4r

alterparam lift0 = 0
alterparam lift90 = 0.35
reset
noise v(qp,qn) vsource lin 1 100meg 100meg
let factor[1] = inoise_spectrum^2 / kt4r

alterparam lift90 = 0
alterparam lift180 = 0.35
reset
noise v(ip,in) vsource lin 1 100meg 100meg
let factor[2] = inoise_spectrum^2 / kt4r

alterparam lift180 = 0
alterparam lift270 = 0.35
reset
noise v(qp,qn) vsource lin 1 100meg 100meg
let factor[3] = inoise_spectrum^2 / kt4r

let nf_dsb_db = 10 * log10(mean(factor))
print nf_dsb_db
.endc

.end
