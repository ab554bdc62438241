# Droop hold: wraps of Tin, the first droop samples, and the time-out

## What was seen
The logic bench ran `pll_ctrl` in Verilator around the model (made-up corner of `tests/cases/model_corner.json`, supply sensitivity 1.8, N = 16) from a cold start, which locked at 11.4 us, and dropped the supply by 10 % for 5 us from 18 us (`droop_10pct_tt`). These are model-and-RTL runs, not transistors.

1. With hold armed only while `lock` was high, hold never rose: the droop's first sample took `lock` down before hold had seen its second slow step. The output then reached 1.036 N fref after the droop.
2. With hold armed from the first lock after a start, hold rose but fell for a cycle every 6 to 28 cycles, and the loop moved the word between 44 and 74 during the droop; the output reached 1.017 N fref.
3. Each short fall came at a wrap of Tin. Once Tin passes Ts the cycle has no Stop, D stops near Ts/Tst, and the next cycle's D lies near -Ts/Tst: the per-cycle step of D falls to a few codes and then jumps by almost 2 Ts/Tst, which the module took for a normal step. The filter had also moved the word on the droop's first two samples before hold rose.

## Fix
- The per-cycle step of D takes out a wrap of Tin (a move of 2 Ts/Tst, from the trim's `dfull`), not a wrap of the 704-code ring phase.
- When hold rises, the filter is loaded with the word of three edges before, the last one that no droop sample moved.
- Hold falls only after two normal steps in a row, stays up four more cycles, and then hands over to the word floor (the plan's "tracking resumes four cycles later").
- The floor sits 0.9 % above the held frequency, not 1 %, to leave room for the error of the measured slope.
- Hold stays armed from the first lock after a start until the sequencer leaves tracking.

With these, and with a time-out block that one normal step cleared, the case passed: hold covered the whole droop (1,250 cycles) and the output peaked at 1.0010 N fref.

## After the time-out
With the hold's 2 us time-out, a 5 us droop first failed: the loop tracked the wrapped phase of a clock 17 % slow, could not pull in, and ended 19 % off frequency three bands down. The redesign that replaced the plain release after a time-out is described in `droop-hold-time-out.md`.
