model chain8g: LO chain, core and bba at an 8 GHz LO with the tone
* ==========================================================================
* chain8g.sp
* Transistor reference of the model at an 8 GHz LO
* ==========================================================================

.include @HEADER@
.include @NETLIST@

.param flo   = 8g
.include @ROOT@/benches/tone_level.inc
.param clock = 0.4472        ; 0 dBm differential from two 50 ohm halves, peak EMF per side

* supplies
vcc     vcc    0 {vdd}
vlohold lohold 0 0

* clock at twice the LO
vclkp   clkp_s 0 sin(0 {clock} {2*flo})
vclkn   clkn_s 0 sin(0 {-clock} {2*flo})
rclkp   clkp_s clkp 50
rclkn   clkn_s clkn 50

* antenna
vtone   rf_s   0    sin(0 {tone} {flo+100meg})
rsource rf_s   rf_p 50
vprobe  rf_p   rf   0

* LO chain, core and baseband as in the receiver
xlo_buffer clkp clkn lohold ck ckb vcc 0 lo_buffer
xdivider   ck ckb lohold m mb s sb vcc 0 divider
xcore      ck ckb m mb s sb rf bip bin bqp bqn vcc 0 core
xbba_i     bip bin ip in sip sin vcc 0 bba
xbba_q     bqp bqn qp qn sqp sqn vcc 0 bba

* wires
cw_ck      ck   0 30f
cw_ckb     ckb  0 30f
cw_m       m    0 20f
cw_mb      mb   0 20f
cw_s       s    0 20f
cw_sb      sb   0 20f
cw_bip     bip  0 20f
cw_bin     bin  0 20f
cw_bqp     bqp  0 20f
cw_bqn     bqn  0 20f
cw_sip     sip  0 20f
cw_sin     sin  0 20f
cw_sqp     sqp  0 20f
cw_sqn     sqn  0 20f

* loads
cl_ip      ip   0 0.5p
cl_in      in   0 0.5p
cl_qp      qp   0 0.5p
cl_qn      qn   0 0.5p

.option klu
.save v(ip) v(in) v(qp) v(qn) v(rf) i(vprobe) v(bip) v(xcore.xmixer_emitter)
.save v(xcore.xmixer_base0) v(xcore.xmixer_base1) v(xcore.xmixer_base2) v(xcore.xmixer_base3)
.save @q.xcore.xmixer_xpath0_xq_switch.qnpn13g2[ie] @q.xcore.xmixer_xpath90_xq_switch.qnpn13g2[ie] @q.xcore.xmixer_xpath180_xq_switch.qnpn13g2[ie] @q.xcore.xmixer_xpath270_xq_switch.qnpn13g2[ie]

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1p 15n 0 1p
let irf     = i(vprobe)
let base0   = v(xcore.xmixer_base0)
let base90  = v(xcore.xmixer_base1)
let base180 = v(xcore.xmixer_base2)
let base270 = v(xcore.xmixer_base3)
let emit    = v(xcore.xmixer_emitter)
* The sink's two halves are in parallel, so the extraction keeps no schematic
* name for them; the tail current is the sum of the quad's emitter currents.
let tail    = -(@q.xcore.xmixer_xpath0_xq_switch.qnpn13g2[ie] + @q.xcore.xmixer_xpath90_xq_switch.qnpn13g2[ie] + @q.xcore.xmixer_xpath180_xq_switch.qnpn13g2[ie] + @q.xcore.xmixer_xpath270_xq_switch.qnpn13g2[ie])
wrdata chain.dat ip in qp qn rf irf bip emit tail base0 base90 base180 base270
.endc

.end
