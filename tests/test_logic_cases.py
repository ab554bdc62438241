"""Measurements of the logic bench's control cases."""

import math

import numpy as np
import pytest

from benches.logic import cases, cases_control as control
from benches.logic.cases_control import BusWrite
from benches.logic.plant import Record
from model import converter as tdc
from model.logic import loop_gains, register_words
from model.params import Corner, FitError

STATE_TIME = 33.1e-12
FINE_GAIN = 0.0025
PERIOD = 4e-9


def nominal_words():
    kp, ki = loop_gains(FINE_GAIN, STATE_TIME)
    kp_word, ki_word, _ = register_words(kp, ki, -9.7)
    return kp_word, ki_word


def test_bandwidth_of_nominal_words():
    print("checking the bandwidth of the nominal gain words")
    kp_word, ki_word = nominal_words()
    assert control.loop_bandwidth(kp_word, FINE_GAIN, STATE_TIME) == pytest.approx(5e6, rel=0.01)
    assert control.integral_scale(ki_word, FINE_GAIN, STATE_TIME, PERIOD) == pytest.approx(1.0, rel=0.01)


def test_bandwidth_follows_gain_and_kp():
    print("checking that the bandwidth scales with Kp and the DCO gain")
    kp_word, ki_word = nominal_words()
    base = control.loop_bandwidth(kp_word, FINE_GAIN, STATE_TIME)
    assert control.loop_bandwidth(2 * kp_word, FINE_GAIN, STATE_TIME) == pytest.approx(2 * base)
    assert control.loop_bandwidth(kp_word, FINE_GAIN / 2, STATE_TIME) == pytest.approx(base / 2)
    assert control.integral_scale(ki_word, 1.1 * FINE_GAIN, STATE_TIME, PERIOD) == pytest.approx(
        1.1 * control.integral_scale(ki_word, FINE_GAIN, STATE_TIME, PERIOD))


def test_bandwidth_of_the_model_corner():
    print("checking the bandwidth of the made-up corner's own words")
    corner = Corner.from_json(cases.ROOT / control.CORNER)
    bandwidth = control.loop_bandwidth(corner.logic.kp, corner.oscillator.fine_gain,
                                       tdc.state_time(corner.converter))
    assert abs(bandwidth / 5e6 - 1) < control.BANDWIDTH_TOLERANCE


@pytest.mark.parametrize("value", [0, -53, None, math.nan, math.inf])
def test_bandwidth_refuses_garbled_input(value):
    print(f"checking that a Kp of {value!r} fails")
    with pytest.raises(FitError):
        control.loop_bandwidth(value, FINE_GAIN, STATE_TIME)
    with pytest.raises(FitError):
        control.integral_scale(428, FINE_GAIN, value, PERIOD)


def test_loop_gain_residual():
    print("checking the loop gain left after calibration")
    assert control.loop_gain_residual(53, 53, 0.10) == pytest.approx(0.10)
    assert control.loop_gain_residual(53, 48, 0.10) == pytest.approx(48 * 1.1 / 53 - 1)
    assert control.loop_gain_residual(53, 60, -0.10) == pytest.approx(60 * 0.9 / 53 - 1)
    assert control.loop_gain_residual(50, 100, 0.0) == pytest.approx(1.0)
    for garbled in ((0, 53, 0.1), (53, None, 0.1), (53, 53, -1.0)):
        with pytest.raises(FitError):
            control.loop_gain_residual(*garbled)


def test_calibration_attempts():
    print("checking attempts from the calibration's length")
    assert control.calibration_attempts(48) == 1
    assert control.calibration_attempts(69) == 2
    assert control.calibration_attempts(111) == 4
    assert control.calibration_attempts(85) == 4
    for cycles in (0, 47, 49, 132, -21):
        with pytest.raises(FitError):
            control.calibration_attempts(cycles)


def test_runs():
    print("checking runs of a state")
    assert control.runs([0, 2, 2, 3, 2, 2, 2], 2) == [(1, 3), (4, 7)]
    assert control.runs([1, 1], 2) == []


def test_largest_step_both_orders():
    print("checking the largest Dtarget step in both orders")
    small_first = [0xFF65, 0xFF64, 0xFF64, 0xFF74, 0xFF74]
    assert control.largest_step(small_first) == (16, 3)
    large_first = [0xFF74, 0xFF64, 0xFF64, 0xFF65, 0xFF65]
    assert control.largest_step(large_first) == (-16, 1)
    assert control.largest_step([0xFF65] * 4) == (0, None)
    with pytest.raises(FitError):
        control.largest_step([0xFF65, None, 0xFF65])


