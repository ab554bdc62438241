# A floor kept through short holds never moved

A lasting step up of 35 mV at ff (0.665 to 0.70 V, 18 µs, cold start, ff fitted set) ended 3.5 % slow with lock low, band 24 unchanged and hold up in 23 % of the cycles. This is the logic bench's `half_step_up_ff`, first run as a scratch case on commit 38cf5f4 and on the RTL of `wt-trim` (a092c21), which both gave the same record (model plant, not transistors).

## Cause

The step makes the clock about 8 % fast, the loop slips, and the filter drives the word to the slow rail, where the clock runs 3.5 % slow. That is below the 6 % of a slow sample, but Tin wraps every 29 cycles or so, and each cycle with no Stop raises hold for a few cycles. The first hold leaves a floor W1 below its held word, near the rail. Every later hold keeps that floor, and on release it restarted the floor's 256-sample window. No window ever ended, so the floor never moved and the filter stayed clamped 3.5 % slow.

With the window kept, the same run showed a second stall. The pinned floor walked down until the window's lag fell under a quarter of Ts, the word was freed, and the filter then sat on the floor with the clock 0.01 % slow. Tin drifted from 0.51 to 0.98 Ts over 12 µs before it wrapped, and the loop relocked only 42 µs after the step.

## Fix

- A hold that rises on a kept floor and does not time out leaves the floor's window running (a timed-out hold still restarts it).
- A freed word that rests on its floor lags at a window's end when the phase then lies more than a quarter of Ts behind the lock point, whatever the window's own sum.
- A nudge of W1/2 toward a faster clock moves the floor with it, so the freed filter is not clamped back to the word it left.

`rtl/droop_hold.sv` and `model.hold.DroopHold` change together, and `tests/test_droop_hold.py` has a directed test for each rule besides the cycle-by-cycle comparison.

## Result

`half_step_up_ff` now relocks 29.8 µs after the step in band 23, with 79 cycles of hold and no band search. The lasting steps down relock sooner (36.7 µs at tt and 32.7 µs at ff after the step, against 41.6 and 38.8 µs before) with one hold each instead of two. Their peak output stays at 1.0025 and 1.0021 N·fref. These figures come from `signoff sim signoff/pll.toml logic` on commit 6395c45 (model plant).
