"""Droop hold and band re-centring: testbenches, lint, synthesis and the model twins."""

import random
import re
from pathlib import Path

import pytest

from model import hold as twin
from model.hold import DroopHold, Recentre
from test_rtl import SUMMARY, require, run

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl"
BENCHES = ROOT / "tests" / "rtl"
BUILD = ROOT / "build" / "rtl_tests" / "droop_hold"

MODULES = ("droop_hold", "recentre")
HOLD_FIELDS = ("armed", "d", "d_valid", "withhold", "fine_word", "dfull", "slope", "e_small", "shift_up",
               "shift_down", "band_step", "dtarget")
RECENTRE_FIELDS = ("enable", "hold", "fine_word", "band", "band_step")
LATCHES = "t:$dlatch t:$adlatch t:$dlatchsr t:$_DLATCH_* t:$_DLATCHSR_*"


@pytest.fixture(scope="module")
def images():
    require("iverilog")
    require("vvp")
    BUILD.mkdir(parents=True, exist_ok=True)
    compiled = {}
    for module in MODULES:
        image = BUILD / f"{module}_tb.vvp"
        result = run(["iverilog", "-g2012", "-Wall", "-s", f"{module}_tb", "-o", image,
                      BENCHES / f"{module}_tb.sv", RTL / f"{module}.sv"])
        assert result.returncode == 0, result.stdout + result.stderr
        assert "warning" not in (result.stdout + result.stderr).lower(), result.stdout + result.stderr
        compiled[module] = image
    return compiled


@pytest.mark.parametrize("module", MODULES)
def test_testbench(images, module):
    result = run(["vvp", "-n", images[module]], timeout=60)
    print(result.stdout[-3000:])
    summary = SUMMARY.findall(result.stdout)
    assert result.returncode == 0, result.stdout[-3000:] + result.stderr
    assert summary, "testbench printed no summary"
    passed, failed = (int(count) for count in summary[-1])
    assert failed == 0 and passed > 0


@pytest.mark.parametrize("module", MODULES)
def test_verilator_lint(module):
    require("verilator")
    result = run(["verilator", "--lint-only", "-Wall", "--top-module", module, RTL / f"{module}.sv"])
    assert result.returncode == 0, result.stdout + result.stderr
    assert "%Warning" not in result.stdout + result.stderr


@pytest.mark.parametrize("module", MODULES)
def test_yosys_synthesis(module):
    require("yosys")
    BUILD.mkdir(parents=True, exist_ok=True)
    log = BUILD / f"{module}_yosys.log"
    script = "; ".join([
        f"read_slang {RTL / f'{module}.sv'}",
        f"synth -top {module}",
        "check -assert",
        f"select -assert-none {LATCHES}",
        "stat",
    ])
    result = run(["yosys", "-l", log, "-q", "-p", script], timeout=120)
    assert result.returncode == 0, result.stdout[-3000:] + result.stderr[-3000:]
    cells = re.findall(r"^\s+(\d+)\s+cells$", log.read_text(), re.MULTILINE)
    print(f"{module}: {cells[-1] if cells else 'unknown'} cells")
    assert cells and int(cells[-1]) > 50


def replay(image, fields, lines, name):
    """Run the testbench on a stimulus file and return its output lines."""
    BUILD.mkdir(parents=True, exist_ok=True)
    stimulus = BUILD / f"{name}_stimulus.txt"
    log = BUILD / f"{name}_rtl.log"
    stimulus.write_text("".join(" ".join(str(int(line[field])) for field in fields) + "\n" for line in lines))
    result = run(["vvp", "-n", image, f"+stimulus={stimulus}", f"+log={log}"], timeout=60)
    assert result.returncode == 0, result.stdout + result.stderr
    print(result.stdout.strip())
    return log.read_text().splitlines()


def wrap(value, dfull=1920):
    """D kept within Ts/Tst of zero, as a wrap of Tin keeps it (dfull is Ts/Tst in Q.4)."""
    span = max(1, min(dfull >> 4, 351))
    while value > span:
        value -= 2 * span
    while value < -span:
        value += 2 * span
    return value


def clamp_word(value):
    return max(0, min(twin.FINE_WORD_MAX, value))


