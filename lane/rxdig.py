"""Read retiming bench"""

import dataclasses
from pathlib import Path

import numpy as np

from model import measure

from . import decks, ngspice, prbs, retime, stimulus
from .run import cpu_seconds, edges

ROOT = Path(__file__).resolve().parent.parent
RESOLVE_DECK = ROOT / "benches" / "rxdig.sp"
RESOLVE_FIGURES = ("dfe_errors", "select_hop_ps", "deser_errors")

# Read clock latencies swept, ck_p rising to rck rising. The span holds code 0
# to code 63 at every corner with margin, and more than one rck period.
LATENCY_SPAN_S = (0.4e-9, 2.6e-9)
BOUNDARY_STEP_S = 50e-12

# The read clock synchroniser's boundary is searched by halving, between an rck
# edge at ck1_rst's fall and one SCAN_SPAN_S later, with one synchroniser on
# ck1_rst as in the sweep, so its load and edge are the same.
SCAN_SPAN_S = 600e-12
SCAN_ROUNDS = 5

# Reset phases. The first case is released from power-up. Each later release
# comes SLOT_S (whole ck1 periods) plus its phase step times 500 ps after the one
# before, so the eight steps put it at every 500 ps position across the phy_clk
# period that the previous reset set up, and the dividers are stopped and
# restarted from each state they can hold. About half the releases fall on the
# retimer's sampling edge (its own ck1 falling) and the rest midway. A slot holds
# three words even where phy_clk was held high through the reset and restarts late.
PHASES = 8
PHASE_STEP_S = 500e-12
SLOT_S = 23e-9
ASSERT_S = 4e-9
FIRST_RELEASE_S = 4.5e-9
TAIL_S = 21e-9

# Nothing of a reset reaches the dividers or the deserialiser within 1 ns of
# div_rst rising, because the retimer takes at least one ck1 period. Words are
# checked until then, and the read clock and edge select move after it.
QUIET_S = 1e-9

# What the deserialiser and the dividers do within RESTART_S of a release still
# belongs to the episode before, because the retimer and the read clock
# synchroniser each take at least one clock period to pass the release on. At
# ss the dividers can still be stopping then.
RESTART_S = 2e-9

# word checks around each retiming edge of phy_clk
WORDS = 3
BEFORE_S = 100e-12
AFTER_S = 100e-12
SETTLE_S = 500e-12

# The operating point of the static flops costs more than 20 s of CPU, so the
# runs start from zero (uic) with the supply ramped, long before the first release.
STEP_S = 20e-12
SUPPLY_RAMP_S = 200e-12
SOURCE_EDGE_S = 50e-12
PERIOD_S = stimulus.CLOCK_PERIOD_S

# The sweep takes steps of up to 30 ps, which cost about 15% less CPU than 20 ps.
# Against 20 ps the nearest word change to an edge moved by at most 6 ps in each
# case at tt, ss and ff, but at tt the dividers powered up in another phase, so the
# first case checked 3 words instead of 4.
SWEEP_STEP_S = 30e-12


@dataclasses.dataclass(frozen=True)
class Case:
    """One reset episode: the read clock's latency, the release's phase step (-1 from power-up) and the rule's edge."""

    latency_s: float
    phase: int
    edge_select: int
    release_s: float = 0.0
    end_s: float = 0.0


@dataclasses.dataclass(frozen=True)
class Result:
    """Words of one episode: how many were wrong, how many were checked, the nearest word change to an edge."""

    failed: int
    checked: int
    margin_s: float
    offset: int


def resolve_check(corner):
    """The DFE and deserialiser deck with phy_clk from a source: its three figures."""
    lines = RESOLVE_DECK.read_text().strip().splitlines()
    if len(lines) < 3 or lines[0].startswith(("*", ".")) or lines[-1].strip().lower() != ".end":
        raise ValueError(f"{RESOLVE_DECK} is not a deck with a title line and .end")
    text = ngspice.run(corner, "resolve", "\n".join(lines[1:-1]))
    return ngspice.measures(text, RESOLVE_FIGURES)


