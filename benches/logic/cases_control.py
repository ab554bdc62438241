# Logic bench cases of the control logic
import dataclasses
import math

import numpy as np

from model import converter as tdc
from model.gaincal import MAX_ATTEMPTS, QUOTIENT_BITS
from model.logic import BANDWIDTH, DAMPING, KI_SCALE, KP_SCALE, TARGET_SCALE
from model.params import FitError

from . import cases
from .cases import Case, Verdict

# The corner of every case here, switched when fitted corners exist
CORNER = "tests/cases/model_corner.json"

REFERENCE_PERIOD = 4e-9
LOCK_BAND = 41

# Sequencer states in the status word
IDLE, LOAD, SEARCH, ACQUIRE, CALIBRATE, TRIM, TRACK, FAILED, DUTY = range(9)
STATE_MASK = cases.STATE_MASK

# Status bits above the sequencer state, and the gain fault in the calibrated Kp register
LOCK_BIT = 4
HOLD_BIT = 5
LOL_BIT = 6
GAIN_FAULT_BIT = 15
KP_MASK = 0xFFF
MEASURED_BIT = 14
WRITE_ERROR_BIT = 15

ADDRESS_CONTROL = 0x0
ADDRESS_PRESET_BAND = 0x1
ADDRESS_KP = 0x4
ADDRESS_KI = 0x5
ADDRESS_STATUS_DTARGET = 0xA
ADDRESS_STATUS = 0xB
ADDRESS_CALIBRATED_KP = 0xC
ADDRESS_CALIBRATED_KI = 0xD
ADDRESS_DFULL = 0xE

# Bits that each writable register reads back
READBACK_MASK = {ADDRESS_CONTROL: 0x1F0F, ADDRESS_PRESET_BAND: 0x003F}

# Tracking bandwidth 5 MHz within 10 %, and the calibration ratio clamp
BANDWIDTH_TOLERANCE = 0.10
RATIO_LIMITS = (0.5, 2.0)

# pll_ctrl's CAL_PHASE: cycles of each up and down phase
CAL_PHASE = 10

# Trim: Tin/Ts window around each masked Stop, and the largest Dtarget step (Q.4)
TRIM_BEFORE = 4
TRIM_AFTER = 16
TRIM_EVENTS = 32
DTARGET_STEP_LIMIT = TARGET_SCALE

# A fast start must still be this fast when acquisition begins
FAST_START_MIN = 0.025

# Trim at a late Stop: the lower preset lock point, the least Tin/Ts at a masked Stop, and a masked D within a
# code of Ts/Tst
LATE_STOP_RATIO = 0.52
LATE_STOP_MIN = 0.51
MASKED_D_TOLERANCE = 1.0


@dataclasses.dataclass(frozen=True)
class BusWrite:
    cycle: int
    address: int
    data: int
    accepted: bool


# Control word of the preset start: enable and preset start at N = 16
CONTROL_PRESET = 0x1003

# Refused writes also clear enable and set hold and trim, so a partial write would stop the loop
REGISTER_WRITES = (
    BusWrite(600, ADDRESS_CONTROL, 7 << 8 | 0xC, accepted=False),
    BusWrite(610, ADDRESS_STATUS, 0x0000, accepted=True),
    BusWrite(620, ADDRESS_STATUS, 0x8000, accepted=True),
    BusWrite(630, ADDRESS_CONTROL, 17 << 8 | 0xC, accepted=False),
    BusWrite(640, ADDRESS_STATUS, 0x8000, accepted=True),
    BusWrite(650, ADDRESS_PRESET_BAND, 64, accepted=False),
    BusWrite(660, ADDRESS_STATUS, 0x8000, accepted=True),
    BusWrite(670, ADDRESS_PRESET_BAND, 63, accepted=True),
    # The plant keeps dividing by 16 while the ratio pin shows 8 for two cycles
    BusWrite(680, ADDRESS_CONTROL, 8 << 8 | 0x3, accepted=True),
    BusWrite(682, ADDRESS_CONTROL, CONTROL_PRESET, accepted=True),
)

GAIN_READS = (ADDRESS_KP, ADDRESS_KI, ADDRESS_CALIBRATED_KP, ADDRESS_CALIBRATED_KI)

