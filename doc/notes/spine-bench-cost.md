# Spine bench cost

The spine bench judges `duty_low` and `duty_high` on transistors. A code survey finds the DCO's band and fine code for 4.0 and 2.0 GHz. At each mismatch seed the bench runs the detector's threshold at 4.0 GHz and, at both frequencies, an open run of the DCO, adjuster, driver, spine and tile load at duty code 32, read over the whole periods after 10 settled ones (at least 8). A nominal curve (duty against code, one transient at each frequency) is moved by each seed's offset at code 32, and the logic's search on that curve gives the seed's code. A final run at that code gives the seed's corrected duty.

Its share of CI is 12 %. In the last whole sign-off it took 27.4 / 26.0 / 25.6 CPU-minutes at tt / ss / ff with every bench running at once, 14.1 % of the run, so it had to lose at least a fifth of its CPU time at every corner.

## Where the time goes

One run of the bench before this change (`signoff sim signoff/pll.toml spine --corner tt` at commit 0e860ec, transistors, two ngspice runs at a time, `rusage all` added to each deck for the counts) took 21.88 CPU-minutes:

| Runs | Count | Time points | Newton iterations | CPU |
|---|---|---|---|---|
| code survey and fine codes | 2 | 12 600 | 38 176 | 62 s |
| nominal curves at 4.0 and 2.0 GHz, seven codes each | 2 | 29 514 | 102 389 | 185 s |
| detector thresholds | 10 | 214 629 | 594 237 | 152 s |
| open runs at 4.0 GHz | 10 | 20 498 | 76 175 | 162 s |
| open runs at 2.0 GHz | 10 | 40 785 | 134 513 | 354 s |
| final runs at 4.0 GHz | 9 | 18 449 | 68 639 | 140 s |
| final runs at 2.0 GHz | 10 | 40 786 | 134 700 | 257 s |

Every chain run takes exactly one point per largest time step (100 a period at 4.0 GHz, 200 at 2.0 GHz), so its cost is its length in periods. A detector iteration costs about a tenth of a chain iteration, because a detector run holds 46 devices against about 420.

Every seed's code hangs on runs whose answer sits very close to a decision. At 2.0 GHz at tt, seed 6 reads 50.126 % at code 32 against a threshold of 50.123 %, and at ff seed 6 reads 50.106 % against 50.102 %. The duty of single periods in a chain run also wanders by up to 0.05 % with the phase of the time steps against the edges, so any change to an open run, a detector run or the survey moves such a seed. Those runs are therefore left exactly as they were, and the savings come from the nominal curves and the final runs, which decide no code themselves or only through small interpolations.

## What was changed

| Setting | Before | Now | Reason |
|---|---|---|---|
| Codes of the nominal curve | 32, 0, 16, 24, 40, 48, 63 (98 periods) | 32, 24, 40 (46 periods), and the whole curve in a second run at a frequency where some seed's search passes codes 24 to 40 | every seed so far has settled between 26 and 39. Within 24 to 40 the search reads only those three codes, and the answer at trials 16 and 48 follows from the duty rising with the code. |
| Start of a final run | from the ring's `.ic`, 0.8 + 10 settled periods before the 8 measured ones, 20.3 periods in all | from the node voltages at the end of the seed's open run (after its 10 settled and 9 measured periods at code 32), with the duty lines at the new code, then 3 periods of wait and 8 measured, about 12 periods in all | the chain is already settled at code 32. The adjuster settles within one period of a code step, and the nominal curve waits 3 periods after each of its steps. |

The open runs, the detector runs and the survey are the same decks as before. An open run now also writes its node voltages at its last point, and the bench keeps those of the last point only. The device-internal nodes of BSIM-CMG (drain and self-heating nodes) take no initial condition, so they start from zero, as in every run before. The end of a final run is set from its open run's measured period and phase: it stops half a period after the last measured rising edge at the spine input is due, which at ss and 4.0 GHz left at least 0.24 of a period after the tile's last measured edge.

## What was not changed, and why

- Every chain run keeps 2.5 ps at 2.0 GHz. A 4 ps step moved seed 6's duty across its threshold in an open run (see Why 2.0 GHz keeps 2.5 ps). Final runs at 3.125 ps were tried with the other changes: at ff they moved seed 5's corrected duty at 2.0 GHz by 0.048 % and seed 6's by 0.031 %, against 0.014 % or less at 4.0 GHz, where the step was unchanged, so the faster edges at ff need the finer step.
- No chain run was shortened at its end. One seed ran 3.6 % slow at 2.0 GHz, which uses most of the spare 1.5 periods of an open run.
- The detector runs keep their length. The last flip of `dcc_high` came at 72.5 ns of 88 ns at tt, and the threshold's line fit needs 4 ns after it, which leaves too little to cut safely at the slow corner.
- Reordering the curve's first codes (for example 32, 16, 24, 40) keeps no code's value exact either, because the phase of the time steps in each slot moves with the slot's start.

