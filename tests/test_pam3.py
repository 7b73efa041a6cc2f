"""PAM3 code and read path tests"""

import json

import numpy as np
import pytest

from lane import prbs
from model import files, pam3
from model.link import Preamp
from model.readpath import Crosstalk, ReadPath, widest_window
from model.zq import ZqModel

UI = 500e-12
STEP = 10e-12
LEVELS = (0.2, 0.45, 0.6)
SYMBOLS = pam3.encode(prbs.prbs7(127) * 3)


def nrz_path(rise=None, fall=None, crosstalk=()):
    """A unit-gain preamp, a DAC of 10 mV a code from 0 V and a delay line of 20 ps a code; sharp edges unless
    given."""
    swing = LEVELS[2] - LEVELS[0]
    rise = np.full(100, swing) if rise is None else rise
    fall = -np.full(100, swing) if fall is None else fall
    return ReadPath(UI, STEP, LEVELS[0], LEVELS[2], rise, fall, Preamp(([-2.0, 2.0], [-2.0, 2.0]), 1e-12, 0.0),
                    0.01 * np.arange(128), 20e-12 * np.arange(64), 0.0, 0.0, 1.5e-9, crosstalk)


def pam3_path(**options):
    return pam3.Pam3ReadPath(nrz_path(**options), LEVELS)


def thermometer_bytes(symbols, count, shift):
    """(lower, upper) bytes whose bit i is the thermometer bit of symbol 8 j + i + shift."""
    lower, upper = pam3.thermometer(symbols)
    return [(sum(lower[(8 * byte + bit + shift) % len(symbols)] << bit for bit in range(8)),
             sum(upper[(8 * byte + bit + shift) % len(symbols)] << bit for bit in range(8))) for byte in range(count)]


# 3b2s code

def test_code_table():
    table = {value: pam3.encode([(value >> bit) & 1 for bit in range(3)]) for value in range(8)}
    print(table)
    assert table == {0: [0, 1], 1: [0, 2], 2: [1, 0], 3: [1, 1], 4: [1, 2], 5: [2, 0], 6: [2, 1], 7: [2, 2]}


def test_round_trip_of_all_values():
    bits = [(value >> bit) & 1 for value in range(8) for bit in range(3)]
    symbols = pam3.encode(bits)
    assert (0, 0) not in list(zip(symbols[::2], symbols[1::2]))
    assert pam3.decode(symbols) == (bits, 0)


def test_bit_order_is_first_bit_lowest():
    # 1, 0, 0 is value 1, so (0, 2); 0, 0, 1 is value 4, so (1, 2)
    assert pam3.encode([1, 0, 0]) == [0, 2]
    assert pam3.encode([0, 0, 1]) == [1, 2]


def test_low_low_pair_is_invalid_and_counted():
    assert pam3.decode([0, 0, 2, 2, 0, 0]) == ([0, 0, 0, 1, 1, 1, 0, 0, 0], 2)


@pytest.mark.parametrize("bits", [[1, 0], [0, 1, 2], [0, 1, 0, 1]])
def test_encode_refuses_garbled_bits(bits):
    with pytest.raises(ValueError):
        pam3.encode(bits)


@pytest.mark.parametrize("symbols", [[0, 1, 2], [0, 3], [1, -1], ["a", 1]])
def test_decode_refuses_garbled_symbols(symbols):
    with pytest.raises(ValueError):
        pam3.decode(symbols)


def test_thermometer():
    assert pam3.thermometer([0, 1, 2, 1]) == ([0, 1, 1, 1], [0, 0, 1, 0])


# levels

def test_mid_level_of_a_linear_termination():
    # 60 ohm to 1.2 V: low 0.48 V, high 1.2 V, mid 0.6 + 0.6 * 40 / 100 V
    assert pam3.mid_level(0.48, 1.2, 1.2) == pytest.approx(0.84, abs=1e-9)

    # 50 ohm to 1.1 V: low 1.1 * 40 / 90, high (1.1 * 60 + 1.2 * 50) / 110, mid (1.1 * 40 + 0.6 * 50) / 90
    low, high = 1.1 * 40 / 90, (1.1 * 60 + 1.2 * 50) / 110
    assert pam3.mid_level(low, high, 1.2) == pytest.approx((1.1 * 40 + 0.6 * 50) / 90, abs=1e-9)


