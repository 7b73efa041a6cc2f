"""Deck bodies of the lane: the pin in read or write mode, the channel and the DRAM end."""

import dataclasses

from . import stimulus


@dataclasses.dataclass
class Codes:
    """Everything the pin's static inputs are set to, and the bench's timing."""

    vddq: float
    pull_up_code: int
    pull_down_code: int
    slew_code: int
    delay_code: int = 32
    threshold_codes: tuple = (64, 64, 64, 64)
    edge_select: int = 0
    reset_release_s: float = 3.7e-9
    phy_end_cap_f: float = 100e-15


@dataclasses.dataclass
class ModeStep:
    """pam3_en stepping between bursts: its level before and after at_s."""

    before: bool
    after: bool
    at_s: float


# The retimed reset's load beside the pin's own flop: the other 17 pins' flop inputs (1.7 fF each) and
# about 1.2 mm of line at 0.2 fF/um, an estimate.
RETIMED_RST_LOAD_F = 270e-15


def bus(prefix, width):
    return " ".join(f"{prefix}{bit}" for bit in range(width))


def threshold_ports():
    return " ".join(f"vth{path}_{bit}" for path in range(4) for bit in range(7))


def reset_retimer(supply):
    """The channel's reset retimer on the bench clock, its line loaded as by the other 17 pins."""
    return ["* channel reset retimer",
            f"xretimer ck_p ck_n div_rst retimed_rst {supply} 0 reset_retimer",
            f"cline_retimed_rst retimed_rst 0 {RETIMED_RST_LOAD_F:.3g}"]


def clock_front(codes):
    """Bias, clock receiver, dividers and read delay, from the bench clock and reference current."""
    return [
        *stimulus.clock(), *stimulus.reference_current(),
        "* divider reset, released between clock edges",
        f"vdiv_rst div_rst_src 0 pwl(0 {{vdd}} {codes.reset_release_s:.4g} {{vdd}} {codes.reset_release_s + 50e-12:.4g} 0)",
        "rdiv_rst div_rst_src div_rst 1k",
        "* The retimer serves 18 pins, so its supply is metered apart and the pin takes its share.",
        "vsup_vdd_retimer vdd_retimer 0 {vdd}",
        *reset_retimer("vdd_retimer"),
        "xbias iref vbn vbp vdd_ck 0 bias",
        f"xclock ck_p ck_n retimed_rst {bus('dly', 6)} vbn vbp ck1 ck1b ck2 ck4 rck rckb rck_rst vdd_ck 0 clock_path",
        *stimulus.static_code("dly", codes.delay_code, 6, "vdd_ck"),
    ]


def pam3_input(pam3, supply):
    """pam3_en as a static level (True or False) or as a ModeStep."""
    if isinstance(pam3, ModeStep):
        return ["* pam3_en stepped between bursts", *stimulus.level_step("pam3_en", pam3.before, pam3.after, pam3.at_s)]
    return stimulus.static_level("pam3_en", bool(pam3), supply)


def driver_inputs(codes, transmit):
    return [*stimulus.static_level("tx_en", transmit, "vdd_tx"), *stimulus.static_level("odt_en", not transmit, "vdd_tx"),
            *stimulus.static_code("sr", codes.slew_code, 2, "vdd_tx"),
            *stimulus.static_code("pu", codes.pull_up_code, 6, "vdd_tx"),
            *stimulus.static_code("pd", codes.pull_down_code, 6, "vdd_tx")]


def predriver_meter():
    """The pre-driver's VDDQ, metered apart from the legs' so that the line's energy excludes it."""
    return ["vmeter_vddq_pre vddq vddq_pre 0"]


