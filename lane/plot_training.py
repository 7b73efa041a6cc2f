# Generates doc/training_trace.png from the training trace of a lane run
"""Pin 0's training on the link model: codes and checker errors against time."""

import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

WORD_NS = 8.0
PATH_NAMES = ("even high", "even low", "odd high", "odd low")


def load(path):
    """The trace's code changes, delay sweep and step starts; a trace without them is refused."""
    data = json.loads(Path(path).read_text())
    for key in ("codes", "delay", "steps"):
        if not isinstance(data.get(key), list) or not data[key]:
            raise ValueError(f"{path}: no {key} in the trace")
    return data


def window(trace, step):
    """Pin 0's span of one step in word clocks: from the step's start to its last code change."""
    starts = [time for time, name in trace["steps"] if name == step]
    if not starts:
        raise ValueError(f"the trace has no {step} step")
    later = [time for time, name in trace["steps"] if time > starts[0]]
    end = min(later) if later else trace["codes"][-1][0] + 1
    changes = [row[0] for row in trace["codes"] if starts[0] <= row[0] < end]
    return starts[0], (max(changes) if changes else starts[0]) + 8


def steps_of(codes, start, end):
    """Each code column as a step plot over [start, end]: (times, columns)."""
    inside = [row for row in codes if start <= row[0] <= end]
    before = [row for row in codes if row[0] < start]
    rows = ([[start, *before[-1][1:]]] if before else []) + inside
    times = [row[0] for row in rows] + [end]
    return times, [[row[column] for row in rows] + [rows[-1][column]] for column in range(1, len(rows[0]))]


def microseconds(times):
    return [time * WORD_NS / 1e3 for time in times]


def main(argv):
    source = Path(argv[1]) if len(argv) > 1 else Path("build/signoff/hazpod/spec/lane/tt/logic/trace.json")
    output = Path(argv[2]) if len(argv) > 2 else Path("doc/training_trace.png")
    print(f"plot_training: reading {source}", flush=True)
    trace = load(source)
    figure, (sweep_axis, threshold_axis) = plt.subplots(2, 1, figsize=(8, 5.6))

    # delay sweep with the checker's errors at each code
    start, end = window(trace, "delay")
    times, columns = steps_of(trace["codes"], start, end)
    sweep_axis.step(microseconds(times), columns[0], where="post", color="tab:purple", label="dly_code")
    sweep_axis.set_ylabel("dly_code")
    error_axis = sweep_axis.twinx()
    error_axis.bar(microseconds(row[0] for row in trace["delay"]), [row[2] for row in trace["delay"]],
                   width=0.08, color="tab:red", alpha=0.7)
    error_axis.set_ylabel("checker errors in 128 bits", color="tab:red")
    sweep_axis.set_title("read delay sweep", fontsize=9)

    # threshold adaptation, one level of one path at a time
    start, end = window(trace, "vth")
    times, columns = steps_of(trace["codes"], start, end)
    for path in range(4):
        threshold_axis.step(microseconds(times), columns[1 + path], where="post", label=PATH_NAMES[path],
                            linewidth=0.9)
    threshold_axis.set_ylabel("vth code")
    threshold_axis.set_title("threshold adaptation: each path tracks its upper and lower level, then takes the mean",
                             fontsize=9)
    threshold_axis.legend(fontsize=7, ncol=4, loc="lower right")

    for axis in (sweep_axis, threshold_axis):
        axis.set_xlabel("time from start of training (us)")
        axis.grid(alpha=0.3)
    figure.suptitle("training of pin 0 on the link model, tt lane", fontsize=9)
    figure.tight_layout()
    figure.savefig(output, dpi=72)
    print(f"plot_training: wrote {output}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