def test_worst_near_events_both_orders():
    print("checking the worst Tin/Ts near events in both orders")
    ratio = np.full(100, 0.46)
    ratio[12] = 0.47
    ratio[52] = 0.44
    assert control.worst_near(ratio, [10, 50], 4, 16) == (0.44, 52)
    ratio[12], ratio[52] = 0.44, 0.47
    assert control.worst_near(ratio, [10, 50], 4, 16) == (0.44, 12)

    # A cycle outside every window is ignored
    ratio[80] = 0.30
    assert control.worst_near(ratio, [10, 50], 4, 16)[1] == 12


def test_worst_near_refuses_garbled_input():
    print("checking that missing events or Tin fail")
    ratio = np.full(20, 0.46)
    with pytest.raises(FitError):
        control.worst_near(ratio, [], 4, 16)
    with pytest.raises(FitError):
        control.worst_near(ratio, [40], 4, 16)
    ratio[5] = np.nan
    with pytest.raises(FitError):
        control.worst_near(ratio, [3], 4, 16)


def test_state_sequence():
    print("checking the state sequence")
    assert control.state_sequence([0, 0, 2, 2, 3, 4, 4, 6]) == [0, 2, 3, 4, 6]


WRITES = (BusWrite(10, 0x0, 0x070C, accepted=False), BusWrite(14, 0xB, 0x8000, accepted=True),
          BusWrite(18, 0x1, 0x003F, accepted=True))
ERROR = 1 << 15


def write_records(before_after):
    return [{"cycle": write.cycle, "address": write.address, "data": write.data, "before": before,
             "after": after} for write, (before, after) in zip(WRITES, before_after)]


def status_words(error_cycles, length=22):
    return [ERROR | 6 if cycle in error_cycles else 6 for cycle in range(length)]


def test_writes_refused_and_cleared():
    print("checking a refused write, its sticky error and the clear")
    records = write_records([(0x1003, 0x1003), (ERROR | 6, 6), (32, 63)])
    assert control.judge_writes(WRITES, records, status_words(range(10, 14))) == []


def test_writes_catch_faults():
    print("checking that a taken refused write, a missing or stuck error and a lost write fail")
    taken = write_records([(0x1003, 0x070C), (ERROR | 6, 6), (32, 63)])
    assert control.judge_writes(WRITES, taken, status_words(range(10, 14)))
    good = write_records([(0x1003, 0x1003), (ERROR | 6, 6), (32, 63)])
    assert control.judge_writes(WRITES, good, status_words(()))
    assert control.judge_writes(WRITES, good, status_words(range(10, 22)))
    assert control.judge_writes(WRITES, good, status_words(range(10, 12)))
    lost = write_records([(0x1003, 0x1003), (ERROR | 6, 6), (32, 32)])
    assert control.judge_writes(WRITES, lost, status_words(range(10, 14)))


def test_writes_refuse_garbled_records():
    print("checking that missing readbacks or status fail")
    missing = write_records([(0x1003, None), (ERROR | 6, 6), (32, 63)])
    assert control.judge_writes(WRITES, missing, status_words(range(10, 14)))
    assert control.judge_writes(WRITES, write_records([(0x1003, 0x1003)]), status_words(range(10, 14)))
    status = status_words(range(10, 14))
    status[11] = None
    good = write_records([(0x1003, 0x1003), (ERROR | 6, 6), (32, 63)])
    assert control.judge_writes(WRITES, good, status)


def test_every_control_case_sets_up():
    print("checking the set-up of every control case")
    for name in control.CONTROL_CASES:
        assert name in cases.CASES
        setup = cases.set_up(cases.CASES[name])
        assert cases.CASES[name].check in cases.PIN_CHECKS
        print(f"  {name}: {setup.parameters}")


def test_gain_error_moves_the_plant_only():
    print("checking that a gain error leaves the registers at the nominal gain")
    nominal = cases.set_up(cases.CASES["cold_start_tt"])
    fast = cases.set_up(cases.CASES["gain_cal_plus10pct_tt"])
    assert fast.parameters == nominal.parameters
    assert fast.corner.oscillator.fine_gain == pytest.approx(1.1 * nominal.corner.oscillator.fine_gain)


