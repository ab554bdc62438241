# Behavioural TDC turned its ring 1 ns late

With the trim running, `make loop-behavioural` at tt stopped locking: five cycles after the masked Stop of cycle 4, Tin/Ts fell from 0.474 to 0.442 in one cycle, and the run ended with `lock_cycles` 1 and `tin_ratio_mean` 0.4429 (against 10 and 0.4533 on the tree before the trim ran in the loop). The transistor TDC's runs were not affected: there the masked cycle read 121 codes against Ts/Tst = 121.0.

## Cause

In `spice/behav/tdc.sp` the mode flop and the sample flops are XSPICE `d_dff` models that set only their clock, set and reset delays. Their output `rise_delay` and `fall_delay` then take the model's default of 1 ns, so the behavioural ring turned forward 1 ns after each Start and backward 1 ns after each Stop, while its samples were taken 10 ps after Start. In an ordinary cycle the common delay cancels in D. In a masked cycle the ring was still running backward over that 1 ns at the next sample, as in the note on the masked cycle reading short, but with a gap of 1 ns: a debug copy of the run at tt showed the masked cycle advancing about 60 states instead of 121 and the next one about 57 states, so the filter took a sample some 60 codes high.

## Fix

Both flop models set `rise_delay` and `fall_delay` to 1 ps, as the behavioural duty bank's flops already did. `LOOP_BLOCKS=behavioural signoff sim signoff/pll.toml loop --corner tt` then gave `lock_cycles` 10, `tin_ratio_mean` 0.4540 and 7.7 CPU-minutes (behavioural TDC, oscillator and dividers, logic in Icarus with the trim on). The other corners were not run.
