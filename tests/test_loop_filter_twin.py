"""Loop filter against its twin on every input, word for word."""

import copy
import random
from collections import Counter
from pathlib import Path

import pytest

from model import logic
from model.logic import INTEGRATOR_SHIFT, LoopFilter
from test_rtl import require, run

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl"
BENCHES = ROOT / "tests" / "rtl"
BUILD = ROOT / "build" / "rtl_tests" / "loop_filter_twin"

FIELDS = ("d", "d_valid", "dtarget", "kp", "ki", "run", "skip", "load", "load_fine", "offset_active", "word_offset",
          "floor_active", "word_floor")
FLAGS = ("d_valid", "run", "skip", "load", "offset_active", "floor_active")
WORD_MAX = 4095
OFFSET_MIN, OFFSET_MAX = -4096, 4095

# Least number of edges for every case the stimulus is for
REACHED = {
    "reset idle": 3, "invalid": 100, "stopped": 100, "D at -512": 10, "D at 511": 10, "Dtarget above the limit": 20,
    "Dtarget below the limit": 20, "Kp change": 50, "Ki change": 50, "load below 64": 10, "load above 4031": 10,
    "load mid-range": 10, "skip kept the word": 40, "offset clamped at 0": 10, "offset clamped at 4095": 10,
    "positive offset near 0": 10, "negative offset near 4095": 10, "offset beside an update": 50,
    "floor clipped the word": 40, "floor clipped the integrator": 40, "floor only below the word": 40,
    "word at 0": 10, "word at 4095": 10, "integrator at 0": 5, "integrator at its maximum": 5, "gear up": 5,
    "gear down": 3, "error small": 200, "error not small": 200, "load with an offset": 3, "load with a floor": 3,
    "load with a skip": 3, "offset with a floor clip": 5, "skip with a floor": 5, "skip with an offset": 5,
}


def twin_arguments(line):
    arguments = {field: line[field] for field in FIELDS}
    for flag in FLAGS:
        arguments[flag] = bool(arguments[flag])
    return arguments


def twin_edge(model, line):
    """One edge of the twin as the testbench logs it: the word and error_small that the edge takes, then every
    output after it, whose combinational ones a copy of the twin gives for the same inputs."""
    arguments = twin_arguments(line)
    taken = model.falling(**arguments)
    taken_small = model.error_small
    probe = copy.deepcopy(model)
    word_next = probe.falling(**arguments)
    return (f"{taken} {int(taken_small)} {model.fine_word} {word_next} {int(model.gear)} "
            f"{int(probe.error_small)}")


def twin_log(lines):
    model = LoopFilter.after_reset(2048)
    return [twin_edge(model, line) for line in lines]


def cases(model, line):
    """Names of the cases that one edge exercises, from the twin's state before the edge."""
    found = set()
    error, fine_next, integrator_next = model.next_values(line["d"])
    update = line["run"] and line["d_valid"] and not line["skip"]
    plain = update and not line["load"]
    floor = line["word_floor"]
    shifted = model.fine_word + line["word_offset"]
    offset = line["offset_active"] and not line["load"]

    if not line["d_valid"]:
        found.add("invalid")
    if not line["run"]:
        found.add("stopped")
    if line["d"] == -512:
        found.add("D at -512")
    if line["d"] == 511:
        found.add("D at 511")
    if line["dtarget"] > logic.DTARGET_LIMIT:
        found.add("Dtarget above the limit")
    if line["dtarget"] < -logic.DTARGET_LIMIT:
        found.add("Dtarget below the limit")
    if line["kp"] != model.kp_used:
        found.add("Kp change")
    if line["ki"] != model.ki_used:
        found.add("Ki change")

    if line["load"]:
        found.add("load below 64" if line["load_fine"] < 64 else
                  "load above 4031" if line["load_fine"] > 4031 else "load mid-range")
        for flag, name in (("offset_active", "load with an offset"), ("floor_active", "load with a floor"),
                           ("skip", "load with a skip")):
            if line[flag]:
                found.add(name)

    if line["skip"] and line["run"] and line["d_valid"] and not line["load"] and fine_next != model.fine_word:
        found.add("skip kept the word")
        if line["floor_active"]:
            found.add("skip with a floor")
        if line["offset_active"]:
            found.add("skip with an offset")

    if offset:
        if shifted < 0:
            found.add("offset clamped at 0")
        if shifted > WORD_MAX:
            found.add("offset clamped at 4095")
        if line["word_offset"] > 0 and model.fine_word < 256:
            found.add("positive offset near 0")
        if line["word_offset"] < 0 and model.fine_word > WORD_MAX - 256:
            found.add("negative offset near 4095")
        if plain:
            found.add("offset beside an update")

    if plain and line["floor_active"]:
        if fine_next < floor:
            found.add("floor clipped the word")
            if offset:
                found.add("offset with a floor clip")
        if integrator_next < floor << INTEGRATOR_SHIFT:
            found.add("floor clipped the integrator")
        if floor < model.fine_word and floor <= fine_next and integrator_next >= floor << INTEGRATOR_SHIFT:
            found.add("floor only below the word")

    if plain:
        if fine_next == 0:
            found.add("word at 0")
        if fine_next == WORD_MAX:
            found.add("word at 4095")
        if integrator_next == 0:
            found.add("integrator at 0")
        if integrator_next == logic.INTEGRATOR_MAX:
            found.add("integrator at its maximum")
    found.add("error small" if abs(error) <= logic.SMALL_ERROR else "error not small")
    return found


