"""Slicer bench decision timing and fT sweep"""

import os
import re
from pathlib import Path

import pytest

from benchtext import check_marker_needed, lift, run_deck

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "slicer.sp"
SLICER = ROOT / "circuits" / "slicer.sp"
TIMING = ("* decision timing, begin", "* decision timing, end")
FT = ("* fT sweep, begin", "* fT sweep, end")
MEMORY = ("* memory thresholds, begin", "* memory thresholds, end")

SUPPLY = 1.2
THRESHOLD = 0.84
DELAY = 50e-12
PERIOD = 1e-9
EDGE_A = 3e-9
EDGE_B = 5e-9
STOP = 6.4e-9
FIGURES = ("settle_90_ps", "clk_to_q_20mv_ps", "cml2cmos_delay_ps", "hold_swing_v", "track_swing_v",
           "track_hold_ratio")
HOLD_ONE = 0.8
HOLD_ZERO = -0.7
TRACK_ONE = 0.84
TRACK_ZERO = -0.77


def pwl(points):
    return " ".join(f"{time * 1e12:.3f}p {volts:.5f}" for time, volts in points)


def decision(edge, start, zero, ninety, held, reach=1.0, dip=None):
    """Slave output from start at the edge, through zero and 90% of held, to reach times held.

    A dip takes the output back to 80% of held at that time after the edge and returns it 100 ps later.
    """
    points = [(edge, start), (edge + zero, 0.0)]
    if reach < 0.9:
        return points + [(edge + ninety, reach * held), (edge + PERIOD - 10e-12, reach * held)]
    points += [(edge + ninety, 0.9 * held), (edge + ninety + 40e-12, reach * held)]
    if dip is not None:
        points += [(edge + dip, reach * held), (edge + dip + 30e-12, 0.8 * held), (edge + dip + 70e-12, 0.8 * held),
                   (edge + dip + 100e-12, reach * held)]
    return points


def waveforms(timing_a, timing_b, level=0.02, input_a=None, input_b=None, pad_late=0.0, q_falls=True,
              hold_one=HOLD_ONE, hold_zero=HOLD_ZERO, reach_a=1.0, reach_b=1.0, dip_a=None, wrong_a=False,
              late_a=0.0, late_b=0.0, pad_crosses=True):
    """Known node waveforms around the two decisions. timing is (zero, ninety, converter) in seconds.

    Before each decision the slave holds the long bit, tracks it while transparent and holds it again.
    """
    zero_a, ninety_a, converter_a = timing_a
    zero_b, ninety_b, converter_b = timing_b
    input_a = -level if input_a is None else input_a
    input_b = level if input_b is None else input_b
    cross_a = EDGE_A - 250e-12 - DELAY + pad_late + late_a
    cross_b = EDGE_B - 250e-12 - DELAY + pad_late + late_b
    pad = [(0, SUPPLY), (cross_a - 10e-12, THRESHOLD + 0.01), (cross_a + 10e-12, THRESHOLD - 0.01),
           (3.5e-9, THRESHOLD - 0.01), (3.6e-9, 0.48), (cross_b - 10e-12, THRESHOLD - 0.01),
           (cross_b + 10e-12, THRESHOLD + 0.01), (STOP, THRESHOLD + 0.01)]
    if not pad_crosses:
        pad = [(0, SUPPLY), (STOP, SUPPLY)]
    pre = [(0, 0.4), (cross_a, 0.4), (cross_a + 100e-12, input_a), (3.5e-9, input_a), (3.6e-9, -0.4),
           (cross_b, -0.4), (cross_b + 100e-12, input_b), (STOP, input_b)]
    held_a = -hold_zero if wrong_a else hold_zero
    out = [(0, hold_one), (2.0e-9, hold_one), (2.05e-9, TRACK_ONE), (2.49e-9, TRACK_ONE), (2.54e-9, hold_one),
           *decision(EDGE_A, hold_one, zero_a, ninety_a, held_a, reach_a, dip_a),
           (4.0e-9, hold_zero), (4.05e-9, TRACK_ZERO), (4.49e-9, TRACK_ZERO), (4.54e-9, hold_zero),
           *decision(EDGE_B, hold_zero, zero_b, ninety_b, hold_one, reach_b), (STOP, reach_b * hold_one)]
    fall = EDGE_A + zero_a + converter_a
    rise = EDGE_B + zero_b + converter_b
    q = [(0, SUPPLY), (fall - 10e-12, SUPPLY), (fall + 10e-12, 0.0), (rise - 10e-12, 0.0), (rise + 10e-12, SUPPLY),
         (STOP, SUPPLY)]
    if not q_falls:
        q = [(0, SUPPLY), (STOP, SUPPLY)]
    return pad, pre, out, q


