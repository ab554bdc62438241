# TDC samples taken after the ring turns forward

The TDC's samplers used to close 44 ps before the mode node rose at Start (tt, raw deck below), so they caught the ring before the latch turned it forward. In an ordinary cycle the ring runs backward over that gap at every Start, so the gap cancels in D. After a masked Stop the ring is already running forward at the next Start, so the masked cycle read Ts/Tst less twice the gap and the cycle after it read the same amount high. The trim then averaged short samples, and the filter took one high sample every 256 cycles (the note on the masked cycle reading short of Ts/Tst gives the loop figures).

## Fix

The sample pulse now comes from a delay chain that continues the Start chain past the set tap. Six more stages of the same size (`start_d12` to `start_d17`) feed the sample gate, so the pulse runs from `start_d12` to `start_d17`, five stages wide as before. The samplers close about 90 ps after the mode node rises at tt and 145 ps after at ss, after the ring's first steady forward crossing. From the turn to the sample the ring runs forward in every cycle, masked or not, so a masked cycle reads exactly Ts/Tst (forward state time) and the next cycle reads as any other.

The sample gate no longer hangs on the Start pin or on `start_d5`. Both pins now drive one chain stage each, and the two chains carry the same loads up to their set and reset taps (`start_d8`, `start_d11` and `stop_d8`, `stop_d11`). The dummy inverter that balanced `start_d5` has moved to `stop_d11`, where it carries the load that the first sample-delay stage puts on `start_d11`. Nothing depended on the sample pulse ending before the set pulse. The turn counters count ring edges from the always-live sampler taps, and the fine phase already selects the counter whose edge is at least a quarter turn from the sampled phase, which keeps the counter that sees the turn's re-crossing out of the reading.

The samplers now catch the ring in forward motion, so the model bench fits the boundary skew φskew on forward runs. The behavioural TDC samples 10 ps after Start, after its mode has turned, for the same reason.

A Stop is now read correctly if its own mode change comes after the sample closes, so it must reach the pin at least 78 ps after Start at tt (124 ps at ss, Tin/Ts 0.02 and 0.03). With the old timing a Stop had to reach the pin at least 56 ps before Start at tt (85 ps at ss). The loop locks at Tin/Ts 0.46 and the benches run Tin/Ts from 0.46 to 0.95, so only acquisition can reach the new limit.

## Checks

Raw TDC deck, 1 ns period, Tin 460 ps, the fourth Stop masked, 1 kΩ pin sources (transistors, ngspice with 1 ps steps):

| Figure | Old latch, tt | New latch, tt | Old latch, ss | New latch, ss |
|---|---|---|---|---|
| Start pin to sample close | 83.0 ps | 213.7 ps | 121.9 ps | 327.7 ps |
| Start pin to mode node at 50 % / 90 % | 127.1 / 136.7 ps | 122.6 / 132.9 ps | 189.5 / 203.7 ps | 183.4 / 197.9 ps |
| Masked cycle's advance less Ts/Tst | −2.06 states | +0.05 states | −2.88 states | −0.05 states |
| Next cycle's advance less the one before the mask | +2.13 states | −0.05 states | +2.68 states | +0.27 states |

Ts/Tst comes from each run's own forward state time (30.22 to 30.25 states at tt, 22.99 to 23.01 at ss). Each advance is the difference of the ring's fractional positions at two sample closes, read from the node crossings, so it is not quantised. At ss the ordinary cycles of the new run drift by 0.4 states over the record, which bounds the last figure.

The raw deck is `spice/tdc.sp` with the leaf netlists of commit a092c21 (old) and of this change (new), the header of the sign-off's tt and ss corners, and `set num_threads=1`. Each run took about 71 s (old) and 80 s (new) of CPU for 7.5 ns with 1 ps steps.

The loop bench at tt on transistors, `signoff sim signoff/pll.toml loop --corner tt`, with the trim running, against the same bench on commit a092c21 (before this change) and on the last whole sign-off (commit 350ba55, no trim):

| Figure | This change | a092c21 | 350ba55 |
|---|---|---|---|
| Masked cycle's D, settling / ten-cycle run (Ts/Tst = 121.0) | 121 / 121 | 115 / 116 | no mask |
| Cycle after the mask against the cycle before it, settling / ten-cycle run | −4 against −3 / −6 against −7 | +2 against −2 / −2 against −7 | no mask |
| `model_error_pct` | 4.11 % | 12.38 % | 3.03 % |
| `tin_ratio_mean` (settling run, last ten cycles) | 0.4559 | 0.4546 | 0.4554 |
| `tin_ratio_min` / `tin_ratio_max` (ten-cycle run) | 0.4668 / 0.4743 | 0.4644 / 0.4733 | 0.4685 / 0.4734 |
| Path offset with the settling run's pin drivers | −2.55 ps | −6.25 ps | −6.25 ps |
| `power_mw` | 4.534 | 4.531 | 4.531 |
| `cpu_minutes` | 35.6 | 33.8 | 34.9 |

