* DRAM POD driver and termination
.subckt dram_end pad data upper oe vddq vssq
.param tau=23.5p   ; two poles give an 80 ps 10-90% conductance edge from 20 ps input edges

* normalise inputs
* The 0.1 V floor keeps the division finite while the supply ramps.
bdata_level data_level 0 v={max(0, min(1, v(data,vssq)/max(v(vddq,vssq), 0.1)))}
bupper_level upper_level 0 v={max(0, min(1, v(upper,vssq)/max(v(vddq,vssq), 0.1)))}
benable_level enable_level 0 v={max(0, min(1, v(oe,vssq)/max(v(vddq,vssq), 0.1)))}

* shape data edge
rdata_first data_level data_first 1k
cdata_first data_first 0 {tau/1k}
bdata_buffer data_buffer 0 v={v(data_first)}
rdata_second data_buffer drive 1k
cdata_second drive 0 {tau/1k}

* shape upper edge
rupper_first upper_level upper_first 1k
cupper_first upper_first 0 {tau/1k}
bupper_buffer upper_buffer 0 v={v(upper_first)}
rupper_second upper_buffer upper_drive 1k
cupper_second upper_drive 0 {tau/1k}

* shape enable edge
renable_first enable_level enable_first 1k
cenable_first enable_first 0 {tau/1k}
benable_buffer enable_buffer 0 v={v(enable_first)}
renable_second enable_buffer enable 1k
cenable_second enable 0 {tau/1k}

* pull-up and pull-down
* Read drives high as 60 ohm up, mid as 80 ohm up and 80 ohm down, and low as 40 ohm down.
* With upper tied to data this is the NRZ driver exactly. The mid share is clamped at zero,
* so the pair (data 0, upper 1), which is never sent, cannot give a negative conductance.
* Write leaves the 60 ohm pull-up on alone as the termination.
bpull_up pad vddq i={(1 - v(enable) + v(enable)*(max(0, v(drive) - v(upper_drive))/80 * 60 + v(upper_drive)))/60 * v(pad,vddq)}
bpull_down pad vssq i={v(enable)*((1 - v(drive))/40 + max(0, v(drive) - v(upper_drive))/80) * v(pad,vssq)}
.ends dram_end
