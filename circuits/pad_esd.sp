* Pad ESD clamps
.subckt pad_esd pad vddq vssq

* kit diodes, about 52 fF at 0.84 V together
xdiode_up vddq pad vssq diodevdd_2kv
xdiode_down vddq pad vssq diodevss_2kv
.ends pad_esd
