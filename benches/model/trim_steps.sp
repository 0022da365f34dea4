model trim_steps: trim DAC codes at the bba output
* ==========================================================================
* trim_steps.sp
* Trim DAC currents and bba outputs at each bit
* ==========================================================================

.include @HEADER@
.include @NETLIST@

vcc     vcc    0 {vdd}
vdl     vddl   0 {vddl}

* I and Q paths under their receiver names, bba inputs at the running
* baseband level, both DACs on the same code lines
vlevel  level  0 @VBB@
xbba_i  level level ip in sip sin vcc 0 bba
xbba_q  level level qp qn sqp sqn vcc 0 bba
xdac_i  b7 b6 b5 b4 b3 b2 b1 b0 dacip dacin vcc vddl 0 trim_dac
xdac_q  b7 b6 b5 b4 b3 b2 b1 b0 dacqp dacqn vcc vddl 0 trim_dac
vsenip  dacip  sip 0
vsenin  dacin  sin 0
vsenqp  dacqp  sqp 0
vsenqn  dacqn  sqn 0
cl_ip   ip     0 0.5p
cl_in   in     0 0.5p
cl_qp   qp     0 0.5p
cl_qn   qn     0 0.5p

* mid-scale
vb7     b7     0 @HIGH@
vb6     b6     0 0
vb5     b5     0 0
vb4     b4     0 0
vb3     b3     0 0
vb2     b2     0 0
vb1     b1     0 0
vb0     b0     0 0

.control
set num_threads=1
op
let out_i_mid = v(ip) - v(in)
let dac_i_mid = i(vsenip) - i(vsenin)
let out_q_mid = v(qp) - v(qn)
let dac_q_mid = i(vsenqp) - i(vsenqn)
print out_i_mid dac_i_mid out_q_mid dac_q_mid
@TOGGLES@
.endc

.end
