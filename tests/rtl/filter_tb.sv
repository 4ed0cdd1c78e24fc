`timescale 1ns / 1ps

module filter_tb;

    logic               ckr = 1'b0;
    logic               rst_n;
    logic               update = 1'b0;
    logic signed [15:0] phe = '0;
    logic               full_low = 1'b0;
    logic               full_high = 1'b0;
    int                 stage = 128;           // PHE of a TDC stage, an eighth of a period
    logic        [15:0] phe_full = 16'd205;
    logic        [10:0] kp = '0;
    logic        [10:0] ki = '0;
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
        .full_low    (full_low),
        .full_high   (full_high),
        .phe_full    (phe_full),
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

    // Gain code of a single power of two, 2^(shift - 8) FINE codes a DCO period
    function automatic logic [10:0] power(input int shift);
        power = {3'b100, 4'(shift), 4'd0};
    endfunction

    // Reference arithmetic, in 2^-14 FINE codes
    function automatic longint shifted(input longint error, input int shift);
        shifted = (shift >= 4) ? error <<< (shift - 4) : error >>> (4 - shift);
    endfunction

    function automatic longint scaled(input longint error, input logic [10:0] gain);
        longint high_term;
        longint low_term;
        high_term = gain[10] ? shifted(error, int'(gain[7:4])) : 0;
        low_term  = gain[9] ? shifted(error, int'(gain[3:0])) : 0;
        scaled    = gain[8] ? high_term - low_term : high_term + low_term;
    endfunction

    int failures = 0;

    always #10 ckr = ~ckr;

    // One edge passes after reset before the first update.
    task automatic restart();
        update = 1'b0;
        rst_n = 1'b0;
        #1;
        rst_n = 1'b1;
        @(posedge ckr);
        @(negedge ckr);
    endtask

    // A reading of PHE: count term in periods and TDC ones count, positive when CKV lags.
    task automatic reading(input int count, input int ones);
        phe       = 16'(count * 1024 + (ones - 4) * stage);
        full_low  = count == 0 && ones == 0;
        full_high = count == 0 && ones == 8;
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
        reading(0, 4);
        restart();
        expect_true(fine === 8'(preset >> 8), $sformatf("fine %0d before the first update, preset %0d", fine, preset >> 8));
        run(1024, sum, low, high);
        $display("preset %9.5f  mean %9.5f  range %0d to %0d", real'(preset) / 256.0, real'(sum) / 1024.0, low, high);
        expect_true(sum == 4 * longint'(preset), $sformatf("mean %.5f for preset %.5f", real'(sum) / 1024.0, real'(preset) / 256.0));
        expect_true(high - low <= 1, $sformatf("range %0d to %0d", low, high));
    endtask


    // FOLDED SIGMA-DELTA
    // FINE and the modulator from the folded sum must equal a clamp of y to 0 to 255.996 followed
    // by the modulator, for random readings, gain codes, presets and loads around both ends of the
    // range. The integrator is checked against the exact error rounded once.
    task automatic folding_case(input int cycles);
        longint p;
        longint e;
        longint i;
        longint y;
        longint y_clamped;
        longint base;
        longint integrator_expected;
        int     carry;
        int     fine_expected;
        int     modulator_expected;
        int     wrong;
        wrong = 0;
        kp          = 11'($urandom);
        ki          = 11'($urandom);
        stage       = $urandom_range(0, 1023);
        phe_full    = 16'($urandom_range(0, 32767));
        fine_preset = 16'($urandom);
        compensate  = 1'b0;
        reading(0, 4);
        restart();
        update = 1'b1;
        repeat (cycles) begin
            reading($urandom_range(0, 3) == 0 ? $urandom_range(0, 31) - 16 : $urandom_range(0, 2) - 1, $urandom_range(0, 8));
            load = $urandom_range(0, 7) == 0;
            load_value = $urandom_range(0, 1) ? 28'($urandom) :
                         28'(($urandom_range(0, 1) ? -longint'(fine_preset) * 16 : 1048575 - longint'(fine_preset) * 16) +
                             longint'($urandom_range(0, 8191)) - 4096);
            #1;
            hold = $urandom_range(0, 1);
            #1;
            e = full_low ? -longint'(phe_full) : full_high ? longint'(phe_full) : longint'(phe);
            p = scaled(e, kp);
            i = (hold && (full_low || full_high)) ? 0 : scaled(e, ki);
            base = load ? load_value : dut.integrator;
            y = longint'(fine_preset) * 64 + base * 4 - p + 32;
            integrator_expected = (base * 4 - i + 2) >>> 2;
            if (integrator_expected < -longint'(fine_preset) * 16)
                integrator_expected = -longint'(fine_preset) * 16;
            if (integrator_expected > 1048575 - longint'(fine_preset) * 16)
                integrator_expected = 1048575 - longint'(fine_preset) * 16;
            y_clamped = (y < 0) ? 0 : (y > 4194303) ? 65535 : (y >>> 6);
            carry = (int'(dut.modulator) + int'(y_clamped % 256)) / 256;
            fine_expected = int'(y_clamped / 256) + carry;
            if (fine_expected > 255)
                fine_expected = 255;
            modulator_expected = (int'(dut.modulator) + int'(y_clamped % 256)) % 256;
            if (dut.fine_ahead !== 8'(fine_expected))
                wrong++;
            @(negedge ckr);
            if (dut.modulator !== 8'(modulator_expected) || longint'(dut.integrator) != integrator_expected)
                wrong++;
        end
        load = 1'b0;
        update = 1'b0;
        hold = 1'b0;
        stage = 128;
        expect_true(wrong == 0, $sformatf("%0d wrong FINE, modulator or integrator values of %0d, KP %h, preset %0d", wrong, cycles, kp, fine_preset));
    endtask

    // GAIN CODES
    // Every code is checked against its value: the high term alone, or with the low term added or taken off.
    task automatic code_case();
        int wrong;
        wrong = 0;
        fine_preset = 16'd128 << 8;
        ki = '0;
        compensate = 1'b0;
        repeat (200) begin
            kp = 11'($urandom);
            reading($urandom_range(0, 2) - 1, $urandom_range(1, 7));
            restart();
            update = 1'b1;
            #1;
            if (longint'(dut.p_term) != scaled(longint'(phe), kp))
                wrong++;
            update = 1'b0;
        end
        expect_true(wrong == 0, $sformatf("%0d proportional terms differ from their gain codes", wrong));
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
        kp = power(12);
        ki = '0;
        reading(-1, 0);
        restart();
        run(256, sum, low, high);
        expect_true(sum == 256 * 124, $sformatf("proportional mean %.4f, expected 124", real'(sum) / 256.0));
        reading(1, 8);
        restart();
        run(256, sum, low, high);
        expect_true(sum == 256 * 76, $sformatf("proportional mean %.4f, expected 76", real'(sum) / 256.0));

        // INTEGRAL PATH
        // KI of 1.0 and a quarter period of PHE add a quarter LSB per update.
        kp = '0;
        ki = power(8);
        reading(0, 2);
        restart();
        run(40, sum, low, high);
        expect_true(dut.integrator == 28'sd40 * 28'sd1024, $sformatf("integrator %0d after 40 steps", dut.integrator));
        expect_true(fine >= 109 && fine <= 110, $sformatf("fine %0d after 40 quarter steps", fine));

        // HOLD
        // A held integrator keeps its value on a full-scale reading while the proportional path
        // still acts on the fixed error.
        kp = power(12);
        hold = 1'b1;
        phe_full = 16'd256;
        reading(0, 0);
        update = 1'b0;
        @(negedge ckr);
        run(40, sum, low, high);
        expect_true(dut.integrator == 28'sd40 * 28'sd1024, $sformatf("held integrator %0d moved", dut.integrator));
        expect_true(low >= 113 && high <= 114, $sformatf("fine %0d to %0d with a held integrator", low, high));
        hold = 1'b0;
        phe_full = 16'd205;

        // CLAMPS
        fine_preset = 16'hffff;
        kp = '0;
        ki = '0;
        reading(0, 4);
        restart();
        run(300, sum, low, high);
        expect_true(low == 255 && high == 255, $sformatf("top preset gives %0d to %0d", low, high));

        fine_preset = 16'd128 << 8;
        kp = power(14);
        reading(-8, 4);
        restart();
        run(20, sum, low, high);
        expect_true(low == 255 && high == 255, $sformatf("large negative PHE gives %0d to %0d", low, high));
        reading(8, 4);
        restart();
        run(20, sum, low, high);
        expect_true(low == 0 && high == 0, $sformatf("large positive PHE gives %0d to %0d", low, high));

        // INTEGRATOR WIND-UP
        // After 200 cycles against the top clamp, a small negative PHE must pull FINE off 255 within a few cycles.
        kp = power(14);
        ki = power(11);
        stage = 20;
        reading(-4, 4);
        restart();
        run(200, sum, low, high);
        expect_true(low == 255, $sformatf("fine %0d while pushed up", low));
        expect_true(dut.integrator == 28'sd1048575 - 28'sd524288, $sformatf("integrator %0d at the top clamp", dut.integrator));
        reading(0, 5);
        run(3, sum, low, high);
        expect_true(low < 255, $sformatf("fine held at %0d after the PHE reversed", low));
        reading(4, 4);
        run(200, sum, low, high);
        reading(0, 4);
        kp = '0;
        run(10, sum, low, high);
        stage = 128;
        expect_true(dut.integrator == -28'sd524288 && high == 0, $sformatf("integrator %0d and fine %0d at the bottom clamp", dut.integrator, high));

        // GAIN CHANGE
        // KP from 16.0 to 4.0 at 1.5 periods of PHE: the integrator takes the 18 LSB, so the mean stays at 124.
        fine_preset = 16'd100 << 8;
        kp = power(12);
        ki = '0;
        reading(-1, 0);
        compensate = 1'b1;
        restart();
        run(256, sum, low, high);
        kp = power(10);
        run(256, sum, low, high);
        expect_true(sum == 256 * 124, $sformatf("mean %.4f after a compensated gain change, expected 124", real'(sum) / 256.0));
        expect_true(dut.integrator == 28'sd18 * 28'sd4096, $sformatf("integrator %0d after the gain change", dut.integrator));
        kp = power(12);
        compensate = 1'b0;
        restart();
        run(256, sum, low, high);
        kp = power(10);
        run(1, sum, low, high);
        run(256, sum, low, high);
        expect_true(sum == 256 * 106, $sformatf("mean %.4f after an uncompensated gain change, expected 106", real'(sum) / 256.0));

        // INTEGRATOR LOAD
        // A load without an update sets the integrator and FINE at once, clamped to the FINE range.
        kp = '0;
        reading(0, 4);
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

        code_case();
        repeat (40)
            folding_case(250);

        if (failures == 0)
            $display("BENCH PASS");
        else
            $display("BENCH FAIL");
        $finish;
    end

endmodule
