#!/usr/bin/env python3
# Spine duty cycle bench
import concurrent.futures
import os
import re
import sys
import time
from pathlib import Path

import numpy as np

from benchlib import dccdetect
from benchlib import dcotune
from benchlib import dutycurve
from benchlib import measure
from benchlib import spicerun
from model import duty as duty_search

TARGETS = (4.0e9, 2.0e9)
# Seeds in the sign-off, raised by SPINE_SEEDS for the recorded 20-seed run outside it
SEED_VARIABLE = "SPINE_SEEDS"
DEFAULT_SEEDS = 10
# The ring starts from its .ic, so the duty is read only after ten whole periods
SETTLE_PERIODS = 10
MEASURED_PERIODS = 8
# A final run starts from the node voltages at the end of its seed's open run and steps the duty code at once;
# the adjuster settles within one period of a step, and the curve waits as long after each of its steps
FINAL_WAIT_PERIODS = 3
# Periods after the last measured one, for a ring slower than its target (a seed has run 3.6 % slow)
SPARE_PERIODS = 1.5
# A final run keeps its open run's period and phase, so its end is set from them. The tile lags the spine input
# by up to a third of a period (ss, 4.0 GHz), and a code step moves an edge by far less than a tenth.
FINAL_SPARE_PERIODS = 0.5
STATE_FILE = "state.raw"
# Nodes held by a source, which take no initial condition
HELD_NODES = ("vdd_dco", "vdd_spine")
SURVEY_BANDS = (0, 16, 32, 48, 63)
# The ring starts from its .ic and gives its first rising edge within this many periods
FIRST_EDGE_PERIODS = 0.8
# The detector's threshold moved by 0.03 to 0.04 % between 4.0 and 2.0 GHz without mismatch, so each seed's
# threshold is taken once, at this frequency, and serves both
THRESHOLD_FREQUENCY = 4.0e9
DUTY_CODE = duty_search.FIRST_TRIAL
# Codes of the nominal curve; the first is read after the ring's settling periods. Every seed's search so far
# has stayed between 24 and 40, so the whole curve is read only for a frequency at which some seed's search
# passes them.
CURVE_CODES = (32, 24, 40)
WHOLE_CURVE_CODES = (32, 0, 16, 24, 40, 48, 63)
WORKERS = 2
# Time steps a period at each target, 2.5 ps at both. The spine's edges take as long at either frequency, and at
# 2.0 GHz a 5 ps step moved a seed's duty by 0.10 % and a 4 ps step by 0.05 %.
STEPS_PER_PERIOD = {4.0e9: 100, 2.0e9: 200}
TILE_FARADS = "50f"
DIVIDER_FARADS = "4f"
NODES = ["clk_in", "rep1_in", "rep1_out", "rep2_in", "rep2_out", "rep3_in", "rep3_out", "rep4_in", "clk_tile"]
REPEATER_INPUTS = ["rep1_in", "rep2_in", "rep3_in", "rep4_in"]
SEGMENTS = [("clk_in", "rep1_in"), ("rep1_out", "rep2_in"), ("rep2_out", "rep3_in"), ("rep3_out", "rep4_in")]
LEVELS = ["dco.sp", "spine.sp"]


class DutyError(measure.MeasureError):
    pass


def seed_list(environment=None):
    """Seeds 1 to N, N from SPINE_SEEDS (default 10); two or more, so that a sigma exists."""
    environment = os.environ if environment is None else environment
    text = environment.get(SEED_VARIABLE, "").strip()
    if not text:
        return range(1, DEFAULT_SEEDS + 1)
    if not text.isdigit() or int(text) < 2:
        raise DutyError(f"{SEED_VARIABLE}={text!r} is not a whole count of two or more seeds")
    return range(1, int(text) + 1)


def duty_bounds(duties):
    """Low, high and mean duty in % over frequencies, from {frequency: [duty of each seed]}.

    At each frequency the low bound is mean - 3 sigma, or the worst seed if it lies lower, and the high
    bound likewise; the figures are the worst over the frequencies.
    """
    if not duties:
        raise DutyError("no duty cycles to judge")
    lows, highs, means = [], [], []
    for frequency, values in duties.items():
        values = np.asarray(values, dtype=float)
        if values.ndim != 1 or values.size < 2:
            raise DutyError(f"at {frequency / 1e9:g} GHz fewer than two seeds")
        if not np.all(np.isfinite(values)) or np.any(values <= 0) or np.any(values >= 100):
            raise DutyError(f"at {frequency / 1e9:g} GHz a duty cycle is not a percentage")
        mean, sigma = float(np.mean(values)), float(np.std(values, ddof=1))
        lows.append(min(mean - 3 * sigma, float(values.min())))
        highs.append(max(mean + 3 * sigma, float(values.max())))
        means.append(mean)
    return min(lows), max(highs), float(np.mean(means))


