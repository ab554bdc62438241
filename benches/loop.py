#!/usr/bin/env python3
# Closed-loop bench
import concurrent.futures
import dataclasses
import json
import math
import os
import subprocess
import sys
import time

import numpy as np

import model.logic
import model.loop
import model.params
from benchlib import dcotune
from benchlib import loopcycles
from benchlib import measure
from benchlib import spicerun
from benchlib import tdcbench
from benchlib import tdccode
from benchlib import tdcring
from benchlib import trimcycles

REFERENCE_PERIOD = 4e-9
RATIO = 16
TIN_TARGET = 0.46
LOCK_START_ERROR = 0.03
RUN_CYCLES = 24
RESET_RELEASE = 1.0e-9
ALIGN_TIME = 7e-9
CALIBRATION_CYCLES = 5
MAX_STEP = "2p"

# Every loop run takes the analog default trtol of 7, which ngspice lowers to 1 whenever XSPICE devices are
# present, and the settling form's runs take 4 ps steps (60 a DCO period). A 12 ns stretch of the settling run at tt
# took half the CPU time this way and moved its Stop edges by at most 2 ps, no more than the time step itself did.
SETTLING_MAX_STEP = "4p"
LOOP_OPTIONS = "method=trap xtrtol=7"

# A run that stops on a time step too small is run again with the next solver settings. The step run at ff stopped
# so 27 ns in, in a turn counter of the TDC, with 4 ps steps, and again with 4 ps steps and any of trtol 1, gmin,
# rshunt, itl4 or minbreak changed, with 3.5 ps steps, and with the gear method. With 3 ps steps and trtol 7 it ran
# through in 30 minutes, and with the first build's setting, 2 ps steps and the trtol of 1 that ngspice takes with
# XSPICE devices, in 47 minutes, which stays the last resort.
SETTLING_FALLBACKS = (("method=trap xtrtol=7", "3p"), ("method=trap", MAX_STEP))

# At ff the settling run stops so with 4 ps steps in every sign-off (at 33 ns in a TDC tap with the behavioural
# duty bank), a third of a run's CPU time lost, so there it starts with 3 ps steps
SETTLING_FIRST_STEP = {"ff": "3p"}
TRANSISTOR_FALLBACKS = (("method=trap", MAX_STEP),)

# The whole transistor loop runs at the corners where its 24 cycles take at most 30 CPU-minutes, with the solver
# settings that kept its Stop edges within 2 ps of a run with 2 ps steps (doc/notes/loop-primary-form.md)
WHOLE_LOOP_CORNERS = ()

# A loop run shares its core with up to 18 others in a whole sign-off, so it gets more than spicerun's hour
RUN_MINUTES = 140
# The loop bench is the longest of a sign-off, and its runs take a fraction of a core each when every bench runs at
# once, so it asks for a higher scheduling priority, which its ngspice runs inherit. Only root may raise it.
PRIORITY = -5
DIVIDER_DELAY = 25e-12
BEHAVIOURAL_BAND_GAIN = 0.02
TRANSISTOR_RUN_CYCLES = 10
TRANSISTOR_START_ERROR = 0.01
# The logic's cycles over which the lock point's static offset is averaged, after the phase step's tail has decayed
OFFSET_CYCLES = (16, 24)
RUN_WORKERS = 3
TRANSISTOR_LEVELS = ["tdc.sp", "dco.sp", "div.sp", "div4.sp", "spine.sp", "duty_sync.sp", "pll.sp"]
# The behavioural oscillator ignores its duty lines, so the settling form takes the duty bank's behavioural level.
# The bank's transistors would double the settling run's CPU time and change none of its edges (0.0003 ps at tt).
SETTLING_LEVELS = ["tdc.sp", "behav/dco.sp", "behav/div.sp", "behav/div4.sp", "spine.sp", "behav/duty_sync.sp",
                   "pll.sp"]
BEHAVIOURAL_LEVELS = ["behav/tdc.sp", "behav/dco.sp", "behav/div.sp", "behav/div4.sp", "spine.sp",
                      "behav/duty_sync.sp", "pll.sp"]

# The trim's pin, the ring's mode and the TDC's word, recorded in every run with the transistor TDC
TRIM_VECTORS = " v(xpll.stop_mask) v(xpll.xtdc.fwd) " + " ".join(f"v(xpll.{name})" for name in tdcbench.OUTPUTS)
TRIM_COLUMNS = len(TRIM_VECTORS.split())
FINE_BITS = 7
# Time left out either side of a fine line's crossing when the code is averaged
LINE_GUARD = 50e-12

# The control logic's files, in the order of rtl/pll_ctrl.f, and the d_cosim wrapper
RTL = (spicerun.ROOT / "rtl" / "pll_ctrl.f").read_text().split() + ["rtl/cosim/pll_ctrl_cosim.sv"]



@dataclasses.dataclass
class Presets:
    band: int
    fine: float
    dtarget: float
    kp: float
    ki: float
    fine_gain: float
    state_time: float
    path_offset: float
    stop_window: float
    divider_delay: float = DIVIDER_DELAY
    stop_delay: float = DIVIDER_DELAY

    def lock_ratio(self):
        """Tin/Ts where D with the loop's pin drivers meets Dtarget."""
        return 0.5 + self.dtarget * self.state_time / (2 * REFERENCE_PERIOD) - self.path_offset / REFERENCE_PERIOD


