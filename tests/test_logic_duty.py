"""The logic bench's duty detector and the checks of its duty cases."""

import math

import numpy as np
import pytest

from benches.logic import cases, cases_duty as duty_cases
from benches.logic.plant import Detector, DutyDetector
from model.duty import TRACK_PERIOD, search_result
from model.params import FitError

VDD = 0.7
PERIOD = 4e-9


def settle(detector, code, az=False, volts=0.0, cycles=12, start=0):
    return [detector.cycle(code, az, (start + cycle) * PERIOD, volts) for cycle in range(cycles)]


# Duty against code, drift and supply

def test_duty_known_answers():
    print("duty detector: duty at a code, with drift and a droop")
    model = DutyDetector(base=0.512, drift=100.0)
    assert model.duty(32) == pytest.approx(0.512)
    assert model.duty(40) == pytest.approx(0.542)
    assert model.duty(0) == pytest.approx(0.392)
    assert model.duty(32, time=10e-6) == pytest.approx(0.513)
    assert model.duty(32, volts=-0.07) == pytest.approx(0.498)


@pytest.mark.parametrize("code", [0, 2, 3, 21, 40, 60, 61, 62, 63])
def test_base_puts_the_answer_at_the_code(code):
    model = DutyDetector(base=duty_cases.base_for(code))
    assert search_result(model.high) == code
    if code < 63:
        assert not model.high(code) and model.high(code + 1)


@pytest.mark.parametrize("fields", [dict(base=1.2), dict(base=0.0), dict(step=0.0), dict(pole=-1.0)])
def test_detector_refuses_garbled_settings(fields):
    print(f"duty detector: {fields} must fail")
    with pytest.raises(FitError):
        DutyDetector(**fields)


def test_duty_refuses_a_code_out_of_range():
    with pytest.raises(FitError):
        DutyDetector().duty(64)
    with pytest.raises(FitError):
        DutyDetector().duty(-1)


# Filters and comparator

def test_filter_step_response():
    """Each pole takes 1 - a of the remaining step a period, a = exp(-2 pi 90 MHz 4 ns) = 0.104."""
    print("duty detector: two-pole step response over one period")
    detector = Detector(DutyDetector(), VDD, PERIOD)
    decay = math.exp(-2 * math.pi * 90e6 * PERIOD)
    assert decay == pytest.approx(0.1041, abs=1e-4)
    detector.clock = [0.0, 0.0]
    detector._filter(detector.clock, 1.0)
    assert detector.clock[0] == pytest.approx(1 - decay)
    assert detector.clock[1] == pytest.approx((1 - decay) ** 2)


def test_comparator_sign_and_residual():
    print("duty detector: comparator sign, residual and auto-zero")
    above = Detector(DutyDetector(base=0.503), VDD, PERIOD)
    below = Detector(DutyDetector(base=0.497), VDD, PERIOD)
    assert settle(above, 32)[-1] == 1
    assert settle(below, 32)[-1] == 0

    # The residual counts toward a high duty
    inside = Detector(DutyDetector(base=0.4997, residual=0.0005), VDD, PERIOD)
    outside = Detector(DutyDetector(base=0.4993, residual=0.0005), VDD, PERIOD)
    assert settle(inside, 32)[-1] == 1
    assert settle(outside, 32)[-1] == 0


def test_comparator_is_meaningless_in_and_just_after_auto_zero():
    detector = Detector(DutyDetector(base=0.45), VDD, PERIOD)
    during = settle(detector, 32, az=True, cycles=64)
    assert 0 < sum(during) < 64
    after = settle(detector, 32, cycles=3, start=64)
    assert after[1:] == [0, 0]


def test_code_step_crosses_in_the_second_period():
    """A step of 8 codes toward a threshold 7.5 codes away covers about 0.8 of the step in one period and 0.95 in
    two; at half the pole frequency it takes four periods to cross."""
    for pole, expected in ((90e6, [0, 1, 1, 1]), (45e6, [0, 0, 0, 1])):
        detector = Detector(DutyDetector(base=duty_cases.base_for(39), pole=pole), VDD, PERIOD)
        settle(detector, 32)
        assert settle(detector, 40, cycles=4) == expected, pole


def test_supply_alone_never_flips_the_decision():
    """Identical filters on the clock and on vdd/2 keep the sign of duty - 50 % through a 10 % droop."""
    print("duty detector: a droop without a duty change, and with one")
    detector = Detector(DutyDetector(base=0.497, supply_gain=0.0), VDD, PERIOD)
    settle(detector, 32)
    droop = [-0.07] * 10 + [0.0] * 10
    assert [detector.cycle(32, False, 0.0, volts) for volts in droop] == [0] * 20

    # With the supply moving the duty by 0.2 a volt, 70 mV lowers it by 1.4 %
    detector = Detector(DutyDetector(base=0.51, supply_gain=0.2), VDD, PERIOD)
    settle(detector, 32)
    assert settle(detector, 32, volts=-0.07)[-1] == 0
    assert settle(detector, 32)[-1] == 1


def test_plant_refuses_cycles_out_of_order():
    setup = cases.set_up(cases.CASES["duty_search_low_tt"])
    plant = setup.plant()
    assert plant.compare(0, 32, 1) in (0, 1)
    with pytest.raises(RuntimeError):
        plant.compare(2, 32, 0)


# Checks of the duty cases

def status_words(states, locks, duties):
    return [int(state) | int(lock) << cases.LOCK_BIT | int(duty) << cases.DUTY_SHIFT
            for state, lock, duty in zip(states, locks, duties)]