def hold_stimulus(seed=11):
    """Lines for droop_hold with the fine word frozen whenever the twin holds, as the filter would freeze it,
    and the twin's state after every edge."""
    rng = random.Random(seed)
    model = DroopHold.after_reset()
    state = dict(armed=0, d_valid=1, withhold=0, fine_word=2048, dfull=1920, slope=160, band_step=300, dtarget=-160)
    lines, states = [], []
    phase = -10

    def add(count, rise, noise=2, walk=16, word_step=None, small=0.5, invalid=0.02, extreme=0.0, shifts=0.0,
            **changes):
        nonlocal phase
        state.update(changes)
        for _ in range(count):
            phase = wrap(phase + (rise() if callable(rise) else rise) + rng.randint(-noise, noise), state["dfull"])
            if model.restore:
                state["fine_word"] = model.restore_word
            elif not model.hold and not model.pinned:
                step = rng.randint(-walk, walk) if word_step is None else word_step
                state["fine_word"] = clamp_word(state["fine_word"] + step)
            shift = rng.choice((-1, 1)) if rng.random() < shifts else 0
            line = dict(state, d=phase, e_small=int(rng.random() < small), shift_up=int(shift > 0),
                        shift_down=int(shift < 0))
            if len(lines) % 256 == 255:
                line.update(withhold=1, d=min(351, state["dfull"] >> 4))
            elif rng.random() < invalid:
                line.update(d_valid=0)
            elif rng.random() < extreme:
                line.update(d=rng.choice((-512, -400, 400, 511)))
            falling(model, line)
            lines.append(line)
            states.append(dict(vars(model), pinned=model.pinned))

    # Unarmed, then locked with noise
    add(6, 0)
    add(12, 30)
    add(40, 0, armed=1)

    # Short droops, each followed by the floor and its release
    for rise in (25, 40, 60, 17):
        add(rng.randint(6, 30), rise)
        add(50, 0, small=0.9)

    # Steps about the threshold, a fast clock and wild words
    add(60, 14, noise=1, small=0.3)

    # Rounding ties that decide the threshold: 15 codes less 9.5 and 14 codes plus 6.5 stay at 230
    add(20, 15, noise=0, word_step=19, slope=256, fine_word=1000)
    add(20, 14, noise=0, word_step=-13)
    add(30, -30)
    add(40, 0, walk=2000, slope=4095)
    add(40, lambda: rng.choice((20, 20, 0)), walk=600, slope=160)

    # A droop past the time-out, a second hold, then the floor
    add(560, 22)
    add(5, 22)
    add(3, 0)
    add(520, 0, small=0.0)
    add(10, 22)
    add(40, 0, small=0.95)

    # Disarm during a hold and during the floor
    add(6, 30)
    add(3, 30, armed=0)
    add(10, 0, armed=1)
    add(6, 30)
    add(8, 0, small=0.0)
    add(4, 0, armed=0)
    add(10, 0, armed=1)

    # New trim and gain values, some changed while dividing
    add(30, 0, dfull=3200, slope=320)
    add(30, 0, slope=0)
    for _ in range(10):
        add(3, 0, dfull=rng.randint(1104, 3200), slope=rng.randint(1, 400))
    add(30, 0, slope=7)
    add(8, 40)
    add(20, 0)
    add(30, 0, dfull=1104, slope=96)

    # A fast clock, whose windows pin the word and move it slower
    add(600, -30, walk=2)
    add(300, -8, walk=2)

    # Smaller leads move the pinned word on, a window without one nudges it, and the window after frees it
    add(256, -2, walk=2)
    add(800, 0, walk=2, small=0.0)

    # A lead pinned again, freed by a small error after the nudge
    add(600, -12, walk=2)
    add(520, 0, walk=2, small=0.0)
    add(300, 0, small=0.9)

    # A long droop: the time-out pins the word, lagging windows move the floor, band moves shift it
    add(20, 0)
    add(2600, 22, shifts=0.01)
    add(600, 0, small=0.95, shifts=0.005)
    add(900, 22)
    add(600, 0, small=0.0, dtarget=-4000)
    add(900, 22, dtarget=-160)
    add(600, 0, small=0.0, dtarget=4000)
    add(40, 0, small=0.9, dtarget=-160)
    add(20, 0, band_step=4000)
    add(530, 25, shifts=0.05)

    # Random operation
    for _ in range(60):
        state.update(armed=int(rng.random() < 0.9))
        if rng.random() < 0.2:
            state.update(dfull=rng.randint(0, 16383), slope=rng.randint(0, 4095))
        add(rng.randint(1, 12), rng.randint(-60, 60), noise=rng.randint(0, 30), walk=rng.choice((4, 64, 4095)),
            small=rng.random(), invalid=0.1, extreme=0.03)
    return lines, states


