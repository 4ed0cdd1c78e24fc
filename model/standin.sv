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
