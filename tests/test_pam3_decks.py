"""PAM3 deck builders"""

import pytest

from lane import decks, stimulus

CODES = decks.Codes(1.2, 37, 35, 1)


def element(lines, name):
    found = [line for line in lines if line.split() and line.split()[0] == name]
    assert len(found) == 1, f"{name} stands {len(found)} times"
    return found[0]


def test_thermometer_of_each_symbol():
    print("decks: thermometer bits of low, mid, high", flush=True)
    assert stimulus.thermometer([0, 1, 2, 1]) == ([0, 1, 1, 1], [0, 0, 1, 0])


def test_thermometer_refuses_a_fourth_level():
    print("decks: symbol 3 refused", flush=True)
    with pytest.raises(ValueError):
        stimulus.thermometer([0, 3])


def test_symbol_stream_drives_both_inputs():
    print("decks: symbol stream on data and upper", flush=True)
    lines = stimulus.symbol_stream("dram_pattern", "dram_data", "dram_upper", [0, 2, 1], 1e-9, 1.2)
    lower = element(lines, "vdram_pattern_lower")
    upper = element(lines, "vdram_pattern_upper")
    # lower rises at UI 1 and stays, upper rises at UI 1 and falls at UI 2
    assert lower.endswith("pwl(0 0 1.5e-09 0 1.52e-09 1.2)")
    assert "1.5e-09 0 1.52e-09 1.2" in upper and "2e-09 1.2 2.02e-09 0" in upper
    assert element(lines, "rdram_pattern_lower").split()[2:] == ["dram_data", "50"]
    assert element(lines, "rdram_pattern_upper").split()[2:] == ["dram_upper", "50"]


def test_channel_ties_upper_to_data_in_nrz():
    print("decks: NRZ DRAM end has upper tied to data", flush=True)
    lines = decks.channel(CODES, [0, 1, 0], ([0] * 3, [1] * 3), 1e-9, read=True)
    assert element(lines, "xdram").split()[1:4] == ["dram_pad", "dram_data", "dram_data"]
    assert not any(line.startswith("vdram_pattern_upper") for line in lines)


def test_channel_drives_symbols_in_pam3():
    print("decks: PAM3 DRAM end takes the symbol stream", flush=True)
    lines = decks.channel(CODES, None, ([0] * 3, [1] * 3), 1e-9, read=True, victim_symbols=[2, 1, 0])
    assert element(lines, "xdram").split()[1:4] == ["dram_pad", "dram_data", "dram_upper"]
    element(lines, "vdram_pattern_lower")
    element(lines, "vdram_pattern_upper")


def test_write_pin_holds_upper_low_without_words():
    print("decks: NRZ write holds tx_upper at 0", flush=True)
    lines = decks.write_pin(CODES, [[1] * 8, [0] * 8], 14.2e-9)
    assert " ".join(f"tx_upper{bit}" for bit in range(8)) in element(lines, "xtx")
    assert element(lines, "vtx_upper3_word").endswith("pwl(0 0)")
    assert element(lines, "rlevel_pam3_en").split()[1] == "0"


def test_write_pin_drives_upper_words_and_mode():
    print("decks: PAM3 write drives tx_upper and pam3_en", flush=True)
    lines = decks.write_pin(CODES, [[1] * 8, [0] * 8], 14.2e-9, upper_words=[[0] * 8, [1] * 8], pam3=True)
    assert "1.2" in element(lines, "vtx_upper0_word")
    assert element(lines, "rtx_upper0_word").split()[-1] == "1000"
    assert element(lines, "rlevel_pam3_en").split()[1] == "vdd_tx"
    with pytest.raises(ValueError):
        decks.write_pin(CODES, [[1] * 8, [0] * 8], 14.2e-9, upper_words=[[0] * 8])


def test_read_pin_steps_pam3_between_bursts():
    print("decks: pam3_en stepped at 40 ns", flush=True)
    lines = decks.read_pin(CODES, pam3=decks.ModeStep(False, True, 40e-9))
    assert element(lines, "vstep_pam3_en").endswith("pwl(0 0 4e-08 0 4.005e-08 {vdd})")
    assert element(lines, "rstep_pam3_en").split()[-1] == "1000"
    assert " ".join(f"rx_upper{bit}" for bit in range(8)) in element(lines, "xrx")
