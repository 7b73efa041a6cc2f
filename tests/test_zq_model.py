"""ZQ model and model file tests"""

import json
import shutil

import numpy as np
import pytest

from model import files
from model.link import Preamp
from model.readpath import ReadPath
from model.zq import ZqModel, search, slew_code

VDDQ = 1.2
REFERENCE = 240.0


def legs(pull_up_toggle, pull_down_per_code):
    """Linear legs: the pull-up reaches 240 ohm at a fractional code, the pull-down has a given conductance a code."""
    codes = np.arange(64)
    return codes / (pull_up_toggle * REFERENCE), codes * pull_down_per_code


def read_model():
    rise = [0.0, 0.3, 0.5, 0.5]
    return ReadPath(5e-10, 1e-10, 0.3, 0.8, rise, [-value for value in rise],
                    Preamp(([-1.0, 1.0], [-2.0, 2.0]), 3e-11, 1e-11), np.linspace(0.45, 1.2, 128),
                    np.linspace(60e-12, 760e-12, 64), 2.25e-10, 8.1e-9, 1.5e-9)


# search rule

@pytest.mark.parametrize("toggle, expected", [(37.5, 38), (20.5, 21), (50.5, 51)])
def test_pull_up_is_weakest_code_at_reference(toggle, expected):
    print(f"pull-up reaching 240 ohm at code {toggle}")
    pull_up, pull_down = legs(toggle, 1 / (40.3 * REFERENCE))
    model = ZqModel.resistive(pull_up, pull_down, VDDQ)
    assert model.expected_codes().pu == expected
    assert model.decision(expected, 32, 0) == 1 and model.decision(expected - 1, 32, 0) == 0


@pytest.mark.parametrize("pull_down_toggle, expected_pd, expected_sr", [(50.5, 50, 2), (44.5, 44, 1), (29.5, 29, 0),
                                                                         (20.2, 20, 0)])
def test_pull_down_is_strongest_code_above_replica(pull_down_toggle, expected_pd, expected_sr):
    print(f"pull-down matching the pull-up at code {pull_down_toggle}")
    pull_up, _ = legs(37.5, 0.0)
    # the replica pull-down matches the pull-up at code 38 when pd reaches pull_down_toggle
    pull_down = np.arange(64) * pull_up[38] / pull_down_toggle
    result = ZqModel.resistive(pull_up, pull_down, VDDQ).expected_codes()
    assert result == ("done", 38, expected_pd, expected_sr, "pd")


def test_offset_moves_the_toggle_upward():
    pull_up, pull_down = legs(37.5, 1 / (40.3 * REFERENCE))
    plain = ZqModel.resistive(pull_up, pull_down, VDDQ)
    # a trip point above the pad level at code 38 needs one more segment
    raised = ZqModel.resistive(pull_up, pull_down, VDDQ, offset_v=plain.pad_v[38] + 1e-4)
    lowered = ZqModel.resistive(pull_up, pull_down, VDDQ, offset_v=plain.pad_v[37] + 1e-4)
    assert (plain.expected_codes().pu, raised.expected_codes().pu, lowered.expected_codes().pu) == (38, 39, 38)
    lowered = ZqModel.resistive(pull_up, pull_down, VDDQ, offset_v=plain.pad_v[37] - 1e-4)
    assert lowered.expected_codes().pu == 37


def test_select_picks_the_node():
    pad = np.linspace(-0.3, 0.3, 64)
    replica = -np.ones((64, 64))
    replica[5, 9] = 0.2
    model = ZqModel(pad, replica, 0.0, VDDQ)
    assert model.decision(40, 9, 0) == 1 and model.decision(40, 9, 1) == 0
    assert model.decision(5, 9, 1) == 1 and model.decision(5, 9, 0) == 0
    assert model.decision(5, 10, 1) == 0


def test_slew_table_bounds():
    assert [slew_code(code) for code in (0, 29, 30, 45, 46, 63)] == [0, 0, 1, 1, 2, 2]


def test_end_stop_fails_at_63():
    pull_up, pull_down = legs(90.0, 1 / (40.3 * REFERENCE))
    assert ZqModel.resistive(pull_up, pull_down, VDDQ).expected_codes() == ("fail", 63, None, None, "pu")


def test_missing_resistor_times_out_at_code_0():
    pull_up, pull_down = legs(37.5, 1 / (40.3 * REFERENCE))
    model = ZqModel.resistive(pull_up, pull_down, VDDQ).missing_resistor()
    assert all(model.decision(code, 32, 0) == 1 for code in range(64))
    assert model.expected_codes() == ("timeout", 0, None, None, "pu")


def test_pull_down_time_out_and_fail():
    pad = np.where(np.arange(64) >= 30, 0.1, -0.1)
    model = ZqModel(pad, -np.ones((64, 64)), 0.0, VDDQ)
    assert model.expected_codes() == ("timeout", 30, 0, None, "pd")
    model = ZqModel(pad, np.ones((64, 64)), 0.0, VDDQ)
    assert model.expected_codes() == ("fail", 30, 63, None, "pd")


