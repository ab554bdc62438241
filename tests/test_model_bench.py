# Tests of the model bench's own parts
import re

import numpy as np
import pytest

from benchlib import dcotune
from benchlib import measure
from benchlib import spicerun
from benchlib import tdccode
from benches import model as bench


def test_band_step_from_both_neighbours():
    print("checking the band gain from the neighbouring bands")
    found = {38: 3.90e9, 39: 4.00e9, 40: 4.12e9}
    assert bench.band_step(found, 39) == pytest.approx(0.11e9 / 4.0e9)
    assert bench.band_step({39: 4.0e9, 40: 4.12e9}, 39) == pytest.approx(0.03)
    assert bench.band_step({38: 3.90e9, 39: 4.0e9}, 39) == pytest.approx(0.025)


def test_band_step_rejects_a_falling_band_or_a_lone_band():
    with pytest.raises(measure.MeasureError):
        bench.band_step({38: 4.10e9, 39: 4.00e9, 40: 3.92e9}, 39)
    with pytest.raises(measure.MeasureError):
        bench.band_step({39: 4.0e9}, 39)
    with pytest.raises(measure.MeasureError):
        bench.band_step({38: 3.9e9, 40: 4.1e9}, 39)


def test_first_stop_skips_the_start_up_edge():
    print("checking the first steady Stop")
    clock = 0.12e-9 + 250e-12 * np.arange(40)
    stops = np.array([0.036e-9, clock[16] + 35e-12, clock[32] + 35e-12])
    assert bench.first_stop(stops, clock) == pytest.approx(clock[16] + 35e-12)
    with pytest.raises(measure.MeasureError):
        bench.first_stop(np.array([0.036e-9, clock[16] + 35e-12, clock[30] + 35e-12]), clock)


def test_scaled_supply_moves_every_rail_and_code_line():
    body = dcotune.sweep_body([(39, 65)], dcotune.LOOP_LOADS)
    scaled = bench.scaled_supply(body, 1.02)
    assert "{vdd}" not in scaled
    assert "Vdco vdd_dco 0 {vdd*1.020000}" in scaled
    assert "Vload vdd_load 0 {vdd*1.020000}" in scaled
    assert scaled.count("{vdd*1.020000}") == body.count("{vdd}")


def test_code_sources_set_the_code():
    text = bench.code_sources(39, 65)
    levels = dict(re.findall(r"(?m)^V(\w+) \w+ 0 (\S+)$", text))
    assert [levels[f"band{bit}"] != "0" for bit in range(6)] == [bool((39 >> bit) & 1) for bit in range(6)]
    assert [levels[f"fine{bit}"] != "0" for bit in range(7)] == [bool((65 >> bit) & 1) for bit in range(7)]


def test_kick_plan_spreads_alternating_kicks_over_the_period():
    period, centres, charges, end = bench.kick_plan(4.0e9)
    assert period == pytest.approx(250e-12)
    assert centres.size == bench.KICKS and charges.size == bench.KICKS
    assert centres[0] == pytest.approx(bench.FIRST_KICK)
    assert end > centres[-1] + bench.KICK_SPACING * period
    assert np.sum(charges > 0) == np.sum(charges < 0)
    phases = ((centres - centres[0]) / period) % 1
    assert np.max(np.diff(np.sort(phases))) == pytest.approx(1 / bench.KICKS)
    assert np.all(np.diff(np.sign(charges[np.argsort(phases)])) != 0)


def test_noise_body_reads_each_spectrum_from_its_own_plot():
    print("checking the noise deck's plot numbering")
    text = bench.noise_body(39, 65, [0.1, 0.2, 0.3], [0.6, 0.5, 0.4], ["nmpb", "nmnb"])
    plots = re.findall(r"setplot noise(\d+)", text)
    assert plots == ["1", "3", "5"]
    assert re.findall(r"noise v\(sense\) Vin dec \S+ \S+ \S+ (\d+)", text) == ["1", "1", "1"]
    flicker = re.findall(r"wrdata flicker(\d)\.txt (.*)", text)
    assert [index for index, _ in flicker] == ["0", "1", "2"]
    assert flicker[0][1].split() == ["onoise_n.xstage.nmpb_1overf", "onoise_n.xstage.nmnb_1overf",
                                     "onoise_n.xload.nmpb_1overf", "onoise_n.xload.nmnb_1overf"]
    assert re.findall(r"alter Vin dc = (\S+)", text) == ["0.100000", "0.200000", "0.300000"]
    assert re.findall(r"alter Vhold dc = (\S+)", text) == ["0.600000", "0.500000", "0.400000"]
    assert "klu" not in text.lower()


def test_tdc_deck_drives_the_pins_as_the_loop_does():
    print("checking the TDC deck's drivers, ring start and early stop")
    text = bench.tdc_body(bench.reference_pulses(2.3e-9), 5, 12e-9, 0.7)
    assert re.search(r"(?m)^xstart_buffer vss vdd reference start BUFx4_ASAP7_75t_R$", text)
    assert re.search(r"(?m)^Rreference reference_source reference \{50\*rscale\}$", text)
    assert re.search(r"(?m)^xdivider clk_div vss vss vss vss vdd divider_out vdd vss div$", text)
    assert re.search(r"(?m)^xstop_buffer vss vdd divider_out stop BUFx4_ASAP7_75t_R$", text)
    assert re.search(r"(?m)^xclock_buffer clock clk_div vdd vss dco_outbuf$", text)
    assert "stop when" not in text
    levels = [float(value) for value in re.findall(r"v\(xtdc\.n\d+\)=(\S+)", text)]
    assert [int(level > 0.35) for level in levels] == tdccode.phase_word(5)
    early = bench.tdc_body(bench.reference_edge(1e-9), 0, 8e-9, 0.7, first_stop_after=1e-9)
    assert "stop when v(stop_gate) > 0.3500" in early
    assert early.index("stop when") < early.index("tran ")


