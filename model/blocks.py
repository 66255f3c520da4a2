"""Block measurements at the corner for the model fit"""

import math
import pathlib
import re

import numpy as np

from measure import edges, phasenoise
from measure.edges import MeasurementError
from .spice import (TOP, RunFailed, bench_config, code_sources, figures, level_source, plate_conditions, subcircuit_ports,
                    wrdata_control)

ROOT = pathlib.Path(__file__).resolve().parents[1]
TARGET_HZ = 600e6
VMID = 0.85
WINDOW = (0.5, 1.2)
SETTLE_S = 30e-9
TIMESTEP_SCALE = [1.0]
# Every deck of a Setup selects KLU, which .noise does not run with, so noise decks take the sparse solver again
NOISE_SOLVER = ".option sparse"

# The band search meets the slowest band, under 180 MHz at ss, 1.71 V, -40 C, while the sweep
# stays in the bands around 600 MHz, whose bottom ends are over 400 MHz.
SEARCH_SLOWEST_HZ = 170e6
SWEEP_SLOWEST_HZ = 300e6


def step(seconds):
    """Largest time step of a transient, scaled for the time step check."""
    return seconds * TIMESTEP_SCALE[0]


def band_bits(prefix="bit"):
    return " ".join(f"{prefix}{bit}=0" for bit in (3, 2, 1, 0))


def band_sources():
    return [f"vband{bit} band{bit}_in 0 {{bit{bit}*vdd}}\nxband{bit} band{bit}_in 0 0 vdd vdd band{bit} sky130_fd_sc_hd__buf_2"
            for bit in (3, 2, 1, 0)]


def alter_band(band):
    return [f"alterparam bit{bit} = {(band >> bit) & 1}" for bit in (3, 2, 1, 0)]


# Ring tuning

def ring_core_lines():
    """Bias, refbuf, ring and tap buffer, with vctrl through about 10 kOhm from vctl_src."""
    return [
        "xrctl vctl_src vctrl 0 sky130_fd_pr__res_xhigh_po_0p35 l=1.8",
        "ven en_in 0 pwl(0 0 1n 0 1.05n {vdd})",
        "xen en_in 0 0 vdd vdd en sky130_fd_sc_hd__buf_2",
        "xbias vdd 0 bias_en ibias vbias bias",
        "xrefbuf vdd 0 ref_in vctrl vbias band3 band2 band1 band0 ref refbuf",
        "xring vdd 0 ref sel vctrl vbias band3 band2 band1 band0 en n0 n4 ring",
        "xtap vdd 0 n0 clk tapbuf",
        plate_conditions(),
    ]


def ring_lines(control):
    """Free-running ring with its loads; control is the line of the source vctl_src."""
    return [
        "vsup vdd 0 {vdd}",
        *band_sources(),
        level_source("bias_en", "bias_en", "{vdd}"),
        level_source("sel", "sel", 0),
        level_source("rst_n", "rst_n", "{vdd}"),
        level_source("inj_en", "inj_en", 0),
        "vrefin ref_in 0 0",
        control,
        *ring_core_lines(),
        "xfbgate vdd 0 n4 sel vdd fbg gate",
        "xdiv vdd 0 clk n4 rst_n inj_en div3 fb divsel divider",
        "xbuf600 vdd 0 clk clk600 buffer",
        "cl600 clk600 0 0.2p",
    ]


def ring_body(points, cycles=5, slowest_hz=SWEEP_SLOWEST_HZ):
    """Free-running ring with its loads, one transient a point, from the operating point.

    Each transient holds cycles + 2 cycles of a ring at slowest_hz after the settling time.
    """
    stop = SETTLE_S + (cycles + 2) / slowest_hz
    lines = [f".param vctl={VMID} {band_bits()}", *ring_lines("vctl vctl_src 0 {vctl}"), ".control"]
    for index, (band, vctrl) in enumerate(points):
        lines += alter_band(band) + [
            f"alterparam vctl = {vctrl:.4f}",
            "reset",
            f"tran 5p {stop:.4e} 0 {step(25e-12):.3e}",
            f"let ta = -1",
            f"let tb = -1",
            f"meas tran ta when v(n4)={{vdd/2}} rise=1 td={SETTLE_S:.3e}",
            f"meas tran tb when v(n4)={{vdd/2}} rise={cycles + 1} td={SETTLE_S:.3e}",
            f"if ta > 0 and tb > ta",
            f" let f = {cycles} / (tb - ta)",
            f" echo \"ring_{index} = $&f\"",
            "end",
            "destroy all",
        ]
    lines += [".endc"]
    return "\n".join(lines)


def ring_frequencies(setup, points, name, slowest_hz=SWEEP_SLOWEST_HZ):
    """Frequency of the transistor ring at each (band, vctrl), from 30 ns after enable."""
    text, _ = setup.run(setup.deck(name, "* Ring tuning for the model", ring_body(points, slowest_hz=slowest_hz)))
    result = []
    for index, (band, vctrl) in enumerate(points):
        match = re.findall(rf"(?m)^ring_{index} = ([-+0-9.eE]+)\s*$", text)
        if not match:
            raise RunFailed(f"ring did not oscillate in band {band} at vctrl {vctrl:.3f} V; see {name}.log")
        result.append(float(match[-1]))
    return result


# Ring's response to a vctrl step

LAG_STEP_AT = 45e-9
LAG_STEP_V = 0.03
LAG_SETTLE_S = 30e-9
LAG_STOP = 105e-9


def ring_lag_body(band, vctrl):
    """Free-running ring as for the tuning, with vctrl stepped up once the bias has settled."""
    bits = " ".join(f"bit{bit}={(band >> bit) & 1}" for bit in (3, 2, 1, 0))
    control = (f"vctl vctl_src 0 pwl(0 {vctrl:.4f} {LAG_STEP_AT:.4e} {vctrl:.4f} "
               f"{LAG_STEP_AT + 50e-12:.4e} {vctrl + LAG_STEP_V:.4f})")
    return "\n".join([
        f".param {bits}",
        *ring_lines(control),
        ".save v(clk)",
        f".tran 5p {LAG_STOP:.4e} 0 {step(10e-12):.3e}",
        *wrdata_control("ring_lag.txt", "v(clk)"),
    ])


