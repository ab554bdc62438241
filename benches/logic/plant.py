# Logic bench plant
import dataclasses
import heapq
import math

import numpy as np

from model import converter as tdc
from model.logic import WORD_SCALE
from model.loop import SD_DIVISION
from model.params import BANDS, FINE_TOP, RATIO_MAX, RATIO_MIN, FitError, validate

BAND_GAIN = 1.02

# Fine code of the band search
SEARCH_CODE = 64

# Duty code at mid-range, and the top code
DUTY_MIDDLE = 32
DUTY_CODE_MAX = 63

STATES = 22
SPAN = 704
HALF_SPAN = 352
TURNS = 32
NODES = 11
ODD_NODES = 0x2AA
GUARD = 4

# First state after each turn counter's boundary
FIRST_A = 1
FIRST_B = 13

# Prelude: clk_sd ticks before the first Start and clk_ref pulses in reset
PRELUDE_TICKS = 5
RESET_PULSES = 3
ORIGIN_MARGIN = 1e-9

# Tie order of events at the same instant: a falling clk_ref edge goes before
# a clk_sd edge, as in model.loop.run
PRIORITY = {"release": 0, "ref_rise": 1, "tdc": 2, "div_rise": 3, "div_fall": 4,
            "ref_fall": 5, "sd_fall": 6, "sd_rise": 7}


def gray(value):
    return value ^ (value >> 1)


def binary(code):
    value = 0
    while code:
        value ^= code
        code >>= 1
    return value


def ring_levels(state):
    """Node levels of the 11-stage ring in a state of 0 to 21, odd nodes inverted."""
    if state == 0:
        level = 0
    elif state <= NODES:
        level = (1 << state) - 1
    else:
        level = ((1 << NODES) - 1) ^ ((1 << (state - NODES)) - 1)
    return level ^ ODD_NODES


