#!/usr/bin/env python3
# Thalm logic bench runner

import argparse
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = sorted((ROOT / "rtl").glob("*.sv"))
BENCH = [ROOT / "tb" / "thalm_model.sv", ROOT / "tb" / "thalm_tb.sv"]
RESET = [ROOT / "tb" / "reset_test.sv"]
COSIM = [ROOT / "tb" / "cosim" / "thalm_cosim.sv"]
COSIM_DECK = ROOT / "tb" / "cosim" / "cosim_check.sp"
COSIM_BIAS_CYCLES = 4
COSIM_BAND = 10
REF_PERIOD_NS = 20.0
CASES = ROOT / "tests" / "cases" / "logic"

# A hung simulation is stopped by the bench's own watchdog; this only guards against a
# simulator that never returns.
HANG_SECONDS = 900

FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = (-?[0-9]+(?:\.[0-9]+)?(?:[eE][-+]?[0-9]+)?)$")
FINISH = re.compile(r"^\S+:\d+: \$finish called at \d+ \(\w+\)$")
NOTE = re.compile(r"^(pass|miss|model|reset_test): ")


class BenchError(Exception):
    pass


def compile_once(build, name, sources, fresh=False):
    """Compile into build/NAME.vvp unless it is newer than every source."""
    target = build / f"{name}.vvp"
    for source in sources:
        if not source.is_file():
            raise BenchError(f"missing source {source}")
    if (not fresh and target.is_file() and
            target.stat().st_mtime > max(s.stat().st_mtime for s in sources)):
        return target
    build.mkdir(parents=True, exist_ok=True)
    handle, temporary = tempfile.mkstemp(dir=build, suffix=".vvp")
    os.close(handle)
    command = ["iverilog", "-g2012", "-o", temporary] + [str(s) for s in sources]
    try:
        result = subprocess.run(command, capture_output=True, text=True)
    except FileNotFoundError:
        os.unlink(temporary)
        raise BenchError("iverilog is not installed")
    if result.returncode != 0:
        os.unlink(temporary)
        raise BenchError(f"compile of {name} failed:\n{result.stdout}{result.stderr}")
    os.replace(temporary, target)
    return target


def parse(text):
    """Read a bench log into its figures and missed checks; any other line is an error."""
    figures = {}
    misses = []
    for number, line in enumerate(text.splitlines(), 1):
        line = line.rstrip()
        if not line or FINISH.match(line):
            continue
        match = FIGURE.match(line)
        if match:
            name, value = match.group(1), float(match.group(2))
            if name in figures:
                raise BenchError(f"line {number}: {name} printed twice")
            figures[name] = value
        elif NOTE.match(line):
            if line.startswith("miss: "):
                misses.append(line[6:])
        else:
            raise BenchError(f"line {number}: unreadable output: {line}")
    return figures, misses


def run_vvp(vvp, arguments, log):
    """Run one simulation, keep its log and return the parsed output."""
    command = ["vvp", "-n", str(vvp)] + arguments
    try:
        result = subprocess.run(command, capture_output=True, text=True, timeout=HANG_SECONDS)
    except FileNotFoundError:
        raise BenchError("vvp is not installed")
    except subprocess.TimeoutExpired:
        raise BenchError(f"{log.stem} did not finish in {HANG_SECONDS} s")
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"{log.stem} stopped with exit code {result.returncode}; see {log}\n"
                         f"{result.stdout[-2000:]}{result.stderr[-2000:]}")
    return parse(result.stdout)


def run_case(vvp, params, build, case=None):
    """Run one case and check that its verdict is complete."""
    if not params.is_file():
        raise BenchError(f"missing parameter file {params}")
    arguments = [f"+params={params.resolve()}"]
    if case:
        arguments.append(f"+case={case}")
    figures, misses = run_vvp(vvp, arguments, build / f"{params.stem}.log")
    for name in ("checks", "misses"):
        if name not in figures:
            raise BenchError(f"{params.stem}: the bench printed no {name}")
    if figures["checks"] < 1 or figures["misses"] != len(misses):
        raise BenchError(f"{params.stem}: {int(figures['misses'])} misses counted, "
                         f"{len(misses)} listed, {int(figures['checks'])} checks")
    return figures, misses


def run_reset(vvp, build):
    figures, _ = run_vvp(vvp, [], build / "reset_test.log")
    if "unknown_outputs" not in figures:
        raise BenchError("the reset test printed no unknown_outputs")
    return int(figures["unknown_outputs"])


