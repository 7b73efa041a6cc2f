"""Preamp bench measures on known responses"""

import re
from pathlib import Path

import pytest

from benchtext import check_marker_needed, lift, run_deck

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "preamp.sp"
NOMINAL = ("* nominal point, begin", "* nominal point, end")
RANGE = ("* input range, begin", "* input range, end")
DELAY = ("* pad to slicer input delay, begin", "* pad to slicer input delay, end")
REPORT = ("* report, begin", "* report, end")
FIGURES = ("gain", "bw_ghz", "gain_at_043", "gain_min_over_range", "bw_min_over_range_ghz", "pad_to_latch_ps",
           "supply_ua", "supply_max_over_range_ua")
THRESHOLD = 0.84
CAPACITANCE = 100e-15


def sweep_deck(gain, corner_hz, supply, pad_to_latch_ps=50):
    """Gain, pole and supply current as expressions of the threshold x, with the delay block stubbed."""
    bench = BENCH.read_text()
    resistance = f"1/(2*pi*({corner_hz})*{CAPACITANCE:g})"
    supply_line = f"bsupply vdd_pre 0 i=({supply})\n" if supply else ""
    return ("* preamp bench range sweep on a known response\n"
            f"vpad pad 0 dc {THRESHOLD} ac 1\n"
            f"vthreshold threshold 0 {THRESHOLD}\n"
            f"bgain mid 0 v=({gain.replace('x', 'v(threshold)')})*(v(pad)-v(threshold))\n"
            f"bpole mid pre_p i=v(mid,pre_p)/({resistance.replace('x', 'v(threshold)')})\n"
            f"cpole pre_p 0 {CAPACITANCE:g}\n"
            "rpre_n pre_n 0 1k\n"
            "vsupply_pre vdd_pre 0 1.2\n"
            f"{supply_line.replace('x', 'v(threshold)')}"
            ".control\nset num_threads=1\n"
            f"set nominal = {THRESHOLD}\n"
            f"{lift(bench, NOMINAL)}\n{lift(bench, RANGE)}\n"
            f"set pad_to_latch_ps = {pad_to_latch_ps}\n"
            f"{lift(bench, REPORT)}\n"
            ".endc\n.end\n")


def delay_deck(rise_ps, fall_ps, inverted=False, falls=True):
    """The pad crosses its threshold at 1.025 and 2.025 ns, and the output crosses after the given delays."""
    bench = BENCH.read_text()
    rise = 1.025e-9 + rise_ps * 1e-12
    fall = 2.025e-9 + fall_ps * 1e-12
    low, high = (0.2, -0.2) if inverted else (-0.2, 0.2)
    points = [(0, low), (rise - 10e-12, low), (rise + 10e-12, high), (fall - 10e-12, high), (fall + 10e-12, low),
              (3e-9, low)]
    if not falls:
        points = points[:3] + [(3e-9, high)]
    output = " ".join(f"{time * 1e12:.3f}p {volts:g}" for time, volts in points)
    stubs = "".join(f"set {name} = {value}\n" for name, value in (
        ("gain", 2.5), ("bw_ghz", 3), ("gain_at_043", 2.2), ("gain_min", 2.1), ("bw_min", 2.6), ("supply_ua", 200),
        ("supply_max", 400)))
    return ("* preamp bench delay on known crossings\n"
            f"vpad pad 0 dc {THRESHOLD} pwl(0 {THRESHOLD - 0.1} 1n {THRESHOLD - 0.1} 1.05n {THRESHOLD + 0.1} "
            f"2n {THRESHOLD + 0.1} 2.05n {THRESHOLD - 0.1})\n"
            f"vthreshold threshold 0 {THRESHOLD}\n"
            "vpre_n pre_n 0 0.9\n"
            f"vpre_p pre_p pre_n pwl({output})\n"
            ".control\nset num_threads=1\n"
            f"set nominal = {THRESHOLD}\n{stubs}"
            f"{lift(bench, DELAY)}\n{lift(bench, REPORT)}\n"
            ".endc\n.end\n")


def test_nominal_figures(tmp_path):
    print("preamp bench: gain 3, a 2.5 GHz pole and 300 uA at every threshold", flush=True)
    code, figures, errors = run_deck(tmp_path, "flat", sweep_deck("3", "2.5e9", "300u"))
    assert code == 0 and errors == []
    assert figures["gain"] == pytest.approx(3, rel=0.005)
    assert figures["bw_ghz"] == pytest.approx(2.5, rel=0.02)
    assert figures["supply_ua"] == pytest.approx(300, rel=0.001)
    assert figures["gain_at_043"] == pytest.approx(3, rel=0.005)
    assert figures["pad_to_latch_ps"] == pytest.approx(50)


