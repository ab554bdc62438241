#!/usr/bin/env python3
# Divider counting bench
import concurrent.futures
import random
import sys
import time

import numpy as np

from benchlib import kitcells
from benchlib import measure
from benchlib import spicerun

RATIOS = list(range(8, 17))
# 1.2 times the highest DCO frequency the corner needs (6.5 GHz at tt, scaled by the corner's speed)
TEST_GHZ = {"tt": 7.8, "ss": 5.4, "ff": 10.6}
# Probe frequencies above the test frequency, as multiples of it
PROBES = (1.3, 1.6)
SEED = 7
MAX_STEP = "1p"
RATIO_OHMS = 2000
SETTLE_QUIET = 1
FIRST_EDGE_PERIODS = 22
# The sequencer moves the ratio this many input periods after an output edge, far from both edges
LAG_PERIODS = 3
GUARD_PERIODS = 1

# 16 -> 8 -> 16 first, then every other ratio once
SWEEP = [16, 8, 16, 9, 10, 11, 12, 13, 14, 15, 16]
# Settling periods at 8 cost least; the last is 16 so that the first judged period changes 16 -> 8
SETTLE_SEQUENCE = [8, 8, 8, 16]
SETTLE_RANDOM = len(SETTLE_SEQUENCE)

INPUT_BUFFER = ["INVx2_ASAP7_75t_R", "INVx4_ASAP7_75t_R"]
LOAD_CELLS = ["INVx2_ASAP7_75t_R"]


class CountError(measure.MeasureError):
    pass


def cycle_counts(input_edges, output_edges):
    """Input edges in each output period, the period running from one output edge to the next.

    An output edge follows its own input edge by the divider's delay, so each period (a, b] holds
    the input edge that made b and not the one that made a.
    """
    inputs = np.asarray(input_edges, dtype=float)
    outputs = np.asarray(output_edges, dtype=float)
    for edges, name in ((inputs, "input"), (outputs, "output")):
        if edges.ndim != 1 or not np.all(np.isfinite(edges)):
            raise CountError(f"the {name} edges are not a list of times")
        if np.any(np.diff(edges) <= 0):
            raise CountError(f"the {name} edges are not in rising order")
    if outputs.size < 2:
        raise CountError("fewer than two output edges: the divider did not run")
    if inputs.size == 0 or inputs[0] >= outputs[-1]:
        raise CountError("no input edge before the last output edge")
    counts = np.searchsorted(inputs, outputs[1:], side="right") - np.searchsorted(inputs, outputs[:-1], side="right")
    return counts.astype(int)


def edge_delays(input_edges, output_edges):
    """Time from the last input edge before each output edge to that output edge."""
    inputs = np.asarray(input_edges, dtype=float)
    outputs = np.asarray(output_edges, dtype=float)
    index = np.searchsorted(inputs, outputs, side="left") - 1
    if np.any(index < 0):
        raise CountError("an output edge comes before any input edge")
    return outputs - inputs[index]


def loaded_ratios(time, lines, vdd, edges, guard):
    """Ratio on the input lines at each output edge, or 0 where a line moves within the guard time.

    lines holds the waveforms of ratio0 to ratio4, least significant first.
    """
    time = np.asarray(time, dtype=float)
    if len(lines) != 5:
        raise CountError(f"{len(lines)} ratio lines, not 5")
    found = []
    for edge in edges:
        window = (time >= edge - guard) & (time <= edge + guard)
        if not window.any():
            raise CountError(f"no samples of the ratio lines around {edge * 1e9:.3f} ns")
        value = 0
        for bit, line in enumerate(lines):
            line = np.asarray(line, dtype=float)
            low, high = line[window].min(), line[window].max()
            if high < 0.2 * vdd:
                continue
            if low > 0.8 * vdd:
                value += 1 << bit
            else:
                value = 0
                break
        found.append(value)
    return np.array(found, dtype=int)


