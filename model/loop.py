# Time-domain loop
import dataclasses
import math

import numpy as np

from . import converter as tdc
from . import noise as phase_noise
from . import oscillator as dco
from .hold import DroopHold
from .logic import FINE_WORD_MAX, WORD_SCALE, FineModulator, LoopFilter, limit_target
from .params import FitError, validate
from .trim import SLOW_INTERVAL, LockDetect, Trim

SD_DIVISION = 4
UPDATES_AFTER = 3
RING_START = 0.5
SETTLE_CYCLES = 250
SETTLED_TAIL = 16
TRIM_PERIOD = SLOW_INTERVAL
JITTER_SETTLE = 1024
JITTER_CYCLES = 32 * TRIM_PERIOD


@dataclasses.dataclass
class Start:
    """The state of a run at its first Start edge (cycle 0, the first clk_ref rising edge after reset).

    `updates_after` is the cycle whose falling clk_ref edge takes the filter's first update. The reset
    synchroniser releases the clk_ref domain after the rising edges of cycles 0 and 1, so the decoder first
    captures on the falling edge of cycle 1 and the sequencer loads the presets on that of cycle 2. The decoder
    needs two captured samples, so its first valid D is that of cycle 1, and the filter takes it on the falling
    edge of cycle 3, 1.5 Ts after the sample that ended cycle 1. The D of cycle k is taken on the falling edge of
    cycle k + 2 from then on. `ring_position` is the ring's position at the first sample, a stop window after the
    first Start."""
    tin: float
    fine_word: int
    frequency: float | None = None
    updates_after: int = UPDATES_AFTER
    ring_position: float = RING_START


@dataclasses.dataclass
class Noise:
    """Noise applied in a run: the DCO's thermal phase noise, as a random walk of each clk_sd tick's length, and a
    sinusoidal supply ripple that moves the DCO through its supply sensitivity and the TDC's state times through
    the supply coefficient. The ripple is zero before `ripple_begin`. Flicker noise is left to `model.noise`."""
    thermal: bool = True
    ripple_volts: float = 0.0
    ripple_frequency: float = 10e6
    ripple_phase: float = 0.0
    ripple_begin: float = 0.0


@dataclasses.dataclass(frozen=True)
class TrimSetting:
    """The phase-centring trim in a run. A preset start enters TRACK, which masks the Stop of cycle 4, as the
    load makes the first slot due, and then one every 256 cycles.
    `measure_first` starts in the TRIM state instead, which masks every 16 cycles until the first Dtarget is
    measured, as after a cold start's gain calibration."""
    measure_first: bool = False


@dataclasses.dataclass(frozen=True)
class HoldSetting:
    """The droop hold in a run, with the SLOPE register word that it takes when no gain calibration has run. The
    hold arms only once lock has risen and the trim has measured, so it needs the trim on as well."""
    slope: int


@dataclasses.dataclass
class Run:
    tin: np.ndarray
    d: np.ndarray
    error: np.ndarray
    fine_word: np.ndarray
    gear: np.ndarray
    frequency: np.ndarray
    stop_times: np.ndarray
    masked: np.ndarray | None = None
    dtarget: np.ndarray | None = None
    hold: np.ndarray | None = None
    ring: np.ndarray | None = None


class _Supply:
    def __init__(self, noise):
        self.volts = noise.ripple_volts if noise else 0.0
        self.omega = 2 * math.pi * noise.ripple_frequency if noise else 0.0
        self.phase = noise.ripple_phase if noise else 0.0
        self.begin = noise.ripple_begin if noise else 0.0

    def at(self, time):
        if not self.volts or time < self.begin:
            return 0.0
        return self.volts * math.sin(self.omega * time + self.phase)

    def integral(self, start, end):
        if not self.volts or end <= self.begin:
            return 0.0
        start = max(start, self.begin)
        early = math.cos(self.omega * start + self.phase)
        late = math.cos(self.omega * end + self.phase)
        return self.volts / self.omega * (early - late)


def lock_word(corner):
    """The Q7.5 word nearest the fitted lock code."""
    return int(round(corner.oscillator.fine * WORD_SCALE))


