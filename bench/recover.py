#!/usr/bin/env python3
"""Thalm recoveries on transistors"""

import argparse
import math
import pathlib
import sys
import time

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

sys.path.insert(0, str(ROOT / "bench"))

import loop  # noqa: E402
import wake  # noqa: E402
from measure import edges, recover  # noqa: E402
from measure.wake import longest_pulse, relock_cycles  # noqa: E402
from model import params  # noqa: E402
from model import run as model_run  # noqa: E402
from model.spice import RunFailed, plate_conditions, wrdata_control  # noqa: E402

PERIOD = loop.REFERENCE_PERIOD
RATIO = loop.RATIO
FIRST_FALL = 0.5 * PERIOD
LOCK_LIMIT = 50e-12
WINDOW = 100e-12
PULSE_PERIODS = 2
DIVIDE = 3

# Reference stop
STOP_S = 2e-6
LEAD_PERIODS = 3
AFTER_PERIODS = 10
# The missed-reference latch fires at the bound of the first missed pair's DN pulse
LOST_AFTER = PERIOD + 1e-9
# Free-running count starts a period after ref_lost, once the ring's bias has followed vctrl
FREE_SETTLE = PERIOD

# Loss of lock
STEP_S = 400e-12
STEPS = 2
MARGIN_PERIODS = 3
FOLLOW_PERIODS = 20

# The logic's outputs are read this long after each rising edge of ref_in, in its high half
SAMPLE_DELAY = 5e-9

VECTORS = ["v(xdut.refg)", "v(xdut.fbg)", "v(xdut.up)", "v(xdut.dn)", "v(vctrl)", "v(xdut.clk)", "v(clk600)",
           "v(clk200)", "v(ref_in)", "v(xdut.ref)", "v(ref_lost)", "v(in_window)", "v(bias_en)", "v(ring_en)",
           "v(inj_en)", "v(rst_n)", "v(cmp_en)", "v(pump_en)", "v(hold_n)", "v(preset_en_reg)", "v(locked)"]
LOGIC_VECTORS = [f"v({name}_reg)" for name in recover.CONTROLS] + ["v(locked)"]

EXPECTED_PATHS = {
    "refstop": ["run", "lost", "bias", "park", "release", "run"],
    "lockloss": ["run", "release", "disable", "park", "release", "run"],
}


def say(text):
    print(f"recover: {text}", flush=True)


# Reference

def reference_source(gap=None, steps=()):
    """ref_in as the loop bench makes it, stopped low over gap (start, stop), and moved late by
    each (edge, delay) of steps from that falling edge on.

    The gap must open and close where ref_in is low, so that the stop cuts no edge. Each step is
    made a quarter period ahead of its edge, where ref_in is flat.
    """
    sharpness = 0.8 / (2 * math.pi / PERIOD * loop.EDGE / 2)
    delay = " + ".join(f"{size:.4e} * 0.5 * (1 + tanh((time - {edge - PERIOD / 4:.6e}) / {PERIOD / 40:.4e}))"
                       for edge, size in steps) or "0"
    wave = (f"0.5 * (1 - tanh({sharpness:.1f} * sin(2 * pi * (time - {FIRST_FALL:.6e} - ({delay})) / "
            f"{PERIOD:.4e})))")
    if gap is not None:
        width = loop.EDGE / 3
        wave += (f" * (1 - 0.5 * (tanh((time - {gap[0]:.6e}) / {width:.3e})"
                 f" - tanh((time - {gap[1]:.6e}) / {width:.3e})))")
    return f"bref ref_src 0 v = {{vdd}} * {wave}\nrref ref_src ref_in 100"


def falling_edge_after(at):
    """First falling edge of the unmoved ref_in at or after at."""
    return FIRST_FALL + PERIOD * math.ceil((at - FIRST_FALL) / PERIOD)


# Logic alone

