# Duty-cycle detector

`dcc_detect` tells the logic whether the duty cycle of the tile clock lies above 50 %. It averages `clk_tile` and a vdd/2 reference in two identical two-pole RC filters and compares the two averages in an auto-zeroed comparator with two identical input sides. The logic holds `az` high for at least 32 ns, lowers it, and reads `dcc_high` after at least 64 ns of compare (the architecture, Duty-cycle correction).

| Pin | Direction | Function |
|---|---|---|
| `clk_tile` | in | tile clock at the far end of the spine; its only load is 10 kOhm into 400 fF, and its wire |
| `az` | in | high: auto-zero; low: compare |
| `dcc_high` | out | full logic level, 1 when the duty of `clk_tile` lies above the threshold; held low while `az` is high |
| `vdd`, `vss` | supply | |

## Filters

The clock passes through R1c (10 kOhm) into C1c (400 fF), then R2c (100 kOhm) into C2c (40 fF). The reference is a divider of two 20 kOhm arms from vdd to vss, which gives vdd/2 behind 10 kOhm, the same source resistance as R1c, followed by the same 400 fF, 100 kOhm and 40 fF. Both filters are therefore one network, and a supply move reaches both averages with the same lag. Every R and C is ideal and scaled by `rscale` and `cscale`.

The second section has ten times the impedance of the first, so it barely loads it and the two poles stay close together, which keeps the filters fast for their highest pole. Calculated from the drawn values, the poles lie at 29 and 55 MHz at tt, 20 and 38 MHz at ss and 45 and 85 MHz at ff. Wire and switch capacitance only lowers them, and `tests/test_dccdetect.py` checks the 90 MHz bound at each corner's scale factors. At 2.0 GHz and ff the two poles attenuate the clock's fundamental about 1000 times, which leaves about 0.45 mV of ripple on the average, 0.06 % of duty (calculated).

## Comparator

The comparator has two identical sides. The input capacitor Cinp couples the clock side into the inverter A1p, and Cinn couples the filtered reference into A1n. Each inverter is loaded by an inverter shorted on itself (L1p, L1n), which holds its output near the trip point and sets a gain of about 4. The output pair MCa and MCb, under the mirror MMd and MMo, compares the two first-stage outputs, and a NOR with `az` and two inverters make a full logic level.

While `az` is high, the switch Sa puts the filtered reference `fr2` on Cinp, Z1p and Z1n close each first-stage inverter from output to input, and Z2a and Z2b connect MCa and MCb as diodes under the mirror. Cinp and Cinn then store the offsets of A1p and A1n, and Cc2p and Cc2n store that of the output pair, so every offset is cancelled at each decision. When `az` falls, T1 and T2 open the four stage switches, and two inverter delays later T3 and T4 swap Sa for Sb, which puts the filtered clock `fc2` on Cinp. From then on the two first-stage inputs differ by the difference of the two live averages. `cmp` falls and `dcc_high` rises when the clock's average lies above the reference.

A supply move or ripple reaches both averages through equal filters and both first-stage inverters alike, so it moves the two sides together. The low gain of the first stage keeps that common move small at the output pair, which compares only the difference. The switches are transmission gates of one fin and 20 nm, so the charge they release when they open is small, and Z1p and Z1n release the same charge onto the two sides. `dcc_high` can pulse high for under 100 ps as `az` falls, before the comparator has read the clock, which the logic never sees because it reads the output only at the end of the compare.

Two other forms were simulated first and dropped (scratch runs at tt and 4.0 GHz, transistors). The single-ended form of commit 6d7599d compared the clock's average with the reference stored at the end of auto-zero. The trip point of its first inverter follows the supply at once while the average follows it through the filters, so 20 mV peak to peak of ripple at 10 MHz moved its threshold from 49.76 to 50.35 % with the ripple's phase. A form with two high-gain inverters on each side amplified the common move of a 70 mV supply drop as much as the difference, so its second stages sat at the rails and it read high for the rest of the compare.

| Part | Size | Reason |
|---|---|---|
| R1c, Rtop, Rbot | 10 kOhm; two 20 kOhm arms | the same 10 kOhm source for both filters; 35 uA into `clk_tile` at an edge, 17.5 uA through the divider at tt |
| C1c, C1r | 400 fF | first pole, 4 ns with 10 kOhm |
| R2c, R2r | 100 kOhm | ten times R1c, so the second section barely loads the first |
| C2c, C2r | 40 fF | second pole, 4 ns with 100 kOhm |
| Sa, Sb, Z1p, Z1n, Z2a, Z2b | transmission gates, RVT, 1 fin, 20 nm | least charge and least leakage onto the stored nodes |
| Cinp, Cinn | 20 fF | store the offsets of A1p and A1n; Cinp takes the reference during auto-zero and the clock's average after it, Cinn stays on the reference |
| A1p, A1n | RVT inverters, 4 fins, 40 nm | against the 1-fin load a gain of 4.1 to 4.3 at tt, ss and ff and 5 to 6 uA, from a DC sweep of one stage at each corner (transistors) |
| L1p, L1n | RVT inverters, 1 fin, 40 nm, input on output | load that sets the gain and the output's level |
| Cc2p, Cc2n | 10 fF | store the offset of the output pair |
| MCa, MCb, MMd, MMo | RVT, 2 fins, 40 nm | output pair without a tail and its mirror |
| NOR | PMOS 2 fins in series, NMOS 1 fin | holds `dcc_high` low during auto-zero |
| O1, O2 | RVT inverters, 1 and 2 fins, 20 nm | gain, so `dcc_high` reaches the rails close to the threshold; O2 drives the logic input |
| T1 to T4 | RVT inverters, 1 fin, 40 nm | open the stage switches before the input switches over |

