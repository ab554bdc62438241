#!/usr/bin/env python3
# Model bench
import concurrent.futures
import math
import sys
import threading
import time

import numpy as np

import model
import model.converter
import model.logic
import model.loop
import model.noise
import model.oscillator
from benchlib import dcotune
from benchlib import ironoise
from benchlib import isf
from benchlib import measure
from benchlib import ringsupply
from benchlib import spicerun
from benchlib import stagenoise
from benchlib import tdcbench
from benchlib import tdccode
from benchlib import tdcfit
from benchlib import tdcring

REFERENCE_PERIOD = 4e-9
RATIO = 16
TARGET = RATIO / REFERENCE_PERIOD
STAGES = 5
PROCESSES = 3

# Oscillator gains
SUPPLY_STEP = 0.02

# Impulse sensitivity, DC current and bias points at the lock code
KICKED_NODE = "ring3"
KICKED_INPUT = "ring2"
KICKS = 24
KICK_CHARGE = 3e-15
KICK_SPACING = 3
KICK_SETTLE = 1.0
FIRST_KICK = 2.5e-9
FREE_LEAD = 2.5e-9
DC_CURRENT = 40e-6
DC_LEVELS = 6
DC_HOLD_PERIODS = 5
DC_SETTLE_PERIODS = 2
DC_RAMP = isf.CURRENT_RAMP
KICK_STEP = "1p"
RESIDUAL_SHARE = 0.05
GAP_SHARE = 1.8

# The oscillator runs after the code search keep the spine but put the divider inputs' 1 fF in place of the divider
# and divide-by-4, which double their run time. The ring sits behind two buffers: with the real divider the kick
# steps agree within 0.1 fs and the frequency within 1e-7.
KICK_LOADS = dcotune.SPINE_LOADS
KICK_LEVELS = dcotune.SPINE_LEVELS

# Stage noise
NOISE_POINTS = 10
NOISE_LOW = 1e3
NOISE_HIGH = 1e9
NOISE_PER_DECADE = 10
NOISE_INSTANCES = ("xstage", "xload")
FLICKER_SOURCE = "1overf"
FOM_OFFSET = 1e6

# At ff the operating points with the input near a rail need more than the default 100 iterations
NOISE_ITERATIONS = 1000
# Shunt from every node to ground in the stage noise deck, tried in this order: with some band codes an enable node
# of the idle slices has no DC path, and the operating point either fails or leaves a device node at 4e16 V, which
# reads as 1e5 times the stage's noise. 1 Tohm served tt and ss, but one bias point's operating point failed at ff;
# 10 Gohm served ff but left one point at tt at 3e4 times the median.
NOISE_SHUNTS = (1e12, 1e10)

# TDC with the loop's own pin drivers. Its runs take 3 ps steps: against 2 ps the fitted state times move by
# 0.03 %, the path offset by 0.2 ps and the skew by 0.02 ps, for a quarter less CPU time.
TIN_RATIOS = (0.46, 0.52)
TIN_TOLERANCE = 0.005
TDC_STARTS = 3
TDC_STEP = "3p"
CLOCK_EDGE = 20e-12
CLOCK_START = 0.1e-9
DRIVER_LEVELS = ["div.sp", "div4.sp"]
PROBE_EDGE = 1.0e-9
PROBE_GATE = 1.0e-9
PROBE_LIMIT = 8e-9
STOP_TOLERANCE = 5e-12
READY = 0.2e-9
TRACK_BEGIN = 0.3e-9
RING_LEAD = 0.1e-9
CAPTURE = 0.5e-9

# The samplers close about four forward state times after the ring turns at Start, which puts the sample where the
# ring, had it kept running backward, would be near the Start pin's edge (the turn comes 130 ps and the close 273 ps
# after the pin at tt). The first sample must let both turn counters be read so that their offset is learned: start
# the ring so that this sample lands in the middle of states 4 to 9.
SAMPLE_DELAY = 0.0
READABLE_STATE = 7.0
TDC_SUPPLY_STEP = 0.02
SUPPLY_RUN_START = 0.2e-9
SUPPLY_RUN_FORWARD = 0.6e-9
SUPPLY_RUN_BACKWARD = 0.6e-9

# IRO ring noise, the ring free-running and held forward
IRO_LEAD = 1.2e-9
IRO_FREE_END = 3.6e-9
IRO_FIRST_KICK = 2.4e-9
IRO_KICKED = 3
IRO_KICKS = 32
# The ring's nodes are light: 0.1 and 0.3 fC kicks give the same ISF rms within 0.3 % at tt, 1 fC gives 7 % less
IRO_KICK_CHARGE = 0.3e-15
IRO_KICK_SPACING = 2
IRO_STEP = "1p"
IRO_NOISE_POINTS = 16

SLOTS = threading.BoundedSemaphore(PROCESSES)


def say(text):
    print(f"model: {text}", flush=True)


def simulate(name, title, body, levels, minutes=60):
    """Run one deck in its own folder once an ngspice slot is free; return the folder."""
    folder = spicerun.workdir() / name
    text = spicerun.deck(title, body, includes=levels)
    with SLOTS:
        began = time.time()
        spicerun.run(name, text, folder, timeout_minutes=minutes)
    say(f"{name} done in {time.time() - began:.0f} s")
    return folder


def code_sources(band, fine):
    names = dcotune.line_names()
    return "\n".join(f"V{name} {name} 0 {{vdd}}" if bit else f"V{name} {name} 0 0"
                     for name, bit in zip(names, dcotune.code_bits(band, fine)))


def scaled_supply(body, scale):
    """A deck body with every {vdd} level, the oscillator's rails and code lines, scaled."""
    return body.replace("{vdd}", f"{{vdd*{scale:.6f}}}")


