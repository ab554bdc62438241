"""Frequency counter, band search and loss-of-lock monitor."""

import random
from pathlib import Path

import pytest

from model.search import BandSearch, LossOfLock
from test_rtl import SUMMARY, require, run

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl"
BENCHES = ROOT / "tests" / "rtl"
BUILD = ROOT / "build" / "rtl_tests" / "band_search"

MODULES = {
    "freq_count": RTL / "freq_count.sv",
    "band_search": RTL / "band_search.sv",
    "lol_detect": RTL / "lol_detect.sv",
}
BENCH_SOURCES = {
    "freq_count_tb": [MODULES["freq_count"]],
    "band_search_tb": [MODULES["band_search"], MODULES["freq_count"]],
    "lol_detect_tb": [MODULES["lol_detect"], MODULES["freq_count"]],
}
LATCHES = "t:$dlatch t:$adlatch t:$dlatchsr t:$_DLATCH_* t:$_DLATCHSR_*"

# Fine word 0 and 4095 move the frequency by 12 % either way from mid-code
RAIL_SPAN = 0.12


def compile_bench(bench, top):
    require("iverilog")
    require("vvp")
    BUILD.mkdir(parents=True, exist_ok=True)
    image = BUILD / f"{top}.vvp"
    result = run(["iverilog", "-g2012", "-Wall", "-s", top, "-o", image, BENCHES / f"{bench}.sv",
                  *BENCH_SOURCES[bench]])
    assert result.returncode == 0, result.stdout + result.stderr
    return image


# Band tables, counts a window at mid-code


def linear(first, step):
    return [first + step * band for band in range(64)]


def geometric(first, ratio):
    return [int(first * ratio ** band + 0.5) for band in range(64)]


def tie_below(top):
    """Bands top - 1 and top both read 250, the band above reads 270."""
    return [250 - 10 * (top - 1 - band) if band < top else 250 if band == top else 270 + 20 * (band - top - 1)
            for band in range(64)]


def step_at(band_low, low, high, step=12):
    """Band band_low reads low and the band above it high, with a fixed step between the other bands."""
    return [low - step * (band_low - band) if band <= band_low else high + step * (band - band_low - 1)
            for band in range(64)]


def random_table(rng):
    counts, value = [], rng.randint(20, 200)
    for _ in range(64):
        counts.append(value)
        value += rng.choice([0, 1, 3, 5, 8, 13, 21])
    return counts


def measured(table, band, fine_word):
    """Count of one window, with the fine word at mid-code or at a rail."""
    factor = 1 + RAIL_SPAN * (2048 - fine_word) / 2048
    return max(0, min(4095, int(table[band] * factor + 0.5)))


# Hand-worked twin cases


class Counter:
    """Answers each window_start after a latency, as freq_count does, and drops a window that is restarted."""

    def __init__(self, table, latency=3, noise=0, rng=None):
        self.table = table
        self.latency = latency
        self.noise = noise
        self.rng = rng or random.Random(1)
        self.pending = None

    def inputs(self):
        if self.pending and self.pending[0] == 0:
            count, self.pending = self.pending[1], None
            return count, True
        return self.rng.randrange(4096), False

    def after_edge(self, outputs):
        if self.pending:
            self.pending[0] -= 1
        if outputs.window_start:
            count = measured(self.table, outputs.band, outputs.fine_word)
            if self.noise:
                count = max(0, count + self.rng.randint(-self.noise, self.noise))
            latency = self.latency if isinstance(self.latency, int) else self.rng.randint(*self.latency)
            self.pending = [latency, count]


def run_search(table, search=None, cycles=400):
    """Start a search and run it to done, returning the windows (band, fine word) and the outputs at done."""
    search = search or BandSearch.after_reset()
    counter = Counter(table)
    windows = []
    outputs = search.falling(True, 0, False)
    counter.after_edge(outputs)
    windows.append((outputs.band, outputs.fine_word))
    for _ in range(cycles):
        assert outputs.busy and not outputs.done
        outputs = search.falling(False, *counter.inputs())
        counter.after_edge(outputs)
        if outputs.window_start:
            windows.append((outputs.band, outputs.fine_word))
        if outputs.done:
            break
    assert outputs.done and not outputs.busy
    after = search.falling(False, 0, False)
    assert not after.done and after.band == outputs.band
    return windows, outputs


