Design review
=============

The architecture was reviewed against the specification before any design
work, by reading and arithmetic alone. Each finding below was shown with a
failing case and fixed in the architecture before the circuits were drawn. A
second reading of the architecture and the specification found the cases S1
to S4. The first closed loop was reviewed as built (cases B1 to B8), and the
revised architecture was read again against the specification and the
measured figures (cases P1 to P6). The build with the model, the logic bench
and the droop hold was read and measured (cases M1 to M9), the plan revised
after it was read again (cases Q1 to Q5), and the build with the duty-cycle
corrector was read and measured (cases D1 to D3), and so was the build with the
samples taken after the ring's turn (cases T1 to T3). No requirement was eased
for any of them.

The last column names the test or run that covers the finding. Where that run
does not exist yet, it names the key in ``signoff/pending`` under which it is
still to come.

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 28 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Spine segments of 1.5 kOhm and 50 fF gave 112 to 162 ps of Elmore delay
       against a 125 ps half period, so ``clk_tile`` swung 0.2 to 0.5 V and
       duty error grew at every repeater.
     - serious
     - Wide top-metal wire (0.5 Ohm/um, 0.25 fF/um), 250 um segments with an
       Elmore delay under 20 ps at slow passives, fourth repeater at the tile.
     - ``spine`` bench (swing and slew at every repeater input, duty under
       mismatch); its rows at ss and ff: ``pll:spec:duty_low``,
       ``pll:spec:duty_high``
   * - R2
     - A loop run starting 1 % off in frequency still had 0.026 Ts of phase
       error after 48 cycles, so no lock could be shown within the run.
     - serious
     - Two 24-cycle runs side by side: a lock run from the lock codes with
       0.03 Ts of phase error, and a step run with a 0.5 % frequency step.
     - ``loop`` bench, rows ``lock_typical`` and ``lock``. The full
       transistor loop takes longer than 30 minutes for 24 cycles, so the
       bench uses the specification's two-run form (a settling run with
       behavioural oscillator and dividers fitted at the corner, and ten
       cycles on transistors alone); the step run, in the settling run's
       form, and the model's replay of both: row ``model_agreement``
   * - R3
     - With the first DCO range, fmax at ss was 3.6 to 3.76 GHz and fmin at ff
       2.13 to 2.2 GHz.
     - serious
     - Range of 1.25 to 6.5 GHz at tt in 64 bands no more than 7 % apart.
     - ``dco`` bench; rows ``fmin``, ``fmax``, ``band_overlap`` at ss and ff
       are pending (``pll:spec:fmin``, ``pll:spec:fmax``)
   * - R4
     - A fine step of 3.5 MHz updated at 250 MHz gave 2.16 ps of jitter from
       1 to 125 MHz, and the proportional path limit-cycled.
     - serious
     - Second-order sigma-delta on five fractional bits at a quarter of the
       output frequency.
     - ``tests/rtl`` modulator test (mean and range); ``model`` bench prints
       the jitter by source with and without the modulator's quantisation,
       and the code quantisation without a modulator
   * - R5
     - Stepping the divider to N+1 for the trim set Tin/Ts to 0.5225 at
       N = 16, outside the lock window.
     - serious
     - Mask one Stop pulse instead (``stop_mask``); the divider's edge never
       moves.
     - ``rtl/trim.sv``; ``trim_tb`` runs it with the real decoder and a
       behavioural ring whose Stop the mask blocks, at Tin/Ts 0.43, 0.46 and
       0.49, and checks that every withheld D reads Ts/Tst and that ``lock``
       stays high through every mask; logic bench ``trim_in_lock_tt`` (35
       trim events in lock, Tin/Ts inside the window across each) and
       ``trim_late_stop_tt`` and ``trim_late_stop_75_tt`` (Tin/Ts 0.52 and
       0.75); in the ``loop`` bench both transistor runs mask the Stop of
       cycle 4 through ``stop_mask`` (rows ``trim_masked_stop`` and
       ``trim_unmasked_stops``) and print the masked cycle's D against
       Ts/Tst
   * - R6
     - A slow supply drift or a long droop railed a fine range of +-5 %, so the
       band search ran on a live tile clock.
     - serious
     - Fine range of at least 24 % with the lock code centred, droop hold,
       band re-centring in lock, loss of lock only on a wrong counted
       frequency, filter on the wrapped phase.
     - ``dco`` bench (fine range); logic bench droops at tt, ss and ff, the
       70 mV ramp and the lasting steps (no band search, ``lock`` low outside
       the window, the output under 1.01 N fref)
   * - R7
     - A turn counter settles 35 to 79 ps after its node's edge while the
       flops see the wrap at once, so some samples read 22 codes wrong.
     - serious
     - Two Gray counters on boundaries half a turn apart; the decoder reads
       the one at least a quarter turn from the sample.
     - ``tdc_sweep`` bench, row ``tdc_sweep_error`` at every corner (worst
       code error over one ring turn, in CI with 24 Start instants a turn,
       30 to 40 ps apart, not the 2 ps steps of the finding:
       ``tdc_sweep_fine_steps``); ``tests/rtl`` decoder test; the decode's
       Python twin in ``tests/test_tdccode.py``
   * - R8
     - Band search at mid fine code raised ``cal_error`` at ss, N = 16,
       although fmax passed.
     - serious
     - 256-cycle count, upward search, re-measure at the far fine rail before
       ``cal_error``, keep the nearer of two bands.
     - ``rtl/band_search.sv``; ``band_search_tb`` and its twin comparison
       (far rail failing and rescued at both ends, one count below band b+1);
       logic bench ``cold_start_ss`` (N = 16, band 63), ``cold_start_ff``
       (N = 8, band 0), ``one_count_below_band_tt`` and ``unreachable_tt``
   * - R9
     - Opening the loop after the search with 5 % error let Tin wrap within
       the 16 calibration cycles 80 % of the time.
     - moderate
     - Calibrate after acquisition and discard cycles where D jumps by more
       than 64 codes.
     - ``rtl/gain_cal.sv``; ``gain_cal_tb`` and its twin comparison on a
       plant with wraps and jumps, 5 % and 10 % gain error both ways; logic
       bench ``gain_cal_plus5pct_tt``, ``gain_cal_minus5pct_tt``,
       ``gain_cal_plus10pct_tt`` and ``gain_cal_minus10pct_tt``
   * - R10
     - A single trim sample read the 16.7-code jump as 16 or 17, so Tin hopped
       15 ps every 1 us.
     - moderate
     - Average at least 16 samples and keep four fractional bits of
       ``Dtarget``.
     - ``rtl/trim.sv`` averages 16 samples into a Q11.4 ``Dtarget``
       (``trim_tb``, twin comparison); the ``model`` bench prints
       ``trim_jitter_on_ps`` and ``trim_jitter_off_ps``, the deterministic
       jitter of noiseless model runs with the trim on and off
   * - R11
     - A noiseless 50-cycle rejection record gave 16.8 to 21.8 dB by start
       phase.
     - moderate
     - 100 cycles a point with Tin ramped by a few state times, removed by a
       fit.
     - ``tdc_psr`` bench, which reads the ring's phase at every Start, so
       its one-ripple-period record is not limited by quantisation; the
       100-cycle records of ``make tdc-psr`` are not run with the present
       bench: ``tdc_psr_long_record``
   * - R12
     - The fourth cycle falls inside the 1 ns edge, so at a sensitivity of 0.7
       the stretch at ``clk_tile`` was 4.2 to 6.9 %.
     - moderate
     - Supply sensitivity of at least 0.9 (RVT ring), figure at ``clk_tile``,
       worst of four step phases.
     - ``droop`` bench (stretch and sensitivity); corners:
       ``pll:spec:droop_stretch``
   * - S1
     - A band search at the slowest fine code stops where that frequency
       crosses the target, so the lock code lands within about 3 % of the slow
       rail and a supply rise saturates the fine word.
     - serious
     - Search with the fine word at mid-code, keep the band whose measured
       frequency is nearest the target, and start acquisition from mid-code.
     - ``rtl/band_search.sv`` (mid-code search, nearest of three bands) and
       the sequencer's acquisition from mid-code; the logic bench's cold
       start at tt
   * - S2
     - A lasting supply rise within the allowed range drives D faster than the
       hold threshold; hold freezes the word, the error never falls, and loss
       of lock restarts the band search under running tiles.
     - serious
     - Hold only while D shows a slow clock and for a stated maximum time,
       then resume tracking; loss of lock restarts the search only after
       tracking has failed to recover.
     - ``rtl/droop_hold.sv`` (slow direction only, 2 us at most) and
       ``rtl/lol_detect.sv`` (loss of lock only after four windows off by a
       band spacing with no band left), each with its testbench and twin;
       logic bench ``lasting_step_down_tt``, ``lasting_step_up_tt``,
       ``lasting_step_down_ff``, ``lasting_step_up_ff`` and
       ``lol_beyond_top_band_ss``
   * - S3
     - The proportional correction of a 0.44 Ts phase error after the search
       moves D as a 7 % frequency error would, so hold freezes the word and
       blocks a cold start.
     - serious
     - Enable droop hold only after lock has risen and the trim has measured
       Ts/Tst, and subtract the loop's own commanded change from the slope
       that hold tests.
     - ``rtl/droop_hold.sv`` armed by ``lock`` and the trim's measurement in
       ``pll_ctrl``, with the loop's own word change subtracted
       (``droop_hold_tb``, twin comparison); logic bench
       ``cold_start_fast3pct_tt`` (acquisition starts 3 % fast, no hold)
   * - S4
     - Only the five fractional bits of the fine word crossed into ``clk_sd``
       by handshake, so a word moving from 63 31/32 to 64 could be captured
       as 0000000 or 1111111.
     - serious
     - The whole 12-bit fine word and the band cross in one toggle handshake,
       and the DCO's ``fine`` and ``band`` inputs are registers on ``clk_sd``.
     - ``tests/rtl`` handshake test (no intermediate integer code across
       63 31/32 to 64)
   * - B1
     - Over 20 seeds at 4 GHz the duty at ``clk_tile`` spread with a sigma of
       1.93, 3.46 and 1.36 % at tt, ss and ff, mostly from the DCO's own
       output, and the first repeater input slewed 89 ps at ss.
     - serious
     - Duty-cycle corrector closed around ``clk_tile``, and a tapered driver
       chain with every repeater input under 30 ps at ss.
     - ``spine`` bench, 10 seeds at 4.0 and 2.0 GHz at every corner, each
       corrected at the code that the logic's search settles on; rows
       ``duty_low`` and ``duty_high``; repeater-input slews in ``make
       dcc-curve`` (``doc/notes/dcc-adjust.md``)
   * - B2
     - Settling runs ended at Tin/Ts 0.453 at every corner, because
       ``Dtarget`` comes from a TDC driven through 1 kOhm while the loop
       drives Start by a kit buffer and Stop by the divider.
     - moderate
     - The same driver cell and load on both TDC pins, in the loop and in
       every TDC bench; settled mean Tin/Ts within +-0.004 of 0.46.
     - ``loop`` bench ``tin_offset``, the settling run less the model's replay
       with an exact lock point over cycles 16 to 24, with a goal of
       +-0.004 Ts at every corner; the same kit buffer drives both TDC pins in
       ``spice/pll.sp`` and in every TDC bench (``doc/notes/tdc-pin-drivers.md``)
   * - B3
     - Two 100-cycle rejection records take over 80 CPU-minutes each, so the
       rejection bench stays outside the configuration and its binding row is
       never judged.
     - serious
     - One ripple period a point, the ring's phase read at every Start and
       checked against the sampled code, 3 ps steps at 0.46 and 2 ps at 0.95;
       the 100-cycle sweep stays as ``make tdc-psr``.
     - ``tdc_psr`` bench in CI at tt, ss and ff, row ``tdc_rejection``; its
       steps against 1 ps: ``tdc_psr_step``
   * - B4
     - Sign-off runs only benches that a row uses, so ``tdc_sweep`` (the R7
       run) and ``div`` never ran in CI.
     - moderate
     - Project rows in ``signoff/pll.toml`` for their figures.
     - rows ``tdc_sweep_error`` and ``div_count`` at every corner
   * - B5
     - The spine bench read the duty in periods 2 and 3 after the ring
       started from ``.ic``, and fell back silently to a kit-inverter source
       when the DCO was missing.
     - moderate
     - Measure over at least 8 periods after 10 settled ones; a missing part
       fails.
     - ``spine`` bench (8 periods after 10 settled ones at every seed);
       ``tests/test_spine.py`` (``test_bench_fails_without_the_dco``)
   * - B6
     - The whole transistor loop costs 75 to 102 s a reference cycle, so lock
       rests on a settling run with a behavioural DCO.
     - moderate
     - Profile one cycle and cut its cost, then run the whole-transistor lock
       and step runs.
     - ``loop`` bench CPU figures and ``doc/cpu_time.md``; the cut is not
       made yet: ``whole_transistor_loop``
   * - B7
     - ``power_mw`` sums the analog supplies only; the logic runs in Icarus.
     - moderate
     - The flow's logic power joins the transistors' in a goal of at most
       30 mW.
     - ``flow`` (the ``pnr`` bench and the goal are not built yet)
   * - B8
     - The loop rows came fifth in the limits file, so the loop bench at ff
       waited for a core and set CI's length.
     - moderate
     - Limits reordered, loop rows first; no row changed.
     - CI wall time, ``doc/cpu_time.md``
   * - P1
     - At ff a lasting fall from 0.735 to 0.665 V needs 18.7 % more
       frequency, but the centred fine code holds 13.6 %. Re-centring acted
       only in lock, so ``lol`` restarted the band search under running
       tiles.
     - serious
     - Re-centring in or out of lock (never in hold) after 64 cycles in the
       outer eighth of the fine range, one band a step.
     - ``rtl/recentre.sv`` (``recentre_tb``, twin comparison), wired in
       ``pll_ctrl``; logic bench ``lasting_step_down_tt``,
       ``lasting_step_down_ff``, ``lasting_step_up_tt`` and
       ``lasting_step_up_ff`` (re-centring moved the band 2 to 4 times, no
       band search)
   * - P2
     - A 28 ps lock-point offset that the model does not hold is 23 % of a
       0.03 Ts step's peak.
     - serious
     - Matched TDC pin drivers, the model's TDC fitted with the loop's own
       drivers, agreement judged only on the runs that hold a step.
     - ``loop`` bench ``model_error_pct`` on the settling run, the TDC
       calibrated with the loop's own pin drivers; the ``model`` bench fits
       the path offset with the same drivers and the divider's buffered Stop;
       row ``model_agreement``
   * - P3
     - At the measured rates the planned benches came to over 1,000
       CPU-minutes, over 120 minutes on 8 cores.
     - serious
     - Rejection records split and shortened, whole-loop cycle cost cut,
       agreement on the existing runs, a budget of 600 CPU-minutes.
     - measured CI time each landing, ``doc/cpu_time.md``
   * - P4
     - A duty search after ``lock`` rose moved an edge by 6 to 8 % of the
       period for 256 ns while tiles could run.
     - moderate
     - Search before ``lock`` rises, the code walked one step a cycle.
     - ``rtl/duty_search.sv`` with its twin (``tests/test_duty_search.py``);
       logic bench ``duty_search_low_tt``, ``duty_search_high_tt``,
       ``duty_search_droop_tt``, ``duty_tracking_tt`` and every cold start
       (``lock`` rises only after the search)
   * - P5
     - A 70 mV step moves a resistor divider's vdd/2 at once while the
       averaged clock lags, reading as 5.6 % of duty.
     - moderate
     - vdd/2 through an identical two-pole RC (poles at most 90 MHz), and a
       decision repeated when the droop detector fired.
     - threshold runs of ``benchlib/dccdetect.py`` at tt, ss and ff, and
       with supply steps and ripple at tt (``doc/notes/dcc-detect.md``);
       ``spine`` bench (the threshold at every seed, 4.0 and 2.0 GHz, every
       corner)
   * - P6
     - A droop during gain calibration could scale the gains by 3 or flip
       their sign; hold tested the wrapped D; an adjuster of +-30 ps is only
       +-6 % at 2.0 GHz.
     - moderate
     - Calibration repeated when its slopes differ by 25 %, ratio clamped to
       0.5 to 2; hold on the unwrapped phase step; adjuster range +-12 % at
       2.0 GHz too.
     - ``gain_cal_tb`` (a droop in one phase forces a repeat, the clamp at
       both ends, four failed attempts); ``droop_hold_tb`` (the hold tests
       the per-cycle change of D and stays up through wraps of D); logic
       bench ``gain_cal_droop_up_tt``, ``gain_cal_droop_down_tt`` and the
       droop cases; the adjuster's range and steps: ``make dcc-curve``
       (``doc/notes/dcc-adjust.md``)