def test_later_steps_up_move_only_the_step():
    """The later steps up share the presets of lasting_step_up_ff and step 3 and 8 reference periods later, and the
    half step shares them too."""
    print("checking the later steps up against lasting_step_up_ff")
    base = cases.CASES["lasting_step_up_ff"]
    for cycles in (3, 8):
        later = cases.CASES[f"lasting_step_up_ff_late{cycles}"]
        assert cases.set_up(later).parameters == cases.set_up(base).parameters
        assert (later.corner, later.duration, later.check, later.cold) == (base.corner, base.duration, "droop", True)
        for (time, volts), (base_time, base_volts) in zip(later.supply, base.supply, strict=True):
            assert time - base_time == pytest.approx(cycles * PERIOD, abs=1e-15)
            assert volts == base_volts
        profile = cases.Profile(later.supply, vdd=0.735)
        assert profile(18e-6 + (cycles - 0.5) * PERIOD) == pytest.approx(-0.07)
        assert profile(18.001e-6 + (cycles + 0.5) * PERIOD) == pytest.approx(0.0)

    # The half step ends at 0.70 V, 35 mV below the corner's supply
    half = cases.CASES["half_step_up_ff"]
    assert cases.set_up(half).parameters == cases.set_up(base).parameters
    assert cases.Profile(half.supply, vdd=0.735)(30e-6) == pytest.approx(-0.035)


def test_late_stop_presets_the_dtarget_of_its_lock_point():
    """At the made-up corner Ts/Tst is 120.85 codes, so Tin/Ts 0.52 is D = 4.83 codes (77 in Q.4) and 0.75 is
    60.42 codes (967)."""
    print("checking the presets of the late-Stop trim cases")
    for name, word in (("trim_late_stop_tt", 77), ("trim_late_stop_75_tt", 967)):
        setup = cases.set_up(cases.CASES[name])
        assert setup.parameters["PRESET_DTARGET"] == word
        assert setup.parameters["TRIM_ENABLE"] == 1 and "PRESET_START" not in setup.parameters
        assert setup.start.tin / PERIOD == pytest.approx(setup.case.lock_ratio, abs=0.001)
    assert "TRIM_ENABLE" not in cases.set_up(cases.CASES["preset_lock_tt"]).parameters


def late_stop_run(masked_d=121, jump=0.0, dfull_error=0, measured=True, tin_ratio=0.52, cycles=4000):
    """A record and pins of a preset start at `tin_ratio` with Stops masked at cycles 4 + 256 k and the trim's
    measurement on the cycle after the 16th, as `trim_late_stop` reads them."""
    setup = cases.set_up(cases.CASES["trim_late_stop_tt"])
    masked_cycles = list(range(4, cycles, 256))
    tin = np.full(cycles, tin_ratio * PERIOD)
    tin[masked_cycles[3] + 2:] += jump * PERIOD
    d = np.full(cycles, 5)
    d[masked_cycles] = masked_d
    masked = np.zeros(cycles, dtype=bool)
    masked[masked_cycles] = True
    taken = masked_cycles[15] + 3
    status = [(1 << control.MEASURED_BIT if measured and cycle >= taken else 0) for cycle in range(cycles)]
    total = int(np.sum(d[masked_cycles[:16]])) + dfull_error
    dfull = [total if measured and cycle >= taken else 0 for cycle in range(cycles)]
    empty = np.zeros(cycles)
    record = Record(tin=tin, d=d, frequency=empty, band=empty, fine=empty, supply=empty, code=empty, masked=masked)
    pins = {"status_by_cycle": status, "bus": {"watch": {control.ADDRESS_DFULL: dfull}}}
    return setup, record, pins


def test_late_stop_passes_a_clean_run():
    verdict = control.trim_late_stop(*late_stop_run())
    print(verdict)
    assert verdict.passed
    assert verdict.figures["masked_stops"] == 16 and verdict.figures["dfull"] == 16 * 121


@pytest.mark.parametrize("change, words", [
    (dict(masked_d=60), "masked D"),
    (dict(jump=0.05), "near a masked Stop"),
    (dict(jump=-0.05), "near a masked Stop"),
    (dict(dfull_error=1), "the trim measured"),
    (dict(dfull_error=-1), "the trim measured"),
    (dict(measured=False), "never measured"),
    (dict(tin_ratio=0.505), "masked at Tin/Ts"),
])
def test_late_stop_catches_faults(change, words):
    verdict = control.trim_late_stop(*late_stop_run(**change))
    print(verdict)
    assert not verdict.passed and words in verdict.reason


def test_late_stop_refuses_missing_reads():
    setup, record, pins = late_stop_run()
    del pins["bus"]
    assert not control.trim_late_stop(setup, record, pins).passed
    setup, record, pins = late_stop_run()
    pins["status_by_cycle"][10] = None
    assert not control.trim_late_stop(setup, record, pins).passed
    setup, record, pins = late_stop_run()
    record.masked[:] = False
    assert not control.trim_late_stop(setup, record, pins).passed
