# Icarus reset test as a figure
import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
RTL = ROOT / "rtl"
TESTBENCH = ROOT / "tests" / "rtl" / "reset_tb.sv"
BUILD = ROOT / "build" / "logic" / "reset"
TOP = "reset_tb"
TIMEOUT = 600

COUNT = re.compile(r"^reset_tb: (\d+) of (\d+) outputs unknown$", re.MULTILINE)
SUMMARY = re.compile(r"^reset_tb: (\d+) passed, (\d+) failed$", re.MULTILINE)
UNKNOWN = re.compile(r"^unknown output (\w+)$", re.MULTILINE)
OUTPUT = re.compile(r"^\s*output\s+logic\s*(?:\[[^\]]*\])?\s*([\w\s,]+?)\s*[,)]?\s*$", re.MULTILINE)


class ResetError(RuntimeError):
    pass


def output_ports(rtl=RTL):
    """Names of the output ports of pll_ctrl, from its header."""
    text = (rtl / "pll_ctrl.sv").read_text()
    header = text[text.index("module pll_ctrl"):text.index(");")]
    names = []
    for match in OUTPUT.finditer(header):
        names += [name.strip() for name in match.group(1).split(",") if name.strip()]
    if not names:
        raise ResetError(f"no output ports found in {rtl / 'pll_ctrl.sv'}")
    return names


def parse(text, returncode, outputs):
    """Outputs left unknown, from the reset test's log and exit status."""
    counts = COUNT.findall(text)
    summaries = SUMMARY.findall(text)
    if len(counts) != 1:
        raise ResetError(f"expected one unknown-output count line, found {len(counts)}")
    if len(summaries) != 1:
        raise ResetError(f"expected one pass and fail summary, found {len(summaries)}")
    unknown, checked = (int(value) for value in counts[0])
    passed, failed = (int(value) for value in summaries[0])
    names = UNKNOWN.findall(text)

    # Check the count against the named outputs and the ports of pll_ctrl
    if checked != len(outputs):
        raise ResetError(f"the reset test checked {checked} outputs, pll_ctrl has {len(outputs)}")
    if unknown > checked:
        raise ResetError(f"{unknown} of {checked} outputs unknown is not a count")
    if len(names) != unknown or not set(names) <= set(outputs):
        raise ResetError(f"the count {unknown} disagrees with the named outputs {names}")
    if passed == 0:
        raise ResetError("the reset test made no checks")

    # A failure that no unknown output explains is a broken run, never a zero
    if failed and not unknown:
        raise ResetError(f"the reset test failed {failed} checks with no output unknown")
    if returncode != 0 and not failed:
        raise ResetError(f"the simulator exited with status {returncode} after a clean summary")
    return unknown


def run(command, log):
    try:
        result = subprocess.run([str(part) for part in command], capture_output=True, text=True, timeout=TIMEOUT)
    except subprocess.TimeoutExpired as error:
        raise ResetError(f"{command[0]} ran longer than {TIMEOUT} s") from error
    log.write_text(result.stdout + result.stderr)
    return result


def reset_unknowns(rtl=RTL, build=BUILD):
    """Compile and run the reset test on the sources in `rtl` and count the outputs of pll_ctrl left unknown."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise ResetError(f"{tool} is not installed")
    build.mkdir(parents=True, exist_ok=True)
    sources = [rtl / Path(line).relative_to("rtl") for line in (rtl / "pll_ctrl.f").read_text().split()]
    image = build / f"{TOP}.vvp"
    image.unlink(missing_ok=True)

    # Compile with the flags of the RTL tests
    print(f"reset test: compiling {TESTBENCH.relative_to(ROOT)} on {rtl}", flush=True)
    result = run(["iverilog", "-g2012", "-Wall", "-s", TOP, "-o", image, TESTBENCH, *sources], build / "compile.log")
    if result.returncode != 0 or not image.exists():
        raise ResetError(f"iverilog failed with status {result.returncode}, see {build / 'compile.log'}")

    # Run and read the count
    print("reset test: running", flush=True)
    result = run(["vvp", "-n", image], build / "sim.log")
    try:
        return parse(result.stdout, result.returncode, output_ports(rtl))
    except ResetError as error:
        raise ResetError(f"{error}, see {build / 'sim.log'}") from error
