* Complementary-input preamp
.subckt preamp in vref vbn vbp outp outn vdd vss

* n input pair
xmin_n outn in tailn vss sg13_lv_nmos w=14u l=0.13u ng=4 as=3.71p ad=2.66p ps=23.12u pd=15.52u ; moderate inversion, gain over 2 from a 0.25 V load drop
xmref_n outp vref tailn vss sg13_lv_nmos w=14u l=0.13u ng=4 as=3.71p ad=2.66p ps=23.12u pd=15.52u ; matches xmin_n
xmtail_n tailn vbn vss vss sg13_lv_nmos w=12u l=0.5u ng=6 as=2.88p ad=2.28p ps=18.88u pd=14.28u ; three of the bias block's 4u/0.5u units, 150 uA

* p input pair
* Bulks are tied to the tail node to keep the tail out of triode at 0.40 V input.
xmin_p foldp in tailp tailp sg13_lv_pmos w=12u l=0.13u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u ; weak inversion, low source voltage at 0.40 V input
xmref_p foldn vref tailp tailp sg13_lv_pmos w=12u l=0.13u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u ; matches xmin_p
xmtail_p tailp vbp vdd vdd sg13_lv_pmos w=36u l=0.5u ng=12 as=7.74p ad=6.84p ps=47.16u pd=40.56u ; three of the bias block's 12u/0.5u units, 150 uA

* fold mirrors
* The mirrors copy the p pair one to one into the loads, so the output common mode stays
* within 0.1 V of 0.8 vdd while the two pairs hand over (0.55 to 0.9 V input).
xmdiode_p foldp foldp vss vss sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u ; small, keeps the fold node fast
xmfold_p outp foldp vss vss sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u ; one to one with xmdiode_p
xmdiode_n foldn foldn vss vss sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u ; as xmdiode_p
xmfold_n outn foldn vss vss sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u ; one to one with xmdiode_n

* fold standing current
* Each fold diode carries about 13 uA of its own, so it never cuts off. At the 0.7 vddq threshold
* the p pair gives only about 3 uA a side, too little to recharge a cut-off fold node within a UI.
xmstand_p foldp vbp vdd vdd sg13_lv_pmos w=3u l=0.5u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; a quarter of the bias block's 12u/0.5u unit
xmstand_n foldn vbp vdd vdd sg13_lv_pmos w=3u l=0.5u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; matches xmstand_p

* loads
* About 2.9 kohm, sets the output common mode near 0.8 vdd for the slicer's data pair.
* The mirrored standing current lowers it by about 45 mV.
xrload_p vdd outp vss rppd w=1u l=11u b=0
xrload_n vdd outn vss rppd w=1u l=11u b=0

* wire loads
cw_outp outp vss 5f
cw_outn outn vss 5f
cw_foldp foldp vss 1f
cw_foldn foldn vss 1f
cw_tailn tailn vss 1f
cw_tailp tailp vss 1f
.ends
