"""Driver tables at a corner"""

import dataclasses
import json

import numpy as np

from lane import decks, ngspice, stimulus, zqcal
from lane.decks import bus
from lane.run import edges
from model import measure
from tb import train

# I-V grid
# IBIS allows 100 rows and gives the three corners one voltage column, so the grid runs from -1.26 to
# 2.52 V (-VDDQ to 2 VDDQ at the highest VDDQ) in 42 mV steps.
GRID_LOW_V = -1.26
GRID_STEP_V = 0.042
GRID_POINTS = 91
GRID_V = GRID_LOW_V + GRID_STEP_V * np.arange(GRID_POINTS)

# waveform window
# The din edge starts WAVE_START_S into the run and each edge's table holds WINDOW_S from there.
WAVE_START_S = 0.2e-9
WINDOW_S = 2.5e-9
TABLE_STEP_S = 10e-12
TABLE_TIME_S = TABLE_STEP_S * np.arange(round(WINDOW_S / TABLE_STEP_S) + 1)
RUN_STEP_S = 5e-12
SETTLE_S = 300e-12
SETTLED_FRACTION = 0.005

# loads and sources
FIXTURE_OHM = 60.0
PAD_LOAD_F = 200e-15
SOURCE_OHM = 1000
EDGE_S = 50e-12
CAPACITANCE_HZ = 1e9
THRESHOLD_NOMINAL = 0.7

# driver states as (tx_en, odt_en, din)
STATES = {"released": (0, 0, 0), "terminated": (0, 1, 0), "low": (1, 0, 0), "high": (1, 0, 1)}

# Each state's sweeps. A "pin" sweep puts the pad at each grid voltage and a "rail" sweep at VDDQ less each one.
SWEEPS = {"released": ("pin", "rail"), "terminated": ("rail",), "low": ("pin",), "high": ("rail",)}

IV_TABLES = ("pulldown", "pullup", "gnd_clamp", "power_clamp", "rx_gnd_clamp", "rx_power_clamp")
WAVE_TABLES = ("rising", "falling")


@dataclasses.dataclass
class Tables:
    """One corner's tables: currents into the pin on GRID_V, pad waveforms and the current drawn from VDDQ on
    TABLE_TIME_S, and die capacitances."""

    corner: str
    vdd: float
    vddq: float
    temp: float
    codes: tuple
    iv: dict
    waves: dict
    c_comp_f: float
    rx_c_comp_f: float
    pad_f: float
    supply: dict

    def to_dict(self):
        data = dataclasses.asdict(self)
        data["iv"] = {name: values.tolist() for name, values in self.iv.items()}
        data["waves"] = {name: values.tolist() for name, values in self.waves.items()}
        data["supply"] = {name: values.tolist() for name, values in self.supply.items()}
        data["codes"] = list(self.codes)
        return data

    @classmethod
    def from_dict(cls, data):
        try:
            iv = {name: np.asarray(data["iv"][name], dtype=float) for name in IV_TABLES}
            waves = {name: np.asarray(data["waves"][name], dtype=float) for name in WAVE_TABLES}
            supply = {name: np.asarray(data["supply"][name], dtype=float) for name in WAVE_TABLES}
            tables = cls(str(data["corner"]), float(data["vdd"]), float(data["vddq"]), float(data["temp"]),
                         tuple(int(code) for code in data["codes"]), iv, waves, float(data["c_comp_f"]),
                         float(data["rx_c_comp_f"]), float(data["pad_f"]), supply)
        except (KeyError, TypeError, ValueError) as failure:
            raise ValueError(f"tables: missing or malformed entry ({failure})") from None
        bad = [name for name, values in {**iv, **waves, **{f"{edge} supply": value for edge, value in supply.items()}}.items()
               if values.shape != (GRID_POINTS if name in iv else TABLE_TIME_S.size,) or not np.all(np.isfinite(values))]
        if bad or len(tables.codes) != 3:
            raise ValueError(f"tables: wrong length or non-finite values in {', '.join(bad) or 'codes'}")
        return tables

    def save(self, path):
        path.write_text(json.dumps(self.to_dict()) + "\n")

    @classmethod
    def load(cls, path):
        try:
            data = json.loads(path.read_text())
        except (OSError, json.JSONDecodeError) as failure:
            raise ValueError(f"{path}: unreadable ({failure})") from None
        return cls.from_dict(data)


