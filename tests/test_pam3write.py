"""PAM3 write estimate tests"""

import itertools

import numpy as np
import pytest

from lane import pam3lane, prbs
from lane import pam3write as bench
from model import pam3
from model.pam3write import TRANSITION_SEQUENCE, TRANSITIONS, Responses, best_table, post_tap_table, table_margin

VDDQ = 1.2
UI = 500e-12
SAMPLES = 32
IDEAL = VDDQ * np.array([0.40, 0.70, 1.00])
PERIOD = pam3.pattern_symbols(prbs.prbs7(127))


def responses_of(levels, shape):
    """Responses that follow one unit step shape, scaled to each transition's change of level."""
    return Responses(levels, {(a, b): (levels[b] - levels[a]) * shape for a, b in TRANSITIONS}, UI, SAMPLES)


def stepped_shape(pulse, latency_ui=2, length_ui=12):
    """A unit step that rises by pulse[j] over UI latency_ui + j, as sharp steps at each UI's start."""
    step = np.zeros(length_ui * SAMPLES)
    for index, weight in enumerate(pulse):
        step[(latency_ui + index) * SAMPLES:] += weight
    return step


def smooth_shape(tau_ui, latency_ui=2, length_ui=12):
    t = np.arange(length_ui * SAMPLES) / SAMPLES - latency_ui
    return np.where(t > 0, 1 - np.exp(-np.clip(t, 0, None) / tau_ui), 0.0)


# best tables

def test_ideal_channel_places_levels_midway():
    print("test: a lossless write leaves 0.15 VDDQ on every side of the fixed thresholds")
    margin, table, _ = best_table(responses_of(IDEAL, stepped_shape([1.0])), PERIOD, VDDQ, memory=1)
    assert margin == pytest.approx(0.15 * VDDQ, abs=1e-6)
    assert table[1] == pytest.approx(0.70 * VDDQ, abs=1e-6)


def test_ideal_levels_margin_matches_table():
    print("test: the given ideal levels score what the search finds")
    responses = responses_of(IDEAL, stepped_shape([1.0]))
    assert table_margin(responses, PERIOD, VDDQ, IDEAL, phase=16) == pytest.approx(0.15 * VDDQ, abs=1e-9)


@pytest.mark.parametrize("cursor", [0.7, 0.55])
def test_search_agrees_with_a_grid(cursor):
    print(f"test: the level search at a cursor of {cursor} matches a brute-force grid")
    responses = responses_of(IDEAL, stepped_shape([cursor, 1 - cursor]))
    margin, _, _ = best_table(responses, PERIOD, VDDQ, memory=1, phases=[16])
    low, high = IDEAL[0], IDEAL[2]
    grid = np.linspace(low, high, 31)
    found = max(table_margin(responses, PERIOD, VDDQ, levels, 16)
                for levels in itertools.product(grid, repeat=3) if levels[0] < levels[1] < levels[2])
    assert found - 1e-9 <= margin <= found + (high - low) / 30


def test_post_tap_cancels_one_post_cursor():
    print("test: a one-symbol table doubles the margin of a driver with room beyond the thresholds")
    responses = responses_of(VDDQ * np.array([0.2, 0.7, 1.2]), stepped_shape([0.7, 0.3]))
    plain, _, _ = best_table(responses, PERIOD, VDDQ, memory=1, phases=[16])
    tapped, _, _ = best_table(responses, PERIOD, VDDQ, memory=2, phases=[16])
    assert plain == pytest.approx(0.0257, abs=0.001)
    assert tapped == pytest.approx(0.06, abs=0.001)


def test_more_loss_closes_more():
    print("test: a lower cursor gives a lower margin, in both orders")
    margins = [best_table(responses_of(IDEAL, stepped_shape([cursor, 1 - cursor])), PERIOD, VDDQ, memory=2,
                          phases=[16])[0] for cursor in (0.9, 0.6)]
    assert margins[0] > margins[1]
    margins = [best_table(responses_of(IDEAL, stepped_shape([cursor, 1 - cursor])), PERIOD, VDDQ, memory=2,
                          phases=[16])[0] for cursor in (0.6, 0.9)]
    assert margins[0] < margins[1]


def test_post_tap_table_mirrors_previous_symbol():
    print("test: a post tap pulls a run of highs down and a high after a low fully up")
    table = post_tap_table(IDEAL, 0.25)
    assert table[2, 2] == pytest.approx(0.75 * IDEAL[2] + 0.25 * IDEAL[0])
    assert table[2, 0] == pytest.approx(IDEAL[2])
    assert table[1, 1] == pytest.approx(IDEAL[1])


def test_threshold_margin_takes_the_worse_side():
    print("test: the margin is the nearer of the two thresholds, whichever it is")
    responses = responses_of(IDEAL, stepped_shape([1.0]))
    near_upper = VDDQ * np.array([0.40, 0.70, 0.90])
    near_lower = VDDQ * np.array([0.50, 0.70, 1.00])
    assert table_margin(responses, PERIOD, VDDQ, near_upper, 16) == pytest.approx(0.05 * VDDQ)
    assert table_margin(responses, PERIOD, VDDQ, near_lower, 16) == pytest.approx(0.05 * VDDQ)


