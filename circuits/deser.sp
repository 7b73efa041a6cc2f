* CMOS 2:8 deserialiser
.subckt deser de dod ck ckb phy_clk sel rst q0 q1 q2 q3 q4 q5 q6 q7 vdd vss

* odd lockup latch
* dod leaves on the rising edge of ck, so it is held through ck low before it
* joins the even bits on that edge. This keeps the odd input out of a hold race.
xmlockup_data_p lockup_up dod vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u  ; stacked pair, twice the NMOS
xmlockup_clock_p lockup_b ckb lockup_up vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u  ; clock next to the stored node
xmlockup_clock_n lockup_b ck lockup_down vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; clock next to the stored node
xmlockup_data_n lockup_down dod vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; stacked pair
xmlockup_out_n odd_held lockup_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; one flop input
xmlockup_out_p odd_held lockup_b vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u  ; balanced edges

* shift chains
xeven0 de even0 ck ckb vdd vss deser_flop
xeven1 even0 even1 ck ckb vdd vss deser_flop
xeven2 even1 even2 ck ckb vdd vss deser_flop
xeven3 even2 even3 ck ckb vdd vss deser_flop
xodd0 odd_held odd0 ck ckb vdd vss deser_flop
xodd1 odd0 odd1 ck ckb vdd vss deser_flop
xodd2 odd1 odd2 ck ckb vdd vss deser_flop
xodd3 odd2 odd3 ck ckb vdd vss deser_flop

* word clock, ck divided by four
* The word is taken one divider delay (about 230 to 450 ps) after the chains
* shift, which leaves at least 180 ps of setup and 600 ps of hold.
xdivide0 count0_next count0 ck ckb vdd vss deser_flop
xdivide1 count0 count1 ck ckb vdd vss deser_flop

* divider reset
* rst must already be retimed to ck and stay high for two of its rising edges,
* so that both counter flops clear. The first rising edge that finds it low then
* raises the word clock, so the word boundary is set by the release of rst.
xmcount_rst_p count_up rst vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u  ; two in series
xmcount_next_p count0_next count1 count_up vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u  ; two in series
xmcount_next_n count0_next count1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; one flop input
xmcount_rst_n count0_next rst vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; one flop input
xmword_ck_b_n word_ck_b count0 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u  ; eight flop clocks
xmword_ck_b_p word_ck_b count0 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u  ; balanced edges
xmword_ck_n word_ck word_ck_b vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u  ; eight flop clocks
xmword_ck_p word_ck word_ck_b vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u  ; balanced edges

* word register, q0 the earliest bit
xword0 odd3 word0 word_ck word_ck_b vdd vss deser_flop
xword1 even3 word1 word_ck word_ck_b vdd vss deser_flop
xword2 odd2 word2 word_ck word_ck_b vdd vss deser_flop
xword3 even2 word3 word_ck word_ck_b vdd vss deser_flop
xword4 odd1 word4 word_ck word_ck_b vdd vss deser_flop
xword5 even1 word5 word_ck word_ck_b vdd vss deser_flop
xword6 odd0 word6 word_ck word_ck_b vdd vss deser_flop
xword7 even0 word7 word_ck word_ck_b vdd vss deser_flop

* retiming edge select
* Change sel only while the words are ignored, because the switch can cut one
* retiming clock pulse short.
xmphy_clk_b_n phy_clk_b phy_clk vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u  ; drives two gates
xmphy_clk_b_p phy_clk_b phy_clk vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u  ; balanced edges
xmsel_b_n sel_b sel vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; static select, small
xmsel_b_p sel_b sel vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u  ; static select, small
xmrise_n retime_ck sel_b phy_clk vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u  ; eight flop clocks
xmrise_p retime_ck sel phy_clk vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u  ; eight flop clocks
xmfall_n retime_ck sel phy_clk_b vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u  ; eight flop clocks
xmfall_p retime_ck sel_b phy_clk_b vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u  ; eight flop clocks
xmrise_b_n retime_ck_b sel_b phy_clk_b vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u  ; eight flop clocks
xmrise_b_p retime_ck_b sel phy_clk_b vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u  ; eight flop clocks
xmfall_b_n retime_ck_b sel phy_clk vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u  ; eight flop clocks
xmfall_b_p retime_ck_b sel_b phy_clk vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u  ; eight flop clocks

* retiming onto phy_clk
* q0..q7 float while retime_ck is low (2 ns), so route them short and away from
* fast aggressors.
xretime0 word0 q0 retime_ck retime_ck_b vdd vss deser_flop
xretime1 word1 q1 retime_ck retime_ck_b vdd vss deser_flop
xretime2 word2 q2 retime_ck retime_ck_b vdd vss deser_flop
xretime3 word3 q3 retime_ck retime_ck_b vdd vss deser_flop
xretime4 word4 q4 retime_ck retime_ck_b vdd vss deser_flop
xretime5 word5 q5 retime_ck retime_ck_b vdd vss deser_flop
xretime6 word6 q6 retime_ck retime_ck_b vdd vss deser_flop
xretime7 word7 q7 retime_ck retime_ck_b vdd vss deser_flop

* wire loads
cw_lockup_b lockup_b vss 0.5f
cw_odd_held odd_held vss 1f
cw_even0 even0 vss 1f
cw_even1 even1 vss 1f
cw_even2 even2 vss 1f
cw_even3 even3 vss 1f
cw_odd0 odd0 vss 1f
cw_odd1 odd1 vss 1f
cw_odd2 odd2 vss 1f
cw_odd3 odd3 vss 1f
cw_count0_next count0_next vss 0.5f
cw_count0 count0 vss 2f
cw_count1 count1 vss 1f
cw_word_ck word_ck vss 8f
cw_word_ck_b word_ck_b vss 8f
cw_phy_clk_b phy_clk_b vss 3f
cw_retime_ck retime_ck vss 8f
cw_retime_ck_b retime_ck_b vss 8f
cw_word0 word0 vss 1f
cw_word1 word1 vss 1f
cw_word2 word2 vss 1f
cw_word3 word3 vss 1f
cw_word4 word4 vss 1f
cw_word5 word5 vss 1f
cw_word6 word6 vss 1f
cw_word7 word7 vss 1f
cw_sel_b sel_b vss 1f
.ends deser

* C2MOS flop, rising edge of ck
.subckt deser_flop d q ck ckb vdd vss

* master, open while ck is low
xmmaster_data_p master_up d vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u  ; stacked pair, twice the NMOS
xmmaster_clock_p master ck master_up vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u  ; clock next to the stored node
xmmaster_clock_n master ckb master_down vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; clock next to the stored node
xmmaster_data_n master_down d vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; stacked pair

* slave, open while ck is high
xmslave_data_p slave_up master vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u  ; a whole ck period to settle
xmslave_clock_p q ckb slave_up vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u  ; as the master
xmslave_clock_n q ck slave_down vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; as the master
xmslave_data_n slave_down master vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; a whole ck period to settle

* wire loads
cw_master master vss 0.5f
.ends deser_flop
