* Read clock buffer
.subckt clk_buf in inb out outb vdd vss

* set-reset latch
* The latch takes only the rising edges of in and inb, so out and outb stay
* complementary whatever the delay line does to the falling edges. This needs
* the high time of in and inb under a half period, which the delay line keeps.
xmset_p1 q1 in vdd vdd sg13_lv_pmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u  ; same input load as a delay stage
xmset_p2 q qb q1 vdd sg13_lv_pmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u  ; in series, so as wide as the input
xmset_n1 q in vss vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u  ; same input load as a delay stage
xmset_n2 q qb vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; holds the state only
xmreset_p1 qb1 inb vdd vdd sg13_lv_pmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u  ; same as the set side
xmreset_p2 qb q qb1 vdd sg13_lv_pmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u  ; same as the set side
xmreset_n1 qb inb vss vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u  ; same as the set side
xmreset_n2 qb q vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; same as the set side

* out from qb, and early from in
* qb rises one gate after q falls, so an out that followed qb alone rose one gate after outb
* fell, leaving both low for 45 ps at tt. A helper pulls mid down as soon as in rises, against
* the PMOS until qb arrives, so out rises with outb's fall. Each helper is on only while its input
* is high, which lies inside its output's high phase, so it never fights a settled state.
* The helpers are sized for a few ps of overlap rather than none. A gap makes the slicers' outputs
* dip while their current passes from one clock switch to the other, so the overlap is margin.
xmmid_p mid qb vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u  ; light load on the latch
xmmid_n mid qb vss vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u  ; half the PMOS width
xmmid_in mid in vss vss sg13_lv_nmos w=2.7u l=0.13u ng=1 as=0.92p ad=0.92p ps=6.08u pd=6.08u  ; about 5 ps of both-high overlap at every corner
xmout_p out mid vdd vdd sg13_lv_pmos w=24u l=0.13u ng=8 as=5.46p ad=4.56p ps=33.64u pd=27.04u  ; the four slicers' clock switches (36 um a phase), about 20 flop clock inputs and the wire
xmout_n out mid vss vss sg13_lv_nmos w=12u l=0.13u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u  ; half the PMOS width for equal edges

* outb from q, and early from inb
xmmidb_p midb q vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u  ; same as out
xmmidb_n midb q vss vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u  ; same as out
xmmidb_inb midb inb vss vss sg13_lv_nmos w=2.7u l=0.13u ng=1 as=0.92p ad=0.92p ps=6.08u pd=6.08u  ; same as out
xmoutb_p outb midb vdd vdd sg13_lv_pmos w=24u l=0.13u ng=8 as=5.46p ad=4.56p ps=33.64u pd=27.04u  ; same as out
xmoutb_n outb midb vss vss sg13_lv_nmos w=12u l=0.13u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u  ; same as out

* wire loads
cw_q q vss 2f
cw_qb qb vss 2f
cw_mid mid vss 1f
cw_midb midb vss 1f
cw_out out vss 20f
cw_outb outb vss 20f

.ends clk_buf