At ss the same bench (`--corner ss`, 31.1 CPU-minutes, 32.5 on 350ba55) read the masked cycle as 91 and 92 against Ts/Tst = 91.7, with the next cycle equal to the one before the mask in both runs (−2 and −5). `model_error_pct` was 4.94 % (5.72 % on 350ba55), `tin_ratio_mean` 0.4547 (0.4552), `tin_ratio_min` / `tin_ratio_max` 0.4691 / 0.4734 (0.4692 / 0.4734) and the path offset −2.88 ps (−7.67 ps). No run of a092c21 at ss was made.

In the loop the old latch lost 5 to 6 codes in the masked cycle, more than the 2.1 states of the raw deck at tt. Both deficits are gone with the new timing. The path offset moved by 3.7 ps because the Start pin no longer carries the sample gate. The settling run's model replay now masks the same cycle and follows it without a kick.

The TDC benches at tt on transistors, `signoff sim signoff/pll.toml tdc_sweep --corner tt` and the same for `tdc_psr`, against the last whole sign-off (commit 350ba55):

| Figure | This change | 350ba55 |
|---|---|---|
| `tdc_sweep` `max_error_codes` | 0.282 | 0.539 |
| `tdc_sweep` `mean_error_codes` | 0.276 | −0.032 |
| `tdc_sweep` `max_position_error_codes`, `counter_misses` | 0, 0 | 1, 0 |
| `tdc_sweep` `tst_forward_ps` / `tst_backward_ps` | 33.114 / 33.322 | 33.075 / 33.116 |
| `tdc_sweep` `cpu_minutes` | 3.49 | 3.46 |
| `tdc_psr` `rejection_db` (ring phase) | 18.38 | 18.91 |
| `tdc_psr` `rejection_code_db` (sampled codes) | 18.28 | 17.99 |
| `tdc_psr` tone at 0.46 / 0.95, ring phase | 0.410 / 3.404 states | 0.387 / 3.412 states |
| `tdc_psr` ring reading against the sampled code, worst | 0.69 states | 0.67 states |
| `tdc_psr` time points, Newton iterations | 79,587, 282,565 | 79,576, 282,541 |
| `tdc_psr` `cpu_minutes` | 16.5 | 18.9 |

The ring-phase rejection fell by 0.5 dB and the code rejection rose by 0.3 dB. Both records are 25 cycles long, where the start phase alone moves the figure by more than that (the design review, finding R11). The sweep's backward state time rests on the short backward runs of its 0.83 ns period. Its calibration runs read 33.08 ps forward and 33.11 ps backward, as before.

The model bench at tt, `signoff sim signoff/pll.toml model --corner tt`, fits the TDC from transistor runs with the loop's drivers and then runs the model:

| Figure | This change | 350ba55 |
|---|---|---|
| `path_offset_ps` | 1.27 | −1.58 |
| `tst_ps` (fitted) | 33.375 | 33.341 |
| `skew_rms_ps` | 0.470 (forward runs, 8 to 12 crossings a boundary) | 0.472 (backward runs, 16 to 20) |
| `jitter_skew_ps` | 0.0289 | 0.0290 |
| `dtarget` | −9.5000 | −9.6875 |
| `settle_ns`, `jitter_ps` (model) | 140, 0.767 | 144, 0.767 |
| `cpu_minutes` | 8.28 | 8.89 |

The first sample of both TDC runs landed in state 5, inside the readable states 4 to 9, so the bench's start state needs no change.

`tdc_sweep` at ss and ff (`signoff sim signoff/pll.toml tdc_sweep --corner ss`, and the same with `ff`), against 350ba55:

| Figure | ss | ss, 350ba55 | ff | ff, 350ba55 |
|---|---|---|---|---|
| `max_error_codes` | 0.853 | 0.669 | 0.553 | 0.536 |
| `max_position_error_codes`, `counter_misses` | 1, 0 | 1, 0 | 1, 0 | 1, 0 |
| `max_gap_ps` | 167.1 | 99.6 | 29.7 | 43.7 |
| `cpu_minutes` | 3.14 | 3.48 | 3.61 | 3.96 |

At ss every D was 11 or 12 against an ideal of 11.15, so the worst error is quantisation alone. The sweep's ring advanced 11.25 to 11.27 states a cycle there, against the 11.46 that its timing aimed at from the counter-less calibration ring, so the Start phases cover the turn less evenly at ss. The chooser's calibration is not changed here.

## A miss at ff in the whole sign-off

In the whole sign-off of commit d20d073 (both pins driven through the kit buffer, the samples after the turn), `tdc_sweep` at ff gave `max_error_codes` 1.38 against the row's 1 code: the sweep's second half read a D of 10 twice where about 11.6 was due, each followed by a 12, so one sample had slipped by one state (`max_position_error_codes` 1, `counter_misses` 0). tt and ss gave 0.74 and below 1. The earlier run at ff with 1 kOhm pin sources gave 0.553. At ff the samplers closed only about two forward state times after the ring's turn, because the chain that timed the close spread with the wire loads' `cscale` far more than the ring did. The sample delay now comes from IRO-stage replicas, and the sweep corrects its own Tin (the note on the TDC sample delay from IRO-stage replicas).
