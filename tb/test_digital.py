"""Channel logic tests that need no link model"""

import random

import cocotb
from cocotb.triggers import FallingEdge, RisingEdge, Timer

from tb import channel
from tb.channel import PINS, Channel, record, value_of

OUTPUTS = ["reg_rdata", "rd_data", "dram_pattern", "tx_data", "div_rst", "tx_en", "odt_en",
           "sr_code", "pu_code", "pd_code", "zq_sel", "dly_code", "rx_edge_sel",
           "vth0_code", "vth1_code", "vth2_code", "vth3_code"]


def log(dut, message):
    dut._log.info(message)


def field(value, index, width):
    return (value >> (index * width)) & ((1 << width) - 1)


class Prbs:
    """Bit source of x^7 + x^6 + 1 or x^15 + x^14 + 1, first bit first."""

    def __init__(self, order=7, seed=1):
        self.order = order
        self.mask = (1 << order) - 1
        self.history = seed & self.mask or 1

    def byte(self):
        byte = 0
        history = self.history
        for index in range(8):
            bit = ((history >> (self.order - 2)) ^ (history >> (self.order - 1))) & 1
            history = ((history << 1) | bit) & self.mask
            byte |= bit << index
        self.history = history
        return byte


def prbs_errors(bits, order):
    """Bits of a stream that break the recurrence of x^order + x^(order-1) + 1."""
    return sum(1 for n in range(order, len(bits)) if bits[n] != bits[n - order + 1] ^ bits[n - order])


class Loopback:
    """Digital loopback of every pin, with a DRAM that can replace what it returns.

    The tx bits of each pin enter a line delayed by that pin's number of UIs. While dram_pattern
    is 2 the DRAM's marked word is launched instead, with its word boundaries where the tx gear
    puts them, so the same delays apply to both. stuck[pin] replaces a pin's bytes, and
    faults[pin] = (edge,) turns one 0 bit into a 1 at that edge or the first one after it.
    """

    def __init__(self, delays):
        self.delays = list(delays)
        self.lines = [0] * PINS
        self.tx = [0] * PINS
        self.edges = 0
        self.stuck = {}
        self.faults = {}
        self.pins = [_LoopPin(self, pin) for pin in range(PINS)]
        self.streams = None

    def keep_streams(self):
        """Start collecting each pin's tx bits."""
        self.streams = [[] for _ in range(PINS)]

    def __call__(self, tx_bytes):
        self.tx = tx_bytes
        self.edges += 1
        if self.streams is not None:
            for pin, byte in enumerate(tx_bytes):
                self.streams[pin].extend((byte >> index) & 1 for index in range(8))

    def crossing(self):
        # The first edge after div_rst has phase 0, so with gear_phase 1 the even edges cross.
        return self.edges % 2 == 0

    def launch(self, pin, pattern):
        if pin in self.stuck:
            return self.stuck[pin]
        if pattern == 2:
            word = channel.marked_word(pin)
            return word & 0xFF if self.crossing() else word >> 8
        return self.tx[pin]

    def next_byte(self, pin, pattern):
        # each line holds its pin's delay in bits ahead of the byte that enters it
        line = self.lines[pin] | self.launch(pin, pattern) << self.delays[pin]
        out = line & 0xFF
        self.lines[pin] = line >> 8
        if pin in self.faults and self.edges >= self.faults[pin][0] and out != 0xFF:
            # set the earliest 0 bit of the byte, once
            self.faults.pop(pin)
            out |= ~out & (out + 1)
        return out


class _LoopPin:
    def __init__(self, loop, pin):
        self.loop = loop
        self.pin = pin

    def next_byte(self, dly_code, rx_edge_sel, vth, dram_pattern):
        return self.loop.next_byte(self.pin, dram_pattern)


async def start(dut, delays=None, **options):
    loop = Loopback(delays if delays is not None else [0] * PINS)
    bench = Channel(dut, sources=loop.pins, sink=loop, **options)
    await bench.start()
    return bench, loop


# (1) reset

