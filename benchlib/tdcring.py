# Ring waveform and TDC record measurements
import numpy as np

from . import measure
from . import tdccode

STAGES = tdccode.STAGES
STATES = tdccode.STATES


class RingError(ValueError):
    pass


def levels(values, level):
    """Logic levels of a set of waveforms at one instant."""
    return [int(value > level) for value in values]


def sample(time, waveforms, moments, level):
    """Logic levels of each waveform at each moment, by linear interpolation."""
    time = np.asarray(time, dtype=float)
    moments = np.atleast_1d(np.asarray(moments, dtype=float))
    if moments.size and (moments.min() < time[0] or moments.max() > time[-1]):
        raise RingError("a sample moment lies outside the record")
    table = np.array([np.interp(moments, time, np.asarray(wave, dtype=float)) for wave in waveforms])
    return (table > level).astype(int).T


def ring_track(time, nodes, level):
    """Every node crossing of the ring, in time order, with the ring position after it.

    A crossing of node (s mod 11) moves the state s forward, one of node
    ((s - 1) mod 11) moves it back. Any other crossing means that the ring
    left its single-edge mode, which raises.
    """
    if len(nodes) != STAGES:
        raise RingError(f"the ring has {len(nodes)} node waveforms, not {STAGES}")
    events = []
    for index, wave in enumerate(nodes):
        for moment in measure.crossings(time, wave, level, "both"):
            events.append((moment, index))
    if not events:
        raise RingError("the ring nodes never cross the threshold")
    events.sort()
    first = np.asarray(time)[0]
    position = tdccode.fine_state(levels([np.asarray(wave)[0] for wave in nodes], level))
    moments, positions = [first], [position]
    for moment, index in events:
        if index == position % STAGES:
            position += 1
        elif index == (position - 1) % STAGES:
            position -= 1
        else:
            raise RingError(f"node {index} crossed at {moment:.4g} s while the ring sat in state {position % STATES}")
        moments.append(moment)
        positions.append(position)
    return np.array(moments), np.array(positions)


def position_at(moments, positions, when):
    """Ring position (in states, last crossing at or before each moment)."""
    index = np.searchsorted(moments, np.atleast_1d(when), side="right") - 1
    if np.any(index < 0):
        raise RingError("a moment lies before the start of the track")
    return positions[index]


def fractional_position(moments, positions, when):
    """Ring position with the fraction of the state in progress, for steady motion."""
    when = np.atleast_1d(np.asarray(when, dtype=float))
    index = np.searchsorted(moments, when, side="right") - 1
    if np.any(index < 1) or np.any(index + 1 >= moments.size):
        raise RingError("a moment lies outside the tracked crossings")
    step = positions[index + 1] - positions[index]
    fraction = (when - moments[index]) / (moments[index + 1] - moments[index])
    return positions[index] + step * fraction


def _turns(moments, positions, after, forward, points):
    """Moment and phase of the first turn after each given moment, forward (a backward run turning forward) or
    backward.

    A crossing's phase is the boundary between the two states it joins, the higher of them. A line through the
    last few crossings before the turn and one through the first few after it meet at the turn, so the reading
    needs no model of the mode switch itself. Rising and falling node edges alternate at unequal speeds, so an
    even count of points averages them."""
    moments = np.asarray(moments, dtype=float)
    positions = np.asarray(positions)
    if moments.shape != positions.shape or moments.size < 2 * points + 2 or points < 2:
        raise RingError("the track is too short to read a turn")
    steps = np.diff(positions)
    times = moments[1:]
    phases = np.maximum(positions[1:], positions[:-1]).astype(float)
    way = 1 if forward else -1
    turns = np.nonzero((steps[:-1] == -way) & (steps[1:] == way))[0]
    found = []
    for moment in np.atleast_1d(np.asarray(after, dtype=float)):
        later = turns[times[turns + 1] > moment]
        if later.size == 0:
            raise RingError(f"the ring never turns {'forward' if forward else 'backward'} after {moment:.4g} s")
        turn = later[0]
        before = np.arange(turn - points + 1, turn + 1)
        beyond = np.arange(turn + 1, turn + 1 + points)
        if before[0] < 0 or beyond[-1] >= steps.size or np.any(steps[before] != -way) or np.any(steps[beyond] != way):
            raise RingError(f"the turn after {moment:.4g} s has fewer than {points} steady crossings on a side")

        # Meet the two lines
        slope_before, level_before = np.polyfit(times[before], phases[before], 1)
        slope_beyond, level_beyond = np.polyfit(times[beyond], phases[beyond], 1)
        if not slope_before * way < 0 < slope_beyond * way:
            raise RingError(f"the turn after {moment:.4g} s does not reverse the ring")
        meeting = (level_beyond - level_before) / (slope_before - slope_beyond)
        found.append((meeting, level_before + slope_before * meeting))
    found = np.array(found).reshape(-1, 2)
    return found[:, 0], found[:, 1]


def turning_phase(moments, positions, after, points=2):
    """Ring phase at the first backward-to-forward turn after each moment, in states."""
    return _turns(moments, positions, after, True, points)[1]


