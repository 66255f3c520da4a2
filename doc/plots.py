#!/usr/bin/env python3
"""Datasheet plots"""

import argparse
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


def lock_transient(data, output, title, vdd=1.8):
    """vctrl and the per-period phase error of a closed-loop run."""
    time_axis, table = edges.read_wrdata(data, singlescale=True)
    ref_edges = edges.crossings(time_axis, table[:, 0], vdd / 2, "rising")
    fb_edges = edges.crossings(time_axis, table[:, 1], vdd / 2, "rising")
    reference_times, errors = edges.phase_errors(ref_edges, fb_edges)
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6, 5), sharex=True)
    upper.plot(time_axis * 1e9, table[:, 5], linewidth=0.8)
    upper.set_ylabel("vctrl (V)")
    upper.set_title(title)
    upper.grid(alpha=0.3)
    lower.plot(reference_times * 1e9, errors * 1e12, marker="o", markersize=3)
    lower.axhline(0, color="black", linewidth=0.8)
    lower.set_xlabel("time (ns)")
    lower.set_ylabel("phase error (ps)")
    lower.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(output, dpi=90)
    print(f"plots: wrote {output}")


def main():
    parser = argparse.ArgumentParser(description="Datasheet plots from testbench results")
    parser.add_argument("--ring-log", help="run.log of the ring testbench")
    parser.add_argument("--loop-data", help="loop.txt of a closed-loop run")
    parser.add_argument("--corner", default="tt")
    arguments = parser.parse_args()
    if arguments.ring_log:
        tuning_curves(arguments.ring_log, ROOT / "doc/tuning_tt.png",
                      f"Ring tuning by band, schematic, {arguments.corner}")
    if arguments.loop_data:
        lock_transient(arguments.loop_data, ROOT / "doc/lock_tt.png",
                       f"Lock from preset, transistors, {arguments.corner}")


if __name__ == "__main__":
    main()
