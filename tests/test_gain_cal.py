"""Gain calibration: testbench, lint, synthesis, and the RTL against its twin."""

import dataclasses
import itertools
import math
import random
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from model.gaincal import GainCalibration, check_attempt, gain_words

ROOT = Path(__file__).resolve().parents[1]
SOURCE = ROOT / "rtl" / "gain_cal.sv"
BENCH = ROOT / "tests" / "rtl" / "gain_cal_tb.sv"
BUILD = ROOT / "build" / "rtl_tests" / "gain_cal"

SUMMARY = re.compile(r"(\d+) passed, (\d+) failed")
FIELDS = ("busy", "freeze", "word_offset", "done", "kp", "ki", "ratio", "slope", "attempts", "fault")
CALIBRATION_EDGES = 43


def run(command, timeout=120):
    print("running:", " ".join(str(part) for part in command), flush=True)
    return subprocess.run([str(part) for part in command], cwd=ROOT, capture_output=True, text=True,
                          timeout=timeout)


def require(tool):
    assert shutil.which(tool), f"{tool} is not installed"


def compile_bench(top, name, **parameters):
    require("iverilog")
    BUILD.mkdir(parents=True, exist_ok=True)
    image = BUILD / f"{name}.vvp"
    overrides = []
    for key, value in parameters.items():
        overrides += ["-P", f"{top}.{key}={value}"]
    result = run(["iverilog", "-g2012", "-Wall", "-s", top, *overrides, "-o", image, BENCH, SOURCE])
    assert result.returncode == 0, result.stdout + result.stderr
    return image


def test_testbench():
    require("vvp")
    image = compile_bench("gain_cal_tb", "gain_cal_tb")
    result = run(["vvp", "-n", image])
    print(result.stdout[-3000:])
    summary = SUMMARY.findall(result.stdout)
    assert result.returncode == 0, result.stdout[-3000:] + result.stderr
    assert summary, "testbench printed no summary"
    passed, failed = (int(count) for count in summary[-1])
    assert failed == 0 and passed > 0


@pytest.mark.parametrize("parameters", [[], ["-GPHASE_CYCLES=12", "-GSETTLE_SAMPLES=4"]])
def test_verilator_lint(parameters):
    require("verilator")
    result = run(["verilator", "--lint-only", "-Wall", "--top-module", "gain_cal", *parameters, SOURCE])
    assert result.returncode == 0, result.stdout + result.stderr


def test_yosys_synthesis():
    require("yosys")
    BUILD.mkdir(parents=True, exist_ok=True)
    log = BUILD / "yosys.log"
    script = "; ".join([
        f"read_slang {SOURCE}",
        "synth -top gain_cal",
        "check -assert",
        "select -assert-none t:$dlatch t:$adlatch t:$dlatchsr t:$_DLATCH_* t:$_DLATCHSR_*",
        "stat",
    ])
    result = run(["yosys", "-l", log, "-q", "-p", script])
    assert result.returncode == 0, result.stdout[-3000:] + result.stderr[-3000:]
    cells = re.findall(r"^\s+(\d+)\s+cells$", log.read_text(), re.MULTILINE)
    print("synthesised cells:", cells[-1] if cells else "unknown")
    assert cells and int(cells[-1]) > 500


# Twin against hand-worked answers

def feed(steps_up, steps_down, slope_nominal=128, kp_nominal=84, ki_nominal=682):
    """Start and feed one attempt of D built from eight steps a phase."""
    calibration = GainCalibration.after_reset()
    outputs = [calibration.falling(True, 0, True, kp_nominal, ki_nominal, slope_nominal)]
    code = 0
    for step in list(steps_up) + list(steps_down):
        code += step
        outputs.append(calibration.falling(False, code, True, kp_nominal, ki_nominal, slope_nominal))
    return calibration, outputs, code


