`timescale 1ns / 1fs

// Self-checking cases of the logic with its loops closed around the real-number model.
module funsync_logic_tb #(
    parameter logic [20:0] FCW_RESET      = 21'd1028915,
    parameter logic [8:0]  MODE_RESET     = 9'd0,
    parameter logic [4:0]  BAND_RESET     = 5'd16,
    parameter logic [15:0] INTEGRAL_RESET = 16'h8000,
    parameter logic [15:0] K_REF_RESET    = 16'd29408,
    parameter logic [15:0] DCO_GAIN_RESET = 16'd34871,
    parameter logic [15:0] STEP_UP_RESET  = 16'hdff7,
    parameter logic [15:0] STEP_DOWN_RESET = 16'd9136,
    parameter bit          RETIME_START   = 1'b0,
    parameter logic [7:0]  TDC_WORD_START = 8'd0
) ();

    localparam real T_REF     = 20.0;       // ns
    localparam real T_RELEASE = 100.0;      // ns
    localparam real T_SCLK    = 100.0;      // ns

    logic        fref;
    logic        fref_on;
    logic        rst_n;
    logic        por_n;
    logic        sclk;
    logic        scs_n;
    logic        sdi;
    logic        sdo;
    logic        ckv;
    logic        out_en;
    logic        lock;
    logic        lock_lost;
    logic        ref_lost;
    logic        cal_fail;
    logic        fcw_refused;
    logic [20:0] requested_fcw;
    int          assertions;

    funsync_model #(
        .FCW_RESET      (FCW_RESET),
        .MODE_RESET     (MODE_RESET),
        .BAND_RESET     (BAND_RESET),
        .INTEGRAL_RESET (INTEGRAL_RESET),
        .K_REF_RESET    (K_REF_RESET),
        .DCO_GAIN_RESET (DCO_GAIN_RESET),
        .STEP_UP_RESET  (STEP_UP_RESET),
        .STEP_DOWN_RESET (STEP_DOWN_RESET),
        .RETIME_START   (RETIME_START),
        .TDC_WORD_START (TDC_WORD_START)
    ) dut (
        .fref          (fref),
        .rst_n         (rst_n),
        .por_n         (por_n),
        .sclk          (sclk),
        .scs_n         (scs_n),
        .sdi           (sdi),
        .requested_fcw (requested_fcw),
        .sdo           (sdo),
        .ckv           (ckv),
        .out_en        (out_en),
        .lock          (lock),
        .lock_lost     (lock_lost),
        .ref_lost      (ref_lost),
        .cal_fail      (cal_fail),
        .fcw_refused   (fcw_refused),
        .failures      (assertions)
    );

    // REFERENCE AND RESET
    realtime released;                      // last reset release

    initial begin
        fref     = 1'b0;
        fref_on  = 1'b1;
        rst_n    = 1'b1;
        por_n    = 1'b1;
        released = T_RELEASE;
        #1;
        rst_n = 1'b0;
        por_n = 1'b0;
        #(T_RELEASE - 1);
        rst_n = 1'b1;
        por_n = 1'b1;
    end

    initial begin
        #(T_REF / 2);
        forever begin
            fref = fref_on;
            #(T_REF / 2);
            fref = 1'b0;
            #(T_REF / 2);
        end
    end

    // CHECKS
    string case_name;
    int    failures;

    initial failures = 0;

    task automatic check(input logic condition, input string message);
        if (condition === 1'b1) begin
            $display("CHECK PASS %s", message);
        end else begin
            $display("CHECK FAIL %s", message);
            failures = failures + 1;
        end
    endtask

    function automatic real absolute(input real value);
        absolute = (value < 0.0) ? -value : value;
    endfunction

    function automatic real word_mhz(input logic [20:0] word);
        word_mhz = real'(word) / 65536.0 * 50.0;
    endfunction

    // SPI MASTER
    // A frame of other than 24 edges is how the garbled frames are sent.
    task automatic spi_frame(input logic [23:0] frame, input int bits, output logic [15:0] read);
        read  = '0;
        scs_n = 1'b0;
        #(T_SCLK / 2);
        for (int k = 0; k < bits; k++) begin
            sdi = frame[23 - (k % 24)];
            #(T_SCLK / 2) sclk = 1'b1;
            if (k >= 8 && k < 24)
                read = {read[14:0], sdo};
            #(T_SCLK / 2) sclk = 1'b0;
        end
        #(T_SCLK / 2) scs_n = 1'b1;
        #(T_SCLK);
    endtask

    task automatic spi_write(input logic [6:0] address, input logic [15:0] data);
        logic [15:0] unused;
        spi_frame({1'b1, address, data}, 24, unused);
    endtask

    task automatic spi_read(input logic [6:0] address, output logic [15:0] data);
        spi_frame({1'b0, address, 16'd0}, 24, data);
    endtask

    task automatic load_channel(input logic [20:0] word);
        requested_fcw = word;
        spi_write(7'h01, 16'(word[20:16]));
        spi_write(7'h02, word[15:0]);
        spi_write(7'h03, 16'd0);
    endtask

    initial begin
        sclk          = 1'b0;
        scs_n         = 1'b1;
        sdi           = 1'b0;
        requested_fcw = FCW_RESET;
    end

    // RECORDS
    int      ckv_edges;
    realtime last_edge;
    realtime bias_time;
    realtime enable_time;
    realtime lock_time;
    realtime out_time;
    int      out_rises;
    int      lock_rises;
    int      wrong_locks;                   // LOCK rising with the loop off the requested FCW

    initial begin
        ckv_edges   = 0;
        last_edge   = 0.0;
        bias_time   = -1.0;
        enable_time = -1.0;
        lock_time   = -1.0;
        out_time    = -1.0;
        out_rises   = 0;
        lock_rises  = 0;
        lock_time   = -1.0;
        wrong_locks = 0;
    end

    always @(posedge ckv) begin
        ckv_edges = ckv_edges + 1;
        last_edge = $realtime;
    end

    always @(posedge dut.bias_en)
        if (bias_time < 0.0)
            bias_time = $realtime;

    always @(posedge dut.dco_en)
        if (enable_time < 0.0)
            enable_time = $realtime;

    always @(posedge lock) if (rst_n === 1'b1) begin
        lock_rises = lock_rises + 1;
        if (lock_time < 0.0)
            lock_time = $realtime;
        if (dut.logic_top.fcw_work !== requested_fcw)
            wrong_locks = wrong_locks + 1;
    end

    always @(posedge out_en) if (rst_n === 1'b1) begin
        out_rises = out_rises + 1;
        if (out_time < 0.0)
            out_time = $realtime;
    end

    // HELPERS
    // Lock records from here on, for a case that moves the loop while locked
    task automatic clear_lock_records();
        lock_rises  = 0;
        lock_time   = -1.0;
        wrong_locks = 0;
    endtask

    task automatic wait_cycles(input int count);
        repeat (count) @(posedge fref);
    endtask

    // Waits for LOCK for at most `limit` reference cycles.
    task automatic wait_lock(input int limit);
        int taken;
        taken = 0;
        while (lock !== 1'b1 && taken < limit) begin
            @(posedge fref);
            taken = taken + 1;
        end
    endtask

    task automatic measure_frequency(input int periods, output real hertz);
        int      start;
        realtime start_time;
        @(posedge ckv);
        start      = ckv_edges;
        start_time = last_edge;
        #(T_REF * periods);
        hertz = real'(ckv_edges - start) / ((last_edge - start_time) * 1.0e-9);
    endtask

    task automatic frequency_check(input string name);
        real hertz;
        real target;
        measure_frequency(100, hertz);
        target = word_mhz(requested_fcw) * 1.0e6;
        $display("%s: %.4f MHz against %.4f MHz", name, hertz / 1.0e6, target / 1.0e6);
        check(absolute(hertz - target) < 2.0e-4 * target, $sformatf("%s runs at the requested FCW", name));
    endtask

    // Called at LOCK; OUT_EN follows it by a few cycles.
    task automatic start_checks(input real limit_us);
        int taken;
        taken = 0;
        while (out_en !== 1'b1 && taken < 50) begin
            @(posedge fref);
            taken = taken + 1;
        end
        $display("lock %.2f us, output %.2f us after reset release",
                 (lock_time - released) / 1000.0, (out_time - released) / 1000.0);
        check(lock_time > 0.0 && lock_time - released <= limit_us * 1000.0,
              $sformatf("lock within %.1f us of reset release", limit_us));
        check(out_time > 0.0 && out_time >= lock_time, "output released only at lock");
        check(wrong_locks == 0, "LOCK only on the requested FCW");
    endtask

    // DTC GAIN AGAINST ITS TABLE
    // The true K_REF spans one DCO period of the requested channel on the model's rising-edge delays.
    realtime     gain_outside;              // last CKR edge with K_REF more than 1% off
    logic [20:0] gain_channel;
    real         gain_true;

    initial begin
        gain_outside = 0.0;
        gain_channel = '0;
        gain_true    = 1.0;
    end

    function automatic real true_k_ref();
        real period;
        int  code;
        period = 1000.0 / word_mhz(requested_fcw);
        code   = 1;
        while (code < 511 && dut.dtc.rise[code] - dut.dtc.rise[0] < period)
            code = code + 1;
        true_k_ref = (real'(code - 1) + (period - dut.dtc.rise[code - 1] + dut.dtc.rise[0]) /
                      (dut.dtc.rise[code] - dut.dtc.rise[code - 1])) * real'(requested_fcw) / 65536.0;
    endfunction

    always @(posedge dut.ckr) begin
        if (requested_fcw !== gain_channel) begin
            gain_channel = requested_fcw;
            gain_true    = true_k_ref();
        end
        if (absolute(real'(dut.logic_top.k_ref) / 8.0 / gain_true - 1.0) > 0.01)
            gain_outside = $realtime;
    end

    task automatic gain_checks();
        real error;
        error = real'(dut.logic_top.k_ref) / 8.0 / true_k_ref() - 1.0;
        $display("K_REF %.1f codes against %.1f from the DTC table (%.2f%%), within 1%% from %.2f us after reset release, settled %b",
                 real'(dut.logic_top.k_ref) / 8.0, true_k_ref(), 100.0 * error, (gain_outside - released) / 1000.0,
                 dut.logic_top.settled);
        check(absolute(error) <= 0.01 && gain_outside - released <= 100000.0,
              "DTC gain within 1% of one DCO period, settled within 100 us");
    endtask

    // FINE over the last cycles, newest first, for the gear change check
    int   recent [0:3];
    logic [1:0] gear_last;
    logic [1:0] gear_pin;                   // gear of the update that FINE shows
    logic signed [15:0] phe_pin;
    int   gear_changes;
    int   gear_worst;
    int   jump;
    int   gear_loaded;                      // changes with |PHE| of at least 0.05 cycle
    int   earlier;
    logic watch_gears;

    initial begin
        gear_changes = 0;
        gear_worst   = 0;
        gear_loaded  = 0;
        watch_gears  = 1'b0;
        gear_last    = 2'd0;
        gear_pin     = 2'd0;
        for (int k = 0; k < 4; k++)
            recent[k] = 0;
    end

    // A gear change must not step FINE by more than its own dither and integral step. The step
    // across the change is compared with the largest step of the three cycles before it. FINE leaves
    // its output register an edge after the update that the gear and PHE formed, so both are taken
    // an edge late.
    always @(posedge dut.ckr) begin
        #0.5;
        if (watch_gears && gear_pin !== gear_last) begin
            jump    = int'(absolute(real'(int'(dut.logic_top.fine) - recent[0])));
            earlier = 0;
            for (int k = 0; k < 3; k++)
                if (int'(absolute(real'(recent[k] - recent[k+1]))) > earlier)
                    earlier = int'(absolute(real'(recent[k] - recent[k+1])));
            $display("gear %0d to %0d: FINE %0d to %0d, steps before up to %0d, PHE %.3f",
                     gear_last, gear_pin, recent[0], dut.logic_top.fine, earlier, real'(phe_pin) / 1024.0);
            gear_changes = gear_changes + 1;
            if (absolute(real'(phe_pin) / 1024.0) >= 0.05)
                gear_loaded = gear_loaded + 1;
            if (jump - earlier > gear_worst)
                gear_worst = jump - earlier;
        end
        for (int k = 3; k > 0; k--)
            recent[k] = recent[k-1];
        recent[0] = dut.logic_top.fine;
        gear_last = gear_pin;
        gear_pin  = dut.logic_top.gear;
        phe_pin   = dut.logic_top.phe;
    end

    // CASES
    real         kdco_khz;
    logic [15:0] value;
    logic [15:0] k_ref_held;

    task automatic cold_start();
        wait_lock(1000);
        start_checks(20.0);
        $display("BIAS_EN %.1f ns, DCO_EN %.1f ns", bias_time, enable_time);
        check(enable_time - bias_time > 9.5 * T_REF && enable_time - bias_time < 10.5 * T_REF,
              "DCO_EN ten FREF cycles after BIAS_EN");
        wait_cycles(200);
        check(lock === 1'b1 && out_en === 1'b1 && lock_lost === 1'b0, "lock held for 200 cycles");
        frequency_check("cold start");
        if (requested_fcw[15:0] != 16'd0)
            gain_checks();
    endtask

    task automatic near_integer();
        wait_lock(1300);
        start_checks(20.0);
        check(dut.logic_top.calibration_done === 1'b1, "calibrated on a busy channel before the release");
        wait_cycles(200);
        check(lock === 1'b1 && out_en === 1'b1 && lock_lost === 1'b0 && lock_rises == 1,
              "first lock held for 200 cycles");
        frequency_check("near-integer channel");
    endtask

    // A load during start-up. The FCW words go first and the LOAD frame stops before its last edge,
    // which is sent when the sequence reaches the step under test, because a frame lasts 2.5 us.
    localparam int AT_CALIBRATION = 0;      // calibration channel before its gain is measured
    localparam int AT_HOP         = 1;      // gain measured, still on the calibration channel
    localparam int AT_MEASURE     = 2;      // gain measurement with BAND on its upper neighbour
    localparam int AT_GEARS       = 3;

    task automatic start_load(input logic [20:0] word, input int step, input real limit_us);
        logic [23:0] frame;
        logic [2:0]  state_at_load;
        logic        channel_at_load;
        logic        measured_at_load;
        logic [2:0]  measure_at_load;
        logic [20:0] work_at_load;
        realtime     load_time;
        int          early;
        string       where;

        if (word[20:16] != FCW_RESET[20:16])
            spi_write(7'h01, 16'(word[20:16]));
        if (word[15:0] != FCW_RESET[15:0])
            spi_write(7'h02, word[15:0]);
        frame = {1'b1, 7'h03, 16'd0};
        scs_n = 1'b0;
        #(T_SCLK / 2);
        for (int k = 0; k < 23; k++) begin
            sdi = frame[23 - k];
            #(T_SCLK / 2) sclk = 1'b1;
            #(T_SCLK / 2) sclk = 1'b0;
        end
        check(lock_rises == 0 && out_rises == 0, "no lock before the load");

        forever begin
            @(posedge dut.ckr);
            if (step == AT_CALIBRATION && dut.logic_top.calibration_channel && !dut.logic_top.measured &&
                ((dut.logic_top.state == 3'd3 && dut.logic_top.count >= 9'd60) || dut.logic_top.state == 3'd4))
                break;
            if (step == AT_HOP && dut.logic_top.measured && dut.logic_top.fcw_work != FCW_RESET)
                break;
            if (step == AT_MEASURE && dut.logic_top.state == 3'd4 && dut.logic_top.measure_step == 3'd3)
                break;
            if (step == AT_GEARS && dut.logic_top.state == 3'd5 && dut.logic_top.count >= 9'd50)
                break;
            if (dut.logic_top.state == 3'd6)
                break;
        end
        requested_fcw = word;
        sdi = frame[0];
        #(T_SCLK / 2) sclk = 1'b1;
        #(T_SCLK / 2) sclk = 1'b0;
        #(T_SCLK / 2) scs_n = 1'b1;

        do @(posedge dut.ckr); while (dut.logic_top.load_event !== 1'b1);
        load_time        = $realtime;
        state_at_load    = dut.logic_top.state;
        channel_at_load  = dut.logic_top.calibration_channel;
        measured_at_load = dut.logic_top.measured;
        measure_at_load  = dut.logic_top.measure_step;
        work_at_load     = dut.logic_top.fcw_work;
        $display("load of %.4f MHz at %.2f us: state %0d, calibration channel %b, measured %b, measurement step %0d",
                 word_mhz(word), (load_time - T_RELEASE) / 1000.0, state_at_load, channel_at_load,
                 measured_at_load, measure_at_load);
        case (step)
            AT_CALIBRATION: where = "on the calibration channel, before its gain is measured";
            AT_HOP:         where = "on the calibration channel after its gain measurement";
            AT_MEASURE:     where = "in the gain measurement on the upper band";
            default:        where = "in the gears";
        endcase
        check(step == AT_CALIBRATION ? ((state_at_load == 3'd3 || state_at_load == 3'd4) && channel_at_load &&
                                        !measured_at_load) :
              step == AT_HOP         ? (measured_at_load && work_at_load != FCW_RESET) :
              step == AT_MEASURE     ? (state_at_load == 3'd4 && measure_at_load == 3'd3) :
                                       state_at_load == 3'd5,
              $sformatf("load lands %s", where));

        early = 0;
        while (lock !== 1'b1 && $realtime - load_time < (limit_us + 5.0) * 1000.0) begin
            @(posedge fref);
            if (out_en !== 1'b0 && lock !== 1'b1)
                early = early + 1;
        end
        if (lock_time > 0.0)
            $display("lock %.2f us after the load, %.2f us after reset release",
                     (lock_time - load_time) / 1000.0, (lock_time - T_RELEASE) / 1000.0);
        else
            $display("no lock %.1f us after the load, state %0d", ($realtime - load_time) / 1000.0,
                     dut.logic_top.state);
        check(lock_time > 0.0 && lock_time - load_time <= limit_us * 1000.0,
              $sformatf("lock within %.1f us of the load", limit_us));
        check(wrong_locks == 0, "LOCK only on the new FCW");
        wait_cycles(200);
        check(early == 0 && out_time >= lock_time, "OUT_EN low until the lock on the new FCW");
        check(lock === 1'b1 && out_en === 1'b1 && lock_lost === 1'b0 && lock_rises == 1,
              "first lock held for 200 cycles with no loss flagged");
        frequency_check("after a load during start-up");
    endtask

    task automatic no_calibration();
        int taken;
        taken = 0;
        while (cal_fail !== 1'b1 && taken < 2250) begin
            @(posedge fref);
            taken = taken + 1;
        end
        $display("CAL_FAIL %b after %.2f us, LOCK rose %0d times, OUT_EN %0d times",
                 cal_fail, taken * T_REF / 1000.0, lock_rises, out_rises);
        check(cal_fail === 1'b1, "a calibration that cannot succeed sets CAL_FAIL");
        wait_cycles(200);
        check(out_rises == 0 && out_en === 1'b0, "output stays gated");

        // A load of the same word tries the calibration again
        load_channel(FCW_RESET);
        taken = 0;
        while (cal_fail !== 1'b0 && taken < 500) begin
            @(posedge fref);
            taken = taken + 1;
        end
        $display("CAL_FAIL %b %.2f us after a load of the same word", cal_fail, taken * T_REF / 1000.0);
        check(cal_fail === 1'b0, "a load of the same word clears CAL_FAIL and tries again");
        check(out_rises == 0 && out_en === 1'b0, "output stays gated after the retry");
    endtask

    task automatic frozen_gain();
        wait_cycles(1500);
        $display("LOCK rose %0d times, OUT_EN %0d times, K_REF %0d", lock_rises, out_rises, dut.logic_top.k_ref);
        check(lock_rises == 0 && out_rises == 0, "no lock with the DTC gain off and calibration frozen");
    endtask

    task automatic reference_loss();
        logic [4:0] band_held;
        logic [8:0] code_held;
        logic [7:0] fine_before;
        realtime    stop_time;
        int         worst;
        wait_lock(1000);
        wait_cycles(100);
        @(negedge fref);
        fref_on   = 1'b0;
        stop_time = $realtime;
        #100.0;
        band_held = dut.logic_top.band;
        code_held = dut.logic_top.dtc_code;
        wait (ref_lost === 1'b1);
        $display("REF_LOST after %.1f ns", $realtime - stop_time);
        check($realtime - stop_time < 16.0 * 32.0 / 600.0e6 * 1.0e9, "REF_LOST within 16 DIV32 cycles");
        #1500.0;
        check(dut.logic_top.band == band_held && dut.logic_top.dtc_code == code_held, "codes hold while FREF is missing");
        fine_before = dut.logic_top.fine;
        fref_on     = 1'b1;
        worst       = 0;
        repeat (20) begin
            @(posedge dut.ckr);
            #1.0;
            if (absolute(real'(int'(dut.logic_top.fine) - int'(fine_before))) > worst)
                worst = int'(absolute(real'(int'(dut.logic_top.fine) - int'(fine_before))));
        end
        $display("FINE moved by at most %0d codes after the reference returned", worst);
        check(worst <= 8, "the returning count realigns instead of stepping FINE");
        check(dut.logic_top.gear == 2'd2, "loop resumes in the 1 MHz gear");
        wait (ref_lost === 1'b0);
        wait_cycles(100);
        check(lock === 1'b1 && dut.logic_top.state == 3'd6, "loop resumes in lock after the gap");
        frequency_check("after the gap");
    endtask

    task automatic start_gap();
        #3000.0 fref_on = 1'b0;
        #1000.0 fref_on = 1'b1;
        wait (ref_lost === 1'b0);
        #200.0;
        check(dut.logic_top.state <= 3'd2, "gap during acquisition restarts from the band search");
        wait_lock(1300);
        start_checks(26.0);
        wait_cycles(100);
        frequency_check("after a start gap");
    endtask

    task automatic slip();
        wait_lock(1000);
        wait_cycles(200);
        dut.dco.kick = 0.6;
        wait_cycles(20);
        check(lock_lost === 1'b1 && out_en === 1'b1, "a slip sets LOCK_LOST and the output stays on");
        wait_cycles(250);
        check(lock === 1'b1, "lock returns after a slip");
        spi_write(7'h13, 16'd0);
        wait_cycles(10);
        check(lock_lost === 1'b0, "CLEAR resets LOCK_LOST");
    endtask

    // Each forced change to a faster gear lands a cycle or two after a phase step, while the TDC is
    // still saturated and the proportional term is large. The step is started when the register block
    // takes the new MODE, three or four CKR cycles before its toggle applies the gear. The
    // changes back to the 1 MHz gear come from a settled loop, as the model's own gear check expects
    // of a change to a slower gear.
    task automatic gear_change();
        logic [1:0] gears [0:5];
        logic [7:0] mode;
        wait_lock(1000);
        wait_cycles(100);

        gears[0] = 2'd0;
        gears[1] = 2'd2;
        gears[2] = 2'd1;
        gears[3] = 2'd2;
        gears[4] = 2'd0;
        gears[5] = 2'd2;
        watch_gears = 1'b1;
        for (int k = 0; k < 6; k++) begin
            mode = {2'd0, gears[k], 4'h8};
            fork
                spi_write(7'h04, 16'(mode));
                if (gears[k] != 2'd2) begin
                    wait (dut.logic_top.spi_mode === mode);
                    dut.dco.kick = 0.3;
                end
            join
            wait_cycles(150);
        end
        watch_gears = 1'b0;
        $display("%0d gear changes, %0d with the step in place, FINE stepped at most %0d codes beyond the steps before",
                 gear_changes, gear_loaded, gear_worst);
        check(gear_changes == 6, "six forced gear changes seen");
        check(gear_loaded >= 1, "a gear change with the phase step in place");
        check(gear_worst <= 2, "FINE does not step at a gear change");
    endtask

    task automatic dco_gain();
        real local_gain;
        real ratio;
        logic [12:0] point;
        wait_lock(1000);
        start_checks(20.0);
        wait_cycles(100);
        // The gear gains follow the measured gain, so each gear's bandwidth scales with the
        // product of the measured gain and the DCO's own gain where the loop sits.
        point      = {dut.logic_top.band, dut.logic_top.fine};
        local_gain = (1.0 / dut.dco.period[point - 13'd8] - 1.0 / dut.dco.period[point + 13'd8]) / 16.0 * 1.0e9;
        ratio      = real'(dut.logic_top.gain) / 256.0 * local_gain / 50.0e6;
        $display("DCO gain %.0f kHz a code where the loop sits (band mean %.0f kHz): measured %.1f FINE codes a unit of FCW, %.1f true, bandwidth ratio %.3f",
                 local_gain / 1.0e3, kdco_khz, real'(dut.logic_top.gain) / 256.0, 50.0e6 / local_gain, ratio);
        check(absolute(ratio - 1.0) <= 0.2, "gear bandwidth within 20% at this DCO gain");
        frequency_check("DCO gain case");
        gain_checks();
    endtask

    task automatic integer_channel();
        logic [8:0] code_held;
        wait_lock(1000);
        start_checks(20.0);
        k_ref_held = dut.logic_top.k_ref;
        code_held  = dut.logic_top.dtc_code;
        wait_cycles(500);
        $display("K_REF %0d at lock, %0d 500 cycles later", k_ref_held, dut.logic_top.k_ref);
        check(dut.logic_top.k_ref == k_ref_held && dut.logic_top.calibration.calibrated === 1'b0,
              "calibration frozen on an integer channel");
        check(dut.logic_top.dtc_code == code_held, "DTC code constant on an integer channel");
        frequency_check("integer channel");
    endtask

    task automatic hop(input logic [20:0] word, input logic expect_search);
        realtime gate_time;
        realtime move_time;
        realtime band_time;
        realtime start;
        logic [4:0] band_start;
        string band_moved;
        int searched;
        int gated;
        wait_lock(1000);
        wait_cycles(200);
        clear_lock_records();
        band_start  = dut.logic_top.band;
        gate_time   = -1.0;
        move_time   = -1.0;
        band_time   = -1.0;
        searched    = 0;
        gated       = 1;
        start       = $realtime;
        fork
            load_channel(word);
            begin
                wait (out_en === 1'b0);
                gate_time = $realtime;
            end
            begin
                wait (dut.logic_top.fcw_work == word);
                move_time = $realtime;
            end
            begin
                while ($realtime - start < 30000.0 && lock_rises == 0) begin
                    @(posedge dut.ckr);
                    if (dut.logic_top.state == 3'd1) begin
                        searched = 1;
                        if (out_en !== 1'b0)
                            gated = 0;
                    end
                    if (band_time < 0.0 && dut.logic_top.band != band_start)
                        band_time = $realtime;
                end
            end
        join
        band_moved = "held";
        if (band_time >= 0.0)
            band_moved = $sformatf("%.1f ns", band_time - start);
        $display("from the first load frame: gate %.1f ns, channel %.1f ns, lock %.1f ns, band %s",
                 gate_time - start, move_time - start, lock_time - start, band_moved);
        check(gate_time > 0.0 && move_time > gate_time + T_REF, "OUT_EN falls before the channel moves");
        check(band_time < 0.0 || band_time > gate_time + T_REF, "OUT_EN falls before BAND moves");
        check(searched == expect_search, expect_search ? "hop beyond reach runs the band search" :
                                                         "hop inside reach needs no band search");
        check(gated == 1, "output gated during the band search");
        check(lock_rises > 0 && wrong_locks == 0, "LOCK only at the new channel");
        wait_cycles(200);
        check(lock === 1'b1 && out_en === 1'b1 && lock_lost === 1'b0, "relock with no loss flagged");
        frequency_check("after the hop");
    endtask

    // Open loop entered and left while locked. FINE dithers by a code or two in lock, so a move into
    // open loop is a step of more than 8 codes or any BAND change.
    task automatic open_loop();
        logic [4:0] band_locked;
        logic [7:0] fine_locked;
        logic [4:0] band_open;
        logic [7:0] fine_open;
        realtime    start;
        realtime    gate_time;
        realtime    move_time;
        realtime    on_time;
        int         early;
        wait_lock(1000);
        wait_cycles(200);
        band_locked = dut.logic_top.band;
        fine_locked = dut.logic_top.fine;
        band_open   = (band_locked < 5'd29) ? band_locked + 5'd2 : band_locked - 5'd2;
        fine_open   = (fine_locked >= 8'd128) ? fine_locked - 8'd60 : fine_locked + 8'd60;
        spi_write(7'h05, 16'(band_open));
        spi_write(7'h06, 16'(fine_open));
        wait_cycles(5);
        check(lock === 1'b1 && out_en === 1'b1 && dut.logic_top.band == band_locked, "BAND_SET and FINE_SET unused in lock");

        // Into open loop
        gate_time = -1.0;
        move_time = -1.0;
        on_time   = -1.0;
        start     = $realtime;
        fork
            spi_write(7'h04, 16'h0002);
            while (on_time < 0.0 && $realtime - start < 5000.0) begin
                @(posedge dut.ckr);
                #1.0;
                if (gate_time < 0.0 && out_en === 1'b0)
                    gate_time = $realtime;
                if (move_time < 0.0 && (dut.logic_top.band != band_locked ||
                    absolute(real'(int'(dut.logic_top.fine) - int'(fine_locked))) > 8.0))
                    move_time = $realtime;
                if (on_time < 0.0 && gate_time >= 0.0 && out_en === 1'b1)
                    on_time = $realtime;
            end
        join
        $display("into open loop from the MODE frame: gate %.1f ns, codes %.1f ns, output on %.1f ns",
                 gate_time - start, move_time - start, on_time - start);
        check(gate_time > 0.0 && move_time > gate_time + T_REF, "OUT_EN falls before BAND or FINE move into open loop");
        check(on_time > move_time, "output forced on once the open-loop codes are in place");
        wait_cycles(100);
        check(dut.logic_top.band == band_open && dut.logic_top.fine == fine_open && out_en === 1'b1 &&
              lock === 1'b0 && lock_lost === 1'b0, "open loop holds BAND_SET and FINE_SET with the output on");

        // Back to the channel
        clear_lock_records();
        out_time    = -1.0;
        gate_time   = -1.0;
        move_time   = -1.0;
        early       = 0;
        start       = $realtime;
        fork
            spi_write(7'h04, 16'h0000);
            while (lock !== 1'b1 && $realtime - start < 25000.0) begin
                @(posedge dut.ckr);
                #1.0;
                if (gate_time < 0.0 && out_en === 1'b0)
                    gate_time = $realtime;
                if (move_time < 0.0 && (dut.logic_top.band != band_open || dut.logic_top.fine != fine_open))
                    move_time = $realtime;
                if (gate_time >= 0.0 && out_en === 1'b1 && lock !== 1'b1)
                    early = early + 1;
            end
        join
        $display("out of open loop from the MODE frame: gate %.1f ns, codes %.1f ns, lock %.2f us",
                 gate_time - start, move_time - start, (lock_time - start) / 1000.0);
        check(gate_time > 0.0 && move_time > gate_time + T_REF, "OUT_EN falls before BAND or FINE move out of open loop");
        check(lock_time > 0.0 && lock_time - start <= 20000.0, "relock within 20 us of the MODE frame");
        check(wrong_locks == 0 && early == 0, "OUT_EN low until LOCK on the channel");
        wait_cycles(200);
        check(lock === 1'b1 && out_en === 1'b1 && lock_lost === 1'b0 && lock_rises == 1, "relock held with no loss flagged");
        frequency_check("after open loop");
    endtask

    // One MODE write while locked, with the FCW that the new mode should lock on. BAND or FINE moving
    // by more than 8 codes before OUT_EN has been low for a reference cycle is a miss.
    task automatic mode_step(input logic [7:0] mode, input logic [20:0] word, input string name);
        logic [4:0] band_before;
        logic [7:0] fine_before;
        realtime    start;
        realtime    gate_time;
        realtime    move_time;
        int         early;
        string      moved;
        wait_lock(1000);
        wait_cycles(200);
        band_before   = dut.logic_top.band;
        fine_before   = dut.logic_top.fine;
        clear_lock_records();
        out_time      = -1.0;
        gate_time     = -1.0;
        move_time     = -1.0;
        early         = 0;
        requested_fcw = word;
        start         = $realtime;
        fork
            spi_write(7'h04, 16'(mode));
            while (lock_rises == 0 && $realtime - start < 25000.0) begin
                @(posedge dut.ckr);
                #1.0;
                if (gate_time < 0.0 && out_en === 1'b0)
                    gate_time = $realtime;
                if (move_time < 0.0 && (dut.logic_top.band != band_before ||
                    absolute(real'(int'(dut.logic_top.fine) - int'(fine_before))) > 8.0))
                    move_time = $realtime;
                if (gate_time >= 0.0 && out_en === 1'b1 && lock !== 1'b1)
                    early = early + 1;
            end
        join
        moved = "held";
        if (move_time >= 0.0)
            moved = $sformatf("%.1f ns", move_time - start);
        $display("%s from the MODE frame: gate %.1f ns, codes %s, lock %.2f us", name, gate_time - start, moved,
                 (lock_time - start) / 1000.0);
        check(gate_time > 0.0 && (move_time < 0.0 || move_time > gate_time + T_REF),
              $sformatf("%s: OUT_EN falls before BAND or FINE move", name));
        check(lock_time > 0.0 && lock_time - start <= 20000.0, $sformatf("%s: relock within 20 us", name));
        check(wrong_locks == 0 && early == 0, $sformatf("%s: OUT_EN low until LOCK on the new FCW", name));
        wait_cycles(200);
        check(lock === 1'b1 && out_en === 1'b1 && lock_lost === 1'b0 && lock_rises == 1,
              $sformatf("%s: relock held with no loss flagged", name));
        frequency_check(name);
    endtask

    task automatic mode_moves();
        wait_lock(1000);
        wait_cycles(200);
        spi_write(7'h05, 16'(dut.logic_top.band));
        mode_step(8'h01, {FCW_RESET[20:16], 16'd0}, "into integer-N");
        mode_step(8'h00, FCW_RESET, "out of integer-N");
        mode_step(8'h04, FCW_RESET, "into band override");
        mode_step(8'h00, FCW_RESET, "out of band override");
    endtask

    task automatic supply_ramp();
        int drops;
        logic [4:0] band_start;
        wait_lock(1000);
        wait_cycles(200);
        band_start = dut.logic_top.band;
        drops = 0;
        fork
            for (int k = 1; k <= 4500; k++) begin
                @(posedge fref);
                dut.dco.supply_offset = -0.09 * k / 4500.0;
            end
            forever @(negedge lock or negedge out_en) drops = drops + 1;
        join_any
        disable fork;
        $display("supply 1.8 to 1.71 V: band %0d to %0d, %0d tracking steps, FINE %0d, %0d drops of LOCK or OUT_EN",
                 band_start, dut.logic_top.band, dut.logic_top.track_count, dut.logic_top.fine, drops);
        check(dut.logic_top.track_count >= 16'd1, "band tracking steps with the supply");
        check(drops == 0 && lock === 1'b1 && lock_lost === 1'b0, "lock held through the supply ramp");
        frequency_check("at 1.71 V");
    endtask

    // SUPPLY RAMPS FROM 1.89 V
    // The supply starts 5% high from reset and falls to 5% low after lock at ramp_slew. The phase
    // hit of a band-tracking step is the largest excursion in the 48 cycles after the step from the
    // mean over the 32 cycles before it. It is taken from the model's own phase error, the count
    // error plus the gated CKV edge's delay from the TDC's middle, because PHE stops at the TDC's
    // ends. Cycles with the TDC at either end are counted as well.
    localparam int HIT_BEFORE = 32;
    localparam int HIT_AFTER  = 48;

    real ramp_slew;                         // mV/us
    real ramp_pushing;                      // Hz/V, 0 keeps the table's

    task automatic supply_fall(input logic hold_judged, input logic k_ref_judged);
        int      cycles;
        int      drops;
        int      lost_at;
        int      back_at;
        logic    lock_before;
        int      steps;
        int      since_step;
        int      filled;
        real     period_ps;
        real     phe_ps;
        real     peak;
        real     hit;
        real     step_hit;
        real     base;
        logic [4:0] band_from;
        real     lag_sum;
        int      lag_count;
        real     k_ref_start;
        real     k_ref_worst;
        real     history [0:HIT_BEFORE-1];
        real     centre_ns;
        real     true_ps;
        real     true_peak;
        int      ends;
        int      step_ends;
        int      worst_ends;
        logic    held;
        logic [15:0] track_start;

        if (ramp_pushing > 0.0)
            dut.dco.pushing = ramp_pushing;
        dut.dco.supply_offset = 0.09;
        wait_lock(1000);
        start_checks(20.0);
        wait_cycles(200);

        period_ps   = 1.0e6 / word_mhz(requested_fcw);
        cycles      = int'(180.0 / (ramp_slew * T_REF / 1000.0));
        k_ref_start = real'(dut.logic_top.k_ref);
        k_ref_worst = 0.0;
        track_start = dut.logic_top.track_count;
        drops       = 0;
        lost_at     = -1;
        back_at     = 0;
        lock_before = lock;
        peak        = 0.0;
        hit         = 0.0;
        base        = 0.0;
        lag_sum     = 0.0;
        lag_count   = 0;
        since_step  = HIT_AFTER;
        filled      = 0;
        true_peak   = 0.0;
        ends        = 0;
        worst_ends  = 0;
        centre_ns   = (dut.snapshot.edges[4] + dut.snapshot.edges[5]) / 2.0;
        for (int k = 0; k < HIT_BEFORE; k++)
            history[k] = 0.0;

        for (int k = 1; k <= cycles + 1000; k++) begin
            @(posedge fref);
            if (k <= cycles)
                dut.dco.supply_offset = 0.09 - 0.18 * k / cycles;
            #1.0;
            if (absolute(real'(dut.logic_top.k_ref) / k_ref_start - 1.0) > k_ref_worst)
                k_ref_worst = absolute(real'(dut.logic_top.k_ref) / k_ref_start - 1.0);
            if (k <= cycles && (lock !== 1'b1 || out_en !== 1'b1)) begin
                if (lost_at < 0)
                    lost_at = k;
                drops = drops + 1;
            end
            if (lock === 1'b1 && lock_before !== 1'b1)
                back_at = k;
            lock_before = lock;
            if (k > cycles && lock === 1'b1)
                break;
            if (k > cycles)
                continue;

            phe_ps  = real'(dut.logic_top.phe) / 1024.0 * period_ps;
            true_ps = real'($signed(dut.logic_top.count_error)) * period_ps +
                      (dut.snapshot.gate_delay - centre_ns) * 1000.0;
            if (absolute(phe_ps) > peak)
                peak = absolute(phe_ps);
            if (absolute(true_ps) > true_peak)
                true_peak = absolute(true_ps);
            if (dut.logic_top.tdc_q == 8'h00 || dut.logic_top.tdc_q == 8'hff)
                ends = ends + 1;
            if (k > cycles / 2) begin
                lag_sum   = lag_sum + phe_ps;
                lag_count = lag_count + 1;
            end
            if (dut.logic_top.band_pending === 1'b1 && dut.logic_top.state == 3'd6 && filled >= HIT_BEFORE) begin
                base = 0.0;
                for (int j = 0; j < HIT_BEFORE; j++)
                    base = base + history[j] / HIT_BEFORE;
                since_step = 0;
                step_hit   = 0.0;
                step_ends  = ends;
                band_from  = dut.logic_top.band_q;
            end
            if (since_step < HIT_AFTER) begin
                since_step = since_step + 1;
                if (absolute(true_ps - base) > step_hit)
                    step_hit = absolute(true_ps - base);
                if (since_step == HIT_AFTER) begin
                    $display("band %0d to %0d at %.1f us into the ramp: phase %.1f ps before, hit %.1f ps, TDC at an end in %0d cycles",
                             band_from, dut.logic_top.band_q, k * T_REF / 1000.0, base, step_hit, ends - step_ends);
                    if (step_hit > hit)
                        hit = step_hit;
                    if (ends - step_ends > worst_ends)
                        worst_ends = ends - step_ends;
                end
            end
            for (int j = HIT_BEFORE - 1; j > 0; j--)
                history[j] = history[j-1];
            history[0] = true_ps;
            filled     = filled + 1;
        end

        steps = int'(dut.logic_top.track_count - track_start);
        held  = drops == 0 && lock_lost === 1'b0;
        $display("supply 1.89 to 1.71 V at %.3f mV/us (%0d cycles), pushing %.0f MHz/V: %0d tracking steps, band %0d",
                 ramp_slew, cycles, dut.dco.pushing / 1.0e6, steps, dut.logic_top.band);
        $display("PHE: mean %.1f ps over the second half of the ramp, peak %.1f ps; phase error peak %.1f ps",
                 lag_sum / lag_count, peak, true_peak);
        $display("largest hit of a band step %.1f ps, TDC at an end in at most %0d cycles after a step, %0d in all",
                 hit, worst_ends, ends);
        if (held)
            $display("LOCK and OUT_EN held, no loss flag");
        else
            $display("LOCK or OUT_EN low in %0d cycles, first at %.1f us into the ramp (%.3f V), LOCK_LOST %b",
                     drops, lost_at * T_REF / 1000.0, 1.89 - 0.18 * lost_at / cycles, lock_lost);
        if (lost_at >= 0 && lock === 1'b1 && back_at <= cycles)
            $display("LOCK back at %.1f us into the ramp and held to its end", back_at * T_REF / 1000.0);
        else if (lost_at >= 0 && lock === 1'b1)
            $display("LOCK back %.1f us after the end of the ramp", (back_at - cycles) * T_REF / 1000.0);
        else if (lost_at >= 0)
            $display("LOCK not back 20 us after the end of the ramp");
        $display("K_REF %.1f codes before the ramp, %.1f after, %.2f%% off at worst", k_ref_start / 8.0,
                 real'(dut.logic_top.k_ref) / 8.0, 100.0 * k_ref_worst);
        if (hold_judged)
            check(held, "LOCK and OUT_EN held through the ramp, no loss flag");
        if (k_ref_judged)
            check(k_ref_worst <= 0.01, "K_REF within 1% of its value before the ramp");
        check(steps >= 1, "band tracking steps with the supply");
    endtask

    task automatic refused();
        logic [20:0] work;
        wait_lock(1000);
        wait_cycles(100);
        work = dut.logic_top.fcw_work;
        spi_write(7'h01, 16'd11);
        spi_write(7'h02, 16'he666);
        spi_write(7'h03, 16'd0);
        wait_cycles(10);
        check(fcw_refused === 1'b1 && dut.logic_top.fcw_work == work && lock === 1'b1, "FCW 11.9 refused, lock kept");
        spi_write(7'h13, 16'd0);
        wait_cycles(10);
        check(fcw_refused === 1'b0, "CLEAR resets FCW_REFUSED");
        spi_write(7'h01, 16'd16);
        spi_write(7'h02, 16'h199a);
        spi_write(7'h03, 16'd0);
        wait_cycles(10);
        check(fcw_refused === 1'b1 && dut.logic_top.fcw_work == work && lock === 1'b1, "FCW 16.1 refused, lock kept");
        check(out_en === 1'b1 && lock_lost === 1'b0, "output on through the refused loads");
    endtask

    task automatic garbled();
        logic [15:0] unused;
        logic [20:0] work;
        logic [7:0]  mode;
        logic [2:0]  state;
        wait_lock(1000);
        wait_cycles(100);
        work  = dut.logic_top.fcw_work;
        mode  = dut.logic_top.cfg_mode;
        state = dut.logic_top.state;
        spi_frame({1'b1, 7'h04, 16'h0002}, 23, unused);
        spi_frame({1'b1, 7'h04, 16'h0002}, 25, unused);
        spi_frame({1'b1, 7'h01, 16'h000c}, 23, unused);
        spi_frame({1'b1, 7'h03, 16'h0000}, 25, unused);
        wait_cycles(10);
        spi_read(7'h04, value);
        check(value == 16'(mode) && dut.logic_top.cfg_mode == mode, "MODE unchanged by garbled frames");
        spi_read(7'h01, value);
        check(value == 16'(work[20:16]), "FCW_INT unchanged by garbled frames");
        check(dut.logic_top.fcw_work == work && dut.logic_top.state == state && lock === 1'b1 &&
              out_en === 1'b1 && fcw_refused === 1'b0, "no state change after garbled frames");
    endtask

    // STORED START
    // The stored values come from the tables, as a lock would leave them. A stored start locks
    // within 8 us of reset release, or it falls back to the full start, which has its usual 20 us.
    // The DTC gain is judged 100 us after the release.
    real supply_start;                      // V off the table's supply from reset on

    task automatic stored_start(input logic fallback);
        int      searched;
        realtime fallback_time;
        searched = 0;
        while (lock !== 1'b1 && $realtime - released < 40000.0) begin
            @(posedge dut.ckr);
            if (dut.logic_top.state == 3'd1 && searched == 0) begin
                searched      = 1;
                fallback_time = $realtime;
                $display("band search from %.2f us after reset release, supply offset %.4f V",
                         (fallback_time - released) / 1000.0, dut.dco.supply_offset);
            end
        end
        start_checks(fallback ? 28.0 : 8.0);
        $display("stored start from band %0d, FINE %.2f, K_REF %.1f, gain %.1f: %s, stored_miss %b",
                 BAND_RESET, real'(INTEGRAL_RESET) / 256.0, real'(K_REF_RESET) / 8.0, real'(DCO_GAIN_RESET) / 256.0,
                 searched ? "band search" : "no band search", dut.logic_top.stored_miss);
        check(searched == int'(fallback) && dut.logic_top.stored_miss === fallback,
              fallback ? "stored start falls back to the full start" : "stored start needs no band search");
        wait_cycles(200);
        check(lock === 1'b1 && out_en === 1'b1 && lock_lost === 1'b0 && lock_rises == 1,
              "first lock held for 200 cycles");
        frequency_check("stored start");
        if (requested_fcw[15:0] != 16'd0) begin
            while ($realtime - released < 100000.0)
                @(posedge fref);
            gain_checks();
        end
    endtask

    // RST_N PULSE
    task automatic pulse_reset();
        rst_n = 1'b0;
        #(T_RELEASE) rst_n = 1'b1;
        released  = $realtime;
        out_time  = -1.0;
        out_rises = 0;
        clear_lock_records();
    endtask

    // RST_N falls again while the stored start acquires, and the start begins anew.
    task automatic stored_reset();
        wait (dut.logic_top.state == 3'd3 && dut.logic_top.stored_run === 1'b1);
        wait_cycles(20);
        pulse_reset();
        $display("reset at %.2f us, in the stored acquisition", (released - T_RELEASE - T_RELEASE) / 1000.0);
        stored_start(1'b0);
    endtask

    // SUPPLY RAMP IN LOCK
    // The supply moves from its present offset to ramp_end over ramp_us, and LOCK and OUT_EN must
    // hold through the band-tracking steps it forces and 200 cycles after the ramp.
    task automatic ramp_hold(input real ramp_end, input real ramp_us);
        int          cycles;
        int          drops;
        int          lost_at;
        real         ramp_start;
        logic [4:0]  band_before;
        logic [15:0] track_start;
        cycles      = int'(ramp_us * 1000.0 / T_REF);
        ramp_start  = dut.dco.supply_offset;
        band_before = dut.logic_top.band;
        track_start = dut.logic_top.track_count;
        drops       = 0;
        lost_at     = -1;
        for (int k = 1; k <= cycles + 200; k++) begin
            @(posedge fref);
            if (k <= cycles)
                dut.dco.supply_offset = ramp_start + (ramp_end - ramp_start) * k / cycles;
            #1.0;
            if (dut.logic_top.band_pending === 1'b1 && dut.logic_top.state == 3'd6)
                $display("band %0d to %0d at %.1f us into the ramp, integrator %.1f codes, step %.1f codes",
                         dut.logic_top.band_q, dut.logic_top.band_target, k * T_REF / 1000.0,
                         real'(dut.logic_top.integrator) / 4096.0, real'(dut.logic_top.load_value_q -
                         dut.logic_top.integrator) / 4096.0);
            if (lock !== 1'b1 || out_en !== 1'b1) begin
                if (lost_at < 0)
                    lost_at = k;
                drops = drops + 1;
            end
        end
        $display("supply %+.0f to %+.0f mV over %.0f us: band %0d to %0d, %0d tracking steps, LOCK_LOST %b",
                 1000.0 * ramp_start, 1000.0 * ramp_end, ramp_us, band_before, dut.logic_top.band,
                 dut.logic_top.track_count - track_start, lock_lost);
        if (drops > 0)
            $display("LOCK or OUT_EN low in %0d cycles, first at %.1f us into the ramp", drops, lost_at * T_REF / 1000.0);
        check(dut.logic_top.track_count != track_start, "band tracking steps with the supply");
        check(drops == 0 && lock === 1'b1 && lock_lost === 1'b0, "LOCK and OUT_EN held through the ramp, no loss flag");
        frequency_check("after the ramp");
    endtask

    // A load of 15.75 during the stored acquisition, then a supply ramp that steps the band. The
    // start is taken again under RST_N so that the FCW words are in place before it.
    task automatic stored_load_ramp();
        logic [23:0] frame;
        logic [20:0] word;
        word  = 21'd1032192;
        rst_n = 1'b0;
        spi_write(7'h02, word[15:0]);
        frame = {1'b1, 7'h03, 16'd0};
        scs_n = 1'b0;
        #(T_SCLK / 2);
        for (int k = 0; k < 23; k++) begin
            sdi = frame[23 - k];
            #(T_SCLK / 2) sclk = 1'b1;
            #(T_SCLK / 2) sclk = 1'b0;
        end
        rst_n    = 1'b1;
        released = $realtime;
        out_time = -1.0;
        out_rises = 0;
        clear_lock_records();
        wait (dut.logic_top.state == 3'd3 && dut.logic_top.stored_run === 1'b1);
        wait_cycles(20);
        requested_fcw = word;
        sdi = frame[0];
        #(T_SCLK / 2) sclk = 1'b1;
        #(T_SCLK / 2) sclk = 1'b0;
        #(T_SCLK / 2) scs_n = 1'b1;
        do @(posedge dut.ckr); while (dut.logic_top.load_event !== 1'b1);
        $display("load of %.4f MHz at %.2f us after reset release: state %0d, stored start %b",
                 word_mhz(word), ($realtime - released) / 1000.0, dut.logic_top.state, dut.logic_top.stored_run);
        check(dut.logic_top.state == 3'd3 && dut.logic_top.stored_run === 1'b1, "load lands in the stored acquisition");
        wait_lock(1000);
        start_checks(20.0);
        wait_cycles(200);
        check(lock === 1'b1 && out_en === 1'b1 && lock_lost === 1'b0 && lock_rises == 1,
              "first lock held for 200 cycles");
        ramp_hold(0.070, 133.0);
    endtask

    // A full start on 12.0 leaves its values in the stored registers, and a stored start from them
    // under RST_N must hold lock through the band-tracking steps of a falling supply.
    task automatic stored_relock();
        int searched;
        wait_lock(1000);
        start_checks(20.0);
        wait_cycles(200);
        spi_write(7'h04, 16'h0100);
        pulse_reset();
        searched = 0;
        while (lock !== 1'b1 && $realtime - released < 20000.0) begin
            @(posedge dut.ckr);
            if (dut.logic_top.state == 3'd1)
                searched = 1;
        end
        $display("stored start from the lock's values: band %0d, FINE %.2f, gain %.1f, band steps %.1f and %.1f codes",
                 dut.logic_top.stored_band, real'(dut.logic_top.stored_integral) / 256.0,
                 real'(dut.logic_top.stored_gain) / 256.0, real'(dut.logic_top.step_up) / 4096.0,
                 real'(dut.logic_top.step_down) / 4096.0);
        start_checks(8.0);
        check(searched == 0 && dut.logic_top.stored_miss === 1'b0, "stored start needs no band search");
        wait_cycles(200);
        ramp_hold(-0.080, 200.0);
    endtask

    // A load of the FCW in use leaves the loop alone, also in integer-N, where a load that keeps the
    // integer channel moves only the request. A load of the same word during the relock of a mode
    // change must not disturb it.
    task automatic load_same();
        int      drops;
        realtime start;
        wait_lock(1000);
        wait_cycles(200);
        clear_lock_records();

        drops = 0;
        fork
            load_channel(FCW_RESET);
            forever @(negedge lock or negedge out_en) drops = drops + 1;
        join_any
        disable fork;
        wait_cycles(500);
        $display("load of the FCW in use: %0d drops of LOCK or OUT_EN, state %0d", drops, dut.logic_top.state);
        check(drops == 0 && lock === 1'b1 && out_en === 1'b1 && lock_lost === 1'b0 && dut.logic_top.state == 3'd6,
              "a load of the FCW in use keeps LOCK and OUT_EN");

        // Into integer-N with the same word loaded during the relock
        clear_lock_records();
        out_time      = -1.0;
        requested_fcw = {FCW_RESET[20:16], 16'd0};
        spi_write(7'h01, 16'(FCW_RESET[20:16]));
        spi_write(7'h02, FCW_RESET[15:0]);
        start = $realtime;
        spi_write(7'h04, 16'h0001);
        spi_write(7'h03, 16'd0);
        $display("load of the same word %.2f us after the MODE frame, state %0d", ($realtime - start) / 1000.0,
                 dut.logic_top.state);
        wait_lock(1000);
        $display("integer-N relock %.2f us after the MODE frame", (lock_time - start) / 1000.0);
        check(lock_time > 0.0 && lock_time - start <= 20000.0 && wrong_locks == 0,
              "integer-N relock within 20 us with the same word loaded");
        wait_cycles(200);
        check(lock === 1'b1 && out_en === 1'b1 && lock_lost === 1'b0 && lock_rises == 1,
              "integer-N relock held with no loss flagged");
        frequency_check("integer-N");

        // A new word on the same integer channel
        drops = 0;
        fork
            load_channel({FCW_RESET[20:16], 16'h4ccd});
            forever @(negedge lock or negedge out_en) drops = drops + 1;
        join_any
        disable fork;
        requested_fcw = {FCW_RESET[20:16], 16'd0};
        wait_cycles(500);
        check(drops == 0 && lock === 1'b1 && out_en === 1'b1 && dut.logic_top.fcw_request == {FCW_RESET[20:16], 16'h4ccd},
              "in integer-N a load on the same integer channel keeps lock and takes the word");

        // Out of integer-N onto the new word
        mode_step(8'h00, {FCW_RESET[20:16], 16'h4ccd}, "out of integer-N");
    endtask

    // BIAS TRIM
    // The cases scale the whole DCO table, so that the end band misses the channel at TRIM_RESET.
    // The code the search must end on follows from the model's own tables: the first step from
    // TRIM_RESET at which the end band at mid FINE crosses the channel, or the last code.
    int          trim_changes;
    int          trim_reversals;
    logic [2:0]  trim_last;
    int          trim_searches;             // band searches begun, the repeats after a TRIM step included
    logic [2:0]  trim_previous;

    initial begin
        trim_changes   = 0;
        trim_reversals = 0;
        trim_searches  = 0;
        trim_last      = dut.logic_top.TRIM_RESET;
        trim_previous  = dut.logic_top.TRIM_RESET;
    end

    always @(posedge dut.ckr) begin
        if (dut.logic_top.trim !== trim_last && rst_n === 1'b1) begin
            if (trim_changes > 0 && (dut.logic_top.trim > trim_last) != (trim_last > trim_previous))
                trim_reversals = trim_reversals + 1;
            trim_previous = trim_last;
            trim_changes  = trim_changes + 1;
            $display("TRIM %0d to %0d at %.2f us after reset release, band %0d", trim_last, dut.logic_top.trim,
                     ($realtime - released) / 1000.0, dut.logic_top.band);
        end
        if (dut.logic_top.search_start === 1'b1 ||
            (dut.logic_top.search.restart === 1'b1 && dut.logic_top.search.step_end === 1'b1))
            trim_searches = trim_searches + 1;
        trim_last = dut.logic_top.trim;
    end

    function automatic logic [2:0] expected_trim(input logic up);
        real channel;
        real end_band;
        int  code;
        channel  = word_mhz(requested_fcw) * 1.0e6;
        end_band = 1.0e9 / dut.dco.period[{up ? 5'd0 : 5'd31, 8'd128}];
        code     = dut.logic_top.TRIM_RESET;
        if (up)
            while (code < 7 && dut.dco.ratio[code][0] * end_band < channel)
                code = code + 1;
        else
            while (code > 0 && dut.dco.ratio[code][31] * end_band > channel)
                code = code - 1;
        expected_trim = 3'(code);
    endfunction

    task automatic trim_start(input logic up);
        logic [2:0]  expected;
        logic [15:0] read;
        expected = expected_trim(up);
        wait_lock(1000);
        $display("TRIM %0d at lock after %0d changes and %0d band searches, %0d expected from the tables, band %0d",
                 dut.logic_top.trim, trim_changes, trim_searches, expected, dut.logic_top.band);
        start_checks(20.0);
        check(dut.logic_top.trim === expected && expected != dut.logic_top.TRIM_RESET,
              up ? "the search steps TRIM up to the first code that reaches the channel" :
                   "the search steps TRIM down to the first code that reaches the channel");
        check(trim_changes == int'(up ? expected - dut.logic_top.TRIM_RESET : dut.logic_top.TRIM_RESET - expected) &&
              trim_reversals == 0, "TRIM moves one code a step and never back");
        wait_cycles(200);
        check(lock === 1'b1 && out_en === 1'b1 && lock_lost === 1'b0, "lock held for 200 cycles");
        frequency_check("TRIM start");
        spi_read(7'h0c, read);
        check(read == {13'd0, expected}, $sformatf("TRIM reads %0d over SPI", read));
        spi_read(7'h1a, read);
        check(read == {13'd0, expected}, $sformatf("STORED_TRIM reads %0d over SPI after the lock", read));
    endtask

    // The full start steps TRIM, and a stored start after RST_N takes it back from STORED_TRIM.
    task automatic trim_stored();
        logic [2:0] expected;
        int         searched;
        int         changes;
        trim_start(1'b1);
        expected = dut.logic_top.trim;
        spi_write(7'h04, 16'h0100);
        pulse_reset();
        changes  = trim_changes;
        searched = 0;
        while (lock !== 1'b1 && $realtime - released < 20000.0) begin
            @(posedge dut.ckr);
            if (dut.logic_top.state == 3'd1)
                searched = 1;
        end
        $display("stored start with STORED_TRIM %0d: TRIM %0d at lock, %0d TRIM changes", dut.logic_top.stored_trim,
                 dut.logic_top.trim, trim_changes - changes);
        start_checks(8.0);
        check(searched == 0 && dut.logic_top.stored_miss === 1'b0, "stored start needs no band search");
        check(dut.logic_top.trim === expected, "stored start applies STORED_TRIM");
        wait_cycles(200);
        check(lock === 1'b1 && out_en === 1'b1 && lock_lost === 1'b0, "stored lock held for 200 cycles");
        frequency_check("stored start with TRIM");
    endtask

    // Even the last code leaves band 0 slow. The search ends on band 0 as it does without a trim, and
    // the loop never locks, so LOCK and OUT_EN stay low as for any channel out of reach.
    task automatic trim_limit();
        logic [15:0] read;
        while ($realtime - released < 40000.0)
            @(posedge fref);
        $display("after 40 us: TRIM %0d, band %0d, state %0d, LOCK rose %0d times, OUT_EN %0d times, CAL_FAIL %b",
                 dut.logic_top.trim, dut.logic_top.band, dut.logic_top.state, lock_rises, out_rises, cal_fail);
        check(dut.logic_top.trim === 3'd7 && trim_reversals == 0, "TRIM ends at 7 with no step back");
        check(trim_searches == 1, "no second band search at the limit");
        check(lock_rises == 0 && out_rises == 0 && out_en === 1'b0, "no lock and the output stays gated");
        spi_read(7'h10, read);
        check(read[12:8] == 5'd0 && read[0] == 1'b0, $sformatf("STATUS reads band %0d and no lock", read[12:8]));
        spi_read(7'h0c, read);
        check(read == 16'd7, $sformatf("TRIM reads %0d over SPI", read));
    endtask

    // SCENARIO
    initial begin
        if (!$value$plusargs("case=%s", case_name))
            $fatal(1, "no +case given");
        if (!$value$plusargs("kdco_khz=%f", kdco_khz))
            kdco_khz = 0.0;
        if (!$value$plusargs("slew=%f", ramp_slew))
            ramp_slew = 1.8;
        if (!$value$plusargs("pushing=%f", ramp_pushing))
            ramp_pushing = 0.0;
        @(posedge rst_n);
        if ($value$plusargs("supply=%f", supply_start))
            dut.dco.supply_offset = supply_start;

        // Icarus compares strings in an if chain but not in a case statement.
        if (case_name.substr(0, 4) == "cold_")
            cold_start();
        else if (case_name.substr(0, 11) == "near_integer")
            near_integer();
        else if (case_name == "load_calibration")
            start_load(21'd786432, AT_CALIBRATION, 20.0);
        else if (case_name == "load_hop")
            start_load(21'd786432, AT_HOP, 10.0);
        else if (case_name == "load_measure")
            start_load(21'd851968, AT_MEASURE, 20.0);
        else if (case_name == "load_gears")
            start_load(21'd806093, AT_GEARS, 10.0);
        else if (case_name == "no_calibration")
            no_calibration();
        else if (case_name == "gain_20" || case_name == "gain_8")
            frozen_gain();
        else if (case_name == "reference_loss")
            reference_loss();
        else if (case_name == "start_gap")
            start_gap();
        else if (case_name == "slip")
            slip();
        else if (case_name == "gear_change")
            gear_change();
        else if (case_name.substr(0, 8) == "dco_gain_")
            dco_gain();
        else if (case_name == "integer_n")
            integer_channel();
        else if (case_name == "hop_reach")
            hop(21'd1035469, 1'b0);
        else if (case_name == "hop_search")
            hop(21'd806093, 1'b1);
        else if (case_name == "open_loop")
            open_loop();
        else if (case_name == "mode_moves")
            mode_moves();
        else if (case_name == "supply_ramp")
            supply_ramp();
        else if (case_name == "supply_drift")
            supply_fall(1'b0, 1'b1);
        else if (case_name.substr(0, 5) == "slew3_")
            supply_fall(1'b0, 1'b0);
        else if (case_name.substr(0, 4) == "slew_")
            supply_fall(1'b1, 1'b0);
        else if (case_name == "fcw_refused")
            refused();
        else if (case_name == "spi_garbled")
            garbled();
        else if (case_name == "stored_fallback")
            stored_start(1'b1);
        else if (case_name == "stored_reset")
            stored_reset();
        else if (case_name == "stored_load_ramp")
            stored_load_ramp();
        else if (case_name == "stored_relock_12.0")
            stored_relock();
        else if (case_name == "load_same")
            load_same();
        else if (case_name == "trim_up" || case_name == "trim_near")
            trim_start(1'b1);
        else if (case_name == "trim_down")
            trim_start(1'b0);
        else if (case_name == "trim_stored")
            trim_stored();
        else if (case_name == "trim_limit")
            trim_limit();
        else if (case_name.substr(0, 6) == "stored_")
            stored_start(1'b0);
        else
            $fatal(1, "unknown case %s", case_name);

        $display("assertions = %0d", assertions);
        $display("checks_failed = %0d", failures);
        $display("CASE END %s", case_name);
        $finish;
    end

    // TRACE
    logic tracing;

    initial tracing = $test$plusargs("trace");

    always @(posedge dut.ckr)
        if (tracing)
            $display("%9.1f state %0d step %0d count %3d gear %0d band %2d fine %3d code %3d tdc %08b vpa %2d phe %7.3f k_dtc %7.2f k_ref %6.1f gain %6.1f settled %b cal %b fail %b lock %b out %b",
                     $realtime, dut.logic_top.state, dut.logic_top.measure_step, dut.logic_top.count, dut.logic_top.gear, dut.logic_top.band,
                     dut.logic_top.fine, dut.logic_top.dtc_code, dut.logic_top.tdc, dut.logic_top.vpa,
                     real'(dut.logic_top.phe) / 1024.0, real'(dut.logic_top.k_dtc) / 128.0,
                     real'(dut.logic_top.k_ref) / 8.0, real'(dut.logic_top.gain) / 256.0, dut.logic_top.settled,
                     dut.logic_top.calibration_done, cal_fail, lock, out_en);

    // WATCHDOG
    initial begin
        #500000.0;
        $display("CHECK FAIL %s did not finish within 500 us", case_name);
        $display("assertions = %0d", assertions);
        $display("checks_failed = %0d", failures + 1);
        $display("CASE END %s", case_name);
        $finish;
    end

endmodule
