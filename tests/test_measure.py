"""Waveform measurement tests."""

import numpy as np
import pytest

from model.measure import align_and_compare, energy_per_bit, eye_at_level, eye_opening, read_waveforms, sample_bits

UI = 500e-12


def nrz(bits, levels, edge_s=60e-12, jitter_s=None, start_s=0.0):
    """Piecewise-linear NRZ with bit k at levels[k], edges centred on start_s + k * UI plus jitter."""
    times = [start_s - UI]
    values = [levels[0]]
    transitions = 0
    for k in range(1, len(bits)):
        if levels[k] == levels[k - 1]:
            continue
        shift = 0.0 if jitter_s is None else jitter_s[transitions]
        centre = start_s + k * UI + shift
        times += [centre - edge_s / 2, centre + edge_s / 2]
        values += [levels[k - 1], levels[k]]
        transitions += 1
    times.append(start_s + (len(bits) + 1) * UI)
    values.append(levels[-1])
    return np.array(times), np.array(values)


def random_bits(count, seed=1):
    return np.random.default_rng(seed).integers(0, 2, count)


# read_waveforms

def write(path, text):
    path.write_text(text)
    return path


def test_read_waveforms_pairs(tmp_path):
    path = write(tmp_path / "w.txt", " 0.0 1.2 0.0 -0.5\n 1e-12 1.1 1e-12 -0.4\n 2e-12 1.0 2e-12 -0.3\n")
    waves = read_waveforms(path, ["vdd", "out"])
    assert np.allclose(waves["time"], [0, 1e-12, 2e-12])
    assert np.allclose(waves["vdd"], [1.2, 1.1, 1.0])
    assert np.allclose(waves["out"], [-0.5, -0.4, -0.3])


@pytest.mark.parametrize("text", [
    "0 1 0 2\n1 1 1\n",              # short row
    "0 1 0 2\n1 1 1 2 3\n",          # long row
    "0 1 0 2\n1 x 1 2\n",            # non-numeric
    "0 1 0 2\n1 nan 1 2\n",          # not finite
    "0 1 0 2\n1 1 1.5 2\n",          # time columns differ
    "0 1 0 2\n1 1 1 2\n0 1 0 2\n",   # second run appended
    "0 1 0 2\n",                     # one row
    "",                              # empty
])
def test_read_waveforms_garbled(tmp_path, text):
    with pytest.raises(ValueError):
        read_waveforms(write(tmp_path / "w.txt", text), ["a", "b"])


def test_read_waveforms_missing_file_and_bad_names(tmp_path):
    with pytest.raises(OSError):
        read_waveforms(tmp_path / "none.txt", ["a"])
    path = write(tmp_path / "w.txt", "0 1 0 2\n1 1 1 2\n")
    for names in (["a", "a"], [], ["time", "b"]):
        with pytest.raises(ValueError):
            read_waveforms(path, names)


# sample_bits

def test_sample_bits_interpolates():
    t = np.array([0.0, 1.0])
    assert list(sample_bits(t, np.array([0.0, 1.0]), [0.4, 0.2, 0.9], 0.3)) == [1, 0, 1]
    assert list(sample_bits(t, np.array([1.0, 0.0]), [0.4, 0.2, 0.9], 0.3)) == [1, 1, 0]


def test_sample_bits_outside_raises():
    t = np.array([0.0, 1.0])
    with pytest.raises(ValueError):
        sample_bits(t, t, [0.5, 1.1], 0.5)
    with pytest.raises(ValueError):
        sample_bits(t, t, [-0.1], 0.5)
    with pytest.raises(ValueError):
        sample_bits(t, np.array([0.0, np.nan]), [0.5], 0.5)


# align_and_compare

@pytest.mark.parametrize("lag", [0, 3, 7])
def test_align_finds_lag_and_errors(lag):
    sent = random_bits(200)
    received = np.concatenate((random_bits(lag, seed=5), sent, random_bits(10, seed=6)))
    received[lag + 20] ^= 1
    received[lag + 150] ^= 1
    errors, compared, found = align_and_compare(sent, received, max_lag=7)
    assert (errors, compared, found) == (2, 200, lag)


def test_align_raises_on_ambiguity_and_shortage():
    sent = random_bits(200)
    with pytest.raises(ValueError):
        align_and_compare(sent, np.zeros(210, dtype=int), max_lag=7)
    with pytest.raises(ValueError):
        align_and_compare(sent[:100], sent[:100], max_lag=7, min_bits=127)
    with pytest.raises(ValueError):
        align_and_compare(sent, np.concatenate((sent, [2])), max_lag=1)
    with pytest.raises(ValueError):
        align_and_compare(sent, sent, max_lag=-1)


