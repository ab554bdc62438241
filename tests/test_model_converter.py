"""The model's IRO TDC."""

import copy
import math

import numpy as np
import pytest

from model import converter as tdc
from model.params import Converter, FitError
from test_model_params import worked_corner

TS = 4e-9


def ring(forward=33.1e-12, backward=33.1e-12, offset=0.0, skew=None, window=0.0):
    return Converter(forward_state_time=forward, backward_state_time=backward, path_offset=offset, stop_window=window,
                     skew=[0.0] * 22 if skew is None else skew, supply_coefficient=-2.6, ring_thermal=1.5e3,
                     ring_flicker=1.5e9)


def test_advance_equal_state_times():
    print("converter: D against Tin", flush=True)
    converter = ring()
    assert tdc.advance(converter, 0.46 * TS, TS) == pytest.approx((2 * 0.46 - 1) * TS / 33.1e-12)
    assert tdc.advance(converter, 0.5 * TS, TS) == pytest.approx(0.0, abs=1e-9)
    assert tdc.tin_per_code(converter) == pytest.approx(16.55e-12)


def test_advance_unequal_state_times_both_ways():
    """Forward 30 ps and backward 40 ps: Tin of 2 ns gives 66.67 - 50 = +16.67 states, and swapped -16.67."""
    assert tdc.advance(ring(30e-12, 40e-12), 2e-9, TS) == pytest.approx(2e-9 / 30e-12 - 2e-9 / 40e-12)
    assert tdc.advance(ring(40e-12, 30e-12), 2e-9, TS) == pytest.approx(-(2e-9 / 30e-12 - 2e-9 / 40e-12))
    assert tdc.state_time(ring(30e-12, 40e-12)) == pytest.approx(2 / (1 / 30e-12 + 1 / 40e-12))


def test_path_offset_adds_to_tin():
    """A ring that sees Tin 10 ps longer than the pins reads 10 ps / 16.55 ps = 0.604 codes more."""
    base = tdc.advance(ring(), 1.84e-9, TS)
    assert tdc.advance(ring(offset=10e-12), 1.84e-9, TS) - base == pytest.approx(10e-12 / 16.55e-12)
    assert tdc.advance(ring(offset=-10e-12), 1.84e-9, TS) - base == pytest.approx(-10e-12 / 16.55e-12)


def test_tin_at_inverts_advance():
    converter = ring(30e-12, 41e-12, offset=7e-12)
    for code in (-12.3, 0.0, 4.5):
        assert tdc.advance(converter, tdc.tin_at(converter, code, TS), TS) == pytest.approx(code)


def test_codes_have_memory():
    """With a constant Tin the codes take the floor and ceiling of the advance, and their sum over any span is the
    difference of two floored positions, never off by more than one code."""
    converter = ring()
    tin = np.full(500, 0.46 * TS)
    codes, end = tdc.codes(converter, tin, TS, position=0.3)
    advance = float(tdc.advance(converter, 0.46 * TS, TS))
    assert set(codes) == {math.floor(advance), math.ceil(advance)}
    running = np.cumsum(codes) - advance * np.arange(1, 501)
    assert np.max(np.abs(running)) < 1.0
    assert end == pytest.approx(0.3 + 500 * advance)
    assert np.mean(codes) == pytest.approx(advance, abs=1.0 / 500)


def test_codes_wrap_like_the_decoder():
    assert tdc.wrap(352) == -352 and tdc.wrap(351) == 351 and tdc.wrap(-353) == 351
    converter = ring(15e-12, 15e-12)
    codes, _ = tdc.codes(converter, [3.999e-9], TS * 3)
    assert -352 <= codes[0] <= 351


def test_turn_leaves_the_skew_in_the_ring():
    """A turn next to a boundary with 10 ps of skew (0.302 states at 33.1 ps) sets the ring back 0.302 states, so
    a turn at 5.25 is read in the state below. The reading itself is the plain floor of the position."""
    skew = [0.0] * 22
    skew[5] = 10e-12
    converter = ring(skew=skew)
    assert tdc.turned(converter, 5.25) == pytest.approx(5.25 - 10 / 33.1)
    assert tdc.read(converter, tdc.turned(converter, 5.25)) == 4
    assert tdc.read(converter, tdc.turned(converter, 5.35)) == 5
    assert tdc.read(ring(), tdc.turned(ring(), 5.25)) == 5
    assert tdc.read(converter, 5.25) == 5

    # Negative skew moves the ring on
    skew[5] = -10e-12
    converter = ring(skew=skew)
    assert tdc.read(converter, tdc.turned(converter, 4.75)) == 5
    assert tdc.read(converter, tdc.turned(converter, 4.65)) == 4

    # Boundary 5 of the next turn is the same boundary
    skew[5] = 10e-12
    assert tdc.read(ring(skew=skew), tdc.turned(ring(skew=skew), 27.25)) == 26