def recentre_stimulus(seed=5):
    """Lines for recentre where the band and word follow each move one cycle after it, as the filter loads them."""
    rng = random.Random(seed)
    model = Recentre.after_reset()
    state = dict(enable=0, hold=0, fine_word=4000, band=3, band_step=260)
    lines, outputs = [], []
    pending = None

    def add(count, drift, noise=20, hold=0.0, **changes):
        nonlocal pending
        state.update(changes)
        for _ in range(count):
            state["fine_word"] = clamp_word(state["fine_word"] + drift + rng.randint(-noise, noise))
            line = dict(state, hold=int(rng.random() < hold) if hold else state["hold"])
            lines.append(line)
            if pending:
                state.update(band=pending[0], fine_word=pending[1])
                pending = None
            output = model.falling(*(line[field] for field in RECENTRE_FIELDS))
            outputs.append(output)
            if output[0]:
                pending = output[1:3]

    # Disabled at the rail, then the slow rail down to band 0
    add(10, 40)
    add(400, 40, enable=1)
    add(20, 40, enable=0)
    add(20, 40, enable=1)

    # Fast rail up to band 63
    add(20, -400)
    add(400, -40, band=60)

    # Holds at the rail, and a word about the edges of the eighth
    add(200, 40, band=30, hold=0.03)
    add(150, 0, fine_word=3584, noise=30)
    add(150, 0, fine_word=512, noise=30)
    add(70, 0, fine_word=512, noise=0)
    add(70, 0, fine_word=3583, noise=0)
    add(70, 0, fine_word=3584, noise=0)

    # Steps that clamp the word, and a disable in the count
    add(70, 0, fine_word=3700, band=20, band_step=4000)
    add(70, 0, fine_word=300, band_step=4095)
    add(40, -30, band_step=100)
    add(30, -30, enable=0)
    add(70, -30, enable=1)

    # A fast clock, whose windows move the word slower
    add(600, -30, walk=2)
    add(300, -8, walk=2)

    # A long droop: the time-out pins the word, lagging windows move the floor, band moves shift it
    add(20, 0)
    add(2600, 22, shifts=0.01)
    add(600, 0, small=0.95, shifts=0.005)
    add(900, 22)
    add(600, 0, small=0.0, dtarget=-4000)
    add(900, 22, dtarget=-160)
    add(600, 0, small=0.0, dtarget=4000)
    add(40, 0, small=0.9, dtarget=-160)
    add(20, 0, band_step=4000)
    add(530, 25, shifts=0.05)

    # Random operation
    for _ in range(60):
        if rng.random() < 0.3:
            state.update(band_step=rng.randint(0, 4095))
        if rng.random() < 0.2:
            state.update(fine_word=rng.randint(0, 4095), band=rng.randint(0, 63))
        add(rng.randint(1, 40), rng.randint(-50, 50), noise=rng.randint(0, 100), hold=rng.choice((0, 0, 0.05)),
            enable=int(rng.random() < 0.9))
    return lines, outputs


def falling(model, line):
    """One edge of the twin for a stimulus line."""
    fields = [line[field] for field in HOLD_FIELDS[:8]]
    shift = line["shift_up"] - line["shift_down"]
    return model.falling(*fields, shift=shift, band_step=line["band_step"], dtarget=line["dtarget"])


def hold_log(lines):
    """The twin's outputs for a stimulus, run open loop as the testbench runs it."""
    model = DroopHold.after_reset()
    found = []
    for line in lines:
        hold, floor_active, word_floor = falling(model, line)
        found.append(f"{int(hold)} {int(floor_active)} {word_floor} {int(model.restore)} {model.restore_word} "
                     f"{int(model.pinned)} {int(model.slow_sample)}")
    return found


