"""Hazpod lane at the corner that signoff sets."""

import math
import resource
import sys

import numpy as np
from scipy import signal

from model import link, measure
from model.params import ChannelParams, ClockParams, PadToLatchParams

from . import blocks, decks, ngspice, prbs, stimulus

UI_S = stimulus.UI_S
PAD_END_F = 200e-15
THRESHOLD_NOMINAL = 0.7
READ_BITS = 176
WRITE_WORDS = 22
DATA_START_S = 8.1e-9
SAMPLE_BEFORE_EDGE_S = 30e-12

# sr_code from the calibrated pull-down code: a slow die needs a high pd_code and the fastest pre-driver slew
SLEW_TABLE = ((46, 2), (30, 1), (0, 0))


def slew_code(pull_down_code):
    """The pre-driver slew code for a calibrated pull-down code, by a fixed table."""
    return next(code for least, code in SLEW_TABLE if pull_down_code >= least)


def aggressor_patterns(count):
    return prbs.prbs7(count, 0x15), prbs.prbs7(count, 0x4A)


def edges(t, v, level, rising=True):
    """Instants where v crosses level in one direction, by linear interpolation."""
    above = v > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    index = index[above[index + 1] == rising]
    return t[index] + (level - v[index]) * (t[index + 1] - t[index]) / (v[index + 1] - v[index])


def read_deck(corner, codes, bits, stop_s, name):
    vectors = ["v(dq)", "v(ck_p)", "v(rck)", "v(ck4)", *(f"v(xrx.pre{path}p)" for path in range(4)),
               *(f"v(xrx.pre{path}n)" for path in range(4)), *(f"v(q{bit})" for bit in range(8)),
               "i(vsup_vdd_ck)", "i(vsup_vdd_rx)", "i(vsup_vddq)"]
    lines = [*decks.supplies(["vdd_ck", "vdd_rx", "vdd_tx"]), *decks.read_pin(codes),
             *decks.channel(codes, bits, aggressor_patterns(len(bits)), DATA_START_S, read=True),
             *decks.transient(stop_s, vectors, f"{name}.txt")]
    ngspice.run(corner, name, "\n".join(lines), ["clock_path", "rx_path", "pod_driver"])
    names = ["dq", "ck_p", "rck", "ck4", *(f"pre{path}p" for path in range(4)), *(f"pre{path}n" for path in range(4)),
             *(f"q{bit}" for bit in range(8)), "i_ck", "i_rx", "i_vddq"]
    return measure.read_waveforms(corner.folder / f"{name}.txt", names)


def probe_deck(corner, codes, bits, stop_s):
    vectors = ["v(dq)", *(f"v(pre{path}p)" for path in range(4)), *(f"v(pre{path}n)" for path in range(4))]
    lines = [*decks.supplies(["vdd_ck", "vdd_rx", "vdd_tx"]), *decks.pad_front(codes),
             *decks.channel(codes, bits, aggressor_patterns(len(bits)), DATA_START_S, read=True),
             *decks.transient(stop_s, vectors, "probe.txt")]
    ngspice.run(corner, "probe", "\n".join(lines), ["pod_driver"])
    names = ["dq", *(f"pre{path}p" for path in range(4)), *(f"pre{path}n" for path in range(4))]
    return measure.read_waveforms(corner.folder / "probe.txt", names)


def pad_model(wave, bits):
    """Pad step response of the probe run, as the model's pulse, with the pad's low level."""
    launch = DATA_START_S + bits.index(1) * UI_S
    ones = (bits[bits.index(1):] + [0]).index(0)
    low = float(np.interp(launch - 0.2e-9, wave["time"], wave["dq"]))
    step = wave["time"] < launch + ones * UI_S
    pulse = link.pulse_response(wave["time"][step], wave["dq"][step] - low, UI_S, samples_per_ui=SAMPLES_PER_UI, start_s=launch)
    return pulse, low