def logic_alone(setup, vvp, band, code, trim, reference, stand_ins, inputs, stop, name):
    """The logic's outputs over a run without transistors, its analog inputs from stand_ins."""
    sources = {"ref_in": "ref_in", "por_n": "por_n", "div3": "low", "early": "low", "in_window": "low",
               "ref_lost": "low", **inputs}
    body = "\n".join([
        "vsup vdd 0 {vdd}",
        "vlow low 0 0",
        reference,
        *stand_ins,
        *wake.logic_lines(vvp, band, code, trim, [], sources),
        f".tran 1n {stop:.4e}",
        *wrdata_control(f"{name}.txt", " ".join(LOGIC_VECTORS)),
    ])
    setup.run(setup.deck(name, "* Thalm logic alone", body, top=False))
    time_axis, table = edges.read_wrdata(setup.workdir / f"{name}.txt", singlescale=True)
    if table.shape[1] != len(LOGIC_VECTORS):
        raise edges.MeasurementError(f"{name}.txt: {table.shape[1]} vectors, expected {len(LOGIC_VECTORS)}")
    return time_axis, dict(zip([*recover.CONTROLS, "locked"], table.T))


def rises_after(time_axis, signal, vdd, after):
    found = edges.crossings(time_axis, signal, vdd / 2, "rising")
    return found[found > after]


def refstop_timeline(setup, vvp, band, code, trim, entry, lead, stop_s, after):
    """The stop in ref_in's low half lead periods into RUN, and the run's end after the close.

    The logic alone sees ref_lost from a stand-in that rises as the latch would and, once the
    reference is back, holds until rst_n falls in STANDBY, since the latch clears only then.
    """
    periods = max(1, round(stop_s / PERIOD))
    last = falling_edge_after(entry + lead * PERIOD)
    gap = (last + PERIOD / 4, last + PERIOD / 4 + periods * PERIOD)
    back = last + (periods + 0.5) * PERIOD
    half = setup.vdd / 2
    stand_in = (f"blost lost_src 0 v = {setup.vdd} * (u(time - {last + LOST_AFTER:.6e}) * u({back:.6e} - time)"
                f" + u(time - {back:.6e}) * u(v(rst_n_reg) - {half}) * u({half} - v(inj_en_reg)))")
    time_axis, outputs = logic_alone(setup, vvp, band, code, trim, reference_source(gap), [stand_in],
                                     {"ref_lost": "lost_src"}, back + 40 * PERIOD, "logic_refstop")
    closes = rises_after(time_axis, outputs["hold_n"], setup.vdd, back)
    if closes.size == 0:
        raise RunFailed("the logic alone did not close the loop after the reference returned")
    stop = float(closes[0]) + (after + 0.5) * PERIOD
    say(f"last reference edge at {last * 1e9:.1f} ns, ref_in low for {periods} periods, back at {back * 1e9:.1f} ns, "
        f"loop closes at {closes[0] * 1e9:.1f} ns, run to {stop * 1e9:.1f} ns")
    return {"last": last, "gap": gap, "back": back, "stop": stop, "reference": reference_source(gap)}


def lockloss_timeline(setup, vvp, band, code, trim, margin, step, steps, follow):
    """Phase steps on successive edges, margin periods after the logic alone reports lock.

    The logic alone sees the lock window from its first comparison, so it gives the earliest
    time at which locked can rise.
    """
    time_axis, outputs = logic_alone(setup, vvp, band, code, trim, reference_source(), [], {"in_window": "vdd"},
                                     2e-6, "logic_lock")
    locks = rises_after(time_axis, outputs["locked"], setup.vdd, 0.0)
    if locks.size == 0:
        raise RunFailed("the logic alone did not assert locked within 2 us")
    moved = falling_edge_after(float(locks[0]) + margin * PERIOD)
    moves = [(moved + index * PERIOD, step) for index in range(steps)]
    stop = moved + follow * PERIOD
    say(f"logic alone locked at {locks[0] * 1e9:.1f} ns; {steps} steps of {step * 1e12:.0f} ps from the edge at "
        f"{moved * 1e9:.1f} ns, run to {stop * 1e9:.1f} ns")
    return {"moved": moved, "stop": stop, "reference": reference_source(steps=moves), "delay": step * steps}


# Transistor run

