#!/usr/bin/env python3
# DCO tuning range bench
import concurrent.futures
import os
import sys
import time

import numpy as np

from benchlib import dcotune
from benchlib import measure
from benchlib import spicerun

FINE_OFF = 0
FINE_ON = dcotune.FINE_CODES - 1

# Real loads: the spine into a tile clock input, the divider at ratio 16 and the divide-by-4
LOADS = """
xspine clk_spine clk_tile vdd_load 0 spine
Ctile clk_tile 0 {50f*cscale}
xdivider clk_div ratio0 ratio1 ratio2 ratio3 ratio4 divider_out vdd_load 0 div
xquarter clk_div clk_sd vdd_load 0 div4
Vratio0 ratio0 0 0
Vratio1 ratio1 0 0
Vratio2 ratio2 0 0
Vratio3 ratio3 0 0
Vratio4 ratio4 0 {vdd}
"""
LEVELS = ["dco.sp", "spine.sp", "div.sp", "div4.sp"]

# The band sweep keeps the spine but puts the divider inputs' measured 1 fF in place of the divider and
# divide-by-4, whose 205 transistors would more than double its run time. The end codes run with every
# real load, and the shift between the two shows how well the buffers isolate the ring.
SWEEP_LOADS = """
xspine clk_spine clk_tile vdd_load 0 spine
Ctile clk_tile 0 {50f*cscale}
Cdivider clk_div 0 1f
"""
SWEEP_LEVELS = ["dco.sp", "spine.sp"]
END_CODES = [(dcotune.BANDS - 1, FINE_OFF), (0, FINE_ON)]

# The end codes keep 1 ps steps, as fmax at ss lies close to its limit. The band sweep takes its step from
# the measured fmax, with this many steps a cycle of a code up to SWEEP_HEADROOM faster, because the sweep's
# lighter load lets its top code run a little faster than fmax.
STEPS_PER_CYCLE = 50
SWEEP_HEADROOM = 1.05


def schedule(parity):
    """Codes for one process: its bands upward with the fine bank off, then downward with it on.

    Splitting the bands by parity gives both processes the same mix of slow and fast codes.
    """
    bands = [band for band in range(dcotune.BANDS) if band % 2 == parity]
    return [(band, FINE_OFF) for band in bands] + [(band, FINE_ON) for band in reversed(bands)]


def sweep_step(fmax, steps=STEPS_PER_CYCLE, headroom=SWEEP_HEADROOM):
    """Largest time step of the band sweep, in seconds."""
    if not (np.isfinite(fmax) and fmax > 0) or steps < 1:
        raise measure.MeasureError("the sweep's time step needs a positive fmax and step count")
    return 1.0 / (steps * headroom * fmax)


def check_steps(fast, step, steps=STEPS_PER_CYCLE):
    """Fail unless every code of the sweep ran at least steps time steps a cycle."""
    fastest = float(np.max(fast))
    if fastest * step * steps > 1.0:
        raise measure.MeasureError(f"the sweep's fastest code ({fastest / 1e9:.4f} GHz) ran fewer than {steps} "
                                   f"steps of {step * 1e12:.3f} ps a cycle")


def checked_table(fast, slow):
    fast = np.asarray(fast, dtype=float)
    slow = np.asarray(slow, dtype=float)
    if fast.ndim != 1 or fast.shape != slow.shape or fast.size < 2:
        raise measure.MeasureError("the band table needs equal rows of at least two bands at both fine ends")
    if not (np.all(np.isfinite(fast)) and np.all(np.isfinite(slow))) or np.any(fast <= 0) or np.any(slow <= 0):
        raise measure.MeasureError("the band table holds a frequency that is not a positive number")
    if np.any(slow >= fast):
        band = int(np.argmax(slow >= fast))
        raise measure.MeasureError(f"band {band} is not slower with the fine bank on: the fine sign is wrong")
    return fast, slow


def overlap_pct(fast, slow):
    """Least overlap of adjacent bands, as a share of the narrower band's fine range.

    fast[b] is band b with the fine bank off and slow[b] with it on; a gap gives a negative overlap.
    """
    fast, slow = checked_table(fast, slow)
    span = fast - slow
    shared = fast[:-1] - slow[1:]
    return float(np.min(100.0 * shared / np.minimum(span[:-1], span[1:])))


def spacings_pct(fast, slow):
    """Step from each band to the next at both fine ends, in % of the lower band's frequency."""
    fast, slow = checked_table(fast, slow)
    return 100.0 * np.maximum(np.abs(np.diff(fast) / fast[:-1]), np.abs(np.diff(slow) / slow[:-1]))


def middle_frequency(fast, slow):
    """Frequency at the middle fine code, the period being linear in the code."""
    return 2.0 / (1.0 / np.asarray(fast, dtype=float) + 1.0 / np.asarray(slow, dtype=float))


