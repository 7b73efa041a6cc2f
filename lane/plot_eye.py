# Generates doc/read_eye_tt.png from the read waveforms of a lane run
"""Read eye at the preamp outputs, folded over two UI."""

import re
import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from model import link, measure

from . import padprobe, run

NAMES = [*run.READ_PROBES, *(f"u{bit}" for bit in range(8))]
LABELS = ("even high, after a one", "even low, after a zero")


def main(argv):
    folder = Path(argv[1]) if len(argv) > 1 else Path("build/signoff/hazpod/spec/lane/tt")
    output = Path(argv[2]) if len(argv) > 2 else Path("doc/read_eye_tt.png")
    print(f"plot_eye: reading {folder / 'read.txt'}", flush=True)
    wave = measure.read_waveforms(folder / "read.txt", NAMES)
    # fold the NRZ stretch alone, which ends where pam3_en steps
    step = re.search(r"^vstep_pam3_en \S+ 0 pwl\(0 0 ([0-9.eE+-]+) ", (folder / "read.sp").read_text(), re.M)
    if step is None:
        raise ValueError(f"{folder / 'read.sp'}: no pam3_en step")
    nrz_bits = int((float(step[1]) - padprobe.DATA_START_S) / padprobe.UI_S) - run.NRZ_GUARD_UI
    bits = np.array(run.eye_bits(run.read_stream(wave["time"][-1])[:nrz_bits]))
    previous = np.concatenate(([0], bits[:-1]))
    t = wave["time"] - padprobe.DATA_START_S

    figure, axes = plt.subplots(1, 2, figsize=(8, 3.2), sharey=True)
    for path, axis in enumerate(axes):
        v = wave[f"pre{path}p"] - wave[f"pre{path}n"]
        start = link.eye_start_s(t, v, bits, 0.0, padprobe.UI_S)
        wanted = 1 if path == 0 else 0
        for index in range(8, len(bits) - 2):
            if previous[index] != wanted:
                continue
            left = start + (index - 0.5) * padprobe.UI_S
            inside = (t >= left) & (t <= left + 2 * padprobe.UI_S)
            axis.plot((t[inside] - left) * 1e12, v[inside] * 1e3, color="tab:blue" if bits[index] else "tab:red",
                      linewidth=0.4, alpha=0.5)
        axis.axhline(0.0, color="black", linewidth=0.6)
        axis.set_title(LABELS[path], fontsize=9)
        axis.set_xlabel("time (ps)")
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("preamp output (mV)")
    figure.tight_layout()
    figure.suptitle("read eye at the preamp outputs against the 0 V decision level, tt lane, transistors (blue: one, red: zero)", fontsize=9)
    figure.tight_layout()
    figure.savefig(output, dpi=72)
    print(f"plot_eye: wrote {output}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
