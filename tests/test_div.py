# Divider bench measurement tests
import numpy as np
import pytest

from benches import div
from benchlib import kitcells
from benchlib import measure


def clock(period, span, step=1e-12, high=0.7, delay=0.0, width=None):
    """A square wave with 4 ps ramps, rising at delay + k * period."""
    time = np.arange(0.0, span, step)
    width = 0.5 * period if width is None else width
    phase = (time - delay) % period
    value = np.where((time >= delay) & (phase < width), high, 0.0)
    kernel = np.ones(4) / 4
    return time, np.convolve(value, kernel, mode="same")


def divided(period, ratios, delay, span, step=1e-12, high=0.7):
    """Output pulses one input period wide, rising delay after input edges spaced by the ratios."""
    time = np.arange(0.0, span, step)
    value = np.zeros_like(time)
    edge = 0
    starts = []
    for ratio in ratios:
        edge += ratio
        start = edge * period + delay
        starts.append(start)
        value[(time >= start) & (time < start + period)] = high
    kernel = np.ones(4) / 4
    return time, np.convolve(value, kernel, mode="same"), starts


def test_counts_known_sequence():
    print("counts of 8, 9, 16 and 12 from edge lists")
    inputs = np.arange(1, 60) * 1.0
    outputs = np.array([8, 16, 25, 41, 53]) + 0.3
    assert div.cycle_counts(inputs, outputs).tolist() == [8, 9, 16, 12]


def test_counts_and_delay_from_waveforms():
    print("counts and delay from synthetic waveforms at 4 GHz")
    period, delay = 250e-12, 40e-12
    time, clk = clock(period, 12e-9)
    _, out, _ = divided(period, [8, 9, 16], delay, 12e-9)
    inputs = measure.crossings(time, clk, 0.35, "rise")
    outputs = measure.crossings(time, out, 0.35, "rise")
    assert div.cycle_counts(inputs, outputs).tolist() == [9, 16]
    # A falling output edge would give period + delay, not delay
    assert div.edge_delays(inputs, outputs) == pytest.approx([delay] * 3, abs=2e-12)


def test_short_cycle_is_counted_short():
    print("a 4-period cycle inside a run of 16")
    counts = [16, 16, 16, 4, 16]
    expected = [16, 16, 16, 16, 16]
    errors, short, checked = div.judge(counts, expected, settle=1)
    assert (errors, short, checked) == (1, 1, [16])


def test_long_cycle_is_an_error_but_not_short():
    errors, short, _ = div.judge([8, 9, 8], [8, 8, 8], settle=0)
    assert (errors, short) == (1, 0)


def test_unknown_ratio_is_not_judged():
    errors, short, checked = div.judge([8, 5, 9], [8, 0, 9], settle=0)
    assert (errors, short, checked) == (0, 0, [8, 9])


def test_settle_periods_are_skipped():
    errors, _, _ = div.judge([3, 17, 16, 16], [16, 16, 16, 16], settle=2)
    assert errors == 0


def test_loaded_ratios_decoded_lsb_first():
    print("ratio lines read as 13 and 8, and unknown where a line moves")
    time = np.linspace(0, 2e-9, 2001)
    vdd = 0.7
    lines = []
    for bit in range(5):
        first, second = (13 >> bit) & 1, (8 >> bit) & 1
        lines.append(np.where(time < 1e-9, first * vdd, second * vdd))
    found = div.loaded_ratios(time, lines, vdd, [0.5e-9, 1.5e-9, 1.0e-9], guard=0.1e-9)
    assert found.tolist() == [13, 8, 0]


def test_highest_pass_in_either_order():
    print("highest passing frequency from unequal results in both orders")
    results = [(7.8e9, True), (10e9, True), (12e9, False)]
    assert div.highest_pass(dict(results)) == 10e9
    assert div.highest_pass(dict(reversed(results))) == 10e9
    # A pass above a failure does not count
    assert div.highest_pass({7.8e9: True, 10e9: False, 12e9: True}) == 7.8e9
    assert div.highest_pass({7.8e9: False}) == 0.0


def test_sequencer_steps_each_line():
    print("sequencer lookup for 16 then 9")
    text = div.sequencer([16, 9], 128e-12, 0.7)
    assert "pwl(v(seq_index), -1,1, 0.3,1, 0.7,0" in text.replace("\n", " ").split("Bratio4_source")[1]
    assert "pwl(v(seq_index), -1,0, 0.3,0, 0.7,1" in text.split("Bratio0_source")[1]
    assert text.count("Rratio") == 5


def test_garbled_inputs_fail():
    print("missing and garbled edges must fail")
    with pytest.raises(div.CountError):
        div.cycle_counts([1.0, 2.0, np.nan], [1.5, 2.5])
    with pytest.raises(div.CountError):
        div.cycle_counts([1.0, 2.0, 3.0], [2.5])
    with pytest.raises(div.CountError):
        div.cycle_counts([3.0, 2.0, 1.0], [1.5, 3.5])
    with pytest.raises(div.CountError):
        div.cycle_counts([], [1.0, 2.0])
    with pytest.raises(div.CountError):
        div.judge([8, 8], [8], settle=0)
    with pytest.raises(div.CountError):
        div.judge([8, 8], [8, 8], settle=2)
    with pytest.raises(div.CountError):
        div.loaded_ratios(np.linspace(0, 1, 10), [np.zeros(10)] * 4, 0.7, [0.5], 0.1)
    with pytest.raises(div.CountError):
        div.edge_delays([2.0, 3.0], [1.0])


KIT = """
.subckt PM_INVx1_ASAP7_75t_R%A vss 3 9
c1 3 vss 0.01f
.ends
.subckt INVx1_ASAP7_75t_R VSS VDD A Y
M0 N_M0_d N_M0_g VSS VSS nmos_rvt L=2e-08 W=8.1e-08 nfin=3 $X=0.071
M1 N_M1_d N_M1_g VDD VDD pmos_rvt L=2e-08 W=8.1e-08 nfin=3 $X=0.071
x_PM_INVx1_ASAP7_75t_R%A vss A N_M0_g PM_INVx1_ASAP7_75t_R%A
.ends
.subckt INVx2_ASAP7_75t_R VSS VDD A Y
.ends
"""


def test_kit_cell_copy():
    print("kit cell copied with N devices, no W and its own name")
    text = kitcells.subckt("INVx1_ASAP7_75t_R", KIT)
    assert ".subckt bench_INVx1_ASAP7_75t_R VSS VDD A Y" in text
    assert ".subckt PM_bench_INVx1_ASAP7_75t_R%A" in text
    assert "N0 N_M0_d N_M0_g VSS VSS nmos_rvt L=2e-08 nfin=3" in text
    assert "W=" not in text and "\nM" not in text
    assert "INVx2" not in text


def test_kit_cell_errors():
    with pytest.raises(kitcells.KitError):
        kitcells.subckt("INVx3_ASAP7_75t_R", KIT)
    with pytest.raises(kitcells.KitError):
        kitcells.subckt("inverter", KIT)
    with pytest.raises(kitcells.KitError):
        kitcells.subckt("INVx2_ASAP7_75t_R", KIT)
