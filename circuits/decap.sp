* Damped VDDQ decap
.subckt decap vddq vssq

* Four branches of 304 pF, each damped by about 1.6 ohm, give 1.2 nF behind 0.4 ohm.
* The series resistance holds Q near 1.2 against the 0.5 nH package loop.
xcdecap0 vddq mid0 cap_cmim w=450u l=450u
xcdecap1 vddq mid1 cap_cmim w=450u l=450u
xcdecap2 vddq mid2 cap_cmim w=450u l=450u
xcdecap3 vddq mid3 cap_cmim w=450u l=450u
xrdamp0 mid0 vssq vssq rppd w=200u l=1u b=0
xrdamp1 mid1 vssq vssq rppd w=200u l=1u b=0
xrdamp2 mid2 vssq vssq rppd w=200u l=1u b=0
xrdamp3 mid3 vssq vssq rppd w=200u l=1u b=0
.ends decap
