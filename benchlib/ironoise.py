# IRO ring noise
import dataclasses
import math
import re

import numpy as np

from . import isf
from . import measure
from . import spicerun
from . import stagenoise
from . import tdccode

STAGES = tdccode.STAGES
STATES = tdccode.STATES
RING = [f"n{index}" for index in range(STAGES)]
STAGE_LINE = re.compile(r"(?im)^x(st\d+|mode|sm\d+)\s.*$")

# A stage's inputs: one and three stages back when the ring runs forward
NEAR_INPUT = 1
FAR_INPUT = 3


class RingNoiseError(ValueError):
    pass


@dataclasses.dataclass
class RingNoise:
    period: float
    supply: float
    isf_rms: float
    thermal: float
    flicker: float


def ring_lines(tdc_netlist):
    """The ring's stages, mode switches and samplers as the TDC netlist places them, for use at the top level."""
    found = [match[0].strip() for match in STAGE_LINE.finditer(tdc_netlist)]
    stages = [line for line in found if line.lower().startswith("xst")]
    samplers = [line for line in found if line.lower().startswith("xsm")]
    modes = [line for line in found if line.lower().startswith("xmode")]
    if len(stages) != STAGES or len(samplers) != STAGES or len(modes) != 1:
        raise RingNoiseError(f"the TDC netlist holds {len(stages)} ring stages, {len(samplers)} samplers and "
                             f"{len(modes)} mode switches, not {STAGES}, {STAGES} and 1")
    return "\n".join(modes + stages + samplers)


def ring_deck(tdc_netlist, sources, stop, step, vdd):
    """Body of a free-running ring held forward, its samplers holding, with extra sources on its nodes."""
    levels = tdccode.phase_word(0)
    start = " ".join(f"v({node})={vdd if level else 0}" for node, level in zip(RING, levels))
    nodes = " ".join(f"v({node})" for node in RING)
    return f"""
Vsupply vdd 0 {{vdd}}
Vground vss 0 0
Vfwd fwd 0 {{vdd}}
Vfwdb fwdb 0 0
Vsmp smp 0 0
Vsmpb smpb 0 {{vdd}}
{ring_lines(tdc_netlist)}
{sources}
.ic {start}
.option method=trap
{spicerun.control(f"tran 1p {stop:.6e} 0 {step} uic", f"wrdata ring.txt {nodes} i(Vsupply)")}
"""


def read_ring(path, vdd):
    """Time, node waveforms and supply current of a ring run."""
    time, values = spicerun.read_table(path, columns=STAGES + 1)
    return time, values[:STAGES], -values[STAGES]


def node_edges(time, nodes, level):
    """Rising and falling crossings of every node, as separate edge series."""
    series = []
    for wave in nodes:
        for kind in ("rise", "fall"):
            edges = measure.crossings(time, wave, level, kind)
            if edges.size < 2:
                raise RingNoiseError("a ring node stopped toggling")
            series.append(edges)
    return series


def supply_current(time, current, begin, end):
    """Mean supply current over a window."""
    keep = (time >= begin) & (time <= end)
    if np.count_nonzero(keep) < 2:
        raise RingNoiseError("the current window holds no samples")
    return float(np.trapezoid(current[keep], time[keep]) / (time[keep][-1] - time[keep][0]))


def noise_deck(tdc_netlist, near, far, outputs, low, high, per_decade, iterations):
    """One ring stage held forward, its two inputs and its output set to each bias point in turn, with a .noise
    whose output is the current that holds the output node. The stage and its mode switches are the TDC's own."""
    stage = next((line for line in ring_lines(tdc_netlist).splitlines() if line.lower().startswith("xst0 ")), None)
    mode = next(line for line in ring_lines(tdc_netlist).splitlines() if line.lower().startswith("xmode"))
    if stage is None:
        raise RingNoiseError("the TDC netlist has no stage xst0")
    fields = stage.split()
    if len(fields) != 13:
        raise RingNoiseError(f"stage xst0 has {len(fields) - 2} ports, not 11")
    fields[1], fields[2], fields[5] = "near_in", "far_in", "stage_out"
    fields[3], fields[4] = "back_near", "back_far"
    commands = []
    for index, (level_near, level_far, level_out) in enumerate(zip(near, far, outputs)):
        commands += [f"alter Vnear dc = {level_near:.6f}",
                     f"alter Vfar dc = {level_far:.6f}",
                     f"alter Vhold dc = {level_out:.6f}",
                     f"noise v(sense) Vnear dec {per_decade} {low:g} {high:g}",
                     f"setplot noise{2 * index + 1}",
                     f"wrdata point{index}.txt onoise_spectrum"]
    return f"""
Vsupply vdd 0 {{vdd}}
Vground vss 0 0
Vfwd fwd 0 {{vdd}}
Vfwdb fwdb 0 0
Vnear near_in 0 dc 0 ac 1
Vfar far_in 0 dc 0
Vback_near back_near 0 dc 0
Vback_far back_far 0 dc {{vdd}}
{mode}
{" ".join(fields)}
Vhold stage_out 0 dc 0
Hsense sense 0 Vhold 1
.option itl1={iterations}
{spicerun.control(*commands)}
"""


