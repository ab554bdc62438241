# Duty-cycle adjuster

The adjuster `dcc_adjust` sets the duty of the spine clock by a 6-bit code `duty[5:0]`. It takes two of the ring's own nodes, ring4 and ring1, instead of one buffered clock, so every step it makes is a share of the period at any frequency and corner. The plan gives it the ports `clk_in`, `duty[5:0]` and `clk_out`; it takes the two ring nodes in place of `clk_in`, and the band lines as well. Its output drives the spine through a tapered driver, `spine_driver`, and both sit inside the DCO level `spice/dco.sp`, which gains the ports `duty0` to `duty5` after `fine6`. The divider's buffer stays on ring5.

| Port | Direction | Meaning |
|---|---|---|
| `ring4`, `ring1` | in | ring nodes: ring4 is the complement of ring5 advanced by T/10, ring1 the complement of ring5 delayed by T/10 |
| `duty0` .. `duty5` | in | duty code, binary, static between steps; a larger code gives a higher duty |
| `band0` .. `band5` | in | the DCO's band lines, which switch the load on the mixing node |
| `clk_out` | out | adjusted clock into `spine_driver` |
| `vdd`, `vss` | supply | the DCO's supply |

## Why the shift must scale with the period

An adjuster that moves an edge by a fixed time cannot meet the range and the step together. A step of 0.5 % of the period is 1.25 ps at 4.0 GHz, so 63 steps span at most 79 ps, while ±12 % at 2.0 GHz is a span of 120 ps (±60 ps). Slicing one ring node with a skewed inverter does scale with the period, but moving the threshold by a few hundred millivolts moves the duty by only a few percent, far short of ±12 %.

The ring offers edges that are spaced by fixed shares of the period. With ring5 high from 0 to T/2, NOR(ring4, ring1) is high from 0.1 T to 0.4 T, a 30 % clock, and NAND(ring4, ring1) is high from −0.1 T to 0.6 T, a 70 % clock. Both are centred on ring5's high phase, and their edges lie T/5 apart. Mixing the two with a weight w on the 70 % clock gives a duty of 0.3 + 0.4 w where the mixing is linear. Weights from 0.17 to 0.83 in 63 steps would give ±13 % in steps of 0.42 %.

## Structure

The mixing is done by the gates themselves. Every slice of the adjuster is a NOR or a NAND gate of ring4 and ring1, each with an enable transistor at either rail, and every slice drives one node, `mix`. An inverter after `mix` gives `clk_out`. Bit k of the code puts 2^k units on the NAND side when it is set and on the NOR side when it is clear, so the number of units that drive `mix` never changes. Fixed slices of 21 units (NOR) and 35 units (NAND) are always on, so the NAND weight runs from 35/119 = 0.29 at code 0 to 98/119 = 0.82 at code 63, one code being 1/119 of the weight.

`mix` carries a gate load, which the band lines switch as they switch the ring's drive. Between the edge of one ring node and that of the other, T/5 later, the NOR and NAND slices pull `mix` against each other. Without the load, `mix` settles within that time to the level that the two sides divide, so the crossing jumps from the first ring edge to the second as the weight passes the point where that level meets the inverter's threshold, and single steps reach 1.2 % there (the first two attempts, below). With the load, `mix` only integrates the difference of the two currents until the second edge, and the crossing moves with the weight in even steps. The load must hold the node's time constant at the same share of the period at every band: the ring's drive grows as 18.3 + b (in units of its band-0 step, from the code survey of the spine bench at tt, where band b runs at about 1.25 + 0.068 b GHz at mid fine code), so the load that is on at band b must fall as 1/(18.3 + b). It is a fixed load and a load for each band line, on while that line is low, with three more on NORs of the upper lines (on while band5 and band4 are low; band5, band4 and band3; band5 to band2), because a sum of one load a line cannot bend as much as 1/(18.3 + b): the best such sum keeps load times drive within 1.67 to 1, with the three more it stays within 1.18 to 1 over bands 0 to 63 (`scipy.optimize.linprog` on the 64 bands, in a scratch script). Each load is the gates of an NMOS and a PMOS with source and drain on their rails, RVT at l = 40 nm as the ring's own stages, so it follows the ring's own load at every corner and not the passives' spread of ±20 %; each hangs on `mix` through a transmission gate.

## Sizes