# codes

def corner_codes(corner):
    """pu_code, pd_code and sr_code from the logic's ZQ step on this corner's transistor ZQ tables."""
    zq = zqcal.zq_tables(corner)
    calibration = train.run(corner.folder / "logic_zq", zq=zq, steps=("zq",))
    train.require(calibration, ("zq",))
    return decks.Codes(corner.vddq, calibration.pu_code, calibration.pd_code, calibration.sr_code)


# decks

def pin_front():
    """Ideal supplies, the bias and the driver on dq."""
    return ["* supplies", *(f"vsup_{name} {name} 0 {{vdd}}" for name in ("vdd_tx", "vdd_rx", "vdd_ck")),
            "vsup_vddq vddq 0 {vddq}", "vsup_vssq vssq 0 0",
            *stimulus.reference_current(), "xbias iref vbn vbp vdd_ck 0 bias",
            "* driver", f"xdriver din din_upper pam3_en tx_en odt_en sr0 sr1 {bus('pu', 6)} {bus('pd', 6)} dq vdd_tx 0 vddq vssq vddq pod_driver",
            "* NRZ, upper data held low", "vdin_upper din_upper 0 0", "vpam3_en pam3_en 0 0"]


def sweep_range(kind, vddq):
    """(start, stop) of a pad sweep one grid step beyond the voltages that the grid needs."""
    high_v = GRID_V[-1]
    if kind == "pin":
        low, high = GRID_LOW_V, high_v
    else:
        low, high = vddq - high_v, vddq - GRID_LOW_V
    return low - GRID_STEP_V, high + GRID_STEP_V


def static_deck(corner, codes):
    """Pad sweeps in each driver state, and small-signal capacitances at 0.7 VDDQ."""
    pad_v = THRESHOLD_NOMINAL * corner.vddq
    lines = [*pin_front(), *decks.receiver_front(codes),
             *stimulus.static_code("sr", codes.slew_code, 2, "vdd_tx"),
             *stimulus.static_code("pu", codes.pull_up_code, 6, "vdd_tx"),
             *stimulus.static_code("pd", codes.pull_down_code, 6, "vdd_tx"),
             "* mode and data through 1 kohm"]
    for name in ("tx_en", "odt_en", "din"):
        lines += [f"v{name} {name}_src 0 dc 0", f"r{name} {name}_src {name} {SOURCE_OHM}"]
    lines += ["* pad source", "vpad dq 0 dc 0 ac 1",
              "* ESD diodes alone", f"vesd esd_pad 0 dc {pad_v:.6g} ac 1", "xesd_alone esd_pad vddq vssq pad_esd"]

    # sweep every state
    omega = f"(2*pi*{CAPACITANCE_HZ:g})"
    lines += [".control", "set num_threads=1"]
    for state, levels in STATES.items():
        lines.append(f"* {state}")
        lines += [f"alter v{name} dc = {level * corner.vdd:.6g}" for name, level in zip(("tx_en", "odt_en", "din"), levels)]
        for kind in SWEEPS[state]:
            start, stop = sweep_range(kind, corner.vddq)
            lines += [f"dc vpad {start:.6g} {stop:.6g} {GRID_STEP_V:g}", f"wrdata {state}_{kind}.txt v(dq) i(vpad)"]
        if state in ("released", "terminated"):
            lines += [f"alter vpad dc = {pad_v:.6g}", f"ac lin 1 {CAPACITANCE_HZ:g} {CAPACITANCE_HZ:g}",
                      f"let c_{state} = -imag(i(vpad))/{omega}", f"let c_esd = -imag(i(vesd))/{omega}",
                      f"print c_{state} c_esd"]
    lines += ["rusage time", ".endc"]
    return "\n".join(lines)


