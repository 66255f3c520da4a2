"""Recovery measurements"""

import numpy as np

from measure.edges import MeasurementError, _waveform, crossings

# Controls of the logic in the order of its control word
CONTROLS = ["bias_en", "ring_en", "inj_en", "rst_n", "cmp_en", "pump_en", "hold_n", "preset_en"]

# The logic's outputs for each state, with the lost-reference flag's gating applied. States
# that drive the same outputs share a label, and the flag makes every loop state read "lost"
# until the sequencer reaches STANDBY.
LABELS = {
    "00000000": "off",
    "10000000": "bias",
    "11010001": "calibrate",
    "11100000": "park",
    "11110100": "release",
    "11110000": "disable",
    "11111110": "run",
    "10100000": "standby",
    "11010000": "lost",
}


def control_states(time, controls, threshold, samples):
    """Label of the logic's outputs at each sample time.

    controls maps every name of CONTROLS to its waveform on time. A word that no state drives is
    labelled with its bits, so that a path through it shows.
    """
    missing = [name for name in CONTROLS if name not in controls]
    if missing:
        raise MeasurementError(f"no waveform for {', '.join(missing)}")
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 1 or samples.size == 0 or not np.all(np.isfinite(samples)):
        raise MeasurementError("sample times must be a non-empty finite sequence")
    levels = []
    for name in CONTROLS:
        axis, signal = _waveform(time, controls[name])
        if samples[0] < axis[0] or samples[-1] > axis[-1]:
            raise MeasurementError(f"sample times run outside the waveform of {name}")
        levels.append(np.interp(samples, axis, signal) >= threshold)
    words = ["".join("1" if bit else "0" for bit in column) for column in zip(*levels)]
    return [LABELS.get(word, "x" + word) for word in words]


def path(labels):
    """Successive labels with the number of samples each lasted, as (label, count) pairs."""
    if len(labels) == 0:
        raise MeasurementError("no states to follow")
    steps = []
    for label in labels:
        if not isinstance(label, str) or not label:
            raise MeasurementError(f"state label {label!r} is not a name")
        if steps and steps[-1][0] == label:
            steps[-1] = (label, steps[-1][1] + 1)
        else:
            steps.append((label, 1))
    return steps


def largest_move(time, signal, start, stop, origin):
    """Signed largest departure of signal from origin over [start, stop], and when it occurs."""
    time, signal = _waveform(time, signal)
    if not np.isfinite(origin):
        raise MeasurementError("the origin is not finite")
    if not stop > start:
        raise MeasurementError(f"window from {start:.4e} to {stop:.4e} s is empty")
    if time[0] > start or time[-1] < stop:
        raise MeasurementError(f"the samples do not cover the window from {start:.4e} to {stop:.4e} s")

    # include both ends, interpolated
    inside = (time > start) & (time < stop)
    at = np.concatenate([[start], time[inside], [stop]])
    values = np.concatenate([[np.interp(start, time, signal)], signal[inside], [np.interp(stop, time, signal)]])
    index = int(np.argmax(np.abs(values - origin)))
    return float(values[index] - origin), float(at[index])


def clock_run(time, signal, threshold, start, stop):
    """Rising edges of a clock over [start, stop], its mean period and its longest wait.

    The longest wait includes the time from start to the first edge and from the last edge to
    stop, so a clock that stops inside the window shows it. Returns (count, mean period,
    longest wait); the mean period needs two edges and is nan otherwise.
    """
    if not stop > start:
        raise MeasurementError(f"window from {start:.4e} to {stop:.4e} s is empty")
    axis, _ = _waveform(time, signal)
    if axis[0] > start or axis[-1] < stop:
        raise MeasurementError(f"the samples do not cover the window from {start:.4e} to {stop:.4e} s")
    rising = crossings(time, signal, threshold, "rising")
    rising = rising[(rising >= start) & (rising <= stop)]
    if rising.size == 0:
        return 0, float("nan"), float(stop - start)
    waits = np.diff(np.concatenate([[start], rising, [stop]]))
    mean = float((rising[-1] - rising[0]) / (rising.size - 1)) if rising.size > 1 else float("nan")
    return int(rising.size), mean, float(waits.max())


def longest_outside(errors, limit):
    """Longest run of successive errors whose magnitude reaches limit, as (length, first index).

    The first of equally long runs is taken, and (0, None) means that every error is inside.
    """
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1 or errors.size == 0:
        raise MeasurementError("no errors to judge")
    if not np.all(np.isfinite(errors)):
        raise MeasurementError("an error is not finite")
    if not limit > 0:
        raise MeasurementError(f"limit {limit} must be positive")
    best, first, length = 0, None, 0
    for index, outside in enumerate(np.abs(errors) >= limit):
        length = length + 1 if outside else 0
        if length > best:
            best, first = length, index - length + 1
    return best, first
