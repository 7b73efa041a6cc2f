Channel reset retimer and the dividers of 18 pins

.include ../circuits/reset_retimer.sp
.include ../circuits/clock_dividers.sp
.csparam vddc={vdd}
.csparam pins=18
.csparam phases=3

* supply
vdd vdd 0 {vdd}

* clock source, 50 ohm and 50 ps edges
vck_p ck_p_src 0 pulse(0.3 0.9 0.2n 50p 50p 450p 1n)
vck_n ck_n_src 0 pulse(0.9 0.3 0.2n 50p 50p 450p 1n)
rck_p ck_p_src ck_p_entry 50
rck_n ck_n_src ck_n_entry 50

* divider reset, released at three phases
* The releases fall 600, 100 and 145 ps after ck_p's falling edge at the source:
* midway, near the retimer's own sampling instant, and near the instant at
* which the pins' own flops on their ck1 would decide (where pins that retimed
* div_rst on their own would split). div_rst rises again 7 ns after each
* release, which reaches the dividers after every pin's ck4 has risen, and stays
* high for 4 ns.
vrst rst_src 0 pwl(0 {vdd} 3300p {vdd} 3350p 0 10300p 0 10350p {vdd} 14800p {vdd} 14850p 0
+ 21800p 0 21850p {vdd} 25845p {vdd} 25895p 0)
rrst rst_src div_rst 1k

* retimer at the clock entry
xretimer ck_p_entry ck_n_entry div_rst line_entry vdd 0 reset_retimer

* clock pair and reset line along the channel, one segment a pin
* Wire estimates of a 60 um pin pitch: each side of the pair 1 um wide on Metal3
* (5.3 ohm, 15 fF), and the reset line beside it 0.4 um wide (13 ohm, 12 fF).
rpair_p0 ck_p_entry ck_p_0 5.3
cpair_p0 ck_p_0 0 15f
rpair_n0 ck_n_entry ck_n_0 5.3
cpair_n0 ck_n_0 0 15f
rline0 line_entry line_0 13
cline0 line_0 0 12f
rpair_p1 ck_p_0 ck_p_1 5.3
cpair_p1 ck_p_1 0 15f
rpair_n1 ck_n_0 ck_n_1 5.3
cpair_n1 ck_n_1 0 15f
rline1 line_0 line_1 13
cline1 line_1 0 12f
rpair_p2 ck_p_1 ck_p_2 5.3
cpair_p2 ck_p_2 0 15f
rpair_n2 ck_n_1 ck_n_2 5.3
cpair_n2 ck_n_2 0 15f
rline2 line_1 line_2 13
cline2 line_2 0 12f
rpair_p3 ck_p_2 ck_p_3 5.3
cpair_p3 ck_p_3 0 15f
rpair_n3 ck_n_2 ck_n_3 5.3
cpair_n3 ck_n_3 0 15f
rline3 line_2 line_3 13
cline3 line_3 0 12f
rpair_p4 ck_p_3 ck_p_4 5.3
cpair_p4 ck_p_4 0 15f
rpair_n4 ck_n_3 ck_n_4 5.3
cpair_n4 ck_n_4 0 15f
rline4 line_3 line_4 13
cline4 line_4 0 12f
rpair_p5 ck_p_4 ck_p_5 5.3
cpair_p5 ck_p_5 0 15f
rpair_n5 ck_n_4 ck_n_5 5.3
cpair_n5 ck_n_5 0 15f
rline5 line_4 line_5 13
cline5 line_5 0 12f
rpair_p6 ck_p_5 ck_p_6 5.3
cpair_p6 ck_p_6 0 15f
rpair_n6 ck_n_5 ck_n_6 5.3
cpair_n6 ck_n_6 0 15f
rline6 line_5 line_6 13
cline6 line_6 0 12f
rpair_p7 ck_p_6 ck_p_7 5.3
cpair_p7 ck_p_7 0 15f
rpair_n7 ck_n_6 ck_n_7 5.3
cpair_n7 ck_n_7 0 15f
rline7 line_6 line_7 13
cline7 line_7 0 12f
rpair_p8 ck_p_7 ck_p_8 5.3
cpair_p8 ck_p_8 0 15f
rpair_n8 ck_n_7 ck_n_8 5.3
cpair_n8 ck_n_8 0 15f
rline8 line_7 line_8 13
cline8 line_8 0 12f
rpair_p9 ck_p_8 ck_p_9 5.3
cpair_p9 ck_p_9 0 15f
rpair_n9 ck_n_8 ck_n_9 5.3
cpair_n9 ck_n_9 0 15f
rline9 line_8 line_9 13
cline9 line_9 0 12f
rpair_p10 ck_p_9 ck_p_10 5.3
cpair_p10 ck_p_10 0 15f
rpair_n10 ck_n_9 ck_n_10 5.3
cpair_n10 ck_n_10 0 15f
rline10 line_9 line_10 13
cline10 line_10 0 12f
rpair_p11 ck_p_10 ck_p_11 5.3
cpair_p11 ck_p_11 0 15f
rpair_n11 ck_n_10 ck_n_11 5.3
cpair_n11 ck_n_11 0 15f
rline11 line_10 line_11 13
cline11 line_11 0 12f
rpair_p12 ck_p_11 ck_p_12 5.3
cpair_p12 ck_p_12 0 15f
rpair_n12 ck_n_11 ck_n_12 5.3
cpair_n12 ck_n_12 0 15f
rline12 line_11 line_12 13
cline12 line_12 0 12f
rpair_p13 ck_p_12 ck_p_13 5.3
cpair_p13 ck_p_13 0 15f
rpair_n13 ck_n_12 ck_n_13 5.3
cpair_n13 ck_n_13 0 15f
rline13 line_12 line_13 13
cline13 line_13 0 12f
rpair_p14 ck_p_13 ck_p_14 5.3
cpair_p14 ck_p_14 0 15f
rpair_n14 ck_n_13 ck_n_14 5.3
cpair_n14 ck_n_14 0 15f
rline14 line_13 line_14 13
cline14 line_14 0 12f
rpair_p15 ck_p_14 ck_p_15 5.3
cpair_p15 ck_p_15 0 15f
rpair_n15 ck_n_14 ck_n_15 5.3
cpair_n15 ck_n_15 0 15f
rline15 line_14 line_15 13
cline15 line_15 0 12f
rpair_p16 ck_p_15 ck_p_16 5.3
cpair_p16 ck_p_16 0 15f
rpair_n16 ck_n_15 ck_n_16 5.3
cpair_n16 ck_n_16 0 15f
rline16 line_15 line_16 13
cline16 line_16 0 12f
rpair_p17 ck_p_16 ck_p_17 5.3
cpair_p17 ck_p_17 0 15f
rpair_n17 ck_n_16 ck_n_17 5.3
cpair_n17 ck_n_17 0 15f
rline17 line_16 line_17 13
cline17 line_17 0 12f

