#!/usr/bin/env python3
"""A block bench at a process, supply, temperature and passive corner of your choice"""

import argparse
import os
import pathlib
import re
import subprocess
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parent.parent
KIT = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A"
COMBINED = KIT / "libs.tech/combined"
CELLS = KIT / "libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
PASSIVE_FILES = {"low": "low", "typical": "nom", "high": "high"}


def header(process, res, cap, vdd, temp):
    lines = [f"* {process}, res {res}, cap {cap}, {vdd} V, {temp} C"]
    lines += [f".param {name}" for name in ("MC_MM_SWITCH=0", "MC_PR_SWITCH=0", "corner_factor=1",
                                            "process_mc_factor=1", "mismatch_factor=1")]
    lines += [f".include {COMBINED}/continuous/parameters_fet_{process}.spice",
              f".include {COMBINED}/continuous/parameters_res_{PASSIVE_FILES[res]}.spice",
              f".include {COMBINED}/continuous/parameters_cap_{PASSIVE_FILES[cap]}.spice"]
    lines += [f".include {COMBINED}/continuous/models_{part}.spice"
              for part in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")]
    lines += [f".include {COMBINED}/corners/{process}.spice",
              f".include {COMBINED}/corners/{process}/specialized_cells.spice",
              f".include {COMBINED}/rescap/res_{res}__cap_{cap}.spice",
              f".include {COMBINED}/rescap/res_{res}__cap_{cap}__lin.spice",
              ".option seed=1 method=trap", f".temp {temp}", f".param vdd={vdd}"]
    return "\n".join(lines) + "\n"


def kit_cell(name):
    text = CELLS.read_text()
    match = re.search(rf"(?ms)^\.subckt {name} .*?^\.ends", text)
    if not match:
        raise SystemExit(f"crossings: {name} is not in {CELLS}")
    return match.group(0) + "\n"


def kit_cells(source):
    """Every standard cell that the deck instantiates."""
    names = sorted(set(re.findall(r"\bsky130_fd_sc_hd__\w+", source)))
    return "".join(kit_cell(name) for name in names)


def deck(bench, corner):
    text = (ROOT / "bench" / f"{bench}.sp").read_text()
    source = text.splitlines()
    body = []
    for line in source[1:]:
        include = re.match(r"\.include\s+\.\./(\S+)", line)
        if include:
            path = ROOT / include.group(1)
            if include.group(1) == "circuit/ring.spice":
                path = ROOT / "build/extracted/ring.spice"
                if not path.is_file():
                    raise SystemExit(f"crossings: {path} is missing; run make layout first")
            line = f".include {path}"
        body.append(line)
    control = body.index(".control")
    body.insert(control + 1, "set num_threads=1")
    return f"{source[0]}\n" + header(*corner) + kit_cells(text) + "\n".join(body) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", help="deck name under bench/, for example ring")
    parser.add_argument("--process", required=True, choices=["tt", "ss", "ff", "sf", "fs"])
    parser.add_argument("--res", required=True, choices=list(PASSIVE_FILES))
    parser.add_argument("--cap", required=True, choices=list(PASSIVE_FILES))
    parser.add_argument("--vdd", required=True, type=float)
    parser.add_argument("--temp", required=True, type=float)
    parser.add_argument("--out", required=True, help="folder for the deck and its log")
    parser.add_argument("--post", help="module under measure/ that reads the run folder, its arguments after commas, for example walltime,arbiter")
    arguments = parser.parse_args()

    # Assemble the deck and run it
    corner = (arguments.process, arguments.res, arguments.cap, arguments.vdd, arguments.temp)
    out = pathlib.Path(arguments.out)
    out.mkdir(parents=True, exist_ok=True)
    out = out.resolve()
    path = out / "run.sp"
    path.write_text(deck(arguments.bench, corner))
    print(f"crossings: {arguments.bench} at {', '.join(str(part) for part in corner)}", flush=True)
    start = time.process_time()
    begin = time.time()
    result = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, cwd=out)
    log = result.stdout + result.stderr
    (out / "run.log").write_text(log)
    cpu = time.process_time() - start + sum(os.times()[2:4])
    print(f"crossings: ngspice took {time.time() - begin:.1f} s, {cpu:.1f} s of CPU", flush=True)

    # Run the bench's own measurement on the run folder
    if arguments.post:
        module, *post_arguments = arguments.post.split(",")
        post = subprocess.run([sys.executable, "-m", f"measure.{module}", *post_arguments], capture_output=True, text=True,
                              cwd=ROOT, env={**os.environ, "SIGNOFF_DIR": str(out)})
        log += post.stdout + post.stderr
        if post.returncode != 0:
            sys.exit(f"crossings: measure.{module} failed on {out}:\n{post.stderr}")

    # Print the figures, and fail when there are none
    figures = re.findall(r"(?m)^([a-z][a-z0-9_]*) = ([-+0-9.eE]+)\s*$", log)
    if result.returncode != 0 or not figures:
        sys.exit(f"crossings: {arguments.bench} gave no figures, see {out / 'run.log'}")
    for name, value in figures:
        print(f"{name} = {value}")


if __name__ == "__main__":
    main()
