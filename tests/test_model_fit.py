"""Tests of the model's block fits and noise arithmetic."""

import math
import re

import numpy as np
import pytest

from measure import phasenoise
from model import blocks, noise
from measure.edges import MeasurementError
from model.spice import RunFailed, figures

# Ring tuning


def tuning_points(v600, slope, bend=-40e6):
    volts = np.array([0.5, 0.85, 1.2, 0.7])
    hertz = 600e6 + slope * (volts - v600) + bend * (volts - v600) ** 2
    return volts, hertz


@pytest.mark.parametrize("v600, slope", [(0.844, 299e6), (0.62, 180e6), (1.1, 420e6)])
def test_tuning_fit_finds_v600_and_slope(v600, slope):
    volts, hertz = tuning_points(v600, slope)
    found, found_slope = blocks.fit_tuning(volts, hertz)
    print(f"v600 {found:.4f} V, slope {found_slope / 1e6:.1f} MHz/V")
    assert found == pytest.approx(v600, abs=1e-4)
    assert found_slope == pytest.approx(slope, rel=1e-3)


def test_tuning_fit_ignores_point_order():
    volts, hertz = tuning_points(0.9, 250e6)
    order = np.array([3, 1, 0, 2])
    assert blocks.fit_tuning(volts[order], hertz[order]) == pytest.approx(blocks.fit_tuning(volts, hertz))


@pytest.mark.parametrize("volts, hertz", [
    ([0.5, 0.85, 1.2], [700e6, 600e6, 500e6]),
    ([0.5, 0.85, 1.2], [610e6, 650e6, 700e6]),
    ([0.5, 1.2], [500e6, 700e6]),
    ([0.5, 0.85, 1.2], [500e6, math.nan, 700e6]),
    ([0.5, 0.85, 1.2], [500e6, 600e6]),
])
def test_bad_tuning_fails(volts, hertz):
    with pytest.raises(RunFailed):
        blocks.fit_tuning(volts, hertz)


# Pump charges

def pump_charges(up, down, reset, step=blocks.PUMP_STEP, trim_change=0.0):
    zero = (up - down) * reset
    return {"q_zero": zero, "q_late": zero + up * step, "q_early": zero - down * step,
            "q_trim": zero + trim_change * reset, "q_nofb": 0.0, "reset_width": reset, "bound_width": 5e-10,
            "bound_window": 3.5e-10}


def test_pump_fit_known_currents():
    fitted = blocks.fit_pump(pump_charges(150e-6, 140e-6, 200e-12, trim_change=8 * 0.01 * 145e-6))
    print(fitted)
    assert fitted["up_a"] == pytest.approx(150e-6)
    assert fitted["down_a"] == pytest.approx(140e-6)
    assert fitted["icp_a"] == pytest.approx(145e-6)
    assert fitted["pump_mismatch"] == pytest.approx(10 / 145)
    assert fitted["trim_step"] == pytest.approx(0.01)


def test_pump_fit_mismatch_sign_follows_order():
    high = blocks.fit_pump(pump_charges(150e-6, 140e-6, 200e-12))["pump_mismatch"]
    low = blocks.fit_pump(pump_charges(140e-6, 150e-6, 200e-12))["pump_mismatch"]
    assert high > 0 > low


def test_pump_fit_swapped_edges_fail():
    charges = pump_charges(150e-6, 140e-6, 200e-12)
    charges["q_late"], charges["q_early"] = charges["q_early"], charges["q_late"]
    with pytest.raises(RunFailed):
        blocks.fit_pump(charges)


@pytest.mark.parametrize("reset", [0.0, 5e-9])
def test_pump_fit_bad_reset_fails(reset):
    with pytest.raises(RunFailed):
        blocks.fit_pump(pump_charges(150e-6, 150e-6, 200e-12) | {"reset_width": reset})


# ngspice figures

def test_figures_takes_last_value():
    assert figures("a = 1\nb = 2e-3\na = 3\n", ["a", "b"]) == {"a": 3.0, "b": 2e-3}


@pytest.mark.parametrize("text", ["", "a = \n", "a = fast\n", "ab = 1\n", "a = 1 V\n"])
def test_figures_missing_or_garbled_fail(text):
    with pytest.raises(RunFailed):
        figures(text, ["a"])


# Wake drift

def settling_ring(cycle=1e-9 / 0.6, slow=0.13, settle=6e-9, count=140):
    times = [1e-9]
    while len(times) < count:
        age = times[-1] - 1e-9
        times.append(times[-1] + cycle * (1 + slow * math.exp(-age / settle)))
    return np.array(times), cycle