def test_droop_hold_matches_twin(images):
    lines, states = hold_stimulus()
    print(f"droop_hold: {len(lines)} cycles against the twin", flush=True)
    expected = hold_log(lines)
    found = replay(images["droop_hold"], HOLD_FIELDS, lines, "droop_hold")
    assert "X" not in found
    assert len(found) == len(expected)
    for index, (rtl, model) in enumerate(zip(found, expected)):
        assert rtl == model, f"cycle {index}: RTL {rtl}, twin {model}"

    # Check that the stimulus reached what it is for
    holds = [state["hold"] for state in states]
    floors = [state["floor_active"] for state in states]
    rises = sum(1 for before, after in zip(holds, holds[1:]) if after and not before)
    calm_ends = sum(1 for before, after, line in zip(floors, floors[1:], lines[1:])
                    if before and not after and line["armed"] and line["e_small"])
    print(f"droop_hold: {rises} holds, {sum(holds)} cycles held, {calm_ends} floors released by small errors")
    assert rises >= 8 and calm_ends >= 3
    assert any(state["blocked"] for state in states)
    assert any(before["hold"] and not after["hold"] and not line["armed"]
               for before, after, line in zip(states, states[1:], lines[1:]))
    assert {state["floor_step"] for state in states} >= {49, 40, 4095}
    pins = sum(1 for before, after in zip(states, states[1:]) if after["pinned"] and not before["pinned"])
    slews = sum(1 for before, after in zip(states, states[1:]) if after["floor_offset"] > before["floor_offset"])
    print(f"droop_hold: {pins} pinned floors, {slews} floor moves")
    moves = [(after["floor_offset"] - before["floor_offset"], after["floor_step"])
             for before, after in zip(states, states[1:]) if after["floor_offset"] > before["floor_offset"]]
    print(f"droop_hold: floor moves {sorted(set(moves))[:12]}")
    assert pins >= 2 and slews >= 8
    assert any(state["freeing"] for state in states)
    nudges = [(after["restore_word"], line["dtarget"]) for before, after, line in zip(states, states[1:], lines[1:])
              if after["restore"] and after["freeing"] and not before["freeing"]]
    print(f"droop_hold: nudges {nudges}")
    assert any(target > 0 for _, target in nudges) and any(target < 0 for _, target in nudges)
    assert any(move == 4 * step for move, step in moves) and any(move == step >> 3 for move, step in moves)
    leads = sum(1 for before, after in zip(states, states[1:])
                if after["restore"] and after["restore_word"] > before["word_last"] and not after["floor_active"])
    print(f"droop_hold: {leads} windows that led")
    assert leads >= 2
    lead_pins = sum(1 for before, after in zip(states, states[1:]) if after["leading"] and not before["leading"])
    lead_frees = [(before["lead_freeing"], line["e_small"])
                  for before, after, line in zip(states, states[1:], lines[1:])
                  if before["leading"] and not after["leading"] and line["armed"]]
    print(f"droop_hold: {lead_pins} pinned leads, freed {lead_frees}")
    assert lead_pins >= 2
    assert (True, 1) in lead_frees and (True, 0) in lead_frees
    assert any(after["held_word"] != before["held_word"] and not before["hold"] and line["shift_up"]
               for before, after, line in zip(states, states[1:], lines[1:]))
    assert len({line["fine_word"] for line in lines}) > 400
    assert sum(1 for state in states if state["restore"]) >= rises
    assert any(line["withhold"] for line in lines) and any(not line["d_valid"] for line in lines)


def test_recentre_matches_twin(images):
    lines, outputs = recentre_stimulus()
    print(f"recentre: {len(lines)} cycles against the twin", flush=True)
    expected = ["%d %d %d %d" % output for output in outputs]
    found = replay(images["recentre"], RECENTRE_FIELDS, lines, "recentre")
    assert "X" not in found
    assert len(found) == len(expected)
    for index, (rtl, model) in enumerate(zip(found, expected)):
        assert rtl == model, f"cycle {index}: RTL {rtl}, twin {model}"

    moves = [(line, output) for line, output in zip(lines, outputs) if output[0]]
    print(f"recentre: {len(moves)} moves")
    assert any(output[1] == 0 for _, output in moves) and any(output[1] == 63 for _, output in moves)
    assert any(output[2] == 0 for _, output in moves) and any(output[2] == 4095 for _, output in moves)
    assert any(output[3] and line["band"] == 0 for line, output in zip(lines, outputs))
    assert any(output[3] and line["band"] == 63 for line, output in zip(lines, outputs))


def test_comparison_is_sensitive(images, monkeypatch):
    """A twin with a threshold one step lower must disagree with the same RTL log."""
    lines, _ = hold_stimulus()
    found = replay(images["droop_hold"], HOLD_FIELDS, lines, "droop_hold_sensitive")
    assert found == hold_log(lines)
    monkeypatch.setattr(twin, "THRESHOLD_FACTOR", 120)
    assert found != hold_log(lines)


def test_step_in_cycle_takes_out_a_wrap_of_tin():
    """At Ts/Tst 120 (1920 in Q.4) a wrap of Tin moves D by 240 codes, which the step takes out."""
    assert twin.step_in_cycle(50, 20, 1920) == 480
    assert twin.step_in_cycle(-100, 120, 1920) == (-220 + 240) * 16
    assert twin.step_in_cycle(110, -100, 1920) == (210 - 240) * 16
    assert twin.step_in_cycle(120, 0, 1920) == 1920
    assert twin.step_in_cycle(-120, 0, 1920) == -1920
    assert twin.step_in_cycle(121, 0, 1920) == (121 - 240) * 16


