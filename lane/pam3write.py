"""Hazpod PAM3 write estimate at the corner that signoff sets."""

import dataclasses

import numpy as np

from model import measure, pam3, pam3write

from . import blocks, decks, ngspice, padprobe, pam3lane, prbs, run, stimulus, zqcal

UI_S = stimulus.UI_S

# Each state is held this long, so that the channel's tail is within 1% of the swing before the next step.
DWELL_UI = 48
FIRST_STEP_S = 4e-9
STEP_S = 20e-12
FINE_STEP_S = 10e-12

# The DRAM end settles in the last UIs of each dwell, where its level is read.
SETTLED_UI = 2

# The pre-driver's inputs come from the serialiser's last mux, taken as 50 ps edges behind 1 kohm.
INPUT_EDGE_S = 50e-12
INPUT_OHM = 1000

# The last lane write burst at tt, as the lane's tt run of 2026-12-22 measured it at the DRAM end (mV).
LANE_TT_EYES_MV = {"lower": -99.3, "upper": -32.4}

# The burst follows the idle word, whose last symbols leave the serialiser as mids.
IDLE_SYMBOL = 1


def step_deck(codes, symbols, dwell_ui=DWELL_UI, step_s=STEP_S):
    """The pin's driver stepping through symbols, each held dwell_ui, through the channel to the DRAM end.

    The receiver's idle front is on the pad as in the lane's write run, and the aggressors sit high.
    """
    lower, upper = stimulus.thermometer(symbols)
    expanded = [[bit for bit in bits for _ in range(dwell_ui)] for bits in (lower, upper)]
    lines = [*decks.supplies(["vdd_ck", "vdd_rx", "vdd_tx"]), *stimulus.reference_current(),
             "xbias iref vbn vbp vdd_ck 0 bias", "* pin in write mode", *decks.predriver_meter(),
             f"xdriver din din_upper pam3_en tx_en odt_en sr0 sr1 {decks.bus('pu', 6)} {decks.bus('pd', 6)} dq vdd_tx 0 "
             "vddq vssq vddq_pre pod_driver",
             *decks.driver_inputs(codes, True), *stimulus.static_level("pam3_en", True, "vdd_tx"),
             *decks.receiver_front(codes)]
    for name, bits in zip(("din", "din_upper"), expanded):
        lines += stimulus.bit_stream(f"{name}_stream", name, bits, FIRST_STEP_S - dwell_ui * UI_S, codes.vddq,
                                     edge_s=INPUT_EDGE_S, resistance=INPUT_OHM)
    lines += decks.channel(codes, [], [[1], [1]], 0.0, read=False)
    stop_s = FIRST_STEP_S + (len(symbols) - 1) * dwell_ui * UI_S
    lines += decks.transient(stop_s, ["v(dram_pad)"], "pam3_steps.txt", step_s=step_s)
    return lines


def transition_responses(corner, codes, name="pam3_steps", dwell_ui=DWELL_UI):
    """The DRAM end's response to every PAM3 transition, from one transistor run, and its CPU seconds."""
    symbols = list(pam3write.TRANSITION_SEQUENCE)
    try:
        text = "\n".join(step_deck(codes, symbols, dwell_ui))
        _, seconds = ngspice.run_timed(corner, name, text.replace("pam3_steps.txt", f"{name}.txt"), ["pod_driver"])
    except ngspice.SimulationFailed as failure:
        # At 20 ps ngspice can stall on an edge where both groups switch together, so the run is made again at
        # 10 ps; a second failure stops the bench.
        print(f"lane: {failure}; running {name} again with steps of {FINE_STEP_S * 1e12:.0f} ps", flush=True)
        text = "\n".join(step_deck(codes, symbols, dwell_ui, FINE_STEP_S))
        _, seconds = ngspice.run_timed(corner, name, text.replace("pam3_steps.txt", f"{name}.txt"), ["pod_driver"])
    wave = measure.read_waveforms(corner.folder / f"{name}.txt", ["dram_pad"])
    launches = FIRST_STEP_S + dwell_ui * UI_S * np.arange(len(symbols) - 1)
    responses = pam3write.Responses.from_steps(wave["time"], wave["dram_pad"], symbols, launches, UI_S,
                                               settled_s=SETTLED_UI * UI_S)
    print(f"lane: {name} took {seconds:.0f} CPU s; levels at the DRAM end "
          + ", ".join(f"{level / corner.vddq:.3f}" for level in responses.levels_v) + " VDDQ", flush=True)
    return responses, seconds


