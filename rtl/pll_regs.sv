// PLL control registers
`timescale 1ns/1ps

module pll_regs #(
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
    parameter logic [5:0]         PRESET_DUTY    = 6'd32
) (
    input  logic               clk_ref,
    input  logic               rst_n,
    input  logic [3:0]         bus_addr,
    input  logic [15:0]        bus_wdata,
    input  logic               bus_we,
    output logic [15:0]        bus_rdata,
    output logic               enable,
    output logic               preset_start,
    output logic               hold,
    output logic               trim_enable,
    output logic [4:0]         ratio,
    output logic [5:0]         preset_band,
    output logic [11:0]        preset_fine,
    output logic signed [15:0] preset_dtarget,
    output logic [11:0]        kp,
    output logic [15:0]        ki,
    output logic [11:0]        slope,
    output logic [11:0]        band_step,
    output logic [5:0]         preset_duty,
    input  logic [5:0]         status_band,
    input  logic               status_gear,
    input  logic [11:0]        status_fine,
    input  logic signed [15:0] status_dtarget,
    input  logic               status_lock,
    input  logic               status_hold,
    input  logic               status_lol,
    input  logic               status_cal_error,
    input  logic               status_gain_fault,
    input  logic               status_trim_measured,
    input  logic [3:0]         status_sequence,
    input  logic [11:0]        status_kp,
    input  logic [15:0]        status_ki,
    input  logic [13:0]        status_dfull,
    input  logic [5:0]         status_duty
);

    localparam logic [3:0] ADDR_CONTROL        = 4'h0;
    localparam logic [3:0] ADDR_PRESET_BAND    = 4'h1;
    localparam logic [3:0] ADDR_PRESET_FINE    = 4'h2;
    localparam logic [3:0] ADDR_PRESET_DTARGET = 4'h3;
    localparam logic [3:0] ADDR_KP             = 4'h4;
    localparam logic [3:0] ADDR_KI             = 4'h5;
    localparam logic [3:0] ADDR_SLOPE          = 4'h6;
    localparam logic [3:0] ADDR_BAND_STEP      = 4'h7;
    localparam logic [3:0] ADDR_STATUS_BAND    = 4'h8;
    localparam logic [3:0] ADDR_STATUS_FINE    = 4'h9;
    localparam logic [3:0] ADDR_STATUS_DTARGET = 4'ha;
    localparam logic [3:0] ADDR_STATUS         = 4'hb;
    localparam logic [3:0] ADDR_STATUS_KP      = 4'hc;
    localparam logic [3:0] ADDR_STATUS_KI      = 4'hd;
    localparam logic [3:0] ADDR_STATUS_DFULL   = 4'he;
    localparam logic [3:0] ADDR_PRESET_DUTY    = 4'hf;

    localparam logic [4:0] RATIO_MIN = 5'd8;
    localparam logic [4:0] RATIO_MAX = 5'd16;

    logic write_error;
    logic ratio_legal, code_legal;

    // A write out of range is refused whole and leaves a sticky error
    assign ratio_legal = bus_wdata[12:8] >= RATIO_MIN && bus_wdata[12:8] <= RATIO_MAX && bus_wdata[15:13] == 3'd0;
    assign code_legal = bus_wdata[15:6] == 10'd0;

    // Write
    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            enable         <= ENABLE;
            preset_start   <= PRESET_START;
            hold           <= HOLD;
            trim_enable    <= TRIM_ENABLE;
            ratio          <= (RATIO < RATIO_MIN) ? RATIO_MIN : (RATIO > RATIO_MAX) ? RATIO_MAX : RATIO;
            preset_band    <= PRESET_BAND;
            preset_fine    <= PRESET_FINE;
            preset_dtarget <= PRESET_DTARGET;
            preset_duty    <= PRESET_DUTY;
            kp             <= KP;
            ki             <= KI;
            slope          <= SLOPE;
            band_step      <= BAND_STEP;
            write_error    <= 1'b0;
        end else if (bus_we) begin
            case (bus_addr)
                ADDR_CONTROL: begin
                    if (ratio_legal) begin
                        enable       <= bus_wdata[0];
                        preset_start <= bus_wdata[1];
                        hold         <= bus_wdata[2];
                        trim_enable  <= bus_wdata[3];
                        ratio        <= bus_wdata[12:8];
                    end else begin
                        write_error <= 1'b1;
                    end
                end
                ADDR_PRESET_BAND: begin
                    if (code_legal) preset_band <= bus_wdata[5:0];
                    else            write_error <= 1'b1;
                end
                ADDR_PRESET_DUTY: begin
                    if (code_legal) preset_duty <= bus_wdata[5:0];
                    else            write_error <= 1'b1;
                end
                ADDR_PRESET_FINE:    preset_fine    <= bus_wdata[11:0];
                ADDR_PRESET_DTARGET: preset_dtarget <= bus_wdata;
                ADDR_KP:             kp             <= bus_wdata[11:0];
                ADDR_KI:             ki             <= bus_wdata;
                ADDR_SLOPE:          slope          <= bus_wdata[11:0];
                ADDR_BAND_STEP:      band_step      <= bus_wdata[11:0];
                ADDR_STATUS:         if (bus_wdata[15]) write_error <= 1'b0;
                default: ;
            endcase
        end
    end

    // Read
    always_comb begin
        case (bus_addr)
            ADDR_CONTROL:        bus_rdata = {3'd0, ratio, 4'd0, trim_enable, hold, preset_start, enable};
            ADDR_PRESET_BAND:    bus_rdata = {10'd0, preset_band};
            ADDR_PRESET_FINE:    bus_rdata = {4'd0, preset_fine};
            ADDR_PRESET_DTARGET: bus_rdata = preset_dtarget;
            ADDR_KP:             bus_rdata = {4'd0, kp};
            ADDR_KI:             bus_rdata = ki;
            ADDR_SLOPE:          bus_rdata = {4'd0, slope};
            ADDR_BAND_STEP:      bus_rdata = {4'd0, band_step};
            ADDR_STATUS_BAND:    bus_rdata = {7'd0, status_gear, 2'd0, status_band};
            ADDR_STATUS_FINE:    bus_rdata = {4'd0, status_fine};
            ADDR_STATUS_DTARGET: bus_rdata = status_dtarget;
            ADDR_STATUS:         bus_rdata = {write_error, status_trim_measured, status_duty, status_cal_error,
                                              status_lol, status_hold, status_lock, status_sequence};
            ADDR_STATUS_KP:      bus_rdata = {status_gain_fault, 3'd0, status_kp};
            ADDR_STATUS_KI:      bus_rdata = status_ki;
            ADDR_STATUS_DFULL:   bus_rdata = {2'd0, status_dfull};
            ADDR_PRESET_DUTY:    bus_rdata = {10'd0, preset_duty};
            default:             bus_rdata = 16'd0;
        endcase
    end

endmodule
