# Gain calibration across a wrap of Tin

The calibration freezes the loop and steps the word by ±16 codes, so Tin moves by about 10 codes of D a cycle. In `gain_cal_droop_up_tt` the droop in the first up phase leaves Tin about 0.04 Ts after a Start, and every later attempt then carries D across that wrap. The jump of almost 2 Ts/Tst exceeds the 64-code limit and was always discarded. Since the logic bench's plant reads the ring a Stop window after each Start, the samples next to the jump read up to 2c/Tst off as well (8.5 codes on the made-up corner). A slow clock biases the step before the jump and one or two after it, and a fast clock the one or two before it. In the second attempt the up phase kept steps of 1 and 7 codes beside 10 and 11, the means of 7.25 and −9.0 codes still agreed within 25 %, and the measured slope came out 130, where the clean steps give 157.

## Fix

A candidate step now waits in a two-deep queue. A step of more than 64 codes clears the queue and blocks the candidates of the next two edges, so a step is used only when no jump lies within two steps of it. The jump watch covers every valid sample of the attempt, including the settling samples and the turn between the phases, because D does not stop at a phase boundary. A wrap on the first samples of the second phase therefore still drops the last two steps of the first phase. Steps still queued at the second phase's last sample are accepted. MIN_STEPS, the 25 % symmetry check, the clamp and the fault after four attempts are unchanged.

A repeated attempt runs its phases in the other order. With the word held, each attempt retraces the same path of D, and with the queue alone all four attempts met the wrap at the same place in the up phase, kept one up step and ended in the fault. Down first, the wrap falls in the settling samples and both phases are clean.

Note that a wrap within two samples after the second phase's last sample is not seen. Closing this gap would cost two more edges in every attempt. With the word held, D there retraces values that the first phase's used samples have already crossed, so such an attempt has normally lost those steps to the same wrap.

## Results

`gain_cal_droop_up_tt` of the logic bench (`python3 -m benches.logic.run`). These are model and RTL runs, not transistors. The queue-only run used a scratch state of the tree.

| RTL | Attempts | Kp (nominal 53) | Ki | Bandwidth |
|---|---|---|---|---|
| commit ee50d0a | 2 | 63 | 509 | 5.92 MHz, fail |
| queue, same order on a repeat | 4, fault | 53 | 428 | 4.98 MHz, fail on the fault |
| commit 637ef1a | 2 | 52 | 422 | 4.88 MHz, pass |

On commit f9e9384 the whole bench passed all 41 cases. The cases with the DCO gain 5 % and 10 % off nominal gave the same Kp and Ki as on ee50d0a (50, 55, 48 and 57). `gain_cal_droop_down_tt` went from Kp 54 (5.07 MHz) to 53 (4.98 MHz), because its repeat now runs down first.

A scratch scan of the twin tested 200 phases of Tin, 20 ps apart, on a simplified held plant with a Stop window (c = 140 ps, Tst = 33.1 ps, 9.7 codes a step). These figures are model only. With the old rule 32 calibrations were more than 5 % off (at worst 38 %) and 13 ended in the fault. With the queue alone none was more than 1.4 % off, but 56 ended in the fault. With the swapped order on a repeat none ended in the fault, and none was more than 1.4 % off. The swap left no fault at the ss and ff Stop windows either, with DCO gains of 0.7 to 1.4 times nominal.
