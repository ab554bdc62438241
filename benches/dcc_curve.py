#!/usr/bin/env python3
# Duty adjuster curve bench
import concurrent.futures
import json
import os
import sys
import time

import numpy as np

from benchlib import dcotune
from benchlib import dutycurve
from benchlib import measure
from benchlib import spicerun
from benches import spine

TARGETS = (4.0e9, 2.0e9)


def code_list():
    """Codes to run, from DCC_CODES (comma-separated, in run order) or every code upward."""
    text = os.environ.get("DCC_CODES", "").strip()
    if not text:
        return list(range(2 ** dcotune.DUTY_BITS))
    try:
        codes = [int(word) for word in text.split(",")]
    except ValueError as error:
        raise dutycurve.CurveError(f"DCC_CODES holds something other than codes: {text!r}") from error
    for code in codes:
        dcotune.duty_bits(code)
    return codes


def consecutive_pairs(codes, duties):
    """Steps between the codes run that differ by one, as {lower code: step in %}."""
    found = dict(zip(codes, duties))
    return {code: found[code + 1] - found[code] for code in sorted(found) if code + 1 in found}


def main():
    began = time.time()
    codes = code_list()
    spine.check_levels()
    chosen = spine.find_codes()
    print(f"dcc_curve: {len(codes)} duty codes at each frequency: {codes}", flush=True)
    folder = spicerun.workdir()
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        futures = {target: pool.submit(dutycurve.run, f"curve_{target / 1e9:.0f}ghz", *chosen[target], codes, target)
                   for target in TARGETS}
        curves = {target: future.result() for target, future in futures.items()}

    record = {}
    for target, curve in curves.items():
        tag = f"{target / 1e9:.0f}ghz"
        band, fine = chosen[target]
        print(f"dcc_curve: {tag} at band {band} fine {fine}, {curve.frequency / 1e9:.4f} GHz", flush=True)
        for code, tile, spine_duty in sorted(zip(curve.codes, curve.tile, curve.spine)):
            print(f"dcc_curve: {tag} code {code:2d} duty {tile:.3f} % at clk_tile, {spine_duty:.3f} % at the spine input",
                  flush=True)
        pairs = consecutive_pairs(curve.codes, curve.tile)
        if not pairs:
            raise dutycurve.CurveError("no two consecutive codes were run, so no step can be judged")
        largest = max(pairs, key=lambda code: abs(pairs[code]))
        values = np.asarray(curve.tile)
        found = dict(zip(curve.codes, curve.tile))
        print(f"dcc_curve: {tag} largest step {pairs[largest]:.3f} % from code {largest}; "
              f"{sum(step <= 0 for step in pairs.values())} of {len(pairs)} steps do not rise", flush=True)
        for node, value in curve.slews.items():
            print(f"dcc_curve: {tag} worst 20-80 % slew at {node}: {value * 1e12:.2f} ps", flush=True)
        spicerun.figure(f"duty_min_{tag}_pct", float(values.min()))
        spicerun.figure(f"duty_max_{tag}_pct", float(values.max()))
        if 32 in found:
            spicerun.figure(f"duty_code32_{tag}_pct", found[32])
        spicerun.figure(f"step_max_{tag}_pct", abs(pairs[largest]))
        spicerun.figure(f"falling_steps_{tag}", float(sum(step <= 0 for step in pairs.values())))
        spicerun.figure(f"slew_max_{tag}_ps", max(curve.slews.values()) * 1e12)
        record[tag] = dict(band=band, fine=fine, frequency=curve.frequency, codes=curve.codes, tile=curve.tile,
                           spine=curve.spine, slews=curve.slews)
    (folder / "curves.json").write_text(json.dumps(record, indent=1))
    print(f"dcc_curve: simulated in {time.time() - began:.0f} s", flush=True)
    spicerun.figure("cpu_minutes", spicerun.cpu_minutes())


if __name__ == "__main__":
    try:
        main()
    except (spicerun.SimError, measure.MeasureError, dcotune.TuneError) as error:
        print(f"dcc_curve: {error}", file=sys.stderr)
        sys.exit(1)