## Checking the change

The bench before is commit 0e860ec, whose spine bench is that of commit 8b1da97 below. The checks ran through `signoff sim signoff/pll.toml spine --corner C` on transistors (schematic netlists), seeds 1 to 10, with `rusage all` added to each deck's control block for the time points and iterations and no other change. A bench that ran one ngspice run at a time had `WORKERS` set to 1 in a copy. Three forms of the new bench were run:

| Form | Final runs | Nominal curve | Runs |
|---|---|---|---|
| A, an uncommitted copy | restored start, 13.5 periods, 3.125 ps at 2.0 GHz | 32, 24, 40 | tt (two ngspice runs at a time), ss (one at a time, beside the bench before) |
| B, commit 9b0091b | restored start, end set from the open run, 3.125 ps at 2.0 GHz | 32, 24, 40 | ff (one at a time, beside the bench before) |
| C, commit 509c395, the bench now (a later commit only clips the first-edge estimate to one period, which changes none of these runs) | restored start, end set from the open run, 2.5 ps at both frequencies | 32, 24, 40 | ss and ff through `make spine-seeds` (seeds 1 to 20), tt at commit 264b6a8 (10 seeds, two at a time) |

The open runs, detector runs and survey are the same decks in every form, and every one of them repeated its threshold and its duty at code 32 to the last printed digit at every corner. The curve's reads at codes 24 and 40 moved by 0.0032 % or less at tt and ss and by up to 0.014 % at ff (code 24 at 4.0 GHz), because the slot before code 24 is now code 32 and its time steps fall differently. A searched code between two read ones takes at most that share of the move, and the smallest margin of a searched code at tt was 0.019 % (seed 8 at 4.0 GHz, code 28). No seed's settled code moved at any corner in any form.

At ff, seed 8 at 4.0 GHz, whose code moved from 29 to 30 with the round before, stays at code 30. Its open run and threshold are the same decks, and the search reads code 30 as three quarters of the curve's duty at code 32 and a quarter of that at code 24, so the curve's move of 0.014 % at code 24 moves that read by 0.004 %, well inside the 0.02 % between its duty at code 30 and its threshold.

The corrected duties of form A at tt and ss and form B at ff moved by 0.017 %, 0.013 % and 0.048 % at most. At ff the two largest moves were at 2.0 GHz (seed 5 by -0.048 %, seed 6 by +0.031 %), where only form B's coarser step differs from the 4.0 GHz runs, whose largest move was 0.014 %. Form C therefore keeps 2.5 ps, and its corrected duties are in the tables below.

At tt, form C against the bench before (largest difference 0.008 %):

