# TDC Stop window by a Stop swept across the Start
import collections
import os
import sys

import numpy as np

from benchlib import measure
from benchlib import spicerun
from benchlib import tdcbench
from benchlib import tdccode
from benchlib import tdcring

PERIOD = 1e-9
TIN_RATIO = 0.46
FIRST_START = 0.8e-9
WARMUP = 2
CALIBRATION_CYCLES = 5
STOP_WIDTH = 0.2e-9
MAX_STEP = 1e-12

# Landings every 5 ps, 60 ps either side of the calibration's estimate, so that a kink up to 20 ps from the estimate
# still has the 40 ps that the fit needs on each side
LANDING_STEP = 5e-12
LANDING_SPAN = 60e-12
LEAST_SIDE = 40e-12

# The flat line may rise or fall by at most this share of the rising line's slope, and a single line through every
# reading must leave at least this many times the two lines' rms residual. The sweeps at tt, ss and ff left 4.1 to
# 6.9 times, and 25 flat readings with noise leave 1.05 typically and 1.35 at worst in 300 draws.
FLAT_SHARE = 0.2
KINK_CONTRAST = 2.5
LEAST_POINTS = 3
# Kink search grid, in landing steps
KINK_RESOLUTION = 0.01

# Landings from this offset on run forward long enough for their Stop-to-turn delays to be read
LATE_LANDING = 100e-12

Kink = collections.namedtuple("Kink", "position slope flat_slope residual split")
Sweep = collections.namedtuple("Sweep", "offsets readings unread delay_window close_delays turn_delays "
                                         "tst_forward tst_backward")


def plan(offsets, warmup=WARMUP, tin=TIN_RATIO * PERIOD):
    """Stop offset of every cycle and which cycles are landings: warm-up cycles at the regular Tin, then each landing
    followed by a regular cycle."""
    offsets = np.atleast_1d(np.asarray(offsets, dtype=float))
    if np.any(~np.isfinite(offsets)) or np.any(offsets <= 0) or np.any(offsets >= tin):
        raise spicerun.SimError("every landing must lie after its Start and before the regular Stop")
    cycles = [(tin, False)] * warmup
    for offset in offsets:
        cycles += [(offset, True), (tin, False)]
    return np.array([offset for offset, _ in cycles]), np.array([landing for _, landing in cycles])


def deck(name, stop_offsets, vdd, max_step=MAX_STEP):
    starts = FIRST_START + PERIOD * np.arange(stop_offsets.size)
    table = f"{name}.txt"
    body = tdcbench.body(vdd, tdcbench.edge_train(starts, PERIOD / 2, vdd),
                         tdcbench.edge_train(starts + stop_offsets, STOP_WIDTH, vdd),
                         starts[-1] + PERIOD, table, vdd, f"{max_step * 1e12:.4g}p")
    return spicerun.deck(f"TDC Stop window sweep {name}", body, includes=["tdc.sp"]), table


def ring_phase(moments, positions, when, points=2):
    """Ring phase at each moment, in states, read from the node crossings.

    A crossing's phase is the boundary that it passes, the higher of the two states it joins, so that forward and
    backward runs read on one scale (fractional_position reads a backward run one state low). Between two crossings
    of one direction the phase is interpolated. Between the last crossing before a turn and the first after it, the
    lines through a few crossings on each side are extended and the one nearer the turn is taken, the lower at a
    forward-to-backward turn and the higher at a backward-to-forward one."""
    moments = np.asarray(moments, dtype=float)
    positions = np.asarray(positions)
    if moments.shape != positions.shape or moments.size < 3:
        raise tdcring.RingError("the track is too short to read a phase")
    steps = np.diff(positions)
    times = moments[1:]
    phases = np.maximum(positions[1:], positions[:-1]).astype(float)
    found = []
    for moment in np.atleast_1d(np.asarray(when, dtype=float)):
        index = np.searchsorted(times, moment, side="right") - 1
        if index < 0 or index + 1 >= times.size:
            raise tdcring.RingError(f"the moment {moment:.4g} s lies outside the tracked crossings")

        # Interpolate within a steady run
        if steps[index] == steps[index + 1]:
            fraction = (moment - times[index]) / (times[index + 1] - times[index])
            found.append(phases[index] + fraction * (phases[index + 1] - phases[index]))
            continue

        # Extend the lines on both sides of a turn
        before = np.arange(index - points + 1, index + 1)
        beyond = np.arange(index + 1, index + 1 + points)
        if before[0] < 0 or beyond[-1] >= steps.size or np.any(steps[before] != steps[index]) or \
                np.any(steps[beyond] != steps[index + 1]):
            raise tdcring.RingError(f"the turn near {moment:.4g} s has fewer than {points} steady crossings on a side")
        values = [np.polyval(np.polyfit(times[run], phases[run], 1), moment) for run in (before, beyond)]
        found.append(min(values) if steps[index] > 0 else max(values))
    return np.array(found)


