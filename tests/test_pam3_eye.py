"""Statistical eye and long runs on random data"""

import numpy as np
import pytest
from scipy import special

from model import longrun, pam3, stateye
from model.link import Preamp
from model.readpath import Crosstalk, ReadPath

UI = 500e-12
STEP = 10e-12
NOISE = 0.01
JITTER = 1e-12


def ideal_path(levels=(0.2, 0.6), crosstalk=()):
    """Sharp edges, a unit-gain preamp, a DAC of 10 mV a code and 20 ps a delay code; code 12 samples 240 ps
    into a bit."""
    swing = levels[-1] - levels[0]
    return ReadPath(UI, STEP, levels[0], levels[-1], np.full(100, swing), np.full(100, -swing),
                    Preamp(([-2.0, 2.0], [-2.0, 2.0]), 1e-12, 0.0), 0.01 * np.arange(128), 20e-12 * np.arange(64),
                    0.0, 0.0, 1.5e-9, crosstalk)


def inverse_tail(probability):
    return -special.ndtri(probability)


def test_nrz_eye_of_an_ideal_line_is_set_by_noise_and_jitter():
    # The edges are sharp, so the opening is judged to 7.5 ps.
    eye = stateye.nrz_eye(ideal_path(), 12, (40,) * 4, NOISE, JITTER, step_ui=0.002)
    reach = inverse_tail(2 * longrun.TARGET_BER)
    print(eye.height_v, eye.left_ui, eye.right_ui)
    assert eye.height_v == pytest.approx(0.4 - 2 * reach * NOISE, abs=0.6e-3)
    assert eye.left_ui == pytest.approx((240e-12 - 7.0 * JITTER) / UI, abs=0.015)
    assert eye.right_ui == pytest.approx((260e-12 - 7.0 * JITTER) / UI, abs=0.015)


def test_duty_error_narrows_the_eye_by_itself():
    plain = stateye.nrz_eye(ideal_path(), 12, (40,) * 4, NOISE, JITTER)
    for duty in (40e-12, -40e-12):
        skewed = stateye.nrz_eye(ideal_path(), 12, (40,) * 4, NOISE, JITTER, duty_s=duty)
        assert skewed.margin_ui == pytest.approx(plain.margin_ui - 40e-12 / UI, abs=0.015)


def test_offset_residue_takes_the_worse_sign():
    # 150 mV of residue brings a threshold within 5 sigma of a level on one side, 100 mV leaves 10 sigma
    assert stateye.nrz_eye(ideal_path(), 12, (40,) * 4, NOISE, JITTER, offset_v=0.15).margin_ui == 0
    assert stateye.nrz_eye(ideal_path(), 12, (40,) * 4, NOISE, JITTER, offset_v=0.10).margin_ui > 0.9


def test_dfe_paths_follow_the_previous_bit():
    # The edges overshoot by 100 mV for one UI, so after a one the levels sit at 0.6 and 0.1 V and after a
    # zero at 0.7 and 0.2 V: thresholds of 0.35 after a one and 0.45 after a zero centre both.
    swing = 0.4
    rise = np.concatenate((np.full(50, swing + 0.1), np.full(100, swing)))
    fall = -rise
    path = ReadPath(UI, STEP, 0.2, 0.6, rise, fall, Preamp(([-2.0, 2.0], [-2.0, 2.0]), 1e-12, 0.0),
                    0.01 * np.arange(128), 20e-12 * np.arange(64), 0.0, 0.0, 1.5e-9)
    right = stateye.nrz_eye(path, 12, (35, 45, 35, 45), NOISE, JITTER)
    wrong = stateye.nrz_eye(path, 12, (45, 35, 45, 35), NOISE, JITTER)
    print(right.height_v, wrong.height_v)
    assert right.height_v == pytest.approx(0.5 - 2 * inverse_tail(2 * longrun.TARGET_BER) * NOISE, abs=0.6e-3)
    assert wrong.height_v < right.height_v - 0.15


def test_aggressor_spreads_the_levels_on_its_own_data():
    # Each aggressor edge adds 20 mV for one UI, so its own random data moves a quarter of each level's
    # decisions 20 mV inwards.
    step = np.concatenate((np.full(50, 0.02), np.zeros(50)))
    aggressor = Crosstalk((0, 1), step, -step)
    plain = stateye.nrz_eye(ideal_path(), 12, (40,) * 4, NOISE, JITTER)
    crossed = stateye.nrz_eye(ideal_path(crosstalk=[aggressor]), 12, (40,) * 4, NOISE, JITTER)
    assert plain.height_v == pytest.approx(0.4 - 2 * inverse_tail(2 * longrun.TARGET_BER) * NOISE, abs=0.6e-3)
    assert crossed.height_v == pytest.approx(0.36 - 2 * inverse_tail(8 * longrun.TARGET_BER) * NOISE, abs=1e-3)


