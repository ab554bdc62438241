# Closed-loop bench measurement tests

import numpy as np
import pytest

from benches import loop
from benchlib import loopcycles
from benchlib import measure
from benchlib import spicerun

VDD = 0.7


def square(time_axis, period, delay=0.0):
    """A rail-to-rail clock with 1 ps edges, rising at delay + k period."""
    phase = np.mod(time_axis - delay, period) / period
    return np.where(phase < 0.5, VDD, 0.0)


def write_align(folder, dco, output, time_axis, stop=None):
    """An alignment table in wrdata's layout: a time column before each vector."""
    stop = output if stop is None else stop
    table = np.column_stack([time_axis, dco, time_axis, output, time_axis, stop])
    np.savetxt(folder / "align.txt", table)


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


def test_divider_delay_reads_the_output_or_the_stop_pin(tmp_path):
    print("divider output 30 ps and Stop pin 48 ps after the counted edge, each from its own column")
    time_axis = np.arange(0, 6e-9, 1e-12)
    dco = square(time_axis, 250e-12, delay=10e-12)
    output = square(time_axis, 4e-9, delay=10e-12 + 3 * 250e-12 + 30e-12 + 1e-9)
    stop = square(time_axis, 4e-9, delay=10e-12 + 3 * 250e-12 + 48e-12 + 1e-9)
    write_align(tmp_path, dco, output, time_axis, stop)
    assert loop.divider_delay(tmp_path, VDD) == pytest.approx(30e-12, abs=1.5e-12)
    assert loop.divider_delay(tmp_path, VDD, pin=True) == pytest.approx(48e-12, abs=1.5e-12)
    write_align(tmp_path, dco, stop, time_axis, output)
    assert loop.divider_delay(tmp_path, VDD, pin=True) == pytest.approx(30e-12, abs=1.5e-12)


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
                           state_time=state_time, path_offset=0.0, stop_window=141e-12)
    assert presets.lock_ratio() == pytest.approx(0.46)
    later = loop.Presets(**{**presets.__dict__, "path_offset": 20e-12})
    assert later.lock_ratio() == pytest.approx(0.455)
    earlier = loop.Presets(**{**presets.__dict__, "path_offset": -20e-12})
    assert earlier.lock_ratio() == pytest.approx(0.465)


def test_model_error_is_the_largest_gap_over_the_peak_response():
    print("model error: a 2 ps gap against a 20 ps response is 10 %, wherever the gap falls")
    run_tin = np.array([1840, 1850, 1860, 1855, 1848]) * 1e-12
    early = run_tin + np.array([0, 2, 0, 1, 0]) * 1e-12
    late = run_tin + np.array([0, 0, -1, 0, 2]) * 1e-12
    assert loop.model_error(run_tin, early) == pytest.approx(0.1)
    assert loop.model_error(run_tin, late) == pytest.approx(0.1)
    falling = 2 * run_tin[0] - run_tin
    assert loop.model_error(falling, falling - np.array([0, 0, 4, 0, 0]) * 1e-12) == pytest.approx(0.2)


def test_model_error_refuses_unmatched_or_still_runs():
    print("model error: cycles that do not match, or a run that never moves, fail")
    run_tin = np.array([1840, 1850, 1860]) * 1e-12
    with pytest.raises(measure.MeasureError):
        loop.model_error(run_tin, run_tin[:2])
    with pytest.raises(measure.MeasureError):
        loop.model_error(np.full(3, 1840e-12), run_tin)


def test_tin_offset_known_answer_over_cycles_16_to_24():
    print("a run 8 ps behind the model over cycles 16 to 24 is +0.002 Ts; earlier cycles do not count")
    model_tin = 1840e-12 + 30e-12 * np.exp(-np.arange(25) / 6.0)
    run_tin = model_tin + 8e-12
    run_tin[:16] += 50e-12
    assert loop.tin_offset(run_tin, model_tin) == pytest.approx(0.002, abs=1e-12)
    assert loop.tin_offset(model_tin, run_tin) == pytest.approx(-0.002, abs=1e-12)
    uneven = model_tin + np.where(np.arange(25) % 2 == 0, 4e-12, 12e-12)
    assert loop.tin_offset(uneven, model_tin) == pytest.approx((5 * 4e-12 + 4 * 12e-12) / 9 / loop.REFERENCE_PERIOD)


