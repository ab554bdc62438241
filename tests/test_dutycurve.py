# Duty curve measurement tests
import re

import numpy as np
import pytest

from benchlib import dcotune
from benchlib import dutycurve
from benchlib import spicerun

TARGET = 4.0e9
PERIOD = 1.0 / TARGET
VDD = 0.7


def clock(time, duty, start=0.0, period=PERIOD):
    """Trapezoid clock of the given duty with 5 ps edges, rising at start plus whole periods."""
    phase = ((time - start) / period) % 1.0
    edge = 5e-12 / period
    high = duty
    wave = np.where(phase < edge, phase / edge,
                    np.where(phase < high, 1.0, np.where(phase < high + edge, 1.0 - (phase - high) / edge, 0.0)))
    return VDD * wave


def stepped(time, codes, duties):
    """A clock whose duty follows each code's slot."""
    wave = np.zeros_like(time)
    for (start, stop), duty in zip(dutycurve.slots(codes, TARGET), duties):
        inside = (time >= start) & (time < stop)
        wave[inside] = clock(time[inside], duty)
    return wave


def test_slots_known_answer():
    print("slot lengths: 20 periods for the first code, 13 for each later one")
    windows = dutycurve.slots([10, 11, 12], TARGET)
    assert windows[0] == pytest.approx((0.0, 20 * PERIOD))
    assert windows[1] == pytest.approx((20 * PERIOD, 33 * PERIOD))
    assert windows[2] == pytest.approx((33 * PERIOD, 46 * PERIOD))


def test_slots_refuse_bad_codes():
    print("empty and out-of-range code lists must fail")
    with pytest.raises(dutycurve.CurveError):
        dutycurve.slots([], TARGET)
    with pytest.raises(dcotune.TuneError):
        dutycurve.slots([32, 64], TARGET)
    with pytest.raises(dcotune.TuneError):
        dutycurve.slots([-1], TARGET)


def test_line_sources_step_each_bit_at_its_slot():
    print("31 then 32: every line changes at the second slot; bit 5 rises and bits 0 to 4 fall")
    text = dutycurve.line_sources([31, 32], TARGET)
    moment = 20 * PERIOD
    duty5 = re.search(r"(?m)^Vduty5_source duty5_source 0 pwl\((.*)\)$", text).group(1).split()
    duty0 = re.search(r"(?m)^Vduty0_source duty0_source 0 pwl\((.*)\)$", text).group(1).split()
    assert duty5[1] == "{0*vdd}" and duty5[-1] == "{1*vdd}"
    assert duty0[1] == "{1*vdd}" and duty0[-1] == "{0*vdd}"
    assert float(duty5[2]) == pytest.approx(moment)
    assert float(duty5[4]) == pytest.approx(moment + dutycurve.LINE_EDGE)
    assert re.search(r"(?m)^Rduty3 duty3_source duty3 \{200\*rscale\}$", text)


def test_line_sources_hold_a_line_that_never_changes():
    print("bit 5 stays low from 0 to 1: a single level")
    text = dutycurve.line_sources([0, 1], TARGET)
    duty5 = re.search(r"(?m)^Vduty5_source duty5_source 0 pwl\((.*)\)$", text).group(1).split()
    assert duty5 == ["0.000000e+00", "{0*vdd}"]


def test_body_ties_the_dco_and_loads_the_tile():
    print("deck body: DCO with every control port, spine, 50 fF tile and band lines through resistors")
    text = dutycurve.body(20, 64, [30, 31], TARGET)
    assert f"xdco {dcotune.dco_ports()} clk_spine clk_div vdd_dco 0 dco" in text
    assert "Ctile clk_tile 0 {50f*cscale}" in text
    assert "Rfine6 fine6 vdd_dco {200*rscale}" in text
    assert "Rband0 band0 0 {200*rscale}" in text
    assert "wrdata duty.txt v(clk_spine) v(clk_tile)" in text
    assert re.search(r"(?m)^tran 1\.2500e-12 \S+ 0 1\.2500e-12 uic$", text)


def test_window_duty_known_answer_and_swapped_edge():
    print("a 30 % clock reads 30 %, and its complement 70 %")
    time = np.linspace(0, 12 * PERIOD, 24001)
    wave = clock(time, 0.3)
    assert dutycurve.window_duty(time, wave, VDD / 2, PERIOD, 11.5 * PERIOD) == pytest.approx(30.0, abs=0.05)
    assert dutycurve.window_duty(time, VDD - wave, VDD / 2, PERIOD, 11.5 * PERIOD) == pytest.approx(70.0, abs=0.05)