# First cycle of the gain calibration in a cold start at the lock band, and its up and down phases' samples
CALIBRATION_START = 2481
UP_DROOP = ((CALIBRATION_START + 3) * REFERENCE_PERIOD, 12e-9, 0.10)
DOWN_DROOP = ((CALIBRATION_START + 13) * REFERENCE_PERIOD, 12e-9, 0.10)

RESET_WINDOW = (1000, 1004)


def _cold(name, check, duration, **fields):
    fields.setdefault("lock_band", LOCK_BAND)
    return Case(name=name, corner=CORNER, ratio=16, duration=duration, start_error=0.0, check=check, cold=True,
                **fields)


CONTROL_CASES = {case.name: case for case in [
    _cold("gain_cal_plus5pct_tt", "gain_calibration", 20e-6, gain_error=0.05, final_reads=GAIN_READS),
    _cold("gain_cal_minus5pct_tt", "gain_calibration", 20e-6, gain_error=-0.05, final_reads=GAIN_READS),
    _cold("gain_cal_plus10pct_tt", "gain_calibration", 20e-6, gain_error=0.10, final_reads=GAIN_READS),
    _cold("gain_cal_minus10pct_tt", "gain_calibration", 20e-6, gain_error=-0.10, final_reads=GAIN_READS),
    _cold("gain_cal_droop_up_tt", "gain_calibration", 20e-6, droop=UP_DROOP, final_reads=GAIN_READS),
    _cold("gain_cal_droop_down_tt", "gain_calibration", 20e-6, droop=DOWN_DROOP, final_reads=GAIN_READS),
    _cold("trim_in_lock_tt", "trim_in_lock", 48e-6, watch=(ADDRESS_STATUS_DTARGET, ADDRESS_DFULL)),
    Case(name="trim_late_stop_tt", corner=CORNER, ratio=16, duration=16e-6, start_error=0.0,
         check="trim_late_stop", lock_ratio=LATE_STOP_RATIO, trim=True, watch=(ADDRESS_DFULL,)),
    Case(name="trim_late_stop_75_tt", corner=CORNER, ratio=16, duration=16e-6, start_error=0.0,
         check="trim_late_stop", lock_ratio=0.75, trim=True, watch=(ADDRESS_DFULL,)),
    Case(name="register_writes_tt", corner=CORNER, ratio=16, duration=3.2e-6, start_error=0.01,
         check="register_writes", writes=tuple((write.cycle, write.address, write.data)
                                               for write in REGISTER_WRITES)),
    _cold("reset_in_search_tt", "reset_in_search", 24e-6, resets=(RESET_WINDOW,)),
    # At a band spacing of 7 % the search keeps the band that starts 3 % fast, because it is the nearest
    _cold("cold_start_fast3pct_tt", "fast_start", 20e-6, lock_band=32, reset_band=32, frequency=4.12e9,
          band_gain=1.07, start_tin=0.9),
]}


# Measurements

def loop_bandwidth(kp_word, fine_gain, state_time):
    """Tracking bandwidth in Hz of a Kp word (Q4.8) on a DCO of `fine_gain` a code and a TDC of `state_time`.

    The proportional loop gain a cycle is 2 Ts fine_gain Kp / Tst, and the bandwidth is that gain over 2 pi Ts."""
    _require_positive(kp_word=kp_word, fine_gain=fine_gain, state_time=state_time)
    return fine_gain * (kp_word / KP_SCALE) / (math.pi * state_time)


def integral_scale(ki_word, fine_gain, state_time, period):
    """Integral loop gain a cycle of a Ki word (Q0.16) over the one that a 5 MHz loop of unit damping needs."""
    _require_positive(ki_word=ki_word, fine_gain=fine_gain, state_time=state_time, period=period)
    gain = 2 * period * fine_gain * (ki_word / KI_SCALE) / state_time
    design = (math.pi * BANDWIDTH * period / DAMPING) ** 2
    return gain / design


def loop_gain_residual(kp_nominal, kp_calibrated, gain_error):
    """Share by which the calibrated Kp on a DCO `gain_error` off nominal leaves the loop gain off that of the
    nominal Kp on the nominal DCO."""
    _require_positive(kp_nominal=kp_nominal, kp_calibrated=kp_calibrated, dco_gain=1 + gain_error)
    return kp_calibrated * (1 + gain_error) / kp_nominal - 1


