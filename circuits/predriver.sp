* Slew-controlled pre-driver
.subckt predriver din tx_en odt_en sr0 sr1 pu0 pu1 pu2 pu3 pu4 pu5 pd0 pd1 pd2 pd3 pd4 pd5 gu0 gu1 gu2 gu3 gu4 gu5 ga0 ga1 ga2 ga3 ga4 ga5 gb0 gb1 gb2 gb3 gb4 gb5 vddq vssq

* mode decode
xmp_dinb dinb din vddq vddq sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmn_dinb dinb din vssq vssq sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmp_txb txb tx_en vddq vddq sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmn_txb txb tx_en vssq vssq sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmp_up_tx upb_p tx_en vddq vddq sg13_lv_pmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u  ; and-or-invert, up = tx_en ? din : odt_en
xmp_up_din upb_p din vddq vddq sg13_lv_pmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
xmp_up_txb upb txb upb_p vddq sg13_lv_pmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
xmp_up_odt upb odt_en upb_p vddq sg13_lv_pmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
xmn_up_tx upb tx_en upb_n1 vssq sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmn_up_din upb_n1 din vssq vssq sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmn_up_txb upb txb upb_n2 vssq sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmn_up_odt upb_n2 odt_en vssq vssq sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmp_up up upb vddq vddq sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmn_up up upb vssq vssq sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmp_dnb_a dnb tx_en vddq vddq sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmp_dnb_b dnb dinb vddq vddq sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmn_dnb_a dnb tx_en dnb_stack vssq sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmn_dnb_b dnb_stack dinb vssq vssq sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* break-before-make
* The pull-down starts only once the pull-up control has fallen, and the pull-up waits for the
* replica of the late pull-down group to fall below about 0.6 V, close to the leg threshold, so the legs barely conduct together.
xmp_dngo_a dngo_p dnb vddq vddq sg13_lv_pmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u  ; nor of dnb and up_go
xmp_dngo_b dngo up_go dngo_p vddq sg13_lv_pmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
xmn_dngo_a dngo dnb vssq vssq sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmn_dngo_b dngo up_go vssq vssq sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmp_dna_b dna_b dngo vddq vddq sg13_lv_pmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
xmn_dna_b dna_b dngo vssq vssq sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmp_dna dna dna_b vddq vddq sg13_lv_pmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u  ; six nand inputs
xmn_dna dna dna_b vssq vssq sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* Group b turns on two gate delays after group a but turns off with it, which spreads the
* pull-down current step without slowing the rising edge.
xmp_late1 late1 dna_b vddq vddq sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmn_late1 late1 dna_b vssq vssq sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmp_late2 late2 late1 vddq vddq sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmn_late2 late2 late1 vssq vssq sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmp_dngb_a dngb_p dna_b vddq vddq sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u  ; nor, drives six nand inputs
xmp_dngb_b dng_b late2 dngb_p vddq sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xmn_dngb_a dng_b dna_b vssq vssq sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmn_dngb_b dng_b late2 vssq vssq sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmp_upgo_a upgo_b up vddq vddq sg13_lv_pmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
xmp_upgo_b upgo_b pd_off vddq vddq sg13_lv_pmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
xmn_upgo_a upgo_b up upgo_stack vssq sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
xmn_upgo_b upgo_stack pd_off vssq vssq sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
xmp_upgo up_go upgo_b vddq vddq sg13_lv_pmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u  ; six pull-up nand inputs
xmn_upgo up_go upgo_b vssq vssq sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u

