# Logic bench cases
import dataclasses
from pathlib import Path

import numpy as np

from model import converter as tdc
from model import loop
from model.logic import TARGET_SCALE, WORD_SCALE, loop_gains, nominal_slope, register_words, slope_word
from model.params import Corner, FitError

from .plant import BAND_GAIN, BandTable, DutyDetector, Plant, TdcDecode, encode

ROOT = Path(__file__).resolve().parents[2]

# The sequencer tracks from the falling edge of cycle 3
TRACK_FROM = loop.UPDATES_AFTER

LOCK_RATIO = 0.46
LOCK_WINDOW = 0.03
LOCK_CYCLES = 64
FREQUENCY_TOLERANCE = 1e-3
COMPARE_CYCLES = 100
TIN_TOLERANCE = 1e-15

# Status word: sequencer state in bits 3:0, lock, hold, loss of lock and cal_error above it, duty code in 13:8
STATE_MASK = 0xF
LOCK_BIT = 4
DUTY_SHIFT = 8
DUTY_MASK = 0x3F
SEARCH_STATE = 2
DUTY_STATE = 8


@dataclasses.dataclass(frozen=True)
class Case:
    name: str
    corner: str
    ratio: int
    duration: float
    start_error: float
    check: str
    band_gain: float = BAND_GAIN
    cold: bool = False
    lock_band: int | None = None
    lock_fine: float | None = None
    frequency: float | None = None
    reset_band: int = 32
    droop: tuple[float, float, float] | None = None
    supply: tuple[tuple[float, float], ...] | None = None  # (seconds, volts of the supply)
    overshoot_checked: bool = True
    gain_error: float = 0.0
    start_tin: float = 0.3
    writes: tuple[tuple[int, int, int], ...] = ()
    watch: tuple[int, ...] = ()
    resets: tuple[tuple[int, int], ...] = ()
    final_reads: tuple[int, ...] = ()
    duty_base: float = DutyDetector.base
    duty_drift: float = 0.0
    preset_duty: int | None = None
    lock_ratio: float | None = None  # Tin/Ts of a preset Dtarget other than the corner's
    trim: bool = False  # the trim enabled in a preset start
    reset_gains: bool = False  # Kp, Ki and the nominal slope left at the values the logic takes at reset


@dataclasses.dataclass(frozen=True)
class Droop:
    """A supply droop of `depth` of the supply from `begin` for `length` seconds, with 1 ns linear edges."""
    begin: float
    length: float
    depth: float
    vdd: float
    edge: float = 1e-9

    def __call__(self, time):
        fall = (time - self.begin) / self.edge
        rise = (self.begin + self.length - time) / self.edge
        return -self.depth * self.vdd * min(1.0, max(0.0, min(fall, rise)))


@dataclasses.dataclass(frozen=True)
class Profile:
    """A piecewise-linear supply through `points` of (seconds, volts), held before the first and after the last,
    as a change from the corner's `vdd`."""
    points: tuple[tuple[float, float], ...]
    vdd: float

    def __post_init__(self):
        times = [time for time, _ in self.points]
        if len(times) < 2 or any(later <= earlier for earlier, later in zip(times, times[1:])):
            raise ValueError("a supply profile needs two or more points in rising time")

    def __call__(self, time):
        times = [point[0] for point in self.points]
        volts = [point[1] for point in self.points]
        return float(np.interp(time, times, volts)) - self.vdd

    @property
    def begin(self):
        return self.points[0][0]


@dataclasses.dataclass
class Setup:
    """A case made concrete: the corner with the logic's words, the start state and the RTL parameters."""
    case: Case
    corner: Corner
    start: loop.Start
    parameters: dict

    def plant(self):
        band = self.case.reset_band if self.case.cold else None
        supply = None
        if self.case.droop:
            supply = Droop(*self.case.droop, vdd=self.corner.vdd)
        elif self.case.supply:
            supply = Profile(self.case.supply, vdd=self.corner.vdd)
        return Plant(self.corner, self.case.ratio, self.start, supply=supply, band_gain=self.case.band_gain,
                     band=band, detector=self.detector())

    def detector(self):
        return DutyDetector(base=self.case.duty_base, drift=self.case.duty_drift)


