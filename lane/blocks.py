"""Block measurements that the lane's model and code choice rest on, made at the lane's corner."""

import numpy as np

from . import ngspice, stimulus
from .decks import bus

DAC_CODES = (0, 8, 16, 24, 32, 40, 48, 56, 64, 72, 80, 88, 96, 104, 112, 120, 127)


def dac_levels(corner):
    """The threshold DAC's level at every code, interpolated between measured codes (its ladder is linear)."""
    measured = list(DAC_CODES) + [DAC_CODES[-1]] * (-len(DAC_CODES) % 4)
    lines = ["* DAC copies, four codes each", "vsup_vdd vdd 0 {vdd}", "vsup_vddq vddq 0 {vddq}"]
    for copy in range(len(measured) // 4):
        ports = []
        for path in range(4):
            code = measured[4 * copy + path]
            ports += ["vdd" if code >> bit & 1 else "0" for bit in range(7)]
        outputs = " ".join(f"level{copy}_{path}" for path in range(4))
        lines.append(f"xdac{copy} {' '.join(ports)} {outputs} vdd 0 vddq 0 vref_dac")
        lines += [f"cload{copy}_{path} level{copy}_{path} 0 20f" for path in range(4)]
    lines += [".control", "op"]
    lines += [f"print v(level{copy}_{path})" for copy in range(len(measured) // 4) for path in range(4)]
    lines.append(".endc")
    text = ngspice.run(corner, "dac", "\n".join(lines))
    found = {name.lower(): float(value) for name, value in ngspice.VALUE_ANY.findall(text)}
    levels = []
    for index, code in enumerate(measured):
        name = f"v(level{index // 4}_{index % 4})"
        if name not in found:
            raise ngspice.SimulationFailed(f"dac: {name} was not printed")
        levels.append(found[name])
    return np.interp(np.arange(128), DAC_CODES, levels[:len(DAC_CODES)])


DELAY_CODES = (0, 13, 26, 38, 51, 63)
DELAY_FIRST_HOLD_S = 16.9e-9
DELAY_HOLD_S = 9e-9
DELAY_READINGS = 4
# Code 63 at ss still moves 0.4 ps two edges apart after its hold, far less than the 3 ps that interpolating
# between the measured codes can miss by.
DELAY_SPREAD_S = 0.6e-12


def delay_schedule():
    """Start of each code's hold: the first code from the operating point, the others every DELAY_HOLD_S.
    Changes fall 0.675 ns after a ck_p edge, so that no edge is launched while the code bits move."""
    return [0.0] + [DELAY_FIRST_HOLD_S + index * DELAY_HOLD_S for index in range(len(DELAY_CODES) - 1)]


def delay_code_bits(corner, bit):
    """PWL source of one code bit through the schedule."""
    points = []
    for change, code in zip(delay_schedule(), DELAY_CODES):
        level = corner.vdd if code >> bit & 1 else 0.0
        if points:
            points.append((change, points[-1][1]))
        points.append((change + 50e-12 if points else 0.0, level))
    return " ".join(f"{time:.6g} {volts:.4g}" for time, volts in points)


def settled_delay(code, delays_s):
    """One code's delay, the mean of its last four edges (a cycle of ck4), whose readings two edges apart
    must agree within DELAY_SPREAD_S."""
    # Bring each reading within half a period of the first, because the measure wraps at one period.
    period = stimulus.CLOCK_PERIOD_S
    readings = np.array([value + period * round((delays_s[0] - value) / period) for value in delays_s])
    spread = np.max(np.abs(readings[2:] - readings[:-2]))
    if spread > DELAY_SPREAD_S:
        raise ngspice.SimulationFailed(f"delay_table: code {code} had not settled, "
                                       f"its readings two edges apart differ by {spread * 1e12:.2f} ps")
    return np.mean(readings) % period


def delay_table(corner, codes):
    """ck_p rising to rckb falling, the master's closing edge, at a few codes with the slicers as the clock
    load, interpolated to all 64 codes, and the first phy_clk rising edge after the divider reset."""
    lines = ["* clock path with the latch clock load", "vsup_vdd_ck vdd_ck 0 {vdd}", "vsup_vdd_rx vdd_rx 0 {vdd}",
             *stimulus.clock(), *stimulus.reference_current(),
             f"vdiv_rst div_rst_src 0 pwl(0 {{vdd}} {codes.reset_release_s:.4g} {{vdd}} {codes.reset_release_s + 50e-12:.4g} 0)",
             "rdiv_rst div_rst_src div_rst 1k",
             "xbias iref vbn vbp vdd_ck 0 bias",
             f"xclock ck_p ck_n div_rst {bus('dly', 6)} vbn vbp ck1 ck1b ck2 ck4 rck rckb rck_rst vdd_ck 0 clock_path"]
    for bit in range(6):
        lines += [f"vcode{bit} code{bit}_src 0 pwl({delay_code_bits(corner, bit)})",
                  f"rcode{bit} code{bit}_src dly{bit} 1k"]
    lines += ["* latch clock load", "vdata_common data_common 0 {0.8*vdd}"]
    for index in range(4):
        clocks = "rck rckb" if index < 2 else "rckb rck"
        lines.append(f"xslicer{index} data_common data_common {clocks} slice{index}p slice{index}n vdd_rx 0 slicer")

    # Each code is read on its last edges that leave the line before the next change, with up to 2.5 ns in flight.
    schedule = delay_schedule()
    stop_s = schedule[-1] + DELAY_HOLD_S
    lines += [f".tran 5p {stop_s:.4g}", ".control", "run"]
    names = []
    for index, (change, code) in enumerate(zip(schedule, DELAY_CODES)):
        end = schedule[index + 1] if index + 1 < len(schedule) else stop_s
        last = int((end - 2.5e-9 - stimulus.clock_rise_s(0)) // stimulus.CLOCK_PERIOD_S)
        for reading in range(DELAY_READINGS):
            cycle = last - DELAY_READINGS + 1 + reading
            if stimulus.clock_rise_s(cycle) < change:
                raise ValueError(f"delay_table: code {code} holds too few clock edges")
            name = f"ck_p_to_rckb_fall_{code}_{reading}"
            names.append(name)
            lines.append(f"meas tran {name} trig v(ck_p) val=0.6 rise={cycle + 1} "
                         f"targ v(rckb) val={corner.vdd / 2} fall=1 td={stimulus.clock_rise_s(cycle):.6g}")
    lines.append(f"meas tran phy_clk_rise when v(ck4)={corner.vdd / 2} rise=1 td={codes.reset_release_s:.4g}")
    lines.append(".endc")
    text = ngspice.run(corner, "delay_table", "\n".join(lines), ["clock_dividers", "clock_path"])
    measured = ngspice.measures(text, names + ["phy_clk_rise"])
    delays = np.array([settled_delay(code, [measured[f"ck_p_to_rckb_fall_{code}_{reading}"]
                                            for reading in range(DELAY_READINGS)]) for code in DELAY_CODES])

    # The measure finds the first rckb fall after the ck_p edge, so a delay past one period wraps.
    delays = delays + stimulus.CLOCK_PERIOD_S * np.cumsum(np.concatenate(([0], np.diff(delays) < 0)))
    if np.any(np.diff(delays) <= 0):
        raise ngspice.SimulationFailed(f"delay_table: the delay does not rise with the code: {delays}")
    return np.interp(np.arange(64), DELAY_CODES, delays), measured["phy_clk_rise"]


def esd_capacitance(corner, bias_v):
    """The pad_esd diodes' capacitance at the pad, from an ac run at 1 GHz."""
    lines = ["* pad_esd small-signal capacitance", "vsup_vddq vddq 0 {vddq}", f"vpad pad 0 dc {bias_v:.4g} ac 1",
             "xesd pad vddq 0 pad_esd", ".ac lin 1 1g 1g", ".control", "run", "let c = -imag(i(vpad))/(2*pi*1e9)",
             "print c", ".endc"]
    text = ngspice.run(corner, "esd", "\n".join(lines))
    return ngspice.measures(text, ["c"])["c"]


def preamp_transfer(corner, vref_v, swing_v=0.5, points=101):
    """The preamp's static differential output against its input, around a fixed reference, into a slicer."""
    lines = ["* preamp static transfer", "vsup_vdd vdd 0 {vdd}", *stimulus.reference_current(),
             "vsup_vdd_ck vdd_ck 0 {vdd}", "xbias iref vbn vbp vdd_ck 0 bias",
             f"vref vref 0 {vref_v:.4g}", "vin in 0 0",
             "xpreamp in vref vbn vbp outp outn vdd 0 preamp",
             "xslicer outp outn clock clockb slicep slicen vdd 0 slicer", "vclock clock 0 0", "vclockb clockb 0 {vdd}",
             f".dc vin {vref_v - swing_v:.4g} {vref_v + swing_v:.4g} {2 * swing_v / (points - 1):.4g}",
             ".control", "run", "wrdata transfer.txt v(outp)-v(outn)", ".endc"]
    ngspice.run(corner, "preamp_transfer", "\n".join(lines))
    data = np.loadtxt(corner.folder / "transfer.txt")
    if data.ndim != 2 or abs(data.shape[0] - points) > 1 or np.any(np.diff(data[:, 0]) <= 0):
        raise ngspice.SimulationFailed(f"preamp_transfer: the sweep wrote {data.shape[0]} points, not {points}")
    return data[:, 0] - vref_v, data[:, 1]
