* Reset synchroniser
.subckt rst_sync d ck ckb q vdd vss

* two flops on the rising edge of ck
* The first flop can be left undecided by an input that moves at its edge, and
* has a whole period of ck to resolve before the second flop takes it.
xfirst d first ck ckb vdd vss rst_sync_flop
xsecond first q ck ckb vdd vss rst_sync_flop

* wire loads
cw_first first vss 1f
cw_q q vss 3f
.ends rst_sync

* Static flop, rising edge of ck
.subckt rst_sync_flop d q ck ckb vdd vss

* master, open while ck is low
xmmaster_data_p master_up d vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u  ; stacked pair, twice the NMOS
xmmaster_clock_p master_b ck master_up vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u  ; clock next to the stored node
xmmaster_clock_n master_b ckb master_down vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; clock next to the stored node
xmmaster_data_n master_down d vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; stacked pair
xmmaster_p master master_b vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u  ; regenerates with the feedback below
xmmaster_n master master_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; half the PMOS

* master feedback, closed while ck is high
xmhold_data_p hold_up master vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u  ; as strong as the input, so a mid-level node resolves fast
xmhold_clock_p master_b ckb hold_up vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u  ; off while the input is on
xmhold_clock_n master_b ck hold_down vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; off while the input is on
xmhold_data_n hold_down master vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; as strong as the input

* slave, open while ck is high
xmslave_data_p slave_up master_b vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u  ; stacked pair, twice the NMOS
xmslave_clock_p slave ckb slave_up vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u  ; clock next to the stored node
xmslave_clock_n slave ck slave_down vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; clock next to the stored node
xmslave_data_n slave_down master_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; stacked pair
xmslave_b_p slave_b slave vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u  ; feedback and output stage
xmslave_b_n slave_b slave vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; half the PMOS

* slave feedback, closed while ck is low
xmkeep_data_p keep_up slave_b vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u  ; as the slave input
xmkeep_clock_p slave ck keep_up vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u  ; off while the input is on
xmkeep_clock_n slave ckb keep_down vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; off while the input is on
xmkeep_data_n keep_down slave_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; as the slave input

* output
xmq_p q slave_b vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u  ; the next flop, the reset line driver, or three reset inputs and their wire
xmq_n q slave_b vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u  ; half the PMOS

* wire loads
cw_master_b master_b vss 0.5f
cw_master master vss 0.5f
cw_slave slave vss 0.5f
cw_slave_b slave_b vss 0.5f
.ends rst_sync_flop
