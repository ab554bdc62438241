#!/usr/bin/env python3
# Loop reference runs
import json
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from model import converter as tdc  # noqa: E402
from model import loop  # noqa: E402
from model.params import Corner  # noqa: E402

CORNER = ROOT / "tests" / "cases" / "model_corner.json"
OUTPUT = ROOT / "tests" / "cases" / "loop_reference.json"
FIELDS = ("tin", "d", "error", "fine_word", "gear", "frequency", "stop_times")


def runs():
    """Three runs at the made-up corner: a preset start 1 % fast, a start 4 % slow that takes the gear, and a start
    in lock with thermal noise and supply ripple."""
    corner = Corner.from_json(CORNER)
    lock_tin = tdc.lock_tin(corner)
    word = loop.lock_word(corner)
    ripple = loop.Noise(thermal=True, ripple_volts=0.02, ripple_frequency=10e6)
    return {
        "preset_fast": (corner, loop.Start(tin=lock_tin, fine_word=word - 128), 300, None, 0),
        "gear_slow": (corner, loop.Start(tin=0.4 * corner.reference_period, fine_word=word + 512), 300, None, 0),
        "noise_in_lock": (corner, loop.Start(tin=lock_tin, fine_word=word), 300, ripple, 3),
    }


def record(result):
    return {name: getattr(result, name).tolist() for name in FIELDS}


def main():
    data = {"generated_by": "tests/cases/loop_reference.py"}
    for name, (corner, start, cycles, noise, seed) in runs().items():
        print(f"loop reference: {name}, {cycles} cycles", flush=True)
        data[name] = record(loop.run(corner, start, cycles, noise=noise, seed=seed))
    OUTPUT.write_text(json.dumps(data) + "\n")
    print(f"loop reference: written to {OUTPUT.relative_to(ROOT)}", flush=True)


if __name__ == "__main__":
    main()
