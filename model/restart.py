"""Ring restart from the wait at the mux"""

import math
import pathlib
import re
from types import SimpleNamespace

import numpy as np

from measure import edges
from measure.edges import MeasurementError
from . import top
from .spice import TOP, RunFailed, level_source, plate_conditions, wrdata_control

ROOT = pathlib.Path(__file__).resolve().parents[1]

PERIOD = 20e-9
RATIO = 12
TIME_STEP = 2e-12
MAX_STEP_RATIO = 4

# The logic registers its controls on the rising edge of ref_in and the release on the falling
# edge, and its bridges and kit buffers put each control about this far behind the edge.
REGISTER_DELAY = 0.2e-9
EDGE = 100e-12

# Compared periods after the release, and the tail that gives the settled error
PERIODS = 6
TAIL = 3
TAIL_SPREAD = 1e-12

# vctrl is averaged over three ring cycles to leave the ring's ripple out. After the close it is
# read from 4 ns on, once the pump's output has joined vctrl, and the window ends ahead of the
# first compared pair's pump pulse half a period after the close.
LEVEL_WINDOW = 3 * PERIOD / RATIO
LEVEL_GUARD = 0.2e-9
STEP_AFTER = (4e-9, 4e-9 + LEVEL_WINDOW)

# Blocks of the top left out of each run. With the hold open and the pump off, the pump, hold
# switch and preset time no edge and add only their off capacitance and leakage to vctrl on the
# loop capacitor, and they cost a third of the restart run's CPU time. In the hold run the
# detector stays off until the hold closes, so its blocks only hold their outputs, and ref_ok is
# tied high as the reference detector holds it while the reference runs.
OPEN_LOOP_DROPPED = ["xpump", "xhold", "xgpump", "xghold", "xpreset"]
IDLE_DETECTOR_DROPPED = ["xpfd", "xarbiter", "xlockwin", "xrefdet"]
IDLE_DETECTOR_TIES = ["vtie_ref_ok vdd ref_ok 0", "vtie_upb vdd upb 0", "vtie_dnb vdd dnb 0", "vtie_up up vss 0",
                      "vtie_dn dn vss 0", "vtie_early early vss 0", "vtie_in_window in_window vss 0",
                      "vtie_ref_lost ref_lost vss 0"]

RESTART_VECTORS = ["v(xdut.refg)", "v(xdut.fbg)", "v(xdut.clk)", "v(xdut.ref)", "v(vctrl)", "v(rst_n)"]
HOLD_VECTORS = ["v(vctrl)", "v(hold_n)", "v(pump_en)", "v(ring_en)", "v(xdut.ref)", "v(rst_n)"]

# Control sources

def smooth_levels(name, node, start, changes):
    """A register output with tanh edges into a kit buffer.

    start is the level at the operating point (0 or 1) and changes holds (time, level) in time
    order. A pulse source lost its breakpoints late in long loop runs, so every edge is smooth.
    """
    terms, level = [f"{start}"], start
    for at, new in changes:
        if new == level:
            raise RunFailed(f"{name}: change to {new} at {at:.4e} s does not change the level")
        sign = "+" if new > level else "-"
        terms.append(f"{sign} 0.5 * (1 + tanh((time - {at:.6e}) / {EDGE / 3:.3e}))")
        level = new
    return (f"b{name} {node}_in 0 v = {{vdd}} * ({' '.join(terms)})\n"
            f"x{name} {node}_in 0 0 vdd vdd {node} sky130_fd_sc_hd__buf_2")


def code_lines(band, vdd):
    lines = []
    for name, value, width in (("band", band, 4), ("code", 16, 5), ("trim", 0, 5)):
        for bit in reversed(range(width)):
            lines.append(level_source(f"{name}{bit}", f"{name}{bit}", vdd if (value >> bit) & 1 else 0))
    return lines


def rising_ref_in(periods):
    """A register edge on the rising edge of ref_in after that many periods."""
    return periods * PERIOD + REGISTER_DELAY


def falling_ref_in(periods):
    """A release on the falling edge of ref_in at that many periods and a half."""
    return (periods + 0.5) * PERIOD + REGISTER_DELAY


