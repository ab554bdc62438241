# Cost of the dco, tdc_sweep and div benches

Each of these benches may take 4 % of the whole CI run's 560 CPU-minutes, which is 7.5 CPU-minutes a corner on this machine. The dco bench at ss and tt and the tdc_sweep bench at ss were over that or within 10 % of it, so their transient runs now take longer time steps where the waveforms allow. The div bench kept within its share at every corner and was not changed.

Every figure below comes from transistors (schematic netlists, no layout), with `signoff sim signoff/pll.toml BENCH --corner CORNER --out build/signoff/...`, one bench at one corner at a time. Each bench ran two ngspice processes side by side beside other simulations (load average 8 to 10 on 8 cores), so a CPU figure can move by 10 % from run to run. The old runs are of commit 45c949f.

## DCO bench

The bench runs the two end codes (band 63 with the fine bank off, band 0 with it on) with their real loads, and every band at both fine ends in two sweeps with the divider inputs' 1 fF in place of the divider. Every run took 1 ps steps, and 98 % of the time points of the runs at ss and tt sat at that limit, so the step limit and not the error control set the cost.

The end codes still run with 1 ps steps, because `fmax_ghz` at ss is judged against 4.0 GHz with 6 % of margin. They now run first, and the band sweep takes its largest step from the measured fmax: 50 steps a cycle of a code 1.05 times faster than fmax (4.49 ps at ss, 2.89 ps at tt, 1.93 ps at ff). The 5 % covers the sweep's lighter load, which moved the end codes' frequencies by at most 0.12 % in the old runs. The bench fails if any code of the sweep ran faster than the step allows. `fmin_ghz` and `fmax_ghz` therefore do not move at all, and `overlap_pct` and the other figures come from the sweep. For a study you can set the steps a cycle with `DCO_STEPS_PER_CYCLE` in the environment.

| Corner | Commit | Step of the sweep | `fmin_ghz` | `fmax_ghz` | `overlap_pct` | CPU | Elapsed |
|---|---|---|---|---|---|---|---|
| ss | 45c949f | 1 ps | 0.65378 | 4.2432 | 87.019 | 13.97 min | 7.7 min |
| ss | bad1f6b | 4.489 ps | 0.65378 | 4.2432 | 87.012 | 5.24 min | 3.6 min |
| tt | 45c949f | 1 ps | 1.0891 | 6.5854 | 85.112 | 7.68 min | 4.3 min |
| tt | bad1f6b | 2.892 ps | 1.0891 | 6.5854 | 85.122 | 6.15 min | 3.8 min |
| ff | 45c949f | 1 ps | 1.7864 | 9.885 | 81.353 | 6.37 min | 3.5 min |
| ff | bad1f6b | 1.930 ps | 1.7864 | 9.885 | 81.346 | 6.16 min | 3.5 min |

`overlap_pct` moved by 0.008 %, 0.012 % and 0.009 % (relative) at ss, tt and ff, within the 0.3 % allowed. Across the 128 codes of the sweep, each frequency moved by at most 0.17 % (ss), 0.13 % (tt) and 0.13 % (ff), most of it a common shift of -0.04 to -0.07 %, and each code's power by at most 1.2 %. The sweep's top code at ss ran at 4.2379 GHz with the longer step against 4.2423 GHz with 1 ps steps, so even had the end codes taken the longer step, fmax at ss would have moved by 4 MHz against a margin of 243 MHz.

The other figures, old and new:

| Corner | `spacing_max_pct` | `spacing_4ghz_pct` | `fine_range_pct` | `power_4ghz_mw` | `load_shift_pct` |
|---|---|---|---|---|---|
| ss | 5.5893 / 5.5887 | 1.2562 / 1.2492 | 35.997 / 35.970 | 2.6717 / 2.6686 | 0.021 / 0.125 |
| tt | 5.4826 / 5.4853 | 1.7044 / 1.6992 | 31.619 / 31.559 | 3.3185 / 3.3115 | 0.047 / 0.151 |
| ff | 5.3753 / 5.3688 | 2.6174 / 2.6334 | 25.537 / 25.524 | 3.945 / 3.9426 | 0.120 / 0.143 |

