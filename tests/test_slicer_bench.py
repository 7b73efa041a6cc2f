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

SUPPLY = 1.2
THRESHOLD = 0.84
DELAY = 50e-12
PERIOD = 1e-9
EDGE_A = 3e-9
EDGE_B = 5e-9
STOP = 5.8e-9
FIGURES = ("settle_90_ps", "clk_to_q_20mv_ps", "cml2cmos_delay_ps", "latch_swing_v", "transparent_swing_v")


def pwl(points):
    return " ".join(f"{time * 1e12:.3f}p {volts:.5f}" for time, volts in points)


def decision(edge, start, zero, ninety, settled):
    """Differential slave output from start at the edge, through zero and 90% to settled."""
    return [(edge, start), (edge + zero, 0.0), (edge + ninety, 0.9 * settled), (edge + ninety + 40e-12, settled)]


def waveforms(timing_a, timing_b, settled_a=-0.6, settled_b=0.62, hold_one=0.8, hold_zero=-0.7,
              input_a=-0.02, input_b=0.02, pad_late=0.0, q_falls=True):
    """Known node waveforms around the two decisions. timing is (zero, ninety, converter) in seconds."""
    zero_a, ninety_a, converter_a = timing_a
    zero_b, ninety_b, converter_b = timing_b
    cross_a = EDGE_A - 250e-12 - DELAY + pad_late
    cross_b = EDGE_B - 250e-12 - DELAY + pad_late
    pad = [(0, SUPPLY), (cross_a - 10e-12, THRESHOLD + 0.01), (cross_a + 10e-12, THRESHOLD - 0.01),
           (3.5e-9, THRESHOLD - 0.01), (3.6e-9, 0.48), (cross_b - 10e-12, THRESHOLD - 0.01),
           (cross_b + 10e-12, THRESHOLD + 0.01), (STOP, THRESHOLD + 0.01)]
    pre = [(0, 0.4), (cross_a, 0.4), (cross_a + 100e-12, input_a), (3.5e-9, input_a), (3.6e-9, -0.4),
           (cross_b, -0.4), (cross_b + 100e-12, input_b), (STOP, input_b)]
    out = [(0, hold_one), *decision(EDGE_A, hold_one, zero_a, ninety_a, settled_a), (3.5e-9, settled_a),
           (3.6e-9, hold_zero), *decision(EDGE_B, hold_zero, zero_b, ninety_b, settled_b), (STOP, settled_b)]
    fall = EDGE_A + zero_a + converter_a
    rise = EDGE_B + zero_b + converter_b
    q = [(0, SUPPLY), (fall - 10e-12, SUPPLY), (fall + 10e-12, 0.0), (rise - 10e-12, 0.0), (rise + 10e-12, SUPPLY),
         (STOP, SUPPLY)]
    if not q_falls:
        q = [(0, SUPPLY), (STOP, SUPPLY)]
    return pad, pre, out, q


def simulate_timing(folder, pad, pre, out, q):
    half_period = PERIOD / 2
    text = ("* decision timing on known waveforms\n"
            f"vdd vdd 0 {SUPPLY}\n"
            f"vrck rck 0 pulse(0 {SUPPLY} {PERIOD - 10e-12:.4g} 20p 20p {half_period - 20e-12:.4g} {PERIOD:.4g})\n"
            f"vthreshold threshold 0 {THRESHOLD}\n"
            f"vpad pad 0 pwl({pwl(pad)})\n"
            "vpre_n pre_n 0 1\n"
            f"vpre_p pre_p pre_n pwl({pwl(pre)})\n"
            "voutn outn 0 0.9\n"
            f"voutp outp outn pwl({pwl(out)})\n"
            f"vq q 0 pwl({pwl(q)})\n"
            ".control\nset num_threads=1\n"
            f"set delay_a = {DELAY:.4g}\nset delay_b = {DELAY:.4g}\n"
            f"tran 1p {STOP * 1e9:g}n\n"
            f"{lift(BENCH.read_text(), TIMING)}\n"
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
    assert figures["latch_swing_v"] == pytest.approx(0.7, abs=1e-3)
    assert figures["transparent_swing_v"] == pytest.approx(0.6, abs=1e-3)


def test_wrong_decision_fails(tmp_path):
    print("slicer timing: the small zero after a long one settles as a one", flush=True)
    timing = (100e-12, 300e-12, 80e-12)
    _, figures, errors = simulate_timing(tmp_path, *waveforms(timing, timing, settled_a=0.6))
    assert not any(name in figures for name in FIGURES)
    assert any("wrong or unsettled" in line for line in errors)


def test_missing_converter_edge_fails(tmp_path):
    print("slicer timing: the converter output never falls", flush=True)
    timing = (100e-12, 300e-12, 80e-12)
    _, figures, errors = simulate_timing(tmp_path, *waveforms(timing, timing, q_falls=False))
    assert not any(name in figures for name in FIGURES)
    assert any("no q_a" in line for line in errors)


def test_late_input_fails(tmp_path):
    print("slicer timing: the pad crosses its threshold 20 ps late", flush=True)
    timing = (100e-12, 300e-12, 80e-12)
    _, figures, errors = simulate_timing(tmp_path, *waveforms(timing, timing, pad_late=20e-12))
    assert "settle_90_ps" not in figures
    assert any("not 250 ps" in line for line in errors)


def test_small_input_fails(tmp_path):
    print("slicer timing: 10 mV instead of 20 mV before the first edge", flush=True)
    timing = (100e-12, 300e-12, 80e-12)
    _, figures, errors = simulate_timing(tmp_path, *waveforms(timing, timing, input_a=-0.01))
    assert "settle_90_ps" not in figures
    assert any("not -20 and 20 mV" in line for line in errors)


@pytest.mark.parametrize("markers", [TIMING, FT])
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