* pins' receivers, reset flops and dividers
xpin0 ck_p_0 ck_n_0 line_0 ck1_0 ck1b_0 ck1_rst_0 ck2_0 ck4_0 vdd 0 clock_dividers
xpin1 ck_p_1 ck_n_1 line_1 ck1_1 ck1b_1 ck1_rst_1 ck2_1 ck4_1 vdd 0 clock_dividers
xpin2 ck_p_2 ck_n_2 line_2 ck1_2 ck1b_2 ck1_rst_2 ck2_2 ck4_2 vdd 0 clock_dividers
xpin3 ck_p_3 ck_n_3 line_3 ck1_3 ck1b_3 ck1_rst_3 ck2_3 ck4_3 vdd 0 clock_dividers
xpin4 ck_p_4 ck_n_4 line_4 ck1_4 ck1b_4 ck1_rst_4 ck2_4 ck4_4 vdd 0 clock_dividers
xpin5 ck_p_5 ck_n_5 line_5 ck1_5 ck1b_5 ck1_rst_5 ck2_5 ck4_5 vdd 0 clock_dividers
xpin6 ck_p_6 ck_n_6 line_6 ck1_6 ck1b_6 ck1_rst_6 ck2_6 ck4_6 vdd 0 clock_dividers
xpin7 ck_p_7 ck_n_7 line_7 ck1_7 ck1b_7 ck1_rst_7 ck2_7 ck4_7 vdd 0 clock_dividers
xpin8 ck_p_8 ck_n_8 line_8 ck1_8 ck1b_8 ck1_rst_8 ck2_8 ck4_8 vdd 0 clock_dividers
xpin9 ck_p_9 ck_n_9 line_9 ck1_9 ck1b_9 ck1_rst_9 ck2_9 ck4_9 vdd 0 clock_dividers
xpin10 ck_p_10 ck_n_10 line_10 ck1_10 ck1b_10 ck1_rst_10 ck2_10 ck4_10 vdd 0 clock_dividers
xpin11 ck_p_11 ck_n_11 line_11 ck1_11 ck1b_11 ck1_rst_11 ck2_11 ck4_11 vdd 0 clock_dividers
xpin12 ck_p_12 ck_n_12 line_12 ck1_12 ck1b_12 ck1_rst_12 ck2_12 ck4_12 vdd 0 clock_dividers
xpin13 ck_p_13 ck_n_13 line_13 ck1_13 ck1b_13 ck1_rst_13 ck2_13 ck4_13 vdd 0 clock_dividers
xpin14 ck_p_14 ck_n_14 line_14 ck1_14 ck1b_14 ck1_rst_14 ck2_14 ck4_14 vdd 0 clock_dividers
xpin15 ck_p_15 ck_n_15 line_15 ck1_15 ck1b_15 ck1_rst_15 ck2_15 ck4_15 vdd 0 clock_dividers
xpin16 ck_p_16 ck_n_16 line_16 ck1_16 ck1b_16 ck1_rst_16 ck2_16 ck4_16 vdd 0 clock_dividers
xpin17 ck_p_17 ck_n_17 line_17 ck1_17 ck1b_17 ck1_rst_17 ck2_17 ck4_17 vdd 0 clock_dividers

