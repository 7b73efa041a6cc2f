"""Hazpod PAM3 lane after a mode change from NRZ."""

import dataclasses
import math

import numpy as np

from model import link, measure, pam3
from model.readpath import widest_window

from . import decks, padprobe, prbs, stimulus

UI_S = stimulus.UI_S
INVALID = 3

# Symbols compared each way, a little over the 127 that the rows ask for, and an even count so that the
# energy window holds whole 3-bit pairs.
BURST_SYMBOLS = 130

# The DRAM end decides write symbols at these fractions of VDDQ.
DRAM_LOWER = 0.55
DRAM_UPPER = 0.85

# The tracked thresholds and the passing window come from the model, so this also is where the logic's PAM3
# training will plug in.
CODES_SOURCE = "model midpoints and passing window (stands in for the logic's PAM3 training)"


# streams

def burst_symbols(count, state=0x7F):
    """3b2s symbols of a PRBS7 bit stream, pairs starting at symbol 0."""
    if count < 2 or count % 2:
        raise ValueError(f"a burst needs an even count of at least 2 symbols, not {count}")
    bits = prbs.prbs7(3 * count // 2, state)
    return pam3.encode(bits)


def aggressor_symbols(path, count):
    """Each aggressor's symbols as the model sends them, from the victim's symbol 0, repeated to count."""
    return [[pattern[index % len(pattern)] for index in range(count)] for pattern in path.aggressor_symbols]


# codes

def pam3_codes(path, symbols, nrz_delay_code):
    """(delay code, threshold codes, passing window) of PAM3 on the model.

    The thresholds are the model's tracked midpoints at the NRZ delay code, the delay code is the centre of the
    widest window that passes at those thresholds, and the thresholds are then tracked again at that code.
    """
    thresholds = tuple(path.midpoints(symbols, nrz_delay_code).threshold)
    first, length, delay_code = widest_window(path.passing_codes(symbols, thresholds))
    if delay_code is None:
        raise ValueError(f"no delay code passes PAM3 on the model at thresholds {thresholds}")
    thresholds = tuple(path.midpoints(symbols, delay_code).threshold)
    passing = path.passing_codes(symbols, thresholds)
    first, length, centre = widest_window(passing)
    if delay_code not in passing:
        raise ValueError(f"delay code {delay_code} fails PAM3 on the model once thresholds {thresholds} are tracked there")
    return delay_code, thresholds, (first, first + length - 1)


# symbol decisions

def symbol_of(lower, upper):
    """The symbol of two thermometer bits; an upper 1 with a lower 0 is no symbol and returns INVALID."""
    if upper and not lower:
        return INVALID
    return int(lower) + int(upper)


def check_symbols(symbols, name, allowed=(0, 1, 2)):
    try:
        values = [int(value) for value in symbols]
    except (TypeError, ValueError):
        raise ValueError(f"{name}: not a sequence of symbols") from None
    if any(value not in allowed for value in values):
        raise ValueError(f"{name}: a value outside {allowed}")
    return values


def compare_symbols(sent, received, max_lag, min_symbols=127):
    """(errors, symbols compared, lag) where received[lag + n] best matches sent[n], over the sent symbols
    that the received ones cover; an invalid received symbol counts as an error.

    Every lag is scored over the same symbols, and two lags with the fewest errors raise.
    """
    sent = check_symbols(sent, "sent")
    received = check_symbols(received, "received", (0, 1, 2, INVALID))
    if isinstance(max_lag, bool) or not isinstance(max_lag, (int, np.integer)) or max_lag < 0:
        raise ValueError("max_lag must be a non-negative integer")
    count = min(len(sent), len(received) - max_lag)
    if count < min_symbols:
        raise ValueError(f"only {max(count, 0)} symbols can be compared at every lag, {min_symbols} needed")

    # score every lag
    sent_array, received_array = np.array(sent), np.array(received)
    scores = [int(np.count_nonzero(sent_array[:count] != received_array[lag:lag + count])) for lag in range(max_lag + 1)]
    fewest = min(scores)
    best = [lag for lag, score in enumerate(scores) if score == fewest]
    if len(best) > 1:
        raise ValueError(f"ambiguous alignment: lags {best} each give {fewest} errors")
    lag = best[0]

    # count over all that was received
    compared = min(len(sent), len(received) - lag)
    errors = int(np.count_nonzero(sent_array[:compared] != received_array[lag:lag + compared]))
    return errors, compared, lag


def received_symbols(wave, vdd, clock_edges_s, sample_before_s):
    """Symbols of the q (lower) and u (upper) outputs at each phy_clk edge given, q0 and u0 first."""
    symbols = []
    for instant in clock_edges_s:
        for bit in range(8):
            lower = np.interp(instant - sample_before_s, wave["time"], wave[f"q{bit}"]) > vdd / 2
            upper = np.interp(instant - sample_before_s, wave["time"], wave[f"u{bit}"]) > vdd / 2
            symbols.append(symbol_of(lower, upper))
    return symbols


# eyes

def eye_labels(symbols):
    """(lower, upper) decisions that each threshold must make, one per symbol."""
    symbols = np.array(check_symbols(symbols, "symbols"))
    return (symbols >= 1).astype(np.int8), (symbols == 2).astype(np.int8)


def one_eye(t, waveforms, labels, keep, ui_s, start_s, level_v):
    one_half, zero_half, width, centre = measure.eye_at_level(t, waveforms, labels, [keep] * len(waveforms), ui_s,
                                                              start_s, level_v)
    # A closed eye's height is its worse half, which is negative, rather than a sum that can look open.
    height = one_half + zero_half if min(one_half, zero_half) > 0 else min(one_half, zero_half)
    return {"one_half_v": one_half, "zero_half_v": zero_half, "height_v": height, "width_s": width, "centre_s": centre}


def level_eyes(t, lower_waveforms, upper_waveforms, symbols, ui_s, start_s, lower_level_v, upper_level_v, settle=8):
    """The lower and upper eyes of a PAM3 stream, symbol k in the UI from start_s + k ui_s.

    The lower eye parts the mid and high symbols from the low ones at lower_level_v on every lower waveform,
    and the upper eye the high symbols from the mid and low ones at upper_level_v on every upper waveform.
    The first settle symbols are left out. Each eye has its own width and centre (from start_s).
    """
    lower, upper = eye_labels(symbols)
    keep = np.ones(lower.size, dtype=bool)
    keep[:settle] = False
    return {"lower": one_eye(t, lower_waveforms, lower, keep, ui_s, start_s, lower_level_v),
            "upper": one_eye(t, upper_waveforms, upper, keep, ui_s, start_s, upper_level_v)}


def fold_start_s(t, v, symbols, launch_s, ui_s):
    """Half a UI before the phase where v best follows the symbols."""
    return link.eye_start_s(t, v, np.array(check_symbols(symbols, "symbols")) / 2.0, launch_s, ui_s)


def sampling_centre_s(eyes):
    """The shared centre of open eyes, or else midway between the two eyes' own best phases."""
    try:
        return shared_centre_s(eyes), True
    except ValueError:
        return (eyes["lower"]["centre_s"] + eyes["upper"]["centre_s"]) / 2, False


def shared_centre_s(eyes):
    """The middle of the phases at which both eyes are open; raises if they share none."""
    spans = [(eye["centre_s"] - eye["width_s"] / 2, eye["centre_s"] + eye["width_s"] / 2) for eye in eyes.values()]
    first, last = max(span[0] for span in spans), min(span[1] for span in spans)
    if any(eye["width_s"] <= 0 for eye in eyes.values()) or last <= first:
        raise ValueError("the lower and upper eyes share no open phase")
    return (first + last) / 2


def sample_symbols(t, v, instants, lower_level_v, upper_level_v):
    """Symbols of a pad waveform at the instants, against its two thresholds."""
    lower = measure.sample_bits(t, v, instants, lower_level_v)
    upper = measure.sample_bits(t, v, instants, upper_level_v)
    return [symbol_of(low, high) for low, high in zip(lower, upper)]


# figures

def percent_errors(model_eyes, eyes):
    """Model against transistors on each eye's height and width, in percent of the transistors' figure."""
    figures = {}
    for name in ("upper", "lower"):
        for quantity, key in (("height", "height_v"), ("width", "width_s")):
            model, transistors = model_eyes[name][key], eyes[name][key]
            if not math.isfinite(model) or not math.isfinite(transistors):
                raise ValueError(f"{name} eye {quantity}: model {model!r}, transistors {transistors!r}")

            # A closed eye on transistors (a negative height, no width) still gives a figure that fails the row,
            # taken against the size of the transistors' figure, or against 1 mV or 1 ps where that is zero.
            floor = 1e-3 if key == "height_v" else 1e-12
            figures[f"pam3_model_{name}_{quantity}_error_pct"] = 100 * abs(model - transistors) / max(abs(transistors), floor)
    return figures


def eye_figures(prefix, eyes):
    return {f"{prefix}_{name}_height_mv": eyes[name]["height_v"] * 1e3 for name in ("upper", "lower")} | \
           {f"{prefix}_{name}_width_ps": eyes[name]["width_s"] * 1e12 for name in ("upper", "lower")}


def bits_of(symbols):
    """Bits that a symbol count carries, three for every two symbols."""
    if symbols < 2 or symbols % 2:
        raise ValueError(f"an energy window needs whole pairs, not {symbols} symbols")
    return 3 * symbols // 2


# decks

@dataclasses.dataclass
class Burst:
    """A PAM3 burst after the mode change: where it sits and what it sends."""

    mode_s: float
    first_ui: int
    preamble: int
    compared: int
    symbols: list
    delay_code: int
    threshold_codes: tuple

    @property
    def compared_symbols(self):
        return self.symbols[self.preamble:self.preamble + self.compared]


def burst(mode_s, first_ui, preamble, compared, tail, delay_code, threshold_codes):
    return Burst(mode_s, first_ui, preamble, compared, burst_symbols(preamble + compared + tail), delay_code,
                 tuple(threshold_codes))


def stepped_code(lines, prefix, width, before, after, at_s):
    """A static code's lines with each bit stepping from the code before to the code after at at_s."""
    replacements = {f"rcode_{prefix}{bit}": level_step(f"{prefix}{bit}", before >> bit & 1, after >> bit & 1, at_s)
                    for bit in range(width)}
    found = set()
    result = []
    for line in lines:
        name = line.split()[0] if line.strip() else ""
        if line.startswith(f"* {prefix} code "):
            result.append(f"* {prefix} code {before}, then {after} at the mode change")
        elif name in replacements:
            found.add(name)
            result += replacements[name]
        else:
            result.append(line)
    if len(found) != width:
        raise ValueError(f"code {prefix}: {len(found)} of {width} bit lines found in the deck")
    return result


def level_step(node, before, after, at_s):
    return stimulus.level_step(node, bool(before), bool(after), at_s)


def mode_change(lines, codes, plan):
    """Pin lines whose delay and threshold codes step from NRZ to PAM3 with pam3_en."""
    for path in range(4):
        lines = stepped_code(lines, f"vth{path}_", 7, codes.threshold_codes[path], plan.threshold_codes[path], plan.mode_s)
    return stepped_code(lines, "dly", 6, codes.delay_code, plan.delay_code, plan.mode_s)


def read_lines(codes, plan, nrz_bits, aggressors):
    """The pin reading NRZ bits up to the burst and then the burst's symbols, with pam3_en stepped at mode_s."""
    pin = mode_change(decks.read_pin(codes, pam3=decks.ModeStep(False, True, plan.mode_s)), codes, plan)
    victim = [2 * bit for bit in nrz_bits[:plan.first_ui]] + list(plan.symbols)
    return pin, decks.channel(codes, nrz_bits, aggressors, padprobe.DATA_START_S, read=True, victim_symbols=victim)


def words_of(bits):
    if len(bits) % 8:
        raise ValueError(f"{len(bits)} bits are not whole words")
    return [list(bits[index:index + 8]) for index in range(0, len(bits), 8)]


def write_lines(codes, plan, nrz_words, first_change_s):
    """The pin writing NRZ words, one idle word of ones, then the burst's symbols from the word at mode_s.

    The idle word's last bits are still in the serialiser when pam3_en steps, so they leave as mid symbols;
    they are never compared.
    """
    lower, upper = pam3.thermometer(plan.symbols + [1] * (-len(plan.symbols) % 8))
    words = [*nrz_words, [1] * 8, *words_of(lower)]
    upper_words = [[0] * 8 for _ in range(len(nrz_words) + 1)] + words_of(upper)
    pin = decks.write_pin(codes, words, first_change_s, upper_words, pam3=decks.ModeStep(False, True, plan.mode_s))
    return pin, len(words)


# measurements

def read_burst(wave, plan, nrz_offset, first_s, vdd, sample_before_s, max_lag=4):
    """(errors, symbols compared, lag) of the burst at the q and u outputs.

    The deserialiser keeps its latency across the mode change, so received symbol m is DRAM symbol
    nrz_offset + m, as in the NRZ stretch before it; the search allows max_lag either way.
    """
    edges = padprobe.edges(wave["time"], wave["ck4"], vdd / 2)
    edges = edges[(edges > first_s) & (edges < wave["time"][-1])]
    received = received_symbols(wave, vdd, edges, sample_before_s)
    start = plan.first_ui + plan.preamble - nrz_offset - max_lag
    if start < 0:
        raise ValueError(f"the burst's first compared symbol lies {-start} symbols before the first received one")
    errors, compared, lag = compare_symbols(plan.compared_symbols, received[start:], 2 * max_lag,
                                            min_symbols=min(127, plan.compared))
    return errors, compared, lag - max_lag


def preamp_eyes(t, outputs, plan):
    """Both eyes at the preamp outputs over the burst, each path at its own threshold (0 V); t from symbol 0."""
    symbols = plan.symbols[:plan.preamble + plan.compared]
    start = fold_start_s(t, outputs[0], symbols, 0.0, UI_S)
    return level_eyes(t, [outputs[1], outputs[3]], [outputs[0], outputs[2]], symbols, UI_S, start, 0.0, 0.0,
                      settle=plan.preamble)


def pad_burst(t, v, plan, launch_s, lower_v, upper_v, margin=2):
    """(errors, symbols compared, eyes) of the burst at a pad sampled at the centre of its own eye, the
    symbols' launch known within a UI.

    Where the two eyes share no open phase, the pad is sampled midway between their best phases, so that the
    errors are still counted.
    """
    symbols = plan.symbols[:plan.preamble + plan.compared]
    start = fold_start_s(t, v, symbols, launch_s - UI_S, UI_S)
    eyes = level_eyes(t, [v], [v], symbols, UI_S, start, lower_v, upper_v, settle=plan.preamble)
    centre, shared = sampling_centre_s(eyes)
    if not shared:
        print(f"lane: the eyes at {lower_v:.3f} and {upper_v:.3f} V share no open phase, so the pad is sampled midway "
              "between their best phases", flush=True)
    instants = start + centre + UI_S * np.arange(plan.preamble - margin, plan.preamble + plan.compared + margin)
    received = sample_symbols(t, v, instants, lower_v, upper_v)
    errors, compared, lag = compare_symbols(plan.compared_symbols, received, 2 * margin, min_symbols=min(127, plan.compared))
    if lag != margin:
        raise ValueError(f"the burst sampled at its eye's centre matches {lag - margin} symbols from where it was folded")
    return errors, compared, eyes


def per_bit(split, symbols):
    """Energies per UI turned into energies per PAM3 bit."""
    return {name: value * symbols / bits_of(symbols) for name, value in split.items()}
