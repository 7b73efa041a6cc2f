* Reset line driver
.subckt rst_driver in out vdd vss

* first inverter
xmfirst_p mid in vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; a quarter of the output stage, a light load on the flop
xmfirst_n mid in vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; half the PMOS

* output inverter
xmout_p out mid vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u  ; 18 flop inputs and 1.2 mm of line, about 270 fF
xmout_n out mid vss vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u  ; half the PMOS width for equal edges

* wire loads
cw_mid mid vss 1f

.ends rst_driver