def simulate_timing(folder, pad, pre, out, q, level=20, clocked=True, smallest=0):
    half_period = PERIOD / 2
    clock = (f"vrck rck 0 pulse(0 {SUPPLY} {PERIOD - 10e-12:.4g} 20p 20p {half_period - 20e-12:.4g} {PERIOD:.4g})\n"
             if clocked else "vrck rck 0 0\n")
    text = ("* decision timing on known waveforms\n"
            f"vdd vdd 0 {SUPPLY}\n"
            f"{clock}"
            f"vthreshold threshold 0 {THRESHOLD}\n"
            f"vpad pad 0 pwl({pwl(pad)})\n"
            "vpre_n pre_n 0 1\n"
            f"vpre_p pre_p pre_n pwl({pwl(pre)})\n"
            "voutn outn 0 0.9\n"
            f"voutp outp outn pwl({pwl(out)})\n"
            f"vq q 0 pwl({pwl(q)})\n"
            ".control\nset num_threads=1\n"
            f"set delay_a = {DELAY:.4g}\nset delay_b = {DELAY:.4g}\n"
            f"set level = {level}\nset smallest = {smallest}\nset searching = 1\n"
            f"tran 1p {STOP * 1e9:g}n\n"
            f"{lift(BENCH.read_text(), TIMING)}\n"
            "echo \"smallest = $smallest\"\n"
            "echo \"searching = $searching\"\n"
            ".endc\n.end\n")
    code, figures, errors = run_deck(folder, "timing", text)
    print(f"slicer timing: ngspice exit {code}, figures {figures}, errors {errors}", flush=True)
    return code, figures, errors


@pytest.mark.parametrize("timing_a, timing_b", [
    ((100e-12, 300e-12, 80e-12), (150e-12, 200e-12, 110e-12)),
    ((150e-12, 200e-12, 110e-12), (100e-12, 300e-12, 80e-12)),
])
def test_worst_of_both_decisions(tmp_path, timing_a, timing_b):
    print(f"slicer timing: after a long one {timing_a}, after a long zero {timing_b}", flush=True)
    code, figures, errors = simulate_timing(tmp_path, *waveforms(timing_a, timing_b))
    assert code == 0 and errors == []
    assert figures["settle_90_ps"] == pytest.approx(300, abs=1)
    assert figures["clk_to_q_20mv_ps"] == pytest.approx(150, abs=1)
    assert figures["cml2cmos_delay_ps"] == pytest.approx(110, abs=1)
    assert figures["hold_swing_v"] == pytest.approx(0.7, abs=1e-3)
    assert figures["track_swing_v"] == pytest.approx(0.77, abs=1e-3)
    assert figures["track_hold_ratio"] == pytest.approx(min(TRACK_ONE / HOLD_ONE, TRACK_ZERO / HOLD_ZERO), abs=1e-3)
    assert figures["smallest"] == pytest.approx(20, abs=0.01)
    assert figures["searching"] == 1


@pytest.mark.parametrize("hold_one, hold_zero, smaller", [(0.8, -0.7, 0.7), (0.7, -0.8, 0.7)])
def test_target_is_the_held_level_of_each_sign(tmp_path, hold_one, hold_zero, smaller):
    print(f"slicer timing: held at {hold_one} and {hold_zero} V", flush=True)
    timing = (100e-12, 250e-12, 80e-12)
    code, figures, errors = simulate_timing(tmp_path, *waveforms(timing, timing, hold_one=hold_one,
                                                                 hold_zero=hold_zero))
    assert code == 0 and errors == []
    assert figures["settle_90_ps"] == pytest.approx(250, abs=1)
    assert figures["hold_swing_v"] == pytest.approx(smaller, abs=1e-3)


