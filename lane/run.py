"""Hazpod lane at the corner that signoff sets."""

import concurrent.futures
import dataclasses
import math
import resource

import numpy as np

from model import link, measure, pam3
from tb import train


from . import ami, characterise, decks, ngspice, pam3lane, prbs, stimulus
from .padprobe import DATA_START_S, THRESHOLD_NOMINAL, aggressor_patterns, edges

UI_S = stimulus.UI_S
READ_WORDS = 17
WRITE_WORDS = 19
WORD_S = 8 * UI_S
SAMPLE_BEFORE_EDGE_S = 30e-12

# The long read and write runs take time steps of up to 20 ps, which cost 22% less CPU than 10 ps.
# Against 10 ps over 40 ns of the read at tt, the pad moved by at most 2.7 mV, the preamp output
# by 7.4 mV and the read clock's edges by 5.8 ps.
LONG_RUN_STEP_S = 20e-12

# The channel's reset retimer serves this many pins, and each pin's clock path carries its share.
PINS_PER_RETIMER = 18
READ_SUPPLIES = {"i_ck": "i(vsup_vdd_ck)", "i_reset": "i(vsup_vdd_retimer)", "i_rx": "i(vsup_vdd_rx)", "i_tx": "i(vsup_vdd_tx)",
                 "i_vddq": "i(vsup_vddq)", "i_dac": "i(vmeter_vddq_rx)", "i_pre": "i(vmeter_vddq_pre)"}


# The logic's flop inputs on each output that leaves the macro, as the rxdig bench loads them: an inverter of
# 0.5 and 1 um devices and 5 fF of wire. They take their own supply, so that no pin energy includes them.
LOGIC_LOAD_SUPPLY = "vdd_logic"


def logic_loads(nodes):
    lines = ["* logic inputs on the outputs", f"vsup_{LOGIC_LOAD_SUPPLY} {LOGIC_LOAD_SUPPLY} 0 {{vdd}}"]
    for node in nodes:
        lines += [f"xload_{node}_n load_{node} {node} 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u",
                  f"xload_{node}_p load_{node} {node} {LOGIC_LOAD_SUPPLY} {LOGIC_LOAD_SUPPLY} sg13_lv_pmos w=1u l=0.13u ng=1 "
                  "as=0.34p ad=0.34p ps=2.68u pd=2.68u",
                  f"cwire_{node} {node} 0 5f"]
    return lines


READ_OUTPUTS = [*(f"q{bit}" for bit in range(8)), *(f"rx_upper{bit}" for bit in range(8))]
READ_PROBES = {"dq": "v(dq)", "ck_p": "v(ck_p)", "rckb": "v(rckb)", "ck4": "v(ck4)",
               **{f"pre{path}p": f"v(xrx.pre{path}p)" for path in range(4)},
               **{f"pre{path}n": f"v(xrx.pre{path}n)" for path in range(4)},
               **{f"q{bit}": f"v(q{bit})" for bit in range(8)}, **READ_SUPPLIES}


def read_deck(corner, codes, bits, stop_s, name, burst=None):
    """The pin reading a stream from the DRAM, with a PAM3 burst after it if given: waveforms, and the run's
    analysis time."""
    probes = dict(READ_PROBES)
    if burst is None:
        pin = decks.read_pin(codes)
        line = decks.channel(codes, bits, aggressor_patterns(len(bits)), DATA_START_S, read=True)
    else:
        pin, line = pam3lane.read_lines(codes, burst, bits, aggressor_patterns(len(bits)))
        probes.update({f"u{bit}": f"v(rx_upper{bit})" for bit in range(8)})
    lines = [*decks.supplies(["vdd_ck", "vdd_rx", "vdd_tx"]), *pin, *logic_loads(READ_OUTPUTS), *line,
             *decks.transient(stop_s, list(probes.values()), f"{name}.txt", step_s=LONG_RUN_STEP_S)]
    _, seconds = ngspice.run_timed(corner, name, "\n".join(lines), ["reset_retimer", "clock_dividers", "clock_path", "rx_path", "pod_driver"])
    return measure.read_waveforms(corner.folder / f"{name}.txt", list(probes)), seconds


