# TDC output decode
import numpy as np

STAGES = 11
STATES = 2 * STAGES
COUNTER_BITS = 5
SPAN = STATES * (1 << COUNTER_BITS)
BOUNDARY_A = 0.5
BOUNDARY_B = 12.5
MARGIN = 3


class TdcCodeError(ValueError):
    pass


class OffsetUnknown(TdcCodeError):
    """No sample of a record lets both turn counters be read; states holds the sampled states."""

    def __init__(self, message, states):
        super().__init__(message)
        self.states = list(states)


def _bits(values, count, what):
    try:
        bits = [int(value) for value in values]
    except (TypeError, ValueError) as error:
        raise TdcCodeError(f"{what} is not a sequence of bits") from error
    if len(bits) != count:
        raise TdcCodeError(f"{what} has {len(bits)} bits, not {count}")
    if any(bit not in (0, 1) for bit in bits):
        raise TdcCodeError(f"{what} holds a value other than 0 and 1")
    return bits


def gray_to_binary(turns):
    """Counter value from its Gray bits, least significant first."""
    bits = _bits(turns, COUNTER_BITS, "a turn counter")
    gray = sum(bit << index for index, bit in enumerate(bits))
    value = 0
    while gray:
        value ^= gray
        gray >>= 1
    return value


def binary_to_gray(value):
    """Gray bits of a counter value, least significant first."""
    value %= 1 << COUNTER_BITS
    gray = value ^ (value >> 1)
    return [(gray >> index) & 1 for index in range(COUNTER_BITS)]


def fine_state(phase):
    """Ring state 0..21 from the eleven sampled node levels."""
    bits = _bits(phase, STAGES, "a phase word")
    normalised = [bit ^ (index % 2) for index, bit in enumerate(bits)]
    count = sum(normalised)
    return count if normalised[0] else (STATES - count) % STATES


def phase_word(state):
    """The eleven node levels that code a state, the inverse of fine_state."""
    state %= STATES
    if state <= STAGES:
        normalised = [1 if index < state else 0 for index in range(STAGES)]
    else:
        normalised = [1 if index >= state - STAGES else 0 for index in range(STAGES)]
    return [bit ^ (index % 2) for index, bit in enumerate(normalised)]


def distance(state, boundary):
    """Circular distance in states from a state to a counter boundary."""
    gap = abs(state - boundary) % STATES
    return min(gap, STATES - gap)


def readable_a(state):
    return distance(state, BOUNDARY_A) >= MARGIN


def readable_b(state):
    return distance(state, BOUNDARY_B) >= MARGIN


def position_a(state, turns_a):
    return (STATES * gray_to_binary(turns_a) + (state - 1) % STATES + 1) % SPAN


def position_b(state, turns_b):
    return (STATES * gray_to_binary(turns_b) + (state - 13) % STATES + 13) % SPAN


def wrap(difference):
    """A position difference wrapped into [-SPAN/2, SPAN/2)."""
    return (np.asarray(difference) + SPAN // 2) % SPAN - SPAN // 2


class Decoded:
    """Unwrapped positions, differences and the counter bookkeeping of one record."""

    def __init__(self, states, positions, source, offset, offset_moves):
        self.states = np.array(states)
        self.positions = np.array(positions)
        self.source = source
        self.offset = offset
        self.offset_moves = offset_moves
        self.differences = wrap(np.diff(self.positions))


def decode(samples, strict=True):
    """Decode (phase, turns_a, turns_b) samples in time order.

    Counter A is read only when the state lies at least MARGIN states from its
    boundary, counter B likewise. Their offset is learned wherever both can be
    read. A moved offset means that a counter missed or added a turn; strict
    decoding raises on it, otherwise it is counted and the new offset is used.
    """
    samples = list(samples)
    if len(samples) < 2:
        raise TdcCodeError("at least two samples are needed for one difference")

    states, a_values, b_values, both = [], [], [], []
    for index, sample in enumerate(samples):
        try:
            phase, turns_a, turns_b = sample
        except (TypeError, ValueError) as error:
            raise TdcCodeError(f"sample {index} is not a (phase, turns_a, turns_b) triple") from error
        state = fine_state(phase)
        states.append(state)
        a_values.append(position_a(state, turns_a))
        b_values.append(position_b(state, turns_b))
        both.append(readable_a(state) and readable_b(state))

    # Learn the first offset
    first = next((index for index, flag in enumerate(both) if flag), None)
    if first is None:
        if all(readable_a(state) for state in states):
            offset = None
        else:
            raise OffsetUnknown("no sample lets both counters be read, so their offset is unknown", states)
    else:
        offset = (b_values[first] - a_values[first]) % SPAN

    positions, source, moves = [], [], 0
    for index, state in enumerate(states):
        if both[index]:
            seen = (b_values[index] - a_values[index]) % SPAN
            if seen != offset:
                if strict:
                    raise TdcCodeError(f"sample {index}: the counter offset moved from {offset} to {seen}")
                moves += 1
                offset = seen
        if readable_a(state):
            positions.append(a_values[index])
            source.append("a")
        else:
            positions.append((b_values[index] - offset) % SPAN)
            source.append("b")
    return Decoded(states, positions, source, offset, moves)


def readable_shift(states):
    """The ring start state, 0 to 21, that moves most of a record's sampled states to where both counters can be
    read, the first sample first among equals. A ring started that many states on gives the same record moved."""
    states = [int(state) for state in states]
    if not states:
        raise TdcCodeError("no sampled states to shift")

    def score(shift):
        moved = [(state + shift) % STATES for state in states]
        both = [readable_a(state) and readable_b(state) for state in moved]
        return sum(both), both[0]

    return max(range(STATES), key=lambda shift: (score(shift), -shift))

