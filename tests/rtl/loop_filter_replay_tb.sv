// Loop filter stimulus replay
`timescale 1ns/1ps

module loop_filter_replay_tb;

    logic               clk_ref = 1'b1;
    logic               rst_n = 1'b1;
    logic signed [9:0]  d = '0;
    logic               d_valid = 1'b0;
    logic signed [15:0] dtarget = '0;
    logic [11:0]        kp = '0;
    logic [15:0]        ki = '0;
    logic               run = 1'b0;
    logic               skip = 1'b0;
    logic               load = 1'b0;
    logic [11:0]        load_fine = '0;
    logic               offset_active = 1'b0;
    logic signed [12:0] word_offset = '0;
    logic               floor_active = 1'b0;
    logic [11:0]        word_floor = '0;
    logic [11:0]        fine_word;
    logic [11:0]        fine_word_next;
    logic               gear;
    logic               error_small;

    logic [11:0] taken_word;
    logic        taken_small;
    logic        taken_unknown;
    int count, cycle, line_number;
    int stimulus, log;
    integer value_d, value_valid, value_target, value_kp, value_ki, value_run, value_skip, value_load;
    integer value_load_fine, value_offset_active, value_offset, value_floor_active, value_floor;
    string stimulus_path, log_path, text;

    loop_filter #(
        .RESET_FINE (12'd2048)
    ) dut (
        .clk_ref        (clk_ref),
        .rst_n          (rst_n),
        .d              (d),
        .d_valid        (d_valid),
        .dtarget        (dtarget),
        .kp             (kp),
        .ki             (ki),
        .run            (run),
        .skip           (skip),
        .load           (load),
        .load_fine      (load_fine),
        .offset_active  (offset_active),
        .word_offset    (word_offset),
        .floor_active   (floor_active),
        .word_floor     (word_floor),
        .fine_word      (fine_word),
        .fine_word_next (fine_word_next),
        .gear           (gear),
        .error_small    (error_small)
    );

    always #2 clk_ref = ~clk_ref;

    // Pulse reset before the first falling edge
    initial begin
        #0.5 rst_n = 1'b0;
        #0.5 rst_n = 1'b1;
    end

    // Apply each line after a falling edge and take the next one. The word
    // that the crossing takes is sampled 1.5 ns after the inputs change, and
    // every output again 0.2 ns after the edge, with the same inputs applied.
    task automatic replay();
        stimulus = $fopen(stimulus_path, "r");
        log = $fopen(log_path, "w");
        if (stimulus == 0 || log == 0) $fatal(1, "cannot open the stimulus or the log");
        cycle = 0;
        line_number = 0;
        forever begin
            if ($fgets(text, stimulus) == 0) break;
            line_number++;
            if (text.len() == 0 || text[0] == "#" || text == "\n") continue;
            count = $sscanf(text, "%d %d %d %d %d %d %d %d %d %d %d %d %d", value_d, value_valid, value_target,
                            value_kp, value_ki, value_run, value_skip, value_load, value_load_fine,
                            value_offset_active, value_offset, value_floor_active, value_floor);
            if (count != 13) $fatal(1, "unparsed stimulus line %0d: %s", line_number, text);

            // Reject x and z, which %d reads without complaint
            if ($isunknown({value_d, value_valid, value_target, value_kp, value_ki, value_run, value_skip,
                            value_load, value_load_fine, value_offset_active, value_offset, value_floor_active,
                            value_floor}))
                $fatal(1, "unknown value in stimulus line %0d: %s", line_number, text);
            d = 10'(value_d);
            d_valid = value_valid[0];
            dtarget = 16'(value_target);
            kp = 12'(value_kp);
            ki = 16'(value_ki);
            run = value_run[0];
            skip = value_skip[0];
            load = value_load[0];
            load_fine = 12'(value_load_fine);
            offset_active = value_offset_active[0];
            word_offset = 13'(value_offset);
            floor_active = value_floor_active[0];
            word_floor = 12'(value_floor);

            // Sample the word that the edge hands to the crossing
            #1.5;
            taken_word = fine_word_next;
            taken_small = error_small;
            taken_unknown = ^{fine_word_next, error_small} === 1'bx;

            @(negedge clk_ref);
            #0.2;
            if (taken_unknown || ^{fine_word, fine_word_next, gear, error_small} === 1'bx) $fdisplay(log, "X");
            else $fdisplay(log, "%0d %0d %0d %0d %0d %0d", taken_word, taken_small, fine_word, fine_word_next, gear,
                           error_small);
            cycle++;
        end
        $fclose(log);
        $display("loop_filter_replay_tb: replayed %0d cycles", cycle);
    endtask

    initial begin
        if (!$value$plusargs("stimulus=%s", stimulus_path)) $fatal(1, "no +stimulus file");
        if (!$value$plusargs("log=%s", log_path)) $fatal(1, "no +log file");
        replay();
        $finish;
    end

endmodule