@cocotb.test()
async def reset(dut):
    """Every output is 0 or 1 after reset, at its reset value, and div_rst holds for 4 words."""
    bench = Channel(dut)
    log(dut, "reset: starting the clocks with rst_n low")
    await bench.start()

    log(dut, "reset: counting div_rst words after the word reset is released")
    dut.rst_n.value = 0
    await bench.wait_words(3)
    await FallingEdge(dut.word_clk)
    dut.rst_n.value = 1
    released = None
    words = 0
    while True:
        await RisingEdge(dut.word_clk)
        await FallingEdge(dut.word_clk)
        words += 1
        if released is None and str(dut.u_reset_sync.rst_sync_n.value) == "1":
            released = words
        if str(dut.div_rst.value) == "0":
            break
        assert words < 20, "div_rst never fell"
    div_words = words - released
    record("div_rst_words", div_words)
    log(dut, f"reset: div_rst fell {div_words} word clocks after the word reset")
    await bench.wait_words(4)

    log(dut, "reset: reading every output")
    unknown = 0
    for name in OUTPUTS:
        text = str(getattr(dut, name).value)
        bad = sum(1 for char in text if char not in "01")
        if bad:
            log(dut, f"reset: {name} has {bad} unknown bits: {text}")
        unknown += bad
    record("unknown_outputs", unknown)
    assert unknown == 0, f"{unknown} output bits are neither 0 nor 1 after reset"
    assert div_words == 4, f"div_rst stayed high {div_words} word clocks after the word reset, not 4"

    # the DBI wires idle high while dbi_en is 0
    expected = {"dram_pattern": 0, "tx_data": 0xFFFF << (8 * 16), "div_rst": 0, "tx_en": 0, "odt_en": 0, "sr_code": 1,
                "pu_code": 32, "pd_code": 32, "zq_sel": 0, "rd_data": 0,
                "dly_code": sum(32 << (6 * pin) for pin in range(PINS)),
                "rx_edge_sel": (1 << PINS) - 1}
    for path in range(4):
        expected[f"vth{path}_code"] = sum(66 << (7 * pin) for pin in range(PINS))
    for name, value in expected.items():
        actual = value_of(getattr(dut, name))
        assert actual == value, f"{name} is {actual:#x} after reset, not {value:#x}"


# (2) registers

