# Duty steps across the adjuster's carry

The duty code reaches the adjuster through a register bank on the oscillator's own clock. The logic drives six Gray-coded lines, `duty_line`, from a register on `clk_ref`, and the bank `duty_sync` (`spice/duty_sync.sp`, instanced in `spice/pll.sp` between the logic's BUFx2 buffers and the DCO's duty ports) captures them on `clk_div`, decodes them to binary and updates all six adjuster lines on one edge, at a phase where the adjuster's mixing node is still. The dco, spine and droop benches hold a static code on the duty ports and do not include the bank. Only the droop bench's own duty step run (below) includes it.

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

| Stage | Cells | Clock |
|---|---|---|
| Rank 1, Gray capture | 6 × DFFHQNx1_ASAP7_75t_SL | rising `clk_div` |
| Decode to inverted binary | 5 × XNOR2xp5_ASAP7_75t_SL, a ripple from the top bit | |
| Rank 2, binary update | 6 × DFFHQNx3_ASAP7_75t_SL | rising `clk_div` |
| Line loads | one nmos and one pmos gate load on each of lines 0 to 4 | |

The lines cross from `clk_ref` into the oscillator's domain in rank 1. As only one Gray line moves a step, rank 1 holds either the old or the new code whatever the phase of the change and any skew between the lines. Rank 2 then moves all six binary lines on one edge.

### Clock phase

The adjuster's node `mix` moves while ring4 or ring1 moves: its falling edge runs from ring4 rising to ring1 rising, its rising edge from ring4 falling to ring1 falling, each about T/5 plus the edges' own slopes. Between them lie two quiet intervals of about 3T/10 (75 ps at 4.0 GHz) each. `clk_div` follows ring5, which lies between ring4 and ring1, so its rising edge comes as ring1 falls (within 7 ps at tt and ss), at the start of the quiet interval before ring4 rises. Rank 2 is clocked by `clk_div` directly, without a buffer, so the only delay between the ring and the lines is the flop's own. With super-low-threshold flops that delay is short and moves little from corner to corner against the ring's stage delay, which the loop holds at T/10 at every corner.

