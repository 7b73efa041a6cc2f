# Hazpod DQ pin

Hazpod is one DQ pin of a GDDR-style memory-controller PHY in IHP SG13G2 1.2 V CMOS. It writes and reads one single-ended bit at 2 Gb/s NRZ, a UI of 500 ps, over a pseudo-open-drain (POD) link to a DRAM. The write path is a CMOS 8:1 serialiser, a staggered pre-driver and a POD driver made of rppd legs, 40 ohm to VSSQ and 60 ohm to VDDQ. The pre-driver turns the legs on one after another in short steps to set the edge rate at the pad, and each leg stays on for one bit, so an isolated bit keeps its width. The read path is a half-rate speculative one-tap DFE with four paths. Each path has a complementary-input preamp with its own 7-bit threshold DAC and a master-slave CML slicer. The read clock reaches the slicers through a 6-bit delay line that is trained against the data.

Eighteen pins form a channel (16 DQ and the DBI pin of each byte). The channel shares one ZQ block, calibrated against an off-chip 240 ohm resistor, one reset retimer, and one block of SystemVerilog channel logic, `hazpod_channel`. The logic calibrates the drivers, trains the read delay, thresholds and bit slip of every pin, converts between the pins' 8-bit words and 16-bit words on the word clock, and applies DBI-DC coding.

```
 ck_p, ck_n 1 GHz --> clk_rx --> dividers --> phy_clk 250 MHz to the logic
                         |--> serialiser 8:1 --> pre-driver --> 4 pull-up and 6 pull-down legs --> dq
                         +--> delay line (dly_code) --> clk_buf --> rck, rckb
 dq --> 4 preamps (vref_dac thresholds) --> 4 slicers --> cml2cmos --> dfe_mux --> deser 2:8 --> rx_data
 zq --> zq_cal (replica legs, comparator) --> zq_cmp to the logic
```

Every block is an ngspice subcircuit on the thin-oxide devices, resistors and MIM capacitors of the PDK. The slicer is drawn, and the sign-off run simulates its extracted layout wherever a slicer is placed. The other blocks are schematics with junction areas and estimated wire loads. Nodes inside one gate's series stack are shared diffusion and carry their junction areas alone, and the wiring of the pad and supply nodes is part of the pad and supply models. The channel, package and DRAM end behind every result are models of this project, and no compliance with any memory interface standard is claimed.

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| VDD, core supply | 1.14 | 1.20 | 1.26 | V |
| VDDQ, I/O supply | 1.14 | 1.20 | 1.26 | V |
| Junction temperature | -40 | 27 | 125 | C |
| Data rate | | 2 | | Gb/s |
| `ck_p`, `ck_n` clock | | 1 | | GHz |
| `ck_p`, `ck_n` low level, complementary about VDD/2 through 50 ohm with 50 ps edges | | | 0.3 | V |
| `ck_p`, `ck_n` high level, complementary about VDD/2 through 50 ohm with 50 ps edges | 0.9 | | | V |
| `word_clk` | | 125 | | MHz |
| `iref` bias reference | | 50 | | uA |
| ZQ reference resistor, `zq` to VSSQ | | 240 | | ohm |

