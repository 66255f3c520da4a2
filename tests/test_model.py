"""Phase-domain model tests."""

import math

import numpy as np
import pytest

from model import compare, equations, params


def with_gain(gain, **changes):
    """A model whose loop is first order with gain G: the ring follows vctrl at once."""
    p = dict(params.TYPICAL, ring_lag_s=0.0, injection_slope=0.0)
    p.update(changes)
    p["fmid_band0_hz"] = 600e6 / p["band_step"] ** 5
    f0 = p["ratio"] / p["tref_s"]
    p["kvco_hz_per_v"] = gain * p["cloop_f"] * f0**2 / (p["ratio"] * p["icp_a"])
    return p


def synthetic_loop(gain, periods, step_s, step_period, slope=0.0, static=0.0):
    """Errors and natural-interval changes of a linear loop in lock, written apart from the model.

    The ring's interval change c moves by G times the error less the static error each period,
    the injected edge moves the next period by -slope times the error, and the step lengthens
    one reference period.
    """
    correction, shift = static * (1 + slope), -slope * static
    errors, naturals = [], []
    for k in range(periods):
        error = correction + shift - (step_s if k == step_period else 0.0)
        errors.append(error)
        naturals.append(correction)
        shift = -slope * error
        correction -= gain * (error - static)
    return np.array(errors), np.array(naturals)


# Loop equations

def test_typical_gain():
    assert equations.loop_gain(params.TYPICAL) == pytest.approx(0.30, abs=0.005)


@pytest.mark.parametrize("gain", [0.11, 0.61])
def test_small_errors_shrink_by_one_less_gain(gain):
    p = with_gain(gain)
    start = equations.control_for(p, 5, p["ratio"] / (p["tref_s"] + 40e-12))
    errors = equations.locked_run(p, 5, start, 6).errors
    print(f"G {gain}: errors {np.round(errors * 1e12, 2)} ps")
    assert errors[0] == pytest.approx(40e-12, rel=1e-3)
    assert errors[1:] / errors[:-1] == pytest.approx(np.full(5, 1 - gain), abs=0.01)


def test_late_feedback_raises_control():
    p = dict(params.TYPICAL)
    start = equations.control_for(p, 5, p["ratio"] / (p["tref_s"] + 100e-12))
    run = equations.locked_run(p, 5, start, 2)
    assert run.control[1] > run.control[0]
    assert not run.early[0]
    assert run.early[1] == (run.errors[1] < 0)


@pytest.mark.parametrize("sense, expected", [(1, [True, False, False]), (-1, [False, True, True])])
def test_arbiter_bit_follows_its_sense_and_flip(sense, expected):
    p = dict(params.TYPICAL, arbiter_sense=sense, arbiter_flip_s=-8e-12)
    bits = equations.arbiter_early(p, np.array([-9e-12, -7e-12, 5e-12]))
    assert bits.tolist() == expected


def pump_trim_reference(p):
    """pump_trim's search written out step by step: votes late on early low, keeps the bit while late."""
    level, result = 16, 0
    for step in (4, 3, 2, 1, 0):
        late = not equations.arbiter_early(p, equations.static_error(p, level - 16))
        kept = level if late else result
        result = kept
        level = kept | (1 << (step - 1)) if step else kept
    if level == 0:
        level = 1 if not equations.arbiter_early(p, equations.static_error(p, -16)) else 0
    return level - 16


@pytest.mark.parametrize("mismatch", [-0.17, -0.08, -0.013, 0.0, 0.021, 0.09, 0.17])
@pytest.mark.parametrize("flip", [-8e-12, 0.0, 6e-12])
def test_searched_trim_ends_where_pump_trim_does(mismatch, flip):
    p = dict(params.TYPICAL, pump_mismatch=mismatch, arbiter_flip_s=flip)
    assert equations.searched_trim(p) == pump_trim_reference(p)


@pytest.mark.parametrize("flip", [-8e-12, 0.0, 6e-12])
def test_searched_trim_settles_within_a_step_late_of_the_flip(flip):
    p = dict(params.TYPICAL, pump_mismatch=0.05)
    code = equations.searched_trim(dict(p, arbiter_flip_s=flip))
    error = equations.static_error(p, code)
    step = p["reset_s"] * p["trim_step"]
    print(f"flip {flip * 1e12:+.1f} ps: code {code:+d}, static error {error * 1e12:+.2f} ps")
    assert flip <= error < flip + step


