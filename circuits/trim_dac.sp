* ==========================================================================
* trim_dac.sp
* 8-bit differential current-steering trim DAC
* ==========================================================================

.subckt trim_dac b7 b6 b5 b4 b3 b2 b1 b0 outp outn vcc vddl vss

* --------------------------------------------------------------------------
* Bias
* --------------------------------------------------------------------------

* sink base reference
xrref   vcc    vbias vss    rppd w=0.5u l=351u ; 12 uA at tt, sets 0.48 V across every unit resistor
xqref1  vbias  vbias eref   vss  npn13G2 Nx=4 ; one unit
xqref2  vbias  vbias eref   vss  npn13G2 Nx=4 ; one unit
xqref3  vbias  vbias eref   vss  npn13G2 Nx=4 ; one unit
xqref4  vbias  vbias eref   vss  npn13G2 Nx=4 ; one unit
xmref   eref   vddl  dref   vss  sg13_lv_nmos w=32u l=0.13u ng=4 as=10.88p ad=10.88p ps=64.68u pd=64.68u ; replica of four unit switches, on
xrdref1 dref   vss   vss    rppd w=1u l=600u ; unit resistor
xrdref2 dref   vss   vss    rppd w=1u l=600u ; unit resistor
xrdref3 dref   vss   vss    rppd w=1u l=600u ; unit resistor
xrdref4 dref   vss   vss    rppd w=1u l=600u ; unit resistor

* cascode base, 0.65 VCC
* The cascode base follows VCC by ratio. This holds the output cascodes and the
* switches under 1.3 V V_CE at 3.6 V while the outputs sit at VCC - 0.75 V.
xrcas1  vcc    vcasc vss    rppd w=0.5u l=175u ; 13 uA divider, upper leg
xrcas2  vcasc  vss   vss    rppd w=0.5u l=325u ; lower leg

* idle emitter level, about 0.27 V below the sink bases
* Idle switch emitters are pulled here rather than to VDDL, so every off HBT
* keeps a small forward V_BE and no nmos drain rises above VDDL. The kit's
* self-heating model returns NaN at zero V_BE.
xridle1 vbias  vidle vss    rppd w=0.5u l=105u ; 5 uA divider, 0.4 of the reference V_BE
xridle2 vidle  eref  vss    rppd w=0.5u l=158u ; lower leg

* cascode keep-alive
* Each output cascode always carries about 0.5 uA, taken from the reference
* emitter node, so that neither summing-node cascode is left at zero current.
* At code 0 midp would otherwise float up near the cascode base, and the first
* switch to turn on would see about 1.45 V V_CE at 3.6 V and settle slowly.
xqkp    midp   vbias eref   vss  npn13G2 Nx=1 ; 1/18 of the reference emitter area
xqkn    midn   vbias eref   vss  npn13G2 Nx=1 ; 1/18 of the reference emitter area

* --------------------------------------------------------------------------
* Output cascodes
* --------------------------------------------------------------------------

xqcp    outp   vcasc midp   vss  npn13G2 Nx=1 ; at most 50 uA, smallest device on the summing node
xqcn    outn   vcasc midn   vss  npn13G2 Nx=1 ; at most 50 uA, smallest device on the summing node

* --------------------------------------------------------------------------
* Bit inverters
* --------------------------------------------------------------------------

