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


# Shortest period across a duty step

def step_edges(short_at=None, ratio=0.99, period=250e-12, count=20, start=1e-9):
    """Edges of `count` periods, period `short_at` scaled by `ratio`."""
    periods = np.full(count, period)
    if short_at is not None:
        periods[short_at] *= ratio
    return start + np.concatenate([[0.0], np.cumsum(periods)])


def test_step_period_known_answer():
    print("a period 1 % short, then 2 % short, after a change")
    edges = step_edges(short_at=6)
    change = edges[5] + 10e-12
    ratios = droop.step_period_ratios(edges, [change])
    assert ratios.size == droop.DUTY_AFTER
    assert ratios.min() == pytest.approx(0.99)
    assert ratios[1] == pytest.approx(0.99)
    edges = step_edges(short_at=6, ratio=0.98)
    assert droop.step_period_ratios(edges, [change]).min() == pytest.approx(0.98)


def test_step_period_short_first_and_last():
    print("the first and the last period of the window both count, the one after it does not")
    change = step_edges()[5] + 10e-12
    for offset in (0, droop.DUTY_AFTER - 1):
        edges = step_edges(short_at=5 + offset)
        assert droop.step_period_ratios(edges, [change]).min() == pytest.approx(0.99)
    edges = step_edges(short_at=5 + droop.DUTY_AFTER)
    assert droop.step_period_ratios(edges, [change]).min() == pytest.approx(1.0)


def test_step_period_reference_is_the_mean_before():
    print("the reference is the mean of the periods before the change")
    edges = step_edges(short_at=4, ratio=0.97)
    change = edges[5] + 10e-12
    ratios = droop.step_period_ratios(edges, [change])
    before = droop.DUTY_BEFORE
    assert ratios == pytest.approx(np.full(droop.DUTY_AFTER, before / (before - 0.03)))


def test_shortest_step_period_either_edge():
    print("worst of rising and falling edges, in both orders")
    change = step_edges()[5] + 10e-12
    early = step_edges(short_at=6, ratio=0.99)
    late = step_edges(short_at=7, ratio=0.995) + 125e-12
    assert droop.shortest_step_period(early, late, [change]) == pytest.approx(0.99)
    assert droop.shortest_step_period(late, early, [change]) == pytest.approx(0.99)
    early = step_edges(short_at=6, ratio=0.997)
    assert droop.shortest_step_period(early, late, [change]) == pytest.approx(0.995)
    assert droop.shortest_step_period(late, early, [change]) == pytest.approx(0.995)


def test_shortest_step_period_over_changes():
    print("worst over several changes")
    edges = step_edges(short_at=15, ratio=0.98, count=30)
    changes = [edges[5] + 1e-12, edges[14] + 1e-12]
    assert droop.step_period_ratios(edges, changes).min() == pytest.approx(0.98)
    assert droop.step_period_ratios(edges, changes[:1]).min() == pytest.approx(1.0)


def test_step_period_garbled_input_fails():
    edges = step_edges()
    change = edges[5] + 10e-12
    garbled = edges.copy()
    garbled[3] = np.nan
    for bad_edges, changes in [(garbled, [change]), (edges[::-1], [change]), (edges, [np.nan]), (edges, []),
                               (edges, [edges[10], edges[5]]), (edges, [edges[1] + 1e-12]),
                               (edges, [edges[-2]]), (edges, [edges[5], edges[7]])]:
        with pytest.raises(measure.MeasureError):
            droop.step_period_ratios(bad_edges, changes)


def test_gray_lines_move_one_at_a_time():
    print("every single step of the code moves one Gray line")
    codes = list(range(64)) + list(range(62, -1, -1))
    times = [1e-9 * index for index in range(1, len(codes))]
    moments = droop.line_moments(codes, times, [30e-12] * len(times))
    assert all(len(moved) == 1 for moved in moments)
    moved = droop.line_moments([31, 32], [1e-9], [-30e-12])[0]
    assert moved == {5: pytest.approx(1e-9 - 30e-12)}
    with pytest.raises(measure.MeasureError):
        droop.line_moments([31, 32, 31], [1e-9], [0.0])


def test_duty_steps_cover_every_phase():
    print("the top line moves at eight phases, each sense of the skew in both directions")
    period = 250e-12
    times, stop = droop.duty_step_times(period)
    moments = droop.line_moments(droop.DUTY_CODES, times, droop.DUTY_SKEWS)
    top = np.array([moved[5] for moved in moments])
    phases = np.round(((top - top[0]) / period % 1) * 8) % 8
    assert sorted(phases) == list(range(8))
    senses = {(before < after, skew > 0) for before, after, skew in
              zip(droop.DUTY_CODES, droop.DUTY_CODES[1:], droop.DUTY_SKEWS)}
    assert len(senses) == 4
    assert stop > top[-1] + droop.DUTY_AFTER * period
    assert np.all(np.diff(top) > (droop.DUTY_BEFORE + droop.DUTY_AFTER - 1) * period)
