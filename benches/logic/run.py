#!/usr/bin/env python3
# Logic bench runner
import argparse
import concurrent.futures
import hashlib
import json
import multiprocessing
import resource
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from cocotb_tools import runner as cocotb_runner  # noqa: E402

from benches.logic import cases, reset  # noqa: E402

BUILD = ROOT / "build" / "logic"
TOPLEVEL = "pll_ctrl"
BUILD_JOBS = 2
WORKERS = 3
UNREACHABLE_CASE = "unreachable_tt"
PARAMETER_WIDTHS = {"ENABLE": 1, "PRESET_START": 1, "HOLD": 1, "TRIM_ENABLE": 1, "RATIO": 5, "PRESET_BAND": 6,
                    "PRESET_FINE": 12, "PRESET_DTARGET": 16, "KP": 12, "KI": 16, "SLOPE": 12, "BAND_STEP": 12,
                    "PRESET_DUTY": 6}


class BenchError(RuntimeError):
    pass


def cpu_seconds():
    total = 0.0
    for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN):
        usage = resource.getrusage(who)
        total += usage.ru_utime + usage.ru_stime
    return total


def sources():
    return sorted(str(path) for path in (ROOT / "rtl").glob("*.sv"))


def literal(name, value):
    """A sized hex literal, which Verilator takes for a signed parameter too."""
    width = PARAMETER_WIDTHS[name]
    return f"{width}'h{value & ((1 << width) - 1):x}"


def build(simulator, parameters):
    """Verilate pll_ctrl once for each set of preset parameters."""
    key = ",".join(f"{name}={value}" for name, value in sorted(parameters.items()))
    folder = BUILD / f"{TOPLEVEL}_{hashlib.sha1(key.encode()).hexdigest()[:10]}"
    folder.mkdir(parents=True, exist_ok=True)
    log = folder / "build.log"
    print(f"build {folder.relative_to(ROOT)} ({key})", flush=True)
    try:
        literals = {name: literal(name, value) for name, value in parameters.items()}
        simulator.build(sources=sources(), hdl_toplevel=TOPLEVEL, parameters=literals, build_dir=folder,
                        log_file=log)
    except (RuntimeError, SystemExit) as error:
        raise BenchError(f"Verilator build failed ({error}), see {log}") from error
    return folder


# The runner that built the models, which forked workers inherit: a runner can only test after a build
BUILT = {}


def run_built(name, folder, duration):
    """Run one case on its built model, in a worker of its own so that cases can run side by side."""
    simulator = BUILT["runner"]
    case_dir = BUILD / name
    case_dir.mkdir(parents=True, exist_ok=True)
    result_file = case_dir / "result.json"
    result_file.unlink(missing_ok=True)
    log = case_dir / "sim.log"
    environment = {"LOGIC_CASE": name, "LOGIC_RESULT": str(result_file)}
    if duration is not None:
        environment["LOGIC_DURATION"] = repr(duration * 1e-6)

    wall = time.perf_counter()
    failure = None
    try:
        simulator.test(test_module="benches.logic.bench", hdl_toplevel=TOPLEVEL, build_dir=folder,
                       test_dir=case_dir, extra_env=environment, log_file=log)
    except (RuntimeError, SystemExit) as error:
        failure = f"simulator failed ({error}), see {log}"
    wall = time.perf_counter() - wall
    if failure is not None:
        raise BenchError(failure)
    if not result_file.exists():
        raise BenchError(f"the simulation wrote no result, see {log}")
    result = json.loads(result_file.read_text())
    result["figures"]["run_seconds"] = wall
    return result


def build_all(simulator, names):
    """Build each set of preset parameters once, in turn, and name each case's model or its build failure."""
    folders = {}
    built = {}
    for name in names:
        parameters = cases.set_up(cases.CASES[name]).parameters
        key = tuple(sorted(parameters.items()))
        if key not in built:
            try:
                built[key] = build(simulator, parameters)
            except BenchError as error:
                built[key] = error
        folders[name] = built[key]
    return folders


def report(result):
    status = "pass" if result["passed"] else f"FAIL {result['reason']}"
    print(f"case {result['case']}: {status}", flush=True)
    figures = result["figures"]
    print(f"  {figures['microseconds']:.1f} us, {figures['cycles']} cycles, {figures['events']} events: "
          f"loop {figures['wall_seconds']:.1f} s wall and {figures['cpu_seconds']:.1f} s CPU, "
          f"simulator run {figures['run_seconds']:.1f} s wall", flush=True)
    if "model_tin_fs" in figures:
        print(f"  against model.loop.run over {cases.COMPARE_CYCLES} cycles from the decoder's first update "
              f"(falling edge {figures['first_update']}): {figures['model_d_mismatches']} D mismatches, "
              f"Tin within {figures['model_tin_fs']:.3g} fs; from falling edge {cases.TRACK_FROM}: "
              f"{figures['model_default_d_mismatches']} D mismatches, "
              f"Tin within {figures['model_default_tin_fs']:.3g} fs", flush=True)


def unreachable_flagged(result):
    """1 when the unreachable case ended with cal_error set and lock never up, as its check requires."""
    figures = result["figures"]
    raised = figures.get("cal_error") == 1 and figures.get("lock_cycles") == 0
    return int(bool(result["passed"]) and raised)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run pll_ctrl in Verilator around the phase-domain model.")
    parser.add_argument("--case", action="append", choices=sorted(cases.CASES), help="case to run (default all)")
    parser.add_argument("--duration", type=float, help="run length in us instead of each case's own")
    parser.add_argument("--workers", type=int, default=WORKERS, help=f"cases side by side (default {WORKERS})")
    arguments = parser.parse_args(argv)

    # Keep the C++ build to two jobs
    cocotb_runner.MAX_PARALLEL_BUILD_JOBS = BUILD_JOBS
    simulator = cocotb_runner.get_runner("verilator")

    failures = 0
    status = 0
    flagged = None
    names = arguments.case or list(cases.CASES)
    wall = time.perf_counter()
    folders = build_all(simulator, names)
    BUILT["runner"] = simulator

    # Run the cases side by side and report them in order
    if arguments.workers < 1:
        parser.error("--workers must be at least 1")
    context = multiprocessing.get_context("fork")
    with concurrent.futures.ProcessPoolExecutor(arguments.workers, mp_context=context) as pool:
        pending = {name: pool.submit(run_built, name, folders[name], arguments.duration)
                   for name in names if not isinstance(folders[name], BenchError)}
        for name in names:
            try:
                if isinstance(folders[name], BenchError):
                    raise folders[name]
                result = pending[name].result()
            except BenchError as error:
                print(f"case {name}: FAIL {error}", flush=True)
                failures += 1
                status = 1
                if name == UNREACHABLE_CASE:
                    flagged = 0
                continue
            report(result)
            failures += not result["passed"]
            if name == UNREACHABLE_CASE:
                flagged = unreachable_flagged(result)

    # Run the Icarus reset test once
    try:
        unknowns = reset.reset_unknowns()
    except (reset.ResetError, OSError, ValueError) as error:
        print(f"reset test: FAIL {error}", flush=True)
        unknowns = None
        status = 1

    print(f"failures = {failures}")
    if flagged is not None:
        print(f"unreachable_flagged = {flagged}")
    if unknowns is not None:
        print(f"reset_unknowns = {unknowns}")
    print(f"cpu_minutes = {cpu_seconds() / 60:.2f}")
    print(f"wall_minutes = {(time.perf_counter() - wall) / 60:.2f}")
    return status


if __name__ == "__main__":
    sys.exit(main())
