"""Edge measurement tests."""

import math
from pathlib import Path

import numpy as np
import pytest

from measure import edges
from measure.edges import MeasurementError

CASES = Path(__file__).parent / "cases"
F0 = 600e6
FREF = 50e6


def square_wave(frequency, duty, cycles=100, ramp=40e-12, step=2.5e-12, delay=0.3e-9):
    """Trapezoid clock between 0 and VDD, its mid-swing crossings at known times."""
    cycle = 1 / frequency
    corners_time, corners_value = [0.0], [0.0]
    for index in range(cycles):
        rise = delay + index * cycle
        fall = rise + duty * cycle
        corners_time += [rise - ramp / 2, rise + ramp / 2, fall - ramp / 2, fall + ramp / 2]
        corners_value += [0.0, edges.VDD, edges.VDD, 0.0]
    time = np.arange(0.0, delay + cycles * cycle, step)
    return time, np.interp(time, corners_time, corners_value)


def uniform_edges(frequency, count, start=1e-9):
    return start + np.arange(count) / frequency


# Reading wrdata

def test_read_pairs():
    time, values = edges.read_wrdata(CASES / "wrdata_pairs.txt")
    print("pairs:", time, values.tolist())
    assert time.tolist() == [0.0, 1e-10, 2e-10]
    assert values.shape == (3, 2)
    assert values[:, 1].tolist() == [1.8, 0.9, 0.0]


def test_read_singlescale():
    time, values = edges.read_wrdata(CASES / "wrdata_singlescale.txt", singlescale=True)
    assert values.shape == (3, 3)
    assert values[:, 2].tolist() == [5e-4] * 3


def test_singlescale_read_as_pairs_raises():
    with pytest.raises(MeasurementError, match="time columns disagree"):
        edges.read_wrdata(CASES / "wrdata_singlescale.txt")


@pytest.mark.parametrize("name, message", [
    ("no_such_file.txt", "no such file"),
    ("wrdata_garbled.txt", "non-numeric"),
    ("wrdata_blank_line.txt", "empty line"),
    ("wrdata_nan.txt", "not finite"),
    ("wrdata_short_row.txt", "columns"),
    ("wrdata_header.txt", "non-numeric"),
])
def test_bad_file_raises(name, message):
    print("bad input:", name)
    with pytest.raises(MeasurementError, match=message):
        edges.read_wrdata(CASES / name)


def test_empty_file_raises(tmp_path):
    path = tmp_path / "empty.txt"
    path.write_text("\n")
    with pytest.raises(MeasurementError, match="empty file"):
        edges.read_wrdata(path)


# Period and duty

def test_period_and_duty():
    time, wave = square_wave(F0, 0.47)
    rising = edges.crossings(time, wave, edge="rising")
    falling = edges.crossings(time, wave, edge="falling")
    measured = edges.frequency(rising)
    duty = edges.duty_cycle(rising, falling)
    print(f"600 MHz at 47%: {measured / 1e6:.4f} MHz, {duty:.4f}%")
    assert measured == pytest.approx(F0, rel=1e-3)
    assert duty == pytest.approx(47.0, rel=1e-3)


def test_half_frequency_is_caught():
    time, wave = square_wave(F0 / 2, 0.5, cycles=50)
    measured = edges.frequency(edges.crossings(time, wave))
    print(f"300 MHz reads {measured / 1e6:.4f} MHz")
    assert measured == pytest.approx(F0 / 2, rel=1e-3)


def test_swapped_edges_give_complement():
    time, wave = square_wave(F0, 0.47)
    rising = edges.crossings(time, wave, edge="rising")
    falling = edges.crossings(time, wave, edge="falling")
    assert edges.duty_cycle(falling, rising) == pytest.approx(53.0, rel=1e-3)


def test_crossing_threshold_and_direction():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    wave = np.array([0.0, 1.8, 1.8, 0.0])
    assert edges.crossings(time, wave, edge="rising").tolist() == [0.5]
    assert edges.crossings(time, wave, threshold=0.45, edge="falling").tolist() == [2.75]
    with pytest.raises(ValueError):
        edges.crossings(time, wave, edge="both")


