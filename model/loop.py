# Time-domain loop
import bisect
import dataclasses
import math

import numpy as np

from . import converter as tdc
from . import oscillator as dco
from .logic import FINE_WORD_MAX, WORD_SCALE, FineModulator, LoopFilter, limit_target
from .params import FitError, validate

SD_DIVISION = 4
UPDATES_AFTER = 3
RING_START = 0.5
SETTLE_CYCLES = 250
SETTLED_TAIL = 16


@dataclasses.dataclass
class Start:
    """The state of a run at its first Start edge (cycle 0, the first clk_ref rising edge after reset).

    `updates_after` is the cycle whose falling clk_ref edge takes the filter's first update. The reset
    synchroniser releases the clk_ref domain after the rising edges of cycles 0 and 1, so the decoder first
    captures on the falling edge of cycle 1 and the sequencer loads the presets on that of cycle 2. The decoder
    needs two captured samples, so its first valid D is that of cycle 1, and the filter takes it on the falling
    edge of cycle 3, 1.5 Ts after the sample that ended cycle 1. The D of cycle k is taken on the falling edge of
    cycle k + 2 from then on."""
    tin: float
    fine_word: int
    frequency: float | None = None
    updates_after: int = UPDATES_AFTER
    ring_position: float = RING_START


@dataclasses.dataclass
class Noise:
    """Noise applied in a run: the DCO's thermal phase noise, as a random walk of each clk_sd tick's length, and a
    sinusoidal supply ripple that moves the DCO through its supply sensitivity and the TDC's state times through
    the supply coefficient. Flicker noise is left to `model.noise`."""
    thermal: bool = True
    ripple_volts: float = 0.0
    ripple_frequency: float = 10e6
    ripple_phase: float = 0.0


@dataclasses.dataclass
class Run:
    tin: np.ndarray
    d: np.ndarray
    error: np.ndarray
    fine_word: np.ndarray
    gear: np.ndarray
    frequency: np.ndarray
    stop_times: np.ndarray


class _Supply:
    def __init__(self, noise):
        self.volts = noise.ripple_volts if noise else 0.0
        self.omega = 2 * math.pi * noise.ripple_frequency if noise else 0.0
        self.phase = noise.ripple_phase if noise else 0.0

    def at(self, time):
        return self.volts * math.sin(self.omega * time + self.phase) if self.volts else 0.0

    def integral(self, start, end):
        if not self.volts:
            return 0.0
        early = math.cos(self.omega * start + self.phase)
        late = math.cos(self.omega * end + self.phase)
        return self.volts / self.omega * (early - late)


def lock_word(corner):
    """The Q7.5 word nearest the fitted lock code."""
    return int(round(corner.oscillator.fine * WORD_SCALE))


def run(corner, start, cycles, noise=None, seed=0):
    """Run the loop for `cycles` reference cycles and return per-cycle arrays.

    Each cycle starts on the reference grid at k Ts. The divider's Stop is the N-th DCO edge after the previous
    counted edge plus the divider delay, and the DCO runs at the frequency of the modulator's code, constant from
    one clk_sd edge (every fourth DCO edge) to the next, so each Stop follows exactly from the phase. The ring
    runs forward from Start to the first Stop (shifted by the path offset) and backward to the next Start, and
    the filter and modulator run as the RTL does on the falling clk_ref edges and clk_sd edges.

    `fine_word` and `gear` are the filter's registers after the falling edge in each cycle, `error` is e of the
    cycle's own D in codes, and `frequency` is the mean DCO frequency from one Start to the next."""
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
    falling = 0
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
                position = _ring(converter, supply, stops, period, falling - 1, positions[-1])
                positions.append(position)
                samples.append(int(tdc.read(converter, position)))
                steps.append(int(tdc.wrap(samples[-1] - samples[-2])))
            valid = falling >= start.updates_after
            d = steps[falling - 2] if falling >= 2 else 0
            word = loop_filter.falling(d, valid, logic.dtarget, logic.kp, logic.ki)
            modulator.falling_ref(oscillator.band, word)
            fine_words.append(loop_filter.fine_word)
            gears.append(loop_filter.gear)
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
    return Run(tin=stop_times - starts,
               d=d,
               error=np.asarray([loop_filter.error(int(step)) for step in d]) / 16,
               fine_word=np.asarray(fine_words[:cycles]),
               gear=np.asarray(gears[:cycles]),
               frequency=np.diff(np.asarray(start_phase[:cycles + 1])) / period,
               stop_times=stop_times)


def _ring(converter, supply, stops, period, cycle, position):
    """Ring position at the Start that ends `cycle`: forward from its Start to the first Stop the ring sees within
    the cycle (its latch ignores a second one), backward for the rest."""
    begin, end = cycle * period, (cycle + 1) * period
    offset = converter.path_offset
    index = bisect.bisect_left(stops, begin - offset)
    turn = stops[index] + offset if index < len(stops) and stops[index] + offset < end else end
    coefficient = converter.supply_coefficient
    forward = (turn - begin) - coefficient * supply.integral(begin, turn)
    backward = (end - turn) - coefficient * supply.integral(turn, end)
    return position + forward / converter.forward_state_time - backward / converter.backward_state_time


def replay(corner, start, cycles):
    """The run without noise, to set beside a transistor run from the same start state."""
    return run(corner, start, cycles, noise=None)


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
