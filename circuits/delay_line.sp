* Switched-capacitor delay line
.subckt delay_line in inb d0 d1 d2 d3 d4 d5 vbn vbp out outb vdd vss

.param cunit=2.43u  ; side of one LSB of MIM, about 11 ps at tt and 9 ps at ff

* inverted MSBs
xminv_p3 d3b d3 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; logic only, minimum
xminv_n3 d3b d3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; logic only
xminv_p4 d4b d4 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; logic only, minimum
xminv_n4 d4b d4 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; logic only
xminv_p5 d5b d5 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; logic only, minimum
xminv_n5 d5b d5 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; logic only

* thermometer decode
* t4 is d5 itself
* t1 = d3 | d4 | d5
xmt1_p1 t1 d3b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; logic only, minimum
xmt1_p2 t1 d4b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; logic only, minimum
xmt1_p3 t1 d5b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; logic only, minimum
xmt1_n1 t1 d3b t1_1 vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u  ; logic only
xmt1_n2 t1_1 d4b t1_2 vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u  ; logic only
xmt1_n3 t1_2 d5b vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u  ; logic only
* t2 = d4 | d5
xmt2_p1 t2 d4b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; logic only, minimum
xmt2_p2 t2 d5b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; logic only, minimum
xmt2_n1 t2 d4b t2_1 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; logic only, minimum
xmt2_n2 t2_1 d5b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; logic only, minimum
* t3 = d5 | d4 & d3
xmt3_p1 t3 d5b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; logic only, minimum
xmt3_p2 t3 d4b t3_1 vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; logic only
xmt3_p3 t3_1 d3b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; logic only
xmt3_n1 t3 d5b t3_2 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; logic only, minimum
xmt3_n2 t3_2 d4b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; logic only, minimum
xmt3_n3 t3_2 d3b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; logic only, minimum
* t5 = d5 & (d4 | d3)
xmt5_p1 t5_1 d4b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; logic only
xmt5_p2 t5_1 d3b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; logic only
xmt5_p3 t5 d5b t5_1 vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; logic only
xmt5_n1 t5 d5b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; logic only
xmt5_n2 t5 d4b t5_2 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; logic only, minimum
xmt5_n3 t5_2 d3b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; logic only, minimum
* t6 = d5 & d4
xmt6_p1 t6 d5b t6_1 vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; logic only
xmt6_p2 t6_1 d4b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; logic only
xmt6_n1 t6 d5b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; logic only
xmt6_n2 t6 d4b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; logic only
* t7 = d5 & d4 & d3
xmt7_p1 t7 d5b t7_1 vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u  ; logic only
xmt7_p2 t7_1 d4b t7_2 vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u  ; logic only
xmt7_p3 t7_2 d3b vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u  ; logic only
xmt7_n1 t7 d5b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; logic only
xmt7_n2 t7 d4b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; logic only
xmt7_n3 t7 d3b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; logic only

* local bias
* The 28 source gates (about 4.5 pF of NMOS and 10 pF of PMOS) take a charge step
* whenever the clock starts or the code changes. Behind the bias block's filtered
* 50 uA diode they took 30 to 50 ns to recover, so each side has its own wide
* diode here, fed by a copy of the bias current. A millivolt on either node moves
* code 63 by several picoseconds.
xmcopy_n vbp_local vbn vss vss sg13_lv_nmos w=128u l=0.5u ng=64 as=24.92p ad=24.32p ps=156.92u pd=152.32u  ; 32 NMOS units, 1.6 mA into the PMOS diode
xmdiode_p vbp_local vbp_local vdd vdd sg13_lv_pmos w=384u l=0.5u ng=128 as=73.86p ad=72.96p ps=439.24u pd=432.64u  ; 32 PMOS units, about 1 ns to settle 10 pF of gates
xmcopy_p vbn_local vbp vdd vdd sg13_lv_pmos w=192u l=0.5u ng=64 as=37.38p ad=36.48p ps=222.92u pd=216.32u  ; 16 PMOS units, 800 uA into the NMOS diode
xmdiode_n vbn_local vbn_local vss vss sg13_lv_nmos w=64u l=0.5u ng=32 as=12.76p ad=12.16p ps=80.76u pd=76.16u  ; 16 NMOS units, about 0.5 ns to settle 4.5 pF of gates

