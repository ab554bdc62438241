# Tests of the stage noise measurements
import math

import numpy as np
import pytest

from benchlib import measure
from benchlib import stagenoise

PERIOD = 250e-12


def test_bias_points_follow_the_waves():
    print("checking the bias points against two sine waves")
    time = np.linspace(0, 2e-9, 20001)
    reference = 0.5e-9
    stage_out = 0.35 + 0.35 * np.sin(2 * math.pi * (time - reference) / PERIOD)
    stage_in = 0.35 - 0.35 * np.sin(2 * math.pi * (time - reference) / PERIOD + 0.6)
    phases, inputs, outputs = stagenoise.bias_points(time, stage_in, stage_out, reference, PERIOD, 10)
    assert phases == pytest.approx(2 * math.pi * np.arange(10) / 10)
    assert outputs == pytest.approx(0.35 + 0.35 * np.sin(phases), abs=1e-4)
    assert inputs == pytest.approx(0.35 - 0.35 * np.sin(phases + 0.6), abs=1e-4)
    with pytest.raises(measure.MeasureError):
        stagenoise.bias_points(time, stage_in, stage_out, 1.9e-9, PERIOD, 10)


def test_fit_recovers_white_and_flicker():
    print("checking the white and 1/f fit")
    frequency = np.geomspace(1e3, 1e9, 61)
    white, flicker = 1.4e-22, 1.0e-17
    found = stagenoise.fit(frequency, white + flicker / frequency)
    assert found[0] == pytest.approx(white, rel=1e-6)
    assert found[1] == pytest.approx(flicker, rel=1e-6)

    # A larger flicker part with a smaller floor is told apart
    other = stagenoise.fit(frequency, 0.5 * white + 4 * flicker / frequency)
    assert other[0] == pytest.approx(0.5 * white, rel=1e-6)
    assert other[1] == pytest.approx(4 * flicker, rel=1e-6)


def test_fit_ignores_points_outside_the_band():
    frequency = np.geomspace(1e2, 1e10, 81)
    density = 1e-22 + 1e-17 / frequency
    density[frequency > 2e9] *= 3
    found = stagenoise.fit(frequency, density)
    assert found[0] == pytest.approx(1e-22, rel=1e-6)


def test_fit_rejects_no_noise_wrong_shape_and_garbage():
    frequency = np.geomspace(1e3, 1e9, 61)
    with pytest.raises(measure.MeasureError, match="no noise"):
        stagenoise.fit(frequency, np.zeros(frequency.size))
    with pytest.raises(measure.MeasureError):
        stagenoise.fit(frequency, 1e-22 + 1e-10 / frequency ** 2)
    garbled = 1e-22 + 1e-17 / frequency
    garbled[5] = np.nan
    with pytest.raises(measure.MeasureError):
        stagenoise.fit(frequency, garbled)
    with pytest.raises(measure.MeasureError):
        stagenoise.fit(frequency[:3], np.ones(3))


def test_outliers_find_a_bad_operating_point():
    print("checking the outlier test of the stage noise's bias points")
    spread = [2.1e-22, 4.0e-22, 6.0e-22, 3.3e-22, 2.4e-22]
    assert stagenoise.outliers(spread) == []
    # A point at 3e4 times the others is found wherever it lies, first or last
    assert stagenoise.outliers([1.65e-17] + spread) == [0]
    assert stagenoise.outliers(spread + [1.65e-17]) == [5]
    # Two bad points are both found
    assert stagenoise.outliers(spread + [1.0, 1.0], factor=100) == [5, 6]
    # Only a point above the factor is flagged: 0.9 and 1.1 times the limit
    near = [1.0e-22] * 5
    assert stagenoise.outliers(near + [0.9e-20], factor=100) == []
    assert stagenoise.outliers(near + [1.1e-20], factor=100) == [5]
    for garbled in ([], [1e-22, 2e-22], [1e-22, float("nan"), 2e-22], [1e-22, -2e-22, 3e-22], [1e-22, 0.0, 2e-22]):
        with pytest.raises(measure.MeasureError):
            stagenoise.outliers(garbled)


NETLIST = """* cells
.subckt other a b vdd vss
NMP1 b a vdd vdd pmos_rvt l=20n nfin=2
.ends other
.subckt dco_stage in out vdd vss
NMPB out in vdd vdd pmos_rvt l=40n nfin=109
NMNB out in vss vss nmos_rvt l=40n nfin=82
CP0 pull0 vss 1f
.ends dco_stage
"""


def test_stage_devices_come_from_their_own_cell():
    print("checking the device names of the stage cell")
    assert stagenoise.stage_devices(NETLIST, "dco_stage") == ["nmpb", "nmnb"]
    assert stagenoise.stage_devices(NETLIST.upper(), "DCO_STAGE") == ["nmpb", "nmnb"]
    with pytest.raises(measure.MeasureError):
        stagenoise.stage_devices(NETLIST, "dco_outbuf")
    with pytest.raises(measure.MeasureError):
        stagenoise.stage_devices(".subckt dco_stage in out\nCP0 in out 1f\n.ends\n", "dco_stage")