def ring_lag(edges_s, step_at, settle_s=LAG_SETTLE_S, start_s=SETTLE_S, minimum=6):
    """Lag of the ring's phase behind an instant response to a control step, in seconds.

    Straight lines through the edge times before the step and settle_s after it give the two
    frequencies and the phase at the step. A ring that followed the step at once would keep
    the late line's phase from the step on, and the cycles it falls behind that, over the
    change in frequency, are the lag. For a first-order response this is its time constant.
    """
    edges_s = np.asarray(edges_s, dtype=float)
    if edges_s.ndim != 1 or not np.all(np.isfinite(edges_s)) or np.any(np.diff(edges_s) <= 0):
        raise RunFailed("ring lag: edge times must be finite and rising")
    index = np.arange(edges_s.size)
    before = (edges_s >= start_s) & (edges_s < step_at)
    after = edges_s > step_at + settle_s
    if before.sum() < minimum or after.sum() < minimum:
        raise RunFailed(f"ring lag: {before.sum()} edges before the step and {after.sum()} after it, "
                        f"{minimum} of each needed")
    period0, start0 = np.polyfit(index[before], edges_s[before], 1)
    period1, start1 = np.polyfit(index[after], edges_s[after], 1)
    f0, f1 = 1 / period0, 1 / period1
    if abs(f1 / f0 - 1) < 1e-3:
        raise RunFailed(f"ring lag: the step moved the ring by {(f1 / f0 - 1) * 100:.3f} %, too little to time")
    cycles_at_step = (step_at - start0) * f0
    return float((cycles_at_step - f1 * (step_at - start1)) / (f1 - f0))


def measure_ring_lag(setup, band, vctrl):
    setup.run(setup.deck("ring_lag", "* Ring response to a vctrl step for the model", ring_lag_body(band, vctrl)))
    time_axis, table = edges.read_wrdata(setup.workdir / "ring_lag.txt", singlescale=True)
    falling = edges.crossings(time_axis, table[:, 0], setup.vdd / 2, "falling")
    return ring_lag(falling, LAG_STEP_AT)


def fit_tuning(volts, hertz, band=None):
    """vctrl at 600 MHz and the slope there, from a quadratic through a band's points."""
    volts, hertz = np.asarray(volts, dtype=float), np.asarray(hertz, dtype=float)
    if volts.size < 3 or volts.size != hertz.size or not np.all(np.isfinite(hertz)) or np.any(hertz <= 0):
        raise RunFailed(f"band {band}: {volts.size} tuning points, at least 3 finite frequencies needed")
    curve = np.polyfit(volts, hertz, 2)
    roots = [root.real for root in np.roots(curve - np.array([0, 0, TARGET_HZ]))
             if abs(root.imag) < 1e-12 and WINDOW[0] <= root.real <= WINDOW[1]]
    if len(roots) != 1:
        raise RunFailed(f"band {band}: tuning fit crosses 600 MHz {len(roots)} times in the window")
    v600 = roots[0]
    slope = float(np.polyval(np.polyder(curve), v600))
    if slope <= 0:
        raise RunFailed(f"band {band}: tuning slope {slope:.3g} Hz/V at v600 is not positive")
    return float(v600), slope


class Tuning:
    def __init__(self):
        self.table = {}

    def add(self, points, values):
        for point, value in zip(points, values):
            self.table[point] = value

    def at(self, band, vctrl):
        return self.table[(band, round(vctrl, 4))]


def measure_tuning(setup, say, neighbour_ends=True):
    """Band that holds 600 MHz nearest mid-window, its v600 and Kvco, and its neighbours.

    Without neighbour_ends the neighbours are measured at mid-window only, enough for the band
    step.
    """
    tuning = Tuning()

    # search the band at mid-window
    low, high = 0, 15
    while low < high:
        band = (low + high + 1) // 2
        point = [(band, VMID)]
        (frequency,) = ring_frequencies(setup, point, f"ring_search_b{band}", SEARCH_SLOWEST_HZ)
        tuning.add(point, [frequency])
        say(f"ring band {band} at {VMID} V: {frequency / 1e6:.1f} MHz")
        if frequency <= TARGET_HZ:
            low = band
        else:
            high = band - 1
    below = low

    # pick the nearer of the two bands around 600 MHz
    candidates = [band for band in (below, below + 1) if 0 <= band <= 15]
    missing = [(band, VMID) for band in candidates if (band, VMID) not in tuning.table]
    if missing:
        tuning.add(missing, ring_frequencies(setup, missing, "ring_candidates", SEARCH_SLOWEST_HZ))
    band = min(candidates, key=lambda item: abs(math.log(tuning.at(item, VMID) / TARGET_HZ)))

    # sweep the band and its neighbours
    neighbours = [item for item in (band - 1, band + 1) if 0 <= item <= 15]
    points = [(band, WINDOW[0]), (band, WINDOW[1])]
    points += [(item, VMID) for item in neighbours if (item, VMID) not in tuning.table]
    if neighbour_ends:
        points += [(item, end) for item in neighbours for end in WINDOW]
    tuning.add(points, ring_frequencies(setup, points, "ring_sweep"))
    ends = [tuning.at(band, end) for end in WINDOW]
    if not ends[0] <= TARGET_HZ <= ends[1]:
        raise RunFailed(f"band {band} spans {ends[0] / 1e6:.1f} to {ends[1] / 1e6:.1f} MHz, not 600 MHz")

    # refine v600 with one more point
    volts = np.array([WINDOW[0], VMID, WINDOW[1]])
    hertz = np.array([tuning.at(band, v) for v in volts])
    guess = float(np.interp(TARGET_HZ, hertz, volts))
    guess = round(min(max(guess, WINDOW[0] + 0.02), WINDOW[1] - 0.02), 4)
    if abs(guess - VMID) > 0.02:
        point = [(band, guess)]
        tuning.add(point, ring_frequencies(setup, point, "ring_refine"))

    # fit a quadratic through the band's points
    volts = sorted(v for b, v in tuning.table if b == band)
    v600, slope = fit_tuning(volts, [tuning.at(band, v) for v in volts], band)
    return band, v600, slope, tuning


