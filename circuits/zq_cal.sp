* ZQ calibration
.subckt zq_cal zq pu0 pu1 pu2 pu3 pu4 pu5 pd0 pd1 pd2 pd3 pd4 pd5 sel clk vbn cmp vdd vss vddq vssq

* pull up the pad
* The 240 ohm reference resistor goes from zq to vssq off chip.
xpad_up zq pu_gate0 pu_gate1 pu_gate2 pu_gate3 pu_gate4 pu_gate5 vddq leg_pu

* balance the internal node
* A second pull-up replica keeps the pull-down step balanced at VDDQ/2.
xreplica_up replica pu_gate0 pu_gate1 pu_gate2 pu_gate3 pu_gate4 pu_gate5 vddq leg_pu
xreplica_down replica pd0 pd1 pd2 pd3 pd4 pd5 vssq leg_pd

* compare against VDDQ/2
xcomp zq replica sel clk vbn pu0 pu1 pu2 pu3 pu4 pu5 pu_gate0 pu_gate1 pu_gate2 pu_gate3 pu_gate4 pu_gate5 cmp vdd vss vddq vssq zq_comp

.ends zq_cal
