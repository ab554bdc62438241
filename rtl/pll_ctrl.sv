// ADPLL control logic
`timescale 1ns/1ps

module pll_ctrl #(
    parameter logic               ENABLE         = 1'b1,
    parameter logic               PRESET_START   = 1'b1,
    parameter logic               HOLD           = 1'b0,
    parameter logic               TRIM_ENABLE    = 1'b0,
    parameter logic [4:0]         RATIO          = 5'd16,
    parameter logic [5:0]         PRESET_BAND    = 6'd32,
    parameter logic [11:0]        PRESET_FINE    = 12'd2048,
    parameter logic signed [15:0] PRESET_DTARGET = -16'sd128,
    parameter logic [11:0]        KP             = 12'd53,
    parameter logic [15:0]        KI             = 16'd426,
    parameter logic [11:0]        SLOPE          = 12'd156,
    parameter logic [11:0]        BAND_STEP      = 12'd320,
    parameter logic [5:0]         PRESET_DUTY    = 6'd32,
    parameter int                 CAL_PHASE      = 10,
    parameter int                 CAL_SETTLE     = 4
) (
    input  logic        clk_ref,
    input  logic        div_clk,
    input  logic        clk_sd,
    input  logic        rst_n,
    input  logic [10:0] phase,
    input  logic [4:0]  turns_a,
    input  logic [4:0]  turns_b,
    input  logic        dcc_high,
    input  logic [3:0]  bus_addr,
    input  logic [15:0] bus_wdata,
    input  logic        bus_we,
    output logic [15:0] bus_rdata,
    output logic [5:0]  band,
    output logic [6:0]  fine,
    output logic [4:0]  ratio,
    output logic        stop_mask,
    output logic [5:0]  duty,
    output logic [5:0]  duty_line,
    output logic        dcc_az,
    output logic        lock,
    output logic        hold_out,
    output logic        lol,
    output logic        cal_error
);

    typedef enum logic [3:0] {
        IDLE      = 4'd0,
        LOAD      = 4'd1,
        SEARCH    = 4'd2,
        ACQUIRE   = 4'd3,
        CALIBRATE = 4'd4,
        TRIM      = 4'd5,
        TRACK     = 4'd6,
        FAILED    = 4'd7,
        DUTY      = 4'd8
    } sequence_state_t;

    // Acquisition ends after this many samples in a row within 8 codes, out of gear
    localparam logic [5:0]  SETTLED_SAMPLES = 6'd32;
    localparam logic [16:0] SETTLED_ERROR = 17'd128;

    logic rst_ref_n, rst_sd_n, rst_div_n;

    logic               enable, preset_start, open_loop, trim_enable;
    logic [5:0]         preset_band, preset_duty;
    logic [11:0]        preset_fine;
    logic signed [15:0] preset_dtarget;
    logic [11:0]        kp_nominal, slope_nominal, band_step;
    logic [15:0]        ki_nominal;

    sequence_state_t    sequence_state;
    logic               searched;
    logic [5:0]         band_word, band_word_next;
    logic [11:0]        fine_word, fine_word_next;
    logic [11:0]        load_word;
    logic               filter_load;
    logic signed [9:0]  d;
    logic               d_valid;
    logic               gear, error_small;
    logic [5:0]         settled_count;
    logic signed [16:0] acquire_error;
    logic [16:0]        error_magnitude;
    logic               settled_sample, move_now;

    logic [11:0] count;
    logic        count_valid;
    logic        search_window, lol_window;
    logic        search_start, search_done, search_error;

    // Status that no register shows yet
    // verilator lint_off UNUSEDSIGNAL
    logic        counter_busy, search_busy, cal_freeze;
    logic [9:0]  cal_ratio;
    logic [2:0]  cal_attempts;
    // verilator lint_on UNUSEDSIGNAL
    logic [5:0]  search_band;
    logic [11:0] search_word, count_kept, count_below, count_above, spacing;

    logic               cal_start, cal_busy, cal_done, cal_fault;
    logic signed [12:0] cal_offset;
    logic [11:0]        kp, slope;
    logic [15:0]        ki;

    logic               trim_on, trim_fast, withhold, trim_measured;
    logic signed [15:0] dtarget;
    logic [13:0]        dfull;

    logic        lock_enable, hold_armed, droop, floor_active, restore, pinned;
    logic [11:0] word_floor, restore_word;
    logic        recentre_enable, move, exhausted;
    logic [5:0]  move_band;
    logic [11:0] move_word;
    logic        lol_enable, lol_pulse, lol_seen;
    logic        slow_sample, duty_start, duty_busy, duty_done, duty_slow;

    // Release reset per clock domain
    reset_sync reset_ref (
        .clk        (clk_ref),
        .rst_n      (rst_n),
        .rst_sync_n (rst_ref_n)
    );

    reset_sync reset_sd (
        .clk        (clk_sd),
        .rst_n      (rst_n),
        .rst_sync_n (rst_sd_n)
    );

    reset_sync reset_div (
        .clk        (div_clk),
        .rst_n      (rst_n),
        .rst_sync_n (rst_div_n)
    );

    pll_regs #(
        .ENABLE         (ENABLE),
        .PRESET_START   (PRESET_START),
        .HOLD           (HOLD),
        .TRIM_ENABLE    (TRIM_ENABLE),
        .RATIO          (RATIO),
        .PRESET_BAND    (PRESET_BAND),
        .PRESET_FINE    (PRESET_FINE),
        .PRESET_DTARGET (PRESET_DTARGET),
        .KP             (KP),
        .KI             (KI),
        .SLOPE          (SLOPE),
        .BAND_STEP      (BAND_STEP),
        .PRESET_DUTY    (PRESET_DUTY)
    ) regs (
        .clk_ref              (clk_ref),
        .rst_n                (rst_ref_n),
        .bus_addr             (bus_addr),
        .bus_wdata            (bus_wdata),
        .bus_we               (bus_we),
        .bus_rdata            (bus_rdata),
        .enable               (enable),
        .preset_start         (preset_start),
        .hold                 (open_loop),
        .trim_enable          (trim_enable),
        .ratio                (ratio),
        .preset_band          (preset_band),
        .preset_fine          (preset_fine),
        .preset_dtarget       (preset_dtarget),
        .kp                   (kp_nominal),
        .ki                   (ki_nominal),
        .slope                (slope_nominal),
        .band_step            (band_step),
        .preset_duty          (preset_duty),
        .status_band          (band_word),
        .status_gear          (gear),
        .status_fine          (fine_word),
        .status_dtarget       (dtarget),
        .status_lock          (lock),
        .status_hold          (droop),
        .status_lol           (lol_seen),
        .status_cal_error     (cal_error),
        .status_gain_fault    (cal_fault),
        .status_trim_measured (trim_measured),
        .status_sequence      (sequence_state),
        .status_kp            (kp),
        .status_ki            (ki),
        .status_dfull         (dfull),
        .status_duty          (duty)
    );

    // Sequence: a preset start loads the registers and tracks; a cold start
    // searches the band, acquires from mid-code, calibrates the gains,
    // measures Ts/Tst and searches the duty code before lock may rise. Every
    // loop register runs on the falling edge of clk_ref, after the TDC capture.
    assign acquire_error = 17'($signed({d, 4'd0})) - 17'(dtarget);
    assign error_magnitude = acquire_error[16] ? 17'(-acquire_error) : acquire_error;
    assign settled_sample = d_valid && !withhold && !gear && error_magnitude <= SETTLED_ERROR;
    assign move_now = move && (sequence_state == ACQUIRE || sequence_state == TRIM || sequence_state == DUTY
                               || sequence_state == TRACK);

    always_ff @(negedge clk_ref or negedge rst_ref_n) begin
        if (!rst_ref_n) begin
            sequence_state <= IDLE;
            searched       <= 1'b0;
            band_word      <= PRESET_BAND;
            settled_count  <= '0;
            cal_error      <= 1'b0;
        end else if (!enable) begin
            sequence_state <= IDLE;
        end else begin
            case (sequence_state)
                IDLE: begin
                    cal_error      <= 1'b0;
                    searched       <= 1'b0;
                    if (preset_start) sequence_state <= LOAD;
                    else              sequence_state <= SEARCH;
                end
                LOAD: begin
                    band_word      <= preset_band;
                    sequence_state <= TRACK;
                end
                SEARCH: if (search_done) begin
                    band_word      <= search_band;
                    searched       <= 1'b1;
                    cal_error      <= search_error;
                    settled_count  <= '0;
                    if (search_error) sequence_state <= FAILED;
                    else              sequence_state <= ACQUIRE;
                end
                ACQUIRE: begin
                    if (move_now) band_word <= move_band;
                    if (settled_sample)                   settled_count <= settled_count + 6'd1;
                    else if (d_valid && !withhold)        settled_count <= '0;
                    if (cal_start) sequence_state <= CALIBRATE;
                end
                CALIBRATE: begin
                    if (cal_done && trim_enable) sequence_state <= TRIM;
                    else if (cal_done)           sequence_state <= DUTY;
                end
                TRIM: begin
                    if (move_now) band_word <= move_band;
                    if (trim_measured) sequence_state <= DUTY;
                end
                DUTY: begin
                    if (move_now) band_word <= move_band;
                    if (duty_done) sequence_state <= TRACK;
                end
                TRACK: begin
                    if (move_now) band_word <= move_band;
                    if (lol_pulse) sequence_state <= SEARCH;
                end
                FAILED: ;
                default: sequence_state <= IDLE;
            endcase
        end
    end

    assign search_start = enable && ((sequence_state == IDLE && !preset_start) || (sequence_state == TRACK && lol_pulse));
    assign cal_start = sequence_state == ACQUIRE && settled_count == SETTLED_SAMPLES - 6'd1 && settled_sample;

    // The word enters the filter as the preset, as the search's word (mid-code
    // unless the band search looked between mid-code and a far rail),
    // or corrected by a band move, in the crossing word of its band
    // A droop hold takes the word back to where it stood before the droop's
    // first samples moved it
    assign filter_load = sequence_state == LOAD || (sequence_state == SEARCH && search_done) || move_now
                       || (restore && sequence_state == TRACK);
    assign load_word = (sequence_state == LOAD) ? preset_fine
                     : move_now                 ? move_word
                     : restore                  ? restore_word
                     :                            search_word;
    assign band_word_next = (sequence_state == LOAD)                 ? preset_band
                          : (sequence_state == SEARCH && search_done) ? search_band
                          : move_now                                  ? move_band
                          :                                             band_word;

    tdc_decode decode (
        .clk_ref (clk_ref),
        .rst_n   (rst_ref_n),
        .phase   (phase),
        .turns_a (turns_a),
        .turns_b (turns_b),
        .d       (d),
        .d_valid (d_valid)
    );

    freq_count counter (
        .clk_ref      (clk_ref),
        .rst_n        (rst_ref_n),
        .div_clk      (div_clk),
        .rst_div_n    (rst_div_n),
        .window_start (search_window || lol_window),
        .count        (count),
        .count_valid  (count_valid),
        .busy         (counter_busy)
    );

    band_search #(
        .RESET_BAND (PRESET_BAND)
    ) search (
        .clk_ref      (clk_ref),
        .rst_n        (rst_ref_n),
        .start        (search_start),
        .count        (count),
        .count_valid  (count_valid),
        .window_start (search_window),
        .band         (search_band),
        .fine_word    (search_word),
        .busy         (search_busy),
        .done         (search_done),
        .cal_error    (search_error),
        .count_kept   (count_kept),
        .count_below  (count_below),
        .count_above  (count_above)
    );

    gain_cal #(
        .PHASE_CYCLES   (CAL_PHASE),
        .SETTLE_SAMPLES (CAL_SETTLE)
    ) calibration (
        .clk_ref       (clk_ref),
        .rst_n         (rst_ref_n),
        .start         (cal_start),
        .d             (d),
        .d_valid       (d_valid),
        .kp_nominal    (kp_nominal),
        .ki_nominal    (ki_nominal),
        .slope_nominal (slope_nominal),
        .busy          (cal_busy),
        .freeze        (cal_freeze),
        .word_offset   (cal_offset),
        .done          (cal_done),
        .kp            (kp),
        .ki            (ki),
        .ratio         (cal_ratio),
        .slope         (slope),
        .attempts      (cal_attempts),
        .fault         (cal_fault)
    );

    assign trim_on = trim_enable && (sequence_state == TRIM || sequence_state == DUTY || sequence_state == TRACK);
    assign trim_fast = sequence_state == TRIM;

    trim #(
        .RESET_DTARGET (PRESET_DTARGET)
    ) phase_trim (
        .clk_ref      (clk_ref),
        .rst_n        (rst_ref_n),
        .enable       (trim_on),
        .fast         (trim_fast),
        .load         (sequence_state == LOAD || (sequence_state == SEARCH && search_done)),
        .dtarget_load (preset_dtarget),
        .hold         (droop),
        .d            (d),
        .d_valid      (d_valid),
        .stop_mask    (stop_mask),
        .withhold     (withhold),
        .dtarget      (dtarget),
        .dfull        (dfull),
        .measured     (trim_measured)
    );

    assign lock_enable = sequence_state == TRACK && !cal_error;

    lock_detect lock_detector (
        .clk_ref  (clk_ref),
        .rst_n    (rst_ref_n),
        .enable   (lock_enable),
        .d        (d),
        .d_valid  (d_valid),
        .withhold (withhold),
        .dtarget  (dtarget),
        .lock     (lock)
    );

    // Hold stays armed from the first lock after a start, because a droop's
    // first cycles take lock down before hold has seen two of them
    always_ff @(negedge clk_ref or negedge rst_ref_n) begin
        if (!rst_ref_n)                                     hold_armed <= 1'b0;
        else if (!enable || sequence_state != TRACK)        hold_armed <= 1'b0;
        else if (lock && trim_measured)                     hold_armed <= 1'b1;
    end

    droop_hold hold_control (
        .clk_ref      (clk_ref),
        .rst_n        (rst_ref_n),
        .armed        (hold_armed),
        .d            (d),
        .d_valid      (d_valid),
        .withhold     (withhold),
        .fine_word    (fine_word_next),
        .dfull        (dfull),
        .slope        (slope),
        .e_small      (error_small),
        .shift_up     (move_now && move_band > band_word),
        .shift_down   (move_now && move_band < band_word),
        .band_step    (band_step),
        .dtarget      (dtarget),
        .hold         (droop),
        .restore      (restore),
        .restore_word (restore_word),
        .floor_active (floor_active),
        .word_floor   (word_floor),
        .pinned       (pinned),
        .slow_sample  (slow_sample)
    );

    assign hold_out = droop;
    assign recentre_enable = searched && (sequence_state == ACQUIRE || sequence_state == TRIM
                                          || sequence_state == DUTY || sequence_state == TRACK);

    recentre band_centre (
        .clk_ref   (clk_ref),
        .rst_n     (rst_ref_n),
        .enable    (recentre_enable),
        .hold      (droop),
        .fine_word (fine_word),
        .band      (band_word),
        .band_step (band_step),
        .move      (move),
        .band_next (move_band),
        .word_next (move_word),
        .exhausted (exhausted)
    );

    // One band spacing in counts, from the wider side of the kept band
    assign spacing = (count_above - count_kept > count_kept - count_below) ? count_above - count_kept
                                                                            : count_kept - count_below;
    assign lol_enable = searched && sequence_state == TRACK;

    lol_detect lol_monitor (
        .clk_ref      (clk_ref),
        .rst_n        (rst_ref_n),
        .enable       (lol_enable),
        .hold         (droop),
        .exhausted    (exhausted),
        .count        (count),
        .count_valid  (count_valid),
        .spacing      ((spacing == 12'd0) ? 12'd1 : spacing),
        .window_start (lol_window),
        .lol          (lol_pulse),
        .lol_seen     (lol_seen)
    );

    assign lol = lol_seen;

    loop_filter #(
        .RESET_FINE (PRESET_FINE)
    ) filter (
        .clk_ref        (clk_ref),
        .rst_n          (rst_ref_n),
        .d              (d),
        .d_valid        (d_valid),
        .dtarget        (dtarget),
        .kp             (kp),
        .ki             (ki),
        .run            ((sequence_state == ACQUIRE || sequence_state == TRIM || sequence_state == DUTY
                          || sequence_state == TRACK || sequence_state == FAILED) && !open_loop && !droop
                         && !pinned),
        .skip           (withhold),
        .load           (filter_load),
        .load_fine      (load_word),
        .offset_active  (cal_busy),
        .word_offset    (cal_offset),
        .floor_active   (floor_active),
        .word_floor     (word_floor),
        .fine_word      (fine_word),
        .fine_word_next (fine_word_next),
        .gear           (gear),
        .error_small    (error_small)
    );

    // The duty search starts on entering its state and its code tracks in
    // lock. Idle and a preset start set the preset code, which also stops a
    // search that a cleared enable cut short. Without the trim there is no
    // Ts/Tst for the slow test, so no decision is repeated.
    assign duty_start = sequence_state == DUTY && !duty_busy && !duty_done;
    assign duty_slow = slow_sample && trim_measured;

    duty_search #(
        .RESET_CODE (PRESET_DUTY)
    ) duty_control (
        .clk_ref   (clk_ref),
        .rst_n     (rst_ref_n),
        .start     (duty_start),
        .track     (sequence_state == TRACK),
        .load      (sequence_state == IDLE || sequence_state == LOAD),
        .load_code (preset_duty),
        .slow      (duty_slow),
        .hold      (droop),
        .dcc_high  (dcc_high),
        .duty      (duty),
        .dcc_az    (dcc_az),
        .busy      (duty_busy),
        .done      (duty_done)
    );

    // The oscillator's register bank takes the code as Gray lines
    duty_lines #(
        .RESET_CODE (PRESET_DUTY)
    ) duty_output (
        .clk_ref   (clk_ref),
        .rst_n     (rst_ref_n),
        .duty      (duty),
        .duty_line (duty_line)
    );

    // During the search the oscillator takes the search's band and word
    fine_sdm #(
        .RESET_BAND (PRESET_BAND),
        .RESET_FINE (PRESET_FINE)
    ) modulator (
        .clk_ref   (clk_ref),
        .rst_ref_n (rst_ref_n),
        .band_word ((sequence_state == SEARCH && !search_done) ? search_band : band_word_next),
        .fine_word ((sequence_state == SEARCH && !search_done) ? search_word : fine_word_next),
        .clk_sd    (clk_sd),
        .rst_sd_n  (rst_sd_n),
        .band      (band),
        .fine      (fine)
    );

endmodule
