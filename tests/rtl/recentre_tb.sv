// Band re-centring testbench
`timescale 1ns/1ps

module recentre_tb;

    logic        clk_ref = 1'b1;
    logic        rst_n = 1'b1;
    logic        enable = 1'b0;
    logic        hold = 1'b0;
    logic [11:0] fine_word = 12'd2048;
    logic [5:0]  band = 6'd32;
    logic [11:0] band_step = 12'd260;
    logic        move;
    logic [5:0]  band_next;
    logic [11:0] word_next;
    logic        exhausted;

    int passes = 0;
    int failures = 0;
    int moves, first_move, last_move, cycles;
    int count, cycle;
    int stimulus, log;
    int value_enable, value_hold, value_word, value_band, value_step;
    string stimulus_path, log_path;

    recentre dut (
        .clk_ref   (clk_ref),
        .rst_n     (rst_n),
        .enable    (enable),
        .hold      (hold),
        .fine_word (fine_word),
        .band      (band),
        .band_step (band_step),
        .move      (move),
        .band_next (band_next),
        .word_next (word_next),
        .exhausted (exhausted)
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

    task automatic tick();
        @(negedge clk_ref);
        #0.2;
    endtask

    // Run for some cycles and note the moves, numbering cycles from one
    task automatic watch(input int total);
        moves = 0;
        first_move = 0;
        last_move = 0;
        for (int i = 1; i <= total; i++) begin
            tick();
            if (move) begin
                moves++;
                if (first_move == 0) first_move = i;
                last_move = i;
            end
        end
    endtask

    // Leave the outer eighth so that the count restarts
    task automatic centre();
        fine_word = 12'd2048;
        repeat (2) tick();
    endtask

    task automatic directed();
        $display("reset");
        tick();
        check(!move && !exhausted, "outputs low after reset");

        $display("slow rail");
        enable = 1'b1;
        fine_word = 12'd3700;
        watch(64);
        check(moves == 1 && first_move == 64, "move on the 64th cycle at the slow rail");
        check(band_next == 6'd31 && word_next == 12'd3440, "slow rail steps the band and the word down");
        tick();
        check(!move, "move lasts one cycle");
        watch(65);
        check(moves == 1 && first_move == 64, "count starts again after the cycle of the move");
        centre();

        $display("fast rail");
        fine_word = 12'd300;
        watch(64);
        check(moves == 1 && first_move == 64, "move on the 64th cycle at the fast rail");
        check(band_next == 6'd33 && word_next == 12'd560, "fast rail steps the band and the word up");
        centre();

        $display("edges of the outer eighth");
        fine_word = 12'd512;
        watch(100);
        check(moves == 0, "512 is inside");
        fine_word = 12'd511;
        watch(64);
        check(moves == 1, "511 is outside");
        centre();
        fine_word = 12'd3583;
        watch(100);
        check(moves == 0, "3583 is inside");
        fine_word = 12'd3584;
        watch(64);
        check(moves == 1 && band_next == 6'd31, "3584 is outside");
        centre();

        $display("interruptions");
        fine_word = 12'd3700;
        watch(63);
        fine_word = 12'd3000;
        tick();
        fine_word = 12'd3700;
        watch(63);
        check(moves == 0, "leaving the eighth restarts the count");
        watch(1);
        check(moves == 1, "64 cycles after coming back");
        centre();
        fine_word = 12'd3700;
        watch(40);
        hold = 1'b1;
        watch(100);
        check(moves == 0, "no move in hold");
        hold = 1'b0;
        watch(63);
        check(moves == 0, "hold restarts the count");
        watch(1);
        check(moves == 1, "64 cycles after the hold");
        centre();
        fine_word = 12'd300;
        watch(40);
        enable = 1'b0;
        watch(100);
        check(moves == 0, "no move while disabled");
        enable = 1'b1;
        watch(64);
        check(moves == 1 && first_move == 64, "64 cycles after enable");
        centre();
        fine_word = 12'd3700;
        watch(40);
        fine_word = 12'd300;
        watch(63);
        check(moves == 0, "a change of side restarts the count");
        watch(1);
        check(moves == 1 && band_next == 6'd33, "move toward the new side");
        centre();

        $display("limits");
        band = 6'd0;
        fine_word = 12'd3700;
        tick();
        check(exhausted, "slow rail at band 0 is exhausted");
        watch(200);
        check(moves == 0 && exhausted, "no move past band 0");
        fine_word = 12'd300;
        tick();
        check(!exhausted, "fast rail at band 0 can move");
        watch(63);
        check(moves == 1 && band_next == 6'd1, "band 0 steps up");
        band = 6'd63;
        tick();
        check(exhausted, "fast rail at band 63 is exhausted");
        watch(200);
        check(moves == 0, "no move past band 63");
        enable = 1'b0;
        tick();
        check(!exhausted, "exhausted only while enabled");
        enable = 1'b1;
        fine_word = 12'd3700;
        watch(64);
        check(moves == 1 && band_next == 6'd62 && !exhausted, "slow rail at band 63 steps down");
        centre();

        $display("word limits");
        band = 6'd20;
        band_step = 12'd4000;
        fine_word = 12'd3700;
        watch(64);
        check(moves == 1 && word_next == 12'd0, "word limited at zero");
        centre();
        fine_word = 12'd300;
        watch(64);
        check(moves == 1 && word_next == 12'hfff, "word limited at 4095");
        centre();

        $display("following the band");
        band = 6'd40;
        band_step = 12'd260;
        fine_word = 12'd3900;
        watch(64 * 5 + 4);
        check(moves == 5 && last_move == 64 + 65 * 4, "a lasting rail moves every 65 cycles");
        check(band_next == 6'd39 && word_next == 12'd3640, "each move from the band in use");
    endtask

    task automatic replay();
        stimulus = $fopen(stimulus_path, "r");
        if (!$value$plusargs("log=%s", log_path)) $fatal(1, "no +log file");
        log = $fopen(log_path, "w");
        if (stimulus == 0 || log == 0) $fatal(1, "cannot open the stimulus or the log");
        cycle = 0;
        forever begin
            count = $fscanf(stimulus, "%d %d %d %d %d\n", value_enable, value_hold, value_word, value_band,
                            value_step);
            if (count != 5) break;
            enable = value_enable[0];
            hold = value_hold[0];
            fine_word = 12'(value_word);
            band = 6'(value_band);
            band_step = 12'(value_step);
            tick();
            if (^{move, band_next, word_next, exhausted} === 1'bx) $fdisplay(log, "X");
            else $fdisplay(log, "%0d %0d %0d %0d", move, band_next, word_next, exhausted);
            cycle++;
        end
        $fclose(log);
        $display("recentre_tb: replayed %0d cycles", cycle);
    endtask

    initial begin
        if ($value$plusargs("stimulus=%s", stimulus_path)) begin
            replay();
            $finish;
        end
        directed();
        $display("recentre_tb: %0d passed, %0d failed", passes, failures);
        if (failures != 0) $fatal(1, "recentre_tb failed");
        $finish;
    end

endmodule
