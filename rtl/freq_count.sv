// Divider frequency counter
`timescale 1ns/1ps

module freq_count (
    input  logic        clk_ref,
    input  logic        rst_n,
    input  logic        div_clk,
    input  logic        rst_div_n,
    input  logic        window_start,
    output logic [11:0] count,
    output logic        count_valid,
    output logic        busy
);

    localparam logic [8:0] GUARD_CYCLES = 9'd8;
    localparam logic [8:0] WINDOW_CYCLES = 9'd256;
    localparam logic [8:0] LAST_CYCLE = GUARD_CYCLES + WINDOW_CYCLES;

    function automatic logic [11:0] gray_to_binary(input logic [11:0] gray);
        logic [11:0] binary;
        binary[11] = gray[11];
        for (int i = 10; i >= 0; i--) binary[i] = binary[i + 1] ^ gray[i];
        return binary;
    endfunction

    logic [11:0] div_binary, div_binary_next;
    logic [11:0] div_gray;
    logic [11:0] gray_meta, gray_sync;
    logic [11:0] ref_binary;
    logic [11:0] first_count;
    logic [8:0]  cycle;

    // Count div_clk edges in Gray code
    assign div_binary_next = div_binary + 12'd1;

    always_ff @(posedge div_clk or negedge rst_div_n) begin
        if (!rst_div_n) begin
            div_binary <= '0;
            div_gray   <= '0;
        end else begin
            div_binary <= div_binary_next;
            div_gray   <= div_binary_next ^ (div_binary_next >> 1);
        end
    end

    // Only the Gray register crosses, so a sample caught mid-change is off by
    // at most one count, whatever the ratio of the two clocks.
    always_ff @(negedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            gray_meta <= '0;
            gray_sync <= '0;
        end else begin
            gray_meta <= div_gray;
            gray_sync <= gray_meta;
        end
    end

    assign ref_binary = gray_to_binary(gray_sync);

    // Guard, then snapshot at both ends of the window. The guard lets a band
    // or word that changed with window_start reach the oscillator first.
    always_ff @(negedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            busy        <= 1'b0;
            cycle       <= '0;
            first_count <= '0;
            count       <= '0;
            count_valid <= 1'b0;
        end else begin
            count_valid <= 1'b0;
            if (window_start) begin
                busy  <= 1'b1;
                cycle <= '0;
            end else if (busy) begin
                cycle <= cycle + 9'd1;
                if (cycle == GUARD_CYCLES - 9'd1) first_count <= ref_binary;
                if (cycle == LAST_CYCLE - 9'd1) begin
                    count       <= ref_binary - first_count;
                    count_valid <= 1'b1;
                    busy        <= 1'b0;
                end
            end
        end
    end

endmodule
