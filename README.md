# Hazpod

Hazpod is one DQ pin of a GDDR-style memory-controller PHY in IHP SG13G2 1.2 V CMOS. It sends and receives one single-ended bit at 2 Gb/s NRZ over a pseudo-open-drain (POD) link to a DRAM, and its read clock is trained against the data by a 6-bit delay line. The receiver is a half-rate speculative one-tap DFE built from four tail-less master-slave CML slicers, each behind its own complementary-input preamp and threshold DAC. The transmitter is a CMOS 8:1 serialiser driving a segmented POD driver of rppd legs, 40 ohm down and 60 ohm up, calibrated against a ZQ reference. Its pre-driver sets the pad's edge rate by switching the legs one after another in fast steps, each leg on for exactly one bit, so an isolated bit keeps its width at the pad.

Every block is a hand-written ngspice subcircuit on the kit's thin-oxide devices, resistors and MIM capacitors, with junction areas and, on its switching nodes, estimated wire loads. The channel, package and DRAM end are the project's own bench models.

```
 ck_p/ck_n 1 GHz --> clk_rx --+--> clk_div /2 --> clk_div /2 --> phy_clk (250 MHz)
                              +--> serialiser 8:1 --> predriver --> 4 x leg_pu, 6 x leg_pd --+
                              +--> delay_line (6 b) --> clk_buf --> rck, rckb              |
                                                                                     DQ pad, pad_esd
 vref_dac (4 x 7 b) --> preamp x 4 --> slicer x 4 --> cml2cmos x 4 --> dfe_mux --> deser 2:8 <--+
 iref 50 uA --> bias --> preamps, delay line, zq_comp          ZQ pad --> zq_cal (legs, zq_comp)
```

## Results

The figures below come from the sign-off run of a clean-clone CI run of 2026-12-21 (`signoff run signoff/hazpod.toml`), except the tx figures, which come from a `signoff sim` run of that bench of 2026-12-21, because no row uses it. All use the schematic netlists with estimated wire loads and no extracted layout. "Transistors" means an ngspice run of the kit's devices, and "model" the project's link model fitted in the same run. The read and write lanes compare about 141 bits each, which proves no low error rate, and ngspice's devices are silent in transient.

| Row of the specification | Limit | tt | ss | ff | Source |
|---|---|---|---|---|---|
| Read PRBS7 errors, 2 Gb/s through pads and channel | 0 | 0 | 0 | 0 | transistors, lane |
| Read bits compared after the preamble | at least 127 | 142 | 141 | 142 | transistors, lane |
| Write PRBS7 errors at the DRAM end, receiver on the pad | 0 | 0 | **2** | 0 | transistors, lane |
| Write bits compared | at least 127 | 141 | 141 | 141 | transistors, lane |
| Read eye at the preamp outputs, halves above and below 0 V (mV) | reported | 345, 324 | 305, 300 | 396, 375 | transistors, lane |
| Read eye width at 0 V, shared by the four paths (ps) | reported | 411 | 400 | 410 | transistors, lane |
| Model against transistors, eye height (%) | at most 20 | 10.5 | 11.1 | 4.1 | model, lane |
| Model against transistors, eye width (%) | at most 20 | 3.8 | 5.6 | 3.0 | model, lane |
| Delay code chosen on the model, and best on transistors | | 18, 16 | 35, 33 | 41, 39 | model and transistors, lane |
| Read words retimed wrongly, whole delay range and every reset phase | 0 | 0 | 0 | 0 | transistors, rxdig bench |
| Receiver and read clock energy, termination included (pJ/bit) | reported | 9.0 | 7.9 | 10.9 | transistors, lane |
| Serialiser, pre-driver and driver energy, far-end termination included (pJ/bit) | reported | 4.3 | 4.0 | 4.7 | transistors, lane |
| Slicer, 20 mV to 90% of settled output after a full-swing bit (ps) | at most 450 | 256 | 328 | 227 | transistors, slicer bench |
| Peak-fT density, data-pair density (mA/um) | reported | 0.34, 0.28 | 0.26, 0.16 | 0.40, 0.42 | transistors, slicer bench |
| Threshold error after 7-bit trim, 20 mismatch samples (mV) | at most 10 | 3.0 worst | | | transistors, dac bench |
| Threshold error before trim (mV) | reported | 23.0 worst | | | transistors, dac bench |
| DAC lowest and highest threshold (V) | at most 0.60, at least 1.10 | 0.459, 1.200 | 0.436, 1.140 | 0.483, 1.260 | transistors, dac bench |
| Pull-down and termination at VDDQ/2 (ohm) | 36 to 44, 54 to 66 | 39.9, 59.7 | 40.1, 59.8 | 39.4, 59.0 | transistors, zq bench |
| Read delay range (ps) | at least 500 | 690 | 763 | 576 | transistors, delay bench |
| Largest and smallest delay step (ps) | at most 20, at least 0 | 14.0, 9.4 | 16.3, 9.6 | 10.8, 7.9 | transistors, delay bench |

