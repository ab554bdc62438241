# Logic bench cases of the duty-cycle search and tracking
import numpy as np

from model.duty import TRACK_PERIOD, WINDOW, search_result
from model.params import FitError

from . import cases
from .cases import Case, Verdict
from .plant import DUTY_MIDDLE, DutyDetector

CORNER = "tests/cases/model_corner.json"
LOCK_BAND = 41
REFERENCE_PERIOD = 4e-9

SEARCH_WINDOWS = 6
# The search's state lasts its windows, the start edge, at most one step to the result and the hand-over
SEARCH_SLACK = 4

# First cycle of the duty search in a cold start at the lock band of the made-up corner, as the status shows it
SEARCH_START = 2789


def base_for(code, step=DutyDetector.step, residual=DutyDetector.residual):
    """The base duty at which `code` is the search's answer, its threshold half a code above it."""
    return 0.5 - residual - (code + 0.5 - DUTY_MIDDLE) * step


# A 10 % droop of 100 ns from the compare phase of the fourth window, whose trial is 44 for an answer of 40.
# It lowers the duty by 1.4 %, almost four codes, so a decision taken under it would end the search at 44
DROOP_CODE = 40
DROOP = ((SEARCH_START + 1 + 3 * WINDOW + 42) * REFERENCE_PERIOD, 100e-9, 0.10)

# Tracking: the answer falls one code every two and a half tracking periods from code 30, so that it never
# changes within a window of a decision
TRACK_CODE = 30
TRACK_DRIFT = DutyDetector.step / (2.5 * TRACK_PERIOD * REFERENCE_PERIOD)


def _cold(name, check, duration, **fields):
    return Case(name=name, corner=CORNER, ratio=16, duration=duration, start_error=0.0, check=check, cold=True,
                lock_band=LOCK_BAND, **fields)


DUTY_CASES = {case.name: case for case in [
    _cold("duty_search_low_tt", "duty_search", 20e-6, duty_base=base_for(2)),
    _cold("duty_search_high_tt", "duty_search", 20e-6, duty_base=base_for(61)),
    _cold("duty_search_droop_tt", "duty_search", 20e-6, duty_base=base_for(DROOP_CODE), droop=DROOP),
    Case(name="duty_tracking_tt", corner=CORNER, ratio=16, duration=160e-6, start_error=0.01,
         check="duty_tracking", duty_base=base_for(TRACK_CODE), duty_drift=TRACK_DRIFT, preset_duty=TRACK_CODE),
]}


def _status(pins):
    status = pins.get("status_by_cycle")
    if not status or any(word is None for word in status):
        raise FitError("the status was not read in every cycle")
    return np.asarray(status, dtype=int)


def duty_search(setup, record, pins):
    """A cold start whose duty search settles on the plant's answer (within one code when a droop struck it)
    before lock rises. A droop must fall inside the search and force a repeated decision."""
    verdict = cases.cold_lock(setup, record, pins)
    failures = [verdict.reason] if verdict.reason else []
    figures = dict(verdict.figures)
    detector = setup.detector()
    period = setup.corner.reference_period
    try:
        status = _status(pins)
        states = status & cases.STATE_MASK
        searching = np.flatnonzero(states == cases.DUTY_STATE)
        if searching.size == 0:
            raise FitError("no duty search ran")
        first, end = int(searching[0]), int(searching[-1]) + 1
        if end - first != searching.size:
            raise FitError("the duty search ran more than once")
        if end >= status.size:
            raise FitError("the run ended inside the duty search")
    except FitError as error:
        return Verdict(False, "; ".join(failures + [str(error)]), figures)

    expected = search_result(lambda code: detector.high(code, end * period))
    found = int(status[end] >> cases.DUTY_SHIFT & cases.DUTY_MASK)
    windows = (end - first) / WINDOW
    figures.update(duty_expected=expected, duty_found=found, duty_search_start=first, duty_search_cycles=end - first,
                   duty_windows=windows, duty_at_end=int(status[-1] >> cases.DUTY_SHIFT & cases.DUTY_MASK))
    if setup.case.droop is None:
        if found != expected:
            failures.append(f"the search settled on code {found}, the plant's answer is {expected}")
        if not SEARCH_WINDOWS * WINDOW <= end - first <= SEARCH_WINDOWS * WINDOW + SEARCH_SLACK:
            failures.append(f"the search took {end - first} cycles, not six windows")
    else:
        droop_cycle = int(setup.case.droop[0] / period)
        figures["droop_cycle"] = droop_cycle
        if abs(found - expected) > 1:
            failures.append(f"the search settled on code {found} under a droop, the answer without it is {expected}")
        if not first <= droop_cycle < end:
            failures.append(f"the droop at cycle {droop_cycle} missed the search, cycles {first} to {end - 1}")
        if end - first < (SEARCH_WINDOWS + 1) * WINDOW:
            failures.append(f"the search took {end - first} cycles, so no decision was repeated")
    return Verdict(not failures, "; ".join(failures), figures)


