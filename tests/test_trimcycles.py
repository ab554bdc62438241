"""Masked Stops read from a closed-loop run's waveforms."""

import numpy as np
import pytest

from benchlib import loopcycles, measure, tdccode
from benchlib.trimcycles import OUTPUT_COUNT, trim_cycles

TS = 4e-9
VDD = 0.7
TST = 33e-12
STEP = 5e-12


def word_levels(position):
    """Levels of the eleven nodes and both Gray counters for a ring position in states."""
    state = position % tdccode.STATES
    turns_a = (position - 1) // tdccode.STATES
    turns_b = (position - 13) // tdccode.STATES
    return tdccode.phase_word(state) + tdccode.binary_to_gray(turns_a) + tdccode.binary_to_gray(turns_b)


def record(tin_ratios, masked, start=1e-9):
    """A synthetic run: Starts every Ts, a Stop at Tin, the ring forward from Start to the first unmasked Stop,
    stop_mask high from the Start of each masked cycle to the next, and the TDC word held from each Start."""
    cycles = len(tin_ratios)
    time = np.arange(0.0, start + (cycles + 1) * TS + 3e-9, STEP)
    starts = start + TS * np.arange(cycles + 1)
    stops = starts[:-1] + np.asarray(tin_ratios) * TS
    mask = np.zeros_like(time)
    mode = np.zeros_like(time)
    for cycle in range(cycles):
        inside = (time >= starts[cycle]) & (time < starts[cycle + 1])
        if cycle in masked:
            mask[inside] = VDD
            mode[inside] = VDD
        else:
            mode[inside & (time < stops[cycle] + 50e-12)] = VDD

    # Ring position at each Start, forward for the time the mode was high
    positions = [100]
    for cycle in range(cycles):
        forward = TS if cycle in masked else stops[cycle] - starts[cycle]
        positions.append(positions[-1] + int(round((2 * forward - TS) / TST)))
    outputs = np.zeros((OUTPUT_COUNT, time.size))
    for cycle, moment in enumerate(starts):
        outputs[:, time >= moment] = np.asarray(word_levels(positions[cycle]), dtype=float)[:, None] * VDD
    dco = np.arange(0.0, time[-1], TS / 16)
    found = loopcycles.cycles(starts, np.concatenate(([starts[0] - 0.5e-9], stops)), dco, TS)
    return time, found, mask, mode, list(outputs), positions


def test_masked_cycle_keeps_the_mode_and_reads_ts_over_tst():
    print("trim cycles: cycle 4 of 9 masked at Tin/Ts 0.46", flush=True)
    time, found, mask, mode, outputs, positions = record([0.46] * 9, masked={4})
    rows = trim_cycles(time, found, mask, mode, outputs, VDD)
    assert [row.index for row in rows] == list(range(8))
    assert [row.index for row in rows if row.masked] == [4]
    assert [row.mode_kept for row in rows] == [row.masked for row in rows]
    assert [row.index for row in trim_cycles(time, found, mask, mode, outputs, VDD, first=2) if row.masked] == [2]
    masked = rows[4]
    assert masked.d == round(TS / TST) == 121
    assert all(row.d == round(-0.08 * TS / TST) for row in rows if not row.masked)


@pytest.mark.parametrize("ratio", [0.51, 0.9])
def test_late_stop_is_judged_in_its_own_cycle(ratio):
    """At Tin/Ts above 0.5 the Stop still belongs to the cycle of the Start before it."""
    time, found, mask, mode, outputs, _ = record([ratio] * 9, masked={6})
    rows = trim_cycles(time, found, mask, mode, outputs, VDD, first=1)
    assert [row.index for row in rows if row.masked] == [5]
    assert [row.index for row in rows if row.mode_kept] == [5]
    assert rows[5].d == 121 and rows[4].d == rows[6].d == round((2 * ratio - 1) * TS / TST)
    assert rows[4].d > 0


def test_a_mask_that_missed_shows_a_turned_mode():
    """stop_mask high at a Stop that the ring still obeyed reads masked with the mode changed."""
    time, found, mask, mode, outputs, _ = record([0.46] * 9, masked=set())
    mask[(time >= found[3].start) & (time < found[4].start)] = VDD
    rows = trim_cycles(time, found, mask, mode, outputs, VDD, first=1)
    assert [row.index for row in rows if row.masked] == [2]
    assert rows[2].d == round(-0.08 * TS / TST)
    assert not any(row.mode_kept for row in rows)


def test_bad_inputs_fail():
    time, found, mask, mode, outputs, _ = record([0.46] * 6, masked={3})
    with pytest.raises(measure.MeasureError):
        trim_cycles(time, found, mask, mode, outputs[:-1], VDD)
    with pytest.raises(measure.MeasureError):
        trim_cycles(time, found, mask[:-3], mode, outputs, VDD)
    with pytest.raises(measure.MeasureError):
        trim_cycles(time, found, mask, mode, outputs, VDD, first=len(found))
    garbled = list(outputs)
    garbled[0] = np.full_like(time, np.nan)
    with pytest.raises((measure.MeasureError, ValueError)):
        trim_cycles(time[: time.size // 4], [cycle for cycle in found], mask[: time.size // 4],
                    mode[: time.size // 4], [wave[: time.size // 4] for wave in garbled], VDD)
