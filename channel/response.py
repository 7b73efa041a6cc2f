# Channel responses from ngspice

import math
import re
import subprocess
from pathlib import Path

import numpy as np

CHANNEL = Path(__file__).resolve().parent / "channel.sp"
REFERENCE = 45.0
PORTS = ("v_near", "v_far", "a_near", "a_far", "b_near", "b_far")
AC_PROBES = ("v_far", "a_near", "a_far")
AC_COLUMNS = ["frequency"] + [f"v({probe})" for probe in AC_PROBES for _ in (0, 1)]
TRAN_COLUMNS = ["time", "v(v_far)"]


class SpiceError(RuntimeError):
    pass


def bench(analysis, source, probes, output):
    """Victim driven through 45 ohm, every other port terminated in 45 ohm."""
    lines = [
        "channel bench",
        f".include {CHANNEL}",
        f"vsource source 0 {source}",
        f"rsource source v_near {REFERENCE}",
        "xchannel " + " ".join(PORTS) + " channel",
    ]
    for port in PORTS[1:]:
        lines.append(f"rterm_{port} {port} 0 {REFERENCE}")
    lines += [
        analysis,
        ".control",
        "set wr_vecnames",
        "set wr_singlescale",
        "run",
        f"wrdata {output} " + " ".join(f"v({probe})" for probe in probes),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def run_deck(text, folder, name):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.cir"
    deck.write_text(text)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0:
        raise SpiceError(f"{deck}: ngspice exit code {result.returncode}")

    # ngspice reports many deck errors with exit code 0
    for line in log.splitlines():
        if re.search(r"\berror\b", line, re.IGNORECASE):
            raise SpiceError(f"{deck}: {line.strip()}")
    return log


def read_table(path, names, min_rows=2):
    """Parse wrdata output, refusing anything short, garbled or non-finite."""
    path = Path(path)
    if not path.is_file():
        raise SpiceError(f"{path}: no output written")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise SpiceError(f"{path}: empty output")
    header = lines[0].split()
    if header != list(names):
        raise SpiceError(f"{path}: columns {header}, expected {list(names)}")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise SpiceError(f"{path}:{number}: {len(fields)} fields, expected {len(names)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise SpiceError(f"{path}:{number}: not a number in '{line.strip()}'") from None
        if not all(math.isfinite(value) for value in values):
            raise SpiceError(f"{path}:{number}: non-finite value")
        rows.append(values)
    if len(rows) < min_rows:
        raise SpiceError(f"{path}: {len(rows)} rows, expected at least {min_rows}")
    table = np.array(rows)
    if np.any(np.diff(table[:, 0]) <= 0):
        raise SpiceError(f"{path}: scale column not increasing")
    return table


def ac_response(sweep, folder, name="channel_ac"):
    """Victim S21 and the near- and far-end crosstalk into aggressor a.

    Every port is terminated in the 45 ohm reference, so S21 = 2 V(port) / Vs.
    """
    output = f"{name}.txt"
    run_deck(bench(f".ac {sweep}", "dc 0 ac 1", AC_PROBES, output), folder, name)
    table = read_table(Path(folder) / output, AC_COLUMNS)
    frequency = table[:, 0]
    victim, near, far = (2 * (table[:, 1 + 2 * k] + 1j * table[:, 2 + 2 * k]) for k in range(3))
    return frequency, {"victim": victim, "next": near, "fext": far}


def pulse_source(width, edge, start, amplitude=1.0):
    """PULSE with `width` measured at half height and linear edges."""
    return f"pulse(0 {amplitude} {start} {edge} {edge} {width - edge} 1)"


def pulse_spectrum(frequency, width, edge, start, amplitude=1.0):
    centre = start + edge + (width - edge) / 2
    return (amplitude * width * np.sinc(frequency * width) * np.sinc(frequency * edge)
            * np.exp(-2j * np.pi * frequency * centre))


def pulse_response(width, edge, start, stop, step, folder, name="channel_pulse"):
    """Far-end voltage of the victim for a pulse from the 45 ohm source."""
    output = f"{name}.txt"
    analysis = f".tran {step} {stop} 0 {step}"
    run_deck(bench(analysis, pulse_source(width, edge, start), ("v_far",), output), folder, name)
    table = read_table(Path(folder) / output, TRAN_COLUMNS, min_rows=100)
    return table[:, 0], table[:, 1]


def fft_reference(transfer, spacing, width, edge, start):
    """Inverse FFT of the transfer Vfar/Vs (bins 0, df, 2df ...) times the pulse spectrum."""
    frequency = spacing * np.arange(len(transfer))
    spectrum = transfer * pulse_spectrum(frequency, width, edge, start)
    samples = 2 * (len(transfer) - 1)
    wave = np.fft.irfft(spectrum, n=samples) * samples * spacing
    time = np.arange(samples) / (samples * spacing)
    return time, wave
