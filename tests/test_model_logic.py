"""Loop filter, modulator and register words of the model."""

import math

import pytest

from model.logic import (FineModulator, LoopFilter, loop_gains, nominal_slope, quantised_target, register_words,
                         slope_word)
from model.params import FitError


def test_loop_gains_hand_values():
    """5 MHz at 4 ns is 0.12566 rad a cycle; Tst/(2 Ts g) = 33.1 ps / 20 ps = 1.655."""
    print("logic: loop gains for 0.25 % a code and 33.1 ps", flush=True)
    kp, ki = loop_gains(0.0025, 33.1e-12)
    assert kp == pytest.approx(0.125664 * 1.655, rel=1e-5)
    assert ki == pytest.approx((0.125664 / 2) ** 2 * 1.655, rel=1e-5)

    # Half the fine gain doubles both, twice the state time doubles both
    assert loop_gains(0.00125, 33.1e-12) == pytest.approx((2 * kp, 2 * ki))
    assert loop_gains(0.0025, 66.2e-12) == pytest.approx((2 * kp, 2 * ki))


def test_loop_gains_put_the_crossover_at_the_bandwidth():
    print("logic: loop gain a cycle from Kp, the DCO gain and the state time", flush=True)
    fine_gain, state_time = 2e-3, 33e-12
    kp, ki = loop_gains(fine_gain, state_time)
    per_cycle = 2 * 4e-9 * fine_gain * kp / state_time
    assert per_cycle == pytest.approx(2 * math.pi * 5e6 * 4e-9)
    assert ki == pytest.approx(kp * per_cycle / 4)


@pytest.mark.parametrize("gain, state_time", [(0.0, 33e-12), (-0.001, 33e-12), (0.0025, 0.0), (0.0025, -1e-12)])
def test_loop_gains_reject_bad_inputs(gain, state_time):
    with pytest.raises(FitError):
        loop_gains(gain, state_time)


def test_quantised_target():
    assert quantised_target((2 * 0.46 - 1) * 4e-9 / 33.1e-12) == -9.6875
    assert quantised_target(0.03) == 0.0
    assert quantised_target(0.04) == 0.0625
    assert quantised_target(-0.04) == -0.0625


def test_nominal_slope_of_the_typical_corner():
    # 32 x 4 ns x 0.25318 % / 33.341 ps = 9.7199 codes, the reset slope word 156
    slope = nominal_slope(0.0025317766, 33.34073e-12)
    assert slope == pytest.approx(9.7199, abs=1e-4)
    assert slope_word(slope) == 156
    # A coarser TDC gives a smaller slope, a steeper DCO a larger one
    assert nominal_slope(0.0025317766, 2 * 33.34073e-12) == pytest.approx(slope / 2)
    assert nominal_slope(2 * 0.0025317766, 33.34073e-12) == pytest.approx(2 * slope)


def test_nominal_slope_matches_the_loop_gains():
    """S Kp = 32 pi 5 MHz Ts = 2.0106 for any DCO and TDC."""
    for fine_gain, state_time in [(0.0025317766, 33.34073e-12), (0.0031147830, 43.15561e-12),
                                  (0.0020553692, 25.87703e-12)]:
        kp, _ = loop_gains(fine_gain, state_time)
        assert nominal_slope(fine_gain, state_time) * kp == pytest.approx(32 * math.pi * 5e6 * 4e-9)


def test_nominal_slope_refuses_bad_inputs():
    for arguments in [(0.0, 33e-12), (0.0025, 0.0), (-0.0025, 33e-12), (float("nan"), 33e-12)]:
        with pytest.raises(FitError):
            nominal_slope(*arguments)
    for slope in (0.0, 0.01, 256.0, -9.7):
        with pytest.raises(FitError):
            slope_word(slope)


def test_register_words():
    assert register_words(0.2079734, 0.0065337, -9.6875) == (53, 428, -155)
    assert register_words(0.33, 0.0104, 8.0) == (84, 682, 128)
    for arguments in [(16.0, 0.01, 0.0), (0.0, 0.01, 0.0), (0.2, 1.0, 0.0), (0.2, 0.01, 2048.0)]:
        with pytest.raises(FitError):
            register_words(*arguments)


def settled_filter(kp=53, ki=428, dtarget=-155, word=2048):
    loop_filter = LoopFilter.after_reset(word)
    loop_filter.falling(0, False, dtarget, kp, ki)
    return loop_filter


