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
    output logic              hold,
    output logic              floor_active,
    output logic [11:0]       word_floor
);

    localparam logic signed [10:0] SPAN = 11'sd704;
    localparam logic signed [10:0] HALF = 11'sd352;

    // Hold lasts 500 cycles (2 us) at most
    localparam logic [8:0] HOLD_LAST_CYCLE = 9'd499;
    localparam logic [2:0] FLOOR_DELAY = 3'd4;
    localparam logic [3:0] CALM_LAST_SAMPLE = 4'd15;
    localparam logic [4:0] DIVIDE_STEPS = 5'd18;
    localparam logic [17:0] STEP_MAX = 18'd4095;

    // S dw is Q.9 of a Q.4 code, rounded to nearest with ties upward
    localparam logic signed [25:0] ROUND_HALF = 26'sd256;

    function automatic logic signed [9:0] phase_step(input logic signed [9:0] current,
                                                     input logic signed [9:0] previous);
        logic signed [10:0] diff;
        diff = $signed({current[9], current}) - $signed({previous[9], previous});
        if (diff >= HALF)       diff = diff - SPAN;
        else if (diff < -HALF)  diff = diff + SPAN;
        return diff[9:0];
    endfunction

    logic signed [9:0]  d_last;
    logic               have_last;
    logic [11:0]        word_last, word_before;
    logic               slow_last;
    logic               blocked;
    logic [8:0]         hold_cycles;
    logic [11:0]        held_word;
    logic [2:0]         floor_delay;
    logic [3:0]         calm_count;

    logic               armed_last;
    logic [13:0]        dfull_seen;
    logic [11:0]        slope_seen;
    logic [4:0]         divide_count;
    logic [11:0]        remainder;
    logic [17:0]        quotient;
    logic [11:0]        floor_step;

    logic               accepted, decision;
    logic signed [9:0]  delta;
    logic signed [12:0] word_change;
    logic signed [25:0] loop_product;
    logic signed [16:0] loop_rise;
    logic signed [18:0] droop_step;
    logic [20:0]        threshold_scaled;
    logic signed [18:0] threshold;
    logic               slow;
    logic               hold_rises, timed_out, hold_ends;

    logic               divide_start;
    logic [24:0]        dividend_scaled;
    logic [12:0]        remainder_shifted;
    logic               quotient_bit;
    logic [17:0]        quotient_next;

    // Take the phase step only between two accepted samples in a row
    assign accepted = d_valid && !withhold;
    assign decision = accepted && have_last;
    assign delta = phase_step(d, d_last);

    // Remove the rise that the last word change explains
    assign word_change = $signed({1'b0, word_last}) - $signed({1'b0, word_before});
    assign loop_product = $signed({14'd0, slope}) * 26'(word_change);
    assign loop_rise = 17'((loop_product + ROUND_HALF) >>> 9);
    assign droop_step = 19'($signed({delta, 4'd0})) - 19'(loop_rise);

    // Threshold is 123/1024 of Ts/Tst (0.1201), the step of a 6 % slow clock
    assign threshold_scaled = ({7'd0, dfull} << 7) - ({7'd0, dfull} << 2) - {7'd0, dfull};
    assign threshold = $signed(19'(threshold_scaled >> 10));
    assign slow = droop_step > threshold;

    assign hold_rises = armed && !hold && decision && slow && slow_last && !blocked;
    assign timed_out = hold && hold_cycles == HOLD_LAST_CYCLE;
    assign hold_ends = hold && ((decision && !slow) || timed_out);

    // Keep the last sample and the last two words
    always_ff @(negedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            d_last      <= '0;
            have_last   <= 1'b0;
            word_last   <= '0;
            word_before <= '0;
            held_word   <= '0;
        end else begin
            have_last   <= accepted;
            if (accepted) d_last <= d;
            word_last   <= fine_word;
            word_before <= word_last;
            if (hold) held_word <= fine_word;
        end
    end

    // Hold on two slow steps, release on the first normal one or at the time-out
    always_ff @(negedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            hold        <= 1'b0;
            slow_last   <= 1'b0;
            blocked     <= 1'b0;
            hold_cycles <= '0;
        end else if (!armed) begin
            hold        <= 1'b0;
            slow_last   <= 1'b0;
            blocked     <= 1'b0;
            hold_cycles <= '0;
        end else begin
            slow_last <= decision && slow;

            if (hold_rises) begin
                hold        <= 1'b1;
                hold_cycles <= '0;
            end else if (hold_ends) begin
                hold <= 1'b0;
            end else if (hold) begin
                hold_cycles <= hold_cycles + 9'd1;
            end

            // After a time-out, wait for a normal step before holding again
            if (decision && !slow) blocked <= 1'b0;
            else if (timed_out)    blocked <= 1'b1;
        end
    end

    // Apply the word floor from four cycles after the hold until the error settles
    always_ff @(negedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            floor_active <= 1'b0;
            floor_delay  <= '0;
            calm_count   <= '0;
        end else if (!armed || hold_rises) begin
            floor_active <= 1'b0;
            floor_delay  <= '0;
            calm_count   <= '0;
        end else if (hold_ends) begin
            floor_delay <= FLOOR_DELAY;
        end else if (floor_delay != 3'd0) begin
            floor_delay <= floor_delay - 3'd1;
            if (floor_delay == 3'd1) floor_active <= 1'b1;
        end else if (floor_active && accepted) begin
            if (!e_small) begin
                calm_count <= '0;
            end else if (calm_count == CALM_LAST_SAMPLE) begin
                floor_active <= 1'b0;
                calm_count   <= '0;
            end else begin
                calm_count <= calm_count + 4'd1;
            end
        end
    end

    assign word_floor = (held_word >= floor_step) ? held_word - floor_step : 12'd0;

    // W1 = 10.24 dfull / slope in Q7.5, with 10.24 taken as 1311/128 and the
    // quotient truncated, so the floor errs toward a smaller frequency step.
    assign divide_start = (armed && !armed_last) || dfull != dfull_seen || slope != slope_seen;
    assign dividend_scaled = ({11'd0, dfull} << 10) + ({11'd0, dfull} << 8) + ({11'd0, dfull} << 5)
                           - {11'd0, dfull};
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