def run(corner, start, cycles, noise=None, seed=0, trim=None, hold=None):
    """Run the loop for `cycles` reference cycles and return per-cycle arrays.

    Each cycle starts on the reference grid at k Ts. The divider's Stop is the N-th DCO edge after the previous
    counted edge plus the divider delay, and the DCO runs at the frequency of the modulator's code, constant from
    one clk_sd edge (every fourth DCO edge) to the next, so each Stop follows exactly from the phase. The ring
    runs forward from Start to the first Stop (shifted by the path offset) and backward to the next Start, and it
    is sampled a stop window after each Start (`model.converter.ring_window`). The filter and modulator run as
    the RTL does on the falling clk_ref edges and clk_sd edges.

    `fine_word` and `gear` are the filter's registers after the falling edge in each cycle, `error` is e of the
    cycle's own D in codes, `frequency` is the mean DCO frequency from one Start to the next, and `ring` holds the
    ring's position at the sample that opens each cycle and at the one that closes the last.

    A `TrimSetting` runs the phase-centring trim and a `HoldSetting` the droop hold, each as `pll_ctrl` wires it
    to the filter. A masked Stop still leaves the divider, so `tin` keeps its edge, but the ring runs forward
    through that cycle to the next Stop. `masked` marks those cycles, `dtarget` is the trim's register (Q11.4)
    and `hold` the droop hold after each cycle's falling edge."""
    validate(corner)
    if cycles < 1:
        raise FitError("a run needs at least one cycle")
    if start.updates_after < 2:
        raise FitError("the filter cannot update before the falling edge of cycle 2")
    if not 0 <= start.fine_word <= FINE_WORD_MAX:
        raise FitError(f"the start word {start.fine_word} lies outside the 12-bit fine word")
    period = corner.reference_period
    if not 0 < start.tin < period:
        raise FitError("the first Tin must lie within a reference period")

    oscillator, converter, logic = corner.oscillator, corner.converter, corner.logic
    ratio, delay = logic.ratio, corner.divider.delay
    supply = _Supply(noise)
    random = np.random.default_rng(seed)
    thermal = dco.thermal_coefficient(oscillator) if noise is not None and noise.thermal else 0.0

    # Anchor the DCO at the start word
    if start.frequency is None:
        anchor_code, anchor_frequency = oscillator.fine, oscillator.frequency
    else:
        if not start.frequency > 0:
            raise FitError("the start frequency must be positive")
        anchor_code, anchor_frequency = start.fine_word / WORD_SCALE, start.frequency

    def frequency_at(code, time):
        ratio_now = 1 + supply.at(time) / corner.vdd
        return (anchor_frequency * (1 - oscillator.fine_gain * (code - anchor_code))
                * ratio_now ** oscillator.supply_sensitivity)

    # Load the registers as the preset start leaves them
    loop_filter = LoopFilter.after_reset(start.fine_word)
    loop_filter.kp_used, loop_filter.ki_used = logic.kp, logic.ki
    loop_filter.dtarget_used = limit_target(logic.dtarget)
    modulator = FineModulator.after_reset(oscillator.band, start.fine_word)
    control = _Control(logic, trim, hold)

    # Place the counted edge of the first Stop at phase 0
    now = 0.0
    rate = frequency_at(start.fine_word / WORD_SCALE, 0.0)
    phase = -(start.tin - delay) * rate
    tick = SD_DIVISION * math.floor(phase / SD_DIVISION) + SD_DIVISION

    stops = []
    start_phase = []
    positions = [start.ring_position]
    samples = [int(tdc.read(converter, start.ring_position))]
    steps, fine_words, gears = [], [], []
    errors, masks, targets, holds = [], [], [], []
    falling = 0

    def stop_masked(index):
        """stop_mask as the Start of the Stop's cycle registered it, from the mask issued on the falling edge
        before; the cycle is the one the ring sees the Stop in."""
        edge = math.floor((stops[index] + converter.path_offset) / period) - 1
        if edge >= len(masks):
            raise FitError("a Stop came after a falling edge that has not run yet")
        return edge >= 0 and masks[edge]

    limit = 100 * (cycles + 4) * ratio

    while falling <= cycles or len(stops) < cycles:
        limit -= 1
        if limit < 0:
            raise FitError("the run lost the Stop edges, the DCO frequency is far off")

        # Time the next clk_sd edge, with the thermal phase walk over this tick
        span = (tick - phase) / rate
        if thermal:
            variance = thermal / 2 * span / (2 * math.pi * oscillator.frequency) ** 2
            span = max(span + random.normal(0.0, math.sqrt(variance)), 0.1 * span)
            rate = (tick - phase) / span
        edge_time = now + span

        # Place the counted edges and the Start phases within the tick
        while len(stops) * ratio < tick:
            counted = len(stops) * ratio
            stops.append(now + (counted - phase) / rate + delay)
        while len(start_phase) * period < edge_time:
            start_phase.append(phase + (len(start_phase) * period - now) * rate)

        # Run the falling clk_ref edges up to the clk_sd edge
        while (falling + 0.5) * period <= edge_time:
            if falling >= 1:
                position = tdc.ring_window(converter, stops, period, falling - 1, positions[-1],
                                           None if control.trim is None else stop_masked, supply.integral)
                positions.append(position)
                samples.append(int(tdc.read(converter, position)))
                steps.append(int(tdc.wrap(samples[-1] - samples[-2])))
            valid = falling >= start.updates_after
            d = steps[falling - 2] if falling >= 2 else 0
            if falling >= 2:
                errors.append(loop_filter.error(d))
            word = control.falling(loop_filter, falling, d, valid)
            modulator.falling_ref(oscillator.band, word)
            fine_words.append(loop_filter.fine_word)
            gears.append(loop_filter.gear)
            masks.append(control.mask_issued)
            targets.append(control.dtarget)
            holds.append(control.holding)
            falling += 1

        # Take the modulator's code at the clk_sd edge
        now, phase = edge_time, tick
        tick += SD_DIVISION
        _, code = modulator.rising_sd()
        rate = frequency_at(code, now)
        if not rate > 0:
            raise FitError("the DCO frequency fell to zero")

    starts = period * np.arange(cycles)
    stop_times = np.asarray(stops[:cycles])
    d = np.asarray(steps[:cycles])

    # Compare each D with the Dtarget of the edge that takes it, or the last one after the run
    error = [errors[cycle] if cycle < len(errors) else loop_filter.error(int(step)) for cycle, step in enumerate(d)]
    return Run(tin=stop_times - starts,
               d=d,
               error=np.asarray(error) / 16,
               fine_word=np.asarray(fine_words[:cycles]),
               gear=np.asarray(gears[:cycles]),
               frequency=np.diff(np.asarray(start_phase[:cycles + 1])) / period,
               stop_times=stop_times,
               masked=np.asarray([control.trim is not None and stop_masked(cycle) for cycle in range(cycles)]),
               dtarget=np.asarray(targets[:cycles]),
               hold=np.asarray(holds[:cycles]),
               ring=np.asarray(positions[:cycles + 1]))


