# The ten-cycle transistor run sits at its own lock point

The ten-cycle run of the whole transistor loop starts 0.01 Ts late (Tin/Ts 0.47) so that the fine code's correction shows the loop's sign. At tt it stayed between Tin/Ts 0.4688 and 0.4736 for all ten cycles, and the mean fine code over cycles 2 to 10 lay 0.32 codes above the preset code, the slow direction, so `transistor_correction_right` was 0 and `transistor_locked_cycles` 2 (`signoff sim signoff/pll.toml loop --corner tt` on branch wt-loop after commit 4db63fe, transistors). The lock rows themselves were met (Tin/Ts within 0.43 to 0.49, lock from the settling run).

Cause: the run starts at its own lock point, not 0.01 Ts from it. In that run Stop comes from the transistor divider's output stage, while the path offset that the presets use (−6.25 ps at tt) is measured with the settling run's pins (Start through the kit reference buffer, Stop from an ideal 10 ps edge), which predicts a lock at Tin/Ts 0.4615. A Tin that holds near 0.472 with a code that barely moves puts D at `Dtarget` there, so with the divider's Stop the ring's Tin is about 45 ps shorter than the pins' half-supply crossings show, against 6 ps with the ideal edge. This is inferred from the run and not measured on its own. This is the unmatched TDC drive of design review B2, which the pending list keeps open as `matched_tdc_pins`.

Fix: none in the bench. The same driver cell and load on both TDC pins, as the architecture asks, removes the offset. Until then the correction's sign from the ten-cycle run does not show the loop's direction, and the settling run's phase step (model error 3.0 % at tt) is the check on it.
