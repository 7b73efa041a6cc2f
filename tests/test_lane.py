"""Lane script measurement tests."""

import math

import numpy as np
import pytest

from lane import padprobe, prbs, run, stimulus

UI = run.UI_S


# pattern

def test_prbs7_period_and_weight():
    bits = prbs.prbs7(254)
    assert bits[:127] == bits[127:]
    assert sum(bits[:127]) == 64
    assert all(prbs.prbs7(7)[index] == 0 for index in range(6))


# edges

def test_edges_finds_each_direction():
    t = np.linspace(0, 4e-9, 4001)
    v = np.sin(2 * math.pi * 1e9 * t + 0.5)
    shift = 0.5 / (2 * math.pi) * 1e-9
    rising = padprobe.edges(t, v, 0.0)
    falling = padprobe.edges(t, v, 0.0, rising=False)
    assert rising == pytest.approx([1e-9 - shift, 2e-9 - shift, 3e-9 - shift, 4e-9 - shift], abs=1e-13)
    assert falling == pytest.approx([0.5e-9 - shift, 1.5e-9 - shift, 2.5e-9 - shift, 3.5e-9 - shift], abs=1e-13)


def test_edges_interpolates_level():
    t = np.array([0.0, 1.0, 2.0])
    v = np.array([0.0, 1.0, 3.0])
    assert padprobe.edges(t, v, 2.0) == pytest.approx([1.5])
    assert padprobe.edges(t, v, 0.5) == pytest.approx([0.5])


# read comparison

def words_waveform(bits, first_edge_s, period_s=4e-9, vdd=1.2, corrupt=None):
    """q0..q7 outputs that change just after each phy_clk edge, and the clock itself."""
    count = len(bits) // 8
    t = np.arange(0, first_edge_s + (count + 1) * period_s, 10e-12)
    wave = {"time": t, "ck4": vdd * ((t - first_edge_s) % period_s < period_s / 2)}
    for bit in range(8):
        level = np.zeros_like(t)
        for word in range(count):
            value = bits[8 * word + bit]
            if corrupt == (word, bit):
                value ^= 1
            start = first_edge_s + (word - 1) * period_s + 100e-12
            level[(t >= start) & (t < start + period_s)] = vdd * value
        wave[f"q{bit}"] = level
    return wave


def test_read_errors_counts_none_on_a_clean_word_stream():
    bits = prbs.prbs7(400)[37:397]
    wave = words_waveform(bits, padprobe.DATA_START_S + 26 * UI)
    errors, compared, _ = run.read_errors(wave, bits, 1.2, padprobe.DATA_START_S + 24 * UI)
    assert errors == 0
    assert compared >= 127


def test_read_errors_counts_one_flipped_bit():
    bits = prbs.prbs7(400)[37:397]
    wave = words_waveform(bits, padprobe.DATA_START_S + 26 * UI, corrupt=(20, 3))
    errors, _, _ = run.read_errors(wave, bits, 1.2, padprobe.DATA_START_S + 24 * UI)
    assert errors == 1


def test_read_errors_fails_without_a_word_output():
    bits = prbs.prbs7(400)
    wave = words_waveform(bits, padprobe.DATA_START_S + 26 * UI)
    del wave["q5"]
    with pytest.raises(KeyError):
        run.read_errors(wave, bits, 1.2, padprobe.DATA_START_S + 24 * UI)


def test_compare_stream_ignores_bits_past_the_stream():
    bits = prbs.prbs7(200)
    received = bits[30:] + [1 - bit for bit in bits[:40]]
    errors, compared, offset = run.compare_stream(received, bits)
    assert (errors, compared, offset) == (0, 170, 30)


def test_compare_stream_counts_errors_after_alignment():
    bits = prbs.prbs7(200)
    received = list(bits[5:])
    received[150] ^= 1
    received[20] ^= 1
    assert run.compare_stream(received, bits) == (2, 195, 5)


def test_read_errors_fails_when_too_few_words():
    bits = prbs.prbs7(96)
    wave = words_waveform(bits, padprobe.DATA_START_S + 26 * UI)
    with pytest.raises(ValueError):
        run.read_errors(wave, bits, 1.2, padprobe.DATA_START_S + 24 * UI)


# figures

def test_percent_error_is_relative_to_transistors():
    assert run.percent_error(110.0, 100.0) == pytest.approx(10.0)
    assert run.percent_error(100.0, 110.0) == pytest.approx(9.0909, abs=1e-3)
    assert run.percent_error(-0.05, 0.1) == pytest.approx(150.0)


class Corner:
    vdd, vddq = 1.2, 1.0


def supply_wave(**currents):
    t = np.linspace(0, 64e-9, 6401)
    return {"time": t, **{name: np.full_like(t, value) for name, value in currents.items()}}


