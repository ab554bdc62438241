# A leading window pins the word for a lasting step up

A lasting supply step up moves the clock faster than the centred fine range can follow (about 16 % at ff and 24 % at tt for 0.665 to 0.735 V). The droop hold now answers it as it answers a droop that outlasts the hold, with the signs turned round. The first 256-sample window that leads by more than 4 Ts (1.56 %) pins the word and loads it slower by W1, 2 W1 or 4 W1, with the filter stopped. While the word is pinned, every window that leads by more than a quarter of Ts moves it on by the same ladder, with W1/2 from 2 Ts and W1/4 below. Re-centring acts on the pinned word, which rests near the slow rail, and moves the band down one step at a time. The first window that no longer leads nudges the word by W1/2 toward the lock point and frees it at the next small error or at the end of the following window, so the filter restarts without a proportional kick.

The plan carries a lasting step within the supply range by band re-centring and never by a band search, and its leading windows move the word slower for a step up. This rule is kept. The pin is what lets re-centring see the word in the outer eighth for 64 cycles.

## Cause

Before the pin, a leading window loaded a slower word and left the filter running. The filter, slipping phase at every few cycles, took the word back about mid-code within the next window, so re-centring never acted and no hold rose. On the old trim mask the case recovered only through Ts/Tst samples that the faulty mask let into the filter. The note on the lasting step up at ff gives the records.

## Results

Every figure comes from the phase-domain model around `pll_ctrl` in Verilator (the logic bench, not transistors). The bench runs used `signoff sim signoff/pll.toml logic`, the scratch runs `python3 -m benches.logic.run --case NAME --workers 2` with the case added to a working copy of the case list.

| Case | Supply step | Before (a092c21) | After (6395c45) | Lock again after the step | Band | Peak output / N fref |
|---|---|---|---|---|---|---|
| `lasting_step_up_ff` | 0.665 to 0.735 V at 18 µs | fail, 20.0 % fast, lock low | pass | 25.3 µs | 24 to 21 | 1.237 |
| `lasting_step_up_ff_late3` | the same, 3 cycles later | fail in the scratch runs on 2ecf679 | pass | 31.4 µs | 24 to 21 | 1.257 |
| `lasting_step_up_ff_late8` | the same, 8 cycles later | fail in the scratch runs on 2ecf679 | pass | 30.5 µs | 24 to 21 | 1.259 |
| `lasting_step_up_tt` | 0.665 to 0.735 V at 18 µs | pass (through 686 cycles of hold) | pass, no hold | 30.6 µs | 44 to 40 | 1.263 |
| `half_step_up_ff` | 0.665 to 0.70 V at 18 µs | fail, 3.5 % slow, lock low (scratch) | pass | 29.8 µs | 24 to 23 | 1.241 |

In every row that passes there is no band search, no loss of lock, and `lock` falls whenever Tin/Ts leaves 0.43 to 0.49. The peak is the first cycles after the step, before any window can act, and no case checks it. `half_step_up_ff` needed the floor mends of the note on a floor kept through short holds.

The same step 1, 2 and 5 cycles later at ff, 1, 2, 3, 5 and 8 cycles later at tt, steps to 0.685, 0.70 and 0.715 V at tt and ff, and the full step at ff and N = 8 (26 µs) were run as scratch cases on commit 4115a7d, which has the same logic as 6395c45. All 15 passed with no band search. They relocked 22.2 to 29.9 µs after the step at ff, 22.1 to 32.9 µs at tt, 0.6 to 0.7 µs for the 20 mV steps (which the filter follows unaided), 19.3 to 29.8 µs for the others and 32.3 µs at N = 8. They are not bench cases, to keep the bench's CPU time down.
