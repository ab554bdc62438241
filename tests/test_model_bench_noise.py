# Tests of the stage noise measurements
import math

import numpy as np
import pytest

from benchlib import measure
from benchlib import stagenoise

PERIOD = 250e-12


def test_bias_points_follow_the_waves():
    print("checking the bias points against two sine waves")
    time = np.linspace(0, 2e-9, 20001)
    reference = 0.5e-9
    stage_out = 0.35 + 0.35 * np.sin(2 * math.pi * (time - reference) / PERIOD)
    stage_in = 0.35 - 0.35 * np.sin(2 * math.pi * (time - reference) / PERIOD + 0.6)
    phases, inputs, outputs = stagenoise.bias_points(time, stage_in, stage_out, reference, PERIOD, 10)
    assert phases == pytest.approx(2 * math.pi * np.arange(10) / 10)
    assert outputs == pytest.approx(0.35 + 0.35 * np.sin(phases), abs=1e-4)
    assert inputs == pytest.approx(0.35 - 0.35 * np.sin(phases + 0.6), abs=1e-4)
    with pytest.raises(measure.MeasureError):
        stagenoise.bias_points(time, stage_in, stage_out, 1.9e-9, PERIOD, 10)


def test_fit_recovers_white_and_flicker():
    print("checking the white and 1/f fit")
    frequency = np.geomspace(1e3, 1e9, 61)
    white, flicker = 1.4e-22, 1.0e-17
    found = stagenoise.fit(frequency, white + flicker / frequency)
    assert found[0] == pytest.approx(white, rel=1e-6)
    assert found[1] == pytest.approx(flicker, rel=1e-6)

    # A larger flicker part with a smaller floor is told apart
    other = stagenoise.fit(frequency, 0.5 * white + 4 * flicker / frequency)
    assert other[0] == pytest.approx(0.5 * white, rel=1e-6)
    assert other[1] == pytest.approx(4 * flicker, rel=1e-6)


def test_fit_ignores_points_outside_the_band():
    frequency = np.geomspace(1e2, 1e10, 81)
    density = 1e-22 + 1e-17 / frequency
    density[frequency > 2e9] *= 3
    found = stagenoise.fit(frequency, density)
    assert found[0] == pytest.approx(1e-22, rel=1e-6)


def test_fit_rejects_no_noise_wrong_shape_and_garbage():
    frequency = np.geomspace(1e3, 1e9, 61)
    with pytest.raises(measure.MeasureError, match="no noise"):
        stagenoise.fit(frequency, np.zeros(frequency.size))
    with pytest.raises(measure.MeasureError):
        stagenoise.fit(frequency, 1e-22 + 1e-10 / frequency ** 2)
    garbled = 1e-22 + 1e-17 / frequency
    garbled[5] = np.nan
    with pytest.raises(measure.MeasureError):
        stagenoise.fit(frequency, garbled)
    with pytest.raises(measure.MeasureError):
        stagenoise.fit(frequency[:3], np.ones(3))


def test_outliers_find_a_bad_operating_point():
    print("checking the outlier test of the stage noise's bias points")
    spread = [2.1e-22, 4.0e-22, 6.0e-22, 3.3e-22, 2.4e-22]
    assert stagenoise.outliers(spread) == []
    # A point at 3e4 times the others is found wherever it lies, first or last
    assert stagenoise.outliers([1.65e-17] + spread) == [0]
    assert stagenoise.outliers(spread + [1.65e-17]) == [5]
    # Two bad points are both found
    assert stagenoise.outliers(spread + [1.0, 1.0], factor=100) == [5, 6]
    # Only a point above the factor is flagged: 0.9 and 1.1 times the limit
    near = [1.0e-22] * 5
    assert stagenoise.outliers(near + [0.9e-20], factor=100) == []
    assert stagenoise.outliers(near + [1.1e-20], factor=100) == [5]
    for garbled in ([], [1e-22, 2e-22], [1e-22, float("nan"), 2e-22], [1e-22, -2e-22, 3e-22], [1e-22, 0.0, 2e-22]):
        with pytest.raises(measure.MeasureError):
            stagenoise.outliers(garbled)
