"""Stock OpenROAD flow of the control logic, and its figures."""

import argparse
import os
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from flow import report  # noqa: E402

CONFIG = ROOT / "flow" / "config.mk"
TIMING = ROOT / "flow" / "timing.tcl"
CORNERS = {"slow": "SLOW_LIB_FILES", "fast": "FAST_LIB_FILES"}


def progress(message):
    print(f"flow: {message}", file=sys.stderr, flush=True)


def fail(message):
    progress(message)
    sys.exit(1)


def flow_home():
    home = os.environ.get("FLOW_HOME")
    if not home or not (Path(home) / "Makefile").is_file():
        fail("FLOW_HOME does not name an OpenROAD-flow-scripts flow folder")
    return Path(home).resolve()


def make_command(home, work, cores):
    return ["make", "-f", str(home / "Makefile"), f"DESIGN_CONFIG={CONFIG}",
            f"WORK_HOME={work}", f"NUM_CORES={cores}"]


def flow_variables(command, names):
    result = subprocess.run(command + ["-s"] + [f"print-{name}" for name in names],
                            capture_output=True, text=True)
    values = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(": ")
        values[name] = value.strip()
    missing = [name for name in names if not values.get(name)]
    if result.returncode or missing:
        fail(f"the flow's Makefile does not give {', '.join(missing) or 'its variables'}")
    return values


# Prefer the flow's own OpenROAD
def openroad(home):
    installed = home.parent / "tools" / "install" / "OpenROAD" / "bin" / "openroad"
    found = str(installed) if installed.is_file() else shutil.which("openroad")
    if not found:
        fail("no openroad beside the flow or on PATH")
    return found


# Time one corner in its own session
def time_corner(home, work, corner, library, variables):
    log = work / f"timing_{corner}.log"
    paths = work / f"paths_{corner}"
    environment = dict(os.environ, THALM_CORNER=corner, THALM_LIB=library,
                       THALM_RESULTS=variables["RESULTS_DIR"], THALM_SDC=variables["THALM_SDC"],
                       THALM_PATHS=str(paths))
    with open(log, "w") as output:
        result = subprocess.run([openroad(home), "-no_init", "-no_splash", "-exit", str(TIMING)],
                                stdout=output, stderr=subprocess.STDOUT, env=environment)
    text = log.read_text()
    if result.returncode:
        fail(f"timing at {corner} failed, see {log}")
    try:
        values = report.slacks(text)
    except report.ReportError as error:
        fail(f"timing at {corner}: {error}, see {log}")
    return values, paths


def main():
    parser = argparse.ArgumentParser(description="Thalm logic through the stock flow")
    parser.add_argument("work", nargs="?", type=Path, default=ROOT / "build" / "flow",
                        help="folder for the flow's results, logs and objects")
    parser.add_argument("--cores", type=int, default=2)
    args = parser.parse_args()

    home = flow_home()
    work = args.work.resolve()
    if work == home or home in work.parents:
        fail(f"the work folder {work} lies inside the flow's own folder")
    work.mkdir(parents=True, exist_ok=True)

    # Run the flow
    command = make_command(home, work, args.cores)
    log = work / "flow.log"
    progress(f"running the stock flow on {args.cores} cores, log in {log}")
    start = time.monotonic()
    with open(log, "w") as output:
        result = subprocess.run(command, stdout=output, stderr=subprocess.STDOUT)
    if result.returncode:
        tail = log.read_text().splitlines()[-15:]
        print("\n".join(tail), file=sys.stderr)
        fail(f"a flow stage failed (make exit {result.returncode}), see {log}")
    progress(f"flow done in {time.monotonic() - start:.0f} s")

    names = ["RESULTS_DIR", "REPORTS_DIR", "LOG_DIR", "THALM_SDC"] + list(CORNERS.values())
    variables = flow_variables(command, names)

    # Count route and antenna violations
    try:
        drc = report.route_violations(report.read(Path(variables["REPORTS_DIR"]) / "5_route_drc.rpt"))
        antennas = report.antenna_violations(report.read(Path(variables["LOG_DIR"]) / "5_2_route.log"))
    except report.ReportError as error:
        fail(str(error))
    progress(f"{drc} route violations, {antennas} antenna violations")

    # Time each corner
    figures = {}
    misses = []
    for corner, key in CORNERS.items():
        progress(f"timing at {corner}")
        values, paths = time_corner(home, work, corner, variables[key], variables)
        kind, slack = report.worst(values)
        progress(f"{corner}: setup {values['setup']:.3f} ns, hold {values['hold']:.3f} ns")
        figures[corner] = slack
        if slack < 0:
            misses.append((corner, kind, paths))

    print(f"violations = {drc + antennas}")
    print(f"slack_slow_ns = {figures['slow']:.3f}")
    print(f"slack_fast_ns = {figures['fast']:.3f}")

    # Show the worst path of each miss
    for corner, kind, paths in misses:
        print(f"worst {kind} path at {corner}:")
        print(report.read(paths.with_name(f"{paths.name}.{kind}.rpt")))
    return 0


if __name__ == "__main__":
    sys.exit(main())
