#!/usr/bin/env python3
"""Thalm closed-loop run"""

import argparse
import concurrent.futures
import math
import pathlib
import re
import resource
import subprocess
import sys
import time
from collections.abc import Mapping

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import edges  # noqa: E402
from model import compare, equations, restart, spice  # noqa: E402
from model import run as model_run  # noqa: E402
from model.top import (EDGE, PROBES, cycle_counts, reference_source, smooth_step, top_connections,  # noqa: E402,F401
                       top_lines)
from model.spice import (CORNERS, RunFailed, TOP, level_source, plate_conditions, subcircuit_ports,  # noqa: E402
                         wrdata_control)

BLOCKS = ["refbuf", "starve", "ring", "tapbuf", "divider", "buffer", "cmpsync", "gate", "pfd", "arbiter", "lockwin",
          "refdet", "pump", "hold", "preset", "bias", "cloop"]
SETTLING_BEHAVIOURAL = ["ring", "tapbuf", "divider"]
BEHAVIOURAL = ROOT / "bench/dev/behavioural"

REFERENCE_PERIOD = 20e-9
RATIO = 12
TARGET_HZ = RATIO / REFERENCE_PERIOD
PRESET_LOW, PRESET_HIGH, PRESET_TAPS = 0.5, 1.2, 32
NOMINAL_VDD = 1.8
VCTRL_LOW, VCTRL_HIGH = 0.5, 1.2

# Settling run
START_ERROR = -200e-12
SETTLE_TARGET = 2e-12
SETTLE_MIN_PERIODS = 8
SETTLE_MAX_PERIODS = 40
# The restart adds to the preset's error and the loop settles slower than the fit's G. In the
# co-simulated settling runs the first error was 311 ps beyond the tap's at ss and inside it at
# tt and ff, and the error fell by 0.68 to 0.72 a period at tt and ss, as with 0.75 to 0.85 G,
# because the pump delivers about 0.8 of the charge measured into a held vctrl. The settling
# length allows for both.
RESTART_ALLOWANCE = 320e-12
GAIN_ALLOWANCE = 0.75

# Transistor run
# The run starts on the lock point that an open-loop restart gives, keeps the detector off for
# IDLE_PERIODS after the restart, closes the loop for SETTLE_LEAD periods, then measures
# WINDOW_PERIODS settled periods for lock, spur and power, then steps the reference late and
# follows AFTER_STEP periods. A ring released from the wait at the mux runs fast in its first
# period (-218 ps at tt, loop open) and still 16 ps fast in its second, so the detector does not
# see those pairs. With refdet's timer started empty the first compared errors were -12.2,
# -17.7 and -3.1 ps at tt, ss and ff, and the fifth pair lay 0.2, 1.2 and 0.1 ps from the
# settled error.
IDLE_PERIODS = 2
SETTLE_LEAD = 5
# From the settling run's vctrl the detector saw the restart, so the loop needed eleven periods
IN_TURN_IDLE = 1
IN_TURN_LEAD = 11
WINDOW_PERIODS = 10
AFTER_STEP = 5
STEP_DELAY = 60e-12
LOCK_LIMIT = 50e-12
SETTLED_LIMIT = 3e-12

# Ring measurements start after the starving bias has settled (more than 25 ns after en)
RING_START = 30e-9
RING_CYCLES = 10

# Behavioural ring conductance per GHz, about 600 MHz with 10 fF nodes, before calibration
RING_SCALE = 6.9e-5

TIME_STEP = 2e-12
# The settling run only hands its vctrl on: at 4 ps it moved 0.59 mV against 2 ps at tt,
# under the first error that the transistor run's own restart leaves, at half the CPU time.
SETTLE_TIME_STEP = 4e-12
MAX_STEP_RATIO = 4


FIT_KEYS = ["band", "v600_v", "kvco_hz_per_v", "band_step", "icp_a", "cloop_f",
            "divider_sel_rise_s", "divider_sel_fall_s", "divider_div3_s"]


def say(text):
    print(f"loop: {text}", flush=True)


def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


class Setup(spice.Setup):
    """Where the models and cells come from: signoff's files, or a development mix."""

    @classmethod
    def development(cls, workdir, corner, blocks=BLOCKS):
        return super().development(workdir, corner, blocks)

    def with_behavioural(self, blocks, name):
        """A copy whose netlist has the named blocks behavioural and the rest as before."""
        netlist, ports = strip_subcircuits(self.netlist_lines, blocks, self.workdir, name)
        for block in blocks:
            if block not in ports:
                raise RunFailed(f"{block} is not in the netlist, so it can't be replaced")
            path = self.workdir / f"{name}_{block}.spice"
            path.write_text(adapt_ports(BEHAVIOURAL / (block + ".spice"), block, ports[block]))
            netlist.append(f'.include "{path}"')
        mixed = Setup(self.workdir, self.corner, self.vdd, self.temp, self.header_lines, netlist)
        mixed.parameters = dict(self.parameters)
        return mixed


def strip_subcircuits(netlist_lines, blocks, workdir, name):
    """Copy every included netlist without the named subcircuits; return the copies and the removed ports."""
    lines, ports = [], {}
    for number, line in enumerate(netlist_lines):
        match = re.match(r'\s*\.include\s+"?([^"]+)"?\s*$', line)
        if not match:
            lines.append(line)
            continue
        text = pathlib.Path(match[1]).read_text(errors="replace")
        for block in blocks:
            found = subcircuit_ports(text, block)
            if found is not None:
                ports[block] = found
                text = re.sub(rf"(?msi)^\.subckt\s+{block}\s.*?^\.ends[^\n]*\n?", "", text)
        copy = pathlib.Path(workdir) / f"{name}_netlist{number}.spice"
        copy.write_text(text)
        lines.append(f'.include "{copy}"')
    return lines, ports


def adapt_ports(path, block, ports):
    """The behavioural block with the port order of the block it replaces.

    A port that the behavioural block lacks is left on a 1 GOhm load, and a port that only the
    behavioural block has is an error, since nothing would drive or read it.
    """
    text = path.read_text()
    own = subcircuit_ports(text, block)
    if own is None:
        raise RunFailed(f"{path} holds no subcircuit {block}")
    extra = [port for port in own if port not in ports]
    if extra:
        raise RunFailed(f"behavioural {block} has ports {', '.join(extra)} that the netlist's {block} lacks")
    missing = [port for port in ports if port not in own]
    if missing:
        say(f"behavioural {block} leaves {', '.join(missing)} unconnected")
    header = f".subckt {block} " + " ".join(ports)
    loads = "".join(f"\nr_open_{port} {port} {ports[1]} 1g" for port in missing)
    return re.sub(rf"(?mi)^\.subckt\s+{block}\s+.*(?:\n\+.*)*", lambda _: header + loads, text, count=1)


def parameter(fit, name):
    if isinstance(fit, Mapping):
        if name in fit:
            return fit[name]
    elif hasattr(fit, name):
        return getattr(fit, name)
    raise RunFailed(f"the fit has no {name}")


def check_fit(fit):
    missing = [name for name in FIT_KEYS if not _has(fit, name)]
    if missing:
        raise RunFailed(f"the fit lacks {', '.join(missing)}")
    for name in FIT_KEYS:
        value = float(parameter(fit, name))
        if not math.isfinite(value) or (name != "band" and value <= 0):
            raise RunFailed(f"fit value {name} = {value} is not usable")


def _has(fit, name):
    return name in fit if isinstance(fit, Mapping) else hasattr(fit, name)


def bits(value, width):
    return [(value >> bit) & 1 for bit in range(width - 1, -1, -1)]


# Loop model

def ring_hz(fit, volts):
    """Ring frequency of the fit in the loop's band, vctrl clamped to the window."""
    volts = min(max(volts, VCTRL_LOW), VCTRL_HIGH)
    return float(parameter(fit, "kvco_hz_per_v")) * (volts - float(parameter(fit, "v600_v"))) + TARGET_HZ


def loop_gain(fit):
    return (RATIO * float(parameter(fit, "icp_a")) * float(parameter(fit, "kvco_hz_per_v"))
            / (float(parameter(fit, "cloop_f")) * TARGET_HZ ** 2))


