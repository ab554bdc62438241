# A lasting step up at ff recovered only through the trim's faulty mask

The logic bench case `lasting_step_up_ff` fails once the trim's mask blocks the intended Stop (`signoff sim signoff/pll.toml logic` on commit 2ecf679, model plant, ff parameter set). Its step from 0.665 to 0.735 V makes the clock about 17 % fast, beyond the centred fine range. The loop then slips phase at every few cycles, the fine word swings over most of its range about mid-code, and the run ends 20.0 % fast with lock low, no band move and no hold. Every other case passes.

## Cause

The recovery is chaotic, and on the old RTL it leaned on the mask fault of the design note on the trim's mask timing. While the clock slips, Tin/Ts is 0.5 or more at about half of the trim's slots, and there the old RTL let the filter take the masked cycle's D, a full Ts/Tst, as an error sample. In the old run with the step 3 cycles later, samples of 154 codes (Ts/Tst is about 156 at ff, while the slipping phase itself peaked near 146) appear 256 cycles apart, at about cycles 7124 and 7380. Each is a large slow kick. Soon after, the word reached the slow rail, the droop hold rose at a phase wrap (cycle 7648), re-centring moved the band from 24 to 21, and the loop locked. The step from such kicks to the recovery is inferred from these records and was not isolated.

On the new RTL no such sample reaches the filter. The fine word keeps swinging about mid-code (mean 56 to 88 in every 512-cycle window), no hold rises and re-centring never acts. The leading windows that the plan gives for a step up move the word slower by at most 4 W1 (about 1.6 %) a window, and the slipping filter takes the word back within the next window. Re-centring needs the word within one eighth of a rail for 64 cycles, which the swinging word never meets.

The case was marginal on the old RTL as well. With the step moved 1, 2, 3, 5 and 8 reference cycles later (scratch copies of the logic bench), the old RTL failed 3 of 5, ending 2.9 to 3.6 % fast, and the new RTL failed all 5, ending 7.3 to 20.0 % fast.

## Fix

Larger moves alone do not help: with the leading window's ladder extended to 8, 16 and 32 W1 in a scratch copy, the case and its five shifted steps still ended 7.3 to 20.0 % fast. Restoring the kicks would mean feeding the filter a sample that is not a phase error, so it is not an option.

The leading window now pins the word and keeps moving it slower until the lead ends, and re-centring then carries the band. The case passes and relocks 25.3 µs after the step. The steps 3 and 8 cycles later are now bench cases and pass on commit 6395c45, and the steps 1, 2 and 5 cycles later pass as scratch cases on commit 4115a7d, which has the same logic (model plant). The design note on the leading window's pin gives the rule and the figures.
