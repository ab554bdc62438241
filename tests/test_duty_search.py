"""Duty-cycle search: RTL bench, lint, synthesis and the model twin."""

import collections
import random
import re

import pytest

import model.duty
from model.duty import DutySearch, search_result
from test_rtl import ROOT, SUMMARY, require, run

RTL = ROOT / "rtl"
BENCHES = ROOT / "tests" / "rtl"
BUILD = ROOT / "build" / "rtl_tests" / "duty_search"
SOURCES = [BENCHES / "duty_search_tb.sv", RTL / "duty_search.sv"]
FIELDS = ("start", "track", "load", "load_code", "slow", "hold", "dcc_high")


# Testbench, lint and synthesis

def test_icarus_bench():
    require("iverilog")
    require("vvp")
    BUILD.mkdir(parents=True, exist_ok=True)
    image = BUILD / "duty_search_tb.vvp"
    result = run(["iverilog", "-g2012", "-Wall", "-s", "duty_search_tb", "-o", image, *SOURCES])
    assert result.returncode == 0, result.stdout + result.stderr

    result = run(["vvp", "-n", image], timeout=120)
    print(result.stdout[-3000:])
    summary = SUMMARY.findall(result.stdout)
    assert result.returncode == 0, result.stdout[-3000:] + result.stderr
    assert summary, "testbench printed no summary"
    passed, failed = (int(count) for count in summary[-1])
    assert failed == 0 and passed > 0


def test_verilator_lint():
    require("verilator")
    result = run(["verilator", "--lint-only", "-Wall", "--top-module", "duty_search", RTL / "duty_search.sv"])
    output = result.stdout + result.stderr
    assert result.returncode == 0, output
    assert "%Warning" not in output and "%Error" not in output, output


def test_yosys_synthesis():
    require("yosys")
    BUILD.mkdir(parents=True, exist_ok=True)
    log = BUILD / "yosys_duty_search.log"
    script = "; ".join(
        [
            f"read_slang {RTL / 'duty_search.sv'}",
            "synth -top duty_search",
            "check -assert",
            "select -assert-none t:$dlatch t:$adlatch t:$dlatchsr t:$_DLATCH_* t:$_DLATCHSR_*",
            "stat",
        ]
    )
    result = run(["yosys", "-l", log, "-q", "-p", script])
    assert result.returncode == 0, result.stdout[-3000:] + result.stderr[-3000:]
    text = log.read_text()
    statistics = text[text.rindex("Printing statistics"):]
    assert "LATCH" not in statistics.upper()
    flops = sum(int(count) for count in re.findall(r"^\s+(\d+)\s+\$_DFFE?_\w+$", statistics, re.MULTILINE))
    print(f"duty_search: {flops} flip-flops")
    assert flops > 20


# Twin against hand-worked answers

def run_search(twin, threshold, slow_at=(), limit=20 * 64):
    """Run a search on a detector that reads high above `threshold`; return the cycles until done."""
    twin.falling(True, False, False, 0, False, False, False)
    for cycle in range(1, limit):
        high = twin.duty > threshold and not twin.dcc_az
        if twin.falling(False, False, False, 0, cycle in slow_at, False, high).done:
            return cycle + 1
    raise AssertionError("the search did not finish")


def test_search_result_hand_values():
    """Trials 32, 16, 24, 20, 22, 21 for a threshold of 21 keep 16, 4, 1: code 21."""
    print("duty: search results from hand-worked trial sequences", flush=True)
    trials = []
    assert search_result(lambda code: trials.append(code) or code > 21) == 21
    assert trials == [32, 16, 24, 20, 22, 21]
    assert search_result(lambda code: True) == 0
    assert search_result(lambda code: False) == 63
    assert search_result(lambda code: code > 40) == 40


@pytest.mark.parametrize("threshold, preset", [(2, 63), (3, 0), (21, 32), (60, 0), (61, 63), (-1, 40), (63, 5)])
def test_twin_search_converges(threshold, preset):
    twin = DutySearch.after_reset(preset)
    cycles = run_search(twin, threshold)
    print(f"duty: threshold {threshold} from {preset}: code {twin.duty} after {cycles} cycles", flush=True)
    assert twin.duty == max(threshold, 0)
    assert twin.duty == search_result(lambda code: code > threshold)
    assert 6 * 64 + 1 <= cycles <= 6 * 64 + 3


