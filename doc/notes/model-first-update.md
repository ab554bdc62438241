# The model's first filter update can come one edge early

## What was seen
The logic bench's plant (`benches/logic/plant.py`) drove `pll_ctrl` in Verilator from a preset start on the made-up corner of `tests/cases/model_corner.json` (N = 16, start word 1920, Tin/Ts 0.4599, ring at position 0.5). Beside it, `model.loop.run` ran from the same start. With the model's default first update (`Start.updates_after = 3`, the falling edge of cycle 3) the two differed in 42 of the first 100 values of D and by up to 40.5 ps of Tin. With the first update on the falling edge of cycle 4 they agreed exactly (no D differed, Tin within 0 fs). Both figures come from `python3 -m benches.logic.run`, a model-and-RTL run, not transistors.

## Cause
`tdc_decode` flags a D invalid when its two samples share no trusted turn counter and the counter offset has not been learned yet. At this start the first two samples fell in ring states 12 and 0, so the decoder rejected the D of cycle 1 and the filter first updated one edge later. The model assumes that the first D is always valid.

## Fix
Not made yet. The model must take the decoder's trust rule for the first samples (the plant already carries a transcription of the decoder, `TdcDecode`), so that `updates_after` follows from the start's ring position instead of a constant. Until then, a replay in the `loop` bench whose start puts the first two samples on counters that share no trusted state starts one update early; the replays of the clean-clone sign-off of commit d80611b agreed with the transistors within 5.7 % at tt and 5.6 % at ss all the same.
