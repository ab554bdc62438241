#!/usr/bin/env python3
# Spine duty cycle bench
import concurrent.futures
import re
import sys
import time
from pathlib import Path

import numpy as np

from benchlib import dcotune
from benchlib import measure
from benchlib import spicerun

TARGETS = (4.0e9, 2.0e9)
SEEDS = range(1, 21)
# The ring starts from its .ic, so the duty is read only after ten whole periods
SETTLE_PERIODS = 10
MEASURED_PERIODS = 8
SURVEY_BANDS = (0, 16, 32, 48, 63)
# The ring starts from its .ic and gives its first rising edge within this many periods
FIRST_EDGE_PERIODS = 0.8
MAX_STEP = "1p"
DUTY_CODE = 32
TILE_FARADS = "50f"
DIVIDER_FARADS = "4f"
NODES = ["clk_in", "rep1_in", "rep1_out", "rep2_in", "rep2_out", "rep3_in", "rep3_out", "rep4_in", "clk_tile"]
REPEATER_INPUTS = ["rep1_in", "rep2_in", "rep3_in", "rep4_in"]
SEGMENTS = [("clk_in", "rep1_in"), ("rep1_out", "rep2_in"), ("rep2_out", "rep3_in"), ("rep3_out", "rep4_in")]
LEVELS = ["dco.sp", "spine.sp"]


class DutyError(measure.MeasureError):
    pass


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
    """Fail before any run when a SPICE level that the bench drives is missing."""
    for name in LEVELS:
        if not (spicerun.SPICE / name).is_file():
            raise spicerun.SimError(f"missing SPICE level {spicerun.SPICE / name}: the spine is driven by the DCO alone")


def dco_source(band, fine):
    lines = []
    for name, bit in zip(dcotune.line_names(), dcotune.code_bits(band, fine)):
        lines.append(f"R{name} {name} {'vdd_dco' if bit else '0'} {{{dcotune.CODE_OHMS}*rscale}}")
    # Duty lines at mid-code until the corrector's search drives them
    for name, bit in zip(dcotune.duty_names(), dcotune.duty_bits(DUTY_CODE)):
        lines.append(f"R{name} {name} {'vdd_dco' if bit else '0'} {{{dcotune.CODE_OHMS}*rscale}}")
    return f"""
Vdco vdd_dco 0 {{vdd}}
xdco {dcotune.dco_ports()} clk_in clk_div vdd_dco 0 dco
Cdivider clk_div 0 {{{DIVIDER_FARADS}*cscale}}
{chr(10).join(lines)}
.ic v(xdco.ring1)=0 v(xdco.ring2)={{vdd}} v(xdco.ring3)=0 v(xdco.ring4)={{vdd}}
"""


def body(source, stop):
    probes = " ".join(f"v({node})" if node in ("clk_in", "clk_tile") else f"v(xspine.{node})" for node in NODES)
    return f"""
{source}
Vspine vdd_spine 0 {{vdd}}
xspine clk_in clk_tile vdd_spine 0 spine
Ctile clk_tile 0 {{{TILE_FARADS}*cscale}}
.option method=trap
{spicerun.control(f"tran {MAX_STEP} {stop:.4e} 0 {MAX_STEP} uic", f"wrdata spine.txt {probes} i(Vspine)")}
"""


def analyse(path, vdd):
    time_axis, waves = spicerun.read_table(path, columns=len(NODES) + 1)
    *nodes, current = waves
    edges = measure.crossings(time_axis, nodes[0], 0.5 * vdd, "rise")
    if edges.size < SETTLE_PERIODS + MEASURED_PERIODS + 1:
        raise DutyError(f"{path}: only {edges.size} rising edges at the spine input")
    start = edges[SETTLE_PERIODS]
    found = {"frequency": MEASURED_PERIODS / (edges[SETTLE_PERIODS + MEASURED_PERIODS] - start)}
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


def find_codes():
    """Band and fine code for each target: a survey of bands at mid code, then two fine codes each."""
    survey = dcotune.sweep("code_survey", [(band, dcotune.MID_CODE) for band in SURVEY_BANDS])
    frequencies = [frequency for frequency, _ in survey]
    print("spine: survey " + ", ".join(f"band {band} {frequency / 1e9:.3f} GHz"
                                       for band, frequency in zip(SURVEY_BANDS, frequencies)), flush=True)
    bands = {target: int(np.clip(round(dcotune.band_estimate(SURVEY_BANDS, frequencies, target)), 0, dcotune.BANDS - 1))
             for target in TARGETS}
    codes = [(bands[target], code) for target in TARGETS for code in dcotune.SURVEY_CODES]
    found = dict(zip(codes, (frequency for frequency, _ in dcotune.sweep("code_fine", codes))))
    chosen = {}
    for target in TARGETS:
        pair = [found[(bands[target], code)] for code in dcotune.SURVEY_CODES]
        fine = dcotune.code_for(dcotune.SURVEY_CODES, pair, target)
        chosen[target] = (bands[target], int(np.clip(round(fine), 0, dcotune.FINE_CODES - 1)))
    return chosen