def run_cosim(build):
    """Load the logic into ngspice through d_cosim and check what it drives."""
    build.mkdir(parents=True, exist_ok=True)
    target = build / "cosim.vvp"
    command = ["iverilog", "-g2012", "-s", "thalm_cosim",
               f"-Pthalm_cosim.BIAS_CYCLES={COSIM_BIAS_CYCLES}", "-o", str(target)]
    command += [str(s) for s in RTL + COSIM]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError(f"compile of the co-simulation top failed:\n{result.stderr}")
    deck = build / "cosim_check.sp"
    deck.write_text(COSIM_DECK.read_text().replace("build/logic/cosim.vvp", str(target)))
    try:
        result = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True,
                                timeout=HANG_SECONDS, cwd=build)
    except FileNotFoundError:
        raise BenchError("ngspice is not installed")
    (build / "cosim_check.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"the co-simulation deck stopped with exit code {result.returncode}")
    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line.strip())
        if match and not line.startswith(" "):
            figures[match.group(1)] = float(match.group(2))
    wanted = ("bias_en_rise_ns", "ring_en_rise_ns", "preset_en_rise_ns", "band")
    missing = [name for name in wanted if name not in figures]
    if missing:
        raise BenchError(f"the co-simulation deck printed no {', '.join(missing)}")
    delay = figures["ring_en_rise_ns"] - figures["bias_en_rise_ns"]
    expected = COSIM_BIAS_CYCLES * REF_PERIOD_NS
    if abs(delay - expected) > 1.0 or figures["band"] != COSIM_BAND or \
            figures["preset_en_rise_ns"] != figures["ring_en_rise_ns"]:
        raise BenchError(f"the co-simulated logic drove ring_en {delay:.1f} ns after bias_en "
                         f"(expected {expected:.0f} ns) and band {figures['band']:g} "
                         f"(expected {COSIM_BAND})")
    return figures


def summary(figures):
    shown = [f"{name} {figures[name]:g}" for name in ("cold_lock_us", "relock_cycles")
             if name in figures]
    return ", ".join(shown)


def main():
    parser = argparse.ArgumentParser(description="Thalm logic bench")
    parser.add_argument("--params", type=Path, help="run one parameter file")
    parser.add_argument("--case", help="scenario for --params, for example cold_start")
    parser.add_argument("--cases", type=Path, default=CASES, help="folder of the cases to run")
    parser.add_argument("--build", type=Path, default=ROOT / "build" / "logic")
    parser.add_argument("--cosim", action="store_true",
                        help="only check that ngspice loads the logic through d_cosim")
    parser.add_argument("--strict", action="store_true",
                        help="exit with status 3 when a case fails or an output is unknown")
    arguments = parser.parse_args()
    build = arguments.build.resolve()

    try:
        # The co-simulation top in ngspice
        if arguments.cosim:
            print("logic: loading the logic into ngspice through d_cosim", flush=True)
            figures = run_cosim(build)
            print(f"logic: co-simulation drove bias_en at {figures['bias_en_rise_ns']:.1f} ns, "
                  f"ring_en {figures['ring_en_rise_ns'] - figures['bias_en_rise_ns']:.1f} ns "
                  f"later, band {figures['band']:g}")
            return 0

        # One case, for the model bench
        if arguments.params:
            print("logic: compiling", flush=True)
            bench = compile_once(build, "bench", RTL + BENCH)
            single = build / "single"
            single.mkdir(parents=True, exist_ok=True)
            figures, misses = run_case(bench, arguments.params, single, arguments.case)
            for miss in misses:
                print(f"logic: {arguments.params.stem} missed: {miss}")
            for name, value in figures.items():
                print(f"{name} = {value:g}")
            return 0

        # Every case, then the reset test
        print("logic: compiling", flush=True)
        bench = compile_once(build, "bench", RTL + BENCH, fresh=True)
        cases = sorted(arguments.cases.glob("*.params"))
        if not cases:
            raise BenchError(f"no cases in {arguments.cases}")
        failures = 0
        for params in cases:
            print(f"logic: running {params.stem}", flush=True)
            figures, misses = run_case(bench, params, build)
            for miss in misses:
                print(f"logic: {params.stem} missed: {miss}")
            verdict = "failed" if misses else "passed"
            print(f"logic: {params.stem} {verdict}, {int(figures['checks'])} checks, "
                  f"{summary(figures)}", flush=True)
            failures += bool(misses)

        print("logic: reset test", flush=True)
        reset = compile_once(build, "reset", RTL + RESET, fresh=True)
        unknown = run_reset(reset, build)
    except BenchError as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1

    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown}")
    if arguments.strict and (failures or unknown):
        return 3
    return 0


if __name__ == "__main__":
    sys.exit(main())
