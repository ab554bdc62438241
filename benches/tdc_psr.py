# TDC coherent supply rejection
import os
import sys

import numpy as np

from benchlib import measure
from benchlib import spicerun
from benchlib import tdcbench
from benchlib import tdccode
from benchlib import tdcring

PERIOD = 4e-9
RATIOS = (0.46, 0.95)
RIPPLE = 0.02
RIPPLE_HZ = 10e6
RAMP = 100e-12
WARMUP = 3
FIRST_START = 1e-9
RING_LEAD = 0.1e-9


def deck(ratio, cycles, vdd):
    total = cycles + WARMUP + 1
    starts = FIRST_START + PERIOD * np.arange(total)

    # Ramp Tin by about three states so that the quantisation decorrelates
    stops = starts + ratio * PERIOD + RAMP * (np.arange(total) / (total - 1) - 0.5)
    stop_time = starts[-1] + tdcbench.CAPTURE_DELAY + 0.1e-9
    supply = f"sin({vdd} {RIPPLE} {RIPPLE_HZ:.6e} 0 0 0)"
    start_wave = tdcbench.edge_train(starts, PERIOD / 2, vdd)
    stop_wave = tdcbench.edge_train(stops, PERIOD / 2, vdd)
    name = f"psr_{int(round(ratio * 100)):03d}"
    table = f"{name}.txt"
    text = spicerun.deck(f"TDC supply ripple at Tin/Ts {ratio}",
                         tdcbench.body(supply, start_wave, stop_wave, stop_time, table, vdd),
                         includes=["tdc.sp"])
    return name, text, table


def analyse(record):
    decoded = tdccode.decode(record.samples()[WARMUP:], strict=False)
    codes = decoded.differences.astype(float)
    ring = tdcring.fractional_position(record.moments, record.positions, record.starts[WARMUP:] - RING_LEAD)
    return codes, np.diff(ring), decoded.offset_moves


def main():
    cycles = int(os.environ.get("TDC_PSR_CYCLES", "100"))
    if cycles < 8:
        raise spicerun.SimError("TDC_PSR_CYCLES must be at least 8")
    corner = spicerun.corner()
    vdd = corner["vdd"]
    folder = spicerun.workdir()
    print(f"tdc_psr: corner {corner['corner']}, {cycles} cycles at Tin/Ts {RATIOS}, two runs side by side",
          flush=True)

    # Simulate both points
    jobs = [deck(ratio, cycles, vdd) for ratio in RATIOS]
    minutes = 60 + 10 * cycles
    tdcbench.run_all([(name, text) for name, text, _ in jobs], minutes)
    print(f"tdc_psr: simulations done after {spicerun.cpu_minutes():.1f} CPU minutes", flush=True)

    # Measure the tones
    tones, ring_tones, misses = {}, {}, 0
    for ratio, (name, _, table) in zip(RATIOS, jobs):
        record = tdcbench.Record(folder / table, vdd)
        codes, ring, moved = analyse(record)
        tones[ratio] = tdcring.tone(codes, PERIOD, RIPPLE_HZ)
        ring_tones[ratio] = tdcring.tone(ring, PERIOD, RIPPLE_HZ)
        misses += moved
        print(f"tdc_psr: Tin/Ts {ratio}: mean D {codes.mean():.2f} codes, tone {tones[ratio]:.4f} codes, "
              f"ring tone {ring_tones[ratio]:.4f} states", flush=True)
        if ratio == RATIOS[0]:
            tst_forward, tst_backward = record.state_times()
            power = record.power(record.starts[WARMUP], record.starts[-1])

    # Report
    tst = 0.5 * (tst_forward + tst_backward)
    tiro = tdccode.STATES * tst
    advance = ((2 * RATIOS[0] - 1) * PERIOD / tiro) % 1.0
    spicerun.figure("rejection_db", 20 * np.log10(tones[RATIOS[1]] / tones[RATIOS[0]]))
    spicerun.figure("tst_ps", tst * 1e12)
    spicerun.figure("power_mw", power * 1e3)
    spicerun.figure("tst_forward_ps", tst_forward * 1e12)
    spicerun.figure("tst_backward_ps", tst_backward * 1e12)
    spicerun.figure("tiro_ps", tiro * 1e12)
    spicerun.figure("deadzone_advance_turns", advance)
    spicerun.figure("tone_046_codes", tones[RATIOS[0]])
    spicerun.figure("tone_095_codes", tones[RATIOS[1]])
    spicerun.figure("rejection_ring_db", 20 * np.log10(ring_tones[RATIOS[1]] / ring_tones[RATIOS[0]]))
    spicerun.figure("counter_misses", misses)
    spicerun.figure("cycles", cycles)
    spicerun.figure("cpu_minutes", spicerun.cpu_minutes())


if __name__ == "__main__":
    try:
        main()
    except (spicerun.SimError, tdcring.RingError, tdccode.TdcCodeError, measure.MeasureError) as error:
        print(f"tdc_psr: {error}", file=sys.stderr)
        sys.exit(1)
