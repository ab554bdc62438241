# Spine bench cost

The spine bench judges `duty_low` and `duty_high` on transistors. At each of its mismatch seeds it runs the detector's threshold at 4.0 GHz, then the DCO, adjuster, driver, spine and tile load at 4.0 and 2.0 GHz, once at duty code 32 and once at the code that the logic's search settles on. Every chain run is read over the whole periods after 10 settled ones (at least 8). A code survey and two nominal curves (duty against code, one transient each) come first, and each seed's curve is the nominal curve moved by that seed's own offset at code 32.

In the whole sign-off of commit 4f1e095 the bench took 51.6 / 50.7 / 53.7 CPU-minutes at tt / ss / ff on a machine about 2.3 times slower than the present one. Its share of CI is 12 %, about 22 CPU-minutes a corner here.

## What was changed

| Setting | Before | Now | Reason |
|---|---|---|---|
| Largest time step of the chain runs and nominal curves | 1/200 of the period (1.25 ps at 4.0 GHz, 2.5 ps at 2.0 GHz) | 2.5 ps at both (`STEPS_PER_PERIOD` in the bench: 100 a period at 4.0 GHz, 200 at 2.0 GHz) | the spine's edges take as long at either frequency, so the step is set against the edges, not the period |
| Codes of the nominal curves | 32, 0, 8, 16, 24, 40, 48, 56, 63 | 32, 0, 16, 24, 40, 48, 63 | every seed settles between codes 16 and 48, where every code the search visits is still read or interpolated between read codes 8 apart |
| Final run of a seed that settles at code 32 | run again | the seed's open run at code 32 is kept | it is the same deck |
| Seeds | 1 to 10 | 1 to `SPINE_SEEDS` (default 10) | a recorded run outside CI takes 20 |

The settling and measured periods are unchanged. `benchlib/dutycurve.py` keeps 200 steps a period for the `dcc_curve` and `duty_spread` studies and takes a step count from its caller.

To run the bench on 20 seeds, type `make spine-seeds CORNER=tt`, which is `SPINE_SEEDS=20 signoff sim signoff/pll.toml spine --corner tt`. A count that is not a whole number of two or more fails the bench before any run.

## Why 2.0 GHz keeps 2.5 ps

A first try ran 100 steps a period at both frequencies (5 ps at 2.0 GHz). At 4.0 GHz every seed's corrected duty stayed within 0.032 % of the bench before, but at 2.0 GHz the duty at the same code moved by up to 0.103 %. Resampling the 2.5 ps output of that seed (seed 5) at 5 ps moved its duty by only 0.008 %, so the error is in the simulation, not in reading the crossings. The same decks at 4 ps (125 steps a period) still moved by up to 0.048 %.

Duty at `clk_tile` at 2.0 GHz, tt, by largest time step (transistors, schematic, same seed and code in each row):

| Seed | Code 32: 2.5 ps | 5 ps | 4 ps | Settled code | At that code: 2.5 ps | 5 ps | 4 ps |
|---|---|---|---|---|---|---|---|
| 1 | 50.949 % | 50.925 % | 50.944 % | 29 | 50.022 % | 49.984 % | 50.011 % |
| 2 | 50.158 % | 50.108 % | 50.150 % | 31 | 49.384 % | 49.365 % | 49.376 % |
| 3 | 48.258 % | 48.247 % | 48.257 % | 36 | 49.692 % | not run | not run |
| 4 | 48.424 % | 48.400 % | 48.422 % | 36 | 49.965 % | 49.958 % | 49.967 % |
| 5 | 49.300 % | 49.250 % | 49.272 % | 34 | 49.993 % | 49.890 % | 49.965 % |
| 6 | 50.126 % | 50.143 % | 50.109 % | 31 | 49.872 % | 49.850 % | 49.846 % |
| 7 | 48.284 % | 48.257 % | 48.273 % | 36 | 49.748 % | 49.697 % | 49.736 % |
| 8 | 50.702 % | 50.708 % | 50.688 % | 30 | 49.633 % | 49.624 % | 49.585 % |
| 9 | 50.583 % | 50.540 % | 50.563 % | 30 | 49.225 % | 49.182 % | 49.230 % |
| 10 | 49.041 % | 49.005 % | 49.021 % | 34 | 49.785 % | 49.720 % | 49.756 % |

