core10g: drawn core at a 10 GHz LO, image rejection at its baseband nodes
* ==========================================================================
* core10g.sp
* Extracted core at a 10 GHz LO, image rejection
* ==========================================================================

.include ../circuits/lo_buffer.sp
.include ../circuits/divider.sp
.include ../circuits/bba.sp

* stimulus
.param flo   = 10g
.include tone_level.inc
.param clock = 0.4472        ; 0 dBm differential from two 50 ohm halves, peak EMF per side

vcc     vcc    0 {vdd}
vlohold lohold 0 0

vclkp   clkp_s 0 sin(0 {clock} {2*flo})
vclkn   clkn_s 0 sin(0 {-clock} {2*flo})
rclkp   clkp_s clkp 50
rclkn   clkn_s clkn 50

vtone   rf_s   0 sin(0 {tone} {flo+100meg})
rsource rf_s   rf 50

* LO chain from the schematic, core from the layout
xlo_buffer clkp clkn lohold ck ckb vcc 0 lo_buffer
xdivider   ck ckb lohold m mb s sb vcc 0 divider
xdut       ck ckb m mb s sb rf bip bin bqp bqn vcc 0 core

* baseband amplifiers
* The trim DACs are left out and their summing nodes open, since their
* cascoded outputs are high impedance. In a tt run on the extracted core the
* DACs at the reset code 0x80 moved the core's nodes by 6 mV and irr_db from
* 50.6 to 48.9 dB, and tripled the CPU time.
xbba_i  bip bin ip in sip sin vcc 0 bba
xbba_q  bqp bqn qp qn sqp sqn vcc 0 bba

* wires between the blocks, as in the receiver
cw_ck   ck     0 30f
cw_ckb  ckb    0 30f
cw_m    m      0 20f
cw_mb   mb     0 20f
cw_s    s      0 20f
cw_sb   sb     0 20f
cw_bip  bip    0 20f
cw_bin  bin    0 20f
cw_bqp  bqp    0 20f
cw_bqn  bqn    0 20f
cw_sip  sip    0 20f
cw_sin  sin    0 20f
cw_sqp  sqp    0 20f
cw_sqn  sqn    0 20f

* pins
cl_ip   ip     0 0.5p
cl_in   in     0 0.5p
cl_qp   qp     0 0.5p
cl_qn   qn     0 0.5p

.option klu
.save v(bip) v(bin) v(bqp) v(bqn)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1p 15n 0 1p
wrdata core.dat bip bin bqp bqn
.endc

.end
