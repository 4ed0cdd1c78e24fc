`timescale 1ns / 1fs

module funsync_mixed_cosim #(
    parameter int  FCW              = 1028915,
    parameter int  ACC_PRESET       = 0,
    parameter int  K_DTC            = 32612,
    parameter int  TDC_GAIN         = 1286,
    parameter int  PHE_FULL         = 205,
    parameter int  KP               = 1000,
    parameter int  KI               = 2000,
    parameter int  BAND_PRESET      = 13,
    parameter int  FINE_PRESET      = 32768,
    parameter int  STANDIN_DCO      = 1,
    parameter int  STANDIN_DTC      = 1,
    parameter int  STANDIN_VPA      = 1,
    parameter int  STANDIN_SNAPSHOT = 1,   // snapshot and tdc together
    parameter real DCO_F0           = 1130.0e6,
    parameter real DCO_KBAND        = 22.0e6,
    parameter real DCO_KDCO         = 0.4e6,
    parameter real DCO_FIRST_EDGE   = 1.0,
    parameter real DTC_D0           = 0.5,
    parameter real DTC_LSB          = 0.005
) (
    // {rst_n, fref, ckv, fref_dly, q[4:0], ckr, vpa[4:0], tdc[7:0]}, din[22] first
    input  logic [22:0] din,
    // {out_en, fine[7:0], band[4:0], dtc_code[8:0], ckv, fref_dly, q[4:0]}, dout[29] first
    output logic [29:0] dout
);

    logic       rst_n;
    logic       fref;
    logic       ckv;
    logic       fref_dly;
    logic [4:0] count;
    logic       ckr;
    logic [4:0] vpa;
    logic [7:0] tdc;
    logic [8:0] dtc_code;
    logic [4:0] band;
    logic [7:0] fine;
    logic       out_en;

    logic       ckv_standin;
    logic       fref_dly_standin;
    logic [4:0] count_standin;
    logic       ckr_standin;
    logic [4:0] vpa_standin;
    logic [7:0] tdc_standin;
    logic       ckvs_unused;
    logic       tdc_start_unused;

    assign rst_n    = din[22];
    assign fref     = din[21];
    assign ckv      = STANDIN_DCO != 0 ? ckv_standin : din[20];
    assign fref_dly = STANDIN_DTC != 0 ? fref_dly_standin : din[19];
    assign count    = STANDIN_VPA != 0 ? count_standin : din[18:14];
    assign ckr      = STANDIN_SNAPSHOT != 0 ? ckr_standin : din[13];
    assign vpa      = STANDIN_SNAPSHOT != 0 ? vpa_standin : din[12:8];
    assign tdc      = STANDIN_SNAPSHOT != 0 ? tdc_standin : din[7:0];

    /* verilator lint_off PINCONNECTEMPTY */
    funsync_loop loop (
        .ckr          (ckr),
        .rst_n        (rst_n),
        .tdc          (tdc),
        .vpa          (vpa),
        .fcw          (21'(FCW)),
        .acc_preset   (21'(ACC_PRESET)),
        .k_dtc        (16'(K_DTC)),
        .tdc_gain     (16'(TDC_GAIN)),
        .phe_full     (16'(PHE_FULL)),
        .kp           (12'(KP)),
        .ki           (16'(KI)),
        .band_preset  (5'(BAND_PRESET)),
        .fine_preset  (16'(FINE_PRESET)),
        .out_en_force (1'b1),
        .dtc_code     (dtc_code),
        .band         (band),
        .fine         (fine),
        .out_en       (out_en),
        .phe          ()
    );
    /* verilator lint_on PINCONNECTEMPTY */

    // STAND-INS
    funsync_dco_standin #(
        .F0         (DCO_F0),
        .KBAND      (DCO_KBAND),
        .KDCO       (DCO_KDCO),
        .FIRST_EDGE (DCO_FIRST_EDGE)
    ) dco (
        .band (band),
        .fine (fine),
        .en   (1'b1),
        .ckv  (ckv_standin)
    );

    funsync_dtc_standin #(.D0(DTC_D0), .LSB(DTC_LSB)) dtc (
        .fref     (fref),
        .code     (dtc_code),
        .fref_dly (fref_dly_standin)
    );

    funsync_vpa_standin counter (
        .ckv   (ckv),
        .rst_n (rst_n),
        .count (count_standin)
    );

    funsync_snapshot_standin snapshot (
        .fref_dly  (fref_dly),
        .ckv       (ckv),
        .count     (count),
        .ckvs      (ckvs_unused),
        .ckr       (ckr_standin),
        .tdc_start (tdc_start_unused),
        .vpa       (vpa_standin),
        .tdc       (tdc_standin)
    );

    assign dout = {out_en, fine, band, dtc_code, ckv_standin, fref_dly_standin, count_standin};

endmodule
