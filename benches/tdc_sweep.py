# TDC sample-instant sweep over one ring turn
import collections
import math
import os
import sys

import numpy as np

from benchlib import measure
from benchlib import spicerun
from benchlib import tdcbench
from benchlib import tdccode
from benchlib import tdcring

PERIOD = 0.8e-9
PERIOD_STATES = 25
WARMUP = 2
DEFAULT_SAMPLES = 12
FIRST_START = 0.8e-9
CALIBRATION_CYCLES = 6
TRIAL_SAMPLES = 4
TST_GUESS = 33e-12
CAPTURE_LEAD = 0.15e-9
RING_LEAD = 0.1e-9
HALF_TURN = tdccode.STAGES
# The calibrations keep 1 ps steps; the sweeps take this many steps a state time of the faster direction
STEPS_PER_STATE = 16


def ring_only():
    """The TDC without its counters, to measure the ring cheaply before the sweep."""
    lines = [".subckt tdc_ring start stop stop_mask vdd vss",
             "xctl start stop stop_mask fwd fwdb smp smpb vdd vss tdc_latch",
             "xmode fwd fwdb vdd_a vss_a vdd_b vss_b vdd vss iro_mode"]
    for index in range(tdccode.STAGES):
        lines.append(f"xst{index} n{(index - 1) % 11} n{(index - 3) % 11} n{(index + 1) % 11} n{(index + 3) % 11} "
                     f"n{index} vdd_a vss_a vdd_b vss_b vdd vss iro_stage")
        lines.append(f"xsm{index} n{index} smp smpb phase{index} tap{index} vdd vss tdc_sampler")
        lines.append(f"cload{index} phase{index} vss {{1f*cscale}}")
    lines.append(".ends tdc_ring")
    return "\n".join(lines)


def calibrate(vdd, folder, period, trial, name="calibration"):
    """Advance per cycle and forward and backward state times at a trial Tin."""
    starts = FIRST_START + period * np.arange(CALIBRATION_CYCLES)
    stops = starts + trial
    ring_ic = " ".join(f"v(xring.n{index})={0 if index % 2 == 0 else vdd}" for index in range(tdccode.STAGES))
    vectors = " ".join([f"v(xring.n{index})" for index in range(tdccode.STAGES)] + ["v(start)", "v(stop)"])
    body = f"""
{ring_only()}
vsupply vdd 0 {vdd}
vground vss 0 0
vstart start_source 0 {tdcbench.edge_train(starts, period / 2, vdd)}
vstop stop_source 0 {tdcbench.edge_train(stops, period / 4, vdd)}
{tdcbench.pin_drivers(vdd)}
vmask stop_mask 0 0
xring start stop stop_mask vdd vss tdc_ring
.ic {ring_ic} v(xring.xctl.q)=0 v(xring.xctl.q_n)={vdd}
.option method=trap interp
.tran {tdcbench.OUTPUT_STEP:.3e} {starts[-1] + period:.6e} 0 1p uic
{spicerun.control("run", f"wrdata {name}.txt " + vectors)}
"""
    spicerun.run(name, spicerun.deck("TDC ring calibration for the sweep", body), timeout_minutes=30)
    time, values = spicerun.read_table(folder / f"{name}.txt", columns=tdccode.STAGES + 2)
    moments, positions = tdcring.ring_track(time, values[:tdccode.STAGES], vdd / 2)
    start_edges = measure.crossings(time, values[-2], vdd / 2, "rise")
    tst_forward, tst_backward = tdcring.run_state_times(moments, positions)
    ring = tdcring.fractional_position(moments, positions, start_edges[2:] - RING_LEAD)
    advance = float(np.mean(np.diff(ring)))
    return advance, tst_forward, tst_backward


Timing = collections.namedtuple("Timing", "period tin step samples tst_forward tst_backward")


def ideal_tin(target, period, tst_forward, tst_backward):
    """Tin at which an ideal ring advances by target states a period."""
    return (target + period / tst_backward) / (1 / tst_forward + 1 / tst_backward)


