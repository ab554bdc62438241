# agrim-stretch

agrim-stretch is a droop-adaptive all-digital PLL for the compute tiles of a many-core accelerator in ASAP7. It multiplies a 250 MHz reference by an integer N of 8 to 16, so the output runs from 2.0 to 4.0 GHz, nominally 4.0 GHz. The oscillator and the four-repeater clock spine sit on the drooping core supply without a regulator, so the tile clock stretches within a few cycles when the supply droops. The phase detector is an inverted ring oscillator TDC on the same supply: its ring runs forward from the reference edge to the divided edge and backward for the rest of the period, so coherent supply noise cancels. It is a pre-layout design on the kit's predictive models.

```
 ref 250 MHz --+----------------------------------> clk_ref
               | Start                                  |
               v                                        v
        +--------------+ phase[10:0]            +---------------+ band[5:0]          +--------------+
        | IRO TDC      +-turns_a/b[4:0]-------->| pll_ctrl (SV) +------------------->| DCO, 5-stage |
        | 11 stages    |<-stop_mask-------------+ loop filter,  | fine[6:0] +--------+| inverter ring|
        +------^-------+                        | registers     +---------->|fine_sdm++              |
               | Stop          ratio[4:0]       +--+---------^--+           +---^----++--+--------+--+
        +------+-------+<--------------------------+         | div_clk   clk_sd|   clk_div|        |clk_spine
        | TSPC divider +-------------------------------------+<------+--------+----------+        v
        | 8 to 16      |<--------------------------------------------+   +------+         +--------------+
        +--------------+                             clk_div --> div4 -->|clk_sd|         | spine, 4 rep.+--> clk_tile
                                                                         +------+         +--------------+
```

## Set-up

Two commands do everything on a fresh clone of this repository:

| Command | What it does |
|---|---|
| `make loop` | Netlists the leaf cells and runs the closed transistor loop at the typical corner (`CORNER=ss` or `ff` for the others, `SEED=3` for a threshold-mismatch draw), with the 0.5 % and 1 % frequency step runs that CI leaves out. |
| `make model` | Measures the blocks on transistors at tt, ss and ff, fits the phase-domain model at each corner, and prints its settling and jitter rows. |
| `make test` | Builds everything from source, runs the project's tests (`pytest`, the logic testbenches in Icarus, Yosys and Verilator checks), runs the whole sign-off `signoff run signoff/pll.toml`, and prints `signoff/pending`. CI calls it through `.ci/run`. |

The project needs these tools on the path: ngspice 45 with the XSPICE `d_cosim` model and its Icarus library, xschem, Icarus Verilog, Yosys, Verilator, Python 3 with the packages in `requirements.txt`, the ASAP7 kit under `$PDK_ROOT`, and the sign-off command `signoff`. `signoff` is the project's sign-off. Its last line is its verdict, and only a last line that reads `SIGNOFF PASS` means the design is signed off. `SIGNOFF OPEN` means that every failure is listed in `signoff/pending`.

`make loop` and `make model` show the bench's progress lines as they come (a bench runs for 15 minutes to an hour), then the rows that `signoff sim` judged from its figures. They exit with 0 when every row that they judged holds.

