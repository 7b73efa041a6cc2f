"""Retiming edge rule and the rxdig sweep's word checks"""

import math

import numpy as np
import pytest

from lane import prbs, retime, rxdig, stimulus

VDD = 1.2


# rule

def test_rule_known_answers():
    print("rule: codes 0 and 63 at the lane's latencies, and a latency folded into one period", flush=True)
    assert retime.edge_select(0, 0.7e-9) == retime.FALLING
    assert retime.edge_select(63, 1.9e-9) == retime.FALLING
    assert retime.edge_select(27, 0.338e-9) == retime.FALLING
    assert retime.FALLING == 1 and retime.RISING == 0


def test_rule_both_sides_of_each_boundary():
    print("rule: code and latency limits, and the synchroniser's steps at tt", flush=True)
    for code in (0, 63):
        assert retime.edge_select(code, 1.2e-9) == retime.FALLING
    for code in (-1, 64):
        with pytest.raises(ValueError):
            retime.edge_select(code, 1.2e-9)
    for latency in (0.0, 3e-9):
        assert retime.edge_select(32, latency) == retime.FALLING
    for latency in (-1e-15, 3e-9 + 1e-15):
        with pytest.raises(ValueError):
            retime.edge_select(32, latency)
    for boundary in (0.896e-9, 1.896e-9):
        assert retime.edge_select(32, boundary - 1e-12) == retime.edge_select(32, boundary + 1e-12) == retime.FALLING


def test_rule_garbled_input_fails():
    print("rule: non-numbers, flags, non-finite values and a latency in ns", flush=True)
    for latency in (math.nan, math.inf, None, "1.2e-9", True, 1.2):
        with pytest.raises((TypeError, ValueError)):
            retime.edge_select(32, latency)
    for code in (1.0, True, "3", None):
        with pytest.raises(TypeError):
            retime.edge_select(code, 1.2e-9)


# sweep cases

def test_latencies_straddle_each_boundary():
    print("sweep: latencies around a boundary 896 ps after ck_p", flush=True)
    values = rxdig.latencies(0.896e-9)
    expected = [0.4, 0.846, 0.896, 0.946, 1.396, 1.846, 1.896, 1.946, 2.6]
    assert np.array(values) * 1e9 == pytest.approx(expected, abs=1e-6)
    for boundary in (0.0, 0.3e-9, 0.45e-9, 0.49e-9, 0.99e-9):
        values = rxdig.latencies(boundary)
        assert min(values) >= rxdig.LATENCY_SPAN_S[0] and max(values) <= rxdig.LATENCY_SPAN_S[1]
        folded = [(value - boundary) % 1e-9 for value in values[1:-1]]
        assert sum(min(fold, 1e-9 - fold) < 1e-15 for fold in folded) == 2


def test_synchroniser_edge_taken():
    print("scan: a flop switching 120 ps after its rck edge took the fall there, 1.09 ns after it did not", flush=True)
    assert rxdig.caught_early(300e-12, 7e-9 + 300e-12 + 120e-12, 7e-9)
    assert not rxdig.caught_early(250e-12, 7e-9 + 250e-12 + 1.09e-9, 7e-9)
    for garbled in ((300e-12, math.nan, 7e-9), (300e-12, 6e-9, 7e-9), (-1e-12, 7.5e-9, 7e-9), (1e-9, 8.2e-9, 7e-9)):
        with pytest.raises(ValueError):
            rxdig.caught_early(*garbled)


def fake_scan(setup_s, calls):
    def scan(corner, release_s, offsets_s, name):
        calls.append(tuple(offsets_s))
        return [offset > setup_s for offset in offsets_s]
    return scan


def test_boundary_search_halves_to_the_setup():
    print("scan: synchronisers needing 262 ps and 187 ps of setup, and one that never moves edge", flush=True)
    for setup in (262e-12, 187e-12, 371e-12):
        calls = []
        boundary = rxdig.synchroniser_boundary(None, 0.896e-9, scan=fake_scan(setup, calls))
        assert boundary == pytest.approx((0.896e-9 + setup) % 1e-9, abs=rxdig.SCAN_SPAN_S / 2 ** rxdig.SCAN_ROUNDS)
        assert len(calls) == rxdig.SCAN_ROUNDS and len(calls[0]) == 3
    for setup in (-1e-12, 700e-12):
        with pytest.raises(ValueError):
            rxdig.synchroniser_boundary(None, 0.896e-9, scan=fake_scan(setup, []))