def turn_moments(moments, positions, after, forward=True, points=2):
    """Moment of the first turn after each given moment, forward or backward."""
    return _turns(moments, positions, after, forward, points)[0]


def reading_errors(codes, readings, span=tdccode.SPAN):
    """Departure of each ring reading from the code sampled at the same Start, in states.

    The codes are decoded positions modulo span. Their common offset from the
    readings (counter start, the ring's motion between reading and sampling,
    half a state of quantisation) is taken out as the median.
    """
    codes = np.asarray(codes, dtype=float)
    readings = np.asarray(readings, dtype=float)
    if codes.ndim != 1 or codes.shape != readings.shape or codes.size < 2:
        raise RingError("codes and ring readings must be two records of one length, at least two each")
    if not (np.all(np.isfinite(codes)) and np.all(np.isfinite(readings))):
        raise RingError("a code or ring reading is not finite")
    residual = (codes - readings - codes[0] + readings[0] + span / 2) % span - span / 2
    residual -= np.median(residual)
    return (residual + span / 2) % span - span / 2


def state_time(moments, positions, windows):
    """Mean state time over windows of steady motion, and the direction found.

    Every crossing inside every window must move the same way. The state time
    is the total time between the first and last crossing of each window over
    the total count of states they span.
    """
    span_time, span_states, direction = 0.0, 0, None
    for begin, end in windows:
        # The track's first entry is its start state, not a crossing
        inside = (moments >= begin) & (moments <= end)
        inside[0] = False
        steps = np.diff(positions[inside])
        if steps.size < 2:
            continue
        if np.any(steps != steps[0]):
            raise RingError(f"the ring changed direction between {begin:.4g} s and {end:.4g} s")
        if direction is None:
            direction = int(steps[0])
        elif direction != steps[0]:
            raise RingError("the windows disagree on the direction of motion")
        span_time += moments[inside][-1] - moments[inside][0]
        span_states += steps.size
    if span_states < 4:
        raise RingError("too few crossings in the windows to measure a state time")
    return span_time / span_states, direction


def run_state_times(moments, positions, trim=2):
    """Forward and backward state times from every steady run of the track.

    The track is cut wherever the direction changes, and trim crossings are
    dropped at each end of a run, so that the reversal transients count in
    neither direction.
    """
    steps = np.diff(positions)
    if steps.size == 0 or np.any(np.abs(steps) != 1):
        raise RingError("the track must move one state at a time")
    cuts = np.nonzero(steps[1:] != steps[:-1])[0] + 1
    totals = {1: [0.0, 0], -1: [0.0, 0]}
    for run in np.split(np.arange(steps.size), cuts):
        ends = moments[run[0] + 1 + trim:run[-1] + 2 - trim]
        if ends.size >= 2:
            totals[int(steps[run[0]])][0] += ends[-1] - ends[0]
            totals[int(steps[run[0]])][1] += ends.size - 1
    for way, (_, count) in totals.items():
        if count < 4:
            raise RingError(f"too few steady {'forward' if way > 0 else 'backward'} states to measure a state time")
    return totals[1][0] / totals[1][1], totals[-1][0] / totals[-1][1]


def tone(values, period, frequency, ramp=True):
    """Amplitude of one tone in a uniformly sampled record, by least squares.

    A constant, a linear ramp (if asked) and the cosine and sine at the given
    frequency are fitted together, so a ramp across the record is removed.
    """
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < 8:
        raise RingError("a tone fit needs a one-dimensional record of at least eight samples")
    if not np.all(np.isfinite(values)):
        raise RingError("the record holds a value that is not finite")
    if period <= 0 or frequency <= 0:
        raise RingError("period and frequency must be positive")
    moments = np.arange(values.size) * period
    angle = 2 * np.pi * frequency * moments
    columns = [np.ones(values.size), np.cos(angle), np.sin(angle)]
    if ramp:
        columns.append((moments - moments.mean()) / (moments[-1] - moments[0]))
    basis = np.array(columns).T
    if np.linalg.matrix_rank(basis) < basis.shape[1]:
        raise RingError("the record is too short to tell the tone from the ramp")
    solution, *_ = np.linalg.lstsq(basis, values, rcond=None)
    return float(np.hypot(solution[1], solution[2]))


def ideal_codes(tin, period, tst_forward, tst_backward):
    """TDC output of an ideal ring: states gained forward during Tin less those lost backward."""
    tin = np.asarray(tin, dtype=float)
    if tst_forward <= 0 or tst_backward <= 0:
        raise RingError("state times must be positive")
    if np.any(tin < 0) or np.any(tin > period):
        raise RingError("Tin must lie inside the period")
    return tin / tst_forward - (period - tin) / tst_backward


def largest_gap(phases, turn):
    """Largest circular gap between sample phases on a turn."""
    phases = np.sort(np.mod(np.asarray(phases, dtype=float), turn))
    if phases.size == 0:
        raise RingError("no sample phases")
    return float(np.max(np.diff(np.append(phases, phases[0] + turn))))


def worst(values):
    """Largest magnitude and its index."""
    values = np.asarray(values, dtype=float)
    if values.size == 0:
        raise RingError("no values to pick the worst from")
    index = int(np.argmax(np.abs(values)))
    return float(abs(values[index])), index
