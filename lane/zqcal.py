"""ZQ comparator tables at the lane's corner"""

import numpy as np

from model.zq import CODES, REFERENCE_OHM, ZqModel

from . import ngspice

OFFSET_WINDOW_V = 0.02
OFFSET_STEPS = 8
# the decision run ends 1.45 ns after the clock edge it times
DECISION_WINDOW_NS = 1.45
DIFFERENCE = "v(xzq.xcomp.sense)-v(xzq.xcomp.vref)"


def code_bit(node, bit):
    """A behavioural source level for one bit of the integer code that node's voltage carries."""
    weight = 2 ** bit
    return f"{{vddq}}*(floor((v({node})+0.5)/{weight})-2*floor((v({node})+0.5)/{2 * weight}))"


def table_deck(vddq):
    """One zq_cal whose pu and pd codes follow two swept sources: every pu code at sel 0, then every pu and
    pd code at sel 1.

    Each point of a dc sweep starts from the last one, so the 4096 points of the replica table cost
    far less than as many operating points.
    """
    lines = ["* supplies and bias", "vsup_vdd vdd 0 {vdd}", "vsup_vddq vddq 0 {vddq}", "iref vdd iref 50u",
             "xbias iref vbn vbp vdd 0 bias", "* clock held low and select, through their sources' 50 ohm and 1 kohm",
             "vclock clock_source 0 0", "rclock clock_source clk 50", "vsel sel_src 0 0", "rsel sel_src sel 1k",
             "* codes from the swept sources, each bit through 1 kohm", "vpu_code pu_code 0 0", "vpd_code pd_code 0 0"]
    for name in ("pu", "pd"):
        lines += [f"b{name}{bit} {name}{bit}_src 0 v={code_bit(f'{name}_code', bit)}" for bit in range(6)]
        lines += [f"r{name}{bit} {name}{bit}_src {name}{bit} 1k" for bit in range(6)]
    lines += ["* reference resistor on the pad",
              "xzq zq pu0 pu1 pu2 pu3 pu4 pu5 pd0 pd1 pd2 pd3 pd4 pd5 sel clk vbn cmp vdd 0 vddq 0 zq_cal",
              f"rreference zq 0 {REFERENCE_OHM:g}"]
    lines += [".control", "set num_threads=1",
              f"dc vpu_code 0 {CODES - 1} 1", f"wrdata zq_pad.txt v(pu_code) {DIFFERENCE}",
              f"alter vsel dc = {vddq:.6g}",
              f"dc vpd_code 0 {CODES - 1} 1 vpu_code 0 {CODES - 1} 1",
              f"wrdata zq_replica.txt v(pu_code) v(pd_code) {DIFFERENCE}", "rusage time", ".endc"]
    return "\n".join(lines)


def comparator_bench(reference_v="0"):
    """zq_cal clocked at 125 MHz with its reference resistor on the pad, its codes and select each from a
    source through 1 kohm (vpu0 to vpu5, vpd0 to vpd5, vsel, all at 0 V), the reference returning through
    vreturn at reference_v, and a logic input on cmp, up to the control block."""
    lines = ["* supplies and bias", "vsup_vdd vdd 0 {vdd}", "vsup_vddq vddq 0 {vddq}",
             "iref vdd iref 50u", "ciref iref 0 1p", "xbias iref vbn vbp vdd 0 bias",
             "* clock at 125 MHz through 50 ohm, first rising edge at 1 ns",
             "vclock_source clock_source 0 pulse(0 {vdd} 1n 100p 100p 3.9n 8n)", "rclock clock_source clk 50",
             "* codes and select through 1 kohm", "vsel sel_src 0 0", "rsel sel_src sel 1k"]
    for name in ("pu", "pd"):
        lines += [f"v{name}{bit} {name}{bit}_src 0 0" for bit in range(6)]
        lines += [f"r{name}{bit} {name}{bit}_src {name}{bit} 1k" for bit in range(6)]
    lines += ["* reference resistor, returned through a source so the pad can be set directly",
              "xzq zq pu0 pu1 pu2 pu3 pu4 pu5 pd0 pd1 pd2 pd3 pd4 pd5 sel clk vbn cmp vdd 0 vddq 0 zq_cal",
              f"rreference zq reference_return {REFERENCE_OHM:g}", f"vreturn reference_return 0 {reference_v}",
              "cboard zq 0 2p",
              "* load cmp with a logic input",
              "xmload_n cmp_load cmp 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u",
              "xmload_p cmp_load cmp vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u"]
    return lines


def decide(prefix=""):
    """Control lines for one decision: a transient from the operating point, with cmp read just before the
    second clock edge into the string variable cmp_now and a count of runs that ended early."""
    return [f"{prefix}tran 10p 8.8n 0 20p",
            f"{prefix}let cmp_end = v(cmp)[length(v(cmp))-1]", f"{prefix}let time_end = time[length(time)-1]",
            f'{prefix}set cmp_now = "$&cmp_end"', f'{prefix}set time_now = "$&time_end"',
            f"{prefix}destroy all", f"{prefix}setplot const",
            f"{prefix}if $time_now lt 8.7n", f"{prefix}  let aborted_runs = aborted_runs + 1", f"{prefix}end"]