def test_swapped_levels_close_the_eyes():
    print("test: swapped high and low levels give a negative margin")
    responses = responses_of(IDEAL, stepped_shape([1.0]))
    assert table_margin(responses, PERIOD, VDDQ, IDEAL[::-1], 16) < -0.4 * VDDQ


# waveforms and responses

def test_waveform_follows_one_transition():
    print("test: a single step follows its own response")
    shape = smooth_shape(0.8)
    responses = responses_of(IDEAL, shape)
    t, v = responses.waveform([0, 0, 2, 2, 2])
    assert t[1] - t[0] == pytest.approx(UI / SAMPLES)
    assert v[:2 * SAMPLES] == pytest.approx(np.full(2 * SAMPLES, IDEAL[0]))
    assert v[2 * SAMPLES:2 * SAMPLES + shape.size] == pytest.approx(IDEAL[0] + (IDEAL[2] - IDEAL[0]) * shape)


def held_steps(tau_ui, dwell):
    """Known responses and their waveform with each transition's symbol held dwell UI."""
    responses = responses_of(IDEAL, smooth_shape(tau_ui, length_ui=dwell))
    held = [symbol for symbol in TRANSITION_SEQUENCE for _ in range(dwell)]
    t, v = responses.waveform(held)
    return responses, t, v


def test_steps_recover_the_responses():
    print("test: responses taken from a held-step waveform match those that made it")
    dwell = 30
    responses, t, v = held_steps(0.8, dwell)
    launches = dwell * UI * np.arange(1, len(TRANSITION_SEQUENCE))
    found = Responses.from_steps(t, v[:t.size], TRANSITION_SEQUENCE, launches, UI, settled_s=UI)
    assert found.levels_v == pytest.approx(IDEAL, abs=1e-6)
    for key in TRANSITIONS:
        size = found.responses_v[key].size
        assert found.responses_v[key] == pytest.approx(responses.responses_v[key][:size], abs=1e-6)
    assert found.latency_s() == pytest.approx((2 + 0.8 * np.log(2)) * UI, abs=UI / SAMPLES)


def test_unsettled_steps_fail():
    print("test: a dwell that the tail outlasts is refused")
    dwell = 8
    _, t, v = held_steps(3.0, dwell)
    with pytest.raises(ValueError, match="dwell"):
        Responses.from_steps(t, v, TRANSITION_SEQUENCE, dwell * UI * np.arange(1, 7), UI, settled_s=UI)


@pytest.mark.parametrize("change", ["falling", "missing", "nan", "short"])
def test_garbled_responses_fail(change):
    print(f"test: {change} responses are refused")
    levels = list(IDEAL)
    responses = {key: np.ones(4 * SAMPLES) for key in TRANSITIONS}
    if change == "falling":
        levels = levels[::-1]
    elif change == "missing":
        del responses[(0, 2)]
    elif change == "nan":
        responses[(1, 0)][5] = np.nan
    else:
        responses = {key: np.ones(SAMPLES) for key in TRANSITIONS}
    with pytest.raises(ValueError):
        Responses(levels, responses, UI, SAMPLES)


def test_garbled_steps_fail():
    print("test: a waveform with a repeated transition or a non-finite value is refused")
    responses = responses_of(IDEAL, smooth_shape(0.5, length_ui=20))
    sequence = (0, 2, 1, 0, 2)
    t, v = responses.waveform([symbol for symbol in sequence for _ in range(20)])
    with pytest.raises(ValueError, match="twice"):
        Responses.from_steps(t, v, sequence, 20 * UI * np.arange(1, 5), UI)
    v[100] = np.nan
    with pytest.raises(ValueError):
        Responses.from_steps(t, v, sequence[:4], 20 * UI * np.arange(1, 4), UI)


# the bench's fold

def test_burst_eyes_of_a_lossless_write():
    print("test: a lossless write's burst eyes are 0.30 VDDQ high at the DRAM's thresholds")
    responses = responses_of(IDEAL, smooth_shape(0.05))
    symbols = pam3lane.burst_symbols(138)
    eyes = bench.burst_eyes(responses, symbols, VDDQ)
    for name in ("lower", "upper"):
        assert eyes[name]["height_v"] == pytest.approx(0.30 * VDDQ, abs=0.01)
        assert eyes[name]["width_s"] > 0.8 * UI


def test_burst_eyes_close_with_a_low_mid():
    print("test: a mid level below the lower threshold closes the lower eye only")
    levels = VDDQ * np.array([0.40, 0.50, 1.00])
    eyes = bench.burst_eyes(responses_of(levels, smooth_shape(0.05)), pam3lane.burst_symbols(138), VDDQ)
    assert eyes["lower"]["height_v"] < 0
    assert eyes["upper"]["height_v"] > 0.1 * VDDQ
