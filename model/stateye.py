"""Statistical eye over random data"""

import math
from typing import NamedTuple

import numpy as np
from scipy import signal, special

from .longrun import TARGET_BER, opening
from .readpath import DAC_CODES, PATHS, _code

# 3b2s: the first symbol of a pair is low in 2 of the 8 pairs, and a low first symbol is never followed by low.
PAM3_FIRST = (2 / 8, 3 / 8, 3 / 8)
PAM3_SECOND = ((0.0, 0.5, 0.5), (1 / 3, 1 / 3, 1 / 3), (1 / 3, 1 / 3, 1 / 3))

BIN_V = 0.25e-3
NOISE_REACH = 9


class Edges(NamedTuple):
    """Filtered responses of one line to each change of symbol (prev, cur, samples, from lead samples before
    the launch), what each settles to, and the line's levels (zero for crosstalk)."""

    responses: np.ndarray
    settled: np.ndarray
    levels: np.ndarray
    lead: int


class Eye(NamedTuple):
    """An eye of one threshold per phase: its error ratio against the sampling offset, the 1e-12 opening in
    time around the trained instant, and the 1e-12 opening in threshold there (pad V, and at the preamp
    output)."""

    offsets_ui: np.ndarray
    ber: np.ndarray
    margin_ui: float
    left_ui: float
    right_ui: float
    height_v: float
    output_height_v: float


def filtered(path, values):
    """A response through the preamp's pole and the slicer's aperture, with the aperture's lead in front."""
    width = round(path.slicer.aperture_s / path.step_s)
    lead = width // 2 + 1
    extended = np.concatenate((np.zeros(lead), np.asarray(values, dtype=float), np.full(width + 1, values[-1])))
    alpha = 1 - math.exp(-path.step_s / path.preamp.tau_s)
    smooth = signal.lfilter([alpha], [1, alpha - 1], extended)
    if width > 1:
        running = np.concatenate(([0.0], np.cumsum(smooth)))
        start = width // 2
        centred = np.empty_like(smooth)
        for index in range(smooth.size):
            low, high = max(index - start, 0), min(index - start + width, smooth.size)
            centred[index] = (running[high] - running[low]) / (high - low)
        smooth = centred
    return smooth[:extended.size - width - 1], lead


def victim_edges(path, levels_v, arrivals):
    """Edges of the victim: a change into each symbol takes the unit shape of that symbol's source."""
    swing = path.high_v - path.low_v
    shapes = {"rise": path.rise_v / swing, "fall": -path.fall_v / swing}
    count = len(levels_v)
    filtered_shapes = {kind: filtered(path, shape) for kind, shape in shapes.items()}
    lead = filtered_shapes["rise"][1]
    size = max(response.size for response, _ in filtered_shapes.values())
    responses = np.zeros((count, count, size))
    settled = np.zeros((count, count))
    for prev in range(count):
        for cur in range(count):
            change = levels_v[cur] - levels_v[prev]
            shape = filtered_shapes[arrivals[cur]][0]
            responses[prev, cur, :shape.size] = change * shape
            responses[prev, cur, shape.size:] = change * shape[-1]
            settled[prev, cur] = change
    return Edges(responses, settled, np.asarray(levels_v, dtype=float), lead)


def aggressor_edges(path, aggressor, fractions, arrivals):
    """Crosstalk of one aggressor for each change of its symbol, scaled from its full-swing rise and fall."""
    count = len(fractions)
    rise, lead = filtered(path, aggressor.rise_v)
    fall, _ = filtered(path, aggressor.fall_v)
    size = max(rise.size, fall.size)
    responses = np.zeros((count, count, size))
    for prev in range(count):
        for cur in range(count):
            change = fractions[cur] - fractions[prev]
            shape = rise if arrivals[cur] == "rise" else -fall
            responses[prev, cur, :shape.size] = change * shape
            responses[prev, cur, shape.size:] = change * shape[-1]
    return Edges(responses, np.zeros((count, count)), np.zeros(count), lead)


def nrz_transitions(position):
    return np.full((2, 2), 0.5)


def pam3_transitions(first_even):
    """Transition matrices of 3b2s symbols, position 0 being the first of a pair when first_even is true."""
    def transitions(position):
        if (position % 2 == 0) == first_even:
            return np.tile(PAM3_FIRST, (3, 1))
        return np.array(PAM3_SECOND)
    return transitions