# Oscillator gains
def gains(code, vdd):
    """Band gain from the neighbouring bands and supply sensitivity from two supplies, at the lock code."""
    fine = int(round(code.fine))
    bands = [band for band in (code.band - 1, code.band, code.band + 1) if 0 <= band < dcotune.BANDS]
    jobs = {"bands": ([(band, fine) for band in bands], 1.0)}
    for name, scale in (("supply_high", 1 + SUPPLY_STEP), ("supply_low", 1 - SUPPLY_STEP)):
        jobs[name] = ([(code.band, fine)], scale)
    with concurrent.futures.ThreadPoolExecutor(max_workers=len(jobs)) as pool:
        futures = {}
        for name, (codes, scale) in jobs.items():
            body = scaled_supply(dcotune.sweep_body(codes, KICK_LOADS), scale)
            futures[name] = pool.submit(simulate, name, f"DCO {name}", body, KICK_LEVELS)
        results = {}
        for name, future in futures.items():
            codes, scale = jobs[name]
            results[name] = [value for value, _ in dcotune.read_sweep(future.result() / "sweep.txt", codes, vdd * scale)]
    found = dict(zip(bands, results["bands"]))
    band_gain = band_step(found, code.band)
    sensitivity = math.log(results["supply_high"][0] / results["supply_low"][0]) / \
        math.log((1 + SUPPLY_STEP) / (1 - SUPPLY_STEP))
    say("bands " + ", ".join(f"{band}: {value / 1e9:.4f} GHz" for band, value in found.items())
        + f" at fine {fine}; {results['supply_high'][0] / 1e9:.4f} and {results['supply_low'][0] / 1e9:.4f} GHz "
        f"at {1 + SUPPLY_STEP:.2f} and {1 - SUPPLY_STEP:.2f} of the supply")
    return band_gain, sensitivity


def band_step(frequencies, band):
    """Share of the frequency gained per band at a band, from its neighbours (one-sided at either end)."""
    if band not in frequencies:
        raise measure.MeasureError(f"band {band} was not measured")
    lower = frequencies.get(band - 1)
    upper = frequencies.get(band + 1)
    if lower is not None and upper is not None:
        step = (upper - lower) / 2
    elif upper is not None:
        step = upper - frequencies[band]
    elif lower is not None:
        step = frequencies[band] - lower
    else:
        raise measure.MeasureError("the band gain needs a neighbouring band")
    gain = step / frequencies[band]
    if not gain > 0:
        raise measure.MeasureError(f"the frequency does not rise with the band at band {band}")
    return gain


# Free-running oscillator and DC current
def oscillator_deck(band, fine, sources, stop):
    """The DCO with its spine loads; its ring stages draw from Vring and its buffers from Vdco."""
    nodes = " ".join(f"v(xdco.ring{index})" for index in range(1, STAGES + 1))
    ring = ringsupply.split((spicerun.SPICE / "dco.sp").read_text(), STAGES)
    return f"""
{ring}
Vdco vdd_dco 0 {{vdd}}
Vring vdd_ring 0 {{vdd}}
Vload vdd_load 0 {{vdd}}
xdco {dcotune.dco_ports()} clk_spine clk_div vdd_dco 0 vdd_ring {ringsupply.SUBCIRCUIT}
{KICK_LOADS.strip()}
{code_sources(band, fine)}
{dcotune.duty_ties("vdd_dco")}
{sources}
.ic v(xdco.ring1)=0 v(xdco.ring2)={{vdd}} v(xdco.ring3)=0 v(xdco.ring4)={{vdd}}
.option method=trap
{spicerun.control(f"tran 1p {stop:.6e} 0 {KICK_STEP} uic", f"wrdata oscillator.txt v(clk_spine) {nodes} i(Vring)")}
"""


def free_body(band, fine):
    steps, end = isf.current_steps(FREE_LEAD, DC_HOLD_PERIODS / TARGET, DC_CURRENT, DC_LEVELS)
    return oscillator_deck(band, fine, f"Idc 0 xdco.{KICKED_NODE} {steps}", end + 0.05e-9)


def read_oscillator(folder, vdd):
    time_axis, waves = spicerun.read_table(folder / "oscillator.txt", columns=2 + STAGES)
    level = vdd / 2
    clock, ring, current = waves[0], waves[1:-1], waves[-1]
    kicked = ring[int(KICKED_NODE[-1]) - 1]
    return (time_axis, measure.crossings(time_axis, clock, level, "rise"),
            measure.crossings(time_axis, clock, level, "fall"), measure.crossings(time_axis, kicked, level, "rise"),
            ring, current)


def read_free(folder, vdd):
    """Free-running frequency, ring current and noise bias points from the stretch before the current steps, and the
    DC sensitivity from the current steps."""
    time_axis, rises, _, kicked_rises, ring, current = read_oscillator(folder, vdd)
    free = isf.window_frequency(rises, FREE_LEAD / 2, FREE_LEAD)
    period = 1.0 / free
    dc, residual = isf.dc_sensitivity(rises, FREE_LEAD, DC_HOLD_PERIODS / TARGET, DC_LEVELS, DC_CURRENT,
                                      DC_SETTLE_PERIODS * period)

    # Take the bias points from the last whole cycle before the current steps
    before = kicked_rises[kicked_rises + period < FREE_LEAD - DC_RAMP]
    if before.size == 0:
        raise measure.MeasureError("no whole cycle of the kicked node before the current steps")
    kicked = ring[int(KICKED_NODE[-1]) - 1]
    driving = ring[int(KICKED_INPUT[-1]) - 1]
    bias = stagenoise.bias_points(time_axis, driving, kicked, before[-1], period, NOISE_POINTS)
    say(f"free-running at {free / 1e9:.5f} GHz; d(omega)/dI {dc:.4g} rad/C from {DC_LEVELS} levels of "
        f"+-{DC_CURRENT * 1e6:.0f} uA, worst period residual {residual * 1e15:.2f} fs")

    # Average the ring's own supply current over the whole periods of the same stretch
    ring_current = ringsupply.mean_current(time_axis, -current, rises, FREE_LEAD / 2, FREE_LEAD - DC_RAMP)
    say(f"ring stages draw {ring_current * 1e3:.4f} mA, buffers and adjuster left out")
    return free, dc, bias, ring_current