def calibrate(steps_up, steps_down, slope_nominal=128, kp_nominal=84, ki_nominal=682):
    """Feed one attempt, then hold D until done."""
    calibration, outputs, code = feed(steps_up, steps_down, slope_nominal, kp_nominal, ki_nominal)
    while not outputs[-1].done and len(outputs) < 400:
        outputs.append(calibration.falling(False, code, True, kp_nominal, ki_nominal, slope_nominal))
    return calibration, outputs


def test_twin_hand_worked_ratio():
    """Slopes of +44/5 and -44/5 give S = 8.8 against 8.0, so ratio = 256 * 8 / 8.8 = 232.73, rounded to 233."""
    print("gain cal: hand-worked ratio for 8.8 against 8.0", flush=True)
    calibration, outputs = calibrate([5, 5, 0, 9, 9, 9, 8, 9], [-3, -5, 0, -9, -9, -9, -8, -9])
    assert (calibration.sum_up, calibration.count_up, calibration.sum_down, calibration.count_down) == (44, 5, -44, 5)
    last = outputs[-1]
    assert len(outputs) == CALIBRATION_EDGES + 1
    assert (last.ratio, last.slope, last.attempts, last.fault) == (233, 141, 1, False)

    # kp = 84 * 233 >> 8 = 76 and ki = 682 * 233 >> 8 = 620
    assert (last.kp, last.ki) == (76, 620)
    assert [output.word_offset for output in outputs[:18]] == [512] * 8 + [-512] * 8 + [0, 0]
    assert all(output.freeze and output.busy for output in outputs[:-1]) and not last.freeze
    assert [output.done for output in outputs].count(True) == 1


def test_twin_rounds_half_up():
    """Steps of 32 give S = 32 and 32 * 257 * 25 / 1600 = 128.5, so the ratio rounds up to 129."""
    _, outputs = calibrate([0, 0, 0] + [32] * 5, [0, 0, 0] + [-32] * 5, slope_nominal=257)
    assert (outputs[-1].ratio, outputs[-1].slope) == (129, 512)


def test_twin_clamps_and_saturates():
    print("gain cal: clamps at 0.5 and 2", flush=True)
    _, outputs = calibrate([0, 0, 0] + [20] * 5, [0, 0, 0] + [-20] * 5)
    assert (outputs[-1].ratio, outputs[-1].slope, outputs[-1].kp, outputs[-1].ki) == (128, 320, 42, 341)
    _, outputs = calibrate([0, 0, 0] + [3] * 5, [0, 0, 0] + [-3] * 5, kp_nominal=4000, ki_nominal=60000)
    assert (outputs[-1].ratio, outputs[-1].slope, outputs[-1].kp, outputs[-1].ki) == (512, 48, 4095, 65535)

    # 32 * 4095 * 25 / 50 = 65520 overflows the 12-bit quotient
    calibration, outputs = calibrate([0, 0, 0] + [1] * 5, [0, 0, 0] + [-1] * 5, slope_nominal=4095)
    assert outputs[-1].ratio == 512 and calibration.overflow
    assert gain_words(84, 682, 256) == (84, 682)


def test_twin_symmetry_limit():
    """Up 12 and down -16 differ by exactly a quarter of 16 and pass; up 12 and down -17 do not."""
    assert check_attempt(60, 5, -80, 5).passed
    assert not check_attempt(60, 5, -85, 5).passed
    assert check_attempt(40, 5, -50, 5).passed
    assert not check_attempt(40, 5, -55, 5).passed

    # Unequal counts compare the means: 30/3 = 10 against -48/4 = -12
    assert check_attempt(30, 3, -48, 4).passed
    assert not check_attempt(30, 3, -56, 4).passed
    assert not check_attempt(0, 5, -40, 5).passed
    assert not check_attempt(40, 5, 0, 5).passed
    assert not check_attempt(40, 2, -40, 5).passed


