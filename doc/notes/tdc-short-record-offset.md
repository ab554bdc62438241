# Short TDC records with no sample that reads both turn counters

The whole sign-off of commit 7cfc01a failed the loop bench at ff and `tdc_sweep` at tt and ff with "no sample lets both counters be read, so their offset is unknown". The decoder reads turn counter A only where the sampled state lies at least three states from its boundary, counter B likewise, and it learns their offset from a sample where both can be read (states 4 to 9 and 16 to 19). The loop bench's calibration at ff sampled states 3, 13, 1, 10 and 20 in its five cycles, none of them such a state.

## Cause

Every TDC bench starts its ring from the same state, so where its samples land follows from the timing alone. Taking the samples after the ring turns forward at Start, and driving both pins through the kit buffer, moved every sample by several states, and these short records (five samples in the calibration, two interleaved halves of twelve in the sweep, each advancing about half a turn a cycle) then landed only on states where one counter is near its boundary. A long loop run meets readable states within a few cycles, so the logic is not affected.

## Fix

The bench code runs such a record once more from the ring state that moves most of its samples to where both counters can be read (`tdccode.readable_shift`, `tdcbench.readable_rerun`, with tests) and says so in its log. The ring's motion does not depend on where it starts, so the rerun gives the same differences from other states. The loop bench's calibration and `tdc_sweep` use it. A record that still has no such sample fails the bench as before.