def chain(vdd):
    """The channel's retimer, and ck1 from the pin's own receiver with its divider reset and dividers, loaded as in the pin."""
    lines = [f"vsupply vdd 0 pwl(0 0 {SUPPLY_RAMP_S:.3g} {vdd})", *stimulus.clock(), *decks.reset_retimer("vdd"),
             "xdividers ck_p ck_n retimed_rst ck1 ck1b ck1_rst ck2 ck4 vdd 0 clock_dividers",
             "* delay line input and both serialisers on ck1, as gate loads",
             "xline_p vdd ck1 vdd vdd sg13_lv_pmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u",
             "xline_n 0 ck1 0 0 sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u",
             "xline_pb vdd ck1b vdd vdd sg13_lv_pmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u",
             "xline_nb 0 ck1b 0 0 sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u",
             "xser_p1 vdd ck1 vdd vdd sg13_lv_pmos w=8u l=0.13u ng=8 as=1.96p ad=1.14p ps=14.72u pd=7.52u",
             "xser_n1 0 ck1 0 0 sg13_lv_nmos w=8u l=0.13u ng=8 as=1.96p ad=1.14p ps=14.72u pd=7.52u",
             "xser_p1b vdd ck1b vdd vdd sg13_lv_pmos w=8u l=0.13u ng=8 as=1.96p ad=1.14p ps=14.72u pd=7.52u",
             "xser_n1b 0 ck1b 0 0 sg13_lv_nmos w=8u l=0.13u ng=8 as=1.96p ad=1.14p ps=14.72u pd=7.52u",
             "xser_p2 vdd ck2 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=4 as=1.02p ad=0.57p ps=7.36u pd=3.76u",
             "xser_n2 0 ck2 0 0 sg13_lv_nmos w=4u l=0.13u ng=4 as=1.02p ad=0.57p ps=7.36u pd=3.76u",
             "* logic clock tree on phy_clk",
             "xtree_p vdd ck4 vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=13.06u pd=8.76u",
             "xtree_n 0 ck4 0 0 sg13_lv_nmos w=4u l=0.13u ng=4 as=1.02p ad=0.57p ps=7.36u pd=3.76u"]
    return lines


def pwl(name, node, points, resistance):
    """A PWL source behind a resistance, written a few points a line."""
    pairs = [f"{time:.6g} {value:.4g}" for time, value in points]
    rows = [" ".join(pairs[index:index + 8]) for index in range(0, len(pairs), 8)]
    return [f"v{name} {name}_src 0 pwl(", *(f"+ {row}" for row in rows), "+ )", f"r{name} {name}_src {node} {resistance}"]


def steps(levels, initial):
    """PWL points of a signal that steps to each (instant, level), the instant being its 50% crossing."""
    points = [(0.0, initial)]
    level = initial
    for instant, target in levels:
        if target != level:
            points += [(instant - SOURCE_EDGE_S / 2, level), (instant + SOURCE_EDGE_S / 2, target)]
            level = target
    return points


def reset_timing(corner):
    """The retimer's ck1b rising edge, on which it samples div_rst, and ck1_rst's release, each as a delay after ck_p rising."""
    release_s = FIRST_RELEASE_S
    lines = ["* retimer and dividers", *chain(corner.vdd),
             *pwl("div_rst", "div_rst", steps([(release_s, 0.0)], corner.vdd), "1k"),
             "* read clock synchroniser as the divider reset's load",
             "xread_sync ck1_rst ck1 ck1b rck_rst vdd 0 rst_sync",
             f".tran {STEP_S:.3g} {release_s + 4e-9:.4g} uic",
             f".meas tran sample_edge when v(xretimer.ck1b)={corner.vdd / 2} rise=1 td={release_s - PERIOD_S:.4g}",
             f".meas tran release when v(ck1_rst)={corner.vdd / 2} fall=1"]
    found = ngspice.measures(ngspice.run(corner, "reset_timing", "\n".join(lines), ["reset_retimer", "clock_dividers"]), ["sample_edge", "release"])
    reference = stimulus.clock_rise_s(0)
    return (found["sample_edge"] - reference) % PERIOD_S, (found["release"] - reference) % PERIOD_S