The 2.5 ps column is the bench before the change (`signoff sim signoff/pll.toml spine --corner tt` at commit 45c949f, with two ngspice runs at a time). The 5 ps column is the first try through the same command, on an uncommitted copy of the bench with 100 steps a period at both frequencies and seven curve codes. The 4 ps column reran the 5 ps decks with only the step changed, one at a time, outside the sign-off. The 5 ps run of seed 3 settled at code 37, so its code-36 deck was not run at 5 or 4 ps.

A seed can also change its code at any step. At 2.0 GHz seed 6 reads 50.126 % at code 32 against a threshold of 50.123 %, so 4 ps (50.109 %) would move it from code 31 to 32, and 5 ps moved seed 3 from code 36 to 37 (its duty at code 37 lies 0.03 % above its threshold). A step of 2.5 ps at 2.0 GHz runs the same decks as before, so those codes cannot move.

## Codes of the nominal curve

Dropping codes 8 and 56 leaves the curve rising at every read code. At those two codes, interpolation between their neighbours misses the read duty by 0.10 to 0.15 % at tt and 0.04 to 0.11 % at ss, which matters only to a seed settling below code 16 or above code 48. Settled codes ran from 26 to 37 at tt and 26 to 39 at ss. Dropping codes 24 and 40 as well was tried on the runs before the change (same seeds, thresholds and offsets, the curve interpolated from five codes): at tt no code moved, but at ss three seeds moved by one code, so the curve keeps seven codes.

## Comparison with the bench before the change

Both benches ran through `signoff sim signoff/pll.toml spine --corner C` on transistors (schematic netlists) with seeds 1 to 10: the bench before at commit 45c949f, the bench now at commit 8b1da97. The detector's threshold runs are unchanged, so every seed's threshold is the same in both. At 2.0 GHz the chain runs' decks are the same as before, and every seed's duty and code repeat to the last digit. At 4.0 GHz the coarser step lowers every seed's duty by 0.001 to 0.032 %, and no seed changes its code at tt or ss.

| Figure | tt before | tt now | ss before | ss now |
|---|---|---|---|---|
| `duty_low_pct` | 48.867 % | 48.842 % | 48.948 % | 48.930 % |
| `duty_high_pct` | 50.632 % | 50.619 % | 50.796 % | 50.790 % |
| largest difference of a seed's corrected duty | | 0.032 % | | 0.020 % |

At tt:

| Frequency | Seed | Threshold | Duty at code 32, before and now | Code, before and now | Corrected duty, before and now | Difference |
|---|---|---|---|---|---|---|
| 4.0 GHz | 1 | 50.021 % | 51.311, 51.277 % | 28, 28 | 50.018, 49.989 % | -0.029 % |
| 4.0 GHz | 2 | 50.101 % | 51.386, 51.373 % | 28, 28 | 49.500, 49.494 % | -0.006 % |
| 4.0 GHz | 3 | 50.084 % | 48.246, 48.236 % | 36, 36 | 49.744, 49.730 % | -0.014 % |
| 4.0 GHz | 4 | 50.087 % | 47.920, 47.907 % | 37, 37 | 49.914, 49.902 % | -0.012 % |
| 4.0 GHz | 5 | 50.069 % | 49.604, 49.577 % | 33, 33 | 49.991, 49.969 % | -0.022 % |
| 4.0 GHz | 6 | 50.123 % | 50.150, 50.136 % | 31, 31 | 49.896, 49.880 % | -0.016 % |
| 4.0 GHz | 7 | 50.071 % | 48.713, 48.687 % | 35, 35 | 49.875, 49.864 % | -0.011 % |
| 4.0 GHz | 8 | 50.156 % | 51.703, 51.675 % | 27, 27 | 49.472, 49.446 % | -0.026 % |
| 4.0 GHz | 9 | 50.068 % | 52.081, 52.052 % | 26, 26 | 49.119, 49.087 % | -0.032 % |
| 4.0 GHz | 10 | 50.102 % | 49.969, 49.944 % | 32, 32 | 49.969, 49.944 % | -0.025 % |
| 2.0 GHz | 1 | 50.021 % | 50.949, 50.949 % | 29, 29 | 50.022, 50.022 % | +0.000 % |
| 2.0 GHz | 2 | 50.101 % | 50.158, 50.158 % | 31, 31 | 49.384, 49.384 % | +0.000 % |
| 2.0 GHz | 3 | 50.084 % | 48.258, 48.258 % | 36, 36 | 49.692, 49.692 % | +0.000 % |
| 2.0 GHz | 4 | 50.087 % | 48.424, 48.424 % | 36, 36 | 49.965, 49.965 % | +0.000 % |
| 2.0 GHz | 5 | 50.069 % | 49.300, 49.300 % | 34, 34 | 49.993, 49.993 % | +0.000 % |
| 2.0 GHz | 6 | 50.123 % | 50.126, 50.126 % | 31, 31 | 49.872, 49.872 % | +0.000 % |
| 2.0 GHz | 7 | 50.071 % | 48.284, 48.284 % | 36, 36 | 49.748, 49.748 % | +0.000 % |
| 2.0 GHz | 8 | 50.156 % | 50.702, 50.702 % | 30, 30 | 49.633, 49.633 % | +0.000 % |
| 2.0 GHz | 9 | 50.068 % | 50.583, 50.583 % | 30, 30 | 49.225, 49.225 % | +0.000 % |
| 2.0 GHz | 10 | 50.102 % | 49.041, 49.041 % | 34, 34 | 49.785, 49.785 % | +0.000 % |

At ss:

| Frequency | Seed | Threshold | Duty at code 32, before and now | Code, before and now | Corrected duty, before and now | Difference |
|---|---|---|---|---|---|---|
| 4.0 GHz | 1 | 50.072 % | 51.479, 51.461 % | 28, 28 | 50.262, 50.244 % | -0.018 % |
| 4.0 GHz | 2 | 50.099 % | 50.917, 50.903 % | 29, 29 | 49.419, 49.405 % | -0.014 % |
| 4.0 GHz | 3 | 50.126 % | 47.129, 47.128 % | 39, 39 | 49.902, 49.901 % | -0.001 % |
| 4.0 GHz | 4 | 50.132 % | 47.174, 47.168 % | 39, 39 | 50.061, 50.056 % | -0.005 % |
| 4.0 GHz | 5 | 50.103 % | 49.157, 49.143 % | 34, 34 | 49.922, 49.909 % | -0.013 % |
| 4.0 GHz | 6 | 50.162 % | 49.368, 49.358 % | 34, 34 | 50.154, 50.145 % | -0.009 % |
| 4.0 GHz | 7 | 50.072 % | 47.869, 47.864 % | 37, 37 | 49.881, 49.876 % | -0.005 % |
| 4.0 GHz | 8 | 50.209 % | 51.607, 51.593 % | 28, 28 | 49.706, 49.691 % | -0.015 % |
| 4.0 GHz | 9 | 50.072 % | 52.242, 52.224 % | 26, 26 | 49.321, 49.301 % | -0.020 % |
| 4.0 GHz | 10 | 50.116 % | 50.088, 50.074 % | 32, 32 | 50.088, 50.074 % | -0.014 % |
| 2.0 GHz | 1 | 50.072 % | 50.670, 50.670 % | 30, 30 | 50.172, 50.172 % | +0.000 % |
| 2.0 GHz | 2 | 50.099 % | 49.930, 49.930 % | 32, 32 | 49.930, 49.930 % | +0.000 % |
| 2.0 GHz | 3 | 50.126 % | 47.950, 47.950 % | 37, 37 | 49.839, 49.839 % | +0.000 % |
| 2.0 GHz | 4 | 50.132 % | 47.971, 47.971 % | 37, 37 | 49.926, 49.926 % | +0.000 % |
| 2.0 GHz | 5 | 50.103 % | 48.953, 48.953 % | 35, 35 | 50.056, 50.056 % | +0.000 % |
| 2.0 GHz | 6 | 50.162 % | 49.324, 49.324 % | 34, 34 | 50.085, 50.085 % | +0.000 % |
| 2.0 GHz | 7 | 50.072 % | 48.110, 48.110 % | 37, 37 | 49.983, 49.983 % | +0.000 % |
| 2.0 GHz | 8 | 50.209 % | 50.455, 50.455 % | 31, 31 | 49.812, 49.812 % | +0.000 % |
| 2.0 GHz | 9 | 50.072 % | 50.622, 50.622 % | 30, 30 | 49.335, 49.335 % | +0.000 % |
| 2.0 GHz | 10 | 50.116 % | 49.340, 49.340 % | 34, 34 | 50.100, 50.100 % | +0.000 % |