def test_too_few_edges_raise():
    with pytest.raises(MeasurementError, match="at least 3"):
        edges.period([0.0, 1e-9])
    with pytest.raises(MeasurementError, match="holds 0 falling"):
        edges.duty_cycle([0.0, 1e-9, 2e-9], [0.5e-9, 2.5e-9])
    with pytest.raises(MeasurementError, match="at least 2"):
        edges.duty_cycle([0.0, 1e-9, 2e-9], [0.5e-9])
    with pytest.raises(MeasurementError, match="not finite"):
        edges.period([0.0, math.nan, 2e-9])
    with pytest.raises(MeasurementError, match="not strictly increasing"):
        edges.period([0.0, 2e-9, 1e-9])


# Counts and phase error

def test_ring_cycles_per_reference_period():
    reference = uniform_edges(FREF, 6)
    ring = uniform_edges(F0, 60, start=1e-9 + 0.1e-9)
    ring_extra = np.sort(np.append(ring, 1e-9 + 2.5 / FREF))
    assert edges.edges_between(reference, ring).tolist() == [12] * 5
    assert edges.edges_between(reference, ring_extra).tolist() == [12, 12, 13, 12, 12]


@pytest.mark.parametrize("offset", [30e-12, -30e-12])
def test_static_phase_error_sign(offset):
    reference = uniform_edges(FREF, 20)
    feedback = reference + offset
    error = edges.static_phase_error(reference, feedback, start=reference[5])
    print(f"feedback shifted {offset * 1e12:+.0f} ps reads {error * 1e12:+.3f} ps")
    assert error == pytest.approx(offset, rel=1e-6)


def test_phase_error_sequence_and_window():
    reference = uniform_edges(FREF, 8)
    shifts = np.array([400, 280, 196, 137, 96, 67, 47, 33]) * 1e-12
    times, errors = edges.phase_errors(reference, reference + shifts, start=reference[2], stop=reference[5])
    assert times.tolist() == reference[2:6].tolist()
    assert errors == pytest.approx(shifts[2:6], rel=1e-6)
    with pytest.raises(MeasurementError, match="at least 5"):
        edges.phase_errors(reference, reference + shifts, reference[2], reference[5], minimum_periods=5)


def test_missing_feedback_edge_raises():
    reference = uniform_edges(FREF, 8)
    feedback = np.delete(reference + 20e-12, 4)
    with pytest.raises(MeasurementError):
        edges.phase_errors(reference, feedback)


@pytest.mark.parametrize("errors, worst", [
    ([30e-12, -40e-12], -40e-12),
    ([-40e-12, 30e-12], -40e-12),
    ([40e-12, -30e-12], 40e-12),
    ([-30e-12, 40e-12], 40e-12),
])
def test_worst_phase_error_both_orders(errors, worst):
    assert edges.worst_phase_error(errors) == worst


# Lock decision

def locked_run(errors, extra_edge_period=None):
    reference = uniform_edges(FREF, len(errors))
    ring = 1e-9 + 0.1e-9 + np.arange(12 * len(errors)) / F0
    if extra_edge_period is not None:
        ring = np.sort(np.append(ring, reference[extra_edge_period] + 0.5 / FREF))
    return reference, ring, reference + np.asarray(errors)


def test_locked_run():
    errors = [400e-12, 200e-12] + [20e-12] * 11
    assert edges.is_locked(*locked_run(errors))


@pytest.mark.parametrize("errors, expected", [
    ([20e-12] * 3 + [10e-12, 60e-12] + [20e-12] * 8, False),
    ([20e-12] * 3 + [60e-12, 10e-12] + [20e-12] * 8, False),
    ([20e-12] * 3 + [10e-12, 40e-12] + [20e-12] * 8, True),
    ([20e-12] * 3 + [40e-12, 10e-12] + [20e-12] * 8, True),
    ([20e-12] * 3 + [-60e-12] + [20e-12] * 9, False),
    ([20e-12] * 12 + [60e-12], True),
])
def test_lock_error_limit(errors, expected):
    assert edges.is_locked(*locked_run(errors)) is expected


