#!/usr/bin/env python3
"""Thalm wake from standby on transistors"""

import argparse
import pathlib
import sys
import time
from types import SimpleNamespace

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

sys.path.insert(0, str(ROOT / "bench"))

import loop  # noqa: E402
from measure import edges, wake  # noqa: E402
from model import equations, params  # noqa: E402
from model import run as model_run  # noqa: E402
from model.spice import CORNERS, RunFailed, plate_conditions, wrdata_control  # noqa: E402

PERIOD = loop.REFERENCE_PERIOD
RATIO = loop.RATIO
LOCK_LIMIT = 50e-12

# The logic's waits for the bias, the preset string and the settling are cut to two periods.
# The run starts with the bias on, the preset held off and vctrl at the lock point, so none of
# them has anything to wait for.
LOGIC_CYCLES = {"BIAS_CYCLES": 2, "PRESET_CYCLES": 2, "SETTLE_CYCLES": 2}

LEAD_PERIODS = 6
# Half a microsecond of standby costs about as much as 25 running periods. Over a longer one the
# droop grows, which the model takes from the run's own, and the off band plates leak toward
# ground, which this run does not show; 100 us is left to the model.
STANDBY_S = 0.5e-6
AFTER_PERIODS = 16
PULSE_PERIODS = 2
LOGIC_HANDOVER_DELAY = 5e-9

VECTORS = ["v(xdut.refg)", "v(xdut.fbg)", "v(xdut.up)", "v(xdut.dn)", "v(vctrl)", "v(xdut.clk)", "v(pump_en)",
           "v(hold_n)", "v(rst_n)", "v(ring_en)", "v(cmp_en)", "v(locked)"]
LOGIC_ALONE = ["v(bias_en_reg)", "v(cmp_en_reg)", "v(hold_n_reg)"]


def say(text):
    print(f"wake: {text}", flush=True)


# Logic

def compile_logic(workdir):
    sources = loop.logic_sources(ROOT)
    if not sources:
        raise RunFailed("no logic under rtl/ and tb/cosim/")
    return loop.compile_logic(workdir, sources, LOGIC_CYCLES, "wake")


def logic_lines(vvp, band, code, trim, plusargs, inputs=None, handover=None):
    """The loop bench's logic lines with the top's preset_en tied low, so vctrl stays at the lock
    point through the cold start's calibration states."""
    return loop.logic_lines(vvp, band, code, inputs, trim, handover, plusargs, preset_off=True)


def logic_alone(setup, vvp, band, code, trim, plusargs, stop, name):
    """Edges of bias_en, cmp_en and hold_n from the logic alone, with every analog input low."""
    timeline = SimpleNamespace(first_fall=0.5 * PERIOD)
    sources = {"ref_in": "ref_in", "por_n": "por_n", "div3": "low", "early": "low", "in_window": "low", "ref_lost": "low"}
    body = "\n".join([
        "vsup vdd 0 {vdd}",
        "vlow low 0 0",
        loop.reference_source(timeline),
        *logic_lines(vvp, band, code, trim, plusargs, sources),
        f".tran 1n {stop:.4e}",
        *wrdata_control(f"{name}.txt", " ".join(LOGIC_ALONE)),
    ])
    setup.run(setup.deck(name, "* Thalm logic sequence alone", body, top=False))
    time_axis, table = edges.read_wrdata(setup.workdir / f"{name}.txt", singlescale=True)
    half = setup.vdd / 2
    found = {}
    for index, vector in enumerate(["bias_en", "cmp_en", "hold_n"]):
        found[vector + "_rise"] = edges.crossings(time_axis, table[:, index], half, "rising")
        found[vector + "_fall"] = edges.crossings(time_axis, table[:, index], half, "falling")
    return found


def run_entry(setup, vvp, band, code, trim):
    """When the logic's cold start enters RUN, and when it drives bias_en itself.

    With sleep set from the start the logic leaves RUN on its first cycle there, so cmp_en
    falls one period after RUN begins.
    """
    found = logic_alone(setup, vvp, band, code, trim, ["+sleep_at_ns=1"], 2e-6, "logic_run_entry")
    if found["cmp_en_fall"].size == 0 or found["bias_en_rise"].size == 0:
        raise RunFailed("the logic alone did not reach RUN within 2 us")
    entry = float(found["cmp_en_fall"][0]) - PERIOD
    bias = float(found["bias_en_rise"][0])
    say(f"logic alone: bias_en at {bias * 1e9:.1f} ns, RUN at {entry * 1e9:.1f} ns")
    return entry, bias


# Transistor run