def test_search_toggle_on_both_sides():
    assert search(lambda code: int(code >= 40), step_up_on=0) == ("done", 40)
    assert search(lambda code: int(code >= 25), step_up_on=0) == ("done", 25)
    assert search(lambda code: int(code <= 40), step_up_on=1) == ("done", 40)
    assert search(lambda code: int(code <= 25), step_up_on=1) == ("done", 25)


def test_zq_garbled():
    with pytest.raises(ValueError, match="pad_v"):
        ZqModel(np.zeros(63), np.zeros((64, 64)), 0.0, VDDQ)
    with pytest.raises(ValueError, match="replica_v"):
        ZqModel(np.zeros(64), np.zeros((64, 63)), 0.0, VDDQ)
    with pytest.raises(ValueError, match="replica_v"):
        ZqModel(np.zeros(64), np.full((64, 64), np.nan), 0.0, VDDQ)
    with pytest.raises(ValueError, match="offset_v"):
        ZqModel(np.zeros(64), np.zeros((64, 64)), float("inf"), VDDQ)
    with pytest.raises(ValueError, match="offset_v"):
        ZqModel.from_dict({"pad_v": [0.0] * 64, "replica_v": [[0.0] * 64] * 64}, VDDQ)
    model = ZqModel(np.zeros(64), np.zeros((64, 64)), 0.0, VDDQ)
    for bad in ((64, 0, 0), (0, -1, 0), (0, 0, 2), (1.5, 0, 0)):
        with pytest.raises(ValueError):
            model.decision(*bad)


# model file

def saved(tmp_path):
    pull_up, pull_down = legs(37.5, 1 / (40.3 * REFERENCE))
    zq = ZqModel.resistive(pull_up, pull_down, VDDQ, offset_v=1e-4)
    path = tmp_path / "model.json"
    files.save_model(path, zq, read_model(), {"corner": "tt", "generator": "lane.run test"})
    return path, zq


def test_file_round_trip(tmp_path):
    path, zq = saved(tmp_path)
    loaded, read, meta = files.load_model(path)
    assert meta == {"generator": "lane.run test", "corner": "tt"}
    assert np.array_equal(loaded.replica_v, zq.replica_v) and loaded.offset_v == zq.offset_v
    assert loaded.expected_codes() == zq.expected_codes() == files.load_model(path)[0].expected_codes()
    assert read.to_dict() == read_model().to_dict()


def garble(path, change):
    data = json.loads(path.read_text())
    change(data)
    path.write_text(json.dumps(data))


@pytest.mark.parametrize("change, named", [
    (lambda data: data.pop("generator"), "generator"),
    (lambda data: data["zq"].pop("offset_v"), "offset_v"),
    (lambda data: data["read"].pop("dac_v"), "read.dac_v"),
    (lambda data: data["read"]["preamp"].pop("tau_s"), "read.preamp.tau_s"),
    (lambda data: data["zq"]["pad_v"].pop(), "zq.pad_v"),
    (lambda data: data["zq"]["replica_v"][7].pop(), r"zq.replica_v\[7\]"),
    (lambda data: data["zq"]["replica_v"].pop(), "zq.replica_v"),
    (lambda data: data["read"]["delay_s"].append(1e-9), "read.delay_s"),
    (lambda data: data["read"]["dac_v"].pop(), "read.dac_v"),
    (lambda data: data["zq"]["pad_v"].__setitem__(3, float("nan")), "zq.pad_v"),
    (lambda data: data["read"].__setitem__("low_v", float("nan")), "read.low_v"),
    (lambda data: data["read"]["rise_v"].__setitem__(1, float("inf")), "read.rise_v"),
    (lambda data: data.__setitem__("vddq_v", float("nan")), "vddq_v"),
    (lambda data: data["read"]["dac_v"].__setitem__(0, "high"), "read.dac_v"),
])
def test_file_garbled(tmp_path, change, named):
    path, _ = saved(tmp_path)
    garble(path, change)
    with pytest.raises(ValueError, match=named):
        files.load_model(path)


def test_file_not_json(tmp_path):
    path = tmp_path / "model.json"
    path.write_text('{"generator": "x", ')
    with pytest.raises(ValueError):
        files.load_model(path)


def test_save_refuses_non_finite(tmp_path):
    pull_up, pull_down = legs(37.5, 1 / (40.3 * REFERENCE))
    zq = ZqModel.resistive(pull_up, pull_down, VDDQ)
    zq.offset_v = float("nan")
    with pytest.raises(ValueError):
        files.save_model(tmp_path / "model.json", zq, read_model(), {"corner": "tt"})
    assert not (tmp_path / "model.json").exists()


# tables on stand-in cells