# Detector and pump

# The pump's charge per ps grows for short pulses (about 13 % more at 50 ps than at 200 ps
# at tt), so the gain is taken at the size of the loop's own errors.
PUMP_STEP = 50e-12


def detector_pump_lines(vctrl):
    """Gates, detector and pump with the hold switch closed onto a held vctrl."""
    return [
        "vsup vdd 0 {vdd}",
        level_source("en", "en", "{vdd}"),
        level_source("hold_n", "hold_n", "{vdd}"),
        level_source("cmp_en", "cmp_en", "{vdd}"),
        level_source("sel", "sel", "{vdd}"),
        *[f"vtrim{bit} trim{bit}_in 0 {{t{bit}*vdd}}\nxtrim{bit} trim{bit}_in 0 0 vdd vdd trim{bit} sky130_fd_sc_hd__buf_2"
          for bit in (4, 3, 2, 1, 0)],
        "xbias vdd 0 en ibias vbias bias",
        f"vhold vhold 0 {vctrl:.4f}",
    ]


def pump_body(vctrl):
    # The first pair sets the detector's state after the operating point; the second is measured.
    lines = [
        ".param dt=0 fb2=1 t4=0 t3=0 t2=0 t1=0 t0=0",
        *detector_pump_lines(vctrl),
        "vref refsrc 0 pwl(0 0 1n 0 1.25n {vdd} 3.25n {vdd} 3.5n 0 6n 0 6.25n {vdd} 8.25n {vdd} 8.5n 0)",
        "vfb fbsrc 0 pwl(0 0 {1n+dt} 0 {1.25n+dt} {vdd} {1.85n+dt} {vdd} {2.1n+dt} 0",
        "+ {6n+dt} 0 {6.25n+dt} {vdd*fb2} {6.85n+dt} {vdd*fb2} {7.1n+dt} 0)",
        "xrref refsrc refin 0 sky130_fd_pr__res_high_po_0p35 l=1.1",
        "xrfb fbsrc fbin 0 sky130_fd_pr__res_high_po_0p35 l=1.1",
        "xrefgate vdd 0 refin cmp_en vdd refg gate",
        "xfbgate vdd 0 fbin sel cmp_en fbg gate",
        "xpfd vdd 0 refg fbg ibias up dn upb dnb miss pfd",
        "xarbiter vdd 0 refg fbg early arbiter",
        "xlockwin vdd 0 refg fbg vbias in_window lockwin",
        "xpump vdd 0 up dn upb dnb en hold_n trim4 trim3 trim2 trim1 trim0 ibias pout vhold vguard pump",
        "xhold vdd 0 pout vhold hold_n vguard hold",
        ".nodeset v(xpump.dump)=0.9 v(xpump.cz)=0.9 v(vguard)=0.9 v(xpump.ob)=0.75 v(xpump.oa)=0.75",
        ".control",
    ]
    cases = [("zero", 0, 1, 0), ("late", PUMP_STEP, 1, 0), ("early", -PUMP_STEP, 1, 0), ("trim", 0, 1, 8),
             ("nofb", 0, 0, 0)]
    for name, dt, fb2, trim in cases:
        lines += [f"alterparam dt = {dt:.4e}", f"alterparam fb2 = {fb2}", f"alterparam t3 = {1 if trim else 0}",
                  "reset", f"tran 5p 25.1n 0 {step(10e-12):.3e}",
                  "meas tran q integ i(vhold) from=5n to=25n",
                  f"echo \"q_{name} = $&q\""]
        if name == "zero":
            lines += ["meas tran uptime integ v(up) from=5n to=25n",
                      "let width = uptime / v(vdd)[0]", "echo \"reset_width = $&width\""]
        if name == "nofb":
            lines += ["meas tran uptime integ v(up) from=5n to=25n",
                      "let width = uptime / v(vdd)[0]", "echo \"bound_width = $&width\"",
                      "meas tran tset when v(xpfd.r4)={vdd/2} fall=1 from=5n",
                      "meas tran texpire when v(xpfd.expire)={vdd/2} rise=1 from=5n",
                      "let window = texpire - tset", "echo \"bound_window = $&window\""]
        lines += ["destroy all"]
    lines += [".endc"]
    return "\n".join(lines)


def measure_pump(setup, vctrl):
    """Pump current, UP/DN mismatch, trim step, reset pulse and pulse bound at vctrl."""
    text, _ = setup.run(setup.deck("pump", "* Detector and pump charge for the model", pump_body(vctrl)))
    values = figures(text, ["q_zero", "q_late", "q_early", "q_trim", "q_nofb", "reset_width", "bound_width",
                            "bound_window"])

    return fit_pump(values)


def fit_pump(values):
    """Pump figures from the charges of the measured pair.

    i(vhold) is the current the pump pushes into the held node, so feedback late by
    PUMP_STEP adds the UP current times the step, and feedback early takes off the DN current.
    """
    up = (values["q_late"] - values["q_zero"]) / PUMP_STEP
    down = (values["q_zero"] - values["q_early"]) / PUMP_STEP
    if not (up > 0 and down > 0):
        raise RunFailed(f"pump current has the wrong sign: up {up:.3g} A, down {down:.3g} A")
    icp = 0.5 * (up + down)
    reset = values["reset_width"]
    if not 20e-12 < reset < 2e-9:
        raise RunFailed(f"reset pulse of {reset:.3g} s is out of range")
    if not 50e-12 < values["bound_window"] < values["bound_width"]:
        raise RunFailed(f"bound window of {values['bound_window']:.3g} s is not within the bounded pulse "
                        f"of {values['bound_width']:.3g} s")
    return {
        "icp_a": icp,
        "up_a": up,
        "down_a": down,
        "reset_s": reset,
        "pump_mismatch": values["q_zero"] / (icp * reset),
        "trim_step": (values["q_trim"] - values["q_zero"]) / (8 * icp * reset),
        "bound_s": values["bound_width"],
        "bound_window_s": values["bound_window"],
        "offset_charge_c": values["q_zero"],
    }