# Run A: the restart with the loop open

class RestartSchedule:
    """PARK raises ring_en on a rising edge of ref_in, the release follows on the falling edge
    1.5 periods later, and the next rising ref edge (the falling edge of ref_in) is injected.
    CLOSE raises cmp_en half a period later, so the first compared pair is the first natural
    edge. pump_en and hold_n stay low, so vctrl stays on the loop capacitor.
    """

    def __init__(self, periods=PERIODS):
        self.ring_enable = rising_ref_in(1)
        self.release = falling_ref_in(2)
        self.injection = 3.5 * PERIOD
        self.compare = rising_ref_in(4)
        self.pairs = self.injection + PERIOD * np.arange(1, periods + 1)
        self.stop = self.pairs[-1] + 2e-9


def partial_top(dropped=OPEN_LOOP_DROPPED, ties=(), name="thalm_restart"):
    """The top without the named instances, as subcircuit name with the same ports, and with
    the lines in ties added to hold what the dropped blocks drove."""
    text = TOP.read_text()
    kept, found = [], set()
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() in dropped:
            found.add(words[0].lower())
            continue
        if words and words[0].lower() == ".ends":
            kept += list(ties)
        kept.append(line)
    missing = sorted(set(dropped) - found)
    if missing:
        raise RunFailed(f"{TOP} has no instance {', '.join(missing)} to leave out")
    text = "\n".join(kept)
    text = re.sub(r"(?mi)^\.subckt\s+thalm\b", f".subckt {name}", text)
    return re.sub(r"(?mi)^\.ends\s+thalm\b", f".ends {name}", text)


def top_without(dropped, ties=()):
    """The closed-loop bench's top instance and loads, on the top without the named blocks."""
    lines = top.top_lines()
    if not dropped:
        return lines
    lines = [re.sub(r"\sthalm$", " thalm_restart", line) if line.startswith("xdut ") else line for line in lines]
    return [partial_top(dropped, ties), *lines]


def supply_and_codes(band, vdd):
    """Supply, reference, codes and the enables that every restart run holds high."""
    return [
        "vsup vdd 0 {vdd}",
        top.reference_source(SimpleNamespace(first_fall=0.5 * PERIOD)),
        *code_lines(band, vdd),
        level_source("bias_en", "bias_en", "{vdd}"),
        level_source("inj_en", "inj_en", "{vdd}"),
    ]


def start_and_run(vctrl, vectors, stop, time_step, name):
    """vctrl on the loop capacitor, the band plates at the supply, and the transient."""
    return [
        f".ic v(vctrl)={vctrl:.5f}",
        plate_conditions("xdut.xring", "xdut.xrefbuf"),
        f".save {' '.join(vectors)}",
        f".tran {time_step:.3e} {stop:.6e} 0 {time_step * MAX_STEP_RATIO:.3e}",
        *wrdata_control(f"{name}.txt", " ".join(vectors)),
    ]


def restart_body(band, vctrl, schedule, vdd, time_step=TIME_STEP, dropped=OPEN_LOOP_DROPPED, name="restart"):
    lines = [
        *supply_and_codes(band, vdd),
        level_source("pump_en", "pump_en", 0),
        level_source("hold_n", "hold_n", 0),
        level_source("preset_en", "preset_en", 0),
        smooth_levels("ring_en", "ring_en", 0, [(schedule.ring_enable, 1)]),
        smooth_levels("rst_n", "rst_n", 0, [(schedule.release, 1)]),
        smooth_levels("cmp_en", "cmp_en", 0, [(schedule.compare, 1)]),
        *top_without(dropped),
        *start_and_run(vctrl, RESTART_VECTORS, schedule.stop, time_step, name),
    ]
    return "\n".join(lines)


def first_after(times, after, what, within=None):
    later = np.asarray(times, dtype=float)
    later = later[later > after]
    if later.size == 0 or (within is not None and later[0] > after + within):
        raise MeasurementError(f"no {what} after {after * 1e9:.2f} ns")
    return float(later[0])


