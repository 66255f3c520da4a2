"""Top-level deck pieces of the loop, restart and wake runs"""

import math
import re

from measure import edges
from .spice import TOP, RunFailed, subcircuit_ports

REFERENCE_PERIOD = 20e-9
RATIO = 12
EDGE = 100e-12
STEP_DELAY = 60e-12

# Nets of the top that the runs probe, besides its ports
PROBES = ["refg", "fbg", "clk", "sel", "ref", "n0"]


def top_connections():
    """Bench nets for every port of the top, by name; an unknown port is an error."""
    text = TOP.read_text()
    ports = subcircuit_ports(text, "thalm")
    if not ports:
        raise RunFailed(f"no subcircuit thalm in {TOP}")
    known = {"vdd": "vdd", "vss": "0"}
    names = ["ref_in", "clk600", "clk200", "bias_en", "ring_en", "inj_en", "rst_n", "cmp_en", "pump_en", "hold_n",
             "preset_en", "early", "in_window", "ref_lost", "vctrl"]
    names += [f"band{bit}" for bit in range(4)] + [f"code{bit}" for bit in range(5)] + [f"trim{bit}" for bit in range(5)]
    known.update({name: name for name in names})
    unknown = [port for port in ports if port not in known]
    if unknown:
        raise RunFailed(f"thalm has ports the loop run does not drive: {', '.join(unknown)}")
    absent = [probe for probe in PROBES if not re.search(rf"(?m)^x\w+\s.*\b{probe}\b", text)]
    if absent:
        raise RunFailed(f"thalm has no net {', '.join(absent)}, which the loop run probes")
    return " ".join(known[port] for port in ports)


def smooth_step(name, node, at, rising=True):
    """A control step with a tanh edge into a kit buffer.

    A pulse source's breakpoint was lost to rounding in a long run and stopped ngspice with a
    1e-23 s timestep, so every source in the loop decks is smooth.
    """
    sign = 1 if rising else -1
    return (f"b{name} {node}_in 0 v = {{vdd}} * 0.5 * (1 + {sign} * tanh((time - {at:.6e}) / {EDGE / 3:.3e}))\n"
            f"x{name} {node}_in 0 0 vdd vdd {node} sky130_fd_sc_hd__buf_2")


def reference_source(timeline, step_at=None, step_delay=STEP_DELAY):
    """ref_in through 100 Ohm, edges of about 140 ps from 10 to 90 %, and an optional late phase step.

    The step is made a quarter period ahead of the moved edge, where ref_in is flat.
    """
    period = REFERENCE_PERIOD
    sharpness = 0.8 / (2 * math.pi / period * EDGE / 2)
    delay = "0"
    if step_at is not None:
        delay = f"{step_delay:.4e} * 0.5 * (1 + tanh((time - {step_at - period / 4:.6e}) / {period / 40:.4e}))"
    return (f"bref ref_src 0 v = {{vdd}} * 0.5 * (1 - tanh({sharpness:.1f} * sin(2 * pi * (time - {timeline.first_fall:.6e}"
            f" - {delay}) / {period:.4e})))\nrref ref_src ref_in 100")


def top_lines():
    """The top with its outputs into their specified load and its status outputs into logic inputs."""
    return [
        f"xdut {top_connections()} thalm",
        "* outputs into their specified load, status outputs into logic inputs",
        "cl600 clk600 0 0.2p",
        "cl200 clk200 0 0.2p",
        "xlearly early 0 0 vdd vdd early_q sky130_fd_sc_hd__buf_2",
        "xlwin in_window 0 0 vdd vdd in_window_q sky130_fd_sc_hd__buf_2",
        "xllost ref_lost 0 0 vdd vdd ref_lost_q sky130_fd_sc_hd__buf_2",
    ]


def cycle_counts(reference, ring, ratio=RATIO):
    """Ring edges in each reference period, counted between points half a ring cycle after each
    reference edge.

    The injected clk edge follows the gated reference edge by the mux and tapbuf delay less the
    gate delay, which is near zero at ss, so windows that open on the reference edge itself split
    it between two periods (13 then 11) while the loop holds its count.
    """
    reference = edges.checked_edges(reference, "reference", 2)
    return edges.edges_between(reference + 0.5 * REFERENCE_PERIOD / ratio, ring)