## Threshold measurement

`benchlib/dccdetect.py` measures the threshold on transistors, and the spine bench calls `dccdetect.threshold(4.0e9, seed)` once for each mismatch seed and uses that threshold at 4.0 and 2.0 GHz. You can call it from any command that `signoff sim` runs, since it reads the corner from the sign-off's header and netlist. Its deck drives the detector the way the spine does: a clock source with 20 ps edges feeds a `spine_rep`, a 250 um segment of the spine's wire, and a second `spine_rep`, whose output is `clk_tile` with the 50 fF tile load and the detector. `az` comes from its own source through an inverter.

The run holds `az` high for 8 ns, with the filters started at their settled voltages, and then compares. Meanwhile the source's duty rises from 46 % at 0 ns to 54 % at 40 ns and falls back to 46 % at 80 ns, 0.2 % a nanosecond. The duty of every period at `clk_tile` is taken at its vdd/2 crossings, and the duty at each flip of `dcc_high` is read from a line through the periods within 4 ns of it. Both flips lag the duty by the same filter delay, so the threshold is the mean of the two duties, and half their difference is the lag. The run fails when `dcc_high` is high at the start of the compare, when it does not rise once and then fall once, or when the filtered reference lies more than 0.2 mV from vdd/2 as `az` falls.

Three checks of the method were run on transistors at 4.0 GHz. With the logic's own timing (32 ns of auto-zero, then ramps of 48 ns from 47 to 53 % and back), the threshold at tt was 50.080 %, against 50.081 % with the run's own timing. With the run's own timing at tt, maximum steps of 2, 5 and 10 ps gave 50.081, 50.081 and 50.112 %, so the run uses 5 ps (at 2.0 GHz and ss, 10 ps was still 0.02 % off). A static compare at ss, 64 ns at a fixed duty after 32 ns of auto-zero, read a duty of 50.062 % at `clk_tile` as low and 50.122 % as high, with `dcc_high` at the rails, on either side of the swept threshold of 50.105 %.

## Results

Each figure below comes from transistors, schematic netlists, in the threshold runs of `benchlib/dccdetect.py` at commit 7640e8d, with the corner headers that `signoff sim signoff/pll.toml droop` wrote. The residual is the distance of the threshold from 50 %.

| Corner | Clock | Threshold | Residual | Lag |
|---|---|---|---|---|
| tt | 4.0 GHz | 50.081 % | 0.081 % | 1.80 % (9.0 ns) |
| tt | 2.0 GHz | 50.052 % | 0.052 % | 1.80 % |
| ss | 4.0 GHz | 50.105 % | 0.105 % | 2.48 % (12.4 ns) |
| ss | 2.0 GHz | 50.061 % | 0.061 % | 2.47 % |
| ff | 4.0 GHz | 50.096 % | 0.096 % | 1.19 % (5.9 ns) |
| ff | 2.0 GHz | 50.065 % | 0.065 % | 1.19 % |

Without mismatch the residual stays under 0.3 % at every corner and both frequencies. It is larger at 4.0 GHz, which suggests that part of it comes from the shape of the edges at `clk_tile`, whose average differs slightly from what their vdd/2 crossings give. The lag is the filters' delay (8.4, 12.1 and 5.4 ns at tt, ss and ff from the drawn values) and 0.3 to 0.6 ns of the comparator's response.

With mismatch on every transistor, seeds 1 to 20 at 4.0 GHz gave:

| Corner | Mean | Sigma | Lowest | Highest | Worst residual |
|---|---|---|---|---|---|
| tt | 50.086 % | 0.034 % | 50.021 % | 50.156 % | 0.156 % |
| ss | 50.115 % | 0.039 % | 50.066 % | 50.209 % | 0.209 % |

The auto-zero removes the offsets of the stages, so mismatch spreads the threshold by under 0.04 % (one sigma), and the duty error of the repeaters, which moves `clk_tile` itself, does not enter.

A step of the supply 2 ns after `az` falls (1 ns edge), and a sine of 20 mV peak to peak at 10 MHz on the supply from the start, gave the following at tt and 4.0 GHz (transistors, the same cell and deck, where the threshold is 50.081 % without them). In these runs the duty at `clk_tile` was read at half the supply of the moment.

| Supply | Threshold |
|---|---|
| step of -70 mV | 50.199 % |
| step of -35 mV | 50.122 % |
| step of +35 mV | 50.099 % |
| step of +70 mV | 50.121 % |
| ripple at phase 0, 90, 180 and 270 degrees | 50.098, 50.098, 50.064 and 50.070 % |

A supply move after auto-zero thus shifts the threshold by at most 0.12 % and ripple by at most 0.02 %, against 49.76 to 50.35 % with the same ripple in the single-ended form.

A threshold costs about 21 CPU-seconds of ngspice at 4.0 GHz and 20 s at 2.0 GHz at tt, each measured alone while the machine's other jobs kept it at a load of about 8 on 8 cores, and 20 to 30 s in the runs above, two side by side. The single-ended form, with 26 transistors against 40, took 11.7 s at 4.0 GHz at a load of about 4. The 5 ps time step puts at least 16 000 time points into an 80 ns run whatever the clock frequency, so the aim of 10 s a threshold is missed by about a factor of 2.

## Not run

The spine bench does not call the measurement yet, and no sign-off row judges the threshold. Mismatch seeds were run at tt and ss at 4.0 GHz only, not at 2.0 GHz or at ff, and supply steps and ripple only at tt and 4.0 GHz. The crossings of the specification's ranges and the wire loads of `make wireload` were not run.
