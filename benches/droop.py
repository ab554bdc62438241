#!/usr/bin/env python3
# Supply droop bench
import concurrent.futures
import math
import sys
import time

import numpy as np

from benchlib import dcotune
from benchlib import measure
from benchlib import spicerun

DROOP = 0.10
EDGE = 1.0e-9
PHASES = 4
PERIODS_BEFORE = 8
STRETCHED_PERIOD = 4
SETTLED_PERIODS = 3
STARTUP = 0.4e-9
SUPPLY_OHMS = 0.2
MAX_STEP = "2p"
LEVELS = ["dco.sp", "spine.sp"]

# Duty steps across the 31/32 carry through the Gray lines and the oscillator's register bank
DUTY_CODES = (31, 32, 31, 32, 31, 32, 31, 32, 31)
DUTY_SKEWS = (30e-12, 30e-12, -30e-12, -30e-12, 30e-12, 30e-12, -30e-12, -30e-12)
DUTY_PHASES = (0, 3, 6, 1, 4, 7, 2, 5)
DUTY_SETTLE = 6
DUTY_SPACING = 6
DUTY_BEFORE = 2
DUTY_AFTER = 4
DUTY_EDGE = 20e-12
DUTY_LEVELS = ["dco.sp", "spine.sp", "duty_sync.sp"]


def stretch_pct(edges, step_time, before=PERIODS_BEFORE, which=STRETCHED_PERIOD):
    """Stretch of one period after a supply step, in % of the mean period before it.

    Periods run between successive rising edges. The period in progress when the step starts is the
    first period after it; the reference is the mean of the `before` periods that end before the step.
    """
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or edges.size < 2 or not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
        raise measure.MeasureError("the edges must be finite times in rising order")
    ends = edges[1:]
    periods = np.diff(edges)
    prior = periods[ends <= step_time]
    later = periods[ends > step_time]
    if prior.size < before:
        raise measure.MeasureError(f"only {prior.size} periods before the step, {before} needed")
    if later.size < which:
        raise measure.MeasureError(f"only {later.size} periods after the step, {which} needed")
    return float(100.0 * (later[which - 1] / np.mean(prior[-before:]) - 1.0))