* replica of group b, segment 3
xmp_rep_in rep_b dng_b vddq vddq sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; turns the replica off a little ahead of gb3
xmn_rep_in rep_b dng_b vssq vssq sg13_lv_nmos w=0.5u l=0.26u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; as the nand stack
xmp_rep rep_gate rep_b vddq vddq sg13_lv_pmos w=0.75u l=0.25u ng=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u  ; same driver and load as gb3
xmn_rep rep_gate rep_b vssq vssq sg13_lv_nmos w=0.15u l=0.25u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmp_rep_sr1 rep_gate rep_b rep_p1 vddq sg13_lv_pmos w=0.375u l=0.25u ng=1 as=0.1275p ad=0.1275p ps=1.43u pd=1.43u
xmp_rep_on1 rep_p1 sr0b vddq vddq sg13_lv_pmos w=0.375u l=0.13u ng=1 as=0.1275p ad=0.1275p ps=1.43u pd=1.43u
xmn_rep_sr1 rep_gate rep_b rep_n1 vssq sg13_lv_nmos w=0.15u l=0.25u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmn_rep_on1 rep_n1 sr0 vssq vssq sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmp_rep_sr2 rep_gate rep_b rep_p2 vddq sg13_lv_pmos w=1.125u l=0.25u ng=1 as=0.3825p ad=0.3825p ps=2.93u pd=2.93u
xmp_rep_on2 rep_p2 sr1b vddq vddq sg13_lv_pmos w=1.125u l=0.13u ng=1 as=0.3825p ad=0.3825p ps=2.93u pd=2.93u
xmn_rep_sr2 rep_gate rep_b rep_n2 vssq sg13_lv_nmos w=1.2u l=0.25u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
xmn_rep_on2 rep_n2 sr1 vssq vssq sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
xmc_rep vssq rep_gate vssq vssq sg13_lv_nmos w=7.2u l=0.13u ng=24 as=1.458p ad=1.368p ps=17.52u pd=16.32u  ; gate of three segment-3 sets
xmp_sense pd_off rep_gate vddq vddq sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; strong, trips near 0.6 V
xmn_sense pd_off rep_gate vssq vssq sg13_lv_nmos w=0.3u l=0.13u ng=2 as=0.102p ad=0.057p ps=1.96u pd=1.06u