def test_device_flicker_reads_k_of_each_device():
    """Two devices of K = 1e-17 and 4e-17 A^2 give those values back; a density that falls as 1/f^2 departs
    from 1/f by far more than the fit's tolerance."""
    print("checking each device's flicker coefficient")
    frequency = np.geomspace(1e3, 1e9, 61)
    densities = np.array([1e-17 / frequency, 4e-17 / frequency, 1e-14 / frequency ** 2])
    flicker, spread = stagenoise.device_flicker(frequency, densities)
    assert flicker[:2] == pytest.approx([1e-17, 4e-17], rel=1e-9)
    assert spread[:2] == pytest.approx([0.0, 0.0], abs=1e-9)
    assert spread[2] > 1.0
    for garbled in (densities[:, :30], -densities, np.where(densities > 1e-21, np.nan, densities)):
        with pytest.raises(measure.MeasureError):
            stagenoise.device_flicker(frequency, garbled)
    with pytest.raises(measure.MeasureError):
        stagenoise.device_flicker(frequency[:3], densities[:, :3])


def test_significant_devices_keep_their_order_and_drop_the_quiet():
    print("checking which devices' flicker is kept")
    names = ["xstage.nmpb", "xstage.nmnb", "xload.nmnb"]
    flicker = np.array([[3e-16, 1e-28, 1e-26], [1e-28, 5e-16, 2e-26]])
    spread = np.zeros_like(flicker)
    kept = stagenoise.significant_devices(names, flicker, spread)
    assert [name for name, _ in kept] == ["xstage.nmpb", "xstage.nmnb"]
    assert kept[1][1] == pytest.approx([1e-28, 5e-16])

    # The same in the other order
    kept = stagenoise.significant_devices(names[::-1], flicker[:, ::-1], spread)
    assert [name for name, _ in kept] == ["xstage.nmnb", "xstage.nmpb"]

    # A share of 1e-6 of the largest point, 5e-16: 4e-22 is dropped, 6e-22 kept
    flicker[0, 2] = 4e-22
    assert len(stagenoise.significant_devices(names, flicker, spread)) == 2
    flicker[0, 2] = 6e-22
    assert len(stagenoise.significant_devices(names, flicker, spread)) == 3

    # A kept device whose density is not 1/f fails; a dropped one does not matter
    spread[1, 1] = 0.3
    with pytest.raises(measure.MeasureError, match="xstage.nmnb"):
        stagenoise.significant_devices(names, flicker, spread)
    spread[1, 1] = 0.0
    flicker[0, 2] = 1e-26
    spread[0, 2] = 5.0
    assert len(stagenoise.significant_devices(names, flicker, spread)) == 2
    with pytest.raises(measure.MeasureError):
        stagenoise.significant_devices(names[:2], flicker, spread)
    with pytest.raises(measure.MeasureError):
        stagenoise.significant_devices(names, np.zeros_like(flicker), spread)


def write_point(folder, index, frequency, white, flickers):
    total = white + sum(flickers) / frequency
    np.savetxt(folder / f"point{index}.txt", np.column_stack((frequency, np.sqrt(total))))
    columns = []
    for value in flickers:
        columns += [frequency, np.sqrt(value / frequency)]
    np.savetxt(folder / f"flicker{index}.txt", np.column_stack(columns))


def test_bench_reads_the_flicker_of_each_device(tmp_path):
    """A pull-up of 3e-16 at the first point and a pull-down of 5e-16 at the second come back as two devices whose
    flicker adds up to the stage's fitted total."""
    from benches import model as bench
    from benchlib import spicerun

    print("checking the model bench's reading of the stage noise by device")
    frequency = np.geomspace(1e3, 1e9, 61)
    names = ["xstage.nmpb", "xstage.nmnb", "xload.nmnb"]
    write_point(tmp_path, 0, frequency, 2e-22, [3e-16, 1e-28, 1e-27])
    write_point(tmp_path, 1, frequency, 4e-22, [1e-28, 5e-16, 1e-27])
    white, flicker, devices = bench.read_noise(tmp_path, 2, names)
    assert white == pytest.approx([2e-22, 4e-22], rel=1e-4)
    assert flicker == pytest.approx([3e-16, 5e-16], rel=1e-4)
    assert [device.name for device in devices] == ["xstage.nmpb", "xstage.nmnb"]
    assert devices[0].flicker == pytest.approx([3e-16, 1e-28], rel=1e-6)
    assert devices[1].flicker == pytest.approx([1e-28, 5e-16], rel=1e-6)

    # The wrong count of devices, other frequencies or a missing file fail
    with pytest.raises(spicerun.SimError):
        bench.read_noise(tmp_path, 2, names[:2])
    write_point(tmp_path, 1, frequency * 1.01, 4e-22, [1e-28, 5e-16, 1e-27])
    (tmp_path / "flicker1.txt").rename(tmp_path / "shifted.txt")
    write_point(tmp_path, 1, frequency, 4e-22, [1e-28, 5e-16, 1e-27])
    (tmp_path / "shifted.txt").replace(tmp_path / "flicker1.txt")
    with pytest.raises(measure.MeasureError, match="different frequencies"):
        bench.read_noise(tmp_path, 2, names)
    (tmp_path / "flicker1.txt").unlink()
    with pytest.raises(spicerun.SimError):
        bench.read_noise(tmp_path, 2, names)