def worst_slew(slews):
    """Largest 20-80 % slew and the node it was seen at, from {node: [slews]}."""
    worst, where = -1.0, None
    for node, values in slews.items():
        values = np.asarray(values, dtype=float)
        if values.size == 0 or not np.all(np.isfinite(values)) or np.any(values <= 0):
            raise DutyError(f"no valid slew at {node}")
        if values.max() > worst:
            worst, where = float(values.max()), node
    if where is None:
        raise DutyError("no slews to judge")
    return worst, where


def seeded_header(folder):
    """The corner header without its seed line, so that a deck's own .option seed takes effect.

    ngspice keeps the first seed option it reads and ignores later ones, so a seed placed after the
    sign-off header would give every deck the same offsets.
    """
    header = spicerun.environment_file("SIGNOFF_HEADER")
    text = header.read_text()
    kept = re.sub(r"(?im)^\s*\.options?\s+seed\s*=\s*\S+\s*$", "", text)
    path = Path(folder) / "header_unseeded.spice"
    path.write_text(kept)
    return header, path


def make_deck(title, body, seed, folder):
    header, unseeded = seeded_header(folder)
    text = spicerun.deck(title, body, includes=LEVELS, mismatch=seed is not None, seed=seed)
    return text.replace(f".include {header}", f".include {unseeded}", 1)


def check_levels():
    """Fail before any run when a SPICE level or a cell that the bench drives is missing."""
    for name in LEVELS:
        if not (spicerun.SPICE / name).is_file():
            raise spicerun.SimError(f"missing SPICE level {spicerun.SPICE / name}: the spine is driven by the DCO alone")
    cells = spicerun.environment_file("SIGNOFF_NETLIST").read_text().lower()
    for cell in ("dcc_adjust", "spine_driver", "spine_rep", "dcc_detect"):
        if f".subckt {cell} " not in cells:
            raise spicerun.SimError(f"the sign-off netlist holds no cell {cell}")


def dco_source(band, fine, duty=DUTY_CODE, state=None):
    """DCO with its code lines tied, started from the ring's .ic or, given a state, from those node voltages."""
    lines = []
    for name, bit in zip(dcotune.line_names(), dcotune.code_bits(band, fine)):
        lines.append(f"R{name} {name} {'vdd_dco' if bit else '0'} {{{dcotune.CODE_OHMS}*rscale}}")
    lines.append(dcotune.duty_ties("vdd_dco", code=duty))
    start = ".ic v(xdco.ring1)=0 v(xdco.ring2)={vdd} v(xdco.ring3)=0 v(xdco.ring4)={vdd}"
    if state is not None:
        start = initial_conditions(state, duty)
    return f"""
Vdco vdd_dco 0 {{vdd}}
xdco {dcotune.dco_ports()} clk_in clk_div vdd_dco 0 dco
Cdivider clk_div 0 {{{DIVIDER_FARADS}*cscale}}
{chr(10).join(lines)}
{start}
"""


def initial_conditions(state, duty):
    """.ic lines that start a run from saved node voltages, with the duty lines already at the new code."""
    if not state:
        raise DutyError("no node voltages to start from")
    levels = dict(zip(dcotune.duty_names(), dcotune.duty_bits(duty)))
    lines = [".ic"]
    for node, volts in state.items():
        if node in HELD_NODES:
            continue
        if node in levels:
            lines.append(f"+ v({node})={{{levels[node]}*vdd}}")
        else:
            lines.append(f"+ v({node})={volts:.12g}")
    return "\n".join(lines)


