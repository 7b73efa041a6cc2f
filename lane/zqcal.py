"""ZQ comparator tables at the lane's corner"""

import numpy as np

from model.zq import CODES, REFERENCE_OHM, ZqModel

from . import ngspice

OFFSET_WINDOW_V = 0.02
OFFSET_STEPS = 8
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
             "xbias iref vbn vbp vdd 0 bias", "vclock clk 0 0", "vsel sel 0 0",
             "* codes from the swept sources", "vpu_code pu_code 0 0", "vpd_code pd_code 0 0"]
    lines += [f"bpu{bit} pu{bit} 0 v={code_bit('pu_code', bit)}" for bit in range(6)]
    lines += [f"bpd{bit} pd{bit} 0 v={code_bit('pd_code', bit)}" for bit in range(6)]
    lines += ["* reference resistor on the pad",
              "xzq zq pu0 pu1 pu2 pu3 pu4 pu5 pd0 pd1 pd2 pd3 pd4 pd5 sel clk vbn cmp vdd 0 vddq 0 zq_cal",
              f"rreference zq 0 {REFERENCE_OHM:g}"]
    lines += [".control", "set num_threads=1",
              f"dc vpu_code 0 {CODES - 1} 1", f"wrdata zq_pad.txt v(pu_code) {DIFFERENCE}",
              f"alter vsel dc = {vddq:.6g}",
              f"dc vpd_code 0 {CODES - 1} 1 vpu_code 0 {CODES - 1} 1",
              f"wrdata zq_replica.txt v(pu_code) v(pd_code) {DIFFERENCE}", "rusage time", ".endc"]
    return "\n".join(lines)


def offset_deck():
    """The comparator's trip point on the pad, by bisection of the pad level with every pull-up segment off.

    Every decision is one transient from the operating point, read just before the second clock edge,
    as in the ZQ bench. Both ends of the window are decided first, so that a trip point outside it
    fails instead of reading as the end.
    """
    lines = ["* supplies and bias", "vsup_vdd vdd 0 {vdd}", "vsup_vddq vddq 0 {vddq}",
             "iref vdd iref 50u", "ciref iref 0 1p", "xbias iref vbn vbp vdd 0 bias",
             "* clock at 125 MHz through 50 ohm",
             "vclock_source clock_source 0 pulse(0 {vdd} 1n 100p 100p 3.9n 8n)", "rclock clock_source clk 50",
             "* every segment off, pad set through the reference",
             "vsel sel 0 0", "vcode code 0 0",
             "xzq zq code code code code code code code code code code code code sel clk vbn cmp vdd 0 vddq 0 zq_cal",
             f"rreference zq reference_return {REFERENCE_OHM:g}", "vreturn reference_return 0 {vddq/2}",
             "cboard zq 0 2p",
             "* load cmp with a logic input",
             "xmload_n cmp_load cmp 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u",
             "xmload_p cmp_load cmp vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u",
             ".control", "set num_threads=1",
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
             "  tran 10p 8.8n 0 20p",
             "  let cmp_end = v(cmp)[length(v(cmp))-1]", "  let time_end = time[length(time)-1]",
             '  set cmp_now = "$&cmp_end"', '  set time_now = "$&time_end"', "  destroy all", "  setplot const",
             "  if $time_now lt 8.7n", "    let aborted_runs = aborted_runs + 1", "  end",
             "  let decision = $cmp_now gt vq/2",
             "  if count eq -2", "    let low_end = decision", "  end",
             "  if count eq -1", "    let high_end = decision", "  end",
             "  if count ge 0", "    if decision", "      let high = middle", "    else", "      let low = middle",
             "    end", "  end",
             "  let count = count + 1",
             "end",
             "let offset_v = vq/2 + (low + high)/2 - vref_level",
             "print offset_v low_end high_end aborted_runs", "rusage time", ".endc"]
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
    """The ZQ model on transistors and the CPU seconds of its runs."""
    _, table_seconds = ngspice.run_timed(corner, "zq_tables", table_deck(corner.vddq), ["zq_cal"])
    codes = np.arange(CODES)
    pad_v = read_sweep(corner.folder / "zq_pad.txt", codes[:, None])
    pairs = np.array([(pu, pd) for pu in codes for pd in codes])
    replica_v = read_sweep(corner.folder / "zq_replica.txt", pairs).reshape(CODES, CODES)

    text, offset_seconds = ngspice.run_timed(corner, "zq_offset", offset_deck(), ["zq_cal"])
    figures = ngspice.measures(text, ["offset_v", "low_end", "high_end", "aborted_runs"])
    if figures["aborted_runs"]:
        raise ngspice.SimulationFailed(f"zq_offset: {figures['aborted_runs']:.0f} decisions ended early")
    if figures["low_end"] != 0 or figures["high_end"] != 1:
        raise ngspice.SimulationFailed(f"zq_offset: the trip point lies outside +-{OFFSET_WINDOW_V * 1e3:.0f} mV")

    seconds = table_seconds + offset_seconds
    print(f"lane: ZQ tables in {table_seconds:.1f} CPU s and the comparator offset, "
          f"{figures['offset_v'] * 1e3:.2f} mV, in {offset_seconds:.1f} CPU s", flush=True)
    return ZqModel(pad_v, replica_v, figures["offset_v"], corner.vddq), seconds


def zq_tables(corner):
    """The comparator's input less its reference at every pu code on the pad (240 ohm to vssq) and at every
    pu and pd code on the replica node, with its trip offset, as the ZQ model."""
    return zq_tables_timed(corner)[0]


def main(argv):
    model, seconds = zq_tables_timed(ngspice.Corner.from_environment())
    result = model.expected_codes()
    print(f"lane: ZQ search on the tables ends {result.outcome}, pu_code {result.pu}, pd_code {result.pd}, "
          f"sr_code {result.sr}", flush=True)
    ngspice.report({"zq_search_done": int(result.outcome == "done"), "zq_pu_code": result.pu,
                    "zq_pd_code": -1 if result.pd is None else result.pd, "zq_offset_mv": model.offset_v * 1e3,
                    "zq_cpu_s": seconds})
    return 0


if __name__ == "__main__":
    ngspice.exit_with(main, "zqcal")
