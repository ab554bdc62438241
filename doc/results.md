# Results

Each value below was printed by `signoff run signoff/pll.toml`, the whole sign-off, in the run of .ci/run in a clean clone of commit 8c8eec0 with an empty HOME on 8 cores, nothing else running (81 minutes, SIGNOFF OPEN). `python3 doc/results.py` generated this table from that run's values; do not edit it by hand. Every figure comes from simulated schematic netlists with no layout, and the last column names the run and which of its blocks were transistors. Rows that gave no figure are listed with their reasons in `signoff/pending`.

| Row | Figure | Corner | Value | Unit | Limit | From |
|---|---|---|---|---|---|---|
| lock_typical | `loop.lock_cycles` | tt | 10 |  | at least 10 | settling run of the loop bench: transistor TDC, spine and kit buffers, behavioural oscillator and dividers fitted at the corner and behavioural duty bank, logic in Icarus, schematic |
| lock | `loop.lock_cycles` | tt | 10 |  | at least 10 | settling run of the loop bench: transistor TDC, spine and kit buffers, behavioural oscillator and dividers fitted at the corner and behavioural duty bank, logic in Icarus, schematic |
| lock | `loop.lock_cycles` | ss | 10 |  | at least 10 | settling run of the loop bench: transistor TDC, spine and kit buffers, behavioural oscillator and dividers fitted at the corner and behavioural duty bank, logic in Icarus, schematic |
| lock | `loop.lock_cycles` | ff | 10 |  | at least 10 | settling run of the loop bench: transistor TDC, spine and kit buffers, behavioural oscillator and dividers fitted at the corner and behavioural duty bank, logic in Icarus, schematic |
| tin_ratio_low | `loop.tin_ratio_min` | tt | 0.4692 |  | at least 0.43 | ten-cycle transistor run of the loop bench: every block on transistors, logic in Icarus, schematic |
| tin_ratio_low | `loop.tin_ratio_min` | ss | 0.4695 |  | at least 0.43 | ten-cycle transistor run of the loop bench: every block on transistors, logic in Icarus, schematic |
| tin_ratio_low | `loop.tin_ratio_min` | ff | 0.4709 |  | at least 0.43 | ten-cycle transistor run of the loop bench: every block on transistors, logic in Icarus, schematic |
| tin_ratio_high | `loop.tin_ratio_max` | tt | 0.4734 |  | at most 0.49 | ten-cycle transistor run of the loop bench: every block on transistors, logic in Icarus, schematic |
| tin_ratio_high | `loop.tin_ratio_max` | ss | 0.4734 |  | at most 0.49 | ten-cycle transistor run of the loop bench: every block on transistors, logic in Icarus, schematic |
| tin_ratio_high | `loop.tin_ratio_max` | ff | 0.4762 |  | at most 0.49 | ten-cycle transistor run of the loop bench: every block on transistors, logic in Icarus, schematic |
| power | `loop.power_mw` | tt | 4.538 | mW | at most 30 | ten-cycle transistor run of the loop bench: every block on transistors, logic in Icarus, schematic |
| model_agreement | `loop.model_error_pct` | tt | 3.86 | % | at most 20 | model replay of the loop bench's settling run against that run (transistor TDC, spine and kit buffers, behavioural oscillator, dividers and duty bank, logic in Icarus), schematic |
| model_agreement | `loop.model_error_pct` | ss | 3.527 | % | at most 20 | model replay of the loop bench's settling run against that run (transistor TDC, spine and kit buffers, behavioural oscillator, dividers and duty bank, logic in Icarus), schematic |
| model_agreement | `loop.model_error_pct` | ff | 2.645 | % | at most 20 | model replay of the loop bench's settling run against that run (transistor TDC, spine and kit buffers, behavioural oscillator, dividers and duty bank, logic in Icarus), schematic |
| tdc_rejection | `tdc_psr.rejection_db` | tt | 18.01 | dB | at least 16 | transistors, TDC bench, the ring's phase at each Start over one ripple period at Tin/Ts 0.46 and 0.95, schematic |
| tdc_rejection | `tdc_psr.rejection_db` | ss | 19.55 | dB | at least 16 | transistors, TDC bench, the ring's phase at each Start over one ripple period at Tin/Ts 0.46 and 0.95, schematic |
| tdc_rejection | `tdc_psr.rejection_db` | ff | 19.87 | dB | at least 16 | transistors, TDC bench, the ring's phase at each Start over one ripple period at Tin/Ts 0.46 and 0.95, schematic |
| tdc_rejection_stretch | `tdc_psr.rejection_db` | tt | 18.01 | dB | at least 19 | transistors, TDC bench, the ring's phase at each Start over one ripple period at Tin/Ts 0.46 and 0.95, schematic |
| tdc_rejection_stretch | `tdc_psr.rejection_db` | ss | 19.55 | dB | at least 19 | transistors, TDC bench, the ring's phase at each Start over one ripple period at Tin/Ts 0.46 and 0.95, schematic |
| tdc_rejection_stretch | `tdc_psr.rejection_db` | ff | 19.87 | dB | at least 19 | transistors, TDC bench, the ring's phase at each Start over one ripple period at Tin/Ts 0.46 and 0.95, schematic |
| duty_low | `spine.duty_low_pct` | tt | 48.84 | % | at least 47 | transistors, oscillator, duty adjuster and spine at the code that the logic's search settles on against the detector's threshold, 10 mismatch seeds at 4.0 and 2.0 GHz, schematic |
| duty_low | `spine.duty_low_pct` | ss | 48.93 | % | at least 47 | transistors, oscillator, duty adjuster and spine at the code that the logic's search settles on against the detector's threshold, 10 mismatch seeds at 4.0 and 2.0 GHz, schematic |
| duty_low | `spine.duty_low_pct` | ff | 48.92 | % | at least 47 | transistors, oscillator, duty adjuster and spine at the code that the logic's search settles on against the detector's threshold, 10 mismatch seeds at 4.0 and 2.0 GHz, schematic |
| duty_high | `spine.duty_high_pct` | tt | 50.62 | % | at most 53 | transistors, oscillator, duty adjuster and spine at the code that the logic's search settles on against the detector's threshold, 10 mismatch seeds at 4.0 and 2.0 GHz, schematic |
| duty_high | `spine.duty_high_pct` | ss | 50.79 | % | at most 53 | transistors, oscillator, duty adjuster and spine at the code that the logic's search settles on against the detector's threshold, 10 mismatch seeds at 4.0 and 2.0 GHz, schematic |
| duty_high | `spine.duty_high_pct` | ff | 50.56 | % | at most 53 | transistors, oscillator, duty adjuster and spine at the code that the logic's search settles on against the detector's threshold, 10 mismatch seeds at 4.0 and 2.0 GHz, schematic |
| settle | `model.settle_ns` | tt | 144 | ns | at most 300 | phase-domain model fitted to the model bench's transistor block runs at the corner, schematic |
| settle | `model.settle_ns` | ss | 140 | ns | at most 300 | phase-domain model fitted to the model bench's transistor block runs at the corner, schematic |
| settle | `model.settle_ns` | ff | 140 | ns | at most 300 | phase-domain model fitted to the model bench's transistor block runs at the corner, schematic |
| jitter | `model.jitter_ps` | tt | 0.8996 | ps | at most 5 | phase-domain model fitted to the model bench's transistor block runs at the corner, schematic |
| jitter_stretch | `model.jitter_ps` | tt | 0.8996 | ps | at most 4 | phase-domain model fitted to the model bench's transistor block runs at the corner, schematic |
| fmin | `dco.fmin_ghz` | tt | 1.089 | GHz | at most 2.0 | transistors, oscillator bench, schematic |
| fmin | `dco.fmin_ghz` | ss | 0.6538 | GHz | at most 2.0 | transistors, oscillator bench, schematic |
| fmin | `dco.fmin_ghz` | ff | 1.786 | GHz | at most 2.0 | transistors, oscillator bench, schematic |
| fmax | `dco.fmax_ghz` | tt | 6.585 | GHz | at least 4.0 | transistors, oscillator bench, schematic |
| fmax | `dco.fmax_ghz` | ss | 4.243 | GHz | at least 4.0 | transistors, oscillator bench, schematic |
| fmax | `dco.fmax_ghz` | ff | 9.885 | GHz | at least 4.0 | transistors, oscillator bench, schematic |
| band_overlap | `dco.overlap_pct` | tt | 85.12 | % | at least 10 | transistors, oscillator bench, schematic |
| band_overlap | `dco.overlap_pct` | ss | 87.01 | % | at least 10 | transistors, oscillator bench, schematic |
| band_overlap | `dco.overlap_pct` | ff | 81.35 | % | at least 10 | transistors, oscillator bench, schematic |
| droop_stretch | `droop.stretch_pct` | tt | 13.64 | % | at least 6 | transistors, oscillator with its duty adjuster and spine, schematic |
| droop_stretch | `droop.stretch_pct` | ss | 11.94 | % | at least 6 | transistors, oscillator with its duty adjuster and spine, schematic |
| droop_stretch | `droop.stretch_pct` | ff | 11.38 | % | at least 6 | transistors, oscillator with its duty adjuster and spine, schematic |
| logic_bench | `logic.failures` | tt | 0 |  | at most 0 | logic bench: pll_ctrl in Verilator around the phase-domain model (model and RTL), and the Icarus reset test, configured |
| logic_unreachable | `logic.unreachable_flagged` | tt | 1 |  | at least 1 | logic bench: pll_ctrl in Verilator around the phase-domain model (model and RTL), and the Icarus reset test, configured |
| logic_reset | `logic.reset_unknowns` | tt | 0 |  | at most 0 | logic bench: pll_ctrl in Verilator around the phase-domain model (model and RTL), and the Icarus reset test, configured |
| tdc_sweep_error | `tdc_sweep.max_error_codes` | tt | 0.6492 | codes | at most 1 | transistors, TDC bench, schematic |
| tdc_sweep_error | `tdc_sweep.max_error_codes` | ss | 0.6672 | codes | at most 1 | transistors, TDC bench, schematic |
| tdc_sweep_error | `tdc_sweep.max_error_codes` | ff | 0.5508 | codes | at most 1 | transistors, TDC bench, schematic |
| tdc_sample_states | `tdc_sweep.sample_states` | tt | 4.105 | states | at least 3 | transistors, TDC bench, schematic |
| tdc_sample_states | `tdc_sweep.sample_states` | ss | 4.354 | states | at least 3 | transistors, TDC bench, schematic |
| tdc_sample_states | `tdc_sweep.sample_states` | ff | 3.946 | states | at least 3 | transistors, TDC bench, schematic |
| div_count | `div.count_errors` | tt | 0 |  | at most 0 | transistors, divider bench, schematic |
| div_count | `div.count_errors` | ss | 0 |  | at most 0 | transistors, divider bench, schematic |
| div_count | `div.count_errors` | ff | 0 |  | at most 0 | transistors, divider bench, schematic |
| div4_count | `div.div4_errors` | tt | 0 |  | at most 0 | transistors, divider bench, schematic |
| div4_count | `div.div4_errors` | ss | 0 |  | at most 0 | transistors, divider bench, schematic |
| div4_count | `div.div4_errors` | ff | 0 |  | at most 0 | transistors, divider bench, schematic |
| trim_masked_stop | `loop.transistor_masked_mode_kept` | tt | 1 | cycles | at least 1 | ten-cycle transistor run of the loop bench: every block on transistors, logic in Icarus, schematic |
| trim_masked_stop | `loop.transistor_masked_mode_kept` | ss | 1 | cycles | at least 1 | ten-cycle transistor run of the loop bench: every block on transistors, logic in Icarus, schematic |
| trim_masked_stop | `loop.transistor_masked_mode_kept` | ff | 1 | cycles | at least 1 | ten-cycle transistor run of the loop bench: every block on transistors, logic in Icarus, schematic |
| trim_unmasked_stops | `loop.transistor_unmasked_mode_kept` | tt | 0 | cycles | at most 0 | ten-cycle transistor run of the loop bench: every block on transistors, logic in Icarus, schematic |
| trim_unmasked_stops | `loop.transistor_unmasked_mode_kept` | ss | 0 | cycles | at most 0 | ten-cycle transistor run of the loop bench: every block on transistors, logic in Icarus, schematic |
| trim_unmasked_stops | `loop.transistor_unmasked_mode_kept` | ff | 0 | cycles | at most 0 | ten-cycle transistor run of the loop bench: every block on transistors, logic in Icarus, schematic |
| duty_step_min_period | `droop.duty_step_min_period` | tt | 0.9981 | T | at least 0.995 | transistors, oscillator with its duty adjuster, spine and the duty register bank, the code stepped 31 to 32 and back with the top Gray line 30 ps late or early at eight phases, schematic |
| duty_step_min_period | `droop.duty_step_min_period` | ss | 0.9982 | T | at least 0.995 | transistors, oscillator with its duty adjuster, spine and the duty register bank, the code stepped 31 to 32 and back with the top Gray line 30 ps late or early at eight phases, schematic |
| duty_step_min_period | `droop.duty_step_min_period` | ff | 0.9967 | T | at least 0.995 | transistors, oscillator with its duty adjuster, spine and the duty register bank, the code stepped 31 to 32 and back with the top Gray line 30 ps late or early at eight phases, schematic |
| tin_offset | `loop.tin_offset` | tt | 0.001109 | Ts | at least -0.004 and at most 0.004 | loop bench's settling run less the model's replay of it with an exact lock point, cycles 16 to 24 (transistor TDC, spine and kit buffers, behavioural oscillator, dividers and duty bank, logic in Icarus), schematic |
| tin_offset | `loop.tin_offset` | ss | -5.646e-05 | Ts | at least -0.004 and at most 0.004 | loop bench's settling run less the model's replay of it with an exact lock point, cycles 16 to 24 (transistor TDC, spine and kit buffers, behavioural oscillator, dividers and duty bank, logic in Icarus), schematic |
| tin_offset | `loop.tin_offset` | ff | -0.0001333 | Ts | at least -0.004 and at most 0.004 | loop bench's settling run less the model's replay of it with an exact lock point, cycles 16 to 24 (transistor TDC, spine and kit buffers, behavioural oscillator, dividers and duty bank, logic in Icarus), schematic |

