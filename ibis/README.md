# IBIS view

`ibis/hazpod.ibs` describes the DQ pin to board and package teams. The pin `DQ` points to the model selector `hazpod_dq`, which offers one model for each direction of the pin. Every table comes from ngspice runs of the transistor `pod_driver` (pre-driver, legs and `pad_esd`) with the receiver's four preamps and threshold DAC idle on the same pad.

| Model | Model_type | Mode | Contents |
|---|---|---|---|
| `hazpod_io` | I/O | write, `tx_en` high | [Pulldown], [Pullup], [GND Clamp], [POWER Clamp], [Ramp], [Rising Waveform] and [Falling Waveform] each with its [Composite Current], [Receiver Thresholds] |
| `hazpod_rx` | Input | read, `odt_en` high | [GND Clamp], and [POWER Clamp] with the 60 ohm termination, [Receiver Thresholds], [Algorithmic Model] |

The typ, min and max columns hold the tt, ss and ff corners of `signoff/hazpod.limits.toml`. C_comp is the exception, because IBIS asks for its smallest value under min and its largest under max, so the file's header records each corner's value. Each corner runs on the codes that the logic's ZQ step finds on that corner's transistor ZQ tables, with transmit de-emphasis off (`tx_deemph` 0).

## How the tables are measured

| Table | Condition |
|---|---|
| I-V tables | pad swept from -1.26 to 2.52 V in 42 mV steps (91 rows), currents into the pin |
| [Pulldown], [Pullup] | driver low or high, less the released pin's current |
| Clamps of `hazpod_io` | driver released (`tx_en` and `odt_en` low), with the ESD diodes |
| Clamps of `hazpod_rx` | read termination on, which goes into [POWER Clamp] |
| Waveforms | 60 ohm to VDDQ (the POD load), `din` edge at time 0 through 1 kohm with 50 ps edges, 2.5 ns in 10 ps rows |
| [Composite Current] | current drawn from VDDQ during each waveform, with the fixture on its own source so that its current is left out |
| [Ramp] | 20 to 80% of each waveform, R_load 60 ohm |
| C_comp | die at 0.7 VDDQ and 1 GHz, plus the pad's share of the 200 fF pad load (200 fF less the ESD diodes) |

The GND clamp takes the released pin's current up to VDDQ and the POWER clamp the rest, so no current is counted twice. Each waveform must settle within 0.5% of its swing over its last 300 ps, or the run fails. The composite current holds the driver, the ESD diodes and the static current of the threshold DAC's string, which the pin draws from VDDQ at all times (0.70 mA at tt). It peaks at 6.8 mA on the rising edge at tt.

## Regenerating the file

Run the generator from the project's root whenever the driver, the pre-driver, the receiver's pad load or the ZQ loop changes.

    python3 -m ibis.generate -j 3

It runs `signoff sim signoff/hazpod.toml ibis --corner tt,ss,ff` into `build/signoff/ibis_generate`, writes the file from the tables that the bench leaves at each corner and reads it back. The bench fails in that run while the committed file is out of date, which is expected. To rewrite the file from an earlier run without simulating, pass `--tables` with that run's folder.

## The ibis bench

`python3 -m ibis.bench` measures the same tables afresh at its corner and compares them with the committed column of that corner. It prints `table_error_pct`, the largest difference of any table point (composite currents included) in percent of that table's full scale (its highest less its lowest value), and the `ibis_tables` row of the specification holds it to 2%. Ramps and C_comp are compared in percent of their own values. The bench fails when a simulation fails or when the committed file is missing, truncated or malformed.

| Figure | tt | ss | ff |
|---|---|---|---|
| `table_error_pct` | 0.0007 | 0.0007 | 0.0009 |
| Pull-down and pull-up at VDDQ/2 (ohm) | 40.6, 59.8 | 40.1, 59.8 | 39.4, 59.0 |
| Ramp time 20 to 80%, rise and fall (ps) | 180, 164 | 188, 164 | 173, 165 |
| C_comp of `hazpod_io` and `hazpod_rx` (fF) | 560, 482 | 555, 470 | 571, 499 |
| CPU (s) | 71 | 97 | 103 |

These come from `signoff sim` runs of the bench at tt, ss and ff on 2026-12-22, schematic transistors, after the file was written again with its composite currents.

## Using the file

A simulator looks for the AMI files beside the IBIS file, so copy `build/ami/hazpod_rx.so` (built from `ami/hazpod_rx.cpp`) and `ami/hazpod_rx.ami` next to it. The Executable line names the platform `Linux_gcc_64`, because IBIS ends that field with the word size. The AMI model trains its own clock and thresholds on your channel's impulse response (see `ami/README.md`).

The DQ pin's package values are 0, because the project's channel model starts at the pad and holds no package trace for DQ. Your channel must therefore hold the DQ package trace. The package model brings VDDQ and VSSQ to the die through one path of 50 mohm and 0.25 nH each, shared by the 18 pins of a channel, and the file gives it on the VDDQ and VSSQ pins. [Pin Mapping] ties the pull-down and GND clamp to VSSQ and the pull-up, POWER clamp and read termination to VDDQ, so a power-aware simulator can take the supply currents from the [Composite Current] tables. The file has no [ISSO PU] or [ISSO PD] tables, so the driver's strength does not follow the supply bounce.

| Pin | Model | R_pin | L_pin | C_pin |
|---|---|---|---|---|
| DQ | `hazpod_dq` | 0 | 0 | 0 |
| VDDQ | POWER | 50 mohm | 0.25 nH | |
| VSSQ | GND | 50 mohm | 0.25 nH | |

## Receiver thresholds

[Receiver Thresholds] gives the nominal threshold of 0.7 VDDQ as Vth, at which read training finds its clock phase. Vinh and Vinl lie 10 mV either side of it, the bound within which a trimmed slicer meets the threshold that it is given, and the [Model] keywords Vinl and Vinh hold the same levels. Vth_min and Vth_max are the ends of the threshold DAC. The DAC is a resistor string from VSSQ to VDDQ, so the threshold follows VDDQ with a sensitivity of 0.7 at the nominal code.

| Subparameter | Value at tt |
|---|---|
| Vth | 0.840 V |
| Vth_min, Vth_max | 0.463, 1.200 V |
| Vinh_ac, Vinh_dc | +10 mV |
| Vinl_ac, Vinl_dc | -10 mV |
| Threshold_sensitivity | 0.7 |
| Reference_supply | Power_clamp_ref (VDDQ) |

Note that in operation the speculative DFE moves each threshold half the first post-cursor above or below the middle of the eye, to 0.795 and 0.910 V on the project's channel at tt, which lie outside Vinl and Vinh. A simulation that needs the receiver's decisions must therefore run the AMI model.
