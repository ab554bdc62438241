# The trim's mask blocked the wrong Stop from Tin/Ts 0.5 up

The trim issues its mask on a falling edge of `clk_ref`, and `stop_mask` followed that register directly, so the mask stood from falling edge k to falling edge k + 1. While Tin/Ts is below 0.5 the Stop of cycle k has passed by falling edge k, and the mask blocks the Stop of cycle k + 1 as intended. From Tin/Ts 0.5 up the Stop of cycle k lands after falling edge k, inside the mask. The ring then ran forward through cycle k, the filter took that cycle's D (Ts/Tst) as an ordinary sample, and the trim withheld the normal D of cycle k + 1 two edges later and rejected it as out of range. A model-and-RTL run with a 0.05 V ripple met this at cycle 4610 (Tin/Ts 0.51).

## Fix

`stop_mask` is now a flop on the rising edge of `clk_ref` that takes the issued mask, so the mask stands from the Start of cycle k + 1 to the Start of cycle k + 2 and covers the Stop of cycle k + 1 wherever it falls in the period. The issuing edge, the withheld edge (k + 3) and the averaging are unchanged. Only a Stop that reaches the latch within the mask's own path delay of a Start can race it, which is where the latch cannot order Stop and Start either. `model.trim.Trim` gains the same register (`rising`), and `model.loop.run` judges each Stop against the mask of the Start that opened its cycle.

The trim's load now makes its next slot due. A preset start loads on the falling edge of cycle 2 and tracks from cycle 3, so it masks the Stop of cycle 4 and then one every 256 cycles. After a band search the trim stays disabled through acquisition and calibration, which clears the slot count, so a cold start is unchanged.

## Checks

| Check | New RTL | RTL of commit 0951ec7 |
|---|---|---|
| `trim_tb`, open-loop ring at Tin/Ts 0.51, 0.75, 0.95 and 0.05 | every withheld D reads Ts/Tst, no loop sample disturbed | withheld D wrong at 0.51, 0.75 and 0.95 (16 failed checks) |
| logic bench `trim_late_stop_tt` (preset lock at Tin/Ts 0.52, 16 µs) | pass: 16 masked Stops from cycle 4, masked D 120 to 121 (Ts/Tst 120.85), measurement 1933 equal to the masked cycles' sum | fail: the trim never measured, Tin/Ts 0.3896 at cycle 3849 after a Ts/Tst sample reached the filter |
| logic bench `trim_late_stop_75_tt` (preset lock at Tin/Ts 0.75) | pass, measurement 1932 equal to the sum | fail: never measured, Tin/Ts 0.6879 at cycle 2056 |
| `test_no_mask_during_hold_at_long_tin` (model, 0.1 V ripple) | pass | expected failure before |

The logic runs used `python3 -m benches.logic.run --case NAME --workers 1` on the made-up parameter set (the model, not transistors). The runs on the old RTL used a scratch copy of the tree with `rtl/trim.sv` of commit 0951ec7.
