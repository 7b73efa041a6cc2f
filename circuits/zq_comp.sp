* ZQ comparator and replica gate drivers
.subckt zq_comp zq replica sel clk vbn pu0 pu1 pu2 pu3 pu4 pu5 pu_gate0 pu_gate1 pu_gate2 pu_gate3 pu_gate4 pu_gate5 cmp vdd vss vddq vssq

* select the input
* The pass gates are four times the size that settled at ss and 125 C, because at ss and -40 C both
* devices are near threshold at mid-rail and the 2 mV decision missed the next clock edge.
xmselect_n selb sel vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; static, minimum
xmselect_p selb sel vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; twice the NMOS for even edges
xmpass_pad_n zq selb sense vss sg13_lv_nmos w=8u l=0.13u ng=8 as=1.82p ad=1.52p ps=13.64u pd=11.04u  ; near threshold at mid-rail at ss and -40 C
xmpass_pad_p zq sel sense vdd sg13_lv_pmos w=16u l=0.13u ng=16 as=3.34p ad=3.04p ps=24.68u pd=22.08u  ; matches the NMOS at mid-rail
xmpass_replica_n replica sel sense vss sg13_lv_nmos w=8u l=0.13u ng=8 as=1.82p ad=1.52p ps=13.64u pd=11.04u  ; same as the pad switch
xmpass_replica_p replica selb sense vdd sg13_lv_pmos w=16u l=0.13u ng=16 as=3.34p ad=3.04p ps=24.68u pd=22.08u  ; same as the pad switch

* divide VDDQ by two
xrdivider_top vddq vref vssq rppd w=1u l=76u b=0  ; 20 kohm, 30 uA through the pair
xrdivider_bottom vref vssq vssq rppd w=1u l=76u b=0

* filter the inputs
* Equal caps on both inputs keep the kick from the latch common mode.
xcsense sense vssq cap_cmim w=5u l=5u
xcref vref vssq cap_cmim w=5u l=5u

* preamplify
xminput_sense pre_n sense tail vss sg13_lv_nmos w=16u l=1u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u  ; 16 um2 per side for 1.4 mV of offset sigma
xminput_ref pre_p vref tail vss sg13_lv_nmos w=16u l=1u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u  ; matched to minput_sense
xmtail tail vbn vss vss sg13_lv_nmos w=4u l=0.5u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u  ; one bias unit, 50 uA
xrload_p vdd pre_p vss rppd w=0.5u l=38.5u b=0  ; 20 kohm for a gain near 5 and a 0.8 V output level
xrload_n vdd pre_n vss rppd w=0.5u l=38.5u b=0

* regenerate on clk high
xmfoot foot clk vss vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u  ; sinks both arms, resolves in well under 1 ns
xmarm_p drain_p pre_p foot vss sg13_lv_nmos w=4u l=0.2u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u  ; offset is divided by the preamp gain
xmarm_n drain_n pre_n foot vss sg13_lv_nmos w=4u l=0.2u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u  ; matched to marm_p
xmcross_np latch_n latch_p drain_p vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; half the arm, enough regeneration
xmcross_nn latch_p latch_n drain_n vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; matched to mcross_np
xmcross_pp latch_n latch_p vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; restores the high side
xmcross_pn latch_p latch_n vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; matched to mcross_pp
xmreset_latch_p latch_p clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; small, 4 ns to reset
xmreset_latch_n latch_n clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; small, 4 ns to reset
xmreset_drain_p drain_p clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; clears the arm memory
xmreset_drain_n drain_n clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; clears the arm memory

* buffer the latch nodes
* Keep the hold latch off the StrongARM nodes. Its input load follows the last decision and gave 11 mV of hysteresis when connected directly.
xmbuffer_set_n set latch_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; minimum, equal load on both latch nodes
xmbuffer_set_p set latch_n vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; twice the NMOS
xmbuffer_clear_n clear latch_p vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; matched to the set buffer
xmbuffer_clear_p clear latch_p vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; matched to the set buffer

* hold the decision through reset
xmhold_p_na hold_p clear vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; minimum
xmhold_p_nb hold_p hold_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; minimum
xmhold_p_pa stack_p clear vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; series pair, twice the NMOS
xmhold_p_pb hold_p hold_n stack_p vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; series pair, twice the NMOS
xmhold_n_na hold_n set vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; minimum
xmhold_n_nb hold_n hold_p vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; minimum
xmhold_n_pa stack_n set vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; series pair, twice the NMOS
xmhold_n_pb hold_n hold_p stack_n vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; series pair, twice the NMOS

* drive the output
* cmp is high when the selected node is above VDDQ/2.
xmout_n cmp hold_n vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; drives a logic input
xmout_p cmp hold_n vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u  ; twice the NMOS for even edges

* invert the pull-up code
* The replica legs take active-low gates like the driver's own legs.
xminvert_n0 pu_gate0 pu0 vssq vssq sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; static, minimum
xminvert_p0 pu_gate0 pu0 vddq vddq sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; static, twice the NMOS
xminvert_n1 pu_gate1 pu1 vssq vssq sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; static, minimum
xminvert_p1 pu_gate1 pu1 vddq vddq sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; static, twice the NMOS
xminvert_n2 pu_gate2 pu2 vssq vssq sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; static, minimum
xminvert_p2 pu_gate2 pu2 vddq vddq sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; static, twice the NMOS
xminvert_n3 pu_gate3 pu3 vssq vssq sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; static, minimum
xminvert_p3 pu_gate3 pu3 vddq vddq sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; static, twice the NMOS
xminvert_n4 pu_gate4 pu4 vssq vssq sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; static, minimum
xminvert_p4 pu_gate4 pu4 vddq vddq sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; static, twice the NMOS
xminvert_n5 pu_gate5 pu5 vssq vssq sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; static, minimum
xminvert_p5 pu_gate5 pu5 vddq vddq sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; static, twice the NMOS

* wire loads
cw_sense sense vss 4f
cw_vref vref vss 4f
cw_pre_p pre_p vss 3f
cw_pre_n pre_n vss 3f
cw_latch_p latch_p vss 2f
cw_latch_n latch_n vss 2f
cw_cmp cmp vss 3f
cw_selb selb vss 1f
cw_tail tail vss 1f
cw_foot foot vss 1f
cw_set set vss 1f
cw_clear clear vss 1f
cw_hold_p hold_p vss 1f
cw_hold_n hold_n vss 1f

.ends zq_comp
