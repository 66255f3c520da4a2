# Tests of the logic bench runner and its measurements

import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent))
import run  # noqa: E402

sys.path.insert(0, str(run.ROOT))
from model import equations, params  # noqa: E402

MEASURE = run.CASES / "measure"


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    build = tmp_path_factory.mktemp("logic")
    return build, run.compile_once(build, "bench", run.RTL + run.BENCH, fresh=True)


# Log parsing
def test_parse_reads_figures_and_misses():
    text = ("pass: cold start: locked\n"
            "miss: cold start: static error\n"
            "model: rst_n released early\n"
            "cold_lock_us = 14.430\n"
            "first_error_ps = -67.5\n"
            "leak = 3e-10\n"
            "tb/thalm_tb.sv:374: $finish called at 15250000 (1ps)\n")
    figures, misses = run.parse(text)
    assert figures == {"cold_lock_us": 14.43, "first_error_ps": -67.5, "leak": 3e-10}
    assert misses == ["cold start: static error"]


@pytest.mark.parametrize("text", [
    "cold_lock_us = fast\n",
    "cold_lock_us = 1.0 us\n",
    "FATAL: bench stopped\n",
    "checks = 3\nchecks = 4\n",
])
def test_parse_rejects_garbled_lines(text):
    with pytest.raises(run.BenchError):
        run.parse(text)


# Parameter files
@pytest.mark.parametrize("name", ["garbled", "missing", "unknown", "no_injection"])
def test_bad_parameter_file_stops_the_run(bench, name):
    build, vvp = bench
    with pytest.raises(run.BenchError):
        run.run_case(vvp, MEASURE / f"{name}.params", build)


def test_absent_parameter_file_stops_the_run(bench):
    build, vvp = bench
    with pytest.raises(run.BenchError):
        run.run_case(vvp, MEASURE / "absent.params", build)


def test_case_conflicting_with_file_stops_the_run(bench):
    build, vvp = bench
    with pytest.raises(run.BenchError):
        run.run_case(vvp, run.CASES / "sleep_plain.params", build, case="cold_start")


# Relock measurement: with the ring following vctrl at once, a 40 mV step at G = 0.3 leaves about 400 ps, which falls under 50 ps
# at the seventh comparison (400 x 0.7^6 = 47 ps), whichever way the step goes.
@pytest.mark.parametrize("side, sign", [("low", 1), ("high", -1)])
def test_relock_cycles_after_a_known_step(bench, side, sign):
    build, vvp = bench
    figures, _ = run.run_case(vvp, MEASURE / f"wake_step_{side}.params", build)
    assert figures["relock_cycles"] == 7
    assert 370 < sign * figures["wake_first_error_ps"] < 420


def model_params(source, folder):
    """The model's own parameters of a case file, without its bench_ lines."""
    lines = [line for line in source.read_text().splitlines() if not line.startswith("bench_")]
    (folder / "model.params").write_text("\n".join(lines) + "\n")
    return params.read(folder / "model.params")


# Injection term: after a wake 80 ps slow, the second error follows the Python model, about 40 ps,
# against 56 ps without the term and 72 ps with its sign swapped.
def test_wake_follows_the_injection_term(bench, tmp_path):
    build, vvp = bench
    source = MEASURE / "wake_injection.params"
    figures, _ = run.run_case(vvp, source, build)
    p = model_params(source, tmp_path)
    band, trim = int(figures["band"]), int(figures["trim"])
    first = figures["wake_first_error_ps"] * 1e-12
    start = equations.control_for(p, band, p["ratio"] / (p["tref_s"] + first))
    errors = equations.locked_run(p, band, start, 2, trim).errors * 1e12
    plain = equations.locked_run(dict(p, injection_slope=0.0), band, start, 2, trim).errors * 1e12
    assert 60 < figures["wake_first_error_ps"] < 100
    assert abs(errors[0] - figures["wake_first_error_ps"]) < 0.05
    assert abs(errors[1] - figures["wake_second_error_ps"]) < 0.1
    assert abs(errors[1] - plain[1]) > 10


# Restart terms: the bench's wake and the Python relock agree on the hold switch's three steps, the
# droop and the restart's own error. Without the terms the first error moves by more than 100 ps,
# and with the reconnection step reaching the ring at the starting edge by about 39 ps (-97.9
# against -136.9 ps), since the hold switch closes half a period into the first period.
def test_wake_agrees_with_the_python_relock(bench, tmp_path):
    build, vvp = bench
    source = MEASURE / "wake_restart.params"
    figures, misses = run.run_case(vvp, source, build)
    p = model_params(source, tmp_path)
    band, trim = int(figures["band"]), int(figures["trim"])
    standby = figures["wake_hold_open_us"] * 1e-6
    result = equations.relock(p, band, standby, trim=trim)
    bare = equations.relock(dict(p, restart_error_s=0.0, hold_open_v=0.0, restart_v=0.0, reconnect_v=0.0),
                            band, standby, trim=trim)
    errors = result.run.errors * 1e12
    print(f"bench {figures['wake_first_error_ps']:.2f}, {figures['wake_second_error_ps']:.2f} ps; "
          f"model {errors[0]:.2f}, {errors[1]:.2f} ps; without the terms {bare.first_error_s * 1e12:.2f} ps")
    assert misses == []
    assert 9.9 < figures["wake_hold_open_us"] < 10.5
    assert errors[0] == pytest.approx(figures["wake_first_error_ps"], abs=0.05)
    assert errors[1] == pytest.approx(figures["wake_second_error_ps"], abs=0.1)
    assert abs(result.first_error_s - bare.first_error_s) > 100e-12


# Reset test: a register left without reset must show as unknown outputs
def test_reset_test_counts_an_unreset_register(tmp_path):
    rtl = tmp_path / "rtl"
    rtl.mkdir()
    for source in run.RTL:
        shutil.copy(source, rtl / source.name)
    regs = rtl / "regs.sv"
    text = regs.read_text()
    text, count = re.subn(r"if \(!por_n\)\n      rdata <= '0;\n    else if", "if", text)
    assert count == 1
    regs.write_text(text)
    vvp = run.compile_once(tmp_path, "reset", sorted(rtl.glob("*.sv")) + run.RESET, fresh=True)
    assert run.run_reset(vvp, tmp_path) == 8


def test_reset_test_passes_the_design(tmp_path):
    vvp = run.compile_once(tmp_path, "reset", run.RTL + run.RESET, fresh=True)
    assert run.run_reset(vvp, tmp_path) == 0


# Command line
def test_suite_fails_without_its_cases(tmp_path):
    script = tmp_path / "tb" / "run.py"
    script.parent.mkdir()
    shutil.copy(run.__file__, script)
    shutil.copytree(run.ROOT / "rtl", tmp_path / "rtl")
    for source in run.BENCH + run.RESET:
        shutil.copy(source, tmp_path / "tb" / source.name)
    (tmp_path / "tests" / "cases" / "logic").mkdir(parents=True)
    result = subprocess.run([sys.executable, str(script)], capture_output=True, text=True)
    assert result.returncode != 0
    assert "failures =" not in result.stdout
