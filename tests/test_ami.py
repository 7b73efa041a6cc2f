"""Receiver AMI library tests"""

import ctypes
import json
import math
import re
import shutil
from pathlib import Path

import numpy as np
import pytest
from pyibisami.ami.model import AMIModelInitializer, ami_params_string

from lane import ami, ngspice, run
from model import files, link
from model.readpath import ReadPath

STEP = 10e-12
UI = 500e-12
SAMPLES = round(UI / STEP)
MODEL_TT = Path(__file__).resolve().parent / "cases" / "model_tt.json"
CODES_TT = (77, 57, 77, 57)
DELAY_CODE_TT = 24


@pytest.fixture(scope="module")
def tt():
    _, read, _ = files.load_model(MODEL_TT)
    return read


def padded_impulse(read, delay_s=0.0):
    """The model's pad impulse response, delayed and padded to the length the library's calls use."""
    impulse = np.zeros(ami.BITS_PER_CALL * read.samples_per_ui)
    response = ami.pad_impulse(read)
    start = round(delay_s / read.step_s)
    impulse[start:start + response.size] = response[:impulse.size - start]
    return impulse


@pytest.fixture(scope="module")
def library(tt):
    return ami.Library(ami.AMI_FILE, STEP, UI, impulse=padded_impulse(tt))


def tree(**changes):
    """A parameter tree of a linear preamp of gain 2 with every threshold at 0 V and the clock as given, and the
    changes given."""
    values = {"root_name": "hazpod_rx", "Output": "Preamp0", "Training": "Fixed", "DC_Offset": 0.0,
              "Transfer_Reference": [0.0],
              "Transfer": [-1.0, -2.0, 1.0, 2.0], "Preamp_Time_Constant": 50e-12, "Preamp_Delay": 0.0,
              **{name: 0.0 for name in ami.THRESHOLD_NAMES},
              "Slicer_Offset": 0.0, "Slicer_Aperture": 0.0, "Slicer_Instant": 0.0, "Clock_Edge": 250e-12}
    values.update(changes)
    return values


# A pole this fast follows the pad within one sample.
INSTANT = {"Preamp_Time_Constant": 1e-15, "Transfer": [-1.0, -1.0, 1.0, 1.0]}


def tanh_table(scales):
    """Transfer rows of scale * 0.6 tanh(4 x) on a 10 mV grid, one per scale."""
    inputs = np.linspace(-0.5, 0.5, 101)
    rows = np.column_stack([inputs] + [scale * 0.6 * np.tanh(4 * inputs) for scale in scales])
    return inputs, rows.ravel().tolist()


def run_tree(library, values, wave):
    library.initialize_with(values)
    return library.get_wave(wave)


# loading

def test_the_definition_file_loads_in_pyibis_ami(library):
    reserved = library.configurator.info_ami_params
    print(f"reserved {sorted(reserved)}, model specific {sorted(library.configurator.input_ami_params)}")
    assert not library.configurator.ami_parsing_errors
    assert reserved["GetWave_Exists"].pvalue is True and reserved["Init_Returns_Impulse"].pvalue is True
    assert reserved["AMI_Version"].pvalue == "7.1" and "DC_Offset" in reserved
    names = set(library.configurator.input_ami_params) - {"root_name"}
    assert names == set(ami.parameters(files.load_model(MODEL_TT)[1], CODES_TT, DELAY_CODE_TT))
    library.initialize()
    assert library.model.msg == b"hazpod_rx: ready"


def test_the_library_builds_from_its_source(tmp_path, tt):
    built = ami.build(tmp_path / "hazpod_rx.so")
    library = ami.Library(ami.AMI_FILE, STEP, UI, impulse=padded_impulse(tt), library=built)
    library.initialize()
    print(f"built {built.stat().st_size} bytes: {library.model.msg.decode()}")
    assert all(hasattr(ctypes.CDLL(str(built)), name) for name in ("AMI_Init", "AMI_GetWave", "AMI_Close"))