def read_pin(codes, pam3=False):
    """The pin in read mode: pull-up legs as termination, receiver and its codes; rx_upper0..7 beside q0..q7."""
    lines = [*clock_front(codes), "* pin in read mode",
             *predriver_meter(),
             f"xdriver din din_upper pam3_en tx_en odt_en sr0 sr1 {bus('pu', 6)} {bus('pd', 6)} dq vdd_tx 0 vddq vssq vddq_pre "
             "pod_driver",
             *stimulus.static_level("din", False, "vdd_tx"), *stimulus.static_level("din_upper", False, "vdd_tx"),
             *driver_inputs(codes, False),
             "* the DAC string's VDDQ current is metered apart from the termination's",
             "vmeter_vddq_rx vddq vddq_rx 0",
             f"xrx dq vbn vbp rck rckb rck_rst ck4 rx_edge_sel pam3_en {threshold_ports()} {bus('q', 8)} {bus('rx_upper', 8)} "
             "vdd_rx 0 vddq_rx vssq rx_path",
             *stimulus.static_level("rx_edge_sel", codes.edge_select, "vdd_rx"), *pam3_input(pam3, "vdd_rx")]
    for path, value in enumerate(codes.threshold_codes):
        lines += stimulus.static_code(f"vth{path}_", value, 7, "vdd_rx")
    return lines


def receiver_front(codes):
    """The receiver's load on the pad in write mode: the DAC and four preamps, idle on their read codes.

    The slicers stay out to keep the run short, so each preamp output carries a MIM of about a slicer's
    data-gate capacitance. The DAC string's VDDQ current is metered apart from the driver's.
    """
    lines = ["* receiver idle on the pad", "vmeter_vddq_rx vddq vddq_rx 0",
             f"xdac {threshold_ports()} v0 v1 v2 v3 vdd_rx 0 vddq_rx vssq vref_dac"]
    for path in range(4):
        lines += [f"xpre{path} dq v{path} vbn vbp pre{path}p pre{path}n vdd_rx 0 preamp",
                  f"xslicer_gate{path}p pre{path}p 0 cap_cmim w=2u l=2u",
                  f"xslicer_gate{path}n pre{path}n 0 cap_cmim w=2u l=2u"]
    for path, value in enumerate(codes.threshold_codes):
        lines += stimulus.static_code(f"vth{path}_", value, 7, "vdd_rx")
    return lines


def write_pin(codes, words, first_change_s, upper_words=None, pam3=False):
    """The pin in write mode: both serialisers fed with words that change on phy_clk falling edges.

    upper_words carries tx_upper0..7 word by word, as words carries tx0..7; without it tx_upper is held at 0, as
    the logic holds it in NRZ.
    """
    lines = [*clock_front(codes), "* pin in write mode", *predriver_meter(),
             f"xtx {bus('tx', 8)} {bus('tx_upper', 8)} ck1 ck1b ck2 ck4 pam3_en tx_en odt_en sr0 sr1 {bus('pu', 6)} "
             f"{bus('pd', 6)} dq vdd_tx 0 vddq vssq vddq_pre tx_path",
             *driver_inputs(codes, True), *pam3_input(pam3, "vdd_tx"), *receiver_front(codes)]
    if upper_words is None:
        upper_words = [[0] * 8 for _ in words]
    if len(upper_words) != len(words):
        raise ValueError(f"{len(upper_words)} upper words for {len(words)} words")
    for prefix, stream in (("tx", words), ("tx_upper", upper_words)):
        for bit in range(8):
            lines += stimulus.bit_stream(f"{prefix}{bit}_word", f"{prefix}{bit}", [word[bit] for word in stream],
                                         first_change_s, codes.vddq, ui_s=4e-9, edge_s=50e-12, resistance=1000)
    return lines


def supplies(names):
    """Pin supplies, VDDQ through the package with the decap, and the DRAM's own VDDQ."""
    lines = ["* supplies"] + [f"vsup_{name} {name} 0 {{vdd}}" for name in names]
    return lines + ["vsup_vddq vddq_board 0 {vddq}", "xpackage vddq_board 0 vddq vssq package", "xdecap vddq vssq decap",
                    "vsup_dram vddq_dram 0 {vddq}", "vsup_aggressors vddq_aggressors 0 {vddq}"]