def preset_code(fit, vdd=NOMINAL_VDD, start_error=START_ERROR):
    """Preset code whose tap starts the ring about start_error a period from lock (negative is fast).

    The string's taps are ratios of vdd, 0.5 to 1.2 V at 1.8 V, so at another supply every tap
    moves by vdd / 1.8. Returns the code and its tap at vdd.
    """
    start_hz = RATIO / (REFERENCE_PERIOD + start_error)
    volts = float(parameter(fit, "v600_v")) + (start_hz - TARGET_HZ) / float(parameter(fit, "kvco_hz_per_v"))
    scale = vdd / NOMINAL_VDD
    step = (PRESET_HIGH - PRESET_LOW) / (PRESET_TAPS - 1) * scale
    code = min(max(int(round((volts - PRESET_LOW * scale) / step)), 0), PRESET_TAPS - 1)
    return code, PRESET_LOW * scale + code * step


def settle_residual(errors, tail=5, quiet=SETTLE_TARGET / 2):
    """Error still to come, and the static error, from a geometric fit to the last errors.

    The differences of the last tail errors are fitted by d[k+1] = r d[k]. The error still to come
    is d[-1] r / (1 - r). Where r is outside 0 to 1 but every difference is under quiet, the tail
    is noise about a settled value, and the residual is the largest difference. Otherwise a
    ratio outside 0 to 1 (growing or ringing) gives an infinite residual.
    """
    errors = np.asarray(errors, dtype=float)
    if errors.size < tail or not np.all(np.isfinite(errors)):
        raise edges.MeasurementError(f"{errors.size} errors, at least {tail} finite ones needed")
    steps = np.diff(errors[-tail:])
    energy = steps[:-1] @ steps[:-1]
    ratio = float(steps[1:] @ steps[:-1] / energy) if energy > 0 else 0.0
    if 0 <= ratio < 1:
        rest = steps[-1] * ratio / (1 - ratio)
        return float(abs(rest)), float(errors[-1] + rest)
    if np.all(np.abs(steps) < quiet):
        return float(np.max(np.abs(steps))), float(errors[-tail:].mean())
    return math.inf, float(errors[-1])


def settle_periods(first_error, gain, target=SETTLE_TARGET, least=SETTLE_MIN_PERIODS, most=SETTLE_MAX_PERIODS):
    """Periods after which the model's error e[k] = (1 - G)^k e[0] is under target, within [least, most]."""
    if not 0 < gain < 2:
        raise RunFailed(f"loop gain {gain:.3f} is outside the stable range 0 to 2")
    if abs(first_error) <= target:
        return least
    ratio = abs(1 - gain)
    if ratio == 0:
        return least
    needed = math.ceil(math.log(target / abs(first_error)) / math.log(ratio)) + 1
    return min(max(needed, least), most)


# Decks

class Timeline:
    """Times of the restart and the compared reference edges.

    refbuf inverts, so ref rises where ref_in falls, at (k + 0.5) periods. The ring runs free with
    injection off for a period less than lead_periods, as after the band search. inj_en then rises
    in the low half of ref,
    which holds sel high, and the ring follows ref through the mux while its starving bias settles.
    The divider retimes its release onto the next rising clk edge, which follows the falling edge
    of ref, so rst_n rises 1 ns ahead of that edge, while clk is low and static, and the rising edge
    of ref after it is injected. The detector, pump and hold switch are enabled in the low half of
    ref after that injection, so the first compared pair is the next reference edge and the natural
    edge twelve cycles after the injection. With idle_periods the detector waits that many more
    periods. lead_periods sets the release, 1 ns ahead of the falling edge of ref at that many
    periods; the transistor run starts from an operating point with the bias on, so one is enough.
    """

    def __init__(self, periods, release=None, idle_periods=0, lead_periods=2):
        period = REFERENCE_PERIOD
        self.first_fall = 0.5 * period
        self.injection_enable = (lead_periods - 1) * period + 1.5e-9
        self.release = lead_periods * period - 1e-9 if release is None else release
        self.injection = self.first_fall + period * math.ceil((self.release - self.first_fall) / period)
        self.enable = self.injection + (0.75 + idle_periods) * period
        self.first_pair = self.injection + (1 + idle_periods) * period
        self.pairs = self.first_pair + period * np.arange(periods + 1)
        self.stop = self.pairs[-1] + 2e-9

    def step_time(self, index):
        return self.pairs[index]


def loop_deck(setup, name, title, band, timeline, code=0, preset=True, start_volts=None, step_at=None,
              time_step=TIME_STEP, logic=None, trim=0, handover=None, behavioural=()):
    """The whole loop from the restart.

    With preset, the preset DAC holds vctrl until the loop closes, and the pump and hold switch close
    with the detector, as at a wake. Without it vctrl starts at start_volts with the pump enabled and
    the hold switch closed from the start, so the run begins in lock and the detector's enable alone
    makes the first pair clean.
    """
    vdd = setup.vdd
    body = ["vsup vdd 0 {vdd}", reference_source(timeline, step_at)]
    if logic is not None:
        body += logic_lines(logic, band, code, trim=trim, handover=handover)
    else:
        body += control_sources(vdd, band, code, timeline, preset, trim)
    body += top_lines()
    if start_volts is not None:
        body.append(f".ic v(vctrl)={start_volts:.5f}")
    if not preset:
        body.append(REFERENCE_SEEN)
    ring = None if "ring" in behavioural else "xdut.xring"
    refbuf = None if "refbuf" in behavioural else "xdut.xrefbuf"
    if ring or refbuf:
        body.append(plate_conditions(ring, refbuf))
    vectors = VECTORS
    body += [
        f".save {vectors}",
        f".tran {time_step:.3e} {timeline.stop:.6e} 0 {time_step * MAX_STEP_RATIO:.3e}",
        *wrdata_control(f"{name}.txt", vectors),
    ]
    return setup.deck(name, title, "\n".join(body))


# Start refdet's timer empty, as a running reference keeps it. From the operating point the timer
# reads a lost reference, so ref_ok held the hold switch open until the first reference edge and
# its closing step moved vctrl by 0.9 to 7 mV.
REFERENCE_SEEN = ".ic v(xdut.xrefdet.ramp)=0"

VECTORS = "v(xdut.refg) v(xdut.fbg) v(xdut.clk) v(clk600) v(clk200) v(vctrl) i(vsup) v(xdut.sel) v(xdut.ref) v(xdut.n0)"


def control_sources(vdd, band, code, timeline, preset, trim=0):
    if not -16 <= trim <= 15:
        raise RunFailed(f"trim code {trim} is outside -16 to 15")
    body = [
        *(level_source(f"band{3 - index}", f"band{3 - index}", vdd * bit) for index, bit in enumerate(bits(band, 4))),
        *(level_source(f"code{4 - index}", f"code{4 - index}", vdd * bit) for index, bit in enumerate(bits(code, 5))),
        *(level_source(f"trim{4 - index}", f"trim{4 - index}", vdd * bit) for index, bit in enumerate(bits(trim & 31, 5))),
        level_source("bias_en", "bias_en", vdd),
        level_source("ring_en", "ring_en", vdd),
        smooth_step("inj_en", "inj_en", timeline.injection_enable),
        smooth_step("rst_n", "rst_n", timeline.release),
        smooth_step("cmp_en", "cmp_en", timeline.enable),
    ]
    if preset:
        body += [smooth_step("pump_en", "pump_en", timeline.enable),
                 smooth_step("hold_n", "hold_n", timeline.enable),
                 smooth_step("preset_en", "preset_en", timeline.enable - 1e-9, rising=False)]
    else:
        body += [level_source("pump_en", "pump_en", vdd),
                 level_source("hold_n", "hold_n", vdd),
                 level_source("preset_en", "preset_en", 0)]
    return body


# Logic co-simulated through d_cosim

LOGIC_OUTPUTS = ["band3", "band2", "band1", "band0", "code4", "code3", "code2", "code1", "code0",
                 "trim4", "trim3", "trim2", "trim1", "trim0", "bias_en", "ring_en", "inj_en", "rst_n",
                 "cmp_en", "pump_en", "hold_n", "preset_en", "locked"]