@pytest.mark.parametrize("low, high", [(0.8, 0.5), (0.0, 1.2), (0.5, 1.5), (float("nan"), 1.2)])
def test_mid_level_refuses_impossible_levels(low, high):
    with pytest.raises(ValueError):
        pam3.mid_level(low, high, 1.2)


def test_edge_into_each_state_takes_its_source_shape():
    # The rising shape settles at once and the falling one stays halfway for two UI, so the pad 1.5 UI after
    # an edge tells them apart: an edge into high takes the rise, into mid and low the fall.
    swing = LEVELS[2] - LEVELS[0]
    rise = np.full(200, swing)
    fall = -np.full(200, swing)
    fall[:100] = -swing / 2
    path = pam3_path(rise=rise, fall=fall)
    pattern = [0] * 6 + [1] * 6 + [2] * 6 + [0] * 6
    pad = path.pad_period(path._source(pattern))
    after = [pad[edge * 50 + 75] for edge in (6, 12, 18)]
    print(f"pad 1.5 UI after the edges into mid, high and low: {after}")
    assert after[0] == pytest.approx(LEVELS[0] + (LEVELS[1] - LEVELS[0]) / 2, abs=1e-9)
    assert after[1] == pytest.approx(LEVELS[2], abs=1e-9)
    assert after[2] == pytest.approx(LEVELS[2] + (LEVELS[0] - LEVELS[2]) / 2, abs=1e-9)


def test_aggressor_edges_scale_with_their_level_change():
    # Crosstalk lasts two UI after each edge. The mid level lies 0.625 of the way up, so an aggressor stepping
    # low, mid, high and back to low adds 0.625 of its full fall's crosstalk with the sign turned (into mid),
    # 0.375 of its rise's, then its whole fall's.
    aggressor = Crosstalk((0,), np.full(100, 0.01), np.full(100, -0.02))
    path = pam3.Pam3ReadPath(nrz_path(crosstalk=[aggressor]), LEVELS, aggressor_symbols=[[0] * 4 + [1] * 4 + [2] * 4])
    pad = path.pad_period(path._source([1] * 12))
    found = [round(pad[index * 50 + 25] - LEVELS[1], 6) for index in (4, 8, 0, 2)]
    assert found == [0.0125, 0.00375, -0.02, 0.0]


# read path

@pytest.mark.parametrize("lag", [0, 3])
def test_stream_repeats_the_sent_symbols(lag):
    # At code 12 the first latch edge falls 240 ps into symbol 1, as in NRZ.
    path = pam3_path()
    codes = (52, 32, 52, 32)
    stream = path.stream(SYMBOLS, lag=lag)
    received = [stream.next_byte(12, codes) for _ in range(6)]
    print(f"lag {lag}: {received}")
    assert received == thermometer_bytes(SYMBOLS, 6, 1 - lag)
    assert all(type(byte) is int for pair in received for byte in pair)


def test_each_path_decides_against_its_own_threshold():
    # A pad held at 0.5 V lies above thresholds of 0.3 and 0.4 V and below 0.55 and 0.7 V.
    path = pam3_path()
    assert path.stuck_stream(0.5).next_byte(12, (70, 30, 55, 40)) == (0xFF, 0x00)
    assert path.stuck_stream(0.5).next_byte(12, (30, 70, 55, 40)) == (0x55, 0xAA)
    assert path.stuck_stream(0.5).next_byte(12, (55, 40, 30, 70)) == (0xAA, 0x55)


def test_midpoints_land_between_their_levels():
    path = pam3_path()
    found = path.midpoints(SYMBOLS, 12)
    print(found)
    # The pad sits exactly on a level at the decisions, so each tracker dithers just under that level's code.
    assert found.upper == pytest.approx((60, 45, 60, 45), abs=0.6)
    assert found.lower == pytest.approx((45, 20, 45, 20), abs=0.6)
    assert found.threshold == (52, 33, 52, 33)


