"""IBIS file and bench measurements"""

import dataclasses
from pathlib import Path

import numpy as np
import pytest
from pyibisami.ibis.file import RX_MODEL_TYPES, IBISModel
from pyibisami.ibis.parser import parse_ibis_file

from ibis import bench, document, tables
from lane import decks, ngspice
from lane.sso import worst

CASES = Path(__file__).resolve().parent / "cases"
CORNERS = {"tt": (1.2, 27.0, (37, 34, 1)), "ss": (1.14, 125.0, (57, 56, 2)), "ff": (1.26, -40.0, (24, 25, 0))}
EDGE_START_S = 0.5e-9
EDGE_S = 0.3e-9


def synthetic(name, strength=1.0):
    """Straight-line tables: 40 ohm down, 60 ohm up, 5 ohm clamps outside the rails and linear edges."""
    vddq, temp, codes = CORNERS[name]
    grid = tables.GRID_V
    low = vddq * 40 / 100
    rise = np.clip((tables.TABLE_TIME_S - EDGE_START_S) / (EDGE_S / strength), 0, 1)
    iv = {"pulldown": strength * grid / 40, "pullup": -strength * grid / 60,
          "gnd_clamp": np.minimum(grid, 0) / 5, "power_clamp": -np.minimum(grid, 0) / 5,
          "rx_gnd_clamp": np.minimum(grid, 0) / 5, "rx_power_clamp": -np.minimum(grid, 0) / 5 - grid / 60}
    waves = {"rising": low + (vddq - low) * rise, "falling": vddq - (vddq - low) * rise}
    supply = {"rising": 2e-3 + (vddq - low) / 60 * (1 - rise), "falling": 2e-3 + (vddq - low) / 60 * rise}
    return tables.Tables(name, vddq, vddq, temp, codes, iv, waves, 560e-15 * strength, 480e-15 * strength, 148e-15,
                         supply)


def corners(**strengths):
    return {name: synthetic(name, strengths.get(name, {"tt": 1.0, "ss": 0.8, "ff": 1.25}[name])) for name in CORNERS}


@pytest.fixture
def committed(tmp_path):
    path = tmp_path / "synthetic.ibs"
    path.write_text(document.write(corners()))
    return document.read(path)


def changed(fresh, **tables_changed):
    return dataclasses.replace(fresh, iv={**fresh.iv, **{name: value for name, value in tables_changed.items()
                                                         if name in fresh.iv}},
                               waves={**fresh.waves, **{name: value for name, value in tables_changed.items()
                                                        if name in fresh.waves}})


# committed file

def test_committed_file_parses_in_pyibis_ami():
    status, parsed = parse_ibis_file(document.PATH.read_text())
    print(f"ibis: pyibis-ami reads {document.PATH.name}: {status}", flush=True)
    assert status == "Success!"
    assert parsed["warnings"] == []
    io, rx = parsed["models"][document.IO_MODEL], parsed["models"][document.RX_MODEL]
    assert io.mtype == "I/O" and rx.mtype == "Input"
    assert not io.is_ami and rx.is_ami
    assert [(item.os, item.bits, item.dll, item.ami) for item in rx.ami_executables] == [
        ("linux", "64", "hazpod_rx.so", "hazpod_rx.ami")]

    # impedances from the tables: the pull-up's and pull-down's slopes about VDDQ/2, and the read termination
    print(f"ibis: driver {io.zout:.1f} ohm, read termination {rx.zin:.1f} ohm", flush=True)
    assert 40 < io.zout < 90
    assert 54 < rx.zin < 66
    component = parsed["components"][document.SELECTOR]
    assert component.pins == {"DQ(DQ)": (document.SELECTOR, {"R_pin": 0.0, "L_pin": 0.0, "C_pin": 0.0})}
    assert all(component._pkg[name] == [0.0] for name in ("r_pkg", "l_pkg", "c_pkg"))


