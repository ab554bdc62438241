# Oscillator stage noise at the cycle's bias points
import math

import numpy as np

from . import measure

FIT_LOW = 1e3
FIT_HIGH = 1e9
FIT_TOLERANCE = 0.25
# A bias point whose white noise is this many times the median of all points is taken for a bad operating point:
# the points of one cycle spread by a factor of about 3, and a device node left at 4e16 V read 3e4 times the median
OUTLIER_FACTOR = 100.0


def bias_points(time, stage_in, stage_out, reference, period, count):
    """Phases (0 to 2 pi after a rising edge of the stage output) and the stage's input and output there."""
    time = np.asarray(time, dtype=float)
    if count < 2 or period <= 0:
        raise measure.MeasureError("bias points need a positive period and at least two phases")
    if reference < time[0] or reference + period > time[-1]:
        raise measure.MeasureError("the cycle for the bias points lies outside the record")
    phases = 2 * math.pi * np.arange(count) / count
    moments = reference + period * np.arange(count) / count
    return phases, np.interp(moments, time, stage_in), np.interp(moments, time, stage_out)


def fit(frequency, density, low=FIT_LOW, high=FIT_HIGH, tolerance=FIT_TOLERANCE):
    """White and flicker parts of a one-sided current noise density, S(f) = W + K/f.

    The fit weighs each point by its own size, so the flicker corner and the white floor count alike. The
    returned error is the largest misfit as a share of the density."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.ndim != 1 or frequency.shape != density.shape:
        raise measure.MeasureError("frequency and density must be one-dimensional and of equal length")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(density))):
        raise measure.MeasureError("the noise spectrum holds a value that is not finite")
    inside = (frequency >= low) & (frequency <= high)
    if inside.sum() < 4:
        raise measure.MeasureError(f"fewer than four noise points between {low:g} and {high:g} Hz")
    frequency, density = frequency[inside], density[inside]
    if np.all(density == 0):
        raise measure.MeasureError("the devices gave no noise at all")
    if np.any(density <= 0):
        raise measure.MeasureError("the noise density is not positive at every frequency")
    basis = np.column_stack((1.0 / density, 1.0 / (frequency * density)))
    (white, flicker), *_ = np.linalg.lstsq(basis, np.ones(frequency.size), rcond=None)
    error = float(np.max(np.abs((white + flicker / frequency) / density - 1)))
    if white < 0 or flicker < 0 or error > tolerance:
        raise measure.MeasureError(f"white plus 1/f noise does not fit the spectrum (worst misfit {error:.0%})")
    return float(white), float(flicker), error


def outliers(white, factor=OUTLIER_FACTOR):
    """Indices of the bias points whose white noise exceeds factor times the median of all points."""
    values = np.asarray(white, dtype=float)
    if values.ndim != 1 or values.size < 3:
        raise measure.MeasureError("the outlier test needs the white noise of at least three bias points")
    if not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise measure.MeasureError("a bias point's white noise is not a positive number")
    if factor <= 1:
        raise measure.MeasureError("the outlier factor must exceed 1")
    return [int(index) for index in np.flatnonzero(values > factor * np.median(values))]