def worst_stretch(stretches):
    """The least stretch over the step phases, which is the one the limit judges."""
    values = np.asarray(stretches, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise measure.MeasureError("no stretch to judge")
    return float(np.min(values))


def sensitivity(frequency_high, frequency_low, supply_high, supply_low):
    """d ln f / d ln V between two DC supply levels."""
    values = [frequency_high, frequency_low, supply_high, supply_low]
    if not all(np.isfinite(value) and value > 0 for value in values):
        raise measure.MeasureError("frequencies and supplies must be positive numbers")
    if supply_high <= supply_low:
        raise measure.MeasureError("the first supply level must be the higher one")
    return math.log(frequency_high / frequency_low) / math.log(supply_high / supply_low)


def step_period_ratios(edges, changes, before=DUTY_BEFORE, after=DUTY_AFTER):
    """Every period that ends within `after` periods of a code change, as a ratio to the mean of the `before`
    periods that end before the change. The edges are of one sense, rising or falling."""
    edges = np.asarray(edges, dtype=float)
    changes = np.asarray(changes, dtype=float)
    if edges.ndim != 1 or edges.size < 2 or not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
        raise measure.MeasureError("the edges must be finite times in rising order")
    if changes.ndim != 1 or changes.size == 0 or not np.all(np.isfinite(changes)) or np.any(np.diff(changes) <= 0):
        raise measure.MeasureError("the code changes must be finite times in rising order")
    ends = edges[1:]
    periods = np.diff(edges)
    ratios = []
    for index, change in enumerate(changes):
        prior = periods[ends <= change][-before:]
        later_ends = ends[ends > change][:after]
        later = periods[ends > change][:after]
        if prior.size < before:
            raise measure.MeasureError(f"only {prior.size} periods before the change at {change * 1e9:.4f} ns")
        if later.size < after:
            raise measure.MeasureError(f"only {later.size} periods after the change at {change * 1e9:.4f} ns")
        if index + 1 < changes.size and later_ends[-1] > changes[index + 1]:
            raise measure.MeasureError(f"the change at {change * 1e9:.4f} ns is followed too closely by the next")
        ratios.extend(later / np.mean(prior))
    return np.asarray(ratios)


def shortest_step_period(rising, falling, changes):
    """The shortest period across the code changes, rising to rising or falling to falling, as a ratio."""
    return float(min(np.min(step_period_ratios(rising, changes)), np.min(step_period_ratios(falling, changes))))


def gray(code):
    return code ^ (code >> 1)


def line_moments(codes, times, skews):
    """For each code change, {line: moment} of every Gray line that moves, the top line the change's skew after
    the others."""
    if not len(times) == len(skews) == len(codes) - 1:
        raise measure.MeasureError("every code change needs its time and skew")
    found = []
    for change, skew, before, after in zip(times, skews, codes, codes[1:]):
        moved = gray(before) ^ gray(after)
        found.append({bit: change + (skew if bit == dcotune.DUTY_BITS - 1 else 0.0)
                      for bit in range(dcotune.DUTY_BITS) if moved >> bit & 1})
    return found


def gray_sources(codes, times, skews):
    """PWL sources for the six Gray lines, stepping through the codes at the times, the top line each change's
    skew after the others. They stand for the logic's buffered outputs, with edges of DUTY_EDGE."""
    moments = line_moments(codes, times, skews)
    lines = []
    for bit in range(dcotune.DUTY_BITS):
        level = (gray(codes[0]) >> bit) & 1
        points = [(0.0, level)]
        for moved in moments:
            if bit in moved:
                points += [(moved[bit], level), (moved[bit] + DUTY_EDGE, 1 - level)]
                level = 1 - level
        if len(points) == 1:
            lines.append(f"Vgray{bit} gray{bit} 0 {{{level}*vdd}}")
        else:
            text = " ".join(f"{moment:.5e} {{{value}*vdd}}" for moment, value in points)
            lines.append(f"Vgray{bit} gray{bit} 0 pwl({text})")
    return "\n".join(lines)


def duty_step_body(band, fine, times, skews, stop_time, vectors="v(clk_tile) i(Vbank)"):
    """DCO, adjuster and spine with the duty lines from the register bank, the Gray lines stepping at the times."""
    lines = []
    for name, bit in zip(dcotune.line_names(), dcotune.code_bits(band, fine)):
        rail = "vdd_core" if bit else "0"
        lines.append(f"R{name} {name} {rail} {{{dcotune.CODE_OHMS}*rscale}}")
    grays = " ".join(f"gray{bit}" for bit in range(dcotune.DUTY_BITS))
    duties = " ".join(dcotune.duty_names())
    return f"""
Vsupply supply 0 {{vdd}}
Rsupply supply vdd_core {{{SUPPLY_OHMS}*rscale}}
Vbank vdd_core vdd_bank 0
xdco {dcotune.dco_ports()} clk_spine clk_div vdd_core 0 dco
xspine clk_spine clk_tile vdd_core 0 spine
Ctile clk_tile 0 {{50f*cscale}}
Cdivider clk_div 0 1f
xsync {grays} clk_div {duties} vdd_bank 0 duty_sync
{chr(10).join(lines)}
{gray_sources(DUTY_CODES, times, skews)}
.ic v(xdco.ring1)=0 v(xdco.ring2)={{vdd}} v(xdco.ring3)=0 v(xdco.ring4)={{vdd}}
.option method=trap
{spicerun.control(f"tran 1p {stop_time:.5e} 0 {MAX_STEP} uic", f"wrdata duty_step.txt {vectors}")}
"""


def duty_step_times(period):
    """Change times and stop time of the duty step run. The top line moves at the eighths of the period in
    DUTY_PHASES, so each sense of the skew meets every phase once across the two directions of the step."""
    times = []
    first = STARTUP + DUTY_SETTLE * period + max(DUTY_SKEWS)
    for step, (phase, skew) in enumerate(zip(DUTY_PHASES, DUTY_SKEWS)):
        times.append(first + step * DUTY_SPACING * period + phase * period / len(DUTY_PHASES) - skew)
    stop_time = times[-1] + max(DUTY_SKEWS) + (DUTY_AFTER + 2) * period
    return times, stop_time


def tile_edges(time, tile, supply):
    """Rising edges of clk_tile through half the supply it runs from, which moves during the droop."""
    return measure.crossings(time, np.asarray(tile) - 0.5 * np.asarray(supply), 0.0, "rise")


def supply_level(time, supply, start, stop):
    inside = (time >= start) & (time <= stop)
    if inside.sum() < 2:
        raise measure.MeasureError("no supply samples in the window")
    return float(np.mean(supply[inside]))


def droop_body(band, fine, step_time, stop_time):
    # Tie each code line to the drooping rail, as the logic that drives it shares that supply
    lines = []
    for name, bit in zip(dcotune.line_names(), dcotune.code_bits(band, fine)):
        rail = "vdd_core" if bit else "0"
        lines.append(f"R{name} {name} {rail} {{{dcotune.CODE_OHMS}*rscale}}")
    lines.append(dcotune.duty_ties("vdd_core"))
    return f"""
Vsupply supply 0 pwl(0 {{vdd}} {step_time:.5e} {{vdd}} {step_time + EDGE:.5e} {{{1 - DROOP}*vdd}})
Rsupply supply vdd_core {{{SUPPLY_OHMS}*rscale}}
xdco {dcotune.dco_ports()} clk_spine clk_div vdd_core 0 dco
xspine clk_spine clk_tile vdd_core 0 spine
Ctile clk_tile 0 {{50f*cscale}}
Cdivider clk_div 0 1f
{chr(10).join(lines)}
.ic v(xdco.ring1)=0 v(xdco.ring2)={{vdd}} v(xdco.ring3)=0 v(xdco.ring4)={{vdd}}
.option method=trap
{spicerun.control(f"tran 1p {stop_time:.5e} 0 {MAX_STEP} uic", "wrdata droop.txt v(clk_tile) v(vdd_core)")}
"""


def main():
    corner = spicerun.corner()
    began = time.time()
    code = dcotune.find_code(dcotune.TARGET, dcotune.SPINE_LOADS, LEVELS)
    band, fine = code.band, int(round(code.fine))
    print(f"droop: band {band} fine {fine}, supply {corner['vdd']:.3f} V stepped down {DROOP * 100:.0f} % "
          f"in {EDGE * 1e9:.1f} ns at {PHASES} phases", flush=True)

    # Step the supply at four phases of the output cycle
    period = 1.0 / dcotune.TARGET
    first_step = STARTUP + (PERIODS_BEFORE + 3) * period
    steps = [first_step + phase * period / PHASES for phase in range(PHASES)]
    stop_time = steps[-1] + EDGE + (SETTLED_PERIODS + 4) / ((1 - DROOP) ** 2 * dcotune.TARGET)
    folder = spicerun.workdir()
    jobs = []
    for phase, step_time in enumerate(steps):
        name = f"droop_phase{phase}"
        jobs.append((name, spicerun.deck(f"DCO and spine, supply step {name}",
                                         droop_body(band, fine, step_time, stop_time), includes=LEVELS)))
    # Step the duty code through the register bank in one more run, the top Gray line late or early
    duty_times, duty_stop = duty_step_times(period)
    jobs.insert(0, ("duty_step", spicerun.deck("DCO, spine and duty register bank, duty steps",
                                                duty_step_body(band, fine, duty_times, DUTY_SKEWS, duty_stop),
                                                includes=DUTY_LEVELS)))
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        runs = [pool.submit(spicerun.run, name, text, folder / name) for name, text in jobs]
        for run in runs:
            run.result()

    # Measure each phase, and the sensitivity from the settled periods before and after the edge
    stretches = []
    ratios = []
    for (name, _), step_time in zip(jobs[1:], steps):
        time_axis, (tile, supply) = spicerun.read_table(folder / name / "droop.txt", columns=2)
        edges = tile_edges(time_axis, tile, supply)
        stretch = stretch_pct(edges, step_time)
        stretches.append(stretch)
        before = edges[edges <= step_time][-(PERIODS_BEFORE + 1):]
        after = edges[edges >= step_time + EDGE + 2 * period][:SETTLED_PERIODS + 1]
        if after.size < SETTLED_PERIODS + 1:
            raise measure.MeasureError(f"{name}: too few periods after the supply settled")
        frequency_high = (before.size - 1) / (before[-1] - before[0])
        frequency_low = (after.size - 1) / (after[-1] - after[0])
        supply_high = supply_level(time_axis, supply, before[0], before[-1])
        supply_low = supply_level(time_axis, supply, after[0], after[-1])
        ratios.append(sensitivity(frequency_high, frequency_low, supply_high, supply_low))
        print(f"droop: {name} step at {step_time * 1e9:.4f} ns, {frequency_high / 1e9:.4f} GHz before, "
              f"{frequency_low / 1e9:.4f} GHz after, stretch {stretch:.2f} %", flush=True)

    # Measure every period across each duty step, and the bank's supply current
    time_axis, (tile, bank) = spicerun.read_table(folder / "duty_step" / "duty_step.txt", columns=2)
    level = 0.5 * corner["vdd"]
    rising = measure.crossings(time_axis, tile, level, "rise")
    falling = measure.crossings(time_axis, tile, level, "fall")
    moments = line_moments(DUTY_CODES, duty_times, DUTY_SKEWS)
    changes = [min(moved.values()) for moved in moments]
    for index, (change, skew) in enumerate(zip(changes, DUTY_SKEWS)):
        ratio = shortest_step_period(rising, falling, [change])
        print(f"droop: duty {DUTY_CODES[index]} to {DUTY_CODES[index + 1]}, top line {skew * 1e12:+.0f} ps, "
              f"at {change * 1e9:.4f} ns (phase {(change - changes[0]) / period % 1:.3f}), "
              f"shortest period {ratio:.5f} T", flush=True)
    shortest = shortest_step_period(rising, falling, changes)
    bank_current = measure.average_power(time_axis, bank, 1.0, start=changes[0] - DUTY_BEFORE * period)
    print(f"droop: simulated in {time.time() - began:.0f} s", flush=True)
    spicerun.figure("stretch_pct", worst_stretch(stretches))
    spicerun.figure("sensitivity", float(np.mean(ratios)))
    spicerun.figure("duty_step_min_period", shortest)
    spicerun.figure("duty_bank_ua", 1e6 * bank_current)
    spicerun.figure("cpu_minutes", spicerun.cpu_minutes())


if __name__ == "__main__":
    try:
        main()
    except (spicerun.SimError, measure.MeasureError, dcotune.TuneError) as error:
        print(f"droop: {error}", file=sys.stderr)
        sys.exit(1)
