// Gain calibration testbench
`timescale 1ns/1ps

module gain_cal_tb;

    // Latency from the edge that takes start to the edge that raises done
    localparam int CALIBRATION_EDGES = 43;

    logic               clk_ref = 1'b1;
    logic               rst_n = 1'b1;
    logic               start = 1'b0;
    logic signed [9:0]  d = '0;
    logic               d_valid = 1'b0;
    logic [11:0]        kp_nominal = 12'd84;
    logic [15:0]        ki_nominal = 16'd682;
    logic [11:0]        slope_nominal = 12'd160;
    logic               busy, freeze, done, fault;
    logic signed [12:0] word_offset;
    logic [11:0]        kp, slope;
    logic [15:0]        ki;
    logic [9:0]         ratio;
    logic [2:0]         attempts;

    int passes = 0;
    int failures = 0;

    // Closed-form plant: Tin/Ts moves by the frequency error each cycle
    real codes_per_period = 150.0;
    real fine_gain = 0.0025;
    real residual = 0.0;
    real droop = 0.0;
    real tin = 0.46;
    real history [0:7];
    int  jump_at = -1;
    int  jump_size = 0;
    int  invalid_at [0:1] = '{-1, -1};
    int  edge_count = 0;

    // Steps of D for one attempt fed directly
    int  up_steps [0:7];
    int  down_steps [0:7];
    int  phase_count_up, phase_sum_up;

    gain_cal dut (
        .clk_ref       (clk_ref),
        .rst_n         (rst_n),
        .start         (start),
        .d             (d),
        .d_valid       (d_valid),
        .kp_nominal    (kp_nominal),
        .ki_nominal    (ki_nominal),
        .slope_nominal (slope_nominal),
        .busy          (busy),
        .freeze        (freeze),
        .word_offset   (word_offset),
        .done          (done),
        .kp            (kp),
        .ki            (ki),
        .ratio         (ratio),
        .slope         (slope),
        .attempts      (attempts),
        .fault         (fault)
    );

    always #2 clk_ref = ~clk_ref;

    task automatic check(input bit condition, input string what);
        if (condition) passes++;
        else begin
            failures++;
            if (failures <= 20) $display("FAIL %s at %0t", what, $time);
        end
    endtask

    function automatic int nearest(input real value);
        return int'($floor(value + 0.5));
    endfunction

    function automatic real magnitude(input real value);
        return (value < 0.0) ? -value : value;
    endfunction

    function automatic int scaled(input int nominal, input int limit);
        int value;
        value = nominal * int'(ratio) / 256;
        return (value > limit) ? limit : value;
    endfunction

    task automatic reset_plant(input real period_codes, input real gain, input real error, input real start_tin);
        codes_per_period = period_codes;
        fine_gain = gain;
        residual = error;
        droop = 0.0;
        tin = start_tin;
        jump_at = -1;
        invalid_at = '{-1, -1};
        foreach (history[i]) history[i] = 0.0;
    endtask

    // Advance the plant one cycle and present its D before the falling edge.
    // The step uses the offset from three and four edges back, so the third
    // step of a phase is half old and half new.
    task automatic cycle(input bit pulse = 1'b0);
        real error;
        int  code;
        error = residual + fine_gain * 0.5 * (history[2] + history[3]);
        if (word_offset > 0 && attempts == 3'd1) error = error + droop;
        tin = tin + error;
        tin = tin - $floor(tin);
        code = nearest((2.0 * tin - 1.0) * codes_per_period);
        if (edge_count == jump_at) code = code + jump_size;
        d = 10'(code);
        d_valid = (edge_count != invalid_at[0] && edge_count != invalid_at[1]);
        start = pulse;
        @(negedge clk_ref);
        #0.2;
        for (int i = 7; i > 0; i--) history[i] = history[i - 1];
        history[0] = real'(word_offset) / 32.0;
        edge_count++;
        @(posedge clk_ref);
        #0.2;
        start = 1'b0;
    endtask

    // Run one calibration from start to done and return the edges it took
    task automatic calibrate(output int edges);
        edges = 0;
        edge_count = 0;
        cycle(1'b1);
        while (!done && edges < 400) begin
            cycle();
            edges++;
        end
    endtask

    // Start, present D built from the steps of one attempt, then hold D until done
    task automatic feed_steps(output int edges);
        int code;
        code = 0;
        d = '0;
        d_valid = 1'b1;
        start = 1'b1;
        @(negedge clk_ref);
        #0.2;
        check(busy && freeze && word_offset == 13'sd512 && attempts == 3'd1, "start opens the up phase");
        @(posedge clk_ref);
        #0.2 start = 1'b0;
        for (int i = 0; i < 16; i++) begin
            code = code + ((i < 8) ? up_steps[i] : down_steps[i - 8]);
            d = 10'(code);
            @(negedge clk_ref);
            #0.2;
            if (i < 7) check(word_offset == 13'sd512, "up offset for eight cycles");
            else if (i < 15) check(word_offset == -13'sd512, "down offset for eight cycles");
            else check(word_offset == 13'sd0 && freeze, "offset cleared after the phases, still frozen");
            @(posedge clk_ref);
            #0.2;
        end
        phase_count_up = int'(dut.count_up);
        phase_sum_up = int'(dut.sum_up);
        edges = 16;
        while (!done && edges < 400) begin
            @(negedge clk_ref);
            #0.2;
            edges++;
            check(freeze == !done, "freeze until done");
        end
    endtask

    task automatic expect_ratio(input string name, input real measured_slope, input int expected_attempts = 1);
        real expected;
        real tolerance;
        int  edges;
        expected = 256.0 * (real'(slope_nominal) / 16.0) / measured_slope;
        if (expected > 512.0) expected = 512.0;
        if (expected < 128.0) expected = 128.0;

        // D is rounded, so each phase sum is off by up to one code over five steps
        tolerance = expected * 0.2 / measured_slope + 1.0;
        calibrate(edges);
        $display("%s: ratio %0d, expected %0.1f, slope %0d, attempts %0d", name, ratio, expected, slope, attempts);
        check(done && !fault && int'(attempts) == expected_attempts, $sformatf("%s: %0d attempts", name, attempts));
        check(edges == CALIBRATION_EDGES + 17 * (expected_attempts - 1),
              $sformatf("%s: done after %0d edges", name, edges));
        check(magnitude(real'(ratio) - expected) <= tolerance, {name, ": ratio"});
        check(magnitude(real'(slope) - 16.0 * measured_slope) <= 16.0 * 0.2 + 1.0, {name, ": slope"});
        check(int'(kp) == scaled(int'(kp_nominal), 4095), {name, ": kp"});
        check(int'(ki) == scaled(int'(ki_nominal), 65535), {name, ": ki"});
    endtask

    int edges;

    initial begin
        foreach (history[i]) history[i] = 0.0;

        $display("reset values");
        #0.1 rst_n = 1'b0;
        #0.9;
        check(!busy && !freeze && !done && !fault && word_offset == 13'sd0, "idle outputs in reset");
        check(ratio == 10'd256 && attempts == 3'd0, "unity ratio in reset");
        check(kp == 12'd84 && ki == 16'd682 && slope == 12'd160, "nominal gains in reset");
        #2 rst_n = 1'b1;
        @(posedge clk_ref);
        #0.2;
        kp_nominal = 12'd100;
        ki_nominal = 16'd1000;
        slope_nominal = 12'd200;
        #0.1;
        check(kp == 12'd100 && ki == 16'd1000 && slope == 12'd200, "gains follow the nominal before calibration");
        kp_nominal = 12'd84;
        ki_nominal = 16'd682;

        $display("hand-worked slopes of +8.8 and -8.8 codes a cycle against 8.0");
        slope_nominal = 12'd128;
        up_steps = '{5, 5, 0, 9, 9, 9, 8, 9};
        down_steps = '{-3, -5, 0, -9, -9, -9, -8, -9};
        feed_steps(edges);
        check(edges == CALIBRATION_EDGES, $sformatf("done after %0d edges", edges));
        check(ratio == 10'd233 && slope == 12'd141, $sformatf("ratio %0d, slope %0d", ratio, slope));
        check(kp == 12'd76 && ki == 16'd620, $sformatf("kp %0d, ki %0d", kp, ki));
        check(!busy && !fault && attempts == 3'd1, "finished after one attempt");
        @(negedge clk_ref);
        #0.2;
        check(!done && ratio == 10'd233, "done lasts one cycle and the ratio holds");

        $display("rounding and clamp limits");
        up_steps = '{0, 0, 0, 32, 32, 32, 32, 32};
        down_steps = '{0, 0, 0, -32, -32, -32, -32, -32};
        slope_nominal = 12'd257;
        feed_steps(edges);
        check(ratio == 10'd129 && slope == 12'd512, $sformatf("128.5 rounds to %0d", ratio));
        up_steps = '{0, 0, 0, 16, 16, 16, 16, 16};
        down_steps = '{0, 0, 0, -16, -16, -16, -16, -16};
        slope_nominal = 12'd127;
        feed_steps(edges);
        check(ratio == 10'd128, $sformatf("127 clamps to %0d", ratio));
        slope_nominal = 12'd513;
        feed_steps(edges);
        check(ratio == 10'd512, $sformatf("513 clamps to %0d", ratio));
        kp_nominal = 12'd2047;
        ki_nominal = 16'd32767;
        #0.1;
        check(kp == 12'd4094 && ki == 16'd65534, "gains doubled below saturation");
        kp_nominal = 12'd2048;
        ki_nominal = 16'd32768;
        #0.1;
        check(kp == 12'd4095 && ki == 16'd65535, "gains saturated");
        kp_nominal = 12'd84;
        ki_nominal = 16'd682;

        $display("jump limit of 64 codes");
        slope_nominal = 12'd176;
        up_steps = '{0, 0, 0, 64, 10, 10, 10, 10};
        down_steps = '{0, 0, 0, -12, -12, -12, -12, -12};
        feed_steps(edges);
        check(phase_count_up == 5 && phase_sum_up == 104, "a step of 64 is kept");
        check(fault && attempts == 3'd4, "slopes of 20.8 and -12 never pass");
        up_steps = '{0, 65, 0, 0, 10, 10, 10, 10};
        feed_steps(edges);
        check(phase_count_up == 4 && phase_sum_up == 40, "a step of 65 drops the two steps after it");
        check(!fault && attempts == 3'd1 && ratio == 10'd256, $sformatf("10 and -12 against 11 give %0d", ratio));

        $display("a wrap at the turn drops the last two up steps");
        slope_nominal = 12'd160;
        up_steps = '{0, 0, 0, 10, 10, 10, 10, 2};
        down_steps = '{-230, 5, 17, -10, -10, -10, -10, -10};
        feed_steps(edges);
        check(phase_count_up == 3 && phase_sum_up == 30, $sformatf("up keeps %0d/%0d", phase_sum_up, phase_count_up));
        check(!fault && attempts == 3'd1 && ratio == 10'd256, $sformatf("wrap at the turn gives %0d", ratio));

        $display("a jump within two of every up step");
        up_steps = '{0, 0, 0, 10, 10, -230, 10, 10};
        down_steps = '{0, 0, 0, -10, -10, -10, -10, -10};
        feed_steps(edges);
        check(phase_count_up == 0, $sformatf("up keeps %0d steps", phase_count_up));
        check(fault && attempts == 3'd4, "too few steps, and D held after the first attempt never passes");

        $display("symmetry limit of 25 percent");
        slope_nominal = 12'd224;
        up_steps = '{0, 0, 0, 12, 12, 12, 12, 12};
        down_steps = '{0, 0, 0, -16, -16, -16, -16, -16};
        feed_steps(edges);
        check(!fault && attempts == 3'd1 && ratio == 10'd256, "12 and -16 pass");
        down_steps = '{0, 0, 0, -17, -17, -17, -17, -17};
        feed_steps(edges);
        check(fault && attempts == 3'd4, "12 and -17 are repeated");

        $display("slope 5 and 10 percent off nominal");
        reset_plant(150.0, 0.0025, 0.0004, 0.46);
        slope_nominal = 12'd192;
        expect_ratio("nominal", 12.0);
        reset_plant(150.0, 0.0025 * 1.05, -0.0004, 0.46);
        expect_ratio("5 % fast", 12.6);
        reset_plant(150.0, 0.0025 * 0.95, 0.0004, 0.46);
        expect_ratio("5 % slow", 11.4);
        reset_plant(150.0, 0.0025 * 1.10, 0.0003, 0.46);
        expect_ratio("10 % fast", 13.2);
        reset_plant(150.0, 0.0025 * 0.90, -0.0003, 0.46);
        expect_ratio("10 % slow", 10.8);

        $display("ratio clamped both ways, gains saturated");
        kp_nominal = 12'd4000;
        ki_nominal = 16'd60000;
        reset_plant(100.0, 0.0015, 0.0, 0.46);
        expect_ratio("clamped at 2", 4.8);
        check(ratio == 10'd512 && kp == 12'hfff && ki == 16'hffff, "saturated gains");
        kp_nominal = 12'd84;
        ki_nominal = 16'd682;
        slope_nominal = 12'd128;
        reset_plant(200.0, 0.0030, 0.0, 0.46);
        expect_ratio("clamped at 0.5", 19.2);
        check(ratio == 10'd128 && kp == 12'd42 && ki == 16'd341, "halved gains");

        $display("wraps of Tin in both phases");
        slope_nominal = 12'd192;
        reset_plant(125.0, 0.003, 0.0, 0.80);
        expect_ratio("wrapped", 12.0, 2);
        check(dut.count_up == 4'd5 && dut.count_down == 4'd5, "the retry meets no wrap");

        $display("a jump in mid-phase leaves too few steps, and the retry passes");
        reset_plant(150.0, 0.0025, 0.0, 0.46);
        jump_at = 5;
        jump_size = 150;
        expect_ratio("jump", 12.0, 2);
        check(dut.count_up == 4'd5 && dut.count_down == 4'd5, "the retry keeps every step");

        $display("a jump in the settling samples drops the two steps after it");
        reset_plant(150.0, 0.0025, 0.0, 0.46);
        jump_at = 2;
        jump_size = 150;
        expect_ratio("early jump", 12.0);
        check(dut.count_up == 4'd3 && dut.count_down == 4'd5, "steps 3 and 4 dropped");

        $display("a droop in the first up phase repeats the attempt");
        reset_plant(150.0, 0.0025, 0.0, 0.46);
        droop = 0.02;
        calibrate(edges);
        check(done && !fault && attempts == 3'd2, $sformatf("droop: %0d attempts", attempts));
        check(edges == CALIBRATION_EDGES + 17, $sformatf("droop: done after %0d edges", edges));
        check(magnitude(real'(ratio) - 256.0) <= 6.0, $sformatf("droop: ratio %0d", ratio));

        $display("two missing samples leave too few steps");
        reset_plant(150.0, 0.0025, 0.0, 0.46);
        invalid_at = '{3, 5};
        calibrate(edges);
        check(done && !fault && attempts == 3'd2, $sformatf("missing samples: %0d attempts", attempts));

        $display("four failed attempts");
        reset_plant(150.0, 0.0, 0.0004, 0.46);
        edge_count = 0;
        cycle(1'b1);
        repeat (17) cycle();
        check(attempts == 3'd2 && word_offset == -13'sd512, "the second attempt starts with the down phase");
        repeat (17) cycle();
        check(attempts == 3'd3 && word_offset == 13'sd512, "the third starts with the up phase");
        reset_plant(150.0, 0.0, 0.0004, 0.46);
        calibrate(edges);
        check(done && fault && attempts == 3'd4 && !busy && !freeze, "fault after four attempts");
        check(edges == 4 * 17, $sformatf("fault after %0d edges", edges));
        check(ratio == 10'd256 && kp == 12'd84 && ki == 16'd682 && slope == 12'd192, "nominal gains after a fault");
        repeat (5) cycle();
        check(fault && !done, "fault is sticky");

        $display("start while busy restarts");
        reset_plant(150.0, 0.0025, 0.0, 0.46);
        cycle(1'b1);
        check(!fault && attempts == 3'd1, "start clears the fault");
        repeat (11) cycle();
        check(word_offset == -13'sd512, "down phase reached");
        cycle(1'b1);
        check(word_offset == 13'sd512 && attempts == 3'd1, "restart opens the up phase again");
        edges = 0;
        while (!done && edges < 400) begin
            cycle();
            edges++;
        end
        check(edges == CALIBRATION_EDGES && !fault, $sformatf("restarted run done after %0d edges", edges));
        check(magnitude(real'(ratio) - 256.0) <= 6.0, $sformatf("restarted run: ratio %0d", ratio));

        $display("reset during a calibration");
        cycle(1'b1);
        repeat (3) cycle();
        rst_n = 1'b0;
        #0.1;
        check(!busy && word_offset == 13'sd0 && ratio == 10'd256 && slope == slope_nominal, "reset clears everything");
        rst_n = 1'b1;

        $display("gain_cal_tb: %0d passed, %0d failed", passes, failures);
        if (failures != 0) $fatal(1, "gain_cal_tb failed");
        $finish;
    end

endmodule

// Replays a stimulus file and logs every output after each falling edge
module gain_cal_replay_tb;

    parameter int PHASE_CYCLES = 8;
    parameter int SETTLE_SAMPLES = 2;

    logic               clk_ref = 1'b1;
    logic               rst_n = 1'b1;
    logic               start = 1'b0;
    logic signed [9:0]  d = '0;
    logic               d_valid = 1'b0;
    logic [11:0]        kp_nominal = '0;
    logic [15:0]        ki_nominal = '0;
    logic [11:0]        slope_nominal = '0;
    logic               busy, freeze, done, fault;
    logic signed [12:0] word_offset;
    logic [11:0]        kp, slope;
    logic [15:0]        ki;
    logic [9:0]         ratio;
    logic [2:0]         attempts;

    integer stimulus, log, count, cycles;
    integer value_start, value_d, value_valid, value_kp, value_ki, value_slope;
    string  stimulus_path, log_path;

    gain_cal #(
        .PHASE_CYCLES   (PHASE_CYCLES),
        .SETTLE_SAMPLES (SETTLE_SAMPLES)
    ) dut (
        .clk_ref       (clk_ref),
        .rst_n         (rst_n),
        .start         (start),
        .d             (d),
        .d_valid       (d_valid),
        .kp_nominal    (kp_nominal),
        .ki_nominal    (ki_nominal),
        .slope_nominal (slope_nominal),
        .busy          (busy),
        .freeze        (freeze),
        .word_offset   (word_offset),
        .done          (done),
        .kp            (kp),
        .ki            (ki),
        .ratio         (ratio),
        .slope         (slope),
        .attempts      (attempts),
        .fault         (fault)
    );

    always #2 clk_ref = ~clk_ref;

    task automatic apply_line(output bit found);
        count = $fscanf(stimulus, "%d %d %d %d %d %d\n", value_start, value_d, value_valid, value_kp, value_ki,
                        value_slope);
        found = (count == 6);
        if (found) begin
            start = value_start[0];
            d = 10'(value_d);
            d_valid = value_valid[0];
            kp_nominal = 12'(value_kp);
            ki_nominal = 16'(value_ki);
            slope_nominal = 12'(value_slope);
        end
    endtask

    initial begin
        bit found;
        if (!$value$plusargs("stimulus=%s", stimulus_path)) $fatal(1, "no +stimulus file");
        if (!$value$plusargs("log=%s", log_path)) $fatal(1, "no +log file");
        stimulus = $fopen(stimulus_path, "r");
        log = $fopen(log_path, "w");
        if (stimulus == 0 || log == 0) $fatal(1, "cannot open the stimulus or the log");

        // Release reset before the first falling edge at 2 ns
        cycles = 0;
        apply_line(found);
        #0.1 rst_n = 1'b0;
        #0.5 rst_n = 1'b1;
        while (found) begin
            @(negedge clk_ref);
            #0.001;
            if ($isunknown({busy, freeze, word_offset, done, kp, ki, ratio, slope, attempts, fault}))
                $fdisplay(log, "X");
            else
                $fdisplay(log, "%0d %0d %0d %0d %0d %0d %0d %0d %0d %0d", busy, freeze, word_offset, done, kp, ki,
                          ratio, slope, attempts, fault);
            cycles++;
            @(posedge clk_ref);
            #0.001;
            apply_line(found);
        end
        $fclose(log);
        $display("gain_cal_replay_tb: %0d cycles", cycles);
        $finish;
    end

endmodule
