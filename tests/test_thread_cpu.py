"""CPU of ngspice runs timed by thread"""

import threading
from types import SimpleNamespace

import pytest

from lane import ngspice


class FakeProcess:
    def __init__(self, *args, **kwargs):
        self.pid = 1
        self.returncode = None


def fake_runs(monkeypatch, tmp_path, seconds_by_thread, fail=False):
    """Replace ngspice by a process whose own usage depends on the calling thread."""
    def wait4(pid, options):
        seconds = seconds_by_thread[threading.current_thread().name]
        usage = SimpleNamespace(ru_utime=seconds * 0.75, ru_stime=seconds * 0.25)
        return pid, (1 << 8) if fail else 0, usage
    monkeypatch.setattr(ngspice.subprocess, "Popen", FakeProcess)
    monkeypatch.setattr(ngspice.os, "wait4", wait4)
    header = tmp_path / "header.spice"
    header.write_text("")
    return SimpleNamespace(folder=tmp_path, name="tt", header=header, netlist=header)


def run_in_thread(corner, name, runs, found):
    def body():
        start = ngspice.thread_cpu_s()
        for index in range(runs):
            ngspice.run(corner, f"{name}{index}", "* deck")
        found[name] = ngspice.thread_cpu_s() - start
    thread = threading.Thread(target=body, name=name)
    thread.start()
    return thread


@pytest.mark.parametrize("first, second", [(3.0, 11.0), (11.0, 3.0)])
def test_each_thread_counts_its_own_runs(monkeypatch, tmp_path, first, second):
    print("timing ngspice runs in two threads side by side")
    corner = fake_runs(monkeypatch, tmp_path, {"a": first, "b": second})
    found = {}
    threads = [run_in_thread(corner, "a", 2, found), run_in_thread(corner, "b", 1, found)]
    for thread in threads:
        thread.join()
    assert found["a"] == pytest.approx(2 * first)
    assert found["b"] == pytest.approx(second)


def test_the_calling_thread_sees_none_of_the_others(monkeypatch, tmp_path):
    print("a run in another thread leaves this thread's count alone")
    corner = fake_runs(monkeypatch, tmp_path, {"other": 5.0})
    before = ngspice.thread_cpu_s()
    run_in_thread(corner, "other", 1, {}).join()
    assert ngspice.thread_cpu_s() == before


def test_a_failed_run_raises(monkeypatch, tmp_path):
    print("a run that exits non-zero raises")
    corner = fake_runs(monkeypatch, tmp_path, {threading.current_thread().name: 1.0}, fail=True)
    with pytest.raises(ngspice.SimulationFailed):
        ngspice.run(corner, "broken", "* deck")