def transient_deck(corner, codes, pad_f, data_file):
    """The driver into the POD fixture, rising at WAVE_START_S and falling one window later.

    The fixture has its own source, so that vsup_vddq carries the pin's own VDDQ current alone.
    """
    stop_s = WAVE_START_S + 2 * WINDOW_S + 2 * RUN_STEP_S
    lines = [*pin_front(), *decks.receiver_front(codes), *decks.driver_inputs(codes, True),
             "* data, one rising and one falling edge",
             *stimulus.bit_stream("din", "din", [0, 1, 0], WAVE_START_S - WINDOW_S, corner.vdd, ui_s=WINDOW_S,
                                  edge_s=EDGE_S, resistance=SOURCE_OHM),
             "* pad and fixture", f"cpad dq 0 {pad_f:.6g}", f"rfixture dq vfixture {FIXTURE_OHM:g}",
             "vsup_fixture vfixture 0 {vddq}",
             *decks.transient(stop_s, ["v(dq)", "i(vsup_vddq)"], data_file, step_s=RUN_STEP_S)]
    return "\n".join(lines)


# measurements

def pin_currents(path, kind, vddq):
    """Current into the pin at each grid voltage of a sweep's data file, pin- or VDDQ-referenced by kind."""
    try:
        data = measure.read_waveforms(path, ["pad_v", "current"])
    except (OSError, ValueError) as failure:
        raise ngspice.SimulationFailed(f"{path.name}: {failure}") from None
    pad_v = GRID_V if kind == "pin" else vddq - GRID_V
    swept = data["time"]
    if not (swept[0] <= pad_v.min() and pad_v.max() <= swept[-1]) or np.max(np.abs(data["pad_v"] - swept)) > 1e-6:
        raise ngspice.SimulationFailed(f"{path.name}: the sweep does not cover {pad_v.min():.3f} to {pad_v.max():.3f} V")
    # ngspice gives a source's current from its positive node through it, so the pin's is the opposite
    return np.interp(pad_v, swept, -data["current"])


def clamp_tables(vddq, released_pin, released_rail, state_rail):
    """[GND Clamp] on the pin grid and [POWER Clamp] on the VDDQ-relative grid.

    The GND clamp takes the released pin's current up to VDDQ and holds its value at VDDQ above that. The
    POWER clamp takes the rest of the state's current, so the two add up to it at every pin voltage.
    """
    at_rail = np.interp(0.0, GRID_V, released_rail)
    gnd = np.where(GRID_V <= vddq, released_pin, at_rail)
    return gnd, state_rail - np.interp(np.maximum(GRID_V, 0.0), GRID_V, released_rail)


def waveform(wave, start_s):
    """The pad from start_s over the table's time grid, which must end settled."""
    if wave["time"][0] > start_s or wave["time"][-1] < start_s + TABLE_TIME_S[-1]:
        raise ngspice.SimulationFailed("the run does not cover the waveform window")
    volts = np.interp(start_s + TABLE_TIME_S, wave["time"], wave["dq"])
    swing = abs(volts[-1] - volts[0])
    tail = volts[TABLE_TIME_S >= TABLE_TIME_S[-1] - SETTLE_S]
    if np.max(np.abs(tail - volts[-1])) > SETTLED_FRACTION * swing:
        raise ngspice.SimulationFailed(f"the pad still moves {np.max(np.abs(tail - volts[-1])) * 1e3:.1f} mV in the "
                                       f"last {SETTLE_S * 1e12:.0f} ps of its window")
    return volts