# Impulse sensitivity
def kick_plan(frequency):
    period = 1.0 / frequency
    centres = isf.kick_times(FIRST_KICK, period, KICKS, KICK_SPACING)
    charges = isf.alternating_charges(isf.planned_phases(KICKS), KICK_CHARGE)
    end = centres[-1] + (KICK_SPACING + 0.5) * period
    return period, centres, charges, end


def kick_body(band, fine, frequency):
    _, centres, charges, end = kick_plan(frequency)
    return oscillator_deck(band, fine, f"Ikick 0 xdco.{KICKED_NODE} {isf.kick_wave(centres, charges)}", end)


def read_kicks(folder, frequency, vdd):
    """Phase and ISF of each kick, read from the output's edges, which the kick reaches only through the buffer."""
    _, centres, charges, end = kick_plan(frequency)
    _, rises, falls, kicked_rises, _, _ = read_oscillator(folder, vdd)
    period = 1.0 / isf.window_frequency(rises, FIRST_KICK / 2, centres[0])
    steps, residuals = isf.phase_steps([rises, falls], centres, period, KICK_SETTLE * period, begin=FIRST_KICK / 2,
                                       end=end)
    worst = float(np.max(residuals))
    limit = RESIDUAL_SHARE * float(np.max(np.abs(steps)))
    if worst > limit:
        raise measure.MeasureError(f"the kick fits leave {worst * 1e15:.1f} fs of residual, more than "
                                   f"{limit * 1e15:.1f} fs")
    phases = isf.kick_phases(kicked_rises, centres, period)
    gap = tdcring.largest_gap(phases, 2 * math.pi)
    if gap > GAP_SHARE * 2 * math.pi / KICKS:
        raise measure.MeasureError(f"the kicks leave a gap of {gap:.3f} rad in the period: the oscillator ran at "
                                   f"{1 / period / 1e9:.5f} GHz, not near the {frequency / 1e9:.5f} GHz they were "
                                   "planned for")
    values = isf.isf(steps, charges, period)
    say(f"ISF from {KICKS} kicks of {KICK_CHARGE * 1e15:.1f} fC: rms {isf.rms(phases, values):.4g} rad/C, mean "
        f"{isf.period_mean(phases, values):.4g} rad/C, largest gap {gap:.3f} rad, worst fit residual "
        f"{worst * 1e15:.2f} fs")
    return isf.sorted_by_phase(phases, values)


# Stage noise
def device_names(devices):
    return [f"{instance}.{device}" for instance in NOISE_INSTANCES for device in devices]


def noise_body(band, fine, inputs, outputs, devices, shunt=NOISE_SHUNTS[0]):
    """One stage loaded by the next, its output held by a source whose current is the noise, and a .noise at
    each bias point, which also gives every device's own flicker contribution."""
    ports = " ".join(dcotune.line_names())
    flicker = " ".join(f"onoise_n.{name}_{FLICKER_SOURCE}" for name in device_names(devices))
    commands = []
    for index, (level_in, level_out) in enumerate(zip(inputs, outputs)):
        commands += [f"alter Vin dc = {level_in:.6f}",
                     f"alter Vhold dc = {level_out:.6f}",
                     f"noise v(sense) Vin dec {NOISE_PER_DECADE} {NOISE_LOW:g} {NOISE_HIGH:g} 1",
                     f"setplot noise{2 * index + 1}",
                     f"wrdata point{index}.txt onoise_spectrum",
                     f"wrdata flicker{index}.txt {flicker}"]
    return f"""
Vsupply vdd 0 {{vdd}}
{code_sources(band, fine)}
Vin stage_in 0 dc 0 ac 1
xstage stage_in {ports} stage_out vdd 0 dco_stage
xload stage_out {ports} next vdd 0 dco_stage
Vhold stage_out 0 dc 0
Hsense sense 0 Vhold 1
* A shunt on every node: with some band codes an enable node of the idle slices has no DC path
.option itl1={NOISE_ITERATIONS} rshunt={shunt:g}
{spicerun.control(*commands)}
"""


def stage_noise(band, fine, inputs, outputs):
    """White and flicker noise at each bias point and the flicker of each device, from the first shunt whose deck
    runs through and whose points hold no outlier; the bench fails when none does."""
    devices = stagenoise.stage_devices(spicerun.netlist().read_text(), "dco_stage")
    for attempt, shunt in enumerate(NOISE_SHUNTS):
        name = "noise" if attempt == 0 else f"noise_shunt{attempt}"
        try:
            folder = simulate(name, "DCO stage noise at the bias points",
                              noise_body(band, fine, inputs, outputs, devices, shunt), [])
        except spicerun.SimError:
            # ngspice's own words are kept in the deck's log, not printed, as the sign-off reads a bench's lines
            say(f"stage noise deck with a {shunt:g} ohm shunt on every node stopped; its log is {name}/{name}.log")
            continue
        white, flicker, by_device = read_noise(folder, NOISE_POINTS, device_names(devices))
        bad = stagenoise.outliers(white)
        if not bad:
            if attempt:
                say(f"stage noise taken with a {shunt:g} ohm shunt on every node")
            return white, flicker, by_device
        say(f"stage noise with a {shunt:g} ohm shunt: bias points {bad} read more than "
            f"{stagenoise.OUTLIER_FACTOR:g} times the median white noise")
    raise spicerun.SimError(f"the stage noise deck gave no usable bias points with any of the shunts {NOISE_SHUNTS}")