* line a stages
xmsrc_pa1 upa1 vbp_local vdd vdd sg13_lv_pmos w=108u l=0.5u ng=36 as=21.42p ad=20.52p ps=128.28u pd=121.68u  ; nine PMOS units, so the reset edge is faster than the delayed edge
xmstarve_pa1 sa1 in upa1 vdd sg13_lv_pmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u  ; under 0.1 V drop at 450 uA
xmstarve_na1 sa1 in dna1 vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u  ; under 0.1 V drop at 550 uA
xmsrc_na1 dna1 vbn_local vss vss sg13_lv_nmos w=44u l=0.5u ng=22 as=8.96p ad=8.36p ps=56.96u pd=52.36u  ; eleven NMOS units, 550 uA
xmrestore_pa1 a1 sa1 vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u  ; sharp edge into the next stage
xmrestore_na1 a1 sa1 vss vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u  ; sharp edge into the next stage
xmsrc_pa2 upa2 vbp_local vdd vdd sg13_lv_pmos w=108u l=0.5u ng=36 as=21.42p ad=20.52p ps=128.28u pd=121.68u  ; nine PMOS units, so the reset edge is faster than the delayed edge
xmstarve_pa2 sa2 a1 upa2 vdd sg13_lv_pmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u  ; under 0.1 V drop at 450 uA
xmstarve_na2 sa2 a1 dna2 vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u  ; under 0.1 V drop at 550 uA
xmsrc_na2 dna2 vbn_local vss vss sg13_lv_nmos w=44u l=0.5u ng=22 as=8.96p ad=8.36p ps=56.96u pd=52.36u  ; eleven NMOS units, 550 uA
xmrestore_pa2 a2 sa2 vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u  ; sharp edge into the next stage
xmrestore_na2 a2 sa2 vss vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u  ; sharp edge into the next stage
xmsrc_pa3 upa3 vbp_local vdd vdd sg13_lv_pmos w=108u l=0.5u ng=36 as=21.42p ad=20.52p ps=128.28u pd=121.68u  ; nine PMOS units, so the reset edge is faster than the delayed edge
xmstarve_pa3 sa3 a2 upa3 vdd sg13_lv_pmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u  ; under 0.1 V drop at 450 uA
xmstarve_na3 sa3 a2 dna3 vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u  ; under 0.1 V drop at 550 uA
xmsrc_na3 dna3 vbn_local vss vss sg13_lv_nmos w=44u l=0.5u ng=22 as=8.96p ad=8.36p ps=56.96u pd=52.36u  ; eleven NMOS units, 550 uA
xmrestore_pa3 a3 sa3 vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u  ; sharp edge into the next stage
xmrestore_na3 a3 sa3 vss vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u  ; sharp edge into the next stage
xmsrc_pa4 upa4 vbp_local vdd vdd sg13_lv_pmos w=108u l=0.5u ng=36 as=21.42p ad=20.52p ps=128.28u pd=121.68u  ; nine PMOS units, so the reset edge is faster than the delayed edge
xmstarve_pa4 sa4 a3 upa4 vdd sg13_lv_pmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u  ; under 0.1 V drop at 450 uA
xmstarve_na4 sa4 a3 dna4 vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u  ; under 0.1 V drop at 550 uA
xmsrc_na4 dna4 vbn_local vss vss sg13_lv_nmos w=44u l=0.5u ng=22 as=8.96p ad=8.36p ps=56.96u pd=52.36u  ; eleven NMOS units, 550 uA
xmrestore_pa4 a4 sa4 vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u  ; sharp edge into the next stage
xmrestore_na4 a4 sa4 vss vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u  ; sharp edge into the next stage
xmsrc_pa5 upa5 vbp_local vdd vdd sg13_lv_pmos w=108u l=0.5u ng=36 as=21.42p ad=20.52p ps=128.28u pd=121.68u  ; nine PMOS units, so the reset edge is faster than the delayed edge
xmstarve_pa5 sa5 a4 upa5 vdd sg13_lv_pmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u  ; under 0.1 V drop at 450 uA
xmstarve_na5 sa5 a4 dna5 vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u  ; under 0.1 V drop at 550 uA
xmsrc_na5 dna5 vbn_local vss vss sg13_lv_nmos w=44u l=0.5u ng=22 as=8.96p ad=8.36p ps=56.96u pd=52.36u  ; eleven NMOS units, 550 uA
xmrestore_pa5 a5 sa5 vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u  ; sharp edge into the next stage
xmrestore_na5 a5 sa5 vss vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u  ; sharp edge into the next stage
xmsrc_pa6 upa6 vbp_local vdd vdd sg13_lv_pmos w=108u l=0.5u ng=36 as=21.42p ad=20.52p ps=128.28u pd=121.68u  ; nine PMOS units, so the reset edge is faster than the delayed edge
xmstarve_pa6 sa6 a5 upa6 vdd sg13_lv_pmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u  ; under 0.1 V drop at 450 uA
xmstarve_na6 sa6 a5 dna6 vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u  ; under 0.1 V drop at 550 uA
xmsrc_na6 dna6 vbn_local vss vss sg13_lv_nmos w=44u l=0.5u ng=22 as=8.96p ad=8.36p ps=56.96u pd=52.36u  ; eleven NMOS units, 550 uA
xmrestore_pa6 a6 sa6 vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u  ; sharp edge into the next stage
xmrestore_na6 a6 sa6 vss vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u  ; sharp edge into the next stage
xmsrc_pa7 upa7 vbp_local vdd vdd sg13_lv_pmos w=108u l=0.5u ng=36 as=21.42p ad=20.52p ps=128.28u pd=121.68u  ; nine PMOS units, so the reset edge is faster than the delayed edge
xmstarve_pa7 sa7 a6 upa7 vdd sg13_lv_pmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u  ; under 0.1 V drop at 450 uA
xmstarve_na7 sa7 a6 dna7 vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u  ; under 0.1 V drop at 550 uA
xmsrc_na7 dna7 vbn_local vss vss sg13_lv_nmos w=44u l=0.5u ng=22 as=8.96p ad=8.36p ps=56.96u pd=52.36u  ; eleven NMOS units, 550 uA
xmrestore_pa7 out sa7 vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u  ; sharp edge into the next stage
xmrestore_na7 out sa7 vss vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u  ; sharp edge into the next stage