SAMPLES_PER_UI = 50
FIT_STEP_S = 2e-12


class Preamp:
    """The preamp as its static transfer followed by one pole and a delay, fitted on the probe run."""

    def __init__(self, transfer, tau_s, delay_s):
        self.input_v, self.output_v = transfer
        self.tau_s, self.delay_s = tau_s, delay_s

    def respond(self, t, difference_v):
        """Output for a uniformly sampled input difference (pad minus reference)."""
        step = t[1] - t[0]
        static = np.interp(difference_v, self.input_v, self.output_v)
        alpha = 1 - math.exp(-step / self.tau_s)
        smooth, _ = signal.lfilter([alpha], [1, alpha - 1], static, zi=[(1 - alpha) * static[0]])
        return np.interp(t - self.delay_s, t, smooth, left=smooth[0])

    def output(self, t, pad_v, references_v):
        return [self.respond(t, pad_v - reference) for reference in references_v]


def fit_preamp(probe, transfer, reference_v):
    """Pole and delay that best turn the probe's transistor pad waveform into its preamp 0 output."""
    launch = DATA_START_S + 4 * UI_S
    t = np.arange(launch - 1e-9, launch + 4e-9, FIT_STEP_S)
    pad = np.interp(t, probe["time"], probe["dq"])
    target = np.interp(t, probe["time"], probe["pre0p"] - probe["pre0n"])
    best = None
    for tau_s in np.arange(4e-12, 150e-12, 2e-12):
        for delay_s in np.arange(0, 80e-12, 2e-12):
            model = Preamp(transfer, tau_s, delay_s)
            error = float(np.sqrt(np.mean((model.respond(t, pad - reference_v) - target) ** 2)))
            if best is None or error < best[0]:
                best = (error, model)
    return best[1]


class Eye:
    def __init__(self, height_v, width_s, centre_s):
        self.height_v, self.width_s, self.centre_s = height_v, width_s, centre_s


def eye_start_s(t, v, bits, launch_s):
    """Where to start folding: half a UI before the phase that best correlates v with the bits."""
    signs = 2 * np.asarray(bits, dtype=float) - 1
    instants = launch_s + UI_S * np.arange(len(bits))
    phases = np.arange(0, 3 * UI_S, UI_S / 32)
    scores = [float(np.dot(signs, np.interp(instants + phase, t, v))) for phase in phases]
    return launch_s + phases[int(np.argmax(scores))] - UI_S / 2


def preamp_eyes(t, outputs, bits, launch_s):
    """The worst DFE-conditioned eye of the four preamp outputs: high paths after a one, low paths after a zero."""
    previous = np.concatenate(([0], bits[:-1]))
    heights, widths, centres = [], [], []
    for path, v in enumerate(outputs):
        keep = previous == (1 if path % 2 == 0 else 0)
        keep[:8] = False
        start = eye_start_s(t, v, bits, launch_s)
        height, width, phase = measure.eye_opening(t, v, UI_S, start, keep=keep, bits=np.asarray(bits))
        heights.append(height)
        widths.append(width)
        centres.append(start - launch_s + phase)
    return Eye(min(heights), min(widths), float(np.mean(centres)))


def threshold_codes(t, pad_v, bits, dac_v):
    """DAC codes midway between the inner DFE levels at the pad's best phase: (even-high, even-low, odd-high, odd-low)."""
    bits = np.asarray(bits)
    previous = np.concatenate(([0], bits[:-1]))
    used = np.arange(len(bits)) >= 8
    best = None
    for phase in np.arange(0, 2 * UI_S, UI_S / 50):
        level = np.interp(UI_S * np.arange(len(bits)) + phase, t, pad_v)
        sides = []
        for before in (1, 0):
            ones = level[used & (previous == before) & (bits == 1)]
            zeros = level[used & (previous == before) & (bits == 0)]
            sides.append((ones.min() - zeros.max(), (ones.min() + zeros.max()) / 2))
        opening = min(side[0] for side in sides)
        if best is None or opening > best[0]:
            best = (opening, [side[1] for side in sides])
    high, low = (int(np.argmin(abs(dac_v - level))) for level in best[1])
    return (high, low, high, low)


