"""Turnaround measurement tests."""

import math
import re

import numpy as np
import pytest

from lane import decks, prbs, run, turnaround

UI = run.UI_S
FIRST_CHANGE = 13.85e-9


# schedule

def test_schedule_at_typical():
    schedule = turnaround.plan(FIRST_CHANGE)
    assert (schedule.burst_word, schedule.enable_word, schedule.release_word) == (12, 12, 23)
    assert (schedule.read_end_bit, schedule.read_start_bit) == (112, 205)


@pytest.mark.parametrize("first_change", [6.1e-9, 8.84e-9, 11.3e-9, 13.85e-9])
@pytest.mark.parametrize("latency", [1.6e-9, 2.1e-9, 2.9e-9, 6.0e-9])
def test_schedule_leaves_the_idle_gaps(first_change, latency):
    schedule = turnaround.plan(first_change, latency_s=latency)
    idle = turnaround.IDLE_UI * UI
    first_write = schedule.word_s(schedule.burst_word) + latency
    last_write = schedule.word_s(schedule.burst_word + turnaround.BURST_WORDS) + latency
    enable, release = schedule.word_s(schedule.enable_word), schedule.word_s(schedule.release_word)
    assert first_write - idle - turnaround.WORD_S < enable <= first_write - idle + 1e-15
    assert last_write + idle - 1e-15 <= release < last_write + idle + turnaround.WORD_S
    assert schedule.bit_s(schedule.read_end_bit) + turnaround.FLIGHT_S <= enable - idle + 1e-15
    assert schedule.bit_s(schedule.read_start_bit) + turnaround.FLIGHT_S >= release + idle - 1e-15
    assert turnaround.FIRST_READ_BITS <= schedule.read_end_bit < turnaround.FIRST_READ_BITS + 8 * 2
    assert schedule.stop_s >= last_write + turnaround.SHIFT_AFTER_S + UI
    assert schedule.stop_s >= schedule.bit_s(schedule.read_start_bit + turnaround.AFTER_BITS + 35)


def test_schedule_refuses_a_first_read_too_short_to_align():
    with pytest.raises(ValueError):
        turnaround.plan(FIRST_CHANGE, first_read_bits=60)


# deck

def pwl_points(line):
    """Time and value pairs of a PWL source line, flat."""
    return [float(value) for value in re.search(r"pwl\((.*)\)", line)[1].split()]


def test_replace_elements_swaps_and_fails_on_a_missing_name():
    lines = ["* title", "va a 0 1", "rb a b 1k"]
    assert turnaround.replace_elements(lines, {"va": ["vx a 0 2", "vy b 0 3"]}) == ["* title", "vx a 0 2", "vy b 0 3", "rb a b 1k"]
    with pytest.raises(ValueError, match="vq"):
        turnaround.replace_elements(lines, {"va": [], "vq": []})


def test_pin_lines_join_the_write_path_and_receiver_on_one_pad():
    codes = decks.Codes(1.2, 37, 35, 1)
    words = [[1] * 8] * 3 + [prbs.prbs7(8)] + [[1] * 8] * 3
    lines = turnaround.pin_lines(codes, words, FIRST_CHANGE)
    names = [line.split()[0] for line in lines if line.strip() and not line.startswith("*")]
    assert len(names) == len(set(names))
    assert "xdriver" not in names and names.count("xtx") == 1 and names.count("xrx") == 1
    assert names.count("xclock") == 1
    assert not any(name in names for name in ("rlevel_din", "rlevel_tx_en", "rlevel_odt_en"))
    assert all(f"vtx{bit}_word" in names for bit in range(8))
    assert all("dq" in line.split() for line in lines if line.startswith(("xtx", "xrx")))


def test_mode_edges_fall_on_the_schedule():
    schedule = turnaround.plan(FIRST_CHANGE)
    lines, replacements = turnaround.mode_lines(schedule, 1.2, 1.2, ("agg_a", "agg_b"))
    enable = pwl_points(next(line for line in lines if line.startswith("vtx_en_mode")))
    odt = pwl_points(next(line for line in lines if line.startswith("vodt_en_mode")))
    rise, fall = schedule.word_s(schedule.enable_word), schedule.word_s(schedule.release_word)
    assert enable == pytest.approx([0, 0, rise, 0, rise + 50e-12, 1.2, fall, 1.2, fall + 50e-12, 0], abs=1e-15)
    assert odt == pytest.approx([0, 1.2, rise, 1.2, rise + 50e-12, 0, fall, 0, fall + 50e-12, 1.2], abs=1e-15)
    oe = pwl_points(replacements["vdram_oe"][0])
    off, on = schedule.bit_s(schedule.read_end_bit), schedule.bit_s(schedule.read_start_bit)
    assert oe == pytest.approx([0, 1.2, off, 1.2, off + 20e-12, 0, on, 0, on + 20e-12, 1.2], abs=1e-15)
    assert pwl_points(replacements["vagg_b_oe_far"][0]) == oe
    near = pwl_points(replacements["vagg_a_oe_near"][0])
    assert near[:2] == [0, 0] and rise <= near[2] < rise + UI and fall - UI < near[6] <= fall
    assert all(line.split()[-1] in ("50", "1000") for group in replacements.values() for line in group if line[0] == "r")