def test_search_order_in_the_middle():
    """Counts 100 + 7 b: bits 5 to 0 give b = 22 at 254, then 21, 22 and 23 at 247, 254 and 261."""
    print("search model: successive approximation order", flush=True)
    windows, outputs = run_search(linear(100, 7))
    assert [band for band, _ in windows] == [32, 16, 24, 20, 22, 23, 21, 22, 23]
    assert all(fine == 2048 for _, fine in windows)
    assert (outputs.band, outputs.cal_error, outputs.fine_word) == (22, False, 2048)
    assert (outputs.count_below, outputs.count_kept, outputs.count_above) == (247, 254, 261)


def test_search_keeps_b_plus_one_one_count_above():
    """145 * 1.02^b: band 28 reads 252 and band 29 reads 257, so 29 is kept and band 30 is measured as its neighbour."""
    print("search model: target one count below band b + 1", flush=True)
    windows, outputs = run_search(geometric(145, 1.02))
    assert [band for band, _ in windows] == [32, 16, 24, 28, 30, 29, 27, 28, 29, 30]
    assert outputs.band == 29 and not outputs.cal_error
    assert (outputs.count_below, outputs.count_kept, outputs.count_above) == (252, 257, 263)


@pytest.mark.parametrize("table, kept, counts, order", [
    (step_at(22, 250, 262), 22, (238, 250, 262), [32, 16, 24, 20, 22, 23, 21, 22, 23]),
    (tie_below(22), 21, (240, 250, 250), [32, 16, 24, 20, 22, 23, 21, 22, 23, 20]),
    (tie_below(1), 0, (250, 250, 250), [32, 16, 8, 4, 2, 1, 0, 1, 2]),
    (step_at(0, 240, 258), 1, (240, 258, 270), [32, 16, 8, 4, 2, 1, 0, 1, 2]),
    (step_at(62, 240, 258, 3), 63, (240, 258, 258), [32, 48, 56, 60, 62, 63, 61, 62, 63]),
])
def test_search_ties_and_edges(table, kept, counts, order):
    """Ties keep the lower band, and a kept band next to an end has its missing neighbour read as itself."""
    print(f"search model: kept band {kept}", flush=True)
    windows, outputs = run_search(table)
    assert [band for band, _ in windows] == order
    assert outputs.band == kept and not outputs.cal_error
    assert (outputs.count_below, outputs.count_kept, outputs.count_above) == counts


def test_ties_by_hand():
    """Step at 22: 250 and 262 are both 6 away, so 22 stays. Bands 21 and 22 both at 250 keep 21, and 20 is
    measured as its lower neighbour. Bands 0 and 1 both at 250 keep 0, which has no lower neighbour to measure.
    From b = 0, band 1 at 258 is nearer than band 0 at 240. From b = 62, band 63 at 258 is nearer than 240."""
    print("search model: tie rules", flush=True)
    assert step_at(22, 250, 262)[21:24] == [238, 250, 262]
    assert tie_below(22)[20:24] == [240, 250, 250, 270]
    assert tie_below(1)[0:3] == [250, 250, 270]
    assert step_at(0, 240, 258)[0:3] == [240, 258, 270]
    assert step_at(62, 240, 258, 3)[61:64] == [237, 240, 258]


@pytest.mark.parametrize("table, kept, error, rail", [
    (linear(300, 8), 0, True, 4095),
    (linear(270, 8), 0, False, 4095),
    (linear(30, 3), 63, True, 0),
    (linear(50, 3), 63, False, 0),
    (linear(291, 8), 0, False, 4095),
    (linear(40, 3), 63, False, 0),
])
def test_search_far_rail(table, kept, error, rail):
    """300 at band 0 reads 264 at the slow rail, 270 reads 238; 219 at band 63 reads 245 at the fast rail,
    239 reads 268. A rail count of exactly 256 reaches the target."""
    print(f"search model: band {kept} at fine word {rail}", flush=True)
    windows, outputs = run_search(table)
    rail_window = windows.index((kept, rail))
    assert all(fine == 2048 for _, fine in windows[:rail_window])
    assert (outputs.band, outputs.cal_error) == (kept, error)
    if error:
        assert rail_window == len(windows) - 1 and outputs.fine_word == 2048
    else:
        # Six windows between mid-code and the rail leave a word that reads the target within a count or two
        fines = [fine for _, fine in windows[rail_window + 1:]]
        assert len(fines) == 6 and fines[0] == (1024 if rail == 0 else 3072)
        assert all((fine < 2048) if rail == 0 else (fine > 2048) for fine in fines + [outputs.fine_word])
        assert abs(measured(table, kept, outputs.fine_word) - 256) <= 2
    neighbour = table[1] if kept == 0 else table[62]
    below, above = (table[0], neighbour) if kept == 0 else (neighbour, table[63])
    assert (outputs.count_below, outputs.count_kept, outputs.count_above) == (below, table[kept], above)


