* Staggered pre-driver

.subckt predriver_delay in out vsn vsp vddq vssq side=1.505u

* first ramp
* The ramp current comes from the slew bias, so the delay follows the MIM and the rppd bias more than the transistor corner.
xmp_head_a head_a vsp vddq vddq sg13_lv_pmos w=8u l=0.26u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u  ; twice the bias diode
xmp_ramp_a ramp_a in head_a vddq sg13_lv_pmos w=2.4u l=0.13u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u  ; switch, well above the ramp current
xmn_ramp_a ramp_a in foot_a vssq sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u  ; as xmp_ramp_a
xmn_foot_a foot_a vsn vssq vssq sg13_lv_nmos w=4u l=0.26u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u  ; twice the bias diode
xcramp_a ramp_a vssq cap_cmim w={side} l={side}

* restore twice
* Two inversions put the second ramp on the opposite edge, so a rising and a falling bit see one
* rising and one falling ramp each, and the turn-on and turn-off delays stay equal.
xmp_restore_a restored_a ramp_a vddq vddq sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u  ; light load on the ramp
xmn_restore_a restored_a ramp_a vssq vssq sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; 2:1, as the tap
xmp_restore_b restored_b restored_a vddq vddq sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u  ; as xmp_restore_a
xmn_restore_b restored_b restored_a vssq vssq sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; as xmn_restore_a

* second ramp
xmp_head_b head_b vsp vddq vddq sg13_lv_pmos w=8u l=0.26u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u  ; as xmp_head_a
xmp_ramp_b ramp_b restored_b head_b vddq sg13_lv_pmos w=2.4u l=0.13u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u  ; as xmp_ramp_a
xmn_ramp_b ramp_b restored_b foot_b vssq sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u  ; as xmn_ramp_a
xmn_foot_b foot_b vsn vssq vssq sg13_lv_nmos w=4u l=0.26u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u  ; as xmn_foot_a
xcramp_b ramp_b vssq cap_cmim w={side} l={side}

* tap buffer
xmp_tap tap ramp_b vddq vddq sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; 2:1, so it trips where the restorers do
xmn_tap tap ramp_b vssq vssq sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; as xmp_tap
xmp_out out tap vddq vddq sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u  ; up to twelve gate drivers, about 40 fF
xmn_out out tap vssq vssq sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u  ; as xmp_out

* wire loads
cw_ramp_a ramp_a vssq 1f
cw_restored_a restored_a vssq 1f
cw_restored_b restored_b vssq 1f
cw_ramp_b ramp_b vssq 1f
cw_tap tap vssq 1f
cw_out out vssq 4f
.ends predriver_delay

.subckt predriver_pd_gates data rail0 rail1 rail2 rail3 rail4 rail5 hold0 hold1 hold2 hold3 hold4 hold5
+ gate0 gate1 gate2 gate3 gate4 gate5 vddq vssq

* gate drivers
* Each pull-up draws from its code rail, which sits at vssq while the bit is off. The hold device then keeps the
* gate at vssq, because the pmos alone would leave it floating near its threshold.
* The pull-downs are the weaker side, so a leg turns off a little later than it turns on and a lone zero keeps its width.
xmp_gate0 gate0 data rail0 vddq sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; weight 1, minimum
xmn_gate0 gate0 data vssq vssq sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  ; minimum
xmn_hold0 gate0 hold0 vssq vssq sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  ; static, minimum
xmp_gate1 gate1 data rail1 vddq sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; weight 2, minimum
xmn_gate1 gate1 data vssq vssq sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  ; minimum
xmn_hold1 gate1 hold1 vssq vssq sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  ; as xmn_hold0
xmp_gate2 gate2 data rail2 vddq sg13_lv_pmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u  ; weight 4
xmn_gate2 gate2 data vssq vssq sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  ; minimum
xmn_hold2 gate2 hold2 vssq vssq sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  ; as xmn_hold0
xmp_gate3 gate3 data rail3 vddq sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u  ; weight 8, 2.4 um of leg
xmn_gate3 gate3 data vssq vssq sg13_lv_nmos w=0.2u l=0.13u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u  ; a third of the pmos
xmn_hold3 gate3 hold3 vssq vssq sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  ; as xmn_hold0
xmp_gate4 gate4 data rail4 vddq sg13_lv_pmos w=1.2u l=0.13u ng=2 as=0.408p ad=0.228p ps=3.76u pd=1.96u  ; weight 16, 4.8 um of leg
xmn_gate4 gate4 data vssq vssq sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; a quarter of the pmos
xmn_hold4 gate4 hold4 vssq vssq sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  ; as xmn_hold0
xmp_gate5 gate5 data rail5 vddq sg13_lv_pmos w=2.4u l=0.13u ng=2 as=0.816p ad=0.456p ps=6.16u pd=3.16u  ; weight 32, 9.6 um of leg, edge near 60 ps
xmn_gate5 gate5 data vssq vssq sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u  ; a quarter of the pmos
xmn_hold5 gate5 hold5 vssq vssq sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  ; as xmn_hold0

