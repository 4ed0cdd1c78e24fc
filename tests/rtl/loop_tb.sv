`timescale 1ns / 1fs

module loop_tb;

    // REFERENCE AND CHANNEL
    localparam real TREF     = 20.0;                    // ns
    localparam real T0       = 20.0;                    // ns, first FREF edge
    localparam int  FCW      = 1028915;                 // 15.7
    localparam real FCW_REAL = real'(FCW) / 65536.0;
    localparam real TV       = TREF / FCW_REAL;         // ns, target DCO period
    localparam int  CYCLES   = 36;
    localparam real LAG      = 0.4;                     // DCO periods at the first FREF edge
    localparam real WINDOW   = 0.05;                    // DCO periods
    localparam int  HELD     = 20;                      // settled cycles required
    localparam int  PULL_IN  = 7;                       // cycles allowed to settle

    // STAND-IN BLOCKS
    localparam real F0    = 1130.0e6;
    localparam real KBAND = 22.0e6;
    localparam real KDCO  = 0.4e6;
    localparam int  BAND  = 13;
    localparam int  FINE  = 148;
    localparam real D0    = 0.5;
    localparam real LSB   = 0.005;
    localparam real SETUP = 0.150;
    localparam real STAGE = 0.025;

    // LOOP SETTINGS
    // KP sets the per-cycle proportional gain alpha = KP * Kdco * Tref, and KI = KP * alpha / 4
    // gives a critically damped loop of about alpha * fref / (2 pi) bandwidth.
    localparam real ALPHA      = 0.5;
    localparam real KP_REAL    = ALPHA / (KDCO * TREF * 1.0e-9);
    localparam real KI_REAL    = KP_REAL * ALPHA / 4.0;
    localparam int  KP         = int'(KP_REAL * 16.0);
    localparam int  KI         = int'(KI_REAL * 256.0);
    localparam int  K_DTC      = int'(TV / LSB * 128.0);
    localparam int  TDC_GAIN   = int'(STAGE / TV * 65536.0);
    localparam int  PHE_FULL   = 205;                   // 0.2 DCO period
    localparam int  ACC_FRAC   = 19661;                 // 0.3
    localparam int  CODE_START = ((65536 - ACC_FRAC) * K_DTC + (1 << 22)) >>> 23;

    // DCO START
    // The first CKV edge is placed so that the edge near FREF edge 0 falls LAG periods after the
    // point where the loop parks it (TDC start plus four and a half stages).
    localparam real TV_START   = 1.0e9 / (F0 - KBAND * BAND - KDCO * FINE);
    localparam real PARK       = T0 + D0 + LSB * CODE_START + SETUP + 4.5 * STAGE;
    localparam real TARGET     = PARK + LAG * TV_START;
    localparam real FIRST_EDGE = TARGET - TV_START * $floor(TARGET / TV_START - 1.0);

    logic       fref;
    logic       rst_n;
    logic       ckv;
    logic       fref_dly;
    logic       ckvs;
    logic       ckr;
    logic       tdc_start;
    logic [4:0] count;
    logic [4:0] vpa;
    logic [7:0] tdc;
    logic [8:0] dtc_code;
    logic [4:0] band;
    logic [7:0] fine;
    logic       out_en;
    logic [15:0] phe;

    funsync_loop dut (
        .ckr          (ckr),
        .rst_n        (rst_n),
        .tdc          (tdc),
        .vpa          (vpa),
        .fcw          (21'(FCW)),
        .acc_preset   (21'(ACC_FRAC)),
        .k_dtc        (16'(K_DTC)),
        .tdc_gain     (16'(TDC_GAIN)),
        .phe_full     (16'(PHE_FULL)),
        .kp           (12'(KP)),
        .ki           (16'(KI)),
        .band_preset  (5'(BAND)),
        .fine_preset  (16'(FINE << 8)),
        .out_en_force (1'b1),
        .dtc_code     (dtc_code),
        .band         (band),
        .fine         (fine),
        .out_en       (out_en),
        .phe          (phe)
    );

    funsync_dco_standin #(.F0(F0), .KBAND(KBAND), .KDCO(KDCO), .FIRST_EDGE(FIRST_EDGE)) dco (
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
    realtime period = TV_START;

    always @(posedge ckv) begin
        if (edges > 0)
            period = $realtime - last_edge;
        last_edge = $realtime;
        edges = edges + 1;
    end

    // STIMULUS AND CHECK
    // The phase error is wrapped to half a period each way, because locking onto the neighbouring
    // CKV edge is a valid lock.
    real error [CYCLES];
    real phase_start;
    int  failures = 0;
    int  settled_from;

    initial begin
        fref  = 1'b0;
        rst_n = 1'b0;
        #10.0 rst_n = 1'b1;
        #(T0 - 10.0);

        if ((^{dtc_code, band, fine, out_en, phe}) === 1'bx) begin
            $display("FAIL unknown output after reset: code %b band %b fine %b out_en %b phe %b",
                     dtc_code, band, fine, out_en, phe);
            failures++;
        end

        for (int k = 0; k < CYCLES; k++) begin
            real phase;
            fref = 1'b1;
            phase = real'(edges) + ($realtime - last_edge) / period;
            if (k == 0)
                phase_start = phase;
            error[k] = phase - phase_start - real'(k) * FCW_REAL - LAG;
            error[k] = error[k] - $floor(error[k] + 0.5);
            #(TREF / 2.0) fref = 1'b0;
            #(TREF / 2.0);
            $display("cycle %2d  phase error %8.4f  phe %8.4f  tdc %08b  vpa %2d  fine %3d  code %3d",
                     k, error[k], real'($signed(phe)) / 1024.0, tdc, vpa, fine, dtc_code);
        end

        settled_from = CYCLES;
        for (int k = CYCLES - 1; k >= 0; k--) begin
            if (error[k] > WINDOW || error[k] < -WINDOW)
                break;
            settled_from = k;
        end

        $display("KP %0d (%.3f), KI %0d (%.3f), K_DTC %0d, TDC_GAIN %0d", KP, KP_REAL, KI, KI_REAL, K_DTC, TDC_GAIN);
        $display("start error %.4f, settled within %.2f from cycle %0d, %0d cycles held",
                 error[0], WINDOW, settled_from, CYCLES - settled_from);

        if (error[0] > -LAG + 0.1 || error[0] < -LAG - 0.1) begin
            $display("FAIL start lag %.4f is not about %.2f", error[0], -LAG);
            failures++;
        end
        if (settled_from > PULL_IN) begin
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

endmodule
