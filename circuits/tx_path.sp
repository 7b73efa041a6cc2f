* Write path, one pin
.subckt tx_path d0 d1 d2 d3 d4 d5 d6 d7 u0 u1 u2 u3 u4 u5 u6 u7 ck1 ck1b ck2 ck4 pam3_en tx_en odt_en sr0 sr1
+ pu0 pu1 pu2 pu3 pu4 pu5 pd0 pd1 pd2 pd3 pd4 pd5 dq vdd vss vddq vssq vddq_pre

* 8:1 serialisers, lower and upper bits
* In NRZ the logic holds u0 to u7 low, so the upper tree's data nodes stay still and only its clock inverters toggle.
xser d0 d1 d2 d3 d4 d5 d6 d7 ck1 ck1b ck2 ck4 ser_out vdd vss serialiser
xser_upper u0 u1 u2 u3 u4 u5 u6 u7 ck1 ck1b ck2 ck4 ser_upper vdd vss serialiser

* driver and pad
xdrv ser_out ser_upper pam3_en tx_en odt_en sr0 sr1 pu0 pu1 pu2 pu3 pu4 pu5 pd0 pd1 pd2 pd3 pd4 pd5 dq vdd vss vddq vssq vddq_pre
+ pod_driver
.ends tx_path
