"""Bench CPU times"""

import re
import sys
from collections import defaultdict
from pathlib import Path

DECK = re.compile(r"^Total analysis time \(seconds\) = ([\d.eE+-]+)", re.M)
COMMAND = re.compile(r"^cpu_s = ([\d.eE+-]+)", re.M)


def bench_seconds(folder):
    """{bench: {run: seconds or None}} from each run's log; None where the log gives no time."""
    found = defaultdict(dict)
    for run in sorted(path for path in folder.glob("spec/*/*") if path.is_dir()):
        deck, command = run / "run.log", run / "command.log"
        if deck.exists():
            times = DECK.findall(deck.read_text(errors="replace"))
        elif command.exists():
            times = COMMAND.findall(command.read_text(errors="replace"))
        else:
            continue
        # A deck that resets its circuit prints the time after each run, so every line is added up.
        found[run.parent.name][run.name] = sum(map(float, times)) if times else None
    return found


def main(argv):
    folder = Path(argv[1])
    print(f"ci: CPU time of each bench in {folder}")
    found = bench_seconds(folder)
    if not found:
        print("ci: no bench logs found")
        return 1
    total = 0.0
    for bench, runs in sorted(found.items()):
        known = [seconds for seconds in runs.values() if seconds is not None]
        missing = [run for run, seconds in runs.items() if seconds is None]
        total += sum(known)
        note = f", no time in {', '.join(missing)}" if missing else ""
        print(f"ci:   {bench:<10} {sum(known) / 60:7.1f} CPU min over {len(runs)} runs{note}")
    print(f"ci:   {'all':<10} {total / 60:7.1f} CPU min")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