def section(text, keyword):
    """The lines of one keyword's section, comments and blank lines left out."""
    lines = text.splitlines()
    start = lines.index(keyword) + 1
    found = []
    for line in lines[start:]:
        if line.startswith("["):
            break
        if line.strip() and not line.startswith("|"):
            found.append(line.split())
    return found


def test_composite_currents_follow_their_waveforms(committed):
    for edge in ("rising", "falling"):
        table = committed.tables[(document.IO_MODEL, f"{edge}_waveform_current")]
        print(f"ibis: {edge} composite current {table[0, 1] * 1e3:.2f} to {table[-1, 1] * 1e3:.2f} mA", flush=True)
        assert table.shape == (tables.TABLE_TIME_S.size, 4)
        for index, name in enumerate(document.CORNER_COLUMNS):
            assert np.allclose(table[:, 1 + index], synthetic(name, {"tt": 1.0, "ss": 0.8, "ff": 1.25}[name]).supply[edge],
                               rtol=1e-5, atol=1e-9)

    # The driver's pull-up draws from VDDQ once the pad is high.
    rising = committed.tables[(document.IO_MODEL, "rising_waveform_current")]
    assert rising[0, 1] > rising[-1, 1] > 0


def test_a_composite_current_before_any_waveform_is_refused(tmp_path):
    text = document.write(corners()).replace("\n[Pulldown]\n", "\n[Composite Current]\n[Pulldown]\n", 1)
    path = tmp_path / "spoiled.ibs"
    path.write_text(text)
    with pytest.raises(ValueError, match="follows no waveform"):
        document.read(path)


def test_supply_pins_carry_the_shared_path_and_the_pin_mapping():
    text = document.PATH.read_text()
    pins = {row[0]: row[1:] for row in section(text, "[Pin]  signal_name  model_name   R_pin      L_pin      C_pin")}
    print(f"ibis: pins {pins}", flush=True)
    assert pins["DQ"] == ["DQ", document.SELECTOR, "0mOhm", "0nH", "0pF"]
    assert pins["VDDQ"] == ["VDDQ", "POWER", "50mOhm", "0.25nH", "NA"]
    assert pins["VSSQ"] == ["VSSQ", "GND", "50mOhm", "0.25nH", "NA"]
    mapping = {row[0]: row[1:] for row in section(text, "[Pin Mapping]  pulldown_ref  pullup_ref  gnd_clamp_ref  "
                                                        "power_clamp_ref")}
    assert mapping == {"DQ": ["VSSQ", "VDDQ", "VSSQ", "VDDQ"], "VDDQ": ["NC", "VDDQ"], "VSSQ": ["VSSQ", "NC"]}


def test_receiver_thresholds_give_the_nominal_level_and_the_dac_span():
    text = document.PATH.read_text()
    found = section(text, "[Receiver Thresholds]")
    assert text.count("[Receiver Thresholds]") == 2
    values = {row[0]: row[-1] for row in found}
    print(f"ibis: receiver thresholds {values}", flush=True)
    assert float(values["Vth"]) == pytest.approx(0.84)
    assert float(values["Vth_min"]) == pytest.approx(0.463, abs=1e-3) and float(values["Vth_max"]) == pytest.approx(1.2)
    assert [float(values[name]) for name in ("Vinh_ac", "Vinh_dc", "Vinl_ac", "Vinl_dc")] == [0.01, 0.01, -0.01, -0.01]
    assert float(values["Threshold_sensitivity"]) == pytest.approx(0.7)
    assert values["Reference_supply"] == "Power_clamp_ref"

    # The trained DFE thresholds at tt lie outside Vinl and Vinh, and the header says so.
    assert "Vinl = 0.830" in text and "Vinh = 0.850" in text and "0.795 and 0.910 V" in text


def test_receiver_model_names_the_ami_files():
    model = IBISModel(str(document.PATH), model_types=RX_MODEL_TYPES)
    assert model.models == [document.IO_MODEL, document.RX_MODEL]
    model.mod = document.RX_MODEL
    print(f"ibis: {document.RX_MODEL} loads {model.dll_file} with {model.ami_file}", flush=True)
    assert (model.dll_file, model.ami_file) == ("hazpod_rx.so", "hazpod_rx.ami")