def test_twin_jump_limit():
    """A step of 64 codes is kept. A step of 65 is a jump, and in the settling samples it drops the two steps after it."""
    calibration, _, _ = feed([0, 0, 0, 64, 8, 8, 8, 8], [0, 0, 0, -8, -8, -8, -8, -8])
    assert (calibration.count_up, calibration.sum_up) == (5, 96)
    calibration, _, _ = feed([0, 65, 0, 8, 8, 8, 8, 8], [0, 0, 0, -64, -8, -8, -8, -8])
    assert (calibration.count_up, calibration.sum_up, calibration.count_down, calibration.sum_down) == (4, 32, 5, -96)


# Steps next to a wrap of Tin

def run_steps(steps, phase_cycles=8, settle_samples=2, slope_nominal=176):
    """Start, feed D built from the steps, one an edge, then hold D until done."""
    calibration = GainCalibration.after_reset(phase_cycles, settle_samples)
    outputs = [calibration.falling(True, 0, True, 84, 682, slope_nominal)]
    code = 0
    for step in steps:
        code += step
        outputs.append(calibration.falling(False, code, True, 84, 682, slope_nominal))
    while not outputs[-1].done and len(outputs) < 400:
        outputs.append(calibration.falling(False, code, True, 84, 682, slope_nominal))
    return calibration, outputs


# Twelve samples a phase, the first two settling, so steps 3 to 11 are candidates. The clean step is 10 codes, and
# the wrap's neighbours carry the Stop window's bias. Kept alone, any of them moves the phase's mean.
SLOW_WRAP_UP = [0, 0, 0, 10, 10, 10, 2, -230, 5, 17, 10, 10]
FAST_WRAP_DOWN = [0, 0, 0, -10, -10, -10, -18, 3, 217, -10, -10, -10]
CLEAN_UP = [0, 0, 0] + [10] * 9
CLEAN_DOWN = [0, 0, 0] + [-10] * 9

# Eight samples a phase: a wrap on the down phase's first sample, and a jump within two of every up step
TURN_WRAP = [0, 0, 0, 10, 10, 10, 10, 2] + [-230, 5, 17, -10, -10, -10, -10, -10]
BLOCKED_UP = [0, 0, 0, 10, 10, -230, 10, 10] + [0, 0, 0, -10, -10, -10, -10, -10]
CLEAN_RETRY = [0] + [0, 0, 0, -10, -10, -10, -10, -10] + [0, 0, 0, 10, 10, 10, 10, 10]


def test_twin_drops_the_steps_next_to_a_wrap():
    """A slow clock biases the step before its wrap and two after it, and a fast clock the two before it.

    Up keeps steps 3, 4, 10 and 11, and down keeps 3, 4, 5 and 11, so both means are 10 codes, the slope is 160
    and the ratio 256 * 176 / 160 = 281.6. Keeping every step but the jumps would give 74/8 and -75/8, a slope of
    149 and a ratio of 302."""
    print("gain cal: slow wrap in the up phase, fast wrap in the down phase", flush=True)
    calibration, outputs = run_steps(SLOW_WRAP_UP + FAST_WRAP_DOWN, phase_cycles=12)
    assert (calibration.sum_up, calibration.count_up, calibration.sum_down, calibration.count_down) == (40, 4, -40, 4)
    last = outputs[-1]
    assert (last.ratio, last.slope, last.attempts, last.fault) == (282, 160, 1, False)


def test_twin_clean_phases_unchanged():
    """Without a jump every candidate step is kept, as before the wrap rule."""
    calibration, outputs = run_steps(CLEAN_UP + CLEAN_DOWN, phase_cycles=12)
    assert (calibration.sum_up, calibration.count_up, calibration.sum_down, calibration.count_down) == (90, 9, -90, 9)
    assert (outputs[-1].ratio, outputs[-1].slope, outputs[-1].attempts) == (282, 160, 1)
    calibration, outputs = run_steps([5, 5, 0, 9, 9, 9, 8, 9, -3, -5, 0, -9, -9, -9, -8, -9], slope_nominal=128)
    assert (calibration.sum_up, calibration.count_up, calibration.sum_down, calibration.count_down) == (44, 5, -44, 5)
    assert outputs[-1].ratio == 233


