* VDDQ and VSSQ package path
.subckt package vddq_board vssq_board vddq vssq
* This path carries the current of all 18 pins of a channel, so a bench
* with one pin sees only that pin's share of the bounce.
lsupply vddq_board vddq_pin 0.25n
rsupply vddq_pin vddq 50m
lground vssq_board vssq_pin 0.25n
rground vssq_pin vssq 50m
.ends package