def test_the_definition_file_holds_the_tt_model(library, tt):
    values = library.configurator.input_ami_params
    written = ami.parameters(tt, CODES_TT, DELAY_CODE_TT)
    written["Transfer_Reference"], written["Transfer"] = (
        [value for row in written[name] for value in row] for name in ("Transfer_Reference", "Transfer"))
    stale = [name for name in written if values[name] != written[name]]
    if library.configurator.info_ami_params["DC_Offset"].pvalue != ami.pad_middle_v(tt):
        stale.append("DC_Offset")
    print(f"{len(written)} parameters compared with {MODEL_TT.name}")
    assert not stale, (f"ami/hazpod_rx.ami differs from {MODEL_TT.name} in {', '.join(stale)}; write it again with "
                       "python -m lane.ami (ami/README.md)")


# known answers

def test_a_step_settles_through_the_pole(library):
    wave = np.where(np.arange(200) < 20, -0.1, 0.1)
    output, _, _ = run_tree(library, tree(), wave)
    after = np.arange(20, 200) - 19
    expected = 0.2 - 0.4 * np.exp(-after * STEP / 50e-12)
    print(f"output {output[18]:.4f} V before the step, {output[20]:.4f} V one sample after, {output[-1]:.4f} V at the end")
    assert np.allclose(output[:20], -0.2, atol=1e-12)
    assert np.allclose(output[20:], expected, atol=1e-12)


@pytest.mark.parametrize("delay_s", [30e-12, 25e-12])
def test_the_delay_shifts_the_output(library, delay_s):
    wave = np.where(np.arange(200) < 20, -0.1, 0.1)
    undelayed, _, _ = run_tree(library, tree(), wave)
    delayed, _, _ = run_tree(library, tree(Preamp_Delay=delay_s), wave)
    t = STEP * np.arange(wave.size)
    assert np.allclose(delayed, np.interp(t - delay_s, t, undelayed, left=undelayed[0]), atol=1e-12)
    if delay_s == 30e-12:
        assert np.allclose(delayed[3:], undelayed[:-3], atol=1e-12)


def test_the_threshold_moves_the_output_by_the_transfer(library):
    inputs, table = tanh_table([1.0, 1.5])
    values = tree(Transfer_Reference=[0.5, 0.9], Transfer=table, Preamp_Time_Constant=1e-12)
    pad = np.full(100, 0.75)
    low, _, _ = run_tree(library, {**values, "Threshold_Even_High": 0.7}, pad)
    high, _, _ = run_tree(library, {**values, "Threshold_Even_High": 0.8}, pad)

    # Thresholds of 0.7 and 0.8 V weigh the two rows 1.25 and 1.375 times the first.
    expected_low = 1.25 * 0.6 * np.tanh(4 * 0.05)
    expected_high = 1.375 * 0.6 * np.tanh(4 * -0.05)
    print(f"output {low[-1] * 1e3:.2f} mV at 0.7 V, {high[-1] * 1e3:.2f} mV at 0.8 V")
    assert low[-1] == pytest.approx(np.interp(0.05, inputs, 1.25 * 0.6 * np.tanh(4 * inputs)), abs=1e-9)
    assert low[-1] == pytest.approx(expected_low, rel=2e-3) and high[-1] == pytest.approx(expected_high, rel=2e-3)
    assert high[-1] < 0 < low[-1]


def test_the_dfe_takes_the_high_threshold_after_a_one_and_the_low_after_a_zero(library):
    thresholds = {"Threshold_Even_High": 0.1, "Threshold_Even_Low": -0.1,
                  "Threshold_Odd_High": 0.05, "Threshold_Odd_Low": -0.05}
    levels = [0.3, 0.07, 0.07, -0.3, 0.07, -0.07, 0.07, 0.3, -0.07, -0.07, 0.3, 0.3, -0.3, -0.07, 0.07, 0.3]
    wave = np.repeat(levels, SAMPLES)
    output, clocks, decisions = run_tree(library, tree(Output="Decision", **INSTANT, **thresholds), wave)

    # rckb decisions (the even ones) go to paths 2 and 3, which hold the odd thresholds
    last, expected, used = 0, [], []
    for index, level in enumerate(levels):
        pair = ("Odd" if index % 2 == 0 else "Even")
        threshold = thresholds[f"Threshold_{pair}_{'High' if last else 'Low'}"]
        used.append(threshold)
        last = int(level > threshold)
        expected.append(last)
    print(f"decisions {decisions}, expected {expected}")
    assert decisions == expected

    # The output at each sampling instant is the pad less the threshold of the path chosen.
    assert np.allclose(clocks[:len(levels)], UI * np.arange(len(levels)), atol=1e-15)
    centres = SAMPLES // 2 + SAMPLES * np.arange(len(levels))
    assert np.allclose(output[centres], np.array(levels) - np.array(used), atol=1e-9)