## Logic bench cases

Each case ran `pll_ctrl` in Verilator closed around the phase-domain model (model and RTL, no transistors) in the sign-off's `logic` bench of the same run; `python3 doc/results.py` generated this table from the cases' `build/logic/<case>/result.json`.

| Case | Verdict | lock rose, us | peak output / N fref | band at the end | band moves | Reason |
|---|---|---|---|---|---|---|
| `preset_lock_tt` | pass |  |  |  |  |  |
| `cold_start_tt` | pass | 12.96 |  | 41 |  |  |
| `unreachable_tt` | pass |  |  | 63 |  |  |
| `one_count_below_band_tt` | pass | 14.02 |  | 41 |  |  |
| `droop_10pct_tt` | pass | 14.08 | 1.0076 | 39 | 0 |  |
| `droop_10pct_ss` | pass | 19.34 | 1.0083 | 63 | 0 |  |
| `droop_10pct_ff` | pass | 19.52 | 1.0070 | 0 | 0 |  |
| `droop_during_floor_tt` | pass | 14.08 | 1.0058 | 39 | 0 |  |
| `ramp_70mv_tt` | pass | 13.03 | 1.0017 | 37 | 3 |  |
| `lasting_step_down_tt` | pass | 13.03 | 1.0025 | 37 | 3 |  |
| `lasting_step_up_tt` | pass | 12.96 | 1.2628 | 40 | 4 |  |
| `lasting_step_down_ff` | pass | 14.10 | 1.0011 | 20 | 2 |  |
| `lasting_step_up_ff` | pass | 12.97 | 1.2347 | 21 | 3 |  |
| `lasting_step_up_ff_late3` | pass | 12.97 | 1.2547 | 21 | 3 |  |
| `lasting_step_up_ff_late8` | pass | 12.97 | 1.2585 | 21 | 3 |  |
| `half_step_up_ff` | pass | 12.97 | 1.2373 | 23 | 1 |  |
| `lol_beyond_top_band_ss` | pass |  |  |  |  |  |
| `cold_start_fit_tt` | pass | 14.08 |  | 39 |  |  |
| `cold_start_ss` | pass | 19.34 |  | 63 |  |  |
| `cold_start_ff` | pass | 19.52 |  | 0 |  |  |
| `cold_start_reset_gains_tt` | pass | 13.12 |  | 10 |  |  |
| `cold_start_reset_gains_ss` | pass | 14.12 |  | 28 |  |  |
| `cold_start_reset_gains_ff` | pass | 19.52 |  | 0 |  |  |
| `gain_cal_plus5pct_tt` | pass | 12.96 |  | 41 |  |  |
| `gain_cal_minus5pct_tt` | pass | 12.96 |  | 41 |  |  |
| `gain_cal_plus10pct_tt` | pass | 13.02 |  | 41 |  |  |
| `gain_cal_minus10pct_tt` | pass | 12.97 |  | 41 |  |  |
| `gain_cal_droop_up_tt` | pass | 13.05 |  | 41 |  |  |
| `gain_cal_droop_down_tt` | pass | 13.05 |  | 41 |  |  |
| `trim_in_lock_tt` | pass | 12.96 |  | 41 |  |  |
| `trim_late_stop_tt` | pass |  |  |  |  |  |
| `trim_late_stop_75_tt` | pass |  |  |  |  |  |
| `register_writes_tt` | pass |  |  |  |  |  |
| `reset_in_search_tt` | pass | 16.97 |  | 41 |  |  |
| `cold_start_fast3pct_tt` | pass | 14.09 |  | 32 |  |  |
| `duty_search_low_tt` | pass | 12.96 |  | 41 |  |  |
| `duty_search_high_tt` | pass | 12.96 |  | 41 |  |  |
| `duty_search_droop_tt` | pass | 13.48 |  | 41 |  |  |
| `duty_tracking_tt` | pass | 0.40 |  | 32 |  |  |
| `droop_7pct_wrap20ps_tt` | pass | 14.08 | 1.0045 | 39 | 0 |  |
| `droop_7pct_wrap60ps_tt` | pass | 14.08 | 1.0045 | 39 | 0 |  |
| `droop_8pct_wrap20ps_ss` | pass | 19.34 | 1.0051 | 63 | 0 |  |
| `droop_8pct_wrap60ps_ss` | pass | 19.34 | 1.0058 | 63 | 0 |  |
| `droop_7pct_wrap90ps_ff` | pass | 14.10 | 1.0049 | 18 | 0 |  |
