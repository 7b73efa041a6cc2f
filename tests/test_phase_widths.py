"""Even and odd bit widths"""

import numpy as np
import pytest

from model.measure import phase_widths

UI = 500e-12
HIGH, LOW = 1.2, 0.48


def stream(bits, even_s, odd_s, start_s=1.3e-9, edge_s=60e-12):
    """PWL of bits whose even-indexed bits last even_s and odd-indexed ones odd_s, bit 0 from start_s."""
    starts = start_s + np.concatenate(([0.0], np.cumsum([even_s if b % 2 == 0 else odd_s for b in range(len(bits))])))
    levels = [HIGH if bit else LOW for bit in bits]
    times, values = [0.0], [levels[0]]
    for b in range(1, len(bits)):
        if bits[b] != bits[b - 1]:
            times += [starts[b] - edge_s / 2, starts[b] + edge_s / 2]
            values += [levels[b - 1], levels[b]]
    times.append(starts[-1] + UI)
    values.append(levels[-1])
    return np.array(times), np.array(values)


def random_bits(count, seed=3):
    return list(np.random.default_rng(seed).integers(0, 2, count))


@pytest.mark.parametrize("even_ps, odd_ps", [(540, 460), (460, 540), (509, 491)])
def test_widths_of_a_known_stream(even_ps, odd_ps):
    bits = random_bits(120)
    t, v = stream(bits, even_ps * 1e-12, odd_ps * 1e-12)
    even, odd, level = phase_widths(t, v, bits, UI, 6e-9, 50e-9)
    print(f"phase widths: set {even_ps}, {odd_ps} ps, found {even * 1e12:.2f}, {odd * 1e12:.2f} ps", flush=True)
    assert even * 1e12 == pytest.approx(even_ps, abs=1)
    assert odd * 1e12 == pytest.approx(odd_ps, abs=1)
    assert level == pytest.approx((HIGH + LOW) / 2, abs=1e-3)


def test_parity_follows_the_sent_index():
    # Dropping the first sent bit swaps which bits are even, so the widths swap.
    bits = random_bits(120)
    t, v = stream(bits, 530e-12, 470e-12)
    even, odd, _ = phase_widths(t, v, bits[1:], UI, 6e-9, 50e-9)
    print(f"phase widths: one bit dropped, found {even * 1e12:.2f}, {odd * 1e12:.2f} ps", flush=True)
    assert even * 1e12 == pytest.approx(470, abs=1)
    assert odd * 1e12 == pytest.approx(530, abs=1)


def test_a_wrong_bit_fails():
    bits = random_bits(120)
    t, v = stream(bits, 520e-12, 480e-12)
    garbled = list(bits)
    garbled[40] = 1 - garbled[40]
    print("phase widths: one sent bit flipped", flush=True)
    with pytest.raises(ValueError):
        phase_widths(t, v, garbled, UI, 6e-9, 50e-9)


def test_a_glitch_fails():
    bits = random_bits(120)
    t, v = stream(bits, 500e-12, 500e-12)
    steady = next(b for b in range(40, 100) if bits[b] == bits[b - 1] == bits[b + 1] == 1)
    centre = 1.3e-9 + steady * UI + UI / 2 + 150e-12
    glitch = np.array([centre - 20e-12, centre, centre + 20e-12])
    order = np.argsort(np.concatenate((t, glitch)))
    t = np.concatenate((t, glitch))[order]
    v = np.concatenate((v, [HIGH, LOW - 0.1, HIGH]))[order]
    print(f"phase widths: glitch late in bit {steady}", flush=True)
    with pytest.raises(ValueError, match="boundary|transitions"):
        phase_widths(t, v, bits, UI, 6e-9, 50e-9)


@pytest.mark.parametrize("case", ["flat", "outside", "short", "nan"])
def test_missing_input_fails(case):
    bits = random_bits(120)
    t, v = stream(bits, 500e-12, 500e-12)
    start, end = 6e-9, 50e-9
    if case == "flat":
        v = np.full_like(v, HIGH)
    elif case == "outside":
        end = t[-1] + 1e-9
    elif case == "short":
        end = start + 5e-9
    else:
        v[5] = np.nan
    print(f"phase widths: {case} input", flush=True)
    with pytest.raises(ValueError):
        phase_widths(t, v, bits, UI, start, end)


def test_write_run_widths_at_both_nodes():
    from lane import prbs
    from lane.run import write_widths
    bits = prbs.prbs7(152)
    first_change = 14e-9
    t_ser, v_ser = stream(bits, 471e-12, 529e-12, start_s=first_change + 1.6e-9)
    t_pad, v_pad = stream(bits, 529e-12, 471e-12, start_s=first_change + 2.1e-9)
    time = np.union1d(t_ser, t_pad)
    wave = {"time": time, "ser_out": np.interp(time, t_ser, v_ser), "dq": np.interp(time, t_pad, v_pad)}
    widths = write_widths(wave, bits, first_change)
    assert widths["ser_even_width_ps"] == pytest.approx(471, abs=1)
    assert widths["ser_odd_width_ps"] == pytest.approx(529, abs=1)
    assert widths["pad_even_width_ps"] == pytest.approx(529, abs=1)
    assert widths["pad_odd_width_ps"] == pytest.approx(471, abs=1)
