"""Link model bench: long read run and timing margin"""

import json
import math
import time

import numpy as np

from model import longrun, pam3, readpath, stateye
from tb import train

from . import characterise, ngspice, noise, prbs, run

# Long runs take whole blocks of PRBS31 symbols, each read as one period with the aggressors on their own
# random data of the same length.
BLOCK_SYMBOLS = 65_536
NRZ_BLOCKS = 2
PAM3_BLOCKS = 2
READ_BITS = NRZ_BLOCKS * (BLOCK_SYMBOLS - longrun.SETTLE_DECISIONS)
SEED = 20261221


def read_count(period):
    """Decisions to make so that at least READ_BITS are compared, in whole periods."""
    return period * math.ceil((READ_BITS + longrun.SETTLE_DECISIONS) / period)


def unfinished_steps(status):
    """Training steps that did not end done, in training order; a status without every step raises."""
    missing = [step for step in train.STEPS if step not in status]
    if missing:
        raise ValueError(f"training status: missing {', '.join(missing)}")
    return [step for step in train.STEPS if status[step] != "done"]


def counted_errors(result, unfinished):
    """The long run's errors. A pin whose training did not end done cannot read, so its long run still runs
    at the codes the logic left, and every bit is counted as an error."""
    return result.bits if unfinished else result.errors


def receiver_noise(corner, levels_v):
    """The larger of the preamp's output noise and the slicer master's noise referred to the preamp output,
    at the worst of the trained threshold levels (V rms)."""
    worst = None
    for level in sorted(set(round(float(value), 4) for value in levels_v)):
        preamp_v, master_v = noise.front_noise(corner, level)
        print(f"model: noise at {level:.3f} V, preamp output {preamp_v * 1e3:.3f} mV rms, with the slicer "
              f"master {master_v * 1e3:.3f} mV rms", flush=True)
        if worst is None or max(preamp_v, master_v) > max(worst):
            worst = (preamp_v, master_v)
    return worst


def save_bathtub(path, bathtub, noise_v, jitter_s, corner):
    data = {"corner": corner, "offsets_ui": bathtub.offsets_ui.tolist(),
            "ber": [max(float(value), 1e-300) for value in bathtub.ber], "margin_ui": bathtub.margin_ui,
            "left_ui": bathtub.left_ui, "right_ui": bathtub.right_ui, "noise_mv_rms": noise_v * 1e3,
            "jitter_ps_rms": jitter_s * 1e12, "target_ber": longrun.TARGET_BER}
    path.write_text(json.dumps(data) + "\n")


def offset_residue(read, vth_codes):
    """Half a DAC step at the widest of the trained thresholds: what the trained threshold leaves of the
    slicer's and preamp's offset (V)."""
    steps = [(read.dac_v[min(code + 1, readpath.DAC_CODES - 1)] - read.dac_v[max(code - 1, 0)]) / 2
             for code in vth_codes]
    return max(steps) / 2


def pam3_codes(path, symbols):
    """The PAM3 delay and threshold codes: thresholds from the tracked midpoints at a delay code, then the
    middle of the passing window at them, twice over from mid-range."""
    dly_code = readpath.DELAY_CODES // 2
    thresholds = None
    for _ in range(2):
        thresholds = path.midpoints(symbols, dly_code).threshold
        first, length, chosen = readpath.widest_window(path.passing_codes(symbols, thresholds))
        if chosen is None:
            break
        dly_code = chosen
    return dly_code, tuple(thresholds)


