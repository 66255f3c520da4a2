#!/usr/bin/env python3
"""Thalm phase-domain model and loop comparison"""

import argparse
import concurrent.futures
import json
import pathlib
import re
import subprocess
import sys
import time

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import phasenoise  # noqa: E402
from measure.edges import MeasurementError  # noqa: E402
from model import blocks, compare, equations, noise, params  # noqa: E402
from model import restart as restart_bench  # noqa: E402
from model.spice import RunFailed, Setup  # noqa: E402

STANDBY_S = 100e-6
LOGIC_BENCH = ROOT / "tb/run.py"


NOMINAL_VDD = 1.8


def say(text):
    print(f"model: {text}", flush=True)


def characterise(setup, noise=True, restart=None, after_tuning=None, after_pump=None):
    """Measure the blocks at the corner and fit the model's parameters.

    Without noise the ring, pump and detector noise runs, the neighbouring bands' window ends and
    the capture windows are left out, since the loop run's step comparison needs none of them.
    restart is "full" for the restart from the wait at the mux and the hold switch's steps,
    "release" for the restart alone, and None for neither; by default the model takes both and
    the loop neither. after_tuning(band, v600, slope) is called once the loop's band is known,
    and after_pump(fit) with a copy of the fit once the ring, the pump and the arbiter are measured.
    """
    if restart is None and noise:
        restart = "full"
    fit = dict(params.TYPICAL)
    notes = [f"fitted at corner {setup.corner}, {setup.vdd} V, {setup.temp} C, from the schematic"]

    # scale the preset string's taps, which are ratios of vdd
    scale = setup.vdd / NOMINAL_VDD
    fit.update(preset_low_v=params.TYPICAL["preset_low_v"] * scale, preset_high_v=params.TYPICAL["preset_high_v"] * scale)

    # measure the ring in the loop's band and its neighbours
    band, v600, slope, tuning = blocks.measure_tuning(setup, say, neighbour_ends=noise)
    middle = {item: tuning.at(item, blocks.VMID) for item in (band - 1, band, band + 1) if (item, blocks.VMID) in tuning.table}
    steps = [middle[item + 1] / middle[item] for item in middle if item + 1 in middle]
    band_step = float(np.exp(np.mean(np.log(steps))))

    # place the model's band on the measured tangent at 600 MHz
    band_middle = blocks.TARGET_HZ / (1 + (v600 - blocks.VMID) * slope / blocks.TARGET_HZ)
    fit.update(vmid_v=blocks.VMID, band_step=band_step, fmid_band0_hz=band_middle / band_step**band,
               kvco_hz_per_v=slope * 600e6 / band_middle)
    say(f"band {band}, v600 {v600:.4f} V, Kvco {slope / 1e6:.1f} MHz/V, band step {band_step:.4f}")
    for (item, volts), hertz in sorted(tuning.table.items()):
        say(f"  band {item:2d} at {volts:.4f} V: {hertz / 1e6:.1f} MHz")
    if after_tuning is not None:
        after_tuning(band, v600, slope)

    # release the ring and step the hold switch beside the other measurements, on a Setup of its own
    side = concurrent.futures.ThreadPoolExecutor(max_workers=1)
    restarting = None
    if restart:
        beside = Setup(setup.workdir, setup.corner, setup.vdd, setup.temp, setup.header_lines, setup.netlist_lines)
        beside.parameters = dict(setup.parameters)
        restarting = side.submit(restart_bench.measure_restart, beside, band, v600, say, hold=restart == "full")

    # measure the detector and pump
    pump = blocks.measure_pump(setup, v600)
    fit.update(icp_a=pump["icp_a"], reset_s=pump["reset_s"], pump_mismatch=pump["pump_mismatch"],
               trim_step=pump["trim_step"], bound_s=pump["bound_s"], bound_window_s=pump["bound_window_s"])
    say(f"pump up {pump['up_a'] * 1e6:.1f} uA, down {pump['down_a'] * 1e6:.1f} uA, reset {pump['reset_s'] * 1e12:.0f} ps, "
        f"mismatch {pump['pump_mismatch'] * 100:.2f} %, trim step {pump['trim_step'] * 100:.3f} %, "
        f"bound {pump['bound_s'] * 1e12:.0f} ps, its window {pump['bound_window_s'] * 1e12:.0f} ps")
    if pump["bound_s"] > 15e-9:
        notes.append("bound_s is the rest of the 20 ns window: no pulse bound was seen")
        say(f"no pump pulse bound within the window, UP stayed on {pump['bound_s'] * 1e9:.1f} ns")

    # measure the arbiter's sense and the error at which its decision flips
    sense, flip = blocks.measure_arbiter(setup)
    fit.update(arbiter_sense=sense, arbiter_flip_s=flip)
    say(f"arbiter early high when feedback {'leads' if sense > 0 else 'lags'}, flips at {flip * 1e12:+.2f} ps")
    if after_pump is not None:
        after_pump(dict(fit))

    # measure how slowly the ring's starving bias follows vctrl
    fit["ring_lag_s"] = blocks.measure_ring_lag(setup, band, v600)
    say(f"ring lags a vctrl step by {fit['ring_lag_s'] * 1e9:.2f} ns")

    # measure how the injected edge moves with the natural edge's lead
    injection, delay0, errors, delays = blocks.measure_injection(setup, band, v600)
    fit.update(injection_slope=injection, injection_range_s=blocks.INJECTION_RANGE_S)
    say(f"injection delay {delay0 * 1e12:.1f} ps at zero error, slope {injection:.3f} ps per ps of lead "
        f"over +/-{blocks.INJECTION_RANGE_S * 1e12:.0f} ps")
    say("  error, delay (ps): " + ", ".join(f"{e * 1e12:.1f} {d * 1e12:.1f}" for e, d in zip(errors, delays)))

    # measure the capture windows as the capture testbench does
    if noise:
        early, late, capture_band = blocks.measure_capture(setup, v600)
        fit.update(capture_early_s=early, capture_late_s=late)
        say(f"capture windows in band {capture_band}: early {early * 1e12:.1f} ps, late {late * 1e12:.1f} ps")
    else:
        notes.append("capture_early_s and capture_late_s are the plan's values: the step comparison stays inside them")

    # measure standby leakage and the wake step
    leak, reconnect, capacitance = blocks.measure_hold(setup, v600)
    # the pump's charge moves vctrl over the loop capacitor and every block that hangs on it
    load = blocks.measure_vctrl_load(setup, band, v600)
    fit.update(leak_a=leak, reconnect_v=reconnect, cloop_f=load)
    say(f"standby leakage {leak * 1e12:.2f} pA, reconnection step {reconnect * 1e3:.2f} mV, cloop {capacitance * 1e12:.3f} pF "
        f"alone, {load * 1e12:.3f} pF on vctrl with the blocks' loads")

    extra = {
        "band": band, "v600_v": v600, "kvco_measured_hz_per_v": slope, "tuning": {f"{b} {v}": f for (b, v), f in tuning.table.items()},
        "injection_errors_s": errors.tolist(), "injection_delays_s": delays.tolist(), "injection_delay0_s": delay0,
        "pump_up_a": pump["up_a"], "pump_down_a": pump["down_a"], "cloop_alone_f": capacitance,
    }
    if not noise:
        take_restart(setup, restarting, side, restart, fit, extra, notes)
        notes.append("no noise runs: fitted for the loop run's step comparison")
        return fit, extra, notes

    # measure ring, pump and detector noise
    ring = blocks.measure_ring_noise(setup, band, v600, blocks.TARGET_HZ, setup.vdd)
    pump_white, pump_flicker = blocks.measure_pump_noise(setup, v600)
    gate_white, gate_flicker = blocks.measure_gate_noise(setup)
    extra.update({
        "wake_drift_s": ring["wake_drift_s"], "edge_slew_v_per_s": ring["edge_slew"],
        "isf_rms": ring["isf"].rms, "isf_dc": ring["isf"].dc, "pump_noise": [pump_white, pump_flicker],
        "gate_noise": [gate_white, gate_flicker], "ring_node": ring["node"],
    })
    take_restart(setup, restarting, side, restart, fit, extra, notes)
    return fit, extra, notes


