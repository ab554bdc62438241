# Spine bench measurement tests
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from benches import spine


def test_seed_list_from_the_environment():
    print("seeds 1 to 10 by default, 1 to 20 with SPINE_SEEDS=20")
    assert list(spine.seed_list({})) == list(range(1, 11))
    assert list(spine.seed_list({"SPINE_SEEDS": ""})) == list(range(1, 11))
    assert list(spine.seed_list({"SPINE_SEEDS": "20"})) == list(range(1, 21))
    assert list(spine.seed_list({"SPINE_SEEDS": " 2 "})) == [1, 2]


def test_seed_list_garbled():
    print("a seed count that is not a whole number of two or more must fail")
    for text in ("1", "0", "-3", "2.5", "twenty", "1e1"):
        with pytest.raises(spine.DutyError):
            spine.seed_list({"SPINE_SEEDS": text})


def test_max_step_at_each_frequency():
    print("2.5 ps at 4.0 GHz (100 steps a period) and at 2.0 GHz (200 steps)")
    assert spine.max_step(4.0e9) == "2.5p"
    assert spine.max_step(2.0e9) == "2.5p"
    assert spine.steps_per_period(4.0e9) == 100 and spine.steps_per_period(2.0e9) == 200
    assert "tran 2.5p 5.0000e-09 0 2.5p uic" in spine.body("", 5e-9, spine.max_step(4.0e9))
    print("a frequency without a step of its own must fail")
    for target in (3.0e9, 0.0):
        with pytest.raises(spine.DutyError):
            spine.max_step(target)


def test_duty_bounds_known_answer():
    print("bounds of two seed sets at two frequencies")
    wide = [48.0, 50.0, 52.0]  # mean 50, sigma 2
    narrow = [50.5, 50.5, 50.5, 50.5]  # mean 50.5, sigma 0
    low, high, mean = spine.duty_bounds({4e9: wide, 2e9: narrow})
    assert low == pytest.approx(44.0)
    assert high == pytest.approx(56.0)
    assert mean == pytest.approx(50.25)


def test_duty_bounds_in_either_order():
    print("the worst frequency wins whichever comes first")
    low_side = [46.0, 47.0, 48.0]  # mean 47, sigma 1: 44 to 50
    high_side = [52.0, 52.5, 53.0]  # mean 52.5, sigma 0.5: 51 to 54
    for duties in ({4e9: low_side, 2e9: high_side}, {2e9: high_side, 4e9: low_side}):
        low, high, _ = spine.duty_bounds(duties)
        assert low == pytest.approx(44.0)
        assert high == pytest.approx(54.0)


def test_duty_bounds_worst_seed_beyond_three_sigma():
    print("one outlying seed lies below mean - 3 sigma")
    values = [50.0] * 19 + [40.0]
    low, high, _ = spine.duty_bounds({4e9: values})
    assert low == pytest.approx(40.0)
    assert high == pytest.approx(49.5 + 3 * np.sqrt(5.0))


def test_duty_bounds_garbled():
    print("missing, single and impossible duty values must fail")
    with pytest.raises(spine.DutyError):
        spine.duty_bounds({})
    with pytest.raises(spine.DutyError):
        spine.duty_bounds({4e9: [50.0]})
    with pytest.raises(spine.DutyError):
        spine.duty_bounds({4e9: [50.0, np.nan]})
    with pytest.raises(spine.DutyError):
        spine.duty_bounds({4e9: [50.0, 110.0]})


def test_worst_slew_in_either_order():
    slews = {"rep1_in": [10e-12, 12e-12], "clk_tile": [6e-12, 30e-12]}
    assert spine.worst_slew(slews) == (30e-12, "clk_tile")
    assert spine.worst_slew(dict(reversed(list(slews.items())))) == (30e-12, "clk_tile")
    with pytest.raises(spine.DutyError):
        spine.worst_slew({"rep1_in": []})


def test_segment_delays():
    print("segment delays from rising edges")
    rises = {"clk_in": [0.0, 1.0, 2.0], "rep1_in": [0.1, 1.1, 2.1], "rep1_out": [0.6, 1.6, 2.6],
             "rep2_in": [0.65, 1.65, 2.65], "rep2_out": [0.2, 1.2, 2.2], "rep3_in": [0.28, 1.28, 2.28],
             "rep3_out": [0.7, 1.7, 2.7], "rep4_in": [0.71, 1.71, 2.71]}
    assert spine.segment_delays(rises, 0.9) == pytest.approx([0.1, 0.05, 0.08, 0.01])
    rises["rep4_in"] = [0.71]
    with pytest.raises(spine.DutyError):
        spine.segment_delays(rises, 0.9)