def test_passing_codes_need_both_thresholds():
    path = pam3_path()
    first, length, chosen = widest_window(path.passing_codes(SYMBOLS, (53, 33, 53, 33)))
    print(f"window from {first}, {length} codes, chosen {chosen}")
    assert length >= 20
    assert path.passing_codes(SYMBOLS, (53, 50, 53, 33)) == []
    assert path.passing_codes(SYMBOLS, (53, 33, 40, 33)) == []


def test_send_and_hold_switch_the_pad():
    path = pam3_path()
    stream = path.stream(SYMBOLS)
    stream.next_byte(12, (53, 33, 53, 33))
    stream.hold(0.65)
    assert stream.next_byte(12, (53, 33, 53, 33)) == (0xFF, 0xFF)
    stream.send([1] * 8)
    assert stream.next_byte(12, (53, 33, 53, 33)) == (0xFF, 0x00)


def test_codes_out_of_range_raise():
    stream = pam3_path().stream(SYMBOLS)
    for dly_code, codes in ((64, (53, 33, 53, 33)), (12, (53, 33, 53)), (12, (53, 33, 53, 128))):
        with pytest.raises(ValueError):
            stream.next_byte(dly_code, codes)


@pytest.mark.parametrize("levels", [(0.2, 0.6), (0.2, 0.7, 0.6), (0.2, float("nan"), 0.6), "low"])
def test_garbled_levels_raise(levels):
    with pytest.raises(ValueError):
        pam3.Pam3ReadPath(nrz_path(), levels)


# model file

def saved(tmp_path):
    zq = ZqModel(np.linspace(0.3, 0.9, 64), np.tile(np.linspace(0.2, 1.0, 64), (64, 1)), 0.0, 1.2)
    read = nrz_path(crosstalk=[Crosstalk((0, 1, 1), np.full(100, 0.01), np.full(100, -0.01))])
    path = tmp_path / "model.json"
    files.save_model(path, zq, read, {"corner": "tt"}, pam3=pam3.Pam3ReadPath(read, LEVELS))
    return path


def test_file_round_trip(tmp_path):
    path = saved(tmp_path)
    loaded = files.load_pam3(path)
    assert list(loaded.levels_v) == list(LEVELS)
    assert loaded.aggressor_symbols == [tuple(pam3.encode([0, 1, 1]))]
    assert files.load_model(path)[1].to_dict() == loaded.to_dict()


@pytest.mark.parametrize("change, named", [
    (lambda data: data.pop("pam3"), "pam3"),
    (lambda data: data.__setitem__("pam3", [0.2, 0.45, 0.6]), "pam3"),
    (lambda data: data["pam3"].pop("levels_v"), "pam3.levels_v"),
    (lambda data: data["pam3"]["levels_v"].pop(), "pam3.levels_v"),
    (lambda data: data["pam3"]["levels_v"].__setitem__(1, 0.7), "pam3.levels_v"),
    (lambda data: data["pam3"]["levels_v"].__setitem__(1, "mid"), r"pam3.levels_v\[1\]"),
    (lambda data: data["pam3"].__setitem__("levels_v", 0.45), "pam3.levels_v"),
    (lambda data: data["pam3"]["arrivals"].__setitem__(0, "up"), "pam3.arrivals"),
    (lambda data: data["pam3"]["aggressor_symbols"][0].__setitem__(0, 3), r"pam3.aggressor_symbols\[0\]"),
    (lambda data: data["pam3"]["aggressor_symbols"].pop(), "pam3.aggressor_symbols"),
    (lambda data: data["read"].pop("dac_v"), "read.dac_v"),
])
def test_garbled_or_missing_pam3_raises(tmp_path, change, named):
    path = saved(tmp_path)
    data = json.loads(path.read_text())
    change(data)
    path.write_text(json.dumps(data))
    with pytest.raises(ValueError, match=named):
        files.load_pam3(path)