* slew code
xmp_sr0b sr0b sr0 vddq vddq sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmn_sr0b sr0b sr0 vssq vssq sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmp_sr1b sr1b sr1 vddq vddq sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmn_sr1b sr1b sr1 vssq vssq sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* pull-down group a
xmp_na0_a na0 dna vddq vddq sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmp_na0_b na0 pd0 vddq vddq sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmn_na0_a na0 dna na0_stack vssq sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmn_na0_b na0_stack pd0 vssq vssq sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmp_ga0 ga0 na0 vddq vddq sg13_lv_pmos w=0.15u l=0.25u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmn_ga0 ga0 na0 vssq vssq sg13_lv_nmos w=0.15u l=0.25u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmp_ga0_sr1 ga0 na0 ga0_p1 vddq sg13_lv_pmos w=0.15u l=0.25u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmp_ga0_on1 ga0_p1 sr0b vddq vddq sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmn_ga0_sr1 ga0 na0 ga0_n1 vssq sg13_lv_nmos w=0.15u l=0.25u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmn_ga0_on1 ga0_n1 sr0 vssq vssq sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmp_ga0_sr2 ga0 na0 ga0_p2 vddq sg13_lv_pmos w=0.225u l=0.25u ng=1 as=0.0765p ad=0.0765p ps=1.13u pd=1.13u
xmp_ga0_on2 ga0_p2 sr1b vddq vddq sg13_lv_pmos w=0.225u l=0.13u ng=1 as=0.0765p ad=0.0765p ps=1.13u pd=1.13u
xmn_ga0_sr2 ga0 na0 ga0_n2 vssq sg13_lv_nmos w=1.2u l=0.25u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
xmn_ga0_on2 ga0_n2 sr1 vssq vssq sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
xmp_na1_a na1 dna vddq vddq sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmp_na1_b na1 pd1 vddq vddq sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmn_na1_a na1 dna na1_stack vssq sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmn_na1_b na1_stack pd1 vssq vssq sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmp_ga1 ga1 na1 vddq vddq sg13_lv_pmos w=0.188u l=0.25u ng=1 as=0.0639p ad=0.0639p ps=1.056u pd=1.056u
xmn_ga1 ga1 na1 vssq vssq sg13_lv_nmos w=0.15u l=0.25u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmp_ga1_sr1 ga1 na1 ga1_p1 vddq sg13_lv_pmos w=0.15u l=0.25u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmp_ga1_on1 ga1_p1 sr0b vddq vddq sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmn_ga1_sr1 ga1 na1 ga1_n1 vssq sg13_lv_nmos w=0.15u l=0.25u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmn_ga1_on1 ga1_n1 sr0 vssq vssq sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmp_ga1_sr2 ga1 na1 ga1_p2 vddq sg13_lv_pmos w=0.282u l=0.25u ng=1 as=0.0959p ad=0.0959p ps=1.244u pd=1.244u
xmp_ga1_on2 ga1_p2 sr1b vddq vddq sg13_lv_pmos w=0.282u l=0.13u ng=1 as=0.0959p ad=0.0959p ps=1.244u pd=1.244u
xmn_ga1_sr2 ga1 na1 ga1_n2 vssq sg13_lv_nmos w=1.2u l=0.25u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
xmn_ga1_on2 ga1_n2 sr1 vssq vssq sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
xmp_na2_a na2 dna vddq vddq sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmp_na2_b na2 pd2 vddq vddq sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmn_na2_a na2 dna na2_stack vssq sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmn_na2_b na2_stack pd2 vssq vssq sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmp_ga2 ga2 na2 vddq vddq sg13_lv_pmos w=0.375u l=0.25u ng=1 as=0.1275p ad=0.1275p ps=1.43u pd=1.43u
xmn_ga2 ga2 na2 vssq vssq sg13_lv_nmos w=0.15u l=0.25u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmp_ga2_sr1 ga2 na2 ga2_p1 vddq sg13_lv_pmos w=0.188u l=0.25u ng=1 as=0.0639p ad=0.0639p ps=1.056u pd=1.056u
xmp_ga2_on1 ga2_p1 sr0b vddq vddq sg13_lv_pmos w=0.188u l=0.13u ng=1 as=0.0639p ad=0.0639p ps=1.056u pd=1.056u
xmn_ga2_sr1 ga2 na2 ga2_n1 vssq sg13_lv_nmos w=0.15u l=0.25u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmn_ga2_on1 ga2_n1 sr0 vssq vssq sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmp_ga2_sr2 ga2 na2 ga2_p2 vddq sg13_lv_pmos w=0.562u l=0.25u ng=1 as=0.1911p ad=0.1911p ps=1.804u pd=1.804u
xmp_ga2_on2 ga2_p2 sr1b vddq vddq sg13_lv_pmos w=0.562u l=0.13u ng=1 as=0.1911p ad=0.1911p ps=1.804u pd=1.804u
xmn_ga2_sr2 ga2 na2 ga2_n2 vssq sg13_lv_nmos w=1.2u l=0.25u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
xmn_ga2_on2 ga2_n2 sr1 vssq vssq sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
xmp_na3_a na3 dna vddq vddq sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmp_na3_b na3 pd3 vddq vddq sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmn_na3_a na3 dna na3_stack vssq sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmn_na3_b na3_stack pd3 vssq vssq sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmp_ga3 ga3 na3 vddq vddq sg13_lv_pmos w=0.75u l=0.25u ng=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
xmn_ga3 ga3 na3 vssq vssq sg13_lv_nmos w=0.15u l=0.25u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmp_ga3_sr1 ga3 na3 ga3_p1 vddq sg13_lv_pmos w=0.375u l=0.25u ng=1 as=0.1275p ad=0.1275p ps=1.43u pd=1.43u
xmp_ga3_on1 ga3_p1 sr0b vddq vddq sg13_lv_pmos w=0.375u l=0.13u ng=1 as=0.1275p ad=0.1275p ps=1.43u pd=1.43u
xmn_ga3_sr1 ga3 na3 ga3_n1 vssq sg13_lv_nmos w=0.15u l=0.25u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmn_ga3_on1 ga3_n1 sr0 vssq vssq sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmp_ga3_sr2 ga3 na3 ga3_p2 vddq sg13_lv_pmos w=1.125u l=0.25u ng=1 as=0.3825p ad=0.3825p ps=2.93u pd=2.93u
xmp_ga3_on2 ga3_p2 sr1b vddq vddq sg13_lv_pmos w=1.125u l=0.13u ng=1 as=0.3825p ad=0.3825p ps=2.93u pd=2.93u
xmn_ga3_sr2 ga3 na3 ga3_n2 vssq sg13_lv_nmos w=1.2u l=0.25u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
xmn_ga3_on2 ga3_n2 sr1 vssq vssq sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
xmp_na4_a na4 dna vddq vddq sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmp_na4_b na4 pd4 vddq vddq sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmn_na4_a na4 dna na4_stack vssq sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmn_na4_b na4_stack pd4 vssq vssq sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmp_ga4 ga4 na4 vddq vddq sg13_lv_pmos w=1.5u l=0.25u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xmn_ga4 ga4 na4 vssq vssq sg13_lv_nmos w=0.175u l=0.25u ng=1 as=0.0595p ad=0.0595p ps=1.03u pd=1.03u
xmp_ga4_sr1 ga4 na4 ga4_p1 vddq sg13_lv_pmos w=0.75u l=0.25u ng=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
xmp_ga4_on1 ga4_p1 sr0b vddq vddq sg13_lv_pmos w=0.75u l=0.13u ng=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
xmn_ga4_sr1 ga4 na4 ga4_n1 vssq sg13_lv_nmos w=0.175u l=0.25u ng=1 as=0.0595p ad=0.0595p ps=1.03u pd=1.03u
xmn_ga4_on1 ga4_n1 sr0 vssq vssq sg13_lv_nmos w=0.175u l=0.13u ng=1 as=0.0595p ad=0.0595p ps=1.03u pd=1.03u
xmp_ga4_sr2 ga4 na4 ga4_p2 vddq sg13_lv_pmos w=2.25u l=0.25u ng=1 as=0.765p ad=0.765p ps=5.18u pd=5.18u
xmp_ga4_on2 ga4_p2 sr1b vddq vddq sg13_lv_pmos w=2.25u l=0.13u ng=1 as=0.765p ad=0.765p ps=5.18u pd=5.18u
xmn_ga4_sr2 ga4 na4 ga4_n2 vssq sg13_lv_nmos w=1.4u l=0.25u ng=1 as=0.476p ad=0.476p ps=3.48u pd=3.48u
xmn_ga4_on2 ga4_n2 sr1 vssq vssq sg13_lv_nmos w=1.4u l=0.13u ng=1 as=0.476p ad=0.476p ps=3.48u pd=3.48u
xmp_na5_a na5 dna vddq vddq sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmp_na5_b na5 pd5 vddq vddq sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmn_na5_a na5 dna na5_stack vssq sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmn_na5_b na5_stack pd5 vssq vssq sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmp_ga5 ga5 na5 vddq vddq sg13_lv_pmos w=3u l=0.25u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u  ; weight 32
xmn_ga5 ga5 na5 vssq vssq sg13_lv_nmos w=0.35u l=0.25u ng=1 as=0.119p ad=0.119p ps=1.38u pd=1.38u
xmp_ga5_sr1 ga5 na5 ga5_p1 vddq sg13_lv_pmos w=1.5u l=0.25u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xmp_ga5_on1 ga5_p1 sr0b vddq vddq sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xmn_ga5_sr1 ga5 na5 ga5_n1 vssq sg13_lv_nmos w=0.35u l=0.25u ng=1 as=0.119p ad=0.119p ps=1.38u pd=1.38u
xmn_ga5_on1 ga5_n1 sr0 vssq vssq sg13_lv_nmos w=0.35u l=0.13u ng=1 as=0.119p ad=0.119p ps=1.38u pd=1.38u
xmp_ga5_sr2 ga5 na5 ga5_p2 vddq sg13_lv_pmos w=4.5u l=0.25u ng=1 as=1.53p ad=1.53p ps=9.68u pd=9.68u
xmp_ga5_on2 ga5_p2 sr1b vddq vddq sg13_lv_pmos w=4.5u l=0.13u ng=1 as=1.53p ad=1.53p ps=9.68u pd=9.68u
xmn_ga5_sr2 ga5 na5 ga5_n2 vssq sg13_lv_nmos w=2.8u l=0.25u ng=1 as=0.952p ad=0.952p ps=6.28u pd=6.28u
xmn_ga5_on2 ga5_n2 sr1 vssq vssq sg13_lv_nmos w=2.8u l=0.13u ng=1 as=0.952p ad=0.952p ps=6.28u pd=6.28u

