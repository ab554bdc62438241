# Droop hold: what follows the 2 us time-out

## What was seen
The droop hold freezes the loop filter for at most 2 us. The specification's droop case holds a 10 % droop for 5 us, and the logic-bench cases below run `pll_ctrl` in Verilator around the model (model and RTL, not transistors).

1. After the time-out the loop tracked the wrapped phase of a clock 17 % slow. It could not pull in, drove the word slow, and re-centring moved the band the wrong way (`droop_10pct_tt` on the made-up corner of `tests/cases/model_corner.json`, 19 % off frequency at the end).
2. A loop that removed the whole frequency error at the time-out would have run 17 % fast when the supply came back, far above 1.01 N fref.
3. A lasting 70 mV step up left the clock 20 % fast, beyond the loop's pull-in, and it never locked again (`lasting_step_up_tt`, made-up corner).
4. At ff, a word freed with the phase parked 0.39 Ts from the lock point took a proportional kick of about 50 codes. The clock then ran 10 % slow, and hold rose and fell every few cycles at the wraps of Tin, each time restoring the word of three cycles before, so the loop stayed 10 % slow for good (`lasting_step_down_ff`).

## Fix
- After a time-out the word is loaded at a floor 0.4 % above the held frequency and the filter stays stopped (the word is pinned). The floor is W1 below the held word, W1 being the fine-word change of 0.4 % of frequency from Ts/Tst and the calibrated slope.
- The unwrapped phase step is summed over windows of 256 samples. A window that lags by over a quarter of Ts moves the floor on by W1/8 for each of the first four such windows, so a 5 us droop ends at most 0.55 % above the held frequency. After four, the move grows to W1/2, W1, 2 W1 or 4 W1 where the lag is at least 0.78, 1.56, 3.1 or 6.25 %, and stays W1/4 below that, so a lasting step is tracked in tens of microseconds.
- A window that does not lag frees the word at the next sample with a small error, after a nudge of the pinned word by W1/2 that moves the phase toward the lock point, or at the end of the next window. The filter then starts without a kick.
- Band re-centring acts on a pinned word, and a band move shifts the floor by the same band step.
- While hold is armed, a window that leads by over 1.56 % moves the word slower by W1, 2 W1 or 4 W1, for a supply step up.
- A cycle with no Stop (D at Ts/Tst, reached while D rises) and the cycle after it count as slow, so a wrap of Tin can no longer end a hold with two short steps.
- A droop during the floor of an earlier one keeps that floor, so floors never stack.

W1 was first 0.5 %. The review of this revision showed that a slope 15 % off at the present word (the fine gain of a capacitor-tuned ring scales as 1/C) would take the 5 us droop to 1.0101 N fref, so W1 became 0.4 %.

## Result
See the logic-bench table in `doc/results.md`: the droops at tt, ss and ff, the 70 mV ramp and the lasting steps at tt and ff pass.