def read_state(path):
    """Node voltages at the last point of an ngspice binary raw file, by node name.

    Device-internal nodes (named with #) are left out, because .ic cannot reach them."""
    path = Path(path)
    if not path.is_file():
        raise spicerun.SimError(f"missing state file {path}")
    raw = path.read_bytes()
    marker = raw.find(b"Binary:\n")
    if marker < 0:
        raise DutyError(f"{path} is not a binary raw file")
    header = raw[:marker].decode(errors="replace")
    counts = [re.search(rf"No. {key}:\s*(\d+)", header) for key in ("Variables", "Points")]
    if None in counts or "Variables:\n" not in header:
        raise DutyError(f"{path} has no variable or point count")
    variables, points = (int(count[1]) for count in counts)
    rows = [line.split("\t") for line in header.split("Variables:\n", 1)[1].splitlines() if line.strip()]
    body = raw[marker + 8:]
    if len(body) % 8:
        raise DutyError(f"{path} ends inside a value")
    data = np.frombuffer(body, dtype="<f8")
    if len(rows) != variables or data.size != variables * points or points < 1:
        raise DutyError(f"{path} holds {data.size} values, not {points} points of {variables} variables")
    last = data[-variables:]
    state = {}
    for row, value in zip(rows, last):
        if len(row) < 4 or row[3] != "voltage" or "#" in row[2]:
            continue
        match = re.fullmatch(r"v\((.+)\)", row[2])
        if match is None or not np.isfinite(value):
            raise DutyError(f"{path}: unreadable node {row[2]}")
        state[match[1]] = float(value)
    if not state:
        raise DutyError(f"{path} holds no node voltages")
    return state


def body(source, stop, max_step="1p", keep_state=False):
    probes = " ".join(f"v({node})" if node in ("clk_in", "clk_tile") else f"v(xspine.{node})" for node in NODES)
    commands = [f"tran {max_step} {stop:.4e} 0 {max_step} uic", f"wrdata spine.txt {probes} i(Vspine)"]
    if keep_state:
        commands.append(f"write {STATE_FILE}")
    return f"""
{source}
Vspine vdd_spine 0 {{vdd}}
xspine clk_in clk_tile vdd_spine 0 spine
Ctile clk_tile 0 {{{TILE_FARADS}*cscale}}
.option method=trap
{spicerun.control(*commands)}
"""


def analyse(path, vdd, settle=SETTLE_PERIODS):
    """Duty, swing, slew and power over the whole periods after the first settle ones."""
    time_axis, waves = spicerun.read_table(path, columns=len(NODES) + 1)
    *nodes, current = waves
    edges = measure.crossings(time_axis, nodes[0], 0.5 * vdd, "rise")
    if edges.size < settle + MEASURED_PERIODS + 1:
        raise DutyError(f"{path}: only {edges.size} rising edges at the spine input")
    start = edges[settle]
    found = {"frequency": MEASURED_PERIODS / (edges[settle + MEASURED_PERIODS] - start)}
    for node, wave in zip(NODES, nodes):
        later = time_axis >= start
        found[node] = dict(
            swing=measure.swing(time_axis, wave, start=start),
            slew=max(measure.slews(time_axis[later], wave[later], 0.2 * vdd, 0.8 * vdd, "rise").max(),
                     measure.slews(time_axis[later], wave[later], 0.2 * vdd, 0.8 * vdd, "fall").max()))
    for node in ("clk_in", "clk_tile"):
        wave = nodes[NODES.index(node)]
        found[node]["duty"] = 100.0 * measure.duty(time_axis, wave, 0.5 * vdd, start=start,
                                                   minimum_periods=MEASURED_PERIODS)
    stop = start + MEASURED_PERIODS / found["frequency"]
    found["last_rise"] = float(edges[-1])
    found["power"] = measure.average_power(time_axis, -current, vdd, start, stop)
    rises = {node: measure.crossings(time_axis, wave, 0.5 * vdd, "rise") for node, wave in zip(NODES, nodes)}
    found["segment_delays"] = segment_delays(rises, start)
    return found


def segment_delays(rises, start):
    """Delay through each wire segment, from its driver's rising edge to the repeater input's."""
    delays = []
    for driver, end in SEGMENTS:
        begin = np.asarray(rises[driver])
        begin = begin[begin >= start]
        if begin.size == 0:
            raise DutyError(f"no rising edge at {driver} after the settling periods")
        later = np.asarray(rises[end])
        later = later[later >= begin[0]]
        if later.size == 0:
            raise DutyError(f"no rising edge at {end} after its driver's")
        delays.append(float(later[0] - begin[0]))
    return delays


