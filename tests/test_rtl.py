"""Control logic tests."""

import math
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl"
BENCHES = ROOT / "tests" / "rtl"
BUILD = ROOT / "build" / "rtl_tests"

SOURCES = [ROOT / line for line in (RTL / "pll_ctrl.f").read_text().split()]
COSIM_WRAPPER = RTL / "cosim" / "pll_ctrl_cosim.sv"

TESTBENCHES = [
    "tdc_decode_tb",
    "loop_filter_tb",
    "fine_sdm_tb",
    "handshake_tb",
    "reset_tb",
    "pll_ctrl_tb",
    "duty_lines_tb",
]

SUMMARY = re.compile(r"(\d+) passed, (\d+) failed")
VDD = 0.7


def run(command, cwd=ROOT, timeout=900):
    print("running:", " ".join(str(part) for part in command), flush=True)
    result = subprocess.run(
        [str(part) for part in command],
        cwd=cwd,
        capture_output=True,
        text=True,
        timeout=timeout,
    )
    return result


def require(tool):
    path = shutil.which(tool)
    assert path, f"{tool} is not installed"
    return path


def compile_cosim(folder, **parameters):
    require("iverilog")
    folder.mkdir(parents=True, exist_ok=True)
    overrides = []
    for name, value in parameters.items():
        overrides += ["-P", f"pll_ctrl_cosim.{name}={value}"]
    # ngspice lowers the case of sim_args, so the file name stays lowercase
    target = folder / "pll_ctrl_cosim.vvp"
    result = run(
        ["iverilog", "-g2012", "-s", "pll_ctrl_cosim", *overrides, "-o", target, COSIM_WRAPPER, *SOURCES]
    )
    assert result.returncode == 0, result.stdout + result.stderr
    return target


@pytest.mark.parametrize("bench", TESTBENCHES)
def test_icarus_bench(bench):
    require("iverilog")
    require("vvp")
    BUILD.mkdir(parents=True, exist_ok=True)
    image = BUILD / f"{bench}.vvp"
    result = run(["iverilog", "-g2012", "-Wall", "-s", bench, "-o", image, BENCHES / f"{bench}.sv", *SOURCES])
    assert result.returncode == 0, result.stdout + result.stderr

    result = run(["vvp", "-n", image])
    print(result.stdout[-3000:])
    summary = SUMMARY.findall(result.stdout)
    assert result.returncode == 0, result.stdout[-3000:] + result.stderr
    assert summary, "testbench printed no summary"
    passed, failed = (int(count) for count in summary[-1])
    assert failed == 0 and passed > 0


def test_yosys_synthesis():
    require("yosys")
    BUILD.mkdir(parents=True, exist_ok=True)
    log = BUILD / "yosys.log"
    script = "; ".join(
        [
            "read_slang " + " ".join(str(source) for source in SOURCES),
            "synth -top pll_ctrl",
            "check -assert",
            "select -assert-none t:$dlatch t:$adlatch t:$dlatchsr t:$_DLATCH_* t:$_DLATCHSR_*",
            "stat",
        ]
    )
    result = run(["yosys", "-l", log, "-q", "-p", script])
    assert result.returncode == 0, result.stdout[-3000:] + result.stderr[-3000:]
    text = log.read_text()
    cells = re.findall(r"^\s+(\d+)\s+cells$", text, re.MULTILINE)
    print("synthesised cells:", cells[-1] if cells else "unknown")
    assert cells and int(cells[-1]) > 1000


@pytest.mark.parametrize("top, sources", [("pll_ctrl", SOURCES), ("pll_ctrl_cosim", [COSIM_WRAPPER, *SOURCES])])
def test_verilator_lint(top, sources):
    require("verilator")
    result = run(["verilator", "--lint-only", "-Wall", "--top-module", top, *sources])
    assert result.returncode == 0, result.stdout + result.stderr


def read_outputs(path):
    columns = []
    for line in path.read_text().splitlines():
        fields = line.split()
        if fields:
            columns.append([float(field) for field in fields])
    assert columns, f"{path} is empty"
    times = [row[0] for row in columns]
    levels = [[value > VDD / 2 for value in row[1::2]] for row in columns]
    assert all(len(row) == 26 for row in levels), "expected 26 output bits"

    def word(row, first, width):
        value = 0
        for bit in row[first:first + width]:
            value = 2 * value + int(bit)
        return value

    return [(time, word(row, 0, 6), word(row, 6, 7), word(row, 13, 5), word(row, 18, 6), word(row, 24, 1), word(row, 25, 1))
            for time, row in zip(times, levels)]


def window(samples, start, stop):
    chosen = [sample for sample in samples if start <= sample[0] <= stop]
    assert chosen, f"no samples between {start} and {stop}"
    return chosen