Each line is loaded like the top line (40 fins of each type in the adjuster's slices and inverter), so the six lines cross within about 1 ps of each other. Without the loads the light lines switched about 10 ps before the top line.

| Design step, 4.0 GHz, transistors | Lines cross after the `clk_div` edge | Shortest period |
|---|---|---|
| RVT flops on a BUFx2 clock, unequal loads | 86 to 97 ps at tt, in `mix`'s falling edge | 0.9841 T at tt |
| the same, equal loads | 97 to 103 ps at tt | 0.9890 T at tt |
| SLVT x2 rank 2 on `clk_div`, RVT rank 1 and decode | 42 ps at tt, 57 ps at ss | 0.9980 T at tt, 0.9932 T at ss |
| SLVT rank 1, decode and x3 rank 2 (as built) | not recorded | 0.9973 T or more at tt, ss and ff (below) |

At ss the third step failed twice over: the lines crossed 19 ps before ring4 rose, and the RVT decode ripple missed rank 2's next edge, so bit 0 reached the adjuster one period late and the code passed through 30 on its way from 32 to 31. Super-low-threshold cells in every stage and the x3 output stage fixed both.

The first row comes from the droop bench at tt, the second from a scratch copy of its duty step deck at tt with 1 ps steps and the crossing times from the same copy with the node voltages written out, and the third from the droop bench at tt and ss, all on working trees before commit e5842d0 (transistors, no mismatch). They are kept as the record of the choice.

## Measurement

The droop bench (`benches/droop.py`) runs the DCO with its adjuster, driver, spine, tile load and the bank for 14 ns in one more transient, beside its four droop runs. Sources stand for the logic's buffered Gray lines (20 ps edges). The code steps 31, 32, 31 and so on eight times, with the top Gray line 30 ps late for two steps and early for the next two, so each sense of the skew meets both directions; the top line moves at the eight eighths of the period. Between 31 and 32 only the top Gray line moves (Gray 010000 and 110000), so the 30 ps of skew between the lines moves only the moment of the step, and the run covers the eight phases of that moment; a skew cannot reach the adjuster as an intermediate code, because the lines cross into the oscillator's domain one at a time. Every period at `clk_tile` whose end falls in the four periods after a change, rising to rising and falling to falling, is divided by the mean of the two periods that end before the change, and the least ratio is `duty_step_min_period`. A row of its own (`duty_step_min_period`, printed only) carries the worst corner to the goal `spec.duty_step_min_period` ≥ 0.995 in `signoff/pll.toml`. The bench also prints `duty_bank_ua`, the bank's mean supply current over the run.

## Results

Transistors, no mismatch, 4.0 GHz, `signoff sim signoff/pll.toml droop --corner C` on commit e5842d0 (the tt run with the row and goal of the next commit in `signoff/pll.toml`). The two middle columns give the least ratio over the four steps of each direction. `stretch_pct` is the droop figure of the same run, and the last column gives it at commit 45c949f (1 ps steps) for comparison.

| Corner | `duty_step_min_period` | 31 to 32 | 32 to 31 | Bank current | CPU minutes (before) | `stretch_pct` (before) |
|---|---|---|---|---|---|---|
| tt | 0.99794 | 0.99793 | 0.99858 | 108.8 µA | 6.45 (4.08) | 13.639 (13.612) |
| ss | 0.99815 | 0.99815 | 0.99904 | 108.8 µA | 6.39 (4.76) | 11.944 (11.923) |
| ff | 0.99729 | 0.99729 | 0.99825 | 120.1 µA | 6.37 (3.60) | 11.382 (11.373) |

The droop runs now take 2 ps steps instead of 1 ps, which moved `stretch_pct` by 0.027, 0.021 and 0.010 % at tt, ss and ff. All six CPU figures were taken on a shared machine at a load average of 10 to 12 on 8 cores, which inflates them. The duty step run takes about 60 % of the bench's CPU time (234 of 388 seconds of its runs at ff).

Steps of 3 ps were tried at tt on the same commit: the bench took 5.12 CPU minutes, but `stretch_pct` moved to 13.702 (0.090 % from the 1 ps figure, at the edge of the 0.1 % allowed) and `duty_step_min_period` to 0.99841, 0.0005 T more lenient than with 2 ps steps, a fifth of the margin to the goal. The bench keeps 2 ps steps.

## Cost

Power: the bank draws 108.8 µA at tt and 4.0 GHz, the mean over the whole duty step run including its eight steps, which is 76 µW from 0.7 V, about 1 % of the plan's 14 mW total at tt. Most of it is the twelve flops' clocking at 4.0 GHz; the super-low-threshold cells also leak more than regular ones.

Area, from the ORFS platform LEF `asap7sc7p5t_28_SL_1x_220121a.lef` (no LEF or Liberty is installed under `$PDK_ROOT/asap7`): 6 × 0.2916 µm² (DFFHQNx1) + 6 × 0.3208 µm² (DFFHQNx3) + 5 × 0.1312 µm² (XNOR2xp5) = 4.33 µm². The ten line loads (160 fins of each type in all) are not kit cells and are not in this sum.

The loop bench first ran with the bank in the whole sign-off of commit aa00ba6 (transistors and the logic in Icarus): every loop row held at tt, ss and ff, and the ten-cycle transistor run's power at tt rose from 4.490 to 4.563 mW, about the bank's own draw. Its runs cost about twice what they did without the bank (`doc/cpu_time.md`), because every settling and transistor run carries the bank's transistors. Not checked: no run has swept every code through the bank (a scratch attempt with the bank alone on ideal sources stopped on a time step too small at 2 ns and was not pursued). Mismatch was not applied.

Simulation: the bank holds 372 transistors (24 in each DFFHQNx1, 28 in each DFFHQNx3, 10 in each XNOR2xp5, 10 loads), about a quarter more than the rest of the whole-transistor loop deck's 1600. In the droop bench a picosecond of the DCO with the bank cost about four times as much CPU as one without it.
