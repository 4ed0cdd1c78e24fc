`timescale 1ns / 1fs

`ifndef FUNSYNC_GEAR
`define FUNSYNC_GEAR logic_top.gear
`endif
`ifndef FUNSYNC_FORCED
`define FUNSYNC_FORCED (logic_top.open_loop || logic_top.out_en_force)
`endif

// Funsync real-number model: the logic with models of every analog block, and its assertions.
module funsync_model #(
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
    parameter logic [15:0] STEP_DOWN_RESET = 16'd9136,
    parameter logic [2:0]  TRIM_RESET      = 3'd1,
    parameter int          FCW_CYCLES      = 16,    // reference cycles of the frequency check at OUT_EN
    parameter bit          RETIME_START    = 1'b0,  // power-up state of the snapshot's CKR retimers
    parameter logic [7:0]  TDC_WORD_START  = 8'd0   // TDC outputs from power-up to the first CKVS
) (
    input  logic        fref,
    input  logic        rst_n,
    input  logic        por_n,
    input  logic        sclk,
    input  logic        scs_n,
    input  logic        sdi,
    input  logic [20:0] requested_fcw,    // what the testbench last asked for
    output logic        sdo,
    output logic        ckv,
    output logic        out_en,
    output logic        lock,
    output logic        lock_lost,
    output logic        ref_lost,
    output logic        cal_fail,
    output logic        fcw_refused,
    output int          failures
);

    logic       ckr;
    logic       div32;
    logic       ckvs;
    logic       fref_dly;
    logic       bias_en;
    logic       dco_en;
    logic       vbn_ready;
    logic [2:0] trim;
    logic [2:0] trim_settled;
    logic [7:0] tdc;
    logic [4:0] vpa;
    logic [4:0] count;
    logic [4:0] band;
    logic [7:0] fine;
    logic [8:0] dtc_code;

    // LOGIC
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
        .STEP_DOWN_RESET (STEP_DOWN_RESET),
        .TRIM_RESET      (TRIM_RESET)
    ) logic_top (
        .fref        (fref),
        .ckr         (ckr),
        .div32       (div32),
        .rst_n       (rst_n),
        .por_n       (por_n),
        .tdc         (tdc),
        .vpa         (vpa),
        .sclk        (sclk),
        .scs_n       (scs_n),
        .sdi         (sdi),
        .sdo         (sdo),
        .bias_en     (bias_en),
        .dco_en      (dco_en),
        .trim        (trim),
        .band        (band),
        .fine        (fine),
        .dtc_code    (dtc_code),
        .out_en      (out_en),
        .lock        (lock),
        .lock_lost   (lock_lost),
        .ref_lost    (ref_lost),
        .cal_fail    (cal_fail),
        .fcw_refused (fcw_refused)
    );

    // ANALOG BLOCKS
    funsync_model_bias bias (
        .bias_en      (bias_en),
        .trim         (trim),
        .vbn_ready    (vbn_ready),
        .trim_settled (trim_settled)
    );

    funsync_model_dco dco (
        .vbn_ready (vbn_ready),
        .trim      (trim_settled),
        .band      (band),
        .fine      (fine),
        .en        (dco_en),
        .ckv       (ckv)
    );

    funsync_model_vpa vpa_counter (
        .ckv   (ckv),
        .rst_n (rst_n),
        .count (count),
        .div32 (div32)
    );

    funsync_model_dtc dtc (
        .fref     (fref),
        .code     (dtc_code),
        .fref_dly (fref_dly)
    );

    funsync_model_snapshot #(
        .RETIME_START   (RETIME_START),
        .TDC_WORD_START (TDC_WORD_START)
    ) snapshot (
        .fref_dly (fref_dly),
        .ckv      (ckv),
        .count    (count),
        .ckvs     (ckvs),
        .ckr      (ckr),
        .vpa      (vpa),
        .tdc      (tdc)
    );

    // ASSERTIONS
    initial failures = 0;

    task automatic fail(input string message);
        failures = failures + 1;
        $display("ASSERTION %.3f ns: %s", $realtime, message);
    endtask

    // bias first
    always @(posedge dco_en)
        if (vbn_ready !== 1'b1)
            fail("DCO_EN rose before VBN settled");

    // no step of the sequence and no alignment without the DCO
    // CKR itself may run with the DCO off, when the snapshot's retimers power up high.
    always @(posedge ckr)
        if (dco_en !== 1'b1 && (logic_top.state !== 3'd0 || logic_top.seek_found === 1'b1))
            fail("sequence step or alignment while DCO_EN is low");

    // one CKVS edge a reference cycle
    int ckvs_edges;
    int running_cycles;

    initial begin
        ckvs_edges     = 0;
        running_cycles = 0;
    end

    always @(posedge ckvs)
        ckvs_edges = ckvs_edges + 1;

    always @(posedge fref_dly) begin
        if (running_cycles >= 2 && ckvs_edges != 1)
            fail($sformatf("%0d CKVS edges in one reference cycle", ckvs_edges));
        ckvs_edges     = 0;
        running_cycles = (dco_en === 1'b1 && ckv !== 1'bx) ? running_cycles + 1 : 0;
    end

    // no FINE step at a gear change
    // Only the changes to a slower gear count, because a channel load restarts the 4 MHz gear with
    // the integrator pre-loaded and moves FINE on purpose. The loop takes up a FINE step within a
    // few cycles, so the first two cycles in the new gear are held to the last eight in the old
    // one. In the 4 MHz gear the proportional path moves FINE by up to 20 codes a cycle while the
    // DTC is still being calibrated, so the means may differ by two codes plus three standard
    // errors of their difference, both taken from the spread of the cycles before.
    localparam int BEFORE = 8;
    localparam int AFTER  = 2;

    logic [1:0] gear_before;
    logic [1:0] gear_now;
    int         recent [0:BEFORE-1];
    real        mean_before;
    real        spread;             // sample variance of FINE before the change
    real        sum_after;
    real        allowed;
    int         after;              // cycles into the new gear, AFTER when idle

    initial begin
        gear_before = 2'd0;
        after       = AFTER;
        for (int k = 0; k < BEFORE; k++)
            recent[k] = 0;
    end

    always @(posedge ckr) begin
        gear_now = `FUNSYNC_GEAR;
        if (gear_now == gear_before + 2'd1) begin
            mean_before = 0.0;
            spread      = 0.0;
            for (int k = 0; k < BEFORE; k++)
                mean_before = mean_before + real'(recent[k]) / BEFORE;
            for (int k = 0; k < BEFORE; k++)
                spread = spread + (real'(recent[k]) - mean_before) ** 2 / (BEFORE - 1);
            after     = 0;
            sum_after = 0.0;
        end
        if (after < AFTER) begin
            sum_after = sum_after + real'(fine);
            after     = after + 1;
            if (after == AFTER) begin
                allowed = 2.0 + 3.0 * $sqrt(spread / BEFORE + spread / AFTER);
                if (sum_after / AFTER - mean_before > allowed || mean_before - sum_after / AFTER > allowed)
                    fail($sformatf("FINE averaged %.1f after the change to gear %0d, against %.1f before (%.1f allowed)",
                                   sum_after / AFTER, gear_now, mean_before, allowed));
            end
        end
        for (int k = BEFORE - 1; k > 0; k--)
            recent[k] = recent[k-1];
        recent[0]   = fine;
        gear_before = gear_now;
    end

    // OUT_EN only after LOCK, on the requested FCW
    // Open loop and the output-enable force turn the output on without a lock by design.
    int          ckv_edges;
    int          history [0:FCW_CYCLES];
    logic [63:0] expected;
    int          counted;

    initial begin
        ckv_edges = 0;
        for (int k = 0; k <= FCW_CYCLES; k++)
            history[k] = 0;
    end

    always @(posedge ckv)
        ckv_edges = ckv_edges + 1;

    always @(posedge fref) begin
        for (int k = FCW_CYCLES; k > 0; k--)
            history[k] = history[k-1];
        history[0] = ckv_edges;
    end

    always @(posedge out_en) if (`FUNSYNC_FORCED !== 1'b1) begin
        if (lock !== 1'b1)
            fail("OUT_EN rose without LOCK");
        counted  = history[0] - history[FCW_CYCLES];
        expected = (64'(requested_fcw) * FCW_CYCLES + 64'd32768) >> 16;
        if (counted > int'(expected) + 2 || counted < int'(expected) - 2)
            fail($sformatf("OUT_EN rose with %0d CKV edges in %0d reference cycles, %0d expected",
                           counted, FCW_CYCLES, expected));
    end

endmodule
