"""Bench sources: supplies, clocks, static codes and bit streams, each through a source impedance."""

CLOCK_PERIOD_S = 1e-9
UI_S = 500e-12


def supplies(names):
    """A voltage source per supply node, VDDQ through the package, VSS at ground."""
    lines = ["* supplies"]
    lines += [f"vsup_{name} {name} 0 {{vdd}}" for name in names]
    lines += ["vsup_vddq vddq_board 0 {vddq}", "xpackage vddq_board 0 vddq vssq package", "xdecap vddq vssq decap"]
    return lines


def clock(start_s=0.2e-9, edge_s=50e-12):
    """The bench's 1 GHz differential clock, 0.6 V common mode, 50 ohm source."""
    high_s = CLOCK_PERIOD_S / 2 - edge_s
    return ["* clock, 50 ohm source",
            f"vck_p ck_p_src 0 pulse(0.3 0.9 {start_s:.4g} {edge_s:.3g} {edge_s:.3g} {high_s:.4g} {CLOCK_PERIOD_S:.4g})",
            f"vck_n ck_n_src 0 pulse(0.9 0.3 {start_s:.4g} {edge_s:.3g} {edge_s:.3g} {high_s:.4g} {CLOCK_PERIOD_S:.4g})",
            "rck_p ck_p_src ck_p 50", "rck_n ck_n_src ck_n 50"]


def clock_rise_s(cycle, start_s=0.2e-9, edge_s=50e-12):
    """The instant ck_p crosses its common mode on its rising edge in a given cycle."""
    return start_s + edge_s / 2 + cycle * CLOCK_PERIOD_S


def reference_current():
    return ["* reference current", "iref_src vdd_ck iref 50u", "rref_src vdd_ck iref 1meg"]


def static_code(prefix, value, width, supply="vdd_ck"):
    """Static code bits, each through 1 kohm from a rail."""
    lines = [f"* {prefix} code {value}"]
    for bit in range(width):
        rail = supply if value >> bit & 1 else "0"
        lines.append(f"rcode_{prefix}{bit} {rail} {prefix}{bit} 1k")
    return lines


def static_level(node, high, supply="vdd_ck"):
    return [f"rlevel_{node} {supply if high else '0'} {node} 1k"]


def bit_stream(name, node, bits, start_s, high_v, ui_s=UI_S, edge_s=20e-12, resistance=50):
    """A PWL bit stream with finite edges behind a source resistance; bit k starts at start_s + k ui_s."""
    points = [(0.0, bits[0] if bits else 0)]
    level = points[0][1]
    for index, bit in enumerate(bits):
        if bit != level:
            edge = start_s + index * ui_s
            points += [(edge, level), (edge + edge_s, bit)]
            level = bit
    text = " ".join(f"{time:.6g} {high_v * value:.4g}" for time, value in points)
    return [f"v{name} {name}_src 0 pwl({text})", f"r{name} {name}_src {node} {resistance}"]


def thermometer(symbols):
    """(lower, upper) bits of PAM3 symbols 0 (low), 1 (mid) and 2 (high)."""
    if any(symbol not in (0, 1, 2) for symbol in symbols):
        raise ValueError("a PAM3 symbol must be 0, 1 or 2")
    return [int(symbol >= 1) for symbol in symbols], [int(symbol == 2) for symbol in symbols]


def symbol_stream(name, lower_node, upper_node, symbols, start_s, high_v, ui_s=UI_S, edge_s=20e-12, resistance=50):
    """PAM3 symbols as two bit streams of their thermometer bits, each as bit_stream drives it."""
    lower, upper = thermometer(symbols)
    return [*bit_stream(f"{name}_lower", lower_node, lower, start_s, high_v, ui_s, edge_s, resistance),
            *bit_stream(f"{name}_upper", upper_node, upper, start_s, high_v, ui_s, edge_s, resistance)]


def level_step(node, before, after, at_s, edge_s=50e-12, resistance=1000):
    """A static input that steps from one level to the other at at_s, behind 1 kohm as static_level does."""
    start, end = ("{vdd}" if level else "0" for level in (before, after))
    return [f"vstep_{node} {node}_src 0 pwl(0 {start} {at_s:.6g} {start} {at_s + edge_s:.6g} {end})",
            f"rstep_{node} {node}_src {node} {resistance}"]
