* Speculative one-tap DFE select
.subckt dfe_mux eh el oh ol ck ckb pam3_en de dod de_upper dod_upper vdd vss

* candidate capture, held while the path's resolve master is open
xcapture_eh eh even_high ck ckb vdd vss dfe_mux_capture
xcapture_el el even_low ck ckb vdd vss dfe_mux_capture
xcapture_oh oh odd_high ckb ck vdd vss dfe_mux_capture
xcapture_ol ol odd_low ckb ck vdd vss dfe_mux_capture

* resolved decisions
* Each path selects from the other path's master node, which holds for the whole
* half period in which this path's master is open, so the select is ready when
* that master opens and the slaves stay out of the loop.
xresolve_even even_high_select even_low odd_next odd_next_b even_next_b de ckb ck vdd vss dfe_mux_select
xresolve_odd odd_high_select odd_low even_next even_next_b odd_next_b dod ck ckb vdd vss dfe_mux_select

* PAM3 pass-through
* With pam3_en the high candidate of each resolve flop is replaced by the low one, so the flop passes
* the low path whatever its select holds and the DFE stops. The upper flops are the same cell with its
* select on pam3_en and its low branch off, which keeps the latency of de and parks them in NRZ.
xmp_pam3b pam3b pam3_en vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u  ; static, four pass gates
xmn_pam3b pam3b pam3_en vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; as xmp_pam3b
xmn_pass_even_high even_high_select pam3b even_high vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u  ; two select gates of load, about 15 ps
xmp_pass_even_high even_high_select pam3_en even_high vdd sg13_lv_pmos w=1.6u l=0.13u ng=2 as=0.544p ad=0.304p ps=4.56u pd=2.36u  ; twice the nmos
xmn_pass_even_low even_high_select pam3_en even_low vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u  ; as xmn_pass_even_high
xmp_pass_even_low even_high_select pam3b even_low vdd sg13_lv_pmos w=1.6u l=0.13u ng=2 as=0.544p ad=0.304p ps=4.56u pd=2.36u  ; as xmp_pass_even_high
xmn_pass_odd_high odd_high_select pam3b odd_high vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u  ; as the even side
xmp_pass_odd_high odd_high_select pam3_en odd_high vdd sg13_lv_pmos w=1.6u l=0.13u ng=2 as=0.544p ad=0.304p ps=4.56u pd=2.36u  ; as the even side
xmn_pass_odd_low odd_high_select pam3_en odd_low vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u  ; as the even side
xmp_pass_odd_low odd_high_select pam3b odd_low vdd sg13_lv_pmos w=1.6u l=0.13u ng=2 as=0.544p ad=0.304p ps=4.56u pd=2.36u  ; as the even side
xresolve_even_upper even_high vss pam3_en vss even_upper_b de_upper ckb ck vdd vss dfe_mux_select
xresolve_odd_upper odd_high vss pam3_en vss odd_upper_b dod_upper ck ckb vdd vss dfe_mux_select

* select polarities
xmeven_next_n even_next even_next_b vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u  ; two select gates of load
xmeven_next_p even_next even_next_b vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u  ; balanced edges
xmodd_next_n odd_next odd_next_b vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u  ; as the even side
xmodd_next_p odd_next odd_next_b vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u  ; as the even side

* wire loads
cw_even_high even_high vss 2f
cw_even_low even_low vss 2f
cw_odd_high odd_high vss 2f
cw_odd_low odd_low vss 2f
cw_even_next even_next vss 1f
cw_odd_next odd_next vss 1f
cw_even_next_b even_next_b vss 1f
cw_odd_next_b odd_next_b vss 1f
* de and dod carry the whole wire to the deserialiser
cw_de de vss 4f
cw_dod dod vss 4f
cw_de_upper de_upper vss 4f
cw_dod_upper dod_upper vss 4f
cw_even_high_select even_high_select vss 1f
cw_odd_high_select odd_high_select vss 1f
cw_even_upper_b even_upper_b vss 0.5f
cw_odd_upper_b odd_upper_b vss 0.5f
cw_pam3b pam3b vss 2f
.ends dfe_mux

* C2MOS latch open while ck is low, with a static output
.subckt dfe_mux_capture d q ck ckb vdd vss

* latch
xmlatch_data_p latch_up d vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u  ; stacked pair, twice the NMOS
xmlatch_clock_p held_b ck latch_up vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u  ; clock next to the stored node
xmlatch_clock_n held_b ckb latch_down vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u  ; clock next to the stored node
xmlatch_data_n latch_down d vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u  ; stacked pair

* output
xmout_n q held_b vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u  ; drives one select gate pair
xmout_p q held_b vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u  ; balanced edges

* wire load
cw_held_b held_b vss 0.5f
.ends dfe_mux_capture

* C2MOS flop with the 2:1 select folded into its master
.subckt dfe_mux_select high low select select_b master q ck ckb vdd vss

* master pull-down, open while ck is low
xmmaster_clock_n master ckb pull_down vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u  ; three in series
xmselect_n pull_down select high_down vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u  ; three in series
xmhigh_n high_down high vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u  ; three in series
xmselect_b_n pull_down select_b low_down vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u  ; three in series
xmlow_n low_down low vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u  ; three in series

* master pull-up, open while ck is low
xmmaster_clock_p master ck pull_up vdd sg13_lv_pmos w=1.6u l=0.13u ng=2 as=0.544p ad=0.304p ps=4.56u pd=2.36u  ; three in series
xmselect_p pull_up select middle_up vdd sg13_lv_pmos w=1.6u l=0.13u ng=2 as=0.544p ad=0.304p ps=4.56u pd=2.36u  ; three in series
xmhigh_p pull_up high middle_up vdd sg13_lv_pmos w=1.6u l=0.13u ng=2 as=0.544p ad=0.304p ps=4.56u pd=2.36u  ; parallel with the select
xmselect_b_p middle_up select_b vdd vdd sg13_lv_pmos w=1.6u l=0.13u ng=2 as=0.544p ad=0.304p ps=4.56u pd=2.36u  ; three in series
xmlow_p middle_up low vdd vdd sg13_lv_pmos w=1.6u l=0.13u ng=2 as=0.544p ad=0.304p ps=4.56u pd=2.36u  ; parallel with the select complement

* slave, open while ck is high
xmslave_data_p slave_up master vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u  ; drives the deser
xmslave_clock_p q ckb slave_up vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u  ; as the data device
xmslave_clock_n q ck slave_down vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u  ; as the data device
xmslave_data_n slave_down master vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u  ; drives the deser
.ends dfe_mux_select
