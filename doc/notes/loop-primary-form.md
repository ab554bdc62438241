# Loop bench: block measurements and the form of the loop runs

The specification's primary form of the lock run is the whole loop on transistors, started from the lock codes with 0.03 Ts of phase error and run for 24 reference cycles. The loop bench uses it at a corner only where those 24 cycles take at most 30 CPU-minutes (75 s a reference cycle), with solver settings whose Stop edges stay within 2 ps and whose Tin/Ts stays within 0.002 of a run with 2 ps steps over the whole run, and whose power stays within 2 %. Elsewhere it runs the two-run form: the settling run (behavioural oscillator and dividers, transistor TDC) and ten cycles on transistors alone. This note records the measurements behind the form chosen at each corner and the cheaper block measurements that come before the loop runs.

Every figure below comes from transistor runs on this machine (8 cores shared with other simulations, load average 8 to 11), unless it says that it comes from the model. CPU times are the ngspice process's own user and system time. They moved by up to 40 % with the load on the machine (the same deck at tt took 362 s once and 484 s with a looser tolerance and fewer iterations), so the Newton iteration counts are given beside them.

## Block measurements

The bench measures the blocks once a corner before the loop runs. They used to take 9.6 / 8.5 / 11.1 CPU-minutes at tt / ss / ff (a copy of the bench at commit 45c949f, its ngspice runs one at a time or three at a time). The TDC's three calibration runs took about three quarters of that: 20 ns of the TDC alone with 2 ps steps costs 131 to 154 CPU-seconds. They now take 4.8 / 4.8 / 4.7 CPU-minutes (`block_cpu_s` 290 / 287 / 280 in the bench runs listed at the end).

| Run (tt) | CPU before | CPU now |
|---|---|---|
| band survey, 3 codes | 50 s | 36 s |
| lock codes in 3 bands, 6 codes | 40 s | 38 s |
| gain over ±8 codes, 3 codes | 35 s | 37 s |
| divider delay, 7 ns | 35 s | 46 s |
| TDC at Tin/Ts 0.46 and 0.52 through 1 kOhm | 143 s and 143 s | not run |
| TDC at 0.46 with the loop's Start buffer | 131 s | 135 s |
| all block measurements | 578 s | 292 s |

Only the TDC changed. One run at Tin/Ts 0.46, with Start through the loop's kit reference buffer and Stop from an ideal 10 ps edge, now gives every TDC figure:

- the forward and backward state times from the ring's own node crossings, combined as 2/(1/Tf + 1/Tb), which is the state time of D = (2 Tin − Ts)/Tst,
- `Dtarget` = (2 × 0.46 − 1) Ts/Tst, as the phase-centring trim sets it from its Ts/Tst sample,
- the path offset from the run's mean D, as before.

Before, the state time came from the slope of the mean D between 0.46 and 0.52 (four differences each, so about ±3 % of quantisation), and `Dtarget` was the mean D at 0.46 through equal resistors. The ring's own state times agree with that slope within 0.15 % on the same records at tt (33.07 ps forward and backward against 33.10 ps from the slope), and a trimmed `Dtarget` leaves out any delay between the TDC's own Start and Stop paths, which the trim cannot see either.

The outputs, old against new, at the same corner (band, fine code, gain and divider delay come from the same runs and agree exactly):

| Output | tt before | tt now | ss before | ss now | ff before | ff now | Tolerance |
|---|---|---|---|---|---|---|---|
| band | 40 | 40 | 63 | 63 | 19 | 19 | equal |
| fine code | 64.125 | 64.125 | 19.077 | 19.077 | 67.869 | 67.869 | 0.01 code |
| gain a code | 0.2495 % | 0.2495 % | 0.3107 % | 0.3107 % | 0.2018 % | 0.2018 % | 1 % of itself |
| `Dtarget` | −9.7500 | −9.6875 | −7.5000 | −7.3125 | −12.5000 | −12.4375 | 0.25 code |
| state time | 33.10 ps | 33.06 ps | 43.64 ps | 43.58 ps | 25.60 ps | 25.71 ps | 1 % |
| path offset | −6.47 ps | −6.25 ps | −7.94 ps | −7.67 ps | 1.13 ps | 0.35 ps | 1 ps |
| divider delay | 29.6 ps | 29.6 ps | 42.8 ps | 42.8 ps | 21.5 ps | 21.5 ps | 0.5 ps |