## Figures at every corner

`signoff sim signoff/pll.toml spine --corner C` at commit 8b1da97, transistors (schematic netlists), seeds 1 to 10:

| Corner | `duty_low_pct` | `duty_high_pct` | Settled codes at 4.0 GHz, seeds 1 to 10 | Settled codes at 2.0 GHz, seeds 1 to 10 |
|---|---|---|---|---|
| tt | 48.842 % | 50.619 % | 28, 28, 36, 37, 33, 31, 35, 27, 26, 32 | 29, 31, 36, 36, 34, 31, 36, 30, 30, 34 |
| ss | 48.930 % | 50.790 % | 28, 29, 39, 39, 34, 34, 37, 28, 26, 32 | 30, 32, 37, 37, 35, 34, 37, 31, 30, 34 |
| ff | 48.922 % | 50.562 % | 28, 31, 35, 36, 32, 31, 35, 30, 28, 32 | 29, 33, 37, 37, 33, 31, 36, 32, 30, 35 |

At ff the bench before (commit 45c949f, two ngspice runs at a time, 25.17 CPU-minutes) gave 48.842 % and 50.580 %, as in the whole sign-off of 4f1e095. Every seed at 2.0 GHz repeated exactly, and the other nine seeds at 4.0 GHz agreed within 0.034 %. Seed 8 at 4.0 GHz moved from code 29 to 30 and its corrected duty from 49.317 to 49.707 %: its duty at code 30 lies only 0.02 % from its threshold, and the coarser step moved it across. That seed raised `duty_low_pct` by 0.081 %, beyond the 0.05 % that the comparison allows, so the check does not hold at ff. The bench is not wrong in either run, because a threshold that close to a code's duty makes either code a correct outcome of the search, but a step change at 4.0 GHz can move such a seed at any corner.

| Frequency | Seed | Threshold | Duty at code 32, before and now | Code, before and now | Corrected duty, before and now | Difference |
|---|---|---|---|---|---|---|
| 4.0 GHz | 1 | 50.006 % | 51.328, 51.313 % | 28, 28 | 49.924, 49.890 % | -0.034 % |
| 4.0 GHz | 2 | 50.126 % | 50.345, 50.327 % | 31, 31 | 49.544, 49.551 % | +0.007 % |
| 4.0 GHz | 3 | 50.084 % | 48.705, 48.702 % | 35, 35 | 49.878, 49.892 % | +0.014 % |
| 4.0 GHz | 4 | 50.096 % | 48.290, 48.280 % | 36, 36 | 49.864, 49.892 % | +0.028 % |
| 4.0 GHz | 5 | 50.066 % | 49.925, 49.897 % | 32, 32 | 49.925, 49.897 % | -0.028 % |
| 4.0 GHz | 6 | 50.102 % | 50.221, 50.256 % | 31, 31 | 49.907, 49.899 % | -0.008 % |
| 4.0 GHz | 7 | 50.099 % | 48.640, 48.649 % | 35, 35 | 49.766, 49.763 % | -0.003 % |
| 4.0 GHz | 8 | 50.145 % | 50.899, 50.872 % | 29, 30 | 49.317, 49.707 % | +0.390 % |
| 4.0 GHz | 9 | 50.091 % | 51.291, 51.267 % | 28, 28 | 49.109, 49.076 % | -0.033 % |
| 4.0 GHz | 10 | 50.121 % | 49.872, 49.849 % | 32, 32 | 49.872, 49.849 % | -0.023 % |
| 2.0 GHz | 1 | 50.006 % | 50.852, 50.852 % | 29, 29 | 49.836, 49.836 % | +0.000 % |
| 2.0 GHz | 2 | 50.126 % | 49.587, 49.587 % | 33, 33 | 49.963, 49.963 % | +0.000 % |
| 2.0 GHz | 3 | 50.084 % | 47.905, 47.905 % | 37, 37 | 49.745, 49.745 % | +0.000 % |
| 2.0 GHz | 4 | 50.096 % | 48.203, 48.203 % | 37, 37 | 50.097, 50.097 % | +0.000 % |
| 2.0 GHz | 5 | 50.066 % | 49.349, 49.349 % | 33, 33 | 49.702, 49.702 % | +0.000 % |
| 2.0 GHz | 6 | 50.102 % | 50.106, 50.106 % | 31, 31 | 49.763, 49.763 % | +0.000 % |
| 2.0 GHz | 7 | 50.099 % | 48.244, 48.244 % | 36, 36 | 49.741, 49.741 % | +0.000 % |
| 2.0 GHz | 8 | 50.145 % | 49.785, 49.785 % | 32, 32 | 49.785, 49.785 % | +0.000 % |
| 2.0 GHz | 9 | 50.091 % | 50.464, 50.464 % | 30, 30 | 49.046, 49.046 % | +0.000 % |
| 2.0 GHz | 10 | 50.121 % | 48.642, 48.642 % | 35, 35 | 49.743, 49.743 % | +0.000 % |