def test_threshold_and_loop_rise():
    """0.12 Ts/Tst is 14.4 codes at Ts/Tst 120, and 123/1024 stays within 1 % of 0.12."""
    assert abs(twin.THRESHOLD_FACTOR / 1024 / 0.12 - 1) < 0.01
    assert twin.threshold(1920) == 230
    assert twin.threshold(3200) == 384
    assert twin.threshold(1104) == 132

    # S of 10 codes and a word 16 codes higher explain 10 codes
    assert twin.loop_rise(160, 512) == 160
    assert twin.loop_rise(160, -512) == -160

    # Rounded to nearest, ties upward
    assert twin.loop_rise(100, 3) == 1
    assert twin.loop_rise(100, -3) == -1
    assert twin.loop_rise(256, 1) == 1
    assert twin.loop_rise(256, -1) == 0
    assert twin.loop_rise(4095, -4095) == -32752


def test_floor_step_hand_values():
    """W1 = 0.4 x 0.32 Ts/Tst / S codes: 1.536 codes (49.2 in Q7.5) at Ts/Tst 120 and S 10, truncated."""
    assert abs(twin.STEP_FACTOR / 128 / (0.4 * 10.24) - 1) < 0.001
    assert twin.floor_step(1920, 160) == 49
    assert twin.floor_step(1920, 40) == 196
    assert twin.floor_step(3200, 320) == 40
    assert twin.floor_step(3200, 4) == 3275
    assert twin.floor_step(3200, 3) == 4095
    assert twin.floor_step(1920, 0) == 4095
    assert twin.floor_step(0, 160) == 0


def test_divider_matches_the_quotient():
    rng = random.Random(3)
    pairs = [(rng.randint(0, 16383), rng.randint(0, 4095)) for _ in range(300)] + [(16383, 1), (16383, 0), (1, 4095)]
    for dfull, slope in pairs:
        model = DroopHold.after_reset()
        for _ in range(twin.DIVIDE_STEPS + 1):
            model.falling(False, 0, False, False, 2048, dfull, slope, False)
        assert model.floor_step == twin.floor_step(dfull, slope), (dfull, slope)


def armed_hold(dfull=1920, slope=160, word=2500):
    model = DroopHold.after_reset()
    for _ in range(20):
        model.falling(True, 0, True, False, word, dfull, slope, False)
    return model


def ramp(model, rise, cycles, phase=0, word=2500, small=False, valid=True, armed=True):
    outputs = []
    for _ in range(cycles):
        phase = wrap(phase + rise)
        outputs.append(model.falling(armed, phase, valid, False, word, 1920, 160, small))
    return outputs, phase


def test_twin_hold_sequence():
    """Two steps of 15 codes hold. Steps of 0 make a normal pair at once, but only the pair on the eighth edge after
    the rise ends the hold, which falls four cycles later, when the floor takes over."""
    model = armed_hold()
    assert model.floor_step == 49
    outputs, phase = ramp(model, 14, 10, phase=-100)
    assert not any(hold for hold, _, _ in outputs)
    outputs, phase = ramp(model, 15, 4, phase)
    assert [hold for hold, _, _ in outputs] == [False, True, True, True]
    outputs, phase = ramp(model, 0, 11, phase)
    assert [hold for hold, _, _ in outputs] == [True] * 10 + [False]
    assert [floor for _, floor, _ in outputs] == [False] * 10 + [True]
    assert outputs[-1][2] == 2500 - 49

    # Sixteen small errors release the floor
    outputs, phase = ramp(model, 0, 16, phase, word=2000, small=True)
    assert [floor for _, floor, _ in outputs] == [True] * 15 + [False]


def test_twin_restores_the_word_from_before_the_droop():
    """The hold rises on the second slow step and takes the word back to the one of three edges before."""
    model = armed_hold()
    phase, words = 0, []
    for cycle in range(12):
        word = 2500 + 7 * cycle
        words.append(word)
        phase = wrap(phase + (30 if cycle >= 8 else 0))
        model.falling(True, phase, True, False, word, 1920, 160, False)
        if model.hold:
            break
    assert cycle == 9 and model.restore and model.restore_word == words[-4]
    model.falling(True, wrap(phase + 30), True, False, words[-1], 1920, 160, False)
    assert model.hold and not model.restore