def test_searched_trim_runs_to_a_rail_with_the_sense_turned_round():
    p = dict(params.TYPICAL, pump_mismatch=0.05, arbiter_flip_s=-8e-12)
    assert equations.searched_trim(p) not in (-16, 15)
    assert equations.searched_trim(dict(p, arbiter_sense=-1)) in (-16, 15)


def test_searched_trim_takes_the_code_above_the_bottom_after_a_late_bottom_vote():
    p = dict(params.TYPICAL, arbiter_flip_s=0.0)
    # static error at code -16 just late of the flip, at -15 early of it
    p["pump_mismatch"] = 16 * p["trim_step"] - 0.5 * p["trim_step"]
    assert equations.searched_trim(p) == -15
    p["pump_mismatch"] = 16 * p["trim_step"] + 0.5 * p["trim_step"]
    assert equations.searched_trim(p) == -16


def test_static_error_follows_mismatch_sign():
    p = dict(params.TYPICAL, pump_mismatch=0.05, trim_step=0.01)
    errors = equations.locked_run(p, 5, equations.control_for(p, 5, 600e6), 200).errors
    print(f"static error {errors[-1] * 1e12:.3f} ps")
    assert errors[-1] == pytest.approx(-10e-12, rel=0.01)
    assert equations.static_error(p, trim=-5) == pytest.approx(0.0)


def test_capture_carries_the_rest():
    p = dict(params.TYPICAL, capture_early_s=400e-12)
    start = equations.control_for(p, 5, p["ratio"] / (p["tref_s"] + 700e-12))
    wide = equations.locked_run(p, 5, start, 3).errors
    p["capture_early_s"] = 1e-9
    full = equations.locked_run(p, 5, start, 3).errors
    print(f"carried {wide[1] * 1e12:.1f} ps against {full[1] * 1e12:.1f} ps")
    assert wide[1] - full[1] == pytest.approx(300e-12, rel=0.02)


def test_late_escape_is_flagged():
    p = dict(params.TYPICAL)
    start = equations.control_for(p, 5, p["ratio"] / (p["tref_s"] - 900e-12))
    assert equations.locked_run(p, 5, start, 1).escaped[0]


# Ring lag

def lagged_errors(p, band, v0, steps, dt=1e-12):
    """Errors of a ring whose control follows vctrl through a first-order lag, by direct integration.

    vctrl takes the value steps[k] in period k. Each period's error is the time the ring needs
    for ratio cycles less the reference period, written apart from the model.
    """
    ring, errors = v0, []
    for v in steps:
        cycles, elapsed = 0.0, 0.0
        while cycles < p["ratio"]:
            ring += (v - ring) * dt / p["ring_lag_s"]
            cycles += equations.ring_frequency(p, band, ring) * dt
            elapsed += dt
        errors.append(elapsed - (cycles - p["ratio"]) / equations.ring_frequency(p, band, ring) - p["tref_s"])
    return np.array(errors)


@pytest.mark.parametrize("lag", [2e-9, 8e-9])
def test_lag_delays_a_control_step(lag):
    p = with_gain(0.3, ring_lag_s=lag)
    v0 = equations.control_for(p, 5, 600e6)
    steps = [v0 + 0.01] * 3
    direct = lagged_errors(p, 5, v0, steps)
    missed, left = equations.lag_shares(p, p["tref_s"])
    settled = p["ratio"] / equations.ring_frequency(p, 5, v0 + 0.01) - p["tref_s"]
    first = p["ratio"] / equations.ring_frequency(p, 5, v0 + 0.01 * (1 - missed)) - p["tref_s"]
    second = p["ratio"] / equations.ring_frequency(p, 5, v0 + 0.01 * (1 - missed * left)) - p["tref_s"]
    print(f"lag {lag * 1e9:g} ns: direct {np.round(direct * 1e12, 2)} ps, model {first * 1e12:.2f}, {second * 1e12:.2f} ps")
    assert first == pytest.approx(direct[0], abs=0.3e-12)
    assert second == pytest.approx(direct[1], abs=0.3e-12)
    assert abs(first - settled) > 0.05 * abs(settled)


def test_model_carries_the_lag_into_the_next_period():
    p = with_gain(0.3, ring_lag_s=5e-9)
    v0 = equations.control_for(p, 5, 600e6)
    lagged = equations.locked_run(p, 5, v0, 3, first_extra_s=60e-12).errors
    prompt = equations.locked_run(dict(p, ring_lag_s=0.0), 5, v0, 3, first_extra_s=60e-12).errors
    missed, _ = equations.lag_shares(p, p["tref_s"])
    print(f"lagged {np.round(lagged * 1e12, 2)} ps, prompt {np.round(prompt * 1e12, 2)} ps")
    assert lagged[0] == pytest.approx(prompt[0])
    assert lagged[1] == pytest.approx(prompt[1] * (1 - missed), rel=0.02)