def stimulus(seed=23):
    """A few thousand edges over every input, with floors and offsets chosen against a twin that follows the lines,
    and the count of edges for each case."""
    rng = random.Random(seed)
    model = LoopFilter.after_reset(2048)
    reached = Counter()
    state = dict(d=0, d_valid=0, dtarget=-160, kp=84, ki=682, run=0, skip=0, load=0, load_fine=2048,
                 offset_active=0, word_offset=0, floor_active=0, word_floor=0)
    lines = []

    def lock_code(noise):
        centre = logic.limit_target(state["dtarget"]) / 16
        return max(logic.D_MIN, min(logic.D_MAX, round(centre + rng.uniform(-noise, noise))))

    def edge(**changes):
        line = dict(state, **changes)
        before_gear = model.gear
        reached.update(cases(model, line))
        model.falling(**twin_arguments(line))
        if model.gear and not before_gear:
            reached["gear up"] += 1
        if before_gear and not model.gear:
            reached["gear down"] += 1
        lines.append(line)

    def track(count, noise=3, **changes):
        state.update(changes)
        for _ in range(count):
            edge(d=lock_code(noise))

    # Idle after reset
    for _ in range(6):
        reached["reset idle"] += 1
        edge(d=rng.randint(-512, 511), d_valid=rng.randint(0, 1))

    # Load a preset and track small errors of both signs
    edge(load=1, load_fine=2100)
    track(60, run=1, d_valid=1)

    # Invalid samples and a stopped filter over the whole D range
    for _ in range(120):
        edge(d=rng.randint(-512, 511), d_valid=int(rng.random() < 0.5), run=int(rng.random() < 0.6))

    # D over its whole range with large gains, into gear and onto both rails
    state.update(kp=300, ki=20000)
    for _ in range(150):
        edge(d=rng.randint(-512, 511))
    for value in (511, -512):
        for _ in range(12):
            edge(d=value)

    # Calm errors let the gear drop
    track(50, noise=4, kp=53, ki=428)

    # Dtarget over its range and beyond the limit, with errors about the small threshold
    for target in (-160, 2559, 2560, 4000, 32767, -2559, -2560, -9000, -32768, 1000, -1000, 0):
        state.update(dtarget=target)
        for _ in range(14):
            edge(d=lock_code(8))
        edge(d=rng.randint(-512, 511))

    # Kp and Ki changed on many edges, including zero and full scale
    state.update(dtarget=-160)
    for index in range(240):
        if index % 40 == 0:
            edge(load=1, load_fine=rng.randint(500, 3500))
        if rng.random() < 0.5:
            state["kp"] = rng.choice((0, 4095, rng.randint(0, 4095), rng.randint(20, 400)))
        if rng.random() < 0.5:
            state["ki"] = rng.choice((0, 65535, rng.randint(0, 65535), rng.randint(100, 5000)))
        edge(d=lock_code(30))
    state.update(kp=84, ki=682)

    # Loads across the range, alone and with every other input on the same edge
    for index in range(40):
        word = rng.choice((0, 1, 31, 32, 63, 2047, 2048, 4032, 4063, 4094, 4095, rng.randint(0, 4095)))
        extra = {}
        if index % 4 == 1:
            extra.update(offset_active=1, word_offset=rng.randint(OFFSET_MIN, OFFSET_MAX))
        elif index % 4 == 2:
            extra.update(floor_active=1, word_floor=rng.randint(0, 4095))
        elif index % 4 == 3:
            extra.update(skip=1, d_valid=rng.randint(0, 1), run=rng.randint(0, 1))
        edge(load=1, load_fine=word, d=lock_code(40), **extra)
        track(3, noise=20)

    # Trim samples withheld every eighth edge, each reading far from the lock point
    edge(load=1, load_fine=2048)
    for index in range(480):
        if index % 8 == 7:
            edge(skip=1, d=lock_code(0) + rng.choice((-1, 1)) * rng.randint(60, 300),
                 d_valid=int(rng.random() < 0.9))
        else:
            edge(d=lock_code(40))

    # Offsets in 10-edge phases with the word near either rail, the loop running or held
    for rail_word in (lambda: rng.randint(0, 200), lambda: rng.randint(3895, 4095)):
        for phase in range(14):
            edge(load=1, load_fine=rail_word())
            held = phase % 3 == 2
            size = rng.choice((4, 40, 400, 4095))
            for sign in (1, -1):
                offset = max(OFFSET_MIN, min(OFFSET_MAX, sign * size))
                for _ in range(10):
                    edge(d=lock_code(15), offset_active=1, word_offset=offset, run=int(not held))
                track(4, noise=15)
    for offset in (OFFSET_MIN, OFFSET_MAX, -1, 1):
        for _ in range(5):
            edge(d=lock_code(15), offset_active=1, word_offset=offset)

    # Floors above and below the word, with errors that push the word down onto them
    edge(load=1, load_fine=2500)
    for index in range(36):
        placement = index % 4
        word = model.fine_word
        if placement == 0:
            floor = min(WORD_MAX, word + rng.randint(1, 400))
        elif placement == 1:
            floor = max(0, word - rng.randint(2, 60))
        elif placement == 2:
            floor = max(0, word - rng.randint(200, 800))
        else:
            floor = rng.choice((0, WORD_MAX, word))
        push = rng.choice((5, 20, 60))
        for _ in range(rng.randint(15, 40)):
            edge(d=lock_code(0) + rng.randint(push // 2, push), floor_active=1, word_floor=floor)
        for _ in range(8):
            edge(d=lock_code(30), floor_active=1, word_floor=floor)
        if model.fine_word < 400 or model.fine_word > 3700:
            edge(load=1, load_fine=rng.randint(1500, 2600))

    # Random operation with every input live, rails and floors aimed at the twin's word
    for _ in range(1600):
        if rng.random() < 0.04:
            state["kp"] = rng.randint(0, 4095) if rng.random() < 0.3 else rng.randint(30, 300)
        if rng.random() < 0.04:
            state["ki"] = rng.randint(0, 65535) if rng.random() < 0.3 else rng.randint(200, 8000)
        if rng.random() < 0.03:
            state["dtarget"] = rng.choice((rng.randint(-2559, 2559), rng.randint(-32768, 32767), -160))
        word = model.fine_word
        line = dict(
            d=rng.randint(-512, 511) if rng.random() < 0.1 else lock_code(rng.choice((5, 30, 120))),
            d_valid=int(rng.random() < 0.9),
            run=int(rng.random() < 0.9),
            skip=int(rng.random() < 0.1),
            load=int(rng.random() < 0.03),
            load_fine=rng.randint(0, 4095),
            offset_active=int(rng.random() < 0.25),
            word_offset=max(OFFSET_MIN, min(OFFSET_MAX, rng.choice((
                -word - rng.randint(0, 40), WORD_MAX - word + rng.randint(0, 40), rng.randint(-60, 60),
                rng.randint(OFFSET_MIN, OFFSET_MAX))))),
            floor_active=int(rng.random() < 0.35),
            word_floor=max(0, min(WORD_MAX, word + rng.choice((rng.randint(-80, 80), rng.randint(-4095, 4095))))),
        )
        edge(**line)
    return lines, reached


@pytest.fixture(scope="module")
def image():
    require("iverilog")
    require("vvp")
    BUILD.mkdir(parents=True, exist_ok=True)
    target = BUILD / "loop_filter_replay_tb.vvp"
    result = run(["iverilog", "-g2012", "-Wall", "-s", "loop_filter_replay_tb", "-o", target,
                  BENCHES / "loop_filter_replay_tb.sv", RTL / "loop_filter.sv"])
    assert result.returncode == 0, result.stdout + result.stderr
    assert "warning" not in (result.stdout + result.stderr).lower(), result.stdout + result.stderr
    return target


def write_stimulus(path, lines):
    header = f"# {path.name}: written by tests/test_loop_filter_twin.py, one falling clk_ref edge a line\n"
    header += "# " + " ".join(FIELDS) + "\n"
    path.write_text(header + "".join(" ".join(str(int(line[field])) for field in FIELDS) + "\n" for line in lines))


def replay(image, path, name):
    """Run the testbench on a stimulus file and return its log lines and standard output."""
    log = BUILD / f"{name}_rtl.log"
    log.unlink(missing_ok=True)
    result = run(["vvp", "-n", image, f"+stimulus={path}", f"+log={log}"], timeout=60)
    print(result.stdout.strip())
    return result, log


@pytest.fixture(scope="module")
def compared(image):
    lines, reached = stimulus()
    BUILD.mkdir(parents=True, exist_ok=True)
    path = BUILD / "stimulus.txt"
    write_stimulus(path, lines)
    print(f"loop_filter_twin: {len(lines)} edges against the twin", flush=True)
    result, log = replay(image, path, "twin")
    assert result.returncode == 0, result.stdout + result.stderr
    assert f"replayed {len(lines)} cycles" in result.stdout, result.stdout
    return lines, reached, log.read_text().splitlines()


def first_difference(lines, found, expected):
    assert len(found) == len(lines), f"the RTL logged {len(found)} edges for {len(lines)} lines"
    for index, (line, rtl, model) in enumerate(zip(lines, found, expected)):
        if rtl != model:
            inputs = " ".join(f"{field}={line[field]}" for field in FIELDS)
            return f"cycle {index}: {inputs}\n  RTL  {rtl}\n  twin {model}"
    return None


def test_every_output_matches_twin(compared):
    """Log columns: word and error_small taken on the edge, then fine_word, fine_word_next, gear and error_small."""
    lines, _, found = compared
    assert "X" not in found, f"unknown output at cycle {found.index('X')}"
    difference = first_difference(lines, found, twin_log(lines))
    assert difference is None, difference


def test_stimulus_reaches_every_case(compared):
    lines, reached, _ = compared
    for name in sorted(REACHED):
        print(f"loop_filter_twin: {name}: {reached[name]} edges")
    short = {name: reached[name] for name, least in REACHED.items() if reached[name] < least}
    assert not short, f"cases below their count: {short}"
    assert len(lines) >= 3000
    assert len({line["kp"] for line in lines}) > 40 and len({line["ki"] for line in lines}) > 40
    assert {-512, 511} <= {line["d"] for line in lines}
    assert len({line["d"] for line in lines}) > 600


def shifted_floor(original):
    def falling(self, *arguments, **keywords):
        if keywords.get("floor_active") and keywords.get("word_floor", 0) > 0:
            keywords["word_floor"] -= 1
        return original(self, *arguments, **keywords)
    return falling


@pytest.mark.parametrize("mutation", ["floor one code lower", "small error threshold", "Dtarget limit"])
def test_comparison_is_sensitive(compared, monkeypatch, mutation):
    """A twin with one changed constant or branch must disagree with the same RTL log."""
    lines, _, found = compared
    assert first_difference(lines, found, twin_log(lines)) is None
    if mutation == "floor one code lower":
        monkeypatch.setattr(LoopFilter, "falling", shifted_floor(LoopFilter.falling))
    elif mutation == "small error threshold":
        monkeypatch.setattr(logic, "SMALL_ERROR", logic.SMALL_ERROR - 1)
    else:
        monkeypatch.setattr(logic, "DTARGET_LIMIT", logic.DTARGET_LIMIT + 1)
    difference = first_difference(lines, found, twin_log(lines))
    print(f"loop_filter_twin: {mutation}: {difference.splitlines()[0] if difference else 'no difference'}")
    assert difference is not None


@pytest.mark.parametrize("garble, message", [("short", "unparsed stimulus line 13"), ("q", "unparsed stimulus line 13"),
                                              ("x", "unknown value in stimulus line 13")])
def test_garbled_stimulus_fails(image, compared, garble, message):
    lines, _, _ = compared
    path = BUILD / "garbled_stimulus.txt"
    write_stimulus(path, lines[:20])
    text = path.read_text().splitlines()
    kept = text[12].rsplit(" ", 1)[0]
    text[12] = kept if garble == "short" else f"{kept} {garble}"
    path.write_text("\n".join(text) + "\n")
    result, _ = replay(image, path, "garbled")
    assert result.returncode != 0
    assert message in result.stdout + result.stderr


def test_missing_stimulus_fails(image):
    result, _ = replay(image, BUILD / "absent_stimulus.txt", "absent")
    assert result.returncode != 0
    assert "replayed" not in result.stdout
