# Duty steps across the adjuster's carry

The duty code reaches the adjuster through a register bank on the oscillator's own clock. The logic drives six Gray-coded lines, `duty_line`, from a register on `clk_ref`, and the bank `duty_sync` (`spice/duty_sync.sp`, instanced in `spice/pll.sp` between the logic's BUFx2 buffers and the DCO's duty ports) captures them on `clk_div`, decodes them to binary and updates all six adjuster lines on one edge, timed against the adjuster's mixing node (below). The dco, spine and droop benches hold a static code on the duty ports and do not include the bank. Only the droop bench's own duty step run (below) includes it.

## Failing case

In lock the search settles on codes 26 to 39 and tracking moves the code one step every 4096 reference cycles, so it crosses the 31/32 carry, where all six binary lines change. The design review (finding D1) stepped the code between 31 and 32 at eight phases of the 4.0 GHz clock on transistors: the shortest period at `clk_tile` was 0.9959 T with every line switched together and down to 0.9717 T (tt) with the top line 30 ps late, because for 30 ps the adjuster ran at code 0 or 63. Such a period is shorter than any droop release may give.

## Logic side

`duty_lines` (`rtl/duty_lines.sv`) holds a register that follows `duty` one step a falling edge of `clk_ref` and drives its Gray code straight from flip-flops, so exactly one line changes a step and no decoding glitch reaches the pins. `duty_search` changes the code by one step a cycle everywhere except a preset load in IDLE or LOAD, which may jump; the follower turns that jump into single steps as well. The binary `duty` port stays on `pll_ctrl` for the logic bench and the status register, and the d_cosim wrapper puts `duty_line` on the output bits that carried `duty`.

| Port | Width | Meaning |
|---|---|---|
| `duty` | 6 | code of the duty search, binary |
| `duty_line` | 6 | Gray code of a register that follows `duty` one step a cycle, one line changing at a time |

Tests: `tests/rtl/duty_lines_tb.sv` (every single step both ways and 200 random jumps: at most one line a cycle, one step toward the code) and `test_code_moves_one_step_except_on_load` in `tests/test_duty_search.py` on the twin.

## Register bank

The bank is drawn as transistors in `spice/duty_sync.sp` on the kit's super-low-threshold devices (`nmos_slvt`, `pmos_slvt`, `l=20n`), with no kit cells. Every flop is a true-single-phase flop of the TSPC divider's kind, clocked on the rising edge of `clk_bank`, a copy of `clk_div` through six inverters.

| Stage | Circuit | Devices | Fins (n + p) |
|---|---|---|---|
| Clock buffer | six inverters from `clk_div` to `clk_bank`, the last of 8 fins | 12 | 19 + 19 |
| `clk_div` load | one gate pair that stands for the kit flops' clock pins | 2 | 34 + 34 |
| Rank 1, Gray capture | 6 × TSPC flop with an output inverter and a clocked keeper | 84 | 48 + 54 |
| Decode to binary | 5 × inverter and two transmission gates, a ripple from the top bit | 30 | 15 + 15 |
| Rank 2, binary update | 6 × TSPC flop with an output inverter sized for its line | 66 | 57 + 45 |
| Total | | 194 | 173 + 167 |

The lines cross from `clk_ref` into the oscillator's domain in rank 1. As only one Gray line moves a step, rank 1 holds either the old or the new code whatever the phase of the change and any skew between the lines. Rank 2 then moves all six binary lines on one edge.

Rank 1 uses single fins throughout, because its output has a whole period to reach rank 2. Each decode bit passes the bit above, or its inverse, through a transmission gate that the held Gray line and its complement select. The Gray complement comes from the flop's own output node and drives gates only, so the decode draws no current from it.

Each rank-2 output inverter is sized for its line's load in the adjuster (2, 3, 5, 10, 20 and 40 fins of each type on lines 0 to 5) with 1, 1, 1, 2, 4 and 8 fins of each type, and the flop's last stage drives it at a fanout of four or less. The ten gate loads that equalised the kit bank's lines are gone. The lines now cross within 11 ps of each other at tt, a rising line about 5 ps before a falling one, because a rising line follows the clock by two stages and a falling line by three.

### Late samples

