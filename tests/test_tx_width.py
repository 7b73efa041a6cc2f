"""Tx bench isolated bit width"""

from pathlib import Path

import pytest

from benchtext import lift, run_deck

BENCH = Path(__file__).resolve().parent.parent / "benches" / "tx.sp"
BEGIN = "* isolated bit width, begin"
END = "* isolated bit width, end"

HIGH = 1.2
LOW = 0.48
EDGE = 20e-12
STOP = 42e-9

# midpoint crossings where the bench's pattern puts them
ZERO_AT = 22.4e-9
RUN_AT = 28.4e-9
ONE_AT = 34.4e-9


def waveform(zero_width, one_width, zero_bottom=LOW):
    """PWL points of the pad: ones, isolated zero, ones, zeros, isolated one, zeros."""
    edges = [(ZERO_AT, HIGH, zero_bottom), (ZERO_AT + zero_width, zero_bottom, HIGH),
             (RUN_AT, HIGH, LOW), (ONE_AT, LOW, HIGH), (ONE_AT + one_width, HIGH, LOW)]
    points = [(0.0, HIGH)]
    for centre, before, after in edges:
        points += [(centre - EDGE / 2, before), (centre + EDGE / 2, after)]
    points.append((STOP, LOW))
    return " ".join(f"{time * 1e12:.3f}p {volts:.4f}" for time, volts in points)


def run_block(folder, name, sources, setup, markers, prefix):
    """(exit code, figures starting with prefix, error lines) of one bench block on known sources."""
    text = (f"* {name} measurement on a known pad waveform\n{sources}\n"
            f".tran 1p {STOP * 1e9:g}n\n"
            f".control\nset num_threads=1\nrun\n{setup}"
            f"{lift(BENCH.read_text(), markers)}\n"
            ".endc\n.end\n")
    code, figures, errors = run_deck(folder, name, text, timeout=120)
    figures = {key: value for key, value in figures.items() if key.startswith(prefix)}
    print(f"tx {name}: ngspice exit {code}, figures {figures}, {len(errors)} error lines", flush=True)
    return code, figures, errors


def simulate(folder, points):
    sources = f"vpad source 0 pwl({points})\nrpad source dq_width 1\ncpad dq_width 0 200f"
    return run_block(folder, "width", sources, "", (BEGIN, END), "pad_")


@pytest.mark.parametrize("zero_width, one_width", [(528e-12, 472e-12), (470e-12, 530e-12)])
def test_widths_of_known_bits(tmp_path, zero_width, one_width):
    print(f"tx width: isolated zero {zero_width * 1e12:.0f} ps, isolated one {one_width * 1e12:.0f} ps", flush=True)
    code, figures, errors = simulate(tmp_path, waveform(zero_width, one_width))
    assert code == 0 and errors == []
    assert figures["pad_zero_width_ps"] == pytest.approx(zero_width * 1e12, abs=2)
    assert figures["pad_one_width_ps"] == pytest.approx(one_width * 1e12, abs=2)
    assert figures["pad_high_v"] == pytest.approx(HIGH, abs=1e-3)
    assert figures["pad_low_v"] == pytest.approx(LOW, abs=1e-3)


def test_shallow_zero_gives_no_width(tmp_path):
    bottom = HIGH - 0.3 * (HIGH - LOW)
    print(f"tx width: isolated zero stops at {bottom:.3f} V, above the midpoint", flush=True)
    _, figures, errors = simulate(tmp_path, waveform(528e-12, 472e-12, zero_bottom=bottom))
    assert "pad_zero_width_ps" not in figures
    assert any("isolated zero" in line for line in errors)
    assert figures["pad_one_width_ps"] == pytest.approx(472, abs=2)


@pytest.mark.parametrize("marker", [BEGIN, END])
def test_missing_marker_fails(marker):
    print(f"tx width: bench without '{marker}'", flush=True)
    text = BENCH.read_text()
    assert text.count(marker) == 1
    with pytest.raises(ValueError):
        lift(text.replace(marker, "* isolated bit width"), (BEGIN, END))


# pad edges

EDGES = ("* pad edges, begin", "* pad edges, end")
FALL_AT = 14e-9
RISE_AT = 20e-9


def edge_waveform(fall_ramp, rise_ramp, fall_low=LOW, rise_at=RISE_AT):
    """PWL points of the pad: a long one, a linear fall to fall_low, a long zero, a linear rise."""
    points = [(0.0, HIGH), (FALL_AT, HIGH), (FALL_AT + fall_ramp, fall_low), (rise_at, fall_low),
              (rise_at + rise_ramp, HIGH), (STOP, HIGH)]
    return " ".join(f"{time * 1e12:.3f}p {volts:.4f}" for time, volts in points)


def simulate_edges(folder, points):
    sources = f"vpad dq 0 pwl({points})\nvboard board_vddq 0 {HIGH}"
    return run_block(folder, "edges", sources, "let vq = v(board_vddq)[0]\nlet th = 0.7 * vq\n", EDGES, "edge_")


@pytest.mark.parametrize("fall_ramp, rise_ramp", [(300e-12, 330e-12), (330e-12, 300e-12)])
def test_edges_of_known_ramps(tmp_path, fall_ramp, rise_ramp):
    print(f"tx edges: ramps of {fall_ramp * 1e12:.0f} and {rise_ramp * 1e12:.0f} ps", flush=True)
    code, figures, errors = simulate_edges(tmp_path, edge_waveform(fall_ramp, rise_ramp))
    assert errors == []
    assert figures["edge_fall_ps"] == pytest.approx(0.8 * fall_ramp * 1e12, abs=2)
    assert figures["edge_rise_ps"] == pytest.approx(0.8 * rise_ramp * 1e12, abs=2)


def test_a_fall_still_moving_gives_no_edge(tmp_path):
    print("tx edges: a fall of 1.2 ns, read 580 ps after it starts", flush=True)
    _, figures, errors = simulate_edges(tmp_path, edge_waveform(1.2e-9, 300e-12))
    assert errors and "edge_fall_ps" not in figures and "edge_rise_ps" not in figures


def test_a_rise_from_an_unsettled_low_gives_no_edge(tmp_path):
    print("tx edges: a rise that starts on the fall's slow tail", flush=True)
    points = [(0.0, HIGH), (FALL_AT, HIGH), (FALL_AT + 200e-12, 0.8), (FALL_AT + 900e-12, 0.52),
              (FALL_AT + 1.2e-9, HIGH), (STOP, HIGH)]
    _, figures, errors = simulate_edges(tmp_path, " ".join(f"{time * 1e12:.3f}p {volts:.4f}" for time, volts in points))
    assert errors and "edge_rise_ps" not in figures


def test_edges_fail_without_the_pad(tmp_path):
    print("tx edges: the pad never falls", flush=True)
    _, figures, errors = simulate_edges(tmp_path, f"0 {HIGH} {STOP * 1e12:.0f}p {HIGH}")
    assert errors and not figures