def test_slow_decision_fails(tmp_path):
    print("slicer timing: the small zero reaches only 85% of the held level before the next edge", flush=True)
    timing = (100e-12, 300e-12, 80e-12)
    _, figures, errors = simulate_timing(tmp_path, *waveforms(timing, timing, reach_a=0.85))
    assert not any(name in figures for name in FIGURES)
    assert any("did not reach 90%" in line for line in errors)
    assert figures["searching"] == 0 and figures["smallest"] == 0


def test_decision_that_falls_back_is_timed_from_its_last_crossing(tmp_path):
    print("slicer timing: the small zero reaches 90% at 300 ps, falls to 80% at 600 ps and returns", flush=True)
    timing = (100e-12, 300e-12, 80e-12)
    code, figures, errors = simulate_timing(tmp_path, *waveforms(timing, timing, dip_a=600e-12))
    assert code == 0 and errors == []
    assert figures["settle_90_ps"] == pytest.approx(685, abs=2)


def test_wrong_decision_fails(tmp_path):
    print("slicer timing: the small zero after a long one settles as a one", flush=True)
    timing = (100e-12, 300e-12, 80e-12)
    _, figures, errors = simulate_timing(tmp_path, *waveforms(timing, timing, wrong_a=True))
    assert not any(name in figures for name in FIGURES)
    assert any("did not reach 90%" in line for line in errors)


def test_smaller_level_decided(tmp_path):
    print("slicer timing: 5 mV decided", flush=True)
    timing = (150e-12, 400e-12, 80e-12)
    code, figures, errors = simulate_timing(tmp_path, *waveforms(timing, timing, level=0.005, input_a=-0.0052),
                                            level=5)
    assert code == 0 and errors == []
    assert not any(name in figures for name in FIGURES)
    assert figures["smallest"] == pytest.approx(5.2, abs=0.01)
    assert figures["searching"] == 1


def test_smaller_level_missed_ends_the_search(tmp_path):
    print("slicer timing: 5 mV decided wrongly ends the search with no error", flush=True)
    timing = (150e-12, 400e-12, 80e-12)
    code, figures, errors = simulate_timing(tmp_path, *waveforms(timing, timing, level=0.005, wrong_a=True),
                                            level=5)
    assert code == 0 and errors == []
    assert figures["smallest"] == 0
    assert figures["searching"] == 0


def test_missing_converter_edge_fails(tmp_path):
    print("slicer timing: the converter output never falls", flush=True)
    timing = (100e-12, 300e-12, 80e-12)
    _, figures, errors = simulate_timing(tmp_path, *waveforms(timing, timing, q_falls=False))
    assert not any(name in figures for name in FIGURES)
    assert any("no q_a" in line for line in errors)


def test_missing_clock_fails(tmp_path):
    print("slicer timing: the read clock never toggles", flush=True)
    timing = (100e-12, 300e-12, 80e-12)
    _, figures, errors = simulate_timing(tmp_path, *waveforms(timing, timing), clocked=False)
    assert not any(name in figures for name in FIGURES)
    assert any("no edge_long" in line for line in errors)
    assert figures["searching"] == 0


def test_unheld_long_bit_fails(tmp_path):
    print("slicer timing: the slave holds the long one at only 50 mV", flush=True)
    timing = (100e-12, 300e-12, 80e-12)
    _, figures, errors = simulate_timing(tmp_path, *waveforms(timing, timing, hold_one=0.05))
    assert not any(name in figures for name in FIGURES)
    assert any("not held or tracked" in line for line in errors)


