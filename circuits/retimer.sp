* ==========================================================================
* retimer.sp
* Four series-gated ECL AND gates with LO drivers
* ==========================================================================

* One double-balanced gate. The clock phase steers the tail on the lower
* level; its complement feeds a single upper device whose collector returns to
* the output, so every lower collector sits two V_BE under VCC.
.subckt and_gate clk clkb dat datb out vcc vup bsink vss
xqlow   upper  clk    tail   vss npn13G2 Nx=2      ; 3.2 mA tail
xqlowb  bal    clkb   tail   vss npn13G2 Nx=2
xqdat   nand   dat    upper  vss npn13G2 Nx=2
xqdatb  yand   datb   upper  vss npn13G2 Nx=2
xqbal   yand   vup    bal    vss npn13G2 Nx=2      ; keeps the CKB-side collector off VCC
xrnand  vcc    nand   vss rppd w=2u l=1.06u        ; 170 ohm, matches the output load
xryand  vcc    yand   vss rppd w=2u l=1.06u        ; 170 ohm, 0.55 V pulse
xqtail  tail   bsink  stail  vss npn13G2 Nx=2
xrtail  stail  vss    vss rppd w=2u l=1.28u        ; 200 ohm
cw_up   upper  vss 4f
cw_sp   bal    vss 4f
cw_y    yand   vss 6f
cw_n    nand   vss 4f

* driver into C_LO
xqdrv   vdrv   yand   out    vss npn13G2 Nx=2
xrdrv   out    vss    vss rppd w=2u l=4.4u         ; 600 ohm, about 3.5 mA for the 25% edges
xrcol   vcc    vdrv   vss rppd w=4u l=0.66u        ; 60 ohm keeps the driver under 1.3 V
cw_out  out    vss 30f
.ends and_gate

.subckt retimer ck ckb m mb s sb p0 p90 p180 p270 vcc vss

* gates
xand0    ck   ckb  sb  s   p0    vcc vup bsink vss and_gate
xand90   ckb  ck   m   mb  p90   vcc vup bsink vss and_gate
xand180  ck   ckb  s   sb  p180  vcc vup bsink vss and_gate
xand270  ckb  ck   mb  m   p270  vcc vup bsink vss and_gate

* upper bal   bias, near the middle of the divider swing
xrut    vcc    vup    vss rppd w=1u l=1.28u        ; 400 ohm
xrub    vup    vss    vss rppd w=1u l=32.8u        ; 8.5 kohm
xcup    vup    vss    cap_cmim w=12u l=12u

* tail bias
* The base tracks V_BE + 0.28 (VCC - V_BE), so the tails keep headroom at
* slow_cold and stay under 1.3 V at fast_hot.
xrst    vcc    bsink  vss rppd w=1u l=27.4u        ; 7.1 kohm
xqsref  bsink  bsink  sref   vss npn13G2 Nx=1
xrsref  sref   vss    vss rppd w=1u l=10u          ; 2.65 kohm
xcsink  bsink  vss    cap_cmim w=12u l=12u

* wires
cw_ck   ck     vss 20f
cw_ckb  ckb    vss 20f

.ends retimer
