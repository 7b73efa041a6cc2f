"""Clock bench gap between rck and rckb"""

from pathlib import Path

import pytest

from benchtext import check_marker_needed, lift, run_deck

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "clock.sp"
GAP = ("* clock gap, begin", "* clock gap, end")

SUPPLY = 1.2
START = 0.5e-9
WIDTH = 480e-12


def phases(gap_up, gap_down):
    """rck and rckb sources with the given gaps at rck's rising and falling half-supply crossings."""
    rck = f"vrck rck 0 pulse(0 {SUPPLY} {START:.4g} 20p 20p {WIDTH:.4g} 1n)"
    rise = START + 10e-12
    fall = START + 20e-12 + WIDTH + 10e-12
    delay = rise - gap_up - 10e-12
    width = fall + gap_down - delay - 30e-12
    rckb = f"vrckb rckb 0 pulse({SUPPLY} 0 {delay:.5g} 20p 20p {width:.5g} 1n)"
    return rck, rckb


def simulate_gap(folder, rck, rckb, stop="14n"):
    text = ("* clock gap on known phases\n"
            f"{rck}\n{rckb}\n"
            ".control\nset num_threads=1\n"
            f"tran 1p {stop}\n"
            f"let vhalf = {SUPPLY / 2}\n"
            f"{lift(BENCH.read_text(), GAP)}\n"
            ".endc\n.end\n")
    code, figures, errors = run_deck(folder, "gap", text)
    print(f"clock gap: ngspice exit {code}, figures {figures}, errors {errors}", flush=True)
    return code, figures, errors


@pytest.mark.parametrize("gap_up, gap_down", [(15e-12, 5e-12), (5e-12, 15e-12)])
def test_larger_gap_of_both_crossings(tmp_path, gap_up, gap_down):
    print(f"clock gap: {gap_up * 1e12:g} ps as rck rises, {gap_down * 1e12:g} ps as it falls", flush=True)
    code, figures, errors = simulate_gap(tmp_path, *phases(gap_up, gap_down))
    assert code == 0 and errors == []
    assert figures["clock_gap_ps"] == pytest.approx(15, abs=0.5)


def test_overlap_is_negative(tmp_path):
    print("clock gap: both high for 6 ps as rck rises and 4 ps as it falls", flush=True)
    code, figures, errors = simulate_gap(tmp_path, *phases(-6e-12, -4e-12))
    assert code == 0 and errors == []
    assert figures["clock_gap_ps"] == pytest.approx(-4, abs=0.5)


def test_same_phase_fails(tmp_path):
    print("clock gap: rckb equal to rck", flush=True)
    rck, _ = phases(0, 0)
    rckb = rck.replace("vrck rck", "vrckb rckb")
    _, figures, errors = simulate_gap(tmp_path, rck, rckb)
    assert "clock_gap_ps" not in figures
    assert any("not complementary" in line for line in errors)


def test_missing_phase_fails(tmp_path):
    print("clock gap: rckb stuck low", flush=True)
    rck, _ = phases(0, 0)
    _, figures, errors = simulate_gap(tmp_path, rck, "vrckb rckb 0 0")
    assert "clock_gap_ps" not in figures
    assert any("no complete pair" in line for line in errors)


def test_short_run_fails(tmp_path):
    print("clock gap: a run too short for the twelfth rck rise", flush=True)
    _, figures, errors = simulate_gap(tmp_path, *phases(5e-12, 5e-12), stop="11n")
    assert "clock_gap_ps" not in figures
    assert any("no complete pair" in line for line in errors)


@pytest.mark.parametrize("which", [0, 1])
def test_missing_marker_fails(which):
    check_marker_needed(BENCH, GAP, which)