def read_noise(folder, count, names):
    """The stage's white and flicker at each bias point, and the devices whose own flicker counts."""
    white, flicker, devices, spreads = [], [], [], []
    for index in range(count):
        frequency, (density,) = spicerun.read_table(folder / f"point{index}.txt", columns=1)
        fitted = stagenoise.fit(frequency, density ** 2, NOISE_LOW, NOISE_HIGH)
        white.append(fitted[0])
        flicker.append(fitted[1])
        device_frequency, densities = spicerun.read_table(folder / f"flicker{index}.txt", columns=len(names))
        if not np.array_equal(device_frequency, frequency):
            raise measure.MeasureError(f"bias point {index}: the devices' flicker and the stage's noise were taken "
                                       "at different frequencies")
        found, spread = stagenoise.device_flicker(frequency, np.square(densities), NOISE_LOW)
        devices.append(found)
        spreads.append(spread)
    kept = stagenoise.significant_devices(names, devices, spreads)
    return white, flicker, [model.params.FlickerDevice(name=name, flicker=values) for name, values in kept]


# TDC with the loop's pin drivers
def drivers(reference_wave):
    """The reference into Start through the pin buffer and the divider at 16 into Stop through the same cell, as
    in the loop."""
    period = 1.0 / TARGET
    return f"""
Vreference reference_source 0 {reference_wave}
Rreference reference_source reference {{50*rscale}}
{tdcbench.pin_buffer("reference", "start")}
Vclock clock_source 0 pulse(0 {{vdd}} {CLOCK_START:.3e} {CLOCK_EDGE:.3e} {CLOCK_EDGE:.3e} {period / 2 - CLOCK_EDGE:.6e} {period:.6e})
Rclock clock_source clock {{50*rscale}}
xclock_buffer clock clk_div vdd vss dco_outbuf
xdivider clk_div vss vss vss vss vdd divider_out vdd vss div
{tdcbench.pin_buffer("divider_out", "stop")}
xquarter clk_div clk_sd vdd vss div4
"""


def reference_pulses(delay):
    return (f"pulse(0 {{vdd}} {delay:.6e} {CLOCK_EDGE:.3e} {CLOCK_EDGE:.3e} {REFERENCE_PERIOD / 2 - CLOCK_EDGE:.6e} "
            f"{REFERENCE_PERIOD:.6e})")


def reference_edge(moment):
    return f"pwl(0 0 {moment:.6e} 0 {moment + CLOCK_EDGE:.6e} {{vdd}})"


def tdc_body(reference_wave, ring_state, stop_time, vdd, first_stop_after=None):
    """The TDC driven as in the loop, its ring started in a given state and its latch backward.

    With first_stop_after set, the run ends at the first Stop edge after that moment."""
    outputs = " ".join(tdcbench.OUTPUTS)
    loads = "\n".join(f"Cload_{name} {name} 0 {{1f*cscale}}" for name in tdcbench.OUTPUTS)
    levels = tdccode.phase_word(ring_state)
    ring_ic = " ".join(f"v({node})={vdd if level else 0}" for node, level in zip(tdcbench.RING, levels))
    commands = [f"tran 1p {stop_time:.6e} 0 {TDC_STEP} uic", f"wrdata tdc.txt {tdcbench.vectors()}",
                "wrdata clock.txt v(clk_div)"]
    gate = ""
    if first_stop_after is not None:
        gate = f"Bstop_gate stop_gate 0 V = v(stop)*u(time-{first_stop_after:.4e})"
        commands.insert(0, f"stop when v(stop_gate) > {vdd / 2:.4f}")
    return f"""
vsupply vdd 0 {{vdd}}
vground vss 0 0
{drivers(reference_wave).strip()}
vmask stop_mask 0 0
xtdc start stop stop_mask {outputs} vdd vss tdc
{loads}
{gate}
.ic {ring_ic} v(xtdc.xctl.q)=0 v(xtdc.xctl.q_n)={vdd}
.option method=trap
{spicerun.control(*commands)}
"""


def first_stop(stops, clock_edges):
    """The first Stop of the steady train, each one RATIO clock edges after the one before."""
    stops = np.asarray(stops, dtype=float)
    for index in range(stops.size - 1):
        counted = np.count_nonzero((clock_edges > stops[index]) & (clock_edges <= stops[index + 1]))
        if counted == RATIO:
            return float(stops[index])
    raise measure.MeasureError(f"the divider gave no two Stop edges {RATIO} clock edges apart")


def ring_state_for(moments, positions, begin, end, moment, wanted):
    """The starting state that puts the ring at position `wanted` at `moment`, from a track that starts in state 0.

    The track runs backward between begin and end; past end it is carried on at the same state time. The ring's
    stages are alike, so starting k states on moves every later position by k."""
    inside = (moments >= begin) & (moments <= end)
    if np.count_nonzero(inside) < 8:
        raise measure.MeasureError("too few ring crossings before the probe edge to predict the ring")
    times, places = moments[inside], positions[inside]
    if np.any(np.diff(places) != -1):
        raise measure.MeasureError("the ring did not run backward before the first Start")
    state_time = (times[-1] - times[0]) / (places[0] - places[-1])
    position = places[-1] + 1 - (moment - times[-1]) / state_time
    return int(round(wanted - position)) % tdccode.STATES


def probe_run(vdd):
    """The main deck with one early Start edge and no more, up to the divider's first Stop after start-up.

    It gives the first steady Stop, the reference buffer's delay with the real Start pin, and the ring's
    backward motion, which the main runs repeat exactly up to their first Start because nothing else differs."""
    folder = simulate("tdc_probe", "TDC probe run with the loop's drivers",
                      tdc_body(reference_edge(PROBE_EDGE), 0, PROBE_LIMIT, vdd, first_stop_after=PROBE_GATE),
                      ["tdc.sp"] + DRIVER_LEVELS)
    record = tdcbench.Record(folder / "tdc.txt", vdd)
    starts = record.starts[record.starts > PROBE_EDGE]
    stops = record.stops[record.stops > PROBE_GATE]
    if starts.size == 0:
        raise measure.MeasureError("the probe run gave no Start edge at the pin")
    if stops.size == 0:
        raise measure.MeasureError(f"the divider gave no Stop edge within {PROBE_LIMIT * 1e9:.1f} ns")
    buffer_delay = starts[0] - PROBE_EDGE - CLOCK_EDGE / 2
    return stops[0], buffer_delay, record.moments, record.positions