* pull-down group b
xmp_nb0_a nb0 dng_b vddq vddq sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmp_nb0_b nb0 pd0 vddq vddq sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmn_nb0_a nb0 dng_b nb0_stack vssq sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmn_nb0_b nb0_stack pd0 vssq vssq sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmp_gb0 gb0 nb0 vddq vddq sg13_lv_pmos w=0.15u l=0.25u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmn_gb0 gb0 nb0 vssq vssq sg13_lv_nmos w=0.15u l=0.25u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmp_gb0_sr1 gb0 nb0 gb0_p1 vddq sg13_lv_pmos w=0.15u l=0.25u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmp_gb0_on1 gb0_p1 sr0b vddq vddq sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmn_gb0_sr1 gb0 nb0 gb0_n1 vssq sg13_lv_nmos w=0.15u l=0.25u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmn_gb0_on1 gb0_n1 sr0 vssq vssq sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmp_gb0_sr2 gb0 nb0 gb0_p2 vddq sg13_lv_pmos w=0.225u l=0.25u ng=1 as=0.0765p ad=0.0765p ps=1.13u pd=1.13u
xmp_gb0_on2 gb0_p2 sr1b vddq vddq sg13_lv_pmos w=0.225u l=0.13u ng=1 as=0.0765p ad=0.0765p ps=1.13u pd=1.13u
xmn_gb0_sr2 gb0 nb0 gb0_n2 vssq sg13_lv_nmos w=1.2u l=0.25u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
xmn_gb0_on2 gb0_n2 sr1 vssq vssq sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
xmp_nb1_a nb1 dng_b vddq vddq sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmp_nb1_b nb1 pd1 vddq vddq sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmn_nb1_a nb1 dng_b nb1_stack vssq sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmn_nb1_b nb1_stack pd1 vssq vssq sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmp_gb1 gb1 nb1 vddq vddq sg13_lv_pmos w=0.188u l=0.25u ng=1 as=0.0639p ad=0.0639p ps=1.056u pd=1.056u
xmn_gb1 gb1 nb1 vssq vssq sg13_lv_nmos w=0.15u l=0.25u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmp_gb1_sr1 gb1 nb1 gb1_p1 vddq sg13_lv_pmos w=0.15u l=0.25u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmp_gb1_on1 gb1_p1 sr0b vddq vddq sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmn_gb1_sr1 gb1 nb1 gb1_n1 vssq sg13_lv_nmos w=0.15u l=0.25u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmn_gb1_on1 gb1_n1 sr0 vssq vssq sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmp_gb1_sr2 gb1 nb1 gb1_p2 vddq sg13_lv_pmos w=0.282u l=0.25u ng=1 as=0.0959p ad=0.0959p ps=1.244u pd=1.244u
xmp_gb1_on2 gb1_p2 sr1b vddq vddq sg13_lv_pmos w=0.282u l=0.13u ng=1 as=0.0959p ad=0.0959p ps=1.244u pd=1.244u
xmn_gb1_sr2 gb1 nb1 gb1_n2 vssq sg13_lv_nmos w=1.2u l=0.25u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
xmn_gb1_on2 gb1_n2 sr1 vssq vssq sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
xmp_nb2_a nb2 dng_b vddq vddq sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmp_nb2_b nb2 pd2 vddq vddq sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmn_nb2_a nb2 dng_b nb2_stack vssq sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmn_nb2_b nb2_stack pd2 vssq vssq sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmp_gb2 gb2 nb2 vddq vddq sg13_lv_pmos w=0.375u l=0.25u ng=1 as=0.1275p ad=0.1275p ps=1.43u pd=1.43u
xmn_gb2 gb2 nb2 vssq vssq sg13_lv_nmos w=0.15u l=0.25u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmp_gb2_sr1 gb2 nb2 gb2_p1 vddq sg13_lv_pmos w=0.188u l=0.25u ng=1 as=0.0639p ad=0.0639p ps=1.056u pd=1.056u
xmp_gb2_on1 gb2_p1 sr0b vddq vddq sg13_lv_pmos w=0.188u l=0.13u ng=1 as=0.0639p ad=0.0639p ps=1.056u pd=1.056u
xmn_gb2_sr1 gb2 nb2 gb2_n1 vssq sg13_lv_nmos w=0.15u l=0.25u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmn_gb2_on1 gb2_n1 sr0 vssq vssq sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmp_gb2_sr2 gb2 nb2 gb2_p2 vddq sg13_lv_pmos w=0.562u l=0.25u ng=1 as=0.1911p ad=0.1911p ps=1.804u pd=1.804u
xmp_gb2_on2 gb2_p2 sr1b vddq vddq sg13_lv_pmos w=0.562u l=0.13u ng=1 as=0.1911p ad=0.1911p ps=1.804u pd=1.804u
xmn_gb2_sr2 gb2 nb2 gb2_n2 vssq sg13_lv_nmos w=1.2u l=0.25u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
xmn_gb2_on2 gb2_n2 sr1 vssq vssq sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
xmp_nb3_a nb3 dng_b vddq vddq sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmp_nb3_b nb3 pd3 vddq vddq sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmn_nb3_a nb3 dng_b nb3_stack vssq sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmn_nb3_b nb3_stack pd3 vssq vssq sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmp_gb3 gb3 nb3 vddq vddq sg13_lv_pmos w=0.75u l=0.25u ng=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
xmn_gb3 gb3 nb3 vssq vssq sg13_lv_nmos w=0.15u l=0.25u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmp_gb3_sr1 gb3 nb3 gb3_p1 vddq sg13_lv_pmos w=0.375u l=0.25u ng=1 as=0.1275p ad=0.1275p ps=1.43u pd=1.43u
xmp_gb3_on1 gb3_p1 sr0b vddq vddq sg13_lv_pmos w=0.375u l=0.13u ng=1 as=0.1275p ad=0.1275p ps=1.43u pd=1.43u
xmn_gb3_sr1 gb3 nb3 gb3_n1 vssq sg13_lv_nmos w=0.15u l=0.25u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmn_gb3_on1 gb3_n1 sr0 vssq vssq sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmp_gb3_sr2 gb3 nb3 gb3_p2 vddq sg13_lv_pmos w=1.125u l=0.25u ng=1 as=0.3825p ad=0.3825p ps=2.93u pd=2.93u
xmp_gb3_on2 gb3_p2 sr1b vddq vddq sg13_lv_pmos w=1.125u l=0.13u ng=1 as=0.3825p ad=0.3825p ps=2.93u pd=2.93u
xmn_gb3_sr2 gb3 nb3 gb3_n2 vssq sg13_lv_nmos w=1.2u l=0.25u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
xmn_gb3_on2 gb3_n2 sr1 vssq vssq sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
xmp_nb4_a nb4 dng_b vddq vddq sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmp_nb4_b nb4 pd4 vddq vddq sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmn_nb4_a nb4 dng_b nb4_stack vssq sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmn_nb4_b nb4_stack pd4 vssq vssq sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmp_gb4 gb4 nb4 vddq vddq sg13_lv_pmos w=1.5u l=0.25u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xmn_gb4 gb4 nb4 vssq vssq sg13_lv_nmos w=0.175u l=0.25u ng=1 as=0.0595p ad=0.0595p ps=1.03u pd=1.03u
xmp_gb4_sr1 gb4 nb4 gb4_p1 vddq sg13_lv_pmos w=0.75u l=0.25u ng=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
xmp_gb4_on1 gb4_p1 sr0b vddq vddq sg13_lv_pmos w=0.75u l=0.13u ng=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
xmn_gb4_sr1 gb4 nb4 gb4_n1 vssq sg13_lv_nmos w=0.175u l=0.25u ng=1 as=0.0595p ad=0.0595p ps=1.03u pd=1.03u
xmn_gb4_on1 gb4_n1 sr0 vssq vssq sg13_lv_nmos w=0.175u l=0.13u ng=1 as=0.0595p ad=0.0595p ps=1.03u pd=1.03u
xmp_gb4_sr2 gb4 nb4 gb4_p2 vddq sg13_lv_pmos w=2.25u l=0.25u ng=1 as=0.765p ad=0.765p ps=5.18u pd=5.18u
xmp_gb4_on2 gb4_p2 sr1b vddq vddq sg13_lv_pmos w=2.25u l=0.13u ng=1 as=0.765p ad=0.765p ps=5.18u pd=5.18u
xmn_gb4_sr2 gb4 nb4 gb4_n2 vssq sg13_lv_nmos w=1.4u l=0.25u ng=1 as=0.476p ad=0.476p ps=3.48u pd=3.48u
xmn_gb4_on2 gb4_n2 sr1 vssq vssq sg13_lv_nmos w=1.4u l=0.13u ng=1 as=0.476p ad=0.476p ps=3.48u pd=3.48u
xmp_nb5_a nb5 dng_b vddq vddq sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmp_nb5_b nb5 pd5 vddq vddq sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmn_nb5_a nb5 dng_b nb5_stack vssq sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmn_nb5_b nb5_stack pd5 vssq vssq sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmp_gb5 gb5 nb5 vddq vddq sg13_lv_pmos w=3u l=0.25u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u  ; weight 32
xmn_gb5 gb5 nb5 vssq vssq sg13_lv_nmos w=0.35u l=0.25u ng=1 as=0.119p ad=0.119p ps=1.38u pd=1.38u
xmp_gb5_sr1 gb5 nb5 gb5_p1 vddq sg13_lv_pmos w=1.5u l=0.25u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xmp_gb5_on1 gb5_p1 sr0b vddq vddq sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xmn_gb5_sr1 gb5 nb5 gb5_n1 vssq sg13_lv_nmos w=0.35u l=0.25u ng=1 as=0.119p ad=0.119p ps=1.38u pd=1.38u
xmn_gb5_on1 gb5_n1 sr0 vssq vssq sg13_lv_nmos w=0.35u l=0.13u ng=1 as=0.119p ad=0.119p ps=1.38u pd=1.38u
xmp_gb5_sr2 gb5 nb5 gb5_p2 vddq sg13_lv_pmos w=4.5u l=0.25u ng=1 as=1.53p ad=1.53p ps=9.68u pd=9.68u
xmp_gb5_on2 gb5_p2 sr1b vddq vddq sg13_lv_pmos w=4.5u l=0.13u ng=1 as=1.53p ad=1.53p ps=9.68u pd=9.68u
xmn_gb5_sr2 gb5 nb5 gb5_n2 vssq sg13_lv_nmos w=2.8u l=0.25u ng=1 as=0.952p ad=0.952p ps=6.28u pd=6.28u
xmn_gb5_on2 gb5_n2 sr1 vssq vssq sg13_lv_nmos w=2.8u l=0.13u ng=1 as=0.952p ad=0.952p ps=6.28u pd=6.28u

