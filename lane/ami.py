"""Receiver AMI library in the lane"""

import argparse
import ctypes
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np
from pyibisami.ami.configurator import AMIParamConfigurator
from pyibisami.ami.model import AMIModel, AMIModelInitializer

from model import files, link
from model.readpath import DAC_CODES

ROOT = Path(__file__).resolve().parent.parent
SOURCE = ROOT / "ami" / "hazpod_rx.cpp"
LIBRARY = ROOT / "build" / "ami" / "hazpod_rx.so"
AMI_FILE = ROOT / "ami" / "hazpod_rx.ami"
COMPILE = ["g++", "-std=c++17", "-O2", "-fPIC", "-shared"]

OUTPUTS = ("Decision", "Preamp0", "Preamp1", "Preamp2", "Preamp3")
TRAININGS = ("Impulse", "Fixed")
INIT_OUTPUTS = ("Trained_Clock_Edge", "Trained_Threshold_High", "Trained_Threshold_Low", "DFE_Tap", "Init_Gain",
                "Half_Eye")
THRESHOLD_NAMES = ("Threshold_Even_High", "Threshold_Even_Low", "Threshold_Odd_High", "Threshold_Odd_Low")

# Each GetWave call takes this many UIs of the waveform.
BITS_PER_CALL = 128


class AmiError(RuntimeError):
    pass


def build(library=LIBRARY):
    """The library, compiled from its source where it is missing or older."""
    library = Path(library)
    if library.exists() and library.stat().st_mtime >= SOURCE.stat().st_mtime:
        return library
    print(f"ami: compiling {SOURCE.name} into {library}", flush=True)
    library.parent.mkdir(parents=True, exist_ok=True)

    # Compile beside the target and rename, so that parallel builds never load a half-written file.
    handle, partial = tempfile.mkstemp(suffix=".so", dir=library.parent)
    os.close(handle)
    try:
        result = subprocess.run([*COMPILE, "-o", partial, str(SOURCE)], capture_output=True, text=True)
        if result.returncode != 0:
            raise AmiError(f"g++ failed on {SOURCE}:\n{result.stderr.strip()}")
        os.replace(partial, library)
    except OSError as failure:
        raise AmiError(f"cannot build {library}: {failure}") from None
    finally:
        if os.path.exists(partial):
            os.remove(partial)
    return library


def clock_edge_s(read, delay_code):
    """The first closing edge of an rckb decision's master at or after the launch of bit 0."""
    edge = read.clock_edge_s + read.delay_s[delay_code] + read.ui_s - read.data_start_s
    return edge % (2 * read.ui_s)


def pad_middle_v(read):
    """The pad's level midway between a long one and a long zero, which a channel tool removes as DC_Offset."""
    return (read.high_v + read.low_v) / 2


def parameters(read, threshold_codes, delay_code, output="Decision", training="Impulse"):
    """The library's Model_Specific values for a read path, with the logic's codes for Fixed training."""
    if len(threshold_codes) != 4 or any(not 0 <= code < DAC_CODES for code in threshold_codes):
        raise AmiError(f"threshold codes {threshold_codes} are not four DAC codes")
    columns = np.column_stack([read.preamp.input_v, *read.transfer_v])
    values = {"Output": output, "Training": training, "Transfer_Reference": [read.reference_v.tolist()],
              "Transfer": columns.tolist(),
              "Preamp_Time_Constant": read.preamp.tau_s, "Preamp_Delay": read.preamp.delay_s}
    values.update({name: float(read.dac_v[code]) for name, code in zip(THRESHOLD_NAMES, threshold_codes)})
    values.update({"Slicer_Offset": read.slicer.offset_v, "Slicer_Aperture": read.slicer.aperture_s,
                   "Slicer_Instant": read.slicer.instant_s, "Clock_Edge": clock_edge_s(read, delay_code)})
    return values


