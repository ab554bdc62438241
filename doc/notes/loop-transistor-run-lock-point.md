# The ten-cycle transistor run read the wrong correction at tt

The ten-cycle run of the whole transistor loop starts 0.01 Ts late (Tin/Ts 0.47) so that the fine code's correction shows the loop's sign. At tt it stayed between Tin/Ts 0.4688 and 0.4736 for all ten cycles, and the mean fine code over cycles 2 to 10 lay 0.32 codes above the preset code, the slow direction, so `transistor_correction_right` was 0 and `transistor_locked_cycles` 2 (`signoff sim signoff/pll.toml loop --corner tt` on branch wt-loop after commit 4db63fe, transistors). The lock rows themselves were met (Tin/Ts within 0.43 to 0.49, lock from the settling run).

First reading: the run starts at its own lock point, not 0.01 Ts from it. In that run Stop comes from the transistor divider's output stage, while the path offset that the presets use (−6.25 ps at tt) is measured with the settling run's pins (Start through the kit reference buffer, Stop from an ideal 10 ps edge), which predicts a lock at Tin/Ts 0.4615. A Tin that holds near 0.472 with a code that barely moves puts D at `Dtarget` there, so with the divider's Stop the ring's Tin is about 45 ps shorter than the pins' half-supply crossings show, against 6 ps with the ideal edge. This is inferred from the run and not measured on its own. It was taken for the unmatched TDC drive of design review B2, which the next section rules out.

Fix tried: the same driver cell and load on both TDC pins, as the architecture asks (next section). Until the sign is understood, the settling run's phase step (model error 3.0 % at tt then, 4.3 % with the matched pins) is the check on the loop's direction.

## With matched pin drivers

The same driver on both pins did not change the sign at tt. With the divider driving Stop through the reference buffer's cell and the matched latch loads, the calibration's path offset is −1.18 ps and the predicted lock point 0.4603, yet the ten-cycle run still moved the fine code +0.25 codes (`transistor_correction_right` 0, `transistor_locked_cycles` 3). Its Tin/Ts by cycle was 0.4700, 0.4707, 0.4716, 0.4726, 0.4743, 0.4738, 0.4738, 0.4714, 0.4686, 0.4684 and 0.4660 (`signoff sim signoff/pll.toml loop --corner tt` at commit 4866983, transistors). The unmatched pins are therefore not the cause, and the 45 ps inferred above does not exist as a path delay.

The Tin trace shows the loop's direction better than the code does. Tin rises by 3 to 7 ps a cycle over cycles 1 to 4, before the filter's first word can reach the oscillator, and then falls by about 8 ps a cycle from cycle 6, toward the lock point. The code figure is the mean of the seven fine lines over cycles 2 to 10. Read cycle by cycle from the same run, that mean swings between 63.0 and 65.2 codes, because four `clk_sd` ticks a reference cycle hold only a few outputs of the modulator, and the lines pass through codes such as 32 and 127 while the modulator steps across a carry. Over cycles 1 and 2, before any update, it already reads 64.8 and 64.9 against the preset 64.125. A mean over nine cycles of this trace cannot resolve a correction of a few tenths of a code, so its sign at tt says little about the loop.

At ss the same run gave the right sign (−0.40 codes, against −0.43 before), with Tin/Ts 0.4700 to 0.4734.

## The reading, not the loop

The code figure was a plain mean of the decoded lines over the solver's time points. The solver crowds its points about every line crossing, and at tt the preset code (64.125) sits on the carry from 63 to 64, where the seven lines cross a few picoseconds apart and the decoded code passes through 127 or 0. The plain mean counted those passing codes many times over, which put it about 0.7 codes high before any update reached the oscillator. At ss (code 19) and ff (code 68) no such carry is crossed, and the plain mean agreed with a time-weighted one within 0.02 codes.

Fix: the bench now takes the time-weighted mean of the code with 50 ps left out either side of every line crossing (`settled_code_mean`, with tests). Read this way from the recorded runs, the correction is −0.53 codes at tt, −0.42 at ss and −0.41 at ff in the whole sign-off of commit 350ba55, and −0.59 (tt) and −0.40 (ss) in the runs with matched pins at commit 4866983, all of the right sign. These figures were computed afterwards from the runs' recorded lines, not from new runs. Cycle by cycle the settled code at tt stays within 0.1 codes of the preset for cycles 1 to 3 and falls by 0.4 to 0.9 codes from cycle 4, as the filter's first words reach the oscillator.
