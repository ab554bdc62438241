# DCO bench and code search measurement tests
import numpy as np
import pytest

from benches import dco
from benchlib import dcotune
from benchlib import measure
from benchlib import spicerun

FAST = [2.0, 2.1, 2.2]
SLOW = [1.5, 1.6, 1.75]


def test_overlap_known_answer():
    print("overlap of a three-band table")
    # Pairs overlap by 0.4/0.5 = 80 % and 0.35/0.45 = 77.8 %
    assert dco.overlap_pct(FAST, SLOW) == pytest.approx(100 * 0.35 / 0.45)


def test_overlap_gap_is_negative():
    assert dco.overlap_pct([2.0, 2.6], [1.5, 2.1]) == pytest.approx(-20.0)


def test_overlap_worst_in_either_order():
    print("least overlap first and last")
    first = dco.overlap_pct([2.0, 2.45, 2.6], [1.5, 1.95, 2.1])
    last = dco.overlap_pct([2.0, 2.1, 2.6], [1.5, 1.6, 2.05])
    assert first == pytest.approx(100 * 0.05 / 0.5)
    assert last == pytest.approx(100 * 0.05 / 0.5)


def test_swapped_fine_end_fails():
    print("fine ends swapped")
    with pytest.raises(measure.MeasureError, match="fine sign"):
        dco.overlap_pct(SLOW, FAST)
    with pytest.raises(measure.MeasureError):
        dco.spacings_pct(SLOW, FAST)


def test_garbled_table_fails():
    with pytest.raises(measure.MeasureError):
        dco.overlap_pct([2.0, np.nan], [1.5, 1.6])
    with pytest.raises(measure.MeasureError):
        dco.overlap_pct([2.0, 2.1, 2.2], [1.5, 1.6])
    with pytest.raises(measure.MeasureError):
        dco.overlap_pct([2.0], [1.5])
    with pytest.raises(measure.MeasureError):
        dco.fine_range_pct([2.0, -2.1], [1.5, 1.6], 0)


def test_spacing_known_answer_and_order():
    print("band spacing, worst of both fine ends")
    steps = dco.spacings_pct([1.0, 1.07, 1.1], [0.8, 0.85, 0.9])
    assert steps == pytest.approx([7.0, 100 * 0.05 / 0.85])
    backwards = dco.spacings_pct([1.0, 1.03, 1.1021], [0.8, 0.824, 0.85])
    assert np.max(backwards) == pytest.approx(7.0)


def test_fine_range_known_answer():
    # The middle code's period is the mean of the end periods
    assert dco.fine_range_pct([2.0, 2.2], [1.5, 1.6], 0) == pytest.approx(100 * 0.5 / (2 / (0.5 + 1 / 1.5)))


def test_target_band_picks_the_centred_band():
    print("band whose fine range centres the target")
    fast = [3.9, 4.5, 5.0]
    slow = [2.9, 3.5, 3.9]
    assert dco.target_band(fast, slow, 4.0) == 1
    assert dco.target_band(fast, slow, 3.3) == 0
    with pytest.raises(measure.MeasureError):
        dco.target_band(fast, slow, 5.5)


def test_schedule_covers_every_code_once():
    codes = dco.schedule(0) + dco.schedule(1)
    assert sorted(codes) == sorted((band, fine) for band in range(64) for fine in (0, 127))
    assert dco.schedule(1)[0] == (1, 0)
    assert dco.schedule(1)[-1] == (1, 127)


def clock_and_index(periods, start=0.3e-9, step=0.5e-12):
    """A 50 % clock with the given periods and the sequencer's register index driven from its edges."""
    rises = start + np.concatenate([[0.0], np.cumsum(periods)])
    ticks = np.sort(np.concatenate([rises, rises[:-1] + 0.5 * np.asarray(periods)]))
    time = np.arange(0.0, rises[-1] + 20e-12, step)
    phase = np.interp(time, rises, np.arange(rises.size))
    early = time < rises[0]
    phase[early] = (time[early] - rises[0]) / periods[0]
    clock = 0.35 + 0.35 * np.sin(2 * np.pi * phase)
    counted = np.searchsorted(ticks, time - 2e-12, side="right")
    index = np.maximum(counted - 1, 0).astype(float)
    return time, clock, index


def test_measured_cycles_known_answer():
    print("last whole cycle of every point, three ticks a point")
    # The third point is measured from a falling edge: half of 300 ps plus half of 320 ps
    periods = [200e-12, 200e-12, 300e-12, 300e-12, 320e-12, 340e-12, 360e-12]
    time, clock, index = clock_and_index(periods)
    cycles = dcotune.measured_cycles(time, clock, index, 0.35, [3, 3, 3])
    lengths = [stop - start for start, stop in cycles]
    assert lengths == pytest.approx([200e-12, 300e-12, 310e-12], abs=0.2e-12)


def test_measured_cycles_short_record_fails():
    time, clock, index = clock_and_index([200e-12] * 4)
    with pytest.raises(measure.MeasureError):
        dcotune.measured_cycles(time, clock, index, 0.35, [3] * 5)
    with pytest.raises(measure.MeasureError, match="never advanced"):
        dcotune.measured_cycles(time, clock, np.zeros_like(index), 0.35, [3])


def write_sweep(path, time, clock, index, band, fine):
    current = -np.full_like(time, 1e-3)
    columns = []
    for vector in (clock, index, band, fine, current):
        columns += [time, vector]
    np.savetxt(path, np.column_stack(columns))