def test_tin_offset_refuses_short_unmatched_or_garbled_records():
    print("tin offset: 24 cycles, cycles that do not match, or a missing Tin, fail")
    model_tin = np.full(25, 1840e-12)
    with pytest.raises(measure.MeasureError):
        loop.tin_offset(model_tin[:24], model_tin[:24])
    with pytest.raises(measure.MeasureError):
        loop.tin_offset(model_tin, model_tin[:24])
    garbled = model_tin.copy()
    garbled[20] = np.nan
    with pytest.raises(measure.MeasureError):
        loop.tin_offset(garbled, model_tin)


def test_first_cycle_follows_the_reset_release():
    print("cycle 0 of the logic is the first Start after the reset's release")
    found = [loopcycles.Cycle(start, start + 1.84e-9, 0.46, 16) for start in (0.6e-9, 4.6e-9, 8.6e-9)]
    assert loop.first_cycle(found, release=1.02e-9) == 1
    assert loop.first_cycle(found, release=0.5e-9) == 0
    with pytest.raises(measure.MeasureError):
        loop.first_cycle(found, release=9e-9)


def test_effective_state_time_is_the_harmonic_mean_either_way():
    print("state times 30 and 40 ps give 34.29 ps in either order")
    assert loop.effective_state_time(30e-12, 40e-12) == pytest.approx(240e-12 / 7)
    assert loop.effective_state_time(40e-12, 30e-12) == pytest.approx(240e-12 / 7)
    assert loop.effective_state_time(33e-12, 33e-12) == pytest.approx(33e-12)


def test_effective_state_time_refuses_a_missing_direction():
    with pytest.raises(measure.MeasureError):
        loop.effective_state_time(33e-12, 0.0)
    with pytest.raises(measure.MeasureError):
        loop.effective_state_time(-33e-12, 33e-12)
    with pytest.raises(measure.MeasureError):
        loop.effective_state_time(float("nan"), 33e-12)


def test_trimmed_target_known_answer():
    print("Dtarget at 0.46 with 33.1 ps states is -9.668 codes, and rises toward zero as Tin/Ts nears 0.5")
    assert loop.trimmed_target(33.1e-12) == pytest.approx(-0.08 * 4e-9 / 33.1e-12)
    assert loop.trimmed_target(33.1e-12) == pytest.approx(-9.6677, abs=1e-3)
    assert loop.trimmed_target(16.55e-12) == pytest.approx(2 * loop.trimmed_target(33.1e-12))
    assert loop.trimmed_target(33.1e-12, 0.52) == pytest.approx(4.834, abs=1e-3)
    with pytest.raises(measure.MeasureError):
        loop.trimmed_target(0.0)


def test_frequency_steps_read_percentages():
    print("LOOP_STEPS '0.5 1' asks for 0.5 % and 1 % steps; empty asks for none")
    assert loop.frequency_steps("0.5 1") == [0.005, 0.01]
    assert loop.frequency_steps("1,0.5") == [0.01, 0.005]
    assert loop.frequency_steps("") == []
    assert [loop.step_name(step) for step in loop.frequency_steps("0.5 1")] == ["step_0p5", "step_1"]


@pytest.mark.parametrize("text", ["half", "0", "-0.5", "12", "0.5 0.5"])
def test_frequency_steps_refuse_garbled_lists(text):
    with pytest.raises(measure.MeasureError):
        loop.frequency_steps(text)


def test_correction_window_starts_at_the_logic_cycle_zero():
    print("the correction window is ten cycles from cycle 0, and a run too short for it fails")
    found = [loopcycles.Cycle(0.6e-9 + 4e-9 * index, 2.4e-9 + 4e-9 * index, 0.46, 16) for index in range(24)]
    window = loop.correction_window(found, 1)
    assert len(window) == 10 and window[0] is found[1] and window[-1] is found[10]
    with pytest.raises(measure.MeasureError):
        loop.correction_window(found[:3], 1)


def test_run_form_follows_the_corner_list_unless_asked(monkeypatch):
    print("a listed corner runs the whole loop, another the two-run form, and make loop may ask for either")
    monkeypatch.setattr(loop, "WHOLE_LOOP_CORNERS", ("ff",))
    assert loop.run_form("ff") == "whole"
    assert loop.run_form("tt") == "two-run"
    assert loop.run_form("tt", "whole") == "whole"
    assert loop.run_form("ff", "two-run") == "two-run"
    with pytest.raises(measure.MeasureError):
        loop.run_form("tt", "primary")


