"""CI's report of each bench's CPU time"""

import importlib.util
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parents[1] / ".ci" / "bench_cpu.py"
spec = importlib.util.spec_from_file_location("bench_cpu", SCRIPT)
bench_cpu = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench_cpu)


def write(folder, bench, run, name, text):
    path = folder / "spec" / bench / run
    path.mkdir(parents=True)
    (path / name).write_text(text)


def test_sums_decks_and_commands(tmp_path):
    print("bench cpu: two deck corners, one with two reset runs, one command corner, one log without a time", flush=True)
    write(tmp_path, "tx", "tt", "run.log", "Total analysis time (seconds) = 10\nedge_fall_ps = 240\nTotal analysis time (seconds) = 290.5\n")
    write(tmp_path, "tx", "ss", "run.log", "Total analysis time (seconds) = 120\n")
    write(tmp_path, "lane", "tt", "command.log", "read_errors = 0\ncpu_s = 1620.25\n")
    write(tmp_path, "zq", "ff", "run.log", "pulldown_ohm = 39.4\n")
    found = bench_cpu.bench_seconds(tmp_path)
    assert found["tx"] == {"ss": 120.0, "tt": 300.5}
    assert found["lane"] == {"tt": 1620.25}
    assert found["zq"] == {"ff": None}


def test_report_names_a_run_without_a_time(tmp_path, capsys):
    write(tmp_path, "zq", "ff", "run.log", "pulldown_ohm = 39.4\n")
    write(tmp_path, "zq", "tt", "run.log", "Total analysis time (seconds) = 60\n")
    assert bench_cpu.main(["bench_cpu", str(tmp_path)]) == 0
    output = capsys.readouterr().out
    print(output)
    assert "zq" in output and "1.0 CPU min over 2 runs, no time in ff" in output


def test_missing_folder_fails(tmp_path, capsys):
    assert bench_cpu.main(["bench_cpu", str(tmp_path / "absent")]) == 1
    assert "no bench logs found" in capsys.readouterr().out


if __name__ == "__main__":
    pytest.main([__file__])