def read_sweep(record, landings):
    """Stop offsets and ring readings of the landing cycles, the delay-based window of the regular ones, and the mean
    delays from Start to sample close and from Stop to backward turn, regular cycles first and landings second.

    A landing's reading is the ring phase at its Start's sample close less the phase at the forward turn after that
    Start. The first cycle is left out of the delays, because the ring starts from a set state there."""
    landings = np.asarray(landings, dtype=bool)
    starts = record.starts
    if landings.ndim != 1 or starts.size != landings.size:
        raise tdcring.RingError(f"the record holds {starts.size} Starts but the plan has {landings.size} cycles")
    if np.count_nonzero(landings) < 2 * LEAST_POINTS or np.count_nonzero(~landings[1:]) < 2:
        raise tdcring.RingError("the record holds too few landings or regular cycles")
    following = [record.stops[record.stops > start] for start in starts]
    if any(stops.size == 0 or (index + 1 < starts.size and stops[0] > starts[index + 1])
           for index, stops in enumerate(following)):
        raise tdcring.RingError("a cycle holds no Stop")
    stops = np.array([stops[0] for stops in following])

    # Read each landing. The earliest Stops can turn the ring back within two forward crossings, too soon for the
    # turn's lines, so those are left out, and the fit's room check still holds the sweep to 40 ps below the kink.
    offsets, readings, unread = [], [], []
    for start, stop in zip(starts[landings], stops[landings]):
        close = record.closes_after(start)[0]
        try:
            turn = tdcring.turn_moments(record.moments, record.positions, start, forward=True)[0]
            if turn >= close:
                raise tdcring.RingError(f"the sample after the Start at {start:.4g} s closed before the ring turned "
                                        "forward")
            reading = ring_phase(record.moments, record.positions, close)[0] - \
                tdcring.turning_phase(record.moments, record.positions, start)[0]
        except tdcring.RingError as error:
            unread.append((stop - start, str(error)))
            continue
        offsets.append(stop - start)
        readings.append(reading)
    if unread and (not offsets or max(offset for offset, _ in unread) > offsets[0]):
        raise tdcring.RingError(f"a landing after the first readable one could not be read: {unread[-1][1]}")

    # Take the window from the regular cycles' delays
    regular = ~landings
    regular[0] = False
    delay_window = record.stop_window(starts[regular], stops[regular])

    # Compare the delays of the landings with those of the regular cycles
    late = landings & (stops - starts >= LATE_LANDING)
    close_delays = [float(np.mean(record.closes_after(starts[cycles]) - starts[cycles]))
                    for cycles in (regular, landings)]
    turn_delays = [float(np.mean(record.stop_to_turn(stops[cycles]))) if np.any(cycles) else float("nan")
                   for cycles in (regular, late)]
    tst_forward, tst_backward = tdcring.run_state_times(record.moments, record.positions)
    return Sweep(np.array(offsets), np.array(readings), unread, delay_window, close_delays, turn_delays, tst_forward,
                 tst_backward)


