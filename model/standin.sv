`timescale 1ns / 1fs

// DCO, frequency falling linearly with BAND and FINE
module funsync_dco_standin #(
    parameter real F0         = 1130.0e6,  // Hz at band 0, fine 0
    parameter real KBAND      = 22.0e6,    // Hz per band step, slower with the code
    parameter real KDCO       = 0.4e6,     // Hz per FINE LSB
    parameter real FIRST_EDGE = 1.0        // ns, time of the first rising edge
) (
    input  logic [4:0] band,
    input  logic [7:0] fine,
    input  logic       en,
    output logic       ckv
);

    function automatic real half_period();
        half_period = 0.5e9 / (F0 - KBAND * real'(band) - KDCO * real'(fine));
    endfunction

    initial begin
        ckv = 1'b0;
        #(FIRST_EDGE);
        forever begin
            if (!en)
                @(posedge en);
            ckv = 1'b1;
            #(half_period());
            ckv = 1'b0;
            #(half_period());
        end
    end

endmodule

// DTC, delay linear in the code for both edges
module funsync_dtc_standin #(
    parameter real D0  = 0.5,              // ns at code 0
    parameter real LSB = 0.005             // ns per code
) (
    input  logic       fref,
    input  logic [8:0] code,
    output logic       fref_dly
);

    initial fref_dly = 1'b0;

    always @(fref)
        fref_dly <= #(D0 + LSB * real'(code)) fref;

endmodule

// Variable-phase counter
module funsync_vpa_standin (
    input  logic       ckv,
    input  logic       rst_n,
    output logic [4:0] count
);

    always @(posedge ckv or negedge rst_n)
        if (!rst_n)
            count <= 5'd0;
        else
            count <= count + 5'd1;

endmodule

// Snapshot gate, CKR retimer, VPA sample register and flash TDC
module funsync_snapshot_standin #(
    parameter real SETUP = 0.150,          // ns from FREF_DLY to the first CKV edge taken
    parameter real STAGE = 0.025           // ns per TDC stage
) (
    input  logic       fref_dly,
    input  logic       ckv,
    input  logic [4:0] count,
    output logic       ckvs,
    output logic       ckr,
    output logic       tdc_start,
    output logic [4:0] vpa,
    output logic [7:0] tdc
);

    realtime start_time;
    logic    armed;
    logic    counting;
    int      edges;                        // CKV rising edges since CKVS

    initial begin
        ckvs      = 1'b0;
        ckr       = 1'b0;
        tdc_start = 1'b0;
        vpa       = 5'd0;
        tdc       = 8'd0;
        armed     = 1'b0;
        counting  = 1'b0;
        edges     = 0;
    end

    // GATE AND TDC START
    always @(posedge fref_dly) begin
        start_time = $realtime + SETUP;
        armed      = 1'b1;
        tdc_start <= #(SETUP) 1'b1;
    end

    always @(negedge fref_dly) begin
        ckr       = 1'b0;
        tdc_start = 1'b0;
    end

    // CKVS, THERMOMETER AND CKR
    always @(posedge ckv) begin
        if (counting) begin
            edges = edges + 1;
            if (edges == 2) begin
                ckr      = 1'b1;
                counting = 1'b0;
            end
        end

        if (armed && $realtime >= start_time) begin
            armed    = 1'b0;
            ckvs     = 1'b1;
            counting = 1'b1;
            edges    = 0;
            for (int i = 0; i < 8; i++)
                tdc[i] = ($realtime - start_time) >= STAGE * real'(i + 1);
        end
    end

    // VPA SAMPLE
    always @(negedge ckv) begin
        if (ckvs) begin
            ckvs = 1'b0;
            vpa  = count;
        end
    end

endmodule

// Logic and all stand-ins in one d_cosim instance, FREF from ngspice
module funsync_standin_cosim #(
    parameter int  FCW         = 1028915,
    parameter int  ACC_PRESET  = 19661,
    parameter int  K_DTC       = 32612,
    parameter int  TDC_GAIN    = 1286,
    parameter int  KP          = 1000,
    parameter int  KI          = 2000,
    parameter int  BAND_PRESET = 13,
    parameter int  FINE_PRESET = 37888,
    parameter real FIRST_EDGE  = 1.0
) (
    input  logic [1:0]  din,    // {rst_n, fref}
    output logic [11:0] dout    // {out_en, fine[7:0], ckr, fref_dly, ckv}
);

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

    // PHE is left open because d_cosim carries only the codes.
    /* verilator lint_off PINCONNECTEMPTY */
    funsync_loop loop (
        .ckr          (ckr),
        .rst_n        (din[1]),
        .tdc          (tdc),
        .vpa          (vpa),
        .fcw          (21'(FCW)),
        .acc_preset   (21'(ACC_PRESET)),
        .k_dtc        (16'(K_DTC)),
        .tdc_gain     (16'(TDC_GAIN)),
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

    funsync_dco_standin #(.FIRST_EDGE(FIRST_EDGE)) dco (
        .band (band),
        .fine (fine),
        .en   (1'b1),
        .ckv  (ckv)
    );

    funsync_dtc_standin dtc (
        .fref     (din[0]),
        .code     (dtc_code),
        .fref_dly (fref_dly)
    );

    funsync_vpa_standin counter (
        .ckv   (ckv),
        .rst_n (din[1]),
        .count (count)
    );

    funsync_snapshot_standin snapshot (
        .fref_dly  (fref_dly),
        .ckv       (ckv),
        .count     (count),
        .ckvs      (ckvs),
        .ckr       (ckr),
        .tdc_start (tdc_start),
        .vpa       (vpa),
        .tdc       (tdc)
    );

    assign dout = {out_en, fine, ckr, fref_dly, ckv};

endmodule
