// Loss-of-lock monitor
`timescale 1ns/1ps

module lol_detect (
    input  logic        clk_ref,
    input  logic        rst_n,
    input  logic        enable,
    input  logic        hold,
    input  logic        exhausted,
    input  logic [11:0] count,
    input  logic        count_valid,
    input  logic [11:0] spacing,
    output logic        window_start,
    output logic        lol,
    output logic        lol_seen
);

    localparam logic [11:0] TARGET = 12'd256;
    localparam logic [1:0]  LAST_OF_RUN = 2'd3;

    logic        waiting;
    logic        clean;
    logic [1:0]  run;
    logic        taken;
    logic        excused;
    logic [11:0] error;
    logic        far;

    // A count that arrives while window_start is still out belongs to an
    // earlier window, because the counter only restarts on the next edge.
    assign taken = waiting && count_valid && !window_start;

    // Hold or a band left for re-centring excuses the window
    assign excused = hold || !exhausted;

    assign error = (count > TARGET) ? count - TARGET : TARGET - count;
    assign far = error > spacing;

    always_ff @(negedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            waiting      <= 1'b0;
            clean        <= 1'b0;
            run          <= '0;
            window_start <= 1'b0;
            lol          <= 1'b0;
            lol_seen     <= 1'b0;
        end else if (!enable) begin
            waiting      <= 1'b0;
            clean        <= 1'b0;
            run          <= '0;
            window_start <= 1'b0;
            lol          <= 1'b0;
            lol_seen     <= 1'b0;
        end else begin
            window_start <= 1'b0;
            lol          <= 1'b0;

            // Windows back to back
            if (!waiting || taken) begin
                waiting      <= 1'b1;
                window_start <= 1'b1;
                clean        <= !excused;
            end else begin
                clean <= clean && !excused;
            end

            // Count off-frequency windows in a row
            if (taken) begin
                if (clean && !excused && far) begin
                    run <= (run == LAST_OF_RUN) ? 2'd0 : run + 2'd1;
                    if (run == LAST_OF_RUN) begin
                        lol      <= 1'b1;
                        lol_seen <= 1'b1;
                    end
                end else begin
                    run <= '0;
                end
            end
        end
    end

endmodule
