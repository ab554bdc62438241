"""IRO ring noise measurements."""

import math

import numpy as np
import pytest

from benchlib import ironoise
from benchlib import measure
from benchlib import spicerun

ROOT = ironoise.spicerun.ROOT
PHASES = 2 * math.pi * np.arange(32) / 32


def tdc_text():
    return (ROOT / "spice" / "tdc.sp").read_text()


def test_ring_lines_take_the_tdc_ring():
    print("ironoise: ring lines from the TDC netlist", flush=True)
    lines = ironoise.ring_lines(tdc_text()).splitlines()
    assert len(lines) == 1 + 2 * ironoise.STAGES
    assert lines[0].startswith("xmode fwd fwdb")
    assert "xst3 n2 n0 n4 n6 n3 vdd_a vss_a vdd_b vss_b vdd vss iro_stage" in lines
    assert sum(line.endswith("tdc_sampler") for line in lines) == ironoise.STAGES


def test_ring_lines_fail_on_a_missing_stage():
    text = "\n".join(line for line in tdc_text().splitlines() if not line.startswith("xst7 "))
    with pytest.raises(ironoise.RingNoiseError, match="10 ring stages"):
        ironoise.ring_lines(text)
    with pytest.raises(ironoise.RingNoiseError):
        ironoise.ring_lines("")


def test_noise_deck_holds_one_forward_stage():
    body = ironoise.noise_deck(tdc_text(), [0.1, 0.2], [0.3, 0.4], [0.5, 0.6], 1e3, 1e9, 10, 1000)
    assert "xst0 near_in far_in back_near back_far stage_out vdd_a vss_a vdd_b vss_b vdd vss iro_stage" in body
    assert "Vfwd fwd 0 {vdd}" in body and "Vfwdb fwdb 0 0" in body
    assert body.count("noise v(sense) Vnear") == 2
    assert "alter Vfar dc = 0.400000" in body and "alter Vhold dc = 0.600000" in body


def test_coefficients_by_hand():
    """A flat ISF of 2e13 rad/C on 11 nodes with 1e-23 A^2/Hz each gives 11 * 4e26 * 1e-23 = 4.4e4 rad^2 Hz.
    An ISF of +g for half the period and -g for the other, with flat flicker K, has a mean of zero, but each lobe
    gives (g sqrt(K)/2)^2, so the two add to 11 g^2 K/2 = 2.2e12 rad^2 Hz^2 for K = 1e-15 A^2."""
    print("ironoise: noise coefficients from a known ISF", flush=True)
    flat = np.full(PHASES.size, 2e13)
    thermal, flicker = ironoise.coefficients(PHASES, flat, [0.0, math.pi], [1e-23, 1e-23], [0.0, 0.0])
    assert thermal == pytest.approx(4.4e4, rel=1e-9)
    assert flicker == 0.0

    lobes = np.where(PHASES < math.pi, 2e13, -2e13)
    thermal, flicker = ironoise.coefficients(PHASES, lobes, [0.0, math.pi], [1e-23, 1e-23], [1e-15, 1e-15])
    assert thermal == pytest.approx(4.4e4, rel=1e-9)
    assert flicker == pytest.approx(2.2e12, rel=0.05)

    # Flicker only where the ISF is negative leaves that lobe alone, wherever it lies in the list
    noise_phases = np.array([0.0, 0.5, 1.0, 1.5]) * math.pi
    only_fall = ironoise.coefficients(PHASES, lobes, noise_phases, [1e-23] * 4, [0.0, 0.0, 4e-15, 4e-15])[1]
    only_rise = ironoise.coefficients(PHASES, -lobes, noise_phases, [1e-23] * 4, [0.0, 0.0, 4e-15, 4e-15])[1]
    assert only_fall == pytest.approx(only_rise, rel=1e-9)
    assert 0 < only_fall < 2.2e12 * 4