class _Control:
    """The trim, lock detector and droop hold wired around the filter as in `pll_ctrl` after a preset start. The
    sequencer is in LOAD on the falling edge of cycle 2 and in TRACK (or TRIM first) from that of cycle 3, whatever
    the decoder's first valid D."""

    def __init__(self, logic, trim, hold):
        self.logic = logic
        self.trim = None if trim is None else Trim.after_reset(logic.dtarget)
        self.fast = trim is not None and trim.measure_first
        self.slope = None if hold is None else hold.slope
        self.lock = None if hold is None else LockDetect.after_reset()
        self.hold = None if hold is None else DroopHold.after_reset()
        self.armed = False

    @property
    def dtarget(self):
        return self.logic.dtarget if self.trim is None else self.trim.dtarget

    @property
    def mask_issued(self):
        return self.trim is not None and self.trim.mask_issued

    @property
    def holding(self):
        return self.hold is not None and self.hold.hold

    def falling(self, loop_filter, falling, d, valid):
        """Register one falling clk_ref edge and return the word that the crossing takes on it."""
        logic = self.logic
        if self.trim is None and self.hold is None:
            return loop_filter.falling(d, valid, logic.dtarget, logic.kp, logic.ki)

        # Take the cross inputs from the registers before the edge
        tracking = falling >= UPDATES_AFTER
        in_track = tracking and not self.fast
        trim, hold = self.trim, self.hold
        withhold = trim is not None and trim.withhold
        measured = trim is not None and trim.measured
        dfull = 0 if trim is None else trim.dfull
        dtarget = self.dtarget
        droop = self.holding
        pinned = hold is not None and hold.pinned
        floor_active = hold is not None and hold.floor_active
        word_floor = 0 if hold is None else hold.word_floor
        restore = hold is not None and hold.restore and in_track
        restore_word = 0 if hold is None else hold.restore_word
        lock = self.lock is not None and self.lock.lock

        # Register the filter, then the twins around it
        word = loop_filter.falling(d, valid, dtarget, logic.kp, logic.ki, run=not droop and not pinned,
                                   load=restore, load_fine=restore_word, skip=withhold, floor_active=floor_active,
                                   word_floor=word_floor)
        if trim is not None:
            trim.rising()
            trim.falling(enable=tracking, fast=self.fast, load=falling == UPDATES_AFTER - 1,
                         dtarget_load=logic.dtarget, hold=droop, d=d, d_valid=valid)
        if hold is not None:
            self.lock.falling(in_track, d, valid, withhold, dtarget)
            hold.falling(self.armed, d, valid, withhold, word, dfull, self.slope, loop_filter.error_small,
                         dtarget=dtarget)
            self.armed = in_track and (self.armed or (lock and measured))

        # Leave TRIM for TRACK once the first Dtarget is measured
        if self.fast and tracking and measured:
            self.fast = False
        return word


