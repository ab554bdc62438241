# DCO flicker cancelled through the ISF's lobes

## What was seen
The model bench read one total noise current of a ring stage at each of its ten bias points, fitted it as white plus 1/f noise, and took the flicker term as the square of the period mean of g·√K, with g the ISF and K the stage's total flicker coefficient. In `signoff sim signoff/pll.toml model --corner tt` on commit 0951ec7 this gave a 1/f³ corner of 156 Hz and a free-running L(1 MHz) from flicker of −137.3 dBc/Hz (model, from transistor `.noise` and kicks). A ring of RVT devices at 0.7 V should have its corner in the hundreds of kilohertz.

## Cause
The pull-up devices carry the flicker while the output is high and the pull-down devices while it is low, and the ISF has opposite signs in those two halves of the cycle. Each device's flicker is slow, so over a cycle it acts as one current whose size follows √K of that device. Summing the devices' K first and taking √ of the sum treats the pull-up's and the pull-down's noise as one source, so their contributions through the two lobes cancel. They are independent devices, so their terms must add as powers.

## Fix
The stage noise deck now asks `.noise` for its per-device summary (the fourth argument of `noise`, `pts_per_summary`), and the bench writes each device's `onoise_n.<instance>.<device>_1overf` contribution beside the stage's total at every bias point. For each device K is the mean of f·S(f) from 1 kHz to 1 MHz, where every device's transfer to the held output is flat. A device whose density departs from 1/f by more than 25 % there fails the bench. Devices whose flicker stays under 1e-6 of the stage's largest are left out. The model then takes

    flicker coefficient = stages · Σ_device (mean over the cycle of g·√K_device)²

and the thermal term stays the mean of g²·S_white over the cycle, because white noise of independent devices adds in power at every instant either way. `corner.json` carries the devices under `oscillator.flicker_devices`, and the fit check requires that their K add up to the stage's fitted flicker within 5 % at every bias point (plus 1e-3 of the largest point). A corner without devices still loads, but the model refuses to compute its flicker.

## Result
Same command at tt on commit 10ccda3, against the run of 0951ec7 above (both model figures from transistor runs):

| Figure | 0951ec7 | 10ccda3 |
|---|---|---|
| 1/f³ corner | 156 Hz | 178 kHz |
| free-running L(1 MHz), flicker alone | −137.3 dBc/Hz | −106.7 dBc/Hz |
| free-running L(1 MHz), thermal and flicker | −99.26 dBc/Hz | −98.55 dBc/Hz |
| `jitter_dco_flicker_ps` | 0.0025 | 0.085 |
| `jitter_ps` | 0.7667 | 0.7714 |

Ten devices of the stage under test are kept, the base drivers, and both enabled slices (band 40 sets bits 3 and 5) with their enable devices. Their K add up to the stage's fitted flicker within 2e-4 at every point. The base pull-up and pull-down give 28 % and 25 % of the flicker term, slice 5's four devices 38 %, and slice 3's 9 %. The load stage's devices and the idle slices lie below 1e-9 of the largest. The loop suppresses the DCO's noise below its bandwidth, so the jitter moves by 0.005 ps only, but the free-running noise during a droop hold follows the new term.

At ss (`signoff sim signoff/pll.toml model --corner ss` on commit e0dd758, band 63, so all six slices are on) 26 devices are kept. The corner moves from 0.2 Hz (the sign-off of 350ba55, old model) to 100 kHz, the flicker L(1 MHz) from −164.2 to −107.2 dBc/Hz, `jitter_dco_flicker_ps` from 0.0001 to 0.080 and `jitter_ps` from 0.982 to 0.985. At ff (`--corner ff` on commit 7cf9b81, band 19, bits 0, 1 and 4) 14 devices are kept, after the stage deck's usual retry with the 10 Gohm shunt. The corner moves from 2.2 kHz to 342 kHz, the flicker L(1 MHz) from −127.2 to −105.3 dBc/Hz, `jitter_dco_flicker_ps` from 0.008 to 0.101 and `jitter_ps` from 0.625 to 0.633. The ss and ff runs took 8.2 and 8.9 CPU-minutes, against 8.6 and 9.7 in the sign-off of 350ba55.

Ten bias points resolve the term. The same stage deck rerun by hand at 20 and 40 bias points (taken from the same cycle of the tt free run of the sign-off of 350ba55, with that run's ISF) gave corners of 173 kHz and 173 kHz and a flicker L(1 MHz) of −106.8 dBc/Hz at both, against 178 kHz and −106.7 dBc/Hz at ten.

The stage noise deck took 5 s of the bench's 9.2 CPU-minutes at tt, against 4 s of 8.4 CPU-minutes in the run of 0951ec7. The two runs were made one after the other, and the second ran under a heavier load (its kick transient, the same circuit, took 123 s against 105 s), so most of the difference is load.
