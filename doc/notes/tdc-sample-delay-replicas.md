# TDC sample delay from IRO-stage replicas

## What was seen

The sample pulse used to close at the end of a chain of small inverters (`start_d12` to `start_d17`, l = 40 nm, one fin). Those nodes are loaded mostly by their wire capacitors, which scale with `cscale`, while a ring node is loaded mostly by its devices. The chain therefore spread far more over the corners than the ring's state time did. In a scratch TDC deck (`spice/tdc.sp` with the leaf netlists of commit 33f2559, the sign-off's corner headers, both pins through the kit buffer, Tin/Ts 0.46 at a 1 ns period, 1 ps steps, transistors) the samplers closed 2.4 to 2.6 forward state times after the ring's turn at tt, 2.8 at ss and only 1.8 to 2.1 at ff. At ff a forward edge just after the turn could be half-caught, and the sweep of the last whole sign-off (commit d20d073) read a D of 10 where 11.6 was due, `tdc_sweep_error` 1.38 codes.

## Fix

The last five chain stages are replaced by five replicas of the IRO stage's forward drivers (drivers A1 and A3, four and two fins, both fed from the stage before), each loaded like a ring node: the 96-fin load device, the drains of the B drivers held off, and the gates of the ring's other inputs. The sample gate closes on the fifth replica, so the delay from the turn to the close is set by devices and loads of the ring's own kind and tracks its state time. Each replica adds about 0.64 forward state times at every corner.

| Figure (scratch deck above) | tt | ss | ff |
|---|---|---|---|
| Start pin to the ring's forward turn | 123.5 to 131.5 ps | 204.3 to 204.7 ps | 86.2 to 93.8 ps |
| Start pin to sample close, chain | 211.2 ps | 326.8 ps | 141.0 ps |
| Start pin to sample close, replicas | 272.7 ps | 395.0 ps | 195.5 ps |
| Forward states from the turn to the close, chain | 2.40 to 2.64 | 2.83 | 1.84 to 2.13 |
| Forward states from the turn to the close, replicas | 4.27 to 4.51 | 4.41 to 4.42 | 3.96 to 4.26 |
| Stop window c, replicas | 141.4 ps | 194.2 ps | 105.3 ps |

The turn's moment varies by up to 8 ps with the ring's phase at the mode change (the displacement that the IRO-TDC article, Section II-B, calls skew), which is why the states from the turn to the close vary from Start to Start while the close itself does not move.

The Stop window c grows with the later close. A Stop that lands within c after a Start is read in the earlier window, so the model, its replay, the logic bench's plant and the behavioural TDC all split cycles at Start + c, and the droop detector's test for a cycle with no Stop allows 2c/Tst + 1 code.

## The sweep's own timing

With the replicas in place, `signoff sim signoff/pll.toml tdc_sweep` at commit 947f4d8 met the row at ss and ff (0.74 and 0.64 codes) but read 1.16 codes at tt. The ring's own advance between sample closes, read from its node voltages, departed from the ideal one by −0.21 to +0.33 states from cycle to cycle. The same sweep with the leaf netlists of commit 33f2559 showed the same departures to within 0.05 states (and read 0.864 codes, because its samples fell elsewhere within their states), so they belong to the ring's mode changes and not to the new sample timing. The sweep aims each cycle at half a turn plus half a step (11.46 states at tt), so that a departure of up to about half a state stays within one code of the ideal D. Its Tin came from a calibration ring without turn counters, run with 1 ps steps, but the whole TDC in the sweep's own form advanced 11.22 states at that Tin. Which difference between the two runs moves the advance was not looked for. At that fraction a departure of −0.16 states already turns a D of 11 into 10. The bench now runs four cycles of the whole TDC in the sweep's form at the chosen Tin and corrects Tin by the advance measured between sample closes.

| `tdc_sweep` at commit df4c286 (transistors) | tt | ss | ff |
|---|---|---|---|
| Trial run's advance, before the correction | 11.250 states | 11.388 states | 11.317 states |
| `max_error_codes` | 0.649 | 0.667 | 0.551 |
| `sample_states` | 4.105 | 4.354 | 3.946 |
| `max_gap_ps` | 58.1 | 79.4 | 27.0 |
| `max_position_error_codes`, `counter_misses` | 0, 0 | 1, 0 | 1, 0 |
| `cpu_minutes` | 4.12 | 4.04 | 4.60 |

## The other benches with the replicas

One bench at one corner with `signoff sim signoff/pll.toml BENCH --corner C` (transistors, schematic with estimated wire loads). The loop bench ran at commit df4c286 at tt, whose model still read the ring at Start, and at 0a4ad1d (ss) and 24ec53c (ff) with the model reading it at Start + c. The model bench ran at df4c286 (tt), 7899cdf (ss) and 24ec53c (ff), the rejection bench at 24ec53c and later commits that do not change it.

| Figure | tt | ss | ff |
|---|---|---|---|
| `loop` masked cycle's D (settling and transistor runs) against Ts/Tst | 121, +0.02 | 92, +0.22 | 156, +0.29 |
| `loop` `tin_offset` | +0.00111 Ts | −0.00006 Ts | −0.00013 Ts |
| `loop` `tin_ratio_min` / `tin_ratio_max` | 0.4692 / 0.4734 | 0.4695 / 0.4734 | 0.4709 / 0.4762 |
| `loop` `model_error_pct` | 3.86 % | 3.53 % | 2.65 % |
| `loop` `power_mw` | 4.538 | 3.836 | 5.309 |
| `loop` `stop_window_ps` (its TDC calibration run) | 139.9 | 191.9 | 107.0 |
| `model` `stop_window_ps` | 138.4 | 193.7 | 106.7 |
| `tdc_psr` `rejection_db` | 18.01 dB | 19.55 dB | 19.87 dB |

Both trim rows held at every corner (one masked Stop that kept the ring forward, no unmasked one that did). The first sample of the model bench's TDC runs landed in states 5 to 7, inside the readable states 4 to 9, with its ring started for a sample near the Start pin's edge.
