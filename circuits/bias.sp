* Bias mirrors
.subckt bias iref vbn vbp vdd vss

* reference diode
xmref iref iref vss vss sg13_lv_nmos w=4u l=0.5u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u  ; NMOS unit mirror 4u/0.5u, long L for output resistance

* gate filters
xrfilt_n iref vbn vss rppd w=0.5u l=10u b=0
xcfilt_n vbn vss cap_cmim w=20u l=20u
xcfilt_p vdd vbp cap_cmim w=20u l=20u

* PMOS reference
xmfeed vbp vbn vss vss sg13_lv_nmos w=4u l=0.5u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u  ; one NMOS unit sinks 50 uA from the PMOS diode
xmdiode_p vbp vbp vdd vdd sg13_lv_pmos w=12u l=0.5u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u  ; PMOS unit mirror 12u/0.5u, about the NMOS overdrive

* wire loads
cw_iref iref vss 20f
cw_vbn vbn vss 30f
cw_vbp vbp vss 30f
.ends bias