Other targets run one bench at one corner through `signoff sim`: `make dco`, `make droop`, `make spine`, `make spine-seeds` (the spine bench with 20 seeds, outside CI), `make tdc-psr` (the rejection bench's 100-cycle records at 1 ps steps, outside CI), `make tdc-sweep`, `make stop-window` (the Stop swept across the Start in 5 ps landings, which checks the TDC's Stop window against the delays, outside CI), `make div`, `make dcc-curve` (duty against every adjuster code at 4.0 and 2.0 GHz), `make duty-spread` (sigma of duty at `clk_tile` with mismatch on one block at a time) and `make loop-behavioural` (the loop with behavioural oscillator, dividers and TDC fitted to the corner's block measurements, and the real logic).

## Results

The table is generated from the last whole sign-off run. Every row says whether its figure comes from transistors or from the model; rows still open are listed with their reasons in `signoff/pending`.

<!-- results: begin -->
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
<!-- results: end -->

## Closed-loop runs

The `loop` bench first measures the blocks at the corner: the band and fractional fine code that put the oscillator at 4.0 GHz with its real loads, its gain a fine code, and the divider's delay. One TDC run at Tin/Ts 0.46, its pins driven as in the loop (both through the kit buffer `BUFx4_ASAP7_75t_R` with the same load, as every TDC bench drives them), gives the ring's state time from its own node crossings, `Dtarget` = (2 × 0.46 − 1) Ts/Tst as the phase-centring trim sets it, and the path offset between the pins and the ring, which sets where that run locks. The loop gains follow for a 5 MHz bandwidth with a damping of one (`model.logic.loop_gains`), with the nominal slope that goes with them (`model.logic.nominal_slope`). The logic is then compiled with these presets as its register reset values. The block measurements take about 5 CPU-minutes a corner.

The specification's primary form, the whole loop on transistors for 24 cycles from 0.03 Ts of phase error, runs at a corner only where those cycles take at most 30 CPU-minutes with time steps that keep the Stop edges within 2 ps of a run with 2 ps steps. Measured on transistors before the duty register bank joined the top level, 24 cycles at 2 ps take 31.8 / 36.1 / 39.0 CPU-minutes at tt / ss / ff (four-cycle runs at each corner, 79.5 / 90.1 / 97.4 CPU-seconds a cycle, and one 24-cycle run at tt), and longer steps move the Stop edges by more than 2 ps within two cycles (`doc/notes/loop-primary-form.md`), so every corner runs the specification's two-run form. Each figure names its run:

| Figure | Run | Blocks |
|---|---|---|
| `lock_cycles` | settling run: 24 cycles from 0.03 Ts of phase error, the last ten judged | behavioural oscillator and dividers fitted at the corner (lock frequency, gain a code, divider delay), behavioural duty bank, transistor TDC, spine and kit buffers, logic in Icarus |
| `tin_ratio_min`, `tin_ratio_max`, `power_mw` | transistor run: ten cycles started 0.01 Ts from the lock point | every block on transistors, logic in Icarus |
| `transistor_counted_cycles`, `transistor_locked_cycles`, `transistor_correction_codes`, `transistor_correction_right` | transistor run | every block on transistors; the count of each cycle and the sign of the fine-code correction against the phase error, the code being the time-weighted mean of the settled fine lines over cycles 2 to 10 |
| `tin_ratio_mean` | settling run, the mean Tin/Ts of the last ten cycles | as the settling run |
| `tin_offset` | settling run less the model's replay with an exact lock point (no path offset, `Dtarget` as the trim sets it), averaged over the logic's cycles 16 to 24, in Ts; a goal holds it within ±0.004 at every corner | as the settling run |
| `transistor_masked_mode_kept`, `transistor_unmasked_mode_kept`, `transistor_masked_d_codes` | transistor run: the Stop that the trim's `stop_mask` blocked (cycle 4 after the preset start), whether the ring kept running forward through it and through no other cycle, and the masked cycle's D against Ts/Tst | every block on transistors, logic in Icarus with the trim enabled |
| `model_error_pct` | the settling run, replayed in the model from its start state | the model against the run's blocks |

The model's error is the largest difference of Tin between the run and the model's replay from the same start state (the first Tin, the preset word, the logic's reset timing), as a share of the run's peak response, its largest departure from that first Tin. The replay takes the settling run's blocks as the bench measured them: the behavioural oscillator's linear law, the TDC's state time and path offset, and the logic's register words. It runs the trim as the logic does, so it masks the same Stop as the run. The logic in every loop run is compiled with the trim enabled, as the product's registers enable it, and a preset start makes the trim's first slot due at once.

The settling form's behavioural oscillator keeps a 50 % duty whatever its duty lines carry, so there the duty register bank is its behavioural level, `spice/behav/duty_sync.sp`, the same capture, decode and update on XSPICE flip-flops. On a 12 ns stretch of the settling run at tt it moved no Start or Stop edge by more than 0.001 ps against the transistor bank and took 96 CPU-seconds against 222. At ff the settling run starts with 3 ps steps, because with 4 ps it stops on a time step too small in a TDC node about a third of the way through (`doc/notes/loop-primary-form.md`).

`make loop` adds the frequency step runs that CI leaves out: 24 cycles in the settling form from the predicted lock point with the oscillator 0.5 % and 1 % slow (`STEPS=0.5 1`), each replayed in the model (`model_error_step_0p5_pct`, `model_error_step_1_pct`). `make loop FORM=whole` runs the whole transistor loop in place of the two-run form at any corner.

## Phase-domain model

`model/` is a NumPy and SciPy model of the loop, one reference cycle a step. `model.loop.run` times each Stop from the oscillator's phase, tick by tick of the modulator clock, reads the TDC's D from a ring whose position carries over between cycles, and runs the loop filter, acquisition gear, word crossing and MASH 1-1 modulator exactly as `rtl/` computes them on the same integer formats (a test drives both with the same D sequence and compares every word). `model.noise` holds each noise source as a function of its physical inputs and integrates the output jitter through the loop's transfer functions.

| Part | Module | Inputs |
|---|---|---|
| Oscillator: frequency against band, fine code and supply; phase noise from the impulse sensitivity function and `.noise` at the cycle's bias points, thermal summed over the period and flicker summed device by device in power, each device with its own effective ISF (`oscillator.flicker_devices`) | `model/oscillator.py` | the `model` bench's DCO runs |
| TDC: state times, path offset, the ring sampled a stop window after each Start, quantisation with the ring's memory, phi_skew(phi) left in the ring at every turn and white in D, the ring's own phase noise (first-order shaped, the same at any Tin), the coherent (2Tin/Ts - 1)^2 term | `model/converter.py` | the `model` bench's TDC runs with the loop's own pin drivers, and its free-running IRO runs (ISF from charge kicks, `.noise` of a stage) |
| Logic: loop filter, gear, modulator, register words and gains | `model/logic.py` | the RTL's formats |
| Noise sources, transfer functions, jitter | `model/noise.py` | all of the above |
| Loop, settling time, replay | `model/loop.py` | all of the above |

The `model` bench (`make model`) measures the blocks on transistors at the corner, checks that every fitted parameter lies in its physical range, writes the fit to `corner.json` in its run folder, and prints `settle_ns` (the worse of a 4 % fast and a 4 % slow start, to within 0.3 %) and `jitter_ps` (1 to 125 MHz at 4.0 GHz) with the jitter of each source alone. It also prints `trim_jitter_on_ps` and `trim_jitter_off_ps`, the deterministic jitter over the same band of a noiseless model run in lock with the phase-centring trim on and off, which shows what the trim's masked cycles and `Dtarget` steps add. It prints the DCO ring's supply current without its buffers and adjuster (`dco_ring_current_ma`), its free-running L(1 MHz) and figure of merit (`dco_l1mhz_dbc`, `dco_fom_dbc`), the flicker corner (`dco_flicker_corner_khz`), and the TDC ring's own jitter over a reference period and its share of the output jitter (`ring_period_jitter_ps`, `jitter_tdc_ring_ps`). Jitter and phase noise are model figures; currents, ISFs and noise densities come from transistors. In the model's runs and replay every turn of the TDC ring leaves its skew in the ring, so each D carries the skew of its Stop's turn and the next Start's once (`doc/notes/model-tdc-skew-turns.md`); the logic bench's plant does not apply the skew yet (listed in `signoff/pending`). `python3 doc/plots/phase_noise.py corner.json doc/phase_noise_tt.png` draws the phase noise by source from a fit.

## Control logic and its bench

`rtl/pll_ctrl.sv` starts the loop from preset codes or from cold (band search, acquisition, gain calibration, trim, duty search, lock) and holds it through droops; `rtl/README.md` gives its ports, states, registers and formats. The logic bench runs `pll_ctrl` in Verilator under cocotb, closed around the model's oscillator, divider and TDC (`benches/logic/`), and then the Icarus reset test:

```
make logic                               # every case, as the sign-off's logic bench runs it
python3 -m benches.logic.run --case cold_start_ss
```

It prints a line for each case, then `failures`, `unreachable_flagged` and `reset_unknowns`, the figures of the specification's logic rows. The cases run on parameter sets fitted at tt, ss and ff (`tests/cases/logic_tt.json` and its siblings, written by `python3 -m benches.logic.corners` from a sign-off's model and DCO runs) and on the made-up corner of `tests/cases/model_corner.json`. They cover cold starts at each corner, cold starts at N = 8 at each corner with Kp, Ki and the nominal slope at their reset values, a target that no band reaches, a target one count below band b+1, 10 % droops held 5 us, droops that slow the clock 7 % (tt, ff) or 8 % (ss) for 2 us through a wrap whose Stop lands 20, 60 or 90 ps after a Start, inside the TDC's Stop window, a droop during the floor of an earlier one, a 70 mV ramp, lasting 70 mV steps both ways at tt and ff (the step up at ff also 3 and 8 reference cycles later) and a 35 mV step up at ff, loss of lock beyond the top band, gain calibration with residual gain errors and with a droop, the trim in lock and with the Stop late in the period (Tin/Ts 0.52 and 0.75), refused register writes, a reset during a band search and a fast start. `rtl/README.md` lists them, and `doc/results.md` gives the last run's verdicts.

## Duty-cycle correction

The tile clock's duty is set in the DCO, not after it. The adjuster `dcc_adjust` mixes NOR and NAND gates of ring4 and ring1, a 30 % and a 70 % clock whose edges lie T/5 apart, on one node under the 6-bit code `duty[5:0]`, so a step is a share of the period at 2.0 and 4.0 GHz alike. That node carries a gate load that the band lines switch as they switch the ring's drive, so it integrates the slices' currents at every band and the steps stay even (`doc/notes/dcc-adjust.md` gives the reason and the measured curves). The detector `dcc_detect` at the far end of the spine compares the averaged `clk_tile` with an averaged vdd/2 after an auto-zero, and `pll_ctrl` runs a six-step binary search on the code before `lock` rises and moves it one step every 4096 reference cycles in lock (`rtl/README.md`).

The `spine` bench closes that loop once for each of 10 mismatch seeds at 4.0 and 2.0 GHz, every run on transistors; `make spine-seeds` runs 20 seeds outside CI:

1. the detector's threshold at 4.0 GHz, from its own run with the seed's mismatch (`benchlib/dccdetect.py`), which serves both frequencies because without mismatch it moved by only 0.03 to 0.04 % between them (`doc/notes/dcc-detect.md`),
2. the duty at `clk_tile` at code 32, and the nominal duty against code at nine codes (`benchlib/dutycurve.py`),
3. the code that the logic's search (`model.duty.search_result`, the twin of `rtl/duty_search.sv`) settles on, with the seed's curve taken as the nominal curve moved by the seed's own duty at code 32,
4. a run at that code, whose duty gives `duty_low_pct` and `duty_high_pct` (mean minus and plus three sigma, or the worst seed).

An open or threshold run reads its duty over 8 periods after 10 settled ones, at 100 time steps a period at 4.0 GHz and 200 at 2.0 GHz. A final run starts from the node voltages at the end of its seed's open run, with the lines at the settled code, and reads 8 periods after 3 (the devices' internal nodes, which take no initial condition, start again from zero); against final runs with 10 settled periods of their own it moved no seed by more than 0.018 % at tt, ss and ff. The nominal curve takes codes 32, 24 and 40, and all seven codes at a frequency where a seed's search leaves 24 to 40 (`doc/notes/spine-bench-cost.md`). The bench also prints the duty at code 32 before correction (`open_duty_low_pct`, `open_duty_high_pct`) and the worst repeater-input slew.

