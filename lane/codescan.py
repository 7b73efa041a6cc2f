"""Hazpod read delay code scan on transistors."""

import concurrent.futures
import dataclasses

from . import ngspice, padprobe, retime, run, stimulus

UI_S = padprobe.UI_S
LAST_CODE = 63
STRIDE = 8
PARALLEL = 3
MAX_RUNS = 24


@dataclasses.dataclass
class Side:
    """One direction of the scan: the last error-free code and the first code with an error, or the range end."""

    last_pass: int
    first_fail: int | None
    end_reached: bool

    @property
    def resolved(self):
        return self.end_reached or (self.first_fail is not None and abs(self.first_fail - self.last_pass) == 1)


def check_results(results, chosen, last_code=LAST_CODE):
    """results maps each code run to its errors, or None where the read could not be aligned."""
    if not isinstance(results, dict) or not results:
        raise ValueError("no code results")
    for code, errors in results.items():
        if isinstance(code, bool) or not isinstance(code, int) or not 0 <= code <= last_code:
            raise ValueError(f"code {code!r} lies outside 0 to {last_code}")
        if errors is not None and (isinstance(errors, bool) or not isinstance(errors, int) or errors < 0):
            raise ValueError(f"code {code}: errors {errors!r} is not a count")
    if chosen not in results:
        raise ValueError(f"the chosen code {chosen} was not run")


def passed(results, code):
    return results[code] == 0


def side(results, chosen, direction, last_code=LAST_CODE):
    """The scan's state on one side of the chosen code, from the codes run so far."""
    end = last_code if direction > 0 else 0
    codes = sorted((code for code in results if (code - chosen) * direction > 0), key=lambda code: abs(code - chosen))
    fails = [code for code in codes if not passed(results, code)]
    first_fail = fails[0] if fails else None
    nearer = [code for code in codes if first_fail is None or abs(code - chosen) < abs(first_fail - chosen)]
    last_pass = nearer[-1] if nearer else chosen
    return Side(last_pass, first_fail, first_fail is None and last_pass == end)


def stepped(code, direction, stride, last_code=LAST_CODE):
    return max(min(code + direction * stride, last_code), 0)


