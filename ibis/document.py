"""Hazpod IBIS file"""

import dataclasses
import re
from pathlib import Path

import numpy as np

from . import tables

ROOT = Path(__file__).resolve().parent.parent
PATH = ROOT / "ibis" / "hazpod.ibs"

COLUMNS = ("typ", "min", "max")
CORNER_COLUMNS = {"tt": "typ", "ss": "min", "ff": "max"}
IO_MODEL = "hazpod_io"
RX_MODEL = "hazpod_rx"
SELECTOR = "hazpod_dq"

# where each measured table stands in the file
TABLES = {"pulldown": (IO_MODEL, "pulldown"), "pullup": (IO_MODEL, "pullup"),
          "gnd_clamp": (IO_MODEL, "gnd_clamp"), "power_clamp": (IO_MODEL, "power_clamp"),
          "rx_gnd_clamp": (RX_MODEL, "gnd_clamp"), "rx_power_clamp": (RX_MODEL, "power_clamp"),
          "rising": (IO_MODEL, "rising_waveform"), "falling": (IO_MODEL, "falling_waveform"),
          "rising_supply": (IO_MODEL, "rising_waveform_current"), "falling_supply": (IO_MODEL, "falling_waveform_current")}
WAVEFORM_KEYWORDS = ("rising_waveform", "falling_waveform")

# shared VDDQ and VSSQ path of the project's package model
SUPPLY_OHM = 50e-3
SUPPLY_H = 0.25e-9

# A trimmed threshold lies within this much of its target.
THRESHOLD_BOUND_V = 0.01

# span of the threshold DAC's string from VSSQ to VDDQ, code 0 and code 127 of the tt model
DAC_LOW_RATIO = 0.3858
DAC_HIGH_RATIO = 1.0

AMI_EXECUTABLE = "Executable Linux_gcc_64 hazpod_rx.so hazpod_rx.ami"