## Coherent supply rejection

The `tdc_psr` bench runs the TDC alone with 20 mV of supply ripple at 10 MHz, at Tin/Ts 0.46 and 0.95 side by side, each for one ripple period (25 reference cycles after three warm-up cycles), 3 ps steps at 0.46 and 2 ps at 0.95. It reads the ring's phase at the turn after every Start from the node crossings on either side of it, so the record is not limited by quantisation, and fails unless every reading lies within one state of the sampled code. `rejection_db` is the ratio of the 10 MHz tones of the ring's phase at 0.95 and 0.46; `rejection_code_db` is the same ratio from the quantised codes. `make tdc-psr` runs 100-cycle records at 1 ps steps. `doc/notes/tdc-psr-ci.md` compares the steps and the readings.

## Duty steps

The duty code reaches the adjuster Gray-coded, one line a step, from flip-flops in `pll_ctrl` (`duty_line`). The register bank `spice/duty_sync.sp` on `clk_div` captures the Gray lines, decodes them and updates all six binary lines on one edge, timed to fall in the adjuster's quiet time before ring4 rises, so a skew between the lines never reaches the tile clock as a short period. The `droop` bench steps the code between 31 and 32 eight times with the top Gray line 30 ps late or early at eight phases of the 4.0 GHz clock and prints `duty_step_min_period`, the shortest period at `clk_tile` across the steps, rising and falling edges, as a ratio to the period before the step; a goal holds it at 0.995 or more at every corner (`doc/notes/dcc-duty-step.md`).

