# Shared parts of the TDC benches
import concurrent.futures
import re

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
OUTPUT_STEP = 5e-12

# Both pins are driven as in the loop: the kit buffer of the reference on Start and the same cell after the
# divider's output on Stop, each fed through 50 ohm
PIN_CELL = "BUFx4_ASAP7_75t_R"
PIN_SOURCE_OHMS = 50
PIN_SUPPLY = "pin_vdd"

# Ramp the buffers' supply up, because from uic a buffer's output rises while its first stage is still low: 0.33 V
# at tt with the supply on at once, 0.17 V with this ramp
PIN_RAMP = 100e-12


def pin_buffer(source, pin, supply="vdd", ground="vss"):
    """The kit buffer that drives one TDC pin from the given node."""
    return f"x{pin}_buffer {ground} {supply} {source} {pin} {PIN_CELL}"


def pin_drivers(volts):
    """Both pins from the sources start_source and stop_source, each through 50 ohm and the pin buffer, the
    buffers on a quiet supply of their own at the given volts."""
    lines = [f"vpins {PIN_SUPPLY} 0 pwl(0 0 {PIN_RAMP:.3e} {float(volts):.6f})"]
    for pin in ("start", "stop"):
        lines.append(f"r{pin}_source {pin}_source {pin}_in {{{PIN_SOURCE_OHMS}*rscale}}")
        lines.append(pin_buffer(f"{pin}_in", pin, PIN_SUPPLY))
    return "\n".join(lines)


# Step guide: sine cycles per guided step, window edge and sine phases
GUIDE_STEP_CYCLES = 0.136
GUIDE_EDGE = 20e-12
GUIDE_PHASES = 6


def vectors():
    """The vectors of a TDC run's table, in the order that Record reads them: ring, pins, outputs, supply and
    current, and the sample pulse."""
    return " ".join([f"v({node})" for node in RING] + ["v(start)", "v(stop)"] + [f"v({name})" for name in OUTPUTS] +
                    ["v(vdd)", "i(vsupply)", "v(xtdc.smp)"])


def edge_train(rises, width, vdd, edge=EDGE):
    """A PWL wave with a rising edge at each given moment, high for width."""
    rises = np.asarray(rises, dtype=float)
    if np.any(np.diff(rises) <= width + 2 * edge):
        raise spicerun.SimError("edges overlap: the high time is longer than their spacing")
    points = [(0.0, 0.0)]
    for rise in rises:
        points += [(rise, 0.0), (rise + edge, vdd), (rise + width, vdd), (rise + width + edge, 0.0)]
    return "pwl(" + " ".join(f"{moment:.6e} {level:.4f}" for moment, level in points) + ")"


def step_guide(first, period, windows, step, phases=GUIDE_PHASES):
    """Lines that hold the time step to about step inside windows repeating every period from first.

    Each window is (begin, end) relative to first, within a quarter period before it and three quarters after.
    The guide sits on nodes of its own: sines at several phases drive 1 pF capacitors whose truncation error
    holds ngspice's step near GUIDE_STEP_CYCLES of a sine period, and a smooth window switches them on.
    """
    if step <= 0 or period <= 0 or not windows:
        raise spicerun.SimError("a step guide needs a positive step and period and at least one window")
    for begin, end in windows:
        if not -period / 4 <= begin < end < 0.75 * period:
            raise spicerun.SimError(f"guide window {begin:.4g} to {end:.4g} s lies outside the cycle")
    frequency = GUIDE_STEP_CYCLES / step
    phase = f"(time - {first:.6e} - {period:.6e}*floor((time - {first:.6e} + {period / 4:.6e})/{period:.6e}))"
    edges = " + ".join(f"tanh((v(guide_phase) - ({begin:.6e}))/{GUIDE_EDGE:.3e}) - "
                       f"tanh((v(guide_phase) - ({end:.6e}))/{GUIDE_EDGE:.3e})" for begin, end in windows)
    lines = [f"bguide_phase guide_phase 0 v = {phase}", f"bguide_window guide_window 0 v = 0.5*({edges})"]
    for index in range(phases):
        lines.append(f"bguide{index} guide{index} 0 v = v(guide_window)*sin({2 * np.pi * frequency:.6e}*time + "
                     f"{np.pi * index / phases:.6f})")
        lines.append(f"cguide{index} guide{index} 0 1p")
    return "\n".join(lines)