def pump_noise_body(vctrl):
    lines = [
        NOISE_SOLVER,
        ".param t4=0 t3=0 t2=0 t1=0 t0=0",
        *detector_pump_lines(vctrl),
        level_source("up", "up", "{vdd}"),
        level_source("dn", "dn", "{vdd}"),
        level_source("upb", "upb", 0),
        level_source("dnb", "dnb", 0),
        "xpump vdd 0 up dn upb dnb en hold_n trim4 trim3 trim2 trim1 trim0 ibias pout vhold vguard pump",
        "xhold vdd 0 pout vhold hold_n vguard hold",
        "vnoisein nin 0 dc 0 ac 1",
        "rnoisein nin 0 1k",
        "hsense nout 0 vhold 1",
        "rsense nout 0 1g",
        ".nodeset v(xpump.dump)=0.9 v(xpump.cz)=0.9 v(vguard)=0.9 v(xpump.ob)=0.75 v(xpump.oa)=0.75",
        ".control",
        "noise v(nout) vnoisein dec 10 1k 10g",
        "setplot noise1",
        "wrdata pump_noise.txt onoise_spectrum",
        ".endc",
    ]
    return "\n".join(lines)


def measure_pump_noise(setup, vctrl):
    """White and flicker current noise of the pump with UP and DN both on (A^2/Hz, A^2)."""
    setup.run(setup.deck("pump_noise", "* Pump output noise for the model", pump_noise_body(vctrl)))
    frequency, density = phasenoise.read_noise_density(setup.workdir / "pump_noise.txt")
    return phasenoise.fit_noise_density(frequency, density)


# Injection delay against the natural edge's lead

INJECTION_PERIOD = 20e-9
INJECTION_FIRST_RISE = 5e-9
# Each step lengthens one reference period against the ring, which runs on at v600 with the loop
# open, so every period's lead differs. The ring's own error at v600 can be 100 ps either way,
# so the steps reach 150 ps on both sides, and they alternate in sign so that the reference
# returns to its grid.
INJECTION_STEPS = (150e-12, -150e-12, 100e-12, -100e-12, 50e-12, -50e-12, 25e-12, -25e-12, 0.0, 75e-12, -75e-12)
INJECTION_FIRST_STEP = 4
INJECTION_RANGE_S = 100e-12
INJECTION_FIT_SPAN = 150e-12


def stepped_reference(first_rise, period, moves, sharpness):
    """ref_in as a smooth square wave whose rising ref edges (falling ref_in) move by the given
    (edge index, delay) steps; each step is made a quarter period ahead of its edge, where
    ref_in is flat."""
    delay = " + ".join(f"{shift:.4e} * 0.5 * (1 + tanh((time - {first_rise + (index - 0.25) * period:.6e}) / {period / 40:.4e}))"
                       for index, shift in moves) or "0"
    return (f"bref ref_src 0 v = {{vdd}} * 0.5 * (1 - tanh({sharpness:.1f} * sin(2 * pi * (time - {first_rise:.4e}"
            f" - ({delay})) / {period:.4e})))")


def injected_ring_lines(band, vctrl, reference, release):
    """Ring, refbuf, tapbuf, divider, gates and output buffers with injection on, as after a restart."""
    return [
        f".param {band_bits()}",
        "vsup vdd 0 {vdd}",
        *band_sources(),
        level_source("bias_en", "bias_en", "{vdd}"),
        level_source("inj_en", "inj_en", "{vdd}"),
        level_source("cmp_en", "cmp_en", "{vdd}"),
        f"vrst rst_src 0 pwl(0 0 {release:.4e} 0 {release + 100e-12:.4e} {{vdd}})",
        "xrst rst_src 0 0 vdd vdd rst_n sky130_fd_sc_hd__buf_2",
        reference,
        "rref ref_src ref_in 100",
        f"vctl vctl_src 0 {vctrl:.4f}",
        *ring_core_lines(),
        "xdiv vdd 0 clk n4 rst_n inj_en div3 fb sel divider",
        "xrefgate vdd 0 ref cmp_en vdd refg gate",
        "xfbgate vdd 0 n4 sel cmp_en fbg gate",
        "xbuf600 vdd 0 clk clk600 buffer",
        "xbuf200 vdd 0 div3 clk200 buffer",
        "cl600 clk600 0 0.2p",
        "cl200 clk200 0 0.2p",
    ]


def injection_body(band, vctrl, steps=INJECTION_STEPS):
    """The injected ring with each step lengthening one period in turn.

    rst_n rises 1 ns ahead of a falling ref edge, as in the logic's restart, so the next rising
    ref edge is injected.
    """
    period, first_rise = INJECTION_PERIOD, INJECTION_FIRST_RISE
    moves = [(INJECTION_FIRST_STEP + index, shift) for index, shift in enumerate(steps) if shift]
    last = INJECTION_FIRST_STEP + len(steps) + 1
    sharpness = 0.8 / (2 * math.pi / period * 50e-12)
    release = first_rise + 1.5 * period - 1e-9
    lines = injected_ring_lines(band, vctrl, stepped_reference(first_rise, period, moves, sharpness), release)
    stop = first_rise + last * period + 2e-9
    return "\n".join([
        *lines,
        ".save v(ref) v(refg) v(fbg) v(n0)",
        f".tran 2p {stop:.4e} 0 {step(10e-12):.3e}",
        ".control",
        *alter_band(band),
        "reset",
        "set wr_singlescale",
        "run",
        "wrdata injection.txt v(ref) v(refg) v(fbg) v(n0)",
        ".endc",
    ])


def injection_delays(ref, refg, fbg, n0, start):
    """Error and injection delay of every compared pair from start on.

    The error is the feedback edge less the reference edge at the gates (late feedback is
    positive), and the injection delay runs from the rising ref edge to the fall of n0 that
    it forces.
    """
    ref = edges.checked_edges(ref, "ref", 2)
    n0 = edges.checked_edges(n0, "n0", 2)
    pairs, errors = edges.phase_errors(refg, fbg, start=start, minimum_periods=4)
    delays = []
    for edge in pairs:
        own = ref[np.argmin(np.abs(ref - edge))]
        if abs(own - edge) > 1e-9:
            raise MeasurementError(f"no ref edge within 1 ns of the gated reference edge at {edge:.4e} s")
        after = n0[n0 > own]
        if after.size == 0 or after[0] - own > 2e-9:
            raise MeasurementError(f"n0 did not fall within 2 ns of the ref edge at {own:.4e} s")
        delays.append(after[0] - own)
    return errors, np.array(delays)


