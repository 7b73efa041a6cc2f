# Generates doc/channel_loss.png from an ngspice ac run of the channel

import sys
import tempfile
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import response  # noqa: E402

OUTPUT = Path(__file__).resolve().parents[1] / "doc" / "channel_loss.png"


def main():
    # run the sweep
    print("plot_loss: ac sweep to 4 GHz", flush=True)
    with tempfile.TemporaryDirectory() as folder:
        frequency, sparameters = response.ac_response("lin 400 10meg 4g", folder)

    # report the usual points
    curves = {name: 20 * np.log10(np.abs(value)) for name, value in sparameters.items()}
    for target in (0.5e9, 1e9, 2e9, 4e9):
        index = int(np.argmin(np.abs(frequency - target)))
        print(f"plot_loss: {frequency[index] / 1e9:.2f} GHz  S21 {curves['victim'][index]:6.2f} dB  "
              f"NEXT {curves['next'][index]:6.1f} dB  FEXT {curves['fext'][index]:6.1f} dB")

    # draw
    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=100)
    giga = frequency / 1e9
    axes.plot(giga, curves["victim"], label="victim S21")
    axes.plot(giga, curves["next"], label="near-end crosstalk")
    axes.plot(giga, curves["fext"], label="far-end crosstalk")
    axes.axvline(1.0, color="grey", linewidth=0.8, linestyle=":")
    axes.set_xlim(0, 4)
    axes.set_ylim(-60, 0)
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("magnitude (dB, 45 ohm reference)")
    axes.set_title("Channel insertion loss and crosstalk")
    axes.grid(True, linewidth=0.4)
    axes.legend(loc="lower left", fontsize=8)
    figure.tight_layout()
    OUTPUT.parent.mkdir(exist_ok=True)
    figure.savefig(OUTPUT)
    print(f"plot_loss: wrote {OUTPUT} ({OUTPUT.stat().st_size // 1024} kB)")


if __name__ == "__main__":
    main()