xi7p    b7n    b7    vddl   vddl sg13_lv_pmos w=1.12u l=0.13u ng=1 as=0.3808p ad=0.3808p ps=2.92u pd=2.92u ; inv_1 size
xi7n    b7n    b7    vss    vss  sg13_lv_nmos w=0.74u l=0.13u ng=1 as=0.2516p ad=0.2516p ps=2.16u pd=2.16u ; inv_1 size
xi6p    b6n    b6    vddl   vddl sg13_lv_pmos w=1.12u l=0.13u ng=1 as=0.3808p ad=0.3808p ps=2.92u pd=2.92u ; inv_1 size
xi6n    b6n    b6    vss    vss  sg13_lv_nmos w=0.74u l=0.13u ng=1 as=0.2516p ad=0.2516p ps=2.16u pd=2.16u ; inv_1 size
xi5p    b5n    b5    vddl   vddl sg13_lv_pmos w=1.12u l=0.13u ng=1 as=0.3808p ad=0.3808p ps=2.92u pd=2.92u ; inv_1 size
xi5n    b5n    b5    vss    vss  sg13_lv_nmos w=0.74u l=0.13u ng=1 as=0.2516p ad=0.2516p ps=2.16u pd=2.16u ; inv_1 size
xi4p    b4n    b4    vddl   vddl sg13_lv_pmos w=1.12u l=0.13u ng=1 as=0.3808p ad=0.3808p ps=2.92u pd=2.92u ; inv_1 size
xi4n    b4n    b4    vss    vss  sg13_lv_nmos w=0.74u l=0.13u ng=1 as=0.2516p ad=0.2516p ps=2.16u pd=2.16u ; inv_1 size
xi3p    b3n    b3    vddl   vddl sg13_lv_pmos w=1.12u l=0.13u ng=1 as=0.3808p ad=0.3808p ps=2.92u pd=2.92u ; inv_1 size
xi3n    b3n    b3    vss    vss  sg13_lv_nmos w=0.74u l=0.13u ng=1 as=0.2516p ad=0.2516p ps=2.16u pd=2.16u ; inv_1 size
xi2p    b2n    b2    vddl   vddl sg13_lv_pmos w=1.12u l=0.13u ng=1 as=0.3808p ad=0.3808p ps=2.92u pd=2.92u ; inv_1 size
xi2n    b2n    b2    vss    vss  sg13_lv_nmos w=0.74u l=0.13u ng=1 as=0.2516p ad=0.2516p ps=2.16u pd=2.16u ; inv_1 size
xi1p    b1n    b1    vddl   vddl sg13_lv_pmos w=1.12u l=0.13u ng=1 as=0.3808p ad=0.3808p ps=2.92u pd=2.92u ; inv_1 size
xi1n    b1n    b1    vss    vss  sg13_lv_nmos w=0.74u l=0.13u ng=1 as=0.2516p ad=0.2516p ps=2.16u pd=2.16u ; inv_1 size
xi0p    b0n    b0    vddl   vddl sg13_lv_pmos w=1.12u l=0.13u ng=1 as=0.3808p ad=0.3808p ps=2.92u pd=2.92u ; inv_1 size
xi0n    b0n    b0    vss    vss  sg13_lv_nmos w=0.74u l=0.13u ng=1 as=0.2516p ad=0.2516p ps=2.16u pd=2.16u ; inv_1 size

* --------------------------------------------------------------------------
* Upper bits, binary-weighted unit cells
* --------------------------------------------------------------------------

* Each unit is one npn13G2 Nx=4 at 3.1 uA over 0.48 V of rppd. The switch is
* an nmos in the emitter leg, so its gate works from the bit level and the HBT
* above it cascodes it. Every unit has its own instance on each side so that
* the 10% area draws average over the bit.

