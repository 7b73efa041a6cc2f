"""Hazpod ZQ calibration on the logic, measured on transistors."""

from model.zq import CODES
from tb import train

from . import ngspice, run, zqcal

PULL_DOWN_LEGS = 6
PULL_UP_LEGS = 4


def gates(code, active_low):
    return " ".join(("0" if code >> bit & 1 else "gate_high") if active_low else ("gate_high" if code >> bit & 1 else "0")
                    for bit in range(6))


def driver_deck(pull_up_code, pull_down_code):
    """The driver's six pull-down and four pull-up legs at VDDQ/2, on the logic's codes."""
    lines = ["* legs at VDDQ/2", "vsup_vddq vddq 0 {vddq}",
             "* gate level through 1 kohm", "vgate_high gate_source 0 {vddq}", "rgate_high gate_source gate_high 1k",
             "vpad_down pad_down 0 {vddq/2}", "vpad_up pad_up 0 {vddq/2}"]
    lines += [f"xdown{leg} pad_down {gates(pull_down_code, False)} 0 leg_pd" for leg in range(PULL_DOWN_LEGS)]
    lines += [f"xup{leg} pad_up {gates(pull_up_code, True)} vddq leg_pu" for leg in range(PULL_UP_LEGS)]
    lines += [".control", "set num_threads=1", "op", "let pulldown_ohm = (v(vddq)/2)/(-i(vpad_down))",
              "let termination_ohm = (v(vddq)/2)/i(vpad_up)", "print pulldown_ohm termination_ohm", ".endc"]
    return "\n".join(lines)


def toggle_deck(pull_up_code, pull_down_code):
    """The comparator on transistors at the logic's codes and at the next code of each search's direction.

    Each decision is one transient from the operating point, read just before the second clock edge.
    """
    cases = [(0, pull_up_code - 1, pull_down_code), (0, pull_up_code, pull_down_code),
             (1, pull_up_code, pull_down_code), (1, pull_up_code, pull_down_code + 1)]
    lines = [*zqcal.comparator_bench(), ".control", "set num_threads=1", "let aborted_runs = 0",
             "op", "let supply_now = v(vddq)", 'set supply = "$&supply_now"', "setplot const", "let vq = $supply"]
    for index, (select, pull_up, pull_down) in enumerate(cases):
        if not (0 <= pull_up < CODES and 0 <= pull_down < CODES):
            lines.append(f"echo decision_{index} = -1")
            continue
        lines += [f"let level = {select}*vq", "alter vsel dc = $&level"]
        for bit in range(6):
            lines += [f"let level = {pull_up >> bit & 1}*vq", f"alter vpu{bit} dc = $&level",
                      f"let level = {pull_down >> bit & 1}*vq", f"alter vpd{bit} dc = $&level"]
        lines += [*zqcal.decide(), f"let decision_{index} = $cmp_now gt vq/2", f"print decision_{index}"]
    lines += ["print aborted_runs", "rusage time", ".endc"]
    return "\n".join(lines), cases


def toggle_misses(text, cases):
    """Codes of the logic where the transistor comparator does not toggle: the pull-up must read high at its code
    and low one code weaker, the pull-down high at its code and low one code stronger. A neighbour past the end
    of the range reads -1 and counts as toggled."""
    decisions = ngspice.measures(text, [f"decision_{index}" for index in range(len(cases))] + ["aborted_runs"])
    if decisions["aborted_runs"]:
        raise ngspice.SimulationFailed(f"zq_toggle: {decisions['aborted_runs']:.0f} decisions ended early")
    value = [int(decisions[f"decision_{index}"]) for index in range(len(cases))]
    misses = int(value[0] not in (-1, 0) or value[1] != 1) + int(value[2] != 1 or value[3] not in (-1, 0))
    return misses, value


def main(argv):
    corner = ngspice.Corner.from_environment()
    zq, _, decision_ns = zqcal.zq_tables_timed(corner)

    # calibrate on the logic
    training = train.run(corner.folder / "logic_zq", zq=zq, steps=("zq",))
    outcome = training.status["zq"]
    print(f"zq: the logic's ZQ step ended {outcome}: pu_code {training.pu_code}, pd_code {training.pd_code}, "
          f"sr_code {training.sr_code}", flush=True)

    # driver at the logic's codes
    text = ngspice.run(corner, "zq_driver", driver_deck(training.pu_code, training.pd_code), ["zq_cal"])
    legs = ngspice.measures(text, ["pulldown_ohm", "termination_ohm"])

    # comparator on transistors at those codes
    deck, cases = toggle_deck(training.pu_code, training.pd_code)
    misses, decisions = toggle_misses(ngspice.run(corner, "zq_toggle", deck, ["zq_cal"]), cases)
    print(f"zq: transistor decisions at pu_code - 1 and pu_code, pd_code and pd_code + 1: {decisions}", flush=True)

    ngspice.report({**legs, "pull_up_code": training.pu_code, "pull_down_code": training.pd_code,
                    "slew_code": training.sr_code, "zq_done": int(outcome == "done"),
                    "comp_offset_mv": zq.offset_v * 1e3, "decision_ns": decision_ns, "toggle_misses": misses, "cpu_s": run.cpu_seconds()})
    return 0


if __name__ == "__main__":
    ngspice.exit_with(main, "zq")
