"""Channel logic through OpenROAD-flow-scripts"""

import argparse
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

from flow import reports

ROOT = Path(__file__).resolve().parent.parent
HERE = ROOT / "flow"
WORK = ROOT / "build" / "flow"
STAGES = ("synth", "floorplan", "place", "cts", "route", "finish")
CORNERS = {"slow": "sg13g2_stdcell_slow_1p08V_125C.lib", "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib"}

# The kit's extraction rules are nominal only. Capacitance is spread as signoff spreads it.
CAPACITANCE = {"slow": 1.12, "fast": 0.88}


def cpu_seconds():
    return sum(usage.ru_utime + usage.ru_stime for usage in (resource.getrusage(resource.RUSAGE_SELF),
                                                              resource.getrusage(resource.RUSAGE_CHILDREN)))


def sources():
    """The files and top of rtl/synth.ys's read_slang line."""
    text = (ROOT / "rtl" / "synth.ys").read_text()
    found = re.search(r"^read_slang\s+(.+?)\s+--top\s+(\S+)\s*$", text, re.M)
    if not found:
        raise SystemExit("flow: rtl/synth.ys has no read_slang line with --top")
    files = [ROOT / name for name in found[1].split()]
    missing = [str(path) for path in files if not path.exists()]
    if missing:
        raise SystemExit(f"flow: missing sources {', '.join(missing)}")
    return files, found[2]


def results_folder():
    return WORK / "results" / "ihp-sg13g2" / "hazpod_channel" / "base"


def run_stage(stage, flow_home, files, cores):
    log = WORK / f"{stage}.log"
    command = ["make", "-C", str(flow_home), f"DESIGN_CONFIG={HERE / 'config.mk'}", f"WORK_HOME={WORK}",
               f"NUM_CORES={cores}", f"VERILOG_FILES={' '.join(map(str, files))}", stage]
    start = time.monotonic()
    print(f"flow: {stage} ...", flush=True)
    with open(log, "w") as stream:
        done = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    if done.returncode:
        print(f"flow: {stage} failed, see {log.relative_to(ROOT)}", flush=True)
        for line in log.read_text(errors="replace").splitlines()[-15:]:
            print(f"flow:   {line}", flush=True)
        return False
    print(f"flow: {stage} took {time.monotonic() - start:.0f} s", flush=True)
    return True


def time_corner(corner, flow_home):
    """One Liberty corner on the routed layout. Returns its report and the constraints as the timer holds them."""
    results = results_folder()
    folder = WORK / "signoff"
    folder.mkdir(parents=True, exist_ok=True)
    spef = folder / f"{corner}.spef"
    spef.write_text(reports.scaled_spef((results / "6_final.spef").read_text(), CAPACITANCE[corner]))
    report = folder / f"{corner}.rpt"
    report.unlink(missing_ok=True)
    environment = os.environ | {
        "SIGNOFF_ROLE": corner,
        "FLOW_LIB": str(flow_home / "platforms" / "ihp-sg13g2" / "lib" / CORNERS[corner]),
        "FLOW_ODB": str(results / "6_final.odb"),
        "FLOW_SPEF": str(spef),
        "FLOW_SDC": str(HERE / "constraint.sdc"),
        "FLOW_REPORT": str(report),
        "FLOW_CONSTRAINTS": str(folder / f"{corner}.sdc"),
    }
    log = folder / f"{corner}.log"
    print(f"flow: timing the {corner} corner ...", flush=True)
    with open(log, "w") as stream:
        done = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(HERE / "signoff.tcl")], cwd=ROOT,
                              env=environment, stdout=stream, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    if done.returncode or not report.exists():
        raise reports.ReportError(f"the {corner} timing session failed, see {log.relative_to(ROOT)}")
    return report.read_text(), (folder / f"{corner}.sdc").read_text()


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--cores", type=int, default=int(os.environ.get("FLOW_CORES", "6")), help="OpenROAD threads")
    parser.add_argument("--keep", action="store_true", help="keep earlier results and let make decide what to rerun")
    parser.add_argument("--timing-only", action="store_true", help="time the routed layout of an earlier run")
    args = parser.parse_args(argv)
    start = time.monotonic()

    # check the tools and sources
    flow_home = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
    missing = [tool for tool in ("make", "yosys", "openroad", "klayout") if shutil.which(tool) is None]
    if not (flow_home / "Makefile").exists():
        missing.append(f"OpenROAD-flow-scripts in {flow_home}")
    if missing:
        print(f"flow: {', '.join(missing)} not found, so the flow cannot run", flush=True)
        return 2
    files, top = sources()
    if top != "hazpod_channel":
        print(f"flow: rtl/synth.ys names {top} as its top, and config.mk names hazpod_channel", flush=True)
        return 2

    # run the stages
    if not (args.keep or args.timing_only) and WORK.exists():
        shutil.rmtree(WORK)
    WORK.mkdir(parents=True, exist_ok=True)
    print(f"flow: {len(files)} sources, top {top}, {args.cores} cores, work folder {WORK.relative_to(ROOT)}", flush=True)
    if not args.timing_only:
        for stage in STAGES:
            if not run_stage(stage, flow_home, files, args.cores):
                return 1

    # time both corners and read the figures
    logs = WORK / "logs" / "ihp-sg13g2" / "hazpod_channel" / "base"
    try:
        route = (logs / "5_2_route.json").read_text()
        figures = reports.figures(route, {corner: time_corner(corner, flow_home) for corner in CORNERS})
    except (OSError, reports.ReportError) as error:
        print(f"flow: {error}", flush=True)
        return 1

    # print them
    print(f"flow: done in {time.monotonic() - start:.0f} s", flush=True)
    for name, value in figures.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.4f}")
    print(f"wall_s = {time.monotonic() - start:.1f}")
    print(f"cpu_s = {cpu_seconds():.1f}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