def test_the_slicer_samples_at_its_instant_over_its_aperture(library):
    t = STEP * np.arange(4 * SAMPLES)

    # a 10 ps pulse at 980 ps in a low pad
    wave = np.where((t > 970e-12) & (t < 990e-12), 0.1, -0.1)
    cases = [(-20e-12, 0.0, 1), (10e-12, 0.0, 0), (-20e-12, 100e-12, 0)]
    for instant_s, aperture_s, expected in cases:
        values = tree(Output="Decision", Clock_Edge=1000e-12, Slicer_Instant=instant_s, Slicer_Aperture=aperture_s,
                      **INSTANT)
        _, clocks, decisions = run_tree(library, values, wave)
        print(f"instant {instant_s * 1e12:.0f} ps, aperture {aperture_s * 1e12:.0f} ps: decision {decisions[0]}")
        assert decisions[0] == expected
        assert clocks[0] == pytest.approx(1000e-12 + instant_s - UI / 2, abs=1e-15)

    # A step just after the instant leaves 40% of a 100 ps aperture high, so the average is low.
    for step_s, expected in ((985e-12, 0), (955e-12, 1)):
        wave = np.where(t > step_s, 0.1, -0.1)
        values = tree(Output="Decision", Clock_Edge=1000e-12, Slicer_Instant=-20e-12, Slicer_Aperture=100e-12,
                      **INSTANT)
        assert run_tree(library, values, wave)[2][0] == expected


def test_the_slicer_offset_raises_every_threshold(library):
    wave = np.full(2 * SAMPLES, 0.01)
    values = tree(Output="Decision", **INSTANT)
    assert run_tree(library, values, wave)[2] == [1, 1]
    assert run_tree(library, {**values, "Slicer_Offset": 0.02}, wave)[2] == [0, 0]


def test_the_dc_offset_is_added_before_the_thresholds(library):
    wave = np.full(2 * SAMPLES, 0.01)
    values = tree(Output="Decision", **INSTANT)
    assert run_tree(library, {**values, "DC_Offset": -0.02}, wave)[2] == [0, 0]
    assert run_tree(library, {**values, "DC_Offset": -0.02, "Threshold_Odd_Low": -0.02,
                              "Threshold_Even_Low": -0.02}, wave)[2] == [1, 0]
    output, _, _ = run_tree(library, tree(DC_Offset=0.3, **INSTANT), wave)
    assert np.allclose(output, 0.31, atol=1e-12)


def test_init_returns_the_impulse_through_gain_pole_and_delay(library):
    impulse = np.zeros(400)
    impulse[0] = 1 / STEP
    saved, library.impulse = library.impulse, impulse
    try:
        output = library.initialize_with(tree())
        delayed = library.initialize_with(tree(Preamp_Delay=30e-12))
        inputs, table = tanh_table([1.0])
        nonlinear = library.initialize_with(tree(Transfer=table, Preamp_Delay=0.0))
        found = library.init_outputs()
    finally:
        library.impulse = saved
    alpha = 1 - math.exp(-STEP / 50e-12)
    expected = 2 * alpha * np.exp(-np.arange(400) * STEP / 50e-12) / STEP
    print(f"impulse peak {output[0]:.4g} 1/s, area {output.sum() * STEP:.4f}")
    assert np.allclose(output, expected, rtol=1e-9, atol=1e-3)
    assert np.allclose(delayed[3:], output[:-3], rtol=1e-9) and np.allclose(delayed[:3], 0, atol=1e-3)

    # A 1 V pulse sampled mid-UI through the 50 ps pole leaves a half eye of 0.497 V, where the chord is taken.
    main = 1 - math.exp(-26 * STEP / 50e-12)
    residual = (1 - math.exp(-50 * STEP / 50e-12)) * math.exp(-76 * STEP / 50e-12)
    half_eye = (main - residual) / 2
    curve = 0.6 * np.tanh(4 * inputs)
    chord = (np.interp(half_eye, inputs, curve) - np.interp(-half_eye, inputs, curve)) / (2 * half_eye)
    print(f"half eye {found['Half_Eye']:.5f} V, gain {found['Init_Gain']:.4f} against {chord:.4f}")
    assert found["Half_Eye"] == pytest.approx(half_eye, rel=1e-6)
    assert nonlinear.sum() * STEP == pytest.approx(chord, rel=1e-6) and found["Init_Gain"] == pytest.approx(chord, rel=1e-6)
    assert found["DFE_Tap"] == 0


