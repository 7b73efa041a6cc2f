"""Read path bit by bit"""

import math
from typing import NamedTuple

import numpy as np
from scipy import signal

from .link import Preamp
from .params import finite_number

DAC_CODES = 128
DELAY_CODES = 64
PATHS = 4

# DFE condition of each path: the previous decision that selects it
PATH_PREVIOUS = (1, 0, 1, 0)


def _samples(values, name, size=None, least=2):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise ValueError(f"{name}: not a list of numbers") from None
    if array.ndim != 1:
        raise ValueError(f"{name}: not a list of numbers")
    if size is not None and array.size != size:
        raise ValueError(f"{name}: {array.size} values where {size} were expected")
    if array.size < least:
        raise ValueError(f"{name}: {array.size} values, at least {least} needed")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name}: non-finite value")
    return array


def _bits(pattern):
    bits = tuple(int(bit) for bit in pattern)
    if not bits or any(bit not in (0, 1) for bit in bits):
        raise ValueError("pattern must be a non-empty sequence of 0 and 1")
    return bits


def _code(value, count, name):
    if isinstance(value, bool) or not isinstance(value, (int, np.integer)) or not 0 <= value < count:
        raise ValueError(f"{name} must be an integer from 0 to {count - 1}, not {value!r}")
    return int(value)


class Midpoints(NamedTuple):
    """Tracked DAC codes of each path for the upper (current bit 1) and lower (0) level, and the thresholds.

    A code of 0 or 127 means the tracker ran into the end of the DAC.
    """

    upper: tuple
    lower: tuple
    threshold: tuple


