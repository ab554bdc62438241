"""The logic bench's droops through a wrap of Tin."""

import types

import numpy as np
import pytest

from benches.logic import cases, cases_wrap
from benches.logic.cases import Verdict
from model.params import Corner

PERIOD = 4e-9


@pytest.mark.parametrize("name", sorted(cases_wrap.WRAPS))
def test_depth_slows_the_clock_by_its_share(name):
    wrap = cases_wrap.WRAPS[name]
    case = cases.CASES[name]
    sensitivity = Corner.from_json(cases.ROOT / wrap.corner).oscillator.supply_sensitivity
    begin, length, depth = case.droop
    print(f"{name}: {100 * depth:.3f} % of the supply for a clock {100 * wrap.slow:.0f} % slow", flush=True)
    assert (1 - depth) ** sensitivity == pytest.approx(1 - wrap.slow, rel=1e-12)
    assert (begin, length) == (wrap.begin, 2e-6)
    assert 0 < wrap.landing < Corner.from_json(cases.ROOT / wrap.corner).converter.stop_window
    assert case.check == "droop_wrap" and case.cold


def test_wraps_name_the_cycles_without_a_stop():
    tin = np.array([0.9, 0.99, 1.005, 0.08, np.nan, 1.0]) * PERIOD
    found = cases_wrap.wraps(tin, PERIOD, 1, 6)
    assert [cycle for cycle, _ in found] == [2, 5]
    assert found[0][1] == pytest.approx(20e-12)
    assert found[1][1] == pytest.approx(0.0, abs=1e-18)
    assert cases_wrap.wraps(tin, PERIOD, 3, 5) == []


def held_run(name, fall_early=None, landing=20e-12):
    """A record and status words of a wrap case whose hold covers the droop, with one wrap at `landing`."""
    wrap = cases_wrap.WRAPS[name]
    setup = cases.set_up(cases.CASES[name])
    cycles = int(wrap.begin / PERIOD) + 800
    rise = int(np.ceil(wrap.begin / PERIOD)) + 2
    back = int(np.ceil((wrap.begin + cases_wrap.HOLD_LENGTH) / PERIOD))
    tin = np.full(cycles, 0.46 * PERIOD)
    tin[rise + 100] = PERIOD + landing
    frequency = np.full(cycles, 16 / PERIOD)
    frequency[rise:back] *= 1 - wrap.slow
    hold = np.zeros(cycles, dtype=int)
    hold[rise:back + 8] = 1
    if fall_early is not None:
        hold[rise + fall_early] = 0
    status = list(hold << cases_wrap.HOLD_BIT)
    record = types.SimpleNamespace(tin=tin, frequency=frequency)
    return setup, record, {"status_by_cycle": status}


@pytest.fixture
def droop_passes(monkeypatch):
    monkeypatch.setattr(cases, "droop", lambda setup, record, pins: Verdict(True, "", {}))


def test_held_droop_passes(droop_passes):
    setup, record, pins = held_run("droop_7pct_wrap20ps_tt", landing=21e-12)
    verdict = cases_wrap.droop_wrap(setup, record, pins)
    print(f"wrap check: {verdict.figures}", flush=True)
    assert verdict.passed, verdict.reason
    assert verdict.figures["wrap_landing_ps"] == pytest.approx(21.0)
    assert verdict.figures["held_slow_pct"] == pytest.approx(7.0)
    assert verdict.figures["hold_length_us"] == pytest.approx((verdict.figures["hold_fall_cycle"]
                                                               - verdict.figures["hold_rise_cycle"]) * 4e-3)


def test_early_release_fails(droop_passes):
    setup, record, pins = held_run("droop_7pct_wrap20ps_tt", fall_early=150)
    verdict = cases_wrap.droop_wrap(setup, record, pins)
    assert not verdict.passed and "hold fell at cycle" in verdict.reason


@pytest.mark.parametrize("landing", [17e-12, 23e-12, 60e-12])
def test_missed_landing_fails(droop_passes, landing):
    setup, record, pins = held_run("droop_7pct_wrap20ps_tt", landing=landing)
    verdict = cases_wrap.droop_wrap(setup, record, pins)
    assert not verdict.passed and "no wrap in the hold landed" in verdict.reason


def test_missing_status_fails(droop_passes):
    setup, record, pins = held_run("droop_7pct_wrap20ps_tt")
    pins["status_by_cycle"][int(cases_wrap.WRAPS["droop_7pct_wrap20ps_tt"].begin / PERIOD) + 5] = None
    verdict = cases_wrap.droop_wrap(setup, record, pins)
    assert not verdict.passed and "status was not read" in verdict.reason


def test_the_droop_checks_still_apply(monkeypatch):
    monkeypatch.setattr(cases, "droop", lambda setup, record, pins: Verdict(False, "the output reached 1.0200 N fref",
                                                                            {}))
    setup, record, pins = held_run("droop_7pct_wrap20ps_tt")
    verdict = cases_wrap.droop_wrap(setup, record, pins)
    assert not verdict.passed and "1.0200 N fref" in verdict.reason