* line a capacitors
* Every segment has a stage of its own and the LSBs share the last stage with t7,
* so a thermometer join never trades capacitance between stages of different load.
* Segments are 8.5 LSB of MIM because a stage that drives the next stage delays
* 6% less for the same capacitance than the last stage, which drives the latch.
* t7 sits on that last stage with the LSBs, so it is 8 LSB.
xca_t1 sa1 ba_t1 cap_cmim w={2*cunit} l={4.25*cunit}
xca_t2 sa2 ba_t2 cap_cmim w={2*cunit} l={4.25*cunit}
xca_t3 sa3 ba_t3 cap_cmim w={2*cunit} l={4.25*cunit}
xca_d5 sa4 ba_d5 cap_cmim w={2*cunit} l={4.25*cunit}
xca_t5 sa5 ba_t5 cap_cmim w={2*cunit} l={4.25*cunit}
xca_t6 sa6 ba_t6 cap_cmim w={2*cunit} l={4.25*cunit}
xca_t7 sa7 ba_t7 cap_cmim w={2*cunit} l={4*cunit}
xca_d2 sa7 ba_d2 cap_cmim w={2*cunit} l={2*cunit}
xca_d1 sa7 ba_d1 cap_cmim w={cunit} l={2*cunit}
xca_d0 sa7 ba_d0 cap_cmim w={cunit} l={cunit}