## Blocks

| Block | Where | Made of |
|---|---|---|
| DCO | `cells/dco_stage`, `cells/dcc_adjust`, `cells/spine_driver`, `cells/dco_outbuf`, `spice/dco.sp` | Five RVT inverting stages with switched band drivers and switched fine load capacitors; the duty adjuster on ring4 and ring1, with a band-switched load, and its tapered driver into the spine (6-bit `duty`, see `doc/notes/dcc-adjust.md`); an output buffer on ring5 for the divider |
| TDC | `cells/iro_stage`, `cells/iro_mode`, `cells/tdc_latch`, `cells/tdc_sampler`, `cells/turn_count`, `spice/tdc.sp` | 11-stage multi-path inverted ring oscillator, mode latch, samplers that close through five IRO-stage replicas about four state times after the ring turns at Start, two Gray turn counters |
| Divider | `cells/div23`, `cells/div_load`, `spice/div.sp` | TSPC 2/3 cells with modulus extension, ratio loaded at the output edge |
| Divide-by-4 | `cells/tspc_div2`, `spice/div4.sp` | Two TSPC divide-by-2 stages for the modulator clock |
| Spine | `cells/spine_rep`, `spice/spine.sp` | Four 250 um segments of top-metal wire and four repeaters |
| Duty-cycle corrector | `cells/dcc_adjust`, `cells/dcc_detect`, `rtl/duty_search.sv` | The adjuster mixes NOR and NAND slices of two ring nodes T/5 apart under a 6-bit code on a node whose band-switched load makes it integrate, so its steps are even shares of the period (`doc/notes/dcc-adjust.md`); the detector takes vdd/2 and `clk_tile` through identical two-pole RC filters into an auto-zeroed comparator (`doc/notes/dcc-detect.md`); the logic searches the code before `lock` rises and tracks it in lock |
| Logic | `rtl/` | Synthesisable SystemVerilog: TDC decoder, PI loop filter with acquisition gear, whole-word crossing and MASH 1-1 modulator, registers |
| Duty register bank | `spice/duty_sync.sp`, `spice/behav/duty_sync.sp` | Single-phase flip-flops and a pass-gate decode on a buffered `clk_div` that turn the Gray duty lines into a binary code updated on one edge; its behavioural level serves the settling form |
| Top | `spice/pll.sp` | All blocks, with the logic in Icarus through `d_cosim` and its outputs through kit buffers |

