"""Oscillator phase noise and jitter."""

import math
from dataclasses import dataclass

import numpy as np
from scipy import optimize, signal

from .edges import MeasurementError, checked_edges, period, read_wrdata

JITTER_BAND = (10e3, 25e6)


def _finite_array(values, name, minimum=1):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1:
        raise MeasurementError(f"{name}: expected a one-dimensional array")
    if values.size < minimum:
        raise MeasurementError(f"{name}: {values.size} values, at least {minimum} needed")
    if not np.all(np.isfinite(values)):
        raise MeasurementError(f"{name}: value is not finite")
    return values


def _cycle_mean(phase, values):
    """Mean over one cycle of samples at sorted phases in [0, 2 pi), wrapping around."""
    phase = np.append(phase, phase[0] + 2 * np.pi)
    values = np.append(values, values[0])
    return np.trapezoid(values, phase) / (2 * np.pi)


# Impulse sensitivity function

@dataclass
class Isf:
    phase: np.ndarray
    gamma: np.ndarray
    rms: float
    dc: float


def kick_phase_shifts(free_edges, kicked_edges, kick_times, settle_cycles=2):
    """Phase of each kick in the cycle and the phase shift it causes, in radians.

    free_edges and kicked_edges are like edges of one node in the free-running
    and the kicked run. Phase zero is that edge. Kicks must lie more than
    settle_cycles apart because the shift is read once the amplitude has
    recovered. A kick that makes the edges early gives a positive shift.
    """
    free = checked_edges(free_edges, "free-running", 3)
    kicked = checked_edges(kicked_edges, "kicked", 3)
    kicks = checked_edges(kick_times, "kick", 1)
    cycle = period(free)

    # measure the delay of each kicked edge
    count = min(free.size, kicked.size)
    times = free[:count]
    delay = kicked[:count] - times
    if np.any(np.abs(delay) > cycle / 4):
        raise MeasurementError("kicked run is more than a quarter period off the free run, so use smaller kicks")

    # average the delay between kicks
    starts = np.concatenate(([-math.inf], kicks + settle_cycles * cycle))
    stops = np.concatenate((kicks, [math.inf]))
    levels = []
    for start, stop in zip(starts, stops):
        inside = (times >= start) & (times < stop)
        if not np.any(inside):
            raise MeasurementError(
                f"no settled edge between {start:.6e} and {stop:.6e} s (kicks too close or run too short)")
        levels.append(delay[inside].mean())
    shifts = -2 * np.pi * np.diff(levels) / cycle

    # place each kick in its cycle
    previous = np.searchsorted(kicked, kicks, side="right") - 1
    if np.any(previous < 0):
        raise MeasurementError("a kick comes before the first kicked edge")
    phases = 2 * np.pi * np.mod((kicks - kicked[previous]) / cycle, 1.0)
    return phases, shifts


def isf_from_kicks(kick_phase, phase_shift, charge, qmax, minimum_kicks=8):
    """ISF samples Gamma = phase_shift qmax / charge, sorted by phase, with rms and dc."""
    phase = _finite_array(kick_phase, "kick phase", minimum_kicks)
    shift = _finite_array(phase_shift, "phase shift", minimum_kicks)
    if phase.size != shift.size:
        raise MeasurementError("kick phase and phase shift differ in length")
    charge = np.broadcast_to(np.asarray(charge, dtype=float), shift.shape)
    if not np.all(np.isfinite(charge)) or np.any(charge == 0):
        raise MeasurementError("kick charge must be finite and nonzero")
    if not (math.isfinite(qmax) and qmax > 0):
        raise MeasurementError("qmax must be positive")

    gamma = shift * qmax / charge
    phase = np.mod(phase, 2 * np.pi)
    order = np.argsort(phase)
    phase, gamma = phase[order], gamma[order]
    rms = math.sqrt(_cycle_mean(phase, gamma**2))
    dc = _cycle_mean(phase, gamma)
    return Isf(phase, gamma, rms, dc)


def flicker_corner(isf, device_corner):
    """1/f^3 corner of the phase noise from the device 1/f corner."""
    return device_corner * (isf.dc / isf.rms) ** 2


# Device noise

def read_noise_density(path):
    """Frequency and current noise density (A^2/Hz) from a wrdata file of .noise output.

    ngspice gives noise spectra as amplitude densities (A/sqrt(Hz) here), so
    the column is squared.
    """
    frequency, values = read_wrdata(path)
    if values.shape[1] != 1:
        raise MeasurementError(f"{path}: expected one noise spectrum, found {values.shape[1]}")
    return frequency, values[:, 0] ** 2


