// Band search testbench
`timescale 1ns/1ps

module band_search_tb;

    localparam int BANDS = 64;

    // The fine word moves the frequency by up to 12 % either way from mid-code
    localparam real FINE_SPAN = 0.12;

    logic        clk_ref = 1'b1;
    logic        rst_n = 1'b1;
    logic        div_clk = 1'b0;
    logic        rst_div_n = 1'b1;
    logic        start = 1'b0;
    logic [11:0] count;
    logic        count_valid;
    logic        counter_busy;
    logic        window_start;
    logic [5:0]  band;
    logic [11:0] fine_word;
    logic        busy;
    logic        done;
    logic        cal_error;
    logic [11:0] count_kept;
    logic [11:0] count_below;
    logic [11:0] count_above;

    logic [5:0]  band_at_dco;
    logic [11:0] fine_at_dco;

    real table_counts[BANDS];
    real last_edge = 0.0;

    int passes = 0;
    int failures = 0;
    int window_bands[$];
    int window_fines[$];
    int window_gap_min;
    int cycles_since_window;
    int done_pulses;
    int first_order[9] = '{32, 16, 24, 20, 22, 23, 21, 22, 23};

    band_search #(
        .RESET_BAND (6'd32)
    ) dut (
        .clk_ref      (clk_ref),
        .rst_n        (rst_n),
        .start        (start),
        .count        (count),
        .count_valid  (count_valid),
        .window_start (window_start),
        .band         (band),
        .fine_word    (fine_word),
        .busy         (busy),
        .done         (done),
        .cal_error    (cal_error),
        .count_kept   (count_kept),
        .count_below  (count_below),
        .count_above  (count_above)
    );

    freq_count counter (
        .clk_ref      (clk_ref),
        .rst_n        (rst_n),
        .div_clk      (div_clk),
        .rst_div_n    (rst_div_n),
        .window_start (window_start),
        .count        (count),
        .count_valid  (count_valid),
        .busy         (counter_busy)
    );

    always #2 clk_ref = ~clk_ref;

    // The band and word reach the oscillator through the crossing, 10 ns late
    assign #10 band_at_dco = band;
    assign #10 fine_at_dco = fine_word;

    function automatic real rail_factor(input logic [11:0] word);
        return 1.0 + FINE_SPAN * (2048.0 - real'(word)) / 2048.0;
    endfunction

    // Divider period from the table, which holds counts a window at mid-code.
    // Before the band first reaches the oscillator it runs at 4 ns.
    function automatic real div_period();
        if ($isunknown(band_at_dco) || $isunknown(fine_at_dco) || table_counts[band_at_dco] <= 0.0) return 4.0;
        return 1024.0 / (table_counts[band_at_dco] * rail_factor(fine_at_dco));
    endfunction

    always begin
        last_edge = last_edge + div_period();
        if (last_edge < $realtime) last_edge = $realtime;
        #(last_edge - $realtime) div_clk = 1'b1;
        #(div_period() / 2.0) div_clk = 1'b0;
    end

    // Record every window the search asks for, ahead of the checks
    always @(negedge clk_ref) begin
        #0.05;
        cycles_since_window++;
        if (window_start) begin
            window_bands.push_back(band);
            window_fines.push_back(fine_word);
            if (cycles_since_window < window_gap_min) window_gap_min = cycles_since_window;
            cycles_since_window = 0;
        end
        if (done) done_pulses++;
    end

    task automatic check(input bit condition, input string what);
        if (condition) passes++;
        else begin
            failures++;
            if (failures <= 20) $display("FAIL %s at %0t", what, $time);
        end
    endtask

    task automatic linear_table(input real first, input real step);
        for (int b = 0; b < BANDS; b++) table_counts[b] = first + step * b;
    endtask

    task automatic geometric_table(input real first, input real ratio);
        for (int b = 0; b < BANDS; b++) table_counts[b] = $floor(first * ratio ** b + 0.5);
    endtask

    function automatic bit near(input logic [11:0] value, input real ideal);
        return real'(value) >= ideal - 1.0 && real'(value) <= ideal + 1.0;
    endfunction

    task automatic clear_records();
        window_bands.delete();
        window_fines.delete();
        window_gap_min = 1000000;
        cycles_since_window = 1000000;
        done_pulses = 0;
    endtask

    task automatic pulse_start();
        start = 1'b1;
        @(negedge clk_ref);
        #0.1 start = 1'b0;
    endtask

    // Wait for done and check the result against the table
    task automatic finish_search(input int kept, input bit error_expected, input string what);
        int cycles;
        int rail_index;
        cycles = 0;
        while (!done && cycles < 5000) begin
            check(busy, {what, ": busy during the search"});
            @(negedge clk_ref);
            #0.1;
            cycles++;
        end
        check(done, {what, ": done"});
        check(!busy, {what, ": busy falls with done"});
        check(band == 6'(kept), $sformatf("%s: band %0d, expected %0d", what, band, kept));
        check(cal_error == error_expected, $sformatf("%s: cal_error %0d", what, cal_error));
        // Mid-code in every window up to a rail measurement; after a rail that
        // reaches the target, six windows between mid-code and that rail
        rail_index = -1;
        for (int i = 0; i < window_fines.size(); i++)
            if (rail_index < 0 && (kept == 0 || kept == BANDS - 1) && window_fines[i] == (kept == 0 ? 4095 : 0))
                rail_index = i;
        for (int i = 0; i < window_fines.size(); i++) begin
            if (rail_index < 0 || i < rail_index)
                check(window_fines[i] == 2048, $sformatf("%s: window %0d at fine word %0d", what, i,
                                                         window_fines[i]));
            else if (i > rail_index)
                check(kept == 0 ? window_fines[i] > 2048 : window_fines[i] < 2048,
                      $sformatf("%s: fine window %0d at word %0d", what, i, window_fines[i]));
        end
        if (rail_index >= 0 && !error_expected) begin
            check(window_fines.size() == rail_index + 7, $sformatf("%s: six fine windows after the rail", what));
            check(kept == 0 ? fine_word > 2048 : fine_word < 2048,
                  $sformatf("%s: word %0d between mid-code and the rail", what, fine_word));
        end else begin
            check(rail_index < 0 || rail_index == window_fines.size() - 1, {what, ": the rail window comes last"});
            check(fine_word == 12'd2048, {what, ": mid-code after the search"});
        end
        check(near(count_kept, table_counts[kept]),
              $sformatf("%s: count_kept %0d, table %.0f", what, count_kept, table_counts[kept]));
        check(near(count_below, table_counts[kept == 0 ? 0 : kept - 1]),
              $sformatf("%s: count_below %0d", what, count_below));
        check(near(count_above, table_counts[kept == BANDS - 1 ? kept : kept + 1]),
              $sformatf("%s: count_above %0d", what, count_above));
        check(window_gap_min >= 266, $sformatf("%s: windows %0d cycles apart", what, window_gap_min));

        @(negedge clk_ref);
        #0.1;
        check(!done && !busy && band == 6'(kept) && done_pulses == 1, {what, ": one done pulse, result held"});
    endtask

    task automatic search(input int kept, input bit error_expected, input string what);
        $display("%s", what);
        clear_records();
        pulse_start();
        finish_search(kept, error_expected, what);
    endtask

    initial begin
        linear_table(100.0, 7.0);
        #0.2 rst_n = 1'b0;
        rst_div_n = 1'b0;
        repeat (3) @(negedge clk_ref);
        #0.1;
        check(!busy && !done && !cal_error && !window_start && band == 6'd32 && fine_word == 12'd2048
              && count_kept == '0 && count_below == '0 && count_above == '0, "reset values");
        rst_n = 1'b1;
        rst_div_n = 1'b1;
        repeat (3) @(negedge clk_ref);
        #0.1;

        // b = 22 at 254, its neighbours at 247 and 261
        search(22, 1'b0, "middle of the range");
        check(window_bands.size() == 9, $sformatf("nine windows, found %0d", window_bands.size()));
        foreach (first_order[i])
            check(window_bands.size() > i && window_bands[i] == first_order[i],
                  $sformatf("window %0d of the successive approximation", i));

        // ss at N = 16: band 28 reads 252 and band 29 reads 257
        geometric_table(145.0, 1.02);
        search(29, 1'b0, "one count below band b + 1");
        check(window_bands.size() == 10 && window_bands[9] == 30, "far neighbour of b + 1 measured");

        linear_table(300.0, 8.0);
        search(0, 1'b1, "every band too fast, slow rail too fast");
        check(window_bands[$] == 0 && window_fines[$] == 4095, "slow rail measured at band 0");

        linear_table(270.0, 8.0);
        search(0, 1'b0, "bottom band rescued by the slow rail");

        linear_table(30.0, 3.0);
        search(63, 1'b1, "every band too slow, fast rail too slow");
        check(window_bands[$] == 63 && window_fines[$] == 0, "fast rail measured at band 63");

        linear_table(50.0, 3.0);
        search(63, 1'b0, "top band rescued by the fast rail");

        linear_table(60.0, 18.0);
        search(11, 1'b0, "wide band spacing");

        $display("restart in the middle of a search");
        linear_table(100.0, 7.0);
        clear_records();
        pulse_start();
        repeat (700) @(negedge clk_ref);
        #0.1;
        clear_records();
        pulse_start();
        check(cal_error == 1'b0 && band == 6'd32 && fine_word == 12'd2048, "restart begins at the top bit");
        finish_search(22, 1'b0, "restarted search");

        $display("restart as the counter reports an abandoned window");
        linear_table(300.0, 8.0);
        search(0, 1'b1, "cal_error set before the restart");
        linear_table(100.0, 7.0);
        clear_records();
        pulse_start();
        check(!cal_error, "start clears cal_error");
        @(posedge window_start);
        repeat (264) @(negedge clk_ref);
        #0.1;
        clear_records();
        pulse_start();
        check(count_valid, "abandoned count arrives with the restart's window_start");
        finish_search(22, 1'b0, "restart beside a stale count");

        $display("band_search_tb: %0d passed, %0d failed", passes, failures);
        if (failures != 0) $fatal(1, "band_search_tb failed");
        $finish;
    end

endmodule

// Band search driven from a stimulus file, for the comparison with the model
module band_search_replay;

    logic        clk_ref = 1'b1;
    logic        rst_n = 1'b1;
    logic        start = 1'b0;
    logic [11:0] count = '0;
    logic        count_valid = 1'b0;
    logic        window_start;
    logic [5:0]  band;
    logic [11:0] fine_word;
    logic        busy;
    logic        done;
    logic        cal_error;
    logic [11:0] count_kept;
    logic [11:0] count_below;
    logic [11:0] count_above;

    integer stimulus, log, fields, cycles;
    integer value_start, value_count, value_valid;
    string  stimulus_path, log_path;

    band_search dut (
        .clk_ref      (clk_ref),
        .rst_n        (rst_n),
        .start        (start),
        .count        (count),
        .count_valid  (count_valid),
        .window_start (window_start),
        .band         (band),
        .fine_word    (fine_word),
        .busy         (busy),
        .done         (done),
        .cal_error    (cal_error),
        .count_kept   (count_kept),
        .count_below  (count_below),
        .count_above  (count_above)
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
            fields = $fscanf(stimulus, "%d %d %d\n", value_start, value_count, value_valid);
            if (fields != 3) begin
                $fclose(log);
                $display("band_search_replay: %0d cycles", cycles);
                $finish;
            end
            start = value_start[0];
            count = 12'(value_count);
            count_valid = value_valid[0];
            @(negedge clk_ref);
            #0.1;
            $fdisplay(log, "%0d %0d %0d %0d %0d %0d %0d %0d %0d", window_start, band, fine_word, busy, done,
                      cal_error, count_kept, count_below, count_above);
            cycles++;
        end
    end

endmodule