def test_twin_fast_clock_and_time_out():
    model = armed_hold()
    outputs, phase = ramp(model, -60, 30)
    assert not any(hold for hold, _, _ in outputs)
    outputs, phase = ramp(model, 20, 520, phase)
    holds = [hold for hold, _, _ in outputs]
    assert sum(holds) == 504 and holds[1] and holds[504] and not holds[505]
    assert model.blocked
    outputs, phase = ramp(model, 0, 1, phase)
    outputs, phase = ramp(model, 20, 2, phase)
    assert not outputs[-1][0] and model.blocked
    outputs, phase = ramp(model, 0, 2, phase)
    assert not model.blocked and model.pinned
    outputs, phase = ramp(model, 20, 2, phase)
    assert not outputs[-1][0]
    outputs, phase = ramp(model, 0, 510, phase)
    assert model.pinned and model.freeing
    outputs, phase = ramp(model, 0, 1, phase, small=True)
    assert not model.pinned
    outputs, phase = ramp(model, 20, 2, phase)
    assert outputs[-1][0]


def test_twin_recentre():
    model = Recentre.after_reset()
    outputs = [model.falling(True, False, 3700, 32, 260) for _ in range(64)]
    assert [output[0] for output in outputs].index(True) == 63
    assert outputs[-1] == (True, 31, 3440, False)
    outputs = [model.falling(True, False, 300, 32, 260) for _ in range(65)]
    assert outputs[-1] == (True, 33, 560, False)
    assert model.falling(True, False, 3700, 0, 260) == (False, 33, 560, True)
    assert model.falling(False, False, 3700, 0, 260)[3] is False
    assert model.falling(True, False, 300, 63, 260)[3] is True


def test_twin_rejects_bad_words():
    with pytest.raises(ValueError):
        DroopHold.after_reset().falling(True, 600, True, False, 2048, 1920, 160, False)
    with pytest.raises(ValueError):
        Recentre.after_reset().falling(True, False, 4096, 32, 260)


def test_twin_floor_after_a_time_out():
    """A time-out pins the word at the floor, each lagging window moves the floor on by W1/8, a band move
    shifts it by the band step, and a window that does not lag frees the loop."""
    model = armed_hold()
    outputs, phase = ramp(model, 20, 505)
    assert [hold for hold, _, _ in outputs] == [False] + [True] * 504
    outputs, phase = ramp(model, 20, 1, phase)
    assert not outputs[-1][0] and model.pinned and model.restore and model.restore_word == 2500 - 49
    outputs, phase = ramp(model, 20, 255, phase, word=2451)
    assert model.pinned and not model.restore and outputs[-1][2] == 2451
    outputs, phase = ramp(model, 20, 1, phase, word=2451)
    assert model.restore and model.restore_word == 2451 - 6 and outputs[-1][2] == 2445
    phase = wrap(phase + 20)
    assert model.falling(True, phase, True, False, 2445, 1920, 160, False, shift=1, band_step=300)[2] == 2745
    phase = wrap(phase + 20)
    assert model.falling(True, phase, True, False, 2445, 1920, 160, False, shift=-1, band_step=300)[2] == 2445
    outputs, phase = ramp(model, 20, 253, phase, word=2445, small=True)
    assert model.pinned and outputs[-1][1]
    outputs, phase = ramp(model, 0, 1, phase, word=2445, small=True)
    assert model.pinned and model.restore and outputs[-1][2] == 2439
    outputs, phase = ramp(model, 0, 256, phase, word=2439, small=True)
    assert not model.pinned and outputs[-1][1] and outputs[-1][2] == 2439
    outputs, phase = ramp(model, 0, 16, phase, word=2439, small=True)
    assert not outputs[-1][1]
    with pytest.raises(ValueError):
        model.falling(True, 0, True, False, 2439, 1920, 160, False, shift=2)


def test_twin_late_nudge_takes_the_floor():
    """A window that does not lag nudges the pinned word by W1/2 toward the lock point. A late phase nudges it
    faster, and the floor moves with it, so the freed word is not clamped back; an early phase leaves the floor."""
    for target, nudged, floor in ((-4000, 2451 - 24, 2451 - 24), (4000, 2451 + 24, 2451)):
        model = armed_hold()
        outputs, phase = ramp(model, 20, 506)
        assert model.pinned and model.restore_word == 2451
        for _ in range(256):
            outputs.append(model.falling(True, phase, True, False, 2451, 1920, 160, False, dtarget=target))
            if model.restore:
                break
        print(f"droop_hold: Dtarget {target}: nudged to {model.restore_word}, floor {outputs[-1][2]}")
        assert model.restore and model.freeing and model.restore_word == nudged and outputs[-1][2] == floor


