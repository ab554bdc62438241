#!/usr/bin/env python3
# Duty spread at clk_tile by block
import concurrent.futures
import dataclasses
import re
import sys
import time

import numpy as np

from benchlib import measure
from benchlib import spicerun
from benches import spine

TARGET = 4.0e9
SEEDS = range(1, 21)
PROCESSES = 4
# Each block's subcircuit takes this parameter in place of mc_on, and its instances pass the block's switch
LOCAL = "mc_block"


@dataclasses.dataclass(frozen=True)
class Block:
    name: str
    subcircuit: str
    level: str
    instances: tuple

    @property
    def switch(self):
        return f"mc_{self.name}"


# Blocks whose threshold mismatch is switched on one at a time
BLOCKS = (
    Block("ring", "dco_stage", "dco.sp", ("xstage1", "xstage2", "xstage3", "xstage4", "xstage5")),
    Block("adjuster", "dcc_adjust", "dco.sp", ("xadjust",)),
    Block("driver", "spine_driver", "dco.sp", ("xdriver",)),
    Block("repeater1", "spine_rep", "spine.sp", ("xrep1",)),
    Block("repeater2", "spine_rep", "spine.sp", ("xrep2",)),
    Block("repeater3", "spine_rep", "spine.sp", ("xrep3",)),
    Block("repeater4", "spine_rep", "spine.sp", ("xrep4",)),
)
TOGETHER = "all"


class SpreadError(measure.MeasureError):
    pass


def logical_lines(text):
    """Lines of a netlist joined with their '+' continuations, each with the index of its last physical line."""
    joined = []
    for index, line in enumerate(text.splitlines()):
        if line.startswith("+") and joined:
            first, _ = joined[-1]
            joined[-1] = (f"{first} {line[1:].strip()}", index)
        else:
            joined.append((line, index))
    return joined


def local_mismatch(text, subcircuits):
    """The leaf netlist with each named subcircuit's mismatch switched by its own LOCAL parameter.

    The parameter defaults to 0, so an instance that passes nothing stays free of mismatch whatever mc_on is.
    """
    lines = text.splitlines()
    for subcircuit in sorted(set(subcircuits)):
        header = re.compile(rf"(?i)^\.subckt\s+{re.escape(subcircuit)}(\s|$)")
        starts = [index for line, index in logical_lines(text) if header.match(line)]
        if len(starts) != 1:
            raise SpreadError(f"the leaf netlist defines subcircuit {subcircuit} {len(starts)} times, not once")
        start = starts[0]
        end = next((index for index in range(start + 1, len(lines))
                    if re.match(r"(?i)^\.ends\b", lines[index])), None)
        if end is None:
            raise SpreadError(f"subcircuit {subcircuit} has no .ends")
        body = "\n".join(lines[start + 1:end])
        if not re.search(r"\bmc_on\b", body):
            raise SpreadError(f"subcircuit {subcircuit} carries no mc_on term to switch")
        if re.search(rf"\b{LOCAL}\b", "\n".join(lines[start:end])):
            raise SpreadError(f"subcircuit {subcircuit} already uses {LOCAL}")
        lines[start] = f"{lines[start]} {LOCAL}=0"
        for index in range(start + 1, end):
            lines[index] = re.sub(r"\bmc_on\b", LOCAL, lines[index])
    return "\n".join(lines) + "\n"


def pass_switches(text, blocks):
    """A SPICE level whose block instances pass their block's switch to the subcircuit."""
    lines = text.splitlines()
    for block in blocks:
        for instance in block.instances:
            found = [(line, index) for line, index in logical_lines(text)
                     if line.split() and line.split()[0].lower() == instance.lower()]
            if len(found) != 1:
                raise SpreadError(f"{block.level} holds instance {instance} {len(found)} times, not once")
            line, index = found[0]
            if line.split()[-1].lower() != block.subcircuit.lower():
                raise SpreadError(f"instance {instance} in {block.level} is a {line.split()[-1]}, "
                                  f"not a {block.subcircuit}")
            lines[index] = f"{lines[index]} {LOCAL}={{{block.switch}}}"
    return "\n".join(lines) + "\n"


