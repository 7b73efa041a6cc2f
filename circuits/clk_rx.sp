* Clock input receiver
.subckt clk_rx ck_p ck_n clk clkb vdd vss

* input inverters
xmpin_p xn ck_p vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u  ; twice the NMOS, so it switches near the 0.6 V common mode
xmnin_p xn ck_p vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; half the PMOS
xmpin_n xp ck_n vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u  ; same as the ck_p side
xmnin_n xp ck_n vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; same as the ck_p side

* input cross-coupled pair
xmpx1_n xn xp vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u  ; three quarters of the input inverter, so the pair switches near the differential zero
xmnx1_n xn xp vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u  ; half the PMOS
xmpx1_p xp xn vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u  ; three quarters of the input inverter, so the pair switches near the differential zero
xmnx1_p xp xn vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u  ; half the PMOS

* output inverters
xmpout_p clk xn vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u  ; drives the delay line, the first divider and the serialiser
xmnout_p clk xn vss vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u  ; half the PMOS width for equal edges
xmpout_n clkb xp vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u  ; same as clk
xmnout_n clkb xp vss vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u  ; half the PMOS width for equal edges

* output cross-coupled pair
xmpx2_n clk clkb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; a quarter of the output stage, trims the clk to clkb skew
xmnx2_n clk clkb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; a quarter of the output stage
xmpx2_p clkb clk vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; a quarter of the output stage, trims the clk to clkb skew
xmnx2_p clkb clk vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; a quarter of the output stage

* wire loads
cw_xn xn vss 1f
cw_xp xp vss 1f
cw_clk clk vss 10f
cw_clkb clkb vss 10f

.ends clk_rx
