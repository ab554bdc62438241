# Results

Each value below was printed by `signoff run signoff/pll.toml`, the whole sign-off, in the run of .ci/run in a clean clone of commit eb2f505 with an empty HOME, 65 minutes on 8 cores. `python3 doc/results.py` generated this table from that run's values; do not edit it by hand. Every figure comes from simulated schematic netlists with no layout, and the last column names the run and which of its blocks were transistors. Rows that gave no figure are listed with their reasons in `signoff/pending`.

| Row | Figure | Corner | Value | Unit | Limit | From |
|---|---|---|---|---|---|---|
| lock_typical | `loop.lock_cycles` | tt | 10 |  | at least 10 | settling run of the loop bench: transistor TDC, spine and kit buffers, behavioural oscillator and dividers fitted at the corner, logic in Icarus, schematic |
| lock | `loop.lock_cycles` | tt | 10 |  | at least 10 | settling run of the loop bench: transistor TDC, spine and kit buffers, behavioural oscillator and dividers fitted at the corner, logic in Icarus, schematic |
| lock | `loop.lock_cycles` | ss | 10 |  | at least 10 | settling run of the loop bench: transistor TDC, spine and kit buffers, behavioural oscillator and dividers fitted at the corner, logic in Icarus, schematic |
| lock | `loop.lock_cycles` | ff | 10 |  | at least 10 | settling run of the loop bench: transistor TDC, spine and kit buffers, behavioural oscillator and dividers fitted at the corner, logic in Icarus, schematic |
| tin_ratio_low | `loop.tin_ratio_min` | tt | 0.471 |  | at least 0.43 | ten-cycle transistor run of the loop bench: every block on transistors, logic in Icarus, schematic |
| tin_ratio_low | `loop.tin_ratio_min` | ss | 0.4623 |  | at least 0.43 | ten-cycle transistor run of the loop bench: every block on transistors, logic in Icarus, schematic |
| tin_ratio_low | `loop.tin_ratio_min` | ff | 0.4698 |  | at least 0.43 | ten-cycle transistor run of the loop bench: every block on transistors, logic in Icarus, schematic |
| tin_ratio_high | `loop.tin_ratio_max` | tt | 0.4751 |  | at most 0.49 | ten-cycle transistor run of the loop bench: every block on transistors, logic in Icarus, schematic |
| tin_ratio_high | `loop.tin_ratio_max` | ss | 0.47 |  | at most 0.49 | ten-cycle transistor run of the loop bench: every block on transistors, logic in Icarus, schematic |
| tin_ratio_high | `loop.tin_ratio_max` | ff | 0.4734 |  | at most 0.49 | ten-cycle transistor run of the loop bench: every block on transistors, logic in Icarus, schematic |
| power | `loop.power_mw` | tt | 4.148 | mW | at most 30 | ten-cycle transistor run of the loop bench: every block on transistors, logic in Icarus, schematic |
| duty_low | `spine.duty_low_pct` | tt | 45.03 | % | at least 47 | transistors, oscillator and spine, 20 mismatch seeds, schematic |
| duty_low | `spine.duty_low_pct` | ss | 37.9 | % | at least 47 | transistors, oscillator and spine, 20 mismatch seeds, schematic |
| duty_low | `spine.duty_low_pct` | ff | 47.01 | % | at least 47 | transistors, oscillator and spine, 20 mismatch seeds, schematic |
| duty_high | `spine.duty_high_pct` | tt | 56.59 | % | at most 53 | transistors, oscillator and spine, 20 mismatch seeds, schematic |
| duty_high | `spine.duty_high_pct` | ss | 58.66 | % | at most 53 | transistors, oscillator and spine, 20 mismatch seeds, schematic |
| duty_high | `spine.duty_high_pct` | ff | 55.19 | % | at most 53 | transistors, oscillator and spine, 20 mismatch seeds, schematic |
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