def read_tdc(folder, ratio, expected_stop, vdd):
    """One run: its record with the start-up edges dropped, Tin at the pins, advances, D and divider delays."""
    record = tdcbench.Record(folder / "tdc.txt", vdd)
    time_axis, (clock,) = spicerun.read_table(folder / "clock.txt", columns=1)
    clock_edges = measure.crossings(time_axis, clock, vdd / 2, "rise")
    stop = first_stop(record.stops, clock_edges)
    if abs(stop - expected_stop) > STOP_TOLERANCE:
        raise measure.MeasureError(f"{folder.name}: the divider's first steady Stop came at {stop * 1e9:.4f} ns, "
                                   f"not at {expected_stop * 1e9:.4f} ns as in the probe run")
    record.starts = record.starts[record.starts > READY]
    record.stops = record.stops[record.stops >= stop - 1e-12]
    keep = record.moments >= TRACK_BEGIN
    record.moments, record.positions = record.moments[keep], record.positions[keep]
    if record.starts.size != TDC_STARTS:
        raise measure.MeasureError(f"{folder.name}: {record.starts.size} Start edges, {TDC_STARTS} expected")
    tins = tdcfit.cycle_tins(record.starts, record.stops, REFERENCE_PERIOD)
    if np.any(np.abs(tins / REFERENCE_PERIOD - ratio) > TIN_TOLERANCE):
        raise measure.MeasureError(f"{folder.name}: Tin/Ts at the pins is {np.mean(tins) / REFERENCE_PERIOD:.4f}, "
                                   f"not {ratio}")
    advances = tdcfit.ring_advances(record.moments, record.positions, record.starts, RING_LEAD)
    decoded = tdccode.decode(record.samples(CAPTURE), strict=True)
    delays = tdcfit.divider_delays(clock_edges, record.stops, RATIO, 1.0 / TARGET)
    say(f"{folder.name}: Tin/Ts {' '.join(f'{value / REFERENCE_PERIOD:.4f}' for value in tins)}, "
        f"states {' '.join(str(value) for value in decoded.states)}, "
        f"D {' '.join(str(int(value)) for value in decoded.differences)}, "
        f"advance {' '.join(f'{value:.3f}' for value in advances)}, divider "
        f"{' '.join(f'{value * 1e12:.1f}' for value in delays)} ps")
    if abs(np.mean(decoded.differences) - np.mean(advances)) > 1.0:
        raise measure.MeasureError(f"{folder.name}: the decoded D and the ring's own advance differ by more than "
                                   "one code")
    point = tdcfit.Point(float(np.mean(tins)), float(np.mean(advances)), float(np.mean(decoded.differences)))
    return record, point, delays


def supply_body(supply):
    """The TDC alone on a shifted supply: one forward stretch and one backward stretch of the ring."""
    start = tdcbench.edge_train([SUPPLY_RUN_START], SUPPLY_RUN_FORWARD + SUPPLY_RUN_BACKWARD / 2, supply)
    stop = tdcbench.edge_train([SUPPLY_RUN_START + SUPPLY_RUN_FORWARD], SUPPLY_RUN_BACKWARD / 2, supply)
    end = SUPPLY_RUN_START + SUPPLY_RUN_FORWARD + SUPPLY_RUN_BACKWARD
    return tdcbench.body(f"{supply:.6f}", start, stop, end, "tdc.txt", supply, TDC_STEP)


def converter_runs(vdd):
    """Both Tin points with the loop's drivers, side by side, then the state time at two supplies."""
    stop_edge, buffer_delay, moments, positions = probe_run(vdd)
    say(f"first steady Stop at {stop_edge * 1e9:.4f} ns, reference buffer {buffer_delay * 1e12:.1f} ps")
    jobs = []
    for ratio in TIN_RATIOS:
        first = stop_edge - ratio * REFERENCE_PERIOD
        if first - buffer_delay - CLOCK_EDGE / 2 < READY:
            raise measure.MeasureError(f"the first Start would come at {first * 1e9:.3f} ns, before the ring is ready")
        state = ring_state_for(moments, positions, TRACK_BEGIN, PROBE_EDGE, first + SAMPLE_DELAY, READABLE_STATE)
        stop_time = first + (TDC_STARTS - 1) * REFERENCE_PERIOD + CAPTURE + 0.1e-9
        body = tdc_body(reference_pulses(first - buffer_delay - CLOCK_EDGE / 2), state, stop_time, vdd)
        jobs.append((ratio, f"tdc_{round(ratio * 100)}", body))
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        futures = [pool.submit(simulate, name, f"TDC at Tin/Ts {ratio} with the loop's drivers", body,
                               ["tdc.sp"] + DRIVER_LEVELS) for ratio, name, body in jobs]
        runs = [read_tdc(future.result(), ratio, stop_edge, vdd) for future, (ratio, _, _) in zip(futures, jobs)]

        # Run the ring at two supplies for the coherent term
        supplies = (vdd * (1 + TDC_SUPPLY_STEP), vdd * (1 - TDC_SUPPLY_STEP))
        futures = [pool.submit(simulate, name, f"TDC at {supply:.4f} V", supply_body(supply), ["tdc.sp"])
                   for name, supply in zip(("tdc_supply_high", "tdc_supply_low"), supplies)]
        states = []
        for future, supply in zip(futures, supplies):
            record = tdcbench.Record(future.result() / "tdc.txt", supply)
            states.append(tdcfit.mean_state_time(*tdcring.run_state_times(record.moments, record.positions)))
    coefficient = tdcfit.supply_coefficient(states[0], states[1], *supplies)
    say(f"state time {states[0] * 1e12:.3f} ps at {supplies[0]:.4f} V, {states[1] * 1e12:.3f} ps at "
        f"{supplies[1]:.4f} V")
    return runs, coefficient


