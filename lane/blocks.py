"""Block measurements that the lane's model and code choice rest on, made at the lane's corner."""

import numpy as np

from channel import response
from model import channel

from . import decks, ngspice, stimulus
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
DELAY_FIRST_HOLD_S = 14.9e-9
DELAY_HOLD_S = 8e-9
DELAY_READINGS = 4
# The longest delay measured is 1.43 ns (ff, code 63), so a reading launched this long before a change is
# over before the code bits move.
DELAY_IN_FLIGHT_S = 1.6e-9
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
             "rdiv_rst div_rst_src div_rst 1k", *decks.reset_retimer("vdd_ck"),
             "xbias iref vbn vbp vdd_ck 0 bias",
             f"xclock ck_p ck_n retimed_rst {bus('dly', 6)} vbn vbp ck1 ck1b ck2 ck4 rck rckb rck_rst vdd_ck 0 clock_path"]
    for bit in range(6):
        lines += [f"vcode{bit} code{bit}_src 0 pwl({delay_code_bits(corner, bit)})",
                  f"rcode{bit} code{bit}_src dly{bit} 1k"]
    lines += ["* latch clock load", "vdata_common data_common 0 {0.8*vdd}"]
    for index in range(4):
        clocks = "rck rckb" if index < 2 else "rckb rck"
        lines.append(f"xslicer{index} data_common data_common {clocks} slice{index}p slice{index}n vdd_rx 0 slicer")

    # Read each code on its last edges that leave the line before the next change.
    schedule = delay_schedule()
    stop_s = schedule[-1] + DELAY_HOLD_S
    lines += [f".tran 5p {stop_s:.4g}", ".control", "run"]
    names = []
    for index, (change, code) in enumerate(zip(schedule, DELAY_CODES)):
        end = schedule[index + 1] if index + 1 < len(schedule) else stop_s
        last = int((end - DELAY_IN_FLIGHT_S - stimulus.clock_rise_s(0)) // stimulus.CLOCK_PERIOD_S)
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
    text = ngspice.run(corner, "delay_table", "\n".join(lines), ["reset_retimer", "clock_dividers", "clock_path"])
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


# The DRAM's data and upper inputs for its low, mid and high read states. The mid level is read on its own
# because the termination is not linear.
PAD_STATES = ((0, 0), (1, 0), (1, 1))


def pad_levels(corner, codes):
    """The pad's low, mid and high levels with the DRAM in its three read states against the termination, from
    an operating point."""
    lines = ["* read pad levels", *decks.supplies(["vdd_ck", "vdd_rx", "vdd_tx"]),
             *decks.driver_inputs(codes, False), *stimulus.static_level("din", False, "vdd_tx"),
             *stimulus.static_level("din_upper", False, "vdd_tx"), *stimulus.static_level("pam3_en", False, "vdd_tx")]
    for level, (data, upper) in enumerate(PAD_STATES):
        lines += [f"* DRAM driving symbol {level}",
                  f"xdriver{level} din din_upper pam3_en tx_en odt_en sr0 sr1 {bus('pu', 6)} {bus('pd', 6)} pad{level} vdd_tx 0 vddq vssq "
                  "vddq pod_driver",
                  f"xchannel{level} pad{level} dram{level} a_near{level} a_far{level} b_near{level} b_far{level} channel",
                  f"xdram{level} dram{level} data{level} upper{level} oe{level} vddq_dram 0 dram_end",
                  f"vdata{level} data{level} 0 {{vddq*{data}}}", f"vupper{level} upper{level} 0 {{vddq*{upper}}}",
                  f"voe{level} oe{level} 0 {{vddq}}"]
        for end in ("a_near", "a_far", "b_near", "b_far"):
            lines += [f"xterm_{end}{level} {end}{level} data{level} data{level} off{level} vddq_aggressors 0 dram_end"]
        lines.append(f"voff{level} off{level} 0 0")
    names = [f"v(pad{level})" for level in range(len(PAD_STATES))]
    lines += [".control", "set num_threads=1", "op", "print " + " ".join(names), ".endc"]
    text = ngspice.run(corner, "pad_levels", "\n".join(lines), ["pod_driver"])
    found = {name.lower(): float(value) for name, value in ngspice.VALUE_ANY.findall(text)}
    missing = [name for name in names if name not in found]
    if missing:
        raise ngspice.SimulationFailed(f"pad_levels: {', '.join(missing)} not printed")
    low_v, mid_v, high_v = (found[name] for name in names)
    if not 0 < low_v < mid_v < high_v:
        raise ngspice.SimulationFailed(f"pad_levels: low {low_v:.4g} V, mid {mid_v:.4g} V and high {high_v:.4g} V "
                                       "do not rise")
    return low_v, mid_v, high_v


# The linear sweep holds the line's ripple, and the decade sweep below it the slow tail of the skin branches.
CHANNEL_SPACING_HZ = 50e6
CHANNEL_TOP_HZ = 25e9
CHANNEL_LOW_HZ = 1e6
CHANNEL_LOW_POINTS = 10


def pad_load(codes):
    """The PHY's load on the pad in read mode as a subcircuit: termination, pad_esd, receiver front and pad end cap."""
    lines = [".subckt pad_load dq vdd_ck vdd_rx vdd_tx vddq vssq", *decks.pad_front(codes),
             f"cpad_phy dq 0 {codes.phy_end_cap_f:.4g}", ".ends pad_load"]
    return lines


def channel_network(corner, codes):
    """The channel's S-parameters with its end loads, from ac runs of one copy driven at each port in turn.

    Every port sits behind the 45 ohm reference. The pad port has the PHY's own load and termination on it,
    and each DRAM-end port the end cap.
    """
    points = round(CHANNEL_TOP_HZ / CHANNEL_SPACING_HZ) + 1

    # The victim's ports are biased so that the pad sits near 0.7 VDDQ against the termination, the level at
    # which pad_esd and the legs are linearised.
    bias = {"pad": 0.59, "dram": 0.59}
    nodes = {port: f"p_{port}" for port in channel.PORTS}
    lines = ["* channel ports", *[f"vsup_{name} {name} 0 {{vdd}}" for name in ("vdd_ck", "vdd_rx", "vdd_tx")],
             "vsup_vddq vddq_board 0 {vddq}", *pad_load(codes),
             "xpackage vddq_board 0 vddq vssq package", "xdecap vddq vssq decap",
             f"xpad {nodes['pad']} vdd_ck vdd_rx vdd_tx vddq vssq pad_load",
             f"xchannel {' '.join(nodes[port] for port in channel.PORTS)} channel"]
    lines += [f"xend_{port} {nodes[port]} endcap" for port in channel.PORTS[1:]]
    for port in channel.PORTS:
        lines += [f"vport_{port} src_{port} 0 dc {{{bias.get(port, 0.7)}*vddq}} ac 0",
                  f"rport_{port} src_{port} {nodes[port]} {response.REFERENCE:g}"]
    vectors = " ".join(f"v({nodes[port]})" for port in channel.PORTS)
    lines += [".options klu", ".control", "set num_threads=1", "set wr_vecnames", "set wr_singlescale"]

    # Drive one port at a time. Every ac run repeats the operating point, but parsing six copies of the pad
    # load took longer than those runs.
    for index, driven in enumerate(channel.PORTS):
        if index:
            lines.append(f"alter @vport_{channel.PORTS[index - 1]}[acmag] = 0")
        lines += [f"alter @vport_{driven}[acmag] = 1",
                  f"ac dec {CHANNEL_LOW_POINTS} {CHANNEL_LOW_HZ:.6g} {CHANNEL_SPACING_HZ:.6g}",
                  f"wrdata channel_low_{driven}.txt {vectors}",
                  f"ac lin {points} 0 {CHANNEL_TOP_HZ:.6g}", f"wrdata channel_ac_{driven}.txt {vectors}"]
    lines += ["rusage time", ".endc"]
    ngspice.run(corner, "channel_ac", "\n".join(lines), ["pod_driver"])

    # read each driven port's tables, the linear sweep's DC point first and the decade sweep below its spacing
    columns = ["frequency"] + [f"v({nodes[port]})" for port in channel.PORTS for _ in (0, 1)]
    tables = []
    for driven in channel.PORTS:
        try:
            low = response.read_table(corner.folder / f"channel_low_{driven}.txt", columns,
                                      min_rows=CHANNEL_LOW_POINTS)
            table = response.read_table(corner.folder / f"channel_ac_{driven}.txt", columns, min_rows=points)
        except response.SpiceError as failure:
            raise ngspice.SimulationFailed(f"channel_ac: {failure}") from None
        tables.append(np.concatenate((table[:1], low[low[:, 0] < CHANNEL_SPACING_HZ * 0.999], table[1:])))
    frequencies = tables[0][:, 0]
    if any(table.shape != tables[0].shape or np.any(table[:, 0] != frequencies) for table in tables):
        raise ngspice.SimulationFailed("channel_ac: the runs driven at each port swept different frequencies")
    voltages = np.array([(table[:, 1::2] + 1j * table[:, 2::2]).T for table in tables])
    return channel.from_port_voltages(frequencies, voltages, response.REFERENCE)


PREAMP_FIGURES = ("gain", "bw_ghz", "pad_to_latch_ps", "supply_ua")


def preamp_bench(corner):
    """The preamp bench's deck run at the corner, and its figures."""
    text = (ngspice.ROOT / "benches" / "preamp.sp").read_text().splitlines()
    body = [line for line in text[1:] if line.strip().lower() != ".end"]
    log = ngspice.run(corner, "preamp_bench", "\n".join(body))
    return ngspice.measures(log, PREAMP_FIGURES)


SLICER_STEP_V = 0.1
SLICER_RAMP_S = 100e-12
SLICER_HELD_S = 250e-12
SLICER_HELD_MIN_V = 0.1

# The clock starts 0.6 ns earlier than in the slicer bench, so the first master closing edge is used and the
# run stops just after its decision is held.
SLICER_EDGE_GUESS_S = 0.43e-9
SLICER_STOP_S = 0.8e-9


SLICER_BENCH = ngspice.ROOT / "benches" / "slicer.sp"
SLICER_FIXTURE = ("rpad pad_source pad 25", "* load resistor copy")


def slicer_copy():
    """One slicer under test behind its preamp, with its converter, its own clock buffer, the pin's other three
    slicers and the flops' clock inputs as its load, taken from the slicer bench's deck without its sources."""
    text = SLICER_BENCH.read_text()
    first, last = (text.find(marker) for marker in SLICER_FIXTURE)
    if first < 0 or last < first:
        raise ValueError(f"{SLICER_BENCH.name}: the fixture between '{SLICER_FIXTURE[0]}' and "
                         f"'{SLICER_FIXTURE[1]}' is missing")

    # Drop the bench's own clock sources, which the copies share from outside.
    body = [line for line in text[first:last].splitlines() if not line.lower().startswith(("vdck", "+"))]
    return [".subckt slicer_copy pad_source dck_source dckb_source vbn vbp outp outn rckb vdd vddq",
            ".param load_common=0.9", *body, ".ends slicer_copy"]


def pad_pwl(points):
    """A PWL of the pad about 0.7 VDDQ from (time, offset) points."""
    return " ".join(f"{time:.6g} {{0.7*vddq{offset:+.4g}}}" for time, offset in points)


def slicer_decisions(corner, name, pads):
    """The first master closing edge with each copy's pad PWL points, and each copy's slicer output once held."""
    lines = [f"* slicer timing, {len(pads)} copies", "vsupply vdd 0 {vdd}", "vrail vddq 0 {vddq}",
             "iref vdd iref 50u", "xbias iref vbn vbp vdd 0 bias", ".nodeset v(iref)=0.45 v(vbn)=0.45 v(vbp)=0.7",
             *slicer_copy(),
             "vdck_source dck_source 0 pulse(0 {vdd} 0.28n 40p 40p 360p 1n)",
             "vdckb_source dckb_source 0 pulse({vdd} 0 0.18n 40p 40p 560p 1n)"]
    for copy, points in enumerate(pads):
        lines += [f"vpad{copy} pad{copy} 0 pwl({pad_pwl(points)})",
                  f"xcopy{copy} pad{copy} dck_source dckb_source vbn vbp out{copy}p out{copy}n rckb{copy} vdd vddq "
                  "slicer_copy"]
    lines += [".control", "set num_threads=1", f"tran 1p {SLICER_STOP_S:.4g}", f"let half = {corner.vdd / 2}",
              "let edge = -1", "meas tran edge when v(rckb0)=half fall=1", "if edge < 0",
              "  echo \"Error: no rckb fall\"", "end",
              f"let held_at = edge + {SLICER_HELD_S}"]
    names = ["edge"]
    for copy in range(len(pads)):
        lines += [f"let out{copy} = v(out{copy}p) - v(out{copy}n)", f"let held{copy} = -1e3",
                  f"meas tran held{copy} find out{copy} at=$&held_at",
                  f"if held{copy} eq -1e3", f"  echo \"Error: no held output of copy {copy}\"", "end",
                  f"print held{copy}"]
        names.append(f"held{copy}")
    lines += ["print edge", "rusage time", ".endc"]
    log = ngspice.run(corner, name, "\n".join(lines))
    found = ngspice.measures(log, names)
    held = np.array([found[f"held{copy}"] for copy in range(len(pads))])

    # A copy whose input lands within a ps or so of the balance point is still resolving when the others are
    # held. Settings 10 ps apart leave room for one such copy, so two mean a slicer that does not decide.
    if np.count_nonzero(np.abs(held) < SLICER_HELD_MIN_V) > 1:
        raise ngspice.SimulationFailed(f"{name}: slicer outputs {np.round(held, 3).tolist()} were not held by "
                                       f"{SLICER_HELD_S * 1e12:.0f} ps")
    return found["edge"], held


def decisions_text(held):
    """Held decisions as 0, 1 or ? for a copy still resolving."""
    return "[" + ", ".join("?" if abs(value) < SLICER_HELD_MIN_V else str(int(value > 0)) for value in held) + "]"


def decision_boundary(settings, held):
    """The midpoint of the two settings between which the held decisions change from 0 to 1 along rising
    settings, or the setting of a lone copy still resolving between them, which sits at the balance point.
    Exactly one change is allowed, so a missed or noisy sweep raises."""
    undecided = np.flatnonzero(np.abs(held) < SLICER_HELD_MIN_V)
    signs = held > 0
    if undecided.size == 1:
        at = undecided[0]
        if 0 < at < held.size - 1 and not np.any(signs[:at]) and np.all(signs[at + 1:]):
            return float(settings[at])
    elif undecided.size == 0:
        changes = np.flatnonzero(signs[1:] != signs[:-1])
        if changes.size == 1 and not signs[0] and signs[-1]:
            return 0.5 * (settings[changes[0]] + settings[changes[0] + 1])
    raise ngspice.SimulationFailed(f"slicer timing: decisions {decisions_text(held)} do not change once from 0 to 1")


def slicer_timing(corner, lead_guess_s):
    """The pad crossing that the slicer just decides on a 200 mV step, and the narrowest 200 mV pulse centred
    there that it decides, each against the master closing edge."""
    # Steps cross 0.7 VDDQ from 30 ps before to 30 ps after the guess. Where every decision is the same, the
    # window moves by 60 ps, at most twice.
    for _ in range(3):
        leads = lead_guess_s + np.arange(30e-12, -31e-12, -10e-12)
        pads = []
        for lead in leads:
            crossing = SLICER_EDGE_GUESS_S - lead
            pads.append([(0.0, -SLICER_STEP_V), (crossing - SLICER_RAMP_S / 2, -SLICER_STEP_V),
                         (crossing + SLICER_RAMP_S / 2, SLICER_STEP_V)])
        edge, held = slicer_decisions(corner, "slicer_step", pads)
        print(f"lane: slicer step decisions {decisions_text(held)} for leads "
              f"{', '.join(f'{(edge - SLICER_EDGE_GUESS_S + lead) * 1e12:.0f}' for lead in leads)} ps", flush=True)
        if np.all(held > 0):
            lead_guess_s -= 60e-12
        elif np.all(held < 0):
            lead_guess_s += 60e-12
        else:
            break

    # A late step decides 0, so the sweep runs from the latest crossing to the earliest.
    crossing = SLICER_EDGE_GUESS_S - decision_boundary(leads[::-1], held[::-1])

    # Pulses of 20 ps edges are centred on that crossing, narrow to wide. Where every decision is the same,
    # the widths move by 80 ps, up to 520 ps, so a slow front end still gets its figure.
    first = 40e-12
    for _ in range(6):
        widths = first + np.arange(0, 81e-12, 20e-12)
        pads = []
        for width in widths:
            half = width / 2
            pads.append([(0.0, -SLICER_STEP_V), (crossing - half - 10e-12, -SLICER_STEP_V),
                         (crossing - half + 10e-12, SLICER_STEP_V), (crossing + half - 10e-12, SLICER_STEP_V),
                         (crossing + half + 10e-12, -SLICER_STEP_V)])
        pulse_edge, held = slicer_decisions(corner, "slicer_pulse", pads)
        print(f"lane: slicer pulse decisions {decisions_text(held)} for widths "
              f"{', '.join(f'{width * 1e12:.0f}' for width in widths)} ps", flush=True)
        if abs(pulse_edge - edge) > 1e-12:
            raise ngspice.SimulationFailed("slicer timing: the closing edge moved between the runs")
        if np.all(held > 0) and first > 20e-12:
            first = max(first - 80e-12, 20e-12)
        elif np.all(held < 0):
            first += 80e-12
        else:
            break
    narrowest = decision_boundary(widths, held)
    return {"edge_s": edge, "crossing_lead_s": edge - crossing, "narrowest_pulse_s": narrowest}
