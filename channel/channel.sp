* Coupled three-line channel
.subckt channel v_near v_far a_near a_far b_near b_far

* lossy coupled ladder
xsection1 v_near a_near b_near v1 a1 b1 channel_section
xsection2 v1 a1 b1 v2 a2 b2 channel_section
xsection3 v2 a2 b2 v3 a3 b3 channel_section
xsection4 v3 a3 b3 v4 a4 b4 channel_section
xsection5 v4 a4 b4 v5 a5 b5 channel_section
xsection6 v5 a5 b5 v6 a6 b6 channel_section
xsection7 v6 a6 b6 v7 a7 b7 channel_section
xsection8 v7 a7 b7 v8 a8 b8 channel_section
xsection9 v8 a8 b8 v9 a9 b9 channel_section
xsection10 v9 a9 b9 v10 a10 b10 channel_section
xsection11 v10 a10 b10 v11 a11 b11 channel_section
xsection12 v11 a11 b11 v12 a12 b12 channel_section
xsection13 v12 a12 b12 v13 a13 b13 channel_section
xsection14 v13 a13 b13 v14 a14 b14 channel_section
xsection15 v14 a14 b14 v15 a15 b15 channel_section
xsection16 v15 a15 b15 v16 a16 b16 channel_section
xsection17 v16 a16 b16 v17 a17 b17 channel_section
xsection18 v17 a17 b17 v18 a18 b18 channel_section
xsection19 v18 a18 b18 v19 a19 b19 channel_section
xsection20 v19 a19 b19 v20 a20 b20 channel_section

* delay lines
* The delay lines are not coupled, so all crosstalk comes from the ladder.
* rel=10 thins the breakpoints each line sets at its far end, which would
* otherwise shorten the lane's time step at every edge.
tdelay_v v20 0 v_far 0 z0=45 td=150p rel=10
tdelay_a a20 0 a_far 0 z0=45 td=150p rel=10
tdelay_b b20 0 b_far 0 z0=45 td=150p rel=10
.ends channel

* One twentieth of the ladder
.subckt channel_section v_in a_in b_in v_out a_out b_out
* Keep sections equal to the number of instances in channel. numparam has
* no pi, so twopi is given here.
.param sections=20 twopi=6.2831853

* line totals
.param inductance=9n capacitance=4.444p   ; 45 ohm and 200 ps before the loss branches
.param coupling=0.12 mutual={0.08*capacitance}
.param rdc=2
.param rskin1=32.99 rskin2=51.73 rskin3=263.4   ; R rising as sqrt(f), fitted for 8 dB at 1 GHz
.param fskin1=60meg fskin2=600meg fskin3=6g
.param rdielectric1=259.2 rdielectric2=25.62   ; G rising as f, 1.5 dB of the 8 dB at 1 GHz
.param fdielectric1=300meg fdielectric2=3g

* victim series arm
lseries_v v_in v_series1 {inductance/sections}
rdc_v v_series1 v_series2 {rdc/sections}
rskin1_v v_series2 v_series3 {rskin1/sections}
lskin1_v v_series2 v_series3 {rskin1/(sections*twopi*fskin1)}
rskin2_v v_series3 v_series4 {rskin2/sections}
lskin2_v v_series3 v_series4 {rskin2/(sections*twopi*fskin2)}
rskin3_v v_series4 v_out {rskin3/sections}
lskin3_v v_series4 v_out {rskin3/(sections*twopi*fskin3)}

* aggressor a series arm
lseries_a a_in a_series1 {inductance/sections}
rdc_a a_series1 a_series2 {rdc/sections}
rskin1_a a_series2 a_series3 {rskin1/sections}
lskin1_a a_series2 a_series3 {rskin1/(sections*twopi*fskin1)}
rskin2_a a_series3 a_series4 {rskin2/sections}
lskin2_a a_series3 a_series4 {rskin2/(sections*twopi*fskin2)}
rskin3_a a_series4 a_out {rskin3/sections}
lskin3_a a_series4 a_out {rskin3/(sections*twopi*fskin3)}

* aggressor b series arm
lseries_b b_in b_series1 {inductance/sections}
rdc_b b_series1 b_series2 {rdc/sections}
rskin1_b b_series2 b_series3 {rskin1/sections}
lskin1_b b_series2 b_series3 {rskin1/(sections*twopi*fskin1)}
rskin2_b b_series3 b_series4 {rskin2/sections}
lskin2_b b_series3 b_series4 {rskin2/(sections*twopi*fskin2)}
rskin3_b b_series4 b_out {rskin3/sections}
lskin3_b b_series4 b_out {rskin3/(sections*twopi*fskin3)}

* Each aggressor has one neighbour, so it gets more capacitance to ground
* and all three lines keep 45 ohm.

* victim shunt arm
cground_v v_out 0 {(capacitance-2*mutual)/sections}
rdielectric1_v v_out v_dielectric1 {rdielectric1*sections}
cdielectric1_v v_dielectric1 0 {1/(twopi*fdielectric1*rdielectric1*sections)}
rdielectric2_v v_out v_dielectric2 {rdielectric2*sections}
cdielectric2_v v_dielectric2 0 {1/(twopi*fdielectric2*rdielectric2*sections)}

* aggressor a shunt arm
cground_a a_out 0 {(capacitance-mutual)/sections}
rdielectric1_a a_out a_dielectric1 {rdielectric1*sections}
cdielectric1_a a_dielectric1 0 {1/(twopi*fdielectric1*rdielectric1*sections)}
rdielectric2_a a_out a_dielectric2 {rdielectric2*sections}
cdielectric2_a a_dielectric2 0 {1/(twopi*fdielectric2*rdielectric2*sections)}

* aggressor b shunt arm
cground_b b_out 0 {(capacitance-mutual)/sections}
rdielectric1_b b_out b_dielectric1 {rdielectric1*sections}
cdielectric1_b b_dielectric1 0 {1/(twopi*fdielectric1*rdielectric1*sections)}
rdielectric2_b b_out b_dielectric2 {rdielectric2*sections}
cdielectric2_b b_dielectric2 0 {1/(twopi*fdielectric2*rdielectric2*sections)}

* neighbour coupling
kcouple_va lseries_v lseries_a {coupling}
kcouple_vb lseries_v lseries_b {coupling}
cmutual_va v_out a_out {mutual/sections}
cmutual_vb v_out b_out {mutual/sections}
.ends channel_section