def test_wake_drift_known_answer():
    ring_edges, cycle = settling_ring()
    drift, settled = blocks.wake_drift_of(ring_edges, lead=31e-9)
    start = ring_edges[np.searchsorted(ring_edges, 31e-9)] - 1e-9
    expected = sum(cycle * 0.13 * math.exp(-(start + k * cycle) / 6e-9) for k in range(12))
    print(f"drift {drift * 1e12:.2f} ps, expected about {expected * 1e12:.2f} ps")
    assert settled == pytest.approx(cycle, rel=1e-6)
    assert drift == pytest.approx(expected, rel=0.1)
    assert drift > 0


def test_wake_drift_of_a_steady_ring_is_zero():
    ring_edges = 1e-9 + np.arange(140) / 600e6
    assert blocks.wake_drift_of(ring_edges, lead=31e-9)[0] == pytest.approx(0, abs=1e-15)


def test_wake_drift_of_a_short_run_fails():
    with pytest.raises(RunFailed):
        blocks.wake_drift_of(1e-9 + np.arange(40) / 600e6, lead=31e-9)


# Noise arithmetic

def test_transfers_at_half_the_reference():
    high, low = noise.transfers(np.array([25e6]), 0.3, 20e-9)
    assert high[0] == pytest.approx(16 / 1.7**2)
    assert low[0] == pytest.approx(0.09 / 1.7**2)


def test_transfers_at_low_offsets():
    offset = np.array([1e3])
    high, low = noise.transfers(offset, 0.3, 20e-9)
    x = 2 * math.pi * 1e3 * 20e-9
    assert high[0] == pytest.approx(x**4 / 0.09, rel=1e-3)
    assert low[0] == pytest.approx(1, rel=1e-3)


def test_white_time_noise_integrates_back():
    sigma = 1e-12
    offset = np.logspace(2, math.log10(25e6), 300)
    offset[-1] = 25e6
    level = noise.time_to_dbc(np.full(offset.shape, 2 * sigma**2 / 50e6), 600e6)
    value = phasenoise.integrated_jitter_ps(offset, level, 600e6, band=(offset[0], 25e6))
    print(f"{value:.4f} ps against 1 ps")
    assert value == pytest.approx(1.0, rel=0.01)


def quiet_sources(**changes):
    values = dict(ring_coefficient=1e-40, ring_corner=0.0, pump_white=1e-60, pump_flicker=0.0, pump_window_s=200e-12,
                  icp_a=150e-6, gate_white=1e-60, gate_flicker=0.0, edge_slew=5e9, gain=0.3,
                  reference_floor_dbc=-300.0)
    values.update(changes)
    return noise.Sources(**values)


@pytest.mark.parametrize("gain", [0.11, 0.61])
def test_pump_white_noise_through_the_loop(gain):
    white = 1e-21
    _, by_source, _, _ = noise.jitter(quiet_sources(pump_white=white, gain=gain))
    charge = math.sqrt(white * 200e-12 / 2)
    expected = charge / 150e-6 * math.sqrt(gain / (2 - gain)) * 1e12
    print(f"G {gain}: pump {by_source['pump']:.4f} ps, expected {expected:.4f} ps")
    assert by_source["pump"] == pytest.approx(expected, rel=0.05)


def test_reference_is_multiplied_by_the_ratio():
    _, by_source, _, levels = noise.jitter(quiet_sources(reference_floor_dbc=-150.0))
    assert levels["reference"][0] == pytest.approx(-150 + 20 * math.log10(12))
    offset = 25e6 - 10e3
    expected = math.sqrt(2 * 10 ** (-150 / 10) * offset) / (2 * math.pi * 50e6) * 1e12
    assert by_source["reference"] == pytest.approx(expected, rel=1e-3)


def test_ring_noise_is_gathered_over_one_period():
    coefficient = 10 ** (-95 / 10) * 1e12
    sources = quiet_sources(ring_coefficient=coefficient, gain=1e-6)
    offset = np.logspace(0, math.log10(25e6), 2000)
    offset[-1] = 25e6
    level = noise.output_noise(sources, offset)["ring"]
    value = phasenoise.integrated_jitter_ps(offset, level, 600e6, band=(1.0, 25e6))
    # whole-band accumulation over one period is 2 pi sqrt(a T) rad; about 0.90 of it lies below fref / 2
    accumulated = 2 * math.pi * math.sqrt(coefficient * 20e-9) / (2 * math.pi * 600e6) * 1e12
    print(f"ring {value:.3f} ps against {accumulated:.3f} ps gathered over a period")
    assert 0.8 * accumulated < value < accumulated


# ngspice log lines