def test_twin_stalled_floor_lags():
    """A freed word on its floor with the phase held 70 codes late (over a quarter of Ts, 60 codes) lags at the
    window's end although the window's own steps sum to zero, so the floor moves by W1/8 and pins the word. The same
    phase with the word 9 codes above the floor, or 50 codes late, leaves the floor."""
    for word, late, moved in ((2451, 70, True), (2460, 70, False), (2451, 50, False)):
        model = armed_hold()
        outputs, phase = ramp(model, 30, 3)
        outputs, phase = ramp(model, 0, 12, phase)
        assert outputs[-1][1] and outputs[-1][2] == 2451 and not model.pinned
        for _ in range(300):
            outputs.append(model.falling(True, late, True, False, word, 1920, 160, False))
            if model.restore or model.window_count == 0:
                break
        print(f"droop_hold: word {word}, D {late}: restore {model.restore}, floor {outputs[-1][2]}")
        assert model.window_count == 0
        assert model.restore == moved and model.pinned == moved
        assert outputs[-1][2] == (2451 - 6 if moved else 2451)


def test_twin_fast_clock_moves_the_word_slower():
    """A window of 256 samples that leads by over 1.56 % pins the word and loads it slower by W1, 2 W1 or 4 W1.
    Once pinned, a lead of over a quarter of Ts moves it on by W1/2 or W1/4, and a window at zero nudges it."""
    model = armed_hold()
    assert model.window_count == 19
    outputs, phase = ramp(model, -30, 236)
    assert not model.restore and not model.pinned and not any(hold for hold, _, _ in outputs)
    outputs, phase = ramp(model, -30, 1, phase)
    assert model.restore and model.restore_word == 2500 + 4 * 49 and model.pinned
    outputs, phase = ramp(model, -10, 256, phase)
    assert model.restore and model.restore_word == 2500 + 2 * 49
    outputs, phase = ramp(model, -4, 256, phase)
    assert model.restore and model.restore_word == 2500 + 49
    outputs, phase = ramp(model, -3, 256, phase)
    assert model.restore and model.restore_word == 2500 + 24
    outputs, phase = ramp(model, -1, 256, phase)
    assert model.restore and model.restore_word == 2500 + 12 and model.pinned

    # A window without a lead nudges the word toward the lock point, and the next small error frees it
    outputs, phase = ramp(model, 0, 256, phase)
    assert model.restore and model.pinned and model.lead_freeing
    assert model.restore_word == (2500 - 24 if (phase << 4) > -160 else 2500 + 24)
    outputs, phase = ramp(model, 0, 1, phase, small=True)
    assert not model.pinned and not model.restore


def test_twin_small_lead_leaves_the_word_free():
    """Unpinned, a window that leads by 1.25 % leaves the word to the filter. A pinned lead whose next window does
    not lead is nudged and, without a small error, freed at the end of the window after."""
    model = armed_hold()
    outputs, phase = ramp(model, -3, 237)
    assert not model.restore and not model.pinned
    outputs, phase = ramp(model, -10, 256, phase)
    assert model.restore and model.restore_word == 2500 + 2 * 49 and model.pinned
    outputs, phase = ramp(model, 0, 256, phase)
    assert model.restore and model.lead_freeing and model.pinned
    outputs, phase = ramp(model, 0, 255, phase)
    assert model.pinned and not model.restore
    outputs, phase = ramp(model, 0, 1, phase)
    assert not model.pinned and not model.leading and not model.restore


def test_twin_cycle_without_stop_counts_as_slow():
    """D rising 10 codes a cycle (normal) into a D within 12 codes of Ts/Tst (a cycle with no Stop), then a step of
    10 across the wrap: the stuck sample and the one after it count as slow, so hold rises. Falling into it does
    not."""
    model = armed_hold()
    for d in range(2, 103, 10):
        model.falling(True, d, True, False, 2500, 1920, 160, False)
    assert not model.hold and not model.stopless_last
    model.falling(True, 112, True, False, 2500, 1920, 160, False)
    assert model.stopless_last and not model.hold
    model.falling(True, -118, True, False, 2500, 1920, 160, False)
    assert model.hold

    model = armed_hold()
    for d in (-60, -100, 118, 100, 80):
        model.falling(True, d, True, False, 2500, 1920, 160, False)
        assert not model.stopless_last and not model.hold