def wake_deck(setup, vvp, band, code, trim, plusargs, start_volts, handover, stop, time_step, name="wake"):
    body = [
        "vsup vdd 0 {vdd}",
        loop.reference_source(SimpleNamespace(first_fall=0.5 * PERIOD)),
        *logic_lines(vvp, band, code, trim, plusargs, handover=handover),
        *loop.top_lines(),
        f".ic v(vctrl)={start_volts:.5f}",
        plate_conditions("xdut.xring", "xdut.xrefbuf"),
        f".save {' '.join(VECTORS)}",
        f".tran {time_step:.3e} {stop:.6e} 0 {time_step * loop.MAX_STEP_RATIO:.3e}",
        *wrdata_control(f"{name}.txt", " ".join(VECTORS)),
    ]
    return setup.deck(name, "* Thalm wake from standby, every block on transistors", "\n".join(body))


def first_after(times, after, what):
    later = times[times > after]
    if later.size == 0:
        raise edges.MeasurementError(f"no {what} after {after * 1e9:.1f} ns")
    return float(later[0])


def analyse(path, vdd):
    """Standby and wake times, vctrl moves, pump pulses and errors of a wake run.

    The opening step runs from just before the hold switch opens to 2 ns into STANDBY, and the
    droop over STANDBY to ring_en's rise at the wake. The wake kick follows it to just before the
    hold switch closes, and the reconnection step runs from there to 5 ns after, ahead of the
    first compared pair.
    """
    time_axis, table = edges.read_wrdata(path, singlescale=True)
    if table.shape[1] != len(VECTORS):
        raise edges.MeasurementError(f"{path}: {table.shape[1]} vectors, expected {len(VECTORS)}")
    refg, fbg, up, down, vctrl, clk, pump_en, hold_n, rst_n, ring_en, _, locked = table.T
    half = vdd / 2

    def edge(signal, kind):
        return edges.crossings(time_axis, signal, half, kind)

    def volts(at):
        return float(np.interp(at, time_axis, vctrl))

    # loop opened, ring stopped and restarted, loop closed again
    opened = first_after(edge(hold_n, "falling"), 0.0, "hold_n fall as the loop opens")
    stopped = first_after(edge(ring_en, "falling"), opened, "ring_en fall into standby")
    restarted = first_after(edge(ring_en, "rising"), stopped, "ring_en rise at the wake")
    released = first_after(edge(rst_n, "rising"), restarted, "divider release at the wake")
    pumped = first_after(edge(pump_en, "rising"), restarted, "pump_en rise at the wake")
    closed = first_after(edge(hold_n, "rising"), pumped, "hold_n rise at the wake")
    first_close = first_after(edge(hold_n, "rising"), 0.0, "hold_n rise of the cold start")

    # vctrl moves, a fall positive for the droop as in the model
    opening = volts(stopped + 2e-9) - volts(opened - 0.2e-9)
    droop = volts(stopped + 2e-9) - volts(restarted)
    kick = volts(closed - 0.2e-9) - volts(restarted)
    reconnect = volts(closed + 5e-9) - volts(closed - 0.2e-9)

    # errors before the sleep and after the wake
    reference, feedback = edge(refg, "rising"), edge(fbg, "rising")
    _, before = edges.phase_errors(reference, feedback, first_close, opened)
    pairs, after = edges.phase_errors(reference, feedback, closed, time_axis[-1] - 1e-9)
    counts = loop.cycle_counts(pairs, edge(clk, "falling"))

    # pump pulses from the pump's enable through the first compared periods
    window = (pumped, closed + PULSE_PERIODS * PERIOD)
    pulse, pulse_net = wake.longest_pulse(time_axis, {"up": up, "dn": down}, half, *window)
    whole, _ = wake.longest_pulse(time_axis, {"up": up, "dn": down}, half, pumped, time_axis[-1])
    return {
        "opened_s": opened, "released_s": released, "closed_s": closed, "standby_s": restarted - stopped,
        "opening_v": opening, "droop_v": droop, "kick_v": kick, "reconnect_v": reconnect, "vctrl_sleep_v": volts(opened),
        "vctrl_end_v": float(vctrl[-1]), "before_errors_s": before, "errors_s": after, "counts": counts,
        "pulse_s": pulse, "pulse_net": pulse_net, "pulse_whole_s": whole, "locked": bool(locked[-1] > half),
    }


def model_relock(fit, band, trim, standby_s, droop_v):
    """The model's relock for the run's own standby and droop, through the fit's hold steps and restart."""
    fitted = dict(fit)
    fitted["leak_a"] = droop_v * fit["cloop_f"] / standby_s
    return equations.relock(fitted, band, standby_s, trim=trim)


