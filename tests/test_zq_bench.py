"""ZQ bench: the transistor comparator's toggle check at the logic's codes."""

import pytest

from lane import ngspice, zq, zqcal


def log(values, aborted=0):
    return "\n".join([f"decision_{index} = {value}" for index, value in enumerate(values)] + [f"aborted_runs = {aborted}"])


def cases():
    return zq.toggle_deck(37, 35)[1]


def test_cases_step_each_search_its_own_way():
    # pull-up one code weaker, pull-down one code stronger
    assert cases() == [(0, 36, 35), (0, 37, 35), (1, 37, 35), (1, 37, 36)]


def test_toggling_codes_count_no_miss():
    assert zq.toggle_misses(log([0, 1, 1, 0]), cases()) == (0, [0, 1, 1, 0])


def test_each_search_counts_its_own_miss():
    assert zq.toggle_misses(log([1, 1, 1, 0]), cases())[0] == 1
    assert zq.toggle_misses(log([0, 1, 1, 1]), cases())[0] == 1
    assert zq.toggle_misses(log([0, 0, 0, 0]), cases())[0] == 2


def test_swapped_sides_are_misses():
    # a comparator of the wrong sign toggles too, but on the wrong side of each code
    assert zq.toggle_misses(log([1, 0, 0, 1]), cases())[0] == 2


def test_neighbour_past_the_range_counts_as_toggled():
    deck, edge_cases = zq.toggle_deck(0, 63)
    assert "echo decision_0 = -1" in deck and "echo decision_3 = -1" in deck
    assert zq.toggle_misses(log([-1, 1, 1, -1]), edge_cases)[0] == 0


def test_decision_cut_short_fails():
    with pytest.raises(ngspice.SimulationFailed):
        zq.toggle_misses(log([0, 1, 1, 0], aborted=1), cases())


def test_comparator_bench_drives_every_input_through_a_resistance():
    deck = "\n".join(zqcal.comparator_bench())
    for node in ["sel", *(f"pu{bit}" for bit in range(6)), *(f"pd{bit}" for bit in range(6))]:
        assert f" {node}_src {node} 1k" in deck
    assert "rclock clock_source clk 50" in deck


def test_missing_decision_fails():
    with pytest.raises(ngspice.SimulationFailed):
        zq.toggle_misses(log([0, 1, 1]), cases())


def test_driver_gates_follow_the_codes():
    deck = zq.driver_deck(0b000001, 0b100000)
    # pull-down gates are active high, pull-up gates active low
    assert "xdown0 pad_down 0 0 0 0 0 gate_high 0 leg_pd" in deck
    assert "xup0 pad_up 0 gate_high gate_high gate_high gate_high gate_high vddq leg_pu" in deck
    assert deck.count("leg_pd") == zq.PULL_DOWN_LEGS and deck.count("leg_pu") == zq.PULL_UP_LEGS
