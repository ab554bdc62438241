# Tests of the ring waveform and TDC record measurements
import math

import numpy as np
import pytest

from benchlib import tdccode
from benchlib import tdcring
from benchlib.tdcring import RingError

VDD = 0.7


def ring_waves(steps, start=0, stop=None, resolution=0.5e-12, ramp=10e-12):
    """Node waveforms for a list of (moment, direction) steps from a start position."""
    stop = stop or steps[-1][0] + 100e-12
    time = np.arange(0.0, stop, resolution)
    position = start
    levels = [np.full(time.size, float(bit)) for bit in tdccode.phase_word(position)]
    for moment, direction in steps:
        node = position % 11 if direction > 0 else (position - 1) % 11
        position += direction
        new = tdccode.phase_word(position)[node]
        shape = np.clip((time - moment) / ramp + 0.5, 0.0, 1.0)
        old = levels[node].copy()
        levels[node] = np.where(time < moment - ramp / 2, old, old + (new - old[-1]) * shape)
    return time, [VDD * wave for wave in levels], position


def walk(tst_forward, tst_backward, forward, backward, first=50e-12):
    steps, moment = [], first
    for _ in range(forward):
        steps.append((moment, 1))
        moment += tst_forward
    moment += tst_backward - tst_forward
    for _ in range(backward):
        steps.append((moment, -1))
        moment += tst_backward
    return steps


def test_track_follows_both_directions():
    print("tracking 30 states forward at 30 ps and 25 back at 40 ps")
    steps = walk(30e-12, 40e-12, 30, 25)
    time, waves, final = ring_waves(steps)
    moments, positions = tdcring.ring_track(time, waves, VDD / 2)
    assert positions[0] == 0
    assert positions.max() == 30
    assert positions[-1] == final == 5
    assert np.allclose(moments[1:], [moment for moment, _ in steps], atol=0.5e-12)


def test_state_times_forward_and_backward_differ():
    print("measuring unequal forward and backward state times")
    steps = walk(30e-12, 40e-12, 30, 25)
    time, waves, _ = ring_waves(steps)
    moments, positions = tdcring.ring_track(time, waves, VDD / 2)
    turn = steps[29][0]
    forward, way_forward = tdcring.state_time(moments, positions, [(0, turn + 1e-12)])
    backward, way_backward = tdcring.state_time(moments, positions, [(turn + 20e-12, time[-1])])
    assert forward == pytest.approx(30e-12, rel=1e-3, abs=0) and way_forward == 1
    assert backward == pytest.approx(40e-12, rel=1e-3, abs=0) and way_backward == -1


def test_state_times_swapped_order():
    print("measuring a walk that runs backward first")
    steps = [(50e-12 + 40e-12 * index, -1) for index in range(20)]
    steps += [(steps[-1][0] + 30e-12 * (index + 1), 1) for index in range(20)]
    time, waves, _ = ring_waves(steps, start=40)
    moments, positions = tdcring.ring_track(time, waves, VDD / 2)
    backward, way = tdcring.state_time(moments, positions, [(0, steps[19][0] + 1e-12)])
    assert backward == pytest.approx(40e-12, rel=1e-3, abs=0) and way == -1


def test_run_state_times_skip_the_reversals():
    print("measuring steady runs on both sides of reversals")
    steps = walk(30e-12, 40e-12, 20, 15)
    later = steps[-1][0]
    steps += [(later + 35e-12 + 30e-12 * index, 1) for index in range(12)]
    time, waves, _ = ring_waves(steps)
    moments, positions = tdcring.ring_track(time, waves, VDD / 2)
    forward, backward = tdcring.run_state_times(moments, positions)
    assert forward == pytest.approx(30e-12, rel=1e-3, abs=0)
    assert backward == pytest.approx(40e-12, rel=1e-3, abs=0)


def test_run_state_times_need_both_directions():
    time, waves, _ = ring_waves(walk(30e-12, 30e-12, 20, 0))
    moments, positions = tdcring.ring_track(time, waves, VDD / 2)
    with pytest.raises(RingError, match="backward"):
        tdcring.run_state_times(moments, positions)


def test_a_reversal_inside_a_window_raises():
    print("checking that a direction change inside a window is caught")
    steps = walk(30e-12, 30e-12, 10, 10)
    time, waves, _ = ring_waves(steps)
    moments, positions = tdcring.ring_track(time, waves, VDD / 2)
    with pytest.raises(RingError, match="changed direction"):
        tdcring.state_time(moments, positions, [(0, time[-1])])


def test_windows_that_disagree_raise():
    steps = walk(30e-12, 30e-12, 10, 10)
    time, waves, _ = ring_waves(steps)
    moments, positions = tdcring.ring_track(time, waves, VDD / 2)
    turn = steps[9][0]
    with pytest.raises(RingError, match="disagree"):
        tdcring.state_time(moments, positions, [(0, turn + 1e-12), (turn + 20e-12, time[-1])])


