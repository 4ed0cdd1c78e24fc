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

    // The output path takes the TDC term as two rows chosen by the ones count, 4 - ones = even + odd.
    function automatic logic signed [ROW-1:0] tdc_even(input logic [3:0] ones, input logic signed [ROW-1:0] step);
        case (ones)
            4'd0:          tdc_even = step <<< 2;
            4'd1, 4'd2:    tdc_even = step <<< 1;
            4'd6, 4'd7:    tdc_even = ~(step <<< 1);
            4'd8:          tdc_even = ~(step <<< 2);
            default:       tdc_even = '0;
        endcase
    endfunction

    function automatic logic signed [ROW-1:0] tdc_odd(input logic [3:0] ones, input logic signed [ROW-1:0] step);
        case (ones)
            4'd1, 4'd3:    tdc_odd = step;
            4'd5, 4'd7:    tdc_odd = ~step;
            default:       tdc_odd = '0;
        endcase
    endfunction

    function automatic logic [3:0] ones_count(input logic [7:0] code);
        ones_count = 4'd0;
        for (int i = 0; i < 8; i++)
            ones_count = ones_count + {3'd0, code[i]};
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
    // FINE is the integer part of preset, integrator, modulator and proportional term, each split
    // at 2^-4 of a code, so that the pin path holds one add of 12 bits. The exact sum less FINE is
    // the next modulator. It keeps the carries that the split drops along with the fractions, so
    // they are noise-shaped into the next cycles and the mean of FINE is exact. The modulator stays
    // below 1.25 codes, since four of its terms have bits below 2^-4.
    localparam int P_ROW = 40;                   // 2^-20 FINE codes
    localparam int TERMS = 7;
    localparam logic [19:0] LEVEL_TOP = 20'hfffff;

    logic signed [WIDTH-1:0] preset;
    logic signed [WIDTH-1:0] base;
    logic [19:0]             level;              // preset plus integrator, 8.12
    logic [19:0]             level_used;
    logic [20:0]             modulator;          // 1.20
    logic [4:0]              count_used;
    logic [3:0]              ones_used;
    logic                    full_low_used;
    logic                    full_high_used;
    logic signed [P_ROW-1:0] terms [TERMS];
    // The fraction bits of the two sums are only carried.
    /* verilator lint_off UNUSEDSIGNAL */
    logic [14:0]             sum_low;            // 2^-4, terms below 256 codes
    logic [6:0]              fraction_top;       // 2^-4
    /* verilator lint_on UNUSEDSIGNAL */
    logic signed [14:0]      sum_high;           // 256 codes, terms above
    logic [2:0]              sum_carry;
    logic [2:0]              high_small;         // SUM_HIGH + 8 when it lies in -8 to -1
    logic                    high_negative;
    logic                    high_near;          // SUM_HIGH in -8 to -1
    logic                    fine_low;
    logic                    fine_high;
    logic [22:0]             fraction_sum;       // 2^-20
    logic [20:0]             modulator_next;
    logic [7:0]              fine_next;

    assign preset = $signed(WIDTH'({fine_preset, 4'd0}));
    assign base   = load ? load_value : integrator;

    // The level is reset to zero, so the preset stands in for it until the first update.
    assign level_used = running ? level : 20'(preset);

    // A cycle without an update takes no reading, so a load alone shows the loaded value.
    assign count_used     = update ? count_error : 5'd0;
    assign ones_used      = update ? ones_count(tdc) : 4'd4;
    assign full_low_used  = update && full_low;
    assign full_high_used = update && full_high;

    assign terms[0] = load ? P_ROW'(load_value) <<< 8 : $signed(P_ROW'({level_used, 8'd0}));
    assign terms[1] = load ? P_ROW'(preset) <<< 8 : '0;
    assign terms[2] = $signed(P_ROW'(modulator));
    assign terms[3] = P_ROW'(count_low(count_used[1:0], ROW'(p_gain), ROW'(p_gain3)) <<< 16);
    assign terms[4] = P_ROW'(count_high(count_used[4:2], ROW'(p_gain), ROW'(p_gain3)) <<< 16);
    assign terms[5] = full_low_used  ? P_ROW'({p_full, 6'd0}) :
                      full_high_used ? ~P_ROW'({p_full, 6'd0}) : P_ROW'(tdc_even(ones_used, ROW'(p_tdc)));
    assign terms[6] = (full_low_used || full_high_used) ? '0 : P_ROW'(tdc_odd(ones_used, ROW'(p_tdc)));

    logic        [14:0] low_part [TERMS+1];
    logic signed [14:0] high_part [TERMS+1];
    logic        [22:0] fraction_part [TERMS+1];
    logic        [6:0]  top_part [TERMS+1];
    logic [1:0]         count_carries;
    logic               even_carry;
    logic               odd_carry;

    assign count_carries = update ? carries[1:0] : 2'd0;
    assign even_carry    = ones_used >= 4'd6;
    assign odd_carry     = ones_used == 4'd5 || ones_used == 4'd7;

    assign low_part[0]      = 15'(count_carries[0]) + 15'(count_carries[1]);
    assign high_part[0]     = '0;
    assign fraction_part[0] = (23'(low_part[0]) << 16) + 23'(even_carry) + 23'(odd_carry);
    assign top_part[0]      = 7'(low_part[0]);

    for (genvar i = 0; i < TERMS; i++) begin : term_split
        assign low_part[i+1]      = low_part[i] + 15'(terms[i][27:16]);
        assign high_part[i+1]     = high_part[i] + 15'($signed(terms[i][P_ROW-1:28]));
        assign fraction_part[i+1] = fraction_part[i] + 23'(terms[i][19:0]);
        assign top_part[i+1]      = top_part[i] + 7'(terms[i][19:16]);
    end

    assign sum_low      = low_part[TERMS];
    assign sum_high     = high_part[TERMS];
    assign fraction_sum = fraction_part[TERMS];
    assign fraction_top = top_part[TERMS];

    // Whether SUM_HIGH plus the carry out of SUM_LOW is below, at or above zero, without an add.
    assign sum_carry     = sum_low[14:12];
    assign high_negative = sum_high[14];
    assign high_near     = &sum_high[14:3];
    assign high_small    = sum_high[2:0];
    assign fine_low      = high_negative && (!high_near || {1'b0, high_small} + {1'b0, sum_carry} < 4'd8);
    assign fine_high     = high_negative ? high_near && {1'b0, high_small} + {1'b0, sum_carry} > 4'd8 :
                                           sum_high != 15'sd0 || sum_carry != 3'd0;

    assign fine_next      = fine_low ? 8'd0 : fine_high ? 8'd255 : sum_low[11:4];
    assign modulator_next = (fine_low || fine_high) ? modulator : 21'(fraction_sum - {fraction_top[6:4], 20'd0});

    // INTEGRATOR
    // The integrator is held so that preset plus integrator stays inside 0 to 255. The level,
    // which is the same sum, is formed beside it for the output path.
    localparam int I_ROW = 44;

    logic signed [ROW-1:0]   i_full_row;
    logic signed [I_ROW-1:0] i_rows;             // 2^-24
    logic signed [I_ROW-1:0] integrator_wide;
    logic signed [33:0]      integrator_sum;
    logic signed [WIDTH-1:0] integrator_low;
    logic signed [WIDTH-1:0] integrator_high;
    logic signed [WIDTH-1:0] integrator_next;
    logic signed [I_ROW-1:0] level_wide;
    logic signed [33:0]      level_sum;
    logic [19:0]             level_next;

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

    assign level_wide = (load ? (I_ROW'(load_value) <<< 12) + (I_ROW'(preset) <<< 12) : $signed(I_ROW'({level_used, 12'd0}))) +
                        I_ROW'(12'h800) + i_rows;
    assign level_sum  = 34'(level_wide >>> 12);
    assign level_next = (level_sum < 0) ? 20'd0 : (level_sum > 34'(LEVEL_TOP)) ? LEVEL_TOP : 20'(level_sum);

    // LOADED VALUE
    logic signed [WIDTH-1:0] loaded;
    logic [19:0]             loaded_level;

    assign loaded       = (base < integrator_low) ? integrator_low : (base > integrator_high) ? integrator_high : base;
    assign loaded_level = 20'(preset + loaded);

    // REGISTERS
    always_ff @(posedge ckr or negedge rst_n) begin
        if (!rst_n) begin
            running    <= 1'b0;
            integrator <= '0;
            level      <= '0;
            kp_used    <= '0;
            modulator  <= '0;
            fine_q     <= '0;
        end else if (update) begin
            running    <= 1'b1;
            integrator <= integrator_next;
            level      <= level_next;
            kp_used    <= kp;
            modulator  <= modulator_next;
            fine_q     <= fine_next;
        end else if (load) begin
            running    <= 1'b1;
            integrator <= loaded;
            level      <= loaded_level;
            modulator  <= modulator_next;
            fine_q     <= fine_next;
        end
    end

    // Until the first update FINE shows the integer part of the preset.
    assign fine       = running ? fine_q : fine_preset[15:8];
    assign fine_ahead = (update || load) ? fine_next : fine;

endmodule