def judge(counts, expected, settle):
    """Count errors, short cycles and the ratios that were checked, after the settle periods.

    A period whose ratio is 0 (unknown at its start) is not judged.
    """
    counts = np.asarray(counts, dtype=int)
    expected = np.asarray(expected, dtype=int)
    if counts.shape != expected.shape:
        raise CountError("counts and expected ratios differ in length")
    if counts.size <= settle:
        raise CountError(f"only {counts.size} output periods, {settle} of them settling")
    counts, expected = counts[settle:], expected[settle:]
    judged = expected > 0
    errors = int(np.sum(judged & (counts != expected)))
    short = int(np.sum(judged & (counts < expected)))
    return errors, short, sorted(set(expected[judged].tolist()))


def highest_pass(tested):
    """Highest tested frequency below which every tested frequency passed, or 0."""
    best = 0.0
    for frequency in sorted(tested):
        if not tested[frequency]:
            break
        best = frequency
    return best


def sequencer(sequence, period, vdd):
    """Netlist that steps the ratio lines through the sequence, one entry per output edge.

    A ripple counter counts the rising edges of clk_out. The lines move LAG_PERIODS input periods
    after each edge, so the registers always load a settled value.
    """
    bits = max(2, int(np.ceil(np.log2(len(sequence) + 1))))
    lag = LAG_PERIODS * period
    lines = [
        "Vseq_hold seq_hold 0 pwl(0 {vdd} 5p {vdd} 6p 0)",
        "Aseq_sense [clk_out seq_hold] [seq_clock seq_reset] seq_sense",
        ".model seq_sense adc_bridge(in_low={0.5*vdd-1m} in_high={0.5*vdd+1m} rise_delay=1e-12 fall_delay=1e-12)",
        "Aseq_late seq_clock seq_late seq_delay",
        f".model seq_delay d_buffer(rise_delay={lag:.4e} fall_delay={lag:.4e})",
        "Aseq_one seq_one seq_high",
        ".model seq_high d_pullup(load=0)",
        "Aseq_zero seq_zero seq_low",
        ".model seq_low d_pulldown(load=0)",
        ".model seq_toggle d_tff(clk_delay=1e-12 set_delay=1e-12 reset_delay=1e-12 rise_delay=1e-12 fall_delay=1e-12)",
        ".model seq_drive dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise=10p t_fall=10p)",
    ]
    clock = "seq_late"
    for bit in range(bits):
        lines.append(f"Aseq_count{bit} seq_one {clock} seq_zero seq_reset seq_q{bit} seq_qn{bit} seq_toggle")
        clock = f"seq_qn{bit}"
    registers = " ".join(f"seq_q{bit}" for bit in range(bits))
    levels = " ".join(f"seq_v{bit}" for bit in range(bits))
    lines.append(f"Aseq_out [{registers}] [{levels}] seq_drive")
    lines.append("Bseq_index seq_index 0 V = " + " + ".join(f"{2 ** bit}*v(seq_v{bit})" for bit in range(bits)))

    # Look up each line; a line ramps between two indices so the lookup has no abrupt step
    for bit in range(5):
        levels = [(ratio >> bit) & 1 for ratio in sequence]
        pairs = [(-1.0, levels[0])]
        for index in range(1, len(sequence)):
            if levels[index] != levels[index - 1]:
                pairs += [(index - 0.7, levels[index - 1]), (index - 0.3, levels[index])]
        pairs.append((2.0 ** bits, levels[-1]))
        points = ", ".join(f"{x:g},{y}" for x, y in pairs)
        lines.append(f"Bratio{bit}_source ratio{bit}_source 0 V = {{vdd}}*pwl(v(seq_index), {points})")
        lines.append(f"Rratio{bit} ratio{bit}_source ratio{bit} {RATIO_OHMS}")
    return "\n".join(lines)


