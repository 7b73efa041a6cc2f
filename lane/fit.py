"""Hazpod model fit at the corner that signoff sets."""

from . import ngspice, run


def main(argv):
    fitted = run.fit(ngspice.Corner.from_environment())
    codes = fitted.codes
    ngspice.report({"pull_up_code": codes.pull_up_code, "pull_down_code": codes.pull_down_code,
                    "slew_code": codes.slew_code, "pad_low_v": fitted.low_v,
                    "main_cursor_v": float(fitted.pulse.pulse_v.max()),
                    "preamp_pole_ps": fitted.preamp.tau_s * 1e12, "preamp_delay_ps": fitted.preamp.delay_s * 1e12,
                    "delay_range_ps": (fitted.delay_s[-1] - fitted.delay_s[0]) * 1e12, "cpu_s": run.cpu_seconds()})
    return 0


if __name__ == "__main__":
    ngspice.exit_with(main, "fit")
