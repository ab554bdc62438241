# Closed-loop bench measurement tests
import math

import numpy as np
import pytest

from benches import loop
from benchlib import measure
from benchlib import spicerun

VDD = 0.7


def square(time_axis, period, delay=0.0):
    """A rail-to-rail clock with 1 ps edges, rising at delay + k period."""
    phase = np.mod(time_axis - delay, period) / period
    return np.where(phase < 0.5, VDD, 0.0)


def write_align(folder, dco, stop, time_axis):
    """An alignment table in wrdata's layout: a time column before each vector."""
    table = np.column_stack([time_axis, dco, time_axis, stop])
    np.savetxt(folder / "align.txt", table)


def test_gains_put_the_crossover_at_the_bandwidth():
    print("loop gain a cycle from Kp, the DCO gain and the state time")
    fine_gain, state_time = 2e-3, 33e-12
    kp, ki = loop.loop_gains(fine_gain, state_time)
    per_cycle = 2 * loop.REFERENCE_PERIOD * fine_gain * kp / state_time
    assert per_cycle == pytest.approx(2 * math.pi * 5e6 * 4e-9)
    assert ki == pytest.approx(kp * per_cycle / 4)


def test_gains_follow_the_blocks_in_both_directions():
    print("twice the DCO gain halves Kp, twice the state time doubles it")
    kp, ki = loop.loop_gains(2e-3, 33e-12)
    assert loop.loop_gains(4e-3, 33e-12) == pytest.approx((kp / 2, ki / 2))
    assert loop.loop_gains(2e-3, 66e-12) == pytest.approx((kp * 2, ki * 2))


def test_gains_refuse_non_physical_blocks():
    with pytest.raises(measure.MeasureError):
        loop.loop_gains(-1e-3, 33e-12)
    with pytest.raises(measure.MeasureError):
        loop.loop_gains(2e-3, 0.0)


def test_target_keeps_four_fractional_bits():
    assert loop.quantised_target(-2.49) == -2.5
    assert loop.quantised_target(3.03) == 3.0
    assert loop.quantised_target(3.04) == 3.0625


def test_fine_code_reads_the_least_significant_line_first():
    print("fine code 5 on lines 0 and 2")
    high, low = np.full(3, VDD), np.zeros(3)
    lines = [high, low, high, low, low, low, low]
    assert list(loop.fine_codes(lines, VDD)) == [5, 5, 5]
    assert list(loop.fine_codes(lines[::-1], VDD)) == [80, 80, 80]


def test_fine_code_needs_its_lines():
    with pytest.raises(measure.MeasureError):
        loop.fine_codes([], VDD)


def test_correction_sign_in_both_directions():
    print("a late Stop wants a falling code, an early one a rising code")
    assert loop.correction_right(-0.7, 0.01) == 1
    assert loop.correction_right(0.7, 0.01) == 0
    assert loop.correction_right(0.7, -0.01) == 1
    assert loop.correction_right(-0.7, -0.01) == 0
    assert loop.correction_right(0.0, 0.01) == 0


@pytest.mark.parametrize("delay", [25e-12, 200e-12])
def test_divider_delay_known_answer(tmp_path, delay):
    print(f"divider output {delay * 1e12:.0f} ps after the counted oscillator edge, not before the next one")
    time_axis = np.arange(0, 6e-9, 1e-12)
    dco = square(time_axis, 250e-12, delay=10e-12)
    stop = square(time_axis, 4e-9, delay=10e-12 + 3 * 250e-12 + delay + 1e-9)
    write_align(tmp_path, dco, stop, time_axis)
    assert loop.divider_delay(tmp_path, VDD) == pytest.approx(delay, abs=1.5e-12)


def test_divider_delay_fails_without_edges(tmp_path):
    time_axis = np.arange(0, 6e-9, 1e-12)
    write_align(tmp_path, square(time_axis, 250e-12), np.zeros_like(time_axis), time_axis)
    with pytest.raises(spicerun.SimError):
        loop.divider_delay(tmp_path, VDD)
    with pytest.raises(spicerun.SimError):
        loop.divider_delay(tmp_path / "missing", VDD)


@pytest.mark.parametrize("offset", [6e-12, -4e-12])
def test_path_offset_known_answer_both_signs(offset):
    print(f"path offset {offset * 1e12:+.0f} ps back from D at Tin/Ts 0.46")
    state_time = 33e-12
    starts = 0.4e-9 + loop.REFERENCE_PERIOD * np.arange(4)
    stops = starts + 0.46 * loop.REFERENCE_PERIOD
    code = (2 * (0.46 * loop.REFERENCE_PERIOD + offset) - loop.REFERENCE_PERIOD) / state_time
    found = loop.path_offset(starts, stops, [code] * 3, state_time)
    assert found == pytest.approx(offset, abs=1e-15)


def test_path_offset_needs_a_stop_after_each_start():
    print("a Start with no Stop after it fails")
    starts = np.array([0.4e-9, 4.4e-9])
    with pytest.raises(measure.MeasureError):
        loop.path_offset(starts, starts[:1] + 1.8e-9, [-9.0, -9.0], 33e-12)
    with pytest.raises(measure.MeasureError):
        loop.path_offset(starts, starts + 1.8e-9, [], 33e-12)


def test_lock_ratio_moves_against_the_path_offset():
    print("a later ring (positive path offset) locks at a shorter Tin at the pins")
    state_time = 33e-12
    dtarget = (2 * 0.46 - 1) * loop.REFERENCE_PERIOD / state_time
    presets = loop.Presets(band=30, fine=64.0, dtarget=dtarget, kp=1.0, ki=0.01, fine_gain=2e-3,
                           state_time=state_time, path_offset=0.0)
    assert presets.lock_ratio() == pytest.approx(0.46)
    later = loop.Presets(**{**presets.__dict__, "path_offset": 20e-12})
    assert later.lock_ratio() == pytest.approx(0.455)
    earlier = loop.Presets(**{**presets.__dict__, "path_offset": -20e-12})
    assert earlier.lock_ratio() == pytest.approx(0.465)
