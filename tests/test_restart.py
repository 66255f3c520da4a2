"""Restart measurement tests"""

import numpy as np
import pytest

from measure.edges import MeasurementError
from model import restart
from model.spice import RunFailed

PERIOD = restart.PERIOD
RATIO = restart.RATIO
VDD = 1.8
INJECTION = 70e-9
PS = 1e-12


def edge_lists(errors, drop_ring=None, ring_offset=60e-12):
    """Gated reference edges a period apart after the injection, natural edges off them by
    errors, and twelve falling clk edges in every period from the injection on."""
    errors = np.asarray(errors, dtype=float)
    pairs = INJECTION + PERIOD * np.arange(1, errors.size + 1)
    starts = np.concatenate([[INJECTION], pairs])
    ring = np.concatenate([start + ring_offset + np.arange(RATIO) * PERIOD / RATIO for start in starts])
    if drop_ring is not None:
        ring = np.delete(ring, drop_ring)
    return pairs, pairs + errors, ring


# Errors and counts

@pytest.mark.parametrize("sign", [1, -1])
def test_errors_known_answer_either_sign(sign):
    errors = sign * np.array([224.0, 61.5, 22.0, 10.4, 10.1, 10.3, 10.2]) * PS
    pairs, feedback, ring = edge_lists(errors)
    found, counts = restart.restart_errors(pairs, feedback, ring, INJECTION, pairs)
    figures = restart.restart_figures(found)
    print(f"sign {sign:+d}: first {figures['first_error_s'] / PS:.2f} ps, settled "
          f"{figures['settled_error_s'] / PS:.2f} ps, restart {figures['restart_error_s'] / PS:.2f} ps")
    assert found == pytest.approx(errors, abs=1e-15)
    assert counts.tolist() == [RATIO] * errors.size
    assert figures["first_error_s"] == pytest.approx(sign * 224.0 * PS, abs=1e-15)
    assert figures["settled_error_s"] == pytest.approx(sign * 10.2 * PS, abs=1e-15)
    assert figures["restart_error_s"] == pytest.approx(sign * 213.8 * PS, abs=1e-15)


def test_early_first_edge_gives_a_negative_term():
    errors = np.array([-151.6, -20.0, -8.0, -5.0, -5.2, -5.1]) * PS
    figures = restart.restart_figures(restart.restart_errors(*edge_lists(errors), INJECTION,
                                                             edge_lists(errors)[0])[0])
    assert figures["restart_error_s"] == pytest.approx(-146.5 * PS, abs=1e-15)
    assert figures["restart_error_s"] < 0


def test_missing_natural_edge_raises():
    pairs, feedback, ring = edge_lists(np.array([-200.0, -40.0, -12.0, -10.0, -10.0]) * PS)
    with pytest.raises(MeasurementError):
        restart.restart_errors(pairs, np.delete(feedback, 2), ring, INJECTION, pairs)


def test_missing_reference_edge_raises():
    pairs, feedback, ring = edge_lists(np.array([-200.0, -40.0, -12.0, -10.0, -10.0]) * PS)
    with pytest.raises(MeasurementError):
        restart.restart_errors(np.delete(pairs, 3), feedback, ring, INJECTION, pairs)


def test_misplaced_reference_edges_raise():
    pairs, feedback, ring = edge_lists(np.array([-200.0, -40.0, -12.0, -10.0, -10.0]) * PS)
    with pytest.raises(MeasurementError):
        restart.restart_errors(pairs + 0.5 * PERIOD, feedback, ring, INJECTION, pairs)


@pytest.mark.parametrize("dropped", [3, 4 * RATIO + 4])
def test_lost_count_raises(dropped):
    pairs, feedback, ring = edge_lists(np.array([-200.0, -40.0, -12.0, -10.0, -10.0]) * PS, drop_ring=dropped)
    with pytest.raises(MeasurementError, match="ring cycles per period"):
        restart.restart_errors(pairs, feedback, ring, INJECTION, pairs)


def test_extra_cycle_raises():
    pairs, feedback, ring = edge_lists(np.array([-200.0, -40.0, -12.0, -10.0, -10.0]) * PS)
    ring = np.sort(np.append(ring, INJECTION + 0.5 * PERIOD + 1e-12))
    with pytest.raises(MeasurementError, match="ring cycles per period"):
        restart.restart_errors(pairs, feedback, ring, INJECTION, pairs)


# Settled error

def test_unsettled_tail_raises():
    with pytest.raises(MeasurementError, match="not settled"):
        restart.restart_figures(np.array([-200.0, -40.0, -14.0, -12.0, -10.5]) * PS)


def test_too_few_errors_raise():
    with pytest.raises(MeasurementError):
        restart.restart_figures(np.array([-200.0, -10.0, -10.0]) * PS)
    with pytest.raises(MeasurementError):
        restart.restart_figures(np.array([-200.0, np.nan, -10.0, -10.0]) * PS)


# Hold switch steps

def control_wave(time, level, changes):
    wave = np.full(time.shape, float(level))
    for at, new in changes:
        wave += (new - level) * 0.5 * (1 + np.tanh((time - at) / 30e-12))
        level = new
    return VDD * wave


