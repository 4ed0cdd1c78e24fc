// Proportional-integral loop filter with a first-order sigma-delta on FINE.
module funsync_filter (
    input  logic               ckr,
    input  logic               rst_n,
    input  logic               update,
    input  logic               hold,         // integrator holds, proportional path only
    input  logic signed [15:0] phe,          // 6.10
    input  logic        [11:0] kp,           // 8.4, FINE LSB per DCO period
    input  logic        [15:0] ki,           // 8.8
    input  logic        [15:0] fine_preset,  // 8.8
    input  logic               compensate,   // a gain change is taken up by the integrator
    input  logic               load,
    input  logic signed [27:0] load_value,   // 16.12, FINE codes above the preset
    output logic signed [27:0] integrator,
    output logic        [7:0]  fine,
    output logic        [7:0]  fine_ahead    // FINE after the coming CKR edge
);

    localparam int FRAC  = 12;                  // fractional bits of the integrator and y
    localparam int WIDTH = 28;
    localparam logic signed [WIDTH-1:0] FINE_TOP = WIDTH'(256 << FRAC) - 1;

    // STATE
    logic                    running;
    logic        [11:0]      kp_used;
    logic        [7:0]       modulator;
    logic        [7:0]       fine_q;

    // PROPORTIONAL AND INTEGRAL TERMS
    logic signed [28:0]      p_full;            // 14 fractional bits
    logic signed [32:0]      i_full;            // 18 fractional bits
    logic signed [WIDTH-1:0] p_term;
    logic signed [WIDTH-1:0] i_step;
    logic signed [WIDTH-1:0] preset;

    assign p_full = phe * $signed({1'b0, kp});
    assign i_full = phe * $signed({1'b0, ki});
    assign p_term = WIDTH'((p_full + 29'sd2) >>> 2);
    assign i_step = WIDTH'((i_full + 33'sd32) >>> 6);
    assign preset = $signed(WIDTH'({fine_preset, 4'd0}));

    // GAIN CHANGE
    // When KP changes, the integrator takes the difference of the two proportional terms, so the
    // output does not step with the gear.
    logic signed [28:0]      p_used_full;
    logic signed [WIDTH-1:0] p_used;
    logic signed [WIDTH-1:0] p_change;
    logic signed [WIDTH-1:0] base;

    assign p_used_full = phe * $signed({1'b0, kp_used});
    assign p_used      = WIDTH'((p_used_full + 29'sd2) >>> 2);
    assign p_change    = (compensate && kp_used != 12'd0 && kp_used != kp) ? p_used - p_term : '0;
    assign base        = load ? load_value : integrator;

    // INTEGRATOR CLAMP
    // The integrator is held so that preset plus integrator stays inside 0 to 255.
    logic signed [WIDTH-1:0] integrator_sum;
    logic signed [WIDTH-1:0] integrator_low;
    logic signed [WIDTH-1:0] integrator_high;
    logic signed [WIDTH-1:0] integrator_next;

    assign integrator_sum  = base + i_step + p_change;
    assign integrator_low  = -preset;
    assign integrator_high = FINE_TOP - preset;
    assign integrator_next = (integrator_sum < integrator_low)  ? integrator_low  :
                             (integrator_sum > integrator_high) ? integrator_high : integrator_sum;

    // FILTER OUTPUT
    logic signed [WIDTH-1:0] y;
    logic        [15:0]      y_clamped;         // 8.8
    logic        [7:0]       y_int;
    logic        [7:0]       y_frac;

    assign y         = preset + p_term + base + p_change;
    assign y_clamped = (y < 0) ? 16'd0 : (y > FINE_TOP) ? 16'hffff : y[FRAC+7:FRAC-8];
    assign y_int     = y_clamped[15:8];
    assign y_frac    = y_clamped[7:0];

    // SIGMA-DELTA
    logic [8:0] modulator_sum;
    logic [8:0] fine_sum;
    logic [7:0] fine_next;

    assign modulator_sum = {1'b0, modulator} + {1'b0, y_frac};
    assign fine_sum      = {1'b0, y_int} + {8'd0, modulator_sum[8]};
    assign fine_next     = fine_sum[8] ? 8'd255 : fine_sum[7:0];

    // HELD AND LOADED VALUES
    logic signed [WIDTH-1:0] held_sum;
    logic signed [WIDTH-1:0] held;
    logic signed [WIDTH-1:0] loaded;
    logic signed [WIDTH-1:0] loaded_sum;
    logic        [7:0]       loaded_fine;

    assign held_sum    = base + p_change;
    assign held        = (held_sum < integrator_low) ? integrator_low : (held_sum > integrator_high) ? integrator_high : held_sum;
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
            integrator <= hold ? held : integrator_next;
            kp_used    <= kp;
            modulator  <= modulator_sum[7:0];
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