def body(supply, start_wave, stop_wave, stop_time, table, vdd, max_step="1p", guide="", statistics=False,
         pin_supply=None, ring_state=0):
    """Deck body: the TDC alone, its pins driven from start_source and stop_source through the pin drivers, and its
    outputs loaded like the logic, with an optional step guide and the run's statistics in the log.

    The pin buffers sit on a quiet source of their own at pin_supply volts (default vdd), so that the TDC's supply
    current stays its own."""
    drivers = pin_drivers(vdd if pin_supply is None else pin_supply)
    outputs = " ".join(OUTPUTS)
    loads = "\n".join(f"cload_{name} {name} 0 {{1f*cscale}}" for name in OUTPUTS)
    ring_ic = " ".join(f"v({node})={vdd * level}" for node, level in zip(RING, tdccode.phase_word(ring_state)))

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
{guide}
.ic {ring_ic} v(xtdc.xctl.q)=0 v(xtdc.xctl.q_n)={vdd}
.option method=trap interp
.tran {OUTPUT_STEP:.3e} {stop_time:.6e} 0 {max_step} uic
{spicerun.control("run", f"wrdata {table} {vectors()}", *(["rusage all"] if statistics else []))}
"""


class Record:
    """One simulated TDC record: ring nodes, inputs, outputs, supply and the sample pulse."""

    def __init__(self, path, vdd):
        time, values = spicerun.read_table(path, columns=STAGES + 2 + len(OUTPUTS) + 3)
        self.time = time
        self.vdd = vdd
        self.ring = values[:STAGES]
        self.start = values[STAGES]
        self.stop = values[STAGES + 1]
        self.outputs = values[STAGES + 2:STAGES + 2 + len(OUTPUTS)]
        self.supply = values[-3]
        self.current = -values[-2]
        self.sample = values[-1]
        self.starts = measure.crossings(time, self.start, vdd / 2, "rise")
        self.stops = measure.crossings(time, self.stop, vdd / 2, "rise")
        self.closes = measure.crossings(time, self.sample, vdd / 2, "fall")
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

    def closes_after(self, moments):
        """The sample close (the falling edge of the sample pulse) that follows each moment."""
        found = []
        for moment in np.atleast_1d(np.asarray(moments, dtype=float)):
            later = self.closes[self.closes > moment]
            if later.size == 0:
                raise tdcring.RingError(f"no sample closes after {moment:.4g} s")
            found.append(later[0])
        return np.array(found)

    def turn_to_close(self, starts):
        """Time from the ring's forward turn after each Start to the sample close after that Start."""
        turns = tdcring.turn_moments(self.moments, self.positions, starts, forward=True)
        return self.closes_after(starts) - turns

    def stop_to_turn(self, stops):
        """Time from each Stop to the ring's backward turn, which must come before the next Start."""
        stops = np.atleast_1d(np.asarray(stops, dtype=float))
        turns = tdcring.turn_moments(self.moments, self.positions, stops, forward=False)
        for stop, turn in zip(stops, turns):
            later = self.starts[self.starts > stop]
            if later.size and turn > later[0]:
                raise tdcring.RingError(f"the Stop at {stop:.4g} s did not turn the ring before the next Start")
        return turns - stops

    def stop_window(self, starts, stops):
        """c, the time after a Start within which a Stop is read in the earlier window: the mean delay from the
        Start pin to the sample close less the mean delay from the Stop pin to the ring's backward turn."""
        starts = np.atleast_1d(np.asarray(starts, dtype=float))
        if starts.size == 0 or np.atleast_1d(stops).size == 0:
            raise tdcring.RingError("the Stop window needs at least one Start and one Stop")
        return float(np.mean(self.closes_after(starts) - starts) - np.mean(self.stop_to_turn(stops)))

    def power(self, begin, end):
        keep = (self.time >= begin) & (self.time <= end)
        if keep.sum() < 2:
            raise spicerun.SimError("the power window holds no samples")
        energy = np.trapezoid(self.supply[keep] * self.current[keep], self.time[keep])
        return energy / (self.time[keep][-1] - self.time[keep][0])


def run_statistics(log):
    """(time points, Newton iterations) of the transient in a log written with statistics."""
    found = {}
    for key, pattern in (("points", r"(?m)^Transient timepoints\s*=\s*(\d+)"),
                         ("iterations", r"(?m)^Transient iterations\s*=\s*(\d+)")):
        match = re.search(pattern, log)
        if not match:
            raise spicerun.SimError(f"the log holds no {key} count of the transient")
        found[key] = int(match[1])
    return found["points"], found["iterations"]


def run_all(jobs, minutes):
    """Run (name, deck) pairs two at a time with a long time-out; return the logs."""
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        futures = [pool.submit(spicerun.run, name, text, None, minutes) for name, text in jobs]
        return [future.result() for future in futures]


def readable_rerun(run, decode):
    """Run a record from ring state 0 and decode it; where no sample lets both turn counters be read, run it once
    more from the ring state that moves its samples to where they can, and decode that. Short records at one Tin
    can hold no such sample (five samples at ff in the loop bench's calibration did). run(ring_state) returns the
    record, decode(record) its decoded form."""
    record = run(0)
    try:
        return record, decode(record), 0
    except tdccode.OffsetUnknown as error:
        states = error.states
    shift = tdccode.readable_shift(states)
    print(f"tdcbench: no sample of states {states} lets both counters be read; running again from ring state "
          f"{shift}", flush=True)
    record = run(shift)
    return record, decode(record), shift

