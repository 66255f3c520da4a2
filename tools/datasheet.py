#!/usr/bin/env python3
"""Thalm datasheet"""

import argparse
import csv
import fnmatch
import json
import math
import pathlib
import re
import sys
import tomllib

OUTPUT = "doc/datasheet.md"
DESIGNS = ("thalm", "ring")

# Figures that the phase-domain model makes, whatever bench prints them
MODEL_FIGURES = {"loop.step_error_pct", "hold.droop_mv"}
ESTIMATES = {"model.jitter_ps"}

STATISTICS = {"worst": "worst", "3sigma": "mean +/- 3 sigma", "mean": "mean", "sigma": "sigma", "sigma/mean": "sigma over mean"}
RELOCK_FIGURE = "model.relock_cycles"
STRETCH_NOTE = re.compile(r"stretch row (\S+), (not measured|measured|met|missed)(?: on the schematic)?: ")

PORTS = {
    "vdd": ("supply", "1.8 V supply"),
    "vss": ("supply", "Ground"),
    "ref_in": ("in", "50 MHz reference. refbuf inverts it, so the falling edge of ref_in is the injected edge"),
    "clk600": ("out", "600 MHz clock into 0.2 pF"),
    "clk200": ("out", "200 MHz clock with 50 % duty into 0.2 pF"),
    "band": ("in", "Ring band, 15 is the fastest. It also switches refbuf's copy of a ring stage"),
    "code": ("in", "Preset tap, 0.5 V plus 22.6 mV a step at 1.8 V"),
    "trim": ("in", "Trim of the pump's UP current in two's complement, 1.2 % of Icp a step"),
    "bias_en": ("in", "Bias enable. Keep it high through standby"),
    "ring_en": ("in", "Ring enable. Low holds the mux output low"),
    "inj_en": ("in", "Injection enable. Low lets the ring run free"),
    "rst_n": ("in", "Divider reset, active low. It must rise in the low half of ref_in. "
                    "Low holds sel high and clears the missed-reference latch"),
    "cmp_en": ("in", "Detector enable. It takes effect once ref is low"),
    "pump_en": ("in", "Charge pump enable"),
    "hold_n": ("in", "Hold switch, closed when high"),
    "preset_en": ("in", "Connects the preset DAC to vctrl"),
    "early": ("out", "Arbiter decision, high when the feedback edge reached the detector first, held for a reference "
                     "period. The trim search counts it low as feedback late"),
    "in_window": ("out", "Phase error inside the lock window"),
    "ref_lost": ("out", "Reference lost. It opens the hold switch and stops the pump without a clock"),
    "vctrl": ("inout", "Loop capacitor node, for probing only"),
}

PLOTS = (
    ("tuning_tt.png", "Ring tuning by band at tt, ring bench on the extracted ring"),
    ("lock_tt.png", "Lock at tt: the settling run of make long from the preset (behavioural ring, tapbuf and divider) and the loop bench's transistor run on the extracted ring"),
    ("model_phase_noise_tt.png", "Phase noise by source at tt, model fitted to the benches on the extracted ring (estimate)"),
    ("ring_layout.png", "Layout of the ring block, drawn by its script"),
)


class DatasheetError(RuntimeError):
    pass


# Run files

def read_text(path):
    try:
        return pathlib.Path(path).read_text()
    except FileNotFoundError:
        raise DatasheetError(f"{path}: no such file") from None
    except OSError as error:
        raise DatasheetError(f"{path}: unreadable ({error})") from None


def read_report(path):
    try:
        report = json.loads(read_text(path))
    except ValueError as error:
        raise DatasheetError(f"{path}: unreadable ({error})") from None
    if not isinstance(report, dict):
        raise DatasheetError(f"{path}: unreadable (not a report)")
    if "spec" in report.get("not_run", []):
        raise DatasheetError(f"{path}: the run left the spec check out (SIGNOFF {report.get('verdict')}); run make check")
    section(report, path, "checks", "spec")
    return report


def section(data, path, *keys):
    for key in keys:
        if not isinstance(data, dict) or key not in data:
            raise DatasheetError(f"{path}: no '{'.'.join(keys)}' in the report")
        data = data[key]
    return data


