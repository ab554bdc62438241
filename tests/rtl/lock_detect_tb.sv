// Lock detector testbench
`timescale 1ns/1ps

module lock_detect_tb;

    logic               clk_ref = 1'b1;
    logic               rst_n = 1'b1;
    logic               enable = 1'b0;
    logic signed [9:0]  d = '0;
    logic               d_valid = 1'b0;
    logic               withhold = 1'b0;
    logic signed [15:0] dtarget = '0;
    logic               lock;

    int passes = 0;
    int failures = 0;

    lock_detect dut (
        .clk_ref  (clk_ref),
        .rst_n    (rst_n),
        .enable   (enable),
        .d        (d),
        .d_valid  (d_valid),
        .withhold (withhold),
        .dtarget  (dtarget),
        .lock     (lock)
    );

    always #2 clk_ref = ~clk_ref;

    task automatic check(input bit condition, input string what);
        if (condition) passes++;
        else begin
            failures++;
            if (failures <= 20) $display("FAIL %s at %0t", what, $time);
        end
    endtask

    // Present one sample for the next falling edge
    task automatic sample(input int value, input bit valid = 1'b1, input bit skip = 1'b0);
        d = 10'(value);
        d_valid = valid;
        withhold = skip;
        @(negedge clk_ref);
        #0.2;
        d_valid = 1'b0;
        withhold = 1'b0;
    endtask

    // Set Dtarget and let the copy take it
    task automatic target(input logic signed [15:0] value);
        dtarget = value;
        sample(0, 1'b0);
    endtask

    // Lock from scratch with a calm D, checking the 64th sample exactly
    task automatic acquire(input int value);
        repeat (63) sample(value);
        check(!lock, $sformatf("no lock after 63 samples of %0d", value));
        sample(value);
        check(lock, $sformatf("lock on the 64th sample of %0d", value));
    endtask

    initial begin
        #0.1 rst_n = 1'b0;
        #0.4 rst_n = 1'b1;
        check(lock === 1'b0, "reset value");

        $display("lock after 64 calm samples");
        enable = 1'b1;
        target(-16'sd155);
        acquire(-10);
        repeat (100) sample(-9);
        check(lock, "lock held");

        $display("window edges while counting");
        target(-16'sd64);
        sample(100);
        check(!lock, "drop before counting");
        repeat (30) sample(0);
        repeat (33) sample(-8);
        check(!lock, "e of +64 and -64 count, 63 so far");
        sample(0);
        check(lock, "64th at the window edge");
        target(-16'sd65);
        sample(20);
        check(!lock, "drop");
        repeat (40) sample(-8);
        sample(0);
        repeat (63) sample(-8);
        check(!lock, "e of 65 restarts the count");
        sample(-8);
        check(lock, "64 after the restart");

        $display("invalid and withheld samples");
        target(-16'sd155);
        sample(100);
        check(!lock, "drop");
        repeat (40) sample(-10);
        repeat (5) sample(300, 1'b0);
        repeat (5) sample(-300, 1'b1, 1'b1);
        repeat (23) sample(-10);
        check(!lock, "skipped samples do not count");
        sample(-10);
        check(lock, "skipped samples do not break the count");
        sample(200, 1'b0);
        sample(200, 1'b1, 1'b1);
        check(lock, "skipped samples do not drop lock");

        $display("drop threshold of 3/4 |Dtarget|");
        target(-16'sd256);
        sample(100);
        acquire(-16);
        sample(-4);
        sample(-28);
        check(lock, "e of +192 and -192 keep lock");
        target(-16'sd257);
        sample(-4);
        check(!lock, "e of 193 over a threshold of 192 drops lock");

        $display("threshold floor of 4 codes");
        target(-16'sd64);
        acquire(-4);
        sample(0);
        check(lock, "e of 64 keeps lock");
        target(-16'sd65);
        sample(-4);
        check(lock, "e of 1");
        sample(0);
        check(!lock, "e of 65 over the floor drops lock");

        $display("positive Dtarget");
        target(16'sd160);
        acquire(10);
        sample(17);
        sample(3);
        check(lock, "e of 112 and -112 keep lock");
        sample(18);
        check(!lock, "e of 128 over 120 drops lock");

        $display("limited Dtarget");
        target(16'sd3000);
        acquire(160);
        sample(279);
        check(lock, "e of 1905 under 1919");
        sample(280);
        check(!lock, "e of 1921 over the limited threshold of 1919");

        $display("Dtarget taken one sample late");
        target(-16'sd256);
        acquire(-16);
        dtarget = 16'sd256;
        sample(-16);
        check(lock, "first sample against the old Dtarget");
        sample(-16);
        check(!lock, "second sample against the new Dtarget");

        $display("enable");
        target(-16'sd155);
        acquire(-10);
        enable = 1'b0;
        sample(-10, 1'b0);
        check(!lock, "lock falls with enable at the next edge");
        repeat (10) sample(-10);
        check(!lock, "no lock while disabled");
        enable = 1'b1;
        repeat (30) sample(-10);
        enable = 1'b0;
        sample(-10);
        enable = 1'b1;
        repeat (63) sample(-10);
        check(!lock, "enable low restarts the count");
        sample(-10);
        check(lock, "64 after enable");

        $display("extreme D");
        target(-16'sd2559);
        sample(511);
        check(!lock, "D of 511");
        target(16'sd2559);
        acquire(160);
        sample(-512);
        check(!lock, "D of -512");

        $display("reset");
        target(-16'sd155);
        acquire(-10);
        #0.5 rst_n = 1'b0;
        #0.1 check(!lock, "reset clears lock at once");
        rst_n = 1'b1;

        $display("lock_detect_tb: %0d passed, %0d failed", passes, failures);
        if (failures != 0) $fatal(1, "lock_detect_tb failed");
        $finish;
    end

endmodule
