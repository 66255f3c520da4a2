"""Phase noise measurement tests."""

import math
from pathlib import Path

import numpy as np
import pytest

from measure import phasenoise
from measure.edges import MeasurementError

CASES = Path(__file__).parent / "cases"
F0 = 600e6
LEVEL_1MHZ = -95.0


def coefficient_at(level_dbc, offset=1e6):
    return 10 ** (level_dbc / 10) * offset**2


def noisy_edges(coefficient, corner=0.0, count=2**19, seed=1):
    """Edges of a 600 MHz clock whose L(f) is coefficient / f^2 (1 + corner / f).

    A per-cycle phase step of variance s^2 gives L(f) = s^2 f0 / (4 pi^2 f^2)
    well below f0. The flicker part shapes the steps by sqrt(1 + corner / f).
    """
    generator = np.random.default_rng(seed)
    step = math.sqrt(4 * math.pi**2 * coefficient / F0)
    white = generator.standard_normal(count)
    if corner:
        spectrum = np.fft.rfft(white)
        frequency = np.fft.rfftfreq(count, 1 / F0)
        shape = np.zeros_like(frequency)
        shape[1:] = np.sqrt(1 + corner / frequency[1:])
        white = np.fft.irfft(spectrum * shape, count)
    phase = np.cumsum(step * white)
    return 5e-9 + np.arange(count) / F0 - phase / (2 * math.pi * F0)


# Spectrum fit

def random_walk_fit():
    coefficient = coefficient_at(LEVEL_1MHZ)
    frequency, level = phasenoise.phase_noise_from_edges(noisy_edges(coefficient), lowest_offset=200e3)
    fit = phasenoise.fit_phase_noise(frequency, level, (200e3, 30e6))
    print(f"random walk: {fit.level_dbc:.2f} dBc/Hz at 1 MHz, corner {fit.corner:.3g} Hz, "
          f"residual {fit.residual_db:.2f} dB")
    return fit


def test_random_walk_level():
    fit = random_walk_fit()
    assert fit.level_dbc == pytest.approx(LEVEL_1MHZ, abs=1.0)
    assert fit.corner < 100e3


@pytest.mark.xfail(strict=True, reason="the corner fitted to a pure 1/f^2 record of 63 Welch segments "
                                       "scatters up to about 55 kHz with this seed")
def test_random_walk_corner_under_50khz():
    assert random_walk_fit().corner < 50e3


@pytest.mark.parametrize("scale", [0.5, 2.0])
def test_level_tracks_power(scale):
    coefficient = coefficient_at(LEVEL_1MHZ) * scale
    frequency, level = phasenoise.phase_noise_from_edges(noisy_edges(coefficient, seed=2), lowest_offset=200e3)
    fit = phasenoise.fit_phase_noise(frequency, level, (200e3, 30e6))
    expected = LEVEL_1MHZ + 10 * math.log10(scale)
    print(f"power x{scale}: {fit.level_dbc:.2f} dBc/Hz, expected {expected:.2f}")
    assert fit.level_dbc == pytest.approx(expected, abs=1.0)


def test_flicker_corner():
    coefficient = coefficient_at(LEVEL_1MHZ)
    corner = 1e6
    frequency, level = phasenoise.phase_noise_from_edges(
        noisy_edges(coefficient, corner, count=2**20, seed=3), lowest_offset=50e3)
    fit = phasenoise.fit_phase_noise(frequency, level, (50e3, 30e6))
    print(f"1/f^3 corner: {fit.corner / 1e6:.3f} MHz, expected 1 MHz, level {fit.level_dbc:.2f} dBc/Hz")
    assert fit.corner == pytest.approx(corner, rel=0.3)
    assert fit.level_dbc == pytest.approx(LEVEL_1MHZ, abs=1.0)


def test_fit_of_exact_model():
    frequency = np.logspace(4, 8, 41)
    level = phasenoise.model_spectrum(frequency, coefficient_at(-90.0), 300e3)
    fit = phasenoise.fit_phase_noise(frequency, level, (1e4, 1e8))
    assert fit.level_dbc == pytest.approx(-90.0, abs=1e-3)
    assert fit.corner == pytest.approx(300e3, rel=1e-3)


def test_spectrum_input_errors():
    with pytest.raises(MeasurementError, match="at least"):
        phasenoise.phase_noise_from_edges(np.arange(10) / F0)
    with pytest.raises(MeasurementError, match="samples"):
        phasenoise.phase_noise_from_edges(np.arange(5000) / F0, lowest_offset=100e3)
    edges = np.arange(5000) / F0
    with pytest.raises(MeasurementError, match="missing or extra"):
        phasenoise.phase_deviation(np.delete(edges, 2000))
    edges[100] = math.nan
    with pytest.raises(MeasurementError, match="not finite"):
        phasenoise.phase_deviation(edges)
    with pytest.raises(MeasurementError, match="points between"):
        phasenoise.fit_phase_noise(np.logspace(4, 8, 41), np.full(41, -100.0), (2e8, 3e8))


