"""Hazpod read, write and read again on one pin."""

import dataclasses
import math
import re

import numpy as np

from model import measure

from . import decks, ngspice, padprobe, prbs, run, stimulus

UI_S = padprobe.UI_S
WORD_S = 8 * UI_S
FIRST_READ_BITS = 112
BURST_WORDS = 10
AFTER_BITS = 32
IDLE_UI = 2
SHIFT_AFTER_S = 8e-9
LAG_LIMIT = 24
ALIGN_BITS = 48
MODE_EDGE_S = 50e-12
SETTLE_UI = 24

# A read bit n reaches the q outputs by about n + 35 UI (lane read at every corner).
READ_LATENCY_UI = 40

# These estimates place the bench's mode edges, and the run measures the real timing at the pads.
# A tx word's first bit reaches dq about 2.1 ns after the word is applied, and a DRAM bit reaches
# dq about 0.55 ns after its data edge (tt and ss).
WRITE_LATENCY_S = 2.1e-9
FLIGHT_S = 0.55e-9


@dataclasses.dataclass
class Schedule:
    """Word and bit indices of the bench's mode edges."""

    first_change_s: float
    burst_word: int
    enable_word: int
    release_word: int
    read_end_bit: int
    read_start_bit: int
    stop_s: float

    def word_s(self, word):
        return self.first_change_s + word * WORD_S

    def bit_s(self, bit):
        return padprobe.DATA_START_S + bit * UI_S


def plan(first_change_s, first_read_bits=FIRST_READ_BITS, latency_s=WRITE_LATENCY_S, flight_s=FLIGHT_S):
    """The turnaround schedule, from the first tx word boundary and the estimated write latency and flight time.

    The pin switches tx_en and odt_en on word boundaries, the last one at least IDLE_UI before its first write
    bit reaches dq and the first one at least IDLE_UI after its last write bit has left. The DRAM's read data
    clears dq at least IDLE_UI before the pin enables its driver, and its next read reaches dq at least IDLE_UI
    after the pin is back on termination. The pin drives idle ones between its mode edge and its burst.
    """
    if first_read_bits - LAG_LIMIT < ALIGN_BITS:
        raise ValueError(f"a first read of {first_read_bits} bits is too short to align")
    lead_words = math.floor((latency_s - IDLE_UI * UI_S) / WORD_S)
    trail_words = math.ceil((latency_s + IDLE_UI * UI_S) / WORD_S)

    # fit the first read before the burst
    burst_word = 0
    while True:
        enable_s = first_change_s + (burst_word + lead_words) * WORD_S
        read_end_bit = math.floor((enable_s - IDLE_UI * UI_S - flight_s - padprobe.DATA_START_S) / UI_S + 1e-9)
        if read_end_bit >= first_read_bits:
            break
        burst_word += 1

    # place the second read after the pin is back on termination
    release_word = burst_word + BURST_WORDS + trail_words
    release_s = first_change_s + release_word * WORD_S
    read_start_bit = math.ceil((release_s + IDLE_UI * UI_S - flight_s - padprobe.DATA_START_S) / UI_S - 1e-9)
    last_write_s = first_change_s + (burst_word + BURST_WORDS) * WORD_S + latency_s
    stop_s = max(padprobe.DATA_START_S + (read_start_bit + AFTER_BITS + READ_LATENCY_UI) * UI_S,
                 last_write_s + SHIFT_AFTER_S + 2 * UI_S)
    return Schedule(first_change_s, burst_word, burst_word + lead_words, release_word, read_end_bit, read_start_bit,
                    stop_s)


def replace_elements(lines, replacements):
    """Deck lines with each named element swapped for its replacement lines; a name not found raises."""
    found = set()
    result = []
    for line in lines:
        name = line.split()[0] if line.strip() else ""
        if name in replacements:
            found.add(name)
            result += replacements[name]
        else:
            result.append(line)
    missing = sorted(set(replacements) - found)
    if missing:
        raise ValueError(f"deck lines not found: {', '.join(missing)}")
    return result


TX_WORD = re.compile(r"[vr]tx(_upper)?\d_word$")


def pin_lines(codes, words, first_change_s):
    """The whole pin on one pad: read_pin's clock path and receiver, write_pin's tx_path and words, no mode inputs."""
    read = replace_elements(decks.read_pin(codes), {name: [] for name in
                                                    ("xdriver", "rlevel_din", "rlevel_din_upper", "rlevel_tx_en", "rlevel_odt_en")})
    transmit = [line for line in decks.write_pin(codes, words, first_change_s)
                if line.split() and (line.split()[0] == "xtx" or TX_WORD.match(line.split()[0]))]
    if len(transmit) != 33:
        raise ValueError(f"write_pin gave {len(transmit)} tx_path and word lines, not 33")
    return read + ["* write path on the same pad"] + transmit