def test_schedule_covers_every_phase():
    print("sweep: releases at every 500 ps position after the previous one, half on the sampling edge", flush=True)
    cases = rxdig.schedule(rxdig.latencies(0.896e-9), 0.702e-9)
    assert len(cases) == rxdig.PHASES + 1
    steps = np.diff([case.release_s for case in cases])
    positions = sorted(round(step / 0.5e-9) % 8 for step in steps)
    assert positions == list(range(8))
    assert min(steps) >= rxdig.SLOT_S - 1e-15
    on_edge = [abs(((case.release_s - stimulus.clock_rise_s(0) - 0.702e-9) + 0.25e-9) % 1e-9 - 0.25e-9) < 1e-15
               for case in cases]
    assert 4 <= sum(on_edge) <= 5
    for case, following in zip(cases, cases[1:]):
        assert case.end_s == pytest.approx(following.release_s - rxdig.ASSERT_S + rxdig.QUIET_S)
    assert all(case.edge_select == retime.FALLING for case in cases)


def test_read_clock_never_shortens_a_period():
    print("sweep: rck edges follow each case's latency and only stretch at a switch", flush=True)
    cases = rxdig.schedule(rxdig.latencies(0.896e-9), 0.702e-9)
    rises = rxdig.read_clock_edges(cases, cases[-1].end_s)
    assert np.min(np.diff(rises)) > 1e-9 - 1e-15
    assert np.max(np.diff(rises)) < 2e-9
    for case in cases:
        inside = rises[(rises > case.release_s) & (rises < case.end_s - 1e-9)]
        folded = (inside - stimulus.clock_rise_s(0) - case.latency_s) % 1e-9
        assert np.all(np.minimum(folded, 1e-9 - folded) < 1e-15)


def test_steps_writes_finite_edges():
    print("sweep: PWL points of a stepped source", flush=True)
    points = rxdig.steps([(1e-9, VDD), (2e-9, VDD), (3e-9, 0.0)], 0.0)
    expected = [(0.0, 0.0), (0.975e-9, 0.0), (1.025e-9, VDD), (2.975e-9, VDD), (3.025e-9, 0.0)]
    assert np.array(points) == pytest.approx(np.array(expected), abs=1e-15)


# word checks

def square(t, first_s, period_s, high_s):
    return VDD * (((t - first_s) % period_s) < high_s) * (t >= first_s)


def episode(bits, offset=10, word_change_s=0.45e-9, late_word=None, flip=None, retime_flip=None, jump=None, words=5,
            restart_s=3e-9, frozen_fall_s=None, stale=False):
    """phy_clk rising from restart_s every 4 ns, words taken 4 ns apart from 3 ns + word_change_s, retimed on falling edges.

    frozen_fall_s adds a falling edge of phy_clk held high through the reset, and stale a word taken just
    after the release that belongs to the episode before.
    """
    release_s = 0.2e-9
    t = np.arange(0, 2e-9 + 4e-9 * (words + 1) + restart_s, 5e-12)
    wave = {"time": t, "ck4": square(t, restart_s, 4e-9, 2e-9)}
    if frozen_fall_s is not None:
        wave["ck4"] = np.where((t >= release_s + 0.3e-9) & (t < frozen_fall_s), VDD, wave["ck4"])
    taken = [3e-9 + word_change_s + 4e-9 * k for k in range(words)]
    if late_word is not None:
        taken[late_word] += 1.55e-9 - 0.3e-9
    contents = []
    for k in range(words):
        start = offset + 8 * k + (2 if jump is not None and k >= jump else 0)
        word = list(bits[start:start + 8])
        if flip == k:
            word[3] ^= 1
        contents.append(word)
    if stale:
        taken.insert(0, release_s + 0.5e-9)
        contents.insert(0, list(bits[100:108]))
    wave["xdeser.word_ck"] = sum(square(t, instant - 50e-12, 1e3, 1e-9) * (t < instant + 0.95e-9) for instant in taken)
    falling = [edge for edge in restart_s + 2e-9 + 4e-9 * np.arange(words + 1) if edge < taken[-1] + 3e-9]
    if frozen_fall_s is not None:
        falling.insert(0, frozen_fall_s)
    for bit in range(8):
        level = np.zeros_like(t)
        for k, instant in enumerate(taken):
            level[t >= instant] = contents[k][bit]
        wave[f"xdeser.word{bit}"] = VDD * level
        out = np.zeros_like(t)
        for index, edge in enumerate(falling):
            held = [k for k, instant in enumerate(taken) if instant < edge]
            value = contents[held[-1]][bit] if held else 0
            out[t >= edge + 150e-12] = value ^ (1 if retime_flip == index and bit == 5 else 0)
        wave[f"q{bit}"] = VDD * out
    wave["ck_p"] = 0.3 + square(t, stimulus.clock_rise_s(0), 1e-9, 0.5e-9) / 2
    wave["rck"] = square(t, stimulus.clock_rise_s(0) + 1.25e-9, 1e-9, 0.5e-9)
    case = rxdig.Case(1.25e-9, 0, retime.FALLING, release_s=release_s, end_s=falling[-1] + 1e-9)
    return wave, case