def test_no_lag_reads_as_prompt():
    assert equations.lag_shares(dict(params.TYPICAL, ring_lag_s=0.0), 20e-9) == (0.0, 0.0)


# Relock

def test_droop_of_the_budget():
    p = with_gain(0.11)
    p["kvco_hz_per_v"] = 300e6
    p["icp_a"] = 0.11 * p["cloop_f"] * (600e6) ** 2 / (12 * 300e6)
    result = equations.relock(p, 5, 100e-6)
    print(f"droop {result.droop_v * 1e3:.2f} mV, first error {result.first_error_s * 1e12:.1f} ps, "
          f"{result.cycles} cycles")
    assert result.droop_v == pytest.approx(6e-3, rel=1e-6)
    assert result.first_error_s == pytest.approx(60e-12, rel=0.05)
    assert result.cycles == 2


def test_relock_grows_with_standby():
    p = dict(params.TYPICAL)
    short, long = equations.relock(p, 5, 100e-6), equations.relock(p, 5, 1e-3)
    assert long.cycles > short.cycles


# Restart terms of the wake

RESTART_STEPS = ["hold_open_v", "restart_v", "reconnect_v"]


def first_move(p, band, **terms):
    """Move of the relock's first error when the named terms are set, against none of them."""
    bare = dict(p, hold_open_v=0.0, restart_v=0.0, reconnect_v=0.0, restart_error_s=0.0)
    return (equations.relock(dict(bare, **terms), band, 100e-6).first_error_s
            - equations.relock(bare, band, 100e-6).first_error_s)


def step_move(p, band, step):
    """First-error move of a vctrl step at the lock point, from the tuning slope: -ratio / f^2 x Kvco x step."""
    frequency = equations.ring_frequency(p, band, equations.lock_point(p, band, equations.searched_trim(p)))
    return -p["ratio"] / frequency**2 * equations.ring_gain(p, band) * step


@pytest.mark.parametrize("error", [-324e-12, 150e-12])
def test_restart_error_moves_the_first_error_by_itself(error):
    p = dict(params.TYPICAL, pump_mismatch=0.03)
    move = first_move(p, 5, restart_error_s=error)
    print(f"restart error {error * 1e12:.0f} ps moves the first error by {move * 1e12:.3f} ps")
    assert move == pytest.approx(error, abs=1e-15)


def test_first_extra_adds_to_the_restart_error():
    p = dict(params.TYPICAL, restart_error_s=-100e-12)
    with_extra = equations.relock(p, 5, 100e-6, first_extra_s=30e-12).first_error_s
    assert with_extra - equations.relock(p, 5, 100e-6).first_error_s == pytest.approx(30e-12, abs=1e-15)


@pytest.mark.parametrize("name", RESTART_STEPS)
@pytest.mark.parametrize("step", [5.6e-3, -7.6e-3])
def test_each_step_moves_the_first_error_by_the_tuning(name, step):
    # the close comes half a period into the first period, so half its step reaches the first pair
    p = dict(params.TYPICAL, ring_lag_s=0.0)
    share = 1.0 - equations.CLOSE_SHARE if name == "reconnect_v" else 1.0
    move, expected = first_move(p, 5, **{name: step}), share * step_move(p, 5, step)
    print(f"{name} {step * 1e3:+.1f} mV: first error moves {move * 1e12:.2f} ps, expected {expected * 1e12:.2f} ps")
    assert move == pytest.approx(expected, rel=0.02)
    assert (move < 0) == (step > 0)


@pytest.mark.parametrize("name, reaching", [("hold_open_v", "whole"), ("restart_v", "whole"),
                                            ("reconnect_v", "lagged")])
def test_only_the_close_reaches_the_ring_through_its_lag(name, reaching):
    # the close reaches the ring over the first period's second half, through the lag
    p = dict(params.TYPICAL, ring_lag_s=5e-9)
    after = (1.0 - equations.CLOSE_SHARE) * p["tref_s"]
    missed, _ = equations.lag_shares(p, after)
    share = 1.0 if reaching == "whole" else (1.0 - equations.CLOSE_SHARE) * (1.0 - missed)
    move = first_move(p, 5, **{name: 5.6e-3})
    print(f"{name}: first error moves {move * 1e12:.2f} ps, {share:.3f} of the step")
    assert move == pytest.approx(share * step_move(p, 5, 5.6e-3), rel=0.02)


