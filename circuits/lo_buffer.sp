* ==========================================================================
* lo_buffer.sp
* Clock input buffer at twice the LO
* ==========================================================================

.subckt lo_buffer clkp clkn lohold ck ckb vcc vss

* termination and coupling
xrterm  clkp   clkn   vss rppd w=4u l=1.28u        ; 100 ohm differential
xcinp   clkp   inp    cap_cmim w=18u l=18u         ; 500 fF, corner near 80 MHz with the 4 kohm feed
xcinn   clkn   inn    cap_cmim w=18u l=18u
cw_inp  inp    vss 10f
cw_inn  inn    vss 10f

* input bias
xrvt    vcc    vin    vss rppd w=1u l=1.67u        ; VCC - 0.3 V, stiff against the hold current
xrvb    vin    vss    vss rppd w=1u l=17.2u
xcvin   vin    vss    cap_cmim w=20u l=20u
xrbp    vin    inp    vss rppd w=1u l=15.3u        ; 4 kohm, sets the hold step with the 9 kohm below
xrbn    vin    inn    vss rppd w=1u l=15.3u

* hold stack bias
* Both taps sit a fixed share of VCC - V_BE above a diode, so the hold step at
* the input stays near 0.4 V from slow_cold to fast_hot, and the upper cascode
* keeps its collector above its base when held.
xrht    vcc    vhold2 vss rppd w=1u l=24.7u        ; VHOLD2 at 0.68 of VCC - V_BE, near 0.74 VCC
xrhm    vhold2 vhold1 vss rppd w=1u l=18.4u
xrhb    vhold1 vdiode vss rppd w=1u l=34.0u        ; 0.44 of VCC - V_BE sets the hold current
xqhd    vdiode vdiode vss    vss npn13G2 Nx=1      ; cancels the V_BE of the current source
xch2    vhold2 vss    cap_cmim w=12u l=12u
xch1    vhold1 vss    cap_cmim w=12u l=12u

* hold stack on inp
* Two HBTs and the switch share the 3 V across the stack, because no single
* device may stand more than 1.3 V with LOHOLD low.
xqh2p   inp    vhold2 hup    vss npn13G2 Nx=1
xqh1p   hup    vhold1 hmp    vss npn13G2 Nx=1
xrsp    hmp    hsw    vss rppd w=1u l=34.7u        ; 9 kohm sets about 0.1 mA with LOHOLD high
xrblp   hsw    vss    vss rppd w=0.5u l=97u        ; 50 kohm bleed holds the switch under 1.3 V when off
xmsw    hsw    lohold vss    vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; level shift from VDDL, its drain held near 1.2 V by the bleed when off

* matching stack on inn
xqh2n   inn    vhold2 hun    vss npn13G2 Nx=1
xqh1n   hun    vhold1 hmn    vss npn13G2 Nx=1
xrsn    hmn    hoff   vss rppd w=1u l=34.7u
xrbln   hoff   vss    vss rppd w=0.5u l=97u

* input followers
xrcf    vcc    cf     vss rppd w=2u l=2.06u        ; drops 0.6 V so the followers stay under 1.3 V when held
xqfp    cf     inp    fp     vss npn13G2 Nx=1
xqfn    cf     inn    fn     vss npn13G2 Nx=1
xrfp    fp     vss    vss rppd w=1u l=7.5u         ; 1 mA sinks
xrfn    fn     vss    vss rppd w=1u l=7.5u
cw_fp   fp     vss 5f
cw_fn   fn     vss 5f

* cascoded pair
xqp     cp     fp     tail   vss npn13G2 Nx=2
xqn     cn     fn     tail   vss npn13G2 Nx=2
xqcp    ckc    vcas   cp     vss npn13G2 Nx=2      ; keeps the OFF collector off the follower-driven pair
xqcn    ckbc   vcas   cn     vss npn13G2 Nx=2
xrkp    cp     vss    vss rppd w=0.5u l=58u        ; 30 kohm keep-alive holds the OFF cascode's V_BE
xrkn    cn     vss    vss rppd w=0.5u l=58u
xqtail  tail   bsink  stail  vss npn13G2 Nx=2      ; 2.5 mA pair tail
xrtail  stail  vss    vss rppd w=2u l=1.2u
xrlp    vcc    ckbc   vss rppd w=2u l=0.97u        ; 160 ohm, 0.4 V swing
xrln    vcc    ckc    vss rppd w=2u l=0.97u
cw_cp   ckc    vss 8f
cw_cn   ckbc   vss 8f

* cascode bias
xrct    vcc    vcas   vss rppd w=1u l=3.6u         ; VCC - 0.3 V
xrcb    vcas   vss    vss rppd w=1u l=38.6u
xccas   vcas   vss    cap_cmim w=12u l=12u

* output followers
xqop    vcc    ckc    ck     vss npn13G2 Nx=2
xqon    vcc    ckbc   ckb    vss npn13G2 Nx=2
xrop    ck     vss    vss rppd w=2u l=5.56u        ; 3 mA for the six clock pairs
xron    ckb    vss    vss rppd w=2u l=5.56u
cw_ck   ck     vss 10f
cw_ckb  ckb    vss 10f

* tail bias
* The base tracks V_BE + 0.21 (VCC - V_BE), so the tail keeps headroom at slow_cold
* and stays under 1.3 V at fast_hot.
xrst    vcc    bsink  vss rppd w=1u l=29.9u
xqsref  bsink  bsink  sref   vss npn13G2 Nx=1
xrsref  sref   vss    vss rppd w=1u l=7.7u
xcsink  bsink  vss    cap_cmim w=12u l=12u

.ends lo_buffer
