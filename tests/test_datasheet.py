"""Datasheet tests."""

import json
import shutil
from pathlib import Path

import pytest

from tools import datasheet
from tools.datasheet import DatasheetError

PROJECT = Path(__file__).resolve().parents[1]

LIMITS = """
[[corner]]
name = "tt"
process = "tt"
vdd = 1.80
temp = 25

[[corner]]
name = "ss"
process = "ss"
vdd = 1.71
temp = 125
res = "high"
cap = "high"

[[corner]]
name = "ff"
process = "ff"
vdd = 1.89
temp = -40
res = "low"
cap = "low"

[[spec]]
name = "range_high"
figure = "ring.fmax_mhz"
min = 660
unit = "MHz"
about = "Highest band reaches 660 MHz"

[[spec]]
name = "div3_duty"
figure = "divider.duty_pct"
min = 48
max = 52
unit = "%"
samples = 3
statistic = "3sigma"
corners = ["tt", "ss", "ff"]
about = "200 MHz duty cycle"

[[spec]]
name = "static_phase_error"
figure = "pump.static_error_ps"
max = 20
unit = "ps"
samples = 3
corners = ["tt", "ss", "ff"]
about = "Static phase error after trim"

[[spec]]
name = "relock"
figure = "model.relock_cycles"
max = 12
unit = "cycles"
about = "Relock after 100 us standby"

[[spec]]
name = "relock_fast"
figure = "model.relock_cycles"
max = 6
unit = "cycles"
stretch = true
about = "Relock after 100 us standby, stretch"

[[spec]]
name = "jitter"
figure = "model.jitter_ps"
max = 10
unit = "ps"
about = "Integrated jitter"

[[spec]]
name = "jitter_low"
figure = "model.jitter_ps"
max = 8
unit = "ps"
stretch = true
about = "Integrated jitter, stretch"
"""

CONFIG = """
include = "signoff/thalm.limits.toml"

[[cell]]
name = "ring"
layout = "build/layout/ring.gds"

[[bench]]
name = "ring"
deck = "bench/ring.sp"

[[bench]]
name = "divider"
deck = "bench/divider.sp"

[[bench]]
name = "pump"
deck = "bench/pump.sp"

[[bench]]
name = "model"
command = "python3 model/run.py model"
cell = ["pump", "ring"]

[[spec]]
name = "path_skew_cold"
figure = "pump.skew_ps"
max = 8
unit = "ps"
corners = ["ss"]
at = {temp = -40}
reason = "crossing: slow and cold"
about = "Path skew, slow and cold (R11)"
"""

RING_LIMITS = """
[[corner]]
name = "tt"
process = "tt"
vdd = 1.80
temp = 25

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.71
temp = -40
res = "high"
cap = "high"

[[spec]]
name = "range_high"
figure = "ring.fmax_mhz"
min = 660
unit = "MHz"
about = "Highest band of the extracted ring reaches 660 MHz"
"""

RING_CONFIG = """
include = "signoff/ring.limits.toml"

[library]
cells = ["ring"]
layout = "build/layout/{cell}.gds"

[[bench]]
name = "ring"
deck = "bench/ring.sp"
"""

VALUES = [
    ("range_high", "tt", 947.4), ("range_high", "ss", 730.3), ("range_high", "ff", 1101.0),
    ("div3_duty", "tt, 3sigma of 3 samples", 49.1), ("div3_duty", "tt, 3sigma of 3 samples", 50.9),
    ("div3_duty", "ss, 3sigma of 3 samples", 50.32), ("div3_duty", "ss, 3sigma of 3 samples", 51.26),
    ("div3_duty", "ff, 3sigma of 3 samples", 49.6), ("div3_duty", "ff, 3sigma of 3 samples", 50.4),
    ("static_phase_error", "tt sample 1", 3.0), ("static_phase_error", "tt sample 2", 11.34),
    ("static_phase_error", "tt sample 3", 5.0),
    ("static_phase_error", "ss sample 1", 7.5), ("static_phase_error", "ss sample 2", 2.0),
    ("static_phase_error", "ss sample 3", 1.0),
    ("static_phase_error", "ff sample 1", 0.5), ("static_phase_error", "ff sample 2", 0.25),
    ("static_phase_error", "ff sample 3", 0.75),
    ("relock", "tt", 2.0), ("relock", "ss", 3.0), ("relock", "ff", 2.0),
    ("relock_fast", "tt", 2.0), ("relock_fast", "ss", 3.0), ("relock_fast", "ff", 2.0),
    ("jitter", "tt", 1.2), ("jitter", "ss", 1.1), ("jitter", "ff", 1.39),
    ("jitter_low", "tt", 1.2), ("jitter_low", "ss", 1.1), ("jitter_low", "ff", 1.39),
    ("path_skew_cold", "ss temp=-40", 9.72),
]