def mode_lines(schedule, vdd, vddq, aggressors):
    """tx_en and odt_en on word boundaries, the DRAM's oe at the ends of its reads, and the aggressors' oe."""
    words = math.ceil((schedule.stop_s - schedule.first_change_s) / WORD_S) + 1
    transmit = [int(schedule.enable_word <= word < schedule.release_word) for word in range(words)]
    bits = math.ceil((schedule.stop_s - padprobe.DATA_START_S) / UI_S) + 1
    reading = [int(bit < schedule.read_end_bit or bit >= schedule.read_start_bit) for bit in range(bits)]
    first = math.ceil((schedule.word_s(schedule.enable_word) - padprobe.DATA_START_S) / UI_S)
    last = math.floor((schedule.word_s(schedule.release_word) - padprobe.DATA_START_S) / UI_S)
    writing = [int(first <= bit < last) for bit in range(bits)]

    lines = [*stimulus.bit_stream("tx_en_mode", "tx_en", transmit, schedule.first_change_s, vdd, WORD_S, MODE_EDGE_S, 1000),
             *stimulus.bit_stream("odt_en_mode", "odt_en", [1 - bit for bit in transmit], schedule.first_change_s, vdd,
                                  WORD_S, MODE_EDGE_S, 1000)]
    replacements = {"vdram_oe": stimulus.bit_stream("dram_oe_mode", "dram_oe", reading, padprobe.DATA_START_S, vddq)}
    for name in aggressors:
        replacements[f"v{name}_oe_far"] = stimulus.bit_stream(f"{name}_oe_far_mode", f"{name}_oe_far", reading,
                                                              padprobe.DATA_START_S, vddq)
        replacements[f"v{name}_oe_near"] = stimulus.bit_stream(f"{name}_oe_near_mode", f"{name}_oe_near", writing,
                                                               padprobe.DATA_START_S, vddq)
    return lines, replacements


def received_bits(wave, vdd):
    """Bits of the q outputs at every phy_clk rising edge after the receiver has settled, as the lane samples them."""
    clock = padprobe.edges(wave["time"], wave["ck4"], vdd / 2)
    clock = clock[(clock > padprobe.DATA_START_S + SETTLE_UI * UI_S) & (clock < wave["time"][-1])]
    return [int(np.interp(instant - run.SAMPLE_BEFORE_EDGE_S, wave["time"], wave[f"q{bit}"]) > vdd / 2)
            for instant in clock for bit in range(8)]


def first_read(received, sent, end_bit, max_lag=LAG_LIMIT):
    """(errors, bits compared, lag) of the first read: received[m] is sent bit lag + m, up to sent bit end_bit."""
    if end_bit > len(sent) or end_bit - max_lag < ALIGN_BITS:
        raise ValueError(f"a first read of {end_bit} bits is too short to align within {max_lag} bits of lag")
    if len(received) < end_bit - max_lag:
        raise ValueError(f"{len(received)} bits received, fewer than the {end_bit - max_lag} needed to align")
    _, _, lag = measure.align_and_compare(received[:end_bit - max_lag], sent[:end_bit], max_lag, min_bits=ALIGN_BITS)
    compared = min(end_bit - lag, len(received))
    errors = sum(int(received[index] != sent[lag + index]) for index in range(compared))
    return errors, compared, lag


def bits_after(received, lag, sent, first_bit, count=AFTER_BITS):
    """Errors in sent bits first_bit to first_bit + count, found in received by the lag of the first read."""
    if lag < 0 or first_bit - lag < 0:
        raise ValueError(f"lag {lag} places sent bit {first_bit} before the first received bit")
    if first_bit + count > len(sent):
        raise ValueError(f"only {len(sent)} bits sent, {first_bit + count} needed")
    if first_bit - lag + count > len(received):
        raise ValueError(f"the run ends {first_bit - lag + count - len(received)} bits before the last bit after the turnaround")
    return sum(int(received[first_bit - lag + index] != sent[first_bit + index]) for index in range(count))


def crossing_phase(t, v, level_v, start_s, end_s):
    """Where v crosses level_v between start_s and end_s, in either direction, as a phase in [0, UI) from start_s.

    The phase is the circular mean, so crossings on both sides of a UI boundary average correctly.
    """
    inside = (t >= start_s) & (t <= end_s)
    crossings = np.concatenate([padprobe.edges(t[inside], v[inside], level_v, rising) for rising in (True, False)])
    if crossings.size < 2:
        raise ValueError(f"{crossings.size} crossings of {level_v:.3g} V between {start_s:.4g} and {end_s:.4g} s")
    angle = 2 * np.pi * (crossings - start_s) / UI_S
    return float(np.arctan2(np.sin(angle).mean(), np.cos(angle).mean()) / (2 * np.pi) % 1.0 * UI_S)


