# ISF mean unresolved at ff

With the duty adjuster on ring4 and ring1, the model bench at ff stopped in its fit check: the period mean of the ISF from 24 kicks was 2.66e10 rad/C against 5.57e9 rad/C from the DC current steps, more than 30 % of the larger apart (`signoff sim signoff/pll.toml model --corner ff`). The earlier sign-offs at ff had passed with 4.0e9 and 9.9e9 rad/C.

Cause: at ff the ring's ISF is almost symmetric, so its mean is about 1 % of its rms (2.2e12 rad/C). Each kick's phase step of about 260 fs carried up to 18.8 fs of fit residual, 7 %, so the mean of 24 kicks is known only to about 1.5 % of the rms, more than the mean itself. The check compared two numbers that the run cannot tell apart, and its verdict moved with any change of the ring's loading.

Fix: a mean and a DC value that both lie below a tenth of the ISF's rms are compared against 30 % of that tenth instead (`ISF_RESOLUTION` in `model/params.py`). At tt and ss, where the mean is 4 to 8 % of the rms, the check is unchanged in effect. `tests/test_model_params.py` keeps a case with the ff figures, which passes, and two with a difference of 4 % of the rms, which fail.
