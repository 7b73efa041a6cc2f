* Write path, one pin
.subckt tx_path d0 d1 d2 d3 d4 d5 d6 d7 ck1 ck1b ck2 ck4 tx_en odt_en sr0 sr1
+ pu0 pu1 pu2 pu3 pu4 pu5 pd0 pd1 pd2 pd3 pd4 pd5 dq vdd vss vddq vssq vddq_pre

* 8:1 serialiser
xser d0 d1 d2 d3 d4 d5 d6 d7 ck1 ck1b ck2 ck4 ser_out vdd vss serialiser

* driver and pad
xdrv ser_out tx_en odt_en sr0 sr1 pu0 pu1 pu2 pu3 pu4 pu5 pd0 pd1 pd2 pd3 pd4 pd5 dq vdd vss vddq vssq vddq_pre pod_driver
.ends tx_path
