`timescale 1ns / 1fs

// Runs of the Funsync model from reset, with channel hops over SPI, for the model bench.
module funsync_model_tb #(
    parameter logic [20:0] FCW_RESET       = 21'd1028915,
    parameter logic [8:0]  MODE_RESET      = 9'd0,
    parameter logic [4:0]  BAND_RESET      = 5'd16,
    parameter logic [15:0] INTEGRAL_RESET  = 16'h8000,
    parameter logic [15:0] K_REF_RESET     = 16'd29408,
    parameter logic [7:0]  TDC_STAGE_RESET = 8'd108,
    parameter logic [15:0] DCO_GAIN_RESET  = 16'd34871,
    parameter real         T_REF           = 20.0,       // ns
    parameter real         T_RELEASE       = 100.0,      // ns, reset release
    parameter real         T_SCLK          = 100.0,      // ns
    parameter bit          RETIME_START    = 1'b0
) ();

    logic        fref;
    logic        rst_n;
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
    int          failures;

    funsync_model #(
        .FCW_RESET       (FCW_RESET),
        .MODE_RESET      (MODE_RESET),
        .BAND_RESET      (BAND_RESET),
        .INTEGRAL_RESET  (INTEGRAL_RESET),
        .K_REF_RESET     (K_REF_RESET),
        .TDC_STAGE_RESET (TDC_STAGE_RESET),
        .DCO_GAIN_RESET  (DCO_GAIN_RESET),
        .RETIME_START    (RETIME_START)
    ) dut (
        .fref          (fref),
        .rst_n         (rst_n),
        .por_n         (rst_n),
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
        .failures      (failures)
    );

    // REFERENCE AND RESET
    // +step_ps=S with +step_cycle=N makes every FREF edge from the Nth rising edge after reset
    // release on S ps late, a phase step of the reference.
    real step_ps;
    int  step_cycle;
    int  fref_cycles;

    initial begin
        fref  = 1'b0;
        rst_n = 1'b1;
        #1 rst_n = 1'b0;
        #(T_RELEASE - 1) rst_n = 1'b1;
    end

    initial begin
        if (!$value$plusargs("step_ps=%f", step_ps))
            step_ps = 0.0;
        if (!$value$plusargs("step_cycle=%d", step_cycle))
            step_cycle = 0;
        if (step_ps < 0.0)
            $fatal(1, "step_ps %.1f: the reference can only be made late", step_ps);
        fref_cycles = 0;
        #(T_REF / 2);
        forever begin
            if (rst_n === 1'b1)
                fref_cycles = fref_cycles + 1;
            if (step_ps != 0.0 && fref_cycles == step_cycle)
                #(step_ps / 1000.0);
            fref = 1'b1;
            #(T_REF / 2);
            fref = 1'b0;
            #(T_REF / 2);
        end
    end

    // DCO noise off
    initial
        if ($test$plusargs("noise=off"))
            #1 dut.dco.jitter = 0.0;

    // SPI
    task automatic spi_frame(input logic write, input logic [6:0] address, input logic [15:0] data,
                             output logic [15:0] read);
        logic [23:0] frame;
        frame = {write, address, data};
        read  = 16'd0;
        scs_n = 1'b0;
        #(T_SCLK / 2);
        for (int k = 23; k >= 0; k--) begin
            sdi = frame[k];
            #(T_SCLK / 2);
            sclk = 1'b1;
            if (k < 16)
                read[k] = sdo;
            #(T_SCLK / 2);
            sclk = 1'b0;
        end
        #(T_SCLK / 2);
        scs_n = 1'b1;
        #(T_SCLK);
    endtask

    task automatic spi_write(input logic [6:0] address, input logic [15:0] data);
        logic [15:0] unused;
        spi_frame(1'b1, address, data, unused);
    endtask

    task automatic spi_read(input logic [6:0] address, output logic [15:0] data);
        spi_frame(1'b0, address, data, data);
    endtask

    initial begin
        sclk          = 1'b0;
        scs_n         = 1'b1;
        sdi           = 1'b0;
        requested_fcw = FCW_RESET;
    end

    // RECORDS
    string  folder;
    integer events;
    integer trace;
    integer edges_file;
    logic   tracing;
    logic   recording;

    initial begin
        if (!$value$plusargs("out=%s", folder))
            folder = ".";
        events    = $fopen({folder, "/events.txt"}, "w");
        tracing   = 1'b0;
        recording = 1'b0;
        if ($test$plusargs("trace")) begin
            trace   = $fopen({folder, "/trace.txt"}, "w");
            tracing = 1'b1;
        end
    end

    always @(lock)        $fdisplay(events, "lock %0d %.6f", lock, $realtime);
    always @(out_en)      $fdisplay(events, "out_en %0d %.6f", out_en, $realtime);
    always @(lock_lost)   $fdisplay(events, "lock_lost %0d %.6f", lock_lost, $realtime);
    always @(cal_fail)    $fdisplay(events, "cal_fail %0d %.6f", cal_fail, $realtime);
    always @(fcw_refused) $fdisplay(events, "fcw_refused %0d %.6f", fcw_refused, $realtime);

    // DTC code of every loop cycle, for the gain of the calibrated DTC
    always @(posedge dut.ckr)
        if (tracing)
            $fdisplay(trace, "%.6f %0d %0d %0d %0d", $realtime, dut.dtc_code, dut.band, dut.fine, lock);

    always @(posedge ckv)
        if (recording)
            $fdisplay(edges_file, "%.6f", $realtime);

    // CKV and FREF rising edges from the Nth reference cycle after reset release on, with +record=N
    int     record_from;
    integer ckv_record;
    integer fref_record;
    logic   stepping;

    initial begin
        stepping = 1'b0;
        if (!$value$plusargs("record=%d", record_from))
            record_from = 0;
        @(posedge rst_n);
        if (record_from > 0) begin
            ckv_record  = $fopen({folder, "/ckv.txt"}, "w");
            fref_record = $fopen({folder, "/fref.txt"}, "w");
            $fdisplay(ckv_record, "# ckv rising edges, ns");
            $fdisplay(fref_record, "# fref rising edges, ns, step %.3f ps at cycle %0d", step_ps, step_cycle);
        end
    end

    always @(posedge fref)
        if (record_from > 0 && fref_cycles >= record_from) begin
            stepping = 1'b1;
            $fdisplay(fref_record, "%.6f", $realtime);
        end

    always @(posedge ckv)
        if (stepping)
            $fdisplay(ckv_record, "%.6f", $realtime);

    // SCENARIO
    // +cycles=N runs N reference cycles from reset release; +hold=N instead stops once LOCK has
    // held N cycles with no new loss flag, or +timeout plus N cycles after reset release; +hops=FILE
    // then loads each "fcw settle window" line in turn and records CKV.
    int          cycles;
    int          hold;
    int          timeout;
    string       hop_list;
    integer      hops;
    int          hop;
    int          settle;
    int          window;
    logic [20:0] fcw;
    logic [15:0] k_ref;

    task automatic wait_cycles(input int count);
        repeat (count) @(posedge fref);
    endtask

    // A lock that drops or raises lock_lost starts the count again.
    task automatic hold_lock(input int limit, input int count);
        int   waited;
        int   held;
        logic lost_before;
        waited      = 0;
        held        = 0;
        lost_before = lock_lost;
        while (held < count && waited < limit + count) begin
            @(posedge fref);
            waited = waited + 1;
            if (lock === 1'b1 && !(lock_lost === 1'b1 && lost_before !== 1'b1))
                held = held + 1;
            else
                held = 0;
            lost_before = lock_lost;
        end
    endtask

    task automatic wait_lock(input int limit, output int taken);
        taken = 0;
        while (lock !== 1'b1 && taken < limit) begin
            @(posedge fref);
            taken = taken + 1;
        end
    endtask

    initial begin
        int taken;
        if (!$value$plusargs("cycles=%d", cycles))
            cycles = 0;
        if (!$value$plusargs("hold=%d", hold))
            hold = 0;
        if (!$value$plusargs("timeout=%d", timeout))
            timeout = 1500;

        @(posedge rst_n);
        if (hold > 0) begin
            hold_lock(timeout, hold);
        end else begin
            wait_cycles(cycles);
        end
        tracing = 1'b0;
        spi_read(7'h11, k_ref);
        $fdisplay(events, "k_ref %0d %.6f", k_ref, $realtime);

        if ($value$plusargs("hops=%s", hop_list)) begin
            hops = $fopen(hop_list, "r");
            if (hops == 0)
                $fatal(1, "hop list %s not found", hop_list);
            hop = 0;
            while ($fscanf(hops, "%d %d %d\n", fcw, settle, window) == 3) begin
                requested_fcw = fcw;
                spi_write(7'h01, {11'd0, fcw[20:16]});
                spi_write(7'h02, fcw[15:0]);
                spi_write(7'h03, 16'd0);
                $fdisplay(events, "hop %0d %0d %.6f", hop, fcw, $realtime);
                wait_cycles(4);
                wait_lock(timeout, taken);
                $fdisplay(events, "hop_lock %0d %0d %.6f", hop, lock, $realtime);
                wait_cycles(settle);
                @(posedge fref);
                edges_file = $fopen($sformatf("%s/ckv_%0d.txt", folder, hop), "w");
                $fdisplay(edges_file, "# fcw %0d start %.6f", fcw, $realtime);
                recording = 1'b1;
                wait_cycles(window);
                recording = 1'b0;
                $fclose(edges_file);
                hop = hop + 1;
            end
            $fclose(hops);
        end

        $fdisplay(events, "end %0d %.6f", failures, $realtime);
        $fclose(events);
        if (record_from > 0) begin
            $fclose(ckv_record);
            $fclose(fref_record);
        end
        if ($test$plusargs("trace"))
            $fclose(trace);
        $finish;
    end

endmodule