DESCRIPTIONS = {
    "Output": "The waveform returned, either the path that the DFE selects for the next decision or one preamp",
    "Training": "Impulse trains the clock and the four thresholds in AMI_Init on the impulse response and DC_Offset, "
                "Fixed takes Clock_Edge and the Threshold values as given",
    "Transfer_Reference": "Thresholds (V) at which the preamp transfer was measured, in the order of the Transfer columns",
    "Transfer": "Preamp static transfer, each row an input (V, pad less threshold) and the output (V) at each threshold",
    "Preamp_Time_Constant": "Preamp pole time constant (s)",
    "Preamp_Delay": "Preamp delay after its pole (s)",
    "Threshold_Even_High": "Threshold (V) of path 0, used by rck decisions after a one with Fixed training",
    "Threshold_Even_Low": "Threshold (V) of path 1, used by rck decisions after a zero with Fixed training",
    "Threshold_Odd_High": "Threshold (V) of path 2, used by rckb decisions after a one with Fixed training",
    "Threshold_Odd_Low": "Threshold (V) of path 3, used by rckb decisions after a zero with Fixed training",
    "Slicer_Offset": "Slicer input-referred offset added to each threshold (V)",
    "Slicer_Aperture": "Width of the slicer aperture (s)",
    "Slicer_Instant": "Centre of the slicer aperture after the master's closing edge (s)",
    "Clock_Edge": "Closing edge of the first decision's master, an rckb decision, from the first sample (s), "
                  "used with Fixed training",
    "Trained_Clock_Edge": "Clock_Edge found by Impulse training (s)",
    "Trained_Threshold_High": "Threshold after a one found by Impulse training, the same on both phases (V)",
    "Trained_Threshold_Low": "Threshold after a zero found by Impulse training, the same on both phases (V)",
    "DFE_Tap": "First post-cursor that the DFE takes out of the impulse response returned by AMI_Init (V)",
    "Init_Gain": "Preamp gain over the inner levels of the eye, used for the impulse response returned by AMI_Init",
    "Half_Eye": "Half the DFE eye at the pad that sets Init_Gain (V)",
}


def ami_text(values, description, dc_offset_v):
    """The parameter definition file of the library holding the values given."""
    def number(value):
        return repr(float(value))

    # DC_Offset came in with AMI_Version 7.1, and a channel tool passes the level it removed from the waveform.
    lines = ["(hazpod_rx", f'    (Description "{description}")', "    (Reserved_Parameters",
             '        (AMI_Version (Usage Info) (Type String) (Value "7.1"))',
             "        (Init_Returns_Impulse (Usage Info) (Type Boolean) (Value True))",
             "        (GetWave_Exists (Usage Info) (Type Boolean) (Value True))",
             f"        (DC_Offset (Usage In) (Type Float) (Format Value {number(dc_offset_v)})",
             '            (Description "Level (V) removed from the waveform, added back before the thresholds"))',
             "    )", "    (Model_Specific"]
    for name, value in values.items():
        if name in ("Output", "Training"):
            choices = " ".join(f'"{choice}"' for choice in (OUTPUTS if name == "Output" else TRAININGS))
            body = f'(Type String) (Format List {choices}) (Default "{value}")'
        elif isinstance(value, list):
            rows = "".join(f"\n            ({' '.join(number(item) for item in row)})" for row in value)
            body = f"(Type Float) (Format Table{rows})"
        else:
            body = f"(Type Float) (Format Value {number(value)})"
        lines.append(f"        ({name} (Usage In) {body}\n            (Description \"{DESCRIPTIONS[name]}\"))")
    for name in INIT_OUTPUTS:
        lines.append(f'        ({name} (Usage Out) (Type Float) (Format Value 0.0)\n            (Description "{DESCRIPTIONS[name]}"))')
    lines += ['        (Decisions (Usage Out) (Type String) (Format Value "")',
              '            (Description "Bits decided in the last AMI_GetWave call, oldest first"))', "    )", ")"]
    return "\n".join(lines) + "\n"


def _checked(model, attribute, name):
    """Raise on a zero status, because pyibis-ami drops what AMI_Init and AMI_GetWave return."""
    function = getattr(model, attribute)

    def call(*arguments):
        status = function(*arguments)
        if status != 1:
            message = model.msg.decode(errors="replace") if name == "AMI_Init" and model.msg else "no message"
            raise AmiError(f"{name} failed: {message}")
        return status

    setattr(model, attribute, call)


