"""Read path bit by bit"""

import array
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


class Crosstalk(NamedTuple):
    """One aggressor's periodic pattern, bit k launched with the victim's bit k, and the victim pad's change
    after its rising and falling edges."""

    pattern: tuple
    rise_v: np.ndarray
    fall_v: np.ndarray


class Slicer(NamedTuple):
    """Input-referred offset added to the threshold, the width of the aperture window, and the centre of that
    window after the master's closing edge."""

    offset_v: float = 0.0
    aperture_s: float = 0.0
    instant_s: float = 0.0


def _settled(values, final, name):
    """A step response scaled to end exactly on final; one that ends more than 2% away raises."""
    if abs(values[-1] - final) > 0.02 * abs(final):
        raise ValueError(f"{name}: ends at {values[-1]:.4g} V, not settled at {final:.4g} V")
    return values * (final / values[-1])


class ReadPath:
    """Pad, preamp, slicer, threshold DAC and latch clock of one pin, with the DRAM and the aggressors sending
    periodic patterns.

    The pad is the ideal bit level plus what is left of each rising and falling step response (and of each
    aggressor's crosstalk) after that ideal edge, so a driver with unequal edges keeps its levels.
    """

    def __init__(self, ui_s, step_s, low_v, high_v, rise_v, fall_v, preamp, dac_v, delay_s, clock_edge_s,
                 data_start_s, phy_clk_latency_s=0.0, crosstalk=(), slicer=Slicer(), transfers=None):
        self.ui_s = finite_number(ui_s, "read.ui_s", positive=True)
        self.step_s = finite_number(step_s, "read.step_s", positive=True)
        self.samples_per_ui = round(self.ui_s / self.step_s)
        if self.samples_per_ui < 2 or abs(self.samples_per_ui * self.step_s - self.ui_s) > 1e-3 * self.step_s:
            raise ValueError(f"read.step_s: {self.step_s:.4g} s does not divide the UI into two or more steps")
        self.low_v = finite_number(low_v, "read.low_v")
        self.high_v = finite_number(high_v, "read.high_v")
        if not self.high_v > self.low_v:
            raise ValueError("read.high_v: must lie above read.low_v")
        swing = self.high_v - self.low_v
        self.rise_v = _settled(_samples(rise_v, "read.rise_v"), swing, "read.rise_v")
        self.fall_v = _settled(_samples(fall_v, "read.fall_v"), -swing, "read.fall_v")
        self.preamp = Preamp((_samples(preamp.input_v, "read.preamp.input_v"),
                              _samples(preamp.output_v, "read.preamp.output_v")),
                             finite_number(preamp.tau_s, "read.preamp.tau_s", positive=True),
                             finite_number(preamp.delay_s, "read.preamp.delay_s"))
        if self.preamp.input_v.size != self.preamp.output_v.size:
            raise ValueError("read.preamp: input_v and output_v differ in length")
        if np.any(np.diff(self.preamp.input_v) <= 0):
            raise ValueError("read.preamp.input_v: must increase")

        # static transfers at several thresholds, on the input grid of the preamp's own
        if transfers is None:
            transfers = ([0.0], [self.preamp.output_v])
        self.reference_v = _samples(transfers[0], "read.transfers.reference_v", least=1)
        try:
            outputs = np.asarray(transfers[1], dtype=float)
        except (TypeError, ValueError):
            raise ValueError("read.transfers.output_v: not a table of numbers") from None
        if outputs.shape != (self.reference_v.size, self.preamp.input_v.size) or not np.all(np.isfinite(outputs)):
            raise ValueError(f"read.transfers.output_v: not {self.reference_v.size} rows of "
                             f"{self.preamp.input_v.size} finite numbers")
        if np.any(np.diff(self.reference_v) <= 0):
            raise ValueError("read.transfers.reference_v: must increase")
        self.transfer_v = outputs
        self.dac_v = _samples(dac_v, "read.dac_v", DAC_CODES)
        self.delay_s = _samples(delay_s, "read.delay_s", DELAY_CODES)
        self.clock_edge_s = finite_number(clock_edge_s, "read.clock_edge_s")
        self.data_start_s = finite_number(data_start_s, "read.data_start_s")
        self.phy_clk_latency_s = finite_number(phy_clk_latency_s, "read.phy_clk_latency_s")
        self.crosstalk = []
        for index, aggressor in enumerate(crosstalk):
            name = f"read.crosstalk[{index}]"
            self.crosstalk.append(Crosstalk(_bits(aggressor.pattern), _samples(aggressor.rise_v, f"{name}.rise_v"),
                                            _samples(aggressor.fall_v, f"{name}.fall_v")))
        self.slicer = Slicer(finite_number(slicer.offset_v, "read.slicer.offset_v"),
                             finite_number(slicer.aperture_s, "read.slicer.aperture_s"),
                             finite_number(slicer.instant_s, "read.slicer.instant_s"))
        if self.slicer.aperture_s < 0:
            raise ValueError("read.slicer.aperture_s: must not be negative")

        # an isolated one, for the main cursor
        size = max(self.rise_v.size, self.fall_v.size + self.samples_per_ui)
        rise = np.full(size, swing)
        rise[:self.rise_v.size] = self.rise_v
        fall = np.full(size, -swing)
        fall[:self.samples_per_ui] = 0.0
        fall[self.samples_per_ui:self.samples_per_ui + self.fall_v.size] = self.fall_v
        self.pulse_v = rise + fall
        self._pulse = self.pulse_v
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

    def period_bits(self, pattern):
        """Bits in the steady-state period of a pattern with the aggressors' patterns."""
        period = len(_bits(pattern))
        for aggressor in self.crosstalk:
            period = math.lcm(period, len(aggressor.pattern))
        return period

    def _edges(self, bits, residual):
        """The periodic sum of one response after every edge in bits (+1 rising, -1 falling, 0 none)."""
        size = bits.size * self.samples_per_ui
        folded = np.zeros(-(-residual.size // size) * size)
        folded[:residual.size] = residual
        folded = folded.reshape(-1, size).sum(axis=0).reshape(bits.size, self.samples_per_ui)
        spectrum = np.fft.fft(bits)[:, None] * np.fft.fft(folded, axis=0)
        return np.fft.ifft(spectrum, axis=0).real.ravel()

    def _pad(self, source):
        kind, value = source
        if kind == "level":
            return np.full(self.samples_per_ui, value)
        period = self.period_bits(value)
        bits = np.resize(np.array(value, dtype=float), period)
        swing = self.high_v - self.low_v

        # ideal levels, then each edge's departure from its ideal step
        pad = self.low_v + swing * np.repeat(bits, self.samples_per_ui)
        change = bits - np.roll(bits, 1)
        pad += self._edges(np.maximum(change, 0), self.rise_v - swing)
        pad += self._edges(np.maximum(-change, 0), self.fall_v + swing)

        # aggressors, aligned with the victim's bit 0
        for aggressor in self.crosstalk:
            pattern = np.resize(np.array(aggressor.pattern, dtype=float), period)
            change = pattern - np.roll(pattern, 1)
            pad += self._edges(np.maximum(change, 0), aggressor.rise_v)
            pad += self._edges(np.maximum(-change, 0), aggressor.fall_v)
        return pad

    def pad_period(self, source):
        """The pad over one period in periodic steady state, from the launch of bit 0, every step_s."""
        return self._pads[self._identity(source)]

    def transfer_at(self, reference_v):
        """The static transfer at a threshold, between the two nearest measured ones."""
        if self.reference_v.size == 1:
            return self.transfer_v[0]
        upper = int(np.clip(np.searchsorted(self.reference_v, reference_v), 1, self.reference_v.size - 1))
        weight = (reference_v - self.reference_v[upper - 1]) / (self.reference_v[upper] - self.reference_v[upper - 1])
        weight = min(max(weight, 0.0), 1.0)
        return (1 - weight) * self.transfer_v[upper - 1] + weight * self.transfer_v[upper]

    def _preamp(self, pad, reference_v):
        """The preamp output in periodic steady state, before its delay."""
        static = np.interp(pad - reference_v, self.preamp.input_v, self.transfer_at(reference_v))

        # one pole: the state that repeats after one period
        decay = 1 - self._alpha
        response, _ = signal.lfilter([self._alpha], [1, -decay], static, zi=[0.0])
        repeat = response[-1] / (1 - decay ** static.size)
        return response + repeat * decay ** np.arange(1, static.size + 1)

    def output_period(self, source, code):
        """The decision variable against DAC code over one period, before the preamp's delay: the preamp
        output against the threshold plus the slicer's offset, averaged over the slicer's aperture. It is an
        array of floats with the first sample repeated at the end."""
        return self._output(self._identity(source), code)

    def _response(self, identity, code):
        response = self._preamp(self._pads[identity], self.dac_v[code] + self.slicer.offset_v)

        # average over the aperture, centred on each sample
        width = round(self.slicer.aperture_s / self.step_s)
        if width > 1:
            start = width // 2
            extended = np.concatenate((response[-start:] if start else response[:0], response,
                                       response[:width - start - 1]))
            running = np.concatenate(([0.0], np.cumsum(extended)))
            response = (running[width:] - running[:-width]) / width
        return response

    def _output(self, identity, code):
        # Tables are arrays of doubles, which index as fast as lists and take a third of the memory, because
        # a long pattern with the aggressors' period runs to 200,000 samples a code.
        key = (identity, code)
        if key not in self._outputs:
            response = self._response(identity, code)
            self._outputs[key] = array.array("d", np.append(response, response[0]).tobytes())
        return self._outputs[key]

    def preamp_waveforms(self, pattern, vth_codes, periods=1):
        """(t, outputs) of the four preamps over whole periods of a pattern, t from the launch of bit 0 with
        the preamp's delay included; no slicer offset or aperture."""
        pad = np.tile(self.pad_period(self._source(pattern)), periods)
        outputs = []
        for code in vth_codes:
            reference = self.dac_v[_code(code, DAC_CODES, "vth_code")]
            outputs.append(np.tile(self._preamp(self.pad_period(self._source(pattern)), reference), periods))
        return self.preamp.delay_s + self.step_s * np.arange(pad.size), outputs

    def _origin_samples(self, dly_code, lag):
        """Where the first decision falls in the pattern's period of the output tables, in samples."""
        instant = (self.clock_edge_s + self.delay_s[dly_code] + self.slicer.instant_s + self.ui_s
                   - self.data_start_s - lag * self.ui_s - self.preamp.delay_s)
        return instant / self.step_s

    def positions(self, source, dly_code, lag, count):
        """(index, fraction) of decisions 0 .. count-1 in the output tables of a source."""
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
        return self.sampled_indices(dly_code, lag, 2 * len(bits) if count is None else count)

    def sampled_indices(self, dly_code, lag, count):
        """Index of the sent bit or symbol whose main cursor each of count decisions samples."""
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
        count = 2 * self.period_bits(bits)
        indices, fraction = self.positions(source, dly_code, lag, count)
        expected = self.sampled_bits(bits, dly_code, lag, count)
        # Read each code at the decisions alone, from its table where one is already kept.
        identity = self._identity(source)
        indices = np.array(indices)
        values = np.empty((DAC_CODES, count))
        for code in range(DAC_CODES):
            key = (identity, code)
            table = np.frombuffer(self._outputs[key]) if key in self._outputs else self._response(identity, code)
            size = len(self._pads[identity])
            values[code] = (1 - fraction) * table[indices] + fraction * table[(indices + 1) % size]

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
        count = self.period_bits(bits)
        sent = bytes(bits) * (count // len(bits) + 2)
        passing = []
        for dly_code in range(DELAY_CODES):
            indices, fraction = self.positions(source, dly_code, lag, count)
            received = bytes(int((1 - fraction) * table[index] + fraction * table[index + 1] > 0) for index in indices)
            if received in sent:
                passing.append(dly_code)
        return passing

    def to_dict(self):
        return {"ui_s": self.ui_s, "step_s": self.step_s, "low_v": self.low_v, "high_v": self.high_v,
                "rise_v": self.rise_v.tolist(), "fall_v": self.fall_v.tolist(),
                "crosstalk": [{"pattern": list(aggressor.pattern), "rise_v": aggressor.rise_v.tolist(),
                               "fall_v": aggressor.fall_v.tolist()} for aggressor in self.crosstalk],
                "preamp": {"input_v": self.preamp.input_v.tolist(), "output_v": self.preamp.output_v.tolist(),
                           "tau_s": self.preamp.tau_s, "delay_s": self.preamp.delay_s},
                "slicer": self.slicer._asdict(),
                "transfers": {"reference_v": self.reference_v.tolist(), "output_v": self.transfer_v.tolist()},
                "dac_v": self.dac_v.tolist(), "delay_s": self.delay_s.tolist(), "clock_edge_s": self.clock_edge_s,
                "data_start_s": self.data_start_s, "phy_clk_latency_s": self.phy_clk_latency_s}

    @classmethod
    def from_dict(cls, data):
        keys = ("ui_s", "step_s", "low_v", "high_v", "rise_v", "fall_v", "crosstalk", "preamp", "transfers", "slicer",
                "dac_v", "delay_s", "clock_edge_s", "data_start_s", "phy_clk_latency_s")
        groups = {"preamp": ("input_v", "output_v", "tau_s", "delay_s"), "transfers": ("reference_v", "output_v"),
                  "slicer": ("offset_v", "aperture_s", "instant_s")}
        missing = [f"read.{key}" for key in keys if key not in data]
        for group, fields in groups.items():
            if group in data:
                if not isinstance(data[group], dict):
                    raise ValueError(f"read.{group}: not an object")
                missing += [f"read.{group}.{key}" for key in fields if key not in data[group]]
        if "crosstalk" in data:
            if not isinstance(data["crosstalk"], list):
                raise ValueError("read.crosstalk: not a list")
            for index, aggressor in enumerate(data["crosstalk"]):
                if not isinstance(aggressor, dict):
                    raise ValueError(f"read.crosstalk[{index}]: not an object")
                missing += [f"read.crosstalk[{index}].{key}" for key in ("pattern", "rise_v", "fall_v")
                            if key not in aggressor]
        if missing:
            raise ValueError(f"missing {', '.join(missing)}")
        preamp = data["preamp"]
        crosstalk = [Crosstalk(aggressor["pattern"], aggressor["rise_v"], aggressor["fall_v"])
                     for aggressor in data["crosstalk"]]
        slicer = Slicer(data["slicer"]["offset_v"], data["slicer"]["aperture_s"], data["slicer"]["instant_s"])
        return cls(data["ui_s"], data["step_s"], data["low_v"], data["high_v"], data["rise_v"], data["fall_v"],
                   Preamp((preamp["input_v"], preamp["output_v"]), preamp["tau_s"], preamp["delay_s"]),
                   data["dac_v"], data["delay_s"], data["clock_edge_s"], data["data_start_s"],
                   data["phy_clk_latency_s"], crosstalk, slicer,
                   (data["transfers"]["reference_v"], data["transfers"]["output_v"]))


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
        # bits after which the decisions repeat, the aggressors' period included
        self.period_bits = self._size // self.path.samples_per_ui

    def send(self, pattern, lag=None):
        self.lag = self.lag if lag is None else lag
        self._use(self.path._source(pattern))

    def hold(self, level_v):
        self._use(self.path._source(level_v=level_v))

    def _tables(self, dly_code, vth_codes):
        """Each path's output table at its code, the interpolation fraction and the next decision's sample."""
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
        index = (whole + self.decisions * path.samples_per_ui) % self._size
        return tables, origin - whole, index

    def next_byte(self, dly_code, vth_codes):
        """The next eight decisions, q0 first in bit 0, the first on an rckb edge."""
        tables, fraction, index = self._tables(dly_code, vth_codes)
        spacing = self.path.samples_per_ui
        size = self._size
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
