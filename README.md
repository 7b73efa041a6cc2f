# Hazpod

Hazpod is one DQ pin of a GDDR-style memory-controller PHY in IHP SG13G2 1.2 V CMOS. It sends and receives one single-ended bit at 2 Gb/s NRZ over a pseudo-open-drain (POD) link to a DRAM, and its read clock is trained against the data by a 6-bit delay line. The receiver is a half-rate speculative one-tap DFE built from four tail-less master-slave CML slicers, each behind its own complementary-input preamp and threshold DAC. The transmitter is a CMOS 8:1 serialiser driving a segmented POD driver of rppd legs, 40 ohm down and 60 ohm up, calibrated against a ZQ reference. Its pre-driver sets the pad's edge rate by switching the legs one after another in fast steps, each leg on for exactly one bit, so an isolated bit keeps its width at the pad.

Every block is a hand-written ngspice subcircuit on the kit's thin-oxide devices, resistors and MIM capacitors, with junction areas and estimated wire loads. Nodes inside one gate's series stack are shared diffusion and carry their junction areas alone, and the wiring of the pad and supply nodes is part of the pad and supply models. The channel, package and DRAM end are the project's own bench models. One SystemVerilog block per channel of 18 pins calibrates the drivers against the ZQ reference and trains each pin's read delay, thresholds and bit slip on the link model.

```
 word_clk 125 MHz --> channel logic (rtl/, 18 pins): regs, training, PRBS, DBI-DC, gears --> codes of every pin
                        ^ tx_data[7:0], rx_data[7:0] at phy_clk, div_rst      zq_cmp ^ | pu/pd codes, zq_sel
 ck_p/ck_n 1 GHz --> clk_rx --+--> clk_div /2 --> clk_div /2 --> phy_clk (250 MHz)
                              +--> serialiser 8:1 --> predriver --> 4 x leg_pu, 6 x leg_pd --+
                              +--> delay_line (6 b) --> clk_buf --> rck, rckb              |
                                                                                     DQ pad, pad_esd
 vref_dac (4 x 7 b) --> preamp x 4 --> slicer x 4 --> cml2cmos x 4 --> dfe_mux --> deser 2:8 <--+
 iref 50 uA --> bias --> preamps, delay line, zq_comp          ZQ pad --> zq_cal (legs, zq_comp)
```

## Results

The datasheet, `doc/datasheet.md`, gives the pin's ports, modes, supplies and every row with its figure for users of the IP.

The figures below come from the sign-off run of a clean-clone CI run of 2026-12-23 (`signoff run signoff/hazpod.toml`), unless a table names another run. The slicer is simulated from its extracted layout in every bench and in the lane, and every other block from its schematic with estimated wire loads. "Transistors" means an ngspice run of the kit's devices, and "model" the project's link model, built from the block simulations of the same run at the same corner. The read lane compares 153 or 154 bits and the write lane 141, which proves no low error rate, and ngspice's devices are silent in transient.

| Row of the specification | Limit | tt | ss | ff | Source |
|---|---|---|---|---|---|
| Read PRBS7 errors, 2 Gb/s through pads and channel | 0 | 0 | 0 | 0 | transistors, lane |
| Read bits compared after the preamble | at least 127 | 154 | 153 | 154 | transistors, lane |
| Write PRBS7 errors at the DRAM end, receiver on the pad | 0 | 0 | 0 | 0 | transistors, lane |
| Write bits compared | at least 127 | 141 | 141 | 141 | transistors, lane |
| Read eye at the preamp outputs, halves above and below 0 V (mV) | reported | 309, 351 | 284, 334 | 334, 387 | transistors, lane |
| Read eye width at 0 V, shared by the four paths (ps) | reported | 374 | 369 | 375 | transistors, lane |
| Model against transistors, eye height, the worse half (%) | at most 20 | 13.5 | 9.8 | 12.3 | model, lane |
| Model against transistors, eye width (%) | at most 20 | 8.6 | 10.1 | 8.1 | model, lane |
| AMI library against transistors, eye height, the worse half (%) | at most 20 | 13.5 | 9.8 | 12.3 | AMI library on the model's pad, lane |
| AMI library against transistors, eye width (%) | at most 20 | 8.6 | 10.1 | 8.1 | AMI library on the model's pad, lane |
| IBIS tables against a fresh run of the driver (% of full scale) | at most 2 | 0.0007 | 0.0007 | 0.0009 | transistors, ibis bench |
| Model read errors after training by the logic, with the stated noise and jitter | 0 | 0 | 0 | 0 | model, model bench |
| Model bits compared | at least 100,000 | 131,056 | 131,056 | 131,056 | model, model bench |
| Model timing margin at a bit error ratio of 1e-12 (UI) | at least 0.25 (stretch) | 0.556 | 0.488 | 0.597 | model estimate, model bench |
| Delay code trained by the logic on the model, and best on transistors at the slicer's instant | | 23, 21 | 38, 35 | 49, 46 | logic on the model, and transistors, lane |
| Thresholds trained by the logic (even high, even low, odd high, odd low) | | 77, 57, 77, 57 | 77, 57, 77, 57 | 77, 58, 76, 58 | logic on the model, lane |
| `pu_code`, `pd_code`, `sr_code` found by the logic | | 37, 34, 1 | 57, 56, 2 | 24, 25, 0 | logic on the ZQ tables, lane and zq bench |
| Read words retimed wrongly, whole delay range and every reset phase | 0 | 0 | 0 | 0 | transistors, rxdig bench |
| Receiver and read clock energy, termination included (pJ/bit) | reported | 11.1 | 9.7 | 13.3 | transistors, lane |
| Serialiser, pre-driver and driver energy, far-end termination included (pJ/bit) | reported | 4.4 | 4.2 | 4.9 | transistors, lane |
| Slicer, 20 mV to 90% of its held output after a large input (ps) | at most 450 | 208 | 255 | 190 | extracted slicer, slicer bench |
| Slicer layout area (um2) and extracted wiring capacitance (fF) | reported | 405.8, 38.5 | | | layout, slicer configuration |
| Peak-fT density, data-pair density (mA/um) | reported | 0.34, 0.24 | 0.26, 0.15 | 0.40, 0.36 | transistors, slicer bench |
| Threshold error after 7-bit trim, 20 mismatch samples (mV) | at most 10 | 6.6 worst | | | transistors, dac bench |
| Threshold error before trim (mV) | reported | 24.1 worst | | | transistors, dac bench |
| DAC lowest and highest threshold (V) | at most 0.60, at least 1.10 | 0.459, 1.200 | 0.436, 1.140 | 0.483, 1.260 | transistors, dac bench |
| Pull-down and termination at VDDQ/2 (ohm) | 36 to 44, 54 to 66 | 40.6, 59.7 | 40.1, 59.8 | 39.4, 59.0 | transistors, zq bench |
| VSSQ bounce, eight drivers, worst DBI-permitted pattern (mV peak to peak) | at most 150 | 134.4 | 134.5 | 146.0 | transistors, sso bench |
| On-die decoupling in the bounce bench (pF) | reported | 1,215 | 1,337 | 1,094 | transistors, sso bench |
| Read delay range, settled (ps) | at least 500 | 750 | 831 | 605 | transistors, delay bench |
| Largest and smallest delay step, settled (ps) | at most 20, at least 0 | 13.7, 10.1 | 15.3, 10.0 | 10.5, 8.2 | transistors, delay bench |
| Logic bench cases failed, of those run | 0, at least 8 | 0 of 23 | | | RTL in Icarus against the model, logic bench |
| Logic outputs unknown after reset | 0 | 0 | | | RTL in Icarus, logic bench |
| Missing reference resistor ending in the ZQ time-out flag | at least 1 | 4 | | | RTL in Icarus, logic bench |
| Whole training of 18 pins on the model (word clocks) | reported | 50,301 | 50,384 | 50,156 | logic on the model, logic bench (tt, on the model files in `tests/cases/`) and lane |
| Routed logic, detailed-route DRC and antenna violations | 0, 0 | 0, 0 | | | routed logic, flow bench |
| Setup slack with a 5% derate, slow and fast Liberty (ns) | at least 0 | +0.059, +0.802 | | | routed logic, flow bench |
| Hold slack with a 5% derate, slow and fast Liberty (ns) | at least 0 | +0.307, +0.091 | | | routed logic, flow bench |
| Standard cells of the routed logic | reported | 16,477 | | | routed logic, flow bench |

