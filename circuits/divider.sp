* ==========================================================================
* divider.sp
* ECL master-slave divide-by-2
* ==========================================================================

.subckt divider ck ckb lohold m mb s sb vcc vss

* --------------------------------------------------------------------------
* Master latch, transparent while CK is high
* --------------------------------------------------------------------------

* The shared top resistor drops the outputs 0.2 V under VCC, so the retimer's
* upper pairs stay out of saturation at their 0.55 V output swing.
xr_master_top     vcc           master_top    vss  rppd    w=8u l=1.1u    ; 44 ohm carries the whole 4.3 mA tail
xr_master_p       master_top    m             vss  rppd    w=4u l=1.0u    ; 82 ohm, 4.3 mA gives 0.35 V swing
xr_master_n       master_top    mb            vss  rppd    w=4u l=1.0u

xq_master_data_p  mb            sb            master_data  vss npn13G2 Nx=2  ; full 4.3 mA tail, near peak fT
xq_master_data_n  m             s             master_data  vss npn13G2 Nx=2
xq_master_hold_p  mb            m             master_hold  vss npn13G2 Nx=2  ; same size as data pair, equal delay
xq_master_hold_n  m             mb            master_hold  vss npn13G2 Nx=2

xq_master_dummy_p m             master_top    master_dummy_p vss npn13G2 Nx=2  ; same load and keep-alive current on M as the preset device on S
xq_master_dummy_n mb            master_top    master_dummy_n vss npn13G2 Nx=2  ; same load and keep-alive current on MB as the dummy on SB
xr_master_dummy_p master_dummy_p vss          vss  rppd    w=0.5u l=227u  ; 117 kohm, 20 uA
xr_master_dummy_n master_dummy_n vss          vss  rppd    w=0.5u l=227u

xq_master_clock_p master_data   ck            master_tail  vss npn13G2 Nx=2  ; full 4.3 mA tail, near peak fT
xq_master_clock_n master_hold   ckb           master_tail  vss npn13G2 Nx=2

xq_master_sink    master_tail   bias          master_sink  vss npn13G2 Nx=2  ; 4.3 mA at tt, 2.2 mA per emitter
xr_master_sink    master_sink   vss           vss  rppd    w=4u l=1.75u   ; 131 ohm, 0.57 V at tt

* --------------------------------------------------------------------------
* Slave latch, transparent while CKB is high
* --------------------------------------------------------------------------

xr_slave_top      vcc           slave_top     vss  rppd    w=8u l=1.1u    ; 44 ohm, the same 0.2 V drop
xr_slave_p        slave_top     s             vss  rppd    w=4u l=1.0u    ; 82 ohm, 4.3 mA gives 0.35 V swing
xr_slave_n        slave_top     sb            vss  rppd    w=4u l=1.0u

xq_slave_data_p   sb            m             slave_data   vss npn13G2 Nx=2  ; full 4.3 mA tail, near peak fT
xq_slave_data_n   s             mb            slave_data   vss npn13G2 Nx=2
xq_slave_hold_p   sb            s             slave_hold   vss npn13G2 Nx=2  ; same size as data pair, equal delay
xq_slave_hold_n   s             sb            slave_hold   vss npn13G2 Nx=2

xq_slave_clock_p  slave_data    ckb           slave_tail   vss npn13G2 Nx=2  ; full 4.3 mA tail, near peak fT
xq_slave_clock_n  slave_hold    ck            slave_tail   vss npn13G2 Nx=2

xq_slave_sink     slave_tail    bias          slave_sink   vss npn13G2 Nx=2  ; 4.3 mA at tt, 2.2 mA per emitter
xr_slave_sink     slave_sink    vss           vss  rppd    w=4u l=1.75u   ; 131 ohm, 0.57 V at tt

* --------------------------------------------------------------------------
* Sink bias
* --------------------------------------------------------------------------

* The reference is a degenerated diode fed from VCC, so the sink degeneration
* sees a fixed fraction of VCC - V_BE. This keeps the sink V_CE under 1.3 V
* at fast_hot and leaves headroom at slow_cold.
xr_bias           vcc           bias          vss  rppd    w=1u l=15.4u   ; 4.1 kohm, 0.43 mA reference
xq_bias           bias          bias          bias_sink    vss npn13G2 Nx=1  ; 1:10 mirror to the sinks
xr_bias_sink      bias_sink     vss           vss  rppd    w=1u l=5.7u    ; 1.55 kohm, sets sink degeneration

* --------------------------------------------------------------------------
* Hold preset
* --------------------------------------------------------------------------

* LOHOLD stops the clock with CK high, so the slave latch holds. Held, the
* preset path sinks about one tail current more from S through a stack like
* the slave's own, more than the latch can regenerate against, so S is low.
xq_preset         s             slave_top     preset_top   vss npn13G2 Nx=2  ; base at the output high level, takes S low
xq_preset_clock   preset_top    ck            preset_tail  vss npn13G2 Nx=2  ; at the clock level, so no device stands more than 1.3 V
xq_preset_sink    preset_tail   bias          preset_sink  vss npn13G2 Nx=2  ; copy of the slave sink
xr_preset_sink    preset_sink   preset_foot   vss  rppd    w=4u l=0.35u   ; 40 ohm, with the switch near the slave sink's 131 ohm
xm_preset_switch  preset_foot   lohold        vss          vss  sg13_lv_nmos w=10u l=0.13u as=3.4p ad=3.4p ps=20.68u pd=20.68u ; 90 ohm, 20 um and wider stalled the held operating point at fast_hot
xr_preset_keep    preset_foot   vss           vss  rppd    w=0.5u l=58u   ; 30 kohm keeps 20 uA in the path when running

* matching path on SB, always at the keep-alive current
xq_dummy          sb            slave_top     dummy_top    vss npn13G2 Nx=2  ; same load on SB as the preset device on S
xq_dummy_clock    dummy_top     ckb           dummy_tail   vss npn13G2 Nx=2  ; same load on CKB as the preset path on CK
xq_dummy_sink     dummy_tail    bias          dummy_sink   vss npn13G2 Nx=2
xr_dummy_sink     dummy_sink    dummy_foot    vss  rppd    w=4u l=0.35u   ; 40 ohm, as the preset sink
xr_dummy_keep     dummy_foot    vss           vss  rppd    w=0.5u l=58u   ; 30 kohm, the same 20 uA into SB

* --------------------------------------------------------------------------
* Wire estimates
* --------------------------------------------------------------------------

cw_m              m             vss           5f
cw_mb             mb            vss           5f
cw_s              s             vss           5f
cw_sb             sb            vss           5f
cw_ck             ck            vss           5f
cw_ckb            ckb           vss           5f
cw_master_tail    master_tail   vss           3f
cw_slave_tail     slave_tail    vss           3f

.ends divider