def calibration_job(name, ratio, vdd, ring_state=0):
    starts = 0.4e-9 + REFERENCE_PERIOD * np.arange(CALIBRATION_CYCLES)
    body = tdcbench.body(vdd, tdcbench.edge_train(starts, REFERENCE_PERIOD / 2, vdd),
                         tdcbench.edge_train(starts + ratio * REFERENCE_PERIOD, REFERENCE_PERIOD / 4, vdd),
                         starts[-1] + REFERENCE_PERIOD / 2 + 0.2e-9, f"{name}.txt", vdd, MAX_STEP,
                         ring_state=ring_state)
    return name, spicerun.deck(f"TDC at Tin/Ts {ratio}", body, includes=["tdc.sp"])


def decoded_record(name, ratio, vdd):
    """Run the TDC at Tin/Ts ratio and decode its record, from another ring state where the first leaves the turn
    counters' offset unknown."""
    def run(ring_state):
        spicerun.run(*calibration_job(name, ratio, vdd, ring_state))
        return tdcbench.Record(spicerun.workdir() / f"{name}.txt", vdd)

    record, decoded, _ = tdcbench.readable_rerun(run, lambda record: tdccode.decode(record.samples(), strict=True))
    differences = decoded.differences
    print(f"loop: {name}: D = {' '.join(str(int(value)) for value in differences)}", flush=True)
    return record, differences


def path_offset(starts, stops, differences, state_time):
    """Tin seen by the ring minus Tin at the pins, from D = (2 (Tin + offset) - Ts) / Tst over the sampled cycles.

    The i-th difference spans the cycle from the i-th to the next sampled Start, whose Tin runs to the first Stop
    after that Start."""
    starts = np.asarray(starts, dtype=float)[:len(differences)]
    stops = np.asarray(stops, dtype=float)
    if len(differences) == 0 or starts.size < len(differences):
        raise measure.MeasureError("the record holds fewer Start edges than differences")
    tins = []
    for start in starts:
        later = stops[stops > start]
        if later.size == 0:
            raise measure.MeasureError(f"no Stop follows the Start at {start:.4e} s")
        tins.append(later[0] - start)
    return float(np.mean(differences)) * state_time / 2 - float(np.mean(tins)) + REFERENCE_PERIOD / 2


def effective_state_time(forward, backward):
    """The state time of D = (2 Tin - Ts) / Tst: D gains 1/forward + 1/backward codes a second of Tin."""
    if not (forward > 0 and backward > 0):
        raise measure.MeasureError(f"state times {forward:.3e} and {backward:.3e} s must both be positive")
    return 2 / (1 / forward + 1 / backward)


def trimmed_target(state_time, ratio=TIN_TARGET):
    """Dtarget as the trim sets it from Ts/Tst: (2 ratio - 1) Ts / Tst."""
    if not state_time > 0:
        raise measure.MeasureError("the state time must be positive")
    return (2 * ratio - 1) * REFERENCE_PERIOD / state_time


def tdc_calibration(vdd):
    """One TDC run at Tin/Ts 0.46 with the loop's pin drivers: the ring's own forward and backward state
    times, Dtarget as the trim sets it from them, the path offset between the pins and the ring, which sets
    the lock point of the loop runs (and of the model that replays them), and the Stop window at which the
    replay samples the ring."""
    record, differences = decoded_record("tdc_pins_46", TIN_TARGET, vdd)
    forward, backward = record.state_times()
    state_time = effective_state_time(forward, backward)
    offset = path_offset(record.starts, record.stops, differences, state_time)

    # Take the Stop window from every whole cycle after the first
    window = record.stop_window(record.starts[1:], record.stops[record.stops < record.starts[-1]])
    print(f"loop: ring state times {forward * 1e12:.2f} ps forward, {backward * 1e12:.2f} ps backward; "
          f"path offset with the loop's pin drivers {offset * 1e12:.2f} ps; Stop window {window * 1e12:.1f} ps",
          flush=True)
    return trimmed_target(state_time), state_time, offset, window


def fitted_divider_delay(band, fine, vdd):
    """The transistor divider's delay at this corner, to its output for the behavioural divider of the settling
    run and to the Stop pin for the model's replay."""
    fit = spicerun.workdir() / "divider_fit"
    fit.mkdir(parents=True, exist_ok=True)
    spicerun.run("divider_fit", align_deck("divider delay", band, fine, vdd), fit)
    delays = divider_delay(fit, vdd), divider_delay(fit, vdd, pin=True)
    for delay in delays:
        if not 0 < delay < REFERENCE_PERIOD / RATIO:
            raise measure.MeasureError(f"the divider's delay of {delay * 1e12:.1f} ps is not within one DCO period")
    print(f"loop: transistor divider delay {delays[0] * 1e12:.1f} ps to its output, {delays[1] * 1e12:.1f} ps to "
          "the Stop pin", flush=True)
    return delays


