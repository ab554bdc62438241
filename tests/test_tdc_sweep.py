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
