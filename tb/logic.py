"""Channel logic bench for signoff"""

import argparse
import contextlib
import os
import resource
import shutil
import sys
import time
from concurrent.futures import ThreadPoolExecutor, as_completed
from pathlib import Path

from tb import run as bench_runner
from tb.link import MODELS_ENV

ROOT = Path(__file__).resolve().parent.parent
MODULES = ("test_digital", "test_training")

# (figure, module, test) printed for signoff
FIGURES = (("unknown_outputs", "test_digital", "reset"),
           ("missing_resistor_timeouts", "test_training", "missing_resistor"),
           ("training_words", "test_training", "whole_training_tt"))


def build_folder():
    signoff = os.environ.get("SIGNOFF_DIR")
    return Path(signoff) / "logic" if signoff else ROOT / "build" / "logic"


def cpu_seconds():
    return sum(usage.ru_utime + usage.ru_stime for usage in (resource.getrusage(resource.RUSAGE_SELF),
                                                              resource.getrusage(resource.RUSAGE_CHILDREN)))


@contextlib.contextmanager
def simulator_output(path):
    """Send what the simulators print to a log, and yield a stream to the real standard output.

    The simulators write to the inherited descriptor, so it is swapped at that level. This keeps
    every line they print from being read as a figure.
    """
    sys.stdout.flush()
    saved = os.dup(1)
    with open(path, "w") as log:
        os.dup2(log.fileno(), 1)
    console = os.fdopen(os.dup(saved), "w", buffering=1)
    try:
        yield console
    finally:
        sys.stdout.flush()
        os.dup2(saved, 1)
        os.close(saved)
        console.close()


def run_module(module, folder, console):
    try:
        tests = bench_runner.module_tests(module)
    except (OSError, SyntaxError) as error:
        print(f"logic: {module} cannot be read ({error})", file=console)
        return None
    print(f"logic: running {module}, {len(tests)} tests", file=console)
    return bench_runner.run_module(module, None, folder)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--models", help="folder of the corner model files, tests/cases if not given")
    parser.add_argument("--jobs", type=int, default=2, help="simulators at a time")
    args = parser.parse_args(argv)
    start = time.monotonic()

    # check the tools and build
    missing = [tool for tool in ("iverilog", "vvp") if shutil.which(tool) is None]
    if missing:
        print(f"logic: {', '.join(missing)} not found, so the bench cannot run", flush=True)
        return 2
    if args.models:
        os.environ[MODELS_ENV] = str(Path(args.models).resolve())

    # BLAS threads in the simulators would only spin on the model's small arrays.
    os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
    folder = build_folder()
    folder.mkdir(parents=True, exist_ok=True)
    print(f"logic: building the channel logic in {folder}", flush=True)
    try:
        bench_runner.build(folder)
    except (Exception, SystemExit) as error:
        print(f"logic: the build failed ({error!r}), see {folder / 'build.log'}", flush=True)
        return 1

    # run the modules side by side
    results = {}
    failures = 0
    log = folder / "simulators.log"
    print(f"logic: simulator output goes to {log}", flush=True)
    with simulator_output(log) as console, ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
        futures = {pool.submit(run_module, module, folder, console): module for module in MODULES}
        for future in as_completed(futures):
            module = futures[future]
            try:
                found = future.result()
            except Exception as error:
                print(f"logic: {module} ended with {error!r}", file=console)
                found = None
            if not found:
                print(f"logic: FAIL {module} ran no test", file=console)
                failures += 1
                continue
            for name, result in found.items():
                verdict = "pass" if result["passed"] else ("fail" if result["ran"] else "fail (did not run)")
                print(f"logic: {verdict} {module}.{name} {result['wall_s']:.1f} s", file=console)
                results[(module, name)] = result

    # gather the figures
    failures += sum(1 for result in results.values() if not result["passed"])
    cases = sum(1 for result in results.values() if result["ran"])
    values = {}
    for figure, module, test in FIGURES:
        result = results.get((module, test))
        if result is not None and figure in result["figures"]:
            values[figure] = result["figures"][figure]
            continue
        print(f"logic: {module}.{test} left no {figure}", flush=True)
        if result is None or result["passed"]:
            failures += 1
    print(f"logic: {cases} cases in {time.monotonic() - start:.0f} s", flush=True)
    print(f"failures = {failures}")
    print(f"cases = {cases}")
    for figure, _, _ in FIGURES:
        if figure in values:
            print(f"{figure} = {values[figure]}")
    print(f"cpu_s = {cpu_seconds():.1f}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