# IRO ring noise
def tdc_netlist():
    path = spicerun.SPICE / "tdc.sp"
    if not path.is_file():
        raise spicerun.SimError(f"missing SPICE level {path}")
    return path.read_text()


def ring_free(vdd):
    """The free-running ring: its state time from every node crossing after the lead, and the kicked stage's
    inputs and output at the noise bias points over its last whole cycle."""
    folder = simulate("ring_free", "IRO ring free-running",
                      ironoise.ring_deck(tdc_netlist(), "", IRO_FREE_END, IRO_STEP, vdd), [])
    time_axis, nodes, current = ironoise.read_ring(folder / "ring.txt", vdd)
    moments, positions = tdcring.ring_track(time_axis, nodes, vdd / 2)
    steady = moments > IRO_LEAD
    if np.count_nonzero(steady) < ironoise.STATES or np.any(np.diff(positions[steady]) != 1):
        raise measure.MeasureError("the ring held forward did not run forward steadily after its lead")
    state_time = np.polyfit(positions[steady], moments[steady], 1)[0]
    period = ironoise.STATES * state_time
    supply = ironoise.supply_current(time_axis, current, IRO_LEAD, time_axis[-1])

    # Take the bias points from the kicked node's last whole cycle
    output = nodes[IRO_KICKED]
    rises = measure.crossings(time_axis, output, vdd / 2, "rise")
    rises = rises[rises + period < time_axis[-1]]
    if rises.size == 0 or rises[-1] < IRO_LEAD:
        raise measure.MeasureError("no whole cycle of the ring's kicked node after the lead")
    near = nodes[(IRO_KICKED - ironoise.NEAR_INPUT) % ironoise.STAGES]
    far = nodes[(IRO_KICKED - ironoise.FAR_INPUT) % ironoise.STAGES]
    phases, near_levels, outputs = stagenoise.bias_points(time_axis, near, output, rises[-1], period,
                                                          IRO_NOISE_POINTS)
    _, far_levels, _ = stagenoise.bias_points(time_axis, far, output, rises[-1], period, IRO_NOISE_POINTS)
    say(f"IRO ring free-running at {1 / period / 1e9:.5f} GHz (state time {state_time * 1e12:.3f} ps), "
        f"{supply * 1e6:.1f} uA from the supply")
    return period, supply, (phases, near_levels, far_levels, outputs)


def ring_kick_plan(period):
    centres = isf.kick_times(IRO_FIRST_KICK, period, IRO_KICKS, IRO_KICK_SPACING)
    charges = isf.alternating_charges(isf.planned_phases(IRO_KICKS), IRO_KICK_CHARGE)
    return centres, charges, centres[-1] + (IRO_KICK_SPACING + 0.5) * period


def ring_kicks(period, vdd):
    """The ring's ISF at its kicked node, from the steps of every node's edges."""
    centres, charges, end = ring_kick_plan(period)
    kick = f"Ikick 0 {ironoise.RING[IRO_KICKED]} {isf.kick_wave(centres, charges)}"
    folder = simulate("ring_kicks", "IRO ring charge kicks", ironoise.ring_deck(tdc_netlist(), kick, end, IRO_STEP,
                                                                                 vdd), [])
    time_axis, nodes, _ = ironoise.read_ring(folder / "ring.txt", vdd)
    series = ironoise.node_edges(time_axis, nodes, vdd / 2)
    steps, residuals = isf.phase_steps(series, centres, period, KICK_SETTLE * period, begin=IRO_LEAD, end=end)
    worst = float(np.max(residuals))
    limit = RESIDUAL_SHARE * float(np.max(np.abs(steps)))
    if worst > limit:
        raise measure.MeasureError(f"the ring's kick fits leave {worst * 1e15:.1f} fs of residual, more than "
                                   f"{limit * 1e15:.1f} fs")
    phases = isf.kick_phases(series[2 * IRO_KICKED], centres, period)
    gap = tdcring.largest_gap(phases, 2 * math.pi)
    if gap > GAP_SHARE * 2 * math.pi / IRO_KICKS:
        raise measure.MeasureError(f"the ring's kicks leave a gap of {gap:.3f} rad in the period")
    values = isf.isf(steps, charges, period)
    say(f"ring ISF from {IRO_KICKS} kicks of {IRO_KICK_CHARGE * 1e15:.1f} fC: rms {isf.rms(phases, values):.4g} "
        f"rad/C, mean {isf.period_mean(phases, values):.4g} rad/C, largest gap {gap:.3f} rad, worst fit residual "
        f"{worst * 1e15:.2f} fs")
    return isf.sorted_by_phase(phases, values)


def ring_noise(bias):
    phases, near, far, outputs = bias
    body = ironoise.noise_deck(tdc_netlist(), near, far, outputs, NOISE_LOW, NOISE_HIGH, NOISE_PER_DECADE,
                               NOISE_ITERATIONS)
    folder = simulate("ring_noise", "IRO ring stage noise at the bias points", body, [])
    white, flicker = ironoise.read_noise(folder, phases.size, NOISE_LOW, NOISE_HIGH)
    bad = stagenoise.outliers(white)
    if bad:
        raise measure.MeasureError(f"ring stage noise: bias points {bad} read more than "
                                   f"{stagenoise.OUTLIER_FACTOR:g} times the median white noise")
    return white, flicker


