"""Phase-centring trim and lock detector: RTL benches, lint, synthesis and the model twin."""

import collections
import random
import re
from fractions import Fraction

import pytest

import model.trim
from model.trim import LockDetect, Trim, lock_threshold, target_from_sum
from test_rtl import ROOT, SUMMARY, require, run

RTL = ROOT / "rtl"
BENCHES = ROOT / "tests" / "rtl"
BUILD = ROOT / "build" / "rtl_tests" / "trim"

BENCH_SOURCES = {
    "trim_tb": [BENCHES / "trim_tb.sv", RTL / "trim.sv", RTL / "lock_detect.sv", RTL / "tdc_decode.sv"],
    "lock_detect_tb": [BENCHES / "lock_detect_tb.sv", RTL / "lock_detect.sv"],
}
MODULE_FILES = {"trim": RTL / "trim.sv", "lock_detect": RTL / "lock_detect.sv"}
FIELDS = ("enable", "fast", "load", "dtarget_load", "hold", "d", "d_valid", "lock_enable")


# Testbenches, lint and synthesis

@pytest.mark.parametrize("bench", sorted(BENCH_SOURCES))
def test_icarus_bench(bench):
    require("iverilog")
    require("vvp")
    BUILD.mkdir(parents=True, exist_ok=True)
    image = BUILD / f"{bench}.vvp"
    result = run(["iverilog", "-g2012", "-Wall", "-s", bench, "-o", image, *BENCH_SOURCES[bench]])
    assert result.returncode == 0, result.stdout + result.stderr

    result = run(["vvp", "-n", image], timeout=60)
    print(result.stdout[-3000:])
    summary = SUMMARY.findall(result.stdout)
    assert result.returncode == 0, result.stdout[-3000:] + result.stderr
    assert summary, "testbench printed no summary"
    passed, failed = (int(count) for count in summary[-1])
    assert failed == 0 and passed > 0


@pytest.mark.parametrize("module", sorted(MODULE_FILES))
def test_verilator_lint(module):
    require("verilator")
    result = run(["verilator", "--lint-only", "-Wall", "--top-module", module, MODULE_FILES[module]])
    output = result.stdout + result.stderr
    assert result.returncode == 0, output
    assert "%Warning" not in output and "%Error" not in output, output