| Frequency | Seed | Threshold | Duty at code 32 | Code, before and now | Corrected duty, before and now | Difference |
|---|---|---|---|---|---|---|
| 4.0 GHz | 1 | 50.021 % | 51.277 % | 28, 28 | 49.989, 49.986 % | -0.003 % |
| 4.0 GHz | 2 | 50.101 % | 51.373 % | 28, 28 | 49.494, 49.498 % | +0.004 % |
| 4.0 GHz | 3 | 50.084 % | 48.236 % | 36, 36 | 49.730, 49.737 % | +0.007 % |
| 4.0 GHz | 4 | 50.087 % | 47.907 % | 37, 37 | 49.902, 49.902 % | +0.000 % |
| 4.0 GHz | 5 | 50.069 % | 49.577 % | 33, 33 | 49.969, 49.972 % | +0.003 % |
| 4.0 GHz | 6 | 50.123 % | 50.136 % | 31, 31 | 49.880, 49.880 % | +0.000 % |
| 4.0 GHz | 7 | 50.071 % | 48.687 % | 35, 35 | 49.864, 49.861 % | -0.003 % |
| 4.0 GHz | 8 | 50.156 % | 51.675 % | 27, 27 | 49.446, 49.449 % | +0.003 % |
| 4.0 GHz | 9 | 50.068 % | 52.052 % | 26, 26 | 49.087, 49.087 % | +0.000 % |
| 4.0 GHz | 10 | 50.102 % | 49.944 % | 32, 32 | 49.944, 49.944 % | +0.000 % |
| 2.0 GHz | 1 | 50.021 % | 50.949 % | 29, 29 | 50.022, 50.023 % | +0.001 % |
| 2.0 GHz | 2 | 50.101 % | 50.158 % | 31, 31 | 49.384, 49.385 % | +0.001 % |
| 2.0 GHz | 3 | 50.084 % | 48.258 % | 36, 36 | 49.692, 49.692 % | +0.000 % |
| 2.0 GHz | 4 | 50.087 % | 48.424 % | 36, 36 | 49.965, 49.966 % | +0.001 % |
| 2.0 GHz | 5 | 50.069 % | 49.300 % | 34, 34 | 49.993, 49.994 % | +0.001 % |
| 2.0 GHz | 6 | 50.123 % | 50.126 % | 31, 31 | 49.872, 49.864 % | -0.008 % |
| 2.0 GHz | 7 | 50.071 % | 48.284 % | 36, 36 | 49.748, 49.747 % | -0.001 % |
| 2.0 GHz | 8 | 50.156 % | 50.702 % | 30, 30 | 49.633, 49.632 % | -0.001 % |
| 2.0 GHz | 9 | 50.068 % | 50.583 % | 30, 30 | 49.225, 49.226 % | +0.001 % |
| 2.0 GHz | 10 | 50.102 % | 49.041 % | 34, 34 | 49.785, 49.786 % | +0.001 % |

At ss, form C (seeds 1 to 10 of its 20-seed run) against the bench before (largest difference 0.004 %):

| Frequency | Seed | Threshold | Duty at code 32 | Code, before and now | Corrected duty, before and now | Difference |
|---|---|---|---|---|---|---|
| 4.0 GHz | 1 | 50.072 % | 51.461 % | 28, 28 | 50.244, 50.247 % | +0.003 % |
| 4.0 GHz | 2 | 50.099 % | 50.903 % | 29, 29 | 49.405, 49.407 % | +0.002 % |
| 4.0 GHz | 3 | 50.126 % | 47.128 % | 39, 39 | 49.901, 49.905 % | +0.004 % |
| 4.0 GHz | 4 | 50.132 % | 47.168 % | 39, 39 | 50.056, 50.057 % | +0.001 % |
| 4.0 GHz | 5 | 50.103 % | 49.143 % | 34, 34 | 49.909, 49.913 % | +0.004 % |
| 4.0 GHz | 6 | 50.162 % | 49.358 % | 34, 34 | 50.145, 50.149 % | +0.004 % |
| 4.0 GHz | 7 | 50.072 % | 47.864 % | 37, 37 | 49.876, 49.879 % | +0.003 % |
| 4.0 GHz | 8 | 50.209 % | 51.593 % | 28, 28 | 49.691, 49.694 % | +0.003 % |
| 4.0 GHz | 9 | 50.072 % | 52.224 % | 26, 26 | 49.301, 49.304 % | +0.003 % |
| 4.0 GHz | 10 | 50.116 % | 50.074 % | 32, 32 | 50.074, 50.074 % | +0.000 % |
| 2.0 GHz | 1 | 50.072 % | 50.670 % | 30, 30 | 50.172, 50.174 % | +0.002 % |
| 2.0 GHz | 2 | 50.099 % | 49.930 % | 32, 32 | 49.930, 49.930 % | +0.000 % |
| 2.0 GHz | 3 | 50.126 % | 47.950 % | 37, 37 | 49.839, 49.839 % | +0.000 % |
| 2.0 GHz | 4 | 50.132 % | 47.971 % | 37, 37 | 49.926, 49.928 % | +0.002 % |
| 2.0 GHz | 5 | 50.103 % | 48.953 % | 35, 35 | 50.056, 50.057 % | +0.001 % |
| 2.0 GHz | 6 | 50.162 % | 49.324 % | 34, 34 | 50.085, 50.087 % | +0.002 % |
| 2.0 GHz | 7 | 50.072 % | 48.110 % | 37, 37 | 49.983, 49.984 % | +0.001 % |
| 2.0 GHz | 8 | 50.209 % | 50.455 % | 31, 31 | 49.812, 49.814 % | +0.002 % |
| 2.0 GHz | 9 | 50.072 % | 50.622 % | 30, 30 | 49.335, 49.337 % | +0.002 % |
| 2.0 GHz | 10 | 50.116 % | 49.340 % | 34, 34 | 50.100, 50.101 % | +0.001 % |