def supply_current(wave, start_s):
    """The current drawn from VDDQ from start_s over the table's time grid."""
    if wave["time"][0] > start_s or wave["time"][-1] < start_s + TABLE_TIME_S[-1]:
        raise ngspice.SimulationFailed("the run does not cover the waveform window")
    # ngspice gives a source's current from its positive node through it, so the drawn current is the opposite
    return -np.interp(start_s + TABLE_TIME_S, wave["time"], wave["supply"])


def ramp(time, volts, rising):
    """(dV, dt) of one edge between 20 and 80% of the way from its first to its last value."""
    time = np.asarray(time, dtype=float)
    volts = np.asarray(volts, dtype=float)
    if time.ndim != 1 or volts.shape != time.shape or time.size < 2 or not np.all(np.isfinite(volts)):
        raise ValueError("ramp: time and volts must be finite 1-D arrays of equal length")
    swing = volts[-1] - volts[0]
    if swing == 0 or (swing > 0) != rising:
        raise ValueError(f"ramp: a {'rising' if rising else 'falling'} edge moves from {volts[0]:.4g} to {volts[-1]:.4g} V")
    instants = [edges(time, volts, volts[0] + fraction * swing, rising) for fraction in (0.2, 0.8)]
    if not all(len(found) for found in instants):
        raise ValueError("ramp: the edge does not cross 20 and 80% of its swing")
    return 0.6 * abs(swing), float(instants[1][0] - instants[0][0])


def resistance(tables, name):
    """Static resistance of the pull-down or pull-up at VDDQ/2, from its table."""
    half = tables.vddq / 2
    current = float(np.interp(half, GRID_V, tables.iv[name]))
    return half / current if name == "pulldown" else half / -current


def measure_corner(corner, codes):
    """Every table of the driver and receiver models at the corner, on the given codes."""

    # sweep the pad and read the capacitances
    text = ngspice.run(corner, "ibis_static", static_deck(corner, codes), ["pod_driver"])
    capacitance = ngspice.measures(text, ["c_released", "c_terminated", "c_esd"])
    currents = {f"{state}_{kind}": pin_currents(corner.folder / f"{state}_{kind}.txt", kind, corner.vddq)
                for state, kinds in SWEEPS.items() for kind in kinds}
    released = (corner.vddq, currents["released_pin"], currents["released_rail"])
    gnd, power = clamp_tables(*released, currents["released_rail"])
    _, rx_power = clamp_tables(*released, currents["terminated_rail"])
    iv = {"pulldown": currents["low_pin"] - currents["released_pin"],
          "pullup": currents["high_rail"] - currents["released_rail"],
          "gnd_clamp": gnd, "power_clamp": power, "rx_gnd_clamp": gnd.copy(), "rx_power_clamp": rx_power}

    # drive the fixture
    pad_f = PAD_LOAD_F - capacitance["c_esd"]
    if pad_f <= 0:
        raise ngspice.SimulationFailed(f"the ESD diodes alone hold {capacitance['c_esd'] * 1e15:.1f} fF, more than the pad load")
    ngspice.run(corner, "ibis_waveforms", transient_deck(corner, codes, pad_f, "waveforms.txt"), ["pod_driver"])
    try:
        wave = measure.read_waveforms(corner.folder / "waveforms.txt", ["dq", "supply"])
    except (OSError, ValueError) as failure:
        raise ngspice.SimulationFailed(f"waveforms.txt: {failure}") from None
    waves = {"rising": waveform(wave, WAVE_START_S), "falling": waveform(wave, WAVE_START_S + WINDOW_S)}
    supply = {"rising": supply_current(wave, WAVE_START_S), "falling": supply_current(wave, WAVE_START_S + WINDOW_S)}

    return Tables(corner.name, corner.vdd, corner.vddq, corner.temp,
                  (codes.pull_up_code, codes.pull_down_code, codes.slew_code), iv, waves,
                  capacitance["c_released"] + pad_f, capacitance["c_terminated"] + pad_f, pad_f, supply)
