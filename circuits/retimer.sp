* ==========================================================================
* retimer.sp
* Four series-gated ECL AND gates with LO drivers
* ==========================================================================

* One double-balanced gate. The clock phase steers the tail on the lower
* level; its complement feeds a single upper device whose collector returns to
* the output, so every lower collector sits two V_BE under VCC. Resistor
* widths hold each DC current on one row of cuts at the head.
.subckt and_gate clock clock_bar data data_bar out vcc upper_bias sink_bias vss
xq_clock         upper            clock        tail            vss npn13G2 Nx=2   ; 2.9 mA tail at tt
xq_clock_bar     balance          clock_bar    tail            vss npn13G2 Nx=2
xq_data          nand             data         upper           vss npn13G2 Nx=2
xq_data_bar      and_output       data_bar     upper           vss npn13G2 Nx=2
xq_balance       and_output       upper_bias   balance         vss npn13G2 Nx=2   ; keeps the CKB-side collector off VCC
xr_nand          vcc              nand         vss rppd w=4u l=2.38u              ; 172 ohm, matches the output load
xr_and           vcc              and_output   vss rppd w=4u l=2.38u              ; 172 ohm, 0.5 V pulse at tt
xq_tail          tail             sink_bias    tail_emitter    vss npn13G2 Nx=2
xr_tail          tail_emitter     vss          vss rppd w=4.5u l=3.205u           ; 200 ohm
cw_upper         upper            vss          4f
cw_balance       balance          vss          4f
cw_and_output    and_output       vss          6f
cw_nand          nand             vss          4f

* driver into C_LO
xq_driver        driver_collector and_output   out             vss npn13G2 Nx=2
xr_driver        out              vss          vss rppd w=5u l=11.34u             ; 600 ohm, about 3.5 mA for the 25% edges
xr_collector     vcc              driver_collector vss rppd w=5u l=0.895u         ; 60 ohm keeps the driver under 1.3 V
cw_out           out              vss          30f
.ends and_gate

.subckt retimer ck ckb m mb s sb p0 p90 p180 p270 vcc vss

* gates
xand0            ck    ckb   sb    s     p0    vcc upper_bias sink_bias vss and_gate
xand90           ckb   ck    m     mb    p90   vcc upper_bias sink_bias vss and_gate
xand180          ck    ckb   s     sb    p180  vcc upper_bias sink_bias vss and_gate
xand270          ckb   ck    mb    m     p270  vcc upper_bias sink_bias vss and_gate

* upper balance bias, near the middle of the divider swing
xr_upper_top     vcc              upper_bias     vss rppd w=1u l=1.28u            ; 400 ohm
xr_upper_bottom  upper_bias       vss            vss rppd w=1u l=32.8u            ; 8.5 kohm
xc_upper         vss              upper_bias     cap_cmim w=12u l=12u

* tail bias
* A shunt reference holds the sink bases at one V_BE plus 6.4 times the Delta
* V_BE across xr_delta, so the tail current and the pulse swing grow with
* absolute temperature, as v_T does, and hardly move with VCC. It is fed by a
* resistor, so it needs no start-up.
xr_sink_feed      vcc              sink_bias      vss rppd w=2u l=12.75u           ; 1.7 kohm, 1.1 mA at tt, at least 0.18 mA left in the shunt at 3.0 V
xq_sink_drop      sink_bias        sink_bias      shunt_collector vss npn13G2 Nx=1  ; holds the shunt's V_CE near 0.7 V
xq_sink_shunt     shunt_collector  ptat_collector vss            vss npn13G2 Nx=1
xr_ptat           sink_bias        ptat_collector vss rppd w=1u l=21.73u           ; 5.7 kohm, 0.59 V across the tail resistors at tt
xq_ptat           ptat_collector   ptat_base      ptat_emitter   vss npn13G2 Nx=8   ; eight times the diode's area
xr_delta          ptat_emitter     vss            vss rppd w=1u l=3.19u            ; 900 ohm, 0.11 mA from 0.1 V of Delta V_BE
xq_ptat_diode     ptat_base        ptat_base      vss            vss npn13G2 Nx=1
xr_diode_feed     sink_bias        ptat_base      vss rppd w=1u l=5.885u           ; 1.6 kohm, 0.4 mA, four times the Delta V_BE device's current
xc_sink           vss              sink_bias      cap_cmim w=12u l=12u

* wires
cw_ck   ck     vss 20f
cw_ckb  ckb    vss 20f

.ends retimer
