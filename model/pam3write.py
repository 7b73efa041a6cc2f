"""PAM3 write at the DRAM end from the driver's transition responses"""

import numpy as np
from scipy.optimize import linprog

from . import pam3
from .params import finite_number

UI_S = 500e-12
SAMPLES_PER_UI = 32

# The DRAM end decides at these fractions of VDDQ.
LOWER_THRESHOLD = 0.55
UPPER_THRESHOLD = 0.85

# States visited in turn so that every one of the six transitions happens once: mid, low, high, mid, high, low, mid.
TRANSITION_SEQUENCE = (1, 0, 2, 1, 2, 0, 1)
TRANSITIONS = tuple((a, b) for a in range(3) for b in range(3) if a != b)


class Responses:
    """The DRAM end's settled level in each state, and its response to each transition as the departure from
    the level it leaves, every ui_s / samples_per_ui from the launch of the new symbol."""

    def __init__(self, levels_v, responses_v, ui_s=UI_S, samples_per_ui=SAMPLES_PER_UI):
        self.levels_v = np.array([finite_number(level, "levels_v") for level in levels_v])
        if self.levels_v.size != 3 or not self.levels_v[0] < self.levels_v[1] < self.levels_v[2]:
            raise ValueError("levels_v: three rising levels needed")
        if set(responses_v) != set(TRANSITIONS):
            raise ValueError("responses_v: one response for each of the six transitions needed")
        self.responses_v = {key: np.asarray(value, dtype=float) for key, value in responses_v.items()}
        sizes = {value.size for value in self.responses_v.values()}
        if len(sizes) != 1 or sizes.pop() < 2 * samples_per_ui:
            raise ValueError("responses_v: responses of one length and at least two UIs needed")
        if any(not np.all(np.isfinite(value)) for value in self.responses_v.values()):
            raise ValueError("responses_v: non-finite value")
        self.ui_s, self.samples_per_ui = ui_s, samples_per_ui

    @classmethod
    def from_steps(cls, t, v, symbols, launches_s, ui_s=UI_S, settled_s=None, samples_per_ui=SAMPLES_PER_UI):
        """Responses from one waveform that holds each symbol in turn, symbol k + 1 launched at launches_s[k].

        Each level is the mean over settled_s before the steps that leave it (and the waveform's end for the last
        symbol), and where a state is left twice the two levels must agree within 1% of the swing.
        """
        t, v = np.asarray(t, dtype=float), np.asarray(v, dtype=float)
        symbols = list(symbols)
        launches_s = np.asarray(launches_s, dtype=float)
        if len(launches_s) != len(symbols) - 1:
            raise ValueError(f"{len(symbols)} symbols need {len(symbols) - 1} launches")
        if t.size < 2 or t.size != v.size or np.any(np.diff(t) <= 0) or not np.all(np.isfinite(v)):
            raise ValueError("the waveform must be finite with rising time")
        dwell = np.diff(np.r_[launches_s, t[-1]])
        settled_s = ui_s if settled_s is None else settled_s
        if launches_s[0] - settled_s < t[0] or np.any(dwell <= settled_s + 2 * ui_s):
            raise ValueError("each symbol must be held longer than the settled window and two UIs")

        # settled levels
        ends = np.r_[launches_s, t[-1]]
        found = {symbol: [] for symbol in range(3)}
        for symbol, end in zip(symbols, ends):
            inside = (t >= end - settled_s) & (t <= end)
            found[symbol].append(float(np.mean(v[inside])))
        if any(not values for values in found.values()):
            raise ValueError("every symbol must be held at least once")
        levels = [float(np.mean(found[symbol])) for symbol in range(3)]
        swing = levels[2] - levels[0]
        for symbol, values in found.items():
            if max(values) - min(values) > 0.01 * abs(swing):
                raise ValueError(f"symbol {symbol} settles at {min(values):.4g} and {max(values):.4g} V, so the "
                                 "dwell is too short")

        # each transition from its launch
        length = int(np.floor(np.min(dwell) / ui_s)) - 1
        offsets = np.arange(length * samples_per_ui) * ui_s / samples_per_ui
        responses = {}
        for index, launch in enumerate(launches_s):
            key = (symbols[index], symbols[index + 1])
            if key[0] == key[1]:
                raise ValueError("a step must change the symbol")
            if key in responses:
                raise ValueError(f"transition {key} appears twice")
            responses[key] = np.interp(launch + offsets, t, v) - levels[key[0]]
        return cls(levels, responses, ui_s, samples_per_ui)

    def waveform(self, symbols, initial=None):
        """(t, v) at the DRAM end for symbols launched every UI from t = 0 after a long run of initial (the first
        symbol by default), until the last response ends."""
        symbols = list(pam3._symbols(symbols))
        initial = symbols[0] if initial is None else initial
        length = next(iter(self.responses_v.values())).size
        samples = len(symbols) * self.samples_per_ui + length
        v = np.full(samples, self.levels_v[initial])
        previous = initial
        for index, symbol in enumerate(symbols):
            if symbol != previous:
                start = index * self.samples_per_ui
                response = self.responses_v[(previous, symbol)]
                v[start:start + length] += response
                v[start + length:] += self.levels_v[symbol] - self.levels_v[previous]
            previous = symbol
        return np.arange(samples) * self.ui_s / self.samples_per_ui, v

    def latency_s(self):
        """The mean time from launch to the half-way crossing of the six responses."""
        crossings = []
        for (a, b), response in self.responses_v.items():
            shape = response / (self.levels_v[b] - self.levels_v[a])
            index = int(np.argmax(shape > 0.5))
            if index == 0:
                raise ValueError(f"the response of transition {(a, b)} never crosses half-way after launch")
            fraction = (0.5 - shape[index - 1]) / (shape[index] - shape[index - 1])
            crossings.append((index - 1 + fraction) * self.ui_s / self.samples_per_ui)
        return float(np.mean(crossings))

    def unit_step(self):
        """The mean of the six responses, each over its own change of level: a linear step of the write."""
        shapes = [response / (self.levels_v[b] - self.levels_v[a]) for (a, b), response in self.responses_v.items()]
        return np.mean(shapes, axis=0)