def burst_timing(t, v, level_v, bits, start_s, end_s, margin_ui=16):
    """(errors, first bit's start, last bit's end) of a burst at one pad, sampled at the centre of its own eye.

    start_s and end_s bound a stretch inside the burst, used to find the eye's phase and the crossings. The
    burst is searched within margin_ui either side of start_s. Its bits start and end at the mean crossing.
    """
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    inside = (t >= start_s) & (t <= end_s)
    if np.count_nonzero(inside) < 2:
        raise ValueError("the burst window holds no waveform")
    origin = t[inside][0]

    # sample at the eye's centre and align
    _, _, phase = measure.eye_opening(t[inside], v[inside] - level_v, UI_S, origin)
    instants = origin + phase + UI_S * (np.arange(len(bits) + 2 * margin_ui) - margin_ui)
    received = measure.sample_bits(t, v, instants, level_v)
    errors, _, lag = measure.align_and_compare(bits, received, 2 * margin_ui, min_bits=len(bits))

    # move the first bit's start to the nearest crossing
    crossing = origin + crossing_phase(t, v, level_v, origin, end_s)
    first_s = crossing + UI_S * round((instants[lag] - UI_S / 2 - crossing) / UI_S)
    return errors, float(first_s), float(first_s + len(bits) * UI_S)


def arrival_delay(t, v, level_v, launch_s, start_s, end_s, near_s):
    """Delay from a launch grid (launch_s + k UI) to the crossings of v, the whole UIs taken nearest near_s."""
    phase = (start_s + crossing_phase(t, v, level_v, start_s, end_s) - launch_s) % UI_S
    return phase + UI_S * round((near_s - phase) / UI_S)


def window_mean(t, v, start_s, end_s, points=201):
    if not start_s < end_s or start_s < t[0] or end_s > t[-1]:
        raise ValueError(f"window {start_s:.4g} to {end_s:.4g} s lies outside the waveform")
    return float(np.mean(np.interp(np.linspace(start_s, end_s, points), t, v)))


def threshold_shift(t, v, before_s, after_s, window_s=2 * UI_S):
    """The level over window_s centred on after_s, less the level over window_s ending at before_s."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or v.shape != t.shape or not np.all(np.isfinite(v)):
        raise ValueError("a threshold waveform must be finite and as long as its time")
    return window_mean(t, v, after_s - window_s / 2, after_s + window_s / 2) - window_mean(t, v, before_s - window_s, before_s)


def turnaround_run(setup):
    """Read, write burst and read again on the whole pin, with the setup's codes."""
    corner, codes = setup.corner, setup.codes
    schedule = plan(setup.phy_clk_rise_s + 2e-9)
    enable_s, release_s = schedule.word_s(schedule.enable_word), schedule.word_s(schedule.release_word)
    print(f"turnaround: read to DRAM bit {schedule.read_end_bit}, tx_en at {enable_s * 1e9:.2f} ns, burst of "
          f"{8 * BURST_WORDS} bits from word {schedule.burst_word}, odt_en at {release_s * 1e9:.2f} ns, read again "
          f"from DRAM bit {schedule.read_start_bit}, stop at {schedule.stop_s * 1e9:.1f} ns", flush=True)

    # build the streams
    dram_bits = prbs.prbs7(math.ceil((schedule.stop_s - padprobe.DATA_START_S) / UI_S) + 1)
    burst = prbs.prbs7(8 * BURST_WORDS)
    idle = [1] * 8
    words = math.ceil((schedule.stop_s - schedule.first_change_s) / WORD_S) + 1
    tx_words = [burst[8 * (word - schedule.burst_word):8 * (word - schedule.burst_word) + 8]
                if schedule.burst_word <= word < schedule.burst_word + BURST_WORDS else idle for word in range(words)]

    # run the whole pin
    modes, replacements = mode_lines(schedule, corner.vdd, corner.vddq, ("agg_a", "agg_b"))
    aggressors = padprobe.aggressor_patterns(len(dram_bits))
    probes = {"dq": "v(dq)", "dram_pad": "v(dram_pad)", "ck4": "v(ck4)", **{f"q{bit}": f"v(q{bit})" for bit in range(8)},
              **{f"v{path}": f"v(xrx.v{path})" for path in range(4)}}
    lines = [*decks.supplies(["vdd_ck", "vdd_rx", "vdd_tx"]), *pin_lines(codes, tx_words, schedule.first_change_s),
             "* mode inputs", *modes,
             *replace_elements(decks.channel(codes, dram_bits, aggressors, padprobe.DATA_START_S, read=True), replacements),
             # The whole pin's operating point is singular at ss without a shunt on every node.
             ".options rshunt=1e12",
             *decks.transient(schedule.stop_s, list(probes.values()), "turnaround.txt")]
    _, seconds = ngspice.run_timed(corner, "turnaround", "\n".join(lines), ["reset_retimer", "clock_dividers", "clock_path", "tx_path", "rx_path", "pod_driver"])
    wave = measure.read_waveforms(corner.folder / "turnaround.txt", list(probes))
    figures = turnaround_figures(wave, schedule, dram_bits, burst, corner.vdd, corner.vddq)
    figures.update({"turnaround_bits": schedule.stop_s / UI_S, "turnaround_cpu_s_per_bit": seconds / (schedule.stop_s / UI_S)})
    return figures


