"""Hazpod VSSQ bounce bench"""

import dataclasses
import resource
from pathlib import Path

import numpy as np

from model import measure

from . import ngspice, zqcal
from .decks import bus

DRIVERS = 8
UI_S = 500e-12
PERIODS_UI = range(2, 9)

# Each edge's bounce dies out within about 2 UI, so one period of 4 UI or more holds its whole response.
# At 2 UI the edges overlap. VSSQ peaks on the first edge after the idle and reaches its lowest in the
# fifth period at tt, ss and ff, so that pattern runs six periods and the bench fails if the sixth still
# widens the range.
REPEATS = {2: 6, 3: 3}

# Each line is lossless at the channel's impedance and flight time. Loss and the even mode of eight
# coupled lines switching together only raise the impedance that a driver sees, so this line draws
# the largest and fastest current from VSSQ.
LINE_OHM = 45
LINE_DELAY_S = 350e-12
TERMINATION_OHM = 60
END_CAP_F = 200e-15
# The ESD diodes inside pod_driver hold the other 52 fF of the pad's 200 fF, as in the tx bench.
PAD_CAP_F = 148e-15

# Every pre-driver input comes through its own 1 kohm with 50 ps edges, as the lane drives the pin's inputs.
SOURCE_OHM = 1000
EDGE_S = 50e-12

# The run starts from its operating point, so VSSQ is checked for the whole lead-in before the enable step.
QUIET_S = 0.0
ENABLE_S = 1e-9
ENABLE_HOLD_S = 4e-9
SETTLED_V = 1e-3
# VDDQ rings with a period of about 60 ps at each edge, so the step stays at 10 ps. A 15 ps step read the
# worst VDDQ bounce 2.4 mV low against a 5 ps run.
STEP_S = 10e-12
# These looser tolerances save about 8 % of the Newton iterations and moved no case figure at tt by more
# than 0.2 mV against the defaults.
SOLVER_OPTIONS = "reltol=3e-3 abstol=1e-9"
# The last window ends two steps before the run does, so its end is read inside the run.
TAIL_S = 2 * STEP_S
DECAP_HZ = 10e6


@dataclasses.dataclass(frozen=True)
class Case:
    """A window of the run and the pattern that the eight drivers send in it; period 0 is the enable step."""

    name: str
    period_ui: int
    zeros_ui: int
    start_s: float
    stop_s: float

    @property
    def repeats(self):
        """Whole periods of the pattern in the window; the enable step counts as one."""
        if self.period_ui == 0:
            return 1
        return round((self.stop_s - self.start_s) / (self.period_ui * UI_S))


def pattern(period, zeros):
    """One period of the lockstep pattern: zeros UIs of zero on all eight drivers, then ones."""
    if not 0 < zeros < period:
        raise ValueError(f"a period of {period} UI can't hold {zeros} UI of zeros and a one")
    return [0] * zeros + [1] * (period - zeros)


def schedule(first_s):
    """The data stream from first_s and its cases, one after another, the shortest period first."""
    bits, cases = [], [Case("enable", 0, 0, ENABLE_S, first_s)]
    for period in sorted(PERIODS_UI):
        zeros = period // 2
        start = first_s + len(bits) * UI_S
        bits += pattern(period, zeros) * REPEATS.get(period, 1)
        cases.append(Case(f"period_{period}_zeros_{zeros}", period, zeros, start, first_s + len(bits) * UI_S))
    return bits, cases


def stream_pwl(bits, start_s, high_v):
    """PWL points of a stream that idles high; bit k starts at start_s + k UI."""
    points, level = [(0.0, 1)], 1
    for index, bit in enumerate(bits):
        if bit != level:
            edge = start_s + index * UI_S
            points += [(edge, level), (edge + EDGE_S, bit)]
            level = bit
    return " ".join(f"{time:.6g} {high_v * value:.4g}" for time, value in points)


def step_pwl(high, step_s, high_v):
    """PWL points of an input that rises at step_s if high is set, and otherwise stays low."""
    return f"0 0 {step_s:.6g} 0 {step_s + EDGE_S:.6g} {high_v if high else 0:.4g}"


