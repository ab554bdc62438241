# Droop bench measurement tests
import numpy as np
import pytest

from benches import droop
from benchlib import measure


def stepped_edges(before, after, period=250e-12, start=1e-9):
    """Rising edges with `before` periods of `period`, then the given later periods."""
    periods = [period] * before + list(after)
    return start + np.concatenate([[0.0], np.cumsum(periods)])


def test_stretch_known_answer():
    print("fourth period after the step")
    edges = stepped_edges(10, [255e-12, 265e-12, 280e-12, 300e-12, 310e-12])
    # The step falls inside the period that ends at edges[11]
    step_time = edges[10] + 100e-12
    assert droop.stretch_pct(edges, step_time) == pytest.approx(20.0)


def test_stretch_counts_the_period_in_progress():
    print("a step just after an edge still counts that period first")
    edges = stepped_edges(10, [250e-12, 260e-12, 270e-12, 290e-12, 330e-12])
    assert droop.stretch_pct(edges, edges[10] + 1e-12) == pytest.approx(16.0)
    assert droop.stretch_pct(edges, edges[10] - 1e-12) == pytest.approx(8.0)


def test_stretch_shrinking_period_is_negative():
    edges = stepped_edges(10, [245e-12, 240e-12, 235e-12, 225e-12])
    assert droop.stretch_pct(edges, edges[10] + 10e-12) == pytest.approx(-10.0)


def test_stretch_needs_enough_periods():
    edges = stepped_edges(6, [260e-12] * 5)
    with pytest.raises(measure.MeasureError, match="before the step"):
        droop.stretch_pct(edges, edges[6] + 1e-12)
    edges = stepped_edges(10, [260e-12] * 2)
    with pytest.raises(measure.MeasureError, match="after the step"):
        droop.stretch_pct(edges, edges[10] + 1e-12)


def test_stretch_garbled_edges_fail():
    edges = stepped_edges(10, [260e-12] * 5)
    garbled = edges.copy()
    garbled[4] = np.nan
    with pytest.raises(measure.MeasureError):
        droop.stretch_pct(garbled, edges[10])
    with pytest.raises(measure.MeasureError):
        droop.stretch_pct(edges[::-1], edges[10])


def test_worst_stretch_either_order():
    print("least stretch of the phases")
    assert droop.worst_stretch([9.0, 7.5, 8.0, 8.5]) == 7.5
    assert droop.worst_stretch([8.5, 8.0, 9.0, 6.5]) == 6.5
    assert droop.worst_stretch([6.0, 8.0, 9.0, 8.5]) == 6.0
    with pytest.raises(measure.MeasureError):
        droop.worst_stretch([])
    with pytest.raises(measure.MeasureError):
        droop.worst_stretch([7.0, np.nan])


def test_sensitivity_known_answer():
    print("d ln f / d ln V of a power law")
    high, low = 0.7, 0.63
    assert droop.sensitivity(1e9 * high ** 1.5, 1e9 * low ** 1.5, high, low) == pytest.approx(1.5)
    assert droop.sensitivity(4e9, 4e9, high, low) == pytest.approx(0.0)


def test_sensitivity_bad_input_fails():
    with pytest.raises(measure.MeasureError):
        droop.sensitivity(4e9, 3.5e9, 0.63, 0.7)
    with pytest.raises(measure.MeasureError):
        droop.sensitivity(4e9, 0.0, 0.7, 0.63)


def test_tile_edges_follow_the_supply():
    print("edges through half of a drooping supply")
    time = np.arange(0.0, 4e-9, 0.5e-12)
    supply = np.where(time < 2e-9, 0.7, 0.63)
    # A clock whose swing follows the supply, with rising mid-swing points every 250 ps
    phase = time / 250e-12
    tile = supply * (0.5 + 0.5 * np.sin(2 * np.pi * phase))
    edges = droop.tile_edges(time, tile, supply)
    assert edges[1:] - edges[:-1] == pytest.approx(np.full(edges.size - 1, 250e-12), abs=0.1e-12)
    fixed = measure.crossings(time, tile, 0.35, "rise")
    assert abs(fixed[-1] - edges[-1]) > 1e-12
