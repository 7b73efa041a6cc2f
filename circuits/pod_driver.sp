* POD driver, one pin
.subckt pod_driver din tx_en odt_en sr0 sr1 pu0 pu1 pu2 pu3 pu4 pu5 pd0 pd1 pd2 pd3 pd4 pd5 dq vdd vss vddq vssq

* pre-driver
xpredriver din tx_en odt_en sr0 sr1 pu0 pu1 pu2 pu3 pu4 pu5 pd0 pd1 pd2 pd3 pd4 pd5
+ gu0 gu1 gu2 gu3 gu4 gu5 ga0 ga1 ga2 ga3 ga4 ga5 gb0 gb1 gb2 gb3 gb4 gb5 vddq vssq predriver

* pull-up legs, 60 ohm together
xleg_pu0 dq gu0 gu1 gu2 gu3 gu4 gu5 vddq leg_pu
xleg_pu1 dq gu0 gu1 gu2 gu3 gu4 gu5 vddq leg_pu
xleg_pu2 dq gu0 gu1 gu2 gu3 gu4 gu5 vddq leg_pu
xleg_pu3 dq gu0 gu1 gu2 gu3 gu4 gu5 vddq leg_pu

* pull-down legs, 40 ohm together
xleg_pd0 dq ga0 ga1 ga2 ga3 ga4 ga5 vssq leg_pd
xleg_pd1 dq ga0 ga1 ga2 ga3 ga4 ga5 vssq leg_pd
xleg_pd2 dq ga0 ga1 ga2 ga3 ga4 ga5 vssq leg_pd
xleg_pd3 dq gb0 gb1 gb2 gb3 gb4 gb5 vssq leg_pd
xleg_pd4 dq gb0 gb1 gb2 gb3 gb4 gb5 vssq leg_pd
xleg_pd5 dq gb0 gb1 gb2 gb3 gb4 gb5 vssq leg_pd

* pad
xesd dq vddq vssq pad_esd
.ends pod_driver
