"""PAM3 code and read path"""

import math

import numpy as np

from .params import finite_number
from .readpath import DAC_CODES, DELAY_CODES, PATHS, Midpoints, ReadPath, ReadStream, _code, settled_code

SYMBOLS = 3

# Paths 0 and 2 decide against the upper threshold, paths 1 and 3 against the lower one.
UPPER_PATHS = (0, 2)

# Symbols on each side of a path's threshold: (above, below)
PATH_LEVELS = ((2, 1), (1, 0), (2, 1), (1, 0))

# The DRAM's high state is its 60 ohm pull-up, as for an NRZ one; mid (80 ohm each way) and low (40 ohm down)
# both leave a 40 ohm source, as for an NRZ zero. An edge into a state takes that edge's shape.
ARRIVALS = ("fall", "fall", "rise")


def _symbols(values, name="symbols"):
    try:
        symbols = tuple(int(value) for value in values)
    except (TypeError, ValueError):
        raise ValueError(f"{name}: not a sequence of symbols") from None
    if not symbols or any(symbol not in (0, 1, 2) for symbol in symbols):
        raise ValueError(f"{name}: must be a non-empty sequence of 0, 1 and 2")
    return symbols


# 3b2s code

def encode(bits):
    """Symbols of a bit sequence, three bits b0, b1, b2 to the pair divmod(b0 + 2 b1 + 4 b2 + 1, 3)."""
    bits = [int(bit) for bit in bits]
    if len(bits) % 3 or any(bit not in (0, 1) for bit in bits):
        raise ValueError("bits: a multiple of three values of 0 and 1 needed")
    symbols = []
    for start in range(0, len(bits), 3):
        value = bits[start] + 2 * bits[start + 1] + 4 * bits[start + 2]
        symbols.extend(divmod(value + 1, 3))
    return symbols


def decode(symbols):
    """(bits, invalid_pairs) of a symbol sequence; the pair (low, low) decodes as 000 and is counted."""
    symbols = list(_symbols(symbols)) if len(symbols) else []
    if len(symbols) % 2:
        raise ValueError("symbols: an even count needed")
    bits = []
    invalid = 0
    for start in range(0, len(symbols), 2):
        value = 3 * symbols[start] + symbols[start + 1] - 1
        if value < 0:
            invalid += 1
            value = 0
        bits.extend((value >> bit) & 1 for bit in range(3))
    return bits, invalid


def thermometer(symbols):
    """(lower, upper) bit lists: lower is 1 at mid and high, upper at high only."""
    symbols = _symbols(symbols)
    return [int(symbol >= 1) for symbol in symbols], [int(symbol == 2) for symbol in symbols]


