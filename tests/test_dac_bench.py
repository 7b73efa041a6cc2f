"""DAC bench trim search and threshold error"""

import math
from pathlib import Path

import pytest

from benchtext import check_marker_needed, lift, run_deck

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "dac.sp"
TRIM = ("* trim search, begin", "* trim search, end")

RAIL = 1.2
TARGET = 0.7 * RAIL
TRAINED = (74, 55, 74, 55)
DELAY = 40e-12
BRACKET = 12e-3
BISECTION = 6
FIGURES = ("trim_error_mv", "raw_error_mv")


def level(code):
    return RAIL * (0.3826 + 0.6174 * code / 127)


def search(path, offset, after_one, after_zero):
    """The code that the bench's rule ends on, and whether the search changed direction."""
    goal = level(TRAINED[path])
    code = TRAINED[path] - 8
    above_seen = below_seen = False
    for weight in (8, 4, 2, 1):
        trial = code + weight
        above_one = goal > level(trial) + offset + after_one
        above_zero = goal > level(trial) + offset + after_zero
        if above_one and above_zero:
            code, above_seen = trial, True
        elif not above_one and not above_zero:
            below_seen = True
        else:
            return trial, True
    return code, above_seen and below_seen


def expected(offsets, after_one, after_zero):
    """Worst path's errors in mV: at the chosen code, before trim, at the better neighbour, and
    at the chosen code after a long one alone and after a long zero alone."""
    untrimmed = math.floor((0.7 - 0.3826) * 127 / 0.6174 + 0.5)
    trim = raw = neighbour = one_only = zero_only = 0.0
    for path in range(4):
        goal = level(TRAINED[path])
        code, toggled = search(path, offsets[path], after_one[path], after_zero[path])
        assert toggled

        def error(at, shifts=(after_one[path], after_zero[path])):
            return max(abs(level(at) + offsets[path] + shift - goal) for shift in shifts)

        trim = max(trim, error(code))
        neighbour = max(neighbour, min(error(code), error(code + 1), error(code - 1)))
        one_only = max(one_only, error(code, (after_one[path],)))
        zero_only = max(zero_only, error(code, (after_zero[path],)))
        mean = offsets[path] + (after_one[path] + after_zero[path]) / 2
        raw = max(raw, abs(level(untrimmed) + mean - TARGET))
    return trim * 1e3, raw * 1e3, neighbour * 1e3, one_only * 1e3, zero_only * 1e3


def deck(offsets, after_one, after_zero, dead_path=None):
    """Ideal DAC, preamp with a 40 ps delay and sample-and-hold slicers with known thresholds."""
    lines = ["* trim search on known thresholds",
             f"vsupply vdd 0 {RAIL}",
             "vck_source ck 0 0",
             f"vckb_source ckb 0 {RAIL}",
             ".model sample sw vt=0.6 vh=0.1 ron=1 roff=1e12"]
    for path in range(4):
        shift = f"(time < 3e-9 ? {offsets[path] + after_one[path]:.6g} : {offsets[path] + after_zero[path]:.6g})"
        gain = 0 if path == dead_path else 1
        lines += [f"vcount{path} count{path} 0 0",
                  f"vpad{path} pad{path} 0 {TARGET}",
                  f"bdac{path} v{path} 0 v={RAIL}*(0.3826 + 0.6174*v(count{path})/127)",
                  f"tlate{path} pad{path} 0 late{path} 0 z0=50 td={DELAY:.3g}",
                  f"rlate{path} late{path} 0 50",
                  f"vpre_n{path} pre_n{path} 0 0.5",
                  f"bpre_p{path} pre_p{path} 0 v=0.5 + 2*(v(late{path}) - v(v{path}) - {shift})",
                  f"shold{path} pre_p{path} hold{path} ckb 0 sample",
                  f"chold{path} hold{path} 0 1p",
                  f"vslice_n{path} slice_n{path} 0 0",
                  f"bslice_p{path} slice_p{path} 0 v={gain}*0.5*tanh((v(hold{path}) - 0.5)/1u)"]
    lines += [".control", "set num_threads=1",
              f"set supply = {RAIL}", f"set rail = {RAIL}", f"set target = {TARGET:.6g}",
              lift(BENCH.read_text(), TRIM), ".endc", ".end", ""]
    return "\n".join(lines)


def simulate(folder, offsets, after_one, after_zero, dead_path=None):
    code, figures, errors = run_deck(folder, "trim", deck(offsets, after_one, after_zero, dead_path))
    print(f"dac trim: ngspice exit {code}, figures {figures}, errors {errors}", flush=True)
    return code, figures, errors


