"""Tx bench PAM3 level mismatch"""

from pathlib import Path

import pytest

from benchtext import check_marker_needed, lift, run_deck

BENCH = Path(__file__).resolve().parent.parent / "benches" / "tx.sp"
MARKERS = ("* level mismatch, begin", "* level mismatch, end")

VDDQ = 1.2
EDGE = 50e-12
STOP = 30e-9

# high until the fall, mid for 4 ns, low for 4 ns, then high
FALL_AT = 20e-9
WORD = 4e-9


def levels_waveform(high, mid, low, mid_drift=0.0):
    """PWL points of dq_levels; mid_drift moves the mid level by that much over its word."""
    points = [(0.0, high), (FALL_AT - EDGE / 2, high), (FALL_AT + EDGE / 2, mid),
              (FALL_AT + WORD - EDGE / 2, mid + mid_drift), (FALL_AT + WORD + EDGE / 2, low),
              (FALL_AT + 2 * WORD - EDGE / 2, low), (FALL_AT + 2 * WORD + EDGE / 2, high), (STOP, high)]
    return " ".join(f"{time * 1e12:.3f}p {volts:.4f}" for time, volts in points)


def simulate(folder, points):
    text = (f"* level mismatch on known levels\nvboard board_vddq 0 {VDDQ}\n"
            f"vlevels source 0 pwl({points})\nrlevels source dq_levels 1\nclevels dq_levels 0 200f\n"
            f".tran 5p {STOP * 1e9:g}n\n.control\nset num_threads=1\nrun\n{lift(BENCH.read_text(), MARKERS)}\n.endc\n.end\n")
    code, figures, errors = run_deck(folder, "levels", text, timeout=120)
    figures = {key: value for key, value in figures.items() if key.startswith("level")}
    print(f"tx levels: ngspice exit {code}, figures {figures}, {len(errors)} error lines", flush=True)
    return code, figures, errors


@pytest.mark.parametrize("high, mid, low", [(1.2, 0.87, 0.48), (1.2, 0.81, 0.48)])
def test_known_levels_in_both_orders(tmp_path, high, mid, low):
    upper, lower = high - mid, mid - low
    expected = min(upper, lower) / ((upper + lower) / 2)
    print(f"tx levels: high {high} V, mid {mid} V, low {low} V, expected ratio {expected:.4f}", flush=True)
    code, figures, errors = simulate(tmp_path, levels_waveform(high, mid, low))
    assert code == 0 and errors == []
    assert figures["level_mismatch"] == pytest.approx(expected, abs=2e-3)
    assert figures["level_high_vddq"] == pytest.approx(high / VDDQ, abs=1e-3)
    assert figures["level_mid_vddq"] == pytest.approx(mid / VDDQ, abs=1e-3)
    assert figures["level_low_vddq"] == pytest.approx(low / VDDQ, abs=1e-3)


def test_equal_eyes_give_one(tmp_path):
    print("tx levels: equal eyes", flush=True)
    _, figures, errors = simulate(tmp_path, levels_waveform(1.2, 0.84, 0.48))
    assert errors == []
    assert figures["level_mismatch"] == pytest.approx(1.0, abs=2e-3)


def test_no_fall_gives_no_ratio(tmp_path):
    print("tx levels: the pad stays low", flush=True)
    _, figures, errors = simulate(tmp_path, levels_waveform(0.48, 0.48, 0.48))
    assert "level_mismatch" not in figures
    assert any("no high-to-mid fall" in line for line in errors)


def test_moving_mid_gives_no_ratio(tmp_path):
    print("tx levels: mid still moving by 60 mV over its word", flush=True)
    _, figures, errors = simulate(tmp_path, levels_waveform(1.2, 0.84, 0.48, mid_drift=-0.06))
    assert "level_mismatch" not in figures
    assert any("had not settled" in line for line in errors)


def test_swapped_levels_give_no_ratio(tmp_path):
    print("tx levels: low word above the mid word", flush=True)
    _, figures, errors = simulate(tmp_path, levels_waveform(1.2, 0.50, 0.70))
    assert "level_mismatch" not in figures
    assert any("out of order" in line for line in errors)


@pytest.mark.parametrize("which", [0, 1])
def test_missing_marker_fails(which):
    check_marker_needed(BENCH, MARKERS, which)
