"""Long read run and statistical eye"""

import copy
import math
from typing import NamedTuple

import numpy as np
from scipy import special

PATHS = 4
TARGET_BER = 1e-12

# Decisions left out at the start, while the DFE's first choice of path settles.
SETTLE_DECISIONS = 8


class Decisions(NamedTuple):
    """One period of decisions at the trained instant: each decision's two candidate tables (previous
    decision 1 and 0), its expected bit and the one before, and its position in those tables."""

    tables: np.ndarray
    candidates: np.ndarray
    expected: np.ndarray
    previous: np.ndarray
    position: np.ndarray
    step_s: float
    ui_s: float


class LongRun(NamedTuple):
    errors: int
    bits: int
    first_error: int


class Bathtub(NamedTuple):
    offsets_ui: np.ndarray
    ber: np.ndarray
    margin_ui: float
    left_ui: float
    right_ui: float


def _positive(value, name):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{name}: not a number") from None
    if not math.isfinite(value) or value <= 0:
        raise ValueError(f"{name}: must be a positive finite number, not {value!r}")
    return value


def path_of(decision, previous):
    """The path that decides a decision: rckb decisions (even) on paths 2 and 3, rck decisions on 0 and 1,
    the first of each pair after a one."""
    return (0 if decision % 2 else 2) + (0 if previous else 1)


def decisions(read, pattern, dly_code, vth_codes, lag=0):
    """Decisions over a whole number of the pattern's periods, and an even count of them, so that the
    paths repeat with the tables."""
    if len(vth_codes) != PATHS:
        raise ValueError(f"vth_codes: {PATHS} codes needed, not {len(vth_codes)}")
    source = read._source(pattern)
    period = read.period_bits(pattern)
    count = period * (2 if period % 2 else 1)
    tables = np.array([read.output_period(source, code) for code in vth_codes])
    if not np.all(np.isfinite(tables)):
        raise ValueError("the output tables hold a non-finite value")
    indices, fraction = read.positions(source, dly_code, lag, count)
    sampled = read.sampled_bits(pattern, dly_code, lag, count)
    bits = np.array(pattern)
    expected = bits[np.array(sampled) % bits.size]
    previous = np.roll(expected, 1)
    candidates = np.array([[path_of(decision, 1), path_of(decision, 0)] for decision in range(count)])
    return Decisions(tables, candidates, expected, previous, np.array(indices) + fraction, read.step_s, read.ui_s)


def values_at(run, offsets_s):
    """The decision variable of each decision and candidate at time offsets from the trained instant:
    shape (decisions, 2, offsets)."""
    size = run.tables.shape[1] - 1
    where = run.position[:, None] + np.asarray(offsets_s, dtype=float)[None, :] / run.step_s
    base = np.floor(where)
    fraction = where - base
    index = base.astype(int) % size
    values = []
    for column in range(2):
        paths = run.candidates[:, column][:, None]
        here, after = run.tables[paths, index], run.tables[paths, index + 1]
        values.append(here + fraction * (after - here))
    return np.stack(values, axis=1)


def long_run(run, count, noise_v, jitter_s, seed):
    """Decide count bits one by one, each sampled at its trained instant plus a Gaussian jitter draw, with a
    Gaussian noise draw added to its decision variable and its path chosen by the previous decision."""
    noise_v = _positive(noise_v, "noise_v")
    jitter_s = _positive(jitter_s, "jitter_s")
    if count <= SETTLE_DECISIONS:
        raise ValueError(f"count: more than {SETTLE_DECISIONS} decisions needed")
    generator = np.random.default_rng(seed)
    period = run.expected.size
    errors = 0
    first_error = -1
    previous = int(run.expected[-1])
    done = 0
    while done < count:
        block = min(period, count - done)
        jitter = generator.normal(0.0, jitter_s, block)
        noise = generator.normal(0.0, noise_v, block)

        # sample both candidates at each jittered instant
        size = run.tables.shape[1] - 1
        where = run.position[:block] + jitter / run.step_s
        base = np.floor(where)
        fraction = where - base
        index = base.astype(int) % size
        candidate = []
        for column in range(2):
            paths = run.candidates[:block, column]
            here, after = run.tables[paths, index], run.tables[paths, index + 1]
            candidate.append(here + fraction * (after - here) + noise)
        after_one = (candidate[0] > 0).tolist()
        after_zero = (candidate[1] > 0).tolist()
        expected = run.expected[:block].tolist()

        # choose by the previous decision
        for decision in range(block):
            bit = after_one[decision] if previous else after_zero[decision]
            if done + decision >= SETTLE_DECISIONS and bit != expected[decision]:
                errors += 1
                if first_error < 0:
                    first_error = done + decision
            previous = bit
        done += block
    return LongRun(errors, count - SETTLE_DECISIONS, first_error)