# reads

def word_wave(bits, first_edge_s, vdd=1.2, period_s=4e-9):
    """ck4 and q0..q7, each word held for the phy_clk period that ends on its sampling edge."""
    count = len(bits) // 8
    t = np.arange(0, first_edge_s + count * period_s + 1e-9, 10e-12)
    wave = {"time": t, "ck4": vdd * ((t - first_edge_s) % period_s < period_s / 2)}
    for bit in range(8):
        level = np.zeros_like(t)
        for word in range(count):
            start = first_edge_s + (word - 1) * period_s + 100e-12
            level[(t >= start) & (t < start + period_s)] = vdd * bits[8 * word + bit]
        wave[f"q{bit}"] = level
    return wave


def test_received_bits_start_after_the_settling_time():
    bits = prbs.prbs7(200)
    first_edge = run.DATA_START_S + 18 * UI
    received = turnaround.received_bits(word_wave(bits, first_edge), 1.2)
    # edges at 18 + 8k UI; the first after 24 UI is the second, carrying word 1
    assert received[:40] == bits[8:48]


def test_received_bits_need_every_output():
    wave = word_wave(prbs.prbs7(200), run.DATA_START_S + 18 * UI)
    del wave["q6"]
    with pytest.raises(KeyError):
        turnaround.received_bits(wave, 1.2)


