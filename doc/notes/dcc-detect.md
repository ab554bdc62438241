# Duty-cycle detector

`dcc_detect` tells the logic whether the duty cycle of the tile clock lies above 50 %. It averages `clk_tile` and a vdd/2 reference in two identical two-pole RC filters and compares the two averages in a two-stage auto-zeroed comparator. The logic holds `az` high for at least 32 ns, lowers it, and reads `dcc_high` after at least 64 ns of compare (the architecture, Duty-cycle correction).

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

The comparator is a single-ended chain of two inverter stages (A1, A2), coupled by capacitors. While `az` is high, the switch Sa puts the filtered reference `fr2` on the input capacitor Cin, and the switches Z1 and Z2 close each inverter from output to input. Each stage then sits at its own trip point, and Cin and Cc2 store the difference between the reference and the first trip point and between the two stages, so the offsets of A1 and A2 are cancelled at every decision.

When `az` falls, T1 and T2 open Z1 and Z2 first, and two inverter delays later T3 and T4 swap Sa for Sb, which puts the filtered clock `fc2` on Cin. The input of A1 then moves by the difference between the clock's average and the stored reference. The two stages amplify it (about 50 each at ss, 77 at tt), and O1 and a NOR with `az` make a full logic level. The switches are transmission gates of one fin and 20 nm, so the charge they release when they open is small. `dcc_high` can pulse high for about 70 ps as `az` falls, before the comparator has read the clock, which the logic never sees because it reads the output only at the end of the compare.

During the compare, the reference is the one stored when `az` fell, and the point that the clock's average is compared against moves with the trip point of A1, about half of any supply move and at once. A static supply move after auto-zero shifts the threshold little, because the clock's average (duty times vdd) follows the same half once the filters settle. A droop during the compare can give a false decision for a few filter time constants, and the logic repeats a decision during which the droop detector saw a slow clock. Supply ripple, which the droop detector does not see, reaches the trip point at once and the average only through the filters, so it moves the threshold (table below), and the ripple case of design review P5 is still open. A differential comparator, in which the live reference average fed a second input capacitor and stage, was tried in a scratch run at tt and 4.0 GHz (transistors): its pseudo-differential inverter stages amplified the common-mode shift of a 70 mV drop as much as the signal, and its output pair then stayed at the rails with no decision, so the single-ended form was kept.

| Part | Size | Reason |
|---|---|---|
| R1c, Rtop, Rbot | 10 kOhm; two 20 kOhm arms | the same 10 kOhm source for both filters; 35 uA into `clk_tile` at an edge, 17.5 uA through the divider at tt |
| C1c, C1r | 400 fF | first pole, 4 ns with 10 kOhm |
| R2c, R2r | 100 kOhm | ten times R1c, so the second section barely loads the first |
| C2c, C2r | 40 fF | second pole, 4 ns with 100 kOhm |
| Sa, Sb, Z1, Z2 | transmission gates, RVT, 1 fin, 20 nm | least charge and least leakage onto the stored nodes |
| Cin | 20 fF | stores the offset of A1; half of C2r, which it loads only during auto-zero |
| A1, A2 | RVT inverters, 2 fins, 40 nm | gain 77 at tt, 51 at ss and 93 at ff, from a DC sweep of one inverter at each corner (transistors), a few uA at the trip point |
| Cc2 | 10 fF | stores the offset of A2, whose error is divided by the gain of A1 |
| O1 | RVT inverter, 1 fin, 40 nm | DC coupled; its offset is divided by the gain of both stages |
| NOR | PMOS 4 fins in series, NMOS 2 fins | holds `dcc_high` low during auto-zero and drives the logic input like a 2-fin inverter |
| T1 to T4 | RVT inverters, 1 fin, 40 nm | open the stage switches before the input switches over |

## Threshold measurement

`benchlib/dccdetect.py` measures the threshold on transistors, and the spine bench is to call `dccdetect.threshold(frequency, seed)` once for each mismatch seed at 4.0 and 2.0 GHz. You can call it from any command that `signoff sim` runs, since it reads the corner from the sign-off's header and netlist. Its deck drives the detector the way the spine does: a clock source with 20 ps edges feeds a `spine_rep`, a 250 um segment of the spine's wire, and a second `spine_rep`, whose output is `clk_tile` with the 50 fF tile load and the detector. `az` comes from its own source through an inverter.

