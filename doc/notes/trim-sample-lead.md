# The masked cycle reads short of Ts/Tst on transistors

With the trim running in the loop bench's transistor runs, the masked cycle's D read 115 codes in the settling run and 116 in the ten-cycle run, against Ts/Tst = 121.0 codes from the ring's state time (33.06 ps). The cycle after it read 4 to 6 codes above its neighbours (+2 against −4 to −5 in the settling run, −2 against −6 to −7 in the ten-cycle run). The filter takes that second sample, and the settling run then parts from the model's replay from cycle 9 on by up to 18 ps, so `model_error_pct` rose from 3.03 % to 12.38 % at tt. Both runs come from `signoff sim signoff/pll.toml loop --corner tt` on commit 59a7bd5 (transistor TDC in both runs).

## Cause

The samplers take the ring's phase shortly after the Start pin (their pulse comes from Start and its fifth delayed copy), while the mode latch turns the ring forward 125 ps after the Start pin (measured on the mode node in the same runs). In an ordinary cycle the ring is running backward over that gap at every Start, so the gap cancels in D. After a masked Stop the ring is already running forward at the next Start, so that sample is taken 2λ/Tst later in ring phase, λ being the gap from the sample to the mode change. The masked cycle's D then reads Ts/Tst − 2λ/Tst and the next cycle's D reads 2λ/Tst high. A deficit of 5.5 codes gives λ ≈ 91 ps at tt.

This was checked in the model. Taking 5.5 codes off the model's reading at the Start after the masked cycle gives D of 115 and +2 as the run does, and the settling run's model error falls from 12.38 % to 3.86 %.

## Effect

- The trim averages samples that are 4.5 % short, so `Dtarget` comes out 0.44 codes too small in magnitude. This moves the lock point up by about 0.0018 Ts, which is nearly half of the ±0.004 Ts allowed for the static offset.
- Every 256 cycles the filter takes one sample about 5.5 codes high, a kick of about 15 ps in Tin that the model's jitter does not hold.
- The model's replay masks the same cycle as the run (`model_masked_match_lock` = 1), but it has no sample lead, so the model error now includes the kick.

## Fix

The TDC latch now takes its samples after the ring has turned forward at Start, which is the first way below with a margin after the turn (the note on TDC samples taken after the ring turns forward). The two ways that were weighed:

- In the TDC latch, the samplers can be clocked at the instant the mode changes (from the same delayed Start that sets the latch), so λ is zero. This changes the TDC cell and every TDC bench.
- In the trim, both the masked cycle's D and the next one can be withheld, and their sum less the loop's D taken as the sample. The sum is Ts/Tst plus an ordinary D at any λ and corner, because the ring's phase is absolute. This withholds two samples from the filter, the lock detector and the droop hold.

With the sample after the turn the model needs no λ, because the transistor TDC reads a masked cycle as the model does.
