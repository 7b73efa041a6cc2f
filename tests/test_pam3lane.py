"""PAM3 lane measurement tests."""

from pathlib import Path

import numpy as np
import pytest

from lane import pam3lane, prbs
from model import files, pam3

UI = pam3lane.UI_S
CASES = Path(__file__).parent / "cases"


def pam3_waveform(symbols, levels, ramp_s, start_s=1e-9, step_s=2e-12):
    """A pad that ramps linearly between symbol levels over ramp_s, centred on each UI boundary."""
    t = np.arange(0, start_s + (len(symbols) + 2) * UI, step_s)
    values = np.array([levels[symbol] for symbol in symbols])
    edges = start_s + UI * np.arange(len(symbols))
    v = np.full_like(t, values[0])
    for index in range(1, len(symbols)):
        fraction = np.clip((t - edges[index] + ramp_s / 2) / ramp_s, 0, 1)
        v += (values[index] - values[index - 1]) * fraction
    return t, v


# streams

def test_burst_symbols_are_3b2s_with_no_low_pair():
    symbols = pam3lane.burst_symbols(140)
    assert len(symbols) == 140
    pairs = list(zip(symbols[0::2], symbols[1::2]))
    assert (0, 0) not in pairs
    bits, invalid = pam3.decode(symbols)
    assert invalid == 0 and bits == prbs.prbs7(210)
    assert symbols == pam3.pattern_symbols(prbs.prbs7(127))[:140]


def test_burst_symbols_refuse_an_odd_count():
    with pytest.raises(ValueError):
        pam3lane.burst_symbols(139)


# symbol comparison

def test_compare_symbols_finds_the_offset_and_one_wrong_symbol():
    sent = pam3lane.burst_symbols(140)
    received = [1, 2, 0, 1, 1, 2, 2] + list(sent)
    received[7 + 60] = (received[7 + 60] + 1) % 3
    assert pam3lane.compare_symbols(sent, received, max_lag=12, min_symbols=127) == (1, 140, 7)


def test_compare_symbols_counts_an_invalid_symbol():
    sent = pam3lane.burst_symbols(140)
    received = [0, 0, 0] + list(sent)
    received[3 + 100] = pam3lane.INVALID
    errors, compared, lag = pam3lane.compare_symbols(sent, received, max_lag=6)
    assert (errors, compared, lag) == (1, 140, 3)


def test_compare_symbols_counts_past_the_scored_window():
    sent = pam3lane.burst_symbols(140)
    received = [2] * 5 + list(sent[:130])
    received[-1] = (received[-1] + 2) % 3
    assert pam3lane.compare_symbols(sent, received, max_lag=5, min_symbols=120) == (1, 130, 5)


def test_compare_symbols_fails_on_a_short_input():
    sent = pam3lane.burst_symbols(140)
    with pytest.raises(ValueError, match="127 needed"):
        pam3lane.compare_symbols(sent, sent[:120], max_lag=4)


def test_compare_symbols_fails_on_a_garbled_input():
    sent = pam3lane.burst_symbols(140)
    with pytest.raises(ValueError):
        pam3lane.compare_symbols(sent, sent[:60] + [5] + sent[61:], max_lag=0)
    with pytest.raises(ValueError):
        pam3lane.compare_symbols(sent, sent[:60] + ["x"] + sent[61:], max_lag=0)
    with pytest.raises(ValueError):
        pam3lane.compare_symbols(sent + [pam3lane.INVALID], sent, max_lag=0)


def test_symbol_of_thermometer_bits():
    assert [pam3lane.symbol_of(*bits) for bits in ((0, 0), (1, 0), (1, 1), (0, 1))] == [0, 1, 2, pam3lane.INVALID]


def test_received_symbols_from_q_and_u_outputs():
    t = np.linspace(0, 10e-9, 1001)
    lower = [1, 0, 1, 1, 0, 1, 0, 0]
    upper = [1, 0, 0, 1, 0, 0, 1, 0]
    wave = {"time": t, **{f"q{bit}": np.full_like(t, 1.2 * lower[bit]) for bit in range(8)},
            **{f"u{bit}": np.full_like(t, 1.2 * upper[bit]) for bit in range(8)}}
    assert pam3lane.received_symbols(wave, 1.2, [5e-9], 30e-12) == [2, 0, 1, 2, 0, 1, pam3lane.INVALID, 0]
    del wave["u3"]
    with pytest.raises(KeyError):
        pam3lane.received_symbols(wave, 1.2, [5e-9], 30e-12)


# eyes