def test_energy_negates_a_supply_and_keeps_a_meter():
    wave = supply_wave(i_supply=-1e-3, i_meter=2e-3)
    assert run.energy(wave, "i_supply", 1.2, (0.0, 64e-9)) == pytest.approx(1.2e-3 * 0.5e-9, rel=1e-3)
    assert run.energy(wave, "i_meter", 1.0, (0.0, 64e-9), delivered=False) == pytest.approx(2e-3 * 0.5e-9, rel=1e-3)
    with pytest.raises(ValueError):
        run.energy(wave, "i_meter", 1.0, (0.0, 64e-9))


def test_read_energy_moves_the_dac_string_from_line_to_receiver():
    # 10 mA of VDDQ of which 1 mA is the DAC string and 0.25 mA the pre-driver, 2 mA of receiver,
    # 3 mA of clock with 1.8 mA of the retimer shared by 18 pins, and static code inputs on VDD_TX, which are left out
    wave = supply_wave(i_vddq=-10e-3, i_dac=1e-3, i_pre=0.25e-3, i_rx=-2e-3, i_ck=-3e-3, i_reset=-1.8e-3, i_tx=-0.5e-3)
    split = run.read_energy(wave, Corner, (0.0, 64e-9))
    pj = 0.5e-9 * 1e12
    assert split["read_line_energy_pj_per_bit"] == pytest.approx(8.75e-3 * 1.0 * pj, rel=1e-3)
    assert split["rx_core_energy_pj_per_bit"] == pytest.approx((2e-3 * 1.2 + 1e-3 * 1.0) * pj, rel=1e-3)
    assert split["read_clock_energy_pj_per_bit"] == pytest.approx(3.1e-3 * 1.2 * pj, rel=1e-3)
    assert split["read_tx_idle_energy_pj_per_bit"] == pytest.approx(0.25e-3 * pj, rel=1e-3)
    assert split["rx_energy_pj_per_bit"] == pytest.approx((10e-3 * 1.0 + 5.1e-3 * 1.2) * pj, rel=1e-3)
    assert split["read_energy_pj_per_bit"] == split["rx_energy_pj_per_bit"]


def test_write_energy_leaves_the_receiver_out_of_the_transmitter():
    wave = supply_wave(i_vddq=-10e-3, i_dac=1e-3, i_pre=0.5e-3, i_far=-4e-3, i_tx=-2e-3, i_ck=-3e-3, i_reset=-1.8e-3, i_rx=-0.5e-3)
    split = run.write_energy(wave, Corner, (0.0, 64e-9))
    pj = 0.5e-9 * 1e12
    assert split["write_line_energy_pj_per_bit"] == pytest.approx(12.5e-3 * 1.0 * pj, rel=1e-3)
    assert split["write_transmitter_energy_pj_per_bit"] == pytest.approx((2e-3 * 1.2 + 0.5e-3) * pj, rel=1e-3)
    assert split["write_clock_energy_pj_per_bit"] == pytest.approx(3.1e-3 * 1.2 * pj, rel=1e-3)
    assert split["tx_core_energy_pj_per_bit"] == pytest.approx((5.1e-3 * 1.2 + 0.5e-3) * pj, rel=1e-3)
    assert split["write_rx_idle_energy_pj_per_bit"] == pytest.approx((0.5e-3 * 1.2 + 1e-3) * pj, rel=1e-3)
    assert split["tx_energy_pj_per_bit"] == pytest.approx((13e-3 * 1.0 + 2e-3 * 1.2) * pj, rel=1e-3)
    # all-in: line, transmitter, clock path with the retimer's share and the idle receiver
    assert split["write_energy_pj_per_bit"] == pytest.approx((14e-3 * 1.0 + 5.6e-3 * 1.2) * pj, rel=1e-3)


def test_clock_source_rises_where_stated():
    lines = stimulus.clock()
    assert "pulse(0.3 0.9 2e-10" in lines[1]
    assert stimulus.clock_rise_s(3) == pytest.approx(0.2e-9 + 25e-12 + 3e-9)


# ngspice runs

def test_run_timed_returns_the_log_and_the_run_s_own_cpu(tmp_path):
    from lane import ngspice
    for name in ("header.spice", "cells.spice"):
        (tmp_path / name).write_text("* empty\n")
    corner = ngspice.Corner("tt", 1.2, 1.2, 27.0, tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path)
    text, seconds = ngspice.run_timed(corner, "divider", "vsupply top 0 1\nrtop top middle 1k\nrbottom middle 0 1k\n"
                                      ".control\nop\nlet middle = v(middle)\nprint middle\n.endc")
    assert ngspice.measures(text, ["middle"]) == {"middle": pytest.approx(0.5)}
    assert 0 <= seconds < 60
    with pytest.raises(ngspice.SimulationFailed):
        ngspice.run_timed(corner, "broken", "xmissing top 0 nosuch\n.control\nop\n.endc")


# sampling instant