def turnaround_figures(wave, schedule, dram_bits, burst, vdd, vddq):
    """Errors, threshold shifts and the gaps at dq, from the turnaround run's waveforms."""
    enable_s, release_s = schedule.word_s(schedule.enable_word), schedule.word_s(schedule.release_word)

    # find the write burst at both pads
    level = padprobe.THRESHOLD_NOMINAL * vddq
    start_s = schedule.word_s(schedule.burst_word) + WRITE_LATENCY_S + 4 * UI_S
    end_s = schedule.word_s(schedule.burst_word + BURST_WORDS) + WRITE_LATENCY_S - 4 * UI_S
    write_errors, dram_first_s, _ = burst_timing(wave["time"], wave["dram_pad"], level, burst,
                                                 start_s + FLIGHT_S, end_s + FLIGHT_S)
    _, pin_first_s, pin_last_s = burst_timing(wave["time"], wave["dq"], level, burst, start_s, end_s)
    flight_s = dram_first_s - pin_first_s
    print(f"turnaround: write {write_errors} errors in {len(burst)} bits at the DRAM, burst at dq from "
          f"{pin_first_s * 1e9:.3f} to {pin_last_s * 1e9:.3f} ns, flight {flight_s * 1e12:.0f} ps", flush=True)

    # time the first read at dq
    read_end_s = schedule.bit_s(schedule.read_end_bit)
    arrival_s = arrival_delay(wave["time"], wave["dq"], level, padprobe.DATA_START_S, read_end_s - 48 * UI_S, read_end_s,
                              flight_s)

    # compare the reads
    received = received_bits(wave, vdd)
    read_errors, read_compared, lag = first_read(received, dram_bits, schedule.read_end_bit)
    after_errors = bits_after(received, lag, dram_bits, schedule.read_start_bit)
    print(f"turnaround: first read {read_errors} errors in {read_compared} bits at lag {lag}, "
          f"{after_errors} errors in the first {AFTER_BITS} bits after the turnaround", flush=True)

    # measure the threshold shifts
    after_s = pin_last_s + SHIFT_AFTER_S
    shifts = {f"threshold_shift_v{path}_mv": 1e3 * threshold_shift(wave["time"], wave[f"v{path}"], enable_s, after_s)
              for path in range(4)}

    read_clear_s = read_end_s + arrival_s
    read_arrival_s = schedule.bit_s(schedule.read_start_bit) + arrival_s
    return {"first_read_errors": read_errors, "first_read_bits": read_compared, "read_lag_bits": lag,
            "write_errors": write_errors, "write_bits": len(burst),
            "turnaround_read_errors": after_errors, "turnaround_read_bits": AFTER_BITS, **shifts,
            "read_to_write_gap_ui": (pin_first_s - read_clear_s) / UI_S,
            "tx_en_to_write_ui": (pin_first_s - enable_s) / UI_S,
            "write_to_odt_en_ui": (release_s - pin_last_s) / UI_S,
            "write_to_read_gap_ui": (read_arrival_s - pin_last_s) / UI_S,
            "flight_ps": flight_s * 1e12, "read_arrival_ps": arrival_s * 1e12}


def main(argv):
    setup = run.prepare(ngspice.Corner.from_environment())
    figures = turnaround_run(setup)
    figures.update({"delay_code": setup.codes.delay_code, "cpu_s": run.cpu_seconds()})
    ngspice.report(figures)
    return 0


if __name__ == "__main__":
    ngspice.exit_with(main, "turnaround")
