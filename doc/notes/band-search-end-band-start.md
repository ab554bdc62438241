# Cold start at the top band at ss

## What was seen
The logic bench's cold start at ss (N = 16, parameter set `tests/cases/logic_ss.json` fitted to the clean-clone sign-off of commit a8f61ab) never locked (`cold_start_ss`, model and RTL). The band search kept band 63 correctly, and the far-rail measurement at fine word 0 reached the target, so `cal_error` stayed low. Acquisition then started at mid-code, where band 63 runs 10.6 % slow (3.576 GHz against 4.0 GHz). The loop settled into a cycle slip every ten reference cycles, with the fine code swinging between about 16 and 98. `model.loop.run` alone at the same corner pulls in from 9.5 % and not from 10.2 %.

## Cause
At an end band the target can lie up to half the fine range from mid-code (about 16 % at ss), beyond the loop's pull-in. The plan's acquisition from mid-code only holds away from the end bands.

## Fix
When the far rail of band 63 or band 0 reaches the target, the band search runs six more 256-cycle count windows as a successive approximation on the fine word between mid-code and that rail, keeping each bit while the count still reaches 256, and acquisition starts at the result plus half a code. The search takes about 7 us longer in that case only. `cold_start_ss` then locks.
