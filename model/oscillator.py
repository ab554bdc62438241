# Ring DCO
import math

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


def flicker_terms(oscillator):
    """Each device's share of the flicker coefficient, stages * (mean_x(g sqrt(K_device)))^2 in rad^2 Hz^2.

    A device's flicker is slow, so over a cycle it acts as one current scaled by sqrt(K_device(x)), and the
    phase takes its mean through the ISF. The devices are independent, so their terms add as powers. Summing
    their K first would let the pull-down's lobe of the ISF cancel the pull-up's."""
    if oscillator.flicker_devices is None:
        raise FitError("the corner gives the stage's flicker only as one total, not by device")
    isf = np.asarray(oscillator.isf, dtype=float)
    terms = {}
    for device in oscillator.flicker_devices:
        flicker = on_isf_phases(oscillator, device.flicker)
        terms[device.name] = oscillator.stages * period_mean(oscillator.isf_phase, isf * np.sqrt(flicker)) ** 2
    return terms


def flicker_coefficient(oscillator):
    """Sum of the devices' flicker terms, in rad^2 Hz^2: S_phi(f) = this / f / (2 pi f)^2."""
    return float(sum(flicker_terms(oscillator).values()))


def flicker_corner(oscillator):
    """Offset in Hz where the flicker term meets the thermal one, the 1/f^3 corner."""
    thermal = thermal_coefficient(oscillator)
    if not thermal > 0:
        raise FitError("the oscillator has no thermal noise, so its 1/f^3 corner is undefined")
    return flicker_coefficient(oscillator) / thermal


def phase_noise(oscillator, offset):
    """Free-running phase noise by source at offset frequencies, S_phi one-sided in rad^2/Hz (L(f) = S_phi/2).

    A current i at phase x moves the phase at g(x) i, so white noise gives a phase random walk set by the mean
    of g^2 S_white over the period, whichever device makes it. Slow flicker noise of each device sees only the
    mean of g sqrt(K_device). The five stage outputs are independent and add."""
    offset = np.asarray(offset, dtype=float)
    if np.any(offset <= 0):
        raise FitError("offset frequencies must be positive")
    radians = (2 * np.pi * offset) ** 2
    return {"thermal": thermal_coefficient(oscillator) / radians,
            "flicker": flicker_coefficient(oscillator) / offset / radians}


def single_sideband(oscillator, offset):
    """Free-running L(f) in dBc/Hz, thermal and flicker together."""
    noise = phase_noise(oscillator, offset)
    return 10 * np.log10((noise["thermal"] + noise["flicker"]) / 2)


def figure_of_merit(single_sideband_dbc, power, frequency, offset):
    """FoM = L(offset) + 10 log10(P / 1 mW) - 20 log10(f0 / offset), in dBc/Hz."""
    if not power > 0 or not frequency > 0 or not offset > 0:
        raise FitError("the power, the frequency and the offset must be positive")
    if not math.isfinite(single_sideband_dbc):
        raise FitError("the phase noise is not finite")
    return single_sideband_dbc + 10 * math.log10(power / 1e-3) - 20 * math.log10(frequency / offset)


def time_noise(oscillator, offset):
    """The same as time error of the output edges, in s^2/Hz, at the fitted frequency."""
    scale = (2 * np.pi * oscillator.frequency) ** 2
    return {name: value / scale for name, value in phase_noise(oscillator, offset).items()}
