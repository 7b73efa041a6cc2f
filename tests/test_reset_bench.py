"""Reset bench measures on known edges"""

from pathlib import Path

import pytest

from benchtext import check_marker_needed, lift, run_deck

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "reset.sp"
MEASURES = ("* reset measures, begin", "* reset measures, end")

SUPPLY = 1.2
PINS = 18
EDGE = 20e-12
RELEASES = (3.2e-9, 14.2e-9, 25.2e-9)
ASSERTS = (9.2e-9, 20.2e-9)
ARRIVAL = 450e-12
FIRST_CK4 = 8e-9


def pwl(name, node, steps, initial):
    """A PWL source that steps to each (instant, level), the instant being its half-supply crossing."""
    points = [f"0 {initial * SUPPLY:g}"]
    level = initial
    for instant, target in sorted(steps):
        points += [f"{instant - EDGE / 2:.6g} {level * SUPPLY:g}", f"{instant + EDGE / 2:.6g} {target * SUPPLY:g}"]
        level = target
    return f"v{name} {node} 0 pwl({' '.join(points)})"


def falling_clock(name, node, first_fall):
    """1 GHz clock that crosses half supply falling at first_fall + k ns."""
    return f"v{name} {node} 0 pulse({SUPPLY} 0 {first_fall - EDGE / 2:.6g} {EDGE:g} {EDGE:g} 480p 1n)"


def sources(late_ck4=None, missing_ck4=None):
    """div_rst, the retimer's ck1 and every pin's ck1, reset line and ck4, with known edges.

    Pin k's ck1 falls at 0.51 ns + 2k ps and its line changes 450 ps + k ps after each change of
    div_rst, so its setup is 860 + k ps and its hold 140 - k ps. Its ck4 rises 8 ns + k ps after
    each release, or 1 ns later at late_ck4 = (pin, release), and never at missing_ck4.
    """
    changes = [(time, 0) for time in RELEASES] + [(time, 1) for time in ASSERTS]
    lines = [pwl("div_rst", "div_rst", changes, 1),
             ".subckt edges", falling_clock("ck1", "ck1", 0.49e-9), ".ends edges", "xretimer edges"]
    for pin in range(PINS):
        lines.append(falling_clock(f"ck1_{pin}", f"ck1_{pin}", 0.51e-9 + pin * 2e-12))
        lines.append(pwl(f"line_{pin}", f"line_{pin}", [(time + ARRIVAL + pin * 1e-12, level) for time, level in changes], 1))
        rises = []
        for index, release in enumerate(RELEASES):
            if missing_ck4 == (pin, index):
                continue
            rise = release + FIRST_CK4 + pin * 1e-12 + (1e-9 if late_ck4 == (pin, index) else 0)
            rises += [(rise, 1), (release + 9.5e-9 + pin * 1e-12, 0)]
        lines.append(pwl(f"ck4_{pin}", f"ck4_{pin}", rises, 0))
    return lines


def simulate(folder, lines):
    text = "\n".join(["* reset measures on known edges", *lines, f".csparam vddc={SUPPLY}", f".csparam pins={PINS}",
                      f".csparam phases={len(RELEASES)}", ".control", "set num_threads=1", "tran 2p 36n 0 10p",
                      "let vhalf = vddc / 2", lift(BENCH.read_text(), MEASURES), ".endc", ".end"])
    code, figures, errors = run_deck(folder, "reset", text)
    print(f"reset: ngspice exit {code}, figures {figures}, errors {errors}", flush=True)
    return code, figures, errors


def test_figures_of_known_edges(tmp_path):
    print("reset: every pin's ck4 8 ns after each release, pin 5 one period late at the second", flush=True)
    code, figures, errors = simulate(tmp_path, sources(late_ck4=(5, 1)))
    assert code == 0 and errors == []
    assert figures["reset_pin_spread_ps"] == pytest.approx(1005, abs=0.5)
    assert figures["reset_setup_ps"] == pytest.approx(860, abs=0.5)
    assert figures["reset_hold_ps"] == pytest.approx(140 - (PINS - 1), abs=0.5)
    assert figures["reset_latency_ns"] == pytest.approx(8, abs=1e-3)


def test_aligned_pins_spread_by_their_skew(tmp_path):
    print("reset: no pin late", flush=True)
    _, figures, errors = simulate(tmp_path, sources())
    assert errors == []
    assert figures["reset_pin_spread_ps"] == pytest.approx(PINS - 1, abs=0.5)


def test_missing_ck4_gives_no_figures(tmp_path):
    print("reset: pin 3's ck4 never rises after the third release", flush=True)
    _, figures, errors = simulate(tmp_path, sources(missing_ck4=(3, 2)))
    assert not any(name.startswith("reset_") for name in figures)
    assert any("ck4 of pin 3" in line for line in errors)


@pytest.mark.parametrize("which", [0, 1])
def test_marker_needed(which):
    check_marker_needed(BENCH, MEASURES, which)
