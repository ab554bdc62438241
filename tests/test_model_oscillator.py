"""The model's ring DCO: frequency and phase noise from the ISF."""

import math

import numpy as np
import pytest

from model import oscillator as dco
from model.params import FitError, FlickerDevice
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


def opposite_lobes():
    """g = g0 cos x, a pull-up with sqrt(K) = sqrt(K0) (1 + cos x)/2 and a pull-down with sqrt(K0) (1 - cos x)/2,
    each on where its own lobe of the ISF lies, with K0 = 1e-15 and g0 = 3e13."""
    oscillator = worked_corner().oscillator
    oscillator.isf_phase = PHASES
    oscillator.isf = list(3e13 * np.cos(PHASES))
    oscillator.noise_phase = PHASES
    pull_up = 1e-15 * ((1 + np.cos(PHASES)) / 2) ** 2
    pull_down = 1e-15 * ((1 - np.cos(PHASES)) / 2) ** 2
    oscillator.noise_flicker = list(pull_up + pull_down)
    oscillator.noise_white = [1e-23] * len(PHASES)
    oscillator.flicker_devices = [FlickerDevice(name="xstage.nmpb", flicker=list(pull_up)),
                                  FlickerDevice(name="xstage.nmnb", flicker=list(pull_down))]
    return oscillator


def test_flicker_of_two_devices_on_opposite_lobes():
    """Each device's mean of g sqrt(K) is +-g0 sqrt(K0) mean(cos x (1 +- cos x)/2) = +-g0 sqrt(K0)/4, so the two
    terms add to 5 * 2 * (3e13)^2 * 1e-15 / 16 = 5.625e11 rad^2 Hz^2, and L(1 MHz) from flicker is
    10 log10(5.625e11 / 1e6 / (2 pi 1e6)^2 / 2) = -81.47 dBc/Hz. One summed current cancels to nothing."""
    print("oscillator: two devices' flicker on opposite ISF lobes", flush=True)
    oscillator = opposite_lobes()
    terms = dco.flicker_terms(oscillator)
    assert terms["xstage.nmpb"] == pytest.approx(2.8125e11)
    assert terms["xstage.nmnb"] == pytest.approx(2.8125e11)
    assert dco.flicker_coefficient(oscillator) == pytest.approx(5.625e11)
    flicker = dco.phase_noise(oscillator, [1e6])["flicker"][0]
    assert 10 * math.log10(flicker / 2) == pytest.approx(-81.47, abs=0.01)

    # The same noise as one device: the lobes cancel
    oscillator.flicker_devices = [FlickerDevice(name="stage", flicker=oscillator.noise_flicker)]
    assert dco.flicker_coefficient(oscillator) == pytest.approx(0.0, abs=1e-6 * 5.625e11)

    # Only the pull-up: half of the pair
    oscillator.flicker_devices = opposite_lobes().flicker_devices[:1]
    assert dco.flicker_coefficient(oscillator) == pytest.approx(2.8125e11)


def test_flicker_needs_devices():
    oscillator = worked_corner().oscillator
    oscillator.flicker_devices = None
    with pytest.raises(FitError, match="by device"):
        dco.flicker_coefficient(oscillator)
    with pytest.raises(FitError):
        dco.phase_noise(oscillator, [1e6])
    assert dco.thermal_coefficient(oscillator) == pytest.approx(4.5e4)


def test_flicker_corner_and_single_sideband():
    """Worked corner: 4.5e12 / 4.5e4 puts the 1/f^3 corner at 100 MHz. At 1 MHz the thermal term gives
    S = 4.5e4 / (2 pi 1e6)^2 = 1.1398e-9 and flicker 100 times that, so L = 10 log10(101 * 1.1398e-9 / 2) =
    -72.40 dBc/Hz."""
    oscillator = worked_corner().oscillator
    assert dco.flicker_corner(oscillator) == pytest.approx(1e8)
    assert dco.single_sideband(oscillator, 1e6) == pytest.approx(-72.40, abs=0.01)
    oscillator.noise_white = [0.0, 0.0]
    with pytest.raises(FitError):
        dco.flicker_corner(oscillator)


def test_figure_of_merit():
    """-99.2 dBc/Hz at 1 MHz from 4.0 GHz with 3.77 mA at 0.7 V (2.639 mW): -99.2 + 4.214 - 72.041 = -167.03.
    Twice the power costs 3.01 dB, twice the frequency gains 6.02 dB."""
    print("oscillator: figure of merit", flush=True)
    assert dco.figure_of_merit(-99.2, 3.77e-3 * 0.7, 4.0e9, 1e6) == pytest.approx(-167.027, abs=0.001)
    assert dco.figure_of_merit(-99.2, 2 * 3.77e-3 * 0.7, 4.0e9, 1e6) == pytest.approx(-164.017, abs=0.001)
    assert dco.figure_of_merit(-99.2, 3.77e-3 * 0.7, 8.0e9, 1e6) == pytest.approx(-173.047, abs=0.001)
    for arguments in ((-99.2, 0.0, 4e9, 1e6), (-99.2, 2.6e-3, -4e9, 1e6), (float("nan"), 2.6e-3, 4e9, 1e6),
                      (-99.2, 2.6e-3, 4e9, 0.0)):
        with pytest.raises(FitError):
            dco.figure_of_merit(*arguments)