LOGIC_INPUTS = ["ref_in", "por_n", "div3", "early", "in_window", "ref_lost"]
LOGIC_BIAS_CYCLES = 2
LOGIC_PRESET_CYCLES = 2
# The bench holds the bias on from the operating point until the logic has raised its own. The
# preset is not held, because its code is 0 until the logic writes it; vctrl starts on the tap.
HELD_FROM_START = ["bias_en"]
HANDOVER_DELAY = 5e-9
# por_n must stay low over a rising edge of ref_in, which clears the logic's lost-reference flag
POWER_ON = 25e-9


def logic_sources(root=ROOT):
    """The logic's SystemVerilog and its co-simulation top, or None where the tree has none."""
    top = pathlib.Path(root) / "tb/cosim/thalm_cosim.sv"
    rtl = sorted((pathlib.Path(root) / "rtl").glob("*.sv"))
    return [*rtl, top] if top.exists() and rtl else None


def compile_logic(workdir, sources, cycles=None, name="cosim"):
    """Icarus build of the co-simulation top.

    The bias wait and the preset string's wait are cut to two reference periods, because each
    1 us wait would cost more than the settling itself. The settling run starts in the calibrated
    state, with the bias on and vctrl on the code's tap from the operating point, so neither has
    anything left to settle.
    """
    cycles = cycles or {"BIAS_CYCLES": LOGIC_BIAS_CYCLES, "PRESET_CYCLES": LOGIC_PRESET_CYCLES}
    output = pathlib.Path(workdir) / "logic" / f"{name}.vvp"
    output.parent.mkdir(parents=True, exist_ok=True)
    overrides = [f"-Pthalm_cosim.{parameter}={value}" for parameter, value in cycles.items()]
    command = ["iverilog", "-g2012", "-s", "thalm_cosim", *overrides, "-o", str(output), *map(str, sources)]
    done = subprocess.run(command, capture_output=True, text=True)
    if done.returncode != 0 or not output.exists():
        raise RunFailed(f"iverilog failed on the logic: {done.stderr.strip()[:400]}")
    say(f"logic compiled to {output}")
    return output


def logic_lines(vvp, band, code, inputs=None, trim=0, handover=None, plusargs=(), preset_off=False):
    """The logic behind bridges, its outputs into the top through kit buffers.

    div3 reaches the logic from clk200, the only copy of it at the top's ports. With handover,
    the bench holds bias_en high from the operating point and lets go at that time, once the
    logic drives it itself, so the run starts as after the logic's calibration. With preset_off
    the top's preset_en is tied low and the logic's own ends on a load.
    """
    inputs = inputs or {"ref_in": "ref_in", "por_n": "por_n", "div3": "clk200", "early": "early_q",
                        "in_window": "in_window_q", "ref_lost": "ref_lost_q"}
    digital_in = [f"{name}_d" for name in LOGIC_INPUTS]
    digital_out = [f"{name}_d" for name in LOGIC_OUTPUTS]
    # Keep d_cosim's output delay at 1 ps. With 10 ps and 100 ps the co-simulation at ff ran ahead
    # of XSPICE at a control edge ("XSPICE time is behind vtime"), the behavioural divider's sel
    # fell while its reset was held, and the settling run lost its count.
    arguments = " ".join(f'"{item}"' for item in [vvp, f"+band={band}", f"+code={code}", f"+trim={trim}", *plusargs])
    lines = [
        f"bpor por_n 0 v = {{vdd}} * 0.5 * (1 + tanh((time - {POWER_ON:.3e}) / {EDGE / 3:.3e}))",
        f"alogic_in [{' '.join(inputs[name] for name in LOGIC_INPUTS)}] [{' '.join(digital_in)}] logic_adc",
        f"alogic [{' '.join(digital_in)}]",
        f"+ [{' '.join(digital_out)}] null logic",
        f".model logic d_cosim simulation=\"ivlng\" sim_args=[{arguments}] delay=1p",
        ".model logic_adc adc_bridge(in_low = {vdd / 2} in_high = {vdd / 2} rise_delay = 1e-12 fall_delay = 1e-12)",
        ".model logic_dac dac_bridge(out_low = 0 out_high = {vdd} t_rise = 50e-12 t_fall = 50e-12)",
    ]
    if handover is not None:
        lines.append(f"bheld held 0 v = {{vdd}} * 0.5 * (1 - tanh((time - {handover:.4e}) / {EDGE / 3:.3e}))")
    for name in LOGIC_OUTPUTS[:-1]:
        lines.append(f"alogic_{name} [{name}_d] [{name}_reg] logic_dac")
        if handover is not None and name in HELD_FROM_START:
            lines.append(f"xlogic_{name} {name}_reg held 0 0 vdd vdd {name} sky130_fd_sc_hd__or2_2")
        elif preset_off and name == "preset_en":
            lines += [f"clogic_{name} {name}_reg 0 5f", level_source(name, name, 0)]
        else:
            lines.append(f"xlogic_{name} {name}_reg 0 0 vdd vdd {name} sky130_fd_sc_hd__buf_2")
    lines += ["alogic_locked [locked_d] [locked] logic_dac", "clocked locked 0 5f"]
    return lines


def logic_times(setup, vvp, band, code):
    """Release and detector enable of the logic alone, from a run without transistors, and the
    time by which it drives bias_en itself."""
    timeline = Timeline(0)
    body = "\n".join([
        "vsup vdd 0 {vdd}",
        reference_source(timeline),
        *(f"v{name} {name}_src 0 0" for name in ("div3", "early", "window", "lost")),
        *logic_lines(vvp, band, code, {"ref_in": "ref_in", "por_n": "por_n", "div3": "div3_src",
                                       "early": "early_src", "in_window": "window_src", "ref_lost": "lost_src"}),
        ".tran 1n 2u",
        *wrdata_control("logic_times.txt", "v(inj_en_reg) v(rst_n_reg) v(cmp_en_reg) v(bias_en_reg)"),
    ])
    setup.run(setup.deck("logic_times", "* Thalm logic sequence alone", body, top=False))
    time_axis, table = edges.read_wrdata(setup.workdir / "logic_times.txt", singlescale=True)
    rises = [edges.crossings(time_axis, table[:, index], setup.vdd / 2, "rising") for index in range(4)]
    found = {}
    for name, crossings, after in (("inject", rises[0], 0.0), ("release", rises[1], None), ("enable", rises[2], None)):
        after = after if after is not None else found[list(found)[-1]]
        later = crossings[crossings > after]
        if later.size == 0:
            raise RunFailed(f"the logic alone gave no {name} edge within 2 us")
        found[name] = float(later[0])
    if rises[3].size == 0 or rises[3][0] > found["release"]:
        raise RunFailed("the logic alone did not raise bias_en before the release")
    found["bias"] = float(rises[3][0])
    say("logic alone: " + ", ".join(f"{name} at {value * 1e9:.1f} ns" for name, value in found.items()))
    return found


# Measurements of a loop run

def lock_verdict(counts, errors, ratio=RATIO, limit=LOCK_LIMIT):
    """Locked: every whole period holds exactly ratio ring cycles and every |error| of the measured
    window is under limit."""
    counts = np.asarray(counts)
    errors = np.asarray(errors, dtype=float)
    if counts.size == 0 or errors.size == 0:
        raise edges.MeasurementError("no periods to judge lock on")
    return bool(np.all(counts == ratio) and np.all(np.abs(errors) < limit))


def settled_offset(window):
    """How far the first error of a window lies from the static error it settles to.

    The static error comes from settle_residual over the window. Returns (offset, static).
    """
    window = np.asarray(window, dtype=float)
    _, static = settle_residual(window)
    return float(abs(window[0] - static)), float(static)


def natural_intervals(ref, n0_falls, feedback_edges, pairs):
    """Time from each period's injected edge to its natural edge at the detector.

    The injected edge is the fall of n0 that the rising ref edge one period ahead of the pair
    forces, and the natural edge the feedback edge of the pair; both carry constant delays,
    which a comparison of changes leaves out.
    """
    ref = edges.checked_edges(ref, "ref", 2)
    n0_falls = edges.checked_edges(n0_falls, "n0", 2)
    feedback_edges = np.asarray(feedback_edges, dtype=float)
    intervals = []
    for pair, feedback in zip(pairs, feedback_edges):
        earlier = ref[ref < pair - 0.5 * REFERENCE_PERIOD]
        if earlier.size == 0 or pair - earlier[-1] > 1.5 * REFERENCE_PERIOD:
            raise edges.MeasurementError(f"no ref edge a period ahead of the pair at {pair:.4e} s")
        forced = n0_falls[(n0_falls > earlier[-1]) & (n0_falls < earlier[-1] + 2e-9)]
        if forced.size == 0:
            raise edges.MeasurementError(f"n0 did not fall within 2 ns of the ref edge at {earlier[-1]:.4e} s")
        intervals.append(feedback - forced[0])
    return np.array(intervals)


