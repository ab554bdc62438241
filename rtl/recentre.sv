// Band re-centring
`timescale 1ns/1ps

module recentre (
    input  logic        clk_ref,
    input  logic        rst_n,
    input  logic        enable,
    input  logic        hold,
    input  logic [11:0] fine_word,
    input  logic [5:0]  band,
    input  logic [11:0] band_step,
    output logic        move,
    output logic [5:0]  band_next,
    output logic [11:0] word_next,
    output logic        exhausted
);

    // Outer eighth of the fine range in Q7.5
    localparam logic [11:0] LOW_BELOW = 12'd512;
    localparam logic [11:0] HIGH_FROM = 12'd3584;
    localparam logic [5:0]  DWELL_LAST_CYCLE = 6'd63;
    localparam logic [5:0]  BAND_MAX = 6'd63;

    logic        word_high, word_low;
    logic        at_limit;
    logic        counting;
    logic        side_high;
    logic [5:0]  dwell_count;
    logic [12:0] word_up;
    logic [12:0] word_down;

    // A high word is the slow rail, so the band is too fast and steps down.
    // The word then steps down by one band to keep the frequency.
    assign word_high = fine_word >= HIGH_FROM;
    assign word_low = fine_word < LOW_BELOW;
    assign at_limit = (word_high && band == 6'd0) || (word_low && band == BAND_MAX);

    // Skip the cycle of a move, when the filter has not yet taken the new word
    assign counting = enable && !hold && !move && (word_high || word_low) && !at_limit;

    assign word_up = {1'b0, fine_word} + {1'b0, band_step};
    assign word_down = {1'b0, fine_word} - {1'b0, band_step};

    always_ff @(negedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            move        <= 1'b0;
            band_next   <= '0;
            word_next   <= '0;
            exhausted   <= 1'b0;
            side_high   <= 1'b0;
            dwell_count <= '0;
        end else begin
            move      <= 1'b0;
            exhausted <= enable && at_limit;

            // Count cycles on one side, then move one band
            if (!counting) begin
                dwell_count <= '0;
            end else if (dwell_count == 6'd0 || side_high != word_high) begin
                dwell_count <= 6'd1;
                side_high   <= word_high;
            end else if (dwell_count == DWELL_LAST_CYCLE) begin
                dwell_count <= '0;
                move        <= 1'b1;
                if (word_high) begin
                    band_next <= band - 6'd1;
                    word_next <= word_down[12] ? 12'd0 : word_down[11:0];
                end else begin
                    band_next <= band + 6'd1;
                    word_next <= word_up[12] ? 12'hfff : word_up[11:0];
                end
            end else begin
                dwell_count <= dwell_count + 6'd1;
            end
        end
    end

endmodule
