"""Edge and clock measurements."""

import math
from pathlib import Path

import numpy as np

VDD = 1.8
RATIO = 12


class MeasurementError(ValueError):
    """Raised when a figure can't be measured from its input."""


def read_wrdata(path, singlescale=False):
    """Read an ngspice wrdata file into (time, values).

    values holds one column per vector. Without wr_singlescale every vector
    is preceded by its own time column, and those columns must agree. The
    file must have no header, so leave wr_vecnames unset.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")

    # parse rows
    lines = path.read_text().splitlines()
    while lines and not lines[-1].strip():
        lines.pop()
    if not lines:
        raise MeasurementError(f"{path}: empty file")
    rows = []
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if not fields:
            raise MeasurementError(f"{path}:{number}: empty line")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise MeasurementError(f"{path}:{number}: non-numeric field in {line.strip()!r}") from None
        if rows and len(row) != len(rows[0]):
            raise MeasurementError(f"{path}:{number}: {len(row)} columns, expected {len(rows[0])}")
        if not all(math.isfinite(value) for value in row):
            raise MeasurementError(f"{path}:{number}: value is not finite in {line.strip()!r}")
        rows.append(row)
    data = np.array(rows)

    # split time and vectors
    columns = data.shape[1]
    if columns < 2:
        raise MeasurementError(f"{path}: one column, no vector after the time")
    if singlescale:
        time, values = data[:, 0], data[:, 1:]
    else:
        if columns % 2:
            raise MeasurementError(f"{path}: {columns} columns, expected time and value pairs")
        scales = data[:, 0::2]
        if not np.allclose(scales, scales[:, :1], rtol=1e-9, atol=0.0):
            raise MeasurementError(f"{path}: time columns disagree (is the file singlescale?)")
        time, values = data[:, 0], data[:, 1::2]

    if time.size < 2:
        raise MeasurementError(f"{path}: fewer than two time points")
    if np.any(np.diff(time) < 0):
        raise MeasurementError(f"{path}: time goes backwards")
    return time, values


def checked_edges(edges, name, minimum):
    """Return edges as a float array, after checking order, values and count."""
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1:
        raise MeasurementError(f"{name} edges: expected a one-dimensional array")
    if not np.all(np.isfinite(edges)):
        raise MeasurementError(f"{name} edges: value is not finite")
    if edges.size < minimum:
        raise MeasurementError(f"{name} edges: {edges.size} found, at least {minimum} needed")
    if np.any(np.diff(edges) <= 0):
        raise MeasurementError(f"{name} edges: not strictly increasing")
    return edges


def _waveform(time, signal):
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.ndim != 1 or time.shape != signal.shape:
        raise MeasurementError("time and signal must be one-dimensional and of equal length")
    if time.size < 2:
        raise MeasurementError("waveform has fewer than two points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(signal))):
        raise MeasurementError("waveform value is not finite")
    if np.any(np.diff(time) < 0):
        raise MeasurementError("time goes backwards")
    return time, signal


def crossings(time, signal, threshold=VDD / 2, edge="rising"):
    """Times at which signal crosses threshold, by linear interpolation."""
    time, signal = _waveform(time, signal)
    above = signal >= threshold

    # find straddling samples
    if edge == "rising":
        index = np.flatnonzero(~above[:-1] & above[1:])
    elif edge == "falling":
        index = np.flatnonzero(above[:-1] & ~above[1:])
    else:
        raise ValueError(f"edge must be 'rising' or 'falling', not {edge!r}")

    # interpolate
    t0, t1 = time[index], time[index + 1]
    v0, v1 = signal[index], signal[index + 1]
    return t0 + (threshold - v0) * (t1 - t0) / (v1 - v0)


def period(edges, minimum_edges=3):
    """Mean period of a train of like edges."""
    edges = checked_edges(edges, "clock", max(minimum_edges, 2))
    return (edges[-1] - edges[0]) / (edges.size - 1)


def frequency(edges, minimum_edges=3):
    return 1.0 / period(edges, minimum_edges)


def duty_cycle(rising, falling, minimum_cycles=2):
    """High time over period in percent, over the whole cycles between rising edges.

    Passing the falling edges first gives the low time, which is the complement.
    """
    rising = checked_edges(rising, "rising", minimum_cycles + 1)
    falling = checked_edges(falling, "falling", minimum_cycles)

    # pair each cycle with its one falling edge
    first = np.searchsorted(falling, rising[:-1], side="right")
    last = np.searchsorted(falling, rising[1:], side="left")
    if np.any(last - first != 1):
        cycle = int(np.flatnonzero(last - first != 1)[0])
        raise MeasurementError(
            f"cycle starting at {rising[cycle]:.6e} s holds {last[cycle] - first[cycle]} falling edges, expected 1")

    high = falling[first] - rising[:-1]
    return 100.0 * high.sum() / (rising[-1] - rising[0])


def edges_between(reference, signal):
    """Number of signal edges in each reference period [reference[k], reference[k+1])."""
    reference = checked_edges(reference, "reference", 2)
    signal = checked_edges(signal, "signal", 1)
    return np.diff(np.searchsorted(signal, reference, side="left"))


def phase_errors(reference, feedback, start=-math.inf, stop=math.inf, minimum_periods=1):
    """Reference edges in [start, stop] and the time from each to its feedback edge.

    The matching feedback edge is the nearest one, and a late feedback edge
    gives a positive error.
    """
    reference = checked_edges(reference, "reference", 2)
    feedback = checked_edges(feedback, "feedback", 1)
    selected = reference[(reference >= start) & (reference <= stop)]
    if selected.size < minimum_periods:
        raise MeasurementError(
            f"{selected.size} reference edges in the window, at least {minimum_periods} needed")

    # pick nearest feedback edge
    index = np.searchsorted(feedback, selected)
    left = np.clip(index - 1, 0, feedback.size - 1)
    right = np.clip(index, 0, feedback.size - 1)
    nearer_left = np.abs(feedback[left] - selected) <= np.abs(feedback[right] - selected)
    pick = np.where(nearer_left, left, right)
    errors = feedback[pick] - selected

    # reject missing feedback edges
    half_period = 0.5 * np.median(np.diff(reference))
    if np.any(np.diff(pick) == 0):
        raise MeasurementError("one feedback edge matches two reference edges (feedback edge missing)")
    if np.any(np.abs(errors) >= half_period):
        raise MeasurementError("no feedback edge within half a reference period of a reference edge")
    return selected, errors


def static_phase_error(reference, feedback, start=-math.inf, stop=math.inf, minimum_periods=1):
    """Mean reference-to-feedback time over the window (feedback late is positive)."""
    _, errors = phase_errors(reference, feedback, start, stop, minimum_periods)
    return float(errors.mean())


def worst_phase_error(errors):
    """The error of largest magnitude, with its sign."""
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1 or errors.size == 0 or not np.all(np.isfinite(errors)):
        raise MeasurementError("errors must be a non-empty finite sequence")
    return float(errors[np.argmax(np.abs(errors))])


def reference_spur(edges, ratio=RATIO, minimum_periods=2):
    """Reference spur in dBc from the edge times of a clock at ratio times the reference.

    The edges over whole reference periods are placed on a uniform grid whose
    period is fitted to edges of like position in the reference period, so a
    repeating deviation pattern does not bias it. The deviation x[n] of every
    edge from the grid is folded over the ratio edges of one reference period,
    and x1 is the amplitude of its fundamental. A time deviation
    x1 cos(2 pi fref t) is a phase modulation of peak beta = 2 pi f0 x1, and for
    small beta each sideband at f0 +/- fref has amplitude beta / 2, so the
    spur is 20 log10(pi f0 x1) dBc. One edge displaced by e every reference
    period gives x1 = 2 e / ratio, which is 20 log10(2 pi / ratio) below the
    rule of thumb 20 log10(f0 e). The first edge may sit anywhere in the
    reference period.
    """
    edges = checked_edges(edges, "clock", ratio * minimum_periods)
    periods = edges.size // ratio
    grid = edges[: periods * ratio].reshape(periods, ratio)

    # fit the reference period per edge position
    index = np.arange(periods, dtype=float)
    centred = index - index.mean()
    slopes = centred @ (grid - grid.mean(axis=0)) / (centred @ centred)
    reference_period = slopes.mean()
    clock_period = reference_period / ratio

    # fold the deviation over one reference period
    folded = (grid - np.outer(index, np.full(ratio, reference_period))).mean(axis=0)
    folded -= np.arange(ratio) * clock_period

    # take the fundamental
    fundamental = np.exp(-2j * np.pi * np.arange(ratio) / ratio) @ folded / ratio
    amplitude = 2.0 * abs(fundamental)
    if amplitude == 0.0:
        return -math.inf
    return 20.0 * math.log10(math.pi * amplitude / clock_period)


def supply_power(time, current, supply, start, stop):
    """Mean supply power in mW over [start, stop].

    current is the current delivered by the supply, which is the negative of
    ngspice's i(Vdd). Choose start and stop on whole periods.
    """
    time, current = _waveform(time, current)
    if not time[0] <= start < stop <= time[-1]:
        raise MeasurementError(
            f"window {start:.6e} to {stop:.6e} s is not inside the run ({time[0]:.6e} to {time[-1]:.6e} s)")

    # integrate over the window
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    values = np.interp(points, time, current)
    mean = np.trapezoid(values, points) / (stop - start)

    if mean < 0:
        raise MeasurementError("the supply absorbs power, so the current has the wrong sign (pass -i(Vdd))")
    return supply * mean * 1e3


def is_locked(reference, ring, feedback, ratio=RATIO, periods=10, limit=50e-12):
    """True when each of the last whole reference periods holds exactly ratio ring
    edges and every reference edge that opens one has |error| under limit.

    The count is judged first, so a drifting loop whose feedback edges slip
    past the reference edges reads as unlocked instead of raising. A missing
    feedback edge with the right count still raises.
    """
    reference = checked_edges(reference, "reference", periods + 1)
    last = reference[-(periods + 1):]
    if np.any(edges_between(last, ring) != ratio):
        return False
    _, errors = phase_errors(reference, feedback, last[0], last[-2], periods)
    return bool(np.all(np.abs(errors) < limit))