def test_read_sweep_checks_the_codes(tmp_path):
    print("sweep file read back and its codes checked")
    # The first code lasts eight ticks and a band step three
    periods = [250e-12] * 4 + [200e-12] * 2
    time, clock, index = clock_and_index(periods)
    band = np.where(index < 8, 5, 6).astype(float)
    fine = np.zeros_like(time)
    path = tmp_path / "sweep.txt"
    write_sweep(path, time, clock, index, band, fine)
    found = dcotune.read_sweep(path, [(5, 0), (6, 0)], 0.7)
    assert [frequency for frequency, _ in found] == pytest.approx([4e9, 5e9], rel=1e-3)
    assert [power for _, power in found] == pytest.approx([0.7e-3, 0.7e-3], rel=1e-6)
    with pytest.raises(spicerun.SimError, match="ran code"):
        dcotune.read_sweep(path, [(5, 0), (7, 0)], 0.7)


def test_point_ticks_settle_after_fine_steps():
    codes = [(0, 0), (1, 0), (1, 127), (0, 127), (0, 64)]
    assert dcotune.point_ticks(codes) == [8, 3, 8, 3, 8]


def test_read_sweep_garbled_file_fails(tmp_path):
    path = tmp_path / "sweep.txt"
    path.write_text("0 0.1 0 0.2\nnot numbers\n")
    with pytest.raises(spicerun.SimError):
        dcotune.read_sweep(path, [(0, 0)], 0.7)
    with pytest.raises(spicerun.SimError):
        dcotune.read_sweep(tmp_path / "missing.txt", [(0, 0)], 0.7)


def test_code_for_known_answer():
    print("fractional fine code from two periods")
    # Period 250 ps at code 48 and 270 ps at code 80: 260 ps lies at code 64
    frequencies = [1 / 250e-12, 1 / 270e-12]
    assert dcotune.code_for([48, 80], frequencies, 1 / 260e-12) == pytest.approx(64.0)
    assert dcotune.code_for([48, 80], frequencies, 1 / 255e-12) == pytest.approx(56.0)


def test_code_for_wrong_sign_fails():
    with pytest.raises(dcotune.TuneError, match="wrong sign"):
        dcotune.code_for([48, 80], [1 / 270e-12, 1 / 250e-12], 4e9)


def test_band_estimate_interpolates_and_extrapolates():
    assert dcotune.band_estimate([12, 36, 63], [2e9, 4e9, 6e9], 3e9) == pytest.approx(24.0)
    assert dcotune.band_estimate([12, 36, 63], [2e9, 4e9, 6e9], 1.5e9) == pytest.approx(6.0)
    with pytest.raises(dcotune.TuneError):
        dcotune.band_estimate([12, 36, 63], [2e9, 5e9, 4e9], 3e9)


def test_choose_band_either_order():
    print("band nearest mid-range, in either order")
    assert dcotune.choose_band({30: 40.0, 31: 70.0, 32: 100.0}) == 31
    assert dcotune.choose_band({32: 100.0, 31: 58.0, 30: 40.0}) == 31
    assert dcotune.choose_band({30: 130.0, 31: 127.0}) == 31
    with pytest.raises(dcotune.TuneError):
        dcotune.choose_band({30: -3.0, 31: 140.0})


def test_code_bits_order_and_range():
    assert dcotune.code_bits(37, 5) == [1, 0, 1, 0, 0, 1, 1, 0, 1, 0, 0, 0, 0]
    with pytest.raises(dcotune.TuneError):
        dcotune.code_bits(64, 0)
    with pytest.raises(dcotune.TuneError):
        dcotune.code_bits(0, 128)


def test_sequencer_lookup_edges():
    text = dcotune.sequencer([(0, 0), (1, 0), (1, 127)], [8, 3, 8])
    band0 = next(line for line in text.splitlines() if line.startswith("Bband0_source"))
    assert "7,0, 8,1" in band0
    fine6 = next(line for line in text.splitlines() if line.startswith("Bfine6_source"))
    assert "10,0, 11,1" in fine6
    with pytest.raises(dcotune.TuneError):
        dcotune.sequencer([(0, 0)], [2])
    with pytest.raises(dcotune.TuneError):
        dcotune.sequencer([(0, 0), (1, 0)], [3])


def test_sweep_step_known_answer():
    print("sweep step from fmax")
    # 50 steps a cycle at 1.05 times 4 GHz
    assert dco.sweep_step(4.0e9) == pytest.approx(1 / (50 * 1.05 * 4.0e9))
    assert dco.sweep_step(4.0e9, steps=100) == pytest.approx(0.5 * dco.sweep_step(4.0e9))
    with pytest.raises(measure.MeasureError):
        dco.sweep_step(float("nan"))
    with pytest.raises(measure.MeasureError):
        dco.sweep_step(0.0)


def test_check_steps_fails_on_a_fast_code():
    print("every code needs 50 steps a cycle")
    step = dco.sweep_step(4.0e9)
    dco.check_steps([1.0e9, 4.2e9, 2.0e9], step)
    dco.check_steps([4.2e9, 1.0e9], step)
    with pytest.raises(measure.MeasureError, match="fewer than 50"):
        dco.check_steps([1.0e9, 4.3e9], step)
    with pytest.raises(measure.MeasureError, match="fewer than 50"):
        dco.check_steps([4.3e9, 1.0e9], step)