def test_twin_wrap_at_the_turn():
    """A jump on the down phase's first sample still drops the up phase's last two steps, the slow clock's short
    step and the clean step before it, so up keeps 30/3 and the ratio is 256. Accepting the up steps at the turn
    would keep 42/5 and give 278."""
    calibration, outputs = run_steps(TURN_WRAP, slope_nominal=160)
    assert (calibration.sum_up, calibration.count_up, calibration.sum_down, calibration.count_down) == (30, 3, -50, 5)
    assert (outputs[-1].ratio, outputs[-1].slope, outputs[-1].attempts) == (256, 160, 1)


def test_twin_phase_within_two_of_a_jump_repeats():
    """A jump on step 5 of 3 to 7 leaves no up step. The retry, after the check's edge, runs the down phase first
    and passes."""
    print("gain cal: every up step next to a jump", flush=True)
    calibration, outputs = run_steps(BLOCKED_UP + CLEAN_RETRY, slope_nominal=160)
    assert (calibration.sum_up, calibration.count_up, calibration.sum_down, calibration.count_down) == (50, 5, -50, 5)
    assert [output.word_offset for output in outputs[:35]] == [512] * 8 + [-512] * 8 + [0] + [-512] * 8 + [512] * 8 + [0, 0]
    last = outputs[-1]
    assert len(outputs) == CALIBRATION_EDGES + 17 + 1
    assert (last.ratio, last.attempts, last.fault) == (256, 2, False)


def test_twin_repeats_and_faults():
    print("gain cal: four failed attempts", flush=True)
    calibration = GainCalibration.after_reset()
    outputs = [calibration.falling(True, 0, True, 84, 682, 128)]
    while not outputs[-1].done:
        outputs.append(calibration.falling(False, 0, True, 84, 682, 128))
    last = outputs[-1]
    assert len(outputs) == 4 * 17 + 1
    assert (last.fault, last.attempts, last.ratio, last.kp, last.ki, last.slope) == (True, 4, 256, 84, 682, 128)
    assert [outputs[17 * k].attempts for k in range(4)] == [1, 2, 3, 4]
    assert [outputs[17 * k].word_offset for k in range(4)] == [512, -512, 512, -512]
    assert calibration.falling(False, 0, True, 84, 682, 128).fault
    assert not calibration.falling(True, 0, True, 84, 682, 128).fault


def test_twin_rejects_bad_settings():
    with pytest.raises(ValueError):
        GainCalibration.after_reset(phase_cycles=17)
    with pytest.raises(ValueError):
        GainCalibration.after_reset(phase_cycles=8, settle_samples=5)
    with pytest.raises(ValueError):
        GainCalibration.after_reset().falling(False, 600, True, 84, 682, 128)


# RTL against the twin on a closed-form plant

@dataclasses.dataclass
class Plant:
    """Tin/Ts moves by the frequency error each cycle, and D = (2 Tin/Ts - 1) Ts/Tst wraps with Tin."""
    codes_per_period: float
    fine_gain: float
    residual: float = 0.0
    tin: float = 0.46
    delay: float = 3.5
    droop: float = 0.0
    jumps: dict = dataclasses.field(default_factory=dict)
    invalid: tuple = ()

    def sample(self, history, droop_now):
        # Interpolate the offset that reaches the step of D after the delay
        def offset(edges_back):
            return history[-edges_back] if edges_back <= len(history) else 0.0

        low, high = math.floor(self.delay), math.ceil(self.delay)
        weight = self.delay - low
        codes = (1 - weight) * offset(low) + weight * offset(high)
        error = self.residual + self.fine_gain * codes + (self.droop if droop_now else 0.0)
        self.tin = (self.tin + error) % 1.0
        return math.floor((2 * self.tin - 1) * self.codes_per_period + 0.5)