def nearest_code(delay_s, clock_edge_s, target_s):
    """The delay code whose latch clock edge lands nearest the target, modulo one UI (both clock phases sample).

    The range spans more than a UI, so two codes can land equally near. Within half a step of the
    best, the code nearest mid-range is taken, leaving room to track drift either way.
    """
    offset = (clock_edge_s + delay_s - target_s) % UI_S
    offset = np.minimum(offset, UI_S - offset)
    step = float(np.max(np.diff(delay_s)))
    candidates = np.nonzero(offset <= offset.min() + step / 2)[0]
    middle = (len(delay_s) - 1) / 2
    return int(min(candidates, key=lambda code: (abs(code - middle), offset[code])))


def measured_clock_delay(wave, expected_s):
    """ck_p rising to rck rising in a run, the period ambiguity resolved by the delay table."""
    clock = edges(wave["time"], wave["ck_p"], 0.6)
    latch = edges(wave["time"], wave["rck"], 0.5 * wave["rck"].max())
    first = clock[clock > DATA_START_S][0]
    folded = latch[latch > first][0] - first
    return folded + stimulus.CLOCK_PERIOD_S * round((expected_s - folded) / stimulus.CLOCK_PERIOD_S)


def read_errors(wave, bits, vdd):
    """Bits of the q outputs at phy_clk rising edges, aligned with and compared to the PRBS7 stream."""
    clock = edges(wave["time"], wave["ck4"], vdd / 2)
    clock = clock[(clock > DATA_START_S + 24 * UI_S) & (clock < wave["time"][-1])]
    received = []
    for instant in clock:
        received += [int(np.interp(instant - SAMPLE_BEFORE_EDGE_S, wave["time"], wave[f"q{bit}"]) > vdd / 2) for bit in range(8)]
    return compare_stream(received, bits)


def compare_stream(received, bits):
    """(errors, bits compared, offset): the received bits against the part of the sent stream they cover.

    The offset comes from the first 127 received bits against the sent PRBS7 repeated at its
    period, so the received window must start within the first period of the stream.
    """
    if len(received) < 127 or len(bits) < 127:
        raise ValueError(f"{len(received)} bits received and {len(bits)} sent, fewer than one PRBS7 period")
    period = [bits[index % 127] for index in range(2 * 127)]
    _, _, offset = measure.align_and_compare(received[:127], period, 126)
    usable = min(len(received), len(bits) - offset)
    if usable < 127:
        raise ValueError(f"only {usable} received bits fall within the {len(bits)} bits sent")
    errors = sum(int(received[index] != bits[offset + index]) for index in range(usable))
    return errors, usable, offset


def energy(wave, core, io, corner, window):
    inside = (wave["time"] >= window[0]) & (wave["time"] <= window[1])
    bits = round((window[1] - window[0]) / UI_S)
    t = wave["time"][inside]
    total = sum(measure.energy_per_bit(t, -wave[name][inside], corner.vdd, bits) for name in core)
    return total + measure.energy_per_bit(t, -wave[io][inside], corner.vddq, bits)


def percent_error(model, transistors):
    return 100 * abs(model - transistors) / abs(transistors)