def recovery_deck(setup, vvp, band, code, trim, reference, start_volts, handover, stop, time_step, name):
    body = [
        "vsup vdd 0 {vdd}",
        reference,
        *wake.logic_lines(vvp, band, code, trim, [], handover=handover),
        *loop.top_lines(),
        f".ic v(vctrl)={start_volts:.5f}",
        plate_conditions("xdut.xring", "xdut.xrefbuf"),
        f".save {' '.join(VECTORS)}",
        f".tran {time_step:.3e} {stop:.6e} 0 {time_step * loop.MAX_STEP_RATIO:.3e}",
        *wrdata_control(f"{name}.txt", " ".join(VECTORS)),
    ]
    return setup.deck(name, f"* Thalm recovery ({name}), every block on transistors", "\n".join(body))


def read_run(path):
    time_axis, table = edges.read_wrdata(path, singlescale=True)
    if table.shape[1] != len(VECTORS):
        raise edges.MeasurementError(f"{path}: {table.shape[1]} vectors, expected {len(VECTORS)}")
    names = [vector[2:-1].removeprefix("xdut.").removesuffix("_reg") for vector in VECTORS]
    return time_axis, dict(zip(names, table.T))


class Run:
    """Edges and levels of one transistor run."""

    def __init__(self, path, vdd):
        self.time, self.wave = read_run(path)
        self.half = vdd / 2

    def edges(self, name, kind):
        return edges.crossings(self.time, self.wave[name], self.half, kind)

    def at(self, name, when):
        return float(np.interp(when, self.time, self.wave[name]))

    def high(self, name, when):
        return self.at(name, when) > self.half

    def states(self, start):
        """Labels of the logic's outputs from start to the end, one a reference period."""
        samples = np.arange(PERIOD, self.time[-1] - SAMPLE_DELAY, PERIOD) + SAMPLE_DELAY
        samples = samples[samples >= start]
        labels = recover.control_states(self.time, self.wave, self.half, samples)
        return recover.path(labels)

    def errors(self, start, stop):
        """Compared pairs and errors between start and stop."""
        return edges.phase_errors(self.edges("refg", "rising"), self.edges("fbg", "rising"), start, stop)

    def relock(self, close):
        """Errors, ring counts and relock count after a close, counted as the wake bench counts them."""
        pairs, errors = self.errors(close, self.time[-1] - 1e-9)
        counts = loop.cycle_counts(pairs, self.edges("clk", "falling"))
        cycles = relock_cycles(errors, LOCK_LIMIT)
        return {"errors_s": errors, "counts": counts, "relock_cycles": errors.size if cycles is None else cycles,
                "relock_held": cycles is not None}

    def pulse(self, start, stop):
        return longest_pulse(self.time, {"up": self.wave["up"], "dn": self.wave["dn"]}, self.half, start, stop)


