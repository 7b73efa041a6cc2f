* CML to CMOS converter
.subckt cml2cmos inp inn out vdd vss

* input pair
xmin_n mirror inn tail vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; light load on the slicer output
xmin_p stage inp tail vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; matches xmin_n
xmtail tail vdd vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; gate on vdd, the latch's common mode sets the current

* mirror load
xmload_mirror mirror mirror vdd vdd sg13_lv_pmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u ; wide, because the stage node's rising edge sets the delay
xmload_stage stage mirror vdd vdd sg13_lv_pmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u ; matches xmload_mirror

* output inverter
xmout_n out stage vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; drives one flop input
xmout_p out stage vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; equal to the n device, so the threshold sits low and catches the slow rising edge early

* wire loads
cw_stage stage vss 1f
cw_out out vss 3f
.ends