def write_run(corner, codes, first_rise):
    """PRBS7 words into the serialiser, sampled at the DRAM end at its best phase."""
    bits = prbs.prbs7(8 * WRITE_WORDS)
    words = [bits[8 * word:8 * word + 8] for word in range(WRITE_WORDS)]
    first_change = first_rise + 2e-9
    stop_s = first_change + (WRITE_WORDS + 2) * 4e-9
    vectors = ["v(dram_pad)", "v(dq)", "v(ck4)", "i(vsup_vdd_tx)", "i(vsup_vddq)", "i(vsup_dram)"]
    lines = [*decks.supplies(["vdd_ck", "vdd_tx"]), *decks.write_pin(codes, words, first_change),
             *decks.channel(codes, [], aggressor_patterns(8 * WRITE_WORDS + 24), first_change, read=False),
             *decks.transient(stop_s, vectors, "write.txt")]
    ngspice.run(corner, "write", "\n".join(lines), ["clock_path", "tx_path", "pod_driver"])
    wave = measure.read_waveforms(corner.folder / "write.txt", ["dram_pad", "dq", "ck4", "i_tx", "i_vddq", "i_far"])
    start, end = first_change + 8e-9, stop_s - 2e-9
    inside = (wave["time"] >= start) & (wave["time"] <= end)
    centred = wave["dram_pad"] - THRESHOLD_NOMINAL * corner.vddq
    start = wave["time"][inside][0]
    _, _, phase = measure.eye_opening(wave["time"][inside], centred[inside], UI_S, start)
    instants = start + phase + UI_S * np.arange(int((end - start - phase) / UI_S))
    received = list(measure.sample_bits(wave["time"], centred, instants, 0.0))
    try:
        errors, compared, _ = compare_stream(received, bits)
    except ValueError as failure:
        # An eye too closed to align is counted as every bit wrong, never skipped.
        print(f"lane: write stream not aligned ({failure}), every bit counted as an error", flush=True)
        errors = compared = len(received)
    # The far-end termination current that the pull-down sinks is the driver's, so it is counted.
    window = (start, start + 128 * UI_S)
    far_end = energy(wave, [], "i_far", corner, window)
    return errors, compared, energy(wave, ["i_tx"], "i_vddq", corner, window) + far_end


def cpu_seconds():
    """CPU time of this script and every ngspice run it waited for."""
    return sum(usage.ru_utime + usage.ru_stime for usage in (resource.getrusage(resource.RUSAGE_SELF),
                                                              resource.getrusage(resource.RUSAGE_CHILDREN)))