BITS = prbs.prbs7(127)


def test_clean_episode_passes_with_its_margin():
    print("words: changes 1.55 ns before each falling edge, all correct", flush=True)
    wave, case = episode(BITS)
    result = rxdig.check_case(wave, case, BITS, VDD)
    assert result.failed == 0 and result.offset == 10
    assert result.checked == 5
    assert result.margin_s == pytest.approx(1.55e-9, abs=10e-12)


def test_checks_start_once_both_have_restarted():
    print("words: a stale word, phy_clk's last edge into reset and its falling edge out of it are not checked", flush=True)
    wave, case = episode(BITS, stale=True)
    assert rxdig.check_case(wave, case, BITS, VDD).failed == 0
    wave, case = episode(BITS, restart_s=7e-9, frozen_fall_s=3.5e-9)
    result = rxdig.check_case(wave, case, BITS, VDD)
    assert result.failed == 0 and result.checked == 4
    assert result.margin_s == pytest.approx(1.55e-9, abs=10e-12)


def test_swapped_edge_fails():
    print("words: changes 50 ps after phy_clk rises pass on the falling edge and fail on the rising one", flush=True)
    wave, case = episode(BITS, word_change_s=50e-12)
    assert rxdig.check_case(wave, case, BITS, VDD).failed == 0
    rising = rxdig.Case(case.latency_s, 0, retime.RISING, case.release_s, case.end_s)
    assert rxdig.check_case(wave, rising, BITS, VDD).failed >= 3


def test_wrong_words_fail():
    print("words: a flipped bit, a wrongly retimed output and a 2 UI jump inside an episode", flush=True)
    assert rxdig.check_case(*episode(BITS, flip=2), BITS, VDD).failed == 1
    assert rxdig.check_case(*episode(BITS, retime_flip=3), BITS, VDD).failed == 1
    assert rxdig.check_case(*episode(BITS, jump=3), BITS, VDD).failed == 2


def test_margin_is_the_nearest_change_in_either_order():
    print("words: one late word, first or last, sets the margin", flush=True)
    for late in (0, 4):
        result = rxdig.check_case(*episode(BITS, late_word=late), BITS, VDD)
        assert result.failed == 0
        assert result.margin_s == pytest.approx(0.3e-9, abs=10e-12)


def test_best_offset_in_either_order():
    print("words: a full match wins over a near match placed before or after it", flush=True)
    words = [tuple(BITS[20 + 8 * k:28 + 8 * k]) for k in range(3)]
    near = list(BITS[20:44])
    near[10] ^= 1
    for bits, full in ((near + list(BITS[20:44]), 24), (list(BITS[20:44]) + near, 0)):
        offset, wrong = rxdig.best_offset(words, bits)
        assert offset == full and not wrong.any()


def test_episode_without_words_fails():
    print("words: no word clock after the release, or too few edges, count as a failed case", flush=True)
    wave, case = episode(BITS)
    late = rxdig.Case(case.latency_s, 0, retime.FALLING, release_s=case.end_s - 1e-12, end_s=case.end_s)
    assert rxdig.check_case(wave, late, BITS, VDD).failed == rxdig.WORDS
    short = rxdig.Case(case.latency_s, 0, retime.FALLING, release_s=case.release_s, end_s=10e-9)
    assert rxdig.check_case(wave, short, BITS, VDD).failed == rxdig.WORDS


def test_missing_or_garbled_input_fails():
    print("words: a missing vector, too few sent bits", flush=True)
    wave, case = episode(BITS)
    del wave["q4"]
    with pytest.raises(ValueError):
        rxdig.check_case(wave, case, BITS, VDD)
    with pytest.raises(ValueError):
        rxdig.best_offset([(0,) * 8] * 3, [0] * 20)


def test_measured_latency():
    print("latency: rck 1.25 ns after ck_p, and a window without rck", flush=True)
    wave, case = episode(BITS)
    assert rxdig.measured_latency(wave, case, VDD) == pytest.approx(1.25e-9, abs=2e-12)
    empty = rxdig.Case(case.latency_s, 0, retime.FALLING, release_s=case.end_s - 1e-12, end_s=case.end_s)
    with pytest.raises(ValueError):
        rxdig.measured_latency(wave, empty, VDD)


def test_resolve_deck_needs_a_title(tmp_path, monkeypatch):
    print("resolve deck: a file without its title line is refused before any run", flush=True)
    deck = tmp_path / "rxdig.sp"
    deck.write_text("* no title\nvsupply vdd 0 1.2\n.end\n")
    monkeypatch.setattr(rxdig, "RESOLVE_DECK", deck)
    with pytest.raises(ValueError):
        rxdig.resolve_check(None)
