// Restoring divider giving one quotient bit a clock, saturating on overflow.
module funsync_divider #(
    parameter int DIVIDEND = 32,
    parameter int DIVISOR  = 16,
    parameter int QUOTIENT = 16
) (
    input  logic                clk,
    input  logic                rst_n,
    input  logic                start,
    input  logic [DIVIDEND-1:0] dividend,
    input  logic [DIVISOR-1:0]  divisor,
    output logic                busy,
    output logic                done,      // one cycle, quotient valid from here on
    output logic [QUOTIENT-1:0] quotient
);

    localparam int STEP = $clog2(QUOTIENT + 1);
    localparam int WIDE = DIVIDEND + QUOTIENT;

    // The remainder stays below the divisor, so each step compares DIVISOR + 1 bits, with the next
    // dividend bit shifted in below it, rather than the whole dividend against a shifted divisor.
    logic [DIVISOR-1:0]  remainder;
    logic [DIVISOR-1:0]  divisor_q;
    logic [QUOTIENT-1:0] pending;        // dividend bits still to come, top first
    logic [QUOTIENT-2:0] bits;           // quotient bits found so far
    logic [STEP-1:0]     left;

    // OVERFLOW CHECK
    // A quotient that needs more than QUOTIENT bits is returned as all ones.
    logic [WIDE-1:0] dividend_wide;
    logic [WIDE-1:0] dividend_top;
    logic            overflow;

    assign dividend_wide = WIDE'(dividend);
    assign dividend_top  = dividend_wide >> QUOTIENT;
    assign overflow      = (divisor == '0) || (dividend_top >= WIDE'(divisor));

    // STEP
    logic [DIVISOR:0]   partial;
    logic [DIVISOR+1:0] trial;
    logic               fits;

    assign partial = {remainder, pending[QUOTIENT-1]};
    assign trial   = {1'b0, partial} - {2'b0, divisor_q};
    assign fits    = !trial[DIVISOR+1];

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            remainder <= '0;
            divisor_q <= '0;
            pending   <= '0;
            bits      <= '0;
            left      <= '0;
            busy      <= 1'b0;
            done      <= 1'b0;
            quotient  <= '0;
        end else begin
            done <= 1'b0;
            if (start) begin
                if (overflow) begin
                    quotient <= '1;
                    done     <= 1'b1;
                    busy     <= 1'b0;
                end else begin
                    remainder <= DIVISOR'(dividend_top);
                    divisor_q <= divisor;
                    pending   <= QUOTIENT'(dividend);
                    bits      <= '0;
                    left      <= STEP'(QUOTIENT);
                    busy      <= 1'b1;
                end
            end else if (busy) begin
                bits      <= {bits[QUOTIENT-3:0], fits};
                remainder <= fits ? trial[DIVISOR-1:0] : partial[DIVISOR-1:0];
                pending   <= pending << 1;
                left      <= left - STEP'(1);
                if (left == STEP'(1)) begin
                    quotient <= {bits, fits};
                    busy     <= 1'b0;
                    done     <= 1'b1;
                end
            end
        end
    end

endmodule