PENDING = ("# Open items\n"
           "thalm:spec:path_skew_cold   9.72 ps at ss, 1.71 V, -40 C (limit 8 ps). Two attempts so far\n"
           "datasheet                   not built yet\n")


def item(name, status="pass"):
    return {"name": name, "status": status, "text": f"{name} text"}


def thalm_report():
    spec = {"status": "open", "figures": {},
            "items": [item("range_high"), item("div3_duty"), item("static_phase_error"), item("relock"),
                      item("jitter"), {**item("path_skew_cold", "fail"), "pending": "9.72 ps"}],
            "notes": ["stretch row jitter_low, met on the schematic: 1.39 ps (at most 8) at ff",
                      "stretch row relock_fast, met on the schematic: 3 cycles (at most 6) at ss"]}
    figures = {"spec.range_high": 730.3, "spec.div3_duty": 51.26, "spec.static_phase_error": 11.34,
               "spec.relock": 3.0, "spec.relock_fast": 3.0, "spec.jitter": 1.39, "spec.jitter_low": 1.39, "spec.path_skew_cold": 9.72}
    return {"version": "test", "name": "thalm", "verdict": "OPEN", "figures": figures,
            "checks": {"lock": {"status": "pass", "items": [], "notes": []}, "spec": spec}}


def ring_report():
    checks = {"drc": {"status": "pass", "items": [item("ring")]}, "lvs": {"status": "pass", "items": [item("ring")]},
              "spec": {"status": "pass", "items": [item("range_high")], "notes": []}}
    return {"version": "test", "name": "ring", "verdict": "PASS", "checks": checks,
            "figures": {"ring.area_um2": 1234.5, "spec.range_high": 752.5}}


def write_values(folder, rows):
    folder.mkdir(parents=True, exist_ok=True)
    lines = ["row,where,value,unit,netlist"] + [f'{row},"{where}",{value},u,schematic' for row, where, value in rows]
    (folder / "values.csv").write_text("\n".join(lines) + "\n")


@pytest.fixture
def project(tmp_path):
    """A small project with one sign-off run of each configuration."""
    for relative, text in (("signoff/thalm.limits.toml", LIMITS), ("signoff/thalm.toml", CONFIG),
                           ("signoff/ring.limits.toml", RING_LIMITS), ("signoff/ring.toml", RING_CONFIG),
                           ("signoff/pending", PENDING),
                           ("bench/ring.sp", "* ring\nxdut vdd vss ref n0\n+ ring\n"),
                           ("bench/divider.sp", "* divider\nxring vdd vss n0 ring\nxdiv vdd vss n0 div divider\n"),
                           ("bench/pump.sp", "* pump\nxpump vdd vss up dn pump l=1\n")):
        (tmp_path / relative).parent.mkdir(parents=True, exist_ok=True)
        (tmp_path / relative).write_text(text)
    for relative in ("circuit/thalm.spice", "rtl/README.md", "rtl/thalm_ctrl.sv"):
        (tmp_path / relative).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(PROJECT / relative, tmp_path / relative)
    for name, _ in datasheet.PLOTS:
        (tmp_path / "doc").mkdir(exist_ok=True)
        (tmp_path / "doc" / name).write_bytes(b"")
    build = tmp_path / "build/signoff"
    for name, report, values in (("thalm", thalm_report(), VALUES),
                                 ("ring", ring_report(), [("range_high", "tt", 947.4), ("range_high", "ss_cold", 752.5)])):
        write_values(build / name / "spec", values)
        (build / name / "report.json").write_text(json.dumps(report))
    return tmp_path


def table_row(text, label):
    """The cells of the first table line that starts with this label."""
    for line in text.splitlines():
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if line.startswith("|") and cells[0].startswith(label):
            return cells
    raise AssertionError(f"no row {label!r} in the datasheet")


# Figures, status and source

def test_figures_in_their_cells(project):
    text, count, opened = datasheet.render(project)
    print(text)
    assert (count, opened) == (9, 1)
    assert table_row(text, "Highest band reaches") == ["Highest band reaches 660 MHz", "at least 660 MHz",
                                                       "947.4", "730.3", "1101", "met", "extracted ring"]
    assert table_row(text, "200 MHz duty")[2:5] == ["49.1 to 50.9", "50.32 to 51.26", "49.6 to 50.4"]
    assert table_row(text, "Static phase error")[1:5] == ["at most 20 ps", "11.34", "7.5", "0.75"]
    assert table_row(text, "Relock")[-1] == "model"
    assert table_row(text, "Integrated jitter,")[-2:] == ["met (stretch)", "model, estimate"]
    assert table_row(text, "Static phase error")[-1] == "schematic"
    assert table_row(text, "Highest band of the extracted ring")[2:] == ["947.4", "752.5", "met", "extracted ring"]
    assert "1234.5 um2" in text and "SIGNOFF OPEN" in text