def presets_at_corner(vdd, fit_divider):
    """Block measurements at this corner: the 4.0 GHz code, the DCO gain, Dtarget, the TDC state time and, for
    the settling run, the divider's delay.

    The TDC runs side by side with the oscillator's, because the loop bench's block measurements lie on CI's
    longest path."""
    with concurrent.futures.ThreadPoolExecutor(max_workers=1) as pool:
        print("loop: measuring the TDC at Tin/Ts 0.46 with the loop's pin drivers", flush=True)
        tdc = pool.submit(tdc_calibration, vdd)
        print("loop: finding the 4.0 GHz code with the loop's loads", flush=True)
        code = dcotune.find_code(RATIO / REFERENCE_PERIOD, dcotune.LOOP_LOADS, dcotune.LOOP_LOAD_LEVELS)
        delays = fitted_divider_delay(code.band, code.fine, vdd) if fit_divider else (DIVIDER_DELAY, DIVIDER_DELAY)
        dtarget, state_time, offset, window = tdc.result()
    kp, ki = model.logic.loop_gains(code.fine_gain, state_time)
    return Presets(code.band, code.fine, model.logic.quantised_target(dtarget), kp, ki, code.fine_gain, state_time,
                   offset, window, *delays)


def compile_logic(folder, presets, fine):
    """Build the logic for d_cosim with the presets as its register reset values."""
    folder.mkdir(parents=True, exist_ok=True)
    word = int(round(fine * 32))
    if not 0 <= word < 4096:
        raise spicerun.SimError(f"the fine word {fine:.3f} lies outside the fine range")
    kp, ki, dtarget = model.logic.register_words(presets.kp, presets.ki, presets.dtarget)
    slope = model.logic.slope_word(model.logic.nominal_slope(presets.fine_gain, presets.state_time))
    values = {"PRESET_BAND": presets.band, "PRESET_FINE": word, "PRESET_DTARGET": dtarget, "RATIO": RATIO, "KP": kp,
              "KI": ki, "SLOPE": slope, "TRIM_ENABLE": 1}
    command = ["iverilog", "-g2012", "-s", "pll_ctrl_cosim", "-o", str(folder / "pll_ctrl_cosim.vvp")]
    command += [f"-Ppll_ctrl_cosim.{name}={value}" for name, value in values.items()]
    command += [str(spicerun.ROOT / path) for path in RTL]
    done = subprocess.run(command, capture_output=True, text=True)
    if done.returncode != 0:
        raise spicerun.SimError(f"iverilog failed: {done.stderr.strip()[:400]}")
    return values


def behaviour_parameters(presets):
    """The behavioural blocks' constants from this corner's block measurements."""
    return (f".param behaviour_f_lock={RATIO / REFERENCE_PERIOD:.6e} behaviour_band_lock={presets.band} "
            f"behaviour_fine_lock={presets.fine:.4f} behaviour_fine_gain={presets.fine_gain:.6e} "
            f"behaviour_band_gain={BEHAVIOURAL_BAND_GAIN}\n"
            f".param behaviour_ratio={RATIO} behaviour_divider_delay={presets.divider_delay:.3e} "
            f"behaviour_tst={presets.state_time:.6e} behaviour_stop_window={presets.stop_window:.4e}")


def start_conditions(vdd):
    """Initial levels that start the TDC ring with one edge and its latch backward; the DCO starts by itself."""
    tdc = " ".join(f"v(xpll.xtdc.n{index})={0 if index % 2 == 0 else vdd}" for index in range(11))
    return f".ic {tdc} v(xpll.xtdc.xctl.q)=0 v(xpll.xtdc.xctl.q_n)={vdd}"


def code_lines(band, fine, vdd):
    """DC sources on the oscillator's code lines and the divider's ratio, for runs without the logic."""
    lines = [f"Vband{bit} band{bit} 0 {vdd if (band >> bit) & 1 else 0}" for bit in range(6)]
    lines += [f"Vfine{bit} fine{bit} 0 {vdd if (fine >> bit) & 1 else 0}" for bit in range(7)]
    lines += [f"Vratio{bit} ratio{bit} 0 {vdd if (RATIO >> bit) & 1 else 0}" for bit in range(5)]
    return "\n".join(lines)


def align_deck(title, band, fine, vdd):
    """The transistor oscillator, dividers and spine alone, from the same start as the loop, with the logic's
    reset codes."""
    bands = " ".join(f"band{bit}" for bit in range(6))
    fines = " ".join(f"fine{bit}" for bit in range(7))
    ratios = " ".join(f"ratio{bit}" for bit in range(5))
    analysis = f"tran 1p {ALIGN_TIME:.6e} 0 {MAX_STEP} uic"
    body = f"""
Vsupply vdd 0 {{vdd}}
{code_lines(band, int(fine), vdd)}
xdco {bands} {fines} {" ".join(dcotune.duty_names())} clk_spine clk_div vdd 0 dco
* Duty lines at the logic's preset code, as the other code lines
{dcotune.duty_ties("vdd")}
xdiv clk_div {ratios} div_out vdd 0 div
{tdcbench.pin_buffer("div_out", "stop", ground="0")}
xdiv4 clk_div clk_sd vdd 0 div4
xspine clk_spine clk_tile vdd 0 spine
Ctile clk_tile 0 {{50f*cscale}}
.option method=trap
{spicerun.control(analysis, "wrdata align.txt v(clk_div) v(div_out) v(stop)")}
"""
    return spicerun.deck(title, body, includes=dcotune.LOOP_LOAD_LEVELS)


