* Pull-down driver leg
.subckt leg_pd pad g0 g1 g2 g3 g4 g5 vssq

* linearise with rppd
* About 57% of the leg at VDDQ/2 (137 ohm typical) so the I-V stays linear.
xrseries pad bank vssq rppd w=6u l=2.9u b=0  ; 6 um wide for the 2 mA of a driven zero

* trim in binary segments
* Every segment uses the same 0.3 um finger, so the weights stay exactly binary.
* The code for 240 ohm at VDDQ/2 is near 35 at tt, 56 at ss and 24 at ff.
xmsegment0 bank g0 vssq vssq sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; weight 1, one finger
xmsegment1 bank g1 vssq vssq sg13_lv_nmos w=0.6u l=0.13u ng=2 as=0.204p ad=0.114p ps=2.56u pd=1.36u  ; weight 2
xmsegment2 bank g2 vssq vssq sg13_lv_nmos w=1.2u l=0.13u ng=4 as=0.318p ad=0.228p ps=3.92u pd=2.72u  ; weight 4
xmsegment3 bank g3 vssq vssq sg13_lv_nmos w=2.4u l=0.13u ng=8 as=0.546p ad=0.456p ps=6.64u pd=5.44u  ; weight 8
xmsegment4 bank g4 vssq vssq sg13_lv_nmos w=4.8u l=0.13u ng=16 as=1.002p ad=0.912p ps=12.08u pd=10.88u  ; weight 16
xmsegment5 bank g5 vssq vssq sg13_lv_nmos w=9.6u l=0.13u ng=32 as=1.914p ad=1.824p ps=22.96u pd=21.76u  ; weight 32

* wire loads
cw_bank bank vssq 6f

.ends leg_pd
