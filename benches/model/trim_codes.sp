model trim_codes: trim DAC codes at the bba output
* ==========================================================================
* trim_codes.sp
* Trim DAC currents and bba outputs at every code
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

* code lines, stepped through every code by the control block
vb7     b7     0 0
vb6     b6     0 0
vb5     b5     0 0
vb4     b4     0 0
vb3     b3     0 0
vb2     b2     0 0
vb1     b1     0 0
vb0     b0     0 0

.control
set num_threads=1
@CODES@
.endc

.end