def fit_noise_density(frequency, density):
    """White density (A^2/Hz) and flicker coefficient (A^2) of density = white + flicker / f."""
    frequency = _finite_array(frequency, "frequency", 3)
    density = _finite_array(density, "noise density", 3)
    if frequency.size != density.size:
        raise MeasurementError("frequency and noise density differ in length")
    if np.any(frequency <= 0) or np.any(density <= 0):
        raise MeasurementError("frequency and noise density must be positive")

    # fit on relative error
    matrix = np.column_stack((1 / density, 1 / (frequency * density)))
    (white, flicker), _ = optimize.nnls(matrix, np.ones_like(density))
    if white <= 0:
        raise MeasurementError("noise table has no white floor")
    return white, flicker


@dataclass
class NodeNoise:
    """One ring node: its ISF, qmax = C_node Vswing, and the device noise
    current at bias points spread over the cycle (density = white + flicker / f).
    """
    isf: Isf
    qmax: float
    bias_phase: np.ndarray
    white: np.ndarray
    flicker: np.ndarray


@dataclass
class OscillatorNoise:
    offset: np.ndarray
    level_dbc: np.ndarray
    coefficient: float
    corner: float


def _over_cycle(isf, bias_phase, values, name):
    values = _finite_array(values, name, 1)
    if values.size != bias_phase.size:
        raise MeasurementError(f"{name}: one value per bias point needed")
    if np.any(values < 0):
        raise MeasurementError(f"{name}: negative noise")
    if values.size == 1:
        return np.full(isf.phase.size, values[0])
    return np.interp(isf.phase, bias_phase, values, period=2 * np.pi)


def oscillator_phase_noise(offset, nodes):
    """L(f) in dBc/Hz of a free-running oscillator, summed over nodes.

    The noise is cyclostationary, with each bias point standing for its part of
    the cycle. White noise enters through the mean of Gamma^2 S_white, and
    flicker noise through the square of the mean of Gamma sqrt(flicker), since
    it is one source whose amplitude the cycle modulates. With one bias point
    this is L = Gamma_rms^2 S / (2 qmax^2 (2 pi f)^2) and a corner of
    f_1/f (Gamma_dc / Gamma_rms)^2.
    """
    offset = _finite_array(offset, "offset", 1)
    if np.any(offset <= 0):
        raise MeasurementError("offsets must be positive")
    if not nodes:
        raise MeasurementError("no nodes given")

    white_sum = 0.0
    flicker_sum = 0.0
    for node in nodes:
        if not (math.isfinite(node.qmax) and node.qmax > 0):
            raise MeasurementError("qmax must be positive")
        bias_phase = np.mod(_finite_array(node.bias_phase, "bias phase", 1), 2 * np.pi)

        # weight noise by the ISF
        white = _over_cycle(node.isf, bias_phase, node.white, "white density")
        flicker = _over_cycle(node.isf, bias_phase, node.flicker, "flicker coefficient")
        scale = 2 * node.qmax**2 * (2 * np.pi) ** 2
        white_sum += _cycle_mean(node.isf.phase, node.isf.gamma**2 * white) / scale
        flicker_sum += _cycle_mean(node.isf.phase, node.isf.gamma * np.sqrt(flicker)) ** 2 / scale

    if white_sum <= 0:
        raise MeasurementError("no white noise reaches the phase")
    corner = flicker_sum / white_sum
    return OscillatorNoise(offset, model_spectrum(offset, white_sum, corner), white_sum, corner)


def model_spectrum(offset, coefficient, corner):
    """L(f) = 10 log10(a / f^2 (1 + fc / f)) in dBc/Hz."""
    offset = np.asarray(offset, dtype=float)
    return 10 * np.log10(coefficient / offset**2 * (1 + corner / offset))


# Spectrum from edges

def phase_deviation(edges, minimum_edges=64):
    """Sample rate and phase deviation (rad) of a clock from its like edges."""
    edges = checked_edges(edges, "clock", minimum_edges)
    index = np.arange(edges.size, dtype=float)
    centred = index - index.mean()
    offsets = edges - edges.mean()
    cycle = (centred @ offsets) / (centred @ centred)

    spacing = np.diff(edges)
    if np.any(spacing < 0.5 * cycle) or np.any(spacing > 1.5 * cycle):
        raise MeasurementError("edge spacing off by half a period or more (missing or extra edge)")

    deviation = offsets - centred * cycle
    return 1 / cycle, -2 * np.pi * deviation / cycle


def spectrum_from_phase(phase, sample_rate, lowest_offset=100e3):
    """Single-sideband L(f) in dBc/Hz of a phase sequence, by Welch.

    The phase is differenced before Welch and the difference is divided out
    afterwards, to avoid window leakage from the steep 1/f^2 and 1/f^3 slopes.
    """
    phase = _finite_array(phase, "phase", 2)
    if not (math.isfinite(sample_rate) and sample_rate > 0 and 0 < lowest_offset < sample_rate / 2):
        raise MeasurementError("sample rate and lowest offset are out of range")
    length = 2 ** math.ceil(math.log2(4 * sample_rate / lowest_offset))
    if phase.size - 1 < 4 * length:
        raise MeasurementError(
            f"{phase.size} samples, at least {4 * length + 1} needed to reach {lowest_offset:g} Hz")

    frequency, difference = signal.welch(np.diff(phase), fs=sample_rate, window="hann", nperseg=length,
                                         detrend="constant", scaling="density")
    frequency, difference = frequency[1:], difference[1:]
    density = difference / (4 * np.sin(np.pi * frequency / sample_rate) ** 2)
    return frequency, 10 * np.log10(density / 2)