def burst_eyes(responses, symbols, vddq):
    """Both eyes at the DRAM's fixed thresholds for a burst after the idle mids, as the lane folds its own."""
    t, v = responses.waveform([IDLE_SYMBOL] * 8 + list(symbols))
    t = t - 8 * UI_S
    start = pam3lane.fold_start_s(t, v, symbols, responses.latency_s() - UI_S, UI_S)
    return pam3lane.level_eyes(t, [v], [v], symbols, UI_S, start, pam3lane.DRAM_LOWER * vddq,
                               pam3lane.DRAM_UPPER * vddq, settle=8)


def codes_at(corner):
    """The ZQ codes that the search finds on the corner's own tables, and the pad's end capacitance."""
    found = zqcal.zq_tables(corner).expected_codes()
    if found.outcome != "done":
        raise ngspice.SimulationFailed(f"the ZQ search on the tables ends {found.outcome}")
    codes = decks.Codes(corner.vddq, found.pu, found.pd, found.sr)
    esd_f = blocks.esd_capacitance(corner, padprobe.THRESHOLD_NOMINAL * corner.vddq)
    codes.phy_end_cap_f = max(padprobe.PAD_END_F - esd_f, 0.0)
    print(f"lane: ZQ codes pu {codes.pull_up_code}, pd {codes.pull_down_code}, sr {codes.slew_code}", flush=True)
    return codes


# Post-tap shares of the symbol's swing that whole legs give: one segment of six, and two
POST_TAP_WEIGHTS = (1 / 6, 1 / 3)


def searched(responses, corner, prefix):
    """The estimate's figures for one set of responses: the lane's burst, the plain levels, post taps of whole
    legs and the best tables of levels."""
    figures = {}
    burst = pam3lane.burst_symbols(8 + pam3lane.BURST_SYMBOLS + 8)[:8 + pam3lane.BURST_SYMBOLS]
    eyes = burst_eyes(responses, burst, corner.vddq)
    figures.update(pam3lane.eye_figures(f"{prefix}_burst_eye", eyes))
    print(f"lane: {prefix}: lane's burst at the DRAM's thresholds, lower eye {eyes['lower']['height_v'] * 1e3:.1f} mV, "
          f"upper eye {eyes['upper']['height_v'] * 1e3:.1f} mV", flush=True)

    # plain levels and post taps of whole legs on the linear step
    period = pam3.pattern_symbols(prbs.prbs7(127))
    levels = responses.levels_v
    figures[f"{prefix}_plain_margin_mv"] = pam3write.table_margin(responses, period, corner.vddq, levels) * 1e3
    for weight in POST_TAP_WEIGHTS:
        margin = pam3write.table_margin(responses, period, corner.vddq, pam3write.post_tap_table(levels, weight))
        figures[f"{prefix}_post_tap_{round(6 * weight)}of6_margin_mv"] = margin * 1e3
        print(f"lane: {prefix}: post tap of {weight:.3f} of the swing, margin {margin * 1e3:.1f} mV", flush=True)

    # the best that any table of levels reaches, on the symbol alone and with the one before it
    for memory in (1, 2):
        margin, table, phase = pam3write.best_table(responses, period, corner.vddq, memory)
        cursor = pam3write.pulses(responses.unit_step(), responses.samples_per_ui, phase).max()
        figures[f"{prefix}_best_table{memory}_margin_mv"] = margin * 1e3
        if memory == 2:
            figures[f"{prefix}_cursor"] = cursor
        print(f"lane: {prefix}: best table on {memory} symbol(s), margin {margin * 1e3:.1f} mV at a cursor of "
              f"{cursor:.3f}, levels " + " ".join(f"{level / corner.vddq:.3f}" for level in table.reshape(-1)) + " VDDQ",
              flush=True)
    return figures


def main(argv):
    corner = ngspice.Corner.from_environment()
    codes = codes_at(corner)

    # responses at the calibrated slew code, checked against the lane's tt burst
    responses, cpu_s = transition_responses(corner, codes)
    figures = searched(responses, corner, "estimate")
    if corner.name == "tt":
        for name, lane_mv in LANE_TT_EYES_MV.items():
            estimate_mv = figures[f"estimate_burst_eye_{name}_height_mv"]
            figures[f"estimate_{name}_error_pct"] = 100 * abs(estimate_mv - lane_mv) / abs(lane_mv)
            print(f"lane: estimate of the lane's tt burst, {name} eye {estimate_mv:.1f} mV against {lane_mv:.1f} mV",
                  flush=True)

    # every other slew code
    for slew in range(4):
        if slew != codes.slew_code:
            trial = dataclasses.replace(codes, slew_code=slew)
            found, seconds = transition_responses(corner, trial, f"pam3_steps_sr{slew}")
            cpu_s += seconds
            figures.update(searched(found, corner, f"sr{slew}"))

    figures["steps_cpu_s"] = cpu_s
    figures["cpu_s"] = run.cpu_seconds()
    ngspice.report(figures)
    return 0


if __name__ == "__main__":
    ngspice.exit_with(main, "pam3write")
