"""Model logic against the RTL, word for word."""

import random
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from benchlib import tdccode
from model import converter as tdc
from model import loop
from model.logic import FineModulator, LoopFilter
from test_model_params import worked_corner

ROOT = Path(__file__).resolve().parents[1]
BUILD = ROOT / "build" / "model_rtl"
SOURCES = [ROOT / "rtl" / "loop_filter.sv", ROOT / "rtl" / "fine_sdm.sv", ROOT / "tests" / "rtl" / "model_logic_tb.sv"]
CONTROL = [ROOT / line for line in (ROOT / "rtl" / "pll_ctrl.f").read_text().split()]

REFERENCE_PS = 4000
FIRST_FALLING_PS = 2000
INITIAL = dict(d=0, d_valid=0, run=0, load=0, load_fine=0, kp=0, ki=0, dtarget=0, band=32)
FIELDS = ("d", "d_valid", "run", "load", "load_fine", "kp", "ki", "dtarget", "band")


def stimulus(seed=7):
    """A few hundred reference cycles: idle, preset load, tracking with unequal gains, gear on and off, both rails,
    a second load, invalid samples, a held filter, a limited Dtarget and extreme D values."""
    rng = random.Random(seed)
    lines = []
    state = dict(INITIAL, kp=53, ki=428, dtarget=-155, run=1, d_valid=1)

    def add(count, **changes):
        state.update(changes)
        for _ in range(count):
            line = dict(state)
            if callable(line["d"]):
                line["d"] = line["d"]()
            lines.append(line)
        state.update(load=0)

    # Idle, then load a preset
    add(4, run=0, d_valid=0, d=0)
    add(1, load=1, load_fine=2100)

    # Track small errors of both signs
    add(40, run=1, d_valid=1, d=lambda: rng.randint(-13, -6))

    # Drive a large positive error into gear and onto the lower rail
    add(30, d=lambda: rng.randint(40, 90), kp=300, ki=20000)
    add(6, d=511)

    # Calm errors let the gear drop after 32 cycles
    add(45, d=lambda: rng.randint(-11, -9), kp=53, ki=428)

    # Drive a large negative error onto the upper rail
    add(30, d=lambda: rng.randint(-120, -60), kp=1500, ki=65535)
    add(4, d=-512)

    # Invalid samples and a held filter
    add(12, d=lambda: rng.randint(-100, 100), d_valid=0)
    add(8, d=lambda: rng.randint(-100, 100), d_valid=1, run=0)

    # Reload a preset and track with Dtarget beyond its limit, then back
    add(1, run=1, load=1, load_fine=1000, kp=77, ki=3000)
    add(20, d=lambda: rng.randint(-200, 200), dtarget=3000)
    add(20, d=lambda: rng.randint(-200, 200), dtarget=-4000)

    # Move the band and track near the lock point
    add(10, d=lambda: rng.randint(-12, -7), dtarget=-155, band=33)
    add(60, d=lambda: rng.randint(-12, -7), band=31, kp=53, ki=428)
    add(40, d=lambda: rng.choice([-30, 25, -10]))
    add(40, d=lambda: rng.randint(-11, -9))
    return lines