def windows(converter, tin, position=0.3, masked=None, integral=None):
    """Ring advance of each window, Stop k landing tin[k] after Start k."""
    stops = (TS * np.arange(len(tin)) + np.asarray(tin)).tolist()
    positions = [position]
    for cycle in range(len(tin)):
        positions.append(tdc.ring_window(converter, stops, TS, cycle, positions[-1], masked, integral))
    return np.diff(positions)


def test_stop_just_after_start_is_read_in_the_earlier_window():
    """States of 40 ps, a 100 ps window and a Stop that slips 130 ps later each cycle (Tin 3800, 3930 ps, then
    Stop 2 lands 60 ps after Start 3, so cycle 2 has none).

    Windows 0 and 1 read (2 Tin - Ts)/Tst = 90 and 96.5. Window 2 runs forward from 100 ps after Start 2 to the
    Stop 60 ps after Start 3 (99 states) and back 40 ps (1 state), 98 = (Ts - 2 (c - x))/Tst instead of 100.
    Window 3 runs back from 100 ps after Start 3 to Start 4 (97.5 states) and forward 100 ps (2.5), -95 =
    (2 c - Ts)/Tst, 2 states short of the -97 that the Stop's own Tin of 60 ps gives."""
    print("converter: a Stop 60 ps after Start with a 100 ps window", flush=True)
    converter = ring(40e-12, 40e-12, window=100e-12)
    slipped = np.array([3800, 3930, 4060, 4190]) * 1e-12
    assert windows(converter, slipped) == pytest.approx([90.0, 96.5, 98.0, -95.0], abs=1e-9)
    d, end = tdc.codes(converter, slipped, TS, position=0.3)
    assert list(d) == [90, 96, 98, -95]
    assert end == pytest.approx(0.3 + 90 + 96.5 + 98 - 95)

    # Split at Start, the window reads Ts/Tst and the next one the Stop's own Tin
    at_start = ring(40e-12, 40e-12)
    assert windows(at_start, slipped) == pytest.approx([90.0, 96.5, 100.0, -97.0], abs=1e-9)

    # A Stop 150 ps after Start lies outside the window and is read as before
    later = np.array([3800, 3930, 4150, 4280]) * 1e-12
    assert windows(converter, later) == pytest.approx([90.0, 96.5, 100.0, -92.5], abs=1e-9)
    assert windows(at_start, later) == pytest.approx([90.0, 96.5, 100.0, -92.5], abs=1e-9)


def test_stop_window_with_unequal_state_times():
    """Forward 40 ps and backward 50 ps, the same Stops. Window 0 is 3700/40 - 200/50 + 100/40 = 91 and window 1
    3830/40 - 70/50 + 100/40 = 96.85. Window 2 is 3960/40 - 40/50 = 98.2 with the Stop 60 ps after Start 3, and
    window 3 is -3900/50 + 100/40 = -75.5. With the Stop 150 ps after Start 3, window 2 runs forward the whole
    period (100) and window 3 is 50/40 - 3850/50 + 100/40 = -73.25."""
    converter = ring(40e-12, 50e-12, window=100e-12)
    slipped = np.array([3800, 3930, 4060, 4190]) * 1e-12
    assert windows(converter, slipped) == pytest.approx([91.0, 96.85, 98.2, -75.5], abs=1e-9)
    later = np.array([3800, 3930, 4150, 4280]) * 1e-12
    assert windows(converter, later) == pytest.approx([91.0, 96.85, 100.0, -73.25], abs=1e-9)


def test_masked_stop_never_reaches_the_ring():
    """Stop 1 lands 60 ps after Start 1, inside the 100 ps window. Let through, it turns the ring 40 ps before the
    sample: window 0 is 1700/40 - 2200/40 + 100/40 - 2 (40/40) = -12 and window 1 runs back from there to Start 2,
    -3900/40 + 100/40 = -95. Masked, window 0 reads -10 and window 1 runs forward the whole period, Ts/Tst = 100."""
    converter = ring(40e-12, 40e-12, window=100e-12)
    tin = np.array([1800, 60, 1900]) * 1e-12
    assert windows(converter, tin)[:2] == pytest.approx([-12.0, -95.0], abs=1e-9)
    assert windows(converter, tin, masked=lambda index: index == 1)[:2] == pytest.approx([-10.0, 100.0], abs=1e-9)