def read_noise(folder, count, low, high):
    """White and flicker current noise of the stage at each bias point."""
    white, flicker = [], []
    for index in range(count):
        frequency, (density,) = spicerun.read_table(folder / f"point{index}.txt", columns=1)
        fitted = stagenoise.fit(frequency, density ** 2, low, high)
        white.append(fitted[0])
        flicker.append(fitted[1])
    return np.array(white), np.array(flicker)


def on_phases(phases, noise_phases, values):
    """Values at the noise bias points, interpolated periodically onto the ISF's phases."""
    noise_phases = np.asarray(noise_phases, dtype=float)
    values = np.asarray(values, dtype=float)
    if noise_phases.size < 2 or noise_phases.shape != values.shape:
        raise RingNoiseError("each noise bias point needs one phase and one value, two points at least")
    return np.interp(np.asarray(phases, dtype=float), noise_phases, values, period=2 * math.pi)


def coefficients(phases, values, noise_phases, white, flicker, stages=STAGES):
    """White and flicker phase noise coefficients of the ring, in rad^2 Hz and rad^2 Hz^2.

    Every node carries the same ISF g (rad/C) and its stage's own current noise W + K/f (A^2/Hz), and the nodes
    are independent. White noise gives S_phi = stages mean(g^2 W)/(2 pi f)^2. Flicker is slow, so it sees the
    ISF's mean, and the pull-up's and pull-down's devices are independent: the lobes where g is positive (the
    node's rise) and negative (its fall) each give their own mean of g sqrt(K), and these add as powers."""
    phases, values = isf.sorted_by_phase(phases, values)
    white = on_phases(phases, noise_phases, white)
    flicker = on_phases(phases, noise_phases, flicker)
    if np.any(white < 0) or np.any(flicker < 0) or not np.all(np.isfinite(values)):
        raise RingNoiseError("the noise densities must not be negative and the ISF must be finite")
    thermal = stages * isf.period_mean(phases, values ** 2 * white)
    lobes = sum(isf.period_mean(phases, np.where(sign * values > 0, values * np.sqrt(flicker), 0.0)) ** 2
                for sign in (1, -1))
    return thermal, stages * lobes


def period_jitter(thermal, frequency, period):
    """RMS time error that the ring's white noise gathers over one period, in seconds."""
    if thermal < 0 or frequency <= 0 or period <= 0:
        raise RingNoiseError("the coefficient must not be negative and the frequency and period must be positive")
    return math.sqrt(thermal * period / 2) / (2 * math.pi * frequency)


def phase_noise_dbc(thermal, flicker, offset):
    """Free-running L(f) = S_phi/2 in dBc/Hz from the two coefficients."""
    if offset <= 0 or thermal < 0 or flicker < 0 or thermal + flicker == 0:
        raise RingNoiseError("the offset must be positive and the ring must have some noise")
    radians = (2 * math.pi * offset) ** 2
    return 10 * math.log10((thermal + flicker / offset) / radians / 2)


def figure_of_merit(level, frequency, offset, power):
    """L(f) - 20 log(f0/f) + 10 log(P/1 mW), in dBc/Hz."""
    if frequency <= 0 or offset <= 0 or power <= 0:
        raise RingNoiseError("frequency, offset and power must be positive")
    return level - 20 * math.log10(frequency / offset) + 10 * math.log10(power / 1e-3)
