* ==========================================================================
* comparator.sp
* Preamplified clocked comparator for the trim search
* ==========================================================================

.subckt comparator inp inn clk out vcc vddl vss

* --------------------------------------------------------------------------
* Input low-pass
* --------------------------------------------------------------------------

xr_filter_p             inp              filter_p         vss  rppd  w=1u   l=15.1u   ; 4 kohm
xr_filter_n             inn              filter_n         vss  rppd  w=1u   l=15.1u
xc_filter_p             filter_p         vss                   cap_cmim w=25.8u l=25.8u  ; 1 pF, 40 MHz pole, kT/C 64 uV
xc_filter_n             filter_n         vss                   cap_cmim w=25.8u l=25.8u

* --------------------------------------------------------------------------
* First stage, cascoded pair
* --------------------------------------------------------------------------

xr_first_p              vcc              first_p          vss  rppd  w=2u   l=22.0u   ; 2.9 kohm, gain 11 at 100 uA a side
xr_first_n              vcc              first_n          vss  rppd  w=2u   l=22.0u

xq_cascode_p            first_n          cascode          pair_p           vss npn13G2 Nx=1  ; holds the pair V_CE near cascode - input
xq_cascode_n            first_p          cascode          pair_n           vss npn13G2 Nx=1

* Each side is 40 single-emitter instances in parallel. The kit draws a
* separate 10% area error for every instance, so the pair offset falls as
* one over the root of the count, to 0.57 mV at 40. Each instance runs at
* 2.5 uA and 1.1 V and heats by about 0.03 K, so self-heating is switched
* off (selft=0). Offset and delay are unchanged, and every transient step
* is cheaper.
xq_input_p1             pair_p           filter_p         tail_first       vss npn13G2 Nx=1 selft=0
xq_input_p2             pair_p           filter_p         tail_first       vss npn13G2 Nx=1 selft=0
xq_input_p3             pair_p           filter_p         tail_first       vss npn13G2 Nx=1 selft=0
xq_input_p4             pair_p           filter_p         tail_first       vss npn13G2 Nx=1 selft=0
xq_input_p5             pair_p           filter_p         tail_first       vss npn13G2 Nx=1 selft=0
xq_input_p6             pair_p           filter_p         tail_first       vss npn13G2 Nx=1 selft=0
xq_input_p7             pair_p           filter_p         tail_first       vss npn13G2 Nx=1 selft=0
xq_input_p8             pair_p           filter_p         tail_first       vss npn13G2 Nx=1 selft=0
xq_input_p9             pair_p           filter_p         tail_first       vss npn13G2 Nx=1 selft=0
xq_input_p10            pair_p           filter_p         tail_first       vss npn13G2 Nx=1 selft=0
xq_input_p11            pair_p           filter_p         tail_first       vss npn13G2 Nx=1 selft=0
xq_input_p12            pair_p           filter_p         tail_first       vss npn13G2 Nx=1 selft=0
xq_input_p13            pair_p           filter_p         tail_first       vss npn13G2 Nx=1 selft=0
xq_input_p14            pair_p           filter_p         tail_first       vss npn13G2 Nx=1 selft=0
xq_input_p15            pair_p           filter_p         tail_first       vss npn13G2 Nx=1 selft=0
xq_input_p16            pair_p           filter_p         tail_first       vss npn13G2 Nx=1 selft=0
xq_input_p17            pair_p           filter_p         tail_first       vss npn13G2 Nx=1 selft=0
xq_input_p18            pair_p           filter_p         tail_first       vss npn13G2 Nx=1 selft=0
xq_input_p19            pair_p           filter_p         tail_first       vss npn13G2 Nx=1 selft=0
xq_input_p20            pair_p           filter_p         tail_first       vss npn13G2 Nx=1 selft=0
xq_input_p21            pair_p           filter_p         tail_first       vss npn13G2 Nx=1 selft=0
xq_input_p22            pair_p           filter_p         tail_first       vss npn13G2 Nx=1 selft=0
xq_input_p23            pair_p           filter_p         tail_first       vss npn13G2 Nx=1 selft=0
xq_input_p24            pair_p           filter_p         tail_first       vss npn13G2 Nx=1 selft=0
xq_input_p25            pair_p           filter_p         tail_first       vss npn13G2 Nx=1 selft=0
xq_input_p26            pair_p           filter_p         tail_first       vss npn13G2 Nx=1 selft=0
xq_input_p27            pair_p           filter_p         tail_first       vss npn13G2 Nx=1 selft=0
xq_input_p28            pair_p           filter_p         tail_first       vss npn13G2 Nx=1 selft=0
xq_input_p29            pair_p           filter_p         tail_first       vss npn13G2 Nx=1 selft=0
xq_input_p30            pair_p           filter_p         tail_first       vss npn13G2 Nx=1 selft=0
xq_input_p31            pair_p           filter_p         tail_first       vss npn13G2 Nx=1 selft=0
xq_input_p32            pair_p           filter_p         tail_first       vss npn13G2 Nx=1 selft=0
xq_input_p33            pair_p           filter_p         tail_first       vss npn13G2 Nx=1 selft=0
xq_input_p34            pair_p           filter_p         tail_first       vss npn13G2 Nx=1 selft=0
xq_input_p35            pair_p           filter_p         tail_first       vss npn13G2 Nx=1 selft=0
xq_input_p36            pair_p           filter_p         tail_first       vss npn13G2 Nx=1 selft=0
xq_input_p37            pair_p           filter_p         tail_first       vss npn13G2 Nx=1 selft=0
xq_input_p38            pair_p           filter_p         tail_first       vss npn13G2 Nx=1 selft=0
xq_input_p39            pair_p           filter_p         tail_first       vss npn13G2 Nx=1 selft=0
xq_input_p40            pair_p           filter_p         tail_first       vss npn13G2 Nx=1 selft=0

