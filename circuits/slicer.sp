* Tail-less CML slicer
.subckt slicer inp inn ck ckb outp outn vdd vss

* master data pair, tracks while ck is low
xmm_data_p mn inp mdata vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; near half the peak-fT density a side at the preamp's common mode
xmm_data_n mp inn mdata vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; matches xmm_data_p
xmm_clk_data mdata ckb vss vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u ; four times the data device, holds the pair's source near 50 mV

* master regeneration
xmm_regen_p mn mp mregen vss sg13_lv_nmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u ; resolves 20 mV to 90% in under 300 ps at ss
xmm_regen_n mp mn mregen vss sg13_lv_nmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u ; matches xmm_regen_p
xmm_clk_regen mregen ck vss vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u ; full switch, source below 0.1 V

* master loads
xrm_load_p vdd mp vss rppd w=1u l=9u b=0
xrm_load_n vdd mn vss rppd w=1u l=9u b=0

* slave data pair, transparent while ck is high
xms_data_p outn mp sdata vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; same as the master, small kick back into it
xms_data_n outp mn sdata vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; matches xms_data_p
xms_clk_data sdata ck vss vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u ; same ratio as the master

* slave regeneration
xms_regen_p outn outp sregen vss sg13_lv_nmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u ; hold swing over 0.8 V at ss
xms_regen_n outp outn sregen vss sg13_lv_nmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u ; matches xms_regen_p
xms_clk_regen sregen ckb vss vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u ; full switch

* slave loads
xrs_load_p vdd outp vss rppd w=1u l=9u b=0
xrs_load_n vdd outn vss rppd w=1u l=9u b=0

* neutralization
* When ck rises, the slave pair's gate charge depends on the previous output and kicks the
* master by about 10 mV toward the previous bit. Half-width devices from each master output
* to the other slave output cancel that kick.
xms_neut_p outp mp outp vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; half of xms_data_p, both overlaps count
xms_neut_n outn mn outn vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; half of xms_data_n

* wire loads
cw_mp mp vss 3f
cw_mn mn vss 3f
cw_outp outp vss 5f
cw_outn outn vss 5f
.ends