def test_twin_search_schedule():
    """From code 0 the first walk takes 32 steps, then 8 cycles of auto-zero, then 24 of compare."""
    twin = DutySearch.after_reset(0)
    twin.falling(True, False, False, 0, False, False, False)
    duties, zeroes = [twin.duty], [twin.dcc_az]
    for _ in range(64):
        out = twin.falling(False, False, False, 0, False, False, False)
        duties.append(out.duty)
        zeroes.append(out.dcc_az)
    assert duties[:34] == list(range(0, 33)) + [32]
    assert zeroes[:40] == [True] * 40 and zeroes[40:64] == [False] * 24 and zeroes[64]
    assert twin.trial == 48 and twin.bit_index == 4


def test_twin_slow_sample_repeats():
    twin = DutySearch.after_reset()
    plain = run_search(twin, 20)
    twin = DutySearch.after_reset()
    repeated = run_search(twin, 20, slow_at={100, 101})
    assert twin.duty == 20
    assert repeated == plain + 64


def test_twin_tracking():
    print("duty: tracking one step a period, hold, slow sample, clamps", flush=True)
    twin = DutySearch.after_reset(30)
    codes = [twin.falling(False, True, False, 0, False, False, False).duty for _ in range(4096 * 2)]
    assert codes[4094] == 30 and codes[4095] == 31 and codes[-1] == 32
    assert sum(1 for a, b in zip(codes, codes[1:]) if a != b) == 2
    assert twin.falling(False, True, False, 0, False, False, False).dcc_az is False
    for _ in range(4096):
        twin.falling(False, True, False, 0, False, True, True)
    assert twin.duty == 32
    for cycle in range(4096):
        twin.falling(False, True, False, 0, cycle == 4090, False, True)
    assert twin.duty == 32
    for _ in range(4096):
        twin.falling(False, True, False, 0, False, False, True)
    assert twin.duty == 31

    twin = DutySearch.after_reset(0)
    for _ in range(4096 * 2):
        twin.falling(False, True, False, 0, False, False, True)
    assert twin.duty == 0
    twin = DutySearch.after_reset(63)
    for _ in range(4096 * 2):
        twin.falling(False, True, False, 0, False, False, False)
    assert twin.duty == 63


def test_twin_rejects_a_bad_code():
    with pytest.raises(ValueError):
        DutySearch.after_reset(64)
    with pytest.raises(ValueError):
        DutySearch.after_reset().falling(False, False, True, 70, False, False, False)


# RTL against the twin

def stimulus(seed):
    """Input lines for the replay bench, one a falling edge, and a count of the cases they reach."""
    rng = random.Random(seed)
    twin = DutySearch.after_reset()
    lines = []
    cases = collections.Counter()
    state = dict(start=0, track=0, load=0, load_code=0, slow=0, hold=0, dcc_high=0)

    def add(count, threshold=31, slow_rate=0.0, hold_rate=0.0, **changes):
        state.update(changes)
        for _ in range(count):
            line = dict(state)
            line["dcc_high"] = rng.randint(0, 1) if twin.dcc_az else int(twin.duty > threshold)
            line["slow"] = int(rng.random() < slow_rate)
            line["hold"] = int(rng.random() < hold_rate)
            lines.append(line)
            searching, finishing, trial = twin.searching, twin.finishing, (twin.bit_index, twin.trial)
            out = twin.falling(*(line[name] for name in FIELDS))
            if out.done:
                cases["search done"] += 1
            if searching and twin.searching and twin.window == 0 and trial == (twin.bit_index, twin.trial):
                cases["repeated decision"] += 1
            if line["track"] and not searching and not finishing and twin.window == 0 and twin.interval == 0:
                cases["tracking decision"] += 1
            state.update(start=0, load=0)

    # Searches from both ends, then with slow samples
    add(3)
    for code, threshold in ((0, 2), (63, 61), (17, 40), (45, 0), (30, 63)):
        add(1, load=1, load_code=code)
        add(1, start=1)
        add(6 * 64 + 10, threshold)
    add(1, start=1)
    add(9 * 64, 25, slow_rate=0.004)

    # Tracking, with hold and slow samples, and a drifting threshold
    add(1, load=1, load_code=28)
    for threshold in (35, 35, 20, 20, 63, 0):
        add(4096, threshold, slow_rate=0.0002, hold_rate=0.0001, track=1)
    add(1, load=1, load_code=62)
    add(4096 * 3, 63, track=1)
    add(1, load=1, load_code=1)
    add(4096 * 3, -1, track=1)

    # A search started during tracking, and track dropped in a window
    add(1, start=1)
    add(100, 10, track=1)
    add(500, 10, track=0)
    add(4096 - 30, 10, track=1)
    add(100, 10, track=0)
    add(200, 10, track=1, start=1)
    add(300, 50)
    return lines, cases


