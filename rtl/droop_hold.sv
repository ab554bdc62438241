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
    output logic              restore,
    output logic [11:0]       restore_word,
    output logic              floor_active,
    output logic [11:0]       word_floor
);

    // Hold lasts 500 cycles (2 us) at most
    localparam logic [8:0] HOLD_LAST_CYCLE = 9'd499;
    localparam logic [2:0] FLOOR_DELAY = 3'd4;
    localparam logic [3:0] CALM_LAST_SAMPLE = 4'd15;
    localparam logic [4:0] DIVIDE_STEPS = 5'd18;
    localparam logic [17:0] STEP_MAX = 18'd4095;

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
    logic [11:0]        word_last, word_before, word_third;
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

    logic               divide_start;
    logic [24:0]        dividend_scaled;
    logic [12:0]        remainder_shifted;
    logic               quotient_bit;
    logic [17:0]        quotient_next;

    // Take the phase step only between two accepted samples in a row
    assign accepted = d_valid && !withhold;
    assign decision = accepted && have_last;
    assign delta = step_in_cycle(d, d_last, dfull);

    // Remove the rise that the last word change explains
    assign word_change = $signed({1'b0, word_last}) - $signed({1'b0, word_before});
    assign loop_product = $signed({14'd0, slope}) * 26'(word_change);
    assign loop_rise = 17'((loop_product + ROUND_HALF) >>> 9);
    assign droop_step = 19'(delta) - 19'(loop_rise);

    // Threshold is 123/1024 of Ts/Tst (0.1201), the step of a 6 % slow clock
    assign threshold_scaled = ({7'd0, dfull} << 7) - ({7'd0, dfull} << 2) - {7'd0, dfull};
    assign threshold = $signed(19'(threshold_scaled >> 10));
    assign slow = droop_step > threshold;

    assign hold_rises = armed && !hold && decision && slow && slow_last && !blocked;
    assign releasing = release_count != 3'd0;
    assign timed_out = hold && !releasing && hold_cycles == HOLD_LAST_CYCLE;
    // A wrap of Tin gives one short step in a droop, so release takes two normal ones
    assign normal_pair = decision && !slow && normal_last;
    assign hold_ends = hold && !releasing && (normal_pair || timed_out);

    // Keep the last sample and the last two words
    always_ff @(negedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            d_last      <= '0;
            have_last   <= 1'b0;
            word_last    <= '0;
            word_before  <= '0;
            word_third   <= '0;
            held_word    <= '0;
            restore      <= 1'b0;
            restore_word <= '0;
        end else begin
            have_last   <= accepted;
            if (accepted) d_last <= d;
            word_last   <= fine_word;
            word_before <= word_last;
            word_third  <= word_before;

            // Take the word back to where it stood before the droop's first samples moved it
            restore <= hold_rises;
            if (hold_rises) restore_word <= word_third;
            if (hold) held_word <= fine_word;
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
        end else if (!armed) begin
            hold          <= 1'b0;
            slow_last     <= 1'b0;
            normal_last   <= 1'b0;
            blocked       <= 1'b0;
            hold_cycles   <= '0;
            release_count <= '0;
            floor_active  <= 1'b0;
            calm_count    <= '0;
        end else begin
            slow_last   <= decision && slow;
            normal_last <= decision && !slow;

            if (hold_rises) begin
                hold         <= 1'b1;
                hold_cycles  <= '0;
                floor_active <= 1'b0;
                calm_count   <= '0;
            end else if (hold_ends) begin
                release_count <= FLOOR_DELAY;
            end else if (releasing) begin
                release_count <= release_count - 3'd1;
                if (release_count == 3'd1) begin
                    hold         <= 1'b0;
                    floor_active <= 1'b1;
                end
            end else if (hold) begin
                hold_cycles <= hold_cycles + 9'd1;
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

            // After a time-out, wait for two normal steps in a row before holding again
            if (normal_pair)    blocked <= 1'b0;
            else if (timed_out) blocked <= 1'b1;
        end
    end

    assign word_floor = (held_word >= floor_step) ? held_word - floor_step : 12'd0;

    // W1 is a 0.9 % frequency step, 0.9 x 10.24 dfull / slope in Q7.5, with
    // 9.216 taken as 1180/128 and the quotient truncated, which leaves margin
    // under the 1 % limit for the error of the measured slope.
    assign divide_start = (armed && !armed_last) || dfull != dfull_seen || slope != slope_seen;
    assign dividend_scaled = ({11'd0, dfull} << 10) + ({11'd0, dfull} << 7) + ({11'd0, dfull} << 5)
                           - ({11'd0, dfull} << 2);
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