def measured_clock_delay(wave, expected_s):
    """ck_p rising to the closing edge of the masters of paths 0 and 1 (rckb falling) in a run, the period
    ambiguity resolved by the delay table."""
    clock = edges(wave["time"], wave["ck_p"], 0.6)
    latch = edges(wave["time"], wave["rckb"], 0.5 * wave["rckb"].max(), rising=False)
    first = clock[clock > DATA_START_S][0]
    folded = latch[latch > first][0] - first
    return folded + stimulus.CLOCK_PERIOD_S * round((expected_s - folded) / stimulus.CLOCK_PERIOD_S)


def read_window(phy_clk_rise_s):
    """(first, stop) of the read run's comparison: from the second phy_clk rising edge after the divider
    reset, because the first word after a reset carries no data, to just after the last compared word."""
    return phy_clk_rise_s + WORD_S / 2, phy_clk_rise_s + READ_WORDS * WORD_S + 0.3e-9


def best_delay_code(delay_s, code, clock_latency_s, slicer_instant_s, centre_s):
    """The code that puts the slicer's decision on the eye's centre at the preamp outputs.

    The decision falls at rckb falling plus the slicer's own instant, which the model takes from the slicer
    runs, and rckb falling is measured at the code run, so the table only moves it to the other codes.
    """
    latch_s = np.asarray(delay_s) + clock_latency_s - delay_s[code] + slicer_instant_s
    return link.nearest_code(latch_s, stimulus.clock_rise_s(0), centre_s, UI_S)


def read_stream(stop_s):
    """The DRAM's PRBS7 stream, long enough to reach the end of the run."""
    return prbs.prbs7(math.ceil((stop_s - DATA_START_S) / UI_S) + 1)


# The eye's fold may start up to 2.5 UI after a bit's launch, so the last bits of the stream are left out of it.
EYE_TAIL_BITS = 6


def eye_bits(bits):
    return bits[:len(bits) - EYE_TAIL_BITS]


def read_errors(wave, bits, vdd, first_s):
    """Bits of the q outputs at phy_clk rising edges after first_s, aligned with and compared to the PRBS7 stream."""
    clock = edges(wave["time"], wave["ck4"], vdd / 2)
    clock = clock[(clock > first_s) & (clock < wave["time"][-1])]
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


def energy(wave, name, volts, window, delivered=True):
    """Energy per bit over the window from one supply current; a supply source's current is negative while it
    delivers, so it is negated, and a series meter's current (delivered=False) is taken as it is."""
    inside = (wave["time"] >= window[0]) & (wave["time"] <= window[1])
    bits = round((window[1] - window[0]) / UI_S)
    current = -wave[name][inside] if delivered else wave[name][inside]
    return measure.energy_per_bit(wave["time"][inside], current, volts, bits)


def read_energy(wave, corner, window):
    """Read energy per bit by supply: line and termination, receiver core with its DAC string, clock path, idle driver.

    The DAC string and the pre-driver hang on VDDQ, so their metered currents are moved out of the line's.
    The read deck has no serialiser, so its VDD_TX feeds only static code inputs and is left out. The clock path
    carries one eighteenth of the channel's reset retimer.
    """
    dac = energy(wave, "i_dac", corner.vddq, window, delivered=False)
    predriver = energy(wave, "i_pre", corner.vddq, window, delivered=False)
    split = {"read_line_energy_pj_per_bit": energy(wave, "i_vddq", corner.vddq, window) - dac - predriver,
             "rx_core_energy_pj_per_bit": energy(wave, "i_rx", corner.vdd, window) + dac,
             "read_clock_energy_pj_per_bit": energy(wave, "i_ck", corner.vdd, window)
             + energy(wave, "i_reset", corner.vdd, window) / PINS_PER_RETIMER,
             "read_tx_idle_energy_pj_per_bit": predriver}
    split = {name: value * 1e12 for name, value in split.items()}
    # the specification's figure: receiver, read clock and every VDDQ current
    split["rx_energy_pj_per_bit"] = (split["read_line_energy_pj_per_bit"] + split["rx_core_energy_pj_per_bit"]
                                     + split["read_clock_energy_pj_per_bit"] + predriver * 1e12)
    split["read_energy_pj_per_bit"] = split["rx_energy_pj_per_bit"]
    return split


