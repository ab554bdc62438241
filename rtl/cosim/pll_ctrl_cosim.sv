// Control logic wrapper for ngspice d_cosim
`timescale 1ns/1ps

module pll_ctrl_cosim #(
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
    parameter logic [5:0]         PRESET_DUTY    = 6'd32
) (
    input  logic [25:0] d_in,
    output logic [25:0] d_out
);

    // The bus stays idle, so every setting comes from the parameters
    // The status outputs have no pin in the deck yet, and the binary duty code stays inside, as the
    // deck's duty pins carry the Gray lines
    // verilator lint_off UNUSEDSIGNAL
    logic [15:0] bus_rdata;
    logic [5:0]  duty;
    logic        lock, hold, lol, cal_error;
    // verilator lint_on UNUSEDSIGNAL

    pll_ctrl #(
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
        .PRESET_DUTY    (PRESET_DUTY)
    ) core (
        .clk_ref   (d_in[0]),
        .div_clk   (d_in[1]),
        .clk_sd    (d_in[2]),
        .rst_n     (d_in[3]),
        .phase     (d_in[14:4]),
        .turns_a   (d_in[19:15]),
        .turns_b   (d_in[24:20]),
        .dcc_high  (d_in[25]),
        .bus_addr  (4'd0),
        .bus_wdata (16'd0),
        .bus_we    (1'b0),
        .bus_rdata (bus_rdata),
        .band      (d_out[5:0]),
        .fine      (d_out[12:6]),
        .ratio     (d_out[17:13]),
        .stop_mask (d_out[25]),
        .duty      (duty),
        .duty_line (d_out[23:18]),
        .dcc_az    (d_out[24]),
        .lock      (lock),
        .hold_out  (hold),
        .lol       (lol),
        .cal_error (cal_error)
    );

endmodule