def test_filter_step_sizes_and_sign():
    """e = +1 code lowers the word by Kp (53/256 codes, 6.625 in Q7.5) and the integrator by Ki."""
    print("logic: one filter update each way", flush=True)
    loop_filter = settled_filter()
    word = loop_filter.falling(-9, True, -155, 53, 428)
    assert loop_filter.error(-9) == -144 + 155
    error = 11 / 16
    assert word == round(2048 - 53 / 256 * error * 32)
    assert loop_filter.fine_word == word < 2048
    assert loop_filter.integrator == (2048 << 15) - 428 * 11

    loop_filter = settled_filter()
    word = loop_filter.falling(-11, True, -155, 53, 428)
    assert word == round(2048 + 53 / 256 * (21 / 16) * 32) > 2048

    # The integral path shows in the word one update later
    loop_filter = settled_filter(ki=65535)
    first = loop_filter.falling(-5, True, -155, 53, 65535)
    second = loop_filter.falling(-5, True, -155, 53, 65535)
    assert (first, second) == (2017, 1867)
    assert second - first == -round(65535 / 65536 * 75 / 16 * 32)


def test_filter_ignores_invalid_and_held_samples():
    loop_filter = settled_filter()
    assert loop_filter.falling(100, False, -155, 53, 428) == 2048
    assert loop_filter.falling(100, True, -155, 53, 428, run=False) == 2048
    assert loop_filter.fine_word == 2048 and not loop_filter.gear
    assert loop_filter.falling(100, True, -155, 53, 428, load=True, load_fine=999) == 999
    assert loop_filter.integrator == 999 << 15


def test_filter_settings_take_effect_one_sample_later():
    """A new Kp written on an edge is copied on that edge, so the update on it still uses the old one."""
    loop_filter = settled_filter(kp=53, ki=0)
    first = loop_filter.falling(0, True, -155, 106, 0)
    second = loop_filter.falling(0, True, -155, 106, 0)
    assert first == 2048 - round(53 / 256 * 155 / 16 * 32) == 1984
    assert second == 2048 - round(106 / 256 * 155 / 16 * 32) == 1920


def test_gear_on_and_off():
    loop_filter = settled_filter()
    loop_filter.falling(20, True, 0, 53, 428)
    assert not loop_filter.gear
    loop_filter.falling(20, True, 0, 53, 428)
    assert loop_filter.gear
    for _ in range(31):
        loop_filter.falling(8, True, 0, 53, 428)
    assert loop_filter.gear
    loop_filter.falling(8, True, 0, 53, 428)
    assert not loop_filter.gear

    # One high error resets the calm count, and 16 codes exactly is not high
    loop_filter = settled_filter()
    loop_filter.falling(16, True, 0, 53, 428)
    loop_filter.falling(16, True, 0, 53, 428)
    assert not loop_filter.gear


def test_filter_rails_and_limited_target():
    loop_filter = settled_filter(kp=4095, ki=65535)
    for _ in range(20):
        loop_filter.falling(300, True, -155, 4095, 65535)
    assert loop_filter.fine_word == 0 and loop_filter.integrator == 0
    for _ in range(20):
        loop_filter.falling(-300, True, -155, 4095, 65535)
    assert loop_filter.fine_word == 4095 and loop_filter.integrator == 4095 << 15

    loop_filter = settled_filter(dtarget=5000)
    assert loop_filter.dtarget_used == 2559
    loop_filter = settled_filter(dtarget=-5000)
    assert loop_filter.dtarget_used == -2559


def test_filter_rejects_d_outside_its_port():
    with pytest.raises(ValueError):
        settled_filter().falling(512, True, 0, 53, 428)


@pytest.mark.parametrize("fraction", [0, 1, 5, 16, 31])
def test_modulator_mean_and_range(fraction):
    """The MASH 1-1 output over 32 cycles averages exactly to the word, within -1 to +2 of its integer part."""
    modulator = FineModulator.after_reset(32, (60 << 5) | fraction)
    codes = [modulator.rising_sd()[1] for _ in range(32 * 8)]
    settled = codes[64:]
    assert sum(settled) / len(settled) == pytest.approx(60 + fraction / 32)
    assert min(settled) >= 59 and max(settled) <= 62
    if fraction:
        assert len(set(settled)) > 1


def test_modulator_clamps_at_the_rails():
    modulator = FineModulator.after_reset(32, (127 << 5) | 17)
    assert {modulator.rising_sd()[1] for _ in range(200)} <= {126, 127}
    modulator = FineModulator.after_reset(32, 5)
    assert min(modulator.rising_sd()[1] for _ in range(200)) == 0


def test_crossing_latency():
    """A new word reaches the pins on the fourth clk_sd edge after the falling clk_ref edge."""
    modulator = FineModulator.after_reset(32, 2048)
    modulator.falling_ref(33, 70 << 5)
    pins = [modulator.rising_sd() for _ in range(5)]
    assert pins[:3] == [(32, 64)] * 3
    assert pins[3] == (33, 70)
    assert math.isclose(pins[4][1], 70)
