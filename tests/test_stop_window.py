# Stop window sweep tests
import numpy as np
import pytest

from benches import stop_window
from benchlib import measure
from benchlib import spicerun
from benchlib import tdcbench
from benchlib import tdcring
from test_tdcring import continuous_steps, ring_waves

VDD = 0.7
PERIOD = 0.5e-9
TIN = 0.23e-9
# The synthetic ring turns forward 40 ps after each Start and backward 55 ps after each Stop, and the samplers close
# 200 ps after each Start, so the window is 145 ps
START_TURN = 40e-12
STOP_TURN = 55e-12
CLOSE = 200e-12
WINDOW = CLOSE - STOP_TURN


def kink_readings(offsets, kink=120e-12, slope=0.06e12, level=3.0):
    offsets = np.asarray(offsets)
    return level + slope * np.minimum(offsets - kink, 0.0)


def test_kink_known_answer():
    print("fitting a kink at 120 ps with a slope of 0.06 states a ps")
    offsets = np.arange(60e-12, 181e-12, 5e-12)
    kink = stop_window.fit_kink(offsets, kink_readings(offsets))
    assert kink.position == pytest.approx(120e-12, abs=0.05e-12)
    assert kink.slope == pytest.approx(0.06e12, rel=1e-6)
    assert kink.flat_slope == pytest.approx(0.0, abs=1e6)


def test_kink_between_landings_with_noise():
    print("fitting a kink that falls between two landings, with 0.05 states of noise")
    offsets = np.arange(60e-12, 181e-12, 5e-12)
    noise = np.random.default_rng(3).normal(0.0, 0.05, offsets.size)
    kink = stop_window.fit_kink(offsets, kink_readings(offsets, kink=117.5e-12) + noise)
    assert kink.position == pytest.approx(117.5e-12, abs=1.5e-12)
    assert kink.slope == pytest.approx(0.06e12, rel=0.05)


def test_kink_with_a_sloping_flat_part():
    print("fitting two lines whose slopes differ less than a rise and a flat")
    offsets = np.arange(60e-12, 181e-12, 5e-12)
    readings = kink_readings(offsets) + 0.006e12 * (offsets - 120e-12)
    kink = stop_window.fit_kink(offsets, readings)
    assert kink.position == pytest.approx(120e-12, abs=0.05e-12)
    assert kink.flat_slope == pytest.approx(0.006e12, rel=1e-6)


def test_line_without_a_kink_fails():
    print("readings that rise across the whole sweep, or stay flat, hold no kink")
    offsets = np.arange(60e-12, 181e-12, 5e-12)
    with pytest.raises(measure.MeasureError):
        stop_window.fit_kink(offsets, 0.06e12 * offsets)
    flat = 3.0 + np.random.default_rng(5).normal(0.0, 0.05, offsets.size)
    with pytest.raises(measure.MeasureError):
        stop_window.fit_kink(offsets, flat)
    with pytest.raises(measure.MeasureError):
        stop_window.fit_kink(offsets, kink_readings(offsets, kink=300e-12))


def test_falling_readings_fail():
    print("readings that fall before a flat part are not a Stop window")
    offsets = np.arange(60e-12, 181e-12, 5e-12)
    with pytest.raises(measure.MeasureError):
        stop_window.fit_kink(offsets, kink_readings(offsets, slope=-0.06e12))


def test_garbled_readings_fail():
    print("readings of another length, not finite, too few or out of order")
    offsets = np.arange(60e-12, 181e-12, 5e-12)
    readings = kink_readings(offsets)
    with pytest.raises(measure.MeasureError):
        stop_window.fit_kink(offsets, readings[:-1])
    broken = readings.copy()
    broken[4] = np.nan
    with pytest.raises(measure.MeasureError):
        stop_window.fit_kink(offsets, broken)
    with pytest.raises(measure.MeasureError):
        stop_window.fit_kink(offsets[:5], readings[:5])
    with pytest.raises(measure.MeasureError):
        stop_window.fit_kink(offsets[::-1], readings)


def test_ring_phase_reads_both_directions_on_one_scale():
    print("reading the ring phase in forward and backward runs and across turns")
    turns = [(0.6e-9, 1), (1.1e-9, -1)]
    steps = continuous_steps(turns, 1.6e-9, 30e-12, 40e-12)
    time, ring, _ = ring_waves(steps, stop=1.6e-9)
    moments, positions = tdcring.ring_track(time, ring, VDD / 2)
    when = np.array([0.3e-9, 0.59e-9, 0.61e-9, 0.9e-9, 1.09e-9, 1.12e-9, 1.4e-9])
    low = 0.5 - 0.6e-9 / 40e-12
    high = low + 0.5e-9 / 30e-12
    expected = np.where(when < 0.6e-9, 0.5 - when / 40e-12,
                        np.where(when < 1.1e-9, low + (when - 0.6e-9) / 30e-12, high - (when - 1.1e-9) / 40e-12))
    assert stop_window.ring_phase(moments, positions, when) == pytest.approx(expected, abs=0.03)
    with pytest.raises(tdcring.RingError):
        stop_window.ring_phase(moments, positions, [1.7e-9])


