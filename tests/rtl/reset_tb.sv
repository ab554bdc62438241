// Reset test for unknown outputs
`timescale 1ns/1ps

module reset_tb;

    localparam logic [5:0]  PRESET_BAND = 6'd41;
    localparam logic [11:0] PRESET_FINE = 12'd1850;
    localparam logic [4:0]  RATIO = 5'd13;

    logic        clk_ref = 1'b0;
    logic        clk_sd = 1'b0;
    logic        div_clk = 1'b0;
    logic        rst_n;
    logic [10:0] phase = '0;
    logic [4:0]  turns_a = '0;
    logic [4:0]  turns_b = '0;
    logic [3:0]  bus_addr = '0;
    logic [15:0] bus_wdata = '0;
    logic        bus_we = 1'b0;
    logic [15:0] bus_rdata;
    logic [5:0]  band;
    logic [6:0]  fine;
    logic [4:0]  ratio;
    logic        stop_mask, lock, hold, lol, cal_error;
    logic [5:0]  duty, duty_line;
    logic        dcc_az;
    logic        dcc_high = 1'b0;

    int passes = 0;
    int failures = 0;
    int seed = 5;
    int position = 0;
    bit sd_running = 1'b0;

    pll_ctrl #(
        .PRESET_BAND (PRESET_BAND),
        .PRESET_FINE (PRESET_FINE),
        .RATIO       (RATIO)
    ) dut (
        .clk_ref   (clk_ref),
        .div_clk   (div_clk),
        .clk_sd    (clk_sd),
        .rst_n     (rst_n),
        .phase     (phase),
        .turns_a   (turns_a),
        .turns_b   (turns_b),
        .dcc_high  (dcc_high),
        .bus_addr  (bus_addr),
        .bus_wdata (bus_wdata),
        .bus_we    (bus_we),
        .bus_rdata (bus_rdata),
        .band      (band),
        .fine      (fine),
        .ratio     (ratio),
        .stop_mask (stop_mask),
        .duty      (duty),
        .duty_line (duty_line),
        .dcc_az    (dcc_az),
        .lock      (lock),
        .hold_out  (hold),
        .lol       (lol),
        .cal_error (cal_error)
    );

    always #2 clk_ref = ~clk_ref;
    always #0.53 if (sd_running) clk_sd = ~clk_sd;
    always #0.33 div_clk = ~div_clk;
    always #1.37 dcc_high = ~dcc_high;

    task automatic check(input bit condition, input string what);
        if (condition) passes++;
        else begin
            failures++;
            if (failures <= 20) $display("FAIL %s at %0t", what, $time);
        end
    endtask

    function automatic logic [4:0] to_gray(int count);
        logic [4:0] binary;
        binary = 5'(count);
        return binary ^ (binary >> 1);
    endfunction

    // Drive a moving ring phase after every reference edge
    always @(posedge clk_ref) begin
        int state;
        logic [10:0] level;
        #0.2;
        position = position + int'($urandom(seed) % 41) - 20;
        state = ((position % 22) + 22) % 22;
        for (int i = 0; i < 11; i++) level[i] = (state <= 11) ? (i < state) : !(i < state - 11);
        phase = level ^ 11'h2aa;
        turns_a = to_gray((position + 2200 - 1) / 22 + 3);
        turns_b = to_gray((position + 2200 - 13) / 22 + 9);
    end

    // Read every register in turn
    always @(negedge clk_ref) bus_addr = bus_addr + 4'd1;

    bit checking = 1'b0;
    bit in_reset = 1'b0;

    // Outputs with an x or z bit, in the order of output_name
    localparam int OUTPUT_COUNT = 12;
    logic [OUTPUT_COUNT-1:0] unknown_now;
    logic [OUTPUT_COUNT-1:0] unknown_seen = '0;

    assign unknown_now = {$isunknown(bus_rdata), $isunknown(band), $isunknown(fine), $isunknown(ratio),
                          $isunknown(stop_mask), $isunknown(duty), $isunknown(duty_line), $isunknown(dcc_az),
                          $isunknown(lock), $isunknown(hold), $isunknown(lol), $isunknown(cal_error)};

    function automatic string output_name(int index);
        case (index)
            11: return "bus_rdata";
            10: return "band";
            9: return "fine";
            8: return "ratio";
            7: return "stop_mask";
            6: return "duty";
            5: return "duty_line";
            4: return "dcc_az";
            3: return "lock";
            2: return "hold_out";
            1: return "lol";
            default: return "cal_error";
        endcase
    endfunction

    always #0.1 begin
        if (checking) begin
            unknown_seen = unknown_seen | unknown_now;
            check((^{band, fine, ratio, bus_rdata, stop_mask, duty, duty_line, dcc_az, lock, hold, lol, cal_error})
                  !== 1'bx,
                  $sformatf("unknown output band %b fine %b ratio %b rdata %b duty %b status %b", band, fine,
                            ratio, bus_rdata, duty, {stop_mask, dcc_az, lock, hold, lol, cal_error}));
            if (in_reset)
                check(band == PRESET_BAND && fine == PRESET_FINE[11:5] && ratio == RATIO && duty == 6'd32
                      && duty_line == 6'b110000 && !dcc_az,
                      "reset values during reset");
        end
    end

    initial begin
        $display("power-up reset with clk_sd stopped");
        #0.1 rst_n = 1'b0;
        #0.1 checking = 1'b1;
        in_reset = 1'b1;
        #10 sd_running = 1'b1;
        #20 rst_n = 1'b1;
        in_reset = 1'b0;

        #1500;
        $display("reset asserted between clock edges");
        #0.37 rst_n = 1'b0;
        #0.2 in_reset = 1'b1;
        #20 in_reset = 1'b0;
        rst_n = 1'b1;
        #1500;

        // Name every output that was ever unknown, then the count
        for (int index = OUTPUT_COUNT - 1; index >= 0; index--)
            if (unknown_seen[index]) $display("unknown output %s", output_name(index));
        $display("reset_tb: %0d of %0d outputs unknown", $countones(unknown_seen), OUTPUT_COUNT);
        $display("reset_tb: %0d passed, %0d failed", passes, failures);
        if (failures != 0) $fatal(1, "reset_tb failed");
        $finish;
    end

endmodule
