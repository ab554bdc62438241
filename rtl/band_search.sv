// DCO band search
`timescale 1ns/1ps

module band_search #(
    parameter logic [5:0] RESET_BAND = 6'd32
) (
    input  logic        clk_ref,
    input  logic        rst_n,
    input  logic        start,
    input  logic [11:0] count,
    input  logic        count_valid,
    output logic        window_start,
    output logic [5:0]  band,
    output logic [11:0] fine_word,
    output logic        busy,
    output logic        done,
    output logic        cal_error,
    output logic [11:0] count_kept,
    output logic [11:0] count_below,
    output logic [11:0] count_above
);

    localparam logic [11:0] TARGET = 12'd256;
    localparam logic [11:0] FINE_MID = 12'd2048;
    localparam logic [11:0] FINE_FAST = 12'd0;
    localparam logic [11:0] FINE_SLOW = 12'd4095;

    typedef enum logic [2:0] {
        IDLE,
        SEARCH,
        NEIGHBOURS,
        DECIDE,
        EXTRA,
        CHECK,
        RAIL,
        FINE
    } search_state_t;

    function automatic logic [11:0] distance(input logic [11:0] value);
        return (value > TARGET) ? value - TARGET : TARGET - value;
    endfunction

    search_state_t state;
    logic [2:0]    bit_index;
    logic [5:0]    result;
    logic [5:0]    result_next;
    logic [5:0]    kept_band;
    logic          taken;
    logic [11:0]   distance_below, distance_kept, distance_above;
    logic          keep_below, keep_above;
    logic [11:0]   fine_bit, fine_kept;

    // A count that arrives while window_start is still out belongs to an
    // earlier window, because the counter only restarts on the next edge.
    assign taken = count_valid && !window_start;

    // Successive approximation keeps a band bit when the count is not above target
    assign result_next = (count <= TARGET) ? band : result;

    // Nearest of the three bands, the lower one on a tie
    assign distance_below = distance(count_below);
    assign distance_kept = distance(count_kept);
    assign distance_above = distance(count_above);
    assign keep_below = (result != 6'd0) && distance_below <= distance_kept
                     && (result == 6'd63 || distance_below <= distance_above);
    assign keep_above = !keep_below && (result != 6'd63) && distance_above < distance_kept;

    // Successive approximation on the fine word keeps a bit, a slower word,
    // while the count still reaches the target
    assign fine_bit = 12'd32 << bit_index;
    assign fine_kept = (count >= TARGET) ? fine_word : fine_word & ~fine_bit;

    always_ff @(negedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            state        <= IDLE;
            bit_index    <= '0;
            result       <= '0;
            kept_band    <= RESET_BAND;
            band         <= RESET_BAND;
            fine_word    <= FINE_MID;
            window_start <= 1'b0;
            busy         <= 1'b0;
            done         <= 1'b0;
            cal_error    <= 1'b0;
            count_kept   <= '0;
            count_below  <= '0;
            count_above  <= '0;
        end else begin
            window_start <= 1'b0;
            done         <= 1'b0;

            if (start) begin
                // Restart from the top bit
                state        <= SEARCH;
                bit_index    <= 3'd5;
                result       <= '0;
                band         <= 6'd32;
                fine_word    <= FINE_MID;
                window_start <= 1'b1;
                busy         <= 1'b1;
                cal_error    <= 1'b0;
            end else begin
                case (state)
                    IDLE: ;

                    SEARCH: if (taken) begin
                        result <= result_next;
                        if (bit_index == 3'd0) begin
                            // Measure b - 1, b and b + 1 in turn
                            state        <= NEIGHBOURS;
                            band         <= (result_next == 6'd0) ? result_next : result_next - 6'd1;
                            window_start <= 1'b1;
                        end else begin
                            bit_index    <= bit_index - 3'd1;
                            band         <= result_next | (6'd1 << (bit_index - 3'd1));
                            window_start <= 1'b1;
                        end
                    end

                    NEIGHBOURS: if (taken) begin
                        if (band < result) begin
                            count_below  <= count;
                            band         <= result;
                            window_start <= 1'b1;
                        end else if (band == result) begin
                            count_kept <= count;
                            if (result == 6'd63) begin
                                state <= DECIDE;
                            end else begin
                                band         <= result + 6'd1;
                                window_start <= 1'b1;
                            end
                        end else begin
                            count_above <= count;
                            state       <= DECIDE;
                        end
                    end

                    DECIDE: begin
                        // Shift the counts so they name the kept band and its neighbours
                        if (keep_below) begin
                            kept_band   <= result - 6'd1;
                            count_kept  <= count_below;
                            count_above <= count_kept;
                            if (result == 6'd1) begin
                                band  <= 6'd0;
                                state <= CHECK;
                            end else begin
                                band         <= result - 6'd2;
                                window_start <= 1'b1;
                                state        <= EXTRA;
                            end
                        end else if (keep_above) begin
                            kept_band   <= result + 6'd1;
                            count_kept  <= count_above;
                            count_below <= count_kept;
                            if (result == 6'd62) begin
                                band  <= 6'd63;
                                state <= CHECK;
                            end else begin
                                band         <= result + 6'd2;
                                window_start <= 1'b1;
                                state        <= EXTRA;
                            end
                        end else begin
                            kept_band <= result;
                            band      <= result;
                            if (result == 6'd0) count_below <= count_kept;
                            if (result == 6'd63) count_above <= count_kept;
                            state <= CHECK;
                        end
                    end

                    // The far neighbour of a kept b - 1 or b + 1
                    EXTRA: if (taken) begin
                        if (band < kept_band) count_below <= count;
                        else                  count_above <= count;
                        band  <= kept_band;
                        state <= CHECK;
                    end

                    CHECK: begin
                        if (kept_band == 6'd63 && count_kept < TARGET) begin
                            fine_word    <= FINE_FAST;
                            window_start <= 1'b1;
                            state        <= RAIL;
                        end else if (kept_band == 6'd0 && count_kept > TARGET) begin
                            fine_word    <= FINE_SLOW;
                            window_start <= 1'b1;
                            state        <= RAIL;
                        end else begin
                            busy  <= 1'b0;
                            done  <= 1'b1;
                            state <= IDLE;
                        end
                    end

                    // At the far rail: no band reaches the target, or the
                    // word lies between mid-code and the rail, beyond the
                    // loop's pull-in from mid-code, and is searched for
                    RAIL: if (taken) begin
                        if ((fine_word == FINE_FAST) ? count < TARGET : count > TARGET) begin
                            cal_error <= 1'b1;
                            fine_word <= FINE_MID;
                            busy      <= 1'b0;
                            done      <= 1'b1;
                            state     <= IDLE;
                        end else begin
                            bit_index    <= 3'd5;
                            fine_word    <= (fine_word == FINE_FAST) ? 12'd1024 : 12'd3072;
                            window_start <= 1'b1;
                            state        <= FINE;
                        end
                    end

                    // Six steps leave the word within one code, then the middle of that code
                    FINE: if (taken) begin
                        if (bit_index == 3'd0) begin
                            fine_word <= fine_kept | 12'd16;
                            busy      <= 1'b0;
                            done      <= 1'b1;
                            state     <= IDLE;
                        end else begin
                            bit_index    <= bit_index - 3'd1;
                            fine_word    <= fine_kept | (fine_bit >> 1);
                            window_start <= 1'b1;
                        end
                    end

                    default: state <= IDLE;
                endcase
            end
        end
    end

endmodule
