`timescale 1ns / 1ps

module filter_tb;

    logic               ckr = 1'b0;
    logic               rst_n;
    logic               update = 1'b0;
    logic signed [15:0] phe = '0;
    logic        [11:0] kp = '0;
    logic        [15:0] ki = '0;
    logic               hold = 1'b0;
    logic        [15:0] fine_preset = 16'h8000;
    logic        [7:0]  fine;
    logic               compensate = 1'b0;
    logic               load = 1'b0;
    logic signed [27:0] load_value = '0;

    funsync_filter dut (
        .ckr         (ckr),
        .rst_n       (rst_n),
        .update      (update),
        .hold        (hold),
        .phe         (phe),
        .kp          (kp),
        .ki          (ki),
        .fine_preset (fine_preset),
        .compensate  (compensate),
        .load        (load),
        .load_value  (load_value),
        .integrator  (),
        .fine        (fine),
        .fine_ahead  ()
    );

    int failures = 0;

    always #10 ckr = ~ckr;

    task automatic restart();
        update = 1'b0;
        rst_n = 1'b0;
        #1;
        rst_n = 1'b1;
        @(negedge ckr);
    endtask

    // Sum of FINE over a number of updates, sampled after each rising edge.
    task automatic run(input int cycles, output longint sum, output int low, output int high);
        sum = 0;
        low = 255;
        high = 0;
        update = 1'b1;
        repeat (cycles) begin
            @(negedge ckr);
            sum += fine;
            if (fine < low)
                low = fine;
            if (fine > high)
                high = fine;
        end
    endtask

    task automatic expect_true(input logic condition, input string message);
        if (!condition) begin
            $display("FAIL %s", message);
            failures++;
        end
    endtask

    // SIGMA-DELTA MEAN
    // A first-order modulator on 8 fractional bits repeats every 256 cycles, so the sum is exact.
    task automatic mean_case(input int preset);
        longint sum;
        int     low;
        int     high;
        fine_preset = 16'(preset);
        kp = '0;
        ki = '0;
        phe = '0;
        restart();
        expect_true(fine === 8'(preset >> 8), $sformatf("fine %0d before the first update, preset %0d", fine, preset >> 8));
        run(1024, sum, low, high);
        $display("preset %9.5f  mean %9.5f  range %0d to %0d", real'(preset) / 256.0, real'(sum) / 1024.0, low, high);
        expect_true(sum == 4 * longint'(preset), $sformatf("mean %.5f for preset %.5f", real'(sum) / 1024.0, real'(preset) / 256.0));
        expect_true(high - low <= 1, $sformatf("range %0d to %0d", low, high));
    endtask

    initial begin
        longint sum;
        int     low;
        int     high;

        rst_n = 1'b0;
        mean_case(100 << 8);
        mean_case((100 << 8) + 1);
        mean_case((100 << 8) + 128);
        mean_case((37 << 8) + 255);
        mean_case((254 << 8) + 200);
        mean_case(77);

        // PROPORTIONAL PATH
        // KP of 16.0 and 1.5 periods of PHE move the mean by exactly 24 LSB each way.
        fine_preset = 16'd100 << 8;
        kp = 12'd256;
        ki = '0;
        phe = 16'sd1536;
        restart();
        run(256, sum, low, high);
        expect_true(sum == 256 * 124, $sformatf("proportional mean %.4f, expected 124", real'(sum) / 256.0));
        phe = -16'sd1536;
        restart();
        run(256, sum, low, high);
        expect_true(sum == 256 * 76, $sformatf("proportional mean %.4f, expected 76", real'(sum) / 256.0));

        // INTEGRAL PATH
        // KI of 1.0 and a quarter period of PHE add a quarter LSB per update.
        kp = '0;
        ki = 16'd256;
        phe = 16'sd256;
        restart();
        run(40, sum, low, high);
        expect_true(dut.integrator == 28'sd40 * 28'sd1024, $sformatf("integrator %0d after 40 steps", dut.integrator));
        expect_true(fine >= 109 && fine <= 110, $sformatf("fine %0d after 40 quarter steps", fine));

        // HOLD
        // A held integrator keeps its value while the proportional path still acts.
        kp = 12'd256;
        hold = 1'b1;
        run(40, sum, low, high);
        expect_true(dut.integrator == 28'sd40 * 28'sd1024, $sformatf("held integrator %0d moved", dut.integrator));
        expect_true(low >= 113 && high <= 114, $sformatf("fine %0d to %0d with a held integrator", low, high));
        hold = 1'b0;

        // CLAMPS
        fine_preset = 16'hffff;
        kp = '0;
        ki = '0;
        phe = '0;
        restart();
        run(300, sum, low, high);
        expect_true(low == 255 && high == 255, $sformatf("top preset gives %0d to %0d", low, high));

        fine_preset = 16'd128 << 8;
        kp = 12'd1000;
        phe = 16'sd8192;
        restart();
        run(20, sum, low, high);
        expect_true(low == 255 && high == 255, $sformatf("large positive PHE gives %0d to %0d", low, high));
        phe = -16'sd8192;
        restart();
        run(20, sum, low, high);
        expect_true(low == 0 && high == 0, $sformatf("large negative PHE gives %0d to %0d", low, high));

        // INTEGRATOR WIND-UP
        // After 200 cycles against the top clamp, a small negative PHE must pull FINE off 255 within a few cycles.
        kp = 12'd1000;
        ki = 16'd2000;
        phe = 16'sd4096;
        restart();
        run(200, sum, low, high);
        expect_true(low == 255, $sformatf("fine %0d while pushed up", low));
        expect_true(dut.integrator == 28'sd1048575 - 28'sd524288, $sformatf("integrator %0d at the top clamp", dut.integrator));
        phe = -16'sd20;
        run(3, sum, low, high);
        expect_true(low < 255, $sformatf("fine held at %0d after the PHE reversed", low));
        phe = -16'sd4096;
        run(200, sum, low, high);
        phe = '0;
        kp = '0;
        run(10, sum, low, high);
        expect_true(dut.integrator == -28'sd524288 && high == 0, $sformatf("integrator %0d and fine %0d at the bottom clamp", dut.integrator, high));

        // GAIN CHANGE
        // KP from 16.0 to 4.0 at 1.5 periods of PHE: the integrator takes the 18 LSB, so the mean stays at 124.
        fine_preset = 16'd100 << 8;
        kp = 12'd256;
        ki = '0;
        phe = 16'sd1536;
        compensate = 1'b1;
        restart();
        run(256, sum, low, high);
        kp = 12'd64;
        run(256, sum, low, high);
        expect_true(sum == 256 * 124, $sformatf("mean %.4f after a compensated gain change, expected 124", real'(sum) / 256.0));
        expect_true(dut.integrator == 28'sd18 * 28'sd4096, $sformatf("integrator %0d after the gain change", dut.integrator));
        kp = 12'd256;
        compensate = 1'b0;
        restart();
        run(256, sum, low, high);
        kp = 12'd64;
        run(256, sum, low, high);
        expect_true(sum == 256 * 106, $sformatf("mean %.4f after an uncompensated gain change, expected 106", real'(sum) / 256.0));

        // INTEGRATOR LOAD
        // A load without an update sets the integrator and FINE at once, clamped to the FINE range.
        kp = '0;
        phe = '0;
        restart();
        @(negedge ckr);
        load = 1'b1;
        load_value = 28'sd20 * 28'sd4096;
        @(negedge ckr);
        load = 1'b0;
        expect_true(dut.integrator == 28'sd20 * 28'sd4096 && fine == 8'd120, $sformatf("load gives integrator %0d, fine %0d", dut.integrator, fine));
        load = 1'b1;
        load_value = 28'sd300 * 28'sd4096;
        @(negedge ckr);
        load = 1'b0;
        expect_true(fine == 8'd255, $sformatf("load past the top gives fine %0d", fine));

        if (failures == 0)
            $display("BENCH PASS");
        else
            $display("BENCH FAIL");
        $finish;
    end

endmodule