def test_committed_file_reads_back_with_its_corner_record():
    committed = document.read(document.PATH)
    text = document.PATH.read_text()
    assert "tx_deemph 0" in text and "python3 -m ibis.generate" in text
    for name, (vddq, temp, _) in CORNERS.items():
        record = committed.record[name]
        print(f"ibis: {name} in the {record['column']} column, codes {record['codes']}", flush=True)
        assert record["column"] == document.CORNER_COLUMNS[name]
        assert record["vddq"] == pytest.approx(vddq) and record["temp"] == pytest.approx(temp)
    assert committed.tables[(document.IO_MODEL, "pulldown")].shape == (tables.GRID_POINTS, 4)
    assert committed.tables[(document.IO_MODEL, "rising_waveform")].shape == (tables.TABLE_TIME_S.size, 4)


def test_synthetic_file_parses_in_pyibis_ami():
    status, parsed = parse_ibis_file(document.write(corners()))
    assert status == "Success!" and parsed["warnings"] == []
    assert parsed["models"][document.IO_MODEL].zout == pytest.approx(50, rel=1e-3)


# measurements

def test_ramp_of_a_straight_edge():
    time = tables.TABLE_TIME_S
    fresh = synthetic("tt")
    dv, dt = tables.ramp(time, fresh.waves["rising"], rising=True)
    assert dv == pytest.approx(0.6 * 0.72) and dt == pytest.approx(0.6 * EDGE_S)
    dv, dt = tables.ramp(time, fresh.waves["falling"], rising=False)
    assert dv == pytest.approx(0.6 * 0.72) and dt == pytest.approx(0.6 * EDGE_S)

    # twice as fast
    _, dt = tables.ramp(time, synthetic("tt", strength=2.0).waves["rising"], rising=True)
    assert dt == pytest.approx(0.3 * EDGE_S)


def test_ramp_refuses_a_swapped_or_flat_edge():
    fresh = synthetic("tt")
    with pytest.raises(ValueError):
        tables.ramp(tables.TABLE_TIME_S, fresh.waves["rising"], rising=False)
    with pytest.raises(ValueError):
        tables.ramp(tables.TABLE_TIME_S, fresh.waves["falling"], rising=True)
    with pytest.raises(ValueError):
        tables.ramp(tables.TABLE_TIME_S, np.full(tables.TABLE_TIME_S.size, 0.5), rising=True)
    with pytest.raises(ValueError):
        tables.ramp(tables.TABLE_TIME_S[:5], fresh.waves["rising"], rising=True)


def test_resistance_at_half_vddq():
    fresh = synthetic("tt")
    assert tables.resistance(fresh, "pulldown") == pytest.approx(40)
    assert tables.resistance(fresh, "pullup") == pytest.approx(60)
    assert tables.resistance(synthetic("tt", strength=2.0), "pulldown") == pytest.approx(20)


def test_clamps_add_up_to_the_state_current():
    # VDDQ is a whole number of grid steps, so every pin voltage below lies on both grids
    grid, vddq = tables.GRID_V, 1.26

    # a diode below ground and one above VDDQ, and a 60 ohm termination for the terminated state
    def released(pin_v):
        return 1e-3 * (np.exp(np.minimum(-pin_v, 1.5) / 0.1) - np.exp(np.minimum(pin_v - vddq, 1.5) / 0.1)) * 1e-6

    def terminated(pin_v):
        return released(pin_v) - (vddq - pin_v) / 60

    gnd, power = tables.clamp_tables(vddq, released(grid), released(vddq - grid), released(vddq - grid))
    assert np.all(power[grid >= 0] == 0)
    assert np.all(gnd[grid > vddq] == pytest.approx(released(vddq)))
    for pin_v in grid[[6, 37, 54, 69, 80]]:
        total = np.interp(pin_v, grid, gnd) + np.interp(vddq - pin_v, grid, power)
        assert total == pytest.approx(released(pin_v), rel=1e-6, abs=1e-12)

    # the termination goes to the POWER clamp
    gnd_rx, power_rx = tables.clamp_tables(vddq, released(grid), released(vddq - grid), terminated(vddq - grid))
    assert np.array_equal(gnd_rx, gnd)
    assert np.interp(0.6, grid, power_rx) == pytest.approx(-0.6 / 60, rel=1e-6)