def find_codes(targets=TARGETS):
    """Band and fine code for each target: a survey of bands at mid code, then two fine codes each."""
    survey = dcotune.sweep("code_survey", [(band, dcotune.MID_CODE) for band in SURVEY_BANDS])
    frequencies = [frequency for frequency, _ in survey]
    print("spine: survey " + ", ".join(f"band {band} {frequency / 1e9:.3f} GHz"
                                       for band, frequency in zip(SURVEY_BANDS, frequencies)), flush=True)
    bands = {target: int(np.clip(round(dcotune.band_estimate(SURVEY_BANDS, frequencies, target)), 0, dcotune.BANDS - 1))
             for target in targets}
    codes = [(bands[target], code) for target in targets for code in dcotune.SURVEY_CODES]
    found = dict(zip(codes, (frequency for frequency, _ in dcotune.sweep("code_fine", codes))))
    chosen = {}
    for target in targets:
        pair = [found[(bands[target], code)] for code in dcotune.SURVEY_CODES]
        fine = dcotune.code_for(dcotune.SURVEY_CODES, pair, target)
        chosen[target] = (bands[target], int(np.clip(round(fine), 0, dcotune.FINE_CODES - 1)))
    return chosen


def seed_curve(codes, nominal, open_duty, open_code=DUTY_CODE):
    """Duty of a mismatched chain at every code from the lowest read code to the highest, NaN beyond them: the
    nominal curve, interpolated between its codes, moved by the seed's own offset at the open-loop code."""
    codes = np.asarray(codes, dtype=float)
    nominal = np.asarray(nominal, dtype=float)
    if codes.size < 2 or codes.shape != nominal.shape:
        raise DutyError("the nominal curve needs two or more codes, each with its duty")
    order = np.argsort(codes)
    codes, nominal = codes[order], nominal[order]
    if not (np.all(np.isfinite(nominal)) and np.isfinite(open_duty)):
        raise DutyError("a duty of the curve is not finite")
    if np.any(np.diff(codes) <= 0) or np.any(np.diff(nominal) <= 0):
        raise DutyError("the nominal duty does not rise with the code")
    if codes[0] < 0 or codes[-1] > duty_search.CODE_MAX or not codes[0] <= open_code <= codes[-1]:
        raise DutyError(f"the nominal curve must lie within the codes and include code {open_code}")
    shift = open_duty - float(np.interp(open_code, codes, nominal))
    every = np.arange(duty_search.CODE_MAX + 1)
    curve = np.interp(every, codes, nominal) + shift
    curve[(every < codes[0]) | (every > codes[-1])] = np.nan
    return curve


class _Unread(Exception):
    pass


def settled_code(curve, threshold):
    """The code that the logic's search settles on, dcc_high being a duty above the detector's threshold, or None
    when the search visits a code beyond the read span whose answer the span does not give.

    The adjuster's duty rises with its code, so below the span dcc_high is low when it is low at the lowest read
    code, and above the span high when it is high at the highest."""
    curve = np.asarray(curve, dtype=float)
    if curve.shape != (duty_search.CODE_MAX + 1,):
        raise DutyError("the duty curve must give a duty or NaN at every code")
    read = np.flatnonzero(np.isfinite(curve))
    if read.size < 2 or np.any(np.diff(read) != 1) or np.any(np.isinf(curve)):
        raise DutyError("the duty curve must be finite over one span of two or more codes")
    if not np.isfinite(threshold) or not 0 < threshold < 100:
        raise DutyError("the detector's threshold is not a percentage")
    lowest, highest = read[0], read[-1]

    def high_at(code):
        if code < lowest:
            if curve[lowest] > threshold:
                raise _Unread
            return False
        if code > highest:
            if curve[highest] <= threshold:
                raise _Unread
            return True
        return curve[code] > threshold

    try:
        return duty_search.search_result(high_at)
    except _Unread:
        return None


def search(target, curve, opened, detected, seeds):
    """Settled code of each seed at a target from a nominal curve, None where the search passes the curve's codes."""
    print(f"spine: nominal {tag(target)} at clk_tile: " +
          ", ".join(f"code {code} {duty:.2f} %" for code, duty in sorted(zip(curve.codes, curve.tile))), flush=True)
    found = {}
    for seed in seeds:
        seed_duty = seed_curve(curve.codes, curve.tile, opened[(target, seed)]["clk_tile"]["duty"])
        found[(target, seed)] = settled_code(seed_duty, detected[seed])
    return found