A Gray line that moves just after the clock edge can stop the flop's evaluating node part way, and a plain TSPC flop would then hold its output at a middle level for a whole period. That level would reach every decode bit below the moving line, and rank 2 could read some of them as old and some as new, which is a third code. To avoid this, each rank-1 output node (`gray_n`) has an output inverter and a keeper that together form a latch. The keeper's pull-up sits in series with a clock device that is off while the clock is high, so the flop's single-fin pull-down never fights it. Once the clock falls the flop releases the node, and the latch resolves a middle level to the old or the new value half a period before rank 2 samples the decode.

The bank alone, on an ideal 4.0 GHz clock with 12 ps edges and the adjuster's gate loads on its lines, was stepped four times between 31 and 32 at tt while the top Gray line moved at an offset from the clock edge (scratch decks on commit 18c09e8, transistors, no mismatch). Five sweeps of eleven offsets closed in on the capture point of a rising line down to steps of 0.4 fs, and two more on that of a falling line down to steps of 40 fs. Every offset met both directions of the step. Near the rising line's capture point the held Gray line stayed between 20 and 80 % of the supply for up to 101 ps, until the clock fell and the latch resolved it. Every step still gave the old or the new code, and the lines crossed 35 to 45 ps after the clock as in any other step. The falling line's capture is sharp (at most 9 ps at a middle level), because a falling input cannot recharge the flop's first node once the clock is high. In the same deck the bank walked every code from 0 to 63 and back in single steps, the Gray lines changing at phases spread over the period, with no wrong step at tt and 4.0 GHz, ss and 4.0 GHz, and ff and 2.0 GHz.

### Clock phase

The adjuster's node `mix` moves while ring4 or ring1 moves: its falling edge runs from ring4 rising to ring1 rising, its rising edge from ring4 falling to ring1 falling, each about T/5 plus the edges' own slopes. Between them lie two quiet intervals of about 3T/10 (75 ps at 4.0 GHz) each. `clk_div` follows ring5, which lies between ring4 and ring1, so its rising edge comes as ring1 falls (within 7 ps at tt and ss), at the start of the quiet interval before ring4 rises. In the node voltages at tt, `mix` still rises slowly near the top of its swing through that interval, so the lines are best placed after its mid-level crossing and well before ring4 rises.

The bank delays its clock through six inverters so that the lines cross in the middle of that interval at 4.0 GHz and tt. The table gives the crossings of all six lines over the eight steps of the duty step run, from copies of the droop bench's duty step deck on commit 18c09e8 with the node voltages written out (transistors, no mismatch). The 2.0 GHz decks take the DCO code that `dcotune.find_code` gives for 2.0 GHz at each corner (band 11, 29 and 0 at fine 66, 67 and 66 for tt, ss and ff). `mix` is given as a share of the supply at the moment the lines cross.

| Corner, clock | After `clk_div` rises | After ring1 falls | Before ring4 rises | `mix` | Shortest period |
|---|---|---|---|---|---|
| tt, 4.0 GHz | 34 to 45 ps | 30 to 40 ps | 36 to 46 ps | 83 to 89 % | 0.99811 T |
| ss, 4.0 GHz | 47 to 63 ps | 46 to 62 ps | 14 to 30 ps | 94 to 99 % | 0.99823 T |
| ff, 4.0 GHz | 26 to 35 ps | 18 to 26 ps | 50 to 58 ps | 66 to 77 % | 0.99668 T |
| tt, 2.0 GHz | 34 to 45 ps | 10 to 20 ps | 130 to 141 ps | 49 to 60 % | 0.99852 T |
| ss, 2.0 GHz | 47 to 63 ps | 28 to 44 ps | 107 to 123 ps | 69 to 82 % | 0.99759 T |
| ff, 2.0 GHz | 27 to 35 ps | -3 to 4 ps | 145 to 154 ps | 31 to 38 % | 0.99740 T |

