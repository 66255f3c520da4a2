"""Wake measurement tests"""

import numpy as np
import pytest

from measure import wake
from measure.edges import MeasurementError

VDD = 1.8
STEP = 5e-12
RAMP = 40e-12


def pulse_train(pulses, stop=60e-9):
    """0 to VDD trapezoids whose mid-swing crossings fall at the given (rise, fall) times."""
    times, values = [0.0], [0.0]
    for rise, fall in pulses:
        times += [rise - RAMP / 2, rise + RAMP / 2, fall - RAMP / 2, fall + RAMP / 2]
        values += [0.0, VDD, VDD, 0.0]
    time = np.arange(0.0, stop, STEP)
    return time, np.interp(time, times, values)


# Longest pump pulse

def test_longest_pulse_known_answer():
    time, up = pulse_train([(12e-9, 12.3e-9), (32e-9, 33.4e-9)])
    _, down = pulse_train([(22e-9, 22.2e-9)])
    length, name = wake.longest_pulse(time, {"up": up, "dn": down}, VDD / 2, 10e-9, 50e-9)
    print(f"longest {length * 1e9:.4f} ns on {name}")
    assert length == pytest.approx(1.4e-9, abs=5e-12)
    assert name == "up"


@pytest.mark.parametrize("up_long", [True, False])
def test_longest_pulse_either_signal(up_long):
    time, short = pulse_train([(20e-9, 20.25e-9)])
    _, long = pulse_train([(30e-9, 30.9e-9)])
    signals = {"up": long, "dn": short} if up_long else {"up": short, "dn": long}
    length, name = wake.longest_pulse(time, signals, VDD / 2, 10e-9, 50e-9)
    assert length == pytest.approx(0.9e-9, abs=5e-12)
    assert name == ("up" if up_long else "dn")


def test_pulse_high_at_window_start_counts_from_start():
    time, up = pulse_train([(5e-9, 19.5e-9)])
    _, down = pulse_train([])
    length, name = wake.longest_pulse(time, {"up": up, "dn": down}, VDD / 2, 10e-9, 30e-9)
    assert length == pytest.approx(9.5e-9, abs=5e-12)
    assert name == "up"


def test_pulse_outside_window_is_left_out():
    time, up = pulse_train([(2e-9, 4e-9), (40e-9, 40.2e-9)])
    _, down = pulse_train([(45e-9, 45.1e-9)])
    length, name = wake.longest_pulse(time, {"up": up, "dn": down}, VDD / 2, 10e-9, 30e-9)
    assert (length, name) == (0.0, None)


def test_pulse_still_high_at_the_end_ends_there():
    time, up = pulse_train([(50e-9, 70e-9)])
    length, _ = wake.longest_pulse(time, {"up": up}, VDD / 2, 45e-9, 55e-9)
    assert length == pytest.approx(time[-1] - 50e-9, abs=5e-12)


@pytest.mark.parametrize("case", ["empty", "nan", "backwards", "short", "no signals", "window outside"])
def test_longest_pulse_bad_input_fails(case):
    time, up = pulse_train([(20e-9, 21e-9)])
    signals = {"up": up}
    start, stop = 10e-9, 30e-9
    if case == "empty":
        time, signals = np.array([]), {"up": np.array([])}
    elif case == "nan":
        up = up.copy()
        up[100] = np.nan
        signals = {"up": up}
    elif case == "backwards":
        time = time.copy()
        time[50], time[51] = time[51], time[50]
    elif case == "short":
        signals = {"up": up[:-3]}
    elif case == "no signals":
        signals = {}
    else:
        start, stop = 55e-9, 80e-9
    with pytest.raises(MeasurementError):
        wake.longest_pulse(time, signals, VDD / 2, start, stop)


# Relock count

def test_relock_cycles_known_answer():
    errors = np.array([190, -120, 70, -55, 30, 12, -4, 2]) * 1e-12
    assert wake.relock_cycles(errors) == 4


def test_relock_cycles_sign_and_limit():
    assert wake.relock_cycles(np.array([-60, 49, -49, 10]) * 1e-12) == 1
    assert wake.relock_cycles(np.array([10, 60, 20, 5]) * 1e-12) == 2
    assert wake.relock_cycles(np.array([10, 20, 5]) * 1e-12) == 0
    assert wake.relock_cycles(np.array([100, 20, 5]) * 1e-12, limit=120e-12) == 0


def test_relock_cycles_never_inside():
    assert wake.relock_cycles(np.array([200, 90, 60]) * 1e-12) is None


@pytest.mark.parametrize("errors", [[], [10e-12, np.nan], [[10e-12, 20e-12]]])
def test_relock_cycles_bad_input_fails(errors):
    with pytest.raises(MeasurementError):
        wake.relock_cycles(errors)