Review of the logic as built
----------------------------

The logic bench closed ``pll_ctrl`` around the model at fitted tt, ss and ff
corners and found the cases H1 to H4. The architecture's droop hold and band
search were revised for them, and the revision was reviewed again, by reading
and arithmetic against the specification and the plan alone (cases V1 to V7).
No requirement was eased.

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 28 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - H1
     - A 10 % droop held 5 us outlasts the 2 us hold. After the time-out the
       loop tracked the wrapped phase of a clock 17 % slow, could not pull
       in, and ended 19 % off frequency three bands down; a loop that removed
       the error would run 17 % fast when the supply returns.
     - serious
     - After a time-out the word is pinned at a floor W1 (0.4 %) above the
       held frequency, and each 256-sample window that lags moves the floor
       on, by W1/8 for the first four and by up to 4 W1 after them.
     - logic bench ``droop_10pct_tt``, ``droop_10pct_ss``,
       ``droop_10pct_ff``; ``droop_hold_tb`` (floor after a time-out) and the
       twin comparison in ``tests/test_droop_hold.py``
   * - H2
     - A lasting 70 mV step up left the clock about 20 % fast, beyond the
       phase loop's pull-in, and lock never returned.
     - serious
     - While hold is armed, a window that leads by over 1.56 % moves the word
       slower by W1, 2 W1 or 4 W1.
     - logic bench ``lasting_step_up_tt``, ``lasting_step_up_ff``; twin test
       of the leading window
   * - H3
     - At ss the target lies in band 63 at fine code 25, and acquisition from
       mid-code started 10.6 % slow, beyond the pull-in of about 10 %; the
       loop slipped a cycle every ten reference cycles.
     - serious
     - When the far rail of an end band reaches the target, six more count
       windows search the fine word between mid-code and that rail, and
       acquisition starts there.
     - logic bench ``cold_start_ss``, ``cold_start_ff``; ``band_search_tb``
       and ``tests/test_band_search.py`` (fine search by hand and against the
       twin)
   * - H4
     - At ff a word freed with the phase 0.39 Ts from the lock point took a
       50-code proportional kick, the clock ran 10 % slow, and hold rose and
       fell at every wrap of Tin, so the loop stayed 10 % slow.
     - serious
     - A window that does not lag nudges the pinned word by W1/2 toward the
       lock point and frees it at the next small error; see also V3.
     - logic bench ``lasting_step_down_ff``
   * - V1
     - After four windows the ladder of floor moves had no rule below a lag
       of 0.78 %, where every ladder ends, so the word stayed pinned or
       floored too slow and lock never returned after a lasting step.
     - serious
     - A lagging window below 0.78 % moves the floor by W1/4.
     - ``rtl/droop_hold.sv`` and its twin; logic bench
       ``lasting_step_down_tt``, ``lasting_step_down_ff``
   * - V2
     - A window's sum of steps cannot measure lag unless each cycle slip
       counts as one Ts, since D itself is bounded.
     - moderate
     - The step takes out a wrap of Tin (a move of 2 Ts/Tst from the trim),
       so each slip counts one Ts.
     - ``droop_hold_tb`` (wrap of Tin read as a step of 20 codes); logic
       bench lasting steps
   * - V3
     - A cycle with no Stop splits one slow step into two that can both read
       normal, so hold chattered during a lasting 25 to 45 mV step.
     - moderate
     - A D at Ts/Tst reached while D rises, and the sample after it, count as
       slow.
     - twin test ``test_twin_cycle_without_stop_counts_as_slow`` and the twin
       comparison
   * - V4
     - A droop during the floor of an earlier one took its held word from
       that floor, so floors stacked to 1.0137 N fref.
     - moderate
     - A hold that rises while a floor stands keeps that floor.
     - twin test ``test_twin_floors_never_stack``; logic bench
       ``droop_during_floor_tt``
   * - V5
     - ``lock`` cannot fall in the first cycle outside 0.43 to 0.49, because
       the sample that shows it is captured a cycle later.
     - minor
     - The check reads ``lock`` from the status word three recorded cycles
       after Tin/Ts leaves the window, which is the Status row's "within two
       cycles" at the bench's sampling.
     - logic bench droop, ramp and step checks
   * - V6
     - A 1.9 GHz fmin at ff would put the 2.0 GHz lock code 5.3 % from the
       slow rail at the bottom band, against the 7 % budget.
     - minor
     - None needed as built: the DCO's slowest point at ff is 1.82 GHz, and
       2.0 GHz lies 9.6 % above it.
     - ``dco`` bench ``fmin_ghz`` at ff (transistors)
   * - V7
     - W1 is taken from the slope at the calibration word; a capacitor-tuned
       ring's gain scales as 1/C, so at a word far from it W1 was 15 % short
       and a 5 us droop reached 1.0101 N fref with a 0.5 % floor.
     - minor
     - W1 of 0.4 %, and W1/8 moves in the first four windows, so a 5 us droop
       ends at most 0.55 % above the held frequency.
     - logic bench ``droop_10pct_ss`` (the lock word at fine code 25)
   * - H5
     - Reset Kp, Ki and S matched a 6.1-code slope, not the blocks' 9.2 to
       10.2; cold starts at N = 8 never left acquisition.
     - serious
     - Reset values fitted at tt.
     - logic bench ``cold_start_reset_gains_tt``, ``_ss``, ``_ff``

