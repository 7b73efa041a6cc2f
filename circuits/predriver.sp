* Slew-controlled pre-driver
.subckt predriver din tx_en odt_en sr0 sr1 pu0 pu1 pu2 pu3 pu4 pu5 pd0 pd1 pd2 pd3 pd4 pd5
+ gu0 gu1 gu2 gu3 gu4 gu5 ga0 ga1 ga2 ga3 ga4 ga5 gb0 gb1 gb2 gb3 gb4 gb5 vddq vssq

* mode decode
* The pull-up request is tx_en ? din : odt_en, and its inverse doubles as the write zero, so no data inverter is needed.
xmp_txb txb tx_en vddq vddq sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; static, minimum inverter
xmn_txb txb tx_en vssq vssq sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; as xmp_txb
xmp_up_tx upb_p tx_en vddq vddq sg13_lv_pmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u  ; aoi22 pmos, two in series
xmp_up_din upb_p din vddq vddq sg13_lv_pmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u  ; as xmp_up_tx
xmp_up_txb upb txb upb_p vddq sg13_lv_pmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u  ; as xmp_up_tx
xmp_up_odt upb odt_en upb_p vddq sg13_lv_pmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u  ; as xmp_up_tx
xmn_up_tx upb tx_en upb_n1 vssq sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; aoi22 nmos, two in series
xmn_up_din upb_n1 din vssq vssq sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; as xmn_up_tx
xmn_up_txb upb txb upb_n2 vssq sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; as xmn_up_tx
xmn_up_odt upb_n2 odt_en vssq vssq sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; as xmn_up_tx
xmp_up up upb vddq vddq sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; drives one nand input
xmn_up up upb vssq vssq sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; as xmp_up
xmp_dnb_tx dnb tx_en vddq vddq sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; nand2, drives two nor inputs and the delay
xmp_dnb_up dnb upb vddq vddq sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; as xmp_dnb_tx
xmn_dnb_tx dnb tx_en dnb_stack vssq sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; stack of two, so twice the inverter
xmn_dnb_up dnb_stack upb vssq vssq sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; as xmn_dnb_tx

* group b delay
xmp_delay1 dnb_d1 dnb vddq vddq sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; minimum inverter
xmn_delay1 dnb_d1 dnb vssq vssq sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  ; as xmp_delay1
xmp_delay2 dnb_late dnb_d1 vddq vddq sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u  ; one nor input, about 60 ps in all
xmn_delay2 dnb_late dnb_d1 vssq vssq sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; as xmp_delay2

* pull-down enables
* Both groups wait for up_go to fall, which keeps break-before-make. Group b also waits for
* dnb_late, so it turns on a little after group a, and both turn off together on dnb.
xmp_ena_dn ena_p dnb vddq vddq sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u  ; nor2, drives six nand inputs
xmp_ena_up dna up_go ena_p vddq sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u  ; as xmp_ena_dn
xmn_ena_dn dna dnb vssq vssq sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; parallel, a quarter of the pmos
xmn_ena_up dna up_go vssq vssq sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; as xmn_ena_dn
xmp_enb_dn enb_p1 dnb vddq vddq sg13_lv_pmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u  ; nor3, three in series
xmp_enb_late enb_p2 dnb_late enb_p1 vddq sg13_lv_pmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u  ; as xmp_enb_dn
xmp_enb_up dng_b up_go enb_p2 vddq sg13_lv_pmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u  ; as xmp_enb_dn
xmn_enb_dn dng_b dnb vssq vssq sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; as xmn_ena_dn
xmn_enb_late dng_b dnb_late vssq vssq sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; as xmn_ena_dn
xmn_enb_up dng_b up_go vssq vssq sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; as xmn_ena_dn

* pull-up release
* The pull-up waits for the replica of the late pull-down group to fall below about 0.6 V, close to the leg threshold.
xmp_upgo_up upgo_b up vddq vddq sg13_lv_pmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u  ; nand2 into a large inverter
xmp_upgo_off upgo_b pd_off vddq vddq sg13_lv_pmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u  ; as xmp_upgo_up
xmn_upgo_up upgo_b up upgo_stack vssq sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u  ; as xmp_upgo_up
xmn_upgo_off upgo_stack pd_off vssq vssq sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u  ; as xmp_upgo_up
xmp_upgo up_go upgo_b vddq vddq sg13_lv_pmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u  ; six pull-up nands and two nor inputs
xmn_upgo up_go upgo_b vssq vssq sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u  ; as xmp_upgo

