"""Delay code scan tests."""

import numpy as np
import pytest

from lane import codescan

STEP = 11e-12
DELAY = 46e-12 + STEP * np.arange(64)


def run_scan(chosen, low, high, misaligned=()):
    """Scan a map that passes from low to high and fails elsewhere, as the script would; returns results and rounds."""
    results, rounds = {}, []
    while codes := codescan.next_codes(results, chosen):
        assert len(codes) <= codescan.PARALLEL
        assert not set(codes) & set(results)
        rounds.append(codes)
        for code in codes:
            results[code] = None if code in misaligned else (0 if low <= code <= high else 3 + abs(code - chosen))
        assert len(results) <= codescan.MAX_RUNS
    return results, rounds


# windows

def test_window_with_a_longer_high_side():
    results, _ = run_scan(27, 12, 49)
    window = codescan.scan_window(results, 27, DELAY)
    assert (window["low_code"], window["high_code"], window["codes"]) == (12, 49, 38)
    assert window["window_s"] == pytest.approx(37 * STEP)
    assert window["low_step_s"] == pytest.approx(STEP)
    assert window["high_step_s"] == pytest.approx(STEP)
    assert not window["low_end_reached"] and not window["high_end_reached"]
    assert results[11] != 0 and results[50] != 0


def test_window_with_a_longer_low_side():
    results, _ = run_scan(40, 9, 47)
    window = codescan.scan_window(results, 40, DELAY)
    assert (window["low_code"], window["high_code"]) == (9, 47)
    assert window["window_s"] == pytest.approx(38 * STEP)


def test_window_uses_each_codes_own_step():
    delay = DELAY.copy()
    delay[50:] += 9e-12
    results, _ = run_scan(27, 12, 49)
    window = codescan.scan_window(results, 27, delay)
    assert window["high_step_s"] == pytest.approx(20e-12)
    assert window["low_step_s"] == pytest.approx(11e-12)


def test_range_end_without_an_error_leaves_the_side_open():
    results, _ = run_scan(20, 0, 41)
    window = codescan.scan_window(results, 20, DELAY)
    assert window["low_end_reached"] and window["low_step_s"] is None
    assert (window["low_code"], window["high_code"]) == (0, 41)
    assert not window["high_end_reached"]
    results, _ = run_scan(50, 30, 63)
    window = codescan.scan_window(results, 50, DELAY)
    assert window["high_end_reached"] and window["high_step_s"] is None
    assert window["low_code"] == 30


def test_misaligned_read_counts_as_an_error():
    results, _ = run_scan(30, 10, 45, misaligned=range(46, 64))
    window = codescan.scan_window(results, 30, DELAY)
    assert window["high_code"] == 45


def test_every_window_is_found_within_the_run_limit():
    for chosen in (0, 5, 27, 40, 63):
        for low in range(0, chosen + 1, 3):
            for high in range(chosen, 64, 3):
                results, rounds = run_scan(chosen, low, high)
                window = codescan.scan_window(results, chosen, DELAY)
                assert (window["low_code"], window["high_code"]) == (low, high)
                assert len(rounds) <= 7


def test_scan_order_is_fixed():
    assert run_scan(27, 12, 49) == run_scan(27, 12, 49)
    _, rounds = run_scan(27, 12, 49)
    assert rounds[0] == [27, 19, 35]


def test_failing_chosen_code_ends_the_scan():
    results, rounds = run_scan(27, 30, 40)
    assert rounds == [[27, 19, 35]]
    window = codescan.scan_window(results, 27, DELAY)
    assert window["codes"] == 0


# garbled results

@pytest.mark.parametrize("results", [{}, {27: -1}, {27: 0, 64: 0}, {27: 0, "30": 0}, {27: 0, 28: 1.5},
                                     {27: True}, {26: 0}, [(27, 0)]])
def test_garbled_results_fail(results):
    with pytest.raises(ValueError):
        codescan.scan_window(results, 27, DELAY)


def test_unresolved_side_fails():
    with pytest.raises(ValueError, match="unresolved"):
        codescan.scan_window({27: 0, 19: 0, 35: 0, 43: 2, 11: 1, 18: 3}, 27, DELAY)
    with pytest.raises(ValueError, match="unresolved"):
        codescan.scan_window({27: 0, 19: 0, 18: 3, 35: 0}, 27, DELAY)


def test_short_delay_table_fails():
    results, _ = run_scan(27, 12, 49)
    with pytest.raises(ValueError):
        codescan.scan_window(results, 27, DELAY[:40])


# model window

def test_model_window_about_the_eye_centre():
    clock_edge = 225e-12
    # code 30 samples 5 ps after the centre, and the eye is 200 ps wide
    target = clock_edge + DELAY[30] - 5e-12 + 3 * 500e-12
    low, high = codescan.model_window(DELAY, clock_edge, target, 200e-12, 30)
    assert (low, high) == (30 - 9, 30 + 8)
    low, high = codescan.model_window(DELAY, clock_edge, target - 500e-12, 200e-12, 30)
    assert (low, high) == (21, 38)


def test_model_window_stops_at_the_range_end():
    target = 225e-12 + DELAY[3]
    assert codescan.model_window(DELAY, 225e-12, target, 300e-12, 3) == (0, 16)


def test_model_window_rejects_a_bad_eye():
    target = 225e-12 + DELAY[30]
    with pytest.raises(ValueError):
        codescan.model_window(DELAY, 225e-12, target, 600e-12, 30)
    with pytest.raises(ValueError):
        codescan.model_window(DELAY, 225e-12, target + 200e-12, 100e-12, 30)
