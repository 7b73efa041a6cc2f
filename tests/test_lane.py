"""Lane script measurement tests."""

import math

import numpy as np
import pytest

from lane import prbs, run, stimulus
from model import link
from model.params import ChannelParams

UI = run.UI_S


# pattern

def test_prbs7_period_and_weight():
    bits = prbs.prbs7(254)
    assert bits[:127] == bits[127:]
    assert sum(bits[:127]) == 64
    assert all(prbs.prbs7(7)[index] == 0 for index in range(6))


# edges

def test_edges_finds_each_direction():
    t = np.linspace(0, 4e-9, 4001)
    v = np.sin(2 * math.pi * 1e9 * t + 0.5)
    shift = 0.5 / (2 * math.pi) * 1e-9
    rising = run.edges(t, v, 0.0)
    falling = run.edges(t, v, 0.0, rising=False)
    assert rising == pytest.approx([1e-9 - shift, 2e-9 - shift, 3e-9 - shift, 4e-9 - shift], abs=1e-13)
    assert falling == pytest.approx([0.5e-9 - shift, 1.5e-9 - shift, 2.5e-9 - shift, 3.5e-9 - shift], abs=1e-13)


def test_edges_interpolates_level():
    t = np.array([0.0, 1.0, 2.0])
    v = np.array([0.0, 1.0, 3.0])
    assert run.edges(t, v, 2.0) == pytest.approx([1.5])
    assert run.edges(t, v, 0.5) == pytest.approx([0.5])


# code choice

def test_nearest_code_lands_on_target():
    delay = 100e-12 + 10e-12 * np.arange(64)
    assert run.nearest_code(delay, 0.0, 330e-12) == 23
    assert run.nearest_code(delay, 0.0, 330e-12 + UI) == 23
    assert run.nearest_code(delay, 50e-12, 330e-12) == 18


def test_nearest_code_prefers_mid_range_of_two_solutions():
    delay = 10e-12 * np.arange(64)
    assert run.nearest_code(delay, 0.0, 20e-12) == 52
    assert run.nearest_code(delay, 0.0, 120e-12) == 12


def test_nearest_code_wraps_both_ways():
    delay = 400e-12 + 10e-12 * np.arange(64)
    assert run.nearest_code(delay, 0.0, 10e-12) == 11
    assert run.nearest_code(delay, 0.0, 990e-12) == 9


def test_slew_code_follows_die_speed():
    assert run.slew_code(63) == 2
    assert run.slew_code(46) == 2
    assert run.slew_code(45) == 1
    assert run.slew_code(35) == 1
    assert run.slew_code(29) == 0
    assert run.slew_code(0) == 0


def test_threshold_codes_sit_midway_between_inner_levels():
    # main cursor 0.5 V, post-cursor 0.1 V, baseline 0.5 V, so levels are 0.5, 0.6, 1.0, 1.1 V
    samples = 50
    pulse = np.zeros(4 * samples)
    pulse[:samples] = 0.5
    pulse[samples:2 * samples] = 0.1
    bits = prbs.prbs7(127)
    t, v = link.waveform(bits, ChannelParams(pulse, UI / samples), UI, samples, baseline_v=0.5)
    dac = 0.4 + 0.005 * np.arange(128)
    high, low, odd_high, odd_low = run.threshold_codes(t, v, bits, dac)
    assert dac[high] == pytest.approx(0.85, abs=0.003)
    assert dac[low] == pytest.approx(0.75, abs=0.003)
    assert (odd_high, odd_low) == (high, low)


# preamp model

def test_preamp_pole_reaches_63_percent_in_one_time_constant():
    transfer = (np.array([-1.0, 1.0]), np.array([-2.0, 2.0]))
    model = run.Preamp(transfer, 50e-12, 0.0)
    t = np.arange(0, 1e-9, 1e-12)
    step = np.where(t >= 100e-12, 0.1, -0.1)
    out = model.respond(t, step)
    assert out[0] == pytest.approx(-0.2)
    assert np.interp(150e-12, t, out) == pytest.approx(-0.2 + 0.4 * (1 - math.exp(-1)), abs=0.01)