def write_energy(wave, corner, window):
    """Write energy per bit by supply: line with the DRAM's termination, driver, clock path and the idle receiver.

    The far-end termination current that the pull-down sinks is the driver's, so it is counted in the line.
    The receiver's DAC string and the pre-driver hang on VDDQ, so their metered currents are moved from the
    line to the receiver and the transmitter.
    """
    dac = energy(wave, "i_dac", corner.vddq, window, delivered=False)
    predriver = energy(wave, "i_pre", corner.vddq, window, delivered=False)
    split = {"write_line_energy_pj_per_bit": energy(wave, "i_vddq", corner.vddq, window) - dac - predriver
             + energy(wave, "i_far", corner.vddq, window),
             "write_transmitter_energy_pj_per_bit": energy(wave, "i_tx", corner.vdd, window) + predriver,
             "write_clock_energy_pj_per_bit": energy(wave, "i_ck", corner.vdd, window)
             + energy(wave, "i_reset", corner.vdd, window) / PINS_PER_RETIMER,
             "write_rx_idle_energy_pj_per_bit": energy(wave, "i_rx", corner.vdd, window) + dac}
    split = {name: value * 1e12 for name, value in split.items()}
    split["write_energy_pj_per_bit"] = sum(split.values())
    split["tx_core_energy_pj_per_bit"] = split["write_transmitter_energy_pj_per_bit"] + split["write_clock_energy_pj_per_bit"]
    # the specification's figure: serialiser, pre-driver, driver and the far-end termination
    split["tx_energy_pj_per_bit"] = split["write_transmitter_energy_pj_per_bit"] + split["write_line_energy_pj_per_bit"]
    return split


def percent_error(model, transistors):
    return 100 * abs(model - transistors) / abs(transistors)


def half_error(model_eye, read):
    """The larger error of the model's two half-openings, each against the transistors' same half."""
    return max(percent_error(model_eye.one_half_v * 1e3, read["eye_one_half_mv"]),
               percent_error(model_eye.zero_half_v * 1e3, read["eye_zero_half_mv"]))


def write_eye(wave, bits, offset, instants, level_v):
    """The DRAM-end eye at its fixed threshold, over the bits that the sampling instants received."""
    sent = np.asarray(bits[offset:offset + len(instants)])
    keep = np.ones(sent.size, dtype=bool)
    keep[:2] = False
    return measure.eye_at_level(wave["time"], [wave["dram_pad"]], sent, [keep], UI_S, instants[0] - UI_S / 2, level_v)


