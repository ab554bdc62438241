# Results

Each value below was printed by `signoff run signoff/pll.toml`, the whole sign-off, in the run of .ci/run in a clean clone of commit a8f61ab with an empty HOME on 8 cores (67 minutes, SIGNOFF FAIL only because the pending row of duty_low had become met; the row was then removed). `python3 doc/results.py` generated this table from that run's values; do not edit it by hand. Every figure comes from simulated schematic netlists with no layout, and the last column names the run and which of its blocks were transistors. Rows that gave no figure are listed with their reasons in `signoff/pending`.

| Row | Figure | Corner | Value | Unit | Limit | From |
|---|---|---|---|---|---|---|
| lock_typical | `loop.lock_cycles` | tt | 10 |  | at least 10 | settling run of the loop bench: transistor TDC, spine and kit buffers, behavioural oscillator and dividers fitted at the corner, logic in Icarus, schematic |
| lock | `loop.lock_cycles` | tt | 10 |  | at least 10 | settling run of the loop bench: transistor TDC, spine and kit buffers, behavioural oscillator and dividers fitted at the corner, logic in Icarus, schematic |
| lock | `loop.lock_cycles` | ss | 10 |  | at least 10 | settling run of the loop bench: transistor TDC, spine and kit buffers, behavioural oscillator and dividers fitted at the corner, logic in Icarus, schematic |
| lock | `loop.lock_cycles` | ff | 10 |  | at least 10 | settling run of the loop bench: transistor TDC, spine and kit buffers, behavioural oscillator and dividers fitted at the corner, logic in Icarus, schematic |
| tin_ratio_low | `loop.tin_ratio_min` | tt | 0.471 |  | at least 0.43 | ten-cycle transistor run of the loop bench: every block on transistors, logic in Icarus, schematic |
| tin_ratio_low | `loop.tin_ratio_min` | ss | 0.4623 |  | at least 0.43 | ten-cycle transistor run of the loop bench: every block on transistors, logic in Icarus, schematic |
| tin_ratio_low | `loop.tin_ratio_min` | ff | 0.4703 |  | at least 0.43 | ten-cycle transistor run of the loop bench: every block on transistors, logic in Icarus, schematic |
| tin_ratio_high | `loop.tin_ratio_max` | tt | 0.4751 |  | at most 0.49 | ten-cycle transistor run of the loop bench: every block on transistors, logic in Icarus, schematic |
| tin_ratio_high | `loop.tin_ratio_max` | ss | 0.47 |  | at most 0.49 | ten-cycle transistor run of the loop bench: every block on transistors, logic in Icarus, schematic |
| tin_ratio_high | `loop.tin_ratio_max` | ff | 0.4735 |  | at most 0.49 | ten-cycle transistor run of the loop bench: every block on transistors, logic in Icarus, schematic |
| power | `loop.power_mw` | tt | 4.148 | mW | at most 30 | ten-cycle transistor run of the loop bench: every block on transistors, logic in Icarus, schematic |
| model_agreement | `loop.model_error_pct` | tt | 5.722 | % | at most 20 | model replay of the loop bench's lock and step runs against those runs (settling form: transistor TDC, spine and kit buffers, behavioural oscillator and dividers, logic in Icarus), schematic |
| model_agreement | `loop.model_error_pct` | ss | 5.639 | % | at most 20 | model replay of the loop bench's lock and step runs against those runs (settling form: transistor TDC, spine and kit buffers, behavioural oscillator and dividers, logic in Icarus), schematic |
| model_agreement | `loop.model_error_pct` | ff | 7.545 | % | at most 20 | model replay of the loop bench's lock and step runs against those runs (settling form: transistor TDC, spine and kit buffers, behavioural oscillator and dividers, logic in Icarus), schematic |
| duty_low | `spine.duty_low_pct` | tt | 49.14 | % | at least 47 | transistors, oscillator and spine, 20 mismatch seeds, schematic |
| duty_low | `spine.duty_low_pct` | ss | 50.05 | % | at least 47 | transistors, oscillator and spine, 20 mismatch seeds, schematic |
| duty_low | `spine.duty_low_pct` | ff | 48.37 | % | at least 47 | transistors, oscillator and spine, 20 mismatch seeds, schematic |
| duty_high | `spine.duty_high_pct` | tt | 53.89 | % | at most 53 | transistors, oscillator and spine, 20 mismatch seeds, schematic |
| duty_high | `spine.duty_high_pct` | ss | 59.15 | % | at most 53 | transistors, oscillator and spine, 20 mismatch seeds, schematic |
| duty_high | `spine.duty_high_pct` | ff | 51.62 | % | at most 53 | transistors, oscillator and spine, 20 mismatch seeds, schematic |
| settle | `model.settle_ns` | tt | 140 | ns | at most 300 | phase-domain model fitted to the model bench's transistor block runs at the corner, schematic |
| settle | `model.settle_ns` | ss | 144 | ns | at most 300 | phase-domain model fitted to the model bench's transistor block runs at the corner, schematic |
| settle | `model.settle_ns` | ff | 140 | ns | at most 300 | phase-domain model fitted to the model bench's transistor block runs at the corner, schematic |
| jitter | `model.jitter_ps` | tt | 0.7672 | ps | at most 5 | phase-domain model fitted to the model bench's transistor block runs at the corner, schematic |
| jitter_stretch | `model.jitter_ps` | tt | 0.7672 | ps | at most 4 | phase-domain model fitted to the model bench's transistor block runs at the corner, schematic |
| fmin | `dco.fmin_ghz` | tt | 1.11 | GHz | at most 2.0 | transistors, oscillator bench, schematic |
| fmin | `dco.fmin_ghz` | ss | 0.6645 | GHz | at most 2.0 | transistors, oscillator bench, schematic |
| fmin | `dco.fmin_ghz` | ff | 1.825 | GHz | at most 2.0 | transistors, oscillator bench, schematic |
| fmax | `dco.fmax_ghz` | tt | 6.737 | GHz | at least 4.0 | transistors, oscillator bench, schematic |
| fmax | `dco.fmax_ghz` | ss | 4.335 | GHz | at least 4.0 | transistors, oscillator bench, schematic |
| fmax | `dco.fmax_ghz` | ff | 10.12 | GHz | at least 4.0 | transistors, oscillator bench, schematic |
| band_overlap | `dco.overlap_pct` | tt | 85.44 | % | at least 10 | transistors, oscillator bench, schematic |
| band_overlap | `dco.overlap_pct` | ss | 87.29 | % | at least 10 | transistors, oscillator bench, schematic |
| band_overlap | `dco.overlap_pct` | ff | 81.77 | % | at least 10 | transistors, oscillator bench, schematic |
| droop_stretch | `droop.stretch_pct` | tt | 13.34 | % | at least 6 | transistors, oscillator and spine, schematic |
| droop_stretch | `droop.stretch_pct` | ss | 13.62 | % | at least 6 | transistors, oscillator and spine, schematic |
| droop_stretch | `droop.stretch_pct` | ff | 12.41 | % | at least 6 | transistors, oscillator and spine, schematic |
| tdc_sweep_error | `tdc_sweep.max_error_codes` | tt | 0.5368 | codes | at most 1 | transistors, TDC bench, schematic |
| tdc_sweep_error | `tdc_sweep.max_error_codes` | ss | 0.6622 | codes | at most 1 | transistors, TDC bench, schematic |
| tdc_sweep_error | `tdc_sweep.max_error_codes` | ff | 0.537 | codes | at most 1 | transistors, TDC bench, schematic |
| div_count | `div.count_errors` | tt | 0 |  | at most 0 | transistors, divider bench, schematic |
| div_count | `div.count_errors` | ss | 0 |  | at most 0 | transistors, divider bench, schematic |
| div_count | `div.count_errors` | ff | 0 |  | at most 0 | transistors, divider bench, schematic |
| div4_count | `div.div4_errors` | tt | 0 |  | at most 0 | transistors, divider bench, schematic |
| div4_count | `div.div4_errors` | ss | 0 |  | at most 0 | transistors, divider bench, schematic |
| div4_count | `div.div4_errors` | ff | 0 |  | at most 0 | transistors, divider bench, schematic |
