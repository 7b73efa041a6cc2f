* Pad end load
.subckt endcap pad
* At the PHY end the pad_esd diodes are part of this 200 fF, so subtract
* their capacitance when both are placed.
cpad pad 0 200f
.ends endcap
