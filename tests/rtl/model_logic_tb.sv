// Loop filter and modulator against the model
`timescale 1ns/1ps

module model_logic_tb;

    logic               clk_ref = 1'b1;
    logic               clk_sd = 1'b0;
    logic               rst_n = 1'b1;
    logic signed [9:0]  d = '0;
    logic               d_valid = 1'b0;
    logic signed [15:0] dtarget = '0;
    logic [11:0]        kp = '0;
    logic [15:0]        ki = '0;
    logic               run = 1'b0;
    logic               load = 1'b0;
    logic [11:0]        load_fine = '0;
    logic [5:0]         band_word = 6'd32;
    logic [11:0]        fine_word;
    logic [11:0]        fine_word_next;
    logic               gear;
    logic [5:0]         band;
    logic [6:0]         fine;

    integer stimulus, log, count, cycle;
    integer sd_period, sd_offset;
    integer value_d, value_valid, value_run, value_load, value_load_fine;
    integer value_kp, value_ki, value_dtarget, value_band;
    string  stimulus_path, log_path;
    logic   done = 1'b0;

    loop_filter #(
        .RESET_FINE (12'd2048)
    ) filter (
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

    fine_sdm #(
        .RESET_BAND (6'd32),
        .RESET_FINE (12'd2048)
    ) modulator (
        .clk_ref   (clk_ref),
        .rst_ref_n (rst_n),
        .band_word (band_word),
        .fine_word (fine_word_next),
        .clk_sd    (clk_sd),
        .rst_sd_n  (rst_n),
        .band      (band),
        .fine      (fine)
    );

    // Open the files named on the command line
    initial begin
        if (!$value$plusargs("stimulus=%s", stimulus_path)) $fatal(1, "no +stimulus file");
        if (!$value$plusargs("log=%s", log_path)) $fatal(1, "no +log file");
        if (!$value$plusargs("sd_period=%d", sd_period)) sd_period = 1003;
        if (!$value$plusargs("sd_offset=%d", sd_offset)) sd_offset = 137;
        stimulus = $fopen(stimulus_path, "r");
        log = $fopen(log_path, "w");
        if (stimulus == 0 || log == 0) $fatal(1, "cannot open the stimulus or the log");
    end

    // Reference clock, rising at every 4 ns
    always #2 clk_ref = ~clk_ref;

    // Modulator clock from picosecond settings
    initial begin
        #(sd_offset / 1000.0);
        forever begin
            clk_sd = 1'b1;
            #((sd_period / 2) / 1000.0);
            clk_sd = 1'b0;
            #((sd_period - sd_period / 2) / 1000.0);
        end
    end

    // Pulse reset before the first falling edge
    initial begin
        #0.001 rst_n = 1'b0;
        #0.002 rst_n = 1'b1;
    end

    // Apply one line of stimulus after every rising edge
    initial begin
        cycle = 0;
        forever begin
            @(posedge clk_ref);
            #0.001;
            count = $fscanf(stimulus, "%d %d %d %d %d %d %d %d %d\n", value_d, value_valid, value_run, value_load,
                            value_load_fine, value_kp, value_ki, value_dtarget, value_band);
            if (count != 9) begin
                done = 1'b1;
                $fclose(log);
                $display("model_logic_tb: %0d cycles", cycle);
                $finish;
            end
            d = 10'(value_d);
            d_valid = value_valid[0];
            run = value_run[0];
            load = value_load[0];
            load_fine = 12'(value_load_fine);
            kp = 12'(value_kp);
            ki = 16'(value_ki);
            dtarget = 16'(value_dtarget);
            band_word = 6'(value_band);
            cycle = cycle + 1;
        end
    end

    // Log the word and gear after each falling edge
    always @(negedge clk_ref) begin
        #0.001;
        if (!done) $fdisplay(log, "R %0d %0d", fine_word, gear);
    end

    // Log the pins after each modulator edge
    always @(posedge clk_sd) begin
        #0.001;
        if (!done && ^{band, fine} === 1'bx) $fdisplay(log, "X");
        else if (!done) $fdisplay(log, "S %0d %0d", band, fine);
    end

endmodule