def test_the_stream_does_not_depend_on_the_call_size(library):
    rng = np.random.default_rng(7)
    wave = np.repeat(rng.uniform(-0.3, 0.3, 300), SAMPLES)
    values = tree(Output="Decision", Slicer_Aperture=120e-12, Preamp_Delay=23e-12, Slicer_Instant=-17e-12)
    library.initialize_with(values)
    whole = library.model.getWave(wave, bits_per_call=300)[0]
    library.initialize_with(values)
    pieces = library.model.getWave(wave, bits_per_call=7)[0]
    assert np.array_equal(whole, pieces)


# errors

def raw_init(text, row_size=0):
    """Status and message of AMI_Init called directly with a raw parameter string."""
    function = ctypes.CDLL(str(ami.build())).AMI_Init
    close = ctypes.CDLL(str(ami.build())).AMI_Close
    impulse = (ctypes.c_double * max(row_size, 1))()
    parameters_out, handle, message = ctypes.c_char_p(), ctypes.c_void_p(), ctypes.c_char_p()
    status = function(impulse, ctypes.c_long(row_size), ctypes.c_long(0), ctypes.c_double(STEP), ctypes.c_double(UI),
                      text, ctypes.byref(parameters_out), ctypes.byref(handle), ctypes.byref(message))
    found = message.value.decode()
    close(handle)
    return status, found


@pytest.mark.parametrize("name", [name for name in tree() if name != "root_name"])
def test_a_missing_parameter_fails(library, name):
    values = tree()
    del values[name]
    with pytest.raises(ami.AmiError, match=f"missing parameter {name}"):
        library.initialize_with(values)


@pytest.mark.parametrize("name, value, reason", [
    ("Preamp_Delay", "abc", "is not a number"),
    ("Preamp_Time_Constant", float("nan"), "is not a finite number"),
    ("Slicer_Aperture", float("inf"), "is not a finite number"),
    ("Clock_Edge", [1e-10, 2e-10], "where one was expected"),
    ("Transfer", [-1.0, -2.0, 0.5, 1.0, 2.0], "do not fill rows of 2"),
    ("Transfer", [1.0, 2.0, -1.0, -2.0], "must increase"),
    ("Transfer", [0.1, 0.0, 1.0, 2.0], "must span 0 V"),
    ("Transfer_Reference", [0.5, 0.4], "must increase"),
    ("Preamp_Time_Constant", 0.0, "must be positive"),
    ("Slicer_Aperture", -1e-12, "must not be negative"),
    ("Output", "Preamp4", "none of Decision"),
    ("Training", "Auto", "neither Impulse nor Fixed"),
    ("DC_Offset", "abc", "is not a number"),
])
def test_a_garbled_value_fails(library, name, value, reason):
    with pytest.raises(ami.AmiError, match=f"AMI_Init failed: hazpod_rx: {name}: .*{reason}"):
        library.initialize_with(tree(**{name: value}))


def test_a_file_without_dc_offset_fails():
    text = ami.AMI_FILE.read_text()
    start = text.index("        (DC_Offset")
    end = text.index("    )\n    (Model_Specific")
    library = ami.Library(text[:start] + text[end:], STEP, UI)
    with pytest.raises(ami.AmiError, match="declares no DC_Offset"):
        library.initialize()


def test_an_unknown_parameter_fails(library):
    with pytest.raises(ami.AmiError, match="unknown parameter Treshold_Even_High"):
        library.initialize_with(tree(Treshold_Even_High=0.8))