@dataclasses.dataclass
class Verdict:
    passed: bool
    reason: str
    figures: dict


CASES = {case.name: case for case in [
    Case(name="preset_lock_tt", corner="tests/cases/model_corner.json", ratio=16, duration=2e-6,
         start_error=0.01, check="preset_lock"),
    Case(name="cold_start_tt", corner="tests/cases/model_corner.json", ratio=16, duration=30e-6,
         start_error=0.0, check="cold_lock", cold=True, lock_band=41),
    Case(name="unreachable_tt", corner="tests/cases/model_corner.json", ratio=16, duration=20e-6,
         start_error=0.0, check="unreachable", cold=True, lock_band=63, lock_fine=0.0, frequency=3.6e9),
    Case(name="one_count_below_band_tt", corner="tests/cases/model_corner.json", ratio=16, duration=30e-6,
         start_error=0.0, check="cold_lock", cold=True, lock_band=41, lock_fine=65.56),
    Case(name="droop_10pct_tt", corner="tests/cases/logic_tt.json", ratio=16, duration=30e-6,
         start_error=0.0, check="droop", cold=True, droop=(18e-6, 5e-6, 0.10)),
    Case(name="droop_10pct_ss", corner="tests/cases/logic_ss.json", ratio=16, duration=36e-6,
         start_error=0.0, check="droop", cold=True, droop=(24e-6, 5e-6, 0.10)),
    Case(name="droop_10pct_ff", corner="tests/cases/logic_ff.json", ratio=8, duration=40e-6,
         start_error=0.0, check="droop", cold=True, droop=(26e-6, 5e-6, 0.10)),
    Case(name="droop_during_floor_tt", corner="tests/cases/logic_tt.json", ratio=16, duration=36e-6,
         start_error=0.0, check="droop", cold=True,
         supply=((18e-6, 0.70), (18.001e-6, 0.63), (19e-6, 0.63), (19.001e-6, 0.70), (19.3e-6, 0.70),
                 (19.301e-6, 0.63), (24.3e-6, 0.63), (24.301e-6, 0.70))),
    Case(name="ramp_70mv_tt", corner="tests/cases/logic_tt.json", ratio=16, duration=45e-6,
         start_error=0.0, check="droop", cold=True, supply=((18e-6, 0.735), (28e-6, 0.665))),
    Case(name="lasting_step_down_tt", corner="tests/cases/logic_tt.json", ratio=16, duration=70e-6,
         start_error=0.0, check="droop", cold=True, supply=((18e-6, 0.735), (18.001e-6, 0.665))),
    Case(name="lasting_step_up_tt", corner="tests/cases/logic_tt.json", ratio=16, duration=70e-6,
         start_error=0.0, check="droop", cold=True, supply=((18e-6, 0.665), (18.001e-6, 0.735)),
         overshoot_checked=False),
    Case(name="lasting_step_down_ff", corner="tests/cases/logic_ff.json", ratio=16, duration=70e-6,
         start_error=0.0, check="droop", cold=True, supply=((18e-6, 0.735), (18.001e-6, 0.665))),
    Case(name="lasting_step_up_ff", corner="tests/cases/logic_ff.json", ratio=16, duration=70e-6,
         start_error=0.0, check="droop", cold=True, supply=((18e-6, 0.665), (18.001e-6, 0.735)),
         overshoot_checked=False),
    *[Case(name=f"lasting_step_up_ff_late{cycles}", corner="tests/cases/logic_ff.json", ratio=16, duration=70e-6,
           start_error=0.0, check="droop", cold=True,
           supply=((18e-6 + cycles * 4e-9, 0.665), (18.001e-6 + cycles * 4e-9, 0.735)), overshoot_checked=False)
      for cycles in (3, 8)],
    Case(name="half_step_up_ff", corner="tests/cases/logic_ff.json", ratio=16, duration=70e-6,
         start_error=0.0, check="droop", cold=True, supply=((18e-6, 0.665), (18.001e-6, 0.70)),
         overshoot_checked=False),
    Case(name="lol_beyond_top_band_ss", corner="tests/cases/logic_ss.json", ratio=16, duration=56e-6,
         start_error=0.0, check="loss_of_lock", cold=True, supply=((24e-6, 0.665), (24.001e-6, 0.595))),
    Case(name="cold_start_fit_tt", corner="tests/cases/logic_tt.json", ratio=16, duration=30e-6,
         start_error=0.0, check="cold_lock_band", cold=True),
    Case(name="cold_start_ss", corner="tests/cases/logic_ss.json", ratio=16, duration=30e-6,
         start_error=0.0, check="cold_lock_band", cold=True),
    Case(name="cold_start_ff", corner="tests/cases/logic_ff.json", ratio=8, duration=30e-6,
         start_error=0.0, check="cold_lock_band", cold=True),
    *[Case(name=f"cold_start_reset_gains_{corner}", corner=f"tests/cases/logic_{corner}.json", ratio=8,
           duration=30e-6, start_error=0.0, check="cold_lock_band", cold=True, reset_gains=True)
      for corner in ("tt", "ss", "ff")],
]}


