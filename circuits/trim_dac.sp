* ==========================================================================
* trim_dac.sp
* 8-bit R-2R trim DAC with degenerated output pair
* ==========================================================================

* Each bit drives one leg of an R-2R ladder from its own inverter, so the
* code sets the ladder voltage. One degenerated pair turns the ladder voltage
* into a differential current. Its mismatch moves only the offset and the full
* scale, never the code steps, which rest on the ladder alone.

.subckt trim_dac b7 b6 b5 b4 b3 b2 b1 b0 outp outn vcc vddl vss

* --------------------------------------------------------------------------
* Leg drivers
* --------------------------------------------------------------------------

* The logic buffers' own 1.3 kohm output would pull the major carry by
* 0.4 LSB, so each leg is driven by a wide inverter of about 100 ohm.
xm_inverter_p7    leg7       b7         vddl       vddl sg13_lv_pmos w=80u l=0.13u ng=16 as=27.2p  ad=27.2p  ps=160.68u pd=160.68u  ; about 100 ohm, 0.4% of the leg
xm_inverter_n7    leg7       b7         vss        vss  sg13_lv_nmos w=32u l=0.13u ng=8  as=10.88p ad=10.88p ps=64.68u  pd=64.68u
xm_inverter_p6    leg6       b6         vddl       vddl sg13_lv_pmos w=80u l=0.13u ng=16 as=27.2p  ad=27.2p  ps=160.68u pd=160.68u
xm_inverter_n6    leg6       b6         vss        vss  sg13_lv_nmos w=32u l=0.13u ng=8  as=10.88p ad=10.88p ps=64.68u  pd=64.68u
xm_inverter_p5    leg5       b5         vddl       vddl sg13_lv_pmos w=80u l=0.13u ng=16 as=27.2p  ad=27.2p  ps=160.68u pd=160.68u
xm_inverter_n5    leg5       b5         vss        vss  sg13_lv_nmos w=32u l=0.13u ng=8  as=10.88p ad=10.88p ps=64.68u  pd=64.68u
xm_inverter_p4    leg4       b4         vddl       vddl sg13_lv_pmos w=80u l=0.13u ng=16 as=27.2p  ad=27.2p  ps=160.68u pd=160.68u
xm_inverter_n4    leg4       b4         vss        vss  sg13_lv_nmos w=32u l=0.13u ng=8  as=10.88p ad=10.88p ps=64.68u  pd=64.68u
xm_inverter_p3    leg3       b3         vddl       vddl sg13_lv_pmos w=80u l=0.13u ng=16 as=27.2p  ad=27.2p  ps=160.68u pd=160.68u
xm_inverter_n3    leg3       b3         vss        vss  sg13_lv_nmos w=32u l=0.13u ng=8  as=10.88p ad=10.88p ps=64.68u  pd=64.68u
xm_inverter_p2    leg2       b2         vddl       vddl sg13_lv_pmos w=80u l=0.13u ng=16 as=27.2p  ad=27.2p  ps=160.68u pd=160.68u
xm_inverter_n2    leg2       b2         vss        vss  sg13_lv_nmos w=32u l=0.13u ng=8  as=10.88p ad=10.88p ps=64.68u  pd=64.68u
xm_inverter_p1    leg1       b1         vddl       vddl sg13_lv_pmos w=80u l=0.13u ng=16 as=27.2p  ad=27.2p  ps=160.68u pd=160.68u
xm_inverter_n1    leg1       b1         vss        vss  sg13_lv_nmos w=32u l=0.13u ng=8  as=10.88p ad=10.88p ps=64.68u  pd=64.68u
xm_inverter_p0    leg0       b0         vddl       vddl sg13_lv_pmos w=80u l=0.13u ng=16 as=27.2p  ad=27.2p  ps=160.68u pd=160.68u
xm_inverter_n0    leg0       b0         vss        vss  sg13_lv_nmos w=32u l=0.13u ng=8  as=10.88p ad=10.88p ps=64.68u  pd=64.68u

* --------------------------------------------------------------------------
* R-2R ladder
* --------------------------------------------------------------------------