def bounce_deck(vdd, codes, bits, first_s, stop_s, data_file):
    """Eight pod_drivers on the shared package and decap, each into its own line and DRAM termination."""
    pull_up, pull_down, slew = codes
    lines = ["* supplies, VDDQ and VSSQ through the package",
             "vsup_vdd vdd_tx 0 {vdd}", "vsup_vddq vddq_board 0 {vddq}", "xpackage vddq_board 0 vddq vssq package",
             "xdecap vddq vssq decap", "vsup_dram vddq_dram 0 {vddq}"]

    # step tx_en and the codes together
    steps = [("tx_en", 1), *((f"sr{bit}", slew >> bit & 1) for bit in range(2)),
             *((f"pu{bit}", pull_up >> bit & 1) for bit in range(6)), *((f"pd{bit}", pull_down >> bit & 1) for bit in range(6))]
    lines.append("* tx_en and codes")
    lines += [f"v{name} {name}_src 0 pwl({step_pwl(high, ENABLE_S, vdd)})" for name, high in steps]
    lines += ["* data and odt_en, NRZ with the upper data held low", f"vdin din_src 0 pwl({stream_pwl(bits, first_s, vdd)})",
              "vodt_en odt_en_src 0 0", "vdin_upper din_upper_src 0 0", "vpam3_en pam3_en_src 0 0"]

    # eight pins
    # ngspice refuses m on pod_driver, because its gate subcircuits take no parameters, so every pin is an instance.
    inputs = ["din", "din_upper", "pam3_en", "tx_en", "odt_en", "sr0", "sr1", *bus("pu", 6).split(), *bus("pd", 6).split()]
    for pin in range(DRIVERS):
        ports = " ".join(f"{name}_{pin}" for name in inputs)
        lines += [f"* pin {pin}", *(f"r{name}_{pin} {name}_src {name}_{pin} {SOURCE_OHM}" for name in inputs),
                  f"xdriver{pin} {ports} dq{pin} vdd_tx 0 vddq vssq vddq pod_driver",
                  f"cpad{pin} dq{pin} 0 {PAD_CAP_F:.4g}",
                  f"tline{pin} dq{pin} 0 far{pin} 0 z0={LINE_OHM} td={LINE_DELAY_S:.4g} rel=10",
                  f"rterm{pin} far{pin} vddq_dram {TERMINATION_OHM}",
                  f"cend{pin} far{pin} 0 {END_CAP_F:.4g}"]

    # run
    vectors = "v(vssq) v(vddq) v(dq0)"
    lines += [f".options klu {SOLVER_OPTIONS}", f".tran {STEP_S:.3g} {stop_s:.6g}", ".control", "set num_threads=1",
              f"save {vectors}", "run", f"wrdata {data_file} {vectors}", "rusage time", ".endc"]
    return "\n".join(lines)


def decap_deck():
    """The decap alone, driven by 1 A ac at DECAP_HZ on its operating point, for its capacitance."""
    return "\n".join(["* decap on its bias", "vbias bias 0 {vddq}", "rbias bias top 1meg", "iac 0 top dc 0 ac 1",
                      "xdecap top 0 decap", f".ac lin 1 {DECAP_HZ:g} {DECAP_HZ:g}", ".control", "set num_threads=1", "run",
                      f"let decap_pf = -1e12 / (2 * pi * {DECAP_HZ:g} * imag(v(top)))", "print decap_pf", ".endc"])


def extremes(time, values, start_s, stop_s):
    """Lowest and highest value between two instants, with both ends interpolated."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or values.shape != time.shape or time.size < 2:
        raise ValueError("time and values must be 1-D and of equal length, with two samples at least")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise ValueError("a sample is not finite")
    if np.any(np.diff(time) < 0):
        raise ValueError("time must not decrease")
    if not time[0] <= start_s < stop_s <= time[-1]:
        raise ValueError(f"window {start_s:.4g} to {stop_s:.4g} s is empty or outside the run "
                         f"({time[0]:.4g} to {time[-1]:.4g} s)")
    inside = values[(time > start_s) & (time < stop_s)]
    ends = np.interp([start_s, stop_s], time, values)
    window = np.concatenate((inside, ends))
    return float(window.min()), float(window.max())


def peak_to_peak(time, values, start_s, stop_s):
    """Highest less lowest value between two instants, with both ends interpolated."""
    low, high = extremes(time, values, start_s, stop_s)
    return high - low


def worst(figures):
    """The name and value of the largest figure; a missing or non-finite figure raises."""
    if not figures:
        raise ValueError("no figures to choose from")
    bad = [name for name, value in figures.items() if not np.isfinite(value)]
    if bad:
        raise ValueError(f"non-finite figure: {', '.join(bad)}")
    name = max(figures, key=figures.get)
    return name, figures[name]


def read_run(path):
    """Time, VSSQ, VDDQ and pad 0 of the run's data file; a missing or garbled file raises."""
    try:
        return measure.read_waveforms(path, ["vssq", "vddq", "dq0"])
    except (OSError, ValueError) as failure:
        raise ngspice.SimulationFailed(f"{Path(path).name}: {failure}") from None