@pytest.mark.parametrize("text, reason", [
    (None, "no parameter string"),
    (b"", "expected '\\(' at the start"),
    (b"(hazpod_rx (Preamp_Delay 1e-12)", "expected '\\)' at the end of the root"),
    (b"hazpod_rx (Preamp_Delay 1e-12)", "expected '\\(' at the start"),
    (b"(hazpod_rx (Output \"Decision))", "unterminated quoted string"),
    (b"(hazpod_rx (Transfer (1 2)))", "Transfer: a branch where a value was expected"),
    (b"(hazpod_rx (Preamp_Delay 1e-12) (Preamp_Delay 2e-12))", "Preamp_Delay: given twice"),
    (b"(hazpod_rx) (extra)", "text after the root"),
    ("(Slicer_Aperture 1e999)", "Slicer_Aperture: 1e999 is not a finite number"),
    ("(Preamp_Delay 1.2.3)", "Preamp_Delay: 1.2.3 is not a finite number"),
    ("(Output Decision Preamp0)", "Output: one value expected"),
    ("(Transfer_Reference)", "Transfer_Reference: 0 values, at least 1 needed"),
])
def test_a_garbled_parameter_string_fails(text, reason):
    # A str replaces its parameter in an otherwise valid string.
    if isinstance(text, str):
        name = text[1:].split()[0].rstrip(")")
        valid = ami_params_string(tree())
        text = re.sub(rf"\({name} [^)]*\)", lambda _: text, valid).encode()
    status, message = raw_init(text)
    print(f"{text!r:.60}: {message}")
    assert status == 0
    assert message.startswith("hazpod_rx: ")
    assert re.search(reason, message)


def test_a_valid_parameter_string_passes():
    assert raw_init(ami_params_string(tree()).encode(), row_size=8) == (1, "hazpod_rx: ready")


def test_get_wave_fails_after_a_failed_init(library):
    with pytest.raises(ami.AmiError):
        library.initialize_with(tree(Preamp_Delay="abc"))
    with pytest.raises(ami.AmiError, match="AMI_GetWave failed"):
        library.get_wave(np.zeros(SAMPLES))


def test_a_source_that_does_not_compile_fails(tmp_path, monkeypatch):
    source = tmp_path / "broken.cpp"
    source.write_text("long AMI_Init(\n")
    monkeypatch.setattr(ami, "SOURCE", source)
    with pytest.raises(ami.AmiError, match="g\\+\\+ failed"):
        ami.build(tmp_path / "broken.so")
    assert not list(tmp_path.glob("*.so"))


def test_a_library_failure_stops_the_lane_before_any_figure(tmp_path, monkeypatch, capsys):
    data = json.loads(MODEL_TT.read_text())
    data["read"]["preamp"]["delay_s"] = -1e-12
    (tmp_path / "model.json").write_text(json.dumps(data))
    bits = run.read_stream(run.read_window(4.5e-9)[1])

    def main(argv):
        ami.lane_eye(tmp_path, bits, run.eye_bits(bits), CODES_TT, DELAY_CODE_TT)
        ngspice.report({"ami_eye_height_error_pct": 0.0})
        return 0

    monkeypatch.setattr("sys.argv", ["lane"])
    with pytest.raises(SystemExit) as stop:
        ngspice.exit_with(main, "lane")
    printed = capsys.readouterr().out
    print(printed)
    assert stop.value.code == 1
    assert "lane: failed: AMI_Init failed: hazpod_rx: Preamp_Delay: must not be negative" in printed
    assert "ami_eye_height_error_pct" not in printed


# against the link model

def test_the_preamp_outputs_match_the_model(library, tt):
    pattern = run.read_stream(60e-9)[:127]
    t, model_outputs = tt.preamp_waveforms(pattern, CODES_TT, periods=3)
    t_ami, outputs = ami.preamp_outputs(library_for(tt), tt, pattern, 3, DELAY_CODE_TT)
    inside = t_ami >= t[0]
    worst = max(float(np.max(np.abs(np.interp(t_ami[inside], t, model) - output[inside])))
                for model, output in zip(model_outputs, outputs))
    print(f"worst difference {worst * 1e6:.4f} uV over {len(t_ami)} samples")
    assert worst < 1e-6


