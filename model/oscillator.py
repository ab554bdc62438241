# Ring DCO
import numpy as np

from .params import FitError, period_mean


def frequency(oscillator, band=None, fine=None, supply_ratio=1.0):
    """DCO frequency at a band, a fine code and a supply of supply_ratio times the fitted one.

    Each band adds band_gain and each fine code takes away fine_gain of the frequency at the fitted point,
    and the supply acts through d ln f / d ln V."""
    band = oscillator.band if band is None else band
    fine = oscillator.fine if fine is None else fine
    supply_ratio = np.asarray(supply_ratio, dtype=float)
    if np.any(supply_ratio <= 0):
        raise FitError("the supply must be positive")
    value = (oscillator.frequency * (1 + oscillator.band_gain * (np.asarray(band) - oscillator.band))
             * (1 - oscillator.fine_gain * (np.asarray(fine, dtype=float) - oscillator.fine))
             * supply_ratio ** oscillator.supply_sensitivity)
    if np.any(value <= 0):
        raise FitError("the code lies outside the range where the fit gives a positive frequency")
    return value


def on_isf_phases(oscillator, values):
    """Values given at the noise bias points, interpolated periodically onto the ISF phases."""
    phase = np.asarray(oscillator.noise_phase, dtype=float)
    values = np.asarray(values, dtype=float)
    if phase.size != values.size or phase.size == 0:
        raise FitError("each noise bias point needs one phase and one value")
    return np.interp(np.asarray(oscillator.isf_phase, dtype=float), phase, values, period=2 * np.pi)


def thermal_coefficient(oscillator):
    """stages * mean_x(g^2 S_white), in rad^2 Hz: S_phi(f) = this / (2 pi f)^2."""
    isf = np.asarray(oscillator.isf, dtype=float)
    white = on_isf_phases(oscillator, oscillator.noise_white)
    return oscillator.stages * period_mean(oscillator.isf_phase, isf ** 2 * white)


def flicker_coefficient(oscillator):
    """stages * (mean_x(g sqrt(K)))^2, in rad^2 Hz^2: S_phi(f) = this / f / (2 pi f)^2."""
    isf = np.asarray(oscillator.isf, dtype=float)
    flicker = on_isf_phases(oscillator, oscillator.noise_flicker)
    return oscillator.stages * period_mean(oscillator.isf_phase, isf * np.sqrt(flicker)) ** 2


def phase_noise(oscillator, offset):
    """Free-running phase noise by source at offset frequencies, S_phi one-sided in rad^2/Hz (L(f) = S_phi/2).

    A current i at phase x moves the phase at g(x) i, so white noise gives a phase random walk set by the mean
    of g^2 S_white over the period, and slow flicker noise only sees the mean of g sqrt(K). The five stage
    outputs are independent and add."""
    offset = np.asarray(offset, dtype=float)
    if np.any(offset <= 0):
        raise FitError("offset frequencies must be positive")
    radians = (2 * np.pi * offset) ** 2
    return {"thermal": thermal_coefficient(oscillator) / radians,
            "flicker": flicker_coefficient(oscillator) / offset / radians}


def time_noise(oscillator, offset):
    """The same as time error of the output edges, in s^2/Hz, at the fitted frequency."""
    scale = (2 * np.pi * oscillator.frequency) ** 2
    return {name: value / scale for name, value in phase_noise(oscillator, offset).items()}