* replica of group b, segment 3
xmp_rep_in rep_b dng_b vddq vddq sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; turns the replica off a little ahead of gb3
xmn_rep_in rep_b dng_b vssq vssq sg13_lv_nmos w=0.5u l=0.26u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; long, as the nand stack
xmp_rep rep_gate rep_b vddq vddq sg13_lv_pmos w=0.99u l=0.32u ng=1 as=0.3366p ad=0.3366p ps=2.66u pd=2.66u  ; same driver and load as gb3
xmn_rep rep_gate rep_b vssq vssq sg13_lv_nmos w=0.195u l=0.28u ng=1 as=0.0663p ad=0.0663p ps=1.07u pd=1.07u  ; as xmp_rep
xmp_rep_sr1 rep_gate rep_b rep_p1 vddq sg13_lv_pmos w=0.488u l=0.32u ng=1 as=0.1659p ad=0.1659p ps=1.656u pd=1.656u  ; as xmp_ga3_sr1
xmp_rep_on1 rep_p1 sr0b vddq vddq sg13_lv_pmos w=0.488u l=0.13u ng=1 as=0.1659p ad=0.1659p ps=1.656u pd=1.656u  ; as xmp_ga3_on1
xmn_rep_sr1 rep_gate rep_b rep_n1 vssq sg13_lv_nmos w=0.15u l=0.28u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  ; as xmn_ga3_sr1
xmn_rep_on1 rep_n1 sr0 vssq vssq sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  ; as xmn_ga3_on1
xmp_rep_sr2 rep_gate rep_b rep_p2 vddq sg13_lv_pmos w=1.114u l=0.32u ng=1 as=0.3788p ad=0.3788p ps=2.908u pd=2.908u  ; as xmp_ga3_sr2
xmp_rep_on2 rep_p2 sr1b vddq vddq sg13_lv_pmos w=1.114u l=0.13u ng=1 as=0.3788p ad=0.3788p ps=2.908u pd=2.908u  ; as xmp_ga3_on2
xmn_rep_sr2 rep_gate rep_b rep_n2 vssq sg13_lv_nmos w=1.236u l=0.28u ng=1 as=0.4202p ad=0.4202p ps=3.152u pd=3.152u  ; as xmn_ga3_sr2
xmn_rep_on2 rep_n2 sr1 vssq vssq sg13_lv_nmos w=1.236u l=0.13u ng=1 as=0.4202p ad=0.4202p ps=3.152u pd=3.152u  ; as xmn_ga3_on2
xmc_rep vssq rep_gate vssq vssq sg13_lv_nmos w=7.2u l=0.13u ng=24 as=1.458p ad=1.368p ps=17.52u pd=16.32u  ; gate of three segment-3 sets
xmp_sense pd_off rep_gate vddq vddq sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; strong, trips near 0.6 V
xmn_sense pd_off rep_gate vssq vssq sg13_lv_nmos w=0.3u l=0.13u ng=2 as=0.102p ad=0.057p ps=1.96u pd=1.06u  ; as xmp_sense

* slew code
xmp_sr0b sr0b sr0 vddq vddq sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; static, minimum inverter
xmn_sr0b sr0b sr0 vssq vssq sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; as xmp_sr0b
xmp_sr1b sr1b sr1 vddq vddq sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; as xmp_sr0b
xmn_sr1b sr1b sr1 vssq vssq sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; as xmp_sr0b

