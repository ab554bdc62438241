# Duty-cycle adjuster

The adjuster `dcc_adjust` sets the duty of the spine clock by a 6-bit code `duty[5:0]`. It takes two of the ring's own nodes, ring4 and ring1, instead of one buffered clock, so every step it makes is a share of the period at any frequency and corner. Its output drives the spine through a tapered driver, `spine_driver`, and both sit inside the DCO level `spice/dco.sp`, which gains the ports `duty0` to `duty5` after `fine6`. The divider's buffer stays on ring5.

| Port | Direction | Meaning |
|---|---|---|
| `ring4`, `ring1` | in | ring nodes: ring4 is the complement of ring5 advanced by T/10, ring1 the complement of ring5 delayed by T/10 |
| `duty0` .. `duty5` | in | duty code, binary, static between steps; a larger code gives a higher duty |
| `clk_out` | out | adjusted clock into `spine_driver` |
| `vdd`, `vss` | supply | the DCO's supply |

## Why the shift must scale with the period

An adjuster that moves an edge by a fixed time cannot meet the range and the step together. A step of 0.5 % of the period is 1.25 ps at 4.0 GHz, so 63 steps span at most 79 ps, while ±12 % at 2.0 GHz is a span of 120 ps (±60 ps). Slicing one ring node with a skewed inverter does scale with the period, but moving the threshold by a few hundred millivolts moves the duty by only a few percent, far short of ±12 %.

The ring offers edges that are spaced by fixed shares of the period. With ring5 high from 0 to T/2, NOR(ring4, ring1) is high from 0.1 T to 0.4 T, a 30 % clock, and NAND(ring4, ring1) is high from −0.1 T to 0.6 T, a 70 % clock. Both are centred on ring5's high phase, and their edges lie T/5 apart. Mixing the two with a weight w on the 70 % clock gives a duty of 0.3 + 0.4 w where the mixing is linear. Weights from 0.17 to 0.83 in 63 steps would give ±13 % in steps of 0.42 %.

## Structure

The mixing is done by the gates themselves. Every slice of the adjuster is a NOR or a NAND gate of ring4 and ring1, each with an enable transistor at either rail, and every slice drives one node, `mix`. An inverter after `mix` gives `clk_out`. Bit k of the code puts 2^k units on the NAND side when it is set and on the NOR side when it is clear, so the number of units that drive `mix` never changes. Fixed slices of 25 units (NOR) and 42 units (NAND) are always on, so the NAND weight runs from 42/130 = 0.32 at code 0 to 105/130 = 0.81 at code 63, one code being 1/130 of the weight.

Where `mix` crosses mid-supply is set by the ring nodes' own edges, whose slew is a fixed share of the period in a ring, so the curve of duty against code keeps its shape from 2.0 to 4.0 GHz and across the corners to first order. A first version that placed NOR and NAND gates ahead of a separate interpolator failed at 2.0 GHz, because the gates' edges are fast and the interpolator's node has a time constant fixed in picoseconds: in scratch runs of `benchlib/dutycurve.py` at tt on transistors (seven codes each), it gave 34.9 to 65.0 % with steps of up to 0.66 % at 4.0 GHz, but at 2.0 GHz the duty rose by 1.35 % a code between codes 33 and 48, because a node slow enough to interpolate edges T/5 = 100 ps apart cannot also settle within the 75 ps that 4.0 GHz leaves between them.

## Sizes

| Part | Size | Reason |
|---|---|---|
| Slice unit | 1 fin a transistor, RVT, l = 20 nm | the smallest unit; RVT like the ring, so the slices move with the ring's corner |
| Fixed slices | 25 units NOR, 42 units NAND | keep the weight out of the flat end of the curve near the NOR side and centre code 32 near 50 % |
| Code inverters | 1 to 8 fins | static lines, which only have to settle between codes |
| Output inverter | 4 fins | fan-out of 4 into the driver |
| `spine_driver` | 16, 64 and 256 fins, SLVT | taper of 4; the last stage matches a spine repeater, so the first segment sees the same driver as the others |

Each unit puts two fins of gate on each of ring4 and ring1. The 193 units on each node, with the divider buffer alone left on ring5, slow the ring by about 3 %: band 63 at mid fine code gave 5.553 GHz at tt in the code survey of the `dcc_curve` run, against 5.736 GHz in a scratch run of the same survey on the DCO with the old output buffer.

## Results

Every figure below comes from transistors (schematic netlists, no mismatch) in the `dcc_curve` bench (`make dcc-curve`, that is `signoff sim benches/long_sweeps.toml dcc_curve --corner C`). It finds the band and fine code for each frequency as the spine bench does, then runs one transient a frequency of the DCO, adjuster, driver, spine and 50 fF tile load, stepping the duty lines through the codes from sources behind 200 ohm resistors. Each code is read at `clk_tile` over 8 periods, the first code after 10 settled periods from the ring's start and every later one 3 periods after its step. At tt the run took every code. At ss and ff it took 29 codes (`DCC_CODES=0,1,7,8,15,16,17,18,19,20,23,24,31,32,33,39,40,41,42,43,44,45,46,47,48,55,56,62,63`): the ends, the carries of bits 3 to 5 and the two stretches where the tt curve is steepest, so their largest step is the largest of 21 steps between adjacent codes.