def bathtub(run, noise_v, jitter_s, steps_per_ui=400, target=TARGET_BER):
    """Bit error ratio against the sampling offset, from every decision's value with its path chosen by the
    right previous bit, through Gaussian noise and then Gaussian jitter, and the opening at the target ratio
    around the trained instant."""
    noise_v = _positive(noise_v, "noise_v")
    jitter_s = _positive(jitter_s, "jitter_s")
    step_s = min(run.ui_s / steps_per_ui, jitter_s / 4)
    reach = math.ceil(8 * jitter_s / step_s)
    span = math.ceil(run.ui_s / step_s)
    offsets = step_s * np.arange(-span - reach, span + reach + 1)

    # spread by the noise
    values = values_at(run, offsets)
    chosen = values[np.arange(values.shape[0]), np.where(run.previous == 1, 0, 1)]
    sign = np.where(run.expected == 1, 1.0, -1.0)[:, None]
    noisy = np.mean(special.ndtr(-sign * chosen / noise_v), axis=0)

    # then by the jitter
    kernel = np.exp(-0.5 * (step_s * np.arange(-reach, reach + 1) / jitter_s) ** 2)
    kernel /= kernel.sum()
    ber = np.convolve(noisy, kernel, mode="valid")
    offsets = offsets[reach:offsets.size - reach]
    left, right = opening(offsets, ber, target)
    return Bathtub(offsets / run.ui_s, ber, (left + right) / run.ui_s, left / run.ui_s, right / run.ui_s)


def opening(offsets, ber, target=TARGET_BER):
    """Distances from offset 0 to where the ratio first rises above the target on each side, interpolated on
    its logarithm; both are 0 when offset 0 itself is above the target."""
    offsets = np.asarray(offsets, dtype=float)
    ber = np.asarray(ber, dtype=float)
    if offsets.ndim != 1 or offsets.shape != ber.shape or offsets.size < 3 or np.any(np.diff(offsets) <= 0):
        raise ValueError("opening: offsets must rise and match the ratios")
    if not np.all(np.isfinite(ber)) or np.any(ber < 0):
        raise ValueError("opening: a ratio is negative or not finite")
    centre = int(np.argmin(np.abs(offsets)))
    if ber[centre] > target:
        return 0.0, 0.0
    logs = np.log10(np.maximum(ber, 1e-300))
    level = math.log10(target)
    sides = []
    for direction in (-1, 1):
        index = centre
        while 0 <= index + direction < offsets.size and ber[index + direction] <= target:
            index += direction
        outer = index + direction
        if not 0 <= outer < offsets.size:
            raise ValueError("opening: the ratio stays under the target to the end of the offsets")
        share = (level - logs[index]) / (logs[outer] - logs[index])
        edge = offsets[index] + share * (offsets[outer] - offsets[index])
        sides.append(max(0.0, direction * edge))
    return sides[0], sides[1]


# long runs on random data

def prbs31(count, state=0x7FFFFFFF):
    """Bits of x^31 + x^28 + 1, first bit first."""
    bits = bytearray(count)
    for index in range(count):
        bit = ((state >> 30) ^ (state >> 27)) & 1
        state = ((state << 1) | bit) & 0x7FFFFFFF
        bits[index] = bit
    return list(bits)


def with_aggressors(path, patterns):
    """A copy of a read path whose aggressors send the given patterns (bits, or symbols on a PAM3 path)."""
    twin = copy.copy(path)
    if hasattr(path, "aggressor_symbols"):
        twin.aggressor_symbols = [tuple(int(value) for value in pattern) for pattern in patterns]
    else:
        twin.crosstalk = [aggressor._replace(pattern=tuple(int(value) for value in pattern))
                          for aggressor, pattern in zip(path.crosstalk, patterns)]
    twin._identities, twin._pads, twin._outputs = {}, [], {}
    return twin