* pull-down group a
* Segments 0 and 1 carry under 10% of the current, so they get one fixed-rate driver and no slew branches.
* Segments 3 to 5 also get a kick capacitor from a fast pull-up, which lifts the gate about 0.25 V at once, so the
* slow ramp starts near the leg threshold and a lone zero keeps its width. The kick node resets slowly, so turn-off has no step.
xmp_na0_en na0 dna vddq vddq sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; nand2, minimum
xmp_na0_code na0 pd0 vddq vddq sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; as xmp_na0_en
xmn_na0_en na0 dna na0_stack vssq sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; as xmp_na0_en
xmn_na0_code na0_stack pd0 vssq vssq sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; as xmp_na0_en
xmp_ga0 ga0 na0 vddq vddq sg13_lv_pmos w=0.26u l=0.32u ng=1 as=0.0884p ad=0.0884p ps=1.2u pd=1.2u  ; fixed rate, near the sr 1 setting
xmn_ga0 ga0 na0 vssq vssq sg13_lv_nmos w=0.26u l=0.28u ng=1 as=0.0884p ad=0.0884p ps=1.2u pd=1.2u  ; as xmp_ga0
xmp_na1_en na1 dna vddq vddq sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; as xmp_na0_en
xmp_na1_code na1 pd1 vddq vddq sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; as xmp_na1_en
xmn_na1_en na1 dna na1_stack vssq sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; as xmp_na1_en
xmn_na1_code na1_stack pd1 vssq vssq sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; as xmp_na1_en
xmp_ga1 ga1 na1 vddq vddq sg13_lv_pmos w=0.3u l=0.32u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; fixed rate, near the sr 1 setting
xmn_ga1 ga1 na1 vssq vssq sg13_lv_nmos w=0.26u l=0.28u ng=1 as=0.0884p ad=0.0884p ps=1.2u pd=1.2u  ; as xmp_ga1
xmp_na2_en na2 dna vddq vddq sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; as xmp_na0_en
xmp_na2_code na2 pd2 vddq vddq sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; as xmp_na2_en
xmn_na2_en na2 dna na2_stack vssq sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; as xmp_na2_en
xmn_na2_code na2_stack pd2 vssq vssq sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; as xmp_na2_en
xmp_ga2 ga2 na2 vddq vddq sg13_lv_pmos w=0.495u l=0.32u ng=1 as=0.1683p ad=0.1683p ps=1.67u pd=1.67u  ; slowest rise, weight 4
xmn_ga2 ga2 na2 vssq vssq sg13_lv_nmos w=0.195u l=0.28u ng=1 as=0.0663p ad=0.0663p ps=1.07u pd=1.07u  ; slowest fall
xmp_ga2_sr1 ga2 na2 ga2_p1 vddq sg13_lv_pmos w=0.244u l=0.32u ng=1 as=0.083p ad=0.083p ps=1.168u pd=1.168u  ; sr0 adds half the rise
xmp_ga2_on1 ga2_p1 sr0b vddq vddq sg13_lv_pmos w=0.244u l=0.13u ng=1 as=0.083p ad=0.083p ps=1.168u pd=1.168u  ; switch, as its branch
xmn_ga2_sr1 ga2 na2 ga2_n1 vssq sg13_lv_nmos w=0.15u l=0.28u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  ; sr0 adds one fall unit
xmn_ga2_on1 ga2_n1 sr0 vssq vssq sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  ; switch, as its branch
xmp_ga2_sr2 ga2 na2 ga2_p2 vddq sg13_lv_pmos w=0.556u l=0.32u ng=1 as=0.189p ad=0.189p ps=1.792u pd=1.792u  ; sr1 adds one and a half rises
xmp_ga2_on2 ga2_p2 sr1b vddq vddq sg13_lv_pmos w=0.556u l=0.13u ng=1 as=0.189p ad=0.189p ps=1.792u pd=1.792u  ; switch, as its branch
xmn_ga2_sr2 ga2 na2 ga2_n2 vssq sg13_lv_nmos w=1.236u l=0.28u ng=1 as=0.4202p ad=0.4202p ps=3.152u pd=3.152u  ; sr1 speeds the turn-off most
xmn_ga2_on2 ga2_n2 sr1 vssq vssq sg13_lv_nmos w=1.236u l=0.13u ng=1 as=0.4202p ad=0.4202p ps=3.152u pd=3.152u  ; switch, as its branch
xmp_na3_en na3 dna vddq vddq sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; as xmp_na0_en
xmp_na3_code na3 pd3 vddq vddq sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; as xmp_na3_en
xmn_na3_en na3 dna na3_stack vssq sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; as xmp_na3_en
xmn_na3_code na3_stack pd3 vssq vssq sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; as xmp_na3_en
xmp_ga3 ga3 na3 vddq vddq sg13_lv_pmos w=0.99u l=0.32u ng=1 as=0.3366p ad=0.3366p ps=2.66u pd=2.66u  ; slowest rise, weight 8
xmn_ga3 ga3 na3 vssq vssq sg13_lv_nmos w=0.195u l=0.28u ng=1 as=0.0663p ad=0.0663p ps=1.07u pd=1.07u  ; slowest fall
xmp_ga3_sr1 ga3 na3 ga3_p1 vddq sg13_lv_pmos w=0.488u l=0.32u ng=1 as=0.1659p ad=0.1659p ps=1.656u pd=1.656u  ; sr0 adds half the rise
xmp_ga3_on1 ga3_p1 sr0b vddq vddq sg13_lv_pmos w=0.488u l=0.13u ng=1 as=0.1659p ad=0.1659p ps=1.656u pd=1.656u  ; switch, as its branch
xmn_ga3_sr1 ga3 na3 ga3_n1 vssq sg13_lv_nmos w=0.15u l=0.28u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  ; sr0 adds one fall unit
xmn_ga3_on1 ga3_n1 sr0 vssq vssq sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  ; switch, as its branch
xmp_ga3_sr2 ga3 na3 ga3_p2 vddq sg13_lv_pmos w=1.114u l=0.32u ng=1 as=0.3788p ad=0.3788p ps=2.908u pd=2.908u  ; sr1 adds one and a half rises
xmp_ga3_on2 ga3_p2 sr1b vddq vddq sg13_lv_pmos w=1.114u l=0.13u ng=1 as=0.3788p ad=0.3788p ps=2.908u pd=2.908u  ; switch, as its branch
xmn_ga3_sr2 ga3 na3 ga3_n2 vssq sg13_lv_nmos w=1.236u l=0.28u ng=1 as=0.4202p ad=0.4202p ps=3.152u pd=3.152u  ; sr1 speeds the turn-off most
xmn_ga3_on2 ga3_n2 sr1 vssq vssq sg13_lv_nmos w=1.236u l=0.13u ng=1 as=0.4202p ad=0.4202p ps=3.152u pd=3.152u  ; switch, as its branch
xmp_ka3 ka3 na3 vddq vddq sg13_lv_pmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u  ; fast, drives the kick capacitor
xmn_ka3 ka3 na3 vssq vssq sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  ; weak reset, so turn-off gets no step
xckick_a3 ka3 ga3 cap_cmim w=1.37u l=1.37u  ; about 0.2 of the gate at 0 V
xmp_na4_en na4 dna vddq vddq sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; nand2, scaled with the driver
xmp_na4_code na4 pd4 vddq vddq sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; as xmp_na4_en
xmn_na4_en na4 dna na4_stack vssq sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; as xmp_na4_en
xmn_na4_code na4_stack pd4 vssq vssq sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; as xmp_na4_en
xmp_ga4 ga4 na4 vddq vddq sg13_lv_pmos w=1.98u l=0.32u ng=1 as=0.6732p ad=0.6732p ps=4.64u pd=4.64u  ; slowest rise, weight 16
xmn_ga4 ga4 na4 vssq vssq sg13_lv_nmos w=0.227u l=0.28u ng=1 as=0.0772p ad=0.0772p ps=1.134u pd=1.134u  ; slowest fall
xmp_ga4_sr1 ga4 na4 ga4_p1 vddq sg13_lv_pmos w=0.975u l=0.32u ng=1 as=0.3315p ad=0.3315p ps=2.63u pd=2.63u  ; sr0 adds half the rise
xmp_ga4_on1 ga4_p1 sr0b vddq vddq sg13_lv_pmos w=0.975u l=0.13u ng=1 as=0.3315p ad=0.3315p ps=2.63u pd=2.63u  ; switch, as its branch
xmn_ga4_sr1 ga4 na4 ga4_n1 vssq sg13_lv_nmos w=0.154u l=0.28u ng=1 as=0.0524p ad=0.0524p ps=0.988u pd=0.988u  ; sr0 adds one fall unit
xmn_ga4_on1 ga4_n1 sr0 vssq vssq sg13_lv_nmos w=0.154u l=0.13u ng=1 as=0.0524p ad=0.0524p ps=0.988u pd=0.988u  ; switch, as its branch
xmp_ga4_sr2 ga4 na4 ga4_p2 vddq sg13_lv_pmos w=2.228u l=0.32u ng=1 as=0.7575p ad=0.7575p ps=5.136u pd=5.136u  ; sr1 adds one and a half rises
xmp_ga4_on2 ga4_p2 sr1b vddq vddq sg13_lv_pmos w=2.228u l=0.13u ng=1 as=0.7575p ad=0.7575p ps=5.136u pd=5.136u  ; switch, as its branch
xmn_ga4_sr2 ga4 na4 ga4_n2 vssq sg13_lv_nmos w=1.442u l=0.28u ng=1 as=0.4903p ad=0.4903p ps=3.564u pd=3.564u  ; sr1 speeds the turn-off most
xmn_ga4_on2 ga4_n2 sr1 vssq vssq sg13_lv_nmos w=1.442u l=0.13u ng=1 as=0.4903p ad=0.4903p ps=3.564u pd=3.564u  ; switch, as its branch
xmp_ka4 ka4 na4 vddq vddq sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u  ; fast, drives the kick capacitor
xmn_ka4 ka4 na4 vssq vssq sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  ; as xmn_ka3
xckick_a4 ka4 ga4 cap_cmim w=1.93u l=1.93u  ; about 0.2 of the gate at 0 V
xmp_na5_en na5 dna vddq vddq sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; nand2, scaled with the driver
xmp_na5_code na5 pd5 vddq vddq sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; as xmp_na5_en
xmn_na5_en na5 dna na5_stack vssq sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; as xmp_na5_en
xmn_na5_code na5_stack pd5 vssq vssq sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; as xmp_na5_en
xmp_ga5 ga5 na5 vddq vddq sg13_lv_pmos w=3.96u l=0.32u ng=1 as=1.3464p ad=1.3464p ps=8.6u pd=8.6u  ; slowest rise, weight 32
xmn_ga5 ga5 na5 vssq vssq sg13_lv_nmos w=0.455u l=0.28u ng=1 as=0.1547p ad=0.1547p ps=1.59u pd=1.59u  ; slowest fall
xmp_ga5_sr1 ga5 na5 ga5_p1 vddq sg13_lv_pmos w=1.95u l=0.32u ng=1 as=0.663p ad=0.663p ps=4.58u pd=4.58u  ; sr0 adds half the rise
xmp_ga5_on1 ga5_p1 sr0b vddq vddq sg13_lv_pmos w=1.95u l=0.13u ng=1 as=0.663p ad=0.663p ps=4.58u pd=4.58u  ; switch, as its branch
xmn_ga5_sr1 ga5 na5 ga5_n1 vssq sg13_lv_nmos w=0.308u l=0.28u ng=1 as=0.1047p ad=0.1047p ps=1.296u pd=1.296u  ; sr0 adds one fall unit
xmn_ga5_on1 ga5_n1 sr0 vssq vssq sg13_lv_nmos w=0.308u l=0.13u ng=1 as=0.1047p ad=0.1047p ps=1.296u pd=1.296u  ; switch, as its branch
xmp_ga5_sr2 ga5 na5 ga5_p2 vddq sg13_lv_pmos w=4.455u l=0.32u ng=1 as=1.5147p ad=1.5147p ps=9.59u pd=9.59u  ; sr1 adds one and a half rises
xmp_ga5_on2 ga5_p2 sr1b vddq vddq sg13_lv_pmos w=4.455u l=0.13u ng=1 as=1.5147p ad=1.5147p ps=9.59u pd=9.59u  ; switch, as its branch
xmn_ga5_sr2 ga5 na5 ga5_n2 vssq sg13_lv_nmos w=2.884u l=0.28u ng=1 as=0.9806p ad=0.9806p ps=6.448u pd=6.448u  ; sr1 speeds the turn-off most
xmn_ga5_on2 ga5_n2 sr1 vssq vssq sg13_lv_nmos w=2.884u l=0.13u ng=1 as=0.9806p ad=0.9806p ps=6.448u pd=6.448u  ; switch, as its branch
xmp_ka5 ka5 na5 vddq vddq sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; fast, drives the kick capacitor
xmn_ka5 ka5 na5 vssq vssq sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  ; as xmn_ka3
xckick_a5 ka5 ga5 cap_cmim w=2.65u l=2.65u  ; about 0.2 of the gate at 0 V

