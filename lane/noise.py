"""Receiver noise and read clock jitter"""

import math

from . import decks, ngspice, stimulus
from .decks import bus

BAND_HZ = (1e6, 20e9)

# The pad sees the 60 ohm termination beside the DRAM's 40 ohm pull-down.
PAD_SOURCE_OHM = 25

# The first delayed edges leave the line about 2 ns after the clock starts. Every node then swings both ways
# within a clock period, and the last of those edges ended by 4.05 ns at tt, ss and ff.
SLOPE_FROM_S = 3e-9
SLOPE_STOP_S = 4.5e-9

# Switching nodes from ck_p rising to rckb falling in chain order: the leaf deck that holds the stage, the
# node that drives it and the node itself in that deck, and the node's name in the whole clock path
CLOCK_STAGES = (
    ("receiver", "ck_p", "xrx.xn", "xclock.xdividers.xrx.xn"),
    ("receiver", "xrx.xn", "ck1", "ck1"),
    ("line", "ck1", "xdelay.sa1", "xclock.xdelay.sa1"),
    *(stage for number in range(1, 7) for stage in (
        ("line", f"xdelay.sa{number}", f"xdelay.a{number}", f"xclock.xdelay.a{number}"),
        ("line", f"xdelay.a{number}", f"xdelay.sa{number + 1}", f"xclock.xdelay.sa{number + 1}"))),
    ("line", "xdelay.sa7", "dck", "xclock.dck"),
    ("buffer", "dck", "xbuf.q", "xclock.xbuf.q"),
    ("buffer", "xbuf.q", "xbuf.midb", "xclock.xbuf.midb"),
    ("buffer", "xbuf.midb", "rckb", "rckb"),
)

COMPLEMENTS = {"ck_p": "ck_n", "ck1": "ck1b", "dck": "dckb"}


def front_noise(corner, threshold_v):
    """Integrated noise of the preamp at its output, and of the preamp with the slicer's master referred to
    the preamp output by the master's gain, with the pad at the threshold (V rms)."""
    lines = ["* preamp and slicer master noise", "vsup_vdd vdd 0 {vdd}", *stimulus.reference_current(),
             "vsup_vdd_ck vdd_ck 0 {vdd}", "xbias iref vbn vbp vdd_ck 0 bias",
             f"vpad pad_source 0 dc {threshold_v:.5g} ac 1", f"rpad pad_source pad {PAD_SOURCE_OHM}",
             f"vthreshold threshold 0 {threshold_v:.5g}",
             "xpre pad threshold vbn vbp pre_p pre_n vdd 0 preamp",
             "vck ck 0 0", "vckb ckb 0 {vdd}",
             "xslc pre_p pre_n ck ckb slc_p slc_n vdd 0 slicer",
             ".control", "set num_threads=1",
             f"noise v(pre_p,pre_n) vpad dec 20 {BAND_HZ[0]:.3g} {BAND_HZ[1]:.3g}",
             "setplot noise2", "let preamp_noise_v = onoise_total", "print preamp_noise_v",
             f"noise v(xslc.mp,xslc.mn) vpad dec 20 {BAND_HZ[0]:.3g} {BAND_HZ[1]:.3g}",
             "setplot noise4", "let master_noise_v = onoise_total", "print master_noise_v",
             f"ac lin 1 {BAND_HZ[0]:.3g} {BAND_HZ[0]:.3g}",
             "let master_gain = vm(xslc.mp,xslc.mn)/vm(pre_p,pre_n)", "print master_gain", ".endc"]
    text = ngspice.run(corner, "front_noise", "\n".join(lines))
    found = ngspice.measures(text, ["preamp_noise_v", "master_noise_v", "master_gain"])
    if not found["master_gain"] > 0:
        raise ngspice.SimulationFailed(f"front_noise: master gain {found['master_gain']:.4g}")
    return found["preamp_noise_v"], found["master_noise_v"] / found["master_gain"]


def clock_front(dly_code):
    """The clock path at a static delay code with the four slicers as its latch load."""
    return ["vsup_vdd_ck vdd_ck 0 {vdd}", "vsup_vdd_rx vdd_rx 0 {vdd}", *stimulus.reference_current(),
            "rdiv_rst div_rst 0 1k", *decks.reset_retimer("vdd_ck"), "xbias iref vbn vbp vdd_ck 0 bias",
            f"xclock ck_p ck_n retimed_rst {bus('dly', 6)} vbn vbp ck1 ck1b ck2 ck4 rck rckb rck_rst vdd_ck 0 clock_path",
            *stimulus.static_code("dly", dly_code, 6, "vdd_ck"), *latch_load("rck", "rckb")]


