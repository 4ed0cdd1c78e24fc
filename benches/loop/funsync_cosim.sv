`timescale 1ns / 1ps

module funsync_cosim #(
    parameter logic [20:0] FCW_RESET       = 21'd1028915,
    parameter logic [8:0]  MODE_RESET      = 9'd0,
    parameter logic [4:0]  BAND_RESET      = 5'd16,
    parameter logic [15:0] INTEGRAL_RESET  = 16'h8000,
    parameter logic [7:0]  FINE_RESET      = 8'd128,
    parameter logic [7:0]  BIAS_WAIT_RESET = 8'd10,
    parameter logic [15:0] K_REF_RESET     = 16'd29408,
    parameter logic [7:0]  TDC_STAGE_RESET = 8'd108,
    parameter logic [15:0] DCO_GAIN_RESET  = 16'd34871,
    parameter logic [15:0] STEP_UP_RESET   = 16'hdff7,
    parameter logic [15:0] STEP_DOWN_RESET = 16'd9136
) (
    input  logic [16:0] din,    // {rst_n, fref, ckr, div32, vpa[4:0], tdc[7:0]}, din[16] first on the d_cosim line
    output logic [25:0] dout    // {trim[2:0], out_en, fine[7:0], band[4:0], dtc_code[8:0]}, dout[25] first
);

    // The deck drives the bias and DCO enables and reads no status, so those pins stay open.
    /* verilator lint_off PINCONNECTEMPTY */
    funsync_logic #(
        .FCW_RESET       (FCW_RESET),
        .MODE_RESET      (MODE_RESET),
        .BAND_RESET      (BAND_RESET),
        .INTEGRAL_RESET  (INTEGRAL_RESET),
        .FINE_RESET      (FINE_RESET),
        .BIAS_WAIT_RESET (BIAS_WAIT_RESET),
        .K_REF_RESET     (K_REF_RESET),
        .TDC_STAGE_RESET (TDC_STAGE_RESET),
        .DCO_GAIN_RESET  (DCO_GAIN_RESET),
        .STEP_UP_RESET   (STEP_UP_RESET),
        .STEP_DOWN_RESET (STEP_DOWN_RESET)
    ) logic_top (
        .fref        (din[15]),
        .ckr         (din[14]),
        .div32       (din[13]),
        .rst_n       (din[16]),
        .por_n       (din[16]),
        .tdc         (din[7:0]),
        .vpa         (din[12:8]),
        .sclk        (1'b0),
        .scs_n       (1'b1),
        .sdi         (1'b0),
        .sdo         (),
        .bias_en     (),
        .dco_en      (),
        .trim        (dout[25:23]),
        .band        (dout[13:9]),
        .fine        (dout[21:14]),
        .dtc_code    (dout[8:0]),
        .out_en      (dout[22]),
        .lock        (),
        .lock_lost   (),
        .ref_lost    (),
        .cal_fail    (),
        .fcw_refused ()
    );
    /* verilator lint_on PINCONNECTEMPTY */

endmodule
