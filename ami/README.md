# Hazpod receiver AMI model

The library `hazpod_rx.so` models the DQ receiver of one pin with the equations of the link model in `model/readpath.py`. Four preamps each take the pad less their own threshold through the static transfer measured at that threshold, one pole and a delay. A speculative one-tap DFE chooses the path of each decision from the previous decision, and the slicer averages the chosen path over its aperture, centred on its sampling instant, and compares the average with 0 V. `AMI_GetWave` runs all of this on the pad waveform. `AMI_Init` trains the clock and the thresholds on the impulse response, as read training does on the chip, and returns the impulse response through the preamp and the DFE for statistical simulation.

The file declares `AMI_Version` 7.1, because the receiver needs the reserved parameter `DC_Offset`. A channel tool hands the waveform over centred on 0 V and passes the level that it removed as `DC_Offset`, and the library adds it back to every sample before the thresholds. Your tool must pass `DC_Offset`, or `AMI_Init` fails. If your tool hands over the absolute pad voltage instead, set `DC_Offset` to 0 and use `Fixed` training, because `Impulse` training places the thresholds about `DC_Offset`.

## Building and loading

The library is built with g++ and no machine-specific options:

```
g++ -std=c++17 -O2 -fPIC -shared -o build/ami/hazpod_rx.so ami/hazpod_rx.cpp
```

`lane/ami.py` runs the same command whenever the library is missing or older than its source, so the lane and `tests/test_ami.py` work from a clean clone. The `Library` class in that module loads the library with pyibis-ami's own `AMIModel`, reads the parameter definition file with its `AMIParamConfigurator`, adds `DC_Offset` to the parameter string (pyibis-ami passes no reserved parameter) and raises `AmiError` when `AMI_Init` or `AMI_GetWave` returns 0. Note that pyibis-ami discards these return values itself, so call the library through `Library` or check them yourself.

## Training

With `Training` set to `Impulse`, the file's default, `AMI_Init` takes the first column of the impulse matrix as the through channel and trains in two steps, as the logic does:

1. It forms the pulse response of one UI at 1 V (the tool's bits are ±0.5 V) through the preamp's pole and delay. At every sample phase of a UI it takes the largest cursor as the main one and finds the worst case with every threshold at the middle level and no DFE. The clock goes to the centre of the widest window of phases that decide right. A window narrower than a quarter UI fails, as read training does.
2. At that phase, each threshold is set half the first post-cursor above `DC_Offset` for the paths after a one and below it for the paths after a zero, less `Slicer_Offset`. This is where a sign-sign tracker settles, midway between a path's upper and lower levels, when the other cursors average out.

The thresholds are not rounded to DAC codes, and both clock phases get the same pair. `Clock_Edge` and the four `Threshold` parameters are then not used. With `Training` set to `Fixed`, the library takes them as given, and `AMI_Init` needs no impulse response.

For your own channel, you need nothing more than its impulse response and `DC_Offset`. The bit timing of the waveform must match that of the impulse response, with bit 0 launched at the first sample, as channel tools do. On the project's tt model, training finds 902.1 and 784.1 mV against the logic's 910.5 and 795.2 mV (codes 77 and 57), and a clock 1.5 ps from the logic's delay code 24 (`tests/test_ami.py`, 2026-12-22). The difference of up to 2 LSB (11.1 mV) comes from the pad's unequal edges and the preamp's curve, which the linear pulse response leaves out. With 250 ps of extra flight time the trained clock moves by 250 ps and PRBS7 reads without error, where the fixed clock misses 1,426 of 43,036 bits.

`AMI_Init` returns these Out parameters:

| Parameter | Unit | Meaning |
| --- | --- | --- |
| `Trained_Clock_Edge` | s | `Clock_Edge` found by training, `Impulse` only |
| `Trained_Threshold_High` | V | Threshold of paths 0 and 2, `Impulse` only |
| `Trained_Threshold_Low` | V | Threshold of paths 1 and 3, `Impulse` only |
| `DFE_Tap` | V | First post-cursor at the pad, or the given thresholds' split with `Fixed` |
| `Init_Gain` | | Preamp gain used for the statistical path |
| `Half_Eye` | V | Half the DFE eye at the pad, at the clock phase |

## Statistical path

`AMI_Init` filters every column of the impulse matrix through `Init_Gain`, the pole and the delay. `Init_Gain` is the chord of the transfer over ±`Half_Eye` (at least one step of the transfer's grid), at the mean of the four thresholds, so the eye's inner levels pass through the preamp as they do in the time domain. The DFE's feedback is then taken out of the through column as a step of one UI, centred on the first post-cursor, of `Init_Gain` times `DFE_Tap`. Aggressor columns keep their post-cursors.

This is a linear approximation of a nonlinear preamp. The preamp compresses the outer levels ahead of its pole, so the time-domain eye carries less ISI than any linear gain gives. On the project's model pad, the worst-case eye of the impulse response that `AMI_Init` returns is 0.906, 0.878 and 0.937 of the `AMI_GetWave` eye at the preamp outputs at tt, ss and ff. The statistical eye is therefore about 10% smaller than the time-domain eye. Use `AMI_GetWave` when the margin matters.

## Parameters

Every In parameter below is required in the parameter string. A missing, unknown, repeated or unreadable parameter makes `AMI_Init` return 0 with a message that names it. No parameter has a built-in default.

| Parameter | Unit | Meaning |
| --- | --- | --- |
| `DC_Offset` | V | Level removed from the waveform by the channel tool (reserved) |
| `Output` | | `Decision`, or `Preamp0` to `Preamp3` for one preamp's output |
| `Training` | | `Impulse` or `Fixed` |
| `Transfer_Reference` | V | Thresholds at which the transfer was measured, increasing |
| `Transfer` | V | Rows of the preamp input (pad less threshold) followed by the output at each threshold |
| `Preamp_Time_Constant` | s | Time constant of the preamp's pole |
| `Preamp_Delay` | s | Delay after the pole, not negative |
| `Threshold_Even_High` | V | Threshold of path 0, `Fixed` only |
| `Threshold_Even_Low` | V | Threshold of path 1, `Fixed` only |
| `Threshold_Odd_High` | V | Threshold of path 2, `Fixed` only |
| `Threshold_Odd_Low` | V | Threshold of path 3, `Fixed` only |
| `Slicer_Offset` | V | Input-referred offset, added to every threshold for the decisions |
| `Slicer_Aperture` | s | Width of the aperture window |
| `Slicer_Instant` | s | Centre of the window after the master's closing edge |
| `Clock_Edge` | s | Closing edge of the first decision's master, from the first sample, `Fixed` only |

The device data (transfer, pole, delay and slicer) are In parameters, so you can replace them with your own corner's values. The file holds the tt model only. The transfer at a threshold between two measured ones is blended linearly from the two rows, and an input outside the table takes the end value, as in the link model. `Preamp_Delay` must not be negative, because a stream cannot look ahead.

`AMI_GetWave` also returns the Out parameter `Decisions`, a string of the bits decided during that call, oldest first.

## Decisions

Decision 0 is an rckb decision, and decision k is sampled k UI after it. Before decision 0 the previous bit is taken as 0.

| Decision | Previous bit | Path | Threshold |
| --- | --- | --- | --- |
| rckb (even) | 1 | 2 | `Threshold_Odd_High` |
| rckb (even) | 0 | 3 | `Threshold_Odd_Low` |
| rck (odd) | 1 | 0 | `Threshold_Even_High` |
| rck (odd) | 0 | 1 | `Threshold_Even_Low` |

The aperture is taken as a centred average over a whole number of samples, and the decision interpolates that average between samples, as the link model does. With `Output` set to `Decision`, the waveform shows the path of the next decision, switched when the previous decision is known, so averaging it over the aperture at each sampling instant gives the value that was decided. The clock times are given half a UI before each sampling instant, as IBIS-AMI asks, and only where they are not negative.

The preamp's pole starts settled on the first sample, and every sample before it is taken equal to it.

## In the lane

At each corner the lane writes `hazpod_rx.ami` into the corner's folder from the `model.json` it has just built. It then runs the library with `Fixed` training at the logic's trained codes, once for each of `Preamp0` to `Preamp3`, on the model's own pad centred on 0 V with `DC_Offset` at the pad's middle level ((high + low) / 2). One PRBS7 period runs ahead and is cut off, so that the pole starts in the steady state that the model assumes. The eye is folded with `link.preamp_eyes`, exactly as the model's eye is, and the rows `ami_eye_height_error_pct` and `ami_eye_width_error_pct` compare it with the transistors' read eye, which was read at the same codes. The lane also prints the clock and thresholds that `Impulse` training finds on the model's pad against the logic's. Any failure to build, load or run the library stops the lane before its transistor runs.

The file `ami/hazpod_rx.ami` holds the tt model of `tests/cases/model_tt.json`, with the codes that the logic trained at tt (threshold codes 77, 57, 77, 57 and delay code 24) for `Fixed` training. To write it again after the model file changes, run:

```
build/venv/bin/python -m lane.ami tests/cases/model_tt.json 77 57 77 57 24 ami/hazpod_rx.ami
```