* wire loads
cw_gate0 gate0 vssq 2f
cw_gate1 gate1 vssq 2.1f
cw_gate2 gate2 vssq 2.4f
cw_gate3 gate3 vssq 2.9f
cw_gate4 gate4 vssq 3.6f
cw_gate5 gate5 vssq 4.5f
.ends predriver_pd_gates

.subckt predriver_pu_gates data rail0 rail1 rail2 rail3 rail4 rail5 hold0 hold1 hold2 hold3 hold4 hold5
+ gate0 gate1 gate2 gate3 gate4 gate5 vddq vssq

* gate drivers
* The pull-downs draw from code rails that sit at vddq while the bit is off, and the hold devices keep those gates high.
xmp_gate0 gate0 data vddq vddq sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; weight 1, minimum
xmn_gate0 gate0 data rail0 vssq sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  ; minimum
xmp_hold0 gate0 hold0 vddq vddq sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; static, minimum
xmp_gate1 gate1 data vddq vddq sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; weight 2, minimum
xmn_gate1 gate1 data rail1 vssq sg13_lv_nmos w=0.2u l=0.13u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u  ; 1.24 um of leg
xmp_hold1 gate1 hold1 vddq vddq sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; as xmp_hold0
xmp_gate2 gate2 data vddq vddq sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; weight 4
xmn_gate2 gate2 data rail2 vssq sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u  ; 2.48 um of leg
xmp_hold2 gate2 hold2 vddq vddq sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; as xmp_hold0
xmp_gate3 gate3 data vddq vddq sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u  ; weight 8
xmn_gate3 gate3 data rail3 vssq sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u  ; 4.96 um of leg
xmp_hold3 gate3 hold3 vddq vddq sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; as xmp_hold0
xmp_gate4 gate4 data vddq vddq sg13_lv_pmos w=1.6u l=0.13u ng=2 as=0.544p ad=0.304p ps=4.56u pd=2.36u  ; weight 16
xmn_gate4 gate4 data rail4 vssq sg13_lv_nmos w=1.6u l=0.13u ng=2 as=0.544p ad=0.304p ps=4.56u pd=2.36u  ; 9.92 um of leg
xmp_hold4 gate4 hold4 vddq vddq sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; as xmp_hold0
xmp_gate5 gate5 data vddq vddq sg13_lv_pmos w=3.2u l=0.13u ng=2 as=1.088p ad=0.608p ps=7.76u pd=3.96u  ; weight 32
xmn_gate5 gate5 data rail5 vssq sg13_lv_nmos w=3.2u l=0.13u ng=2 as=1.088p ad=0.608p ps=7.76u pd=3.96u  ; 19.84 um of leg, edge near 60 ps
xmp_hold5 gate5 hold5 vddq vddq sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; as xmp_hold0

* wire loads
cw_gate0 gate0 vssq 2f
cw_gate1 gate1 vssq 2.1f
cw_gate2 gate2 vssq 2.4f
cw_gate3 gate3 vssq 2.9f
cw_gate4 gate4 vssq 3.6f
cw_gate5 gate5 vssq 4.5f
.ends predriver_pu_gates

.subckt predriver_select upb upb_select upper upper_select data vddq vssq