def set_up(case):
    """Presets from the model: its gains and nominal slope for the corner, the corner's band and Dtarget, and a
    start word that runs the DCO `start_error` fast of the lock word. A corner with a band table also sets the
    band step."""
    corner = Corner.from_json(ROOT / case.corner)
    if corner.bands is not None and (case.lock_band, case.lock_fine, case.frequency) != (None, None, None):
        raise FitError(f"{case.name}: a corner with a band table keeps its own fitted lock point")
    if case.lock_band is not None:
        corner = dataclasses.replace(corner, oscillator=dataclasses.replace(corner.oscillator, band=case.lock_band))
    if case.lock_fine is not None:
        corner = dataclasses.replace(corner, oscillator=dataclasses.replace(corner.oscillator, fine=case.lock_fine))
    if case.frequency is not None:
        corner = dataclasses.replace(corner, oscillator=dataclasses.replace(corner.oscillator,
                                                                            frequency=case.frequency))
    if case.lock_ratio is not None:
        codes = (2 * case.lock_ratio - 1) * corner.reference_period / tdc.state_time(corner.converter)
        corner = dataclasses.replace(corner, logic=dataclasses.replace(corner.logic,
                                                                       dtarget=round(codes * TARGET_SCALE)))
    oscillator = corner.oscillator
    kp, ki = loop_gains(oscillator.fine_gain, tdc.state_time(corner.converter))
    kp_word, ki_word, dtarget_word = register_words(kp, ki, corner.logic.dtarget / TARGET_SCALE)
    logic = dataclasses.replace(corner.logic, ratio=case.ratio, kp=kp_word, ki=ki_word, dtarget=dtarget_word)
    corner = dataclasses.replace(corner, logic=logic)

    start_word = loop.lock_word(corner) - round(case.start_error / oscillator.fine_gain * WORD_SCALE)
    if not 0 <= start_word < 1 << 12:
        raise FitError(f"{case.name}: start word {start_word} outside the 12-bit fine word")
    start = loop.Start(tin=tdc.lock_tin(corner), fine_word=start_word)
    slope = slope_word(nominal_slope(oscillator.fine_gain, tdc.state_time(corner.converter)))
    parameters = {"RATIO": case.ratio, "PRESET_BAND": oscillator.band, "PRESET_FINE": start_word,
                  "PRESET_DTARGET": dtarget_word, "KP": kp_word, "KI": ki_word, "SLOPE": slope}
    if case.trim:
        parameters["TRIM_ENABLE"] = 1
    if case.cold:
        # A cold start begins at the reset band and mid-code, far from the lock point
        start = loop.Start(tin=case.start_tin * corner.reference_period, fine_word=2048)
        parameters.update({"PRESET_START": 0, "TRIM_ENABLE": 1, "PRESET_BAND": case.reset_band,
                           "PRESET_FINE": 2048})

    if case.preset_duty is not None:
        parameters["PRESET_DUTY"] = case.preset_duty

    # Leave the gains and the slope to the logic's reset values, as a user who writes no register does
    if case.reset_gains:
        for name in ("KP", "KI", "SLOPE"):
            parameters.pop(name, None)

    # Take the band step at the target from the band table, since re-centring never measures it
    if corner.bands is not None:
        table = BandTable(corner)
        target = case.ratio / corner.reference_period
        parameters["BAND_STEP"] = round(table.step(table.search(target), target) * WORD_SCALE)

    # The registers keep the nominal gain, and the plant's DCO departs from it by `gain_error`
    if case.gain_error:
        corner = dataclasses.replace(corner, oscillator=dataclasses.replace(
            oscillator, fine_gain=oscillator.fine_gain * (1 + case.gain_error)))
    return Setup(case=case, corner=corner, start=start, parameters=parameters)