STAND_IN_CELLS = """* linear legs, an ideal comparator and stand-ins for the kit's devices
.subckt leg_pu pad g0 g1 g2 g3 g4 g5 vddq
bleg vddq pad i={pull_up_unit}*((v(g0)<0.6)+2*(v(g1)<0.6)+4*(v(g2)<0.6)+8*(v(g3)<0.6)+16*(v(g4)<0.6)+32*(v(g5)<0.6))*(v(vddq)-v(pad))
rleak vddq pad 1g
.ends
.subckt leg_pd pad g0 g1 g2 g3 g4 g5 vssq
bleg pad vssq i={pull_down_unit}*((v(g0)>0.6)+2*(v(g1)>0.6)+4*(v(g2)>0.6)+8*(v(g3)>0.6)+16*(v(g4)>0.6)+32*(v(g5)>0.6))*(v(pad)-v(vssq))
rleak pad vssq 1g
.ends
.subckt bias iref vbn vbp vdd vss
riref iref vss 10k
rvbn vbn vss 1meg
rvbp vbp vss 1meg
.ends
.subckt zq_comp zq replica sel clk vbn pu0 pu1 pu2 pu3 pu4 pu5 pu_gate0 pu_gate1 pu_gate2 pu_gate3 pu_gate4 pu_gate5 cmp vdd vss vddq vssq
bsense sense vss v=v(sel)>0.6 ? v(replica) : v(zq)
rtop vddq vref 20k
rbottom vref vssq 20k
bcmp cmp vss v=v(sense)-v(vref)>{trip_offset} ? v(vdd) : 0
bgate0 pu_gate0 vssq v=v(vddq)-v(pu0)
bgate1 pu_gate1 vssq v=v(vddq)-v(pu1)
bgate2 pu_gate2 vssq v=v(vddq)-v(pu2)
bgate3 pu_gate3 vssq v=v(vddq)-v(pu3)
bgate4 pu_gate4 vssq v=v(vddq)-v(pu4)
bgate5 pu_gate5 vssq v=v(vddq)-v(pu5)
.ends
.subckt sg13_lv_nmos d g s b w=1u l=1u ng=1 as=0 ad=0 ps=0 pd=0
rchannel d s 1g
.ends
.subckt sg13_lv_pmos d g s b w=1u l=1u ng=1 as=0 ad=0 ps=0 pd=0
rchannel d s 1g
.ends
"""
PULL_UP_UNIT = 1 / (37.5 * REFERENCE)
PULL_DOWN_UNIT = 1 / (33.3 * REFERENCE)


def stand_in_corner(folder, offset_v):
    from lane import ngspice

    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    (folder / "header.spice").write_text(f".param vdd=1.2 vddq={VDDQ} trip_offset={offset_v} "
                                         f"pull_up_unit={PULL_UP_UNIT} pull_down_unit={PULL_DOWN_UNIT}\n")
    (folder / "cells.spice").write_text(STAND_IN_CELLS)
    return ngspice.Corner("tt", 1.2, VDDQ, 27.0, folder / "header.spice", folder / "cells.spice", folder)


@pytest.mark.parametrize("offset_v, pull_up_code", [(5e-3, 39), (-7e-3, 37)])
def test_tables_of_linear_legs(tmp_path, offset_v, pull_up_code):
    # The pad sits 4 mV above VDDQ/2 at code 38 and 4 mV below it at 37.
    from lane import zqcal

    model, seconds, decision_ns = zqcal.zq_tables_timed(stand_in_corner(tmp_path, offset_v))
    print(f"stand-in tables in {seconds:.1f} CPU s, offset {model.offset_v * 1e3:.2f} mV")
    ideal = ZqModel.resistive(np.arange(64) * PULL_UP_UNIT, np.arange(64) * PULL_DOWN_UNIT, VDDQ, offset_v)
    assert np.max(abs(model.pad_v - ideal.pad_v)) < 1e-4
    assert np.max(abs(model.replica_v - ideal.replica_v)) < 1e-4
    assert model.offset_v == pytest.approx(offset_v, abs=0.2e-3)
    assert model.expected_codes() == ideal.expected_codes()
    assert model.expected_codes().pu == pull_up_code
    # the stand-in comparator decides as soon as its input crosses, so the first sample after the edge reads
    assert 0 < decision_ns < 0.05


def test_offset_outside_the_window_fails(tmp_path):
    from lane import ngspice, zqcal

    with pytest.raises(ngspice.SimulationFailed, match="outside"):
        zqcal.zq_tables(stand_in_corner(tmp_path, 0.03))


def test_sweep_file_garbled(tmp_path):
    from lane import ngspice, zqcal

    grid = np.arange(4)[:, None]
    path = tmp_path / "sweep.txt"
    good = np.column_stack([grid[:, 0], grid[:, 0], grid[:, 0], 0.1 * grid[:, 0]])
    np.savetxt(path, good)
    assert np.allclose(zqcal.read_sweep(path, grid), [0, 0.1, 0.2, 0.3])
    for garbled in (good[::-1], good[:3], np.where(good == 0.2, np.nan, good)):
        np.savetxt(path, garbled)
        with pytest.raises(ngspice.SimulationFailed):
            zqcal.read_sweep(path, grid)
    with pytest.raises(ngspice.SimulationFailed):
        zqcal.read_sweep(tmp_path / "missing.txt", grid)