* data = not((upb or upb_select) and (upper or upper_select))
* Every path through the gate is a stack of two, so each device is twice the former data inverter's share.
xmp_upb data upb up_stack_a vddq sg13_lv_pmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u  ; three delay inputs, about 12 fF
xmp_upb_select up_stack_a upb_select vddq vddq sg13_lv_pmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u  ; as xmp_upb
xmp_upper data upper up_stack_b vddq sg13_lv_pmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u  ; as xmp_upb
xmp_upper_select up_stack_b upper_select vddq vddq sg13_lv_pmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u  ; as xmp_upb
xmn_upb data upb down_stack vssq sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u  ; half the pmos
xmn_upb_select data upb_select down_stack vssq sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u  ; as xmn_upb
xmn_upper down_stack upper vssq vssq sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u  ; as xmn_upb
xmn_upper_select down_stack upper_select vssq vssq sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u  ; as xmn_upb

* wire loads
cw_up_stack_a up_stack_a vssq 1f
cw_up_stack_b up_stack_b vssq 1f
cw_down_stack down_stack vssq 1f
.ends predriver_select

.subckt predriver din din_upper pam3_en tx_en odt_en sr0 sr1 pu0 pu1 pu2 pu3 pu4 pu5 pd0 pd1 pd2 pd3 pd4 pd5
+ gu0_0 gu0_1 gu0_2 gu0_3 gu0_4 gu0_5 gu1_0 gu1_1 gu1_2 gu1_3 gu1_4 gu1_5
+ gu2_0 gu2_1 gu2_2 gu2_3 gu2_4 gu2_5 gu3_0 gu3_1 gu3_2 gu3_3 gu3_4 gu3_5
+ gd0_0 gd0_1 gd0_2 gd0_3 gd0_4 gd0_5 gd1_0 gd1_1 gd1_2 gd1_3 gd1_4 gd1_5
+ gd2_0 gd2_1 gd2_2 gd2_3 gd2_4 gd2_5 gd3_0 gd3_1 gd3_2 gd3_3 gd3_4 gd3_5
+ gd4_0 gd4_1 gd4_2 gd4_3 gd4_4 gd4_5 gd5_0 gd5_1 gd5_2 gd5_3 gd5_4 gd5_5 vddq vssq

* mode decode
* The data node carries din while tx_en is set and is held high otherwise, so the pull-downs stay off.
* Read termination comes from the pull-up rails, which are live while tx_en or odt_en is set.
xmp_txb txb tx_en vddq vddq sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; static, minimum inverter
xmn_txb txb tx_en vssq vssq sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; as xmp_txb
xmp_up_tx upb_p tx_en vddq vddq sg13_lv_pmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u  ; aoi21 pmos, two in series
xmp_up_din upb_p din vddq vddq sg13_lv_pmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u  ; as xmp_up_tx
xmp_up_txb upb txb upb_p vddq sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u  ; twice xmp_up_tx, the data edges' former timing
xmn_up_tx upb tx_en upb_n vssq sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; aoi21 nmos, two in series
xmn_up_din upb_n din vssq vssq sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; as xmn_up_tx
xmn_up_txb upb txb vssq vssq sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; static

* upper group input
* data_upper carries din in NRZ and din_upper with pam3_en, gated by tx_en as data is.
xmp_pam3b pam3b pam3_en vddq vddq sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; static, minimum inverter
xmn_pam3b pam3b pam3_en vssq vssq sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; as xmp_pam3b
xmp_upper_tx upper_p tx_en vddq vddq sg13_lv_pmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u  ; as xmp_up_tx
xmp_upper_din upper_p din_upper vddq vddq sg13_lv_pmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u  ; as xmp_up_din
xmp_upper_txb upperb txb upper_p vddq sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u  ; as xmp_up_txb
xmn_upper_tx upperb tx_en upper_n vssq sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; as xmn_up_tx
xmn_upper_din upper_n din_upper vssq vssq sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; as xmn_up_din
xmn_upper_txb upperb txb vssq vssq sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; static

* leg-group select
* The lower group's select has its inputs tied as the upper one's stand in NRZ writes, so that both groups see the same gate and keep
* one stagger in NRZ. Segments 0 to 2 follow data (lower) and segments 3 to 5 follow data_upper.
xselect_lower upb vssq vddq vddq data vddq vssq predriver_select
xselect_upper upb pam3_en upperb pam3b data_upper vddq vssq predriver_select

