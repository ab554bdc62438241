# TDC samples taken after the ring turns forward

The TDC's samplers used to close about 45 ps before the mode latch turned the ring forward at Start. In an ordinary cycle the ring runs backward over that gap at every Start, so the gap cancels in D. After a masked Stop the ring is already running forward at the next Start, so the masked cycle read Ts/Tst less twice the gap and the cycle after it read the same amount high. The trim then averaged short samples, and the filter took one high sample every 256 cycles (the note on the masked cycle reading short of Ts/Tst gives the loop figures).

## Fix

The sample pulse now comes from a delay chain that continues the Start chain past the set tap. Six more stages of the same size (`start_d12` to `start_d17`) feed the sample gate, so the pulse runs from `start_d12` to `start_d17`, five stages wide as before. The samplers close about 90 ps after the mode node rises at tt and 145 ps after at ss, after the ring's first steady forward crossing. From the turn to the sample the ring runs forward in every cycle, masked or not, so a masked cycle reads exactly Ts/Tst (forward state time) and the next cycle reads as any other.

The sample gate no longer hangs on the Start pin or on `start_d5`. Both pins now drive one chain stage each, and the two chains carry the same loads up to their set and reset taps (`start_d8`, `start_d11` and `stop_d8`, `stop_d11`). The dummy inverter that balanced `start_d5` has moved to `stop_d11`, where it carries the load that the first sample-delay stage puts on `start_d11`. Nothing depended on the sample pulse ending before the set pulse. The turn counters count ring edges from the always-live sampler taps, and the fine phase already selects the counter whose edge is at least a quarter turn from the sampled phase, which keeps the counter that sees the turn's re-crossing out of the reading.

The samplers now catch the ring in forward motion, so the model bench fits the boundary skew φskew on forward runs. The behavioural TDC samples 10 ps after Start, after its mode has turned, for the same reason.

A Stop must now reach the pin at least 91 ps after Start at tt (144 ps at ss) to be read correctly, against a Stop up to 44 ps before Start with the old timing. The loop locks at Tin/Ts 0.46 and the benches keep Tin at 0.15 Ts or more, so neither limit is reached outside acquisition.

## Checks

Raw TDC deck, 1 ns period, Tin 460 ps, the fourth Stop masked, 1 kΩ pin sources (transistors, ngspice with 1 ps steps):

| Figure | Old latch, tt | New latch, tt | Old latch, ss | New latch, ss |
|---|---|---|---|---|
| Start pin to sample close | 83.0 ps | 213.7 ps | 121.9 ps | 327.7 ps |
| Start pin to mode node at 50 % / 90 % | 127.1 / 136.7 ps | 122.6 / 132.9 ps | 189.5 / 203.7 ps | 183.4 / 197.9 ps |
| Masked cycle's advance less Ts/Tst | −2.06 states | +0.05 states | −2.88 states | −0.05 states |
| Next cycle's advance less the one before the mask | +2.13 states | −0.05 states | +2.68 states | +0.27 states |

Ts/Tst comes from each run's own forward state time (30.22 to 30.25 states at tt, 22.99 to 23.01 at ss). Each advance is the difference of the ring's fractional positions at two sample closes, read from the node crossings, so it is not quantised. At ss the ordinary cycles of the new run drift by 0.4 states over the record, which bounds the last figure.