@pytest.mark.parametrize("late_a, late_b", [(20e-12, 0.0), (0.0, 20e-12)])
def test_late_input_fails(tmp_path, late_a, late_b):
    print(f"slicer timing: the pad crosses its threshold {late_a * 1e12:g} and {late_b * 1e12:g} ps late", flush=True)
    timing = (100e-12, 300e-12, 80e-12)
    _, figures, errors = simulate_timing(tmp_path, *waveforms(timing, timing, late_a=late_a, late_b=late_b))
    assert "settle_90_ps" not in figures
    assert any("not 250 ps" in line for line in errors)
    assert figures["searching"] == 0


@pytest.mark.parametrize("input_a, input_b", [(-0.01, 0.02), (-0.02, 0.01)])
def test_small_input_fails(tmp_path, input_a, input_b):
    print(f"slicer timing: {input_a * 1e3:g} and {input_b * 1e3:g} mV instead of -20 and 20 mV", flush=True)
    timing = (100e-12, 300e-12, 80e-12)
    _, figures, errors = simulate_timing(tmp_path, *waveforms(timing, timing, input_a=input_a, input_b=input_b))
    assert "settle_90_ps" not in figures
    assert any("not -20 and 20 mV" in line for line in errors)


def test_input_off_target_within_tolerance_is_timed(tmp_path):
    print("slicer timing: -21.4 mV and a lead of 252.5 ps, inside 1.5 mV and 3 ps", flush=True)
    timing = (100e-12, 300e-12, 80e-12)
    code, figures, errors = simulate_timing(tmp_path, *waveforms(timing, timing, input_a=-0.0214, late_b=-2.5e-12))
    assert code == 0 and errors == []
    assert figures["settle_90_ps"] == pytest.approx(300, abs=1)
    assert figures["smallest"] == pytest.approx(21.4, abs=0.01)


@pytest.mark.parametrize("input_a, input_b", [(-0.0057, 0.0052), (-0.0052, 0.0057)])
def test_smaller_level_off_target_within_tolerance(tmp_path, input_a, input_b):
    print(f"slicer timing: 5 mV placed at {input_a * 1e3:g} and {input_b * 1e3:g} mV, inside 0.75 mV", flush=True)
    timing = (150e-12, 400e-12, 80e-12)
    code, figures, errors = simulate_timing(tmp_path, *waveforms(timing, timing, level=0.005, input_a=input_a,
                                                                 input_b=input_b), level=5, smallest=10.1)
    assert code == 0 and errors == []
    assert figures["smallest"] == pytest.approx(5.7, abs=0.01)
    assert figures["searching"] == 1


@pytest.mark.parametrize("input_a, input_b, late_a, late_b", [
    (-0.0059, 0.005, 0.0, 0.0),
    (-0.005, 0.0059, 0.0, 0.0),
    (-0.005, 0.005, 4e-12, 0.0),
    (-0.005, 0.005, 0.0, -4e-12),
])
def test_smaller_level_beyond_tolerance_ends_the_search(tmp_path, input_a, input_b, late_a, late_b):
    print(f"slicer timing: 5 mV placed at {input_a * 1e3:g} and {input_b * 1e3:g} mV, "
          f"{late_a * 1e12:g} and {late_b * 1e12:g} ps late", flush=True)
    timing = (150e-12, 400e-12, 80e-12)
    code, figures, errors = simulate_timing(tmp_path, *waveforms(timing, timing, level=0.005, input_a=input_a,
                                                                 input_b=input_b, late_a=late_a, late_b=late_b),
                                            level=5, smallest=10.1)
    assert code == 0 and errors == []
    assert figures["smallest"] == pytest.approx(10.1, abs=0.01)
    assert figures["searching"] == 0


def test_smaller_level_without_its_pad_crossing_fails(tmp_path):
    print("slicer timing: the pad never crosses its threshold in the 5 mV run", flush=True)
    timing = (150e-12, 400e-12, 80e-12)
    _, figures, errors = simulate_timing(tmp_path, *waveforms(timing, timing, level=0.005, pad_crosses=False),
                                         level=5, smallest=10.1)
    assert any("no pad_a in the 5 mV run" in line for line in errors)
    assert figures["smallest"] == pytest.approx(10.1, abs=0.01)
    assert figures["searching"] == 0


