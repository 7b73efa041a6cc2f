"""Helpers for testing a bench's own measurement blocks"""

import re
import shutil
import subprocess

import pytest


def lift(text, markers):
    """The lines of a deck from its begin marker to its end marker, which must each stand once, in order."""
    begin, end = markers
    lines = text.split("\n")
    begins = [number for number, line in enumerate(lines) if line.strip() == begin]
    ends = [number for number, line in enumerate(lines) if line.strip() == end]
    if len(begins) != 1 or len(ends) != 1 or ends[0] <= begins[0]:
        raise ValueError(f"the block must stand once between '{begin}' and '{end}'")
    return "\n".join(lines[begins[0]:ends[0] + 1])


def run_deck(folder, name, text, timeout=300):
    """(exit code, every 'name = value' figure, error lines) of a deck run in batch mode; no ngspice fails."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True, timeout=timeout)
    output = done.stdout + done.stderr
    figures = {match[1]: float(match[2]) for match in re.finditer(r"(?m)^(\w+) = (\S+)$", output)}
    errors = [line for line in output.split("\n") if line.startswith("Error")]
    return done.returncode, figures, errors


def check_marker_needed(bench, markers, which):
    """A bench's marker stands once, and the block cannot be lifted without it."""
    print(f"{bench.name}: without '{markers[which]}'", flush=True)
    text = bench.read_text()
    assert text.count(markers[which]) == 1
    with pytest.raises(ValueError):
        lift(text.replace(markers[which], "* marker removed"), markers)