def latch_load(clock, clockb):
    """The four slicers on the read clock, their inputs apart so that no latch sits at its balance point."""
    return ["* latch clock load", "vdata_high data_high 0 {0.8*vdd}", "vdata_low data_low 0 {0.8*vdd-0.1}",
            *(f"xslicer{index} data_high data_low {clock if index < 2 else clockb} {clockb if index < 2 else clock} "
              f"slice{index}p slice{index}n vdd_rx 0 slicer" for index in range(4))]


def leaf_deck(group, dly_code):
    """A leaf of the clock path with its next stage as the load, its inputs at rest."""
    lines = ["vsup_vdd_ck vdd_ck 0 {vdd}", "vsup_vdd_rx vdd_rx 0 {vdd}", *stimulus.reference_current(),
             "xbias iref vbn vbp vdd_ck 0 bias", *stimulus.static_code("dly", dly_code, 6, "vdd_ck")]
    line = f"xdelay ck1 ck1b {bus('dly', 6)} vbn vbp dck dckb vdd_ck 0 delay_line"
    if group == "receiver":
        return lines + ["vck_p ck_p_src 0 dc 0.6", "vck_n ck_n_src 0 dc 0.6", "rck_p ck_p_src ck_p 50",
                        "rck_n ck_n_src ck_n 50", "xrx ck_p ck_n ck1 ck1b vdd_ck 0 clk_rx", line]
    if group == "line":
        return lines + ["vck1 ck1 0 0", "vck1b ck1b 0 {vdd}", line, "xbuf dck dckb rck rckb vdd_ck 0 clk_buf"]
    return lines + ["vdck dck 0 {vdd}", "vdckb dckb 0 0", "xbuf dck dckb rck rckb vdd_ck 0 clk_buf",
                    *latch_load("rck", "rckb")]


def stage_noise(corner, dly_code, index):
    """Noise at one switching node (V rms) with its driving node held where the node crosses vdd/2 in a DC
    sweep.

    The driving node is held by an ideal source, so only the devices from there on add noise. A regenerative
    stage (the receiver's pairs, the buffer's latch) has no stable point at vdd/2, and its operating point
    settles on a branch near a rail, where its noise is lower.
    """
    group, held, node, _ = CLOCK_STAGES[index]
    lines = [f"* clock stage {index}", *leaf_deck(group, dly_code)]

    # Replace a rest source on the held node.
    rest = {"ck1": "vck1", "ck1b": "vck1b", "dck": "vdck", "dckb": "vdckb"}
    for name in (held, COMPLEMENTS.get(held)):
        if name in rest:
            lines = [line for line in lines if not line.startswith(rest[name] + " ")]
    lines.append(f"vforce {held} 0 dc {corner.vdd / 2:.4g} ac 1")

    # Hold the complementary input against the held one, because a latch after a pair driven from one side
    # jumps past vdd/2.
    if held in COMPLEMENTS:
        lines.append(f"ecomplement {COMPLEMENTS[held]} 0 vdd_ck {held} 1")
    lines += [".control", "set num_threads=1",
              f"dc vforce 0 {corner.vdd:.4g} {corner.vdd / 24:.4g}",
              f"meas dc level when v({node})={corner.vdd / 2:.4g}",
              "alter vforce dc = $&level",
              f"noise v({node}) vforce dec 5 {BAND_HZ[0]:.3g} {BAND_HZ[1]:.3g}",
              "setplot noise2", "let stage_noise_v = onoise_total", "print stage_noise_v", ".endc"]
    text = ngspice.run(corner, f"clock_stage{index}", "\n".join(lines))
    return ngspice.measures(text, ["level", "stage_noise_v"])["stage_noise_v"]


