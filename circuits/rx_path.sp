* Read data path
.subckt rx_path dq vbn vbp rck rckb rck_rst phy_clk rx_edge_sel pam3_en vth0_0 vth0_1 vth0_2 vth0_3 vth0_4
+ vth0_5 vth0_6 vth1_0 vth1_1 vth1_2 vth1_3 vth1_4 vth1_5 vth1_6 vth2_0 vth2_1 vth2_2
+ vth2_3 vth2_4 vth2_5 vth2_6 vth3_0 vth3_1 vth3_2 vth3_3 vth3_4 vth3_5 vth3_6 q0 q1 q2 q3
+ q4 q5 q6 q7 u0 u1 u2 u3 u4 u5 u6 u7 vdd vss vddq vssq

* thresholds: even high, even low, odd high, odd low
xdac vth0_0 vth0_1 vth0_2 vth0_3 vth0_4 vth0_5 vth0_6 vth1_0 vth1_1 vth1_2 vth1_3 vth1_4
+ vth1_5 vth1_6 vth2_0 vth2_1 vth2_2 vth2_3 vth2_4 vth2_5 vth2_6 vth3_0 vth3_1 vth3_2
+ vth3_3 vth3_4 vth3_5 vth3_6 v0 v1 v2 v3 vdd vss vddq vssq vref_dac

* preamps
xpre0 dq v0 vbn vbp pre0p pre0n vdd vss preamp
xpre1 dq v1 vbn vbp pre1p pre1n vdd vss preamp
xpre2 dq v2 vbn vbp pre2p pre2n vdd vss preamp
xpre3 dq v3 vbn vbp pre3p pre3n vdd vss preamp

* slicers, even on rck and odd on rckb
xslc0 pre0p pre0n rck rckb slc0p slc0n vdd vss slicer
xslc1 pre1p pre1n rck rckb slc1p slc1n vdd vss slicer
xslc2 pre2p pre2n rckb rck slc2p slc2n vdd vss slicer
xslc3 pre3p pre3n rckb rck slc3p slc3n vdd vss slicer

* CMOS decisions
xcmos0 slc0p slc0n vbn even_high vdd vss cml2cmos
xcmos1 slc1p slc1n vbn even_low vdd vss cml2cmos
xcmos2 slc2p slc2n vbn odd_high vdd vss cml2cmos
xcmos3 slc3p slc3n vbn odd_low vdd vss cml2cmos

* DFE select and deserialisers, lower bits or NRZ to q and upper bits to u
xdfe even_high even_low odd_high odd_low rck rckb pam3_en de dod de_upper dod_upper vdd vss dfe_mux
xdeser de dod rck rckb phy_clk rx_edge_sel rck_rst q0 q1 q2 q3 q4 q5 q6 q7 vdd vss deser
xdeser_upper de_upper dod_upper rck rckb phy_clk rx_edge_sel rck_rst u0 u1 u2 u3 u4 u5 u6 u7 vdd vss deser
.ends rx_path
