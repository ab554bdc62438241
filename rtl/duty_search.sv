// Duty-cycle search and tracking
`timescale 1ns/1ps

module duty_search #(
    parameter logic [5:0] RESET_CODE = 6'd32
) (
    input  logic       clk_ref,
    input  logic       rst_n,
    input  logic       start,
    input  logic       track,
    input  logic       load,
    input  logic [5:0] load_code,
    input  logic       slow,
    input  logic       hold,
    input  logic       dcc_high,
    output logic [5:0] duty,
    output logic       dcc_az,
    output logic       busy,
    output logic       done
);

    // A window of 64 cycles: the walk to the trial code in cycles 0 to 31,
    // auto-zero in cycles 0 to 39, compare in cycles 40 to 63, and the
    // decision on the falling edge that ends cycle 63
    localparam logic [5:0] COMPARE_FIRST = 6'd40;
    localparam logic [5:0] WINDOW_LAST = 6'd63;
    localparam logic [5:0] CODE_MAX = 6'd63;
    localparam logic [5:0] FIRST_TRIAL = 6'd32;

    // In lock, one decision in the last of every 64 windows (4096 cycles)
    localparam logic [5:0] INTERVAL_LAST = 6'd63;

    logic [1:0] high_sync;
    logic       high;
    logic       searching, finishing;
    logic [2:0] bit_index;
    logic [5:0] trial, bit_mask, trial_kept, walked;
    logic [5:0] window, interval;
    logic       disturbed_seen, disturbed;
    logic       window_end, deciding;

    logic [5:0] duty_next, trial_next, window_next, interval_next;
    logic [2:0] bit_next;
    logic       searching_next, finishing_next, done_next, seen_next;

    // Two-flop synchroniser for the asynchronous comparator output
    assign high = high_sync[1];

    always_ff @(negedge clk_ref or negedge rst_n) begin
        if (!rst_n) high_sync <= '0;
        else        high_sync <= {high_sync[0], dcc_high};
    end

    // A slow sample or a hold anywhere in the window spoils its decision
    assign disturbed = disturbed_seen || slow || hold;

    assign window_end = window == WINDOW_LAST;
    assign deciding = window_end && (searching || (track && !finishing && interval == INTERVAL_LAST));

    // A high duty clears the trial bit
    assign bit_mask = 6'd1 << bit_index;
    assign trial_kept = high ? (trial & ~bit_mask) : trial;

    // Walk one code a cycle toward the trial
    assign walked = (duty < trial) ? duty + 6'd1
                  : (duty > trial) ? duty - 6'd1
                  :                  duty;

    assign busy = searching || finishing;

    always_comb begin
        duty_next      = duty;
        trial_next     = trial;
        bit_next       = bit_index;
        window_next    = window;
        interval_next  = interval;
        searching_next = searching;
        finishing_next = finishing;
        done_next      = 1'b0;
        seen_next      = disturbed_seen;

        if (load) begin
            duty_next      = load_code;
            searching_next = 1'b0;
            finishing_next = 1'b0;
            window_next    = '0;
            interval_next  = '0;
            seen_next      = 1'b0;
        end else if (start) begin
            searching_next = 1'b1;
            finishing_next = 1'b0;
            bit_next       = 3'd5;
            trial_next     = FIRST_TRIAL;
            window_next    = '0;
            interval_next  = '0;
            seen_next      = 1'b0;
        end else if (searching) begin
            duty_next   = walked;
            window_next = window_end ? 6'd0 : window + 6'd1;
            seen_next   = window_end ? 1'b0 : disturbed;

            // Repeat a disturbed decision with the same trial
            if (window_end && !disturbed) begin
                if (bit_index == 3'd0) begin
                    searching_next = 1'b0;
                    finishing_next = 1'b1;
                    trial_next     = trial_kept;
                end else begin
                    bit_next   = bit_index - 3'd1;
                    trial_next = trial_kept | (bit_mask >> 1);
                end
            end
        end else if (finishing) begin
            duty_next = walked;
            if (duty == trial) begin
                finishing_next = 1'b0;
                done_next      = 1'b1;
            end
        end else if (track) begin
            window_next   = window_end ? 6'd0 : window + 6'd1;
            interval_next = window_end ? interval + 6'd1 : interval;
            if (deciding) begin
                seen_next = 1'b0;
                if (!disturbed) begin
                    if (high && duty != 6'd0)            duty_next = duty - 6'd1;
                    else if (!high && duty != CODE_MAX) duty_next = duty + 6'd1;
                end
            end else if (interval == INTERVAL_LAST) begin
                seen_next = disturbed;
            end
        end else begin
            window_next   = '0;
            interval_next = '0;
            seen_next     = 1'b0;
        end
    end

    always_ff @(negedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            duty           <= RESET_CODE;
            dcc_az         <= 1'b0;
            searching      <= 1'b0;
            finishing      <= 1'b0;
            done           <= 1'b0;
            bit_index      <= '0;
            trial          <= FIRST_TRIAL;
            window         <= '0;
            interval       <= '0;
            disturbed_seen <= 1'b0;
        end else begin
            duty           <= duty_next;
            searching      <= searching_next;
            finishing      <= finishing_next;
            done           <= done_next;
            bit_index      <= bit_next;
            trial          <= trial_next;
            window         <= window_next;
            interval       <= interval_next;
            disturbed_seen <= seen_next;

            // Auto-zero in the first 40 cycles of a window that decides
            dcc_az <= (searching_next || (track && !finishing_next && interval_next == INTERVAL_LAST))
                      && window_next < COMPARE_FIRST;
        end
    end

endmodule
