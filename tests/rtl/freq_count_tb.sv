// Frequency counter testbench
`timescale 1ns/1ps

module freq_count_tb;

    localparam int WINDOW_LATENCY = 264;

    logic        clk_ref = 1'b1;
    logic        rst_n = 1'b1;
    logic        div_clk = 1'b0;
    logic        rst_div_n = 1'b1;
    logic        window_start = 1'b0;
    logic [11:0] count;
    logic        count_valid;
    logic        busy;

    real div_period = 4.0;
    real div_origin = 0.0;
    real next_edge;

    int passes = 0;
    int failures = 0;

    freq_count dut (
        .clk_ref      (clk_ref),
        .rst_n        (rst_n),
        .div_clk      (div_clk),
        .rst_div_n    (rst_div_n),
        .window_start (window_start),
        .count        (count),
        .count_valid  (count_valid),
        .busy         (busy)
    );

    always #2 clk_ref = ~clk_ref;

    // Divider clock on a grid of origin + k period, so no rounding accumulates
    always begin
        if ($realtime < div_origin) next_edge = div_origin;
        else next_edge = div_origin + div_period * ($floor(($realtime - div_origin) / div_period) + 1.0);
        #(next_edge - $realtime) div_clk = 1'b1;
        #(div_period / 2.0) div_clk = 1'b0;
    end

    task automatic check(input bit condition, input string what);
        if (condition) passes++;
        else begin
            failures++;
            if (failures <= 20) $display("FAIL %s at %0t", what, $time);
        end
    endtask

    task automatic set_clock(input real period, input real phase);
        div_period = period;
        div_origin = 4.0 * $ceil($realtime / 4.0) + 8.0 + phase;
        repeat (6) @(negedge clk_ref);
        #0.1;
    endtask

    // Pulse window_start after a falling edge, so the next edge takes it
    task automatic pulse_start();
        window_start = 1'b1;
        @(negedge clk_ref);
        #0.1 window_start = 1'b0;
    endtask

    // Wait for count_valid, checking busy and the latency on the way
    task automatic finish_window(input real ideal, input string what);
        int cycles;
        cycles = 0;
        check(busy && !count_valid, {what, ": busy after window_start"});
        while (!count_valid && cycles < WINDOW_LATENCY + 10) begin
            @(negedge clk_ref);
            #0.1;
            cycles++;
            if (!count_valid) check(busy, {what, ": busy through the window"});
        end
        check(cycles == WINDOW_LATENCY, $sformatf("%s: count_valid %0d cycles after the start, expected %0d",
                                                  what, cycles, WINDOW_LATENCY));
        check(!busy, {what, ": busy falls with count_valid"});
        check(count >= ideal - 1.0 && count <= ideal + 1.0,
              $sformatf("%s: count %0d, ideal %.2f", what, count, ideal));
        @(negedge clk_ref);
        #0.1;
        check(!count_valid && !busy, {what, ": count_valid lasts one cycle"});
    endtask

    task automatic measure(input real period, input real phase, input string what);
        real ideal;
        ideal = 1024.0 / period;
        set_clock(period, phase);
        pulse_start();
        finish_window(ideal, $sformatf("%s, phase %.2f ns", what, phase));
    endtask

    real phases[4] = '{0.7, 2.0, 3.3, 0.0};

    initial begin
        #0.2 rst_n = 1'b0;
        rst_div_n = 1'b0;
        repeat (2) @(negedge clk_ref);
        #0.1;
        check(!busy && !count_valid && count == 12'd0, "reset values");
        rst_n = 1'b1;
        rst_div_n = 1'b1;

        $display("on target, one above and one below");
        foreach (phases[i]) begin
            measure(4.0, phases[i], "256 exact");
            measure(1024.0 / 257.0, phases[i], "257");
            measure(1024.0 / 255.0, phases[i], "255");
        end

        $display("fast and slow dividers");
        foreach (phases[i]) begin
            measure(1024.0 / 1100.0, phases[i], "1100");
            measure(1024.0 / 1200.0, phases[i], "1200");
            measure(1024.0 / 100.0, phases[i], "100");
            measure(1024.0 / 533.3, phases[i], "533.3");
        end

        $display("windows back to back across the counter wrap");
        set_clock(1024.0 / 1100.0, 1.1);
        repeat (5) begin
            pulse_start();
            finish_window(1100.0, "1100 back to back");
        end

        $display("restart during a window");
        set_clock(1024.0 / 300.0, 0.4);
        pulse_start();
        repeat (100) @(negedge clk_ref);
        #0.1;
        check(busy && !count_valid, "busy before the restart");
        pulse_start();
        finish_window(300.0, "restarted window");

        $display("restart during the guard");
        set_clock(1024.0 / 700.0, 2.9);
        pulse_start();
        repeat (3) @(negedge clk_ref);
        #0.1;
        pulse_start();
        finish_window(700.0, "restarted in the guard");

        $display("idle counter stays quiet");
        repeat (300) begin
            @(negedge clk_ref);
            #0.1;
            check(!busy && !count_valid, "no window without window_start");
        end

        $display("freq_count_tb: %0d passed, %0d failed", passes, failures);
        if (failures != 0) $fatal(1, "freq_count_tb failed");
        $finish;
    end

endmodule