@pytest.mark.parametrize("line, fails", [
    ("Warning: singular matrix:  check node vctrl", False),
    ("Note: Transient op finished successfully", False),
    ("Error: measure  tb  when(WHEN) : out of interval", True),
    ("doAnalyses: TRAN:  Timestep too small; time = 2.99e-08", True),
    ("tran simulation(s) aborted", True),
    ("Error: no such vector onoise_spectrum", True),
])
def test_log_lines_that_void_a_run(line, fails):
    from model.spice import FAILURE
    assert bool(FAILURE.search(line)) == fails


# Band search on a slow ring

class WindowedRing:
    """Stands in for ngspice on the ring decks: a point prints its frequency only when the
    transient holds cycles + 1 rising edges of n4 after the settling time, as the deck's meas does."""

    def __init__(self, bottom_hz, step=1.105, kvco_share=0.55):
        self.bottom_hz, self.step, self.kvco_share = bottom_hz, step, kvco_share
        self.decks = []

    def hertz(self, band, volts):
        return self.bottom_hz * self.step ** band * (1 + self.kvco_share * (volts - blocks.VMID))

    def deck(self, name, title, body, top=True):
        self.decks.append(body)
        return body

    def run(self, body):
        stop = float(re.search(r"(?m)^tran \S+ (\S+)", body)[1])
        bands = [int(value) for value in re.findall(r"alterparam bit3 = (\d)", body)]
        lines = []
        for index, (bit3, bit2, bit1, bit0, volts) in enumerate(zip(
                bands, *[re.findall(rf"alterparam bit{bit} = (\d)", body) for bit in (2, 1, 0)],
                re.findall(r"alterparam vctl = (\S+)", body))):
            band = 8 * bit3 + 4 * int(bit2) + 2 * int(bit1) + int(bit0)
            frequency = self.hertz(band, float(volts))
            if blocks.SETTLE_S + 6 / frequency < stop:
                lines.append(f"ring_{index} = {frequency:.6e}")
        return "\n".join(lines), 0.0


def test_band_search_reaches_a_slow_ring():
    # band 8 at mid-window under 360 MHz, too slow for six rising edges in the old 16.7 ns window
    ring = WindowedRing(150e6)
    assert 6 / ring.hertz(8, blocks.VMID) > 16.7e-9
    band, v600, slope, _ = blocks.measure_tuning(ring, print, neighbour_ends=False)
    nearest = min(range(16), key=lambda item: abs(math.log(ring.hertz(item, blocks.VMID) / 600e6)))
    print(f"band {band}, v600 {v600:.4f} V, slope {slope / 1e6:.1f} MHz/V")
    assert band == nearest
    assert ring.hertz(band, v600) == pytest.approx(600e6, rel=2e-3)


def test_search_window_holds_the_slowest_band():
    # the bottom band reached 178 MHz at ss, 1.71 V, -40 C
    body = blocks.ring_body([(0, blocks.VMID)], slowest_hz=blocks.SEARCH_SLOWEST_HZ)
    stop = float(re.search(r"(?m)^tran \S+ (\S+)", body)[1])
    assert stop > blocks.SETTLE_S + 6 / 178e6


def test_band_search_window_too_short_fails():
    # a ring slower than the search window holds gives no frequency, which must fail
    ring = WindowedRing(100e6, step=1.0)
    with pytest.raises(RunFailed):
        blocks.measure_tuning(ring, print, neighbour_ends=False)


# Injection delay against how early the natural edge comes

@pytest.mark.parametrize("slope", [0.2, -0.1, 0.35])
def test_injection_fit_known_slope(slope):
    errors = np.array([-100, -50, -25, 0, 25, 50, 100, -130, 300]) * 1e-12
    delays = 256e-12 - slope * errors
    found, delay0 = blocks.fit_injection(errors, delays)
    print(f"slope {found:.4f}, delay at zero {delay0 * 1e12:.2f} ps")
    assert found == pytest.approx(slope, abs=1e-6)
    assert delay0 == pytest.approx(256e-12, abs=1e-16)


def test_injection_fit_ignores_pairs_out_of_range():
    errors = np.array([-100, -50, 0, 50, 100, -600, 500]) * 1e-12
    delays = 250e-12 - 0.2 * errors
    delays[-2:] += 80e-12
    assert blocks.fit_injection(errors, delays)[0] == pytest.approx(0.2, abs=1e-6)


@pytest.mark.parametrize("errors", [
    [-100e-12, -50e-12, -25e-12, -10e-12],
    [20e-12, 50e-12],
    [-100e-12, 0.0, 100e-12, math.nan],
])
def test_injection_fit_needs_both_signs_and_finite_values(errors):
    errors = np.array(errors)
    with pytest.raises(RunFailed):
        blocks.fit_injection(errors, 250e-12 - 0.2 * np.nan_to_num(errors) + 0 * errors)


