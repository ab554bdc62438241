# IRO TDC
import bisect
import math

import numpy as np

from .logic import TARGET_SCALE, limit_target
from .params import SKEW_STATES, FitError

SPAN = 704
HALF_SPAN = SPAN // 2


def tin_per_code(converter):
    """Tin that moves D by one code, 1/(1/Tf + 1/Tb), which is Tst/2 when both ways agree."""
    return 1.0 / (1.0 / converter.forward_state_time + 1.0 / converter.backward_state_time)


def state_time(converter):
    """The effective state time 2/(1/Tf + 1/Tb), the Tst of the loop gains and of Dtarget."""
    return 2.0 * tin_per_code(converter)


def advance(converter, tin, period):
    """Ring advance in states over one reference period: forward for Tin plus the path offset, backward for the rest.

    This is D against Tin before quantisation, (2 Tin - Ts)/Tst for equal state times."""
    forward = np.asarray(tin, dtype=float) + converter.path_offset
    return forward / converter.forward_state_time - (period - forward) / converter.backward_state_time


def tin_at(converter, code, period):
    """The Tin whose ring advance is `code` states, the inverse of `advance`."""
    forward = (code + period / converter.backward_state_time) * tin_per_code(converter)
    return forward - converter.path_offset


def turned(converter, position):
    """The ring position just after a mode change at `position`.

    A mode change leaves the displacement phi_skew of the ring's phase at that moment in the ring, in the same
    sense whichever way the ring turns. phi_skew is a lag, taken at the state boundary nearest the position
    (boundary j lies at position j), so the ring falls back by phi_skew/Tst states."""
    skew = converter.skew
    if len(skew) != SKEW_STATES:
        raise FitError(f"the skew curve has {len(skew)} entries, expected {SKEW_STATES}")
    return position - skew[math.floor(position + 0.5) % SKEW_STATES] / state_time(converter)


def read(converter, position):
    """The sampled ring code, the number of state boundaries below the position."""
    return np.floor(np.asarray(position, dtype=float)).astype(int)


def _first_turn(stops, offset, begin, end, masked):
    """The moment the ring sees the first Stop in begin to end that is not masked, or None."""
    index = bisect.bisect_left(stops, begin - offset)
    while index < len(stops) and stops[index] + offset < end:
        if masked is None or not masked(index):
            return stops[index] + offset
        index += 1
    return None


def ring_window(converter, stops, period, cycle, position, masked=None, integral=None):
    """Ring position at the sample that ends `cycle`, a stop window after Start cycle + 1, from `position` at the
    sample a stop window after Start `cycle`.

    Start k lies at k period. `stops` holds the Stop times at the pins in rising order, at least up to the sample
    that ends the window, and the ring sees each one path_offset later. The ring runs forward from each Start to
    the first Stop after it that `masked(index)` lets through, and backward from there to the next Start. A second
    Stop in a cycle, or a Start that finds the ring forward, changes nothing. A Stop within the stop window after
    a Start therefore turns the ring before that Start's sample and is read in the earlier window. Every mode
    change leaves its skew in the ring (`turned`). `integral(begin, end)` gives the supply's deviation in
    volt-seconds over a span, which stretches both state times by supply_coefficient a volt."""
    window = converter.stop_window
    offset = converter.path_offset
    begin, end = cycle * period, (cycle + 1) * period
    turn = _first_turn(stops, offset, begin, end, masked)
    late = _first_turn(stops, offset, end, end + window, masked)

    # List the mode changes inside the window
    forward = turn is None or turn >= begin + window
    changes = []
    if turn is not None:
        if forward:
            changes.append(turn)
        changes.append(end)
    if late is not None:
        changes.append(late)
    changes.append(end + window)

    # Run the ring from one change to the next
    coefficient = converter.supply_coefficient
    moment = begin + window
    for index, change in enumerate(changes):
        if change > moment:
            span = change - moment
            if integral is not None:
                span -= coefficient * integral(moment, change)
            if forward:
                position += span / converter.forward_state_time
            else:
                position -= span / converter.backward_state_time
        moment = change
        if index < len(changes) - 1:
            position = turned(converter, position)
            forward = not forward
    return position


def wrap(step):
    """A phase step wrapped into the decoder's -352 to 351 codes."""
    return (np.asarray(step) + HALF_SPAN) % SPAN - HALF_SPAN