class Library:
    """The library loaded by pyibis-ami from a parameter definition file, at one sample interval and UI."""

    def __init__(self, ami_text_or_path, sample_interval_s, ui_s, impulse=None, library=None):
        text = Path(ami_text_or_path).read_text() if isinstance(ami_text_or_path, Path) else ami_text_or_path
        try:
            self.configurator = AMIParamConfigurator(text)
        except (RuntimeError, ValueError) as failure:
            raise AmiError(f"the parameter definition file does not parse: {failure}") from None
        self.path = build() if library is None else Path(library)
        try:
            self.model = AMIModel(str(self.path))
        except OSError as failure:
            raise AmiError(f"cannot load {self.path}: {failure}") from None
        _checked(self.model, "_amiInit", "AMI_Init")
        _checked(self.model, "_amiGetWave", "AMI_GetWave")
        self.sample_interval_s, self.ui_s = sample_interval_s, ui_s
        samples = round(ui_s / sample_interval_s)
        self.impulse = np.zeros(BITS_PER_CALL * samples) if impulse is None else np.asarray(impulse, dtype=float)

    def initialize(self, **overrides):
        """AMI_Init with the file's values, any of them replaced; the impulse response it returns.

        pyibis-ami passes no reserved parameter, so DC_Offset is added here as a channel tool adds it.
        """
        values = self.configurator.input_ami_params
        if "DC_Offset" not in self.configurator.info_ami_params:
            raise AmiError("the parameter definition file declares no DC_Offset")
        values["DC_Offset"] = self.configurator.info_ami_params["DC_Offset"].pvalue
        unknown = set(overrides) - set(values)
        if unknown:
            raise AmiError(f"no parameter {', '.join(sorted(unknown))} in the file")
        values.update(overrides)
        return self.initialize_with(values)

    def initialize_with(self, values):
        """AMI_Init with a whole parameter tree as pyibis-ami writes it."""
        initializer = AMIModelInitializer(values, info_params=self.configurator.info_ami_params,
                                          sample_interval=ctypes.c_double(self.sample_interval_s),
                                          bit_time=ctypes.c_double(self.ui_s))
        initializer.channel_response = self.impulse
        self.model.initialize(initializer)
        impulse = np.array(self.model.initOut)
        if not np.all(np.isfinite(impulse)):
            raise AmiError("AMI_Init returned a non-finite impulse response")
        return impulse

    def init_outputs(self):
        """The numbers that the last AMI_Init returned, by name."""
        found = dict(re.findall(r"\((\w+) ([-+0-9.eE]+|nan|inf)\)", self.model.ami_params_out))
        return {name: float(value) for name, value in found.items() if name in INIT_OUTPUTS}

    def get_wave(self, wave):
        """(output, clock times, decisions) of AMI_GetWave over a waveform, BITS_PER_CALL UIs a call."""
        wave = np.asarray(wave, dtype=float)
        output, clocks, parameters_out = self.model.getWave(wave, bits_per_call=BITS_PER_CALL)
        if output.shape != wave.shape or not np.all(np.isfinite(output)):
            raise AmiError(f"AMI_GetWave returned {output.size} samples for {wave.size}, or a non-finite one")
        decisions = []
        for text in parameters_out:
            found = re.search(r'\(Decisions\s+"([01]*)"\)', text)
            if found is None:
                raise AmiError(f"AMI_GetWave returned no decisions: {text}")
            decisions += [int(bit) for bit in found[1]]
        return output, clocks, decisions


def periodic_pad(read, pattern, periods):
    """The model's pad over whole periods of a pattern from the launch of bit 0, and the period in bits."""
    period = read.pad_period(read.stream(pattern).source)
    return np.tile(period, periods), len(period) // read.samples_per_ui


def pad_impulse(read):
    """The pad's impulse response (1/s) to the stimulus of a channel tool, whose bits are +-0.5 V, so that a 1 V step
    gives the pad's rising edge."""
    return np.diff(np.concatenate(([0.0], read.rise_v))) / read.step_s


def preamp_outputs(library, read, pattern, periods, delay_code):
    """The four preamp outputs of the library on the model's pad, centred as a channel tool hands it over, at the
    thresholds in the library's file, t from the launch of bit 0.

    One whole period runs ahead and is cut off, so the pole starts in the steady state the model assumes.
    """
    pad, period_bits = periodic_pad(read, pattern, periods + 1)
    middle = pad_middle_v(read)
    skipped = period_bits * read.samples_per_ui
    edge = (clock_edge_s(read, delay_code) + period_bits * read.ui_s) % (2 * read.ui_s)
    outputs = []
    for output in OUTPUTS[1:]:
        library.initialize(Output=output, Training="Fixed", Clock_Edge=edge, DC_Offset=middle)
        outputs.append(library.get_wave(pad - middle)[0][skipped:])
    return read.step_s * np.arange(len(outputs[0])), outputs