def pulses(step, samples_per_ui, phase):
    """The pulse response at one phase (sample within the UI) from a unit step, one value per UI."""
    count = step.size // samples_per_ui
    sampled = step[phase::samples_per_ui][:count]
    return np.diff(np.r_[0.0, sampled])


def best_table(responses, symbols, vddq, memory=2, phases=None):
    """(margin_v, table_v, phase) of the best table of driver levels on the last memory symbols.

    Each UI the driver takes the level of a table indexed by the current symbol and the memory - 1 symbols
    before it, within the driver's own low and high levels, and the DRAM end follows the linear step of the
    responses. The margin is the smallest distance of any symbol from the far side of either fixed threshold
    over a periodic pattern, at the best sampling phase; memory 1 places the three levels alone, and memory 2
    is a one-symbol post tap of any weights.
    """
    symbols = np.array(pam3._symbols(symbols))
    if memory < 1:
        raise ValueError("memory must be at least 1")
    step = responses.unit_step()
    size, count = 3 ** memory, symbols.size
    state = sum(np.roll(symbols, delay) * 3 ** (memory - 1 - delay) for delay in range(memory))
    low, high = responses.levels_v[0], responses.levels_v[2]
    lower, upper = LOWER_THRESHOLD * vddq, UPPER_THRESHOLD * vddq
    best = (-np.inf, None, None)
    for phase in (range(0, responses.samples_per_ui, 2) if phases is None else phases):
        pulse = pulses(step, responses.samples_per_ui, phase)

        # DRAM level of each UI as a row of weights on the table, the step's last shortfall taken as settled
        rows = np.zeros((count, size))
        for delay, weight in enumerate(pulse):
            np.add.at(rows, (np.arange(count), np.roll(state, delay)), weight)
        rows[np.arange(count), state] += 1 - pulse.sum()

        # margin m: above a threshold, -row.x + m <= -level; below it, row.x + m <= level
        a_ub, b_ub = [], []
        for row, symbol in zip(rows, np.roll(symbols, int(np.argmax(pulse)))):
            for level, above in ((lower, symbol >= 1), (upper, symbol == 2)):
                a_ub.append(np.r_[-row if above else row, 1.0])
                b_ub.append(-level if above else level)
        found = linprog(np.r_[np.zeros(size), -1.0], A_ub=np.array(a_ub), b_ub=np.array(b_ub),
                        bounds=[(low, high)] * size + [(None, None)])
        if found.status != 0:
            raise ValueError(f"the search for a table failed at phase {phase}: {found.message}")
        if -found.fun > best[0]:
            best = (-found.fun, found.x[:size].reshape((3,) * memory), phase)
    return best


def table_margin(responses, symbols, vddq, table_v, phase=None):
    """The margin of a given table of levels (current symbol first) as best_table judges it, at one phase or at
    the best one."""
    if phase is None:
        return max(table_margin(responses, symbols, vddq, table_v, phase) for phase in range(responses.samples_per_ui))
    symbols = np.array(pam3._symbols(symbols))
    table_v = np.asarray(table_v, dtype=float)
    memory = table_v.ndim
    index = sum(np.roll(symbols, delay) * 3 ** (memory - 1 - delay) for delay in range(memory))
    levels = table_v.reshape(-1)[index]
    pulse = pulses(responses.unit_step(), responses.samples_per_ui, phase)
    v = sum(weight * np.roll(levels, delay) for delay, weight in enumerate(pulse)) + (1 - pulse.sum()) * levels

    # decisions lag the symbols by the main cursor
    symbols = np.roll(symbols, int(np.argmax(pulse)))
    lower, upper = LOWER_THRESHOLD * vddq, UPPER_THRESHOLD * vddq
    return min(lower - v[symbols == 0].max(), v[symbols >= 1].min() - lower,
               upper - v[symbols <= 1].max(), v[symbols == 2].min() - upper)


def post_tap_table(levels_v, weight):
    """Levels of a post tap that drives the mirror of the previous symbol with a share weight of the legs."""
    levels_v = np.asarray(levels_v, dtype=float)
    return np.array([[(1 - weight) * levels_v[current] + weight * levels_v[2 - previous] for previous in range(3)]
                     for current in range(3)])
