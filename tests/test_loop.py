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
