* CMOS 8:1 serialiser tree

.subckt serialiser_latch d q ck ckb vdd vss
* clocked inverter, open while ck is low
xmp_data np d vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; 2:1 over n for the stack
xmp_clock m ck np vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; as xmp_data
xmn_clock m ckb nn vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; as xmn_data
xmn_data nn d vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; minimum useful stack at 500 Mb/s
* restore
xmp_out q m vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; minimum inverter, 2:1
xmn_out q m vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; as xmp_out

* wire load
cw_m m vss 0.5f
.ends serialiser_latch

.subckt serialiser_mux x y out ck ckb vdd vss
* x branch, on while ck is low
xmp_x px x vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; 2:1 over n for the stack
xmp_xclock out ck px vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; as xmp_x
xmn_xclock out ckb nx vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; minimum useful stack at 500 Mb/s
xmn_x nx x vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; as xmn_xclock
* y branch, on while ck is high
xmp_y py y vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; as xmp_x
xmp_yclock out ckb py vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; as xmp_x
xmn_yclock out ck ny vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; as xmn_xclock
xmn_y ny y vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; as xmn_xclock
.ends serialiser_mux

.subckt serialiser d0 d1 d2 d3 d4 d5 d6 d7 ck1 ck1b ck2 ck4 dout vdd vss

* clock phases
xmp_ck4b ck4b_i ck4 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; minimum inverter, 2:1
xmn_ck4b ck4b_i ck4 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; as xmp_ck4b
xmp_ck4 ck4_i ck4b_i vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u  ; eight clock gates
xmn_ck4 ck4_i ck4b_i vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; as xmp_ck4
xmp_ck1 ck1_i ck1b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u  ; each phase from its own pin, so no skew
xmn_ck1 ck1_i ck1b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; as xmp_ck1
xmp_ck1b ck1b_i ck1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u  ; as xmp_ck1
xmn_ck1b ck1b_i ck1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; as xmp_ck1

* ck2 retimed on ck1 rising
* The divider's ck2 trails ck1 by a flop delay, which at ss let the even stream change as late as ck1 falling,
* where the even bit starts. A flop on ck1 restarts every 4:2 edge a latch delay after ck1 rises, mid-way
* through the odd bit. It samples ck2 just before ck2 toggles, so its output has the phase of ck2b.
xlatch_ck2_master ck2 ck2_master ck1_i ck1b_i vdd vss serialiser_latch
xlatch_ck2_slave ck2_master ck2b_i ck1b_i ck1_i vdd vss serialiser_latch
xmp_ck2 ck2_i ck2b_i vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u  ; four clock gates
xmn_ck2 ck2_i ck2b_i vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; as xmp_ck2

* 8:4 on ck4
* The latches close on ck4 rising, and the x inputs are read by the 4:2 stage before it, so the whole word is taken at ck4 rising.
xlatch4_a d4 d4_held ck4_i ck4b_i vdd vss serialiser_latch
xmux4_a d0 d4_held sa ck4_i ck4b_i vdd vss serialiser_mux
xlatch4_b d6 d6_held ck4_i ck4b_i vdd vss serialiser_latch
xmux4_b d2 d6_held sb ck4_i ck4b_i vdd vss serialiser_mux
xlatch4_c d5 d5_held ck4_i ck4b_i vdd vss serialiser_latch
xmux4_c d1 d5_held sc ck4_i ck4b_i vdd vss serialiser_mux
xlatch4_d d7 d7_held ck4_i ck4b_i vdd vss serialiser_latch
xmux4_d d3 d7_held sd ck4_i ck4b_i vdd vss serialiser_mux

* 4:2 on ck2
xlatch2_even sb sb_held ck2_i ck2b_i vdd vss serialiser_latch
xmux2_even sa sb_held even ck2_i ck2b_i vdd vss serialiser_mux
xlatch2_odd sd sd_held ck2_i ck2b_i vdd vss serialiser_latch
xmux2_odd sc sd_held odd ck2_i ck2b_i vdd vss serialiser_mux

* 2:1 on ck1
* The odd latch closes on ck1 rising before odd moves, one ck2 latch, buffer and mux later, which sets its hold margin.
xlatch1 odd odd_held ck1_i ck1b_i vdd vss serialiser_latch
xmp_even pe even vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u  ; full-rate stage, twice the tree size
xmp_evenclock outb ck1_i pe vdd sg13_lv_pmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u  ; as xmp_even
xmn_evenclock outb ck1b_i ne vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; half the pmos, 1 GHz clock
xmn_even ne even vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; as xmn_evenclock
xmp_odd po odd_held vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u  ; as xmp_even
xmp_oddclock outb ck1b_i po vdd sg13_lv_pmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u  ; as xmp_even
xmn_oddclock outb ck1_i no vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; as xmn_evenclock
xmn_odd no odd_held vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; as xmn_evenclock

* output
xmp_dout dout outb vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u  ; edge under 150 ps at ss into the pre-driver
xmn_dout dout outb vss vss sg13_lv_nmos w=1.5u l=0.13u ng=2 as=0.51p ad=0.285p ps=4.36u pd=2.26u  ; as xmp_dout

* clock wire loads
* ck4b_i and ck2b_i run beside ck4_i and ck2_i to every latch and mux of their stage.
cw_ck4b ck4b_i vss 4f
cw_ck4 ck4_i vss 4f
cw_ck2b ck2b_i vss 3f
cw_ck2_master ck2_master vss 1f
cw_ck2 ck2_i vss 3f
cw_ck1 ck1_i vss 2f
cw_ck1b ck1b_i vss 2f

* data wire loads
cw_d4_held d4_held vss 1f
cw_d6_held d6_held vss 1f
cw_d5_held d5_held vss 1f
cw_d7_held d7_held vss 1f
cw_sa sa vss 1f
cw_sb sb vss 1f
cw_sc sc vss 1f
cw_sd sd vss 1f
cw_sb_held sb_held vss 1f
cw_sd_held sd_held vss 1f
cw_even even vss 2f
cw_odd odd vss 1f
cw_odd_held odd_held vss 2f
cw_outb outb vss 2f
cw_dout dout vss 5f
.ends serialiser