def caught_early(offset_s, fall_s, release_s):
    """Whether a synchroniser whose rck rises offset_s after ck1_rst falls took the fall on that edge.

    Its first flop then switches within half a period of the edge, and otherwise a period later.
    """
    values = (offset_s, fall_s, release_s)
    if not all(np.isfinite(value) for value in values) or not 0 <= offset_s < PERIOD_S or fall_s <= release_s:
        raise ValueError(f"no synchroniser switching {fall_s!r} s for a fall at {release_s!r} s and offset {offset_s!r} s")
    return bool(fall_s - release_s - offset_s < PERIOD_S / 2)


def scan_synchroniser(corner, release_s, offsets_s, name="synchroniser_scan"):
    """For each rck delay after ck1_rst's fall, whether the read clock synchroniser takes the fall on that edge."""
    released = FIRST_RELEASE_S
    lines = ["* retimer and dividers", *chain(corner.vdd),
             *pwl("div_rst", "div_rst", steps([(released, 0.0)], corner.vdd), "1k")]
    for index, offset in enumerate(offsets_s):
        rises = stimulus.clock_rise_s(0) + release_s + offset + PERIOD_S * np.arange(int(released / PERIOD_S) + 5)
        clock = [(time, level) for rise in rises for time, level in ((rise, corner.vdd), (rise + PERIOD_S / 2, 0.0))]
        inverse = [(time, corner.vdd - level) for time, level in clock]
        lines += [f"* read clock synchroniser, rck {offset * 1e12:.0f} ps after ck1_rst",
                  *pwl(f"rck{index}", f"rck{index}", steps(clock, 0.0), 50),
                  *pwl(f"rckb{index}", f"rckb{index}", steps(inverse, corner.vdd), 50),
                  f"xscan{index} ck1_rst rck{index} rckb{index} scan{index} vdd 0 rst_sync",
                  f".meas tran fall{index} when v(xscan{index}.first)={corner.vdd / 2} fall=1 td={released:.4g}"]
    lines += [f".meas tran release when v(ck1_rst)={corner.vdd / 2} fall=1 td={released:.4g}",
              f".tran {STEP_S:.3g} {released + 4e-9:.4g} uic"]
    names = ["release", *(f"fall{index}" for index in range(len(offsets_s)))]
    found = ngspice.measures(ngspice.run(corner, name, "\n".join(lines), ["reset_retimer", "clock_dividers"]), names)
    return [caught_early(offset, found[f"fall{index}"], found["release"]) for index, offset in enumerate(offsets_s)]


def synchroniser_boundary(corner, release_s, scan=scan_synchroniser):
    """ck_p to rck latency, modulo 1 ns, at which the read clock synchroniser can take ck1_rst's fall on either edge."""
    low, high = 0.0, SCAN_SPAN_S
    for round in range(SCAN_ROUNDS):
        middle = (low + high) / 2
        if round == 0:
            late_end, early_middle, early_end = scan(corner, release_s, (low, middle, high), f"synchroniser_scan{round}")
            if late_end or not early_end:
                raise ValueError(f"the synchroniser does not move to the earlier rck edge between {low * 1e12:.0f} and "
                                 f"{high * 1e12:.0f} ps after ck1_rst falls")
        else:
            (early_middle,) = scan(corner, release_s, (middle,), f"synchroniser_scan{round}")
        low, high = (low, middle) if early_middle else (middle, high)
    return (release_s + (low + high) / 2) % PERIOD_S


def latencies(boundary_s):
    """Swept latencies: the span's ends, and both sides of and on the two synchroniser boundaries inside it.

    At a boundary the synchroniser can take the release on either of two rck edges.
    """
    low, high = LATENCY_SPAN_S
    first = low + BOUNDARY_STEP_S + (boundary_s - low - BOUNDARY_STEP_S) % PERIOD_S
    values = [low]
    for boundary in (first, first + PERIOD_S):
        values += [boundary - BOUNDARY_STEP_S, boundary, boundary + BOUNDARY_STEP_S]
    values.insert(4, first + PERIOD_S / 2)
    values.append(high)
    if max(values) > high or min(values) < low:
        raise ValueError(f"latencies {values} leave the span {LATENCY_SPAN_S}")
    return values


