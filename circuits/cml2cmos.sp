* CML to CMOS converter
.subckt cml2cmos inp inn vbn out vdd vss

* input pair
xmin_n mirror inn tail vss sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u ; low overdrive at the slicer's 0.7 V common mode, 116 ps at ss
xmin_p stage inp tail vss sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u ; matches xmin_n
xmtail tail tail_gate vss vss sg13_lv_nmos w=40u l=0.5u ng=20 as=8.2p ad=7.6p ps=52.2u pd=47.6u ; ten of the bias block's 4u/0.5u units, 500 uA

* tail gate filter
* The tail's drain falls by about 0.2 V whenever the converter holds a one, because the mirror
* side then carries nothing. Four tails straight on vbn moved it by 33 mV at ss over a pattern
* with long runs. The filter keeps that charge here and leaves vbn within 2.5 mV.
xrfilt vbn tail_gate vss rppd w=0.5u l=100u b=0
xcfilt tail_gate vss cap_cmim w=20u l=20u

* mirror load
xmload_mirror mirror mirror vdd vdd sg13_lv_pmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u ; wide, so the mirror node swings little and the stage rises early
xmload_stage stage mirror vdd vdd sg13_lv_pmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u ; matches xmload_mirror

* output inverter
xmout_n out stage vss vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; threshold near the stage's balance point, so both edges take about the same time
xmout_p out stage vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; drives one flop input

* wire loads
cw_mirror mirror vss 1f
cw_tail tail vss 1f
cw_stage stage vss 1f
cw_out out vss 3f
cw_tail_gate tail_gate vss 2f
.ends