def tag(target):
    return f"{target / 1e9:.0f}ghz"


def steps_per_period(target):
    if target not in STEPS_PER_PERIOD:
        raise DutyError(f"no time step is set for {target / 1e9:g} GHz")
    return STEPS_PER_PERIOD[target]


def max_step(target):
    """Largest time step of a chain run at a target frequency, as a SPICE value."""
    return f"{1e12 / (target * steps_per_period(target)):.4g}p"


def final_stop(first_edge, frequency):
    """End of a final run: its first rising edge, the wait and the measured periods, and the spare."""
    period = 1.0 / frequency if frequency > 0 else np.inf
    if not (np.isfinite(period) and 0 <= first_edge <= period):
        raise DutyError("the open run gives no period and first edge for its final run")
    return first_edge + (FINAL_WAIT_PERIODS + MEASURED_PERIODS + FINAL_SPARE_PERIODS) * period


def chain_run(name, band, fine, duty, target, seed, folder, opened=None):
    """DCO, adjuster, driver, spine and tile load at one duty code; seed draws threshold mismatch.

    Without an open run the ring starts from its .ic, settles and keeps its last node voltages. A final run
    starts from those of its seed's open run, steps the code, waits and is read."""
    final = opened is not None
    if final:
        settle = FINAL_WAIT_PERIODS
        stop = final_stop(opened["first_edge"], opened["frequency"])
        source = dco_source(band, fine, duty, opened["state"])
    else:
        settle = SETTLE_PERIODS
        stop = (FIRST_EDGE_PERIODS + SETTLE_PERIODS + MEASURED_PERIODS + SPARE_PERIODS) / target
        source = dco_source(band, fine, duty)
    text = make_deck(f"spine {name}", body(source, stop, max_step(target), keep_state=not final), seed, folder)
    spicerun.run(name, text, folder / name)
    found = analyse(folder / name / "spine.txt", spicerun.corner()["vdd"], settle)
    if not final:
        # Keep only the last point's voltages, because the raw file holds every node at every point
        found["state"] = read_state(folder / name / STATE_FILE)
        (folder / name / STATE_FILE).unlink()
        # The next rising edge falls within a period of the end; clip the mean period's small error
        period = 1.0 / found["frequency"]
        found["first_edge"] = float(np.clip(found["last_rise"] + period - stop, 0.0, period))
    return found