Review of the model and logic build, and of the revised plan
------------------------------------------------------------

The landing with the model, the logic bench and the droop hold was read and
measured against the specification (cases M1 to M9), and the plan's revisions
after it were read again by arithmetic on the plan's own linearised loop
(cases Q1 to Q5). No requirement was eased. Where a fix is not built yet, the
last column names its key in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 28 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - The spine bench imported the oscillator's code search by an old name
       inside ``try``, caught the ``ImportError`` and drove the spine from kit
       inverters on a clean source, so ``duty_low`` (49.1 / 50.1 / 48.4 %)
       left the pending list on a stand-in. Driven by the DCO it gives
       45.0 / 37.9 / 47.0 % low at tt / ss / ff.
     - serious
     - The stand-in and the caught import go; a missing DCO, level or import
       fails the bench, which prints the band and fine code it runs at, and
       reads each duty over 8 periods after 10 settled ones.
     - ``spine`` bench at every corner; ``tests/test_spine.py``
       (``test_bench_fails_without_the_dco``,
       ``test_bench_fails_without_the_detector``)
   * - M2
     - The model shapes the TDC's skew noise by the ring's first difference,
       where every mode change leaves its displacement in the ring, so the
       skew term sits about 9 dB low over the jitter band.
     - minor
     - Each turn, at Stop and at Start, leaves its skew displacement in the
       ring, so each D carries two turns' skew, white; the noise model takes
       both turns at the lock point's lag (``doc/notes/model-tdc-skew-turns.md``).
     - ``tests/test_model_noise.py`` (``test_skew_with_unity_loop``, a
       two-valued skew worked by hand, and
       ``test_skew_of_scrambled_turns_is_white``);
       ``tests/test_model_converter.py``
       (``test_skew_of_both_turns_stays_in_the_ring``);
       ``tests/test_model_loop.py``
       (``test_skew_of_a_noiseless_run_matches_the_noise_model``); ``model``
       bench ``jitter_skew_ps``; the logic bench's plant runs its ring
       through the same ``model.converter.ring_window``
       (``tests/test_logic_plant.py``)
   * - M3
     - The TDC ring's own phase noise, first-order shaped and independent of
       Tin in an IRO, is missing from the model (about 0.3 ps at the output
       by estimate, near the DCO's thermal term).
     - serious
     - The model bench measures the ring's impulse sensitivity function and
       ``.noise`` as it does the DCO's, and the model adds the shaped term.
     - ``model`` bench ``jitter_tdc_ring_ps``, ``ring_isf_rms`` and the ring's
       phase noise from its own ISF and ``.noise`` at every corner;
       ``tests/test_model_noise.py`` (``test_ring_white_noise_by_hand``,
       ``test_ring_flicker_noise_by_hand``, ``test_ring_noise_in_the_loop``)
   * - M4
     - The fitted DCO noise gives a figure of merit of -167 dBc/Hz, 2 dB
       beyond the thermal limit of an inverter ring.
     - minor
     - The model bench prints the ring's supply current and figure of merit,
       and a noisy transient of the ring checks the scaling once.
     - ``model`` bench ``dco_ring_current_ma``, ``dco_l1mhz_dbc`` and
       ``dco_fom_dbc`` at every corner (``test_figure_of_merit``); a noisy
       transient of the ring at tt agreed with the model's period spread within
       its 4 % statistical error (``doc/notes/dco-noise-check.md``)
   * - M5
     - The bandwidth was stated only as the proportional crossover, while the
       closed loop's -3 dB point lies near 11 MHz with 2 dB of peaking.
     - minor
     - The plan states the convention; the datasheet gives crossover, -3 dB
       point and peaking from the model.
     - ``make-datasheet``
   * - M6
     - The logic bench's plant ignores the ``ratio`` pin, so no written N is
       ever simulated.
     - serious
     - The plant's divider loads ``ratio`` at its own output edge, and cases
       change N during a search and in lock.
     - ``logic_ratio_pin``
   * - M7
     - The whole ``.ci/run`` took 360 to 550 CPU-minutes before the
       rejection bench, the flow and the four faults, which would add about
       250.
     - serious
     - CI within 700 CPU-minutes and 100 minutes on 8 cores, every bench
       within its budget.
     - ``doc/cpu_time.md`` from each whole run; the rejection bench runs in
       CI; the benches still to come stand under ``flow`` and the four
       ``fault-`` keys, and the benches over their shares under
       ``bench_budgets``
   * - M8
     - The model takes the ring's flicker as one summed current, so the
       pull-down's and pull-up's independent sources cancel through the ISF's
       opposite lobes (1/f^3 corner at 270 Hz at tt).
     - minor
     - Each device's noise is its own source with its own effective ISF.
     - ``model`` bench flicker by device from ``.noise`` contributions, each
       with its own effective ISF, and ``dco_flicker_corner_khz``;
       ``tests/test_model_oscillator.py``
       (``test_flicker_of_two_devices_on_opposite_lobes``); the phase-noise
       plot by source
   * - M9
     - A 1 % frequency step in the settling form agreed with the model only
       within 17.3 %, against 5.5 % for the bench's 0.5 % step; the run turns
       back a cycle early near the gear's threshold.
     - serious
     - Compare the RTL's words in such a run with the model's, mend the
       model or the RTL, and keep a 1 % step run in ``make loop``.
     - ``model_large_step``
   * - Q1
     - By arithmetic a droop of about 100 ns slips Tin by several Ts while
       hold keeps the word, and a filter restarting on the wrapped error could
       ask for 7 % more frequency. Droops of 50 ns to 1.9 us in a scratch copy
       of the logic bench stayed at or below 1.0070 N fref.
     - minor
     - No change of mechanism; cases of 50 ns to 1.9 us droops at several
       release phases hold the output at or below 1.01 N fref.
     - ``logic_short_droops``
   * - Q2
     - At N = 8 the word's latency grows to about 3.8 Ts, the gear keeps 21
       to 22 degrees of margin and the model settles in 324 to 352 ns.
     - serious
     - Settling judged at N = 8, 12 and 16; the gear keeps 30 degrees of
       margin at N = 8.
     - ``settle_over_n``
   * - Q3
     - A 24-cycle run from 0.03 Ts off still carries the loop's own tail
       over cycles 16 to 24 (0.4537 in the model with an exact lock point),
       so its mean is not the lock point.
     - serious
     - The static offset, run less the model's replay over cycles 16 to 24,
       within +-0.004 Ts; matched pin drivers for the residual path offset.
     - ``loop`` bench ``tin_offset`` and its goal of +-0.004 Ts at every
       corner
   * - Q4
     - At 197 s a reference cycle the whole-transistor run needs 79
       CPU-minutes in one serial run, and the rejection bench's records
       93 to 96 CPU-minutes at 1 ps steps.
     - serious
     - The primary form only where its 24 cycles fit 30 CPU-minutes; every
       bench with a budget, summing to 690 CPU-minutes.
     - ``whole_transistor_loop``; ``doc/cpu_time.md``
   * - Q5
     - At ss and N = 16 every cold start takes the far-rail branch, and a
       70 mV droop over half of that window brings the count under target,
       so ``cal_error`` rises although the target is reachable.
     - serious
     - ``cal_error`` only after the far-rail count misses in three windows.
     - ``band_search_three_windows``
   * - D1
     - Tracking in lock crosses the 31/32 carry of the duty code. Stepped
       between 31 and 32 at eight phases of the 4.0 GHz clock, the shortest
       period at ``clk_tile`` was 0.9959 T with every line switched together,
       0.9864 T (tt) and 0.9876 T (ss) with the top line 10 ps late, and
       0.9717 T (tt) with it 30 ps late.
     - serious
     - The logic drives the duty lines Gray-coded from flip-flops, one line
       a step, and a register bank on ``clk_div`` (``spice/duty_sync.sp``)
       captures them, decodes them and updates all six binary lines on one
       edge, placed after the adjuster's mix node has risen and before
       ring4 rises at 4.0 GHz (``doc/notes/dcc-duty-step.md``). The bank is
       built of single-phase flip-flops rather than kit cells, whose
       extracted networks doubled the loop runs' CPU time. At 2.0 GHz the
       lines still cross while mix rises at tt and ff
       (``duty_bank_quiet_time_2ghz`` in ``signoff/pending``).
     - ``droop`` bench: the code stepped 31 to 32 and back with the top Gray
       line 30 ps late or early at eight phases, row
       ``duty_step_min_period`` and its goal of at least 0.995 T at every
       corner; ``tests/rtl/duty_lines_tb.sv`` (one line a step)
   * - D2
     - The same commit's whole run took 48 minutes (365 CPU-minutes of
       benches) on one 8-core machine and 85.6 minutes (657) on another, so
       budgets in CPU-minutes hold only on the machine that measured them,
       and the rejection bench, the flow and the faults had no room left.
     - serious
     - Budgets as shares of one whole run, the whole run within 70 minutes
       on the machine that runs it; the loop bench in the primary form
       wherever 24 whole-transistor cycles fit 30 CPU-minutes.
     - ``doc/cpu_time.md`` from each whole run, every bench beside its share
       of the run's allowance (``doc/cpu_table.py``); the loop bench's form
       at each corner in ``doc/notes/loop-primary-form.md``
   * - D3
     - A spine-bench seed costs about 3 CPU-minutes on the slower machine,
       so 20 seeds cannot fit the bench's budget.
     - minor
     - Ten seeds in CI, twenty in a recorded run outside it; the bench's cost
       cut by its time step and curve codes.
     - ``spine`` bench with 10 seeds in CI; the 20-seed run and the cut's
       per-seed comparison in ``doc/notes/spine-bench-cost.md``

