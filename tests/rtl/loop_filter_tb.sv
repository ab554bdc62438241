// Loop filter testbench
`timescale 1ns/1ps

module loop_filter_tb;

    localparam logic [26:0] INTEGRATOR_MAX = {12'hfff, 15'd0};

    logic               clk_ref = 1'b0;
    logic               rst_n = 1'b0;
    logic signed [9:0]  d = '0;
    logic               d_valid = 1'b0;
    logic signed [15:0] dtarget = '0;
    logic [11:0]        kp = 12'd84;
    logic [15:0]        ki = 16'd682;
    logic               run = 1'b0;
    logic               load = 1'b0;
    logic [11:0]        load_fine = 12'd2048;
    logic [11:0]        fine_word;
    logic [11:0]        fine_word_next;
    logic               gear;

    int passes = 0;
    int failures = 0;

    loop_filter #(
        .RESET_FINE (12'd1000)
    ) dut (
        .clk_ref        (clk_ref),
        .rst_n          (rst_n),
        .d              (d),
        .d_valid        (d_valid),
        .dtarget        (dtarget),
        .kp             (kp),
        .ki             (ki),
        .run            (run),
        .skip           (1'b0),
        .load           (load),
        .load_fine      (load_fine),
        .offset_active  (1'b0),
        .word_offset    (13'sd0),
        .floor_active   (1'b0),
        .word_floor     (12'd0),
        .fine_word      (fine_word),
        .fine_word_next (fine_word_next),
        .gear           (gear),
        .error_small    ()
    );

    always #2 clk_ref = ~clk_ref;

    task automatic check(input bit condition, input string what);
        if (condition) passes++;
        else begin
            failures++;
            if (failures <= 20) $display("FAIL %s at %0t", what, $time);
        end
    endtask

    // Present one sample for one reference cycle
    task automatic sample(input int value, input bit valid = 1'b1);
        logic [11:0] announced;
        d = 10'(value);
        d_valid = valid;
        @(negedge clk_ref);
        announced = fine_word_next;
        #0.2;
        check(fine_word == announced, "next word matches the registered word");
        @(posedge clk_ref);
        #0.2;
        d_valid = 1'b0;
    endtask

    task automatic preset(input logic [11:0] word);
        load_fine = word;
        load = 1'b1;
        @(posedge clk_ref);
        #0.2 load = 1'b0;
        check(fine_word == word && dut.integrator == {word, 15'd0} && !gear, "preset load");
    endtask

    logic [26:0] integrator_before;

    initial begin
        repeat (2) @(posedge clk_ref);
        #0.2;
        check(fine_word == 12'd1000, "reset value");
        rst_n = 1'b1;
        run = 1'b1;

        $display("sign and size of one step");
        preset(12'd2048);
        sample(4);
        check(fine_word == 12'd2006, $sformatf("e = +4 gives %0d, expected 2006", fine_word));
        check(dut.integrator == {12'd2048, 15'd0} - 27'd43648, "integrator step for e = +4");
        preset(12'd2048);
        sample(-4);
        check(fine_word == 12'd2090, $sformatf("e = -4 gives %0d, expected 2090", fine_word));

        $display("fractional Dtarget");
        dtarget = -16'sd120;
        preset(12'd2048);
        sample(-8);
        check(fine_word == 12'd2053, $sformatf("e = -0.5 gives %0d, expected 2053", fine_word));
        dtarget = -16'sd128;
        preset(12'd2048);
        repeat (5) sample(-8);
        check(fine_word == 12'd2048 && dut.integrator == {12'd2048, 15'd0}, "zero error holds");

        $display("Dtarget limited to 160 codes");
        dtarget = 16'sd30000;
        preset(12'd2048);
        sample(0);
        check(fine_word == 12'd3727, $sformatf("e = -159.94 gives %0d, expected 3727", fine_word));
        dtarget = '0;
        preset(12'd2048);

        $display("invalid samples and hold");
        preset(12'd2048);
        sample(100, 1'b0);
        check(fine_word == 12'd2048, "invalid sample ignored");
        run = 1'b0;
        sample(100);
        check(fine_word == 12'd2048 && !gear, "hold freezes the filter");
        run = 1'b1;

        $display("saturation at the top");
        preset(12'd3900);
        repeat (200) sample(-300);
        check(fine_word == 12'hfff, "fine word at 127 31/32");
        check(dut.integrator == INTEGRATOR_MAX, "integrator held at the top");
        sample(0);
        check(fine_word == 12'hfff, "no wind-up above the top");
        sample(8);
        check(fine_word < 12'hfff, "leaves the top at once");

        $display("saturation at the bottom");
        preset(12'd100);
        repeat (200) sample(300);
        check(fine_word == 12'd0 && dut.integrator == '0, "fine word and integrator at zero");
        sample(0);
        check(fine_word == 12'd0, "no wind-up below zero");
        sample(-8);
        check(fine_word > 12'd0, "leaves zero at once");

        $display("gear");
        preset(12'd2048);
        sample(20);
        sample(5);
        sample(20);
        check(!gear, "one large error keeps tracking gains");
        sample(-20);
        check(gear, "two large errors shift up");
        integrator_before = dut.integrator;
        sample(4);
        check(int'(dut.integrator) == int'(integrator_before) - 2 * 43648, "integral gain doubled");
        check(int'(fine_word) == (int'(integrator_before) - 2752512 + 16384) / 32768, "proportional gain doubled");
        repeat (30) sample(8);
        check(gear, "31 small errors keep the gear");
        sample(12);
        repeat (31) sample(-8);
        check(gear, "a medium error restarts the count");
        sample(0);
        check(!gear, "32 small errors shift down");
        integrator_before = dut.integrator;
        sample(4);
        check(int'(dut.integrator) == int'(integrator_before) - 43648, "tracking gain again");

        $display("loop_filter_tb: %0d passed, %0d failed", passes, failures);
        if (failures != 0) $fatal(1, "loop_filter_tb failed");
        $finish;
    end

endmodule