def take_restart(setup, restarting, side, restart, fit, extra, notes):
    """Fit the restart's terms from the side thread's runs, once they are done."""
    if not restart:
        notes.append("restart_error_s, hold_open_v and restart_v are 0: the restart was not measured")
        return
    released = restarting.result()
    side.shutdown()
    setup.cpu_seconds += released["cpu_s"]
    fit["restart_error_s"] = released["restart_error_s"]
    if restart == "full":
        fit.update(hold_open_v=released["hold_open_v"] + released["pump_off_v"], restart_v=released["restart_v"],
                   reconnect_v=released["reconnect_v"])
    else:
        notes.append("hold_open_v, restart_v and reconnect_v: the hold's steps were not measured")
    extra.update({"restart_errors_s": released["errors_s"].tolist(), "restart_settled_s": released["settled_error_s"],
                  "restart_first_s": released["first_error_s"], "restart_cpu_s": released["cpu_s"]})


def ring_phase_noise(node):
    result = phasenoise.oscillator_phase_noise(np.array([1e6]), [node] * 5)
    return result.coefficient, result.corner, float(result.level_dbc[0])


def noise_sources(fit, extra, coefficient, corner):
    return noise.Sources(
        ring_coefficient=coefficient, ring_corner=corner, pump_white=extra["pump_noise"][0],
        pump_flicker=extra["pump_noise"][1], pump_window_s=fit["reset_s"], icp_a=fit["icp_a"],
        gate_white=extra["gate_noise"][0], gate_flicker=extra["gate_noise"][1], edge_slew=extra["edge_slew_v_per_s"],
        gain=equations.band_loop_gain(fit, extra["band"]), ratio=fit["ratio"], tref_s=fit["tref_s"])


