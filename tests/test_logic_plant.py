"""The logic bench's plant, closed in Python with the logic's twins."""

import dataclasses
import json

import numpy as np
import pytest

from benches.logic import cases
from benches.logic.plant import SPAN, STATES, Plant, TdcDecode, encode, ring_levels
from model import converter as tdc
from model import loop
from model.logic import FineModulator, LoopFilter, limit_target
from model.params import Corner, FitError

CORNER = cases.ROOT / "tests" / "cases" / "model_corner.json"
RATIO = 16
OFFSETS = [(0, 0), (7, 20), (31, 1)]


def corner():
    return Corner.from_json(CORNER)


def lock_start(corner, error=0.01, **changes):
    word = loop.lock_word(corner) - round(error / corner.oscillator.fine_gain * 32)
    return loop.Start(tin=tdc.lock_tin(corner), fine_word=word, **changes)


def close_like_model(plant, corner, start, cycles):
    """The filter and modulator twins on the plant's own D, on the schedule of model.loop.run."""
    logic, band = corner.logic, corner.oscillator.band
    loop_filter = LoopFilter.after_reset(start.fine_word)
    loop_filter.kp_used, loop_filter.ki_used = logic.kp, logic.ki
    loop_filter.dtarget_used = limit_target(logic.dtarget)
    modulator = FineModulator.after_reset(band, start.fine_word)
    while plant.cycles < cycles:
        event = plant.pop()
        if event.take:
            plant.take(*modulator.rising_sd())
        elif event.pin == "clk_ref" and event.level == 0 and event.cycle is not None:
            falling = event.cycle
            d = plant.steps[falling - 2] if falling >= 2 else 0
            word = loop_filter.falling(d, falling >= start.updates_after, logic.dtarget, logic.kp, logic.ki)
            modulator.falling_ref(band, word)
    return plant.record()


def close_like_rtl(plant, corner, start, cycles):
    """pll_ctrl's twin: reset release, preset load, and the decoder on the plant's TDC words."""
    logic, band = corner.logic, corner.oscillator.band
    decoder = TdcDecode()
    loop_filter = LoopFilter.after_reset(start.fine_word)
    modulator = FineModulator.after_reset(band, start.fine_word)
    word = None
    while plant.cycles < cycles:
        event = plant.pop()
        if event.word is not None:
            word = event.word
        if event.take:
            plant.take(*modulator.rising_sd())
        elif event.pin == "clk_ref" and event.level == 0 and event.cycle is not None and event.cycle >= 1:
            falling = event.cycle
            d, valid = decoder.output()
            word_next = loop_filter.falling(d, valid, logic.dtarget, logic.kp, logic.ki, run=falling >= 3,
                                            load=falling == 2, load_fine=start.fine_word)
            modulator.falling_ref(band, word_next)
            decoder.falling(*word)
    return plant.record()


def hold_codes(plant, cycles, band, fine, masked=()):
    """Open loop at fixed codes, with stop_mask high at the Stops of the cycles in `masked`."""
    while plant.cycles < cycles:
        event = plant.pop()
        if event.take:
            plant.take(band, fine)
        if event.stop:
            plant.mask_stop(event.cycle in masked)
    return plant.record()


def test_ring_levels_decode_to_each_state():
    print("logic plant: ring node levels of the 22 states", flush=True)
    decoder = TdcDecode()
    for state in range(STATES):
        decoder.phase_q = ring_levels(state)
        assert decoder.state() == state
        assert bin(ring_levels(state) ^ ring_levels((state + 1) % STATES)).count("1") == 1


@pytest.mark.parametrize("offsets", OFFSETS)
def test_counters_unwrap_to_the_code(offsets):
    """Every state over 96 turns, so both 5-bit counters wrap three times each way."""
    print(f"logic plant: counter unwrap with offsets {offsets}", flush=True)
    decoder = TdcDecode()
    trusted_both = set()
    for code in range(-3 * SPAN, 3 * SPAN):
        decoder.phase_q, decoder.turns_a_q, decoder.turns_b_q = encode(code, offsets)
        phase_a, phase_b, trust_a, trust_b = decoder.unwrapped()
        assert trust_a or trust_b
        assert phase_a == (code + STATES * offsets[0]) % SPAN
        assert phase_b == (code + STATES * offsets[1]) % SPAN
        if trust_a and trust_b:
            trusted_both.add(code % STATES)
    assert trusted_both == {5, 6, 7, 8, 17, 18}