| Corner | Frequency | Band, fine | Duty at code 0 | Code 32 | Code 63 | Largest step | Steps that fall |
|---|---|---|---|---|---|---|---|
| tt | 4.009 GHz | 40, 62 | 38.40 % | 51.22 % | 66.69 % | 0.72 % (47 to 48) | none of 63 |
| tt | 2.000 GHz | 11, 64 | 36.36 % | 50.52 % | 66.77 % | 1.04 % (43 to 44) | none of 63 |
| ss | 3.996 GHz | 63, 18 | 38.97 % | 51.05 % | 66.31 % | 0.59 % (47 to 48) | none of 21 |
| ss | 2.002 GHz | 29, 65 | 37.03 % | 50.25 % | 66.78 % | 0.86 % (47 to 48) | none of 21 |
| ff | 3.999 GHz | 19, 65 | 37.51 % | 51.36 % | 66.75 % | 0.82 % (45 to 46) | none of 21 |
| ff | 2.003 GHz | 0, 63 | 35.54 % | 50.88 % | 66.54 % | 1.23 % (42 to 43) | none of 21 |

![Duty at clk_tile against the duty code at tt](../dcc_adjust_tt.png)

The figure shows the tt run (`doc/plots/dcc_adjust.py` draws it from the bench's `curves.json`). The duty rises at every step that was run, at every corner and frequency, code 32 lies within 1.4 % of 50 %, and the top end reaches 66 % everywhere. The low end reaches 38 % at both frequencies only at ff: at 4.0 GHz code 0 gives 38.40 % at tt and 38.97 % at ss, so the range below 50 % is short by up to 1 % there.

The steps miss their limit. The slope of the curve has two peaks, near codes 15 to 20 and 42 to 48 at both frequencies, one for each edge of the clock: at each edge the crossing of `mix` passes from the ramp of one ring node to that of the other as the weight moves through the middle, and between the two ramps the node's own time constant takes over. The peaks are higher at 2.0 GHz, where that fixed time constant is smaller against the period, and higher at ff than at ss. The largest step is 0.59 to 0.82 % at 4.0 GHz and 0.86 to 1.23 % at 2.0 GHz.

## Spine driver and slews

The driver's last stage is as large as a spine repeater, so the first segment is driven as the others are. The worst 20 to 80 % slew at each repeater input over the measured windows was:

| Corner | rep1_in | rep2_in | rep3_in | rep4_in |
|---|---|---|---|---|
| tt | 14.8 ps | 15.6 ps | 15.6 ps | 16.3 ps |
| ss | 19.7 ps | 21.2 ps | 21.3 ps | 22.2 ps |
| ff | 11.5 ps | 12.0 ps | 12.0 ps | 12.5 ps |

Each is the larger of the two frequencies in the `dcc_curve` run at that corner. Every input stays under 30 ps at ss, where the old 40/32-fin output buffer gave 89 ps at rep1_in (the design review, Review of the first build, B1).

## CPU time

A run of 4 codes (59 periods) took 160 CPU-seconds at 4.0 GHz and 145 CPU-seconds at 2.0 GHz at tt, one ngspice process each, in two runs of `benchlib/dutycurve.py` on codes 31 to 34 (band 39, fine 64 at 4.0 GHz and band 10, fine 60 at 2.0 GHz). The time step is limited to 1/200 of the period, so a period costs about the same at either frequency. The `dcc_curve` bench took 63.6 CPU-minutes at tt for every code (839 periods a frequency), and 29.4 and 28.7 CPU-minutes at ss and ff for 29 codes, each including its code search.

## The DCO with the adjuster

The adjuster loads ring4 and ring1 and the driver draws from the DCO's supply, so the oscillator's rows were run again with every duty line at code 32, through `signoff sim signoff/pll.toml dco --corner C` and `signoff sim signoff/pll.toml droop --corner tt` (transistors, schematic). The figures before come from the clean-clone sign-off of commit ed456a2, with the old output buffer on ring5:

| Figure | Corner | Before | With the adjuster | Limit |
|---|---|---|---|---|
| `dco.fmax_ghz` | ss | 4.335 GHz | 4.226 GHz | at least 4.0 (budget 4.3) |
| `dco.fmin_ghz` | ff | 1.825 GHz | 1.779 GHz | at most 2.0 (budget 1.9) |
| `dco.overlap_pct` | ss, ff | 87.29, 81.77 % | 86.97, 81.17 % | at least 10 |
| `dco.cpu_minutes` | ss, ff | 15.0, 6.2 min | 21.1, 11.8 min | |
| `droop.stretch_pct` | tt | 13.34 % | 12.99 % | at least 6 |
| `droop.sensitivity` | tt | | 1.94 | |

The ring is about 2.5 % slower at ss, so fmax now lies below its 4.3 GHz budget, though above the 4.0 GHz row. The dco bench was not run at tt and the droop bench not at ss or ff.

## Against the targets

| Target | Met | Where it stands |
|---|---|---|
| larger code gives a higher duty, monotonic | yes | every step run rises, at every corner and frequency (every code at tt, 21 steps at ss and ff) |
| code 32 near 50 % | yes | 50.25 to 51.36 % |
| at least ±12 % (38 to 62 %) at 2.0 and 4.0 GHz | no | the top end reaches 66.3 % or more everywhere; code 0 gives 38.40 % (tt) and 38.97 % (ss) at 4.0 GHz |
| steps of at most 0.5 % | no | largest step 0.59 to 0.82 % at 4.0 GHz and 0.86 to 1.23 % at 2.0 GHz |
| repeater input slews under 30 ps at ss | yes | 22.2 ps at most |
| fmax at ss at least 4.0 GHz, fmin at ff at most 2.0 GHz | yes | 4.226 and 1.779 GHz |
| droop stretch at least 6 % | yes | 12.99 % at tt |

Moving units of the fixed slices from the NAND side to the NOR side would lower both ends at 4.0 GHz by about 0.3 % a unit (the slope near code 0 at tt), but it would not lower the steps, whose peaks sit where each edge's crossing changes ramps. Lowering them needs a node whose time constant follows the period, for example a capacitor on `mix` switched by the upper band bits, which was not tried.
