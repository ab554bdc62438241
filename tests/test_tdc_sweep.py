# TDC sweep bench tests
import pytest

from benches import tdc_sweep
from benchlib import spicerun


def test_sweep_step_known_answer():
    print("sweep step from the faster state time, in either order")
    assert tdc_sweep.sweep_step(32e-12, 40e-12) == pytest.approx(2e-12)
    assert tdc_sweep.sweep_step(40e-12, 32e-12) == pytest.approx(2e-12)
    assert tdc_sweep.sweep_step(32e-12, 40e-12, steps=8) == pytest.approx(4e-12)


def test_sweep_step_bad_input_fails():
    print("state times that are not positive")
    with pytest.raises(spicerun.SimError):
        tdc_sweep.sweep_step(float("nan"), 40e-12)
    with pytest.raises(spicerun.SimError):
        tdc_sweep.sweep_step(-1e-12, 40e-12)
    with pytest.raises(spicerun.SimError):
        tdc_sweep.sweep_step(32e-12, 40e-12, steps=0)


def test_refined_tin_known_answer_both_ways():
    print("correcting Tin from the trial run's advance, low and high")
    timing = tdc_sweep.Timing(period=0.8e-9, tin=0.6e-9, step=30e-12, samples=12, tst_forward=30e-12,
                              tst_backward=40e-12)
    target = 11 + 0.5 * 30e-12 / 40e-12
    per_second = 1 / 30e-12 + 1 / 40e-12
    low = tdc_sweep.refined_tin(timing, target - 0.25)
    high = tdc_sweep.refined_tin(timing, target + 0.25)
    assert low.tin == pytest.approx(0.6e-9 + 0.25 / per_second, rel=1e-12)
    assert high.tin == pytest.approx(0.6e-9 - 0.25 / per_second, rel=1e-12)
    assert low.period == timing.period and low.step == timing.step


def test_refined_tin_bad_advance_fails():
    timing = tdc_sweep.Timing(period=0.8e-9, tin=0.6e-9, step=30e-12, samples=12, tst_forward=30e-12,
                              tst_backward=40e-12)
    with pytest.raises(spicerun.SimError):
        tdc_sweep.refined_tin(timing, float("nan"))
    with pytest.raises(spicerun.SimError):
        tdc_sweep.refined_tin(timing, 16.0)
