# Cycle-by-cycle figures of a closed-loop run
import dataclasses

import numpy as np

from . import measure


@dataclasses.dataclass
class Cycle:
    start: float
    stop: float
    tin_ratio: float
    count: int


def cycles(start_edges, stop_edges, dco_edges, period):
    """One entry a reference cycle: Tin/Ts from each Start to the next Stop, and the DCO edges the divider counted.

    The count of a cycle is the number of DCO rising edges from the Stop before it up to its own Stop, so a
    divider that counted N gives N whatever its delay."""
    start_edges = np.asarray(start_edges, dtype=float)
    stop_edges = np.asarray(stop_edges, dtype=float)
    dco_edges = np.asarray(dco_edges, dtype=float)
    if period <= 0:
        raise measure.MeasureError("the reference period must be positive")
    for name, edges in (("Start", start_edges), ("Stop", stop_edges), ("DCO", dco_edges)):
        if edges.ndim != 1 or edges.size < 2 or np.any(np.diff(edges) <= 0):
            raise measure.MeasureError(f"the {name} edges must be at least two rising times in order")
    found = []
    for start in start_edges:
        later = stop_edges[stop_edges > start]
        earlier = stop_edges[stop_edges <= start]
        if later.size == 0 or earlier.size == 0:
            continue
        stop, previous = later[0], earlier[-1]
        if stop - start >= period:
            raise measure.MeasureError(f"no Stop within a reference period of the Start at {start:.4e} s")
        count = int(np.count_nonzero((dco_edges >= previous) & (dco_edges < stop)))
        found.append(Cycle(start, stop, (stop - start) / period, count))
    return found


def locked(cycles_found, ratio, target, window=0.01, last=10):
    """The cycles among the last ones in which the divider counted the ratio and Tin/Ts lay within the window."""
    if len(cycles_found) < last:
        raise measure.MeasureError(f"the run has {len(cycles_found)} whole reference cycles, fewer than {last}")
    tail = cycles_found[-last:]
    return tail, [cycle for cycle in tail if cycle.count == ratio and abs(cycle.tin_ratio - target) <= window]