def test_preamp_delay_shifts_later():
    transfer = (np.array([-1.0, 1.0]), np.array([-1.0, 1.0]))
    t = np.arange(0, 1e-9, 1e-12)
    step = np.where(t >= 100e-12, 0.1, -0.1)
    early = run.Preamp(transfer, 1e-12, 0.0).respond(t, step)
    late = run.Preamp(transfer, 1e-12, 40e-12).respond(t, step)
    assert run.edges(t, late, 0.0)[0] - run.edges(t, early, 0.0)[0] == pytest.approx(40e-12, abs=2e-12)


# read comparison

def words_waveform(bits, first_edge_s, period_s=4e-9, vdd=1.2, corrupt=None):
    """q0..q7 outputs that change just after each phy_clk edge, and the clock itself."""
    count = len(bits) // 8
    t = np.arange(0, first_edge_s + (count + 1) * period_s, 10e-12)
    wave = {"time": t, "ck4": vdd * ((t - first_edge_s) % period_s < period_s / 2)}
    for bit in range(8):
        level = np.zeros_like(t)
        for word in range(count):
            value = bits[8 * word + bit]
            if corrupt == (word, bit):
                value ^= 1
            start = first_edge_s + (word - 1) * period_s + 100e-12
            level[(t >= start) & (t < start + period_s)] = vdd * value
        wave[f"q{bit}"] = level
    return wave


def test_read_errors_counts_none_on_a_clean_word_stream():
    bits = prbs.prbs7(400)[37:397]
    wave = words_waveform(bits, run.DATA_START_S + 26 * UI)
    errors, compared, _ = run.read_errors(wave, bits, 1.2)
    assert errors == 0
    assert compared >= 127


def test_read_errors_counts_one_flipped_bit():
    bits = prbs.prbs7(400)[37:397]
    wave = words_waveform(bits, run.DATA_START_S + 26 * UI, corrupt=(20, 3))
    errors, _, _ = run.read_errors(wave, bits, 1.2)
    assert errors == 1


def test_read_errors_fails_without_a_word_output():
    bits = prbs.prbs7(400)
    wave = words_waveform(bits, run.DATA_START_S + 26 * UI)
    del wave["q5"]
    with pytest.raises(KeyError):
        run.read_errors(wave, bits, 1.2)


def test_compare_stream_ignores_bits_past_the_stream():
    bits = prbs.prbs7(200)
    received = bits[30:] + [1 - bit for bit in bits[:40]]
    errors, compared, offset = run.compare_stream(received, bits)
    assert (errors, compared, offset) == (0, 170, 30)


def test_compare_stream_counts_errors_after_alignment():
    bits = prbs.prbs7(200)
    received = list(bits[5:])
    received[150] ^= 1
    received[20] ^= 1
    assert run.compare_stream(received, bits) == (2, 195, 5)


def test_read_errors_fails_when_too_few_words():
    bits = prbs.prbs7(96)
    wave = words_waveform(bits, run.DATA_START_S + 26 * UI)
    with pytest.raises(ValueError):
        run.read_errors(wave, bits, 1.2)


# figures

def test_percent_error_is_relative_to_transistors():
    assert run.percent_error(110.0, 100.0) == pytest.approx(10.0)
    assert run.percent_error(100.0, 110.0) == pytest.approx(9.0909, abs=1e-3)
    assert run.percent_error(-0.05, 0.1) == pytest.approx(150.0)


def test_energy_counts_core_and_io_supplies():
    class Corner:
        vdd, vddq = 1.2, 1.0
    t = np.linspace(0, 64e-9, 6401)
    wave = {"time": t, "i_core": np.full_like(t, -1e-3), "i_io": np.full_like(t, -2e-3)}
    energy = run.energy(wave, ["i_core"], "i_io", Corner, (0.0, 64e-9))
    assert energy == pytest.approx((1.2e-3 + 2e-3) * 64e-9 / 128, rel=1e-3)


def test_clock_source_rises_where_stated():
    lines = stimulus.clock()
    assert "pulse(0.3 0.9 2e-10" in lines[1]
    assert stimulus.clock_rise_s(3) == pytest.approx(0.2e-9 + 25e-12 + 3e-9)