def main():
    check_levels()
    seeds = seed_list()
    folder = spicerun.workdir()
    began = time.time()
    print(f"spine: DCO (spice/dco.sp) through the duty adjuster, its driver and the spine, every transistor "
          f"mismatched, seeds {seeds[0]} to {seeds[-1]}; at each seed the "
          f"detector's threshold at {THRESHOLD_FREQUENCY / 1e9:.1f} GHz, the duty at "
          "code 32, the code the search settles on and a run at that code", flush=True)
    codes = find_codes()
    for target in TARGETS:
        print(f"spine: {target / 1e9:.1f} GHz at band {codes[target][0]} fine {codes[target][1]}, duty code {DUTY_CODE}, "
              f"{steps_per_period(target)} time steps a period", flush=True)

    with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
        # Nominal curves, open-loop runs at code 32 and detector thresholds
        nominal = {target: pool.submit(dutycurve.run, f"nominal_{tag(target)}", *codes[target], list(CURVE_CODES),
                                       target, None, folder, steps_per_period(target))
                   for target in TARGETS}
        opened = {(target, seed): pool.submit(chain_run, f"seed{seed}_{tag(target)}_open", *codes[target],
                                              DUTY_CODE, target, seed, folder)
                  for target in TARGETS for seed in seeds}
        detected = {seed: pool.submit(dccdetect.threshold, THRESHOLD_FREQUENCY, seed, folder,
                                      f"detect_{tag(THRESHOLD_FREQUENCY)}_seed{seed}") for seed in seeds}
        nominal = {target: future.result() for target, future in nominal.items()}
        opened = {key: future.result() for key, future in opened.items()}
        detected = {seed: future.result()["threshold_pct"] for seed, future in detected.items()}

        # The code each seed's search settles on
        settled = {}
        for target in TARGETS:
            settled.update(search(target, nominal[target], opened, detected, seeds))

        # Read the whole curve at a frequency where a search passed the short one, and search again
        beyond = [target for target in TARGETS if any(settled[(target, seed)] is None for seed in seeds)]
        whole = {}
        for target in beyond:
            passed = [seed for seed in seeds if settled[(target, seed)] is None]
            print(f"spine: at {tag(target)} the search of seeds {', '.join(map(str, passed))} passes codes "
                  f"{min(CURVE_CODES)} to {max(CURVE_CODES)}, so the whole curve is read", flush=True)
            whole[target] = pool.submit(dutycurve.run, f"nominal_{tag(target)}_whole", *codes[target],
                                        list(WHOLE_CURVE_CODES), target, None, folder, steps_per_period(target))
        for target, future in whole.items():
            nominal[target] = future.result()
            settled.update(search(target, nominal[target], opened, detected, seeds))
        if any(code is None for code in settled.values()):
            raise DutyError("a search passed the whole curve")

        # Run each seed at its code; a seed that settles at code 32 keeps its open run
        final = {key: pool.submit(chain_run, f"seed{key[1]}_{tag(key[0])}_final", *codes[key[0]], code, key[0],
                                  key[1], folder, opened[key])
                 for key, code in settled.items() if code != DUTY_CODE}
        final = {key: future.result() for key, future in final.items()}
        final.update({key: opened[key] for key, code in settled.items() if code == DUTY_CODE})

    # Statistics over the seeds
    corrected = {target: [final[(target, seed)]["clk_tile"]["duty"] for seed in seeds] for target in TARGETS}
    uncorrected = {target: [opened[(target, seed)]["clk_tile"]["duty"] for seed in seeds] for target in TARGETS}
    swings = []
    slews = {node: [] for node in REPEATER_INPUTS + ["clk_tile"]}
    for found in list(opened.values()) + list(final.values()):
        for node in slews:
            slews[node].append(found[node]["slew"])
            swings.append(found[node]["swing"])
    for target in TARGETS:
        for seed in seeds:
            print(f"spine: {tag(target)} seed {seed}: duty {uncorrected[target][seed - seeds[0]]:.3f} % at code "
                  f"{DUTY_CODE}, detector threshold {detected[seed]:.3f} %, code {settled[(target, seed)]}, "
                  f"duty {corrected[target][seed - seeds[0]]:.3f} %", flush=True)
        before, after = np.array(uncorrected[target]), np.array(corrected[target])
        thresholds = np.array([detected[seed] for seed in seeds])
        chosen = [settled[(target, seed)] for seed in seeds]
        print(f"spine: {target / 1e9:.1f} GHz over {len(seeds)} seeds: at code {DUTY_CODE} duty mean {before.mean():.3f} %, "
              f"sigma {before.std(ddof=1):.3f} %; detector threshold mean {thresholds.mean():.3f} %, sigma "
              f"{thresholds.std(ddof=1):.3f} %; settled codes {min(chosen)} to {max(chosen)}; corrected duty mean "
              f"{after.mean():.3f} %, sigma {after.std(ddof=1):.3f} %, from {after.min():.3f} to {after.max():.3f} %",
              flush=True)
    for node, values in slews.items():
        print(f"spine: worst 20-80 % slew at {node}: {max(values) * 1e12:.2f} ps", flush=True)
    low, high, mean = duty_bounds(corrected)
    open_low, open_high, _ = duty_bounds(uncorrected)
    slew, _ = worst_slew(slews)
    print(f"spine: simulated in {time.time() - began:.0f} s", flush=True)
    spicerun.figure("duty_low_pct", low)
    spicerun.figure("duty_high_pct", high)
    spicerun.figure("duty_mean_pct", mean)
    spicerun.figure("open_duty_low_pct", open_low)
    spicerun.figure("open_duty_high_pct", open_high)
    spicerun.figure("swing_min_v", min(swings))
    spicerun.figure("slew_max_ps", slew * 1e12)
    spicerun.figure("power_4ghz_mw", final[(TARGETS[0], seeds[0])]["power"] * 1e3)
    spicerun.figure("cpu_minutes", spicerun.cpu_minutes())


if __name__ == "__main__":
    try:
        main()
    except (spicerun.SimError, measure.MeasureError, dcotune.TuneError) as error:
        print(f"spine: {error}", file=sys.stderr)
        sys.exit(1)