@pytest.mark.parametrize("rising", [True, False])
def test_worst_over_the_range(tmp_path, rising):
    print(f"preamp bench: gain, pole and current {'rising' if rising else 'falling'} with the threshold", flush=True)
    if rising:
        deck = sweep_deck("2+2*(x-0.4)", "2e9+1e9*(x-0.4)", "300u-100u*(x-0.4)")
        worst_gain, worst_bw, worst_supply, gain_043 = 2.0, 2.0, 300, 2.06
        nominal_supply = 300 - 100 * (THRESHOLD - 0.4)
    else:
        deck = sweep_deck("4-2*(x-0.4)", "3e9-1e9*(x-0.4)", "200u+100u*(x-0.4)")
        worst_gain, worst_bw, worst_supply, gain_043 = 2.28, 2.14, 286, 3.94
        nominal_supply = 200 + 100 * (THRESHOLD - 0.4)
    code, figures, errors = run_deck(tmp_path, "range", deck)
    assert code == 0 and errors == []
    assert figures["gain_min_over_range"] == pytest.approx(worst_gain, rel=0.005)
    assert figures["bw_min_over_range_ghz"] == pytest.approx(worst_bw, rel=0.02)
    assert figures["supply_max_over_range_ua"] == pytest.approx(worst_supply, rel=0.001)
    assert figures["gain_at_043"] == pytest.approx(gain_043, rel=0.005)
    assert figures["supply_ua"] == pytest.approx(nominal_supply, rel=0.001)


def test_unpowered_preamp_fails(tmp_path):
    print("preamp bench: nothing draws from the preamp's supply source", flush=True)
    _, figures, errors = run_deck(tmp_path, "unpowered", sweep_deck("3", "2.5e9", ""))
    assert "supply_ua" not in figures and "supply_max_over_range_ua" not in figures
    assert any("no supply_ua" in line for line in errors)


def test_corner_beyond_the_sweep_fails(tmp_path):
    print("preamp bench: a 100 GHz pole never falls 3 dB within the ac sweep", flush=True)
    _, figures, errors = run_deck(tmp_path, "wide", sweep_deck("3", "100e9", "300u"))
    assert "bw_ghz" not in figures and "bw_min_over_range_ghz" not in figures
    assert any("never fell 3 dB" in line for line in errors)


@pytest.mark.parametrize("rise_ps, fall_ps", [(40, 60), (60, 40)])
def test_delay_takes_the_later_edge(tmp_path, rise_ps, fall_ps):
    print(f"preamp bench: output {rise_ps} ps after the rising pad and {fall_ps} ps after the falling pad", flush=True)
    code, figures, errors = run_deck(tmp_path, "delay", delay_deck(rise_ps, fall_ps))
    assert code == 0 and errors == []
    assert figures["pad_to_latch_ps"] == pytest.approx(60, abs=1)
    assert figures["supply_ua"] == pytest.approx(200)


def test_inverted_output_fails(tmp_path):
    print("preamp bench: the output falls when the pad rises", flush=True)
    _, figures, errors = run_deck(tmp_path, "inverted", delay_deck(50, 50, inverted=True))
    assert "pad_to_latch_ps" not in figures
    assert any("no pad_to_latch_ps" in line for line in errors)


def test_missing_output_edge_fails(tmp_path):
    print("preamp bench: the output never falls", flush=True)
    _, figures, errors = run_deck(tmp_path, "stuck", delay_deck(50, 50, falls=False))
    assert "pad_to_latch_ps" not in figures
    assert any("crossing missing" in line for line in errors)


@pytest.mark.parametrize("markers", [NOMINAL, RANGE, DELAY, REPORT])
@pytest.mark.parametrize("which", [0, 1])
def test_missing_marker_fails(markers, which):
    check_marker_needed(BENCH, markers, which)


def test_preamp_on_its_own_supply():
    print("preamp bench: the preamp under test alone on vsupply_pre", flush=True)
    text = BENCH.read_text()
    assert re.search(r"(?m)^vsupply_pre vdd_pre 0 \{vdd\}$", text)
    users = re.findall(r"(?m)^\w+ .*\bvdd_pre\b.*$", text)
    assert len(users) == 2 and any(line.startswith("xpre ") and line.endswith(" vdd_pre 0 preamp") for line in users)