def test_level_eyes_on_a_known_waveform():
    # levels 0.4, 0.75 and 1.0 V with 100 ps linear ramps: each eye is a UI less half a ramp wide
    symbols = pam3lane.burst_symbols(140)
    t, v = pam3_waveform(symbols, (0.4, 0.75, 1.0), 100e-12)
    eyes = pam3lane.level_eyes(t, [v], [v], symbols, UI, 1e-9 - UI / 2, 0.55, 0.85)
    assert eyes["lower"]["one_half_v"] == pytest.approx(0.20, abs=1e-3)
    assert eyes["lower"]["zero_half_v"] == pytest.approx(0.15, abs=1e-3)
    assert eyes["upper"]["one_half_v"] == pytest.approx(0.15, abs=1e-3)
    assert eyes["upper"]["zero_half_v"] == pytest.approx(0.10, abs=1e-3)
    assert eyes["lower"]["height_v"] == pytest.approx(0.35, abs=1e-3)
    assert eyes["upper"]["height_v"] == pytest.approx(0.25, abs=1e-3)
    for name in ("lower", "upper"):
        assert eyes[name]["width_s"] == pytest.approx(450e-12, abs=3e-12)
        assert eyes[name]["centre_s"] == pytest.approx(UI, abs=3e-12)


def test_level_eyes_close_on_swapped_thresholds():
    symbols = pam3lane.burst_symbols(140)
    t, v = pam3_waveform(symbols, (0.4, 0.7, 1.0), 100e-12)
    eyes = pam3lane.level_eyes(t, [v], [v], symbols, UI, 1e-9 - UI / 2, 0.85, 0.55)
    assert eyes["lower"]["width_s"] == 0.0 and eyes["lower"]["height_v"] < 0
    assert eyes["upper"]["width_s"] == 0.0 and eyes["upper"]["height_v"] < 0


def test_level_eyes_take_the_worse_of_two_waveforms():
    symbols = pam3lane.burst_symbols(140)
    t, v = pam3_waveform(symbols, (0.4, 0.7, 1.0), 100e-12)
    eyes = pam3lane.level_eyes(t, [v, v - 0.05], [v + 0.02, v], symbols, UI, 1e-9 - UI / 2, 0.55, 0.85)
    assert eyes["lower"]["one_half_v"] == pytest.approx(0.10, abs=1e-3)
    assert eyes["lower"]["zero_half_v"] == pytest.approx(0.15, abs=1e-3)
    assert eyes["upper"]["one_half_v"] == pytest.approx(0.15, abs=1e-3)
    assert eyes["upper"]["zero_half_v"] == pytest.approx(0.13, abs=1e-3)


def test_level_eyes_fail_on_a_garbled_or_short_input():
    symbols = pam3lane.burst_symbols(140)
    t, v = pam3_waveform(symbols, (0.4, 0.7, 1.0), 100e-12)
    with pytest.raises(ValueError):
        pam3lane.level_eyes(t, [v], [v], symbols[:60] + [3] + symbols[61:], UI, 1e-9 - UI / 2, 0.55, 0.85)
    with pytest.raises(ValueError):
        pam3lane.level_eyes(t[:2000], [v[:2000]], [v[:2000]], symbols, UI, 1e-9 - UI / 2, 0.55, 0.85)
    garbled = v.copy()
    garbled[500] = np.nan
    with pytest.raises(ValueError):
        pam3lane.level_eyes(t, [garbled], [v], symbols, UI, 1e-9 - UI / 2, 0.55, 0.85)


def test_fold_start_finds_a_late_stream():
    symbols = pam3lane.burst_symbols(140)
    t, v = pam3_waveform(symbols, (0.4, 0.7, 1.0), 100e-12, start_s=1.2e-9)
    # the fold starts where symbol 0 starts, so its eye's centre lies half a UI later
    assert pam3lane.fold_start_s(t, v, symbols, 1e-9, UI) == pytest.approx(1.2e-9, abs=20e-12)


def test_shared_centre_and_sampling_decode_the_stream():
    symbols = pam3lane.burst_symbols(140)
    t, v = pam3_waveform(symbols, (0.4, 0.7, 1.0), 100e-12)
    eyes = pam3lane.level_eyes(t, [v], [v], symbols, UI, 1e-9 - UI / 2, 0.55, 0.85)
    centre = pam3lane.shared_centre_s(eyes)
    assert centre == pytest.approx(UI, abs=3e-12)
    instants = 1e-9 - UI / 2 + centre + UI * np.arange(len(symbols))
    assert pam3lane.sample_symbols(t, v, instants, 0.55, 0.85) == symbols


def test_shared_centre_takes_the_overlap_of_unequal_eyes():
    eyes = {"lower": {"centre_s": 250e-12, "width_s": 300e-12}, "upper": {"centre_s": 320e-12, "width_s": 200e-12}}
    assert pam3lane.shared_centre_s(eyes) == pytest.approx(310e-12)
    eyes = {"lower": {"centre_s": 320e-12, "width_s": 200e-12}, "upper": {"centre_s": 250e-12, "width_s": 300e-12}}
    assert pam3lane.shared_centre_s(eyes) == pytest.approx(310e-12)
    eyes["upper"] = {"centre_s": 100e-12, "width_s": 0.0}
    with pytest.raises(ValueError):
        pam3lane.shared_centre_s(eyes)


# figures

