// Preset start of the control logic against the model
`timescale 1ns/1ps

module model_start_tb;

    logic        clk_ref = 1'b0;
    logic        clk_sd = 1'b0;
    logic        rst_n = 1'b1;
    logic [10:0] phase = '0;
    logic [4:0]  turns_a = '0;
    logic [4:0]  turns_b = '0;
    logic [15:0] bus_rdata;
    logic [5:0]  band;
    logic [6:0]  fine;
    logic [4:0]  ratio;

    integer samples, log, count;
    integer value_phase, value_a, value_b;
    string  samples_path, log_path;
    logic   done = 1'b0;

    // Worked-corner words: Kp 53, Ki 428, Dtarget -155, preset word 2048
    pll_ctrl #(
        .PRESET_BAND    (6'd32),
        .PRESET_FINE    (12'd2048),
        .PRESET_DTARGET (-16'sd155),
        .RATIO          (5'd16),
        .KP             (12'd53),
        .KI             (16'd428)
    ) dut (
        .clk_ref   (clk_ref),
        .div_clk   (1'b0),
        .clk_sd    (clk_sd),
        .rst_n     (rst_n),
        .phase     (phase),
        .turns_a   (turns_a),
        .turns_b   (turns_b),
        .dcc_high  (1'b0),
        .bus_addr  (4'h9),
        .bus_wdata (16'd0),
        .bus_we    (1'b0),
        .bus_rdata (bus_rdata),
        .band      (band),
        .fine      (fine),
        .ratio     (ratio)
    );

    initial begin
        if (!$value$plusargs("samples=%s", samples_path)) $fatal(1, "no +samples file");
        if (!$value$plusargs("log=%s", log_path)) $fatal(1, "no +log file");
        samples = $fopen(samples_path, "r");
        log = $fopen(log_path, "w");
        if (samples == 0 || log == 0) $fatal(1, "cannot open the samples or the log");
    end

    // Reference rises at 2 ns, 6 ns and so on; reset releases before the first edge
    always #2 clk_ref = ~clk_ref;
    always #0.5 clk_sd = ~clk_sd;

    initial begin
        #0.1 rst_n = 1'b0;
        #0.9 rst_n = 1'b1;
    end

    // Present the sampled ring after each rising edge, as the TDC's samplers do
    always @(posedge clk_ref) begin
        #0.1;
        count = $fscanf(samples, "%d %d %d\n", value_phase, value_a, value_b);
        if (count != 3) begin
            done = 1'b1;
            $fclose(log);
            $finish;
        end
        phase = 11'(value_phase);
        turns_a = 5'(value_a);
        turns_b = 5'(value_b);
    end

    // Log the status fine word and gear after each falling edge
    always @(negedge clk_ref) begin
        #0.1;
        if (!done) $fdisplay(log, "%0d", bus_rdata[11:0]);
    end

endmodule