def library_for(read, delay_s=0.0):
    text = ami.ami_text(ami.parameters(read, CODES_TT, DELAY_CODE_TT), "test", ami.pad_middle_v(read))
    return ami.Library(text, read.step_s, read.ui_s, impulse=padded_impulse(read, delay_s))


@pytest.mark.parametrize("offset_v", [0.0, 0.015])
def test_the_decisions_match_the_model(tt, offset_v):
    data = tt.to_dict()
    data["slicer"]["offset_v"] = offset_v
    read = ReadPath.from_dict(data)
    pattern = run.read_stream(60e-9)[:127]

    # model decisions, q0 first, from the launch of bit 0
    stream = read.stream(pattern)
    model = [byte >> bit & 1 for byte in (stream.next_byte(DELAY_CODE_TT, CODES_TT) for _ in range(48)) for bit in range(8)]

    # Library decision k falls where the model's decision k - shift falls.
    pad, _ = ami.periodic_pad(read, pattern, 3)
    library = library_for(read)
    library.initialize(Training="Fixed")
    _, _, decisions = library.get_wave(pad - ami.pad_middle_v(read))
    raw = read.clock_edge_s + read.delay_s[DELAY_CODE_TT] + read.ui_s - read.data_start_s
    shift = round((raw - ami.clock_edge_s(read, DELAY_CODE_TT)) / read.ui_s)
    compared = range(16, 300)
    differ = sum(decisions[index] != model[index - shift] for index in compared)
    print(f"offset {offset_v * 1e3:.0f} mV: {differ} of {len(compared)} decisions differ, shift {shift}")
    assert differ == 0 and 0 < sum(model) < len(model)


def test_the_eye_matches_the_model_eye(tt, tmp_path):
    bits = run.read_stream(run.read_window(4.5e-9)[1])
    model_eye = run.model_eye_of(tt, bits, CODES_TT)
    shutil.copy(MODEL_TT, tmp_path / "model.json")
    eye = ami.lane_eye(tmp_path, bits, run.eye_bits(bits), CODES_TT, DELAY_CODE_TT)
    print(f"model eye {model_eye.one_half_v * 1e3:.2f} and {model_eye.zero_half_v * 1e3:.2f} mV, "
          f"{model_eye.width_s * 1e12:.2f} ps; library eye {eye.one_half_v * 1e3:.2f} and "
          f"{eye.zero_half_v * 1e3:.2f} mV, {eye.width_s * 1e12:.2f} ps")
    assert eye.one_half_v == pytest.approx(model_eye.one_half_v, abs=0.5e-3)
    assert eye.zero_half_v == pytest.approx(model_eye.zero_half_v, abs=0.5e-3)
    assert eye.width_s == pytest.approx(model_eye.width_s, abs=0.5e-12)
    assert (tmp_path / "hazpod_rx.ami").read_text().startswith("(hazpod_rx")


# channel tool conventions