def test_centred_steps_move_by_the_rings_own_error():
    steps = (150e-12, -150e-12, 100e-12, -100e-12, 0.0)
    errors = [-235e-12 - step for step in steps]
    moved, offset = blocks.centred_steps(steps, errors)
    assert offset == pytest.approx(-235e-12)
    assert [-235e-12 - step for step in moved] == pytest.approx([-step for step in steps])


def test_centred_steps_follow_a_late_ring_too():
    steps = (50e-12, -50e-12, 0.0)
    moved, offset = blocks.centred_steps(steps, [140e-12, 240e-12, 190e-12])
    assert offset == pytest.approx(190e-12)
    assert moved == pytest.approx((240e-12, 140e-12, 190e-12))


def test_centred_steps_need_errors():
    with pytest.raises(RunFailed):
        blocks.centred_steps((50e-12,), [])
    with pytest.raises(RunFailed):
        blocks.centred_steps((50e-12,), [np.nan])


def test_injection_delays_known_answer():
    period = 20e-9
    ref = 5e-9 + period * np.arange(8)
    refg = ref + 120e-12
    errors = np.array([0, -40, 10, 25, -100, 60, 0, 5]) * 1e-12
    fbg = refg + errors
    delays = 256e-12 - 0.2 * errors
    n0 = np.sort(np.concatenate([ref + delays, ref + delays + 830e-12]))
    found_errors, found_delays = blocks.injection_delays(ref, refg, fbg, n0, 0.0)
    assert found_errors == pytest.approx(errors, abs=1e-16)
    assert found_delays == pytest.approx(delays, abs=1e-16)


def test_injection_delays_missing_n0_edge_fails():
    period = 20e-9
    ref = 5e-9 + period * np.arange(6)
    n0 = ref[:-1] + 256e-12
    with pytest.raises(MeasurementError):
        blocks.injection_delays(ref, ref + 120e-12, ref + 100e-12, n0, 0.0)


# Capture testbench for the model

def test_capture_deck_body_takes_the_netlist_and_vctrl():
    body = blocks.capture_deck_body(vctrl=0.9123)
    assert ".include" not in body
    assert ".param vctl=0.9123 " in body
    assert "w_early_ps" in body
    assert not body.rstrip().endswith(".end")


def test_capture_deck_body_without_vctl_fails(tmp_path):
    deck = tmp_path / "capture.sp"
    deck.write_text("Title\n.include ../circuit/ring.spice\n.param other=1\n.end\n")
    with pytest.raises(RunFailed):
        blocks.capture_deck_body(deck, vctrl=0.9)


# Arbiter testbench for the model

def test_arbiter_deck_body_prints_sense_and_flip():
    body = blocks.bench_deck_body(blocks.ARBITER_DECK)
    assert ".include" not in body
    assert re.search(r"(?m)^print .*\bsense\b.*\bflip_ps\b", body)
    assert not body.rstrip().endswith(".end")


@pytest.mark.parametrize("sense, flip_ps", [(1.0, -8.095), (-1.0, 5.5)])
def test_arbiter_fit_takes_sense_and_flip(sense, flip_ps):
    assert blocks.fit_arbiter({"sense": sense, "flip_ps": flip_ps}) == (int(sense), pytest.approx(flip_ps * 1e-12))


@pytest.mark.parametrize("sense", [0.0, 0.5, 2.0])
def test_arbiter_fit_without_a_sense_fails(sense):
    with pytest.raises(RunFailed):
        blocks.fit_arbiter({"sense": sense, "flip_ps": -8.0})


@pytest.mark.parametrize("flip_ps", [-60.0, 75.0, float("nan")])
def test_arbiter_fit_outside_the_search_fails(flip_ps):
    with pytest.raises(RunFailed):
        blocks.fit_arbiter({"sense": 1.0, "flip_ps": flip_ps})


def test_arbiter_log_without_the_flip_fails():
    with pytest.raises(RunFailed):
        blocks.fit_arbiter(figures("sense = 1.0000000000e+00\nflip = -8.1\n", ["sense", "flip_ps"]))


@pytest.mark.parametrize("window", [0.0, 6e-10])
def test_pump_fit_bound_window_outside_the_pulse_fails(window):
    values = pump_charges(150e-6, 140e-6, 200e-12)
    values["bound_window"] = window
    with pytest.raises(RunFailed):
        blocks.fit_pump(values)


# A guarded measure that ends out of its interval