def encode(code, offsets=(0, 0)):
    """TDC word (phase, turns_a, turns_b) for a sampled ring code.

    Counter A steps on entering state 1 and counter B on entering state 13, each starting from its own offset,
    so tdc_decode unwraps either counter to the code modulo 704."""
    state = code % STATES
    turns_a = ((code - FIRST_A) // STATES + offsets[0]) % TURNS
    turns_b = ((code - FIRST_B) // STATES + offsets[1]) % TURNS
    return ring_levels(state), gray(turns_a), gray(turns_b)


class TdcDecode:
    """`rtl/tdc_decode.sv`, one call of `falling` a falling clk_ref edge out of reset."""

    def __init__(self):
        self.phase_q = 0
        self.turns_a_q = 0
        self.turns_b_q = 0
        self.captured = False
        self.have_prev = False
        self.prev_a = 0
        self.prev_b = 0
        self.prev_trust_a = False
        self.prev_trust_b = False
        self.offset = 0
        self.offset_valid = False

    def state(self):
        level = self.phase_q ^ ODD_NODES
        ones = bin(level).count("1")
        if level & 1:
            return ones
        return 0 if ones == 0 else STATES - ones

    def unwrapped(self):
        state = self.state()
        from_a = STATES - 1 if state == 0 else state - 1
        from_b = state - 13 if state >= 13 else state + 9
        trust_a = GUARD <= from_a <= STATES - 1 - GUARD
        trust_b = GUARD <= from_b <= STATES - 1 - GUARD
        phase_a = _wrap_span(binary(self.turns_a_q) * STATES + from_a + 1)
        phase_b = _wrap_span(binary(self.turns_b_q) * STATES + from_b + 13)
        return phase_a, phase_b, trust_a, trust_b

    def output(self):
        """(d, d_valid) from the registers as they stand."""
        phase_a, phase_b, trust_a, trust_b = self.unwrapped()
        if trust_a and self.prev_trust_a:
            d = _phase_step(phase_a, self.prev_a)
        elif trust_b and self.prev_trust_b:
            d = _phase_step(phase_b, self.prev_b)
        elif trust_a:
            d = _phase_step(phase_a, _subtract_span(self.prev_b, self.offset))
        else:
            d = _phase_step(_subtract_span(phase_b, self.offset), self.prev_a)
        shared = (trust_a and self.prev_trust_a) or (trust_b and self.prev_trust_b)
        return d, self.have_prev and (shared or self.offset_valid)

    def falling(self, phase, turns_a, turns_b):
        phase_a, phase_b, trust_a, trust_b = self.unwrapped()

        # Keep the previous sample and the counter offset
        self.have_prev = self.captured
        self.prev_a, self.prev_b = phase_a, phase_b
        self.prev_trust_a, self.prev_trust_b = trust_a, trust_b
        if self.captured and trust_a and trust_b:
            self.offset = _subtract_span(phase_b, phase_a)
            self.offset_valid = True

        # Capture the new sample
        self.phase_q, self.turns_a_q, self.turns_b_q = phase, turns_a, turns_b
        self.captured = True


def _wrap_span(value):
    return value - SPAN if value >= SPAN else value


def _subtract_span(value, offset):
    return value - offset if value >= offset else value + SPAN - offset


def _phase_step(current, previous):
    step = current - previous
    if step >= HALF_SPAN:
        step -= SPAN
    elif step < -HALF_SPAN:
        step += SPAN
    return step


class BandTable:
    """The DCO of a corner's band table, scaled by one factor to pass through the fitted lock point.

    The fine bank switches load capacitors, and a stage's delay grows linearly with its load, so the period is
    interpolated linearly in the fine code between the two ends of a band. The frequency is not."""

    def __init__(self, corner):
        if corner.bands is None:
            raise FitError(f"corner {corner.name} has no band table")
        self.fast = 1 / np.asarray(corner.bands.fine_0, dtype=float)
        self.slow = 1 / np.asarray(corner.bands.fine_127, dtype=float)
        oscillator = corner.oscillator
        self.scale = oscillator.frequency * self._period(oscillator.band, oscillator.fine)

    def _period(self, band, code):
        if not 0 <= band < BANDS or band != int(band):
            raise FitError(f"band {band} outside 0 to {BANDS - 1}")
        if not 0 <= code <= FINE_TOP + 1:
            raise FitError(f"fine code {code} outside 0 to {FINE_TOP + 1}")
        band = int(band)
        return self.fast[band] + code / FINE_TOP * (self.slow[band] - self.fast[band])

    def frequency(self, band, code):
        """Frequency in Hz of a band at a fine code, without the supply.

        A start word's mean code can reach 127 31/32, so codes up to 128 extend the last step of the fine bank."""
        return self.scale / self._period(band, code)

    def code(self, band, frequency):
        """Fine code at which a band runs at `frequency`, beyond 0 to 127 where the band does not reach it."""
        period = self.scale / frequency
        return FINE_TOP * (period - self.fast[band]) / (self.slow[band] - self.fast[band])

    def search(self, frequency):
        """The band whose frequency at the search's mid-code lies nearest `frequency`, the lower on a tie."""
        distance = [abs(self.frequency(band, SEARCH_CODE) - frequency) for band in range(BANDS)]
        return int(np.argmin(distance))

    def step(self, band, frequency):
        """Fine codes between a band and its neighbours at `frequency`, the mean of the two where both exist."""
        neighbours = [other for other in (band - 1, band + 1) if 0 <= other < BANDS]
        return float(np.mean([abs(self.code(other, frequency) - self.code(band, frequency))
                              for other in neighbours]))


@dataclasses.dataclass(frozen=True)
class DutyDetector:
    """Duty of clk_tile against the code, and the detector that compares it with 50 %, at cycle resolution.

    The duty is `base` at code 32, `step` a code, plus `drift` a second and `supply_gain` a volt of supply change.
    The tile clock's average (duty times the supply) and vdd/2 pass two identical two-pole RC filters, each pole
    at `pole` Hz, and the comparator decides on their difference with `residual` of duty left after its
    auto-zero. While `dcc_az` is high, and in the first cycle after it falls, its output is a seeded random bit."""
    base: float = 0.512
    step: float = 0.00375
    drift: float = 0.0
    supply_gain: float = 0.2
    pole: float = 90e6
    residual: float = 0.0005
    seed: int = 3

    def __post_init__(self):
        if not 0 < self.base < 1 or not self.step > 0 or not self.pole > 0:
            raise FitError("the duty detector needs a base duty inside 0 to 1, a positive step and a positive pole")

    def duty(self, code, time=0.0, volts=0.0):
        """Duty of clk_tile as a fraction of the period."""
        if not 0 <= code <= DUTY_CODE_MAX:
            raise FitError(f"duty code {code} outside 0 to {DUTY_CODE_MAX}")
        return self.base + self.step * (code - DUTY_MIDDLE) + self.drift * time + self.supply_gain * volts

    def high(self, code, time=0.0):
        """The settled comparator output at a code without a droop."""
        return self.duty(code, time) + self.residual > 0.5


class Detector:
    """The state of a `DutyDetector`'s filters and comparator, one call of `cycle` a reference period."""

    def __init__(self, model, vdd, period):
        self.model = model
        self.vdd = vdd
        self.decay = math.exp(-2 * math.pi * model.pole * period)
        self.clock = [vdd / 2, vdd / 2]
        self.reference = [vdd / 2, vdd / 2]
        self.zeroing = True
        self.rng = np.random.default_rng(model.seed)

    def _filter(self, state, value):
        state[0] = value + (state[0] - value) * self.decay
        state[1] = state[0] + (state[1] - state[0]) * self.decay

    def cycle(self, code, az, time, volts):
        """Advance the filters over one period at `code` and the supply change `volts`, and return dcc_high."""
        supply = self.vdd + volts
        self._filter(self.clock, self.model.duty(code, time, volts) * supply)
        self._filter(self.reference, supply / 2)
        settling = az or self.zeroing
        self.zeroing = bool(az)
        if settling:
            return int(self.rng.integers(2))
        return int((self.clock[1] - self.reference[1]) / self.vdd + self.model.residual > 0)


@dataclasses.dataclass(frozen=True)
class Event:
    """One pin change for the runner, at `time` ps of simulator time.

    `word` is the TDC word (phase, turns_a, turns_b) to drive with it, `take` asks for the logic's band and fine
    after the edge through `Plant.take`, and `stop` marks a Stop whose stop_mask goes to `Plant.mask_stop`."""
    time: int
    pin: str
    level: int
    cycle: int | None = None
    word: tuple[int, int, int] | None = None
    take: bool = False
    stop: bool = False


@dataclasses.dataclass
class Record:
    tin: np.ndarray
    d: np.ndarray
    frequency: np.ndarray
    band: np.ndarray
    fine: np.ndarray
    supply: np.ndarray
    code: np.ndarray
    masked: np.ndarray
    duty: np.ndarray | None = None
    dcc_high: np.ndarray | None = None


class Plant:
    """DCO, divider and IRO TDC of `model.loop.run` around external logic, as a time-ordered event source.

    Time zero is the first Start after reset (cycle 0). The DCO runs at the start word until the first clk_sd edge
    after it, and from then on at the band and fine code that the logic drives at each clk_sd edge. Before time
    zero the plant holds rst_n low for a few clk_ref pulses and releases it two clk_sd edges ahead of the first
    edge after the Start, so both reset synchronisers release as `model.loop.Start` assumes.

    With a band table in the corner, the DCO frequency comes from the table, and `band_gain` and the start
    frequency do not apply. Without one, the frequency is linear in the fine code around the start word and
    spaced by `band_gain` from band to band."""

    def __init__(self, corner, ratio, start, supply=None, band_gain=BAND_GAIN, band=None, turn_offsets=(0, 0),
                 detector=None):
        window = getattr(corner.converter, "stop_window", None)
        if isinstance(window, bool) or not isinstance(window, (int, float)) or not math.isfinite(window):
            raise FitError(f"converter.stop_window {window!r} is not a time")
        validate(corner)
        if not RATIO_MIN <= ratio <= RATIO_MAX:
            raise FitError(f"the ratio {ratio} lies outside {RATIO_MIN} to {RATIO_MAX}")
        if not 0 < start.tin < corner.reference_period:
            raise FitError("the first Tin must lie within a reference period")
        if not band_gain > 0:
            raise FitError("the band gain must be positive")
        oscillator = corner.oscillator
        self.corner = corner
        self.ratio = ratio
        self.start = start
        self.supply = supply
        self.band_gain = band_gain
        self.turn_offsets = turn_offsets
        self.period = corner.reference_period
        self.delay = corner.divider.delay
        self.converter = corner.converter
        self.half = ratio // 2
        self.table = None if corner.bands is None else BandTable(corner)

        # Anchor the DCO at the start word
        if self.table is not None and start.frequency is not None:
            raise FitError("a start frequency does not apply with a band table")
        if start.frequency is None:
            self.anchor_code, self.anchor_frequency = oscillator.fine, oscillator.frequency
        else:
            if not start.frequency > 0:
                raise FitError("the start frequency must be positive")
            self.anchor_code, self.anchor_frequency = start.fine_word / WORD_SCALE, start.frequency

        # Place the counted edge of the first Stop at phase 0
        self.band = oscillator.band if band is None else band
        self.fine = start.fine_word >> 5
        self.now = 0.0
        self.rate = self._frequency(start.fine_word / WORD_SCALE, self.band, 0.0)
        self.phase = -(start.tin - self.delay) * self.rate
        self.tick = SD_DIVISION * math.floor(self.phase / SD_DIVISION) + SD_DIVISION
        self.edge_time = 0.0

        self.stops = []
        self.masked = []
        self.div_falls = 0
        self.start_phase = []
        self.positions = [start.ring_position]
        self.codes = []
        self.steps = []
        self.bands, self.fines, self.supplies = [], [], []
        self.detector = Detector(detector or DutyDetector(), corner.vdd, self.period)
        self.duties, self.highs = [], []

        self.events = 0
        self._queue = []
        self._sequence = 0
        self._last_ps = -1
        self._last_stop = None
        self._awaiting_codes = False

        self._schedule_prelude()
        self._push(0.0, "ref_rise", 0)
        self._schedule_tick()

    # Event source

    def to_ps(self, seconds):
        """Simulator time in ps of a plant time in seconds."""
        return self.origin + round(seconds * 1e12)

    def pop(self):
        """Take the next event. After an event with `take` set, hand the codes to `take` before the next pop."""
        if self._awaiting_codes:
            raise RuntimeError("the logic's codes at the last clk_sd edge were not handed to take()")
        seconds, _, _, kind, cycle = heapq.heappop(self._queue)
        time = max(self.to_ps(seconds), self._last_ps + 1)
        self._last_ps = time
        self.events += 1

        if kind == "release":
            return Event(time, "rst_n", 1)
        if kind == "pre_ref_rise":
            return Event(time, "clk_ref", 1)
        if kind == "pre_ref_fall":
            return Event(time, "clk_ref", 0)
        if kind == "pre_sd_rise":
            return Event(time, "clk_sd", 1)
        if kind == "pre_sd_fall":
            return Event(time, "clk_sd", 0)
        if kind == "ref_rise":
            self._push((cycle + 0.5) * self.period, "ref_fall", cycle)
            word = None
            lag = self.converter.stop_window - self.converter.path_offset
            if lag <= 0:
                word = self._sample(cycle)
            else:
                # Sample after every Stop that the ring sees before the close has taken its stop_mask
                self._push(cycle * self.period + lag, "tdc", cycle)
            return Event(time, "clk_ref", 1, cycle=cycle, word=word)
        if kind == "tdc":
            return Event(time, "tdc", 0, cycle=cycle, word=self._sample(cycle))
        if kind == "ref_fall":
            self._push((cycle + 1) * self.period, "ref_rise", cycle + 1)
            return Event(time, "clk_ref", 0, cycle=cycle)
        if kind == "div_rise":
            self._last_stop = cycle
            return Event(time, "div_clk", 1, cycle=cycle, stop=True)
        if kind == "div_fall":
            return Event(time, "div_clk", 0, cycle=cycle)
        if kind == "sd_fall":
            return Event(time, "clk_sd", 0)
        self._awaiting_codes = True
        return Event(time, "clk_sd", 1, take=True)

    def take(self, band, fine):
        """The band and fine code that the logic drives after the clk_sd edge just popped."""
        if not self._awaiting_codes:
            raise RuntimeError("take() without a clk_sd edge")
        self._awaiting_codes = False
        self.now, self.phase = self.edge_time, self.tick
        self.tick += SD_DIVISION
        self.band, self.fine = band, fine
        self.rate = self._frequency(fine, band, self.now)
        if not self.rate > 0:
            raise FitError("the DCO frequency fell to zero")
        self._schedule_tick()

    def compare(self, cycle, code, az):
        """dcc_high to drive from the Start of `cycle` on, for the duty code and dcc_az that the logic shows then."""
        if cycle != len(self.duties):
            raise RuntimeError(f"the detector was asked for cycle {cycle} after {len(self.duties)} cycles")
        time = cycle * self.period
        high = self.detector.cycle(code, az, time, self._volts(time))
        self.duties.append(code)
        self.highs.append(high)
        return high

    def mask_stop(self, mask):
        """stop_mask as it stood at the Stop just popped."""
        if self._last_stop is None:
            raise RuntimeError("mask_stop() without a Stop")
        self.masked[self._last_stop] = bool(mask)
        self._last_stop = None

    @property
    def cycles(self):
        """Cycles whose Stop, D and mean frequency are known."""
        return min(len(self.stops), len(self.steps), len(self.start_phase) - 1)

    def record(self):
        cycles = self.cycles
        starts = self.period * np.arange(cycles)

        # Tin runs to the first Stop after each Start, which keeps its meaning while the DCO is far off frequency
        stops = np.asarray(self.stops)
        following = np.searchsorted(stops, starts)
        inside = following < stops.size
        tin = np.full(cycles, np.nan)
        tin[inside] = stops[following[inside]] - starts[inside]
        return Record(tin=tin,
                      d=np.asarray(self.steps[:cycles]),
                      frequency=np.diff(np.asarray(self.start_phase[:cycles + 1])) / self.period,
                      band=np.asarray(self.bands[:cycles]),
                      fine=np.asarray(self.fines[:cycles]),
                      supply=np.asarray(self.supplies[:cycles]),
                      code=np.asarray(self.codes[:cycles + 1]),
                      masked=np.asarray(self.masked[:cycles]),
                      duty=np.asarray(self.duties[:cycles]),
                      dcc_high=np.asarray(self.highs[:cycles]))

    # DCO, divider and TDC

    def _volts(self, time):
        return 0.0 if self.supply is None else float(self.supply(time))

    def _integral(self, begin, end):
        if self.supply is None:
            return 0.0
        integral = getattr(self.supply, "integral", None)
        if integral is not None:
            return integral(begin, end)
        times = np.linspace(begin, end, 33)
        return float(np.trapezoid([self.supply(time) for time in times], times))

    def _frequency(self, code, band, time):
        oscillator = self.corner.oscillator
        ratio_now = 1 + self._volts(time) / self.corner.vdd
        if self.table is not None:
            return self.table.frequency(band, code) * ratio_now ** oscillator.supply_sensitivity
        return (self.anchor_frequency * (1 - oscillator.fine_gain * (code - self.anchor_code))
                * ratio_now ** oscillator.supply_sensitivity
                * self.band_gain ** (band - oscillator.band))

    def _schedule_tick(self):
        """Events of the DCO from the current clk_sd edge to the next, at the rate now known."""
        self.edge_time = self.now + (self.tick - self.phase) / self.rate
        self._push(self.edge_time, "sd_rise")
        middle = self.tick - SD_DIVISION // 2
        if middle > self.phase:
            self._push(self.now + (middle - self.phase) / self.rate, "sd_fall")

        # Place the counted edges, the divider's falling edges and the Start phases
        while len(self.stops) * self.ratio < self.tick:
            counted = len(self.stops) * self.ratio
            self.stops.append(self.now + (counted - self.phase) / self.rate + self.delay)
            self.masked.append(False)
            self._push(self.stops[-1], "div_rise", len(self.stops) - 1)
        while self.div_falls * self.ratio + self.half < self.tick:
            counted = self.div_falls * self.ratio + self.half
            self._push(self.now + (counted - self.phase) / self.rate + self.delay, "div_fall", self.div_falls)
            self.div_falls += 1
        while len(self.start_phase) * self.period < self.edge_time:
            self.start_phase.append(self.phase + (len(self.start_phase) * self.period - self.now) * self.rate)

    def _schedule_prelude(self):
        rate, first = self.rate, self.tick
        times = {ticks: (first - SD_DIVISION * ticks - self.phase) / rate for ticks in range(1, PRELUDE_TICKS + 1)}
        for time in times.values():
            self._push(time, "pre_sd_rise")
        for ticks in range(PRELUDE_TICKS):
            middle = first - SD_DIVISION * ticks - SD_DIVISION // 2
            if middle <= self.phase:
                self._push((middle - self.phase) / rate, "pre_sd_fall")

        # Release rst_n two clk_sd edges before the first modulator edge
        release = (times[3] + times[2]) / 2
        self._push(release, "release")
        for pulse in range(1, RESET_PULSES + 1):
            rise = release - (pulse + 0.5) * self.period
            self._push(rise, "pre_ref_rise")
            self._push(rise + self.period / 2, "pre_ref_fall")

        earliest = min(entry[0] for entry in self._queue)
        self.origin = 1000 * math.ceil((ORIGIN_MARGIN - earliest) * 1e9)

    def _sample(self, cycle):
        """TDC word sampled c after the Start of `cycle`, and the D of the cycle before."""
        if cycle >= 1:
            self.positions.append(self._ring(cycle - 1, self.positions[-1]))
        code = int(tdc.read(self.converter, self.positions[-1]))
        self.codes.append(code)
        if cycle >= 1:
            self.steps.append(int(tdc.wrap(self.codes[-1] - self.codes[-2])))
        self.bands.append(self.band)
        self.fines.append(self.fine)
        self.supplies.append(self._volts(cycle * self.period))
        return encode(code, self.turn_offsets)

    def _ring(self, cycle, position):
        """Ring position at the sample that ends `cycle`, as `model.converter.ring_window` takes it."""
        return tdc.ring_window(self.converter, self.stops, self.period, cycle, position,
                               lambda index: self.masked[index], self._integral)

    def _push(self, seconds, kind, cycle=None):
        self._sequence += 1
        heapq.heappush(self._queue, (seconds, PRIORITY.get(kind.removeprefix("pre_"), 0), self._sequence,
                                     kind, cycle))
