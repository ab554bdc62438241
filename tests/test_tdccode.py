# Tests of the TDC output decode
import numpy as np
import pytest

from benchlib import tdccode
from benchlib.tdccode import TdcCodeError


def ideal_samples(positions, offset_a=5, offset_b=17, direction_b=1):
    """Samples that an ideal TDC gives for true unwrapped positions."""
    samples = []
    for position in positions:
        state = position % tdccode.STATES
        count_a = (position - 1) // tdccode.STATES + offset_a
        count_b = direction_b * ((position - 13) // tdccode.STATES) + offset_b
        samples.append((tdccode.phase_word(state), tdccode.binary_to_gray(count_a), tdccode.binary_to_gray(count_b)))
    return samples


def test_gray_known_values():
    print("checking Gray conversion")
    assert tdccode.gray_to_binary([0, 0, 0, 0, 0]) == 0
    assert tdccode.gray_to_binary([1, 1, 0, 0, 0]) == 2
    assert tdccode.gray_to_binary([0, 0, 0, 0, 1]) == 31
    assert tdccode.gray_to_binary([1, 0, 0, 0, 1]) == 30
    for value in range(32):
        assert tdccode.gray_to_binary(tdccode.binary_to_gray(value)) == value
        step = np.array(tdccode.binary_to_gray(value)) ^ np.array(tdccode.binary_to_gray(value + 1))
        assert step.sum() == 1


def test_fine_state_known_words():
    print("checking the phase word of hand-picked states")
    assert tdccode.fine_state([0, 1, 0, 1, 0, 1, 0, 1, 0, 1, 0]) == 0
    assert tdccode.fine_state([1, 1, 0, 1, 0, 1, 0, 1, 0, 1, 0]) == 1
    assert tdccode.fine_state([1, 0, 0, 1, 0, 1, 0, 1, 0, 1, 0]) == 2
    assert tdccode.fine_state([1, 0, 1, 0, 1, 0, 1, 0, 1, 0, 1]) == 11
    assert tdccode.fine_state([0, 0, 1, 0, 1, 0, 1, 0, 1, 0, 1]) == 12
    assert tdccode.fine_state([0, 1, 0, 1, 0, 1, 0, 1, 0, 1, 1]) == 21
    for state in range(tdccode.STATES):
        assert tdccode.fine_state(tdccode.phase_word(state)) == state


def test_readable_windows_cover_every_state():
    print("checking the counter read windows")
    readable_a = [state for state in range(22) if tdccode.readable_a(state)]
    readable_b = [state for state in range(22) if tdccode.readable_b(state)]
    assert readable_a == list(range(4, 20))
    assert readable_b == list(range(0, 10)) + list(range(16, 22))
    assert set(readable_a) | set(readable_b) == set(range(22))


def test_forward_sequence():
    print("decoding a forward run of 7 states a cycle")
    positions = [100 + 7 * index for index in range(40)]
    decoded = tdccode.decode(ideal_samples(positions))
    assert np.all(decoded.differences == 7)
    assert decoded.offset_moves == 0


def test_backward_sequence():
    print("decoding a backward run of 9 states a cycle")
    positions = [500 - 9 * index for index in range(40)]
    decoded = tdccode.decode(ideal_samples(positions))
    assert np.all(decoded.differences == -9)


def test_wraps_in_both_directions():
    print("decoding across the 704-state wrap, up and down")
    up = [680 + 137 * index for index in range(30)]
    down = [30 - 151 * index for index in range(30)]
    assert np.all(tdccode.decode(ideal_samples(up)).differences == 137)
    assert np.all(tdccode.decode(ideal_samples(down)).differences == -151)


def test_large_steps_wrap_into_range():
    print("checking the wrap of one difference")
    assert tdccode.wrap(351) == 351
    assert tdccode.wrap(352) == -352
    assert tdccode.wrap(-353) == 351
    assert tdccode.wrap(704 + 5) == 5


def test_both_counters_and_the_change_between_them():
    print("decoding a run that reads counter A, then B, then A")
    positions = [40 + 3 * index for index in range(30)]
    decoded = tdccode.decode(ideal_samples(positions))
    assert "a" in decoded.source and "b" in decoded.source
    assert np.all(decoded.differences == 3)
    states = decoded.states
    for state, source in zip(states, decoded.source):
        assert source == ("a" if tdccode.readable_a(state) else "b")


def test_counter_b_alone_at_the_start():
    print("decoding a record whose first samples need counter B")
    positions = [22 * 4 + 1 + index for index in range(12)]
    decoded = tdccode.decode(ideal_samples(positions))
    assert decoded.source[0] == "b"
    assert np.all(decoded.differences == 1)


def test_swapped_counter_direction_is_caught():
    print("checking that a counter counting the wrong way is caught")
    positions = [40 + 5 * index for index in range(40)]
    with pytest.raises(TdcCodeError, match="offset moved"):
        tdccode.decode(ideal_samples(positions, direction_b=-1))


def test_missed_turn_moves_the_offset():
    print("checking a counter that skips a Gray code")
    positions = [40 + 5 * index for index in range(30)]
    samples = ideal_samples(positions)
    for index in range(15, 30):
        phase, turns_a, turns_b = samples[index]
        samples[index] = (phase, tdccode.binary_to_gray(tdccode.gray_to_binary(turns_a) + 1), turns_b)
    with pytest.raises(TdcCodeError, match="offset moved"):
        tdccode.decode(samples)
    decoded = tdccode.decode(samples, strict=False)
    assert decoded.offset_moves == 1
    assert np.abs(decoded.differences).max() >= 22 - 5


@pytest.mark.parametrize("sample", [
    ([0, 1] * 5, [0] * 5, [0] * 5),
    ([0, 1] * 5 + [0], [0] * 4, [0] * 5),
    ([0, 1] * 5 + [0], [0] * 5, [0] * 6),
    ([0, 1] * 5 + [2], [0] * 5, [0] * 5),
    ([0, 1] * 5 + [0], [0, 0, "x", 0, 0], [0] * 5),
    ([0, 1] * 5 + [0], [0] * 5),
])
def test_garbled_samples_raise(sample):
    print("checking a garbled sample")
    good = (tdccode.phase_word(5), [0] * 5, [0] * 5)
    with pytest.raises(TdcCodeError):
        tdccode.decode([good, sample])


def test_too_few_samples_raise():
    with pytest.raises(TdcCodeError):
        tdccode.decode(ideal_samples([10]))


def test_readable_shift_moves_samples_where_both_counters_read():
    print("tdccode: shifting a record whose states let no sample read both counters")
    states = [3, 13, 1, 10, 20]
    assert not any(tdccode.readable_a(state) and tdccode.readable_b(state) for state in states)
    shift = tdccode.readable_shift(states)
    moved = [(state + shift) % tdccode.STATES for state in states]
    assert sum(tdccode.readable_a(state) and tdccode.readable_b(state) for state in moved) >= 3
    assert tdccode.readable_shift([6, 17]) == 0
    assert tdccode.readable_shift([17, 6]) == 0
    with pytest.raises(tdccode.TdcCodeError):
        tdccode.readable_shift([])


def test_unknown_offset_names_its_states():
    print("tdccode: a record with no sample that reads both counters")
    samples = [(tdccode.phase_word(state), tdccode.binary_to_gray(0), tdccode.binary_to_gray(0))
               for state in (1, 12, 2, 13)]
    with pytest.raises(tdccode.OffsetUnknown) as caught:
        tdccode.decode(samples)
    assert caught.value.states == [1, 12, 2, 13]
