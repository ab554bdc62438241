// Gray-coded duty lines testbench
`timescale 1ns/1ps

module duty_lines_tb;

    logic       clk_ref = 1'b0;
    logic       rst_n = 1'b1;
    logic [5:0] duty = 6'd45;
    logic [5:0] duty_line, line_before, code, code_before, changed;
    int         passes = 0, failures = 0;

    duty_lines #(.RESET_CODE(6'd45)) dut (
        .clk_ref   (clk_ref),
        .rst_n     (rst_n),
        .duty      (duty),
        .duty_line (duty_line)
    );

    always #2 clk_ref = ~clk_ref;

    function automatic logic [5:0] decoded(logic [5:0] line);
        for (int bit_index = 0; bit_index < 6; bit_index++) decoded[bit_index] = ^(line >> bit_index);
    endfunction

    task automatic check(logic condition, string message);
        if (condition) passes++;
        else begin
            failures++;
            $display("FAIL at %0t: %s", $time, message);
        end
    endtask

    // Check one falling edge: one line at most, one step toward the code
    task automatic cycle_checked();
        line_before = duty_line;
        code_before = decoded(duty_line);
        @(negedge clk_ref);
        #0.1;
        code = decoded(duty_line);
        changed = duty_line ^ line_before;
        check((changed & (changed - 6'd1)) == 6'd0,
              $sformatf("lines %b to %b change more than one line", line_before, duty_line));
        if (code_before == duty) check(code == code_before, $sformatf("code %0d left %0d", code_before, duty));
        else check(code == (code_before < duty ? code_before + 6'd1 : code_before - 6'd1),
                   $sformatf("code %0d stepped to %0d, not toward %0d", code_before, code, duty));
    endtask

    initial begin
        // Reset value, the Gray code of 45
        #0.5 rst_n = 1'b0;
        #0.5;
        check(duty_line == 6'b111011, $sformatf("reset lines %b", duty_line));
        #9 rst_n = 1'b1;

        // Every single step across the range, both ways
        for (int target = 0; target < 64; target++) begin
            duty = 6'(target);
            repeat (64) cycle_checked();
            check(decoded(duty_line) == duty, $sformatf("code %0d never reached %0d", decoded(duty_line), duty));
        end
        for (int target = 63; target >= 0; target--) begin
            duty = 6'(target);
            repeat (2) cycle_checked();
        end

        // Jumps of the code, as a preset load makes, walk one line a cycle
        for (int jump = 0; jump < 200; jump++) begin
            duty = 6'($urandom_range(0, 63));
            repeat ($urandom_range(1, 70)) cycle_checked();
        end

        $display("duty_lines_tb: %0d passed, %0d failed", passes, failures);
        $finish;
    end

endmodule
