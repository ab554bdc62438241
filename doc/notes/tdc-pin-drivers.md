# TDC pin drivers

Start and Stop reach the mode latch through identical paths, and both pins are driven by the same cell with the same load, so that the ring's Tin equals Tin at the pins. The cell is the kit's `BUFx4_ASAP7_75t_R`.

| Where | Start | Stop |
|---|---|---|
| Loop (`spice/pll.sp`) | `xref_buffer` from `ref` | `xstop_buffer` from the divider's output `div_out` |
| TDC benches (`tdcbench.pin_drivers`) | buffer behind 50 Ohm from `start_source` | buffer behind 50 Ohm from `stop_source` |
| Model bench TDC runs | buffer behind 50 Ohm from the reference source | buffer after the transistor divider |
| Loop bench divider fit | | buffer after the transistor divider, unloaded |

Inside `tdc_latch` each pin drives only the first inverter of its own delay line. The sample pulse gate hangs on `start_d12` and `start_d17`, past the set tap, and a dummy inverter on `stop_d11` carries the load that the first sample-delay stage puts on `start_d11`, so the two lines carry the same loads up to their set and reset taps (the note on TDC samples taken after the ring turns forward). The figures below were taken with an earlier form, in which the sample gate hung on Start and `start_d5` and a dummy copy of it on Stop and `stop_d5`.

In a TDC bench the two buffers sit on their own source (`vpins`), so that the TDC's supply current stays its own. In the rejection bench that source stays quiet at the nominal voltage while the TDC takes the ripple. On the rippled supply the two buffers' delays would differ by the ripple's change over Tin, an error in Tin made before the TDC that no TDC can reject.

## Power-up glitch

The benches start from `uic`. A buffer whose supply comes on at once drives its output up while its first stage is still low, to 0.33 V at tt (half the supply is 0.35 V), close to a false edge. The bench source therefore ramps over 100 ps, which holds the glitch to 0.17 V (ngspice on the kit cell alone, tt, 1 fF load). The loop's buffers sit on the core supply, which comes on at once, so the loop's settling run at tt now lists a first cycle of Tin/Ts 0.014 with no counted edges, a Start and a Stop glitch 56 ps apart during reset. It lies before the reset's release, and no figure reads it.

## Figures

One-bench runs at tt (and the loop at ss) at commit 4866983, transistors, against the whole sign-off of commit 350ba55. CPU figures were measured with other simulations on the machine.

| Bench and figure | Before | After |
|---|---|---|
| `tdc_sweep` `max_error_codes` | 0.539 | 0.781 |
| `tdc_sweep` `mean_error_codes` | −0.032 | +0.099 |
| `tdc_sweep` `cpu_minutes` | 3.46 | 3.84 |
| `model` `path_offset_ps` | −1.58 | −0.90 |
| `model` `divider_delay_ps` (now to the buffered Stop pin) | 29.9 | 54.9 |
| `model` `settle_ns`, `jitter_ps` | 144, 0.7667 | 140, 0.7669 |
| `model` `cpu_minutes` | 8.89 | 8.93 |
| `tdc_psr` `rejection_db` | 18.91 | 18.47 |
| `tdc_psr` `rejection_code_db` | 17.99 | 18.93 |
| `tdc_psr` `cpu_minutes`, Newton iterations | 18.9, 282,541 | 16.7, 282,895 |
| `loop` calibration path offset | −6.25 ps | −1.18 ps |
| `loop` `tin_offset` | +0.00143 Ts (from the recorded cycles) | −0.00025 Ts |
| `loop` `cpu_minutes` | 34.9 | 33.5 |
| `loop` at ss: path offset, `tin_offset` | −7.67 ps, +0.00119 Ts | +2.02 ps, −0.00061 Ts |
| `loop` at ss: `cpu_minutes` | 32.5 | 32.4 |

The sweep's mean error of +0.1 codes is a path offset of about +1.6 ps, and its worst error stays within the 1-code row. The rejection at 0.46 rose from 0.387 to 0.418 states of tone, a change of 0.031 states, which lies within the 0.05 states of tone that two records differing only in their time step already show (Rejection bench in CI, section Step attempts). The figure still meets the 16 dB row and, as before, misses the 19 dB stretch at tt.
