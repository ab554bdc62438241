# ngspice runs for the benches
import concurrent.futures
import os
import re
import resource
import subprocess
import threading
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
SPICE = ROOT / "spice"

# Messages after which a run's results are worthless
ERRORS = re.compile(
    r"^\s*(error|fatal)\b(?!\s*=)|simulation\(s\) aborted|interrupted due to error|timestep too small|"
    r"no such command|is not a valid .* line|^undefined parameter|unable to open|"
    r"could not find a valid modelname|too (few|many) parameters for subcircuit|"
    r"unknown subckt|no such vector",
    re.IGNORECASE | re.MULTILINE)
FAILED_MEASURE = re.compile(r"^\s*(?:error: measure\s+(\S+)|\.?meas(?:ure)?\s+\w+\s+(\S+).*failed!)", re.IGNORECASE | re.MULTILINE)
FINISHED = "PLLRUN-DONE"


class SimError(RuntimeError):
    pass


def environment_file(name):
    """A file that the sign-off tool hands to a bench, by its environment variable."""
    value = os.environ.get(name)
    if not value:
        raise SimError(f"{name} is not set: run the bench through signoff (make {{bench}} or signoff sim)")
    path = Path(value)
    if not path.is_file():
        raise SimError(f"{name} names {path}, which does not exist")
    return path


def workdir():
    value = os.environ.get("SIGNOFF_DIR")
    if not value:
        raise SimError("SIGNOFF_DIR is not set: run the bench through signoff")
    path = Path(value)
    path.mkdir(parents=True, exist_ok=True)
    return path


def corner():
    """The corner's name, supply, temperature and parameters, as the sign-off tool states them."""
    names = {"corner": "SIGNOFF_CORNER", "vdd": "SIGNOFF_VDD", "temp": "SIGNOFF_TEMP", "rscale": "SIGNOFF_RSCALE",
             "cscale": "SIGNOFF_CSCALE", "cwire": "SIGNOFF_CWIRE", "vth_sigma": "SIGNOFF_VTH_SIGMA"}
    found = {}
    for key, variable in names.items():
        if variable not in os.environ:
            raise SimError(f"{variable} is not set: run the bench through signoff")
        text = os.environ[variable]
        found[key] = text if key == "corner" else float(text)
    return found


# Raise the kit cells' extracted resistors of micro-ohms to this: ngspice finds no operating point with them
LEAST_OHMS = 1e-3
RESISTOR = re.compile(r"(?im)^(r\S*[ \t]+\S+[ \t]+\S+[ \t]+)([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(?=[ \t]|$)")


def solvable(text, least=LEAST_OHMS):
    """The netlist with every resistor below least ohms raised to least."""
    return RESISTOR.sub(lambda match: f"{match[1]}{least:g}" if float(match[2]) < least else match[0], text)


_NETLIST_LOCK = threading.Lock()


def netlist():
    """The leaf cells that the sign-off tool hands over, made solvable, as a file in the work folder.

    It is written once a process and moved into place whole, because benches build decks from several threads."""
    path = workdir() / "cells.solvable.spice"
    with _NETLIST_LOCK:
        if not getattr(netlist, "written", False):
            partial = path.with_suffix(f".{os.getpid()}.part")
            partial.write_text(solvable(environment_file("SIGNOFF_NETLIST").read_text()))
            os.replace(partial, path)
            netlist.written = True
    return path