def step_response(errors, index, vctrl_before, vctrl_after, delay=STEP_DELAY):
    """The error jump at a late reference step and the loop's correction after it.

    A reference edge moved late by delay finds the feedback early, so the error at index falls by
    about delay, the pump lowers vctrl, and the next error lies above the errors before the step by
    about G times delay. Returns (jump, correction, vctrl move, sign right).
    """
    errors = np.asarray(errors, dtype=float)
    if not 1 <= index < errors.size - 1:
        raise edges.MeasurementError(f"step index {index} leaves no period before or after it in {errors.size}")
    before = errors[max(0, index - 3):index].mean()
    jump = errors[index] - before
    correction = errors[index + 1] - before
    move = vctrl_after - vctrl_before
    right = jump < -0.5 * delay and correction > 0 and move < 0
    return float(jump), float(correction), float(move), bool(right)


def analyse(path, vdd, timeline, spur_periods=None, naturals=False):
    """Errors, counts, vctrl and, over spur_periods (first, last pair index), spur and power.

    With naturals, also each period's natural interval (natural_intervals).
    """
    time_axis, table = edges.read_wrdata(path, singlescale=True)
    if table.shape[1] != len(VECTORS.split()):
        raise edges.MeasurementError(f"{path}: {table.shape[1]} vectors, expected {len(VECTORS.split())}")
    refg, fbg, clk, clk600, clk200, vctrl, supply, sel, ref, n0 = table.T
    threshold = vdd / 2
    ref_edges = edges.crossings(time_axis, refg, threshold, "rising")
    fb_edges = edges.crossings(time_axis, fbg, threshold, "rising")
    ring_edges = edges.crossings(time_axis, clk, threshold, "falling")
    expected = len(timeline.pairs)
    if ref_edges.size != expected:
        raise edges.MeasurementError(f"{ref_edges.size} gated reference edges, expected {expected}")
    if np.any(np.abs(ref_edges - timeline.pairs) > 2e-9):
        raise edges.MeasurementError("gated reference edges are not where the run placed them")
    _, errors = edges.phase_errors(ref_edges, fb_edges)
    counts = cycle_counts(ref_edges, ring_edges)
    result = {"errors_s": errors, "counts": counts, "ref_edges": ref_edges,
              "vctrl_end_v": float(vctrl[-1]),
              "vctrl_at": lambda at: float(np.interp(at, time_axis, vctrl))}
    if naturals:
        matched = ref_edges + errors
        result["naturals_s"] = natural_intervals(edges.crossings(time_axis, ref, threshold, "rising"),
                                                 edges.crossings(time_axis, n0, threshold, "falling"), matched, ref_edges)
    if spur_periods is not None:
        first, last = spur_periods
        start, stop = ref_edges[first], ref_edges[last]
        window = (time_axis >= start - 1e-9) & (time_axis <= stop + 1e-9)
        rising = edges.crossings(time_axis[window], clk600[window], threshold, "rising")
        rising = rising[(rising >= start) & (rising < stop)]
        result["spur_dbc"] = edges.reference_spur(rising, ratio=RATIO)
        result["power_mw"] = edges.supply_power(time_axis, -supply, vdd, start, stop)
    return result


# Behavioural ring calibration

def calibrate_ring(mixed, fit, time_step=TIME_STEP):
    """Set ring_scale so that the behavioural ring runs at 600 MHz at v600 in its band.

    The calibration runs at the loop run's own time step, since the step moves the frequency of
    the RC stages by a few parts in 10^4.
    """
    band = int(parameter(fit, "band"))
    v600 = float(parameter(fit, "v600_v"))
    mixed.parameters["ring_scale"] = RING_SCALE
    measured = None
    for attempt in range(3):
        measured = behavioural_ring_hz(mixed, band, v600, f"ring_calibration{attempt}", time_step)
        error = measured / TARGET_HZ - 1
        say(f"behavioural ring at {v600:.4f} V: {measured / 1e6:.3f} MHz, scale {mixed.parameters['ring_scale']:.5g}")
        if abs(error) < 2e-5:
            return measured
        mixed.parameters["ring_scale"] /= 1 + error
    raise RunFailed(f"behavioural ring calibration ended {measured / 1e6:.3f} MHz from 600 MHz")


def behavioural_ring_hz(mixed, band, vctrl, name, time_step=TIME_STEP):
    body = "\n".join([
        "vsup vdd 0 {vdd}",
        *(f"vband{3 - index} band{3 - index} 0 {mixed.vdd * bit}" for index, bit in enumerate(bits(band, 4))),
        "ven en 0 {vdd}",
        f"vctrl vctrl 0 {vctrl:.5f}",
        "xring vdd 0 0 0 vctrl 0 band3 band2 band1 band0 en n0 n4 ring",
        "xtap vdd 0 n0 clk tapbuf",
        "cclk clk 0 20f",
        f".tran {time_step:.3e} 60n 0 {time_step * MAX_STEP_RATIO:.3e}",
        ".meas tran cycles trig v(clk) val={vdd/2} td=10n fall=1 targ v(clk) val={vdd/2} td=10n fall=21",
    ])
    ports = subcircuit_ports((BEHAVIOURAL / "ring.spice").read_text(), "ring")
    if ports != ["vdd", "vss", "ref", "sel", "vctrl", "vbias", "band3", "band2", "band1", "band0", "en", "n0", "n4"]:
        raise RunFailed("the behavioural ring's ports changed; update its calibration deck")
    calibration = Setup(mixed.workdir, mixed.corner, mixed.vdd, mixed.temp, mixed.header_lines,
                        [f'.include "{BEHAVIOURAL / "ring.spice"}"', f'.include "{BEHAVIOURAL / "tapbuf.spice"}"'])
    calibration.parameters = dict(mixed.parameters)
    text, _ = calibration.run(calibration.deck(name, "* Behavioural ring calibration", body, top=False))
    match = re.search(r"(?m)^cycles\s*=\s*([-+0-9.eE]+)", text)
    if not match:
        raise RunFailed(f"behavioural ring did not oscillate at {vctrl:.4f} V")
    return 20 / float(match[1])


def ring_parameters(fit):
    return {
        "ring_band": float(parameter(fit, "band")),
        "ring_f600_hz": TARGET_HZ,
        "ring_v600_v": float(parameter(fit, "v600_v")),
        "ring_kvco_hz_per_v": float(parameter(fit, "kvco_hz_per_v")),
        "ring_band_step": float(parameter(fit, "band_step")),
        "ring_vctrl_low_v": VCTRL_LOW,
        "ring_vctrl_high_v": VCTRL_HIGH,
        "divider_sel_rise_s": float(parameter(fit, "divider_sel_rise_s")),
        "divider_sel_fall_s": float(parameter(fit, "divider_sel_fall_s")),
        "divider_div3_s": float(parameter(fit, "divider_div3_s")),
    }


# The two runs

