"""Thalm phase-domain model"""

import math
from dataclasses import dataclass

import numpy as np


def ring_frequency(p, band, v):
    v = np.clip(v, p["vctrl_low_v"], p["vctrl_high_v"])
    return p["speed"] * p["fmid_band0_hz"] * p["band_step"] ** band * (1 + (v - p["vmid_v"]) * p["kvco_hz_per_v"] / 600e6)


def control_for(p, band, frequency):
    """vctrl at which the model ring runs at frequency in band, unclamped."""
    middle = p["speed"] * p["fmid_band0_hz"] * p["band_step"] ** band
    return p["vmid_v"] + (frequency / middle - 1) * 600e6 / p["kvco_hz_per_v"]


def loop_gain(p):
    f0 = p["ratio"] / p["tref_s"]
    return p["ratio"] * p["icp_a"] * p["kvco_hz_per_v"] / (p["cloop_f"] * f0**2)


def ring_gain(p, band):
    """Slope of the model ring's tuning in band, Hz/V."""
    return p["speed"] * p["fmid_band0_hz"] * p["band_step"] ** band * p["kvco_hz_per_v"] / 600e6


def band_loop_gain(p, band):
    """G with the slope the model ring has in band."""
    f0 = p["ratio"] / p["tref_s"]
    return p["ratio"] * p["icp_a"] * ring_gain(p, band) / (p["cloop_f"] * f0**2)


def static_error(p, trim=0):
    return -p["reset_s"] * (p["pump_mismatch"] + trim * p["trim_step"])


def lag_shares(p, period):
    """Share of a vctrl step that the ring's mean frequency misses over the next period, and the
    share still missing at its end, for a starving bias that follows vctrl with ring_lag_s."""
    lag = p["ring_lag_s"]
    if lag <= 0:
        return 0.0, 0.0
    left = math.exp(-period / lag)
    return lag / period * (1 - left), left


def injection_shift(p, e):
    """Move of the next natural edge from the delay of the injected edge, which grows with the
    natural edge's lead (an early natural edge, e < 0, delays the injection)."""
    return -p["injection_slope"] * float(np.clip(e, -p["injection_range_s"], p["injection_range_s"]))


def free_count(p, band, v, periods):
    """div3 rising edges in periods reference periods, injection off."""
    return int(np.floor(periods * p["tref_s"] * ring_frequency(p, band, v) / 3))


@dataclass
class LockedRun:
    errors: np.ndarray
    natural: np.ndarray
    control: np.ndarray
    escaped: np.ndarray
    early: np.ndarray
    in_window: np.ndarray


def locked_run(p, band, v0, periods, trim=0, reference_periods=None, first_extra_s=0.0, ring_start_v=None,
               close_share=0.0):
    """Errors at the detector over periods reference periods, injection on.

    reference_periods gives each period's length (a phase step lengthens one period).
    first_extra_s adds to the first natural error only. ring_start_v is the vctrl that the
    ring's starving bias has reached at the start, v0 unless a step has just moved vctrl.
    close_share is the share of the first period that the ring runs on ring_start_v before
    the step to v0 reaches vctrl; its bias then follows v0 with its lag.
    """
    if reference_periods is None:
        reference_periods = np.full(periods, p["tref_s"])
    reference_periods = np.asarray(reference_periods, dtype=float)
    if reference_periods.size != periods:
        raise ValueError("one reference period a period needed")
    errors = np.zeros(periods)
    natural = np.zeros(periods)
    control = np.zeros(periods + 1)
    escaped = np.zeros(periods, dtype=bool)
    control[0] = v0
    ring = v0 if ring_start_v is None else ring_start_v
    carry = first_extra_s
    shift = 0.0
    for k in range(periods):
        # follow vctrl through the ring's starving bias, after the close in the first period
        held = close_share if k == 0 else 0.0
        missed, left = lag_shares(p, (1 - held) * reference_periods[k])
        mean = held * ring + (1 - held) * (control[k] + (ring - control[k]) * missed)
        ring = control[k] + (ring - control[k]) * left

        # take the natural error
        natural[k] = p["ratio"] / ring_frequency(p, band, mean) - p["tref_s"]
        e = natural[k] + p["tref_s"] - reference_periods[k] + carry + shift
        errors[k] = e
        shift = injection_shift(p, e)

        # limit the injection to the capture window
        carry = e - p["capture_early_s"] if e > p["capture_early_s"] else 0.0
        escaped[k] = e < -p["capture_late_s"]

        # charge the loop capacitor
        control[k + 1] = control[k] + pair_charge(p, e, trim) / p["cloop_f"]
    early = arbiter_early(p, errors)
    in_window = np.abs(errors) < p["window_s"]
    return LockedRun(errors, natural, control, escaped, early, in_window)


