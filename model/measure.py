"""Waveform measurements of the lane."""

import math

import numpy as np


def _waveform(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or v.shape != t.shape:
        raise ValueError("time and value must be 1-D arrays of equal length")
    if t.size < 2:
        raise ValueError("a waveform needs at least two samples")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise ValueError("waveform holds a non-finite sample")
    if np.any(np.diff(t) < 0) or t[-1] <= t[0]:
        raise ValueError("waveform time must increase")
    return t, v


def _bits(bits, name):
    array = np.asarray(bits)
    if array.ndim != 1 or array.size == 0:
        raise ValueError(f"{name} must be a non-empty 1-D sequence")
    if not np.all((array == 0) | (array == 1)):
        raise ValueError(f"{name} must hold only 0 and 1")
    return array.astype(np.int8)


def read_waveforms(path, names):
    """Vectors of an ngspice wrdata file (time, value pairs, no header) as a dict by name, plus "time"."""
    names = list(names)
    if not names or len(set(names)) != len(names) or "time" in names:
        raise ValueError("names must be distinct, non-empty and not 'time'")
    columns = 2 * len(names)

    # parse rows
    rows = []
    with open(path) as stream:
        for number, line in enumerate(stream, start=1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != columns:
                raise ValueError(f"{path}:{number}: {len(fields)} columns where {columns} were expected")
            try:
                rows.append([float(field) for field in fields])
            except ValueError:
                raise ValueError(f"{path}:{number}: non-numeric field") from None
    if len(rows) < 2:
        raise ValueError(f"{path}: fewer than two rows")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise ValueError(f"{path}: non-finite value")

    # check the time columns
    time = table[:, 0]
    for index in range(1, len(names)):
        if not np.array_equal(table[:, 2 * index], time):
            raise ValueError(f"{path}: time column of {names[index]} differs from the first")
    if np.any(np.diff(time) < 0):
        raise ValueError(f"{path}: time decreases (more than one run in the file?)")

    waveforms = {"time": time}
    for index, name in enumerate(names):
        waveforms[name] = table[:, 2 * index + 1]
    return waveforms


def sample_bits(t, v, times, threshold):
    """Bits of v at the given instants (1 where above threshold), by linear interpolation."""
    t, v = _waveform(t, v)
    times = np.atleast_1d(np.asarray(times, dtype=float))
    if not np.all(np.isfinite(times)):
        raise ValueError("sampling instants must be finite")
    if np.any(times < t[0]) or np.any(times > t[-1]):
        raise ValueError("a sampling instant lies outside the waveform")
    return (np.interp(times, t, v) > threshold).astype(np.int8)


def align_and_compare(sent, received, max_lag, min_bits=127):
    """(errors, bits_compared, lag) at the lag where received[n + lag] best matches sent[n].

    Every lag from 0 to max_lag is scored over the same number of bits. Keep max_lag below
    the pattern period, or a periodic pattern matches at two lags and raises.
    """
    sent = _bits(sent, "sent")
    received = _bits(received, "received")
    if isinstance(max_lag, bool) or not isinstance(max_lag, (int, np.integer)) or max_lag < 0:
        raise ValueError("max_lag must be a non-negative integer")
    count = min(sent.size, received.size - max_lag)
    if count < min_bits:
        raise ValueError(f"only {max(count, 0)} bits can be compared at every lag, {min_bits} needed")

    # score every lag
    errors = [int(np.count_nonzero(sent[:count] != received[lag:lag + count])) for lag in range(max_lag + 1)]
    fewest = min(errors)
    best = [lag for lag, found in enumerate(errors) if found == fewest]
    if len(best) > 1:
        raise ValueError(f"ambiguous alignment: lags {best} each give {fewest} errors")
    return fewest, count, best[0]


def _crossing_phase(t, v, ui_s, t0_s, end_s):
    below = v <= 0
    index = np.nonzero(below[:-1] != below[1:])[0]
    if index.size == 0:
        raise ValueError("the waveform never crosses zero, so no eye centre can be found")
    fraction = v[index] / (v[index] - v[index + 1])
    crossings = t[index] + fraction * (t[index + 1] - t[index])
    crossings = crossings[(crossings >= t0_s) & (crossings <= end_s)]
    if crossings.size == 0:
        raise ValueError("no zero crossing after t0_s")
    angle = 2 * np.pi * (crossings - t0_s) / ui_s
    return (math.atan2(np.mean(np.sin(angle)), np.mean(np.cos(angle))) / (2 * np.pi) % 1.0) * ui_s


def _best_index(heights, tolerance, searched=None):
    """Index of the highest point, taken at the middle of a plateau so that a flat eye is sampled at its centre."""
    best = int(np.argmax(heights if searched is None else np.where(searched, heights, -np.inf)))
    left = best
    while left > 0 and abs(heights[left - 1] - heights[best]) <= tolerance:
        left -= 1
    right = best
    while right < len(heights) - 1 and abs(heights[right + 1] - heights[best]) <= tolerance:
        right += 1
    return (left + right) // 2


def _open_edges(phases, heights, best):
    """Phases where the height falls to zero on either side of best, by linear interpolation."""
    left = best
    while left > 0 and heights[left - 1] > 0:
        left -= 1
    right = best
    while right < len(heights) - 1 and heights[right + 1] > 0:
        right += 1
    start, end = phases[left], phases[right]
    if left > 0:
        h0, h1 = heights[left - 1], heights[left]
        start = phases[left - 1] + (phases[left] - phases[left - 1]) * (-h0) / (h1 - h0)
    if right < len(heights) - 1:
        h0, h1 = heights[right], heights[right + 1]
        end = phases[right] + (phases[right + 1] - phases[right]) * h0 / (h0 - h1)
    return float(start), float(end)


def eye_opening(t, v, ui_s, t0_s, keep=None, bits=None, phase_steps=128):
    """(eye_height_v, eye_width_s, best_phase_s) of a differential waveform folded at ui_s from t0_s.

    UI k starts at t0_s + k * ui_s. Without bits, each UI's bit is the sign of v at the eye
    centre (half a UI from the mean zero crossing), and best_phase_s lies in [0, ui_s); such
    a height is never negative, so pass the sent bits to see a closed eye. With bits, bit k
    belongs to UI k, its eye centre must lie inside that UI, and best_phase_s is searched
    over [0, ui_s]. keep masks the first len(keep) UIs (for the DFE-conditioned eye, the UIs
    whose previous bit was 1). Height is the lowest one minus the highest zero at the best
    phase, negative when closed; width is the span of phases around it over which the height
    stays positive, which may reach half a UI beyond the searched range.
    """
    t, v = _waveform(t, v)
    if not ui_s > 0 or not math.isfinite(t0_s):
        raise ValueError("ui_s must be positive and t0_s finite")
    if t0_s < t[0] or t0_s >= t[-1]:
        raise ValueError("t0_s lies outside the waveform")
    if phase_steps < 8:
        raise ValueError("phase_steps must be at least 8")

    # count the UIs
    if bits is not None:
        bits = _bits(bits, "bits")
        count = bits.size
    elif keep is not None:
        count = len(keep)
    else:
        count = int(math.floor((t[-1] - t0_s) / ui_s + 1e-9))
    if keep is not None:
        keep = np.asarray(keep)
        if keep.ndim != 1 or keep.dtype != bool or keep.size != count:
            raise ValueError(f"keep must be a boolean mask of {count} UIs, one per bit")
    else:
        keep = np.ones(count, dtype=bool)
    if count < 2 or t0_s + count * ui_s > t[-1] + 1e-6 * ui_s:
        raise ValueError(f"{count} UIs from t0_s do not fit in the waveform")
    starts = t0_s + ui_s * np.arange(count)

    # decide the bits and the phases to scan
    if bits is None:
        centre = (_crossing_phase(t, v, ui_s, t0_s, starts[-1] + ui_s) + ui_s / 2) % ui_s
        offsets = centre + np.linspace(-ui_s / 2, ui_s / 2, phase_steps + 1)
        inside = (starts + centre >= t[0]) & (starts + centre <= t[-1])
        labels = np.zeros(count, dtype=np.int8)
        labels[inside] = np.interp(starts[inside] + centre, t, v) > 0
    else:
        offsets = np.linspace(-ui_s / 2, 3 * ui_s / 2, 2 * phase_steps + 1)
        searched = (offsets >= 0) & (offsets <= ui_s)
        labels = bits

    # fold the UIs that fit
    used = keep & (starts + offsets[0] >= t[0]) & (starts + offsets[-1] <= t[-1])
    ones = used & (labels == 1)
    zeros = used & (labels == 0)
    if not ones.any() or not zeros.any():
        raise ValueError("the eye needs at least one kept one and one kept zero")
    lowest_one = np.interp(starts[ones, None] + offsets[None, :], t, v).min(axis=0)
    highest_zero = np.interp(starts[zeros, None] + offsets[None, :], t, v).max(axis=0)
    heights = lowest_one - highest_zero

    best = _best_index(heights, 1e-9 * np.ptp(v), None if bits is None else searched)
    if bits is not None:
        first, last = np.flatnonzero(searched)[[0, -1]]
        if (best < first or best > last or (best == first and heights[first - 1] > heights[first])
                or (best == last and heights[last + 1] > heights[last])):
            raise ValueError("the eye is best outside the first UI after t0_s, so the bits may be misaligned")
    best_phase = float(offsets[best])
    if bits is None:
        best_phase %= ui_s
    width = 0.0
    if heights[best] > 0:
        start, end = _open_edges(offsets, heights, best)
        width = end - start
    return float(heights[best]), width, best_phase


def energy_per_bit(t, i, v_supply, bits):
    """Energy in J per bit drawn from a supply over the waveform; i is positive into the circuit.

    ngspice gives a supply source's current as negative while it delivers power, so negate
    i(vsource) before the call. A negative energy raises, because it nearly always means
    that sign was missed.
    """
    t, i = _waveform(t, i)
    supply = np.broadcast_to(np.asarray(v_supply, dtype=float), t.shape)
    if not np.all(np.isfinite(supply)):
        raise ValueError("supply voltage must be finite")
    if isinstance(bits, bool) or not isinstance(bits, (int, np.integer)) or bits < 1:
        raise ValueError("bits must be a positive integer")
    energy = float(np.trapezoid(supply * i, t))
    if energy < 0:
        raise ValueError(f"supply delivers {energy:.3g} J net into the source; check the current's sign")
    return energy / bits


def _margin_profile(t, waveforms, keeps, labels, starts, offsets, level_v, fits):
    """Per phase, the lowest kept one less the level and the level less the highest kept zero, worst over the paths."""
    ones_margin, zeros_margin = [], []
    for v, keep in zip(waveforms, keeps):
        used = keep & fits
        ones = used & (labels == 1)
        zeros = used & (labels == 0)
        if not ones.any() or not zeros.any():
            raise ValueError("every path needs at least one kept one and one kept zero")
        ones_margin.append(np.interp(starts[ones, None] + offsets[None, :], t, v).min(axis=0) - level_v)
        zeros_margin.append(level_v - np.interp(starts[zeros, None] + offsets[None, :], t, v).max(axis=0))
    return np.min(ones_margin, axis=0), np.min(zeros_margin, axis=0)


def eye_at_level(t, waveforms, bits, keeps, ui_s, t0_s, level_v=0.0, phase_steps=256):
    """(one_half_v, zero_half_v, width_s, centre_s) of paths that share one sampling phase, each judged at a fixed level.

    UI k of every waveform starts at t0_s + k * ui_s and carries bits[k]; keeps[p] marks the UIs that path p
    decides. A phase is open when, on every path, each kept one lies above level_v and each kept zero below it.
    The width is the longest open span of phases, searched from half a UI before t0_s to one and a half UIs
    after, with its ends interpolated; centre_s is its middle, which must fall within the first UI after t0_s.
    The halves are the smallest distance of a kept one above the level and of a kept zero below it, over the
    paths, at the centre. A closed eye has no width, and its halves are taken at the phase where the smaller
    half is largest, one of them then negative.
    """
    waveforms = [_waveform(t, v)[1] for v in waveforms]
    t = np.asarray(t, dtype=float)
    bits = _bits(bits, "bits")
    if not waveforms or len(keeps) != len(waveforms):
        raise ValueError("give one keep mask per waveform, and at least one waveform")
    keeps = [np.asarray(keep) for keep in keeps]
    for keep in keeps:
        if keep.ndim != 1 or keep.dtype != bool or keep.size != bits.size:
            raise ValueError(f"each keep must be a boolean mask of {bits.size} UIs, one per bit")
    if not ui_s > 0 or not math.isfinite(t0_s) or not math.isfinite(level_v):
        raise ValueError("ui_s must be positive, and t0_s and level_v finite")
    if t0_s < t[0] or t0_s + bits.size * ui_s > t[-1] + 1e-6 * ui_s:
        raise ValueError(f"{bits.size} UIs from t0_s do not fit in the waveform")
    if phase_steps < 8:
        raise ValueError("phase_steps must be at least 8")

    # margins on a grid of phases
    starts = t0_s + ui_s * np.arange(bits.size)
    offsets = np.linspace(-ui_s / 2, 3 * ui_s / 2, 2 * phase_steps + 1)
    fits = (starts + offsets[0] >= t[0]) & (starts + offsets[-1] <= t[-1])
    one_half, zero_half = _margin_profile(t, waveforms, keeps, bits, starts, offsets, level_v, fits)
    margin = np.minimum(one_half, zero_half)

    # longest open span
    open_phase = margin > 0
    if not open_phase.any():
        best = int(np.argmax(margin))
        if not 0 <= offsets[best] <= ui_s:
            raise ValueError("the eye is best outside the first UI after t0_s, so the bits may be misaligned")
        return float(one_half[best]), float(zero_half[best]), 0.0, float(offsets[best])
    edges = np.diff(np.concatenate(([0], open_phase.astype(np.int8), [0])))
    first, last = np.flatnonzero(edges == 1), np.flatnonzero(edges == -1) - 1
    longest = int(np.argmax(last - first))
    first, last = int(first[longest]), int(last[longest])
    if first == 0 or last == offsets.size - 1:
        raise ValueError("the open span reaches the end of the phase search, so the bits may be misaligned")

    # ends where the margin crosses zero
    start = offsets[first - 1] + (offsets[first] - offsets[first - 1]) * -margin[first - 1] / (margin[first] - margin[first - 1])
    end = offsets[last] + (offsets[last + 1] - offsets[last]) * margin[last] / (margin[last] - margin[last + 1])
    centre = (start + end) / 2
    if not 0 <= centre <= ui_s:
        raise ValueError("the eye's centre lies outside the first UI after t0_s, so the bits may be misaligned")
    one_at, zero_at = _margin_profile(t, waveforms, keeps, bits, starts, np.array([centre]), level_v, fits)
    return float(one_at[0]), float(zero_at[0]), float(end - start), float(centre)


def _crossings(t, v, level_v):
    """Times where v crosses level_v in either direction, by linear interpolation."""
    above = v > level_v
    index = np.nonzero(above[:-1] != above[1:])[0]
    fraction = (level_v - v[index]) / (v[index + 1] - v[index])
    return t[index] + fraction * (t[index + 1] - t[index])


def phase_widths(t, v, bits, ui_s, start_s, end_s, max_lag=32):
    """(even_width_s, odd_width_s, level_v) of the bits of v between start_s and end_s, by parity of their index.

    v carries bits, sent bit b starting at some unknown offset, and the window must lie inside the stream. The
    level is the midpoint of the median one and the median zero at the bit centres. Every crossing of it must
    sit at a transition of the sent bits and every transition must cross exactly once, or the call raises. An
    even bit b spans from its own crossing to that of bit b + 1, so the even width is a UI plus the mean offset
    of the crossings that start odd bits less that of the crossings that start even ones.
    """
    t, v = _waveform(t, v)
    sent = _bits(bits, "bits")
    if not ui_s > 0 or not start_s < end_s or start_s < t[0] or end_s > t[-1]:
        raise ValueError("the window must lie inside the waveform and ui_s be positive")
    inside = (t >= start_s) & (t <= end_s)
    count = int(math.floor((end_s - start_s) / ui_s)) - 1
    if count < 16:
        raise ValueError(f"a window of {count} UIs is too short")

    # find the bits on a coarse level
    coarse = (v[inside].max() + v[inside].min()) / 2
    crossings = _crossings(t[inside], v[inside], coarse)
    if crossings.size < 4:
        raise ValueError(f"{crossings.size} crossings in the window, too few to find the bit grid")
    angle = 2 * np.pi * (crossings - start_s) / ui_s
    phase = (math.atan2(np.mean(np.sin(angle)), np.mean(np.cos(angle))) / (2 * np.pi) % 1.0) * ui_s
    boundaries = start_s + phase + ui_s * np.arange(count + 1)
    centres = boundaries[:-1] + ui_s / 2
    received = (np.interp(centres, t, v) > coarse).astype(np.int8)
    errors, _, lag = align_and_compare(received, sent, max_lag, min_bits=count)
    if errors:
        raise ValueError(f"{errors} of {count} bits in the window differ from the sent bits at their best alignment")

    # refine the level on the settled bits
    levels = np.interp(centres, t, v)
    expected = sent[lag:lag + count]
    level = float((np.median(levels[expected == 1]) + np.median(levels[expected == 0])) / 2)

    # place each crossing on its boundary
    crossings = _crossings(t, v, level)
    crossings = crossings[(crossings > centres[0]) & (crossings < centres[-1])]
    nearest = np.rint((crossings - boundaries[0]) / ui_s).astype(int)
    offsets = crossings - boundaries[0] - nearest * ui_s
    if np.any(nearest < 1) or np.any(nearest >= count) or np.any(np.abs(offsets) > 0.4 * ui_s):
        raise ValueError("a crossing lies near the middle of a bit")
    if np.unique(nearest).size != nearest.size:
        raise ValueError("a boundary is crossed more than once")
    transitions = np.flatnonzero(expected[1:] != expected[:-1]) + 1
    if not np.array_equal(np.sort(nearest), transitions):
        raise ValueError("the crossings do not match the transitions of the sent bits")

    # average by the parity of the bit each crossing starts
    parity = (nearest + lag) % 2
    if not (np.any(parity == 0) and np.any(parity == 1)):
        raise ValueError("the window needs crossings into both even and odd bits")
    skew = offsets[parity == 1].mean() - offsets[parity == 0].mean()
    return float(ui_s + skew), float(ui_s - skew), level