def settling_run(setup, fit, time_step=TIME_STEP, name="settling", behavioural=SETTLING_BEHAVIOURAL, logic_root=ROOT,
                 trim=0, start_error=START_ERROR):
    """Behavioural ring, tapbuf and divider, the rest on transistors, from the preset code.

    Where the tree holds the logic, the logic co-simulated through d_cosim drives every control
    and performs the restart from the calibrated state: the bias on and vctrl on the preset's tap
    from the operating point. Otherwise smooth sources make the same restart.
    """
    band = int(parameter(fit, "band"))
    mixed = setup.with_behavioural(behavioural, name)
    mixed.parameters.update(ring_parameters(fit))
    calibration_cpu = children_cpu()
    if "ring" in behavioural:
        calibrate_ring(mixed, fit, time_step)
    calibration_cpu = children_cpu() - calibration_cpu

    code, volts = preset_code(fit, setup.vdd, start_error)
    gain = loop_gain(fit)
    predicted = RATIO / ring_hz(fit, volts) - REFERENCE_PERIOD
    periods = settle_periods(abs(predicted) + RESTART_ALLOWANCE, GAIN_ALLOWANCE * gain)
    say(f"settling run: band {band}, code {code} ({volts:.4f} V), predicted first error {predicted * 1e12:.0f} ps, "
        f"G {gain:.3f}, {periods} periods")
    sources = logic_sources(logic_root) if logic_root is not None else None
    if sources:
        vvp = compile_logic(setup.workdir, sources)
        times = logic_times(mixed, vvp, band, code)
        handover = times["bias"] + HANDOVER_DELAY
        timeline = Timeline(periods, release=times["release"])
        timeline.enable = times["enable"]
        if not timeline.injection < timeline.enable < timeline.first_pair:
            raise RunFailed("the logic's detector enable is not between the injection and the first pair")
    else:
        vvp, handover = None, None
        say("smooth sources drive the controls")
        timeline = Timeline(periods)
    deck = loop_deck(mixed, name, f"* Thalm settling run, behavioural {', '.join(behavioural) or 'none'}", band, timeline,
                     code=code, preset=True, time_step=time_step, logic=vvp, start_volts=volts if vvp else None,
                     trim=trim, handover=handover, behavioural=behavioural)
    _, wall = mixed.run(deck)
    cpu = mixed.last_cpu_s
    result = analyse(setup.workdir / f"{name}.txt", setup.vdd, timeline)
    errors = result["errors_s"]
    say(f"settling errors per period (ps): {[round(float(value) * 1e12, 1) for value in errors]}")
    say(f"settling ring cycles per period: {result['counts'].tolist()}")
    if np.any(result["counts"] != RATIO):
        raise RunFailed("the settling run lost the count of 12, so it gives no settled state")
    residual, static = settle_residual(errors)
    kick = result["vctrl_at"](timeline.enable + 2e-9) - result["vctrl_at"](timeline.enable - 0.5e-9)
    at_release = result["vctrl_at"](timeline.release)
    say(f"vctrl at the release {at_release:.5f} V, {(at_release - volts) * 1e3:+.2f} mV from the tap")
    return {"band": band, "code": code, "preset_v": volts, "gain": gain, "periods": periods,
            "release_offset_v": at_release - volts,
            "predicted_first_s": predicted, "errors_s": errors, "counts": result["counts"],
            "vctrl_v": result["vctrl_end_v"], "residual_s": residual, "static_s": static, "reconnect_v": kick,
            "wall_s": wall, "cpu_s": cpu, "cosim": vvp is not None,
            "calibration_cpu_s": calibration_cpu}


def transistor_run(setup, band, vctrl, time_step=TIME_STEP, name="transistor", trim=0, lead=SETTLE_LEAD,
                   idle=IDLE_PERIODS):
    """Every block on transistors, from vctrl, with a late reference step inside.

    The detector is enabled idle periods after the restart's first natural edge, so the fast
    periods after the wait at the mux never reach the pump. The loop then runs lead periods
    before the measured window.
    """
    step_index = lead + WINDOW_PERIODS
    timeline = Timeline(step_index + AFTER_STEP, idle_periods=idle, lead_periods=1)
    step_at = timeline.step_time(step_index)
    window = slice(lead, step_index)
    say(f"transistor run: band {band}, vctrl {vctrl:.5f} V, trim {trim:+d}, detector off for {idle} periods, "
        f"{lead} periods to settle, {WINDOW_PERIODS} measured, reference {STEP_DELAY * 1e12:.0f} ps late from "
        f"pair {step_index}")
    deck = loop_deck(setup, name, "* Thalm transistor run from lock with a reference step", band, timeline,
                     preset=False, start_volts=vctrl, step_at=step_at, time_step=time_step, trim=trim)
    _, wall = setup.run(deck)
    cpu = setup.last_cpu_s
    result = analyse(setup.workdir / f"{name}.txt", setup.vdd, timeline, spur_periods=(window.start, window.stop),
                     naturals=True)
    errors, counts = result["errors_s"], result["counts"]
    offset, static = settled_offset(errors[window])
    probe = 0.5 * REFERENCE_PERIOD
    jump, correction, move, right = step_response(
        errors, step_index, result["vctrl_at"](step_at - probe), result["vctrl_at"](step_at + probe))
    return {"errors_s": errors, "naturals_s": result["naturals_s"], "counts": counts,
            "window": (window.start, window.stop), "step_period": step_index,
            "window_errors_s": errors[window], "window_offset_s": offset, "window_static_s": static,
            "locked": lock_verdict(counts, errors[window]),
            "spur_dbc": result["spur_dbc"], "power_mw": result["power_mw"], "step_jump_s": jump,
            "step_correction_s": correction, "step_vctrl_v": move, "step_sign_ok": right,
            "vctrl_end_v": result["vctrl_end_v"], "wall_s": wall, "cpu_s": cpu}


def run_loop(setup, fit, time_step=TIME_STEP, logic_root=None, settle_time_step=SETTLE_TIME_STEP, trim=0,
             start_vctrl=None):
    """Settling run on the fit and the transistor run, both with trim.

    The settling run takes its controls from the logic of the tree logic_root, co-simulated,
    or from smooth sources where no tree is named. With start_vctrl the transistor run starts
    there and runs beside the settling run; without it, it starts from the settling run's vctrl.
    """
    check_fit(fit)
    band = int(parameter(fit, "band"))
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        settling = pool.submit(settling_run, setup, fit, settle_time_step, logic_root=logic_root, trim=trim)
        if start_vctrl is not None:
            say(f"transistor run beside the settling run, from {start_vctrl:.5f} V")
            transistor = pool.submit(transistor_run, setup, band, start_vctrl, time_step, trim=trim)
        settle = settling.result()
        say(f"settled vctrl {settle['vctrl_v']:.5f} V, last error {settle['errors_s'][-1] * 1e12:.1f} ps, "
            f"{settle['residual_s'] * 1e12:.2f} ps still to come, static error {settle['static_s'] * 1e12:.1f} ps, "
            f"vctrl step {settle['reconnect_v'] * 1e3:+.2f} mV as the loop closed")
        if start_vctrl is None:
            start_vctrl = settle["vctrl_v"]
            transistor = pool.submit(transistor_run, setup, band, start_vctrl, time_step, trim=trim,
                                     lead=IN_TURN_LEAD, idle=IN_TURN_IDLE)
        locked = transistor.result()
    result = transistor_result(locked, trim, band, start_vctrl)
    result.update({
        "release_offset_v": settle["release_offset_v"],
        "settle_errors_s": settle["errors_s"], "settle_counts": settle["counts"], "settle_periods": settle["periods"],
        "settle_residual_s": settle["residual_s"], "settle_predicted_first_s": settle["predicted_first_s"],
        "settle_static_s": settle["static_s"], "reconnect_v": settle["reconnect_v"], "cosim": settle["cosim"],
        "gain": settle["gain"], "settle_vctrl_v": settle["vctrl_v"],
        "settle_wall_s": settle["wall_s"], "settle_cpu_s": settle["cpu_s"],
        "calibration_cpu_s": settle["calibration_cpu_s"], "start_code": settle["code"],
    })
    return result


def transistor_result(locked, trim, band, start_vctrl):
    """The loop bench's figures of a transistor run, with the trim and the start it was given."""
    result = {key: locked[key] for key in (
        "errors_s", "naturals_s", "counts", "window_errors_s", "window_offset_s", "window_static_s", "window",
        "step_period", "locked", "spur_dbc", "power_mw", "step_jump_s", "step_correction_s", "step_vctrl_v",
        "step_sign_ok", "vctrl_end_v")}
    result.update(trim=trim, step_s=STEP_DELAY, start_band=band, start_vctrl_v=start_vctrl,
                  transistor_wall_s=locked["wall_s"], transistor_cpu_s=locked["cpu_s"])
    return result


def locked_run(setup, band, start_vctrl, time_step=TIME_STEP, trim=0):
    """The transistor run alone, from the open-loop lock point, as the loop bench takes it."""
    return transistor_result(transistor_run(setup, band, start_vctrl, time_step, trim=trim), trim, band, start_vctrl)