def fit_kink(offsets, readings, least_points=LEAST_POINTS, flat_share=FLAT_SHARE, contrast=KINK_CONTRAST,
             resolution=KINK_RESOLUTION):
    """The Stop offset at which the readings stop rising: a rising line and a flat one that meet at the kink, fitted
    together by least squares, with the kink searched on a fine grid between the readings."""
    offsets = np.asarray(offsets, dtype=float)
    readings = np.asarray(readings, dtype=float)
    if offsets.ndim != 1 or offsets.shape != readings.shape:
        raise measure.MeasureError("offsets and readings must be two sequences of one length")
    if offsets.size < 2 * least_points:
        raise measure.MeasureError(f"a kink fit needs at least {2 * least_points} readings, not {offsets.size}")
    if not (np.all(np.isfinite(offsets)) and np.all(np.isfinite(readings))):
        raise measure.MeasureError("an offset or reading is not finite")
    if np.any(np.diff(offsets) <= 0):
        raise measure.MeasureError("the offsets must rise from landing to landing")

    def hinge(kink):
        basis = np.column_stack([np.ones(offsets.size), np.minimum(offsets - kink, 0), np.maximum(offsets - kink, 0)])
        solution = np.linalg.lstsq(basis, readings, rcond=None)[0]
        return float(np.sum((basis @ solution - readings) ** 2)), solution

    # Search the kink with at least least_points readings on each side
    grid = np.arange(offsets[least_points - 1], offsets[-least_points], resolution * np.min(np.diff(offsets)))
    residuals = [hinge(kink)[0] for kink in grid]
    best = int(np.argmin(residuals))
    if best in (0, grid.size - 1):
        raise measure.MeasureError("the best kink lies at the end of its search, so the readings hold no kink")
    position = float(grid[best])
    residual, (_, slope, flat_slope) = hinge(position)

    # Check that the readings rise and then stay flat
    if not slope > 0:
        raise measure.MeasureError(f"the readings before the kink do not rise (slope {slope:.4g} a second)")
    if abs(flat_slope) > flat_share * slope:
        raise measure.MeasureError(f"the readings after the kink are not flat: slope {flat_slope:.4g} against "
                                   f"{slope:.4g} a second before it")
    single = np.polyval(np.polyfit(offsets, readings, 1), offsets) - readings
    rms = np.sqrt(residual / offsets.size)
    if np.sqrt(np.mean(single ** 2)) < contrast * rms:
        raise measure.MeasureError("one line fits the readings nearly as well as two, so they hold no kink")
    return Kink(position, float(slope), float(flat_slope), float(rms), int(np.count_nonzero(offsets < position)))


def landing_offsets(estimate, step=LANDING_STEP, span=LANDING_SPAN):
    """Stop offsets at most step apart, span either side of the estimate."""
    if not (np.isfinite(estimate) and estimate > 0 and step > 0 and span > 0):
        raise spicerun.SimError("the landings need a positive estimate, step and span")
    count = int(np.ceil(2 * span / step)) + 1
    return estimate - span + np.arange(count) * (2 * span / (count - 1))


def simulate(name, offsets, vdd, folder, minutes, warmup=WARMUP):
    stop_offsets, landings = plan(offsets, warmup=warmup)
    text, table = deck(name, stop_offsets, vdd)
    spicerun.run(name, text, timeout_minutes=minutes)
    return tdcbench.Record(folder / table, vdd), landings


