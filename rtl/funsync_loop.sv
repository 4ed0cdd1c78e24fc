// In-loop logic of the Funsync PLL, clocked by CKR.
module funsync_loop (
    input  logic        ckr,
    input  logic        rst_n,
    input  logic [7:0]  tdc,
    input  logic [4:0]  vpa,
    input  logic [20:0] fcw,           // 5.16
    input  logic [20:0] acc_preset,    // 5.16
    input  logic [15:0] k_dtc,         // 9.7
    input  logic [15:0] tdc_gain,      // 0.16
    input  logic [15:0] phe_full,      // 6.10, phase error taken while the TDC reads full scale
    input  logic [11:0] kp,            // 8.4, 4 MHz gear
    input  logic [15:0] ki,            // 8.8, 4 MHz gear
    input  logic [4:0]  band_preset,
    input  logic [15:0] fine_preset,   // 8.8
    input  logic        out_en_force,
    output logic [8:0]  dtc_code,
    output logic [4:0]  band,
    output logic [7:0]  fine,
    output logic        out_en,
    output logic [15:0] phe
);

    logic        [4:0]  count_error;
    logic signed [15:0] phe_monitor;
    logic               phe_valid;

    // PHASE DETECTOR
    /* verilator lint_off PINCONNECTEMPTY */
    funsync_phase phase (
        .ckr         (ckr),
        .rst_n       (rst_n),
        .tdc         (tdc),
        .vpa         (vpa),
        .fcw         (fcw),
        .acc_preset  (acc_preset),
        .k_dtc       (k_dtc),
        .tdc_gain    (tdc_gain),
        .tdc_gain_next (tdc_gain),
        .park        (1'b0),
        .align       (1'b0),
        .dtc_code    (dtc_code),
        .fraction    (),
        .count_error (count_error),
        .phe         (),
        .phe_valid   (phe_valid),
        .full_scale  (),
        .phe_monitor (phe_monitor)
    );

    // LOOP FILTER
    // At full scale the TDC only gives the sign of an error that may be several times its range, so
    // the proportional path takes a fixed larger error and the integrator holds to avoid wind-up.
    funsync_filter filter (
        .ckr           (ckr),
        .rst_n         (rst_n),
        .update        (phe_valid),
        .hold          (1'b1),
        .count_error   (count_error),
        .tdc           (tdc),
        .tdc_gain_next (tdc_gain),
        .phe_full      (phe_full),
        .kp_next       (kp),
        .ki_next       (ki),
        .fine_preset   (fine_preset),
        .compensate    (1'b0),
        .load          (1'b0),
        .load_value    ('0),
        .integrator    (),
        .fine          (fine),
        .fine_ahead    ()
    );
    /* verilator lint_on PINCONNECTEMPTY */

    // BAND AND OUTPUT ENABLE
    logic out_en_q;

    always_ff @(posedge ckr or negedge rst_n) begin
        if (!rst_n)
            out_en_q <= 1'b0;
        else
            out_en_q <= out_en_force;
    end

    assign band   = band_preset;
    assign out_en = out_en_q;
    assign phe    = phe_monitor;

endmodule