def solver_settings(levels, corner_name=""):
    """The solver settings to try in turn for a loop run at a corner: (options, largest time step)."""
    if "behav/dco.sp" in levels:
        first = (LOOP_OPTIONS, SETTLING_FIRST_STEP.get(corner_name, SETTLING_MAX_STEP))
        return (first,) + tuple(setting for setting in SETTLING_FALLBACKS if setting != first)
    return ((LOOP_OPTIONS, MAX_STEP),) + TRANSISTOR_FALLBACKS


def loop_deck(title, levels, reference_delay, stop_time, vdd, presets, extra_vectors="", setting=None):
    seed = int(os.environ.get("LOOP_SEED", "0") or 0)
    settling_form = "behav/dco.sp" in levels
    extra = behaviour_parameters(presets) if settling_form else ""
    if "tdc.sp" in levels:
        extra += "\n" + start_conditions(vdd)
    options, max_step = setting or solver_settings(levels)[0]
    analysis = f"tran 1p {stop_time:.6e} 0 {max_step} uic"
    body = f"""
Vsupply vdd 0 {{vdd}}
Vreference reference_source 0 pulse(0 {{vdd}} {reference_delay:.6e} 20p 20p {REFERENCE_PERIOD / 2 - 20e-12:.6e} {REFERENCE_PERIOD:.6e})
Rreference reference_source ref {{50*rscale}}
Vreset rst_n 0 pwl(0 {{vdd}} 50p {{vdd}} 70p 0 {RESET_RELEASE:.3e} 0 {RESET_RELEASE + 20e-12:.4e} {{vdd}})
xpll ref rst_n clk_tile vdd 0 pll
Ctile clk_tile 0 {{50f*cscale}}
{extra}
.option {options}
{spicerun.control(analysis, "wrdata edges.txt v(xpll.start) v(xpll.stop) v(xpll.clk_div) i(Vsupply)" + extra_vectors)}
"""
    return spicerun.deck(title, body, includes=levels, mismatch=seed > 0, seed=seed or None)


def edges(folder, vdd, name="edges.txt", columns=4):
    time_axis, values = spicerun.read_table(folder / name, columns=columns)
    level = vdd / 2
    return (measure.crossings(time_axis, values[0], level, "rise"), measure.crossings(time_axis, values[1], level, "rise"),
            measure.crossings(time_axis, values[2], level, "rise"), time_axis, -values[3], values[4:])


def divider_delay(folder, vdd, pin=False):
    """The delay from the counted oscillator edge to the divider's output edge, or with pin set to the Stop pin
    after its buffer, in a run of the blocks alone."""
    time_axis, (dco, output, stop) = spicerun.read_table(folder / "align.txt", columns=3)
    stops = measure.crossings(time_axis, stop if pin else output, vdd / 2, "rise")
    dco_edges = measure.crossings(time_axis, dco, vdd / 2, "rise")
    usable = stops[stops > RESET_RELEASE + 1.5e-9]
    if usable.size == 0:
        raise spicerun.SimError("the divider gave no output edge in its run")
    before = dco_edges[dco_edges < usable[0]]
    if before.size == 0:
        raise spicerun.SimError("no oscillator edge precedes the divider's output edge")
    return usable[0] - before[-1]


def closed_run(name, folder, levels, presets, fine, tin_ratio, cycles, vdd, extra_vectors="", settings=None):
    """A short run of the same deck gives the first Stop edges and the reference buffer's delay; the reference is
    then delayed so that the first Start lies tin_ratio Ts ahead of a Stop, and the loop is run.

    The loop does not act before the third reference edge, so the short run's early Stop edges are the long run's.
    The logic starts from the fine word `fine`, while a behavioural oscillator keeps the lock code of the presets,
    so a word off the lock code starts the run with a frequency error."""
    folder.mkdir(parents=True, exist_ok=True)
    compile_logic(folder, presets, fine)
    probe = 0.5e-9
    settings = settings or solver_settings(levels)
    spicerun.run(f"{name}_align", loop_deck(f"{name} alignment", levels, probe, ALIGN_TIME, vdd, presets,
                                            setting=settings[0]), folder)
    starts, stops, _, _, _, _ = edges(folder, vdd)

    # The buffer's output crosses half the supply once as the deck powers up, before any reference edge
    starts = starts[starts > probe]
    if starts.size == 0:
        raise spicerun.SimError(f"{name}: no Start edge followed the reference in the alignment run")
    buffer_delay = starts[0] - probe
    usable = stops[stops > RESET_RELEASE + 1.5e-9]
    if usable.size == 0:
        raise spicerun.SimError(f"{name}: the divider gave no Stop edge in the alignment run")
    delay = usable[0] - tin_ratio * REFERENCE_PERIOD - buffer_delay
    delay -= REFERENCE_PERIOD * math.floor((delay - 0.2e-9) / REFERENCE_PERIOD)
    stop_time = delay + (cycles + 0.7) * REFERENCE_PERIOD
    began = time.time()
    for attempt, (options, max_step) in enumerate(settings):
        try:
            spicerun.run(name, loop_deck(f"{name} run", levels, delay, stop_time, vdd, presets, extra_vectors,
                                         (options, max_step)), folder, RUN_MINUTES)
            break
        except spicerun.SimError as error:
            if "timestep too small" not in str(error).lower() or attempt == len(settings) - 1:
                raise
            # The sign-off fails a bench whose output carries ngspice's own words for this stop, so they stay out
            following = settings[attempt + 1]
            print(f"loop: {name}: the run stopped on a time step too small ({options}, {max_step} steps); running it "
                  f"again with {following[0]} and {following[1]} steps", flush=True)
    return time.time() - began, stop_time, buffer_delay


