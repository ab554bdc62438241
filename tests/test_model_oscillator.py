"""The model's ring DCO: frequency and phase noise from the ISF."""

import math

import numpy as np
import pytest

from model import oscillator as dco
from model.params import FitError
from test_model_params import worked_corner

PHASES = list(np.linspace(0, 2 * np.pi, 64, endpoint=False))


def test_frequency_against_code_band_and_supply():
    print("oscillator: frequency fit", flush=True)
    oscillator = worked_corner().oscillator
    assert dco.frequency(oscillator) == pytest.approx(4.0e9)
    assert dco.frequency(oscillator, fine=65.0) == pytest.approx(4.0e9 * (1 - 0.0025))
    assert dco.frequency(oscillator, fine=48.0) == pytest.approx(4.0e9 * 1.04)
    assert dco.frequency(oscillator, band=33) == pytest.approx(4.0e9 * 1.02)
    assert dco.frequency(oscillator, band=31) == pytest.approx(4.0e9 * 0.98)
    assert dco.frequency(oscillator, supply_ratio=0.9) == pytest.approx(4.0e9 * 0.9 ** 1.8)
    assert dco.frequency(oscillator, supply_ratio=1.05) > 4.0e9
    with pytest.raises(FitError):
        dco.frequency(oscillator, supply_ratio=0.0)
    with pytest.raises(FitError):
        dco.frequency(oscillator, fine=64 + 401)


def test_thermal_flat_isf():
    """stages * g^2 * S = 5 * (3e13)^2 * 1e-23 = 4.5e4 rad^2 Hz, so S_phi(1 MHz) = 4.5e4 / (2 pi 1e6)^2."""
    oscillator = worked_corner().oscillator
    assert dco.thermal_coefficient(oscillator) == pytest.approx(4.5e4)
    noise = dco.phase_noise(oscillator, [1e6, 2e6])
    assert noise["thermal"][0] == pytest.approx(4.5e4 / (2 * math.pi * 1e6) ** 2)
    assert noise["thermal"][0] / noise["thermal"][1] == pytest.approx(4.0)
    assert 10 * math.log10(noise["thermal"][0] / 2) == pytest.approx(-92.44, abs=0.01)


def test_flicker_flat_isf():
    """stages * (g sqrt(K))^2 = 5 * 9e26 * 1e-15 = 4.5e12, S_phi(f) = 4.5e12 / f / (2 pi f)^2, 30 dB a decade."""
    oscillator = worked_corner().oscillator
    assert dco.flicker_coefficient(oscillator) == pytest.approx(4.5e12)
    noise = dco.phase_noise(oscillator, [1e5, 1e6])
    assert noise["flicker"][1] == pytest.approx(4.5e12 / 1e6 / (2 * math.pi * 1e6) ** 2)
    assert 10 * math.log10(noise["flicker"][0] / noise["flicker"][1]) == pytest.approx(30.0)


def test_isf_shape_separates_thermal_from_flicker():
    """g = g0 cos x has a mean of zero (no flicker upconversion) and a mean square of g0^2/2; g = g0 (1 + cos x) has
    mean g0 and mean square 1.5 g0^2."""
    oscillator = worked_corner().oscillator
    oscillator.isf_phase = PHASES
    oscillator.isf = list(3e13 * np.cos(PHASES))
    assert dco.flicker_coefficient(oscillator) == pytest.approx(0.0, abs=1e-6 * 4.5e12)
    assert dco.thermal_coefficient(oscillator) == pytest.approx(4.5e4 / 2)

    oscillator.isf = list(3e13 * (1 + np.cos(PHASES)))
    assert dco.flicker_coefficient(oscillator) == pytest.approx(4.5e12)
    assert dco.thermal_coefficient(oscillator) == pytest.approx(4.5e4 * 1.5)


def test_noise_bias_points_interpolate_periodically():
    """Noise of 1e-23 at phase 0 and 3e-23 at pi: at 3 pi/2 the periodic interpolation gives 2e-23, which a clamped
    interpolation would leave at 3e-23. The mean over the period is then 2e-23."""
    oscillator = worked_corner().oscillator
    oscillator.isf_phase = PHASES
    oscillator.isf = [3e13] * 64
    oscillator.noise_white = [1e-23, 3e-23]
    values = dco.on_isf_phases(oscillator, oscillator.noise_white)
    assert values[48] == pytest.approx(2e-23)
    assert values[16] == pytest.approx(2e-23)
    assert dco.thermal_coefficient(oscillator) == pytest.approx(4.5e4 * 2)

    # Noise where the ISF peaks (phase 0) counts more than noise where it vanishes (pi)
    oscillator.isf = list(3e13 * (1 + np.cos(PHASES)))
    high_at_null = dco.thermal_coefficient(oscillator)
    oscillator.noise_white = [3e-23, 1e-23]
    assert dco.thermal_coefficient(oscillator) > 1.5 * high_at_null


def test_phase_noise_rejects_bad_offsets_and_points():
    oscillator = worked_corner().oscillator
    with pytest.raises(FitError):
        dco.phase_noise(oscillator, [0.0, 1e6])
    oscillator.noise_white = [1e-23]
    with pytest.raises(FitError):
        dco.thermal_coefficient(oscillator)


def test_time_noise_scale():
    oscillator = worked_corner().oscillator
    phase = dco.phase_noise(oscillator, [1e6])["thermal"][0]
    assert dco.time_noise(oscillator, [1e6])["thermal"][0] == pytest.approx(phase / (2 * math.pi * 4e9) ** 2)
