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

    localparam int WIDE = ((DIVIDEND > DIVISOR + QUOTIENT) ? DIVIDEND : DIVISOR + QUOTIENT) + 1;
    localparam int STEP = $clog2(QUOTIENT + 1);

    logic [WIDE-1:0]     remainder;
    logic [WIDE-1:0]     shifted;        // divisor aligned to the quotient bit in work
    logic [QUOTIENT-2:0] bits;           // quotient bits found so far
    logic [STEP-1:0]     left;

    // OVERFLOW CHECK
    // A quotient that needs more than QUOTIENT bits is returned as all ones.
    logic [WIDE+QUOTIENT-1:0] divisor_top;
    logic                     overflow;

    assign divisor_top = {{(WIDE + QUOTIENT - DIVISOR){1'b0}}, divisor} << QUOTIENT;
    assign overflow    = (divisor == '0) || ({{(WIDE + QUOTIENT - DIVIDEND){1'b0}}, dividend} >= divisor_top);

    // STEP
    logic [WIDE-1:0] trial;
    logic            fits;

    assign fits  = remainder >= shifted;
    assign trial = remainder - shifted;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            remainder <= '0;
            shifted   <= '0;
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
                    remainder <= WIDE'(dividend);
                    shifted   <= WIDE'(divisor) << (QUOTIENT - 1);
                    bits      <= '0;
                    left      <= STEP'(QUOTIENT);
                    busy      <= 1'b1;
                end
            end else if (busy) begin
                bits      <= {bits[QUOTIENT-3:0], fits};
                remainder <= fits ? trial : remainder;
                shifted   <= shifted >> 1;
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
