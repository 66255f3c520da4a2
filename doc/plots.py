#!/usr/bin/env python3
"""Datasheet plots"""

import argparse
import importlib.util
import pathlib
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import edges  # noqa: E402

VCTRL = {"lo": 0.5, "mid": 0.85, "hi": 1.2}


def tuning_curves(log, output, title):
    """Frequency against vctrl for every band, from the ring testbench's printed table."""
    table = {}
    for band, point, value in re.findall(r"(?m)^f_b(\d+)_(lo|mid|hi)\s*=\s*([-+0-9.eE]+)", pathlib.Path(log).read_text()):
        table.setdefault(int(band), {})[VCTRL[point]] = float(value)
    if len(table) != 16 or any(len(points) != 3 for points in table.values()):
        raise SystemExit(f"plots: {log} does not hold the full tuning table")
    figure, axes = plt.subplots(figsize=(6, 4))
    for band in sorted(table):
        volts = sorted(table[band])
        axes.plot(volts, [table[band][volt] for volt in volts], marker="o", markersize=3, label=str(band))
    axes.axhline(600, color="black", linewidth=0.8, linestyle="--")
    axes.set_xlabel("vctrl (V)")
    axes.set_ylabel("frequency (MHz)")
    axes.set_title(title)
    axes.legend(title="band", fontsize=6, ncol=2, loc="upper left")
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(output, dpi=90)
    print(f"plots: wrote {output}")


def loop_vectors():
    """Names of the loop runs' wrdata columns, in the loop bench's order."""
    spec = importlib.util.spec_from_file_location("thalm_loop", ROOT / "bench/loop.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module.VECTORS.split()


def run_errors(path, vdd):
    """Time axis, vctrl, and the detector's pairs and errors of one loop run's wrdata file."""
    time_axis, table = edges.read_wrdata(path, singlescale=True)
    names = loop_vectors()
    if table.shape[1] != len(names):
        raise SystemExit(f"plots: {path} holds {table.shape[1]} vectors, the loop bench writes {len(names)}")
    column = {name: table[:, index] for index, name in enumerate(names)}
    ref_edges = edges.crossings(time_axis, column["v(xdut.refg)"], vdd / 2, "rising")
    fb_edges = edges.crossings(time_axis, column["v(xdut.fbg)"], vdd / 2, "rising")
    pairs, errors = edges.phase_errors(ref_edges, fb_edges)
    return time_axis, column["v(vctrl)"], pairs, errors


def lock_transient(settle_folder, loop_folder, output, title, window, vdd=1.8):
    """The settling run from the preset to lock, and the transistor run with its measured window."""
    figure, axes = plt.subplots(2, 2, figsize=(9, 5), sharex="col")
    runs = ((settle_folder, "settling", "settling run, logic co-simulated", "make long"),
            (loop_folder, "transistor", "transistor run", "make loop CORNER=tt"))
    for column, (folder, name, label, command) in enumerate(runs):
        path = pathlib.Path(folder) / f"{name}.txt"
        if not path.is_file():
            raise SystemExit(f"plots: {path} not found; run {command} first")
        time_axis, vctrl, pairs, errors = run_errors(path, vdd)
        upper, lower = axes[0, column], axes[1, column]
        upper.plot(time_axis * 1e9, vctrl, linewidth=0.8)
        upper.set_title(label, fontsize=9)
        upper.grid(alpha=0.3)
        lower.plot(pairs * 1e9, errors * 1e12, marker="o", markersize=3)
        if name == "transistor":
            first, last = window
            lower.axvspan(pairs[first] * 1e9 - 5, pairs[last - 1] * 1e9 + 5, color="tab:green", alpha=0.15,
                          label="measured window")
            lower.legend(fontsize=7)
        lower.axhline(0, color="black", linewidth=0.8)
        lower.set_xlabel("time (ns)")
        lower.grid(alpha=0.3)
    axes[0, 0].set_ylabel("vctrl (V)")
    axes[1, 0].set_ylabel("phase error (ps)")
    figure.suptitle(title, fontsize=10)
    figure.tight_layout()
    figure.savefig(output, dpi=80)
    print(f"plots: wrote {output}")


def main():
    parser = argparse.ArgumentParser(description="Datasheet plots from testbench results")
    parser.add_argument("--ring-log", help="run.log of the ring testbench")
    parser.add_argument("--loop-folder", help="run folder of the loop bench, holding transistor.txt")
    parser.add_argument("--settle-folder", help="run folder of the settle bench of make long, holding settling.txt")
    parser.add_argument("--window", default="5,15", help="first and last pair of the transistor run's measured window")
    parser.add_argument("--corner", default="tt")
    arguments = parser.parse_args()
    if arguments.ring_log:
        tuning_curves(arguments.ring_log, ROOT / "doc/tuning_tt.png",
                      f"Ring tuning by band, extracted ring, {arguments.corner}")
    if arguments.loop_folder or arguments.settle_folder:
        if not (arguments.loop_folder and arguments.settle_folder):
            raise SystemExit("plots: the lock plot needs both --loop-folder and --settle-folder")
        first, last = (int(value) for value in arguments.window.split(","))
        lock_transient(arguments.settle_folder, arguments.loop_folder, ROOT / "doc/lock_tt.png",
                       f"Lock at {arguments.corner}: settle bench from the preset, loop bench from lock", (first, last))


if __name__ == "__main__":
    main()