def decoder_updates(codes, offsets=(0, 0)):
    """Whether tdc_decode gives a valid D on each falling clk_ref edge, for the ring codes sampled at each Start.

    The decoder captures from the falling edge of cycle 1, and its D is valid once two samples share a trusted
    counter or once it has learned the counter offset."""
    decoder = TdcDecode()
    valid = [False]
    for falling in range(1, len(codes)):
        valid.append(decoder.output()[1])
        decoder.falling(*encode(int(codes[falling]), offsets))
    return valid


def check(setup, record, ratio_pin, pins=None):
    if setup.case.check in PIN_CHECKS:
        return PIN_CHECKS[setup.case.check](setup, record, pins or {})
    return CHECKS[setup.case.check](setup, record, ratio_pin)


def lock_after_duty_search(status):
    """The failure, if any, of a cold start whose lock rose before its first duty search ended, and the cycles
    where that search ended and lock first rose."""
    words = np.asarray([-1 if word is None else word for word in status], dtype=int)
    known = words >= 0
    searching = np.flatnonzero(known & ((words & STATE_MASK) == DUTY_STATE))
    locked = np.flatnonzero(known & ((words >> LOCK_BIT & 1) == 1))
    if searching.size == 0:
        return "no duty search ran", None, None
    gaps = np.flatnonzero(np.diff(searching) > 1)
    end = int(searching[gaps[0]] + 1) if gaps.size else int(searching[-1] + 1)
    first_lock = int(locked[0]) if locked.size else None
    if first_lock is not None and first_lock < end:
        return f"lock rose at cycle {first_lock}, before the duty search ended at {end}", end, first_lock
    return None, end, first_lock