def test_ring_state_for_lands_the_sample_in_the_wanted_state():
    print("checking the ring's start state for a readable first sample")
    state_time = 36e-12
    moments = 0.3e-9 + state_time * np.arange(40)
    positions = -np.arange(40)
    moment = 2.2e-9
    position = positions[-1] + 1 - (moment - moments[-1]) / state_time
    for wanted in (7.0, 18.0):
        state = bench.ring_state_for(moments, positions, 0.3e-9, 2e-9, moment, wanted)
        assert (position + state - wanted + 0.5) % 22 == pytest.approx(0.5, abs=0.5)
    with pytest.raises(measure.MeasureError):
        bench.ring_state_for(moments, -positions, 0.3e-9, 2e-9, moment, 7.0)


def write_waves(path, time, waves):
    columns = []
    for wave in waves:
        columns += [time, wave]
    np.savetxt(path, np.column_stack(columns))


def ring_waves(time, phase):
    """clk_spine and the five ring nodes of an ideal oscillator, ring3 rising where the phase is a whole turn, and
    the ring's supply current, 3.8 mA drawn with a ripple at twice the frequency."""
    clock = 0.35 * (1 + np.sin(phase - 0.4))
    ring = [0.35 * (1 + np.sin(phase + 2 * np.pi * (3 - index) * 2 / 5)) for index in range(1, 6)]
    current = -3.8e-3 - 1.5e-3 * np.sin(2 * phase + 0.3)
    return [clock] + ring + [current]


def test_read_free_gives_the_dc_sensitivity_and_bias_points(tmp_path):
    print("checking the free-running run's reader on an ideal oscillator")
    frequency, sensitivity = 4.0e9, 1.2e11
    shift = sensitivity * bench.DC_CURRENT / (2 * np.pi)
    hold = bench.DC_HOLD_PERIODS / bench.TARGET
    step = 0.5e-12
    time = np.arange(0, bench.FREE_LEAD + bench.DC_LEVELS * hold + 0.05e-9, step)
    index = np.floor((time - bench.FREE_LEAD) / hold)
    level = np.where(time < bench.FREE_LEAD, 0.0, np.where(index % 2 == 0, shift, -shift))
    drift = -3e5 * (1 - np.exp(-time / 3e-9))
    phase = 2 * np.pi * np.cumsum(frequency + level + drift) * step
    folder = tmp_path / "free"
    folder.mkdir()
    write_waves(folder / "oscillator.txt", time, ring_waves(time, phase))
    free, dc, (phases, inputs, outputs), ring_current = bench.read_free(folder, 0.7)
    assert ring_current == pytest.approx(3.8e-3, rel=2e-3)
    assert free == pytest.approx(frequency - 3e5 * (1 - np.exp(-1.9e-9 / 3e-9)), rel=2e-5)
    assert dc == pytest.approx(sensitivity, rel=0.03)
    assert phases.size == bench.NOISE_POINTS
    assert outputs[0] == pytest.approx(0.35, abs=0.01)
    assert outputs[bench.NOISE_POINTS // 4] == pytest.approx(0.7, abs=0.02)

    # A missing vector fails
    write_waves(folder / "oscillator.txt", time, ring_waves(time, phase)[:6])
    with pytest.raises(spicerun.SimError):
        bench.read_free(folder, 0.7)


def test_read_kicks_recovers_a_known_isf(tmp_path):
    print("checking the kick reader against a known ISF, sign included")
    frequency = 4.0e9
    period, centres, charges, end = bench.kick_plan(frequency)
    time = np.arange(0, end + 0.02e-9, 0.5e-12)

    def known(angle):
        return 3e12 * np.cos(angle) + 0.4e12

    phase = 2 * np.pi * frequency * time
    for centre, charge in zip(centres, charges):
        angle = float(np.interp(centre, time, phase)) % (2 * np.pi)
        phase = phase + known(angle) * charge * np.clip((time - centre) / (0.3 * period), 0, 1)
    folder = tmp_path / "kicks"
    folder.mkdir()
    write_waves(folder / "oscillator.txt", time, ring_waves(time, phase))
    phases, values = bench.read_kicks(folder, frequency, 0.7)
    assert phases.size == bench.KICKS
    assert values == pytest.approx(known(phases), abs=0.005e12)
    assert np.max(values) > 2.5e12 and np.min(values) < -2e12


def test_read_noise_fits_each_point_and_fails_on_a_missing_one(tmp_path):
    print("checking the noise reader")
    frequency = np.geomspace(1e3, 1e9, 61)
    for index, (white, flicker) in enumerate([(2e-22, 1e-17), (5e-22, 3e-16)]):
        density = np.sqrt(white + flicker / frequency)
        np.savetxt(tmp_path / f"point{index}.txt", np.column_stack((frequency, density)))
        np.savetxt(tmp_path / f"flicker{index}.txt", np.column_stack((frequency, np.sqrt(flicker / frequency))))
    white, flicker, devices = bench.read_noise(tmp_path, 2, ["xstage.nmpb"])
    assert white == pytest.approx([2e-22, 5e-22], rel=1e-4)
    assert flicker == pytest.approx([1e-17, 3e-16], rel=1e-4)
    assert devices[0].flicker == pytest.approx([1e-17, 3e-16], rel=1e-9)
    with pytest.raises(spicerun.SimError):
        bench.read_noise(tmp_path, 3, ["xstage.nmpb"])
    (tmp_path / "point1.txt").write_text("1e3 nan\n")
    with pytest.raises((spicerun.SimError, measure.MeasureError)):
        bench.read_noise(tmp_path, 2, ["xstage.nmpb"])
