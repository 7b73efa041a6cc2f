"""Link model from block runs"""

import concurrent.futures
import dataclasses
import inspect
import math
import re

import numpy as np
from scipy import optimize, signal

from model import channel, files, link, pam3, readpath
from tb import train

from . import blocks, decks, ngspice, padprobe, stimulus, zqcal

# The pad's responses run for 60 UI, which holds the slow tail of the line's skin branches.
RESPONSE_UI = 60

# The lane's DRAM and aggressors get their data through stimulus.bit_stream's own edges.
DRAM_DATA_EDGE_S = inspect.signature(stimulus.bit_stream).parameters["edge_s"].default


@dataclasses.dataclass
class Characterised:
    """The blocks measured at one corner and the model file made from them, at the logic's ZQ codes."""

    codes: decks.Codes
    zq: object
    read: readpath.ReadPath
    model_path: object
    blocks: dict
    dac_v: np.ndarray
    delay_s: np.ndarray
    phy_clk_rise_s: float
    pam3: object = None


def dram_edge_tau_s():
    """The DRAM end's edge time constant, read from its subcircuit."""
    text = (ngspice.ROOT / "channel" / "dram_end.sp").read_text()
    found = re.search(r"^\.param\s+tau\s*=\s*([0-9.]+)p\b", text, re.M)
    if found is None:
        raise ValueError("channel/dram_end.sp: no .param tau in ps")
    return float(found[1]) * 1e-12


def preamp_model(transfer, figures):
    """The preamp as its static transfer, the pole of the bench's bandwidth and a delay.

    The delay is the bench's pad to latch input delay less what the transfer and pole alone give on the
    bench's own 200 mV step with 50 ps edges.
    """
    tau_s = 1 / (2 * math.pi * figures["bw_ghz"] * 1e9)
    t = np.arange(0, 2e-9, 0.5e-12)
    ramp = np.clip((t - 0.5e-9) / 50e-12, 0, 1)
    late = []
    for difference in (-0.1 + 0.2 * ramp, 0.1 - 0.2 * ramp):
        output = link.Preamp(transfer, tau_s, 0.0).respond(t, difference)
        rising = difference[-1] > 0
        pad = padprobe.edges(t, difference, 0.0, rising)
        out = padprobe.edges(t, output, 0.0, rising)
        if pad.size != 1 or out.size != 1:
            raise ValueError("preamp model: the step does not cross once")
        late.append(out[0] - pad[0])
    delay_s = figures["pad_to_latch_ps"] * 1e-12 - max(late)
    return link.Preamp(transfer, tau_s, delay_s)


# The preamp's step run swings the pad between the DRAM's read levels through the line's impedance, and the
# pole and delay are fitted to both of its edges on this grid.
PREAMP_STEP_GRID_S = 0.5e-12
PREAMP_STEP_EDGES_S = (1e-9, 4e-9)
PREAMP_STEP_RAMP_S = 50e-12
PREAMP_STEP_STOP_S = 7e-9


def preamp_step(corner, low_v, high_v, reference_v):
    """(t, pad, output) of the preamp into its slicer for a pad that rises from low_v to high_v and falls back."""
    rise, fall = PREAMP_STEP_EDGES_S
    ramp = PREAMP_STEP_RAMP_S
    points = [(0.0, low_v), (rise, low_v), (rise + ramp, high_v), (fall, high_v), (fall + ramp, low_v)]
    lines = ["* preamp large-signal step", "vsup_vdd vdd 0 {vdd}", *stimulus.reference_current(),
             "vsup_vdd_ck vdd_ck 0 {vdd}", "xbias iref vbn vbp vdd_ck 0 bias",
             "vpad pad_source 0 pwl(" + " ".join(f"{time:.6g} {level:.5g}" for time, level in points) + ")",
             "rpad pad_source pad 25", f"vthreshold threshold 0 {reference_v:.5g}",
             "xpre pad threshold vbn vbp pre_p pre_n vdd 0 preamp",
             "vck ck 0 0", "vckb ckb 0 {vdd}", "xslc pre_p pre_n ck ckb slc_p slc_n vdd 0 slicer",
             "xconv slc_p slc_n vbn q vdd 0 cml2cmos",
             ".control", "set num_threads=1", f"tran 1p {PREAMP_STEP_STOP_S:.3g}",
             "wrdata preamp_step.txt v(pad) v(pre_p)-v(pre_n)", ".endc"]
    ngspice.run(corner, "preamp_step", "\n".join(lines))
    data = np.loadtxt(corner.folder / "preamp_step.txt")
    if data.ndim != 2 or data.shape[1] < 4 or data[-1, 0] < 0.99 * PREAMP_STEP_STOP_S:
        raise ngspice.SimulationFailed("preamp_step: the run wrote no whole waveform")
    t = np.arange(0.0, PREAMP_STEP_STOP_S, PREAMP_STEP_GRID_S)
    return t, np.interp(t, data[:, 0], data[:, 1]), np.interp(t, data[:, 0], data[:, 3])