# Where the relock count starts

def test_relock_counted_from_the_first_comparison(project):
    text, _, _ = datasheet.render(project)
    assert table_row(text, "Relock after 100 us standby,")[-2] == "met (stretch), from the first comparison"
    assert table_row(text, "Relock after 100 us standby")[-2] == "met, from the first comparison"
    assert "follows the write that clears sleep by 5 reference cycles: one to leave STANDBY, 2 in PARK" in text
    assert "after 7 (tt), 8 (ss), 7 (ff) reference cycles" in text
    assert "within the 12 cycles of the binding row and beyond the 6 cycles of the stretch row." in text


def test_relock_lead_follows_park(project):
    path = project / "rtl/thalm_ctrl.sv"
    path.write_text(path.read_text().replace("PARK_CYCLES    = 2,", "PARK_CYCLES    = 3,"))
    assert datasheet.wake_lead(path) == (6, 3)
    text, _, _ = datasheet.render(project)
    assert "after 8 (tt), 9 (ss), 8 (ff) reference cycles" in text


def test_relock_lead_without_park_fails(project):
    path = project / "rtl/thalm_ctrl.sv"
    path.write_text(path.read_text().replace("PARK_CYCLES", "PARKING"))
    with pytest.raises(DatasheetError, match="no PARK_CYCLES"):
        datasheet.render(project)


def test_pending_row_is_open(project):
    text, _, _ = datasheet.render(project)
    assert table_row(text, "Path skew, slow and cold") == ["Path skew, slow and cold", "at most 8 ps",
                                                           "n/a", "9.72", "n/a", "open", "schematic"]
    assert "- Path skew, slow and cold: 9.72 ps at ss, 1.71 V, -40 C (limit 8 ps)." in text
    assert "Two attempts" not in text


@pytest.mark.parametrize("order", [1, -1])
def test_worst_sample_either_order(order):
    low_row, high_row = {"max": 20}, {"min": 660}
    pairs = [("tt sample 1", 3.0), ("tt sample 2", 11.34), ("tt sample 3", -5.0)][::order]
    assert datasheet.corner_figure(high_row, pairs) == "-5"
    assert datasheet.corner_figure(low_row, pairs) == "11.34"


def test_first_sentence_keeps_decimals():
    assert datasheet.first_sentence("119.8 ps at ss, limit 400 ps. The wider tapbuf costs 40 ps") == "119.8 ps at ss, limit 400 ps"


# Missing or garbled runs

def test_writes_the_datasheet(project):
    assert datasheet.main(["--root", str(project)]) == 0
    assert (project / "doc/datasheet.md").read_text().startswith("# Thalm datasheet")


@pytest.mark.parametrize("damage, message", [
    (lambda root: (root / "build/signoff/thalm/report.json").unlink(), "no such file"),
    (lambda root: (root / "build/signoff/ring/report.json").write_text("{ not json"), "unreadable"),
    (lambda root: (root / "build/signoff/thalm/spec/values.csv").unlink(), "no such file"),
])
def test_missing_or_garbled_report_fails(project, damage, message, capsys):
    damage(project)
    assert datasheet.main(["--root", str(project)]) == 1
    error = capsys.readouterr().err
    print(error)
    assert message in error
    assert not (project / "doc/datasheet.md").exists()


def drop_thalm_figures(report):
    report["figures"] = {}


def drop_spec_check(report):
    del report["checks"]["spec"]


def drop_ring_area(report):
    del report["figures"]["ring.area_um2"]


@pytest.mark.parametrize("name, make, damage, message", [
    ("thalm", thalm_report, drop_thalm_figures, "spec.range_high"),
    ("thalm", thalm_report, drop_spec_check, "checks.spec"),
    ("ring", ring_report, drop_ring_area, "ring.area_um2"),
])
def test_report_lacking_a_part_fails(project, name, make, damage, message):
    report = make()
    damage(report)
    (project / f"build/signoff/{name}/report.json").write_text(json.dumps(report))
    with pytest.raises(DatasheetError, match=message):
        datasheet.render(project)


def test_corner_without_figure_fails(project):
    write_values(project / "build/signoff/thalm/spec", [row for row in VALUES if row[:2] != ("relock", "ss")])
    with pytest.raises(DatasheetError, match="relock has no figure at ss"):
        datasheet.render(project)
