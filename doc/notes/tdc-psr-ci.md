# Rejection bench in CI

The `tdc_psr` bench simulates the TDC alone on a supply with 20 mV of ripple at 10 MHz, once at Tin/Ts 0.46 and once at 0.95, and gives `rejection_db`, the tone of D at 10 MHz at 0.95 over the tone at 0.46. Both pins are driven through equal source resistors, Tin is ramped by 100 ps across the record and the fit removes that ramp. The two points run side by side.

| Form | Cycles a point | Largest step | Where |
|---|---|---|---|
| CI | 25 (one ripple period) | 3 ps at 0.46, 2 ps at 0.95 | `signoff/pll.toml`, every corner |
| long | 100 | 1 ps at both points | `make tdc-psr` (`benches/long_sweeps.toml`) |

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

## Results

Each row is one run of `signoff sim signoff/pll.toml tdc_psr --corner X` at commit 47be4ec, transistors throughout.

| Corner | `rejection_db` | `rejection_code_db` | `reading_error_states` | `tst_ps` | `cpu_minutes` |
|---|---|---|---|---|---|
| tt | 19.06 | 17.98 | 0.53 | 33.0 | 20.7 |
| ss | 18.84 | 17.59 | 0.66 | 43.5 | 20.1 |
| ff | 17.76 | 17.16 | 0.86 | 25.7 | 25.9 |

Every corner meets the 16 dB row. Only tt meets the 19 dB stretch, by 0.06 dB, less than the step moves the figure. The ff figure is the lowest because its 0.46 tone is the largest (0.457 states against 0.387 at tt), while its 0.95 tone is about the same (3.53 against 3.46 states). The ring reading stays within 0.86 states of the code at every Start, against a limit of one state, and ff leaves the least margin. No counter missed a turn at any corner. The CPU figures were measured with other simulations on the machine, and ff, at 25.9 CPU-minutes, comes close to the 28 that the bench may take a corner in CI.

The long form, `make tdc-psr` (100 cycles a point at 1 ps), has not been run with this bench.