@dataclasses.dataclass
class Nominal:
    kp: int = 84
    ki: int = 682
    slope: int = 192


def closed_loop(calibration, plant, nominal, cycles, lines, start_at=(0,), restart_cycles=0):
    """Run the twin against the plant, appending the stimulus lines and returning the twin outputs."""
    history = []
    outputs = []
    for edge in range(cycles):
        droop_now = calibration.attempts == 1 and calibration.word_offset > 0
        d = plant.sample(history, droop_now) + plant.jumps.get(edge, 0)
        valid = edge not in plant.invalid
        start = edge in start_at
        lines.append((int(start), d, int(valid), nominal.kp, nominal.ki, nominal.slope))
        outputs.append(calibration.falling(start, d, valid, nominal.kp, nominal.ki, nominal.slope))
        history.append(calibration.word_offset / 32)
    return outputs


def directed_cases(delay):
    """The plant cases for one setting, each a plant and the edges at which start is pulsed."""
    nominal = Nominal()
    cases = []
    for scale, residual in [(1.0, 0.0004), (1.05, -0.0004), (0.95, 0.0003), (1.10, -0.0002), (0.90, 0.0004)]:
        cases.append((Plant(150, 0.0025 * scale, residual, delay=delay), nominal, (0,)))
    cases += [
        # Beyond the clamp both ways
        (Plant(100, 0.0015, delay=delay), Nominal(4000, 60000, 192), (0,)),
        (Plant(200, 0.0030, delay=delay), Nominal(84, 682, 128), (0,)),

        # Wraps of Tin, a jump and missing samples
        (Plant(125, 0.003, tin=0.80, delay=delay), nominal, (0,)),
        (Plant(150, 0.0025, delay=delay, jumps={5: 150, 13: -200}), nominal, (0,)),
        (Plant(150, 0.0025, delay=delay, invalid=(4, 6)), nominal, (0,)),

        # A droop in the first up phase, then four failed attempts, then a restart while busy
        (Plant(150, 0.0025, delay=delay, droop=0.02), nominal, (0,)),
        (Plant(150, 0.0, 0.0004, delay=delay), nominal, (0,)),
        (Plant(150, 0.0025, 0.0002, delay=delay), Nominal(300, 5000, 200), (0, 11)),
    ]
    return cases


def fixed_steps(phase_cycles):
    """D built from fixed steps, at the limits of rounding, clamping, the jump limit and the symmetry check."""
    def attempt(up, down):
        padding = [0] * (phase_cycles - 8)
        return padding + [0, 0, 0] + up, padding + [0, 0, 0] + down

    return [
        (attempt([9, 9, 9, 8, 9], [-9, -9, -9, -8, -9]), Nominal(84, 682, 128)),
        (attempt([32] * 5, [-32] * 5), Nominal(84, 682, 257)),
        (attempt([16] * 5, [-16] * 5), Nominal(84, 682, 127)),
        (attempt([16] * 5, [-16] * 5), Nominal(2048, 32768, 513)),
        (attempt([16] * 5, [-16] * 5), Nominal(2047, 32767, 4095)),
        (attempt([1] * 5, [-1] * 5), Nominal(84, 682, 4095)),
        (attempt([64, 10, 10, 10, 10], [-12] * 5), Nominal(84, 682, 176)),
        (attempt([65, 10, 10, 10, 10], [-12] * 5), Nominal(84, 682, 176)),
        (attempt([10, 10, 10, 10, 10], [-64, -12, -12, -12, -12]), Nominal(84, 682, 176)),
        (attempt([12] * 5, [-16] * 5), Nominal(84, 682, 224)),
        (attempt([12] * 5, [-17] * 5), Nominal(84, 682, 224)),
        (attempt([12, 12, 12, 0, 0], [-12] * 5), Nominal(84, 682, 192)),
        (attempt([0] * 5, [-12] * 5), Nominal(84, 682, 192)),
    ]


