# TDC coherent supply rejection
import os
import sys

import numpy as np

from benchlib import measure
from benchlib import spicerun
from benchlib import tdcbench
from benchlib import tdccode
from benchlib import tdcring

PERIOD = 4e-9
RATIOS = (0.46, 0.95)
RIPPLE = 0.02
RIPPLE_HZ = 10e6
RAMP = 100e-12
WARMUP = 3
FIRST_START = 1e-9

# One ripple period a point in CI; make tdc-psr asks for 100 cycles at 1 ps
CYCLES = 25

# Largest time step at each point, an eighth of the state time at tt. The 0.95 tone moves with the step several
# times more than the 0.46 one, because its ring turns back just after the next Start, so a guide holds 1 ps about
# each turn there. Against 1 ps steps everywhere this form read -0.30 dB at tt and -0.08 dB at ss, where 3 ps and
# 2 ps steps read -0.15 and -0.42 dB, with 16 % fewer Newton iterations (doc/notes/tdc-psr-ci.md).
STEPS = {0.46: 4e-12, 0.95: 4e-12}

# Finer step that a guide holds near the turns at each point, where one is used
TURN_STEPS = {0.46: None, 0.95: 1e-12}

# Turn windows about each Start and each Stop edge, wide enough for the latch and the reading at ss
TURN_LEAD = 20e-12
TURN_SPAN = 450e-12

# Largest departure of a ring reading from its sampled code, in states
READING_TOLERANCE = 1.0


def turn_windows(ratio, period=PERIOD, ramp=RAMP, lead=TURN_LEAD, span=TURN_SPAN):
    """Windows about the turns relative to Start, inside the quarter period before it and three quarters after,
    with overlapping windows merged."""
    stop = ratio * period
    windows = [(-lead, span), (stop - ramp / 2 - lead, stop + ramp / 2 + span)]
    windows = [(begin - period, end - period) if begin >= 0.75 * period else (begin, end) for begin, end in windows]
    merged = []
    for begin, end in sorted(windows):
        if merged and begin <= merged[-1][1]:
            merged[-1] = (merged[-1][0], max(end, merged[-1][1]))
        else:
            merged.append((begin, end))
    if merged[0][0] < -period / 4 or merged[-1][1] >= 0.75 * period:
        raise spicerun.SimError(f"the turn windows at Tin/Ts {ratio} do not fit one cycle")
    return merged


def deck(ratio, cycles, vdd, step, turn_step=None):
    total = cycles + WARMUP + 1
    starts = FIRST_START + PERIOD * np.arange(total)

    # Ramp Tin by about three states so that the quantisation decorrelates
    stops = starts + ratio * PERIOD + RAMP * (np.arange(total) / (total - 1) - 0.5)
    stop_time = starts[-1] + tdcbench.CAPTURE_DELAY + 0.1e-9
    supply = f"sin({vdd} {RIPPLE} {RIPPLE_HZ:.6e} 0 0 0)"
    start_wave = tdcbench.edge_train(starts, PERIOD / 2, vdd)
    stop_wave = tdcbench.edge_train(stops, PERIOD / 2, vdd)
    name = f"psr_{int(round(ratio * 100)):03d}"
    table = f"{name}.txt"
    guide = ""
    if turn_step and turn_step < step:
        guide = tdcbench.step_guide(FIRST_START, PERIOD, turn_windows(ratio), turn_step)

    # Keep the pin buffers on a quiet source of the same voltage, so that the rejection stays the TDC's own. On the
    # rippled supply the two buffers' delays would differ by the ripple's change over Tin, an error in Tin made
    # before the TDC, which no TDC can reject.
    body = tdcbench.body(supply, start_wave, stop_wave, stop_time, table, vdd, max_step=f"{step * 1e12:.4g}p",
                         guide=guide, statistics=True, pin_supply=vdd)
    text = spicerun.deck(f"TDC supply ripple at Tin/Ts {ratio}", body, includes=["tdc.sp"])
    return name, text, table


class Analysis:
    """Per-cycle D of one record, from the sampled codes and from the ring's phase."""

    def __init__(self, record, capture_delay=tdcbench.CAPTURE_DELAY, warmup=WARMUP):
        decoded = tdccode.decode(record.samples(capture_delay)[warmup:], strict=False)
        starts = record.starts[warmup:warmup + decoded.positions.size]
        if starts.size != decoded.positions.size:
            raise tdcring.RingError(f"{decoded.positions.size} sampled codes but {starts.size} Start edges")
        readings = tdcring.turning_phase(record.moments, record.positions, starts)

        # Check the ring reading against the sampled code at every Start
        self.reading_errors = tdcring.reading_errors(decoded.positions, readings)
        worst, index = tdcring.worst(self.reading_errors)
        if worst > READING_TOLERANCE:
            raise tdcring.RingError(f"the ring reading at Start {index} is {worst:.2f} states off its sampled code")
        self.worst_reading_error = worst

        self.codes = decoded.differences.astype(float)
        self.ring = np.diff(readings)
        self.counter_misses = decoded.offset_moves


def rejection(tone_low, tone_high):
    """Tone at the higher Tin/Ts over the tone at the lock point, in dB."""
    if not (tone_low > 0 and tone_high > 0):
        raise tdcring.RingError("both tones must be positive to form a rejection")
    return 20 * np.log10(tone_high / tone_low)