These are the block budgets of the design that the benches print beside the rows. They are not rows of the specification.

| Figure | Budget | tt | ss | ff | Source |
|---|---|---|---|---|---|
| Slicer's held and tracking swing (V) | at least 0.55 | 0.92, 1.03 | 0.79, 0.94 | 1.00, 1.09 | extracted slicer, slicer bench |
| Slicer's tracking swing over its held swing | at least 0.95 | 1.12 | 1.19 | 1.09 | extracted slicer, slicer bench |
| Smallest input decided right after a long run of the other bit (mV) | | 2.1 | 5.1 | 2.1 | extracted slicer, slicer bench |
| Both-low gap of `rck` and `rckb` (ps, negative is an overlap) | under 10 | -5.4 | -6.1 | -3.6 | clock bench |
| `rck` rise and fall, 20 to 80%, into the four drawn slicers and the flops (ps) | under 60 | 34, 36 | 46, 50 | 26, 28 | clock bench |
| Delay drift at the third edge after the clock starts (ps) | at most 1 | 0.02 | **4.5** | 0.36 | delay bench |
| Delay drift 32 ns after a jump from code 63 to 0 (ps) | at most 1 | 0.06 | 0.08 | 0.05 | delay bench |
| Even and odd bit widths at the serialiser output (ps) | | 504, 496 | 501, 499 | 503, 497 | lane's write run |
| Even and odd bit widths at the pad (ps) | | 498, 502 | 473, 527 | 500, 500 | lane's write run |

The clock and tx benches run outside the sign-off, because no row uses them, so their figures come from `signoff sim` runs of 2026-12-22 on the netlists of that CI run. The delay drift misses its budget at ss after three attempts, which the design notes record with their figures, and it is on the pending list.

The delay bench and the lane's delay table read settled delays. The bench starts the clock at code 63 and holds it for 20 ns, jumps to code 0 for 44 ns and then steps through codes 1 to 63, 5 ns each. A phase has settled when its last eight edges lie within 0.2 ps, and the bench prints an error and no figure where one has not. The lane's sampling instant is the closing edge of the master latch, `ck_p` rising to `rckb` falling.

