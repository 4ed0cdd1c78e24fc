// Reference accumulator, phase detector and DTC code prediction.
module funsync_phase #(
    // With registered TDC and VPA inputs the code is predicted one more step ahead, so that it is
    // still a register output in place before the next FREF edge.
    parameter bit LOOKAHEAD = 1'b0,
    // The TDC term of each ones count is kept in registers, loaded from the gain's next value.
    parameter bit TDC_TABLE = 1'b0
) (
    input  logic               ckr,
    input  logic               rst_n,
    input  logic        [7:0]  tdc,         // thermometer, ones count 0 to 8
    input  logic        [4:0]  vpa,
    input  logic        [20:0] fcw,         // 5.16
    // The integer part of the preset is unused because the first CKR loads it from VPA.
    /* verilator lint_off UNUSEDSIGNAL */
    input  logic        [20:0] acc_preset,  // 5.16
    /* verilator lint_on UNUSEDSIGNAL */
    input  logic        [15:0] k_dtc,       // 9.7, DTC codes per DCO period
    // One of the two gain inputs is unused, depending on TDC_TABLE.
    /* verilator lint_off UNUSEDSIGNAL */
    input  logic        [15:0] tdc_gain,    // 0.16, DCO periods per TDC stage
    input  logic        [15:0] tdc_gain_next,  // TDC_GAIN after the coming CKR edge
    /* verilator lint_on UNUSEDSIGNAL */
    input  logic               park,        // DTC held at code 0, as during the band search
    input  logic               align,       // reload the integer part from VPA and null the TDC term
    input  logic               search,      // R slips back by SEARCH_STEP at this edge, so the code rises
    input  logic               search_next, // and at the next one
    input  logic        [15:0] search_step, // 0.16, DCO periods
    output logic        [8:0]  dtc_code,
    output logic        [15:0] fraction,    // fraction of R_k, which set the DTC code in use
    output logic        [4:0]  count_error,
    output logic signed [15:0] phe,         // 6.10, DCO periods, positive when CKV lags
    output logic               phe_valid,
    output logic               full_scale,  // TDC at 0 or 8 with the count in agreement
    output logic signed [15:0] phe_monitor
);

    // DTC CODE FUNCTION
    // The product of (1 - frac) and K_DTC carries 23 fractional bits before rounding.
    // 1 - frac is given as its low 16 bits (-frac) and a flag for a fraction of zero.
    function automatic logic [8:0] remaining_code(input logic [15:0] remaining, input logic whole,
                                                  input logic [15:0] gain);
        logic [32:0] product;
        logic [9:0]  rounded;
        product = whole ? {1'b0, gain, 16'd0} : 33'(remaining * gain);
        rounded = 10'((product + 33'h400000) >> 23);
        remaining_code = (rounded > 10'd511) ? 9'd511 : rounded[8:0];
    endfunction

    function automatic logic [8:0] predict_code(input logic [15:0] frac, input logic [15:0] gain);
        predict_code = remaining_code(-frac, frac == 16'd0, gain);
    endfunction

    function automatic logic [3:0] ones(input logic [7:0] code);
        ones = 4'd0;
        for (int i = 0; i < 8; i++)
            ones = ones + {3'd0, code[i]};
    endfunction

    // STATE
    logic        aligned;        // first CKR after reset has loaded the integer part
    logic [4:0]  expected_q;     // count expected at this edge, one above the integer part of R_k
    logic [15:0] acc_fraction_q;
    logic [20:0] acc_lead;       // R_k+1
    logic [8:0]  code_q;
    logic [8:0]  preset_code;
    logic        realigned;      // the code in use was predicted before the last realignment

    // START VALUE
    // Before alignment the integer part comes from VPA so that N_k equals VPA_k.
    logic [20:0] acc_start;
    logic [20:0] acc_realign;
    logic [20:0] acc_next;

    assign acc_start   = {vpa - 5'd1, acc_preset[15:0]};
    assign acc_next    = !aligned ? acc_start + fcw :
                         align    ? acc_realign + fcw : acc_lead;

    // LEAD VALUE
    // R_k+1 takes twice FCW where the start or a realignment adds FCW first. The realigned value has
    // an adder of its own, so the late realignment only selects.
    logic [20:0] lead_plain;
    logic [20:0] lead_realigned;
    logic [20:0] lead_next;

    // CODE SEARCH
    // Each slip moves FREF_DLY later by the step, and the reading it gives belongs to the slipped R.
    logic [20:0] slip;

    assign slip = (search && !align) ? {5'd0, search_step} : 21'd0;

    assign lead_plain     = !aligned ? acc_start + (fcw << 1) : acc_lead + fcw - slip;
    assign lead_realigned = acc_realign + (fcw << 1);
    assign lead_next      = (aligned && align) ? lead_realigned : lead_plain;

    // PHASE ERROR
    // Before alignment the expected count equals VPA.
    logic        [4:0]  count_diff;
    logic signed [4:0]  tdc_offset;
    logic signed [15:0] phe_tdc;

    assign count_diff = aligned ? expected_q - vpa : 5'd0;
    assign tdc_offset = $signed({1'b0, ones(tdc)}) - 5'sd4;

    // TDC TERM TABLE
    // Each entry is loaded with the product of the gain that will be in use, so the table always
    // equals the direct product and the TDC input register drives only the select.
    function automatic logic signed [15:0] tdc_rounded(input logic signed [4:0] offset, input logic [15:0] gain);
        logic signed [21:0] term;
        term        = offset * $signed({1'b0, gain});
        tdc_rounded = 16'((term + 22'sd32) >>> 6);
    endfunction

    generate
        if (TDC_TABLE) begin : table_select
            logic signed [15:0] tdc_table [9];

            always_ff @(posedge ckr or negedge rst_n) begin
                if (!rst_n) begin
                    for (int i = 0; i < 9; i++)
                        tdc_table[i] <= '0;
                end else begin
                    for (int i = 0; i < 9; i++)
                        tdc_table[i] <= tdc_rounded(5'(i - 4), tdc_gain_next);
                end
            end

            assign phe_tdc = tdc_table[ones(tdc)];
        end else begin : direct_product
            assign phe_tdc = tdc_rounded(tdc_offset, tdc_gain);
        end
    endgenerate

    // CODE AHEAD
    // With the TDC table, 1 - frac for the next code is registered a cycle ahead, so the product
    // starts from a register. It is kept as its low 16 bits and a flag for a fraction of zero. For a
    // realignment one value is kept for each TDC reading, formed from the table's next entries, and
    // the reading only selects. Both assume that FCW holds still between the two edges. The logic
    // moves FCW two edges ahead of the realignment that follows it, so only the code of the edge
    // between differs, and the reading that code yields is the one the realignment drops. The logic
    // also parks the DTC at the first edge after reset, which therefore needs no value.
    logic [8:0] ahead_code;

    generate
        if (LOOKAHEAD && TDC_TABLE) begin : code_ahead
            logic [15:0] lead_remaining;         // -frac of R_k+1 + FCW
            logic        lead_whole;             // and that fraction is zero
            logic [15:0] realign_remaining [9];  // the same after a realignment, per TDC reading
            logic [8:0]  realign_whole;
            logic [15:0] lead_offset;            // FCW on top of the lead step
            logic [15:0] base_fraction;
            logic [15:0] base_step;
            logic [15:0] table_next [9];
            logic [15:0] realign_offset [9];
            logic [3:0]  reading;
            logic [15:0] lead_base;              // fraction of R_k before the lead step
            logic [15:0] lead_slip;              // the search's slips over the two lead steps

            assign lead_base     = !aligned ? acc_start[15:0] : align ? acc_realign[15:0] : acc_lead[15:0];
            assign lead_offset   = (!aligned || align) ? 16'(fcw) + 16'(fcw << 1) : 16'(fcw << 1);
            assign lead_slip     = align ? 16'd0 : (search ? search_step : 16'd0) + (search_next ? search_step : 16'd0);
            assign base_fraction = park ? 16'hffff : lead_base;
            assign base_step     = park ? 16'(fcw << 1) : lead_offset;
            assign reading       = ones(tdc);

            always_comb begin
                for (int i = 0; i < 9; i++) begin
                    table_next[i]     = 16'(tdc_rounded(5'(i - 4), tdc_gain_next) <<< 6);
                    realign_offset[i] = table_next[i] - base_step;
                end
            end

            always_ff @(posedge ckr or negedge rst_n) begin
                if (!rst_n) begin
                    lead_remaining <= '0;
                    lead_whole     <= 1'b0;
                    realign_whole  <= '0;
                    for (int i = 0; i < 9; i++)
                        realign_remaining[i] <= '0;
                end else begin
                    lead_remaining <= lead_slip - lead_offset - lead_base;
                    lead_whole     <= lead_base == lead_slip - lead_offset;
                    for (int i = 0; i < 9; i++) begin
                        realign_remaining[i] <= realign_offset[i] - base_fraction;
                        realign_whole[i]     <= base_fraction == realign_offset[i];
                    end
                end
            end

            assign ahead_code = align ? remaining_code(realign_remaining[reading], realign_whole[reading], k_dtc) :
                                        remaining_code(lead_remaining, lead_whole, k_dtc);
        end else begin : code_direct
            assign ahead_code = predict_code(LOOKAHEAD ? lead_next[15:0] : acc_next[15:0], k_dtc);
        end
    endgenerate

    assign phe        = $signed({count_diff, 10'd0}) + phe_tdc;
    assign phe_valid  = aligned && !align && !realigned && !search;
    assign full_scale = phe_valid && (count_diff == 5'd0) && (tdc_offset == 5'sd4 || tdc_offset == -5'sd4);

    // REALIGNMENT
    // The fraction in use is kept and the TDC reading is taken off it, so the next PHE starts near zero.
    logic [20:0] tdc_fraction;

    assign tdc_fraction = 21'($signed(phe_tdc) * 22'sd64);
    assign acc_realign  = {vpa - 5'd1, acc_fraction_q} - tdc_fraction;

    // REGISTERS
    always_ff @(posedge ckr or negedge rst_n) begin
        if (!rst_n) begin
            aligned        <= 1'b0;
            expected_q     <= '0;
            acc_fraction_q <= '0;
            acc_lead       <= '0;
            code_q         <= '0;
            phe_monitor    <= '0;
            realigned      <= 1'b0;
        end else begin
            realigned      <= LOOKAHEAD && align;
            aligned        <= 1'b1;
            expected_q     <= acc_next[20:16] + 5'd1;
            acc_lead       <= lead_next;
            phe_monitor    <= phe;
            // The search's first code leaves the park a cycle before the fraction, which still
            // belongs to the parked code in use.
            acc_fraction_q <= park ? 16'hffff : acc_next[15:0];
            code_q         <= (park && !search_next) ? 9'd0 : ahead_code;
        end
    end

    // OUTPUT
    // Until the first CKR the code is taken straight from the preset registers.
    assign preset_code = predict_code(acc_preset[15:0], k_dtc);
    assign dtc_code    = aligned ? code_q : preset_code;
    assign fraction    = aligned ? acc_fraction_q : acc_preset[15:0];
    assign count_error = count_diff;

endmodule