def cold_lock(setup, record, pins):
    """Lock from cold: the lock flag up and no calibration error at the end, the band found, the last 64 cycles
    inside the lock window on frequency, and lock rising only after the duty search."""
    case, period = setup.case, setup.corner.reference_period
    failures = []
    status = pins.get("status_by_cycle", [])
    figures = {name: float(value) for name, value in pins.items() if name != "status_by_cycle"}
    lock_cycles = [index for index, word in enumerate(status) if word is not None and word >> LOCK_BIT & 1]
    if lock_cycles:
        figures["lock_rose_us"] = lock_cycles[0] * period * 1e6
    if case.cold and len(status):
        failure, end, _ = lock_after_duty_search(status)
        if end is not None:
            figures["duty_search_end_us"] = end * period * 1e6
        if failure:
            failures.append(failure)
    if len(record.tin) < LOCK_CYCLES:
        return Verdict(False, f"only {len(record.tin)} cycles recorded", figures)
    tin_ratio = record.tin[-LOCK_CYCLES:] / period
    frequency_error = float(np.mean(record.frequency[-LOCK_CYCLES:]) / (case.ratio / period) - 1)
    figures.update(tin_ratio_min=float(np.min(tin_ratio)), tin_ratio_max=float(np.max(tin_ratio)),
                   frequency_error_pct=100 * frequency_error, band_end=int(record.band[-1]))
    if not pins.get("lock"):
        failures.append("lock is low at the end")
    if pins.get("cal_error"):
        failures.append("cal_error is set")
    if float(np.max(np.abs(tin_ratio - LOCK_RATIO))) >= LOCK_WINDOW:
        failures.append(f"Tin/Ts {figures['tin_ratio_min']:.4f} to {figures['tin_ratio_max']:.4f} at the end")
    if abs(frequency_error) >= FREQUENCY_TOLERANCE:
        failures.append(f"mean frequency {100 * frequency_error:+.3f} % off N fref")
    return Verdict(not failures, "; ".join(failures), figures)


def cold_lock_band(setup, record, pins):
    """Lock from cold on a corner with a band table, ending in the band whose mid-code frequency in the table
    lies nearest the target."""
    verdict = cold_lock(setup, record, pins)
    failures = [verdict.reason] if verdict.reason else []
    figures = dict(verdict.figures)
    table = BandTable(setup.corner)
    target = setup.case.ratio / setup.corner.reference_period
    expected = table.search(target)
    figures.update(band_expected=expected, fine_expected=table.code(expected, target))
    if len(record.fine) >= LOCK_CYCLES:
        figures["fine_end"] = float(np.mean(record.fine[-LOCK_CYCLES:]))
    if "band_end" in figures and figures["band_end"] != expected:
        failures.append(f"band {figures['band_end']} at the end, expected {expected} from the band table")
    return Verdict(not failures, "; ".join(failures), figures)


def preset_lock(setup, record, ratio_pin):
    """Lock at the end of the run and the first cycles as model.loop.run computes them from the same start."""
    case, corner, period = setup.case, setup.corner, setup.corner.reference_period
    figures = {}
    failures = []
    if ratio_pin != case.ratio:
        failures.append(f"ratio pin {ratio_pin}, expected {case.ratio}")
    if len(record.tin) < max(LOCK_CYCLES, COMPARE_CYCLES):
        return Verdict(False, f"only {len(record.tin)} cycles recorded", figures)

    # Check the lock window and the mean frequency at the end
    tin_ratio = record.tin[-LOCK_CYCLES:] / period
    offset = float(np.max(np.abs(tin_ratio - LOCK_RATIO)))
    target = case.ratio / period
    frequency_error = float(np.mean(record.frequency[-LOCK_CYCLES:]) / target - 1)
    figures["tin_ratio_min"] = float(np.min(tin_ratio))
    figures["tin_ratio_max"] = float(np.max(tin_ratio))
    figures["frequency_error_pct"] = 100 * frequency_error
    if offset >= LOCK_WINDOW:
        failures.append(f"Tin/Ts {figures['tin_ratio_min']:.4f} to {figures['tin_ratio_max']:.4f} "
                        f"in the last {LOCK_CYCLES} cycles")
    if abs(frequency_error) >= FREQUENCY_TOLERANCE:
        failures.append(f"mean frequency {100 * frequency_error:+.3f} % off N fref")

    # Compare with the model from the same start, first update where the decoder gives its first valid D
    valid = decoder_updates(record.code[:COMPARE_CYCLES + 3])
    first = next((falling for falling in range(TRACK_FROM, len(valid)) if valid[falling]), None)
    if first is None:
        failures.append(f"the decoder gave no valid D in the first {COMPARE_CYCLES} cycles")
        return Verdict(False, "; ".join(failures), figures)
    dropped = [falling for falling in range(first, len(valid)) if not valid[falling]]
    figures["first_update"] = first
    figures["dropped_updates"] = len(dropped)
    for name, updates_after in (("model", first), ("model_default", TRACK_FROM)):
        reference = loop.run(corner, dataclasses.replace(setup.start, updates_after=updates_after), COMPARE_CYCLES)
        figures[f"{name}_tin_fs"] = float(np.max(np.abs(record.tin[:COMPARE_CYCLES] - reference.tin))) * 1e15
        figures[f"{name}_d_mismatches"] = int(np.count_nonzero(record.d[:COMPARE_CYCLES] != reference.d))
    if not dropped and (figures["model_d_mismatches"] or figures["model_tin_fs"] > TIN_TOLERANCE * 1e15):
        failures.append(f"{figures['model_d_mismatches']} D mismatches and Tin up to "
                        f"{figures['model_tin_fs']:.3g} fs off model.loop.run in the first {COMPARE_CYCLES} cycles")
    return Verdict(not failures, "; ".join(failures), figures)


