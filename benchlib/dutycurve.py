# Duty against the adjuster's code
import dataclasses

import numpy as np

from . import dcotune
from . import measure
from . import spicerun

# The ring starts from its .ic, so the first code is read only after ten whole periods
SETTLE_PERIODS = 10
MEASURED_PERIODS = 8
WAIT_PERIODS = 3
# Spare periods in every code's slot, so a ring up to 10 % slower than its target still fills each window
SPARE_PERIODS = 2
LINE_EDGE = 10e-12
# Largest time step, as a share of the period: 200 steps a cycle, as for jitter
STEPS_PER_PERIOD = 200
# Coarsest step a caller may ask for, as for frequency
FEWEST_STEPS = 50
TILE_FARADS = "50f"
DIVIDER_FARADS = "4f"
LEVELS = ["dco.sp", "spine.sp"]
REPEATER_INPUTS = ["rep1_in", "rep2_in", "rep3_in", "rep4_in"]
VECTORS = ["v(clk_spine)", "v(clk_tile)"] + [f"v(xspine.{node})" for node in REPEATER_INPUTS]


class CurveError(measure.MeasureError):
    pass


@dataclasses.dataclass
class Curve:
    """Duty in % at clk_tile and at the spine input for each code, in the order run, and the worst 20-80 %
    slew at each repeater input over the measured windows."""
    codes: list
    tile: list
    spine: list
    frequency: float
    slews: dict


def slots(codes, target):
    """Start and end of each code's slot in seconds; the first slot holds the settling periods too."""
    if not codes:
        raise CurveError("no duty codes to run")
    for code in codes:
        dcotune.duty_bits(code)
    period = 1.0 / target
    length = (WAIT_PERIODS + MEASURED_PERIODS + SPARE_PERIODS) * period
    first = (SETTLE_PERIODS + MEASURED_PERIODS + SPARE_PERIODS) * period
    starts = [0.0] + [first + index * length for index in range(len(codes) - 1)]
    ends = starts[1:] + [first + (len(codes) - 1) * length]
    return list(zip(starts, ends))


def line_sources(codes, target):
    """PWL sources behind resistors that step each duty line through the codes at the slot boundaries."""
    windows = slots(codes, target)
    lines = []
    for bit, name in enumerate(dcotune.duty_names()):
        levels = [(code >> bit) & 1 for code in codes]
        points = [(0.0, levels[0])]
        for index in range(1, len(codes)):
            if levels[index] != levels[index - 1]:
                moment = windows[index][0]
                points += [(moment, levels[index - 1]), (moment + LINE_EDGE, levels[index])]
        wave = " ".join(f"{moment:.6e} {{{level}*vdd}}" for moment, level in points)
        lines.append(f"V{name}_source {name}_source 0 pwl({wave})")
        lines.append(f"R{name} {name}_source {name} {{{dcotune.CODE_OHMS}*rscale}}")
    return "\n".join(lines)


def body(band, fine, codes, target, steps_per_period=STEPS_PER_PERIOD):
    """DCO at a band and fine code, its spine and tile load, with the duty lines stepped through the codes."""
    code_lines = "\n".join(f"R{name} {name} {'vdd_dco' if bit else '0'} {{{dcotune.CODE_OHMS}*rscale}}"
                           for name, bit in zip(dcotune.line_names(), dcotune.code_bits(band, fine)))
    if steps_per_period < FEWEST_STEPS:
        raise CurveError(f"{steps_per_period} time steps a period is too coarse")
    stop = slots(codes, target)[-1][1]
    step = 1.0 / (target * steps_per_period)
    return f"""
Vdco vdd_dco 0 {{vdd}}
Vspine vdd_spine 0 {{vdd}}
xdco {dcotune.dco_ports()} clk_spine clk_div vdd_dco 0 dco
Cdivider clk_div 0 {{{DIVIDER_FARADS}*cscale}}
xspine clk_spine clk_tile vdd_spine 0 spine
Ctile clk_tile 0 {{{TILE_FARADS}*cscale}}
{code_lines}
{line_sources(codes, target)}
.ic v(xdco.ring1)=0 v(xdco.ring2)={{vdd}} v(xdco.ring3)=0 v(xdco.ring4)={{vdd}}
.option method=trap
{spicerun.control(f"tran {step:.4e} {stop:.6e} 0 {step:.4e} uic", "wrdata duty.txt " + " ".join(VECTORS))}
"""


