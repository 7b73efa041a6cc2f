"""Model bench: noise and jitter readings, run length and the bathtub file"""

import json
import math
from pathlib import Path

import numpy as np
import pytest

from lane import modelbench, ngspice, noise, plot_bathtub
from model import longrun, pam3

CORNER = ngspice.Corner("tt", 1.2, 1.2, 27.0, Path("header.spice"), Path("cells.spice"), Path("."))


def fake_run(text):
    def run(corner, name, body, parents=()):
        return text
    return run


def test_long_runs_cover_the_rows():
    assert modelbench.READ_BITS >= 100_000
    assert modelbench.PAM3_BLOCKS * (modelbench.BLOCK_SYMBOLS - longrun.SETTLE_DECISIONS) >= 100_000


def test_random_blocks_are_prbs31_with_their_own_aggressors():
    blocks = modelbench.random_blocks(2, 5, False)
    assert [len(victim) for victim, _ in blocks] == [modelbench.BLOCK_SYMBOLS] * 2
    assert blocks[0][0] + blocks[1][0] == longrun.prbs31(2 * modelbench.BLOCK_SYMBOLS)
    first, second = blocks[0][1]
    assert first != second and first != blocks[0][0]
    assert 0.48 < np.mean(first) < 0.52
    assert modelbench.random_blocks(2, 5, False) == blocks


