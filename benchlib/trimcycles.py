# Masked Stops of a closed-loop run
import dataclasses

import numpy as np

from . import measure
from . import tdccode
from . import tdcring

CAPTURE_DELAY = 2e-9
STAGES = tdccode.STAGES
OUTPUT_COUNT = STAGES + 10


@dataclasses.dataclass
class TrimCycle:
    index: int
    masked: bool
    mode_kept: bool
    d: int


def trim_cycles(time, found, mask, mode, outputs, vdd, first=0):
    """One entry a whole cycle from `found[first]` on, numbered from there: whether stop_mask was high at the TDC
    pin when the cycle's Stop arrived, whether the ring still ran forward half-way from that Stop to the next Start
    (a Stop that left the mode unchanged), and the cycle's D from the TDC words the logic captures."""
    time = np.asarray(time, dtype=float)
    if len(outputs) != OUTPUT_COUNT:
        raise measure.MeasureError(f"{len(outputs)} TDC output waveforms, {OUTPUT_COUNT} expected")
    for name, wave in (("stop_mask", mask), ("mode", mode), *((f"output {index}", wave)
                                                               for index, wave in enumerate(outputs))):
        if np.asarray(wave).shape != time.shape:
            raise measure.MeasureError(f"the {name} waveform does not match the time axis")
    if not 0 <= first < len(found) - 1:
        raise measure.MeasureError(f"cycle {first} leaves no whole cycle among {len(found)}")

    # Take the cycles whose next Start and the capture after it lie inside the record
    chosen = [index for index in range(first, len(found) - 1)
              if found[index + 1].start + CAPTURE_DELAY <= time[-1]]
    if not chosen:
        raise measure.MeasureError("no whole cycle with its next capture inside the record")
    starts = [found[index].start for index in chosen] + [found[chosen[-1] + 1].start]
    bits = tdcring.sample(time, outputs, np.asarray(starts) + CAPTURE_DELAY, vdd / 2)
    words = [(row[:STAGES], row[STAGES:STAGES + 5], row[STAGES + 5:]) for row in bits]
    differences = tdccode.decode(words, strict=False).differences

    result = []
    for place, index in enumerate(chosen):
        stop, following = found[index].stop, found[index + 1].start
        masked = bool(np.interp(stop, time, mask) > vdd / 2)
        kept = bool(np.interp((stop + following) / 2, time, mode) > vdd / 2)
        result.append(TrimCycle(index - first, masked, kept, int(differences[place])))
    return result