def trained(read, library=None):
    """What AMI_Init trains on the model's pad response: clock edge, thresholds, DFE tap and gain."""
    if library is None:
        text = ami_text(parameters(read, (0, 0, 0, 0), 0), "training", pad_middle_v(read))
        library = Library(text, read.step_s, read.ui_s)
    impulse = np.zeros(4 * BITS_PER_CALL * read.samples_per_ui)
    response = pad_impulse(read)
    impulse[:response.size] = response[:impulse.size]
    saved, library.impulse = library.impulse, impulse
    try:
        library.initialize(Training="Impulse", DC_Offset=pad_middle_v(read))
    finally:
        library.impulse = saved
    return library.init_outputs()


def ami_eye_of(read, bits, folded_bits, threshold_codes, delay_code, ami_path, description):
    """The library's shared eye at the preamp outputs for a stream that repeats PRBS7, folded as the lane folds
    the model's, with the parameter file it reads written at ami_path."""
    if any(bits[index] != bits[index % 127] for index in range(len(bits))):
        raise ValueError("the stream does not repeat with the PRBS7 period")
    text = ami_text(parameters(read, threshold_codes, delay_code), description, pad_middle_v(read))
    Path(ami_path).write_text(text)
    library = Library(text, read.step_s, read.ui_s, impulse=pad_impulse(read))
    t, outputs = preamp_outputs(library, read, bits[:127], -(-len(bits) // 127) + 1, delay_code)
    return link.preamp_eyes(t, outputs, folded_bits, 0.0, read.ui_s)


def lane_eye(folder, bits, folded_bits, threshold_codes, delay_code):
    """The library's eye on the model file that the lane wrote in a corner's folder, at the logic's codes."""
    _, read, meta = files.load_model(Path(folder) / "model.json")
    description = (f"Hazpod receiver at {meta['corner']}, threshold codes {', '.join(map(str, threshold_codes))} "
                   f"and delay code {delay_code}")
    eye = ami_eye_of(read, bits, folded_bits, threshold_codes, delay_code, Path(folder) / "hazpod_rx.ami", description)
    print(f"lane: AMI library eye {eye.one_half_v * 1e3:.1f} and {eye.zero_half_v * 1e3:.1f} mV about 0 V, "
          f"{eye.width_s * 1e12:.1f} ps, at the logic's codes", flush=True)

    # Compare what AMI_Init trains on the same pad with the logic's codes.
    found = trained(read)
    logic = [float(read.dac_v[code]) for code in threshold_codes]
    print(f"lane: AMI_Init trains {found['Trained_Threshold_High'] * 1e3:.1f} and "
          f"{found['Trained_Threshold_Low'] * 1e3:.1f} mV against the logic's {logic[0] * 1e3:.1f}/{logic[2] * 1e3:.1f} "
          f"and {logic[1] * 1e3:.1f}/{logic[3] * 1e3:.1f} mV, clock edge "
          f"{phase_difference_s(read, found['Trained_Clock_Edge'], delay_code) * 1e12:+.1f} ps from the logic's",
          flush=True)
    return eye


def phase_difference_s(read, edge_s, delay_code):
    """A clock edge less the logic's, within half a UI."""
    difference = (edge_s - clock_edge_s(read, delay_code)) % read.ui_s
    return difference - read.ui_s if difference > read.ui_s / 2 else difference


def main(argv):
    parser = argparse.ArgumentParser(description="Write the library's parameter file for a model file and codes.")
    parser.add_argument("model", type=Path)
    parser.add_argument("thresholds", type=int, nargs=4, help="DAC codes, even-high, even-low, odd-high, odd-low")
    parser.add_argument("delay_code", type=int)
    parser.add_argument("output", type=Path)
    options = parser.parse_args(argv)
    _, read, meta = files.load_model(options.model)
    description = (f"Hazpod receiver from {options.model.name} ({meta['corner']}), threshold codes "
                   f"{', '.join(map(str, options.thresholds))} and delay code {options.delay_code}, "
                   "written by python -m lane.ami and not edited by hand")
    options.output.write_text(ami_text(parameters(read, options.thresholds, options.delay_code), description,
                                       pad_middle_v(read)))
    print(f"ami: wrote {options.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
