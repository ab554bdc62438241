# TDC Stop window

The ring runs forward from its turn after Start to its turn after Stop, and backward from there to its turn after the next Start. The samplers close a fixed time after Start, through the five IRO-stage replicas in `tdc_latch`, about 4.3 forward state times after the ring's forward turn. A Stop that reaches its pin less than the Stop window c after a Start turns the ring backward before that Start's sample closes, so it is read in the earlier window.

This matters wherever a Stop lands just after a Start. Take a Stop that lands x after a Start (x < c) and a cycle before it that holds no Stop. The ring runs forward from that cycle's sample close through the Start to the Stop's turn, then backward until the close, so the cycle reads (c − x)(1/Tf + 1/Tb) below Ts/Tst, up to 2c/Tst. With c between 4.1 and 4.5 state times at every corner (table below), such a cycle can read up to about 9 codes low. In lock the Stop lands at Tin/Ts 0.46, far outside the window.

## Two ways to measure c

From the delays, c is the mean delay from the Start pin to the sample close (the falling edge of `xtdc.smp` at half the supply) less the mean delay from the Stop pin to the ring's backward turn, where the lines through the two crossings before and after the turn meet. `Record.stop_window` computes it, and the model bench keeps it as `stop_window_ps`.

The sweep reads c from the ring itself. You run it with `make stop-window CORNER=tt`, which calls `signoff sim benches/long_sweeps.toml stop_window --corner tt`. It is outside CI because a corner takes about 12 CPU-minutes.

1. A calibration deck of five regular cycles (1 ns period, Tin/Ts 0.46) gives a first estimate of c from the delays.
2. The sweep deck runs two regular warm-up cycles, then 25 landings from 60 ps below the estimate to 60 ps above it, 5 ps apart. Each landing cycle is followed by a regular cycle, so that every landing's Start finds the ring in a steady backward run after an ordinary Stop. Both pins are driven through `tdcbench.pin_drivers`, and the largest time step is 1 ps throughout.
3. Each landing reads the ring phase at its sample close less the phase at the forward turn after its Start. While the Stop's turn comes before the close, this reading rises by 1/Tf + 1/Tb for each second of landing. Once the turn comes after the close, the ring runs forward through the close and the reading stays flat.
4. A rising line and a flat line that meet at the kink are fitted together by least squares, with the kink searched on a grid of 0.05 ps. The kink is `sweep_window_ps`. `delay_window_ps` is `Record.stop_window` over the regular cycles of the same record, the first one excepted.

The bench fails if the readings do not rise before the kink, if the flat line's slope exceeds a fifth of the rising one, if a single line through all readings leaves less than 2.5 times the rms residual of the two lines, or if the kink lies less than 40 ps from either end of the sweep. A landing whose Stop turns the ring back before two forward crossings is left out and counted in `unread_landings`, and any unreadable landing after a readable one fails the bench. No landing was left out in the runs below.

### Ring phase

The reading counts each node crossing as the boundary that it passes, the higher of the two states it joins, so that forward and backward runs read on one scale. Between two crossings in one direction the phase is interpolated, and across a turn it follows the lines through the two crossings on each side, the same lines that `tdcring.turn_moments` meets. `tdcring.fractional_position` is not used here, because it reads a backward run one state low and interpolates straight across a turn, so its reading at the forward turn depends on where in a state the ring turned. On a synthetic sweep with c = 145 ps it gave a flat part that rose at 0.43 of the rising slope, which the fit rejects, while the boundary scale gives 144.8 ps.

## Results

Each column is one run of `signoff sim benches/long_sweeps.toml stop_window --corner C --out build/sweep-C` at commit c6be24a, after `make netlists`. Every figure is from transistors (schematic with estimated wire loads) in ngspice at 1 ps steps.

| Figure | tt | ss | ff |
|---|---|---|---|
| `sweep_window_ps` | 141.39 | 193.40 | 105.58 |
| `delay_window_ps` | 141.37 | 193.78 | 105.29 |
| `window_difference_ps` | +0.03 | −0.38 | +0.29 |
| `slope_states_per_ps` (fit) | 0.06355 | 0.05241 | 0.08104 |
| `ideal_slope_states_per_ps` (1/Tf + 1/Tb) | 0.06051 | 0.04609 | 0.07782 |
| `slope_ratio` | 1.050 | 1.137 | 1.041 |
| `flat_slope_states_per_ps` | +0.00106 | −0.00075 | −0.00035 |
| `residual_states` (rms) | 0.102 | 0.122 | 0.107 |
| `tst_forward_ps` / `tst_backward_ps` | 33.04 / 33.06 | 43.30 / 43.48 | 25.70 / 25.70 |
| `steps`, `step_ps`, `unread_landings` | 25, 5, 0 | 25, 5, 0 | 25, 5, 0 |
| Start pin to sample close, regular cycles / landings | 272.58 / 272.59 ps | 395.13 / 395.12 ps | 195.50 / 195.51 ps |
| Stop pin to backward turn, regular cycles / landings from 100 ps | 131.22 / 131.27 ps | 201.36 / 197.73 ps | 90.22 / 90.72 ps |
| `cpu_minutes` | 12.3 | 11.5 | 12.5 |

The sweep and the delays agree within 0.4 ps at every corner, well inside the 5 ps that this check allows, so the delay-based figure of the model bench can stand for the Stop window. The Start pin to sample close delay is the same in landings as in regular cycles. The Stop pin to backward turn delay is too at tt and ff, but at ss the landings' Stops turn the ring 3.6 ps sooner. The turn delays vary from one Stop to the next by 4 to 6 ps (standard deviation) with the ring's phase at the turn, so each mean of 25 or 26 Stops is known to about 1 ps, and the ss difference is about 2.5 times the standard error of the two means. The kink follows the regular cycles' delays at ss, and the difference of the two means there is not explained.

The CPU figures include the calibration deck, which takes about 1 CPU-minute.

### Slope

The rising slope lies 4 to 14 % above 1/Tf + 1/Tb. The rising readings are taken 0 to 60 ps after the Stop's backward turn (1.4 to 2.3 state times), and the first state after a reversal is 4 to 9 % shorter than a steady one (table). Because only the backward half of the slope sees that state, it accounts for 2 to 3 % of the slope. The Stop pin to backward turn delay of the rising landings shows no trend with the landing that the scatter of the turns can resolve, so the rest is not explained. The kink is not affected as far as the delays can tell, because both methods agree within 0.4 ps.

| Corner | Steady backward state | First backward state after a turn | Second |
|---|---|---|---|
| tt | 33.06 ps | 31.62 ps | 32.28 ps |
| ss | 43.48 ps | 39.74 ps | 43.78 ps |
| ff | 25.70 ps | 24.20 ps | 24.34 ps |

These state times are the means over the 52 backward turns of each sweep record.

### Fit

The first form of the fit took the split between two landings that left the least residual and met its two lines there. At ss the lines met 7 ps beyond the first landing of the flat part, because the readings near the kink scatter by up to 0.44 states about the fitted lines, and the fit failed (commit b85e481). Searching the meeting point directly gives one kink for every split. At tt and ff the two forms agree within 0.4 ps.

### Against the model bench

The model bench measures c from the delays of its own TDC runs, with the loop's drivers on both pins (the divider into Stop) and a 4 ns period. In the whole sign-off of commit 5240e61 it printed `stop_window_ps` 138.4, 193.7 and 106.7 ps at tt, ss and ff (transistors), which the logic bench's corners and the model use. The sweep's kink lies 3.0, 0.3 and 1.1 ps from those figures, within the 5 ps that the check allows at every corner.