* pull-up enable
xmp_drive_odt drive_p odt_en vddq vddq sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; static nor2
xmp_drive_tx driveb tx_en drive_p vddq sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; as xmp_drive_odt
xmn_drive_odt driveb odt_en vssq vssq sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; static
xmn_drive_tx driveb tx_en vssq vssq sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; static
xmp_drive drive driveb vddq vddq sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; six rail nands
xmn_drive drive driveb vssq vssq sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; as xmp_drive

* slew bias
* The bias is set by rppd from vddq into a diode, 30, 48 and 82 uA at codes 0, 1 and 2 (tt), and vddq carries twice that.
* A slow die reads a high pd_code, gets code 2 and the most current, which keeps the stagger near 55 ps.
xmp_sr0b sr0b sr0 vddq vddq sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; static
xmn_sr0b sr0b sr0 vssq vssq sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; static
xmp_sr1b sr1b sr1 vddq vddq sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; static
xmn_sr1b sr1b sr1 vssq vssq sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; static
xrbias_base vddq vsn vssq rppd w=0.5u l=47u b=0  ; code 0 alone, sized at ff
xmp_bias_sr0 bias_sr0 sr0b vddq vddq sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; switch, under 1% of the leg
xrbias_sr0 bias_sr0 vsn vssq rppd w=0.5u l=56u b=0  ; code 1 with the base, sized at tt
xmp_bias_sr1 bias_sr1 sr1b vddq vddq sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; as xmp_bias_sr0
xrbias_sr1 bias_sr1 vsn vssq rppd w=0.5u l=14u b=0  ; code 2 with the base, sized at ss
xmn_diode vsn vsn vssq vssq sg13_lv_nmos w=2u l=0.26u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u  ; half of each ramp footer
xmn_mirror vsp vsn vssq vssq sg13_lv_nmos w=2u l=0.26u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u  ; copies the bias to the pmos diode
xmp_diode vsp vsp vddq vddq sg13_lv_pmos w=4u l=0.26u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u  ; half of each ramp header

* segment delays
* Every segment has its own delay from data, and only its MIM differs (3.4 fF for each step of 55 ps at tt).
* The delays therefore add no floor from segment to segment.
xdelay0 data seg0 vsn vsp vddq vssq predriver_delay side=1.505u
xdelay1 data seg1 vsn vsp vddq vssq predriver_delay side=2.13u
xdelay2 data seg2 vsn vsp vddq vssq predriver_delay side=2.61u
xdelay3 data_upper seg3 vsn vsp vddq vssq predriver_delay side=3.01u
xdelay4 data_upper seg4 vsn vsp vddq vssq predriver_delay side=3.365u
xdelay5 data_upper seg5 vsn vsp vddq vssq predriver_delay side=3.69u

