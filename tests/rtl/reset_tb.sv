`timescale 1ns / 1fs

module reset_tb;

    logic       rst_n;
    logic       por_n;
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
    logic [2:0] trim;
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
    localparam int OUTPUTS = 13;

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
        unknown[12] |= is_unknown({6'd0, trim});
    end

    // SPI MASTER
    task automatic spi_frame(input logic [23:0] word, output logic [15:0] read);
        read = '0;
        scs_n = 1'b0;
        #40.0;
        for (int i = 0; i < 24; i++) begin
            sdi = word[23 - i];
            #20.0 sclk = 1'b1;
            if (i >= 8)
                read = {read[14:0], sdo};
            #20.0 sclk = 1'b0;
        end
        #40.0 scs_n = 1'b1;
        #100.0;
    endtask

    task automatic spi_write(input logic [6:0] address, input logic [15:0] data);
        logic [15:0] unused;
        spi_frame({1'b1, address, data}, unused);
    endtask

    task automatic spi_read(input logic [6:0] address, output logic [15:0] data);
        spi_frame({1'b0, address, 16'd0}, data);
    endtask

    int failures = 0;

    task automatic check(input logic condition, input string message);
        if (!condition) begin
            $display("FAIL %s", message);
            failures++;
        end
    endtask

    // RESETS
    // Both resets start the part. Stored values for band 14 and FINE 92.5 on 15.7 and the STORED mode
    // are then written while RST_N alone is low, and the start that follows must use them. POR_N
    // finally returns the registers to their reset values.
    initial begin
        int          total;
        int          searched;
        realtime     released;
        logic [15:0] value;
        rst_n = 1'b1;
        por_n = 1'b1;
        #3.0;
        rst_n = 1'b0;
        por_n = 1'b0;
        #0.5 sampling = 1'b1;
        #200.0;
        rst_n = 1'b1;
        por_n = 1'b1;
        #20000.0;
        $display("power-on start: state %0d, band %0d, lock %b", dut.state, band, lock);

        // RST_N alone
        rst_n = 1'b0;
        spi_write(7'h04, 16'h0100);
        spi_write(7'h14, 16'd14);
        spi_write(7'h15, 16'd23680);
        spi_write(7'h16, 16'd32000);
        spi_write(7'h17, 16'd32000);
        spi_write(7'h18, 16'he480);
        spi_write(7'h19, 16'd7040);
        check(dco_en === 1'b0 && lock === 1'b0, "RST_N holds the loop");
        rst_n = 1'b1;
        released = $realtime;
        searched = 0;
        while (lock !== 1'b1 && $realtime - released < 10000.0) begin
            @(posedge fref);
            if (dut.state == 3'd1)
                searched = 1;
        end
        $display("stored start after RST_N: lock %.2f us after release, band %0d, band search %0d",
                 ($realtime - released) / 1000.0, band, searched);
        check(lock === 1'b1 && $realtime - released < 8000.0 && band == 5'd14 && searched == 0,
              "stored start from values written while RST_N was low");
        #1000.0;
        spi_read(7'h04, value);
        check(value == 16'h0100, "MODE kept through RST_N");
        spi_read(7'h14, value);
        check(value == 16'd14, "STORED_BAND reads back the band of the lock");
        spi_read(7'h15, value);
        $display("STORED_INTEGRAL %.2f after the lock", real'(value) / 256.0);
        check(value > 16'd23168 && value < 16'd24192, "STORED_INTEGRAL reads back within 2 codes of FINE 92.5");
        spi_read(7'h18, value);
        check(value == 16'he480 && dut.step_up == -28'sd225280, "STORED_STEP_UP written under RST_N, used and kept at the lock");
        spi_read(7'h19, value);
        check(value == 16'd7040 && dut.step_down == 28'sd225280, "STORED_STEP_DOWN written under RST_N, used and kept at the lock");

        // POR_N
        rst_n = 1'b0;
        por_n = 1'b0;
        #200.0;
        rst_n = 1'b1;
        por_n = 1'b1;
        spi_read(7'h04, value);
        check(value == 16'h0000, "POR_N clears MODE");
        spi_read(7'h14, value);
        check(value == 16'd16, "POR_N returns STORED_BAND to BAND_RESET");
        spi_read(7'h18, value);
        check(value == 16'hdff7, "POR_N returns STORED_STEP_UP to STEP_UP_RESET");
        #2000.0;

        total = 0;
        for (int i = 0; i < OUTPUTS; i++)
            total += int'(unknown[i]);
        $display("unknown_outputs = %0d", total);
        $display("state %0d, band %0d, lock %b", dut.state, band, lock);
        if (total == 0 && dco_en === 1'b1 && failures == 0)
            $display("BENCH PASS");
        else
            $display("BENCH FAIL");
        $finish;
    end

endmodule
