// Phase-centring trim
`timescale 1ns/1ps

module trim #(
    parameter logic signed [15:0] RESET_DTARGET = -16'sd128,
    parameter int                 FAST_INTERVAL = 16,
    parameter int                 SLOW_INTERVAL = 256
) (
    input  logic               clk_ref,
    input  logic               rst_n,
    input  logic               enable,
    input  logic               fast,
    input  logic               load,
    input  logic signed [15:0] dtarget_load,
    input  logic               hold,
    input  logic signed [9:0]  d,
    input  logic               d_valid,
    output logic               stop_mask,
    output logic               withhold,
    output logic signed [15:0] dtarget,
    output logic [13:0]        dfull,
    output logic               measured
);

    // A mask issued at falling edge k is held by a rising-edge flop from the
    // Start of cycle k + 1 to the Start of cycle k + 2, so it blocks the Stop
    // of cycle k + 1 wherever that Stop falls in the period. A mask held from
    // falling edge to falling edge blocked the Stop of cycle k instead once
    // Tin/Ts reached 0.5. The loop holds Tin/Ts within 0.43 to 0.49 while the
    // trim may issue (TRIM, DUTY and TRACK with hold low), but a droop before
    // hold is armed can carry Tin through the whole period. In the loop deck
    // at tt the mask reaches the TDC's pin 40 ps after Start, and a Stop turns
    // the ring 139 ps after it reaches its own pin, so only a Stop within
    // about 0.1 ns of the next Start (Tin/Ts above about 0.97) can race the
    // mask. There the latch cannot order that Stop and the Start either.
    // The masked cycle's D comes from the Start samples k + 1 and k + 2 and
    // is consumed at falling edge k + 3.
    localparam int MASK_TO_SAMPLE = 3;

    localparam int COUNT_BITS = $clog2(SLOW_INTERVAL);

    // Ts/Tst is 69 to 200 codes, so a sample outside these limits is bad
    localparam logic signed [9:0] SAMPLE_MIN = 10'sd64;
    localparam logic signed [9:0] SAMPLE_MAX = 10'sd224;
    localparam logic [3:0]        LAST_SAMPLE = 4'd15;

    // 0.08 in Q.16 is 5242.88, rounded to 5243
    localparam logic [24:0] TARGET_GAIN = 25'd5243;
    localparam logic [24:0] ROUND_HALF = 25'd32768;

    logic [COUNT_BITS-1:0]     interval_count;
    logic [COUNT_BITS-1:0]     interval_last;
    logic                      due, pending, issue;
    logic [MASK_TO_SAMPLE-1:0] mask_pipe;
    logic                      hold_seen;
    logic                      in_range, accept;
    logic [3:0]                sample_count;
    logic [11:0]               sample_sum, full_sum;
    logic [8:0]                rounded_target;
    logic signed [15:0]        target;

    // Issue a mask on the cadence
    assign interval_last = fast ? COUNT_BITS'(FAST_INTERVAL - 1) : COUNT_BITS'(SLOW_INTERVAL - 1);
    assign due = interval_count >= interval_last;
    assign pending = |mask_pipe;
    assign issue = enable && due && !hold && !pending;

    assign withhold = mask_pipe[MASK_TO_SAMPLE-1];

    // Judge the masked sample
    assign in_range = d >= SAMPLE_MIN && d <= SAMPLE_MAX;
    assign accept = withhold && d_valid && !hold && !hold_seen && in_range;

    // Sum of 16 samples is Ts/Tst in Q.4, and Dtarget = -round(0.08 sum)
    assign full_sum = sample_sum + {4'd0, d[7:0]};
    assign rounded_target = 9'((25'(full_sum) * TARGET_GAIN + ROUND_HALF) >> 16);
    assign target = -$signed({7'd0, rounded_target});

    // Count the interval and move the mask along
    always_ff @(negedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            interval_count <= '0;
            mask_pipe      <= '0;
            hold_seen      <= 1'b0;
        end else begin
            // A load makes the next slot due, so a preset start takes its
            // first Ts/Tst sample on its first tracking edge
            if (load)                interval_count <= interval_last;
            else if (!enable || due) interval_count <= '0;
            else                     interval_count <= interval_count + 1'b1;

            mask_pipe <= {mask_pipe[MASK_TO_SAMPLE-2:0], issue};

            // A hold at any edge between the mask and its sample spoils it
            hold_seen <= !issue && (hold_seen || hold);
        end
    end

    // Hold the mask over the next reference cycle, Start to Start
    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) stop_mask <= 1'b0;
        else        stop_mask <= mask_pipe[0];
    end

    // Average the accepted samples
    always_ff @(negedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            sample_count <= '0;
            sample_sum   <= '0;
            dtarget      <= RESET_DTARGET;
            dfull        <= '0;
            measured     <= 1'b0;
        end else if (load) begin
            sample_count <= '0;
            sample_sum   <= '0;
            dtarget      <= dtarget_load;
            dfull        <= '0;
            measured     <= 1'b0;
        end else if (accept) begin
            if (sample_count == LAST_SAMPLE) begin
                sample_count <= '0;
                sample_sum   <= '0;
                dtarget      <= target;
                dfull        <= 14'(full_sum);
                measured     <= 1'b1;
            end else begin
                sample_count <= sample_count + 4'd1;
                sample_sum   <= full_sum;
            end
        end
    end

endmodule