* bit 7, 8 units
xq7p1   midp   vbias ep7    vss  npn13G2 Nx=4 ; one unit
xq7p2   midp   vbias ep7    vss  npn13G2 Nx=4 ; one unit
xq7p3   midp   vbias ep7    vss  npn13G2 Nx=4 ; one unit
xq7p4   midp   vbias ep7    vss  npn13G2 Nx=4 ; one unit
xq7p5   midp   vbias ep7    vss  npn13G2 Nx=4 ; one unit
xq7p6   midp   vbias ep7    vss  npn13G2 Nx=4 ; one unit
xq7p7   midp   vbias ep7    vss  npn13G2 Nx=4 ; one unit
xq7p8   midp   vbias ep7    vss  npn13G2 Nx=4 ; one unit
xq7n1   midn   vbias en7    vss  npn13G2 Nx=4 ; one unit
xq7n2   midn   vbias en7    vss  npn13G2 Nx=4 ; one unit
xq7n3   midn   vbias en7    vss  npn13G2 Nx=4 ; one unit
xq7n4   midn   vbias en7    vss  npn13G2 Nx=4 ; one unit
xq7n5   midn   vbias en7    vss  npn13G2 Nx=4 ; one unit
xq7n6   midn   vbias en7    vss  npn13G2 Nx=4 ; one unit
xq7n7   midn   vbias en7    vss  npn13G2 Nx=4 ; one unit
xq7n8   midn   vbias en7    vss  npn13G2 Nx=4 ; one unit
xm7p    ep7    b7    deg7   vss  sg13_lv_nmos w=64u l=0.13u ng=8 as=21.76p ad=21.76p ps=128.7u pd=128.7u ; 8 um finger per unit keeps the drop near 1 mV
xm7n    en7    b7n   deg7   vss  sg13_lv_nmos w=64u l=0.13u ng=8 as=21.76p ad=21.76p ps=128.7u pd=128.7u ; 8 um finger per unit keeps the drop near 1 mV
xu7p    ep7    b7    vidle  vddl sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; holds the idle emitter at vidle, long for low leakage
xu7n    en7    b7n   vidle  vddl sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; holds the idle emitter at vidle, long for low leakage
xr7u1   deg7   vss   vss    rppd w=1u l=600u ; unit resistor, 3.1 uA at 0.48 V
xr7u2   deg7   vss   vss    rppd w=1u l=600u ; unit resistor, 3.1 uA at 0.48 V
xr7u3   deg7   vss   vss    rppd w=1u l=600u ; unit resistor, 3.1 uA at 0.48 V
xr7u4   deg7   vss   vss    rppd w=1u l=600u ; unit resistor, 3.1 uA at 0.48 V
xr7u5   deg7   vss   vss    rppd w=1u l=600u ; unit resistor, 3.1 uA at 0.48 V
xr7u6   deg7   vss   vss    rppd w=1u l=600u ; unit resistor, 3.1 uA at 0.48 V
xr7u7   deg7   vss   vss    rppd w=1u l=600u ; unit resistor, 3.1 uA at 0.48 V
xr7u8   deg7   vss   vss    rppd w=1u l=600u ; unit resistor, 3.1 uA at 0.48 V

* bit 6, 4 units
xq6p1   midp   vbias ep6    vss  npn13G2 Nx=4 ; one unit
xq6p2   midp   vbias ep6    vss  npn13G2 Nx=4 ; one unit
xq6p3   midp   vbias ep6    vss  npn13G2 Nx=4 ; one unit
xq6p4   midp   vbias ep6    vss  npn13G2 Nx=4 ; one unit
xq6n1   midn   vbias en6    vss  npn13G2 Nx=4 ; one unit
xq6n2   midn   vbias en6    vss  npn13G2 Nx=4 ; one unit
xq6n3   midn   vbias en6    vss  npn13G2 Nx=4 ; one unit
xq6n4   midn   vbias en6    vss  npn13G2 Nx=4 ; one unit
xm6p    ep6    b6    deg6   vss  sg13_lv_nmos w=32u l=0.13u ng=4 as=10.88p ad=10.88p ps=64.68u pd=64.68u ; 8 um finger per unit keeps the drop near 1 mV
xm6n    en6    b6n   deg6   vss  sg13_lv_nmos w=32u l=0.13u ng=4 as=10.88p ad=10.88p ps=64.68u pd=64.68u ; 8 um finger per unit keeps the drop near 1 mV
xu6p    ep6    b6    vidle  vddl sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; holds the idle emitter at vidle, long for low leakage
xu6n    en6    b6n   vidle  vddl sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; holds the idle emitter at vidle, long for low leakage
xr6u1   deg6   vss   vss    rppd w=1u l=600u ; unit resistor, 3.1 uA at 0.48 V
xr6u2   deg6   vss   vss    rppd w=1u l=600u ; unit resistor, 3.1 uA at 0.48 V
xr6u3   deg6   vss   vss    rppd w=1u l=600u ; unit resistor, 3.1 uA at 0.48 V
xr6u4   deg6   vss   vss    rppd w=1u l=600u ; unit resistor, 3.1 uA at 0.48 V