def logic_bench(params_path, names):
    """Run the logic's own bench on a fitted set in its cold start, and read the named figures."""
    if not LOGIC_BENCH.is_file():
        raise RunFailed(f"{LOGIC_BENCH}: no such file, so the cold start can't run")
    # Compile into the run's own folder, so that runs at other corners share no build
    done = subprocess.run([sys.executable, str(LOGIC_BENCH), "--params", str(params_path), "--case", "cold_start",
                           "--build", str(params_path.parent / "logic")],
                          cwd=ROOT, capture_output=True, text=True)
    for line in done.stdout.splitlines():
        say(f"logic: {line}")
    found = {}
    for name in names:
        values = re.findall(rf"(?m)^{name}\s*=\s*([-+0-9.eE]+)\s*$", done.stdout)
        if not values:
            raise RunFailed(f"the logic bench printed no {name} ({done.returncode}): {done.stderr.strip()[-300:]}")
        found[name] = float(values[-1])
    if done.returncode != 0:
        say(f"the logic bench ended with {done.returncode} after printing its figures: {done.stderr.strip()[-300:]}")
    return found


def cold_start(params_path):
    """Cold start through the logic's own bench: the time to lock and the checks it missed."""
    found = logic_bench(params_path, ["cold_lock_us", "misses"])
    return found["cold_lock_us"], int(found["misses"])


def trim_search(params_path):
    """Trim code that the logic's trim search reaches in a cold start on the fitted set."""
    code = logic_bench(params_path, ["trim"])["trim"]
    if code != int(code) or not -16 <= code <= 15:
        raise RunFailed(f"the logic bench gave trim code {code}, not a code from -16 to 15")
    return int(code)


def save_fit(folder, fit, extra, notes):
    params.write(folder / "model.params", fit, notes)
    saved = {key: value for key, value in extra.items() if key != "ring_node"}
    node = extra.get("ring_node")
    if node is not None:
        saved["ring_node"] = {"isf_phase": node.isf.phase.tolist(), "isf_gamma": node.isf.gamma.tolist(), "qmax": node.qmax,
                              "bias_phase": node.bias_phase.tolist(), "white": node.white.tolist(),
                              "flicker": node.flicker.tolist()}
    (folder / "model.fit.json").write_text(json.dumps(saved, indent=1))


def load_fit(folder):
    fit = params.read(folder / "model.params")
    path = folder / "model.fit.json"
    if not path.is_file():
        raise RunFailed(f"{path}: no such file")
    extra = json.loads(path.read_text())
    if "ring_node" not in extra:
        return fit, extra
    node = extra["ring_node"]
    isf = phasenoise.isf_from_kicks(np.array(node["isf_phase"]), np.array(node["isf_gamma"]), node["qmax"], node["qmax"])
    extra["ring_node"] = phasenoise.NodeNoise(isf, node["qmax"], np.array(node["bias_phase"]), np.array(node["white"]),
                                              np.array(node["flicker"]))
    return fit, extra


