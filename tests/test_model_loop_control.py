"""The model's loop with the phase-centring trim and the droop hold, and the jitter of a run."""

import bisect
import copy
import dataclasses
import json
import math
import sys
from pathlib import Path

import numpy as np
import pytest

from model import converter as tdc
from model import loop
from model import noise
from model.params import Corner, FitError

CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(CASES))
import loop_reference  # noqa: E402

TS = 4e-9
SLOPE = 155
RIPPLE_CYCLE = 4400


def made_up():
    return Corner.from_json(CASES / "model_corner.json")


def in_lock(corner):
    return loop.Start(tin=tdc.lock_tin(corner), fine_word=loop.lock_word(corner))


def droop_ripple(volts, frequency=0.25e6, cycle=RIPPLE_CYCLE):
    """A ripple that starts at `cycle` and falls first, so the supply droops from there."""
    begin = cycle * TS
    return loop.Noise(thermal=False, ripple_volts=volts, ripple_frequency=frequency,
                      ripple_phase=math.pi - 2 * math.pi * frequency * begin, ripple_begin=begin)


def target_from_samples(samples):
    """-round(0.08 x the sum of 16 samples) in Q11.4, with 0.08 as 5243/65536 as the RTL rounds it."""
    total = sum(int(sample) & 0xFF for sample in samples)
    return -((total * 5243 + 32768) >> 16)


@pytest.mark.parametrize("name", list(loop_reference.runs()))
def test_runs_without_trim_or_hold_keep_every_bit(name):
    print(f"loop control: {name} against its stored reference", flush=True)
    data = json.loads((CASES / "loop_reference.json").read_text())
    assert next(iter(data)) == "generated_by"
    corner, start, cycles, ripple, seed = loop_reference.runs()[name]
    for options in ({}, {"trim": None, "hold": None}):
        result = loop.run(corner, start, cycles, noise=ripple, seed=seed, **options)
        for field in loop_reference.FIELDS:
            assert getattr(result, field).tolist() == data[name][field], field
        assert not np.any(result.masked) and not np.any(result.hold)
        assert np.all(result.dtarget == corner.logic.dtarget)


def split_at_start(converter, stops, period, cycle, position, masked=None, integral=None):
    """The ring sampled at each Start: forward to the first Stop of the cycle that is not masked, backward after
    it, with no stop window and no skew."""
    begin, end = cycle * period, (cycle + 1) * period
    offset = converter.path_offset
    index = bisect.bisect_left(stops, begin - offset)
    while masked is not None and index < len(stops) and stops[index] + offset < end and masked(index):
        index += 1
    turn = stops[index] + offset if index < len(stops) and stops[index] + offset < end else end
    coefficient = converter.supply_coefficient
    forward = (turn - begin) - coefficient * integral(begin, turn)
    backward = (end - turn) - coefficient * integral(turn, end)
    return position + forward / converter.forward_state_time - backward / converter.backward_state_time


def test_no_window_keeps_every_bit_of_the_split_at_start(monkeypatch):
    """With no stop window and no skew the runs keep every bit of a ring sampled at each Start, with the trim, the
    hold, a droop, thermal noise and ripple."""
    print("loop control: a zero stop window against the split at Start", flush=True)
    corner = made_up()
    corner = dataclasses.replace(corner, converter=dataclasses.replace(corner.converter, stop_window=0.0,
                                                                         skew=[0.0] * 22))
    cases = [dict(cycles=5100, noise=droop_ripple(0.1), trim=loop.TrimSetting(), hold=loop.HoldSetting(slope=SLOPE)),
             dict(cycles=600, noise=loop.Noise(ripple_volts=0.02), seed=5, trim=loop.TrimSetting())]
    runs = [loop.run(corner, in_lock(corner), **case) for case in cases]
    monkeypatch.setattr(tdc, "ring_window", split_at_start)
    for case, result in zip(cases, runs):
        reference = loop.run(corner, in_lock(corner), **case)
        assert np.any(reference.masked)
        for field in ("tin", "d", "error", "fine_word", "gear", "frequency", "stop_times", "masked", "dtarget",
                      "hold", "ring"):
            assert np.array_equal(getattr(result, field), getattr(reference, field)), field
    assert np.any(runs[0].hold)


def test_slow_trim_masks_every_256_cycles_and_keeps_lock():
    """The preset load on the falling edge of cycle 2 makes the first slot due, so TRACK issues a mask on its first
    edge, that of cycle 3, which blocks the Stop of cycle 4, and then one every 256 cycles. The masked D reads Ts/Tst
    (120.8 codes), the filter keeps its word on the edge that takes it, and Tin never leaves 0.46 +-0.03."""
    print("loop control: 4500 cycles in lock with the trim masking every 256", flush=True)
    corner = made_up()
    result = loop.run(corner, in_lock(corner), 4500, trim=loop.TrimSetting())
    masked = np.flatnonzero(result.masked)
    assert list(masked) == list(range(4, 4500, 256))
    assert np.all(np.abs(result.tin / TS - 0.46) < 0.03)
    assert np.all(np.abs(result.tin[masked] / TS - 0.46) < 0.03)
    assert set(result.d[masked]) <= {120, 121}
    assert np.all(np.abs(result.d[masked + 1]) < 16) and np.all(np.abs(result.d[masked - 1]) < 16)
    assert np.array_equal(result.fine_word[masked + 2], result.fine_word[masked + 1])