* next stages of the near and far pins
* The delay line input and the serialiser on ck1, ck1b and ck2, the logic clock
* tree on ck4, and the read clock synchroniser on ck1_rst, clocked by ck1 in
* place of rck.
xline_p0 vdd ck1_0 vdd vdd sg13_lv_pmos w=16u l=0.13u ng=4
xline_n0 0 ck1_0 0 0 sg13_lv_nmos w=8u l=0.13u ng=2
xline_pb0 vdd ck1b_0 vdd vdd sg13_lv_pmos w=16u l=0.13u ng=4
xline_nb0 0 ck1b_0 0 0 sg13_lv_nmos w=8u l=0.13u ng=2
xser_n1_0 0 ck1_0 0 0 sg13_lv_nmos w=4u l=0.13u ng=4
xser_p1_0 vdd ck1_0 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=4
xser_n1b_0 0 ck1b_0 0 0 sg13_lv_nmos w=4u l=0.13u ng=4
xser_p1b_0 vdd ck1b_0 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=4
xser_n2_0 0 ck2_0 0 0 sg13_lv_nmos w=2u l=0.13u ng=2
xser_p2_0 vdd ck2_0 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2
xphy_n0 0 ck4_0 0 0 sg13_lv_nmos w=4u l=0.13u ng=4
xphy_p0 vdd ck4_0 vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4
xread_sync0 ck1_rst_0 ck1_0 ck1b_0 rck_rst_0 vdd 0 rst_sync
xline_p17 vdd ck1_17 vdd vdd sg13_lv_pmos w=16u l=0.13u ng=4
xline_n17 0 ck1_17 0 0 sg13_lv_nmos w=8u l=0.13u ng=2
xline_pb17 vdd ck1b_17 vdd vdd sg13_lv_pmos w=16u l=0.13u ng=4
xline_nb17 0 ck1b_17 0 0 sg13_lv_nmos w=8u l=0.13u ng=2
xser_n1_17 0 ck1_17 0 0 sg13_lv_nmos w=4u l=0.13u ng=4
xser_p1_17 vdd ck1_17 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=4
xser_n1b_17 0 ck1b_17 0 0 sg13_lv_nmos w=4u l=0.13u ng=4
xser_p1b_17 vdd ck1b_17 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=4
xser_n2_17 0 ck2_17 0 0 sg13_lv_nmos w=2u l=0.13u ng=2
xser_p2_17 vdd ck2_17 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2
xphy_n17 0 ck4_17 0 0 sg13_lv_nmos w=4u l=0.13u ng=4
xphy_p17 vdd ck4_17 vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4
xread_sync17 ck1_rst_17 ck1_17 ck1b_17 rck_rst_17 vdd 0 rst_sync

