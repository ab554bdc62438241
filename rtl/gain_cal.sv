// Loop gain calibration
`timescale 1ns/1ps

// The sums and products are sized for PHASE_CYCLES up to 16 and
// SETTLE_SAMPLES up to PHASE_CYCLES - 4.
module gain_cal #(
    parameter int PHASE_CYCLES   = 8,
    parameter int SETTLE_SAMPLES = 2
) (
    input  logic               clk_ref,
    input  logic               rst_n,
    input  logic               start,
    input  logic signed [9:0]  d,
    input  logic               d_valid,
    input  logic [11:0]        kp_nominal,
    input  logic [15:0]        ki_nominal,
    input  logic [11:0]        slope_nominal,
    output logic               busy,
    output logic               freeze,
    output logic signed [12:0] word_offset,
    output logic               done,
    output logic [11:0]        kp,
    output logic [15:0]        ki,
    output logic [9:0]         ratio,
    output logic [11:0]        slope,
    output logic [2:0]         attempts,
    output logic               fault
);

    // Word offset of 16 fine codes in Q7.5
    localparam logic signed [12:0] OFFSET_STEP = 13'sd512;

    localparam logic [10:0] JUMP_LIMIT = 11'd64;
    localparam logic [1:0]  JUMP_GUARD = 2'd2;
    localparam logic [3:0]  MIN_STEPS = 4'd3;
    localparam logic [2:0]  MAX_ATTEMPTS = 3'd4;
    localparam logic [3:0]  LAST_CYCLE = 4'(PHASE_CYCLES - 1);
    localparam logic [3:0]  FIRST_USED = 4'(SETTLE_SAMPLES);

    localparam int          QUOTIENT_BITS = 12;
    localparam logic [3:0]  DIVIDE_STEPS = 4'(QUOTIENT_BITS);
    localparam logic [12:0] RATIO_MIN = 13'd128;
    localparam logic [12:0] RATIO_MAX = 13'd512;
    localparam logic [9:0]  RATIO_UNITY = 10'd256;
    localparam logic [12:0] SLOPE_MAX = 13'd4095;

    typedef enum logic [2:0] {
        IDLE,
        UP,
        DOWN,
        CHECK,
        DIVIDE_SLOPE,
        DIVIDE_RATIO
    } calibration_state_t;

    calibration_state_t state;
    logic [3:0]         cycle;
    logic signed [9:0]  previous;
    logic               previous_valid;
    logic               previous_used;
    logic [1:0]         queue_valid;
    logic [1:0]         queue_up;
    logic signed [7:0]  queue_step [0:1];
    logic [1:0]         blocked;
    logic               down_first;
    logic signed [10:0] sum_up, sum_down;
    logic [3:0]         count_up, count_down;
    logic [14:0]        spread;
    logic [11:0]        slope_measured;
    logic               calibrated;

    logic               sampling, sample_used;
    logic signed [10:0] step;
    logic [10:0]        step_size;
    calibration_state_t second_phase;
    logic               jump, candidate, last_sample;
    logic               keep_oldest, keep_newer, keep_current;
    logic signed [10:0] oldest_step, newer_step;
    logic signed [10:0] add_up, add_down;
    logic [3:0]         added_up, added_down;

    logic signed [14:0] up_product, down_product;
    logic [14:0]        up_scaled, down_scaled;
    logic [14:0]        spread_sum;
    logic [14:0]        larger, difference;
    logic               enough_steps, signs_right, symmetric, passed;
    logic [7:0]         count_product;
    logic [19:0]        nominal_product;

    logic               divide_load, divide_step;
    logic [24:0]        numerator;
    logic [14:0]        divisor_in;
    logic [14:0]        divisor;
    logic [14:0]        remainder;
    logic [11:0]        quotient;
    logic [3:0]         iteration;
    logic               overflow;
    logic [15:0]        trial;
    logic [12:0]        rounded;
    logic [11:0]        slope_result;
    logic [9:0]         ratio_result;

    logic [21:0]        kp_product;
    logic [25:0]        ki_product;
    logic [13:0]        kp_scaled;
    logic [17:0]        ki_scaled;

    // A phase's samples are the D values taken on the PHASE_CYCLES edges
    // after the edge that sets its offset. A step is a candidate only between
    // two used samples in adjacent cycles.
    assign sampling = state == UP || state == DOWN;
    assign sample_used = sampling && cycle >= FIRST_USED && d_valid;
    assign step = $signed({d[9], d}) - $signed({previous[9], previous});
    assign step_size = step[10] ? 11'(-step) : 11'(step);
    assign second_phase = calibration_state_t'(down_first ? UP : DOWN);
    assign last_sample = state == second_phase && cycle == LAST_CYCLE;

    // A wrap of Tin biases the steps next to its jump, because a Stop within
    // the Stop window after a Start is read in the earlier window. Every step
    // of the attempt is watched, across the turn between its phases, and a
    // candidate is accepted only if no jump comes within JUMP_GUARD steps.
    assign jump = sampling && d_valid && previous_valid && step_size > JUMP_LIMIT;
    assign candidate = sample_used && previous_used && !jump && blocked == 2'd0;

    // Take the oldest queued step, and at the second phase's last sample all of them
    assign keep_oldest = sampling && !jump && queue_valid[1];
    assign keep_newer = last_sample && !jump && queue_valid[0];
    assign keep_current = last_sample && candidate;
    assign oldest_step = 11'(queue_step[1]);
    assign newer_step = 11'(queue_step[0]);

    assign add_up = ((keep_oldest && queue_up[1]) ? oldest_step : 11'sd0)
                  + ((keep_newer && queue_up[0]) ? newer_step : 11'sd0)
                  + ((keep_current && state == UP) ? step : 11'sd0);
    assign add_down = ((keep_oldest && !queue_up[1]) ? oldest_step : 11'sd0)
                    + ((keep_newer && !queue_up[0]) ? newer_step : 11'sd0)
                    + ((keep_current && state == DOWN) ? step : 11'sd0);
    assign added_up = 4'(keep_oldest && queue_up[1]) + 4'(keep_newer && queue_up[0])
                    + 4'(keep_current && state == UP);
    assign added_down = 4'(keep_oldest && !queue_up[1]) + 4'(keep_newer && !queue_up[0])
                      + 4'(keep_current && state == DOWN);

    // Compare the mean slopes scaled by count_up * count_down, so no division is needed
    assign up_product = $signed(sum_up) * $signed({1'b0, count_down});
    assign down_product = $signed(sum_down) * $signed({1'b0, count_up});
    assign up_scaled = up_product;
    assign down_scaled = 15'(-down_product);
    assign larger = (up_scaled > down_scaled) ? up_scaled : down_scaled;
    assign difference = (up_scaled > down_scaled) ? up_scaled - down_scaled : down_scaled - up_scaled;
    assign spread_sum = up_scaled + down_scaled;

    assign enough_steps = count_up >= MIN_STEPS && count_down >= MIN_STEPS;
    assign signs_right = sum_up > 0 && sum_down < 0;
    assign symmetric = {difference, 2'b00} <= {2'b00, larger};
    assign passed = enough_steps && signs_right && symmetric;
    assign count_product = count_up * count_down;

    // S = spread / (2 count_up count_down), so slope = 8 spread / (count_up count_down)
    // and ratio = 32 slope_nominal count_up count_down / spread.
    assign nominal_product = 20'(slope_nominal) * 20'(count_product);
    assign divide_load = (state == CHECK && passed) || (state == DIVIDE_SLOPE && iteration == 4'd0);
    assign numerator = (state == CHECK) ? {7'd0, spread_sum, 3'd0} : {nominal_product, 5'd0};
    assign divisor_in = (state == CHECK) ? {7'd0, count_product} : spread;

    assign divide_step = (state == DIVIDE_SLOPE || state == DIVIDE_RATIO) && iteration != 4'd0;

    // Round the quotient half up from the remainder
    assign trial = {remainder, quotient[QUOTIENT_BITS - 1]};
    assign rounded = {1'b0, quotient} + 13'({remainder, 1'b0} >= {1'b0, divisor});
    assign slope_result = (overflow || rounded > SLOPE_MAX) ? 12'hfff : rounded[11:0];
    assign ratio_result = (overflow || rounded > RATIO_MAX) ? RATIO_MAX[9:0]
                        : (rounded < RATIO_MIN)             ? RATIO_MIN[9:0]
                        :                                     rounded[9:0];

    // Restoring divider, one quotient bit an edge
    always_ff @(negedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            divisor   <= '0;
            remainder <= '0;
            quotient  <= '0;
            iteration <= '0;
            overflow  <= 1'b0;
        end else if (divide_load) begin
            divisor   <= divisor_in;
            iteration <= DIVIDE_STEPS;

            // A quotient of 4096 or more is flagged and the divider runs on zeros
            if ({2'b00, numerator[24:12]} >= divisor_in) begin
                overflow  <= 1'b1;
                remainder <= '0;
                quotient  <= '0;
            end else begin
                overflow  <= 1'b0;
                remainder <= {2'b00, numerator[24:12]};
                quotient  <= numerator[11:0];
            end
        end else if (divide_step) begin
            iteration <= iteration - 4'd1;
            if (trial >= {1'b0, divisor}) begin
                remainder <= 15'(trial - {1'b0, divisor});
                quotient  <= {quotient[QUOTIENT_BITS - 2:0], 1'b1};
            end else begin
                remainder <= trial[14:0];
                quotient  <= {quotient[QUOTIENT_BITS - 2:0], 1'b0};
            end
        end
    end

    // Sequence the attempts
    always_ff @(negedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            state          <= IDLE;
            cycle          <= '0;
            previous       <= '0;
            previous_valid <= 1'b0;
            previous_used  <= 1'b0;
            queue_valid    <= '0;
            queue_up       <= '0;
            queue_step[0]  <= '0;
            queue_step[1]  <= '0;
            blocked        <= '0;
            down_first     <= 1'b0;
            sum_up         <= '0;
            sum_down       <= '0;
            count_up       <= '0;
            count_down     <= '0;
            spread         <= '0;
            slope_measured <= '0;
            calibrated     <= 1'b0;
            ratio          <= RATIO_UNITY;
            busy           <= 1'b0;
            word_offset    <= '0;
            done           <= 1'b0;
            attempts       <= '0;
            fault          <= 1'b0;
        end else begin
            done <= 1'b0;

            if (start) begin
                state          <= UP;
                cycle          <= '0;
                previous_valid <= 1'b0;
                previous_used  <= 1'b0;
                queue_valid    <= '0;
                blocked        <= '0;
                sum_up         <= '0;
                sum_down       <= '0;
                count_up       <= '0;
                count_down     <= '0;
                busy           <= 1'b1;
                word_offset    <= OFFSET_STEP;
                attempts       <= 3'd1;
                down_first     <= 1'b0;
                fault          <= 1'b0;
            end else begin
                case (state)
                    UP, DOWN: begin
                        sum_up     <= sum_up + add_up;
                        count_up   <= count_up + added_up;
                        sum_down   <= sum_down + add_down;
                        count_down <= count_down + added_down;

                        // Shift the queue, or clear it and block the next steps at a jump
                        if (jump) begin
                            queue_valid <= '0;
                            blocked     <= JUMP_GUARD;
                        end else begin
                            queue_valid   <= {queue_valid[0], candidate};
                            queue_up      <= {queue_up[0], state == UP};
                            queue_step[1] <= queue_step[0];
                            queue_step[0] <= 8'(step);
                            if (blocked != 2'd0) blocked <= blocked - 2'd1;
                        end

                        previous       <= d;
                        previous_valid <= d_valid;
                        previous_used  <= sample_used;

                        // Turn the offset at the end of each phase
                        if (cycle == LAST_CYCLE) begin
                            cycle         <= '0;
                            previous_used <= 1'b0;
                            if (state != second_phase) begin
                                state       <= second_phase;
                                word_offset <= down_first ? OFFSET_STEP : -OFFSET_STEP;
                            end else begin
                                state          <= CHECK;
                                word_offset    <= '0;
                                previous_valid <= 1'b0;
                                queue_valid    <= '0;
                                blocked        <= '0;
                            end
                        end else begin
                            cycle <= cycle + 4'd1;
                        end
                    end

                    CHECK: begin
                        if (passed) begin
                            spread <= spread_sum;
                            state  <= DIVIDE_SLOPE;
                        end else if (attempts == MAX_ATTEMPTS) begin
                            // Fall back to the nominal gains
                            state      <= IDLE;
                            calibrated <= 1'b0;
                            ratio      <= RATIO_UNITY;
                            busy       <= 1'b0;
                            done       <= 1'b1;
                            fault      <= 1'b1;
                        end else begin
                            // Swap the order of the phases. The loop is frozen, so a
                            // retry in the same order would meet a wrap at the same place.
                            down_first  <= !down_first;
                            state       <= calibration_state_t'(down_first ? UP : DOWN);
                            sum_up      <= '0;
                            sum_down    <= '0;
                            count_up    <= '0;
                            count_down  <= '0;
                            word_offset <= down_first ? OFFSET_STEP : -OFFSET_STEP;
                            attempts    <= attempts + 3'd1;
                        end
                    end

                    DIVIDE_SLOPE: begin
                        if (iteration == 4'd0) begin
                            slope_measured <= slope_result;
                            state          <= DIVIDE_RATIO;
                        end
                    end

                    DIVIDE_RATIO: begin
                        if (iteration == 4'd0) begin
                            state      <= IDLE;
                            calibrated <= 1'b1;
                            ratio      <= ratio_result;
                            busy       <= 1'b0;
                            done       <= 1'b1;
                        end
                    end

                    default: state <= IDLE;
                endcase
            end
        end
    end

    assign freeze = busy;
    assign slope = calibrated ? slope_measured : slope_nominal;

    // Scale the gains, saturated to their widths
    assign kp_product = kp_nominal * ratio;
    assign ki_product = ki_nominal * ratio;
    assign kp_scaled = 14'(kp_product >> 8);
    assign ki_scaled = 18'(ki_product >> 8);
    assign kp = (kp_scaled > 14'd4095) ? 12'hfff : kp_scaled[11:0];
    assign ki = (ki_scaled > 18'd65535) ? 16'hffff : ki_scaled[15:0];

endmodule
