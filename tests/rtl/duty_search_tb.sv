// Duty search testbench
`timescale 1ns/1ps

module duty_search_tb;

    logic       clk_ref = 1'b1;
    logic       rst_n = 1'b1;
    logic       start = 1'b0;
    logic       track = 1'b0;
    logic       load = 1'b0;
    logic [5:0] load_code = '0;
    logic       slow = 1'b0;
    logic       hold = 1'b0;
    logic       dcc_high = 1'b0;
    logic [5:0] duty;
    logic       dcc_az, busy, done;

    // Detector: high above the threshold code, meaningless during auto-zero
    int threshold = 31;
    int seed = 7;

    int passes = 0;
    int failures = 0;

    // Monitor of the walk and the auto-zero
    int cycle = 0;
    int last_move = -1;
    int az_fall = -1;
    int az_rise = -1;
    int shortest_settle = 1000;
    int shortest_compare = 1000;
    int largest_step = 0;
    int moves_in_compare = 0;
    logic [5:0] duty_before = '0;
    logic       az_before = 1'b0;

    duty_search dut (
        .clk_ref   (clk_ref),
        .rst_n     (rst_n),
        .start     (start),
        .track     (track),
        .load      (load),
        .load_code (load_code),
        .slow      (slow),
        .hold      (hold),
        .dcc_high  (dcc_high),
        .duty      (duty),
        .dcc_az    (dcc_az),
        .busy      (busy),
        .done      (done)
    );

    always #2 clk_ref = ~clk_ref;

    always @(posedge clk_ref) begin
        if (dcc_az) dcc_high <= 1'($urandom(seed) & 1);
        else        dcc_high <= int'(duty) > threshold;
        seed = seed + 1;
    end

    // Note each step of the code and each edge of the auto-zero
    always @(negedge clk_ref) begin
        #0.1;
        cycle = cycle + 1;
        if (duty != duty_before && busy) begin
            if ((duty > duty_before ? duty - duty_before : duty_before - duty) > largest_step)
                largest_step = duty > duty_before ? duty - duty_before : duty_before - duty;
            if (dut.searching && !dcc_az && !az_before) moves_in_compare = moves_in_compare + 1;
            last_move = cycle;
        end
        if (az_before && !dcc_az) begin
            az_fall = cycle;
            if (last_move >= az_rise && cycle - last_move < shortest_settle) shortest_settle = cycle - last_move;
        end
        if (!az_before && dcc_az) begin
            if (az_fall >= 0 && az_fall > az_rise && cycle - az_fall < shortest_compare)
                shortest_compare = cycle - az_fall;
            az_rise = cycle;
        end
        duty_before = duty;
        az_before = dcc_az;
    end

    task automatic check(input logic condition, input string message);
        if (condition) begin
            passes = passes + 1;
        end else begin
            failures = failures + 1;
            $display("FAIL at %0t: %s", $time, message);
        end
    endtask

    task automatic edges(input int count);
        repeat (count) @(negedge clk_ref);
        #0.1;
    endtask

    task automatic pulse_start();
        @(negedge clk_ref);
        #0.1 start = 1'b1;
        edges(1);
        start = 1'b0;
    endtask

    task automatic preset(input logic [5:0] code);
        @(negedge clk_ref);
        #0.1 load = 1'b1;
        load_code = code;
        edges(1);
        load = 1'b0;
    endtask

    // Run a search and return the cycles it took, bounded by 20 windows
    task automatic search(output int cycles);
        pulse_start();
        cycles = 1;
        while (!done && cycles < 20 * 64) begin
            edges(1);
            cycles = cycles + 1;
        end
    endtask

    int thresholds[10] = '{-1, 0, 3, 17, 31, 32, 45, 60, 62, 63};
    int cycles;
    int start_cycle;
    int code_seen;

    initial begin
        #0.5 rst_n = 1'b0;
        #1 rst_n = 1'b1;
        check(duty == 6'd32 && !dcc_az && !busy, "reset code 32, auto-zero low, idle");

        // Converge on every threshold class, from both ends
        for (int index = 0; index < 10; index++) begin
            threshold = thresholds[index];
            preset(index % 2 == 0 ? 6'd0 : 6'd63);
            search(cycles);
            check(done, $sformatf("search finished for threshold %0d", threshold));
            check(int'(duty) == (threshold < 0 ? 0 : threshold),
                  $sformatf("threshold %0d gave code %0d", threshold, duty));
            check(cycles <= 6 * 64 + 3, $sformatf("search took %0d cycles", cycles));
            $display("duty_search_tb: threshold %0d, code %0d after %0d cycles", threshold, duty, cycles);
        end
        check(largest_step == 1, $sformatf("largest step %0d", largest_step));
        check(moves_in_compare == 0, $sformatf("%0d moves while comparing", moves_in_compare));
        check(shortest_settle >= 8, $sformatf("auto-zero %0d cycles after the last step", shortest_settle));
        check(shortest_compare >= 16, $sformatf("compare of %0d cycles", shortest_compare));
        $display("duty_search_tb: auto-zero at least %0d cycles after a step, compare at least %0d cycles",
                 shortest_settle, shortest_compare);

        // A slow sample anywhere in a window repeats that decision
        threshold = 20;
        preset(6'd32);
        pulse_start();
        edges(100);
        #0.1 slow = 1'b1;
        edges(1);
        slow = 1'b0;
        start_cycle = cycle;
        while (!done && cycle - start_cycle < 20 * 64) edges(1);
        check(duty == 6'd20, "a slow sample leaves the result unchanged");
        check(cycle - start_cycle > 5 * 64 - 40, "a slow sample adds a window");

        // Tracking: one step every 4096 cycles toward the decision, clamped
        threshold = 40;
        preset(6'd30);
        track = 1'b1;
        edges(4096 - 2);
        check(duty == 6'd30, "no move before the first decision");
        edges(2);
        check(duty == 6'd31, $sformatf("first tracking step to %0d", duty));
        edges(4096 * 3);
        check(duty == 6'd34, $sformatf("three more steps up to %0d", duty));
        threshold = 10;
        edges(4096 * 2);
        check(duty == 6'd32, $sformatf("two steps down to %0d", duty));

        // No move during hold, and a slow sample skips a decision
        hold = 1'b1;
        edges(4096);
        check(duty == 6'd32, "hold stops the tracking");
        hold = 1'b0;
        edges(4096 - 30);
        #0.1 slow = 1'b1;
        edges(1);
        slow = 1'b0;
        edges(29);
        check(duty == 6'd32, "a slow sample skips the decision");
        edges(4096);
        check(duty == 6'd31, "the next decision moves");

        // Clamp at both ends
        preset(6'd0);
        threshold = -1;
        edges(4096 * 2);
        check(duty == 6'd0, "clamped at 0");
        preset(6'd63);
        threshold = 63;
        edges(4096 * 2);
        check(duty == 6'd63, "clamped at 63");

        // Out of tracking the comparator rests
        track = 1'b0;
        edges(10);
        code_seen = 0;
        repeat (200) begin
            edges(1);
            if (dcc_az) code_seen = code_seen + 1;
        end
        check(code_seen == 0, "auto-zero stays low when idle");

        $display("duty_search_tb: %0d passed, %0d failed", passes, failures);
        $finish;
    end

endmodule

// Duty search replaying a stimulus file for the model comparison
module duty_search_replay_tb;

    logic       clk_ref = 1'b1;
    logic       rst_n = 1'b1;
    logic       start = 1'b0;
    logic       track = 1'b0;
    logic       load = 1'b0;
    logic [5:0] load_code = '0;
    logic       slow = 1'b0;
    logic       hold = 1'b0;
    logic       dcc_high = 1'b0;
    logic [5:0] duty;
    logic       dcc_az, busy, done;

    integer stimulus, log, count, cycle;
    integer value_start, value_track, value_load, value_code, value_slow, value_hold, value_high;
    string  stimulus_path, log_path;

    duty_search #(
        .RESET_CODE (6'd32)
    ) dut (
        .clk_ref   (clk_ref),
        .rst_n     (rst_n),
        .start     (start),
        .track     (track),
        .load      (load),
        .load_code (load_code),
        .slow      (slow),
        .hold      (hold),
        .dcc_high  (dcc_high),
        .duty      (duty),
        .dcc_az    (dcc_az),
        .busy      (busy),
        .done      (done)
    );

    always #2 clk_ref = ~clk_ref;

    // Read one line into the inputs, or finish at the end of the file
    task automatic next_line();
        count = $fscanf(stimulus, "%d %d %d %d %d %d %d\n", value_start, value_track, value_load, value_code,
                        value_slow, value_hold, value_high);
        if (count != 7) begin
            $fclose(log);
            $display("duty_search_replay_tb: %0d cycles", cycle);
            $finish;
        end
        start = value_start[0];
        track = value_track[0];
        load = value_load[0];
        load_code = 6'(value_code);
        slow = value_slow[0];
        hold = value_hold[0];
        dcc_high = value_high[0];
    endtask

    // Apply each line just after a falling edge and log the outputs of the
    // edge that consumed it
    initial begin
        if (!$value$plusargs("stimulus=%s", stimulus_path)) $fatal(1, "no +stimulus file");
        if (!$value$plusargs("log=%s", log_path)) $fatal(1, "no +log file");
        stimulus = $fopen(stimulus_path, "r");
        log = $fopen(log_path, "w");
        if (stimulus == 0 || log == 0) $fatal(1, "cannot open the stimulus or the log");
        cycle = 0;
        next_line();
        #0.1 rst_n = 1'b0;
        #0.4 rst_n = 1'b1;
        forever begin
            @(negedge clk_ref);
            #0.1;
            if (^{duty, dcc_az, busy, done} === 1'bx) $fdisplay(log, "X");
            else $fdisplay(log, "%0d %0d %0d %0d", duty, dcc_az, busy, done);
            cycle = cycle + 1;
            next_line();
        end
    end

endmodule