@pytest.mark.parametrize("module", sorted(MODULE_FILES))
def test_yosys_synthesis(module):
    require("yosys")
    BUILD.mkdir(parents=True, exist_ok=True)
    log = BUILD / f"yosys_{module}.log"
    script = "; ".join(
        [
            f"read_slang {MODULE_FILES[module]}",
            f"synth -top {module}",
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
    print(f"{module}: {flops} flip-flops")
    assert flops > 10


# Twin against hand-worked answers

def test_target_from_sum_hand_values():
    """s = 1933 is 16 samples of 120.81 codes, 0.08 s = 154.64, so Dtarget = -155 (-9.6875 codes)."""
    print("trim: Dtarget from hand-worked sums", flush=True)
    assert target_from_sum(1933) == -155
    assert target_from_sum(1933) / 16 == -9.6875
    assert target_from_sum(1920) == -154
    assert target_from_sum(1600) == -128
    assert target_from_sum(1688) == -135
    assert target_from_sum(1024) == -82
    assert target_from_sum(3584) == -287


def test_target_from_sum_rounds_exactly():
    """0.08 s is a multiple of 0.04, so 5243/65536 rounds like 0.08 over every sum of accepted samples."""
    print("trim: rounding over sums 1024 to 3584", flush=True)
    for total in range(16 * 64, 16 * 224 + 1):
        assert target_from_sum(total) == -round(Fraction(2 * total, 25))


def test_lock_threshold_hand_values():
    assert lock_threshold(-155) == 116
    assert lock_threshold(-256) == 192
    assert lock_threshold(-257) == 192
    assert lock_threshold(160) == 120
    assert lock_threshold(-64) == 64
    assert lock_threshold(0) == 64
    assert lock_threshold(2559) == 1919


def step_trim(trim, count, d_loop=-10, d_masked=120, valid=True, **inputs):
    """Run the trim twin a cycle at a time, a Start and then a falling edge, with D of the loop, and the masked D
    while withhold is high; return the outputs after each falling edge."""
    settings = dict(enable=True, fast=True, load=False, dtarget_load=0, hold=False)
    settings.update(inputs)
    outputs = []
    for _ in range(count):
        d = d_masked if trim.withhold else d_loop
        trim.rising()
        outputs.append(trim.falling(d=d, d_valid=valid, **settings))
    return outputs


def test_trim_cadence_and_first_measurement():
    print("trim: fast cadence, mask over the next cycle, withhold a cycle later, first Dtarget", flush=True)
    trim = Trim.after_reset()
    outputs = step_trim(trim, 16 * 16 + 3)
    masks = [edge for edge, out in enumerate(outputs, 1) if out.stop_mask]
    withheld = [edge for edge, out in enumerate(outputs, 1) if out.withhold]
    assert masks == [16 * k + 1 for k in range(1, 17)]
    assert withheld == [edge + 1 for edge in masks]
    assert outputs[-2] == (False, True, -128, 0, False)
    assert outputs[-1] == (False, False, target_from_sum(1920), 1920, True)
    assert outputs[-1].dtarget == -154


def test_trim_slow_cadence_and_disable():
    trim = Trim.after_reset()
    outputs = step_trim(trim, 600, fast=False)
    assert [edge for edge, out in enumerate(outputs, 1) if out.stop_mask] == [257, 513]
    outputs = step_trim(trim, 600, enable=False)
    assert not any(out.stop_mask or out.withhold for out in outputs)


def test_trim_rejects_samples():
    print("trim: range limits, invalid samples and hold", flush=True)
    trim = Trim.after_reset()
    for value in (63, 225, 300, -120):
        step_trim(trim, 16, d_masked=value)
    assert trim.sample_count == 0
    step_trim(trim, 16, d_masked=64)
    step_trim(trim, 16, d_masked=224)
    assert (trim.sample_count, trim.sample_sum) == (2, 288)
    step_trim(trim, 16, d_masked=120, valid=False)
    step_trim(trim, 16, d_masked=120, hold=True)
    assert (trim.sample_count, trim.sample_sum) == (2, 288)


def test_trim_hold_skips_a_slot():
    trim = Trim.after_reset()
    outputs = step_trim(trim, 14) + step_trim(trim, 4, hold=True) + step_trim(trim, 20)
    assert [edge for edge, out in enumerate(outputs, 1) if out.stop_mask] == [33]


def test_trim_load():
    trim = Trim.after_reset(reset_dtarget=-100)
    assert trim.outputs() == (False, False, -100, 0, False)
    step_trim(trim, 16 * 17)
    assert trim.measured
    out = trim.falling(enable=True, fast=True, load=True, dtarget_load=-3000, hold=False, d=0, d_valid=True)
    assert out == (False, False, -3000, 0, False)
    assert trim.sample_count == 0


def test_trim_pending_mask_spacing():
    """With an interval shorter than the pipeline, the pending sample sets the spacing to four edges."""
    trim = Trim.after_reset(fast_interval=2, slow_interval=4)
    outputs = step_trim(trim, 40)
    masks = [edge for edge, out in enumerate(outputs, 1) if out.stop_mask]
    assert masks[0] == 3 and all(b - a == 4 for a, b in zip(masks, masks[1:]))


def test_load_makes_the_first_slot_due():
    """A preset start loads on the edge before its first tracking edge, which issues at once; a load followed by a
    disabled edge, as after a band search, leaves the cadence as it was."""
    print("trim: first slot after a load", flush=True)
    for fast in (False, True):
        trim = Trim.after_reset()
        trim.falling(enable=False, fast=fast, load=True, dtarget_load=-120, hold=False, d=0, d_valid=False)
        assert not trim.mask_issued
        outputs = step_trim(trim, 300, fast=fast)
        masks = [edge for edge, out in enumerate(outputs, 1) if out.stop_mask]
        interval = 16 if fast else 256
        assert masks[:2] == [2, 2 + interval]

    trim = Trim.after_reset()
    trim.falling(enable=False, fast=True, load=True, dtarget_load=-120, hold=False, d=0, d_valid=False)
    step_trim(trim, 5, enable=False)
    outputs = step_trim(trim, 20)
    assert [edge for edge, out in enumerate(outputs, 1) if out.stop_mask] == [17]


def test_mask_spans_the_cycle_after_its_falling_edge():
    """stop_mask rises at the Start after the issuing edge and falls at the next Start, so it is high exactly in
    the cycle whose Stop is to be blocked, wherever in that cycle the Stop falls."""
    trim = Trim.after_reset(fast_interval=16)
    levels = []
    for _ in range(40):
        levels.append(("rise", trim.rising()))
        trim.falling(enable=True, fast=True, load=False, dtarget_load=0, hold=False, d=-10, d_valid=True)
        levels.append(("fall", trim.stop_mask))
    high = [index for index, (_, level) in enumerate(levels) if level]
    assert high == [32, 33, 64, 65]
    assert levels[32][0] == levels[64][0] == "rise"


def step_lock(detect, values, dtarget, enable=True, valid=True, withhold=False):
    return [detect.falling(enable, value, valid, withhold, dtarget) for value in values]


def test_lock_rises_on_the_64th_calm_sample():
    print("lock: 64 calm samples, skipped samples, window edge", flush=True)
    detect = LockDetect.after_reset()
    step_lock(detect, [0], -64, valid=False)
    assert step_lock(detect, [0] * 30 + [-8] * 33, -64) == [False] * 63
    assert step_lock(detect, [0], -64) == [True]

    detect = LockDetect.after_reset()
    step_lock(detect, [0], -155, valid=False)
    step_lock(detect, [-10] * 40, -155)
    step_lock(detect, [300] * 5, -155, valid=False)
    step_lock(detect, [-300] * 5, -155, withhold=True)
    assert step_lock(detect, [-10] * 24, -155)[-2:] == [False, True]


def test_lock_falls_over_the_threshold():
    detect = LockDetect.after_reset()
    step_lock(detect, [0], -256, valid=False)
    step_lock(detect, [-16] * 64, -256)
    assert step_lock(detect, [-4, -28], -256) == [True, True]
    assert step_lock(detect, [-16], -257) == [True]
    assert step_lock(detect, [-4], -257) == [False]
    assert step_lock(detect, [-16] * 63, -257)[-1] is False
    assert step_lock(detect, [-16], -257) == [True]
    assert step_lock(detect, [-16], -257, enable=False) == [False]
    assert detect.calm_count == 0


def test_lock_limits_dtarget_like_the_filter():
    detect = LockDetect.after_reset()
    step_lock(detect, [0], 3000, valid=False)
    assert detect.dtarget_used == 2559
    step_lock(detect, [160] * 64, 3000)
    assert step_lock(detect, [279, 280], 3000) == [True, False]


def test_twin_rejects_an_impossible_d():
    with pytest.raises(ValueError):
        Trim.after_reset().falling(True, True, False, 0, False, 600, True)
    with pytest.raises(ValueError):
        LockDetect.after_reset().falling(True, -513, True, False, 0)


# RTL against the twin

def stimulus(seed, fast_interval, slow_interval):
    """Input lines for the replay bench, one a falling edge, and a count of the cases they reach. A twin runs
    alongside so that the masked samples carry a measurement-like D with some out of range, invalid or under
    hold."""
    rng = random.Random(seed)
    twin = Trim.after_reset(fast_interval=fast_interval, slow_interval=slow_interval)
    state = dict(enable=0, fast=0, load=0, dtarget_load=0, hold=0, d=0, d_valid=0, lock_enable=0)
    lines = []
    cases = collections.Counter()

    def masked():
        roll = rng.random()
        if roll < 0.2:
            return rng.choice([63, 64, 224, 225, 40, 300]), 1
        if roll < 0.3:
            return rng.randint(110, 130), 0
        return rng.randint(110, 130), 1

    def add(count, loop_d=lambda: rng.randint(-13, -6), hold_rate=0.0, **changes):
        state.update(changes)
        burst = 0
        for _ in range(count):
            line = dict(state)
            if twin.withhold:
                line["d"], line["d_valid"] = masked()
            else:
                line["d"], line["d_valid"] = loop_d(), int(rng.random() > 0.03)
            if burst == 0 and rng.random() < hold_rate:
                burst = rng.randint(1, 6)
            line["hold"] = int(burst > 0)
            burst = max(0, burst - 1)
            lines.append(line)

            # Note the cases that this edge reaches
            due = twin.interval_count >= (fast_interval if line["fast"] else slow_interval) - 1
            if line["enable"] and due and line["hold"]:
                cases["slot under hold"] += 1
            if line["enable"] and due and twin.mask_pipe:
                cases["slot while pending"] += 1
            if twin.withhold and line["d_valid"]:
                if twin.hold_seen or line["hold"]:
                    cases["sample under hold"] += 1
                elif line["d"] in (64, 224):
                    cases["sample at a limit"] += 1
                elif line["d"] in (63, 225):
                    cases["sample just out of range"] += 1
            count_before = twin.sample_count
            twin.falling(bool(line["enable"]), bool(line["fast"]), bool(line["load"]), line["dtarget_load"],
                         bool(line["hold"]), line["d"], bool(line["d_valid"]))
            if twin.measured and twin.sample_count == 0 and count_before == 15:
                cases["measurement"] += 1
            state["load"] = 0

    # Idle, then a preset Dtarget
    add(4)
    add(1, load=1, dtarget_load=-155)

    # Fast measurements while the loop settles and locks
    add(700, enable=1, fast=1, lock_enable=1)

    # Droop holds, then large errors that drop lock
    add(200, hold_rate=0.15)
    add(30, loop_d=lambda: rng.choice([-30, 25, -10]))

    # Slow cadence, relock
    add(600, fast=0)

    # Disabled with a mask possibly pending
    add(20, enable=0, lock_enable=0)

    # Reload a positive Dtarget and track it
    add(1, load=1, dtarget_load=40, enable=1, fast=1, lock_enable=1)
    add(150, loop_d=lambda: rng.randint(0, 5))

    # Extreme D, then a Dtarget beyond the filter's limit
    add(10, loop_d=lambda: rng.choice([-512, 511, -352, 351]))
    add(1, load=1, dtarget_load=-3000)
    add(120, loop_d=lambda: rng.randint(-163, -157))
    add(500, loop_d=lambda: rng.randint(-13, -6), hold_rate=0.02)
    return lines, cases


def model_log(lines, fast_interval, slow_interval):
    trim = Trim.after_reset(fast_interval=fast_interval, slow_interval=slow_interval)
    detect = LockDetect.after_reset()
    log = []
    for index, line in enumerate(lines):
        # The replay bench's clock falls first, so every edge but the first follows a Start
        if index:
            trim.rising()
        withhold, dtarget = trim.withhold, trim.dtarget
        out = trim.falling(bool(line["enable"]), bool(line["fast"]), bool(line["load"]), line["dtarget_load"],
                           bool(line["hold"]), line["d"], bool(line["d_valid"]))
        lock = detect.falling(bool(line["lock_enable"]), line["d"], bool(line["d_valid"]), withhold, dtarget)
        log.append(f"{int(out.stop_mask)} {int(out.withhold)} {out.dtarget} {out.dfull} {int(out.measured)} "
                   f"{int(lock)}")
    return log


def rtl_log(lines, fast_interval, slow_interval):
    require("iverilog")
    require("vvp")
    folder = BUILD / f"replay_{fast_interval}_{slow_interval}"
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / "trim_replay_tb.vvp"
    result = run(["iverilog", "-g2012", "-s", "trim_replay_tb",
                  "-P", f"trim_replay_tb.FAST_INTERVAL={fast_interval}",
                  "-P", f"trim_replay_tb.SLOW_INTERVAL={slow_interval}",
                  "-o", image, BENCHES / "trim_tb.sv", RTL / "trim.sv", RTL / "lock_detect.sv"])
    assert result.returncode == 0, result.stdout + result.stderr
    path = folder / "stimulus.txt"
    path.write_text("".join(" ".join(str(line[name]) for name in FIELDS) + "\n" for line in lines))
    log = folder / "rtl.log"
    result = run(["vvp", "-n", image, f"+stimulus={path}", f"+log={log}"], timeout=60)
    assert result.returncode == 0, result.stdout + result.stderr
    return log.read_text().splitlines()


@pytest.mark.parametrize("fast_interval, slow_interval", [(16, 256), (2, 8)])
def test_rtl_matches_twin(fast_interval, slow_interval):
    lines, cases = stimulus(12, fast_interval, slow_interval)
    print(f"trim replay: {len(lines)} cycles, intervals {fast_interval} and {slow_interval}", flush=True)
    expected = model_log(lines, fast_interval, slow_interval)
    found = rtl_log(lines, fast_interval, slow_interval)
    assert "X" not in found
    assert len(found) == len(expected)
    for index, (rtl, twin) in enumerate(zip(found, expected)):
        assert rtl == twin, f"cycle {index}: RTL {rtl}, twin {twin}"

    # Check that the stimulus reached what it is for
    rows = [[int(field) for field in entry.split()] for entry in expected]
    masks = sum(row[0] for row in rows)
    targets = {row[2] for row in rows}
    locks = [row[5] for row in rows]
    rises = sum(1 for a, b in zip(locks, locks[1:]) if b > a)
    falls = sum(1 for a, b in zip(locks, locks[1:]) if b < a)
    print(f"trim replay: {masks} masks, {len(targets)} Dtarget values, lock rose {rises} and fell {falls} times")
    assert {-155, 40, -3000} <= targets and len(targets) >= 6
    assert any(row[4] for row in rows) and rises >= 2 and falls >= 2
    assert masks >= 25
    print("trim replay: cases", dict(cases))
    for case in ("slot under hold", "sample under hold", "sample at a limit", "sample just out of range"):
        assert cases[case] > 0, case
    assert cases["measurement"] >= 3
    if fast_interval < 3:
        assert cases["slot while pending"] > 0


def test_comparison_catches_a_wrong_twin(monkeypatch):
    """A twin that accepts 225, withholds one edge late or locks on 63 samples must fail the same comparison."""
    lines, _ = stimulus(12, 16, 256)
    found = rtl_log(lines, 16, 256)
    assert found == model_log(lines, 16, 256)
    for name, value in [("SAMPLE_MAX", 225), ("MASK_TO_SAMPLE", 4), ("LOCK_SAMPLES", 63)]:
        print(f"trim replay: twin with {name} = {value}", flush=True)
        monkeypatch.setattr(model.trim, name, value)
        assert found != model_log(lines, 16, 256)
        monkeypatch.undo()