def test_fine_search_by_hand():
    """Band 63 reads 239 at mid-code: trials 1024, 512, 768, 896, 832 and 864 read 253, 261, 257, 255, 256 and
    256, so bits 512, 256, 64 and 32 stay and the word is 864 + 16."""
    windows, outputs = run_search(linear(50, 3))
    assert [fine for _, fine in windows[-6:]] == [1024, 512, 768, 896, 832, 864]
    assert [measured(linear(50, 3), 63, fine) for fine in (1024, 512, 768, 896, 832, 864)] == [
        253, 261, 257, 255, 256, 256]
    assert outputs.fine_word == 880


def test_rail_hand_values():
    assert measured(linear(300, 8), 0, 4095) == 264
    assert measured(linear(270, 8), 0, 4095) == 238
    assert measured(linear(30, 3), 63, 0) == 245
    assert measured(linear(50, 3), 63, 0) == 268
    assert measured(linear(291, 8), 0, 4095) == 256
    assert measured(linear(40, 3), 63, 0) == 256


def test_no_rail_on_target():
    """Band 63 at exactly 256 needs no rail measurement."""
    windows, outputs = run_search(linear(67, 3))
    assert windows == [(band, 2048) for band in (32, 48, 56, 60, 62, 63, 62, 63)]
    assert (outputs.band, outputs.cal_error, outputs.count_kept) == (63, False, 256)


def test_start_clears_cal_error_and_restarts():
    print("search model: restart in the middle", flush=True)
    search = BandSearch.after_reset()
    _, outputs = run_search(linear(300, 8), search)
    assert outputs.cal_error

    # Start again, answer two windows, then restart
    counter = Counter(linear(100, 7))
    outputs = search.falling(True, 0, False)
    assert not outputs.cal_error and outputs.busy and outputs.window_start and outputs.band == 32
    counter.after_edge(outputs)
    windows = 0
    while windows < 2:
        outputs = search.falling(False, *counter.inputs())
        counter.after_edge(outputs)
        windows += outputs.window_start
    assert outputs.band == 24
    windows, outputs = run_search(linear(100, 7), search)
    assert [band for band, _ in windows] == [32, 16, 24, 20, 22, 23, 21, 22, 23]
    assert outputs.band == 22


def test_count_beside_window_start_is_ignored():
    search = BandSearch.after_reset()
    outputs = search.falling(True, 0, False)
    assert outputs.window_start
    outputs = search.falling(False, 100, True)
    assert not outputs.window_start and outputs.band == 32 and outputs.busy
    outputs = search.falling(False, 100, True)
    assert outputs.window_start and outputs.band == 48


def test_count_out_of_range_is_refused():
    with pytest.raises(ValueError):
        BandSearch.after_reset().falling(False, 4096, True)
    with pytest.raises(ValueError):
        LossOfLock.after_reset().falling(True, False, True, 0, False, -1)


def monitor_window(monitor, count, spacing=10, hold_at=None, lapse_at=None, latency=4):
    """Answer the window just launched and return the outputs on the edge that takes the count."""
    for cycle in range(latency + 1):
        last = cycle == latency
        outputs = monitor.falling(True, cycle == hold_at, cycle != lapse_at, count if last else 0, last, spacing)
        if not last:
            assert not outputs.window_start and not outputs.lol
    assert outputs.window_start
    return outputs


def test_lol_after_four_far_windows():
    """|400 - 256| = 144 > 10 four times in a row fires one pulse, and |266 - 256| = 10 is not far."""
    print("monitor model: four far windows", flush=True)
    monitor = LossOfLock.after_reset()
    assert monitor.falling(True, False, True, 0, False, 10).window_start
    assert [monitor_window(monitor, 400).lol for _ in range(4)] == [False, False, False, True]
    assert monitor.lol_seen
    assert [monitor_window(monitor, count).lol for count in (400, 266, 400, 246, 400, 400, 400)] == [False] * 7
    assert monitor_window(monitor, 400).lol
    outputs = monitor.falling(True, False, True, 0, False, 10)
    assert not outputs.lol and outputs.lol_seen
    outputs = monitor.falling(False, False, True, 0, False, 10)
    assert (outputs.window_start, outputs.lol, outputs.lol_seen) == (False, False, False)


@pytest.mark.parametrize("hold_at, lapse_at, excused_after", [(2, None, 0), (None, 1, 0), (4, None, 1),
                                                             (None, 4, 1)])