def test_a_second_edge_in_the_ring_raises():
    print("checking that a crossing out of turn is caught")
    time, waves, _ = ring_waves(walk(30e-12, 30e-12, 5, 0))
    waves[8] = np.where(time > 120e-12, VDD - waves[8], waves[8])
    with pytest.raises(RingError, match="crossed"):
        tdcring.ring_track(time, waves, VDD / 2)


def test_wrong_node_count_raises():
    time, waves, _ = ring_waves(walk(30e-12, 30e-12, 5, 0))
    with pytest.raises(RingError):
        tdcring.ring_track(time, waves[:10], VDD / 2)


def test_positions_at_moments():
    steps = walk(30e-12, 30e-12, 12, 0)
    time, waves, _ = ring_waves(steps)
    moments, positions = tdcring.ring_track(time, waves, VDD / 2)
    assert tdcring.position_at(moments, positions, steps[4][0] + 1e-12)[0] == 5
    halfway = tdcring.fractional_position(moments, positions, steps[4][0] + 15e-12)[0]
    assert halfway == pytest.approx(5.5, abs=0.02)
    with pytest.raises(RingError):
        tdcring.position_at(moments, positions, -1e-9)


def test_sample_levels():
    time = np.linspace(0, 1e-9, 101)
    rising = VDD * time / 1e-9
    falling = VDD - rising
    bits = tdcring.sample(time, [rising, falling], [0.2e-9, 0.8e-9], VDD / 2)
    assert bits.tolist() == [[0, 1], [1, 0]]
    with pytest.raises(RingError):
        tdcring.sample(time, [rising], [2e-9], VDD / 2)


def test_tone_known_amplitude_under_a_ramp():
    print("fitting a 0.3-code tone under a 6-code ramp")
    period, frequency = 4e-9, 10e6
    index = np.arange(100)
    phase = 2 * np.pi * frequency * period * index + 0.7
    values = 12.0 + 6.0 * index / 99 + 0.3 * np.sin(phase)
    assert tdcring.tone(values, period, frequency) == pytest.approx(0.3, rel=0.01)
    assert tdcring.tone(2 * values, period, frequency) == pytest.approx(0.6, rel=0.01)
    assert tdcring.tone(values - 0.3 * np.sin(phase), period, frequency) < 1e-9


def test_tone_rejects_garbled_records():
    with pytest.raises(RingError):
        tdcring.tone([1.0, 2.0, np.nan] * 4, 4e-9, 10e6)
    with pytest.raises(RingError):
        tdcring.tone([1.0, 2.0, 3.0], 4e-9, 10e6)
    with pytest.raises(RingError):
        tdcring.tone(np.ones(20), -4e-9, 10e6)


def test_worst_in_both_orders():
    assert tdcring.worst([0.5, -2.0, 1.5]) == (2.0, 1)
    assert tdcring.worst([1.5, -2.0, 0.5]) == (2.0, 1)
    assert tdcring.worst([3.0, -2.0]) == (3.0, 0)
    assert tdcring.worst([-2.0, 3.0]) == (3.0, 1)
    with pytest.raises(RingError):
        tdcring.worst([])


def test_ideal_codes_known_answers():
    print("checking the ideal code for unequal forward and backward state times")
    assert tdcring.ideal_codes(1.84e-9, 4e-9, 32e-12, 36e-12) == pytest.approx(57.5 - 60.0)
    assert tdcring.ideal_codes(2.16e-9, 4e-9, 36e-12, 32e-12) == pytest.approx(60.0 - 57.5)
    with pytest.raises(RingError):
        tdcring.ideal_codes(5e-9, 4e-9, 30e-12, 30e-12)
    with pytest.raises(RingError):
        tdcring.ideal_codes(1e-9, 4e-9, 0.0, 30e-12)


def test_largest_gap_wraps_around_the_turn():
    assert tdcring.largest_gap([10, 20, 90], 100) == pytest.approx(70)
    assert tdcring.largest_gap([90, 20, 10], 100) == pytest.approx(70)
    assert tdcring.largest_gap([5, 55, 105], 100) == pytest.approx(50)
    assert tdcring.largest_gap([-5, 40], 100) == pytest.approx(55)
    with pytest.raises(RingError):
        tdcring.largest_gap([], 100)


def test_reading_errors_known_answer():
    print("checking ring readings against codes a quarter state and a turn offset away")
    readings = 1000.3 + np.cumsum(np.full(12, -3.37))
    codes = (np.floor(readings) + 88) % tdccode.SPAN
    errors = tdcring.reading_errors(codes, readings)
    assert tdcring.worst(errors)[0] < 1.0
    assert np.allclose(errors, (np.floor(readings) - readings) - np.median(np.floor(readings) - readings))


def test_reading_errors_catch_a_wrong_turn_and_a_swapped_sign():
    print("checking that a turn slip or a reversed code is caught")
    readings = 40.6 + np.cumsum(np.full(12, 2.9))
    codes = np.floor(readings) % tdccode.SPAN
    slipped = codes.copy()
    slipped[7] = (slipped[7] + tdccode.STATES) % tdccode.SPAN
    assert tdcring.worst(tdcring.reading_errors(slipped, readings)) == pytest.approx((22.0, 7), abs=1.0)
    assert tdcring.worst(tdcring.reading_errors(-codes % tdccode.SPAN, readings))[0] > 10


