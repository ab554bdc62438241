# Stage noise read 1e5 times too high at one bias point

With the duty adjuster on ring4 and ring1 the ring runs about 3 % slower, so the 4.0 GHz code at tt moved from band 39 to band 40. In the model bench at that code, `signoff sim signoff/pll.toml model --corner tt` gave `jitter_ps = 54.2` where the earlier sign-offs gave 0.767, all of it DCO thermal noise. The stage noise at the first of the ten bias points was 1.65e-17 A²/Hz, against 2e-22 to 6e-22 at the others.

Cause: at band 40 the `.noise` operating point of the stage deck had a singular node (ngspice warned on `xload.band4_n`) and left the internal node of one BSIM-CMG device at 3.9e16 V. The noise of that device then swamped the stage's. Nothing in the deck caught it, because the spectrum still fitted white plus 1/f noise.

Fix: the stage noise deck carries `.option rshunt=1e12`, a 1 Tohm resistor from every node to ground. Rerun on the same deck, the first bias point read 1.85e-11 A/√Hz at 1 GHz instead of 4.06e-9, and the other nine points moved by less than one part in 1e8.