def ring_runs(vdd):
    """The ring's free run, then its kicks and its stage noise side by side; the fitted noise coefficients."""
    period, supply, bias = ring_free(vdd)
    with concurrent.futures.ThreadPoolExecutor(max_workers=1) as pool:
        noise = pool.submit(ring_noise, bias)
        phases, values = ring_kicks(period, vdd)
        white, flicker = noise.result()
    thermal, flicker_coefficient = ironoise.coefficients(phases, values, bias[0], white, flicker)
    say(f"ring noise: white {thermal:.4g} rad^2 Hz, flicker {flicker_coefficient:.4g} rad^2 Hz^2, "
        f"{ironoise.period_jitter(thermal, 1 / period, REFERENCE_PERIOD) * 1e12:.4f} ps over a reference period")
    return ironoise.RingNoise(period=period, supply=supply, isf_rms=isf.rms(phases, values), thermal=thermal,
                     flicker=flicker_coefficient)


def oscillator_runs(vdd):
    """The 4.0 GHz code with the loop's loads, then the gains, the free-running and kicked transients and the
    stage noise."""
    say("finding the 4.0 GHz code with the loop's loads")
    with SLOTS:
        code = dcotune.find_code(TARGET, dcotune.LOOP_LOADS, dcotune.LOOP_LOAD_LEVELS)
    fine = int(round(code.fine))

    # Run the gains and the free-running oscillator with its DC current steps side by side
    say(f"band, supply and free-running runs at band {code.band} fine {fine}")
    with concurrent.futures.ThreadPoolExecutor(max_workers=1) as pool:
        free_run = pool.submit(simulate, "free", "DCO free-running and DC current steps", free_body(code.band, fine),
                               KICK_LEVELS)
        band_gain, sensitivity = gains(code, vdd)
        free, dc, (noise_phases, inputs, outputs), ring_current = read_free(free_run.result(), vdd)

    # Plan the kicks on the free-running frequency; run the stage noise beside them
    say(f"kick transient with {KICKS} kicks of {KICK_CHARGE * 1e15:.1f} fC; stage noise at {NOISE_POINTS} bias points")
    with concurrent.futures.ThreadPoolExecutor(max_workers=1) as pool:
        noise = pool.submit(stage_noise, code.band, fine, inputs, outputs)
        phases, values = read_kicks(simulate("kicks", "DCO charge kicks", kick_body(code.band, fine, free),
                                             KICK_LEVELS), free, vdd)
        white, flicker, devices = noise.result()
    say(f"flicker from {len(devices)} devices: {', '.join(device.name for device in devices)}")
    oscillator = model.Oscillator(
        frequency=TARGET, band=code.band, fine=code.fine, fine_gain=code.fine_gain, band_gain=band_gain,
        supply_sensitivity=sensitivity, stages=STAGES, isf_phase=phases.tolist(), isf=values.tolist(), isf_dc=dc,
        noise_phase=noise_phases.tolist(), noise_white=list(white), noise_flicker=list(flicker),
        flicker_devices=devices)
    return oscillator, ring_current


def converter_fit(runs, coefficient, ring):
    """State times, path offset, skew, ring noise, divider delay and the TDC's D at Tin/Ts 0.46."""
    points = [point for _, point, _ in runs]
    times = np.array([record.state_times() for record, _, _ in runs])
    forward, backward, offset, scale = tdcfit.fit(points, *times.mean(axis=0), REFERENCE_PERIOD)
    state_time = tdcfit.mean_state_time(forward, backward)
    skew, counts = tdcfit.boundary_skew([(record.moments, record.positions) for record, _, _ in runs], state_time)
    delay = float(np.mean(np.concatenate([delays for _, _, delays in runs])))
    code = float(tdcfit.model_code(TIN_RATIOS[0] * REFERENCE_PERIOD, forward, backward, offset, REFERENCE_PERIOD))
    say(f"ring track {times.mean(axis=0)[0] * 1e12:.3f} / {times.mean(axis=0)[1] * 1e12:.3f} ps, fitted "
        f"{forward * 1e12:.3f} / {backward * 1e12:.3f} ps (scale {scale:.4f}), path offset {offset * 1e12:.2f} ps, "
        f"skew rms {np.std(skew) * 1e12:.3f} ps over {counts.min()} to {counts.max()} crossings a boundary")
    say(f"D at Tin/Ts {TIN_RATIOS[0]}: {code:.4f} from the fit, {points[0].code:.4f} decoded at Tin/Ts "
        f"{points[0].tin / REFERENCE_PERIOD:.4f}")

    # Take the Stop window from the Start-to-sample and Stop-to-turn delays of both runs
    closes = np.concatenate([record.closes_after(record.starts) - record.starts for record, _, _ in runs])
    turns = np.concatenate([record.stop_to_turn(record.stops[record.stops < record.starts[-1]])
                            for record, _, _ in runs])
    window = float(np.mean(closes) - np.mean(turns))
    say(f"Start pin to sample close {np.mean(closes) * 1e12:.2f} ps, Stop pin to backward turn "
        f"{np.mean(turns) * 1e12:.2f} ps, Stop window {window * 1e12:.2f} ps")
    converter = model.Converter(forward_state_time=forward, backward_state_time=backward, path_offset=offset,
                                stop_window=window, skew=skew.tolist(), supply_coefficient=coefficient,
                                ring_thermal=ring.thermal, ring_flicker=ring.flicker)
    return converter, model.Divider(delay=delay), code, scale