Review of the TDC build
-----------------------

The landings with the samples taken after the ring's turn, the matched TDC
pins and the trim on transistors were read and measured: a whole sign-off in
a fresh clone, the fast corner's sweep record read node by node, and the droop
detector's rule worked by hand for a wrap in a droop (cases T1 to T3). No
requirement was eased.

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 28 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - A Stop that lands within the Stop window c after a Start is read in
       the earlier window, so a cycle with no Stop reads up to 2c/Tst below
       Ts/Tst. The droop detector counted a cycle as stopless only within 3
       codes of Ts/Tst, so a wrap 20 ps after a Start in a 7 % slow clock at
       tt read three steps of 12.7, 8.2 and 13.9 codes, none slow, and the
       hold ended with the clock still slow (about 10 % of wraps at tt, 14 to
       20 % at ss, by the detector's rule). No bench showed it, because every
       model split cycles at Start.
     - serious
     - The stopless test allows 12 codes, more than 2c/Tst + 1 at every
       corner, and the sample after a stopless one also counts as slow; the
       model, its replay, the logic bench's plant and the behavioural TDC
       split cycles at Start + c with c measured at each corner. With the
       split in the plant, the hold was also seen to end seven to nine
       cycles after it rose in a moderate droop, because the correction for
       the last word change was taken on the next edge, while a new word
       reaches D about three edges after the filter registers it; it is now
       taken when the change reaches D, and a normal
       pair ends a hold only from the eighth edge after its rise
       (``doc/notes/tdc-sample-delay-replicas.md``,
       ``doc/notes/droop-hold-wraps.md``).
     - ``model`` bench ``stop_window_ps`` and ``loop`` bench
       ``stop_window_ps`` at every corner; ``make stop-window`` sweeps the
       Stop across Start in 5 ps landings and checks the figure
       (``doc/notes/tdc-stop-window.md``); logic bench droop cases through a
       wrap (``droop_7pct_wrap20ps_tt``, ``droop_7pct_wrap60ps_tt``,
       ``droop_8pct_wrap20ps_ss``, ``droop_8pct_wrap60ps_ss``,
       ``droop_7pct_wrap90ps_ff``; the last fails with the old margin);
       ``tests/test_droop_hold.py``; ``tests/test_model_converter.py`` and
       ``tests/test_logic_plant.py`` known answers across a wrap
   * - T2
     - At ff the samplers closed about two forward state times after the
       ring's turn, because the chain that timed the close spread with the
       wire loads more than the ring did. A forward edge just after the turn
       was half-caught, D read 10 where 11.6 was due, and
       ``tdc_sweep_error`` read 1.38 codes.
     - serious
     - The sample pulse closes through five replicas of the IRO stage's
       forward drivers, each loaded like a ring node, about four forward
       state times after the turn at every corner; the sweep corrects its
       own Tin from a short run of the whole TDC so that each cycle advances
       half a turn plus half a step.
     - ``tdc_sweep`` at every corner: rows ``tdc_sweep_error`` and
       ``tdc_sample_states`` (at least 3 states)
   * - T3
     - ``tdc_sweep_error`` was met at every corner until the samples moved
       after the turn, then missed at ff and was listed in
       ``signoff/pending``, so CI stayed green on a regression.
     - serious
     - The regression is mended (T2) and the row left the pending list; a
       row once met fails CI when it misses.
     - ``tdc_sweep_error`` in every sign-off