* line a switches
xmswa_t1 ba_t1 t1 vss vss sg13_lv_nmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u  ; width follows the capacitor, so every switch has the same RC
xmswa_t2 ba_t2 t2 vss vss sg13_lv_nmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u  ; width follows the capacitor, so every switch has the same RC
xmswa_t3 ba_t3 t3 vss vss sg13_lv_nmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u  ; width follows the capacitor, so every switch has the same RC
xmswa_d5 ba_d5 d5 vss vss sg13_lv_nmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u  ; width follows the capacitor, so every switch has the same RC
xmswa_t5 ba_t5 t5 vss vss sg13_lv_nmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u  ; width follows the capacitor, so every switch has the same RC
xmswa_t6 ba_t6 t6 vss vss sg13_lv_nmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u  ; width follows the capacitor, so every switch has the same RC
xmswa_t7 ba_t7 t7 vss vss sg13_lv_nmos w=7.5u l=0.13u ng=1 as=2.55p ad=2.55p ps=15.68u pd=15.68u  ; width follows the capacitor, so every switch has the same RC
xmswa_d2 ba_d2 d2 vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; width follows the capacitor, so every switch has the same RC
xmswa_d1 ba_d1 d1 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; width follows the capacitor, so every switch has the same RC
xmswa_d0 ba_d0 d0 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; width follows the capacitor, so every switch has the same RC

* line b stages
xmsrc_pb1 upb1 vbp_local vdd vdd sg13_lv_pmos w=108u l=0.5u ng=36 as=21.42p ad=20.52p ps=128.28u pd=121.68u  ; nine PMOS units, so the reset edge is faster than the delayed edge
xmstarve_pb1 sb1 inb upb1 vdd sg13_lv_pmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u  ; under 0.1 V drop at 450 uA
xmstarve_nb1 sb1 inb dnb1 vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u  ; under 0.1 V drop at 550 uA
xmsrc_nb1 dnb1 vbn_local vss vss sg13_lv_nmos w=44u l=0.5u ng=22 as=8.96p ad=8.36p ps=56.96u pd=52.36u  ; eleven NMOS units, 550 uA
xmrestore_pb1 b1 sb1 vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u  ; sharp edge into the next stage
xmrestore_nb1 b1 sb1 vss vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u  ; sharp edge into the next stage
xmsrc_pb2 upb2 vbp_local vdd vdd sg13_lv_pmos w=108u l=0.5u ng=36 as=21.42p ad=20.52p ps=128.28u pd=121.68u  ; nine PMOS units, so the reset edge is faster than the delayed edge
xmstarve_pb2 sb2 b1 upb2 vdd sg13_lv_pmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u  ; under 0.1 V drop at 450 uA
xmstarve_nb2 sb2 b1 dnb2 vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u  ; under 0.1 V drop at 550 uA
xmsrc_nb2 dnb2 vbn_local vss vss sg13_lv_nmos w=44u l=0.5u ng=22 as=8.96p ad=8.36p ps=56.96u pd=52.36u  ; eleven NMOS units, 550 uA
xmrestore_pb2 b2 sb2 vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u  ; sharp edge into the next stage
xmrestore_nb2 b2 sb2 vss vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u  ; sharp edge into the next stage
xmsrc_pb3 upb3 vbp_local vdd vdd sg13_lv_pmos w=108u l=0.5u ng=36 as=21.42p ad=20.52p ps=128.28u pd=121.68u  ; nine PMOS units, so the reset edge is faster than the delayed edge
xmstarve_pb3 sb3 b2 upb3 vdd sg13_lv_pmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u  ; under 0.1 V drop at 450 uA
xmstarve_nb3 sb3 b2 dnb3 vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u  ; under 0.1 V drop at 550 uA
xmsrc_nb3 dnb3 vbn_local vss vss sg13_lv_nmos w=44u l=0.5u ng=22 as=8.96p ad=8.36p ps=56.96u pd=52.36u  ; eleven NMOS units, 550 uA
xmrestore_pb3 b3 sb3 vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u  ; sharp edge into the next stage
xmrestore_nb3 b3 sb3 vss vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u  ; sharp edge into the next stage
xmsrc_pb4 upb4 vbp_local vdd vdd sg13_lv_pmos w=108u l=0.5u ng=36 as=21.42p ad=20.52p ps=128.28u pd=121.68u  ; nine PMOS units, so the reset edge is faster than the delayed edge
xmstarve_pb4 sb4 b3 upb4 vdd sg13_lv_pmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u  ; under 0.1 V drop at 450 uA
xmstarve_nb4 sb4 b3 dnb4 vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u  ; under 0.1 V drop at 550 uA
xmsrc_nb4 dnb4 vbn_local vss vss sg13_lv_nmos w=44u l=0.5u ng=22 as=8.96p ad=8.36p ps=56.96u pd=52.36u  ; eleven NMOS units, 550 uA
xmrestore_pb4 b4 sb4 vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u  ; sharp edge into the next stage
xmrestore_nb4 b4 sb4 vss vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u  ; sharp edge into the next stage
xmsrc_pb5 upb5 vbp_local vdd vdd sg13_lv_pmos w=108u l=0.5u ng=36 as=21.42p ad=20.52p ps=128.28u pd=121.68u  ; nine PMOS units, so the reset edge is faster than the delayed edge
xmstarve_pb5 sb5 b4 upb5 vdd sg13_lv_pmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u  ; under 0.1 V drop at 450 uA
xmstarve_nb5 sb5 b4 dnb5 vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u  ; under 0.1 V drop at 550 uA
xmsrc_nb5 dnb5 vbn_local vss vss sg13_lv_nmos w=44u l=0.5u ng=22 as=8.96p ad=8.36p ps=56.96u pd=52.36u  ; eleven NMOS units, 550 uA
xmrestore_pb5 b5 sb5 vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u  ; sharp edge into the next stage
xmrestore_nb5 b5 sb5 vss vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u  ; sharp edge into the next stage
xmsrc_pb6 upb6 vbp_local vdd vdd sg13_lv_pmos w=108u l=0.5u ng=36 as=21.42p ad=20.52p ps=128.28u pd=121.68u  ; nine PMOS units, so the reset edge is faster than the delayed edge
xmstarve_pb6 sb6 b5 upb6 vdd sg13_lv_pmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u  ; under 0.1 V drop at 450 uA
xmstarve_nb6 sb6 b5 dnb6 vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u  ; under 0.1 V drop at 550 uA
xmsrc_nb6 dnb6 vbn_local vss vss sg13_lv_nmos w=44u l=0.5u ng=22 as=8.96p ad=8.36p ps=56.96u pd=52.36u  ; eleven NMOS units, 550 uA
xmrestore_pb6 b6 sb6 vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u  ; sharp edge into the next stage
xmrestore_nb6 b6 sb6 vss vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u  ; sharp edge into the next stage
xmsrc_pb7 upb7 vbp_local vdd vdd sg13_lv_pmos w=108u l=0.5u ng=36 as=21.42p ad=20.52p ps=128.28u pd=121.68u  ; nine PMOS units, so the reset edge is faster than the delayed edge
xmstarve_pb7 sb7 b6 upb7 vdd sg13_lv_pmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u  ; under 0.1 V drop at 450 uA
xmstarve_nb7 sb7 b6 dnb7 vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u  ; under 0.1 V drop at 550 uA
xmsrc_nb7 dnb7 vbn_local vss vss sg13_lv_nmos w=44u l=0.5u ng=22 as=8.96p ad=8.36p ps=56.96u pd=52.36u  ; eleven NMOS units, 550 uA
xmrestore_pb7 outb sb7 vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u  ; sharp edge into the next stage
xmrestore_nb7 outb sb7 vss vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u  ; sharp edge into the next stage

