# Waveform measurements
import numpy as np


class MeasureError(ValueError):
    pass


def _checked(time, value):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape:
        raise MeasureError("time and value must be one-dimensional and of equal length")
    if time.size < 2:
        raise MeasureError("a waveform needs at least two samples")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise MeasureError("the waveform holds a value that is not finite")
    if np.any(np.diff(time) < 0):
        raise MeasureError("time runs backwards")
    return time, value


def crossings(time, value, level, edge="rise"):
    """Times at which the waveform crosses level, by linear interpolation; edge is rise, fall or both."""
    if edge not in ("rise", "fall", "both"):
        raise MeasureError(f"edge must be rise, fall or both, not {edge!r}")
    time, value = _checked(time, value)
    above = value >= level
    index = np.nonzero(above[1:] != above[:-1])[0]
    rising = above[index + 1]
    if edge == "rise":
        index = index[rising]
    elif edge == "fall":
        index = index[~rising]
    v0, v1 = value[index], value[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def periods(time, value, level, edge="rise"):
    """Successive periods between edges of one kind."""
    return np.diff(crossings(time, value, level, edge))


def frequency(time, value, level, start=None, stop=None, minimum_periods=3):
    """Mean frequency from the first to the last rising edge inside the window."""
    edges = crossings(time, value, level, "rise")
    if start is not None:
        edges = edges[edges >= start]
    if stop is not None:
        edges = edges[edges <= stop]
    if edges.size < minimum_periods + 1:
        raise MeasureError(f"only {max(edges.size - 1, 0)} whole periods in the window, {minimum_periods} needed")
    return (edges.size - 1) / (edges[-1] - edges[0])


def duty(time, value, level, start=None, minimum_periods=3):
    """Mean duty cycle (high time over period) over whole periods that start at a rising edge."""
    rise = crossings(time, value, level, "rise")
    fall = crossings(time, value, level, "fall")
    if start is not None:
        rise, fall = rise[rise >= start], fall[fall >= start]
    if rise.size < minimum_periods + 1:
        raise MeasureError(f"only {max(rise.size - 1, 0)} whole periods, {minimum_periods} needed")
    high = []
    for first, second in zip(rise[:-1], rise[1:]):
        inside = fall[(fall > first) & (fall < second)]
        if inside.size != 1:
            raise MeasureError("a period holds no single falling edge: the waveform is not a clean clock")
        high.append(inside[0] - first)
    return float(np.sum(high) / (rise[-1] - rise[0]))


def swing(time, value, start=None):
    """Peak-to-peak swing after start."""
    time, value = _checked(time, value)
    if start is not None:
        value = value[time >= start]
    if value.size == 0:
        raise MeasureError("no samples after the start")
    return float(value.max() - value.min())


def slews(time, value, low, high, edge="rise"):
    """Times from low to high (rise) or high to low (fall) for each edge."""
    if not low < high:
        raise MeasureError("the low threshold must lie below the high one")
    if edge == "rise":
        begin, end = crossings(time, value, low, "rise"), crossings(time, value, high, "rise")
    elif edge == "fall":
        begin, end = crossings(time, value, high, "fall"), crossings(time, value, low, "fall")
    else:
        raise MeasureError(f"edge must be rise or fall, not {edge!r}")
    found = []
    for moment in begin:
        later = end[end >= moment]
        if later.size:
            found.append(later[0] - moment)
    if not found:
        raise MeasureError("no whole edge between the thresholds")
    return np.array(found)


def average_power(time, current, volts, start=None, stop=None):
    """Mean power from a supply current (drawn current positive) over a window, by trapezoids."""
    time, current = _checked(time, current)
    keep = np.ones(time.size, dtype=bool)
    if start is not None:
        keep &= time >= start
    if stop is not None:
        keep &= time <= stop
    if keep.sum() < 2:
        raise MeasureError("the power window holds fewer than two samples")
    span = time[keep][-1] - time[keep][0]
    if span <= 0:
        raise MeasureError("the power window has no length")
    return float(np.trapezoid(current[keep], time[keep]) * volts / span)