def test_pam3_eyes_of_an_ideal_line():
    path = pam3.Pam3ReadPath(ideal_path(), (0.2, 0.45, 0.6))
    upper, lower = stateye.pam3_eyes(path, 12, (52, 33, 52, 33), NOISE, JITTER, step_ui=0.05)
    print(upper.height_v, lower.height_v)
    # upper: mid and high each 3/8 of the symbols; lower: low 2/8 and mid 3/8
    assert upper.height_v == pytest.approx(0.15 - 2 * inverse_tail(8 / 3 * longrun.TARGET_BER) * NOISE, abs=1e-3)
    lower_reach = (inverse_tail(8 / 2 * longrun.TARGET_BER) + inverse_tail(8 / 3 * longrun.TARGET_BER)) * NOISE
    assert lower.height_v == pytest.approx(0.25 - lower_reach, abs=1e-3)
    assert upper.margin_ui > 0.9 and lower.margin_ui > 0.9


def test_pam3_transitions_never_send_low_low():
    first = stateye.pam3_transitions(True)
    assert np.allclose(first(0), [stateye.PAM3_FIRST] * 3)
    assert first(1)[0, 0] == 0 and np.allclose(first(1).sum(axis=1), 1)
    assert np.allclose(stateye.pam3_transitions(False)(1), [stateye.PAM3_FIRST] * 3)


def test_refuses_wrong_codes():
    with pytest.raises(ValueError):
        stateye.nrz_eye(ideal_path(), 12, (40,) * 3, NOISE, JITTER)
    with pytest.raises(ValueError):
        stateye.nrz_eye(ideal_path(), 12, (40, 40, 40, 128), NOISE, JITTER)


# long runs

def test_prbs31_follows_its_polynomial():
    # x^31 + x^28 + 1: every bit is the bit 31 before it xor the bit 28 before it
    bits = longrun.prbs31(400)
    assert all(bits[n] == bits[n - 31] ^ bits[n - 28] for n in range(31, 400))
    assert 0.45 < np.mean(longrun.prbs31(20000)) < 0.55


def test_random_nrz_run_error_rate_follows_the_noise():
    # 100 mV rms against a 200 mV half eye: Q(2) of the bits
    count = 20000
    generator = np.random.default_rng(3)
    bits = generator.integers(0, 2, count).tolist()
    result = longrun.random_nrz_run(ideal_path(), 12, (40,) * 4, bits, [], 0.1, JITTER, 0.0, 4)
    rate = result.errors / result.bits
    print(result, rate)
    assert rate == pytest.approx(special.ndtr(-2), rel=0.12)


def test_random_pam3_run_error_rate_follows_the_noise():
    # levels 0.2, 0.4, 0.6 and thresholds 0.3, 0.5 at 50 mV rms: low and high err one way, mid both ways
    path = pam3.Pam3ReadPath(ideal_path(), (0.2, 0.4, 0.6))
    symbols = pam3.encode(longrun.prbs31(30000))
    result = longrun.random_pam3_run(path, 12, (50, 30, 50, 30), symbols, [], 0.05, JITTER, 0.0, 4)
    rate = result.errors / result.bits
    print(result, rate)
    assert rate == pytest.approx((2 / 8 + 2 * 3 / 8 + 3 / 8) * special.ndtr(-2), rel=0.1)


def test_random_runs_are_clean_without_noise_and_repeat_with_their_seed():
    bits = longrun.prbs31(4000)
    first = longrun.random_nrz_run(ideal_path(), 12, (40,) * 4, bits, [], 1e-3, JITTER, 0.0, 9)
    assert first == (0, 4000 - longrun.SETTLE_DECISIONS, -1)
    noisy = [longrun.random_nrz_run(ideal_path(), 12, (40,) * 4, bits, [], 0.1, JITTER, 0.0, 9) for _ in range(2)]
    assert noisy[0] == noisy[1]


def test_random_runs_refuse_garbled_inputs():
    aggressor = Crosstalk((0, 1), np.zeros(10), np.zeros(10))
    path = ideal_path(crosstalk=[aggressor])
    with pytest.raises(ValueError):
        longrun.random_nrz_run(path, 12, (40,) * 4, [0, 1] * 500, [[0, 1] * 400], 0.01, JITTER, 0.0, 1)
    with pytest.raises(ValueError):
        longrun.random_nrz_run(path, 12, (40,) * 3, [0, 1] * 500, [[0, 1] * 500], 0.01, JITTER, 0.0, 1)
    with pytest.raises(ValueError):
        longrun.random_nrz_run(path, 12, (40,) * 4, [0, 1] * 500, [[0, 1] * 500], 0.0, JITTER, 0.0, 1)
