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
xinvp7  leg7   b7     vddl   vddl sg13_lv_pmos w=80u l=0.13u ng=16 as=27.2p ad=27.2p ps=160.68u pd=160.68u ; about 100 ohm, 0.4% of the leg
xinvn7  leg7   b7     vss    vss  sg13_lv_nmos w=32u l=0.13u ng=8 as=10.88p ad=10.88p ps=64.68u pd=64.68u ; about 100 ohm, 0.4% of the leg
xinvp6  leg6   b6     vddl   vddl sg13_lv_pmos w=80u l=0.13u ng=16 as=27.2p ad=27.2p ps=160.68u pd=160.68u ; about 100 ohm, 0.4% of the leg
xinvn6  leg6   b6     vss    vss  sg13_lv_nmos w=32u l=0.13u ng=8 as=10.88p ad=10.88p ps=64.68u pd=64.68u ; about 100 ohm, 0.4% of the leg
xinvp5  leg5   b5     vddl   vddl sg13_lv_pmos w=80u l=0.13u ng=16 as=27.2p ad=27.2p ps=160.68u pd=160.68u ; about 100 ohm, 0.4% of the leg
xinvn5  leg5   b5     vss    vss  sg13_lv_nmos w=32u l=0.13u ng=8 as=10.88p ad=10.88p ps=64.68u pd=64.68u ; about 100 ohm, 0.4% of the leg
xinvp4  leg4   b4     vddl   vddl sg13_lv_pmos w=80u l=0.13u ng=16 as=27.2p ad=27.2p ps=160.68u pd=160.68u ; about 100 ohm, 0.4% of the leg
xinvn4  leg4   b4     vss    vss  sg13_lv_nmos w=32u l=0.13u ng=8 as=10.88p ad=10.88p ps=64.68u pd=64.68u ; about 100 ohm, 0.4% of the leg
xinvp3  leg3   b3     vddl   vddl sg13_lv_pmos w=80u l=0.13u ng=16 as=27.2p ad=27.2p ps=160.68u pd=160.68u ; about 100 ohm, 0.4% of the leg
xinvn3  leg3   b3     vss    vss  sg13_lv_nmos w=32u l=0.13u ng=8 as=10.88p ad=10.88p ps=64.68u pd=64.68u ; about 100 ohm, 0.4% of the leg
xinvp2  leg2   b2     vddl   vddl sg13_lv_pmos w=80u l=0.13u ng=16 as=27.2p ad=27.2p ps=160.68u pd=160.68u ; about 100 ohm, 0.4% of the leg
xinvn2  leg2   b2     vss    vss  sg13_lv_nmos w=32u l=0.13u ng=8 as=10.88p ad=10.88p ps=64.68u pd=64.68u ; about 100 ohm, 0.4% of the leg
xinvp1  leg1   b1     vddl   vddl sg13_lv_pmos w=80u l=0.13u ng=16 as=27.2p ad=27.2p ps=160.68u pd=160.68u ; about 100 ohm, 0.4% of the leg
xinvn1  leg1   b1     vss    vss  sg13_lv_nmos w=32u l=0.13u ng=8 as=10.88p ad=10.88p ps=64.68u pd=64.68u ; about 100 ohm, 0.4% of the leg
xinvp0  leg0   b0     vddl   vddl sg13_lv_pmos w=80u l=0.13u ng=16 as=27.2p ad=27.2p ps=160.68u pd=160.68u ; about 100 ohm, 0.4% of the leg
xinvn0  leg0   b0     vss    vss  sg13_lv_nmos w=32u l=0.13u ng=8 as=10.88p ad=10.88p ps=64.68u pd=64.68u ; about 100 ohm, 0.4% of the leg

* --------------------------------------------------------------------------
* R-2R ladder
* --------------------------------------------------------------------------