def wrap_steps(phase_cycles):
    """D around wraps of Tin from the twin's known answers, padded at the front of each phase to its length."""
    def padded(steps, length):
        phases = [steps[:length], steps[length:]]
        padding = [0] * (phase_cycles - length)
        return padding + phases[0], padding + phases[1][:length]

    sequences = [(padded(TURN_WRAP, 8), Nominal(84, 682, 160)), (padded(BLOCKED_UP, 8), Nominal(84, 682, 160))]
    if phase_cycles >= 12:
        sequences += [(padded(SLOW_WRAP_UP + FAST_WRAP_DOWN, 12), Nominal(84, 682, 176)),
                      (padded(CLEAN_UP + CLEAN_DOWN, 12), Nominal(84, 682, 176))]
    return sequences


def fixed_sequence(calibration, steps, nominal, cycles, lines):
    """Start, feed the steps of one attempt, then hold D for the rest of the cycles."""
    outputs = []
    code = 0
    sequence = [0] + list(steps[0]) + list(steps[1])
    for edge in range(cycles):
        code += sequence[edge] if edge < len(sequence) else 0
        start = edge == 0
        lines.append((int(start), code, 1, nominal.kp, nominal.ki, nominal.slope))
        outputs.append(calibration.falling(start, code, True, nominal.kp, nominal.ki, nominal.slope))
    return outputs


def random_walk(calibration, rng, cycles, lines):
    """Random D steps around the jump limit, invalid samples, and starts at random edges."""
    outputs = []
    code = 0
    nominal = Nominal()
    for _ in range(cycles):
        if rng.random() < 0.05:
            nominal = Nominal(rng.randrange(4096), rng.randrange(65536), rng.randrange(4096))
        code += rng.choice([rng.randint(-70, 70), rng.randint(4, 30), -rng.randint(4, 30)])
        code = max(-512, min(511, code))
        start = rng.random() < 0.02
        valid = rng.random() < 0.92
        lines.append((int(start), code, int(valid), nominal.kp, nominal.ki, nominal.slope))
        outputs.append(calibration.falling(start, code, valid, nominal.kp, nominal.ki, nominal.slope))
    return outputs


def stimulus(phase_cycles, settle_samples, delay, seed):
    """Fixed steps and plant cases back to back with idle cycles between them, then a seeded random walk."""
    calibration = GainCalibration.after_reset(phase_cycles, settle_samples)
    rng = random.Random(seed)
    lines = []
    outputs = []
    budget = 4 * (2 * phase_cycles + 1) + 2 * 13 + 20
    for steps, nominal in fixed_steps(phase_cycles) + wrap_steps(phase_cycles):
        outputs += fixed_sequence(calibration, steps, nominal, budget, lines)
    for plant, nominal, starts in directed_cases(delay):
        outputs += closed_loop(calibration, plant, nominal, budget + starts[-1], lines, starts)
    outputs += random_walk(calibration, rng, 1500, lines)
    return lines, outputs


def format_outputs(outputs):
    return [" ".join(str(int(getattr(output, name))) for name in FIELDS) for output in outputs]


def replay(image, lines, folder):
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "stimulus.txt"
    path.write_text("".join(" ".join(str(value) for value in line) + "\n" for line in lines))
    log = folder / "rtl.log"
    result = run(["vvp", "-n", image, f"+stimulus={path}", f"+log={log}"])
    assert result.returncode == 0, result.stdout + result.stderr
    return log.read_text().splitlines()


SETTINGS = [
    pytest.param(8, 2, 3.5, 11, id="default"),
    pytest.param(12, 4, 5.5, 12, id="12_cycles_4_settling"),
]