def sweep_record(tmp_path, offsets, tst_forward, tst_backward, warmup=2):
    """A table of an ideal TDC under the bench's plan: warm-up cycles, then each landing followed by a regular cycle.
    The outputs stay low."""
    stop_offsets, landings = stop_window.plan(offsets, warmup, TIN)
    starts = 0.3e-9 + PERIOD * np.arange(stop_offsets.size)
    stops = starts + stop_offsets
    turns = []
    for start, stop in zip(starts, stops):
        turns += [(start + START_TURN, 1), (stop + STOP_TURN, -1)]
    end = starts[-1] + PERIOD
    time, ring, _ = ring_waves(continuous_steps(turns, end, tst_forward, tst_backward), stop=end, resolution=1e-12)

    def clock(rises, width):
        wave = np.zeros(time.size)
        for rise in rises:
            wave[(time >= rise) & (time < rise + width)] = VDD
        return wave

    columns = ring + [clock(starts, PERIOD / 2), clock(stops, 20e-12)] + \
        [np.zeros(time.size)] * len(tdcbench.OUTPUTS) + \
        [np.full(time.size, VDD), np.full(time.size, -2e-4), clock(starts + 0.02e-9, CLOSE - 0.02e-9)]
    table = np.empty((time.size, 2 * len(columns)))
    table[:, 0::2] = time[:, None]
    table[:, 1::2] = np.array(columns).T
    path = tmp_path / "sweep.txt"
    np.savetxt(path, table, fmt="%.6e")
    return tdcbench.Record(path, VDD), landings


@pytest.mark.parametrize("tst_forward, tst_backward", [(30e-12, 36e-12), (36e-12, 30e-12)])
def test_sweep_of_a_synthetic_tdc_finds_its_window(tmp_path, tst_forward, tst_backward):
    print(f"sweeping a synthetic TDC with {tst_forward * 1e12:.0f} ps forward and {tst_backward * 1e12:.0f} ps "
          f"backward state times")
    offsets = np.arange(WINDOW - 45e-12, WINDOW + 46e-12, 5e-12)
    record, landings = sweep_record(tmp_path, offsets, tst_forward, tst_backward)
    sweep = stop_window.read_sweep(record, landings)
    assert sweep.offsets == pytest.approx(offsets, abs=1.1e-12)
    assert sweep.delay_window == pytest.approx(WINDOW, abs=1e-12)
    kink = stop_window.fit_kink(sweep.offsets, sweep.readings)
    print(f"kink at {kink.position * 1e12:.2f} ps, slope {kink.slope * 1e-12:.5f} states a ps")
    assert kink.position == pytest.approx(WINDOW, abs=1.5e-12)
    assert kink.slope == pytest.approx(1 / tst_forward + 1 / tst_backward, rel=0.03)
    assert sweep.readings[-1] == pytest.approx((CLOSE - START_TURN) / tst_forward, abs=0.1)


def test_early_landings_that_cannot_be_read_are_left_out(tmp_path):
    print("a Stop that turns the ring back within one forward crossing is left out, the later ones are read")
    offsets = np.concatenate([[10e-12, 20e-12], np.arange(WINDOW - 40e-12, WINDOW + 41e-12, 10e-12)])
    record, landings = sweep_record(tmp_path, offsets, 30e-12, 36e-12)
    sweep = stop_window.read_sweep(record, landings)
    assert [round(offset * 1e12) for offset, _ in sweep.unread] == [10, 20]
    assert sweep.offsets == pytest.approx(offsets[2:], abs=1.1e-12)
    assert stop_window.fit_kink(sweep.offsets, sweep.readings).position == pytest.approx(WINDOW, abs=2e-12)


def test_sweep_with_a_missing_cycle_fails(tmp_path):
    print("a record whose Starts do not match the plan")
    offsets = np.arange(WINDOW - 15e-12, WINDOW + 16e-12, 5e-12)
    record, landings = sweep_record(tmp_path, offsets, 30e-12, 36e-12)
    with pytest.raises(tdcring.RingError):
        stop_window.read_sweep(record, landings[:-1])


def test_missing_record_fails(tmp_path):
    with pytest.raises(spicerun.SimError):
        tdcbench.Record(tmp_path / "absent.txt", VDD)


def test_plan_and_landings():
    print("planning landings around an estimate")
    offsets = stop_window.landing_offsets(141e-12)
    assert offsets[0] == pytest.approx(81e-12) and offsets[-1] == pytest.approx(201e-12)
    assert np.max(np.diff(offsets)) <= 5e-12 + 1e-18
    stop_offsets, landings = stop_window.plan(offsets[:2], warmup=2, tin=0.46e-9)
    assert stop_offsets == pytest.approx([0.46e-9, 0.46e-9, 81e-12, 0.46e-9, 86e-12, 0.46e-9])
    assert landings.tolist() == [False, False, True, False, True, False]
    with pytest.raises(spicerun.SimError):
        stop_window.plan([0.5e-9], tin=0.46e-9)
    with pytest.raises(spicerun.SimError):
        stop_window.landing_offsets(float("nan"))