# Fit from quick transistor runs, for a loop run without the model

def ring_deck_lines(setup, band, vctrl, divider=False):
    lines = [
        "vsup vdd 0 {vdd}",
        *(level_source(f"band{3 - index}", f"band{3 - index}", setup.vdd * bit) for index, bit in enumerate(bits(band, 4))),
        level_source("bias_en", "bias_en", setup.vdd),
        level_source("sel", "sel", 0),
        f"vctrl vctrl_src 0 dc {vctrl:.5f}",
        "rctrl vctrl_src vctrl 1k",
        "xbias vdd 0 bias_en ibias vbias bias",
        "ven en_in 0 pwl(0 0 1n 0 1.1n {vdd})",
        "xen en_in 0 0 vdd vdd en sky130_fd_sc_hd__buf_2",
        "xring vdd 0 0 sel vctrl vbias band3 band2 band1 band0 en n0 n4 ring",
        plate_conditions(refbuf=None),
        "xtap vdd 0 n0 clk tapbuf",
        "xbuf600 vdd 0 clk clk600 buffer",
        "cl600 clk600 0 0.2p",
    ]
    if divider:
        lines += [
            level_source("rst_n", "rst_n", setup.vdd),
            level_source("inj_en", "inj_en", setup.vdd),
            "xdivider vdd 0 clk n4 rst_n inj_en div3 fb divsel divider",
            "* mux select and fbgate input on the divider's sel, estimate",
            "csel divsel 0 35f",
            "xbuf200 vdd 0 div3 clk200 buffer",
            "cl200 clk200 0 0.2p",
        ]
    else:
        lines.append("cdiv clk 0 5f")
    return lines


def ring_frequency(setup, band, vctrl, cache):
    """Free-running frequency of the transistor ring, measured after its starving bias settles."""
    key = (band, round(vctrl, 5))
    if key in cache:
        return cache[key]
    stop = RING_START + (RING_CYCLES + 2) / 170e6
    body = "\n".join([
        *ring_deck_lines(setup, band, vctrl),
        f".tran 5p {stop:.4e} 0 10p",
        f".meas tran cycles trig v(clk) val={{vdd/2}} td={RING_START:.3e} rise=1 "
        f"targ v(clk) val={{vdd/2}} td={RING_START:.3e} rise={RING_CYCLES + 1}",
    ])
    text, _ = setup.run(setup.deck(f"ring_b{band}_{vctrl:.4f}", "* Ring frequency for the loop's fit", body, top=False))
    match = re.search(r"(?m)^cycles\s*=\s*([-+0-9.eE]+)", text)
    if not match:
        raise RunFailed(f"ring did not oscillate in band {band} at vctrl {vctrl:.4f} V")
    cache[key] = RING_CYCLES / float(match[1])
    say(f"ring band {band} at {vctrl:.4f} V: {cache[key] / 1e6:.2f} MHz")
    return cache[key]


def divider_delays(setup, band, vctrl):
    """Delays from clk to sel and div3 of the transistor divider, clocked by the free-running ring."""
    stop = RING_START + 3 * 12 / TARGET_HZ
    body = "\n".join([
        *ring_deck_lines(setup, band, vctrl, divider=True),
        ".save v(clk) v(divsel) v(div3)",
        f".tran 2p {stop:.4e} 0 5p",
        *wrdata_control("divider_delays.txt", "v(clk) v(divsel) v(div3)"),
    ])
    setup.run(setup.deck("divider_delays", "* Divider delays for the loop's fit", body, top=False))
    time_axis, table = edges.read_wrdata(setup.workdir / "divider_delays.txt", singlescale=True)
    late = time_axis >= RING_START
    time_axis, table = time_axis[late], table[late]
    half = setup.vdd / 2
    clk_rise = edges.crossings(time_axis, table[:, 0], half, "rising")
    clk_fall = edges.crossings(time_axis, table[:, 0], half, "falling")
    sel_rise = edges.crossings(time_axis, table[:, 1], half, "rising")
    sel_fall = edges.crossings(time_axis, table[:, 1], half, "falling")
    div3 = np.sort(np.concatenate([edges.crossings(time_axis, table[:, 2], half, kind) for kind in ("rising", "falling")]))
    clk_any = np.sort(np.concatenate([clk_rise, clk_fall]))
    # sel rises from n4 in the last cycle, before that cycle's rising clk edge, so its delay is
    # taken from the falling edge that starts the cycle, as the behavioural divider times it
    delays = {"divider_sel_rise_s": preceding_delay(clk_fall, sel_rise, "sel rise"),
              "divider_sel_fall_s": preceding_delay(clk_fall, sel_fall, "sel fall"),
              "divider_div3_s": preceding_delay(clk_any, div3, "div3")}
    say("divider delays (ps): " + ", ".join(f"{key} {value * 1e12:.1f}" for key, value in delays.items()))
    return delays


def preceding_delay(causes, effects, name):
    """Mean time from each effect back to the cause edge just before it."""
    causes = edges.checked_edges(causes, f"{name} clock", 2)
    effects = np.asarray(effects, dtype=float)
    effects = effects[effects > causes[0]]
    if effects.size == 0:
        raise edges.MeasurementError(f"no {name} edge after the first clock edge")
    index = np.searchsorted(causes, effects) - 1
    return float(np.mean(effects - causes[index]))


def measure_fit(setup):
    """Band, v600, gain and divider delays from quick transistor runs at the corner.

    The band search stands in for the logic's calibration: band by frequency at mid-window, then
    of the bands that hold 600 MHz inside the window the one whose v600 is nearest its middle.
    """
    cache = {}
    middle = 0.5 * (PRESET_LOW + PRESET_HIGH)
    low, high = 0, 15
    while low < high:
        band = (low + high) // 2
        if ring_frequency(setup, band, middle, cache) < TARGET_HZ:
            low = band + 1
        else:
            high = band
    best = None
    for candidate in ([low - 1, low] if low > 0 else [low]):
        at_low = ring_frequency(setup, candidate, PRESET_LOW, cache)
        at_high = ring_frequency(setup, candidate, PRESET_HIGH, cache)
        if at_low <= TARGET_HZ <= at_high:
            slope = (at_high - at_low) / (PRESET_HIGH - PRESET_LOW)
            v600 = PRESET_LOW + (TARGET_HZ - at_low) / slope
            if best is None or abs(v600 - middle) < abs(best[1] - middle):
                best = (candidate, v600, slope)
    if best is None:
        raise RunFailed(f"no band holds {TARGET_HZ / 1e6:.0f} MHz inside the preset window")
    band, v600, slope = best

    # refine v600 and take the local gain, since Kvco bends over the window
    for _ in range(2):
        v600 -= (ring_frequency(setup, band, v600, cache) - TARGET_HZ) / slope
    offset = 0.02
    kvco = (ring_frequency(setup, band, v600 + offset, cache) - ring_frequency(setup, band, v600 - offset, cache)) / (2 * offset)
    neighbour = band - 1 if band > 0 else band + 1
    step = ring_frequency(setup, band, middle, cache) / ring_frequency(setup, neighbour, middle, cache)
    band_step = step if neighbour < band else 1 / step
    fit = {"band": band, "v600_v": v600, "kvco_hz_per_v": kvco, "band_step": band_step,
           "icp_a": 150e-6, "cloop_f": 5e-12}
    fit.update(divider_delays(setup, band, v600))
    say(f"fit: band {band}, v600 {v600:.4f} V ({ring_frequency(setup, band, v600, cache) / 1e6:.2f} MHz), "
        f"kvco {kvco / 1e6:.0f} MHz/V, band step {band_step:.3f}; icp and cloop are the plan's values")
    return fit


def write_parameters(path, values):
    """One name and value a line, as the phase-domain model's parameter files."""
    pathlib.Path(path).write_text("".join(f"{name} {float(value):.9g}\n" for name, value in values.items()))


def read_parameters(path):
    values = {}
    for number, line in enumerate(pathlib.Path(path).read_text().splitlines(), 1):
        line = line.split("#")[0].strip()
        if not line:
            continue
        fields = line.split()
        try:
            if len(fields) != 2:
                raise ValueError
            values[fields[0]] = float(fields[1])
        except ValueError:
            raise RunFailed(f"{path}:{number}: expected a name and a number, not {line!r}") from None
    if "band" in values:
        values["band"] = int(round(values["band"]))
    return values


