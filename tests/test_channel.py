# Channel, DRAM end and their ngspice helpers

import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(ROOT / "channel"))

import response  # noqa: E402

WINDOW = 20e-9  # the pulse tail is under 0.05% of its peak by then
TOP = 32e9
WIDTH = 500e-12
EDGE = 50e-12
START = 100e-12
TOLERANCE = 0.02  # of the pulse peak; a 10 ps shift already gives 3.7%


def require_ngspice():
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH, so the channel checks cannot run", pytrace=False)


@pytest.fixture(scope="module")
def sweep(tmp_path_factory):
    require_ngspice()
    folder = tmp_path_factory.mktemp("channel_ac")
    points = int(round(TOP * WINDOW))
    print(f"channel: ac sweep, {points + 1} points to {TOP / 1e9:g} GHz", flush=True)
    frequency, sparameters = response.ac_response(f"lin {points + 1} 0 {TOP:g}", folder)
    assert np.allclose(frequency, np.arange(points + 1) / WINDOW, rtol=1e-9, atol=1e-3)
    return frequency, sparameters


def mismatch(wave, reference):
    return np.max(np.abs(wave - reference)) / np.max(wave)


def test_insertion_loss(sweep):
    frequency, sparameters = sweep
    loss = -20 * np.log10(np.abs(sparameters["victim"]))
    phase = np.unwrap(np.angle(sparameters["victim"]))
    for target in (0.5e9, 1e9, 2e9):
        index = int(np.argmin(np.abs(frequency - target)))
        print(f"channel: loss {loss[index]:.2f} dB, phase delay "
              f"{-phase[index] / (2 * np.pi * target) * 1e12:.0f} ps at {target / 1e9:g} GHz")

    one = int(np.argmin(np.abs(frequency - 1e9)))
    assert frequency[one] == pytest.approx(1e9)
    assert loss[one] == pytest.approx(8.0, abs=0.5)
    assert 400e-12 < -phase[one] / (2 * np.pi * 1e9) < 600e-12


def test_pulse_matches_fft(sweep, tmp_path):
    frequency, sparameters = sweep
    print("channel: transient pulse run", flush=True)
    time, wave = response.pulse_response(WIDTH, EDGE, START, WINDOW, 1e-12, tmp_path)

    # compare on the FFT's own time grid
    transfer = sparameters["victim"] / 2
    grid, reference = response.fft_reference(transfer, 1 / WINDOW, WIDTH, EDGE, START)
    simulated = np.interp(grid, time, wave)
    error = mismatch(simulated, reference)
    print(f"channel: peak {reference.max():.4f} V at {grid[reference.argmax()] * 1e12:.0f} ps, "
          f"largest difference {100 * error:.2f}% of peak", flush=True)
    assert error < TOLERANCE

    # make sure the comparison can see a gain or delay error
    doubled = mismatch(simulated, 2 * reference)
    late = response.fft_reference(transfer * np.exp(-2j * np.pi * frequency * 25e-12),
                                  1 / WINDOW, WIDTH, EDGE, START)[1]
    shifted = mismatch(simulated, late)
    print(f"channel: doubled reference {100 * doubled:.1f}%, 25 ps late {100 * shifted:.1f}%")
    assert doubled > TOLERANCE
    assert shifted > TOLERANCE


def test_good_output_parses():
    table = response.read_table(CASES / "channel_ac_good.txt", response.AC_COLUMNS)
    assert table.shape == (3, 7)


@pytest.mark.parametrize("case", ["channel_ac_truncated.txt", "channel_ac_garbled.txt",
                                  "channel_ac_nan.txt", "channel_ac_columns.txt",
                                  "channel_ac_short.txt", "channel_ac_order.txt",
                                  "channel_ac_empty.txt", "channel_ac_absent.txt"])
def test_bad_output_raises(case):
    print(f"channel: reading {case}")
    with pytest.raises(response.SpiceError):
        response.read_table(CASES / case, response.AC_COLUMNS)


def test_failed_run_raises(tmp_path):
    require_ngspice()
    print("channel: deck with a missing include")
    deck = (CASES / "channel_missing_include.cir").read_text()
    with pytest.raises(response.SpiceError):
        response.run_deck(deck, tmp_path, "channel_missing")
    with pytest.raises(response.SpiceError):
        response.read_table(tmp_path / "channel_missing.txt", ["frequency", "v(v_far)", "v(v_far)"])


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    print("channel: ac sweep and check with PATH emptied")
    monkeypatch.setenv("PATH", "")
    with pytest.raises(FileNotFoundError):
        response.ac_response("lin 11 0 1e9", tmp_path)
    with pytest.raises(pytest.fail.Exception, match="ngspice is not on PATH"):
        require_ngspice()