def analyse_refstop(path, vdd, timeline, handed):
    run = Run(path, vdd)
    first = wake.first_after
    gap_start, gap_stop = timeline["gap"]

    # the last edge at the detector, the return at the logic, the flag's rise and fall
    references = run.edges("ref", "rising")
    ahead = references[references < gap_start]
    if ahead.size == 0:
        raise edges.MeasurementError("no reference edge ahead of the stop")
    last = float(ahead[-1])
    back = first(run.edges("ref_in", "rising"), gap_stop, "ref_in edge after the stop")
    lost = first(run.edges("ref_lost", "rising"), last, "ref_lost rise after the last reference edge")
    if lost > back:
        raise edges.MeasurementError(f"ref_lost rose at {lost * 1e9:.1f} ns, after the reference returned")
    first_close = first(run.edges("hold_n", "rising"), 0.0, "hold_n rise of the cold start")
    close = first(run.edges("hold_n", "rising"), back, "hold_n rise after the return")
    falls = run.edges("ref_lost", "falling")
    falls = falls[falls > back]
    cleared = float(falls[0]) if falls.size else math.inf
    rises_later = run.edges("ref_lost", "rising")
    cleared_ok = cleared < close and not np.any(rises_later > cleared)

    # vctrl from just ahead of the last pair to the return
    origin = run.at("vctrl", last - PERIOD / 4)
    drift, drift_at = recover.largest_move(run.time, run.wave["vctrl"], last, back, origin)
    held = run.at("vctrl", back) - origin
    restart = run.at("vctrl", close + 5e-9) - run.at("vctrl", back)

    # both outputs over the stop against the held vctrl's free-running frequency
    start = lost + FREE_SETTLE
    grid = np.linspace(start, back, 2001)
    held_volts = float(np.mean(np.interp(grid, run.time, run.wave["vctrl"])))
    free_hz = loop.ring_hz(handed, held_volts)
    fast = recover.clock_run(run.time, run.wave["clk600"], run.half, start, back)
    slow = recover.clock_run(run.time, run.wave["clk200"], run.half, start, back)
    expected = (back - start) * free_hz

    # the whole stop, where the ring can wait at the mux on the stuck reference before injection goes off
    stall = [recover.clock_run(run.time, run.wave[name], run.half, last, back)[2] for name in ("clk600", "clk200")]
    naturals = run.edges("fbg", "rising")
    naturals = int(np.sum((naturals > last + 1e-9) & (naturals < lost)))
    clocking = fast[0] > 0 and slow[0] > 0 and fast[2] < 2 / free_hz and slow[2] < 2 * DIVIDE / free_hz

    # errors before the stop, path of the logic and relock after the close
    _, before = run.errors(first_close, last + 1e-9)
    after = run.relock(close)
    pumped = first(run.edges("pump_en", "rising"), back, "pump_en rise at the restart")
    pulse, pulse_net = run.pulse(pumped, close + PULSE_PERIODS * PERIOD)
    confirms = run.edges("locked", "rising")
    confirms = confirms[confirms > close]
    return {
        "last_s": last, "back_s": back, "lost_s": lost, "close_s": close, "cleared_s": cleared,
        "lost_delay_s": lost - last, "lost_cleared": cleared_ok, "drift_v": drift, "drift_at_s": drift_at,
        "held_v": held, "restart_v": restart, "origin_v": origin, "held_volts": held_volts, "free_hz": free_hz,
        "clk600": fast, "clk200": slow, "expected_cycles": expected, "clocking": clocking, "stall_s": stall,
        "naturals": naturals,
        "free_window_s": back - start, "before_errors_s": before, "path": run.states(last - PERIOD),
        "pulse_s": pulse, "pulse_net": pulse_net, "confirmed_s": float(confirms[0]) if confirms.size else math.inf,
        "locked": run.high("locked", run.time[-1]), **after,
    }


def analyse_lockloss(path, vdd, timeline):
    run = Run(path, vdd)
    first = wake.first_after
    ahead = timeline["moved"] - PERIOD / 4
    first_close = first(run.edges("hold_n", "rising"), 0.0, "hold_n rise of the cold start")
    result = {"locked_before": run.high("locked", ahead), "origin_v": run.at("vctrl", ahead),
              "latch": bool(np.max(run.wave["ref_lost"][run.time > first_close]) > run.half),
              "path": run.states(ahead - PERIOD), "locked": run.high("locked", run.time[-1])}

    # errors from the cold start's close to the opening, or to the end where lock holds
    falls = run.edges("locked", "falling")
    falls = falls[falls > ahead]
    opens = run.edges("hold_n", "falling")
    opens = opens[opens > ahead]
    opened = float(opens[0]) if opens.size else run.time[-1] - 1e-9
    pairs, errors = run.errors(first_close, opened)
    disturbed = errors[pairs > ahead]
    if disturbed.size == 0:
        raise edges.MeasurementError("no compared pair after the first moved edge")
    outside, outside_first = recover.longest_outside(disturbed, WINDOW)
    result.update(before_errors_s=errors[pairs <= ahead], disturbed_errors_s=disturbed, outside=outside,
                  outside_first=outside_first, lost=falls.size > 0)
    if not falls.size:
        result["drift_v"], _ = recover.largest_move(run.time, run.wave["vctrl"], ahead, run.time[-1], result["origin_v"])
        result["pulse_s"], result["pulse_net"] = run.pulse(ahead, run.time[-1])
        return result

    # loss, opening and the restart's close
    lost = float(falls[0])
    close = first(run.edges("hold_n", "rising"), opened, "hold_n rise at the restart")
    drift, _ = recover.largest_move(run.time, run.wave["vctrl"], ahead, opened, result["origin_v"])
    pulse, pulse_net = run.pulse(ahead, opened)
    confirms = run.edges("locked", "rising")
    confirms = confirms[confirms > close]
    result.update(
        lost_s=lost, lost_after_s=lost - timeline["moved"], lost_pairs=int(np.sum((pairs > ahead) & (pairs < lost))),
        opened_s=opened, close_s=close, drift_v=drift, opened_v=run.at("vctrl", opened) - result["origin_v"],
        reconnect_v=run.at("vctrl", close + 5e-9) - run.at("vctrl", close - 0.2e-9), pulse_s=pulse,
        pulse_net=pulse_net, confirmed_s=float(confirms[0]) if confirms.size else math.inf, **run.relock(close))
    return result