def write_table(path, time, waves):
    columns = []
    for wave in waves:
        columns += [time, wave]
    np.savetxt(path, np.column_stack(columns))


def square(time, period, duty, delay, vdd=0.7, ramp=5e-12):
    """A clock of the given duty with linear ramps, rising through vdd/2 at delay + k * period."""
    phase = (time - delay + 0.5 * ramp) % period
    high = duty * period
    rising = np.clip(phase / ramp, 0, 1)
    falling = np.clip((high + ramp - phase) / ramp, 0, 1)
    return vdd * np.minimum(rising, falling)


def test_analyse_known_waveforms(tmp_path):
    print("duty, swing, slew, power and delays from a synthetic spine run")
    period, vdd = 250e-12, 0.7
    time = np.arange(0.0, (spine.SETTLE_PERIODS + spine.MEASURED_PERIODS + 3) * period, 0.1e-12)
    delays = {"clk_in": 0.0, "rep1_in": 10e-12, "rep1_out": 20e-12 + 0.5 * period,
              "rep2_in": 30e-12 + 0.5 * period, "rep2_out": 40e-12, "rep3_in": 50e-12,
              "rep3_out": 60e-12 + 0.5 * period, "rep4_in": 70e-12 + 0.5 * period, "clk_tile": 80e-12}
    duties = {node: 0.5 for node in spine.NODES}
    duties["clk_tile"] = 0.48
    # Inverted nodes carry the complement's duty
    for node in ("rep1_out", "rep2_in", "rep3_out", "rep4_in"):
        duties[node] = 0.5
    waves = [square(time, period, duties[node], delays[node] + period) for node in spine.NODES]
    current = -np.full(time.size, 1e-3)
    write_table(tmp_path / "spine.txt", time, waves + [current])
    found = spine.analyse(tmp_path / "spine.txt", vdd)
    assert found["frequency"] == pytest.approx(4e9, rel=1e-3)
    assert found["clk_tile"]["duty"] == pytest.approx(48.0, abs=0.05)
    assert found["clk_in"]["duty"] == pytest.approx(50.0, abs=0.05)
    assert found["clk_tile"]["swing"] == pytest.approx(vdd, abs=1e-3)
    assert found["clk_tile"]["slew"] == pytest.approx(0.6 * 5e-12, abs=0.2e-12)
    assert found["power"] == pytest.approx(0.7e-3, rel=1e-3)
    assert found["segment_delays"] == pytest.approx([10e-12, 10e-12, 10e-12, 10e-12], abs=0.2e-12)


def test_analyse_garbled(tmp_path):
    path = tmp_path / "spine.txt"
    path.write_text("0 0.1 0 0.2\nnot numbers\n")
    with pytest.raises(Exception) as caught:
        spine.analyse(path, 0.7)
    assert isinstance(caught.value, (spine.spicerun.SimError, spine.measure.MeasureError))
    with pytest.raises(spine.spicerun.SimError):
        spine.analyse(tmp_path / "missing.txt", 0.7)


def test_header_loses_its_seed(tmp_path, monkeypatch):
    print("the corner header keeps everything but its seed")
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.include models.pm\n.option seed=1 \n.temp 25\n.param vdd=0.7\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    original, unseeded = spine.seeded_header(tmp_path)
    text = unseeded.read_text()
    assert original == header
    assert "seed" not in text
    assert ".temp 25" in text and ".include models.pm" in text and ".param vdd=0.7" in text


def run_bench(tmp_path, project, cells_text):
    """Run the spine bench from a project folder with a made-up corner and the given leaf netlist."""
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.option seed=1\n.temp 25\n.param vdd=0.7\n")
    cells = tmp_path / "cells.spice"
    cells.write_text(cells_text)
    environment = dict(os.environ, SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(cells),
                       SIGNOFF_DIR=str(tmp_path / "run"), SIGNOFF_CORNER="tt", SIGNOFF_VDD="0.7",
                       SIGNOFF_TEMP="25", SIGNOFF_RSCALE="1", SIGNOFF_CSCALE="1", SIGNOFF_CWIRE="1.5e-16",
                       SIGNOFF_VTH_SIGMA="0.015")
    return subprocess.run([sys.executable, "-m", "benches.spine"], cwd=project, env=environment,
                          capture_output=True, text=True, timeout=120)