def main():
    settings = spicerun.corner()
    vdd = settings["vdd"]
    say(f"block runs at {settings['corner']}, {vdd:.3f} V, {settings['temp']:g} C")
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        tdc = pool.submit(converter_runs, vdd)
        ring_run = pool.submit(ring_runs, vdd)
        oscillator, ring_current = oscillator_runs(vdd)
        runs, coefficient = tdc.result()
        ring = ring_run.result()
    converter, divider, code, scale = converter_fit(runs, coefficient, ring)
    say(f"simulations done after {spicerun.cpu_minutes():.1f} CPU minutes")

    # Build the corner
    state_time = model.converter.state_time(converter)
    kp, ki = model.logic.loop_gains(oscillator.fine_gain, state_time)
    dtarget = model.logic.quantised_target(code)
    words = model.logic.register_words(kp, ki, dtarget)
    logic = model.Logic(ratio=RATIO, kp=words[0], ki=words[1], dtarget=words[2])
    corner = model.Corner(name=settings["corner"], vdd=vdd, reference_period=REFERENCE_PERIOD, oscillator=oscillator,
                          converter=converter, divider=divider, logic=logic)
    model.validate(corner)
    corner.to_json(spicerun.workdir() / "corner.json")
    say(f"corner written to {spicerun.workdir() / 'corner.json'}: Kp {kp:.4f}, Ki {ki:.6f}, Dtarget {dtarget:.4f}")

    # Run the model
    settle = model.loop.settle_time(corner, 0.04)
    jitter = model.noise.jitter(corner)

    # Free-running DCO: the devices' flicker terms and the figure of merit of the ring alone
    terms = model.oscillator.flicker_terms(oscillator)
    total = sum(terms.values())
    say("flicker terms: " + ", ".join(f"{name} {value / total:.1%}" for name, value in
                                      sorted(terms.items(), key=lambda item: -item[1])))
    single_sideband = float(model.oscillator.single_sideband(oscillator, FOM_OFFSET))
    merit = model.oscillator.figure_of_merit(single_sideband, ring_current * vdd, oscillator.frequency, FOM_OFFSET)

    # Deterministic jitter of noiseless runs in lock, with and without the trim's masked cycles and Dtarget steps
    say(f"noiseless runs of {model.loop.JITTER_CYCLES} cycles in lock with the trim on and off")
    trim_on = model.loop.trim_jitter(corner, model.loop.TrimSetting(measure_first=True))
    trim_off = model.loop.trim_jitter(corner, None)

    began = time.time()
    model.loop.replay(corner, model.loop.Start(tin=model.converter.lock_tin(corner) + 0.03 * REFERENCE_PERIOD,
                                               fine_word=model.loop.lock_word(corner)), 24)
    replay = time.time() - began

    spicerun.figure("settle_ns", settle * 1e9)
    spicerun.figure("jitter_ps", jitter["total"] * 1e12)
    for name in model.noise.RANDOM_SOURCES:
        spicerun.figure(f"jitter_{name}_ps", jitter[name] * 1e12)
    spicerun.figure("jitter_without_modulator_ps", jitter["total_without_modulator"] * 1e12)
    spicerun.figure("jitter_code_without_modulator_ps", jitter["code_without_modulator"] * 1e12)
    if "coherent" in jitter:
        spicerun.figure("coherent_ripple_ps", jitter["coherent"] * 1e12)
    spicerun.figure("trim_jitter_on_ps", trim_on * 1e12)
    spicerun.figure("trim_jitter_off_ps", trim_off * 1e12)
    spicerun.figure("replay_s", replay)
    spicerun.figure("fine_gain_pct", oscillator.fine_gain * 100)
    spicerun.figure("band_gain_pct", oscillator.band_gain * 100)
    spicerun.figure("supply_sensitivity", oscillator.supply_sensitivity)
    spicerun.figure("lock_band", oscillator.band)
    spicerun.figure("lock_fine", oscillator.fine)
    spicerun.figure("isf_rms", isf.rms(oscillator.isf_phase, oscillator.isf))
    spicerun.figure("isf_mean", isf.period_mean(oscillator.isf_phase, oscillator.isf))
    spicerun.figure("isf_dc", oscillator.isf_dc)
    spicerun.figure("noise_white_max", max(oscillator.noise_white))
    spicerun.figure("noise_flicker_max", max(oscillator.noise_flicker))
    spicerun.figure("dco_flicker_corner_khz", model.oscillator.flicker_corner(oscillator) / 1e3)
    spicerun.figure("dco_l1mhz_dbc", single_sideband)
    spicerun.figure("dco_ring_current_ma", ring_current * 1e3)
    spicerun.figure("dco_fom_dbc", merit)
    spicerun.figure("tst_forward_ps", converter.forward_state_time * 1e12)
    spicerun.figure("tst_backward_ps", converter.backward_state_time * 1e12)
    spicerun.figure("tst_ps", state_time * 1e12)
    spicerun.figure("tst_scale", scale)
    spicerun.figure("path_offset_ps", converter.path_offset * 1e12)
    spicerun.figure("stop_window_ps", converter.stop_window * 1e12)
    spicerun.figure("skew_rms_ps", float(np.std(converter.skew)) * 1e12)
    spicerun.figure("tst_supply_per_v", converter.supply_coefficient)
    ring_level = ironoise.phase_noise_dbc(ring.thermal, ring.flicker, 1e6)
    spicerun.figure("ring_frequency_ghz", 1 / ring.period / 1e9)
    spicerun.figure("ring_isf_rms", ring.isf_rms)
    spicerun.figure("ring_thermal", ring.thermal)
    spicerun.figure("ring_flicker", ring.flicker)
    spicerun.figure("ring_period_jitter_ps", ironoise.period_jitter(ring.thermal, 1 / ring.period,
                                                                    REFERENCE_PERIOD) * 1e12)
    spicerun.figure("ring_pn_1mhz_dbc", ring_level)
    spicerun.figure("ring_current_ua", ring.supply * 1e6)
    spicerun.figure("ring_fom_dbc", ironoise.figure_of_merit(ring_level, 1 / ring.period, 1e6, ring.supply * vdd))
    spicerun.figure("divider_delay_ps", divider.delay * 1e12)
    spicerun.figure("dtarget", logic.dtarget / 16)
    spicerun.figure("kp", kp)
    spicerun.figure("ki", ki)
    spicerun.figure("cpu_minutes", spicerun.cpu_minutes())


if __name__ == "__main__":
    try:
        main()
    except (spicerun.SimError, measure.MeasureError, dcotune.TuneError, tdccode.TdcCodeError, tdcring.RingError,
            ironoise.RingNoiseError, model.FitError) as error:
        print(f"model: {error}", file=sys.stderr, flush=True)
        sys.exit(1)
