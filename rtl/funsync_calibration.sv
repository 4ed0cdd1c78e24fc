// Sign-LMS calibration of the DTC gain and the dividers that follow it.
module funsync_calibration #(
    parameter logic [15:0] K_REF_LOW  = 16'd16384,  // 2048 codes a reference period, 13.3
    parameter logic [15:0] K_REF_HIGH = 16'd49152,  // 6144
    parameter int          MEAN_SHIFT = 6,          // running means over 2^MEAN_SHIFT reference cycles
    parameter int          FAST_SHIFT = 4
) (
    input  logic               ckr,
    input  logic               rst_n,
    input  logic        [15:0] k_ref_preset,  // 13.3, DTC codes per reference period
    input  logic        [7:0]  tdc_stage,     // 4.4, DTC codes per TDC stage
    input  logic        [20:0] fcw,           // 5.16, working channel
    input  logic        [20:0] fcw_next,      // 5.16, channel being prepared
    input  logic               prepare,       // start K_DTC = K_REF / fcw_next
    input  logic               apply,         // take the prepared K_DTC
    input  logic               seed,          // take K_DTC and TDC_GAIN as given, no divide
    input  logic        [15:0] k_dtc_seed,    // 9.7
    input  logic        [15:0] tdc_gain_seed, // 0.16
    input  logic               enable,        // an update is allowed this cycle
    input  logic               hold_centred,  // freeze while the TDC's mean is off mid-scale
    input  logic               fast_mean,     // compare with the mean over 2^FAST_SHIFT cycles
    input  logic        [3:0]  step_shift,    // update is K_DTC >> step_shift
    input  logic               sample,        // a phase reading this cycle
    input  logic signed [15:0] phe,           // 6.10, DCO periods
    input  logic        [3:0]  tdc_ones,      // TDC reading, 4 at mid-scale
    input  logic        [15:0] fraction,
    input  logic               restart,       // start the settling count again
    output logic               ready,         // prepared K_DTC available
    output logic        [15:0] k_dtc,         // 9.7
    output logic        [15:0] tdc_gain,      // 0.16
    output logic        [15:0] tdc_gain_next, // TDC_GAIN after the coming CKR edge
    output logic        [15:0] k_ref,         // 13.3
    output logic               settled,
    output logic               attempted,     // an update was allowed in the fraction window this cycle
    output logic               stepped,       // K_REF takes an update this cycle
    output logic               stepped_up,    // and it raises K_REF
    output logic               fail
);

    // STATE
    logic        calibrated;                   // at least one update since reset
    logic [23:0] k_dtc_q;                      // 9.15
    logic [23:0] k_dtc_prepared;
    logic [15:0] tdc_gain_q;
    logic [15:0] k_ref_q;
    logic [7:0]  end_count;
    logic        fail_q;

    // CHANNEL LOAD DIVIDE
    logic [15:0] k_ref_source;
    logic        load_done;
    logic [23:0] load_quotient;
    logic        load_busy;
    logic        ready_q;

    assign k_ref_source = calibrated ? k_ref_q : k_ref_preset;

    funsync_divider #(.DIVIDEND(44), .DIVISOR(21), .QUOTIENT(24)) load_divider (
        .clk      (ckr),
        .rst_n    (rst_n),
        .start    (prepare),
        .dividend ({k_ref_source, 28'd0}),
        .divisor  (fcw_next),
        .busy     (load_busy),
        .done     (load_done),
        .quotient (load_quotient)
    );

    always_ff @(posedge ckr or negedge rst_n) begin
        if (!rst_n) begin
            ready_q        <= 1'b0;
            k_dtc_prepared <= '0;
        end else if (prepare) begin
            ready_q <= 1'b0;
        end else if (seed) begin
            ready_q        <= 1'b1;
            k_dtc_prepared <= {k_dtc_seed, 8'd0};
        end else if (load_done) begin
            ready_q        <= 1'b1;
            k_dtc_prepared <= load_quotient;
        end
    end

    assign ready = ready_q && !load_busy && !prepare;

    // TDC GAIN DIVIDE
    // TDC_GAIN = rho / K_DTC is recomputed without pause, so it follows the updates about 17 cycles late.
    // A seed replaces it at once, and the quotient then in progress, from the old K_DTC, is dropped.
    logic        gain_stale;
    logic        gain_busy;
    logic        gain_done;
    logic [15:0] gain_quotient;

    funsync_divider #(.DIVIDEND(27), .DIVISOR(16), .QUOTIENT(16)) gain_divider (
        .clk      (ckr),
        .rst_n    (rst_n),
        .start    (!gain_busy && !gain_done),
        .dividend ({tdc_stage, 19'd0}),
        .divisor  (k_dtc_q[23:8]),
        .busy     (gain_busy),
        .done     (gain_done),
        .quotient (gain_quotient)
    );

    // K_REF
    logic [36:0] k_ref_product;                // 14.23

    assign k_ref_product = k_dtc_q[23:8] * fcw;

    // RUNNING MEANS
    // A type II loop holds a steady phase error under a frequency ramp, so the update compares PHE
    // with its running mean. The means run over 64 reference cycles, twice the 32-cycle sawtooth of
    // the slowest busy fraction and several times the 1 MHz gear's settling, so a gain error still
    // shows against the mean while a drift of many microseconds is taken out. Both restart at zero
    // with each channel, since acquisition starts from a nulled phase error.
    localparam int PHE_SUM = 16 + MEAN_SHIFT;
    localparam int TDC_SUM = 5 + MEAN_SHIFT;

    logic signed [PHE_SUM-1:0] phe_sum;       // PHE_mean times 2^MEAN_SHIFT
    logic signed [TDC_SUM-1:0] tdc_sum;       // mean of TDC - 4 times 2^MEAN_SHIFT
    logic signed [15:0]        phe_mean;
    logic signed [TDC_SUM-1:0] tdc_offset;
    logic signed [PHE_SUM-1:0] phe_kept;      // the sums less their decay, ready before the reading
    logic signed [TDC_SUM-1:0] tdc_kept;
    logic signed [PHE_SUM-1:0] phe_wide;
    logic        [11:0]        phe_low;       // low 11 bits of the new PHE sum, with the carry out
    logic        [PHE_SUM-12:0] phe_high;     // upper bits for either carry
    logic        [PHE_SUM-12:0] phe_high_carry;

    localparam logic signed [TDC_SUM-1:0] TDC_LIMIT = 1 <<< MEAN_SHIFT;  // one stage

    assign phe_mean   = 16'(phe_sum >>> MEAN_SHIFT);
    assign tdc_offset = TDC_SUM'($signed({1'b0, tdc_ones}) - 5'sd4);
    assign phe_kept   = phe_sum - (phe_sum >>> MEAN_SHIFT);
    assign phe_wide   = PHE_SUM'(phe);

    // The new PHE sum is a carry-select adder, so the reading's upper bits meet only half its length.
    assign phe_low        = {1'b0, phe_kept[10:0]} + {1'b0, phe_wide[10:0]};
    assign phe_high       = phe_kept[PHE_SUM-1:11] + phe_wide[PHE_SUM-1:11];
    assign phe_high_carry = phe_kept[PHE_SUM-1:11] + phe_wide[PHE_SUM-1:11] + 1'b1;
    assign tdc_kept   = tdc_sum - (tdc_sum >>> MEAN_SHIFT);

    // A calibration from far off moves the loop's centre faster than the long mean follows, and a
    // mean left below every reading makes each sign follow the fraction alone. The short mean is
    // used there instead.
    localparam int FAST_SUM = 16 + FAST_SHIFT;

    logic signed [FAST_SUM-1:0] fast_sum;
    logic signed [15:0]         fast_value;
    logic signed [15:0]         mean;

    assign fast_value = 16'(fast_sum >>> FAST_SHIFT);
    assign mean       = fast_mean ? fast_value : phe_mean;

    always_ff @(posedge ckr or negedge rst_n) begin
        if (!rst_n)
            fast_sum <= '0;
        else if (apply)
            fast_sum <= '0;
        else if (sample)
            fast_sum <= fast_sum - (fast_sum >>> FAST_SHIFT) + FAST_SUM'(phe);
    end

    always_ff @(posedge ckr or negedge rst_n) begin
        if (!rst_n) begin
            phe_sum <= '0;
            tdc_sum <= '0;
        end else if (apply) begin
            phe_sum <= '0;
            tdc_sum <= '0;
        end else if (sample) begin
            phe_sum <= {phe_low[11] ? phe_high_carry : phe_high, phe_low[10:0]};
            tdc_sum <= tdc_kept + tdc_offset;
        end
    end

    // SIGN-LMS UPDATE
    // The gain rises when PHE - PHE_mean and (frac - 0.5) have opposite signs, because a short DTC
    // makes the error larger at small fractions. A deviation within half a TDC stage of the mean
    // makes no update: a quiet loop sits on one TDC reading, and counting it with either sign would
    // push K_REF wherever the two fraction windows hold unequal numbers of cycles. In the narrow
    // gears the update is also frozen while the TDC's mean sits more than one stage off mid-scale,
    // because a drift then holds the error near the ends of the TDC.
    logic signed [17:0] zone_top;              // PHE_mean plus and minus the dead zone
    logic signed [17:0] zone_bottom;
    logic signed [16:0] dead_zone;
    logic               centred;
    logic        window;
    logic        attempt;
    logic        update;
    logic        increase;
    logic        at_top;
    logic        at_bottom;
    logic        near_top;
    logic        near_bottom;
    logic [23:0] step;
    logic [24:0] raised;
    logic [23:0] lowered;

    // The mean and the dead zone are added before the reading arrives, so the reading meets only compares.
    assign dead_zone   = $signed({7'd0, tdc_gain_q[15:7]} + 17'd1);  // half a stage in 6.10, at least 1
    assign zone_top    = 18'(mean) + 18'(dead_zone);
    assign zone_bottom = 18'(mean) - 18'(dead_zone);
    assign centred   = tdc_sum <= TDC_LIMIT && tdc_sum >= -TDC_LIMIT;
    assign window    = (fraction < 16'h4000) || (fraction >= 16'hc000);
    assign attempt   = enable && window;
    assign update    = attempt && (centred || !hold_centred) && (18'(phe) >= zone_top || 18'(phe) <= zone_bottom);
    assign increase  = (phe < mean) == fraction[15];
    assign at_top    = k_ref_q >= K_REF_HIGH;
    assign at_bottom = k_ref_q <= K_REF_LOW;
    // The failure count takes a band of 1/64 at each limit, because a K_REF held at its limit still
    // steps back across it now and then and would restart the count.
    assign near_top    = k_ref_q >= K_REF_HIGH - (K_REF_HIGH >> 6);
    assign near_bottom = k_ref_q <= K_REF_LOW + (K_REF_LOW >> 6);
    assign step      = k_dtc_q >> step_shift;

    // Both updates are carry-select adders, as the step size arrives late from the loop's state.
    logic [12:0] raised_low;
    logic [12:0] lowered_low;

    assign raised_low  = {1'b0, k_dtc_q[11:0]} + {1'b0, step[11:0]};
    assign raised      = {raised_low[12] ? {1'b0, k_dtc_q[23:12]} + {1'b0, step[23:12]} + 13'd1 :
                                           {1'b0, k_dtc_q[23:12]} + {1'b0, step[23:12]}, raised_low[11:0]};
    assign lowered_low = {1'b0, k_dtc_q[11:0]} - {1'b0, step[11:0]};
    assign lowered     = {lowered_low[12] ? k_dtc_q[23:12] - step[23:12] - 12'd1 : k_dtc_q[23:12] - step[23:12],
                          lowered_low[11:0]};

    always_ff @(posedge ckr or negedge rst_n) begin
        if (!rst_n) begin
            k_dtc_q    <= 24'd8323072;         // 254.0
            tdc_gain_q <= '0;
            gain_stale <= 1'b0;
            k_ref_q    <= '0;
            calibrated <= 1'b0;
            end_count  <= '0;
            fail_q     <= 1'b0;
        end else begin
            k_ref_q <= k_ref_product[36] ? 16'hffff : 16'(k_ref_product >> 20);

            if (seed) begin
                tdc_gain_q <= tdc_gain_seed;
                gain_stale <= 1'b1;
            end else if (gain_done) begin
                if (!gain_stale)
                    tdc_gain_q <= gain_quotient;
                gain_stale <= 1'b0;
            end

            if (seed) begin
                k_dtc_q   <= {k_dtc_seed, 8'd0};
                end_count <= '0;
                fail_q    <= 1'b0;
            end else if (apply) begin
                k_dtc_q   <= k_dtc_prepared;
                end_count <= '0;
                fail_q    <= 1'b0;
            end else if (attempt) begin
                if (update) begin
                    calibrated <= 1'b1;
                    if (increase && !at_top)
                        k_dtc_q <= raised[24] ? 24'hffffff : raised[23:0];
                    else if (!increase && !at_bottom)
                        k_dtc_q <= lowered;
                end

                // A frozen K_REF at either end counts as well, since its TDC then sits off mid-scale.
                if (near_top || near_bottom) begin
                    if (end_count == 8'd255)
                        fail_q <= 1'b1;
                    else
                        end_count <= end_count + 8'd1;
                end else begin
                    end_count <= '0;
                end
            end

            // A DTC that needs more than its 511 codes for one DCO period is short of range.
            if (!apply && k_dtc_q[23:15] == 9'd511 && k_dtc_q[14:0] != '0)
                fail_q <= 1'b1;
        end
    end

    // SETTLING
    // Counted in blocks of 16 updates: settled when the updates changed direction twice or more. At
    // slow a quiet loop in the narrow gears makes one update every 0.3 to 1 us, so a block can take
    // several microseconds, and its second turn sets the flag at once; the block's end still clears
    // it without two turns.
    logic [3:0] window_count;
    logic [3:0] turns;
    logic       last_increase;
    logic       have_last;

    always_ff @(posedge ckr or negedge rst_n) begin
        if (!rst_n) begin
            window_count  <= '0;
            turns         <= '0;
            last_increase <= 1'b0;
            have_last     <= 1'b0;
            settled       <= 1'b0;
        end else if (restart) begin
            window_count <= '0;
            turns        <= '0;
            have_last    <= 1'b0;
            settled      <= 1'b0;
        end else begin
            if (update) begin
                window_count  <= window_count + 4'd1;
                have_last     <= 1'b1;
                last_increase <= increase;
                if (have_last && increase != last_increase && turns != 4'd15)
                    turns <= turns + 4'd1;
                if (window_count == 4'd15) begin
                    settled <= turns >= 4'd2;
                    turns   <= '0;
                end else if (have_last && increase != last_increase && turns != 4'd0) begin
                    settled <= 1'b1;
                end
            end
        end
    end

    // OUTPUTS
    assign attempted  = attempt;
    assign stepped    = update;
    assign stepped_up = increase;
    assign k_dtc    = k_dtc_q[23:8];
    assign tdc_gain = tdc_gain_q;
    assign tdc_gain_next = seed ? tdc_gain_seed : (gain_done && !gain_stale) ? gain_quotient : tdc_gain_q;
    assign k_ref    = k_ref_q;
    assign fail     = fail_q;

endmodule