def test_supply_stretches_every_piece_of_the_window():
    """A steady 10 mV with -2.6 /V shortens both state times by 2.6 %, so every window reads 1.026 times as far."""
    converter = ring(40e-12, 50e-12, window=100e-12)
    tin = np.array([1800, 1900, 4060, 4190]) * 1e-12
    steady = windows(converter, tin, integral=lambda begin, end: 0.01 * (end - begin))
    assert steady == pytest.approx(1.026 * windows(converter, tin), rel=1e-12)


def test_skew_of_both_turns_stays_in_the_ring():
    """States of 40 ps, a 100 ps window and a skew of j ps at boundary j, so a turn next to boundary j sets the
    ring back j/40 states. From 0.3 at the first sample with Tin 1800, 1900 and 1700 ps:

    window 0: forward 42.5 to 42.8, Stop next to 43 (boundary 21) -0.525 to 42.275, back 55 to -12.725, Start next
    to -13 (boundary 9) -0.225 to -12.95, forward 2.5 to -10.45; D = -11 - 0 = -11.
    window 1: forward 45 to 34.55, Stop next to 35 (13) -0.325 to 34.225, back 52.5 to -18.275, Start next to -18
    (4) -0.1 to -18.375, forward 2.5 to -15.875; D = -16 + 11 = -5.
    window 2: forward 40 to 24.125, Stop next to 24 (2) -0.05 to 24.075, back 57.5 to -33.425, Start next to -33
    (11) -0.275 to -33.7, forward 2.5 to -31.2; D = -32 + 16 = -16.

    Without skew the ring ends at 0.3 - 30 = -29.7 and reads -10, -5, -15. The six turns leave -1.5 states."""
    print("converter: skew left in the ring, worked by hand", flush=True)
    tin = np.array([1800, 1900, 1700]) * 1e-12
    ramp = ring(40e-12, 40e-12, window=100e-12, skew=[index * 1e-12 for index in range(22)])
    assert windows(ramp, tin) == pytest.approx([-10.75, -5.425, -15.325], abs=1e-9)
    d, end = tdc.codes(ramp, tin, TS, position=0.3)
    assert list(d) == [-11, -5, -16]
    assert end == pytest.approx(-31.2, abs=1e-9)
    d, end = tdc.codes(ring(40e-12, 40e-12, window=100e-12), tin, TS, position=0.3)
    assert list(d) == [-10, -5, -15]
    assert end == pytest.approx(-29.7, abs=1e-9)


def test_no_window_keeps_the_split_at_start():
    """With no stop window and no skew, codes() gives exactly the D of the split at Start, the floor of the position
    running on by the advance of each cycle."""
    converter = ring(31e-12, 36e-12, offset=6e-12)
    tin = np.random.default_rng(5).uniform(0.05, 0.95, 2000) * TS
    positions = 0.3 + np.concatenate(([0.0], np.cumsum(tdc.advance(converter, tin, TS))))
    d, end = tdc.codes(converter, tin, TS, position=0.3)
    assert list(d) == list(tdc.wrap(np.diff(np.floor(positions).astype(int))))
    assert end == pytest.approx(positions[-1], rel=1e-12)


def test_skew_variance_of_a_sinusoid():
    """A sinusoidal skew of amplitude A over a turn has variance A^2/2."""
    amplitude = 2e-12
    skew = amplitude * np.sin(2 * np.pi * np.arange(22) / 22 + 0.4)
    assert tdc.skew_variance(skew) == pytest.approx(amplitude ** 2 / 2, rel=1e-9)
    assert tdc.skew_variance(skew + 5e-12) == pytest.approx(amplitude ** 2 / 2, rel=1e-9)
    with pytest.raises(FitError):
        tdc.skew_variance(skew[:21])
    with pytest.raises(FitError):
        tdc.skew_variance(list(skew[:21]) + [float("nan")])


