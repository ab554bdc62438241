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

## Stop window
The TDC's samplers close a fixed number of ring states after the ring turns forward at Start, so a Stop that lands within the Stop window c after a Start has already turned the ring backward when that Start's sample closes. It is read in the earlier window. That window, the cycle with no Stop, then reads up to 2c/Tst below Ts/Tst, and the sample two after it reads short by the same amount. With the corners' c of 141, 194 and 105 ps, 2c/Tst is 8.5, 9.0 and 8.1 codes at tt, ss and ff.

The design review's finding T1 worked this through for a clock 7.2 % slow at tt, with c = 78 ps and a Stop 20 ps after a Start. The transistor TDC read 104.7, 117.3, −116.1 and −102.2, so no step was slow and no cycle was within the old margin of 3 codes of Ts/Tst, and the hold ended. The logic bench could not show this, because its plant split cycles at Start.

### Fix
- The plant reads the ring c after each Start through `model.converter.ring_window`, the model's own ring, with c from `converter.stop_window` of the corner.
- A cycle counts as one with no Stop when D, rising, lies within 12 codes of Ts/Tst (192 in Q.4). The rule is at least 2c/Tst + 1 codes at every corner.
- The second sample after a cycle with no Stop counts as slow too, like the first.
- The rise that a word change explains is taken out three edges after the filter registers the word, when it reaches D. Taken out on the next edge, the restore at the hold's rise and the filter's last moves before it read as two normal steps.
- A normal pair ends the hold only from the eighth edge after its rise. The filter's moves before the rise reach D over those samples and, together, read short of the droop until the restored word arrives.

### Cases
Each case slows the clock by a supply droop of 2 µs with 1 ns edges, from a cold start. The begin is placed so that one wrap of the hold lands within 2 ps of the named distance after a Start, and the case records that wrap. It checks that hold stays up until the supply returns, and the droop case's own checks apply (the output never above 1.01 N fref, lock again at the end). The ff case lands inside that corner's 105 ps window.

The table gives the logic bench (`python3 -m benches.logic.run`) on commit b024b1a, and the same run with `STOPLESS_MARGIN` set back to 48 in a scratch copy. These are model and RTL runs, not transistors. After that run the logic corners took the Stop windows of the model bench's fits, and three droops start 60 ps earlier or later so that their wraps land within 2 ps of their targets again; the cases' landings in the last whole run are in `doc/results.md`.

| Case | Clock in hold | Wrap landing | Hold | Peak after release | With the 3-code margin |
|---|---|---|---|---|---|
| `droop_7pct_wrap20ps_tt` | 7.01 % slow | 21.5 ps | 503 cycles, 35 wraps | 1.0039 N fref | pass, same figures |
| `droop_7pct_wrap60ps_tt` | 7.00 % slow | 59.6 ps | 503 cycles, 35 wraps | 1.0044 N fref | pass, same figures |
| `droop_8pct_wrap20ps_ss` | 7.89 % slow | 20.5 ps | 502 cycles, 39 wraps | 1.0059 N fref | pass, same figures |
| `droop_8pct_wrap60ps_ss` | 7.89 % slow | 61.9 ps | 502 cycles, 39 wraps | 1.0059 N fref | pass, same figures |
| `droop_7pct_wrap90ps_ff` | 6.93 % slow | 89.9 ps | 503 cycles, 35 wraps | 1.0049 N fref | hold fell after 54 cycles, at a wrap 104 ps after a Start |

At tt and ss the 3-code margin held through every wrap. The ring sits on the drooping supply and slows with the clock (4.5 % at tt and 4.7 % at ss in these cases), so the step across a wrap, with the nominal 2 Ts/Tst taken out, reads 10.7 and 8.7 codes long and counts as slow. At ff the ring slows by 2.9 % and the slow threshold is 18.6 codes, which leaves the steps around a wrap normal when the Stop lands late in the window. After the early release at ff, the loop still ran 7.0 % slow when the run ended 20 µs after the supply returned, because hold rose again at every wrap and restored the slow word.

With `rtl/droop_hold.sv` of commit 947f4d8 (3-code margin, the word change taken out on the next edge), the hold fell 7 to 9 cycles after it rose in four of the five cases, at the droop's onset. With the margin of 12 codes alone, three of them still fell there.

A scan of the twin over the Stop's landing in 1 ps steps, on a ring without skew and with the word held, gave no early end for clocks 6.5 to 9 % slow at any corner with all of the fix. With the 3-code margin, 13 of 259 landings ended the hold at ss for 6.5 % slow, and 64 of 259 to 10 of 328 at ff for 6.5 to 8 % slow. Near the 6 % threshold the steps themselves are marginal: at 6.2 % slow, 29 of 245 landings at ss still ended the hold.
