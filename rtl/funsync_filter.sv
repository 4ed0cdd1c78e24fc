// Proportional-integral loop filter with a first-order sigma-delta on FINE.
module funsync_filter (
    input  logic               ckr,
    input  logic               rst_n,
    input  logic               update,
    input  logic               hold,           // integrator holds on a full-scale reading
    input  logic        [4:0]  count_error,    // count term of PHE, signed DCO periods
    input  logic        [7:0]  tdc,            // TDC term of PHE, ones count 4 at mid-scale
    input  logic        [15:0] tdc_gain_next,  // 0.16, DCO periods per TDC stage from the coming edge
    input  logic        [15:0] phe_full,       // 6.10, error taken for a full-scale reading
    input  logic        [11:0] kp_next,        // 8.4, FINE LSB per DCO period from the coming edge
    input  logic        [15:0] ki_next,        // 8.8
    input  logic        [15:0] fine_preset,    // 8.8
    input  logic               compensate,     // a gain change is taken up by the integrator
    input  logic               load,
    input  logic signed [27:0] load_value,     // 16.12, FINE codes above the preset
    output logic signed [27:0] integrator,
    output logic        [7:0]  fine,
    output logic        [7:0]  fine_ahead      // FINE after the coming CKR edge
);

    localparam int FRAC  = 12;                   // fractional bits of the integrator and y
    localparam int WIDTH = 28;
    localparam logic signed [WIDTH-1:0] FINE_TOP = WIDTH'(256 << FRAC) - 1;

    // STATE
    logic              running;
    logic [11:0]       kp;                       // KP in use
    logic [11:0]       kp_used;                  // KP of the last update
    logic [7:0]        modulator;
    logic [7:0]        fine_q;

    // GAINS FROM THE COMING EDGE
    // When KP changes, the output keeps the proportional term of the gain in use at the last update
    // and the integrator takes the difference, so the output does not step with the gear. Each gain
    // is registered with three times itself and its products by the TDC gain and the full-scale
    // error, so that a reading only selects shifted registers. The update flag arrives late, so the
    // products are formed for both cases and chosen after the multipliers.
    logic               change_updated;          // a gain change follows if this cycle updates
    logic               change_held;             // and if it does not
    logic               change_next;
    logic [11:0]        used_next;
    logic [11:0]        p_gain_next;
    logic [27:0]        kp_tdc;
    logic [27:0]        updated_tdc;
    logic [27:0]        held_tdc;
    logic [27:0]        kp_full;
    logic [27:0]        used_full;
    logic signed [18:0] i_gain_updated;
    logic signed [18:0] i_gain_held;
    logic signed [18:0] i_gain_next;
    logic signed [18:0] i_change_updated;
    logic signed [18:0] i_change_held;
    logic signed [35:0] i_updated_tdc;
    logic signed [35:0] i_held_tdc;

    assign change_updated = compensate && kp != 12'd0 && kp != kp_next;
    assign change_held    = compensate && kp_used != 12'd0 && kp_used != kp_next;
    assign change_next    = update ? change_updated : change_held;
    assign used_next      = update ? kp : kp_used;
    assign p_gain_next    = change_next ? used_next : kp_next;

    assign kp_tdc      = kp_next * tdc_gain_next;
    assign updated_tdc = kp * tdc_gain_next;
    assign held_tdc    = kp_used * tdc_gain_next;
    assign kp_full     = kp_next * phe_full;
    assign used_full   = used_next * phe_full;

    assign i_change_updated = change_updated ? $signed({3'd0, kp, 4'd0}) - $signed({3'd0, kp_next, 4'd0}) : 19'sd0;
    assign i_change_held    = change_held ? $signed({3'd0, kp_used, 4'd0}) - $signed({3'd0, kp_next, 4'd0}) : 19'sd0;
    assign i_gain_updated   = $signed({3'd0, ki_next}) + i_change_updated;
    assign i_gain_held      = $signed({3'd0, ki_next}) + i_change_held;
    assign i_gain_next      = update ? i_gain_updated : i_gain_held;
    assign i_updated_tdc    = i_gain_updated * $signed({1'b0, tdc_gain_next});
    assign i_held_tdc       = i_gain_held * $signed({1'b0, tdc_gain_next});

    logic        [11:0] p_gain;                  // 8.4
    logic        [13:0] p_gain3;
    logic        [27:0] p_tdc;
    logic        [27:0] p_full;
    logic signed [18:0] i_gain;                  // 8.8
    logic signed [20:0] i_gain3;
    logic signed [35:0] i_tdc;
    logic signed [35:0] i_full;
    logic signed [35:0] i_held;

    always_ff @(posedge ckr or negedge rst_n) begin
        if (!rst_n) begin
            kp      <= '0;
            p_gain  <= '0;
            p_gain3 <= '0;
            p_tdc   <= '0;
            p_full  <= '0;
            i_gain  <= '0;
            i_gain3 <= '0;
            i_tdc   <= '0;
            i_full  <= '0;
            i_held  <= '0;
        end else begin
            kp      <= kp_next;
            p_gain  <= p_gain_next;
            p_gain3 <= {2'd0, p_gain_next} + {1'b0, p_gain_next, 1'b0};
            p_tdc   <= !change_next ? kp_tdc : update ? updated_tdc : held_tdc;
            p_full  <= change_next ? used_full : kp_full;
            i_gain  <= i_gain_next;
            i_gain3 <= 21'(i_gain_next) + 21'(i_gain_next <<< 1);
            i_tdc   <= update ? i_updated_tdc : i_held_tdc;
            i_full  <= update ? 36'(i_gain_updated * $signed({1'b0, phe_full})) : 36'(i_gain_held * $signed({1'b0, phe_full}));
            i_held  <= update ? 36'(i_change_updated * $signed({1'b0, phe_full})) : 36'(i_change_held * $signed({1'b0, phe_full}));
        end
    end

    // READING
    // A higher FINE code adds capacitance and slows the DCO, so a lagging DCO must lower FINE. Each
    // term is a gain times the negated phase error, in rows that are negated by inversion and a
    // carry. A full-scale reading takes the fixed error in place of the TDC rows.
    localparam int ROW = 48;

    function automatic logic signed [ROW-1:0] count_low(input logic [1:0] count, input logic signed [ROW-1:0] gain,
                                                        input logic signed [ROW-1:0] gain3);
        case (count)
            2'd0:    count_low = '0;
            2'd1:    count_low = ~gain;
            2'd2:    count_low = ~(gain <<< 1);
            default: count_low = ~gain3;
        endcase
    endfunction

    function automatic logic signed [ROW-1:0] count_high(input logic [2:0] count, input logic signed [ROW-1:0] gain,
                                                         input logic signed [ROW-1:0] gain3);
        case (count)
            3'd0:    count_high = '0;
            3'd1:    count_high = ~(gain <<< 2);
            3'd2:    count_high = ~(gain <<< 3);
            3'd3:    count_high = ~(gain3 <<< 2);
            3'd4:    count_high = gain <<< 4;
            3'd5:    count_high = gain3 <<< 2;
            3'd6:    count_high = gain <<< 3;
            default: count_high = gain <<< 2;
        endcase
    endfunction

    // Each TDC stage that reads one takes a step off four steps, so the reading needs no count.
    function automatic logic signed [ROW-1:0] tdc_base(input logic full_low, input logic full_high,
                                                       input logic signed [ROW-1:0] step);
        tdc_base = full_high ? step <<< 3 : full_low ? '0 : step <<< 2;
    endfunction

    function automatic logic signed [ROW-1:0] tdc_stages(input logic [7:0] stages, input logic signed [ROW-1:0] step);
        tdc_stages = '0;
        for (int i = 0; i < 8; i++)
            tdc_stages = tdc_stages + (stages[i] ? ~step : '0) + ROW'(stages[i]);
    endfunction

    function automatic logic signed [ROW-1:0] full_term(input logic full_low, input logic full_high,
                                                        input logic signed [ROW-1:0] full);
        full_term = full_low ? full : full_high ? ~full : '0;
    endfunction

    logic       count_zero;
    logic       full_low;                        // full scale, CKV leads
    logic       full_high;                       // full scale, CKV lags
    logic [2:0] carries;                         // the rows negated by inversion

    assign count_zero = count_error == 5'd0;
    assign full_low   = count_zero && tdc == 8'h00;
    assign full_high  = count_zero && tdc == 8'hff;
    assign carries[0] = count_error[1:0] != 2'd0;
    assign carries[1] = !count_error[4] && count_error[3:2] != 2'd0;
    assign carries[2] = full_high;

    // FILTER OUTPUT
    // The sigma-delta is folded into the sum, in 2^-20 FINE codes rounded once. Y plus the modulator
    // times 16 gives FINE in its integer part and the next modulator in its fraction, and the
    // clamps of y are found from the same sum.
    localparam int P_ROW = 40;

    logic signed [WIDTH-1:0] preset;
    logic signed [WIDTH-1:0] base;
    logic signed [P_ROW-1:0] p_rows;             // 2^-20
    logic signed [P_ROW-1:0] y_wide;
    logic signed [31:0]      y_dither;
    logic [11:0]             dither;
    logic                    y_low;
    logic                    y_high;
    logic [7:0]              modulator_next;
    logic [7:0]              fine_next;

    assign preset   = $signed(WIDTH'({fine_preset, 4'd0}));
    assign base     = load ? load_value : integrator;
    assign p_rows   = P_ROW'(count_low(count_error[1:0], ROW'(p_gain), ROW'(p_gain3)) <<< 16) +
                      P_ROW'(count_high(count_error[4:2], ROW'(p_gain), ROW'(p_gain3)) <<< 16) +
                      P_ROW'(tdc_base(full_low, full_high, ROW'(p_tdc))) +
                      P_ROW'(tdc_stages(tdc, ROW'(p_tdc))) +
                      P_ROW'(full_term(full_low, full_high, ROW'({p_full, 6'd0}))) +
                      (P_ROW'(carries[0]) <<< 16) + (P_ROW'(carries[1]) <<< 16) + P_ROW'(carries[2]);
    assign y_wide   = ((P_ROW'(preset) + P_ROW'(base)) <<< 8) + P_ROW'({modulator, 12'h080}) + p_rows;
    assign y_dither = 32'(y_wide >>> 8);
    assign dither   = {modulator, 4'd0};
    assign y_low    = y_dither < 0 || (y_dither[31:12] == '0 && y_dither[11:0] < dither);
    assign y_high   = y_dither >= 0 && (y_dither[31:21] != '0 ||
                                        (y_dither[20] && (y_dither[19:12] != '0 || y_dither[11:0] >= dither)));

    assign modulator_next = y_low ? modulator : y_high ? modulator - 8'd1 : y_dither[FRAC-1:4];
    assign fine_next      = (y_dither < 0) ? 8'd0 : (y_dither > 32'(FINE_TOP)) ? 8'd255 : y_dither[FRAC+7:FRAC];

    // INTEGRATOR
    // The integrator is held so that preset plus integrator stays inside 0 to 255.
    localparam int I_ROW = 44;

    logic signed [ROW-1:0]   i_full_row;
    logic signed [I_ROW-1:0] i_rows;             // 2^-24
    logic signed [I_ROW-1:0] integrator_wide;
    logic signed [33:0]      integrator_sum;
    logic signed [WIDTH-1:0] integrator_low;
    logic signed [WIDTH-1:0] integrator_high;
    logic signed [WIDTH-1:0] integrator_next;

    assign i_full_row      = hold ? ROW'(i_held) <<< 6 : ROW'(i_full) <<< 6;
    assign i_rows          = I_ROW'(count_low(count_error[1:0], ROW'(i_gain), ROW'(i_gain3)) <<< 16) +
                             I_ROW'(count_high(count_error[4:2], ROW'(i_gain), ROW'(i_gain3)) <<< 16) +
                             I_ROW'(tdc_base(full_low, full_high, ROW'(i_tdc))) +
                             I_ROW'(tdc_stages(tdc, ROW'(i_tdc))) +
                             I_ROW'(full_term(full_low, full_high, i_full_row)) +
                             (I_ROW'(carries[0]) <<< 16) + (I_ROW'(carries[1]) <<< 16) + I_ROW'(carries[2]);
    assign integrator_wide = (I_ROW'(base) <<< 12) + I_ROW'(12'h800) + i_rows;
    assign integrator_sum  = 34'(integrator_wide >>> 12);
    assign integrator_low  = -preset;
    assign integrator_high = FINE_TOP - preset;
    assign integrator_next = (integrator_sum < 34'(integrator_low))  ? integrator_low  :
                             (integrator_sum > 34'(integrator_high)) ? integrator_high : WIDTH'(integrator_sum);

    // LOADED VALUE
    logic signed [WIDTH-1:0] loaded;
    logic signed [WIDTH-1:0] loaded_sum;
    logic        [7:0]       loaded_fine;

    assign loaded      = (base < integrator_low) ? integrator_low : (base > integrator_high) ? integrator_high : base;
    assign loaded_sum  = preset + loaded;
    assign loaded_fine = 8'(loaded_sum >>> FRAC);

    // REGISTERS
    always_ff @(posedge ckr or negedge rst_n) begin
        if (!rst_n) begin
            running    <= 1'b0;
            integrator <= '0;
            kp_used    <= '0;
            modulator  <= '0;
            fine_q     <= '0;
        end else if (update) begin
            running    <= 1'b1;
            integrator <= integrator_next;
            kp_used    <= kp;
            modulator  <= modulator_next;
            fine_q     <= fine_next;
        end else if (load) begin
            running    <= 1'b1;
            integrator <= loaded;
            fine_q     <= loaded_fine;
        end
    end

    // Until the first update FINE shows the integer part of the preset.
    assign fine       = running ? fine_q : fine_preset[15:8];
    assign fine_ahead = update ? fine_next : load ? loaded_fine : fine;

endmodule