def test_extra_ring_edge_breaks_lock():
    errors = [20e-12] * 13
    assert not edges.is_locked(*locked_run(errors, extra_edge_period=7))
    assert edges.is_locked(*locked_run(errors, extra_edge_period=1))


def test_missing_feedback_edge_in_lock():
    reference, ring, feedback = locked_run([20e-12] * 13)
    with pytest.raises(MeasurementError):
        edges.is_locked(reference, ring, np.delete(feedback, 6))
    drifting = 1e-9 + np.arange(13 * 13) / (13 * FREF)
    assert not edges.is_locked(reference, drifting, drifting[::12])


def test_lock_needs_enough_periods():
    with pytest.raises(MeasurementError, match="at least 11"):
        edges.is_locked(*locked_run([20e-12] * 10))


# Reference spur

def spur_edges(pattern, periods=10):
    clock = uniform_edges(F0, 12 * periods, start=20e-9 + 0.13e-9)
    return clock + np.tile(pattern, periods)


@pytest.mark.parametrize("position, shift", [(0, 10e-12), (5, 10e-12), (0, -10e-12)])
def test_spur_of_one_displaced_edge(position, shift):
    # one edge in twelve moved by e is a deviation with fundamental
    # amplitude x1 = 2 e / 12, so a phase modulation of peak 2 pi f0 x1 whose
    # sidebands each have amplitude pi f0 x1 against the carrier
    pattern = np.zeros(12)
    pattern[position] = shift
    expected = 20 * math.log10(math.pi * F0 * 2 * abs(shift) / 12)
    rule_of_thumb = 20 * math.log10(F0 * abs(shift))
    spur = edges.reference_spur(spur_edges(pattern))
    print(f"edge {position} moved {shift * 1e12:+.0f} ps: {spur:.3f} dBc, expected {expected:.3f} dBc")
    assert spur == pytest.approx(expected, abs=0.01)
    assert spur - rule_of_thumb == pytest.approx(20 * math.log10(2 * math.pi / 12), abs=0.01)


def test_spur_doubles_with_displacement():
    pattern = np.zeros(12)
    pattern[3] = 10e-12
    low = edges.reference_spur(spur_edges(pattern))
    high = edges.reference_spur(spur_edges(2 * pattern))
    assert high - low == pytest.approx(20 * math.log10(2), abs=0.01)


def test_spur_ignores_a_partial_period():
    pattern = np.zeros(12)
    pattern[0] = 10e-12
    clock = spur_edges(pattern)
    assert edges.reference_spur(clock[:-5]) == pytest.approx(edges.reference_spur(clock[:-12]), abs=1e-9)


def test_uniform_clock_has_no_spur():
    spur = edges.reference_spur(spur_edges(np.zeros(12)))
    print(f"uniform clock: {spur:.1f} dBc")
    assert spur < -150


def test_spur_needs_two_reference_periods():
    with pytest.raises(MeasurementError, match="at least 24"):
        edges.reference_spur(uniform_edges(F0, 23))


# Supply power

def test_supply_power():
    time = np.linspace(0.0, 200e-9, 20001)
    current = 2e-3 + 1e-3 * np.sin(2 * np.pi * FREF * time)
    power = edges.supply_power(time, current, 1.8, 20e-9, 120e-9)
    print(f"2 mA at 1.8 V: {power:.4f} mW")
    assert power == pytest.approx(3.6, rel=1e-4)


def test_supply_power_sign_and_window():
    time = np.linspace(0.0, 200e-9, 2001)
    current = np.full_like(time, 2e-3)
    with pytest.raises(MeasurementError, match="wrong sign"):
        edges.supply_power(time, -current, 1.8, 20e-9, 120e-9)
    with pytest.raises(MeasurementError, match="not inside"):
        edges.supply_power(time, current, 1.8, 20e-9, 220e-9)