def test_lol_run_restarts(hold_at, lapse_at, excused_after):
    """Hold or a band left in any cycle excuses the window; on the edge that takes the count it also excuses the
    window launched on that edge."""
    monitor = LossOfLock.after_reset()
    monitor.falling(True, False, True, 0, False, 10)
    for _ in range(3):
        assert not monitor_window(monitor, 400).lol
    assert not monitor_window(monitor, 400, hold_at=hold_at, lapse_at=lapse_at).lol
    lols = [monitor_window(monitor, 400).lol for _ in range(4 + excused_after)]
    assert lols == [False] * (3 + excused_after) + [True]


def test_lol_cleared_by_enable():
    monitor = LossOfLock.after_reset()
    monitor.falling(True, False, True, 0, False, 10)
    for _ in range(3):
        monitor_window(monitor, 400)
    outputs = monitor.falling(False, False, True, 400, True, 10)
    assert (outputs.window_start, outputs.lol, outputs.lol_seen) == (False, False, False)
    assert monitor.falling(True, False, True, 0, False, 10).window_start
    assert not monitor_window(monitor, 400).lol


# RTL benches, lint and synthesis


@pytest.mark.parametrize("bench", list(BENCH_SOURCES))
def test_icarus_bench(bench):
    print(f"band search: {bench}", flush=True)
    image = compile_bench(bench, bench)
    result = run(["vvp", "-n", image], timeout=120)
    print(result.stdout[-3000:])
    summary = SUMMARY.findall(result.stdout)
    assert result.returncode == 0, result.stdout[-3000:] + result.stderr
    assert summary, "testbench printed no summary"
    passed, failed = (int(count) for count in summary[-1])
    assert failed == 0 and passed > 0


@pytest.mark.parametrize("module", list(MODULES))
def test_verilator_lint(module):
    require("verilator")
    result = run(["verilator", "--lint-only", "-Wall", "--top-module", module, MODULES[module]])
    assert result.returncode == 0, result.stdout + result.stderr
    assert "%Warning" not in result.stdout + result.stderr


@pytest.mark.parametrize("module", list(MODULES))
def test_yosys_synthesis(module):
    require("yosys")
    BUILD.mkdir(parents=True, exist_ok=True)
    log = BUILD / f"yosys_{module}.log"
    script = "; ".join([
        f"read_slang {MODULES[module]}",
        f"synth -top {module}",
        "check -assert",
        f"select -assert-none {LATCHES}",
        "select -assert-min 1 t:$_DFF_*",
    ])
    result = run(["yosys", "-l", log, "-q", "-p", script])
    assert result.returncode == 0, result.stdout[-3000:] + result.stderr[-3000:]


# RTL against the twins, cycle by cycle