def read_config(root, name):
    """The [[spec]], [[bench]], [[cell]] and [[corner]] entries of a configuration and its includes."""
    merged = {"spec": [], "bench": [], "cell": [], "corner": [], "library": {}, "own": set()}

    def load(relative, own):
        path = root / relative
        try:
            data = tomllib.loads(read_text(path))
        except ValueError as error:
            raise DatasheetError(f"{path}: unreadable ({error})") from None
        includes = data.get("include", [])
        for included in [includes] if isinstance(includes, str) else includes:
            load(included, False)
        for key in ("spec", "bench", "cell", "corner"):
            merged[key] += data.get(key, [])
        merged["library"] |= data.get("library", {})
        if own:
            merged["own"] |= {row["name"] for row in data.get("spec", [])}

    load(f"signoff/{name}.toml", True)
    return merged


def read_values(path):
    """{row: [(where, value)]} from the table of values that the spec check leaves beside its report."""
    found = {}
    try:
        with open(path, newline="") as stream:
            for line in csv.DictReader(stream):
                value = float(line["value"])
                if not math.isfinite(value):
                    raise ValueError(f"row {line['row']} at {line['where']} is {value}")
                found.setdefault(line["row"], []).append((line["where"], value))
    except FileNotFoundError:
        raise DatasheetError(f"{path}: no such file; the spec check left no values") from None
    except (OSError, KeyError, TypeError, ValueError) as error:
        raise DatasheetError(f"{path}: unreadable ({error})") from None
    return found


def read_pending(path):
    """[(key, reason)] of the pending list."""
    rows = []
    for line in read_text(path).splitlines():
        if line.strip() and not line.startswith("#"):
            key, _, reason = line.strip().partition(" ")
            rows.append((key, reason.strip()))
    return rows


def first_sentence(text):
    return re.split(r"(?<=\.)\s+(?=[A-Z])", text.strip(), maxsplit=1)[0].rstrip(".")


# Sources of the figures

def deck_cells(root, deck, seen=None):
    """Every subcircuit that a deck instantiates, through the project's own circuit files."""
    seen = set() if seen is None else seen
    text = re.sub(r"\n\+", " ", read_text(deck))
    for line in text.splitlines():
        words = [word for word in line.split(";")[0].split() if "=" not in word]
        if len(words) > 2 and words[0][0] in "xX" and words[-1].lower() not in seen:
            seen.add(words[-1].lower())
            circuit = root / "circuit" / f"{words[-1].lower()}.spice"
            if circuit.is_file():
                deck_cells(root, circuit, seen)
    return seen


def bench_sources(root, config):
    """{bench: source}, from the cells that each bench holds and the cells that have a layout."""
    drawn = {cell["name"] for cell in config["cell"] if "layout" in cell}
    if "layout" in config["library"]:
        drawn |= set(config["library"].get("cells", []))
    sources = {}
    for bench in config["bench"]:
        if "deck" in bench:
            cells = deck_cells(root, root / bench["deck"])
        else:
            listed = bench.get("cell", [])
            cells = {listed} if isinstance(listed, str) else set(listed)
        if bench["name"] == "model":
            sources[bench["name"]] = "model"
        elif not cells:
            sources[bench["name"]] = "logic"
        elif cells & drawn:
            sources[bench["name"]] = "extracted " + ", ".join(sorted(cells & drawn))
        else:
            sources[bench["name"]] = "schematic"
    return sources


def source_of(row, sources):
    if row["figure"] in MODEL_FIGURES:
        source = "model"
    else:
        source = sources.get(row["figure"].partition(".")[0], "not built")
    return source + ", estimate" * (row["figure"] in ESTIMATES)


# Figures at each corner

def margin(row, value):
    bars = [sign * (value - row[key]) for sign, key in ((1, "min"), (-1, "max")) if key in row]
    return min(bars, default=0.0)


def corner_of(where):
    return re.split(r"[ ,]", where.strip(), maxsplit=1)[0]


def corner_figure(row, pairs):
    """Both ends of a 3 sigma spread, or the worst value over the samples and conditions of one corner."""
    if row.get("statistic") == "3sigma":
        numbers = sorted(value for _, value in pairs)
        return f"{number(numbers[0])} to {number(numbers[-1])}"
    return number(min((value for _, value in pairs), key=lambda value: margin(row, value)))


def number(value):
    return f"{value:.4g}"


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    if "min" in row and "max" in row:
        return f"exactly {row['min']:g}{unit}" if row["min"] == row["max"] else f"{row['min']:g} to {row['max']:g}{unit}"
    if "min" in row:
        return f"at least {row['min']:g}{unit}"
    return f"at most {row['max']:g}{unit}"