Kit standard cells are used in three places: `BUFx4_ASAP7_75t_R` buffers the reference into the TDC and the logic, `BUFx2_ASAP7_75t_R` cells carry every logic output to the DCO, the divider, the duty register bank and the duty detector, and the cells named in the TDC and divider schematics. Everything else is the project's own transistors.

## Benches and their library

Each bench is a command in `benches/` that sign-off runs as a module (`python3 -m benches.loop`) from the project's root. The code that the benches, the model and the tests share lives in `benchlib/`: running ngspice and building decks from the corner's header (`spicerun`), edge and power measurements (`measure`), the TDC's code and ring (`tdccode`, `tdcring`, `tdcbench`), the oscillator's code search (`dcotune`), kit cells (`kitcells`), the loop's cycles (`loopcycles`) and the duty-cycle detector's threshold (`dccdetect`). The model is the package `model/`.

## Documents

| Document | Contents |
|---|---|
| `doc/design_review.rst` | Findings of the architecture reviews, their fixes and the runs that cover them |
| `doc/notes/` | Design failures met on the way, each with its cause and fix, and the duty-cycle detector's design and threshold runs (`dcc-detect.md`) |
| `doc/cpu_time.md` | Measured CPU time of the benches and the loop |
| `doc/results.md` | All figures of the last sign-off run |
| `rtl/README.md` | The control logic: ports, registers and formats |
| `signoff/pending` | Every row, cell, bench, fault and target not met or not built yet, with its reason |
