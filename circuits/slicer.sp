* Tail-less CML slicer
.subckt slicer inp inn ck ckb outp outn vdd vss

* master data pair, tracks while ck is low
* The pair's current at the preamp's common mode sets the master's level while it tracks. That
* level also sets how far the slave data pair conducts between the slave outputs while the slave
* holds, through their shared source, so the master tracks low enough to keep that path weak.
xmm_data_p mn inp mdata vss sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u ; master tracks near 0.75 V at ss, resolves 2 mV after a long run
xmm_data_n mp inn mdata vss sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u ; matches xmm_data_p
xmm_clk_data mdata ckb vss vss sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u ; three times the data device, keeps the pair's density up at ss

* master regeneration
xmm_regen_p mn mp mregen vss sg13_lv_nmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u ; slave crosses zero 115 ps after the edge at 20 mV, ss
xmm_regen_n mp mn mregen vss sg13_lv_nmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u ; matches xmm_regen_p
xmm_clk_regen mregen ck vss vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u ; full switch, source below 0.1 V

* master loads
xrm_load_p vdd mp vss rppd w=1u l=9u b=0
xrm_load_n vdd mn vss rppd w=1u l=9u b=0

* slave data pair, transparent while ck is high
* The slave's tracked level is set here and its held level by the regeneration pair, both with
* their gates near vdd, so their widths set the ratio of the two swings. The tracked level is kept
* about 20% above the held one, because the output dips by up to 0.17 V while the current passes
* from one clock switch to the other. The dip stays above 90% of the held level from 12 ps of
* clock overlap to 8 ps of clock gap at ss.
xms_data_p outn mp sdata vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u ; tracks at 0.94 V at ss
xms_data_n outp mn sdata vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u ; matches xms_data_p
xms_clk_data sdata ck vss vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u ; as wide as one data device

* slave regeneration
xms_regen_p outn outp sregen vss sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u ; holds 0.78 V at ss
xms_regen_n outp outn sregen vss sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u ; matches xms_regen_p
xms_clk_regen sregen ckb vss vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u ; full switch

* slave loads
xrs_load_p vdd outp vss rppd w=1u l=9u b=0
xrs_load_n vdd outn vss rppd w=1u l=9u b=0

* neutralization
* When ck rises, the slave pair's gate charge depends on the previous output and kicks the
* master toward the previous bit. Devices of about half width from each master output to the other
* slave output cancel that kick. Without them a 20 mV input after a long run was decided wrongly at ss.
* Their width is set on the extraction, where the slicer's threshold after a one and after a zero
* agree within 0.3 mV. This schematic carries no wiring and leans against its last decision by 6 to 8 mV.
xms_neut_p outp mp outp vss sg13_lv_nmos w=1.95u l=0.13u ng=1 as=0.663p ad=0.663p ps=4.58u pd=4.58u ; just under half of xms_data_p, both overlaps count
xms_neut_n outn mn outn vss sg13_lv_nmos w=1.95u l=0.13u ng=1 as=0.663p ad=0.663p ps=4.58u pd=4.58u ; matches xms_neut_p

.ends
