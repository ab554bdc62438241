// Droop hold and word floor
`timescale 1ns/1ps

module droop_hold (
    input  logic              clk_ref,
    input  logic              rst_n,
    input  logic              armed,
    input  logic signed [9:0] d,
    input  logic              d_valid,
    input  logic              withhold,
    input  logic [11:0]       fine_word,
    input  logic [13:0]       dfull,
    input  logic [11:0]       slope,
    input  logic              e_small,
    input  logic              shift_up,
    input  logic              shift_down,
    input  logic [11:0]       band_step,
    input  logic signed [15:0] dtarget,
    output logic              hold,
    output logic              restore,
    output logic [11:0]       restore_word,
    output logic              floor_active,
    output logic [11:0]       word_floor,
    output logic              pinned,
    output logic              slow_sample
);

    // Hold lasts 500 cycles (2 us) at most
    localparam logic [8:0] HOLD_LAST_CYCLE = 9'd499;
    // The filter's moves before the rise reach D over the next samples, and
    // together read short of the droop until the restored word arrives, so a
    // normal pair ends hold only from the eighth edge after the rise on
    localparam logic [8:0] HOLD_SETTLE_CYCLES = 9'd8;
    localparam logic [2:0] FLOOR_DELAY = 3'd4;
    localparam logic [3:0] CALM_LAST_SAMPLE = 4'd15;
    localparam logic [4:0] DIVIDE_STEPS = 5'd18;
    localparam logic [17:0] STEP_MAX = 18'd4095;
    localparam logic [7:0] WINDOW_LAST_SAMPLE = 8'd255;
    localparam logic [2:0] GENTLE_WINDOWS = 3'd4;
    // A Stop within the Stop window c after Start leaves a cycle with no Stop
    // up to 2c/Tst short, so the margin is at least 2c/Tst + 1 codes (Q.4)
    localparam logic [13:0] STOPLESS_MARGIN = 14'd192;

    // S dw is Q.9 of a Q.4 code, rounded to nearest with ties upward
    localparam logic signed [25:0] ROUND_HALF = 26'sd256;

    // A step of D beyond Ts/Tst is a wrap of Tin, which moves D by 2 Ts/Tst
    function automatic logic signed [17:0] step_in_cycle(input logic signed [9:0] current,
                                                         input logic signed [9:0] previous,
                                                         input logic [13:0] full);
        logic signed [17:0] step;
        step = 18'($signed({current, 4'd0})) - 18'($signed({previous, 4'd0}));
        if (step > $signed({4'd0, full}))        step = step - $signed({3'd0, full, 1'b0});
        else if (step < -$signed({4'd0, full})) step = step + $signed({3'd0, full, 1'b0});
        return step;
    endfunction

    logic signed [9:0]  d_last;
    logic               have_last;
    logic [11:0]        word_last, word_before, word_third, word_fourth;
    logic [2:0]         release_count;
    logic               slow_last, normal_last;
    logic               blocked;
    logic [8:0]         hold_cycles;
    logic [11:0]        held_word;
    logic [3:0]         calm_count;

    logic               armed_last;
    logic [13:0]        dfull_seen;
    logic [11:0]        slope_seen;
    logic [4:0]         divide_count;
    logic [11:0]        remainder;
    logic [17:0]        quotient;
    logic [11:0]        floor_step;

    logic               after_time_out, lagging, freeing, kept_floor;
    logic               leading, lead_freeing;
    logic               stopless, stopless_last, stopless_second, slow_step;
    logic [11:0]        floor_offset;
    logic [7:0]         window_count;
    logic signed [23:0] window_sum;
    logic [2:0]         lag_windows;

    logic               accepted, decision;
    logic signed [17:0] delta;
    logic signed [12:0] word_change;
    logic signed [25:0] loop_product;
    logic signed [16:0] loop_rise;
    logic signed [18:0] droop_step;
    logic [20:0]        threshold_scaled;
    logic signed [18:0] threshold;
    logic               slow;
    logic               hold_rises, timed_out, hold_ends, releasing, normal_pair;
    logic               window_ends, lags, leads, pin_starts, nudges, late;
    logic               floor_nudges, lead_nudges;
    logic signed [17:0] phase_error;
    logic               stalled;
    logic [13:0]        floor_now;
    logic [11:0]        floor_word, nudge_base, nudge_word;
    logic [12:0]        nudge_up;
    logic [13:0]        lead_move;
    logic [14:0]        lead_sum;
    logic signed [23:0] window_sum_next;
    logic [13:0]        floor_move;
    logic [14:0]        offset_sum;
    logic [12:0]        offset_nudged;
    logic [11:0]        offset_kept;
    logic [11:0]        offset_next, held_shifted;
    logic [12:0]        held_up;
    logic [13:0]        pin_subtrahend, floor_total;

    logic               divide_start;
    logic [24:0]        dividend_scaled;
    logic [12:0]        remainder_shifted;
    logic               quotient_bit;
    logic [17:0]        quotient_next;

    // Take the phase step only between two accepted samples in a row
    assign accepted = d_valid && !withhold;
    assign decision = accepted && have_last;
    assign delta = step_in_cycle(d, d_last, dfull);

    // Remove the rise that the word change of three edges before explains.
    // A word registered on one edge reaches the DCO after the crossing into
    // clk_sd and moves the next Stop, whose D arrives three edges later, so an
    // earlier correction would let the restore at a hold's rise, and the
    // filter's last moves before it, read as normal steps and end the hold.
    assign word_change = $signed({1'b0, word_third}) - $signed({1'b0, word_fourth});
    assign loop_product = $signed({14'd0, slope}) * 26'(word_change);
    assign loop_rise = 17'((loop_product + ROUND_HALF) >>> 9);
    assign droop_step = 19'(delta) - 19'(loop_rise);

    // Threshold is 123/1024 of Ts/Tst (0.1201), the step of a 6 % slow clock
    assign threshold_scaled = ({7'd0, dfull} << 7) - ({7'd0, dfull} << 2) - {7'd0, dfull};
    assign threshold = $signed(19'(threshold_scaled >> 10));
    assign slow_step = droop_step > threshold;

    // A cycle with no Stop reads D at Ts/Tst and splits a slow step in two,
    // so it and the two cycles after it count as slow when D was rising into
    // it. The second one after reads short by as much as a Stop within the
    // Stop window took off the cycle with no Stop.
    assign stopless = decision && dfull > STOPLESS_MARGIN && delta >= 18'sd0
                   && 18'($signed({d, 4'd0})) >= $signed({4'd0, dfull - STOPLESS_MARGIN});
    assign slow = slow_step || stopless || stopless_last || stopless_second;

    // A word pinned at the floor already keeps the clock stretched
    assign hold_rises = armed && !hold && decision && slow && slow_last && !blocked && !pinned;
    assign releasing = release_count != 3'd0;
    assign timed_out = hold && !releasing && hold_cycles == HOLD_LAST_CYCLE;
    // A wrap of Tin gives one short step in a droop, so release takes two normal ones
    assign normal_pair = decision && !slow && normal_last;
    assign hold_ends = hold && !releasing
                    && ((normal_pair && hold_cycles >= HOLD_SETTLE_CYCLES) || timed_out);

    // Sum the phase steps over windows of 256 samples: one that lags by over
    // a quarter of Ts while the floor stands moves the floor on, one that
    // leads by over 1.56 % pins the word and moves it slower, and once pinned
    // so, every window that leads by over a quarter of Ts moves it on
    assign window_ends = armed && !hold && !releasing && decision && window_count == WINDOW_LAST_SAMPLE;
    assign window_sum_next = window_sum + 24'(delta);

    // A freed word that rests on its floor while the phase falls over a
    // quarter of Ts behind the lock point lags as well. A clock just under
    // the quarter-Ts step a window would otherwise stay clamped there until
    // Tin wraps.
    assign phase_error = 18'($signed({d, 4'd0})) - 18'(dtarget);
    assign stalled = !lagging && fine_word <= word_floor && phase_error > $signed({4'd0, dfull >> 1});
    assign lags = window_ends && floor_active && (window_sum_next > $signed({10'd0, dfull >> 1}) || stalled);
    assign leads = window_ends && (leading ? window_sum_next < -$signed({10'd0, dfull >> 1})
                                           : window_sum_next < -$signed({7'd0, dfull, 3'd0}));

    // A window that led moves the word slower by up to 4 W1, a quarter of
    // the lead or less, and by W1/4 below a lead of 0.78 %
    always_comb begin
        if (window_sum_next <= -$signed({5'd0, dfull, 5'd0}))      lead_move = {floor_step, 2'd0};
        else if (window_sum_next <= -$signed({6'd0, dfull, 4'd0})) lead_move = {1'b0, floor_step, 1'b0};
        else if (window_sum_next <= -$signed({7'd0, dfull, 3'd0})) lead_move = {2'd0, floor_step};
        else if (window_sum_next <= -$signed({8'd0, dfull, 2'd0})) lead_move = {3'd0, floor_step[11:1]};
        else                                                       lead_move = {4'd0, floor_step[11:2]};
    end
    assign lead_sum = {3'd0, fine_word} + {1'b0, lead_move};

    // The floor after this window's move
    assign floor_now = {2'd0, floor_step} + {2'd0, offset_next};
    assign floor_word = ({2'd0, held_shifted} >= floor_now) ? 12'({2'd0, held_shifted} - floor_now) : 12'd0;

    // After a window that did not lag, or did not lead while the word was
    // pinned for a lead, move the phase toward the lock point at 0.2 %, so
    // the word is freed at a small error
    assign floor_nudges = window_ends && floor_active && !lags && !leads && lagging && !freeing && !e_small
                        && !leading;
    assign lead_nudges = window_ends && leading && !leads && !lead_freeing && !e_small;
    assign nudges = floor_nudges || lead_nudges;
    assign late = 16'($signed({d, 4'd0})) > dtarget;
    assign nudge_base = leading ? fine_word : floor_word;
    assign nudge_up = {1'b0, nudge_base} + {2'd0, floor_step[11:1]};
    assign nudge_word = late ? ((nudge_base >= {1'b0, floor_step[11:1]}) ? nudge_base - {1'b0, floor_step[11:1]}
                                                                          : 12'd0)
                             : (nudge_up[12] ? 12'hfff : nudge_up[11:0]);
    assign pin_starts = armed && releasing && release_count == 3'd1 && after_time_out;

    // The floor moves W1/8 for the first four windows, so that a droop of
    // 5 us ends well under 1 % fast, then up to 4 W1 where the lag is at
    // least twice the move, and W1/4 below that
    always_comb begin
        if (lag_windows < GENTLE_WINDOWS)                             floor_move = {5'd0, floor_step[11:3]};
        else if (window_sum_next >= $signed({5'd0, dfull, 5'd0}))     floor_move = {floor_step, 2'd0};
        else if (window_sum_next >= $signed({6'd0, dfull, 4'd0}))     floor_move = {1'b0, floor_step, 1'b0};
        else if (window_sum_next >= $signed({7'd0, dfull, 3'd0}))     floor_move = {2'd0, floor_step};
        else if (window_sum_next >= $signed({8'd0, dfull, 2'd0}))     floor_move = {3'd0, floor_step[11:1]};
        else                                                          floor_move = {4'd0, floor_step[11:2]};
    end
    assign offset_sum = {3'd0, floor_offset} + {1'b0, floor_move};
    assign offset_next = !lags ? floor_offset : (offset_sum > 15'd4095) ? 12'hfff : offset_sum[11:0];

    // A nudge toward a faster clock takes the floor with it, so the freed
    // filter is not clamped back to the slower word it left
    assign offset_nudged = {1'b0, floor_offset} + {2'd0, floor_step[11:1]};
    assign offset_kept = (floor_nudges && late) ? (offset_nudged[12] ? 12'hfff : offset_nudged[11:0]) : offset_next;

    // Follow a band move of re-centring, so the floor stays at the same frequency
    assign held_up = {1'b0, held_word} + {1'b0, band_step};
    assign held_shifted = shift_up   ? (held_up[12] ? 12'hfff : held_up[11:0])
                        : shift_down ? ((held_word >= band_step) ? held_word - band_step : 12'd0)
                        :              held_word;
    assign pin_subtrahend = {2'd0, floor_step} + (kept_floor ? {2'd0, floor_offset} : 14'd0);

    // Keep the last sample and the last four words
    always_ff @(negedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            d_last      <= '0;
            have_last   <= 1'b0;
            stopless_last <= 1'b0;
            stopless_second <= 1'b0;
            slow_sample <= 1'b0;
            word_last    <= '0;
            word_before  <= '0;
            word_third   <= '0;
            word_fourth  <= '0;
            held_word    <= '0;
            restore      <= 1'b0;
            restore_word <= '0;
        end else begin
            have_last   <= accepted;

            // The slow test runs armed or not, for the duty search's decisions
            slow_sample <= decision && slow;
            if (accepted) begin
                d_last          <= d;
                stopless_second <= stopless_last;
                stopless_last   <= stopless;
            end
            word_last   <= fine_word;
            word_before <= word_last;
            word_third  <= word_before;
            word_fourth <= word_third;

            // Take the word back to where it stood before the droop's first samples moved it,
            // or down to the floor after a time-out and after each window that lagged
            restore <= hold_rises || pin_starts || lags || leads || nudges;
            if (hold_rises)
                restore_word <= word_third;
            else if (pin_starts)
                restore_word <= ({2'd0, held_shifted} >= pin_subtrahend) ? 12'({2'd0, held_shifted} - pin_subtrahend)
                                                                          : 12'd0;
            else if (lags)
                restore_word <= floor_word;
            else if (leads)
                restore_word <= (lead_sum > 15'd4095) ? 12'hfff : lead_sum[11:0];
            else if (nudges)
                restore_word <= nudge_word;
            held_word <= (hold && !kept_floor) ? fine_word : held_shifted;
        end
    end

    // Hold on two slow steps, and release four cycles after the first normal
    // one or the time-out, with the word floor from then on until the error
    // settles
    always_ff @(negedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            hold          <= 1'b0;
            slow_last     <= 1'b0;
            normal_last   <= 1'b0;
            blocked       <= 1'b0;
            hold_cycles   <= '0;
            release_count <= '0;
            floor_active  <= 1'b0;
            calm_count    <= '0;
            after_time_out <= 1'b0;
            lagging       <= 1'b0;
            freeing       <= 1'b0;
            kept_floor    <= 1'b0;
            floor_offset  <= '0;
            window_count  <= '0;
            window_sum    <= '0;
            lag_windows   <= '0;
            leading       <= 1'b0;
            lead_freeing  <= 1'b0;
        end else if (!armed) begin
            hold          <= 1'b0;
            slow_last     <= 1'b0;
            normal_last   <= 1'b0;
            blocked       <= 1'b0;
            hold_cycles   <= '0;
            release_count <= '0;
            floor_active  <= 1'b0;
            calm_count    <= '0;
            after_time_out <= 1'b0;
            lagging       <= 1'b0;
            freeing       <= 1'b0;
            kept_floor    <= 1'b0;
            floor_offset  <= '0;
            window_count  <= '0;
            window_sum    <= '0;
            lag_windows   <= '0;
            leading       <= 1'b0;
            lead_freeing  <= 1'b0;
        end else begin
            slow_last   <= decision && slow;
            normal_last <= decision && !slow;

            if (hold_rises) begin
                // A droop during the floor of an earlier one keeps that floor,
                // so floors never stack
                hold         <= 1'b1;
                hold_cycles  <= '0;
                kept_floor   <= floor_active;
                floor_active <= 1'b0;
                calm_count   <= '0;
            end else if (hold_ends) begin
                release_count  <= FLOOR_DELAY;
                after_time_out <= timed_out;
            end else if (releasing) begin
                release_count <= release_count - 3'd1;
                if (release_count == 3'd1) begin
                    hold         <= 1'b0;
                    floor_active <= 1'b1;
                    lagging      <= after_time_out;
                    freeing      <= 1'b0;
                    kept_floor   <= 1'b0;

                    // A short hold on a kept floor leaves its window running.
                    // A slow clock that wraps Tin every few tens of cycles
                    // would otherwise restart the window at every wrap, and
                    // the floor could never move.
                    if (!kept_floor || after_time_out) begin
                        window_count <= '0;
                        window_sum   <= '0;
                    end
                    if (!kept_floor) begin
                        floor_offset <= '0;
                        lag_windows  <= '0;
                    end
                end
            end else if (hold) begin
                hold_cycles <= hold_cycles + 9'd1;
            end else begin
                // Sum the phase steps over windows of 256 samples
                if (window_ends) begin
                    window_count <= '0;
                    window_sum   <= '0;
                end else if (decision) begin
                    window_count <= window_count + 8'd1;
                    window_sum   <= window_sum_next;
                end

                // A lead pins the word, and a window that no longer leads frees
                // it at the next small error, or at the end of the window after
                if (window_ends) begin
                    if (leads) begin
                        leading      <= 1'b1;
                        lead_freeing <= 1'b0;
                    end else if (leading && !lead_freeing && !e_small) begin
                        lead_freeing <= 1'b1;
                    end else begin
                        leading      <= 1'b0;
                        lead_freeing <= 1'b0;
                    end
                end else if (leading && lead_freeing && accepted && e_small) begin
                    leading      <= 1'b0;
                    lead_freeing <= 1'b0;
                end

                // The floor stays while the clock lags, and moves on after each window that lagged
                if (floor_active) begin
                    // A window that did not lag frees the word at the next small
                    // error, so the filter starts without a kick, or at the end
                    // of the window after
                    if (window_ends) begin
                        floor_offset <= offset_kept;
                        if (lags) begin
                            lagging <= 1'b1;
                            freeing <= 1'b0;
                            if (lag_windows < GENTLE_WINDOWS) lag_windows <= lag_windows + 3'd1;
                        end else if (lagging && !freeing && !e_small) begin
                            freeing <= 1'b1;
                        end else begin
                            lagging <= 1'b0;
                            freeing <= 1'b0;
                        end
                    end else if (lagging && freeing && accepted && e_small) begin
                        lagging <= 1'b0;
                        freeing <= 1'b0;
                    end

                    if (accepted) begin
                        if (lagging || !e_small) begin
                            calm_count <= '0;
                        end else if (calm_count == CALM_LAST_SAMPLE) begin
                            floor_active <= 1'b0;
                            calm_count   <= '0;
                        end else begin
                            calm_count <= calm_count + 4'd1;
                        end
                    end
                end
            end

            // After a time-out, wait for two normal steps in a row before holding again
            if (normal_pair)    blocked <= 1'b0;
            else if (timed_out) blocked <= 1'b1;
        end
    end

    assign floor_total = {2'd0, floor_step} + {2'd0, floor_offset};
    assign word_floor = ({2'd0, held_word} >= floor_total) ? 12'({2'd0, held_word} - floor_total) : 12'd0;
    assign pinned = (floor_active && lagging) || leading;

    // W1 is a 0.4 % frequency step, 0.4 x 10.24 dfull / slope in Q7.5, with
    // 4.096 taken as 524/128 and the quotient truncated. The floor starts
    // there, so a droop that outlasts the hold ends under the 1 % limit even
    // with the slope 25 % off at the present word.
    assign divide_start = (armed && !armed_last) || dfull != dfull_seen || slope != slope_seen;
    assign dividend_scaled = ({11'd0, dfull} << 9) + ({11'd0, dfull} << 3) + ({11'd0, dfull} << 2);
    assign remainder_shifted = {remainder, quotient[17]};
    assign quotient_bit = remainder_shifted >= {1'b0, slope_seen};
    assign quotient_next = {quotient[16:0], quotient_bit};

    // Divide by restoring, one quotient bit a cycle
    always_ff @(negedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            armed_last   <= 1'b0;
            dfull_seen   <= '0;
            slope_seen   <= '0;
            divide_count <= '0;
            remainder    <= '0;
            quotient     <= '0;
            floor_step   <= '0;
        end else begin
            armed_last <= armed;
            if (divide_start) begin
                dfull_seen   <= dfull;
                slope_seen   <= slope;
                quotient     <= 18'(dividend_scaled >> 7);
                remainder    <= '0;
                divide_count <= DIVIDE_STEPS;
            end else if (divide_count != 5'd0) begin
                quotient     <= quotient_next;
                remainder    <= quotient_bit ? 12'(remainder_shifted - {1'b0, slope_seen})
                                             : remainder_shifted[11:0];
                divide_count <= divide_count - 5'd1;

                // A slope of zero gives all ones, so W1 saturates
                if (divide_count == 5'd1)
                    floor_step <= (quotient_next > STEP_MAX) ? 12'hfff : quotient_next[11:0];
            end
        end
    end

endmodule