class ReadPath:
    """Pad, preamp, threshold DAC and latch clock of one pin, with the DRAM sending a periodic pattern."""

    def __init__(self, ui_s, pulse_v, pulse_step_s, low_v, preamp, dac_v, delay_s, clock_edge_s, data_start_s,
                 phy_clk_latency_s=0.0):
        self.ui_s = finite_number(ui_s, "read.ui_s", positive=True)
        self.pulse_v = _samples(pulse_v, "read.pulse_v")
        self.pulse_step_s = finite_number(pulse_step_s, "read.pulse_step_s", positive=True)
        self.low_v = finite_number(low_v, "read.low_v")
        self.preamp = Preamp((_samples(preamp.input_v, "read.preamp.input_v"),
                              _samples(preamp.output_v, "read.preamp.output_v")),
                             finite_number(preamp.tau_s, "read.preamp.tau_s", positive=True),
                             finite_number(preamp.delay_s, "read.preamp.delay_s"))
        if self.preamp.input_v.size != self.preamp.output_v.size:
            raise ValueError("read.preamp: input_v and output_v differ in length")
        if np.any(np.diff(self.preamp.input_v) <= 0):
            raise ValueError("read.preamp.input_v: must increase")
        self.dac_v = _samples(dac_v, "read.dac_v", DAC_CODES)
        self.delay_s = _samples(delay_s, "read.delay_s", DELAY_CODES)
        self.clock_edge_s = finite_number(clock_edge_s, "read.clock_edge_s")
        self.data_start_s = finite_number(data_start_s, "read.data_start_s")
        self.phy_clk_latency_s = finite_number(phy_clk_latency_s, "read.phy_clk_latency_s")

        # put the pulse on a grid that divides the UI
        self.samples_per_ui = max(2, round(self.ui_s / self.pulse_step_s))
        self.step_s = self.ui_s / self.samples_per_ui
        span = self.pulse_step_s * (self.pulse_v.size - 1)
        grid = self.step_s * np.arange(int(math.floor(span / self.step_s + 1e-9)) + 1)
        self._pulse = np.interp(grid, self.pulse_step_s * np.arange(self.pulse_v.size), self.pulse_v)
        self._alpha = 1 - math.exp(-self.step_s / self.preamp.tau_s)
        self._identities = {}
        self._pads = []
        self._outputs = {}

    # pad and preamp over one period

    def _source(self, pattern=None, level_v=None):
        if level_v is not None:
            return ("level", finite_number(level_v, "level_v"))
        return ("bits", _bits(pattern))

    def _identity(self, source):
        """A small number for a source, so that the per-code tables are found without hashing a pattern."""
        if source not in self._identities:
            self._identities[source] = len(self._identities)
            self._pads.append(self._pad(source))
        return self._identities[source]

    def _pad(self, source):
        kind, value = source
        if kind == "level":
            return np.full(self.samples_per_ui, value)
        bits = np.array(value, dtype=float)
        size = bits.size * self.samples_per_ui

        # fold the pulse onto one period, then convolve circularly bit by bit
        folded = np.zeros(-(-self._pulse.size // size) * size)
        folded[:self._pulse.size] = self._pulse
        folded = folded.reshape(-1, size).sum(axis=0).reshape(bits.size, self.samples_per_ui)
        spectrum = np.fft.fft(bits)[:, None] * np.fft.fft(folded, axis=0)
        return self.low_v + np.fft.ifft(spectrum, axis=0).real.ravel()

    def pad_period(self, source):
        """The pad over one period in periodic steady state, from the launch of bit 0, every step_s."""
        return self._pads[self._identity(source)]

    def output_period(self, source, code):
        """The preamp output against DAC code over one period (before the preamp's delay), as a list with
        the first sample repeated at the end."""
        return self._output(self._identity(source), code)

    def _output(self, identity, code):
        key = (identity, code)
        if key in self._outputs:
            return self._outputs[key]
        static = np.interp(self._pads[identity] - self.dac_v[code], self.preamp.input_v, self.preamp.output_v)

        # one pole in periodic steady state: the state that repeats after one period
        decay = 1 - self._alpha
        response, _ = signal.lfilter([self._alpha], [1, -decay], static, zi=[0.0])
        repeat = response[-1] / (1 - decay ** static.size)
        response = response + repeat * decay ** np.arange(1, static.size + 1)
        table = response.tolist() + [response[0]]
        self._outputs[key] = table
        return table

    def _origin_samples(self, dly_code, lag):
        """Where the first latch edge falls in the pattern's period of the preamp output, in samples."""
        instant = (self.clock_edge_s + self.delay_s[dly_code] + self.ui_s - self.data_start_s - lag * self.ui_s
                   - self.preamp.delay_s)
        return instant / self.step_s

    def _positions(self, source, dly_code, lag, count):
        """(index, fraction) of decisions 0 .. count-1 in the output tables."""
        size = len(self.pad_period(source))
        origin = self._origin_samples(dly_code, lag)
        whole = math.floor(origin)
        fraction = origin - whole
        return [(whole + decision * self.samples_per_ui) % size for decision in range(count)], fraction

    # streams

    def stream(self, pattern, lag=0):
        return ReadStream(self, self._source(pattern), lag)

    def stuck_stream(self, level_v=0.0):
        """A line held at a fixed voltage."""
        return ReadStream(self, self._source(level_v=level_v), 0)

    def silent_stream(self):
        """A DRAM that drives nothing: the pad rests at the termination level, as for a run of ones."""
        return ReadStream(self, self._source((1,)), 0)

    # expected results

    def sampled_bits(self, pattern, dly_code, lag=0, count=None):
        """Index of the pattern bit whose main cursor each decision samples."""
        bits = _bits(pattern)
        count = 2 * len(bits) if count is None else count
        decay = 1 - self._alpha
        cursor = signal.lfilter([self._alpha], [1, -decay], self._pulse)
        indices = []
        for decision in range(count):
            instant = self._origin_samples(dly_code, lag) + decision * self.samples_per_ui
            cycles, phase = divmod(instant, self.samples_per_ui)
            points = np.arange(phase, cursor.size - 1, self.samples_per_ui)
            main = int(np.argmax(np.interp(points, np.arange(cursor.size), cursor)))
            indices.append(int(cycles) - main)
        return indices

    def midpoints(self, pattern, dly_code, lag=0):
        """The DAC codes where a sign-sign tracker settles on each path and level, and their rounded means.

        The tracker settles where half of the qualifying decisions are 1. Between two codes whose vote
        balances have opposite signs a and b, it dithers, spending time in inverse proportion to each
        balance, so its mean is c + a / (a - b). The received previous bit is taken as the expected one.
        """
        bits = _bits(pattern)
        dly_code = _code(dly_code, DELAY_CODES, "dly_code")
        source = self._source(bits)
        count = 2 * len(bits)
        indices, fraction = self._positions(source, dly_code, lag, count)
        expected = self.sampled_bits(bits, dly_code, lag, count)
        tables = np.array([self.output_period(source, code) for code in range(DAC_CODES)])
        values = (1 - fraction) * tables[:, indices] + fraction * tables[:, [index + 1 for index in indices]]

        upper, lower, threshold = [], [], []
        for path in range(PATHS):
            # rck decisions are odd, rckb even
            parity = 1 if path < 2 else 0
            for level, found in ((1, upper), (0, lower)):
                keep = [decision for decision in range(count) if decision % 2 == parity
                        and bits[(expected[decision] - 1) % len(bits)] == PATH_PREVIOUS[path]
                        and bits[expected[decision] % len(bits)] == level]
                if not keep:
                    raise ValueError(f"path {path}: no qualifying bit for level {level} in the pattern")
                balance = 2 * np.count_nonzero(values[:, keep] > 0, axis=1) - len(keep)
                found.append(float(settled_code(balance)))
            threshold.append(int(math.floor((upper[-1] + lower[-1]) / 2 + 0.5)))
        return Midpoints(tuple(upper), tuple(lower), tuple(threshold))

    def passing_codes(self, pattern, vth_code, lag=0):
        """Delay codes whose decisions, with every threshold at vth_code, repeat the pattern without error."""
        bits = _bits(pattern)
        vth_code = _code(vth_code, DAC_CODES, "vth_code")
        source = self._source(bits)
        table = self.output_period(source, vth_code)
        sent = bytes(bits) * 2
        passing = []
        for dly_code in range(DELAY_CODES):
            indices, fraction = self._positions(source, dly_code, lag, len(bits))
            received = bytes(int((1 - fraction) * table[index] + fraction * table[index + 1] > 0) for index in indices)
            if received in sent:
                passing.append(dly_code)
        return passing

    def to_dict(self):
        return {"ui_s": self.ui_s, "pulse_v": self.pulse_v.tolist(), "pulse_step_s": self.pulse_step_s,
                "low_v": self.low_v,
                "preamp": {"input_v": self.preamp.input_v.tolist(), "output_v": self.preamp.output_v.tolist(),
                           "tau_s": self.preamp.tau_s, "delay_s": self.preamp.delay_s},
                "dac_v": self.dac_v.tolist(), "delay_s": self.delay_s.tolist(), "clock_edge_s": self.clock_edge_s,
                "data_start_s": self.data_start_s, "phy_clk_latency_s": self.phy_clk_latency_s}

    @classmethod
    def from_dict(cls, data):
        keys = ("ui_s", "pulse_v", "pulse_step_s", "low_v", "preamp", "dac_v", "delay_s", "clock_edge_s",
                "data_start_s", "phy_clk_latency_s")
        missing = [f"read.{key}" for key in keys if key not in data]
        if "preamp" in data:
            if not isinstance(data["preamp"], dict):
                raise ValueError("read.preamp: not an object")
            missing += [f"read.preamp.{key}" for key in ("input_v", "output_v", "tau_s", "delay_s")
                        if key not in data["preamp"]]
        if missing:
            raise ValueError(f"missing {', '.join(missing)}")
        preamp = data["preamp"]
        return cls(data["ui_s"], data["pulse_v"], data["pulse_step_s"], data["low_v"],
                   Preamp((preamp["input_v"], preamp["output_v"]), preamp["tau_s"], preamp["delay_s"]),
                   data["dac_v"], data["delay_s"], data["clock_edge_s"], data["data_start_s"],
                   data["phy_clk_latency_s"])


def settled_code(balance):
    """The mean code of a tracker from each code's vote balance (ones less zeros), which falls with the code."""
    above = np.nonzero(balance <= 0)[0]
    if above.size == 0:
        return float(balance.size - 1)
    code = int(above[0])
    if balance[code] == 0 or code == 0:
        return float(code)
    return code - 1 + balance[code - 1] / (balance[code - 1] - balance[code])


def widest_window(passing):
    """(first, length, chosen code) of the widest run of consecutive passing codes, the first of a tie."""
    best = (None, 0)
    start = None
    codes = sorted(set(passing))
    for index, code in enumerate(codes):
        if start is None or code != codes[index - 1] + 1:
            start = code
        length = code - start + 1
        if length > best[1]:
            best = (start, length)
    if best[0] is None:
        return None, 0, None
    return best[0], best[1], best[0] + (best[1] - 1) // 2


class ReadStream:
    """One pin's received bytes, decided edge by edge with the speculative DFE.

    The edge count and the last decision carry over from call to call, so a code change takes effect
    from the next byte on. A change of pattern switches the pad to the new pattern's steady state at once.
    """

    def __init__(self, path, source, lag, last=0):
        self.path = path
        self.lag = lag
        self.decisions = 0
        self.last = last
        self._use(source)

    def _use(self, source):
        self.source = source
        self._identity = self.path._identity(source)
        self._size = len(self.path._pads[self._identity])

    def send(self, pattern, lag=None):
        self.lag = self.lag if lag is None else lag
        self._use(self.path._source(pattern))

    def hold(self, level_v):
        self._use(self.path._source(level_v=level_v))

    def next_byte(self, dly_code, vth_codes):
        """The next eight decisions, q0 first in bit 0, the first on an rckb edge."""
        path = self.path
        if not 0 <= dly_code < DELAY_CODES or len(vth_codes) != PATHS:
            raise ValueError(f"codes out of range: dly_code {dly_code}, vth_codes {vth_codes}")
        tables = []
        for code in vth_codes:
            if not 0 <= code < DAC_CODES:
                raise ValueError(f"codes out of range: vth_codes {vth_codes}")
            tables.append(path._output(self._identity, int(code)))
        origin = path._origin_samples(int(dly_code), self.lag)
        whole = math.floor(origin)
        fraction = origin - whole
        spacing = path.samples_per_ui
        size = self._size
        index = (whole + self.decisions * spacing) % size
        last = self.last
        byte = 0
        for bit in range(8):
            # rckb decisions (q0, q2, ...) use paths 2 and 3, rck decisions paths 0 and 1
            table = tables[(0 if bit % 2 else 2) + (0 if last else 1)]
            value = table[index] + fraction * (table[index + 1] - table[index])
            last = 1 if value > 0 else 0
            byte |= last << bit
            index = (index + spacing) % size
        self.last = last
        self.decisions += 8
        return byte