def _require_positive(**values):
    for name, value in values.items():
        if value is None or not math.isfinite(value) or value <= 0:
            raise FitError(f"{name} must be a positive number, not {value!r}")


def runs(values, value):
    """(first, end) of every run of `value` in a sequence, end exclusive."""
    values = np.asarray(values)
    inside = np.concatenate(([False], values == value, [False])).astype(int)
    edges = np.flatnonzero(np.diff(inside))
    return [(int(first), int(end)) for first, end in zip(edges[::2], edges[1::2])]


def calibration_attempts(cycles, phase=CAL_PHASE):
    """Attempts of a gain calibration that kept the sequencer in CALIBRATE for `cycles`.

    An attempt runs its up and down phases and a check, 2 phase + 1 cycles. The last attempt adds two divisions of
    QUOTIENT_BITS + 1 cycles each and the sequencer's own cycle. A calibration that gives up after MAX_ATTEMPTS
    ends one cycle after its last check."""
    attempt = 2 * phase + 1
    passed = attempt + 2 * (QUOTIENT_BITS + 1) + 1
    if (cycles - passed) % attempt == 0 and 0 <= (cycles - passed) // attempt < MAX_ATTEMPTS:
        return 1 + (cycles - passed) // attempt
    if cycles == MAX_ATTEMPTS * attempt + 1:
        return MAX_ATTEMPTS
    raise FitError(f"a calibration of {cycles} cycles matches no number of attempts")


def signed_word(value, bits=16):
    if value is None:
        raise FitError("a register read is missing")
    value = int(value) & ((1 << bits) - 1)
    return value - (1 << bits) if value >> (bits - 1) else value


def largest_step(values):
    """(step, cycle) of the largest change between successive values, or (0, None) when none changes."""
    values = [signed_word(value) for value in values]
    worst, where = 0, None
    for cycle in range(1, len(values)):
        step = values[cycle] - values[cycle - 1]
        if abs(step) > abs(worst):
            worst, where = step, cycle
    return worst, where


def worst_near(ratio, events, before, after, centre=cases.LOCK_RATIO):
    """(ratio, cycle) farthest from `centre` in the cycles from `before` ahead of each event to `after` behind it."""
    ratio = np.asarray(ratio, dtype=float)
    if not len(events):
        raise FitError("no event to look around")
    worst, where = None, None
    for event in events:
        first, end = max(0, event - before), min(ratio.size, event + after + 1)
        if first >= end:
            raise FitError(f"event at cycle {event} lies outside the {ratio.size} recorded cycles")
        window = ratio[first:end]
        if np.any(np.isnan(window)):
            raise FitError(f"Tin is missing near cycle {event}")
        index = first + int(np.argmax(np.abs(window - centre)))
        if worst is None or abs(ratio[index] - centre) > abs(worst - centre):
            worst, where = float(ratio[index]), index
    return worst, where


def judge_writes(writes, records, status):
    """Failures of bus writes against their expected outcome, from each write's readback and the status words.

    A refused write leaves its register as it read before the write and sets the sticky write error. Writing one
    to bit 15 of the status register clears the error, and any other write leaves it as it was. The error must
    hold its value in every cycle up to the next write."""
    failures = []
    if len(records) != len(writes):
        return [f"{len(records)} write records for {len(writes)} writes"]
    error = False
    for index, (write, record) in enumerate(zip(writes, records)):
        if record.get("cycle") != write.cycle or record.get("address") != write.address:
            failures.append(f"the record of the write at cycle {write.cycle} does not match it")
            continue
        before, after = record.get("before"), record.get("after")
        if before is None or after is None:
            failures.append(f"the write at cycle {write.cycle} was not read back")
            continue
        if write.address != ADDRESS_STATUS:
            expected = write.data & READBACK_MASK[write.address] if write.accepted else before
            if after != expected:
                verb = "accepted" if write.accepted else "refused"
                failures.append(f"write of {write.data:#06x} to {write.address:#x} at cycle {write.cycle} should be "
                                f"{verb} and read {expected:#06x}, read {after:#06x}")
        if write.address == ADDRESS_STATUS:
            error = error and not write.data >> WRITE_ERROR_BIT & 1
        elif not write.accepted:
            error = True

        # Check the sticky error up to the next write
        end = writes[index + 1].cycle if index + 1 < len(writes) else len(status)
        for cycle in range(write.cycle, min(end, len(status))):
            if status[cycle] is None:
                failures.append(f"no status in cycle {cycle}")
                break
            if bool(status[cycle] >> WRITE_ERROR_BIT & 1) != error:
                failures.append(f"write error {'low' if error else 'high'} in cycle {cycle} after the write at "
                                f"cycle {write.cycle}")
                break
    return failures


