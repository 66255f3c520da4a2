#!/usr/bin/env python3
"""Model plots"""

import argparse
import pathlib
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[1]


def phase_noise(fit_folder, output):
    """Output phase noise by source from a model run's phase_noise.txt."""
    path = pathlib.Path(fit_folder) / "phase_noise.txt"
    if not path.is_file():
        raise SystemExit(f"plots: {path} not found; run make model CORNER=tt first")
    table = np.loadtxt(path)
    if table.ndim != 2 or table.shape[1] != 5:
        raise SystemExit(f"plots: {path} is not a table of offset and four sources")
    offset = table[:, 0]
    figure, axes = plt.subplots(figsize=(6, 4))
    for column, name in enumerate(("ring", "reference", "detector", "pump"), 1):
        axes.semilogx(offset, table[:, column], label=name)
    total = 10 * np.log10(np.sum(10 ** (table[:, 1:] / 10), axis=1))
    axes.semilogx(offset, total, color="black", linewidth=1.5, label="total")
    axes.set_xlabel("offset (Hz)")
    axes.set_ylabel("L(f) at 600 MHz (dBc/Hz)")
    axes.set_title("Phase noise by source, model at tt (estimate)")
    axes.legend(fontsize=8)
    axes.grid(alpha=0.3, which="both")
    figure.tight_layout()
    figure.savefig(output, dpi=90)
    print(f"plots: wrote {output}")


def step_response(loop_folder, output):
    """Transistor and model responses around the reference step, from a loop run."""
    path = pathlib.Path(loop_folder) / "step_compare.txt"
    if not path.is_file():
        print(f"plots: no loop run at {loop_folder}, so the step plot is left out")
        return
    table = np.loadtxt(path)
    if table.ndim != 2 or table.shape[1] != 5:
        raise SystemExit(f"plots: {path} does not hold the errors and natural intervals of both")
    step = int(re.search(r"at period (\d+)", path.read_text().splitlines()[0])[1])
    shown = slice(max(0, step - 4), None)
    period = table[shown, 0]
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6, 5), sharex=True)
    for axes, columns, label in ((upper, (1, 3), "error at the detector (ps)"),
                                 (lower, (2, 4), "natural interval change (ps)")):
        for column, name, marker in zip(columns, ("transistors, extracted ring", "model"), ("o", "x")):
            values = table[:, column]
            before = values[step - 3:step].mean()
            axes.plot(period, (values[shown] - before) * 1e12, marker=marker, label=name)
        axes.axvline(step, color="black", linewidth=0.8, linestyle="--")
        axes.set_ylabel(label, fontsize=8)
        axes.grid(alpha=0.3)
    upper.set_title("Reference 60 ps late, model against transistors at tt")
    upper.legend(fontsize=8)
    lower.set_xlabel("reference period")
    figure.tight_layout()
    figure.savefig(output, dpi=80)
    print(f"plots: wrote {output}")


def main():
    parser = argparse.ArgumentParser(description="Model plots for the documentation")
    parser.add_argument("--fit", required=True, help="run folder of the model bench at tt")
    parser.add_argument("--loop", required=True, help="run folder of the loop bench at tt")
    arguments = parser.parse_args()
    phase_noise(arguments.fit, ROOT / "doc/model_phase_noise_tt.png")
    step_response(arguments.loop, ROOT / "doc/model_step_tt.png")


if __name__ == "__main__":
    main()
