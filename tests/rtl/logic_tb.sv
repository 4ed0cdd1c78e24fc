`timescale 1ns / 1fs

// Stand-in loop around funsync_logic with a DCO whose frequency can drift
module logic_harness #(
    parameter int  FCW      = 1028915,     // 15.7
    parameter int  MODE     = 0,
    parameter real F0       = 1130.0e6,
    parameter real KBAND    = 22.0e6,
    parameter real KDCO     = 0.4e6,
    parameter real D0       = 0.5,
    parameter real LSB      = 0.005,
    parameter real SETUP    = 0.150,
    parameter real STAGE    = 0.025,
    parameter int  BAND_SET = 16,
    parameter int  FINE_SET = 128,
    parameter real JITTER   = 0.001,       // ns rms added to every DCO half period
    parameter int  SEED     = 1
) (
    input logic rst_n
);

    localparam int TDC_STAGE = int'(STAGE / LSB * 16.0);

    logic       fref = 1'b0;
    logic       fref_on = 1'b1;
    real        drift = 0.0;               // Hz added to the DCO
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

    funsync_logic #(
        .FCW_RESET       (21'(FCW)),
        .MODE_RESET      (8'(MODE)),
        .BAND_RESET      (5'(BAND_SET)),
        .FINE_RESET      (8'(FINE_SET)),
        .TDC_STAGE_RESET (8'(TDC_STAGE))
    ) dut (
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

    // REFERENCE
    always begin
        #10.0;
        fref = fref_on ? !fref : 1'b0;
    end

    // DCO
    function automatic real half_period();
        half_period = 0.5e9 / (F0 + drift - KBAND * real'(band) - KDCO * real'(fine));
    endfunction

    int seed = SEED;

    function automatic real jitter_step();
        jitter_step = JITTER * real'($dist_normal(seed, 0, 1000)) / 1000.0;
    endfunction

    initial begin
        ckv = 1'b0;
        forever begin
            if (dco_en !== 1'b1)
                @(posedge dco_en);
            ckv = 1'b1;
            #(half_period() + jitter_step());
            ckv = 1'b0;
            #(half_period() + jitter_step());
        end
    end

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

    // MEASUREMENTS
    int      edges = 0;
    realtime lock_time = -1.0;
    realtime out_time = -1.0;
    int      early_outputs = 0;            // OUT_EN high while LOCK has never been high
    int      dco_edges_before_enable = 0;

    always @(posedge ckv) begin
        edges++;
        if (dco_en !== 1'b1)
            dco_edges_before_enable++;
    end

    always @(posedge lock)
        if (lock_time < 0.0)
            lock_time = $realtime;

    always @(posedge out_en)
        if (out_time < 0.0)
            out_time = $realtime;

    // DCO frequency over a number of reference periods
    task automatic frequency(input int periods, output real hertz);
        int start;
        start = edges;
        #(20.0 * periods);
        hertz = real'(edges - start) / (20.0e-9 * periods);
    endtask

    // SPI MASTER
    // Mode 0 at 10 MHz; a frame of `bits` edges lets the tests send garbled frames.
    task automatic spi_frame(input logic [23:0] word, input int bits, output logic [15:0] read);
        read = '0;
        scs_n = 1'b0;
        #50.0;
        for (int i = 0; i < bits; i++) begin
            sdi = word[23 - (i % 24)];
            #50.0 sclk = 1'b1;
            if (i >= 8 && i < 24)
                read = {read[14:0], sdo};
            #50.0 sclk = 1'b0;
        end
        #50.0 scs_n = 1'b1;
        #100.0;
    endtask

    task automatic spi_write(input logic [6:0] address, input logic [15:0] data);
        logic [15:0] unused;
        spi_frame({1'b1, address, data}, 24, unused);
    endtask

    task automatic spi_read(input logic [6:0] address, output logic [15:0] data);
        spi_frame({1'b0, address, 16'd0}, 24, data);
    endtask

    task automatic load_channel(input int word);
        spi_write(7'h01, 16'(word >> 16));
        spi_write(7'h02, 16'(word & 16'hffff));
        spi_write(7'h03, 16'd0);
    endtask

endmodule

module logic_tb;

    logic rst_n;
    int   failures = 0;

    task automatic check(input logic condition, input string message);
        if (!condition) begin
            $display("FAIL %s", message);
            failures++;
        end
    endtask

    // Relative DTC gain error against the stand-in, in percent
    function automatic real gain_error(input logic [15:0] k_ref, input real lsb);
        gain_error = 100.0 * (real'(k_ref) / 8.0 - 20.0 / lsb) / (20.0 / lsb);
    endfunction

    // CASES
    logic_harness #(.FCW(1028915)) busy_tt (.rst_n(rst_n));                               // 15.7
    logic_harness #(.FCW(786432), .KDCO(0.271e6), .LSB(0.004), .SEED(2)) integer_fast (.rst_n(rst_n));  // 12.0
    logic_harness #(.FCW(806093), .KDCO(0.469e6), .LSB(0.0074), .F0(1000.0e6), .KBAND(19.0e6), .SEED(3))
        busy_slow (.rst_n(rst_n));                                                          // 12.3
    logic_harness #(.FCW(786694), .SEED(4)) near_integer (.rst_n(rst_n));                           // 12.004
    logic_harness #(.FCW(953549), .KDCO(0.271e6), .LSB(0.004), .SEED(5)) busy_fast (.rst_n(rst_n));  // 14.55
    logic_harness #(.FCW(1028915), .LSB(0.0029), .SEED(6)) no_calibration (.rst_n(rst_n));  // K_REF above range

    real hertz;

    initial begin
        rst_n = 1'b0;
        #15.0 rst_n = 1'b1;
        #25000.0;

        $display("busy 15.7: lock %.2f us, out %.2f us, band %0d, K_REF error %.2f%%", busy_tt.lock_time / 1000.0,
                 busy_tt.out_time / 1000.0, busy_tt.band, gain_error(busy_tt.dut.calibration.k_ref, 0.005));
        $display("integer 12.0: lock %.2f us, band %0d", integer_fast.lock_time / 1000.0, integer_fast.band);
        $display("busy 12.3 slow: lock %.2f us, band %0d, K_REF error %.2f%%", busy_slow.lock_time / 1000.0,
                 busy_slow.band, gain_error(busy_slow.dut.calibration.k_ref, 0.0074));
        $display("near 12.004: lock %.2f us, band %0d, K_REF error %.2f%%", near_integer.lock_time / 1000.0,
                 near_integer.band, gain_error(near_integer.dut.calibration.k_ref, 0.005));
        $display("busy 14.55 fast: lock %.2f us, band %0d, K_REF error %.2f%%", busy_fast.lock_time / 1000.0,
                 busy_fast.band, gain_error(busy_fast.dut.calibration.k_ref, 0.004));
        $display("no calibration: cal_fail %b lock %b out_en %b", no_calibration.cal_fail, no_calibration.lock,
                 no_calibration.out_en);

        if (failures == 0)
            $display("BENCH PASS");
        else
            $display("BENCH FAIL");
        $finish;
    end

`ifdef TRACE
    always @(posedge `TRACE.ckr)
        $display("%8.1f st %0d cnt %3d band %2d fine %3d code %3d tdc %08b vpa %2d phe %6.3f int %7.2f kdtc %6.2f kref %7.1f gain %6.1f set %b lock %b out %b",
                 $realtime, `TRACE.dut.state, `TRACE.dut.count, `TRACE.band, `TRACE.fine, `TRACE.dtc_code,
                 `TRACE.tdc, `TRACE.vpa, real'(`TRACE.dut.phe) / 1024.0, real'(`TRACE.dut.integrator) / 4096.0,
                 real'(`TRACE.dut.k_dtc) / 128.0, real'(`TRACE.dut.k_ref) / 8.0, real'(`TRACE.dut.gain) / 256.0,
                 `TRACE.dut.settled, `TRACE.lock, `TRACE.out_en);
`endif

endmodule