# Checks

def _status(pins):
    status = pins.get("status_by_cycle")
    if not status or any(word is None for word in status):
        raise FitError("the status was not read in every cycle")
    return np.asarray(status, dtype=int)


def _lock_pins(pins):
    return {name: value for name, value in pins.items() if name not in ("bus", "registers")}


def _bit(status, bit):
    return status >> bit & 1


def gain_calibration(setup, record, pins):
    """A cold start whose gain calibration ends without fault, scales Kp and Ki back to a 5 MHz loop on the
    plant's own DCO gain within 10 %, and locks. With a droop in its first attempt, the calibration is repeated."""
    verdict = cases.cold_lock(setup, record, _lock_pins(pins))
    failures = [verdict.reason] if verdict.reason else []
    figures = dict(verdict.figures)
    try:
        status = _status(pins)
        registers = pins.get("registers", {})
        if any(address not in registers for address in GAIN_READS):
            raise FitError("the gain registers were not read")
        calibrations = runs(status & STATE_MASK, CALIBRATE)
        fault_word = registers[ADDRESS_CALIBRATED_KP]
        registers = dict(registers)
        registers[ADDRESS_CALIBRATED_KP] = fault_word & KP_MASK
        if not calibrations:
            raise FitError("the sequencer never calibrated")
        first, end = calibrations[0]
        attempts = calibration_attempts(end - first)
        corner = setup.corner
        state_time = tdc.state_time(corner.converter)
        bandwidth = loop_bandwidth(registers[ADDRESS_CALIBRATED_KP], corner.oscillator.fine_gain, state_time)
        integral = integral_scale(registers[ADDRESS_CALIBRATED_KI], corner.oscillator.fine_gain, state_time,
                                  corner.reference_period)
        ratio = registers[ADDRESS_CALIBRATED_KP] / registers[ADDRESS_KP]
        residual = loop_gain_residual(registers[ADDRESS_KP], registers[ADDRESS_CALIBRATED_KP],
                                      setup.case.gain_error)
    except FitError as error:
        return Verdict(False, "; ".join(failures + [str(error)]), figures)

    figures.update(calibration_start=first, calibration_cycles=end - first, attempts=attempts,
                   calibrations=len(calibrations), kp_nominal=registers[ADDRESS_KP],
                   ki_nominal=registers[ADDRESS_KI], kp_calibrated=registers[ADDRESS_CALIBRATED_KP],
                   ki_calibrated=registers[ADDRESS_CALIBRATED_KI], gain_ratio=ratio,
                   bandwidth_mhz=bandwidth / 1e6, integral_scale=integral, loop_gain_residual_pct=100 * residual,
                   plant_gain_error_pct=100 * setup.case.gain_error)
    if end >= status.size or status[end] & STATE_MASK not in (TRIM, DUTY):
        failures.append("the calibration did not hand over to the trim or the duty search")
    if _bit(fault_word, GAIN_FAULT_BIT):
        failures.append("the gain calibration fault is set")
    if abs(bandwidth / BANDWIDTH - 1) > BANDWIDTH_TOLERANCE:
        failures.append(f"calibrated Kp {registers[ADDRESS_CALIBRATED_KP]} gives {bandwidth / 1e6:.2f} MHz")
    if abs(integral - 1) > BANDWIDTH_TOLERANCE:
        failures.append(f"calibrated Ki {registers[ADDRESS_CALIBRATED_KI]} gives {integral:.3f} of the integral gain")
    if not RATIO_LIMITS[0] <= ratio <= RATIO_LIMITS[1]:
        failures.append(f"Kp was scaled by {ratio:.3f}")

    # At 10 % high the uncalibrated loop still lies inside the budget, so the calibration must also halve the error
    if setup.case.gain_error and abs(residual) > abs(setup.case.gain_error) / 2:
        failures.append(f"the loop gain is still {100 * residual:+.2f} % off after calibration, from "
                        f"{100 * setup.case.gain_error:+.0f} %")

    # A droop must fall in the first attempt's sampled cycles and force a second attempt
    if setup.case.droop is not None:
        droop_cycle = int(setup.case.droop[0] / corner.reference_period)
        figures["droop_cycle"] = droop_cycle
        up = (first + 2, first + CAL_PHASE - 2)
        down = (first + CAL_PHASE + 2, first + 2 * CAL_PHASE - 2)
        if not (up[0] <= droop_cycle < up[1] or down[0] <= droop_cycle < down[1]):
            failures.append(f"the droop at cycle {droop_cycle} missed the sampled cycles {up[0]} to {up[1] - 1} "
                            f"and {down[0]} to {down[1] - 1} of the first attempt")
        if attempts < 2:
            failures.append("the calibration was not repeated after the droop")
    return Verdict(not failures, "; ".join(failures), figures)


