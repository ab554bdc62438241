# Stage noise read 1e5 times too high at one bias point

With the duty adjuster on ring4 and ring1 the ring runs about 3 % slower, so the 4.0 GHz code at tt moved from band 39 to band 40. In the model bench at that code, `signoff sim signoff/pll.toml model --corner tt` gave `jitter_ps = 54.2` where the earlier sign-offs gave 0.767, all of it DCO thermal noise. The stage noise at the first of the ten bias points was 1.65e-17 A²/Hz, against 2e-22 to 6e-22 at the others.

Cause: at band 40 the `.noise` operating point of the stage deck had a singular node (ngspice warned on `xload.band4_n`) and left the internal node of one BSIM-CMG device at 3.9e16 V. The noise of that device then swamped the stage's. Nothing in the deck caught it, because the spectrum still fitted white plus 1/f noise.

Fix: the stage noise deck carries `.option rshunt=1e12`, a 1 Tohm resistor from every node to ground. Rerun on the same deck, the first bias point read 1.85e-11 A/√Hz at 1 GHz instead of 4.06e-9, and the other nine points moved by less than one part in 1e8.

Second failure, at ff: in the whole sign-off of commit 779d202 (a clean clone, `.ci/run`), the model bench at ff locked at band 19, fine 67.9, and the `.noise` operating point of the sixth bias point (Vin 0.683 V, Vhold 0.349 V) failed with the 1 Tohm shunt: gmin and source stepping failed on singular internal nodes of the idle enable devices (`xload.nmpe3`, `xload.nmpe2`) and the transient start stopped on a time step too small. ngspice then had no plot for that point, so `wrdata` wrote the fifth point's spectrum again into the sixth point's file, and the four points after it had no plot at all. The bench failed on ngspice's error lines, as it should, and the sign-off ended SIGNOFF FAIL on `settle`.

The same deck with `rshunt=1e10` and with `rshunt=1e9`, run by hand on that run's files, gave all ten points; those two agree within 1.5e-6 at every point and frequency, and the first five points agree with the 1 Tohm run within 2e-7. But `signoff sim signoff/pll.toml model --corner tt,ff` with 10 Gohm on every deck gave `jitter_ps` 0.625 at ff and 25.8 at tt: at tt (band 40) the 10 Gohm shunt left one bias point at 1.65e-17 A²/Hz of white noise, the failure that 1 Tohm had cured. No one shunt served both corners.

Fix: the bench runs the stage noise deck with a 1 Tohm shunt, and again with 10 Gohm when that deck stops or when any bias point's white noise exceeds 100 times the median of the ten (`benchlib/stagenoise.outliers`; the points of one cycle spread by about 3 to 1). A corner where neither shunt gives ten good points fails the bench. The figures of the bench with this rule are given in the README, below the results table.