def test_window_duty_needs_eight_periods():
    print("a window of five periods must fail")
    time = np.linspace(0, 12 * PERIOD, 24001)
    with pytest.raises(dutycurve.CurveError):
        dutycurve.window_duty(time, clock(time, 0.5), VDD / 2, PERIOD, 6 * PERIOD)


def test_analyse_reads_each_code_from_a_run(tmp_path):
    print("three codes with 40, 50 and 60 % read back from a wrdata file")
    codes = [31, 32, 33]
    duties = [0.4, 0.5, 0.6]
    stop = dutycurve.slots(codes, TARGET)[-1][1]
    time = np.linspace(0, stop, 200001)
    tile = stepped(time, codes, duties)
    spine = VDD - tile
    columns = [time, spine, time, tile]
    for _ in dutycurve.REPEATER_INPUTS:
        columns += [time, tile]
    np.savetxt(tmp_path / "duty.txt", np.column_stack(columns))
    curve = dutycurve.analyse(tmp_path / "duty.txt", codes, TARGET, VDD)
    assert curve.tile == pytest.approx([40.0, 50.0, 60.0], abs=0.05)
    assert curve.spine == pytest.approx([60.0, 50.0, 40.0], abs=0.05)
    assert curve.frequency == pytest.approx(TARGET, rel=1e-3)
    assert curve.slews["rep1_in"] == pytest.approx(0.6 * 5e-12, rel=0.05)


def test_analyse_refuses_a_garbled_or_missing_file(tmp_path):
    print("a file of words, a file short of columns and no file must fail")
    (tmp_path / "words.txt").write_text("time clk_tile\nsoon high\n")
    with pytest.raises(spicerun.SimError):
        dutycurve.analyse(tmp_path / "words.txt", [32], TARGET, VDD)
    np.savetxt(tmp_path / "short.txt", np.column_stack([np.arange(4.0)] * 4))
    with pytest.raises(spicerun.SimError):
        dutycurve.analyse(tmp_path / "short.txt", [32], TARGET, VDD)
    with pytest.raises(spicerun.SimError):
        dutycurve.analyse(tmp_path / "none.txt", [32], TARGET, VDD)


def test_analyse_refuses_a_ring_that_did_not_start(tmp_path):
    print("a flat clk_tile must fail")
    time = np.linspace(0, 30 * PERIOD, 3001)
    flat = np.zeros_like(time)
    np.savetxt(tmp_path / "duty.txt", np.column_stack([time, flat] * len(dutycurve.VECTORS)))
    with pytest.raises(dutycurve.CurveError):
        dutycurve.analyse(tmp_path / "duty.txt", [32], TARGET, VDD)


def test_summary_known_answer_in_both_orders():
    print("range, largest step and monotonicity, codes given up and down")
    codes = [10, 11, 12, 13]
    duties = [40.0, 40.4, 41.2, 41.5]
    for order in (slice(None), slice(None, None, -1)):
        found = dutycurve.summary(codes[order], duties[order])
        assert found["low"] == pytest.approx(40.0)
        assert found["high"] == pytest.approx(41.5)
        assert found["largest_step"] == pytest.approx(0.8)
        assert found["monotonic"]


def test_summary_sees_a_falling_step_and_gaps():
    print("a step down is not monotonic and counts by its size; missing codes must fail")
    found = dutycurve.summary([0, 1, 2], [40.0, 41.0, 39.5])
    assert not found["monotonic"]
    assert found["largest_step"] == pytest.approx(1.5)
    with pytest.raises(dutycurve.CurveError):
        dutycurve.summary([0, 2], [40.0, 41.0])


def test_body_takes_a_coarser_step_and_refuses_too_coarse_a_one():
    print("deck body at 100 steps a period; 49 steps must fail")
    text = dutycurve.body(20, 64, [30, 31], TARGET, steps_per_period=100)
    assert re.search(r"(?m)^tran 2\.5000e-12 \S+ 0 2\.5000e-12 uic$", text)
    with pytest.raises(dutycurve.CurveError):
        dutycurve.body(20, 64, [30, 31], TARGET, steps_per_period=49)
