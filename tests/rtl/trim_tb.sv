// Trim testbench
`timescale 1ns/1ps

module trim_tb;

    localparam int HOLD_NONE = 0;
    localparam int HOLD_DURING = 1;
    localparam int HOLD_AT_SAMPLE = 2;

    logic               clk_ref = 1'b1;
    logic               rst_n = 1'b1;
    logic               enable = 1'b0;
    logic               fast = 1'b0;
    logic               load = 1'b0;
    logic signed [15:0] dtarget_load = '0;
    logic               hold = 1'b0;
    logic signed [9:0]  d = '0;
    logic               d_valid = 1'b0;
    logic               stop_mask, withhold, measured;
    logic signed [15:0] dtarget;
    logic [13:0]        dfull;
    logic               quick_mask, quick_withhold, quick_measured;
    logic signed [15:0] quick_dtarget;
    logic [13:0]        quick_dfull;

    // Ring chain: behavioural TDC ring, decoder, trim and lock detector
    logic               ring_rst_n = 1'b0;
    logic [10:0]        phase = '0;
    logic [4:0]         turns_a = '0;
    logic [4:0]         turns_b = '0;
    logic signed [9:0]  ring_d;
    logic               ring_valid;
    logic               ring_mask, ring_withhold, ring_measured, ring_lock;
    logic signed [15:0] ring_dtarget;
    logic [13:0]        ring_dfull;

    int passes = 0;
    int failures = 0;
    int edge_count = 0;
    int mask_edges[$];
    int withhold_edges[$];
    int quick_edges[$];
    int measured_edge = -1;

    // Plan for the masked samples, one entry a mask
    int plan_value[$];
    int plan_valid[$];
    int plan_hold[$];

    trim dut (
        .clk_ref      (clk_ref),
        .rst_n        (rst_n),
        .enable       (enable),
        .fast         (fast),
        .load         (load),
        .dtarget_load (dtarget_load),
        .hold         (hold),
        .d            (d),
        .d_valid      (d_valid),
        .stop_mask    (stop_mask),
        .withhold     (withhold),
        .dtarget      (dtarget),
        .dfull        (dfull),
        .measured     (measured)
    );

    // Short intervals, so the pending mask decides the spacing
    trim #(
        .FAST_INTERVAL (2),
        .SLOW_INTERVAL (4)
    ) quick (
        .clk_ref      (clk_ref),
        .rst_n        (rst_n),
        .enable       (enable),
        .fast         (fast),
        .load         (load),
        .dtarget_load (dtarget_load),
        .hold         (hold),
        .d            (d),
        .d_valid      (d_valid),
        .stop_mask    (quick_mask),
        .withhold     (quick_withhold),
        .dtarget      (quick_dtarget),
        .dfull        (quick_dfull),
        .measured     (quick_measured)
    );

    tdc_decode decode (
        .clk_ref (clk_ref),
        .rst_n   (ring_rst_n),
        .phase   (phase),
        .turns_a (turns_a),
        .turns_b (turns_b),
        .d       (ring_d),
        .d_valid (ring_valid)
    );

    trim ring_trim (
        .clk_ref      (clk_ref),
        .rst_n        (ring_rst_n),
        .enable       (1'b1),
        .fast         (1'b1),
        .load         (1'b0),
        .dtarget_load (16'sd0),
        .hold         (1'b0),
        .d            (ring_d),
        .d_valid      (ring_valid),
        .stop_mask    (ring_mask),
        .withhold     (ring_withhold),
        .dtarget      (ring_dtarget),
        .dfull        (ring_dfull),
        .measured     (ring_measured)
    );

    lock_detect ring_detect (
        .clk_ref  (clk_ref),
        .rst_n    (ring_rst_n),
        .enable   (1'b1),
        .d        (ring_d),
        .d_valid  (ring_valid),
        .withhold (ring_withhold),
        .dtarget  (ring_dtarget),
        .lock     (ring_lock)
    );

    always #2 clk_ref = ~clk_ref;

    task automatic check(input bit condition, input string what);
        if (condition) passes++;
        else begin
            failures++;
            if (failures <= 20) $display("FAIL %s at %0t", what, $time);
        end
    endtask

    function automatic int target_from_sum(input int total);
        return -((total * 5243 + 32768) >>> 16);
    endfunction

    // Take one falling edge and log what it registered
    task automatic tick();
        logic was_measured;
        was_measured = measured;
        @(negedge clk_ref);
        #0.2;
        edge_count++;
        if (stop_mask) mask_edges.push_back(edge_count);
        if (withhold) withhold_edges.push_back(edge_count);
        if (quick_mask) quick_edges.push_back(edge_count);
        if (measured && !was_measured) measured_edge = edge_count;
    endtask

    task automatic clear_logs();
        mask_edges.delete();
        withhold_edges.delete();
        quick_edges.delete();
        measured_edge = -1;
    endtask

    // Present the next D: the planned masked sample while withhold is high,
    // else a loop sample near the lock point
    task automatic present();
        hold = 1'b0;
        d = -10'sd10;
        d_valid = 1'b1;
        if (withhold) begin
            if (plan_value.size() > 0) begin
                d = 10'(plan_value.pop_front());
                d_valid = plan_valid.pop_front() != 0;
                hold = plan_hold.pop_front() == HOLD_AT_SAMPLE;
            end else begin
                d = 10'sd120;
            end
        end else if (stop_mask && plan_hold.size() > 0) begin
            hold = plan_hold[0] == HOLD_DURING;
        end
    endtask

    task automatic plan(input int value, input int valid = 1, input int hold_mode = HOLD_NONE);
        plan_value.push_back(value);
        plan_valid.push_back(valid);
        plan_hold.push_back(hold_mode);
    endtask

    // Run until a number of masked samples have been consumed
    task automatic run_masks(input int count);
        int consumed;
        consumed = 0;
        while (consumed < count) begin
            present();
            if (withhold) consumed++;
            tick();
        end
        hold = 1'b0;
    endtask

    task automatic run_cycles(input int count);
        repeat (count) begin
            present();
            tick();
        end
        hold = 1'b0;
    endtask

    task automatic pulse_load(input logic signed [15:0] value);
        dtarget_load = value;
        load = 1'b1;
        present();
        tick();
        load = 1'b0;
    endtask

    // Ring model after tdc_decode_tb
    function automatic int floor_mod(int value, int base);
        int r;
        r = value % base;
        return (r < 0) ? r + base : r;
    endfunction

    function automatic int floor_div(int value, int base);
        return (value - floor_mod(value, base)) / base;
    endfunction

    function automatic logic [4:0] to_gray(int count);
        logic [4:0] binary;
        binary = 5'(floor_mod(count, 32));
        return binary ^ (binary >> 1);
    endfunction

    task automatic apply(input int position);
        int state;
        logic [10:0] level;
        state = floor_mod(position, 22);
        for (int i = 0; i < 11; i++)
            level[i] = (state <= 11) ? (i < state) : !(i < state - 11);
        phase = level ^ 11'h2aa;
        turns_a = to_gray(floor_div(position - 1, 22));
        turns_b = to_gray(floor_div(position - 13, 22));
    endtask

    // Run the ring chain open loop at a fixed Tin/Ts. The Stop of each cycle
    // is dropped if stop_mask is high when it arrives, and the ring then runs
    // forward for the whole cycle.
    task automatic ring_run(input real ratio, input real state_time, input int cycles, input bit expect_lock);
        real position, full, loop_step;
        int  blocked, withheld, sum, loop_samples, lock_cycle, lock_drops, masked_bad, loop_bad, rejected;
        bit  lock_before;
        full = 4000.0 / state_time;
        loop_step = (2.0 * ratio - 1.0) * full;
        position = 123.4;
        blocked = 0;
        withheld = 0;
        sum = 0;
        loop_samples = 0;
        lock_cycle = -1;
        lock_drops = 0;
        masked_bad = 0;
        loop_bad = 0;
        rejected = 0;
        lock_before = 1'b0;
        $display("  Tin/Ts %0.2f, Ts/Tst %0.2f codes", ratio, full);

        // Release reset one cycle ahead of the first Start
        ring_rst_n = 1'b0;
        apply(int'($floor(position)));
        @(posedge clk_ref);
        #0.5 ring_rst_n = 1'b1;
        position += loop_step;

        for (int cycle = 0; cycle < cycles; cycle++) begin
            @(posedge clk_ref);

            // Judge the D that the next falling edge consumes
            if (ring_valid && ring_withhold) begin
                withheld++;
                if (withheld <= 16) sum += ring_d;
                if ($abs(real'(ring_d) - full) >= 1.0) masked_bad++;
            end else if (ring_valid) begin
                loop_samples++;
                if ($abs(real'(ring_d) - loop_step) >= 1.0) loop_bad++;
            end else if (ring_withhold) begin
                rejected++;
            end
            if (ring_lock && !lock_before && lock_cycle < 0) lock_cycle = cycle;
            if (!ring_lock && lock_before) lock_drops++;
            lock_before = ring_lock;

            // Start sample, then the Stop
            apply(int'($floor(position)));
            #(ratio * 4.0);
            if (ring_mask) blocked++;
            position += ring_mask ? full : loop_step;
        end

        $display("  %0d Stops blocked, %0d masked samples, %0d loop samples, Dtarget %0d, lock from cycle %0d",
                 blocked, withheld, loop_samples, ring_dtarget, lock_cycle);
        check(masked_bad == 0, "every withheld D reads Ts/Tst");
        check(loop_bad == 0, "no loop sample is disturbed by a mask");
        check(rejected == 0, "every masked sample valid");
        check(withheld >= 16 && blocked - withheld <= 1, "one withheld sample for each blocked Stop");
        check(ring_measured && ring_dfull == 14'(sum), "sum of the first 16 masked samples");
        check(ring_dtarget == 16'(target_from_sum(sum)), "Dtarget from the sum");
        check($abs(real'(ring_dtarget) / 16.0 + 0.08 * full) < 0.1, "Dtarget within 0.1 code of -0.08 Ts/Tst");
        if (expect_lock) begin
            check(lock_cycle > 60 && lock_cycle < 80, "lock after 64 loop samples");
            check(ring_lock && lock_drops == 0, "lock held through every mask");
        end
    endtask

    int spacing_ok;
    int count_before;

    initial begin
        #0.1 rst_n = 1'b0;
        #0.4 rst_n = 1'b1;
        check(!stop_mask && !withhold && dtarget == -16'sd128 && dfull == 0 && !measured, "reset values");

        $display("no masks while disabled");
        fast = 1'b1;
        run_cycles(300);
        check(mask_edges.size() == 0 && withhold_edges.size() == 0 && quick_edges.size() == 0, "no mask");

        $display("fast cadence and the first measurement");
        clear_logs();
        enable = 1'b1;
        count_before = edge_count;
        repeat (15) plan(121);
        plan(118);
        run_masks(16);
        check(mask_edges.size() == 16, "16 masks");
        spacing_ok = 1;
        foreach (mask_edges[i]) begin
            if (mask_edges[i] != count_before + 16 * (i + 1) + 1) spacing_ok = 0;
            if (withhold_edges[i] != mask_edges[i] + 1) spacing_ok = 0;
        end
        check(spacing_ok == 1, "one mask every 16 edges, over the next cycle, withheld one edge later");
        check(withhold_edges.size() == 16, "one withhold edge a mask");
        check(measured && measured_edge == withhold_edges[15] + 1, "measured on the 16th sample");
        check(dfull == 14'd1933 && dtarget == -16'sd155, "sum 1933 gives -155");

        $display("second measurement");
        repeat (16) plan(100);
        run_masks(15);
        check(dfull == 14'd1933 && dtarget == -16'sd155, "kept until the next 16");
        run_masks(1);
        check(dfull == 14'd1600 && dtarget == -16'sd128 && measured, "sum 1600 gives -128");

        $display("load, limits and rejections");
        pulse_load(16'sd40);
        check(dtarget == 16'sd40 && dfull == 0 && !measured && dut.sample_count == 0, "load");
        plan(63);
        plan(64);
        plan(225);
        plan(224);
        plan(150, 0);
        plan(150, 1, HOLD_DURING);
        plan(150, 1, HOLD_AT_SAMPLE);
        run_masks(7);
        check(dut.sample_count == 2 && dut.sample_sum == 12'd288, "only 64 and 224 accepted");
        check(!measured && dtarget == 16'sd40, "Dtarget held while collecting");
        repeat (14) plan(100);
        run_masks(14);
        check(measured && dfull == 14'd1688 && dtarget == -16'sd135, "sum 1688 gives -135");

        $display("hold skips a due mask");
        clear_logs();
        while (!stop_mask) run_cycles(1);
        for (int i = 1; i <= 40; i++) begin
            present();
            hold = i >= 14 && i <= 17;
            tick();
        end
        hold = 1'b0;
        check(mask_edges.size() == 2 && mask_edges[1] - mask_edges[0] == 32, "slot under hold skipped");

        $display("slow cadence");
        fast = 1'b0;
        clear_logs();
        run_cycles(1000);
        spacing_ok = mask_edges.size() == 4 || mask_edges.size() == 3;
        for (int i = 1; i < mask_edges.size(); i++)
            if (mask_edges[i] - mask_edges[i - 1] != 256) spacing_ok = 0;
        check(spacing_ok == 1, "one mask every 256 edges");
        fast = 1'b1;

        $display("enable low");
        while (!stop_mask) run_cycles(1);
        clear_logs();
        enable = 1'b0;
        count_before = dut.sample_count;
        run_cycles(100);
        check(withhold_edges.size() == 1 && withhold_edges[0] == edge_count - 99, "pending sample still withheld");
        check(dut.sample_count == count_before + 1, "pending sample still counted");
        check(mask_edges.size() == 0, "no mask while disabled");
        enable = 1'b1;
        count_before = edge_count;
        run_cycles(20);
        check(mask_edges.size() == 1 && mask_edges[0] == count_before + 17, "first mask 16 edges after enable");

        $display("load while a mask is pending");
        while (!stop_mask) run_cycles(1);
        clear_logs();
        pulse_load(-16'sd100);
        run_cycles(4);
        check(withhold_edges.size() == 1 && dut.sample_count == 1 && dtarget == -16'sd100,
              "sample after a load starts the new collection");

        $display("pending mask spaces masks at short intervals");
        clear_logs();
        run_cycles(40);
        spacing_ok = quick_edges.size() >= 9;
        for (int i = 1; i < quick_edges.size(); i++)
            if (quick_edges[i] - quick_edges[i - 1] != 4) spacing_ok = 0;
        check(spacing_ok == 1, "fast interval of 2 gives a mask every 4 edges");
        fast = 1'b0;
        clear_logs();
        run_cycles(40);
        spacing_ok = quick_edges.size() >= 9;
        for (int i = 1; i < quick_edges.size(); i++)
            if (quick_edges[i] - quick_edges[i - 1] != 4) spacing_ok = 0;
        check(spacing_ok == 1, "slow interval of 4 gives a mask every 4 edges");

        $display("ring, decoder, trim and lock detector");
        ring_run(0.46, 33.1, 300, 1'b1);
        ring_run(0.43, 20.0, 300, 1'b0);
        ring_run(0.49, 58.0, 300, 1'b0);

        // Stops late in the cycle, where a falling-edge mask blocked the
        // Stop of the cycle before, and early in it
        ring_run(0.51, 33.1, 300, 1'b0);
        ring_run(0.75, 33.1, 300, 1'b0);
        ring_run(0.95, 20.0, 300, 1'b0);
        ring_run(0.05, 58.0, 300, 1'b0);

        $display("trim_tb: %0d passed, %0d failed", passes, failures);
        if (failures != 0) $fatal(1, "trim_tb failed");
        $finish;
    end

endmodule

// Trim and lock detector replaying a stimulus file for the model comparison
module trim_replay_tb #(
    parameter int FAST_INTERVAL = 16,
    parameter int SLOW_INTERVAL = 256
);

    logic               clk_ref = 1'b1;
    logic               rst_n = 1'b1;
    logic               enable = 1'b0;
    logic               fast = 1'b0;
    logic               load = 1'b0;
    logic signed [15:0] dtarget_load = '0;
    logic               hold = 1'b0;
    logic signed [9:0]  d = '0;
    logic               d_valid = 1'b0;
    logic               lock_enable = 1'b0;
    logic               stop_mask, withhold, measured, lock;
    logic signed [15:0] dtarget;
    logic [13:0]        dfull;

    integer stimulus, log, count, cycle;
    integer value_enable, value_fast, value_load, value_dtarget_load, value_hold, value_d, value_valid;
    integer value_lock_enable;
    string  stimulus_path, log_path;

    trim #(
        .FAST_INTERVAL (FAST_INTERVAL),
        .SLOW_INTERVAL (SLOW_INTERVAL)
    ) dut (
        .clk_ref      (clk_ref),
        .rst_n        (rst_n),
        .enable       (enable),
        .fast         (fast),
        .load         (load),
        .dtarget_load (dtarget_load),
        .hold         (hold),
        .d            (d),
        .d_valid      (d_valid),
        .stop_mask    (stop_mask),
        .withhold     (withhold),
        .dtarget      (dtarget),
        .dfull        (dfull),
        .measured     (measured)
    );

    lock_detect detect (
        .clk_ref  (clk_ref),
        .rst_n    (rst_n),
        .enable   (lock_enable),
        .d        (d),
        .d_valid  (d_valid),
        .withhold (withhold),
        .dtarget  (dtarget),
        .lock     (lock)
    );

    always #2 clk_ref = ~clk_ref;

    // Read one line into the inputs, or finish at the end of the file
    task automatic next_line();
        count = $fscanf(stimulus, "%d %d %d %d %d %d %d %d\n", value_enable, value_fast, value_load,
                        value_dtarget_load, value_hold, value_d, value_valid, value_lock_enable);
        if (count != 8) begin
            $fclose(log);
            $display("trim_replay_tb: %0d cycles", cycle);
            $finish;
        end
        enable = value_enable[0];
        fast = value_fast[0];
        load = value_load[0];
        dtarget_load = 16'(value_dtarget_load);
        hold = value_hold[0];
        d = 10'(value_d);
        d_valid = value_valid[0];
        lock_enable = value_lock_enable[0];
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
            if (^{stop_mask, withhold, dtarget, dfull, measured, lock} === 1'bx) $fdisplay(log, "X");
            else $fdisplay(log, "%0d %0d %0d %0d %0d %0d", stop_mask, withhold, dtarget, dfull, measured, lock);
            cycle = cycle + 1;
            next_line();
        end
    end

endmodule