@pytest.mark.parametrize("offsets", OFFSETS)
def test_decoder_gives_the_wrapped_step(offsets):
    """Random steps over the whole span and a steady drift as in lock, through every change of counter."""
    print(f"logic plant: decoder on random walks with offsets {offsets}", flush=True)
    random = np.random.default_rng(sum(offsets))
    walks = {"random": np.cumsum(random.integers(-352, 352, 3000)),
             "drift": 5 - 10 * np.arange(3000),
             "slow": np.cumsum(random.integers(-3, 4, 3000))}
    for name, codes in walks.items():
        decoder = TdcDecode()
        valid_count = 0
        for index, code in enumerate(codes):
            d, valid = decoder.output()
            if index >= 2 and decoder.offset_valid:
                assert valid
            if valid:
                assert d == tdc.wrap(codes[index - 1] - codes[index - 2]), (name, index)
                valid_count += 1
            decoder.falling(*encode(int(code), offsets))
        assert valid_count > len(codes) - 50, name


@pytest.mark.parametrize("start", [
    {},
    {"error": -0.04, "ring_position": 7.3},
    {"error": 0.0, "ring_position": 13.9, "updates_after": 5},
])
def test_plant_matches_model_run(start):
    print(f"logic plant: 600 cycles against model.loop.run from {start or 'the default start'}", flush=True)
    model_corner = corner()
    changes = dict(start)
    error = changes.pop("error", 0.01)
    begin = lock_start(model_corner, error, **changes)
    record = close_like_model(Plant(model_corner, RATIO, begin), model_corner, begin, 600)
    reference = loop.run(model_corner, begin, 600)
    assert np.array_equal(record.d[:600], reference.d)
    assert np.max(np.abs(record.tin[:600] - reference.tin)) <= 1e-15
    assert record.frequency[:600] == pytest.approx(reference.frequency, rel=1e-12)


class Ripple:
    """model.loop's sinusoidal supply as a plant supply profile."""

    def __init__(self, noise):
        self.supply = loop._Supply(noise)

    def __call__(self, time):
        return self.supply.at(time)

    def integral(self, begin, end):
        return self.supply.integral(begin, end)


def test_plant_matches_model_run_with_supply_ripple():
    print("logic plant: 400 cycles with 20 mV of 10 MHz ripple against model.loop.run", flush=True)
    model_corner = corner()
    begin = lock_start(model_corner)
    noise = loop.Noise(thermal=False, ripple_volts=0.02, ripple_frequency=10e6, ripple_phase=0.4)
    record = close_like_model(Plant(model_corner, RATIO, begin, supply=Ripple(noise)), model_corner, begin, 400)
    reference = loop.run(model_corner, begin, 400, noise=noise)
    assert np.array_equal(record.d[:400], reference.d)
    assert np.max(np.abs(record.tin[:400] - reference.tin)) <= 1e-15
    assert record.supply[:400] == pytest.approx(0.02 * np.sin(2 * np.pi * 10e6 * 4e-9 * np.arange(400) + 0.4))


def test_numerical_supply_integral_matches_the_closed_form():
    """Open loop at fixed codes, so a code that one integral rounds the other way cannot move the DCO. The ring
    keeps each window's small integration error, so the positions are compared within a hundredth of a state."""
    print("logic plant: supply profile without its own integral", flush=True)
    model_corner = corner()
    begin = lock_start(model_corner)
    noise = loop.Noise(thermal=False, ripple_volts=0.02, ripple_frequency=10e6)
    ripple = Ripple(noise)
    numerical_plant = Plant(model_corner, RATIO, begin, supply=ripple.__call__)
    closed_plant = Plant(model_corner, RATIO, begin, supply=ripple)
    numerical = hold_codes(numerical_plant, 300, 32, 64)
    closed = hold_codes(closed_plant, 300, 32, 64)
    assert np.array_equal(numerical.tin, closed.tin)
    difference = np.abs(np.asarray(numerical_plant.positions[:300]) - np.asarray(closed_plant.positions[:300]))
    print(f"logic plant: positions within {np.max(difference):.2e} states", flush=True)
    assert 0 < np.max(difference) < 0.01


def test_rtl_twin_matches_model_from_the_first_valid_d():
    """The decoder drops D of cycle 1 at this start, so the RTL first updates on the falling edge of cycle 4."""
    print("logic plant: pll_ctrl twin on the encoded TDC words against model.loop.run", flush=True)
    setup = cases.set_up(cases.CASES["preset_lock_tt"])
    record = close_like_rtl(setup.plant(), setup.corner, setup.start, 500)
    valid = cases.decoder_updates(record.code)
    first = next(falling for falling in range(cases.TRACK_FROM, len(valid)) if valid[falling])
    assert first == 4 and all(valid[first:])
    reference = loop.run(setup.corner, dataclasses.replace(setup.start, updates_after=first), 500)
    assert np.array_equal(record.d[:500], reference.d)
    assert np.max(np.abs(record.tin[:500] - reference.tin)) <= 1e-15
    assert np.all(np.abs(record.tin[-64:] / 4e-9 - 0.46) < 0.03)