POLE_GRID_PS = np.arange(5.0, 300.0, 5.0)
DELAY_GRID_PS = np.arange(-100.0, 150.0, 5.0)


def fit_pole(transfer, t, pad, output, reference_v):
    """The pole and delay that best turn the step run's pad into its output through the static transfer,
    over both edges, and the rms error (s, s, V)."""
    difference = pad - reference_v

    def error(values):
        tau_s, delay_s = values[0] * 1e-12, values[1] * 1e-12
        if tau_s <= 0:
            return 1.0
        return float(np.mean((link.Preamp(transfer, tau_s, delay_s).respond(t, difference) - output) ** 2))

    # Start the search from the best point of a coarse grid, because the error has shallow local minima
    # between the edges' samples, on which a simplex from a fixed start stalled at ff.
    grid = [(error([tau_ps, delay_ps]), tau_ps, delay_ps)
            for tau_ps in POLE_GRID_PS for delay_ps in DELAY_GRID_PS]
    start = min(grid)
    if not math.isfinite(start[0]):
        raise ValueError("preamp model: the pole fit found no finite error on its grid")
    found = optimize.minimize(error, start[1:], method="Nelder-Mead",
                              options={"xatol": 0.01, "fatol": 1e-12, "maxfev": 2000})
    best, value = (found.x, found.fun) if found.fun <= start[0] else (np.array(start[1:]), start[0])
    if not best[0] > 0 or not math.isfinite(value):
        raise ValueError(f"preamp model: the pole fit failed ({found.message})")
    return best[0] * 1e-12, best[1] * 1e-12, math.sqrt(value)


# The slicer's crossing lead is guessed at the preamp's delay plus this, then searched.
SLICER_LEAD_GUESS_S = 40e-12
SLICER_GRID_S = 0.5e-12
SLICER_PAD_TAU_S = 25 * 200e-15


def boxcar(values, width_s):
    """A moving average over width_s, centred on each sample of the slicer grid."""
    count = round(width_s / SLICER_GRID_S)
    if count < 2:
        return values
    return np.convolve(values, np.ones(count) / count, mode="same")


def model_decision(preamp, pad, aperture_s, instant_s):
    """The model's decision value for a pad difference on the slicer grid whose closing edge is at 1 ns."""
    t = SLICER_GRID_S * np.arange(pad.size)
    output = boxcar(preamp.respond(t, pad), aperture_s)
    return float(np.interp(1e-9 + instant_s, t, output))


def slicer_pad(points):
    """The slicer runs' pad from its PWL points, behind their 25 ohm source and 200 fF pad."""
    t = SLICER_GRID_S * np.arange(round(2e-9 / SLICER_GRID_S))
    times, levels = zip(*points)
    source = np.interp(t, times, levels)
    alpha = 1 - math.exp(-SLICER_GRID_S / SLICER_PAD_TAU_S)
    pad, _ = signal.lfilter([alpha], [1, alpha - 1], source, zi=[(1 - alpha) * source[0]])
    return pad


def slicer_step(lead_s):
    crossing = 1e-9 - lead_s
    half = blocks.SLICER_RAMP_S / 2
    step = blocks.SLICER_STEP_V
    return slicer_pad([(0.0, -step), (crossing - half, -step), (crossing + half, step), (2e-9, step)])


