"""IBIS tables bench"""

import numpy as np

from lane import ngspice
from lane.run import cpu_seconds
from lane.sso import worst

from . import document, tables


def percent(value, reference):
    return 100 * abs(value - reference) / abs(reference)


def table_error(abscissa, column, fresh_abscissa, fresh_values):
    """Largest difference of the fresh values from a committed column at its points, in percent of the column's
    full scale (its highest less its lowest value)."""
    full_scale = float(np.max(column) - np.min(column))
    if not full_scale > 0:
        raise ValueError("a committed table is flat, so it has no full scale")
    margin = 1e-9 * max(1.0, float(np.max(np.abs(fresh_abscissa))))
    if abscissa[0] < fresh_abscissa[0] - margin or abscissa[-1] > fresh_abscissa[-1] + margin:
        raise ValueError(f"a committed table runs from {abscissa[0]:.4g} to {abscissa[-1]:.4g}, outside the fresh one "
                         f"({fresh_abscissa[0]:.4g} to {fresh_abscissa[-1]:.4g})")
    return 100 * float(np.max(np.abs(np.interp(abscissa, fresh_abscissa, fresh_values) - column))) / full_scale


def check_setup(fresh, committed):
    """The file must come from the same corner settings and loads as the fresh run."""
    index = committed.column(fresh.corner)
    record = committed.record[fresh.corner]
    if record["column"] != document.CORNER_COLUMNS[fresh.corner]:
        raise ValueError(f"the file records {fresh.corner} under {record['column']}")
    if abs(record["vddq"] - fresh.vddq) > 5e-3 or abs(record["temp"] - fresh.temp) > 0.5:
        raise ValueError(f"the file's {fresh.corner} ran at {record['vddq']} V and {record['temp']} C, "
                         f"the bench at {fresh.vddq} V and {fresh.temp} C")
    suffix = ("", "_min", "_max")[index]
    expected = {(document.IO_MODEL, keyword, name): value for keyword in document.WAVEFORM_KEYWORDS
                for name, value in (("r_fixture", tables.FIXTURE_OHM), (f"v_fixture{suffix}", fresh.vddq))}
    expected[(document.IO_MODEL, "ramp", "r_load")] = tables.FIXTURE_OHM
    for key, value in expected.items():
        if key not in committed.fixtures or abs(committed.fixtures[key] - value) > 1e-3:
            raise ValueError(f"the file's {key[2]} under [{key[1]}] is {committed.fixtures.get(key)}, not {value:g}")


def errors(fresh, committed):
    """Every table's difference from the committed column of the fresh run's corner, in percent."""
    check_setup(fresh, committed)
    index = committed.column(fresh.corner)
    found = {}

    # compare the I-V and waveform tables
    for name, key in document.TABLES.items():
        table = committed.tables[key]
        if name in fresh.iv:
            abscissa, values = tables.GRID_V, fresh.iv[name]
        elif name in fresh.waves:
            abscissa, values = tables.TABLE_TIME_S, fresh.waves[name]
        else:
            abscissa, values = tables.TABLE_TIME_S, fresh.supply[name.split("_")[0]]
        found[name] = table_error(table[:, 0], table[:, 1 + index], abscissa, values)

    # compare each ramp's dV and dt
    for edge in ("rising", "falling"):
        dv, dt = tables.ramp(tables.TABLE_TIME_S, fresh.waves[edge], edge == "rising")
        committed_dv, committed_dt = committed.ramps[(document.IO_MODEL, edge)][index]
        found[f"ramp_{edge}"] = max(percent(dv, committed_dv), percent(dt, committed_dt))

    # compare the die capacitances
    record = committed.record[fresh.corner]
    found["c_comp"] = percent(fresh.c_comp_f, record["c_comp_f"])
    found["rx_c_comp"] = percent(fresh.rx_c_comp_f, record["rx_c_comp_f"])
    return found


def main(argv):
    corner = ngspice.Corner.from_environment()
    print(f"ibis: corner {corner.name}, vdd {corner.vdd} V, vddq {corner.vddq} V, {corner.temp} C", flush=True)

    # find the codes and measure the tables
    codes = tables.corner_codes(corner)
    print(f"ibis: logic's ZQ codes pu {codes.pull_up_code}, pd {codes.pull_down_code}, sr {codes.slew_code}, "
          "transmit de-emphasis off (tx_deemph 0)", flush=True)
    fresh = tables.measure_corner(corner, codes)
    fresh.save(corner.folder / "tables.json")
    print(f"ibis: tables written to {corner.folder / 'tables.json'}", flush=True)

    # compare with the committed file
    committed = document.read(document.PATH)
    recorded = committed.record[corner.name]["codes"]
    if recorded != fresh.codes:
        print(f"ibis: the file was made with codes {recorded}, the bench found {fresh.codes}", flush=True)
    found = errors(fresh, committed)
    for name, value in found.items():
        print(f"ibis: {name} differs from the file at {corner.name} by {value:.3f}%", flush=True)
    name, largest = worst(found)
    print(f"ibis: largest difference in {name}", flush=True)

    # report the figures
    rise = tables.ramp(tables.TABLE_TIME_S, fresh.waves["rising"], True)
    fall = tables.ramp(tables.TABLE_TIME_S, fresh.waves["falling"], False)
    ngspice.report({"table_error_pct": largest, **{f"{key}_error_pct": value for key, value in found.items()},
                    "pull_up_code": codes.pull_up_code, "pull_down_code": codes.pull_down_code,
                    "slew_code": codes.slew_code, "pulldown_ohm": tables.resistance(fresh, "pulldown"),
                    "pullup_ohm": tables.resistance(fresh, "pullup"), "ramp_rise_ps": rise[1] * 1e12,
                    "ramp_fall_ps": fall[1] * 1e12, "c_comp_ff": fresh.c_comp_f * 1e15,
                    "rx_c_comp_ff": fresh.rx_c_comp_f * 1e15, "cpu_s": cpu_seconds()})
    return 0


if __name__ == "__main__":
    ngspice.exit_with(main, "ibis")
