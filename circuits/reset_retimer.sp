* Channel reset retimer
.subckt reset_retimer ck_p ck_n div_rst retimed_rst vdd vss

* clock receiver at the clock entry
xrx ck_p ck_n ck1 ck1b vdd vss clk_rx

* first stage, falling edge of ck1
* This flop takes the metastability of div_rst. Its output has about one ck1
* period, less the driver and the line, to resolve before the pins sample it.
xsample div_rst sampled ck1b ck1 vdd vss rst_sync_flop

* reset line to the pins
xdriver sampled retimed_rst vdd vss rst_driver

* wire loads
cw_ck1 ck1 vss 2f
cw_ck1b ck1b vss 2f
cw_sampled sampled vss 1f

.ends reset_retimer