def choose_timing(measure_ring, samples=None, step_ps=None):
    """Sweep period, Tin, step and sample count from ring measurements.

    measure_ring(period, trial) returns the advance per cycle and the forward and backward state times.
    """
    # Measure the ring at the nominal period
    trial = 0.5 * (PERIOD + HALF_TURN * TST_GUESS)
    advance, tst_forward, tst_backward = measure_ring(PERIOD, trial)
    tiro = tdccode.STATES * tst_backward
    if step_ps is None:
        samples = samples or DEFAULT_SAMPLES
        step = tiro / (2 * samples)
    else:
        step = step_ps * 1e-12
        samples = samples or math.ceil(tiro / (2 * step))

    # Stretch the period at slow corners so that each half cycle outlasts the latch's reversal delay
    period = max(PERIOD, PERIOD_STATES * tst_backward)
    target = HALF_TURN + 0.5 * step / tst_backward

    # Measure again at the stretched period and near the sweep's Tin. The advance through a reversal
    # changes when the backward half cycle is short, so the nominal period's advance misplaces the samples.
    if period > PERIOD:
        trial = ideal_tin(target, period, tst_forward, tst_backward)
        advance, tst_forward, tst_backward = measure_ring(period, trial)

    # Choose Tin so that each cycle moves the ring half a turn plus half a step
    tin = trial + (target - advance) / (1 / tst_forward + 1 / tst_backward)
    if not 0.1 * period < tin < 0.9 * period:
        raise spicerun.SimError(f"the sweep needs Tin = {tin * 1e12:.0f} ps, outside the period")
    return Timing(period, tin, step, samples, tst_forward, tst_backward)


def refined_tin(timing, advance):
    """Tin corrected for the advance that the TDC itself made at timing.tin, so that each cycle moves the ring half a
    turn plus half a step between sample closes."""
    if not np.isfinite(advance):
        raise spicerun.SimError("the trial run gave no ring advance")
    target = HALF_TURN + 0.5 * timing.step / timing.tst_backward
    tin = timing.tin + (target - advance) / (1 / timing.tst_forward + 1 / timing.tst_backward)
    if abs(tin - timing.tin) > 2 * timing.step:
        raise spicerun.SimError(f"the trial run moved Tin by {(tin - timing.tin) * 1e12:.1f} ps, more than two steps")
    return timing._replace(tin=tin)


def sweep_step(tst_forward, tst_backward, steps=STEPS_PER_STATE):
    """Largest time step of the sweeps, in seconds."""
    fastest = min(tst_forward, tst_backward)
    if not (np.isfinite(fastest) and fastest > 0) or steps < 1:
        raise spicerun.SimError("the sweep's time step needs positive state times and a step count")
    return fastest / steps


def deck(name, period, tin, first, samples, vdd, max_step, ring_state=0):
    total = samples + WARMUP + 1
    starts = first + period * np.arange(total)
    table = f"{name}.txt"
    body = tdcbench.body(vdd, tdcbench.edge_train(starts, period / 2, vdd),
                         tdcbench.edge_train(starts + tin, (period - tin) / 2, vdd),
                         starts[-1] + period - CAPTURE_LEAD + 0.05e-9, table, vdd, f"{max_step:.4e}",
                         ring_state=ring_state)
    return name, spicerun.deck(f"TDC sample sweep {name}", body, includes=["tdc.sp"]), table