* bit 5, 2 units
xq5p1   midp   vbias ep5    vss  npn13G2 Nx=4 ; one unit
xq5p2   midp   vbias ep5    vss  npn13G2 Nx=4 ; one unit
xq5n1   midn   vbias en5    vss  npn13G2 Nx=4 ; one unit
xq5n2   midn   vbias en5    vss  npn13G2 Nx=4 ; one unit
xm5p    ep5    b5    deg5   vss  sg13_lv_nmos w=16u l=0.13u ng=2 as=5.44p ad=5.44p ps=32.68u pd=32.68u ; 8 um finger per unit keeps the drop near 1 mV
xm5n    en5    b5n   deg5   vss  sg13_lv_nmos w=16u l=0.13u ng=2 as=5.44p ad=5.44p ps=32.68u pd=32.68u ; 8 um finger per unit keeps the drop near 1 mV
xu5p    ep5    b5    vidle  vddl sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; holds the idle emitter at vidle, long for low leakage
xu5n    en5    b5n   vidle  vddl sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; holds the idle emitter at vidle, long for low leakage
xr5u1   deg5   vss   vss    rppd w=1u l=600u ; unit resistor, 3.1 uA at 0.48 V
xr5u2   deg5   vss   vss    rppd w=1u l=600u ; unit resistor, 3.1 uA at 0.48 V

* bit 4, 1 unit
xq4p1   midp   vbias ep4    vss  npn13G2 Nx=4 ; one unit
xq4n1   midn   vbias en4    vss  npn13G2 Nx=4 ; one unit
xm4p    ep4    b4    deg4   vss  sg13_lv_nmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u ; 8 um finger per unit keeps the drop near 1 mV
xm4n    en4    b4n   deg4   vss  sg13_lv_nmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u ; 8 um finger per unit keeps the drop near 1 mV
xu4p    ep4    b4    vidle  vddl sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; holds the idle emitter at vidle, long for low leakage
xu4n    en4    b4n   vidle  vddl sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; holds the idle emitter at vidle, long for low leakage
xr4     deg4   vss   vss    rppd w=1u l=600u ; unit resistor, 3.1 uA at 0.48 V

* --------------------------------------------------------------------------
* Lower bits, one unit split by emitter area
* --------------------------------------------------------------------------

* Sixteen Nx=1 instances share one unit current, so they run at a quarter of
* the density of the Nx=4 unit devices and their V_BE is lower by vT ln 4. The
* fine resistor is longer than the unit resistor by that ratio. The dump share
* goes to outn, so code 128 is mid scale.
xrf     degf   vss   vss    rppd w=1u l=646u ; unit current with V_BE lower by vT ln 4

* bit 3, 8 shares of 16
xq3p1   midp   vbias ep3    vss  npn13G2 Nx=1 ; one share
xq3p2   midp   vbias ep3    vss  npn13G2 Nx=1 ; one share
xq3p3   midp   vbias ep3    vss  npn13G2 Nx=1 ; one share
xq3p4   midp   vbias ep3    vss  npn13G2 Nx=1 ; one share
xq3p5   midp   vbias ep3    vss  npn13G2 Nx=1 ; one share
xq3p6   midp   vbias ep3    vss  npn13G2 Nx=1 ; one share
xq3p7   midp   vbias ep3    vss  npn13G2 Nx=1 ; one share
xq3p8   midp   vbias ep3    vss  npn13G2 Nx=1 ; one share
xq3n1   midn   vbias en3    vss  npn13G2 Nx=1 ; one share
xq3n2   midn   vbias en3    vss  npn13G2 Nx=1 ; one share
xq3n3   midn   vbias en3    vss  npn13G2 Nx=1 ; one share
xq3n4   midn   vbias en3    vss  npn13G2 Nx=1 ; one share
xq3n5   midn   vbias en3    vss  npn13G2 Nx=1 ; one share
xq3n6   midn   vbias en3    vss  npn13G2 Nx=1 ; one share
xq3n7   midn   vbias en3    vss  npn13G2 Nx=1 ; one share
xq3n8   midn   vbias en3    vss  npn13G2 Nx=1 ; one share
xm3p    ep3    b3    degf   vss  sg13_lv_nmos w=8u l=0.13u ng=8 as=2.72p ad=2.72p ps=16.68u pd=16.68u ; 1 um finger per share, equal drops
xm3n    en3    b3n   degf   vss  sg13_lv_nmos w=8u l=0.13u ng=8 as=2.72p ad=2.72p ps=16.68u pd=16.68u ; 1 um finger per share, equal drops
xu3p    ep3    b3    vidle  vddl sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; holds the idle emitter at vidle, long for low leakage
xu3n    en3    b3n   vidle  vddl sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; holds the idle emitter at vidle, long for low leakage