def restart_errors(reference, feedback, ring, injection, pairs, tolerance=2e-9, ratio=RATIO):
    """Error and ring cycles of each period after the injected edge.

    reference holds the gated reference edges, feedback the natural edges at the detector and
    ring the falling clk edges. The first period runs from the injected edge to the first pair.
    A late natural edge gives a positive error. Every reference edge must be where the run put
    it, every period must hold ratio cycles, and a missing natural edge is an error.
    """
    reference = edges.checked_edges(reference, "gated reference", 2)
    pairs = np.asarray(pairs, dtype=float)
    if reference.size != pairs.size or np.any(np.abs(reference - pairs) > tolerance):
        raise MeasurementError(f"{reference.size} gated reference edges, expected {pairs.size} at the run's pairs")
    _, errors = edges.phase_errors(reference, feedback)
    counts = top.cycle_counts(np.concatenate([[injection], reference]), ring, ratio)
    if np.any(counts != ratio):
        raise MeasurementError(f"ring cycles per period {counts.tolist()}, {ratio} expected in every one")
    return errors, counts


def restart_figures(errors, tail=TAIL, spread=TAIL_SPREAD):
    """First error, settled error (mean of the last tail) and their difference.

    The first error must lie outside the tail, and the tail must agree within spread, or the
    run was too short to have settled.
    """
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1 or errors.size < tail + 1 or not np.all(np.isfinite(errors)):
        raise MeasurementError(f"{errors.size} errors, at least {tail + 1} finite ones needed")
    last = errors[-tail:]
    if np.ptp(last) > spread:
        raise MeasurementError(f"the last {tail} errors spread over {np.ptp(last) * 1e12:.2f} ps, more than "
                               f"{spread * 1e12:.1f} ps, so the run has not settled")
    settled = float(last.mean())
    return {"first_error_s": float(errors[0]), "settled_error_s": settled,
            "restart_error_s": float(errors[0] - settled), "tail_spread_s": float(np.ptp(last))}


def analyse_restart(path, vdd, schedule):
    time_axis, table = edges.read_wrdata(path, singlescale=True)
    if table.shape[1] != len(RESTART_VECTORS):
        raise MeasurementError(f"{path}: {table.shape[1]} vectors, expected {len(RESTART_VECTORS)}")
    refg, fbg, clk, ref, vctrl, rst_n = table.T
    half = vdd / 2

    # check the release against the low half of ref_in ahead of the injection
    released = first_after(edges.crossings(time_axis, rst_n, half, "rising"), 0.0, "rst_n rise")
    if not schedule.injection - PERIOD < released < schedule.injection - 0.5 * PERIOD:
        raise MeasurementError(f"rst_n rose at {released * 1e9:.2f} ns, outside the low half of ref_in ahead of "
                               f"the injection at {schedule.injection * 1e9:.2f} ns")

    # compare from the ref edge that the retimed release lets through
    injection = first_after(edges.crossings(time_axis, ref, half, "rising"), schedule.injection - 2e-9,
                            "injected ref edge", within=4e-9)
    errors, counts = restart_errors(edges.crossings(time_axis, refg, half, "rising"),
                                    edges.crossings(time_axis, fbg, half, "rising"),
                                    edges.crossings(time_axis, clk, half, "falling"), injection, schedule.pairs)
    return {"errors_s": errors, "counts": counts, "vctrl_release_v": float(np.interp(released, time_axis, vctrl)),
            "vctrl_end_v": float(vctrl[-1])}


# Run B: the hold switch's steps in the product's order

class HoldSchedule:
    """The loop closed and idle with the detector off, then OPEN, DISABLE, STANDBY, PARK,
    RELEASE and CLOSE, each on a rising edge of ref_in.

    The run starts with the ring waiting at the mux and releases it at once, so the hold opens
    half a period after the ring's first injected edge.
    """

    def __init__(self, standby_periods=2, park_periods=2):
        self.first_release = falling_ref_in(0)
        self.open = rising_ref_in(2)
        self.disable = rising_ref_in(3)
        self.standby = rising_ref_in(4)
        self.park = rising_ref_in(4 + standby_periods)
        self.release = falling_ref_in(3 + standby_periods + park_periods)
        self.pump_on = rising_ref_in(4 + standby_periods + park_periods)
        self.close = rising_ref_in(5 + standby_periods + park_periods)
        self.stop = self.close + STEP_AFTER[1] + 0.5e-9


