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
LEVELS = ["dco.sp", "spine.sp"]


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
{spicerun.control(f"tran 1p {stop_time:.5e} 0 {dcotune.MAX_STEP} uic", "wrdata droop.txt v(clk_tile) v(vdd_core)")}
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
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        runs = [pool.submit(spicerun.run, name, text, folder / name) for name, text in jobs]
        for run in runs:
            run.result()

    # Measure each phase, and the sensitivity from the settled periods before and after the edge
    stretches = []
    ratios = []
    for (name, _), step_time in zip(jobs, steps):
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
    print(f"droop: simulated in {time.time() - began:.0f} s", flush=True)
    spicerun.figure("stretch_pct", worst_stretch(stretches))
    spicerun.figure("sensitivity", float(np.mean(ratios)))
    spicerun.figure("cpu_minutes", spicerun.cpu_minutes())


if __name__ == "__main__":
    try:
        main()
    except (spicerun.SimError, measure.MeasureError, dcotune.TuneError) as error:
        print(f"droop: {error}", file=sys.stderr)
        sys.exit(1)