def test_pam3_blocks_are_coded_symbols():
    victim, aggressors = modelbench.random_blocks(1, 5, True)[0]
    assert len(victim) == modelbench.BLOCK_SYMBOLS and set(victim) == {0, 1, 2}
    assert pam3.decode(victim) == (longrun.prbs31(modelbench.BLOCK_SYMBOLS // 2 * 3), 0)
    assert all(pam3.decode(pattern)[1] == 0 for pattern in aggressors)


class Steps:
    def __init__(self, dac_v):
        self.dac_v = np.asarray(dac_v)


@pytest.mark.parametrize("codes", [(10, 20, 10, 20), (20, 10, 20, 10)])
def test_offset_residue_is_half_the_widest_step_in_either_order(codes):
    # 1 mV steps below code 19 and 3 mV from there, so half of the 3 mV step at code 20
    dac = np.concatenate((np.arange(20) * 1e-3, 0.019 + np.arange(1, 109) * 3e-3))
    assert modelbench.offset_residue(Steps(dac), codes) == pytest.approx(1.5e-3)


def test_errors_count_every_bit_when_a_step_did_not_end_done():
    result = longrun.LongRun(3, 100_000, 50)
    done = {"zq": "done", "delay": "done", "vth": "done", "slip": "done"}
    assert modelbench.counted_errors(result, modelbench.unfinished_steps(done)) == 3
    for step in ("delay", "vth", "slip"):
        unfinished = modelbench.unfinished_steps({**done, step: "fail"})
        assert unfinished == [step]
        assert modelbench.counted_errors(result, unfinished) == 100_000
    assert modelbench.unfinished_steps({**done, "vth": "timeout", "slip": "skipped"}) == ["vth", "slip"]
    with pytest.raises(ValueError):
        modelbench.unfinished_steps({"zq": "done", "delay": "done"})


def test_front_noise_refers_the_master_by_its_gain(monkeypatch):
    monkeypatch.setattr(ngspice, "run", fake_run("preamp_noise_v = 1.2e-03\nmaster_noise_v = 3.0e-03\n"
                                                 "master_gain = 2.0\n"))
    assert noise.front_noise(CORNER, 0.84) == pytest.approx((1.2e-3, 1.5e-3))


@pytest.mark.parametrize("text", ["preamp_noise_v = 1.2e-03\nmaster_noise_v = 3.0e-03\n",
                                  "preamp_noise_v = 1.2e-03\nmaster_noise_v = 3.0e-03\nmaster_gain = 0\n", ""])
def test_front_noise_fails_without_every_reading(monkeypatch, text):
    monkeypatch.setattr(ngspice, "run", fake_run(text))
    with pytest.raises(ngspice.SimulationFailed):
        noise.front_noise(CORNER, 0.84)


@pytest.mark.parametrize("levels", [(0.78, 0.66), (0.66, 0.78)])
def test_receiver_noise_takes_the_worst_level_in_either_order(monkeypatch, levels):
    readings = {0.78: (1.0e-3, 0.9e-3), 0.66: (1.1e-3, 1.4e-3)}
    monkeypatch.setattr(noise, "front_noise", lambda corner, level: readings[level])
    assert modelbench.receiver_noise(CORNER, levels) == (1.1e-3, 1.4e-3)


def test_stage_noise_fails_when_its_sweep_never_crosses(monkeypatch):
    monkeypatch.setattr(ngspice, "run", fake_run("stage_noise_v = 1.0e-03\n"))
    with pytest.raises(ngspice.SimulationFailed):
        noise.stage_noise(CORNER, 22, 4)


def slope_log(rise_s, fall_s, missing=None):
    lines = []
    for index in range(len(noise.CLOCK_STAGES)):
        for edge, value in (("rise", rise_s), ("fall", fall_s)):
            if (index, edge) != missing:
                lines.append(f"edge{index}_{edge} = {value:.6e}")
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("rise_s, fall_s", [(10e-12, 20e-12), (20e-12, 10e-12)])
def test_stage_slopes_take_the_slower_edge(monkeypatch, rise_s, fall_s):
    monkeypatch.setattr(ngspice, "run", fake_run(slope_log(rise_s, fall_s)))
    slopes = noise.stage_slopes(CORNER, 22)
    assert len(slopes) == len(noise.CLOCK_STAGES)
    assert slopes[0] == pytest.approx(0.24 / 20e-12)


@pytest.mark.parametrize("rise_s, fall_s, missing", [(-10e-12, 20e-12, None), (10e-12, 2e-9, None),
                                                     (10e-12, 20e-12, (3, "fall"))])
def test_stage_slopes_fail_on_a_bad_or_missing_edge(monkeypatch, rise_s, fall_s, missing):
    monkeypatch.setattr(ngspice, "run", fake_run(slope_log(rise_s, fall_s, missing)))
    with pytest.raises(ngspice.SimulationFailed):
        noise.stage_slopes(CORNER, 22)


def test_combine_jitter_sums_each_stage_in_power():
    total, stages = noise.combine_jitter([1e-3, 2e-3], [1e9, 1e9])
    assert stages == pytest.approx([1e-12, 2e-12])
    assert total == pytest.approx(math.sqrt(5) * 1e-12)


@pytest.mark.parametrize("noises, slopes", [([1e-3], [0.0]), ([math.nan], [1e9]), ([1e-3, 1e-3], [1e9]),
                                            ([], []), ([-1e-3], [1e9])])
def test_combine_jitter_refuses_unusable_stages(noises, slopes):
    with pytest.raises(ValueError):
        noise.combine_jitter(noises, slopes)


def saved_bathtub(tmp_path):
    offsets = np.linspace(-1, 1, 201)
    ber = 10 ** np.clip(-20 + 60 * (np.abs(offsets) - 0.2), -20, np.log10(0.5))
    bathtub = longrun.Bathtub(offsets, ber, 0.5, 0.25, 0.25)
    path = tmp_path / "bathtub.json"
    modelbench.save_bathtub(path, bathtub, 1.2e-3, 0.5e-12, "tt")
    return path


def test_bathtub_file_is_read_back_and_drawn(tmp_path):
    path = saved_bathtub(tmp_path)
    data = plot_bathtub.load(path)
    assert (data["margin_ui"], data["noise_mv_rms"], data["jitter_ps_rms"]) == pytest.approx((0.5, 1.2, 0.5))
    output = tmp_path / "bathtub.png"
    assert plot_bathtub.main(["plot_bathtub", str(path), str(output)]) == 0
    assert output.stat().st_size > 1000


@pytest.mark.parametrize("change", ["missing", "short", "above_one", "text"])
def test_bathtub_file_garbled_is_refused(tmp_path, change):
    path = saved_bathtub(tmp_path)
    data = json.loads(path.read_text())
    if change == "missing":
        del data["margin_ui"]
    elif change == "short":
        data["ber"] = data["ber"][:-1]
    elif change == "above_one":
        data["ber"][5] = 2.0
    else:
        data["ber"][5] = "low"
    path.write_text(json.dumps(data))
    with pytest.raises(ValueError):
        plot_bathtub.load(path)