def test_skew_pair_variance_by_hand():
    """+0.8 ps on boundaries 0 to 10 and -0.8 ps on 11 to 21 has a variance of 0.64 ps^2. Two turns at unrelated
    phases carry 1.28 ps^2. A lag of 0 or a whole turn looks up the same boundary twice, 4 x 0.64 = 2.56 ps^2, and
    half a turn always pairs opposite signs, 0. A lag of 0.25 looks up neighbours for a quarter of the phases, whose
    product is 0.64 ps^2 at 20 of the 22 boundaries and -0.64 at 2: 1.28 + 2 (0.75 + 0.25 x 18/22) 0.64 = 2.5018."""
    skew = [0.8e-12] * 11 + [-0.8e-12] * 11
    assert tdc.skew_pair_variance(skew) == pytest.approx(1.28e-24)
    assert tdc.skew_pair_variance(skew, 0.0) == pytest.approx(2.56e-24)
    assert tdc.skew_pair_variance(skew, 66.0) == pytest.approx(2.56e-24)
    assert tdc.skew_pair_variance(skew, 11.0) == pytest.approx(0.0, abs=1e-30)
    assert tdc.skew_pair_variance(skew, 0.25) == pytest.approx(2.5018e-24, rel=1e-4)
    assert tdc.skew_pair_variance(skew, -0.25) == pytest.approx(2.5018e-24, rel=1e-4)
    with pytest.raises(FitError):
        tdc.skew_pair_variance(skew, math.nan)


def test_backward_states():
    """Tin 1.84 ns at the pins and 6 ps more in the ring leave 2.154 ns backward, 59.83 states of 36 ps."""
    converter = ring(31e-12, 36e-12, offset=6e-12)
    assert tdc.backward_states(converter, 1.84e-9, TS) == pytest.approx(2.154e-9 / 36e-12)


def test_quantisation_variance():
    assert tdc.quantisation_variance(ring()) == pytest.approx(16.55e-12 ** 2 / 12)


def test_coherent_error_hand_value():
    """At Tin/Ts 0.46, Ts 4 ns, -2.6 /V and 20 mV: -(-0.08)(2 ns)(-2.6)(0.02) = -8.32 ps."""
    print("converter: coherent term", flush=True)
    assert tdc.coherent_error(0.46, TS, -2.6, 0.02) == pytest.approx(-8.32e-12)
    assert tdc.coherent_error(0.46, TS, -2.6, -0.02) == pytest.approx(8.32e-12)
    assert tdc.coherent_error(0.54, TS, -2.6, 0.02) == pytest.approx(8.32e-12)
    assert tdc.coherent_error(0.5, TS, -2.6, 0.02) == 0.0

    # Power goes as (2 Tin/Ts - 1)^2: 0.95 against 0.46 is (0.9/0.08)^2, 21.0 dB
    ratio = (tdc.coherent_error(0.95, TS, -2.6, 0.02) / tdc.coherent_error(0.46, TS, -2.6, 0.02)) ** 2
    assert 10 * math.log10(ratio) == pytest.approx(20 * math.log10(0.9 / 0.08))


def test_coherent_error_matches_scaled_state_times():
    """The formula is the Tin-referred change of D when both state times scale by 1 + c v."""
    converter = ring()
    scaled = ring(33.1e-12 * (1 + -2.6 * 1e-4), 33.1e-12 * (1 + -2.6 * 1e-4))
    change = tdc.advance(scaled, 0.46 * TS, TS) - tdc.advance(converter, 0.46 * TS, TS)
    assert change * tdc.tin_per_code(converter) == pytest.approx(tdc.coherent_error(0.46, TS, -2.6, 1e-4), rel=1e-3)


@pytest.mark.parametrize("arguments", [(1.2, TS, -2.6, 0.02), (-0.1, TS, -2.6, 0.02), (0.46, 0.0, -2.6, 0.02)])
def test_coherent_error_rejects_bad_inputs(arguments):
    with pytest.raises(FitError):
        tdc.coherent_error(*arguments)


def test_lock_point():
    """Dtarget -155/16 codes at 33.1 ps: Tin = Ts/2 + Dtarget Tst/2 = 2 ns - 160.33 ps."""
    corner = worked_corner()
    assert tdc.lock_tin(corner) == pytest.approx(2e-9 - 9.6875 * 16.55e-12)
    shifted = copy.deepcopy(corner)
    shifted.converter.path_offset = 20e-12
    assert tdc.lock_tin(shifted) == pytest.approx(tdc.lock_tin(corner) - 20e-12)


def test_dead_zone_margin():
    """At the lock point the ring moves 9.69 of 22 states a cycle, 0.44 of a turn from a whole turn."""
    corner = worked_corner()
    assert tdc.dead_zone_margin(corner) == pytest.approx(9.6875 / 22)
    corner.logic.dtarget = -21 * 16
    assert tdc.dead_zone_margin(corner) == pytest.approx(1 / 22)