def slicer_pulse(lead_s, width_s):
    centre = 1e-9 - lead_s
    half = width_s / 2
    step = blocks.SLICER_STEP_V
    return slicer_pad([(0.0, -step), (centre - half - 10e-12, -step), (centre - half + 10e-12, step),
                       (centre + half - 10e-12, step), (centre + half + 10e-12, -step), (2e-9, -step)])


def bisect(decides, low, high, count=40):
    """The setting between low (not decided) and high (decided) where the decision changes."""
    if decides(low) or not decides(high):
        raise ValueError("slicer model: the search range does not hold the change of decision")
    for _ in range(count):
        middle = 0.5 * (low + high)
        low, high = (low, middle) if decides(middle) else (middle, high)
    return 0.5 * (low + high)


def slicer_model(preamp, timing):
    """The sampling instant and aperture that make the model decide the slicer runs' step and pulse as the
    transistors did: the step that crosses timing's lead before the closing edge balances, and the narrowest
    pulse centred there just decides."""
    lead, narrowest = timing["crossing_lead_s"], timing["narrowest_pulse_s"]

    # The instant is where the model's output for the balancing step crosses zero.
    def instant_for(aperture_s):
        return bisect(lambda instant: model_decision(preamp, slicer_step(lead), aperture_s, instant) > 0,
                      -300e-12, 300e-12)

    # The pole alone already integrates, so the aperture only adds what the pulse still needs.
    def averaged_away(aperture_s):
        instant = instant_for(aperture_s)
        return model_decision(preamp, slicer_pulse(lead, narrowest), aperture_s, instant) <= 0

    aperture = 0.0 if averaged_away(0.0) else bisect(averaged_away, 0.0, 400e-12, count=20)
    return readpath.Slicer(0.0, aperture, instant_for(aperture))


def probe_check(corner, codes, read):
    """The model's pad against the transistor probe over the probe's bits: worst difference and main cursor."""
    bits = [0] * 4 + [1] * 8 + [0] * 8
    stop_s = padprobe.DATA_START_S + len(bits) * padprobe.UI_S
    probe = padprobe.probe_deck(corner, codes, bits, stop_s)
    samples = read.samples_per_ui
    pad = read.low_v + link.edge_response(bits, read.rise_v, read.fall_v, samples, initial=bits[0])
    for aggressor, pattern in zip(read.crosstalk, padprobe.aggressor_patterns(len(bits))):
        pad += link.edge_response(pattern, aggressor.rise_v, aggressor.fall_v, samples, initial=pattern[0])
    model_t = padprobe.DATA_START_S + read.step_s * np.arange(pad.size)
    inside = (probe["time"] >= padprobe.DATA_START_S) & (probe["time"] <= stop_s)
    error = np.max(np.abs(np.interp(probe["time"][inside], model_t, pad) - probe["dq"][inside]))
    probe_pulse, _ = padprobe.pad_model(probe, bits)
    model_pulse, _ = padprobe.pad_model({"time": model_t, "dq": pad}, bits)
    main = 100 * (model_pulse.pulse_v.max() - probe_pulse.pulse_v.max()) / probe_pulse.pulse_v.max()
    print(f"lane: model pad against the probe: worst {error * 1e3:.1f} mV, main cursor {model_pulse.pulse_v.max():.3f} "
          f"against {probe_pulse.pulse_v.max():.3f} V", flush=True)
    return {"model_pad_error_mv": error * 1e3, "model_main_cursor_error_pct": main}


# The preamp's gain and saturation change with its threshold, so its transfer is kept at these DAC codes.
TRANSFER_CODES = (24, 40, 56, 72, 88, 104, 120)


def preamp_transfers(corner, dac_v, input_v):
    """(thresholds, outputs) of the preamp's static transfer at TRANSFER_CODES, on the input grid given."""
    references = dac_v[list(TRANSFER_CODES)]
    outputs = []
    for reference in references:
        difference, output = blocks.preamp_transfer(corner, reference)
        outputs.append(np.interp(input_v, difference, output))
    return references, outputs


