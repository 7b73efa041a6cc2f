"""Read link equations."""

import math

import numpy as np
from scipy import signal, special

from .measure import _best_index, _open_edges
from .params import ChannelParams


def _on_grid(pulse, time_step_s):
    if math.isclose(pulse.time_step_s, time_step_s, rel_tol=1e-9):
        return pulse.pulse_v
    source = pulse.time_step_s * np.arange(pulse.pulse_v.size)
    count = int(math.floor(source[-1] / time_step_s + 1e-9)) + 1
    return np.interp(time_step_s * np.arange(count), source, pulse.pulse_v)


def _pulse_at(pulse, times_s):
    source = pulse.time_step_s * np.arange(pulse.pulse_v.size)
    return np.interp(times_s, source, pulse.pulse_v, left=0.0, right=0.0)


def _gaussian_weights(step, sigma, reach=8.0):
    """Bin probabilities of a Gaussian on a grid of the given step, tails computed without cancellation."""
    half = int(math.ceil(reach * sigma / step))
    edges = (np.arange(half + 1) + 0.5) * step / sigma
    upper = special.ndtr(-edges)
    positive = np.concatenate(([1 - 2 * upper[0]], upper[:-1] - upper[1:]))
    return np.concatenate((positive[:0:-1], positive))


def pulse_response(step_t, step_v, ui_s, samples_per_ui=64, start_s=None):
    """Pulse response p(t) = s(t) - s(t - ui_s) of a step response, from the step's launch at start_s."""
    step_t = np.asarray(step_t, dtype=float)
    step_v = np.asarray(step_v, dtype=float)
    if step_t.ndim != 1 or step_t.shape != step_v.shape or step_t.size < 2:
        raise ValueError("step_t and step_v must be 1-D arrays of equal length")
    if not (np.all(np.isfinite(step_t)) and np.all(np.isfinite(step_v))) or np.any(np.diff(step_t) <= 0):
        raise ValueError("step time must increase and every sample must be finite")
    if not ui_s > 0 or samples_per_ui < 2:
        raise ValueError("ui_s must be positive and samples_per_ui at least 2")
    start = step_t[0] if start_s is None else float(start_s)
    if start < step_t[0] or start + ui_s > step_t[-1]:
        raise ValueError("the step must run for at least one UI after start_s")

    time_step = ui_s / samples_per_ui
    count = int(math.floor((step_t[-1] - start) / time_step + 1e-9)) + 1
    times = start + time_step * np.arange(count)

    # subtract the step launched one UI later
    return ChannelParams(np.interp(times, step_t, step_v) - np.interp(times - ui_s, step_t, step_v), time_step)


def preamp_response(pulse, params):
    """The pulse at the preamp's differential output, through its dc gain and real poles.

    The filter is the first-order-hold equivalent of the poles, which is exact for an input
    that is linear between samples. The pulse is lengthened by ten of the slowest time
    constants so that the tail is kept.
    """
    poles_hz = np.atleast_1d(np.asarray(params.poles_hz, dtype=float))
    if poles_hz.size == 0 or not np.all(np.isfinite(poles_hz)) or np.any(poles_hz <= 0):
        raise ValueError("poles_hz must hold at least one positive frequency")
    if not math.isfinite(params.dc_gain):
        raise ValueError("dc_gain must be finite")

    # discretise gain * prod(w / (s + w))
    omega = 2 * np.pi * poles_hz
    state = signal.zpk2ss([], -omega, params.dc_gain * np.prod(omega))
    a, b, c, d, _ = signal.cont2discrete(state, pulse.time_step_s, method="foh")
    numerator, denominator = signal.ss2tf(a, b, c, d)

    # extend the pulse and filter it
    tail = int(math.ceil(10 / (omega.min() * pulse.time_step_s)))
    samples = np.concatenate((pulse.pulse_v, np.zeros(tail)))
    return ChannelParams(signal.lfilter(numerator[0], denominator, samples), pulse.time_step_s)


