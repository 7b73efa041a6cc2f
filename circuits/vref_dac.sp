* Threshold DAC, four R-2R ladders

.subckt vref_dac_ladder b0 b1 b2 b3 b4 b5 b6 out low vdd vss vddq vssq

* bit 0
xmcode_n0 bar0 b0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; static, minimum
xmcode_p0 bar0 b0 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; static, minimum
xmleg_n0 leg0 bar0 low vssq sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u ; under 1% of the 2R leg at ss
xmleg_p0 leg0 bar0 vddq vddq sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u ; about the on-resistance of xmleg_n0
xrleg0 leg0 node0 vssq rppd w=0.5u l=392.3u b=0

* bit 1
xmcode_n1 bar1 b1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; as bit 0
xmcode_p1 bar1 b1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; as bit 0
xmleg_n1 leg1 bar1 low vssq sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u ; as bit 0
xmleg_p1 leg1 bar1 vddq vddq sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u ; as bit 0
xrleg1 leg1 node1 vssq rppd w=0.5u l=392.3u b=0

* bit 2
xmcode_n2 bar2 b2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; as bit 0
xmcode_p2 bar2 b2 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; as bit 0
xmleg_n2 leg2 bar2 low vssq sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u ; as bit 0
xmleg_p2 leg2 bar2 vddq vddq sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u ; as bit 0
xrleg2 leg2 node2 vssq rppd w=0.5u l=392.3u b=0

* bit 3
xmcode_n3 bar3 b3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; as bit 0
xmcode_p3 bar3 b3 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; as bit 0
xmleg_n3 leg3 bar3 low vssq sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u ; as bit 0
xmleg_p3 leg3 bar3 vddq vddq sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u ; as bit 0
xrleg3 leg3 node3 vssq rppd w=0.5u l=392.3u b=0

* bit 4
xmcode_n4 bar4 b4 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; as bit 0
xmcode_p4 bar4 b4 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; as bit 0
xmleg_n4 leg4 bar4 low vssq sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u ; as bit 0
xmleg_p4 leg4 bar4 vddq vddq sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u ; as bit 0
xrleg4 leg4 node4 vssq rppd w=0.5u l=392.3u b=0

* bit 5
xmcode_n5 bar5 b5 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; as bit 0
xmcode_p5 bar5 b5 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; as bit 0
xmleg_n5 leg5 bar5 low vssq sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u ; as bit 0
xmleg_p5 leg5 bar5 vddq vddq sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u ; as bit 0
xrleg5 leg5 node5 vssq rppd w=0.5u l=392.3u b=0

* bit 6
xmcode_n6 bar6 b6 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; as bit 0
xmcode_p6 bar6 b6 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; as bit 0
xmleg_n6 leg6 bar6 low vssq sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u ; as bit 0
xmleg_p6 leg6 bar6 vddq vddq sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u ; as bit 0
xrleg6 leg6 out vssq rppd w=0.5u l=392.3u b=0

* ladder
* R is about 100 kohm. The 2R length is twice R plus 0.28 um, which makes up for the contact
* resistance at tt. The termination goes to vddq, so code 127 lands on vddq and code 0 one
* step above the low reference.
xrterm node0 vddq vssq rppd w=0.5u l=392.3u b=0
xrseries0 node0 node1 vssq rppd w=0.5u l=196u b=0
xrseries1 node1 node2 vssq rppd w=0.5u l=196u b=0
xrseries2 node2 node3 vssq rppd w=0.5u l=196u b=0
xrseries3 node3 node4 vssq rppd w=0.5u l=196u b=0
xrseries4 node4 node5 vssq rppd w=0.5u l=196u b=0
xrseries5 node5 out vssq rppd w=0.5u l=196u b=0

* wire loads
cw_bar0 bar0 vss 0.5f
cw_bar1 bar1 vss 0.5f
cw_bar2 bar2 vss 0.5f
cw_bar3 bar3 vss 0.5f
cw_bar4 bar4 vss 0.5f
cw_bar5 bar5 vss 0.5f
cw_bar6 bar6 vss 0.5f
cw_leg0 leg0 vssq 0.5f
cw_leg1 leg1 vssq 0.5f
cw_leg2 leg2 vssq 0.5f
cw_leg3 leg3 vssq 0.5f
cw_leg4 leg4 vssq 0.5f
cw_leg5 leg5 vssq 0.5f
cw_leg6 leg6 vssq 0.5f
cw_node0 node0 vssq 0.5f
cw_node1 node1 vssq 0.5f
cw_node2 node2 vssq 0.5f
cw_node3 node3 vssq 0.5f
cw_node4 node4 vssq 0.5f
cw_node5 node5 vssq 0.5f
.ends

.subckt vref_dac c0_0 c0_1 c0_2 c0_3 c0_4 c0_5 c0_6 c1_0 c1_1 c1_2 c1_3 c1_4 c1_5 c1_6
+ c2_0 c2_1 c2_2 c2_3 c2_4 c2_5 c2_6 c3_0 c3_1 c3_2 c3_3 c3_4 c3_5 c3_6 v0 v1 v2 v3 vdd vss vddq vssq

* low reference, 0.374 vddq
* About 470 ohm at the tap, so the ladders' code-dependent current moves the other outputs by
* a quarter of an LSB at most.
xrstring_top vddq low vssq rppd w=4u l=19.11u b=0
xrstring_bottom low vssq vssq rppd w=4u l=11.31u b=0

* ladders
* Four R-2R ladders replace one string with tap selectors, which would cost about 1,000
* transistors. Each code bit is inverted twice because a leg must reach vddq for a one, which
* only a p-device driven from the inverted bit can do.
xladder0 c0_0 c0_1 c0_2 c0_3 c0_4 c0_5 c0_6 v0 low vdd vss vddq vssq vref_dac_ladder
xladder1 c1_0 c1_1 c1_2 c1_3 c1_4 c1_5 c1_6 v1 low vdd vss vddq vssq vref_dac_ladder
xladder2 c2_0 c2_1 c2_2 c2_3 c2_4 c2_5 c2_6 v2 low vdd vss vddq vssq vref_dac_ladder
xladder3 c3_0 c3_1 c3_2 c3_3 c3_4 c3_5 c3_6 v3 low vdd vss vddq vssq vref_dac_ladder

* output filters
* Each full pad edge kicks the threshold through the preamp's input pair. 3 pF holds that step
* near half an LSB (7 mV with 1 pF).
xcfilter0 v0 vssq cap_cmim w=45u l=45u
xcfilter1 v1 vssq cap_cmim w=45u l=45u
xcfilter2 v2 vssq cap_cmim w=45u l=45u
xcfilter3 v3 vssq cap_cmim w=45u l=45u

* wire loads
cw_low low vssq 10f
cw_v0 v0 vssq 5f
cw_v1 v1 vssq 5f
cw_v2 v2 vssq 5f
cw_v3 v3 vssq 5f
.ends
