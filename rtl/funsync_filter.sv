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
    output logic        [7:0]  fine
);

    localparam int FRAC  = 12;                  // fractional bits of the integrator and y
    localparam int WIDTH = 28;
    localparam logic signed [WIDTH-1:0] FINE_TOP = WIDTH'(256 << FRAC) - 1;

    // STATE
    logic                    running;
    logic signed [WIDTH-1:0] integrator;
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

    // INTEGRATOR CLAMP
    // The integrator is held so that preset plus integrator stays inside 0 to 255.
    logic signed [WIDTH-1:0] integrator_sum;
    logic signed [WIDTH-1:0] integrator_low;
    logic signed [WIDTH-1:0] integrator_high;
    logic signed [WIDTH-1:0] integrator_next;

    assign integrator_sum  = integrator + i_step;
    assign integrator_low  = -preset;
    assign integrator_high = FINE_TOP - preset;
    assign integrator_next = (integrator_sum < integrator_low)  ? integrator_low  :
                             (integrator_sum > integrator_high) ? integrator_high : integrator_sum;

    // FILTER OUTPUT
    logic signed [WIDTH-1:0] y;
    logic        [15:0]      y_clamped;         // 8.8
    logic        [7:0]       y_int;
    logic        [7:0]       y_frac;

    assign y         = preset + p_term + integrator;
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

    // REGISTERS
    always_ff @(posedge ckr or negedge rst_n) begin
        if (!rst_n) begin
            running    <= 1'b0;
            integrator <= '0;
            modulator  <= '0;
            fine_q     <= '0;
        end else if (update) begin
            running    <= 1'b1;
            integrator <= hold ? integrator : integrator_next;
            modulator  <= modulator_sum[7:0];
            fine_q     <= fine_next;
        end
    end

    // Until the first update FINE shows the integer part of the preset.
    assign fine = running ? fine_q : fine_preset[15:8];

endmodule