* line b capacitors
xcb_t1 sb1 bb_t1 cap_cmim w={2*cunit} l={4.25*cunit}
xcb_t2 sb2 bb_t2 cap_cmim w={2*cunit} l={4.25*cunit}
xcb_t3 sb3 bb_t3 cap_cmim w={2*cunit} l={4.25*cunit}
xcb_d5 sb4 bb_d5 cap_cmim w={2*cunit} l={4.25*cunit}
xcb_t5 sb5 bb_t5 cap_cmim w={2*cunit} l={4.25*cunit}
xcb_t6 sb6 bb_t6 cap_cmim w={2*cunit} l={4.25*cunit}
xcb_t7 sb7 bb_t7 cap_cmim w={2*cunit} l={4*cunit}
xcb_d2 sb7 bb_d2 cap_cmim w={2*cunit} l={2*cunit}
xcb_d1 sb7 bb_d1 cap_cmim w={cunit} l={2*cunit}
xcb_d0 sb7 bb_d0 cap_cmim w={cunit} l={cunit}

* line b switches
xmswb_t1 bb_t1 t1 vss vss sg13_lv_nmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u  ; width follows the capacitor, so every switch has the same RC
xmswb_t2 bb_t2 t2 vss vss sg13_lv_nmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u  ; width follows the capacitor, so every switch has the same RC
xmswb_t3 bb_t3 t3 vss vss sg13_lv_nmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u  ; width follows the capacitor, so every switch has the same RC
xmswb_d5 bb_d5 d5 vss vss sg13_lv_nmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u  ; width follows the capacitor, so every switch has the same RC
xmswb_t5 bb_t5 t5 vss vss sg13_lv_nmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u  ; width follows the capacitor, so every switch has the same RC
xmswb_t6 bb_t6 t6 vss vss sg13_lv_nmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u  ; width follows the capacitor, so every switch has the same RC
xmswb_t7 bb_t7 t7 vss vss sg13_lv_nmos w=7.5u l=0.13u ng=1 as=2.55p ad=2.55p ps=15.68u pd=15.68u  ; width follows the capacitor, so every switch has the same RC
xmswb_d2 bb_d2 d2 vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; width follows the capacitor, so every switch has the same RC
xmswb_d1 bb_d1 d1 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; width follows the capacitor, so every switch has the same RC
xmswb_d0 bb_d0 d0 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; width follows the capacitor, so every switch has the same RC