# Fit

def corner_fit(setup, folder):
    """The model's fit at the corner: a model run's folder, or the loop bench's own fit without noise runs.

    {corner} in folder stands for the run's corner.
    """
    if folder:
        folder = folder.replace("{corner}", setup.corner)
        fit, extra = model_run.load_fit(ROOT / folder)
        notes = [f"read from {folder}"]
        say(f"fit read from {folder}")
        params.write(setup.workdir / "model.params", fit, notes)
    else:
        fit, extra, notes = model_run.characterise(setup, noise=False, restart="full")
        model_run.save_fit(setup.workdir, fit, extra, notes)
    return fit, extra


def common_arguments(parser, workdir):
    """The options that the wake and recovery benches share."""
    parser.add_argument("--corner", default=None, choices=sorted(CORNERS), help="run outside signoff at this corner")
    parser.add_argument("--workdir", default=workdir, help="outside signoff: run folder, the corner below it")
    parser.add_argument("--fit", default=None,
                        help="a model run's folder (model.params, model.fit.json) in place of the fit, {corner} replaced")
    parser.add_argument("--measure", default=None,
                        help="measure the waveforms of an earlier run with the same options, without simulating")
    parser.add_argument("--time-step", type=float, default=loop.TIME_STEP, help="transient step in seconds")


def corner_start(arguments, trim=None):
    """The run's Setup, the fit at the corner, and the logic's band, trim, preset code and vctrl.

    The trim is the logic's search on the fit unless one is given; vctrl starts on the model's
    lock point for that band and trim.
    """
    if arguments.corner is None:
        setup = loop.Setup.from_signoff()
    else:
        setup = loop.Setup.development(ROOT / arguments.workdir / arguments.corner, arguments.corner)
    say(f"corner {setup.corner}, {setup.vdd} V, {setup.temp} C, in {setup.workdir}")
    fit, extra = corner_fit(setup, arguments.fit)
    band = int(extra["band"])
    trim = model_run.trim_search(setup.workdir / "model.params") if trim is None else trim
    lock_volts = float(equations.lock_point(fit, band, trim))
    handed = {"v600_v": extra["v600_v"], "kvco_hz_per_v": extra["kvco_measured_hz_per_v"]}
    code, tap = loop.preset_code(handed, setup.vdd, 0.0)
    say(f"band {band}, trim {trim:+d}, code {code} ({tap:.4f} V), lock point {lock_volts:.5f} V, "
        f"v600 {extra['v600_v']:.5f} V")
    return SimpleNamespace(setup=setup, fit=fit, extra=extra, band=band, trim=trim, lock_volts=lock_volts, code=code,
                           handed=handed)


def main():
    parser = argparse.ArgumentParser(description="Thalm wake from standby on transistors")
    common_arguments(parser, "build/wake_dev")
    parser.add_argument("--standby", type=model_run.parse_seconds, default=STANDBY_S, help="standby time, for example 3us")
    parser.add_argument("--lead", type=int, default=LEAD_PERIODS, help="periods in RUN before the sleep write")
    parser.add_argument("--after", type=int, default=AFTER_PERIODS, help="compared periods after the wake")
    arguments = parser.parse_args()
    started, cpu_started = time.time(), loop.children_cpu() + time.process_time()

    # fit, trim and lock point
    start = corner_start(arguments)
    setup, fit, band, trim, code, lock_volts = start.setup, start.fit, start.band, start.trim, start.code, start.lock_volts
    say(f"fit and trim search {loop.children_cpu() + time.process_time() - cpu_started:.0f} s of CPU")

    # logic and its timing alone
    vvp = compile_logic(setup.workdir)
    entry, bias = run_entry(setup, vvp, band, code, trim)
    sleep_at = entry + arguments.lead * PERIOD
    wake_at = sleep_at + arguments.standby
    plusargs = [f"+sleep_at_ns={sleep_at * 1e9:.0f}", f"+wake_at_ns={wake_at * 1e9:.0f}"]
    found = logic_alone(setup, vvp, band, code, trim, plusargs, wake_at + 20 * PERIOD, "logic_wake")
    closes = found["hold_n_rise"][found["hold_n_rise"] > wake_at]
    if closes.size == 0:
        raise RunFailed("the logic alone did not close the loop after the wake")
    stop = float(closes[0]) + (arguments.after + 0.5) * PERIOD
    say(f"sleep written after {sleep_at * 1e9:.0f} ns, wake after {wake_at * 1e9:.0f} ns, loop closes at "
        f"{closes[0] * 1e9:.1f} ns, run to {stop * 1e9:.1f} ns")

    # transistor run, or the waveforms of one already made
    if arguments.measure:
        say(f"measuring {arguments.measure} in place of a transistor run")
        result, run_cpu = analyse(ROOT / arguments.measure, setup.vdd), 0.0
    else:
        deck = wake_deck(setup, vvp, band, code, trim, plusargs, lock_volts, bias + LOGIC_HANDOVER_DELAY, stop,
                         arguments.time_step)
        _, wall = setup.run(deck)
        run_cpu = setup.last_cpu_s
        say(f"transistor run took {wall:.0f} s, {run_cpu:.0f} s of CPU")
        result = analyse(setup.workdir / "wake.txt", setup.vdd)

    report(result, fit, band, trim, lock_volts)
    print(f"run_cpu_s = {run_cpu:.0f}")
    print(f"bench_cpu_s = {loop.children_cpu() + time.process_time() - cpu_started:.0f}")
    print(f"bench_wall_s = {time.time() - started:.0f}", flush=True)


