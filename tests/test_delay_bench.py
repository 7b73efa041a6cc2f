"""Delay bench drift measurement"""

import math
from pathlib import Path

import numpy as np
import pytest

from benchtext import check_marker_needed, lift, run_deck
from lane import blocks, ngspice

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "delay.sp"
DRIFT = ("* drift, begin", "* drift, end")

SUPPLY = 1.2
PERIOD = 1e-9
FIRST_EDGE = 0.225e-9
JUMP = 20.9e-9
STEPS = 64.9e-9
STOP = 67e-9
CODE63_PS = 1800.0
CODE0_PS = 1000.0
FIGURES = ("settled_start_ps", "settled_jump_ps", "drift_start_ps", "drift_jump_ps", "drift_ps")


def launches():
    count = int((STOP - FIRST_EDGE) / PERIOD) + 1
    return [FIRST_EDGE + index * PERIOD for index in range(count)]


def start_offset(number, size, ramp):
    """Extra delay in ps of clock edge number (from 1) before the jump."""
    return size * math.exp(-(number - 3) / 1.5) + ramp * number


def jump_offset(launch, size, ramp):
    """Extra delay in ps of an edge launched after the jump, flat until 32 ns after it."""
    return size * math.exp(-max(launch - JUMP - 32.325e-9, 0) / 1e-9) + ramp * (launch - JUMP) / PERIOD


def edges(start_size, jump_size, start_ramp=0.0, jump_ramp=0.0):
    """(launch, delay in ps) of every read clock edge that leaves the line outside the jump."""
    found = []
    for number, launch in enumerate(launches(), start=1):
        if launch < JUMP:
            delay = CODE63_PS + start_offset(number, start_size, start_ramp)
            if launch + delay * 1e-12 < JUMP:
                found.append((launch, delay))
        else:
            found.append((launch, CODE0_PS + jump_offset(launch, jump_size, jump_ramp)))
    return found


def expected(found):
    """The figures by the bench's rule: mean of the last 8 edges of each phase."""
    before = [delay for launch, delay in found if launch < JUMP]
    after = [delay for launch, delay in found if launch > JUMP and launch + delay * 1e-12 < STEPS]
    late = next(delay for launch, delay in found if launch > JUMP + 32e-9)
    settled_start = sum(before[-8:]) / 8
    settled_jump = sum(after[-8:]) / 8
    third = found[2][1]
    return {"settled_start_ps": settled_start, "settled_jump_ps": settled_jump,
            "drift_start_ps": third - settled_start, "drift_jump_ps": late - settled_jump,
            "drift_ps": max(abs(third - settled_start), abs(late - settled_jump))}


def read_clock(found):
    points = [(0.0, 0.0)]
    for launch, delay in found:
        rise = launch + delay * 1e-12
        points += [(rise - 10e-12, 0.0), (rise + 10e-12, SUPPLY), (rise + 490e-12, SUPPLY), (rise + 510e-12, 0.0)]
    points.append((STOP, 0.0))
    return " ".join(f"{time * 1e12:.4f}p {volts:g}" for time, volts in points)


def simulate(folder, found):
    text = ("* drift measurement on known read clock edges\n"
            "vck_p ck_p 0 pulse(0.3 0.9 0.2n 50p 50p 450p 1n)\n"
            f"vrck rck 0 pwl({read_clock(found)})\n"
            "rck_p ck_p 0 1k\n"
            "rrck rck 0 1k\n"
            ".control\nset num_threads=1\n"
            f"tran 1p {STOP * 1e9:g}n 0 5p\n"
            f"let vhalf = {SUPPLY / 2}\nlet period = {PERIOD}\n"
            f"let jump = {JUMP}\nlet steps = {STEPS}\nlet start_hint = {CODE63_PS}\n"
            f"{lift(BENCH.read_text(), DRIFT)}\n"
            ".endc\n.end\n")
    code, figures, errors = run_deck(folder, "drift", text)
    print(f"delay drift: ngspice exit {code}, figures {figures}, errors {errors}", flush=True)
    return code, figures, errors


def check(figures, want):
    for name in FIGURES:
        assert figures[name] == pytest.approx(want[name], abs=0.01), name