def row_label(row):
    label = re.sub(r"\s*\([A-Z]\d+(, [A-Z]\d+)*\)$", "", row.get("about") or row["name"])
    if row.get("samples"):
        shown = "" if "sigma" in label else f"{STATISTICS.get(row.get('statistic', 'worst'), row.get('statistic'))} of "
        label += f" ({shown}{row['samples']} samples)"
    return label


# Rows of one run

def spec_rows(path, report, config, values, pending, design, sources):
    """Every [[spec]] row of a configuration with its limit, figures, status and source."""
    spec = section(report, path, "checks", "spec")
    items = {item.get("name"): item for item in section(spec, path, "items")}
    stretch = {match[1]: match[2] for note in spec.get("notes", []) if (match := STRETCH_NOTE.match(note))}
    figures = section(report, path, "figures")
    corners = [corner["name"] for corner in config["corner"]]
    rows = []
    for row in config["spec"]:
        name = row["name"]

        # Take the status from the report, or open from the pending list
        reasons = [reason for key, reason in pending if fnmatch.fnmatchcase(f"{design}:spec:{name}", key)]
        if reasons:
            status = "open"
        elif row.get("stretch"):
            if name not in stretch:
                raise DatasheetError(f"{path}: the spec check says nothing of the stretch row {name}")
            status = f"{stretch[name]} (stretch)"
        elif name not in items:
            raise DatasheetError(f"{path}: the spec check has no item for row {name}")
        elif items[name].get("status") == "error":
            raise DatasheetError(f"{path}: row {name} could not run ({items[name].get('text')})")
        else:
            status = "met" if items[name].get("status") == "pass" else "missed"
        measured = status not in ("open", "not measured (stretch)")
        if measured and f"spec.{name}" not in figures:
            raise DatasheetError(f"{path}: no figure spec.{name} for row {name}")

        # Fill one cell a corner
        wanted = row.get("corners") or (corners[:1] if row.get("samples") else corners)
        cells = {}
        for corner in corners:
            pairs = [(where, value) for where, value in values.get(name, []) if corner_of(where) == corner]
            if pairs:
                cells[corner] = corner_figure(row, pairs)
            elif corner not in wanted:
                cells[corner] = "n/a"
            elif measured:
                raise DatasheetError(f"{path}: row {name} has no figure at {corner}")
            else:
                cells[corner] = "not measured"

        if row["figure"] == RELOCK_FIGURE and measured:
            status += ", from the first comparison"
        rows.append({"label": row_label(row), "limit": limit_text(row), "cells": cells, "status": status,
                     "source": source_of(row, sources), "own": name in config["own"],
                     "reason": first_sentence(reasons[0]) if reasons else ""})
    return rows


def run_words(path, report, command):
    verdict = section(report, path, "verdict")
    left = [f"{name} {check.get('status')}" for name, check in section(report, path, "checks").items()
            if check.get("status") not in ("pass", "n/a")]
    return (f"the last `{command}` (signoff {report.get('version', 'of unknown version')}), which ended SIGNOFF {verdict}"
            + (f" with {', '.join(left)}" if left else ""))


# Wake

def wake_lead(path):
    """Reference cycles from the write that clears sleep to the first comparison of a wake, and PARK's
    share: one cycle to leave STANDBY, PARK_CYCLES in PARK, one in RELEASE and the cycle in CLOSE in
    which the first pair is compared."""
    match = re.search(r"(?m)^\s*parameter\s+int\s+PARK_CYCLES\s*=\s*(\d+)\s*,?\s*$", read_text(path))
    if not match:
        raise DatasheetError(f"{path}: no PARK_CYCLES parameter")
    park = int(match[1])
    return 1 + park + 1 + 1, park


def relock_words(root, config, values):
    """Where the relock count starts, and the count from the write that clears sleep at each corner."""
    rows = [row for row in config["spec"] if row["figure"] == RELOCK_FIGURE]
    if not rows:
        return []
    lead, park = wake_lead(root / "rtl/thalm_ctrl.sv")
    binding = next((row for row in rows if not row.get("stretch")), rows[0])
    corners = [corner["name"] for corner in config["corner"]]
    counts = {}
    for corner in corners:
        found = [value for where, value in values.get(binding["name"], []) if corner_of(where) == corner]
        if found:
            counts[corner] = max(found) + lead
    text = (f"Relock is counted from the first comparison after the wake, which follows the write that clears sleep "
            f"by {lead} reference cycles: one to leave STANDBY, {park} in PARK, one in RELEASE and the cycle in CLOSE "
            "in which the first pair is compared.")
    if counts:
        text += (" Counted from that write, the error stays within 50 ps after "
                 + ", ".join(f"{counts[corner]:g} ({corner})" for corner in corners if corner in counts) + " reference cycles")
        limits = [row for row in rows if "max" in row]
        verdicts = [f"{'within' if max(counts.values()) <= row['max'] else 'beyond'} the {row['max']:g} cycles of the "
                    f"{'stretch' if row.get('stretch') else 'binding'} row" for row in limits]
        text += (", " + " and ".join(verdicts) if verdicts else "") + "."
    return [text, ""]


