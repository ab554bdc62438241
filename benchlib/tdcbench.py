# Shared parts of the TDC benches
import concurrent.futures

import numpy as np

from . import measure
from . import spicerun
from . import tdccode
from . import tdcring

STAGES = tdccode.STAGES
EDGE = 20e-12
OUTPUTS = [f"phase{index}" for index in range(STAGES)] + [f"turns_a{index}" for index in range(5)] + \
    [f"turns_b{index}" for index in range(5)]
RING = [f"xtdc.n{index}" for index in range(STAGES)]
CAPTURE_DELAY = 2e-9

# Both pins through equal source resistances
SOURCE_RESISTORS = """
rstart start_source start {1k*rscale}
rstop stop_source stop {1k*rscale}
"""
OUTPUT_STEP = 5e-12


def edge_train(rises, width, vdd, edge=EDGE):
    """A PWL wave with a rising edge at each given moment, high for width."""
    rises = np.asarray(rises, dtype=float)
    if np.any(np.diff(rises) <= width + 2 * edge):
        raise spicerun.SimError("edges overlap: the high time is longer than their spacing")
    points = [(0.0, 0.0)]
    for rise in rises:
        points += [(rise, 0.0), (rise + edge, vdd), (rise + width, vdd), (rise + width + edge, 0.0)]
    return "pwl(" + " ".join(f"{moment:.6e} {level:.4f}" for moment, level in points) + ")"


def body(supply, start_wave, stop_wave, stop_time, table, vdd, max_step="1p", drivers=SOURCE_RESISTORS):
    """Deck body: the TDC alone, its pins driven from start_source and stop_source through the drivers, and its
    outputs loaded like the logic."""
    outputs = " ".join(OUTPUTS)
    loads = "\n".join(f"cload_{name} {name} 0 {{1f*cscale}}" for name in OUTPUTS)
    ring_ic = " ".join(f"v({node})={0 if index % 2 == 0 else vdd}" for index, node in enumerate(RING))
    vectors = " ".join([f"v({node})" for node in RING] + ["v(start)", "v(stop)"] +
                       [f"v({name})" for name in OUTPUTS] + ["v(vdd)", "i(vsupply)"])

    # Skip the operating point: its solution can leave the set-reset latch half-way, with both
    # mode switches off, so start from a set ring state and a backward latch instead.
    return f"""
vsupply vdd 0 {supply}
vground vss 0 0
vstart start_source 0 {start_wave}
vstop stop_source 0 {stop_wave}
{drivers.strip()}
vmask stop_mask 0 0
xtdc start stop stop_mask {outputs} vdd vss tdc
{loads}
.ic {ring_ic} v(xtdc.xctl.q)=0 v(xtdc.xctl.q_n)={vdd}
.option method=trap interp
.tran {OUTPUT_STEP:.3e} {stop_time:.6e} 0 {max_step} uic
{spicerun.control("run", f"wrdata {table} {vectors}")}
"""


class Record:
    """One simulated TDC record: ring nodes, inputs, outputs and supply."""

    def __init__(self, path, vdd):
        time, values = spicerun.read_table(path, columns=STAGES + 2 + len(OUTPUTS) + 2)
        self.time = time
        self.vdd = vdd
        self.ring = values[:STAGES]
        self.start = values[STAGES]
        self.stop = values[STAGES + 1]
        self.outputs = values[STAGES + 2:STAGES + 2 + len(OUTPUTS)]
        self.supply = values[-2]
        self.current = -values[-1]
        self.starts = measure.crossings(time, self.start, vdd / 2, "rise")
        self.stops = measure.crossings(time, self.stop, vdd / 2, "rise")
        self.moments, self.positions = tdcring.ring_track(time, self.ring, vdd / 2)

    def samples(self, delay=CAPTURE_DELAY):
        """(phase, turns_a, turns_b) at the logic's capture, a fixed delay after each Start."""
        moments = self.starts + delay
        moments = moments[moments <= self.time[-1]]
        bits = tdcring.sample(self.time, self.outputs, moments, self.vdd / 2)
        return [(row[:STAGES], row[STAGES:STAGES + 5], row[STAGES + 5:]) for row in bits]

    def state_times(self):
        """Forward and backward state times, after checking that Start sets forward and Stop backward."""
        steps = np.diff(self.positions)
        changes = np.nonzero(steps[1:] != steps[:-1])[0] + 1
        for edges, way in ((self.starts, 1), (self.stops, -1)):
            for edge in edges:
                after = changes[self.moments[changes + 1] > edge]
                if after.size and steps[after[0]] != way:
                    raise tdcring.RingError("the ring runs the wrong way: Start must set forward and Stop backward")
        return tdcring.run_state_times(self.moments, self.positions)

    def power(self, begin, end):
        keep = (self.time >= begin) & (self.time <= end)
        if keep.sum() < 2:
            raise spicerun.SimError("the power window holds no samples")
        energy = np.trapezoid(self.supply[keep] * self.current[keep], self.time[keep])
        return energy / (self.time[keep][-1] - self.time[keep][0])


def run_all(jobs, minutes):
    """Run (name, deck) pairs two at a time with a long time-out; return the logs."""
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        futures = [pool.submit(spicerun.run, name, text, None, minutes) for name, text in jobs]
        return [future.result() for future in futures]
