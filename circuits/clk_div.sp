* Divide-by-two with synchronous reset
.subckt clk_div clk rst q qb vdd vss

* reset retiming, first flop
* Reset takes effect two clock edges after it is sampled, so the first divider
* still gives the second one a rising edge while reset is high.
xmfirst_pin r1a rst vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; minimum, TSPC
xmfirst_pclk r1x clk r1a vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; minimum, TSPC
xmfirst_nin r1x rst vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; minimum, TSPC
xmfirst_pclk2 r1y clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; minimum, TSPC
xmfirst_neval r1y r1x r1b vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; minimum, TSPC
xmfirst_nclk r1b clk vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; minimum, TSPC
xmfirst_pout r1z r1y vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; minimum, TSPC
xmfirst_nclk2 r1z clk r1c vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; minimum, TSPC
xmfirst_nout r1c r1y vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; minimum, TSPC
xmfirst_pinv r1zb r1z vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; minimum, drives the keeper only
xmfirst_ninv r1zb r1z vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; minimum, drives the keeper only
xmfirst_nkeep r1z r1zb vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; weak, holds a captured reset while the clock is stopped low

* reset retiming, second flop
xmsecond_pin r2a r1z vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; minimum, TSPC
xmsecond_pclk r2x clk r2a vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; minimum, TSPC
xmsecond_nin r2x r1z vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; minimum, TSPC
xmsecond_pclk2 r2y clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; minimum, TSPC
xmsecond_neval r2y r2x r2b vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; minimum, TSPC
xmsecond_nclk r2b clk vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; minimum, TSPC
xmsecond_pout reset r2y vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; minimum, TSPC
xmsecond_nclk2 reset clk r2c vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; minimum, TSPC
xmsecond_nout r2c r2y vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; minimum, TSPC

* toggle flop, input NOR of q and reset
xmtoggle_pq ta q vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u  ; three in series, so wider
xmtoggle_preset tb reset ta vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u  ; three in series, so wider
xmtoggle_pclk tx clk tb vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u  ; three in series, so wider
xmtoggle_nq tx q vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; minimum, TSPC
xmtoggle_nreset tx reset vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; minimum, TSPC
xmtoggle_pclk2 ty clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; minimum, TSPC
xmtoggle_neval ty tx tc vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; minimum, TSPC
xmtoggle_nclk tc clk vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; minimum, TSPC
xmtoggle_pout tz ty vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; overrides the keeper
xmtoggle_nclk2 tz clk td vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; overrides the keeper
xmtoggle_nout td ty vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; overrides the keeper

* outputs and keeper
xmqb_p qb tz vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; light load on the dynamic node
xmqb_n qb tz vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; light load on the dynamic node
xmq_p q qb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u  ; drives the next divider or the logic clock tree
xmq_n q qb vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; half the PMOS width
xmkeep_p tz qb vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; weak, holds the state while the clock is stopped low
xmkeep_n tz qb vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; weak, as the PMOS

* wire loads
cw_r1x r1x vss 0.5f
cw_r1y r1y vss 0.5f
cw_r1z r1z vss 1f
cw_r1zb r1zb vss 0.5f
cw_r2x r2x vss 0.5f
cw_r2y r2y vss 0.5f
cw_reset reset vss 1f
cw_tx tx vss 0.5f
cw_ty ty vss 0.5f
cw_tz tz vss 1f
cw_q q vss 5f
cw_qb qb vss 2f

.ends clk_div