# Ports and registers

def port_rows(path):
    match = re.search(r"(?im)^\.subckt\s+thalm\s+(.*(?:\n\+.*)*)", read_text(path))
    if not match:
        raise DatasheetError(f"{path}: no .subckt thalm line")
    groups = []
    for name in match[1].replace("\n+", " ").split():
        base = re.sub(r"\d+$", "", name) if name not in PORTS else name
        if groups and base != name and groups[-1][0] == base:
            groups[-1][1].append(name)
        else:
            groups.append((base, [name]))
    unknown = [base for base, _ in groups if base not in PORTS]
    absent = [base for base in PORTS if base not in {base for base, _ in groups}]
    if unknown or absent:
        raise DatasheetError(f"{path}: ports without a description {unknown}, descriptions of no port {absent}")
    return [(members[0] if len(members) == 1 else f"{members[0]}..{members[-1]}", *PORTS[base]) for base, members in groups]


def register_table(path):
    match = re.search(r"(?m)^## Registers\s*\n+((?:\|.*\n)+)", read_text(path))
    if not match:
        raise DatasheetError(f"{path}: no register table under '## Registers'")
    return match[1].rstrip("\n").splitlines()


# Document

def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    return lines + ["| " + " | ".join(str(cell).replace("|", r"\|") for cell in row) + " |" for row in rows]


def corner_words(corner):
    passives = f", passives {corner['res']}" if corner.get("res") else ""
    return f"{corner['process']} process, {corner['vdd']:.2f} V, {corner['temp']:g} C{passives}"


