"""Link model tests."""

import math

import numpy as np
import pytest
from scipy.special import ndtri

from model.link import (choose_delay_code, choose_threshold_codes, dfe_levels, preamp_response, pulse_cursors,
                        pulse_precursors, pulse_response, statistical_eye, timing_margin_s, waveform)
from model.params import ChannelParams, ClockParams, DacParams, PadToLatchParams, PreampParams

UI = 500e-12
TAU = UI
A = math.exp(-UI / TAU)  # single-pole decay over one UI


def single_pole_pulse(delay_s=0.0):
    t = np.linspace(0, 30 * UI, 30 * 640 + 1)
    step = np.where(t > delay_s, 1 - np.exp(-(t - delay_s) / TAU), 0.0)
    return pulse_response(t, step, UI, 64, start_s=delay_s)


def trapezoid_pulse(height_v=0.5, post_v=0.0):
    """Pulse of a 100 ps linear step launched 50 ps after the bit, with an optional flat post-cursor."""
    t = np.array([0, 50e-12, 150e-12, UI + 50e-12, UI + 150e-12, 20 * UI])
    s = np.array([0, 0, height_v, height_v, height_v + post_v, height_v + post_v])
    return pulse_response(t, s, UI, 64)


# pulse_response

@pytest.mark.parametrize("delay", [0.0, 125e-12])
def test_pulse_of_single_pole(delay):
    pulse = single_pole_pulse(delay)
    assert pulse.time_step_s == pytest.approx(UI / 64)
    t = pulse.time_step_s * np.arange(pulse.pulse_v.size)
    rising = t <= UI
    assert np.allclose(pulse.pulse_v[rising], 1 - np.exp(-t[rising] / TAU), atol=1e-6)
    assert np.allclose(pulse.pulse_v[~rising], np.exp(-(t[~rising] - UI) / TAU) * (1 - A), atol=1e-6)


def test_pulse_garbled():
    t = np.linspace(0, 2 * UI, 101)
    with pytest.raises(ValueError):
        pulse_response(t[:40], t[:40], UI)
    with pytest.raises(ValueError):
        pulse_response(t[::-1], t, UI)
    with pytest.raises(ValueError):
        pulse_response(t, np.where(t > UI, np.nan, 0.0), UI)
    with pytest.raises(ValueError):
        pulse_response(t, t, UI, start_s=1.5 * UI)
    with pytest.raises(ValueError):
        ChannelParams(np.array([0.0, np.inf]), 1e-12)


# preamp_response

def ramp_response(t, gain, omegas):
    """Response to a unit ramp of gain / prod(1 + s / w) for one or two distinct poles."""
    t = np.maximum(t, 0.0)
    if len(omegas) == 1:
        (w,) = omegas
        return gain * (t - (1 - np.exp(-w * t)) / w)
    w1, w2 = omegas
    return gain * (t - (w2 / w1 * (1 - np.exp(-w1 * t)) - w1 / w2 * (1 - np.exp(-w2 * t))) / (w2 - w1))


@pytest.mark.parametrize("poles_hz", [(1.5e9,), (2e9, 5e9)])
def test_preamp_is_exact_for_a_sampled_step(poles_hz):
    step_s = UI / 64
    samples = np.ones(400)
    samples[0] = 0.0
    out = preamp_response(ChannelParams(samples, step_s), PreampParams(2.5, poles_hz, 0.8))
    t = step_s * np.arange(out.pulse_v.size)
    omegas = [2 * np.pi * f for f in poles_hz]
    expected = (ramp_response(t, 2.5, omegas) - ramp_response(t - step_s, 2.5, omegas)) / step_s
    assert np.allclose(out.pulse_v[:400], expected[:400], atol=1e-9)
    assert out.pulse_v[399] == pytest.approx(2.5, rel=1e-6)


def test_preamp_garbled():
    pulse = ChannelParams(np.ones(10), 1e-12)
    for poles in ((), (0.0,), (-1e9,), (np.nan,)):
        with pytest.raises(ValueError):
            preamp_response(pulse, PreampParams(2.0, poles, 0.8))


# waveform

