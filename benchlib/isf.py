# Oscillator impulse sensitivity
import math

import numpy as np

from . import measure

KICK_RISE = 2e-12
CURRENT_RAMP = 50e-12
LEAST_EDGES = 3


def kick_times(first, period, count, spacing):
    """Kick moments `spacing` whole periods and 1/count of a period apart, so that the kicks walk once through the
    period in order."""
    if count < 2 or spacing < 2 or period <= 0:
        raise measure.MeasureError("kicks need a positive period, two or more kicks and at least two periods apart")
    return first + np.arange(count) * (spacing + 1.0 / count) * period


def planned_phases(count):
    """Phases (0 to 1 of a period) of the kicks of kick_times, after the first."""
    return np.arange(count) / count


def alternating_charges(phases, charge):
    """Charges that alternate in sign along the period.

    The second-order part of neighbouring steps then cancels in the ISF's mean, and so do the steps themselves,
    which would otherwise pile up and bunch the later kicks' phases."""
    order = np.argsort(phases)
    charges = np.empty(order.size)
    charges[order[0::2]] = charge
    charges[order[1::2]] = -charge
    return charges


def kick_wave(centres, charges, rise=KICK_RISE):
    """PWL current of triangular pulses, each peaking at its centre and carrying its charge."""
    centres = np.asarray(centres, dtype=float)
    charges = np.asarray(charges, dtype=float)
    if centres.shape != charges.shape or centres.size == 0:
        raise measure.MeasureError("every kick needs one centre and one charge")
    if centres[0] - rise <= 0 or np.any(np.diff(centres) <= 2 * rise):
        raise measure.MeasureError("kicks must start after time zero and must not overlap")
    points = [(0.0, 0.0)]
    for centre, charge in zip(centres, charges):
        points += [(centre - rise, 0.0), (centre, charge / rise), (centre + rise, 0.0)]
    return "pwl(" + " ".join(f"{moment:.7e} {value:.6e}" for moment, value in points) + ")"


def _edges(series):
    found = []
    for edges in series:
        edges = np.asarray(edges, dtype=float)
        if edges.ndim != 1 or edges.size < 2 or not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
            raise measure.MeasureError("each edge series must hold finite times in rising order")
        found.append(edges)
    return found


def phase_steps(series, centres, period, settle, begin=-np.inf, end=np.inf):
    """Time step of the edges at each kick, and the largest fit residual of each kick.

    Every edge series (rising and falling edges of one node, say) is a straight line of edge time against edge
    number on either side of a kick, with one period for the whole window and one step at the kick. The window runs
    from `settle` after the kick before to the kick after, less the edges within `settle` after the kick itself,
    which are still moving, and edges before `begin` or after `end` are left out. A positive step means later
    edges, a phase lag."""
    series = _edges(series)
    centres = np.asarray(centres, dtype=float)
    if centres.ndim != 1 or centres.size == 0 or np.any(np.diff(centres) <= settle):
        raise measure.MeasureError("the kicks must be in rising order and further apart than the settling time")
    steps, residuals = [], []

    # Give the first and last kicks windows as long as the others
    spacing = centres[1] - centres[0] if centres.size > 1 else np.inf
    last = centres[-1] - centres[-2] if centres.size > 1 else np.inf
    bounds = np.concatenate(([max(begin, centres[0] - spacing) - settle], centres, [min(end, centres[-1] + last)]))
    for index, centre in enumerate(centres):
        low, high = bounds[index] + settle, bounds[index + 2]
        rows, times = [], []
        counts = np.zeros(2, dtype=int)
        for number, edges in enumerate(series):
            first_after = int(np.searchsorted(edges, centre))
            before = np.nonzero((edges > low) & (edges < centre))[0]
            after = np.nonzero((edges > centre + settle) & (edges < high))[0]
            counts += (before.size, after.size)
            for position in np.concatenate((before, after)):
                row = np.zeros(len(series) + 2)
                row[number] = 1.0
                row[-2] = position - first_after
                row[-1] = 1.0 if position >= first_after else 0.0
                rows.append(row)
                times.append(edges[position] - centre)
        if counts.min() < LEAST_EDGES:
            raise measure.MeasureError(f"kick {index} at {centre:.4e} s has fewer than {LEAST_EDGES} settled edges "
                                       "on one side")
        basis, times = np.array(rows), np.array(times)
        solution, *_ = np.linalg.lstsq(basis, times, rcond=None)
        if not abs(solution[-2] / period - 1) < 0.05:
            raise measure.MeasureError(f"kick {index}: the edges run at {solution[-2]:.4e} s, not near the period")
        steps.append(solution[-1])
        residuals.append(float(np.max(np.abs(times - basis @ solution))))
    return np.array(steps), np.array(residuals)