def report(result, fit, band, trim, lock_volts):
    errors = result["errors_s"]
    cycles = wake.relock_cycles(errors, LOCK_LIMIT)
    held = cycles is not None
    if not held:
        cycles = errors.size
    relock = model_relock(fit, band, trim, result["standby_s"], result["droop_v"])
    say(f"errors before the sleep (ps): {np.round(result['before_errors_s'] * 1e12, 1).tolist()}")
    say(f"vctrl {result['vctrl_sleep_v']:.5f} V at the sleep, {result['vctrl_end_v']:.5f} V at the end; opening {result['opening_v'] * 1e3:+.3f} mV, over standby "
        f"{-result['droop_v'] * 1e3:+.3f} mV, ring restart to the close {result['kick_v'] * 1e3:+.3f} mV, "
        f"close {result['reconnect_v'] * 1e3:+.3f} mV (model {fit['reconnect_v'] * 1e3:+.3f} mV)")
    say(f"errors after the wake (ps): {np.round(errors * 1e12, 1).tolist()}")
    say(f"ring cycles per period after the wake: {result['counts'].tolist()}")
    say(f"longest pump pulse from pump_en to {PULSE_PERIODS} periods after the close: "
        f"{result['pulse_s'] * 1e9:.3f} ns on {result['pulse_net'] or 'neither net'}; "
        f"{result['pulse_whole_s'] * 1e9:.3f} ns to the end of the run")
    say(f"model: first error {relock.first_error_s * 1e12:.1f} ps with the restart's {fit['restart_error_s'] * 1e12:.1f} ps "
        f"and the hold's steps {fit['hold_open_v'] * 1e3:+.2f}, {fit['restart_v'] * 1e3:+.2f} and "
        f"{fit['reconnect_v'] * 1e3:+.2f} mV, errors (ps) {np.round(relock.run.errors[:12] * 1e12, 1).tolist()}")
    figures = [
        ("wake_pulse_ns", f"{result['pulse_s'] * 1e9:.3f}"),
        ("relock_cycles", cycles),
        ("relock_held", int(held)),
        ("droop_mv", f"{result['droop_v'] * 1e3:.3f}"),
        ("locked", int(result["locked"])),
        ("model_relock_cycles", relock.cycles),
        ("standby_us", f"{result['standby_s'] * 1e6:.3f}"),
        ("opening_mv", f"{result['opening_v'] * 1e3:.3f}"),
        ("wake_kick_mv", f"{result['kick_v'] * 1e3:.3f}"),
        ("reconnect_mv", f"{result['reconnect_v'] * 1e3:.3f}"),
        ("first_error_ps", f"{errors[0] * 1e12:.1f}"),
        ("model_first_error_ps", f"{relock.first_error_s * 1e12:.1f}"),
        ("first_error_gap_ps", f"{abs(relock.first_error_s - errors[0]) * 1e12:.1f}"),
        ("sleep_error_ps", f"{np.max(np.abs(result['before_errors_s'][-4:])) * 1e12:.1f}"),
        ("count_ok", int(np.all(result["counts"] == RATIO))),
        ("band", band),
        ("trim", trim),
        ("start_vctrl_v", f"{lock_volts:.5f}"),
    ]
    for name, value in figures:
        print(f"{name} = {value}", flush=True)


if __name__ == "__main__":
    try:
        main()
    except (RunFailed, edges.MeasurementError, params.ParamsError) as error:
        print(f"wake: error: {error}", file=sys.stderr)
        sys.exit(1)
