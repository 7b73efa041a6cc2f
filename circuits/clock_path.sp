* Clock path
.subckt clock_path ck_p ck_n div_rst dly0 dly1 dly2 dly3 dly4 dly5 vbn vbp ck1 ck1b ck2 ck4 rck rckb rck_rst vdd vss

* input receiver
xrx ck_p ck_n ck1 ck1b vdd vss clk_rx

* divider reset, retimed once on the falling edge of ck1
* This stands in for the channel's one retimer, whose ck1_rst runs beside ck1
* to every pin. The falling edge keeps ck1_rst half a period away from the ck1
* and ck2 rising edges on which the dividers sample it.
xretime div_rst ck1b ck1 ck1_rst vdd vss rst_sync

* dividers
xdiv2 ck1 ck1_rst ck2 ck2b vdd vss clk_div
xdiv4 ck2 ck1_rst ck4 ck4b vdd vss clk_div

* read clock
xdelay ck1 ck1b dly0 dly1 dly2 dly3 dly4 dly5 vbn vbp dck dckb vdd vss delay_line
xbuf dck dckb rck rckb vdd vss clk_buf

* deserialiser reset, synchronised to the read clock
xread_sync ck1_rst rck rckb rck_rst vdd vss rst_sync

.ends clock_path