* next stages of the other pins
* The same gate loads, with the read clock synchroniser's first flop input on ck1_rst.
xline_p1 vdd ck1_1 vdd vdd sg13_lv_pmos w=16u l=0.13u ng=4
xline_n1 0 ck1_1 0 0 sg13_lv_nmos w=8u l=0.13u ng=2
xline_pb1 vdd ck1b_1 vdd vdd sg13_lv_pmos w=16u l=0.13u ng=4
xline_nb1 0 ck1b_1 0 0 sg13_lv_nmos w=8u l=0.13u ng=2
xser_n1_1 0 ck1_1 0 0 sg13_lv_nmos w=4u l=0.13u ng=4
xser_p1_1 vdd ck1_1 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=4
xser_n1b_1 0 ck1b_1 0 0 sg13_lv_nmos w=4u l=0.13u ng=4
xser_p1b_1 vdd ck1b_1 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=4
xser_n2_1 0 ck2_1 0 0 sg13_lv_nmos w=2u l=0.13u ng=2
xser_p2_1 vdd ck2_1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2
xphy_n1 0 ck4_1 0 0 sg13_lv_nmos w=4u l=0.13u ng=4
xphy_p1 vdd ck4_1 vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4
xsync_n1 0 ck1_rst_1 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1
xsync_p1 vdd ck1_rst_1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xline_p2 vdd ck1_2 vdd vdd sg13_lv_pmos w=16u l=0.13u ng=4
xline_n2 0 ck1_2 0 0 sg13_lv_nmos w=8u l=0.13u ng=2
xline_pb2 vdd ck1b_2 vdd vdd sg13_lv_pmos w=16u l=0.13u ng=4
xline_nb2 0 ck1b_2 0 0 sg13_lv_nmos w=8u l=0.13u ng=2
xser_n1_2 0 ck1_2 0 0 sg13_lv_nmos w=4u l=0.13u ng=4
xser_p1_2 vdd ck1_2 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=4
xser_n1b_2 0 ck1b_2 0 0 sg13_lv_nmos w=4u l=0.13u ng=4
xser_p1b_2 vdd ck1b_2 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=4
xser_n2_2 0 ck2_2 0 0 sg13_lv_nmos w=2u l=0.13u ng=2
xser_p2_2 vdd ck2_2 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2
xphy_n2 0 ck4_2 0 0 sg13_lv_nmos w=4u l=0.13u ng=4
xphy_p2 vdd ck4_2 vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4
xsync_n2 0 ck1_rst_2 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1
xsync_p2 vdd ck1_rst_2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xline_p3 vdd ck1_3 vdd vdd sg13_lv_pmos w=16u l=0.13u ng=4
xline_n3 0 ck1_3 0 0 sg13_lv_nmos w=8u l=0.13u ng=2
xline_pb3 vdd ck1b_3 vdd vdd sg13_lv_pmos w=16u l=0.13u ng=4
xline_nb3 0 ck1b_3 0 0 sg13_lv_nmos w=8u l=0.13u ng=2
xser_n1_3 0 ck1_3 0 0 sg13_lv_nmos w=4u l=0.13u ng=4
xser_p1_3 vdd ck1_3 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=4
xser_n1b_3 0 ck1b_3 0 0 sg13_lv_nmos w=4u l=0.13u ng=4
xser_p1b_3 vdd ck1b_3 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=4
xser_n2_3 0 ck2_3 0 0 sg13_lv_nmos w=2u l=0.13u ng=2
xser_p2_3 vdd ck2_3 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2
xphy_n3 0 ck4_3 0 0 sg13_lv_nmos w=4u l=0.13u ng=4
xphy_p3 vdd ck4_3 vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4
xsync_n3 0 ck1_rst_3 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1
xsync_p3 vdd ck1_rst_3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xline_p4 vdd ck1_4 vdd vdd sg13_lv_pmos w=16u l=0.13u ng=4
xline_n4 0 ck1_4 0 0 sg13_lv_nmos w=8u l=0.13u ng=2
xline_pb4 vdd ck1b_4 vdd vdd sg13_lv_pmos w=16u l=0.13u ng=4
xline_nb4 0 ck1b_4 0 0 sg13_lv_nmos w=8u l=0.13u ng=2
xser_n1_4 0 ck1_4 0 0 sg13_lv_nmos w=4u l=0.13u ng=4
xser_p1_4 vdd ck1_4 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=4
xser_n1b_4 0 ck1b_4 0 0 sg13_lv_nmos w=4u l=0.13u ng=4
xser_p1b_4 vdd ck1b_4 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=4
xser_n2_4 0 ck2_4 0 0 sg13_lv_nmos w=2u l=0.13u ng=2
xser_p2_4 vdd ck2_4 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2
xphy_n4 0 ck4_4 0 0 sg13_lv_nmos w=4u l=0.13u ng=4
xphy_p4 vdd ck4_4 vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4
xsync_n4 0 ck1_rst_4 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1
xsync_p4 vdd ck1_rst_4 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xline_p5 vdd ck1_5 vdd vdd sg13_lv_pmos w=16u l=0.13u ng=4
xline_n5 0 ck1_5 0 0 sg13_lv_nmos w=8u l=0.13u ng=2
xline_pb5 vdd ck1b_5 vdd vdd sg13_lv_pmos w=16u l=0.13u ng=4
xline_nb5 0 ck1b_5 0 0 sg13_lv_nmos w=8u l=0.13u ng=2
xser_n1_5 0 ck1_5 0 0 sg13_lv_nmos w=4u l=0.13u ng=4
xser_p1_5 vdd ck1_5 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=4
xser_n1b_5 0 ck1b_5 0 0 sg13_lv_nmos w=4u l=0.13u ng=4
xser_p1b_5 vdd ck1b_5 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=4
xser_n2_5 0 ck2_5 0 0 sg13_lv_nmos w=2u l=0.13u ng=2
xser_p2_5 vdd ck2_5 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2
xphy_n5 0 ck4_5 0 0 sg13_lv_nmos w=4u l=0.13u ng=4
xphy_p5 vdd ck4_5 vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4
xsync_n5 0 ck1_rst_5 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1
xsync_p5 vdd ck1_rst_5 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xline_p6 vdd ck1_6 vdd vdd sg13_lv_pmos w=16u l=0.13u ng=4
xline_n6 0 ck1_6 0 0 sg13_lv_nmos w=8u l=0.13u ng=2
xline_pb6 vdd ck1b_6 vdd vdd sg13_lv_pmos w=16u l=0.13u ng=4
xline_nb6 0 ck1b_6 0 0 sg13_lv_nmos w=8u l=0.13u ng=2
xser_n1_6 0 ck1_6 0 0 sg13_lv_nmos w=4u l=0.13u ng=4
xser_p1_6 vdd ck1_6 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=4
xser_n1b_6 0 ck1b_6 0 0 sg13_lv_nmos w=4u l=0.13u ng=4
xser_p1b_6 vdd ck1b_6 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=4
xser_n2_6 0 ck2_6 0 0 sg13_lv_nmos w=2u l=0.13u ng=2
xser_p2_6 vdd ck2_6 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2
xphy_n6 0 ck4_6 0 0 sg13_lv_nmos w=4u l=0.13u ng=4
xphy_p6 vdd ck4_6 vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4
xsync_n6 0 ck1_rst_6 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1
xsync_p6 vdd ck1_rst_6 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xline_p7 vdd ck1_7 vdd vdd sg13_lv_pmos w=16u l=0.13u ng=4
xline_n7 0 ck1_7 0 0 sg13_lv_nmos w=8u l=0.13u ng=2
xline_pb7 vdd ck1b_7 vdd vdd sg13_lv_pmos w=16u l=0.13u ng=4
xline_nb7 0 ck1b_7 0 0 sg13_lv_nmos w=8u l=0.13u ng=2
xser_n1_7 0 ck1_7 0 0 sg13_lv_nmos w=4u l=0.13u ng=4
xser_p1_7 vdd ck1_7 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=4
xser_n1b_7 0 ck1b_7 0 0 sg13_lv_nmos w=4u l=0.13u ng=4
xser_p1b_7 vdd ck1b_7 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=4
xser_n2_7 0 ck2_7 0 0 sg13_lv_nmos w=2u l=0.13u ng=2
xser_p2_7 vdd ck2_7 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2
xphy_n7 0 ck4_7 0 0 sg13_lv_nmos w=4u l=0.13u ng=4
xphy_p7 vdd ck4_7 vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4
xsync_n7 0 ck1_rst_7 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1
xsync_p7 vdd ck1_rst_7 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xline_p8 vdd ck1_8 vdd vdd sg13_lv_pmos w=16u l=0.13u ng=4
xline_n8 0 ck1_8 0 0 sg13_lv_nmos w=8u l=0.13u ng=2
xline_pb8 vdd ck1b_8 vdd vdd sg13_lv_pmos w=16u l=0.13u ng=4
xline_nb8 0 ck1b_8 0 0 sg13_lv_nmos w=8u l=0.13u ng=2
xser_n1_8 0 ck1_8 0 0 sg13_lv_nmos w=4u l=0.13u ng=4
xser_p1_8 vdd ck1_8 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=4
xser_n1b_8 0 ck1b_8 0 0 sg13_lv_nmos w=4u l=0.13u ng=4
xser_p1b_8 vdd ck1b_8 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=4
xser_n2_8 0 ck2_8 0 0 sg13_lv_nmos w=2u l=0.13u ng=2
xser_p2_8 vdd ck2_8 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2
xphy_n8 0 ck4_8 0 0 sg13_lv_nmos w=4u l=0.13u ng=4
xphy_p8 vdd ck4_8 vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4
xsync_n8 0 ck1_rst_8 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1
xsync_p8 vdd ck1_rst_8 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xline_p9 vdd ck1_9 vdd vdd sg13_lv_pmos w=16u l=0.13u ng=4
xline_n9 0 ck1_9 0 0 sg13_lv_nmos w=8u l=0.13u ng=2
xline_pb9 vdd ck1b_9 vdd vdd sg13_lv_pmos w=16u l=0.13u ng=4
xline_nb9 0 ck1b_9 0 0 sg13_lv_nmos w=8u l=0.13u ng=2
xser_n1_9 0 ck1_9 0 0 sg13_lv_nmos w=4u l=0.13u ng=4
xser_p1_9 vdd ck1_9 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=4
xser_n1b_9 0 ck1b_9 0 0 sg13_lv_nmos w=4u l=0.13u ng=4
xser_p1b_9 vdd ck1b_9 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=4
xser_n2_9 0 ck2_9 0 0 sg13_lv_nmos w=2u l=0.13u ng=2
xser_p2_9 vdd ck2_9 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2
xphy_n9 0 ck4_9 0 0 sg13_lv_nmos w=4u l=0.13u ng=4
xphy_p9 vdd ck4_9 vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4
xsync_n9 0 ck1_rst_9 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1
xsync_p9 vdd ck1_rst_9 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xline_p10 vdd ck1_10 vdd vdd sg13_lv_pmos w=16u l=0.13u ng=4
xline_n10 0 ck1_10 0 0 sg13_lv_nmos w=8u l=0.13u ng=2
xline_pb10 vdd ck1b_10 vdd vdd sg13_lv_pmos w=16u l=0.13u ng=4
xline_nb10 0 ck1b_10 0 0 sg13_lv_nmos w=8u l=0.13u ng=2
xser_n1_10 0 ck1_10 0 0 sg13_lv_nmos w=4u l=0.13u ng=4
xser_p1_10 vdd ck1_10 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=4
xser_n1b_10 0 ck1b_10 0 0 sg13_lv_nmos w=4u l=0.13u ng=4
xser_p1b_10 vdd ck1b_10 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=4
xser_n2_10 0 ck2_10 0 0 sg13_lv_nmos w=2u l=0.13u ng=2
xser_p2_10 vdd ck2_10 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2
xphy_n10 0 ck4_10 0 0 sg13_lv_nmos w=4u l=0.13u ng=4
xphy_p10 vdd ck4_10 vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4
xsync_n10 0 ck1_rst_10 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1
xsync_p10 vdd ck1_rst_10 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xline_p11 vdd ck1_11 vdd vdd sg13_lv_pmos w=16u l=0.13u ng=4
xline_n11 0 ck1_11 0 0 sg13_lv_nmos w=8u l=0.13u ng=2
xline_pb11 vdd ck1b_11 vdd vdd sg13_lv_pmos w=16u l=0.13u ng=4
xline_nb11 0 ck1b_11 0 0 sg13_lv_nmos w=8u l=0.13u ng=2
xser_n1_11 0 ck1_11 0 0 sg13_lv_nmos w=4u l=0.13u ng=4
xser_p1_11 vdd ck1_11 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=4
xser_n1b_11 0 ck1b_11 0 0 sg13_lv_nmos w=4u l=0.13u ng=4
xser_p1b_11 vdd ck1b_11 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=4
xser_n2_11 0 ck2_11 0 0 sg13_lv_nmos w=2u l=0.13u ng=2
xser_p2_11 vdd ck2_11 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2
xphy_n11 0 ck4_11 0 0 sg13_lv_nmos w=4u l=0.13u ng=4
xphy_p11 vdd ck4_11 vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4
xsync_n11 0 ck1_rst_11 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1
xsync_p11 vdd ck1_rst_11 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xline_p12 vdd ck1_12 vdd vdd sg13_lv_pmos w=16u l=0.13u ng=4
xline_n12 0 ck1_12 0 0 sg13_lv_nmos w=8u l=0.13u ng=2
xline_pb12 vdd ck1b_12 vdd vdd sg13_lv_pmos w=16u l=0.13u ng=4
xline_nb12 0 ck1b_12 0 0 sg13_lv_nmos w=8u l=0.13u ng=2
xser_n1_12 0 ck1_12 0 0 sg13_lv_nmos w=4u l=0.13u ng=4
xser_p1_12 vdd ck1_12 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=4
xser_n1b_12 0 ck1b_12 0 0 sg13_lv_nmos w=4u l=0.13u ng=4
xser_p1b_12 vdd ck1b_12 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=4
xser_n2_12 0 ck2_12 0 0 sg13_lv_nmos w=2u l=0.13u ng=2
xser_p2_12 vdd ck2_12 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2
xphy_n12 0 ck4_12 0 0 sg13_lv_nmos w=4u l=0.13u ng=4
xphy_p12 vdd ck4_12 vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4
xsync_n12 0 ck1_rst_12 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1
xsync_p12 vdd ck1_rst_12 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xline_p13 vdd ck1_13 vdd vdd sg13_lv_pmos w=16u l=0.13u ng=4
xline_n13 0 ck1_13 0 0 sg13_lv_nmos w=8u l=0.13u ng=2
xline_pb13 vdd ck1b_13 vdd vdd sg13_lv_pmos w=16u l=0.13u ng=4
xline_nb13 0 ck1b_13 0 0 sg13_lv_nmos w=8u l=0.13u ng=2
xser_n1_13 0 ck1_13 0 0 sg13_lv_nmos w=4u l=0.13u ng=4
xser_p1_13 vdd ck1_13 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=4
xser_n1b_13 0 ck1b_13 0 0 sg13_lv_nmos w=4u l=0.13u ng=4
xser_p1b_13 vdd ck1b_13 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=4
xser_n2_13 0 ck2_13 0 0 sg13_lv_nmos w=2u l=0.13u ng=2
xser_p2_13 vdd ck2_13 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2
xphy_n13 0 ck4_13 0 0 sg13_lv_nmos w=4u l=0.13u ng=4
xphy_p13 vdd ck4_13 vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4
xsync_n13 0 ck1_rst_13 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1
xsync_p13 vdd ck1_rst_13 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xline_p14 vdd ck1_14 vdd vdd sg13_lv_pmos w=16u l=0.13u ng=4
xline_n14 0 ck1_14 0 0 sg13_lv_nmos w=8u l=0.13u ng=2
xline_pb14 vdd ck1b_14 vdd vdd sg13_lv_pmos w=16u l=0.13u ng=4
xline_nb14 0 ck1b_14 0 0 sg13_lv_nmos w=8u l=0.13u ng=2
xser_n1_14 0 ck1_14 0 0 sg13_lv_nmos w=4u l=0.13u ng=4
xser_p1_14 vdd ck1_14 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=4
xser_n1b_14 0 ck1b_14 0 0 sg13_lv_nmos w=4u l=0.13u ng=4
xser_p1b_14 vdd ck1b_14 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=4
xser_n2_14 0 ck2_14 0 0 sg13_lv_nmos w=2u l=0.13u ng=2
xser_p2_14 vdd ck2_14 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2
xphy_n14 0 ck4_14 0 0 sg13_lv_nmos w=4u l=0.13u ng=4
xphy_p14 vdd ck4_14 vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4
xsync_n14 0 ck1_rst_14 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1
xsync_p14 vdd ck1_rst_14 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xline_p15 vdd ck1_15 vdd vdd sg13_lv_pmos w=16u l=0.13u ng=4
xline_n15 0 ck1_15 0 0 sg13_lv_nmos w=8u l=0.13u ng=2
xline_pb15 vdd ck1b_15 vdd vdd sg13_lv_pmos w=16u l=0.13u ng=4
xline_nb15 0 ck1b_15 0 0 sg13_lv_nmos w=8u l=0.13u ng=2
xser_n1_15 0 ck1_15 0 0 sg13_lv_nmos w=4u l=0.13u ng=4
xser_p1_15 vdd ck1_15 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=4
xser_n1b_15 0 ck1b_15 0 0 sg13_lv_nmos w=4u l=0.13u ng=4
xser_p1b_15 vdd ck1b_15 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=4
xser_n2_15 0 ck2_15 0 0 sg13_lv_nmos w=2u l=0.13u ng=2
xser_p2_15 vdd ck2_15 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2
xphy_n15 0 ck4_15 0 0 sg13_lv_nmos w=4u l=0.13u ng=4
xphy_p15 vdd ck4_15 vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4
xsync_n15 0 ck1_rst_15 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1
xsync_p15 vdd ck1_rst_15 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xline_p16 vdd ck1_16 vdd vdd sg13_lv_pmos w=16u l=0.13u ng=4
xline_n16 0 ck1_16 0 0 sg13_lv_nmos w=8u l=0.13u ng=2
xline_pb16 vdd ck1b_16 vdd vdd sg13_lv_pmos w=16u l=0.13u ng=4
xline_nb16 0 ck1b_16 0 0 sg13_lv_nmos w=8u l=0.13u ng=2
xser_n1_16 0 ck1_16 0 0 sg13_lv_nmos w=4u l=0.13u ng=4
xser_p1_16 vdd ck1_16 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=4
xser_n1b_16 0 ck1b_16 0 0 sg13_lv_nmos w=4u l=0.13u ng=4
xser_p1b_16 vdd ck1b_16 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=4
xser_n2_16 0 ck2_16 0 0 sg13_lv_nmos w=2u l=0.13u ng=2
xser_p2_16 vdd ck2_16 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2
xphy_n16 0 ck4_16 0 0 sg13_lv_nmos w=4u l=0.13u ng=4
xphy_p16 vdd ck4_16 vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4
xsync_n16 0 ck1_rst_16 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1
xsync_p16 vdd ck1_rst_16 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1