The run holds `az` high for 8 ns, with the filters started at their settled voltages, and then compares. Meanwhile the source's duty rises from 46 % at 0 ns to 54 % at 40 ns and falls back to 46 % at 80 ns, 0.2 % a nanosecond. The duty of every period at `clk_tile` is taken at its vdd/2 crossings, and the duty at each flip of `dcc_high` is read from a line through the periods within 4 ns of it. Both flips lag the duty by the same filter delay, so the threshold is the mean of the two duties, and half their difference is the lag. The run fails when `dcc_high` is high at the start of the compare, when it does not rise once and then fall once, or when the filtered reference lies more than 0.2 mV from vdd/2 as `az` falls.

Three checks of the method were run on transistors at 4.0 GHz. With the logic's own timing (32 ns of auto-zero and 48 ns ramps), the threshold at tt was 50.053 %, against 50.054 % with the 8 ns auto-zero. With the run's own timing, maximum steps of 2, 5 and 10 ps gave 50.055, 50.054 and 50.083 %, so the run uses 5 ps. A static compare at ss, 64 ns at a fixed duty after 32 ns of auto-zero, read 50.08 % as low and 50.14 % as high, on either side of the swept threshold of 50.10 %.

## Results

Each figure below comes from transistors, schematic netlists, in the threshold runs of `benchlib/dccdetect.py` at commit 6d7599d, with the corner headers that `signoff sim signoff/pll.toml droop` wrote. The residual is the distance of the threshold from 50 %.

| Corner | Clock | Threshold | Residual | Lag |
|---|---|---|---|---|
| tt | 4.0 GHz | 50.054 % | 0.054 % | 1.88 % (9.4 ns) |
| tt | 2.0 GHz | 50.026 % | 0.026 % | 1.88 % |
| ss | 4.0 GHz | 50.100 % | 0.100 % | 2.55 % (12.8 ns) |
| ss | 2.0 GHz | 50.055 % | 0.055 % | 2.54 % |
| ff | 4.0 GHz | 50.049 % | 0.049 % | 1.26 % (6.3 ns) |
| ff | 2.0 GHz | 50.027 % | 0.027 % | 1.26 % |

Without mismatch the residual stays under 0.3 % at every corner and both frequencies. It grows with the clock frequency, which suggests that part of it comes from the shape of the edges at `clk_tile`, whose average differs slightly from what their vdd/2 crossings give. The lag is the filters' delay (8.4 ns at tt from the drawn values) and about 1 ns of the comparator's response.

With mismatch on every transistor, seeds 1 to 20 at 4.0 GHz gave:

| Corner | Mean | Sigma | Lowest | Highest | Worst residual |
|---|---|---|---|---|---|
| tt | 50.062 % | 0.024 % | 50.005 % | 50.103 % | 0.103 % |
| ss | 50.116 % | 0.023 % | 50.078 % | 50.172 % | 0.172 % |

The auto-zero removes the offsets of the stages, so mismatch spreads the threshold by only 0.02 % (one sigma), and the duty error of the repeaters, which moves `clk_tile` itself, does not enter.

A step of the supply 2 ns after `az` falls (1 ns edge) and a sine of 20 mV peak to peak at 10 MHz on the supply from the start gave the following at tt and 4.0 GHz (transistors, the same cell and deck, where the threshold is 50.054 % without them):

| Supply | Threshold |
|---|---|
| step of -35 mV | 50.045 % |
| step of +35 mV | 50.031 % |
| step of +70 mV | 49.964 % |
| step of -70 mV | `dcc_high` rose 1.3 ns after the step, during its transient, while the duty lay near 48 %; its fall on the falling duty, with the nominal lag, gives 50.14 % |
| ripple at phase 0, 90, 180 and 270 degrees | 49.806, 49.754, 50.340 and 50.370 % |

A threshold costs 11.7 CPU-seconds of ngspice at 4.0 GHz and 9.5 s at 2.0 GHz at tt, each measured alone with the machine's other jobs at a load of about 4 on 8 cores. In the runs above, two side by side on a machine loaded to about 9, a threshold cost 13.6 s (tt seeds) and 15.9 s (ss seeds) at 4.0 GHz. The 5 ps time step sets the cost, since it puts at least 16 000 time points into an 80 ns run whatever the clock frequency, so the aim of 10 s a threshold is met at 2.0 GHz and missed by 15 to 60 % at 4.0 GHz.

## Not run

The spine bench does not call the measurement yet, and no sign-off row judges the threshold. Mismatch seeds were run at tt and ss at 4.0 GHz only, not at 2.0 GHz or at ff. The crossings of the specification's ranges and the wire loads of `make wireload` were not run. A droop during the compare was run as the single step above, and supply ripple only as shown.
