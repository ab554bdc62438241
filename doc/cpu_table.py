#!/usr/bin/env python3
# CPU table of a whole sign-off run
import re
import sys
from pathlib import Path

from results import between_markers

ROOT = Path(__file__).resolve().parent.parent
RUN = ROOT / "build" / "signoff" / "pll"
BEGIN, END = "<!-- cpu: begin -->", "<!-- cpu: end -->"
CORNERS = ("tt", "ss", "ff")

# Shares of the whole run (architecture, CI time); the faults and the flow are not built yet
SHARES = {"loop": 25, "spine": 12, "tdc_psr": 15, "model": 10, "dco": 4, "droop": 4, "tdc_sweep": 4, "div": 4,
          "logic": 4}
# The whole run must finish within 70 minutes, so on N cores its benches may take 70 N CPU-minutes
WHOLE_RUN_MINUTES = 70
FIGURE = re.compile(r"(?m)^\s*cpu_minutes\s*=\s*(\S+)\s*$")


def bench_minutes(log):
    """The last cpu_minutes figure that a bench printed in its log."""
    log = Path(log)
    if not log.is_file():
        raise SystemExit(f"cpu_table: no {log}")
    found = FIGURE.findall(log.read_text(errors="replace"))
    if not found:
        raise SystemExit(f"cpu_table: {log} holds no cpu_minutes figure")
    try:
        value = float(found[-1])
    except ValueError:
        raise SystemExit(f"cpu_table: {log} gives cpu_minutes as '{found[-1]}', not a number") from None
    if not value > 0:
        raise SystemExit(f"cpu_table: {log} gives cpu_minutes of {value}")
    return value


def minutes_by_bench(folder, shares=SHARES):
    """{bench: {corner: CPU-minutes}} for every bench with a share; every bench must have run."""
    found = {}
    for bench in shares:
        logs = sorted((folder / "spec" / bench).glob("*/command.log"))
        if not logs:
            raise SystemExit(f"cpu_table: bench {bench} has no run under {folder / 'spec' / bench}")
        found[bench] = {log.parent.name: bench_minutes(log) for log in logs}
    return found


def table(found, cores, shares=SHARES):
    """Markdown rows: each bench's CPU-minutes at each corner, its total and its share of the allowance."""
    allowance = WHOLE_RUN_MINUTES * cores
    total = sum(sum(corners.values()) for corners in found.values())
    lines = [f"| Bench | tt | ss | ff | Total | Share of {allowance} | Its share | Share of the run's {total:.1f} |",
             "|---|---|---|---|---|---|---|---|"]
    for bench, corners in found.items():
        cells = [f"{corners[corner]:.1f}" if corner in corners else "" for corner in CORNERS]
        if set(corners) - set(CORNERS):
            cells[0] = " ".join(f"{corners[corner]:.1f} ({corner})" for corner in corners)
        spent = sum(corners.values())
        verdict = "within" if spent <= shares[bench] / 100 * allowance else "over"
        lines.append(f"| `{bench}` | {' | '.join(cells)} | {spent:.1f} | {100 * spent / allowance:.1f} % | "
                     f"{shares[bench]} % ({verdict}) | {100 * spent / total:.1f} % |")
    return "\n".join(lines), total


def main():
    if len(sys.argv) != 3 or not sys.argv[2].isdigit():
        raise SystemExit("usage: python3 doc/cpu_table.py 'which whole sign-off run made the figures' CORES")
    cores = int(sys.argv[2])
    rows, total = table(minutes_by_bench(RUN), cores)
    header = (f"Each figure is the `cpu_minutes` that a bench printed in {sys.argv[1].strip()}, in CPU-minutes "
              f"(transistor and model runs alike). `python3 doc/cpu_table.py` generated this table from that run's "
              f"bench logs; do not edit it by hand. The benches took {total:.1f} CPU-minutes in all. A share is "
              f"taken of the whole run's allowance, {WHOLE_RUN_MINUTES} minutes on {cores} cores.")
    between_markers(ROOT / "doc" / "cpu_time.md", BEGIN, END, f"{header}\n\n{rows}")
    print(f"cpu_table: {len(SHARES)} benches written to doc/cpu_time.md")


if __name__ == "__main__":
    main()