def random_blocks(count, seed, pam3_mode):
    """(victim, aggressors) of each block: PRBS31 for the victim, independent random bits for the two
    aggressors, 3b2s-coded in PAM3."""
    generator = np.random.default_rng(seed)
    bits_per_block = BLOCK_SYMBOLS // 2 * 3 if pam3_mode else BLOCK_SYMBOLS
    victim = longrun.prbs31(count * bits_per_block)
    blocks = []
    for index in range(count):
        bits = victim[index * bits_per_block:(index + 1) * bits_per_block]
        aggressors = [generator.integers(0, 2, bits_per_block).tolist() for _ in range(2)]
        if pam3_mode:
            bits, aggressors = pam3.encode(bits), [pam3.encode(pattern) for pattern in aggressors]
        blocks.append((bits, aggressors))
    return blocks


def main(argv):
    corner = ngspice.Corner.from_environment()

    # build the model and train the logic on it
    model = characterise.link_model(corner, check=False)
    training = train.run(corner.folder / "logic", model=model.model_path)
    pin = training.pins[0]
    print(f"model: logic trained in {training.time_words} word clocks, delay code {pin.dly_code}, thresholds "
          f"{pin.vth_codes}", flush=True)

    unfinished = unfinished_steps(training.status)
    if unfinished:
        print("model: training ended " + ", ".join(f"{step} {training.status[step]}" for step in unfinished)
              + ", so every bit of the long run is counted as an error", flush=True)

    # measure noise and jitter
    print("model: noise is the preamp's .noise output over 1 MHz to 20 GHz with the slicer as its load, or the "
          "slicer master's output noise over its gain, whichever is larger, with the pad at the threshold", flush=True)
    preamp_v, master_v = receiver_noise(corner, model.read.dac_v[list(pin.vth_codes)])
    noise_v = max(preamp_v, master_v)
    print("model: jitter is each switching node's .noise output at vdd/2, with the node that drives it held by "
          "an ideal source, over the node's slower edge from 40 to 60% of vdd, from ck_p to rckb at the trained "
          "code, summed in power; the bench clock is taken as clean, and the receiver's pairs and the buffer's "
          "latch, which have no stable point at vdd/2, are read where their operating point settles", flush=True)
    random_s, stages = noise.clock_jitter(corner, pin.dly_code)
    print("model: jitter by stage (fs): " + ", ".join(f"{value * 1e15:.0f}" for value in stages), flush=True)
    duty_s, supply_s, sensitivity = noise.clock_timing(corner, pin.dly_code, model.read.ui_s)
    jitter_s = math.hypot(random_s, supply_s)
    residue_v = offset_residue(model.read, pin.vth_codes)
    print(f"model: an odd decision follows an even one by {(model.read.ui_s + duty_s) * 1e12:.1f} ps; the read "
          f"clock moves {sensitivity * 1e9:.3f} ps/mV with vdd_ck, so {noise.SUPPLY_NOISE_V_RMS * 1e3:.0f} mV rms "
          f"of supply noise gives {supply_s * 1e12:.2f} ps rms; jitter {jitter_s * 1e12:.2f} ps rms in all; "
          f"offset residue {residue_v * 1e3:.2f} mV, half a DAC step, with the worse sign", flush=True)

    # run the long read on random data
    started = time.process_time()
    errors = bits = 0
    for index, (victim, aggressors) in enumerate(random_blocks(NRZ_BLOCKS, SEED, False)):
        result = longrun.random_nrz_run(model.read, pin.dly_code, pin.vth_codes, victim, aggressors, noise_v,
                                        jitter_s, duty_s, SEED + index)
        errors += result.errors
        bits += result.bits
    long_cpu_s = time.process_time() - started
    print(f"model: {errors} errors in {bits} bits of PRBS31 at the logic's codes, aggressors on their own random "
          f"data, noise {noise_v * 1e3:.3f} mV rms, jitter {jitter_s * 1e12:.2f} ps rms, seed {SEED}", flush=True)
    if unfinished:
        errors = bits

    # estimate the statistical eye
    started = time.process_time()
    eye = stateye.nrz_eye(model.read, pin.dly_code, pin.vth_codes, noise_v, jitter_s, duty_s, residue_v)
    save_bathtub(corner.folder / "bathtub.json", eye, noise_v, jitter_s, corner.name)
    print(f"model: statistical eye on random data, opening at 1e-12 of {eye.margin_ui:.3f} UI, {eye.left_ui:.3f} "
          f"UI early and {eye.right_ui:.3f} UI late of the trained instant, {eye.height_v * 1e3:.1f} mV at the pad "
          f"({time.process_time() - started:.0f} CPU s)", flush=True)

    # PAM3 on the same blocks
    started = time.process_time()
    symbols = pam3.pattern_symbols(prbs.prbs7(127))
    pam3_delay, pam3_thresholds = pam3_codes(model.pam3, symbols)
    print(f"model: PAM3 codes from the model's midpoints and passing window, delay {pam3_delay}, thresholds "
          f"{pam3_thresholds}", flush=True)
    pam3_errors = pam3_symbols = 0
    for index, (victim, aggressors) in enumerate(random_blocks(PAM3_BLOCKS, SEED + 100, True)):
        result = longrun.random_pam3_run(model.pam3, pam3_delay, pam3_thresholds, victim, aggressors, noise_v,
                                         jitter_s, duty_s, SEED + 100 + index)
        pam3_errors += result.errors
        pam3_symbols += result.bits
    print(f"model: PAM3 {pam3_errors} symbol errors in {pam3_symbols} symbols of 3b2s-coded PRBS31", flush=True)
    upper, lower = stateye.pam3_eyes(model.pam3, pam3_delay, pam3_thresholds, noise_v, jitter_s, duty_s, residue_v)
    for name, found in (("upper", upper), ("lower", lower)):
        state = "closed" if found.margin_ui == 0 else "open"
        print(f"model: PAM3 {name} eye {state} at 1e-12: {found.margin_ui:.3f} UI, {found.height_v * 1e3:.1f} mV at "
              f"the pad, {found.output_height_v * 1e3:.1f} mV at the preamp output; lowest error ratio "
              f"{float(np.min(found.ber)):.2g}", flush=True)
    pam3_cpu_s = time.process_time() - started

    figures = {"read_errors": errors, "read_bits": bits, "training_steps_unfinished": len(unfinished),
               "timing_margin_ui": eye.margin_ui, "timing_margin_early_ui": eye.left_ui,
               "timing_margin_late_ui": eye.right_ui, "eye_height_mv": eye.height_v * 1e3,
               "noise_mv_rms": noise_v * 1e3, "preamp_noise_mv_rms": preamp_v * 1e3,
               "master_noise_mv_rms": master_v * 1e3, "jitter_ps_rms": jitter_s * 1e12,
               "random_jitter_ps_rms": random_s * 1e12, "supply_jitter_ps_rms": supply_s * 1e12,
               "duty_error_ps": duty_s * 1e12, "offset_residue_mv": residue_v * 1e3,
               "delay_code": pin.dly_code,
               **{f"threshold_code_{index}": code for index, code in enumerate(pin.vth_codes)},
               "pam3_read_errors": pam3_errors, "pam3_read_symbols": pam3_symbols,
               "pam3_upper_eye_mv": upper.output_height_v * 1e3, "pam3_lower_eye_mv": lower.output_height_v * 1e3,
               "pam3_upper_margin_ui": upper.margin_ui, "pam3_lower_margin_ui": lower.margin_ui,
               "pam3_upper_lowest_ber": float(np.min(upper.ber)), "pam3_lower_lowest_ber": float(np.min(lower.ber)),
               "pam3_delay_code": pam3_delay,
               **{f"pam3_threshold_code_{index}": code for index, code in enumerate(pam3_thresholds)},
               "cpu_s_per_mbit": long_cpu_s / bits * 1e6, "pam3_cpu_s": pam3_cpu_s, "cpu_s": run.cpu_seconds()}
    ngspice.report(figures)
    return 0


if __name__ == "__main__":
    ngspice.exit_with(main, "model")
