"""Retiming edge rule"""

import math
import numbers

CODES = 64
RISING, FALLING = 0, 1

# The lane may give the latency folded into one ck period, which is the same
# read clock, so the span starts at zero.
LATENCY_SPAN_S = (0.0, 3e-9)


def edge_select(delay_code, latency_s):
    """rx_edge_sel for a delay code and its clock latency (ck_p rising to rck rising at that code)."""
    if isinstance(delay_code, bool) or not isinstance(delay_code, numbers.Integral):
        raise TypeError(f"the delay code must be an integer, not {delay_code!r}")
    if not 0 <= delay_code < CODES:
        raise ValueError(f"delay code {delay_code} lies outside 0 to {CODES - 1}")
    if isinstance(latency_s, bool) or not isinstance(latency_s, numbers.Real):
        raise TypeError(f"the clock latency must be a number of seconds, not {latency_s!r}")
    low, high = LATENCY_SPAN_S
    if not (math.isfinite(latency_s) and low <= latency_s <= high):
        raise ValueError(f"clock latency {latency_s!r} s lies outside {low * 1e9:g} to {high * 1e9:g} ns")

    # phy_clk and the deserialiser's word clock both restart from the release of
    # ck1_rst. The word clock restarts two rck edges after the first rck edge that
    # finds ck1_rst low, and that edge lies within one rck period of the release
    # whatever the delay. The words therefore change in a fixed 1 ns window, from
    # about 0.4 ns before to 0.9 ns after phy_clk rises over the corners, and the
    # delay only moves them inside it. The falling edge stays more than 1 ns
    # clear of them at every code, and the rising edge never does.
    return FALLING