* pull-down group b
xmp_nb0_en nb0 dng_b vddq vddq sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; as xmp_na0_en
xmp_nb0_code nb0 pd0 vddq vddq sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; as xmp_nb0_en
xmn_nb0_en nb0 dng_b nb0_stack vssq sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; as xmp_nb0_en
xmn_nb0_code nb0_stack pd0 vssq vssq sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; as xmp_nb0_en
xmp_gb0 gb0 nb0 vddq vddq sg13_lv_pmos w=0.26u l=0.32u ng=1 as=0.0884p ad=0.0884p ps=1.2u pd=1.2u  ; as xmp_ga0
xmn_gb0 gb0 nb0 vssq vssq sg13_lv_nmos w=0.26u l=0.28u ng=1 as=0.0884p ad=0.0884p ps=1.2u pd=1.2u  ; as xmp_ga0
xmp_nb1_en nb1 dng_b vddq vddq sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; as xmp_na1_en
xmp_nb1_code nb1 pd1 vddq vddq sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; as xmp_nb1_en
xmn_nb1_en nb1 dng_b nb1_stack vssq sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; as xmp_nb1_en
xmn_nb1_code nb1_stack pd1 vssq vssq sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; as xmp_nb1_en
xmp_gb1 gb1 nb1 vddq vddq sg13_lv_pmos w=0.3u l=0.32u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; as xmp_ga1
xmn_gb1 gb1 nb1 vssq vssq sg13_lv_nmos w=0.26u l=0.28u ng=1 as=0.0884p ad=0.0884p ps=1.2u pd=1.2u  ; as xmp_ga1
xmp_nb2_en nb2 dng_b vddq vddq sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; as xmp_na2_en
xmp_nb2_code nb2 pd2 vddq vddq sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; as xmp_nb2_en
xmn_nb2_en nb2 dng_b nb2_stack vssq sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; as xmp_nb2_en
xmn_nb2_code nb2_stack pd2 vssq vssq sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; as xmp_nb2_en
xmp_gb2 gb2 nb2 vddq vddq sg13_lv_pmos w=0.495u l=0.32u ng=1 as=0.1683p ad=0.1683p ps=1.67u pd=1.67u  ; as xmp_ga2
xmn_gb2 gb2 nb2 vssq vssq sg13_lv_nmos w=0.195u l=0.28u ng=1 as=0.0663p ad=0.0663p ps=1.07u pd=1.07u  ; as xmn_ga2
xmp_gb2_sr1 gb2 nb2 gb2_p1 vddq sg13_lv_pmos w=0.244u l=0.32u ng=1 as=0.083p ad=0.083p ps=1.168u pd=1.168u  ; as xmp_ga2_sr1
xmp_gb2_on1 gb2_p1 sr0b vddq vddq sg13_lv_pmos w=0.244u l=0.13u ng=1 as=0.083p ad=0.083p ps=1.168u pd=1.168u  ; as xmp_ga2_on1
xmn_gb2_sr1 gb2 nb2 gb2_n1 vssq sg13_lv_nmos w=0.15u l=0.28u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  ; as xmn_ga2_sr1
xmn_gb2_on1 gb2_n1 sr0 vssq vssq sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  ; as xmn_ga2_on1
xmp_gb2_sr2 gb2 nb2 gb2_p2 vddq sg13_lv_pmos w=0.556u l=0.32u ng=1 as=0.189p ad=0.189p ps=1.792u pd=1.792u  ; as xmp_ga2_sr2
xmp_gb2_on2 gb2_p2 sr1b vddq vddq sg13_lv_pmos w=0.556u l=0.13u ng=1 as=0.189p ad=0.189p ps=1.792u pd=1.792u  ; as xmp_ga2_on2
xmn_gb2_sr2 gb2 nb2 gb2_n2 vssq sg13_lv_nmos w=1.236u l=0.28u ng=1 as=0.4202p ad=0.4202p ps=3.152u pd=3.152u  ; as xmn_ga2_sr2
xmn_gb2_on2 gb2_n2 sr1 vssq vssq sg13_lv_nmos w=1.236u l=0.13u ng=1 as=0.4202p ad=0.4202p ps=3.152u pd=3.152u  ; as xmn_ga2_on2
xmp_nb3_en nb3 dng_b vddq vddq sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; as xmp_na3_en
xmp_nb3_code nb3 pd3 vddq vddq sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; as xmp_nb3_en
xmn_nb3_en nb3 dng_b nb3_stack vssq sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; as xmp_nb3_en
xmn_nb3_code nb3_stack pd3 vssq vssq sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; as xmp_nb3_en
xmp_gb3 gb3 nb3 vddq vddq sg13_lv_pmos w=0.99u l=0.32u ng=1 as=0.3366p ad=0.3366p ps=2.66u pd=2.66u  ; as xmp_ga3
xmn_gb3 gb3 nb3 vssq vssq sg13_lv_nmos w=0.195u l=0.28u ng=1 as=0.0663p ad=0.0663p ps=1.07u pd=1.07u  ; as xmn_ga3
xmp_gb3_sr1 gb3 nb3 gb3_p1 vddq sg13_lv_pmos w=0.488u l=0.32u ng=1 as=0.1659p ad=0.1659p ps=1.656u pd=1.656u  ; as xmp_ga3_sr1
xmp_gb3_on1 gb3_p1 sr0b vddq vddq sg13_lv_pmos w=0.488u l=0.13u ng=1 as=0.1659p ad=0.1659p ps=1.656u pd=1.656u  ; as xmp_ga3_on1
xmn_gb3_sr1 gb3 nb3 gb3_n1 vssq sg13_lv_nmos w=0.15u l=0.28u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  ; as xmn_ga3_sr1
xmn_gb3_on1 gb3_n1 sr0 vssq vssq sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  ; as xmn_ga3_on1
xmp_gb3_sr2 gb3 nb3 gb3_p2 vddq sg13_lv_pmos w=1.114u l=0.32u ng=1 as=0.3788p ad=0.3788p ps=2.908u pd=2.908u  ; as xmp_ga3_sr2
xmp_gb3_on2 gb3_p2 sr1b vddq vddq sg13_lv_pmos w=1.114u l=0.13u ng=1 as=0.3788p ad=0.3788p ps=2.908u pd=2.908u  ; as xmp_ga3_on2
xmn_gb3_sr2 gb3 nb3 gb3_n2 vssq sg13_lv_nmos w=1.236u l=0.28u ng=1 as=0.4202p ad=0.4202p ps=3.152u pd=3.152u  ; as xmn_ga3_sr2
xmn_gb3_on2 gb3_n2 sr1 vssq vssq sg13_lv_nmos w=1.236u l=0.13u ng=1 as=0.4202p ad=0.4202p ps=3.152u pd=3.152u  ; as xmn_ga3_on2
xmp_kb3 kb3 nb3 vddq vddq sg13_lv_pmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u  ; as xmp_ka3
xmn_kb3 kb3 nb3 vssq vssq sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  ; as xmn_ka3
xckick_b3 kb3 gb3 cap_cmim w=1.37u l=1.37u  ; as xckick_a3
xmp_nb4_en nb4 dng_b vddq vddq sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; as xmp_na4_en
xmp_nb4_code nb4 pd4 vddq vddq sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; as xmp_nb4_en
xmn_nb4_en nb4 dng_b nb4_stack vssq sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; as xmp_nb4_en
xmn_nb4_code nb4_stack pd4 vssq vssq sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; as xmp_nb4_en
xmp_gb4 gb4 nb4 vddq vddq sg13_lv_pmos w=1.98u l=0.32u ng=1 as=0.6732p ad=0.6732p ps=4.64u pd=4.64u  ; as xmp_ga4
xmn_gb4 gb4 nb4 vssq vssq sg13_lv_nmos w=0.227u l=0.28u ng=1 as=0.0772p ad=0.0772p ps=1.134u pd=1.134u  ; as xmn_ga4
xmp_gb4_sr1 gb4 nb4 gb4_p1 vddq sg13_lv_pmos w=0.975u l=0.32u ng=1 as=0.3315p ad=0.3315p ps=2.63u pd=2.63u  ; as xmp_ga4_sr1
xmp_gb4_on1 gb4_p1 sr0b vddq vddq sg13_lv_pmos w=0.975u l=0.13u ng=1 as=0.3315p ad=0.3315p ps=2.63u pd=2.63u  ; as xmp_ga4_on1
xmn_gb4_sr1 gb4 nb4 gb4_n1 vssq sg13_lv_nmos w=0.154u l=0.28u ng=1 as=0.0524p ad=0.0524p ps=0.988u pd=0.988u  ; as xmn_ga4_sr1
xmn_gb4_on1 gb4_n1 sr0 vssq vssq sg13_lv_nmos w=0.154u l=0.13u ng=1 as=0.0524p ad=0.0524p ps=0.988u pd=0.988u  ; as xmn_ga4_on1
xmp_gb4_sr2 gb4 nb4 gb4_p2 vddq sg13_lv_pmos w=2.228u l=0.32u ng=1 as=0.7575p ad=0.7575p ps=5.136u pd=5.136u  ; as xmp_ga4_sr2
xmp_gb4_on2 gb4_p2 sr1b vddq vddq sg13_lv_pmos w=2.228u l=0.13u ng=1 as=0.7575p ad=0.7575p ps=5.136u pd=5.136u  ; as xmp_ga4_on2
xmn_gb4_sr2 gb4 nb4 gb4_n2 vssq sg13_lv_nmos w=1.442u l=0.28u ng=1 as=0.4903p ad=0.4903p ps=3.564u pd=3.564u  ; as xmn_ga4_sr2
xmn_gb4_on2 gb4_n2 sr1 vssq vssq sg13_lv_nmos w=1.442u l=0.13u ng=1 as=0.4903p ad=0.4903p ps=3.564u pd=3.564u  ; as xmn_ga4_on2
xmp_kb4 kb4 nb4 vddq vddq sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u  ; as xmp_ka4
xmn_kb4 kb4 nb4 vssq vssq sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  ; as xmn_ka3
xckick_b4 kb4 gb4 cap_cmim w=1.93u l=1.93u  ; as xckick_a4
xmp_nb5_en nb5 dng_b vddq vddq sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; as xmp_na5_en
xmp_nb5_code nb5 pd5 vddq vddq sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; as xmp_nb5_en
xmn_nb5_en nb5 dng_b nb5_stack vssq sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; as xmp_nb5_en
xmn_nb5_code nb5_stack pd5 vssq vssq sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; as xmp_nb5_en
xmp_gb5 gb5 nb5 vddq vddq sg13_lv_pmos w=3.96u l=0.32u ng=1 as=1.3464p ad=1.3464p ps=8.6u pd=8.6u  ; as xmp_ga5
xmn_gb5 gb5 nb5 vssq vssq sg13_lv_nmos w=0.455u l=0.28u ng=1 as=0.1547p ad=0.1547p ps=1.59u pd=1.59u  ; as xmn_ga5
xmp_gb5_sr1 gb5 nb5 gb5_p1 vddq sg13_lv_pmos w=1.95u l=0.32u ng=1 as=0.663p ad=0.663p ps=4.58u pd=4.58u  ; as xmp_ga5_sr1
xmp_gb5_on1 gb5_p1 sr0b vddq vddq sg13_lv_pmos w=1.95u l=0.13u ng=1 as=0.663p ad=0.663p ps=4.58u pd=4.58u  ; as xmp_ga5_on1
xmn_gb5_sr1 gb5 nb5 gb5_n1 vssq sg13_lv_nmos w=0.308u l=0.28u ng=1 as=0.1047p ad=0.1047p ps=1.296u pd=1.296u  ; as xmn_ga5_sr1
xmn_gb5_on1 gb5_n1 sr0 vssq vssq sg13_lv_nmos w=0.308u l=0.13u ng=1 as=0.1047p ad=0.1047p ps=1.296u pd=1.296u  ; as xmn_ga5_on1
xmp_gb5_sr2 gb5 nb5 gb5_p2 vddq sg13_lv_pmos w=4.455u l=0.32u ng=1 as=1.5147p ad=1.5147p ps=9.59u pd=9.59u  ; as xmp_ga5_sr2
xmp_gb5_on2 gb5_p2 sr1b vddq vddq sg13_lv_pmos w=4.455u l=0.13u ng=1 as=1.5147p ad=1.5147p ps=9.59u pd=9.59u  ; as xmp_ga5_on2
xmn_gb5_sr2 gb5 nb5 gb5_n2 vssq sg13_lv_nmos w=2.884u l=0.28u ng=1 as=0.9806p ad=0.9806p ps=6.448u pd=6.448u  ; as xmn_ga5_sr2
xmn_gb5_on2 gb5_n2 sr1 vssq vssq sg13_lv_nmos w=2.884u l=0.13u ng=1 as=0.9806p ad=0.9806p ps=6.448u pd=6.448u  ; as xmn_ga5_on2
xmp_kb5 kb5 nb5 vddq vddq sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; as xmp_ka5
xmn_kb5 kb5 nb5 vssq vssq sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  ; as xmn_ka3
xckick_b5 kb5 gb5 cap_cmim w=2.65u l=2.65u  ; as xckick_a5

