"""Loop run measurement tests."""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "bench"))

import loop  # noqa: E402
from measure.edges import MeasurementError  # noqa: E402

FIT = {"band": 10, "v600_v": 0.85, "kvco_hz_per_v": 300e6, "band_step": 1.065, "icp_a": 150e-6, "cloop_f": 5e-12,
       "divider_sel_rise_s": 130e-12, "divider_sel_fall_s": 150e-12, "divider_div3_s": 260e-12}


# Lock verdict

def test_lock_needs_every_count():
    print("lock: counts of 12 with errors of 30 and 10 ps")
    assert loop.lock_verdict([12] * 10, [-30e-12, 30e-12, 10e-12])
    assert not loop.lock_verdict([12] * 9 + [13], [10e-12])
    assert not loop.lock_verdict([11] + [12] * 9, [10e-12])


def test_lock_needs_every_error_small():
    print("lock: one error at 60 ps, either sign and either place")
    assert not loop.lock_verdict([12] * 10, [0.0, 60e-12])
    assert not loop.lock_verdict([12] * 10, [0.0, -60e-12])
    assert not loop.lock_verdict([12] * 10, [60e-12, 0.0])
    assert loop.lock_verdict([12] * 10, [49e-12, -49e-12])


def test_lock_without_periods_fails():
    with pytest.raises(MeasurementError):
        loop.lock_verdict([], [])


# Reference step

def model_errors(gain, static=3e-12, delay=loop.STEP_DELAY, index=5, periods=11):
    errors = np.full(periods, static)
    errors[index] = static - delay
    for position in range(index + 1, periods):
        kick = gain * delay if position == index + 1 else 0.0
        errors[position] = static + kick + (1 - gain) * (errors[position - 1] - static) * (position > index + 1)
    return errors


def test_step_right_sign():
    errors = model_errors(0.3)
    jump, correction, move, right = loop.step_response(errors, 5, 0.85, 0.849)
    print("step:", jump, correction, move, right)
    assert jump == pytest.approx(-loop.STEP_DELAY, abs=1e-15)
    assert correction == pytest.approx(0.3 * loop.STEP_DELAY, abs=1e-15)
    assert move == pytest.approx(-1e-3)
    assert right


def test_step_wrong_sign():
    errors = model_errors(0.3)
    print("step: correction of the wrong sign, vctrl rising, no jump")
    assert not loop.step_response(2 * errors[5] - errors, 5, 0.85, 0.849)[3]
    assert not loop.step_response(errors, 5, 0.85, 0.851)[3]
    flat = np.full(11, 3e-12)
    flat[6] = 20e-12
    assert not loop.step_response(flat, 5, 0.85, 0.849)[3]


def test_step_index_outside_fails():
    with pytest.raises(MeasurementError):
        loop.step_response(np.zeros(6), 5, 0.85, 0.849)
    with pytest.raises(MeasurementError):
        loop.step_response(np.zeros(6), 0, 0.85, 0.849)


# Settling length

def test_settle_periods_known():
    gain = 0.3
    periods = loop.settle_periods(-200e-12, gain, least=1, most=100)
    print("settle: periods at G 0.3 from 200 ps:", periods)
    assert 200e-12 * (1 - gain) ** (periods - 1) < 2e-12
    assert 200e-12 * (1 - gain) ** (periods - 2) >= 2e-12
    assert loop.settle_periods(-200e-12, 0.11, least=1, most=100) > 2 * periods


def test_settle_periods_bounded():
    assert loop.settle_periods(-2e-9, 0.01, least=8, most=40) == 40
    assert loop.settle_periods(1e-12, 0.3, least=8, most=40) == 8


def test_settle_periods_unstable_fails():
    for gain in (0.0, -0.1, 2.5):
        with pytest.raises(loop.RunFailed):
            loop.settle_periods(-200e-12, gain)


# Fit and preset

def test_loop_gain_plan_value():
    gain = loop.loop_gain(FIT)
    print("gain:", gain)
    assert gain == pytest.approx(12 * 150e-6 * 300e6 / (5e-12 * 600e6 ** 2))
    assert gain == pytest.approx(0.30)


def test_preset_code_starts_fast():
    code, volts = loop.preset_code(FIT)
    step = 0.7 / 31
    print("preset:", code, volts)
    assert volts == pytest.approx(0.5 + code * step)
    first = 12 / loop.ring_hz(FIT, volts) - 20e-9
    assert -200e-12 - 0.5 * step * 300e6 * 12 / 600e6 ** 2 <= first <= -200e-12 + 0.5 * step * 300e6 * 12 / 600e6 ** 2
    slow, _ = loop.preset_code(FIT, start_error=200e-12)
    assert slow < code