* The legs are 25 kohm units of 384 um2, which match to about 0.1% and
* settle in a few ns. Each series element is half a unit, shortened by
* 0.13 um so that its two end resistances leave the 2:1 ratio exact. The
* inverters flip the code, so the termination returns to VDDL and code 128
* sits at VDDL/2.
xleg7   leg7   node7  vss    rppd w=2u l=192u ; 2R
xleg6   leg6   node6  vss    rppd w=2u l=192u ; 2R
xleg5   leg5   node5  vss    rppd w=2u l=192u ; 2R
xleg4   leg4   node4  vss    rppd w=2u l=192u ; 2R
xleg3   leg3   node3  vss    rppd w=2u l=192u ; 2R
xleg2   leg2   node2  vss    rppd w=2u l=192u ; 2R
xleg1   leg1   node1  vss    rppd w=2u l=192u ; 2R
xleg0   leg0   node0  vss    rppd w=2u l=192u ; 2R
xterm   vddl   node0  vss    rppd w=2u l=192u ; 2R termination
xser6   node6  node7  vss    rppd w=2u l=95.87u ; R, half unit trimmed for the end resistance
xser5   node5  node6  vss    rppd w=2u l=95.87u ; R, half unit trimmed for the end resistance
xser4   node4  node5  vss    rppd w=2u l=95.87u ; R, half unit trimmed for the end resistance
xser3   node3  node4  vss    rppd w=2u l=95.87u ; R, half unit trimmed for the end resistance
xser2   node2  node3  vss    rppd w=2u l=95.87u ; R, half unit trimmed for the end resistance
xser1   node1  node2  vss    rppd w=2u l=95.87u ; R, half unit trimmed for the end resistance
xser0   node0  node1  vss    rppd w=2u l=95.87u ; R, half unit trimmed for the end resistance

* --------------------------------------------------------------------------
* Mid-scale replica
* --------------------------------------------------------------------------

* VDDL/2 behind 12.5 kohm, the ladder's level and resistance at code 128
xhalfu  vddl   half   vss    rppd w=2u l=192u ; unit from VDDL
xhalfd  half   vss    vss    rppd w=2u l=192u ; unit to ground

* --------------------------------------------------------------------------
* Lift to the pair bases
* --------------------------------------------------------------------------

* A divider from VCC lifts each base to about VCC - 1.0 V, so the bases track
* VCC with the summing nodes. The ladder swing reaches the base scaled by
* 0.37, and the lift draws about 15 uA through the ladder.
xseriesn node7  basen  vss    rppd w=1u l=385u ; 100 kohm
xseriesp half   basep  vss    rppd w=1u l=385u ; 100 kohm
xliftn  vcc    basen  vss    rppd w=1u l=254u ; 66 kohm, base at VCC - 1.0 V
xliftp  vcc    basep  vss    rppd w=1u l=254u ; 66 kohm

* --------------------------------------------------------------------------
* Output pair
* --------------------------------------------------------------------------

* The ladder falls as the code rises, so its device feeds outn. The full
* scale is 0.185 VDDL over R_E plus r_e, +-50 uA at tt, and is resized with
* xrep and xren alone.

* Self-heating is switched off (selft=0) in the pair. Each device takes at
* most 65 uW and warms by under 0.8 K, which moves the full scale by 0.1%
* and no code step. With self-heating on, the held receiver's operating
* point failed at one mismatch seed.
xqn     outn   basen  emitn  vss  npn13G2 Nx=1 selft=0 ; 28 to 85 uA at tt
xqp     outp   basep  emitp  vss  npn13G2 Nx=1 selft=0 ; 28 to 85 uA at tt
xrep    emitp  tail   vss    rppd w=1u l=14.6u ; 4 kohm, sets the full scale
xren    emitn  tail   vss    rppd w=1u l=14.6u ; 4 kohm, sets the full scale
xrtail  tail   vss    vss    rppd w=1u l=44.6u ; 11.6 kohm, 110 uA

* --------------------------------------------------------------------------
* Wire estimates
* --------------------------------------------------------------------------

cw_outp   outp   vss 20f
cw_outn   outn   vss 20f
cw_node7  node7  vss 10f
cw_half   half   vss 5f
cw_basen  basen  vss 5f
cw_basep  basep  vss 5f
cw_tail   tail   vss 3f

.ends trim_dac