def hold_body(band, vctrl, schedule, vdd, time_step=TIME_STEP, dropped=IDLE_DETECTOR_DROPPED,
              ties=IDLE_DETECTOR_TIES, name="hold_steps"):
    lines = [
        *supply_and_codes(band, vdd),
        level_source("preset_en", "preset_en", 0),
        smooth_levels("hold_n", "hold_n", 1, [(schedule.open, 0), (schedule.close, 1)]),
        smooth_levels("pump_en", "pump_en", 1, [(schedule.disable, 0), (schedule.pump_on, 1)]),
        smooth_levels("ring_en", "ring_en", 1, [(schedule.standby, 0), (schedule.park, 1)]),
        smooth_levels("rst_n", "rst_n", 0, [(schedule.first_release, 1), (schedule.standby, 0), (schedule.release, 1)]),
        smooth_levels("cmp_en", "cmp_en", 0, [(schedule.close, 1)]),
        *top_without(dropped, ties),
        *start_and_run(vctrl, HOLD_VECTORS, schedule.stop, time_step, name),
    ]
    return "\n".join(lines)


def window_level(time, signal, start, stop):
    """Mean of a sampled signal over [start, stop], by the trapezoid rule."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if not (time[0] <= start < stop <= time[-1]):
        raise MeasurementError(f"window {start * 1e9:.2f} to {stop * 1e9:.2f} ns is outside the run "
                               f"({time[0] * 1e9:.2f} to {time[-1] * 1e9:.2f} ns)")
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    return float(np.trapezoid(np.interp(points, time, signal), points) / (stop - start))


def hold_steps(time, vctrl, hold_n, pump_en, ring_en, threshold):
    """vctrl's steps as the hold opens, as the pump stops, over the restart and as the hold closes.

    vctrl is averaged over LEVEL_WINDOW just before an event, and a rise is positive. The opening
    and the pump's stop each run to just before the next event, because the pump's stop kicks
    vctrl for about 15 ns before it settles. The restart runs from ring_en's rise to just before
    the hold closes, and the reconnection from there to STEP_AFTER after the close.
    """
    def fall(signal, after, what):
        return first_after(edges.crossings(time, signal, threshold, "falling"), after, what)

    def rise(signal, after, what):
        return first_after(edges.crossings(time, signal, threshold, "rising"), after, what)

    opened = fall(hold_n, time[0], "hold_n fall at OPEN")
    disabled = fall(pump_en, opened, "pump_en fall at DISABLE")
    stopped = fall(ring_en, disabled, "ring_en fall at STANDBY")
    parked = rise(ring_en, stopped, "ring_en rise at PARK")
    pumped = rise(pump_en, parked, "pump_en rise at RELEASE")
    closed = rise(hold_n, pumped, "hold_n rise at CLOSE")

    def before(at):
        return window_level(time, vctrl, at - LEVEL_GUARD - LEVEL_WINDOW, at - LEVEL_GUARD)

    reconnected = window_level(time, vctrl, closed + STEP_AFTER[0], closed + STEP_AFTER[1])
    return {
        "hold_open_v": before(disabled) - before(opened),
        "pump_off_v": before(stopped) - before(disabled),
        "restart_v": before(closed) - before(parked),
        "reconnect_v": reconnected - before(closed),
        "vctrl_open_v": before(opened),
        "standby_v": before(parked) - before(stopped),
        "events_s": {"open": opened, "disable": disabled, "standby": stopped, "park": parked,
                     "release": pumped, "close": closed},
    }


def analyse_hold(path, vdd):
    time_axis, table = edges.read_wrdata(path, singlescale=True)
    if table.shape[1] != len(HOLD_VECTORS):
        raise MeasurementError(f"{path}: {table.shape[1]} vectors, expected {len(HOLD_VECTORS)}")
    vctrl, hold_n, pump_en, ring_en, _, _ = table.T
    return hold_steps(time_axis, vctrl, hold_n, pump_en, ring_en, vdd / 2)


# Both runs

def release_run(setup, band, vctrl, say=print, periods=PERIODS, time_step=TIME_STEP, name="restart"):
    """Run A: the ring released from the wait at the mux with the loop open and vctrl held on the
    loop capacitor, every period's reference edge compared with its natural edge."""
    if not 0 <= band <= 15 or not math.isfinite(vctrl):
        raise RunFailed(f"band {band} and vctrl {vctrl!r} V are not a lock point")
    schedule = RestartSchedule(periods)
    say(f"restart run: band {band}, vctrl {vctrl:.5f} V on the loop capacitor, hold open, pump off, top without "
        f"{', '.join(OPEN_LOOP_DROPPED)}, {periods} compared periods, step {time_step * 1e12:.0f} ps")
    setup.run(setup.deck(name, "* Thalm restart from the wait at the mux, loop open",
                         restart_body(band, vctrl, schedule, setup.vdd, time_step, name=name)))
    restart_cpu = setup.last_cpu_s
    say(f"restart run: {restart_cpu:.0f} s of CPU")
    result = analyse_restart(setup.workdir / f"{name}.txt", setup.vdd, schedule)
    say(f"errors after the release (ps): {np.round(result['errors_s'] * 1e12, 2).tolist()}")
    say(f"ring cycles per period: {result['counts'].tolist()}")
    result.update(restart_figures(result["errors_s"]))
    say(f"first {result['first_error_s'] * 1e12:.2f} ps, settled {result['settled_error_s'] * 1e12:.2f} ps "
        f"(last {TAIL} within {result['tail_spread_s'] * 1e12:.2f} ps), restart term "
        f"{result['restart_error_s'] * 1e12:.2f} ps; vctrl {result['vctrl_release_v']:.5f} V at the release, "
        f"{result['vctrl_end_v']:.5f} V at the end")
    result.update(restart_cpu_s=restart_cpu, cpu_s=restart_cpu, vctrl_v=vctrl)
    return result