def trim_in_lock(setup, record, pins):
    """The trim's masked Stops in lock: Tin/Ts within 0.43 to 0.49 around every event, lock up and no hold from its
    rise to the end, and Dtarget never stepping by a code or more."""
    verdict = cases.cold_lock(setup, record, _lock_pins(pins))
    failures = [verdict.reason] if verdict.reason else []
    figures = dict(verdict.figures)
    try:
        status = _status(pins)
        watch = pins.get("bus", {}).get("watch", {})
        cycles = min(len(record.tin), status.size)
        dtarget = watch[ADDRESS_STATUS_DTARGET][:cycles]
        dfull = watch[ADDRESS_DFULL][:cycles]
        locked = np.flatnonzero(_bit(status[:cycles], LOCK_BIT))
        if not locked.size:
            raise FitError("lock never rose")
        rose = int(locked[0])
        events = [int(cycle) for cycle in np.flatnonzero(record.masked[:cycles]) if cycle >= rose]
        tin_ratio = record.tin[:cycles] / setup.corner.reference_period
        worst, worst_cycle = worst_near(tin_ratio, events, TRIM_BEFORE, TRIM_AFTER)
        step, step_cycle = largest_step(dtarget[rose:])
        dfull_changes = sum(1 for cycle in range(rose + 1, cycles) if dfull[cycle] != dfull[cycle - 1])
    except (FitError, KeyError) as error:
        return Verdict(False, "; ".join(failures + [f"cannot judge the trim: {error}"]), figures)

    drops = int(np.sum(_bit(status[rose:cycles], LOCK_BIT) == 0))
    holds = int(np.sum(_bit(status[rose:cycles], HOLD_BIT)))
    figures.update(trim_events=len(events), tin_ratio_worst_near_event=worst, worst_cycle=worst_cycle,
                   dtarget_largest_step_codes=step / TARGET_SCALE,
                   dtarget_step_cycle=-1 if step_cycle is None else rose + step_cycle,
                   dtarget_end_codes=signed_word(dtarget[-1]) / TARGET_SCALE, dfull_changes=dfull_changes,
                   lock_low_cycles_after_rise=drops, hold_cycles_after_lock=holds)
    if len(events) < TRIM_EVENTS:
        failures.append(f"only {len(events)} masked Stops after lock, {TRIM_EVENTS} needed for two updates")
    if abs(worst - cases.LOCK_RATIO) > cases.LOCK_WINDOW:
        failures.append(f"Tin/Ts {worst:.4f} at cycle {worst_cycle} near a masked Stop")
    if abs(step) >= DTARGET_STEP_LIMIT:
        failures.append(f"Dtarget stepped by {step / TARGET_SCALE:+.4g} codes at cycle {rose + step_cycle}")
    if not _bit(status[cycles - 1], MEASURED_BIT):
        failures.append("the trim never measured Ts/Tst")
    if drops:
        failures.append(f"lock was low in {drops} cycles after it rose")
    if holds:
        failures.append(f"the droop hold was up in {holds} cycles")
    return Verdict(not failures, "; ".join(failures), figures)