xq_input_n1             pair_n           filter_n         tail_first       vss npn13G2 Nx=1 selft=0
xq_input_n2             pair_n           filter_n         tail_first       vss npn13G2 Nx=1 selft=0
xq_input_n3             pair_n           filter_n         tail_first       vss npn13G2 Nx=1 selft=0
xq_input_n4             pair_n           filter_n         tail_first       vss npn13G2 Nx=1 selft=0
xq_input_n5             pair_n           filter_n         tail_first       vss npn13G2 Nx=1 selft=0
xq_input_n6             pair_n           filter_n         tail_first       vss npn13G2 Nx=1 selft=0
xq_input_n7             pair_n           filter_n         tail_first       vss npn13G2 Nx=1 selft=0
xq_input_n8             pair_n           filter_n         tail_first       vss npn13G2 Nx=1 selft=0
xq_input_n9             pair_n           filter_n         tail_first       vss npn13G2 Nx=1 selft=0
xq_input_n10            pair_n           filter_n         tail_first       vss npn13G2 Nx=1 selft=0
xq_input_n11            pair_n           filter_n         tail_first       vss npn13G2 Nx=1 selft=0
xq_input_n12            pair_n           filter_n         tail_first       vss npn13G2 Nx=1 selft=0
xq_input_n13            pair_n           filter_n         tail_first       vss npn13G2 Nx=1 selft=0
xq_input_n14            pair_n           filter_n         tail_first       vss npn13G2 Nx=1 selft=0
xq_input_n15            pair_n           filter_n         tail_first       vss npn13G2 Nx=1 selft=0
xq_input_n16            pair_n           filter_n         tail_first       vss npn13G2 Nx=1 selft=0
xq_input_n17            pair_n           filter_n         tail_first       vss npn13G2 Nx=1 selft=0
xq_input_n18            pair_n           filter_n         tail_first       vss npn13G2 Nx=1 selft=0
xq_input_n19            pair_n           filter_n         tail_first       vss npn13G2 Nx=1 selft=0
xq_input_n20            pair_n           filter_n         tail_first       vss npn13G2 Nx=1 selft=0
xq_input_n21            pair_n           filter_n         tail_first       vss npn13G2 Nx=1 selft=0
xq_input_n22            pair_n           filter_n         tail_first       vss npn13G2 Nx=1 selft=0
xq_input_n23            pair_n           filter_n         tail_first       vss npn13G2 Nx=1 selft=0
xq_input_n24            pair_n           filter_n         tail_first       vss npn13G2 Nx=1 selft=0
xq_input_n25            pair_n           filter_n         tail_first       vss npn13G2 Nx=1 selft=0
xq_input_n26            pair_n           filter_n         tail_first       vss npn13G2 Nx=1 selft=0
xq_input_n27            pair_n           filter_n         tail_first       vss npn13G2 Nx=1 selft=0
xq_input_n28            pair_n           filter_n         tail_first       vss npn13G2 Nx=1 selft=0
xq_input_n29            pair_n           filter_n         tail_first       vss npn13G2 Nx=1 selft=0
xq_input_n30            pair_n           filter_n         tail_first       vss npn13G2 Nx=1 selft=0
xq_input_n31            pair_n           filter_n         tail_first       vss npn13G2 Nx=1 selft=0
xq_input_n32            pair_n           filter_n         tail_first       vss npn13G2 Nx=1 selft=0
xq_input_n33            pair_n           filter_n         tail_first       vss npn13G2 Nx=1 selft=0
xq_input_n34            pair_n           filter_n         tail_first       vss npn13G2 Nx=1 selft=0
xq_input_n35            pair_n           filter_n         tail_first       vss npn13G2 Nx=1 selft=0
xq_input_n36            pair_n           filter_n         tail_first       vss npn13G2 Nx=1 selft=0
xq_input_n37            pair_n           filter_n         tail_first       vss npn13G2 Nx=1 selft=0
xq_input_n38            pair_n           filter_n         tail_first       vss npn13G2 Nx=1 selft=0
xq_input_n39            pair_n           filter_n         tail_first       vss npn13G2 Nx=1 selft=0
xq_input_n40            pair_n           filter_n         tail_first       vss npn13G2 Nx=1 selft=0