@cocotb.test()
async def registers(dut):
    """Reset values, writes and reads of every register, read-only fields and unused addresses."""
    bench = Channel(dut)
    await bench.start()
    mismatches = []

    async def expect(addr, value, what):
        actual = await bench.read(addr)
        if actual != value:
            mismatches.append(f"{what} at {addr:#04x} reads {actual:#06x}, not {value:#06x}")

    log(dut, "registers: reset values")
    resets = {channel.CTRL: 0x0F20, channel.STATUS: 0, channel.ZQ: 0x1820, channel.PIN: 0,
              channel.ERRORS: 0, channel.TIME_LO: 0, channel.TIME_HI: 0, channel.VTH_START: 66}
    for addr, value in resets.items():
        await expect(addr, value, "reset")
    for pin in range(PINS):
        await expect(channel.pin_delay(pin), 0x0120, "reset")
        await expect(channel.pin_vth_even(pin), 0x4242, "reset")
        await expect(channel.pin_vth_odd(pin), 0x4242, "reset")
        await expect(channel.pin_window(pin), 0, "reset")
    for addr in list(range(0x08, 0x40)) + list(range(0x88, 0x100)):
        await expect(addr, 0, "unused")

    log(dut, "registers: writes with every bit set, start left clear")
    await bench.write(channel.CTRL, 0xFFFE)
    await expect(channel.CTRL, 0x0FFE, "CTRL")
    await bench.write(channel.CTRL, 0x0000)
    await expect(channel.CTRL, 0x0000, "CTRL")
    await bench.write(channel.CTRL, 0x0A55 & ~1)
    await expect(channel.CTRL, 0x0A54, "CTRL")
    assert value_of(dut.tx_en) == 0 and value_of(dut.odt_en) == 1, "tx_en and odt_en do not follow CTRL"
    await bench.write(channel.CTRL, 0x0F20)

    for value in (0xFFFF, 0x2A95, 0x1820):
        await bench.write(channel.ZQ, value)
        await expect(channel.ZQ, value & 0x7FFF, "ZQ")
        await bench.wait_words(1)
        ports = (value_of(dut.pu_code), value_of(dut.pd_code), value_of(dut.sr_code), value_of(dut.zq_sel))
        wanted = (value & 0x3F, (value >> 6) & 0x3F, (value >> 12) & 3, (value >> 14) & 1)
        if ports != wanted:
            mismatches.append(f"ZQ {value:#06x} drives pu, pd, sr, sel {ports}, not {wanted}")

    await bench.write(channel.PIN, 0xFFFF)
    await expect(channel.PIN, 0x001F, "PIN, fail pin read only")
    await bench.write(channel.PIN, 0x0000)
    await bench.write(channel.VTH_START, 0xFFFF)
    await expect(channel.VTH_START, 0x7F, "VTH_START")
    await bench.write(channel.VTH_START, 66)

    log(dut, "registers: read-only registers ignore writes")
    for addr in (channel.STATUS, channel.TIME_LO, channel.TIME_HI):
        await bench.write(addr, 0xFFFF)
        await expect(addr, 0, "read only")
    for addr in (0x08, 0x3F, 0x88, 0xFF):
        await bench.write(addr, 0xFFFF)
        await expect(addr, 0, "unused")

    log(dut, "registers: every pin's fields, distinct values written before any is read")
    rng = random.Random(2)
    delays, evens, odds = [], [], []
    for pin in range(PINS):
        delay = rng.randrange(1 << 16)
        even = rng.randrange(1 << 16)
        odd = rng.randrange(1 << 16)
        delays.append(delay & 0xF13F)
        evens.append(even & 0x7F7F)
        odds.append(odd & 0x7F7F)
        await bench.write(channel.pin_delay(pin), delay)
        await bench.write(channel.pin_vth_even(pin), even)
        await bench.write(channel.pin_vth_odd(pin), odd)
        await bench.write(channel.pin_window(pin), 0xFFFF)
    for pin in range(PINS):
        await expect(channel.pin_delay(pin), delays[pin], f"PIN_DELAY {pin}")
        await expect(channel.pin_vth_even(pin), evens[pin], f"PIN_VTH_EVEN {pin}")
        await expect(channel.pin_vth_odd(pin), odds[pin], f"PIN_VTH_ODD {pin}")
        await expect(channel.pin_window(pin), 0, f"PIN_WINDOW {pin}")

    dly = value_of(dut.dly_code)
    edge = value_of(dut.rx_edge_sel)
    vth = [value_of(getattr(dut, f"vth{path}_code")) for path in range(4)]
    for pin in range(PINS):
        ports = (field(dly, pin, 6), (edge >> pin) & 1, field(vth[0], pin, 7), field(vth[1], pin, 7),
                 field(vth[2], pin, 7), field(vth[3], pin, 7))
        wanted = (delays[pin] & 0x3F, (delays[pin] >> 8) & 1, evens[pin] & 0x7F, evens[pin] >> 8,
                  odds[pin] & 0x7F, odds[pin] >> 8)
        if ports != wanted:
            mismatches.append(f"pin {pin} drives {ports}, not {wanted}")

    log(dut, "registers: ERRORS counts a silent pin and any write clears it")
    await bench.write(channel.CTRL, channel.GEAR_PHASE | channel.CHECK_RUN)
    await bench.wait_words(8)
    await bench.write(channel.CTRL, channel.GEAR_PHASE)
    counted = await bench.read(channel.ERRORS)
    await bench.write(channel.ERRORS, 0x1234)
    cleared = await bench.read(channel.ERRORS)
    if counted == 0 or cleared != 0:
        mismatches.append(f"ERRORS counted {counted} on a silent pin and read {cleared} after a write")

    log(dut, "registers: start with no step enabled clears STATUS and reads back 0")
    await bench.write(channel.CTRL, channel.GEAR_PHASE | channel.START)
    await bench.wait_words(8)
    await expect(channel.STATUS, 0, "STATUS after an empty training")
    await expect(channel.CTRL, channel.GEAR_PHASE, "CTRL after start")

    record("register_mismatches", len(mismatches))
    for line in mismatches[:20]:
        log(dut, "registers: " + line)
    assert not mismatches, f"{len(mismatches)} register mismatches, first: {mismatches[0]}"


# (3) DBI-DC

def ui_bytes(word, byte):
    """The 16 data bytes of one byte lane in a wr_data or rd_data word, UI 0 first."""
    return [sum(((word >> ((8 * byte + dq) * 16 + ui)) & 1) << dq for dq in range(8)) for ui in range(16)]


def make_word(lanes):
    """wr_data from two lists of 16 bytes (byte 0 and byte 1 lanes, UI 0 first)."""
    word = 0
    for byte, values in enumerate(lanes):
        for ui, value in enumerate(values):
            for dq in range(8):
                word |= ((value >> dq) & 1) << ((8 * byte + dq) * 16 + ui)
    return word


def dbi_wires(value, enabled):
    """The nine wires (DQ bits, then DBI) for one data byte."""
    invert = enabled and bin(value).count("1") < 4
    return (value ^ 0xFF if invert else value) | ((0 if invert else 1) << 8)