def test_twin_floors_never_stack():
    """A droop during the floor of an earlier one keeps the earlier floor."""
    model = armed_hold()
    outputs, phase = ramp(model, 30, 3)
    outputs, phase = ramp(model, 0, 12, phase)
    assert outputs[-1][1] and outputs[-1][2] == 2500 - 49
    outputs, phase = ramp(model, 30, 3, phase, word=2451)
    assert model.hold and model.kept_floor
    outputs, phase = ramp(model, 0, 12, phase, word=2451)
    assert outputs[-1][1] and outputs[-1][2] == 2500 - 49 and not model.kept_floor


def test_twin_slow_clock_that_wraps_moves_its_floor():
    """A clock 1.6 % slow wraps Tin every 60 samples, and each wrap holds for a few cycles on the kept floor. The
    window runs on across those holds, so it ends lagging, pins the word at the floor and moves the floor by W1/8."""
    model = armed_hold()
    outputs, phase = ramp(model, 30, 3)
    outputs, phase = ramp(model, 0, 12, phase)
    assert outputs[-1][1] and not model.pinned and model.window_count == 0
    holds, released_counts = 0, []
    for _ in range(600):
        was_holding = model.hold
        outputs, phase = ramp(model, 4, 1, phase, word=2451)
        holds += model.hold and not was_holding
        if was_holding and not model.hold:
            released_counts.append(model.window_count)
        if model.pinned:
            break
    print(f"droop_hold: {holds} short holds, windows at release {released_counts}")
    assert holds >= 3 and max(released_counts) > 100
    assert model.pinned and model.floor_active and model.floor_offset == 49 >> 3
    assert model.restore and model.restore_word == 2500 - 49 - 6


def test_twin_slow_sample_while_not_armed():
    """The slow test runs unarmed: a 15-code step is slow and a 14-code step is not, one flag a sample, no hold."""
    print("droop_hold: slow samples before hold is armed", flush=True)
    model = DroopHold.after_reset()
    for _ in range(3):
        model.falling(False, 0, False, False, 2500, 1920, 160, False)
    flags = []
    for d in (0, 14, 28, 43, 58, 58, 43):
        model.falling(False, d, True, False, 2500, 1920, 160, False)
        flags.append(model.slow_sample)
    assert flags == [False, False, False, True, True, False, False]
    assert not model.hold
    model.falling(False, 73, False, False, 2500, 1920, 160, False)
    assert not model.slow_sample


def test_twin_hold_survives_the_loops_last_moves():
    """A droop of 16 codes a cycle, during whose first samples the filter moves the word faster, and hold then
    restores it. Each word change reaches D three edges after the filter registers it, which is where the twin
    takes it out, so hold stays up."""
    model = armed_hold(word=2087)
    words = {edge: 2087 for edge in range(-5, 0)}
    moves = {0: -21, 1: -122, 2: -113}
    phase, holds = 0, []
    for edge in range(30):
        word = words[edge - 1]
        if model.restore:
            word = model.restore_word
        elif not model.hold:
            word += moves.get(edge, 0)
        words[edge] = word
        effect = twin.loop_rise(160, words[edge - 3] - words[edge - 4])
        phase = wrap(phase + 16 + round(effect / 16))
        model.falling(True, phase, True, False, word, 1920, 160, False)
        holds.append(model.hold)
    print(f"droop_hold: hold {''.join(str(int(hold)) for hold in holds)}")
    first = holds.index(True)
    assert first <= 3 and all(holds[first:])
    assert words[first + 1] == 2087


def test_twin_stopless_margin_covers_the_stop_window():
    """A Stop just after a Start leaves the cycle up to 2c/Tst short of Ts/Tst (8.5 codes at tt), so a D rising to
    12 codes below Ts/Tst still counts as a cycle with no Stop, and 13 codes below does not."""
    for d, stopless in ((108, True), (107, False)):
        model = armed_hold()
        for value in (d - 20, d - 10, d):
            model.falling(True, value, True, False, 2500, 1920, 160, False)
        assert model.stopless_last == stopless, d


def test_twin_two_samples_after_a_cycle_without_stop_are_slow():
    """Steps of 10 codes into a cycle with no Stop: that sample and the two after it are slow, the third is not."""
    model = DroopHold.after_reset()
    for _ in range(3):
        model.falling(False, 0, False, False, 2500, 1920, 160, False)
    flags = []
    for d in (82, 92, 102, 112, -118, -108, -98, -88):
        model.falling(False, d, True, False, 2500, 1920, 160, False)
        flags.append(model.slow_sample)
    assert flags == [False, False, False, True, True, True, False, False]