The results are given at three corners. The ss and ff corners pair the low supply with the hot end and the high supply with the cold end, and four of the other crossings were run on the block benches only (see [Crossed corners](#crossed-corners)).

| Corner | Devices | VDD and VDDQ (V) | Temperature (C) | rppd, MIM and HBT models |
|---|---|---|---|---|
| tt | tt | 1.20 | 27 | typical |
| ss | ss | 1.14 | 125 | wcs |
| ff | ff | 1.26 | -40 | bcs |

## Connecting the pin

Connect `dq` to the line, and connect the ZQ block's `zq` pad to VSSQ through the 240 ohm reference resistor. Every pin takes the 1 GHz half-rate clock on `ck_p` and `ck_n` and 50 uA on `iref`. Drive `ck_p` and `ck_n` complementary about VDD/2 at the levels of [Operating conditions](#operating-conditions), which are the 0.3 to 0.9 V that the clock, delay, tx and reset benches and the lane drive; they ran no other level. A smaller swing, or a common mode near VDD, can leave the clock receiver unswitched. The channel logic runs on the 125 MHz `word_clk` and on the 250 MHz `phy_clk` of pin 0. Take `word_clk` from the same source as `ck_p`, at one eighth of its frequency, because the logic picks the edge on which its gears cross once, at reset.

Wire the logic's ports of each pin (`tx_data`, `rx_data`, `dly_code`, `rx_edge_sel`, `vth0_code` to `vth3_code`) to that pin, and its shared outputs (`tx_en`, `odt_en`, `pu_code`, `pd_code`, `sr_code`) to every pin. `div_rst` goes to the channel's one [reset retimer](#reset-retimer) at the clock entry, whose `retimed_rst` line runs beside `ck_p` and `ck_n` to every pin. `pu_code` and `pd_code` also drive the ZQ block, whose `cmp` output returns to the logic as `zq_cmp`.

To bring up a channel:

1. Apply VDD, VDDQ, `iref`, the clocks and `rst_n` low, then release `rst_n`.
2. The logic holds `div_rst` for four word clocks, so `phy_clk` starts a fixed latency after a word edge (7.99 to 8.37 ns over tt, ss and ff in the delay runs of the lane). The first read word after a reset carries no data.
3. Write CTRL with start and the step enables set. Every write to CTRL replaces its mode bits, so write the ones you want to keep in the same word.
4. While STATUS shows busy, have the DRAM send the pattern that `dram_pattern` names. When busy falls, read the done, fail and time-out flags of each step in STATUS. PIN[12:8] names the pin of a fail or time-out.
5. Set `odt_en` to read and `tx_en` to write. `wr_data` must come from `word_clk` flops, because the phy side takes it directly on the crossing edge. `rd_data` is valid from that edge to the next word edge, so take it on `word_clk`.

Outside a training you can write every code by hand through the ZQ and pin registers.

## Modes

| Mode | Set by | What the pin does |
|---|---|---|
| Read | `odt_en` 1, `tx_en` 0 | The pull-up legs terminate the line with 60 ohm to VDDQ, and the receiver decides the DRAM's bits |
| Write | `tx_en` 1 | The driver sends `tx_data` with 40 ohm down and 60 ohm up into the DRAM's 60 ohm termination |
| Off | `odt_en` 0, `tx_en` 0 | The pad is high-impedance |
| ZQ calibration | CTRL[8] with start | The logic searches `pu_code` and `pd_code` on the ZQ block and sets `sr_code` from `pd_code` |
| Training | CTRL[11:8] with start | ZQ, read delay, thresholds and bit slip, in that order (see [Training](#training)) |
| Pattern test | CTRL[6], CTRL[7], CTRL[4] | With CTRL[6] the selected pin sends PRBS7 (PRBS15 with CTRL[4]), and with CTRL[7] its checker counts errors into ERRORS |
| DBI-DC | CTRL[3] | Each byte holds at most four zeros on its nine wires, encoded on write and decoded on read |
| De-emphasis | none | Not built. The write is error-free at tt, ss and ff without it |
| PAM3 | `pam3_en` | 3b2s PAM3 at 2 GBd on the same pad (see [PAM3 mode](#pam3-mode)). Built in the pin but not yet working: both eyes are closed on this channel, and the logic has no PAM3 mode yet |

The receiver stays powered in every mode. The pull-down code rails follow `pd_code` alone and `tx_en` gates only the data, so the first bit of a burst is whole when `tx_en` rises on the burst's first word boundary.

`sr_code` follows the calibrated `pd_code`, because the ZQ code tracks the speed of the die.

| `pd_code` | `sr_code` |
|---|---|
| 46 to 63 | 2 |
| 30 to 45 | 1 |
| 0 to 29 | 0 |

## Pin ports

The subcircuit is `hazpod_pin` in `circuits/hazpod_pin.sp`. Bus bit 0 is the netlist port ending in 0.

| Port | Bus | Direction | Clock or level | Use |
|---|---|---|---|---|
| `dq` | | inout | pad | data |
| `ck_p`, `ck_n` | | in | 1 GHz | half-rate clock |
| `iref` | | in | 50 uA | bias reference |
| `retimed_rst` | | in | ck1 | holds the dividers, from the channel's reset retimer, taken again on the falling edge of the pin's own ck1 |
| `tx_data0` to `tx_data7` | `tx_data[7:0]` | in | `phy_clk` | write word, bit 0 sent first |
| `rx_data0` to `rx_data7` | `rx_data[7:0]` | out | `phy_clk` | read word, bit 0 received first |
| `tx_upper0` to `tx_upper7` | `tx_upper[7:0]` | in | `phy_clk` | upper thermometer bits in PAM3, beside `tx_data`; hold at 0 in NRZ |
| `rx_upper0` to `rx_upper7` | `rx_upper[7:0]` | out | `phy_clk` | upper thermometer bits in PAM3, beside `rx_data` |
| `pam3_en` | | in | static | PAM3 mode, changed only between bursts |
| `phy_clk` | | out | 250 MHz | divided clock for the logic |
| `tx_en`, `odt_en` | | in | static | write drive, read termination |
| `sr0`, `sr1` | `sr_code[1:0]` | in | static | pad slew |
| `pu0` to `pu5` | `pu_code[5:0]` | in | static | pull-up trim |
| `pd0` to `pd5` | `pd_code[5:0]` | in | static | pull-down trim |
| `dly0` to `dly5` | `dly_code[5:0]` | in | static | read delay |
| `rx_edge_sel` | | in | static | retiming edge of the read word, 1 for the falling edge of `phy_clk` |
| `vth0_0` to `vth3_6` | `vth0_code[6:0]` to `vth3_code[6:0]` | in | static | thresholds of the even-high, even-low, odd-high and odd-low paths |
| `vdd`, `vss` | | supply | 1.2 V | core |
| `vddq`, `vssq` | | supply | 1.2 V | driver, pre-driver, termination and threshold DAC |

## Reset retimer

The subcircuit is `reset_retimer` in `circuits/reset_retimer.sp`, one a channel, placed where the clock pair enters the channel. Its own clock receiver clocks one flop that samples the logic's `div_rst` on the falling edge of ck1 and takes its metastability, and `rst_driver` drives the line to the 18 pins. Route `retimed_rst` beside `ck_p` and `ck_n`, so that each pin's flop, on the falling edge of its own ck1, samples a signal that changed one period earlier and every pin leaves reset on the same edge. The path from `div_rst` to `phy_clk` passes two falling-edge flops, as a synchroniser inside each pin would, so the latency of step 2 of the bring-up holds.

| Port | Direction | Use |
|---|---|---|
| `ck_p`, `ck_n` | in | the channel's 1 GHz clock at its entry |
| `div_rst` | in | from the logic's `word_clk` flop |
| `retimed_rst` | out | to `retimed_rst` of every pin, about 270 fF of line and flop inputs |
| `vdd`, `vss` | supply | core |

The reset bench places 18 pins at a 60 um pitch on wire estimates of the clock pair and the line, and releases `div_rst` midway in the ck1 period, at the retimer's own decision instant and at the instant where flops inside the pins would decide (`signoff sim signoff/hazpod.toml reset --corner tt,ss,ff` of 2026-12-22, transistors). It is outside the sign-off, because no row of the specification uses it.

| Figure | tt | ss | ff |
|---|---|---|---|
| Spread of the 18 pins' first `phy_clk` rising edge, worst phase (ps) | 34.6 | 31.7 | 34.3 |
| Setup of `retimed_rst` at the pins' flops, smallest (ps) | 624 | 409 | 727 |
| Hold of `retimed_rst` at the pins' flops, smallest (ps) | 307 | 444 | 211 |
| `div_rst` release to pin 0's first `phy_clk` rising edge (ns) | 8.62 | 8.85 | 8.46 |

One pin a ck1 period off would show a spread of about 1,000 ps. The spread is the clock skew along the pair.

## ZQ block

The subcircuit is `zq_cal` in `circuits/zq_cal.sp`, one a channel. A second pull-up replica and a pull-down replica share an internal node, and a select lets the one comparator serve both searches.

| Port | Direction | Use |
|---|---|---|
| `zq` | pad | 240 ohm to VSSQ off chip |
| `pu0` to `pu5`, `pd0` to `pd5` | in | `pu_code` and `pd_code` from the logic |
| `sel` | in | `zq_sel`, 0 for the pad and 1 for the internal node |
| `clk` | in | comparator clock, the latch regenerates while it is high |
| `vbn` | in | NMOS bias from a `bias` block |
| `cmp` | out | `zq_cmp`, high when the selected node is above VDDQ/2 |
| `vdd`, `vss`, `vddq`, `vssq` | supply | core and I/O supplies |

One comparator decision at 2 mV overdrive takes 0.33, 0.50 and 0.22 ns at tt, ss and ff (zq bench of the sign-off run of 2026-12-22, transistors), well inside the four word clocks that the logic waits after each code change.

## Channel logic

`hazpod_channel` in `rtl/` serves 18 pins. Pins 0 to 7 are the DQ of byte 0, pins 8 to 15 those of byte 1, and pins 16 and 17 the two DBI pins. Bit 0 of each 16-bit word is the earliest. Its even bits come from the slicers on `rckb` (paths 2 and 3) and its odd bits from those on `rck` (paths 0 and 1), so the path names follow the circuit and not the bit order of the word.

```
 wr_data 16 x 16 b --> DBI-DC encode --> tx_gear 16:8 -------------> tx_data  (18 pins, phy_clk)
 rd_data 16 x 16 b <-- DBI-DC decode <-- slip <-- rx_gear 8:16 <---- rx_data  (18 pins, phy_clk)
 register bus <--> hazpod_regs <--> hazpod_train <--> prbs --> codes of every pin, zq_sel <-- zq_cmp
```

| Module | Function |
|---|---|
| `hazpod_regs` | modes, codes, status flags, checker error count and training time |
| `hazpod_train` | ZQ, read delay sweep, threshold adaptation and bit slip, each ending in done, fail or time-out |
| `prbs` | PRBS7 and PRBS15 generator, and a self-synchronising checker that also counts every run of 7 (15) zeros, with a free-running mode seeded at lock |
| `dbi_dc` | DBI-DC encoder and decoder of one byte |
| `tx_gear`, `rx_gear` | 16 to 8 bits and 8 to 16 bits across the crossing edge, with a read slip of 0 to 31 bits, where slips 0 to 15 read the word one word later |
| `reset_sync` | reset synchroniser of the word domain |

### Ports

| Port | Direction | Domain | Use |
|---|---|---|---|
| `word_clk`, `rst_n` | in | | 125 MHz word clock, reset (active low) |
| `phy_clk` | in | | 250 MHz from the divider of pin 0 |
| `reg_write`, `reg_addr[7:0]`, `reg_wdata[15:0]` | in | `word_clk` | register writes |
| `reg_rdata[15:0]` | out | `word_clk` | register read of `reg_addr` |
| `wr_data[15:0][15:0]` | in | `word_clk` | 16 UI of each DQ pin, UI 0 first |
| `rd_data[15:0][15:0]` | out | `word_clk` | read words after slip and DBI-DC decoding |
| `dram_pattern[1:0]` | out | `word_clk` | pattern the DRAM must send, data (0), PRBS7 (1) or the marked pattern (2) |
| `tx_data[17:0][7:0]` | out | `phy_clk` | write word of each pin |
| `rx_data[17:0][7:0]` | in | `phy_clk` | read word of each pin |
| `div_rst`, `tx_en`, `odt_en` | out | `word_clk` | divider reset, write drive, read termination |
| `pu_code[5:0]`, `pd_code[5:0]`, `sr_code[1:0]` | out | static | legs of every pin and of `zq_cal` |
| `zq_sel` | out | `word_clk` | comparator select, 0 for the pad and 1 for the internal node |
| `zq_cmp` | in | asynchronous | comparator decision, synchronised inside |
| `dly_code[17:0][5:0]`, `rx_edge_sel[17:0]` | out | static | read delay and retiming edge of each pin |
| `vth0_code` to `vth3_code`, each `[17:0][6:0]` | out | static | four thresholds of each pin |

### Registers

All registers are 16 bits wide on `word_clk`. While a training runs, writes to ZQ, VTH_START, UI_CODES and the pin registers are ignored, and writes to CTRL, PIN and ERRORS are taken. The start bit and CTRL[5] read as 0.

| Address | Name | Fields | Reset |
|---|---|---|---|
| 0x00 | CTRL | [0] start, [1] `tx_en`, [2] `odt_en`, [3] `dbi_en`, [4] prbs15, [6] prbs_tx on the selected pin, [7] check_run on the selected pin, [11:8] step enables (ZQ, delay, thresholds, slip) | 0x0F00 |
| 0x01 | STATUS | [0] busy, then done, fail and time-out of ZQ [3:1], delay [6:4], thresholds [9:7] and slip [12:10] | 0 |
| 0x02 | ZQ | [5:0] `pu_code`, [11:6] `pd_code`, [13:12] `sr_code`, [14] `zq_sel` | 32, 32, 1, 0 |
| 0x03 | PIN | [4:0] selected pin, [12:8] pin of the last fail or time-out | 0 |
| 0x04 | ERRORS | checker errors while check_run is set, saturating, cleared by any write | 0 |
| 0x05, 0x06 | TIME_LO, TIME_HI | word clocks of the last training, 20 bits | 0 |
| 0x07 | VTH_START | [6:0] threshold code for 0.7 VDDQ | 66 |
| 0x08 | UI_CODES | [5:0] one UI in delay codes, used by the delay rule | 42 |
| 0x40 + 4p | PIN_DELAY | [5:0] `dly_code`, [8] `rx_edge_sel`, [15:11] slip | 32, 1, 16 |
| 0x41 + 4p | PIN_VTH_EVEN | [6:0] `vth0_code`, [14:8] `vth1_code` | 66, 66 |
| 0x42 + 4p | PIN_VTH_ODD | [6:0] `vth2_code`, [14:8] `vth3_code` | 66, 66 |
| 0x43 + 4p | PIN_WINDOW | [6:0] length in codes of the window that holds the delay code | 0 |

The reset of UI_CODES is 500 ps over the mean settled delay step at tt. A slip of 16 passes the word as it arrives.

### Training

Writing start runs the enabled steps in order. The first step that ends in fail or time-out stops the training with its flag set. A whole training of 18 pins takes about 50,300 word clocks (0.40 ms) on the link model.

1. ZQ. `pu_code` steps from 32 against the reference on the `zq` pad until the comparator toggles, and the weakest code that reaches 240 ohm is kept. The comparator then looks at the internal node, and `pd_code` steps against the second pull-up replica, keeping the strongest code at or above it. Each decision waits four word clocks. A comparator that never changes holds the search at code 0 or 63 until the time-out of 512 word clocks, so a missing reference resistor ends in the time-out flag. A comparator that changes only at code 0 or 63 ends in fail.
2. Read delay, pin by pin, with the DRAM sending PRBS7. All four thresholds sit at VTH_START. At each of the 64 codes the checker is held for four words, resynchronises for one and counts errors over eight (128 bits). Code 0 follows a jump from the last code, so it waits four more words (32 ns) for the delay line to settle. The centre of the widest error-free window that the sweep does not cut is kept. Where the sweep cuts every window at code 0 or 63, the code lies half a UI (UI_CODES) from the middle of the failing gap, inside the cut window that holds it. No window, all 64 codes passing, or a window under a quarter UI ends in fail. `rx_edge_sel` is set to 1 by the retiming rule of the pin.
3. Thresholds, pin by pin. The checker locks on four clean words and then runs free from that state to give the expected bits. Each path tracks the upper and then the lower data level by sign-sign votes (four votes a step over 160 words, then a 64-word mean), using the bits whose expected and received previous bits select that path. The threshold of the path is the mean of its two levels. A level tracked to code 0 or 127 ends in fail.
4. Bit slip, pin by pin. The DRAM sends the marked pattern 0x179F17AF (32 UI, with 32 distinct 16-bit windows) on every wire, rotated by the place of the wire in its byte so that no UI holds more than four zeros on nine wires. Pins 0 and 8 search slips 8 to 23 and note which half of the pattern arrives on even words. The other wires of each byte then search slips 0 to 31 for the same half until it matches for four words in a row. The nine wires of a byte are thus aligned within 8 UI before and 7 UI after the first one. Larger skew is left to your controller.

![Training of pin 0 on the link model at tt](training_trace.png)

The trace shows pin 0 in the tt lane of the sign-off run, with the logic in Icarus on the link model. The delay sweep fails at both ends of the window that it keeps, and each path threshold tracks its upper level, then its lower level, and settles at their mean.

## Power

The lane meters each supply in its read and write runs, and meters the share of VDDQ taken by the threshold DAC and by the pre-driver apart. The line is the termination and driver current through the pad, with the DRAM termination on write. The receiver core is the receiver supply with the DAC string. The clock path is the clock receiver, the dividers, the read delay line and its buffer, which run in both modes, with one eighteenth of the channel's reset retimer. Figures are in pJ/bit at 2 Gb/s, from the lane of the sign-off run (transistors).

| Figure | tt | ss | ff |
|---|---|---|---|
| Read: line and termination | 3.64 | 3.27 | 4.05 |
| Read: receiver core (`rx_core_energy_pj_per_bit`) | 3.70 | 2.82 | 4.66 |
| Read: clock path | 3.73 | 3.52 | 4.55 |
| Read: idle pre-driver | 0.06 | 0.07 | 0.05 |
| Read, all in (`read_energy_pj_per_bit`) | 11.12 | 9.69 | 13.30 |
| Write: line, with the DRAM termination | 3.83 | 3.60 | 4.31 |
| Write: serialiser and pre-driver | 0.56 | 0.58 | 0.58 |
| Write: clock path | 3.59 | 3.40 | 4.39 |
| Write: transmitter with its clock (`tx_core_energy_pj_per_bit`) | 4.15 | 3.98 | 4.97 |
| Write: idle receiver | 1.14 | 0.95 | 1.38 |
| Write, all in (`write_energy_pj_per_bit`) | 9.12 | 8.53 | 10.66 |

The local bias of the delay line draws 2.4 mA more at tt and adds about 1.5 pJ/bit to the clock path. The clock wiring of the drawn slicers adds about 0.05 pJ/bit more. The bounce bench places the `decap` block on VDDQ, 1,215, 1,337 and 1,094 pF at tt, ss and ff.

## IBIS and AMI models

### IBIS file

`ibis/hazpod.ibs` describes the pin to board and package teams. Its pin `DQ` points to the model selector `hazpod_dq`, which offers one model for each direction of the pin. Every table comes from ngspice runs of the transistor `pod_driver` (pre-driver, legs and `pad_esd`) with the four preamps and the threshold DAC idle on the same pad. Each corner runs on the codes that the logic's ZQ step finds on that corner's transistor ZQ tables (see [Trained codes](#trained-codes)), with transmit de-emphasis off. The typ, min and max columns hold tt, ss and ff. C_comp is the exception, because IBIS asks for its smallest value under min and its largest under max, so the file's header records the value of each corner.

| Model | Model_type | Mode | C_comp at tt, ss, ff (fF) |
|---|---|---|---|
| `hazpod_io` | I/O | write, `tx_en` high | 560, 555, 571 |
| `hazpod_rx` | Input | read, `odt_en` high, with the 60 ohm termination in [POWER Clamp] and the AMI receiver in [Algorithmic Model] | 482, 470, 499 |

C_comp is the die's capacitance at 0.7 VDDQ and 1 GHz plus the pad's share of the 200 fF pad load. The waveforms and [Ramp] drive 60 ohm to VDDQ, the POD load. The DQ package values are 0, because the project's channel model starts at the pad and holds no DQ package trace, so your channel must hold it. The shared path of 50 mohm and 0.25 nH that brings VDDQ and VSSQ to the die is given on the VDDQ and VSSQ pins, and [Pin Mapping] ties the pull-down and GND clamp to VSSQ and the pull-up, POWER clamp and termination to VDDQ, so a power-aware simulator takes the supply currents from the [Composite Current] table of each waveform. The file has no [ISSO PU] or [ISSO PD] tables yet. [Receiver Thresholds] gives 0.7 VDDQ as Vth, Vinh and Vinl 10 mV either side of it, and the ends of the threshold DAC as Vth_min and Vth_max. These facts and the C_comp figures (a `signoff sim` run of the ibis bench of 2026-12-21, transistors) come from `ibis/README.md`, the user guide of the file.

The Executable line of `hazpod_rx` names the platform `Linux_gcc_64`, because IBIS ends that field with the word size. A simulator looks for the AMI files beside the IBIS file, so copy `build/ami/hazpod_rx.so` and `ami/hazpod_rx.ami` next to `hazpod.ibs`. Run `make ibis` to write the file again whenever the driver, the pre-driver, the receiver's pad load or the ZQ loop changes. The ibis bench compares the committed tables with a fresh run at each corner, which gives the `ibis_tables` row.

### AMI library

The library `hazpod_rx.so` models the receiver of one pin with the equations of the link model. Each of the four preamps takes the pad less its own threshold through the static transfer measured at that threshold, one pole and a delay. The speculative DFE chooses the path of each decision from the previous decision, and the slicer averages the chosen path over its aperture, centred on its sampling instant, and compares the average with 0 V. `AMI_GetWave` runs all of this on the pad waveform. The file declares `AMI_Version` 7.1, and the library adds the reserved `DC_Offset` to every sample before the thresholds, so a waveform centred on 0 V decides as the pad does. With `Training` at `Impulse`, `AMI_Init` places the clock at the centre of the widest passing window of the through response and each threshold half the first post-cursor about `DC_Offset`, as read training does on the chip, and returns them as `Trained_Clock_Edge`, `Trained_Threshold_High` and `Trained_Threshold_Low`. It returns the impulse response through the chord gain of the preamp over the eye's inner levels (`Init_Gain`), its pole and its delay, with the DFE's feedback taken out of the through column. This linear path gives an eye 0.88 to 0.94 of the `AMI_GetWave` eye on the project's model pad, so use `AMI_GetWave` when the margin matters.

`make ami` builds the library from `ami/hazpod_rx.cpp` with g++, and it loads in pyibis-ami. Note that pyibis-ami discards the return values of `AMI_Init` and `AMI_GetWave`, so check them yourself or call the library through the `Library` class of `lane/ami.py`, which raises `AmiError` when either returns 0. Every parameter below must be given. A missing, unknown, repeated or unreadable parameter makes `AMI_Init` return 0 with a message that names it.

| Parameter | Unit | Meaning |
|---|---|---|
| `DC_Offset` | V | level that the channel tool removed from the waveform (reserved) |
| `Training` | | `Impulse` (clock and thresholds trained in `AMI_Init`) or `Fixed` (the parameters below) |
| `Output` | | `Decision`, or `Preamp0` to `Preamp3` for the output of one preamp |
| `Transfer_Reference` | V | thresholds at which the preamp's transfer was measured, increasing |
| `Transfer` | V | rows of the preamp input (pad less threshold) followed by the output at each threshold |
| `Preamp_Time_Constant` | s | time constant of the preamp's pole |
| `Preamp_Delay` | s | delay after the pole, not negative |
| `Threshold_Even_High`, `Threshold_Even_Low`, `Threshold_Odd_High`, `Threshold_Odd_Low` | V | thresholds of paths 0 to 3 |
| `Slicer_Offset` | V | input-referred offset, added to every threshold for the decisions |
| `Slicer_Aperture` | s | width of the aperture window |
| `Slicer_Instant` | s | centre of the window after the master's closing edge |
| `Clock_Edge` | s | closing edge of the first decision's master, from the first sample |

With `Output` set to `Decision`, the waveform shows the path of the next decision, so its average over the aperture at each sampling instant is the decided value. `AMI_GetWave` also returns the Model_Specific output `Decisions`, a string of the bits decided during that call, oldest first. Decision 0 is taken on `rckb`, with the previous bit taken as 0.

The parameter file `ami/hazpod_rx.ami` holds the tt model of `tests/cases/model_tt.json` at the threshold and delay codes that the logic trained at tt. To write it again after the model file changes, run:

```
build/venv/bin/python -m lane.ami tests/cases/model_tt.json 77 57 77 57 24 ami/hazpod_rx.ami
```

At each corner the lane writes the parameter file from the model it has just built and the logic's trained codes, runs the library for each of `Preamp0` to `Preamp3` on the model's own pad and folds the eye exactly as it folds the model's, which gives the AMI rows. These facts come from `ami/README.md`, the user guide of the library.

## PAM3 mode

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

The transistor and model figures come from the lane and model runs of the CI run named under [Results](#results). The model takes the pad's mid level from an operating point of the pin with the DRAM in its mid state, and the model's pad then follows the transistors' within 7 mV on every transition at tt. The upper eye is still closed on transistors, because the threshold DAC's outputs settle with a time constant near 300 ns and the lane steps the codes at the mode change, 8 ns before the burst. During the burst the upper threshold lies 8 to 11 codes below its code and the lower one 3 to 4 codes above. With the DAC held at the model's codes, a scratch run of the pad front at tt (transistors, schematic, 2026-12-23) gave eyes within 11.3% of the model's in height and 5.6% in width. Until the DAC gains a fast-settling mode, you must allow about 1 us after a mode change before a PAM3 read.

The preamp's peaking mode, with `peak` driven from `pam3_en`, read the tt burst without error and gave the model no PAM3 error at any corner, but its source switches cost the NRZ model's eye-height agreement (27.8% at tt against the 20% limit), and a separate peaking pair cost NRZ read errors, so it stays on its own branch. The PAM3 write was estimated from the driver's six transition responses at the DRAM end (`make pam3write`, outside CI). On that estimate no one-symbol post tap, slew code or placement of the mid level opens both eyes at the DRAM's fixed thresholds, because the channel leaves a cursor of 0.56 to 0.60 of a step where about 0.67 is needed (best margin -31, -39 and -24 mV at tt, ss and ff, pam3write bench of 2026-12-23). The fold below shows the PAM3 read burst at the pad at tt, drawn by `python3 -m lane.plot_pam3_eye` from the tt read run of the CI run of 2026-12-22.

![PAM3 read at the pad](pam3_pad_eye_tt.png)

## Results

The figures come from the sign-off run of the clean-clone CI run of 2026-12-23 (`signoff run signoff/hazpod.toml`), unless a table names another run. The source column names the bench and what it simulates:

- Transistors: an ngspice run of the PDK devices, with every block from its schematic and estimated wire loads, and the slicer from its extracted layout wherever the bench holds a slicer.
- Extracted slicer: the slicer alone from its extracted layout, in the slicer bench.
- Model: the link model of this project, built from the block runs of the same sign-off run at the same corner.
- AMI library: the receiver library of [IBIS and AMI models](#ibis-and-ami-models), which the lane runs on the link model's pad with the parameters of that corner's model and trained codes.
- RTL: the channel logic in Icarus, run against the link model.

The read lane compares 153 or 154 bits and the write lane 141. This shows that the link works on transistors but proves no low error rate, and the ngspice devices make no noise in a transient run. The link model carries the long run, with the noise and jitter stated under [Link model](#link-model).

### Rows of the specification

| Figure | Row | Limit | tt | ss | ff | Source |
|---|---|---|---|---|---|---|
| Read PRBS7 errors at 2 Gb/s through pads and channel | `read_prbs_typical` (tt), `read_prbs_corners` | 0 | 0 | 0 | 0 | transistors, lane |
| Read bits compared after the preamble | `read_prbs_bits` | at least 127 | 154 | 153 | 154 | transistors, lane |
| Write PRBS7 errors at the DRAM end, receiver on the pad | `write_prbs_corners` | 0 | 0 | 0 | 0 | transistors, lane |
| Write bits compared | `write_prbs_bits` | at least 127 | 141 | 141 | 141 | transistors, lane |
| Read eye at the preamp outputs, halves above and below 0 V (mV) | `read_eye_height` | reported | 309, 351 | 284, 334 | 334, 387 | transistors, lane |
| Read eye width at 0 V, common to the four paths (ps) | `read_eye_width` | reported | 374 | 369 | 375 | transistors, lane |
| Model against transistors, eye height of the worse half (%) | `model_eye_height` | at most 20 | 13.5 | 9.8 | 12.3 | model and transistors, lane |
| Model against transistors, eye width (%) | `model_eye_width` | at most 20 | 8.6 | 10.1 | 8.1 | model and transistors, lane |
| AMI library against transistors, eye height of the worse half (%) | `ami_eye_height` | at most 20 | 13.5 | 9.8 | 12.3 | AMI library on the model's pad, lane |
| AMI library against transistors, eye width (%) | `ami_eye_width` | at most 20 | 8.6 | 10.1 | 8.1 | AMI library on the model's pad, lane |
| Receiver and read clock energy, termination included (pJ/bit) | `rx_energy` | reported | 11.1 | 9.7 | 13.3 | transistors, lane |
| Serialiser, pre-driver and driver energy, far-end termination included (pJ/bit) | `tx_energy` | reported | 4.4 | 4.2 | 4.9 | transistors, lane |
| Read errors after training by the logic, with the stated noise and jitter | `model_read_errors` | 0 | 0 | 0 | 0 | model, model bench |
| Bits compared in the long run | `model_read_bits` | at least 100,000 | 131,056 | 131,056 | 131,056 | model, model bench |
| Timing margin at a bit error ratio of 1e-12 (UI) | `model_margin` | at least 0.25 (stretch) | 0.556 | 0.488 | 0.597 | model estimate, model bench |
| Slicer, 20 mV input to 90% of its held output after a large input (ps) | `slicer_resolution` | at most 450 | 208 | 255 | 190 | extracted slicer, slicer bench |
| Peak-fT current density of the data device (mA/um) | `slicer_peak_ft_density` | reported | 0.34 | 0.26 | 0.40 | transistors, slicer bench |
| Data-pair current density (mA/um) | `slicer_data_density` | reported | 0.24 | 0.15 | 0.36 | transistors, slicer bench |
| Threshold error after 7-bit trim, worst of 20 mismatch samples (mV) | `threshold_trim` | at most 10 | 6.6 | | | transistors, dac bench |
| Threshold error before trim, worst of 20 mismatch samples (mV) | `threshold_raw_error` | reported | 24.1 | | | transistors, dac bench |
| Lowest threshold of the DAC (V) | `dac_span_low` | at most 0.60 | 0.459 | 0.436 | 0.483 | transistors, dac bench |
| Highest threshold of the DAC (V) | `dac_span_high` | at least 1.10 | 1.200 | 1.140 | 1.260 | transistors, dac bench |
| Pull-down at VDDQ/2 (ohm) | `zq_pulldown` | 36 to 44 | 40.6 | 40.1 | 39.4 | transistors, zq bench |
| Termination at VDDQ/2 (ohm) | `zq_termination` | 54 to 66 | 59.7 | 59.8 | 59.0 | transistors, zq bench |
| VSSQ bounce, eight drivers, worst DBI-permitted pattern (mV peak to peak) | `vssq_bounce` | at most 150 | 134.4 | 134.5 | 146.0 | transistors, sso bench |
| On-die decoupling in the bounce bench (pF) | `sso_decap` | reported | 1,215 | 1,337 | 1,094 | transistors, sso bench |
| Read delay range, settled (ps) | `read_delay_range` | at least 500 | 750 | 831 | 605 | transistors, delay bench |
| Largest delay step, settled (ps) | `read_delay_step` | at most 20 | 13.7 | 15.3 | 10.5 | transistors, delay bench |
| Smallest delay step, settled (ps) | `read_delay_monotonic` | at least 0 | 10.1 | 10.0 | 8.2 | transistors, delay bench |
| Read words retimed wrongly over the whole delay range and every reset phase | `read_retiming` | 0 | 0 | 0 | 0 | transistors, rxdig bench |
| IBIS tables against a fresh ngspice run of the driver, of full scale (%) | `ibis_tables` | at most 2 | 0.0007 | 0.0007 | 0.0009 | transistors, ibis bench |
| Logic bench cases failed | `logic_bench` | 0 | 0 | | | RTL, logic bench |
| Logic bench cases run | `logic_cases` | at least 8 | 23 | | | RTL, logic bench |
| Logic outputs unknown after reset | `logic_reset` | 0 | 0 | | | RTL, logic bench |
| Time-out flags with the ZQ reference resistor missing | `logic_zq_timeout` | at least 1 | 4 | | | RTL, logic bench |

The logic rows are judged at tt only, because no corner bears on RTL. The mismatch run of the DAC bench is recorded at tt only. The read eye and its width are taken at the decision level of each path, 0 V at the preamp output, because each preamp subtracts the threshold of its path.

### Logic flow

`make flow` takes the channel logic through the PDK's stock OpenROAD flow and times the routed logic at the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners with a 5% derate, as the sign-off's `flow` bench does. `word_clk` is constrained at 125 MHz and `phy_clk` at 250 MHz, with `phy_clk` following the word edge by the divider latency less one word period, so the gears cross on the default setup edge.

| Figure | Row | Limit | Slow | Fast | Source |
|---|---|---|---|---|---|
| Detailed-route DRC violations | `flow_route` | 0 | 0 | | routed logic, flow bench |
| Antenna violations | `flow_antenna` | 0 | 0 | | routed logic, flow bench |
| Setup slack with a 5% derate (ns) | `flow_setup_slow`, `flow_setup_fast` | at least 0 | +0.059 | +0.802 | routed logic, flow bench |
| Hold slack with a 5% derate (ns) | `flow_hold_slow`, `flow_hold_fast` | at least 0 | +0.307 | +0.091 | routed logic, flow bench |
| On-chip variation derate applied by OpenSTA (%) | `flow_derate` | at least 5 | 5 | | routed logic, flow bench |
| Standard cells of the routed logic | `flow_cells` | reported | 16,477 | | routed logic, flow bench |

The flow rows are judged once, because the flow times its own corners. The flow ran in 31 minutes of wall time and 57 CPU minutes at 2 threads.

### Trained codes

Every static code comes from the channel logic, trained in Icarus on the link model that the lane builds from its own block runs at the same corner. The lane runs the ZQ step first on the tables of the ZQ block, because the pad levels and S-parameters of the channel need the termination code, and then the whole training on the finished model.

| Figure | tt | ss | ff | Source |
|---|---|---|---|---|
| `dly_code` trained on the model, and the best code on transistors at the slicer's instant | 23, 21 | 38, 35 | 49, 46 | logic on the model, and transistors, lane |
| Thresholds (`vth0_code` to `vth3_code`) | 77, 57, 77, 57 | 77, 57, 77, 57 | 77, 58, 76, 58 | logic on the model, lane |
| `pu_code`, `pd_code`, `sr_code` | 37, 34, 1 | 57, 56, 2 | 24, 25, 0 | logic on the ZQ tables, lane and zq bench |
| Whole training of 18 pins (word clocks) | 50,301 | 50,384 | 50,156 | logic on the model, logic bench at tt (model files in `tests/cases/`) and lane |

### Driver edges

The tx bench clocks the serialiser from a 1 GHz clock through the real clock receiver and dividers (`signoff sim signoff/hazpod.toml tx --corner tt,ss,ff` of 2026-12-22, transistors). These are budgets of the design, not rows of the specification.

| Figure | Budget | tt | ss | ff |
|---|---|---|---|---|
| Pad edge 10 to 90% into the 45 ohm line, fall and rise (ps) | 230 to 280 | 249, 254 | 243, 262 | 261, 254 |
| Isolated zero and one at the pad into 60 ohm and 200 fF, no line (ps) | 440 to 560 | 468, 505 | 484, 462 | 472, 520 |
| Bits missed on the lossless line | 0 of 56 | 0 | 0 | 0 |

The eight drivers of the bounce bench switch together in DBI-permitted periods of 2 to 8 UI, and the 2 UI period is the worst at every corner. Stepping `tx_en` and the codes on all eight at once bounces VSSQ by about 72 mV at tt.

### Link model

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

The columns come from the model bench of the clean-clone CI run of 2026-12-23, built from block runs with the extracted slicer. The margin fell from about 0.79 UI to the figures above once the eye was taken over the whole edge responses and random data with independent aggressors, rather than one PRBS7 period, and once the supply jitter and duty error entered the budget. A 50 fF slip of the preamp's output wire load (half the planted fault's) lowers the tt margin from 0.557 to 0.458 UI with no error, so it moves the margin row but trips no gating row. The model's eye is still about 33 ps wider than the transistors' at tt, a gap that the preamp's block runs do not explain. 

![Channel insertion loss and crosstalk](channel_loss.png)

![Read eye at the preamp outputs, tt, transistors](read_eye_tt.png)

![Bathtub of the link model at tt](bathtub_tt.png)

The read eye is drawn from the tt read run of the lane on transistors. The bathtub is drawn from the tt long run of the model bench.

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

The bounce bench misses 150 mV with fast transistors at the crossed corners, 163.0 mV when hot at low supply with fast passives and 201.4 mV when cold with slow passives, where the 2 and 3 UI periods read 201.4 and 186.1 mV against 125 to 131 mV for longer periods. The pre-driver's stagger follows its rppd and MIM, which the slew code taken from the pull-down code does not see, and two lower-ESR decap branches brought the first corner only to 160.4 and 159.2 mV. A slew calibration that sees the stagger's passives needs a replica of the stagger in `zq_cal` and a training step in the logic, and is not built. The reset bench found no operating point at slow and cold until it gained the operating-point shunt of the rxdig and tx decks.

### Mode changes

`make turnaround` reads about 100 bits on the whole pin, writes an 80-bit burst and reads again. `tx_en` and `odt_en` switch on word boundaries, `tx_en` rises on the first word boundary of the burst, and the line is idle at the pin for at least 2 UI on each side of the burst. The rows come from `signoff sim signoff/hazpod.toml turnaround` of 2026-12-23 (schematic transistors, on the netlists of this release), the ss row with a 1 Tohm shunt on every node, without which the whole pin's operating point was singular at ss. This run is outside the sign-off.

| Corner | First read errors | Write errors at the DRAM, 80 bits | Errors in the first 32 read bits after the burst | Threshold shift 8 ns after the last write bit (mV) |
|---|---|---|---|---|
| tt | 0 in 102 | 0 | 0 | -0.28 to -0.15 |
| ss | 0 in 109 | 0 | 0 | +0.64 to +0.74 |
| ff | 0 in 102 | 0 | 0 | -0.58 to -0.48 |

### Slicer layout

![Slicer layout](slicer_layout.png)

The slicer is drawn by `layout/slicer.py` with the kit's PCells as one column on its differential axis, the master latch below the substrate tie that crosses the cell and the slave above it. Each data and regeneration pair is a row of two two-finger devices, each with its own inner drain, mirrored about the axis, so both outputs of a latch carry the same drawn drain (2.466 pm2 on the slave outputs and 0.950 pm2 on the master outputs). The master's output buses end below the slave's data row and the slave's start above it, so the outputs of the two latches never run side by side, and the neutralisers are sized on the extraction. The inputs leave on Metal2 at the cell's sides. Each clock is taken out to both sides of the axis, `ck` on Metal3 and `ckb` on Metal4, so both clocks load the two halves alike. The rppd loads stand beside the latches, and a substrate-tie ring encloses the cell. Every bench and the lane simulate Magic's capacitance extraction of this layout through the `layout` key of `signoff/hazpod.toml`, and `signoff/slicer.toml` holds the drawn slicer alone to the kit's KLayout rule deck, netgen's LVS and the resolution row. The slicer bench loads each output with 2 fF for the wire to the converter.

| Figure | tt | ss | ff |
|---|---|---|---|
| 20 mV to 90% of the held output (ps), schematic and extracted | 179.2, 207.5 | 211.4, 255.0 | 166.9, 189.6 |
| Threshold after a one and after a zero (mV), extracted | -0.55, -0.31 | -0.53, -0.31 | -0.19, -0.31 |
| Same, schematic (mV apart) | 6.05 | 7.70 | 6.78 |
| Smallest input decided after a long run of the other bit (mV), extracted | 2.06 | 5.12 | 2.10 |
| Held and tracking swing (V), extracted | 0.92, 1.03 | 0.79, 0.94 | 1.00, 1.09 |

These come from the slicer bench (`signoff sim signoff/hazpod.toml slicer --corner tt,ss,ff`, 2026-12-22), on the extraction and on the schematic without the `layout` key. The memory case ramps the slicer's input by 0.4 mV a bit up to +10 mV and back, and reads the input at which the decision flips after a one and after a zero. Before the buses were separated, the extracted slicer's thresholds after a one and a zero lay 12.5 mV apart at tt. The schematic, which carries no wiring, leans against its last decision by 6 to 8 mV with the neutralisers sized for the drawn cell. The layout covers 13.7 by 29.6 um (405.8 um2), and its extraction holds 38.5 fF of wiring capacitance (`signoff run signoff/slicer.toml`, 2026-12-22). Magic's netlist gives each neutraliser, whose source and drain are one net, that net's whole diffusion on top of its own, which slows the 20 mV decision by about 7 ps at tt and does not move the thresholds. This is on the pending list, and `layout/diffusion.py` reads each net's drawn diffusion in its place.

## Open items

Every row of the specification is met at tt, ss and ff. The bounce row misses at two crossed corners, the PAM3 mode does not work yet, and the items below are budgets of the design that are missed. They bear on how you use the pin.

| Item | State |
|---|---|
| Delay drift after the clock starts | At the third clock edge after the clock starts, the read delay lies 4.5 ps from its settled value at ss, against a budget of 1 ps, and 13.7 ps at the slow and cold crossed corner. tt and ff are within 0.4 ps. Every corner settles within 0.1 ps 32 ns after a full code jump, and the training waits that long after each jump. This is the best of three recorded attempts (local bias diodes of 2.4 mA, longer source devices, MIM on the bias nodes). If you change a delay code by hand, wait 32 ns before you read. |
| Pad edges at the crossed corners | The pad edges miss the 230 to 280 ps budget at three crossed corners (123 and 152 ps fast and hot at low supply, 198 and 206 ps with ss devices and fast passives, and a fall still moving 580 ps after it starts with ff devices and slow passives). The tx bench drives the codes of the locked corners there, and `sr_code` follows `pd_code`, which does not see the MIM and rppd of the pre-driver stagger. No bit is missed. The bounce bench that the edge floor protects runs at tt, ss and ff only. |
| Bounce at crossed corners | The VSSQ bounce reaches 163.0 mV with ff devices, 125 C, 1.14 V and fast passives, and 201.4 mV with ff devices, -40 C, 1.26 V and slow passives, against 150 mV (`make crossed`, 2026-12-22). It also misses 150 mV with ff devices at 1.26 V and 125 C, a crossing that `make crossed` does not run, and the slowest slew code does not bring it within the limit there. The pre-driver's stagger follows its rppd and MIM, which `sr_code` does not see. |
| PAM3 mode | Both PAM3 eyes are closed in the link model without the DFE, the read burst on transistors is decided on thresholds that settle over about 1 us after a mode change, and the write eyes at the DRAM end are closed, which no one-symbol post tap opens on this channel. The PAM3 level mismatch is 0.85 to 0.89 against 0.95. The preamp's peaking mode and the logic's PAM3 mode are not yet in the product. See [PAM3 mode](#pam3-mode). |
| Logic size | The channel logic maps to 11,296 cells (Yosys and abc on the typical IHP library, `make synth`) against a plan of 6,000, which was set so that the flow ends in about 10 minutes. The flow takes about 30 minutes at 2 threads and runs at 6 in CI. The per-pin registers, the crossing registers of the gears and the slip multiplexers alone come to about 7,000, the whole-word slip added one 16-bit register a pin, and the changes that close the flow's timing added about 730. |

## Views

| View | Files | State |
|---|---|---|
| Pin netlist | `circuits/`, parent `hazpod_pin` | ships |
| Channel reset retimer | `circuits/reset_retimer.sp`, one a channel | ships, checked by the reset bench (`make reset`) |
| Channel logic | `rtl/`, top `hazpod_channel` | ships, lint with `make lint`, map with `make synth`, place and route with `make flow` |
| Slicer layout | `layout/slicer.py`, drawn into `build/gds/slicer.gds` by `make layout` | ships |
| Link model | `model/`, with the model files of tt, ss and ff in `tests/cases/` (`make model-cases`) | ships, long run with `make model` |
| IBIS model of the pin | `ibis/hazpod.ibs`, with typical, slow and fast tables | ships, written with `make ibis` and checked by the ibis bench |
| IBIS-AMI receiver | `build/ami/hazpod_rx.so` built from `ami/hazpod_rx.cpp` by `make ami`, with `ami/hazpod_rx.ami` | ships, checked against the transistors in the lane |
| Datasheet | `doc/datasheet.md` | this file |

The link model holds the channel S-parameters and edge responses, the preamp, slicer, DAC, delay and ZQ tables, the bit-by-bit read path, and the long run with its statistical eye. To reproduce the results you need the IHP SG13G2 PDK under `$PDK_ROOT`, ngspice 45, Python 3.11, g++, Icarus Verilog 13, Verilator, Yosys with `read_slang` and the `signoff` command. `signoff run signoff/hazpod.toml` runs every row above. Only a run whose last line is `SIGNOFF PASS` is signed off, and `SIGNOFF OPEN` means that every failure is on the pending list `signoff/pending`, which also lists the budgets of the design that are missed.
