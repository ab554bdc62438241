// Gray-coded duty lines
`timescale 1ns/1ps

module duty_lines #(
    parameter logic [5:0] RESET_CODE = 6'd32
) (
    input  logic       clk_ref,
    input  logic       rst_n,
    input  logic [5:0] duty,
    output logic [5:0] duty_line
);

    logic [5:0] code, code_next;

    // Decode the register back to the code it carries
    always_comb
        for (int bit_index = 0; bit_index < 6; bit_index++)
            code[bit_index] = ^(duty_line >> bit_index);

    // Follow the duty code one step a cycle, so that exactly one line changes at a time even where a
    // preset load jumps the code
    assign code_next = (code < duty) ? code + 6'd1
                     : (code > duty) ? code - 6'd1
                     :                 code;

    // The lines leave the register directly, so no decoding glitch reaches the pins
    always_ff @(negedge clk_ref or negedge rst_n) begin
        if (!rst_n) duty_line <= RESET_CODE ^ (RESET_CODE >> 1);
        else        duty_line <= code_next ^ (code_next >> 1);
    end

endmodule