* bit 2, 4 shares of 16
xq2p1   midp   vbias ep2    vss  npn13G2 Nx=1 ; one share
xq2p2   midp   vbias ep2    vss  npn13G2 Nx=1 ; one share
xq2p3   midp   vbias ep2    vss  npn13G2 Nx=1 ; one share
xq2p4   midp   vbias ep2    vss  npn13G2 Nx=1 ; one share
xq2n1   midn   vbias en2    vss  npn13G2 Nx=1 ; one share
xq2n2   midn   vbias en2    vss  npn13G2 Nx=1 ; one share
xq2n3   midn   vbias en2    vss  npn13G2 Nx=1 ; one share
xq2n4   midn   vbias en2    vss  npn13G2 Nx=1 ; one share
xm2p    ep2    b2    degf   vss  sg13_lv_nmos w=4u l=0.13u ng=4 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; 1 um finger per share, equal drops
xm2n    en2    b2n   degf   vss  sg13_lv_nmos w=4u l=0.13u ng=4 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; 1 um finger per share, equal drops
xu2p    ep2    b2    vidle  vddl sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; holds the idle emitter at vidle, long for low leakage
xu2n    en2    b2n   vidle  vddl sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; holds the idle emitter at vidle, long for low leakage

* bit 1, 2 shares of 16
xq1p1   midp   vbias ep1    vss  npn13G2 Nx=1 ; one share
xq1p2   midp   vbias ep1    vss  npn13G2 Nx=1 ; one share
xq1n1   midn   vbias en1    vss  npn13G2 Nx=1 ; one share
xq1n2   midn   vbias en1    vss  npn13G2 Nx=1 ; one share
xm1p    ep1    b1    degf   vss  sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 1 um finger per share, equal drops
xm1n    en1    b1n   degf   vss  sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 1 um finger per share, equal drops
xu1p    ep1    b1    vidle  vddl sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; holds the idle emitter at vidle, long for low leakage
xu1n    en1    b1n   vidle  vddl sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; holds the idle emitter at vidle, long for low leakage

* bit 0, 1 share of 16
xq0p1   midp   vbias ep0    vss  npn13G2 Nx=1 ; one share
xq0n1   midn   vbias en0    vss  npn13G2 Nx=1 ; one share
xm0p    ep0    b0    degf   vss  sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 1 um finger per share, equal drops
xm0n    en0    b0n   degf   vss  sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 1 um finger per share, equal drops
xu0p    ep0    b0    vidle  vddl sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; holds the idle emitter at vidle, long for low leakage
xu0n    en0    b0n   vidle  vddl sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; holds the idle emitter at vidle, long for low leakage

* dump share
xqd     midn   vbias edump  vss  npn13G2 Nx=1 ; one share, always to outn
xmd     edump  vddl  degf   vss  sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; always on, same drop as a switch

* --------------------------------------------------------------------------
* Wire loads
* --------------------------------------------------------------------------

cw_outp  outp  vss 20f
cw_outn  outn  vss 20f
cw_midp  midp  vss 10f
cw_midn  midn  vss 10f
cw_vbias vbias vss 10f

.ends trim_dac