Every line moves before ring4 rises, and every step meets the 0.995 T goal. At 2.0 GHz, though, `mix` rises more slowly and ring1 falls later after `clk_div`, so at tt and ff the lines cross while `mix` is still in its rising edge (at ff before it reaches half the supply), not in the quiet interval. No fixed delay serves both clocks at every corner: at ff and 2.0 GHz the lines would have to come about 20 ps later, which at ss and 4.0 GHz, where the bank is 1.8 times slower, would carry them past ring4's rise. The kit bank was no better here: with `spice/duty_sync.sp` of commit 0e860ec in the same ff, 2.0 GHz deck its lines crossed 6 to 7 ps after ring1 fell, and the shortest period was 0.99601 T.

| Design step, 4.0 GHz, transistors | Lines cross after the `clk_div` edge | Shortest period |
|---|---|---|
| RVT flops on a BUFx2 clock, unequal loads | 86 to 97 ps at tt, in `mix`'s falling edge | 0.9841 T at tt |
| the same, equal loads | 97 to 103 ps at tt | 0.9890 T at tt |
| SLVT x2 rank 2 on `clk_div`, RVT rank 1 and decode | 42 ps at tt, 57 ps at ss | 0.9980 T at tt, 0.9932 T at ss |
| SLVT rank 1, decode and x3 rank 2 (kit cells) | not recorded | 0.9973 T or more at tt, ss and ff |
| hand-made TSPC bank, four-inverter clock buffer | 28 to 36 ps at tt | 0.99729 T at tt |
| the same, six-inverter clock buffer (as built) | 34 to 45 ps at tt (table above) | 0.9967 T or more at tt, ss and ff (below) |

At ss the third step failed twice over: the lines crossed 19 ps before ring4 rose, and the RVT decode ripple missed rank 2's next edge, so bit 0 reached the adjuster one period late and the code passed through 30 on its way from 32 to 31. Super-low-threshold cells in every stage and the x3 output stage fixed both.

The first row comes from the droop bench at tt, the second from a scratch copy of its duty step deck at tt with 1 ps steps and the crossing times from the same copy with the node voltages written out, and the third from the droop bench at tt and ss, all on working trees before commit e5842d0 (transistors, no mismatch). The fifth row comes from the droop bench at tt on commit 08b6487 and a copy of its duty step deck with the node voltages written out. They are kept as the record of the choice.

## Measurement

The droop bench (`benches/droop.py`) runs the DCO with its adjuster, driver, spine, tile load and the bank for 14 ns in one more transient, beside its four droop runs. Sources stand for the logic's buffered Gray lines (20 ps edges). The code steps 31, 32, 31 and so on eight times, with the top Gray line 30 ps late for two steps and early for the next two, so each sense of the skew meets both directions; the top line moves at the eight eighths of the period. Between 31 and 32 only the top Gray line moves (Gray 010000 and 110000), so the 30 ps of skew between the lines moves only the moment of the step, and the run covers the eight phases of that moment; a skew cannot reach the adjuster as an intermediate code, because the lines cross into the oscillator's domain one at a time. Every period at `clk_tile` whose end falls in the four periods after a change, rising to rising and falling to falling, is divided by the mean of the two periods that end before the change, and the least ratio is `duty_step_min_period`. A row of its own (`duty_step_min_period`, printed only) carries the worst corner to the goal `spec.duty_step_min_period` ≥ 0.995 in `signoff/pll.toml`. The bench also prints `duty_bank_ua`, the bank's mean supply current over the run.

## Results

Transistors, no mismatch, 4.0 GHz, `signoff sim signoff/pll.toml droop --corner C` on commit 18c09e8 (the hand-made bank as built). The two middle columns give the least ratio over the four steps of each direction. `stretch_pct` is the droop figure of the same run and did not move from the kit bank's runs. The CPU figures were taken at a load average of 5 to 7 on 8 cores.

| Corner | `duty_step_min_period` | 31 to 32 | 32 to 31 | Bank current | CPU minutes | `stretch_pct` |
|---|---|---|---|---|---|---|
| tt | 0.99811 | 0.99811 | 0.99848 | 47.1 µA | 3.98 | 13.639 |
| ss | 0.99823 | 0.99823 | 0.99862 | 50.2 µA | 4.10 | 11.944 |
| ff | 0.99668 | 0.99668 | 0.99830 | 50.2 µA | 3.87 | 11.382 |

At ff the bank is fastest, so the lines cross soonest after `mix` passes half the supply (next table), and the shortest period is 0.0006 T below the kit bank's there.