def fit_injection(errors, delays, span=INJECTION_FIT_SPAN, least_points=4, least_spread=100e-12):
    """Slope of the injection delay against the error, and the delay at zero error.

    Returns (slope, delay at zero) with delay = delay0 - slope * error, fitted to the pairs
    whose error lies within span, which must hold errors of both signs least_spread apart.
    """
    errors, delays = np.asarray(errors, dtype=float), np.asarray(delays, dtype=float)
    if errors.shape != delays.shape or errors.ndim != 1 or not np.all(np.isfinite(errors) & np.isfinite(delays)):
        raise RunFailed("injection fit: errors and delays must be finite and of one length")
    inside = np.abs(errors) <= span
    low = errors[inside].min() if inside.any() else 0.0
    high = errors[inside].max() if inside.any() else 0.0
    if inside.sum() < least_points or low >= 0 or high <= 0 or high - low < least_spread:
        raise RunFailed(f"injection fit: {inside.sum()} pairs within {span * 1e12:.0f} ps, spanning "
                        f"{low * 1e12:.1f} to {high * 1e12:.1f} ps; both signs {least_spread * 1e12:.0f} ps apart needed")
    slope, intercept = np.polyfit(errors[inside], delays[inside], 1)
    return float(-slope), float(intercept)


def centred_steps(steps, errors, grid=5e-12):
    """The reference steps moved by the ring's own error, so that the pairs' errors straddle zero.

    A step s lengthens its period, so a pair's error is the ring's own error less s. The steps
    are symmetric, so the median error is the ring's own error."""
    errors = np.asarray(errors, dtype=float)
    if errors.size == 0 or not np.all(np.isfinite(errors)):
        raise RunFailed("injection: no finite errors to centre the steps on")
    offset = round(float(np.median(errors)) / grid) * grid
    return tuple(step + offset for step in steps), offset


def measure_injection(setup, band, vctrl):
    """Injection slope and the delay at zero error, with every pair's error and delay.

    At v600 the open ring's own error can lie beyond the steps, so a run whose errors do not
    straddle zero is run again with the steps moved by that error."""
    steps = INJECTION_STEPS
    for attempt in range(2):
        setup.run(setup.deck("injection", "* Injection delay against the natural edge's lead for the model",
                             injection_body(band, vctrl, steps)))
        time_axis, table = edges.read_wrdata(setup.workdir / "injection.txt", singlescale=True)
        half = setup.vdd / 2
        ref, refg, fbg = (edges.crossings(time_axis, table[:, index], half, "rising") for index in range(3))
        n0 = edges.crossings(time_axis, table[:, 3], half, "falling")
        start = INJECTION_FIRST_RISE + (INJECTION_FIRST_STEP - 0.5) * INJECTION_PERIOD
        errors, delays = injection_delays(ref, refg, fbg, n0, start)
        try:
            slope, delay0 = fit_injection(errors, delays)
        except RunFailed:
            if attempt:
                raise
            steps, _ = centred_steps(steps, errors)
            continue
        return slope, delay0, errors, delays


# Early capture window

CAPTURE_DECK = ROOT / "bench/capture.sp"
# The testbench's guarded measures, which end out of their interval where a step is not injected,
# as the capture bench's sign-off entry lists them
CAPTURE_MAY_FAIL = tuple(bench_config("capture").get("may_fail", ()))


def bench_deck_body(path):
    """A testbench's own deck without its title, includes and end, for the corner's netlist."""
    lines = pathlib.Path(path).read_text().splitlines()
    if not lines:
        raise RunFailed(f"{path} is empty")
    body = []
    for line in lines[1:]:
        if re.match(r"(?i)^\s*\.include\s", line):
            continue
        if re.match(r"(?i)^\s*\.end\s*$", line):
            break
        body.append(line)
    return "\n".join(body)


def capture_deck_body(path=CAPTURE_DECK, vctrl=None):
    """The capture testbench's deck body. vctrl sets its control voltage, at which it picks the
    band nearest 600 MHz."""
    text = bench_deck_body(path)
    if vctrl is not None:
        text, count = re.subn(r"(?m)^(\.param vctl=)[0-9.]+", lambda match: f"{match[1]}{vctrl:.4f}", text)
        if count != 1:
            raise RunFailed(f"{path}: no .param vctl line to set")
    return text


def measure_capture(setup, vctrl):
    """Early and late capture windows W, as the capture testbench measures them.

    The testbench steps the reference early in 25 ps steps against the injected ring and takes
    the largest step still injected in full.
    """
    text, _ = setup.run(setup.deck("capture", "* Capture window for the model", capture_deck_body(vctrl=vctrl), top=False),
                        may_fail=CAPTURE_MAY_FAIL)
    values = figures(text, ["w_early_ps", "w_late_ps", "ring_band"])
    if not 0 < values["w_early_ps"] < 1500 or not 0 < values["w_late_ps"] < 3000:
        raise RunFailed(f"capture windows of {values['w_early_ps']} and {values['w_late_ps']} ps are out of range")
    return values["w_early_ps"] * 1e-12, values["w_late_ps"] * 1e-12, int(values["ring_band"])


# Arbiter decision

ARBITER_DECK = ROOT / "bench/arbiter.sp"
# The arbiter testbench bisects between errors of -60 and +60 ps
ARBITER_SPAN_S = 60e-12


def measure_arbiter(setup):
    """Sense of the arbiter's captured bit and the detector error at which it flips, as the
    arbiter testbench measures them."""
    text, _ = setup.run(setup.deck("arbiter", "* Arbiter decision for the model", bench_deck_body(ARBITER_DECK), top=False))
    return fit_arbiter(figures(text, ["sense", "flip_ps"]))