def stage_slopes(corner, dly_code):
    """The slower of each switching node's rising and falling slopes between 40% and 60% of vdd (V/s), clocked
    at the delay code."""
    low, high = 0.4 * corner.vdd, 0.6 * corner.vdd
    lines = ["* clock path slopes", *clock_front(dly_code), *stimulus.clock(), f".tran 5p {SLOPE_STOP_S:.3g}",
             ".control", "set num_threads=1", "run"]
    names = []
    for index, (*_, node) in enumerate(CLOCK_STAGES):
        for edge, first, second in (("rise", low, high), ("fall", high, low)):
            name = f"edge{index}_{edge}"
            names.append(name)
            lines += [f"meas tran start{index}_{edge} when v({node})={first:.4g} {edge}=1 td={SLOPE_FROM_S:.3g}",
                      f"meas tran end{index}_{edge} when v({node})={second:.4g} {edge}=1 td=$&start{index}_{edge}",
                      f"let {name} = end{index}_{edge} - start{index}_{edge}", f"print {name}"]
    lines.append(".endc")
    text = ngspice.run(corner, "clock_slopes", "\n".join(lines), ["reset_retimer", "clock_dividers", "clock_path"])
    found = ngspice.measures(text, names)
    slopes = []
    for index in range(len(CLOCK_STAGES)):
        rise, fall = found[f"edge{index}_rise"], found[f"edge{index}_fall"]
        if not (0 < rise < 1e-9 and 0 < fall < 1e-9):
            raise ngspice.SimulationFailed(f"clock_slopes: stage {index} takes {rise:.3g} and {fall:.3g} s "
                                           f"from 40 to 60% of vdd")
        slopes.append((high - low) / max(rise, fall))
    return slopes


def combine_jitter(noises_v, slopes_v_per_s):
    """Each stage's noise over its slope, summed in power: (total, stage list) in seconds rms."""
    if len(noises_v) != len(slopes_v_per_s) or not noises_v:
        raise ValueError("combine_jitter: one noise and one slope a stage are needed")
    stages = []
    for noise, slope in zip(noises_v, slopes_v_per_s):
        if not (math.isfinite(noise) and noise >= 0 and math.isfinite(slope) and slope > 0):
            raise ValueError(f"combine_jitter: noise {noise!r} V or slope {slope!r} V/s is not usable")
        stages.append(noise / slope)
    return math.sqrt(sum(value ** 2 for value in stages)), stages


def clock_jitter(corner, dly_code):
    """Jitter of the master's closing edge (s rms), with each stage's share."""
    noises = [stage_noise(corner, dly_code, index) for index in range(len(CLOCK_STAGES))]
    return combine_jitter(noises, stage_slopes(corner, dly_code))


# The read clock's edges are read once the path has run for several periods, and the supply steps by 1%.
EDGES_FROM_S = 4e-9
EDGES_STOP_S = 5.5e-9
SUPPLY_STEP = 0.01

# Supply noise on vdd_ck assumed for the jitter budget, uncorrelated with the data.
SUPPLY_NOISE_V_RMS = 5e-3


def closing_edges(corner, dly_code, supply_v):
    """The first rckb falling edge after EDGES_FROM_S and the rck falling edge after it (s), with vdd_ck at
    supply_v: the master closing edges of an even and the next odd decision."""
    front = [line for line in clock_front(dly_code) if not line.startswith("vsup_vdd_ck ")]
    half = corner.vdd / 2
    lines = ["* read clock closing edges", f"vsup_vdd_ck vdd_ck 0 {supply_v:.5g}", *front, *stimulus.clock(),
             f".tran 5p {EDGES_STOP_S:.3g}", ".control", "set num_threads=1", "run",
             f"meas tran even_close when v(rckb)={half:.4g} fall=1 td={EDGES_FROM_S:.3g}",
             f"meas tran odd_close when v(rck)={half:.4g} fall=1 td=$&even_close",
             "print even_close odd_close", ".endc"]
    name = f"closing_edges_{round(supply_v * 1e4)}"
    text = ngspice.run(corner, name, "\n".join(lines), ["reset_retimer", "clock_dividers", "clock_path"])
    found = ngspice.measures(text, ["even_close", "odd_close"])
    return found["even_close"], found["odd_close"]


def clock_timing(corner, dly_code, ui_s):
    """(duty_s, supply_jitter_s, sensitivity_s_per_v): how much later than one UI an odd decision follows an
    even one, and the jitter that SUPPLY_NOISE_V_RMS on vdd_ck gives through the path's delay change with
    the supply, at the trained code."""
    even, odd = closing_edges(corner, dly_code, corner.vdd)
    step_v = SUPPLY_STEP * corner.vdd
    low, _ = closing_edges(corner, dly_code, corner.vdd - step_v)
    high, _ = closing_edges(corner, dly_code, corner.vdd + step_v)
    duty_s = odd - even - ui_s
    if not abs(duty_s) < ui_s / 2:
        raise ngspice.SimulationFailed(f"clock_timing: an odd decision follows an even one by {odd - even:.4g} s")
    sensitivity = (high - low) / (2 * step_v)
    return duty_s, abs(sensitivity) * SUPPLY_NOISE_V_RMS, sensitivity