def stream(lag, flips=(), total=320):
    """DRAM bits and the pin's received stream: received[m] is sent bit lag + m, garbage while the pin writes."""
    sent = prbs.prbs7(total)
    received = list(sent[lag:])
    for index in range(120 - lag, 200 - lag):
        received[index] = (index * 7 // 3) % 2
    for bit in flips:
        received[bit - lag] ^= 1
    return sent, received


def test_first_read_finds_the_lag_and_counts_within_the_read():
    sent, received = stream(5, flips=(40, 100))
    assert turnaround.first_read(received, sent, 118) == (2, 113, 5)
    sent, received = stream(0, flips=(117,))
    assert turnaround.first_read(received, sent, 118) == (1, 118, 0)


def test_first_read_fails_when_too_short():
    sent, received = stream(3)
    with pytest.raises(ValueError):
        turnaround.first_read(received, sent, 60)
    with pytest.raises(ValueError):
        turnaround.first_read(received[:50], sent, 118)


def test_bits_after_the_turnaround_use_the_first_reads_lag():
    sent, received = stream(7, flips=(211, 230, 242, 210, 243))
    assert turnaround.bits_after(received, 7, sent, 211) == 3
    assert turnaround.bits_after(received, 7, sent, 211, count=31) == 2
    # one bit of slip turns the same stream into about half errors
    assert turnaround.bits_after(received, 6, sent, 211) > 8
    assert turnaround.bits_after(received, 8, sent, 211) > 8


def test_bits_after_the_turnaround_fail_without_the_bits():
    sent, received = stream(7)
    with pytest.raises(ValueError):
        turnaround.bits_after(received[:230], 7, sent, 211)
    with pytest.raises(ValueError):
        turnaround.bits_after(received, -1, sent, 211)
    with pytest.raises(ValueError):
        turnaround.bits_after(received, 7, sent[:220], 211)


# write burst

def pad_wave(bits, start_s, low=0.48, high=1.2, edge_s=200e-12, idle=40):
    """NRZ pad waveform, idle high around a burst whose first bit starts at start_s."""
    levels = [1] * idle + list(bits) + [1] * idle
    origin = start_s - idle * UI
    t = np.arange(origin, origin + len(levels) * UI, 5e-12)
    position = (t - origin) / UI
    index = np.clip(position.astype(int), 0, len(levels) - 1)
    value = np.array(levels, dtype=float)[index]
    previous = np.array([levels[0]] + levels[:-1], dtype=float)[index]
    ramp = np.clip((position - index) * UI / edge_s, 0, 1)
    return t, low + (high - low) * (previous + (value - previous) * ramp)


def test_burst_timing_finds_the_bits_and_their_span():
    burst = prbs.prbs7(80)
    start = 71.37e-9
    t, v = pad_wave(burst, start)
    errors, first, last = turnaround.burst_timing(t, v, 0.84, burst, start + 3.5e-9, start + 36e-9)
    assert errors == 0
    # the ramps cross 0.84 V half an edge after each bit boundary
    assert first == pytest.approx(start + 100e-12, abs=2e-12)
    assert last - first == pytest.approx(80 * UI, abs=1e-12)
    # a window guessed a few UI off still finds the same bits
    assert turnaround.burst_timing(t, v, 0.84, burst, start + 1.5e-9, start + 30e-9)[1] == pytest.approx(first)


def test_burst_timing_counts_flipped_bits():
    burst = prbs.prbs7(80)
    damaged = list(burst)
    damaged[30] ^= 1
    damaged[61] ^= 1
    t, v = pad_wave(damaged, 71.37e-9)
    assert turnaround.burst_timing(t, v, 0.84, burst, 74e-9, 105e-9)[0] == 2


def test_burst_timing_moves_with_the_burst():
    burst = prbs.prbs7(80)
    t, v = pad_wave(burst, 71.37e-9)
    later_t, later_v = pad_wave(burst, 71.37e-9 + 2.75e-9)
    first = turnaround.burst_timing(t, v, 0.84, burst, 75e-9, 100e-9)[1]
    assert turnaround.burst_timing(later_t, later_v, 0.84, burst, 75e-9, 100e-9)[1] - first == pytest.approx(2.75e-9, abs=2e-12)


def test_crossing_phase_of_both_edges_and_across_the_boundary():
    bits = prbs.prbs7(60)
    t, v = pad_wave(bits, 20e-9 + 130e-12, edge_s=100e-12)
    # ramps cross half an edge after a boundary that sits 130 ps into each UI from 20 ns
    assert turnaround.crossing_phase(t, v, 0.84, 20e-9, 45e-9) == pytest.approx(180e-12, abs=1e-12)
    t, v = pad_wave(bits, 20e-9 + 440e-12, edge_s=100e-12)
    assert turnaround.crossing_phase(t, v, 0.84, 20e-9, 45e-9) == pytest.approx(-10e-12 % UI, abs=1e-12)
    # a falling edge crossing late and a rising one crossing early still average to the boundary
    low, high = 0.48, 1.2
    t = np.array([0, 1.0, 1.02, 2.0, 2.48, 2.5, 4.0]) * 1e-9
    v = np.array([high, high, low, low, low, high, high])
    phase = turnaround.crossing_phase(t, v, 0.84, 0.0, 4e-9)
    assert (phase + UI / 2) % UI - UI / 2 == pytest.approx(0.0, abs=1e-12)


def test_crossing_phase_needs_crossings():
    t = np.linspace(0, 10e-9, 1001)
    with pytest.raises(ValueError):
        turnaround.crossing_phase(t, np.full_like(t, 1.2), 0.84, 0.0, 10e-9)


def test_arrival_delay_takes_whole_uis_from_the_estimate():
    bits = prbs.prbs7(60)
    t, v = pad_wave(bits, 8.1e-9 + 593e-12 - 50e-12, edge_s=100e-12)
    assert turnaround.arrival_delay(t, v, 0.84, 8.1e-9, 12e-9, 30e-9, 525e-12) == pytest.approx(593e-12, abs=1e-12)
    assert turnaround.arrival_delay(t, v, 0.84, 8.1e-9, 12e-9, 30e-9, 0.0) == pytest.approx(93e-12, abs=1e-12)
    assert turnaround.arrival_delay(t, v, 0.84, 8.1e-9, 12e-9, 30e-9, 1.2e-9) == pytest.approx(1093e-12, abs=1e-12)


def test_burst_timing_fails_outside_the_waveform():
    burst = prbs.prbs7(80)
    t, v = pad_wave(burst, 71.37e-9)
    with pytest.raises(ValueError):
        turnaround.burst_timing(t, v, 0.84, burst, 300e-9, 320e-9)


# thresholds

def test_threshold_shift_is_signed_and_ignores_ripple():
    t = np.arange(0, 200e-9, 5e-12)
    ripple = 0.02 * np.sin(2 * math.pi * 1e9 * t)
    rising = 0.84 + 0.005 * (t > 120e-9) + ripple
    falling = 0.84 - 0.012 * (t > 120e-9) + ripple
    assert turnaround.threshold_shift(t, rising, 60e-9, 130e-9) == pytest.approx(0.005, abs=2e-4)
    assert turnaround.threshold_shift(t, falling, 60e-9, 130e-9) == pytest.approx(-0.012, abs=2e-4)
    assert turnaround.threshold_shift(t, rising, 130e-9, 60e-9) == pytest.approx(-0.005, abs=2e-4)


def test_threshold_shift_fails_on_missing_or_bad_samples():
    t = np.arange(0, 200e-9, 5e-12)
    v = np.full_like(t, 0.84)
    with pytest.raises(ValueError):
        turnaround.threshold_shift(t, v, 60e-9, 199.8e-9)
    with pytest.raises(ValueError):
        turnaround.threshold_shift(t, v[:-5], 60e-9, 130e-9)
    v[100] = np.nan
    with pytest.raises(ValueError):
        turnaround.threshold_shift(t, v, 60e-9, 130e-9)
