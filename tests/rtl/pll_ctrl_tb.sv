// Control logic top-level testbench
`timescale 1ns/1ps

module pll_ctrl_tb;

    localparam logic [5:0]         PRESET_BAND = 6'd37;
    localparam logic [11:0]        PRESET_FINE = 12'd2064;
    localparam logic signed [15:0] PRESET_DTARGET = -16'sd128;
    localparam logic [4:0]         RATIO = 5'd12;

    logic        clk_ref = 1'b0;
    logic        clk_sd = 1'b0;
    logic        rst_n;
    logic [10:0] phase = 11'h2aa;
    logic [4:0]  turns_a = 5'd3;
    logic [4:0]  turns_b = 5'd9;
    logic [3:0]  bus_addr = '0;
    logic [15:0] bus_wdata = '0;
    logic        bus_we = 1'b0;
    logic [15:0] bus_rdata;
    logic [5:0]  band;
    logic [6:0]  fine;
    logic [4:0]  ratio;

    int passes = 0;
    int failures = 0;

    pll_ctrl #(
        .PRESET_BAND    (PRESET_BAND),
        .PRESET_FINE    (PRESET_FINE),
        .PRESET_DTARGET (PRESET_DTARGET),
        .RATIO          (RATIO)
    ) dut (
        .clk_ref   (clk_ref),
        .div_clk   (1'b0),
        .clk_sd    (clk_sd),
        .rst_n     (rst_n),
        .phase     (phase),
        .turns_a   (turns_a),
        .turns_b   (turns_b),
        .dcc_high  (1'b0),
        .bus_addr  (bus_addr),
        .bus_wdata (bus_wdata),
        .bus_we    (bus_we),
        .bus_rdata (bus_rdata),
        .band      (band),
        .fine      (fine),
        .ratio     (ratio)
    );

    always #2 clk_ref = ~clk_ref;
    always #0.5 clk_sd = ~clk_sd;

    task automatic check(input bit condition, input string what);
        if (condition) passes++;
        else begin
            failures++;
            if (failures <= 20) $display("FAIL %s at %0t", what, $time);
        end
    endtask

    task automatic write(input logic [3:0] address, input logic [15:0] value);
        @(negedge clk_ref);
        bus_addr = address;
        bus_wdata = value;
        bus_we = 1'b1;
        @(negedge clk_ref);
        bus_we = 1'b0;
    endtask

    task automatic read(input logic [3:0] address, output logic [15:0] value);
        @(negedge clk_ref);
        bus_addr = address;
        #0.1 value = bus_rdata;
    endtask

    task automatic expect_register(input logic [3:0] address, input logic [15:0] expected, input string name);
        logic [15:0] value;
        read(address, value);
        check(value === expected, $sformatf("%s reads %h, expected %h", name, value, expected));
    endtask

    logic [15:0] value, first_fine;
    int total_fine;

    initial begin
        #0.1 rst_n = 1'b0;
        #20 rst_n = 1'b1;

        $display("reset values");
        expect_register(4'h0, {3'd0, RATIO, 4'd0, 4'b0011}, "control");
        expect_register(4'h1, 16'(PRESET_BAND), "preset band");
        expect_register(4'h2, 16'(PRESET_FINE), "preset fine");
        expect_register(4'h3, PRESET_DTARGET, "preset Dtarget");
        expect_register(4'h4, 16'd53, "Kp");
        expect_register(4'h5, 16'd426, "Ki");
        expect_register(4'h8, 16'(PRESET_BAND), "status band");
        expect_register(4'ha, PRESET_DTARGET, "status Dtarget");
        expect_register(4'h6, 16'd156, "nominal slope");
        expect_register(4'h7, 16'd320, "band step");
        expect_register(4'hf, 16'd32, "preset duty");
        expect_register(4'hc, 16'd53, "calibrated Kp without a fault");
        read(4'hb, value);
        check(value[13:8] == 6'd32 && value[3:0] == 4'd6, $sformatf("status %h: duty 32, tracking", value));
        check(ratio == RATIO && band == PRESET_BAND, "ratio and band outputs");

        $display("constant phase with Dtarget -8 lowers the fine word");
        read(4'h9, first_fine);
        repeat (50) @(posedge clk_ref);
        read(4'h9, value);
        $display("  fine word %0d/32 -> %0d/32", first_fine, value);
        check(value < first_fine - 12'd64, "fine word falls");

        $display("open-loop hold");
        write(4'h0, {3'd0, RATIO, 4'd0, 4'b0111});
        read(4'h9, first_fine);
        repeat (20) @(posedge clk_ref);
        read(4'h9, value);
        check(value == first_fine, "hold freezes the word");
        total_fine = 0;
        repeat (1024) begin
            @(negedge clk_sd);
            total_fine += int'(fine);
        end
        $display("  DCO code mean %.4f for word %.4f", total_fine / 1024.0, value / 32.0);
        check(total_fine >= int'(value) * 32 - 2 && total_fine <= int'(value) * 32 + 2,
              "DCO code averages to the word");

        $display("writes out of range are refused");
        read(4'hb, value);
        check(value[15] == 1'b0, "no write error after reset");
        write(4'h0, {3'd0, 5'd20, 4'd0, 4'b0111});
        check(ratio == RATIO, "N of 20 refused");
        read(4'hb, value);
        check(value[15] == 1'b1, "N of 20 sets the write error");
        write(4'h0, {3'd0, 5'd3, 4'd0, 4'b0111});
        check(ratio == RATIO, "N of 3 refused");
        write(4'h1, 16'd64);
        expect_register(4'h1, 16'(PRESET_BAND), "band 64 refused");
        write(4'hb, 16'h8000);
        read(4'hb, value);
        check(value[15] == 1'b0, "write error cleared");
        write(4'h1, 16'd70);
        read(4'hb, value);
        check(value[15] == 1'b1, "band 70 sets the write error");
        write(4'hb, 16'h8000);
        write(4'hf, 16'd64);
        expect_register(4'hf, 16'd32, "duty 64 refused");
        read(4'hb, value);
        check(value[15] == 1'b1, "duty 64 sets the write error");
        write(4'hb, 16'h8000);
        write(4'h0, {3'd0, 5'd16, 4'd0, 4'b0111});
        check(ratio == 5'd16, "N of 16 taken");
        write(4'h0, {3'd0, 5'd8, 4'd0, 4'b0111});
        check(ratio == 5'd8, "N of 8 taken");
        read(4'hb, value);
        check(value[15] == 1'b0, "legal writes leave no error");

        $display("new presets through the bus");
        write(4'h0, {3'd0, 5'd9, 4'd0, 4'b0010});
        write(4'h1, 16'd12);
        write(4'h2, 16'd1000);
        write(4'h3, 16'sd160);
        write(4'h4, 16'd100);
        write(4'h5, 16'd900);
        write(4'hf, 16'd20);
        expect_register(4'hf, 16'd20, "preset duty written");
        expect_register(4'h4, 16'd100, "Kp written");
        expect_register(4'h5, 16'd900, "Ki written");
        write(4'h0, {3'd0, 5'd9, 4'd0, 4'b1011});
        expect_register(4'h0, {3'd0, 5'd9, 4'd0, 4'b1011}, "control written");
        repeat (3) @(posedge clk_ref);
        expect_register(4'h8, 16'd12, "band loaded");
        expect_register(4'ha, 16'sd160, "Dtarget loaded");
        read(4'hb, value);
        check(value[13:8] == 6'd20, $sformatf("duty 20 loaded, status %h", value));
        repeat (4) @(posedge clk_sd);
        check(band == 6'd12, "band output follows");
        read(4'h9, first_fine);
        repeat (50) @(posedge clk_ref);
        read(4'h9, value);
        $display("  Dtarget +10: fine word %0d/32 -> %0d/32", first_fine, value);
        check(value > first_fine + 12'd64, "fine word rises");

        $display("pll_ctrl_tb: %0d passed, %0d failed", passes, failures);
        if (failures != 0) $fatal(1, "pll_ctrl_tb failed");
        $finish;
    end

endmodule