@pytest.mark.parametrize("vdd", [1.71, 1.89])
def test_preset_taps_follow_the_supply(vdd):
    code, volts = loop.preset_code(FIT, vdd)
    assert volts == pytest.approx((0.5 + code * 0.7 / 31) * vdd / 1.8)
    first = 12 / loop.ring_hz(FIT, volts) - 20e-9
    half_step = 0.5 * 0.7 / 31 * vdd / 1.8 * 300e6 * 12 / 600e6 ** 2
    assert -200e-12 - half_step <= first <= -200e-12 + half_step


def test_fit_missing_key_fails():
    partial = dict(FIT)
    del partial["v600_v"]
    with pytest.raises(loop.RunFailed):
        loop.check_fit(partial)
    bad = dict(FIT, kvco_hz_per_v=-1.0)
    with pytest.raises(loop.RunFailed):
        loop.check_fit(bad)
    loop.check_fit(FIT)


# Divider delays

def test_preceding_delay_known():
    clock = np.arange(10) * 1e-9
    assert loop.preceding_delay(clock, clock[2:6] + 150e-12, "sel") == pytest.approx(150e-12)
    print("delay: unequal delays average")
    assert loop.preceding_delay(clock, np.array([2.1e-9, 5.3e-9]), "sel") == pytest.approx(200e-12)


def test_preceding_delay_no_effect_fails():
    with pytest.raises(MeasurementError):
        loop.preceding_delay(np.arange(10) * 1e-9, np.array([-1e-9]), "sel")
    with pytest.raises(MeasurementError):
        loop.preceding_delay(np.array([1e-9, 0.5e-9]), np.array([2e-9]), "sel")


# Netlist mixing

def test_adapt_ports_reorders_and_loads(tmp_path):
    behavioural = tmp_path / "ring.spice"
    behavioural.write_text("* Ring\n.subckt ring vdd vss a b\nr1 a b 1k\n.ends ring\n")
    text = loop.adapt_ports(behavioural, "ring", ["vdd", "vss", "b", "extra", "a"])
    print(text)
    assert ".subckt ring vdd vss b extra a\n" in text
    assert "r_open_extra extra vss 1g" in text


def test_adapt_ports_extra_behavioural_port_fails(tmp_path):
    behavioural = tmp_path / "ring.spice"
    behavioural.write_text("* Ring\n.subckt ring vdd vss a b\n.ends ring\n")
    with pytest.raises(loop.RunFailed):
        loop.adapt_ports(behavioural, "ring", ["vdd", "vss", "a"])


def test_strip_subcircuits(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n.subckt ring vdd vss\n+ n0 n4\nm1 n0 n4 vss vss nfet\n.ends ring\n"
                       ".subckt pump vdd vss up\n.ends pump\n")
    lines, ports = loop.strip_subcircuits([f'.include "{netlist}"', "* other"], ["ring"], tmp_path, "mix")
    copy = Path(lines[0].split('"')[1]).read_text()
    print(copy)
    assert ports == {"ring": ["vdd", "vss", "n0", "n4"]}
    assert ".subckt ring" not in copy and ".subckt pump" in copy
    assert lines[1] == "* other"


def test_subcircuit_ports_absent():
    assert loop.subcircuit_ports("* nothing\n", "ring") is None


# Settling residual

def test_residual_of_geometric_decay():
    errors = -5e-12 - 100e-12 * 0.8 ** np.arange(20)
    residual, static = loop.settle_residual(errors)
    print("residual:", residual, static)
    assert residual == pytest.approx(100e-12 * 0.8 ** 20, rel=1e-6)
    assert static == pytest.approx(-5e-12, abs=1e-16)
    rising = 5e-12 + 100e-12 * 0.5 ** np.arange(8)
    assert loop.settle_residual(rising)[1] == pytest.approx(5e-12, abs=1e-16)


def test_residual_ringing_or_growing_is_infinite():
    ringing = 100e-12 * (-0.5) ** np.arange(10)
    growing = 1e-12 * 1.5 ** np.arange(10)
    assert loop.settle_residual(ringing)[0] == math.inf
    assert loop.settle_residual(growing)[0] == math.inf


def test_residual_quiet_tail():
    errors = np.array([3.0, 3.1, 3.05, 3.1, 3.08]) * 1e-12
    residual, static = loop.settle_residual(errors)
    assert residual < 0.5e-12 and static == pytest.approx(errors.mean())


def test_residual_short_input_fails():
    with pytest.raises(MeasurementError):
        loop.settle_residual([1e-12, 2e-12])
    with pytest.raises(MeasurementError):
        loop.settle_residual([1e-12, math.nan, 2e-12, 3e-12, 4e-12])


# Parameter files

def test_parameter_file_round_trip(tmp_path):
    path = tmp_path / "fit.params"
    loop.write_parameters(path, FIT)
    back = loop.read_parameters(path)
    assert back == pytest.approx(FIT)
    assert isinstance(back["band"], int)