* pull-down code rails
* Each rail follows its pd bit alone and is charged when the code is written, never when tx_en rises.
* Its MIM holds it while six segments draw from it.
xmp_hold_pd0 hold_pd0 pd0 vddq vddq sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; static
xmn_hold_pd0 hold_pd0 pd0 vssq vssq sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; static
xmp_rail_pd0 rail_pd0 hold_pd0 vddq vddq sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; recharges the MIM between bits
xmn_rail_pd0 rail_pd0 hold_pd0 vssq vssq sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; static
xcrail_pd0 rail_pd0 vssq cap_cmim w=10u l=10u  ; 150 fF
xmp_hold_pd1 hold_pd1 pd1 vddq vddq sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; static
xmn_hold_pd1 hold_pd1 pd1 vssq vssq sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; static
xmp_rail_pd1 rail_pd1 hold_pd1 vddq vddq sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; as xmp_rail_pd0
xmn_rail_pd1 rail_pd1 hold_pd1 vssq vssq sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; static
xcrail_pd1 rail_pd1 vssq cap_cmim w=10u l=10u  ; as xcrail_pd0
xmp_hold_pd2 hold_pd2 pd2 vddq vddq sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; static
xmn_hold_pd2 hold_pd2 pd2 vssq vssq sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; static
xmp_rail_pd2 rail_pd2 hold_pd2 vddq vddq sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; scaled with the bit
xmn_rail_pd2 rail_pd2 hold_pd2 vssq vssq sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; static
xcrail_pd2 rail_pd2 vssq cap_cmim w=14u l=14u  ; 290 fF
xmp_hold_pd3 hold_pd3 pd3 vddq vddq sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; static
xmn_hold_pd3 hold_pd3 pd3 vssq vssq sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; static
xmp_rail_pd3 rail_pd3 hold_pd3 vddq vddq sg13_lv_pmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u  ; scaled with the bit
xmn_rail_pd3 rail_pd3 hold_pd3 vssq vssq sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; static
xcrail_pd3 rail_pd3 vssq cap_cmim w=20u l=20u  ; 600 fF
xmp_hold_pd4 hold_pd4 pd4 vddq vddq sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; static
xmn_hold_pd4 hold_pd4 pd4 vssq vssq sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; static
xmp_rail_pd4 rail_pd4 hold_pd4 vddq vddq sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u  ; scaled with the bit
xmn_rail_pd4 rail_pd4 hold_pd4 vssq vssq sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; static
xcrail_pd4 rail_pd4 vssq cap_cmim w=28u l=28u  ; 1.2 pF
xmp_hold_pd5 hold_pd5 pd5 vddq vddq sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; static
xmn_hold_pd5 hold_pd5 pd5 vssq vssq sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; static
xmp_rail_pd5 rail_pd5 hold_pd5 vddq vddq sg13_lv_pmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u  ; scaled with the bit
xmn_rail_pd5 rail_pd5 hold_pd5 vssq vssq sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; static
xcrail_pd5 rail_pd5 vssq cap_cmim w=40u l=40u  ; 2.4 pF, six gates pull it down about 60 mV for 2 ns

