// Proportional-integral loop filter
`timescale 1ns/1ps

module loop_filter #(
    parameter logic [11:0] RESET_FINE = 12'd2048
) (
    input  logic               clk_ref,
    input  logic               rst_n,
    input  logic signed [9:0]  d,
    input  logic               d_valid,
    input  logic signed [15:0] dtarget,
    input  logic [11:0]        kp,
    input  logic [15:0]        ki,
    input  logic               run,
    input  logic               skip,
    input  logic               load,
    input  logic [11:0]        load_fine,
    input  logic               offset_active,
    input  logic signed [12:0] word_offset,
    input  logic               floor_active,
    input  logic [11:0]        word_floor,
    output logic [11:0]        fine_word,
    output logic [11:0]        fine_word_next,
    output logic               gear,
    output logic               error_small
);

    // Integrator is Q7.20, the fine word Q7.5, both limited to 127 + 31/32
    localparam logic [26:0] INTEGRATOR_MAX = {12'hfff, 15'd0};
    localparam logic signed [37:0] ROUND_HALF = 38'sd16384;

    // Dtarget is held within 160 codes, so e fits Q9.4 without saturation
    localparam logic signed [15:0] DTARGET_LIMIT = 16'sd2559;

    // Error thresholds in Q.4 codes
    localparam logic [13:0] GEAR_ON_ABOVE = 14'd256;
    localparam logic [13:0] GEAR_OFF_BELOW = 14'd128;
    localparam logic [5:0]  CALM_CYCLES = 6'd32;
    localparam logic [13:0] SMALL_ERROR = 14'd64;

    function automatic logic signed [13:0] limit_target(input logic signed [15:0] value);
        if (value > DTARGET_LIMIT)       return 14'(DTARGET_LIMIT);
        else if (value < -DTARGET_LIMIT) return 14'(-DTARGET_LIMIT);
        else                             return value[13:0];
    endfunction

    function automatic logic [26:0] clamp_integrator(input logic signed [37:0] value);
        if (value < 0)                                     return '0;
        else if (value > $signed({11'd0, INTEGRATOR_MAX})) return INTEGRATOR_MAX;
        else                                               return value[26:0];
    endfunction

    function automatic logic [11:0] clamp_word(input logic signed [22:0] value);
        if (value < 0)              return '0;
        else if (value > 23'sd4095) return 12'hfff;
        else                        return value[11:0];
    endfunction

    logic [11:0]        kp_used;
    logic [15:0]        ki_used;
    logic signed [13:0] dtarget_used;
    logic [12:0]        kp_gear;
    logic [16:0]        ki_gear;
    logic               update;
    logic [26:0]        integrator;
    logic signed [13:0] error;
    logic [13:0]        magnitude;
    logic               error_high, error_low;
    logic signed [37:0] word_sum, integrator_sum;
    logic [11:0]        fine_next, fine_floored;
    logic [26:0]        integrator_next, integrator_floored;
    logic [11:0]        offset_word;
    logic               high_last;
    logic [5:0]         calm_count;

    // Error e = D - Dtarget in Q9.4 codes
    assign error = $signed({d, 4'd0}) - dtarget_used;
    assign magnitude = error[13] ? 14'(-error) : 14'(error);
    assign error_high = magnitude > GEAR_ON_ABOVE;
    assign error_low = magnitude <= GEAR_OFF_BELOW;

    // Double both gains in gear
    assign kp_gear = gear ? {kp_used, 1'b0} : {1'b0, kp_used};
    assign ki_gear = gear ? {ki_used, 1'b0} : {1'b0, ki_used};

    // A larger code is a slower DCO, so a positive error lowers the word.
    // Kp e is Q.12 and Ki e is Q.20, so Kp is shifted to meet the integrator.
    assign word_sum = $signed({11'd0, integrator}) + ROUND_HALF
                    - $signed({1'b0, kp_gear, 8'd0}) * error;
    assign fine_next = clamp_word(23'(word_sum >>> 15));
    assign integrator_sum = $signed({11'd0, integrator}) - $signed({1'b0, ki_gear}) * error;
    assign integrator_next = clamp_integrator(integrator_sum);

    assign error_small = magnitude <= SMALL_ERROR;

    // Keep the word and integrator at or above the floor while it is active
    assign fine_floored = (floor_active && fine_next < word_floor) ? word_floor : fine_next;
    assign integrator_floored = (floor_active && integrator_next < {word_floor, 15'd0})
                              ? {word_floor, 15'd0} : integrator_next;

    // An offset moves the word that the crossing takes, never the registers
    assign offset_word = clamp_word(23'($signed({1'b0, fine_word})) + 23'(word_offset));

    assign update = run && d_valid && !skip;
    assign fine_word_next = load          ? load_fine
                          : offset_active ? offset_word
                          : update        ? fine_floored
                          :                 fine_word;

    // Copy the settings on the falling edge, so the multiplier paths start
    // and end on the same edge and get a whole period.
    always_ff @(negedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            kp_used      <= '0;
            ki_used      <= '0;
            dtarget_used <= '0;
        end else begin
            kp_used      <= kp;
            ki_used      <= ki;
            dtarget_used <= limit_target(dtarget);
        end
    end

    // Latency: a sample taken on the rising clk_ref edge is captured on the
    // falling edge and sets the word on the next falling edge, 1.5 periods
    // after the sample. The DCO pins follow three to four clk_sd periods later.
    always_ff @(negedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            integrator <= {RESET_FINE, 15'd0};
            fine_word  <= RESET_FINE;
            gear       <= 1'b0;
            high_last  <= 1'b0;
            calm_count <= '0;
        end else if (load) begin
            integrator <= {load_fine, 15'd0};
            fine_word  <= load_fine;
            gear       <= 1'b0;
            high_last  <= 1'b0;
            calm_count <= '0;
        end else if (update) begin
            integrator <= integrator_floored;
            fine_word  <= fine_floored;
            high_last  <= error_high;

            // Shift up after two high errors, down after 32 low ones
            if (!gear) begin
                gear       <= error_high && high_last;
                calm_count <= '0;
            end else if (!error_low) begin
                calm_count <= '0;
            end else if (calm_count == CALM_CYCLES - 6'd1) begin
                gear       <= 1'b0;
                calm_count <= '0;
            end else begin
                calm_count <= calm_count + 6'd1;
            end
        end
    end

endmodule