def test_waveform_superposes_bits():
    pulse = ChannelParams(np.array([0.0, 0.5, 1.0, 1.0, 0.5, 0.2, 0.1, 0.05, 0.0]), UI / 4)
    bits = [1, 0, 1, 1]
    t, v = waveform(bits, pulse, UI, 4, baseline_v=0.48)
    expected = np.full(4 * 4 + 8, 0.48)
    for k, bit in enumerate(bits):
        expected[4 * k:4 * k + 9] += bit * pulse.pulse_v
    assert np.allclose(v, expected)
    assert t[5] == pytest.approx(5 * UI / 4)

    # resample a finer pulse
    fine = ChannelParams(np.interp(np.arange(17) / 2, np.arange(9), pulse.pulse_v), UI / 8)
    assert np.allclose(waveform(bits, fine, UI, 4, baseline_v=0.48)[1], expected)


def test_waveform_garbled():
    pulse = ChannelParams(np.ones(4), UI / 4)
    with pytest.raises(ValueError):
        waveform([1, 2], pulse, UI, 4)
    with pytest.raises(ValueError):
        waveform([], pulse, UI, 4)


# cursors and DFE levels

def test_cursors_of_single_pole():
    pulse = single_pole_pulse()
    cursors = pulse_cursors(pulse, UI, UI)
    assert np.allclose(cursors[:4], (1 - A) * A ** np.arange(4), atol=1e-6)
    assert np.allclose(pulse_precursors(pulse, UI, 1.5 * UI), [1 - math.exp(-0.5 * UI / TAU)], atol=1e-6)
    with pytest.raises(ValueError):
        pulse_cursors(pulse, UI, -UI)


@pytest.mark.parametrize("post", [0.1, -0.08])
def test_dfe_levels_known_post_cursor(post):
    levels = dfe_levels([0.4, post, 0.02], precursors_v=[0.01], baseline_v=0.48)
    rest = 0.48 + 0.015
    assert levels[0, 0] == pytest.approx(rest)
    assert levels[0, 1] == pytest.approx(rest + 0.4)
    assert levels[1, 0] == pytest.approx(rest + post)
    assert levels[1, 1] == pytest.approx(rest + post + 0.4)


# statistical_eye

def test_statistical_eye_of_single_pole():
    pulse = single_pole_pulse()
    height, width, phase = statistical_eye(pulse, UI, 0.0, 0.0, 1e-12)
    assert height == pytest.approx(1 - 2 * A, abs=1e-3)
    assert width == pytest.approx(UI + TAU * math.log(1 - A), abs=1e-12)
    assert phase == pytest.approx(UI, abs=UI / 128)

    # train one tap at the best phase
    left = -TAU * math.log((1 + A - A * A) / 2)
    right = -TAU * math.log((1 + A - A * A) / (2 * (1 - A * A)))
    height, width, phase = statistical_eye(pulse, UI, 0.0, 0.0, 1e-12, dfe_taps=1)
    assert height == pytest.approx(1 - A - A * A, abs=1e-3)
    assert width == pytest.approx(UI + right - left, abs=1e-12)
    assert phase == pytest.approx(UI, abs=UI / 128)


@pytest.mark.parametrize("post", [0.1, -0.1])
def test_statistical_eye_known_post_cursor(post):
    pulse = trapezoid_pulse(0.5, post)
    assert statistical_eye(pulse, UI, 0.0, 0.0, 1e-12)[0] == pytest.approx(0.5 - abs(post), abs=1e-3)
    assert statistical_eye(pulse, UI, 0.0, 0.0, 1e-12, dfe_taps=1)[0] == pytest.approx(0.5, abs=1e-3)


def test_statistical_eye_noise_and_jitter():
    pulse = trapezoid_pulse()
    both_tails = -ndtri(1e-12)
    one_pattern = -ndtri(2e-12)  # half the ones (those after a zero) lie on the edge

    height, width, phase = statistical_eye(pulse, UI, 0.01, 0.0, 1e-12)
    assert height == pytest.approx(0.5 - 2 * both_tails * 0.01, abs=1e-3)
    assert width == pytest.approx(UI - 2 * one_pattern * 0.01 * 100e-12 / 0.5, abs=1e-12)
    assert phase == pytest.approx(350e-12, abs=UI / 128)

    height, width, _ = statistical_eye(pulse, UI, 0.0, 4e-12, 1e-12)
    assert height == pytest.approx(0.5, abs=1e-3)
    assert width == pytest.approx(UI - 2 * one_pattern * 4e-12, abs=1.5e-12)