def test_pin_currents_flip_the_source_current():
    pin = tables.pin_currents(CASES / "ibis_sweep_pin.txt", "pin", 1.2)
    print(f"ibis: 40 ohm sweep reads {pin[0] * 1e3:.2f} to {pin[-1] * 1e3:.2f} mA", flush=True)
    assert pin == pytest.approx(tables.GRID_V / 40, abs=1e-9)
    rail = tables.pin_currents(CASES / "ibis_sweep_rail.txt", "rail", 1.2)
    assert rail == pytest.approx((1.2 - tables.GRID_V) / 40, abs=1e-9)


@pytest.mark.parametrize("name, kind", [("ibis_sweep_short.txt", "pin"), ("ibis_sweep_garbled.txt", "pin"),
                                        ("ibis_sweep_missing.txt", "pin"), ("ibis_sweep_pin.txt", "rail"),
                                        ("ibis_sweep_columns.txt", "pin")])
def test_pin_currents_refuse_a_bad_sweep(name, kind):
    with pytest.raises(ngspice.SimulationFailed):
        tables.pin_currents(CASES / name, kind, 1.2)


def test_waveform_must_settle_in_its_window():
    time = np.linspace(0, 6e-9, 1201)
    settled = {"time": time, "dq": 0.48 + 0.72 * np.clip((time - 0.6e-9) / 0.3e-9, 0, 1)}
    volts = tables.waveform(settled, 0.2e-9)
    assert volts[0] == pytest.approx(0.48) and volts[-1] == pytest.approx(1.2)
    assert np.interp(0.55e-9, tables.TABLE_TIME_S, volts) == pytest.approx(0.84)

    moving = {"time": time, "dq": 0.48 + 0.72 * np.clip((time - 0.6e-9) / 2.3e-9, 0, 1)}
    with pytest.raises(ngspice.SimulationFailed):
        tables.waveform(moving, 0.2e-9)
    with pytest.raises(ngspice.SimulationFailed):
        tables.waveform(settled, 4e-9)


# comparison

def test_table_error_in_percent_of_full_scale():
    column = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    abscissa = np.arange(5.0)
    assert bench.table_error(abscissa, column, abscissa, column + [0, 0.04, 0, 0, 0]) == pytest.approx(1.0)
    assert bench.table_error(abscissa, column, abscissa, column - [0, 0, 0.08, 0, 0]) == pytest.approx(2.0)

    # a finer fresh grid is interpolated
    fine = np.linspace(-1, 5, 61)
    assert bench.table_error(abscissa, column, fine, fine) == pytest.approx(0.0, abs=1e-12)
    with pytest.raises(ValueError):
        bench.table_error(abscissa, np.ones(5), abscissa, column)
    with pytest.raises(ValueError):
        bench.table_error(abscissa, column, abscissa[1:], column[1:])


def test_same_tables_read_back_exactly(committed):
    for name, fresh in corners().items():
        found = bench.errors(fresh, committed)
        print(f"ibis: {name} reads back within {max(found.values()):.2e}%", flush=True)
        assert max(found.values()) < 1e-3
    assert committed.ramps[(document.IO_MODEL, "rising")][0] == pytest.approx((0.6 * 0.72, 0.6 * EDGE_S), rel=1e-5)