def sampled_values(path, sent, dly_code, codes, noise_v, jitter_s, duty_s, generator, lag=0):
    """Each decision's value against each code over one period of sent, at its instant plus a Gaussian jitter
    draw and half the duty error (even decisions early, odd ones late), plus a Gaussian noise draw:
    (codes, decisions), and the index of the sent symbol each decision samples."""
    source = path._source(sent)
    count = path.period_bits(sent)
    indices, fraction = path.positions(source, dly_code, lag, count)
    spu = path.samples_per_ui
    duty = np.where(np.arange(count) % 2, duty_s / 2, -duty_s / 2)
    where = np.array(indices) + fraction + (generator.normal(0.0, jitter_s, count) + duty) / path.step_s
    base = np.floor(where)
    share = where - base
    noise = generator.normal(0.0, noise_v, count)
    values = {}
    for code in sorted(set(codes)):
        table = np.frombuffer(path._output(path._identity(source), code))
        size = table.size - 1
        here = base.astype(int) % size
        values[code] = table[here] + share * (table[here + 1] - table[here]) + noise
    first = path.sampled_indices(dly_code, lag, 1)[0]
    sampled = (first + np.arange(count)) % len(sent)
    return values, sampled


def _random_run_values(path, dly_code, vth_codes, pattern, aggressor_patterns, noise_v, jitter_s, duty_s, seed, lag):
    """sampled_values of a long run with the aggressors on their own patterns, after checking its inputs."""
    if len(vth_codes) != PATHS:
        raise ValueError(f"vth_codes: {PATHS} codes needed, not {len(vth_codes)}")
    _positive(noise_v, "noise_v")
    _positive(jitter_s, "jitter_s")
    twin = with_aggressors(path, aggressor_patterns)
    if twin.period_bits(pattern) != len(pattern):
        raise ValueError("the aggressors' patterns must be as long as the victim's")
    generator = np.random.default_rng(seed)
    return sampled_values(twin, pattern, dly_code, vth_codes, noise_v, jitter_s, duty_s, generator, lag)


def random_nrz_run(path, dly_code, vth_codes, bits, aggressor_bits, noise_v, jitter_s, duty_s, seed, lag=0):
    """A long read of the bits (one period, repeated) with the aggressors on their own bits, decided bit by
    bit with the DFE's choice of path by the previous decision: LongRun of the decisions after the first
    SETTLE_DECISIONS."""
    values, sampled = _random_run_values(path, dly_code, vth_codes, bits, aggressor_bits, noise_v, jitter_s, duty_s,
                                         seed, lag)
    expected = np.array(bits, dtype=np.int8)[sampled].tolist()
    decided = {code: (values[code] > 0).tolist() for code in values}
    errors = 0
    first_error = -1
    previous = expected[-1]
    for decision in range(len(expected)):
        bit = decided[vth_codes[path_of(decision, previous)]][decision]
        if decision >= SETTLE_DECISIONS and bit != expected[decision]:
            errors += 1
            if first_error < 0:
                first_error = decision
        previous = bit
    return LongRun(errors, len(expected) - SETTLE_DECISIONS, first_error)


def random_pam3_run(path, dly_code, vth_codes, symbols, aggressor_symbols, noise_v, jitter_s, duty_s, seed, lag=0):
    """A long PAM3 read of the symbols with the aggressors on their own symbols, each path against its own
    threshold: LongRun counting wrong symbols (an upper decision without the lower one included) after the
    first SETTLE_DECISIONS."""
    values, sampled = _random_run_values(path, dly_code, vth_codes, symbols, aggressor_symbols, noise_v, jitter_s,
                                         duty_s, seed, lag)
    odd = np.arange(len(symbols)) % 2 == 1
    upper = np.where(odd, values[vth_codes[0]] > 0, values[vth_codes[2]] > 0)
    lower = np.where(odd, values[vth_codes[1]] > 0, values[vth_codes[3]] > 0)
    decided = np.where(upper & ~lower, 3, upper.astype(int) + lower.astype(int))
    wrong = np.nonzero(decided[SETTLE_DECISIONS:] != np.array(symbols)[sampled][SETTLE_DECISIONS:])[0]
    return LongRun(int(wrong.size), len(symbols) - SETTLE_DECISIONS,
                   int(wrong[0]) + SETTLE_DECISIONS if wrong.size else -1)