def test_percent_errors_by_eye_in_both_orders():
    model = {"upper": {"height_v": 0.11, "width_s": 300e-12}, "lower": {"height_v": 0.20, "width_s": 330e-12}}
    transistors = {"upper": {"height_v": 0.10, "width_s": 330e-12}, "lower": {"height_v": 0.25, "width_s": 300e-12}}
    figures = pam3lane.percent_errors(model, transistors)
    assert figures["pam3_model_upper_height_error_pct"] == pytest.approx(10.0)
    assert figures["pam3_model_lower_height_error_pct"] == pytest.approx(20.0)
    assert figures["pam3_model_upper_width_error_pct"] == pytest.approx(9.0909, abs=1e-3)
    assert figures["pam3_model_lower_width_error_pct"] == pytest.approx(10.0)
    transistors["upper"]["height_v"] = -0.01
    transistors["lower"]["width_s"] = 0.0
    figures = pam3lane.percent_errors(model, transistors)
    assert figures["pam3_model_upper_height_error_pct"] == pytest.approx(1200.0)
    assert figures["pam3_model_lower_width_error_pct"] == pytest.approx(100 * 330)
    transistors["upper"]["height_v"] = float("nan")
    with pytest.raises(ValueError):
        pam3lane.percent_errors(model, transistors)


def test_bits_of_whole_pairs():
    assert pam3lane.bits_of(140) == 210
    with pytest.raises(ValueError):
        pam3lane.bits_of(141)


# codes

def test_pam3_codes_on_the_tt_model():
    zq, read, _ = files.load_model(CASES / "model_tt.json")
    path = pam3.Pam3ReadPath(read, (read.low_v, pam3.mid_level(read.low_v, read.high_v, zq.vddq_v), read.high_v))
    delay_code, thresholds, window = pam3lane.pam3_codes(path, pam3.pattern_symbols(prbs.prbs7(127)), 24)
    print(f"pam3 codes on the tt model: delay {delay_code}, thresholds {thresholds}, window {window}")
    assert delay_code == 27
    assert thresholds == (87, 52, 87, 52)
    assert window[0] <= delay_code <= window[1]


# decks

def test_stepped_code_steps_each_bit_and_fails_on_a_missing_line():
    lines = ["* vth0_ code 77", *[f"rcode_vth0_{bit} {'vdd_rx' if 77 >> bit & 1 else '0'} vth0_{bit} 1k" for bit in range(7)]]
    stepped = pam3lane.stepped_code(lines, "vth0_", 7, 77, 87, 90e-9)
    assert stepped[0] == "* vth0_ code 77, then 87 at the mode change"
    assert not any(line.startswith("rcode_") for line in stepped)
    sources = [line for line in stepped if line.startswith("vstep_vth0_")]
    assert len(sources) == 7
    for bit, line in enumerate(sources):
        before, after = ("{vdd}" if code >> bit & 1 else "0" for code in (77, 87))
        assert f"pwl(0 {before} 9e-08 {before} " in line and line.endswith(f" {after})")
    with pytest.raises(ValueError):
        pam3lane.stepped_code(lines[:-1], "vth0_", 7, 77, 87, 90e-9)


def test_write_lines_put_an_idle_word_before_the_burst():
    from lane import decks
    codes = decks.Codes(1.2, 37, 34, 1, delay_code=24, threshold_codes=(77, 57, 77, 57))
    plan = pam3lane.burst(90e-9, 0, 8, 130, 8, 24, (77, 57, 77, 57))
    nrz = [[1, 0, 1, 0, 0, 1, 1, 0]] * 3
    lines, count = pam3lane.write_lines(codes, plan, nrz, 10e-9)
    assert count == 3 + 1 + 19
    lower, upper = pam3.thermometer(plan.symbols[:8])
    text = "\n".join(lines)
    assert "vstep_pam3_en" in text
    # the first burst word is word 4, applied at 10 + 4 * 4 ns
    for prefix, bits in (("vtx", lower), ("vtx_upper", upper)):
        for bit in range(8):
            assert word_level(lines, f"{prefix}{bit}_word", 26.2e-9) == pytest.approx(1.2 * bits[bit])
            assert word_level(lines, f"{prefix}{bit}_word", 22.2e-9) == pytest.approx(1.2 if prefix == "vtx" else 0.0)


def word_level(lines, name, at_s):
    """A PWL word source's level at an instant."""
    source = next(line for line in lines if line.startswith(f"{name} "))
    values = [float(value) for value in source[source.index("pwl(") + 4:-1].split()]
    return float(np.interp(at_s, values[0::2], values[1::2]))


def test_pad_burst_counts_errors_on_closed_eyes():
    plan = pam3lane.burst(0.0, 0, 8, 130, 8, 0, (0,) * 4)
    symbols = plan.symbols
    t, v = pam3_waveform(symbols, (0.4, 0.7, 1.0), 100e-12)
    errors, compared, eyes = pam3lane.pad_burst(t, v, plan, 1e-9, 0.55, 0.85)
    assert (errors, compared) == (0, 130)
    # thresholds beside the mid level close the upper eye, and every mid symbol then reads high
    errors, compared, eyes = pam3lane.pad_burst(t, v, plan, 1e-9, 0.55, 0.68)
    mids = sum(symbol == 1 for symbol in plan.compared_symbols)
    assert eyes["upper"]["width_s"] == 0.0 and eyes["upper"]["height_v"] < 0
    assert (errors, compared) == (mids, 130)