def replay(corner, start, cycles, trim=None):
    """The run without noise, to set beside a transistor run from the same start state. A `TrimSetting` masks the
    same Stops as the logic's trim does in that run."""
    return run(corner, start, cycles, noise=None, trim=trim)


def settled_after(frequency, target, band, period, tail=SETTLED_TAIL):
    """Time after which every cycle's mean frequency stays within +-band of the target."""
    frequency = np.asarray(frequency, dtype=float)
    outside = np.flatnonzero(np.abs(frequency / target - 1) > band)
    last = int(outside[-1]) + 1 if outside.size else 0
    if frequency.size - last < tail:
        raise FitError(f"the frequency does not stay within {band:.2%} of the target "
                       f"for {tail} cycles at the end of the run")
    return last * period


def settle_time(corner, error=0.04, band=0.003, cycles=SETTLE_CYCLES):
    """Worst settling time from a frequency error of +error and -error, starting in phase at the lock point.

    The start word is the lock word offset by error/fine_gain codes, the DCO running that share fast or slow,
    and the time is that after which the cycle's mean frequency stays within +-band of N fref."""
    if not error > 0 or not band > 0:
        raise FitError("the error and the band must be positive")
    target = corner.logic.ratio / corner.reference_period
    times = []
    for sign in (1, -1):
        offset = int(round(sign * error / corner.oscillator.fine_gain * WORD_SCALE))
        start = Start(tin=tdc.lock_tin(corner), fine_word=lock_word(corner) - offset)
        result = run(corner, start, cycles)
        times.append(settled_after(result.frequency, target, band, corner.reference_period))
    return max(times)


def output_time_error(result, corner):
    """Time error of the DCO output at each Start against N fref, from the mean frequency of each cycle."""
    period = corner.reference_period
    ratio = corner.logic.ratio
    phase = np.concatenate(([0.0], np.cumsum(np.asarray(result.frequency, dtype=float) * period)))
    return (phase - ratio * np.arange(phase.size)) * period / ratio


def trim_jitter(corner, trim, cycles=JITTER_CYCLES, settle=JITTER_SETTLE, low=phase_noise.JITTER_LOW,
                high=phase_noise.JITTER_HIGH):
    """Output jitter from low to high of a noiseless run started in lock, with `trim` a `TrimSetting` or None.

    With no noise source the result is deterministic jitter: that of the modulator and the TDC's quantisation in
    lock, and with the trim on also that of its masked cycles and Dtarget steps. The first `settle` cycles are
    dropped, and the rest must cover at least 16 of the trim's 256-cycle periods."""
    if cycles < 16 * TRIM_PERIOD:
        raise FitError(f"{cycles} cycles cover fewer than 16 trim periods of {TRIM_PERIOD} cycles")
    if settle < 0:
        raise FitError("the settling cycles cannot be negative")
    start = Start(tin=tdc.lock_tin(corner), fine_word=lock_word(corner))
    result = run(corner, start, settle + cycles, trim=trim)
    return phase_noise.record_jitter(output_time_error(result, corner)[settle:], corner.reference_period, low, high)