def model_figures(folder, fit, extra, standby_s=STANDBY_S, relock_only=False):
    """Relock, jitter and cold start from a fitted set, printed as the bench's figures."""
    band = extra["band"]
    gain = equations.band_loop_gain(fit, band)
    droop = fit["leak_a"] * standby_s / fit["cloop_f"]

    # relock after standby, through the hold's steps and the restart from the wait at the mux
    woken = equations.relock(fit, band, standby_s)
    say(f"relock after {standby_s * 1e6:g} us: hold opening {fit['hold_open_v'] * 1e3:+.2f} mV, droop "
        f"{woken.droop_v * 1e3:.3f} mV, restart {fit['restart_v'] * 1e3:+.2f} mV, closing {fit['reconnect_v'] * 1e3:+.2f} mV, "
        f"restart's first-period error {fit['restart_error_s'] * 1e12:.1f} ps")
    say(f"  first error {woken.first_error_s * 1e12:.1f} ps, {woken.cycles} cycles")
    say(f"  errors (ps): {np.round(woken.run.errors[:16] * 1e12, 1).tolist()}")
    if np.any(woken.run.escaped):
        say("  the natural edge escaped the mux during relock")
    if relock_only:
        print(f"relock_cycles = {woken.cycles}")
        print(f"droop_mv = {droop * 1e3:.4f}")
        return

    # estimate the jitter
    coefficient, corner, level = ring_phase_noise(extra["ring_node"])
    total, by_source, offset, levels = noise.jitter(noise_sources(fit, extra, coefficient, corner))
    say(f"ring free-running {level:.1f} dBc/Hz at 1 MHz, 1/f^3 corner {corner / 1e3:.0f} kHz (estimate from the ISF and .noise)")
    say("jitter is an estimate from simulated sensitivities and device noise; the reference floor is assumed, "
        f"{noise.REFERENCE_FLOOR_DBC:.0f} dBc/Hz at 50 MHz")
    say("  by source (ps rms): " + ", ".join(f"{name} {value:.2f}" for name, value in by_source.items()))
    table = np.column_stack([offset] + [levels[name] for name in ("ring", "reference", "detector", "pump")])
    np.savetxt(folder / "phase_noise.txt", table, header="offset_hz ring reference detector pump (dBc/Hz at 600 MHz)")

    print(f"relock_cycles = {woken.cycles}")
    print(f"jitter_ps = {total:.3f}")
    print(f"loop_gain = {gain:.4f}")
    print(f"kvco_mhz_per_v = {extra['kvco_measured_hz_per_v'] / 1e6:.1f}")
    print(f"capture_early_ps = {fit['capture_early_s'] * 1e12:.1f}")
    print(f"droop_mv = {droop * 1e3:.4f}")
    print(f"reconnect_mv = {fit['reconnect_v'] * 1e3:.3f}")
    print(f"wake_drift_ps = {extra['wake_drift_s'] * 1e12:.1f}")
    print(f"wake_first_error_ps = {woken.first_error_s * 1e12:.1f}")
    print(f"restart_error_ps = {fit['restart_error_s'] * 1e12:.1f}")
    print(f"hold_open_mv = {fit['hold_open_v'] * 1e3:.3f}")
    print(f"restart_step_mv = {fit['restart_v'] * 1e3:.3f}")
    print(f"icp_ua = {fit['icp_a'] * 1e6:.2f}")
    print(f"ring_l1mhz_dbc = {level:.2f}")

    print(f"arbiter_flip_ps = {fit['arbiter_flip_s'] * 1e12:.2f}")
    print(f"trim_searched = {equations.searched_trim(fit)}")

    # run the cold start on the logic's bench
    lock_us, misses = cold_start(folder / "model.params")
    print(f"cold_lock_us = {lock_us:.3f}")
    print(f"cold_misses = {misses}")


def save_step(folder, errors, naturals, step_s, step_period, trim):
    np.savetxt(folder / "step_compare.txt", np.column_stack([np.arange(errors.size), errors, naturals]),
               header=f"period transistor_s natural_s, step {step_s:.6g} s at period {step_period}, trim {trim}")