def count(name, default, least):
    value = int(os.environ.get(name, default))
    if value < least:
        raise spicerun.SimError(f"{name} must be at least {least}")
    return value


def main():
    cycles = count("TDC_PSR_CYCLES", CYCLES, 8)
    steps, turn_steps = dict(STEPS), {ratio: TURN_STEPS.get(ratio) for ratio in RATIOS}
    if "TDC_PSR_STEP_PS" in os.environ:
        steps = dict.fromkeys(RATIOS, float(os.environ["TDC_PSR_STEP_PS"]) * 1e-12)
        turn_steps = dict.fromkeys(RATIOS, None)
    if not all(0.1e-12 <= step <= 10e-12 for step in list(steps.values()) + list(turn_steps.values()) if step):
        raise spicerun.SimError("a time step lies outside 0.1 to 10 ps")
    corner = spicerun.corner()
    vdd = corner["vdd"]
    folder = spicerun.workdir()
    listed = ", ".join(f"{steps[ratio] * 1e12:.4g} ps at {ratio}" +
                       (f" ({turn_steps[ratio] * 1e12:.4g} ps at the turns)" if turn_steps[ratio] else "")
                       for ratio in RATIOS)
    print(f"tdc_psr: corner {corner['corner']}, {cycles} cycles at Tin/Ts {RATIOS}, steps of {listed}, "
          f"two runs side by side", flush=True)

    # Simulate both points
    jobs = [deck(ratio, cycles, vdd, steps[ratio], turn_steps[ratio]) for ratio in RATIOS]
    logs = tdcbench.run_all([(name, text) for name, text, _ in jobs], 60 + 10 * cycles)
    counts = np.array([tdcbench.run_statistics(log) for log in logs])
    print(f"tdc_psr: simulations done after {spicerun.cpu_minutes():.1f} CPU minutes, time points "
          f"{' and '.join(str(points) for points in counts[:, 0])}, Newton iterations "
          f"{' and '.join(str(iterations) for iterations in counts[:, 1])}", flush=True)

    # Measure the tones
    tones, ring_tones, misses, reading = {}, {}, 0, 0.0
    for ratio, (name, _, table) in zip(RATIOS, jobs):
        record = tdcbench.Record(folder / table, vdd)
        analysis = Analysis(record)
        tones[ratio] = tdcring.tone(analysis.codes, PERIOD, RIPPLE_HZ)
        ring_tones[ratio] = tdcring.tone(analysis.ring, PERIOD, RIPPLE_HZ)
        misses += analysis.counter_misses
        reading = max(reading, analysis.worst_reading_error)
        print(f"tdc_psr: Tin/Ts {ratio}: mean D {analysis.ring.mean():.2f} states, ring tone {ring_tones[ratio]:.4f} "
              f"states, code tone {tones[ratio]:.4f} codes, ring reading within {analysis.worst_reading_error:.2f} "
              f"states of the code at all {analysis.reading_errors.size} Starts", flush=True)
        if ratio == RATIOS[0]:
            tst_forward, tst_backward = record.state_times()
            power = record.power(record.starts[WARMUP], record.starts[-1])

    # Report
    tst = 0.5 * (tst_forward + tst_backward)
    tiro = tdccode.STATES * tst
    advance = ((2 * RATIOS[0] - 1) * PERIOD / tiro) % 1.0
    spicerun.figure("rejection_db", rejection(ring_tones[RATIOS[0]], ring_tones[RATIOS[1]]))
    spicerun.figure("rejection_code_db", rejection(tones[RATIOS[0]], tones[RATIOS[1]]))
    spicerun.figure("tone_046_states", ring_tones[RATIOS[0]])
    spicerun.figure("tone_095_states", ring_tones[RATIOS[1]])
    spicerun.figure("tone_046_codes", tones[RATIOS[0]])
    spicerun.figure("tone_095_codes", tones[RATIOS[1]])
    spicerun.figure("reading_error_states", reading)
    spicerun.figure("tst_ps", tst * 1e12)
    spicerun.figure("power_mw", power * 1e3)
    spicerun.figure("tst_forward_ps", tst_forward * 1e12)
    spicerun.figure("tst_backward_ps", tst_backward * 1e12)
    spicerun.figure("tiro_ps", tiro * 1e12)
    spicerun.figure("deadzone_advance_turns", advance)
    spicerun.figure("counter_misses", misses)
    spicerun.figure("cycles", cycles)
    spicerun.figure("step_046_ps", steps[RATIOS[0]] * 1e12)
    spicerun.figure("step_095_ps", steps[RATIOS[1]] * 1e12)
    for ratio in RATIOS:
        if turn_steps[ratio]:
            spicerun.figure(f"turn_step_{int(round(ratio * 100)):03d}_ps", turn_steps[ratio] * 1e12)
    spicerun.figure("time_points", counts[:, 0].sum())
    spicerun.figure("newton_iterations", counts[:, 1].sum())
    spicerun.figure("cpu_minutes", spicerun.cpu_minutes())


if __name__ == "__main__":
    try:
        main()
    except (spicerun.SimError, tdcring.RingError, tdccode.TdcCodeError, measure.MeasureError) as error:
        print(f"tdc_psr: {error}", file=sys.stderr)
        sys.exit(1)
