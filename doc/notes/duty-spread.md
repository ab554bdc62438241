# Duty spread at clk_tile by block

Before correction the duty at `clk_tile` spreads by 1.93 % (one sigma) at tt, 3.47 % at ss and 1.36 % at ff under threshold mismatch, as in the design review, finding B1. Two stages carry most of it: the DCO's spine output buffer and the first spine repeater. Together they hold 80 % of the variance at tt, 87 % at ss and 70 % at ff, while the ring and the other three repeaters share the rest.

## How the study works

`benches/duty_spread.py` switches the threshold mismatch on for one block at a time and reads the duty at `clk_tile` for each. You run it at one corner with

```
make duty-spread CORNER=tt
```

which calls `signoff sim benches/long_sweeps.toml duty_spread --corner tt`. The product's cells and levels are not changed. The study writes a copy of the leaf netlist in which every subcircuit of its block table takes its own parameter `mc_block` (default 0) in place of `mc_on`, and copies of `spice/dco.sp` and `spice/spine.sp` in which each listed instance passes its block's switch (`mc_ring`, `mc_spine_buffer`, `mc_repeater1` and so on). Everything else in the deck runs with `mc_on=0`, so the DCO's divider buffer carries no mismatch in any run.

The DCO runs at the band and fine code that the spine bench's search finds for 4.0 GHz at the corner, with the spine bench's loads and deck body. The duty at `clk_tile` is read by the spine bench's measurement over 8 periods after 10 settled ones. Each of the 20 seeds (1 to 20) is run once for every block alone and once with all blocks on, after one run without mismatch.

Every transistor evaluates its random draw whether its switch is on or off, so a seed gives each block the same offsets in every deck. The study therefore compares, seed by seed, the duty shift with all blocks on against the sum of the single-block shifts. This checks that the shifts add, which the root-sum-square alone cannot show over 20 seeds because the chance correlations between the blocks' draws are far from zero.

To add a block, such as the duty-cycle adjuster once it is built, add one row to `BLOCKS` that names its subcircuit, the SPICE level that holds it and its instances. A level that the deck does not include fails the study.

## Results

Every figure below comes from transistors (schematic netlists, no layout), 20 seeds at 4.0 GHz, in these runs:

| Corner | Run | DCO code | CPU time | Elapsed |
|---|---|---|---|---|
| tt | `signoff sim benches/long_sweeps.toml duty_spread --corner tt` at commit 912f22a | band 39, fine 65 (4.001 GHz without mismatch) | 72.4 min | 37.5 min |
| ss | the same at ss, commit 8d4649f | band 63, fine 26 (3.994 GHz without mismatch) | 84.8 min | 44.3 min |
| ff | the same at ff, commit 8d4649f | band 18, fine 66 (3.998 GHz without mismatch) | 80.1 min | 41.2 min |

Each ran with two ngspice processes side by side on a machine with a load average of 5 to 12 from other work. Commit 8d4649f only adds the printed sigma of the summed single shifts. For tt that figure was computed from the per-seed lines of the same run's log.

Sigma of duty at `clk_tile`, with each block's share of the summed variance of the single blocks:

| Block | Subcircuit and instances | tt | ss | ff | Share, tt / ss / ff |
|---|---|---|---|---|---|
| Ring | `dco_stage`, `xstage1` to `xstage5` | 0.561 % | 0.779 % | 0.543 % | 10 / 6 / 20 % |
| Spine buffer | `dco_outbuf`, `xspine_buffer` | 1.219 % | 2.379 % | 0.801 % | 48 / 56 / 45 % |
| Repeater 1 | `spine_rep`, `xrep1` | 0.994 % | 1.761 % | 0.608 % | 32 / 31 / 26 % |
| Repeater 2 | `spine_rep`, `xrep2` | 0.346 % | 0.579 % | 0.227 % | 4 / 3 / 4 % |
| Repeater 3 | `spine_rep`, `xrep3` | 0.285 % | 0.436 % | 0.197 % | 3 / 2 / 3 % |
| Repeater 4 | `spine_rep`, `xrep4` | 0.300 % | 0.446 % | 0.211 % | 3 / 2 / 3 % |
| Root-sum-square of the single blocks | | 1.755 % | 3.177 % | 1.200 % | |
| Sum of the single shifts, seed by seed | | 1.919 % | 3.447 % | 1.368 % | |
| All blocks on | | 1.926 % | 3.475 % | 1.362 % | |