* pull-up gates
* Turn-off is strong, because a pull-up going off with the pad high carries no current and so needs no slew control.
xmp_u0_a gu0 up_go vddq vddq sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmp_u0_b gu0 pu0 vddq vddq sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmn_u0_a gu0 up_go u0_stack vssq sg13_lv_nmos w=0.312u l=0.13u ng=1 as=0.1061p ad=0.1061p ps=1.304u pd=1.304u
xmn_u0_b u0_stack pu0 vssq vssq sg13_lv_nmos w=0.312u l=0.13u ng=1 as=0.1061p ad=0.1061p ps=1.304u pd=1.304u
xmp_u1_a gu1 up_go vddq vddq sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmp_u1_b gu1 pu1 vddq vddq sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmn_u1_a gu1 up_go u1_stack vssq sg13_lv_nmos w=0.625u l=0.13u ng=1 as=0.2125p ad=0.2125p ps=1.93u pd=1.93u
xmn_u1_b u1_stack pu1 vssq vssq sg13_lv_nmos w=0.625u l=0.13u ng=1 as=0.2125p ad=0.2125p ps=1.93u pd=1.93u
xmp_u2_a gu2 up_go vddq vddq sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmp_u2_b gu2 pu2 vddq vddq sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmn_u2_a gu2 up_go u2_stack vssq sg13_lv_nmos w=1.25u l=0.13u ng=1 as=0.425p ad=0.425p ps=3.18u pd=3.18u
xmn_u2_b u2_stack pu2 vssq vssq sg13_lv_nmos w=1.25u l=0.13u ng=1 as=0.425p ad=0.425p ps=3.18u pd=3.18u
xmp_u3_a gu3 up_go vddq vddq sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmp_u3_b gu3 pu3 vddq vddq sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmn_u3_a gu3 up_go u3_stack vssq sg13_lv_nmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
xmn_u3_b u3_stack pu3 vssq vssq sg13_lv_nmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
xmp_u4_a gu4 up_go vddq vddq sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmp_u4_b gu4 pu4 vddq vddq sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmn_u4_a gu4 up_go u4_stack vssq sg13_lv_nmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xmn_u4_b u4_stack pu4 vssq vssq sg13_lv_nmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xmp_u5_a gu5 up_go vddq vddq sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmp_u5_b gu5 pu5 vddq vddq sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmn_u5_a gu5 up_go u5_stack vssq sg13_lv_nmos w=10u l=0.13u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xmn_u5_b u5_stack pu5 vssq vssq sg13_lv_nmos w=10u l=0.13u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u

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