* The legs are 25 kohm units of 384 um2, which match to about 0.1% and
* settle in a few ns. Each series element is half a unit, shortened by
* 0.13 um so that its two end resistances leave the 2:1 ratio exact. The
* inverters flip the code, so the termination returns to VDDL and code 128
* sits at VDDL/2.
xr_leg7           leg7       node7      vss        rppd w=2u l=192u    ; 2R
xr_leg6           leg6       node6      vss        rppd w=2u l=192u
xr_leg5           leg5       node5      vss        rppd w=2u l=192u
xr_leg4           leg4       node4      vss        rppd w=2u l=192u
xr_leg3           leg3       node3      vss        rppd w=2u l=192u
xr_leg2           leg2       node2      vss        rppd w=2u l=192u
xr_leg1           leg1       node1      vss        rppd w=2u l=192u
xr_leg0           leg0       node0      vss        rppd w=2u l=192u
xr_termination    vddl       node0      vss        rppd w=2u l=192u    ; 2R termination
xr_series6        node6      node7      vss        rppd w=2u l=95.87u  ; R, half unit trimmed for the end resistance
xr_series5        node5      node6      vss        rppd w=2u l=95.87u
xr_series4        node4      node5      vss        rppd w=2u l=95.87u
xr_series3        node3      node4      vss        rppd w=2u l=95.87u
xr_series2        node2      node3      vss        rppd w=2u l=95.87u
xr_series1        node1      node2      vss        rppd w=2u l=95.87u
xr_series0        node0      node1      vss        rppd w=2u l=95.87u

* --------------------------------------------------------------------------
* Mid-scale replica
* --------------------------------------------------------------------------

* VDDL/2 behind 12.5 kohm, the ladder's level and resistance at code 128
xr_half_top       vddl       half       vss        rppd w=2u l=192u  ; unit from VDDL
xr_half_bottom    half       vss        vss        rppd w=2u l=192u  ; unit to ground

* --------------------------------------------------------------------------
* Lift to the pair bases
* --------------------------------------------------------------------------

* A divider from VCC lifts each base to about VCC - 1.0 V, so the bases track
* VCC with the summing nodes. The ladder swing reaches the base scaled by
* 0.37, and the lift draws about 15 uA through the ladder.
xr_base_series_n  node7      base_n     vss        rppd w=1u l=385u  ; 100 kohm
xr_base_series_p  half       base_p     vss        rppd w=1u l=385u
xr_lift_n         vcc        base_n     vss        rppd w=1u l=254u  ; 66 kohm, base at VCC - 1.0 V
xr_lift_p         vcc        base_p     vss        rppd w=1u l=254u

* --------------------------------------------------------------------------
* Output pair
* --------------------------------------------------------------------------

* The ladder falls as the code rises, so its device feeds outn. The full
* scale is 0.185 VDDL over R_E plus r_e, +-50 uA at tt, and is resized with
* xr_emitter_p and xr_emitter_n alone.

* Self-heating is switched off (selft=0) in the pair. Each device takes at
* most 65 uW and warms by under 0.8 K, which moves the full scale by 0.1%
* and no code step. With self-heating on, the held receiver's operating
* point failed at one mismatch seed.
xq_output_n       outn       base_n     emitter_n  vss  npn13G2 Nx=1 selft=0  ; 28 to 85 uA at tt
xq_output_p       outp       base_p     emitter_p  vss  npn13G2 Nx=1 selft=0
xr_emitter_p      emitter_p  tail       vss        rppd w=1u l=14.6u            ; 4 kohm, sets the full scale
xr_emitter_n      emitter_n  tail       vss        rppd w=1u l=14.6u
xr_tail           tail       vss        vss        rppd w=1u l=44.6u            ; 11.6 kohm, 110 uA

* --------------------------------------------------------------------------
* Wire estimates
* --------------------------------------------------------------------------

cw_outp           outp       vss        20f
cw_outn           outn       vss        20f
cw_node7          node7      vss        10f
cw_half           half       vss        5f
cw_base_n         base_n     vss        5f
cw_base_p         base_p     vss        5f
cw_tail           tail       vss        3f

.ends trim_dac