def model_log(lines):
    twin = DutySearch.after_reset()
    log = []
    for line in lines:
        out = twin.falling(*(line[name] for name in FIELDS))
        log.append(f"{out.duty} {int(out.dcc_az)} {int(out.busy)} {int(out.done)}")
    return log


def rtl_log(lines):
    require("iverilog")
    require("vvp")
    BUILD.mkdir(parents=True, exist_ok=True)
    image = BUILD / "duty_search_replay_tb.vvp"
    result = run(["iverilog", "-g2012", "-s", "duty_search_replay_tb", "-o", image, *SOURCES])
    assert result.returncode == 0, result.stdout + result.stderr
    path = BUILD / "stimulus.txt"
    path.write_text("".join(" ".join(str(line[name]) for name in FIELDS) + "\n" for line in lines))
    log = BUILD / "rtl.log"
    result = run(["vvp", "-n", image, f"+stimulus={path}", f"+log={log}"], timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    return log.read_text().splitlines()


def test_rtl_matches_twin():
    lines, cases = stimulus(5)
    print(f"duty replay: {len(lines)} cycles", flush=True)
    expected = model_log(lines)
    found = rtl_log(lines)
    assert "X" not in found
    assert len(found) == len(expected)
    for index, (rtl, twin) in enumerate(zip(found, expected)):
        assert rtl == twin, f"cycle {index}: RTL {rtl}, twin {twin}"

    # Check that the stimulus reached what it is for
    codes = {int(entry.split()[0]) for entry in expected}
    print("duty replay: cases", dict(cases), f"{len(codes)} codes")
    assert cases["search done"] >= 6
    assert cases["repeated decision"] >= 2
    assert cases["tracking decision"] >= 10
    assert {0, 63} <= codes and len(codes) >= 40


def test_comparison_catches_a_wrong_twin(monkeypatch):
    """A twin that compares from cycle 41, decides every 2048 cycles or starts at 31 must fail the comparison."""
    lines, _ = stimulus(5)
    found = rtl_log(lines)
    assert found == model_log(lines)
    for name, value in [("COMPARE_FIRST", 41), ("TRACK_WINDOWS", 32), ("FIRST_TRIAL", 31)]:
        print(f"duty replay: twin with {name} = {value}", flush=True)
        monkeypatch.setattr(model.duty, name, value)
        assert found != model_log(lines)
        monkeypatch.undo()


def test_code_moves_one_step_except_on_load():
    """Every change of the code outside a preset load is one step, which the Gray lines rely on."""
    lines, _ = stimulus(5)
    twin = DutySearch.after_reset()
    steps = loads = 0
    for line in lines:
        before = twin.duty
        out = twin.falling(*(line[name] for name in FIELDS))
        if line["load"]:
            loads += abs(out.duty - before) > 1
        else:
            assert abs(out.duty - before) <= 1, f"code {before} to {out.duty} without a load"
            steps += out.duty != before
    print(f"duty replay: {steps} single steps, {loads} loads that jump")
    assert steps > 100 and loads > 0