def window_message(result):
    """The measured window's errors and how far its first error lies from the settled one."""
    first, last = result["window"]
    return (f"measured window, pairs {first} to {last - 1} (ps): "
            f"{[round(float(value) * 1e12, 1) for value in result['window_errors_s']]}; first "
            f"{result['window_offset_s'] * 1e12:.2f} ps from the settled {result['window_static_s'] * 1e12:.2f} ps")


def print_figures(result, started, cpu_started, extra=()):
    errors = result["errors_s"]
    say(f"errors per period (ps): {[round(float(value) * 1e12, 1) for value in errors]}")
    say(window_message(result) + "; spur and power over the same window")
    say(f"ring cycles per period: {result['counts'].tolist()}")
    say(f"reference {result['step_s'] * 1e12:.0f} ps late at pair {result['step_period']}: error moved "
        f"{result['step_jump_s'] * 1e12:.1f} ps, next error {result['step_correction_s'] * 1e12:+.1f} ps from before, "
        f"vctrl {result['step_vctrl_v'] * 1e3:+.2f} mV")
    figures = [
        ("locked", int(result["locked"])),
        ("spur_dbc", f"{result['spur_dbc']:.2f}"),
        ("power_mw", f"{result['power_mw']:.3f}"),
        *extra,
        ("first_error_ps", f"{errors[0] * 1e12:.1f}"),
        ("window_offset_ps", f"{result['window_offset_s'] * 1e12:.2f}"),
        ("window_static_ps", f"{result['window_static_s'] * 1e12:.2f}"),
        ("trim_code", result["trim"]),
        ("last_error_ps", f"{errors[-1] * 1e12:.1f}"),
        ("step_jump_ps", f"{result['step_jump_s'] * 1e12:.1f}"),
        ("step_correction_ps", f"{result['step_correction_s'] * 1e12:.2f}"),
        ("step_sign_ok", int(result["step_sign_ok"])),
        ("start_band", result["start_band"]),
        ("start_vctrl_v", f"{result['start_vctrl_v']:.5f}"),
        ("end_vctrl_v", f"{result['vctrl_end_v']:.5f}"),
    ]
    if "settle_errors_s" in result:
        say(f"settling run errors (ps): {np.round(np.asarray(result['settle_errors_s']) * 1e12, 1).tolist()}")
        say(f"vctrl at the settling run's release {result['release_offset_v'] * 1e3:+.2f} mV from the preset tap")
        figures += [
            ("cosim", int(result["cosim"])),
            ("start_code", result["start_code"]),
            ("settle_vctrl_v", f"{result['settle_vctrl_v']:.5f}"),
            ("settle_periods", result["settle_periods"]),
            ("settle_last_error_ps", f"{result['settle_errors_s'][-1] * 1e12:.1f}"),
            ("settle_residual_ps", f"{result['settle_residual_s'] * 1e12:.2f}"),
            ("settle_static_ps", f"{result['settle_static_s'] * 1e12:.1f}"),
            ("reconnect_mv", f"{result['reconnect_v'] * 1e3:.2f}"),
            ("settle_wall_s", f"{result['settle_wall_s']:.0f}"),
            ("settle_cpu_s", f"{result['settle_cpu_s']:.0f}"),
            ("calibration_cpu_s", f"{result['calibration_cpu_s']:.0f}"),
        ]
    figures += [
        ("transistor_wall_s", f"{result['transistor_wall_s']:.0f}"),
        ("transistor_cpu_s", f"{result['transistor_cpu_s']:.0f}"),
    ]
    print_lines(figures, started, cpu_started)


def print_lines(figures, started, cpu_started):
    """Print each figure as name = value, then the bench's wall and CPU time."""
    figures = list(figures) + [("bench_wall_s", f"{time.time() - started:.0f}"),
                               ("bench_cpu_s", f"{children_cpu() - cpu_started:.0f}")]
    for name, value in figures:
        print(f"{name} = {value}", flush=True)


def side_setup(setup):
    """A Setup of its own on the same files, for runs beside the characterisation."""
    side = spice.Setup(setup.workdir, setup.corner, setup.vdd, setup.temp, setup.header_lines, setup.netlist_lines)
    side.parameters = dict(setup.parameters)
    return side


def open_loop_restart(setup, band, v600):
    """The ring released from the wait at the mux at v600 with the loop open."""
    return restart.release_run(side_setup(setup), band, v600, say, name="restart_v600")


def lock_point(released, slope, target):
    """vctrl at which the loop settles to the error target, from an open-loop restart and the
    free ring's slope in Hz per volt.

    The ring held at v600 and injected settles tens to hundreds of ps off the reference (-93 ps
    at tt, -219 ps at ss on the extracted ring), so v600 is not the transistor loop's lock
    point. The free ring's slope is 10 to 15 % below the injected ring's, which the open-loop
    runs also leave the pump, hold switch and preset out of, and the closed loop settled within
    0.08, 0.45 and 0.48 mV of this point at tt, ss and ff, closer at tt and ss than the line
    through a second restart (0.9, 1.8 and 0.2 mV).
    """
    if not slope > 0:
        raise RunFailed(f"a ring slope of {slope / 1e6:.1f} MHz/V gives no lock point")
    rate = -RATIO * slope / TARGET_HZ ** 2
    volts = released["vctrl_v"] + (target - released["settled_error_s"]) / rate
    return min(max(volts, VCTRL_LOW), VCTRL_HIGH)


def early_run(setup, partial, tuned, time_step=TIME_STEP):
    """The transistor run as soon as the ring and the pump are measured.

    The logic's trim search runs on that part of the fit, the rest of it typical, since the
    static error it trims depends on the pump and the arbiter alone. The open-loop restart gives
    the lock point.
    """
    folder = setup.workdir / "early_fit"
    folder.mkdir(exist_ok=True)
    model_run.params.write(folder / "model.params", partial,
                           ["ring, pump and arbiter measured at the corner, the rest typical, for the early trim search"])
    trim = model_run.trim_search(folder / "model.params")
    say(f"the logic's trim search on the ring, pump and arbiter ends at code {trim:+d}")
    released = tuned["restart"].result()
    static = equations.static_error(partial, trim)
    start = lock_point(released, tuned["slope"], static)
    say(f"open-loop settled error {released['settled_error_s'] * 1e12:.1f} ps at {released['vctrl_v']:.5f} V, so "
        f"{static * 1e12:.1f} ps at {start:.5f} V on the ring's slope; restart's first-period error "
        f"{released['restart_error_s'] * 1e12:.1f} ps")
    result = locked_run(side_setup(setup), tuned["band"], start, time_step, trim)
    result.update(released=released, restart_cpu_s=released["cpu_s"])
    return result


def model_loop(setup, logic_root, time_step=TIME_STEP, side_by_side=True):
    """The loop bench: the model fitted at the corner without its noise runs, the transistor run
    with the trim of the logic's search, and the model against its phase step.

    By default an open-loop restart runs beside the characterisation once the band is known, and
    the transistor run starts once the ring and the pump are measured (early_run), while the rest
    of the characterisation goes on beside it. The trim search on the whole fit is printed
    against the code taken. In turn (side_by_side false), the co-simulated settling run comes
    after the characterisation and the transistor run starts from its vctrl.
    """
    pool = concurrent.futures.ThreadPoolExecutor(max_workers=2)
    tuned, early = {}, []

    def after_tuning(band, v600, slope):
        if side_by_side:
            tuned.update(band=band, slope=slope, restart=pool.submit(open_loop_restart, setup, band, v600))

    def after_pump(partial):
        if side_by_side:
            early.append(pool.submit(early_run, setup, partial, tuned, time_step))

    try:
        fit, extra, notes = model_run.characterise(setup, noise=False, after_tuning=after_tuning,
                                                   after_pump=after_pump)
        model_run.save_fit(setup.workdir, fit, extra, notes)
        characterised = setup.cpu_seconds
        band = int(extra["band"])
        whole = model_run.trim_search(setup.workdir / "model.params")
        say(f"the logic's trim search on the whole fit ends at code {whole:+d}")
        if side_by_side:
            result = early[0].result()
        else:
            result = run_loop(setup, settling_fit(setup, fit, extra), time_step, logic_root=logic_root, trim=whole)
            result.update(released=None, restart_cpu_s=0.0)
    finally:
        pool.shutdown(wait=True)
    trim = result["trim"]
    if trim != whole:
        say(f"the transistor run took code {trim:+d}, the search on the whole fit {whole:+d}")

    # compare the model with the transistor run's step
    errors = compare.checked_errors(result["errors_s"], "transistor errors")
    model_run.save_step(setup.workdir, errors, result["naturals_s"], STEP_DELAY, result["step_period"], trim)
    value = model_run.step_figures(setup.workdir, fit, band)
    figures = [("step_error_pct", f"{value:.2f}"), ("trim_whole_fit", whole)]

    # the restart at v600 is the restart bench's run, so the loop gives its figures at the corners
    released = result["released"]
    if released is not None:
        figures += [("restart_error_ps", f"{released['restart_error_s'] * 1e12:.2f}"),
                    ("restart_error_abs_ps", f"{abs(released['restart_error_s']) * 1e12:.2f}"),
                    ("restart_count_ok", int(np.all(np.asarray(released["counts"]) == RATIO)))]
    return result, figures + [("characterise_cpu_s", f"{characterised:.0f}"),
                              ("restart_cpu_s", f"{result['restart_cpu_s']:.0f}")]