* bias wire loads
* Each local bias runs along the 14 stages of both lines.
cw_vbn_local vbn_local vss 20f
cw_vbp_local vbp_local vss 20f

* decoder wire loads
cw_d3b d3b vss 1f
cw_d4b d4b vss 1f
cw_d5b d5b vss 1f
* Each select runs to the switches of both lines.
cw_t1 t1 vss 3f
cw_t2 t2 vss 3f
cw_t3 t3 vss 3f
cw_t5 t5 vss 3f
cw_t6 t6 vss 3f
cw_t7 t7 vss 3f

* line a wire loads
cw_sa1 sa1 vss 2f
cw_sa2 sa2 vss 2f
cw_sa3 sa3 vss 2f
cw_sa4 sa4 vss 2f
cw_sa5 sa5 vss 2f
cw_sa6 sa6 vss 2f
cw_sa7 sa7 vss 2f
cw_a1 a1 vss 1f
cw_a2 a2 vss 1f
cw_a3 a3 vss 1f
cw_a4 a4 vss 1f
cw_a5 a5 vss 1f
cw_a6 a6 vss 1f
cw_out out vss 2f
cw_ba_t1 ba_t1 vss 0.5f
cw_ba_t2 ba_t2 vss 0.5f
cw_ba_t3 ba_t3 vss 0.5f
cw_ba_d5 ba_d5 vss 0.5f
cw_ba_t5 ba_t5 vss 0.5f
cw_ba_t6 ba_t6 vss 0.5f
cw_ba_t7 ba_t7 vss 0.5f
cw_ba_d2 ba_d2 vss 0.5f
cw_ba_d1 ba_d1 vss 0.5f
cw_ba_d0 ba_d0 vss 0.5f

* line b wire loads
cw_sb1 sb1 vss 2f
cw_sb2 sb2 vss 2f
cw_sb3 sb3 vss 2f
cw_sb4 sb4 vss 2f
cw_sb5 sb5 vss 2f
cw_sb6 sb6 vss 2f
cw_sb7 sb7 vss 2f
cw_b1 b1 vss 1f
cw_b2 b2 vss 1f
cw_b3 b3 vss 1f
cw_b4 b4 vss 1f
cw_b5 b5 vss 1f
cw_b6 b6 vss 1f
cw_outb outb vss 2f
cw_bb_t1 bb_t1 vss 0.5f
cw_bb_t2 bb_t2 vss 0.5f
cw_bb_t3 bb_t3 vss 0.5f
cw_bb_d5 bb_d5 vss 0.5f
cw_bb_t5 bb_t5 vss 0.5f
cw_bb_t6 bb_t6 vss 0.5f
cw_bb_t7 bb_t7 vss 0.5f
cw_bb_d2 bb_d2 vss 0.5f
cw_bb_d1 bb_d1 vss 0.5f
cw_bb_d0 bb_d0 vss 0.5f

.ends delay_line
