"""ngspice decks through the sign-off netlists"""

import os
import pathlib
import re
import subprocess
import time
import tomllib

ROOT = pathlib.Path(__file__).resolve().parents[1]
TOP = ROOT / "circuit/thalm.spice"
CONFIG = ROOT / "signoff/thalm.toml"


def bench_config(name, config=CONFIG):
    """One [[bench]] table of the sign-off configuration, by name."""
    with open(config, "rb") as stream:
        benches = [bench for bench in tomllib.load(stream).get("bench", []) if bench.get("name") == name]
    if len(benches) != 1:
        raise RunFailed(f"{config}: {len(benches)} benches named {name}, one expected")
    return benches[0]


def kit_cells(config=CONFIG):
    """Kit cells that the model and loop benches name, for a run outside signoff."""
    names = [cell for bench in ("model", "loop") for cell in bench_config(bench, config).get("cell", [])]
    return list(dict.fromkeys(cell for cell in names if cell.startswith("sky130_fd_sc_")))


def subcircuit_ports(text, name):
    """Port names of subcircuit name in a netlist, continuation lines included."""
    match = re.search(rf"(?mi)^\.subckt\s+{name}\s+(.*(?:\n\+.*)*)", text)
    if not match:
        return None
    words = match[1].replace("\n+", " ").split()
    return [word for word in words if "=" not in word and word.lower() != "params:"]


CORNERS = {"tt": (1.80, 25.0, "tt"), "ss": (1.71, 125.0, "ss"), "ff": (1.89, -40.0, "ff")}


# An operating point that needed gmin or source stepping warns of a singular matrix on the
# way and is still sound, so only these lines void a run.
FAILURE = re.compile(r"(?i)^\s*(error|fatal)\b(?!\s*=)|simulation\(s\) aborted|interrupted due to error|"
                     r"timestep too small|can't find model|unknown subckt|no such vector|no such command|"
                     r"unable to open input file|^undefined parameter|is not a valid .* line, ignored")


class RunFailed(RuntimeError):
    pass


class Setup:
    """Where the models and cells come from: signoff's files, or the kit directly.

    parameters go into every deck as .param lines. cpu_seconds sums the CPU time of every run and
    last_cpu_s holds the last run's.
    """

    def __init__(self, workdir, corner, vdd, temp, header_lines, netlist_lines):
        self.workdir = pathlib.Path(workdir)
        self.workdir.mkdir(parents=True, exist_ok=True)
        self.corner, self.vdd, self.temp = corner, vdd, temp
        self.header_lines, self.netlist_lines = header_lines, netlist_lines
        self.parameters = {}
        self.cpu_seconds = 0.0
        self.last_cpu_s = 0.0
        self.runs = 0

    @classmethod
    def from_signoff(cls):
        need = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP"]
        missing = [name for name in need if not os.environ.get(name)]
        if missing:
            raise RunFailed(f"not run by signoff: {', '.join(missing)} unset")
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        for path in (header, netlist):
            if not pathlib.Path(path).is_file():
                raise RunFailed(f"{path}: no such file")
        return cls(os.environ["SIGNOFF_DIR"], os.environ["SIGNOFF_CORNER"], float(os.environ["SIGNOFF_VDD"]),
                   float(os.environ["SIGNOFF_TEMP"]), [f'.include "{header}"'], [f'.include "{netlist}"'])

    @classmethod
    def development(cls, workdir, corner, blocks):
        """The kit's model files as signoff names them at the corner, and the schematic of every block."""
        vdd, temp, process = CORNERS[corner]
        passives = {"tt": ("nom", "typical"), "ss": ("high", "high"), "ff": ("low", "low")}[corner]
        pdk = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A"
        combined = pdk / "libs.tech/combined"
        workdir = pathlib.Path(workdir).resolve()
        workdir.mkdir(parents=True, exist_ok=True)
        cells_path = workdir / "kit_cells.spice"
        cells_path.write_text(kit_subcircuits(pdk / "libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice", kit_cells()))
        rescap = f"res_{passives[1]}__cap_{passives[1]}"
        header = [".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1"]
        header += [f".include {combined}/continuous/{name}.spice" for name in (
            f"parameters_fet_{process}", f"parameters_res_{passives[0]}", f"parameters_cap_{passives[0]}", "models_global",
            "models_fet", "models_bjt", "models_diodes", "models_resistors", "models_capacitors")]
        header += [f".include {combined}/corners/{process}.spice", f".include {combined}/corners/{process}/specialized_cells.spice",
                   f".include {combined}/rescap/{rescap}.spice", f".include {combined}/rescap/{rescap}__lin.spice",
                   ".option method=trap", f".temp {temp}", f".param vdd={vdd}"]
        netlist = [f'.include "{cells_path}"'] + [f'.include "{ROOT / "circuit" / (block + ".spice")}"' for block in blocks]
        return cls(workdir, corner, vdd, temp, header, netlist)

    def at(self, vdd=None, temp=None):
        """Move a development setup to another supply or temperature, for a crossing of the corners."""
        if vdd is not None:
            self.vdd = vdd
            self.header_lines = [line for line in self.header_lines if not line.startswith(".param vdd=")]
            self.header_lines.append(f".param vdd={vdd}")
        if temp is not None:
            self.temp = temp
            self.header_lines = [line for line in self.header_lines if not line.startswith(".temp ")]
            self.header_lines.append(f".temp {temp}")

    def deck(self, name, title, body, top=True):
        path = self.workdir / f"{name}.sp"
        parameters = [f".param {key}={value:.9g}" for key, value in sorted(self.parameters.items())]
        lines = [title, *self.header_lines, SOLVER, *parameters, *self.netlist_lines]
        if top:
            lines.append(f'.include "{TOP}"')
        lines += [body, ".end"]
        path.write_text("\n".join(lines) + "\n")
        return path

    def run(self, deck, may_fail=()):
        """Run one deck in batch mode and return its log, counting its CPU time.

        A meas named in may_fail may end out of its interval, as a testbench that guards its
        measures allows, and that line alone does not void the run.
        """
        log = deck.with_suffix(".log")
        started = time.time()
        # Take the CPU time of this child alone, since the loop bench runs two decks at once
        with open(log, "w") as stream:
            child = subprocess.Popen(["ngspice", "-b", deck.name], cwd=self.workdir, stdout=stream,
                                     stderr=subprocess.STDOUT)
            _, status, usage = os.wait4(child.pid, 0)
            child.returncode = os.waitstatus_to_exitcode(status)
        self.last_cpu_s = usage.ru_utime + usage.ru_stime
        self.cpu_seconds += self.last_cpu_s
        self.runs += 1
        text = log.read_text(errors="replace")
        tolerated = re.compile(rf"^\s*Error: measure\s+({'|'.join(map(re.escape, may_fail))})\s.*out of interval")
        bad = [line for line in text.split("\n") if FAILURE.search(line) and not (may_fail and tolerated.search(line))]
        if child.returncode != 0 or bad:
            raise RunFailed(f"ngspice failed on {deck.name} ({child.returncode}): {'; '.join(bad[:2])}; see {log}")
        return text, time.time() - started