def test_parameter_file_garbled_fails(tmp_path):
    path = tmp_path / "fit.params"
    path.write_text("band 10\nv600_v zero\n")
    with pytest.raises(loop.RunFailed):
        loop.read_parameters(path)


# Ring cycles per period

def test_counts_with_the_injected_edge_on_the_reference_edge():
    reference = np.arange(4) * 20e-9
    ring_period = 20e-9 / 12
    ring = np.concatenate([start + np.arange(12) * ring_period for start in reference])
    for shift in (-3e-12, 3e-12, 0.4e-9, -0.4e-9):
        counts = loop.cycle_counts(reference, np.sort(ring + shift))
        print("counts at shift", shift, counts)
        assert counts[:-1].tolist() == [12, 12]


def test_counts_see_a_missing_and_an_extra_cycle():
    reference = np.arange(4) * 20e-9
    ring = np.concatenate([start + np.arange(12) * 20e-9 / 12 for start in reference])
    ring = np.sort(np.append(np.delete(ring, 5), 21e-9 + 0.7e-9))
    counts = loop.cycle_counts(reference, ring)
    assert counts.tolist()[:2] == [11, 13]


def test_counts_garbled_reference_fails():
    with pytest.raises(MeasurementError):
        loop.cycle_counts(np.array([1e-9]), np.arange(10) * 1e-9)


# Settled window

def test_settled_offset_of_a_decay():
    # errors settling geometrically onto -4 ps from 20 ps away
    window = -4e-12 + 20e-12 * 0.6 ** np.arange(10)
    offset, static = loop.settled_offset(window)
    print(f"offset {offset * 1e12:.2f} ps, static {static * 1e12:.2f} ps")
    assert static == pytest.approx(-4e-12, abs=0.05e-12)
    assert offset == pytest.approx(20e-12, abs=0.1e-12)


def test_settled_offset_of_a_flat_window():
    window = np.array([2.1, 1.9, 2.0, 2.05, 1.95, 2.0, 2.0, 1.98, 2.02, 2.0]) * 1e-12
    offset, static = loop.settled_offset(window)
    assert offset < 0.2e-12
    assert static == pytest.approx(2e-12, abs=0.1e-12)


def test_settled_offset_short_window_fails():
    with pytest.raises(MeasurementError):
        loop.settled_offset([1e-12, 2e-12])


# Natural intervals

def injected_edges(naturals, delay=250e-12, period=loop.REFERENCE_PERIOD, start=30e-9):
    """ref edges, n0 falls and the natural edge of each pair, for natural intervals given."""
    ref = start + period * np.arange(len(naturals) + 1)
    n0 = np.sort(np.concatenate([ref + delay, ref + delay + 800e-12]))
    pairs = ref[1:]
    feedback = ref[:-1] + delay + np.asarray(naturals)
    return ref, n0, feedback, pairs


def test_natural_intervals_known_answer():
    naturals = 19.75e-9 + np.array([0.0, 10e-12, -25e-12, 3e-12])
    ref, n0, feedback, pairs = injected_edges(naturals)
    found = loop.natural_intervals(ref, n0, feedback, pairs)
    print(f"natural intervals (ps): {np.round(found * 1e12, 2)}")
    assert found == pytest.approx(naturals, abs=1e-15)


def test_natural_intervals_follow_the_injected_edge_not_the_reference():
    # an injection 40 ps later shortens the next interval by 40 ps
    naturals = np.full(3, 19.75e-9)
    ref, n0, feedback, pairs = injected_edges(naturals)
    n0 = n0.copy()
    n0[2] += 40e-12
    found = loop.natural_intervals(ref, n0, feedback, pairs)
    assert found[1] - found[0] == pytest.approx(-40e-12, abs=1e-15)


def test_natural_intervals_missing_n0_edge_fails():
    ref, n0, feedback, pairs = injected_edges(np.full(3, 19.75e-9))
    with pytest.raises(MeasurementError):
        loop.natural_intervals(ref, n0[n0 > ref[1] + 1e-9], feedback, pairs)


# Lock point from an open-loop restart

def test_lock_point_on_the_ring_slope():
    # 300 MHz/V at 600 MHz moves twelve cycles by 10 ps a mV, so -100 ps at 0.85 V locks at 0.84 V
    released = {"settled_error_s": -100e-12, "vctrl_v": 0.85}
    assert loop.lock_point(released, 300e6, 0.0) == pytest.approx(0.84, abs=1e-9)
    assert loop.lock_point(released, 300e6, 2e-12) == pytest.approx(0.8398, abs=1e-9)
    slow = {"settled_error_s": 50e-12, "vctrl_v": 0.85}
    assert loop.lock_point(slow, 300e6, 0.0) == pytest.approx(0.855, abs=1e-9)