def fine_codes(lines, vdd):
    """The fine code on the oscillator's pins at each sample, the first line its least significant bit."""
    if not lines:
        raise measure.MeasureError("no fine-code lines to read")
    return sum((np.asarray(line) > vdd / 2).astype(int) << bit for bit, line in enumerate(lines))


def settled_code_mean(time_axis, lines, vdd, begin, end, guard=LINE_GUARD):
    """Time-weighted mean of the fine code over begin to end, leaving out guard either side of every line's
    crossing. The lines change together at each modulator tick but cross half the supply a few picoseconds apart,
    and the solver crowds its time points about those moments, so a plain mean over the points would count the
    passing codes (127 or 0 at a carry) many times over."""
    time_axis = np.asarray(time_axis, dtype=float)
    if not lines or time_axis.size < 2 or not begin < end:
        raise measure.MeasureError("the fine code needs its lines, a time axis and a window that ends after it begins")
    codes = fine_codes(lines, vdd)
    moments = np.concatenate([measure.crossings(time_axis, line, vdd / 2, "both") for line in lines])
    left, right = time_axis[:-1], time_axis[1:]
    middle = (left + right) / 2
    settled = (middle >= begin) & (middle < end)
    if moments.size:
        nearest = np.min(np.abs(middle[:, None] - moments[None, :]), axis=1)
        settled &= nearest > guard
    weights = (np.minimum(right, end) - np.maximum(left, begin)) * settled
    if not np.sum(weights) > 0:
        raise measure.MeasureError(f"the fine code never settles between {begin:.4e} and {end:.4e} s")
    return float(np.sum(codes[:-1] * weights) / np.sum(weights))


def correction_right(correction, tin_error):
    """1 when the fine code moved against the phase error: a late Stop (Tin long) means a slow oscillator, which
    fewer load capacitors speed up, so the code must fall."""
    if correction == 0 or tin_error == 0:
        return 0
    return int((correction < 0) == (tin_error > 0))


def replay_corner(presets, vdd, name="settling form"):
    """The blocks as the bench measured them, as the model holds them: the oscillator linear in the fine code
    about the 4.0 GHz code with the measured gain (noiseless, so its ISF and noise are placeholders of zero noise),
    the TDC with the state time, path offset and Stop window of the loop's pin drivers, the transistor divider's
    delay to the Stop pin and the logic's words. The behavioural oscillator of the settling form follows the same
    linear law."""
    kp, ki, dtarget = model.logic.register_words(presets.kp, presets.ki, presets.dtarget)
    oscillator = model.params.Oscillator(
        frequency=RATIO / REFERENCE_PERIOD, band=presets.band, fine=presets.fine, fine_gain=presets.fine_gain,
        band_gain=BEHAVIOURAL_BAND_GAIN, supply_sensitivity=1.0, stages=5, isf_phase=[0.0], isf=[1.0], isf_dc=1.0,
        noise_phase=[0.0], noise_white=[0.0], noise_flicker=[0.0])
    converter = model.params.Converter(
        forward_state_time=presets.state_time, backward_state_time=presets.state_time,
        path_offset=presets.path_offset, stop_window=presets.stop_window, skew=[0.0] * 22, supply_coefficient=0.0,
        ring_thermal=0.0, ring_flicker=0.0)
    return model.params.Corner(name=name, vdd=vdd, reference_period=REFERENCE_PERIOD,
                               oscillator=oscillator, converter=converter,
                               divider=model.params.Divider(delay=presets.stop_delay),
                               logic=model.params.Logic(ratio=RATIO, kp=kp, ki=ki, dtarget=dtarget))


def first_cycle(cycles_found, release=RESET_RELEASE + 20e-12):
    """Index of cycle 0 of the logic: the first cycle whose Start follows the reset's release."""
    for index, cycle in enumerate(cycles_found):
        if cycle.start > release:
            return index
    raise measure.MeasureError("no cycle starts after the reset's release")


def model_error(run_tin, model_tin):
    """Largest difference of Tin between a run and the model from the same start, as a share of the run's peak
    response (its largest departure from the first Tin)."""
    run_tin = np.asarray(run_tin, dtype=float)
    model_tin = np.asarray(model_tin, dtype=float)
    if run_tin.size < 2 or run_tin.shape != model_tin.shape:
        raise measure.MeasureError("the run and the model must give Tin for the same cycles, at least two")
    peak = float(np.max(np.abs(run_tin - run_tin[0])))
    if peak <= 0:
        raise measure.MeasureError("the run's Tin never moves, so it holds no response to compare")
    return float(np.max(np.abs(run_tin - model_tin))) / peak


