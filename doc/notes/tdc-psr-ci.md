# Rejection bench in CI

The `tdc_psr` bench simulates the TDC alone on a supply with 20 mV of ripple at 10 MHz, once at Tin/Ts 0.46 and once at 0.95, and gives `rejection_db`, the tone of D at 10 MHz at 0.95 over the tone at 0.46. Both pins are driven through the loop's pin buffer on a quiet source of the same voltage (TDC pin drivers), Tin is ramped by 100 ps across the record and the fit removes that ramp. The two points run side by side.

| Form | Cycles a point | Largest step | Where |
|---|---|---|---|
| CI | 25 (one ripple period) | 4 ps at both points, with 1 ps held about the turns at 0.95 | `signoff/pll.toml`, every corner |
| long | 100 | 1 ps at both points | `make tdc-psr` (`benches/long_sweeps.toml`) |

`STEPS` and `TURN_STEPS` in the bench set the steps of each point, and a turn step brings in the step guide described below.

`TDC_PSR_CYCLES` and `TDC_PSR_STEP_PS` set the record length and one step for both points, which is how the long form and the 1 ps comparisons below are run.

## Reading the ring's phase

The ring keeps running backward for about 110 to 150 ps at tt after the Start edge reaches the TDC pin, until the mode latch turns it. The bench reads the ring's phase at that turn from the node crossings: a line through the last two backward crossings and a line through the first two forward crossings meet at the turn. D is the difference of two successive turn phases, the ring's net motion over one reference cycle, which the sampled codes count to within their quantisation. Two points a side take one rising and one falling node edge, which alternate at unequal speeds (about 29.5 and 34.8 ps at tt), so an odd count would tilt the lines. More points do not fit at ss: at 0.95 the ring runs only three to six states backward before a Start there, and the bench's first run at ss, with four points a side (commit 7b41f3e), stopped on a turn with three. At tt, two and four points a side gave 19.21 and 19.18 dB on the 1 ps record.

At every Start the reading is compared with the code that the samplers and turn counters captured. After their common offset is removed, each reading must lie within one state of its code, or the bench fails. The worst departure is printed as `reading_error_states`, and the quantised figure as `rejection_code_db`.

The first form of the bench read the ring 100 ps before the Start edge, by interpolating between the two crossings around that moment. That reading fails the code check on the 1 ps record at tt. At 0.95 the first backward crossing comes 130 to 180 ps after the Stop edge, and at the end of the record the ramp puts Stop only 150 ps ahead of Start, so the ring was still running forward at the reading and the last Start read 2.5 states off its code. At 0.46 the early reading also leaves out the ring's backward motion over the 210 to 250 ps between the reading and the turn, and the ripple modulates that motion. The 0.46 tone from the same record fell from 0.3815 to 0.3287 states as the reading moved from 20 to 400 ps before Start. On that record the early reading gives 19.64 dB and the turn gives 19.21 dB, so the 19.6 dB that a scratch copy of the earlier bench gave at tt came from a reading about 0.4 dB optimistic.

## Time step

The table compares the ring-phase figure at the chosen steps with 1 ps steps, on the same deck at the same corner. Every record is a transistor simulation. The 1 ps record at tt is the one of `TDC_PSR_STEP_PS=1 TDC_PSR_CYCLES=25 signoff sim benches/long_sweeps.toml tdc_psr --corner tt` (deck of commit d3192ea). The records marked as deck copies were run by ngspice alone on that bench's deck with only the largest step changed (the ss copies on the deck that the bench writes at ss). Every reading in the table was taken from the records by the analysis of commit 47be4ec. The CPU figures are for one record, measured with 8 to 11 other simulations on the machine's 8 cores.