async def drive_words(bench, words, extra):
    """Drive one wr_data word a word clock, then zeros, and collect rd_data at the end of every word.

    wr_data changes just after each rising edge, as from the user's word_clk flops. rd_data settles
    after the crossing edge and holds until the next rising edge, so it is read 0.5 ns before that edge.
    """
    dut = bench.dut
    read = []
    for index in range(len(words) + extra):
        await RisingEdge(dut.word_clk)
        dut.wr_data.value = words[index] if index < len(words) else 0
        await Timer(channel.WORD_NS - 0.5, unit="ns")
        read.append(value_of(dut.rd_data))
    return read


def find_latency(words, read, mask=(1 << 256) - 1, limit=8):
    """The word latencies at which every word is read back equal under the mask."""
    return [latency for latency in range(limit)
            if latency + len(words) <= len(read)
            and all((read[latency + index] ^ word) & mask == 0 for index, word in enumerate(words))]


def find_stream(stream, expected):
    """Offsets at which a list of bits appears in a stream."""
    width = len(expected)
    return [offset for offset in range(len(stream) - width + 1) if stream[offset:offset + width] == expected]


@cocotb.test()
async def dbi_dc(dut):
    """DBI-DC on random, all-zero and all-one bytes: at most four zeros a UI, and data back."""
    rng = random.Random(3)
    bench, loop = await start(dut)
    lanes = []
    for _ in range(40):
        lanes.append([[rng.randrange(256) for _ in range(16)] for _ in range(2)])
    # boundaries: all zeros, all ones, four zeros (sent as is) and five zeros (inverted)
    lanes.append([[0x00] * 16, [0xFF] * 16])
    lanes.append([[0xFF] * 16, [0x00] * 16])
    lanes.append([[0x0F, 0xF0, 0x33, 0x55] * 4, [0x07, 0xE0, 0x31, 0x58] * 4])
    words = [make_word(pair) for pair in lanes]

    for enabled in (True, False):
        mode = "on" if enabled else "off"
        log(dut, f"dbi_dc: {len(words)} words with dbi_en {mode}, zero-delay loopback at slip 0")
        await bench.write(channel.CTRL, channel.GEAR_PHASE | (channel.DBI_EN if enabled else 0))
        await bench.wait_words(4)
        loop.keep_streams()
        read = await drive_words(bench, words, 8)
        streams = loop.streams
        loop.streams = None

        latencies = find_latency(words, read)
        record(f"latency_words_dbi_{mode}", latencies[0] if latencies else -1)
        assert len(latencies) == 1, f"dbi_en {mode}: words read back at latencies {latencies}"

        worst = 0
        for byte in range(2):
            pins = [8 * byte + dq for dq in range(8)] + [16 + byte]
            expected = [[] for _ in pins]
            for pair in lanes:
                for value in pair[byte]:
                    wires = dbi_wires(value, enabled)
                    for index in range(9):
                        expected[index].append((wires >> index) & 1)
            offsets = set(find_stream(streams[pins[0]], expected[0]))
            for index, pin in enumerate(pins[1:], start=1):
                offsets &= set(find_stream(streams[pin], expected[index]))
            assert len(offsets) == 1, f"dbi_en {mode}: byte {byte} wires match the encoding at offsets {sorted(offsets)}"
            start_ui = offsets.pop()
            for ui in range(start_ui, start_ui + 16 * len(words)):
                zeros = sum(1 - streams[pin][ui] for pin in pins)
                worst = max(worst, zeros)
        record(f"max_zeros_dbi_{mode}", worst)
        log(dut, f"dbi_dc: dbi_en {mode}, at most {worst} zeros on a byte's nine wires in a UI")
        if enabled:
            assert worst == 4, f"with dbi_en the nine wires held up to {worst} zeros in a UI, not 4"
        else:
            assert worst == 8, f"without dbi_en an all-zero byte gave {worst} zeros, not 8"


# (4) gears and slip

# every pin a different delay, neighbours one UI apart somewhere in each byte
SLIP_DELAYS = [5, 0, 13, 7, 1, 16, 9, 2, 11, 17, 4, 14, 8, 3, 12, 6, 10, 15]

# 16 * latency + slip - delay at delay 0 and slip 0, from the loopback's two-word latency
UI_LATENCY = 32