@pytest.mark.parametrize("phase_cycles, settle_samples, delay, seed", SETTINGS)
def test_rtl_matches_twin(phase_cycles, settle_samples, delay, seed):
    require("vvp")
    name = f"gain_cal_replay_{phase_cycles}_{settle_samples}"
    image = compile_bench("gain_cal_replay_tb", name, PHASE_CYCLES=phase_cycles, SETTLE_SAMPLES=settle_samples)
    lines, outputs = stimulus(phase_cycles, settle_samples, delay, seed)
    print(f"gain cal: {len(lines)} cycles, {phase_cycles} a phase, {settle_samples} settling", flush=True)
    expected = format_outputs(outputs)
    found = replay(image, lines, BUILD / name)
    assert "X" not in found
    assert len(found) == len(expected)
    for index, (rtl, twin) in enumerate(zip(found, expected)):
        assert rtl == twin, f"cycle {index}: RTL {rtl}, twin {twin} ({' '.join(FIELDS)})"

    # Check that the stimulus reached what it is for
    finished = [output for output in outputs if output.done]
    calibrated = [output.ratio for output in finished if not output.fault]
    print("gain cal: ratios", calibrated[:24], flush=True)
    if phase_cycles == 8:
        assert calibrated[:5] == [233, 129, 128, 512, 512]
    assert any(output.fault for output in finished)
    assert any(output.attempts >= 2 and not output.fault for output in finished)
    assert any(244 - 5 <= ratio <= 244 + 5 for ratio in calibrated[:24])
    assert any(284 - 5 <= ratio <= 284 + 5 for ratio in calibrated[:24])
    assert len(set(calibrated)) >= 8


KNOWN_ANSWERS = {
    "slow_and_fast_wrap": (12, SLOW_WRAP_UP + FAST_WRAP_DOWN, 176, (282, 160, 1)),
    "clean": (12, CLEAN_UP + CLEAN_DOWN, 176, (282, 160, 1)),
    "wrap_at_turn": (8, TURN_WRAP, 160, (256, 160, 1)),
    "blocked_phase_retried": (8, BLOCKED_UP + CLEAN_RETRY, 160, (256, 160, 2)),
}


@pytest.mark.parametrize("case", KNOWN_ANSWERS)
def test_rtl_known_answers(case):
    """The RTL gives the twin's known answers around wraps, edge for edge."""
    require("vvp")
    phase_cycles, steps, slope_nominal, expected = KNOWN_ANSWERS[case]
    name = f"gain_cal_replay_{phase_cycles}_2"
    image = compile_bench("gain_cal_replay_tb", name, PHASE_CYCLES=phase_cycles, SETTLE_SAMPLES=2)
    calibration, outputs = run_steps(steps, phase_cycles=phase_cycles, slope_nominal=slope_nominal)
    codes = [0] + list(itertools.accumulate(steps))
    codes += [codes[-1]] * (len(outputs) - len(codes))
    lines = [(int(edge == 0), code, 1, 84, 682, slope_nominal) for edge, code in enumerate(codes)]
    found = replay(image, lines, BUILD / f"known_{case}")
    print(f"gain cal: {case}, RTL outputs {found[-1]}", flush=True)
    assert found == format_outputs(outputs)
    last = outputs[-1]
    assert last.done and (last.ratio, last.slope, last.attempts) == expected


def test_comparison_catches_a_wrong_setting():
    """A twin that skips one more sample must fail the same comparison."""
    require("vvp")
    image = compile_bench("gain_cal_replay_tb", "gain_cal_replay_8_2")
    lines, outputs = stimulus(8, 2, 3.5, 11)
    found = replay(image, lines[:400], BUILD / "mismatch")
    assert found == format_outputs(outputs[:400])
    wrong = GainCalibration.after_reset(8, 3)
    shifted = [wrong.falling(bool(line[0]), line[1], bool(line[2]), *line[3:]) for line in lines[:400]]
    assert found != format_outputs(shifted)