def render(root):
    """The datasheet's text, its number of rows and its number of open rows."""
    root = pathlib.Path(root)

    # Read both runs
    paths, reports, configs, rows, values = {}, {}, {}, {}, {}
    pending = read_pending(root / "signoff/pending")
    for design in DESIGNS:
        paths[design] = root / "build/signoff" / design / "report.json"
        print(f"datasheet: reading {paths[design].relative_to(root)}")
        reports[design] = read_report(paths[design])
        configs[design] = read_config(root, design)
        values[design] = read_values(paths[design].parent / "spec/values.csv")
        rows[design] = spec_rows(paths[design], reports[design], configs[design], values[design], pending, design,
                                 bench_sources(root, configs[design]))

    # Take the ring block's layout checks
    ring_checks = section(reports["ring"], paths["ring"], "checks")
    drc, lvs = (section(ring_checks, paths["ring"], check, "status") for check in ("drc", "lvs"))
    area = section(reports["ring"], paths["ring"], "figures", "ring.area_um2")

    # Derive the operating range from the corners
    corners = configs["thalm"]["corner"]
    if not corners:
        raise DatasheetError("signoff/thalm.toml: no [[corner]]")
    typical = next((corner for corner in corners if corner["process"] == "tt"), corners[0])
    supplies = [corner["vdd"] for corner in corners]
    temperatures = [corner["temp"] for corner in corners]
    tolerance = max(abs(vdd - typical["vdd"]) for vdd in supplies) / typical["vdd"] * 100
    names = [corner["name"] for corner in corners]
    ring_names = [corner["name"] for corner in configs["ring"]["corner"]]

    out = [
        "# Thalm datasheet",
        "",
        "This datasheet is generated by tools/datasheet.py from the last sign-off run and must not be edited by hand. "
        "You can write it again with `make datasheet` after `make check`.",
        "",
        "Thalm is a multiplying delay-locked loop for SKY130. From a 50 MHz reference it makes a 600 MHz clock (N = 12) "
        "and, from the same divider, a 200 MHz clock with a 50 % duty cycle, each into 0.2 pF. "
        "It clocks a burst-mode serial transmitter whose lanes sleep between bursts, so it keeps its codes through standby "
        "and relocks within a few reference cycles.",
        "",
        "## Operating conditions",
        "",
        f"Thalm operates from a {typical['vdd']:.1f} V supply +/- {tolerance:.0f} % ({min(supplies):.2f} to {max(supplies):.2f} V) "
        f"over {min(temperatures):g} to {max(temperatures):g} C. The rows below are held at these corners, "
        "and some of them also at crossings of the ranges (slow and cold, fast and hot at 1.71 V).",
        "",
        *table(["Corner", "Conditions"], [(corner["name"], corner_words(corner)) for corner in corners]),
        "",
        "## Performance",
        "",
        f"The figures come from {run_words(paths['thalm'], reports['thalm'], 'signoff run signoff/thalm.toml')}. "
        "Its report and the folder of every bench run are in build/signoff/thalm. "
        "Where a row has mismatch samples, its figure is the worst sample or the stated statistic. "
        "A row held at a crossing is listed under its process corner, and n/a marks a corner that a row does not cover.",
        "",
        "The source column says what was simulated. In \"extracted ring\" the ring is its extracted layout and every other block "
        "is its schematic with estimated wire loads. \"schematic\" is a bench without the ring. "
        "\"model\" is the phase-domain model fitted at that corner to the benches on the extracted ring. "
        "Random jitter is an estimate from the model's sums of simulated device noise, because ngspice transient analysis is noiseless. "
        "\"logic\" is a run of the control logic that simulates no transistors.",
        "",
    ]

    # Write the row tables
    header = ["Row", "Limit", *names, "Status", "Source"]
    for title, own in (("Specification", False), ("Design rows", True)):
        out += [f"### {title}", ""]
        if own:
            out += ["These rows are the design's own and cover the cases that the specification's rows rely on.", ""]
        out += table(header, [(row["label"], row["limit"], *[row["cells"][name] for name in names], row["status"], row["source"])
                              for row in rows["thalm"] if row["own"] == own])
        out.append("")
        if not own:
            out += relock_words(root, configs["thalm"], values["thalm"])
    opened = [row for design in DESIGNS for row in rows[design] if row["status"] == "open"]
    if opened:
        out += ["### Open rows", "", "These rows are on the pending list and are not signed off:", ""]
        out += [f"- {row['label']}: {row['reason']}." for row in opened]
        out.append("")

    out += [
        "## Ring block",
        "",
        f"The ring is drawn and signed off as a block of its own. Its figures come from "
        f"{run_words(paths['ring'], reports['ring'], 'signoff run signoff/ring.toml')}. "
        f"Its layout measures {area:.1f} um2. Signoff's DRC {'is clean' if drc == 'pass' else 'ended ' + drc}, "
        f"and LVS {'matches the schematic' if lvs == 'pass' else 'ended ' + lvs}. "
        f"Known issues in the README lists what the kit's other KLayout deck still reports on the drawing.",
        "",
        *table(["Row", "Limit", *ring_names, "Status", "Source"],
               [(row["label"], row["limit"], *[row["cells"][name] for name in ring_names], row["status"], row["source"])
                for row in rows["ring"]]),
        "",
        "## Ports",
        "",
        "The top subcircuit only wires the blocks. The controls come from the logic's registers through kit buffers.",
        "",
        *table(["Port", "Direction", "Function"], port_rows(root / "circuit/thalm.spice")),
        "",
        "## Registers",
        "",
        "The logic is clocked by the rising edge of ref_in, and every register clears at power-on reset.",
        "",
        *register_table(root / "rtl/README.md"),
        "",
        "## Plots",
        "",
        "The plots are committed with the design. The tuning, lock and phase noise plots were drawn from an earlier run "
        "of the same benches on the extracted ring, not from the run of the tables above.",
        "",
    ]
    for name, caption in PLOTS:
        if not (root / "doc" / name).is_file():
            raise DatasheetError(f"doc/{name}: no such plot")
        out += [f"![{caption}]({name})", ""]
    return "\n".join(out).rstrip("\n") + "\n", sum(map(len, rows.values())), len(opened)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Writes the datasheet from the last sign-off run.")
    parser.add_argument("--root", default=".", help="project root")
    parser.add_argument("--out", default=OUTPUT, help="datasheet, relative to the root")
    arguments = parser.parse_args(argv)
    try:
        text, count, opened = render(arguments.root)
    except DatasheetError as error:
        print(f"datasheet: error: {error}", file=sys.stderr)
        return 1
    (pathlib.Path(arguments.root) / arguments.out).write_text(text)
    print(f"datasheet: wrote {arguments.out}, {count} rows, {opened} of them open")
    return 0


if __name__ == "__main__":
    sys.exit(main())
