// Proportional-integral loop filter with two-term gains and a first-order sigma-delta on FINE.
module funsync_filter (
    input  logic               ckr,
    input  logic               rst_n,
    input  logic               update,
    input  logic               hold,           // integrator holds on a full-scale reading
    input  logic signed [15:0] phe,            // 6.10, positive when CKV lags
    input  logic               full_low,       // TDC full scale, CKV leads
    input  logic               full_high,      // TDC full scale, CKV lags
    input  logic        [15:0] phe_full,       // 6.10, error taken for a full-scale reading
    input  logic        [10:0] kp,             // two-term gain codes, FINE LSB per DCO period
    input  logic        [10:0] ki,
    input  logic        [15:0] fine_preset,    // 8.8
    input  logic               compensate,     // a gain change is taken up by the integrator
    input  logic               load,
    input  logic signed [27:0] load_value,     // 16.12, FINE codes above the preset
    output logic signed [27:0] integrator,
    output logic        [7:0]  fine,
    output logic        [7:0]  fine_ahead      // FINE after the coming CKR edge
);

    localparam int FRAC  = 12;                   // fractional bits of the integrator
    localparam int WIDTH = 28;
    localparam int SUM   = 32;                   // sums in 2^-14 FINE codes
    localparam logic signed [WIDTH-1:0] FINE_TOP = WIDTH'(256 << FRAC) - 1;

    // TWO-TERM GAIN
    // A code holds a term 2^(high - 8), a second term 2^(low - 8) that adds or subtracts, and an
    // enable for each. Terms are formed in 2^-14 FINE codes, so shifts of 0 to 3 drop low bits.
    function automatic logic signed [SUM-1:0] shifted(input logic signed [15:0] error, input logic [3:0] shift);
        shifted = (shift >= 4'd4) ? SUM'(error) <<< (shift - 4'd4) : SUM'(error) >>> (4'd4 - shift);
    endfunction

    function automatic logic signed [SUM-1:0] scaled(input logic signed [15:0] error, input logic [10:0] gain);
        logic signed [SUM-1:0] high_term;
        logic signed [SUM-1:0] low_term;
        high_term = gain[10] ? shifted(error, gain[7:4]) : '0;
        low_term  = gain[9] ? shifted(error, gain[3:0]) : '0;
        scaled    = gain[8] ? high_term - low_term : high_term + low_term;
    endfunction

    // ERROR
    // A higher FINE code adds capacitance and slows the DCO, so a lagging DCO must lower FINE and
    // every term is taken off. At full scale the TDC gives only the sign of an error that may be
    // several times its range.
    logic signed [15:0] error;                   // PHE as the filter takes it
    logic               full;

    assign full  = full_low || full_high;
    assign error = full_low ? -$signed(phe_full) : full_high ? $signed(phe_full) : phe;

    // GAIN CHANGE
    // When KP changes, the update keeps the proportional term of the gain of the last update, and the
    // change of that term at this error is added at the next update, so the output does not step
    // with the gear. The change waits in a register, so both sums take only registers besides the
    // terms of the new error.
    logic                  running;
    logic        [10:0]    kp_used;              // KP of the last update
    logic                  change;
    logic        [10:0]    p_gain;
    logic signed [SUM-1:0] pending;              // integrator change still to be added

    assign change = compensate && kp_used[10] && kp_used != kp;
    assign p_gain = change ? kp_used : kp;

    // FILTER OUTPUT
    // The modulator is added into the sum, so FINE is its integer part and the next modulator its
    // fraction, and the clamps of y are found from the same sum. The terms from registers are added
    // first.
    logic signed [WIDTH-1:0] preset;
    logic signed [WIDTH-1:0] base;
    logic signed [SUM-1:0]   start;              // integrator with the pending change
    logic        [7:0]       modulator;
    logic signed [SUM-1:0]   y_start;
    logic signed [SUM-1:0]   p_term;
    logic signed [SUM-1:0]   y_dither;
    logic                    y_low;
    logic                    y_high;
    logic        [7:0]       modulator_next;
    logic        [7:0]       fine_next;

    assign preset   = $signed(WIDTH'({fine_preset, 4'd0}));
    assign base     = load ? load_value : integrator;
    assign start    = (SUM'(base) <<< 2) + pending;
    assign y_start  = (SUM'(preset) <<< 2) + start + SUM'({modulator, 6'd32});
    assign p_term   = scaled(error, p_gain);
    assign y_dither = y_start - p_term;
    assign y_low    = y_dither < 0 || (y_dither[SUM-1:14] == '0 && y_dither[13:6] < modulator);
    assign y_high   = y_dither >= 0 && (y_dither[SUM-1:23] != '0 ||
                                        (y_dither[22] && (y_dither[21:14] != '0 || y_dither[13:6] >= modulator)));

    assign modulator_next = y_low ? modulator : y_high ? modulator - 8'd1 : y_dither[13:6];
    assign fine_next      = (y_dither < 0) ? 8'd0 : (y_dither[SUM-1:22] != '0) ? 8'd255 : y_dither[21:14];

    // INTEGRATOR
    // The integrator is held so that preset plus integrator stays inside 0 to 255.
    logic signed [SUM-1:0]   i_term;
    logic signed [SUM-1:0]   integrator_sum;
    logic signed [WIDTH-1:0] integrator_low;
    logic signed [WIDTH-1:0] integrator_high;
    logic signed [WIDTH-1:0] integrator_next;

    assign i_term          = (hold && full) ? SUM'(0) : scaled(error, ki);
    assign integrator_sum  = (start + SUM'(2) - i_term) >>> 2;
    assign integrator_low  = -preset;
    assign integrator_high = FINE_TOP - preset;
    assign integrator_next = (integrator_sum < SUM'(integrator_low))  ? integrator_low  :
                             (integrator_sum > SUM'(integrator_high)) ? integrator_high : WIDTH'(integrator_sum);

    // LOADED VALUE
    logic signed [WIDTH-1:0] loaded;
    logic signed [WIDTH-1:0] loaded_sum;
    logic        [7:0]       loaded_fine;

    assign loaded      = (base < integrator_low) ? integrator_low : (base > integrator_high) ? integrator_high : base;
    assign loaded_sum  = preset + loaded;
    assign loaded_fine = 8'(loaded_sum >>> FRAC);

    // REGISTERS
    logic [7:0] fine_q;

    always_ff @(posedge ckr or negedge rst_n) begin
        if (!rst_n) begin
            running    <= 1'b0;
            integrator <= '0;
            kp_used    <= '0;
            pending    <= '0;
            modulator  <= '0;
            fine_q     <= '0;
        end else if (update) begin
            running    <= 1'b1;
            integrator <= integrator_next;
            kp_used    <= kp;
            pending    <= change ? scaled(error, kp) - p_term : SUM'(0);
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