# Reports

def path_text(steps):
    return ", ".join(f"{label} x{count}" for label, count in steps)


def path_matches(steps, case):
    return [label for label, _ in steps] == EXPECTED_PATHS[case]


def timing_figures(result):
    """Times that exist only when their event came: the flag's clear and the wake's confirmation."""
    figures = [("wake_confirmed", int(math.isfinite(result["confirmed_s"])))]
    if math.isfinite(result["confirmed_s"]):
        figures.append(("confirm_after_close_ns", f"{(result['confirmed_s'] - result['close_s']) * 1e9:.1f}"))
    if math.isfinite(result.get("cleared_s", math.nan)):
        figures.append(("cleared_after_return_ns", f"{(result['cleared_s'] - result['back_s']) * 1e9:.1f}"))
    return figures


def report_refstop(result):
    fast, slow = result["clk600"], result["clk200"]
    say(f"errors before the stop (ps): {np.round(result['before_errors_s'][-6:] * 1e12, 1).tolist()}")
    say(f"ref_lost {result['lost_delay_s'] * 1e9:.2f} ns after the last reference edge, cleared "
        f"{(result['cleared_s'] - result['back_s']) * 1e9:.1f} ns after the return (inf: never), loop closed "
        f"{(result['close_s'] - result['back_s']) * 1e9:.1f} ns after it")
    say(f"vctrl {result['origin_v']:.5f} V ahead of the last pair, largest move {result['drift_v'] * 1e3:+.3f} mV "
        f"at {(result['drift_at_s'] - result['last_s']) * 1e9:.1f} ns after the last edge, {result['held_v'] * 1e3:+.3f} mV "
        f"at the return, {result['restart_v'] * 1e3:+.3f} mV more by 5 ns after the close")
    say(f"over {result['free_window_s'] * 1e6:.3f} us of the stop: clk600 {fast[0]} cycles against "
        f"{result['expected_cycles']:.1f} at {result['free_hz'] / 1e6:.2f} MHz for {result['held_volts']:.5f} V, longest "
        f"wait {fast[2] * 1e9:.3f} ns; clk200 {slow[0]} cycles, longest wait {slow[2] * 1e9:.3f} ns")
    say(f"from the last reference edge to the return: longest wait of clk600 {result['stall_s'][0] * 1e9:.3f} ns, "
        f"of clk200 {result['stall_s'][1] * 1e9:.3f} ns; {result['naturals']} compared natural edges before ref_lost")
    say(f"logic path from the last reference edge: {path_text(result['path'])}")
    say(f"errors after the close (ps): {np.round(result['errors_s'] * 1e12, 1).tolist()}")
    say(f"ring cycles per period after the close: {result['counts'].tolist()}")
    figures = [
        ("lost_delay_ns", f"{result['lost_delay_s'] * 1e9:.2f}"),
        ("vctrl_drift_mv", f"{abs(result['drift_v']) * 1e3:.3f}"),
        ("vctrl_drift_signed_mv", f"{result['drift_v'] * 1e3:.3f}"),
        ("vctrl_return_mv", f"{result['held_v'] * 1e3:.3f}"),
        ("restart_move_mv", f"{result['restart_v'] * 1e3:.3f}"),
        ("clocking", int(result["clocking"])),
        ("clk600_stall_ns", f"{result['stall_s'][0] * 1e9:.3f}"),
        ("clk200_stall_ns", f"{result['stall_s'][1] * 1e9:.3f}"),
        ("stop_natural_edges", result["naturals"]),
        ("clk600_cycles", result["clk600"][0]),
        ("free_cycles", f"{result['expected_cycles']:.1f}"),
        ("clk600_ratio", f"{result['clk600'][0] / result['expected_cycles']:.5f}"),
        ("clk200_ratio", f"{DIVIDE * result['clk200'][0] / max(result['clk600'][0], 1):.5f}"),
        ("free_mhz", f"{result['free_hz'] / 1e6:.3f}"),
        ("lost_cleared", int(result["lost_cleared"])),
        ("close_after_return_ns", f"{(result['close_s'] - result['back_s']) * 1e9:.1f}"),
        ("path_ok", int(path_matches(result["path"], "refstop"))),
        ("restart_pulse_ns", f"{result['pulse_s'] * 1e9:.3f}"),
        ("relock_cycles", result["relock_cycles"]),
        ("relock_held", int(result["relock_held"])),
        ("first_error_ps", f"{result['errors_s'][0] * 1e12:.1f}"),
        ("count_ok", int(np.all(result["counts"] == RATIO))),
        ("locked", int(result["locked"])),
    ]
    return figures + timing_figures(result)


