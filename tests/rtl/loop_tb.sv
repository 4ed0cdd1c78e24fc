`timescale 1ns / 1fs

module loop_tb #(
    parameter real DCO_START = 1.0,                     // ns, first CKV edge
    parameter real STAGE_NS  = 0.025                    // ns, TDC stage
);

    // REFERENCE AND CHANNEL
    localparam real TREF       = 20.0;                  // ns
    localparam real T0         = 20.0;                  // ns, first FREF edge
    localparam int  FCW        = 1028915;               // 15.7
    localparam real FCW_REAL   = real'(FCW) / 65536.0;
    localparam real TV         = TREF / FCW_REAL;       // ns, target DCO period
    localparam int  CYCLES     = 38;
    localparam int  STEP_CYCLE = 12;                    // first FREF edge that comes early
    localparam real STEP       = 0.3;                   // DCO periods
    localparam real WINDOW     = 0.05;                  // DCO periods
    localparam int  SETTLED    = 10;                    // last cycles that define the settled phase
    localparam int  HELD       = 20;                    // settled cycles required
    localparam int  PULL_IN    = 5;                     // cycles after the step allowed to settle

    // STAND-IN BLOCKS
    localparam real F0    = 1130.0e6;
    localparam real KBAND = 22.0e6;
    localparam real KDCO  = 0.4e6;
    localparam int  BAND  = 13;
    localparam int  FINE  = 148;
    localparam real D0    = 0.5;
    localparam real LSB   = 0.005;
    localparam real SETUP = 0.150;
    localparam real STAGE = STAGE_NS;

    // STORED VALUES
    localparam int MODE      = 9'h180;                  // stored start, output enable forced, 4 MHz gear
    localparam int K_REF     = int'(TREF / LSB * 8.0);
    localparam int TDC_STAGE = int'(STAGE / LSB * 16.0);
    localparam int DCO_GAIN  = int'(1.0e9 / TREF / KDCO * 256.0);

    logic       fref = 1'b0;
    logic       rst_n;
    logic       ckv;
    logic       fref_dly;
    logic       ckvs;
    logic       ckr;
    logic       tdc_start;
    logic [4:0] count;
    logic [4:0] vpa;
    logic [7:0] tdc;
    logic       sdo;
    logic       bias_en;
    logic       dco_en;
    logic [8:0] dtc_code;
    logic [4:0] band;
    logic [7:0] fine;
    logic       out_en;
    logic       lock;
    logic       lock_lost;
    logic       ref_lost;
    logic       cal_fail;
    logic       fcw_refused;

    funsync_logic #(
        .FCW_RESET       (21'(FCW)),
        .MODE_RESET      (9'(MODE)),
        .BAND_RESET      (5'(BAND)),
        .INTEGRAL_RESET  (16'(FINE << 8)),
        .BIAS_WAIT_RESET (8'd0),
        .K_REF_RESET     (16'(K_REF)),
        .TDC_STAGE_RESET (8'(TDC_STAGE)),
        .DCO_GAIN_RESET  (16'(DCO_GAIN))
    ) dut (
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
        .sdo         (sdo),
        .bias_en     (bias_en),
        .dco_en      (dco_en),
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

    // The DCO runs from the start, as in the transistor deck, at an arbitrary phase.
    funsync_dco_standin #(.F0(F0), .KBAND(KBAND), .KDCO(KDCO), .FIRST_EDGE(DCO_START)) dco (
        .band (band),
        .fine (fine),
        .en   (1'b1),
        .ckv  (ckv)
    );

    funsync_dtc_standin #(.D0(D0), .LSB(LSB)) dtc (
        .fref     (fref),
        .code     (dtc_code),
        .fref_dly (fref_dly)
    );

    funsync_vpa_standin counter (
        .ckv   (ckv),
        .rst_n (rst_n),
        .count (count)
    );

    funsync_snapshot_standin #(.SETUP(SETUP), .STAGE(STAGE)) snapshot (
        .fref_dly  (fref_dly),
        .ckv       (ckv),
        .count     (count),
        .ckvs      (ckvs),
        .ckr       (ckr),
        .tdc_start (tdc_start),
        .vpa       (vpa),
        .tdc       (tdc)
    );

    // CKV PHASE
    int      edges = 0;
    realtime last_edge = 0.0;
    realtime period = TV;

    always @(posedge ckv) begin
        if (edges > 0)
            period = $realtime - last_edge;
        last_edge = $realtime;
        edges = edges + 1;
    end

    // STIMULUS AND CHECK
    // The phase is taken at each FREF edge as it arrives, so the step shows as a lag of STEP
    // periods that the loop must take out. Errors are wrapped to half a period each way, because
    // locking onto the neighbouring CKV edge is a valid lock.
    real phase [CYCLES];
    real error [CYCLES];
    real settled;
    int  failures = 0;
    int  settled_from;

    initial begin
        rst_n = 1'b1;
        #1.0 rst_n = 1'b0;
        #9.0 rst_n = 1'b1;
        #(T0 - 10.0);

        if ((^{dtc_code, band, fine, out_en}) === 1'bx) begin
            $display("FAIL unknown output after reset: code %b band %b fine %b out_en %b",
                     dtc_code, band, fine, out_en);
            failures++;
        end

        for (int k = 0; k < CYCLES; k++) begin
            fref = 1'b1;
            phase[k] = real'(edges) + ($realtime - last_edge) / period - real'(k) * FCW_REAL;
            #(TREF / 2.0) fref = 1'b0;
            if (k == STEP_CYCLE - 1)
                #(TREF / 2.0 - STEP * TV);
            else
                #(TREF / 2.0);
        end

        settled = 0.0;
        for (int k = CYCLES - SETTLED; k < CYCLES; k++)
            settled += phase[k] - phase[CYCLES - 1] - $floor(phase[k] - phase[CYCLES - 1] + 0.5);
        settled = phase[CYCLES - 1] + settled / real'(SETTLED);
        for (int k = 0; k < CYCLES; k++) begin
            error[k] = phase[k] - settled;
            error[k] = error[k] - $floor(error[k] + 0.5);
            $display("cycle %2d  phase error %8.4f", k, error[k]);
        end

        settled_from = CYCLES;
        for (int k = CYCLES - 1; k >= 0; k--) begin
            if (error[k] > WINDOW || error[k] < -WINDOW)
                break;
            settled_from = k;
        end

        $display("K_REF %0d, TDC_STAGE %0d, DCO_GAIN %0d", K_REF, TDC_STAGE, DCO_GAIN);
        $display("stepped error %.4f, settled within %.2f from cycle %0d, %0d cycles held",
                 error[STEP_CYCLE], WINDOW, settled_from, CYCLES - settled_from);

        if (error[STEP_CYCLE] < -STEP - 0.1 || error[STEP_CYCLE] > -STEP + 0.1) begin
            $display("FAIL stepped error %.4f is not about %.2f", error[STEP_CYCLE], -STEP);
            failures++;
        end
        if (settled_from > STEP_CYCLE + PULL_IN) begin
            $display("FAIL phase settled only from cycle %0d", settled_from);
            failures++;
        end
        if (CYCLES - settled_from < HELD) begin
            $display("FAIL phase held within %.2f for only %0d cycles", WINDOW, CYCLES - settled_from);
            failures++;
        end
        if (out_en !== 1'b1 || band !== 5'(BAND)) begin
            $display("FAIL out_en %b band %0d", out_en, band);
            failures++;
        end

        if (failures == 0)
            $display("BENCH PASS");
        else
            $display("BENCH FAIL");
        $finish;
    end

    // TRACE
    always @(posedge ckr)
        $display("%8.2f ns  state %0d  parked %b  seek %b found %b  phe %8.4f valid %b  tdc %08b  vpa %2d  fine %3d  code %3d  k_dtc %0d",
                 $realtime, dut.state, dut.parked, dut.seek_q, dut.seek_found, real'(dut.phe) / 1024.0, dut.phe_valid,
                 tdc, vpa, fine, dtc_code, dut.k_dtc);

endmodule