def test_timing_margin_of_single_pole():
    pulse = single_pole_pulse()
    left = TAU * math.log(2)
    right = UI + TAU * math.log(2 * (1 - A))
    assert timing_margin_s(pulse, UI, 0.0, 0.0, 1e-12, UI) == pytest.approx(right - UI, abs=1e-12)
    assert timing_margin_s(pulse, UI, 0.0, 0.0, 1e-12, 0.5 * UI) == pytest.approx(0.5 * UI - left, abs=1e-12)
    assert timing_margin_s(pulse, UI, 0.0, 0.0, 1e-12, 0.1 * UI) < 0


def test_statistical_eye_garbled():
    pulse = single_pole_pulse()
    for noise, jitter, ber in ((-0.01, 0.0, 1e-12), (0.0, -1e-12, 1e-12), (0.0, 0.0, 0.0), (0.0, 0.0, 0.7)):
        with pytest.raises(ValueError):
            statistical_eye(pulse, UI, noise, jitter, ber)
    with pytest.raises(ValueError):
        statistical_eye(ChannelParams(np.zeros(100), UI / 64), UI, 0.0, 0.0, 1e-12)


# delay code

def linear_clock(first_s, step_s=10e-12):
    return ClockParams(first_s + step_s * np.arange(64))


def test_delay_code_keeps_the_even_bit():
    # an edge exactly on the odd centre (code 45) must lose to a far edge on the even one
    code, sample = choose_delay_code(linear_clock(450e-12), PadToLatchParams(100e-12), 300e-12, UI)
    assert (code, sample) == (0, pytest.approx(350e-12))

    # a whole clock period later is the same bit parity
    code, sample = choose_delay_code(linear_clock(1000e-12), PadToLatchParams(100e-12), 300e-12, UI)
    assert (code, sample) == (40, pytest.approx(1300e-12))


@pytest.mark.parametrize("first, expected", [(203e-12, 20), (207e-12, 19)])
def test_delay_code_nearest_from_either_side(first, expected):
    # the target of 400 ps at the latch lies 3 ps from the code above it or the code below it
    code, sample = choose_delay_code(linear_clock(first), PadToLatchParams(100e-12), 300e-12, UI)
    assert code == expected
    assert sample == pytest.approx(first + 10e-12 * expected - 100e-12)


def test_delay_code_garbled():
    with pytest.raises(ValueError):
        choose_delay_code(linear_clock(0.0), PadToLatchParams(float("nan")), 300e-12, UI)
    with pytest.raises(ValueError):
        ClockParams(np.array([]))


# threshold codes

LSB_V = 0.0059


def linear_dac(reverse=False):
    levels = 0.456 + LSB_V * np.arange(128)
    return DacParams(levels[::-1] if reverse else levels)


@pytest.mark.parametrize("reverse", [False, True])
def test_threshold_codes_at_midpoints(reverse):
    levels = dfe_levels([0.45, 0.12, 0.01], baseline_v=0.48)
    high = (levels[1, 0] + levels[1, 1]) / 2
    low = (levels[0, 0] + levels[0, 1]) / 2
    expected = [round((high - 0.456) / LSB_V), round((low - 0.456) / LSB_V)]
    if reverse:
        expected = [127 - code for code in expected]
    assert choose_threshold_codes(linear_dac(reverse), levels) == tuple(expected)


def test_threshold_codes_follow_a_negative_post_cursor():
    high_code, low_code = choose_threshold_codes(linear_dac(), dfe_levels([0.45, -0.06], baseline_v=0.6))
    assert high_code < low_code
    high_code, low_code = choose_threshold_codes(linear_dac(), dfe_levels([0.45, 0.06], baseline_v=0.6))
    assert high_code > low_code


def test_threshold_codes_garbled():
    with pytest.raises(ValueError):
        choose_threshold_codes(linear_dac(), dfe_levels([0.9, 0.1], baseline_v=0.8))
    with pytest.raises(ValueError):
        choose_threshold_codes(linear_dac(), np.zeros(4))