def write_run(corner, codes, first_rise, burst_codes=None):
    """PRBS7 words into the serialiser, sampled at the DRAM end at its best phase, with the receiver idle on the pad,
    and with burst codes, an idle word, the mode change and a PAM3 burst after them."""
    bits = prbs.prbs7(8 * WRITE_WORDS)
    words = [bits[8 * word:8 * word + 8] for word in range(WRITE_WORDS)]
    first_change = first_rise + 2e-9
    stop_s = nrz_end_s = first_change + (WRITE_WORDS + 2) * 4e-9
    probes = {"dram_pad": "v(dram_pad)", "dq": "v(dq)", "ser_out": "v(xtx.ser_out)", "ck4": "v(ck4)", **READ_SUPPLIES,
              "i_far": "i(vsup_dram)"}
    burst = None
    if burst_codes is None:
        pin = decks.write_pin(codes, words, first_change)
    else:
        burst = pam3lane.burst(first_change + (WRITE_WORDS + 1) * WORD_S, 0, PAM3_WRITE_PREAMBLE, pam3lane.BURST_SYMBOLS,
                               PAM3_TAIL, codes.delay_code, codes.threshold_codes)
        pin, count = pam3lane.write_lines(codes, burst, words, first_change)
        stop_s = first_change + (count + 1) * WORD_S
    lines = [*decks.supplies(["vdd_ck", "vdd_rx", "vdd_tx"]), *pin,
             *decks.channel(codes, [], aggressor_patterns(round((stop_s - first_change) / UI_S) + 24), first_change,
                            read=False),
             *decks.transient(stop_s, list(probes.values()), "write.txt", step_s=LONG_RUN_STEP_S)]
    _, seconds = ngspice.run_timed(corner, "write", "\n".join(lines), ["reset_retimer", "clock_dividers", "clock_path", "tx_path", "pod_driver"])
    wave = measure.read_waveforms(corner.folder / "write.txt", list(probes))
    start, end = first_change + 8e-9, nrz_end_s - 2e-9
    inside = (wave["time"] >= start) & (wave["time"] <= end)
    level = THRESHOLD_NOMINAL * corner.vddq
    centred = wave["dram_pad"] - level
    start = wave["time"][inside][0]
    _, _, phase = measure.eye_opening(wave["time"][inside], centred[inside], UI_S, start)
    instants = start + phase + UI_S * np.arange(int((end - start - phase) / UI_S))
    received = list(measure.sample_bits(wave["time"], centred, instants, 0.0))
    try:
        errors, compared, offset = compare_stream(received, bits)
        eye = write_eye(wave, bits, offset, instants[:compared], level)
    except ValueError as failure:
        # An eye too closed to align is counted as every bit wrong, never skipped.
        print(f"lane: write stream not aligned ({failure}), every bit counted as an error", flush=True)
        errors = compared = len(received)
        eye = (float("nan"),) * 4
    result = {"write_errors": errors, "write_bits": compared, "write_eye_one_half_mv": eye[0] * 1e3,
              "write_eye_zero_half_mv": eye[1] * 1e3, "write_eye_width_ps": eye[2] * 1e12}
    result.update(write_energy(wave, corner, (start, start + 128 * UI_S)))
    result.update(write_widths(wave, bits, first_change))
    result["write_cpu_s_per_bit"] = seconds / (stop_s / UI_S)
    result["write_cpu_s"] = seconds
    if burst is not None:
        result.update(pam3_write_figures(wave, corner, burst))
    print(f"lane: write took {seconds:.0f} CPU s for {stop_s / UI_S:.0f} UI", flush=True)
    return result


# A tx word's first bit reaches dq about 2.1 ns after the word is applied, and the DRAM's pad about 0.55 ns later
# (turnaround runs at tt and ss).
WRITE_LATENCY_S = 2.65e-9


def pam3_write_figures(wave, corner, burst):
    """Errors, both eyes and the energy per bit of the write's PAM3 burst at the DRAM end, which decides at
    0.55 and 0.85 VDDQ at the centre of its own eye."""
    launch = burst.mode_s + WRITE_LATENCY_S
    try:
        errors, compared, eyes = pam3lane.pad_burst(wave["time"], wave["dram_pad"], burst, launch,
                                                    pam3lane.DRAM_LOWER * corner.vddq, pam3lane.DRAM_UPPER * corner.vddq)
    except ValueError as failure:
        # A burst too garbled to fold or align is counted as every symbol wrong, never skipped.
        print(f"lane: PAM3 write not aligned ({failure}), every symbol counted as an error", flush=True)
        closed = {"height_v": -1.0, "width_s": 0.0}
        errors, compared, eyes = burst.compared, burst.compared, {"upper": closed, "lower": closed}
    window = (launch + burst.preamble * UI_S, launch + (burst.preamble + burst.compared) * UI_S)
    energy = pam3lane.per_bit(write_energy(wave, corner, window), burst.compared)
    print(f"lane: PAM3 write {errors} errors in {compared} symbols at the DRAM end, upper eye "
          f"{eyes['upper']['height_v'] * 1e3:.1f} mV and {eyes['upper']['width_s'] * 1e12:.1f} ps, lower eye "
          f"{eyes['lower']['height_v'] * 1e3:.1f} mV and {eyes['lower']['width_s'] * 1e12:.1f} ps, "
          f"{energy['write_energy_pj_per_bit']:.2f} pJ/bit", flush=True)
    return {"pam3_write_errors": errors, "pam3_write_symbols": compared,
            **pam3lane.eye_figures("pam3_write_eye", eyes),
            **{f"pam3_{name}": value for name, value in energy.items()}}


