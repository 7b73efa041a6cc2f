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

The lane figures below come from the lane bench at each corner (`signoff sim signoff/hazpod.toml lane --corner X`, 2026-12-20), and the block figures from the sign-off run of the same day (`signoff run signoff/hazpod.toml`). Both use the schematic netlists with estimated wire loads and no extracted layout. "Transistors" means an ngspice run of the kit's devices, and "model" the project's link model fitted in the same run. The read and write lanes compare 168 and 165 bits, which proves no low error rate, and ngspice's devices are silent in transient.

| Row of the specification | Limit | tt | ss | ff | Source |
|---|---|---|---|---|---|
| Read PRBS7 errors, 2 Gb/s through pads and channel | 0 | 0 | 0 | 0 | transistors, lane |
| Read bits compared after the preamble | at least 127 | 168 | 168 | 168 | transistors, lane |
| Write PRBS7 errors at the DRAM end | 0 | 0 | 0 | 0 | transistors, lane |
| Write bits compared | at least 127 | 165 | 165 | 165 | transistors, lane |
| Read eye height at the preamp outputs, DFE-conditioned (mV) | reported | 750 | 689 | 831 | transistors, lane |
| Read eye width at the preamp outputs (ps) | reported | 514 | 509 | 520 | transistors, lane |
| Model against transistors, eye height (%) | at most 20 | 12.1 | 14.0 | 10.5 | model, lane |
| Model against transistors, eye width (%) | at most 20 | 5.5 | 5.4 | 5.4 | model, lane |
| Delay code chosen on the model, and best on transistors | | 27, 27 | 45, 44 | 53, 52 | model and transistors, lane |
| Receiver and read clock energy, termination included (pJ/bit) | reported | 8.9 | 7.7 | 10.9 | transistors, lane |
| Serialiser, pre-driver and driver energy, far-end termination included (pJ/bit) | reported | 4.3 | 4.0 | 4.7 | transistors, lane |
| Slicer, 20 mV to 90% of settled output (ps) | at most 450 | 216 | 274 | 194 | transistors, slicer bench |
| Peak-fT density, data-pair density (mA/um) | reported | 0.34, 0.32 | 0.26, 0.19 | 0.40, 0.47 | transistors, slicer bench |
| Threshold error after 7-bit trim, 20 mismatch samples (mV) | at most 10 | 2.9 worst | | | transistors, dac bench |
| Threshold error before trim (mV) | reported | 26.4 worst | | | transistors, dac bench |
| DAC lowest and highest threshold (V) | at most 0.60, at least 1.10 | 0.459, 1.200 | 0.436, 1.140 | 0.483, 1.260 | transistors, dac bench |
| Pull-down and termination at VDDQ/2 (ohm) | 36 to 44, 54 to 66 | 39.9, 59.7 | 40.1, 59.8 | 39.4, 59.0 | transistors, zq bench |
| Read delay range (ps) | at least 500 | 627 | 699 | 528 | transistors, delay bench |
| Largest and smallest delay step (ps) | at most 20, at least 0 | 13.5, 8.5 | 15.5, 9.2 | 11.3, 7.1 | transistors, delay bench |

The write driver is held to the plan's budgets by the tx bench (`signoff sim signoff/hazpod.toml tx --corner X`, 2026-12-20, schematic transistors). These are budgets of the design, not rows of the specification.

| Figure | Budget | tt | ss | ff |
|---|---|---|---|---|
| Pad edge 10 to 90% into the 45 ohm line, fall and rise (ps) | 230 to 280 | 249, 254 | 243, 262 | 261, 254 |
| Isolated zero and one at the pad into 60 ohm and 200 fF, no line (ps) | 440 to 560 | 477, 493 | 489, 455 | 483, 508 |
| Bits missed on the lossless line | 0 of 56 | 0 | 0 | 0 |

