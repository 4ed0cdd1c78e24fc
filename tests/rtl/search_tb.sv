`timescale 1ns / 1ps

module search_tb;

    localparam int  SETTLE     = 10;        // CKR cycles of bias wait after a TRIM change
    localparam int  FIRST      = 11;        // edges of the first count, of band 0: its wait and 8 cycles
    localparam int  PLAIN      = 91;        // edges of the binary search from band 16 to done, both counted
    localparam int  RECOUNT    = SETTLE + 9;   // edges of a recount at a new TRIM after the first count: the
                                            // bias wait, a cycle and 8 counted

    logic        ckr = 1'b0;
    logic        rst_n;
    logic        start = 1'b0;
    logic [4:0]  vpa = 5'd0;
    logic [20:0] fcw;
    logic [2:0]  trim;
    logic        trim_up;
    logic        trim_down;
    logic        done;
    logic [4:0]  band;
    logic [4:0]  band_ahead;
    logic [8:0]  band_edges;
    logic        above;
    logic [4:0]  band_pins;                 // the logic's BAND register
    int          trim_wait;

    funsync_search dut (
        .ckr          (ckr),
        .rst_n        (rst_n),
        .start        (start),
        .vpa          (vpa),
        .fcw          (fcw),
        .trim         (trim),
        .trim_settled (trim_wait == 0),
        .trim_up      (trim_up),
        .trim_down    (trim_down),
        .done         (done),
        .band         (band),
        .band_ahead   (band_ahead),
        .band_edges   (band_edges),
        .above        (above)
    );

    always #10.0 ckr = !ckr;

    // DCO AND COUNTER
    // Band 0 runs at top_mhz times the TRIM code's ratio, and every band is band_ratio times as fast as
    // the one below it, 3% slower unless a case says otherwise. The counter moves by the edges of each
    // reference cycle, modulo 32, so band 0 stays below 1.6 GHz as on the chip (at most 1.25 GHz at
    // any crossing at a TRIM code that a search starts from).
    real ratio [0:7] = '{0.85, 1.0, 1.15, 1.3, 1.45, 1.6, 1.75, 1.9};
    real top_mhz;
    real band_ratio = 0.97;
    real phase;

    initial phase = 0.0;

    always @(posedge ckr) begin
        phase     = phase + top_mhz * ratio[trim] * (band_ratio ** band_pins) / 50.0;
        vpa      <= 5'(longint'($floor(phase)) % 32);
        band_pins <= band_ahead;
        if (trim_wait > 0)
            trim_wait <= trim_wait - 1;
        if (trim_up || trim_down) begin
            trim      <= trim_up ? trim + 3'd1 : trim - 3'd1;
            trim_wait <= SETTLE;
        end
    end

    // CHECKS
    int failures = 0;

    task automatic check(input logic condition, input string message);
        if (condition === 1'b1) begin
            $display("CHECK PASS %s", message);
        end else begin
            $display("CHECK FAIL %s", message);
            failures = failures + 1;
        end
    endtask

    // One search from TRIM 1 on a channel: its edges from start to done, both counted, and its TRIM
    // steps, reversals and restarts from band 16 (after a recount or a step down)
    int edges;
    int steps;
    int reversals;
    int restarts;

    task automatic search(input real mhz, input real channel);
        logic last_up;
        top_mhz   = mhz;
        fcw       = 21'($rtoi(channel * 65536.0));
        trim      = 3'd1;
        trim_wait = 0;
        steps     = 0;
        reversals = 0;
        restarts  = 0;
        @(negedge ckr) start = 1'b1;
        @(negedge ckr) start = 1'b0;
        edges = 1;
        while (done !== 1'b1 && edges < 2000) begin
            @(posedge ckr);
            #1;
            edges = edges + 1;
            if (trim_up || trim_down) begin
                if (steps > 0 && trim_up != last_up)
                    reversals = reversals + 1;
                last_up = trim_up;
                steps   = steps + 1;
            end
            if ((dut.restart || dut.trim_down) && dut.step_end)
                restarts = restarts + 1;
        end
        $display("band 0 at %.1f MHz, channel %.2f: %0d edges, band %0d, TRIM %0d after %0d steps, %0d restarts, above %b",
                 mhz, channel, edges, band, trim, steps, restarts, above);
    endtask

    function automatic real at(input int band_code, input int trim_code);
        at = top_mhz * ratio[trim_code] * (band_ratio ** band_code);
    endfunction

    initial begin
        rst_n = 1'b0;
        #35.0 rst_n = 1'b1;

        // No step: the first count and the binary search
        search(1036.0, 14.0);
        check(edges == FIRST + PLAIN && steps == 0 && trim == 3'd1,
              $sformatf("no step and %0d edges, %0d expected", edges, FIRST + PLAIN));
        check(at(band, 1) > 700.0 * band_ratio && at(band, 1) < 700.0 / band_ratio, "the band nearest 700 MHz");

        // Band 0 slow at the first count: one step and its recount, then the binary search at TRIM 2
        search(700.0, 16.0);
        check(trim == 3'd2 && band == 5'd0 && restarts == 1 && above == 1'b1, "one step up at the first count");
        check(edges == FIRST + RECOUNT + PLAIN,
              $sformatf("a step at the first count adds the bias wait and one count (%0d edges)", edges));

        // Band 0 far below: one step, then the binary search at TRIM 2
        search(777.0, 16.0);
        check(trim == 3'd2 && restarts == 1 && band > 5'd2 && at(band, 2) > 800.0 * band_ratio &&
              at(band, 2) < 800.0 / band_ratio, "one step up and a search at TRIM 2");

        // Band 31 fast: one step down to the last code and a second search
        search(1560.0, 12.0);
        check(trim == 3'd0 && restarts == 1 && band < 5'd31 && at(band, 0) > 600.0 * band_ratio &&
              at(band, 0) < 600.0 / band_ratio, "one step down and a search at TRIM 0");

        // Out of reach at TRIM 7: six steps with recounts only, and band 0 kept
        search(360.0, 16.0);
        check(trim == 3'd7 && band == 5'd0 && steps == 6 && restarts == 0 && reversals == 0 && above == 1'b0,
              "six steps to TRIM 7 and band 0, the end band kept");

        // Band 31 still fast at TRIM 0, on a narrow band plan: band 31 kept
        band_ratio = 0.985;
        search(1200.0, 12.0);
        check(trim == 3'd0 && band == 5'd31 && steps == 1 && above == 1'b1, "one step to TRIM 0 and band 31 kept");
        band_ratio = 0.97;

        // Band 0 slow by several steps: steps without a search in between, then one search
        search(560.0, 16.0);
        check(steps == 3 && trim == 3'd4 && restarts <= 1 && reversals == 0, "three steps up with recounts only");

        if (failures == 0)
            $display("BENCH PASS");
        else
            $display("BENCH FAIL");
        $finish;
    end

endmodule