def write_netlists(folder, blocks=BLOCKS):
    """Rewritten leaf netlist and levels in the work folder: (cells path, [level paths])."""
    cells = folder / "cells.blocks.spice"
    cells.write_text(local_mismatch(spicerun.netlist().read_text(), [block.subcircuit for block in blocks]))
    levels = []
    for name in spine.LEVELS:
        source = spicerun.SPICE / name
        if not source.is_file():
            raise spicerun.SimError(f"missing SPICE level {source}: the spine is driven by the DCO alone")
        copy = folder / name.replace(".sp", ".blocks.sp")
        copy.write_text(pass_switches(source.read_text(), [block for block in blocks if block.level == name]))
        levels.append(copy)
    unknown = {block.level for block in blocks} - set(spine.LEVELS)
    if unknown:
        raise SpreadError(f"blocks name levels that the deck does not include: {sorted(unknown)}")
    return cells, levels


def switches(active, blocks=BLOCKS):
    """.param line that switches on the mismatch of the named blocks only."""
    return ".param " + " ".join(f"{block.switch}={1 if block.name in active else 0}" for block in blocks)


def check_values(label, values, count=None):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < 2:
        raise SpreadError(f"{label}: fewer than two seeds")
    if count is not None and values.size != count:
        raise SpreadError(f"{label}: {values.size} seeds, not {count}")
    if not np.all(np.isfinite(values)) or np.any(values <= 0) or np.any(values >= 100):
        raise SpreadError(f"{label}: a duty cycle is not a percentage")
    return values


def spread(duties):
    """Sigma of duty in % for each entry of {label: [duty of each seed]}, every entry over the same seeds."""
    if not duties:
        raise SpreadError("no duty cycles to judge")
    count = len(next(iter(duties.values())))
    return {label: float(np.std(check_values(label, values, count), ddof=1)) for label, values in duties.items()}


def root_sum_square(sigmas):
    """Root-sum-square of the single blocks' sigmas."""
    values = np.asarray(list(sigmas), dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)) or np.any(values < 0):
        raise SpreadError("root-sum-square needs finite sigmas of zero or more")
    return float(np.sqrt(np.sum(values ** 2)))


def dominant(sigmas):
    """The label with the largest sigma, and its share of the summed variance."""
    if not sigmas:
        raise SpreadError("no sigmas to compare")
    total = sum(value ** 2 for value in sigmas.values())
    if not np.isfinite(total) or total <= 0:
        raise SpreadError("the sigmas sum to no variance")
    label = max(sigmas, key=sigmas.get)
    return label, sigmas[label] ** 2 / total


def superposition(nominal, singles, together):
    """Largest and rms difference over the seeds between the shift with all blocks on and the sum of single shifts,
    and the sigma of that sum.

    A seed draws the same offsets in every deck, as each transistor evaluates its draw whether its switch is on
    or off, so with small offsets the shifts add seed by seed. The sigma of the summed shifts differs from the
    root-sum-square of the single sigmas by the blocks' chance correlations over the few seeds.
    """
    if not np.isfinite(nominal) or not 0 < nominal < 100:
        raise SpreadError("the nominal duty is not a percentage")
    if not singles:
        raise SpreadError("no single-block duties")
    together = check_values(TOGETHER, together)
    summed = np.zeros(together.size)
    for label, values in singles.items():
        summed += check_values(label, values, together.size) - nominal
    difference = (together - nominal) - summed
    return float(np.max(np.abs(difference))), float(np.sqrt(np.mean(difference ** 2))), float(np.std(summed, ddof=1))


def jobs_for(source, stop, cells, levels, blocks=BLOCKS):
    """(name, label, seed, deck) of the nominal run, every single block and all blocks, over the seeds."""
    def make(title, active, seed):
        body = switches(active, blocks) + "\n" + spine.body(source, stop)
        return spicerun.deck(title, body, includes=levels, mismatch=False, seed=seed, cells=cells)

    jobs = [("nominal", "nominal", None, make("duty spread nominal", (), None))]
    runs = [(block.name, (block.name,)) for block in blocks] + [(TOGETHER, tuple(block.name for block in blocks))]
    for seed in SEEDS:
        for label, active in runs:
            jobs.append((f"{label}_seed{seed}", label, seed, make(f"duty spread {label} seed {seed}", active, seed)))
    return jobs