def check_settled(wave):
    """VSSQ must hold still before the enable step, or the start-up is still in the figures."""
    quiet = peak_to_peak(wave["time"], wave["vssq"], QUIET_S, ENABLE_S)
    if quiet > SETTLED_V:
        raise ngspice.SimulationFailed(f"VSSQ moved {quiet * 1e3:.2f} mV before the enable step")


def check_stopped_growing(wave, case):
    """VSSQ in a repeated case's last period must stay within its range over the periods before, or the
    pattern ends while its bounce still grows."""
    if case.repeats < 2:
        raise ValueError(f"{case.name} holds one period, so it has no earlier periods to compare with")
    last_s = case.stop_s - case.period_ui * UI_S
    low, high = extremes(wave["time"], wave["vssq"], case.start_s, last_s)
    last_low, last_high = extremes(wave["time"], wave["vssq"], last_s, case.stop_s)
    if last_low < low or last_high > high:
        raise ngspice.SimulationFailed(
            f"VSSQ in the last period of {case.name} ({last_low * 1e3:.1f} to {last_high * 1e3:.1f} mV) leaves the range "
            f"of the periods before ({low * 1e3:.1f} to {high * 1e3:.1f} mV), so the bounce still grows")


def bounce(wave, cases):
    """Peak-to-peak VSSQ and VDDQ of every case, by name."""
    vssq = {case.name: peak_to_peak(wave["time"], wave["vssq"], case.start_s, case.stop_s) for case in cases}
    vddq = {case.name: peak_to_peak(wave["time"], wave["vddq"], case.start_s, case.stop_s) for case in cases}
    return vssq, vddq


def cpu_seconds():
    """CPU time of this script and every ngspice run it waited for."""
    return sum(usage.ru_utime + usage.ru_stime for usage in (resource.getrusage(resource.RUSAGE_SELF),
                                                              resource.getrusage(resource.RUSAGE_CHILDREN)))


def main(argv):
    corner = ngspice.Corner.from_environment()

    # codes from the ZQ search on this corner's tables
    result = zqcal.zq_tables(corner).expected_codes()
    if result.outcome != "done":
        raise ngspice.SimulationFailed(f"the ZQ search ended {result.outcome}, so the drivers have no codes")
    codes = (result.pu, result.pd, result.sr)
    print(f"sso: codes pu {result.pu}, pd {result.pd}, sr {result.sr}", flush=True)

    # decap
    decap_pf = ngspice.measures(ngspice.run(corner, "sso_decap", decap_deck()), ["decap_pf"])["decap_pf"]

    # eight drivers through every case
    first_s = ENABLE_S + ENABLE_HOLD_S
    bits, cases = schedule(first_s)
    stop_s = cases[-1].stop_s + TAIL_S
    print(f"sso: {len(cases)} cases over {stop_s * 1e9:.1f} ns", flush=True)
    _, seconds = ngspice.run_timed(corner, "sso", bounce_deck(corner.vdd, codes, bits, first_s, stop_s, "sso.txt"),
                                   ["pod_driver"])
    wave = read_run(corner.folder / "sso.txt")
    print(f"sso: eight drivers took {seconds:.0f} CPU s", flush=True)
    check_settled(wave)

    # worst case
    vssq, vddq = bounce(wave, cases)
    for case in cases:
        print(f"sso: {case.name}: VSSQ {vssq[case.name] * 1e3:.1f} mV, VDDQ {vddq[case.name] * 1e3:.1f} mV peak to peak",
              flush=True)
    name, vssq_pp = worst(vssq)
    chosen = next(case for case in cases if case.name == name)
    print(f"sso: worst VSSQ bounce in {name}", flush=True)
    if chosen.repeats > 1:
        check_stopped_growing(wave, chosen)
        print(f"sso: VSSQ in the last of the {chosen.repeats} periods of {name} stays within the periods before",
              flush=True)
    ngspice.report({"vssq_pp_mv": vssq_pp * 1e3, "vddq_pp_mv": worst(vddq)[1] * 1e3, "decap_pf": decap_pf,
                    "worst_period_ui": chosen.period_ui, "worst_zeros_ui": chosen.zeros_ui,
                    "pull_up_code": result.pu, "pull_down_code": result.pd, "slew_code": result.sr, "cpu_s": cpu_seconds()})
    return 0


if __name__ == "__main__":
    ngspice.exit_with(main, "sso")