def decision_errors(decisions, pattern, skipped=16):
    """The fewest differences between the decisions after the first few and any rotation of a repeating pattern."""
    received = np.array(decisions[skipped:])
    sent = np.tile(pattern, received.size // len(pattern) + 2)
    return min(int(np.count_nonzero(received != sent[shift:shift + received.size])) for shift in range(len(pattern)))


def test_a_centred_input_decides_the_stream(tt):
    pattern = run.read_stream(60e-9)[:127]
    pad, _ = ami.periodic_pad(tt, pattern, 3)
    middle = ami.pad_middle_v(tt)
    library = library_for(tt)
    library.initialize()
    _, _, centred = library.get_wave(pad - middle)

    # Without its offset the centred swing lies far below every threshold.
    library.initialize(DC_Offset=0.0, Training="Fixed")
    _, _, unshifted = library.get_wave(pad - middle)
    print(f"centred input: {decision_errors(centred, pattern)} errors with DC_Offset {middle * 1e3:.1f} mV, "
          f"{sum(unshifted)} ones in {len(unshifted)} decisions without it")
    assert decision_errors(centred, pattern) == 0
    assert sum(unshifted) == 0


def test_training_lands_near_the_logics_codes(tt):
    found = ami.trained(tt)
    lsb = float(np.mean(np.diff(tt.dac_v)))
    high, low = (float(tt.dac_v[code]) for code in CODES_TT[:2])
    phase = ami.phase_difference_s(tt, found["Trained_Clock_Edge"], DELAY_CODE_TT)
    print(f"trained {found['Trained_Threshold_High'] * 1e3:.1f} and {found['Trained_Threshold_Low'] * 1e3:.1f} mV "
          f"against {high * 1e3:.1f} and {low * 1e3:.1f} mV (LSB {lsb * 1e3:.2f} mV), clock {phase * 1e12:+.1f} ps, "
          f"tap {found['DFE_Tap'] * 1e3:.1f} mV")
    assert abs(found["Trained_Threshold_High"] - high) < 2.5 * lsb
    assert abs(found["Trained_Threshold_Low"] - low) < 2.5 * lsb
    assert abs(phase) < 10e-12
    assert found["Trained_Threshold_High"] - found["Trained_Threshold_Low"] == pytest.approx(found["DFE_Tap"], abs=1e-8)


@pytest.mark.parametrize("delay_s", [250e-12, 750e-12])
def test_training_follows_extra_flight_time(tt, delay_s):
    pattern = run.read_stream(60e-9)[:127]
    pad, _ = ami.periodic_pad(tt, pattern, 3)
    late = np.concatenate((pad[-round(delay_s / tt.step_s):], pad[:-round(delay_s / tt.step_s)]))
    middle = ami.pad_middle_v(tt)
    library = library_for(tt, delay_s)
    library.initialize()
    edge = library.init_outputs()["Trained_Clock_Edge"]
    _, _, trained = library.get_wave(late - middle)
    library.initialize(Training="Fixed")
    _, _, fixed = library.get_wave(late - middle)
    on_time = ami.trained(tt)["Trained_Clock_Edge"]
    moved = (edge - on_time) % UI
    print(f"{delay_s * 1e12:.0f} ps late: edge moved {moved * 1e12:.1f} ps, {decision_errors(trained, pattern)} errors "
          f"trained, {decision_errors(fixed, pattern)} with the fixed clock in {len(fixed) - 16}")
    assert moved == pytest.approx(delay_s % UI, abs=1e-13)
    assert decision_errors(trained, pattern) == 0
    assert decision_errors(fixed, pattern) > 0


def test_training_sets_the_thresholds_half_the_post_cursor_about_the_middle(library):
    # A pulse of 0.3 V and a post-cursor of 0.08 V through a fast pole.
    impulse = np.zeros(40 * SAMPLES)
    impulse[3 * SAMPLES] = 0.3 / STEP
    impulse[4 * SAMPLES] = 0.08 / STEP
    saved, library.impulse = library.impulse, impulse
    try:
        values = tree(Output="Decision", Training="Impulse", DC_Offset=0.84, Slicer_Offset=0.005,
                      Slicer_Instant=-20e-12, **INSTANT)
        library.initialize_with(values)
        found = library.init_outputs()
        library.initialize_with({**values, "Transfer": [-1.0, 1.0, 1.0, -1.0]})
        inverted = library.init_outputs()
    finally:
        library.impulse = saved
    print(found)
    assert found["DFE_Tap"] == pytest.approx(0.08, abs=1e-9)
    assert found["Trained_Threshold_High"] == pytest.approx(0.84 + 0.04 - 0.005, abs=1e-9)
    assert found["Trained_Threshold_Low"] == pytest.approx(0.84 - 0.04 - 0.005, abs=1e-9)
    assert found["Half_Eye"] == pytest.approx(0.15, abs=1e-9)

    # Every phase of a flat pulse passes, so the first is taken, at the launch of the cursor's UI.
    assert found["Trained_Clock_Edge"] == pytest.approx((3 * UI + 20e-12) % (2 * UI), abs=1e-15)
    assert inverted["Trained_Threshold_High"] == found["Trained_Threshold_High"]


@pytest.mark.parametrize("impulse, reason", [
    (np.zeros(40 * SAMPLES), "widest passing window at the middle level is 0 ps"),
    (np.repeat([0.1, 0.3, 0.25, -0.2, 0.1], SAMPLES) / (SAMPLES * STEP), "under a quarter UI"),
])
def test_training_without_a_passing_window_fails(library, impulse, reason):
    saved, library.impulse = library.impulse, impulse
    try:
        with pytest.raises(ami.AmiError, match=f"Training: .*{reason}"):
            library.initialize_with(tree(Training="Impulse"))
    finally:
        library.impulse = saved


def test_training_without_an_impulse_response_fails():
    status, message = raw_init(ami_params_string(tree(Training="Impulse")).encode())
    assert status == 0 and message == "hazpod_rx: Training: Impulse needs an impulse response"


# statistical path against the time domain

def statistical_eye(impulse, samples_per_ui, step_s):
    """Height of the worst-case eye of an impulse response for +-0.5 V bits, at its best phase."""
    pulse = np.convolve(impulse, np.ones(samples_per_ui))[:impulse.size] * step_s
    best = -math.inf
    for phase in range(samples_per_ui):
        cursors = pulse[phase::samples_per_ui]
        main = int(np.argmax(cursors))
        best = max(best, cursors[main] - (np.abs(cursors).sum() - abs(cursors[main])))
    return best


def test_the_dfe_takes_the_post_cursor_out_of_the_through_response_alone(library):
    impulse = np.zeros((2, 40 * SAMPLES))
    impulse[:, 3 * SAMPLES] = 0.3 / STEP
    impulse[:, 4 * SAMPLES] = 0.08 / STEP
    values = tree(Training="Impulse", DC_Offset=0.84, Slicer_Instant=-20e-12, **INSTANT)

    # one aggressor column beside the through one
    initializer = AMIModelInitializer(values, info_params=library.configurator.info_ami_params,
                                      sample_interval=ctypes.c_double(STEP), bit_time=ctypes.c_double(UI))
    initializer.channel_response = impulse.ravel()
    initializer.row_size, initializer.num_aggressors = impulse.shape[1], 1
    library.model.initialize(initializer)
    output = np.array(library.model.initOut).reshape(2, -1)

    through, aggressor = (np.convolve(row, np.ones(SAMPLES))[:row.size] * STEP for row in output)
    print(f"post-cursor {through[4 * SAMPLES + 10]:.4f} V through, {aggressor[4 * SAMPLES + 10]:.4f} V aggressor")
    assert abs(through[4 * SAMPLES + 10]) < 1e-9 and aggressor[4 * SAMPLES + 10] == pytest.approx(0.08, abs=1e-9)
    assert through[3 * SAMPLES + 10] == pytest.approx(0.3, abs=1e-9)


def test_the_init_eye_agrees_with_the_getwave_eye(tt):
    bits = run.read_stream(run.read_window(4.5e-9)[1])
    library = library_for(tt)
    init_eye = statistical_eye(library.initialize(), tt.samples_per_ui, tt.step_s)
    found = library.init_outputs()
    codes = [int(np.argmin(np.abs(tt.dac_v - found[name]))) for name in
             ("Trained_Threshold_High", "Trained_Threshold_Low", "Trained_Threshold_High", "Trained_Threshold_Low")]

    # Run the time domain at the trained thresholds.
    text = ami.ami_text({**ami.parameters(tt, codes, DELAY_CODE_TT), **{
        name: found[f"Trained_Threshold_{'High' if 'High' in name else 'Low'}"] for name in ami.THRESHOLD_NAMES}},
        "test", ami.pad_middle_v(tt))
    time_library = ami.Library(text, tt.step_s, tt.ui_s)
    t, outputs = ami.preamp_outputs(time_library, tt, bits[:127], -(-len(bits) // 127) + 1, DELAY_CODE_TT)
    eye = link.preamp_eyes(t, outputs, run.eye_bits(bits), 0.0, tt.ui_s)
    getwave_eye = eye.one_half_v + eye.zero_half_v
    print(f"Init eye {init_eye * 1e3:.1f} mV with gain {found['Init_Gain']:.3f}, GetWave eye {getwave_eye * 1e3:.1f} mV, "
          f"ratio {init_eye / getwave_eye:.3f}")
    # The trained phase can fall half a sample between the grid points that this eye is read at.
    assert init_eye == pytest.approx(2 * found["Half_Eye"] * found["Init_Gain"], rel=0.01)
    assert 0.85 < init_eye / getwave_eye < 1.15
