#!/usr/bin/env python3
# Fitted corners for the logic bench
import argparse
import json
import math
import re
import shlex
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from model.params import BANDS, Corner, FitError, validate  # noqa: E402

CORNERS = ("tt", "ss", "ff")
RESULTS = ROOT / "build" / "signoff" / "pll"
OUTPUT = ROOT / "tests" / "cases"
GIGAHERTZ = 1e9
INTEGER = re.compile(r"\d+")


def _number(token):
    try:
        return float(token)
    except ValueError:
        return None


def read_table(path, bands=BANDS):
    """Band table of a DCO bench log: the frequency in Hz of each band at fine 0 and at fine 127.

    A row is a `dco:` line that begins with a band and a number, and it must hold exactly the band, the two
    frequencies in GHz and the power. Other `dco:` lines are headers."""
    path = Path(path)
    if not path.is_file():
        raise FitError(f"{path}: no DCO bench log")
    rows = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.startswith("dco:"):
            continue
        tokens = line[len("dco:"):].split()
        if len(tokens) < 2 or not INTEGER.fullmatch(tokens[0]) or _number(tokens[1]) is None:
            continue

        # Check the row's fields
        values = [_number(token) for token in tokens[1:]]
        if len(tokens) != 4 or any(value is None or not math.isfinite(value) or value <= 0 for value in values):
            raise FitError(f"{path}:{number}: garbled band row {line!r}")
        band = int(tokens[0])
        if band >= bands:
            raise FitError(f"{path}:{number}: band {band} outside 0 to {bands - 1}")
        if band in rows:
            raise FitError(f"{path}:{number}: band {band} repeated")
        rows[band] = (round(values[0] * GIGAHERTZ), round(values[1] * GIGAHERTZ))

    # Check the table as a whole
    missing = [band for band in range(bands) if band not in rows]
    if missing:
        raise FitError(f"{path}: band {', '.join(map(str, missing))} missing from the table")
    fast = [float(rows[band][0]) for band in range(bands)]
    slow = [float(rows[band][1]) for band in range(bands)]
    for band in range(bands):
        if slow[band] >= fast[band]:
            raise FitError(f"{path}: band {band} is not slower at fine 127 than at fine 0")
    for name, column in (("fine 0", fast), ("fine 127", slow)):
        for band in range(1, bands):
            if column[band] <= column[band - 1]:
                raise FitError(f"{path}: band {band} is not faster than band {band - 1} at {name}")
    return {"fine_0": fast, "fine_127": slow}


def read_corner(path):
    """The model bench's corner as it stands in its JSON file, after checking it."""
    path = Path(path)
    if not path.is_file():
        raise FitError(f"{path}: no model corner")
    try:
        data = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise FitError(f"{path}: not JSON ({error})") from error
    validate(Corner.from_dict(data))
    if "bands" in data or "generated_by" in data:
        raise FitError(f"{path}: a model corner that already carries a band table or a generator note")
    return data


def fitted_corner(results, name, command, run):
    """The logic bench's case file of one corner: the generator note, the model's corner and the band table."""
    results = Path(results)
    corner_file = results / "spec" / "model" / name / "corner.json"
    table_file = results / "spec" / "dco" / name / "command.log"
    corner = read_corner(corner_file)
    bands = read_table(table_file)
    note = (f"benches/logic/corners.py ({command}) from the {run}: the band table from "
            f"spec/dco/{name}/command.log, the rest from spec/model/{name}/corner.json")
    data = {"generated_by": note, **corner, "bands": bands}
    validate(Corner.from_dict(data))
    return data


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    parser = argparse.ArgumentParser(description="Write the logic bench's fitted corners from sign-off results.")
    parser.add_argument("--results", type=Path, default=RESULTS, help="sign-off results folder of the pll")
    parser.add_argument("--run", required=True, help="the run that made the results, for the generator note")
    parser.add_argument("--output", type=Path, default=OUTPUT, help="folder of the case files")
    arguments = parser.parse_args(argv)
    command = shlex.join(["python3", "-m", "benches.logic.corners", *argv])

    # Read every corner before writing any
    written = {}
    for name in CORNERS:
        print(f"corners: reading {name} from {arguments.results}", flush=True)
        written[name] = fitted_corner(arguments.results, name, command, arguments.run)

    # Write the case files
    for name, data in written.items():
        path = arguments.output / f"logic_{name}.json"
        path.write_text(json.dumps(data, indent=2) + "\n")
        oscillator = data["oscillator"]
        print(f"corners: {path.name}: band {oscillator['band']} fine {oscillator['fine']:.2f} at "
              f"{oscillator['frequency'] / GIGAHERTZ:.4f} GHz, bands {data['bands']['fine_127'][0] / GIGAHERTZ:.4f} "
              f"to {data['bands']['fine_0'][-1] / GIGAHERTZ:.4f} GHz", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
