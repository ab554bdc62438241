# Loop settles below the lock point

In the settling run at tt, ss and ff the loop ended its 24 cycles at Tin/Ts of about 0.453 to 0.455 rather than 0.46, inside the 0.01 window but near its edge.

## Cause

Most of the low end value is the loop's own response to the 0.03 Ts phase step, not a path offset. A type-II loop answers a phase step with a tail of the opposite sign that decays at the integral path's slow pole, and the 24 cycles end inside that tail. The model's replay with an exact lock point (no path offset, `Dtarget` as the trim sets it from the ring's state time) gives a mean Tin/Ts of 0.4535 to 0.4538 over the logic's cycles 16 to 24 at every corner, which is where the runs end.

A smaller part was a path offset between the TDC pins and the ring. The calibration of the loop bench drove Start through the kit buffer and Stop from an ideal 10 ps edge, and measured −6.25 ps at tt and −7.67 ps at ss. Inside `tdc_latch` Start drove the latch's first inverter and the sample pulse gate (a 2-fin NAND input) while Stop drove only its inverter, and in the loop Stop came straight from the divider's output stage.

Taken against the exact-lock replay, the settling runs of the whole sign-off of commit 350ba55 sat +0.00143 Ts (tt), +0.00119 Ts (ss) and +0.00043 Ts (ff) above it over cycles 16 to 24. These three figures were computed afterwards by `tin_offset` from the recorded cycles of those runs (transistor TDC, behavioural DCO and dividers), not from new runs.

## Fix

Both TDC pins now take the same driver and the same load:

- In the loop (`spice/pll.sp`) the divider drives Stop through `BUFx4_ASAP7_75t_R`, the cell of the reference buffer on Start. The divider's own output node keeps only its ratio registers. The settling form shares `spice/pll.sp`, so its behavioural divider drives the same buffer.
- In `tdc_latch` each pin now drives only the first stage of its own delay line, and the two lines carry the same loads up to their set and reset taps (the sample gate hangs past the set tap, note on TDC samples taken after the ring turns forward). The runs of the table below had an earlier form, a dummy copy of the sample gate on `stop` and `stop_d5`.
- Every TDC bench drives both pins through `tdcbench.pin_drivers` (the same buffer behind 50 Ohm on a quiet source of its own), and the model bench puts the same buffer after its divider.

The loop bench prints `tin_offset`, the static offset of the lock point: the Tin of the run that holds the phase step (the settling run in the two-run form) less the model's replay from the same start with an exact lock point, averaged over the logic's cycles 16 to 24, in units of Ts. A goal holds it within ±0.004 Ts at every corner.

## Result

`signoff sim signoff/pll.toml loop --corner C` at commit 4866983, transistor TDC, settling form for the phase step. The figures before are those of the whole sign-off of commit 350ba55, the `tin_offset` among them computed from its recorded cycles.

| Figure | tt before | tt after | ss before | ss after |
|---|---|---|---|---|
| Path offset of the calibration | −6.25 ps | −1.18 ps | −7.67 ps | +2.02 ps |
| `lock_ratio_predicted` | 0.4615 | 0.4603 | 0.4621 | 0.4597 |
| Run mean over cycles 16 to 24 | 0.4551 | 0.4533 | 0.4550 | 0.4528 |
| Exact-lock replay over cycles 16 to 24 | 0.4537 | 0.4535 | 0.4538 | 0.4535 |
| `tin_offset` | +0.00143 Ts | −0.00025 Ts | +0.00119 Ts | −0.00061 Ts |
| `model_error_pct` | 3.03 % | 4.31 % | 5.72 % | 5.95 % |
| `cpu_minutes` | 34.9 | 33.5 | 32.5 | 32.4 |

The static offset is now −1.0 ps at tt and −2.4 ps at ss, well inside the goal's ±16 ps. At tt the model error rose because the run and its replay part by up to 6.6 ps at cycles 13 and 16, against 4.4 ps before. The loop bench has not been run at ff with the matched drivers.