| Figure | tt | ss | ff |
|---|---|---|---|
| Duty at `clk_tile` without mismatch | 50.46 % | 47.76 % | 50.99 % |
| Duty at `clk_in` (the spine buffer's output) without mismatch | 49.37 % | 46.32 % | 50.20 % |
| All blocks on: mean, lowest and highest seed | 50.83 %, 47.07 %, 53.73 % | 48.39 %, 41.50 %, 54.34 % | 51.11 %, 47.68 %, 53.22 % |
| All blocks on: mean - 3 sigma and mean + 3 sigma | 45.05 %, 56.60 % | 37.96 %, 58.81 % | 47.02 %, 55.20 % |
| Shift with all blocks on less the sum of single shifts | 0.040 % rms, 0.119 % at most | 0.092 % rms, 0.213 % at most | 0.024 % rms, 0.084 % at most |
| Sigma at `clk_in` with all blocks on | 1.34 % | 2.48 % | 1.00 % |

The shifts add to within 0.1 % rms, so the blocks' effects are linear at these offsets. The root-sum-square lies 9 to 12 % below the sigma with all blocks on only through chance correlations between the blocks' draws over 20 seeds. Note that a sigma from 20 seeds is itself uncertain by about 16 % (one sigma), so shares that differ by a few percent are not told apart.

## What dominates

The spine buffer and repeater 1 are the two stages with slow input edges. Without mismatch the 20 to 80 % slew at the input of repeater 1 is 51 ps at tt and 84 ps at ss, because the buffer's 40/32-fin output stage drives the first segment and the 512 fins of that repeater. The inputs of repeaters 2 to 4 see 16 to 20 ps at tt and 22 to 31 ps at ss (slews from the runs without mismatch above). At ff the first repeater's input slews 34 ps against 12 to 14 ps, and the two stages still hold 70 %. A threshold offset moves the rising and the falling crossing of a slow edge in opposite directions, so a stage's duty error grows with its input slew. The buffer's spread appears almost entirely at `clk_in` already (1.14 % of its 1.22 % at tt), while repeater 1 leaves `clk_in` unchanged.

Note that the corners draw every transistor's threshold offset with the same sigma (`vth_sigma`, 15 mV) whatever its fin count. In this study a wider device therefore does not match better, and only faster edges lower a stage's share.

The ring adds 0.54 to 0.78 %, which is its largest share at ff (20 %), where the spine's edges are fastest. Its mismatch also moves the frequency by 0.9 to 1.4 % (one sigma) at the fixed code, which the loop would take out but this study does not.

## What it means for the corrector

The architecture asks the adjuster for at least ±12 % of the period at 2.0 and 4.0 GHz. It sits between the spine buffer and the first wire segment and its detector reads `clk_tile`, so it corrects the error of every block in the table. At 4.0 GHz the correction needed to bring the 3-sigma bounds with all blocks on to 50 % is:

| Corner | Needed to raise the low bound | Needed to lower the high bound |
|---|---|---|
| tt | +4.95 % | -6.60 % |
| ss | +12.04 % | -8.81 % |
| ff | +2.98 % | -5.20 % |

At tt and ff the range is about twice what the spread needs. At ss the low bound alone uses all of the +12 %, because a systematic error of about -2 % (47.76 % without mismatch, 48.39 % as the mean of the seeds) adds to 3 sigma of 10.4 %. Nothing is then left for the adjuster's own mismatch, its 0.5 % steps or the detector's residual, so the range at ss does not hold with margin on the present driver chain.

The tapered driver chain of the architecture (every repeater input under 30 ps at ss) acts on exactly the two stages that dominate. As arithmetic on the table, not a run: if the spine buffer and repeater 1 each spread as repeater 2 does at ss (0.58 %), the root-sum-square at ss would fall from 3.18 % to about 1.4 %, and the ss low bound would need about +6.5 % instead of +12 % (with the duty without mismatch as the mean). The study should be run again with the tapered chain and with the adjuster's own row.

## On the chain with the corrector

Run again on the chain as built, with the adjuster at code 32 and its tapered driver in place of the spine buffer: `signoff sim benches/long_sweeps.toml duty_spread --corner tt` and `--corner ss` at commit b217d85 with four ngspice runs at a time (transistors, schematic netlists, 20 seeds at 4.0 GHz, no correction: every seed at code 32). Sigma of duty at `clk_tile`, with each block's share of the summed variance of the single blocks:

| Block | Subcircuit and instances | tt | ss | Share, tt / ss |
|---|---|---|---|---|
| Ring | `dco_stage`, `xstage1` to `xstage5` | 0.455 % | 0.370 % | 20 / 9 % |
| Adjuster | `dcc_adjust`, `xadjust` | 0.622 % | 0.672 % | 37 / 29 % |
| Spine driver | `spine_driver`, `xdriver` | 0.298 % | 0.428 % | 9 / 12 % |
| Repeater 1 | `spine_rep`, `xrep1` | 0.284 % | 0.423 % | 8 / 11 % |
| Repeater 2 | `spine_rep`, `xrep2` | 0.285 % | 0.429 % | 8 / 12 % |
| Repeater 3 | `spine_rep`, `xrep3` | 0.304 % | 0.460 % | 9 / 14 % |
| Repeater 4 | `spine_rep`, `xrep4` | 0.318 % | 0.468 % | 10 / 14 % |
| Root-sum-square of the single blocks | | 1.019 % | 1.251 % | |
| Sum of the single shifts, seed by seed | | 1.224 % | 1.540 % | |
| All blocks on | | 1.228 % | 1.547 % | |

Run details, as the bench printed them: tt nominal clk_in 50.16 clk_tile 50.18 all mean 50.38 sigma clk_in all 0.82 sup rms 0.013 max 0.027 code ('40', '64') cpu 161.376; ss nominal clk_in 49.91 clk_tile 49.92 all mean 50.04 sigma clk_in all 0.89 sup rms 0.015 max 0.041 code ('63', '19') cpu 161.776.

These are the spreads before correction. The corrector reads `clk_tile` and corrects the error of every block in the table; corrected by the search, the spine bench's sigma over 10 seeds at ss was 0.31 % at 4.0 GHz and 0.24 % at 2.0 GHz.

## What was not run

- 2.0 GHz. At 2.0 GHz the spine stages' time offsets give about half the duty error, but the range asked of the adjuster is also a share of the period.
- Mismatch in the DCO's divider buffer, which loads `ring5` beside the spine buffer.
- The adjuster and the detector, which are not built yet.

## The chain with the corrector

The runs above took the chain as it stood before the corrector, with the DCO's 40/32-fin spine buffer on ring5. The adjuster and its tapered driver have since replaced that buffer, and the block table now names them (`adjuster`, the `dcc_adjust` instance `xadjust`, and `driver`, the `spine_driver` instance `xdriver`) in its place. The study has not been run on the new chain yet, so the adjuster's and the driver's shares are not measured; `signoff/pending` lists it. The spine bench does measure the whole chain with every transistor mismatched, before and after correction (`open_duty_low_pct`, `open_duty_high_pct` and the duty rows).
