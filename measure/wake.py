"""Wake measurements"""

import numpy as np

from measure.edges import MeasurementError, _waveform


def high_intervals(time, signal, threshold):
    """(rise, fall) of every interval above threshold, by linear interpolation.

    An interval high at the first sample starts there, and one still high at the last sample
    ends there.
    """
    time, signal = _waveform(time, signal)
    above = signal >= threshold
    change = np.flatnonzero(above[:-1] != above[1:])
    t0, t1 = time[change], time[change + 1]
    v0, v1 = signal[change], signal[change + 1]
    at = t0 + (threshold - v0) * (t1 - t0) / (v1 - v0)
    rises = list(at[~above[change]])
    falls = list(at[above[change]])
    if above[0]:
        rises.insert(0, time[0])
    if above[-1]:
        falls.append(time[-1])
    return np.column_stack([rises, falls]) if rises else np.zeros((0, 2))


def longest_pulse(time, signals, threshold, start, stop):
    """Longest high pulse of any of signals that is high inside [start, stop].

    A pulse already high at start counts from start, since only that part reaches the pump, and
    one still high at stop counts to its fall. signals maps names to sampled waveforms on time.
    Returns (length, name), 0 and None where no pulse falls in the window.
    """
    if not signals:
        raise MeasurementError("no pump control signal to measure")
    if not stop > start:
        raise MeasurementError(f"window from {start:.4e} to {stop:.4e} s is empty")
    time = np.asarray(time, dtype=float)
    if time.size < 2 or time[0] > start or time[-1] < stop:
        raise MeasurementError(f"the samples do not cover the window from {start:.4e} to {stop:.4e} s")
    best, which = 0.0, None
    for name, signal in signals.items():
        for rise, fall in high_intervals(time, signal, threshold):
            if fall <= start or rise >= stop:
                continue
            length = fall - max(rise, start)
            if length > best:
                best, which = float(length), name
    return best, which


def relock_cycles(errors, limit=50e-12):
    """Compared periods before the one from which every |error| stays under limit.

    0 when the first error is already inside. None when the last error is still outside, since
    the run then does not show the error staying inside.
    """
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1 or errors.size == 0:
        raise MeasurementError("no errors to count relock on")
    if not np.all(np.isfinite(errors)):
        raise MeasurementError("an error is not finite")
    outside = np.flatnonzero(np.abs(errors) >= limit)
    if outside.size == 0:
        return 0
    if outside[-1] == errors.size - 1:
        return None
    return int(outside[-1] + 1)
