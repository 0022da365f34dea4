* ==========================================================================
* core.sp
* Retimer and mixer, the drawn core
* ==========================================================================

.include retimer.sp
.include mixer.sp

.subckt core ck ckb m mb s sb rf bip bin bqp bqn vcc vss
xretimer ck ckb m mb s sb p0 p90 p180 p270 vcc vss retimer
xmixer   rf p0 p90 p180 p270 bip bin bqp bqn vcc vss mixer
cw_p0    p0   vss 20f
cw_p90   p90  vss 20f
cw_p180  p180 vss 20f
cw_p270  p270 vss 20f
.ends core
