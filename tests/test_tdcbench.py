# Tests of the shared TDC bench parts
import re

import numpy as np
import pytest

from benchlib import spicerun
from benchlib import tdcbench
from benchlib import tdccode
from benchlib import tdcring
from test_tdcring import continuous_steps, ring_waves

VDD = 0.7
PERIOD = 1e-9
# The synthetic samplers close this long after each Start, and the ring turns 40 ps after each pin edge
SAMPLE_CLOSE = 0.075e-9


def pwl_points(text):
    numbers = [float(value) for value in text[len("pwl("):-1].split()]
    return np.array(numbers).reshape(-1, 2)


def test_edge_train_levels_and_edges():
    print("checking the PWL edge train")
    points = pwl_points(tdcbench.edge_train([1e-9, 2e-9], 0.3e-9, VDD))
    assert points[0].tolist() == [0.0, 0.0]
    rises = points[1:][::4]
    assert np.allclose(rises[:, 0], [1e-9, 2e-9])
    assert np.allclose(points[2][0] - points[1][0], tdcbench.EDGE)
    assert points[:, 1].max() == pytest.approx(VDD)
    assert np.all(np.diff(points[:, 0]) >= 0)


def test_edge_train_overlap_raises():
    with pytest.raises(spicerun.SimError):
        tdcbench.edge_train([1e-9, 1.2e-9], 0.3e-9, VDD)


