# Closed-loop cycle measurement tests
import numpy as np
import pytest

from benchlib import loopcycles
from benchlib import measure

PERIOD = 4e-9


def run(tin_ratios, ratio=16, skip=None, delay=30e-12):
    """Edges of an ideal run: Start every period, Stop after Tin, ratio DCO edges between Stops."""
    starts = np.arange(len(tin_ratios)) * PERIOD + 1e-9
    stops = starts + np.asarray(tin_ratios) * PERIOD
    dco = []
    for index in range(len(stops)):
        first = stops[index - 1] if index else stops[0] - PERIOD
        count = ratio - (1 if skip == index else 0)
        dco.extend(np.linspace(first, stops[index], count, endpoint=False) - delay + 1e-13)
    return starts, stops, np.array(dco)


def test_known_ratio_and_count():
    print("Tin/Ts and counts of a steady run")
    starts, stops, dco = run([0.46] * 12)
    found = loopcycles.cycles(starts, stops, dco + 30e-12, PERIOD)
    assert [cycle.tin_ratio for cycle in found] == pytest.approx([0.46] * 11)
    assert all(cycle.count == 16 for cycle in found)
    tail, good = loopcycles.locked(found, 16, 0.46)
    assert len(tail) == 10 and len(good) == 10


def test_short_count_and_off_window_are_not_locked():
    print("a short count and an off-window cycle")
    ratios = [0.46] * 12
    ratios[8] = 0.475
    starts, stops, dco = run(ratios, skip=10)
    found = loopcycles.cycles(starts, stops, dco + 30e-12, PERIOD)
    _, good = loopcycles.locked(found, 16, 0.46)
    assert len(good) == 8


def test_swapped_start_and_stop_give_the_other_ratio():
    starts, stops, dco = run([0.3] * 12)
    found = loopcycles.cycles(stops, starts + PERIOD, dco + 30e-12, PERIOD)
    assert found[-1].tin_ratio == pytest.approx(0.7)


def test_garbled_edges_fail():
    with pytest.raises(measure.MeasureError):
        loopcycles.cycles([1.0], [2.0, 3.0], [1.0, 2.0], PERIOD)
    with pytest.raises(measure.MeasureError):
        loopcycles.cycles([2e-9, 1e-9], [2.5e-9, 3e-9], [1e-9, 2e-9], PERIOD)
    with pytest.raises(measure.MeasureError):
        loopcycles.locked([], 16, 0.46)
