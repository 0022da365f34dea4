* ==========================================================================
* divider.sp
* ECL master-slave divide-by-2
* ==========================================================================

.subckt divider ck ckb m mb s sb vcc vss

* --------------------------------------------------------------------------
* Master latch, transparent while CK is high
* --------------------------------------------------------------------------

* The shared top resistor drops the outputs 0.2 V under VCC, so the retimer's
* upper pairs stay out of saturation at their 0.55 V output swing.
xr_master_top     vcc           master_top    vss  rppd    w=8u l=1.1u    ; 44 ohm carries the whole 4.3 mA tail
xr_master_p       master_top    m             vss  rppd    w=4u l=1.0u    ; 82 ohm, 4.3 mA gives 0.35 V swing
xr_master_n       master_top    mb            vss  rppd    w=4u l=1.0u    ; 82 ohm, 4.3 mA gives 0.35 V swing

xq_master_data_p  mb            sb            master_data  vss npn13G2 Nx=2  ; full 4.3 mA tail, near peak fT
xq_master_data_n  m             s             master_data  vss npn13G2 Nx=2  ; full 4.3 mA tail, near peak fT
xq_master_hold_p  mb            m             master_hold  vss npn13G2 Nx=2  ; same size as data pair, equal delay
xq_master_hold_n  m             mb            master_hold  vss npn13G2 Nx=2  ; same size as data pair, equal delay

xq_master_clock_p master_data   ck            master_tail  vss npn13G2 Nx=2  ; full 4.3 mA tail, near peak fT
xq_master_clock_n master_hold   ckb           master_tail  vss npn13G2 Nx=2  ; full 4.3 mA tail, near peak fT

xq_master_sink    master_tail   bias          master_sink  vss npn13G2 Nx=2  ; 4.3 mA at tt, 2.2 mA per emitter
xr_master_sink    master_sink   vss           vss  rppd    w=4u l=1.75u   ; 131 ohm, 0.57 V at tt

* --------------------------------------------------------------------------
* Slave latch, transparent while CKB is high
* --------------------------------------------------------------------------

xr_slave_top      vcc           slave_top     vss  rppd    w=8u l=1.1u    ; 44 ohm, the same 0.2 V drop
xr_slave_p        slave_top     s             vss  rppd    w=4u l=1.0u    ; 82 ohm, 4.3 mA gives 0.35 V swing
xr_slave_n        slave_top     sb            vss  rppd    w=4u l=1.0u    ; 82 ohm, 4.3 mA gives 0.35 V swing

xq_slave_data_p   sb            m             slave_data   vss npn13G2 Nx=2  ; full 4.3 mA tail, near peak fT
xq_slave_data_n   s             mb            slave_data   vss npn13G2 Nx=2  ; full 4.3 mA tail, near peak fT
xq_slave_hold_p   sb            s             slave_hold   vss npn13G2 Nx=2  ; same size as data pair, equal delay
xq_slave_hold_n   s             sb            slave_hold   vss npn13G2 Nx=2  ; same size as data pair, equal delay

xq_slave_clock_p  slave_data    ckb           slave_tail   vss npn13G2 Nx=2  ; full 4.3 mA tail, near peak fT
xq_slave_clock_n  slave_hold    ck            slave_tail   vss npn13G2 Nx=2  ; full 4.3 mA tail, near peak fT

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