@pytest.mark.parametrize("share", [0.25, 0.75])
def test_close_share_weights_the_first_period(share):
    # with no lag, the first period runs share of its length on ring_start_v and the rest on v0
    p = dict(params.TYPICAL, ring_lag_s=0.0, injection_slope=0.0)
    v0 = equations.lock_point(p, 5, 0)
    start = v0 - 6e-3
    run = equations.locked_run(p, 5, v0, 2, close_share=share, ring_start_v=start)
    expected = p["ratio"] / equations.ring_frequency(p, 5, share * start + (1 - share) * v0) - p["tref_s"]
    assert run.natural[0] == pytest.approx(expected, abs=1e-16)
    # the second period runs wholly on the vctrl that the first pair left
    second = p["ratio"] / equations.ring_frequency(p, 5, run.control[1]) - p["tref_s"]
    assert run.natural[1] == pytest.approx(second, abs=1e-16)


def test_droop_stays_the_leakage_alone():
    p = dict(params.TYPICAL, hold_open_v=-7.6e-3, restart_v=1.4e-3, reconnect_v=5.6e-3, restart_error_s=-324e-12)
    result = equations.relock(p, 5, 100e-6)
    print(f"droop {result.droop_v * 1e3:.3f} mV, first error {result.first_error_s * 1e12:.1f} ps, {result.cycles} cycles")
    assert result.droop_v == pytest.approx(p["leak_a"] * 100e-6 / p["cloop_f"], rel=1e-9)
    assert result.run.control[0] == pytest.approx(
        equations.lock_point(p, 5, equations.searched_trim(p)) - 7.6e-3 - result.droop_v + 1.4e-3 + 5.6e-3, abs=1e-12)


@pytest.mark.parametrize("errors, expected", [([60, 40, 30, 20], 1), ([20, 60, 40], 2), ([40, 30], 0),
                                              ([30, 40, 60], None)])
def test_cycles_to_stay(errors, expected):
    assert equations.cycles_to_stay(np.array(errors) * 1e-12) == expected


# Injection term

def test_injection_shift_known_answer():
    p = dict(params.TYPICAL, injection_slope=0.2, injection_range_s=100e-12)
    assert equations.injection_shift(p, -50e-12) == pytest.approx(10e-12)
    assert equations.injection_shift(p, 30e-12) == pytest.approx(-6e-12)
    assert equations.injection_shift(p, -400e-12) == pytest.approx(20e-12)
    assert equations.injection_shift(p, 400e-12) == pytest.approx(-20e-12)


@pytest.mark.parametrize("gain, slope", [(0.11, 0.2), (0.3, 0.1), (0.61, 0.3)])
def test_injection_adds_to_the_gain(gain, slope):
    p = with_gain(gain, injection_slope=slope)
    start = equations.control_for(p, 5, p["ratio"] / (p["tref_s"] + 40e-12))
    errors = equations.locked_run(p, 5, start, 8).errors
    print(f"G {gain}, slope {slope}: errors {np.round(errors * 1e12, 2)} ps")
    # e[1] = (1 - G - s) e[0], then e[k + 1] = (1 - G - s) e[k] + s e[k - 1]
    assert errors[1] == pytest.approx((1 - gain - slope) * errors[0], rel=1e-2)
    expected = (1 - gain - slope) * errors[1:-1] + slope * errors[:-2]
    assert errors[2:] == pytest.approx(expected, abs=0.02e-12)


def test_lock_point_holds_the_static_error_with_injection():
    p = dict(params.TYPICAL, pump_mismatch=0.05, trim_step=0.01, injection_slope=0.25, ring_lag_s=0.0)
    run = equations.locked_run(p, 5, equations.lock_point(p, 5), 60)
    print(f"static error {run.errors[-1] * 1e12:.3f} ps, expected {equations.static_error(p) * 1e12:.3f} ps")
    assert run.errors[-1] == pytest.approx(equations.static_error(p), rel=1e-3)


# Model agreement on a phase step

def agreement(model, transistor_gain, slope=0.0, static=0.0, step_s=60e-12, periods=14, step_period=8):
    errors, naturals = synthetic_loop(transistor_gain, periods, step_s, step_period, slope, static)
    _, _, value, on_errors, on_naturals = compare.compare_step(model, 5, errors, naturals, 60e-12, step_period)
    print(f"step error {value:.1f} % ({on_errors:.1f} % on errors, {on_naturals:.1f} % on natural intervals)")
    return value


@pytest.mark.parametrize("gain", [0.11, 0.3, 0.61])
@pytest.mark.parametrize("slope", [0.0, 0.2])
def test_true_model_agrees(gain, slope):
    assert agreement(with_gain(gain, injection_slope=slope), gain, slope) < 2