The write path carries PRBS7 without de-emphasis at every corner, with the least margin at ss (see the design notes). The ZQ figures rest on codes that the zq bench finds with its own search, and every code of the lane on a search in the lane script, because the calibration and training logic is not built yet. The rows that are not met, and every part of the specification that is not built yet (the logic and its flow, the link model's long run, the AMI library, the IBIS file, the bounce bench and the slicer's layout), are listed in `signoff/pending`, which continuous integration prints.

The read eye below is drawn by `python3 -m lane.plot_eye` from the tt read run of the sign-off run of 2026-12-20 (transistors, same circuits as the lane figures).

![Read eye](doc/read_eye_tt.png)

![Channel loss](doc/channel_loss.png)

## Running it

You need the IHP SG13G2 kit under `$PDK_ROOT`, ngspice 45, Python 3.11 and `signoff`, the sign-off command that judges the project against its specification. Only a run whose last line is `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that every failure is on the pending list `signoff/pending`.

On a fresh machine these two commands do all the set-up and run what matters:

```
make lane            # the whole lane at tt: block measurements, code choice, transistor read and write runs
make test            # the project's tests (channel, link model, measurements, lane helpers)
```

`make lane CORNER=ss` runs another corner, `make slicer` (or `delay`, `dac`, `preamp`, `rxdig`, `zq`, `tx`, `clock`) one block bench, and `make signoff` the whole sign-off. Continuous integration runs `.ci/run`, which builds everything, runs `signoff run` on each configuration in `signoff/`, prints each bench's CPU time (ngspice's analysis time for a deck, the whole script's for the lane) and then runs `make test`.

## Codes

The lane chooses every static code itself, at its own corner, from block simulations of the same run. The calibration and training logic does not exist yet, so these codes come from a search in the lane script and not from the logic, and the specification's rows that ask for codes found by the logic stay on the pending list.

| Code | Chosen by |
|---|---|
| `pu_code`, `pd_code` | all 64 codes of one leg of each kind at VDDQ/2, nearest 240 ohm |
| `sr_code` | a fixed table of the pull-down code (a slow die needs a high code and the fastest slew) |
| `vth0..3_code` | the link model's DFE levels at the pad, midway between the inner levels, through the measured DAC levels |
| `dly_code` | the link model's eye centre at the preamp output against the measured delay of the read clock |
| `rx_edge_sel` | held at 0 (rising edge of `phy_clk`); the lane does not search it yet |

## Logic

The SystemVerilog logic is not built yet. Its plan keeps these rules, which the lane and the pin already assume:

- ZQ calibration steps `pu_code` against the 240 ohm reference on the ZQ pad, then switches the comparator to the internal node and steps `pd_code` against the second pull-up replica, so one comparator's offset cancels. A comparator that never toggles ends in the time-out flag.
- `sr_code` is derived from the calibrated `pd_code` by a fixed table (2 from code 46 up, 1 from 30 to 45, 0 below 30), because a die cannot know its corner and the ZQ code follows its speed. The lane uses this table.
- Read training sweeps `dly_code` with the PRBS checker, in which a run of seven zeros counts as errors and a sweep that passes at every code is a fail, then adapts the four thresholds by sign-sign updates with the checker running free from a seed.
- A last training step, with a time-out, steps each pin's bit slip until a marked 16-bit word from the DRAM matches on all nine wires of a byte, so every wire presents the same UI and word boundary.
- `div_rst` is retimed to the 1 GHz clock once per channel and distributed with that clock, and its setup and hold are checked at every pin's divider at each corner.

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
| `circuits/` | one subcircuit a file: the leaves, and the parents `clock_path`, `tx_path`, `pod_driver`, `rx_path`, `zq_cal` that only wire them |
| `benches/` | plain ngspice block benches |
| `channel/` | coupled RLGC channel, package, DRAM end, and the loss plot's generator |
| `lane/` | the lane script: block measurements, code choice, read and write runs |
| `model/` | the link model and the lane's measurements |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | design review table, design notes and plots |