def test_stop_mask_runs_the_ring_forward_for_the_cycle():
    """The masked cycle moves the ring forward by Ts/Tf, and the ring keeps that shift, while Tin never moves. The
    skew is left out, because each turn leaves its own skew in the ring."""
    print("logic plant: one masked Stop at a fixed code", flush=True)
    model_corner = corner()
    model_corner = dataclasses.replace(model_corner, converter=dataclasses.replace(model_corner.converter,
                                                                                   skew=[0.0] * STATES))
    converter = model_corner.converter
    begin = lock_start(model_corner, 0.0)
    plain_plant, masked_plant = Plant(model_corner, RATIO, begin), Plant(model_corner, RATIO, begin)
    plain = hold_codes(plain_plant, 40, 32, 64)
    masked = hold_codes(masked_plant, 40, 32, 64, masked={20})
    assert np.array_equal(plain.tin, masked.tin)
    assert list(np.flatnonzero(masked.masked)) == [20]

    # Compare the ring positions at each Start
    forward = 4e-9 - plain.tin[20]
    shift = forward / converter.forward_state_time + forward / converter.backward_state_time
    moved = np.asarray(masked_plant.positions[:41]) - np.asarray(plain_plant.positions[:41])
    assert np.all(moved[:21] == 0)
    assert moved[21:] == pytest.approx(shift, abs=1e-9)
    assert masked.d[20] - plain.d[20] in (np.floor(shift), np.ceil(shift))
    assert np.all(np.abs(masked.d[21:] - plain.d[21:]) <= 1)


def split_plant(window=105e-12, forward=25e-12, backward=25e-12, stops=(), masked=()):
    """A plant whose ring holds the given Stops (seconds from the first Start), with no skew, offset or supply."""
    model_corner = corner()
    converter = dataclasses.replace(model_corner.converter, forward_state_time=forward, backward_state_time=backward,
                                    stop_window=window, path_offset=0.0, supply_coefficient=0.0,
                                    skew=[0.0] * STATES)
    model_corner = dataclasses.replace(model_corner, converter=converter)
    plant = Plant(model_corner, RATIO, lock_start(model_corner, 0.0))
    plant.stops = list(stops)
    plant.masked = [index in masked for index in range(len(stops))]
    return plant


def advances(plant, cycles=2):
    """Ring advance in states over the sample windows of the first cycles."""
    return [plant._ring(cycle, 0.0) for cycle in range(cycles)]


def test_stop_just_after_a_start_reads_in_the_earlier_window():
    """Cycle 0 has no Stop and the next one lands 20 ps after the second Start. With c = 105 ps and 25 ps states the
    first window reads (4000 - 2 (105 - 20))/25 = 153.2 states, not Ts/Tst = 160, and the second (2 c - Ts)/Tst."""
    print("logic plant: Stop 20 ps after a Start with a 105 ps Stop window", flush=True)
    early, late = advances(split_plant(stops=[4.020e-9, 8.420e-9]))
    assert early == pytest.approx(153.2, abs=1e-9)
    assert late == pytest.approx(-151.6, abs=1e-9)


def test_stop_beyond_the_window_reads_in_the_later_window():
    print("logic plant: Stop 150 ps after a Start with a 105 ps Stop window", flush=True)
    early, late = advances(split_plant(stops=[4.150e-9, 8.550e-9]))
    assert early == pytest.approx(160.0, abs=1e-9)
    assert late == pytest.approx((2 * 150 - 4000) / 25, abs=1e-9)


def test_stop_window_splits_forward_and_backward_state_times():
    """Forward 25 ps and backward 30 ps: the first window runs 3915 ps forward and 85 ps backward."""
    early, _ = advances(split_plant(forward=25e-12, backward=30e-12, stops=[4.020e-9, 8.420e-9]))
    assert early == pytest.approx(3915 / 25 - 85 / 30, abs=1e-9)


def test_masked_stop_inside_the_window_leaves_the_ring_forward():
    early, _ = advances(split_plant(stops=[4.020e-9, 8.420e-9], masked={0}))
    assert early == pytest.approx(160.0, abs=1e-9)


def test_zero_stop_window_splits_at_start():
    early, late = advances(split_plant(window=0.0, stops=[4.020e-9, 8.420e-9]))
    assert early == pytest.approx(160.0, abs=1e-9)
    assert late == pytest.approx((2 * 20 - 4000) / 25, abs=1e-9)


@pytest.mark.parametrize("window", [-1e-12, None, float("nan"), 1.5e-9])
def test_garbled_stop_window_fails(window):
    with pytest.raises(FitError, match="stop_window"):
        split_plant(window=window)