The kit-cell bank gave the following on commit e5842d0 (the tt run with the row and goal of the next commit in `signoff/pll.toml`), with the droop runs' `stretch_pct` at commit 45c949f (1 ps steps) in brackets. Its CPU figures were taken at a load average of 10 to 12, which inflates them.

| Corner | `duty_step_min_period` | 31 to 32 | 32 to 31 | Bank current | CPU minutes (before) | `stretch_pct` (before) |
|---|---|---|---|---|---|---|
| tt | 0.99794 | 0.99793 | 0.99858 | 108.8 µA | 6.45 (4.08) | 13.639 (13.612) |
| ss | 0.99815 | 0.99815 | 0.99904 | 108.8 µA | 6.39 (4.76) | 11.944 (11.923) |
| ff | 0.99729 | 0.99729 | 0.99825 | 120.1 µA | 6.37 (3.60) | 11.382 (11.373) |

The droop runs now take 2 ps steps instead of 1 ps, which moved `stretch_pct` by 0.027, 0.021 and 0.010 % at tt, ss and ff. With the kit bank the duty step run took about 60 % of the bench's CPU time (234 of 388 seconds of its runs at ff).

Steps of 3 ps were tried at tt on commit e5842d0: the bench took 5.12 CPU minutes, but `stretch_pct` moved to 13.702 (0.090 % from the 1 ps figure, at the edge of the 0.1 % allowed) and `duty_step_min_period` to 0.99841, 0.0005 T more lenient than with 2 ps steps, a fifth of the margin to the goal. The bench keeps 2 ps steps.

## Cost

Power: the bank draws 47.1 µA at tt and 4.0 GHz (the kit bank drew 108.8 µA), the mean over the whole duty step run including its eight steps, which is 33 µW from 0.7 V, about 0.2 % of the plan's 14 mW total at tt. Most of it is the clock buffer and the flops' precharge nodes at 4.0 GHz. The gate pair on `clk_div` is charged by the oscillator's outbuf, as the kit flops' clock pins were, so its power is in the oscillator's figure and not in `duty_bank_ua`.

Size: the bank has no layout. It holds 194 transistors with 340 fins (173 n-type and 167 p-type), of which the gate pair on `clk_div` takes 68. The kit bank held 372 transistors in 4.33 µm² of kit cells (6 × DFFHQNx1, 6 × DFFHQNx3 and 5 × XNOR2xp5 in the ORFS platform LEF `asap7sc7p5t_28_SL_1x_220121a.lef`) plus ten line loads of 160 fins of each type in all.

Simulation: in the loop bench's ten-cycle transistor deck at tt (12 ns, 6,121 time points), run side by side with a copy whose bank is six resistors, the bank adds 12 % to the CPU time (317.1 s against 282.8 s, with 23,541 against 23,384 Newton iterations). The kit bank added 68 % to the same deck (494 s against 294 s). Both decks are copies of the loop bench's transistor deck from the whole sign-off's build folder, with the bank's `.include` pointed at commit 18c09e8. The hand-made devices carry no extracted parasitics, which is most of the saving.

The same deck with the new bank keeps the loop's timing and power. Against the kit bank's deck its two Stop edges (5.157 and 9.160 ns) move by 0.30 ps, the edges of `clk_div` after the first nanosecond by at most 0.64 ps, and the supply current over the 12 ns by -0.78 % (6.511 against 6.562 mA). The Stop node's rise from its initial value in the first 20 ps differs by 10.6 ps, as it does by 6.6 ps with no bank at all, and is not an edge of the divider. The kit flops' clock pins delayed `clk_div` by about 2.2 ps, so without the gate pair the Stop edges moved by 3 ps (the resistor copy shows this).

In the whole sign-off of commit 56ef04b (a clean clone, 8 cores) the loop bench's ten-cycle transistor run carried this bank at every corner, and every loop row held: `power_mw` at tt was 4.530 mW, against 4.563 mW with the kit-cell bank and 4.490 mW before any bank, and the droop bench gave `duty_step_min_period` 0.9981 / 0.9982 / 0.9967 T and `duty_bank_ua` 47.1 / 50.2 / 50.2 µA at tt / ss / ff. Not checked: mismatch was not applied to the bank.