def test_settled_line(tmp_path):
    print("delay drift: both phases within 0.5 ps of settled", flush=True)
    found = edges(0.4, -0.3)
    code, figures, errors = simulate(tmp_path, found)
    assert code == 0 and errors == []
    check(figures, expected(found))
    assert figures["settled_start_ps"] == pytest.approx(CODE63_PS, abs=0.01)
    assert figures["settled_jump_ps"] == pytest.approx(CODE0_PS, abs=0.01)
    assert figures["drift_ps"] == pytest.approx(0.4, abs=0.01)


def test_drifting_start_exceeds_one_ps(tmp_path):
    print("delay drift: the third edge 5 ps short of settled", flush=True)
    found = edges(-5.0, 0.3)
    code, figures, errors = simulate(tmp_path, found)
    assert code == 0 and errors == []
    check(figures, expected(found))
    assert figures["drift_start_ps"] == pytest.approx(-5.0, abs=0.01)
    assert figures["drift_ps"] > 1


@pytest.mark.parametrize("start_size, jump_size, larger", [(2.0, -3.0, 3.0), (-3.0, 2.0, 3.0)])
def test_larger_drift_is_picked(tmp_path, start_size, jump_size, larger):
    print(f"delay drift: start {start_size} ps and jump {jump_size} ps", flush=True)
    found = edges(start_size, jump_size)
    code, figures, errors = simulate(tmp_path, found)
    assert code == 0 and errors == []
    check(figures, expected(found))
    assert figures["drift_start_ps"] == pytest.approx(start_size, abs=0.01)
    assert figures["drift_jump_ps"] == pytest.approx(jump_size, abs=0.2)
    assert figures["drift_ps"] == pytest.approx(larger, abs=0.2)


def test_unsettled_jump_fails(tmp_path):
    print("delay drift: code 0 still moving 0.1 ps an edge after the jump", flush=True)
    _, figures, errors = simulate(tmp_path, edges(0.4, 0.3, jump_ramp=0.1))
    assert not any(name in figures for name in FIGURES)
    assert any("code 0 had not settled" in line for line in errors)


def test_unsettled_start_fails(tmp_path):
    print("delay drift: code 63 still moving 0.05 ps an edge at the jump", flush=True)
    _, figures, errors = simulate(tmp_path, edges(0.4, 0.3, start_ramp=0.05))
    assert not any(name in figures for name in FIGURES)
    assert any("code 63 had not settled" in line for line in errors)


def test_missing_read_clock_fails(tmp_path):
    print("delay drift: the read clock stops at the jump", flush=True)
    found = [(launch, delay) for launch, delay in edges(0.4, 0.3) if launch < JUMP]
    _, figures, errors = simulate(tmp_path, found)
    assert not any(name in figures for name in FIGURES)
    assert errors


@pytest.mark.parametrize("which", [0, 1])
def test_missing_marker_fails(which):
    check_marker_needed(BENCH, DRIFT, which)


def test_delay_table_schedule_sets_each_code():
    print("delay table: code bits against the schedule", flush=True)

    class Corner:
        vdd = 1.2

    schedule = blocks.delay_schedule()
    assert len(schedule) == len(blocks.DELAY_CODES)
    for change, code in zip(schedule, blocks.DELAY_CODES):
        middle = change + 1e-9
        value = 0
        for bit in range(6):
            points = [float(item) for item in blocks.delay_code_bits(Corner, bit).split()]
            times, volts = points[0::2], points[1::2]
            assert times == sorted(times)
            value += round(np.interp(middle, times, volts) / Corner.vdd) << bit
        assert value == code


@pytest.mark.parametrize("readings, want", [
    ((420.3e-12, 420.9e-12, 420.4e-12, 421.0e-12), 420.65e-12),
    ((999.7e-12, 0.1e-12, 999.8e-12, 0.2e-12), 999.95e-12),
    ((0.1e-12, 999.7e-12, 0.2e-12, 999.8e-12), 999.95e-12),
])
def test_settled_delay_is_the_mean_of_a_divider_cycle(readings, want):
    print(f"delay table: readings {readings}", flush=True)
    assert blocks.settled_delay(13, readings) == pytest.approx(want, abs=1e-16)


def test_unsettled_code_fails():
    print("delay table: readings two edges apart 0.8 ps apart", flush=True)
    with pytest.raises(ngspice.SimulationFailed, match="code 26 had not settled"):
        blocks.settled_delay(26, (420.0e-12, 420.6e-12, 420.8e-12, 420.6e-12))
