"""Recovery measurement tests"""

import numpy as np
import pytest

from measure import recover
from measure.edges import MeasurementError

VDD = 1.8
PERIOD = 20e-9
STEP = 0.1e-9
WORDS = {"run": "11111110", "lost": "11010000", "bias": "10000000", "park": "11100000", "release": "11110100",
         "disable": "11110000", "standby": "10100000", "calibrate": "11010001", "off": "00000000"}


def controls_for(words):
    """Control waveforms that hold one word a period, switching 1 ns after each period starts."""
    time = np.arange(0.0, len(words) * PERIOD, STEP)
    period = np.minimum((np.maximum(time - 1e-9, 0.0) // PERIOD).astype(int), len(words) - 1)
    controls = {}
    for bit, name in enumerate(recover.CONTROLS):
        levels = np.array([VDD * int(word[bit]) for word in words])
        controls[name] = levels[period]
    return time, controls


def samples(count):
    return np.arange(count) * PERIOD + 5e-9


# Logic states

def test_states_known_path():
    names = ["run", "run", "lost", "lost", "lost", "bias", "park", "park", "release", "run"]
    time, controls = controls_for([WORDS[name] for name in names])
    labels = recover.control_states(time, controls, VDD / 2, samples(len(names)))
    steps = recover.path(labels)
    print(f"path {steps}")
    assert labels == names
    assert steps == [("run", 2), ("lost", 3), ("bias", 1), ("park", 2), ("release", 1), ("run", 1)]


def test_every_label_reads_back():
    names = list(WORDS)
    time, controls = controls_for([WORDS[name] for name in names])
    assert recover.control_states(time, controls, VDD / 2, samples(len(names))) == names


def test_swapped_controls_change_the_label():
    time, controls = controls_for([WORDS["park"], WORDS["lost"]])
    controls["inj_en"], controls["rst_n"] = controls["rst_n"], controls["inj_en"]
    assert recover.control_states(time, controls, VDD / 2, samples(2)) == ["lost", "park"]


def test_unknown_word_keeps_its_bits():
    time, controls = controls_for(["01000000"])
    assert recover.control_states(time, controls, VDD / 2, samples(1)) == ["x01000000"]


@pytest.mark.parametrize("case", ["missing", "nan", "outside", "no samples", "short"])
def test_states_bad_input_fails(case):
    time, controls = controls_for([WORDS["run"], WORDS["park"]])
    times = samples(2)
    if case == "missing":
        del controls["hold_n"]
    elif case == "nan":
        controls["pump_en"] = controls["pump_en"].copy()
        controls["pump_en"][10] = np.nan
    elif case == "outside":
        times = samples(3)
    elif case == "no samples":
        times = np.array([])
    elif case == "short":
        controls["cmp_en"] = controls["cmp_en"][:-1]
    with pytest.raises(MeasurementError):
        recover.control_states(time, controls, VDD / 2, times)


@pytest.mark.parametrize("labels", [[], ["run", ""], ["run", None]])
def test_path_bad_input_fails(labels):
    with pytest.raises(MeasurementError):
        recover.path(labels)


# Largest move

def bumps(first, second):
    """1 V with a move of first at 20 ns and of second at 60 ns, each 10 ns wide."""
    time = np.arange(0.0, 100e-9, STEP)
    signal = np.ones_like(time)
    signal[(time >= 20e-9) & (time < 30e-9)] += first
    signal[(time >= 60e-9) & (time < 70e-9)] += second
    return time, signal


@pytest.mark.parametrize("first, second, expected, when", [
    (-0.030, 0.010, -0.030, 20e-9),
    (0.010, -0.030, -0.030, 60e-9),
    (0.030, -0.010, 0.030, 20e-9),
    (-0.010, 0.030, 0.030, 60e-9),
])
def test_largest_move_either_sign_and_order(first, second, expected, when):
    time, signal = bumps(first, second)
    move, at = recover.largest_move(time, signal, 10e-9, 90e-9, 1.0)
    print(f"moves {first:+.3f}, {second:+.3f} V: largest {move:+.4f} V at {at * 1e9:.1f} ns")
    assert move == pytest.approx(expected, abs=1e-9)
    assert at == pytest.approx(when, abs=STEP)


def test_largest_move_keeps_to_its_window():
    time, signal = bumps(0.030, -0.005)
    move, _ = recover.largest_move(time, signal, 40e-9, 90e-9, 1.0)
    assert move == pytest.approx(-0.005, abs=1e-9)


def test_largest_move_from_the_origin():
    time, signal = bumps(0.0, 0.0)
    move, _ = recover.largest_move(time, signal, 10e-9, 90e-9, 0.98)
    assert move == pytest.approx(0.02, abs=1e-9)


@pytest.mark.parametrize("case", ["empty window", "uncovered", "nan origin", "nan sample"])
def test_largest_move_bad_input_fails(case):
    time, signal = bumps(0.01, 0.0)
    start, stop, origin = 10e-9, 90e-9, 1.0
    if case == "empty window":
        start, stop = stop, start
    elif case == "uncovered":
        stop = 200e-9
    elif case == "nan origin":
        origin = np.nan
    else:
        signal[5] = np.nan
    with pytest.raises(MeasurementError):
        recover.largest_move(time, signal, start, stop, origin)


# Clock over a window

def clock(hertz, stop_at=None, end=2e-6):
    """A square clock from 0 to end, held low from stop_at on."""
    time = np.arange(0.0, end, 10e-12)
    signal = np.where(np.sin(2 * np.pi * hertz * time + 0.3) > 0, VDD, 0.0)
    if stop_at is not None:
        signal[time >= stop_at] = 0.0
    return time, signal


def test_clock_run_known_answer():
    time, signal = clock(600e6)
    count, mean, wait = recover.clock_run(time, signal, VDD / 2, 100e-9, 1100e-9)
    print(f"600 MHz over 1 us: {count} edges, period {mean * 1e12:.2f} ps, longest wait {wait * 1e12:.1f} ps")
    assert count in (599, 600, 601)
    assert mean == pytest.approx(1 / 600e6, rel=1e-3)
    assert wait == pytest.approx(1 / 600e6, rel=0.02)


def test_clock_run_half_rate_counts_half():
    time, signal = clock(300e6)
    count, mean, _ = recover.clock_run(time, signal, VDD / 2, 100e-9, 1100e-9)
    assert count in (299, 300, 301)
    assert mean == pytest.approx(1 / 300e6, rel=1e-3)


def test_clock_that_stops_shows_its_wait():
    time, signal = clock(600e6, stop_at=600e-9)
    count, _, wait = recover.clock_run(time, signal, VDD / 2, 100e-9, 1100e-9)
    assert count in (299, 300, 301)
    assert wait == pytest.approx(500e-9, abs=2e-9)


def test_clock_that_starts_late_shows_its_wait():
    time, signal = clock(600e6)
    signal[time < 700e-9] = 0.0
    count, _, wait = recover.clock_run(time, signal, VDD / 2, 100e-9, 1100e-9)
    assert count in (239, 240, 241)
    assert wait == pytest.approx(600e-9, abs=2e-9)


def test_no_clock_counts_nothing():
    time, signal = clock(600e6, stop_at=0.0)
    count, mean, wait = recover.clock_run(time, signal, VDD / 2, 100e-9, 1100e-9)
    assert count == 0 and np.isnan(mean)
    assert wait == pytest.approx(1e-6)


@pytest.mark.parametrize("case", ["empty window", "uncovered", "nan"])
def test_clock_run_bad_input_fails(case):
    time, signal = clock(600e6, end=1e-6)
    start, stop = 100e-9, 900e-9
    if case == "empty window":
        start, stop = stop, start
    elif case == "uncovered":
        stop = 1.5e-6
    else:
        signal[1000] = np.nan
    with pytest.raises(MeasurementError):
        recover.clock_run(time, signal, VDD / 2, start, stop)


# Errors outside the lock window

def test_longest_outside_either_order():
    errors = np.array([10, 150, -200, 120, 30, 300, -101, 50]) * 1e-12
    assert recover.longest_outside(errors, 100e-12) == (3, 1)
    assert recover.longest_outside(errors[::-1], 100e-12) == (3, 4)


def test_longest_outside_takes_the_first_of_equal_runs():
    errors = np.array([200, -200, 0, -300, 300, 0]) * 1e-12
    assert recover.longest_outside(errors, 100e-12) == (2, 0)


def test_longest_outside_counts_the_limit_as_outside():
    assert recover.longest_outside(np.array([100e-12, -100e-12, 99e-12]), 100e-12) == (2, 0)


def test_longest_outside_all_inside():
    assert recover.longest_outside(np.array([10e-12, -40e-12]), 100e-12) == (0, None)


@pytest.mark.parametrize("errors, limit", [
    ([], 100e-12), ([1e-12, np.nan], 100e-12), ([[1e-12, 2e-12]], 100e-12), ([1e-12], 0.0), ([1e-12], -1e-12),
])
def test_longest_outside_bad_input_fails(errors, limit):
    with pytest.raises(MeasurementError):
        recover.longest_outside(np.array(errors, dtype=float), limit)
