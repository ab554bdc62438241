# CPU time

The whole CI run, with every bench at every corner, must finish within 70 minutes on the machine that runs it. A CPU-minute is not the same on every machine (the same commit's whole run took 365 CPU-minutes of benches on one 8-core machine and 657 on another), so each bench's budget is a share of that run rather than a number of minutes: the loop bench 25 %, the spine bench 12 %, the rejection bench 15 %, the model bench 10 %, the planted faults 14 %, and 4 % or less for every other bench. The shares are taken of the run's allowance, 70 minutes times the machine's cores, because they add up to the whole run with the faults and the flow, which are not built yet.

## The last whole run

<!-- cpu: begin -->
Each figure is the `cpu_minutes` that a bench printed in the run of .ci/run in a clean clone of commit 8c8eec0 with an empty HOME on 8 cores, nothing else running (81 minutes, SIGNOFF OPEN), in CPU-minutes (transistor and model runs alike). `python3 doc/cpu_table.py` generated this table from that run's bench logs; do not edit it by hand. The benches took 630.4 CPU-minutes in all. A share is taken of the whole run's allowance, 70 minutes on 8 cores.

| Bench | tt | ss | ff | Total | Share of 560 | Its share | Share of the run's 630.4 |
|---|---|---|---|---|---|---|---|
| `loop` | 71.3 | 67.6 | 83.2 | 222.1 | 39.7 % | 25 % (over) | 35.2 % |
| `spine` | 32.1 | 30.9 | 29.8 | 92.8 | 16.6 % | 12 % (over) | 14.7 % |
| `tdc_psr` | 40.7 | 39.0 | 43.1 | 122.8 | 21.9 % | 15 % (over) | 19.5 % |
| `model` | 24.9 | 24.9 | 25.0 | 74.8 | 13.3 % | 10 % (over) | 11.9 % |
| `dco` | 9.8 | 9.6 | 8.6 | 28.0 | 5.0 % | 4 % (over) | 4.4 % |
| `droop` | 7.6 | 7.0 | 7.6 | 22.2 | 4.0 % | 4 % (within) | 3.5 % |
| `tdc_sweep` | 9.1 | 8.7 | 9.9 | 27.7 | 4.9 % | 4 % (over) | 4.4 % |
| `div` | 8.1 | 9.3 | 6.8 | 24.2 | 4.3 % | 4 % (over) | 3.8 % |
| `logic` | 15.7 |  |  | 15.7 | 2.8 % | 4 % (within) | 2.5 % |
<!-- cpu: end -->

The run took 81 minutes from the start of `.ci/run` to its verdict, with 103 s of pytest (825 passed). That is over the 70 minutes that this machine is allowed, and every bench but `droop` and `logic` is over its share. Every bench at every corner started at once on the machine's 8 cores, the loop bench's runs at a scheduling priority of −5. The loop bench's block measurements took 9.7 / 9.9 / 10.0 CPU-minutes at tt / ss / ff, its settling run 63.3 / 60.6 / 79.6 s of elapsed time a reference cycle, and its ten-cycle transistor run 184.0 / 171.4 / 202.5 s. The run ended SIGNOFF OPEN, open only on the three rows of the logic flow, which is not built yet. All 70 figures of the results table are the same as in the whole run of commit 5240e61.

The machine, not the change, made the run longer. Against the whole run of commit 5240e61 on an earlier machine (36 minutes, 277.1 CPU-minutes), every bench took 2.1 to 2.3 times the CPU time, including benches whose blocks and decks did not change (spine, tdc_psr, model, dco, div, tdc_sweep), and each bench's share of the run moved by at most 0.8 points. On this machine the logic bench of commit 0b49eb3, which precedes the change, took 17.5 CPU-minutes with `python3 -m benches.logic.run` from fresh builds, against 6.8 in that run. A loop of 20 million integer additions in Python took 2.9 CPU-seconds here, on the idle machine, with `vmstat` showing no steal time. Nothing was cut to bring this run within 70 minutes here.

## One-bench runs of the benches as changed

Each bench below was measured with `signoff sim signoff/pll.toml BENCH --corner C`, one bench at one corner, while other simulations ran on the machine (load average 5 to 12), before the whole run above; the first seven rows before the whole run of aa00ba6. Figures and comparisons are in the design notes named.

| Bench | tt | ss | ff | Before the change (tt / ss / ff) | Note |
|---|---|---|---|---|---|
| `loop`, two-run form without the step run, before the duty register bank | 37.2 | 32.6 | 46.1 | block measurements 9.6 / 8.5 / 11.1 alone | `doc/notes/loop-primary-form.md` |
| `tdc_psr`, one ripple period a point | 20.7 | 20.1 | 25.9 | 47.0 at tt with 1 ps steps and 25 cycles | `doc/notes/tdc-psr-ci.md` |
| `spine`, 2.5 ps steps and seven curve codes | 20.5 | 19.1 | 19.6 | 26.5 / 26.4 / 25.2 | `doc/notes/spine-bench-cost.md`; 20 seeds at tt took 35.1 |
| `droop` with the duty step run | 6.5 | 6.4 | 6.4 | 4.1 / 4.8 / 3.6 | `doc/notes/dcc-duty-step.md` |
| `dco`, sweep steps from the measured fmax | 6.2 | 5.2 | 6.2 | 7.7 / 14.0 / 6.4 | `doc/notes/block-bench-cost.md` |
| `tdc_sweep`, sweep steps from the state time | 4.3 | 3.9 | 5.3 | 6.5 / 9.3 / 5.4 | `doc/notes/block-bench-cost.md` |
| `div`, unchanged | 4.5 | 5.0 | 3.9 | | `doc/notes/block-bench-cost.md` |
| `loop` at ff, behavioural duty bank in the settling run and 3 ps settling steps, kit-cell bank in the transistor run | | | 51.3 | 98.1 in the whole run of aa00ba6 | `doc/notes/loop-primary-form.md` |
| `droop` with the single-phase duty bank | 4.0 | 4.1 | 3.9 | 6.5 / 6.4 / 6.4 | `doc/notes/dcc-duty-step.md` |
| `tdc_psr`, 4 ps steps with 1 ps about the turns at 0.95 | 16.3 | 15.1 | 17.6 | 20.7 / 20.1 / 25.9 | `doc/notes/tdc-psr-ci.md` |
| `spine`, three curve codes and final runs from the open run's state | 13.7 | 13.0 | 14.0 | 21.9 / 18.9 / 20.4 | `doc/notes/spine-bench-cost.md`; 20 seeds took 22.4 at ss and 25.7 at ff |
| `loop` with the same buffer on both TDC pins and `tin_offset` | 33.5 | 32.4 | | 34.9 / 32.5 | `doc/notes/tdc-pin-drivers.md` |
| `loop` with the trim in both runs (the mask's new timing, the old sampler) | 33.8 | | | 34.9 | `doc/notes/trim-sample-lead.md` |
| `loop` with the trim and the samples taken after the turn | 35.6 | 31.1 | | 33.8 at tt | `doc/notes/tdc-sample-after-turn.md` |
| `loop`, all of the above merged | 35.1 | | | 34.9 | block measurements 3.9, runs 31.2 |
| `model` with the IRO ring's ISF and `.noise` runs | 10.4 | 10.8 | 12.0 | 8.9 / 8.6 / 9.7 | `doc/notes/model-tdc-noise.md`; the ring's runs alone 2.7 / 2.9 / 2.2 |
| `model` with the DCO's flicker by device | 9.2 | 8.2 | 8.9 | 8.4 / 8.6 / 9.7 | `doc/notes/model-flicker-by-device.md` |
| `model`, both merged | 10.8 | | | 8.9 | |
| `tdc_sweep` with the samples taken after the turn | 3.5 | 3.1 | 3.6 | 3.5 / 3.5 / 4.0 | `doc/notes/tdc-sample-after-turn.md` |
| `tdc_psr` with the pins' buffers and the samples after the turn | 16.5 | | | 18.9 | `doc/notes/tdc-sample-after-turn.md` |
| `logic` with the step-up cases and the trim's late-Stop cases (36 cases, merged) | 6.2 | | | 5.1 | `doc/notes/step-up-lead-pin.md` |
| `tdc_sweep` with the sample delay of IRO-stage replicas and the trial run that corrects Tin | 4.1 | 4.0 | 4.6 | 3.5 / 3.1 / 3.6 | `doc/notes/tdc-sample-delay-replicas.md` |
| `tdc_psr` with the sample delay of IRO-stage replicas | 16.7 | 16.3 | 18.2 | 16.5 at tt | `doc/notes/tdc-sample-delay-replicas.md` |
| `model` with the replica sample delay and the Stop window | 10.5 | 10.9 | 10.6 | 10.8 at tt | `doc/notes/tdc-sample-delay-replicas.md` |
| `loop` with the replica sample delay and the Stop window | 31.3 | 32.1 | 38.1 | 35.1 at tt, 51.3 at ff | `doc/notes/tdc-sample-delay-replicas.md` |
| `loop` with the nominal slope preset from its block measurements, alone on the machine | 52.4 | | | 31.1 at tt in the whole run of 5240e61 on an earlier machine; 71.3 in the whole run of 8c8eec0 on this one | `doc/notes/reset-loop-gains.md` |
| `logic` with the cold starts at N = 8 on the reset gains (44 cases) | 15.5 | | | 17.5 for the 41 cases of 0b49eb3 and 18.3 for these 44, both with `python3 -m benches.logic.run` from fresh builds on the same machine | `doc/notes/reset-loop-gains.md` |

## Earlier measurements

The architecture estimated the CPU time of each bench before any circuit existed. The figures below were measured instead. Those of the closed loop come from the typical corner on an 8-core machine that was running other simulations at the same time (load average 6 to 10), unless a row says otherwise. Each ngspice run uses one core. Times vary with load by up to a factor of two, so treat them as sizes, not limits.

### Closed loop

| Run | Blocks | Simulated | CPU time | Per reference cycle |
|---|---|---|---|---|
| alignment run of the whole loop (`loop` bench, first version) | every block on transistors, logic in Icarus | 7 ns | 240 s | about 140 s |
| 24-cycle lock run of the whole loop (`loop` bench, first version) | every block on transistors, logic in Icarus | 99 ns asked | stopped unfinished after 30.5 min | more than 74 s |
| ten-cycle transistor run (`loop` bench) | every block on transistors, logic in Icarus | 46 ns | about 27 min | about 140 s |
| 24-cycle settling run (`loop` bench, two-run form) | behavioural oscillator and dividers, transistor TDC, spine and kit buffers | 101 ns | 2,671 s elapsed at a load average near 10 | about 105 s elapsed |
| `make loop` at tt, whole bench, on an otherwise idle machine | block measurements, then the settling and ten-cycle transistor runs side by side | 101 ns and 46 ns | 71.7 min user time, 41.6 min elapsed; block measurements 574 s, run one after another before the TDC calibration moved beside the code search | settling run 77 s, transistor run 119 s elapsed |
| 24-cycle behavioural loop | behavioural oscillator, dividers and TDC, kit buffers and spine on transistors | 100 ns | about 10 min | about 25 s |
| `make loop` at tt, whole bench with the step run and the model's replay (load average 4 to 7 from other runs) | block measurements (three TDC runs beside the code search), then the settling, step and ten-cycle transistor runs side by side | 101 ns, 101 ns and 46 ns | 101.5 min user time, 48 min elapsed; block measurements 19.1 min | settling run 55.5 s, step run 56.4 s, transistor run 156.9 s; replay of a run 3 ms |

The settling form's runs got cheaper by two changes, measured on the first 12 ns of the settling run at tt, one ngspice run each: with XSPICE devices in the deck ngspice lowers trtol from 7 to 1, and the 2 ps step limit set nearly every time point (6,343 points in 12 ns). The stock trtol of 7 (`.option xtrtol=7`) took the run from 298 s to 243 s, and a 4 ps limit on top from there to between 180 s (3.5 ps) and 150 s (5 ps). The Stop edges moved by at most 2 ps between these settings, as much as they moved between 2 ps steps with and without the trtol change. Every loop run now takes trtol 7, and the ten-cycle transistor run keeps its 2 ps steps. Note that the mean supply current of the 12 ns stretch moved by 4 % with the trtol change, so the power figure of the transistor run may move by as much.

The whole transistor loop therefore needs about an hour for its 24 cycles at tt, more than the 30 minutes that the specification allows a corner. The `loop` bench uses the specification's two-run form instead: a 24-cycle settling run with the behavioural oscillator and dividers fitted at the corner and the TDC on transistors, and ten cycles on transistors alone. Note that on a loaded machine the settling run itself took 44 minutes elapsed, because it keeps the transistor TDC; the two runs run side by side, so a corner's loop bench takes about an hour of elapsed time.

Most of the time goes into the TDC: its 11-stage ring, 11 sampling flops and two 5-bit turn counters hold about 700 of the loop's 1,300 transistors and switch every state time (33 ps). A BSIM-CMG device costs about 9 us of CPU an iteration here, and a kit cell with its extracted parasitics about twice that.

### Benches in the sign-off

Every bench prints its own CPU time as `cpu_minutes` (the bench and the simulations it waited for).

The whole sign-off of commit 4f1e095, the run of `.ci/run` in a clean clone of commit 4f1e095 with an empty HOME and a read-only copy of the shared documents beside it on 8 cores, took 85.6 minutes from install to verdict and ended SIGNOFF OPEN; nothing else ran on the machine. Its benches' own figures, 657 CPU-minutes in all, which leaves about 40 of the 700 CPU-minutes that CI allows for the install and the 85 s of pytest:

| Bench | tt | ss | ff | Budget a corner (architecture, Benches and figures) |
|---|---|---|---|---|
| `loop` | 95.2 min | 88.8 min | 101.5 min | 90 min |
| `model` | 19.8 min | 18.9 min | 20.0 min | 22 min |
| `dco` | 16.0 min | 26.6 min | 11.7 min | 12 min |
| `droop` | 7.4 min | 8.3 min | 8.0 min | 5 min |
| `spine` | 51.6 min | 50.7 min | 53.7 min | 15 min |
| `tdc_sweep` | 13.0 min | 15.7 min | 12.5 min | 12 min |
| `div` | 9.5 min | 10.9 min | 8.0 min | 9 min |
| `logic` | 9.7 min (no corners) | | | 15 min, no corners |

Only the model and logic benches keep within their budgets at every corner. The spine bench, with 10 seeds and the corrector, takes more than three times its 15 CPU-minutes a corner, the dco bench at ss more than twice its 12, the droop bench half as much again as its 5, and the loop (tt, ff), tdc_sweep (every corner) and div (tt, ss) benches up to a third over theirs in that run. A bench that joins the sign-off from here has to save its own cost elsewhere first.

The whole sign-off before it, of commit 779d202, took 80.5 minutes and ended SIGNOFF FAIL, because the model bench's stage-noise deck failed at ff (`doc/notes/model-noise-singular-node.md`); beside it ran two `dcc_curve` benches at a scheduling priority of 19, which the sign-off's runs left almost no CPU time. Its benches took about 600 CPU-minutes with the model bench at ff stopped after its kick runs: loop 92.8 / 86.6 / 99.4, model 19.2 / 18.5 / none, dco 14.3 / 23.5 / 10.2, droop 6.6 / 7.5 / 7.2, spine 47.9 / 46.8 / 49.8, tdc_sweep 11.6 / 13.7 / 11.3, div 8.9 / 9.1 / 7.5 CPU-minutes at tt / ss / ff, logic 8.5.

The figures below come from an earlier whole sign-off, the run of `.ci/run` in a clean clone of commit ed456a2 with an empty HOME on 8 cores, which took 66 minutes from install to verdict (486 CPU-minutes of user time). The loop bench ran at a scheduling priority of -5, which it asks for itself, and every time-out was doubled (`patience = 2`). The run before it, of commit a8f61ab without the logic bench, took 67 minutes (510 CPU-minutes), and that of 6faf586 74.6 minutes (551 CPU-minutes).

| Bench | tt | ss | ff | Note |
|---|---|---|---|---|
| `loop` | 95.6 min | 89.8 min | 112.3 min | block measurements, then the settling, step and ten-cycle transistor runs side by side; at ff the step run stopped on a time step too small with 4 ps steps and ran again with 3 ps steps, as in the runs before |
| `model` | 18.1 min | 17.4 min | 15.8 min | at most three ngspice runs at a time, and two noiseless model runs of 9,216 cycles for the trim's jitter |
| `dco` | 10.2 min | 15.0 min | 6.2 min | two ngspice runs side by side, 1 ps steps |
| `droop` | 3.8 min | 3.9 min | 3.6 min | four step phases, two at a time |
| `spine` | 9.1 min | 9.7 min | 9.2 min | 20 seeds at 4.0 and 2.0 GHz, two runs at a time |
| `tdc_sweep` | 10.6 min | 12.4 min | 10.2 min | two sweeps of 24 Start instants side by side |
| `div` | 7.7 min | 8.9 min | 6.6 min | every ratio at the corner's test frequency, 4.0 and 2.0 GHz, and faster probes |
| `logic` | 7.7 min (no corners) | | | 27 cases, 6 Verilator builds, three cases side by side; 6.5 minutes elapsed in the sign-off |

The loop runs' time a reference cycle in the run of a8f61ab, elapsed, at tt / ss / ff: settling run 79 / 74 / 82 s, step run 77 / 72 / 112 s (both tries at ff), ten-cycle transistor run 184 / 172 / 197 s.

The sign-off of commit d80611b, without the loop bench's priority, took 66 minutes and failed with no loop figures at ff; there the loop runs were reniced by hand 40 to 50 minutes in, because each came near the 60-minute limit of an ngspice run.

The run before it (commit eb2f505, without the model, step run, TDC sweep and divider benches) took 65 minutes; its loop bench took 85.0 / 73.1 / 100.6 CPU-minutes at tt / ss / ff.

### Benches that joined the sign-off

Measured one bench at one corner at a time with `signoff sim`, while other simulations ran on the machine (load average 4 to 8).

| Bench | tt | ss | ff | Note |
|---|---|---|---|---|
| `tdc_sweep` | 14.6 min (8 min elapsed) | 17.6 min (10 min) | 14.1 min (8 min) | two sweeps of 24 Start instants side by side |
| `div` | 12.1 min (8 min) | 13.5 min (7 min) | 9.8 min (6 min) | every ratio at the corner's test frequency, 4.0 and 2.0 GHz, and faster probes |
| `logic` (no corners) | 11.15 min (4.64 min elapsed) | | | every case of `python3 -m benches.logic.run` as committed after 2e7aef8, 27 cases, 6 Verilator builds of about 33 s of CPU each from an empty build folder, then three cases side by side, on an otherwise idle machine (with two side by side: 9.91 min, 5.09 min elapsed); the loop itself took 1.6 to 4.4 s of CPU for each 20 us of closed loop |
| `logic` with the duty search (no corners) | 12.61 min (7.53 min elapsed) | | | `make logic LOGIC_ARGS="--workers 2"` on the bench as committed in a4ff77f, 31 cases (the four duty cases among them), 7 Verilator builds from an empty build folder, then two cases side by side, while other jobs' simulations ran (load average 5 to 7); the 160 us tracking case took 19.6 s of CPU for its loop, the other cases 0.4 to 7.0 s each; model and RTL, no transistors |

### The spine bench with the duty-cycle corrector

The spine bench now runs, for each of its 10 seeds, a detector threshold run at 4.0 GHz (about 20 CPU-seconds) and two runs of the DCO, adjuster, driver and spine at 4.0 and 2.0 GHz, one at code 32 and one at the settled code (20 periods each, 1/200 of a period a time step), beside a code search and two nominal curves of nine codes. The plan's budget for it is 15 CPU-minutes a corner, which it misses.

| Run | Corner | CPU time | Note |
|---|---|---|---|
| the bench with 2 seeds instead of 20, thresholds at both frequencies, 1 and 2 ps steps | tt | 21.1 min (14.3 min elapsed) | a scratch copy with `SEEDS = range(1, 3)`, three ngspice runs at a time, load average 8 to 11; about 3 CPU-minutes a seed, the rest in the code search and the nominal curves |
| the bench as in the scratch copy, 20 seeds, at tt, ss and ff side by side | tt, ss, ff | not finished | `signoff sim signoff/pll.toml spine --corner tt,ss,ff` at commit 4c0435f's bench, nine ngspice runs beside the model bench and two other studies (load average 11 to 16); every corner was stopped by its 60-minute time-out with 22 to 27 of its 40 final runs done. The bench now takes each seed's threshold once (at 4.0 GHz) and 1/200 of a period as its time step, and has a time-out of 60 minutes (120 in a whole sign-off) |
| the whole `.ci/run` of commit 26329ae with the 20-seed bench, in a clean clone | tt, ss, ff | not finished | every spine bench ran three ngspice runs beside the loop benches, which run at a higher priority; after 50 minutes each had 12 of its 40 open-loop runs done, which put the sign-off on course past 120 minutes, so the run was stopped and the bench cut to 10 seeds |
| the 10-seed bench at tt, ss and ff side by side, beside a whole `.ci/run` of commit fa8513f | tt, ss, ff | not finished | stopped after 20 minutes (load average near 30) with 5 or 6 of its 20 open-loop runs done at each corner |
| the 10-seed bench with the adjuster as built (band-switched load on `mix`) | ss | 45.0 min | `signoff sim signoff/pll.toml spine --corner ss` on the schematics of the commit that added that load, three ngspice runs beside three `dcc_curve` runs (load average 6 to 8) |

The one run of the 10-seed bench measured to its end took 45.0 CPU-minutes at ss, as the 2-seed run foretold (about 3 CPU-minutes a seed and 15 for the code search and the nominal curves). tt and ff are measured by the whole sign-off.

### Benches with the duty adjuster in the DCO

The adjuster and its driver add about 100 transistors to every DCO deck. Measured one bench at one corner with `signoff sim` on the blocks of commit 7f42d5f, beside other simulations (load average 5 to 12):

| Bench | Corner | CPU time | Budget in the architecture | Note |
|---|---|---|---|---|
| `dco` | ss | 21.1 min | 12 min | 15.0 min in the sign-off of ed456a2 |
| `dco` | ff | 11.8 min | 12 min | 6.2 min in the sign-off of ed456a2 |
| `droop` | tt | 7.4 min | 5 min | 3.8 min in the sign-off of ed456a2 |
| `model` | tt, ss, ff | 19.5, 18.7 and 20.5 min | 22 min | three corners side by side with the noise deck's shunt; ff stopped in its fit check before the ISF check was changed |
| `dcc_curve` (outside the sign-off) | tt, ss, ff | 63.6, 29.4 and 28.7 min | none | every code at tt, 29 codes at ss and ff |
| `dcc_curve` with the adjuster as built (outside the sign-off) | tt, ss, ff | 65.7, 63.3 and 67.0 min | none | every code; tt on a copy of commit aea0d62 with the adjuster's netlist edited to that schematic, ss and ff on commit 779d202 (load average 5 to 10) |

### Benches outside the sign-off

| Bench | CPU time at tt | Note |
|---|---|---|
| TDC calibration run | 3.5 min for 20 ns | TDC alone, 2 ps steps |
| `tdc_psr` | more than 80 min a record | two 100-cycle records side by side, 1 ps steps; run outside CI as `make tdc-psr` |
| `duty_spread` on the chain with the corrector | 161.4 min at tt, 161.8 min at ss (about 42 min elapsed each) | 141 runs after the code search, four side by side, at commit b217d85; load average near 8 |
| `duty_spread` | 72.4 min (37.5 min elapsed), at ss 84.8 min (44.3 min), at ff 80.1 min (41.2 min) | 141 runs of 5 ns at 4.0 GHz after the code search, two side by side, 1 ps steps, load average 5 to 12; run outside CI as `make duty-spread` (doc/notes/duty-spread.md) |
| logic tests (`tests/test_rtl.py`) | 22 s | Icarus testbenches, Yosys synthesis, Verilator lint |
| logic bench (`python3 -m benches.logic.run --duration 20`, preset-lock case) | 20 us of closed loop (5,000 cycles): 2.0 to 4.9 s of CPU time for the loop; 5.4 to 8.3 s for the whole runner without a rebuild, and about 29 s of CPU to build `pll_ctrl` with Verilator | `pll_ctrl` in Verilator under cocotb around the model's oscillator, divider and TDC, on a machine with a load average near 5 |