def window_duty(time, wave, level, start, stop, minimum_periods=MEASURED_PERIODS):
    """Duty over the whole periods, rising edge to rising edge, that lie between start and stop."""
    rises = measure.crossings(time, wave, level, "rise")
    falls = measure.crossings(time, wave, level, "fall")
    rises = rises[(rises >= start) & (rises <= stop)]
    if rises.size < minimum_periods + 1:
        raise CurveError(f"only {max(rises.size - 1, 0)} whole periods from {start * 1e9:.3f} to {stop * 1e9:.3f} ns, "
                         f"{minimum_periods} needed")
    high = 0.0
    for first, second in zip(rises[:-1], rises[1:]):
        inside = falls[(falls > first) & (falls < second)]
        if inside.size != 1:
            raise CurveError(f"the period from {first * 1e9:.3f} ns holds {inside.size} falling edges")
        high += inside[0] - first
    return 100.0 * high / (rises[-1] - rises[0])


def windows(time, tile, level, codes, target):
    """Measured window of each code: after the settling periods for the first, after the wait for the rest."""
    edges = measure.crossings(time, tile, level, "rise")
    if edges.size <= SETTLE_PERIODS:
        raise CurveError(f"only {edges.size} rising edges at clk_tile: the ring did not start")
    found = []
    period = 1.0 / target
    for index, (start, stop) in enumerate(slots(codes, target)):
        begin = edges[SETTLE_PERIODS] if index == 0 else start + WAIT_PERIODS * period
        found.append((begin, stop))
    return found


def analyse(path, codes, target, vdd):
    """Curve from a run's wrdata file."""
    time, waves = spicerun.read_table(path, columns=len(VECTORS))
    spine, tile, *inputs = waves
    level = 0.5 * vdd
    spans = windows(time, tile, level, codes, target)
    tile_duty = [window_duty(time, tile, level, start, stop) for start, stop in spans]
    spine_duty = [window_duty(time, spine, level, start, stop) for start, stop in spans]
    first, last = spans[0][0], spans[-1][1]
    rises = measure.crossings(time, tile, level, "rise")
    rises = rises[(rises >= first) & (rises <= last)]
    frequency = (rises.size - 1) / (rises[-1] - rises[0])
    keep = (time >= first) & (time <= last)
    slews = {}
    for node, wave in zip(REPEATER_INPUTS, inputs):
        rising = measure.slews(time[keep], wave[keep], 0.2 * vdd, 0.8 * vdd, "rise")
        falling = measure.slews(time[keep], wave[keep], 0.2 * vdd, 0.8 * vdd, "fall")
        slews[node] = float(max(rising.max(), falling.max()))
    return Curve(codes=list(codes), tile=tile_duty, spine=spine_duty, frequency=frequency, slews=slews)


def run(name, band, fine, codes, target, seed=None, folder=None, steps_per_period=STEPS_PER_PERIOD):
    """One transient that steps the duty code through codes; seed draws threshold mismatch."""
    vdd = spicerun.corner()["vdd"]
    folder = (folder or spicerun.workdir()) / name
    title = f"Duty against code {name}"
    text = spicerun.deck(title, body(band, fine, codes, target, steps_per_period), includes=LEVELS,
                         mismatch=seed is not None, seed=seed)
    spicerun.run(name, text, folder)
    return analyse(folder / "duty.txt", codes, target, vdd)


def steps(codes, duties):
    """Duty step from each code to the next in ascending code order; the codes must be consecutive."""
    order = np.argsort(codes)
    ordered = np.asarray(codes)[order]
    if ordered.size < 2 or np.any(np.diff(ordered) != 1):
        raise CurveError("the steps need consecutive codes")
    return np.diff(np.asarray(duties, dtype=float)[order])


def summary(codes, duties):
    """Range low and high, largest step and whether the duty rises at every code, in % of the period."""
    step = steps(codes, duties)
    values = np.asarray(duties, dtype=float)
    return dict(low=float(values.min()), high=float(values.max()), largest_step=float(np.max(np.abs(step))),
                monotonic=bool(np.all(step > 0)))