# Integrated jitter

def test_jitter_of_pure_one_over_f_squared():
    # L = a / f^2 integrates to a phase variance of 2 a (1 / f1 - 1 / f2)
    coefficient = coefficient_at(LEVEL_1MHZ)
    low, high = phasenoise.JITTER_BAND
    expected = math.sqrt(2 * coefficient * (1 / low - 1 / high)) / (2 * math.pi * F0) * 1e12
    frequency = np.logspace(3, 9, 25)
    jitter = phasenoise.integrated_jitter_ps(frequency, phasenoise.model_spectrum(frequency, coefficient, 0.0), F0)
    print(f"-95 dBc/Hz at 1 MHz over 10 kHz to 25 MHz: {jitter:.3f} ps, closed form {expected:.3f} ps")
    assert jitter == pytest.approx(expected, rel=1e-6)


def test_jitter_of_flat_spectrum():
    frequency = np.array([1e3, 1e9])
    jitter = phasenoise.integrated_jitter_ps(frequency, np.array([-130.0, -130.0]), F0, band=(1e6, 2e6))
    expected = math.sqrt(2 * 1e-13 * 1e6) / (2 * math.pi * F0) * 1e12
    assert jitter == pytest.approx(expected, rel=1e-9)


def test_jitter_input_errors():
    frequency = np.logspace(5, 9, 9)
    level = np.full(9, -120.0)
    with pytest.raises(MeasurementError, match="does not cover"):
        phasenoise.integrated_jitter_ps(frequency, level, F0)
    with pytest.raises(MeasurementError, match="increasing"):
        phasenoise.integrated_jitter_ps(frequency[::-1], level, F0, band=(1e6, 2e6))
    level[3] = math.nan
    with pytest.raises(MeasurementError, match="not finite"):
        phasenoise.integrated_jitter_ps(frequency, level, F0, band=(1e6, 2e6))


# Impulse sensitivity function

GAMMA_DC = 0.1
GAMMA_AMPLITUDE = 0.5
GAMMA_PHASE = 1.0
GAMMA_RMS = math.sqrt(GAMMA_DC**2 + GAMMA_AMPLITUDE**2 / 2)
QMAX = 5e-15 * 1.8


def true_gamma(phase):
    return GAMMA_DC + GAMMA_AMPLITUDE * np.cos(phase - GAMMA_PHASE)


def kicked_run(charge, kicks=30, spacing=10, seed=4):
    """Free-running and kicked edges of one node and the kick times.

    Each kick at phase x shifts the later edges by -Gamma(x) charge / qmax of
    a cycle over 2 pi. The first edge after a kick carries a further error
    that dies out, as the amplitude recovers in a real ring.
    """
    generator = np.random.default_rng(seed)
    cycle = 1 / F0
    phases = 2 * np.pi * (np.arange(kicks) + generator.uniform(0.1, 0.9, kicks)) / kicks
    generator.shuffle(phases)
    count = spacing * (kicks + 1)
    free = 2e-9 + np.arange(count) * cycle
    delay = np.zeros(count)
    kick_times = []
    for index, phase in enumerate(phases):
        edge = spacing * (index + 1)
        kick_times.append(free[edge] + delay[edge] + phase / (2 * np.pi) * cycle)
        shift = -true_gamma(phase) * charge / QMAX * cycle / (2 * np.pi)
        delay[edge + 1:] += shift
        delay[edge + 1] += 0.5 * shift
    return free, free + delay, np.array(kick_times), phases


@pytest.mark.parametrize("charge", [QMAX / 100, -QMAX / 100])
def test_isf_from_kicks(charge):
    free, kicked, kick_times, phases = kicked_run(charge)
    kick_phase, shift = phasenoise.kick_phase_shifts(free, kicked, kick_times)
    isf = phasenoise.isf_from_kicks(kick_phase, shift, charge, QMAX)
    print(f"charge {charge:+.2e} C: Gamma rms {isf.rms:.4f} ({GAMMA_RMS:.4f}), dc {isf.dc:+.4f} ({GAMMA_DC:+.4f})")
    assert kick_phase == pytest.approx(phases, abs=1e-6)
    assert isf.gamma == pytest.approx(true_gamma(isf.phase), abs=0.02 * GAMMA_AMPLITUDE)
    assert isf.rms == pytest.approx(GAMMA_RMS, rel=0.03)
    assert isf.dc == pytest.approx(GAMMA_DC, abs=0.03 * GAMMA_DC)


def test_isf_with_swapped_charge_sign_is_wrong():
    free, kicked, kick_times, _ = kicked_run(QMAX / 100)
    kick_phase, shift = phasenoise.kick_phase_shifts(free, kicked, kick_times)
    isf = phasenoise.isf_from_kicks(kick_phase, shift, -QMAX / 100, QMAX)
    assert isf.dc == pytest.approx(-GAMMA_DC, abs=0.03 * GAMMA_DC)


