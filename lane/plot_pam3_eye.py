# Generates doc/pam3_pad_eye_tt.png from the read waveforms of a lane run
"""PAM3 read burst at the pad, folded over two UI."""

import re
import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from model import measure

from . import padprobe, plot_eye

# symbols after the mode change that the fold leaves out, the DRAM's preamble and the line's settling
SKIP_UI = 24


def main(argv):
    folder = Path(argv[1]) if len(argv) > 1 else Path("build/signoff/hazpod/spec/lane/tt")
    output = Path(argv[2]) if len(argv) > 2 else Path("doc/pam3_pad_eye_tt.png")
    print(f"plot_pam3_eye: reading {folder / 'read.txt'}", flush=True)
    wave = measure.read_waveforms(folder / "read.txt", plot_eye.NAMES)
    step = re.search(r"^vstep_pam3_en \S+ 0 pwl\(0 0 ([0-9.eE+-]+) ", (folder / "read.sp").read_text(), re.M)
    if step is None:
        raise ValueError(f"{folder / 'read.sp'}: no pam3_en step")

    # fold the burst in two-UI windows on a uniform grid
    start = float(step[1]) + SKIP_UI * padprobe.UI_S
    window = 2 * padprobe.UI_S
    count = int((wave["time"][-1] - start) // window)
    if count < 4:
        raise ValueError(f"{folder / 'read.txt'}: the run ends before the PAM3 burst")
    grid = np.linspace(0.0, window, 201)

    figure, axis = plt.subplots(figsize=(5, 3.2))
    for index in range(count):
        v = np.interp(start + index * window + grid, wave["time"], wave["dq"])
        axis.plot(grid * 1e12, v, color="tab:blue", linewidth=0.4, alpha=0.4)
    axis.set_xlabel("time in two UI (ps)")
    axis.set_ylabel("pad (V)")
    axis.set_title("PAM3 read burst at the pad, tt lane, transistors", fontsize=8)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(output, dpi=72)
    print(f"plot_pam3_eye: wrote {output}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