def step_figures(folder, fit, band):
    """Compare the model with a loop run's transistor errors saved in step_compare.txt."""
    path = folder / "step_compare.txt"
    if not path.is_file():
        raise RunFailed(f"{path}: no such file")
    header = path.read_text().splitlines()[0]
    match = re.search(r"step ([-+0-9.eE]+) s at period (\d+), trim (-?\d+)", header)
    if not match:
        raise RunFailed(f"{path}: no step and trim in the header {header!r}")
    step_s, step_period, trim = float(match[1]), int(match[2]), int(match[3])
    table = np.loadtxt(path, ndmin=2)
    if table.shape[1] < 3:
        raise RunFailed(f"{path}: {table.shape[1]} columns, expected the errors and the natural intervals")
    errors = compare.checked_errors(table[:, 1], "transistor errors")
    naturals = table[:, 2]
    model_errors, model_naturals, value, on_errors, on_naturals = compare.compare_step(
        fit, band, errors, naturals, step_s, step_period, trim=trim)
    np.savetxt(path, np.column_stack([np.arange(errors.size), errors, naturals, model_errors, model_naturals]),
               header=f"period transistor_s natural_s model_s model_natural_s, step {step_s:.6g} s at period "
                      f"{step_period}, trim {trim}")
    around = slice(max(0, step_period - 3), None)
    say(f"step {step_s * 1e12:.1f} ps at period {step_period}, each sequence against its mean over the three "
        f"periods before it; the model starts in its own lock")
    say(f"transistor errors (ps):         {np.round(errors[around] * 1e12, 1).tolist()}")
    say(f"model errors (ps):              {np.round(model_errors[around] * 1e12, 1).tolist()}")
    say(f"transistor natural change (ps): {np.round((naturals[around] - naturals[around][:3].mean()) * 1e12, 1).tolist()}")
    say(f"model natural change (ps):      {np.round((model_naturals[around] - model_naturals[around][:3].mean()) * 1e12, 1).tolist()}")
    say(f"agreement: {on_errors:.1f} % on the errors, {on_naturals:.1f} % on the natural intervals")
    return value


def parse_seconds(text):
    match = re.fullmatch(r"\s*([0-9.eE+-]+)\s*(s|ms|us|ns)?\s*", text)
    if not match:
        raise argparse.ArgumentTypeError(f"not a time: {text!r}")
    return float(match[1]) * {"s": 1, "ms": 1e-3, "us": 1e-6, "ns": 1e-9, None: 1}[match[2]]


def main():
    parser = argparse.ArgumentParser(description="Thalm phase-domain model")
    parser.add_argument("mode", choices=["model", "relock", "compare"])
    parser.add_argument("--fit", help="relock, compare: run folder of a model or loop bench, holding model.params, "
                                      "model.fit.json and, for compare, step_compare.txt")
    parser.add_argument("--standby", type=parse_seconds, default=STANDBY_S, help="relock: standby time, for example 100us")
    parser.add_argument("--timestep-scale", type=float, default=1.0, help="scale every largest time step (step check)")
    arguments = parser.parse_args()
    blocks.TIMESTEP_SCALE[0] = arguments.timestep_scale
    started = time.process_time()

    if arguments.mode == "compare":
        if not arguments.fit:
            raise RunFailed("compare needs --fit FOLDER from a loop run")
        folder = pathlib.Path(arguments.fit)
        fit, extra = load_fit(folder)
        print(f"step_error_pct = {step_figures(folder, fit, extra['band']):.2f}")
        return

    if arguments.mode == "relock":
        if not arguments.fit:
            raise RunFailed("relock needs --fit FOLDER from a model run")
        folder = pathlib.Path(arguments.fit)
        fit, extra = load_fit(folder)
        if "restart_first_s" not in extra:
            raise RunFailed(f"{folder} holds a fit without the restart's runs, as a loop run leaves; give a model run's folder")
        say(f"wake after {arguments.standby * 1e6:g} us of standby on the fit in {folder}")
        model_figures(folder, fit, extra, arguments.standby, relock_only=True)
        return

    setup = Setup.from_signoff()
    say(f"corner {setup.corner}, {setup.vdd} V, {setup.temp} C, in {setup.workdir}")
    if arguments.timestep_scale != 1.0:
        say(f"largest time steps scaled by {arguments.timestep_scale}")
    fit, extra, notes = characterise(setup)
    save_fit(setup.workdir, fit, extra, notes)
    say(f"fitted parameters in {setup.workdir / 'model.params'}; G {equations.band_loop_gain(fit, extra['band']):.3f}")
    characterised = setup.cpu_seconds
    model_figures(setup.workdir, fit, extra)
    print(f"characterise_cpu_s = {characterised:.1f}")
    print(f"bench_cpu_s = {setup.cpu_seconds + time.process_time() - started:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (RunFailed, MeasurementError, compare.CompareError, params.ParamsError) as error:
        print(f"model: error: {error}", file=sys.stderr)
        sys.exit(1)