def fit_arbiter(values):
    """Sense (1 when early is high for feedback leading) and flip point in seconds."""
    sense = values["sense"]
    if sense not in (1.0, -1.0):
        raise RunFailed(f"the arbiter's bit follows neither sign of the error (sense {sense:g})")
    flip = values["flip_ps"] * 1e-12
    if not abs(flip) < ARBITER_SPAN_S:
        raise RunFailed(f"the arbiter flips at {values['flip_ps']:.1f} ps, outside the testbench's search")
    return int(sense), flip


# Standby droop and reconnection

def hold_body(vctrl, wake_at=5e-9):
    edge = 100e-12

    def smooth(name, node, at):
        return (f"b{name} {node}_in 0 v = {{vdd}} * 0.5 * (1 + tanh((time - {at:.4e}) / {edge / 3:.3e}))\n"
                f"x{name} {node}_in 0 0 vdd vdd {node} sky130_fd_sc_hd__buf_2")

    lines = [
        ".param wake=1",
        "vsup vdd 0 {vdd}",
        level_source("bias_en", "bias_en", "{vdd}"),
        *code_sources("trim", 0, 5, "{vdd}"),
        *code_sources("code", 16, 5, "{vdd}"),
        level_source("preset_en", "preset_en", 0),
        level_source("up", "up", 0),
        level_source("dn", "dn", 0),
        level_source("upb", "upb", "{vdd}"),
        level_source("dnb", "dnb", "{vdd}"),
        smooth("pump_en", "pump_en", wake_at),
        smooth("hold_n", "hold_n", wake_at),
        "xbias vdd 0 bias_en ibias vbias bias",
        "xpump vdd 0 up dn upb dnb pump_en hold_n trim4 trim3 trim2 trim1 trim0 ibias vpump vctrl vguard pump",
        "xhold vdd 0 vpump vctrl hold_n vguard hold",
        "xpreset vdd 0 code4 code3 code2 code1 code0 preset_en vctrl preset",
        "xcloop vctrl 0 cloop",
        "* second loop capacitor for its value",
        "xcsize csize 0 cloop",
        "vcsize csize 0 pwl(0 0 1n 0 2n 1)",
        f".ic v(vctrl)={vctrl:.4f}",
        ".nodeset v(xpump.dump)=0.9 v(xpump.cz)=0.9 v(vguard)=0.9 v(xpump.ob)=0.75 v(xpump.oa)=0.75",
        ".control",
        f"tran 5p {wake_at + 25e-9:.4e} 0 {step(20e-12):.3e}",
        f"meas tran vbefore find v(vctrl) at={wake_at - 1e-9:.4e}",
        f"meas tran vafter find v(vctrl) at={wake_at + 24e-9:.4e}",
        "meas tran icap avg i(vcsize) from=1.2n to=1.8n",
        "let step = vafter - vbefore",
        "let cap = -icap / 1e9",
        "echo \"reconnect_step = $&step\"",
        "echo \"cloop_value = $&cap\"",
        ".endc",
    ]
    return "\n".join(lines)


def leak_body(vctrl):
    lines = [
        "vsup vdd 0 {vdd}",
        level_source("bias_en", "bias_en", "{vdd}"),
        *code_sources("trim", 0, 5, "{vdd}"),
        *code_sources("code", 16, 5, "{vdd}"),
        level_source("preset_en", "preset_en", 0),
        level_source("pump_en", "pump_en", 0),
        level_source("hold_n", "hold_n", 0),
        level_source("up", "up", 0),
        level_source("dn", "dn", 0),
        level_source("upb", "upb", "{vdd}"),
        level_source("dnb", "dnb", "{vdd}"),
        "xbias vdd 0 bias_en ibias vbias bias",
        "xpump vdd 0 up dn upb dnb pump_en hold_n trim4 trim3 trim2 trim1 trim0 ibias vpump vctrl vguard pump",
        "xhold vdd 0 vpump vctrl hold_n vguard hold",
        "xpreset vdd 0 code4 code3 code2 code1 code0 preset_en vctrl preset",
        "xcloop vctrl 0 cloop",
        f"vforce vctrl 0 dc {vctrl:.4f}",
        ".nodeset v(xpump.dump)=0.9 v(xpump.cz)=0.9 v(vguard)=0.9 v(xpump.ob)=0.75 v(xpump.oa)=0.75",
        ".control",
        "op",
        "let leak = -i(vforce)",
        "echo \"standby_leak = $&leak\"",
        ".endc",
    ]
    return "\n".join(lines)


def measure_hold(setup, vctrl):
    """Standby leakage off vctrl (positive lowers it), the step when hold closes, and C of cloop."""
    text, _ = setup.run(setup.deck("leak", "* Standby leakage for the model", leak_body(vctrl)))
    leak = figures(text, ["standby_leak"])["standby_leak"]
    text, _ = setup.run(setup.deck("hold", "* Hold reconnection for the model", hold_body(vctrl)))
    values = figures(text, ["reconnect_step", "cloop_value"])
    if not 1e-12 < values["cloop_value"] < 20e-12:
        raise RunFailed(f"loop capacitor reads {values['cloop_value']:.3g} F")
    return leak, values["reconnect_step"], values["cloop_value"]


# Capacitance on vctrl

LOAD_FREQUENCY = 1e6