def waveform(bits, pulse, ui_s, samples_per_ui, baseline_v=0.0):
    """(t_s, v) of a bit stream by superposition of the pulse, bit k launched at k * ui_s.

    baseline_v is the level of a long run of zeros.
    """
    bits = np.asarray(bits)
    if bits.ndim != 1 or bits.size == 0 or not np.all((bits == 0) | (bits == 1)):
        raise ValueError("bits must be a non-empty sequence of 0 and 1")
    if not ui_s > 0 or samples_per_ui < 1:
        raise ValueError("ui_s must be positive and samples_per_ui at least 1")
    time_step = ui_s / samples_per_ui

    # split the pulse into one cursor train per phase
    samples = _on_grid(pulse, time_step)
    cursors = -(-samples.size // samples_per_ui)
    table = np.zeros(cursors * samples_per_ui)
    table[:samples.size] = samples
    table = table.reshape(cursors, samples_per_ui)

    # add each bit's cursors
    values = np.empty((bits.size + cursors - 1, samples_per_ui))
    for phase in range(samples_per_ui):
        values[:, phase] = np.convolve(bits.astype(float), table[:, phase])
    values = baseline_v + values.ravel()
    return time_step * np.arange(values.size), values


def pulse_cursors(pulse, ui_s, main_s):
    """Main cursor and post-cursors [h0, h1, h2, ...], h0 taken at main_s after launch."""
    if not 0 <= main_s <= pulse.time_step_s * (pulse.pulse_v.size - 1):
        raise ValueError("main_s lies outside the pulse")
    count = int(math.floor((pulse.time_step_s * (pulse.pulse_v.size - 1) - main_s) / ui_s)) + 1
    return _pulse_at(pulse, main_s + ui_s * np.arange(count))


def pulse_precursors(pulse, ui_s, main_s):
    """Pre-cursors [h-1, h-2, ...] of the main cursor at main_s."""
    if not 0 <= main_s <= pulse.time_step_s * (pulse.pulse_v.size - 1):
        raise ValueError("main_s lies outside the pulse")
    count = int(math.floor(main_s / ui_s))
    return _pulse_at(pulse, main_s - ui_s * np.arange(1, count + 1))


def dfe_levels(pulse_cursors, precursors_v=(), baseline_v=0.0):
    """Mean data levels as levels_v[previous_bit, bit], the other bits random.

    pulse_cursors is [h0, h1, ...]; the cursors after h1 and the pre-cursors add half their sum.
    """
    cursors = np.asarray(pulse_cursors, dtype=float)
    precursors = np.asarray(precursors_v, dtype=float)
    if cursors.ndim != 1 or cursors.size == 0 or not np.all(np.isfinite(cursors)):
        raise ValueError("pulse_cursors must hold at least the main cursor")
    main = cursors[0]
    post = cursors[1] if cursors.size > 1 else 0.0
    rest = 0.5 * (cursors[2:].sum() + precursors.sum())
    previous = np.array([[0.0], [1.0]])
    bit = np.array([[0.0, 1.0]])
    return baseline_v + rest + previous * post + bit * main


def _statistical_contour(pulse, ui_s, noise_rms_v, jitter_rms_s, ber, dfe_taps, voltage_steps, tap_phase_s=None):
    """Phases after launch, the eye height at each and the voltage bin, each tail of ones and zeros at ber.

    The DFE taps equal the post-cursors at tap_phase_s, or follow them at every phase when it is None.
    """
    if not 0 < ber < 0.5:
        raise ValueError("ber must lie between 0 and 0.5")
    if not (noise_rms_v >= 0 and jitter_rms_s >= 0 and ui_s > 0):
        raise ValueError("noise and jitter must be non-negative and ui_s positive")
    if dfe_taps < 0 or voltage_steps < 64:
        raise ValueError("dfe_taps must be non-negative and voltage_steps at least 64")

    # lay the phase grid around the pulse peak, padded for the jitter
    step = ui_s / 128
    if jitter_rms_s > 0:
        step = max(min(step, jitter_rms_s / 4), ui_s / 512)
    jitter_weights = _gaussian_weights(step, jitter_rms_s) if jitter_rms_s > 0 else np.ones(1)
    pad = jitter_weights.size // 2
    inner = int(round(2 * ui_s / step)) + 1
    peak = pulse.time_step_s * float(np.argmax(pulse.pulse_v))
    phases = peak - ui_s + step * np.arange(-pad, inner + pad)

    # sample the cursors at every phase
    length = pulse.time_step_s * (pulse.pulse_v.size - 1)
    shifts = np.arange(math.floor(-phases[-1] / ui_s) - 1, math.ceil((length - phases[0]) / ui_s) + 2)
    values = _pulse_at(pulse, phases[:, None] + ui_s * shifts[None, :])
    main = values[:, shifts == 0][:, 0]
    interferers = values[:, (shifts != 0) & ~((shifts >= 1) & (shifts <= dfe_taps))]
    if dfe_taps and tap_phase_s is not None:
        taps = ui_s * np.arange(1, dfe_taps + 1)
        residual = _pulse_at(pulse, phases[:, None] + taps[None, :]) - _pulse_at(pulse, tap_phase_s + taps)[None, :]
        interferers = np.hstack((interferers, residual))
    interferers = interferers[:, np.any(interferers != 0, axis=0)]

    # size the voltage grid
    low = np.minimum(interferers, 0).sum(axis=1) + np.minimum(main, 0)
    high = np.maximum(interferers, 0).sum(axis=1) + np.maximum(main, 0)
    margin = 8 * noise_rms_v
    bottom = low.min() - margin
    span = high.max() + margin - bottom
    if not span > 0:
        raise ValueError("the pulse is zero everywhere")
    dv = span / voltage_steps
    bins = voltage_steps + 3
    bottom -= dv
    rows = np.arange(phases.size)

    def shifted(density, offset_v):
        result = np.zeros_like(density)
        for row, shift in enumerate(np.rint(offset_v / dv).astype(int)):
            if shift >= 0:
                result[row, shift:] = density[row, :bins - shift]
            else:
                result[row, :shift] = density[row, -shift:]
        return result

    # build the interference, each other bit 0 or 1 with equal odds
    zeros = np.zeros((phases.size, bins))
    zeros[:, int(round(-bottom / dv))] = 1.0
    for column in interferers.T:
        if np.any(np.rint(column / dv) != 0):
            zeros = 0.5 * (zeros + shifted(zeros, column))
    ones = shifted(zeros, main)

    # mix over the sampling jitter
    if pad:
        ones = sum(weight * ones[k:k + inner] for k, weight in enumerate(jitter_weights))
        zeros = sum(weight * zeros[k:k + inner] for k, weight in enumerate(jitter_weights))
    phases = phases[pad:pad + inner]

    # add the noise
    if noise_rms_v > dv / 4:
        kernel = _gaussian_weights(dv, noise_rms_v)[None, :]
        ones = np.clip(signal.fftconvolve(ones, kernel, mode="same", axes=1), 0, None)
        zeros = np.clip(signal.fftconvolve(zeros, kernel, mode="same", axes=1), 0, None)

    # find the inner edges at the target ratio, each bin's mass spread over its width
    grid = bottom + dv * np.arange(bins)
    below = np.cumsum(ones, axis=1)
    index = np.argmax(below >= ber, axis=1)
    before = np.where(index > 0, below[rows[:inner], index - 1], 0.0)
    mass = ones[rows[:inner], index]
    lowest_one = grid[index] - dv / 2 + dv * (ber - before) / mass
    above = np.cumsum(zeros[:, ::-1], axis=1)[:, ::-1]
    index = bins - 1 - np.argmax(above[:, ::-1] >= ber, axis=1)
    after = np.where(index < bins - 1, above[rows[:inner], np.minimum(index + 1, bins - 1)], 0.0)
    mass = zeros[rows[:inner], index]
    highest_zero = grid[index] + dv / 2 - dv * (ber - after) / mass
    return phases, lowest_one - highest_zero, dv


def statistical_eye(pulse, ui_s, noise_rms_v, jitter_rms_s, ber, dfe_taps=0, voltage_steps=4096):
    """(eye_height_v, eye_width_s, best_phase_s) at a bit error ratio, best_phase_s after launch.

    Gaussian noise of noise_rms_v is added at the decision and Gaussian jitter of
    jitter_rms_s to the sampling instant; every other bit is 0 or 1 with equal odds, and
    the ones' lower tail and the zeros' upper tail are each held to ber. The first dfe_taps
    post-cursors are cancelled by fixed taps equal to the pulse at the best phase, as trained
    thresholds would be. A closed eye has a negative height and zero width.
    """
    arguments = (pulse, ui_s, noise_rms_v, jitter_rms_s, ber, dfe_taps, voltage_steps)
    phases, heights, dv = _statistical_contour(*arguments)
    best = _best_index(heights, dv / 4)

    # fix the taps at the best phase and look again
    if dfe_taps:
        phases, heights, dv = _statistical_contour(*arguments, tap_phase_s=phases[best])
        best = _best_index(heights, dv / 4)
    width = 0.0
    if heights[best] > 0:
        start, end = _open_edges(phases, heights, best)
        width = end - start
    return float(heights[best]), float(width), float(phases[best])


def timing_margin_s(pulse, ui_s, noise_rms_v, jitter_rms_s, ber, sample_s, dfe_taps=0, voltage_steps=4096):
    """Distance from sample_s (after launch) to the nearer edge of the eye at ber; negative when outside it.

    The eye is that of statistical_eye, with any DFE taps trained at sample_s.
    """
    phases, heights, dv = _statistical_contour(pulse, ui_s, noise_rms_v, jitter_rms_s, ber, dfe_taps, voltage_steps,
                                               tap_phase_s=sample_s)
    best = _best_index(heights, dv / 4)
    if heights[best] <= 0:
        raise ValueError("the eye is closed at this bit error ratio")
    start, end = _open_edges(phases, heights, best)
    return float(min(sample_s - start, end - sample_s))


def choose_delay_code(clock_params, pad_to_latch, eye_centre_s, ui_s):
    """(code, sample_s): the delay code whose latch clock edge lands nearest an even bit's eye centre.

    eye_centre_s is the even bit's eye centre at the pad and the delays in clock_params run
    from the same ck_p rising edge. The clock period is two UIs, so an edge can only move by
    whole periods and never by one UI, which would hand the even slicer the odd bits.
    sample_s = delay_s[code] - pad_to_latch.delay_s, the pad instant that code samples, in
    the frame of eye_centre_s; it lies near eye_centre_s plus a whole number of periods.
    """
    if not ui_s > 0 or not math.isfinite(eye_centre_s) or not math.isfinite(pad_to_latch.delay_s):
        raise ValueError("ui_s must be positive, eye_centre_s and the pad-to-latch delay finite")
    period = 2 * ui_s
    samples = clock_params.delay_s - pad_to_latch.delay_s

    # measure the distance to the nearest even centre
    error = (samples - eye_centre_s + period / 2) % period - period / 2
    code = int(np.argmin(np.abs(error)))
    return code, float(samples[code])


def choose_threshold_codes(dac_params, levels):
    """(high_code, low_code): DAC codes nearest the midpoints of dfe_levels after a one and after a zero."""
    levels = np.asarray(levels, dtype=float)
    if levels.shape != (2, 2) or not np.all(np.isfinite(levels)):
        raise ValueError("levels must be a 2 by 2 array indexed [previous_bit, bit]")
    table = dac_params.levels_v

    codes = []
    for previous in (1, 0):
        midpoint = levels[previous].mean()
        if not table.min() <= midpoint <= table.max():
            raise ValueError(f"threshold {midpoint:.4f} V after a {previous} lies outside the DAC's span")
        codes.append(int(np.argmin(np.abs(table - midpoint))))
    return codes[0], codes[1]