def test_settling_run_starts_with_3_ps_steps_at_ff_only():
    ff = loop.solver_settings(loop.SETTLING_LEVELS, "ff")
    tt = loop.solver_settings(loop.SETTLING_LEVELS, "tt")
    print("ff:", ff, "tt:", tt)
    assert ff[0] == ("method=trap xtrtol=7", "3p") and len(set(ff)) == len(ff) == 2
    assert tt[0] == ("method=trap xtrtol=7", "4p") and len(tt) == 3
    assert ff[-1] == tt[-1] == ("method=trap", "2p")
    assert loop.solver_settings(loop.TRANSISTOR_LEVELS, "ff") == loop.solver_settings(loop.TRANSISTOR_LEVELS, "tt")


def test_replay_masks_the_stop_of_cycle_4_as_the_logic_does():
    """The replay runs the trim from the preset start, so cycle 4, counted from the logic's cycle 0, is masked and
    reads Ts/Tst (4 ns / 33.06 ps = 121 codes), and the first Tin is the run's within a picosecond."""
    print("the model's replay carries the trim's masked cycle")
    presets = loop.Presets(band=40, fine=64.125, dtarget=-9.6875, kp=0.2082, ki=0.00654, fine_gain=0.0025,
                           state_time=33.06e-12, path_offset=-6.25e-12, stop_window=141e-12)
    corner = loop.replay_corner(presets, VDD)
    start = 1.1e-9
    found = [loopcycles.Cycle(start + k * 4e-9, start + k * 4e-9 + 1.86e-9, 0.465, 16) for k in range(-1, 25)]
    run_tin, model_tin = loop.replayed(corner, found, presets.fine)
    assert loop.replayed_masks(corner, found, presets.fine) == [4]
    assert run_tin.size == model_tin.size == 25
    assert model_tin[0] == pytest.approx(run_tin[0], abs=1e-12)
    result = loop.model.loop.replay(corner, loop.model.loop.Start(tin=float(run_tin[0]), fine_word=2052), 25,
                                    trim=loop.model.loop.TrimSetting())
    assert result.d[4] == 121 and abs(result.d[3]) < 16 and abs(result.d[5]) < 16
    plain = loop.model.loop.replay(corner, loop.model.loop.Start(tin=float(run_tin[0]), fine_word=2052), 25)
    assert not np.any(plain.masked) and not np.array_equal(plain.tin, result.tin)


def code_lines(time_axis, codes, changes, edge=20e-12):
    """Seven fine lines holding codes[i] from changes[i], each bit ramping over edge, the last line late by 5 ps."""
    lines = []
    for bit in range(7):
        wave = np.zeros_like(time_axis)
        level = 0.0
        for index, (moment, code) in enumerate(zip(changes, codes)):
            target = VDD * ((code >> bit) & 1)
            shift = 5e-12 if bit == 6 else 0.0
            ramp = np.clip((time_axis - moment - shift) / edge, 0.0, 1.0)
            wave = np.where(time_axis >= moment + shift, level + (target - level) * ramp, wave) if index else \
                np.full_like(time_axis, target)
            level = target
        lines.append(wave)
    return lines


def test_settled_code_mean_weighs_time_not_points():
    print("loop: fine code 64 for 3 ns and 63 for 1 ns, points crowded about the change")
    time_axis = np.unique(np.concatenate([np.linspace(0, 4e-9, 401), np.linspace(2.9e-9, 3.1e-9, 4001)]))
    lines = code_lines(time_axis, [64, 63], [0.0, 3e-9])
    mean = loop.settled_code_mean(lines=lines, time_axis=time_axis, vdd=VDD, begin=0.0, end=4e-9)
    assert mean == pytest.approx(63.75, abs=0.01)
    swapped = code_lines(time_axis, [63, 64], [0.0, 3e-9])
    assert loop.settled_code_mean(time_axis, swapped, VDD, 0.0, 4e-9) == pytest.approx(63.25, abs=0.01)
    passing = loop.fine_codes(lines, VDD)
    assert passing.max() == 127 or passing.min() == 0
    assert np.mean(passing) > 64.5


def test_settled_code_mean_needs_lines_and_a_window():
    time_axis = np.linspace(0, 1e-9, 11)
    lines = code_lines(time_axis, [5], [0.0])
    with pytest.raises(measure.MeasureError):
        loop.settled_code_mean(time_axis, [], VDD, 0.0, 1e-9)
    with pytest.raises(measure.MeasureError):
        loop.settled_code_mean(time_axis, lines, VDD, 1e-9, 0.0)