def vctrl_load_body(band, vctrl, frequency=LOAD_FREQUENCY):
    """The whole top at its operating point, ring stopped, pump and hold switch on, with vctrl
    driven by a source that carries a 1 V AC part.

    The pump's charge lands on the loop capacitor and on every block that hangs on vctrl: the
    starving bias of the ring and of refbuf's copy stages, the preset's switch, and the pump's own
    output through the hold switch. At 1 MHz the starving bias has followed, so the source's
    reactive current gives all of that capacitance as the loop's slow moves see it.
    """
    controls = {"bias_en": "{vdd}", "ring_en": 0, "inj_en": 0, "rst_n": 0, "cmp_en": 0,
                "pump_en": "{vdd}", "hold_n": "{vdd}", "preset_en": 0}
    ports = subcircuit_ports(TOP.read_text(), "thalm")
    if not ports:
        raise RunFailed(f"no subcircuit thalm in {TOP}")
    ports = " ".join({"vss": "0"}.get(port, port) for port in ports)
    lines = [
        "vsup vdd 0 {vdd}",
        *(level_source(name, name, volts) for name, volts in controls.items()),
        *(level_source(f"{name}{bit}", f"{name}{bit}", "{vdd}" if (value >> bit) & 1 else 0)
          for name, value, width in (("band", band, 4), ("code", 16, 5), ("trim", 0, 5))
          for bit in reversed(range(width))),
        "vref ref_in 0 0",
        f"xdut {ports} thalm",
        "cl600 clk600 0 0.2p",
        "cl200 clk200 0 0.2p",
        f"vforce vctrl 0 dc {vctrl:.4f} ac 1",
        ".nodeset v(xdut.xpump.dump)=0.9 v(xdut.xpump.cz)=0.9 v(xdut.vguard)=0.9 v(xdut.xpump.ob)=0.75 v(xdut.xpump.oa)=0.75",
        ".control",
        f"ac lin 1 {frequency:.4e} {frequency:.4e}",
        "let reactive = imag(i(vforce))",
        "echo \"reactive_current = $&reactive\"",
        ".endc",
    ]
    return "\n".join(lines)


def capacitance_from_ac(reactive_current, frequency=LOAD_FREQUENCY, volts=1.0):
    """Capacitance that a source of volts AC at frequency drives, from the imaginary part of
    its branch current. ngspice counts a source's current from its + node through it, so a
    capacitive load draws a negative imaginary current."""
    if not (math.isfinite(reactive_current) and frequency > 0 and volts > 0):
        raise RunFailed(f"vctrl load: no capacitance from a reactive current of {reactive_current!r} A")
    capacitance = -reactive_current / (2 * math.pi * frequency * volts)
    if not 1e-12 < capacitance < 20e-12:
        raise RunFailed(f"vctrl load reads {capacitance:.3g} F")
    return capacitance


def measure_vctrl_load(setup, band, vctrl):
    """Every capacitance on vctrl, the loop capacitor's included, in farads."""
    text, _ = setup.run(setup.deck("vctrl_load", "* Capacitance on vctrl for the model", vctrl_load_body(band, vctrl)))
    return capacitance_from_ac(figures(text, ["reactive_current"])["reactive_current"])


# Ring phase noise

KICKS = 20
KICK_SPACING = 3
KICK_CHARGE = 1.5e-15
KICK_WIDTH = 20e-12
BIAS_POINTS = 8
# ring en rises one reference period ahead of the release and the injection half a period later
WAKE_LEAD_S = 1e-9 + 1.5 * 20e-9
NODE_CAP_ESTIMATE = 80e-15


def ring_copy(name, band_note=""):
    """One free-running ring with its own bias, reference buffer and taps."""
    return [
        f"xbias{name} vdd 0 bias_en ibias{name} vbias{name} bias",
        f"vctl{name} vctl{name}_src 0 {{vctl}}",
        f"xrctl{name} vctl{name}_src vctrl{name} 0 sky130_fd_pr__res_xhigh_po_0p35 l=1.8",
        f"xrefbuf{name} vdd 0 ref_in vctrl{name} vbias{name} band3 band2 band1 band0 ref{name} refbuf",
        f"xring{name} vdd 0 ref{name} sel vctrl{name} vbias{name} band3 band2 band1 band0 en n0{name} n4{name} ring",
        f"xtap{name} vdd 0 n0{name} clk{name} tapbuf",
        f"xfbgate{name} vdd 0 n4{name} sel vdd fbg{name} gate",
        f"cclk{name} clk{name} 0 20f $ estimate of the divider and output buffer inputs",
    ]


def kick_times(frequency):
    cycle = 1 / frequency
    start = SETTLE_S + 5 * cycle
    return np.array([start + index * KICK_SPACING * cycle + (index / KICKS) * cycle for index in range(KICKS)])


def isf_body(band, vctrl, kicks):
    """Free and kicked rings from enable, for the ISF and the wake's drift.

    The band plates start at ground here, as a long standby at a hot corner leaves the plates of
    the stages held high, so the drift of the first period carries their clamp.
    """
    peak = 2 * KICK_CHARGE / KICK_WIDTH
    shape = ["0 0"]
    for time in kicks:
        shape.append(f"{time:.5e} 0 {time + KICK_WIDTH / 2:.5e} {peak:.4e} {time + KICK_WIDTH:.5e} 0")
    stop = kicks[-1] + (KICK_SPACING + 1) * (kicks[1] - kicks[0]) / KICK_SPACING
    lines = [
        f".param vctl={vctrl:.4f} {band_bits()}",
        "vsup vdd 0 {vdd}",
        *band_sources(),
        level_source("bias_en", "bias_en", "{vdd}"),
        level_source("sel", "sel", 0),
        "vrefin ref_in 0 0",
        "ven en_in 0 pwl(0 0 1n 0 1.05n {vdd})",
        "xen en_in 0 0 vdd vdd en sky130_fd_sc_hd__buf_2",
        "* free ring and kicked ring in one transient, so both see the same time steps",
        *ring_copy("f"),
        *ring_copy("k"),
        "vkick kick 0 pwl(" + " ".join(shape) + ")",
        "bkick 0 xringk.n2 i = v(kick)",
        ".control",
        *alter_band(band),
        "reset",
        "set wr_singlescale",
        f"tran 2p {stop:.5e} 0 {step(8e-12):.3e}",
        "wrdata isf.txt v(xringf.n2) v(xringk.n2) v(n0f) v(xringf.n1) v(xringf.n3) v(n4f)",
        ".endc",
    ]
    return "\n".join(lines)


