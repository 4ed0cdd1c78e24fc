`timescale 1ns / 1ps

module funsync_cosim #(
    parameter int FCW          = 1028915,   // 15.7 in 5.16
    parameter int ACC_PRESET   = 0,
    parameter int K_DTC        = 32612,     // 254.8 codes per DCO period in 9.7
    parameter int TDC_GAIN     = 1286,      // 0.0196 DCO period per stage in 0.16
    parameter int PHE_FULL     = 205,       // 0.2 DCO period in 6.10
    parameter int KP           = 1000,      // 62.5 in 8.4
    parameter int KI           = 2000,      // 7.8 in 8.8
    parameter int BAND_PRESET  = 13,
    parameter int FINE_PRESET  = 32768,     // 128.0 in 8.8
    parameter int OUT_EN_FORCE = 1
) (
    input  logic [14:0] din,    // {rst_n, ckr, vpa[4:0], tdc[7:0]}, din[14] first on the d_cosim line
    output logic [22:0] dout    // {out_en, fine[7:0], band[4:0], dtc_code[8:0]}, dout[22] first
);

    // PHE is left open because d_cosim carries only the codes.
    /* verilator lint_off PINCONNECTEMPTY */
    funsync_loop loop (
        .ckr          (din[13]),
        .rst_n        (din[14]),
        .tdc          (din[7:0]),
        .vpa          (din[12:8]),
        .fcw          (21'(FCW)),
        .acc_preset   (21'(ACC_PRESET)),
        .k_dtc        (16'(K_DTC)),
        .tdc_gain     (16'(TDC_GAIN)),
        .phe_full     (16'(PHE_FULL)),
        .kp           (12'(KP)),
        .ki           (16'(KI)),
        .band_preset  (5'(BAND_PRESET)),
        .fine_preset  (16'(FINE_PRESET)),
        .out_en_force (OUT_EN_FORCE != 0),
        .dtc_code     (dout[8:0]),
        .band         (dout[13:9]),
        .fine         (dout[21:14]),
        .out_en       (dout[22]),
        .phe          ()
    );
    /* verilator lint_on PINCONNECTEMPTY */

endmodule