def test_trim_sets_dtarget_from_the_runs_own_samples():
    """With a preset Dtarget of -140 (Q11.4), the TRIM state masks every 16 cycles and the 16th sample sets
    Dtarget on the edge that takes it, to what the RTL's rounding gives for those samples. TRACK then masks every
    256 cycles, and its own 16 samples set Dtarget again."""
    print("loop control: trim measurement from a preset Dtarget of -140", flush=True)
    corner = made_up()
    corner = dataclasses.replace(corner, logic=dataclasses.replace(corner.logic, dtarget=-140))
    result = loop.run(corner, in_lock(corner), 4600, trim=loop.TrimSetting(measure_first=True))
    masked = np.flatnonzero(result.masked)
    fast, slow = masked[:16], masked[16:32]
    assert list(fast) == list(range(4, 4 + 16 * 16, 16))
    assert list(np.diff(slow)) == [256] * 15

    # Check the first measurement
    first = target_from_samples(result.d[fast])
    assert first == pytest.approx(-0.08 * 16 * np.mean(result.d[fast]), abs=0.5)
    assert -158 <= first <= -152
    taken = fast[-1] + 2
    assert result.dtarget[taken - 1] == -140 and result.dtarget[taken] == first
    assert np.all(result.dtarget[taken:slow[-1] + 2] == first)

    # Check the second measurement
    second = target_from_samples(result.d[slow])
    assert result.dtarget[slow[-1] + 2] == second
    assert np.all(np.abs(result.tin[100:] / TS - 0.46) < 0.03)


def test_trim_error_follows_the_dtarget_in_use():
    """The filter copies Dtarget on the edge of cycle k + 1 and takes D of cycle k on the next, so e of cycle k is
    against the trim's Dtarget after the edge of cycle k."""
    corner = made_up()
    corner = dataclasses.replace(corner, logic=dataclasses.replace(corner.logic, dtarget=-140))
    result = loop.run(corner, in_lock(corner), 400, trim=loop.TrimSetting(measure_first=True))
    assert len(set(result.dtarget)) == 2
    assert result.error == pytest.approx(result.d - result.dtarget / 16)


def test_hold_freezes_the_filter_after_lock_and_trim():
    """A 0.1 V ripple that falls first from cycle 4400 drives D up, after lock and the trim's first measurement
    near cycle 4100 have armed the hold. While hold is set the filter's word moves only on the edge after hold
    rises, which loads the word from before the droop."""
    print("loop control: droop hold in a 0.1 V ripple after lock", flush=True)
    corner = made_up()
    result = loop.run(corner, in_lock(corner), 5100, noise=droop_ripple(0.1), trim=loop.TrimSetting(),
                      hold=loop.HoldSetting(slope=SLOPE))
    held = np.flatnonzero(result.hold)
    assert held.size > 20 and held[0] > RIPPLE_CYCLE
    rises = [cycle for cycle in held if not result.hold[cycle - 1]]
    moved = [cycle for cycle in range(1, 5100) if result.hold[cycle - 1]
             and result.fine_word[cycle] != result.fine_word[cycle - 1]]
    assert moved and set(moved) <= {cycle + 1 for cycle in rises}

    # No mask goes out while hold is set; one issued on the edge where hold rises still blocks the next Stop
    later = np.array([cycle for cycle in held if result.hold[cycle - 1] and short_tin(corner, result, cycle)
                      and short_tin(corner, result, cycle + 1)])
    assert later.size and not np.any(result.masked[later + 1])

    # The trim alone leaves the same run up to the first hold
    alone = loop.run(corner, in_lock(corner), 5100, noise=droop_ripple(0.1), trim=loop.TrimSetting())
    assert np.array_equal(alone.fine_word[:held[0]], result.fine_word[:held[0]])
    assert not np.array_equal(alone.fine_word, result.fine_word)


def short_tin(corner, result, cycle):
    """Tin of a cycle, with its slips taken out, below half the reference period."""
    return (result.tin[cycle] / corner.reference_period) % 1.0 < 0.5


def test_no_mask_during_hold_at_long_tin():
    """Where hold stays set the cycle after the next is never masked, whatever Tin/Ts the droop has reached."""
    corner = made_up()
    result = loop.run(corner, in_lock(corner), 5100, noise=droop_ripple(0.1), trim=loop.TrimSetting(),
                      hold=loop.HoldSetting(slope=SLOPE))
    later = np.array([cycle for cycle in np.flatnonzero(result.hold)
                      if result.hold[cycle - 1] and cycle + 1 < result.masked.size])
    assert not np.any(result.masked[later + 1])