@pytest.mark.parametrize("dtarget, direction, trim", [(-128, "falls", 1), (128, "rises", 0)])
def test_cosim_smoke(dtarget, direction, trim):
    require("ngspice")
    assert Path("/usr/local/lib/ngspice/ivlng.so").exists(), "ngspice has no ivlng.so"
    band, fine, ratio, duty = 37, 2064, 12, 45
    duty_line = duty ^ duty >> 1
    folder = BUILD / f"cosim_{direction}"
    if folder.exists():
        shutil.rmtree(folder)
    compile_cosim(folder, PRESET_BAND=band, PRESET_FINE=fine, PRESET_DTARGET=dtarget, RATIO=ratio, PRESET_DUTY=duty,
                  TRIM_ENABLE=trim)
    shutil.copy(BENCHES / "cosim_smoke.sp", folder / "cosim_smoke.sp")
    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\n")

    result = run(["ngspice", "-b", "cosim_smoke.sp", "-o", "cosim_smoke.log"], cwd=folder, timeout=600)
    log = (folder / "cosim_smoke.log").read_text()
    assert result.returncode == 0, log[-3000:]
    assert "cosim smoke run complete" in log, log[-3000:]

    samples = read_outputs(folder / "cosim_smoke.txt")
    print(f"{len(samples)} samples from ngspice")

    # Presets during reset, which is released at 20 ns
    for _, band_code, fine_code, ratio_code, duty_code, auto_zero, _ in window(samples, 1e-9, 19e-9):
        assert (band_code, fine_code, ratio_code, duty_code, auto_zero) == (band, fine // 32, ratio, duty_line, 0)

    # Band, ratio and duty lines hold after reset; tracking decides first after 4096 cycles
    for _, band_code, _, ratio_code, duty_code, auto_zero, _ in window(samples, 19e-9, 420e-9):
        assert (band_code, ratio_code, duty_code, auto_zero) == (band, ratio, duty_line, 0)

    # With the trim on, the preset start masks one whole reference cycle, from the rising edge after the first
    # tracking edge to the next rising edge, within 50 ns of the reset's release
    masked = [sample[0] for sample in samples if sample[6]]
    print(f"stop_mask high from {masked[0] * 1e9:.1f} to {masked[-1] * 1e9:.1f} ns" if masked else "no mask")
    if trim:
        assert masked and masked[0] < 50e-9
        first = masked[0] / 4e-9
        assert 0 < first - math.floor(first) < 0.05
        assert 3.8e-9 < masked[-1] - masked[0] < 4.0e-9
        assert len(masked) == round((masked[-1] - masked[0]) / 0.1e-9) + 1
    else:
        assert not masked

    # Fine code moves against the error: D is 0, so e = -Dtarget
    late = window(samples, 380e-9, 420e-9)
    mean = sum(sample[2] for sample in late) / len(late)
    print(f"fine code starts at {fine / 32:.2f} and averages {mean:.2f} at the end")
    if direction == "falls":
        assert mean < fine / 32 - 5
    else:
        assert mean > fine / 32 + 5


GAIN_PARAMETER = re.compile(r"parameter\s+logic\s+\[\d+:0\]\s+(KP|KI|SLOPE)\s*=\s*\d+'d(\d+)\s*,")


def reset_gains(text):
    """The KP, KI and SLOPE defaults that a source text declares."""
    return {name: int(value) for name, value in GAIN_PARAMETER.findall(text)}


def test_reset_gains_reader():
    text = "parameter logic [11:0] KP = 12'd53,\n    parameter logic [15:0]        KI   = 16'd426,\n"
    assert reset_gains(text) == {"KP": 53, "KI": 426}
    assert reset_gains("parameter logic [11:0] KP = 12'h35,") == {}


def test_reset_gains_are_the_typical_corners():
    """The logic comes out of reset with the loop gains and slope of the typical corner's DCO and TDC."""
    from model import converter
    from model.logic import loop_gains, nominal_slope, register_words, slope_word
    from model.params import Corner

    corner = Corner.from_json(ROOT / "tests" / "cases" / "logic_tt.json")
    state_time = converter.state_time(corner.converter)
    kp, ki = loop_gains(corner.oscillator.fine_gain, state_time)
    kp_word, ki_word, _ = register_words(kp, ki, 0.0)
    expected = {"KP": kp_word, "KI": ki_word, "SLOPE": slope_word(nominal_slope(corner.oscillator.fine_gain,
                                                                                 state_time))}
    assert expected == {"KP": 53, "KI": 426, "SLOPE": 156}
    for path in ("pll_ctrl.sv", "pll_regs.sv", "cosim/pll_ctrl_cosim.sv"):
        assert reset_gains((ROOT / "rtl" / path).read_text()) == expected, path
