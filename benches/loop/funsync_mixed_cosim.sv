`timescale 1ns / 1fs

module funsync_mixed_cosim #(
    parameter logic [20:0] FCW_RESET        = 21'd1028915,
    parameter logic [8:0]  MODE_RESET       = 9'd0,
    parameter logic [4:0]  BAND_RESET       = 5'd16,
    parameter logic [15:0] INTEGRAL_RESET   = 16'h8000,
    parameter logic [7:0]  FINE_RESET       = 8'd128,
    parameter logic [7:0]  BIAS_WAIT_RESET  = 8'd10,
    parameter logic [15:0] K_REF_RESET      = 16'd29408,
    parameter logic [7:0]  TDC_STAGE_RESET  = 8'd108,
    parameter logic [15:0] DCO_GAIN_RESET   = 16'd34871,
    parameter logic [15:0] STEP_UP_RESET    = 16'hdff7,
    parameter logic [15:0] STEP_DOWN_RESET  = 16'd9136,
    parameter int          STANDIN_DCO      = 1,
    parameter int          STANDIN_DTC      = 1,
    parameter int          STANDIN_VPA      = 1,
    parameter int          STANDIN_SNAPSHOT = 1,   // snapshot and tdc together
    parameter real         DCO_F0           = 1130.0e6,
    parameter real         DCO_KBAND        = 22.0e6,
    parameter real         DCO_KDCO         = 0.4e6,
    parameter real         DCO_FIRST_EDGE   = 1.0,
    parameter real         DTC_D0           = 0.5,
    parameter real         DTC_LSB          = 0.005
) (
    // {rst_n, fref, ckv, fref_dly, q[4:0], ckr, vpa[4:0], tdc[7:0]}, din[22] first
    input  logic [22:0] din,
    // {trim[2:0], out_en, fine[7:0], band[4:0], dtc_code[8:0], ckv, fref_dly, q[4:0]}, dout[32] first
    output logic [32:0] dout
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
    logic [2:0] trim;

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
        .fref        (fref),
        .ckr         (ckr),
        .div32       (count[4]),
        .rst_n       (rst_n),
        .por_n       (rst_n),
        .tdc         (tdc),
        .vpa         (vpa),
        .sclk        (1'b0),
        .scs_n       (1'b1),
        .sdi         (1'b0),
        .sdo         (),
        .bias_en     (),
        .dco_en      (),
        .trim        (trim),
        .band        (band),
        .fine        (fine),
        .dtc_code    (dtc_code),
        .out_en      (out_en),
        .lock        (),
        .lock_lost   (),
        .ref_lost    (),
        .cal_fail    (),
        .fcw_refused ()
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

    assign dout = {trim, out_en, fine, band, dtc_code, ckv_standin, fref_dly_standin, count_standin};

endmodule