def deck(title, body, includes=(), mismatch=False, seed=None, cells=None):
    """A whole deck: corner header, leaf cells, the given spice/ levels, then the body.

    cells names a netlist of the leaf cells to include in place of the sign-off's, for a study that rewrites them.
    """
    header = environment_file("SIGNOFF_HEADER")
    if seed is not None:
        # ngspice keeps the first seed it reads, so the header's own seed line is replaced in a copy
        copy = workdir() / f"header.seed{int(seed)}.spice"
        copy.write_text(re.sub(r"(?im)^\.option\s+seed\s*=\s*\S+", f".option seed={int(seed)}", header.read_text()))
        header = copy
    lines = [f"* {title}", f".include {header}"]
    lines.append(f".param mc_on={1 if mismatch else 0}")
    if cells is not None and not Path(cells).is_file():
        raise SimError(f"missing leaf netlist {cells}")
    lines.append(f".include {cells if cells is not None else netlist()}")
    for name in includes:
        path = Path(name) if os.path.isabs(str(name)) else SPICE / name
        if not path.is_file():
            raise SimError(f"missing SPICE level {path}")
        lines.append(f".include {path}")
    lines += [body.strip(), ".end", ""]
    return "\n".join(lines)


def control(*commands):
    """A .control block that runs the commands and marks the end of the analyses."""
    return "\n".join([".control", *commands, f"echo {FINISHED}", "quit", ".endc"])


def check_log(text, name="run"):
    """Raise SimError unless the log shows a finished run with no error and no failed measure."""
    if found := ERRORS.search(text):
        raise SimError(f"{name}: ngspice reported '{found.group(0).strip()}'")
    if failed := FAILED_MEASURE.search(text):
        raise SimError(f"{name}: measure {failed.group(1) or failed.group(2)} failed")
    if FINISHED not in text:
        raise SimError(f"{name}: the analysis did not reach its end (no {FINISHED} in the log)")
    return text


def run(name, text, folder=None, timeout_minutes=60):
    """Write folder/name.sp, run it in batch mode there, and return the checked log."""
    folder = Path(folder) if folder else workdir()
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.sp"
    path.write_text(text)
    log = folder / f"{name}.log"
    try:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True,
                              timeout=timeout_minutes * 60, stdin=subprocess.DEVNULL)
    except subprocess.TimeoutExpired as error:
        raise SimError(f"{name}: ngspice ran past {timeout_minutes} minutes") from error
    output = done.stdout + done.stderr
    log.write_text(output)
    if done.returncode != 0:
        raise SimError(f"{name}: ngspice exited with {done.returncode}; see {log}")
    return check_log(output, name)


def run_parallel(jobs, processes=2, folder=None):
    """Run (name, text) pairs, a few at a time; return their logs in order."""
    with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, processes)) as pool:
        futures = [pool.submit(run, name, text, folder) for name, text in jobs]
        return [future.result() for future in futures]


def measures(text):
    """{name: value} of the lines 'name = number' in a log."""
    found = {}
    for name, value in re.findall(r"(?m)^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$", text):
        found[name.lower()] = float(value)
    for name, value in re.findall(r"(?m)^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s+(?:at|from|targ|trig)", text):
        found.setdefault(name.lower(), float(value))
    return found


def read_table(path, columns=None):
    """Columns of a wrdata file; wrdata writes a time column before every vector."""
    path = Path(path)
    if not path.is_file():
        raise SimError(f"missing simulation output {path}")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise SimError(f"{path} holds something other than numbers: {error}") from error
    if data.size == 0 or data.shape[0] < 2:
        raise SimError(f"{path} holds no samples")
    if data.shape[1] % 2:
        raise SimError(f"{path} has {data.shape[1]} columns, not time and value pairs")
    time = data[:, 0]
    values = [data[:, index] for index in range(1, data.shape[1], 2)]
    if columns is not None and len(values) != columns:
        raise SimError(f"{path} has {len(values)} vectors, not {columns}")
    return time, values


def figure(name, value, digits=6):
    """Print one figure in the form the sign-off tool reads."""
    if value is None or not np.isfinite(value):
        raise SimError(f"figure {name} has no finite value")
    print(f"{name} = {value:.{digits}g}", flush=True)


def cpu_minutes():
    """CPU time of this bench and the simulations it has waited for."""
    total = 0.0
    for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN):
        usage = resource.getrusage(who)
        total += usage.ru_utime + usage.ru_stime
    return total / 60