def write_widths(wave, bits, first_change):
    """Mean widths of the even and odd bits at the serialiser output and at dq, each at the midpoint of its levels."""
    window = (first_change + 8e-9, first_change + 70e-9)
    widths = {}
    for node, name in (("ser_out", "ser"), ("dq", "pad")):
        even, odd, _ = measure.phase_widths(wave["time"], wave[node], bits, UI_S, *window, max_lag=24)
        widths[f"{name}_even_width_ps"], widths[f"{name}_odd_width_ps"] = even * 1e12, odd * 1e12
    print(f"lane: write bit widths, even and odd, serialiser {widths['ser_even_width_ps']:.1f} and "
          f"{widths['ser_odd_width_ps']:.1f} ps, pad {widths['pad_even_width_ps']:.1f} and "
          f"{widths['pad_odd_width_ps']:.1f} ps", flush=True)
    return widths


def cpu_seconds():
    """CPU time of this script and every ngspice run it waited for."""
    return sum(usage.ru_utime + usage.ru_stime for usage in (resource.getrusage(resource.RUSAGE_SELF),
                                                              resource.getrusage(resource.RUSAGE_CHILDREN)))


@dataclasses.dataclass
class Setup:
    """What the lane knows before its transistor runs: codes, block tables, the model's eye and the training."""

    corner: ngspice.Corner
    codes: decks.Codes
    dac_v: np.ndarray
    delay_s: np.ndarray
    phy_clk_rise_s: float
    model_eye: link.Eye
    bits: list
    training: train.Training
    blocks: dict = dataclasses.field(default_factory=dict)
    read: object = None


def fit(corner):
    """The model at the corner, from the logic's ZQ codes and the blocks' own runs."""
    return characterise.link_model(corner)