def rule_at(latency_s):
    """The rule's edge at a latency; this bench knows no delay code, so the rule must not depend on it there."""
    answers = {retime.edge_select(code, latency_s) for code in range(retime.CODES)}
    if len(answers) != 1:
        raise ValueError(f"the rule gives {sorted(answers)} at {latency_s * 1e12:.0f} ps depending on the code")
    return answers.pop()


def schedule(latencies_s, sample_edge_s):
    """Cases in time order: the first released from power-up, then one for each phase step."""
    if len(latencies_s) != PHASES + 1:
        raise ValueError(f"{len(latencies_s)} latencies for {PHASES + 1} releases")
    release = stimulus.clock_rise_s(0) + sample_edge_s
    release += PERIOD_S * np.ceil((FIRST_RELEASE_S - release) / PERIOD_S)
    cases = []
    for index, latency in enumerate(latencies_s):
        phase = index - 1
        if index:
            release += SLOT_S + phase * PHASE_STEP_S
        cases.append(Case(latency, phase, rule_at(latency), release))
    ends = [case.release_s - ASSERT_S + QUIET_S for case in cases[1:]] + [cases[-1].release_s + TAIL_S]
    return [dataclasses.replace(case, end_s=end) for case, end in zip(cases, ends)]


def read_clock_edges(cases, stop_s):
    """rck rising edges: each case's latency after ck_p, switched while the case's reset is held.

    A switch only ever stretches one rck period, as the delay line does.
    """
    switches = [0.0] + [case.release_s - ASSERT_S + QUIET_S for case in cases[1:]]
    rises = []
    time = stimulus.clock_rise_s(0) + cases[0].latency_s
    while time < stop_s:
        rises.append(time)
        index = int(np.searchsorted(switches, time + PERIOD_S, side="right")) - 1
        phase = stimulus.clock_rise_s(0) + cases[index].latency_s
        time = phase + PERIOD_S * np.ceil((time + PERIOD_S - phase) / PERIOD_S - 1e-6)
    return np.array(rises)


def sweep_deck(cases, vdd):
    """The retimer, dividers and deserialiser with the read clock, data, reset and edge select from sources."""
    stop_s = cases[-1].end_s
    rises = read_clock_edges(cases, stop_s)
    bits = prbs.prbs7(2 * len(rises) + 2)
    half = PERIOD_S / 2
    lines = ["* clock, retimer and dividers", *chain(vdd), "* read clocks, 50 ohm and 50 ps edges"]
    lines += pwl("rck", "rck", steps([(time, level) for rise in rises for time, level in ((rise, vdd), (rise + half, 0.0))], 0.0), 50)
    lines += pwl("rckb", "rckb", steps([(time, level) for rise in rises for time, level in ((rise, 0.0), (rise + half, vdd))], vdd), 50)

    # dod changes as the DFE's odd resolve flop does, 150 ps after rck rises, and de 150 ps after rck falls
    lines.append("* slicer decisions after the DFE, PRBS7")
    lines += pwl("dod", "dod", steps([(rise + 150e-12, vdd * bits[2 * index]) for index, rise in enumerate(rises)], 0.0), "1k")
    lines += pwl("de", "de", steps([(rise + half + 150e-12, vdd * bits[2 * index + 1]) for index, rise in enumerate(rises)], 0.0), "1k")

    lines.append("* divider reset and retiming edge select")
    resets = [(time, level) for case in cases[1:] for time, level in ((case.release_s - ASSERT_S, vdd), (case.release_s, 0.0))]
    lines += pwl("div_rst", "div_rst", steps([(cases[0].release_s, 0.0)] + resets, vdd), "1k")
    selects = [(case.release_s - ASSERT_S + QUIET_S, vdd * case.edge_select) for case in cases[1:]]
    lines += pwl("sel", "sel", steps(selects, vdd * cases[0].edge_select), "1k")

    lines += ["* read clock synchroniser and deserialiser",
              "xread_sync ck1_rst rck rckb rck_rst vdd 0 rst_sync",
              "xdeser de dod rck rckb ck4 sel rck_rst q0 q1 q2 q3 q4 q5 q6 q7 vdd 0 deser",
              "* logic inputs on q0..q7"]
    for bit in range(8):
        lines += [f"xload{bit}_n load{bit} q{bit} 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u",
                  f"xload{bit}_p load{bit} q{bit} vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u",
                  f"cwire{bit} q{bit} 0 5f"]
    vectors = " ".join(f"v({name})" for name in SWEEP_VECTORS)
    lines += [f".tran {STEP_S:.3g} {stop_s:.6g} 0 {SWEEP_STEP_S:.3g} uic", ".control", "set num_threads=1",
              f"save {vectors}", "run", f"wrdata sweep.txt {vectors}", "rusage time", ".endc"]
    return lines, bits


