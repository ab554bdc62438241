# Waveform measurement tests
import subprocess
import sys

import numpy as np
import pytest

from benchlib import measure
from benchlib import spicerun


def square(frequency, duty, span, step=1e-13, low=0.0, high=0.7, delay=0.0):
    """A clock with straight edges of 5 ps, sampled finely."""
    time = np.arange(0.0, span, step)
    phase = ((time - delay) * frequency) % 1.0
    value = np.where(phase < duty, high, low)
    # Soften each edge into a 5 ps ramp so crossings interpolate
    kernel = np.ones(50) / 50
    return time, np.convolve(value, kernel, mode="same")


def test_frequency_known_answer():
    print("frequency of a 4 GHz clock")
    time, value = square(4e9, 0.5, 5e-9)
    assert measure.frequency(time, value, 0.35) == pytest.approx(4e9, rel=1e-3)


def test_frequency_needs_periods():
    time, value = square(1e9, 0.5, 1.5e-9)
    with pytest.raises(measure.MeasureError):
        measure.frequency(time, value, 0.35)


def test_duty_unequal_and_swapped():
    print("duty of 30 % and 70 % clocks")
    time, value = square(2e9, 0.3, 6e-9)
    assert measure.duty(time, value, 0.35) == pytest.approx(0.3, abs=0.005)
    time, value = square(2e9, 0.7, 6e-9)
    assert measure.duty(time, value, 0.35) == pytest.approx(0.7, abs=0.005)


def test_crossings_edges_are_not_swapped():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    value = np.array([0.0, 1.0, 1.0, 0.0, 0.0])
    assert measure.crossings(time, value, 0.5, "rise") == pytest.approx([0.5])
    assert measure.crossings(time, value, 0.5, "fall") == pytest.approx([2.5])
    assert measure.crossings(time, value, 0.5, "both") == pytest.approx([0.5, 2.5])


def test_slew_known_answer():
    time = np.linspace(0.0, 100e-12, 1001)
    value = np.clip((time - 10e-12) / 50e-12, 0.0, 1.0) * 0.7
    assert measure.slews(time, value, 0.14, 0.56)[0] == pytest.approx(30e-12, rel=1e-3)


def test_power_known_answer():
    time = np.linspace(0.0, 1e-9, 101)
    current = np.full(time.size, 2e-3)
    assert measure.average_power(time, current, 0.7) == pytest.approx(1.4e-3)


def test_garbled_waveforms_fail():
    with pytest.raises(measure.MeasureError):
        measure.crossings([0.0, 1.0, 2.0], [0.0, 1.0], 0.5)
    with pytest.raises(measure.MeasureError):
        measure.crossings([0.0, 1.0], [0.0, float("nan")], 0.5)
    with pytest.raises(measure.MeasureError):
        measure.crossings([1.0, 0.0], [0.0, 1.0], 0.5)
    with pytest.raises(measure.MeasureError):
        measure.crossings([0.0, 1.0], [0.0, 1.0], 0.5, "up")


def test_read_table_rejects_garbage(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text("0 1 0 2\n1e-12 1.5 1e-12 2.5\n")
    time, (first, second) = spicerun.read_table(good, columns=2)
    assert time == pytest.approx([0.0, 1e-12])
    assert second == pytest.approx([2.0, 2.5])
    bad = tmp_path / "bad.txt"
    bad.write_text("0 1 0\n1 x 1\n")
    with pytest.raises(spicerun.SimError):
        spicerun.read_table(bad)
    with pytest.raises(spicerun.SimError):
        spicerun.read_table(tmp_path / "missing.txt")
    with pytest.raises(spicerun.SimError):
        spicerun.read_table(good, columns=3)


def test_log_checks():
    done = "tran analysis\nfoo = 1.0\n" + spicerun.FINISHED + "\n"
    assert spicerun.check_log(done) == done
    with pytest.raises(spicerun.SimError):
        spicerun.check_log("tran analysis\n")
    with pytest.raises(spicerun.SimError):
        spicerun.check_log("Error: no such vector v(x)\n" + spicerun.FINISHED)
    with pytest.raises(spicerun.SimError):
        spicerun.check_log("meas tran tper when v(a)=0.35 failed!\n" + spicerun.FINISHED)
    with pytest.raises(spicerun.SimError):
        spicerun.check_log("doAnalyses: TRAN:  Timestep too small\n" + spicerun.FINISHED)


def test_figure_rejects_non_finite(capsys):
    spicerun.figure("lock_cycles", 10)
    assert capsys.readouterr().out.strip() == "lock_cycles = 10"
    with pytest.raises(spicerun.SimError):
        spicerun.figure("power_mw", float("nan"))


def test_solvable_raises_only_tiny_resistors():
    text = "r1 a b 1e-05 $w=1\nR2 a b 10\nrx a b 0.0005\nc1 a b 1e-5\nXr1 a b cell\n"
    fixed = spicerun.solvable(text).split("\n")
    assert fixed[0].startswith("r1 a b 0.001 ")
    assert fixed[1] == "R2 a b 10"
    assert fixed[2] == "rx a b 0.001"
    assert fixed[3] == "c1 a b 1e-5"
    assert fixed[4] == "Xr1 a b cell"


def test_cpu_minutes_counts_a_finished_child():
    print("half a CPU second in a child process")
    before = spicerun.cpu_minutes()
    burn = "import time\nwhile time.process_time() < 0.5: pass"
    subprocess.run([sys.executable, "-c", burn], check=True)
    added = spicerun.cpu_minutes() - before
    assert 0.45 / 60 <= added <= 1.5 / 60