def main():
    corner = spicerun.corner()
    vdd = corner["vdd"]
    folder = spicerun.workdir()
    step = float(os.environ.get("STOP_WINDOW_STEP_PS", LANDING_STEP * 1e12)) * 1e-12
    span = float(os.environ.get("STOP_WINDOW_SPAN_PS", LANDING_SPAN * 1e12)) * 1e-12
    if step > LANDING_STEP:
        raise spicerun.SimError(f"landings may be at most {LANDING_STEP * 1e12:g} ps apart")

    # Estimate the window from the delays of a few regular cycles
    print(f"stop_window: corner {corner['corner']}, {vdd:.3f} V; calibration with {CALIBRATION_CYCLES} regular "
          f"cycles of {PERIOD * 1e9:g} ns at Tin/Ts {TIN_RATIO}", flush=True)
    record, _ = simulate("calibration", [], vdd, folder, 20, warmup=CALIBRATION_CYCLES)
    estimate = record.stop_window(record.starts[1:], record.stops[1:])
    print(f"stop_window: calibration window {estimate * 1e12:.1f} ps after {spicerun.cpu_minutes():.1f} CPU minutes",
          flush=True)

    # Sweep the landings around the estimate
    offsets = landing_offsets(estimate, step, span)
    print(f"stop_window: {offsets.size} landings from {offsets[0] * 1e12:.1f} to {offsets[-1] * 1e12:.1f} ps, "
          f"each followed by a regular cycle, steps of at most {MAX_STEP * 1e12:g} ps", flush=True)
    record, landings = simulate("sweep", offsets, vdd, folder, 60)
    sweep = read_sweep(record, landings)
    print(f"stop_window: sweep done after {spicerun.cpu_minutes():.1f} CPU minutes", flush=True)
    for offset, message in sweep.unread:
        print(f"stop_window: Stop {offset * 1e12:7.2f} ps after Start left out: {message}", flush=True)
    for offset, reading in zip(sweep.offsets, sweep.readings):
        print(f"stop_window: Stop {offset * 1e12:7.2f} ps after Start reads {reading:7.3f} states", flush=True)

    print(f"stop_window: Start pin to sample close {sweep.close_delays[0] * 1e12:.2f} ps in regular cycles, "
          f"{sweep.close_delays[1] * 1e12:.2f} ps in landings; Stop pin to backward turn "
          f"{sweep.turn_delays[0] * 1e12:.2f} ps in regular cycles, {sweep.turn_delays[1] * 1e12:.2f} ps in landings "
          f"later than {LATE_LANDING * 1e12:g} ps", flush=True)

    # Fit the kink and check its room on both sides
    kink = fit_kink(sweep.offsets, sweep.readings)
    room = min(kink.position - sweep.offsets[0], sweep.offsets[-1] - kink.position)
    if room < LEAST_SIDE:
        raise measure.MeasureError(f"the kink at {kink.position * 1e12:.1f} ps lies {room * 1e12:.1f} ps from the "
                                   f"sweep's end, less than {LEAST_SIDE * 1e12:g} ps")
    ideal = 1 / sweep.tst_forward + 1 / sweep.tst_backward
    print(f"stop_window: kink after {kink.split} landings, rms residual {kink.residual:.3f} states", flush=True)

    # Report
    spicerun.figure("sweep_window_ps", kink.position * 1e12)
    spicerun.figure("delay_window_ps", sweep.delay_window * 1e12)
    spicerun.figure("window_difference_ps", (kink.position - sweep.delay_window) * 1e12)
    spicerun.figure("slope_states_per_ps", kink.slope * 1e-12)
    spicerun.figure("ideal_slope_states_per_ps", ideal * 1e-12)
    spicerun.figure("slope_ratio", kink.slope / ideal)
    spicerun.figure("flat_slope_states_per_ps", kink.flat_slope * 1e-12)
    spicerun.figure("residual_states", kink.residual)
    spicerun.figure("tst_forward_ps", sweep.tst_forward * 1e12)
    spicerun.figure("tst_backward_ps", sweep.tst_backward * 1e12)
    spicerun.figure("steps", sweep.offsets.size)
    spicerun.figure("unread_landings", len(sweep.unread))
    spicerun.figure("step_ps", float(np.max(np.diff(offsets))) * 1e12)
    spicerun.figure("cpu_minutes", spicerun.cpu_minutes())


if __name__ == "__main__":
    try:
        main()
    except (spicerun.SimError, tdcring.RingError, tdccode.TdcCodeError, measure.MeasureError) as error:
        print(f"stop_window: {error}", file=sys.stderr)
        sys.exit(1)