def trim_late_stop(setup, record, pins):
    """A preset start locked at Tin/Ts 0.52 or more with the trim on: every masked Stop at Tin/Ts 0.51 or more, each
    masked cycle's D within a code of Ts/Tst, the trim's first measurement the sum of exactly those 16 D, and Tin/Ts
    within 0.03 of the lock point around every mask before it, so that no Ts/Tst sample reached the filter."""
    figures = {}
    failures = []
    try:
        status = _status(pins)
        dfull = pins.get("bus", {}).get("watch", {})[ADDRESS_DFULL]
        cycles = min(len(record.tin), status.size, len(dfull))
        measured = np.flatnonzero(_bit(status[:cycles], MEASURED_BIT))
        taken = int(measured[0]) if measured.size else cycles
        if not measured.size:
            failures.append("the trim never measured Ts/Tst")
        elif dfull[taken] is None:
            raise FitError(f"Ts/Tst was not read in cycle {taken}")
        masked = [int(cycle) for cycle in np.flatnonzero(record.masked[:taken])]
        if not masked:
            raise FitError("no Stop was masked before the measurement")
        tin_ratio = record.tin[:cycles] / setup.corner.reference_period
        before = [cycle for cycle in masked if cycle + TRIM_AFTER < taken]
        worst, worst_cycle = worst_near(tin_ratio, before, TRIM_BEFORE, TRIM_AFTER, centre=setup.case.lock_ratio)
    except (FitError, KeyError) as error:
        return Verdict(False, "; ".join(failures + [f"cannot judge the trim: {error}"]), figures)

    ts_over_tst = setup.corner.reference_period / setup.corner.converter.forward_state_time
    masked_d = record.d[masked]
    expected = int(np.sum(masked_d[:16]))
    figures.update(masked_stops=len(masked), first_masked_cycle=masked[0], measured_cycle=taken if measured.size else -1,
                   tin_ratio_min_at_mask=float(np.min(tin_ratio[masked])),
                   masked_d_min=int(np.min(masked_d)), masked_d_max=int(np.max(masked_d)), ts_over_tst=ts_over_tst,
                   dfull=int(dfull[taken]) if measured.size else -1, dfull_expected=expected,
                   tin_ratio_worst_near_mask=worst, worst_cycle=worst_cycle)
    if measured.size and len(masked) != 16:
        failures.append(f"{len(masked)} masked Stops before the measurement, 16 expected")
    if figures["tin_ratio_min_at_mask"] < LATE_STOP_MIN:
        failures.append(f"a Stop was masked at Tin/Ts {figures['tin_ratio_min_at_mask']:.4f}")
    if np.any(np.abs(masked_d - ts_over_tst) > MASKED_D_TOLERANCE):
        failures.append(f"masked D of {figures['masked_d_min']} to {figures['masked_d_max']} against Ts/Tst "
                        f"{ts_over_tst:.2f}")
    if measured.size and figures["dfull"] != expected:
        failures.append(f"the trim measured {figures['dfull']} (Q.4), the masked cycles sum to {expected}")
    if abs(worst - setup.case.lock_ratio) > cases.LOCK_WINDOW:
        failures.append(f"Tin/Ts {worst:.4f} at cycle {worst_cycle} near a masked Stop")
    return Verdict(not failures, "; ".join(failures), figures)


def register_writes(setup, record, pins):
    """Refused writes of N = 7, N = 17 and band 64 keep their register and set the sticky write error, which
    only a one in bit 15 clears; in-range writes are taken, and the loop stays locked throughout."""
    figures = {}
    failures = []
    try:
        status = pins.get("status_by_cycle") or []
        records = pins.get("bus", {}).get("writes")
        if records is None:
            raise FitError("the writes were not recorded")
        failures += judge_writes(REGISTER_WRITES, records, status)
        words = _status(pins)
    except FitError as error:
        return Verdict(False, "; ".join(failures + [str(error)]), figures)

    first = REGISTER_WRITES[0].cycle
    lock = _bit(words, LOCK_BIT)
    figures.update(writes=len(records), readbacks={f"{write['cycle']}": [write["before"], write["after"]]
                                                   for write in records},
                   lock_low_cycles_from_first_write=int(np.sum(lock[first:] == 0)),
                   write_error_cycles=int(np.sum(_bit(words, WRITE_ERROR_BIT))))
    if lock.size <= first or not lock[first]:
        failures.append("lock was not up at the first write")
    elif figures["lock_low_cycles_from_first_write"]:
        failures.append(f"lock was low in {figures['lock_low_cycles_from_first_write']} cycles after the writes")
    if pins.get("lock") != 1:
        failures.append("lock is low at the end")
    return Verdict(not failures, "; ".join(failures), figures)


def state_sequence(states):
    """The states in the order they were taken, each run counted once."""
    states = [int(state) for state in states]
    return [state for index, state in enumerate(states) if index == 0 or state != states[index - 1]]


