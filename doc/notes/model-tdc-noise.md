# TDC skew and ring noise in the model

The model takes the TDC's noise from the noise model of the IRO-TDC journal article (a noise-shaping TDC on an inverted ring oscillator). The design review of the architecture (rows M2 and M3) found two faults in how the model used it. Both are fixed, and the model bench now measures the ring's own phase noise.

## Skew entered shaped

The model multiplied the skew noise by |1 − z⁻¹|², as if φskew were an error in reading the ring. The article's Section II-B has every mode change leave its displacement in the ring's phase, so φskew enters each D once and is white at the sample rate. Its Tin-referred variance is a quarter of the variance of the skew table over one turn, because a state is half a state of Tin.

`model.noise.skew_psd` now leaves out the first difference. Run on the fits of the whole sign-off of commit 350ba55, the skew term moves from 29 to 81 fs at tt, from 52 to 147 fs at ss and from 83 to 231 fs at ff (model figures). The time-domain model and the count of turns that a D carries were mended later (`model-tdc-skew-turns.md`).

## The ring's own phase noise was missing

The article's Section II-C gives the ring's phase noise as first-order shaped. In an IRO the ring runs the whole period in one mode or the other, so it gathers the same phase noise for any Tin. The model had no such term.

The model now carries two coefficients in `Converter`: `ring_thermal` (rad² Hz, S_φ = ring_thermal/(2πf)²) and `ring_flicker` (rad² Hz², S_φ = ring_flicker/f/(2πf)²). The white part makes the ring wander ring_thermal·Ts/2 rad² in one reference period, and half of that walk, in time, is Tin, so the source `tdc_ring` is white at the converter. The flicker part leaves a 1/f density there. Both pass through the loop's tracking response like the other converter terms. Validation rejects negative or non-finite coefficients, and a white coefficient that would let the ring wander a whole state in one reference period.

## Measurement

The model bench runs the TDC's own ring, taken from `spice/tdc.sp` (stages, mode switches and samplers), free-running with its mode held forward and its samplers holding. The turn counters are left out, because they hang on the samplers' taps and not on the ring's nodes.

1. A free run of 3.6 ns at 1 ps steps gives the state time from every node crossing after 1.2 ns, the supply current, and 16 bias points of the stage that drives node n3 (its inputs n2 and n0) over its last whole cycle.
2. 32 charge kicks of 0.3 fC on n3, two ring periods apart, give the ISF. Each kick's step is fitted on the rising and falling edges of all eleven nodes (`benchlib/isf.phase_steps`).
3. A `.noise` of one stage with its mode switches, its inputs and output set to each bias point, gives white and flicker current noise (`benchlib/stagenoise.fit`).

The white coefficient is 11 times the period mean of g²·W. For flicker, the pull-up's and pull-down's devices are independent, so the lobes where the ISF is positive (the node's rise) and negative (its fall) each give their own mean of g·√K, and these add as powers (`benchlib/ironoise.coefficients`).

Only the forward mode is measured. The backward mode uses the B drivers and switches, which have the same sizes and mirror the A wiring, and the TDC runs of the same bench give forward and backward state times within 0.01 % (33.3395 and 33.3419 ps at tt).

The node charge matters. With 1 fC kicks the ISF's rms came out 7 % lower than with 0.1 or 0.3 fC, which agree within 0.3 %, so the bench uses 0.3 fC. The mode switches add little of their own noise. With ideal A rails in place of the switches, the stage's white noise rises by 5 to 10 % at every bias point, because the switches' resistance no longer degenerates the drivers. Counting the switches' noise as part of each stage's own therefore makes a small error. These checks were development runs of the bench's own decks with the tt header, outside the sign-off.

## Results

`signoff sim signoff/pll.toml model --corner CORNER` at commit 889a470 gives, from transistors for the ring and from the model for the jitter:

| Figure | tt | ss | ff |
|---|---|---|---|
| Ring frequency (`ring_frequency_ghz`) | 1.375 GHz | 1.042 GHz | 1.769 GHz |
| Ring supply current (`ring_current_ua`) | 229 µA | 148 µA | 358 µA |
| ISF rms (`ring_isf_rms`) | 4.86e13 rad/C | 5.96e13 rad/C | 3.95e13 rad/C |
| White coefficient (`ring_thermal`) | 2.34e5 rad² Hz | 2.83e5 rad² Hz | 1.94e5 rad² Hz |
| Flicker coefficient (`ring_flicker`) | 1.95e11 rad² Hz² | 1.35e11 rad² Hz² | 2.47e11 rad² Hz² |
| L(1 MHz) of the free ring (`ring_pn_1mhz_dbc`) | −82.7 dBc/Hz | −82.8 dBc/Hz | −82.5 dBc/Hz |
| Figure of merit (`ring_fom_dbc`) | −153.4 dBc/Hz | −153.2 dBc/Hz | −153.3 dBc/Hz |
| Wander over one reference period (`ring_period_jitter_ps`) | 2.50 ps | 3.63 ps | 1.77 ps |
| Output jitter of the ring, 1 to 125 MHz (`jitter_tdc_ring_ps`) | 0.471 ps | 0.647 ps | 0.347 ps |
| Output jitter of the skew (`jitter_skew_ps`) | 0.081 ps | 0.147 ps | 0.231 ps |
| Total output jitter (`jitter_ps`) | 0.903 ps | 1.184 ps | 0.747 ps |

The whole sign-off of commit 350ba55 gave `jitter_ps` = 0.767, 0.982 and 0.625 ps at tt, ss and ff, and every other figure of the bench is unchanged. The ring is now the second source after the TDC's quantisation (0.591 ps at tt) and ahead of the DCO's thermal noise (0.451 ps). Below 1 MHz its flicker part dominates the output phase noise (`doc/phase_noise_tt.png`, drawn from the tt run's `corner.json`). The jitter row (5 ps) and the stretch row (4 ps) keep a wide margin.

The ring's runs take 2.7, 2.9 and 2.2 CPU-minutes at tt, ss and ff (free run, kicks and `.noise`, one core each). The bench took 10.4, 10.8 and 12.0 CPU-minutes against 8.9, 8.6 and 9.7 in the sign-off of 350ba55, on a machine under a different load.