def hold_run(steps, ripple=0.5e-3, close=True, kick=1.2e-3):
    """vctrl with steps at the hold's events, a kick that decays after the pump stops and the
    ring's ripple, and the controls."""
    schedule = restart.HoldSchedule()
    time = np.arange(0.0, schedule.stop, 5e-12)
    events = [schedule.open, schedule.disable, schedule.park + 5e-9, schedule.close]
    vctrl = np.full(time.shape, 0.8131) + ripple * np.sin(2 * np.pi * 600e6 * time)
    for at, step in zip(events, steps):
        vctrl += step * 0.5 * (1 + np.tanh((time - at - 0.3e-9) / 0.2e-9))
    since = np.clip(time - schedule.disable, 0.0, None)
    vctrl += kick * (since / 2e-9) * np.exp(1 - since / 2e-9)
    hold_n = control_wave(time, 1, [(schedule.open, 0)] + ([(schedule.close, 1)] if close else []))
    pump_en = control_wave(time, 1, [(schedule.disable, 0), (schedule.pump_on, 1)])
    ring_en = control_wave(time, 1, [(schedule.standby, 0), (schedule.park, 1)])
    return time, vctrl, hold_n, pump_en, ring_en


@pytest.mark.parametrize("steps", [(-7.6e-3, 0.3e-3, 1.4e-3, 5.6e-3), (2.0e-3, -0.8e-3, -3.0e-3, -1.1e-3)])
def test_hold_steps_known_answer(steps):
    found = restart.hold_steps(*hold_run(steps), VDD / 2)
    print("steps (mV): " + ", ".join(f"{name} {found[name] * 1e3:+.3f}"
                                     for name in ("hold_open_v", "pump_off_v", "restart_v", "reconnect_v")))
    for name, step in zip(("hold_open_v", "pump_off_v", "restart_v", "reconnect_v"), steps):
        assert found[name] == pytest.approx(step, abs=0.05e-3)


def test_hold_that_never_closes_raises():
    with pytest.raises(MeasurementError, match="CLOSE"):
        restart.hold_steps(*hold_run((-7.6e-3, 0.0, 1.4e-3, 5.6e-3), close=False), VDD / 2)


def test_level_window_outside_the_run_raises():
    time = np.linspace(0.0, 10e-9, 101)
    with pytest.raises(MeasurementError):
        restart.window_level(time, np.zeros_like(time), 8e-9, 12e-9)


# Deck pieces

def test_smooth_levels_rejects_a_change_to_the_same_level():
    print(restart.smooth_levels("hold_n", "hold_n", 1, [(60e-9, 0), (200e-9, 1)]))
    with pytest.raises(RunFailed):
        restart.smooth_levels("hold_n", "hold_n", 1, [(60e-9, 1)])


def test_partial_top_leaves_out_the_named_blocks():
    text = restart.partial_top()
    names = {line.split()[0] for line in text.splitlines() if line.startswith("x")}
    assert not names & set(restart.OPEN_LOOP_DROPPED)
    assert {"xring", "xrefbuf", "xdivider", "xfbgate", "xrefgate", "xcloop"} <= names
    assert text.lstrip().splitlines()[1].startswith(".subckt thalm_restart ")
    with pytest.raises(RunFailed):
        restart.partial_top(["xnothing"])


# Waveform file

def square(time, rises, falls, ramp=20e-12):
    """0 to VDD wave with mid-swing crossings at the given rising and falling edges."""
    points = sorted([(at, 1.0) for at in rises] + [(at, 0.0) for at in falls])
    level = 1.0 - points[0][1]
    times, values = [time[0]], [level]
    for at, new in points:
        times += [at - ramp / 2, at + ramp / 2]
        values += [level, new]
        level = new
    times.append(time[-1])
    values.append(level)
    return VDD * np.interp(time, times, values)


def write_restart_run(path, errors, release):
    schedule = restart.RestartSchedule(len(errors))
    shift = schedule.injection - INJECTION
    pairs, feedback, ring = (edges + shift for edges in edge_lists(errors))
    time = np.arange(0.0, schedule.stop, 5e-12)
    ref = schedule.injection + 0.6e-9 + PERIOD * np.arange(-3, len(errors) + 1)
    columns = [
        square(time, pairs, pairs + 2e-9),
        square(time, feedback, feedback + 2e-9),
        square(time, ring[:-1] + PERIOD / 24, ring[1:]),
        square(time, ref, ref + PERIOD / 2),
        np.full(time.shape, 0.8131),
        square(time, [release], []),
    ]
    np.savetxt(path, np.column_stack([time, *columns]), fmt="%.9e")
    return schedule


def test_restart_run_file_known_answer(tmp_path):
    errors = np.array([-224.0, -60.0, -31.0, -30.2, -30.0, -29.9]) * PS
    schedule = write_restart_run(tmp_path / "restart.txt", errors, restart.falling_ref_in(2))
    result = restart.analyse_restart(tmp_path / "restart.txt", VDD, schedule)
    print(f"errors from the file (ps): {np.round(result['errors_s'] / PS, 2).tolist()}")
    assert result["errors_s"] == pytest.approx(errors, abs=0.1 * PS)
    assert result["counts"].tolist() == [RATIO] * errors.size


def test_release_outside_the_low_half_raises(tmp_path):
    errors = np.array([-224.0, -60.0, -31.0, -30.2, -30.0, -29.9]) * PS
    schedule = write_restart_run(tmp_path / "restart.txt", errors, restart.rising_ref_in(3))
    with pytest.raises(MeasurementError, match="low half"):
        restart.analyse_restart(tmp_path / "restart.txt", VDD, schedule)


def test_garbled_run_file_raises(tmp_path):
    errors = np.array([-224.0, -60.0, -31.0, -30.2, -30.0, -29.9]) * PS
    schedule = write_restart_run(tmp_path / "restart.txt", errors, restart.falling_ref_in(2))
    lines = (tmp_path / "restart.txt").read_text().splitlines()
    (tmp_path / "restart.txt").write_text("\n".join(lines[:1000] + [lines[1000][:30]] + lines[1001:]) + "\n")
    with pytest.raises(MeasurementError):
        restart.analyse_restart(tmp_path / "restart.txt", VDD, schedule)