def contributions(edges, instant_samples, positions, samples_per_ui):
    """Each edge's departure from its settled change at the instant: (positions, prev, cur)."""
    index = instant_samples - np.asarray(positions) * samples_per_ui + edges.lead
    count = edges.responses.shape[0]
    grid = np.arange(edges.responses.shape[2])
    found = np.empty((len(positions), count, count))
    for prev in range(count):
        for cur in range(count):
            response = edges.responses[prev, cur]
            found[:, prev, cur] = np.interp(index, grid, response, left=0.0, right=response[-1])
    return found - edges.settled[None, :, :]


def shifted(histogram, change_v, out):
    """Add histogram moved by change_v into out, split between the two nearest bins."""
    where = change_v / BIN_V
    whole = math.floor(where)
    share = where - whole
    size = histogram.size
    for offset, weight in ((whole, 1 - share), (whole + 1, share)):
        if weight == 0 or abs(offset) >= size:
            continue
        if offset >= 0:
            out[offset:] += weight * histogram[:size - offset]
        else:
            out[:size + offset] += weight * histogram[-offset:]


def chain(edges, instant_samples, positions, samples_per_ui, transitions, start, forced):
    """Histograms of the summed edge departures at the instant, joint with each final symbol and each forced
    choice, and their bin count: ({forced symbols: (symbols, bins)}, bins). forced maps a position to the
    symbols tried there. Value 0 sits in bin bins // 2."""
    count = len(start)
    found = contributions(edges, instant_samples, positions, samples_per_ui)
    bins = 2 * int(math.ceil(np.sum(np.max(np.abs(found), axis=(1, 2))) / BIN_V)) + 8
    states = np.zeros((count, bins))
    states[:, bins // 2] = start
    branches = {(): states}
    for row, position in enumerate(positions):
        matrix = transitions(position)
        grown = {}
        for key, states in branches.items():
            new = np.zeros_like(states)
            for cur in range(count):
                for prev in range(count):
                    if matrix[prev, cur] > 0 and states[prev].any():
                        shifted(matrix[prev, cur] * states[prev], found[row, prev, cur], new[cur])
            if position in forced:
                for symbol in forced[position]:
                    kept = np.zeros_like(new)
                    kept[symbol] = new[symbol]
                    grown[key + (symbol,)] = kept
            else:
                grown[key] = new
        branches = grown
    return branches, bins


class Link:
    """What the statistical eye needs of a read path at its trained codes: the victim's and aggressors' edges
    and the data's statistics."""

    def __init__(self, path, victim, aggressors, transitions, start):
        self.path = path
        self.victim = victim
        self.aggressors = aggressors
        self.transitions = transitions
        self.start = np.asarray(start, dtype=float)


class Case(NamedTuple):
    """One eye to judge: whether a forced choice and final symbol should decide above its threshold, the
    threshold and input-referred noise of each choice on each phase (V), and the preamp's gain there."""

    wanted: object
    threshold: object
    noise: object
    gain: float


def transfer_zero(path, code):
    """Where the static transfer at a code crosses zero (pad less threshold, V) and its slope there."""
    output = path.transfer_at(path.dac_v[code])
    crossing = np.nonzero((output[:-1] <= 0) & (output[1:] > 0))[0]
    if crossing.size != 1:
        raise ValueError(f"the preamp's transfer at code {code} does not cross zero once")
    low = int(crossing[0])
    x = path.preamp.input_v
    zero = x[low] - output[low] * (x[low + 1] - x[low]) / (output[low + 1] - output[low])
    slope = (output[low + 1] - output[low]) / (x[low + 1] - x[low])
    return float(zero), float(slope)


def effective_thresholds(path, vth_codes):
    """Each path's threshold at the pad (DAC level, slicer offset and the transfer's own zero) and gain."""
    if len(vth_codes) != PATHS:
        raise ValueError(f"vth_codes: {PATHS} codes needed, not {len(vth_codes)}")
    thresholds, gains = [], []
    for code in vth_codes:
        code = _code(code, DAC_CODES, "vth_code")
        zero, slope = transfer_zero(path, code)
        thresholds.append(float(path.dac_v[code] + path.slicer.offset_v + zero))
        gains.append(slope)
    return thresholds, gains


def instants(path, dly_code, lag=0):
    """Sampling instant of an even (rckb) and an odd (rck) decision after the launch of the symbol it samples,
    in samples of the path's grid."""
    origin = path._origin_samples(dly_code, lag)
    sampled = path.sampled_indices(dly_code, lag, 2)
    return [origin + decision * path.samples_per_ui - sampled[decision] * path.samples_per_ui
            for decision in range(2)]


def decision_tables(link, instant_samples, first_even, forced):
    """The victim's histograms at one instant with each aggressor's own spread added."""
    spu = link.path.samples_per_ui
    # An instant before the sampled symbol's launch still carries that symbol, whose edge has not begun.
    last = max(int(math.floor((instant_samples + link.victim.lead) / spu)), max(forced, default=0))
    first = last - int(math.ceil(link.victim.responses.shape[2] / spu)) - 1
    positions = list(range(first, last + 1))
    transitions = link.transitions(first_even)
    branches, bins = chain(link.victim, instant_samples, positions, spu, transitions, link.start, forced)

    # aggressors, each on its own data
    for edges in link.aggressors:
        alone, size = chain(edges, instant_samples, positions, spu, transitions, link.start, {})
        total = alone[()].sum(axis=0)
        used = np.nonzero(total > 0)[0]
        spread, centre = total[used[0]:used[-1] + 1], size // 2 - used[0]
        pad = max(centre, spread.size - 1 - centre)
        for key, states in branches.items():
            widened = np.zeros((states.shape[0], bins + 2 * pad))
            for row, histogram in enumerate(states):
                widened[row, pad - centre:pad - centre + bins + spread.size - 1] = np.convolve(histogram, spread)
            branches[key] = widened
        bins += 2 * pad
    return branches, bins


class Tails:
    """For each forced choice and final symbol, the probability that value plus noise lies below or above a
    threshold."""

    def __init__(self, branches, bins, levels):
        self.branches, self.bins, self.levels = branches, bins, levels
        self._found = {}

    def _tails(self, key, final, noise_v):
        name = (key, final, round(noise_v / BIN_V, 6))
        if name not in self._found:
            width = noise_v / BIN_V
            reach = int(math.ceil(NOISE_REACH * width))
            kernel = np.exp(-0.5 * (np.arange(-reach, reach + 1) / width) ** 2)
            spread = np.convolve(self.branches[key][final], kernel / kernel.sum())
            self._found[name] = (np.cumsum(spread), np.cumsum(spread[::-1])[::-1], reach)
        return self._found[name]

    def error(self, case, phase, change_v=0.0):
        """The probability of a wrong decision for a case on a phase, its thresholds moved by change_v (a
        number or an array)."""
        total = 0.0
        for key, states in self.branches.items():
            for final in range(states.shape[0]):
                if not states[final].any():
                    continue
                below, above, reach = self._tails(key, final, case.noise(key, phase))
                threshold = case.threshold(key, phase) + np.asarray(change_v)
                position = (threshold - self.levels[final]) / BIN_V + self.bins // 2 + reach
                grid = np.arange(below.size)
                if case.wanted(key, final):
                    total = total + np.interp(position, grid, below, left=0.0, right=below[-1])
                else:
                    total = total + np.interp(position, grid, above, left=above[0], right=0.0)
        return total


def vertical(tails, case, phase, target, step_v=0.25e-3, reach_v=0.3):
    """The range of threshold moves around the trained thresholds whose error ratio stays under the target (V)."""
    changes = np.arange(-reach_v, reach_v + step_v / 2, step_v)
    ratios = tails.error(case, phase, changes)
    centre = changes.size // 2
    if ratios[centre] > target:
        return 0.0
    low = centre
    while low > 0 and ratios[low - 1] <= target:
        low -= 1
    high = centre
    while high < changes.size - 1 and ratios[high + 1] <= target:
        high += 1
    return (high - low) * step_v


def eyes(link, dly_code, cases, forced, jitter_s, duty_s=0.0, lag=0, first_even=(True, False), step_ui=0.01,
         span_ui=0.6, target=TARGET_BER):
    """An Eye for each case: the error ratio against the sampling offset, each phase (even on rckb, odd on
    rck) half the duty error to its own side, averaged over the phases and spread by Gaussian jitter, and the
    vertical opening at the trained instant."""
    path = link.path
    spu = path.samples_per_ui
    offsets = np.arange(-span_ui, span_ui + step_ui / 2, step_ui)
    starts = instants(path, dly_code, lag)
    grid = min(step_ui, jitter_s / path.ui_s / 4) if jitter_s > 0 else step_ui
    fine = np.arange(-span_ui, span_ui + grid / 2, grid)
    curves = [[] for _ in cases]
    heights = [[] for _ in cases]
    for phase in range(2):
        shift = (duty_s / 2 if phase else -duty_s / 2) / path.ui_s
        ratios = [[] for _ in cases]
        for offset in offsets:
            branches, bins = decision_tables(link, starts[phase] + (offset + shift) * spu, first_even[phase], forced)
            tails = Tails(branches, bins, link.victim.levels)
            for index, case in enumerate(cases):
                ratios[index].append(float(tails.error(case, phase)))
        branches, bins = decision_tables(link, starts[phase] + shift * spu, first_even[phase], forced)
        tails = Tails(branches, bins, link.victim.levels)
        for index, case in enumerate(cases):
            logs = np.log10(np.maximum(ratios[index], 1e-300))
            curves[index].append(10 ** np.interp(fine, offsets, logs))
            heights[index].append(vertical(tails, case, phase, target))

    found = []
    for index, case in enumerate(cases):
        ber = np.mean(curves[index], axis=0)
        times = fine
        if jitter_s > 0:
            reach = int(math.ceil(8 * jitter_s / path.ui_s / grid))
            kernel = np.exp(-0.5 * (grid * np.arange(-reach, reach + 1) * path.ui_s / jitter_s) ** 2)
            ber = np.convolve(ber, kernel / kernel.sum(), mode="valid")
            times = fine[reach:fine.size - reach]
        left, right = opening(times, ber, target)
        height = min(heights[index])
        found.append(Eye(times, ber, left + right, left, right, height, height * case.gain))
    return found


# links of the two modes

def nrz_eye(path, dly_code, vth_codes, noise_v, jitter_s, duty_s=0.0, offset_v=0.0, lag=0, step_ui=0.01):
    """The DFE receiver's eye on random data with the aggressors on their own random data. Each decision is
    judged against the threshold of the path that its previous bit selects (taken as decided right), with the
    trimmed offset's residue added to every threshold with the worse of its two signs."""
    thresholds, gains = effective_thresholds(path, vth_codes)
    victim = victim_edges(path, (path.low_v, path.high_v), ("fall", "rise"))
    aggressors = [aggressor_edges(path, aggressor, (0.0, 1.0), ("fall", "rise")) for aggressor in path.crosstalk]
    link = Link(path, victim, aggressors, lambda first_even: nrz_transitions, (0.5, 0.5))

    # even decisions use paths 2 (after a one) and 3, odd ones paths 0 and 1
    def chosen(key, phase):
        return (2 if phase == 0 else 0) + (0 if key[0] else 1)

    cases = [Case(lambda key, final: key[1] == 1,
                  lambda key, phase, sign=sign: thresholds[chosen(key, phase)] + sign * offset_v,
                  lambda key, phase: noise_v / gains[chosen(key, phase)], min(gains)) for sign in (1, -1)]
    found = eyes(link, dly_code, cases, {-1: (0, 1), 0: (0, 1)}, jitter_s, duty_s, lag, step_ui=step_ui)
    return min(found, key=lambda result: result.margin_ui)


def pam3_eyes(path, dly_code, vth_codes, noise_v, jitter_s, duty_s=0.0, offset_v=0.0, lag=0, first_even=None,
              step_ui=0.02):
    """(upper, lower) eyes of the PAM3 receiver, each path against its own threshold, on 3b2s data with the
    aggressors on their own 3b2s data. first_even says whether an even (rckb) decision samples the first
    symbol of a pair; by default both alignments are run and the worse kept. Each eye keeps the worse sign of
    the offset's residue."""
    thresholds, gains = effective_thresholds(path, vth_codes)
    victim = victim_edges(path, path.levels_v, path.arrivals)
    fractions = (path.levels_v - path.levels_v[0]) / (path.levels_v[-1] - path.levels_v[0])
    aggressors = [aggressor_edges(path, aggressor, fractions, path.arrivals) for aggressor in path.crosstalk]
    link = Link(path, victim, aggressors, pam3_transitions, PAM3_FIRST)
    cases = []
    for even_path, odd_path, above in ((2, 0, 2), (3, 1, 1)):
        paths = (even_path, odd_path)
        for sign in (1, -1):
            cases.append(Case(lambda key, final, above=above: key[0] >= above,
                              lambda key, phase, paths=paths, sign=sign: thresholds[paths[phase]] + sign * offset_v,
                              lambda key, phase, paths=paths: noise_v / gains[paths[phase]],
                              min(gains[even_path], gains[odd_path])))
    alignments = [(True, False), (False, True)] if first_even is None else [(first_even, not first_even)]
    found = []
    for alignment in alignments:
        found.append(eyes(link, dly_code, cases, {0: (0, 1, 2)}, jitter_s, duty_s, lag, alignment, step_ui))
    upper = min((result[index] for result in found for index in (0, 1)), key=lambda result: result.margin_ui)
    lower = min((result[index] for result in found for index in (2, 3)), key=lambda result: result.margin_ui)
    return upper, lower