def report_lockloss(result, timeline):
    say(f"errors before the steps (ps): {np.round(result['before_errors_s'][-4:] * 1e12, 1).tolist()}")
    say(f"errors from the first moved edge (ps): {np.round(result['disturbed_errors_s'] * 1e12, 1).tolist()}")
    say(f"logic path from a period ahead of the steps: {path_text(result['path'])}")
    figures = [
        ("locked_before", int(result["locked_before"])),
        ("lock_lost", int(result["lost"])),
        ("outside_run", result["outside"]),
        ("ref_lost_seen", int(result["latch"])),
        ("vctrl_move_mv", f"{result['drift_v'] * 1e3:.3f}"),
        ("step_pulse_ns", f"{result['pulse_s'] * 1e9:.3f}"),
    ]
    if result["lost"]:
        say(f"locked fell {result['lost_after_s'] * 1e9:.1f} ns after the first moved edge, after "
            f"{result['lost_pairs']} compared pairs; hold switch opened {(result['opened_s'] - result['lost_s']) * 1e9:.1f} ns "
            f"later and closed again {(result['close_s'] - result['opened_s']) * 1e9:.1f} ns after that")
        say(f"vctrl {result['origin_v']:.5f} V ahead of the steps, largest move {result['drift_v'] * 1e3:+.3f} mV, "
            f"{result['opened_v'] * 1e3:+.3f} mV at the opening, {result['reconnect_v'] * 1e3:+.3f} mV at the close")
        say(f"errors after the restart (ps): {np.round(result['errors_s'] * 1e12, 1).tolist()}")
        say(f"ring cycles per period after the restart: {result['counts'].tolist()}")
        figures += [
            ("lost_after_ns", f"{result['lost_after_s'] * 1e9:.1f}"),
            ("lost_pairs", result["lost_pairs"]),
            ("opened_after_loss_ns", f"{(result['opened_s'] - result['lost_s']) * 1e9:.1f}"),
            ("open_ns", f"{(result['close_s'] - result['opened_s']) * 1e9:.1f}"),
            ("opened_move_mv", f"{result['opened_v'] * 1e3:.3f}"),
            ("reconnect_mv", f"{result['reconnect_v'] * 1e3:.3f}"),
            ("path_ok", int(path_matches(result["path"], "lockloss"))),
            ("relock_cycles", result["relock_cycles"]),
            ("relock_held", int(result["relock_held"])),
            ("first_error_ps", f"{result['errors_s'][0] * 1e12:.1f}"),
            ("count_ok", int(np.all(result["counts"] == RATIO))),
        ]
        figures += timing_figures(result)
    figures += [("locked", int(result["locked"])), ("phase_moved_ps", f"{timeline['delay'] * 1e12:.0f}")]
    return figures


