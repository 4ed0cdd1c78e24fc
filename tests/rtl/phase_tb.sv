`timescale 1ns / 1ps

module phase_tb;

    localparam real TREF    = 20.0;     // ns
    localparam real D0      = 0.5;      // ns
    localparam real LSB     = 0.005;    // ns per DTC code
    localparam real SETUP   = 0.150;    // ns
    localparam real STAGE   = 0.025;    // ns
    localparam int  VOFFSET = 9;        // counter value of edge 0
    localparam int  PRESET  = (7 << 16) | 39322;  // 7.6, integer part must be ignored

    logic               ckr = 1'b0;
    logic               rst_n;
    logic        [7:0]  tdc = 8'h0f;
    logic        [4:0]  vpa = 5'd0;
    logic        [20:0] fcw;
    logic        [15:0] k_dtc;
    logic        [15:0] tdc_gain;
    logic        [8:0]  dtc_code;
    logic signed [15:0] phe;
    logic               phe_valid;
    logic               full_scale;
    logic signed [15:0] phe_monitor;

    funsync_phase dut (
        .ckr         (ckr),
        .rst_n       (rst_n),
        .tdc         (tdc),
        .vpa         (vpa),
        .fcw         (fcw),
        .acc_preset  (21'(PRESET)),
        .k_dtc       (k_dtc),
        .tdc_gain    (tdc_gain),
        .tdc_gain_next (tdc_gain),
        .park        (1'b0),
        .align       (1'b0),
        .search      (1'b0),
        .search_next (1'b0),
        .search_step (16'd0),
        .dtc_code    (dtc_code),
        .fraction    (),
        .count_error (),
        .phe         (phe),
        .phe_valid   (phe_valid),
        .full_scale  (full_scale),
        .phe_monitor (phe_monitor)
    );

    int failures = 0;
    int checks = 0;

    function automatic int code_of(input longint acc, input int gain);
        longint product;
        product = (65536 - (acc & 65535)) * longint'(gain);
        code_of = int'((product + (1 << 22)) >>> 23);
        if (code_of > 511)
            code_of = 511;
    endfunction

    function automatic int ones(input logic [7:0] code);
        ones = 0;
        for (int i = 0; i < 8; i++)
            ones += code[i];
    endfunction

    // Each lag (in DCO periods, positive when CKV is late) is held for two cycles between zero-lag cycles.
    real lags [$];

    // ONE CHANNEL
    task automatic run_channel(input real fcw_real);
        real     tv;
        real     lag_list [10];
        longint  acc;       // unwrapped ideal accumulator, 16 fractional bits
        int      k;

        tv       = TREF / fcw_real;
        fcw      = 21'(int'(fcw_real * 65536.0));
        k_dtc    = 16'(int'(tv / LSB * 128.0));
        tdc_gain = 16'(int'(STAGE / tv * 65536.0));
        lag_list = '{0.050 / tv, -0.050 / tv, 0.06, -0.06, 1.0, -1.0, 1.03, -1.03, 0.3, -0.3};
        lags.delete();
        repeat (3)
            lags.push_back(0.0);
        foreach (lag_list[i]) begin
            lags.push_back(lag_list[i]);
            lags.push_back(lag_list[i]);
            lags.push_back(0.0);
            lags.push_back(0.0);
        end

        rst_n = 1'b0;
        #5 rst_n = 1'b1;
        #5;

        checks++;
        if (dtc_code !== 9'(code_of(PRESET, k_dtc))) begin
            $display("FAIL fcw %.4f: code %0d after reset, expected %0d", fcw_real, dtc_code, code_of(PRESET, k_dtc));
            failures++;
        end

        acc = PRESET & 65535;
        k = 0;
        foreach (lags[n]) begin
            real    lag;
            real    fref_dly;
            real    delta;
            longint m;
            int     stages;
            int     expected_code;
            int     count_term;
            int     tdc_term;
            int     expected_phe;
            int     dut_count;
            int     dut_tdc;
            real    measured;

            lag = lags[n];

            // SNAPSHOT OF THE IDEAL HARDWARE
            // Edge m of CKV falls at (m - acc) periods after the reference edge, plus the parking offset and the lag.
            fref_dly = D0 + LSB * real'(dtc_code);
            m = longint'($ceil(real'(acc) / 65536.0 + (fref_dly - D0 - 4.5 * STAGE) / tv - lag - 1.0e-9));
            delta = (real'(m) - real'(acc) / 65536.0 + lag) * tv + D0 + 4.5 * STAGE - fref_dly;
            stages = int'($floor(delta / STAGE));
            if (stages > 8)
                stages = 8;
            tdc = 8'((1 << stages) - 1);
            vpa = 5'(m + VOFFSET);
            #1;

            // REFERENCE PHASE ERROR
            expected_code = code_of(acc, k_dtc);
            count_term = int'(((acc >>> 16) + VOFFSET + 1 - vpa) & 31);
            if (count_term > 15)
                count_term -= 32;
            if (k == 0)
                count_term = 0;
            tdc_term = ((stages - 4) * int'(tdc_gain) + 32) >>> 6;
            expected_phe = count_term * 1024 + tdc_term;
            dut_count = int'($signed(dut.count_diff));
            dut_tdc = int'(dut.phe_tdc);
            measured = real'(phe) / 1024.0;

            checks++;
            if (dtc_code !== 9'(expected_code) || phe !== 16'(expected_phe)) begin
                $display("FAIL fcw %.4f cycle %0d: code %0d phe %0d, expected %0d and %0d",
                         fcw_real, k, dtc_code, phe, expected_code, expected_phe);
                failures++;
            end

            // FULL SCALE
            checks++;
            if (full_scale !== (k > 0 && count_term == 0 && (ones(tdc) == 0 || ones(tdc) == 8))) begin
                $display("FAIL fcw %.4f cycle %0d: full_scale %b with count term %0d and tdc %0d",
                         fcw_real, k, full_scale, count_term, ones(tdc));
                failures++;
            end

            // SIGN OF EACH TERM
            // Lags near a whole period keep the TDC in range, so both terms must follow the lag.
            if (lag != 0.0 && k > 0) begin
                logic near;
                logic wrong;
                near = (lag < 0.07 && lag > -0.07) || (lag > 0.99 && lag < 1.04) || (lag < -0.99 && lag > -1.04);
                wrong = (lag > 0.0) != (phe > 0) || phe == 0;
                if (near) begin
                    wrong |= (lag > 0.0) ? (dut_count < 0 || dut_tdc < 0) : (dut_count > 0 || dut_tdc > 0);
                    wrong |= (lag < 0.07 && lag > -0.07 && dut_tdc == 0) || (lag > 0.99 && dut_count != 1) ||
                             (lag < -0.99 && dut_count != -1);
                    wrong |= measured - lag > 0.035 || measured - lag < -0.035;
                end
                if (fcw_real == 16.25 && lag > 0.0 && lag < 0.05)
                    wrong |= stages != 6;
                checks++;
                if (wrong) begin
                    $display("FAIL fcw %.4f cycle %0d: lag %.4f gives count term %0d, tdc term %0d, phe %.4f",
                             fcw_real, k, lag, dut_count, dut_tdc, measured);
                    failures++;
                end
            end else if (k > 0) begin
                checks++;
                if (phe != 0) begin
                    $display("FAIL fcw %.4f cycle %0d: phe %.4f without lag", fcw_real, k, measured);
                    failures++;
                end
            end

            $display("fcw %7.4f cycle %2d  lag %7.4f  tdc %0d  vpa %2d  code %3d  count %2d  tdc term %5d  phe %8.4f",
                     fcw_real, k, lag, stages, vpa, dtc_code, dut_count, dut_tdc, measured);

            ckr = 1'b1;
            #1;
            checks++;
            if (phe_monitor !== 16'(expected_phe) || phe_valid !== 1'b1) begin
                $display("FAIL fcw %.4f cycle %0d: monitor %0d valid %b", fcw_real, k, phe_monitor, phe_valid);
                failures++;
            end
            #8 ckr = 1'b0;
            #10;

            acc += longint'(fcw);
            k++;
        end
    endtask

    initial begin
        run_channel(16.25);
        run_channel(15.7);
        $display("%0d checks, %0d failures", checks, failures);
        if (failures == 0)
            $display("BENCH PASS");
        else
            $display("BENCH FAIL");
        $finish;
    end

endmodule