The write row misses at ss. With the receiver's four preamps and DAC on the pad, which add 95 to 123 fF to the pad's 200 fF at ss (an ac run of the four preamps at ss of 2026-12-20, outside the project's benches), the DRAM-end eye at 0.7 VDDQ closes on the zero side by 29 mV. The plan's one-tap transmit de-emphasis is the fix, and the row is on the pending list until it is built (see the design notes).

The slicer bench drives the real preamp from the pad and clocks the slicer through `clk_buf`, with the 20 mV input arriving 250 ps before the clock edge after a long run of the other bit. It follows the density convention of the decision-circuit reference: with the data pair balanced, each side runs at half the peak-fT density, so the fully switched device runs at the peak. The data-pair density above is therefore the pair's whole current over one data device's width, to be compared directly with the peak-fT density.

### Energy by supply

The lane meters each supply of the same runs, and the DAC string's and the pre-driver's share of VDDQ apart (the CI run above). The line is the termination and driver current through the pad (with the DRAM's termination on write), the receiver core is VDD_RX with the DAC string, the clock path is VDD_CK (receiver, dividers, read delay line and buffer, which run in both modes), and the transmitter is the serialiser and the pre-driver. Figures in pJ/bit.

| Figure | tt | ss | ff |
|---|---|---|---|
| Read: line and termination | 3.64 | 3.27 | 4.00 |
| Read: receiver core (`rx_core_energy_pj_per_bit`) | 3.29 | 2.52 | 4.20 |
| Read: clock path | 2.03 | 2.00 | 2.61 |
| Read: idle pre-driver | 0.06 | 0.07 | 0.05 |
| Write: line, with the DRAM's termination | 3.83 | 3.44 | 4.21 |
| Write: serialiser and pre-driver | 0.50 | 0.53 | 0.50 |
| Write: clock path | 1.93 | 1.91 | 2.50 |
| Write: transmitter with its clock (`tx_core_energy_pj_per_bit`) | 2.43 | 2.44 | 2.99 |
| Write: idle receiver | 1.14 | 0.96 | 1.39 |

The write driver is held to the plan's budgets by the tx bench (`signoff sim signoff/hazpod.toml tx --corner tt,ss,ff`, 2026-12-21, schematic transistors). These are budgets of the design, not rows of the specification.

| Figure | Budget | tt | ss | ff |
|---|---|---|---|---|
| Pad edge 10 to 90% into the 45 ohm line, fall and rise (ps) | 230 to 280 | 249, 254 | 243, 262 | 261, 254 |
| Isolated zero and one at the pad into 60 ohm and 200 fF, no line (ps) | 440 to 560 | 477, 493 | 489, 455 | 483, 508 |
| Bits missed on the lossless line | 0 of 56 | 0 | 0 | 0 |

The ZQ figures rest on codes that the zq bench finds with its own search, and every code of the lane on a search in the lane script, because the calibration and training logic is not built yet. The rows that are not met, and every part of the specification that is not built yet (the logic and its flow, the link model's long run, the AMI library, the IBIS file, the bounce bench, the write de-emphasis and the slicer's layout), are listed in `signoff/pending`, which continuous integration prints.

### Mode change and code scan

These runs are make targets outside CI.

`make codescan` steps the delay code on transistors away from the code chosen on the model (18) at tt, until the first read error each way, with the lane's read run at each code (`signoff sim signoff/hazpod.toml codescan --corner tt`, 2026-12-20, schematic, 15 read runs of 142 bits). Codes 0 to 10 and 18 to 34 ran with the lane's earlier 10 ps time step, and codes 3 to 5 and 35 to 38 with the 20 ps step it takes now.

| Code | 0 | 2 | 3 | 4 to 34 | 35 | 36 | 38 |
|---|---|---|---|---|---|---|---|
| Delay (ps) | 64 | 87 | 98 | 110 to 450 | 461 | 472 | 494 |
| Read errors in 142 bits | 12 | 2 | 1 | 0 (codes 4, 5, 6, 8, 10, 18, 26, 34 run) | 1 | 9 | 23 |

The error-free window on transistors runs from code 4 to code 34, 340 ps between the last error-free codes and under 363 ps to the first errors. The model puts codes 0 to 36 (408 ps) inside its eye, whose width is 421 ps at the decision level, so on 142 bits the transistor window is about 70 ps narrower than the model's and centred one code above the model's choice.

`make turnaround` reads 112 bits on the whole pin (clock path, transmit and receive paths on one pad), writes an 80-bit burst and reads again, at tt, ss and ff (`signoff sim signoff/hazpod.toml turnaround --corner tt,ss,ff`, 2026-12-21, schematic transistors, 293 UI a corner). `tx_en` and `odt_en` switch on word boundaries through 1 kohm with 50 ps edges, and the line is idle at the pin for at least 2 UI on each side of the burst.

| Corner | First read errors | Write errors at the DRAM, 80 bits | Errors in the first 32 read bits after the burst | Threshold shift 8 ns after the last write bit (mV) | CPU s |
|---|---|---|---|---|---|
| tt | 0 in 102 | **1** | 0 | -0.33 to -0.22 | 1977 |
| ss | 0 in 101 | **3** | 0 | +0.49 to +0.58 | 1934 |
| ff | 0 in 102 | 0 | 0 | -0.71 to -0.61 | 2283 |

The reads after the burst are clean and the thresholds move by less than 1 mV. The write misses at tt and ss are the burst's first zero (and at ss its second), about 4 UI after `tx_en` rises, where the first pull-down reaches the DRAM 50 mV short, and at ss one zero after five ones in the middle of the burst, the same case that the lane's write run misses there. Until the first case is mended, the controller must raise `tx_en` at least one word before the burst (see the design notes).

The read eye below is drawn by `python3 -m lane.plot_eye` from the tt read run of a lane run of 2026-12-20 with 10 ps time steps (transistors), whose figures are within 2 mV and 1 ps of the CI run's. Each path decides against 0 V, because its preamp subtracts the path's threshold.

![Read eye](doc/read_eye_tt.png)

![Channel loss](doc/channel_loss.png)

## Running it

You need the IHP SG13G2 kit under `$PDK_ROOT`, ngspice 45, Python 3.11 and `signoff`, the sign-off command that judges the project against its specification. Only a run whose last line is `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that every failure is on the pending list `signoff/pending`.

On a fresh machine these two commands do all the set-up and run what matters:

```
make lane            # the whole lane at tt: block measurements, code choice, transistor read and write runs
make test            # the project's tests (channel, link model, measurements, lane helpers)
```

`make lane CORNER=ss` runs another corner, `make slicer` (or `delay`, `dac`, `preamp`, `rxdig`, `zq`, `tx`, `clock`) one block bench, and `make signoff` the whole sign-off. `make turnaround` (tt, ss and ff) and `make codescan` (tt) are long lane runs that CI does not make. Continuous integration runs `.ci/run`, which builds everything, runs `signoff run` on each configuration in `signoff/`, prints each bench's CPU time (ngspice's analysis time for a deck, the whole script's for the lane and rxdig) and then runs `make test`.

## Codes

The lane chooses every static code itself, at its own corner, from block simulations of the same run. The calibration and training logic does not exist yet, so these codes come from a search in the lane script and not from the logic, and the specification's rows that ask for codes found by the logic stay on the pending list.

| Code | Chosen by |
|---|---|
| `pu_code`, `pd_code` | all 64 codes of one leg of each kind at VDDQ/2, nearest 240 ohm |
| `sr_code` | a fixed table of the pull-down code (a slow die needs a high code and the fastest slew) |
| `vth0..3_code` | the link model's DFE levels at the pad, midway between the inner levels, through the measured DAC levels |
| `dly_code` | the link model's eye centre at the preamp output against the measured delay of the read clock |
| `rx_edge_sel` | the retiming rule of the delay code and the clock latency, which gives 1 (falling edge of `phy_clk`) at every code, because the dividers and the deserialiser restart from one retimed reset and the words always change near the rising edge |

## Logic

The SystemVerilog logic is not built yet. Its plan keeps these rules, which the lane and the pin already assume:

- ZQ calibration steps `pu_code` against the 240 ohm reference on the ZQ pad, then switches the comparator to the internal node and steps `pd_code` against the second pull-up replica, so one comparator's offset cancels. A comparator that never toggles ends in the time-out flag.
- `sr_code` is derived from the calibrated `pd_code` by a fixed table (2 from code 46 up, 1 from 30 to 45, 0 below 30), because a die cannot know its corner and the ZQ code follows its speed. The lane uses this table.
- Read training sweeps `dly_code` with the PRBS checker, in which a run of seven zeros counts as errors and a sweep that passes at every code is a fail, then adapts the four thresholds by sign-sign updates with the checker running free from a seed.
- A last training step, with a time-out, steps each pin's bit slip until a marked 16-bit word from the DRAM matches on all nine wires of a byte, so every wire presents the same UI and word boundary.
- `div_rst` is retimed to the 1 GHz clock once per channel and distributed with that clock. In the pin, one `rst_sync` on ck1 stands in for that retimer, resets both dividers and, through a second synchroniser on the read clock, the deserialiser. The logic must drop the first read word after a reset.

## Pin ports

| Port | Direction | Domain | Use |
|---|---|---|---|
| `dq` | inout | pad | data |
| `ck_p`, `ck_n` | in | 1 GHz | half-rate clock from the bench |
| `iref` | in | 50 uA | bias reference |
| `vdd`, `vss`, `vddq`, `vssq` | supply | 1.2 V | core and I/O supplies |
| `tx_data[7:0]` | in | `phy_clk` | write word, bit 0 sent first |
| `rx_data[7:0]` | out | `phy_clk` | read word, bit 0 received first |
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
| `circuits/` | one subcircuit a file: the leaves, and the parents `clock_dividers`, `clock_path`, `tx_path`, `pod_driver`, `rx_path`, `zq_cal`, `hazpod_pin` that only wire them |
| `benches/` | plain ngspice block benches |
| `channel/` | coupled RLGC channel, package, DRAM end, and the loss plot's generator |
| `lane/` | the lane script: block measurements, code choice, read and write runs |
| `model/` | the link model and the lane's measurements |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | design review table, design notes and plots |