def initial_states(seed, vdd, quarter):
    """.ic line: every flop node at a random rail, or all at 0 without a seed."""
    nodes = []
    for cell in range(4):
        nodes += [f"xdut.q{cell}", f"xdut.mq{cell}"] + [f"xdut.xcell{cell}.{node}" for node in ("x", "y", "mx", "my")]
    for stage in ("xhalf", "xquarter") if quarter else ():
        nodes += [f"xquarter_div.{stage}.{node}" for node in ("q", "x", "y")]
    pick = random.Random(seed)
    levels = [pick.choice((0.0, vdd)) if seed is not None else 0.0 for _ in nodes]
    return ".ic " + " ".join(f"v({node})={level:g}" for node, level in zip(nodes, levels))


def body(frequency, sequence, seed, vdd, stop_periods, quarter):
    """Deck body: a trapezoid clock through kit inverters into the divider and the divide-by-4."""
    period = 1.0 / frequency
    edge = 0.2 * period
    first, second = (kitcells.name(cell) for cell in INPUT_BUFFER)
    load = kitcells.name(LOAD_CELLS[0])
    stop = stop_periods * period
    return f"""
{kitcells.subckts(INPUT_BUFFER + LOAD_CELLS)}
Vsupply vdd 0 {{vdd}}
Vdut vdd_dut 0 {{vdd}}
Vsource source 0 pulse(0 {{vdd}} {0.25 * period:.4e} {edge:.4e} {edge:.4e} {0.5 * period - edge:.4e} {period:.4e})
xsource_buffer 0 vdd source source_b {first}
xinput_buffer 0 vdd source_b clk_in {second}
xdut clk_in ratio0 ratio1 ratio2 ratio3 ratio4 clk_out vdd_dut 0 div
{"xquarter_div clk_in clk_sd vdd_dut 0 div4" if quarter else "Vno_quarter clk_sd 0 0"}

* Loads: the TDC Stop input and the logic's clock buffer
xstop_load 0 vdd clk_out stop_load {load}
xlogic_load 0 vdd clk_out logic_load {load}
{f"xsd_load 0 vdd clk_sd sd_load {load}" if quarter else ""}

{sequencer(sequence, period, vdd)}
{initial_states(seed, vdd, quarter)}
.option method=trap
{spicerun.control(f"tran {MAX_STEP} {stop:.4e} 0 {MAX_STEP} uic",
                  "wrdata counts.txt v(clk_in) v(clk_out) v(clk_sd) v(ratio0) v(ratio1) v(ratio2) v(ratio3) "
                  "v(ratio4) i(Vdut)")}
"""


def make_run(name, frequency, sequence, seed=None, quarter=True):
    settle = SETTLE_RANDOM if seed is not None else SETTLE_QUIET
    # Enough time for every entry but the last. From all flops low the first edge comes about 21 input
    # periods after the start at every corner; a random start needs more slack.
    if seed is None:
        stop = FIRST_EDGE_PERIODS + sum(sequence[1:-1]) + 2
    else:
        stop = sum(sequence[:-1]) + max(sequence) + 2
    vdd = spicerun.corner()["vdd"]
    text = spicerun.deck(f"divider {name}", body(frequency, sequence, seed, vdd, stop, quarter), includes=["div.sp", "div4.sp"])
    return dict(name=name, frequency=frequency, sequence=sequence, settle=settle, text=text, cost=stop / frequency,
                quarter=quarter)