* pull-up gates
* Turn-off is strong, because a pull-up going off with the pad high carries no current and so needs no slew control.
xmp_u0_go gu0 up_go vddq vddq sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; nand2, scaled with the segment
xmp_u0_code gu0 pu0 vddq vddq sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; as xmp_u0_go
xmn_u0_go gu0 up_go u0_stack vssq sg13_lv_nmos w=0.312u l=0.13u ng=1 as=0.1061p ad=0.1061p ps=1.304u pd=1.304u  ; sets the pull-up turn-on rate
xmn_u0_code u0_stack pu0 vssq vssq sg13_lv_nmos w=0.312u l=0.13u ng=1 as=0.1061p ad=0.1061p ps=1.304u pd=1.304u  ; as xmn_u0_go
xmp_u1_go gu1 up_go vddq vddq sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; nand2, scaled with segment 1
xmp_u1_code gu1 pu1 vddq vddq sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; as xmp_u1_go
xmn_u1_go gu1 up_go u1_stack vssq sg13_lv_nmos w=0.625u l=0.13u ng=1 as=0.2125p ad=0.2125p ps=1.93u pd=1.93u  ; as xmn_u0_go, binary
xmn_u1_code u1_stack pu1 vssq vssq sg13_lv_nmos w=0.625u l=0.13u ng=1 as=0.2125p ad=0.2125p ps=1.93u pd=1.93u  ; as xmn_u1_go
xmp_u2_go gu2 up_go vddq vddq sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; nand2, scaled with segment 2
xmp_u2_code gu2 pu2 vddq vddq sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; as xmp_u2_go
xmn_u2_go gu2 up_go u2_stack vssq sg13_lv_nmos w=1.25u l=0.13u ng=1 as=0.425p ad=0.425p ps=3.18u pd=3.18u  ; as xmn_u0_go, binary
xmn_u2_code u2_stack pu2 vssq vssq sg13_lv_nmos w=1.25u l=0.13u ng=1 as=0.425p ad=0.425p ps=3.18u pd=3.18u  ; as xmn_u2_go
xmp_u3_go gu3 up_go vddq vddq sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; nand2, scaled with segment 3
xmp_u3_code gu3 pu3 vddq vddq sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; as xmp_u3_go
xmn_u3_go gu3 up_go u3_stack vssq sg13_lv_nmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u  ; as xmn_u0_go, binary
xmn_u3_code u3_stack pu3 vssq vssq sg13_lv_nmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u  ; as xmn_u3_go
xmp_u4_go gu4 up_go vddq vddq sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; nand2, scaled with segment 4
xmp_u4_code gu4 pu4 vddq vddq sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; as xmp_u4_go
xmn_u4_go gu4 up_go u4_stack vssq sg13_lv_nmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u  ; as xmn_u0_go, binary
xmn_u4_code u4_stack pu4 vssq vssq sg13_lv_nmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u  ; as xmn_u4_go
xmp_u5_go gu5 up_go vddq vddq sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; nand2, scaled with segment 5
xmp_u5_code gu5 pu5 vddq vddq sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; as xmp_u5_go
xmn_u5_go gu5 up_go u5_stack vssq sg13_lv_nmos w=10u l=0.13u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u  ; as xmn_u0_go, binary
xmn_u5_code u5_stack pu5 vssq vssq sg13_lv_nmos w=10u l=0.13u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u  ; as xmn_u5_go

* wire loads
cw_ga0 ga0 vssq 2f
cw_gb0 gb0 vssq 2f
cw_gu0 gu0 vssq 2f
cw_ga1 ga1 vssq 3f
cw_gb1 gb1 vssq 3f
cw_gu1 gu1 vssq 3f
cw_ga2 ga2 vssq 4f
cw_gb2 gb2 vssq 4f
cw_gu2 gu2 vssq 4f
cw_ga3 ga3 vssq 5f
cw_gb3 gb3 vssq 5f
cw_gu3 gu3 vssq 5f
cw_ga4 ga4 vssq 6f
cw_gb4 gb4 vssq 6f
cw_gu4 gu4 vssq 6f
cw_ga5 ga5 vssq 7f
cw_gb5 gb5 vssq 7f
cw_gu5 gu5 vssq 7f
cw_dna dna vssq 4f
cw_dngb dng_b vssq 4f
cw_upgo up_go vssq 4f
.ends predriver
