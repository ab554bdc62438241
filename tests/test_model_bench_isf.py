# Tests of the impulse sensitivity measurements
import math

import numpy as np
import pytest

from benchlib import isf
from benchlib import measure

PERIOD = 250e-12


def pwl_points(text):
    numbers = [float(value) for value in text[len("pwl("):-1].split()]
    return np.array(numbers).reshape(-1, 2)


def kicked_edges(centres, steps, settle, offsets=(0.0, 0.4 * PERIOD), count=120, garble=3e-12):
    """Edge trains that each move by the step of every kick before them, garbled within the settling time."""
    series = []
    for offset in offsets:
        edges = 0.05e-9 + offset + PERIOD * np.arange(count)
        moved = edges.copy()
        for centre, step in zip(centres, steps):
            moved[edges > centre] += step
            moved[(edges > centre) & (edges <= centre + settle)] += garble
        series.append(moved)
    return series


def test_kick_times_walk_through_the_period():
    print("checking that the kicks walk once through the period")
    for count in (8, 24):
        times = isf.kick_times(1e-9, PERIOD, count, 3)
        assert np.allclose(np.diff(times), (3 + 1 / count) * PERIOD)
        phases = ((times - times[0]) / PERIOD) % 1
        assert np.allclose(phases, np.arange(count) / count)
        assert np.allclose(phases, isf.planned_phases(count))
    with pytest.raises(measure.MeasureError):
        isf.kick_times(1e-9, PERIOD, 8, 1)


def test_alternating_charges_alternate_along_the_period():
    phases = np.array([0.5, 0.0, 0.75, 0.25, 0.9])
    charges = isf.alternating_charges(phases, 3e-15)
    along = charges[np.argsort(phases)]
    assert along.tolist() == pytest.approx([3e-15, -3e-15, 3e-15, -3e-15, 3e-15])


def test_kick_wave_carries_the_charge_and_peaks_at_the_centre():
    print("checking the kick current's charge and peak")
    text = isf.kick_wave([1e-9, 2e-9], [3e-15, -1e-15])
    points = pwl_points(text)
    charge = np.trapezoid(points[:, 1], points[:, 0])
    assert charge == pytest.approx(2e-15, rel=1e-6)
    first = points[(points[:, 0] > 0.9e-9) & (points[:, 0] < 1.1e-9)]
    assert first[np.argmax(first[:, 1]), 0] == pytest.approx(1e-9)
    assert np.trapezoid(first[:, 1], first[:, 0]) == pytest.approx(3e-15, rel=1e-6)
    assert points[:, 1].min() < 0


def test_kick_wave_rejects_overlap_and_mismatch():
    with pytest.raises(measure.MeasureError):
        isf.kick_wave([1e-9, 1.003e-9], [1e-15, 1e-15])
    with pytest.raises(measure.MeasureError):
        isf.kick_wave([1e-9, 2e-9], [1e-15])


def test_phase_steps_recover_unequal_steps_of_both_signs():
    print("checking the phase steps against known steps")
    centres = 0.83e-9 + np.arange(6) * 3.2 * PERIOD
    steps = np.array([0.7e-12, -0.2e-12, 0.05e-12, -0.65e-12, 0.0, 0.3e-12])
    series = kicked_edges(centres, steps, PERIOD)
    found, residuals = isf.phase_steps(series, centres, PERIOD, PERIOD)
    assert found == pytest.approx(steps, abs=1e-16)
    assert residuals.max() < 1e-16


def test_phase_steps_reject_unsettled_edges_and_report_the_worst():
    print("checking the residual of a garbled edge")
    centres = 0.83e-9 + np.arange(4) * 3.2 * PERIOD
    steps = np.array([0.4e-12, -0.4e-12, 0.1e-12, -0.1e-12])
    series = kicked_edges(centres, steps, PERIOD)

    # Garble one settled edge after the third kick, then one after the first: the worst follows the larger
    late = series[0].copy()
    index = np.searchsorted(late, centres[2] + 1.5 * PERIOD)
    late[index] += 0.05e-12
    _, small = isf.phase_steps([late, series[1]], centres, PERIOD, PERIOD)
    early = late.copy()
    early[np.searchsorted(early, centres[0] + 1.5 * PERIOD)] += 0.2e-12
    _, large = isf.phase_steps([early, series[1]], centres, PERIOD, PERIOD)
    assert int(np.argmax(small)) in (2, 3)
    assert int(np.argmax(large)) == 0
    assert 0.01e-12 < small.max() < large.max()
    assert large.max() > 0.1e-12


def test_phase_steps_leave_out_edges_past_the_end():
    print("checking that edges after the end do not reach the last kick")
    centres = 0.83e-9 + np.arange(4) * 3.2 * PERIOD
    steps = np.array([0.3e-12, -0.1e-12, 0.2e-12, -0.4e-12])
    series = kicked_edges(centres, steps, 0.5 * PERIOD)
    end = centres[-1] + 2.5 * PERIOD
    for edges in series:
        edges[edges > end] += 5e-12 * np.arange(1, np.count_nonzero(edges > end) + 1)
    found, _ = isf.phase_steps(series, centres, PERIOD, 0.5 * PERIOD, end=end)
    assert found == pytest.approx(steps, abs=1e-16)
    spoiled, _ = isf.phase_steps(series, centres, PERIOD, 0.5 * PERIOD)
    assert abs(spoiled[-1] - steps[-1]) > 1e-13


def test_phase_steps_need_edges_on_both_sides():
    centres = np.array([0.3e-9, 0.3e-9 + 1.5 * PERIOD])
    series = kicked_edges(centres, [0.1e-12, 0.1e-12], PERIOD)
    with pytest.raises(measure.MeasureError):
        isf.phase_steps(series, centres, PERIOD, PERIOD)
    with pytest.raises(measure.MeasureError):
        isf.phase_steps([series[0][::-1]], np.array([1e-9]), PERIOD, PERIOD)