| Corner | Step at 0.46 / 0.95 | Tone at 0.46 (states) | Tone at 0.95 (states) | `rejection_db` | Change | CPU a record (min) |
|---|---|---|---|---|---|---|
| tt | 1 / 1 ps | 0.38712 | 3.53526 | 19.212 | | 23.5 |
| tt | 3 / 3 ps (`signoff sim`, commit d3192ea) | 0.38544 | 3.42091 | 18.963 | −0.25 dB | 10.4 |
| tt | 3 / 2 ps (0.95 record a deck copy at 2 ps) | 0.38544 | 3.45855 | 19.059 | −0.15 dB | 14.4 at 2 ps |
| tt | 5 ps at 0.46 only (deck copy) | 0.37659 | | | +0.24 dB from this tone alone | 7.0 |
| ss | 1 / 1 ps (deck copies) | 0.32633 | 2.99671 | 19.260 | | 25.0 and 21.7 |
| ss | 3 / 2 ps (`signoff sim`, commit 47be4ec) | 0.32588 | 2.85279 | 18.844 | −0.42 dB | 10.0 a record on average |
| ss | 3 / 1.5 ps (0.95 record a deck copy at 1.5 ps) | 0.32588 | 2.82042 | 18.745 | −0.52 dB | 15.9 at 1.5 ps |

The 0.46 tone hardly moves between 1 and 3 ps (0.4 % at tt, 0.1 % at ss), while the 0.95 tone falls by 3 % at 3 ps and 2 % at 2 ps at tt, and by 5 % at 2 ps at ss. This fits an integration error of the state time that depends on the supply: such an error is coherent with the ripple and enters D in proportion to 2 Tin/Ts − 1, as the ripple does, so at 0.46 it cancels between the forward and backward runs and at 0.95 it does not. The CI form therefore takes 3 ps at 0.46 and 2 ps at 0.95, an eleventh and a sixteenth of the state time at tt, the same at every corner.

These steps meet the 0.2 dB aim at tt (−0.15 dB) but not at ss (−0.42 dB), and a finer step does not close the gap there: at 1.5 ps the ss figure moves further, to −0.52 dB. The 0.95 record at ss is sensitive to the integration itself. Its D from cycle to cycle differs between the 1, 1.5 and 2 ps runs by up to 0.6 states, with no trend, and the 1.5 and 2 ps runs agree with each other over the first twelve cycles while the 1 ps run departs from both. At 0.95 Stop leads Start by 157 to 239 ps. At ss the first backward crossing comes 193 to 255 ps after the Stop edge (130 to 177 ps at tt, 93 to 126 ps at ff), so the ring's short backward run of three to six states falls after the next Start edge, inside the latch's own response to it, and the motion in that run rests on the latch's switching, which the step perturbs. A smaller step alone therefore does not bring the ss figure within 0.2 dB of the 1 ps one, and about 0.5 dB is the uncertainty of a 25-cycle figure at ss on these decks. At tt and ss the CI form reads low against 1 ps, which makes the row harder to meet, not easier. The ff comparison with 1 ps has not been run.

## Guided time step

ngspice holds one largest step for a whole run, so a finer step only near the turns needs another means. With a step guide (`tdcbench.step_guide`, used when `TURN_STEPS` names a step for a point), six B sources drive sines at evenly spaced phases into 1 pF capacitors on nodes of their own, and a smooth window, repeated every reference cycle, switches them on from 20 ps before each Start and each Stop edge (widened by the ramp) to 450 ps after it. Their truncation error holds the step at 0.86 to 1.0 of the guided step inside the windows, and the `.tran` limit applies outside them. Breakpoints cannot do this, because ngspice drops to backward Euler and a tenth of the step after each one. The guide adds about 2 % rejected time points. The bench's CI steps stay at 3 / 2 ps, because no guided form tried here meets the 0.2 dB aim (next section). The bench now prints `time_points` and `newton_iterations`, the sums over both runs, which do not move with the load on the machine.

A free-running ring (the 0.95 deck at tt with Stop held low, 10 ns, ngspice alone) shows that the steady runs need no fine step. Its slope is fitted over ten-state windows against the supply.

| Largest step | State time at 0.7 V | Slope | Newton iterations a ns |
|---|---|---|---|
| 1 ps | 33.045 ps | −0.0495 ps/mV | 3020 |
| 2 ps | 33.051 ps | −0.0494 ps/mV | 1681 |
| 3 ps | 33.059 ps | −0.0496 ps/mV | 1224 |
| 4 ps | 33.069 ps | −0.0496 ps/mV | 977 |
| 5 ps | 33.082 ps | −0.0495 ps/mV | 828 |

## Step attempts

Every row is a transistor record of the CI deck (commit 0e860ec, identical to the deck of commit 47be4ec apart from the step), run by ngspice alone with `rusage`, and read by the bench's analysis. The 1 ps rows are those of the Time step table above. CPU seconds were measured with 8 to 11 other simulations on the machine and are a guide only; the iterations are exact.