def main():
    corner = spicerun.corner()
    folder = spicerun.workdir()
    began = time.time()
    check_levels()
    print("spine: driven by the DCO (spice/dco.sp), its transistors mismatched too", flush=True)
    codes = find_codes()
    sources = {target: dco_source(*codes[target]) for target in TARGETS}
    for target in TARGETS:
        print(f"spine: {target / 1e9:.1f} GHz at band {codes[target][0]} fine {codes[target][1]}, duty code {DUTY_CODE}",
              flush=True)

    # Nominal runs, then every seed at both frequencies
    jobs = []
    for target in TARGETS:
        stop = (FIRST_EDGE_PERIODS + SETTLE_PERIODS + MEASURED_PERIODS + 1.5) / target
        tag = f"{target / 1e9:.0f}ghz"
        jobs.append((f"nominal_{tag}", target, make_deck(f"spine nominal {tag}", body(sources[target], stop), None, folder)))
        for seed in SEEDS:
            jobs.append((f"seed{seed}_{tag}", target,
                         make_deck(f"spine seed {seed} {tag}", body(sources[target], stop), seed, folder)))
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        futures = [pool.submit(spicerun.run, name, text, folder / name) for name, _, text in jobs]
        for future in futures:
            future.result()
    results = {name: analyse(folder / name / "spine.txt", corner["vdd"]) for name, _, _ in jobs}

    # Systematic figures from the nominal runs
    for target in TARGETS:
        tag = f"{target / 1e9:.0f}ghz"
        found = results[f"nominal_{tag}"]
        print(f"spine: nominal {tag}: {found['frequency'] / 1e9:.3f} GHz, duty at the input "
              f"{found['clk_in']['duty']:.2f} %, at clk_tile {found['clk_tile']['duty']:.2f} %, "
              f"spine power {found['power'] * 1e3:.3f} mW", flush=True)
        print("spine: segment delays, driver to repeater input: " +
              ", ".join(f"{delay * 1e12:.1f} ps" for delay in found["segment_delays"]), flush=True)

    # Mismatch statistics over the seeds
    duties = {target: [] for target in TARGETS}
    swings = []
    slews = {node: [] for node in REPEATER_INPUTS + ["clk_tile"]}
    for name, target, _ in jobs:
        found = results[name]
        if name.startswith("seed"):
            duties[target].append(found["clk_tile"]["duty"])
        for node in slews:
            slews[node].append(found[node]["slew"])
            swings.append(found[node]["swing"])
    for target in TARGETS:
        values = np.array(duties[target])
        shifts = values - np.array([results[name]["clk_in"]["duty"] for name, frequency, _ in jobs
                                    if frequency == target and name.startswith("seed")])
        print(f"spine: {target / 1e9:.1f} GHz over {values.size} seeds: duty mean {values.mean():.3f} %, sigma "
              f"{values.std(ddof=1):.3f} %, from {values.min():.3f} to {values.max():.3f} %; the spine's own share "
              f"has sigma {shifts.std(ddof=1):.3f} %", flush=True)
    for node, values in slews.items():
        print(f"spine: worst 20-80 % slew at {node}: {max(values) * 1e12:.2f} ps", flush=True)
    low, high, mean = duty_bounds(duties)
    slew, _ = worst_slew(slews)
    print(f"spine: simulated in {time.time() - began:.0f} s", flush=True)
    spicerun.figure("duty_low_pct", low)
    spicerun.figure("duty_high_pct", high)
    spicerun.figure("duty_mean_pct", mean)
    spicerun.figure("swing_min_v", min(swings))
    spicerun.figure("slew_max_ps", slew * 1e12)
    spicerun.figure("power_4ghz_mw", results["nominal_4ghz"]["power"] * 1e3)
    spicerun.figure("cpu_minutes", spicerun.cpu_minutes())


if __name__ == "__main__":
    try:
        main()
    except (spicerun.SimError, measure.MeasureError, dcotune.TuneError) as error:
        print(f"spine: {error}", file=sys.stderr)
        sys.exit(1)