def tin_offset(run_tin, model_tin, first=OFFSET_CYCLES[0], last=OFFSET_CYCLES[1], period=REFERENCE_PERIOD):
    """The static offset of the lock point: the run's Tin less the model's replay with an exact lock point,
    averaged over the logic's cycles first to last (both included), in units of Ts."""
    run_tin = np.asarray(run_tin, dtype=float)
    model_tin = np.asarray(model_tin, dtype=float)
    if run_tin.shape != model_tin.shape or run_tin.ndim != 1:
        raise measure.MeasureError("the run and the model must give Tin for the same cycles")
    if run_tin.size <= last:
        raise measure.MeasureError(f"the run has {run_tin.size} cycles from the logic's cycle 0, too few to average "
                                   f"cycles {first} to {last}")
    gaps = run_tin[first:last + 1] - model_tin[first:last + 1]
    if not np.all(np.isfinite(gaps)):
        raise measure.MeasureError("the run or the model gives a Tin that is not a number")
    return float(np.mean(gaps)) / period


def replay_run(corner, cycles_found, fine):
    """The run's Tin from the logic's cycle 0 and the model's whole replay from the same start state. The replay
    runs the trim as the logic does, so it masks the same Stops."""
    first = first_cycle(cycles_found)
    run_tin = np.array([cycle.stop - cycle.start for cycle in cycles_found[first:]])
    start = model.loop.Start(tin=float(run_tin[0]), fine_word=int(round(fine * 32)))
    return run_tin, model.loop.replay(corner, start, run_tin.size, trim=model.loop.TrimSetting())


def replayed(corner, cycles_found, fine):
    """The run's Tin from the logic's cycle 0 and the model's replay from the same start state, the oscillator's
    frequency at the start word following from the corner's linear law as the behavioural oscillator's does."""
    run_tin, result = replay_run(corner, cycles_found, fine)
    return run_tin, result.tin


def replayed_masks(corner, cycles_found, fine):
    """The cycles, from the logic's cycle 0, whose Stop the model's replay masks."""
    _, result = replay_run(corner, cycles_found, fine)
    return [int(cycle) for cycle in np.flatnonzero(result.masked)]


def trim_figures(name, folder, vdd, presets, found, columns):
    """Print the cycles whose Stop met stop_mask in a run, whether the ring kept its mode through them, and their D
    against Ts/Tst; return the masked cycles, numbered from the logic's cycle 0, and the count of cycles judged."""
    time_axis, values = spicerun.read_table(folder / "edges.txt", columns=columns)
    lines = values[-TRIM_COLUMNS:]
    rows = trimcycles.trim_cycles(time_axis, found, lines[0], lines[1], lines[2:], vdd, first_cycle(found))
    masked = [row for row in rows if row.masked]
    ts_over_tst = REFERENCE_PERIOD / presets.state_time
    print(f"loop: {name} run, trim by cycle from the logic's cycle 0 (masked/ring kept forward/D): "
          + " ".join(f"{row.index}:{int(row.masked)}/{int(row.mode_kept)}/{row.d}" for row in rows)
          + f"; Ts/Tst {ts_over_tst:.1f} codes", flush=True)
    spicerun.figure(f"{name}_masked_cycles", len(masked))
    spicerun.figure(f"{name}_masked_first_cycle", masked[0].index if masked else -1)
    spicerun.figure(f"{name}_masked_mode_kept", sum(row.mode_kept for row in masked))
    spicerun.figure(f"{name}_unmasked_mode_kept", sum(row.mode_kept for row in rows if not row.masked))
    if masked:
        spicerun.figure(f"{name}_masked_d_codes", masked[0].d)
        spicerun.figure(f"{name}_masked_d_less_ts_tst", masked[0].d - ts_over_tst)
    return [row.index for row in masked], len(rows)


def raise_priority(priority=PRIORITY):
    """Raise this process's scheduling priority; say so, or say why not."""
    try:
        os.setpriority(os.PRIO_PROCESS, 0, priority)
    except PermissionError:
        print(f"loop: runs at the default scheduling priority, as only root may raise it to {priority}", flush=True)
        return False
    print(f"loop: runs at a scheduling priority of {os.getpriority(os.PRIO_PROCESS, 0)}", flush=True)
    return True


def run_form(corner_name, asked=""):
    """The loop runs' form at a corner: "whole" where the 24 whole-transistor cycles fit 30 CPU-minutes, else
    "two-run"; make loop may ask for either form to measure it."""
    if asked not in ("", "whole", "two-run"):
        raise measure.MeasureError(f"LOOP_FORM is {asked!r}, not whole or two-run")
    return asked or ("whole" if corner_name in WHOLE_LOOP_CORNERS else "two-run")


def frequency_steps(text):
    """The step runs' frequency steps, from a list of percentages such as "0.5 1" (commas allowed)."""
    steps = []
    for item in text.replace(",", " ").split():
        try:
            value = float(item)
        except ValueError as error:
            raise measure.MeasureError(f"LOOP_STEPS holds {item!r}, not a percentage") from error
        if not 0 < value <= 5:
            raise measure.MeasureError(f"a step of {value} % lies outside 0 to 5 %")
        steps.append(value / 100)
    if len(set(steps)) != len(steps):
        raise measure.MeasureError(f"LOOP_STEPS repeats a step: {text!r}")
    return steps


def step_name(step):
    return "step_" + f"{step * 100:g}".replace(".", "p")


