* Clock receiver, divider reset and dividers
.subckt clock_dividers ck_p ck_n div_rst ck1 ck1b ck1_rst ck2 ck4 vdd vss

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

.ends clock_dividers