def main():
    corner = spicerun.corner()
    folder = spicerun.workdir()
    began = time.time()
    cells, levels = write_netlists(folder)
    print(f"duty_spread: {corner['corner']}, {len(SEEDS)} seeds, blocks " +
          ", ".join(f"{block.name} ({block.subcircuit} {' '.join(block.instances)})" for block in BLOCKS), flush=True)

    # Code for the target with the spine bench's search
    band, fine = spine.find_codes((TARGET,))[TARGET]
    print(f"duty_spread: {TARGET / 1e9:.1f} GHz at band {band} fine {fine}", flush=True)
    source = spine.dco_source(band, fine)
    stop = (spine.FIRST_EDGE_PERIODS + spine.SETTLE_PERIODS + spine.MEASURED_PERIODS + 1.5) / TARGET

    # Nominal run, then each block alone and all together for every seed
    jobs = jobs_for(source, stop, cells, levels)
    results = {}

    def simulate(name, text):
        spicerun.run(name, text, folder / name)
        return spine.analyse(folder / name / "spine.txt", corner["vdd"])

    pool = concurrent.futures.ThreadPoolExecutor(max_workers=PROCESSES)
    futures = {name: pool.submit(simulate, name, text) for name, _, _, text in jobs}
    try:
        for name, _, _, _ in jobs:
            found = futures[name].result()
            results[name] = found
            print(f"duty_spread: {name}: {found['frequency'] / 1e9:.4f} GHz, duty at clk_in "
                  f"{found['clk_in']['duty']:.3f} %, at clk_tile {found['clk_tile']['duty']:.3f} %", flush=True)
    finally:
        # Drop the queued runs on a failure rather than finish all of them first
        pool.shutdown(wait=True, cancel_futures=True)

    # Sigma by block
    labels = [block.name for block in BLOCKS] + [TOGETHER]
    tile = {label: [results[name]["clk_tile"]["duty"] for name, who, _, _ in jobs if who == label] for label in labels}
    source_duty = {label: [results[name]["clk_in"]["duty"] for name, who, _, _ in jobs if who == label]
                   for label in labels}
    sigmas, source_sigmas = spread(tile), spread(source_duty)
    nominal = results["nominal"]
    print(f"duty_spread: nominal duty at clk_in {nominal['clk_in']['duty']:.3f} %, "
          f"at clk_tile {nominal['clk_tile']['duty']:.3f} %", flush=True)
    for label in labels:
        print(f"duty_spread: {label}: sigma at clk_tile {sigmas[label]:.3f} %, mean {np.mean(tile[label]):.3f} %, "
              f"sigma at clk_in {source_sigmas[label]:.3f} %", flush=True)
    singles = {block.name: sigmas[block.name] for block in BLOCKS}
    rss = root_sum_square(singles.values())
    largest, share = dominant(singles)
    worst, rms, summed = superposition(nominal["clk_tile"]["duty"], {name: tile[name] for name in singles}, tile[TOGETHER])
    print(f"duty_spread: root-sum-square of the single blocks {rss:.3f} %, all blocks on {sigmas[TOGETHER]:.3f} %",
          flush=True)
    print(f"duty_spread: {largest} dominates with {share * 100:.1f} % of the summed variance", flush=True)
    print(f"duty_spread: seed by seed, the shift with all blocks on differs from the sum of single shifts by "
          f"{rms:.3f} % rms, {worst:.3f} % at most; the summed single shifts have a sigma of {summed:.3f} %",
          flush=True)
    print(f"duty_spread: simulated in {time.time() - began:.0f} s", flush=True)

    for label in labels:
        spicerun.figure(f"sigma_{label}_pct", sigmas[label])
    spicerun.figure("sigma_rss_pct", rss)
    spicerun.figure("nominal_duty_pct", nominal["clk_tile"]["duty"])
    spicerun.figure("superposition_rms_pct", rms)
    spicerun.figure("sigma_summed_pct", summed)
    spicerun.figure("cpu_minutes", spicerun.cpu_minutes())


if __name__ == "__main__":
    try:
        main()
    except (spicerun.SimError, measure.MeasureError, spine.dcotune.TuneError) as error:
        print(f"duty_spread: {error}", file=sys.stderr)
        sys.exit(1)
