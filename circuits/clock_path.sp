* Clock path
.subckt clock_path ck_p ck_n retimed_rst dly0 dly1 dly2 dly3 dly4 dly5 vbn vbp ck1 ck1b ck2 ck4 rck rckb rck_rst vdd vss

* receiver, divider reset and dividers
xdividers ck_p ck_n retimed_rst ck1 ck1b ck1_rst ck2 ck4 vdd vss clock_dividers

* read clock
xdelay ck1 ck1b dly0 dly1 dly2 dly3 dly4 dly5 vbn vbp dck dckb vdd vss delay_line
xbuf dck dckb rck rckb vdd vss clk_buf

* deserialiser reset, synchronised to the read clock
xread_sync ck1_rst rck rckb rck_rst vdd vss rst_sync

.ends clock_path