def test_missing_stop_window_fails():
    data = json.loads(CORNER.read_text())
    del data["converter"]["stop_window"]
    with pytest.raises(FitError, match="stop_window"):
        Corner.from_dict(data)


def test_band_steps_scale_the_frequency():
    print("logic plant: band gain", flush=True)
    model_corner = corner()
    begin = lock_start(model_corner, 0.0, frequency=4e9)
    for gain in (1.02, 1.05):
        base = hold_codes(Plant(model_corner, RATIO, begin, band_gain=gain), 30, 32, 64)
        up = hold_codes(Plant(model_corner, RATIO, begin, band_gain=gain), 30, 34, 64)
        assert base.frequency[5:] == pytest.approx(4e9, rel=1e-12)
        assert up.frequency[5:] == pytest.approx(4e9 * gain ** 2, rel=1e-12)
        assert list(up.band[5:]) == [34] * 25


def test_events_keep_order_and_release_reset_as_the_model_assumes():
    print("logic plant: event order and reset release", flush=True)
    model_corner = corner()
    begin = lock_start(model_corner)
    plant = Plant(model_corner, RATIO, begin)
    events = []
    while plant.cycles < 20:
        event = plant.pop()
        events.append(event)
        if event.take:
            with pytest.raises(RuntimeError):
                plant.pop()
            plant.take(32, 60)
        if event.stop:
            plant.mask_stop(0)
    times = [event.time for event in events]
    assert all(later > earlier for earlier, later in zip(times, times[1:]))
    for pin in ("clk_ref", "clk_sd", "div_clk"):
        levels = [event.level for event in events if event.pin == pin]
        assert all(level != following for level, following in zip(levels, levels[1:])), pin

    # Check the reset window
    release = next(index for index, event in enumerate(events) if event.pin == "rst_n")
    first_start = next(index for index, event in enumerate(events) if event.cycle == 0 and event.pin == "clk_ref")
    first_take = next(index for index, event in enumerate(events) if event.take)
    before = events[:release]
    assert sum(event.pin == "clk_ref" and event.level == 0 for event in before) >= 2
    assert sum(event.pin == "clk_sd" and event.level == 1 for event in before) >= 2
    assert not any(event.pin == "clk_ref" for event in events[release:first_start])
    assert sum(event.pin == "clk_sd" and event.level == 1 for event in events[release:first_take]) == 2
    assert events[first_start].time == plant.origin
    assert events[first_take].time > plant.origin

    # Each Stop is a div_clk rising edge
    stops = [event.time for event in events if event.stop]
    assert stops == [plant.to_ps(stop) for stop in plant.stops[:len(stops)]]


def cold_record(tin_ratio, frequency_ratio=1.0, cycles=80):
    """A record whose last cycles sit at the given Tin/Ts and share of N fref."""
    setup = cases.set_up(cases.CASES["cold_start_tt"])
    period = setup.corner.reference_period
    target = setup.case.ratio / period
    record = type("Record", (), {})()
    record.tin = np.full(cycles, tin_ratio * period)
    record.frequency = np.full(cycles, frequency_ratio * target)
    record.band = np.full(cycles, 41)
    return setup, record


def test_cold_lock_passes_a_locked_end():
    setup, record = cold_record(0.46)
    verdict = cases.cold_lock(setup, record, {"lock": 1, "cal_error": 0})
    assert verdict.passed, verdict.reason


@pytest.mark.parametrize("pins, tin_ratio, frequency_ratio, reason", [
    ({"lock": 0, "cal_error": 0}, 0.46, 1.0, "lock is low"),
    ({"lock": 1, "cal_error": 1}, 0.46, 1.0, "cal_error"),
    ({"lock": 1, "cal_error": 0}, 0.495, 1.0, "Tin/Ts"),
    ({"lock": 1, "cal_error": 0}, 0.425, 1.0, "Tin/Ts"),
    ({"lock": 1, "cal_error": 0}, 0.46, 1.002, "mean frequency"),
    ({"lock": 1, "cal_error": 0}, 0.46, 0.998, "mean frequency"),
    ({}, 0.46, 1.0, "lock is low"),
])
def test_cold_lock_names_each_miss(pins, tin_ratio, frequency_ratio, reason):
    setup, record = cold_record(tin_ratio, frequency_ratio)
    verdict = cases.cold_lock(setup, record, pins)
    assert not verdict.passed and reason in verdict.reason


def test_cold_lock_fails_a_short_record():
    setup, record = cold_record(0.46, cycles=10)
    assert not cases.cold_lock(setup, record, {"lock": 1, "cal_error": 0}).passed