| Part | Size | Reason |
|---|---|---|
| Slice unit | 1 fin a transistor, RVT, l = 20 nm | the smallest unit; RVT like the ring, so the slices move with the ring's corner |
| Fixed slices | 21 units NOR, 35 units NAND | 119 units in all, so 63 codes span about 25 % of the period; 21 and 35 put code 31.5 near 50 % |
| Code inverters | 1 to 8 fins | static lines, which only have to settle between codes |
| Output inverter | 4 fins | fan-out of 4 into the driver |
| Fixed load | 373 fins a side, l = 40 nm | about 46 fF (0.124 fF a fin pair at l = 40 nm, from a 0.7 V ramp in 500 ps on 100 fin pairs at tt); all that stays on at band 63 |
| Band-line loads | 18, 16, 66, 60, 128 and 339 fins a side for band0 to band5 | the weights of the fit above, each on while its line is low |
| Low-band loads | 196, 210 and 227 fins a side | on while band5 and band4, band5 to band3, band5 to band2 are low |
| Load switches | 4 to 50 fins a transistor | a transmission gate whose resistance times its load stays near 5 ps |
| Band inverters and NORs | 4 fins; NORs 2-fin series pull-ups and 1-fin pull-downs | static lines |
| `spine_driver` | 16, 64 and 256 fins, SLVT | taper of 4; the last stage matches a spine repeater, so the first segment sees the same driver as the others |

Each unit puts two fins of gate on each of ring4 and ring1. The 182 units on each node, with the divider buffer alone left on ring5, slow the ring by about 3 %. The load on `mix` is about 200 fF at band 0 and 46 fF at band 63.

## Results

Every figure below comes from transistors (schematic netlists, no mismatch) in the `dcc_curve` bench (`make dcc-curve`, that is `signoff sim benches/long_sweeps.toml dcc_curve --corner C`). It finds the band and fine code for each frequency as the spine bench does, then runs one transient a frequency of the DCO, adjuster, driver, spine and 50 fF tile load, stepping the duty lines through the codes from sources behind 200 ohm resistors. Each code is read at `clk_tile` over 8 periods, the first code after 10 settled periods from the ring's start and every later one 3 periods after its step.

### The adjuster as built

Every code at every corner, run with `DCC_CODES=0,1,...,63` at tt on a copy of commit aea0d62 whose adjuster netlist was edited to the devices that this schematic netlists to (the same transistors, sizes and nets, compared line by line after netlisting), and at ss and ff on commit 779d202, which holds this schematic:

| Corner | Frequency | Band, fine | Code 0 | Code 32 | Code 63 | Largest step | Smallest step |
|---|---|---|---|---|---|---|---|
| tt | 3.999 GHz | 40, 64 | 37.47 % | 50.18 % | 63.14 % | 0.482 % (61 to 62) | 0.322 % |
| tt | 1.998 GHz | 11, 66 | 37.22 % | 49.67 % | 62.42 % | 0.471 % (61 to 62) | 0.331 % |
| ss | 4.000 GHz | 63, 19 | 37.28 % | 49.93 % | 63.04 % | 0.470 % (61 to 62) | 0.291 % |
| ss | 2.002 GHz | 29, 66 | 36.92 % | 49.49 % | 62.57 % | 0.477 % (61 to 62) | 0.318 % |
| ff | 3.997 GHz | 19, 68 | 37.22 % | 50.03 % | 63.18 % | 0.499 % (62 to 63) | 0.350 % |
| ff | 1.998 GHz | 0, 66 | 36.74 % | 49.39 % | 62.03 % | 0.473 % (62 to 63) | 0.325 % |

![Duty at clk_tile against the duty code at tt](../dcc_adjust_tt.png)