* operating point aid
* With the clock parked the dividers' and flops' dynamic nodes have no DC path, and at ss and -40 C
* the operating point does not converge without a shunt on every node.
.options rshunt=1e12
.options klu

.control
set num_threads=1
let vhalf = vddc / 2
tran 5p 35.27n 0 20p

* reset measures, begin

* pins' first ck4 edges after each release
let last = pins - 1
let complete = 1
let spread_worst = -1
let latency = -1
let j = 1
while j le phases
  let release = -1e3
  meas tran release when v(div_rst)=$&vhalf fall=$&j
  if release eq -1e3
    echo "Error: no release $&j of div_rst"
    let complete = 0
    break
  end

  * place the release against the nearest falling ck1 edges
  let start = release - 500p
  meas tran retimer_edge when v(xretimer.ck1)=$&vhalf fall=1 td=$&start
  meas tran near_edge when v(ck1_0)=$&vhalf fall=1 td=$&start
  meas tran far_edge when v(ck1_$&last)=$&vhalf fall=1 td=$&start
  let to_retimer = (retimer_edge - release) * 1e12
  let to_near = (near_edge - release) * 1e12
  let to_far = (far_edge - release) * 1e12

  * first ck4 rise of every pin
  let earliest = 1
  let latest = 0
  let k = 0
  while k lt pins
    let first = -1e3
    meas tran first when v(ck4_$&k)=$&vhalf rise=1 td=$&release
    if first eq -1e3
      echo "Error: ck4 of pin $&k does not rise after release $&j"
      let complete = 0
      break
    end
    if k eq 0 and j eq 1
      let latency = (first - release) * 1e9
    end
    let earliest = min(earliest, first)
    let latest = max(latest, first)
    let k = k + 1
  end
  if complete eq 0
    break
  end
  let spread = (latest - earliest) * 1e12
  let spread_worst = max(spread_worst, spread)
  let at = release * 1e9
  echo "progress: release $&j at $&at ns, the retimer's ck1 falls $&to_retimer ps later and pin 0's and pin $&last's $&to_near and $&to_far ps later, the pins' first ck4 rises lie within $&spread ps"
  let j = j + 1
