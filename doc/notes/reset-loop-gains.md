# Reset loop gains against the shipped DCO and TDC

`pll_ctrl` took Kp 84 (0.33), Ki 682 (0.0104) and nominal slope S 98 (6.1 codes) at reset. Those values are a matched pair for a slope of 6.1 D codes a cycle per 16 fine codes (S·Kp = 2.01 for 5 MHz). The shipped DCO and TDC give S = 9.24, 9.72 and 10.17 codes at ss, tt and ff, which is 32 × fine gain × Tref/Tst from the fitted sets in `tests/cases/logic_*.json`. So a logic that nobody wrote ran its loop at 1.5 to 1.7 times the design gain until gain calibration had run, and the acquisition gear doubled that.

At N = 8 the word reaches the DCO about one reference cycle later through the `clk_sd` crossing than at N = 16. That left no phase margin. ACQUIRE never collected the 32 quiet samples that start calibration, and the fine word swung between its rails every 8 to 10 reference cycles. A preset start skips calibration, so it tracked at 1.5 to 1.7 times the gain for as long as it ran.

No bench had seen this. Every logic-bench case and every loop run compiled `pll_ctrl` with Kp and Ki computed for its own plant, and the cold starts also got S computed that way. No case ran the reset values against the shipped blocks.

## Fault shown

The logic bench's cases `cold_start_reset_gains_tt`, `_ss` and `_ff` are cold starts at N = 8 on the fitted sets. They pass no `KP`, `KI` or `SLOPE` parameter, so the RTL's reset values stand. On commit 13a503f all three failed at 30 µs with no duty search, `lock` low and the sequencer in ACQUIRE (`python3 -m benches.logic.run --case …`, model plant and Verilator RTL, not transistors):

| Set | Tin/Ts over the last 64 cycles | Mean frequency off N·fref |
|---|---|---|
| tt | 0.055 to 0.759 | +12.50 % |
| ss | 0.346 to 0.577 | −0.17 % |
| ff | 0.131 to 0.780 | −0.78 % |

## Margin of acquisition at N = 8

In scratch copies of the logic bench, cold starts at N = 8 ran with the fitted Kp and Ki scaled by x and S divided by x. That is the loop of a DCO whose gain is x times its nominal. These are model and RTL runs.

| x | tt | ss | ff |
|---|---|---|---|
| 1.1, 1.2, 1.3 | lock | lock | lock |
| 1.4 | no lock | lock | no lock |

The old reset values put the loop at x = 1.6 at tt, beyond this margin.

## Fix

The reset values are now `model.logic.loop_gains` and the slope for the typical corner's DCO and TDC in `tests/cases/logic_tt.json`: Kp 53 (0.207), Ki 426 (0.0065) and S 156 (9.75 codes), with S·Kp = 2.02. The band tables of the same sign-off give slopes of 0.853 to 1.013 times 9.75 codes at the lock bands of N = 8, 12 and 16 at tt, ss and ff. That is within the margin above, and gain calibration corrects the remainder after a cold start. The cosim wrapper's defaults, `pll_ctrl_tb`'s reset checks and the register table follow.

The logic bench's `set_up` now also passes S with Kp and Ki to preset starts. Before, those cases ran the droop hold's word-change correction and floor step with the old reset S of 98 against plants of 9.7 codes. The cosim wrapper takes `SLOPE` as a parameter too. The loop bench sets it with Kp and Ki from its block measurements (`model.logic.nominal_slope`), where before its logic ran on the reset S.

## Results

The whole logic bench (`python3 -m benches.logic.run`) on the fixed tree passed all 44 cases, and the three cases above lock:

| Case | Lock rose | Band at the end, as the table expects | Tin/Ts over the last 64 cycles |
|---|---|---|---|
| `cold_start_reset_gains_tt` | 13.12 µs | 10 | 0.459 to 0.461 |
| `cold_start_reset_gains_ss` | 14.12 µs | 28 | 0.459 to 0.461 |
| `cold_start_reset_gains_ff` | 19.52 µs | 0 | 0.459 to 0.461 |

The loop bench at tt with S preset (`signoff sim signoff/pll.toml loop --corner tt`, transistor runs with the logic in Icarus) gave the figures of its earlier runs: lock in 10 cycles, Tin/Ts 0.4692 to 0.4734, model error 3.86 % and tin_offset 0.0011 Ts. In the whole sign-off of commit 8c8eec0 all 70 figures of the results table equal those of the run of 5240e61.

The model's settle figure is unchanged. The model bench computes its gains from its own fit and does not read the logic's reset values.