The figure shows the tt run (`doc/plots/dcc_adjust.py` draws it from the bench's `curves.json`). The range is met everywhere: code 0 gives 36.7 to 37.5 % and code 63 gives 62.0 to 63.2 %. Every step rises, and the steps lie between 0.29 and 0.50 %: the slope is lowest near code 31 and highest at the top codes, and at ff, 4.0 GHz the step from 62 to 63 is 0.499 %, at the limit, with no margin left there.

### Three attempts

| Attempt | What | Where it stood |
|---|---|---|
| 1 | NOR and NAND gates ahead of a separate interpolator | 34.9 to 65.0 % with steps of up to 0.66 % at 4.0 GHz at tt, but 1.35 % a code between codes 33 and 48 at 2.0 GHz, because a node slow enough to interpolate edges T/5 = 100 ps apart cannot also settle within the 75 ps that 4.0 GHz leaves between them (scratch runs of `benchlib/dutycurve.py`, seven codes each) |
| 2 | the slices on one node, no load, 25 and 42 fixed units | largest steps 0.72 / 1.04 % at 4.0 / 2.0 GHz at tt, 0.59 / 0.86 % at ss and 0.82 / 1.23 % at ff, and 38.40 % (tt) and 38.97 % (ss) at code 0 at 4.0 GHz: the steps peak where the crossing jumps from one ring edge to the other (the `dcc_curve` bench at commits 4ed82a8 and 1a742ff, every code at tt, 29 codes at ss and ff) |
| 3 | an integrating load on `mix`, switched by the band lines | this section |

The third attempt was sized in scratch runs of the `dcc_curve` bench on copies of commit aea0d62 with the adjuster's netlist edited, each on the even codes and 63 at both frequencies, so the steps below are means of two codes:

| Load on `mix` | Fixed units | Corner | 4.0 GHz: code 0, 32, 63; largest mean step | 2.0 GHz: code 0, 32, 63; largest mean step |
|---|---|---|---|---|
| none | 25, 42 | tt | 38.40, 51.22, 66.69 %; 0.70 % | 36.36, 50.52, 66.77 %; 0.99 % |
| ideal 30 fF | 25, 42 | tt | 39.15, 50.98, 64.38 %; 0.47 % | 36.87, 50.43, 65.63 %; 0.69 % |
| ideal 60 fF | 25, 42 | tt | 39.38, 50.76, 62.90 %; 0.42 % | 37.51, 50.42, 64.56 %; 0.55 % |
| ideal 120 fF | 25, 42 | tt | 37.72, 50.15, 62.51 %; 0.44 % | 38.44, 50.27, 62.72 %; 0.44 % |
| ideal capacitors, 58 fF and one a band line (9 to 99 fF) | 22, 39 | tt | 35.39, 49.89, 64.35 %; 0.53 % | 37.33, 49.89, 62.42 %; 0.46 % |
| the same | 22, 39 | ss | 36.31, 49.69, 63.00 %; 0.48 % | 33.72, 48.51, 63.02 %; 0.54 % |
| the same | 22, 39 | ff | 38.16, 50.72, 63.44 %; 0.46 % | 38.18, 50.44, 62.86 %; 0.45 % |
| gate loads, fixed and one a band line | 22, 39 | tt | 36.73, 50.00, 63.49 %; 0.52 % | 37.84, 49.72, 62.00 %; 0.46 % |
| the same | 22, 39 | ss | 38.38, 50.42, 63.07 %; 0.45 % | 37.15, 49.28, 61.67 %; 0.46 % |
| the same | 22, 39 | ff | 35.55, 49.63, 64.32 %; 0.56 % | 38.18, 49.96, 62.15 %; 0.45 % |
| gate loads with the three low-band loads | 21, 38 | tt | 38.45, 50.69, 63.40 %; 0.47 % | 38.13, 50.16, 62.71 %; 0.46 % |
| the same | 21, 38 | ss | 38.18, 50.45, 63.33 %; 0.46 % | 37.78, 49.99, 62.88 %; 0.46 % |
| the same | 21, 38 | ff | 38.25, 50.53, 63.39 %; 0.49 % | 37.76, 49.88, 62.31 %; 0.47 % |

A fixed load of 120 fF was enough at tt at both frequencies, but the time constant that a fixed load gives falls as a share of the period by 4.4 to 1 from band 0 to band 63, so no one value serves every band at every corner. Ideal capacitors switched by the band lines also carry the passives' spread of ±20 % (1.2 at ss, 0.8 at ff), which on top of the 1.67 to 1 of one load a line left the node too fast at ff, 4.0 GHz and too slow at ss, 2.0 GHz. Gate loads follow the ring's own load instead, and the three low-band loads brought the spread of load times drive to 1.18 to 1, after which every corner and frequency gave nearly the same curve; the last step took units from the fixed NAND slice to widen the span and lower its centre, which brought code 0 under 38 % everywhere.

## Spine driver and slews

The driver's last stage is as large as a spine repeater, so the first segment is driven as the others are. The worst 20 to 80 % slew at each repeater input over the measured windows was:

| Corner | rep1_in | rep2_in | rep3_in | rep4_in |
|---|---|---|---|---|
| tt | 14.6 ps | 15.5 ps | 15.6 ps | 16.3 ps |
| ss | 19.7 ps | 21.2 ps | 21.3 ps | 22.1 ps |
| ff | 11.5 ps | 12.0 ps | 12.0 ps | 12.4 ps |

Each is the larger of the two frequencies in the `dcc_curve` run of the adjuster as built at that corner. Every input stays under 30 ps at ss, where the old 40/32-fin output buffer gave 89 ps at rep1_in (the design review, Review of the first build, B1).

## CPU time

A run of 4 codes (59 periods) took 160 CPU-seconds at 4.0 GHz and 145 CPU-seconds at 2.0 GHz at tt, one ngspice process each, in two runs of `benchlib/dutycurve.py` on codes 31 to 34 with the second attempt (band 39, fine 64 at 4.0 GHz and band 10, fine 60 at 2.0 GHz). The time step is limited to 1/200 of the period, so a period costs about the same at either frequency. With the adjuster as built, the `dcc_curve` bench took 65.7, 63.3 and 67.0 CPU-minutes at tt, ss and ff for every code, each including its code search (load average 5 to 10).

## The DCO with the adjuster

The adjuster loads ring4 and ring1 and the driver draws from the DCO's supply, so the oscillator's rows were run again with the second attempt, every duty line at code 32, through `signoff sim signoff/pll.toml dco --corner C` and `signoff sim signoff/pll.toml droop --corner tt` (transistors, schematic). The figures before come from the clean-clone sign-off of commit ed456a2, with the old output buffer on ring5:

| Figure | Corner | Before | With the adjuster | Limit |
|---|---|---|---|---|
| `dco.fmax_ghz` | ss | 4.335 GHz | 4.226 GHz | at least 4.0 (budget 4.3) |
| `dco.fmin_ghz` | ff | 1.825 GHz | 1.779 GHz | at most 2.0 (budget 1.9) |
| `dco.overlap_pct` | ss, ff | 87.29, 81.77 % | 86.97, 81.17 % | at least 10 |
| `dco.cpu_minutes` | ss, ff | 15.0, 6.2 min | 21.1, 11.8 min | |
| `droop.stretch_pct` | tt | 13.34 % | 12.99 % | at least 6 |
| `droop.sensitivity` | tt | | 1.94 | |

The ring is about 2.5 % slower at ss, so fmax now lies below its 4.3 GHz budget, though above the 4.0 GHz row. The dco bench was not run at tt and the droop bench not at ss or ff.

The adjuster as built puts less load on the ring through `mix` than the second attempt did: the code survey at tt gave 5.575 GHz at band 63, mid fine code, against 5.553 GHz. In the whole sign-off of commit 779d202 (transistors, schematic), the dco bench gave fmax 4.243 GHz at ss and fmin 1.786 GHz at ff, band overlaps of 85.1 / 87.0 / 81.4 % at tt / ss / ff, and the droop bench a stretch of 13.61 / 11.92 / 11.37 %.

## The spine bench with the adjuster as built

`signoff sim signoff/pll.toml spine --corner ss` on the schematics of this commit, before it was committed (transistors, every transistor mismatched, 10 seeds) settled the search on codes 26 to 39 at 4.0 GHz and 30 to 37 at 2.0 GHz. The duty at `clk_tile` spread from 44.08 to 55.33 % at code 32 and from 49.32 to 50.26 % at the settled codes (sigma 0.31 % at 4.0 GHz, 0.24 % at 2.0 GHz); the bench's `duty_low_pct` of 48.95 % and `duty_high_pct` of 50.80 % met their rows. It took 45.0 CPU-minutes.

In the whole sign-off of commit 779d202 the spine bench gave `duty_low` 48.87 / 48.95 / 48.84 % and `duty_high` 50.63 / 50.80 / 50.58 % at tt / ss / ff, against 47 and 53 %; before correction (code 32) the seeds spread from 44.08 to 55.33 %, and the settled codes from 26 to 39.

## Against the targets

For the adjuster as built:

| Target | Met | Where it stands |
|---|---|---|
| larger code gives a higher duty, monotonic | yes | every step rises, every code at every corner and frequency |
| code 32 near 50 % | yes | 49.39 to 50.18 % |
| at least ±12 % (38 to 62 %) at 2.0 and 4.0 GHz | yes | 36.74 to 37.47 % at code 0, 62.03 to 63.18 % at code 63 |
| steps of at most 0.5 % | yes | 0.470 to 0.499 %, the largest at ff, 4.0 GHz from code 62 to 63 |
| repeater input slews under 30 ps at ss | yes | 22.1 ps at most |
| fmax at ss at least 4.0 GHz, fmin at ff at most 2.0 GHz | yes | 4.243 and 1.786 GHz in the whole sign-off of commit 779d202 |
| droop stretch at least 6 % | yes | 13.61 / 11.92 / 11.37 % at tt / ss / ff in that sign-off |

The steepest steps lie at the top codes at every corner; at ff, 4.0 GHz the last one is 0.499 %, so the limit is met there without margin, and a mismatch draw or a wire load may take it past 0.5 %. No mismatch run of the curve has been made.