@pytest.mark.parametrize("gain", [0.11, 0.3, 0.61])
@pytest.mark.parametrize("slope", [0.0, 0.2])
@pytest.mark.parametrize("order", ["model half", "transistor half"])
def test_half_gain_disagrees(gain, slope, order):
    model_gain, transistor_gain = (gain / 2, gain) if order == "model half" else (gain, gain / 2)
    assert agreement(with_gain(model_gain, injection_slope=slope), transistor_gain, slope) > 40


@pytest.mark.parametrize("gain", [0.11, 0.3, 0.61])
def test_missing_injection_term_disagrees(gain):
    assert agreement(with_gain(gain, injection_slope=0.0), gain, slope=0.2) > 20


@pytest.mark.parametrize("gain", [0.11, 0.3])
def test_wrong_sign_of_injection_disagrees(gain):
    assert agreement(with_gain(gain, injection_slope=-0.2), gain, slope=0.2) > 20


def test_static_offset_does_not_count():
    assert agreement(with_gain(0.3, injection_slope=0.2), 0.3, slope=0.2, static=5e-12) < 2


def test_step_sign_matters():
    assert agreement(with_gain(0.3), 0.3, step_s=-60e-12) > 100


@pytest.mark.parametrize("transistor, model, step_period", [
    ([], [], 3),
    ([0.0, 0.0, 0.0, math.nan, 1e-12, 0.0], [0.0] * 6, 3),
    ([0.0] * 7, [0.0] * 6, 3),
    ([0.0, 0.0, 0.0, 1e-12, 2e-12, 0.0], [0.0] * 6, 2),
    ([0.0, 0.0, 0.0, 1e-12, 2e-12, 0.0], [0.0] * 6, 5),
    ([0.0, 0.0, 0.0, 1e-12, 2e-12, 0.0], [0.0] * 6, 3.5),
    ([0.0, 0.0, 0.0, -60.0, 18.0, 12.0], [0.0] * 6, 3),
    ([0.0] * 6, [0.0] * 6, 3),
])
def test_bad_sequences_fail(transistor, model, step_period):
    with pytest.raises(compare.CompareError):
        compare.step_error_pct(transistor, model, step_period)


@pytest.mark.parametrize("step_period", [2, 13, 8.0])
def test_compare_step_needs_periods_around_the_step(step_period):
    errors, naturals = synthetic_loop(0.3, 14, 60e-12, 8)
    with pytest.raises(compare.CompareError):
        compare.compare_step(with_gain(0.3), 5, errors, naturals, 60e-12, step_period)


@pytest.mark.parametrize("garble", ["error", "natural", "short"])
def test_compare_step_garbled_input_fails(garble):
    errors, naturals = synthetic_loop(0.3, 14, 60e-12, 8)
    if garble == "error":
        errors[10] = math.inf
    elif garble == "natural":
        naturals[10] = math.nan
    else:
        naturals = naturals[:-1]
    with pytest.raises(compare.CompareError):
        compare.compare_step(with_gain(0.3), 5, errors, naturals, 60e-12, 8)


# Parameter files

def test_params_round_trip(tmp_path):
    path = tmp_path / "typical.params"
    params.write(path, params.TYPICAL, ["typical"])
    assert params.read(path) == pytest.approx(params.TYPICAL)


@pytest.mark.parametrize("change", ["drop", "unknown", "garbled", "twice", "three fields"])
def test_bad_params_fail(tmp_path, change):
    path = tmp_path / "bad.params"
    params.write(path, params.TYPICAL)
    lines = path.read_text().splitlines()
    lines = {"drop": lines[1:], "unknown": lines + ["kvco 1"], "garbled": lines[:-1] + ["vctrl_high_v 1.2V"],
             "twice": lines + [lines[0]], "three fields": lines + ["ratio 12 13"]}[change]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(params.ParamsError):
        params.read(path)


def test_missing_params_file_fails(tmp_path):
    with pytest.raises(params.ParamsError):
        params.read(tmp_path / "none.params")


# Pairs beyond the bound

def test_pair_beyond_the_window_delivers_one_bound():
    p = dict(params.TYPICAL, bound_s=780e-12, bound_window_s=540e-12, icp_a=180e-6, pump_mismatch=0.0)
    assert equations.pair_charge(p, -500e-12) == pytest.approx(-180e-6 * 500e-12)
    assert equations.pair_charge(p, -600e-12) == pytest.approx(-180e-6 * 780e-12)
    assert equations.pair_charge(p, 900e-12) == pytest.approx(180e-6 * 780e-12)