def test_lock_point_stays_in_the_window():
    far = {"settled_error_s": -5e-9, "vctrl_v": 0.85}
    assert loop.lock_point(far, 300e6, 0.0) == loop.VCTRL_LOW


def test_lock_point_needs_a_ring_that_speeds_up_with_vctrl():
    released = {"settled_error_s": -100e-12, "vctrl_v": 0.85}
    with pytest.raises(loop.RunFailed, match="no lock point"):
        loop.lock_point(released, -300e6, 0.0)
    with pytest.raises(loop.RunFailed, match="no lock point"):
        loop.lock_point(released, 0.0, 0.0)


class DeckSetup:
    vdd = 1.8

    @staticmethod
    def deck(name, title, body):
        return body


def test_run_from_lock_starts_with_the_reference_seen():
    timeline = loop.Timeline(3, idle_periods=2, lead_periods=1)
    deck = loop.loop_deck(DeckSetup, "transistor", "* title", 11, timeline, preset=False, start_volts=0.8)
    assert loop.REFERENCE_SEEN in deck.splitlines()
    assert ".ic v(vctrl)=0.80000" in deck.splitlines()


def test_run_from_the_preset_leaves_the_timer_alone():
    timeline = loop.Timeline(3)
    deck = loop.loop_deck(DeckSetup, "settling", "* title", 11, timeline, preset=True)
    assert loop.REFERENCE_SEEN not in deck


# The loop bench's order of runs

class FakeSetup:
    def __init__(self, folder):
        self.workdir = folder
        self.cpu_seconds = 12.0


def patch_loop_bench(monkeypatch, released, pump, trim_search, calls):
    """Stand-ins for every run of the loop bench, recording the transistor run's arguments."""
    def characterise(setup, noise, after_tuning, after_pump):
        after_tuning(11, 0.813, 316e6)
        after_pump(pump)
        return {"reset_s": 100e-12}, {"band": 11}, []

    def locked_run(setup, band, start, time_step, trim):
        calls.append((band, round(start, 6), trim))
        return {"errors_s": np.zeros(20), "naturals_s": np.zeros(20), "step_period": 15, "trim": trim}

    monkeypatch.setattr(loop.model_run, "characterise", characterise)
    monkeypatch.setattr(loop.model_run, "save_fit", lambda *args: None)
    monkeypatch.setattr(loop.model_run, "trim_search", trim_search)
    monkeypatch.setattr(loop.model_run.params, "write", lambda *args: None)
    monkeypatch.setattr(loop, "open_loop_restart", lambda setup, band, v600: released)
    monkeypatch.setattr(loop, "side_setup", lambda setup: setup)
    monkeypatch.setattr(loop, "locked_run", locked_run)
    monkeypatch.setattr(loop.model_run, "save_step", lambda *args: None)
    monkeypatch.setattr(loop.model_run, "step_figures", lambda folder, fit, band: 8.5)


def test_loop_bench_starts_the_transistor_run_from_the_early_trim(tmp_path, monkeypatch):
    calls = []
    released = {"restart_error_s": -218e-12, "settled_error_s": -93.5e-12, "vctrl_v": 0.813, "cpu_s": 300.0,
                "counts": [12, 12, 12]}
    pump = {"reset_s": 100e-12, "pump_mismatch": 0.02, "trim_step": 0.01}
    patch_loop_bench(monkeypatch, released, pump, lambda path: -2 if path.parent.name == "early_fit" else -1, calls)

    result, figures = loop.model_loop(FakeSetup(tmp_path), None)
    figures = dict(figures)
    # static error -100 ps x (0.02 - 0.02) = 0 at code -2, so the lock point is 0.813 - 93.5 ps / 10.53 ps a mV
    assert calls == [(11, pytest.approx(0.80412, abs=2e-5), -2)]
    assert result["trim"] == -2
    assert figures["trim_whole_fit"] == -1
    assert figures["restart_error_abs_ps"] == "218.00"
    assert figures["restart_count_ok"] == 1
    assert figures["step_error_pct"] == "8.50"


def test_loop_bench_fails_on_a_restart_that_lost_a_cycle(tmp_path, monkeypatch):
    released = {"restart_error_s": -218e-12, "settled_error_s": -93.5e-12, "vctrl_v": 0.813, "cpu_s": 300.0,
                "counts": [12, 11, 12]}
    pump = {"reset_s": 100e-12, "pump_mismatch": 0.0, "trim_step": 0.01}
    patch_loop_bench(monkeypatch, released, pump, lambda path: 0, [])
    _, figures = loop.model_loop(FakeSetup(tmp_path), None)
    assert dict(figures)["restart_count_ok"] == 0
