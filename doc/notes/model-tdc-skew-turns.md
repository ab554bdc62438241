# TDC skew left in the ring

The cycle-by-cycle model now applies the TDC's skew where the IRO-TDC article puts it (Section II-B): every mode change leaves a displacement in the ring's phase, and that displacement stays there. The sampled code is the plain floor of the ring position. Before this change the model read the skew as an error of each sample, so it reached D through the first difference of two samples, while the noise model already took it as white.

## How the model applies it

`model.converter.ring_window` runs the ring from one sample to the next, a stop window after each Start. At every turn, the Stop that turns the ring backward and the Start that turns it forward, the position moves back by φskew(j)/Tst states, where j is the state boundary nearest the ring's position at that moment and φskew(j) is the table that the model bench fits. A positive φskew is a lag, as in the bench's fit, and it acts in the same sense whichever way the ring turns. A Start that finds the ring already running forward, after a masked or slipped Stop, leaves nothing. `model.converter.turned` gives the position after one turn.

## Why the skew term changed

The article combines the two mode changes of a cycle into one φskew a cycle (its equation 2) and, for simplicity, estimates that term's spread from the range of the curve. It leaves the exact variance open. The project's table is the displacement of one mode change, and each D holds two of them: the turn at its Stop and the turn at the next Start. `skew_psd` counted one, so it gave half the variance that two turns at unrelated phases give.

At a steady Tin the two turns are not unrelated. The Start's turn lies (Ts − Tin − path offset)/Tb states behind the Stop's, so the variance a D carries is 2 var + 2 cov(φskew) at that lag, anywhere from 0 (half a turn) to 4 var (a whole number of turns). `model.converter.skew_pair_variance` computes it from the table, weighting the two boundary distances that the nearest-boundary look-up can give. `skew_psd` takes the lag as an argument, and `output_psd` passes the one at the lock point. Without a lag it assumes turns at unrelated phases (2 var). All of these assume that the ring's phase at the Stop spreads evenly over a turn. A noiseless 20 000-cycle run with a random table of 1 ps rms agrees with them within 4 %.

With the converter fits in `tests/cases/logic_tt.json`, `logic_ss.json` and `logic_ff.json`, the output jitter of the skew from 1 to 125 MHz moves as follows (model figures).

| | tt | ss | ff |
|---|---|---|---|
| Skew rms of the table | 0.472 ps | 0.856 ps | 1.345 ps |
| Lag at the lock point, states (modulo a turn) | 64.83 (20.83) | 50.06 (6.06) | 83.47 (17.47) |
| Variance a D carries, in var(φskew) | 0.68 | 3.75 | 1.90 |
| Skew jitter, one turn a D (before) | 81 fs | 147 fs | 231 fs |
| Skew jitter, two turns at the lag (now) | 66 fs | 284 fs | 318 fs |

The TDC's budget of 1.0 ps at tt keeps a wide margin. The made-up corner of the tests (a 1 ps sinusoid whose lag is close to three whole turns) carries 3.9 var, so its skew term doubles.

## Tests

`tests/test_model_converter.py` works a three-cycle sequence with a skew of j ps at boundary j by hand, and checks the pair variance on a two-valued table. `tests/test_model_noise.py` checks `skew_psd` against hand values and against open-loop codes with scrambled Tin, whose block sums show the term white. `tests/test_model_loop.py` compares a long noiseless loop run with `skew_psd` at the lock point's lag.