DRAM_BENCH = """dram end bench
.include {model}
vsupply vddq 0 1.2
vdata data 0 pwl(0 0 1n 0 1.02n 1.2 3n 1.2 3.02n 0)
venable oe 0 {enable}
xdram pad data data oe vddq 0 dram_end
rload pad {load} {resistance}
.tran 1p 5n 0 1p
.control
set wr_vecnames
set wr_singlescale
run
wrdata {output} v(pad) v(xdram.drive)
.endc
.end
"""


def dram_run(folder, name, enable, load, resistance):
    text = DRAM_BENCH.format(model=ROOT / "channel" / "dram_end.sp", enable=enable,
                             load=load, resistance=resistance, output=f"{name}.txt")
    response.run_deck(text, folder, name)
    table = response.read_table(folder / f"{name}.txt", ["time", "v(pad)", "v(xdram.drive)"],
                                min_rows=100)
    return table[:, 0], table[:, 1], table[:, 2]


def crossing(time, wave, level, rising):
    index = np.flatnonzero((wave[:-1] < level) & (wave[1:] >= level) if rising
                           else (wave[:-1] > level) & (wave[1:] <= level))
    assert index.size, f"no crossing of {level}"
    i = index[0]
    return time[i] + (level - wave[i]) * (time[i + 1] - time[i]) / (wave[i + 1] - wave[i])


def test_dram_end(tmp_path):
    require_ngspice()
    print("channel: dram_end read into 60 ohm termination", flush=True)
    time, pad, drive = dram_run(tmp_path, "dram_read", 1.2, "vddq", 60)
    low = np.interp(0.9e-9, time, pad)
    high = np.interp(2.9e-9, time, pad)
    rise = crossing(time, drive, 0.9, True) - crossing(time, drive, 0.1, True)
    fall = crossing(time, drive, 0.1, False) - crossing(time, drive, 0.9, False)
    print(f"channel: low {low / 1.2:.3f} VDDQ, high {high / 1.2:.3f} VDDQ, "
          f"drive edges {rise * 1e12:.1f} and {fall * 1e12:.1f} ps")
    assert low / 1.2 == pytest.approx(0.40, abs=0.005)
    assert high / 1.2 == pytest.approx(1.00, abs=0.005)
    assert 70e-12 < rise < 90e-12
    assert 70e-12 < fall < 90e-12

    print("channel: dram_end write, termination only", flush=True)
    time, pad, _ = dram_run(tmp_path, "dram_write", 0, 0, 40)
    assert np.allclose(pad[time > 0.1e-9] / 1.2, 0.40, atol=0.005)


DRAM_PAM3_BENCH = """dram end bench, three levels
.include {model}
vsupply vddq 0 1.2
vdata data 0 pwl(0 0 1n 0 1.02n 1.2 7n 1.2 7.02n 0)
vupper upper 0 pwl(0 0 3n 0 3.02n 1.2 5n 1.2 5.02n 0)
venable oe 0 1.2
xdram pad data upper oe vddq 0 dram_end
rload pad vddq 60
.tran 1p 9n 0 1p
.control
set wr_vecnames
set wr_singlescale
run
wrdata {output} v(pad)
.endc
.end
"""


def test_dram_end_three_levels(tmp_path):
    require_ngspice()
    print("channel: dram_end read of low, mid, high, mid, low into 60 ohm termination", flush=True)
    text = DRAM_PAM3_BENCH.format(model=ROOT / "channel" / "dram_end.sp", output="dram_pam3.txt")
    response.run_deck(text, tmp_path, "dram_pam3")
    table = response.read_table(tmp_path / "dram_pam3.txt", ["time", "v(pad)"], min_rows=100)
    levels = [np.interp(instant, table[:, 0], table[:, 1]) / 1.2 for instant in (0.9e-9, 2.9e-9, 4.9e-9, 6.9e-9, 8.9e-9)]
    print("channel: levels " + ", ".join(f"{level:.3f}" for level in levels) + " VDDQ")
    assert levels == pytest.approx([0.40, 0.70, 1.00, 0.70, 0.40], abs=0.005)