def duty_tracking(setup, record, pins):
    """A preset start with the preset duty code, tracking in lock while the plant's answer drifts down: every
    move is one code in the direction of the settled decision, at most one every 4096 cycles, and the code stays
    within one of the answer from the second decision on."""
    verdict = cases.cold_lock(setup, record, pins)
    failures = [verdict.reason] if verdict.reason else []
    figures = dict(verdict.figures)
    detector = setup.detector()
    period = setup.corner.reference_period
    try:
        status = _status(pins)
        if np.any((status & cases.STATE_MASK) == cases.DUTY_STATE):
            raise FitError("a preset start ran the duty search")
    except FitError as error:
        return Verdict(False, "; ".join(failures + [str(error)]), figures)
    codes = status >> cases.DUTY_SHIFT & cases.DUTY_MASK
    moves = np.flatnonzero(np.diff(codes)) + 1
    answers = [search_result(lambda code, time=cycle * period: detector.high(code, time)) for cycle in moves]
    wrong = [int(cycle) for cycle in moves
             if codes[cycle] - codes[cycle - 1] != (-1 if detector.high(int(codes[cycle - 1]), cycle * period) else 1)]
    far = [int(cycle) for cycle, answer in zip(moves[1:], answers[1:]) if abs(int(codes[cycle]) - answer) > 1]
    spacing = np.diff(moves)
    final_answer = search_result(lambda code: detector.high(code, (status.size - 1) * period))
    figures.update(duty_start=int(codes[0]), duty_end=int(codes[-1]), duty_moves=int(moves.size),
                   duty_down_moves=int(np.sum(np.diff(codes) < 0)), duty_answer_end=final_answer,
                   duty_move_spacing_min=int(spacing.min()) if spacing.size else None)
    if codes[0] != setup.case.preset_duty:
        failures.append(f"the code started at {codes[0]}, not the preset {setup.case.preset_duty}")
    if moves.size < status.size // TRACK_PERIOD - 1:
        failures.append(f"{moves.size} moves in {status.size} cycles")
    if spacing.size and spacing.min() < TRACK_PERIOD:
        failures.append(f"two moves {spacing.min()} cycles apart")
    if np.any(np.abs(np.diff(codes)) > 1):
        failures.append("the code moved by more than one step")
    if wrong:
        failures.append(f"moves against the decision at cycles {wrong}")
    if far:
        failures.append(f"the code was more than one off the answer after the moves at cycles {far}")
    if abs(int(codes[-1]) - final_answer) > 1 or final_answer >= setup.case.preset_duty - 2:
        failures.append(f"the code ended at {codes[-1]} for an answer of {final_answer}")
    return Verdict(not failures, "; ".join(failures), figures)


DUTY_CHECKS = {"duty_search": duty_search, "duty_tracking": duty_tracking}