def kick_phases(reference, centres, period):
    """Phase of each kick (0 to 2 pi) after the last rising edge of the kicked node before it."""
    reference = _edges([reference])[0]
    centres = np.asarray(centres, dtype=float)
    found = []
    for centre in centres:
        before = reference[reference <= centre]
        if before.size == 0:
            raise measure.MeasureError(f"no rising edge of the kicked node before the kick at {centre:.4e} s")
        fraction = (centre - before[-1]) / period
        if fraction >= 1.05:
            raise measure.MeasureError(f"the kicked node missed an edge before the kick at {centre:.4e} s")
        found.append(2 * math.pi * (fraction % 1.0))
    return np.array(found)


def isf(steps, charges, period):
    """Phase shift per injected charge, rad/C: a step of +dt is a phase of -2 pi dt / T."""
    steps = np.asarray(steps, dtype=float)
    charges = np.asarray(charges, dtype=float)
    if steps.shape != charges.shape or steps.size == 0 or np.any(charges == 0) or period <= 0:
        raise measure.MeasureError("every step needs a non-zero charge and the period must be positive")
    return -2 * math.pi * steps / period / charges


def sorted_by_phase(phases, values):
    """Phases and values in rising phase order; two kicks at one phase are an error."""
    phases = np.asarray(phases, dtype=float)
    values = np.asarray(values, dtype=float)
    order = np.argsort(phases)
    phases, values = phases[order], values[order]
    if np.any(np.diff(phases) <= 0):
        raise measure.MeasureError("two kicks landed at the same phase")
    return phases, values


def period_mean(phases, values):
    """Mean of a periodic function from samples at phases 0..2 pi, by the trapezoidal rule around the circle."""
    phases, values = sorted_by_phase(phases, values)
    closed = np.append(phases, phases[0] + 2 * math.pi)
    wrapped = np.append(values, values[0])
    return float(np.sum(0.5 * (wrapped[1:] + wrapped[:-1]) * np.diff(closed)) / (2 * math.pi))


def rms(phases, values):
    phases, values = sorted_by_phase(phases, values)
    return math.sqrt(period_mean(phases, values ** 2))


def current_steps(begin, hold, current, segments, ramp=CURRENT_RAMP):
    """PWL current that alternates between +I and -I, starting with +I, each level `hold` long; and its end."""
    if hold <= 2 * ramp or begin <= ramp or current <= 0 or segments < 2:
        raise measure.MeasureError("the current steps need a positive start and current, two or more levels and "
                                   "a hold longer than the ramp")
    points = [(0.0, 0.0), (begin - ramp, 0.0)]
    for index in range(segments):
        level = current if index % 2 == 0 else -current
        start = begin + index * hold
        points += [(start, level), (start + hold - ramp, level)]
    return "pwl(" + " ".join(f"{moment:.7e} {value:.6e}" for moment, value in points) + ")", begin + segments * hold


def window_frequency(edges, begin, end, least=4):
    """Frequency from a straight-line fit of the edges inside a window."""
    edges = _edges([edges])[0]
    inside = edges[(edges >= begin) & (edges <= end)]
    if inside.size < least:
        raise measure.MeasureError(f"only {inside.size} edges between {begin:.4e} and {end:.4e} s, {least} needed")
    slope = np.polyfit(np.arange(inside.size), inside, 1)[0]
    return 1.0 / slope


def dc_sensitivity(edges, begin, hold, segments, current, settle, order=3):
    """d(omega)/dI in rad/C from the periods under current_steps.

    Each period after the first `settle` of its level is the sum of a smooth drift (a polynomial in time, the
    fine plates still settling) and a step of +-dp for +-I, all fitted at once. Returns the sensitivity and the
    largest residual of a period."""
    edges = _edges([edges])[0]
    if not current > 0 or segments < 2:
        raise measure.MeasureError("the current must be positive and alternate at least once")
    starts, ends = edges[:-1], edges[1:]
    middles = 0.5 * (starts + ends)
    periods = ends - starts
    rows, values = [], []
    for index in range(segments):
        low = begin + index * hold + settle
        high = begin + (index + 1) * hold
        inside = (starts >= low) & (ends <= high)
        if np.count_nonzero(inside) < 2:
            raise measure.MeasureError(f"level {index} of the current steps holds fewer than two settled periods")
        for moment, period in zip(middles[inside], periods[inside]):
            scaled = (moment - begin) / (segments * hold)
            rows.append([scaled ** power for power in range(order + 1)] + [1.0 if index % 2 == 0 else -1.0])
            values.append(period)
    basis, values = np.array(rows), np.array(values)
    if basis.shape[0] <= basis.shape[1]:
        raise measure.MeasureError("too few settled periods for the drift and the current step")
    solution, *_ = np.linalg.lstsq(basis, values, rcond=None)
    mean = solution[0]
    residual = float(np.max(np.abs(values - basis @ solution)))
    return -2 * math.pi * solution[-1] / (current * mean ** 2), residual