def clock_wave(closing_delay_s, stop_s=6e-9, rckb_rise_s=None):
    """ck_p from the bench source and a latch clock rckb falling closing_delay_s after each ck_p rising edge."""
    t = np.arange(0, stop_s, 1e-12)
    phase = (t - stimulus.clock_rise_s(0)) % stimulus.CLOCK_PERIOD_S
    ck_p = np.where(phase < stimulus.CLOCK_PERIOD_S / 2, 0.9, 0.3)
    rise = closing_delay_s + stimulus.CLOCK_PERIOD_S / 2 if rckb_rise_s is None else rckb_rise_s
    latch_phase = (t - stimulus.clock_rise_s(0) - closing_delay_s) % stimulus.CLOCK_PERIOD_S
    rckb = np.where(latch_phase < rise - closing_delay_s, 0.0, 1.2)
    return {"time": t, "ck_p": ck_p, "rckb": rckb}


def test_clock_delay_is_taken_at_the_falling_edge_of_rckb(monkeypatch):
    monkeypatch.setattr(run, "DATA_START_S", 1e-9)
    wave = clock_wave(0.37e-9, rckb_rise_s=0.6e-9)
    assert run.measured_clock_delay(wave, 0.4e-9) == pytest.approx(0.37e-9, abs=2e-12)


def test_clock_delay_past_a_period_follows_the_table(monkeypatch):
    monkeypatch.setattr(run, "DATA_START_S", 1e-9)
    wave = clock_wave(0.37e-9)
    assert run.measured_clock_delay(wave, 1.3e-9) == pytest.approx(1.37e-9, abs=2e-12)
    assert run.measured_clock_delay(wave, 0.2e-9) == pytest.approx(0.37e-9, abs=2e-12)


def test_clock_delay_fails_without_the_latch_clock(monkeypatch):
    monkeypatch.setattr(run, "DATA_START_S", 1e-9)
    wave = clock_wave(0.37e-9)
    del wave["rckb"]
    with pytest.raises(KeyError):
        run.measured_clock_delay(wave, 0.4e-9)


# model agreement

class Eye:
    def __init__(self, one_half_v, zero_half_v):
        self.one_half_v, self.zero_half_v = one_half_v, zero_half_v


def test_half_error_takes_the_worse_half_in_either_order():
    transistors = {"eye_one_half_mv": 300.0, "eye_zero_half_mv": 200.0}
    assert run.half_error(Eye(0.330, 0.210), transistors) == pytest.approx(10.0)
    assert run.half_error(Eye(0.315, 0.240), transistors) == pytest.approx(20.0)

    # the sum would agree exactly here, the halves do not
    assert run.half_error(Eye(0.250, 0.250), transistors) == pytest.approx(25.0)


def test_model_eye_of_a_square_pad():
    from model.link import Preamp
    from model.readpath import ReadPath

    # 0.2 to 0.8 V with sharp edges through a unit-gain preamp, thresholds at 0.5 V: halves of 0.3 V
    rise = np.full(60, 0.6)
    rise[0] = 0.0
    read = ReadPath(UI, UI / 50, 0.2, 0.8, rise, -rise, Preamp(([-2.0, 2.0], [-2.0, 2.0]), 1e-13, 0.0),
                    0.01 * np.arange(128), 20e-12 * np.arange(64), 0.0, 0.0)
    bits = prbs.prbs7(300)
    eye = run.model_eye_of(read, bits, (50,) * 4)
    print(f"model eye {eye.one_half_v:.3f} and {eye.zero_half_v:.3f} V, {eye.width_s * 1e12:.0f} ps")
    assert (eye.one_half_v, eye.zero_half_v) == (pytest.approx(0.3, abs=1e-3), pytest.approx(0.3, abs=1e-3))
    assert eye.width_s == pytest.approx(UI, abs=25e-12)
    with pytest.raises(ValueError, match="PRBS7 period"):
        run.model_eye_of(read, bits[:200] + [1 - bits[200]] + bits[201:], (50,) * 4)


# delay code at the slicer's instant

def test_best_delay_code_moves_with_the_slicer_instant():
    delay = 10e-12 * np.arange(64)
    # rckb falls 1.2 ns after ck_p at code 20; the eye's centre lies 100 ps after the edge at code 20
    centre = stimulus.clock_rise_s(0) + 1.2e-9 + 100e-12
    assert run.best_delay_code(delay, 20, 1.2e-9, 0.0, centre) == 30
    assert run.best_delay_code(delay, 20, 1.2e-9, -30e-12, centre) == 33
    assert run.best_delay_code(delay, 20, 1.2e-9, 30e-12, centre) == 27


def test_logic_loads_every_output_on_its_own_supply():
    lines = run.logic_loads(run.READ_OUTPUTS)
    assert len(run.READ_OUTPUTS) == 16
    for node in ("q0", "q7", "rx_upper0", "rx_upper7"):
        assert any(line.startswith(f"xload_{node}_n ") and f" {node} 0 0 sg13_lv_nmos" in line for line in lines)
        assert any(line.startswith(f"cwire_{node} {node} 0 5f") for line in lines)
    assert not any("vdd_rx" in line for line in lines)
