"""Icarus reset test as the logic bench's reset_unknowns figure."""

import shutil
import subprocess

import pytest

from benches.logic import reset
from benches.logic.run import unreachable_flagged

ROOT = reset.ROOT
BUG = ROOT / "tests" / "cases" / "reset_tb_write_error_unreset.patch"
PORTS = ["bus_rdata", "band", "fine", "ratio", "stop_mask", "duty", "duty_line", "dcc_az", "lock", "hold_out",
         "lol", "cal_error"]

CLEAN = """power-up reset with clk_sd stopped
reset asserted between clock edges
reset_tb: 0 of 12 outputs unknown
reset_tb: 31004 passed, 0 failed
"""

TWO_UNKNOWN = """power-up reset with clk_sd stopped
FAIL unknown output band 101001 fine 0111001 ratio 01101 rdata 0000000000000000 status x000x at 100
reset asserted between clock edges
unknown output stop_mask
unknown output cal_error
reset_tb: 2 of 12 outputs unknown
reset_tb: 29000 passed, 2004 failed
"""


def require(tool):
    assert shutil.which(tool), f"{tool} is not installed"


def test_ports_of_pll_ctrl():
    print("reading the output ports of pll_ctrl")
    assert reset.output_ports() == PORTS


def test_parse_known_counts():
    print("parsing a clean log and one with two unknown outputs")
    assert reset.parse(CLEAN, 0, PORTS) == 0
    assert reset.parse(TWO_UNKNOWN, 1, PORTS) == 2


@pytest.mark.parametrize("text, returncode", [
    ("", 0),
    ("", 1),
    (CLEAN.replace("reset_tb: 0 of 12 outputs unknown\n", ""), 0),
    (CLEAN.replace("reset_tb: 31004 passed, 0 failed\n", ""), 0),
    (CLEAN.replace("0 of 12", "O of 12"), 0),
    (CLEAN.replace("0 of 12", "-1 of 12"), 0),
    (CLEAN.replace("0 of 12", "0 of 11"), 0),
    (CLEAN.replace("0 of 12", "13 of 12"), 0),
    (CLEAN + "reset_tb: 0 of 12 outputs unknown\n", 0),
    (CLEAN.replace("31004 passed", "0 passed"), 0),
    (CLEAN.replace("0 failed", "3 failed"), 1),
    (CLEAN, 1),
    (TWO_UNKNOWN.replace("unknown output cal_error\n", ""), 1),
    (TWO_UNKNOWN.replace("cal_error", "clock"), 1),
    (CLEAN.replace("0 of 12 outputs unknown", "0 of 12 outputs unknown, 3 more"), 0),
], ids=["empty", "empty-crash", "no-count", "no-summary", "letter", "negative", "too-few-checked", "too-many",
        "twice", "no-checks", "failed-known", "crash-after-summary", "unnamed", "unknown-name", "trailing"])
def test_parse_rejects(text, returncode):
    print(f"parsing a bad log with exit status {returncode}")
    with pytest.raises(reset.ResetError):
        reset.parse(text, returncode, PORTS)


def test_missing_simulator(monkeypatch, tmp_path):
    print("running without iverilog on the path")
    monkeypatch.setattr(reset.shutil, "which", lambda tool: None)
    with pytest.raises(reset.ResetError, match="not installed"):
        reset.reset_unknowns(build=tmp_path / "build")


def test_compile_error(tmp_path):
    require("iverilog")
    require("vvp")
    print("compiling a copy of rtl/ with a broken register block")
    rtl = tmp_path / "rtl"
    shutil.copytree(ROOT / "rtl", rtl)
    (rtl / "pll_regs.sv").write_text("module pll_regs (\n")
    with pytest.raises(reset.ResetError, match="iverilog failed"):
        reset.reset_unknowns(rtl=rtl, build=tmp_path / "build")


def test_reset_test_clean():
    require("iverilog")
    require("vvp")
    print("running the reset test on rtl/")
    assert reset.reset_unknowns() == 0


def test_reset_test_catches_unreset_flop(tmp_path):
    require("iverilog")
    require("vvp")
    require("patch")
    print(f"running the reset test on a copy of rtl/ with {BUG.name}")
    shutil.copytree(ROOT / "rtl", tmp_path / "rtl")
    applied = subprocess.run(["patch", "-p1", "-d", str(tmp_path), "-i", str(BUG)], capture_output=True, text=True)
    assert applied.returncode == 0, applied.stdout + applied.stderr
    build = tmp_path / "build"
    unknown = reset.reset_unknowns(rtl=tmp_path / "rtl", build=build)
    print(f"{unknown} outputs unknown")
    assert unknown > 0
    assert "unknown output bus_rdata" in (build / "sim.log").read_text()


def result(passed, cal_error, lock_cycles):
    return {"case": "unreachable_tt", "passed": passed, "reason": "",
            "figures": {"cal_error": float(cal_error), "lock_cycles": lock_cycles}}


def test_unreachable_flagged():
    print("reading the unreachable case's result")
    assert unreachable_flagged(result(True, 1, 0)) == 1
    assert unreachable_flagged(result(False, 0, 0)) == 0
    assert unreachable_flagged(result(False, 1, 12)) == 0
    assert unreachable_flagged({"case": "unreachable_tt", "passed": False, "reason": "plant stopped",
                                "figures": {}}) == 0