* The tail is a plain resistor. The input common mode may sit anywhere from
* VCC - 1.4 V to VCC - 0.7 V, and with VCC spanning 3.0 to 3.6 V no
* degenerated sink keeps its V_CE between saturation and 1.3 V over that.
xr_tail_first           tail_first       vss              vss  rppd  w=1u   l=28.2u   ; 7.4 kohm, 200 uA at VCC - 1.0 V input

* cascode base 0.2 V under VCC
xr_cascode_top          vcc              cascode          vss  rppd  w=0.5u l=19.0u   ; 10 kohm
xr_cascode_bottom       cascode          vss              vss  rppd  w=0.5u l=297.8u  ; 155 kohm, 20 uA chain

* --------------------------------------------------------------------------
* Second stage and level shift
* --------------------------------------------------------------------------

xr_second_p             vcc              second_p         vss  rppd  w=2u   l=22.8u   ; 3 kohm, 0.15 V drop keeps the pair out of saturation
xr_second_n             vcc              second_n         vss  rppd  w=2u   l=22.8u

xq_second_p1            second_n         first_p          tail_second      vss npn13G2 Nx=1  ; 4 a side, offset over first-stage gain
xq_second_p2            second_n         first_p          tail_second      vss npn13G2 Nx=1
xq_second_p3            second_n         first_p          tail_second      vss npn13G2 Nx=1
xq_second_p4            second_n         first_p          tail_second      vss npn13G2 Nx=1
xq_second_n1            second_p         first_n          tail_second      vss npn13G2 Nx=1
xq_second_n2            second_p         first_n          tail_second      vss npn13G2 Nx=1
xq_second_n3            second_p         first_n          tail_second      vss npn13G2 Nx=1
xq_second_n4            second_p         first_n          tail_second      vss npn13G2 Nx=1

xr_tail_second          tail_second      vss              vss  rppd  w=0.5u l=41.5u   ; 21.7 kohm, 100 uA

* The latch inputs are a quarter of the second-stage collectors, so they
* track VCC as VDDL does at the corners (0.64 VDDL) and no MOS gate sees a
* VCC-domain node.
xr_shift_top_p          second_p         latch_p          vss  rppd  w=0.5u l=216.0u  ; 112.5 kohm
xr_shift_bottom_p       latch_p          vss              vss  rppd  w=0.5u l=71.8u   ; 37.5 kohm, ratio 0.25
xr_shift_top_n          second_n         latch_n          vss  rppd  w=0.5u l=216.0u
xr_shift_bottom_n       latch_n          vss              vss  rppd  w=0.5u l=71.8u

* The reset edge of the sense latch kicks its gates up through the 28 kohm
* divider, by 0.7 V when they were bare. Load them so that the kick stays
* near 0.25 V, common to both sides, and decays within the 10 ns reset.
xc_shift_p              latch_p          vss                   cap_cmim w=8.2u l=8.2u  ; 100 fF, 5 ns with divider and gate
xc_shift_n              latch_n          vss                   cap_cmim w=8.2u l=8.2u

* --------------------------------------------------------------------------
* Clock inverter
* --------------------------------------------------------------------------