def main(argv):
    corner = ngspice.Corner.from_environment()
    print(f"lane: corner {corner.name}, vdd {corner.vdd} V, vddq {corner.vddq} V, {corner.temp} C", flush=True)

    # driver codes and slew
    pull_up_code, pull_down_code, pull_up, pull_down = blocks.driver_codes(corner)
    codes = decks.Codes(corner.vddq, pull_up_code, pull_down_code, slew_code(pull_down_code))
    print(f"lane: pull-up code {pull_up_code} ({pull_up[pull_up_code]:.1f} ohm a leg), pull-down code "
          f"{pull_down_code} ({pull_down[pull_down_code]:.1f} ohm a leg), slew code {codes.slew_code}", flush=True)

    # pad load, DAC and clock
    esd_f = blocks.esd_capacitance(corner, THRESHOLD_NOMINAL * corner.vddq)
    codes.phy_end_cap_f = max(PAD_END_F - esd_f, 0.0)
    dac_v = blocks.dac_levels(corner)
    nominal = int(np.argmin(abs(dac_v - THRESHOLD_NOMINAL * corner.vddq)))
    codes.threshold_codes = (nominal,) * 4
    delay_s, phy_clk_rise_s = blocks.delay_table(corner, codes)
    print(f"lane: pad_esd {esd_f * 1e15:.1f} fF, DAC {dac_v[0]:.3f} to {dac_v[-1]:.3f} V, "
          f"delay {delay_s[0] * 1e12:.0f} to {delay_s[-1] * 1e12:.0f} ps", flush=True)

    # probe: one step from a long run of zeros
    probe_bits = [0] * 4 + [1] * 16
    probe = probe_deck(corner, codes, probe_bits, DATA_START_S + len(probe_bits) * UI_S)
    pulse, low_v = pad_model(probe, probe_bits)
    transfer = blocks.preamp_transfer(corner, dac_v[nominal])
    preamp = fit_preamp(probe, transfer, dac_v[nominal])
    print(f"lane: pad low level {low_v:.3f} V, main cursor {pulse.pulse_v.max():.3f} V, "
          f"preamp pole {preamp.tau_s * 1e12:.1f} ps and delay {preamp.delay_s * 1e12:.1f} ps", flush=True)

    # codes chosen on the model
    bits = prbs.prbs7(READ_BITS)
    pad_t, pad_v = link.waveform(bits, pulse, UI_S, SAMPLES_PER_UI, baseline_v=low_v)
    codes.threshold_codes = threshold_codes(pad_t, pad_v, bits, dac_v)
    model_eye = preamp_eyes(pad_t, preamp.output(pad_t, pad_v, dac_v[list(codes.threshold_codes)]), bits, 0.0)
    clock_edge_s = stimulus.clock_rise_s(0)
    codes.delay_code = nearest_code(delay_s, clock_edge_s, DATA_START_S + model_eye.centre_s)
    print(f"lane: model eye {model_eye.height_v * 1e3:.1f} mV, {model_eye.width_s * 1e12:.1f} ps, centre "
          f"{model_eye.centre_s * 1e12:.1f} ps after launch; delay code {codes.delay_code}, thresholds "
          f"{codes.threshold_codes}, rx_edge_sel {codes.edge_select}", flush=True)

    # read on transistors
    stop_s = DATA_START_S + (len(bits) + 20) * UI_S
    read = read_deck(corner, codes, bits, stop_s, "read")
    errors, compared, lag = read_errors(read, bits, corner.vdd)
    eye = preamp_eyes(read["time"] - DATA_START_S, [read[f"pre{path}p"] - read[f"pre{path}n"] for path in range(4)], bits, 0.0)
    clock_latency_s = measured_clock_delay(read, delay_s[codes.delay_code])
    best_code = nearest_code(delay_s + clock_latency_s - delay_s[codes.delay_code], clock_edge_s, DATA_START_S + eye.centre_s)
    window = (DATA_START_S + 16 * UI_S, DATA_START_S + (16 + 128) * UI_S)
    rx_energy = energy(read, ["i_ck", "i_rx"], "i_vddq", corner, window)
    print(f"lane: read {errors} errors in {compared} bits, eye {eye.height_v * 1e3:.1f} mV and {eye.width_s * 1e12:.1f} ps "
          f"at the preamp outputs, best code on transistors {best_code}", flush=True)

    # write on transistors
    write_errors, write_compared, tx_energy = write_run(corner, codes, phy_clk_rise_s)

    # figures
    figures = {
        "read_errors": errors, "read_bits": compared, "read_lag_bits": lag,
        "write_errors": write_errors, "write_bits": write_compared,
        "eye_height_mv": eye.height_v * 1e3, "eye_width_ps": eye.width_s * 1e12,
        "model_eye_height_mv": model_eye.height_v * 1e3, "model_eye_width_ps": model_eye.width_s * 1e12,
        "model_eye_height_error_pct": percent_error(model_eye.height_v, eye.height_v),
        "model_eye_width_error_pct": percent_error(model_eye.width_s, eye.width_s),
        "model_delay_code": codes.delay_code, "best_delay_code": best_code,
        "clock_latency_ps": clock_latency_s * 1e12,
        "rx_energy_pj_per_bit": rx_energy * 1e12, "tx_energy_pj_per_bit": tx_energy * 1e12,
        "pull_up_code": pull_up_code, "pull_down_code": pull_down_code, "slew_code": codes.slew_code,
        "cpu_s": cpu_seconds(),
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}", flush=True)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except (ngspice.SimulationFailed, ValueError, OSError) as failure:
        print(f"lane: failed: {failure}", flush=True)
        sys.exit(1)