def codes(converter, tin, period, position=0.5):
    """D for a sequence of Tin, one a reference cycle, with the ring's memory.

    Stop k lands Tin[k] after Start k at the pins (a period or more once it has slipped into a later cycle), and
    each D is the step between two samples as `ring_window` takes them, from `position` at the first. The ring is
    never reset, so the quantisation error is first-order shaped. The Stop after the last one given is taken to
    land a stop window or more after its Start. Returns D and the ring position at the last sample."""
    tin = np.atleast_1d(np.asarray(tin, dtype=float))
    stops = (period * np.arange(tin.size) + tin).tolist()
    positions = [float(position)]
    for cycle in range(tin.size):
        positions.append(ring_window(converter, stops, period, cycle, positions[-1]))
    samples = read(converter, positions)
    return wrap(np.diff(samples)), positions[-1]


def ring_frequency(converter):
    """The free-running frequency of the ring, one turn of 22 states at the effective state time."""
    return 1.0 / (SKEW_STATES * state_time(converter))


def ring_variance(converter, period):
    """Variance in s^2 of the ring's own time error over one reference period, from its white noise.

    The phase walks ring_thermal/2 rad^2 a second in either mode, so over Ts it gathers ring_thermal Ts/2
    whatever Tin is, and a radian is 1/(2 pi f_ring) of ring time."""
    omega = 2 * np.pi * ring_frequency(converter)
    return converter.ring_thermal * period / 2 / omega ** 2


def skew_variance(skew):
    """Variance of phi_skew over one ring turn, in s^2."""
    skew = np.asarray(skew, dtype=float)
    if skew.size != SKEW_STATES or not np.all(np.isfinite(skew)):
        raise FitError(f"the skew curve must hold {SKEW_STATES} finite entries")
    return float(np.var(skew))


def backward_states(converter, tin, period):
    """States that the ring runs backward from a Stop at `tin` to the next Start."""
    return (period - tin - converter.path_offset) / converter.backward_state_time


def skew_pair_variance(skew, lag=None):
    """Variance in s^2 of the skew that one D carries, that of the turn at its Stop plus that of the turn at the
    next Start, with the ring's phase at the Stop spread evenly over a turn.

    The Start's turn lies `lag` states behind the Stop's, so the two look up boundaries m or m + 1 apart (m the
    whole part of the lag, m + 1 for the fraction f of phases) and the variance is 2 var + 2 cov at that distance.
    Without a lag the two are taken as independent, 2 var."""
    variance = skew_variance(skew)
    if lag is None:
        return 2 * variance
    if not math.isfinite(lag):
        raise FitError("the lag between the turns must be finite")
    centred = np.asarray(skew, dtype=float) - np.mean(skew)
    whole = math.floor(lag)
    fraction = lag - whole
    near = float(np.mean(centred * np.roll(centred, whole)))
    far = float(np.mean(centred * np.roll(centred, whole + 1)))
    return 2 * variance + 2 * ((1 - fraction) * near + fraction * far)


def quantisation_variance(converter):
    """Tin-referred variance of one sample's floor quantisation, (Tst/2)^2/12."""
    return tin_per_code(converter) ** 2 / 12


def coherent_error(tin_ratio, reference_period, supply_coefficient, supply_volts):
    """Tin-referred error of a supply change that holds over one reference period.

    Both state times scale by 1 + c v, so D = (2 Tin - Ts)/Tst shrinks by that factor and the error, referred to
    Tin by Tst/2, is -(2 Tin/Ts - 1)(Ts/2) c v. It vanishes at Tin = Ts/2 and its power goes as
    (2 Tin/Ts - 1)^2. A negative c (faster ring at a higher supply) gives a positive error for Tin < Ts/2."""
    if not reference_period > 0:
        raise FitError("the reference period must be positive")
    if not 0 <= tin_ratio <= 1:
        raise FitError(f"Tin/Ts {tin_ratio!r} outside 0 to 1")
    return -(2 * tin_ratio - 1) * (reference_period / 2) * supply_coefficient * supply_volts


def lock_tin(corner):
    """Tin at which the mean D equals the Dtarget that the filter holds."""
    target = limit_target(corner.logic.dtarget) / TARGET_SCALE
    return float(tin_at(corner.converter, target, corner.reference_period))


def dead_zone_margin(corner):
    """Distance in turns of the lock point's ring advance a cycle from the nearest whole turn, 0 to 0.5."""
    turns = abs(float(advance(corner.converter, lock_tin(corner), corner.reference_period))) / SKEW_STATES
    fraction = turns % 1.0
    return min(fraction, 1.0 - fraction)