The slicer bench drives the real preamp from the pad and clocks the slicer through `clk_buf`, with the small input arriving 250 ps (plus the preamp's delay) before the clock edge after a long run of the other bit. It first reads the held output after a 1 V step at the pad, then times the 20 mV decision to 90% of that level, searching from the sampling edge to the next one, so a slow decision prints an error and no figure. It follows the density convention of the decision-circuit reference: with the data pair balanced, each side runs at half the peak-fT density, so the fully switched device runs at the peak. The data-pair density above is therefore the pair's whole current over one data device's width, to be compared directly with the peak-fT density.

The DAC bench trims each path to its trained level (codes 74 and 55), with every decision made after three UI of a one and after three UI of a zero, and gives the error at the code that its search ends on, the worse of the two thresholds.

### PAM3 mode

With `pam3_en` high the pin sends and receives PAM3 at the same 2 GBd on the same pad, clocks and channel. Three bits travel on two symbols (3b2s, 3 Gb/s), and the pair low-low is never sent, because it draws the most current. Each symbol is carried as two thermometer bits, `lower` (the symbol is mid or high) on `tx_data` and `rx_data`, and `upper` (the symbol is high) on `tx_upper` and `rx_upper`, with the bit order and latency of NRZ. A second serialiser tree carries `tx_upper`, and the pre-driver drives the legs in two groups, each with its own stagger.

| Symbol | `lower`, `upper` | Legs on | Level into 60 ohm to VDDQ |
|---|---|---|---|
| high | 1, 1 | `leg_pu` 0 to 3 | 1.00 VDDQ |
| mid | 1, 0 | `leg_pu` 0 to 2, `leg_pd` 3 to 5 | 0.70 VDDQ |
| low | 0, 0 | `leg_pd` 0 to 5 | 0.40 VDDQ |

In PAM3 the DFE stops. On each phase the high path's slicer (paths 0 and 2) decides against the upper threshold and the low path's slicer (paths 1 and 3) against the lower one, and `dfe_mux` passes both decisions on, the low path's to the first `deser` and the high path's to a second one. The DRAM bench model drives the same three states for reads and samples write symbols at 0.55 and 0.85 VDDQ at the centre of its eye.

The PAM3 mode does not work yet. Without the DFE the channel's post-cursors close both eyes in the link model, the read burst on transistors is decided on thresholds that have not settled, and the write eyes at the DRAM end are closed, because the DRAM has no equaliser. The preamp's peaking mode and the channel logic's PAM3 mode are built but not in the product (see below and the design notes), so the lane and model benches take their PAM3 codes from the model's midpoints and passing window. Every PAM3 row that misses is on the pending list.

| Figure | Limit | tt | ss | ff | Source |
|---|---|---|---|---|---|
| PAM3 read errors in 130 symbols, transistors | 0 | 1 | 3 | 2 | transistors, lane |
| PAM3 write errors at the DRAM end in 130 symbols | 0 | 30 | 33 | 32 | transistors, lane |
| Read upper and lower eye at the preamp outputs (mV) | reported | -23, 245 | -22, 209 | -40, 287 | transistors, lane |
| Read upper and lower eye width (ps) | reported | 0, 84 | 0, 64 | 0, 81 | transistors, lane |
| Same eyes on the model at the same codes (mV; ps) |  | 146, 244; 88, 192 | 129, 194; 80, 155 | 160, 285; 101, 210 | model, lane |
| Model against transistors, lower eye height and width (%) | at most 20 | 0.4, 128 | 7.1, 142 | 0.9, 159 | model, lane |
| Write upper and lower eye at the DRAM end (mV) | reported | -32, -99 | -57, -103 | -41, -85 | transistors, lane |
| PAM3 read and write energy, all in (pJ/bit, 3 bits a symbol pair) | reported | 7.18, 6.19 | 5.94, 5.78 | 8.60, 7.28 | transistors, lane |
| PAM3 delay code and thresholds from the model (high paths, low paths) |  | 27; 88, 53 | 3; 88, 54 | 53; 88, 53 | model, lane |
| Pad mid level, operating point (V) |  | 0.854 | 0.810 | 0.901 | transistors, lane |
| Model PAM3 symbol errors in 131,056 symbols | 0 | 360 | 815 | 219 | model, model bench |
| Model PAM3 lowest error ratio, upper and lower eye |  | 2.7e-3, 1.3e-3 | 5.9e-3, 2.4e-3 | 1.6e-3, 6.3e-4 | model estimate, model bench |
| Level mismatch, smaller eye over the mean | at least 0.95 (budget) | 0.867 | 0.890 | 0.850 | transistors, tx bench (tt, ss) and an operating point of the driver (ff), 2026-12-22 |

The lane runs each read and write deck on into a PAM3 burst after its NRZ stream: `pam3_en` steps from 0 to 1 between the bursts, the delay and threshold codes step with it, and 130 symbols of 3b2s-coded PRBS7 are compared after a preamble of 16 symbols (read) or 8 (write). The level mismatch is the smaller of the two eyes over their mean, on settled levels into 60 ohm to VDDQ and 200 fF at the corner's ZQ codes. It misses its budget of 0.95 because the mid level sits near 0.73 VDDQ, where the pull-down legs approach saturation and the pull-up legs run deep in their linear region. A larger rppd share in each leg meets it on a DC deck of the legs but moves the ZQ codes, the slew table and the IBIS tables, and is not built.

The transistor and model figures come from the lane and model runs of the CI run named under Results. The model takes the pad's mid level from an operating point of the pin with the DRAM in its mid state, and the model's pad then follows the transistors' within 7 mV on every transition at tt. The upper eye is still closed on transistors, because the threshold DAC's outputs settle with a time constant near 300 ns and the lane steps the codes at the mode change, 8 ns before the burst. During the burst the upper threshold lies 8 to 11 codes below its code and the lower one 3 to 4 codes above. With the DAC held at the model's codes, a scratch run of the pad front at tt (transistors, schematic, 2026-12-23) gave eyes within 11.3% of the model's in height and 5.6% in width. Until the DAC gains a fast-settling mode, you must allow about 1 us after a mode change before a PAM3 read.

The preamp's peaking mode, with `peak` driven from `pam3_en`, read the tt burst without error and gave the model no PAM3 error at any corner, but its source switches cost the NRZ model's eye-height agreement (27.8% at tt against the 20% limit), and a separate peaking pair cost NRZ read errors, so it stays on its own branch. The PAM3 write was estimated from the driver's six transition responses at the DRAM end (`make pam3write`, outside CI). On that estimate no one-symbol post tap, slew code or placement of the mid level opens both eyes at the DRAM's fixed thresholds, because the channel leaves a cursor of 0.56 to 0.60 of a step where about 0.67 is needed (best margin -31, -39 and -24 mV at tt, ss and ff, pam3write bench of 2026-12-23). The fold below shows the PAM3 read burst at the pad at tt, drawn by `python3 -m lane.plot_pam3_eye` from the tt read run of the CI run of 2026-12-22.

![PAM3 read at the pad](doc/pam3_pad_eye_tt.png)

### Logic flow

`flow/run.py` takes `rtl/` through the PDK's stock OpenROAD flow with the IHP settings at 35% core utilisation, and times the routed logic with OpenSTA at the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners with a 5% derate. `flow/constraint.sdc` constrains `word_clk` at 125 MHz and `phy_clk` at 250 MHz. `phy_clk` follows the word edge by the divider latency less one word period, so the gears' crossing edge is the default setup edge, and each direction of the crossing has a hold multicycle of one. `wr_data`, `rd_data` and the register read-back get 0.8 ns of the word period, because they must come straight from or go straight to `word_clk` flops. The flow ran in 31 minutes of wall time and 57 CPU minutes at 2 threads in the CI run, most of it in detailed routing, against the plan's 10 minutes for a logic of 6,000 cells. The slow setup slack is thin, so a change to the training logic's vote count or code write must be timed again.

### Slicer layout

![Slicer layout](doc/slicer_layout.png)

The slicer is drawn by `layout/slicer.py` with the kit's PCells as one column on its differential axis, the master latch below the substrate tie that crosses the cell and the slave above it. Each data and regeneration pair is a row of two two-finger devices, each with its own inner drain, mirrored about the axis, so both outputs of a latch carry the same drawn drain (2.466 pm2 on the slave outputs and 0.950 pm2 on the master outputs). The master's output buses end below the slave's data row and the slave's start above it, so the outputs of the two latches never run side by side, and the neutralisers are sized on the extraction. The inputs leave on Metal2 at the cell's sides. Each clock is taken out to both sides of the axis, `ck` on Metal3 and `ckb` on Metal4, so both clocks load the two halves alike. The rppd loads stand beside the latches, and a substrate-tie ring encloses the cell. Every bench and the lane simulate Magic's capacitance extraction of this layout through the `layout` key of `signoff/hazpod.toml`, and `signoff/slicer.toml` holds the drawn slicer alone to the kit's KLayout rule deck, netgen's LVS and the resolution row. The slicer bench loads each output with 2 fF for the wire to the converter.

| Figure | tt | ss | ff |
|---|---|---|---|
| 20 mV to 90% of the held output (ps), schematic and extracted | 179.2, 207.5 | 211.4, 255.0 | 166.9, 189.6 |
| Threshold after a one and after a zero (mV), extracted | -0.55, -0.31 | -0.53, -0.31 | -0.19, -0.31 |
| Same, schematic (mV apart) | 6.05 | 7.70 | 6.78 |
| Smallest input decided after a long run of the other bit (mV), extracted | 2.06 | 5.12 | 2.10 |
| Held and tracking swing (V), extracted | 0.92, 1.03 | 0.79, 0.94 | 1.00, 1.09 |

These come from the slicer bench (`signoff sim signoff/hazpod.toml slicer --corner tt,ss,ff`, 2026-12-22), on the extraction and on the schematic without the `layout` key. The memory case ramps the slicer's input by 0.4 mV a bit up to +10 mV and back, and reads the input at which the decision flips after a one and after a zero. Before the buses were separated, the extracted slicer's thresholds after a one and a zero lay 12.5 mV apart at tt. The schematic, which carries no wiring, leans against its last decision by 6 to 8 mV with the neutralisers sized for the drawn cell. The layout covers 13.7 by 29.6 um (405.8 um2), and its extraction holds 38.5 fF of wiring capacitance (`signoff run signoff/slicer.toml`, 2026-12-22). Magic's netlist gives each neutraliser, whose source and drain are one net, that net's whole diffusion on top of its own, which slows the 20 mV decision by about 7 ps at tt and does not move the thresholds. This is on the pending list, and `layout/diffusion.py` reads each net's drawn diffusion in its place.

### Reset retimer

The channel's `reset_retimer` holds its own clock receiver, the flop that samples `div_rst` on the falling edge of ck1 and takes its metastability, and `rst_driver`, which drives the line beside the clock pair to the 18 pins. Each pin keeps one flop on the falling edge of its own ck1, so the path from `div_rst` to `phy_clk` still passes two falling-edge flops and its latency is unchanged. The `reset` bench places 18 pins' receivers, reset flops and dividers at a 60 um pitch on wire estimates of the pair and the line, each pin's clocks loaded with the gates of its next stages and its divider reset with the read synchroniser's input. It releases `div_rst` midway in the ck1 period, at the retimer's own decision instant and at the instant where flops inside the pins would decide, where pins that retimed on their own could split by one period. It is outside the sign-off, because no row uses it (`signoff sim signoff/hazpod.toml reset --corner tt,ss,ff` of 2026-12-22, schematic transistors, about 2.3 CPU minutes a corner).

| Figure | tt | ss | ff |
|---|---|---|---|
| Spread of the 18 pins' first `phy_clk` rising edge, worst phase (ps) | 34.6 | 31.7 | 34.3 |
| Setup of the retimed reset at the pins' flops, smallest (ps) | 624 | 409 | 727 |
| Hold of the retimed reset at the pins' flops, smallest (ps) | 307 | 444 | 211 |
| `div_rst` release to pin 0's first `phy_clk` rising edge (ns) | 8.62 | 8.85 | 8.46 |

### Energy by supply

The lane meters each supply of the same runs, and the DAC string's and the pre-driver's share of VDDQ apart. The line is the termination and driver current through the pad (with the DRAM's termination on write), the receiver core is VDD_RX with the DAC string, the clock path is VDD_CK (receiver, dividers, read delay line and buffer, which run in both modes) with one eighteenth of the channel's reset retimer, which the lane meters apart, and the transmitter is the serialiser and the pre-driver. Figures in pJ/bit, from the lane runs named under Results. The all-in figures hold every supply of the run, so the write energy includes the clock path and the receiver, which stays powered during writes. The clock path rose by about 1.5 pJ/bit with the delay line's local bias, which draws 2.4 mA more at tt, and by about 0.05 pJ/bit more with the drawn slicers' clock wiring.

| Figure | tt | ss | ff |
|---|---|---|---|
| Read: line and termination | 3.64 | 3.27 | 4.05 |
| Read: receiver core (`rx_core_energy_pj_per_bit`) | 3.70 | 2.82 | 4.66 |
| Read: clock path | 3.73 | 3.52 | 4.55 |
| Read: idle pre-driver | 0.06 | 0.07 | 0.05 |
| Read, all in (`read_energy_pj_per_bit`) | 11.12 | 9.69 | 13.30 |
| Write: line, with the DRAM's termination | 3.83 | 3.60 | 4.31 |
| Write: serialiser and pre-driver | 0.56 | 0.58 | 0.58 |
| Write: clock path | 3.59 | 3.40 | 4.39 |
| Write: transmitter with its clock (`tx_core_energy_pj_per_bit`) | 4.15 | 3.98 | 4.97 |
| Write: idle receiver | 1.14 | 0.95 | 1.38 |
| Write, all in (`write_energy_pj_per_bit`) | 9.12 | 8.53 | 10.66 |

The write driver is held to the plan's budgets by the tx bench, which clocks the serialiser from the bench's 1 GHz clock through the real clock receiver and dividers (`signoff sim signoff/hazpod.toml tx --corner tt,ss,ff`, 2026-12-22, schematic transistors).

| Figure | Budget | tt | ss | ff |
|---|---|---|---|---|
| Pad edge 10 to 90% into the 45 ohm line, fall and rise (ps) | 230 to 280 | 249, 254 | 243, 262 | 261, 254 |
| Isolated zero and one at the pad into 60 ohm and 200 fF, no line (ps) | 440 to 560 | 468, 505 | 484, 462 | 472, 520 |
| Bits missed on the lossless line | 0 of 56 | 0 | 0 | 0 |

The rows that are not met and the budgets of the design that are missed are listed in `signoff/pending`, which continuous integration prints.

### Crossed corners

`make crossed` runs the block benches once at four crossings of the specification's ranges, outside CI, with the configuration `crossed/hazpod-crossed.toml`, which adds these corners to the sign-off configuration. The DAC bench runs without its mismatch samples there.

| Corner | Transistors | VDD and VDDQ (V) | Temperature (C) | rppd, MIM |
|---|---|---|---|---|
| slow and cold | ss | 1.14 | -40 | wcs |
| fast and hot at low supply | ff | 1.14 | 125 | bcs |
| slow transistors, fast passives | ss | 1.14 | 125 | bcs |
| fast transistors, slow passives | ff | 1.26 | -40 | wcs |

`make crossed` also runs the bounce and reset benches. The figures below come from `make crossed` of 2026-12-22 (schematic transistors, on the netlists before the PAM3 mode was added), except the rows marked 2026-12-21, which come from the run of that day on the netlists before the channel's reset retimer and the wire loads of the static nodes, because the 2026-12-22 run was stopped before the tx bench at the two corners with crossed passives and the preamp bench had finished. The bounce row misses at two crossed corners and is on the pending list.

| Figure | Limit or budget | slow and cold | fast, hot, low supply | ss, fast passives | ff, slow passives |
|---|---|---|---|---|---|
| Read delay range, settled (ps) | at least 500 | 980 | 542 | 696 | 725 |
| Largest and smallest delay step (ps) | at most 20, at least 0 | 17.7, 10.9 | 10.0, 7.3 | 13.8, 9.2 | 12.7, 8.4 |
| Delay drift at the third edge after the clock starts (ps) | at most 1 | **13.7** | -0.7 | -0.9 | **1.6** |
| Delay drift 32 ns after a jump from code 63 to 0 (ps) | at most 1 | 0.06 | 0.05 | 0.10 | 0.05 |
| Slicer, 20 mV to 90% of its held output (ps) | at most 450 | 214 | 202 | 222 | 216 |
| Slicer's held swing and tracking over held | at least 0.55 V and 0.95 | 0.83 V, 1.18 | 0.80 V, 1.16 | 0.69 V, 1.30 | 1.04 V, 1.08 |
| Both-low gap of `rck` and `rckb` (ps) | under 10 | -6.8 | -3.6 | -6.1 | -3.5 |
| Clock receiver's duty error (%) | under 2 | 1.04 | 0.52 | 0.89 | 0.35 |
| Preamp's lowest bandwidth over its input range (GHz), 2026-12-21 | at least 2 | 2.08 | 2.81 | 2.64 | 2.28 |
| DAC lowest and highest threshold (V) | at most 0.60, at least 1.10 | 0.436, 1.140 | 0.436, 1.140 | 0.436, 1.140 | 0.482, 1.260 |
| Threshold error after trim, nominal sample (mV) | at most 10 | 4.7 | 3.9 | 3.6 | 5.1 |
| Pull-down and termination at VDDQ/2 (ohm) | 36 to 44, 54 to 66 | 39.7, 59.4 | 40.0, 59.3 | 40.1, 59.5 | 40.2, 59.8 |
| ZQ comparator's decision at 2 mV (ns) | | 0.55 | 0.30 | 0.48 | 0.23 |
| Read words retimed wrongly | 0 | 0 | 0 | 0 | 0 |
| Pad edge into the 45 ohm line, fall and rise, the supply's codes (ps) | 230 to 280 | 261, 275 | **123, 152** | **198, 206** (2026-12-21) | **not timed** (2026-12-21) |
| Isolated zero and one at the pad (ps), 2026-12-21 | 440 to 560 | 472, 479 | 534, 452 | 480, 473 | 463, 497 |
| Bits missed on the tx bench's lossless line, 2026-12-21 | 0 of 56 | 0 | 0 | 0 | 0 |
| VSSQ bounce, eight drivers, each corner's own ZQ codes (mV peak to peak) | at most 150 | 126.2 | **163.0** | 144.6 | **201.4** |
| Reset, spread of the 18 pins' first `phy_clk` edges (ps) | | 37.4 | 30.5 | 31.7 | 34.3 |
| Reset, least setup and hold at the pins' flops (ps) | | 525.7, 412.4 | 709.8, 276.2 | 409.2, 444.5 | 726.6, 210.8 |

The first run of the crossed corners, on the netlists of the same day before the repairs above were finished, found three benches that stopped working at slow and cold. The ZQ comparator decided one clock late, because its input gates follow the pad slowly at ss and -40 C, and its gates are now four times as wide. The operating points of the rxdig deck and of the tx bench did not converge, because the dynamic nodes of the dividers and the deserialiser have no DC path while the clocks are parked, and both decks now carry a shunt of 1 Tohm on every node. The slicer bench's own stimulus check voided its runs at every crossed corner, and each small level is now set by a short search. The delay drift at the third edge after the clock starts grows to 13.7 ps at slow and cold, where the local bias diodes are slowest, and stays on the pending list with the ss figure. The tx bench takes its codes from the supply, so at the crossed corners it drives the ss or ff codes, not those that the ZQ step finds there, and `sr_code` follows those codes. With fast transistors and slow passives the pad's fall is still moving 580 ps after it starts, because the pre-driver's stagger runs on MIM ramps fed from an rppd bias, which the slew table does not see, so the bench gives no edge figure there. The edges miss their budget of 230 to 280 ps at three crossed corners and are on the pending list, while no bit is missed at any of them.

The bounce bench misses 150 mV with fast transistors at the crossed corners, 163.0 mV when hot at low supply with fast passives and 201.4 mV when cold with slow passives, where the 2 and 3 UI periods read 201.4 and 186.1 mV against 125 to 131 mV for longer periods. It also misses 150 mV with ff devices at 1.26 V and 125 C, a crossing that `make crossed` does not run, and the slowest slew code does not bring it within the limit there. The pre-driver's stagger follows its rppd and MIM, which the slew code taken from the pull-down code does not see, and two lower-ESR decap branches brought the first corner only to 160.4 and 159.2 mV. A slew calibration that sees the stagger's passives needs a replica of the stagger in `zq_cal` and a training step in the logic, and is not built. The reset bench found no operating point at slow and cold until it gained the operating-point shunt of the rxdig and tx decks.

### Link model and its long run

The link model in `model/` is built at each corner from block simulations of the same run, with nothing fitted to the lane's transistor read. The channel is the ladder's six-port S-parameters from an ngspice `.ac` with its pad loads, held and converted with scikit-rf into the pad's response to the DRAM driver's rising and falling edges apart and to each aggressor's edges at both of its ends. The preamp is its static transfer at seven thresholds, with its pole and delay taken from a block run that swings the pad between the read levels on both edges. The slicer is a sampling instant and an aperture that make the model decide the slicer runs' balancing step and narrowest pulse as the transistors did. The DAC levels and the settled delay table come from their own runs. The lane's 20-bit transistor probe only checks the model's pad.

The `model` bench trains the logic on the model and then decides 131,056 bits of PRBS31 with each aggressor on its own random data, with a Gaussian noise draw on each decision variable and a Gaussian jitter draw on each instant (fixed seed). It estimates the statistical eye at a bit error ratio of 1e-12 over the whole edge responses, with every data and aggressor pattern in its distribution, spread by the noise and the jitter. The jitter holds the clock path's own noise, supply-induced jitter from an assumed 5 mV rms on `vdd_ck` through the clock path's measured sensitivity, and the clock's duty error as a fixed offset between the `rck` and `rckb` decisions, and the trimmed threshold's residue enters as an offset. These are assumptions of the estimate:

| Figure | tt | ss | ff | Source |
|---|---|---|---|---|
| Noise at the decision (mV rms) | 1.24 | 1.38 | 1.14 | the preamp's `.noise` output from 1 MHz to 20 GHz into the slicer, or the slicer master's over its gain if larger, with the pad at the trained thresholds |
| Random jitter of the sampling instant (ps rms) | 0.46 | 0.64 | 0.52 | each clock-path stage's `.noise` at VDD/2 over its slower edge, `ck_p` to `rckb` at the trained code, summed in power |
| Supply-induced jitter (ps rms) | 5.42 | 8.26 | 3.89 | the read clock's measured sensitivity to `vdd_ck` (-1.08, -1.65 ps/mV at tt and ss) times an assumed 5 mV rms |
| Duty error between the `rck` and `rckb` decisions (ps) | -10.3 | -13.0 | -6.3 | the clock path's run at the trained code |
| Offset residue after trim (mV) | 2.89 | 2.75 | 3.04 | half a DAC step, with the worse sign |
| Read errors in 131,056 bits of PRBS31, aggressors on their own random data | 0 | 0 | 0 | model bench |
| Opening at 1e-12, whole and early and late of the trained instant (UI) | 0.556 (0.289, 0.267) | 0.488 (0.248, 0.240) | 0.597 (0.318, 0.278) | model estimate |
| CPU of the model bench (s) | 634 | 588 | 621 | model bench |

The columns come from the model bench of the clean-clone CI run of 2026-12-23, built from block runs with the extracted slicer. The margin fell from about 0.79 UI to the figures above once the eye was taken over the whole edge responses and random data with independent aggressors, rather than one PRBS7 period, and once the supply jitter and duty error entered the budget. A 50 fF slip of the preamp's output wire load (half the planted fault's) lowers the tt margin from 0.557 to 0.458 UI with no error, so it moves the margin row but trips no gating row. The model's eye is still about 33 ps wider than the transistors' at tt, a gap that the preamp's block runs do not explain. The bathtub below is drawn by `python3 -m lane.plot_bathtub` from the CI run's tt `bathtub.json`.

![Bathtub](doc/bathtub_tt.png)

### IBIS and AMI views

`ibis/hazpod.ibs` models the pin for board and package teams, with the driver's typical, slow and fast tables from ngspice runs of the transistor `pod_driver` on the codes that the logic's ZQ step finds at each corner. Each waveform carries a `[Composite Current]`, a `[Pin Mapping]` ties the pin to VDDQ and VSSQ, and the DQ package values are 0 because the channel model starts at the pad. `[Receiver Thresholds]` gives 0.7 VDDQ with the DAC's span. `make ibis` writes the file again, and the `ibis` bench compares the committed tables with a fresh run at each corner. Its receiver model points to the AMI library `hazpod_rx.so`, built by `make ami` from `ami/hazpod_rx.cpp` with g++, and to its parameter file `ami/hazpod_rx.ami` (AMI_Version 7.1). The library holds the link model's receiver (the preamps' transfer, pole and delay, the four thresholds of the speculative DFE and the slicer's instant and aperture) and loads in pyibis-ami. It takes `DC_Offset`, so a waveform centred on 0 V decides as the pad does, and with `Training` at `Impulse` it trains its clock and DFE thresholds in AMI_Init on your channel's impulse response, as the logic does on the link. The lane runs it with `Training` at `Fixed` on the logic's codes, on the model's pad, and measures its eye as the model's is measured, so the AMI rows above check the library's equations against the transistors. `ibis/README.md` and `ami/README.md` are the user guides of the two views.

| Figure | tt | ss | ff | Source |
|---|---|---|---|---|
| Largest IBIS table error against a fresh run (%) | 0.0007 | 0.0007 | 0.0009 | ibis bench, `signoff sim` of 2026-12-22, schematic |
| Trained AMI clock from the logic's delay code (ps) | 1.5 | 2.0 | 7.2 | `tests/test_ami.py` at tt and the same comparison at ss and ff, on the model files in `tests/cases` before their regeneration of 2026-12-22 |
| AMI_Init's statistical eye over GetWave's | 0.906 | 0.878 | 0.937 | same, model pad |
| Errors with 250 ps of extra flight time, trained clock | 0 in 43,036 | | | `tests/test_ami.py`, model pad |

The IBIS file has no `[ISSO PU]` or `[ISSO PD]` tables yet, which the pending list holds.

### Supply bounce

The `sso` bench drives eight `pod_driver`s, each with its own pre-driver and input sources behind 1 kohm with 50 ps edges, from one VDDQ and VSSQ through the shared package model with the `decap` block, each into its own 45 ohm line and 60 ohm DRAM termination. The eight are separate transistor instances, because ngspice takes no multiplier on a subcircuit without parameters. All eight step `tx_en` and their codes together, then send the same pattern in lockstep: periods of 2 to 8 UI with half of each period zero, the shortest repeated until its bounce stops growing. The eight stand for four wires of each of the channel's two bytes, the most zeros that DBI-DC lets a byte hold on its nine wires, so every pattern is DBI-permitted. The worst case is the 2 UI period at every corner (134.4, 134.5 and 146.0 mV at tt, ss and ff in the CI run, on the pin with the PAM3 leg groups in NRZ), and the enable step gives about 72 mV at tt.

### Mode change and code scan

These runs are make targets outside CI.

`make turnaround` reads about 100 bits on the whole pin (clock path, transmit and receive paths on one pad), writes an 80-bit burst and reads again, at tt, ss and ff. The figures below come from `signoff sim signoff/hazpod.toml turnaround` of 2026-12-23 (schematic transistors, on the netlists of this release). At ss the whole pin's operating point was singular, so the deck now carries a 1 Tohm shunt on every node, and the ss row comes from the run with it. `tx_en` and `odt_en` switch on word boundaries through 1 kohm with 50 ps edges, `tx_en` rises on the burst's first word boundary, and the line is idle at the pin for at least 2 UI on each side of the burst.

| Corner | First read errors | Write errors at the DRAM, 80 bits | Errors in the first 32 read bits after the burst | Threshold shift 8 ns after the last write bit (mV) | CPU s |
|---|---|---|---|---|---|
| tt | 0 in 102 | 0 | 0 | -0.28 to -0.15 | 1801 |
| ss | 0 in 109 | 0 | 0 | +0.64 to +0.74 | 1855 |
| ff | 0 in 102 | 0 | 0 | -0.58 to -0.48 | 1867 |

The pre-driver's code rails follow the codes alone and `tx_en` gates only the data, so no rail charges when `tx_en` rises, and the burst's first bit is whole.

`make codescan` steps the delay code on transistors away from the code chosen on the model at tt, until the first read error each way. Its last run (2026-12-20) used the slicer, clock buffer and delay line as they were before the settled delay table, and has not been repeated on the present ones. It found error-free codes 4 to 34 (340 ps) against codes 0 to 36 (408 ps) inside the model's eye, with the model's code 18.

The read eye below is drawn by `python3 -m lane.plot_eye` from the tt read run of the CI run's lane (transistors). Each path decides against 0 V, because its preamp subtracts the path's threshold.

![Read eye](doc/read_eye_tt.png)

![Channel loss](doc/channel_loss.png)

## Running it

You need the IHP SG13G2 kit under `$PDK_ROOT`, ngspice 45, Python 3.11 and `signoff`, the sign-off command that judges the project against its specification. Only a run whose last line is `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that every failure is on the pending list `signoff/pending`.

On a fresh machine these commands do all the set-up and run what matters:

```
make lane            # the whole lane at tt: block runs, link model, training on the logic, transistor read and write
make model           # the link model's long read run and its margin at tt
make logic           # the channel logic's cocotb bench on Icarus against the link model
make test            # the project's tests (channel, link model, measurements, lane and bench helpers)
```

`make lane CORNER=ss` runs another corner, `make slicer` (or `delay`, `dac`, `preamp`, `rxdig`, `zq`, `sso`, `tx`, `clock`, `reset`) one block bench, and `make signoff` the whole sign-off. `make flow` takes the channel logic through the kit's stock OpenROAD flow and times it at the slow and fast Liberty corners, as the sign-off's `flow` bench does. `make layout` draws the slicer into `build/gds/slicer.gds`, and `signoff run signoff/slicer.toml` checks and simulates it alone. `make lint` runs Verilator on the logic and `make synth` maps it with Yosys onto the typical IHP library and prints its cell count. `make turnaround` (tt, ss and ff) and `make codescan` (tt) are long lane runs that CI does not make, `make crossed` runs the block benches at the crossed corners, and `make model-cases` rebuilds the link model at tt, ss and ff and copies the three model files that the logic bench reads into `tests/cases/`. You also need Icarus Verilog 13, Verilator and Yosys with `read_slang`. Continuous integration runs `.ci/run`, which builds everything, lints and maps the logic, runs `signoff run` on each configuration in `signoff/` with one job more than half the machine's cores, prints each bench's CPU time (ngspice's analysis time for a deck, the whole script's for a command bench) and then runs `make test`.

Continuous integration (`.ci/run`) builds everything, runs `signoff run` on each configuration with one job more than half the cores and the flow at 6 threads, prints each bench's CPU time, then runs `make test`. The clean-clone CI run of 76b8954 (2026-12-23, 8 cores, HOME empty) took 47 minutes (spec stage 1,936 s, fault check 720 s) and its benches printed 177.5 CPU minutes: lane 67.9, flow 47.2, model 18.1, sso 10.9, rxdig 9.6, dac 8.4, delay 7.7, slicer 3.6, ibis 2.0, logic 1.1 and zq 1.0, with 3.0 more for the slicer configuration, 180.5 in all against a budget of about 180. The clean-clone run of dfc281c earlier that day printed 324.7 CPU minutes in about 98 minutes on the same decks except the model bench's block runs, which now run side by side, so most of the difference lies in the machine and its load. The flow's CPU time grows with its threads and with the machine's load, and most of it goes to detailed routing. The budget is not yet met with margin and stays on the pending list. The fault check is long because the planted preamp slip runs the model bench at three corners one after another.

## Codes

Every static code of the lane comes from the channel logic, trained in Icarus on the link model that the lane builds from its own block runs at the same corner. The lane first runs the ZQ step alone on the ZQ block's tables, because the channel's pad levels and S-parameters need the termination's code, and then the whole training on the finished model. A step that ends in fail or time-out stops the lane with the step named, and no code is ever searched for in the script.

| Code | Found by |
|---|---|
| `pu_code`, `pd_code` | the logic's ZQ step on the comparator's input at every code of `zq_cal` (a dc sweep of the block on transistors) and the comparator's trip offset (a transient bisection) |
| `sr_code` | the logic's fixed table of the calibrated `pd_code` |
| `dly_code` | the logic's sweep of 64 codes on the model by the delay rule of the training's step 2 (pin 0; every pin gets the same code on one model) |
| `vth0..3_code` | the logic's sign-sign adaptation on the model at the trained delay code |
| `rx_edge_sel` | the logic, by the pin's retiming rule (1, the falling edge of `phy_clk`, at every code, because the dividers and the deserialiser restart from one retimed reset and the words always change near the rising edge) |

The `zq` bench calibrates the same way and then measures the driver's legs at the logic's codes on transistors, and checks that the transistor comparator toggles between each code and its neighbour (`toggle_misses`). It also times one comparator decision at 2 mV overdrive (`decision_ns`), which must fit well inside the four word clocks that the logic waits after a code change: 0.33, 0.50 and 0.22 ns at tt, ss and ff (zq bench of the CI run, transistors).

## Channel logic

One SystemVerilog block, `hazpod_channel` in `rtl/`, serves the 18 pins of a channel (16 DQ and the DBI pin of each byte), with the channel's ZQ block. It runs on the bench's 125 MHz `word_clk` and on pin 0's 250 MHz `phy_clk`. `div_rst` comes from a word-clock flop and holds the pins' dividers for four word clocks after reset, so `phy_clk` starts a fixed latency after a word edge (7.99 to 8.37 ns over tt, ss and ff in the lane's delay runs), and the gears cross on the `phy_clk` rising edge farthest from the word edges. That edge is found at reset: a word-clock toggle is sampled on `phy_clk`'s falling edges, which lie at least 1.6 ns from its change at every latency, and the gears cross on the rising edge after the falling edge that first sees it. The channel's `reset_retimer` samples `div_rst` once on its own ck1 where the clock pair enters the channel, and its line runs beside the pair to the pins. Each pin takes it again on the falling edge of its own ck1 for both dividers and, through a second synchroniser on the read clock, for the deserialiser, so every pin leaves reset on the same ck1 edge. The first read word after a reset carries no data. `wr_data` must come from `word_clk` flops, because the phy domain takes the encoder's output on its crossing edge, and `rd_data` is valid from that edge to the next word edge, so your logic takes it on `word_clk`.

```
 wr_data 16 x 16 b --> DBI-DC encode --> tx_gear 16:8 --------------------> tx_data  (18 pins, phy_clk)
 rd_data 16 x 16 b <-- DBI-DC decode <-- slip <-- rx_gear 8:16 <------------ rx_data  (18 pins, phy_clk)
                                          |
 reg bus <--> hazpod_regs <--> hazpod_train <--> prbs (generator, checker) --> pu/pd/sr codes, zq_sel <-- zq_cmp
                                                                          --> dly_code, rx_edge_sel, vth0..3_code a pin
```

| Module | Function |
|---|---|
| `hazpod_regs` | modes, codes, status flags, checker error count and training time |
| `hazpod_train` | ZQ, read delay sweep, threshold adaptation and bit slip, each step ending in done, fail or time-out |
| `prbs` | PRBS7 and PRBS15 generator, and a self-synchronising checker that also counts every run of 7 (15) zeros, with a free-running mode seeded at lock |
| `dbi_dc` | DBI-DC encoder and decoder of one byte, at most four zeros on nine wires |
| `tx_gear`, `rx_gear` | 16 to 8 bits and 8 to 16 bits across the crossing edge, the read side with a slip of 0 to 31 bits, where slips 0 to 15 read the word one word later |
| `reset_sync` | reset synchroniser of the word domain |

### Ports

| Port | Direction | Domain | Use |
|---|---|---|---|
| `word_clk`, `rst_n` | in | | 125 MHz word clock, reset (low) |
| `phy_clk` | in | | 250 MHz from pin 0's divider |
| `reg_write`, `reg_addr[7:0]`, `reg_wdata[15:0]` | in | `word_clk` | register writes |
| `reg_rdata[15:0]` | out | `word_clk` | register read of `reg_addr` |
| `wr_data[15:0][15:0]` | in | `word_clk` | 16 UIs of each DQ pin, UI 0 first |
| `rd_data[15:0][15:0]` | out | `word_clk` | read words after slip and DBI-DC decoding |
| `dram_pattern[1:0]` | out | `word_clk` | what the DRAM must send: data (0), PRBS7 (1), the marked pattern (2) |
| `tx_data[17:0][7:0]`, `rx_data[17:0][7:0]` | out, in | `phy_clk` | to and from each pin |
| `div_rst`, `tx_en`, `odt_en` | out | `word_clk` | divider reset, write drive, read termination |
| `pu_code[5:0]`, `pd_code[5:0]`, `sr_code[1:0]` | out | static | every pin's legs and `zq_cal` |
| `zq_sel`, `zq_cmp` | out, in | `word_clk` | comparator select (0 pad, 1 internal node) and its decision |
| `dly_code[17:0][5:0]`, `rx_edge_sel[17:0]` | out | static | each pin's read delay and retiming edge |
| `vth0_code` to `vth3_code`, each `[17:0][6:0]` | out | static | each pin's four thresholds |

### Training

Writing CTRL.start runs the enabled steps in order. The first step that ends in fail or time-out stops the training with its flag set, and PIN[12:8] names the pin.

1. ZQ. `pu_code` steps from 32 against the 240 ohm reference on the ZQ pad until the comparator toggles, and the weakest code that reaches 240 ohm is kept. The comparator then looks at the internal node, and `pd_code` steps against the second pull-up replica, keeping the strongest code at or above it. Each decision waits four word clocks. A comparator that has not changed holds the search at code 0 or 63 until its time-out of 512 word clocks, so a missing reference resistor ends in the time-out flag, and a comparator that changes only at code 0 or 63 ends in fail. `sr_code` follows `pd_code` by a fixed table (2 from code 46 up, 1 from 30 to 45, 0 below 30), because the ZQ code tracks the die's speed.
2. Read delay, each pin in turn, with the DRAM sending PRBS7. All four thresholds sit at VTH_START (0.7 VDDQ). At each of the 64 codes the checker is held for four words, resynchronises for one and counts errors over eight (128 bits). Code 0 follows a jump from the pin's last code, so it waits four more words (32 ns), the delay line's settling after a full jump. The centre of the widest error-free window that the sweep does not cut is kept. Where the sweep cuts every window at code 0 or 63, the failing gap between them is whole, and the code lies half a UI (UI_CODES) from the gap's middle, inside the cut window that holds it. No window, all 64 codes passing, or a window under a quarter UI is a fail. `rx_edge_sel` is set to 1, the falling edge of `phy_clk`, by the retiming rule of the pin.
3. Thresholds, each pin in turn. The checker locks on four clean words and then runs free from that state, giving the expected bits. Each path's slicer tracks the upper and then the lower data level by sign-sign votes (four votes a step, 160 words, then a 64-word mean), on bits whose expected and received previous bits select that path. The path's threshold is the mean of its two levels. A tracked level at code 0 or 127 is a fail.
4. Bit slip, each pin in turn. The DRAM sends the marked pattern 0x179F17AF (32 UI, with 32 distinct 16-bit windows) on every wire, rotated by the wire's place in its byte so that no UI holds more than four zeros on nine wires. The first wire of each byte (pins 0 and 8) searches slips 8 to 23 and notes which half of the pattern arrives on even words. Every other wire of the byte then searches slips 0 to 31 for the same half, until it matches for four words in a row. The nine wires of a byte are thus aligned together within 8 UI before and 7 UI after the first one, even where they straddle a word edge. Larger skew is left to the controller.

A whole training takes about 50,300 word clocks (0.40 ms) on the link model. The trace below shows pin 0 in the CI run's lane at tt (the logic in Icarus on the model built from that run's block simulations), drawn by `python3 -m lane.plot_training` from the training's trace file. The delay sweep errs at codes 0 to 9 and 38 to 51 and passes again from 52, where the sweep cuts the next window, so the centre of the whole window between, code 23, is kept. Each path's threshold then tracks its upper level, its lower level and settles at their mean.

![Training trace](doc/training_trace.png)

### Registers

16-bit registers on the word clock. Writes to the codes are ignored while a training runs.

| Address | Name | Fields | Reset |
|---|---|---|---|
| 0x00 | CTRL | [0] start, [1] tx_en, [2] odt_en, [3] dbi_en, [4] prbs15, [6] prbs_tx on the selected pin, [7] check_run on the selected pin, [11:8] step enables (ZQ, delay, thresholds, slip) | 0x0F00 |
| 0x01 | STATUS | [0] busy, then done, fail and time-out of ZQ [3:1], delay [6:4], thresholds [9:7] and slip [12:10] | 0 |
| 0x02 | ZQ | [5:0] `pu_code`, [11:6] `pd_code`, [13:12] `sr_code`, [14] `zq_sel` | 32, 32, 1, 0 |
| 0x03 | PIN | [4:0] selected pin, [12:8] pin of the last fail or time-out | 0 |
| 0x04 | ERRORS | checker errors while check_run is set, saturating; a write clears it | 0 |
| 0x05, 0x06 | TIME_LO, TIME_HI | word clocks of the last training, 20 bits | 0 |
| 0x07 | VTH_START | [6:0] threshold code for 0.7 VDDQ | 66 |
| 0x08 | UI_CODES | [5:0] one UI in delay codes, for the delay rule (42 is 500 ps over the delay bench's mean step at tt) | 42 |
| 0x40 + 4p | PIN_DELAY | [5:0] `dly_code`, [8] `rx_edge_sel`, [15:11] slip | 32, 1, 16 |
| 0x41 + 4p | PIN_VTH_EVEN | [6:0] `vth0_code`, [14:8] `vth1_code` | 66, 66 |
| 0x42 + 4p | PIN_VTH_ODD | [6:0] `vth2_code`, [14:8] `vth3_code` | 66, 66 |
| 0x43 + 4p | PIN_WINDOW | [6:0] length in codes of the window that the delay code lies in | 0 |

Pins 0 to 7 are byte 0's DQ, 8 to 15 byte 1's, 16 and 17 the two DBI pins. In each 16-bit word bit 0 is the earliest, and its even bits come from the slicers on `rckb` (paths 2 and 3), the odd bits from those on `rck` (paths 0 and 1), as the deserialiser orders them.

### Bench

`make logic` (the `logic` command bench) runs the logic in Icarus under cocotb. At every `phy_clk` edge each pin's DRAM and read line come from the bit-by-bit link model of `model/readpath.py`, which decides each latch edge with the speculative DFE from the pad's edge responses and the aggressors' crosstalk, the preamp, the slicer's instant and aperture, the DAC levels and the delay table, and the ZQ comparator from the tables of `model/zq.py`. The model files are those of tt, ss and ff in `tests/cases/`. The bench prints `failures`, `cases`, `unknown_outputs`, `missing_resistor_timeouts` and `training_words`.

| Case | Must end |
|---|---|
| `reset` | with no output unknown at or after the release, every data and bus input unknown during reset, and every flop with an asynchronous reset |
| `registers` | with every register's reset value, writes and read-only fields as in the table above |
| `dbi_dc` | with at most four zeros on nine wires in every UI and the data back after decoding |
| `gears_slip` | with written words read back on every pin after the slip step, over a loopback with delays of 0 to 17 UI |
| `slip_straddle` | done with DBI on, every pin 15 UI late and one pin of each byte 16 UI late, each byte reading its words whole at one latency |
| `slip_no_match` | in fail of the slip step, with PIN naming the pin that never carries the marked pattern |
| `crossing_low`, `crossing_between`, `crossing_high`, `crossing_corners` | with the gears crossing at least 2 ns from a word edge and every word read back whole, at divider latencies of 7.99 to 8.37 ns and those of the three model files, with `wr_data` unknown around each word edge |
| `prbs_checker` | with 0 errors on a clean stream, 3 for one wrong bit, and zero runs counted as errors |
| `delay_window_tt`, `delay_window_ff` | with each pin's code and window as the delay rule gives them on whole and cut windows, the delay line settling after each jump, and in fail on a window under a quarter UI |
| `delay_fails` | in fail on all-ones, all-zero and always-clean streams |
| `zq_tt`, `zq_ss`, `zq_ff` | done, with the codes that the search rule gives on each corner's tables |
| `missing_resistor` | in the ZQ time-out flag |
| `silent_dram`, `stuck_low_line` | in fail or time-out of the delay step |
| `dac_end_stop` | in fail of the threshold step |
| `whole_training_tt` | done, with the delay code at the model's window centre and every threshold within 1 LSB of the model's midpoints |
| `pins_one_ui_apart` | done, with every pin reading its marked word |

## Pin ports

| Port | Direction | Domain | Use |
|---|---|---|---|
| `dq` | inout | pad | data |
| `ck_p`, `ck_n` | in | 1 GHz | half-rate clock from the bench |
| `iref` | in | 50 uA | bias reference |
| `vdd`, `vss`, `vddq`, `vssq` | supply | 1.2 V | core and I/O supplies |
| `tx_data[7:0]` | in | `phy_clk` | write word, bit 0 sent first; the lower thermometer bits in PAM3 |
| `rx_data[7:0]` | out | `phy_clk` | read word, bit 0 received first; the lower thermometer bits in PAM3 |
| `tx_upper[7:0]`, `rx_upper[7:0]` | in, out | `phy_clk` | upper thermometer bits in PAM3, beside `tx_data` and `rx_data`; hold `tx_upper` at 0 in NRZ |
| `pam3_en` | in | static | PAM3 mode, changed only between bursts |
| `phy_clk` | out | 250 MHz | divided clock for the logic |
| `div_rst` | in | word clock | aligns the dividers |
| `tx_en`, `odt_en` | in | static | write drive, read termination |
| `sr_code[1:0]` | in | static | pad slew |
| `pu_code[5:0]`, `pd_code[5:0]` | in | static | ZQ trims |
| `dly_code[5:0]`, `rx_edge_sel` | in | static | read delay, retiming edge |
| `vth0..3_code[6:0]` | in | static | thresholds of even-high, even-low, odd-high and odd-low paths |

## Files

| Folder | Contents |
|---|---|
| `circuits/` | one subcircuit a file: the leaves, and the parents `reset_retimer`, `clock_dividers`, `clock_path`, `tx_path`, `pod_driver`, `rx_path`, `zq_cal`, `hazpod_pin` that only wire them |
| `benches/` | plain ngspice block benches |
| `layout/` | the slicer's layout script and the script of its picture |
| `ibis/` | the IBIS file, its generator and the `ibis` bench |
| `ami/` | the IBIS-AMI receiver library, its parameter file and user guide |
| `flow/` | the channel logic's OpenROAD flow script, its constraints and report reader |
| `channel/` | coupled RLGC channel, package, DRAM end, and the loss plot's generator |
| `lane/` | the lane script: block measurements, the link model's characterisation, training on the logic, read and write runs; the `zq`, `rxdig`, `sso` and `model` command benches |
| `model/` | the link model (channel S-parameters and edge responses, preamp, slicer, DAC, delay, ZQ tables, the bit-by-bit read path, the long run and statistical eye) and the lane's measurements |
| `rtl/` | the channel logic in SystemVerilog and its Yosys script |
| `tb/` | the logic's cocotb bench: channel driver, DRAM and link sources, cases, the training entry that the lane calls and the `logic` command bench |
| `tests/` | pytest tests, planted faults (`tests/faults/`), and inputs written here (`tests/cases/`), among them the link model files of tt, ss and ff made by `make model-cases` |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `crossed/` | the configuration of the crossed corners, which adds four corners to the sign-off configuration for `make crossed` |
| `doc/` | datasheet, design review table, design notes and plots |