WORD_NODES = tuple(f"xdeser.word{bit}" for bit in range(8))
OUTPUT_NODES = tuple(f"q{bit}" for bit in range(8))
SWEEP_VECTORS = ("ck_p", "ck4", "rck", "xdeser.word_ck", *WORD_NODES, *OUTPUT_NODES)


def word_at(wave, nodes, instant, vdd):
    return tuple(int(np.interp(instant, wave["time"], wave[node]) > vdd / 2) for node in nodes)


def best_offset(words, bits):
    """The offset into the sent bits at which most words are the next 8 bits, and the words that are not."""
    bits = np.asarray(bits)
    if not words or bits.size < 8 * len(words):
        raise ValueError(f"{len(words)} words against {bits.size} sent bits")
    array = np.asarray(words)
    best = None
    for offset in range(bits.size - 8 * len(words) + 1):
        expected = bits[offset:offset + 8 * len(words)].reshape(len(words), 8)
        wrong = np.any(array != expected, axis=1)
        if best is None or wrong.sum() < best[1].sum():
            best = (offset, wrong)
    return best


def check_case(wave, case, bits, vdd):
    """Words of one episode at each retiming edge of phy_clk once phy_clk and the deserialiser have restarted.

    phy_clk has restarted at its first rising edge, and the deserialiser at the first word it takes,
    after RESTART_S. The falling edge that ends a phy_clk held high through the reset comes before
    that and is not checked, so the logic must drop the first word after a reset. A word fails if it
    changes between just before and just after the edge, if the retimed output differs from it, or if
    it is not the next 8 sent bits at the offset that fits the episode best.
    """
    missing = [name for name in ("time", "ck4", "xdeser.word_ck", *WORD_NODES, *OUTPUT_NODES) if name not in wave]
    if missing:
        raise ValueError(f"the sweep wrote no {', '.join(missing)}")
    time = wave["time"]
    taken = edges(time, wave["xdeser.word_ck"], vdd / 2)
    taken = taken[(taken > case.release_s + RESTART_S) & (taken < case.end_s)]
    restarted = edges(time, wave["ck4"], vdd / 2)
    restarted = restarted[restarted > case.release_s + RESTART_S]
    clock = edges(time, wave["ck4"], vdd / 2, rising=case.edge_select == retime.RISING)
    if taken.size == 0 or restarted.size == 0:
        return Result(WORDS, 0, 0.0, -1)
    clock = clock[(clock >= max(taken[0], restarted[0])) & (clock + SETTLE_S < case.end_s)]
    if clock.size < WORDS:
        return Result(WORDS, int(clock.size), 0.0, -1)

    # words just before and after each edge, and the retimed output once settled
    before = [word_at(wave, WORD_NODES, edge - BEFORE_S, vdd) for edge in clock]
    after = [word_at(wave, WORD_NODES, edge + AFTER_S, vdd) for edge in clock]
    retimed = [word_at(wave, OUTPUT_NODES, edge + SETTLE_S, vdd) for edge in clock]
    offset, wrong = best_offset(before, bits)
    failed = [bool(bad) or early != late or early != out for bad, early, late, out in zip(wrong, before, after, retimed)]

    # nearest word change to any checked edge
    changes = np.concatenate([edges(time, wave[node], vdd / 2, rising) for node in WORD_NODES for rising in (True, False)])
    margin = min(float(np.min(np.abs(changes - edge))) if changes.size else np.inf for edge in clock)
    return Result(sum(failed), int(clock.size), margin, offset)


