* Hazpod DQ pin
.subckt hazpod_pin dq ck_p ck_n iref retimed_rst tx_data0 tx_data1 tx_data2 tx_data3 tx_data4
+ tx_data5 tx_data6 tx_data7 tx_upper0 tx_upper1 tx_upper2 tx_upper3 tx_upper4 tx_upper5 tx_upper6
+ tx_upper7 rx_data0 rx_data1 rx_data2 rx_data3 rx_data4 rx_data5 rx_data6 rx_data7 rx_upper0
+ rx_upper1 rx_upper2 rx_upper3 rx_upper4 rx_upper5 rx_upper6 rx_upper7 phy_clk pam3_en tx_en odt_en
+ sr0 sr1 pu0 pu1 pu2 pu3 pu4 pu5 pd0 pd1 pd2 pd3 pd4 pd5 dly0 dly1 dly2 dly3 dly4 dly5 rx_edge_sel
+ vth0_0 vth0_1 vth0_2 vth0_3 vth0_4 vth0_5 vth0_6 vth1_0 vth1_1 vth1_2 vth1_3 vth1_4 vth1_5 vth1_6
+ vth2_0 vth2_1 vth2_2 vth2_3 vth2_4 vth2_5 vth2_6 vth3_0 vth3_1 vth3_2 vth3_3 vth3_4 vth3_5 vth3_6
+ vdd vss vddq vssq

* bias and clocks
xbias iref vbn vbp vdd vss bias
xclock ck_p ck_n retimed_rst dly0 dly1 dly2 dly3 dly4 dly5 vbn vbp ck1 ck1b ck2 phy_clk rck rckb
+ rck_rst vdd vss clock_path

* write path and pad
xtx tx_data0 tx_data1 tx_data2 tx_data3 tx_data4 tx_data5 tx_data6 tx_data7 tx_upper0 tx_upper1
+ tx_upper2 tx_upper3 tx_upper4 tx_upper5 tx_upper6 tx_upper7 ck1 ck1b ck2 phy_clk pam3_en tx_en
+ odt_en sr0 sr1 pu0 pu1 pu2 pu3 pu4 pu5 pd0 pd1 pd2 pd3 pd4 pd5 dq vdd vss vddq vssq vddq tx_path

* read path
xrx dq vbn vbp rck rckb rck_rst phy_clk rx_edge_sel pam3_en vth0_0 vth0_1 vth0_2 vth0_3 vth0_4
+ vth0_5 vth0_6 vth1_0 vth1_1 vth1_2 vth1_3 vth1_4 vth1_5 vth1_6 vth2_0 vth2_1 vth2_2 vth2_3 vth2_4
+ vth2_5 vth2_6 vth3_0 vth3_1 vth3_2 vth3_3 vth3_4 vth3_5 vth3_6 rx_data0 rx_data1 rx_data2 rx_data3
+ rx_data4 rx_data5 rx_data6 rx_data7 rx_upper0 rx_upper1 rx_upper2 rx_upper3 rx_upper4 rx_upper5
+ rx_upper6 rx_upper7 vdd vss vddq vssq rx_path
.ends hazpod_pin