def pair_charge(p, e, trim=0):
    """Charge of one compared pair. A natural edge that leads by more than the bound's window
    meets the bound alone, and a reference edge during its reset is lost, so the pair delivers
    one whole bounded DN pulse."""
    if e < -p["bound_window_s"]:
        return -p["icp_a"] * p["bound_s"]
    return p["icp_a"] * (float(np.clip(e, -p["bound_s"], p["bound_s"]))
                         + p["reset_s"] * (p["pump_mismatch"] + trim * p["trim_step"]))


def arbiter_early(p, errors):
    """The arbiter's captured bit for detector errors. With sense 1 it is high when feedback
    leads by more than the flip point, with sense -1 when it lags by more."""
    leads = np.asarray(errors) < p["arbiter_flip_s"]
    return leads if p["arbiter_sense"] > 0 else ~leads


def searched_trim(p):
    """Trim code at which pump_trim's search ends, on the arbiter's bit at each code's static error.

    A vote is late when early is low, and the search keeps a bit while the vote is late. A
    search that kept no bit votes once more at the bottom code and ends one code above it if
    that vote is late."""
    def late(code):
        return not arbiter_early(p, static_error(p, code))

    level = 0
    for bit in (16, 8, 4, 2, 1):
        if late(level + bit - 16):
            level += bit
    if level == 0 and late(-16):
        level = 1
    return level - 16


def lock_point(p, band, trim=0):
    """vctrl at which the loop settles, where the error is the static error.

    In lock the injected edge holds the shift of the static error, so the ring's twelve cycles
    make up the rest."""
    settled = static_error(p, trim)
    return control_for(p, band, p["ratio"] / (p["tref_s"] + settled - injection_shift(p, settled)))


def standby(p, v, seconds):
    return v - p["leak_a"] * seconds / p["cloop_f"]


def cycles_to_stay(errors, limit=50e-12):
    """Index of the first period after which every |error| stays under limit; None if never."""
    errors = np.abs(np.asarray(errors, dtype=float))
    outside = np.flatnonzero(errors >= limit)
    if outside.size == 0:
        return 0
    if outside[-1] == errors.size - 1:
        return None
    return int(outside[-1] + 1)


@dataclass
class Relock:
    cycles: int
    droop_v: float
    first_error_s: float
    run: LockedRun


# Share of the first period after a restart ahead of the close: the logic releases rst_n on a
# falling edge of ref_in, the next falling edge starts the ring, and CLOSE follows on the rising
# edge between them and the first compared pair (wake bench at tt: start 1130.0 ns, close
# 1140.1 ns, first pair 1150.7 ns)
CLOSE_SHARE = 0.5


def relock(p, band, standby_s, trim=None, periods=60, first_extra_s=0.0):
    """Standby from lock, wake through the restart, and count cycles to 50 ps.

    vctrl moves in the order the logic makes them: the hold switch opens, the capacitor droops,
    the ring restarts with the hold open, and the hold switch closes. The close comes on the
    rising edge of ref_in after the starting edge, half a period into the first period, so the
    ring runs that half on the held vctrl and meets the close with its bias's lag. The first
    period carries the restart's own error, plus first_extra_s.
    """
    if trim is None:
        trim = searched_trim(p)
    locked = lock_point(p, band, trim)
    opened = locked + p["hold_open_v"]
    held = standby(p, opened, standby_s)
    restarted = held + p["restart_v"]
    woken = restarted + p["reconnect_v"]
    run = locked_run(p, band, woken, periods, trim, first_extra_s=p["restart_error_s"] + first_extra_s,
                     ring_start_v=restarted, close_share=CLOSE_SHARE)
    cycles = cycles_to_stay(run.errors)
    if cycles is None or np.any(run.escaped):
        cycles = periods
    return Relock(cycles, opened - held, float(run.errors[0]), run)