def reset_in_search(setup, record, pins):
    """Reset during the band search: the DCO back at the reset band, the sequencer again from IDLE through a whole
    search, acquisition, calibration and trim to tracking, and lock at the end."""
    verdict = cases.cold_lock(setup, record, _lock_pins(pins))
    failures = [verdict.reason] if verdict.reason else []
    figures = dict(verdict.figures)
    assert_cycle, release_cycle = setup.case.resets[0]
    try:
        status = _status(pins)
        if status.size <= release_cycle + 2 or len(record.band) <= release_cycle:
            raise FitError("the run ended inside the reset")
    except FitError as error:
        return Verdict(False, "; ".join(failures + [str(error)]), figures)
    states = status & STATE_MASK
    searches = runs(states, SEARCH)
    after = state_sequence(states[assert_cycle + 1:])
    figures.update(state_before_reset=int(states[assert_cycle]), states_after_reset=after,
                   searches=len(searches), band_in_reset=[int(band) for band in record.band[assert_cycle + 1:
                                                                                             release_cycle + 1]])
    if states[assert_cycle] != SEARCH:
        failures.append(f"the reset met state {states[assert_cycle]}, not the band search")
    if after[:7] != [IDLE, SEARCH, ACQUIRE, CALIBRATE, TRIM, DUTY, TRACK] or len(after) != 7:
        failures.append(f"states after the reset ran {after}")
    if any(band != setup.case.reset_band for band in figures["band_in_reset"]):
        failures.append(f"the DCO band in reset ran {figures['band_in_reset']}")

    # The search after the reset must start over with the first search's first window
    if len(searches) == 2:
        window = 64
        begun = [record.band[first:first + window] for first, _ in searches]
        figures["search_cycles"] = [end - first for first, end in searches]
        if begun[0].size < window or begun[1].size < window or not np.array_equal(*begun):
            failures.append("the search after the reset did not begin with the first search's band")
    else:
        failures.append(f"{len(searches)} band searches, two expected")
    return Verdict(not failures, "; ".join(failures), figures)


def fast_start(setup, record, pins):
    """A cold start from the DCO 3 % fast at Tin/Ts 0.9, which the search keeps at its band, so acquisition begins
    3 % fast: lock with one band search, no droop hold and no loss of lock."""
    verdict = cases.cold_lock(setup, record, _lock_pins(pins))
    failures = [verdict.reason] if verdict.reason else []
    figures = dict(verdict.figures)
    try:
        status = _status(pins)
        acquisitions = runs(status & STATE_MASK, ACQUIRE)
        if not acquisitions:
            raise FitError("the loop never acquired")
        first = acquisitions[0][0]
        if first >= len(record.frequency):
            raise FitError("the run ended at the start of acquisition")
    except FitError as error:
        return Verdict(False, "; ".join(failures + [str(error)]), figures)
    target = setup.case.ratio / setup.corner.reference_period
    figures.update(acquire_start=first, acquire_frequency_error_pct=100 * float(record.frequency[first] / target - 1),
                   acquire_tin_ratio=float(record.tin[first] / setup.corner.reference_period),
                   start_tin_ratio=float(record.tin[0] / setup.corner.reference_period),
                   searches=len(runs(status & STATE_MASK, SEARCH)),
                   hold_cycles=int(np.sum(_bit(status, HOLD_BIT))),
                   lol_cycles=int(np.sum(_bit(status, LOL_BIT))))
    if figures["acquire_frequency_error_pct"] < 100 * FAST_START_MIN:
        failures.append(f"acquisition began only {figures['acquire_frequency_error_pct']:+.2f} % off")
    if figures["searches"] != 1:
        failures.append(f"{figures['searches']} band searches")
    if figures["hold_cycles"]:
        failures.append(f"the droop hold was up in {figures['hold_cycles']} cycles")
    if figures["lol_cycles"]:
        failures.append(f"loss of lock was up in {figures['lol_cycles']} cycles")
    return Verdict(not failures, "; ".join(failures), figures)


CONTROL_CHECKS = {"gain_calibration": gain_calibration, "trim_in_lock": trim_in_lock, "trim_late_stop": trim_late_stop,
                  "register_writes": register_writes, "reset_in_search": reset_in_search, "fast_start": fast_start}