def test_kick_phases_after_the_last_rising_edge():
    print("checking the kick phases")
    rises = 0.1e-9 + PERIOD * np.arange(20)
    centres = rises[[3, 7, 12]] + np.array([0.1, 0.5, 0.95]) * PERIOD
    phases = isf.kick_phases(rises, centres, PERIOD)
    assert phases == pytest.approx(2 * math.pi * np.array([0.1, 0.5, 0.95]))
    with pytest.raises(measure.MeasureError):
        isf.kick_phases(rises, [0.05e-9], PERIOD)
    with pytest.raises(measure.MeasureError):
        isf.kick_phases(np.delete(rises, 8), [rises[8] + 0.5 * PERIOD], PERIOD)


def test_isf_sign_and_size():
    print("checking the ISF's sign: later edges from a positive charge are a negative phase")
    values = isf.isf([0.5e-12, -0.25e-12], [4e-15, 4e-15], PERIOD)
    expected = 2 * math.pi * 0.5e-12 / PERIOD / 4e-15
    assert values[0] == pytest.approx(-expected)
    assert values[1] == pytest.approx(expected / 2)
    assert isf.isf([0.5e-12], [-4e-15], PERIOD)[0] == pytest.approx(expected)
    with pytest.raises(measure.MeasureError):
        isf.isf([0.5e-12], [0.0], PERIOD)


def test_period_mean_and_rms_on_uneven_phases():
    print("checking the mean and rms over uneven phases")
    phases = np.sort(np.random.default_rng(1).uniform(0, 2 * math.pi, 400))
    values = 2.0 + 3.0 * np.cos(phases)
    assert isf.period_mean(phases[::-1], values[::-1]) == pytest.approx(2.0, abs=0.01)
    assert isf.rms(phases, values) == pytest.approx(math.sqrt(4 + 4.5), rel=0.01)
    with pytest.raises(measure.MeasureError):
        isf.period_mean([0.1, 0.1, 1.0], [1.0, 2.0, 3.0])


def test_current_steps_levels_and_timing():
    print("checking the alternating DC current steps")
    text, end = isf.current_steps(1e-9, 1.5e-9, 20e-6, 4)
    points = pwl_points(text)
    assert end == pytest.approx(7e-9)

    def level(moment):
        return float(np.interp(moment, points[:, 0], points[:, 1]))
    assert level(0.5e-9) == 0.0
    assert level(2e-9) == pytest.approx(20e-6)
    assert level(3.5e-9) == pytest.approx(-20e-6)
    assert level(5.0e-9) == pytest.approx(20e-6)
    assert level(6.9e-9) == pytest.approx(-20e-6)
    with pytest.raises(measure.MeasureError):
        isf.current_steps(1e-9, 1.5e-9, 20e-6, 1)


def test_window_frequency():
    edges = 1e-9 + np.arange(30) / 4.1e9
    assert isf.window_frequency(edges, 2e-9, 5e-9) == pytest.approx(4.1e9)
    with pytest.raises(measure.MeasureError):
        isf.window_frequency(edges, 2e-9, 2.5e-9)


def drifting_edges(begin, hold, levels, shift, drift, period=PERIOD, settle_error=0.3e-12):
    """Rising edges of an oscillator whose period drifts smoothly and moves by +-shift with the current level;
    the first period after each switch is disturbed."""
    edges, moment = [0.1e-9], 0.1e-9
    end = begin + levels * hold
    while moment < end + 2 * period:
        index = int((moment - begin) // hold) if moment >= begin else -1
        step = 0.0 if index < 0 or index >= levels else (shift if index % 2 == 0 else -shift)
        switched = index >= 0 and moment - (begin + index * hold) < period
        moment += period + drift(moment) + step + (settle_error if switched else 0.0)
        edges.append(moment)
    return np.array(edges)


def test_dc_sensitivity_ignores_a_smooth_drift():
    print("checking that the DC sensitivity ignores a curved drift")
    begin, hold, levels, current = 2.5e-9, 5 * PERIOD, 6, 40e-6
    sensitivity = 1.2e11
    shift = -sensitivity * current * PERIOD ** 2 / (2 * math.pi)

    def drift(moment):
        return 0.05e-12 * (1 - math.exp(-moment / 3e-9))
    edges = drifting_edges(begin, hold, levels, shift, drift)
    found, residual = isf.dc_sensitivity(edges, begin, hold, levels, current, 2 * PERIOD)
    assert found == pytest.approx(sensitivity, rel=0.03)
    assert residual < 0.01e-12

    # The opposite sign and a ten times smaller value are told apart
    edges = drifting_edges(begin, hold, levels, -shift / 10, drift)
    found, _ = isf.dc_sensitivity(edges, begin, hold, levels, current, 2 * PERIOD)
    assert found == pytest.approx(-sensitivity / 10, rel=0.1)


def test_dc_sensitivity_needs_settled_periods_and_a_current():
    edges = drifting_edges(2.5e-9, 5 * PERIOD, 6, 0.0, lambda moment: 0.0)
    with pytest.raises(measure.MeasureError):
        isf.dc_sensitivity(edges, 2.5e-9, 5 * PERIOD, 6, 40e-6, 4.5 * PERIOD)
    with pytest.raises(measure.MeasureError):
        isf.dc_sensitivity(edges, 2.5e-9, 5 * PERIOD, 6, 0.0, 2 * PERIOD)
    with pytest.raises(measure.MeasureError):
        isf.dc_sensitivity(edges[::-1], 2.5e-9, 5 * PERIOD, 6, 40e-6, 2 * PERIOD)