def model_eye_of(read, bits, threshold_codes):
    """The model's shared eye at the preamp outputs for a stream that repeats PRBS7, as the lane folds it."""
    if any(bits[index] != bits[index % 127] for index in range(len(bits))):
        raise ValueError("the stream does not repeat with the PRBS7 period")
    t, outputs = read.preamp_waveforms(bits[:127], threshold_codes, periods=-(-len(bits) // 127) + 1)
    return link.preamp_eyes(t, outputs, eye_bits(bits), 0.0, UI_S)


def prepare(corner):
    """Fit the model at the corner and train the logic on it for every code."""
    fitted = fit(corner)
    codes, dac_v = fitted.codes, fitted.dac_v

    # the whole training on the model
    training = train.run(corner.folder / "logic", model=fitted.model_path)
    train.require(training, train.STEPS)
    if (training.pu_code, training.pd_code, training.sr_code) != (codes.pull_up_code, codes.pull_down_code, codes.slew_code):
        raise ngspice.SimulationFailed("the whole training found other ZQ codes than its ZQ step alone on the same tables")
    pin = training.pins[0]
    codes.delay_code, codes.edge_select, codes.threshold_codes = pin.dly_code, pin.edge_select, tuple(pin.vth_codes)

    # the model's eye at the logic's codes
    bits = read_stream(read_window(fitted.phy_clk_rise_s)[1])
    model_eye = model_eye_of(fitted.read, bits, codes.threshold_codes)
    print(f"lane: logic trained in {training.time_words} word clocks: delay code {codes.delay_code}, thresholds "
          f"{codes.threshold_codes}, rx_edge_sel {codes.edge_select}; model eye {model_eye.one_half_v * 1e3:.1f} and "
          f"{model_eye.zero_half_v * 1e3:.1f} mV about 0 V, {model_eye.width_s * 1e12:.1f} ps", flush=True)
    return Setup(corner, codes, dac_v, fitted.delay_s, fitted.phy_clk_rise_s, model_eye, bits, training, fitted.blocks,
                 fitted.read)


def read_run(setup, name="read", burst=None):
    """The transistor read with the setup's codes: errors, the shared eye at the preamp outputs and the energy split,
    and with a burst, the same of the PAM3 burst after the mode change."""
    corner, codes = setup.corner, setup.codes
    first_s, stop_s = read_window(setup.phy_clk_rise_s)
    bits, sent = setup.bits, setup.bits
    if burst is not None:
        stop_s = pam3_read_stop_s(setup.phy_clk_rise_s, burst)
        bits = read_stream(stop_s)
        sent = bits[:burst.first_ui - NRZ_GUARD_UI]
    wave, seconds = read_deck(corner, codes, bits, stop_s, name, burst)
    errors, compared, lag = read_errors(wave, sent, corner.vdd, first_s)
    eye = link.preamp_eyes(wave["time"] - DATA_START_S, [wave[f"pre{path}p"] - wave[f"pre{path}n"] for path in range(4)],
                           eye_bits(sent), 0.0, UI_S)
    clock_latency_s = measured_clock_delay(wave, setup.delay_s[codes.delay_code])
    best_code = best_delay_code(setup.delay_s, codes.delay_code, clock_latency_s, setup.read.slicer.instant_s,
                                DATA_START_S + eye.centre_s)
    result = {"read_errors": errors, "read_bits": compared, "read_lag_bits": lag,
              "eye_height_mv": eye.height_v * 1e3, "eye_one_half_mv": eye.one_half_v * 1e3,
              "eye_zero_half_mv": eye.zero_half_v * 1e3, "eye_width_ps": eye.width_s * 1e12,
              "best_delay_code": best_code, "delay_code_difference": codes.delay_code - best_code,
              "clock_latency_ps": clock_latency_s * 1e12}
    result.update(read_energy(wave, corner, (DATA_START_S + 16 * UI_S, DATA_START_S + (16 + 128) * UI_S)))
    result["read_cpu_s_per_bit"] = seconds / (stop_s / UI_S)
    result["read_cpu_s"] = seconds
    print(f"lane: read {errors} errors in {compared} bits, eye {eye.one_half_v * 1e3:.1f} and "
          f"{eye.zero_half_v * 1e3:.1f} mV about 0 V and {eye.width_s * 1e12:.1f} ps at the preamp outputs, "
          f"best code on transistors {best_code} with the slicer's instant, "
          f"{codes.delay_code - best_code:+d} codes from the trained one", flush=True)
    if burst is not None:
        result.update(pam3_read_figures(wave, corner, burst, lag, first_s))
    print(f"lane: {name} took {seconds:.0f} CPU s for {stop_s / UI_S:.0f} UI", flush=True)
    return result


# PAM3 bursts after the NRZ streams. The read's mode change waits NRZ_GUARD_UI after the last NRZ bit that is
# compared, and its preamble lets the DAC settle on the new thresholds.
PAM3_READ_PREAMBLE = 16
PAM3_WRITE_PREAMBLE = 8
PAM3_TAIL = 8
NRZ_GUARD_UI = 4

# The first received bit is DRAM bit offset (read_lag_bits), at most this many UI after DATA_START_S because the
# first compared word follows it by less than 10 ns. The NRZ stretch is long enough for every offset up to it.
READ_OFFSET_MAX_UI = 20
NRZ_ENERGY_END_UI = 144


def pam3_read_burst(phy_clk_rise_s, delay_code, threshold_codes):
    """The read's PAM3 burst, from the DRAM's first symbol after the NRZ bits that the read compares."""
    first_s, stop_s = read_window(phy_clk_rise_s)
    received = 8 * round((stop_s - first_s) / WORD_S)
    first_ui = 2 * math.ceil(max(READ_OFFSET_MAX_UI + received + NRZ_GUARD_UI, NRZ_ENERGY_END_UI + 2) / 2)

    # The mode changes as the first symbol reaches the pin, about a UI after it leaves the DRAM.
    mode_s = DATA_START_S + (first_ui + 1) * UI_S
    return pam3lane.burst(mode_s, first_ui, PAM3_READ_PREAMBLE, pam3lane.BURST_SYMBOLS, PAM3_TAIL, delay_code,
                          threshold_codes)


def pam3_read_stop_s(phy_clk_rise_s, burst, max_lag=4):
    """The end of a read run whose received words reach past the burst's last compared symbol at any offset."""
    first_s, _ = read_window(phy_clk_rise_s)
    last = burst.first_ui + burst.preamble + burst.compared + max_lag
    return first_s + WORD_S / 2 + (last // 8) * WORD_S + 0.3e-9


def pam3_read_figures(wave, corner, burst, nrz_offset, first_s):
    """Errors, both eyes at the preamp outputs and the energy per bit of the read's PAM3 burst."""
    try:
        errors, compared, lag = pam3lane.read_burst(wave, burst, nrz_offset, first_s, corner.vdd, SAMPLE_BEFORE_EDGE_S)
    except ValueError as failure:
        # A burst too garbled to align is counted as every symbol wrong, never skipped.
        print(f"lane: PAM3 read not aligned ({failure}), every symbol counted as an error", flush=True)
        errors = compared = burst.compared
        lag = float("nan")
    launch = DATA_START_S + burst.first_ui * UI_S
    eyes = pam3lane.preamp_eyes(wave["time"] - launch,
                                [wave[f"pre{path}p"] - wave[f"pre{path}n"] for path in range(4)], burst)
    window = (launch + burst.preamble * UI_S, launch + (burst.preamble + burst.compared) * UI_S)
    energy = pam3lane.per_bit(read_energy(wave, corner, window), burst.compared)
    result = {"pam3_read_errors": errors, "pam3_read_symbols": compared, "pam3_read_lag_symbols": lag,
              **pam3lane.eye_figures("pam3_read_eye", eyes),
              **{f"pam3_{name}": value for name, value in energy.items()}, "pam3_read_eyes": eyes}
    print(f"lane: PAM3 read {errors} errors in {compared} symbols, upper eye {eyes['upper']['height_v'] * 1e3:.1f} mV "
          f"and {eyes['upper']['width_s'] * 1e12:.1f} ps, lower eye {eyes['lower']['height_v'] * 1e3:.1f} mV and "
          f"{eyes['lower']['width_s'] * 1e12:.1f} ps at the preamp outputs, "
          f"{energy['read_energy_pj_per_bit']:.2f} pJ/bit", flush=True)
    return result


def pam3_model(setup):
    """The read's PAM3 burst with its codes, the model's eyes on it and the model's passing window.

    The model's aggressors send the NRZ bits that the deck's aggressors send from the burst's first UI on.
    """
    read = setup.read
    levels = (read.low_v, setup.blocks["pad_mid_v"], read.high_v)
    first_ui = pam3_read_burst(setup.phy_clk_rise_s, 0, (0,) * 4).first_ui
    aggressors = [[2 * pattern[(first_ui + index) % 127] for index in range(127)] for pattern in aggressor_patterns(127)]
    path = pam3.Pam3ReadPath(read, levels, aggressor_symbols=aggressors)
    period = pam3.pattern_symbols(prbs.prbs7(127))
    delay_code, thresholds, window = pam3lane.pam3_codes(path, period, setup.codes.delay_code)
    burst = pam3_read_burst(setup.phy_clk_rise_s, delay_code, thresholds)
    t, outputs = path.preamp_waveforms(period, thresholds, periods=2)
    eyes = pam3lane.preamp_eyes(t, outputs, burst)
    print(f"lane: PAM3 codes from the {pam3lane.CODES_SOURCE}: delay code {delay_code} in the window {window[0]} to "
          f"{window[1]}, thresholds {thresholds}; model levels {levels[0]:.3f}, {levels[1]:.3f} and {levels[2]:.3f} V, "
          f"upper eye {eyes['upper']['height_v'] * 1e3:.1f} mV and {eyes['upper']['width_s'] * 1e12:.1f} ps, lower eye "
          f"{eyes['lower']['height_v'] * 1e3:.1f} mV and {eyes['lower']['width_s'] * 1e12:.1f} ps", flush=True)
    return burst, eyes, window


def main(argv):
    setup = prepare(ngspice.Corner.from_environment())
    codes, model_eye = setup.codes, setup.model_eye
    ami_eye = ami.lane_eye(setup.corner.folder, setup.bits, eye_bits(setup.bits), codes.threshold_codes, codes.delay_code)

    burst, model_eyes, window = pam3_model(setup)

    # read and write on transistors, side by side, each with its PAM3 burst after the NRZ stream
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        read = pool.submit(read_run, setup, "read", burst)
        write = pool.submit(write_run, setup.corner, codes, setup.phy_clk_rise_s, True)
        read, write = read.result(), write.result()

    # figures
    figures = {
        **{name: read[name] for name in ("read_errors", "read_bits", "read_lag_bits")},
        **{name: write[name] for name in ("write_errors", "write_bits")},
        **{name: read[name] for name in ("eye_height_mv", "eye_one_half_mv", "eye_zero_half_mv", "eye_width_ps")},
        "model_eye_height_mv": model_eye.height_v * 1e3, "model_eye_width_ps": model_eye.width_s * 1e12,
        "model_eye_one_half_mv": model_eye.one_half_v * 1e3, "model_eye_zero_half_mv": model_eye.zero_half_v * 1e3,
        "model_eye_height_error_pct": half_error(model_eye, read),
        "model_eye_width_error_pct": percent_error(model_eye.width_s, read["eye_width_ps"] * 1e-12),
        "ami_eye_height_mv": ami_eye.height_v * 1e3, "ami_eye_width_ps": ami_eye.width_s * 1e12,
        "ami_eye_one_half_mv": ami_eye.one_half_v * 1e3, "ami_eye_zero_half_mv": ami_eye.zero_half_v * 1e3,
        "ami_eye_height_error_pct": half_error(ami_eye, read),
        "ami_eye_width_error_pct": percent_error(ami_eye.width_s, read["eye_width_ps"] * 1e-12),
        "model_delay_code": codes.delay_code, "best_delay_code": read["best_delay_code"],
        "delay_code_difference": read["delay_code_difference"],
        "edge_select": codes.edge_select, "clock_latency_ps": read["clock_latency_ps"],
        **{name: value for name, value in read.items() if "energy" in name},
        **{name: value for name, value in write.items() if name.startswith("write_eye") or "energy" in name},
        **{name: value for name, value in write.items() if name.endswith("_width_ps") and not name.startswith("write_eye")},
        "pull_up_code": codes.pull_up_code, "pull_down_code": codes.pull_down_code, "slew_code": codes.slew_code,
        "threshold_code_even_high": codes.threshold_codes[0], "threshold_code_even_low": codes.threshold_codes[1],
        "threshold_code_odd_high": codes.threshold_codes[2], "threshold_code_odd_low": codes.threshold_codes[3],
        "training_words": setup.training.time_words,
        "read_cpu_s_per_bit": read["read_cpu_s_per_bit"], "write_cpu_s_per_bit": write["write_cpu_s_per_bit"],
        "read_cpu_s": read["read_cpu_s"], "write_cpu_s": write["write_cpu_s"],
        "cpu_s": cpu_seconds(),
    }
    figures.update({name: value for name, value in setup.blocks.items() if name.startswith("model_")})

    # PAM3 figures
    figures.update({name: value for name, value in read.items() if name.startswith("pam3_") and name != "pam3_read_eyes"})
    figures.update({name: value for name, value in write.items() if name.startswith("pam3_")})
    figures.update(pam3lane.eye_figures("pam3_model_eye", model_eyes))
    figures.update(pam3lane.percent_errors(model_eyes, read["pam3_read_eyes"]))
    figures.update({"pam3_delay_code": burst.delay_code, "pam3_window_first_code": window[0],
                    "pam3_window_last_code": window[1],
                    **{f"pam3_threshold_code_{path}": code for path, code in enumerate(burst.threshold_codes)}})
    ngspice.report(figures)
    return 0


if __name__ == "__main__":
    ngspice.exit_with(main, "lane")