def replay(top, bench, lines, name):
    folder = BUILD / name
    folder.mkdir(parents=True, exist_ok=True)
    stimulus = folder / "stimulus.txt"
    stimulus.write_text("".join(" ".join(str(int(value)) for value in line) + "\n" for line in lines))
    log = folder / "rtl.log"
    image = compile_bench(bench, top)
    result = run(["vvp", "-n", image, f"+stimulus={stimulus}", f"+log={log}"], timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    return log.read_text().splitlines()


def compare(found, expected):
    assert len(found) == len(expected), f"RTL logged {len(found)} cycles, the model {len(expected)}"
    for cycle, (rtl, model) in enumerate(zip(found, expected)):
        assert rtl == model, f"cycle {cycle}: RTL {rtl}, model {model}"


def search_stimulus(seed=11):
    """Searches over the hand tables and random ones, with noisy counts, restarts at random points, stale counts
    beside window_start and stray counts while idle."""
    rng = random.Random(seed)
    search = BandSearch.after_reset()
    lines, logged = [], []
    scenarios = [
        (linear(100, 7), 0, None), (geometric(145, 1.02), 0, None), (linear(300, 8), 0, None),
        (linear(270, 8), 0, None), (linear(30, 3), 0, None), (linear(50, 3), 0, None),
        (step_at(22, 250, 262), 0, None), (tie_below(22), 0, None), (tie_below(1), 0, None),
        (step_at(0, 240, 258), 0, None), (step_at(62, 240, 258, 3), 0, None), (linear(200, 60), 0, None),
        (linear(67, 3), 0, None), (linear(40, 3), 0, None), (linear(291, 8), 0, None),
        (linear(100, 7), 0, 30), (random_table(rng), 1, None), (random_table(rng), 1, 55),
        (random_table(rng), 1, None), (linear(300, 8), 0, "on count"), (random_table(rng), 1, None),
    ]

    def edge(start, count, count_valid):
        line = (int(start), count, int(count_valid))
        outputs = search.falling(bool(start), count, bool(count_valid))
        lines.append(line)
        logged.append(" ".join(str(int(value)) for value in (
            outputs.window_start, outputs.band, outputs.fine_word, outputs.busy, outputs.done, outputs.cal_error,
            outputs.count_kept, outputs.count_below, outputs.count_above)))
        return outputs

    for table, noise, restart in scenarios:
        counter = Counter(table, latency=(1, 5), noise=noise, rng=rng)
        outputs = edge(True, rng.randrange(4096), rng.random() < 0.5)
        counter.after_edge(outputs)
        cycle = 0
        while not outputs.done:
            cycle += 1
            count, valid = counter.inputs()

            # A stale count beside window_start, now and then
            if outputs.window_start and rng.random() < 0.3:
                valid = True
            start = cycle == restart or (restart == "on count" and valid and counter.pending is None
                                         and cycle > 20)
            if start:
                restart = None
            outputs = edge(start, count, valid)
            counter.after_edge(outputs)
            assert cycle < 500, "search did not finish"

        # Idle with stray counts
        for _ in range(rng.randint(1, 4)):
            edge(False, rng.randrange(4096), rng.random() < 0.5)
    return lines, logged


def test_band_search_matches_model():
    lines, expected = search_stimulus()
    print(f"band search: {len(lines)} cycles against the model", flush=True)
    found = replay("band_search_replay", "band_search_tb", lines, "search_replay")
    compare(found, expected)

    # Check that the stimulus reached every branch
    fields = [[int(value) for value in line.split()] for line in expected]
    windows = [(row[1], row[2]) for row in fields if row[0]]
    done = [row for row in fields if row[4]]
    assert (0, 4095) in windows and (63, 0) in windows
    assert any(row[5] for row in done) and any(not row[5] for row in done)
    assert {row[1] for row in done} >= {0, 1, 21, 22, 29, 63}
    assert sum(1 for line in lines if line[0]) > len(done)


def monitor_stimulus(seed=5, cycles=3000):
    """Enable, hold and exhausted changing at random, counts near and far from a changing spacing, answered
    after a random latency as freq_count would."""
    rng = random.Random(seed)
    monitor = LossOfLock.after_reset()
    lines, logged = [], []
    enable, hold, exhausted, spacing = False, False, True, 10
    far_bias = 0.9
    pending = None
    outputs = monitor.outputs()
    for cycle in range(cycles):
        if rng.random() < 0.004:
            enable = not enable
        elif not enable and rng.random() < 0.2:
            enable = True
        hold = rng.random() < 0.01
        exhausted = rng.random() > 0.01
        if rng.random() < 0.005:
            spacing = rng.choice([1, 10, 37, 144, 300])
            far_bias = rng.choice([0.5, 0.9, 1.0])

        # Answer the window after a latency, sometimes with a stale count
        valid, count = False, rng.randrange(4096)
        if pending is not None:
            pending[0] -= 1
            if pending[0] == 0:
                valid, count, pending = True, pending[1], None
        if outputs.window_start and rng.random() < 0.2:
            valid = True

        # Excuse the edge that takes a count more often than the others
        if valid and rng.random() < 0.1:
            hold = True
        elif valid and rng.random() < 0.1:
            exhausted = False

        outputs = monitor.falling(enable, hold, exhausted, count, valid, spacing)
        lines.append((int(enable), int(hold), int(exhausted), count, int(valid), spacing))
        logged.append(f"{int(outputs.window_start)} {int(outputs.lol)} {int(outputs.lol_seen)}")
        if outputs.window_start:
            error = spacing + rng.randint(1, 40) if rng.random() < far_bias else rng.randint(0, spacing)
            count = 256 + error if rng.random() < 0.5 else max(0, 256 - error)
            pending = [rng.randint(2, 9), count]
    return lines, logged


def test_lol_detect_matches_model():
    lines, expected = monitor_stimulus()
    print(f"loss of lock: {len(lines)} cycles against the model", flush=True)
    found = replay("lol_detect_replay", "lol_detect_tb", lines, "lol_replay")
    compare(found, expected)

    lols = sum(line.split()[1] == "1" for line in expected)
    seen = [line.split()[2] == "1" for line in expected]
    assert lols >= 5
    assert any(a and not b for a, b in zip(seen, seen[1:]))