def test_each_corner_takes_its_own_column(committed):
    # ss with tt's strength reads against the min column, which holds ss's own
    fresh = dataclasses.replace(synthetic("tt"), corner="ss", vdd=1.14, vddq=1.14, temp=125.0)
    full_scale = 0.8 * (tables.GRID_V[-1] - tables.GRID_V[0])
    assert bench.errors(fresh, committed)["pulldown"] == pytest.approx(100 * 0.2 * tables.GRID_V[-1] / full_scale)
    with pytest.raises(ValueError):
        bench.errors(dataclasses.replace(synthetic("tt"), corner="slow_cold"), committed)


def test_factor_two_and_sign_are_caught(committed):
    fresh = synthetic("tt")
    grid = tables.GRID_V
    full_scale = (grid[-1] - grid[0]) / 40
    doubled = bench.errors(changed(fresh, pulldown=2 * fresh.iv["pulldown"]), committed)
    assert doubled["pulldown"] == pytest.approx(100 * grid[-1] / 40 / full_scale, rel=1e-4)
    flipped = bench.errors(changed(fresh, pulldown=-fresh.iv["pulldown"]), committed)
    assert flipped["pulldown"] == pytest.approx(100 * 2 * grid[-1] / 40 / full_scale, rel=1e-4)

    # a ramp twice as slow
    slow = synthetic("tt", strength=0.5)
    found = bench.errors(changed(fresh, rising=slow.waves["rising"]), committed)
    assert found["ramp_rising"] == pytest.approx(100.0, rel=1e-4)
    assert found["ramp_falling"] == pytest.approx(0.0, abs=1e-3)

    # swapped edges
    with pytest.raises(ValueError):
        bench.errors(changed(fresh, rising=fresh.waves["falling"], falling=fresh.waves["rising"]), committed)


@pytest.mark.parametrize("pulldown_pct, pullup_pct, expected", [(1.0, 3.0, "pullup"), (3.0, 1.0, "pulldown")])
def test_worst_table_in_both_orders(committed, pulldown_pct, pullup_pct, expected):
    fresh = synthetic("tt")
    grid = tables.GRID_V
    bump = np.zeros(grid.size)
    bump[45] = 1.0
    fresh = changed(fresh, pulldown=fresh.iv["pulldown"] + pulldown_pct / 100 * (grid[-1] - grid[0]) / 40 * bump,
                    pullup=fresh.iv["pullup"] - pullup_pct / 100 * (grid[-1] - grid[0]) / 60 * bump)
    name, value = worst(bench.errors(fresh, committed))
    assert name == expected and value == pytest.approx(3.0, rel=1e-3)


def test_capacitance_error(committed):
    fresh = dataclasses.replace(synthetic("tt"), c_comp_f=1.01 * 560e-15, rx_c_comp_f=0.5 * 480e-15)
    found = bench.errors(fresh, committed)
    assert found["c_comp"] == pytest.approx(1.0, rel=1e-3) and found["rx_c_comp"] == pytest.approx(50.0, rel=1e-3)


def test_other_corner_settings_are_refused(committed):
    with pytest.raises(ValueError):
        bench.errors(dataclasses.replace(synthetic("tt"), vddq=1.14), committed)
    with pytest.raises(ValueError):
        bench.errors(dataclasses.replace(synthetic("ff"), temp=27.0), committed)


# reading the file

@pytest.mark.parametrize("values, expected", [([560, 600, 500], [560, 500, 600]), ([560, 500, 600], [560, 500, 600])])
def test_c_comp_lists_its_smallest_and_largest(values, expected):
    assert document.c_comp_columns(values) == expected


@pytest.mark.parametrize("text, expected", [("0.25nH", 0.25e-9), ("50mOhm", 0.05), ("-1.5e-3", -1.5e-3),
                                            ("560.15fF", 560.15e-15), ("2M", 2e6), ("60", 60.0)])
def test_number_with_suffix(text, expected):
    assert document.number(text) == pytest.approx(expected)


@pytest.mark.parametrize("text", ["NA", "1.2.3", "x1", ""])
def test_number_refuses_garbage(text):
    with pytest.raises(ValueError):
        document.number(text)


