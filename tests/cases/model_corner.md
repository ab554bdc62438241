# Made-up model corner

`model_corner.json` is a made-up test input for the model's tests and the phase noise plot, not a measured
corner. Its values are typical magnitudes for the typical corner: a 4.0 GHz DCO at 0.25 % a code with a supply
sensitivity of 1.8, state times of 33.1 ps both ways, a sinusoidal skew of 1 ps amplitude, a 30 ps divider, a Stop window of 140 ps after Start, a
flat ISF of 3e13 rad/C, 1e-23 A²/Hz of thermal and 1e-15 A² of flicker noise at each stage output, a TDC ring
whose white phase noise (1.5e3 rad² Hz) makes it wander 0.2 ps in one reference period with its flicker corner
near 1 MHz (1.5e9 rad² Hz²), and the register words that `model.logic` gives for these gains. A plot drawn from it must not be committed.
