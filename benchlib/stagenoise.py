# Oscillator stage noise at the cycle's bias points
import math
import re

import numpy as np

from . import measure

FIT_LOW = 1e3
FIT_HIGH = 1e9
FIT_TOLERANCE = 0.25
# A bias point whose white noise is this many times the median of all points is taken for a bad operating point:
# the points of one cycle spread by a factor of about 3, and a device node left at 4e16 V read 3e4 times the median
OUTLIER_FACTOR = 100.0
# Each device's flicker is read from its own 1/f contribution below this frequency, where every transfer is flat
FLICKER_HIGH = 1e6
# Devices whose flicker stays below this share of the stage's largest are left out: together they stay far below
# the model's tolerance on the devices' sum
DEVICE_SHARE = 1e-6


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


def stage_devices(netlist, cell):
    """Names (lower case) of the FinFET instances in one subcircuit of a netlist, in netlist order."""
    found = re.search(rf"(?ims)^\.subckt\s+{re.escape(cell)}\s.*?^\.ends\b", netlist)
    if not found:
        raise measure.MeasureError(f"the netlist holds no subcircuit {cell}")
    names = [line.split()[0].lower() for line in found.group(0).splitlines()[1:] if line[:1] in "Nn"]
    if not names:
        raise measure.MeasureError(f"subcircuit {cell} holds no FinFET")
    return names


def device_flicker(frequency, densities, low=FIT_LOW, high=FLICKER_HIGH):
    """Flicker coefficient K = f S(f) of each device's 1/f density (one row a device), averaged from low to high,
    and its largest departure from that mean as a share of it."""
    frequency = np.asarray(frequency, dtype=float)
    densities = np.asarray(densities, dtype=float)
    if frequency.ndim != 1 or densities.ndim != 2 or densities.shape[1] != frequency.size:
        raise measure.MeasureError("each device needs one flicker density at every frequency")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(densities))) or np.any(densities < 0):
        raise measure.MeasureError("a device's flicker density is not a finite, non-negative number")
    inside = (frequency >= low) & (frequency <= high)
    if inside.sum() < 4:
        raise measure.MeasureError(f"fewer than four noise points between {low:g} and {high:g} Hz")
    scaled = densities[:, inside] * frequency[inside]
    flicker = scaled.mean(axis=1)
    spread = np.max(np.abs(scaled - flicker[:, None]), axis=1) / np.where(flicker > 0, flicker, 1.0)
    return flicker, np.where(flicker > 0, spread, 0.0)


def significant_devices(names, flicker, spread, share=DEVICE_SHARE, tolerance=FIT_TOLERANCE):
    """(name, flicker at each bias point) of the devices whose flicker reaches `share` of the stage's largest at
    some bias point; flicker and spread hold one row a bias point and one column a device. A kept device whose
    density is not 1/f fails."""
    flicker = np.asarray(flicker, dtype=float)
    spread = np.asarray(spread, dtype=float)
    if flicker.ndim != 2 or flicker.shape[1] != len(names) or spread.shape != flicker.shape:
        raise measure.MeasureError("the flicker table needs one column a device and one row a bias point")
    largest = float(flicker.sum(axis=1).max())
    if not largest > 0:
        raise measure.MeasureError("no device gave any flicker noise")
    kept = []
    for column, name in enumerate(names):
        if flicker[:, column].max() < share * largest:
            continue
        if spread[:, column].max() > tolerance:
            raise measure.MeasureError(f"the flicker of {name} departs from 1/f by "
                                       f"{spread[:, column].max():.0%} below {FLICKER_HIGH:g} Hz")
        kept.append((name, [float(value) for value in flicker[:, column]]))
    return kept