def wake_drift_of(ring_edges, lead=None, ratio=12, settled_edges=20):
    """Extra time of the first ratio cycles from lead after enable, against the settled cycle.

    The settled cycle is the mean over the last settled_edges edges. A ring that starts slow
    gives a positive drift, which is a late natural edge.
    """
    lead = WAKE_LEAD_S if lead is None else lead
    ring_edges = edges.checked_edges(ring_edges, "ring", settled_edges + ratio + 1)
    settled_cycle = edges.period(ring_edges[-settled_edges:])
    first = int(np.searchsorted(ring_edges, lead))
    if first + ratio >= ring_edges.size - settled_edges:
        raise RunFailed("the ring run is too short for the wake window and the settled cycle")
    return float(ring_edges[first + ratio] - ring_edges[first] - ratio * settled_cycle), settled_cycle


def ring_noise_body(band, vctrl, biases):
    lines = [
        NOISE_SOLVER,
        f".param vctl={vctrl:.4f} {band_bits()}",
        "vsup vdd 0 {vdd}",
        *band_sources(),
        level_source("bias_en", "bias_en", "{vdd}"),
        level_source("sel", "sel", 0),
        level_source("en", "en", "{vdd}"),
        "vrefin ref_in 0 0",
        *ring_copy("f"),
        *[f"vforce{index} {node} 0 dc {biases[0][index]:.5f}"
          for index, node in enumerate(["n0f", "xringf.n1", "xringf.n2", "xringf.n3", "n4f"])],
        "vnoisein nin 0 dc 0 ac 1",
        "rnoisein nin 0 1k",
        "hsense nout 0 vforce2 1",
        "rsense nout 0 1g",
        ".control",
        *alter_band(band),
        "reset",
    ]
    for point, values in enumerate(biases):
        lines += [f"alter vforce{index} dc = {value:.5f}" for index, value in enumerate(values)]
        lines += ["noise v(nout) vnoisein dec 10 1k 10g", f"setplot noise{2 * point + 1}",
                  f"wrdata ring_noise_{point}.txt onoise_spectrum"]
    lines += [".endc"]
    return "\n".join(lines)


def measure_ring_noise(setup, band, vctrl, frequency, vdd):
    """ISF of a ring node from kicks, and its device noise at bias points over the cycle.

    Stage 2 stands for all five stages. The same run gives the natural edge's slew and the
    ring's frequency drift over the first period after a wake.
    """
    kicks = kick_times(frequency)
    setup.run(setup.deck("isf", "* Ring impulse sensitivity for the model", isf_body(band, vctrl, kicks)))
    time, table = edges.read_wrdata(setup.workdir / "isf.txt", singlescale=True)
    free_edges = edges.crossings(time, table[:, 0], vdd / 2, "rising")
    kicked_edges = edges.crossings(time, table[:, 1], vdd / 2, "rising")
    settled = lambda values: values[values > SETTLE_S]
    free_edges, kicked_edges = settled(free_edges), settled(kicked_edges)
    phases, shifts = phasenoise.kick_phase_shifts(free_edges, kicked_edges, kicks)
    qmax = NODE_CAP_ESTIMATE * vdd
    isf = phasenoise.isf_from_kicks(phases, shifts, KICK_CHARGE, qmax)

    # sample the cycle's bias points
    last, following = free_edges[-3], free_edges[-2]
    bias_phase = 2 * np.pi * np.arange(BIAS_POINTS) / BIAS_POINTS
    moments = last + (following - last) * np.arange(BIAS_POINTS) / BIAS_POINTS
    biases = []
    for moment in moments:
        row = [float(np.interp(moment, time, table[:, column]))
               for column in (2, 3, 0, 4, 5)]
        biases.append(row)

    setup.run(setup.deck("ring_noise", "* Ring node noise at the cycle's bias points",
                         ring_noise_body(band, vctrl, biases)))
    white, flicker = [], []
    for point in range(BIAS_POINTS):
        frequency_axis, density = phasenoise.read_noise_density(setup.workdir / f"ring_noise_{point}.txt")
        point_white, point_flicker = phasenoise.fit_noise_density(frequency_axis, density)
        white.append(point_white)
        flicker.append(point_flicker)
    node = phasenoise.NodeNoise(isf, qmax, bias_phase, np.array(white), np.array(flicker))

    # take the slew of the natural edge at the detector gate
    n4 = table[:, 5]
    rising = edges.crossings(time, n4, vdd / 2, "rising")
    rising = rising[rising > SETTLE_S]
    slope = np.gradient(n4, time)
    slew = float(np.median(np.interp(rising, time, slope)))

    # compare the first twelve cycles of a wake with the settled ring
    every = edges.crossings(time, table[:, 0], vdd / 2, "rising")
    wake_drift, settled_cycle = wake_drift_of(every)
    return {"node": node, "edge_slew": slew, "wake_drift_s": wake_drift, "cycle_s": settled_cycle,
            "isf": isf}


# Detector gate noise

def gate_noise_body():
    lines = [
        NOISE_SOLVER,
        ".param vin=0.9",
        "vsup vdd 0 {vdd}",
        level_source("cmp_en", "cmp_en", "{vdd}"),
        "vin a 0 dc {vin} ac 1",
        "xgate vdd 0 a cmp_en vdd y gate",
        "* the detector, arbiter and lock window load the gate output",
        "vfbload fbload 0 0",
        "xpfd vdd 0 y fbload ibias up dn upb dnb miss pfd",
        "xarbiter vdd 0 y fbload early arbiter",
        "xbias vdd 0 cmp_en ibias vbias bias",
        "xlockwin vdd 0 y fbload vbias in_window lockwin",
        ".control",
        "dc vin 0.5 1.3 0.01",
        "meas dc trip when v(y)={vdd/2}",
        "echo \"gate_trip = $&trip\"",
        "alter vin dc = $&trip",
        "noise v(y) vin dec 10 1k 10g",
        "setplot noise1",
        "wrdata gate_noise.txt inoise_spectrum",
        ".endc",
    ]
    return "\n".join(lines)


def measure_gate_noise(setup):
    """Input-referred voltage noise of one detector gate at its trip point: white (V^2/Hz), flicker (V^2)."""
    setup.run(setup.deck("gate_noise", "* Detector gate noise for the model", gate_noise_body()))
    frequency, density = phasenoise.read_noise_density(setup.workdir / "gate_noise.txt")
    return phasenoise.fit_noise_density(frequency, density)
