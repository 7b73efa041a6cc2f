* Clock receiver, divider reset and dividers
.subckt clock_dividers ck_p ck_n retimed_rst ck1 ck1b ck1_rst ck2 ck4 vdd vss

* input receiver
xrx ck_p ck_n ck1 ck1b vdd vss clk_rx

* divider reset, second stage on the falling edge of ck1
* retimed_rst runs beside ck_p and ck_n from the channel's reset_retimer, whose
* flop sampled div_rst on its own ck1 a period earlier. One flop on the pin's own
* edge then makes every pin leave reset on the same edge. The falling edge keeps
* ck1_rst half a period away from the ck1 and ck2 rising edges on which the
* dividers sample it.
xretime retimed_rst ck1_rst ck1b ck1 vdd vss rst_sync_flop

* dividers
xdiv2 ck1 ck1_rst ck2 ck2b vdd vss clk_div
xdiv4 ck2 ck1_rst ck4 ck4b vdd vss clk_div

* wire loads
cw_ck1_rst ck1_rst vss 3f

.ends clock_dividers
