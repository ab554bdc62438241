# Tests of the TDC fits for the model
import numpy as np
import pytest

from benchlib import measure
from benchlib import tdcfit

PERIOD = 4e-9
STATES = 22


def track(segments, forward, backward, shifts, position=5.3, begin=0.0):
    """Ring crossings for runs of (direction, length), boundary j sitting at j + shifts[j % 22].

    Returns the moments and positions in the form of tdcring.ring_track, starting one entry before the first
    crossing."""
    moments, positions = [begin], [int(np.floor(position))]
    moment = begin
    for direction, length in segments:
        speed = 1.0 / forward if direction > 0 else -1.0 / backward
        end = moment + length
        while True:
            current = positions[-1]
            boundary = current + 1 if direction > 0 else current
            place = boundary + shifts[boundary % STATES]
            crossing = moment + (place - position) / speed
            if crossing > end:
                break
            moments.append(crossing)
            positions.append(current + direction)
        position += speed * length
        moment = end
    return np.array(moments), np.array(positions)


def test_cycle_tins_pair_each_start_with_its_stop():
    starts = np.array([1e-9, 5e-9, 9e-9])
    stops = np.array([0.2e-9, 2.84e-9, 7.0e-9, 10.5e-9])
    assert tdcfit.cycle_tins(starts, stops, PERIOD) == pytest.approx([1.84e-9, 2.0e-9, 1.5e-9])
    with pytest.raises(measure.MeasureError):
        tdcfit.cycle_tins(starts, np.array([0.1e-9]), PERIOD)


def test_fit_recovers_state_times_and_offset():
    print("checking the TDC fit on points made from known values")
    forward, backward, offset = 31e-12, 35e-12, 4.5e-12
    points = []
    for tin in (1.83e-9, 2.09e-9):
        advance = float(tdcfit.model_code(tin, forward, backward, offset, PERIOD))
        points.append(tdcfit.Point(tin, advance, round(advance)))

    # The track's times are 3 % short in both directions
    found = tdcfit.fit(points, forward * 0.97, backward * 0.97, PERIOD)
    assert found[0] == pytest.approx(forward, rel=1e-9)
    assert found[1] == pytest.approx(backward, rel=1e-9)
    assert found[2] == pytest.approx(offset, abs=1e-16)
    assert found[3] == pytest.approx(1 / 0.97)
    swapped = tdcfit.fit(points[::-1], forward * 0.97, backward * 0.97, PERIOD)
    assert swapped == pytest.approx(found)


def test_fit_rejects_swapped_start_and_stop():
    points = [tdcfit.Point(1.84e-9, -9.7, -10), tdcfit.Point(2.08e-9, -15.0, -15)]
    with pytest.raises(measure.MeasureError):
        tdcfit.fit(points, 33e-12, 33e-12, PERIOD)
    with pytest.raises(measure.MeasureError):
        tdcfit.fit(points[:1], 33e-12, 33e-12, PERIOD)


def test_model_code_sign():
    assert tdcfit.model_code(0.46 * PERIOD, 33e-12, 33e-12, 0.0, PERIOD) == pytest.approx(-0.08 * PERIOD / 33e-12)
    assert tdcfit.model_code(0.46 * PERIOD, 33e-12, 33e-12, 10e-12, PERIOD) > \
        tdcfit.model_code(0.46 * PERIOD, 33e-12, 33e-12, 0.0, PERIOD)


def test_ring_advances_follow_the_track():
    print("checking the ring advance a cycle")
    forward, backward = 30e-12, 36e-12
    tin = 1.9e-9
    segments = [(-1, 0.6e-9)] + [(1, tin), (-1, PERIOD - tin)] * 3
    moments, positions = track(segments, forward, backward, np.zeros(STATES))
    starts = 0.6e-9 + PERIOD * np.arange(4)
    advances = tdcfit.ring_advances(moments, positions, starts, 0.1e-9)
    assert advances == pytest.approx(tin / forward - (PERIOD - tin) / backward, abs=0.05)
    with pytest.raises(measure.MeasureError):
        tdcfit.ring_advances(moments, positions, starts[:1], 0.1e-9)


def test_boundary_skew_recovers_shifts_in_either_direction():
    print("checking phi_skew against known boundary shifts")
    shifts = 0.05 * np.sin(2 * np.pi * np.arange(STATES) * 3 / STATES) + 0.03 * (np.arange(STATES) % 2)
    shifts[4] += 0.2
    forward, backward = 30e-12, 36e-12
    segments = [(-1, 0.3e-9)] + [(1, 1.8e-9), (-1, 2.2e-9)] * 3
    moments, positions = track(segments, forward, backward, shifts)
    state_time = 2 / (1 / forward + 1 / backward)
    expected = (shifts - shifts.mean()) * state_time
    for direction in (-1, 1):
        skew, counts = tdcfit.boundary_skew([(moments, positions)], state_time, direction=direction)
        assert counts.min() > 3
        assert skew == pytest.approx(expected, abs=0.03 * np.max(np.abs(expected)))
        assert int(np.argmax(skew)) == 4


def test_boundary_skew_reads_forward_runs_by_default():
    print("checking that phi_skew comes from the forward runs, where the samplers catch the ring")
    shifts = np.zeros(STATES)
    shifts[7] = 0.2
    moments, positions = track([(1, 1.8e-9), (-1, 0.1e-9)] * 3, 30e-12, 36e-12, shifts)
    skew, _ = tdcfit.boundary_skew([(moments, positions)], 30e-12)
    assert int(np.argmax(skew)) == 7
    assert skew[7] == pytest.approx(0.2 * (1 - 1 / STATES) * 30e-12, rel=0.05)
    with pytest.raises(measure.MeasureError):
        tdcfit.boundary_skew([(moments, positions)], 30e-12, direction=-1)


def test_boundary_skew_needs_every_boundary():
    moments, positions = track([(1, 0.3e-9)], 30e-12, 36e-12, np.zeros(STATES))
    with pytest.raises(measure.MeasureError):
        tdcfit.boundary_skew([(moments, positions)], 33e-12)
    with pytest.raises(measure.MeasureError):
        tdcfit.boundary_skew([(moments, positions * 2)], 33e-12)


def test_supply_coefficient():
    assert tdcfit.supply_coefficient(32e-12, 34e-12, 0.714, 0.686) == pytest.approx(np.log(32 / 34) / 0.028)
    with pytest.raises(measure.MeasureError):
        tdcfit.supply_coefficient(34e-12, 32e-12, 0.686, 0.714)


def test_mean_state_time():
    assert tdcfit.mean_state_time(30e-12, 36e-12) == pytest.approx(2 / (1 / 30e-12 + 1 / 36e-12))
    with pytest.raises(measure.MeasureError):
        tdcfit.mean_state_time(0.0, 36e-12)


def test_divider_delays_count_and_measure():
    print("checking the divider delay and count")
    clock = 0.1e-9 + 250e-12 * np.arange(80)
    stops = clock[[15, 31, 47, 63]] + np.array([31e-12, 33e-12, 29e-12, 35e-12])
    delays = tdcfit.divider_delays(clock, stops, 16, 250e-12)
    assert delays == pytest.approx([33e-12, 29e-12, 35e-12])
    with pytest.raises(measure.MeasureError):
        tdcfit.divider_delays(clock, clock[[15, 30, 46]] + 31e-12, 16, 250e-12)
    with pytest.raises(measure.MeasureError):
        tdcfit.divider_delays(clock, clock[[15, 31]] + 2e-12, 16, 250e-12)
