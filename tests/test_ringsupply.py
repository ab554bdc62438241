# Tests of the ring supply split and its current
import math

import numpy as np
import pytest

from benchlib import measure
from benchlib import ringsupply
from benchlib import spicerun


def test_split_moves_every_ring_stage_of_the_dco():
    print("checking the DCO with its ring on a supply of its own")
    text = ringsupply.split((spicerun.SPICE / "dco.sp").read_text(), 5)
    lines = text.splitlines()
    assert lines[0].startswith(".subckt dco_ring_supply ")
    assert lines[1].split()[-3:] == ["vdd", "vss", "vdd_ring"]
    assert lines[-1] == ".ends dco_ring_supply"
    stages = [line.split() for line in lines if line.startswith("xstage")]
    assert len(stages) == 5
    assert all(tokens[-3:] == ["vdd_ring", "vss", "dco_stage"] for tokens in stages)

    # The buffers and the adjuster stay on the shared supply
    others = [line.split() for line in lines if line.startswith(("xadjust", "xdriver", "xdivider_buffer"))]
    assert len(others) == 3 and all("vdd" in tokens and "vdd_ring" not in tokens for tokens in others)


RING = """* ring
.subckt dco a b vdd vss
xstage1 b a vdd vss dco_stage
xstage2 a b vdd vss dco_stage
xbuffer b out vdd vss dco_outbuf
.ends dco
"""


def test_split_fails_on_a_changed_netlist():
    assert "xstage2 a b vdd_ring vss dco_stage" in ringsupply.split(RING, 2)
    with pytest.raises(measure.MeasureError):
        ringsupply.split(RING, 5)
    with pytest.raises(measure.MeasureError):
        ringsupply.split(RING.replace("xstage2 a b vdd vss", "xstage2 a vdd b vss"), 2)
    with pytest.raises(measure.MeasureError):
        ringsupply.split(RING.replace(".subckt dco ", ".subckt oscillator "), 2)
    with pytest.raises(measure.MeasureError):
        ringsupply.split(RING.replace(".ends dco", ""), 2)


def test_mean_current_over_whole_periods():
    """3.77 mA with a 2 mA ripple at 4 GHz averages to 3.77 mA over whole periods, whatever the window's ends."""
    print("checking the mean ring current")
    period = 250e-12
    time = np.arange(0, 3e-9, 0.5e-12)
    current = 3.77e-3 + 2e-3 * np.sin(2 * math.pi * time / period + 0.4)
    edges = np.arange(0.1e-9, 3e-9, period)
    assert ringsupply.mean_current(time, current, edges, 1.23e-9, 2.47e-9) == pytest.approx(3.77e-3, rel=1e-4)
    assert ringsupply.mean_current(time, 2 * current, edges, 0.5e-9, 2.9e-9) == pytest.approx(7.54e-3, rel=1e-4)
    with pytest.raises(measure.MeasureError):
        ringsupply.mean_current(time, current, edges, 1.0e-9, 1.2e-9)
    with pytest.raises(measure.MeasureError):
        ringsupply.mean_current(time, np.full(time.size, np.nan), edges, 1.23e-9, 2.47e-9)