def spoiled(tmp_path, old, new, count=1):
    text = document.write(corners())
    assert old in text
    path = tmp_path / "spoiled.ibs"
    path.write_text(text.replace(old, new, count))
    return path


@pytest.mark.parametrize("old, new", [
    ("[End]", "|"),                                        # truncated
    ("\n[Pulldown]", "\n[Pulldn]"),                        # a table missing
    ("dV/dt_f", "| dV/dt_f"),                              # a ramp missing
    ("|   ss     min", "|   ss     mid"),                  # a corner record missing
    ("  -1.2180", "  -1.2x80"),                            # a garbled number
    ("  -1.2180", "  -1.3000"),                            # voltages out of order
    ("C_comp          560.00fF", "C_comp          561.00fF"),  # C_comp against the record
])
def test_read_refuses_a_spoiled_file(tmp_path, old, new):
    with pytest.raises(ValueError):
        document.read(spoiled(tmp_path, old, new))


def test_read_refuses_a_short_row_and_a_missing_file(tmp_path):
    text = document.write(corners()).split("\n")
    row = next(index for index, line in enumerate(text) if line.startswith("    0.0000"))
    text[row] = " ".join(text[row].split()[:3])
    path = tmp_path / "short.ibs"
    path.write_text("\n".join(text))
    with pytest.raises(ValueError):
        document.read(path)
    with pytest.raises(ValueError):
        document.read(tmp_path / "absent.ibs")


def test_fixture_must_match_the_bench(tmp_path):
    committed = document.read(spoiled(tmp_path, "R_fixture = 60", "R_fixture = 50"))
    with pytest.raises(ValueError):
        bench.errors(synthetic("tt"), committed)


# tables file

def test_tables_round_trip_and_refuse_garbage(tmp_path):
    fresh = synthetic("ss")
    fresh.save(tmp_path / "tables.json")
    loaded = tables.Tables.load(tmp_path / "tables.json")
    assert loaded.codes == (57, 56, 2) and np.array_equal(loaded.iv["pullup"], fresh.iv["pullup"])
    with pytest.raises(ValueError):
        tables.Tables.load(CASES / "ibis_tables_truncated.json")
    with pytest.raises(ValueError):
        tables.Tables.load(tmp_path / "absent.json")
    short = fresh.to_dict()
    short["waves"]["rising"] = short["waves"]["rising"][:-1]
    with pytest.raises(ValueError):
        tables.Tables.from_dict(short)


# decks

def test_decks_set_codes_states_and_fixture():
    corner = ngspice.Corner("tt", 1.2, 1.2, 27.0, Path("header.spice"), Path("cells.spice"), Path("."))
    codes = decks.Codes(1.2, 37, 34, 1)
    static = tables.static_deck(corner, codes)
    assert "set num_threads=1" in static
    assert "rcode_pu0 vdd_tx pu0 1k" in static and "rcode_pu1 0 pu1 1k" in static and "rcode_pd1 vdd_tx pd1 1k" in static
    assert "dc vpad -1.302 2.562 0.042" in static and "dc vpad -1.362 2.502 0.042" in static
    assert static.count("dc vpad ") == 5 and "alter vodt_en dc = 1.2" in static
    wave = tables.transient_deck(corner, codes, 148e-15, "waveforms.txt")
    assert "set num_threads=1" in wave and "rfixture dq vfixture 60" in wave and "cpad dq 0 1.48e-13" in wave
    assert "vsup_fixture vfixture 0 {vddq}" in wave and "wrdata waveforms.txt v(dq) i(vsup_vddq)" in wave
    assert "rlevel_tx_en vdd_tx tx_en 1k" in wave and "rlevel_odt_en 0 odt_en 1k" in wave
    assert f"{tables.WAVE_START_S:.6g} 0 {tables.WAVE_START_S + tables.EDGE_S:.6g} 1.2" in wave