# eye_opening

def jittered_eye(shift_s=0.0):
    bits = random_bits(400)
    levels = np.where(bits == 1, 0.2, -0.2)
    transitions = int(np.count_nonzero(np.diff(bits)))
    jitter = np.array([20e-12 if (n // 2) % 2 == 0 else -20e-12 for n in range(transitions)])
    t, v = nrz(bits, levels, jitter_s=jitter, start_s=shift_s)
    return bits, t, v


def test_eye_of_jittered_nrz():
    bits, t, v = jittered_eye()
    height, width, phase = eye_opening(t, v, UI, 0.0)
    assert height == pytest.approx(0.4, abs=1e-9)
    assert width == pytest.approx(UI - 2 * 20e-12, abs=0.1e-12)
    assert phase == pytest.approx(UI / 2, abs=UI / 128)

    # repeat with the sent bits
    height, width, phase = eye_opening(t, v, UI, 0.0, bits=bits)
    assert height == pytest.approx(0.4, abs=1e-9)
    assert width == pytest.approx(UI - 2 * 20e-12, abs=0.1e-12)
    assert phase == pytest.approx(UI / 2, abs=UI / 128)


@pytest.mark.parametrize("shift", [0.3 * UI, 0.7 * UI, -0.3 * UI])
def test_eye_follows_a_shift(shift):
    bits, t, v = jittered_eye(shift)
    height, width, phase = eye_opening(t, v, UI, 0.0)
    assert height == pytest.approx(0.4, abs=1e-9)
    assert width == pytest.approx(UI - 2 * 20e-12, abs=0.1e-12)
    assert phase == pytest.approx((UI / 2 + shift) % UI, abs=UI / 128)

    # start the UIs where bit 0's centre falls in the first
    start = UI * np.floor((UI / 2 + shift) / UI)
    height, _, phase = eye_opening(t, v, UI, start, bits=bits)
    assert height == pytest.approx(0.4, abs=1e-9)
    assert phase == pytest.approx(UI / 2 + shift - start, abs=UI / 128)


def test_eye_with_post_cursor_and_keep():
    bits = random_bits(300, seed=3)
    signs = 2 * bits - 1
    levels = 0.3 * signs + 0.1 * np.concatenate(([-1], signs[:-1]))
    t, v = nrz(bits, levels)
    assert eye_opening(t, v, UI, 0.0)[0] == pytest.approx(0.4, abs=1e-9)
    after_one = np.concatenate(([False], bits[:-1] == 1))
    assert eye_opening(t, v, UI, 0.0, keep=after_one)[0] == pytest.approx(0.6, abs=1e-9)
    assert eye_opening(t, v, UI, 0.0, keep=~after_one)[0] == pytest.approx(0.6, abs=1e-9)


def test_closed_eye_is_negative():
    bits = random_bits(300, seed=4)
    levels = np.where(bits == 1, 0.2, -0.2)
    middle = np.arange(1, 299)
    lonely = middle[(bits[middle] == 1) & (bits[middle - 1] == 0) & (bits[middle + 1] == 0)]
    levels[lonely[3]] = -0.25
    t, v = nrz(bits, levels)
    height, width, phase = eye_opening(t, v, UI, 0.0, bits=bits)
    assert height == pytest.approx(-0.05, abs=1e-9)
    assert width == 0.0
    assert phase == pytest.approx(UI / 2, abs=UI / 128)


@pytest.mark.parametrize("early_one", [True, False])
def test_eye_worst_one_and_zero_in_either_order(early_one):
    bits = random_bits(300, seed=4)
    levels = np.where(bits == 1, 0.2, -0.2)
    middle = np.arange(1, 299)
    ones = middle[(bits[middle] == 1) & (bits[middle - 1] == 0) & (bits[middle + 1] == 0)]
    zeros = middle[(bits[middle] == 0) & (bits[middle - 1] == 1) & (bits[middle + 1] == 1)]
    levels[ones[0] if early_one else ones[-1]] = 0.1
    levels[zeros[-1] if early_one else zeros[0]] = -0.05
    t, v = nrz(bits, levels)
    assert eye_opening(t, v, UI, 0.0)[0] == pytest.approx(0.15, abs=1e-9)
    assert eye_opening(t, v, UI, 0.0, bits=bits)[0] == pytest.approx(0.15, abs=1e-9)


def test_eye_garbled_inputs_raise():
    bits, t, v = jittered_eye()
    with pytest.raises(ValueError):
        eye_opening(t, v[:-1], UI, 0.0)
    with pytest.raises(ValueError):
        eye_opening(t, np.where(t > 1e-9, np.nan, v), UI, 0.0)
    with pytest.raises(ValueError):
        eye_opening(t[::-1], v, UI, 0.0)
    with pytest.raises(ValueError):
        eye_opening(t, v, UI, t[-1] + UI)
    with pytest.raises(ValueError):
        eye_opening(t, v, -UI, 0.0)
    with pytest.raises(ValueError):
        eye_opening(t, v, UI, 0.0, keep=np.ones(1000, dtype=bool))
    with pytest.raises(ValueError):
        eye_opening(t, v, UI, 0.0, keep=np.ones(400, dtype=int))
    with pytest.raises(ValueError):
        eye_opening(t, v, UI, 0.0, keep=np.ones(399, dtype=bool), bits=bits)
    with pytest.raises(ValueError):
        eye_opening(t, v, UI, 0.0, bits=np.full(400, 2))
    with pytest.raises(ValueError):
        eye_opening(t, np.full(t.size, 0.2), UI, 0.0)


# energy_per_bit

def test_energy_per_bit_known_answer():
    t = np.linspace(0, 100 * UI, 1001)
    assert energy_per_bit(t, np.full(t.size, 10e-3), 1.2, 100) == pytest.approx(6e-12, rel=1e-9)
    ramp = np.linspace(0, 20e-3, t.size)
    assert energy_per_bit(t, ramp, np.full(t.size, 1.2), 100) == pytest.approx(6e-12, rel=1e-9)


def test_energy_per_bit_garbled():
    t = np.linspace(0, 100 * UI, 1001)
    current = np.full(t.size, 10e-3)
    with pytest.raises(ValueError):
        energy_per_bit(t, -current, 1.2, 100)
    with pytest.raises(ValueError):
        energy_per_bit(t, current[:-1], 1.2, 100)
    with pytest.raises(ValueError):
        energy_per_bit(t, current, 1.2, 0)
    with pytest.raises(ValueError):
        energy_per_bit(t, current, np.full(10, 1.2), 100)


def test_eye_with_bits_refuses_a_misaligned_start():
    bits, t, v = jittered_eye(0.7 * UI)
    with pytest.raises(ValueError):
        eye_opening(t, v, UI, 0.0, bits=bits)


# eye at a fixed decision level

def conditioned(bits, cursor, fall_delay_s, edge_s=200e-12):
    """Linear edges from level s[k] + cursor * s[k-1] (s = +-1), falling edges fall_delay_s late, on a 1 ps grid."""
    s = 2 * np.asarray(bits, dtype=float) - 1
    levels = s + cursor * np.concatenate(([s[0]], s[:-1]))
    t = np.arange(-UI, (len(bits) + 1) * UI, 1e-12)
    v = np.full(t.shape, levels[0])
    for k in range(1, len(bits)):
        if levels[k] == levels[k - 1]:
            continue
        begin = k * UI + (fall_delay_s if levels[k] < levels[k - 1] else 0.0)
        ramp = np.clip((t - begin) / edge_s, 0, 1)
        v = np.where(t >= begin, levels[k - 1] + (levels[k] - levels[k - 1]) * ramp, v)
    return t, v


def dfe_paths(bits, cursor, fall_delay_s):
    """The high path (after a one, level +cursor) and the low path (after a zero, level -cursor), as the preamps see them."""
    t, v = conditioned(bits, cursor, fall_delay_s)
    previous = np.concatenate(([0], bits[:-1]))
    after_one, after_zero = previous == 1, previous == 0
    after_one[:4] = after_zero[:4] = False
    return t, [v - cursor, v + cursor], [after_one, after_zero]


PRBS = np.array([int(bit) for bit in "1111111000000100000110000101000111100100010110011101010011111010000111000100100"
                                     "110110110101101111011000110100101110111001100101"])


def test_level_eye_of_known_post_cursor():
    # With 200 ps edges, a 0.2 post-cursor and falling edges 60 ps late, the high path opens from 160 ps
    # (the latest fall of a 1-0 through its level) to 625 ps (a 0-1 rising into 1 - 0.4), and the low
    # path from 100 to 600 ps, so the shared span is 160 to 600 ps.
    t, paths, keeps = dfe_paths(PRBS, 0.2, 60e-12)
    _, _, high_width, _ = eye_at_level(t, paths[:1], PRBS, keeps[:1], UI, 0.0)
    _, _, low_width, _ = eye_at_level(t, paths[1:], PRBS, keeps[1:], UI, 0.0)
    one_half, zero_half, width, centre = eye_at_level(t, paths, PRBS, keeps, UI, 0.0)
    assert high_width == pytest.approx(465e-12, abs=1e-12)
    assert low_width == pytest.approx(500e-12, abs=1e-12)
    assert width == pytest.approx(440e-12, abs=1e-12)
    assert centre == pytest.approx(380e-12, abs=1e-12)
    assert (one_half, zero_half) == (pytest.approx(1.0), pytest.approx(1.0))


def test_level_eye_halves_about_an_offset_level():
    t, paths, keeps = dfe_paths(PRBS, 0.2, 60e-12)
    one_half, zero_half, _, _ = eye_at_level(t, paths, PRBS, keeps, UI, 0.0, level_v=0.1)
    assert (one_half, zero_half) == (pytest.approx(0.9), pytest.approx(1.1))


def test_floating_threshold_reads_wider_than_a_ui():
    t, paths, keeps = dfe_paths(PRBS, 0.2, 60e-12)
    _, floating, _ = eye_opening(t, paths[0], UI, 0.0, keep=keeps[0], bits=PRBS)
    _, _, fixed, _ = eye_at_level(t, paths[:1], PRBS, keeps[:1], UI, 0.0)
    assert floating > UI * 1.1
    assert fixed <= UI


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_level_eye_takes_the_narrower_path_in_either_order(order):
    t, paths, keeps = dfe_paths(PRBS, 0.2, 60e-12)
    _, _, width, centre = eye_at_level(t, [paths[i] for i in order], PRBS, [keeps[i] for i in order], UI, 0.0)
    assert width == pytest.approx(440e-12, abs=1e-12)
    assert centre == pytest.approx(380e-12, abs=1e-12)


@pytest.mark.parametrize("cursor, fall_delay_s, seed", [(0.0, 0.0, 1), (0.1, 30e-12, 2), (0.3, -40e-12, 3),
                                                        (0.45, 90e-12, 4), (0.2, 0.0, 5)])
def test_level_eye_never_wider_than_a_ui(cursor, fall_delay_s, seed):
    bits = random_bits(200, seed)
    t, paths, keeps = dfe_paths(bits, cursor, fall_delay_s)
    _, _, width, _ = eye_at_level(t, paths, bits, keeps, UI, 0.0)
    assert 0 < width <= UI + 1e-13


def test_level_eye_closed_has_no_width():
    # Without DFE a 0.6 post-cursor leaves a one after a zero at 0.4, under a level of 0.5,
    # and a zero after a one at -0.4.
    t, v = conditioned(PRBS, 0.6, 0.0)
    keep = np.ones(PRBS.size, dtype=bool)
    keep[:4] = False
    one_half, zero_half, width, _ = eye_at_level(t, [v], PRBS, [keep], UI, 0.0, level_v=0.5)
    assert width == 0.0
    assert one_half == pytest.approx(-0.1, abs=1e-3)
    assert zero_half == pytest.approx(0.9, abs=1e-3)


def test_level_eye_garbled_inputs_raise():
    t, paths, keeps = dfe_paths(PRBS, 0.2, 60e-12)
    with pytest.raises(ValueError):
        eye_at_level(t, paths, PRBS, keeps[:1], UI, 0.0)
    with pytest.raises(ValueError):
        eye_at_level(t, paths, PRBS, [keep[:-1] for keep in keeps], UI, 0.0)
    with pytest.raises(ValueError):
        eye_at_level(t, [paths[0][:-5], paths[1]], PRBS, keeps, UI, 0.0)
    with pytest.raises(ValueError):
        eye_at_level(t, [np.where(t > 1e-9, np.nan, paths[0]), paths[1]], PRBS, keeps, UI, 0.0)
    with pytest.raises(ValueError):
        eye_at_level(t, paths, np.append(PRBS[:-1], 2), keeps, UI, 0.0)
    # bits one UI late against the waveform
    with pytest.raises(ValueError):
        eye_at_level(t, paths, np.roll(PRBS, 1), keeps, UI, 0.0)