At ff, form C (seeds 1 to 10 of its 20-seed run) against the bench before (largest difference 0.018 %):

| Frequency | Seed | Threshold | Duty at code 32 | Code, before and now | Corrected duty, before and now | Difference |
|---|---|---|---|---|---|---|
| 4.0 GHz | 1 | 50.006 % | 51.313 % | 28, 28 | 49.890, 49.889 % | -0.001 % |
| 4.0 GHz | 2 | 50.126 % | 50.327 % | 31, 31 | 49.551, 49.549 % | -0.002 % |
| 4.0 GHz | 3 | 50.084 % | 48.702 % | 35, 35 | 49.892, 49.904 % | +0.012 % |
| 4.0 GHz | 4 | 50.096 % | 48.280 % | 36, 36 | 49.892, 49.878 % | -0.014 % |
| 4.0 GHz | 5 | 50.066 % | 49.897 % | 32, 32 | 49.897, 49.897 % | +0.000 % |
| 4.0 GHz | 6 | 50.102 % | 50.256 % | 31, 31 | 49.899, 49.904 % | +0.005 % |
| 4.0 GHz | 7 | 50.099 % | 48.649 % | 35, 35 | 49.763, 49.763 % | +0.000 % |
| 4.0 GHz | 8 | 50.145 % | 50.872 % | 30, 30 | 49.707, 49.696 % | -0.011 % |
| 4.0 GHz | 9 | 50.091 % | 51.267 % | 28, 28 | 49.076, 49.082 % | +0.006 % |
| 4.0 GHz | 10 | 50.121 % | 49.849 % | 32, 32 | 49.849, 49.849 % | +0.000 % |
| 2.0 GHz | 1 | 50.006 % | 50.852 % | 29, 29 | 49.836, 49.837 % | +0.001 % |
| 2.0 GHz | 2 | 50.126 % | 49.587 % | 33, 33 | 49.963, 49.966 % | +0.003 % |
| 2.0 GHz | 3 | 50.084 % | 47.905 % | 37, 37 | 49.745, 49.728 % | -0.017 % |
| 2.0 GHz | 4 | 50.096 % | 48.203 % | 37, 37 | 50.097, 50.100 % | +0.003 % |
| 2.0 GHz | 5 | 50.066 % | 49.349 % | 33, 33 | 49.702, 49.699 % | -0.003 % |
| 2.0 GHz | 6 | 50.102 % | 50.106 % | 31, 31 | 49.763, 49.745 % | -0.018 % |
| 2.0 GHz | 7 | 50.099 % | 48.244 % | 36, 36 | 49.741, 49.738 % | -0.003 % |
| 2.0 GHz | 8 | 50.145 % | 49.785 % | 32, 32 | 49.785, 49.785 % | +0.000 % |
| 2.0 GHz | 9 | 50.091 % | 50.464 % | 30, 30 | 49.046, 49.047 % | +0.001 % |
| 2.0 GHz | 10 | 50.121 % | 48.642 % | 35, 35 | 49.743, 49.737 % | -0.006 % |

## CPU time

`cpu_minutes` as the bench printed it, on transistors (schematic), seeds 1 to 10. The machine was shared with other simulations throughout, and the same deck took from 0.75 to 1.2 times as long from one run to another, so the table also gives a measure that the load cannot move: the Newton iterations of every chain deck (all of which carry the same devices) plus those of the detector runs, each weighted by its cost against a chain iteration in the same run (0.08 to 0.10).

| Corner | Bench before | Bench now | Cut in CPU time | Cut in weighted iterations |
|---|---|---|---|---|
| tt | 21.88 min (two ngspice runs at a time) | 14.57 min, form A, and 13.66 min, form C (both two at a time, later and under less load) | 33 %, 38 % | 22.1 % (form A), 22.3 % (form C) |
| ss | 18.88 min (one at a time) | 15.25 min, form A (one at a time, beside the bench before) | 19.2 % | 21.2 % (form A), 21.5 % (form C) |
| ff | 20.42 min (one at a time) | 15.09 min, form B (one at a time, beside the bench before) | 26.1 % | 24.1 % (form B), 22.2 % (form C) |

Form C was not run beside the bench before. At ss and ff its weighted iterations come from seeds 1 to 10 of its 20-seed runs, with the survey and the curves, which are the same decks as in a 10-seed run. Its final runs are shorter than form A's (about 12 periods against 13.5) and, at 2.0 GHz, finer (2.5 ps against 3.125 ps), which leaves its cost within a percent of form A's. At ss, where form A's printed cut fell just short of a fifth beside the bench before, form C cuts 21.5 % by iterations.

