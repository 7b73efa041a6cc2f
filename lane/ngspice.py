"""Running ngspice decks at the corner that signoff sets."""

import dataclasses
import os
import re
import subprocess
import sys
import threading
from pathlib import Path

ERROR = re.compile(r"^\s*(Error|ERROR|Fatal)\b|Timestep too small|simulation\(s\) aborted|"
                   r"Unable to open input file|no such vector|Too (few|many) parameters", re.M)
VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)(?=\s|$)", re.M)
VALUE_ANY = re.compile(r"^\s*(\S+)\s*=\s*([-+0-9.eE]+)(?=\s|$)", re.M)


class SimulationFailed(RuntimeError):
    pass


@dataclasses.dataclass(frozen=True)
class Corner:
    name: str
    vdd: float
    vddq: float
    temp: float
    header: Path
    netlist: Path
    folder: Path

    @classmethod
    def from_environment(cls):
        missing = [name for name in ("SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_VDDQ", "SIGNOFF_TEMP",
                                     "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR") if not os.environ.get(name)]
        if missing:
            raise SimulationFailed(f"not run by signoff: {', '.join(missing)} unset")
        return cls(os.environ["SIGNOFF_CORNER"], float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_VDDQ"]),
                   float(os.environ["SIGNOFF_TEMP"]), Path(os.environ["SIGNOFF_HEADER"]),
                   Path(os.environ["SIGNOFF_NETLIST"]), Path(os.environ["SIGNOFF_DIR"]))


ROOT = Path(__file__).resolve().parent.parent


# CPU of each thread's runs, so that block runs side by side are timed apart
_thread_usage = threading.local()


def run(corner, name, body, parents=()):
    """Run one deck in the corner's folder and return its log text; any ngspice error raises."""
    return run_timed(corner, name, body, parents)[0]


def run_timed(corner, name, body, parents=()):
    """Run one deck as run does, and return its log text and the CPU seconds that its ngspice process used."""
    deck = corner.folder / f"{name}.sp"
    log = corner.folder / f"{name}.log"
    lines = [f"* {name} at {corner.name}", f'.include "{corner.header}"', f'.include "{corner.netlist}"']
    lines += [f'.include "{ROOT / "circuits" / parent}.sp"' for parent in parents]
    lines += [f'.include "{path}"' for path in sorted((ROOT / "channel").glob("*.sp"))]
    deck.write_text("\n".join(lines) + "\n" + body.strip() + "\n.end\n")
    print(f"lane: running {name} at {corner.name}", flush=True)
    with open(log, "w") as stream:
        process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=corner.folder, stdout=stream,
                                   stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
        # Wait on this process alone, so that its own CPU time comes back even with runs side by side.
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    text = log.read_text(errors="replace")
    if process.returncode != 0 or (error := ERROR.search(text)):
        found = error.group(0).strip() if process.returncode == 0 else f"exit code {process.returncode}"
        raise SimulationFailed(f"{name}: ngspice failed ({found}); see {log}")
    seconds = usage.ru_utime + usage.ru_stime
    _thread_usage.seconds = thread_cpu_s() + seconds
    return text, seconds


def thread_cpu_s():
    """CPU seconds of the ngspice runs that this thread has waited on."""
    return getattr(_thread_usage, "seconds", 0.0)


def measures(text, names):
    """The named 'name = value' results of a log; a missing or failed one raises."""
    found = {match[1].lower(): float(match[2]) for match in VALUE.finditer(text)}
    missing = [name for name in names if name.lower() not in found]
    if missing:
        raise SimulationFailed(f"measures not found: {', '.join(missing)}")
    return {name: found[name.lower()] for name in names}


def report(figures):
    """Print each figure as the 'name = value' line that signoff reads."""
    for name, value in figures.items():
        print(f"{name} = {value:.6g}", flush=True)


def exit_with(main, name):
    """Run a script's main and exit with its status; a failed simulation or training, or a bad input, exits with 1."""
    try:
        sys.exit(main(sys.argv))
    except (RuntimeError, ValueError, OSError) as failure:
        print(f"{name}: failed: {failure}", flush=True)
        sys.exit(1)