def analyse(run, folder):
    vdd = spicerun.corner()["vdd"]
    time_axis, (clock, output, quarter, *lines, current) = spicerun.read_table(folder / run["name"] / "counts.txt",
                                                                                columns=9)
    period = 1.0 / run["frequency"]
    inputs = measure.crossings(time_axis, clock, 0.5 * vdd, "rise")
    outputs = measure.crossings(time_axis, output, 0.5 * vdd, "rise")
    counts = cycle_counts(inputs, outputs)
    expected = loaded_ratios(time_axis, lines, vdd, outputs[:-1], GUARD_PERIODS * period)
    errors, short, checked = judge(counts, expected, run["settle"])
    # Delays of the edges that end a judged period
    delays = edge_delays(inputs, outputs)[run["settle"] + 1:]

    # The divide-by-4 must give exactly four input edges a period once settled
    quarter_errors = 0
    if run["quarter"]:
        quarters = measure.crossings(time_axis, quarter, 0.5 * vdd, "rise")
        quarter_counts = cycle_counts(inputs, quarters)[run["settle"]:]
        if quarter_counts.size < 2:
            raise CountError(f"{run['name']}: too few divide-by-4 periods")
        quarter_errors = int(np.sum(quarter_counts != 4))

    start = outputs[run["settle"]]
    power = measure.average_power(time_axis, -current, vdd, start, outputs[-1])
    result = dict(counts=counts, expected=expected, errors=errors, short=short, checked=checked, delays=delays,
                  quarter_errors=quarter_errors, power=power)
    shown = " ".join(f"{count}/{want}" for count, want in zip(counts[run["settle"]:], expected[run["settle"]:]))
    print(f"div: {run['name']} at {run['frequency'] / 1e9:.3f} GHz: counted/loaded {shown}; "
          f"errors {errors}, short {short}, divide-by-4 errors {quarter_errors}, "
          f"delay {delays.min() * 1e12:.2f} to {delays.max() * 1e12:.2f} ps, power {power * 1e3:.3f} mW", flush=True)
    return result


def passes(result):
    return result["errors"] == 0 and result["quarter_errors"] == 0 and result["checked"] == RATIOS


def simulate(runs, folder):
    """Run the decks two at a time, longest first, and analyse them in order."""
    order = sorted(runs, key=lambda run: -run["cost"])
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        futures = [pool.submit(spicerun.run, run["name"], run["text"], folder / run["name"]) for run in order]
        for future in futures:
            future.result()
    return [analyse(run, folder) for run in runs]


def main():
    corner = spicerun.corner()
    folder = spicerun.workdir()
    began = time.time()
    test = TEST_GHZ[corner["corner"]] * 1e9
    print(f"div: corner {corner['corner']}, test frequency {test / 1e9:.2f} GHz", flush=True)

    # Every ratio at the test frequency from a random start, the operating points, and faster probes
    runs = [make_run("sweep", test, SETTLE_SEQUENCE + SWEEP[1:] + [16], seed=SEED),
            make_run("at_4ghz", 4.0e9, [16] * 4),
            make_run("at_2ghz", 2.0e9, [8] * 3)]
    probes = [share * test for share in PROBES]
    runs += [make_run(f"probe_{share:.2f}", frequency, [16] * SETTLE_QUIET + RATIOS + [16], quarter=False)
             for share, frequency in zip(PROBES, probes)]
    sweep, at_4ghz, at_2ghz, *probe_results = simulate(runs, folder)
    if sweep["checked"] != RATIOS:
        raise CountError(f"the sweep checked ratios {sweep['checked']}, not 8 to 16")

    tested = {test: passes(sweep)}
    tested.update((frequency, passes(result)) for frequency, result in zip(probes, probe_results))
    count_errors = sweep["errors"] + at_4ghz["errors"] + at_2ghz["errors"]
    quarter_errors = sweep["quarter_errors"] + at_4ghz["quarter_errors"] + at_2ghz["quarter_errors"]
    delay = at_4ghz["delays"]
    print(f"div: delay at N = 16 and 4 GHz varies by {np.ptp(delay) * 1e15:.1f} fs from period to period", flush=True)
    print(f"div: simulated in {time.time() - began:.0f} s", flush=True)
    spicerun.figure("count_errors", count_errors)
    spicerun.figure("short_cycles", sweep["short"])
    spicerun.figure("max_input_ghz", highest_pass(tested) / 1e9)
    spicerun.figure("delay_ps", float(np.mean(delay)) * 1e12)
    spicerun.figure("div4_errors", quarter_errors)
    spicerun.figure("power_4ghz_mw", at_4ghz["power"] * 1e3)
    spicerun.figure("cpu_minutes", spicerun.cpu_minutes())


if __name__ == "__main__":
    try:
        main()
    except (spicerun.SimError, measure.MeasureError, kitcells.KitError) as error:
        print(f"div: {error}", file=sys.stderr)
        sys.exit(1)
