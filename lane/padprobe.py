"""Read stream timing, the pad probe and the pad's pulse."""

import numpy as np

from model import link, measure

from . import decks, ngspice, prbs, stimulus

UI_S = stimulus.UI_S
PAD_END_F = 200e-15
THRESHOLD_NOMINAL = 0.7
DATA_START_S = 4.1e-9
SAMPLES_PER_UI = 50


def aggressor_patterns(count):
    return prbs.prbs7(count, 0x15), prbs.prbs7(count, 0x4A)


def edges(t, v, level, rising=True):
    """Instants where v crosses level in one direction, by linear interpolation."""
    above = v > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    index = index[above[index + 1] == rising]
    return t[index] + (level - v[index]) * (t[index + 1] - t[index]) / (v[index + 1] - v[index])


def probe_deck(corner, codes, bits, stop_s):
    vectors = ["v(dq)", *(f"v(pre{path}p)" for path in range(4)), *(f"v(pre{path}n)" for path in range(4))]
    lines = [*decks.supplies(["vdd_ck", "vdd_rx", "vdd_tx"]), *decks.pad_front(codes),
             *decks.channel(codes, bits, aggressor_patterns(len(bits)), DATA_START_S, read=True),
             *decks.transient(stop_s, vectors, "probe.txt")]
    ngspice.run(corner, "probe", "\n".join(lines), ["pod_driver"])
    names = ["dq", *(f"pre{path}p" for path in range(4)), *(f"pre{path}n" for path in range(4))]
    return measure.read_waveforms(corner.folder / "probe.txt", names)


def pad_model(wave, bits):
    """Pulse response of a pad waveform from the first step of bits out of a run of zeros, with the low level."""
    launch = DATA_START_S + bits.index(1) * UI_S
    ones = (bits[bits.index(1):] + [0]).index(0)
    low = float(np.interp(launch - 0.2e-9, wave["time"], wave["dq"]))
    step = wave["time"] < launch + ones * UI_S
    pulse = link.pulse_response(wave["time"][step], wave["dq"][step] - low, UI_S, samples_per_ui=SAMPLES_PER_UI, start_s=launch)
    return pulse, low