def test_hold_never_arms_without_the_trim():
    corner = made_up()
    ripple = droop_ripple(0.1, cycle=400)
    plain = loop.run(corner, in_lock(corner), 1100, noise=ripple)
    result = loop.run(corner, in_lock(corner), 1100, noise=ripple, hold=loop.HoldSetting(slope=SLOPE))
    assert not np.any(result.hold)
    assert np.array_equal(plain.fine_word, result.fine_word) and np.array_equal(plain.d, result.d)


def test_ripple_begin_silences_the_supply_before_it():
    corner = made_up()
    late = loop.run(corner, in_lock(corner), 300, noise=droop_ripple(0.05, cycle=200))
    quiet = loop.run(corner, in_lock(corner), 300, noise=loop.Noise(thermal=False))
    assert np.array_equal(late.tin[:200], quiet.tin[:200])
    assert not np.array_equal(late.tin[200:], quiet.tin[200:])


def sinusoid(amplitude, frequency, count=8192, phase=0.3):
    return amplitude * np.sin(2 * math.pi * frequency * TS * np.arange(count) + phase)


@pytest.mark.parametrize("frequency", [1.7e6, 10.3e6, 97e6])
def test_record_jitter_gives_a_tone_its_rms(frequency):
    """A tone of 1 ps inside 1 to 125 MHz gives 0.707 ps, and twice the tone twice that."""
    assert noise.record_jitter(sinusoid(1e-12, frequency), TS) == pytest.approx(1e-12 / math.sqrt(2), rel=0.01)
    assert noise.record_jitter(sinusoid(2e-12, frequency), TS) == pytest.approx(2e-12 / math.sqrt(2), rel=0.01)


def test_record_jitter_leaves_out_what_lies_outside_the_band():
    """A tone at 0.2 MHz, a phase step of the whole record and a frequency offset add almost nothing, and a tone
    inside the band is kept beside them."""
    outside = sinusoid(1e-12, 0.2e6)
    assert noise.record_jitter(outside, TS) < 0.01e-12
    ramp = 3e-12 + 1e-6 * TS * np.arange(8192)
    inside = sinusoid(0.5e-12, 20e6)
    assert noise.record_jitter(outside + ramp + inside, TS) == pytest.approx(0.5e-12 / math.sqrt(2), rel=0.02)
    narrow = noise.record_jitter(sinusoid(1e-12, 30e6), TS, low=1e6, high=20e6)
    assert narrow < 0.01e-12


@pytest.mark.parametrize("record", [None, [], [1e-12] * 3999, [1e-12] * 4000 + [math.nan], np.zeros((2, 4096))])
def test_record_jitter_rejects_a_missing_short_or_garbled_record(record):
    with pytest.raises(FitError):
        noise.record_jitter(record, TS)


def test_record_jitter_rejects_a_band_beyond_nyquist():
    with pytest.raises(FitError):
        noise.record_jitter(sinusoid(1e-12, 10e6), TS, high=130e6)
    with pytest.raises(FitError):
        noise.record_jitter(sinusoid(1e-12, 10e6), TS, low=20e6, high=10e6)


def test_output_time_error_of_a_fast_clock():
    """A DCO 1 ppm fast leads by 1e-6 Ts more at each Start."""
    corner = made_up()
    frequency = np.full(100, 16 / TS * (1 + 1e-6))
    run = loop.Run(*(np.zeros(100),) * 5, frequency, np.zeros(100))
    error = loop.output_time_error(run, corner)
    assert error.size == 101
    assert error == pytest.approx(1e-6 * TS * np.arange(101), rel=1e-6, abs=1e-24)


def test_trim_jitter_needs_16_trim_periods():
    corner = made_up()
    with pytest.raises(FitError):
        loop.trim_jitter(corner, None, cycles=16 * 256 - 1)
    with pytest.raises(FitError):
        loop.trim_jitter(corner, None, settle=-1)


def test_trim_jitter_of_the_made_up_corner():
    """Noiseless runs in lock leave the deterministic jitter of the TDC's and the modulator's quantisation, and
    the trim's masked cycles and Dtarget steps add to it."""
    print("loop control: trim jitter on and off at the made-up corner", flush=True)
    corner = made_up()
    on = loop.trim_jitter(corner, loop.TrimSetting(measure_first=True))
    off = loop.trim_jitter(corner, None)
    print(f"loop control: {on * 1e12:.3f} ps with the trim, {off * 1e12:.3f} ps without", flush=True)
    assert 0.1e-12 < off < on < 2e-12

    # A noisier corner gives more
    noisy = copy.deepcopy(corner)
    noisy.oscillator.fine_gain *= 2
    assert loop.trim_jitter(noisy, None) > off