def settling_fit(setup, fit, extra):
    """The fit that the settling run takes: the measured slope, since its ring is linear about
    v600, and the divider's delays at the lock point."""
    band = int(extra["band"])
    handed = dict(fit, band=band, v600_v=extra["v600_v"], start_v=extra["v600_v"],
                  kvco_hz_per_v=extra["kvco_measured_hz_per_v"])
    handed.update(divider_delays(setup, band, extra["v600_v"]))
    return handed


def settle_bench(setup, logic_root, started, cpu_started):
    """The co-simulated settling run alone, from the preset code and the logic's trim, with its figures."""
    fit, extra, notes = model_run.characterise(setup, noise=False)
    model_run.save_fit(setup.workdir, fit, extra, notes)
    band = int(extra["band"])
    trim = model_run.trim_search(setup.workdir / "model.params")
    say(f"the logic's trim search on the fit ends at code {trim:+d}")

    settle = settling_run(setup, settling_fit(setup, fit, extra), SETTLE_TIME_STEP, logic_root=logic_root, trim=trim)
    errors = np.asarray(settle["errors_s"])
    figures = [
        ("cosim", int(settle["cosim"])),
        ("count_ok", int(np.all(settle["counts"] == RATIO))),
        ("last_error_abs_ps", f"{abs(errors[-1]) * 1e12:.1f}"),
        ("first_error_ps", f"{errors[0] * 1e12:.1f}"),
        ("static_ps", f"{settle['static_s'] * 1e12:.1f}"),
        ("residual_ps", f"{settle['residual_s'] * 1e12:.2f}"),
        ("periods", settle["periods"]),
        ("band", band),
        ("code", settle["code"]),
        ("trim_code", trim),
        ("release_offset_mv", f"{settle['release_offset_v'] * 1e3:.2f}"),
        ("reconnect_mv", f"{settle['reconnect_v'] * 1e3:.2f}"),
        ("vctrl_v", f"{settle['vctrl_v']:.5f}"),
        ("run_cpu_s", f"{settle['cpu_s']:.0f}"),
    ]
    print_lines(figures, started, cpu_started)


def main():
    parser = argparse.ArgumentParser(description="Thalm closed loop in ngspice")
    parser.add_argument("mode", choices=["loop", "settle", "dev"])
    parser.add_argument("--corner", default=None, choices=sorted(CORNERS),
                        help="run outside signoff at this corner (loop) or the corner of a dev run")
    parser.add_argument("--transistor", default="", help="dev: blocks on transistors, comma separated, or all")
    parser.add_argument("--workdir", default="build/dev_loop")
    parser.add_argument("--time-step", type=float, default=TIME_STEP, help="transient step in seconds")
    parser.add_argument("--logic", default=None,
                        help="tree whose rtl/ and tb/cosim/ hold the logic to co-simulate in the settling run "
                             "(loop: this tree unless given; dev: smooth sources unless given)")
    parser.add_argument("--transistor-from", type=float, default=None,
                        help="loop: skip the settling run and start the transistor run at this vctrl")
    parser.add_argument("--fit", default=None,
                        help="read the fit from this parameter file instead of fitting the model (no model comparison)")
    parser.add_argument("--trim", type=int, default=0, help="trim code of both runs with --fit, -16 to 15")
    parser.add_argument("--start-error", type=float, default=START_ERROR,
                        help="error a period that the preset code aims for, negative when the ring is fast (s)")
    parser.add_argument("--in-turn", action="store_true",
                        help="loop: start the transistor run from the settling run's vctrl, after it")
    parser.add_argument("--vdd", type=float, default=None, help="outside signoff: supply in place of the corner's")
    parser.add_argument("--temp", type=float, default=None, help="outside signoff: temperature in place of the corner's")
    arguments = parser.parse_args()

    started, cpu_started = time.time(), children_cpu()
    if arguments.mode in ("loop", "settle") and arguments.corner is None:
        setup = Setup.from_signoff()
    else:
        setup = Setup.development(ROOT / arguments.workdir / (arguments.corner or "tt"), arguments.corner or "tt")
        setup.at(arguments.vdd, arguments.temp)
    say(f"corner {setup.corner}, {setup.vdd} V, {setup.temp} C, in {setup.workdir}")
    logic_root = arguments.logic if arguments.logic is not None else (ROOT if arguments.mode != "dev" else None)

    # the settling run from the preset with the logic co-simulated, outside the sign-off run
    if arguments.mode == "settle":
        settle_bench(setup, logic_root, started, cpu_started)
        return

    # the loop bench itself: the model's fit, both runs and the comparison
    if arguments.mode == "loop" and not arguments.fit and arguments.transistor_from is None:
        result, extra = model_loop(setup, logic_root, arguments.time_step, side_by_side=not arguments.in_turn)
        print_figures(result, started, cpu_started, extra)
        return

    if arguments.fit:
        fit = read_parameters(arguments.fit)
        say(f"fit read from {arguments.fit}")
    else:
        fit = measure_fit(setup)
        write_parameters(setup.workdir / "fit.params", fit)

    # run one settling-type run with the named blocks on transistors
    if arguments.mode == "dev":
        chosen = BLOCKS if arguments.transistor == "all" else [name for name in arguments.transistor.split(",") if name]
        unknown = [name for name in chosen if name not in BLOCKS]
        if unknown:
            raise RunFailed(f"unknown blocks: {', '.join(unknown)}")
        behavioural = [block for block in BLOCKS if block not in chosen and (BEHAVIOURAL / (block + ".spice")).exists()]
        check_fit(fit)
        settle = settling_run(setup, fit, arguments.time_step, "dev", behavioural, logic_root, arguments.trim,
                              arguments.start_error)
        say(f"settled vctrl {settle['vctrl_v']:.5f} V in {settle['wall_s']:.0f} s, {settle['cpu_s']:.0f} s of CPU")
        return

    if arguments.transistor_from is not None:
        locked = transistor_run(setup, int(parameter(fit, "band")), arguments.transistor_from, arguments.time_step,
                                trim=arguments.trim)
        say(f"errors per period (ps): {[round(float(value) * 1e12, 1) for value in locked['errors_s']]}")
        for name in ("locked", "spur_dbc", "power_mw", "window_offset_s", "window_static_s", "step_jump_s",
                     "step_correction_s", "step_vctrl_v", "step_sign_ok", "wall_s", "cpu_s"):
            print(f"transistor_{name} = {float(locked[name]):.6g}")
        return
    result = run_loop(setup, fit, arguments.time_step, logic_root, trim=arguments.trim,
                      start_vctrl=None if arguments.in_turn else float(parameter(fit, "v600_v")))
    print_figures(result, started, cpu_started)


if __name__ == "__main__":
    try:
        main()
    except (RunFailed, edges.MeasurementError, compare.CompareError, model_run.params.ParamsError) as error:
        print(f"loop: error: {error}", file=sys.stderr)
        sys.exit(1)
