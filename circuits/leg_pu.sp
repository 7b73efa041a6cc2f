* Pull-up driver leg
.subckt leg_pu pad g0 g1 g2 g3 g4 g5 vddq

* linearise with rppd
* About 57% of the leg at VDDQ/2 (137 ohm typical) so the I-V stays linear.
* The substrate terminal goes to vddq only because no vssq port exists here.
xrseries pad bank vddq rppd w=6u l=2.9u b=0  ; 6 um wide for the 3 mA a leg carries as termination

* trim in binary segments
* Gates are active low. Every segment uses the same 0.62 um finger, so the weights stay exactly binary.
* The code for 240 ohm at VDDQ/2 is near 37 at tt, 57 at ss and 23 at ff.
xmsegment0 bank g0 vddq vddq sg13_lv_pmos w=0.62u l=0.13u ng=1 as=0.2108p ad=0.2108p ps=1.92u pd=1.92u  ; weight 1, one finger
xmsegment1 bank g1 vddq vddq sg13_lv_pmos w=1.24u l=0.13u ng=2 as=0.4216p ad=0.2356p ps=3.84u pd=2u  ; weight 2
xmsegment2 bank g2 vddq vddq sg13_lv_pmos w=2.48u l=0.13u ng=4 as=0.6572p ad=0.4712p ps=5.84u pd=4u  ; weight 4
xmsegment3 bank g3 vddq vddq sg13_lv_pmos w=4.96u l=0.13u ng=8 as=1.128p ad=0.9424p ps=9.84u pd=8u  ; weight 8
xmsegment4 bank g4 vddq vddq sg13_lv_pmos w=9.92u l=0.13u ng=16 as=2.071p ad=1.885p ps=17.84u pd=16u  ; weight 16
xmsegment5 bank g5 vddq vddq sg13_lv_pmos w=19.84u l=0.13u ng=32 as=3.956p ad=3.77p ps=33.84u pd=32u  ; weight 32

* wire loads
cw_bank bank vddq 6f

.ends leg_pu