end

* retimed reset at every pin's flop
* Every change of div_rst, asserts and releases, is followed to every pin.
* Setup runs to the pin's first ck1 fall after the change arrives, and hold
* from the fall one period earlier.
let setup_worst = 1e3
let hold_worst = 1e3
let change = 1
while change le 2 * phases - 1
  let j = floor((change + 1) / 2)
  let falling = change - 2 * floor(change / 2)
  let found = -1e3
  if falling
    meas tran found when v(div_rst)=$&vhalf fall=$&j
  else
    meas tran found when v(div_rst)=$&vhalf rise=$&j
  end
  if found eq -1e3
    echo "Error: div_rst change $&change not found"
    let complete = 0
    break
  end
  let setup_least = 1e3
  let hold_least = 1e3
  let k = 0
  while k lt pins
    let arrival = -1e3
    if falling
      meas tran arrival when v(line_$&k)=$&vhalf fall=1 td=$&found
    else
      meas tran arrival when v(line_$&k)=$&vhalf rise=1 td=$&found
    end
    let next_edge = -1e3
    if arrival ne -1e3
      meas tran next_edge when v(ck1_$&k)=$&vhalf fall=1 td=$&arrival
    end
    let previous_edge = -1e3
    if next_edge ne -1e3
      let start = next_edge - 1.5n
      meas tran previous_edge when v(ck1_$&k)=$&vhalf fall=1 td=$&start
    end
    if previous_edge eq -1e3 or previous_edge ge arrival
      echo "Error: the retimed reset's change $&change has no pair of ck1 falls around it at pin $&k"
      let complete = 0
      break
    end
    let setup_least = min(setup_least, (next_edge - arrival) * 1e12)
    let hold_least = min(hold_least, (arrival - previous_edge) * 1e12)
    let k = k + 1
  end
  if complete eq 0
    break
  end
  echo "progress: div_rst change $&change, least setup $&setup_least ps and hold $&hold_least ps over the pins"
  let setup_worst = min(setup_worst, setup_least)
  let hold_worst = min(hold_worst, hold_least)
  let change = change + 1
end

* figures
if complete
  echo "reset_pin_spread_ps = $&spread_worst"
  echo "reset_setup_ps = $&setup_worst"
  echo "reset_hold_ps = $&hold_worst"
  echo "reset_latency_ns = $&latency"
end
* reset measures, end

* report the analysis time
rusage time
.endc

.end