def state_codes(pins):
    """Sequencer state, lock, hold, loss of lock, cal_error and duty code from the status word of each cycle."""
    status = np.asarray(pins.get("status_by_cycle", []), dtype=int)
    return {"state": status & STATE_MASK, "lock": status >> LOCK_BIT & 1, "hold": status >> LOCK_BIT + 1 & 1,
            "lol": status >> LOCK_BIT + 2 & 1, "cal_error": status >> LOCK_BIT + 3 & 1,
            "duty": status >> DUTY_SHIFT & DUTY_MASK}


def unreachable(setup, record, pins):
    """A target that no band reaches: cal_error set at the end and lock never up."""
    codes = state_codes(pins)
    figures = {"cal_error": float(pins.get("cal_error", 0)), "lock_cycles": int(np.sum(codes["lock"])),
               "band_end": int(record.band[-1]) if len(record.band) else -1}
    failures = []
    if not pins.get("cal_error"):
        failures.append("cal_error is low at the end")
    if codes["lock"].size == 0:
        failures.append("no status was recorded")
    elif figures["lock_cycles"]:
        failures.append(f"lock was up in {figures['lock_cycles']} cycles")
    return Verdict(not failures, "; ".join(failures), figures)


LOCK_LATENCY = 3
OVERSHOOT = 0.01


