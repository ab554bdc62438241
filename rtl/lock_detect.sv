// Lock detector
`timescale 1ns/1ps

module lock_detect (
    input  logic               clk_ref,
    input  logic               rst_n,
    input  logic               enable,
    input  logic signed [9:0]  d,
    input  logic               d_valid,
    input  logic               withhold,
    input  logic signed [15:0] dtarget,
    output logic               lock
);

    // Thresholds in Q.4 codes
    localparam logic [14:0] LOCK_WINDOW = 15'd64;
    localparam logic [5:0]  LAST_SAMPLE = 6'd63;

    // Same limit as the loop filter, so both judge the same error
    localparam logic signed [15:0] DTARGET_LIMIT = 16'sd2559;

    function automatic logic signed [13:0] limit_target(input logic signed [15:0] value);
        if (value > DTARGET_LIMIT)       return 14'(DTARGET_LIMIT);
        else if (value < -DTARGET_LIMIT) return 14'(-DTARGET_LIMIT);
        else                             return value[13:0];
    endfunction

    logic signed [13:0] dtarget_used;
    logic signed [15:0] error;
    logic [14:0]        magnitude;
    logic [11:0]        target_magnitude;
    logic [14:0]        scaled_target;
    logic [14:0]        threshold;
    logic               accept;
    logic [5:0]         calm_count;

    // Error e = 16 D - Dtarget, kept two bits wider than the filter's so that
    // it never wraps for any D of the 10-bit input
    assign error = $signed({{2{d[9]}}, d, 4'd0}) - $signed({{2{dtarget_used[13]}}, dtarget_used});
    assign magnitude = error[15] ? 15'(-error) : 15'(error);

    // Drop threshold max(4 codes, 3/4 |Dtarget|), which is |Tin/Ts - 0.46| > 0.03
    assign target_magnitude = dtarget_used[13] ? 12'(-dtarget_used) : 12'(dtarget_used);
    assign scaled_target = (15'(target_magnitude) * 15'd3) >> 2;
    assign threshold = (scaled_target > LOCK_WINDOW) ? scaled_target : LOCK_WINDOW;

    assign accept = d_valid && !withhold;

    // Copy Dtarget on the falling edge, as the loop filter does
    always_ff @(negedge clk_ref or negedge rst_n) begin
        if (!rst_n) dtarget_used <= '0;
        else        dtarget_used <= limit_target(dtarget);
    end

    // Count calm samples up to lock, drop on the first large one
    always_ff @(negedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            lock       <= 1'b0;
            calm_count <= '0;
        end else if (!enable) begin
            lock       <= 1'b0;
            calm_count <= '0;
        end else if (accept) begin
            if (lock) begin
                if (magnitude > threshold) lock <= 1'b0;
            end else if (magnitude > LOCK_WINDOW) begin
                calm_count <= '0;
            end else if (calm_count == LAST_SAMPLE) begin
                lock       <= 1'b1;
                calm_count <= '0;
            end else begin
                calm_count <= calm_count + 6'd1;
            end
        end
    end

endmodule