def test_coefficients_reject_garbled_input():
    flat = np.full(PHASES.size, 2e13)
    with pytest.raises(ironoise.RingNoiseError):
        ironoise.coefficients(PHASES, flat, [0.0], [1e-23], [0.0])
    with pytest.raises(ironoise.RingNoiseError):
        ironoise.coefficients(PHASES, flat, [0.0, math.pi], [1e-23, -1e-23], [0.0, 0.0])
    garbled = flat.copy()
    garbled[3] = np.nan
    with pytest.raises(ironoise.RingNoiseError):
        ironoise.coefficients(PHASES, garbled, [0.0, math.pi], [1e-23, 1e-23], [0.0, 0.0])


def test_period_jitter_and_phase_noise_by_hand():
    """A white coefficient of 3.723e4 rad^2 Hz at 1.3733 GHz wanders 1 ps in 4 ns. It puts L(1 MHz) at
    10 log(3.723e4/(2 pi 1e6)^2/2) = -93.27 dBc/Hz, and at 0.16 mW the figure of merit is
    -93.27 - 20 log(1373.3) - 7.96 = -164.0 dBc/Hz."""
    assert ironoise.period_jitter(3.723e4, 1.3733e9, 4e-9) == pytest.approx(1e-12, rel=1e-3, abs=0)
    level = ironoise.phase_noise_dbc(3.723e4, 0.0, 1e6)
    assert level == pytest.approx(-93.27, abs=0.01)
    assert ironoise.phase_noise_dbc(3.723e4, 3.723e10, 1e6) == pytest.approx(level + 3.01, abs=0.01)
    assert ironoise.figure_of_merit(level, 1.3733e9, 1e6, 0.16e-3) == pytest.approx(-164.0, abs=0.05)
    with pytest.raises(ironoise.RingNoiseError):
        ironoise.period_jitter(-1.0, 1.3733e9, 4e-9)
    with pytest.raises(ironoise.RingNoiseError):
        ironoise.phase_noise_dbc(0.0, 0.0, 1e6)
    with pytest.raises(ironoise.RingNoiseError):
        ironoise.figure_of_merit(level, 1.3733e9, 1e6, 0.0)


def test_read_noise_fits_each_point(tmp_path):
    frequency = np.geomspace(1e3, 1e9, 61)
    for index, (white, flicker) in enumerate([(1e-23, 5e-18), (2e-23, 1e-17)]):
        density = np.sqrt(white + flicker / frequency)
        np.savetxt(tmp_path / f"point{index}.txt", np.column_stack((frequency, density)))
    white, flicker = ironoise.read_noise(tmp_path, 2, 1e3, 1e9)
    assert white == pytest.approx([1e-23, 2e-23], rel=1e-6, abs=0)
    assert flicker == pytest.approx([5e-18, 1e-17], rel=1e-6, abs=0)

    # A missing point and a garbled one fail
    with pytest.raises(spicerun.SimError):
        ironoise.read_noise(tmp_path, 3, 1e3, 1e9)
    (tmp_path / "point1.txt").write_text("1e3 nan\n1e4 oops\n")
    with pytest.raises((spicerun.SimError, measure.MeasureError)):
        ironoise.read_noise(tmp_path, 2, 1e3, 1e9)


def test_supply_current_and_edges():
    time = np.linspace(0, 1e-9, 1001)
    current = np.where(time < 0.5e-9, 100e-6, 300e-6)
    assert ironoise.supply_current(time, current, 0.5e-9, 1e-9) == pytest.approx(300e-6, rel=1e-3)
    with pytest.raises(ironoise.RingNoiseError):
        ironoise.supply_current(time, current, 2e-9, 3e-9)
    waves = [0.35 + 0.35 * np.sin(2 * math.pi * time / 0.25e-9 + index) for index in range(2)]
    series = ironoise.node_edges(time, waves, 0.35)
    assert len(series) == 4
    assert np.diff(series[0]) == pytest.approx([0.25e-9] * (series[0].size - 1), rel=1e-3)
    with pytest.raises(ironoise.RingNoiseError):
        ironoise.node_edges(time, [np.zeros(time.size)], 0.35)