def measure_restart(setup, band, vctrl, say=print, periods=PERIODS, time_step=TIME_STEP, hold=True):
    """First-period error of a ring released from the wait at the mux, and the hold's steps.

    Run A is release_run. Run B opens and closes the hold switch around a short standby in the
    product's order; without hold it is left out. Errors and steps are in seconds and volts.
    """
    result = release_run(setup, band, vctrl, say, periods, time_step)
    restart_cpu = result["restart_cpu_s"]

    if not hold:
        return result

    # step the hold switch in the product's order
    steps_schedule = HoldSchedule()
    say(f"hold run: OPEN, DISABLE, STANDBY, PARK, RELEASE and CLOSE from {steps_schedule.open * 1e9:.1f} to "
        f"{steps_schedule.close * 1e9:.1f} ns, top without {', '.join(IDLE_DETECTOR_DROPPED)}")
    setup.run(setup.deck("hold_steps", "* Thalm hold switch steps in the product's order",
                         hold_body(band, vctrl, steps_schedule, setup.vdd, time_step)))
    hold_cpu = setup.last_cpu_s
    say(f"hold run: {hold_cpu:.0f} s of CPU")
    steps = analyse_hold(setup.workdir / "hold_steps.txt", setup.vdd)
    say(f"vctrl {steps['vctrl_open_v']:.5f} V before OPEN; steps (mV): open {steps['hold_open_v'] * 1e3:+.3f}, "
        f"pump off {steps['pump_off_v'] * 1e3:+.3f}, standby {steps['standby_v'] * 1e3:+.3f}, restart "
        f"{steps['restart_v'] * 1e3:+.3f}, close {steps['reconnect_v'] * 1e3:+.3f}")

    result.update({key: steps[key] for key in ("hold_open_v", "pump_off_v", "restart_v", "reconnect_v")})
    result.update(restart_cpu_s=restart_cpu, hold_cpu_s=hold_cpu, cpu_s=restart_cpu + hold_cpu)
    return result