def out_of_interval_deck(setup):
    body = "\n".join(["v1 a 0 pwl(0 0 1n 1)", "r1 a 0 1k", ".control", "tran 10p 2n",
                      "meas tran late when v(a)=0.5 rise=2", "echo \"done = 1\"", ".endc"])
    return setup.deck("guarded", "* guarded measure", body, top=False)


def test_guarded_measure_may_end_out_of_interval(tmp_path):
    from model.spice import Setup
    setup = Setup(tmp_path, "tt", 1.8, 25.0, [], [])
    text, _ = setup.run(out_of_interval_deck(setup), may_fail=("late",))
    assert "done = 1" in text


@pytest.mark.parametrize("may_fail", [(), ("other",)])
def test_unguarded_measure_out_of_interval_fails(tmp_path, may_fail):
    from model.spice import Setup
    setup = Setup(tmp_path, "tt", 1.8, 25.0, [], [])
    with pytest.raises(RunFailed):
        setup.run(out_of_interval_deck(setup), may_fail=may_fail)


def test_vctrl_load_known_capacitance():
    # 5 pF driven with 1 V at 1 MHz draws -j 31.4 uA through the source
    current = -2 * math.pi * 1e6 * 5e-12
    assert blocks.capacitance_from_ac(current) == pytest.approx(5e-12, rel=1e-9)
    assert blocks.capacitance_from_ac(2 * current) == pytest.approx(10e-12, rel=1e-9)


def test_vctrl_load_sign_and_scale():
    current = -2 * math.pi * 1e6 * 5e-12
    with pytest.raises(RunFailed):
        blocks.capacitance_from_ac(-current)  # an inductive or swapped sign
    assert blocks.capacitance_from_ac(current, frequency=2e6) == pytest.approx(2.5e-12, rel=1e-9)


@pytest.mark.parametrize("current", [math.nan, math.inf, 0.0, -1.0])
def test_vctrl_load_garbled_fails(current):
    with pytest.raises(RunFailed):
        blocks.capacitance_from_ac(current)


def test_kit_cells_come_from_the_model_and_loop_benches(tmp_path):
    from model.spice import kit_cells
    config = tmp_path / "c.toml"
    config.write_text('[[bench]]\nname = "model"\ncell = ["ring", "sky130_fd_sc_hd__buf_2"]\n'
                      '[[bench]]\nname = "loop"\ncell = ["sky130_fd_sc_hd__or2_2", "sky130_fd_sc_hd__buf_2"]\n')
    assert kit_cells(config) == ["sky130_fd_sc_hd__buf_2", "sky130_fd_sc_hd__or2_2"]


@pytest.mark.parametrize("text", ['[[bench]]\nname = "loop"\n', '[[bench]]\nname = "model"\n[[bench]]\nname = "model"\n'])
def test_bench_config_missing_or_doubled_fails(tmp_path, text):
    from model.spice import bench_config
    config = tmp_path / "c.toml"
    config.write_text(text)
    with pytest.raises(RunFailed):
        bench_config("model", config)


def test_development_setup_copies_the_kit_cells(tmp_path):
    from model.spice import Setup
    setup = Setup.development(tmp_path, "tt", ["ring"])
    text = (tmp_path / "kit_cells.spice").read_text().lower()
    assert ".subckt sky130_fd_sc_hd__buf_2 " in text and ".subckt sky130_fd_sc_hd__or2_2 " in text
    assert any("kit_cells.spice" in line for line in setup.netlist_lines)


# Solver: every deck that a Setup writes selects KLU, which ngspice's .noise does not run with

@pytest.mark.parametrize("body", [
    lambda: blocks.pump_noise_body(0.85),
    lambda: blocks.ring_noise_body(11, 0.85, [[0.9] * 5]),
    blocks.gate_noise_body,
])
def test_noise_decks_take_the_sparse_solver(body):
    lines = body().splitlines()
    noise = [index for index, line in enumerate(lines) if re.match(r"\s*noise ", line)]
    assert noise, "no noise analysis in the deck"
    assert lines.index(blocks.NOISE_SOLVER) < noise[0]
    assert blocks.NOISE_SOLVER == ".option sparse"


def test_setup_decks_select_klu_ahead_of_a_noise_decks_sparse_solver(tmp_path):
    from model.spice import SOLVER, Setup
    setup = Setup(tmp_path, "tt", 1.8, 25.0, [".option method=trap"], [])
    lines = setup.deck("noise", "* noise", blocks.gate_noise_body(), top=False).read_text().splitlines()
    assert SOLVER == ".option klu"
    assert lines.index(SOLVER) < lines.index(blocks.NOISE_SOLVER)
