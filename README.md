# Hazpod

Hazpod is one DQ pin of a GDDR-style memory-controller PHY in IHP SG13G2 1.2 V CMOS. It sends and receives one single-ended bit at 2 Gb/s NRZ over a pseudo-open-drain (POD) link to a DRAM, and its read clock is trained against the data by a 6-bit delay line. The receiver is a half-rate speculative one-tap DFE built from four tail-less master-slave CML slicers, each behind its own complementary-input preamp and threshold DAC. The transmitter is a CMOS 8:1 serialiser driving a segmented POD driver of rppd legs, 40 ohm down and 60 ohm up, calibrated against a ZQ reference.

Every block is a hand-written ngspice subcircuit on the kit's thin-oxide devices, resistors and MIM capacitors, with junction areas and estimated wire loads. The channel, package and DRAM end are the project's own bench models.

```
 ck_p/ck_n 1 GHz --> clk_rx --+--> clk_div /2 --> clk_div /2 --> phy_clk (250 MHz)
                              +--> serialiser 8:1 --> predriver --> 4 x leg_pu, 6 x leg_pd --+
                              +--> delay_line (6 b) --> clk_buf --> rck, rckb              |
                                                                                     DQ pad, pad_esd
 vref_dac (4 x 7 b) --> preamp x 4 --> slicer x 4 --> cml2cmos x 4 --> dfe_mux --> deser 2:8 <--+
 iref 50 uA --> bias --> preamps, delay line, zq_comp          ZQ pad --> zq_cal (legs, zq_comp)
```

## Results

RESULTS

## Running it

You need the IHP SG13G2 kit under `$PDK_ROOT`, ngspice 45, Python 3.11 and `signoff`, the sign-off command that judges the project against its specification. Only a run whose last line is `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that every failure is on the pending list `signoff/pending`.

On a fresh machine these two commands do all the set-up and run what matters:

```
make lane            # the whole lane at tt: block measurements, code choice, transistor read and write runs
make test            # the project's tests (channel, link model, measurements, lane helpers)
```

`make lane CORNER=ss` runs another corner, `make slicer` (or `delay`, `dac`, `preamp`, `rxdig`, `zq`, `tx`, `clock`) one block bench, and `make signoff` the whole sign-off. Continuous integration runs `.ci/run`, which builds everything, runs `signoff run` on each configuration in `signoff/` and then `make test`.

## Codes

The lane chooses every static code itself, at its own corner, from block simulations of the same run. The calibration and training logic does not exist yet, so these codes come from a search in the lane script and not from the logic, and the specification's rows that ask for codes found by the logic stay on the pending list.

| Code | Chosen by |
|---|---|
| `pu_code`, `pd_code` | all 64 codes of one leg of each kind at VDDQ/2, nearest 240 ohm |
| `sr_code` | a fixed table of the pull-down code (a slow die needs a high code and the fastest slew) |
| `vth0..3_code` | the link model's DFE levels at the pad, midway between the inner levels, through the measured DAC levels |
| `dly_code` | the link model's eye centre at the preamp output against the measured delay of the read clock |
| `rx_edge_sel` | rising edge (see the deserialiser's retiming) |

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