* pull-up code rails
* Each rail is low while its pu bit and drive are set, and act_pu holds the gates of an idle bit high.
xmp_rail_pu0_code rail_pu0 pu0 vddq vddq sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; static nand2
xmp_rail_pu0_drive rail_pu0 drive vddq vddq sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; static
xmn_rail_pu0_code rail_pu0 pu0 rail_pu0_stack vssq sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; twice the former inverter, for the stack
xmn_rail_pu0_drive rail_pu0_stack drive vssq vssq sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; as xmn_rail_pu0_code
xmp_act_pu0 act_pu0 rail_pu0 vddq vddq sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; static
xmn_act_pu0 act_pu0 rail_pu0 vssq vssq sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; static
xcrail_pu0 rail_pu0 vssq cap_cmim w=10u l=10u  ; as xcrail_pd0
xmp_rail_pu1_code rail_pu1 pu1 vddq vddq sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; static nand2
xmp_rail_pu1_drive rail_pu1 drive vddq vddq sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; static
xmn_rail_pu1_code rail_pu1 pu1 rail_pu1_stack vssq sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; twice the former inverter, for the stack
xmn_rail_pu1_drive rail_pu1_stack drive vssq vssq sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; as xmn_rail_pu1_code
xmp_act_pu1 act_pu1 rail_pu1 vddq vddq sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; static
xmn_act_pu1 act_pu1 rail_pu1 vssq vssq sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; static
xcrail_pu1 rail_pu1 vssq cap_cmim w=10u l=10u  ; as xcrail_pd1
xmp_rail_pu2_code rail_pu2 pu2 vddq vddq sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; static nand2
xmp_rail_pu2_drive rail_pu2 drive vddq vddq sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; static
xmn_rail_pu2_code rail_pu2 pu2 rail_pu2_stack vssq sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u  ; twice the former inverter, for the stack
xmn_rail_pu2_drive rail_pu2_stack drive vssq vssq sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u  ; as xmn_rail_pu2_code
xmp_act_pu2 act_pu2 rail_pu2 vddq vddq sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; static
xmn_act_pu2 act_pu2 rail_pu2 vssq vssq sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; static
xcrail_pu2 rail_pu2 vssq cap_cmim w=14u l=14u  ; as xcrail_pd2
xmp_rail_pu3_code rail_pu3 pu3 vddq vddq sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; static nand2
xmp_rail_pu3_drive rail_pu3 drive vddq vddq sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; static
xmn_rail_pu3_code rail_pu3 pu3 rail_pu3_stack vssq sg13_lv_nmos w=4u l=0.13u ng=4 as=1.06p ad=0.76p ps=8.12u pd=5.52u  ; twice the former inverter, for the stack
xmn_rail_pu3_drive rail_pu3_stack drive vssq vssq sg13_lv_nmos w=4u l=0.13u ng=4 as=1.06p ad=0.76p ps=8.12u pd=5.52u  ; as xmn_rail_pu3_code
xmp_act_pu3 act_pu3 rail_pu3 vddq vddq sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; static
xmn_act_pu3 act_pu3 rail_pu3 vssq vssq sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; static
xcrail_pu3 rail_pu3 vssq cap_cmim w=20u l=20u  ; as xcrail_pd3
xmp_rail_pu4_code rail_pu4 pu4 vddq vddq sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; static nand2
xmp_rail_pu4_drive rail_pu4 drive vddq vddq sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; static
xmn_rail_pu4_code rail_pu4 pu4 rail_pu4_stack vssq sg13_lv_nmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u  ; twice the former inverter, for the stack
xmn_rail_pu4_drive rail_pu4_stack drive vssq vssq sg13_lv_nmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u  ; as xmn_rail_pu4_code
xmp_act_pu4 act_pu4 rail_pu4 vddq vddq sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; static
xmn_act_pu4 act_pu4 rail_pu4 vssq vssq sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; static
xcrail_pu4 rail_pu4 vssq cap_cmim w=28u l=28u  ; as xcrail_pd4
xmp_rail_pu5_code rail_pu5 pu5 vddq vddq sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; static nand2
xmp_rail_pu5_drive rail_pu5 drive vddq vddq sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; static
xmn_rail_pu5_code rail_pu5 pu5 rail_pu5_stack vssq sg13_lv_nmos w=16u l=0.13u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u  ; twice the former inverter, for the stack
xmn_rail_pu5_drive rail_pu5_stack drive vssq vssq sg13_lv_nmos w=16u l=0.13u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u  ; as xmn_rail_pu5_code
xmp_act_pu5 act_pu5 rail_pu5 vddq vddq sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; static
xmn_act_pu5 act_pu5 rail_pu5 vssq vssq sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; static
xcrail_pu5 rail_pu5 vssq cap_cmim w=40u l=40u  ; four 50 fF gates

* pull-down segments, one leg each
xpd_gates0 seg0 rail_pd0 rail_pd1 rail_pd2 rail_pd3 rail_pd4 rail_pd5 hold_pd0 hold_pd1 hold_pd2 hold_pd3 hold_pd4 hold_pd5
+ gd0_0 gd0_1 gd0_2 gd0_3 gd0_4 gd0_5 vddq vssq predriver_pd_gates
xpd_gates1 seg1 rail_pd0 rail_pd1 rail_pd2 rail_pd3 rail_pd4 rail_pd5 hold_pd0 hold_pd1 hold_pd2 hold_pd3 hold_pd4 hold_pd5
+ gd1_0 gd1_1 gd1_2 gd1_3 gd1_4 gd1_5 vddq vssq predriver_pd_gates
xpd_gates2 seg2 rail_pd0 rail_pd1 rail_pd2 rail_pd3 rail_pd4 rail_pd5 hold_pd0 hold_pd1 hold_pd2 hold_pd3 hold_pd4 hold_pd5
+ gd2_0 gd2_1 gd2_2 gd2_3 gd2_4 gd2_5 vddq vssq predriver_pd_gates
xpd_gates3 seg3 rail_pd0 rail_pd1 rail_pd2 rail_pd3 rail_pd4 rail_pd5 hold_pd0 hold_pd1 hold_pd2 hold_pd3 hold_pd4 hold_pd5
+ gd3_0 gd3_1 gd3_2 gd3_3 gd3_4 gd3_5 vddq vssq predriver_pd_gates
xpd_gates4 seg4 rail_pd0 rail_pd1 rail_pd2 rail_pd3 rail_pd4 rail_pd5 hold_pd0 hold_pd1 hold_pd2 hold_pd3 hold_pd4 hold_pd5
+ gd4_0 gd4_1 gd4_2 gd4_3 gd4_4 gd4_5 vddq vssq predriver_pd_gates
xpd_gates5 seg5 rail_pd0 rail_pd1 rail_pd2 rail_pd3 rail_pd4 rail_pd5 hold_pd0 hold_pd1 hold_pd2 hold_pd3 hold_pd4 hold_pd5
+ gd5_0 gd5_1 gd5_2 gd5_3 gd5_4 gd5_5 vddq vssq predriver_pd_gates

