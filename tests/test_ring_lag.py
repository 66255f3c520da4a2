"""Ring lag from edge times"""

import numpy as np
import pytest

from model.blocks import ring_lag
from model.spice import RunFailed

STEP_AT = 45e-9


def lagged_edges(f0, f1, lag, step_at=STEP_AT, stop=105e-9):
    """Edges of a ring whose frequency moves from f0 to f1 with a first-order lag at step_at."""
    time = np.arange(0, stop, 1e-12)
    later = np.clip(time - step_at, 0, None)
    phase = f0 * time + (time > step_at) * ((f1 - f0) * later - (f1 - f0) * lag * (1 - np.exp(-later / lag)))
    cycles = np.arange(1, int(phase[-1]))
    return np.interp(cycles, phase, time)


def test_known_lag_both_directions():
    assert ring_lag(lagged_edges(600e6, 610e6, 5e-9), STEP_AT) == pytest.approx(5e-9, rel=0.03)
    assert ring_lag(lagged_edges(610e6, 600e6, 5e-9), STEP_AT) == pytest.approx(5e-9, rel=0.03)


def test_lag_twice_as_long_reads_twice():
    short = ring_lag(lagged_edges(600e6, 610e6, 3e-9), STEP_AT)
    long = ring_lag(lagged_edges(600e6, 610e6, 6e-9), STEP_AT)
    assert long / short == pytest.approx(2, rel=0.05)


def test_instant_response_reads_zero():
    edges = lagged_edges(600e6, 610e6, 1e-15)
    assert abs(ring_lag(edges, STEP_AT)) < 0.1e-9


def test_no_step_fails():
    with pytest.raises(RunFailed):
        ring_lag(lagged_edges(600e6, 600e6 * (1 + 1e-5), 5e-9), STEP_AT)


def test_too_few_edges_fail():
    edges = lagged_edges(600e6, 610e6, 5e-9)
    with pytest.raises(RunFailed):
        ring_lag(edges[edges < 80e-9], STEP_AT)


def test_garbled_edges_fail():
    edges = lagged_edges(600e6, 610e6, 5e-9)
    edges[40] = np.nan
    with pytest.raises(RunFailed):
        ring_lag(edges, STEP_AT)
    with pytest.raises(RunFailed):
        ring_lag(edges[::-1], STEP_AT)
