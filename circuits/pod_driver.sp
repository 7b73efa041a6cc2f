* POD driver, one pin
.subckt pod_driver din din_upper pam3_en tx_en odt_en sr0 sr1 pu0 pu1 pu2 pu3 pu4 pu5 pd0 pd1 pd2 pd3 pd4 pd5 dq vdd vss vddq vssq vddq_pre

* pre-driver
* Its VDDQ is a net of its own, joined to the legs' VDDQ at the pin, so that benches can meter it.
xpredriver din din_upper pam3_en tx_en odt_en sr0 sr1 pu0 pu1 pu2 pu3 pu4 pu5 pd0 pd1 pd2 pd3 pd4 pd5
+ gu0_0 gu0_1 gu0_2 gu0_3 gu0_4 gu0_5 gu1_0 gu1_1 gu1_2 gu1_3 gu1_4 gu1_5
+ gu2_0 gu2_1 gu2_2 gu2_3 gu2_4 gu2_5 gu3_0 gu3_1 gu3_2 gu3_3 gu3_4 gu3_5
+ gd0_0 gd0_1 gd0_2 gd0_3 gd0_4 gd0_5 gd1_0 gd1_1 gd1_2 gd1_3 gd1_4 gd1_5
+ gd2_0 gd2_1 gd2_2 gd2_3 gd2_4 gd2_5 gd3_0 gd3_1 gd3_2 gd3_3 gd3_4 gd3_5
+ gd4_0 gd4_1 gd4_2 gd4_3 gd4_4 gd4_5 gd5_0 gd5_1 gd5_2 gd5_3 gd5_4 gd5_5 vddq_pre vssq predriver

* pull-up legs, 60 ohm together
* Each leg is one stagger segment with its own gates.
xleg_pu0 dq gu0_0 gu0_1 gu0_2 gu0_3 gu0_4 gu0_5 vddq leg_pu
xleg_pu1 dq gu1_0 gu1_1 gu1_2 gu1_3 gu1_4 gu1_5 vddq leg_pu
xleg_pu2 dq gu2_0 gu2_1 gu2_2 gu2_3 gu2_4 gu2_5 vddq leg_pu
xleg_pu3 dq gu3_0 gu3_1 gu3_2 gu3_3 gu3_4 gu3_5 vddq leg_pu

* pull-down legs, 40 ohm together
xleg_pd0 dq gd0_0 gd0_1 gd0_2 gd0_3 gd0_4 gd0_5 vssq leg_pd
xleg_pd1 dq gd1_0 gd1_1 gd1_2 gd1_3 gd1_4 gd1_5 vssq leg_pd
xleg_pd2 dq gd2_0 gd2_1 gd2_2 gd2_3 gd2_4 gd2_5 vssq leg_pd
xleg_pd3 dq gd3_0 gd3_1 gd3_2 gd3_3 gd3_4 gd3_5 vssq leg_pd
xleg_pd4 dq gd4_0 gd4_1 gd4_2 gd4_3 gd4_4 gd4_5 vssq leg_pd
xleg_pd5 dq gd5_0 gd5_1 gd5_2 gd5_3 gd5_4 gd5_5 vssq leg_pd

* pad
xesd dq vddq vssq pad_esd
.ends pod_driver