def main():
    parser = argparse.ArgumentParser(description="Thalm recoveries on transistors")
    parser.add_argument("--case", required=True, choices=sorted(EXPECTED_PATHS), help="refstop or lockloss")
    wake.common_arguments(parser, "build/recover_dev")
    parser.add_argument("--trim", type=int, default=None, help="trim code in place of the logic's trim search on the fit")
    parser.add_argument("--stop", type=model_run.parse_seconds, default=STOP_S, help="refstop: time ref_in stays low")
    parser.add_argument("--lead", type=int, default=LEAD_PERIODS, help="refstop: periods in RUN before the stop")
    parser.add_argument("--after", type=int, default=AFTER_PERIODS, help="refstop: compared periods after the close")
    parser.add_argument("--step", type=model_run.parse_seconds, default=STEP_S, help="lockloss: delay of each step")
    parser.add_argument("--steps", type=int, default=STEPS, help="lockloss: steps on successive edges")
    parser.add_argument("--margin", type=int, default=MARGIN_PERIODS,
                        help="lockloss: periods between the earliest lock and the first step")
    parser.add_argument("--follow", type=int, default=FOLLOW_PERIODS, help="lockloss: periods run after the first step")
    arguments = parser.parse_args()
    started, cpu_started = time.time(), loop.children_cpu() + time.process_time()
    say(f"case {arguments.case}")

    # fit, trim and lock point; a fit made here is kept for a later run's --fit
    start = wake.corner_start(arguments, arguments.trim)
    setup, band, trim, code, lock_volts, handed = (start.setup, start.band, start.trim, start.code, start.lock_volts,
                                                   start.handed)
    say(f"fit and trim search {loop.children_cpu() + time.process_time() - cpu_started:.0f} s of CPU")

    # logic and its timing alone
    vvp = wake.compile_logic(setup.workdir)
    entry, bias = wake.run_entry(setup, vvp, band, code, trim)
    if arguments.case == "refstop":
        timeline = refstop_timeline(setup, vvp, band, code, trim, entry, arguments.lead, arguments.stop, arguments.after)
    else:
        timeline = lockloss_timeline(setup, vvp, band, code, trim, arguments.margin, arguments.step, arguments.steps,
                                     arguments.follow)

    # transistor run, or the waveforms of one already made
    if arguments.measure:
        say(f"measuring {arguments.measure} in place of a transistor run")
        path, run_cpu = ROOT / arguments.measure, 0.0
    else:
        deck = recovery_deck(setup, vvp, band, code, trim, timeline["reference"], lock_volts,
                             bias + wake.LOGIC_HANDOVER_DELAY, timeline["stop"], arguments.time_step, "recover")
        _, wall = setup.run(deck)
        run_cpu = setup.last_cpu_s
        say(f"transistor run took {wall:.0f} s, {run_cpu:.0f} s of CPU")
        path = setup.workdir / "recover.txt"

    if arguments.case == "refstop":
        figures = report_refstop(analyse_refstop(path, setup.vdd, timeline, handed))
    else:
        figures = report_lockloss(analyse_lockloss(path, setup.vdd, timeline), timeline)
    figures += [("band", band), ("trim", trim), ("start_vctrl_v", f"{lock_volts:.5f}"),
                ("run_cpu_s", f"{run_cpu:.0f}"),
                ("bench_cpu_s", f"{loop.children_cpu() + time.process_time() - cpu_started:.0f}"),
                ("bench_wall_s", f"{time.time() - started:.0f}")]
    for name, value in figures:
        print(f"{name} = {value}", flush=True)


if __name__ == "__main__":
    try:
        main()
    except (RunFailed, edges.MeasurementError, params.ParamsError) as error:
        print(f"recover: error: {error}", file=sys.stderr)
        sys.exit(1)