def ramp_inputs(step=0.4e-3, span=10e-3):
    """Slicer inputs edge by edge, up from -span to +span and back down."""
    count = int(round(2 * span / step))
    up = [-span + step * k for k in range(count + 1)]
    return [-span] * 3 + up + up[-2::-1]


def memory_waveforms(inputs, after_one, after_zero, held=0.8):
    """Inputs held for a bit each and outputs decided against the threshold set by the last decision."""
    pre = [(0, inputs[0])]
    out = [(0, -held)]
    last = 0
    for k, value in enumerate(inputs):
        edge = (k + 1) * PERIOD
        decision = value > (after_one if last else after_zero)
        pre += [(edge - PERIOD + 100e-12, pre[-1][1]), (edge - PERIOD + 120e-12, value)]
        out += [(edge + 100e-12, out[-1][1]), (edge + 140e-12, held if decision else -held)]
        last = decision
    return pre, out


def simulate_memory(folder, pre, out, count, clocked=True):
    stop = (count + 1.5) * PERIOD
    clock = (f"vrck rck 0 pulse(0 {SUPPLY} {PERIOD - 10e-12:.4g} 20p 20p {PERIOD / 2 - 20e-12:.4g} {PERIOD:.4g})\n"
             if clocked else "vrck rck 0 0\n")
    text = ("* memory thresholds on known waveforms\n"
            f"vdd vdd 0 {SUPPLY}\n"
            f"{clock}"
            "vpre_n pre_n 0 1\n"
            f"vpre_p pre_p pre_n pwl({pwl(pre)})\n"
            "voutn outn 0 0.9\n"
            f"voutp outp outn pwl({pwl(out)})\n"
            ".control\nset num_threads=1\n"
            f"set memory_from = 0.5n\nset memory_to = {(count + 0.5) * PERIOD:.4g}\n"
            f"tran 2p {stop * 1e9:g}n\n"
            f"{lift(BENCH.read_text(), MEMORY)}\n"
            ".endc\n.end\n")
    code, figures, errors = run_deck(folder, "memory", text)
    print(f"slicer memory: ngspice exit {code}, figures {figures}, errors {errors}", flush=True)
    return code, figures, errors


@pytest.mark.parametrize("after_one, after_zero", [(3e-3, -2e-3), (-2e-3, 3e-3)])
def test_memory_thresholds(tmp_path, after_one, after_zero):
    print(f"slicer memory: thresholds {after_one * 1e3:g} mV after a one and {after_zero * 1e3:g} mV after a zero",
          flush=True)
    inputs = ramp_inputs()
    code, figures, errors = simulate_memory(tmp_path, *memory_waveforms(inputs, after_one, after_zero), len(inputs))
    assert code == 0 and errors == []
    assert figures["threshold_after_one_mv"] == pytest.approx(after_one * 1e3, abs=0.21)
    assert figures["threshold_after_zero_mv"] == pytest.approx(after_zero * 1e3, abs=0.21)
    assert figures["memory_mv"] == pytest.approx((after_one - after_zero) * 1e3, abs=0.42)


def test_memory_beyond_the_ramp_fails(tmp_path):
    print("slicer memory: both thresholds above the ramp, so every decision is a zero", flush=True)
    inputs = ramp_inputs()
    _, figures, errors = simulate_memory(tmp_path, *memory_waveforms(inputs, 0.02, 0.02), len(inputs))
    assert "memory_mv" not in figures
    assert any("repeats and reverses a one" in line for line in errors)


def test_memory_unheld_decisions_fail(tmp_path):
    print("slicer memory: the slave holds its decisions at only 0.1 V", flush=True)
    inputs = ramp_inputs()
    code, figures, errors = simulate_memory(tmp_path, *memory_waveforms(inputs, 1e-3, -1e-3, held=0.1), len(inputs))
    assert "memory_mv" not in figures
    assert any("held under 0.2 V" in line for line in errors)


