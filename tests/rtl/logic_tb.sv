`timescale 1ns / 1fs

// Stand-in loop around funsync_logic with a DCO whose frequency can drift
module logic_harness #(
    parameter int  FCW      = 1028915,     // 15.7
    parameter int  MODE     = 0,
    parameter real F0       = 1130.0e6,
    parameter real KBAND    = 22.0e6,
    parameter real KDCO     = 0.4e6,
    parameter real KTRIM    = 0.1,         // share of frequency a TRIM code from the reset code 1
    parameter real D0       = 0.5,
    parameter real LSB      = 0.005,
    parameter real SETUP    = 0.150,
    parameter real STAGE    = 0.025,
    parameter int  BAND_SET = 16,
    parameter int  FINE_SET = 128,
    parameter int  INTEGRAL = 32768,       // stored FINE, 8.8
    parameter int  K_REF    = 29408,
    parameter int  DCO_GAIN = 34871,
    parameter int  BIAS_WAIT = 10,
    parameter real JITTER   = 0.001,       // ns rms added to every DCO half period
    parameter int  SEED     = 1
) (
    input logic rst_n
);

    localparam int TDC_STAGE = int'(STAGE / LSB * 16.0);

    logic       fref = 1'b0;
    logic       fref_on = 1'b1;
    real        drift = 0.0;               // Hz added to the DCO
    real        kick = 0.0;                // ns added once to the next DCO half period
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
    logic [2:0] trim;
    logic [8:0] dtc_code;
    logic       out_en;
    logic       lock;
    logic       lock_lost;
    logic       ref_lost;
    logic       cal_fail;
    logic       fcw_refused;

    funsync_logic #(
        .FCW_RESET       (21'(FCW)),
        .MODE_RESET      (9'(MODE)),
        .BAND_RESET      (5'(BAND_SET)),
        .INTEGRAL_RESET  (16'(INTEGRAL)),
        .FINE_RESET      (8'(FINE_SET)),
        .BIAS_WAIT_RESET (8'(BIAS_WAIT)),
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
        .sclk        (sclk),
        .scs_n       (scs_n),
        .sdi         (sdi),
        .sdo         (sdo),
        .bias_en     (bias_en),
        .dco_en      (dco_en),
        .band        (band),
        .fine        (fine),
        .trim        (trim),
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
        half_period = 0.5e9 / ((F0 + drift - KBAND * real'(band) - KDCO * real'(fine)) * (1.0 + KTRIM * (real'(trim) - 1.0)));
    endfunction

    int  seed = SEED;
    real extra;

    function automatic real jitter_step();
        jitter_step = JITTER * real'($dist_normal(seed, 0, 1000)) / 1000.0;
    endfunction

    initial begin
        ckv = 1'b0;
        forever begin
            if (dco_en !== 1'b1)
                @(posedge dco_en);
            ckv = 1'b1;
            extra = kick;
            kick = 0.0;
            #(half_period() + jitter_step() + extra);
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
    int      early_outputs = 0;            // OUT_EN rising before lock or off the requested FCW

    realtime last_edge = 0.0;

    always @(posedge ckv) begin
        edges++;
        last_edge = $realtime;
    end

    always @(posedge lock)
        if (lock_time < 0.0)
            lock_time = $realtime;

    always @(posedge out_en)
        if (out_time < 0.0)
            out_time = $realtime;

    always @(posedge out_en)
        if (lock_time < 0.0 || dut.fcw_work != 21'(FCW))
            early_outputs++;

    realtime bias_time = -1.0;
    realtime enable_time = -1.0;

    always @(posedge bias_en)
        bias_time = $realtime;

    always @(posedge dco_en)
        enable_time = $realtime;

    // DCO frequency from the CKV edges in a number of reference periods
    task automatic frequency(input int periods, output real hertz);
        int      start;
        realtime start_time;
        @(posedge ckv);
        start = edges;
        start_time = last_edge;
        #(20.0 * periods);
        hertz = real'(edges - start) / ((last_edge - start_time) * 1.0e-9);
    endtask

    // SPI MASTER
    // Mode 0 at 10 MHz; a frame of `bits` edges lets the tests send garbled frames.
    task automatic spi_frame(input logic [23:0] word, input int bits, output logic [15:0] read);
        read = '0;
        scs_n = 1'b0;
        #40.0;
        for (int i = 0; i < bits; i++) begin
            sdi = word[23 - (i % 24)];
            #20.0 sclk = 1'b1;
            if (i >= 8 && i < 24)
                read = {read[14:0], sdo};
            #20.0 sclk = 1'b0;
        end
        #40.0 scs_n = 1'b1;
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

    localparam real TREF = 20.0;

    logic rst_n;
    logic drift_done = 1'b0;
    int   failures = 0;

    task automatic check(input logic condition, input string message);
        if (!condition) begin
            $display("FAIL %s", message);
            failures++;
        end
    endtask

    // Relative DTC gain error against the stand-in, in percent
    function automatic real gain_error(input logic [15:0] k_ref, input real lsb);
        gain_error = 100.0 * (real'(k_ref) / 8.0 - TREF / lsb) / (TREF / lsb);
    endfunction

    function automatic real absolute(input real value);
        absolute = (value < 0.0) ? -value : value;
    endfunction

    // CASES
    // Stand-in DCO gains of 271, 400 and 469 kHz a FINE code bracket the corners.
    logic_harness #(.FCW(1028915)) busy_tt (.rst_n(rst_n));                                          // 15.7
    logic_harness #(.FCW(786432), .KDCO(0.271e6), .LSB(0.004), .SEED(2)) integer_fast (.rst_n(rst_n)); // 12.0
    logic_harness #(.FCW(806093), .KDCO(0.469e6), .LSB(0.0074), .F0(1000.0e6), .KBAND(19.0e6), .SEED(3))
        busy_slow (.rst_n(rst_n));                                                                     // 12.3
    logic_harness #(.FCW(786694), .SEED(4)) near_integer (.rst_n(rst_n));                             // 12.004
    logic_harness #(.FCW(953549), .KDCO(0.271e6), .LSB(0.004), .SEED(5)) busy_fast (.rst_n(rst_n));  // 14.55
    logic_harness #(.FCW(1048576), .KDCO(0.469e6), .LSB(0.0074), .F0(1000.0e6), .KBAND(19.0e6), .SEED(7))
        integer_slow (.rst_n(rst_n));                                                                  // 16.0
    logic_harness #(.FCW(1028915), .LSB(0.0029), .SEED(6)) no_calibration (.rst_n(rst_n));          // K_REF above range
    logic_harness #(.FCW(1002701), .LSB(0.004), .MODE(8'h40), .SEED(8)) frozen (.rst_n(rst_n));     // 15.3, 26% off
    logic_harness #(.FCW(1028915), .SEED(9)) start_gap (.rst_n(rst_n));
    logic_harness #(.MODE(8'h02), .BAND_SET(13), .FINE_SET(100)) open_loop (.rst_n(rst_n));
    logic_harness #(.FCW(1028915), .SEED(10)) drift (.rst_n(rst_n));
    logic_harness #(.FCW(786432), .F0(1108.7e6), .KBAND(15.0e6), .SEED(11)) band_high (.rst_n(rst_n));  // 12.0 near band 31
    logic_harness #(.FCW(1048576), .F0(845.0e6), .SEED(12)) band_low (.rst_n(rst_n));                  // 16.0 above band 0 at TRIM 1
    logic_harness #(.FCW(1028915), .MODE(8'h01), .SEED(13)) integer_mode (.rst_n(rst_n));             // 15.7 as 15
    logic_harness #(.FCW(1028915), .MODE(8'h04), .BAND_SET(13), .FINE_SET(150), .SEED(14))
        band_override (.rst_n(rst_n));
    logic_harness #(.FCW(1028915), .MODE(8'h18), .SEED(15)) gear_force (.rst_n(rst_n));               // 2 MHz gear held
    // Stored start from parameters only, band 14 and FINE 92.5 on 15.7, with no bias wait
    logic_harness #(.FCW(1028915), .MODE(9'h110), .BAND_SET(14), .INTEGRAL(23680), .K_REF(32000), .DCO_GAIN(32000),
                    .BIAS_WAIT(0), .SEED(16)) stored (.rst_n(rst_n));
    // Stored start from the default registers, whose band is out of reach
    logic_harness #(.FCW(1028915), .MODE(9'h100), .SEED(17)) stored_miss (.rst_n(rst_n));

    // START-UP
    task automatic start_checks(input string name, input realtime lock_time, input realtime out_time,
                                input int early, input realtime limit);
        $display("%-14s lock %6.2f us, output %6.2f us", name, lock_time / 1000.0, out_time / 1000.0);
        check(lock_time > 0.0 && lock_time <= limit, $sformatf("%s locks by %.1f us", name, limit / 1000.0));
        check(out_time >= lock_time, $sformatf("%s releases the output only at lock", name));
        check(early == 0, $sformatf("%s has no output before lock", name));
    endtask

    task automatic frequency_check(input string name, input real hertz, input int word);
        real target;
        target = real'(word) / 65536.0 * 50.0e6;
        $display("%-14s %.4f MHz against %.4f MHz", name, hertz / 1.0e6, target / 1.0e6);
        check(absolute(hertz - target) < 2.0e-4 * target, $sformatf("%s runs at the requested FCW", name));
    endtask

    real         hertz;
    logic [15:0] k_ref_held;
    int          stored_searched = 0;
    int          stored_gears = 0;

    initial begin
        rst_n = 1'b0;
        #15.0 rst_n = 1'b1;

        #20500.0;

        // Lock at every stand-in corner
        start_checks("busy 15.7", busy_tt.lock_time, busy_tt.out_time, busy_tt.early_outputs, 20000.0);
        start_checks("busy 12.3 slow", busy_slow.lock_time, busy_slow.out_time, busy_slow.early_outputs, 20000.0);
        start_checks("busy 14.55 fast", busy_fast.lock_time, busy_fast.out_time, busy_fast.early_outputs, 20000.0);
        start_checks("integer 12 fast", integer_fast.lock_time, integer_fast.out_time, integer_fast.early_outputs, 20000.0);
        start_checks("integer 16 slow", integer_slow.lock_time, integer_slow.out_time, integer_slow.early_outputs, 20000.0);
        start_checks("12.0 band 31", band_high.lock_time, band_high.out_time, band_high.early_outputs, 20000.0);
        start_checks("16.0 band 0", band_low.lock_time, band_low.out_time, band_low.early_outputs, 20000.0);
        $display("extreme bands: %0d and %0d at TRIM %0d", band_high.band, band_low.band, band_low.trim);
        check(band_high.band >= 5'd30, "band search reaches the slow end");
        check(band_low.trim == 3'd2, "TRIM steps up once for a channel above band 0");

        // Modes
        start_checks("integer-N", integer_mode.lock_time, integer_mode.out_time, 0, 20000.0);
        check(integer_mode.dut.fcw_work == 21'd983040 && integer_mode.dut.calibration.calibrated == 1'b0,
              "integer-N locks on the integer part with calibration frozen");
        start_checks("band override", band_override.lock_time, band_override.out_time, band_override.early_outputs, 20000.0);
        check(band_override.band == 5'd13 && band_override.dut.search_done == 1'b0, "band override skips the search");
        start_checks("gear force", gear_force.lock_time, gear_force.out_time, gear_force.early_outputs, 20000.0);
        check(gear_force.dut.gear == 2'd1, "gear force holds the 2 MHz gear");
        start_checks("stored", stored.lock_time, stored.out_time, stored.early_outputs, 8000.0);
        check(stored.band == 5'd14 && stored.dut.stored_miss == 1'b0 && stored_searched == 0,
              "stored start skips the band search");
        start_checks("stored miss", stored_miss.lock_time, stored_miss.out_time, stored_miss.early_outputs, 20000.0);
        check(stored_miss.dut.stored_miss == 1'b1 && stored_miss.dut.status_ckr[13] == 1'b1,
              "stored start out of reach falls back and flags it");

        // Calibration
        $display("K_REF error: busy 15.7 %.2f%%, 12.3 slow %.2f%%, 14.55 fast %.2f%%",
                 gain_error(busy_tt.dut.k_ref, 0.005), gain_error(busy_slow.dut.k_ref, 0.0074),
                 gain_error(busy_fast.dut.k_ref, 0.004));
        check(absolute(gain_error(busy_tt.dut.k_ref, 0.005)) < 1.0, "K_REF within 1% at 15.7");
        check(absolute(gain_error(busy_slow.dut.k_ref, 0.0074)) < 1.0, "K_REF within 1% at 12.3 slow");
        check(absolute(gain_error(busy_fast.dut.k_ref, 0.004)) < 1.0, "K_REF within 1% at 14.55 fast");
        k_ref_held = integer_fast.dut.k_ref;
        #400.0;
        check(integer_fast.dut.k_ref == k_ref_held, "calibration frozen on an integer channel");

        // Measured DCO gain, FINE codes a unit of FCW
        $display("gain: 15.7 %.1f (125.0), 12.3 slow %.1f (106.6), 14.55 fast %.1f (184.5)",
                 real'(busy_tt.dut.gain) / 256.0, real'(busy_slow.dut.gain) / 256.0, real'(busy_fast.dut.gain) / 256.0);
        check(absolute(real'(busy_tt.dut.gain) / 256.0 / 125.0 - 1.0) < 0.1, "gain measured within 10% at 400 kHz");
        check(absolute(real'(busy_slow.dut.gain) / 256.0 / 106.6 - 1.0) < 0.1, "gain measured within 10% at 469 kHz");
        check(absolute(real'(busy_fast.dut.gain) / 256.0 / 184.5 - 1.0) < 0.1, "gain measured within 10% at 271 kHz");
        $display("gain on integer channels: 12.0 fast %.1f (184.5), 16.0 slow %.1f (106.6)",
                 real'(integer_fast.dut.gain) / 256.0, real'(integer_slow.dut.gain) / 256.0);
        check(absolute(real'(integer_fast.dut.gain) / 256.0 / 184.5 - 1.0) < 0.1 &&
              absolute(real'(integer_slow.dut.gain) / 256.0 / 106.6 - 1.0) < 0.1, "gain measured within 10% on integer channels");
        check(absolute(real'(busy_tt.dut.step_up) / 4096.0 + 55.0) < 3.0 &&
              absolute(real'(busy_tt.dut.step_down) / 4096.0 - 55.0) < 3.0, "band steps measured within 3 codes");

        // No lock on a DTC gain 26% off with calibration frozen
        check(frozen.lock_time < 0.0 && frozen.out_en === 1'b0, "no lock with a DTC gain 26% off");

        fork
            // Frequencies in lock
            begin
                busy_tt.frequency(100, hertz);
                frequency_check("busy 15.7", hertz, 1028915);
                integer_fast.frequency(100, hertz);
                frequency_check("integer 12", hertz, 786432);
            end
            begin
                busy_slow.frequency(100, hertz);
                frequency_check("busy 12.3 slow", hertz, 806093);
            end
        join

        fork
            // Hop inside FINE's reach, 15.7 to 15.8
            begin
                realtime gate_time;
                realtime move_time;
                busy_tt.load_channel(1035469);
                wait (busy_tt.out_en === 1'b0);
                gate_time = $realtime;
                check(busy_tt.lock === 1'b0, "LOCK falls with the output at a hop");
                wait (busy_tt.dut.fcw_work == 21'd1035469);
                move_time = $realtime;
                check(move_time > gate_time + TREF, "OUT_EN falls before the channel moves");
                check(busy_tt.dut.state != 3'd1, "hop inside reach needs no band search");
                #10000.0;
                check(busy_tt.lock === 1'b1 && busy_tt.out_en === 1'b1 && busy_tt.lock_lost === 1'b0,
                      "relock after a hop inside reach, no loss flagged");
                busy_tt.frequency(100, hertz);
                frequency_check("hop 15.8", hertz, 1035469);
            end

            // Hop beyond reach, 14.55 to 12.3, with a band search
            begin
                int searched;
                busy_fast.load_channel(806093);
                searched = 0;
                repeat (200) begin
                    @(posedge busy_fast.ckr);
                    if (busy_fast.dut.state == 3'd1) begin
                        searched = 1;
                        check(busy_fast.out_en === 1'b0, "output gated during a band search");
                    end
                end
                check(searched == 1, "hop beyond reach runs the band search");
                #16000.0;
                check(busy_fast.lock === 1'b1 && busy_fast.out_en === 1'b1 && busy_fast.lock_lost === 1'b0,
                      "relock after a hop beyond reach, no loss flagged");
                busy_fast.frequency(100, hertz);
                frequency_check("hop 12.3", hertz, 806093);
            end

            // Reference gap after lock
            begin
                logic [4:0] band_held;
                logic [8:0] code_held;
                logic [7:0] fine_before;
                int         worst;
                realtime    stop_time;
                #200.0;
                @(negedge integer_fast.fref);
                integer_fast.fref_on = 1'b0;
                stop_time = $realtime;
                #100.0;
                band_held = integer_fast.band;
                code_held = integer_fast.dtc_code;
                wait (integer_fast.ref_lost === 1'b1);
                $display("ref_lost after %.1f ns", $realtime - stop_time);
                check($realtime - stop_time < 16.0 * 32.0 / 600.0e6 * 1.0e9, "ref_lost within 16 DIV32 cycles");
                #1500.0;
                check(integer_fast.band == band_held && integer_fast.dtc_code == code_held, "codes hold while FREF is missing");
                integer_fast.fref_on = 1'b1;
                fine_before = integer_fast.fine;
                worst = 0;
                repeat (20) begin
                    @(posedge integer_fast.ckr);
                    #1.0;
                    worst = (int'(integer_fast.fine) - int'(fine_before) > worst) ? int'(integer_fast.fine) - int'(fine_before) :
                            (int'(fine_before) - int'(integer_fast.fine) > worst) ? int'(fine_before) - int'(integer_fast.fine) : worst;
                end
                $display("FINE moved by at most %0d codes after the reference returned", worst);
                // The realignment removes the whole cycles. The fraction left beyond the TDC's range is
                // pulled in by the 1 MHz gear at the fixed full-scale error, a few codes of FINE.
                check(worst <= 8, "the returning count realigns instead of stepping FINE");
                check(integer_fast.dut.gear == 2'd2, "loop resumes in the 1 MHz gear");
                wait (integer_fast.ref_lost === 1'b0);
                #2000.0;
                // The phase after a gap is arbitrary, so a loss may be flagged while the rest is pulled in.
                $display("lock_lost %b after the gap", integer_fast.lock_lost);
                check(integer_fast.lock === 1'b1 && integer_fast.dut.state == 3'd6, "loop resumes in lock after the gap");
                integer_fast.frequency(100, hertz);
                frequency_check("after gap", hertz, 786432);
            end

            // Forced slip: loss flagged, output stays on, lock returns
            begin
                #500.0 integer_slow.kick = 0.6;
                #400.0;
                check(integer_slow.lock_lost === 1'b1 && integer_slow.out_en === 1'b1, "slip sets LOCK_LOST, output stays on");
                #5000.0;
                check(integer_slow.lock === 1'b1, "lock returns after a slip");
                integer_slow.spi_write(7'h13, 16'd0);
                #200.0;
                check(integer_slow.lock_lost === 1'b0, "CLEAR resets LOCK_LOST");
            end

        join

        // Calibration that cannot succeed
        fork
            wait (no_calibration.cal_fail === 1'b1);
            #(45000.0 - $realtime);
        join_any
        disable fork;
        $display("no calibration: cal_fail %b at %.2f us, lock %b, output %b", no_calibration.cal_fail,
                 $realtime / 1000.0, no_calibration.lock, no_calibration.out_en);
        check(no_calibration.cal_fail === 1'b1 && no_calibration.out_time < 0.0, "failed calibration flagged, output never on");

        // Near-integer channel locks after its calibration channel
        start_checks("near 12.004", near_integer.lock_time, near_integer.out_time, near_integer.early_outputs, 26000.0);
        near_integer.frequency(100, hertz);
        frequency_check("near 12.004", hertz, 786694);
        $display("K_REF error near 12.004: %.2f%%", gain_error(near_integer.dut.k_ref, 0.005));
        check(absolute(gain_error(near_integer.dut.k_ref, 0.005)) < 1.0, "K_REF within 1% on the calibration channel");

        wait (drift_done);
        if (failures == 0)
            $display("BENCH PASS");
        else
            $display("BENCH FAIL");
        $finish;
    end

    // SEQUENCER, START GAP AND OPEN LOOP
    initial begin
        #1000.0;
        $display("bias_en %.1f ns, dco_en %.1f ns", busy_tt.bias_time, busy_tt.enable_time);
        check(busy_tt.bias_time > 15.0 && busy_tt.bias_time <= 15.0 + 3.0 * TREF, "BIAS_EN within three FREF edges of reset release");
        check(busy_tt.enable_time - busy_tt.bias_time > 9.5 * TREF &&
              busy_tt.enable_time - busy_tt.bias_time < 10.5 * TREF, "DCO_EN ten FREF cycles after BIAS_EN");
    end

    // Stored start: no bias wait, the 2 MHz gear from MODE in its acquisition, and no band search
    initial begin
        wait (stored.dco_en === 1'b1);
        #1.0;
        $display("stored: bias_en %.1f ns, dco_en %.1f ns", stored.bias_time, stored.enable_time);
        check(stored.enable_time - stored.bias_time < 1.5 * TREF, "DCO_EN a FREF cycle after BIAS_EN with no bias wait");
        while (stored.lock !== 1'b1) begin
            @(posedge stored.ckr);
            if (stored.dut.state == 3'd1)
                stored_searched++;
            if (stored.dut.state == 3'd3 && stored.dut.gear != 2'd1)
                stored_gears++;
        end
        check(stored_gears <= 1, "stored acquisition in the gear that MODE names");
    end

    // A reference gap during acquisition restarts the band search, and the channel still locks.
    initial begin
        #3000.0 start_gap.fref_on = 1'b0;
        #1000.0 start_gap.fref_on = 1'b1;
        wait (start_gap.ref_lost === 1'b0);
        #200.0;
        check(start_gap.dut.state <= 3'd2, "gap during acquisition restarts the band search");
        #22000.0;
        start_checks("start gap", start_gap.lock_time, start_gap.out_time, start_gap.early_outputs, 26000.0);
    end

    initial begin
        real hertz;
        #2000.0;
        open_loop.frequency(50, hertz);
        check(open_loop.band == 5'd13 && open_loop.fine == 8'd100 && open_loop.out_en === 1'b1,
              "open loop takes BAND and FINE from the registers with the output on");
        check(absolute(hertz - (1130.0e6 - 13.0 * 22.0e6 - 100.0 * 0.4e6)) < 2.0e6, "open-loop frequency");

        // Leaving open loop starts the sequence from the band search
        open_loop.spi_write(7'h04, 16'h0000);
        #100.0;
        check(open_loop.out_en === 1'b0, "output gated when open loop ends");
        #20000.0;
        check(open_loop.lock === 1'b1 && open_loop.out_en === 1'b1, "lock after leaving open loop");
        open_loop.spi_write(7'h04, 16'h0002);
        #200.0;
        check(open_loop.band == 5'd13 && open_loop.fine == 8'd100 && open_loop.lock === 1'b0, "open loop again from lock");
    end

    // Supply drift of 0.01 MHz a reference cycle, past FINE's reach
    initial begin
        logic [4:0] band_start;
        int         lost;
        wait (drift.lock === 1'b1);
        band_start = drift.band;
        lost = 0;
        fork
            repeat (4500) begin
                #TREF;
                drift.drift = drift.drift + 0.01e6;
            end
            forever @(posedge drift.ckr)
                if (drift.tdc == 8'h00 || drift.tdc == 8'hff)
                    lost++;
        join_any
        disable fork;
        $display("drift 45 MHz: band %0d to %0d, %0d tracking steps, FINE %0d, %0d cycles with the TDC at an end",
                 band_start, drift.band, drift.dut.track_count, drift.fine, lost);
        check(drift.dut.track_count >= 16'd1 && drift.band > band_start, "band tracking follows drift");
        check(drift.lock === 1'b1 && drift.lock_lost === 1'b0, "lock held through band tracking");
        drift_done = 1'b1;
    end

    // WATCHDOG
    initial begin
        #150000.0;
        $display("FAIL bench timed out");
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