def synthetic_record(tmp_path, tst_forward=30e-12, tst_backward=36e-12, tin=0.62e-9, cycles=6):
    """A wrdata table of an ideal TDC: ring, Start, Stop, outputs, supply and current."""
    steps, moment, position = [], 0.05e-9, 0
    starts = 0.3e-9 + PERIOD * np.arange(cycles)
    for start in starts:
        while moment < start + 0.04e-9:
            steps.append((moment, -1))
            moment += tst_backward
        moment = max(moment, start + 0.04e-9)
        while moment < start + tin + 0.04e-9:
            steps.append((moment, 1))
            moment += tst_forward
        moment = max(moment, start + tin + 0.04e-9)
    time, ring, _ = ring_waves(steps, stop=starts[-1] + PERIOD)
    moments, positions = tdcring.ring_track(time, ring, VDD / 2)

    def clock(rises, width):
        wave = np.zeros(time.size)
        for rise in rises:
            wave[(time >= rise) & (time < rise + width)] = VDD
        return wave

    # Hold each Start sample until the next Start
    outputs = np.zeros((len(tdcbench.OUTPUTS), time.size))
    for index, start in enumerate(starts):
        position = tdcring.position_at(moments, positions, start + SAMPLE_CLOSE)[0]
        state = position % tdccode.STATES
        bits = tdccode.phase_word(state) + tdccode.binary_to_gray((position - 1) // 22 + 3) + \
            tdccode.binary_to_gray((position - 13) // 22 + 9)
        window = time >= start + 0.1e-9
        outputs[:, window] = VDD * np.array(bits)[:, None]
    columns = ring + [clock(starts, 0.5e-9), clock(starts + tin, 0.2e-9)] + list(outputs) + \
        [np.full(time.size, VDD), np.full(time.size, -2e-4), clock(starts, SAMPLE_CLOSE)]
    return write_table(tmp_path / "record.txt", time, columns), starts


def write_table(path, time, columns):
    """A wrdata table: the time before every column."""
    table = np.empty((time.size, 2 * len(columns)))
    table[:, 0::2] = time[:, None]
    table[:, 1::2] = np.array(columns).T
    np.savetxt(path, table)
    return path


def test_record_state_times_and_decode(tmp_path):
    print("reading a synthetic TDC record")
    path, starts = synthetic_record(tmp_path)
    record = tdcbench.Record(path, VDD)
    assert np.allclose(record.starts, starts, atol=1e-12)
    forward, backward = record.state_times()
    assert forward == pytest.approx(30e-12, rel=2e-3)
    assert backward == pytest.approx(36e-12, rel=2e-3)
    decoded = tdccode.decode(record.samples(0.8e-9)[1:])
    expected = 0.62e-9 / 30e-12 - 0.38e-9 / 36e-12
    assert np.all(np.abs(decoded.differences - expected) < 1.5)
    assert record.power(starts[1], starts[-1]) == pytest.approx(0.7 * 2e-4, rel=1e-6)


def test_record_with_swapped_directions_raises(tmp_path):
    print("checking that a ring running backward after Start is caught")
    path, _ = synthetic_record(tmp_path, tin=0.62e-9)
    record = tdcbench.Record(path, VDD)
    record.starts, record.stops = record.stops, record.starts
    with pytest.raises(tdcring.RingError):
        record.state_times()


def test_record_with_missing_columns_raises(tmp_path):
    path = tmp_path / "short.txt"
    np.savetxt(path, np.ones((10, 8)))
    with pytest.raises(spicerun.SimError):
        tdcbench.Record(path, VDD)


def guided_steps(tmp_path, windows, step, max_step=4e-12, first=1e-9, period=4e-9, cycles=3):
    """Accepted time steps of a deck that holds only a step guide."""
    guide = tdcbench.step_guide(first, period, windows, step)
    stop = first + cycles * period
    text = f"""* step guide alone
{guide}
.option method=trap
.tran 5p {stop:.4e} 0 {max_step:.4e} uic
{spicerun.control("run", "wrdata guide.txt v(guide_window)")}
.end
"""
    spicerun.run("guide", text, tmp_path)
    time, _ = spicerun.read_table(tmp_path / "guide.txt", columns=1)
    return time[1:], np.diff(time)


def test_step_guide_holds_the_step_inside_its_windows(tmp_path):
    print("running a step guide alone in ngspice")
    moments, steps = guided_steps(tmp_path, [(-0.3e-9, 0.4e-9), (1.5e-9, 1.8e-9)], 1e-12)
    phase = (moments - 1e-9 + 1e-9) % 4e-9 - 1e-9
    inside = ((phase > -0.25e-9) & (phase < 0.35e-9)) | ((phase > 1.55e-9) & (phase < 1.75e-9))
    outside = ((phase > 0.5e-9) & (phase < 1.4e-9)) | (phase > 1.9e-9) | (phase < -0.4e-9)
    inside &= moments > 1e-9
    print(f"mean step {steps[inside].mean() * 1e12:.3f} ps inside, {steps[outside].mean() * 1e12:.3f} ps outside")
    assert 0.8e-12 < steps[inside].mean() < 1e-12
    assert steps[inside].max() < 1.1e-12
    assert np.median(steps[outside]) == pytest.approx(4e-12)


def test_step_guide_rejects_bad_windows():
    with pytest.raises(spicerun.SimError):
        tdcbench.step_guide(1e-9, 4e-9, [(0.4e-9, -0.3e-9)], 1e-12)
    with pytest.raises(spicerun.SimError):
        tdcbench.step_guide(1e-9, 4e-9, [(2.9e-9, 3.2e-9)], 1e-12)
    with pytest.raises(spicerun.SimError):
        tdcbench.step_guide(1e-9, 4e-9, [], 1e-12)


def test_run_statistics_reads_points_and_iterations():
    log = "Transient iterations = 20265\nTransient timepoints = 6071\nTransient iterations for the last time point = 0\n"
    assert tdcbench.run_statistics(log) == (6071, 20265)
    with pytest.raises(spicerun.SimError):
        tdcbench.run_statistics("Transient timepoints = 6071\n")


def test_both_pins_take_the_same_driver():
    print("checking that Start and Stop see the same buffer, resistance and quiet supply")
    text = tdcbench.body("sin(0.7 0.02 1e7 0 0 0)", "0", "0", 5e-9, "run.txt", VDD, pin_supply=VDD)
    drivers = {}
    for pin in ("start", "stop"):
        resistor = re.search(rf"(?m)^r{pin}_source {pin}_source (\S+) (\S+)$", text)
        buffer = re.search(rf"(?m)^x{pin}_buffer vss (\S+) (\S+) {pin} (\S+)$", text)
        assert resistor and buffer, pin
        assert buffer[2] == resistor[1]
        drivers[pin] = (resistor[2], buffer[1], buffer[3])
    assert drivers["start"] == drivers["stop"] == ("{50*rscale}", tdcbench.PIN_SUPPLY, "BUFx4_ASAP7_75t_R")
    assert re.search(rf"(?m)^vpins {tdcbench.PIN_SUPPLY} 0 pwl\(0 0 1\.000e-10 0\.700000\)$", text)
    assert re.search(r"(?m)^vsupply vdd 0 sin\(", text)
    assert "1k" not in text


def test_pin_supply_follows_the_tdc_unless_given():
    print("the pin buffers' supply defaults to the TDC's level and refuses a non-number")
    assert "pwl(0 0 1.000e-10 0.714000)" in tdcbench.body("0.714", "0", "0", 5e-9, "run.txt", 0.714)
    assert "pwl(0 0 1.000e-10 0.700000)" in tdcbench.body("0.714", "0", "0", 5e-9, "run.txt", 0.714, pin_supply=0.7)
    with pytest.raises(ValueError):
        tdcbench.pin_drivers("sin(0.7 0.02 1e7)")


def test_body_starts_the_ring_in_the_asked_state():
    print("tdcbench: ring initial levels for state 0 and state 6")
    for state in (0, 6):
        text = tdcbench.body("0.7", "0", "0", 1e-9, "t.txt", 0.7, ring_state=state)
        line = next(line for line in text.splitlines() if line.startswith(".ic"))
        levels = [float(item.split("=")[1]) > 0.35 for item in line.split()[1:12]]
        assert tdccode.fine_state([int(level) for level in levels]) == state


def test_readable_rerun_runs_again_only_when_the_offset_is_unknown():
    print("tdcbench: a record rerun from a shifted ring state")
    runs = []

    def run(ring_state):
        runs.append(ring_state)
        return ring_state

    def decode(record):
        if record == 0:
            raise tdccode.OffsetUnknown("unknown", [3, 13, 1, 10, 20])
        return "decoded"

    record, decoded, shift = tdcbench.readable_rerun(run, decode)
    assert runs == [0, 6] and record == 6 and decoded == "decoded" and shift == 6
    runs.clear()
    assert tdcbench.readable_rerun(run, lambda record: "first")[1:] == ("first", 0) and runs == [0]

    def garbled(record):
        raise tdccode.TdcCodeError("garbled")

    with pytest.raises(tdccode.TdcCodeError):
        tdcbench.readable_rerun(run, garbled)


def turning_record(tmp_path, start_turn=40e-12, stop_turn=55e-12, close=150e-12, tin=0.46e-9, cycles=4):
    """A table whose ring reverses start_turn after each Start and stop_turn after each Stop, with the sample pulse
    closing `close` after each Start; the outputs stay low."""
    starts = 0.3e-9 + PERIOD * np.arange(cycles)
    turns = []
    for start in starts:
        turns += [(start + start_turn, 1), (start + tin + stop_turn, -1)]
    end = starts[-1] + PERIOD
    time, ring, _ = ring_waves(continuous_steps(turns, end, 30e-12, 36e-12), stop=end)

    def clock(rises, width):
        return np.where(np.any([(time >= rise) & (time < rise + width) for rise in rises], axis=0), VDD, 0.0)

    columns = ring + [clock(starts, 0.5e-9), clock(starts + tin, 0.2e-9)] + \
        [np.zeros(time.size)] * len(tdcbench.OUTPUTS) + \
        [np.full(time.size, VDD), np.full(time.size, -2e-4), clock(starts + 0.02e-9, close - 0.02e-9)]
    return write_table(tmp_path / "turning.txt", time, columns), starts


def test_stop_window_known_answer(tmp_path):
    print("reading the Stop window of a record with unequal Start and Stop turn delays")
    path, starts = turning_record(tmp_path)
    record = tdcbench.Record(path, VDD)
    assert record.closes_after(starts) - starts == pytest.approx([150e-12] * 4, abs=0.3e-12)
    assert record.turn_to_close(starts) == pytest.approx([110e-12] * 4, abs=0.6e-12)
    assert record.stop_to_turn(record.stops) == pytest.approx([55e-12] * 4, abs=0.6e-12)
    assert record.stop_window(starts, record.stops) == pytest.approx(95e-12, abs=0.6e-12)


def test_stop_window_follows_the_stop_delay(tmp_path):
    print("checking that a slower Stop turn shortens the window and a slower Start turn does not")
    path, starts = turning_record(tmp_path, start_turn=60e-12, stop_turn=35e-12)
    record = tdcbench.Record(path, VDD)
    assert record.stop_window(starts, record.stops) == pytest.approx(115e-12, abs=0.6e-12)
    assert record.turn_to_close(starts) == pytest.approx([90e-12] * 4, abs=0.6e-12)


def test_stop_window_without_closes_raises(tmp_path):
    print("checking that a record whose sample pulse never closes fails")
    path, starts = turning_record(tmp_path)
    table = np.loadtxt(path)
    table[:, -1] = 0.0
    np.savetxt(path, table)
    record = tdcbench.Record(path, VDD)
    with pytest.raises(tdcring.RingError):
        record.stop_window(starts, record.stops)
    with pytest.raises(tdcring.RingError):
        record.stop_window([], record.stops)