In seeds 1 to 10 of form C's run at ss, the survey and fine codes took 10 % of the analysis time, the nominal curves 10 %, the detector runs 14 %, the open runs 43 % and the final runs 23 %. The first three kinds, 67 % of the bench, decide the seeds' codes and are unchanged, so a further cut of a fifth would have to come from them.

The bench as merged (form C) then ran once at ss and ff with `signoff sim signoff/pll.toml spine --corner C` on commit 836e7b7 (transistors, 10 seeds, beside the rejection bench and each other, load average about 6): 13.0 CPU-minutes at ss with `duty_low_pct` 48.933 % and `duty_high_pct` 50.793 %, and 14.0 at ff with 48.917 % and 50.559 %, within 0.005 % of the bench before at both corners.

## 20 seeds at ss and ff

`make spine-seeds CORNER=ss` at commit 509c395 (transistors, schematic netlists, seeds 1 to 20, two ngspice runs at a time, `rusage all` added to each deck) took 22.35 CPU-minutes and gave `duty_low_pct` = 48.864 % and `duty_high_pct` = 50.959 %. Every seed's search stayed within codes 24 to 40, so the whole curve was not read. Settled codes of seeds 11 to 20 were 29, 29, 35, 33, 30, 31, 35, 26, 28, 31 at 4.0 GHz and 32, 34, 32, 33, 31, 32, 37, 28, 32, 33 at 2.0 GHz.

| Figure | ss 4.0 GHz | ss 2.0 GHz |
|---|---|---|
| duty at code 32, mean and sigma | 50.031 %, 1.543 % | 49.549 %, 0.965 % |
| detector threshold, mean and sigma | 50.115 %, 0.039 % | 50.115 %, 0.039 % |
| settled codes | 26 to 39 | 28 to 37 |
| corrected duty, mean and sigma | 49.911 %, 0.349 % | 49.933 %, 0.174 % |
| corrected duty, lowest and highest seed | 49.304 %, 50.591 % | 49.337 %, 50.174 % |

`make spine-seeds CORNER=ff` at commit 509c395 (transistors, schematic netlists, seeds 1 to 20, two ngspice runs at a time, `rusage all` added to each deck) took 25.66 CPU-minutes and gave `duty_low_pct` = 48.796 % and `duty_high_pct` = 50.727 %. Every seed's search stayed within codes 24 to 40, so the whole curve was not read. Settled codes of seeds 11 to 20 were 31, 32, 32, 31, 30, 30, 35, 26, 31, 32 at 4.0 GHz and 31, 35, 32, 32, 30, 33, 35, 30, 33, 34 at 2.0 GHz.

| Figure | ff 4.0 GHz | ff 2.0 GHz |
|---|---|---|
| duty at code 32, mean and sigma | 50.085 %, 0.945 % | 49.487 %, 0.884 % |
| detector threshold, mean and sigma | 50.087 %, 0.037 % | 50.087 %, 0.037 % |
| settled codes | 26 to 36 | 29 to 37 |
| corrected duty, mean and sigma | 49.761 %, 0.322 % | 49.827 %, 0.246 % |
| corrected duty, lowest and highest seed | 49.082 %, 50.649 % | 49.047 %, 50.363 % |

## The round before

Commit 8b1da97 cut the bench from 26.5 to about 20 CPU-minutes a corner. It set the largest step of every chain run and nominal curve at 4.0 GHz to 2.5 ps (100 steps a period, 1.25 ps before), dropped curve codes 8 and 56, kept the open run of a seed that settles at code 32 as its final run, and added `SPINE_SEEDS` and `make spine-seeds`. Every seed's corrected duty moved by 0.034 % or less, except seed 8 at 4.0 GHz at ff, whose code moved from 29 to 30 and its corrected duty from 49.317 to 49.707 %, because its duty at code 30 lies only 0.02 % from its threshold. Either code is a correct outcome of the search for such a seed.

`make spine-seeds CORNER=tt` on that bench (commit 5da0b92) took 35.06 CPU-minutes and gave `duty_low_pct` = 48.675 % and `duty_high_pct` = 50.948 %. Settled codes ran from 26 to 37 at 4.0 GHz and from 29 to 36 at 2.0 GHz, and seeds 1 to 10 repeated the 10-seed run exactly.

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
