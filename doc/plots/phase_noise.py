#!/usr/bin/env python3
# Phase noise by source
#
# Generates a PNG of the output phase noise L(f) by source (DCO thermal and flicker, TDC quantisation, skew, the
# TDC ring's own noise, trim, modulator, total) from 10 kHz to 1 GHz, from a corner's fitted parameters in JSON as
# model/params.py writes them. Usage: doc/plots/phase_noise.py CORNER_JSON OUT_PNG
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from model import noise
from model import oscillator as dco
from model.params import Corner, FitError

SOURCES = [("dco_thermal", "DCO thermal"), ("dco_flicker", "DCO flicker"), ("tdc", "TDC quantisation"),
           ("skew", "TDC skew"), ("tdc_ring", "TDC ring"), ("modulator", "modulator"), ("trim", "trim"),
           ("total", "total")]


def main(arguments):
    if len(arguments) != 2:
        print("usage: phase_noise.py CORNER_JSON OUT_PNG", file=sys.stderr)
        return 2
    source, target = (Path(argument) for argument in arguments)
    try:
        corner = Corner.from_json(source)
    except (OSError, FitError) as error:
        print(f"phase_noise: {error}", file=sys.stderr)
        return 1
    print(f"phase_noise: corner {corner.name} from {source}", flush=True)

    # Evaluate every source on a log grid
    offset = np.geomspace(1e4, 1e9, 600)
    try:
        curves = noise.phase_noise(corner, offset)
        jitter = noise.jitter(corner)
    except FitError as error:
        print(f"phase_noise: {error}", file=sys.stderr)
        return 1

    # Draw the curves
    figure, axes = plt.subplots(figsize=(8, 5), dpi=100)
    for name, label in SOURCES:
        style = dict(color="black", linewidth=2.0) if name == "total" else dict(linewidth=1.2)
        axes.semilogx(offset, curves[name], label=label, **style)
    finite = np.concatenate([curves[name] for name, _ in SOURCES])
    axes.set_ylim(max(finite.min(), curves["total"].max() - 120) - 5, curves["total"].max() + 10)
    axes.set_xlim(offset[0], offset[-1])
    axes.set_xlabel("offset frequency (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.set_title(f"Output phase noise by source, corner {corner.name}, "
                   f"{corner.oscillator.frequency / 1e9:.2f} GHz, model estimate")
    axes.text(0.02, 0.03, f"1 to 125 MHz: {jitter['total'] * 1e12:.2f} ps rms", transform=axes.transAxes)

    # Mark the free-running DCO's 1/f^3 corner, where its flicker meets its thermal noise
    flicker_corner = dco.flicker_corner(corner.oscillator)
    if offset[0] <= flicker_corner <= offset[-1]:
        axes.axvline(flicker_corner, color="gray", linestyle=":", linewidth=1.0)
        axes.text(flicker_corner * 1.1, axes.get_ylim()[0] + 30,
                  f"DCO 1/f$^3$ corner {flicker_corner / 1e3:.0f} kHz", fontsize=8, color="gray")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(loc="upper right", fontsize=8)
    figure.tight_layout()
    target.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(target)
    plt.close(figure)
    print(f"phase_noise: wrote {target}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
