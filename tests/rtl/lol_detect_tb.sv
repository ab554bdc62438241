// Loss-of-lock monitor testbench
`timescale 1ns/1ps

module lol_detect_tb;

    localparam int LATENCY = 12;
    localparam int NONE = -1;

    logic        clk_ref = 1'b1;
    logic        rst_n = 1'b1;
    logic        div_clk = 1'b0;
    logic        enable = 1'b0;
    logic        hold = 1'b0;
    logic        exhausted = 1'b1;
    logic [11:0] spacing = 12'd10;
    logic [11:0] count;
    logic        count_valid;
    logic        window_start;
    logic        lol;
    logic        lol_seen;

    // Counts come from the testbench or, at the end, from a real counter
    logic        use_counter = 1'b0;
    logic [11:0] bench_count = '0;
    logic        bench_valid = 1'b0;
    logic [11:0] counter_count;
    logic        counter_valid;
    logic        counter_busy;
    real         div_period = 4.0;

    int passes = 0;
    int failures = 0;
    int lol_pulses = 0;

    assign count = use_counter ? counter_count : bench_count;
    assign count_valid = use_counter ? counter_valid : bench_valid;

    lol_detect dut (
        .clk_ref      (clk_ref),
        .rst_n        (rst_n),
        .enable       (enable),
        .hold         (hold),
        .exhausted    (exhausted),
        .count        (count),
        .count_valid  (count_valid),
        .spacing      (spacing),
        .window_start (window_start),
        .lol          (lol),
        .lol_seen     (lol_seen)
    );

    freq_count counter (
        .clk_ref      (clk_ref),
        .rst_n        (rst_n),
        .div_clk      (div_clk),
        .rst_div_n    (rst_n),
        .window_start (window_start && use_counter),
        .count        (counter_count),
        .count_valid  (counter_valid),
        .busy         (counter_busy)
    );

    always #2 clk_ref = ~clk_ref;
    always #(div_period / 2.0) div_clk = ~div_clk;

    // Count pulses ahead of the checks, which run 0.1 ns after the edge
    always @(negedge clk_ref) begin
        #0.05;
        if (lol) lol_pulses++;
    end

    task automatic check(input bit condition, input string what);
        if (condition) passes++;
        else begin
            failures++;
            if (failures <= 20) $display("FAIL %s at %0t", what, $time);
        end
    endtask

    task automatic step();
        @(negedge clk_ref);
        #0.1;
    endtask

    // Enable the monitor; the first window is requested on the next edge
    task automatic begin_monitor();
        enable = 1'b1;
        step();
        check(window_start && !lol && !lol_seen, "first window on enable");
    endtask

    // Answer one window after LATENCY cycles. Hold is raised, or exhausted
    // dropped, for the single cycle given, counted from the window's start.
    task automatic window(input int value, input int hold_cycle, input int lapse_cycle, input bit lol_expected,
                          input string what);
        for (int cycle = 0; cycle <= LATENCY; cycle++) begin
            hold = (cycle == hold_cycle);
            exhausted = (cycle != lapse_cycle);
            bench_count = (cycle == LATENCY) ? 12'(value) : 12'($urandom);
            bench_valid = (cycle == LATENCY);
            step();
            if (cycle < LATENCY) check(!window_start && !lol, {what, ": quiet during the window"});
        end
        hold = 1'b0;
        exhausted = 1'b1;
        bench_valid = 1'b0;
        check(window_start, {what, ": next window requested at once"});
        check(lol == lol_expected, $sformatf("%s: lol %0d, expected %0d", what, lol, lol_expected));
    endtask

    task automatic far_windows(input int windows, input string what);
        for (int i = 0; i < windows; i++) window(400, NONE, NONE, 1'b0, what);
    endtask

    initial begin
        #0.2 rst_n = 1'b0;
        repeat (2) step();
        check(!window_start && !lol && !lol_seen, "reset values");
        rst_n = 1'b1;

        $display("disabled monitor stays idle");
        bench_valid = 1'b1;
        bench_count = 12'd900;
        repeat (20) begin
            step();
            check(!window_start && !lol && !lol_seen, "nothing while disabled");
        end
        bench_valid = 1'b0;

        $display("four far windows in a row");
        begin_monitor();
        far_windows(3, "far window");
        window(400, NONE, NONE, 1'b1, "fourth far window");
        check(lol_seen, "lol_seen set");
        step();
        check(!lol && lol_seen, "lol lasts one cycle, lol_seen stays");

        $display("threshold both ways");
        window(266, NONE, NONE, 1'b0, "266 at a spacing of 10");
        far_windows(3, "far window");
        window(246, NONE, NONE, 1'b0, "246 at a spacing of 10");
        window(267, NONE, NONE, 1'b0, "267 starts a run");
        window(245, NONE, NONE, 1'b0, "245");
        window(0, NONE, NONE, 1'b0, "0");
        window(4095, NONE, NONE, 1'b1, "4095 ends the run");
        check(lol_pulses == 2, "two lol pulses so far");

        $display("hold or a band left restarts the run");
        far_windows(3, "far window");
        window(400, 5, NONE, 1'b0, "hold in the middle");
        far_windows(3, "far window");
        window(400, 0, NONE, 1'b0, "hold as the window starts");
        far_windows(3, "far window");
        window(400, LATENCY, NONE, 1'b0, "hold as the count arrives");
        window(400, NONE, NONE, 1'b0, "window launched beside it");
        far_windows(3, "far window");
        window(400, NONE, 7, 1'b0, "band left in the middle");
        far_windows(3, "far window");
        window(400, NONE, 0, 1'b0, "band left as the window starts");
        far_windows(3, "far window");
        window(400, NONE, LATENCY, 1'b0, "band left as the count arrives");

        // The window launched on that edge started with a band left, too
        window(400, NONE, NONE, 1'b0, "window launched beside it");
        far_windows(3, "far window");
        window(400, NONE, NONE, 1'b1, "four clean windows after it");

        $display("a near window restarts the run");
        far_windows(3, "far window");
        window(256, NONE, NONE, 1'b0, "on target");
        far_windows(3, "far window");
        window(400, NONE, NONE, 1'b1, "fourth far window");

        $display("spacing taken as given");
        spacing = 12'd200;
        far_windows(4, "400 within a spacing of 200");
        spacing = 12'd143;
        far_windows(3, "400 beyond a spacing of 143");
        window(400, NONE, NONE, 1'b1, "fourth at a spacing of 143");
        spacing = 12'd10;

        $display("enable low clears the run and lol_seen");
        far_windows(3, "far window");
        enable = 1'b0;
        step();
        check(!window_start && !lol && !lol_seen, "disable clears lol_seen");
        step();
        begin_monitor();
        window(400, NONE, NONE, 1'b0, "one far window after enable");

        $display("count beside window_start is ignored");
        enable = 1'b0;
        step();
        enable = 1'b1;
        bench_count = 12'd400;
        bench_valid = 1'b1;
        step();
        check(window_start, "window requested");
        step();
        bench_valid = 1'b0;
        check(!window_start && !lol, "count beside window_start not taken");
        window(400, NONE, NONE, 1'b0, "first far window");
        far_windows(2, "far window");
        window(400, NONE, NONE, 1'b1, "fourth far window");

        $display("with the counter");
        enable = 1'b0;
        step();
        use_counter = 1'b1;
        div_period = 4.0 * 256.0 / 300.0;
        begin_monitor();
        repeat (4 * 266 - 1) begin
            step();
            check(!lol, "no lol before the fourth window ends");
        end
        step();
        check(lol && lol_seen, "lol at the end of the fourth window");
        div_period = 4.0 * 256.0 / 262.0;
        enable = 1'b0;
        step();
        begin_monitor();
        repeat (8 * 266) begin
            step();
            check(!lol, "no lol within a spacing");
        end

        $display("lol_detect_tb: %0d passed, %0d failed", passes, failures);
        if (failures != 0) $fatal(1, "lol_detect_tb failed");
        $finish;
    end

endmodule

// Loss-of-lock monitor driven from a stimulus file, for the comparison with the model
module lol_detect_replay;

    logic        clk_ref = 1'b1;
    logic        rst_n = 1'b1;
    logic        enable = 1'b0;
    logic        hold = 1'b0;
    logic        exhausted = 1'b0;
    logic [11:0] count = '0;
    logic        count_valid = 1'b0;
    logic [11:0] spacing = '0;
    logic        window_start;
    logic        lol;
    logic        lol_seen;

    integer stimulus, log, fields, cycles;
    integer value_enable, value_hold, value_exhausted, value_count, value_valid, value_spacing;
    string  stimulus_path, log_path;

    lol_detect dut (
        .clk_ref      (clk_ref),
        .rst_n        (rst_n),
        .enable       (enable),
        .hold         (hold),
        .exhausted    (exhausted),
        .count        (count),
        .count_valid  (count_valid),
        .spacing      (spacing),
        .window_start (window_start),
        .lol          (lol),
        .lol_seen     (lol_seen)
    );

    always #2 clk_ref = ~clk_ref;

    // Apply one line before each falling edge and log the outputs after it
    initial begin
        if (!$value$plusargs("stimulus=%s", stimulus_path)) $fatal(1, "no +stimulus file");
        if (!$value$plusargs("log=%s", log_path)) $fatal(1, "no +log file");
        stimulus = $fopen(stimulus_path, "r");
        log = $fopen(log_path, "w");
        if (stimulus == 0 || log == 0) $fatal(1, "cannot open the stimulus or the log");

        #0.2 rst_n = 1'b0;
        #0.8 rst_n = 1'b1;
        cycles = 0;
        forever begin
            fields = $fscanf(stimulus, "%d %d %d %d %d %d\n", value_enable, value_hold, value_exhausted,
                             value_count, value_valid, value_spacing);
            if (fields != 6) begin
                $fclose(log);
                $display("lol_detect_replay: %0d cycles", cycles);
                $finish;
            end
            enable = value_enable[0];
            hold = value_hold[0];
            exhausted = value_exhausted[0];
            count = 12'(value_count);
            count_valid = value_valid[0];
            spacing = 12'(value_spacing);
            @(negedge clk_ref);
            #0.1;
            $fdisplay(log, "%0d %0d %0d", window_start, lol, lol_seen);
            cycles++;
        end
    end

endmodule