def events(count, sd_period, sd_offset):
    """Falling clk_ref edges and rising clk_sd edges in time order, up to the testbench's end."""
    end = REFERENCE_PS * (count + 1)
    falling = [(FIRST_FALLING_PS + REFERENCE_PS * k, "R", k) for k in range(count + 1)]
    rising = [(sd_offset + sd_period * m, "S", m) for m in range((end - sd_offset) // sd_period + 1)
              if sd_offset + sd_period * m < end]
    for time, _, _ in rising:
        gap = min(abs(time - falling_time) for falling_time, _, _ in falling)
        assert gap > 2, "a clk_sd edge lies too close to a clk_ref edge for a race-free comparison"
    return sorted(falling + rising)


def model_log(lines, sd_period, sd_offset):
    loop_filter = LoopFilter.after_reset(2048)
    modulator = FineModulator.after_reset(32, 2048)
    log = []
    for _, kind, index in events(len(lines), sd_period, sd_offset):
        if kind == "R":
            line = INITIAL if index == 0 else lines[index - 1]
            word = loop_filter.falling(line["d"], bool(line["d_valid"]), line["dtarget"], line["kp"], line["ki"],
                                       run=bool(line["run"]), load=bool(line["load"]), load_fine=line["load_fine"])
            modulator.falling_ref(line["band"], word)
            log.append(f"R {loop_filter.fine_word} {int(loop_filter.gear)}")
        else:
            band, fine = modulator.rising_sd()
            log.append(f"S {band} {fine}")
    return log


@pytest.fixture(scope="module")
def compiled():
    assert shutil.which("iverilog") and shutil.which("vvp"), "iverilog is not installed"
    BUILD.mkdir(parents=True, exist_ok=True)
    binary = BUILD / "model_logic_tb.vvp"
    print("model rtl: compiling the testbench", flush=True)
    done = subprocess.run(["iverilog", "-g2012", "-s", "model_logic_tb", "-o", str(binary)] + [str(p) for p in SOURCES],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    return binary


def rtl_log(binary, lines, sd_period, sd_offset, folder):
    path = folder / "stimulus.txt"
    path.write_text("".join(" ".join(str(line[name]) for name in FIELDS) + "\n" for line in lines))
    log = folder / "rtl.log"
    done = subprocess.run(["vvp", "-n", str(binary), f"+stimulus={path}", f"+log={log}",
                           f"+sd_period={sd_period}", f"+sd_offset={sd_offset}"],
                          capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stdout + done.stderr
    return log.read_text().split("\n")[:-1]


@pytest.mark.parametrize("sd_period, sd_offset", [(1010, 25), (2030, 15), (990, 1305)])
def test_words_match(compiled, tmp_path, sd_period, sd_offset):
    lines = stimulus()
    print(f"model rtl: {len(lines)} cycles, clk_sd period {sd_period} ps", flush=True)
    expected = model_log(lines, sd_period, sd_offset)
    found = rtl_log(compiled, lines, sd_period, sd_offset, tmp_path)
    assert "X" not in found
    assert len(found) == len(expected)
    for index, (rtl, model) in enumerate(zip(found, expected)):
        assert rtl == model, f"event {index}: RTL {rtl}, model {model}"

    # Check that the stimulus reached what it is for
    words = [int(entry.split()[1]) for entry in expected if entry[0] == "R"]
    gears = [int(entry.split()[2]) for entry in expected if entry[0] == "R"]
    codes = [int(entry.split()[2]) for entry in expected if entry[0] == "S"]
    assert 0 in words and 4095 in words
    assert 0 in codes and 127 in codes
    assert any(gears) and gears[-1] == 0
    assert any(a == 1 and b == 0 for a, b in zip(gears, gears[1:]))
    assert len({int(entry.split()[1]) for entry in expected if entry[0] == "S"}) == 3


def test_mismatch_is_caught(compiled, tmp_path):
    """A model that registers the word one clk_sd edge late must fail the same comparison."""
    lines = stimulus()[:120]
    expected = model_log(lines, 1010, 25)
    found = rtl_log(compiled, lines, 1010, 25, tmp_path)
    sd_entries = [index for index, entry in enumerate(expected) if entry[0] == "S"]
    shifted = list(expected)
    for before, after in zip(sd_entries, sd_entries[1:]):
        shifted[after] = expected[before]
    assert found == expected
    assert found != shifted


def test_garbled_stimulus_fails(compiled, tmp_path):
    lines = stimulus()[:10]
    lines[3] = dict(lines[3], d=700)
    with pytest.raises(ValueError):
        model_log(lines, 1010, 25)


def ring_sample(position):
    """Node levels and Gray counters of an unwrapped ring position, as the TDC's samplers present them."""
    state = position % tdccode.STATES
    word = sum(bit << index for index, bit in enumerate(tdccode.phase_word(state)))
    turns_a = tdccode.binary_to_gray((position - 1) // tdccode.STATES)
    turns_b = tdccode.binary_to_gray((position - 13) // tdccode.STATES)
    assert tdccode.position_a(state, turns_a) == position % tdccode.SPAN
    assert tdccode.position_b(state, turns_b) == position % tdccode.SPAN
    return word, sum(bit << index for index, bit in enumerate(turns_a)), sum(bit << index for index, bit in
                                                                           enumerate(turns_b))


@pytest.mark.parametrize("ratio", [0.49, 0.40])
def test_preset_start_matches_the_run(tmp_path, ratio):
    """The whole control logic, out of reset with the worked corner's presets and fed the ring samples of a model
    run, holds the same fine word as the run after every falling edge, which pins down the first update."""
    print(f"model rtl: preset start from Tin/Ts {ratio} through pll_ctrl", flush=True)
    corner = worked_corner()
    cycles = 24
    result = loop.replay(corner, loop.Start(tin=ratio * 4e-9, fine_word=2048, frequency=4e9), cycles)
    advance = tdc.advance(corner.converter, result.tin, corner.reference_period)
    positions = loop.RING_START + np.concatenate(([0.0], np.cumsum(advance)))
    codes = tdc.read(corner.converter, positions)
    assert list(np.diff(codes)) == list(result.d)

    BUILD.mkdir(parents=True, exist_ok=True)
    binary = BUILD / "model_start_tb.vvp"
    done = subprocess.run(["iverilog", "-g2012", "-s", "model_start_tb", "-o", str(binary)]
                          + [str(path) for path in CONTROL + [ROOT / "tests" / "rtl" / "model_start_tb.sv"]],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    samples = tmp_path / "samples.txt"
    samples.write_text("".join("%d %d %d\n" % ring_sample(int(code) + 5 * tdccode.STATES) for code in codes))
    log = tmp_path / "rtl.log"
    done = subprocess.run(["vvp", "-n", str(binary), f"+samples={samples}", f"+log={log}"], capture_output=True,
                          text=True, timeout=60)
    assert done.returncode == 0, done.stdout + done.stderr
    words = [int(line) for line in log.read_text().split()]
    assert len(words) >= cycles
    assert words[:cycles] == list(result.fine_word)
    assert words[2] == 2048 and words[3] != 2048