def droop(setup, record, pins):
    """A supply droop, ramp or step after lock: no band search and no loss of lock after lock, lock low whenever
    Tin/Ts leaves 0.43 to 0.49 (after the logic's latency), the output never above 1.01 N fref, and lock again
    at the end. A step up makes the clock fast before any sample can act on it, so there the output's peak is
    reported and not checked."""
    verdict = cold_lock(setup, record, pins)
    failures = [verdict.reason] if verdict.reason else []
    figures = dict(verdict.figures)
    codes = state_codes(pins)
    lock = codes["lock"]
    period = setup.corner.reference_period
    begin = int((setup.case.droop[0] if setup.case.droop else setup.case.supply[0][0]) / period)
    if lock.size < len(record.tin):
        return Verdict(False, "the status was not recorded every cycle", figures)
    locked = np.flatnonzero(lock)
    if locked.size == 0 or locked[0] >= begin:
        failures.append("lock had not risen before the droop")
        return Verdict(False, "; ".join(failures), figures)
    after = slice(int(locked[0]), len(record.tin))
    searches = np.flatnonzero(codes["state"][after] == SEARCH_STATE)
    figures["searches_after_lock"] = int(searches.size)
    if searches.size:
        failures.append("the band search ran after lock")
    figures["lol_cycles"] = int(np.sum(codes["lol"][after]))
    if figures["lol_cycles"]:
        failures.append(f"loss of lock was up {figures['lol_cycles']} cycles")
    figures["band_moves"] = int(np.count_nonzero(np.diff(record.band[after])))
    frequency = record.frequency[after] / (setup.case.ratio / period)
    figures["frequency_max_ratio"] = float(np.max(frequency))
    figures["frequency_min_ratio"] = float(np.min(frequency))
    relocked = np.flatnonzero(lock[begin:] == 0)
    if relocked.size:
        again = np.flatnonzero(lock[begin + relocked[-1]:])
        if again.size:
            figures["lock_again_us"] = (begin + relocked[-1] + again[0] - begin) * period * 1e6
    if setup.case.overshoot_checked and figures["frequency_max_ratio"] > 1 + OVERSHOOT:
        failures.append(f"the output reached {figures['frequency_max_ratio']:.4f} N fref")
    tin_ratio = record.tin / period
    outside = np.flatnonzero(np.abs(tin_ratio - LOCK_RATIO) > LOCK_WINDOW)
    late = [cycle for cycle in outside if cycle + LOCK_LATENCY < lock.size and lock[cycle + LOCK_LATENCY]]
    figures["hold_cycles"] = int(np.sum(codes["hold"]))
    figures["cycles_outside_window"] = int(outside.size)
    figures["lock_up_outside_window"] = len(late)
    if late:
        failures.append(f"lock stayed up {len(late)} cycles after Tin/Ts left 0.43 to 0.49")
    return Verdict(not failures, "; ".join(failures), figures)


CHECKS = {"preset_lock": preset_lock}
def loss_of_lock(setup, record, pins):
    """A lasting supply step that no band can follow, from lock in the top band: the word runs to its rail,
    re-centring runs out of bands, loss of lock rises and restarts the band search, which then raises cal_error;
    lock is low at the end."""
    codes = state_codes(pins)
    period = setup.corner.reference_period
    begin = int(setup.case.supply[0][0] / period)
    figures = {"cal_error": float(pins.get("cal_error", 0)), "lol": float(pins.get("lol", 0))}
    failures = []
    if codes["lock"].size < begin:
        return Verdict(False, "the status was not recorded every cycle", figures)
    locked = np.flatnonzero(codes["lock"][:begin])
    if locked.size == 0:
        return Verdict(False, "lock had not risen before the step", figures)
    lol = np.flatnonzero(codes["lol"][begin:])
    searches = np.flatnonzero(codes["state"][begin:] == SEARCH_STATE)
    figures["searches_after_step"] = int(searches.size)
    if lol.size:
        figures["lol_rose_us"] = float(lol[0] * period * 1e6)
    else:
        failures.append("loss of lock never rose")
    if not searches.size:
        failures.append("the band search did not run again")
    elif lol.size and searches[0] < lol[0]:
        failures.append("the band search ran before loss of lock")
    if not pins.get("cal_error"):
        failures.append("cal_error is low at the end")
    if pins.get("lock"):
        failures.append("lock is up at the end")
    return Verdict(not failures, "; ".join(failures), figures)


PIN_CHECKS = {"cold_lock": cold_lock, "loss_of_lock": loss_of_lock, "cold_lock_band": cold_lock_band, "unreachable": unreachable, "droop": droop}

# Add the cases of the control logic
from .cases_control import CONTROL_CASES, CONTROL_CHECKS  # noqa: E402

CASES.update(CONTROL_CASES)
PIN_CHECKS.update(CONTROL_CHECKS)

# Add the cases of the duty-cycle search
from .cases_duty import DUTY_CASES, DUTY_CHECKS  # noqa: E402

CASES.update(DUTY_CASES)
PIN_CHECKS.update(DUTY_CHECKS)

# Add the droops through a wrap of Tin
from .cases_wrap import WRAP_CASES, WRAP_CHECKS  # noqa: E402

CASES.update(WRAP_CASES)
PIN_CHECKS.update(WRAP_CHECKS)