## CPU time

`cpu_minutes` as the bench printed it, on transistors (schematic), while other simulations kept the machine's load average between 7 and 11:

| Bench | Corner | CPU time | How it ran |
|---|---|---|---|
| before (45c949f) | tt | 26.48 min | two ngspice runs at a time |
| before (45c949f) | ss | 26.40 min | one ngspice run at a time |
| first try, 100 steps a period at both frequencies (not kept) | tt | 17.42 min | two ngspice runs at a time |
| now (8b1da97) | tt | 20.54 min | one ngspice run at a time |
| now (8b1da97) | ss | 19.06 min | one ngspice run at a time |
| now (8b1da97) | ff | 19.63 min | one ngspice run at a time |
| before (45c949f) | ff | 25.17 min | two ngspice runs at a time |

The bench now takes 22 to 28 % less CPU time than before at the same corner under similar load. The bench before took 26.5 CPU-minutes here where 51.6 / 2.3 = 22.4 was expected, so the load adds about a fifth, and on that scale the bench now takes 16 to 17 CPU-minutes a corner. The runs at 2.0 GHz (its curve and its 20 chain runs) now take about half of the bench's time, judged by the run folders' times at tt. They are the largest cost left, and a coarser step there moves seeds' duties and codes (see above).

## 20 seeds

`make spine-seeds CORNER=tt` on the bench of commit 5da0b92 (that of 8b1da97 with one comment changed), transistors (schematic netlists), seeds 1 to 20, two ngspice runs at a time, took 35.06 CPU-minutes. Seeds 1 to 10 repeated the 10-seed run exactly.

| Figure | 4.0 GHz | 2.0 GHz |
|---|---|---|
| duty at code 32, mean and sigma | 50.356 %, 1.224 % | 49.740 %, 0.878 % |
| detector threshold, mean and sigma | 50.086 %, 0.034 % | 50.086 %, 0.034 % |
| settled codes | 26 to 37 | 29 to 36 |
| corrected duty, mean and sigma | 49.811 %, 0.379 % | 49.785 %, 0.322 % |
| corrected duty, lowest and highest seed | 49.087 %, 50.668 % | 48.932 %, 50.481 % |

The bench gave `duty_low_pct` = 48.675 % and `duty_high_pct` = 50.948 %, against 48.842 % and 50.619 % from seeds 1 to 10. Settled codes at 4.0 GHz for seeds 11 to 20 were 29, 29, 34, 31, 28, 30, 34, 27, 28, 31, and at 2.0 GHz 31, 33, 31, 32, 30, 33, 36, 29, 32, 32. Every settled code lies between 16 and 48, where the curve is read every 8 codes.