`load_shift_pct` compares the end run with the sweep, so it now also holds the sweep's own step error of about 0.1 %.

The saving is smaller at tt and ff than at ss, where the codes are slowest (0.65 to 4.24 GHz) and the step is longest. At tt the sweep's time points fell from 37,000 to 15,000 a run, but each point cost about twice as much, so the sweeps' CPU time fell by only about a fifth. The band step cannot give fewer clock edges a code: three ticks are one to settle and one whole measured cycle.

The loop bench's solver setting was tried as well and not taken. Both sweep decks of the tt run above (commit bad1f6b), copied with `.option method=trap xtrtol=7` in place of `method=trap` and run with ngspice directly, took 97 and 94 CPU-seconds, against about 172 s each of elapsed time for the same decks in the bench. But in the even-band deck the DCO was running band 32 with the fine bank on at 23.886 ns, where the sequencer should have held band 30, so the bench's code check would have failed the run.

## TDC sweep bench

The bench calibrates the ring (one run, and a second at the stretched period at ss and tt), then runs two sweeps of 12 Start instants each side by side, all with 1 ps steps. The calibrations keep 1 ps, so the sweep's period, Tin and sample spacing are exactly as before. The sweeps now take a largest step of one sixteenth of the faster measured state time (2.72 ps at ss). For a study you can set the steps a state time with `TDC_SWEEP_STEPS_PER_STATE`.

| Corner | Commit | Sweep step | `max_error_codes` | Pass | `mean_error_codes` | `max_gap_ps` | CPU | Elapsed |
|---|---|---|---|---|---|---|---|---|
| ss | 45c949f | 1 ps | 0.66224 | yes | -0.0094 | 91.7 | 9.33 min | 5.8 min |
| ss | 4750f6b | 2.715 ps | 0.66876 | yes | -0.0021 | 99.6 | 3.92 min | 2.7 min |
| tt | 45c949f | 1 ps | 0.5368 | yes | -0.0329 | 65.4 | 6.53 min | 4.2 min |
| tt | 4750f6b | 2.066 ps | 0.53853 | yes | -0.0320 | 63.4 | 4.29 min | 2.9 min |
| ff | 45c949f | 1 ps | 0.53704 | yes | -0.1608 | 41.3 | 5.38 min | 3.0 min |
| ff | 4750f6b | 1.613 ps | 0.53636 | yes | -0.1597 | 43.7 | 5.28 min | 3.5 min |

`max_error_codes` moved by 0.0065 codes at ss, 0.0017 at tt and 0.0007 at ff, within the 0.05 allowed, and passed at every corner as before. Every decoded difference D of both sweeps was the same as with 1 ps steps at ss and tt. At ff the last two instants of the first sweep swapped their codes (12, 11 became 11, 12), as an instant that lies near a code boundary can. The counters missed no turn in any run, and `tst_ps` moved by at most 0.022 ps.

The cut saved 58 % of the CPU time at ss and 34 % at tt. At ff, where the step limit only rises from 1 to 1.61 ps, it saved 2 %, which is less than the spread between runs.

## Divider bench

The div bench was measured at every corner and left as it is, since it keeps below 6.75 CPU-minutes everywhere.

| Corner | Commit | `count_errors` | `div4_errors` | `max_input_ghz` | `delay_ps` | CPU | Elapsed |
|---|---|---|---|---|---|---|---|
| ss | 45c949f | 0 | 0 | 8.64 | 51.334 | 5.03 min | 3.0 min |
| tt | 45c949f | 0 | 0 | 12.48 | 35.398 | 4.54 min | 2.7 min |
| ff | 45c949f | 0 | 0 | 16.96 | 25.425 | 3.89 min | 2.3 min |
