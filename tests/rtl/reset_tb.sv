`timescale 1ns / 1fs

module reset_tb;

    logic       rst_n;
    logic       fref = 1'b0;
    logic       ckv;
    logic       fref_dly;
    logic       ckvs;
    logic       ckr;
    logic       tdc_start;
    logic [4:0] count;
    logic [4:0] vpa;
    logic [7:0] tdc;
    logic       sclk = 1'b0;
    logic       scs_n = 1'b1;
    logic       sdi = 1'b0;
    logic       sdo;
    logic       bias_en;
    logic       dco_en;
    logic [4:0] band;
    logic [7:0] fine;
    logic [8:0] dtc_code;
    logic       out_en;
    logic       lock;
    logic       lock_lost;
    logic       ref_lost;
    logic       cal_fail;
    logic       fcw_refused;

    funsync_logic dut (
        .fref        (fref),
        .ckr         (ckr),
        .div32       (count[4]),
        .rst_n       (rst_n),
        .tdc         (tdc),
        .vpa         (vpa),
        .sclk        (sclk),
        .scs_n       (scs_n),
        .sdi         (sdi),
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

    always #10.0 fref = !fref;

    funsync_dco_standin dco (
        .band (band),
        .fine (fine),
        .en   (dco_en),
        .ckv  (ckv)
    );

    funsync_dtc_standin dtc (
        .fref     (fref),
        .code     (dtc_code),
        .fref_dly (fref_dly)
    );

    funsync_vpa_standin counter (
        .ckv   (ckv),
        .rst_n (rst_n),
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

    // UNKNOWN OUTPUTS
    // Every output is sampled each nanosecond from the moment reset is asserted; an output counts
    // once however often it is unknown.
    localparam int OUTPUTS = 12;

    logic [OUTPUTS-1:0] unknown = '0;
    logic               sampling = 1'b0;

    function automatic logic is_unknown(input logic [8:0] value);
        is_unknown = $isunknown(value);
    endfunction

    always #1.0 if (sampling) begin
        unknown[0]  |= is_unknown({8'd0, sdo});
        unknown[1]  |= is_unknown({8'd0, bias_en});
        unknown[2]  |= is_unknown({8'd0, dco_en});
        unknown[3]  |= is_unknown({4'd0, band});
        unknown[4]  |= is_unknown({1'b0, fine});
        unknown[5]  |= is_unknown(dtc_code);
        unknown[6]  |= is_unknown({8'd0, out_en});
        unknown[7]  |= is_unknown({8'd0, lock});
        unknown[8]  |= is_unknown({8'd0, lock_lost});
        unknown[9]  |= is_unknown({8'd0, ref_lost});
        unknown[10] |= is_unknown({8'd0, cal_fail});
        unknown[11] |= is_unknown({8'd0, fcw_refused});
    end

    initial begin
        int total;
        rst_n = 1'b1;
        #3.0 rst_n = 1'b0;
        #0.5 sampling = 1'b1;
        #200.0 rst_n = 1'b1;
        #20000.0;

        total = 0;
        for (int i = 0; i < OUTPUTS; i++)
            total += int'(unknown[i]);
        $display("unknown_outputs = %0d", total);
        $display("state %0d, band %0d, lock %b", dut.state, band, lock);
        if (total == 0 && dco_en === 1'b1)
            $display("BENCH PASS");
        else
            $display("BENCH FAIL");
        $finish;
    end

endmodule