def correction_window(found, first, count=TRANSISTOR_RUN_CYCLES):
    """The cycles that judge the correction's sign: ten from the logic's cycle 0, as in the ten-cycle run."""
    window = found[first:first + count]
    if len(window) < 3:
        raise measure.MeasureError(f"the run has {len(window)} cycles after the reset's release, fewer than 3")
    return window


def transistor_figures(folder, vdd, presets, tail, window, start_error, columns):
    """Tin/Ts, count and power over the tail, and the fine code's correction over the window, of a run on
    transistors alone."""
    _, _, _, time_axis, current, lines = edges(folder, vdd, columns=columns)
    ratios = [cycle.tin_ratio for cycle in tail]
    end = window[-1].stop if window[-1] is not tail[-1] else time_axis[-1]
    correction = settled_code_mean(time_axis, lines[:FINE_BITS], vdd, window[2].start, end) - presets.fine
    power = measure.average_power(time_axis, current, vdd, tail[0].start, tail[-1].start + REFERENCE_PERIOD)
    spicerun.figure("tin_ratio_min", min(ratios))
    spicerun.figure("tin_ratio_max", max(ratios))
    spicerun.figure("power_mw", power * 1e3)
    spicerun.figure("transistor_counted_cycles", sum(cycle.count == RATIO for cycle in tail))
    spicerun.figure("transistor_correction_codes", correction)
    spicerun.figure("transistor_correction_right", correction_right(correction, start_error))