def test_bench_fails_without_the_dco(tmp_path):
    print("a copy of the project without spice/dco.sp must fail the bench before any run")
    root = Path(spine.__file__).resolve().parent.parent
    copy = tmp_path / "project"
    for folder in ("benches", "benchlib", "model", "spice"):
        shutil.copytree(root / folder, copy / folder, ignore=shutil.ignore_patterns("__pycache__"))
    (copy / "spice" / "dco.sp").unlink()
    done = run_bench(tmp_path, copy, "* no cells\n")
    assert done.returncode != 0
    assert "dco.sp" in done.stderr
    assert "duty_low_pct" not in done.stdout
    assert not (tmp_path / "run").exists() or not any((tmp_path / "run").glob("**/*.sp"))


NOMINAL_CODES = [32, 0, 8, 16, 24, 40, 48, 56, 63]


def linear(codes, at_zero=38.0, per_code=0.375):
    return [at_zero + per_code * code for code in codes]


def test_seed_curve_moves_the_nominal_curve_by_the_seed_offset():
    print("a seed 1.5 % high at code 32 is 1.5 % high at every code")
    curve = spine.seed_curve(NOMINAL_CODES, linear(NOMINAL_CODES), 38.0 + 0.375 * 32 + 1.5)
    assert curve.size == 64
    assert curve[0] == pytest.approx(39.5)
    assert curve[63] == pytest.approx(38.0 + 0.375 * 63 + 1.5)
    assert curve[33] - curve[32] == pytest.approx(0.375)
    low = spine.seed_curve(NOMINAL_CODES, linear(NOMINAL_CODES), 38.0 + 0.375 * 32 - 2.0)
    assert low[10] == pytest.approx(38.0 + 3.75 - 2.0)


def test_seed_curve_garbled():
    print("a falling, short or unfinished curve, or one without code 32 or beyond the codes, must fail")
    with pytest.raises(spine.DutyError):
        spine.seed_curve(NOMINAL_CODES, linear(NOMINAL_CODES, per_code=-0.375), 50.0)
    with pytest.raises(spine.DutyError):
        spine.seed_curve([32], [50.0], 50.0)
    with pytest.raises(spine.DutyError):
        spine.seed_curve([8, 24], linear([8, 24]), 50.0)
    with pytest.raises(spine.DutyError):
        spine.seed_curve([32, 64], linear([32, 64]), 50.0)
    with pytest.raises(spine.DutyError):
        values = linear(NOMINAL_CODES)
        values[3] = np.nan
        spine.seed_curve(NOMINAL_CODES, values, 50.0)


def test_seed_curve_over_part_of_the_codes():
    print("a curve read at 24, 32 and 40 gives duties from code 24 to 40 and none beyond")
    curve = spine.seed_curve([32, 24, 40], [50.0, 47.0, 53.2], 51.0)
    assert np.all(np.isnan(curve[:24])) and np.all(np.isnan(curve[41:]))
    assert curve[24] == pytest.approx(48.0)
    assert curve[28] == pytest.approx(49.5)
    assert curve[36] == pytest.approx(52.6)
    assert curve[40] == pytest.approx(54.2)


def test_settled_code_known_answer():
    print("a 0.375 % step from 38 % settles where the duty crosses the threshold, from either side")
    curve = np.array(linear(range(64)))
    # 50 % lies at code 32; a threshold of 50.1 % keeps code 32 (50.0 % is not above it)
    assert spine.settled_code(curve, 50.1) == 32
    # A threshold of 49.9 % clears the top bit: 32 reads high, 31 (49.625 %) does not
    assert spine.settled_code(curve, 49.9) == 31
    assert spine.settled_code(curve, 40.0) == 5
    assert spine.settled_code(curve, 60.0) == 58
    assert spine.settled_code(curve + 20.0, 50.0) == 0
    assert spine.settled_code(curve - 20.0, 50.0) == 63


def test_settled_code_from_part_of_the_curve():
    print("codes 24 to 40 give the whole curve's answer inside them and None where the search passes them")
    whole = np.array(linear(range(64)))
    part = whole.copy()
    part[:24] = np.nan
    part[41:] = np.nan
    for threshold in (47.1, 47.2, 48.0, 49.9, 50.1, 52.0, 52.9):
        assert spine.settled_code(part, threshold) == spine.settled_code(whole, threshold)
    # 47.0 % at code 24 reads high above a 46.9 % threshold, so trial 16 is not settled by the part
    assert spine.settled_code(part, 46.9) is None
    assert spine.settled_code(whole, 46.9) == 23
    # 53.0 % at code 40 is not above a 53.1 % threshold, so trial 48 is not settled either
    assert spine.settled_code(part, 53.1) is None
    assert spine.settled_code(whole, 53.1) == 40