def kit_subcircuits(path, names):
    text = pathlib.Path(path).read_text()
    found = []
    for name in names:
        match = re.search(rf"(?ms)^\.subckt {name} .*?^\.ends", text)
        if not match:
            raise RunFailed(f"{name} not found in {path}")
        found.append(match[0])
    return "\n".join(found) + "\n"


# Band plates of the ring and of refbuf's copies of a ring stage
RING_PLATES = [f"n{stage}b{bit}" for stage in range(5) for bit in range(4)]
REFBUF_PLATES = [f"r{stage}b{bit}" for stage in range(1, 4) for bit in range(4)]


# KLU gave the loop's and restart benches' figures to the last printed digit at tt and ss, the
# model's within 0.01 % and every figure at ff within 0.5 %, in less CPU time (doc/loop_time_step.rst,
# "Solver"); noise decks select the sparse solver again
SOLVER = ".option klu"


def plate_conditions(ring="xring", refbuf="xrefbuf", volts="{vdd}"):
    """Start every band plate at the supply.

    An off band switch conducts once its plate swings below ground. From the operating point the
    plates of the stages that start high do, and the clamp takes microseconds to fade, so the
    ring's cycle creeps by 0.26 % over that time at tt. A plate started at the supply stays above
    ground, where a ring that has run for long leaves it, and the run needs no lead-in for it.
    """
    nodes = [f"{ring}.{plate}" for plate in RING_PLATES] if ring else []
    if refbuf:
        nodes += [f"{refbuf}.{plate}" for plate in REFBUF_PLATES]
    return ".ic " + " ".join(f"v({node})={volts}" for node in nodes)


def level_source(name, node, volts):
    """A bench level entering through a kit buffer, standing for a register output."""
    return f"v{name} {node}_in 0 dc {volts}\nx{name} {node}_in 0 0 vdd vdd {node} sky130_fd_sc_hd__buf_2"


def wrdata_control(path, vectors):
    """Control block that runs the deck's transient on one thread and writes the vectors."""
    return [".control", "set num_threads=1", "set wr_singlescale", "run", f"wrdata {path} {vectors}", ".endc"]


def code_sources(prefix, value, bits, vdd):
    """Register stand-ins for a code, most significant bit first."""
    return [level_source(f"{prefix}{bit}", f"{prefix}{bit}", vdd * ((value >> bit) & 1))
            for bit in reversed(range(bits))]


def figures(text, names):
    """Values printed as name = number, the last of each, every one required."""
    found = {}
    for name in names:
        matches = re.findall(rf"(?m)^\s*{re.escape(name)}\s*=\s*([-+0-9.eE]+)\s*$", text)
        if not matches:
            raise RunFailed(f"no value for {name} in the ngspice log")
        found[name] = float(matches[-1])
    return found