| Corner | 0.46 point | 0.95 point | Tone at 0.46 | Tone at 0.95 | `rejection_db` | Against 1 ps | Iterations 0.46 / 0.95 | CPU 0.46 / 0.95 (s) |
|---|---|---|---|---|---|---|---|---|
| tt | 3 ps (CI) | 2 ps (CI) | 0.38544 | 3.45855 | 19.059 | −0.15 dB | 141,939 / 194,171 | 482 / 667 |
| tt | 5 ps, 3 ps at turns | 5 ps, 1 ps at turns | 0.38925 | 3.44040 | 18.928 | −0.28 dB | 115,832 / 156,356 | 505 / 600 |
| tt | 4 ps | 4 ps, 1 ps at turns | 0.38694 | 3.41219 | 18.908 | −0.30 dB | 113,129 / 169,412 | 376 / 577 |
| ss | 5 ps, 3 ps at turns | 5 ps, 1 ps at turns | 0.32759 | 2.93837 | 19.056 | −0.205 dB | 105,483 / 147,741 | 368 / 538 |
| ss | 4 ps | 4 ps, 1 ps at turns | 0.32593 | 2.96588 | 19.181 | −0.08 dB | 104,109 / 159,752 | 362 / 553 |
| ff | 3 ps (CI) | 2 ps (CI) | 0.45699 | 3.52977 | 17.757 | not run | | |
| ff | 4 ps | 4 ps, 1 ps at turns | 0.42550 | 3.39665 | 18.043 | not run | 122,617 / 180,875 | 422 / 727 |
| ff | | 5 ps, 1 ps at turns | | | | | | stopped at 7.26 ns |

At ff the 5 ps step fails: ngspice stops with "timestep too small" (trouble with node `start`) 260 ps after the first falling Start edge, in a steady forward run. A 4 ps step runs through at ff, so 4 ps is the largest step that can be used at every corner, and it has been shown at ff on one record only.

The form with 4 ps everywhere and 1 ps at the turns of the 0.95 point (`STEPS = {0.46: 4e-12, 0.95: 4e-12}`, `TURN_STEPS = {0.46: None, 0.95: 1e-12}`) is the best found. At tt it takes 282,541 iterations against 336,110 for the CI form (−16 %), and 953 against 1149 CPU seconds in runs made in the same half hour. Its figure lies 0.08 dB below the 1 ps figure at ss but 0.30 dB below it at tt, and at ff it has no 1 ps figure to compare with. There its 0.46 tone is 7 % below the CI form's, which raises the ff figure by 0.29 dB. The CI form therefore stays, and the 4 ps form is not used until it is compared with 1 ps at ff and the tt gap is understood.

The 1 ps turns move the ss figure from −0.42 dB to between −0.08 and −0.21 dB, while at tt the 0.95 tone with 1 ps turns (−2.7 and −3.5 %) is no closer to 1 ps than the 2 ps run (−2.2 %). The free-running ring rules out the steady runs as the cause.

The comparison itself is limited by the record. Two records of the same deck that differ only in the step differ in D from cycle to cycle by 0.2 states rms, at tt as at ss, with no trend, and the 10 MHz tone of that difference is 0.05 states, 1.5 % of the 0.95 tone. The turn's motion depends on where in a state the ring is when the mode switches, so any change of step reorders these sub-state phases. A 25-cycle figure therefore moves by about 0.13 dB with any change of the step, which takes up most of the 0.2 dB aim. The long record below shows the same spread at 1 ps.

## The form in CI

CI takes the best form of the attempts above: 4 ps at both points, with the guide holding 1 ps about the turns at Tin/Ts 0.95. It reads within 0.30 dB of the 1 ps record at tt and 0.08 dB at ss, against 0.15 and 0.42 dB with the earlier 3 ps and 2 ps steps, so neither form keeps to the plan's 0.2 dB at every corner, and ff has no 1 ps figure. One-bench runs of the bench on commit 705c361 (`signoff sim signoff/pll.toml tdc_psr --corner C`, transistors, beside other simulations on the machine):

| Corner | `rejection_db` | `cpu_minutes` | Newton iterations | Earlier form's `rejection_db`, one-bench `cpu_minutes` |
|---|---|---|---|---|
| tt | 18.908 | 16.3 | 282,541 | 19.059, 20.7 |
| ss | 19.181 | 15.1 | 263,861 | 18.84, 20.1 |
| ff | 18.043 | 17.6 | 303,492 | 17.757, 25.9 |