def measured_latency(wave, case, vdd):
    """ck_p rising to rck rising, averaged over the episode's checked span."""
    time = wave["time"]
    clock = edges(time, wave["ck_p"], 0.6)
    read = edges(time, wave["rck"], vdd / 2)
    read = read[(read > case.release_s) & (read < case.end_s)]
    if read.size == 0 or clock.size == 0:
        raise ValueError(f"no rck or ck_p edge between {case.release_s * 1e9:.2f} and {case.end_s * 1e9:.2f} ns")
    cycles = np.round((read - case.latency_s - clock[0]) / PERIOD_S).astype(int)
    if np.any(cycles < 0) or np.any(cycles >= clock.size):
        raise ValueError("an rck edge has no ck_p edge to measure from")
    return float(np.mean(read - clock[cycles]))


def main(argv):
    corner = ngspice.Corner.from_environment()
    print(f"rxdig: corner {corner.name}, vdd {corner.vdd} V, {corner.temp} C", flush=True)

    # DFE and deserialiser with phy_clk from a source
    figures = resolve_check(corner)
    print(f"rxdig: {', '.join(f'{name} {value:g}' for name, value in figures.items())}", flush=True)

    # retimer timing, the read clock synchroniser's boundary, and the swept cases
    sample_edge_s, release_s = reset_timing(corner)
    boundary_s = synchroniser_boundary(corner, release_s)
    print(f"rxdig: retimer samples {sample_edge_s * 1e12:.0f} ps and ck1_rst falls {release_s * 1e12:.0f} ps after ck_p rises, "
          f"synchroniser boundary at {boundary_s * 1e12:.0f} ps of latency (modulo 1 ns)", flush=True)
    cases = schedule(latencies(boundary_s), sample_edge_s)

    # sweep
    lines, bits = sweep_deck(cases, corner.vdd)
    ngspice.run(corner, "sweep", "\n".join(lines), ["reset_retimer", "clock_dividers"])
    wave = measure.read_waveforms(corner.folder / "sweep.txt", SWEEP_VECTORS)
    results = []
    for case in cases:
        latency = measured_latency(wave, case, corner.vdd)
        if abs(latency - case.latency_s) > 20e-12 or rule_at(latency) != case.edge_select:
            raise ValueError(f"measured latency {latency * 1e12:.0f} ps against {case.latency_s * 1e12:.0f} ps set, "
                             f"or the rule's edge moved")
        result = check_case(wave, case, bits, corner.vdd)
        results.append(result)
        print(f"rxdig: latency {latency * 1e12:.0f} ps, phase step {case.phase}, release at {case.release_s * 1e9:.3f} ns, "
              f"rx_edge_sel {case.edge_select}: {result.failed} of {result.checked} words wrong, offset {result.offset}, "
              f"nearest word change {result.margin_s * 1e12:.0f} ps from an edge", flush=True)

    figures |= {
        "retime_failures": sum(result.failed > 0 for result in results),
        "retime_cases": len(results),
        "retime_words": sum(result.checked for result in results),
        "retime_margin_ps": min(result.margin_s for result in results) * 1e12,
        "retime_latency_min_ps": min(case.latency_s for case in cases) * 1e12,
        "retime_latency_max_ps": max(case.latency_s for case in cases) * 1e12,
        "cpu_s": cpu_seconds(),
    }
    ngspice.report(figures)
    return 0


if __name__ == "__main__":
    ngspice.exit_with(main, "rxdig")