def offset_deck():
    """The comparator's trip point on the pad, by bisection of the pad level with every pull-up segment off, and
    the time of one decision at 2 mV overdrive.

    Both ends of the window are decided first, so that a trip point outside it fails instead of reading
    as the end. For the decision time the pad steps up by 12 mV just after the first clock edge, as after a
    code change, and the second edge must flip the output.
    """
    lines = comparator_bench("{vddq/2}")
    lines += [".control", "set num_threads=1",
              "* read the supply and the reference",
              "op", "let supply_now = v(vddq)", "let reference_now = v(xzq.xcomp.vref)",
              'set supply = "$&supply_now"', 'set reference = "$&reference_now"', "setplot const",
              "let vq = $supply", "let vref_level = $reference",
              "* decide at both ends, then bisect",
              f"let low = {-OFFSET_WINDOW_V}", f"let high = {OFFSET_WINDOW_V}",
              "let aborted_runs = 0", "let low_end = -1", "let high_end = -1", "let count = -2",
              f"while count lt {OFFSET_STEPS}",
              "  let middle = (low + high)/2",
              "  if count eq -2", "    let middle = low", "  end",
              "  if count eq -1", "    let middle = high", "  end",
              "  let level = vq/2 + middle", "  alter vreturn dc = $&level",
              *decide("  "),
              "  let decision = $cmp_now gt vq/2",
              "  if count eq -2", "    let low_end = decision", "  end",
              "  if count eq -1", "    let high_end = decision", "  end",
              "  if count ge 0", "    if decision", "      let high = middle", "    else", "      let low = middle",
              "    end", "  end",
              "  let count = count + 1",
              "end",
              "let trip = vq/2 + (low + high)/2",
              "let offset_v = trip - vref_level",
              "print offset_v low_end high_end aborted_runs",
              "* time one decision at 2 mV overdrive",
              "let start = trip - 0.01", "let finish = trip + 0.002",
              "alter @vreturn[pwl] = [ 0 $&start 1.05n $&start 1.15n $&finish ]",
              "tran 1p 10.5n 0 5p",
              "let rising = (v(cmp) gt vq/2)*(time gt 9.05n)",
              "let crossing = vecmin(time + 1 - rising)",
              "let decision_ns = (crossing - 9.05n)*1e9",
              "print decision_ns", "rusage time", ".endc"]
    return "\n".join(lines)


def read_sweep(path, grid):
    """The last vector of a wrdata file, checked against the code grid that the vectors before it must hold."""
    columns = 2 * (grid.shape[1] + 1)
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as failure:
        raise ngspice.SimulationFailed(f"{path.name}: unreadable ({failure})") from None
    if data.shape != (grid.shape[0], columns) or not np.all(np.isfinite(data)):
        raise ngspice.SimulationFailed(f"{path.name}: {data.shape} values where {(grid.shape[0], columns)} "
                                       "finite ones were expected")
    codes = data[:, 1:columns - 2:2]
    if not np.allclose(codes, grid, atol=1e-6):
        raise ngspice.SimulationFailed(f"{path.name}: the sweep's codes are not in the expected order")
    return data[:, -1]


def zq_tables_timed(corner):
    """The ZQ model on transistors, the CPU seconds of its runs and the comparator's decision time in ns."""
    _, table_seconds = ngspice.run_timed(corner, "zq_tables", table_deck(corner.vddq), ["zq_cal"])
    codes = np.arange(CODES)
    pad_v = read_sweep(corner.folder / "zq_pad.txt", codes[:, None])
    pairs = np.array([(pu, pd) for pu in codes for pd in codes])
    replica_v = read_sweep(corner.folder / "zq_replica.txt", pairs).reshape(CODES, CODES)

    text, offset_seconds = ngspice.run_timed(corner, "zq_offset", offset_deck(), ["zq_cal"])
    figures = ngspice.measures(text, ["offset_v", "low_end", "high_end", "aborted_runs", "decision_ns"])
    if figures["aborted_runs"]:
        raise ngspice.SimulationFailed(f"zq_offset: {figures['aborted_runs']:.0f} decisions ended early")
    if figures["low_end"] != 0 or figures["high_end"] != 1:
        raise ngspice.SimulationFailed(f"zq_offset: the trip point lies outside +-{OFFSET_WINDOW_V * 1e3:.0f} mV")
    if not 0 < figures["decision_ns"] < DECISION_WINDOW_NS:
        raise ngspice.SimulationFailed(f"zq_offset: the comparator did not decide within {DECISION_WINDOW_NS} ns "
                                       "of the clock edge at 2 mV overdrive")

    seconds = table_seconds + offset_seconds
    print(f"lane: ZQ tables in {table_seconds:.1f} CPU s, and the comparator's offset ({figures['offset_v'] * 1e3:.2f} mV) "
          f"and decision time ({figures['decision_ns']:.2f} ns at 2 mV) in {offset_seconds:.1f} CPU s", flush=True)
    return ZqModel(pad_v, replica_v, figures["offset_v"], corner.vddq), seconds, figures["decision_ns"]


def zq_tables(corner):
    """The comparator's input less its reference at every pu code on the pad (240 ohm to vssq) and at every
    pu and pd code on the replica node, with its trip offset, as the ZQ model."""
    return zq_tables_timed(corner)[0]


def main(argv):
    model, seconds, _ = zq_tables_timed(ngspice.Corner.from_environment())
    result = model.expected_codes()
    print(f"lane: ZQ search on the tables ends {result.outcome}, pu_code {result.pu}, pd_code {result.pd}, "
          f"sr_code {result.sr}", flush=True)
    ngspice.report({"zq_search_done": int(result.outcome == "done"), "zq_pu_code": result.pu,
                    "zq_pd_code": -1 if result.pd is None else result.pd, "zq_offset_mv": model.offset_v * 1e3,
                    "zq_cpu_s": seconds})
    return 0


if __name__ == "__main__":
    ngspice.exit_with(main, "zqcal")
