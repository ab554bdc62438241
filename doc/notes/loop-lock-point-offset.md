# Loop settles below the lock point

In the settling run at tt, ss and ff the loop ended its 24 cycles at Tin/Ts of about 0.453 rather than 0.46, inside the 0.01 window but near its edge.

The first guess was a path offset: `Dtarget` is taken from the TDC alone, driven through 1 kOhm, while in the loop Start comes through a kit buffer and Stop from the divider. The loop bench now measures that offset with the settling run's own pin drivers (Start through the kit reference buffer, Stop from the behavioural divider's bridge). At tt it is -6.5 ps, so D reaches `Dtarget` at Tin/Ts 0.4613, slightly above 0.46, not below it (`make loop` at tt, transistor TDC).

The model's replay of the same settling run, started from its first Tin with that path offset, follows the run within 6 ps over all 24 cycles and ends at 0.455 as the run does (model against the settling run, `model_error_lock_pct` 5.7 %). The low end value is therefore the loop's own response to the 0.03 Ts start: with a damping of one the phase passes through the lock point after about ten cycles and returns to it slowly through the integral path, which takes longer than the 24 cycles of the run.

Fix: none needed in the loop for this. A figure of the settled lock point (`tin_ratio_mean`) must be taken from cycles that have settled, which a 24-cycle run from 0.03 Ts does not reach. The matched TDC pin drivers of the architecture are still to be built.