def test_reading_errors_reject_garbled_input():
    with pytest.raises(RingError):
        tdcring.reading_errors([1.0, 2.0, 3.0], [1.0, 2.0])
    with pytest.raises(RingError):
        tdcring.reading_errors([1.0, np.nan, 3.0], [1.0, 2.0, 3.0])
    with pytest.raises(RingError):
        tdcring.reading_errors([1.0], [1.0])


def v_turn(turn_phase=10.4, turn_time=1e-9, tst_backward=40e-12, tst_forward=30e-12, down=10, up=10):
    """Steps of a ring that runs backward from state 20, turns at a given phase and runs forward."""
    backward = [(turn_time - (boundary - turn_phase) * tst_backward, -1) for boundary in range(20, 20 - down, -1)]
    forward = [(turn_time + (boundary - turn_phase) * tst_forward, 1) for boundary in range(21 - down, 21 - down + up)]
    return backward + forward


def test_turning_phase_known_answer():
    print("reading a turn at 10.4 states between 40 ps backward and 30 ps forward steps")
    time, waves, _ = ring_waves(v_turn(), start=20, stop=1.5e-9)
    moments, positions = tdcring.ring_track(time, waves, VDD / 2)
    assert tdcring.turning_phase(moments, positions, [0.5e-9])[0] == pytest.approx(10.4, abs=0.01)
    time, waves, _ = ring_waves(v_turn(turn_phase=10.8), start=20, stop=1.5e-9)
    moments, positions = tdcring.ring_track(time, waves, VDD / 2)
    assert tdcring.turning_phase(moments, positions, [0.5e-9], points=4)[0] == pytest.approx(10.8, abs=0.01)


def test_turning_phase_needs_a_forward_turn_and_steady_sides():
    print("checking that a forward-to-backward turn or a short run is refused")
    steps = [(moment, -direction) for moment, direction in v_turn()]
    time, waves, _ = ring_waves(steps, start=0, stop=1.5e-9)
    moments, positions = tdcring.ring_track(time, waves, VDD / 2)
    with pytest.raises(RingError):
        tdcring.turning_phase(moments, positions, [0.5e-9])
    time, waves, _ = ring_waves(v_turn(down=1), start=20, stop=1.5e-9)
    moments, positions = tdcring.ring_track(time, waves, VDD / 2)
    with pytest.raises(RingError):
        tdcring.turning_phase(moments, positions, [0.1e-9])
    with pytest.raises(RingError):
        tdcring.turning_phase(moments[:-1], positions, [0.1e-9])


def continuous_steps(turns, stop, tst_forward, tst_backward, position=0.5):
    """(moment, direction) steps of a ring moving steadily, backward at first, reversing at each (moment, way)."""
    steps, moment, way = [], 0.0, -1
    for end, new_way in list(turns) + [(stop, -1)]:
        state_time = tst_forward if way > 0 else tst_backward
        target = position + way * (end - moment) / state_time
        boundaries = np.arange(math.floor(position) + 1, math.floor(target) + 1) if way > 0 else \
            np.arange(math.ceil(position) - 1, math.ceil(target) - 1, -1)
        steps += [(moment + abs(boundary - position) * state_time, way) for boundary in boundaries]
        moment, position, way = end, target, new_way
    return steps


def test_turn_moments_known_answer():
    print("reading the turn moments of a ring that reverses at known moments")
    turns = [(0.6e-9, 1), (1.1e-9, -1), (1.5e-9, 1)]
    steps = continuous_steps(turns, 2.0e-9, 30e-12, 40e-12)
    time, ring, _ = ring_waves(steps, stop=2.0e-9)
    moments, positions = tdcring.ring_track(time, ring, VDD / 2)
    forward = tdcring.turn_moments(moments, positions, [0.5e-9, 1.2e-9], forward=True)
    backward = tdcring.turn_moments(moments, positions, [0.5e-9], forward=False)
    assert forward == pytest.approx([0.6e-9, 1.5e-9], abs=0.5e-12)
    assert backward == pytest.approx([1.1e-9], abs=0.5e-12)


def test_turn_moments_without_a_turn_raise():
    print("checking that a ring with no later turn raises")
    steps = continuous_steps([(0.6e-9, 1)], 1.2e-9, 30e-12, 40e-12)
    time, ring, _ = ring_waves(steps, stop=1.2e-9)
    moments, positions = tdcring.ring_track(time, ring, VDD / 2)
    with pytest.raises(tdcring.RingError):
        tdcring.turn_moments(moments, positions, [0.7e-9], forward=True)
    with pytest.raises(tdcring.RingError):
        tdcring.turn_moments(moments[:3], positions[:3], [0.1e-9])