* pull-up segments, one leg each
* A segment turns its pull-up off as it turns its pull-down on, so the pad passes through intermediate
* impedances and no static state draws more than a driven zero.
xpu_gates0 seg0 rail_pu0 rail_pu1 rail_pu2 rail_pu3 rail_pu4 rail_pu5 act_pu0 act_pu1 act_pu2 act_pu3 act_pu4 act_pu5
+ gu0_0 gu0_1 gu0_2 gu0_3 gu0_4 gu0_5 vddq vssq predriver_pu_gates
xpu_gates1 seg1 rail_pu0 rail_pu1 rail_pu2 rail_pu3 rail_pu4 rail_pu5 act_pu0 act_pu1 act_pu2 act_pu3 act_pu4 act_pu5
+ gu1_0 gu1_1 gu1_2 gu1_3 gu1_4 gu1_5 vddq vssq predriver_pu_gates
xpu_gates2 seg2 rail_pu0 rail_pu1 rail_pu2 rail_pu3 rail_pu4 rail_pu5 act_pu0 act_pu1 act_pu2 act_pu3 act_pu4 act_pu5
+ gu2_0 gu2_1 gu2_2 gu2_3 gu2_4 gu2_5 vddq vssq predriver_pu_gates
xpu_gates3 seg3 rail_pu0 rail_pu1 rail_pu2 rail_pu3 rail_pu4 rail_pu5 act_pu0 act_pu1 act_pu2 act_pu3 act_pu4 act_pu5
+ gu3_0 gu3_1 gu3_2 gu3_3 gu3_4 gu3_5 vddq vssq predriver_pu_gates

* wire loads
cw_data data vssq 3f
cw_data_upper data_upper vssq 3f
cw_upperb upperb vssq 1f
cw_pam3b pam3b vssq 2f
cw_upb upb vssq 1f
cw_drive drive vssq 3f
cw_vsn vsn vssq 10f
cw_vsp vsp vssq 10f
cw_rail_pd0 rail_pd0 vssq 10f
cw_rail_pd1 rail_pd1 vssq 10f
cw_rail_pd2 rail_pd2 vssq 10f
cw_rail_pd3 rail_pd3 vssq 10f
cw_rail_pd4 rail_pd4 vssq 10f
cw_rail_pd5 rail_pd5 vssq 10f
cw_rail_pu0 rail_pu0 vssq 10f
cw_rail_pu1 rail_pu1 vssq 10f
cw_rail_pu2 rail_pu2 vssq 10f
cw_rail_pu3 rail_pu3 vssq 10f
cw_rail_pu4 rail_pu4 vssq 10f
cw_rail_pu5 rail_pu5 vssq 10f
cw_txb txb vssq 2f
cw_driveb driveb vssq 1f
cw_sr0b sr0b vssq 1f
cw_sr1b sr1b vssq 1f
cw_bias_sr0 bias_sr0 vssq 1f
cw_bias_sr1 bias_sr1 vssq 1f
cw_hold_pd0 hold_pd0 vssq 4f
cw_hold_pd1 hold_pd1 vssq 4f
cw_hold_pd2 hold_pd2 vssq 4f
cw_hold_pd3 hold_pd3 vssq 4f
cw_hold_pd4 hold_pd4 vssq 4f
cw_hold_pd5 hold_pd5 vssq 4f
cw_act_pu0 act_pu0 vssq 4f
cw_act_pu1 act_pu1 vssq 4f
cw_act_pu2 act_pu2 vssq 4f
cw_act_pu3 act_pu3 vssq 4f
cw_act_pu4 act_pu4 vssq 4f
cw_act_pu5 act_pu5 vssq 4f
.ends predriver