class BlockClock:
    """CPU seconds of the block runs, by name."""

    def __init__(self):
        self.seconds = {}

    def run(self, name, function, *arguments):
        start = ngspice.thread_cpu_s()
        result = function(*arguments)
        self.seconds[name] = self.seconds.get(name, 0.0) + ngspice.thread_cpu_s() - start
        return result


def link_model(corner, check=True):
    """Calibrate ZQ with the logic on the ZQ tables, measure the blocks at those codes and build the model."""
    print(f"lane: corner {corner.name}, vdd {corner.vdd} V, vddq {corner.vddq} V, {corner.temp} C", flush=True)
    clock = BlockClock()

    # calibrate ZQ on the logic
    zq = clock.run("zq", zqcal.zq_tables, corner)
    calibration = train.run(corner.folder / "logic_zq", zq=zq, steps=("zq",))
    train.require(calibration, ("zq",))
    codes = decks.Codes(corner.vddq, calibration.pu_code, calibration.pd_code, calibration.sr_code)
    print(f"lane: logic's ZQ codes pu {codes.pull_up_code}, pd {codes.pull_down_code}, sr {codes.slew_code}", flush=True)

    # measure pad load, DAC and clock
    esd_f = clock.run("esd", blocks.esd_capacitance, corner, padprobe.THRESHOLD_NOMINAL * corner.vddq)
    codes.phy_end_cap_f = max(padprobe.PAD_END_F - esd_f, 0.0)
    dac_v = clock.run("dac", blocks.dac_levels, corner)
    nominal = int(np.argmin(abs(dac_v - padprobe.THRESHOLD_NOMINAL * corner.vddq)))
    codes.threshold_codes = (nominal,) * 4
    # Run the delay table beside the pad, channel, preamp and slicer runs, which do not need it.
    pool = concurrent.futures.ThreadPoolExecutor(max_workers=1)
    delay_table = pool.submit(clock.run, "delay_table", blocks.delay_table, corner, codes)

    # build the channel from its S-parameters
    low_v, mid_v, high_v = clock.run("pad_levels", blocks.pad_levels, corner, codes)
    network = clock.run("channel_ac", blocks.channel_network, corner, codes)
    network = channel.load(channel.save(network, corner.folder))
    responses = channel.ReadResponses(network, low_v, high_v, corner.vddq, DRAM_DATA_EDGE_S, dram_edge_tau_s(),
                                      RESPONSE_UI * padprobe.UI_S, padprobe.UI_S / padprobe.SAMPLES_PER_UI)
    crosstalk = [readpath.Crosstalk(pattern, rise, fall)
                 for pattern, (rise, fall) in zip(padprobe.aggressor_patterns(127), responses.crosstalk)]
    far_peak_v = max(float(np.max(np.abs(response))) for pair in responses.crosstalk for response in pair)
    near_peak_v = max(float(np.max(np.abs(response))) for pair in responses.near_end for response in pair)
    print(f"lane: pad {low_v:.3f} to {high_v:.3f} V, crosstalk peaks {far_peak_v * 1e3:.1f} mV from the aggressors' "
          f"DRAM ends and {near_peak_v * 1e3:.1f} mV from their PHY ends", flush=True)

    # model the preamp and slicer from their own decks
    transfer = clock.run("preamp_transfer", blocks.preamp_transfer, corner, dac_v[nominal])
    transfers = clock.run("preamp_transfer", preamp_transfers, corner, dac_v, transfer[0])
    preamp_figures = clock.run("preamp_bench", blocks.preamp_bench, corner)
    small = preamp_model(transfer, preamp_figures)
    step_t, step_pad, step_output = clock.run("preamp_step", preamp_step, corner, low_v, high_v, dac_v[nominal])
    pole_s, preamp_delay_s, step_error_v = fit_pole(transfer, step_t, step_pad, step_output, dac_v[nominal])
    preamp = link.Preamp(transfer, pole_s, preamp_delay_s)
    print(f"lane: preamp gain {preamp_figures['gain']:.2f}; small-signal pole {small.tau_s * 1e12:.1f} ps and delay "
          f"{small.delay_s * 1e12:.1f} ps; on the read levels' step pole {pole_s * 1e12:.1f} ps, delay "
          f"{preamp_delay_s * 1e12:.1f} ps, rms error {step_error_v * 1e3:.1f} mV", flush=True)
    timing = clock.run("slicer_timing", blocks.slicer_timing, corner,
                       preamp_figures["pad_to_latch_ps"] * 1e-12 + SLICER_LEAD_GUESS_S)
    slicer = slicer_model(preamp, timing)
    delay_s, phy_clk_rise_s = delay_table.result()
    pool.shutdown()
    print(f"lane: pad_esd {esd_f * 1e15:.1f} fF, DAC {dac_v[0]:.3f} to {dac_v[-1]:.3f} V, "
          f"delay {delay_s[0] * 1e12:.0f} to {delay_s[-1] * 1e12:.0f} ps", flush=True)
    print(f"lane: slicer decides a step crossing {timing['crossing_lead_s'] * 1e12:.0f} ps and a pulse of "
          f"{timing['narrowest_pulse_s'] * 1e12:.0f} ps before its closing edge; model instant "
          f"{slicer.instant_s * 1e12:.1f} ps, aperture {slicer.aperture_s * 1e12:.1f} ps", flush=True)
    print("lane: block runs in CPU s: " + ", ".join(f"{name} {seconds:.1f}" for name, seconds in clock.seconds.items()),
          flush=True)

    # write the model file
    read = readpath.ReadPath(padprobe.UI_S, responses.step_s, low_v, high_v, responses.rise_v, responses.fall_v, preamp,
                             dac_v, delay_s, stimulus.clock_rise_s(0), padprobe.DATA_START_S,
                             phy_clk_rise_s - codes.reset_release_s, crosstalk, slicer, transfers)
    linear_mid_v = pam3.mid_level(low_v, high_v, corner.vddq)
    pam3_read = pam3.Pam3ReadPath(read, (low_v, mid_v, high_v))
    print(f"lane: PAM3 pad levels {low_v:.3f}, {mid_v:.3f} and {high_v:.3f} V; a linear termination would put the mid "
          f"level at {linear_mid_v:.3f} V", flush=True)
    model_path = corner.folder / "model.json"
    generator = "lane.characterise at the lane's corner (make model-cases copies it to tests/cases)"
    files.save_model(model_path, zq, read, {"corner": corner.name, "generator": generator}, pam3=pam3_read)
    figures = {"pad_esd_ff": esd_f * 1e15, "pad_low_v": low_v, "pad_mid_v": mid_v, "pad_high_v": high_v,
               "pad_mid_linear_v": linear_mid_v,
               "main_cursor_v": float(read.pulse_v.max()),
               "crosstalk_far_driven_peak_mv": far_peak_v * 1e3, "crosstalk_near_driven_peak_mv": near_peak_v * 1e3,
               "preamp_gain": preamp_figures["gain"], "preamp_bw_ghz": preamp_figures["bw_ghz"],
               "preamp_pole_ps": preamp.tau_s * 1e12, "preamp_delay_ps": preamp.delay_s * 1e12,
               "preamp_small_signal_pole_ps": small.tau_s * 1e12, "preamp_step_error_mv": step_error_v * 1e3,
               "slicer_lead_ps": timing["crossing_lead_s"] * 1e12,
               "slicer_narrowest_pulse_ps": timing["narrowest_pulse_s"] * 1e12,
               "slicer_instant_ps": slicer.instant_s * 1e12, "slicer_aperture_ps": slicer.aperture_s * 1e12,
               "delay_range_ps": (delay_s[-1] - delay_s[0]) * 1e12,
               "model_block_cpu_s": sum(seconds for name, seconds in clock.seconds.items()
                                        if name not in ("zq", "delay_table")),
               "zq_and_delay_table_cpu_s": clock.seconds["zq"] + clock.seconds["delay_table"]}

    # check the pad against the transistors
    if check:
        figures.update(probe_check(corner, codes, read))
    return Characterised(codes, zq, read, model_path, figures, dac_v, delay_s, phy_clk_rise_s, pam3_read)