def test_isf_input_errors():
    free, kicked, kick_times, _ = kicked_run(QMAX / 100)
    with pytest.raises(MeasurementError, match="no settled edge"):
        phasenoise.kick_phase_shifts(free, kicked, np.append(kick_times, kick_times[-1] + 1e-9))
    with pytest.raises(MeasurementError, match="not strictly increasing"):
        phasenoise.kick_phase_shifts(free, kicked, kick_times[::-1])
    with pytest.raises(MeasurementError, match="nonzero"):
        phasenoise.isf_from_kicks(np.linspace(0, 6, 10), np.ones(10), 0.0, QMAX)
    with pytest.raises(MeasurementError, match="at least 8"):
        phasenoise.isf_from_kicks(np.linspace(0, 6, 5), np.ones(5), 1e-16, QMAX)
    with pytest.raises(MeasurementError, match="differ in length"):
        phasenoise.isf_from_kicks(np.linspace(0, 6, 10), np.ones(11), 1e-16, QMAX)


# Phase noise from the ISF and device noise

def sinusoid_isf(points=32):
    phase = 2 * np.pi * np.arange(points) / points
    return phasenoise.isf_from_kicks(phase, true_gamma(phase) * 1e-3, 1e-3 * QMAX, QMAX)


def test_oscillator_phase_noise_closed_form():
    white, device_corner = 1e-23, 1e6
    node = phasenoise.NodeNoise(sinusoid_isf(), QMAX, np.array([0.0]), np.array([white]),
                                np.array([white * device_corner]))
    result = phasenoise.oscillator_phase_noise(np.array([1e6]), [node])
    expected = 10 * math.log10(GAMMA_RMS**2 * white / (2 * QMAX**2 * (2 * math.pi * 1e6) ** 2))
    corner = device_corner * (GAMMA_DC / GAMMA_RMS) ** 2
    print(f"one node: {result.level_dbc[0] - 10 * math.log10(1 + corner / 1e6):.3f} dBc/Hz white part, "
          f"expected {expected:.3f}, corner {result.corner:.4g} Hz")
    assert 10 * math.log10(result.coefficient / 1e12) == pytest.approx(expected, abs=0.01)
    assert result.corner == pytest.approx(corner, rel=1e-3)
    assert phasenoise.flicker_corner(node.isf, device_corner) == pytest.approx(corner, rel=1e-3)
    assert result.level_dbc[0] == pytest.approx(expected + 10 * math.log10(1 + corner / 1e6), abs=0.01)


def test_nodes_add_and_bias_points_weight():
    isf = sinusoid_isf()
    flat = phasenoise.NodeNoise(isf, QMAX, np.array([0.0]), np.array([1e-23]), np.array([0.0]))
    single = phasenoise.oscillator_phase_noise(np.array([1e6]), [flat])
    double = phasenoise.oscillator_phase_noise(np.array([1e6]), [flat, flat])
    assert double.level_dbc[0] - single.level_dbc[0] == pytest.approx(10 * math.log10(2), abs=1e-6)

    # noise present only where Gamma peaks counts more than where it is small
    phases = np.array([GAMMA_PHASE, GAMMA_PHASE + np.pi])
    at_peak = phasenoise.NodeNoise(isf, QMAX, phases, np.array([2e-23, 0.0]), np.array([0.0, 0.0]))
    at_trough = phasenoise.NodeNoise(isf, QMAX, phases, np.array([0.0, 2e-23]), np.array([0.0, 0.0]))
    peak = phasenoise.oscillator_phase_noise(np.array([1e6]), [at_peak]).level_dbc[0]
    trough = phasenoise.oscillator_phase_noise(np.array([1e6]), [at_trough]).level_dbc[0]
    print(f"noise at Gamma peak {peak:.2f} dBc/Hz, at trough {trough:.2f} dBc/Hz")
    assert peak > single.level_dbc[0] > trough


def test_noise_density_fit():
    frequency, density = phasenoise.read_noise_density(CASES / "noise_density.txt")
    white, flicker = phasenoise.fit_noise_density(frequency, density)
    print(f"noise table: white {white:.4g} A^2/Hz, 1/f corner {flicker / white:.4g} Hz")
    assert white == pytest.approx(1e-23, rel=1e-6)
    assert flicker / white == pytest.approx(1e6, rel=1e-6)


def test_noise_input_errors(tmp_path):
    with pytest.raises(MeasurementError, match="no such file"):
        phasenoise.read_noise_density(CASES / "no_such_noise.txt")
    with pytest.raises(MeasurementError, match="non-numeric"):
        phasenoise.read_noise_density(CASES / "wrdata_garbled.txt")
    with pytest.raises(MeasurementError, match="one noise spectrum"):
        phasenoise.read_noise_density(CASES / "wrdata_pairs.txt")
    node = phasenoise.NodeNoise(sinusoid_isf(), QMAX, np.array([0.0, 1.0]), np.array([1e-23]), np.array([0.0]))
    with pytest.raises(MeasurementError, match="one value per bias point"):
        phasenoise.oscillator_phase_noise(np.array([1e6]), [node])