@cocotb.test()
async def gears_slip(dut):
    """Slip trained on the marked word over per-pin delays, then user words back on every pin."""
    rng = random.Random(4)
    bench, loop = await start(dut, SLIP_DELAYS)

    log(dut, "gears_slip: slip step alone, delays " + " ".join(map(str, SLIP_DELAYS)))
    status, time_words = await bench.train(channel.STEP_SLIP, limit_words=4000)
    record("slip_status", status)
    record("slip_train_words", time_words)
    log(dut, f"gears_slip: STATUS {status:#06x} after {time_words} word clocks")
    assert status == channel.STEP_FLAGS["slip"][0], f"STATUS {status:#06x}, not slip done alone"

    slips = [(await bench.read(channel.pin_delay(pin))) >> 12 for pin in range(PINS)]
    log(dut, "gears_slip: slips " + " ".join(map(str, slips)))
    offsets = {(slip - delay) % 16 for slip, delay in zip(slips, SLIP_DELAYS)}
    assert offsets == {UI_LATENCY % 16}, f"slip less delay modulo 16 is {sorted(offsets)}, not {UI_LATENCY % 16}"

    log(dut, "gears_slip: user words through the loopback")
    words = [rng.getrandbits(256) for _ in range(24)]
    read = await drive_words(bench, words, 8)
    totals = []
    for pin in range(16):
        mask = 0xFFFF << (16 * pin)
        latencies = find_latency(words, read, mask)
        assert len(latencies) == 1, f"pin {pin} (delay {SLIP_DELAYS[pin]}) reads back at latencies {latencies}"
        totals.append(16 * latencies[0] + slips[pin] - SLIP_DELAYS[pin])
    record("ui_latency", max(totals))
    assert set(totals) == {UI_LATENCY}, f"16 * latency + slip - delay is {totals}, not {UI_LATENCY} on every pin"


# (5) PRBS generator and checker

CHECK_PIN = 3


def longest_zero_run(bits):
    longest = run = 0
    for bit in bits:
        run = run + 1 if bit == 0 else 0
        longest = max(longest, run)
    return longest


async def count_errors(bench, words):
    """Clear ERRORS and read what the checker counted over exactly this many words."""
    await bench.write(channel.ERRORS, 0)
    await bench.wait_words(words)
    return await bench.read(channel.ERRORS)


@cocotb.test()
async def prbs_checker(dut):
    """Generator looped back: no errors, one inserted error counts 3, a stuck-low pin counts every bit."""
    delays = [0] * PINS
    delays[CHECK_PIN] = 5
    bench, loop = await start(dut, delays)
    await bench.write(channel.PIN, CHECK_PIN)

    for order, ctrl_mode, words in ((7, 0, 200), (15, channel.PRBS15, 2100)):
        ctrl = channel.GEAR_PHASE | channel.PRBS_TX | channel.CHECK_RUN | ctrl_mode
        log(dut, f"prbs_checker: PRBS{order} from the generator on pin {CHECK_PIN}, {words} words")
        await bench.write(channel.CTRL, ctrl)
        await bench.wait_words(8)
        loop.keep_streams()
        errors = await count_errors(bench, words)
        stream = loop.streams[CHECK_PIN]
        loop.streams = None
        breaks = prbs_errors(stream, order)
        longest = longest_zero_run(stream)
        record(f"prbs{order}_clean_errors", errors)
        record(f"prbs{order}_longest_zero_run", longest)
        assert breaks == 0 and sum(stream) > 0, f"the generator's stream breaks PRBS{order} {breaks} times"
        assert longest == order - 1, f"the PRBS{order} stream's longest zero run is {longest}, not {order - 1}"
        assert errors == 0, f"the checker counted {errors} errors on a clean PRBS{order} stream"

        log(dut, f"prbs_checker: PRBS{order} with one 0 turned into a 1")
        loop.faults[CHECK_PIN] = (loop.edges + 20,)
        errors = await count_errors(bench, 30)
        record(f"prbs{order}_one_error", errors)
        assert CHECK_PIN not in loop.faults, "the inserted error was never applied"
        assert errors == 3, f"one inserted error counted {errors}, not 3"

        log(dut, f"prbs_checker: PRBS{order} checker on a stuck-low pin")
        loop.stuck[CHECK_PIN] = 0
        await bench.wait_words(4)
        errors = await count_errors(bench, 20)
        del loop.stuck[CHECK_PIN]
        record(f"prbs{order}_stuck_low_errors", errors)
        assert errors == 16 * 20, f"20 stuck-low words counted {errors} errors, not 320"