def phase_noise_from_edges(edges, lowest_offset=100e3):
    """Single-sideband L(f) in dBc/Hz of a clock from its like edges."""
    sample_rate, phase = phase_deviation(edges)
    return spectrum_from_phase(phase, sample_rate, lowest_offset)


# Spectrum fit

@dataclass
class PhaseNoiseFit:
    coefficient: float
    corner: float
    offset: float
    level_dbc: float
    residual_db: float


def fit_phase_noise(frequency, level_dbc, fit_range, offset=1e6, minimum_points=8):
    """Fit L(f) = 10 log10(a / f^2 (1 + fc / f)) over fit_range.

    Returns a, the corner fc, the 1/f^2 level 10 log10(a / offset^2) and the
    rms residual. Bins are weighted by 1/f so that every decade counts alike.
    """
    frequency = _finite_array(frequency, "frequency", 1)
    level_dbc = _finite_array(level_dbc, "phase noise", 1)
    if frequency.size != level_dbc.size:
        raise MeasurementError("frequency and phase noise differ in length")
    low, high = fit_range
    inside = (frequency >= low) & (frequency <= high)
    if np.count_nonzero(inside) < minimum_points:
        raise MeasurementError(
            f"{np.count_nonzero(inside)} points between {low:g} and {high:g} Hz, at least {minimum_points} needed")
    frequency, level_dbc = frequency[inside], level_dbc[inside]
    weight = np.sqrt(frequency[0] / frequency)

    # start from a linear fit on relative error
    power = 10 ** (level_dbc / 10)
    matrix = np.column_stack((frequency**-2 / power, frequency**-3 / power)) * weight[:, None]
    (coefficient, product), _ = optimize.nnls(matrix, weight)
    if coefficient <= 0:
        coefficient = np.median(power * frequency**2)
    corner = product / coefficient

    # refine in dB
    scale = math.sqrt(low * high)

    def residual(parameters):
        return weight * (model_spectrum(frequency, math.exp(parameters[0]), parameters[1] * scale) - level_dbc)

    result = optimize.least_squares(residual, [math.log(coefficient), corner / scale],
                                    bounds=([-math.inf, 0.0], [math.inf, math.inf]))
    if not result.success:
        raise MeasurementError(f"phase noise fit failed: {result.message}")
    coefficient = math.exp(result.x[0])
    corner = result.x[1] * scale
    error = model_spectrum(frequency, coefficient, corner) - level_dbc
    return PhaseNoiseFit(coefficient, corner, offset, 10 * math.log10(coefficient / offset**2),
                         float(np.sqrt(np.mean(error**2))))


# Integrated jitter

def integrated_jitter_ps(frequency, level_dbc, carrier, band=JITTER_BAND):
    """Rms jitter in ps of a carrier from its L(f) over band.

    L is taken as a power law between points, so a spectrum that is straight
    on log axes is integrated exactly.
    """
    frequency = _finite_array(frequency, "frequency", 2)
    level_dbc = _finite_array(level_dbc, "phase noise", 2)
    if frequency.size != level_dbc.size:
        raise MeasurementError("frequency and phase noise differ in length")
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise MeasurementError("frequency must be positive and increasing")
    low, high = band
    if not (frequency[0] <= low < high <= frequency[-1]):
        raise MeasurementError(f"spectrum from {frequency[0]:g} to {frequency[-1]:g} Hz does not cover the band")
    if not (math.isfinite(carrier) and carrier > 0):
        raise MeasurementError("carrier must be positive")

    # clip to the band on log axes
    log_frequency = np.log(frequency)
    inside = (frequency > low) & (frequency < high)
    points = np.concatenate(([low], frequency[inside], [high]))
    levels = np.interp(np.log(points), log_frequency, level_dbc)
    density = 10 ** (levels / 10)

    # integrate power-law segments
    ratio = points[1:] / points[:-1]
    slope = np.log(density[1:] / density[:-1]) / np.log(ratio)
    with np.errstate(divide="ignore", invalid="ignore"):
        general = density[:-1] * points[:-1] / (slope + 1) * (ratio ** (slope + 1) - 1)
    flat = density[:-1] * points[:-1] * np.log(ratio)
    area = np.where(np.abs(slope + 1) < 1e-9, flat, general).sum()

    phase_rms = math.sqrt(2 * area)
    return phase_rms / (2 * np.pi * carrier) * 1e12