At tt the figure now misses the 19 dB stretch, which the earlier form met by 0.06 dB. The long record below (18.70 dB) lies between the two.

## Long record

`make tdc-psr CORNER="tt --out build/signoff/long-tdc-psr-tt"`, which runs `signoff sim benches/long_sweeps.toml tdc_psr --corner tt`, simulated 100 cycles a point at 1 ps steps with the bench of commit 0e860ec (transistors). It took 160.9 CPU-minutes (`cpu_minutes`) and 85 minutes of wall time, with 8 to 11 other simulations on the machine.

| Figure | Long record, 100 cycles at 1 ps | CI bench, 25 cycles (commit 47be4ec) | Difference |
|---|---|---|---|
| `rejection_db` (ring phase) | 18.70 dB | 19.06 dB | −0.36 dB |
| `rejection_code_db` (quantised codes) | 18.56 dB | 19.06 dB (ring phase), 17.98 dB (codes) | −0.50 dB, +0.58 dB |
| Tone at 0.46 (ring) | 0.3937 states | 0.3854 states | +2.1 % |
| Tone at 0.95 (ring) | 3.3901 states | 3.4586 states | −2.0 % |
| `reading_error_states` | 0.71 | 0.53 | |

Both long figures agree with the CI figure within 0.5 dB, the quantised one only just (0.498 dB). The quantised CI figure (17.98 dB) is 1.1 dB below its own ring-phase figure because 25 codes carry about 0.3 codes of quantisation each, while over 100 cycles the two long figures agree within 0.15 dB. The long record is 0.51 dB below the 25-cycle record at 1 ps (19.21 dB), so the CI form at 3 / 2 ps lies closer to the long record than the 25-cycle record at 1 ps does. Its four 25-cycle quarters give 17.59, 18.02, 18.44 and 21.38 dB from the ring phase (16.58 to 20.02 dB from the codes), with the 0.46 tone ranging from 0.301 to 0.438 states and the 0.95 tone from 3.31 to 3.53 states. The quarters see a quarter of the ramp, so they decorrelate less than the CI record, but the spread shows that one ripple period settles the figure to about a dB at best, and that the 19 dB stretch is not met at tt on the long record. The long record also met the 16 dB row, and no counter missed a turn.

## Results

Each row is one run of `signoff sim signoff/pll.toml tdc_psr --corner X` at commit 47be4ec, transistors throughout.

| Corner | `rejection_db` | `rejection_code_db` | `reading_error_states` | `tst_ps` | `cpu_minutes` |
|---|---|---|---|---|---|
| tt | 19.06 | 17.98 | 0.53 | 33.0 | 20.7 |
| ss | 18.84 | 17.59 | 0.66 | 43.5 | 20.1 |
| ff | 17.76 | 17.16 | 0.86 | 25.7 | 25.9 |

Every corner meets the 16 dB row. Only tt meets the 19 dB stretch, by 0.06 dB, less than the step moves the figure. The ff figure is the lowest because its 0.46 tone is the largest (0.457 states against 0.387 at tt), while its 0.95 tone is about the same (3.53 against 3.46 states). The ring reading stays within 0.86 states of the code at every Start, against a limit of one state, and ff leaves the least margin. No counter missed a turn at any corner. The CPU figures were measured with other simulations on the machine, and ff, at 25.9 CPU-minutes, comes close to the 28 that the bench may take a corner in CI.

## Pin buffers

Every figure above was measured with both pins driven through 1 kOhm. With the loop's pin buffer on both pins, the bench at tt gave `rejection_db` 18.47 dB and `rejection_code_db` 18.93 dB, with tones of 0.4179 and 3.5035 states at 0.46 and 0.95, in 16.7 CPU-minutes and 282,895 Newton iterations (`signoff sim signoff/pll.toml tdc_psr --corner tt` at commit 4866983, transistors). The ring figure is 0.44 dB below the 1 kOhm run of the whole sign-off of commit 350ba55 (18.91 dB). Its 0.46 tone moved by 0.031 states, less than the 0.05 states that a change of step alone gives. The bench has not been run at ss or ff with the buffers.