def main():
    raise_priority()
    corner = spicerun.corner()
    vdd = corner["vdd"]
    folder = spicerun.workdir()
    behavioural = os.environ.get("LOOP_BLOCKS", "") == "behavioural"
    whole = not behavioural and run_form(corner["corner"], os.environ.get("LOOP_FORM", "")) == "whole"
    steps = [] if behavioural else frequency_steps(os.environ.get("LOOP_STEPS", ""))
    form = "behavioural" if behavioural else "whole transistor loop" if whole else "two-run form"
    print(f"loop: {'behavioural' if behavioural else 'transistor'} blocks at {corner['corner']}, {form}", flush=True)
    presets = presets_at_corner(vdd, fit_divider=not behavioural)
    print(f"loop: presets band {presets.band}, fine {presets.fine:.3f}, Dtarget {presets.dtarget:.4f}, "
          f"Tst {presets.state_time * 1e12:.2f} ps, Kp {presets.kp:.4f}, Ki {presets.ki:.5f}", flush=True)
    blocks_cpu = spicerun.cpu_minutes() * 60
    spicerun.figure("block_cpu_s", blocks_cpu)
    fine_vectors = " " + " ".join(f"v(xpll.fine{bit})" for bit in range(7))
    lock_start = TIN_TARGET + LOCK_START_ERROR

    # Choose the runs: the whole transistor loop where its 24 cycles fit 30 CPU-minutes, else the settling run
    # and ten cycles on transistors alone. Frequency steps and another form are asked for by make loop, never by CI.
    if behavioural:
        runs = {"settling": (BEHAVIOURAL_LEVELS, lock_start, RUN_CYCLES, presets.fine, "", None)}
    elif whole:
        runs = {"whole": (TRANSISTOR_LEVELS, lock_start, RUN_CYCLES, presets.fine, fine_vectors, None)}
    else:
        runs = {"settling": (SETTLING_LEVELS, lock_start, RUN_CYCLES, presets.fine, "", None),
                "transistor": (TRANSISTOR_LEVELS, TIN_TARGET + TRANSISTOR_START_ERROR, TRANSISTOR_RUN_CYCLES,
                               presets.fine, fine_vectors, None)}
    phase_run = "whole" if whole else "settling"
    if not behavioural:
        runs = {name: run[:4] + (run[4] + TRIM_VECTORS,) + run[5:] for name, run in runs.items()}
    for step in steps:
        runs[step_name(step)] = (SETTLING_LEVELS, presets.lock_ratio(), RUN_CYCLES, presets.fine + step / presets.fine_gain,
                                 TRIM_VECTORS, None)
    print(f"loop: runs {', '.join(runs)} ({min(len(runs), RUN_WORKERS)} at a time); "
          + (f"the step runs start at Tin/Ts {presets.lock_ratio():.4f}" if steps else
             "no frequency step runs (LOOP_STEPS is empty; make loop asks for them)"), flush=True)
    with concurrent.futures.ThreadPoolExecutor(max_workers=min(len(runs), RUN_WORKERS)) as pool:
        futures = {name: pool.submit(closed_run, name, folder / name, levels, presets, fine, ratio, cycles, vdd,
                                     vectors, settings or solver_settings(levels, corner["corner"]))
                   for name, (levels, ratio, cycles, fine, vectors, settings) in runs.items()}
        outcome = {name: future.result() for name, future in futures.items()}
    runs_cpu = spicerun.cpu_minutes() * 60 - blocks_cpu

    report = {}
    found_by_run = {}
    masked_by_run = {}
    for name, (_, _, _, _, vectors, _) in runs.items():
        starts, stops, dco, _, _, _ = edges(folder / name, vdd, columns=4 + len(vectors.split()))
        found = found_by_run[name] = loopcycles.cycles(starts, stops, dco, REFERENCE_PERIOD)
        report[name] = [dataclasses.asdict(cycle) for cycle in found]
        seconds, stop_time, buffer_delay = outcome[name]
        print(f"loop: {name} run took {seconds:.0f} s for {stop_time * 1e9:.1f} ns; reference buffer delay "
              f"{buffer_delay * 1e12:.1f} ps; Tin/Ts and count by cycle: "
              + " ".join(f"{cycle.tin_ratio:.4f}/{cycle.count}" for cycle in found), flush=True)
        if TRIM_VECTORS in vectors:
            masked_by_run[name] = trim_figures(name, folder / name, vdd, presets, found, 4 + len(vectors.split()))
    (folder / "cycles.json").write_text(json.dumps({"presets": dataclasses.asdict(presets), "form": form,
                                                    "runs": report}, indent=1))

    # Lock and the lock point: the last ten cycles of the run that holds the phase step
    tail, settled = loopcycles.locked(found_by_run[phase_run], RATIO, TIN_TARGET)
    spicerun.figure("lock_cycles", len(settled))
    spicerun.figure("tin_ratio_mean", float(np.mean([cycle.tin_ratio for cycle in tail])))
    if behavioural:
        ratios = [cycle.tin_ratio for cycle in tail]
        spicerun.figure("tin_ratio_min", min(ratios))
        spicerun.figure("tin_ratio_max", max(ratios))
        spicerun.figure("cpu_minutes", spicerun.cpu_minutes())
        return

    # Model agreement: the run that holds the phase step, replayed in the model from its start state and with
    # the blocks as measured above; the step runs are replayed alike and print their own figures
    replay = replay_corner(presets, vdd, "whole transistor loop" if whole else "settling form")
    for name in [phase_run] + [step_name(step) for step in steps]:
        began = time.perf_counter()
        run_tin, model_tin = replayed(replay, found_by_run[name], runs[name][3])
        seconds = time.perf_counter() - began
        error = model_error(run_tin, model_tin)
        print(f"loop: {name} run against the model's replay ({seconds:.2f} s), Tin in ps by cycle: "
              + " ".join(f"{run * 1e12:.1f}/{modelled * 1e12:.1f}" for run, modelled in zip(run_tin, model_tin)),
              flush=True)
        label = "lock" if name == "settling" else name
        run_masked, judged = masked_by_run[name]
        model_masked = [cycle for cycle in replayed_masks(replay, found_by_run[name], runs[name][3]) if cycle < judged]
        print(f"loop: {name} run masked cycles {run_masked}, the model's replay {model_masked}", flush=True)
        spicerun.figure(f"model_masked_match_{label}", int(run_masked == model_masked))
        spicerun.figure(f"model_error_{label}_pct", error * 100)
        if name == phase_run:
            spicerun.figure("model_error_pct", error * 100)
    spicerun.figure("lock_ratio_predicted", presets.lock_ratio())
    spicerun.figure("stop_window_ps", presets.stop_window * 1e12)

    # Lock point: the run that holds the phase step against the model's replay with an exact lock point, no
    # path offset and Dtarget as the trim sets it
    exact = replay_corner(dataclasses.replace(presets, path_offset=0.0), vdd, "exact lock point")
    run_tin, model_tin = replayed(exact, found_by_run[phase_run], runs[phase_run][3])
    offset = tin_offset(run_tin, model_tin)
    first, last = OFFSET_CYCLES
    print(f"loop: {phase_run} run against the model with an exact lock point, cycles {first} to {last}, Tin/Ts: "
          + " ".join(f"{run / REFERENCE_PERIOD:.4f}/{modelled / REFERENCE_PERIOD:.4f}"
                     for run, modelled in zip(run_tin[first:last + 1], model_tin[first:last + 1])), flush=True)
    spicerun.figure("tin_offset", offset)

    # Count, correction, Tin/Ts and power on transistors alone
    if whole:
        found = found_by_run["whole"]
        window = correction_window(found, first_cycle(found))
        transistor_figures(folder / "whole", vdd, presets, tail, window, LOCK_START_ERROR,
                           4 + len(runs["whole"][4].split()))
        spicerun.figure("transistor_locked_cycles", len(settled))
    else:
        columns = 4 + len(runs["transistor"][4].split())
        starts, stops, dco, _, _, _ = edges(folder / "transistor", vdd, columns=columns)
        tail, good = loopcycles.locked(loopcycles.cycles(starts, stops, dco, REFERENCE_PERIOD), RATIO, TIN_TARGET,
                                       last=TRANSISTOR_RUN_CYCLES)
        transistor_figures(folder / "transistor", vdd, presets, tail, tail, TRANSISTOR_START_ERROR, columns)
        spicerun.figure("transistor_locked_cycles", len(good))
    spicerun.figure("runs_cpu_s", runs_cpu)
    for name, (seconds, stop_time, _) in outcome.items():
        spicerun.figure(f"{name}_s_per_cycle", seconds * REFERENCE_PERIOD / stop_time)
    if whole:
        spicerun.figure("whole_cpu_s_per_cycle", runs_cpu * REFERENCE_PERIOD / outcome["whole"][1])
    spicerun.figure("cpu_minutes", spicerun.cpu_minutes())


if __name__ == "__main__":
    try:
        main()
    except (spicerun.SimError, measure.MeasureError, tdccode.TdcCodeError, tdcring.RingError, dcotune.TuneError) as error:
        print(f"loop: {error}", file=sys.stderr)
        sys.exit(1)
