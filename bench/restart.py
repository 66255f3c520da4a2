#!/usr/bin/env python3
"""Thalm restart from the wait at the mux on transistors"""

import argparse
import pathlib
import resource
import sys
import time

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure.edges import MeasurementError  # noqa: E402
from model import blocks, restart  # noqa: E402
from model.spice import CORNERS, RunFailed, Setup  # noqa: E402

BLOCKS = ["refbuf", "starve", "ring", "tapbuf", "divider", "buffer", "cmpsync", "gate", "pfd", "arbiter", "lockwin",
          "refdet", "pump", "hold", "preset", "bias", "cloop"]


def say(text):
    print(f"restart: {text}", flush=True)


def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def main():
    parser = argparse.ArgumentParser(description="Thalm restart from the wait at the mux on transistors")
    parser.add_argument("--corner", default=None, choices=sorted(CORNERS),
                        help="run outside signoff at this corner, on the schematic ring")
    parser.add_argument("--workdir", default="build/restart_dev", help="outside signoff: run folder, the corner below it")
    parser.add_argument("--periods", type=int, default=restart.PERIODS, help="compared periods after the release")
    parser.add_argument("--time-step", type=float, default=restart.TIME_STEP, help="transient step in seconds")
    parser.add_argument("--band", type=int, default=None, help="band, with --vctrl, in place of the tuning search")
    parser.add_argument("--vctrl", type=float, default=None, help="vctrl in volts, with --band")
    arguments = parser.parse_args()
    started, cpu_started = time.time(), children_cpu() + time.process_time()

    if arguments.corner is None:
        setup = Setup.from_signoff()
    else:
        setup = Setup.development(ROOT / arguments.workdir / arguments.corner, arguments.corner, BLOCKS)
    say(f"corner {setup.corner}, {setup.vdd} V, {setup.temp} C, in {setup.workdir}")

    # find the band and vctrl of the corner's lock
    if (arguments.band is None) != (arguments.vctrl is None):
        raise RunFailed("give both --band and --vctrl, or neither")
    if arguments.band is None:
        band, v600, slope, _ = blocks.measure_tuning(setup, say, neighbour_ends=False)
        say(f"band {band}, v600 {v600:.5f} V, {slope / 1e6:.1f} MHz/V, {setup.cpu_seconds:.0f} s of CPU")
    else:
        band, v600 = arguments.band, arguments.vctrl
        say(f"band {band} and vctrl {v600:.5f} V as given")

    # release the ring
    # The hold switch's steps are the model bench's, since no row of this bench reads them.
    result = restart.measure_restart(setup, band, v600, say, periods=arguments.periods, time_step=arguments.time_step,
                                     hold=False)
    counts = np.asarray(result["counts"])
    figures = [
        ("restart_error_ps", f"{result['restart_error_s'] * 1e12:.2f}"),
        ("restart_error_abs_ps", f"{abs(result['restart_error_s']) * 1e12:.2f}"),
        ("first_error_ps", f"{result['first_error_s'] * 1e12:.2f}"),
        ("settled_error_ps", f"{result['settled_error_s'] * 1e12:.2f}"),
        ("count_ok", int(counts.size > 0 and np.all(counts == restart.RATIO))),
        ("band", band),
        ("vctrl_v", f"{v600:.5f}"),
        ("restart_cpu_s", f"{result['restart_cpu_s']:.0f}"),
        ("bench_cpu_s", f"{children_cpu() + time.process_time() - cpu_started:.0f}"),
        ("bench_wall_s", f"{time.time() - started:.0f}"),
    ]
    for name, value in figures:
        print(f"{name} = {value}", flush=True)


if __name__ == "__main__":
    try:
        main()
    except (RunFailed, MeasurementError) as error:
        print(f"restart: error: {error}", file=sys.stderr)
        sys.exit(1)
