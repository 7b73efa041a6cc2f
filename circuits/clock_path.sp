* Clock path
.subckt clock_path ck_p ck_n div_rst dly0 dly1 dly2 dly3 dly4 dly5 vbn vbp ck1 ck1b ck2 ck4 rck rckb vdd vss

* input receiver
xrx ck_p ck_n ck1 ck1b vdd vss clk_rx

* dividers
xdiv2 ck1 div_rst ck2 ck2b vdd vss clk_div
xdiv4 ck2 div_rst ck4 ck4b vdd vss clk_div

* read clock
xdelay ck1 ck1b dly0 dly1 dly2 dly3 dly4 dly5 vbn vbp dck dckb vdd vss delay_line
xbuf dck dckb rck rckb vdd vss clk_buf

.ends clock_path