SUFFIXES = {"T": 1e12, "G": 1e9, "M": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([TGMkmunpf]?)[A-Za-z]*$")
RECORD = re.compile(r"^\|\s+(tt|ss|ff)\s+(typ|min|max)\s+(-?\d+)\s+(\d+\.\d+)\s+(\d+)\s+(\d+)\s+(\d+)"
                    r"\s+(\d+\.\d+)\s+(\d+\.\d+)\s*$")


# writing

def columns(values, form="{:.5e}", width=14):
    return "".join(form.format(value).rjust(width) for value in values)


def iv_table(keyword, voltage, currents):
    lines = [f"[{keyword}]", "|  voltage        I(typ)        I(min)        I(max)"]
    lines += [f"{volts:10.4f}{columns(row)}" for volts, row in zip(voltage, np.transpose(currents))]
    return lines


def waveform_table(keyword, vddq, volts):
    lines = [f"[{keyword}]", f"R_fixture = {tables.FIXTURE_OHM:g}", f"V_fixture = {vddq[0]:g}",
             f"V_fixture_min = {vddq[1]:g}", f"V_fixture_max = {vddq[2]:g}",
             "|     time         V(typ)        V(min)        V(max)"]
    lines += [f"{time:10.4e}{columns(row)}" for time, row in zip(tables.TABLE_TIME_S, np.transpose(volts))]
    return lines


def current_table(amperes):
    lines = ["[Composite Current]", "|     time         I(typ)        I(min)        I(max)"]
    return lines + [f"{time:10.4e}{columns(row)}" for time, row in zip(tables.TABLE_TIME_S, np.transpose(amperes))]


def ramp_lines(corners):
    lines = ["[Ramp]", "| variable                   typ                     min                     max"]
    for edge, suffix in (("rising", "r"), ("falling", "f")):
        ratios = [tables.ramp(tables.TABLE_TIME_S, corner.waves[edge], edge == "rising") for corner in corners]
        lines.append(f"dV/dt_{suffix}" + columns([f"{dv:.5e}/{dt:.5e}" for dv, dt in ratios], "{}", 24))
    return lines + [f"R_load = {tables.FIXTURE_OHM:g}"]


def thresholds(corners):
    nominal = [tables.THRESHOLD_NOMINAL * corner.vddq for corner in corners]
    return [value - THRESHOLD_BOUND_V for value in nominal], [value + THRESHOLD_BOUND_V for value in nominal]


def model_head(name, model_type, corners, c_comp):
    low, high = thresholds(corners)
    vddq = corners[0].vddq
    lines = [f"[Model]          {name}", f"Model_type       {model_type}"]
    if model_type == "I/O":
        lines += ["Polarity         Non-Inverting", "Enable           Active-High"]
    lines += [f"Vinl = {low[0]:.3f}", f"Vinh = {high[0]:.3f}", "| variable           typ           min           max",
              f"C_comp    {columns(c_comp, '{:.2f}fF')}",
              "[Model Spec]", "| subparameter       typ           min           max",
              f"Vinl      {columns(low, '{:.4f}')}", f"Vinh      {columns(high, '{:.4f}')}",
              "|", "[Temperature Range]" + columns([corner.temp for corner in corners], "{:g}", 9),
              "[Voltage Range]    " + columns([corner.vddq for corner in corners], "{:g}", 9),
              "[Receiver Thresholds]",
              f"Vth = {tables.THRESHOLD_NOMINAL * vddq:.4f}",
              f"Vth_min = {DAC_LOW_RATIO * vddq:.4f}",
              f"Vth_max = {DAC_HIGH_RATIO * vddq:.4f}",
              f"Vinh_ac = +{THRESHOLD_BOUND_V:.3f}", f"Vinh_dc = +{THRESHOLD_BOUND_V:.3f}",
              f"Vinl_ac = -{THRESHOLD_BOUND_V:.3f}", f"Vinl_dc = -{THRESHOLD_BOUND_V:.3f}",
              f"Threshold_sensitivity = {tables.THRESHOLD_NOMINAL:g}",
              "Reference_supply Power_clamp_ref"]
    return lines


def c_comp_columns(values):
    """typ, then the smallest and the largest value, as IBIS lists C_comp."""
    return [values[0], min(values), max(values)]


def write(by_corner):
    """The IBIS file text from the tables of tt, ss and ff."""
    missing = [name for name in CORNER_COLUMNS if name not in by_corner]
    if missing:
        raise ValueError(f"no tables for {', '.join(missing)}")
    corners = [by_corner[name] for name in CORNER_COLUMNS]
    io_c = [corner.c_comp_f * 1e15 for corner in corners]
    rx_c = [corner.rx_c_comp_f * 1e15 for corner in corners]

    # write the header
    lines = ["[IBIS Ver]       7.0", "[File Name]      hazpod.ibs", "[File Rev]       1.0", "|",
             "| Hazpod DQ pin in IHP SG13G2, its POD driver and its receiver at one pad.", "|",
             "| python3 -m ibis.generate writes this file from ngspice runs of the",
             "| transistor pod_driver (pre-driver, pull-up and pull-down legs and the",
             "| pad_esd diodes) with the receiver's preamps and threshold DAC idle on the",
             "| same pad. It is committed with its generator and is not edited by hand.",
             "| The ibis bench measures the same tables afresh at each corner and",
             "| compares them with the column of that corner.", "|",
             "| Every min column holds the ss corner and every max column the ff corner,",
             "| except C_comp, whose min and max hold its smallest and largest value.",
             "| The codes are those that the logic's ZQ step finds on the transistor ZQ",
             "| tables of each corner. Transmit de-emphasis is off (tx_deemph 0), which",
             "| is the driver's only setting because the post tap is not built.", "|",
             "| Corner  Column    Temp      VDDQ  pu_code  pd_code  sr_code  C_comp  C_comp",
             "|                    (C)       (V)                             io (fF) rx (fF)"]
    for name, corner in zip(CORNER_COLUMNS, corners):
        lines.append(f"|   {name}     {CORNER_COLUMNS[name]}   {corner.temp:6.0f}    {corner.vddq:6.2f}   "
                     f"{corner.codes[0]:6d}   {corner.codes[1]:6d}   {corner.codes[2]:6d}   "
                     f"{corner.c_comp_f * 1e15:7.2f} {corner.rx_c_comp_f * 1e15:7.2f}")
    lines += ["|",
              "| The I-V tables are currents into the pin, with the clamps' currents taken",
              "| out of [Pullup] and [Pulldown]. The clamps are measured with the driver",
              "| released (tx_en and odt_en low) in hazpod_io and with the read",
              "| termination on (odt_en high) in hazpod_rx, whose [POWER Clamp] holds it.",
              "| The waveforms and [Ramp] drive 60 ohm to VDDQ, the POD load, from a din",
              "| edge at time 0. Each [Composite Current] is the current that the pin",
              "| draws from VDDQ during the waveform above it, the fixture's current left",
              "| out. It holds the driver, the ESD diodes and the static current of the",
              "| receiver's threshold DAC string, which the pin draws from VDDQ at all",
              "| times. C_comp is the die's capacitance at 0.7 VDDQ and 1 GHz,",
              "| and holds the pad's share of the 200 fF of pad and ESD capacitance that",
              "| the project's channel model places at each end.", "|",
              "| Vth is the nominal threshold of 0.7 VDDQ, at which read training finds",
              "| its clock phase. Vinl and Vinh lie 10 mV either side of it, the bound",
              "| within which a trimmed slicer meets the threshold it is given. In",
              "| operation the speculative DFE moves each threshold half the first",
              "| post-cursor above or below the middle of the eye (0.795 and 0.910 V on",
              "| the project's channel at tt), so a simulation that needs the decisions",
              "| must use the AMI model, which trains them on its own channel. Vth_min",
              "| and Vth_max are the ends of the threshold DAC, 0.386 and 1.000 VDDQ,",
              "| which follow VDDQ because the DAC is a resistor string from VSSQ to",
              "| VDDQ. The AMI model is built from ami/hazpod_rx.cpp into",
              "| build/ami/hazpod_rx.so with its parameters in ami/hazpod_rx.ami. A",
              "| simulator looks for both files beside this one.", "|"]

    # describe the component and its pin
    supply = [f"{SUPPLY_OHM * 1e3:g}mOhm", f"{SUPPLY_H * 1e9:g}nH", "NA"]
    lines += [f"[Component]      {SELECTOR}", "[Manufacturer]   Hazpod",
              "| The project's channel model starts at the pad and holds no package",
              "| trace for DQ, so the DQ pin's package values are 0 and your channel",
              "| should hold the trace. The pad's own capacitance is in C_comp. The",
              "| package model brings VDDQ and VSSQ to the die through one path of",
              "| 50 mohm and 0.25 nH each, shared by the 18 pins of a channel, which",
              "| is given on the VDDQ and VSSQ pins.",
              "[Package]", "| variable           typ           min           max",
              f"R_pkg     {columns(['0mOhm', 'NA', 'NA'], '{}')}",
              f"L_pkg     {columns(['0nH', 'NA', 'NA'], '{}')}",
              f"C_pkg     {columns(['0pF', 'NA', 'NA'], '{}')}",
              "[Pin]  signal_name  model_name   R_pin      L_pin      C_pin",
              f"DQ     DQ           {SELECTOR}    0mOhm      0nH        0pF",
              f"VDDQ   VDDQ         POWER        {supply[0]:<10} {supply[1]:<10} {supply[2]}",
              f"VSSQ   VSSQ         GND          {supply[0]:<10} {supply[1]:<10} {supply[2]}",
              "| The driver's legs and clamps and the read termination all return to",
              "| VDDQ and VSSQ.",
              "[Pin Mapping]  pulldown_ref  pullup_ref  gnd_clamp_ref  power_clamp_ref",
              "DQ             VSSQ          VDDQ        VSSQ           VDDQ",
              "VDDQ           NC            VDDQ",
              "VSSQ           VSSQ          NC", "|",
              f"[Model Selector] {SELECTOR}",
              f"{IO_MODEL}        write mode, termination off while released",
              f"{RX_MODEL}        read mode, 60 ohm termination and AMI receiver", "|"]

    # write the driver's model
    lines += model_head(IO_MODEL, "I/O", corners, c_comp_columns(io_c))
    for name in ("pulldown", "pullup", "gnd_clamp", "power_clamp"):
        keyword = {"pulldown": "Pulldown", "pullup": "Pullup", "gnd_clamp": "GND Clamp", "power_clamp": "POWER Clamp"}[name]
        lines += iv_table(keyword, tables.GRID_V, [corner.iv[name] for corner in corners])
    lines += ramp_lines(corners)
    vddq = [corner.vddq for corner in corners]
    lines += waveform_table("Rising Waveform", vddq, [corner.waves["rising"] for corner in corners])
    lines += current_table([corner.supply["rising"] for corner in corners])
    lines += waveform_table("Falling Waveform", vddq, [corner.waves["falling"] for corner in corners])
    lines += current_table([corner.supply["falling"] for corner in corners])
    lines.append("|")

    # write the receiver's model
    lines += model_head(RX_MODEL, "Input", corners, c_comp_columns(rx_c))
    lines += iv_table("GND Clamp", tables.GRID_V, [corner.iv["rx_gnd_clamp"] for corner in corners])
    lines += iv_table("POWER Clamp", tables.GRID_V, [corner.iv["rx_power_clamp"] for corner in corners])
    lines += ["[Algorithmic Model]", AMI_EXECUTABLE, "[End Algorithmic Model]", "|", "[End]"]
    return "\n".join(lines) + "\n"


# reading

@dataclasses.dataclass
class Committed:
    """What the bench compares in a committed file: tables by (model, keyword), ramps, C_comp and the corner record."""

    tables: dict
    ramps: dict
    fixtures: dict
    record: dict

    def column(self, corner):
        if corner not in CORNER_COLUMNS:
            raise ValueError(f"the file has no column for corner {corner}")
        return COLUMNS.index(CORNER_COLUMNS[corner])


def number(text):
    """An IBIS number, with its scale suffix; NA and anything else raise."""
    match = NUMBER.match(text)
    if not match:
        raise ValueError(f"not a number: {text!r}")
    return float(match[1]) * SUFFIXES.get(match[2], 1.0)


def keyword_name(text):
    return "_".join(text.strip().lower().replace("_", " ").split())


def read(path=PATH):
    """The committed file's tables; a missing, truncated or malformed file raises ValueError."""
    try:
        text = Path(path).read_text()
    except OSError as failure:
        raise ValueError(f"{path}: unreadable ({failure})") from None

    record, rows, ramps, fixtures, c_comp = {}, {}, {}, {}, {}
    model = keyword = table = waveform = None
    ended = False
    for number_line, raw in enumerate(text.splitlines(), start=1):
        found = RECORD.match(raw)
        if found:
            record[found[1]] = {"column": found[2], "temp": float(found[3]), "vddq": float(found[4]),
                                "codes": tuple(int(found[index]) for index in (5, 6, 7)),
                                "c_comp_f": float(found[8]) * 1e-15, "rx_c_comp_f": float(found[9]) * 1e-15}
        line = raw.split("|", 1)[0].strip()
        if not line:
            continue
        if ended:
            raise ValueError(f"{path}:{number_line}: text after [End]")
        try:
            if line.startswith("["):
                name, _, rest = line[1:].partition("]")
                keyword = keyword_name(name)
                table = (model, keyword)
                if keyword == "model":
                    model, waveform = rest.strip(), None
                elif keyword == "end":
                    ended = True
                elif model and keyword == "composite_current":
                    if waveform is None:
                        raise ValueError("[Composite Current] follows no waveform")
                    table = (model, f"{waveform}_current")
                if model and (keyword in ("pulldown", "pullup", "gnd_clamp", "power_clamp") + WAVEFORM_KEYWORDS
                              or keyword == "composite_current"):
                    if table in rows:
                        raise ValueError(f"[{name}] stands twice in [Model] {model}")
                    rows[table] = []
                if keyword in WAVEFORM_KEYWORDS:
                    waveform = keyword
                continue
            fields = line.split()
            if model and keyword == "ramp" and fields[0].lower() in ("dv/dt_r", "dv/dt_f"):
                ratios = [tuple(number(part) for part in field.split("/")) for field in fields[1:]]
                if len(ratios) != 3 or any(len(ratio) != 2 for ratio in ratios):
                    raise ValueError("a ramp needs three dV/dt ratios")
                ramps[(model, "rising" if fields[0].lower() == "dv/dt_r" else "falling")] = ratios
            elif model and fields[0] == "C_comp" and keyword == "model":
                c_comp[model] = [number(field) for field in fields[1:4]]
            elif "=" in line and (keyword == "ramp" or table in rows):
                name, _, value = line.partition("=")
                fixtures[(model, keyword, name.strip().lower())] = number(value.strip())
            elif table in rows:
                if len(fields) != 4:
                    raise ValueError(f"{len(fields)} columns where 4 were expected")
                rows[table].append([number(field) for field in fields])
        except ValueError as failure:
            raise ValueError(f"{path}:{number_line}: {failure}") from None

    # check what the bench needs
    if not ended:
        raise ValueError(f"{path}: no [End], so the file is truncated")
    missing = [f"{model} [{keyword}]" for model, keyword in TABLES.values() if len(rows.get((model, keyword), [])) < 2]
    missing += [f"{IO_MODEL} [Ramp] {edge}" for edge in ("rising", "falling") if (IO_MODEL, edge) not in ramps]
    missing += [f"the corner record of {name}" for name in CORNER_COLUMNS if name not in record]
    missing += [f"{name} C_comp" for name in (IO_MODEL, RX_MODEL) if len(c_comp.get(name, [])) != 3]
    if missing:
        raise ValueError(f"{path}: missing {', '.join(missing)}")
    found = {key: np.array(values) for key, values in rows.items()}
    for (model, keyword), table in found.items():
        if np.any(np.diff(table[:, 0]) <= 0):
            raise ValueError(f"{path}: {model} [{keyword}] does not rise in its first column")
    for name, key in ((IO_MODEL, "c_comp_f"), (RX_MODEL, "rx_c_comp_f")):
        expected = c_comp_columns([record[corner][key] for corner in CORNER_COLUMNS])
        if not np.allclose(c_comp[name], expected, rtol=1e-3, atol=0):
            raise ValueError(f"{path}: {name} C_comp does not match the corner record")
    return Committed(found, ramps, fixtures, record)
