# Duty-cycle detector measurement tests
import re
from pathlib import Path

import numpy as np
import pytest

from benchlib import dccdetect
from benchlib import measure
from benchlib import spicerun

ROOT = Path(__file__).resolve().parent.parent
VDD = 0.7
FREQUENCY = 1e9
STEP = 2e-12


def clock(frequency=FREQUENCY):
    """Samples of the source that dccdetect.source_pwl describes."""
    numbers = np.array(dccdetect.source_pwl(frequency, VDD).split(), dtype=float)
    corners, levels = numbers[0::2], numbers[1::2]
    time = np.arange(0.0, dccdetect.stop_seconds(), STEP)
    return time, np.interp(time, corners, levels)


def decision(time, threshold_pct, lag_seconds, sign=1):
    """A detector output that is high while the duty, lag_seconds earlier, lies above the threshold."""
    above = dccdetect.ramp_duty(time - lag_seconds) > threshold_pct
    above &= time > dccdetect.AZ_SECONDS
    if sign < 0:
        above = ~above & (time > dccdetect.AZ_SECONDS)
    return np.where(above, VDD, 0.0)


def test_source_duty_follows_the_ramp():
    print("per-period duty of the source against the ramp")
    time, wave = clock()
    centres, duties = dccdetect.period_duties(time, wave, VDD)
    assert duties == pytest.approx(dccdetect.ramp_duty(centres), abs=0.02)
    assert duties.max() == pytest.approx(dccdetect.HIGH_PCT, abs=0.1)
    rising = centres < dccdetect.RAMP_START_SECONDS + dccdetect.RAMP_SECONDS
    slope = np.polyfit(centres[rising] * 1e9, duties[rising], 1)[0]
    assert slope == pytest.approx(0.2, abs=0.005)


def test_threshold_known_answer():
    print("threshold 50.3 % behind a 5 ns lag")
    time, wave = clock()
    found = dccdetect.flip_threshold(time, wave, decision(time, 50.3, 5e-9), VDD)
    slope = (dccdetect.HIGH_PCT - dccdetect.LOW_PCT) / (dccdetect.RAMP_SECONDS * 1e9)
    assert found["threshold_pct"] == pytest.approx(50.3, abs=0.02)
    assert found["lag_pct"] == pytest.approx(5 * slope, abs=0.02)
    assert found["up_pct"] > found["down_pct"]


def test_threshold_below_half_and_no_lag():
    print("threshold 49.6 % with no lag")
    time, wave = clock()
    found = dccdetect.flip_threshold(time, wave, decision(time, 49.6, 0.0), VDD)
    assert found["threshold_pct"] == pytest.approx(49.6, abs=0.02)
    assert found["lag_pct"] == pytest.approx(0.0, abs=0.02)


def test_swapped_sign_fails():
    print("a detector that is high below 50 % fails")
    time, wave = clock()
    with pytest.raises(dccdetect.DetectError):
        dccdetect.flip_threshold(time, wave, decision(time, 50.0, 2e-9, sign=-1), VDD)


def test_threshold_outside_the_sweep_fails():
    print("a detector that never rises fails")
    time, wave = clock()
    with pytest.raises(dccdetect.DetectError, match="never rose"):
        dccdetect.flip_threshold(time, wave, np.zeros_like(time), VDD)


def test_chatter_fails():
    print("a detector that flips twice on one ramp fails")
    time, wave = clock()
    output = decision(time, 50.0, 2e-9)
    first = np.nonzero(output > 0)[0][0]
    output[first + 200:first + 300] = 0.0
    with pytest.raises(dccdetect.DetectError, match="not once each"):
        dccdetect.flip_threshold(time, wave, output, VDD)


def test_garbled_waveforms_fail():
    print("unequal lengths, a NaN and a missing supply fail")
    time, wave = clock()
    output = decision(time, 50.0, 2e-9)
    with pytest.raises(measure.MeasureError):
        dccdetect.flip_threshold(time, wave, output[:-1], VDD)
    broken = wave.copy()
    broken[100] = np.nan
    with pytest.raises(measure.MeasureError):
        dccdetect.flip_threshold(time, broken, output, VDD)
    with pytest.raises(dccdetect.DetectError):
        dccdetect.flip_threshold(time, wave, output, float("nan"))


def test_missing_and_garbled_table_fail(tmp_path):
    print("a missing table and one of words fail")
    with pytest.raises(spicerun.SimError):
        spicerun.read_table(tmp_path / "detect.txt", columns=2)
    (tmp_path / "detect.txt").write_text("0 0.1 0 0\nnot numbers here\n")
    with pytest.raises(spicerun.SimError):
        spicerun.read_table(tmp_path / "detect.txt", columns=2)


def test_threshold_needs_the_signoff_environment(monkeypatch):
    print("a run outside signoff fails")
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(spicerun.SimError):
        dccdetect.threshold(4e9)


def test_residual_in_either_order():
    print("the worst threshold wins whichever comes first")
    assert dccdetect.residual([50.2, 49.6]) == pytest.approx(0.4)
    assert dccdetect.residual([49.6, 50.2]) == pytest.approx(0.4)
    assert dccdetect.residual([50.05]) == pytest.approx(0.05)


def test_residual_rejects_bad_values():
    print("no thresholds, a NaN or a fraction in place of a percentage fail")
    for values in ([], [50.0, float("nan")], [0.0, 50.0]):
        with pytest.raises(dccdetect.DetectError):
            dccdetect.residual(values)


def test_filter_poles_at_most_90_mhz():
    print("poles of the detector's filters at every corner")
    text = (ROOT / "cells" / "dcc_detect.sch").read_text()
    values = {name: float(number) for name, number in
              re.findall(r"name=(\w+)(?: m=1)? value=\\\{([0-9.e+-]+)\*[rc]scale\\\}", text)}
    for name in ("R1c", "C1c", "R2c", "C2c", "Rtop", "Rbot", "C1r", "R2r", "C2r"):
        assert name in values, f"{name} missing from the schematic"
    assert values["Rtop"] * values["Rbot"] / (values["Rtop"] + values["Rbot"]) == pytest.approx(values["R1c"])
    assert (values["C1r"], values["R2r"], values["C2r"]) == (values["C1c"], values["R2c"], values["C2c"])
    for rscale, cscale in ((1.0, 1.0), (1.2, 1.2), (0.8, 0.8)):
        r1, c1 = values["R1c"] * rscale, values["C1c"] * cscale
        r2, c2 = values["R2c"] * rscale, values["C2c"] * cscale
        poles = np.roots([r1 * c1 * r2 * c2, r1 * c1 + r2 * c2 + r1 * c2, 1.0])
        highest = np.max(np.abs(poles)) / (2 * np.pi)
        print(f"  rscale {rscale}, cscale {cscale}: poles {np.sort(np.abs(poles)) / 2 / np.pi / 1e6} MHz")
        assert highest <= 90e6


def test_reference_settled_or_not():
    print("a reference 0.1 mV off passes, one 1 mV off or ending early fails")
    time = np.linspace(0.0, 20e-9, 201)
    assert dccdetect.check_reference(time, np.full(time.size, 0.3501), VDD) == pytest.approx(1e-4)
    with pytest.raises(dccdetect.DetectError, match="from vdd/2"):
        dccdetect.check_reference(time, np.full(time.size, 0.349), VDD)
    with pytest.raises(dccdetect.DetectError, match="from vdd/2"):
        dccdetect.check_reference(time, np.full(time.size, 0.351), VDD)
    with pytest.raises(dccdetect.DetectError):
        dccdetect.check_reference(time[:20], np.full(20, 0.35), VDD)