class WindowSource:
    """PRBS7 from the DRAM that is received clean only at the passing delay codes."""

    def __init__(self, passing=(), stuck=None, seed=1):
        self.passing = set(passing)
        self.stuck = stuck
        self.prbs = Prbs(7, seed)

    def next_byte(self, dly_code, rx_edge_sel, vth, dram_pattern):
        if self.stuck is not None:
            return self.stuck
        byte = self.prbs.byte()
        return byte if dly_code in self.passing else byte ^ 0x08


def codes(*spans):
    return [code for first, last in spans for code in range(first, last + 1)]


# passing codes of each pin: the wider window first or second, ties, the ends of the range
WINDOWS = [
    codes((10, 19), (30, 34)),
    codes((10, 14), (30, 39)),
    codes((5, 11), (40, 46)),
    codes((0, 8)),
    codes((55, 63)),
    codes((31, 31)),
    codes((0, 3), (60, 63)),
    codes((20, 29), (31, 41)),
    codes((1, 2), (4, 6), (8, 11)),
    codes((12, 44)),
    codes((0, 62)),
    codes((1, 63)),
    codes((40, 45), (47, 52), (54, 55)),
    codes((17, 18)),
    codes((2, 9), (11, 18), (50, 58)),
    codes((33, 36)),
    codes((6, 9), (50, 51)),
    codes((25, 40)),
]


def widest(passing):
    """First code and length of the widest run of passing codes, the first on a tie."""
    best = (0, 0)
    first = None
    for code in range(65):
        if code < 64 and code in passing:
            first = code if first is None else first
        elif first is not None:
            if code - first > best[1]:
                best = (first, code - first)
            first = None
    return best


@cocotb.test()
async def delay_window(dut):
    """The delay step keeps the centre of the widest window on every pin, the first on a tie."""
    sources = [WindowSource(WINDOWS[pin], seed=pin + 1) for pin in range(PINS)]
    bench = Channel(dut, sources=sources)
    await bench.start()
    log(dut, "delay_window: delay step alone over 18 pins")
    status, time_words = await bench.train(channel.STEP_DELAY, limit_words=20000)
    record("delay_train_words", time_words)
    assert status == channel.STEP_FLAGS["delay"][0], f"STATUS {status:#06x}, not delay done alone"
    wrong = 0
    for pin in range(PINS):
        first, length = widest(set(WINDOWS[pin]))
        window = await bench.read(channel.pin_window(pin))
        delay = await bench.read(channel.pin_delay(pin))
        expected = (first << 8 | length, first + (length - 1) // 2 | 0x100)
        if (window, delay) != expected:
            wrong += 1
            log(dut, f"delay_window: pin {pin} window {window:#06x} delay {delay:#06x}, "
                     f"not {expected[0]:#06x} {expected[1]:#06x}")
    record("wrong_windows", wrong)
    assert wrong == 0, f"{wrong} pins kept the wrong window or code"


@cocotb.test()
async def delay_fails(dut):
    """The delay step fails on an all-one, an all-zero and an always-clean pin, and names the pin."""
    cases = (("all ones", 2, WindowSource(stuck=0xFF)), ("all zeros", 2, WindowSource(stuck=0x00)),
             ("every code clean", 0, WindowSource(range(64))))
    bench = Channel(dut)
    await bench.start()
    for name, pin, failing in cases:
        sources = [WindowSource(codes((20, 40)), seed=index + 1) for index in range(PINS)]
        sources[pin] = failing
        bench.sources = sources
        await bench.reset()
        log(dut, f"delay_fails: {name} on pin {pin}")
        status, time_words = await bench.train(channel.STEP_DELAY, limit_words=6000)
        window = await bench.read(channel.pin_window(pin))
        delay = await bench.read(channel.pin_delay(pin)) & 0x3F
        fail_pin = (await bench.read(channel.PIN)) >> 8
        tag = name.replace(" ", "_")
        record(f"{tag}_status", status)
        record(f"{tag}_window_length", window & 0x7F)
        log(dut, f"delay_fails: STATUS {status:#06x}, pin {fail_pin}, window {window:#06x}, code {delay}")
        assert status == channel.STEP_FLAGS["delay"][1], f"{name}: STATUS {status:#06x}, not delay fail alone"
        assert fail_pin == pin, f"{name}: PIN names pin {fail_pin} as failed, not {pin}"
        assert window & 0x7F == (64 if name == "every code clean" else 0), f"{name}: window {window:#06x}"
        assert delay == 32, f"{name}: the failed pin was left at code {delay}, not 32"