The "before" columns come from the bench's block measurements at commit 45c949f run in a scratch copy; the "now" columns from `signoff sim signoff/pll.toml loop --corner X` on this branch.

## The whole transistor loop

One reference cycle of the whole loop (every block on transistors, logic in Icarus) was profiled with `.option acct` and `rusage all` in a copy of the bench's deck, run for 18.2 ns (the reset, then four reference cycles) from the bench's preset codes at each corner.

| Corner | Largest step | Options | Accepted points | Rejected | Newton iterations | CPU | CPU a reference cycle | 24 cycles |
|---|---|---|---|---|---|---|---|---|
| tt | 2 ps | `method=trap xtrtol=7` (the bench's transistor run) | 9,200 | 1 | 35,522 | 362 s | 79.5 s | 31.8 min |
| ss | 2 ps | `method=trap xtrtol=7` | 9,203 | 1 | 31,027 | 410 s | 90.1 s | 36.1 min |
| ff | 2 ps | `method=trap xtrtol=7` | 9,218 | 38 | 37,495 | 443 s | 97.4 s | 39.0 min |

With 2 ps steps every time point sits on the step limit (2.0 ps on average), with 3.4 to 4.1 Newton iterations a point and 39 to 48 ms of CPU a point. Loading the devices takes 81 % of the time, the sparse matrix factor 11 %. So the cost follows the number of points and the iterations a point, and at 2 ps the 24 cycles cost more than 30 CPU-minutes at every corner, before the register bank for the duty lines adds its devices.

The settings below were tried at tt on the same deck and compared with the 2 ps run over its first 4.5 cycles (the run starts far from lock, Tin/Ts 0.73, so the loop is not yet correcting):

| Largest step | Options | Points | Iterations | CPU a cycle | Stop edges against 2 ps | Tin/Ts against 2 ps | Power against 2 ps |
|---|---|---|---|---|---|---|---|
| 2 ps | `method=trap xtrtol=7 klu` | 9,199 | 35,822 | 82.3 s | stopped on a time step too small at 18.2 ns | | |
| 2 ps | `method=trap xtrtol=7 reltol=2e-3` | 9,199 | 34,596 | 106.3 s | 0.02 ps | 0.00001 | 0.00 % |
| 3 ps | `method=trap xtrtol=7` | 6,188 | 25,645 | 69.0 s | 2.9, 4.9, 7.2, 9.4 ps at the 2nd to 5th Stop | 0.0024 | +0.03 % |
| 4 ps | `method=trap xtrtol=7` | 4,716 | 21,124 | 47.1 s | 6.6, 12.0, 17.3, 22.6 ps at the 2nd to 5th Stop | 0.0057 | +0.04 % |
| 5 ps | `method=trap xtrtol=7` | 1,154 | 6,930 | | 12.4 ps at the 2nd Stop, then stopped on a time step too small at 5.4 ns | 0.0031 | |

KLU shortens the matrix factor (43 s to 18 s) but not the device load, and the run stopped at its end. A looser relative tolerance saves 3 % of the iterations, which the load on the machine hid. A longer step lengthens the oscillator's period: the Stop edges drift by about 5.3 ps a reference cycle at 4 ps and 10 ps at 5 ps, which grows as the square of the step (trapezoidal integration of the ring), so a step that saves a third of the points already drifts by about 2 ps a cycle. In closed loop a frequency offset of δ moves the phase by about 4 ns × δ a cycle until the integral path takes it up, which at the loop's proportional gain of 0.126 leaves a phase difference of about 32 ns × δ, 2 ps already for δ = 0.006 %. No setting tried keeps the Stop edges within 2 ps at less than 75 s a cycle, so no setting other than 2 ps steps was taken to a 24-cycle comparison.

## The 24-cycle run at tt

The bench's own whole-loop path was then run once at tt in a scratch copy (`LOOP_FORM=whole`, the block measurements of the tt bench run reused, 2 ps steps, `method=trap xtrtol=7`), at a scheduling priority of −5 beside other runs. Its alignment run took 143.7 CPU-seconds and the 24-cycle run 2,076.6 CPU-seconds for 102.0 ns (25.5 reference cycles), 81.4 s a cycle, so 24 cycles took 32.6 CPU-minutes and the whole form's loop runs 36.9. Its figures (transistors, model replay with the blocks as measured at tt):

| Figure | Value |
|---|---|
| `lock_cycles` | 10 |
| `tin_ratio_min`, `tin_ratio_max`, `tin_ratio_mean` (last ten cycles) | 0.4549, 0.4600, 0.4574 |
| `power_mw` (last ten cycles) | 4.484 mW |
| `model_error_pct` | 14.7 % |
| `transistor_correction_codes` (cycles 2 to 10) | −0.75, the right sign |

The run's Tin rises by 17 ps over cycles 0 to 4, before the loop acts, while the model's stays flat, so the transistor oscillator probably runs about 0.1 % slower at the preset word than the linear law fitted from the code search says. The loop's answer to that extra error then runs ahead of the model's, and the largest difference, 20.7 ps at cycle 11 against a peak response of 140.5 ps, follows from it. The run ends at Tin/Ts 0.459 and rising, the model at 0.455.

## Form at each corner

| Corner | Whole loop, 24 cycles at 2 ps | Form |
|---|---|---|
| tt | 31.8 CPU-minutes from four cycles, 32.6 from the 24-cycle run | two-run |
| ss | 36.1 CPU-minutes | two-run |
| ff | 39.0 CPU-minutes | two-run |

`WHOLE_LOOP_CORNERS` in `benches/loop.py` lists the corners that run the whole loop, and is empty. `make loop FORM=whole CORNER=X` runs the whole loop at any corner outside CI, with its 2 ps steps, and prints its CPU a cycle (`whole_cpu_s_per_cycle`), so the choice can be measured again when the deck or the machine changes. Its model replay takes the blocks as the bench measured them, as the settling run's does.

## Step runs

The 0.5 % frequency step run left CI. `make loop` runs the settling form's step runs beside the lock runs, 0.5 % and 1 % by default (`STEPS` in percent, passed to the bench as `LOOP_STEPS`), and prints `model_error_step_0p5_pct` and `model_error_step_1_pct`. `model_error_pct` comes from the run that holds the phase step (the settling run in the two-run form) whatever steps are asked for, so CI and `make loop` judge the same figure.

## The loop bench in CI

Each row is one `signoff sim signoff/pll.toml loop --corner X` on this branch at commit 4db63fe's bench (transistor blocks, two-run form, no step runs), one corner at a time beside other runs. The lock rows come from the settling run, Tin/Ts and power from the ten-cycle transistor run, and the model error from the settling run's replay.

| Corner | Block measurements | Loop runs | `cpu_minutes` | `lock_cycles` | `tin_ratio_min` / `max` | `power_mw` | `model_error_pct` |
|---|---|---|---|---|---|---|---|
| tt | 290 s | 1,943 s | 37.2 | 10 | 0.4688 / 0.4736 | 4.490 | 3.03 % |
| ss | 287 s | 1,669 s | 32.6 | 10 | 0.4694 / 0.4733 | 3.796 | 5.72 % |
| ff | 280 s | 2,484 s | 46.1 | 10 | 0.4709 / 0.4756 | 5.259 | 2.46 % |

At ff the settling run stopped on a time step too small with 4 ps steps and ran through on its retry with 3 ps steps, as in earlier sign-offs, which costs about 9 CPU-minutes there.

## The duty register bank in the loop runs

The duty register bank joined the top level after the runs above, and the loop bench's runs then took about twice their CPU time in the whole sign-off of commit aa00ba6. The cause was found on copies of that sign-off's tt decks, cut to 12 ns and run side by side on an otherwise idle machine (transistors, `rusage all`):

| Deck, 12 ns at tt | Bank | Time points | Newton iterations | CPU |
|---|---|---|---|---|
| settling run | kit-cell bank, as in the sign-off | 3,200 | 12,848 | 221.6 s |
| settling run | six resistors in its place | 3,200 | 12,770 | 110.2 s |
| settling run | behavioural bank (`spice/behav/duty_sync.sp`) | 3,203 | 12,778 | 96.3 s (run alone) |
| ten-cycle transistor run | kit-cell bank, as in the sign-off | 6,121 | 23,414 | 494.3 s |
| ten-cycle transistor run | six resistors in its place | 6,121 | 23,384 | 293.7 s |

The time points and iterations do not change, so the whole cost is the bank's devices, which ngspice evaluates at every iteration whether they switch or not. The 12 kit flip-flops and 5 XNOR gates bring their extracted parasitic networks, and the bank's 372 transistors cost as much as the rest of the settling deck. In the settling run the bank buys nothing: the behavioural oscillator ignores its duty lines. That run therefore takes the bank's behavioural level, which keeps its function (capture on `clk_div`, decode, update on the next edge) on XSPICE flip-flops; its Start and Stop edges over the 12 ns matched those with the transistor bank within 0.0003 ps. The ten-cycle transistor run keeps the transistor bank, whose power belongs to `power_mw`.

At ff the settling run stopped on a time step too small with 4 ps steps in every whole sign-off and ran again with 3 ps. With the behavioural bank it stopped again, at 33.0 ns of 100.8 ns in the TDC's node `tap7`, after 312 CPU-seconds, so at ff the settling run now starts with 3 ps steps (`SETTLING_FIRST_STEP` in `benches/loop.py`).

## The loop bench in CI with the new banks

In the whole sign-off of commit 56ef04b (a clean clone with an empty HOME, 8 cores, every bench at once), with the behavioural bank in the settling run, 3 ps settling steps at ff and the single-phase transistor bank in the ten-cycle run, the loop bench took 33.3 / 30.8 / 39.5 CPU-minutes at tt / ss / ff, against 72.6 / 65.3 / 98.1 in the same machine's whole run of commit aa00ba6. Block measurements took 240 / 253 / 253 CPU-seconds, the settling run 25.9 / 23.7 / 37.6 s of elapsed time a cycle, and the transistor run 100.8 / 92.5 / 107.7 s. Every loop row held. `model_error_pct` was 3.03 / 5.72 / 4.52 %; at ff it was 2.46 % before, when the alignment run took 4 ps steps and the settling run, on its retry, 3 ps, so the two runs started the loop at slightly different phases (0.4896 against 0.4900 Ts). The ten-cycle run at tt still corrects with the wrong sign (+0.33 codes). The whole sign-off of commit 350ba55, whose bank is the same netlist written with two flip-flop subcircuits, gave the same loop figures and took 34.9 / 32.5 / 40.3 CPU-minutes.

## Frequency step runs

`make loop CORNER=tt STEPS=1` on commit bcefb86, on an otherwise idle machine, ran the settling, ten-cycle transistor and 1 % step runs side by side with the duty register bank in the top level (transistor TDC, bank and spine, behavioural oscillator and dividers in the step run, logic in Icarus). The step run's replay in the model gave `model_error_step_1_pct` = 14.79 %, against 17.3 % for the same step in the review's earlier scratch run and 5.5 % for a 0.5 % step. The bench took 90.8 CPU-minutes (block measurements 4.0, settling and step runs 60.8 and 61.1 s of elapsed time a cycle, the transistor run 151.5 s). The 0.5 % step run was not made in this run.

`make loop CORNER=tt STEPS=0.5` on commit 15ac5b6 (the settling and step runs with the behavioural duty bank, the ten-cycle transistor run with the kit-cell bank, logic in Icarus), beside other simulations on the machine (load average about 8), gave `model_error_step_0p5_pct` = 4.17 % and, as in CI, `model_error_pct` = 3.03 % from the settling run. The bench took 63.7 CPU-minutes: block measurements 5.3, the settling and step runs 39.0 and 38.9 s of elapsed time a cycle, the transistor run 148.5 s. So the model follows a 0.5 % step within 4.2 % and a 1 % step only within 14.8 %, and the cause of the difference is still open.
