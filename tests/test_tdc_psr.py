# Tests of the rejection bench's measurement
import re

import numpy as np
import pytest

from benches import tdc_psr
from benchlib import spicerun
from benchlib import tdcbench
from benchlib import tdcring
from test_tdcbench import synthetic_record

VDD = 0.7
CAPTURE = 0.8e-9


def test_analysis_reads_the_ring_and_the_codes(tmp_path):
    print("reading D from the ring and the codes of a synthetic record")
    path, _ = synthetic_record(tmp_path, cycles=9)
    record = tdcbench.Record(path, VDD)
    analysis = tdc_psr.Analysis(record, CAPTURE)
    expected = 0.62e-9 / 30e-12 - 0.38e-9 / 36e-12
    assert analysis.ring.size == analysis.codes.size == 5
    assert abs(analysis.ring.mean() - expected) < 0.6
    assert np.all(np.abs(analysis.ring - analysis.codes) <= 1.0)
    assert np.all(np.abs(analysis.codes - expected) < 1.5)
    assert analysis.worst_reading_error < 1.0
    assert analysis.counter_misses == 0


def test_analysis_fails_on_a_garbled_code(tmp_path):
    print("checking that a turn counter read wrong at one Start fails the bench")
    path, starts = synthetic_record(tmp_path, cycles=9)
    table = np.loadtxt(path)
    time = table[:, 0]
    first_counter = 2 * (tdcbench.STAGES + 2 + tdcbench.STAGES) + 1
    window = (time > starts[6] + 0.1e-9) & (time < starts[7])
    for bit in range(5):
        column = first_counter + 2 * bit
        table[window, column] = VDD - table[window, column]
        table[window, column + 10] = VDD - table[window, column + 10]
    np.savetxt(path, table)
    record = tdcbench.Record(path, VDD)
    with pytest.raises(tdcring.RingError):
        tdc_psr.Analysis(record, CAPTURE)


def test_rejection_known_answer_and_order():
    assert tdc_psr.rejection(0.1, 1.0) == pytest.approx(20.0)
    assert tdc_psr.rejection(1.0, 0.1) == pytest.approx(-20.0)
    with pytest.raises(tdcring.RingError):
        tdc_psr.rejection(0.0, 1.0)


def test_turn_windows_cover_stop_and_start():
    print("checking the turn windows at both points")
    windows = tdc_psr.turn_windows(0.95)
    assert len(windows) == 1
    assert windows[0][0] == pytest.approx(-0.2e-9 - tdc_psr.RAMP / 2 - tdc_psr.TURN_LEAD)
    assert windows[0][1] == pytest.approx(tdc_psr.TURN_SPAN)
    begin, end = tdc_psr.turn_windows(0.46)[1]
    assert begin == pytest.approx(1.84e-9 - tdc_psr.RAMP / 2 - tdc_psr.TURN_LEAD)
    assert end == pytest.approx(1.84e-9 + tdc_psr.RAMP / 2 + tdc_psr.TURN_SPAN)
    assert tdc_psr.turn_windows(0.46)[0] == pytest.approx((-tdc_psr.TURN_LEAD, tdc_psr.TURN_SPAN))
    with pytest.raises(spicerun.SimError):
        tdc_psr.turn_windows(0.46, span=3e-9)


def test_pin_buffers_stay_off_the_rippled_supply(monkeypatch):
    print("the TDC takes the ripple, its pin buffers a quiet source at the same level")
    monkeypatch.setattr(tdc_psr.spicerun, "deck", lambda title, body, **options: body)
    _, text, _ = tdc_psr.deck(0.46, 8, 0.7, 4e-12)
    assert re.search(r"(?m)^vsupply vdd 0 sin\(0\.7 0\.02 1\.000000e\+07 0 0 0\)$", text)
    assert re.search(r"(?m)^vpins pin_vdd 0 pwl\(0 0 1\.000e-10 0\.700000\)$", text)
    assert re.search(r"(?m)^xstart_buffer vss pin_vdd start_in start BUFx4_ASAP7_75t_R$", text)
    assert re.search(r"(?m)^xstop_buffer vss pin_vdd stop_in stop BUFx4_ASAP7_75t_R$", text)