def main():
    corner = spicerun.corner()
    vdd = corner["vdd"]
    folder = spicerun.workdir()
    samples = int(os.environ["TDC_SWEEP_SAMPLES"]) if "TDC_SWEEP_SAMPLES" in os.environ else None
    step_text = os.environ.get("TDC_SWEEP_STEP_PS")
    step_ps = float(step_text) if step_text else None
    steps_per_state = int(os.environ.get("TDC_SWEEP_STEPS_PER_STATE", STEPS_PER_STATE))

    # Measure the ring and choose the sweep's timing
    names = iter(["calibration", "calibration_stretched"])
    timing = choose_timing(lambda period, trial: calibrate(vdd, folder, period, trial, next(names)), samples, step_ps)
    period, tin, step, samples = timing.period, timing.tin, timing.step, timing.samples
    print(f"tdc_sweep: corner {corner['corner']}, calibration Tst {timing.tst_forward * 1e12:.2f} ps forward, "
          f"{timing.tst_backward * 1e12:.2f} ps backward; {2 * samples} samples {step * 1e12:.2f} ps apart, "
          f"period {period * 1e9:.4f} ns, Tin {tin * 1e12:.1f} ps", flush=True)

    # Correct Tin from a short run of the whole TDC in the sweep's own form, because the ring's advance between
    # sample closes differs from the counter-less calibration ring's by a quarter state at tt
    max_step = sweep_step(timing.tst_forward, timing.tst_backward, steps_per_state)
    _, text, table = deck("trial", period, tin, FIRST_START, TRIAL_SAMPLES, vdd, max_step)
    tdcbench.run_all([("trial", text)], 30)
    trial = tdcbench.Record(folder / table, vdd)
    closes = trial.closes_after(trial.starts[WARMUP:WARMUP + TRIAL_SAMPLES + 1])
    advance = float(np.mean(np.diff(tdcring.fractional_position(trial.moments, trial.positions, closes))))
    timing = refined_tin(timing, advance)
    print(f"tdc_sweep: the trial run advanced {advance:.3f} states a cycle between sample closes; Tin now "
          f"{timing.tin * 1e12:.1f} ps", flush=True)
    tin = timing.tin

    # Sweep two quarter-turn-shifted halves side by side
    shift = 0.25 * tdccode.STATES * timing.tst_backward
    print(f"tdc_sweep: sweeps with steps of at most {max_step * 1e12:.3f} ps, {steps_per_state} a state time",
          flush=True)
    firsts = (FIRST_START, FIRST_START + shift)
    jobs = [deck(name, period, tin, first, samples, vdd, max_step) for name, first in zip(("sweep_a", "sweep_b"), firsts)]
    tdcbench.run_all([(name, text) for name, text, _ in jobs], 30 + 4 * samples)
    print(f"tdc_sweep: simulations done after {spicerun.cpu_minutes():.1f} CPU minutes", flush=True)

    # Compare every decoded difference with the ideal one and the ring's own
    errors, position_errors, phases, moves, tsts, close_states = [], [], [], 0, [], []
    for (name, _, table), first in zip(jobs, firsts):
        def run(ring_state):
            if ring_state:
                _, text, _ = deck(name, period, tin, first, samples, vdd, max_step, ring_state)
                tdcbench.run_all([(name, text)], 30 + 4 * samples)
            return tdcbench.Record(folder / table, vdd)

        def decode(record):
            return tdccode.decode(record.samples(period - CAPTURE_LEAD)[WARMUP:], strict=False)

        record, decoded, _ = tdcbench.readable_rerun(run, decode)
        tst_f, tst_b = record.state_times()
        tsts.append((tst_f, tst_b))
        moves += decoded.offset_moves
        starts = record.starts[WARMUP:WARMUP + decoded.positions.size]
        stops = np.array([record.stops[record.stops > moment][0] for moment in starts])
        tin_each = stops - starts
        ideal = tdcring.ideal_codes(tin_each, period, tst_f, tst_b)
        errors += list(decoded.differences - ideal[1:])
        ring = tdcring.position_at(record.moments, record.positions, record.closes_after(starts))
        offset = (decoded.positions - ring) % tdccode.SPAN
        offset = (offset - np.median(offset) + tdccode.SPAN // 2) % tdccode.SPAN - tdccode.SPAN // 2
        position_errors += list(offset)
        fraction = tdcring.fractional_position(record.moments, record.positions, starts - RING_LEAD)
        phases += list(fraction * tst_b)
        print(f"tdc_sweep: {name}: D {np.round(decoded.differences, 1).tolist()}", flush=True)
        states = record.turn_to_close(starts) / tst_f
        close_states += list(states)
        print(f"tdc_sweep: {name}: forward states from the turn to the sample close "
              f"{np.round(states, 2).tolist()}", flush=True)

    # Report
    tst_f = np.mean([pair[0] for pair in tsts])
    tst_b = np.mean([pair[1] for pair in tsts])
    worst_error, _ = tdcring.worst(errors)
    spicerun.figure("max_error_codes", worst_error)
    spicerun.figure("tst_ps", 0.5 * (tst_f + tst_b) * 1e12)
    spicerun.figure("tiro_ps", tdccode.STATES * 0.5 * (tst_f + tst_b) * 1e12)
    spicerun.figure("tst_forward_ps", tst_f * 1e12)
    spicerun.figure("tst_backward_ps", tst_b * 1e12)
    spicerun.figure("max_position_error_codes", tdcring.worst(position_errors)[0])
    spicerun.figure("sample_states", float(np.min(close_states)))
    spicerun.figure("mean_error_codes", float(np.mean(errors)))
    spicerun.figure("counter_misses", moves)
    spicerun.figure("samples", len(errors))
    spicerun.figure("step_ps", step * 1e12)
    spicerun.figure("period_ns", period * 1e9)
    spicerun.figure("max_gap_ps", tdcring.largest_gap(phases, tdccode.STATES * tst_b) * 1e12)
    spicerun.figure("cpu_minutes", spicerun.cpu_minutes())


if __name__ == "__main__":
    try:
        main()
    except (spicerun.SimError, tdcring.RingError, tdccode.TdcCodeError, measure.MeasureError) as error:
        print(f"tdc_sweep: {error}", file=sys.stderr)
        sys.exit(1)