def target_band(fast, slow, target):
    """Band whose fine range holds the target nearest its middle code."""
    fast, slow = checked_table(fast, slow)
    share = (1.0 / target - 1.0 / fast) / (1.0 / slow - 1.0 / fast)
    inside = np.nonzero((share >= 0) & (share <= 1))[0]
    if inside.size == 0:
        raise measure.MeasureError(f"no band reaches {target / 1e9:.3f} GHz")
    return int(inside[np.argmin(np.abs(share[inside] - 0.5))])


def fine_range_pct(fast, slow, band):
    fast, slow = checked_table(fast, slow)
    return float(100.0 * (fast[band] - slow[band]) / middle_frequency(fast[band], slow[band]))


def main():
    corner = spicerun.corner()
    began = time.time()
    steps = int(os.environ.get("DCO_STEPS_PER_CYCLE", STEPS_PER_CYCLE))
    folder = spicerun.workdir()

    # Run the end codes with the real loads
    print(f"dco: {dcotune.BANDS} bands at fine {FINE_OFF} and {FINE_ON}, end codes with the divider load",
          flush=True)
    text = spicerun.deck("DCO end codes, real loads", dcotune.sweep_body(END_CODES, LOADS), includes=LEVELS)
    spicerun.run("dco_ends", text, folder / "dco_ends")
    ends = dcotune.read_sweep(folder / "dco_ends" / "sweep.txt", END_CODES, corner["vdd"])
    fmax, fmin = ends[0][0], ends[1][0]

    # Sweep the bands in two halves side by side
    step = sweep_step(fmax, steps)
    print(f"dco: band sweep with steps of at most {step * 1e12:.3f} ps, {steps} a cycle at "
          f"{SWEEP_HEADROOM * fmax / 1e9:.3f} GHz", flush=True)
    jobs = []
    for parity in (0, 1):
        name = f"dco_{'even' if parity == 0 else 'odd'}"
        body = dcotune.sweep_body(schedule(parity), SWEEP_LOADS, max_step=f"{step:.4e}")
        jobs.append((name, spicerun.deck(f"DCO bands {name}", body, includes=SWEEP_LEVELS)))
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        runs = [pool.submit(spicerun.run, name, text, folder / name) for name, text in jobs]
        for run in runs:
            run.result()

    # Collect the band table
    fast = np.zeros(dcotune.BANDS)
    slow = np.zeros(dcotune.BANDS)
    power_fast = np.zeros(dcotune.BANDS)
    power_slow = np.zeros(dcotune.BANDS)
    for parity, (name, _) in enumerate(jobs):
        codes = schedule(parity)
        results = dcotune.read_sweep(folder / name / "sweep.txt", codes, corner["vdd"])
        for (band, fine), (frequency, power) in zip(codes, results):
            if fine == FINE_OFF:
                fast[band], power_fast[band] = frequency, power
            else:
                slow[band], power_slow[band] = frequency, power
    check_steps(fast, step, steps)
    shift = 100.0 * max(abs(fmax / fast[-1] - 1.0), abs(fmin / slow[0] - 1.0))
    print(f"dco: simulated in {time.time() - began:.0f} s", flush=True)
    print("dco: band, GHz with fine off, GHz with fine on, mW with fine off", flush=True)
    for band in range(dcotune.BANDS):
        print(f"dco: {band:2d} {fast[band] / 1e9:.4f} {slow[band] / 1e9:.4f} {power_fast[band] * 1e3:.3f}",
              flush=True)

    # Figures
    steps = spacings_pct(fast, slow)
    spicerun.figure("fmin_ghz", fmin / 1e9)
    spicerun.figure("fmax_ghz", fmax / 1e9)
    spicerun.figure("overlap_pct", overlap_pct(fast, slow))
    spicerun.figure("spacing_max_pct", float(np.max(steps)))
    spicerun.figure("spacing_bottom_pct", float(steps[0]))
    band = target_band(fast, slow, dcotune.TARGET)
    spicerun.figure("spacing_4ghz_pct", float(steps[min(band, steps.size - 1)]))
    spicerun.figure("fine_range_pct", fine_range_pct(fast, slow, band))
    share = (dcotune.TARGET - slow[band]) / (fast[band] - slow[band])
    spicerun.figure("power_4ghz_mw", 1e3 * (power_slow[band] + share * (power_fast[band] - power_slow[band])))
    spicerun.figure("load_shift_pct", shift)
    spicerun.figure("cpu_minutes", spicerun.cpu_minutes())
    if np.any(np.diff(fast) <= 0) or np.any(np.diff(slow) <= 0):
        print("dco: warning: the frequency does not rise at every band step", file=sys.stderr, flush=True)


if __name__ == "__main__":
    try:
        main()
    except (spicerun.SimError, measure.MeasureError, dcotune.TuneError) as error:
        print(f"dco: {error}", file=sys.stderr)
        sys.exit(1)