def pattern_symbols(bits):
    """Symbols of a periodic bit pattern, repeated to a multiple of three bits so the code repeats with it."""
    bits = list(bits)
    return encode(bits * (3 // math.gcd(len(bits), 3)))


# read path

class Pam3ReadPath(ReadPath):
    """The NRZ read path's blocks with the DRAM sending three levels and no DFE: each path decides against its
    own threshold.

    The pad is the ideal symbol level plus what is left of each edge's response after its ideal step. An edge
    into a state has the shape of the NRZ edge of that state's source, scaled to the change of level. The
    aggressors send their own periodic symbols, their crosstalk scaled the same way from the NRZ full swing.
    """

    def __init__(self, read, levels_v, arrivals=ARRIVALS, aggressor_symbols=None):
        super().__init__(read.ui_s, read.step_s, read.low_v, read.high_v, read.rise_v, read.fall_v, read.preamp,
                         read.dac_v, read.delay_s, read.clock_edge_s, read.data_start_s, read.phy_clk_latency_s,
                         read.crosstalk, read.slicer, (read.reference_v, read.transfer_v))
        try:
            levels = [finite_number(level, f"pam3.levels_v[{index}]") for index, level in enumerate(levels_v)]
        except TypeError:
            raise ValueError("pam3.levels_v: not a list of numbers") from None
        if len(levels) != SYMBOLS or not levels[0] < levels[1] < levels[2]:
            raise ValueError("pam3.levels_v: three rising levels needed")
        self.levels_v = np.array(levels)
        arrivals = tuple(arrivals)
        if len(arrivals) != SYMBOLS or any(arrival not in ("rise", "fall") for arrival in arrivals):
            raise ValueError("pam3.arrivals: one of rise or fall for each of the three symbols")
        self.arrivals = arrivals
        if aggressor_symbols is None:
            aggressor_symbols = [pattern_symbols(aggressor.pattern) for aggressor in self.crosstalk]
        if len(aggressor_symbols) != len(self.crosstalk):
            raise ValueError(f"pam3.aggressor_symbols: {len(aggressor_symbols)} patterns for "
                             f"{len(self.crosstalk)} aggressors")
        self.aggressor_symbols = [_symbols(pattern, f"pam3.aggressor_symbols[{index}]")
                                  for index, pattern in enumerate(aggressor_symbols)]

        # unit edge shapes of the two sources
        swing = self.high_v - self.low_v
        self.shapes = {"rise": self.rise_v / swing, "fall": -self.fall_v / swing}

    # pad over one period

    def _source(self, pattern=None, level_v=None):
        if level_v is not None:
            return ("level", finite_number(level_v, "level_v"))
        return ("symbols", _symbols(pattern))

    def period_bits(self, pattern):
        """Symbols in the steady-state period of a pattern with the aggressors' patterns."""
        period = len(_symbols(pattern))
        for pattern in self.aggressor_symbols:
            period = math.lcm(period, len(pattern))
        return period

    def _arrival_trains(self, symbols, scale):
        """Each source's weights of edges (level change at each symbol, by the state it enters)."""
        change = scale[symbols] - scale[np.roll(symbols, 1)]
        return {kind: np.where(np.isin(symbols, [index for index, arrival in enumerate(self.arrivals)
                                                 if arrival == kind]), change, 0.0)
                for kind in ("rise", "fall")}

    def _pad(self, source):
        kind, value = source
        if kind == "level":
            return np.full(self.samples_per_ui, value)
        period = self.period_bits(value)
        symbols = np.resize(np.array(value), period)

        # ideal levels, then each edge's departure from its ideal step
        pad = np.repeat(self.levels_v[symbols], self.samples_per_ui)
        for shape, weights in self._arrival_trains(symbols, self.levels_v).items():
            pad += self._edges(weights, self.shapes[shape] - 1)

        # aggressors in fractions of the NRZ swing, aligned with the victim's symbol 0
        fractions = (self.levels_v - self.levels_v[0]) / (self.levels_v[-1] - self.levels_v[0])
        for aggressor, pattern in zip(self.crosstalk, self.aggressor_symbols):
            trains = self._arrival_trains(np.resize(np.array(pattern), period), fractions)
            pad += self._edges(trains["rise"], aggressor.rise_v)
            pad -= self._edges(trains["fall"], aggressor.fall_v)
        return pad

    # streams

    def stream(self, symbols, lag=0):
        return Pam3Stream(self, self._source(symbols), lag)

    def stuck_stream(self, level_v=0.0):
        return Pam3Stream(self, self._source(level_v=level_v), 0)

    # expected results

    def _values(self, source, dly_code, lag, count, codes):
        """The decision variable of decisions 0 .. count-1 at each DAC code in codes: (codes, count)."""
        indices, fraction = self.positions(source, dly_code, lag, count)
        identity = self._identity(source)
        size = len(self._pads[identity])
        indices = np.array(indices)
        values = np.empty((len(codes), count))
        for row, code in enumerate(codes):
            key = (identity, code)
            table = np.frombuffer(self._outputs[key]) if key in self._outputs else self._response(identity, code)
            values[row] = (1 - fraction) * table[indices] + fraction * table[(indices + 1) % size]
        return values

    def midpoints(self, symbols, dly_code, lag=0):
        """The DAC codes where a sign-sign tracker settles on each path for the level above its threshold
        (upper) and the one below (lower), and their rounded means.

        Paths 0 and 2 track the high and mid levels, paths 1 and 3 the mid and low levels.
        """
        symbols = _symbols(symbols)
        dly_code = _code(dly_code, DELAY_CODES, "dly_code")
        source = self._source(symbols)
        count = 2 * self.period_bits(symbols)
        values = self._values(source, dly_code, lag, count, range(DAC_CODES))
        expected = [symbols[index % len(symbols)] for index in self.sampled_indices(dly_code, lag, count)]

        upper, lower, threshold = [], [], []
        for path in range(PATHS):
            # rck decisions are odd, rckb even
            parity = 1 if path < 2 else 0
            for level, found in zip(PATH_LEVELS[path], (upper, lower)):
                keep = [decision for decision in range(count)
                        if decision % 2 == parity and expected[decision] == level]
                if not keep:
                    raise ValueError(f"path {path}: no symbol {level} in the pattern")
                balance = 2 * np.count_nonzero(values[:, keep] > 0, axis=1) - len(keep)
                found.append(float(settled_code(balance)))
            threshold.append(int(math.floor((upper[-1] + lower[-1]) / 2 + 0.5)))
        return Midpoints(tuple(upper), tuple(lower), tuple(threshold))

    def received_symbols(self, symbols, dly_code, vth_codes, lag=0, count=None):
        """Symbols decided at dly_code and vth_codes over count decisions (a period by default); a high
        decision above a low one that did not switch is returned as 3."""
        symbols = _symbols(symbols)
        source = self._source(symbols)
        codes = [_code(code, DAC_CODES, "vth_code") for code in _four(vth_codes)]
        count = self.period_bits(symbols) if count is None else count
        values = self._values(source, _code(dly_code, DELAY_CODES, "dly_code"), lag, count, codes) > 0
        decisions = np.arange(count)
        high = np.where(decisions % 2, values[0], values[2])
        low = np.where(decisions % 2, values[1], values[3])
        return np.where(high & ~low, 3, high.astype(int) + low.astype(int))

    def passing_codes(self, symbols, vth_codes, lag=0):
        """Delay codes whose decisions at vth_codes repeat the symbols without error."""
        symbols = _symbols(symbols)
        count = self.period_bits(symbols)
        sent = bytes(symbols) * (count // len(symbols) + 2)
        return [dly_code for dly_code in range(DELAY_CODES)
                if bytes(self.received_symbols(symbols, dly_code, vth_codes, lag, count).tolist()) in sent]

    def pam3_dict(self):
        return {"levels_v": self.levels_v.tolist(), "arrivals": list(self.arrivals),
                "aggressor_symbols": [list(pattern) for pattern in self.aggressor_symbols]}

    @classmethod
    def from_dicts(cls, read, data):
        """The PAM3 path from the read section of a model file and its "pam3" section."""
        if not isinstance(data, dict):
            raise ValueError("pam3: not an object")
        missing = [f"pam3.{key}" for key in ("levels_v", "arrivals", "aggressor_symbols") if key not in data]
        if missing:
            raise ValueError(f"missing {', '.join(missing)}")
        for key in ("levels_v", "arrivals", "aggressor_symbols"):
            if not isinstance(data[key], list):
                raise ValueError(f"pam3.{key}: not a list")
        return cls(ReadPath.from_dict(read), data["levels_v"], data["arrivals"], data["aggressor_symbols"])


def _four(vth_codes):
    codes = tuple(vth_codes)
    if len(codes) != PATHS:
        raise ValueError(f"vth_codes: {PATHS} codes needed, not {len(codes)}")
    return codes


def mid_level(low_v, high_v, vddq_v, low_ohm=40.0, high_ohm=60.0, mid_ohm=40.0):
    """The pad's mid level from its low and high levels, with the pin's termination taken as a linear source.

    The termination's open voltage and resistance follow from the two levels that the DRAM's 40 ohm
    pull-down and 60 ohm pull-up leave, and the mid state is 40 ohm to vddq_v / 2 against that source.
    """
    low_v, high_v, vddq_v = (finite_number(value, name) for value, name in
                             ((low_v, "low_v"), (high_v, "high_v"), (vddq_v, "vddq_v")))
    if not 0 < low_v < high_v <= vddq_v * 1.001:
        raise ValueError(f"levels {low_v:.4g} and {high_v:.4g} V do not lie inside 0 to {vddq_v:.4g} V")

    # low = open * low_ohm / (low_ohm + R), high = (open * high_ohm + vddq * R) / (high_ohm + R)
    matrix = np.array([[low_ohm, -low_v], [high_ohm, vddq_v - high_v]])
    open_v, resistance = np.linalg.solve(matrix, [low_v * low_ohm, high_v * high_ohm])
    if not resistance > 0:
        raise ValueError(f"levels {low_v:.4g} and {high_v:.4g} V give a termination of {resistance:.4g} ohm")
    return (open_v * mid_ohm + vddq_v / 2 * resistance) / (mid_ohm + resistance)


class Pam3Stream(ReadStream):
    """One pin's received thermometer bytes, each path deciding against its own threshold.

    The edge count carries over from call to call, so a code change takes effect from the next byte on.
    """

    def next_byte(self, dly_code, vth_codes):
        """(lower_byte, upper_byte) of the next eight symbols, q0 first in bit 0, the first on an rckb edge."""
        tables, fraction, index = self._tables(dly_code, vth_codes)
        spacing = self.path.samples_per_ui
        size = self._size
        lower = upper = 0
        for bit in range(8):
            # rckb decisions (q0, q2, ...) use paths 2 and 3, rck decisions paths 0 and 1
            high_table, low_table = (tables[0], tables[1]) if bit % 2 else (tables[2], tables[3])
            high = high_table[index] + fraction * (high_table[index + 1] - high_table[index])
            low = low_table[index] + fraction * (low_table[index + 1] - low_table[index])
            upper |= (high > 0) << bit
            lower |= (low > 0) << bit
            index = (index + spacing) % size
        self.decisions += 8
        return int(lower), int(upper)
