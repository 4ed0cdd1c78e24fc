// Sign-LMS calibration of the DTC gain and the dividers that follow it.
module funsync_calibration #(
    parameter logic [15:0] K_REF_LOW  = 16'd16384,  // 2048 codes a reference period, 13.3
    parameter logic [15:0] K_REF_HIGH = 16'd49152   // 6144
) (
    input  logic               ckr,
    input  logic               rst_n,
    input  logic        [15:0] k_ref_preset,  // 13.3, DTC codes per reference period
    input  logic        [7:0]  tdc_stage,     // 4.4, DTC codes per TDC stage
    input  logic        [20:0] fcw,           // 5.16, working channel
    input  logic        [20:0] fcw_next,      // 5.16, channel being prepared
    input  logic               prepare,       // start K_DTC = K_REF / fcw_next
    input  logic               apply,         // take the prepared K_DTC
    input  logic               enable,        // an update is allowed this cycle
    input  logic        [3:0]  step_shift,    // update is K_DTC >> step_shift
    input  logic               phe_negative,
    input  logic               phe_zero,      // no update, the error carries no sign
    input  logic        [15:0] fraction,
    input  logic               restart,       // start the settling count again
    output logic               ready,         // prepared K_DTC available
    output logic        [15:0] k_dtc,         // 9.7
    output logic        [15:0] tdc_gain,      // 0.16
    output logic        [15:0] k_ref,         // 13.3
    output logic               settled,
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
        end else if (load_done) begin
            ready_q        <= 1'b1;
            k_dtc_prepared <= load_quotient;
        end
    end

    assign ready = ready_q && !load_busy && !prepare;

    // TDC GAIN DIVIDE
    // TDC_GAIN = rho / K_DTC is recomputed without pause, so it follows the updates about 17 cycles late.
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

    // SIGN-LMS UPDATE
    // The gain rises when the phase error and (frac - 0.5) have opposite signs, because a short DTC
    // makes the error larger at small fractions. A zero error counts as positive, so a calibrated
    // loop whose TDC sits at mid-scale still dithers about its gain and shows as settled.
    logic        window;
    logic        update;
    logic        increase;
    logic        at_top;
    logic        at_bottom;
    logic        near_top;
    logic        near_bottom;
    logic [23:0] step;
    logic [24:0] raised;

    assign window    = (fraction < 16'h4000) || (fraction >= 16'hc000);
    assign update    = enable && window && !phe_zero;
    assign increase  = phe_negative == fraction[15];
    assign at_top    = k_ref_q >= K_REF_HIGH;
    assign at_bottom = k_ref_q <= K_REF_LOW;
    // The failure count takes a band of 1/64 at each limit, because a K_REF held at its limit still
    // steps back across it now and then and would restart the count.
    assign near_top    = k_ref_q >= K_REF_HIGH - (K_REF_HIGH >> 6);
    assign near_bottom = k_ref_q <= K_REF_LOW + (K_REF_LOW >> 6);
    assign step      = k_dtc_q >> step_shift;
    assign raised    = {1'b0, k_dtc_q} + {1'b0, step};

    always_ff @(posedge ckr or negedge rst_n) begin
        if (!rst_n) begin
            k_dtc_q    <= 24'd8323072;         // 254.0
            tdc_gain_q <= '0;
            k_ref_q    <= '0;
            calibrated <= 1'b0;
            end_count  <= '0;
            fail_q     <= 1'b0;
        end else begin
            k_ref_q <= k_ref_product[36] ? 16'hffff : 16'(k_ref_product >> 20);

            if (gain_done)
                tdc_gain_q <= gain_quotient;

            if (apply) begin
                k_dtc_q   <= k_dtc_prepared;
                end_count <= '0;
                fail_q    <= 1'b0;
            end else if (update) begin
                calibrated <= 1'b1;
                if (increase && !at_top)
                    k_dtc_q <= raised[24] ? 24'hffffff : raised[23:0];
                else if (!increase && !at_bottom)
                    k_dtc_q <= k_dtc_q - step;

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
    // Counted in blocks of 16 updates: settled when the updates changed direction twice or more.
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
                end
            end
        end
    end

    // OUTPUTS
    assign k_dtc    = k_dtc_q[23:8];
    assign tdc_gain = tdc_gain_q;
    assign k_ref    = k_ref_q;
    assign fail     = fail_q;

endmodule
