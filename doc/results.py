#!/usr/bin/env python3
# Results tables from a sign-off run
import csv
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RUN = ROOT / "build" / "signoff" / "pll"
LOGIC = ROOT / "build" / "logic"
BEGIN, END = "<!-- results: begin -->", "<!-- results: end -->"

# Where each bench's figure comes from
SOURCES = {
    "dco": "transistors, oscillator bench",
    "droop": "transistors, oscillator with its duty adjuster and spine",
    "droop.duty_step_min_period": "transistors, oscillator with its duty adjuster, spine and the duty register bank, the "
                                  "code stepped 31 to 32 and back with the top Gray line 30 ps late or early at eight "
                                  "phases",
    "spine": "transistors, oscillator, duty adjuster and spine at the code that the logic's search settles on against "
             "the detector's threshold, 10 mismatch seeds at 4.0 and 2.0 GHz",
    "tdc_psr": "transistors, TDC bench, the ring's phase at each Start over one ripple period at Tin/Ts 0.46 and 0.95",
    "tdc_sweep": "transistors, TDC bench",
    "div": "transistors, divider bench",
    "loop.lock_cycles": "settling run of the loop bench: transistor TDC, spine and kit buffers, behavioural "
                        "oscillator and dividers fitted at the corner and behavioural duty bank, logic in Icarus",
    "loop": "ten-cycle transistor run of the loop bench: every block on transistors, logic in Icarus",
    "loop.model_error_pct": "model replay of the loop bench's settling run against that run (transistor TDC, spine "
                            "and kit buffers, behavioural oscillator, dividers and duty bank, logic in Icarus)",
    "loop.tin_offset": "loop bench's settling run less the model's replay of it with an exact lock point, cycles 16 "
                       "to 24 (transistor TDC, spine and kit buffers, behavioural oscillator, dividers and duty bank, "
                       "logic in Icarus)",
    "model": "phase-domain model fitted to the model bench's transistor block runs at the corner",
    "logic": "logic bench: pll_ctrl in Verilator around the phase-domain model (model and RTL), and the Icarus reset test",
    "pnr": "logic flow",
}


def rows(folder):
    """The sign-off run's figures, one row a spec row and corner."""
    path = folder / "spec" / "values.csv"
    if not path.is_file():
        raise SystemExit(f"results: no {path}; run 'signoff run signoff/pll.toml' first")
    with path.open() as handle:
        found = list(csv.DictReader(handle))
    if not found:
        raise SystemExit(f"results: {path} holds no figure")
    for row in found:
        if not {"row", "where", "value", "unit", "netlist"} <= set(row):
            raise SystemExit(f"results: {path} lacks a column")
    return found


def table(found, limits):
    lines = ["| Row | Figure | Corner | Value | Unit | Limit | From |", "|---|---|---|---|---|---|---|"]
    for row in found:
        figure = limits.get(row["row"], ("", ""))[0]
        bench = figure.split(".")[0]
        source = SOURCES.get(figure, SOURCES.get(bench, bench))
        lines.append(f"| {row['row']} | `{figure}` | {row['where']} | {float(row['value']):.4g} | {row['unit']} | "
                     f"{limits.get(row['row'], ('', ''))[1]} | {source}, {row['netlist']} |")
    return "\n".join(lines)


# Figures of a logic-bench case worth a column, in this order
CASE_FIGURES = (("lock_rose_us", "lock rose, us", "{:.2f}"), ("frequency_max_ratio", "peak output / N fref", "{:.4f}"),
                ("band_end", "band at the end", "{:d}"), ("band_moves", "band moves", "{:d}"))


def logic_cases(folder, names):
    """One row a logic-bench case from its result.json; every case of the bench must have one."""
    import json
    lines = ["| Case | Verdict | " + " | ".join(title for _, title, _ in CASE_FIGURES) + " | Reason |",
             "|---|---|" + "---|" * len(CASE_FIGURES) + "---|"]
    for name in names:
        path = folder / name / "result.json"
        if not path.is_file():
            raise SystemExit(f"results: no {path}; run the logic bench first")
        result = json.loads(path.read_text())
        if result.get("case") != name or "passed" not in result or "figures" not in result:
            raise SystemExit(f"results: {path} is not a result of case {name}")
        figures = result["figures"]
        cells = [form.format(int(figures[key]) if form == "{:d}" else figures[key]) if key in figures else ""
                 for key, _, form in CASE_FIGURES]
        verdict = "pass" if result["passed"] else "FAIL"
        lines.append(f"| `{name}` | {verdict} | " + " | ".join(cells) + f" | {result.get('reason', '')} |")
    return "\n".join(lines)


def limits_of(*paths):
    """{row: (figure, limit text)} from the locked limits and the project's own rows, read as plain TOML."""
    import tomllib
    found = {}
    specs = [spec for path in paths for spec in tomllib.loads(path.read_text()).get("spec", [])]
    for spec in specs:
        bound = " and ".join(text for text in (f"at least {spec['min']}" if "min" in spec else "",
                                                f"at most {spec['max']}" if "max" in spec else "") if text)
        found[spec["name"]] = (spec["figure"], bound)
    return found


def between_markers(path, begin, end, text):
    """Replace what lies between the two marker lines of a document with text."""
    content = path.read_text()
    if begin not in content or end not in content:
        raise SystemExit(f"{path.name} has no markers {begin} and {end}")
    head, rest = content.split(begin, 1)
    _, tail = rest.split(end, 1)
    path.write_text(f"{head}{begin}\n{text}\n{end}{tail}")


def main():
    if len(sys.argv) != 2 or not sys.argv[1].strip():
        raise SystemExit("usage: python3 doc/results.py 'which whole sign-off run made the figures'")
    found = rows(RUN)
    text = table(found, limits_of(ROOT / "signoff" / "pll.limits.toml", ROOT / "signoff" / "pll.toml"))
    header = (f"Each value below was printed by `signoff run signoff/pll.toml`, the whole sign-off, in {sys.argv[1].strip()}. "
              "`python3 doc/results.py` generated this table from that run's values; do not edit it by hand. "
              "Every figure comes from simulated schematic netlists with no layout, and the last column names the run and "
              "which of its blocks were transistors. Rows that gave no figure are listed with their reasons in "
              "`signoff/pending`.")
    sys.path.insert(0, str(ROOT))
    from benches.logic.cases import CASES
    cases = logic_cases(LOGIC, list(CASES))
    case_header = ("## Logic bench cases\n\nEach case ran `pll_ctrl` in Verilator closed around the phase-domain "
                   "model (model and RTL, no transistors) in the sign-off's `logic` bench of the same run; "
                   "`python3 doc/results.py` generated this table from the cases' `build/logic/<case>/result.json`.")
    (ROOT / "doc" / "results.md").write_text(f"# Results\n\n{header}\n\n{text}\n\n{case_header}\n\n{cases}\n")
    between_markers(ROOT / "README.md", BEGIN, END, f"{header}\n\n{text}")
    print(f"results: {len(found)} figures written to README.md and doc/results.md")


if __name__ == "__main__":
    sys.exit(main())
