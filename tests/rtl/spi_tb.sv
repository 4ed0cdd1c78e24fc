`timescale 1ns / 1ps

module spi_tb;

    logic       rst_n;
    logic       fref = 1'b0;
    logic       ckr = 1'b0;
    logic       div32 = 1'b0;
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

    // The loop clock runs free here; only the register block and its crossings are under test.
    funsync_logic dut (
        .fref        (fref),
        .ckr         (ckr),
        .div32       (div32),
        .rst_n       (rst_n),
        .por_n       (rst_n),
        .tdc         (8'h0f),
        .vpa         (5'd0),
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
    always #10.0 ckr = !ckr;
    always #20.0 div32 = !div32;

    int failures = 0;

    task automatic check(input logic condition, input string message);
        if (!condition) begin
            $display("FAIL %s", message);
            failures++;
        end
    endtask

    // MASTER
    // Mode 0 at 5 MHz. A frame of other than 24 edges is sent by giving `bits`.
    task automatic frame(input logic [23:0] word, input int bits, output logic [15:0] read);
        read = '0;
        scs_n = 1'b0;
        #100.0;
        for (int i = 0; i < bits; i++) begin
            sdi = (i < 24) ? word[23 - i] : 1'b0;
            #100.0 sclk = 1'b1;
            if (i >= 8 && i < 24)
                read = {read[14:0], sdo};
            #100.0 sclk = 1'b0;
        end
        #100.0 scs_n = 1'b1;
        #200.0;
    endtask

    task automatic write(input logic [6:0] address, input logic [15:0] data);
        logic [15:0] unused;
        frame({1'b1, address, data}, 24, unused);
    endtask

    task automatic read(input logic [6:0] address, output logic [15:0] data);
        frame({1'b0, address, 16'd0}, 24, data);
    endtask

    task automatic expect_read(input logic [6:0] address, input logic [15:0] value, input string name);
        logic [15:0] data;
        read(address, data);
        check(data === value, $sformatf("%s reads %h, expected %h", name, data, value));
    endtask

    task automatic load(input logic [4:0] integer_part, input logic [15:0] fraction);
        write(7'h01, {11'd0, integer_part});
        write(7'h02, fraction);
        write(7'h03, 16'd0);
        #200.0;
    endtask

    initial begin
        logic [15:0] data;
        logic [15:0] unused;
        logic        toggle;

        rst_n = 1'b0;
        #35.0 rst_n = 1'b1;
        #500.0;

        // Reset values
        expect_read(7'h00, 16'h0f51, "ID");
        expect_read(7'h01, 16'd15, "FCW_INT");
        expect_read(7'h02, 16'hb333, "FCW_FRAC");
        expect_read(7'h04, 16'd0, "MODE");
        expect_read(7'h05, 16'd16, "BAND_SET");
        expect_read(7'h06, 16'd128, "FINE_SET");
        expect_read(7'h07, 16'd10, "BIAS_WAIT");
        expect_read(7'h08, 16'd29408, "K_REF_PRESET");
        expect_read(7'h09, 16'd108, "TDC_STAGE");
        expect_read(7'h0a, 16'd34871, "DCO_GAIN");
        expect_read(7'h18, 16'hdff7, "STORED_STEP_UP");
        expect_read(7'h19, 16'd9136, "STORED_STEP_DOWN");
        expect_read(7'h1a, 16'd1, "STORED_TRIM");

        // Write and read back
        write(7'h05, 16'd9);
        write(7'h06, 16'd77);
        expect_read(7'h05, 16'd9, "BAND_SET after write");
        expect_read(7'h06, 16'd77, "FINE_SET after write");
        write(7'h18, 16'he480);
        write(7'h19, 16'd7040);
        expect_read(7'h18, 16'he480, "STORED_STEP_UP after write");
        expect_read(7'h19, 16'd7040, "STORED_STEP_DOWN after write");
        write(7'h1a, 16'hfffd);
        expect_read(7'h1a, 16'd5, "STORED_TRIM after write, bits 2:0 only");

        // Garbled frames change nothing
        frame({1'b1, 7'h05, 16'd3}, 23, unused);
        frame({1'b1, 7'h05, 16'd3}, 25, unused);
        frame({1'b1, 7'h06, 16'd3}, 0, unused);
        expect_read(7'h05, 16'd9, "BAND_SET after short and long frames");
        expect_read(7'h06, 16'd77, "FINE_SET after an empty frame");
        frame({1'b1, 7'h03, 16'd0}, 25, unused);
        #200.0;
        check(dut.fcw_request == 21'd1028915, "a long LOAD frame loads no channel");

        // Channel loads and refusals
        load(5'd14, 16'h8000);
        check(dut.fcw_request == 21'd950272 && fcw_refused === 1'b0, "FCW 14.5 accepted");
        load(5'd12, 16'h0000);
        check(dut.fcw_request == 21'd786432 && fcw_refused === 1'b0, "FCW 12.0 accepted");
        load(5'd16, 16'h0000);
        check(dut.fcw_request == 21'd1048576 && fcw_refused === 1'b0, "FCW 16.0 accepted");
        load(5'd16, 16'h0001);
        check(dut.fcw_request == 21'd1048576 && fcw_refused === 1'b1, "FCW just above 16.0 refused, last kept");
        write(7'h13, 16'd0);
        check(fcw_refused === 1'b0, "CLEAR resets FCW_REFUSED");
        load(5'd11, 16'hffff);
        check(dut.fcw_request == 21'd1048576 && fcw_refused === 1'b1, "FCW just below 12.0 refused, last kept");
        read(7'h10, data);
        check(data[4] === 1'b1, "STATUS shows FCW_REFUSED");
        write(7'h13, 16'd0);

        // Modes cross into the loop domain through their own toggle
        toggle = dut.spi_mode_toggle;
        frame({1'b1, 7'h04, 16'h0080}, 23, unused);
        #200.0;
        check(dut.spi_mode_toggle === toggle && dut.cfg_mode == 8'h00, "a short MODE frame neither toggles nor applies");
        write(7'h04, 16'h0080);
        check(dut.spi_mode_toggle === !toggle, "a MODE write flips the mode toggle");
        #200.0;
        check(out_en === 1'b1 && dut.cfg_mode == 8'h80, "output-enable force");
        write(7'h04, 16'h0002);
        #200.0;
        check(band == 5'd9 && fine == 8'd77 && out_en === 1'b1, "open loop drives BAND_SET and FINE_SET");
        read(7'h10, data);
        check(data[12:8] == 5'd9, "STATUS shows the band");
        write(7'h04, 16'h0000);

        // Read-only registers
        read(7'h11, data);
        check(data == dut.k_ref, "K_REF readable");
        read(7'h12, data);
        check(data == dut.track_count, "TRACK_COUNT readable");
        read(7'h0c, data);
        check(data == {13'd0, dut.trim}, "TRIM readable");

        if (failures == 0)
            $display("BENCH PASS");
        else
            $display("BENCH FAIL");
        $finish;
    end

endmodule
