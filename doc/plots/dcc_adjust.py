#!/usr/bin/env python3
# Duty against adjuster code
#
# Generates a PNG of the duty at clk_tile against the duty code at 4.0 and 2.0 GHz from the curves.json that the
# dcc_curve bench writes in its run folder. Usage: doc/plots/dcc_adjust.py CURVES_JSON OUT_PNG CORNER
import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np


def main(arguments):
    if len(arguments) != 3:
        print("usage: dcc_adjust.py CURVES_JSON OUT_PNG CORNER", file=sys.stderr)
        return 2
    source, target, corner = Path(arguments[0]), Path(arguments[1]), arguments[2]
    try:
        curves = json.loads(source.read_text())
    except (OSError, ValueError) as error:
        print(f"dcc_adjust: {error}", file=sys.stderr)
        return 1
    if not curves:
        print(f"dcc_adjust: {source} holds no curves", file=sys.stderr)
        return 1

    # Draw each frequency's curve
    figure, axes = plt.subplots(figsize=(6.4, 4.2), dpi=100)
    for tag, curve in sorted(curves.items()):
        order = np.argsort(curve["codes"])
        codes = np.asarray(curve["codes"])[order]
        duties = np.asarray(curve["tile"])[order]
        label = f"{curve['frequency'] / 1e9:.2f} GHz (band {curve['band']}, fine {curve['fine']})"
        axes.plot(codes, duties, marker=".", markersize=4, linewidth=1.0, label=label)
        print(f"dcc_adjust: {tag} {codes.size} codes, {duties.min():.2f} to {duties.max():.2f} %", flush=True)

    # Mark the range that the adjuster must reach
    for level in (38.0, 62.0):
        axes.axhline(level, color="grey", linewidth=0.8, linestyle="--")
    axes.axvline(32, color="grey", linewidth=0.8, linestyle=":")
    axes.set_xlabel("duty code")
    axes.set_ylabel("duty at clk_tile (%)")
    axes.set_xlim(0, 63)
    axes.grid(True, linewidth=0.3)
    axes.legend(loc="upper left", fontsize=8)
    axes.set_title(f"dcc_curve bench at {corner}: transistors, schematic, no mismatch", fontsize=9)
    figure.tight_layout()
    figure.savefig(target)
    print(f"dcc_adjust: wrote {target}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
