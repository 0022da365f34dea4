* ==========================================================================
* receiver.sp
* divqn receiver front end, the whole IP
* ==========================================================================

.include lo_buffer.sp
.include divider.sp
.include core.sp
.include bba.sp
.include trim_dac.sp
.include comparator.sp
.include sg13g2_stdcell.spice

.subckt receiver rf clkp clkn lohold ip in qp qn calclk rstn caldone vcc vddl vss

* --------------------------------------------------------------------------
* LO chain and core
* --------------------------------------------------------------------------

xlo_buffer clkp clkn lohold ck ckb vcc vss lo_buffer
xdivider   ck ckb lohold m mb s sb vcc vss divider
xcore      ck ckb m mb s sb rf bip bin bqp bqn vcc vss core
cw_ck      ck   vss 30f
cw_ckb     ckb  vss 30f
cw_m       m    vss 20f
cw_mb      mb   vss 20f
cw_s       s    vss 20f
cw_sb      sb   vss 20f

* --------------------------------------------------------------------------
* Baseband
* --------------------------------------------------------------------------

xbba_i     bip bin ip in sip sin vcc vss bba
xbba_q     bqp bqn qp qn sqp sqn vcc vss bba
cw_bip     bip  vss 20f
cw_bin     bin  vss 20f
cw_bqp     bqp  vss 20f
cw_bqn     bqn  vss 20f

* --------------------------------------------------------------------------
* Offset trim
* --------------------------------------------------------------------------

xdac_i     ci7 ci6 ci5 ci4 ci3 ci2 ci1 ci0 sip sin vcc vddl vss trim_dac
xdac_q     cq7 cq6 cq5 cq4 cq3 cq2 cq1 cq0 sqp sqn vcc vddl vss trim_dac
xcomp_i    ip in calclk comp_i vcc vddl vss comparator
xcomp_q    qp qn calclk comp_q vcc vddl vss comparator
cw_sip     sip  vss 20f
cw_sin     sin  vss 20f
cw_sqp     sqp  vss 20f
cw_sqn     sqn  vss 20f

* --------------------------------------------------------------------------
* Calibration logic
* --------------------------------------------------------------------------

* The search runs in Icarus through d_cosim. Its vectors are listed MSB first,
* because d_cosim maps the first node to the top bit. The input bridge has a
* single threshold, since a band between in_low and in_high makes every clock
* edge pass through x, which Verilog counts as a second rising edge.
.model sar_bridge_in  adc_bridge(in_low={0.5*vddl} in_high={0.5*vddl} rise_delay=20p fall_delay=20p)
.model sar_bridge_out dac_bridge(out_low=0 out_high={vddl} out_undef={0.5*vddl} t_rise=50p t_fall=50p input_load=1e-15)
.model sar_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/cal_sar.vvp"]

abridge_in  [comp_q comp_i rstn calclk] [dcomp_q dcomp_i drstn dcalclk] sar_bridge_in
asar        [dcomp_q dcomp_i drstn dcalclk]
+           [ddone dq7 dq6 dq5 dq4 dq3 dq2 dq1 dq0 di7 di6 di5 di4 di3 di2 di1 di0] sar_logic
abridge_out [ddone dq7 dq6 dq5 dq4 dq3 dq2 dq1 dq0 di7 di6 di5 di4 di3 di2 di1 di0]
+           [adone aq7 aq6 aq5 aq4 aq3 aq2 aq1 aq0 ai7 ai6 ai5 ai4 ai3 ai2 ai1 ai0] sar_bridge_out

* code and done drivers, the MSBs inverted back
xbuf_done caldone adone vddl vss sg13g2_buf_1
xinv_i7   ci7 ai7 vddl vss sg13g2_inv_1
xbuf_i6   ci6 ai6 vddl vss sg13g2_buf_1
xbuf_i5   ci5 ai5 vddl vss sg13g2_buf_1
xbuf_i4   ci4 ai4 vddl vss sg13g2_buf_1
xbuf_i3   ci3 ai3 vddl vss sg13g2_buf_1
xbuf_i2   ci2 ai2 vddl vss sg13g2_buf_1
xbuf_i1   ci1 ai1 vddl vss sg13g2_buf_1
xbuf_i0   ci0 ai0 vddl vss sg13g2_buf_1
xinv_q7   cq7 aq7 vddl vss sg13g2_inv_1
xbuf_q6   cq6 aq6 vddl vss sg13g2_buf_1
xbuf_q5   cq5 aq5 vddl vss sg13g2_buf_1
xbuf_q4   cq4 aq4 vddl vss sg13g2_buf_1
xbuf_q3   cq3 aq3 vddl vss sg13g2_buf_1
xbuf_q2   cq2 aq2 vddl vss sg13g2_buf_1
xbuf_q1   cq1 aq1 vddl vss sg13g2_buf_1
xbuf_q0   cq0 aq0 vddl vss sg13g2_buf_1

.ends receiver