def test_settled_code_garbled():
    print("a curve without one finite span of codes or a threshold that is not a percentage must fail")
    with pytest.raises(spine.DutyError):
        spine.settled_code(np.arange(10.0), 50.0)
    with pytest.raises(spine.DutyError):
        spine.settled_code(np.full(64, np.nan), 50.0)
    with pytest.raises(spine.DutyError):
        spine.settled_code(np.linspace(30, 70, 64), 150.0)
    gapped = np.linspace(30, 70, 64)
    gapped[30] = np.nan
    with pytest.raises(spine.DutyError):
        spine.settled_code(gapped, 50.0)
    with pytest.raises(spine.DutyError):
        spine.settled_code(np.where(np.arange(64) == 5, np.inf, np.linspace(30, 70, 64)), 50.0)


def test_bench_fails_without_the_detector(tmp_path):
    print("a netlist without the detector cell must fail the bench before any run")
    root = Path(spine.__file__).resolve().parent.parent
    done = run_bench(tmp_path, root, ".subckt dcc_adjust a b\n.ends\n.subckt spine_driver a b\n.ends\n"
                                      ".subckt spine_rep a b\n.ends\n")
    assert done.returncode != 0
    assert "dcc_detect" in done.stderr
    assert not (tmp_path / "run").exists() or not any((tmp_path / "run").glob("**/*.sp"))


def raw_file(path, names, rows, kinds=None):
    kinds = kinds or ["time"] + ["voltage"] * (len(names) - 1)
    header = ["Title: * test", "Plotname: Transient Analysis", "Flags: real", f"No. Variables: {len(names)}",
              f"No. Points: {len(rows)}", "Variables:"]
    header += [f"\t{index}\t{name}\t{kind}" for index, (name, kind) in enumerate(zip(names, kinds))]
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + np.asarray(rows, dtype="<f8").tobytes())
    return path


def test_read_state_takes_the_last_point(tmp_path):
    print("the last point's node voltages, without currents or device-internal nodes")
    names = ["time", "v(clk_in)", "v(xdco.ring1)", "i(vdco)", "v(n.xdco.xstage1.nmpb#di)"]
    kinds = ["time", "voltage", "voltage", "current", "voltage"]
    path = raw_file(tmp_path / "state.raw", names, [[0.0, 0.1, 0.2, 1e-3, 0.3], [1e-9, 0.65, 0.05, 2e-3, 0.6]], kinds)
    assert spine.read_state(path) == {"clk_in": 0.65, "xdco.ring1": 0.05}


def test_read_state_garbled(tmp_path):
    print("a missing, truncated or headless raw file must fail")
    with pytest.raises(spine.spicerun.SimError):
        spine.read_state(tmp_path / "absent.raw")
    path = raw_file(tmp_path / "state.raw", ["time", "v(a)"], [[0.0, 0.1], [1e-9, 0.2]])
    path.write_bytes(path.read_bytes()[:-4])
    with pytest.raises(spine.DutyError):
        spine.read_state(path)
    (tmp_path / "text.raw").write_text("Title: * test\nNo. Variables: 2\n")
    with pytest.raises(spine.DutyError):
        spine.read_state(tmp_path / "text.raw")


def test_initial_conditions_step_the_duty_code():
    print("saved voltages start the run, the duty lines at the new code and the supplies left to their sources")
    state = {"xdco.ring1": 0.123, "duty0": 0.0, "duty5": 0.7, "vdd_dco": 0.7, "clk_in": 0.6}
    text = spine.initial_conditions(state, 29)
    assert "v(xdco.ring1)=0.123" in text and "v(clk_in)=0.6" in text
    # Code 29 sets duty0 and clears duty5
    assert "v(duty0)={1*vdd}" in text and "v(duty5)={0*vdd}" in text
    assert "vdd_dco" not in text
    with pytest.raises(spine.DutyError):
        spine.initial_conditions({}, 32)


def test_final_stop_from_the_open_run():
    print("first edge 0.1 ns at 4 GHz: 3 waited, 8 measured and 0.5 spare periods end the run at 2.975 ns")
    assert spine.final_stop(0.1e-9, 4.0e9) == pytest.approx(2.975e-9)
    assert spine.final_stop(0.2e-9, 2.0e9) == pytest.approx(0.2e-9 + 11.5 * 0.5e-9)
    print("a first edge beyond one period or a period that is not positive must fail")
    for first_edge, frequency in ((0.3e-9, 4.0e9), (-0.01e-9, 4.0e9), (0.1e-9, 0.0), (0.1e-9, np.nan)):
        with pytest.raises(spine.DutyError):
            spine.final_stop(first_edge, frequency)