# offsets and the shifts after a long one and after a long zero, in volts, one per path
CHOSEN_BELOW = ((-4.9e-3, -1.3e-3, -2.1e-3, -0.7e-3), (0.0, 0.0, 0.0, 0.0), (0.0, 0.0, 0.0, 0.0))
ONE_WORSE = ((-0.4e-3, -0.5e-3, -1.0e-3, -2.0e-3), (-0.2e-3, -4.3e-3, 0.1e-3, 0.3e-3), (0.3e-3, 0.2e-3, 0.4e-3, -0.2e-3))
ZERO_WORSE = ((-2.0e-3, -1.0e-3, -0.5e-3, -0.4e-3), (-0.2e-3, 0.4e-3, 0.2e-3, 0.3e-3), (0.3e-3, 0.1e-3, -4.3e-3, -0.2e-3))
STRADDLE = ((1.1e-3, -0.9e-3, 2.6e-3, 0.3e-3), (-2.2e-3, -1.7e-3, -2.9e-3, -1.3e-3), (2.4e-3, 1.9e-3, 2.1e-3, 2.6e-3))


@pytest.mark.parametrize("case", [CHOSEN_BELOW, ONE_WORSE, ZERO_WORSE, STRADDLE],
                         ids=["chosen_below", "one_worse", "zero_worse", "straddle"])
def test_error_at_the_chosen_code(tmp_path, case):
    trim, raw, neighbour, _, _ = expected(*case)
    print(f"dac trim: expect {trim:.3f} mV at the chosen code, {neighbour:.3f} mV at the better neighbour, "
          f"raw {raw:.3f} mV", flush=True)
    code, figures, errors = simulate(tmp_path, *case)
    assert code == 0 and errors == []
    resolution = BRACKET * 2 ** -BISECTION * 1e3 + 0.01
    assert figures["trim_error_mv"] == pytest.approx(trim, abs=resolution)
    assert figures["raw_error_mv"] == pytest.approx(raw, abs=resolution)


def test_cases_tell_the_rules_apart():
    print("dac trim: each case gives another figure under a rule that takes the better neighbour or one side", flush=True)
    trim, _, neighbour, _, _ = expected(*CHOSEN_BELOW)
    assert trim - neighbour > 2
    trim, _, _, _, zero_only = expected(*ONE_WORSE)
    assert trim - zero_only > 2
    trim, _, _, one_only, _ = expected(*ZERO_WORSE)
    assert trim - one_only > 2


def test_search_that_never_toggles_fails(tmp_path):
    print("dac trim: path 2 sits 80 mV above its trained level, so every decision is below", flush=True)
    offsets = (1.3e-3, -0.7e-3, 0.08, 2.1e-3)
    _, figures, errors = simulate(tmp_path, offsets, (0.0,) * 4, (0.0,) * 4)
    assert not any(name in figures for name in FIGURES)
    assert any("never changed direction" in line and "path 2" in line for line in errors)


def test_search_at_the_top_of_its_window_fails(tmp_path):
    print("dac trim: path 1 sits 80 mV below its trained level, so every decision is above", flush=True)
    offsets = (1.3e-3, -0.08, -0.7e-3, 2.1e-3)
    _, figures, errors = simulate(tmp_path, offsets, (0.0,) * 4, (0.0,) * 4)
    assert not any(name in figures for name in FIGURES)
    assert any("never changed direction" in line and "path 1" in line for line in errors)


def test_dead_slicer_fails(tmp_path):
    print("dac trim: path 3's slicer output stays at 0 V", flush=True)
    _, figures, errors = simulate(tmp_path, *STRADDLE, dead_path=3)
    assert not any(name in figures for name in FIGURES)
    assert any("missing or unresolved" in line for line in errors)


def test_threshold_outside_the_bracket_fails(tmp_path):
    print("dac trim: a 14 mV memory band on path 0 puts its threshold after a zero beyond the bracket", flush=True)
    case = ((0.0, 1.3e-3, -0.7e-3, 2.1e-3), (-1e-3, 0.0, 0.0, 0.0), (13e-3, 0.0, 0.0, 0.0))
    _, figures, errors = simulate(tmp_path, *case)
    assert not any(name in figures for name in FIGURES)
    assert any("beyond" in line for line in errors)


@pytest.mark.parametrize("which", [0, 1])
def test_missing_marker_fails(which):
    check_marker_needed(BENCH, TRIM, which)