def test_memory_without_clock_fails(tmp_path):
    print("slicer memory: the read clock never toggles", flush=True)
    inputs = ramp_inputs()
    _, figures, errors = simulate_memory(tmp_path, *memory_waveforms(inputs, 1e-3, -1e-3), len(inputs),
                                         clocked=False)
    assert "memory_mv" not in figures
    assert any("no clock edge" in line for line in errors)


@pytest.mark.parametrize("markers", [TIMING, FT, MEMORY])
@pytest.mark.parametrize("which", [0, 1])
def test_missing_marker_fails(markers, which):
    check_marker_needed(BENCH, markers, which)


def test_data_width_matches_the_slicer():
    print("slicer bench: the density's width against xmm_data_p", flush=True)
    bench = re.search(r"(?m)^let data_width_um = (\S+)$", BENCH.read_text())
    device = re.search(r"(?m)^xmm_data_p .* w=(\S+)u ", SLICER.read_text())
    assert bench and device
    assert float(bench[1]) == float(device[1])


def kit_lines():
    root = os.environ.get("PDK_ROOT")
    if not root:
        pytest.fail("PDK_ROOT is not set")
    tech = Path(root) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    if not (tech / "models" / "cornerMOSlv.lib").exists():
        pytest.fail(f"no SG13G2 models under {tech}")
    osdi = "\n".join(f"osdi {tech / 'osdi' / name}" for name in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi"))
    return f".lib {tech / 'models' / 'cornerMOSlv.lib'} mos_tt\n", osdi


def simulate_ft(folder, device_name):
    models, osdi = kit_lines()
    (folder / ".spiceinit").write_text(f"set ng_nomodcheck\n{osdi}\n")
    text = ("* fT sweep on one device, with an ac reference\n"
            f"{models}"
            "vft_drain ft_drain 0 0.6\n"
            "vft_gate ft_gate 0 dc 0.6 ac 1\n"
            f"{device_name} ft_drain ft_gate 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u\n"
            ".control\nset num_threads=1\n"
            "setplot const\n"
            "let best = 0\n"
            "let k = 0\n"
            "while k < 45\n"
            "  let gate = 0.42 + k*0.02\n"
            "  alter vft_gate dc = $&gate\n"
            "  ac lin 1 100meg 100meg\n"
            "  let point = 100e6*abs(real(i(vft_drain)))/abs(imag(i(vft_gate)))\n"
            "  set point = \"$&point\"\n"
            "  destroy all\n"
            "  setplot const\n"
            "  if $point > best\n"
            "    let best = $point\n"
            "  end\n"
            "  let k = k + 1\n"
            "end\n"
            "let reference_ghz = best/1e9\n"
            "echo \"reference_ghz = $&reference_ghz\"\n"
            "alter vft_gate dc = 0.6\n"
            f"{lift(BENCH.read_text(), FT)}\n"
            "echo \"ft_peak_ghz = $&ft_peak_ghz\"\n"
            "echo \"peak_gate = $&peak_gate\"\n"
            "echo \"peak_density = $&peak_density\"\n"
            ".endc\n.end\n")
    code, figures, errors = run_deck(folder, "ft", text)
    print(f"slicer fT: ngspice exit {code}, figures {figures}, errors {errors}", flush=True)
    return code, figures, errors


def test_ft_peak_matches_an_ac_sweep(tmp_path):
    print("slicer fT: unity-gain frequency sweep against an ac sweep of the same device at tt", flush=True)
    code, figures, errors = simulate_ft(tmp_path, "xmft")
    assert code == 0 and errors == []
    assert figures["ft_peak_ghz"] == pytest.approx(figures["reference_ghz"], rel=0.01)
    assert 0.9 < figures["peak_gate"] < 1.3
    assert 0.2 < figures["peak_density"] < 0.5


def test_ft_sweep_without_its_device_fails(tmp_path):
    print("slicer fT: the sweep device renamed", flush=True)
    _, figures, errors = simulate_ft(tmp_path, "xmother")
    assert errors
    assert "ft_peak_ghz" not in figures or figures.get("peak_density") == -1e3