def next_codes(results, chosen, stride=STRIDE, slots=PARALLEL, last_code=LAST_CODE):
    """The codes to run next, at most slots of them, in a fixed order.

    Each open side first gets the code it needs (a stride further out, or the middle of its bracket). Spare slots
    go to the codes that the next round would need whichever way the first ones turn out.
    """
    if chosen not in results:
        wanted = [[chosen], [max(chosen - stride, 0)], [min(chosen + stride, last_code)]]
    elif not passed(results, chosen):
        return []
    else:
        wanted = []
        for direction in (-1, 1):
            state = side(results, chosen, direction, last_code)
            if state.resolved:
                continue
            if state.first_fail is None:
                nearer = stepped(state.last_pass, direction, stride, last_code)
                wanted.append([nearer, stepped(nearer, direction, stride, last_code)])
            else:
                middle = (state.last_pass + state.first_fail) // 2
                wanted.append([middle, (state.last_pass + middle) // 2, (middle + state.first_fail) // 2])
    chosen_codes = []
    for rank in range(3):
        for codes in wanted:
            if rank < len(codes) and codes[rank] not in results and codes[rank] not in chosen_codes:
                chosen_codes.append(codes[rank])
    return chosen_codes[:slots]


def scan_window(results, chosen, delay_s, last_code=LAST_CODE):
    """The error-free window about the chosen code from a finished scan, in codes and seconds.

    The window runs between the last error-free codes each way. Its true edges lie within one step
    beyond each, so the span between the first codes with errors bounds it from above.
    """
    check_results(results, chosen, last_code)
    if len(delay_s) != last_code + 1:
        raise ValueError(f"a delay table of {len(delay_s)} codes, not {last_code + 1}")
    if not passed(results, chosen):
        return {"low_code": chosen, "high_code": chosen, "codes": 0, "window_s": 0.0, "low_step_s": None,
                "high_step_s": None, "low_end_reached": False, "high_end_reached": False}
    low, high = side(results, chosen, -1, last_code), side(results, chosen, 1, last_code)
    for name, state in (("low", low), ("high", high)):
        if not state.resolved:
            raise ValueError(f"the {name} side is unresolved between codes {state.last_pass} and {state.first_fail}")
    return {"low_code": low.last_pass, "high_code": high.last_pass, "codes": high.last_pass - low.last_pass + 1,
            "window_s": float(delay_s[high.last_pass] - delay_s[low.last_pass]),
            "low_step_s": None if low.end_reached else float(delay_s[low.last_pass] - delay_s[low.first_fail]),
            "high_step_s": None if high.end_reached else float(delay_s[high.first_fail] - delay_s[high.last_pass]),
            "low_end_reached": low.end_reached, "high_end_reached": high.end_reached}


def model_window(delay_s, clock_edge_s, target_s, width_s, chosen, ui_s=UI_S):
    """(low, high) codes about the chosen one whose sampling instant the model puts inside its eye.

    The instant's distance from the eye centre is followed from code to code, so the span ends where the
    instant leaves the eye rather than where it enters the next one.
    """
    if not 0 < width_s <= ui_s:
        raise ValueError(f"an eye width of {width_s:.3g} s")
    offset = (clock_edge_s + delay_s[chosen] - target_s + ui_s / 2) % ui_s - ui_s / 2
    distance = [offset + delay_s[code] - delay_s[chosen] for code in range(len(delay_s))]
    if abs(distance[chosen]) > width_s / 2:
        raise ValueError(f"the chosen code {chosen} samples outside the model's eye")
    low = high = chosen
    while low > 0 and abs(distance[low - 1]) <= width_s / 2:
        low -= 1
    while high < len(delay_s) - 1 and abs(distance[high + 1]) <= width_s / 2:
        high += 1
    return low, high


def codes_at(setup, code):
    """The setup's codes with another delay code and its retiming edge."""
    return dataclasses.replace(setup.codes, delay_code=code, edge_select=retime.edge_select(code, setup.delay_s[code]))


def read_at(setup, code):
    """(errors, bits compared) of the lane's read at one delay code; errors is None when the bits cannot be aligned."""
    corner, bits = setup.corner, setup.bits
    first_s, stop_s = run.read_window(setup.phy_clk_rise_s)
    wave, _ = run.read_deck(corner, codes_at(setup, code), bits, stop_s, f"read_code{code:02d}")
    try:
        errors, compared, _ = run.read_errors(wave, bits, corner.vdd, first_s)
    except ValueError as failure:
        print(f"codescan: code {code} not aligned ({failure})", flush=True)
        return None, 0
    return errors, compared


def scan(setup):
    chosen = setup.codes.delay_code
    results, compared = {}, {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=PARALLEL) as pool:
        while codes := next_codes(results, chosen):
            if len(results) + len(codes) > MAX_RUNS:
                raise ValueError(f"the scan needs more than {MAX_RUNS} runs")
            print(f"codescan: running codes {', '.join(map(str, codes))}", flush=True)
            futures = [(code, pool.submit(read_at, setup, code)) for code in codes]
            for code, future in futures:
                results[code], compared[code] = future.result()
                shown = "not aligned" if results[code] is None else f"{results[code]} errors in {compared[code]} bits"
                print(f"codescan: code {code} ({setup.delay_s[code] * 1e12:.0f} ps) {shown}", flush=True)
    return results, compared


def main(argv):
    setup = run.prepare(ngspice.Corner.from_environment())
    chosen, eye = setup.codes.delay_code, setup.model_eye
    results, compared = scan(setup)
    window = scan_window(results, chosen, setup.delay_s)
    model_low, model_high = model_window(setup.delay_s, stimulus.clock_rise_s(0), padprobe.DATA_START_S + eye.centre_s,
                                         eye.width_s, chosen)

    # print the table
    print("codescan: code  delay_ps  errors  bits  model", flush=True)
    for code in sorted(results):
        shown = "-" if results[code] is None else str(results[code])
        inside = "inside" if model_low <= code <= model_high else "outside"
        print(f"codescan: {code:4d}  {setup.delay_s[code] * 1e12:8.1f}  {shown:>6}  {compared[code]:4d}  {inside}", flush=True)
    for name, end in (("low", 0), ("high", LAST_CODE)):
        if window[f"{name}_end_reached"]:
            print(f"codescan: code {end} reached on the {name} side without a read error", flush=True)

    # print the figures
    figures = {"model_delay_code": chosen, "scan_low_code": window["low_code"], "scan_high_code": window["high_code"],
               "scan_window_codes": window["codes"], "scan_window_ps": window["window_s"] * 1e12,
               "scan_low_end_reached": int(window["low_end_reached"]),
               "scan_high_end_reached": int(window["high_end_reached"])}
    steps = [window[f"{name}_step_s"] for name in ("low", "high")]
    for name, step in zip(("low", "high"), steps):
        if step is not None:
            figures[f"scan_{name}_step_ps"] = step * 1e12
    # An end of the range reached without an error leaves that side open, so no upper bound is given.
    if None not in steps:
        figures["scan_window_bound_ps"] = (window["window_s"] + sum(steps)) * 1e12
    figures.update({"model_eye_width_ps": eye.width_s * 1e12, "model_low_code": model_low, "model_high_code": model_high,
                    "model_window_ps": (setup.delay_s[model_high] - setup.delay_s[model_low]) * 1e12,
                    "scan_runs": len(results), "cpu_s": run.cpu_seconds()})
    ngspice.report(figures)
    return 0


if __name__ == "__main__":
    ngspice.exit_with(main, "codescan")