xm_clock_n              clock_bar        clk              vss              vss   sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; drives about 12 fF of latch gates
xm_clock_p              clock_bar        clk              vddl             vddl  sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; twice the NMOS, even edges

* --------------------------------------------------------------------------
* Sense latch, resets while clk is high
* --------------------------------------------------------------------------

xm_input_p              sense_n          latch_p          sense_tail       vss   sg13_lv_nmos w=8u l=1u    as=2.72p ad=2.72p ps=16.68u pd=16.68u  ; 8 um2, 1.4 mV threshold spread
xm_input_n              sense_p          latch_n          sense_tail       vss   sg13_lv_nmos w=8u l=1u    as=2.72p ad=2.72p ps=16.68u pd=16.68u
xm_tail                 sense_tail       clock_bar        vss              vss   sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; fast start of the evaluation

* The input pair's channel charge comes partly out of the sense nodes when
* the tail turns on, and on bare drains it lifted them to 1.5 V. These caps
* hold that step under 0.1 V and lengthen the integration.
xc_sense_p              sense_p          vss                   cap_cmim w=5.8u l=5.8u  ; 50 fF
xc_sense_n              sense_n          vss                   cap_cmim w=5.8u l=5.8u

xm_cross_n              decide_n         decide_p         sense_n          vss   sg13_lv_nmos w=4u l=0.5u  as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; 2 um2, second to the input pair in offset
xm_cross_p              decide_p         decide_n         sense_p          vss   sg13_lv_nmos w=4u l=0.5u  as=1.36p ad=1.36p ps=8.68u pd=8.68u
xm_load_n               decide_n         decide_p         vddl             vddl  sg13_lv_pmos w=4u l=0.5u  as=1.36p ad=1.36p ps=8.68u pd=8.68u
xm_load_p               decide_p         decide_n         vddl             vddl  sg13_lv_pmos w=4u l=0.5u  as=1.36p ad=1.36p ps=8.68u pd=8.68u

xm_reset_decide_n       decide_n         clock_bar        vddl             vddl  sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; precharge in well under 10 ns
xm_reset_decide_p       decide_p         clock_bar        vddl             vddl  sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm_reset_sense_n        sense_n          clock_bar        vddl             vddl  sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; clears the input drains too
xm_reset_sense_p        sense_p          clock_bar        vddl             vddl  sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* --------------------------------------------------------------------------
* Hold latch, NOR pair behind inverters
* --------------------------------------------------------------------------

* Both sense outputs fall to mid rail before one wins. Inverters keep the
* hold latch's Miller kick off them. Driven directly, the hold latch gave
* up to 17 mV of latch offset whose sign followed its own state.
xm_set_n                set              decide_n         vss              vss   sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; light load on the sense latch
xm_set_p                set              decide_n         vddl             vddl  sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm_clear_n              clear            decide_p         vss              vss   sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm_clear_p              clear            decide_p         vddl             vddl  sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* set rises when inp is above inn and clears hold_bar
xm_hold_p_clear         hold_middle      clear            vddl             vddl  sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; series pair, twice the NMOS
xm_hold_p_feedback      hold             hold_bar         hold_middle      vddl  sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm_hold_n_clear         hold             clear            vss              vss   sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; minimum logic
xm_hold_n_feedback      hold             hold_bar         vss              vss   sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

xm_hold_bar_p_set       hold_bar_middle  set              vddl             vddl  sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm_hold_bar_p_feedback  hold_bar         hold             hold_bar_middle  vddl  sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm_hold_bar_n_set       hold_bar         set              vss              vss   sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm_hold_bar_n_feedback  hold_bar         hold             vss              vss   sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* output inverter
xm_out_n                out              hold_bar         vss              vss   sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; drives the logic wire
xm_out_p                out              hold_bar         vddl             vddl  sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* --------------------------------------------------------------------------
* Wire estimates
* --------------------------------------------------------------------------

cw_inp                  inp              vss              20f
cw_inn                  inn              vss              20f
cw_clk                  clk              vss              20f
cw_out                  out              vss              20f
cw_first_p              first_p          vss              5f
cw_first_n              first_n          vss              5f
cw_second_p             second_p         vss              3f
cw_second_n             second_n         vss              3f
cw_latch_p              latch_p          vss              3f
cw_latch_n              latch_n          vss              3f
cw_decide_p             decide_p         vss              2f
cw_decide_n             decide_n         vss              2f

.ends comparator
