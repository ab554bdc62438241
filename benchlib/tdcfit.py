# TDC parameters for the phase-domain model
import dataclasses
import math

import numpy as np

from . import measure
from . import tdccode
from . import tdcring

STATES = tdccode.STATES


@dataclasses.dataclass
class Point:
    """One TDC run at one Tin: mean Tin at the pins, mean ring advance a cycle and mean decoded D."""
    tin: float
    advance: float
    code: float


def cycle_tins(starts, stops, period):
    """Tin at the pins for every Start that has a Stop within the same reference period."""
    starts = np.asarray(starts, dtype=float)
    stops = np.asarray(stops, dtype=float)
    found = []
    for start in starts:
        later = stops[stops > start]
        if later.size and later[0] - start < period:
            found.append(later[0] - start)
    if not found:
        raise measure.MeasureError("no Stop follows a Start within a reference period")
    return np.array(found)


def ring_advances(moments, positions, starts, lead):
    """Ring advance in states from each Start to the next, read `lead` before each Start on the ring track."""
    starts = np.asarray(starts, dtype=float)
    if starts.size < 2:
        raise measure.MeasureError("a ring advance needs two Start edges")
    where = tdcring.fractional_position(moments, positions, starts - lead)
    return np.diff(where)


def fit(points, forward, backward, period):
    """Forward and backward state times and the path offset that put the model's D through both points.

    The model's mean D is ((Tin + offset)/Tf - (Ts - Tin - offset)/Tb). The ring track fixes the ratio of the
    two state times; a common scale and the offset then meet both points exactly. Returns (Tf, Tb, offset,
    scale)."""
    if len(points) != 2:
        raise measure.MeasureError("the TDC fit needs exactly two points")
    if not (forward > 0 and backward > 0 and period > 0):
        raise measure.MeasureError("state times and period must be positive")
    first, second = points
    if abs(second.tin - first.tin) < 1e-12:
        raise measure.MeasureError("the two points have the same Tin")
    rate = 1.0 / forward + 1.0 / backward
    rise = second.advance - first.advance
    if rise * (second.tin - first.tin) <= 0:
        raise measure.MeasureError("the ring advance does not grow with Tin: Start and Stop are swapped")
    scale = (second.tin - first.tin) * rate / rise
    offset = (scale * first.advance + period / backward) / rate - first.tin
    return forward * scale, backward * scale, offset, scale


def model_code(tin, forward, backward, offset, period):
    """The model's mean D at a Tin at the pins."""
    inside = np.asarray(tin, dtype=float) + offset
    return inside / forward - (period - inside) / backward


def boundary_skew(tracks, state_time, trim=2, direction=1):
    """phi_skew: the time error of each of the 22 state boundaries against uniform motion, mean removed.

    Every steady run of every ring track (moments, positions) in the given direction (forward by default, the
    motion in which the samplers catch the ring), less trim crossings at each end, is a straight line of time
    against position plus one error a boundary that all runs share, all fitted at once. A boundary crossed early
    in backward motion lies above its place, so its shift is the negative of its time error; forward it is the
    error itself. Boundary j lies at position j. Returns the shifts in seconds of state time and how many
    crossings each rests on."""
    if state_time <= 0:
        raise measure.MeasureError("the state time must be positive")
    runs = []
    for moments, positions in tracks:
        moments = np.asarray(moments, dtype=float)
        positions = np.asarray(positions)
        steps = np.diff(positions)
        if steps.size == 0 or np.any(np.abs(steps) != 1):
            raise measure.MeasureError("the ring track must move one state at a time")
        cuts = np.nonzero(steps[1:] != steps[:-1])[0] + 1
        for run in np.split(np.arange(steps.size), cuts):
            chosen = run[trim:run.size - trim]
            if steps[run[0]] == direction and chosen.size >= 4:
                runs.append((moments[chosen + 1], np.maximum(positions[chosen], positions[chosen + 1])))
    if not runs:
        raise measure.MeasureError("no steady run of the ring in the chosen direction")
    counts = np.bincount(np.concatenate([boundaries for _, boundaries in runs]) % STATES, minlength=STATES)
    if np.any(counts == 0):
        raise measure.MeasureError(f"{int(np.sum(counts == 0))} of the {STATES} boundaries were never crossed "
                                   "in a steady run")

    # One intercept and one slope a run, one error a boundary, and the errors summing to zero
    width = 2 * len(runs) + STATES
    rows, values = [], []
    for number, (times, boundaries) in enumerate(runs):
        centre = boundaries.mean()
        for moment, boundary in zip(times, boundaries):
            row = np.zeros(width)
            row[2 * number] = 1.0
            row[2 * number + 1] = boundary - centre
            row[2 * len(runs) + boundary % STATES] = 1.0
            rows.append(row)
            values.append(moment - times.mean())
    row = np.zeros(width)
    row[2 * len(runs):] = 1.0
    rows.append(row)
    values.append(0.0)
    solution, *_ = np.linalg.lstsq(np.array(rows), np.array(values), rcond=None)
    slope = float(np.mean(np.abs(solution[1:2 * len(runs):2])))
    errors = solution[2 * len(runs):]
    shifts = errors * state_time / slope
    return (-shifts if direction < 0 else shifts), counts


def mean_state_time(forward, backward):
    """The loop's state time 2/(1/Tf + 1/Tb)."""
    if not (forward > 0 and backward > 0):
        raise measure.MeasureError("state times must be positive")
    return 2.0 / (1.0 / forward + 1.0 / backward)


def supply_coefficient(state_high, state_low, supply_high, supply_low):
    """d ln(state time)/dV between two supplies."""
    if not supply_high > supply_low:
        raise measure.MeasureError("the first supply must be the higher one")
    if not (state_high > 0 and state_low > 0):
        raise measure.MeasureError("state times must be positive")
    return math.log(state_high / state_low) / (supply_high - supply_low)


def divider_delays(clock_edges, stop_edges, ratio, period):
    """Delay from the counted clock edge (the last before each Stop) to the Stop, checking the count.

    Every Stop after the first must follow the one before by exactly `ratio` clock edges, and the delay must
    stay clear of a whole clock period, where the counted edge would be ambiguous."""
    clock_edges = np.asarray(clock_edges, dtype=float)
    stop_edges = np.asarray(stop_edges, dtype=float)
    if stop_edges.size < 2:
        raise measure.MeasureError("the divider delay needs at least two Stop edges")
    delays = []
    for previous, stop in zip(stop_edges[:-1], stop_edges[1:]):
        counted = np.count_nonzero((clock_edges > previous) & (clock_edges <= stop))
        if counted != ratio:
            raise measure.MeasureError(f"the divider counted {counted} clock edges before the Stop at {stop:.4e} s, "
                                       f"not {ratio}")
        before = clock_edges[clock_edges <= stop]
        delays.append(stop - before[-1])
    delays = np.array(delays)
    if np.any(delays < 0.05 * period) or np.any(delays > 0.95 * period):
        raise measure.MeasureError("the Stop lies too near a clock edge to tell which edge was counted")
    return delays