def search_run(name, found, search_cycles=386, lock_delay=64, cycles=4000, begin=2000):
    """A cold start's record and pins whose duty search ran from `begin` and settled on `found`."""
    setup = cases.set_up(cases.CASES[name])
    period = setup.corner.reference_period
    end = begin + search_cycles
    states = np.full(cycles, 5)
    states[begin:end] = cases.DUTY_STATE
    states[end:] = 6
    locks = np.zeros(cycles, dtype=int)
    locks[end + lock_delay:] = 1
    duties = np.full(cycles, 32)
    duties[end:] = found
    record = type("Record", (), {})()
    record.tin = np.full(cycles, 0.46 * period)
    record.frequency = np.full(cycles, setup.case.ratio / period)
    record.band = np.full(cycles, 41)
    pins = {"lock": 1, "cal_error": 0, "status_by_cycle": status_words(states, locks, duties)}
    return setup, record, pins


def test_search_check_passes_the_answer():
    print("duty cases: a search on the answer passes, off by one fails")
    for name, answer in (("duty_search_low_tt", 2), ("duty_search_high_tt", 61)):
        verdict = duty_cases.duty_search(*search_run(name, answer))
        assert verdict.passed, verdict.reason
        assert verdict.figures["duty_expected"] == answer
        for wrong in (answer - 1, answer + 1):
            verdict = duty_cases.duty_search(*search_run(name, wrong))
            assert not verdict.passed and "settled on code" in verdict.reason


def test_search_check_catches_an_early_lock_and_a_long_search():
    verdict = duty_cases.duty_search(*search_run("duty_search_low_tt", 2, lock_delay=-10))
    assert not verdict.passed and "before the duty search ended" in verdict.reason
    verdict = duty_cases.duty_search(*search_run("duty_search_low_tt", 2, search_cycles=450))
    assert not verdict.passed and "not six windows" in verdict.reason


def test_droop_check_takes_one_code_and_wants_a_repeat():
    print("duty cases: the droop case's tolerance and its repeated decision")
    begin = int(duty_cases.DROOP[0] / PERIOD) - 200
    for found, passed in ((39, True), (40, True), (41, True), (42, False), (38, False)):
        verdict = duty_cases.duty_search(*search_run("duty_search_droop_tt", found, search_cycles=516, begin=begin))
        assert verdict.passed is passed, (found, verdict.reason)
    verdict = duty_cases.duty_search(*search_run("duty_search_droop_tt", 40, search_cycles=387, begin=begin))
    assert not verdict.passed and "no decision was repeated" in verdict.reason
    verdict = duty_cases.duty_search(*search_run("duty_search_droop_tt", 40, search_cycles=516, begin=begin + 400))
    assert not verdict.passed and "missed the search" in verdict.reason


def test_search_check_refuses_a_missing_status():
    setup, record, pins = search_run("duty_search_low_tt", 2)
    assert not duty_cases.duty_search(setup, record, dict(pins, status_by_cycle=[])).passed
    garbled = list(pins["status_by_cycle"])
    garbled[100] = None
    assert not duty_cases.duty_search(setup, record, dict(pins, status_by_cycle=garbled)).passed
    no_search = [word & ~cases.STATE_MASK | 6 for word in pins["status_by_cycle"]]
    verdict = duty_cases.duty_search(setup, record, dict(pins, status_by_cycle=no_search))
    assert not verdict.passed and "no duty search ran" in verdict.reason


def tracking_run(codes_at_moves, spacing=TRACK_PERIOD, cycles=40000):
    """A preset start whose duty code takes each of `codes_at_moves` in turn, one every `spacing` cycles."""
    setup = cases.set_up(cases.CASES["duty_tracking_tt"])
    period = setup.corner.reference_period
    duties = np.full(cycles, setup.case.preset_duty)
    for index, code in enumerate(codes_at_moves):
        duties[(index + 1) * spacing + 3:] = code
    record = type("Record", (), {})()
    record.tin = np.full(cycles, 0.46 * period)
    record.frequency = np.full(cycles, setup.case.ratio / period)
    record.band = np.full(cycles, 32)
    pins = {"lock": 1, "cal_error": 0, "status_by_cycle": status_words(np.full(cycles, 6), np.ones(cycles), duties)}
    return setup, record, pins


# The bench's own run: the answer falls from 30 to 26 over 40,000 cycles
FOLLOWING = [31, 30, 29, 28, 29, 28, 27, 28, 27]


def test_tracking_check_passes_a_following_code():
    print("duty cases: tracking that follows the drift passes")
    verdict = duty_cases.duty_tracking(*tracking_run(FOLLOWING))
    assert verdict.passed, verdict.reason
    assert verdict.figures["duty_answer_end"] == 26


@pytest.mark.parametrize("codes, spacing, reason", [
    ([31, 32, 33, 34, 35, 36, 37, 38, 39], TRACK_PERIOD, "against the decision"),
    ([31, 29, 28, 27, 28, 27, 26, 27, 26], TRACK_PERIOD, "more than one step"),
    (FOLLOWING, TRACK_PERIOD // 2, "apart"),
    ([31, 30, 31, 30, 31, 30, 31, 30, 31], TRACK_PERIOD, "ended at"),
    ([31, 30], TRACK_PERIOD, "moves in"),
])
def test_tracking_check_names_each_fault(codes, spacing, reason):
    verdict = duty_cases.duty_tracking(*tracking_run(codes, spacing))
    assert not verdict.passed and reason in verdict.reason, verdict.reason