def channel(codes, victim_bits, aggressor_bits, start_s, read, victim_symbols=None):
    """Channel, end loads, the DRAM end and two aggressors driven from the victim's driving end.

    In a read, victim_symbols (0 low, 1 mid, 2 high) drive the DRAM's data and upper inputs in PAM3; without them
    upper is tied to data and victim_bits drive both, which is the NRZ driver. The aggressors stay NRZ.
    """
    upper = "dram_upper" if victim_symbols is not None else "dram_data"
    lines = ["* channel and DRAM end",
             "xchannel dq dram_pad agg_a_near agg_a_far agg_b_near agg_b_far channel",
             f"cpad_phy dq 0 {codes.phy_end_cap_f:.4g}",
             "xend_dram dram_pad endcap",
             f"xdram dram_pad dram_data {upper} dram_oe vddq_dram 0 dram_end",
             f"vdram_oe dram_oe 0 {{vddq*{int(read)}}}"]
    if read and victim_symbols is not None:
        lines += stimulus.symbol_stream("dram_pattern", "dram_data", "dram_upper", victim_symbols, start_s, codes.vddq)
    elif read:
        lines += stimulus.bit_stream("dram_pattern", "dram_data", victim_bits, start_s, codes.vddq)
    else:
        lines += ["vdram_data dram_data 0 0"]
        if victim_symbols is not None:
            lines += ["vdram_upper dram_upper 0 0"]
    lines.append("* aggressors")
    for name, bits in zip(("agg_a", "agg_b"), aggressor_bits):
        lines += [f"x{name}_far {name}_far {name}_data {name}_data {name}_oe_far vddq_aggressors 0 dram_end",
                  f"x{name}_near {name}_near {name}_data {name}_data {name}_oe_near vddq_aggressors 0 dram_end",
                  f"x{name}_far_load {name}_far endcap", f"x{name}_near_load {name}_near endcap",
                  f"v{name}_oe_far {name}_oe_far 0 {{vddq*{int(read)}}}",
                  f"v{name}_oe_near {name}_oe_near 0 {{vddq*{int(not read)}}}"]
        lines += stimulus.bit_stream(f"{name}_pattern", f"{name}_data", bits, start_s, codes.vddq)
    return lines


def transient(stop_s, vectors, data_file, step_s=10e-12):
    """Run the transient, saving only the named vectors, and write them as time-value pairs."""
    # KLU gave the same waveforms as the default solver on the tt read deck for 15% less CPU.
    return [".options klu", f".tran {step_s:.3g} {stop_s:.6g}", ".control", "set num_threads=1", "save " + " ".join(vectors), "run",
            "wrdata " + data_file + " " + " ".join(vectors), "rusage time", ".endc"]


def pad_front(codes):
    """Termination, pad and the four preamps with their DAC and slicer loads, for the probe of the pad's response."""
    lines = [*stimulus.reference_current(), "xbias iref vbn vbp vdd_ck 0 bias", "* pin in read mode",
             f"xdriver din din_upper pam3_en tx_en odt_en sr0 sr1 {bus('pu', 6)} {bus('pd', 6)} dq vdd_tx 0 vddq vssq vddq "
             "pod_driver",
             *stimulus.static_level("din", False, "vdd_tx"), *stimulus.static_level("din_upper", False, "vdd_tx"),
             *stimulus.static_level("pam3_en", False, "vdd_tx"), *driver_inputs(codes, False),
             f"xdac {threshold_ports()} v0 v1 v2 v3 vdd_rx 0 vddq vssq vref_dac",
             "* slicers held tracking", *stimulus.static_level("track", False, "vdd_rx"),
             *stimulus.static_level("hold", True, "vdd_rx")]
    for path in range(4):
        lines += [f"xpre{path} dq v{path} vbn vbp pre{path}p pre{path}n vdd_rx 0 preamp",
                  f"xslc{path} pre{path}p pre{path}n track hold slc{path}p slc{path}n vdd_rx 0 slicer"]
    for path, value in enumerate(codes.threshold_codes):
        lines += stimulus.static_code(f"vth{path}_", value, 7, "vdd_rx")
    return lines
