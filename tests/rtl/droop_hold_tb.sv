// Droop hold testbench
`timescale 1ns/1ps

module droop_hold_tb;

    logic               clk_ref = 1'b1;
    logic               rst_n = 1'b1;
    logic               armed = 1'b0;
    logic signed [9:0]  d = '0;
    logic               d_valid = 1'b0;
    logic               withhold = 1'b0;
    logic [11:0]        fine_word = 12'd2048;
    logic [13:0]        dfull = 14'd1920;
    logic [11:0]        slope = 12'd160;
    logic               e_small = 1'b0;
    logic               shift_up = 1'b0;
    logic               shift_down = 1'b0;
    logic [11:0]        band_step = 12'd0;
    logic signed [15:0] dtarget = -16'sd160;
    logic               hold;
    logic               floor_active;
    logic [11:0]        word_floor;
    logic               restore;
    logic [11:0]        restore_word;
    logic               pinned, slow_sample;

    int passes = 0;
    int failures = 0;
    int phase = 0;
    int high_cycles;
    int count, cycle;
    int stimulus, log;
    int value_armed, value_d, value_valid, value_withhold, value_word, value_dfull, value_slope, value_small;
    int value_up, value_down, value_step, value_target;
    string stimulus_path, log_path;

    droop_hold dut (
        .clk_ref      (clk_ref),
        .rst_n        (rst_n),
        .armed        (armed),
        .d            (d),
        .d_valid      (d_valid),
        .withhold     (withhold),
        .fine_word    (fine_word),
        .dfull        (dfull),
        .slope        (slope),
        .e_small      (e_small),
        .shift_up     (shift_up),
        .shift_down   (shift_down),
        .band_step    (band_step),
        .dtarget      (dtarget),
        .hold         (hold),
        .floor_active (floor_active),
        .word_floor   (word_floor),
        .restore      (restore),
        .restore_word (restore_word),
        .pinned       (pinned),
        .slow_sample  (slow_sample)
    );

    always #2 clk_ref = ~clk_ref;

    // Pulse reset before the first falling edge
    initial begin
        #0.5 rst_n = 1'b0;
        #0.5 rst_n = 1'b1;
    end

    task automatic check(input bit condition, input string what);
        if (condition) passes++;
        else begin
            failures++;
            if (failures <= 20) $display("FAIL %s at %0t", what, $time);
        end
    endtask

    // Present D one phase step on from the last and take one falling edge.
    // D stays within Ts/Tst (120 codes) of zero, as a wrap of Tin keeps it.
    task automatic advance(input int step, input bit valid = 1'b1, input bit skip = 1'b0);
        phase = phase + step;
        while (phase > 120) phase = phase - 240;
        while (phase < -120) phase = phase + 240;
        d = 10'(phase);
        d_valid = valid;
        withhold = skip;
        @(negedge clk_ref);
        #0.2;
        d_valid = 1'b0;
        withhold = 1'b0;
    endtask

    // A trim sample reads Ts/Tst and leaves the ring phase where it was
    task automatic trim_sample();
        d = 10'sd120;
        d_valid = 1'b1;
        withhold = 1'b1;
        @(negedge clk_ref);
        #0.2;
        d_valid = 1'b0;
        withhold = 1'b0;
    endtask

    task automatic settle(input int cycles);
        repeat (cycles) advance(0);
    endtask

    // Enter a hold with two slow steps, then keep it for the given cycles
    task automatic enter_hold(input int cycles);
        advance(30);
        advance(30);
        check(hold, "hold after two slow steps");
        repeat (cycles) advance(30);
    endtask

    task automatic directed();
        $display("reset and divider");
        @(negedge clk_ref);
        #0.2;
        check(!hold && !floor_active, "outputs low after reset");
        settle(20);
        check(dut.threshold == 19'sd230, "threshold 230/16 codes for Ts/Tst of 120");
        check(dut.floor_step == 12'd49, "W1 of 49/32 codes for Ts/Tst 120 and S 10");
        check(!hold, "no hold while not armed");

        $display("not armed");
        repeat (10) advance(30);
        check(!hold, "slow clock ignored while not armed");
        armed = 1'b1;
        @(negedge clk_ref);
        #0.2;
        check(dut.divide_count == 5'd18, "divider restarts when armed rises");
        settle(20);
        check(dut.floor_step == 12'd49, "W1 unchanged after the restart");

        $display("threshold");
        // Keep D clear of the stopless band below Ts/Tst through the ramps
        advance(-70);
        advance(-70);
        repeat (10) advance(14);
        check(!hold, "14 codes a cycle is below the threshold");
        settle(2);
        advance(15);
        check(!hold, "one step of 15 codes does not hold");
        advance(15);
        check(hold, "two steps of 15 codes hold");
        advance(15);
        check(hold, "hold stays while the steps stay slow");
        advance(0);
        check(hold, "hold stays up after the first normal step");
        repeat (6) advance(0);
        check(hold && dut.release_count == 3'd0, "a normal pair within eight edges of the rise leaves hold up");
        advance(0);
        repeat (3) advance(0);
        check(hold && !floor_active, "hold stays up for four cycles after the pair that ends it");
        advance(0);
        check(!hold && floor_active, "hold falls four cycles after that pair, with the floor");

        $display("direction and single steps");
        settle(40);
        repeat (20) advance(-40);
        check(!hold, "a fast clock never holds");
        settle(3);
        advance(20);
        advance(0);
        advance(20);
        advance(0);
        check(!hold, "slow steps apart do not hold");

        $display("word change");
        settle(40);
        fine_word = fine_word + 12'd512;
        advance(0);
        check(dut.droop_step == 19'sd0, "a new word explains no step before it reaches D");
        advance(0);
        check(dut.droop_step == 19'sd0, "nor on the next edge");
        advance(0);
        check(dut.droop_step == 19'sd0 - 19'sd160, "a rise of 16 codes three edges before explains 10 codes");
        advance(0);
        check(dut.droop_step == 19'sd0, "each change is taken out once");
        slope = 12'd256;
        fine_word = fine_word + 12'd1;
        repeat (3) advance(0);
        check(dut.droop_step == 19'sd0 - 19'sd1, "half a step rounds up");
        fine_word = fine_word - 12'd1;
        repeat (3) advance(0);
        check(dut.droop_step == 19'sd0, "minus half a step rounds up");
        slope = 12'd160;
        for (int index = 0; index < 7; index++) begin
            if (index < 4) fine_word = fine_word + 12'd512;
            advance((index >= 3) ? 20 : 0);
        end
        check(!hold, "the loop's own word change is subtracted when it reaches D");
        settle(3);
        for (int index = 0; index < 7; index++) begin
            if (index < 4) fine_word = fine_word - 12'd512;
            advance(10);
        end
        check(hold, "a falling word adds back the loop's correction");
        fine_word = 12'd2048;
        settle(40);
        check(!hold, "hold released");

        $display("wrap");
        phase = 110;
        advance(0);
        d = -10'sd110;
        #0.1;
        check(dut.delta == 18'sd320, "a wrap of Tin from 110 to -110 codes reads as a step of 20");
        d = 10'sd110;
        settle(2);
        advance(40);
        high_cycles = 0;
        repeat (40) begin
            advance(40);
            high_cycles += int'(hold);
        end
        check(high_cycles == 40, "hold stays through wraps of D");
        settle(40);

        $display("time-out");
        high_cycles = 0;
        repeat (520) begin
            advance(20);
            high_cycles += int'(hold);
        end
        check(high_cycles == 504, "hold lasts 500 cycles at most, and four more to release");
        check(!hold && dut.blocked, "no hold again while the steps stay slow");
        check(floor_active && pinned, "the word rests at the floor after a time-out");
        repeat (4) advance(20);
        check(!hold, "still blocked");
        advance(0);
        check(dut.blocked, "one normal step leaves the block");
        advance(20);
        advance(0);
        advance(0);
        check(!dut.blocked, "two normal steps in a row clear the block");
        check(pinned, "no hold while the word is pinned at the floor");
        repeat (510) advance(0);
        check(pinned && floor_active, "without a small error the word stays pinned for one more window");
        e_small = 1'b1;
        advance(0);
        e_small = 1'b0;
        check(!pinned && floor_active, "a small error after a window that did not lag frees the word");
        advance(20);
        advance(20);
        check(hold, "hold again after the block clears");
        settle(40);

        $display("withheld and invalid samples");
        advance(20);
        trim_sample();
        advance(20);
        advance(20);
        check(!hold, "a trim sample breaks the pair");
        advance(20);
        check(hold, "two slow steps after the gap hold");
        trim_sample();
        check(hold, "a trim sample keeps the hold");
        advance(20, 1'b0);
        advance(20);
        check(hold, "an invalid sample keeps the hold");
        advance(20);
        check(hold, "slow steps keep the hold after the gap");
        settle(40);

        $display("word floor");
        e_small = 1'b1;
        settle(20);
        e_small = 1'b0;
        check(!floor_active, "earlier floor ended");
        fine_word = 12'd2500;
        settle(2);
        enter_hold(10);
        advance(0);
        check(hold && !floor_active, "floor waits while the hold releases");
        repeat (4) begin
            advance(0);
            check(!floor_active, "floor low for four cycles");
        end
        advance(0);
        check(!hold && floor_active, "floor rises as the hold falls");
        check(word_floor == 12'd2451, "floor is the held word less W1");
        fine_word = 12'd2600;
        e_small = 1'b1;
        repeat (15) advance(0);
        e_small = 1'b0;
        advance(0);
        e_small = 1'b1;
        repeat (15) advance(0);
        check(floor_active, "a large error restarts the count");
        trim_sample();
        advance(0, 1'b0);
        check(floor_active && word_floor == 12'd2451, "skipped samples do not count");
        advance(0);
        check(!floor_active, "floor falls after 16 small errors");
        e_small = 1'b0;

        $display("hold during the floor delay");
        fine_word = 12'd2500;
        enter_hold(5);
        advance(0);
        advance(20);
        advance(20);
        check(hold && !floor_active, "a normal step between slow ones keeps the hold up");
        advance(0);
        advance(0);
        advance(20);
        advance(20);
        check(hold && !floor_active, "slow steps during the release keep the hold up");
        advance(0);
        advance(0);
        check(!hold && floor_active, "the release ends four cycles after it began");

        $display("armed falls");
        armed = 1'b0;
        advance(0);
        check(!floor_active && !hold, "floor and hold clear when disarmed");
        armed = 1'b1;
        settle(20);
        enter_hold(5);
        armed = 1'b0;
        advance(20);
        check(!hold, "hold clears when disarmed");
        repeat (6) advance(20);
        check(!hold && !floor_active, "nothing while disarmed");
        armed = 1'b1;
        settle(20);

        $display("floor after a time-out");
        fine_word = 12'd2500;
        settle(40);
        enter_hold(495);
        repeat (8) advance(20);
        check(hold && !restore, "no restore while the hold releases");
        advance(20);
        check(!hold && pinned && restore && restore_word == 12'd2451,
              "a time-out pins the word at the held word less W1");
        fine_word = 12'd2451;
        repeat (255) advance(20);
        check(pinned && !restore && word_floor == 12'd2451, "the floor stays for a window");
        advance(20);
        check(pinned && restore && restore_word == 12'd2445 && word_floor == 12'd2445,
              "a window that lagged moves the floor on by W1/8");
        fine_word = 12'd2445;
        band_step = 12'd300;
        shift_up = 1'b1;
        advance(20);
        shift_up = 1'b0;
        check(word_floor == 12'd2745, "a band up moves the floor with the word");
        shift_down = 1'b1;
        advance(20);
        shift_down = 1'b0;
        check(word_floor == 12'd2445, "a band down moves it back");
        e_small = 1'b1;
        repeat (253) advance(20);
        check(pinned && floor_active, "small errors do not end the floor while it lags");
        advance(0);
        check(pinned && restore && word_floor == 12'd2439, "the second window lagged too");
        repeat (256) advance(0);
        check(!pinned && floor_active && word_floor == 12'd2439, "a window that did not lag frees the loop");
        repeat (16) advance(0);
        check(!floor_active, "the floor falls after 16 small errors once free");
        e_small = 1'b0;
        settle(20);

        $display("divider");
        slope = 12'd40;
        advance(0);
        repeat (17) begin
            advance(0);
            check(dut.floor_step == 12'd49, "old W1 while dividing");
        end
        advance(0);
        check(dut.floor_step == 12'd196, "W1 of 196/32 codes for S of 2.5 codes");
        dfull = 14'd3200;
        slope = 12'd320;
        settle(20);
        check(dut.floor_step == 12'd40, "W1 for Ts/Tst 200 and S 20");
        slope = 12'd3;
        settle(20);
        check(dut.floor_step == 12'hfff, "W1 saturates");
        slope = 12'd0;
        settle(20);
        check(dut.floor_step == 12'hfff, "W1 saturates for a zero slope");
        fine_word = 12'd2500;
        enter_hold(7);
        advance(0);
        repeat (5) advance(0);
        check(floor_active && word_floor == 12'd0, "floor limited at zero");
    endtask

    task automatic replay();
        stimulus = $fopen(stimulus_path, "r");
        if (!$value$plusargs("log=%s", log_path)) $fatal(1, "no +log file");
        log = $fopen(log_path, "w");
        if (stimulus == 0 || log == 0) $fatal(1, "cannot open the stimulus or the log");
        cycle = 0;
        forever begin
            count = $fscanf(stimulus, "%d %d %d %d %d %d %d %d %d %d %d %d\n", value_armed, value_d,
                            value_valid, value_withhold, value_word, value_dfull, value_slope, value_small, value_up,
                            value_down, value_step, value_target);
            if (count != 12) break;
            armed = value_armed[0];
            d = 10'(value_d);
            d_valid = value_valid[0];
            withhold = value_withhold[0];
            fine_word = 12'(value_word);
            dfull = 14'(value_dfull);
            slope = 12'(value_slope);
            e_small = value_small[0];
            shift_up = value_up[0];
            shift_down = value_down[0];
            band_step = 12'(value_step);
            dtarget = 16'(value_target);
            @(negedge clk_ref);
            #0.2;
            if (^{hold, floor_active, word_floor, restore, restore_word, pinned, slow_sample} === 1'bx)
                $fdisplay(log, "X");
            else
                $fdisplay(log, "%0d %0d %0d %0d %0d %0d %0d", hold, floor_active, word_floor, restore, restore_word,
                          pinned, slow_sample);
            cycle++;
        end
        $fclose(log);
        $display("droop_hold_tb: replayed %0d cycles", cycle);
    endtask

    initial begin
        if ($value$plusargs("stimulus=%s", stimulus_path)) begin
            replay();
            $finish;
        end
        directed();
        $display("droop_hold_tb: %0d passed, %0d failed", passes, failures);
        if (failures != 0) $fatal(1, "droop_hold_tb failed");
        $finish;
    end

endmodule
